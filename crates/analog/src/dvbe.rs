// Delta-VBE check

use std::fs;
use std::path::{Path, PathBuf};

use nil_drift_base::error::{Error, Result};
use nil_drift_base::cli::parse_arguments;
use nil_drift_base::own_check::{self, settle_report, shown_as_written, verdict, Folder};

const USAGE: &str = "usage: nil-drift check-dvbe RESULTS [--report FILE] [--commit HASH]";

const BOLTZMANN: f64 = 1.380649e-23;
const CHARGE: f64 = 1.602176634e-19;
const KELVIN_OFFSET: f64 = 273.15;
const RATIO: f64 = 8.0;
const LIMIT: f64 = 0.03;
const TEMPERATURES: [f64; 3] = [-40.0, 27.0, 125.0];

// Allow for the six significant digits that ngspice echoes for each voltage.
const ROUNDING: f64 = 10e-6;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub celsius: f64,
    pub ve1: f64,
    pub ve8: f64,
    pub dvbe: f64,
}

#[derive(Debug)]
pub struct Results {
    pub netlist: String,
    pub deck: String,
    pub points: Vec<Point>,
}

#[derive(Debug, Clone, Copy)]
pub struct Row {
    pub point: Point,
    pub hand: f64,
    pub error: f64,
    pub pass: bool,
}

#[derive(Debug)]
pub struct Judgement {
    pub rows: Vec<Row>,
    pub worst: usize,
    pub pass: bool,
}

struct Options {
    results: PathBuf,
    report: Option<PathBuf>,
    commit: Option<String>,
}

/// (kT/q) ln 8 in volts at a temperature in degrees Celsius.
pub fn hand_dvbe(celsius: f64) -> f64 {
    BOLTZMANN * (celsius + KELVIN_OFFSET) / CHARGE * RATIO.ln()
}

fn at_line(file: &Path, line: usize, message: impl Into<String>) -> Error {
    let mut error = Error::in_file(file, message);
    error.line = Some(line);
    error
}

fn format_celsius(celsius: f64) -> String {
    format!("{celsius}")
}

// Parsing

pub fn read_results(file: &Path) -> Result<Results> {
    let text = fs::read_to_string(file)
        .map_err(|cause| Error::in_file(file, format!("cannot read the results file: {cause}")))?;
    parse_results(file, &text)
}

pub fn parse_results(file: &Path, text: &str) -> Result<Results> {
    if text.trim().is_empty() {
        return Err(Error::in_file(file, "the results file is empty (ngspice wrote no line)"));
    }

    let mut netlist: Option<(String, usize)> = None;
    let mut deck: Option<(String, usize)> = None;
    let mut found: [Option<(Point, usize)>; 3] = [None, None, None];

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }

        // Provenance lines
        let provenance = if let Some(value) = line.strip_prefix("netlist=") {
            Some(("netlist", value, &mut netlist))
        } else if let Some(value) = line.strip_prefix("deck=") {
            Some(("deck", value, &mut deck))
        } else {
            None
        };
        if let Some((name, value, slot)) = provenance {
            let value = value.trim();
            if value.is_empty() {
                return Err(at_line(file, number, format!("'{name}=' names no file")));
            }
            if let Some((_, first)) = slot {
                return Err(at_line(
                    file,
                    number,
                    format!("'{name}=' appears again (first on line {first})"),
                ));
            }
            *slot = Some((value.to_string(), number));
            continue;
        }

        // Temperature lines
        if !line.starts_with("temp=") {
            return Err(at_line(
                file,
                number,
                format!(
                    "line is not understood: '{line}' \
                     (expected 'temp=T ve1=V ve8=V dvbe=V', 'netlist=FILE' or 'deck=FILE')"
                ),
            ));
        }
        let point = parse_point(file, number, line)?;
        let Some(slot) = TEMPERATURES.iter().position(|&t| t == point.celsius) else {
            return Err(at_line(
                file,
                number,
                format!(
                    "temperature {} °C is not one of -40, 27 and 125 °C",
                    format_celsius(point.celsius)
                ),
            ));
        };
        if let Some((_, first)) = found[slot] {
            return Err(at_line(
                file,
                number,
                format!(
                    "temperature {} °C appears again (first on line {first})",
                    format_celsius(point.celsius)
                ),
            ));
        }
        let difference = point.ve1 - point.ve8;
        if (difference - point.dvbe).abs() > ROUNDING {
            return Err(at_line(
                file,
                number,
                format!("dvbe={} disagrees with ve1 - ve8 = {difference:.7} V", point.dvbe),
            ));
        }
        found[slot] = Some((point, number));
    }

    // Completeness
    let missing: Vec<String> = TEMPERATURES
        .iter()
        .zip(found.iter())
        .filter(|(_, slot)| slot.is_none())
        .map(|(&celsius, _)| format_celsius(celsius))
        .collect();
    if !missing.is_empty() {
        return Err(Error::in_file(
            file,
            format!("no line for {} °C (needs -40, 27 and 125 °C)", missing.join(", ")),
        ));
    }
    let Some((netlist, _)) = netlist else {
        return Err(Error::in_file(file, "no 'netlist=' line names the netlist"));
    };
    let Some((deck, _)) = deck else {
        return Err(Error::in_file(file, "no 'deck=' line names the deck"));
    };

    let points = found.iter().map(|slot| slot.expect("checked above").0).collect();
    Ok(Results { netlist, deck, points })
}

