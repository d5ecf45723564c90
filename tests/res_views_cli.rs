// Resistor views check command line

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const DECK: &str = "benches/res_views/res_views.sp";
const MODEL: &str = "models/res_xhigh_po_tc.spice";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A scratch folder with an empty model library where PDK_ROOT points.
fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("nil_drift_res_views_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    let library = dir.join("pdk/sky130A/libs.tech/combined");
    std::fs::create_dir_all(&library).unwrap();
    std::fs::write(library.join("sky130.lib.spice"), "* empty stand-in library\n").unwrap();
    std::fs::write(dir.join("report.md"), "older report\n").unwrap();
    dir
}

struct Setup<'a> {
    deck: &'a str,
    model: &'a str,
    kit_log: &'a str,
    project_log: &'a str,
    pdk: Option<&'a str>,
    path: Option<&'a str>,
}

const STORED: Setup = Setup {
    deck: DECK,
    model: MODEL,
    kit_log: "res_views_kit.txt",
    project_log: "res_views_project.txt",
    pdk: None,
    path: None,
};

fn check(setup: &Setup, dir: &Path) -> Output {
    let cases = root().join("tests/cases");
    let stand_in =
        format!("{}:{}", cases.join("res_views_ngspice").display(), std::env::var("PATH").unwrap_or_default());
    let pdk = setup.pdk.map(|pdk| dir.join(pdk)).unwrap_or_else(|| dir.join("pdk"));
    Command::new(env!("CARGO_BIN_EXE_nil-drift"))
        .args(["check-res-views", setup.deck, "--model", setup.model, "--runs"])
        .arg(dir.join("runs"))
        .arg("--report")
        .arg(dir.join("report.md"))
        .args(["--commit", "0123abc"])
        .env("PATH", setup.path.map(str::to_string).unwrap_or(stand_in))
        .env("PDK_ROOT", pdk)
        .env("RES_VIEWS_KIT_LOG", cases.join(setup.kit_log))
        .env("RES_VIEWS_PROJECT_LOG", cases.join(setup.project_log))
        .current_dir(root())
        .output()
        .unwrap()
}

fn fails(name: &str, setup: &Setup, words: &[&str]) {
    let dir = scratch(name);
    let output = check(setup, &dir);
    let message = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("  {name}: {}", String::from_utf8_lossy(&output.stderr).trim());
    assert!(!output.status.success(), "{name} passed");
    for word in words {
        assert!(message.contains(word), "{name}: '{word}' missing from {message}");
    }
    let report = std::fs::read_to_string(dir.join("report.md")).unwrap_or_default();
    assert!(report.is_empty() || report == "older report\n", "{name} wrote a report");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn stored_logs_pass_and_write_the_report() {
    println!("check-res-views: the stored ngspice 45 logs pass, with every figure beside its expected value");
    let dir = scratch("pass");
    let output = check(&STORED, &dir);
    let stdout = String::from_utf8_lossy(&output.stdout);
    println!("{stdout}");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("check-res-views: pass"));
    let report = std::fs::read_to_string(dir.join("report.md")).unwrap();
    for row in [
        "| kit flat | res_xhigh_po current at 125 °C against -40 °C | uA | 15.85552 | 15.86229 | +0.042674 | ±0.5 | pass |",
        "| project hand | res_xhigh_po resistance at -40 °C | kOhm | 73.90085 | 73.88396 | -0.022855 | ±0.1 | pass |",
        "| project hand | res_xhigh_po resistance at 125 °C | kOhm | 49.21798 | 49.20676 | -0.022809 | ±0.1 | pass |",
        "| control | res_high_po current at 27 °C, project against kit | uA | 100.55087 | 100.55087 | +0.000000 | ±0.0001 | pass |",
        "| Commit | `0123abc` |",
    ] {
        assert!(report.contains(row), "'{row}' missing from {report}");
    }
    let deck = std::fs::read_to_string(dir.join("runs/project/deck.sp")).unwrap();
    assert!(deck.contains(&format!(".include \"{}\"", root().join(MODEL).display())), "{deck}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn garbled_log_fails_and_removes_the_report() {
    println!("check-res-views: a garbled current fails with its line, and the older report is removed");
    fails(
        "garbled",
        &Setup { kit_log: "res_views_garbled.txt", ..STORED },
        &["runs/kit/ngspice.log: line 21", "line 21: cannot read the value of xhigh_room", "report.md removed"],
    );
}

#[test]
fn missing_value_fails() {
    println!("check-res-views: a project log without its 125 °C currents fails");
    fails("missing", &Setup { project_log: "res_views_missing.txt", ..STORED }, &["no value of xhigh_hot, high_hot"]);
}

#[test]
fn views_swapped_fail() {
    println!("check-res-views: the kit's log given for the project view fails on the missing redefinition");
    fails("swapped", &Setup { project_log: "res_views_kit.txt", ..STORED }, &["project's model was not loaded"]);
}

#[test]
fn missing_files_fail() {
    println!("check-res-views: a missing deck, model, kit library or ngspice stops the check before any run");
    fails(
        "no_deck",
        &Setup { deck: "tests/cases/res_views_no_such.sp", ..STORED },
        &["res_views_no_such.sp", "cannot read the deck"],
    );
    fails(
        "no_model",
        &Setup { model: "tests/cases/res_views_no_such.spice", ..STORED },
        &["res_views_no_such.spice", "cannot read the project's model"],
    );
    fails("no_kit", &Setup { pdk: Some("nokit"), ..STORED }, &["nokit", "there is no model library here"]);
    fails("no_ngspice", &Setup { path: Some("/nonexistent"), ..STORED }, &["ngspice cannot be started"]);
}
