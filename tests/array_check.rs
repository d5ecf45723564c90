// Array check command line

use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint};

const PNP_1X8: &str = "designs/sensor_core/arrays/pnp_1x8.toml";
const PNP_REF: &str = "designs/sensor_core/arrays/pnp_ref.toml";

// GDS layer and datatype of the layers the damage touches
const DIFF: (i16, i16) = (65, 20);
const TAP: (i16, i16) = (65, 44);
const PSDM: (i16, i16) = (94, 20);
const NSDM: (i16, i16) = (93, 44);
const MET1_LABEL: (i16, i16) = (68, 5);
const MET2_LABEL: (i16, i16) = (69, 5);

/// Unit pitch of the PNP arrays in nm, worked out by hand from the rule table: the emitter half
/// 1.7 um, the base gap max(diff/tap.3 0.27, psd.5a + nsd.5a 0.25, li.3 0.17) = 0.27 um, the base
/// tap licon.1 0.17 + 2 licon.7 0.24 = 0.41 um wide, the n-well diff/tap.10 0.18 um beyond it, so
/// 2.56 um from the centre, and two wells nwell.2a 1.27 um apart: 2 x 2.56 + 1.27 = 6.39 um.
const PITCH_NM: i32 = 6390;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// This run's own scratch folder for one test.
fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("nil-drift-array-check-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Compile a spec with the array compiler into `folder` and return the GDS.
fn compile(spec: &str, folder: &Path) -> PathBuf {
    let output = Command::new(env!("CARGO_BIN_EXE_nil-drift"))
        .args(["array", spec, "--out", folder.to_str().unwrap()])
        .current_dir(root())
        .output()
        .unwrap();
    assert!(output.status.success(), "array {spec}: {}", String::from_utf8_lossy(&output.stderr));
    let cell = std::fs::read_to_string(root().join(spec))
        .unwrap()
        .lines()
        .find_map(|line| line.strip_prefix("cell = ").map(|name| name.trim_matches('"').to_string()))
        .unwrap();
    folder.join(format!("{cell}.gds"))
}

struct Run {
    pass: bool,
    text: String,
}

/// Run check-array and keep its exit and everything it printed.
fn check(gds: &Path, spec: &str, extra: &[&str]) -> Run {
    let output = Command::new(env!("CARGO_BIN_EXE_nil-drift"))
        .args(["check-array", gds.to_str().unwrap(), spec])
        .args(extra)
        .current_dir(root())
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    for line in text.lines() {
        println!("    {line}");
    }
    Run { pass: output.status.success(), text }
}

fn assert_fails(run: &Run, words: &[&str]) {
    assert!(!run.pass, "the check passed");
    for word in words {
        assert!(run.text.contains(word), "'{word}' missing from\n{}", run.text);
    }
}

/// Load a GDS, edit the elements of its one cell, and write it as `name` beside it.
fn damaged(gds: &Path, name: &str, edit: impl FnOnce(&mut Vec<GdsElement>)) -> PathBuf {
    let mut library = GdsLibrary::load(gds).unwrap();
    edit(&mut library.structs[0].elems);
    let path = gds.with_file_name(name);
    library.save(&path).unwrap();
    path
}

fn corners(element: &GdsElement) -> Option<((i16, i16), i32, i32, i32, i32)> {
    let GdsElement::GdsBoundary(boundary) = element else { return None };
    let xs = boundary.xy.iter().map(|p| p.x);
    let ys = boundary.xy.iter().map(|p| p.y);
    Some((
        (boundary.layer, boundary.datatype),
        xs.clone().min()?,
        ys.clone().min()?,
        xs.max()?,
        ys.max()?,
    ))
}

fn boundary(layer: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    let xy = vec![
        GdsPoint::new(x0, y0),
        GdsPoint::new(x1, y0),
        GdsPoint::new(x1, y1),
        GdsPoint::new(x0, y1),
        GdsPoint::new(x0, y0),
    ];
    GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() })
}