fn parse_point(file: &Path, number: usize, line: &str) -> Result<Point> {
    const NAMES: [&str; 4] = ["temp", "ve1", "ve8", "dvbe"];
    let mut values: [Option<f64>; 4] = [None; 4];

    for field in line.split_whitespace() {
        let Some((name, text)) = field.split_once('=') else {
            return Err(at_line(file, number, format!("field '{field}' is not NAME=VALUE")));
        };
        let Some(slot) = NAMES.iter().position(|&known| known == name) else {
            return Err(at_line(
                file,
                number,
                format!("unknown field '{name}' (expected temp, ve1, ve8 and dvbe)"),
            ));
        };
        if values[slot].is_some() {
            return Err(at_line(file, number, format!("field '{name}' appears twice")));
        }

        // Reject an empty value, which ngspice echoes when its .op failed
        if text.is_empty() {
            return Err(at_line(
                file,
                number,
                format!(
                    "field '{name}' has no value (the .op at this temperature may have failed)"
                ),
            ));
        }
        let value: f64 = text.parse().map_err(|_| {
            at_line(file, number, format!("field '{name}' is not a number: '{text}'"))
        })?;
        if !value.is_finite() {
            return Err(at_line(file, number, format!("field '{name}' is not finite: '{text}'")));
        }
        values[slot] = Some(value);
    }

    let mut present = [0.0; 4];
    for (slot, value) in values.iter().enumerate() {
        let Some(value) = value else {
            return Err(at_line(file, number, format!("field '{}' is missing", NAMES[slot])));
        };
        present[slot] = *value;
    }
    Ok(Point { celsius: present[0], ve1: present[1], ve8: present[2], dvbe: present[3] })
}

// Judgement

pub fn judge(results: &Results) -> Judgement {
    let rows: Vec<Row> = results
        .points
        .iter()
        .map(|&point| {
            let hand = hand_dvbe(point.celsius);
            let error = point.dvbe / hand - 1.0;
            Row { point, hand, error, pass: error.abs() <= LIMIT }
        })
        .collect();

    let worst = own_check::worst(&rows, |row| Some(row.error)).unwrap_or(0);
    let pass = rows.iter().all(|row| row.pass);
    Judgement { rows, worst, pass }
}

fn worst_sentence(judgement: &Judgement) -> String {
    let row = &judgement.rows[judgement.worst];
    format!(
        "worst error {:+.3} % at {} °C (limit ±{} %)",
        100.0 * row.error,
        format_celsius(row.point.celsius),
        100.0 * LIMIT
    )
}

// Output

fn text_table(judgement: &Judgement) -> String {
    let mut out = String::new();
    out.push_str(&format!(
        "{:>6}  {:>10}  {:>10}  {:>10}  {:>10}  {:>8}  {}\n",
        "T (°C)", "V(E1) (V)", "V(E8) (V)", "dVBE (mV)", "hand (mV)", "err (%)", "verdict"
    ));
    for row in &judgement.rows {
        out.push_str(&format!(
            "{:>6}  {:>10.6}  {:>10.6}  {:>10.4}  {:>10.4}  {:>+8.3}  {}\n",
            format_celsius(row.point.celsius),
            row.point.ve1,
            row.point.ve8,
            1e3 * row.point.dvbe,
            1e3 * row.hand,
            100.0 * row.error,
            verdict(row.pass)
        ));
    }
    out
}

