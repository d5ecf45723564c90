// Loop gain reading check

use std::fs;
use std::path::{Path, PathBuf};

use nil_drift_base::cli::parse_arguments;
use crate::core::parts::{BetaEntry, BranchPredictions};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::own_check::{self, settle_report, shown_as_written, verdict, Folder};
use crate::signoff_values::{self, at_line, ValueRow};

const USAGE: &str = "usage: nil-drift check-loop-reading [--sizer FILE] [--predictions FILE] [--values FILE] [--report FILE] [--commit HASH]";

pub const SIZER_REPORT: &str = "build/runs/sizer_check/report.md";
pub const PREDICTIONS: &str = "build/core/sensor_core.predictions.toml";
pub const VALUES: &str = "build/signoff/sensor_core/spec/values.csv";

pub const CORNER: &str = "tt";
pub const TEMPERATURE: f64 = 27.0;
pub const LIMIT_DB: f64 = 3.0;

const GAIN_FIGURE: &str = "gain";
const GAIN_UNIT: &str = "V/V";
const LOOP_ROW: &str = "loop_gain";
const LOOP_UNIT: &str = "dB";

/// Columns of the sizer check's figure table, found by name in its header row.
const FIGURE_COLUMNS: [&str; 4] = ["Corner", "Figure", "Unit", "Simulated"];

/// The op-amp's simulated DC gain and the line it was read from.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Gain {
    pub value: f64,
    pub line: usize,
}

/// The sign-off reading of the loop gain, with the netlist it was taken on.
#[derive(Debug, Clone, PartialEq)]
pub struct LoopReading {
    pub value_db: f64,
    pub netlist: String,
    pub line: usize,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judgement {
    pub gain_db: f64,
    pub beta_db: f64,
    pub expected_db: f64,
    pub difference_db: f64,
    pub pass: bool,
}

struct Options {
    sizer: PathBuf,
    predictions: PathBuf,
    values: PathBuf,
    report: Option<PathBuf>,
    commit: Option<String>,
}

fn read_text(file: &Path, what: &str, target: &str) -> Result<String> {
    let text = fs::read_to_string(file)
        .map_err(|cause| Error::in_file(file, format!("cannot read the {what}: {cause}; {target} writes it")))?;
    if text.trim().is_empty() {
        return Err(Error::in_file(file, format!("the {what} is empty; {target} writes it")));
    }
    Ok(text)
}

fn number(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|value| value.is_finite())
}

fn at_point(temperature: f64) -> bool {
    own_check::same(temperature, TEMPERATURE, 1e3)
}

// Op-amp gain

/// The cells of a markdown table row, or None for a line outside a table.
fn table_cells(line: &str) -> Option<Vec<String>> {
    let line = line.trim();
    let inner = line.strip_prefix('|')?;
    let inner = inner.strip_suffix('|').unwrap_or(inner);
    Some(inner.split('|').map(|cell| cell.trim().to_string()).collect())
}

fn is_separator(cells: &[String]) -> bool {
    cells.iter().all(|cell| !cell.is_empty() && cell.chars().all(|c| matches!(c, '-' | ':')))
}

pub fn read_gain(file: &Path) -> Result<Gain> {
    let text = read_text(file, "sizer check report", "make check-sizer")?;
    parse_gain(file, &text)
}