/// The index of the boundary on `layer` that is lowest, then leftmost.
fn lowest(elements: &[GdsElement], layer: (i16, i16)) -> usize {
    (0..elements.len())
        .filter(|&index| corners(&elements[index]).is_some_and(|c| c.0 == layer))
        .min_by_key(|&index| {
            let c = corners(&elements[index]).unwrap();
            (c.2, c.1)
        })
        .unwrap()
}

#[test]
fn clean_arrays_pass() {
    let folder = scratch("clean");
    for spec in [PNP_1X8, PNP_REF, "tests/cases/check_array_row.toml", "tests/cases/check_array_pair.toml"] {
        println!("check-array: the clean array of {spec} passes");
        let gds = compile(spec, &folder);
        let run = check(&gds, spec, &[]);
        assert!(run.pass, "{}", run.text);
        assert!(run.text.contains("check-array: pass"));
    }
}

#[test]
fn hand_count_of_pnp_1x8() {
    println!("check-array: pnp_1x8 against units, pitch and centroids worked out by hand from the map and the rules");
    let folder = scratch("hand");
    let gds = compile(PNP_1X8, &folder);
    let run = check(&gds, PNP_1X8, &[]);
    assert!(run.pass, "{}", run.text);

    // The lower-left unit's centre: the ring reaches guard width 1.5 um less the half collector strip
    // (6.39/2 - 2.56 - diff/tap.11 0.13 = 0.505 um) = 0.995 um beyond the unit grid, and psdm
    // psd.5a 0.125 um further, so the grid starts 1.12 um in and the first centre lies half a pitch on
    assert_eq!(PITCH_NM, 2 * 2560 + 1270);
    let first = 995 + 125 + PITCH_NM / 2;
    assert_eq!(first, 4315);

    // Q1 is the centre of the 5 x 5 grid; the eight Q8 units around it share its centroid
    let centre = first + 2 * PITCH_NM;
    assert_eq!(centre, 17095);
    let q8: Vec<(i32, i32)> = [(1, 1), (2, 1), (3, 1), (1, 2), (3, 2), (1, 3), (2, 3), (3, 3)]
        .iter()
        .map(|&(column, row)| (first + column * PITCH_NM, first + row * PITCH_NM))
        .collect();
    let q8_x: i32 = q8.iter().map(|p| p.0).sum::<i32>() / 8;
    let q8_y: i32 = q8.iter().map(|p| p.1).sum::<i32>() / 8;
    assert_eq!((q8_x, q8_y), (17095, 17095));

    let line = |start: &str| run.text.lines().find(|line| line.starts_with(start)).unwrap_or("").to_string();
    let words = |text: String| text.split_whitespace().map(str::to_string).collect::<Vec<_>>().join(" ");
    assert_eq!(words(line("Q1 ")), "Q1 1 1 (17.095, 17.095)");
    assert_eq!(words(line("Q8 ")), "Q8 8 8 (17.095, 17.095)");
    assert_eq!(words(line("dummies ")), "dummies 16 16");
    assert!(line("grid:").contains("5 x 5 positions at a pitch of 6.39 um by 6.39 um, lower-left unit at (4.315, 4.315) um"));
    assert!(line("centroid:").contains("Q1 and Q8 lie 0 um apart, the tolerance is 0.01 um: pass"));
}

#[test]
fn ring_gap_of_one_grid_step_fails() {
    println!("check-array: the bottom side of the pnp_1x8 ring's tap cut by 5 nm at its middle");
    let folder = scratch("gap");
    let gds = compile(PNP_1X8, &folder);
    let cut = damaged(&gds, "gap.gds", |elements| {
        let index = lowest(elements, TAP);
        let (_, x0, y0, x1, y1) = corners(&elements[index]).unwrap();
        let middle = (x0 + x1) / 2 / 5 * 5;
        elements[index] = boundary(TAP, x0, y0, middle, y1);
        elements.push(boundary(TAP, middle + 5, y0, x1, y1));
    });
    let run = check(&cut, PNP_1X8, &[]);
    assert_fails(&run, &["guard ring: open", "a gap of 0.005 x 1.5 um (tap at (17.095, 0.125) to (17.1, 1.625) um)", "open, on VSS"]);
}

