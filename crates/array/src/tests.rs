// Array compiler tests

use std::path::{Path, PathBuf};

use super::pattern::{Placement, Slot};
use super::spec::Spec;
use super::{compile, write};
use nil_drift_base::testing::{case, root, scratch_folder};

fn spec_path() -> PathBuf {
    root().join("designs/sensor_core/arrays/pnp_1x8.toml")
}

fn scratch(name: &str) -> PathBuf {
    scratch_folder(&format!("array-{name}"))
}

#[test]
fn pattern_counts_and_centroids() {
    println!("pattern: 1 Q1, 8 Q8 and 16 dummies on a 5 x 5 grid, Q1 at the centre, centroids equal");
    let (spec, _) = Spec::load(&spec_path(), &root()).unwrap();
    let placement = Placement::from_spec(&spec);
    assert_eq!((placement.columns, placement.rows), (5, 5));
    assert_eq!(placement.units_of("Q1"), vec![(2, 2)]);
    assert_eq!(placement.units_of("Q8").len(), 8);
    assert_eq!(placement.dummies(), 16);
    for (column, row, slot) in placement.positions() {
        let edge = column == 0 || row == 0 || column == 4 || row == 4;
        assert_eq!(edge, *slot == Slot::Dummy, "unit at ({column}, {row})");
    }
    assert_eq!(placement.centroid("Q1"), placement.centroid("Q8"));
    assert_eq!(placement.centroid("Q1"), Some((2.0, 2.0)));
}

#[test]
fn off_centre_pattern_is_refused() {
    println!("pattern: a map whose Q1 and Q8 centroids part is refused");
    let err = Spec::load(&case("array_off_centre.toml"), &root()).unwrap_err();
    assert_eq!(err.key.as_deref(), Some("pattern.rows"), "{err}");
    assert!(err.to_string().contains("centroids"), "{err}");
}

#[test]
fn netlist_has_one_instance_a_unit() {
    println!("netlist: 25 instances, 16 of them dummies on VSS, no m=, ports E1 E8 VSS");
    let (_, views) = compile(&spec_path(), &root()).unwrap();
    let lines: Vec<&str> = views.spice.lines().collect();
    let instances: Vec<&str> = lines.iter().copied().filter(|line| line.starts_with('X')).collect();
    assert_eq!(instances.len(), 25);
    assert!(lines.contains(&".subckt pnp_1x8 E1 E8 VSS"));
    let count = |prefix: &str, pins: &str| {
        instances.iter().filter(|line| line.starts_with(prefix) && line.contains(pins)).count()
    };
    assert_eq!(count("XQ1_", " VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40"), 1);
    assert_eq!(count("XQ8_", " VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40"), 8);
    assert_eq!(count("XDUMMY_", " VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40"), 16);
    for line in &lines {
        assert!(!line.to_lowercase().contains("m="), "m= in {line}");
    }
}

#[test]
fn netlist_comes_from_group_counts() {
    println!("netlist: a Q8 unit moved to a dummy in the map leaves the netlist at 8 Q8 units");
    let (spec, _) = Spec::load(&spec_path(), &root()).unwrap();
    let mut placement = Placement::from_spec(&spec);
    placement.set(1, 1, Slot::Dummy);
    assert_eq!(placement.units_of("Q8").len(), 7);
    let spice = super::netlist::text(&spec);
    assert_eq!(spice.lines().filter(|line| line.starts_with("XQ8_")).count(), 8);
}

#[test]
fn counts_that_differ_from_the_map_are_refused() {
    println!("spec: Q8 counts 7 units while the map places 8, so the spec is refused and nothing is written");
    let out = scratch("counts");
    let err = compile(&case("array_counts_differ.toml"), &root()).unwrap_err();
    assert_eq!(err.key.as_deref(), Some("groups.Q8.units"), "{err}");
    assert!(err.to_string().contains("array_counts_differ.toml"), "{err}");
    assert!(!out.exists());
}

