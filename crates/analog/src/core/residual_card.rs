// The project's own residual run with the card's coefficients of res_xhigh_po

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::linearity::largest;
use super::parts::BranchPredictions;
use super::spec::{CoreSpec, Corner};
use super::sweep::{self, fill, models, template, View};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::own_check::{self, reports_failure, run_deck, shown};
use crate::signoff_values;

pub const TEMPLATE: &str = "benches/tempco/card_run.sp";
pub const BENCH: &str = "benches/tempco/tempco.sp";
pub const CELLS: &str = "cells/sensor_core.spice";
/// The oscillator benches' charge tolerance in its long form.
pub const TOLERANCE: &str = "benches/tolerance/long.spice";
pub const LIMITS: &str = "signoff/sensor_core.limits.toml";
pub const VALUES: &str = "build/signoff/sensor_core/spec/values.csv";
/// The sign-off's tempco runs, a folder for each corner with its netlist and log.
pub const SIGNOFF_RUNS: &str = "build/signoff/sensor_core/spec/tempco";
/// The kit device whose card the card view swaps in.
pub const CARD_DEVICE: &str = "res_xhigh_po";
/// Includes deeper than this are refused, which also stops a file that includes itself.
const INCLUDE_DEPTH: usize = 16;

/// The figure the bench prints for the row, and the row's name in the values file.
pub const FIGURE: &str = "tempco.residual_c";
pub const PRINTED: &str = "residual_c";
pub const ROW: &str = "residual";
/// The bench prints each temperature's residual as residual_at_T.
pub const AT_PREFIX: &str = "residual_at_";
/// The printed worst and the worst of the printed residuals agree within this (degC).
pub const AGREEMENT: f64 = 1e-6;

const USAGE: &str = "usage: nil-drift check-residual-card SPEC [--bench FILE] [--cells FILE] [--limits FILE] [--predictions FILE] [--values FILE] [--signoff-runs DIR] [--runs DIR] [--report FILE] [--commit HASH]";

/// What one corner's run printed.
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    /// The residual at each of the spec's temperatures, in its order.
    pub residuals: Vec<f64>,
    /// The bench's own worst, or None where it withheld it, with its words.
    pub worst: Option<f64>,
    pub withheld: Vec<String>,
}

/// One corner's verdict against the row's limit.
#[derive(Debug, Clone, PartialEq)]
pub struct Judgement {
    pub corner: String,
    pub sheet: String,
    pub reading: Reading,
    pub limit: f64,
    pub pass: bool,
    pub reason: String,
}

/// The row's upper limit, read from the limits file: the [[spec]] whose figure is `figure`.
pub fn limit(path: &Path, text: &str, figure: &str) -> Result<f64> {
    let table: toml::Table = text.parse().map_err(|err| Error::in_file(path, format!("cannot read the limits: {err}")))?;
    let specs = table
        .get("spec")
        .and_then(|value| value.as_array())
        .ok_or_else(|| Error::in_file(path, "the limits hold no [[spec]] rows"))?;
    let mut found = None;
    for spec in specs {
        if spec.get("figure").and_then(|value| value.as_str()) != Some(figure) {
            continue;
        }
        if found.is_some() {
            return Err(Error::in_file(path, format!("two [[spec]] rows judge {figure}")));
        }
        let max = spec.get("max").ok_or_else(|| Error::in_file(path, format!("the row of {figure} has no max")))?;
        let max = max
            .as_float()
            .or_else(|| max.as_integer().map(|value| value as f64))
            .filter(|value| value.is_finite())
            .ok_or_else(|| Error::in_file(path, format!("the max of {figure} is not a number: {max}")))?;
        found = Some(max);
    }
    found.ok_or_else(|| Error::in_file(path, format!("no [[spec]] row judges {figure}")))
}

