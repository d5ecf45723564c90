// MIM array command line

use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Compile a spec of tests/cases into a fresh folder and give the folder and the netlist.
fn compile(case: &str, cell: &str) -> (PathBuf, String) {
    let out = std::env::temp_dir().join(format!("nil_drift_mim_{case}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let output = Command::new(env!("CARGO_BIN_EXE_nil-drift"))
        .args(["array", &format!("tests/cases/array_mim_{case}.toml"), "--out", out.to_str().unwrap()])
        .current_dir(root())
        .output()
        .unwrap();
    println!("  {}", String::from_utf8_lossy(&output.stderr).trim());
    assert!(output.status.success());
    for extension in ["gds", "lef", "spice", "map"] {
        assert!(out.join(format!("{cell}.{extension}")).is_file(), "{extension} missing");
    }
    let netlist = std::fs::read_to_string(out.join(format!("{cell}.spice"))).unwrap();
    (out, netlist)
}

fn instances<'a>(netlist: &'a str, prefix: &str) -> Vec<&'a str> {
    netlist.lines().filter(|line| line.starts_with(prefix)).collect()
}

#[test]
fn timing_capacitor_array_has_one_instance_per_unit() {
    println!("program: the 4 x 4 MIM array of 19 um units with a dummy ring gives 16 units and 20 dummies, no m=");
    let (out, netlist) = compile("ct", "mim_ct16");
    assert_eq!(instances(&netlist, "XCT_").len(), 16);
    assert_eq!(instances(&netlist, "XDUMMY_").len(), 20);
    assert!(instances(&netlist, "X").iter().all(|line| line.ends_with("sky130_fd_pr__cap_mim_m3_1 w=19 l=19")));
    assert!(!netlist.contains("m="));
    assert!(instances(&netlist, "XCT_").iter().all(|line| line.starts_with("XCT_") && line.contains(" ct vss ")));
    let lef = std::fs::read_to_string(out.join("mim_ct16.lef")).unwrap();
    assert!(lef.contains("PIN ct") && lef.contains("PIN vss"));
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn cross_coupled_array_has_one_instance_per_unit() {
    println!("program: the cross-coupled 2 x 2 MIM array gives two units a group and 12 dummies, no m=");
    let (out, netlist) = compile("cross", "mim_cross");
    assert_eq!(instances(&netlist, "XCA_").len(), 2);
    assert_eq!(instances(&netlist, "XCB_").len(), 2);
    assert_eq!(instances(&netlist, "XDUMMY_").len(), 12);
    assert!(!netlist.contains("m="));
    assert!(instances(&netlist, "XCA_").iter().all(|line| line.contains(" ta ba ")));
    assert!(instances(&netlist, "XCB_").iter().all(|line| line.contains(" tb bb ")));
    let lef = std::fs::read_to_string(out.join("mim_cross.lef")).unwrap();
    for port in ["ta", "ba", "tb", "bb", "vss"] {
        assert!(lef.contains(&format!("PIN {port}")), "pin {port} missing from the LEF");
    }
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn ringed_array_ties_its_dummies_to_the_ring() {
    println!("program: the MIM array in a substrate ring puts its dummies on the ring's port, which is pinned on met1");
    let (out, netlist) = compile("ring", "mim_ring");
    assert!(netlist.contains(".subckt mim_ring ta mid tb vss"));
    assert_eq!(instances(&netlist, "XDUMMY_").len(), 12);
    assert!(instances(&netlist, "XDUMMY_").iter().all(|line| line.contains(" vss vss ")));
    let lef = std::fs::read_to_string(out.join("mim_ring.lef")).unwrap();
    let vss = &lef[lef.find("PIN vss").unwrap()..];
    assert!(vss[..vss.find("END vss").unwrap()].contains("met1"));
    std::fs::remove_dir_all(&out).unwrap();
}

/// Run a spec that must be refused, and give its message.
fn refused(case: &str) -> String {
    let out = std::env::temp_dir().join(format!("nil_drift_mim_{case}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let output = Command::new(env!("CARGO_BIN_EXE_nil-drift"))
        .args(["array", &format!("tests/cases/array_mim_{case}.toml"), "--out", out.to_str().unwrap()])
        .current_dir(root())
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr).to_string();
    println!("  {}", message.trim());
    assert!(!output.status.success());
    assert!(!out.exists());
    message
}

#[test]
fn unit_too_small_for_its_tracks_is_refused() {
    println!("program: a MIM array whose 1 um units have no room for three met4 tracks exits non-zero and writes nothing");
    assert!(refused("small").contains("met4 tracks"));
}

#[test]
fn ring_too_narrow_for_its_contacts_is_refused() {
    println!("program: a substrate ring of 0.405 um, under the 0.41 um its contacts need, exits non-zero and writes nothing");
    assert!(refused("ring_narrow").contains("guard_ring.width_um must be at least 0.41 um"));
}
