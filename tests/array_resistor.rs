// Resistor arrays on the command line

use std::path::PathBuf;
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn compile(case: &str, out: &PathBuf) -> Output {
    let _ = std::fs::remove_dir_all(out);
    Command::new(env!("CARGO_BIN_EXE_nil-drift"))
        .args(["array", &format!("tests/cases/{case}"), "--out", out.to_str().unwrap()])
        .current_dir(root())
        .output()
        .unwrap()
}

#[test]
fn pair_writes_four_views_and_one_instance_a_segment() {
    println!("program: the 6 + 4 segment pair writes GDS, LEF, SPICE and map; 36 instances, 26 of them dummies, no m=");
    let out = std::env::temp_dir().join(format!("nil_drift_resistor_pair_{}", std::process::id()));
    let output = compile("array_resistor_pair.toml", &out);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for extension in ["gds", "lef", "spice", "map"] {
        assert!(out.join(format!("res_pair.{extension}")).is_file(), "{extension} missing");
    }

    // Netlist: one line a segment, series nodes in map order
    let spice = std::fs::read_to_string(out.join("res_pair.spice")).unwrap();
    let instances: Vec<&str> = spice.lines().filter(|line| line.starts_with('X')).collect();
    println!("  {} instances", instances.len());
    assert_eq!(instances.len(), 36);
    assert_eq!(instances.iter().filter(|line| line.starts_with("XDUMMY_")).count(), 26);
    assert!(instances.iter().all(|line| line.ends_with("sky130_fd_pr__res_high_po_0p35 l=10")));
    assert!(!spice.contains("m="));
    assert!(spice.contains(".subckt res_pair a_in a_out b_in b_out vss"));

    // Abstract: a pin for every port
    let lef = std::fs::read_to_string(out.join("res_pair.lef")).unwrap();
    for port in ["a_in", "a_out", "b_in", "b_out", "vss"] {
        assert!(lef.contains(&format!("PIN {port}")), "LEF has no pin {port}");
    }
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn refused_specs_write_nothing() {
    println!("program: a segment 5 nm too wide, a jump across a row and dummies off the ring's net are refused");
    for (case, words) in [
        ("array_resistor_wide.toml", "rpm.1b"),
        ("array_resistor_crossing.toml", "cannot be joined"),
        ("array_resistor_dummy_port.toml", "ties dummies"),
    ] {
        let out = std::env::temp_dir().join(format!("nil_drift_resistor_refused_{}", std::process::id()));
        let output = compile(case, &out);
        let message = String::from_utf8_lossy(&output.stderr);
        println!("  {case}: {}", message.trim());
        assert!(!output.status.success());
        assert!(message.contains(case) && message.contains(words), "{message}");
        assert!(!out.exists());
    }
}
