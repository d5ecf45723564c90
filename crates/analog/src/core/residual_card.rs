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
pub const LIMITS: &str = "signoff/sensor_core.limits.toml";
pub const VALUES: &str = "build/signoff/sensor_core/spec/values.csv";

/// The figure the bench prints for the row, and the row's name in the values file.
pub const FIGURE: &str = "tempco.residual_c";
pub const PRINTED: &str = "residual_c";
pub const ROW: &str = "residual";
/// The bench prints each temperature's residual as residual_at_T.
pub const AT_PREFIX: &str = "residual_at_";
/// The printed worst and the worst of the printed residuals agree within this (degC).
pub const AGREEMENT: f64 = 1e-6;

const USAGE: &str = "usage: nil-drift check-residual-card SPEC [--bench FILE] [--cells FILE] [--limits FILE] [--predictions FILE] [--values FILE] [--runs DIR] [--report FILE] [--commit HASH]";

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
    let flags = ["--bench", "--cells", "--limits", "--predictions", "--values", "--runs", "--report", "--commit"];
    let mut arguments = nil_drift_base::cli::parse_arguments(args, &flags, "SPEC", USAGE)?;
    let spec_path = arguments.file.clone().ok_or_else(|| Error::new(USAGE))?;
    let spec = CoreSpec::load(&spec_path)?;
    let bench = arguments.path("--bench").unwrap_or_else(|| PathBuf::from(BENCH));
    let cells = arguments.path("--cells").unwrap_or_else(|| PathBuf::from(CELLS));
    let limits = arguments.path("--limits").unwrap_or_else(|| PathBuf::from(LIMITS));
    let predictions_path = arguments.path("--predictions").unwrap_or_else(|| PathBuf::from(format!("build/core/{}.predictions.toml", spec.cell)));
    let values = arguments.path("--values").unwrap_or_else(|| PathBuf::from(VALUES));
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
                ("cells", own_check::absolute(&cells).display().to_string()),
                ("bench", body.clone()),
            ],
        )?);
    }
    own_check::simulator_for_runs(own_check::SIMULATOR, &runs)?;
    let temps = &spec.residual_temps;
    let results = own_check::parallel(decks.len(), own_check::workers(decks.len()), |index| {
        let corner = &spec.corners[index];
        run_deck(own_check::SIMULATOR, &decks[index], &sweep::run_folder(&runs, View::Card, corner), |log, text| read(log, text, temps))
    });
    let mut judgements = Vec::new();
    for (corner, result) in spec.corners.iter().zip(results) {
        judgements.push(judge(corner, result?, limit));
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
        let text = report_text(&spec, &predictions, &predictions_path, &values, simulated.as_deref(), &judgements, commit.as_deref());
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
    judgements: &[Judgement],
    commit: Option<&str>,
) -> String {
    let pass = judgements.iter().all(|item| item.pass);
    let mut text = String::new();
    let _ = writeln!(text, "# Residual with the card's coefficients of res_xhigh_po\n");
    let _ = writeln!(
        text,
        "The sign-off tempco bench runs on the core's schematic with the project's res_xhigh_po model (the card's TC1 and TC2 applied through temper) included ahead of the kit, at each corner with its own sheet resistance. FOUT is read at {} degC and fitted by a straight line through {} and {} degC; the largest absolute residual is held to the row's limit. The as-simulated view, the kit's models unchanged, is sign-off's own row and is read here from its values file, not simulated again.\n",
        spec.residual_temps.iter().map(|temp| temp.to_string()).collect::<Vec<_>>().join(", "),
        spec.fit.0,
        spec.fit.1
    );
    let _ = writeln!(text, "| Item | Value |\n|---|---|");
    let _ = writeln!(text, "| Spec | {} |", spec.path.display());
    let _ = writeln!(text, "| Bench | {BENCH}, filled into {TEMPLATE} |");
    let _ = writeln!(text, "| Card model | {} |", spec.card_model.display());
    let _ = writeln!(text, "| Predictions | {} |", shown(predictions_path));
    let _ = writeln!(text, "| Limit | {} degC ({FIGURE}, {LIMITS}) |", judgements.first().map(|item| item.limit).unwrap_or(f64::NAN));
    text.push_str(&own_check::commit_row(commit));
    let _ = writeln!(text, "| Verdict | {} |\n", if pass { "pass" } else { "FAIL" });

    let _ = writeln!(text, "## Worst residual in each view\n");
    let _ = writeln!(text, "| Corner | Sheet resistance | Card view, this run (degC) | Card view, predicted (degC) | As simulated, sign-off (degC) | As simulated, predicted (degC) | Verdict |");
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
}