/// The simulated gain at the corner from the table whose header names the figure columns.
pub fn parse_gain(file: &Path, text: &str) -> Result<Gain> {
    let mut columns: Option<Vec<usize>> = None;
    let mut width = 0;
    let mut found: Option<Gain> = None;
    let mut corners: Vec<String> = Vec::new();
    let mut tables = 0;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let Some(cells) = table_cells(raw) else {
            columns = None;
            continue;
        };

        // Header rows
        if columns.is_none() {
            let positions: Vec<Option<usize>> = FIGURE_COLUMNS
                .iter()
                .map(|name| cells.iter().position(|cell| cell.eq_ignore_ascii_case(name)))
                .collect();
            if positions.iter().all(Option::is_some) {
                columns = Some(positions.into_iter().flatten().collect());
                width = cells.len();
                tables += 1;
            } else {
                columns = Some(Vec::new());
            }
            continue;
        }
        let Some(positions) = columns.as_ref().filter(|positions| !positions.is_empty()) else { continue };
        if is_separator(&cells) {
            continue;
        }

        // Figure rows
        if cells.len() != width {
            return Err(at_line(
                file,
                line,
                format!("the row has {} cells where the header has {width}: '{}'", cells.len(), raw.trim()),
            ));
        }
        let [corner, figure, unit, simulated] = [0, 1, 2, 3].map(|slot| cells[positions[slot]].as_str());
        if !corners.iter().any(|known| known == corner) {
            corners.push(corner.to_string());
        }
        if corner != CORNER || figure != GAIN_FIGURE {
            continue;
        }
        if let Some(first) = found {
            return Err(at_line(
                file,
                line,
                format!("{GAIN_FIGURE} at corner {CORNER} appears again (first on line {})", first.line),
            ));
        }
        if unit != GAIN_UNIT {
            return Err(at_line(
                file,
                line,
                format!("{GAIN_FIGURE} at corner {CORNER} is given in '{unit}', not {GAIN_UNIT}"),
            ));
        }
        let Some(value) = number(simulated) else {
            return Err(at_line(
                file,
                line,
                format!("the simulated {GAIN_FIGURE} at corner {CORNER} is not a number: '{simulated}'"),
            ));
        };
        if value <= 0.0 {
            return Err(at_line(
                file,
                line,
                format!("the simulated {GAIN_FIGURE} at corner {CORNER} is {simulated}; it must be positive"),
            ));
        }
        found = Some(Gain { value, line });
    }

    if tables == 0 {
        return Err(Error::in_file(
            file,
            format!("no table has the columns {}; make check-sizer writes it", FIGURE_COLUMNS.join(", ")),
        ));
    }
    match found {
        Some(gain) => Ok(gain),
        None if !corners.iter().any(|corner| corner == CORNER) => Err(Error::in_file(
            file,
            format!("the figure table has no corner {CORNER} (it holds {})", listed(&corners)),
        )),
        None => Err(Error::in_file(file, format!("the figure table has no {GAIN_FIGURE} row at corner {CORNER}"))),
    }
}

fn listed(names: &[String]) -> String {
    if names.is_empty() {
        "no rows".into()
    } else {
        names.join(", ")
    }
}

// Loop beta

pub fn read_beta(file: &Path) -> Result<BetaEntry> {
    read_text(file, "core predictions", "make core")?;
    let predictions = BranchPredictions::load(file)?;
    pick_beta(file, &predictions)
}

/// The one [[beta]] entry at the corner and temperature.
pub fn pick_beta(file: &Path, predictions: &BranchPredictions) -> Result<BetaEntry> {
    if predictions.beta.is_empty() {
        return Err(Error::in_file(
            file,
            "the predictions hold no [[beta]] entries; make core writes them",
        ));
    }
    let matching: Vec<usize> = predictions
        .beta
        .iter()
        .enumerate()
        .filter(|(_, entry)| entry.corner == CORNER && at_point(entry.temperature_c))
        .map(|(index, _)| index + 1)
        .collect();
    let entry = match matching.as_slice() {
        [] => {
            return Err(Error::in_file(
                file,
                format!("no [[beta]] entry for corner {CORNER} at {TEMPERATURE} °C"),
            ))
        }
        [one] => predictions.beta[one - 1].clone(),
        [first, again, ..] => {
            return Err(Error::in_file(
                file,
                format!("[[beta]] entry {again} repeats corner {CORNER} at {TEMPERATURE} °C (first in entry {first})"),
            ))
        }
    };
    if !(entry.beta.is_finite() && entry.beta > 0.0) {
        return Err(Error::in_file(
            file,
            format!("beta at corner {CORNER} and {TEMPERATURE} °C is {}; it must be positive", entry.beta),
        ));
    }
    Ok(entry)
}

