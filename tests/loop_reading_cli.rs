// Loop gain reading check command line

use std::path::PathBuf;
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> String {
    format!("tests/cases/loop_reading_{name}")
}

/// Run the check on case files, with the report in this run's own folder.
fn check(name: &str, sizer: &str, predictions: &str, values: &str) -> (Output, PathBuf) {
    let report = std::env::temp_dir().join(format!("nil_drift_loop_reading_{name}_{}", std::process::id())).join("report.md");
    let _ = std::fs::remove_dir_all(report.parent().unwrap());
    let output = Command::new(env!("CARGO_BIN_EXE_nil-drift"))
        .args(["check-loop-reading", "--sizer", &case(sizer), "--predictions", &case(predictions), "--values", &case(values)])
        .args(["--report", report.to_str().unwrap(), "--commit", "0123abc"])
        .current_dir(root())
        .output()
        .unwrap();
    println!("  {name}: exit {:?}", output.status.code());
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    (output, report)
}

fn passes(name: &str, values: &str, difference: &str) {
    let (output, report) = check(name, "sizer.md", "predictions.toml", values);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains(&format!("difference     {difference} dB, limit ±3 dB: pass")), "{stdout}");
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains(&format!("| Difference | | {difference} |")), "{text}");
    let _ = std::fs::remove_dir_all(report.parent().unwrap());
}

fn fails(name: &str, sizer: &str, predictions: &str, values: &str, words: &[&str]) {
    let (output, report) = check(name, sizer, predictions, values);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    for word in words {
        assert!(stderr.contains(word), "'{word}' missing from {stderr}");
    }
    assert!(!report.exists(), "{name} wrote {}", report.display());
}

#[test]
fn present_reading_passes_and_prints_each_figure() {
    println!("check-loop-reading: 81.998 dB against 2.5498e4 x 0.486 = 81.863 dB passes, with every figure printed");
    let (output, report) = check("present", "sizer.md", "predictions.toml", "values.csv");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    for line in [
        "op-amp gain A  2.5498e4 V/V = 88.130 dB (simulated, tests/cases/loop_reading_sizer.md:20)",
        "beta           0.4860 = -6.267 dB",
        "expected       81.863 dB (A x beta)",
        "reading        81.998 dB (schematic netlist, tests/cases/loop_reading_values.csv:3)",
        "difference     +0.135 dB, limit ±3 dB: pass",
        "check-loop-reading: pass",
    ] {
        assert!(stdout.contains(line), "'{line}' missing from {stdout}");
    }
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.starts_with("# Loop gain reading of sensor_core\n"), "{text}");
    assert!(text.contains("| Op-amp DC gain A, simulated (V/V) | 2.5498e4 | 88.130 |"), "{text}");
    assert!(text.contains("| Commit | `0123abc` |"), "{text}");
    let _ = std::fs::remove_dir_all(report.parent().unwrap());
}

#[test]
fn reading_above_the_estimate_at_the_limit() {
    println!("check-loop-reading: 2.999 dB above the estimate passes, 3.001 dB above fails");
    passes("above_inside", "values_above_inside.csv", "+2.999");
    fails("above_past", "sizer.md", "predictions.toml", "values_above_past.csv", &["loop_reading_values_above_past.csv:3:", "+3.001 dB off", "past ±3 dB"]);
}

#[test]
fn reading_below_the_estimate_at_the_limit() {
    println!("check-loop-reading: 2.999 dB below the estimate passes, 3.001 dB below fails");
    passes("below_inside", "values_below_inside.csv", "-2.999");
    fails("below_past", "sizer.md", "predictions.toml", "values_below_past.csv", &["loop_reading_values_below_past.csv:3:", "-3.001 dB off", "past ±3 dB"]);
}

#[test]
fn missing_values_file_fails() {
    println!("check-loop-reading: a values file that does not exist is named");
    fails("no_values", "sizer.md", "predictions.toml", "no_such_values.csv", &["loop_reading_no_such_values.csv: cannot read the sign-off values file"]);
}

#[test]
fn values_without_the_reading_fail() {
    println!("check-loop-reading: a values file without the tt 27 °C loop_gain row fails");
    fails("no_row", "sizer.md", "predictions.toml", "values_no_tt27.csv", &["loop_reading_values_no_tt27.csv: no loop_gain row at 'tt temp=27'"]);
}

#[test]
fn garbled_gain_fails() {
    println!("check-loop-reading: a garbled simulated gain in the sizer report fails with its line");
    fails("garbled", "sizer_garbled.md", "predictions.toml", "values.csv", &["loop_reading_sizer_garbled.md:20:", "not a number: '2.54x8e4'"]);
}

#[test]
fn missing_beta_entry_fails() {
    println!("check-loop-reading: predictions without a [[beta]] entry at tt and 27 °C fail");
    fails("no_beta", "sizer.md", "predictions_no_tt27.toml", "values.csv", &["loop_reading_predictions_no_tt27.toml: no [[beta]] entry for corner tt at 27 °C"]);
}

#[test]
fn stale_report_is_removed_on_a_fail() {
    println!("check-loop-reading: a report left by an earlier pass is removed when the check fails");
    let (output, report) = check("stale", "sizer.md", "predictions.toml", "values.csv");
    assert!(output.status.success() && report.exists());
    let output = Command::new(env!("CARGO_BIN_EXE_nil-drift"))
        .args(["check-loop-reading", "--sizer", &case("sizer.md"), "--predictions", &case("predictions.toml")])
        .args(["--values", &case("values_below_past.csv"), "--report", report.to_str().unwrap()])
        .current_dir(root())
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(!report.exists());
    let _ = std::fs::remove_dir_all(report.parent().unwrap());
}