fn markdown_report(
    results_file: &Path,
    results: &Results,
    judgement: &Judgement,
    commit: Option<&str>,
) -> String {
    let mut out = String::new();
    out.push_str("# Delta-VBE of pnp_1x8\n\n");
    out.push_str(
        "ngspice forced 1 uA into E1 and into E8 of the netlist below, with VSS at 0 V, \
         and delta-VBE = V(E1) - V(E8) is compared with (kT/q) ln 8.\n\n",
    );

    out.push_str("| Item | Value |\n| --- | --- |\n");
    out.push_str(&format!("| Netlist | `{}` |\n", shown_as_written(Path::new(&results.netlist))));
    out.push_str(&format!("| Deck | `{}` |\n", shown_as_written(Path::new(&results.deck))));
    out.push_str(&format!("| Results | `{}` |\n", shown_as_written(results_file)));
    out.push_str(&own_check::commit_row(commit));
    out.push('\n');

    out.push_str(
        "| Temperature (°C) | V(E1) (V) | V(E8) (V) | Delta-VBE (mV) | (kT/q) ln 8 (mV) \
         | Error (%) | Verdict |\n",
    );
    out.push_str("| ---: | ---: | ---: | ---: | ---: | ---: | --- |\n");
    for row in &judgement.rows {
        out.push_str(&format!(
            "| {} | {:.6} | {:.6} | {:.4} | {:.4} | {:+.3} | {} |\n",
            format_celsius(row.point.celsius),
            row.point.ve1,
            row.point.ve8,
            1e3 * row.point.dvbe,
            1e3 * row.hand,
            100.0 * row.error,
            verdict(row.pass)
        ));
    }
    out.push('\n');

    let row = &judgement.rows[judgement.worst];
    out.push_str(&format!(
        "The worst error is {:+.3} % at {} °C against a limit of ±{} %, so the check {}.\n",
        100.0 * row.error,
        format_celsius(row.point.celsius),
        100.0 * LIMIT,
        if judgement.pass { "passes" } else { "fails" }
    ));
    out
}

// Command line

fn parse_options(args: &[String]) -> Result<Options> {
    let mut arguments = parse_arguments(args, &["--report", "--commit"], "RESULTS", USAGE)?;
    let Some(results) = arguments.file.take() else {
        return Err(Error::usage(USAGE));
    };
    Ok(Options { results, report: arguments.path("--report"), commit: arguments.value("--commit") })
}