/// Read a run's log: every residual_at_T of `temps` once, residual_c at most once, and the
/// bench's 'tempco:' lines. An error line, an unreadable value, a temperature the spec does
/// not hold, or one it holds and the log lacks, fails.
pub fn read(log: &Path, text: &str, temps: &[f64]) -> Result<Reading> {
    let mut problems = Vec::new();
    let mut slots: Vec<Option<f64>> = vec![None; temps.len()];
    let mut worst = None;
    let mut withheld = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        let lower = trimmed.to_lowercase();
        if reports_failure(&lower) {
            problems.push(format!("line {number}: {trimmed}"));
            continue;
        }
        if lower.starts_with("tempco:") {
            withheld.push(trimmed.to_string());
            continue;
        }
        if let Some(rest) = lower.strip_prefix(AT_PREFIX) {
            let Some((head, _)) = rest.split_once('=') else {
                problems.push(format!("line {number}: cannot read '{trimmed}'"));
                continue;
            };
            let Ok(temp) = head.trim().parse::<f64>() else {
                problems.push(format!("line {number}: cannot read the temperature of '{trimmed}'"));
                continue;
            };
            let Some(slot) = temps.iter().position(|wanted| (wanted - temp).abs() < 1e-6) else {
                problems.push(format!("line {number}: {temp} degC is not a residual temperature of the spec"));
                continue;
            };
            let name = format!("{AT_PREFIX}{}", head.trim());
            own_check::read_printed(trimmed, &lower, number, &name, &mut slots[slot], &mut problems);
            continue;
        }
        if lower.starts_with(&format!("{PRINTED} ")) || lower.starts_with(&format!("{PRINTED}=")) {
            own_check::read_printed(trimmed, &lower, number, PRINTED, &mut worst, &mut problems);
        }
    }
    if !problems.is_empty() {
        let shown: Vec<&str> = problems.iter().take(4).map(String::as_str).collect();
        return Err(Error::in_file(log, format!("the ngspice log shows {} problem(s): {}", problems.len(), shown.join("; "))));
    }
    let mut residuals = Vec::new();
    for (temp, slot) in temps.iter().zip(slots) {
        let said = if withheld.is_empty() { String::new() } else { format!("; the bench says: {}", withheld.join("; ")) };
        residuals.push(slot.ok_or_else(|| Error::in_file(log, format!("{AT_PREFIX}{temp} is not printed{said}")))?);
    }
    Ok(Reading { residuals, worst, withheld })
}

/// Judge a corner's reading: the bench's worst must be printed, agree with the largest
/// printed residual, and stay within the limit.
pub fn judge(corner: &Corner, reading: Reading, limit: f64) -> Judgement {
    let largest_printed = largest(&reading.residuals).map_or(0.0, |index| reading.residuals[index].abs());
    let (pass, reason) = match reading.worst {
        None if reading.withheld.is_empty() => (false, "the bench printed no residual_c".to_string()),
        None => (false, format!("the bench withheld residual_c: {}", reading.withheld.join("; "))),
        Some(worst) if (worst - largest_printed).abs() > AGREEMENT => (
            false,
            format!("residual_c = {worst} is not the largest printed residual, {largest_printed}"),
        ),
        Some(worst) if worst > limit => (false, format!("{worst:.4} degC is over the limit of {limit} degC")),
        Some(worst) => (true, format!("{worst:.4} degC is within the limit of {limit} degC")),
    };
    Judgement { corner: corner.name.clone(), sheet: corner.resistors.clone(), reading, limit, pass, reason }
}

/// The corner whose residual is largest; a withheld figure counts as the largest.
pub fn worst_corner(judgements: &[Judgement]) -> Option<usize> {
    let keys: Vec<f64> = judgements.iter().map(|item| item.reading.worst.unwrap_or(f64::INFINITY)).collect();
    largest(&keys)
}

/// The bench's deck below its title line.
pub fn bench_body(path: &Path, text: &str) -> Result<String> {
    let mut lines = text.lines();
    lines.next().ok_or_else(|| Error::in_file(path, "the bench deck is empty"))?;
    let body: Vec<&str> = lines.collect();
    if !body.iter().any(|line| line.trim_start().to_lowercase().starts_with(".control")) {
        return Err(Error::in_file(path, "the bench deck has no .control block"));
    }
    Ok(body.join("\n"))
}

/// Every instance of the card's device in a netlist and the files it includes, as
/// 'file:line: text'. A file that cannot be read, an include without a file name, a .lib line or
/// includes nested deeper than INCLUDE_DEPTH fail.
pub fn card_instances(path: &Path) -> Result<Vec<String>> {
    let mut found = Vec::new();
    scan_netlist(path, 0, &mut found)?;
    Ok(found)
}