#[test]
fn ring_without_psdm_is_the_wrong_kind() {
    println!("check-array: the bottom psdm of the pnp_1x8 ring drawn as nsdm");
    let folder = scratch("kind");
    let gds = compile(PNP_1X8, &folder);
    let swapped = damaged(&gds, "kind.gds", |elements| {
        let index = lowest(elements, PSDM);
        let (_, x0, y0, x1, y1) = corners(&elements[index]).unwrap();
        elements[index] = boundary(NSDM, x0, y0, x1, y1);
    });
    let run = check(&swapped, PNP_1X8, &[]);
    assert_fails(&run, &["guard ring: wrong kind: a ptap ring needs psdm over its tap", "wrong kind: nsdm lies over the tap"]);
}

#[test]
fn ring_off_its_port_fails() {
    println!("check-array: the VSS label moved from the ring's met1 onto the E8 rail");
    let folder = scratch("port");
    let gds = compile(PNP_1X8, &folder);
    let moved = damaged(&gds, "port.gds", |elements| {
        let e8 = elements
            .iter()
            .find_map(|element| match element {
                GdsElement::GdsTextElem(text) if text.string == "E8" => Some(text.xy.clone()),
                _ => None,
            })
            .unwrap();
        for element in elements.iter_mut() {
            if let GdsElement::GdsTextElem(text) = element {
                if text.string == "VSS" && (text.layer, text.texttype) == MET1_LABEL {
                    text.layer = MET2_LABEL.0;
                    text.texttype = MET2_LABEL.1;
                    text.xy = e8.clone();
                }
            }
        }
    });
    let run = check(&moved, PNP_1X8, &[]);
    assert_fails(&run, &["guard ring: not tied to VSS", "the labels E8, VSS sit on one net"]);
}

#[test]
fn missing_dummy_fails() {
    println!("check-array: every shape of the lower-left dummy of pnp_1x8 inside its own unit square removed");
    let folder = scratch("dummy");
    let gds = compile(PNP_1X8, &folder);
    let thinned = damaged(&gds, "dummy.gds", |elements| {
        let (_, x0, y0, x1, y1) = corners(&elements[lowest(elements, DIFF)]).unwrap();
        let (cx, cy) = ((x0 + x1) / 2, (y0 + y1) / 2);
        let half = PITCH_NM / 2;
        elements.retain(|element| match corners(element) {
            Some((_, a, b, c, d)) => !(a >= cx - half && c <= cx + half && b >= cy - half && d <= cy + half),
            None => true,
        });
    });
    let run = check(&thinned, PNP_1X8, &[]);
    assert_fails(&run, &[
        "position (0, 0): holds no unit, the map places a dummy there (diff at (4.315, 4.315) um)",
        "dummies: 15 dummy units drawn, the map and its dummy rings ask for 16",
    ]);
}

#[test]
fn unit_moved_into_another_group_fails() {
    println!("check-array: a pair whose first B unit is drawn into A, against the spec of the pair");
    let folder = scratch("moved");
    let gds = compile("tests/cases/check_array_pair_moved.toml", &folder);
    let run = check(&gds, "tests/cases/check_array_pair.toml", &[]);
    assert_fails(&run, &[
        "group A: holds 3 units, the spec asks for 2",
        "group B: holds 1 unit, the spec asks for 2",
        "position (3, 1): holds a unit of A, the map places a unit of B there",
    ]);
}

#[test]
fn unequal_groups_fail_in_both_orders() {
    let folder = scratch("unequal");
    for (variant, more, less) in [("a_more", "A", "B"), ("b_more", "B", "A")] {
        println!("check-array: {more} drawn with one unit more than {less}, against a spec of 2 and 2");
        let gds = compile(&format!("tests/cases/check_array_row_{variant}.toml"), &folder);
        let run = check(&gds, "tests/cases/check_array_row.toml", &[]);
        assert_fails(&run, &[
            &format!("group {more}: holds 3 units, the spec asks for 2"),
            &format!("position (3, 1): holds a unit of {more}, the map places a dummy there"),
        ]);
        assert!(!run.text.contains(&format!("group {less}:")), "{less} is reported\n{}", run.text);
    }
}