// Loop gain reading

/// The corner and temperature of a loop_gain row's point, written "tt temp=27".
fn point(text: &str) -> Option<(String, f64)> {
    let mut words = text.split_whitespace();
    let corner = words.next()?;
    let temperature = number(words.next()?.strip_prefix("temp=")?)?;
    words.next().is_none().then(|| (corner.to_string(), temperature))
}

pub fn read_reading(file: &Path) -> Result<LoopReading> {
    let text = read_text(file, "sign-off values file", "make signoff")?;
    parse_reading(file, &text)
}

pub fn parse_reading(file: &Path, text: &str) -> Result<LoopReading> {
    let mut found: Option<LoopReading> = None;
    for ValueRow { row, place, value, unit, netlist, line } in signoff_values::rows(file, text)? {
        let (place, value, unit, netlist) = (place.as_str(), value.as_str(), unit.as_str(), netlist.as_str());
        if row != LOOP_ROW {
            continue;
        }
        let Some((corner, temperature)) = point(place) else {
            return Err(at_line(
                file,
                line,
                format!("cannot read the point '{place}' of {LOOP_ROW} (expected 'CORNER temp=T')"),
            ));
        };
        if corner != CORNER || !at_point(temperature) {
            continue;
        }
        if let Some(first) = &found {
            return Err(at_line(
                file,
                line,
                format!(
                    "{LOOP_ROW} at {CORNER} temp={TEMPERATURE} appears again, on the {netlist} netlist (first on line {}, on the {} netlist)",
                    first.line, first.netlist
                ),
            ));
        }
        if unit != LOOP_UNIT {
            return Err(at_line(file, line, format!("{LOOP_ROW} is given in '{unit}', not {LOOP_UNIT}")));
        }
        let Some(value_db) = number(value) else {
            return Err(at_line(file, line, format!("the {LOOP_ROW} value is not a number: '{value}'")));
        };
        if netlist.is_empty() {
            return Err(at_line(file, line, format!("the {LOOP_ROW} row names no netlist")));
        }
        found = Some(LoopReading { value_db, netlist: netlist.to_string(), line });
    }
    found.ok_or_else(|| Error::in_file(file, format!("no {LOOP_ROW} row at '{CORNER} temp={TEMPERATURE}'")))
}

// Judgement

pub fn decibels(ratio: f64) -> f64 {
    20.0 * ratio.log10()
}

pub fn judge(reading_db: f64, gain: f64, beta: f64) -> Judgement {
    let gain_db = decibels(gain);
    let beta_db = decibels(beta);
    let expected_db = gain_db + beta_db;
    let difference_db = reading_db - expected_db;
    Judgement { gain_db, beta_db, expected_db, difference_db, pass: difference_db.abs() <= LIMIT_DB }
}

// Output

struct Inputs<'a> {
    options: &'a Options,
    gain: Gain,
    beta: &'a BetaEntry,
    reading: &'a LoopReading,
}

fn sentence(judgement: &Judgement) -> String {
    let side = if judgement.difference_db >= 0.0 { "above" } else { "below" };
    format!(
        "The reading lies {:.3} dB {side} the estimate, against a limit of ±{LIMIT_DB} dB, so the check {}.",
        judgement.difference_db.abs(),
        if judgement.pass { "passes" } else { "fails" }
    )
}