fn scan_netlist(path: &Path, depth: usize, found: &mut Vec<String>) -> Result<()> {
    if depth > INCLUDE_DEPTH {
        return Err(Error::in_file(path, format!("includes nest deeper than {INCLUDE_DEPTH} files")));
    }
    let text = std::fs::read_to_string(path).map_err(|err| Error::in_file(path, format!("cannot read the netlist: {err}")))?;

    // Join continuation lines to the line they continue
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some(last) = lines.last_mut() else {
                return Err(Error::in_file(path, format!("line {}: a continuation line with no line before it", index + 1)));
            };
            last.1.push(' ');
            last.1.push_str(rest);
            continue;
        }
        lines.push((index + 1, trimmed.to_string()));
    }

    for (number, line) in lines {
        let code = line.split(';').next().unwrap_or_default().trim();
        if code.is_empty() || code.starts_with('*') {
            continue;
        }
        let lower = code.to_lowercase();
        let mut tokens = lower.split_whitespace();
        let first = tokens.next().unwrap_or_default();
        if first == ".include" || first == ".inc" {
            let name = code.split_whitespace().nth(1).map(|name| name.trim_matches(|c| c == '"' || c == '\'')).filter(|name| !name.is_empty());
            let name = name.ok_or_else(|| Error::in_file(path, format!("line {number}: an include without a file name")))?;
            let target = path.parent().unwrap_or(Path::new(".")).join(name);
            scan_netlist(&target, depth + 1, found)?;
        } else if first == ".lib" {
            return Err(Error::in_file(path, format!("line {number}: cannot follow .lib in a netlist of cells")));
        } else if !first.starts_with('.') && tokens.any(|token| !token.contains('=') && token.contains(CARD_DEVICE)) {
            found.push(format!("{}:{number}: {code}", shown(path)));
        }
    }
    Ok(())
}

/// Where the card view's figures come from.
#[derive(Debug, Clone, PartialEq)]
pub enum CardSource {
    /// Simulated here, for the reason given.
    Simulated(String),
    /// Taken from the sign-off's own runs, whose netlists, like the core's, hold no instance of
    /// the card's device, so that both views are the same circuit.
    SignOff(Vec<PathBuf>),
}

/// Choose where the card view comes from: the sign-off's runs where neither the core's netlist
/// nor the netlist of any corner's sign-off run holds the card's device, and every corner has
/// its run; a simulation here otherwise.
pub fn card_source(cells: &Path, signoff_runs: &Path, corners: &[Corner]) -> Result<CardSource> {
    let in_cells = card_instances(cells)?;
    if !in_cells.is_empty() {
        return Ok(CardSource::Simulated(format!(
            "{} holds {} {CARD_DEVICE} instance(s), the first at {}",
            shown(cells),
            in_cells.len(),
            in_cells[0]
        )));
    }
    let mut netlists = vec![cells.to_path_buf()];
    for corner in corners {
        let folder = signoff_runs.join(&corner.name);
        let (netlist, log) = (folder.join("cells.spice"), folder.join("run.log"));
        if !netlist.is_file() || !log.is_file() {
            return Ok(CardSource::Simulated(format!(
                "{} holds no {CARD_DEVICE}, but the sign-off's run at {} is not in this build ({} or {} is missing)",
                shown(cells),
                corner.name,
                shown(&netlist),
                shown(&log)
            )));
        }
        let in_run = card_instances(&netlist)?;
        if !in_run.is_empty() {
            return Ok(CardSource::Simulated(format!(
                "the sign-off's netlist {} holds {} {CARD_DEVICE} instance(s), the first at {}",
                shown(&netlist),
                in_run.len(),
                in_run[0]
            )));
        }
        netlists.push(netlist);
    }
    Ok(CardSource::SignOff(netlists))
}

/// The as-simulated residual of each corner from the sign-off values file, where it exists.
pub fn as_simulated(path: &Path) -> Result<Option<Vec<(String, f64, String)>>> {
    if !path.is_file() {
        return Ok(None);
    }
    let text = std::fs::read_to_string(path).map_err(|err| Error::in_file(path, format!("cannot read the sign-off values: {err}")))?;
    let mut out = Vec::new();
    for row in signoff_values::rows(path, &text)? {
        if row.row != ROW {
            continue;
        }
        let corner = row.place.split_whitespace().next().unwrap_or_default().to_string();
        let value = row.value.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| {
            signoff_values::at_line(path, row.line, format!("the {ROW} value is not a number: '{}'", row.value))
        })?;
        out.push((corner, value, row.netlist));
    }
    Ok(Some(out))
}