#[test]
fn centroid_at_and_past_the_tolerance() {
    let folder = scratch("centroid");
    let gds = compile(PNP_1X8, &folder);

    // Shift Q1's emitter, the diff in the middle of the grid, so its centroid moves alone
    let shifted = |shift: i32, name: &str| {
        damaged(&gds, name, |elements| {
            let middle = 995 + 125 + PITCH_NM / 2 + 2 * PITCH_NM;
            for element in elements.iter_mut() {
                let Some((layer, x0, y0, x1, y1)) = corners(element) else { continue };
                if layer == DIFF && (x0 + x1) / 2 == middle && (y0 + y1) / 2 == middle {
                    *element = boundary(DIFF, x0 + shift, y0, x1 + shift, y1);
                }
            }
        })
    };

    println!("check-array: Q1 10 nm off Q8 with a tolerance of 0.01 um passes");
    let run = check(&shifted(10, "at.gds"), PNP_1X8, &[]);
    assert!(run.pass, "{}", run.text);
    assert!(run.text.contains("Q1 and Q8 lie 0.01 um apart, the tolerance is 0.01 um: pass"));

    println!("check-array: Q1 15 nm off Q8, one grid step past the tolerance, fails");
    let run = check(&shifted(15, "past.gds"), PNP_1X8, &[]);
    assert_fails(&run, &["centroid: the centroids of Q1 and Q8 lie 0.015 um apart, the tolerance is 0.01 um"]);
}

#[test]
fn missing_files_fail() {
    let folder = scratch("missing");
    let gds = compile(PNP_REF, &folder);

    println!("check-array: a GDS that is not there");
    let run = check(&folder.join("nothing.gds"), PNP_REF, &[]);
    assert_fails(&run, &["nothing.gds", "cannot read the GDS"]);

    println!("check-array: a spec that is not there");
    let run = check(&gds, "tests/cases/check_array_nothing.toml", &[]);
    assert_fails(&run, &["check_array_nothing.toml", "cannot read the array spec"]);

    println!("check-array: a spec of the made-up kit nokit");
    let run = check(&gds, "tests/cases/array_nokit.toml", &[]);
    assert_fails(&run, &["nokit"]);
}

