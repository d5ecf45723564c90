// Cell assembly scripts

mod common;

use common::{assert_refused, root};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const SCRIPTS: [(&str, &str); 3] = [
    ("startup", "startup_kick"),
    ("bias_line", "bias_line_n"),
    ("opamp_miller", "opamp_miller_pair"),
];

fn python() -> String {
    std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string())
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("nil_drift_layout_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("arrays")).unwrap();
    folder
}

fn assemble(script: &str, folder: &Path, tech: &str) -> Output {
    Command::new(python())
        .arg(format!("scripts/layout/{script}.py"))
        .args(["--arrays", folder.join("arrays").to_str().unwrap()])
        .args(["--cells", folder.join("cells").to_str().unwrap()])
        .args(["--tech", tech])
        .current_dir(root())
        .output()
        .unwrap()
}

/// Write a GDS holding one cell of the given name, with a boundary and one labelled met2 pin.
fn write_gds(path: &Path, cell: &str) {
    let program = format!(
        "import klayout.db as db\n\
         layout = db.Layout(); layout.dbu = 0.001\n\
         top = layout.create_cell('{cell}')\n\
         top.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 5000, 5000))\n\
         top.shapes(layout.layer(69, 20)).insert(db.Box(0, 1000, 1000, 1340))\n\
         top.shapes(layout.layer(69, 5)).insert(db.Text('a', db.Trans(500, 1170)))\n\
         layout.write('{}')\n",
        path.display()
    );
    let status = Command::new(python()).args(["-c", &program]).status().unwrap();
    assert!(status.success(), "could not write {}", path.display());
}

#[test]
fn missing_array_gds_is_named() {
    for (script, first) in SCRIPTS {
        println!("layout: {script} with no array GDS names {first}.gds");
        let folder = folder(&format!("missing_{script}"));
        let output = assemble(script, &folder, "tech/sky130.toml");
        let gds = format!("{first}.gds");
        assert_refused(&output, &folder.join("cells").join(format!("{script}.gds")), script, &[&gds, "missing GDS"]);
        let _ = std::fs::remove_dir_all(&folder);
    }
}

#[test]
fn garbled_array_gds_is_named() {
    for (script, first) in SCRIPTS {
        println!("layout: {script} with a garbled {first}.gds stops on it");
        let folder = folder(&format!("garbled_{script}"));
        std::fs::write(folder.join("arrays").join(format!("{first}.gds")), "this is no GDS stream\n").unwrap();
        let output = assemble(script, &folder, "tech/sky130.toml");
        let gds = format!("{first}.gds");
        assert_refused(&output, &folder.join("cells").join(format!("{script}.gds")), script, &[&gds, "garbled"]);
        let _ = std::fs::remove_dir_all(&folder);
    }
}

#[test]
fn gds_without_the_placed_cell_is_named() {
    for (script, first) in SCRIPTS {
        println!("layout: {script} with a {first}.gds that holds another cell names the cell asked for");
        let folder = folder(&format!("other_cell_{script}"));
        write_gds(&folder.join("arrays").join(format!("{first}.gds")), "nokit_cell");
        let output = assemble(script, &folder, "tech/sky130.toml");
        let gds = format!("{first}.gds");
        let words = [gds.as_str(), "holds no cell named", first, "nokit_cell"];
        assert_refused(&output, &folder.join("cells").join(format!("{script}.gds")), script, &words);
        let _ = std::fs::remove_dir_all(&folder);
    }
}

#[test]
fn missing_rule_table_is_named() {
    println!("layout: a layer and rule table that does not exist is named");
    let folder = folder("no_tech");
    let output = assemble("opamp_miller", &folder, "tests/cases/no_such_tech.toml");
    assert_refused(&output, &folder.join("cells").join("opamp_miller.gds"), "no_tech", &["no_such_tech.toml", "missing"]);
    let _ = std::fs::remove_dir_all(&folder);
}

/// Run a routing check on two met2 wires of different nets `gap` nm apart.
fn crowding(gap: i64) -> Output {
    let program = format!(
        "import sys\n\
         sys.path.insert(0, 'scripts/layout')\n\
         import assembly\n\
         tech = assembly.Tech('tech/sky130.toml')\n\
         cell = assembly.Assembly('crowding', tech)\n\
         cell.horizontal('met2', 0, 5000, 1000, 'a')\n\
         cell.horizontal('met2', 0, 5000, 1000 + 340 + {gap}, 'b')\n\
         cell.horizontal('met2', 0, 5000, 1000 + 2 * (340 + {gap}), 'a')\n\
         assembly.run('crowding', cell.check_wires)\n\
         print('crowding: clear')\n"
    );
    Command::new(python()).args(["-c", &program]).current_dir(root()).output().unwrap()
}