pub fn main(args: &[String]) -> Result<()> {
    let flags = ["--bench", "--cells", "--limits", "--predictions", "--values", "--signoff-runs", "--runs", "--report", "--commit"];
    let mut arguments = nil_drift_base::cli::parse_arguments(args, &flags, "SPEC", USAGE)?;
    let spec_path = arguments.file.clone().ok_or_else(|| Error::new(USAGE))?;
    let spec = CoreSpec::load(&spec_path)?;
    let bench = arguments.path("--bench").unwrap_or_else(|| PathBuf::from(BENCH));
    let cells = arguments.path("--cells").unwrap_or_else(|| PathBuf::from(CELLS));
    let limits = arguments.path("--limits").unwrap_or_else(|| PathBuf::from(LIMITS));
    let predictions_path = arguments.path("--predictions").unwrap_or_else(|| PathBuf::from(format!("build/core/{}.predictions.toml", spec.cell)));
    let values = arguments.path("--values").unwrap_or_else(|| PathBuf::from(VALUES));
    let signoff_runs = arguments.path("--signoff-runs").unwrap_or_else(|| PathBuf::from(SIGNOFF_RUNS));
    let runs = arguments.path("--runs").unwrap_or_else(|| PathBuf::from("build/runs/residual_card"));
    let report = arguments.path("--report");
    let commit = arguments.value("--commit");

    let limits_text = std::fs::read_to_string(&limits).map_err(|err| Error::in_file(&limits, format!("cannot read the limits: {err}")))?;
    let limit = limit(&limits, &limits_text, FIGURE)?;
    let predictions = BranchPredictions::load(&predictions_path)?;
    super::check::consistent(&spec, &predictions, &predictions_path)?;
    if !cells.is_file() {
        return Err(Error::in_file(&cells, "the core's schematic is missing"));
    }
    let bench_text = std::fs::read_to_string(&bench).map_err(|err| Error::in_file(&bench, format!("cannot read the bench deck: {err}")))?;
    let body = bench_body(&bench, &bench_text)?;

    let source = card_source(&cells, &signoff_runs, &spec.corners)?;
    let temps = &spec.residual_temps;
    let mut judgements = Vec::new();
    match &source {
        CardSource::SignOff(netlists) => {
            // Read the sign-off's own tempco runs, since the card view is the same circuit
            println!(
                "check-residual-card: {} hold no {CARD_DEVICE}, so the card view is the circuit the sign-off simulated; its tempco runs in {} are read, and nothing is simulated here",
                netlists.iter().map(|path| shown(path)).collect::<Vec<_>>().join(", "),
                shown(&signoff_runs)
            );
            for corner in &spec.corners {
                let log = signoff_runs.join(&corner.name).join("run.log");
                let text = std::fs::read_to_string(&log).map_err(|err| Error::in_file(&log, format!("cannot read the sign-off's tempco log: {err}")))?;
                judgements.push(judge(corner, read(&log, &text, temps)?, limit));
            }
        }
        CardSource::Simulated(reason) => {
            println!("check-residual-card: the card view is simulated here, because {reason}");
            let base = template(TEMPLATE)?;
            let card = sweep::card_model(&spec, View::Card)?;
            let mut decks = Vec::new();
            for corner in &spec.corners {
                decks.push(fill(
                    &base,
                    TEMPLATE,
                    &[
                        ("corner", corner.name.clone()),
                        ("card_model", card.clone()),
                        ("models", models(&spec, corner)?),
                        ("temperature", sweep::number(corner.temp)),
                        ("vdd", sweep::number(corner.vdd)),
                        ("tolerance", own_check::absolute(Path::new(TOLERANCE)).display().to_string()),
                        ("cells", own_check::absolute(&cells).display().to_string()),
                        ("bench", body.clone()),
                    ],
                )?);
            }
            own_check::simulator_for_runs(own_check::SIMULATOR, &runs)?;
            let results = own_check::parallel(decks.len(), own_check::workers(decks.len()), |index| {
                let corner = &spec.corners[index];
                run_deck(own_check::SIMULATOR, &decks[index], &sweep::run_folder(&runs, View::Card, corner), |log, text| read(log, text, temps))
            });
            for (corner, result) in spec.corners.iter().zip(results) {
                judgements.push(judge(corner, result?, limit));
            }
        }
    }
    let simulated = as_simulated(&values)?;

    for judgement in &judgements {
        println!(
            "check-residual-card: card view at {} ({} sheet resistance): {}: {}",
            judgement.corner,
            judgement.sheet,
            judgement.reason,
            own_check::verdict(judgement.pass)
        );
    }
    if let Some(index) = worst_corner(&judgements) {
        println!("check-residual-card: worst corner {}", judgements[index].corner);
    }
    if let Some(report) = &report {
        let text = report_text(&spec, &predictions, &predictions_path, &values, simulated.as_deref(), &source, &judgements, commit.as_deref());
        own_check::write_replacing(report, &text, own_check::Folder::Make)?;
        println!("check-residual-card: report {}", report.display());
    }
    if !judgements.iter().all(|item| item.pass) {
        return Err(Error::new("check-residual-card: the residual with the card's coefficients misses the limit, or could not be read, at a corner"));
    }
    println!("check-residual-card: pass");
    Ok(())
}

fn predicted_worst(predictions: &BranchPredictions, view: View, corner: &str) -> Option<f64> {
    let item = predictions.prediction.iter().find(|item| item.view == view.name() && item.corner == corner)?;
    largest(&item.residual_c).map(|index| item.residual_c[index].abs())
}