#[test]
fn garbled_gds_fails() {
    let folder = scratch("garbled");
    let gds = compile(PNP_REF, &folder);
    let bytes = std::fs::read(&gds).unwrap();

    println!("check-array: a GDS cut off in the middle of its records");
    let cut = folder.join("cut.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2 + 3]).unwrap();
    assert_fails(&check(&cut, PNP_REF, &[]), &["cut.gds", "cannot read the GDS"]);

    println!("check-array: a text file in place of a GDS");
    let text = folder.join("text.gds");
    std::fs::write(&text, "this is no stream file\n").unwrap();
    assert_fails(&check(&text, PNP_REF, &[]), &["text.gds", "cannot read the GDS"]);

    println!("check-array: a GDS whose emitter is an L-shaped boundary");
    let shaped = damaged(&gds, "shaped.gds", |elements| {
        let index = lowest(elements, DIFF);
        let (_, x0, y0, x1, y1) = corners(&elements[index]).unwrap();
        let (mx, my) = ((x0 + x1) / 2, (y0 + y1) / 2);
        let xy = [(x0, y0), (x1, y0), (x1, my), (mx, my), (mx, y1), (x0, y1), (x0, y0)]
            .iter()
            .map(|&(x, y)| GdsPoint::new(x, y))
            .collect();
        elements[index] = GdsElement::GdsBoundary(GdsBoundary { layer: DIFF.0, datatype: DIFF.1, xy, ..Default::default() });
    });
    assert_fails(&check(&shaped, PNP_REF, &[]), &["a boundary on diff (65/20)", "is no rectangle"]);

    println!("check-array: a GDS without the spec's cell");
    let renamed = damaged(&gds, "renamed.gds", |_| {});
    let mut library = GdsLibrary::load(&renamed).unwrap();
    library.structs[0].name = "other".into();
    library.save(&renamed).unwrap();
    assert_fails(&check(&renamed, PNP_REF, &[]), &["the GDS has no cell pnp_ref (it holds other)"]);
}

#[test]
fn port_without_label_fails() {
    println!("check-array: pnp_ref with its E3 label removed cannot trace E3");
    let folder = scratch("label");
    let gds = compile(PNP_REF, &folder);
    let bare = damaged(&gds, "bare.gds", |elements| {
        elements.retain(|element| !matches!(element, GdsElement::GdsTextElem(text) if text.string == "E3"));
    });
    assert_fails(&check(&bare, PNP_REF, &[]), &[
        "labels: no label on li1, met1, met2, met3 or met4 names the net E3",
        "pnp unit: matches no group and is no dummy",
    ]);
}

#[test]
fn report_is_written_on_a_pass_and_on_findings() {
    let folder = scratch("report");
    let gds = compile(PNP_1X8, &folder);
    let report = folder.join("report.md");

    println!("check-array: --report on the clean pnp_1x8 writes the tables and the verdict");
    let run = check(&gds, PNP_1X8, &["--report", report.to_str().unwrap(), "--commit", "abc1234"]);
    assert!(run.pass, "{}", run.text);
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.starts_with("# Array check of pnp_1x8\n"));
    assert!(text.contains("| Q8 | 8 | 8 | (17.095, 17.095) |"));
    assert!(text.contains("| Commit | `abc1234` |"));
    assert!(text.contains("so it passes."));

    println!("check-array: --report on a damaged pnp_1x8 lists its findings");
    let cut = damaged(&gds, "gap.gds", |elements| {
        let index = lowest(elements, TAP);
        let (_, x0, y0, x1, y1) = corners(&elements[index]).unwrap();
        elements[index] = boundary(TAP, x0, y0, x0 + 5000, y1);
        elements.push(boundary(TAP, x0 + 5005, y0, x1, y1));
    });
    assert!(!check(&cut, PNP_1X8, &["--report", report.to_str().unwrap()]).pass);
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains("| guard ring | tap |"), "{text}");
    assert!(text.contains("so it fails."));

    println!("check-array: --report on an unreadable GDS leaves no report");
    assert!(!check(&folder.join("nothing.gds"), PNP_1X8, &["--report", report.to_str().unwrap()]).pass);
    assert!(!report.exists());
}

// MOS finger arrays

const MOS_PAIR: &str = "tests/cases/array_mos_pair.toml";
const NMOS: &str = "tests/cases/check_array_nmos.toml";
const POLY: (i16, i16) = (66, 20);
const NWELL: (i16, i16) = (64, 20);
const HVI: (i16, i16) = (75, 20);

#[test]
fn clean_mos_arrays_pass() {
    let folder = scratch("mos-clean");
    for spec in [MOS_PAIR, "tests/cases/array_mos_pair_dummy_places.toml", NMOS] {
        println!("check-array: the clean MOS array of {spec} passes");
        let gds = compile(spec, &folder);
        let run = check(&gds, spec, &[]);
        assert!(run.pass, "{}", run.text);
        assert!(run.text.contains("units: 16 mos units") || run.text.contains("units: 20 mos units"), "{}", run.text);
    }
}

#[test]
fn mos_unit_moved_into_another_group_fails() {
    println!("check-array: an nfet map whose upper B unit is drawn into A, against the crossed map");
    let folder = scratch("mos-moved");
    let gds = compile("tests/cases/check_array_nmos_moved.toml", &folder);
    let run = check(&gds, NMOS, &[]);
    assert_fails(&run, &[
        "group A: holds 3 units, the spec asks for 2",
        "group B: holds 1 unit, the spec asks for 2",
        "position (2, 2): holds a unit of A, the map places a unit of B there",
        "centroid: the centroids of A and B lie 4.0148 um apart, the tolerance is 0.01 um",
    ]);
}