#[test]
fn routing_of_two_nets_closer_than_the_met2_space_is_refused() {
    println!("layout: met2 of two nets 135 nm apart (m2.2 is 140 nm) is refused, 140 nm passes");
    let close = crowding(135);
    let message = String::from_utf8_lossy(&close.stderr);
    println!("  135 nm: {}", message.trim());
    assert!(!close.status.success());
    assert!(message.contains("met2 of a") && message.contains("within 140 nm of b"), "{message}");
    let apart = crowding(140);
    println!("  140 nm: {}", String::from_utf8_lossy(&apart.stdout).trim());
    assert!(apart.status.success(), "{}", String::from_utf8_lossy(&apart.stderr));
}

/// Load a part whose vss ring is four met1 pin rectangles, labelled on its left side, and print
/// how many pin shapes vss got; `label_x` moves the label.
fn ring_part(label_x: i64) -> Output {
    let folder = folder(&format!("ring_{label_x}"));
    let gds = folder.join("arrays").join("ring.gds");
    let program = format!(
        "import sys\n\
         sys.path.insert(0, 'scripts/layout')\n\
         import klayout.db as db\n\
         import assembly\n\
         layout = db.Layout(); layout.dbu = 0.001\n\
         top = layout.create_cell('ring')\n\
         top.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 10000, 10000))\n\
         for box in [db.Box(0, 0, 10000, 1500), db.Box(0, 8500, 10000, 10000), db.Box(0, 1500, 1500, 8500), db.Box(8500, 1500, 10000, 8500)]:\n\
         \x20   top.shapes(layout.layer(68, 20)).insert(box)\n\
         \x20   top.shapes(layout.layer(68, 16)).insert(box)\n\
         top.shapes(layout.layer(68, 5)).insert(db.Text('vss', db.Trans({label_x}, 5000)))\n\
         layout.write('{}')\n\
         cell = assembly.Assembly('holder', assembly.Tech('tech/sky130.toml'))\n\
         assembly.run('holder', lambda: print('ring: vss has', len(cell.load('{}', 'ring').pins['vss']), 'pin shapes'))\n",
        gds.display(),
        gds.display()
    );
    let output = Command::new(python()).args(["-c", &program]).current_dir(root()).output().unwrap();
    let _ = std::fs::remove_dir_all(&folder);
    output
}

#[test]
fn ring_pin_keeps_every_side_and_a_label_off_metal_is_refused() {
    println!("layout: a ring labelled on its left side gives all four sides; a label inside the ring, on no metal, is refused");
    let on = ring_part(750);
    let text = String::from_utf8_lossy(&on.stdout);
    println!("  on the ring: {}", text.trim());
    assert!(on.status.success(), "{}", String::from_utf8_lossy(&on.stderr));
    assert!(text.contains("vss has 4 pin shapes"), "{text}");
    let inside = ring_part(5000);
    let message = String::from_utf8_lossy(&inside.stderr);
    println!("  inside the ring: {}", message.trim());
    assert!(!inside.status.success());
    assert!(message.contains("label vss of ring lies on no met1"), "{message}");
}

/// Draw a met2 wire of net a and ask for a probe label of `net` on `layer`.
fn probe_label(net: &str, layer: &str) -> Output {
    let program = format!(
        "import sys\n\
         sys.path.insert(0, 'scripts/layout')\n\
         import assembly\n\
         cell = assembly.Assembly('probe', assembly.Tech('tech/sky130.toml'))\n\
         cell.horizontal('met2', 0, 5000, 1000, 'a')\n\
         assembly.run('probe', lambda: cell.label('{net}', '{layer}'))\n"
    );
    Command::new(python()).args(["-c", &program]).current_dir(root()).output().unwrap()
}

#[test]
fn probe_label_sits_on_its_net_and_a_net_without_metal_is_refused() {
    println!("layout: a probe label of a on its met2 wire lands mid-wire; a on met3 and b on met2, where neither has metal, are refused");
    let on = probe_label("a", "met2");
    let text = String::from_utf8_lossy(&on.stdout);
    println!("  a on met2: {}", text.trim());
    assert!(on.status.success(), "{}", String::from_utf8_lossy(&on.stderr));
    assert!(text.contains("labelled a on met2 at (2.500, 1.000) um"), "{text}");
    for (net, layer) in [("a", "met3"), ("b", "met2")] {
        let off = probe_label(net, layer);
        let message = String::from_utf8_lossy(&off.stderr);
        println!("  {net} on {layer}: {}", message.trim());
        assert!(!off.status.success());
        assert!(message.contains(&format!("net {net} has no {layer} drawn here")), "{message}");
    }
}