pub fn report_text(
    spec: &CoreSpec,
    predictions: &BranchPredictions,
    predictions_path: &Path,
    values: &Path,
    simulated: Option<&[(String, f64, String)]>,
    source: &CardSource,
    judgements: &[Judgement],
    commit: Option<&str>,
) -> String {
    let pass = judgements.iter().all(|item| item.pass);
    let mut text = String::new();
    let _ = writeln!(text, "# Residual with the card's coefficients of res_xhigh_po\n");
    let _ = writeln!(
        text,
        "The card view is the sign-off tempco bench on the core's schematic with the project's res_xhigh_po model (the card's TC1 and TC2 applied through temper) included ahead of the kit, at each corner with its own sheet resistance. Where no netlist of the core holds res_xhigh_po, that model changes nothing, so the card view is the circuit the sign-off simulated and its tempco logs are read instead of a second run. FOUT is read at {} degC and fitted by a straight line through {} and {} degC; the largest absolute residual is held to the row's limit. The as-simulated view, the kit's models unchanged, is sign-off's own row and is read here from its values file, not simulated again.\n",
        spec.residual_temps.iter().map(|temp| temp.to_string()).collect::<Vec<_>>().join(", "),
        spec.fit.0,
        spec.fit.1
    );
    let _ = writeln!(text, "| Item | Value |\n|---|---|");
    let _ = writeln!(text, "| Spec | {} |", spec.path.display());
    match source {
        CardSource::Simulated(reason) => {
            let _ = writeln!(text, "| Bench | {BENCH}, filled into {TEMPLATE} |");
            let _ = writeln!(text, "| Card view | simulated by this check, because {reason} |");
        }
        CardSource::SignOff(netlists) => {
            let _ = writeln!(text, "| Bench | {BENCH}, as the sign-off ran it |");
            let _ = writeln!(
                text,
                "| Card view | not simulated by this check: {} hold no {CARD_DEVICE}, so the card view is the circuit the sign-off simulated, and its tempco logs are read |",
                netlists.iter().map(|path| shown(path)).collect::<Vec<_>>().join(", ")
            );
        }
    }
    let _ = writeln!(text, "| Card model | {} |", spec.card_model.display());
    let _ = writeln!(text, "| Predictions | {} |", shown(predictions_path));
    let _ = writeln!(text, "| Limit | {} degC ({FIGURE}, {LIMITS}) |", judgements.first().map(|item| item.limit).unwrap_or(f64::NAN));
    text.push_str(&own_check::commit_row(commit));
    let _ = writeln!(text, "| Verdict | {} |\n", if pass { "pass" } else { "FAIL" });

    let _ = writeln!(text, "## Worst residual in each view\n");
    let card_head = match source {
        CardSource::Simulated(_) => "Card view, this run (degC)",
        CardSource::SignOff(_) => "Card view, the sign-off's run (degC)",
    };
    let _ = writeln!(text, "| Corner | Sheet resistance | {card_head} | Card view, predicted (degC) | As simulated, sign-off (degC) | As simulated, predicted (degC) | Verdict |");
    let _ = writeln!(text, "|---|---|---:|---:|---:|---:|---|");
    for judgement in judgements {
        let card = judgement.reading.worst.map_or("withheld".to_string(), |value| format!("{value:.4}"));
        let flat = match simulated {
            None => format!("not in this build ({} is absent)", shown(values)),
            Some(rows) => {
                let found: Vec<String> = rows
                    .iter()
                    .filter(|(corner, _, _)| *corner == judgement.corner)
                    .map(|(_, value, netlist)| format!("{value:.4} ({netlist})"))
                    .collect();
                if found.is_empty() {
                    "no row in the values file".to_string()
                } else {
                    found.join(", ")
                }
            }
        };
        let cell = |value: Option<f64>| value.map_or("none".to_string(), |value| format!("{value:.4}"));
        let _ = writeln!(
            text,
            "| {} | {} | {card} | {} | {flat} | {} | {} |",
            judgement.corner,
            judgement.sheet,
            cell(predicted_worst(predictions, View::Card, &judgement.corner)),
            cell(predicted_worst(predictions, View::Flat, &judgement.corner)),
            own_check::verdict(judgement.pass)
        );
    }
    let _ = writeln!(text, "\nThe predictions are the core calculator's, for R1 and R2 with an ideal loop and mirror; the oscillator's delays and the charge current's path come on top in the simulated figures.\n");

    let _ = writeln!(text, "## Card view at each temperature\n");
    let heads: String = spec.residual_temps.iter().map(|temp| format!(" {temp} degC |")).collect();
    let _ = writeln!(text, "| Corner |{heads}");
    let _ = writeln!(text, "|---|{}", "---:|".repeat(spec.residual_temps.len()));
    for judgement in judgements {
        let cells: String = judgement.reading.residuals.iter().map(|value| format!(" {value:+.4} |")).collect();
        let _ = writeln!(text, "| {} |{cells}", judgement.corner);
    }
    for judgement in judgements.iter().filter(|item| !item.pass) {
        let _ = writeln!(text, "\n{}: {}", judgement.corner, judgement.reason);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEMPS: [f64; 6] = [0.0, 25.0, 45.0, 65.0, 85.0, 100.0];

    fn corner(name: &str, sheet: &str) -> Corner {
        Corner { name: name.into(), process: "tt".into(), resistors: sheet.into(), vdd: 3.3, temp: 27.0 }
    }

    fn log(residuals: &[f64], worst: Option<f64>) -> String {
        let mut text = String::from("Circuit: * run at tt\n");
        for (temp, value) in TEMPS.iter().zip(residuals) {
            text += &format!("fout_hz_at_{temp} = 20000\nresidual_at_{temp} = {value}\n");
        }
        if let Some(worst) = worst {
            text += &format!("residual_c = {worst}\n");
        }
        text
    }

    const RESIDUALS: [f64; 6] = [0.102931, 0.0, -0.0262995, 0.0, 0.0880991, 0.202985];

    #[test]
    fn reading_of_a_whole_log() {
        println!("read: six residuals and the worst from a log as the tempco bench prints it");
        let reading = read(Path::new("run.log"), &log(&RESIDUALS, Some(0.202985)), &TEMPS).unwrap();
        assert_eq!(reading.residuals, RESIDUALS.to_vec());
        assert_eq!(reading.worst, Some(0.202985));
        assert!(reading.withheld.is_empty());
    }

    #[test]
    fn garbled_or_missing_lines_fail() {
        println!("read: an error line, a garbled value, a repeated or missing temperature, and a foreign one each fail");
        let whole = log(&RESIDUALS, Some(0.202985));
        let cases = [
            (format!("{whole}Error: measure rise4 failed\n"), "problem"),
            (whole.replace("residual_at_45 = -0.0262995", "residual_at_45 = -0.02q"), "cannot read the value"),
            (format!("{whole}residual_at_45 = 0.1\n"), "printed a second time"),
            (whole.replace("residual_at_85 = 0.0880991\n", ""), "residual_at_85 is not printed"),
            (format!("{whole}residual_at_50 = 0.1\n"), "50 degC is not a residual temperature"),
            (whole.replace("residual_c = 0.202985", "residual_c = nan"), "cannot read the value"),
            (String::new(), "residual_at_0 is not printed"),
        ];
        for (text, words) in cases {
            let message = read(Path::new("run.log"), &text, &TEMPS).unwrap_err().message;
            println!("  {message}");
            assert!(message.contains(words), "'{message}' does not say '{words}'");
        }
    }

    #[test]
    fn limit_just_inside_and_just_past() {
        println!("judge: a worst of 1.4999 passes and 1.5001 fails a limit of 1.5");
        for (worst, pass) in [(1.4999, true), (1.5001, false)] {
            let mut residuals = RESIDUALS.to_vec();
            residuals[5] = worst;
            let reading = Reading { residuals, worst: Some(worst), withheld: Vec::new() };
            let judgement = judge(&corner("tt", "nominal"), reading, 1.5);
            println!("  {worst}: {}", judgement.reason);
            assert_eq!(judgement.pass, pass);
        }
    }

    #[test]
    fn withheld_or_inconsistent_worst_fails() {
        println!("judge: a withheld worst, a silent bench, and a worst that is not the largest printed residual each fail");
        let withheld = Reading {
            residuals: RESIDUALS.to_vec(),
            worst: None,
            withheld: vec!["tempco: FOUT at 45 degC is not an even divide by two; no residual figure".into()],
        };
        let judgement = judge(&corner("tt", "nominal"), withheld, 1.5);
        assert!(!judgement.pass && judgement.reason.contains("not an even divide"));
        let silent = Reading { residuals: RESIDUALS.to_vec(), worst: None, withheld: Vec::new() };
        assert!(!judge(&corner("tt", "nominal"), silent, 1.5).pass);
        let wrong = Reading { residuals: RESIDUALS.to_vec(), worst: Some(0.1), withheld: Vec::new() };
        let judgement = judge(&corner("tt", "nominal"), wrong, 1.5);
        println!("  {}", judgement.reason);
        assert!(!judgement.pass && judgement.reason.contains("not the largest"));
    }

    #[test]
    fn worst_corner_in_both_orders() {
        println!("worst corner: 0.3 against 0.2 in both orders, and a withheld figure counts as the worst");
        let make = |name: &str, worst: Option<f64>| judge(&corner(name, "nominal"), Reading { residuals: vec![worst.unwrap_or(0.0)], worst, withheld: Vec::new() }, 1.5);
        let judgements = [make("a", Some(0.3)), make("b", Some(0.2))];
        assert_eq!(worst_corner(&judgements), Some(0));
        let judgements = [make("a", Some(0.2)), make("b", Some(0.3))];
        assert_eq!(worst_corner(&judgements), Some(1));
        let judgements = [make("a", Some(0.3)), make("b", None)];
        assert_eq!(worst_corner(&judgements), Some(1));
    }

    #[test]
    fn limit_read_from_the_limits() {
        println!("limit: the residual row's max is read; a missing, doubled or garbled row fails");
        let path = Path::new("limits.toml");
        let row = "[[spec]]\nname = \"residual\"\nfigure = \"tempco.residual_c\"\nmax = 1.5\n";
        assert_eq!(limit(path, row, FIGURE).unwrap(), 1.5);
        assert_eq!(limit(path, &row.replace("1.5", "2"), FIGURE).unwrap(), 2.0);
        let cases = [
            ("kind = \"analog\"\n".to_string(), "no [[spec]] rows"),
            (row.replace("tempco.residual_c", "tempco.other"), "no [[spec]] row judges"),
            (format!("{row}{row}"), "two [[spec]] rows"),
            (row.replace("max = 1.5", "min = 1.5"), "has no max"),
            (row.replace("max = 1.5", "max = \"1.5\""), "not a number"),
            (row.replace("max = 1.5", "max = "), "cannot read the limits"),
        ];
        for (text, words) in cases {
            let message = limit(path, &text, FIGURE).unwrap_err().message;
            println!("  {message}");
            assert!(message.contains(words), "'{message}' does not say '{words}'");
        }
    }

    #[test]
    fn limit_of_the_locked_file() {
        println!("limit: signoff/sensor_core.limits.toml gives 1.5 degC for the residual row");
        let path = nil_drift_base::testing::root().join(LIMITS);
        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(limit(&path, &text, FIGURE).unwrap(), 1.5);
    }

    #[test]
    fn bench_body_below_the_title() {
        println!("bench body: the title line goes, a deck without .control or an empty one fails");
        let path = Path::new("tempco.sp");
        assert_eq!(bench_body(path, "Title\nv1 a 0 1\n.control\n.endc\n.end\n").unwrap(), "v1 a 0 1\n.control\n.endc\n.end");
        assert!(bench_body(path, "Title\nv1 a 0 1\n.end\n").unwrap_err().message.contains("no .control"));
        assert!(bench_body(path, "").unwrap_err().message.contains("empty"));
        let tempco = std::fs::read_to_string(nil_drift_base::testing::root().join(BENCH)).unwrap();
        assert!(bench_body(path, &tempco).unwrap().contains("residual_c"));
    }

    #[test]
    fn signoff_values_read_when_present() {
        println!("values: the residual rows are read by corner, a garbled value fails and a missing file reads as none");
        let path = nil_drift_base::testing::scratch_file("residual-card", "values.csv");
        std::fs::write(&path, "row,where,value,unit,netlist\nresidual,tt,0.203,degC,schematic\nloop_gain,tt temp=27,81.9,dB,schematic\nresidual,ff_hot,0.31,degC,schematic\n").unwrap();
        let rows = as_simulated(&path).unwrap().unwrap();
        assert_eq!(rows, vec![("tt".to_string(), 0.203, "schematic".to_string()), ("ff_hot".to_string(), 0.31, "schematic".to_string())]);
        std::fs::write(&path, "row,where,value,unit,netlist\nresidual,tt,0.2q,degC,schematic\n").unwrap();
        let message = as_simulated(&path).unwrap_err().message;
        println!("  {message}");
        assert!(message.contains("not a number"));
        std::fs::remove_file(&path).unwrap();
        assert_eq!(as_simulated(&path).unwrap(), None);
    }

    fn write(folder: &Path, name: &str, text: &str) -> PathBuf {
        let path = folder.join(name);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, text).unwrap();
        path
    }

    const PARTS_WITHOUT: &str = "* R1 with res_xhigh_po share 0.000\n.subckt parts a b vss\nXR1 a b vss sky130_fd_pr__res_high_po_0p35 l=17.27 ; not res_xhigh_po\n.ends parts\n";
    const PARTS_WITH: &str = ".subckt parts a b vss\nXR1 a m vss sky130_fd_pr__res_high_po_0p35 l=17.27\nXR1X m b vss\n+ sky130_fd_pr__res_xhigh_po_0p35 l=4.1\n.ends parts\n";

    #[test]
    fn card_instances_found_through_includes_and_continuations() {
        println!("card view: an instance on a continuation line in an included file is found; comments and a parameter are not instances");
        let folder = nil_drift_base::testing::scratch_folder("residual-card-scan-with");
        write(&folder, "parts/parts.spice", PARTS_WITH);
        let top = write(&folder, "top.spice", "* core\n.include \"parts/parts.spice\"\nxcore a b 0 parts\n");
        let found = card_instances(&top).unwrap();
        println!("  {found:?}");
        assert_eq!(found.len(), 1);
        assert!(found[0].contains("parts.spice:3:") && found[0].contains("XR1X m b vss"), "{found:?}");
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn card_instances_none_in_comments() {
        println!("card view: res_xhigh_po in a comment line or after a semicolon is no instance");
        let folder = nil_drift_base::testing::scratch_folder("residual-card-scan-without");
        write(&folder, "parts.spice", PARTS_WITHOUT);
        let top = write(&folder, "top.spice", ".include parts.spice\n.param card=res_xhigh_po\nxcore a b 0 parts\n");
        assert_eq!(card_instances(&top).unwrap(), Vec::<String>::new());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn card_instances_fail_on_what_cannot_be_followed() {
        println!("card view: a missing netlist or include, an include without a name, a .lib line, a file that includes itself and a stray continuation fail");
        let folder = nil_drift_base::testing::scratch_folder("residual-card-scan-broken");
        let cases = [
            ("missing_include.spice", ".include nothing_here.spice\n", "cannot read the netlist"),
            ("no_name.spice", ".include\n", "an include without a file name"),
            ("lib.spice", ".lib /some/models.spice tt\n", "cannot follow .lib"),
            ("itself.spice", ".include itself.spice\n", "includes nest deeper than"),
            ("stray.spice", "+ sky130_fd_pr__res_xhigh_po_0p35\n", "a continuation line with no line before it"),
        ];
        for (name, text, words) in cases {
            let path = write(&folder, name, text);
            let message = card_instances(&path).unwrap_err().message;
            println!("  {name}: {message}");
            assert!(message.contains(words), "{name}: {message}");
        }
        let message = card_instances(&folder.join("absent.spice")).unwrap_err().message;
        assert!(message.contains("cannot read the netlist"));
        let _ = std::fs::remove_dir_all(&folder);
    }

    /// A sign-off tempco folder with a netlist and a log at each corner.
    fn signoff_runs(folder: &Path, corners: &[Corner], netlist: &str) -> PathBuf {
        let runs = folder.join("tempco");
        for corner in corners {
            write(&runs, &format!("{}/cells.spice", corner.name), netlist);
            write(&runs, &format!("{}/run.log", corner.name), &log(&[0.1, 0.0, -0.02, 0.0, 0.08, 0.2], Some(0.2)));
        }
        runs
    }

    #[test]
    fn card_source_takes_the_signoff_runs_only_where_no_netlist_holds_the_device() {
        println!("card view: taken from the sign-off where no netlist holds res_xhigh_po; simulated where the core's, or one run's, netlist holds one, or a run is missing");
        let folder = nil_drift_base::testing::scratch_folder("residual-card-source");
        let corners = [corner("tt", "nominal"), corner("ss_cold", "high"), corner("ff_hot", "low")];
        let without = write(&folder, "without.spice", PARTS_WITHOUT);
        let with = write(&folder, "with.spice", PARTS_WITH);
        let runs = signoff_runs(&folder, &corners, PARTS_WITHOUT);

        let source = card_source(&without, &runs, &corners).unwrap();
        println!("  without: {source:?}");
        assert_eq!(source, CardSource::SignOff(vec![without.clone(), runs.join("tt/cells.spice"), runs.join("ss_cold/cells.spice"), runs.join("ff_hot/cells.spice")]));

        let source = card_source(&with, &runs, &corners).unwrap();
        println!("  with: {source:?}");
        assert!(matches!(&source, CardSource::Simulated(reason) if reason.contains("with.spice holds 1 res_xhigh_po instance(s)")));

        write(&runs, "ss_cold/cells.spice", PARTS_WITH);
        let source = card_source(&without, &runs, &corners).unwrap();
        println!("  one run with: {source:?}");
        assert!(matches!(&source, CardSource::Simulated(reason) if reason.contains("ss_cold/cells.spice holds 1")));

        write(&runs, "ss_cold/cells.spice", PARTS_WITHOUT);
        std::fs::remove_file(runs.join("ff_hot/run.log")).unwrap();
        let source = card_source(&without, &runs, &corners).unwrap();
        println!("  one run missing: {source:?}");
        assert!(matches!(&source, CardSource::Simulated(reason) if reason.contains("run at ff_hot is not in this build")));
        let _ = std::fs::remove_dir_all(&folder);
    }
}