fn printed(inputs: &Inputs, judgement: &Judgement) -> Vec<String> {
    let Inputs { options, gain, beta, reading } = inputs;
    vec![
        format!("check-loop-reading: corner {CORNER} at {TEMPERATURE} °C"),
        format!(
            "  op-amp gain A  {} V/V = {:.3} dB (simulated, {}:{})",
            own_check::scientific(gain.value, 4),
            judgement.gain_db,
            options.sizer.display(),
            gain.line
        ),
        format!(
            "  beta           {:.4} = {:.3} dB (gm/ID {:.2} /V x delta-VBE {:.2} mV, {})",
            beta.beta,
            judgement.beta_db,
            beta.gm_id_per_v,
            beta.delta_vbe_v * 1e3,
            options.predictions.display()
        ),
        format!("  expected       {:.3} dB (A x beta)", judgement.expected_db),
        format!(
            "  reading        {:.3} dB ({} netlist, {}:{})",
            reading.value_db,
            reading.netlist,
            options.values.display(),
            reading.line
        ),
        format!("  difference     {:+.3} dB, limit ±{LIMIT_DB} dB: {}", judgement.difference_db, verdict(judgement.pass)),
    ]
}

fn markdown_report(inputs: &Inputs, judgement: &Judgement, commit: Option<&str>) -> String {
    let Inputs { options, gain, beta, reading } = inputs;
    let mut out = String::new();
    out.push_str("# Loop gain reading of sensor_core\n\n");
    out.push_str(&format!(
        "The sign-off loop bench reads the gain of the PTAT loop at corner {CORNER} and {TEMPERATURE} °C. \
         It is set beside an estimate of its own, the op-amp's DC gain A as simulated by the sizer check times \
         the loop beta of the core calculator, and the two must agree within ±{LIMIT_DB} dB.\n\n"
    ));

    out.push_str("| Item | Value |\n| --- | --- |\n");
    out.push_str(&format!("| Sizer check report | `{}` |\n", shown_as_written(&options.sizer)));
    out.push_str(&format!("| Core predictions | `{}` |\n", shown_as_written(&options.predictions)));
    out.push_str(&format!("| Sign-off values | `{}` |\n", shown_as_written(&options.values)));
    out.push_str(&format!("| Netlist of the reading | {} |\n", reading.netlist));
    out.push_str(&own_check::commit_row(commit));
    out.push('\n');

    out.push_str("| Figure | Value | Gain (dB) |\n| --- | ---: | ---: |\n");
    out.push_str(&format!(
        "| Op-amp DC gain A, simulated (V/V) | {} | {:.3} |\n",
        own_check::scientific(gain.value, 4),
        judgement.gain_db
    ));
    out.push_str(&format!(
        "| Loop beta, gm/ID {:.2} /V x delta-VBE {:.2} mV | {:.4} | {:.3} |\n",
        beta.gm_id_per_v,
        beta.delta_vbe_v * 1e3,
        beta.beta,
        judgement.beta_db
    ));
    out.push_str(&format!("| Expected loop gain, A x beta | | {:.3} |\n", judgement.expected_db));
    out.push_str(&format!("| Loop gain reading | | {:.3} |\n", reading.value_db));
    out.push_str(&format!("| Difference | | {:+.3} |\n", judgement.difference_db));
    out.push_str(&format!("| Limit | | ±{LIMIT_DB} |\n\n"));
    out.push_str(&sentence(judgement));
    out.push('\n');
    out
}

// Command line

fn parse_options(args: &[String]) -> Result<Options> {
    let mut arguments =
        parse_arguments(args, &["--sizer", "--predictions", "--values", "--report", "--commit"], "input", USAGE)?;
    if let Some(file) = &arguments.file {
        return Err(Error::new(format!("check-loop-reading takes no file '{}'; name its inputs with flags\n{USAGE}", file.display())));
    }
    Ok(Options {
        sizer: arguments.path("--sizer").unwrap_or_else(|| PathBuf::from(SIZER_REPORT)),
        predictions: arguments.path("--predictions").unwrap_or_else(|| PathBuf::from(PREDICTIONS)),
        values: arguments.path("--values").unwrap_or_else(|| PathBuf::from(VALUES)),
        report: arguments.path("--report"),
        commit: arguments.value("--commit"),
    })
}