pub fn main(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;

    // Read and judge
    let results = read_results(&options.results)?;
    let judgement = judge(&results);

    println!("check-dvbe: {}", options.results.display());
    println!("netlist: {}", results.netlist);
    println!("deck: {}", results.deck);
    print!("{}", text_table(&judgement));
    println!("{}", worst_sentence(&judgement));

    // Write the report on a pass only
    settle_report(options.report.as_deref(), judgement.pass, Folder::Existing, "report:", || {
        markdown_report(&options.results, &results, &judgement, options.commit.as_deref())
    })?;

    if !judgement.pass {
        let failed: Vec<String> = judgement
            .rows
            .iter()
            .filter(|row| !row.pass)
            .map(|row| format_celsius(row.point.celsius))
            .collect();
        return Err(Error::in_file(
            &options.results,
            format!(
                "delta-VBE is off (kT/q) ln 8 by more than {} % at {} °C, {}",
                100.0 * LIMIT,
                failed.join(", "),
                worst_sentence(&judgement)
            ),
        ));
    }
    println!("check-dvbe: pass");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use nil_drift_base::testing::{case, scratch_file};

    fn scratch(name: &str) -> PathBuf {
        scratch_file("dvbe", name)
    }

    /// Results text whose delta-VBE is the hand value times (1 + error) at each temperature.
    fn results_with_errors(errors: [f64; 3]) -> String {
        let mut text = String::from("netlist=stand-in.spice\ndeck=dvbe.sp\n");
        for (celsius, error) in TEMPERATURES.iter().zip(errors) {
            let dvbe = hand_dvbe(*celsius) * (1.0 + error);
            let ve8 = 0.6;
            text.push_str(&format!(
                "temp={celsius} ve1={:.12} ve8={ve8} dvbe={dvbe:.12}\n",
                ve8 + dvbe
            ));
        }
        text
    }

    fn judge_text(text: &str) -> Result<Judgement> {
        parse_results(Path::new("inline.txt"), text).map(|results| judge(&results))
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        match result {
            Ok(value) => panic!("expected an error, got {value:?}"),
            Err(error) => error.to_string(),
        }
    }

    #[test]
    fn hand_value_at_27_celsius() {
        println!("hand value: (kT/q) ln 8 at 27 °C is 53.7846 mV (T = 300.15 K)");
        // k/q = 8.617333262e-5 V/K, times 300.15 K, times ln 8 = 2.0794415417
        let millivolts = 1e3 * hand_dvbe(27.0);
        assert!((millivolts - 53.7846).abs() < 0.0005, "got {millivolts} mV");

        // A 273 K offset gives 53.7577 mV and a factor of 2 gives 107.6 mV
        assert!((millivolts - 53.7577).abs() > 0.02);
        assert!((millivolts - 2.0 * 53.7846).abs() > 50.0);
    }

    #[test]
    fn limit_edges_with_delta_vbe_too_high() {
        println!("limit: +2.999 % passes and +3.001 % fails");
        let inside = judge_text(&results_with_errors([0.0, 0.02999, 0.0])).unwrap();
        assert!(inside.pass);
        assert!(inside.rows.iter().all(|row| row.pass));

        let past = judge_text(&results_with_errors([0.0, 0.03001, 0.0])).unwrap();
        assert!(!past.pass);
        assert!(!past.rows[1].pass);
        assert!(past.rows[0].pass && past.rows[2].pass);
    }

    #[test]
    fn limit_edges_with_delta_vbe_too_low() {
        println!("limit: -2.999 % passes and -3.001 % fails");
        let inside = judge_text(&results_with_errors([-0.02999, 0.0, 0.0])).unwrap();
        assert!(inside.pass);

        let past = judge_text(&results_with_errors([-0.03001, 0.0, 0.0])).unwrap();
        assert!(!past.pass);
        assert!(!past.rows[0].pass);
    }

    #[test]
    fn worst_error_at_first_temperature() {
        println!("worst: picks -40 °C when it holds the largest error");
        let judgement = judge_text(&results_with_errors([0.025, 0.01, -0.005])).unwrap();
        assert!(judgement.pass);
        assert_eq!(judgement.worst, 0);
        assert!((judgement.rows[0].error - 0.025).abs() < 1e-9);
    }

    #[test]
    fn worst_error_at_last_temperature() {
        println!("worst: picks 125 °C when it holds the largest error, a negative one");
        let judgement = judge_text(&results_with_errors([0.005, -0.01, -0.025])).unwrap();
        assert!(judgement.pass);
        assert_eq!(judgement.worst, 2);
        assert!(worst_sentence(&judgement).contains("-2.500 % at 125 °C"));
    }

    #[test]
    fn stand_in_figures_pass() {
        println!("case file: the stand-in's three figures are read in temperature order and pass");
        let results = read_results(&case("dvbe_pass.txt")).unwrap();
        let temperatures: Vec<f64> = results.points.iter().map(|point| point.celsius).collect();
        assert_eq!(temperatures, TEMPERATURES);
        assert_eq!(results.netlist, "tests/cases/pnp_1x8_standin.spice");
        let judgement = judge(&results);
        assert!(judgement.pass);
        assert_eq!(judgement.worst, 2);
    }

    #[test]
    fn missing_file_fails() {
        println!("failure: a results file that does not exist");
        let file = case("dvbe_no_such_file.txt");
        let text = message(read_results(&file));
        assert!(text.contains("dvbe_no_such_file.txt"), "{text}");
        assert!(text.contains("cannot read"), "{text}");
    }

    #[test]
    fn empty_file_fails() {
        println!("failure: an empty results file");
        let text = message(read_results(&case("dvbe_empty.txt")));
        assert!(text.contains("dvbe_empty.txt") && text.contains("empty"), "{text}");
    }

    #[test]
    fn garbled_line_fails() {
        println!("failure: a garbled line, named by its line number");
        let text = message(read_results(&case("dvbe_garbled.txt")));
        assert!(text.contains("dvbe_garbled.txt:4:"), "{text}");
        assert!(text.contains("not understood"), "{text}");
    }

    #[test]
    fn missing_temperature_fails() {
        println!("failure: no line for 125 °C");
        let text = message(read_results(&case("dvbe_missing_125.txt")));
        assert!(text.contains("no line for 125 °C"), "{text}");
    }

    #[test]
    fn repeated_temperature_fails() {
        println!("failure: 27 °C appears twice");
        let text = message(read_results(&case("dvbe_repeated_27.txt")));
        assert!(text.contains("dvbe_repeated_27.txt:5:"), "{text}");
        assert!(text.contains("27 °C appears again (first on line 4)"), "{text}");
    }

    #[test]
    fn bad_values_fail() {
        println!("failure: empty, non-numeric, non-finite, missing, unknown and repeated fields");
        let good = results_with_errors([0.0; 3]);
        let first = good.lines().nth(2).unwrap();
        let cases = [
            ("temp=-40 ve1= ve8=0.6 dvbe=0.04", "'ve1' has no value"),
            ("temp=-40 ve1=0.64x ve8=0.6 dvbe=0.04", "'ve1' is not a number"),
            ("temp=-40 ve1=NaN ve8=0.6 dvbe=0.04", "'ve1' is not finite"),
            ("temp=-40 ve1=0.64 ve8=inf dvbe=0.04", "'ve8' is not finite"),
            ("temp=cold ve1=0.64 ve8=0.6 dvbe=0.04", "'temp' is not a number"),
            ("temp=-40 ve1=0.64 dvbe=0.04", "'ve8' is missing"),
            ("temp=-40 ve1=0.64 ve8=0.6 dvbe=0.04 ve9=1", "unknown field 've9'"),
            ("temp=-40 ve1=0.64 ve8=0.6 ve8=0.6 dvbe=0.04", "'ve8' appears twice"),
            ("temp=-40 ve1=0.64 ve8 0.6 dvbe=0.04", "'ve8' is not NAME=VALUE"),
        ];
        for (line, expected) in cases {
            let text = good.replace(first, line);
            let error = message(judge_text(&text));
            assert!(error.starts_with("inline.txt:3:"), "{error}");
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn inconsistent_and_unexpected_lines_fail() {
        println!("failure: dvbe unlike ve1 - ve8, an extra temperature, no provenance");
        let good = results_with_errors([0.0; 3]);

        let shifted = good.replace("temp=27 ve1=0.", "temp=27 ve1=1.");
        assert!(message(judge_text(&shifted)).contains("disagrees with ve1 - ve8"));

        let extra = format!("{good}temp=85 ve1=0.7 ve8=0.6 dvbe=0.1\n");
        assert!(message(judge_text(&extra)).contains("85 °C is not one of"));

        let no_netlist = good.replace("netlist=stand-in.spice\n", "");
        assert!(message(judge_text(&no_netlist)).contains("no 'netlist=' line"));

        let no_deck = good.replace("deck=dvbe.sp\n", "");
        assert!(message(judge_text(&no_deck)).contains("no 'deck=' line"));

        let twice = format!("deck=other.sp\n{good}");
        assert!(message(judge_text(&twice)).contains("'deck=' appears again"));
    }

    #[test]
    fn command_writes_report_on_pass_and_removes_it_on_fail() {
        println!("command: --report is written on a pass and removed on a fail");
        let report = scratch("report.md");
        let passing = scratch("pass.txt");
        let failing = scratch("fail.txt");
        fs::write(&passing, results_with_errors([0.01, 0.012, 0.013])).unwrap();
        fs::write(&failing, results_with_errors([0.01, 0.04, 0.013])).unwrap();
        let args = |results: &Path| {
            vec![
                results.display().to_string(),
                "--report".to_string(),
                report.display().to_string(),
                "--commit".to_string(),
                "0123abc".to_string(),
            ]
        };

        main(&args(&passing)).unwrap();
        let text = fs::read_to_string(&report).unwrap();
        assert!(text.contains("| Commit | `0123abc` |"), "{text}");
        assert!(text.contains("| Netlist | `stand-in.spice` |"), "{text}");
        assert!(text.contains("| 27 | "), "{text}");
        assert!(text.contains("+1.300 % at 125 °C"), "{text}");
        assert!(!report.with_file_name("report.md.tmp").exists());

        let error = main(&args(&failing)).unwrap_err().to_string();
        assert!(error.contains("fail.txt") && error.contains("at 27 °C"), "{error}");
        assert!(!report.exists());

        let _ = fs::remove_dir_all(report.parent().unwrap());
    }

    #[test]
    fn command_line_errors() {
        println!("command: no RESULTS, a flag without a value and an unknown option fail");
        assert!(parse_options(&[]).is_err());
        assert!(parse_options(&["r.txt".into(), "--report".into()]).is_err());
        assert!(parse_options(&["r.txt".into(), "--verbose".into()]).is_err());
        assert!(parse_options(&["a.txt".into(), "b.txt".into()]).is_err());
        assert!(parse_options(&["r.txt".into(), "--commit".into(), "a".into()]).is_ok());
    }
}