#[test]
fn missing_mos_dummy_fails() {
    println!("check-array: the lower-left dummy finger of the pfet pair and everything drawn on its column below the next row removed");
    let folder = scratch("mos-dummy");
    let gds = compile(MOS_PAIR, &folder);
    let thinned = damaged(&gds, "dummy.gds", |elements| {
        let (_, x0, y0, x1, _) = corners(&elements[lowest(elements, DIFF)]).unwrap();
        let next_row = elements
            .iter()
            .filter_map(corners)
            .filter(|c| c.0 == DIFF && c.2 > y0)
            .map(|c| c.2)
            .min()
            .unwrap();
        let endcap = y0 - elements.iter().filter_map(corners).filter(|c| c.0 == POLY).map(|c| c.2).min().unwrap();
        elements.retain(|element| match corners(element) {
            Some((_, a, _, c, d)) => !(a >= x0 && c <= x1 && d <= next_row - endcap),
            None => true,
        });
    });
    let run = check(&thinned, MOS_PAIR, &[]);
    assert_fails(&run, &["position (0, 0): holds no unit, the map places a dummy there", "dummies: 11 dummy units drawn"]);
}

#[test]
fn mos_ring_gap_of_one_grid_step_fails() {
    println!("check-array: the bottom side of the pfet pair's ntap ring cut by 5 nm at its middle");
    let folder = scratch("mos-gap");
    let gds = compile(MOS_PAIR, &folder);
    let cut = damaged(&gds, "gap.gds", |elements| {
        let index = lowest(elements, TAP);
        let (_, x0, y0, x1, y1) = corners(&elements[index]).unwrap();
        let middle = (x0 + x1) / 2 / 5 * 5;
        elements[index] = boundary(TAP, x0, y0, middle, y1);
        elements.push(boundary(TAP, middle + 5, y0, x1, y1));
    });
    assert_fails(&check(&cut, MOS_PAIR, &[]), &["guard ring: open: the outside reaches the units through a gap of 0.005 x 1.5 um"]);
}

#[test]
fn ntap_ring_outside_its_well_is_the_wrong_kind() {
    println!("check-array: the pfet pair's n-well pulled in to the ring's inner edge, so the ntap ring lies outside it");
    let folder = scratch("mos-well");
    let gds = compile(MOS_PAIR, &folder);
    let pulled = damaged(&gds, "well.gds", |elements| {
        for element in elements.iter_mut() {
            let Some((layer, x0, y0, x1, y1)) = corners(element) else { continue };
            if layer == NWELL {
                let by = 330 + 1500;
                *element = boundary(NWELL, x0 + by, y0 + by, x1 - by, y1 - by);
            }
        }
    });
    assert_fails(&check(&pulled, MOS_PAIR, &[]), &["guard ring: wrong kind: the tap of an ntap ring must lie inside an nwell"]);
}

#[test]
fn mos_fingers_without_hvi_fail() {
    println!("check-array: the nfet array with its hvi removed has thin-oxide fingers");
    let folder = scratch("mos-hvi");
    let gds = compile(NMOS, &folder);
    let bare = damaged(&gds, "hvi.gds", |elements| {
        elements.retain(|element| !corners(element).is_some_and(|c| c.0 == HVI));
    });
    assert_fails(&check(&bare, NMOS, &[]), &["mos unit: its channel at", "has no hvi over it"]);
}

// Poly resistor segment arrays

const RES: &str = "tests/cases/check_array_res.toml";
const LICON: (i16, i16) = (66, 44);

/// Corners of the poly of one segment, by column and row counted from the lower left, dummies included.
fn segment(elements: &[GdsElement], column: usize, row: usize) -> (i32, i32, i32, i32) {
    let polys: Vec<(i32, i32, i32, i32)> =
        elements.iter().filter_map(corners).filter(|c| c.0 == POLY).map(|c| (c.1, c.2, c.3, c.4)).collect();
    let mut rows: Vec<i32> = polys.iter().map(|p| p.1).collect();
    rows.sort_unstable();
    rows.dedup();
    let mut in_row: Vec<(i32, i32, i32, i32)> = polys.into_iter().filter(|p| p.1 == rows[row]).collect();
    in_row.sort_unstable();
    in_row[column]
}

