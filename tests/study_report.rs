// Study run report

mod common;

use common::{assert_refused, root};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const STARTED: &str = "tests/cases/study_zero_started.txt";
const WITHHELD: &str = "tests/cases/study_zero_withheld.txt";
const GARBLED: &str = "tests/cases/study_zero_garbled.txt";
const CONFIG: &str = "tests/cases/study_report.toml";
const TABLE: &str = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n";

/// A spec folder of zero_state runs, one for each (corner, log), and its table.
fn spec_folder(name: &str, runs: &[(&str, Option<&str>)]) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("nil_drift_study_report_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let spec = folder.join("spec");
    for (corner, log) in runs {
        let run = spec.join("zero_state").join(corner);
        std::fs::create_dir_all(&run).unwrap();
        if let Some(log) = log {
            std::fs::copy(root().join(log), run.join("run.log")).unwrap();
        }
    }
    std::fs::write(spec.join("table.md"), TABLE).unwrap();
    folder
}

/// Replace `from` by `to` in the run log at `corner`.
fn edit_log(folder: &Path, corner: &str, from: &str, to: &str) {
    let log = folder.join("spec/zero_state").join(corner).join("run.log");
    let text = std::fs::read_to_string(&log).unwrap();
    assert!(text.contains(from), "'{from}' not found");
    std::fs::write(&log, text.replacen(from, to, 1)).unwrap();
}

fn report(folder: &Path, extra: &[&str]) -> Output {
    Command::new("python3")
        .arg("scripts/study_report.py")
        .args(["--title", "Test", "--command", "the test's fixture runs"])
        .args(["--run", &format!("{}:zero_state", folder.join("spec").display())])
        .args(["--out", folder.join("report.md").to_str().unwrap()])
        .args(extra)
        .current_dir(root())
        .output()
        .unwrap()
}

fn written(folder: &Path, output: &Output) -> String {
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    std::fs::read_to_string(folder.join("report.md")).unwrap()
}

// Start state from the bench's messages

#[test]
fn started_and_withheld_runs_are_told_apart() {
    println!("study report: a run that started at zero current and one whose figures were withheld");
    let folder = spec_folder("start", &[("a_started", Some(STARTED)), ("b_withheld", Some(WITHHELD))]);
    let text = written(&folder, &report(&folder, &[]));
    println!("{text}");
    assert!(text.contains("| started at zero current | yes | no |"));
    assert!(text.contains("1 of 2 runs started at zero current."));
    assert!(text.contains("These did not, so the bench withheld their figures: b_withheld."));
    assert!(text.contains("- b_withheld: x is 12.5 mV from VSS"));
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn missing_garbled_or_contradicting_logs_fail() {
    println!("study report: a missing run log, a log cut short, a figure that is no number and a withheld run with figures fail");
    let folder = spec_folder("missing_log", &[("a_started", Some(STARTED)), ("b_missing", None)]);
    assert_refused(&report(&folder, &[]), &folder.join("report.md"), "missing log", &["b_missing", "run.log is missing"]);
    let _ = std::fs::remove_dir_all(&folder);

    let folder = spec_folder("garbled_log", &[("a_started", Some(STARTED)), ("b_garbled", Some(GARBLED))]);
    assert_refused(&report(&folder, &[]), &folder.join("report.md"), "cut short", &["b_garbled", "fout_rises", "did not reach its end"]);
    let _ = std::fs::remove_dir_all(&folder);

    let folder = spec_folder("no_number", &[("a_started", Some(STARTED))]);
    edit_log(&folder, "a_started", "gate_start_v = 3.29996", "gate_start_v = 3.2.9");
    assert_refused(&report(&folder, &[]), &folder.join("report.md"), "no number", &["gate_start_v = 3.2.9 is not a number"]);
    let _ = std::fs::remove_dir_all(&folder);

    let folder = spec_folder("contradiction", &[("b_withheld", Some(WITHHELD))]);
    edit_log(&folder, "b_withheld", "pulldown_na = 1.56943E-06\n", "pulldown_na = 1.56943E-06\nsettle_us = 58.1\n");
    assert_refused(&report(&folder, &[]), &folder.join("report.md"), "contradiction", &["withholds its figures and still prints settle_us"]);
    let _ = std::fs::remove_dir_all(&folder);

    let folder = spec_folder("silent", &[("a_started", Some(STARTED))]);
    edit_log(&folder, "a_started", "settle_us = 58.1398\n", "");
    assert_refused(&report(&folder, &[]), &folder.join("report.md"), "silent", &["withholds nothing and prints no settle_us"]);
    let _ = std::fs::remove_dir_all(&folder);
}

// Row figures not printed by point

#[test]
fn a_point_without_a_row_figure_is_listed_and_limits_are_left_to_signoff() {
    println!("study report: a point whose log printed no row figure is listed; values past the rows' bounds are not judged here");
    let folder = spec_folder("past", &[("a_started", Some(STARTED)), ("b_withheld", Some(WITHHELD))]);
    edit_log(&folder, "a_started", "settle_us = 58.1398\n", "settle_us = 200.001\n");
    edit_log(&folder, "a_started", "level_ratio = 1.01244\n", "level_ratio = 0.499\n");
    let text = written(&folder, &report(&folder, &["--config", CONFIG]));
    println!("{text}");
    assert!(text.contains("- b_withheld: startup_zero_time, startup_zero_level\n"));
    assert!(!text.contains("- a_started:"), "a_started printed both figures, so it is not listed");
    assert!(text.contains("The limits of these rows are judged by signoff sim alone"));
    let _ = std::fs::remove_dir_all(&folder);

    let folder = spec_folder("inside", &[("a_started", Some(STARTED))]);
    let text = written(&folder, &report(&folder, &["--config", CONFIG, "--corner", "a_started"]));
    assert!(text.contains("Every point printed a figure for startup_zero_time, startup_zero_level."));
    assert!(text.contains("| row figures not printed | none |"));
    edit_log(&folder, "a_started", "level_ratio = 1.01244\n", "");
    let text = written(&folder, &report(&folder, &["--config", CONFIG, "--corner", "a_started"]));
    assert!(text.contains("- a_started: startup_zero_level\n"));
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn missing_runs_or_unknown_corners_fail() {
    println!("study report: a corner of the configuration without a run, and a corner that the configuration lacks, fail");
    let folder = spec_folder("absent_run", &[("a_started", Some(STARTED))]);
    assert_refused(&report(&folder, &["--config", CONFIG]), &folder.join("report.md"), "absent run", &["has no run at b_withheld"]);
    assert_refused(&report(&folder, &["--config", CONFIG, "--corner", "c_unknown"]), &folder.join("report.md"), "unknown corner", &["no corner c_unknown"]);
    let _ = std::fs::remove_dir_all(&folder);

    let folder = spec_folder("extra_run", &[("a_started", Some(STARTED)), ("b_withheld", Some(WITHHELD))]);
    assert_refused(&report(&folder, &["--config", CONFIG, "--corner", "a_started"]), &folder.join("report.md"), "extra run", &["holds runs at b_withheld"]);
    let _ = std::fs::remove_dir_all(&folder);
}