pub fn main(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;

    // Read the three inputs
    let gain = read_gain(&options.sizer)?;
    let beta = read_beta(&options.predictions)?;
    let reading = read_reading(&options.values)?;

    // Judge and print
    let judgement = judge(reading.value_db, gain.value, beta.beta);
    let inputs = Inputs { options: &options, gain, beta: &beta, reading: &reading };
    printed(&inputs, &judgement).iter().for_each(|line| println!("{line}"));

    // Write the report on a pass only
    settle_report(options.report.as_deref(), judgement.pass, Folder::Make, "report:", || {
        markdown_report(&inputs, &judgement, options.commit.as_deref())
    })?;

    if !judgement.pass {
        return Err(at_line(
            &options.values,
            reading.line,
            format!(
                "the {LOOP_ROW} reading {:.3} dB is {:+.3} dB off A x beta = {:.3} dB, past ±{LIMIT_DB} dB",
                reading.value_db, judgement.difference_db, judgement.expected_db
            ),
        ));
    }
    println!("check-loop-reading: pass");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use nil_drift_base::testing::{case, scratch_file};

    const SIZER: &str = "\
# Sizer check

| Item | Value |
| --- | --- |
| Commit | `none` |

| Corner | Figure | Unit | Expected | Simulated | Error (%) | Limit (%) | Verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| ss_cold | gain | V/V | 3.7358e4 | 3.9020e4 | +4.45 | ±25 | pass |
| tt | gbw | Hz | 8.4865e5 | 8.0622e5 | -5.00 | ±25 | pass |
| tt | gain | V/V | 2.4755e4 | 2.5498e4 | +3.00 | ±25 | pass |
| ff_hot | gain | V/V | 1.1689e4 | 1.3019e4 | +11.38 | ±25 | pass |
";

    const VALUES_TEXT: &str = "\
row,where,value,unit,netlist
loop_gain,tt temp=-40,84.0777,dB,schematic
loop_gain,tt temp=27,81.998,dB,schematic
loop_gain,ss_cold temp=27,82.7147,dB,schematic
offset_sigma,\"tt, sigma of 30 samples\",6.69,mV,schematic
";

    fn entry(corner: &str, temperature_c: f64, beta: f64) -> BetaEntry {
        BetaEntry { corner: corner.into(), temperature_c, current_a: 5e-7, delta_vbe_v: 0.05444, gm_id_per_v: 8.92, beta }
    }

    fn predictions(beta: Vec<BetaEntry>) -> BranchPredictions {
        BranchPredictions {
            generator: "nil-drift core".into(),
            spec: "designs/sensor_core/core.toml".into(),
            parts: "build/core/sensor_core_parts.spice".into(),
            temperatures_c: vec![25.0, 65.0],
            fit_c: vec![25.0, 65.0],
            prediction: Vec::new(),
            beta,
        }
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        match result {
            Ok(value) => panic!("expected an error, got {value:?}"),
            Err(error) => error.to_string(),
        }
    }

    #[test]
    fn hand_calculation_at_one_point() {
        println!("hand: A = 2.5498e4 and beta = 0.486 give 88.130 - 6.267 = 81.86 dB, and 81.998 dB is 0.135 dB above");
        let judgement = judge(81.998, 2.5498e4, 0.486);
        println!("  A {:.4} dB, beta {:.4} dB, expected {:.4} dB", judgement.gain_db, judgement.beta_db, judgement.expected_db);
        assert!((judgement.gain_db - 88.130).abs() < 0.0005);
        assert!((judgement.beta_db - -6.267).abs() < 0.0005);
        assert!((judgement.expected_db - 81.86).abs() < 0.005);
        assert!((judgement.difference_db - 0.135).abs() < 0.0005);
        assert!(judgement.pass);

        // 10 log10 would give 40.93 dB, and A alone 88.13 dB
        assert!((judgement.expected_db - 40.93).abs() > 30.0);
        assert!((judgement.expected_db - 88.13).abs() > 6.0);
    }

    #[test]
    fn limit_edges_with_the_reading_above() {
        println!("limit: a reading 2.999 dB above the estimate passes, 3.001 dB above fails");
        let expected = judge(0.0, 2.5498e4, 0.486).expected_db;
        assert!(judge(expected + 2.999, 2.5498e4, 0.486).pass);
        let past = judge(expected + 3.001, 2.5498e4, 0.486);
        assert!(!past.pass);
        assert!((past.difference_db - 3.001).abs() < 1e-9);
    }

    #[test]
    fn limit_edges_with_the_reading_below() {
        println!("limit: a reading 2.999 dB below the estimate passes, 3.001 dB below fails");
        let expected = judge(0.0, 2.5498e4, 0.486).expected_db;
        assert!(judge(expected - 2.999, 2.5498e4, 0.486).pass);
        let past = judge(expected - 3.001, 2.5498e4, 0.486);
        assert!(!past.pass);
        assert!(sentence(&past).contains("3.001 dB below"), "{}", sentence(&past));
    }

    #[test]
    fn gain_is_read_at_its_corner_by_column_name() {
        println!("gain: the tt row among other corners and figures, found by the header's names in any column order");
        let gain = parse_gain(Path::new("inline.md"), SIZER).unwrap();
        assert_eq!(gain, Gain { value: 2.5498e4, line: 11 });

        // Swap the Expected and Simulated columns and move Corner to the end
        let moved: String = SIZER
            .lines()
            .map(|line| match table_cells(line) {
                Some(cells) if cells.len() == 8 => {
                    let order = [1, 2, 4, 3, 5, 6, 7, 0];
                    format!("| {} |\n", order.map(|index| cells[index].as_str()).join(" | "))
                }
                _ => format!("{line}\n"),
            })
            .collect();
        assert_eq!(parse_gain(Path::new("inline.md"), &moved).unwrap().value, 2.5498e4);
    }

    #[test]
    fn gain_failures() {
        println!("gain: garbled, zero, negative, repeated, wrong unit, missing corner, missing row, no table");
        let file = Path::new("inline.md");
        let row = "| tt | gain | V/V | 2.4755e4 | 2.5498e4 | +3.00 | ±25 | pass |";
        let repeated = format!("{row}\n{row}");
        let cases = [
            ("| tt | gain | V/V | 2.4755e4 | 2.54x8e4 | +3.00 | ±25 | pass |", "inline.md:11: the simulated gain at corner tt is not a number: '2.54x8e4'"),
            ("| tt | gain | V/V | 2.4755e4 | n/a | n/a | ±25 | FAIL |", "not a number: 'n/a'"),
            ("| tt | gain | V/V | 2.4755e4 | 0 | -100 | ±25 | FAIL |", "is 0; it must be positive"),
            ("| tt | gain | V/V | 2.4755e4 | -2.5e4 | -200 | ±25 | FAIL |", "is -2.5e4; it must be positive"),
            ("| tt | gain | dB | 87.9 | 88.1 | +0.2 | ±25 | pass |", "given in 'dB'"),
            ("| tt | gain | V/V | 2.4755e4 | 2.5498e4 | +3.00 | ±25 |", "inline.md:11: the row has 7 cells where the header has 8"),
            (repeated.as_str(), "inline.md:12: gain at corner tt appears again (first on line 11)"),
            ("| tt | gbw | Hz | 8.4865e5 | 8.0622e5 | -5.00 | ±25 | pass |", "the figure table has no gain row at corner tt"),
        ];
        for (line, expected) in cases {
            let text = SIZER.replace(row, line);
            let error = message(parse_gain(file, &text));
            println!("  {error}");
            assert!(error.contains(expected), "{error}");
        }

        let no_tt: String = SIZER.lines().filter(|line| !line.starts_with("| tt ")).map(|line| format!("{line}\n")).collect();
        assert!(message(parse_gain(file, &no_tt)).contains("no corner tt (it holds ss_cold, ff_hot)"));
        let no_table = SIZER.replace("| Simulated |", "| Reached |");
        assert!(message(parse_gain(file, &no_table)).contains("no table has the columns Corner, Figure, Unit, Simulated"));
    }

    #[test]
    fn beta_is_picked_at_its_point() {
        println!("beta: the tt entry at 27 °C among other corners and temperatures, either side of it");
        let file = Path::new("inline.toml");
        let before = predictions(vec![entry("ss_cold", 27.0, 0.502), entry("tt", 27.0, 0.486), entry("tt", 125.0, 0.507)]);
        assert_eq!(pick_beta(file, &before).unwrap().beta, 0.486);
        let after = predictions(vec![entry("tt", -40.0, 0.472), entry("tt", 27.0, 0.486), entry("ff_hot", 27.0, 0.464)]);
        assert_eq!(pick_beta(file, &after).unwrap().beta, 0.486);
    }

    #[test]
    fn beta_failures() {
        println!("beta: no table, no entry at the point, a repeated entry, zero, negative and not finite");
        let file = Path::new("inline.toml");
        let cases = [
            (vec![], "hold no [[beta]] entries"),
            (vec![entry("tt", -40.0, 0.472), entry("ss_cold", 27.0, 0.502)], "no [[beta]] entry for corner tt at 27 °C"),
            (vec![entry("tt", 27.0, 0.486), entry("tt", 125.0, 0.5), entry("tt", 27.0, 0.49)], "entry 3 repeats corner tt at 27 °C (first in entry 1)"),
            (vec![entry("tt", 27.0, 0.0)], "is 0; it must be positive"),
            (vec![entry("tt", 27.0, -0.486)], "is -0.486; it must be positive"),
            (vec![entry("tt", 27.0, f64::NAN)], "is NaN; it must be positive"),
        ];
        for (entries, expected) in cases {
            let error = message(pick_beta(file, &predictions(entries)));
            println!("  {error}");
            assert!(error.starts_with("inline.toml: ") && error.contains(expected), "{error}");
        }
    }

    #[test]
    fn reading_is_picked_at_its_point() {
        println!("reading: the tt 27 °C loop_gain row, with a quoted field elsewhere and the netlist kept");
        let reading = parse_reading(Path::new("values.csv"), VALUES_TEXT).unwrap();
        assert_eq!(reading, LoopReading { value_db: 81.998, netlist: "schematic".into(), line: 3 });

        let extracted = VALUES_TEXT.replace("81.998,dB,schematic", "80.5,dB,extracted");
        assert_eq!(parse_reading(Path::new("values.csv"), &extracted).unwrap().netlist, "extracted");

        // Read the columns by name
        let reordered = "netlist,unit,value,where,row\nschematic,dB,81.5,tt temp=27.0,loop_gain\n";
        assert_eq!(parse_reading(Path::new("values.csv"), reordered).unwrap().value_db, 81.5);
    }

    #[test]
    fn reading_failures() {
        println!("reading: missing row, repeated point, garbled value, unit, point, field count and header");
        let file = Path::new("values.csv");
        let row = "loop_gain,tt temp=27,81.998,dB,schematic";
        let cases = [
            ("", "no loop_gain row at 'tt temp=27'"),
            ("loop_gain,tt temp=27,81.998,dB,schematic\nloop_gain,tt temp=27,80.1,dB,extracted", "values.csv:4: loop_gain at tt temp=27 appears again, on the extracted netlist (first on line 3, on the schematic netlist)"),
            ("loop_gain,tt temp=27,81.9q8,dB,schematic", "values.csv:3: the loop_gain value is not a number: '81.9q8'"),
            ("loop_gain,tt temp=27,,dB,schematic", "not a number: ''"),
            ("loop_gain,tt temp=27,81.998,V/V,schematic", "given in 'V/V'"),
            ("loop_gain,tt at 27,81.998,dB,schematic", "cannot read the point 'tt at 27'"),
            ("loop_gain,tt temp=27,81.998,dB", "the line has 4 fields where the header has 5"),
            ("loop_gain,tt temp=27,81.998,dB,", "names no netlist"),
            ("loop_gain,\"tt temp=27,81.998,dB,schematic", "a quoted field is not closed"),
        ];
        for (line, expected) in cases {
            let text = VALUES_TEXT.replace(&format!("{row}\n"), &if line.is_empty() { String::new() } else { format!("{line}\n") });
            let error = message(parse_reading(file, &text));
            println!("  {error}");
            assert!(error.contains(expected), "{error}");
        }
        let no_netlist = VALUES_TEXT.replace(",netlist\n", ",view\n");
        assert!(message(parse_reading(file, &no_netlist)).contains("values.csv:1: the header has no column 'netlist'"));
        assert!(message(parse_reading(file, "\n\n")).contains("empty"));
    }

    #[test]
    fn missing_inputs_fail_with_their_file() {
        println!("files: a missing sizer report, predictions file or values file is named");
        let missing = case("loop_reading_no_such_file");
        for error in [
            message(read_gain(&missing)),
            message(read_beta(&missing)),
            message(read_reading(&missing)),
        ] {
            println!("  {error}");
            assert!(error.contains("loop_reading_no_such_file: cannot read the"), "{error}");
        }
    }

    #[test]
    fn command_writes_report_on_pass_and_removes_it_on_fail() {
        println!("command: --report is written on a pass and removed on a fail");
        let report = scratch_file("loop-reading", "report/report.md");
        let _ = fs::remove_dir_all(report.parent().unwrap());
        let values = scratch_file("loop-reading", "values.csv");
        let args = |values: &Path| {
            [
                "--sizer",
                case("loop_reading_sizer.md").to_str().unwrap(),
                "--predictions",
                case("loop_reading_predictions.toml").to_str().unwrap(),
                "--values",
                values.to_str().unwrap(),
                "--report",
                report.to_str().unwrap(),
                "--commit",
                "0123abc",
            ]
            .map(String::from)
            .to_vec()
        };

        fs::write(&values, VALUES_TEXT).unwrap();
        main(&args(&values)).unwrap();
        let text = fs::read_to_string(&report).unwrap();
        println!("{text}");
        assert!(text.contains("| Commit | `0123abc` |"), "{text}");
        assert!(text.contains("| Netlist of the reading | schematic |"), "{text}");
        assert!(text.contains("| Expected loop gain, A x beta | | 81.863 |"), "{text}");
        assert!(text.contains("| Difference | | +0.135 |"), "{text}");
        assert!(text.contains("so the check passes."), "{text}");

        fs::write(&values, VALUES_TEXT.replace("81.998", "78.8")).unwrap();
        let error = message(main(&args(&values)));
        assert!(error.contains("values.csv:3: the loop_gain reading 78.800 dB is -3.063 dB off"), "{error}");
        assert!(!report.exists());

        let _ = fs::remove_dir_all(values.parent().unwrap());
    }

    #[test]
    fn command_line_errors() {
        println!("command: a positional file, a flag without a value and an unknown option fail");
        assert!(parse_options(&[]).is_ok());
        assert!(parse_options(&["values.csv".into()]).is_err());
        assert!(parse_options(&["--values".into()]).is_err());
        assert!(parse_options(&["--netlist".into(), "schematic".into()]).is_err());
        let options = parse_options(&["--values".into(), "v.csv".into()]).unwrap();
        assert_eq!(options.values, PathBuf::from("v.csv"));
        assert_eq!(options.sizer, PathBuf::from(SIZER_REPORT));
        assert_eq!(options.predictions, PathBuf::from(PREDICTIONS));
    }
}