#[test]
fn clean_resistor_arrays_pass() {
    let folder = scratch("res-clean");
    for spec in ["tests/cases/array_resistor_pair.toml", "tests/cases/array_resistor_xhigh.toml", RES] {
        println!("check-array: the clean resistor array of {spec} passes");
        let gds = compile(spec, &folder);
        let run = check(&gds, spec, &[]);
        assert!(run.pass, "{}", run.text);
        assert!(run.text.contains("resistor units found on poly_res"));
    }
}

#[test]
fn resistor_segment_moved_into_another_string_fails() {
    println!("check-array: a row whose second RB segment is drawn into RA, against the row of two and two");
    let folder = scratch("res-moved");
    let gds = compile("tests/cases/check_array_res_moved.toml", &folder);
    assert_fails(&check(&gds, RES, &[]), &[
        "group RA: holds 3 units, the spec asks for 2",
        "group RB: holds 1 unit, the spec asks for 2",
        "position (3, 1): holds a unit of RA, the map places a unit of RB there",
        "centroid: the centroids of RA and RB lie 0.4667 um apart, the tolerance is 0.01 um",
    ]);
}

#[test]
fn broken_resistor_string_fails() {
    println!("check-array: the licon under the lower head of RA's first segment removed, so the string stops there");
    let folder = scratch("res-broken");
    let gds = compile(RES, &folder);
    let broken = damaged(&gds, "broken.gds", |elements| {
        let (x0, y0, x1, y1) = segment(elements, 1, 1);
        let middle = (y0 + y1) / 2;
        elements.retain(|element| {
            !corners(element).is_some_and(|c| c.0 == LICON && c.1 >= x0 && c.3 <= x1 && c.2 >= y0 && c.4 <= middle)
        });
    });
    assert_fails(&check(&broken, RES, &[]), &[
        "group RA: the series string from a_in does not reach a_out",
        "group RA: holds 1 unit, the spec asks for 2",
        "resistor unit: matches no group and is no dummy",
    ]);
}

#[test]
fn missing_resistor_dummy_fails() {
    println!("check-array: the lower-left dummy segment, its heads and its strap to the ring removed");
    let folder = scratch("res-dummy");
    let gds = compile(RES, &folder);
    let thinned = damaged(&gds, "dummy.gds", |elements| {
        let (x0, _, x1, y1) = segment(elements, 0, 0);
        elements.retain(|element| !corners(element).is_some_and(|c| c.1 >= x0 && c.3 <= x1 && c.4 <= y1));
    });
    assert_fails(&check(&thinned, RES, &[]), &[
        "position (0, 0): holds no unit, the map places a dummy there (poly_res at (2.28, 6.685) um)",
        "dummies: 13 dummy units drawn, the map and its dummy rings ask for 14",
    ]);
}

// MIM unit arrays

const MIM: &str = "tests/cases/check_array_mim.toml";
const CAPM: (i16, i16) = (89, 44);
const VIA3: (i16, i16) = (70, 44);

/// Centres of the capm plates, lowest row first, left to right.
fn plates(elements: &[GdsElement]) -> Vec<(i32, i32, i32, i32)> {
    let mut found: Vec<(i32, i32, i32, i32)> =
        elements.iter().filter_map(corners).filter(|c| c.0 == CAPM).map(|c| (c.1, c.2, c.3, c.4)).collect();
    found.sort_by_key(|p| (p.1, p.0));
    found
}

#[test]
fn clean_mim_arrays_pass() {
    let folder = scratch("mim-clean");
    for spec in ["tests/cases/array_mim_cross.toml", "tests/cases/array_mim_ring.toml", MIM] {
        println!("check-array: the clean MIM array of {spec} passes");
        let gds = compile(spec, &folder);
        let run = check(&gds, spec, &[]);
        assert!(run.pass, "{}", run.text);
        assert!(run.text.contains("units: 16 mim units found on capm"));
    }
}