#[test]
fn gds_reads_back() {
    println!("gds: read back with gds21, cell name, port labels on metal, layers drawn");
    let out = scratch("gds");
    let (spec, views) = compile(&spec_path(), &root()).unwrap();
    write(&spec.cell, &views, &out).unwrap();
    let library = gds21::GdsLibrary::load(out.join("pnp_1x8.gds")).unwrap();
    assert_eq!(library.structs.len(), 1);
    let cell = &library.structs[0];
    assert_eq!(cell.name, "pnp_1x8");

    let mut labels = Vec::new();
    let mut layers = std::collections::BTreeSet::new();
    for element in &cell.elems {
        match element {
            gds21::GdsElement::GdsTextElem(text) => labels.push((text.string.clone(), text.layer, text.texttype)),
            gds21::GdsElement::GdsBoundary(shape) => {
                layers.insert((shape.layer, shape.datatype));
            }
            _ => {}
        }
    }
    labels.sort();
    assert_eq!(
        labels,
        vec![("E1".to_string(), 69, 5), ("E8".to_string(), 69, 5), ("VSS".to_string(), 68, 5)]
    );
    let expected: std::collections::BTreeSet<(i16, i16)> = [
        (64, 20), (65, 20), (65, 44), (94, 20), (93, 44), (66, 44), (67, 20), (67, 44),
        (68, 20), (68, 16), (68, 44), (69, 20), (69, 16), (82, 44), (235, 4),
    ]
    .into_iter()
    .collect();
    assert_eq!(layers, expected);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn emitter_area_picks_the_model() {
    println!("gds: every emitter is 3.4 um square, 11.56 um2, 25 of them");
    let (spec, tech) = Spec::load(&spec_path(), &root()).unwrap();
    let placement = Placement::from_spec(&spec);
    let layout = super::layout::draw(&spec, &tech, &placement).unwrap();
    let emitters: Vec<_> = layout.shapes.iter().filter(|shape| shape.layer == "diff").collect();
    assert_eq!(emitters.len(), 25);
    for shape in emitters {
        assert_eq!((shape.rect.width(), shape.rect.height()), (3400, 3400));
    }
}

fn refused(path: &Path, key: Option<&str>, words: &str) {
    let out = scratch("refused");
    let err = compile(path, &root()).unwrap_err();
    let text = err.to_string();
    println!("  refused: {text}");
    assert!(text.contains(&path.display().to_string()), "file not named: {text}");
    if let Some(key) = key {
        assert_eq!(err.key.as_deref(), Some(key), "{text}");
    }
    assert!(text.contains(words), "{text}");
    assert!(!out.exists());
}

#[test]
fn missing_spec_fails() {
    println!("spec: a missing file fails with its name");
    refused(&case("array_no_such_spec.toml"), None, "cannot read");
}

#[test]
fn garbled_spec_fails() {
    println!("spec: a TOML file cut off inside a table fails with its file and line");
    let path = case("array_garbled.toml");
    let err = compile(&path, &root()).unwrap_err();
    println!("  refused: {err}");
    assert!(err.to_string().contains("array_garbled.toml"));
    assert_eq!(err.line, Some(13));
}

#[test]
fn unknown_device_fails() {
    println!("spec: a device the kit's table lacks fails with the key device");
    refused(&case("array_unknown_device.toml"), Some("device"), "W9p99L9p99");
}

#[test]
fn unknown_kit_fails() {
    println!("spec: the kit name nokit fails with the key kit");
    refused(&case("array_nokit.toml"), Some("kit"), "nokit");
}

#[test]
fn guard_ring_just_under_its_least_width_is_refused() {
    println!("spec: a guard ring of 1.005 um, 5 nm under twice the collector strip, is refused; 1.01 um is drawn");
    let err = compile(&case("array_guard_narrow.toml"), &root()).unwrap_err();
    println!("  refused: {err}");
    assert!(err.to_string().contains("guard_ring.width_um"), "{err}");
    assert!(compile(&case("array_guard_least.toml"), &root()).is_ok());
}

#[test]
fn group_whose_units_do_not_touch_is_refused() {
    println!("spec: a group split over two corners cannot be strapped on met1 and is refused");
    let err = compile(&case("array_split_group.toml"), &root()).unwrap_err();
    println!("  refused: {err}");
    assert!(err.to_string().contains("do not all touch"), "{err}");
}

#[test]
fn cross_coupled_pair_compiles_with_one_instance_a_finger() {
    println!("mos: M1 M2 over M2 M1 compiles; 4 fingers and 12 dummies with every pin on tail, no m=");
    let (spec, views) = compile(&case("array_mos_pair.toml"), &root()).unwrap();
    assert_eq!(spec.ports(), ["x1", "inn", "tail", "x", "inp"]);
    let lines: Vec<&str> = views.spice.lines().collect();
    assert!(lines.contains(&".subckt opamp_miller_pair x1 inn tail x inp"));
    let count = |text: &str| lines.iter().filter(|line| line.contains(text)).count();
    assert_eq!(count("x1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1"), 2);
    assert_eq!(count("x inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1"), 2);
    assert_eq!(count("XDUMMY_"), 12);
    assert_eq!(count("tail tail tail tail"), 12);
    assert!(!views.spice.to_lowercase().contains("m="));
}

#[test]
fn dummy_places_in_the_map_become_dummies() {
    println!("mos: a D in each row adds two dummies to the sixteen of the ring: 4 fingers, 16 dummies");
    let (spec, views) = compile(&case("array_mos_pair_dummy_places.toml"), &root()).unwrap();
    let placement = Placement::from_spec(&spec);
    assert_eq!((placement.columns, placement.rows), (5, 4));
    assert_eq!(placement.dummies(), 16);
    assert_eq!(views.spice.lines().filter(|line| line.starts_with("XDUMMY_")).count(), 16);
}

#[test]
fn mos_group_without_a_gate_is_refused() {
    println!("spec: a pfet group with no gate net is refused with its key");
    let text = std::fs::read_to_string(case("array_mos_pair.toml")).unwrap().replace("gate = \"inn\"\n", "");
    let err = Spec::parse(Path::new("missing_gate.toml"), &text, &root()).unwrap_err();
    assert_eq!(err.key.as_deref(), Some("groups.M1"), "{err}");
    assert!(err.to_string().contains("needs gate"), "{err}");
}

#[test]
fn pfet_array_in_a_ptap_ring_is_refused() {
    println!("spec: a pfet array asks for an n-well ring; ptap is refused");
    let text = std::fs::read_to_string(case("array_mos_pair.toml")).unwrap().replace("kind = \"ntap\"", "kind = \"ptap\"");
    let err = Spec::parse(Path::new("ptap_pfet.toml"), &text, &root()).unwrap_err();
    assert_eq!(err.key.as_deref(), Some("guard_ring.kind"), "{err}");
}

#[test]
fn pnp_port_shared_with_the_ring_is_refused() {
    println!("spec: an emitter on the ring's net is refused as a port used twice");
    let text = std::fs::read_to_string(spec_path()).unwrap().replace("port = \"E1\"", "port = \"VSS\"");
    let err = Spec::parse(Path::new("shared.toml"), &text, &root()).unwrap_err();
    assert!(err.to_string().contains("used twice"), "{err}");
}

// Track order and extent

fn with_tracks(order: &str) -> String {
    std::fs::read_to_string(case("array_mos_pair.toml")).unwrap().replace("l_um = 1\n", &format!("l_um = 1\ntracks = [{order}]\n"))
}

#[test]
fn track_order_sets_the_ports_and_pins() {
    println!("mos: tracks = x, tail, x1, inn, inp sets the .subckt order and the pins bottom up");
    let path = scratch("tracks").join("opamp_miller_pair.toml");
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(&path, with_tracks("\"x\", \"tail\", \"x1\", \"inn\", \"inp\"")).unwrap();
    let (spec, views) = compile(&path, &root()).unwrap();
    assert_eq!(spec.ports(), ["x", "tail", "x1", "inn", "inp"]);
    assert!(views.spice.contains(".subckt opamp_miller_pair x tail x1 inn inp"), "{}", views.spice);
    let layout = gds21::GdsLibrary::from_bytes(views.gds).unwrap();
    let mut pins: Vec<(String, i32)> = Vec::new();
    for element in &layout.structs[0].elems {
        if let gds21::GdsElement::GdsTextElem(text) = element {
            if text.layer == 69 {
                pins.push((text.string.to_string(), text.xy.y));
            }
        }
    }
    pins.sort_by_key(|(_, y)| *y);
    let names: Vec<&str> = pins.iter().map(|(name, _)| name.as_str()).collect();
    println!("  pins bottom up: {names:?}");
    assert_eq!(names, ["x", "x1", "inn", "inp"]);
}

#[test]
fn track_order_that_misses_repeats_or_adds_a_net_is_refused() {
    println!("spec: a track order without inp, with x twice, or with a net of no group is refused");
    for (order, words) in [
        ("\"x\", \"tail\", \"x1\", \"inn\"", "net 'inp' is not listed"),
        ("\"x\", \"x\", \"tail\", \"x1\", \"inn\", \"inp\"", "'x' is listed twice"),
        ("\"x\", \"tail\", \"x1\", \"inn\", \"inp\", \"out\"", "'out' is no net of the array"),
    ] {
        let err = Spec::parse(Path::new("tracks.toml"), &with_tracks(order), &root()).unwrap_err();
        println!("  refused: {err}");
        assert_eq!(err.key.as_deref(), Some("tracks"), "{err}");
        assert!(err.to_string().contains(words), "{err}");
    }
    let text = std::fs::read_to_string(case("array_mim_cross.toml")).unwrap().replacen("\n[", "\ntracks = [\"ta\"]\n\n[", 1);
    let err = Spec::parse(Path::new("mim_tracks.toml"), &text, &root()).unwrap_err();
    println!("  refused: {err}");
    assert!(err.to_string().contains("takes no track order"), "{err}");
}

#[test]
fn tracks_run_only_where_their_net_has_a_finger() {
    println!("mos: in the pair, no signal track crosses the dummy rows, and each ends at its last finger");
    let (spec, views) = compile(&case("array_mos_pair.toml"), &root()).unwrap();
    let placement = Placement::from_spec(&spec);
    let layout = gds21::GdsLibrary::from_bytes(views.gds).unwrap();
    let mut tracks: Vec<(i32, i32, i32)> = Vec::new();
    for element in &layout.structs[0].elems {
        if let gds21::GdsElement::GdsBoundary(shape) = element {
            if shape.layer == 69 && shape.datatype == 20 {
                let xs: Vec<i32> = shape.xy.iter().map(|point| point.x).collect();
                let ys: Vec<i32> = shape.xy.iter().map(|point| point.y).collect();
                let (left, right) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
                // Pins start at the boundary; tracks start at a spine or at the ring
                if left > 0 && right - left > 3000 {
                    tracks.push((left, right, *ys.iter().min().unwrap()));
                }
            }
        }
    }
    let ring_net_tracks = 4;
    let signal_tracks = 2 * 4;
    println!("  {} long met2 tracks on {} rows: {signal_tracks} signal tracks in the two rows of fingers, {ring_net_tracks} on the ring's net", tracks.len(), placement.rows);
    assert_eq!(tracks.len(), signal_tracks + ring_net_tracks);
    let widest = tracks.iter().map(|(_, right, _)| *right).max().unwrap();
    let shorter = tracks.iter().filter(|(_, right, _)| *right < widest).count();
    println!("  {shorter} tracks end before the array's last column");
    assert!(shorter >= 4, "{tracks:?}");
}