#[test]
fn mim_unit_moved_into_another_group_fails() {
    println!("check-array: a MIM map whose upper CB unit is drawn into CA, against the crossed map");
    let folder = scratch("mim-moved");
    let gds = compile("tests/cases/check_array_mim_moved.toml", &folder);
    assert_fails(&check(&gds, MIM, &[]), &[
        "group CA: holds 3 units, the spec asks for 2",
        "group CB: holds 1 unit, the spec asks for 2",
        "position (2, 2): holds a unit of CA, the map places a unit of CB there",
        "centroid: the centroids of CA and CB lie 6.3592 um apart, the tolerance is 0.01 um",
    ]);
}

#[test]
fn missing_mim_dummy_fails() {
    println!("check-array: every shape inside the lower-left dummy's own unit cell of the MIM array removed");
    let folder = scratch("mim-dummy");
    let gds = compile(MIM, &folder);
    let thinned = damaged(&gds, "dummy.gds", |elements| {
        let found = plates(elements);
        let (x0, y0, x1, y1) = found[0];
        let pitch = found[1].0 - x0;
        let (cx, cy) = ((x0 + x1) / 2, (y0 + y1) / 2);
        let half = pitch / 2;
        elements.retain(|element| match corners(element) {
            Some((_, a, b, c, d)) => !(a >= cx - half && c <= cx + half && b >= cy - half && d <= cy + half),
            None => true,
        });
    });
    assert_fails(&check(&thinned, MIM, &[]), &[
        "position (0, 0): holds no unit, the map places a dummy there (capm at (8.74, 3.37) um)",
        "dummies: 11 dummy units drawn",
    ]);
}

#[test]
fn mim_top_plate_off_its_net_fails() {
    println!("check-array: the via3 on the capm of the CB unit at position (1, 1) removed, so its top plate reaches no net");
    let folder = scratch("mim-top");
    let gds = compile(MIM, &folder);
    let cut = damaged(&gds, "top.gds", |elements| {
        let (x0, y0, x1, y1) = plates(elements)[5];
        elements.retain(|element| {
            !corners(element).is_some_and(|c| c.0 == VIA3 && c.1 >= x0 && c.3 <= x1 && c.2 >= y0 && c.4 <= y1)
        });
    });
    assert_fails(&check(&cut, MIM, &[]), &[
        "mim unit: matches no group and is no dummy: its terminals are on an unlabelled net through capm",
        "position (1, 1): holds a unit of no group, the map places a unit of CB there",
        "group CB: holds 1 unit, the spec asks for 2",
    ]);
}

#[test]
fn missing_dummy_ring_fails_at_every_ring_position() {
    println!("check-array: every emitter of pnp_1x8's dummy ring removed, so a 3 x 3 grid stands in the 5 x 5 map");
    let folder = scratch("ring-of-dummies");
    let gds = compile(PNP_1X8, &folder);
    let thinned = damaged(&gds, "ring.gds", |elements| {
        let edge = [995 + 125 + PITCH_NM / 2, 995 + 125 + PITCH_NM / 2 + 4 * PITCH_NM];
        elements.retain(|element| {
            !corners(element).is_some_and(|(layer, x0, y0, x1, y1)| {
                layer == DIFF && (edge.contains(&((x0 + x1) / 2)) || edge.contains(&((y0 + y1) / 2)))
            })
        });
    });
    let run = check(&thinned, PNP_1X8, &[]);
    assert_fails(&run, &[
        "grid: the units stand on 3 x 3 positions, the map with 1 dummy ring has 5 x 5",
        "position (0, 0): holds no unit, the map places a dummy there (diff at (4.315, 4.315) um)",
        "position (4, 4): holds no unit, the map places a dummy there (diff at (29.875, 29.875) um)",
        "dummies: 0 dummy units drawn, the map and its dummy rings ask for 16",
    ]);
    assert_eq!(run.text.matches("holds no unit").count(), 16);
    assert!(!run.text.contains("group Q"), "{}", run.text);
}
