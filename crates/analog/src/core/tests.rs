// Core calculator tests

use std::path::Path;

use super::check::Comparison;
use super::linearity::{chain, largest, residuals, Candidate, Counts, Kind};
use super::mirror::{self, Point, Reading, Refusal, Unit};
use super::mirror::{NFET, PFET};
use super::parts::{beta_entries, bias_line_specs, interleave, BiasLine, BranchPredictions, Predicted, BIAS_ROW_MAX};
use super::spec::CoreSpec;
use super::sweep::{self, read_blocks};
use crate::size::predict::Reference;
use crate::size::spec::OpampSpec;
use nil_drift_base::testing::{case, root};

/// The design's core spec with the kit folder written out, so that no environment is needed.
fn spec_text() -> String {
    let path = root().join("designs/sensor_core/core.toml");
    std::fs::read_to_string(path).unwrap().replace("$PDK_ROOT", "/opt/pdk")
}

fn spec() -> CoreSpec {
    CoreSpec::parse(Path::new("designs/sensor_core/core.toml"), &spec_text()).unwrap()
}

fn opamp() -> (OpampSpec, String) {
    let path = root().join("designs/sensor_core/opamp_miller.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    (OpampSpec::parse(Path::new("designs/sensor_core/opamp_miller.toml"), &text).unwrap(), text)
}

// Residual

#[test]
fn residual_of_a_known_quadratic() {
    println!("residual: f = a + bT + cT^2 fitted at 25 and 65 degC leaves c(T-25)(T-65)/(b+90c) at each temperature");
    let temps = [0.0, 25.0, 45.0, 65.0, 85.0, 100.0];
    for (a, b, c) in [(1.0, 2e-3, 3e-6), (2.0, 5e-3, -4e-6)] {
        let values: Vec<f64> = temps.iter().map(|t| a + b * t + c * t * t).collect();
        let found = residuals(&temps, &values, (25.0, 65.0)).unwrap();
        for (temp, value) in temps.iter().zip(&found) {
            let hand = c * (temp - 25.0) * (temp - 65.0) / (b + 90.0 * c);
            println!("  c = {c:e}, {temp} degC: {value:+.6} against {hand:+.6}");
            assert!((value - hand).abs() < 1e-9, "{temp}: {value} against {hand}");
        }
    }
}

#[test]
fn residual_needs_both_fit_points_and_a_slope() {
    println!("residual: a missing fit point, a flat f or a value that is not finite gives no residual");
    let temps = [0.0, 25.0, 65.0];
    assert!(residuals(&temps, &[1.0, 2.0, 3.0], (25.0, 45.0)).is_none());
    assert!(residuals(&temps, &[1.0, 2.0, 2.0], (25.0, 65.0)).is_none());
    assert!(residuals(&temps, &[f64::NAN, 2.0, 3.0], (25.0, 65.0)).is_none());
}

#[test]
fn budget_holds_just_inside_and_refuses_just_past() {
    println!("budget: a worst residual of 0.699 degC passes the 0.7 degC budget, 0.701 degC is refused with the key");
    let spec = spec();
    assert_eq!(spec.budget, 0.7);
    assert!(super::judge_residual(&spec, 0.699, "flat view at tt").is_ok());
    assert!(super::judge_residual(&spec, -0.699, "flat view at tt").is_ok());
    for worst in [0.701, -0.701] {
        let err = super::judge_residual(&spec, worst, "card view at ss_cold").unwrap_err();
        println!("  {err}");
        assert_eq!(err.key.as_deref(), Some("linearity.budget"));
        assert!(err.line.is_some());
        assert!(err.message.contains("card view at ss_cold") && err.message.contains("0.701"), "{err}");
    }
}

#[test]
fn worst_view_is_the_largest_magnitude_in_either_order() {
    println!("worst: the largest magnitude is picked whichever (view, corner) comes first, signs kept apart");
    assert_eq!(largest(&[0.12, -0.31]), Some(1));
    assert_eq!(largest(&[-0.31, 0.12]), Some(0));
    assert_eq!(largest(&[0.2, 0.2]), Some(0));
    assert_eq!(largest(&[]), None);
}

fn candidate() -> Candidate {
    let high = Kind { model: "high".into(), head: 1000.0, per_um: 1000.0 };
    Candidate { share: 0.0, xhigh: None, high: chain(&high, 100e3, 20.0, 0.35).unwrap() }
}

/// Branches over 0, 25, 45, 65, 85 and 100 degC whose f_OUT bows by `bow` and whose R1 carries no xhigh.
fn branches(bow: f64) -> Vec<super::linearity::Branch> {
    [0.0, 25.0, 45.0, 65.0, 85.0, 100.0]
        .iter()
        .map(|t| super::linearity::Branch {
            current: 5e-7 * (1.0 + 3e-3 * (t - 25.0) + bow * (t - 25.0) * (t - 65.0)),
            top: 0.6,
            joint: 0.6,
            bottom: 0.55,
            vbe3: 0.6,
        })
        .collect()
}

#[test]
fn least_worst_residual_picks_the_flatter_view_set_in_either_order() {
    println!("choice: R2 is picked on the worst of the views, and the worst view is the same whichever comes first");
    let temps = [0.0, 25.0, 45.0, 65.0, 85.0, 100.0];
    let candidate = candidate();
    let (flat, bowed) = (branches(1e-6), branches(-4e-6));
    let one = super::linearity::best_counts(&temps, &[flat.clone(), bowed.clone()], &candidate, (25.0, 65.0)).unwrap();
    let other = super::linearity::best_counts(&temps, &[bowed, flat], &candidate, (25.0, 65.0)).unwrap();
    println!("  worst {:.4} degC at index {}, then {:.4} degC at index {}", one.worst, one.at, other.worst, other.at);
    assert_eq!(one.counts, other.counts);
    assert!((one.worst - other.worst).abs() < 1e-12);
    assert_eq!((one.at, other.at), (1, 0));
}

// Resistors

#[test]
fn chain_takes_the_fewest_segments_within_the_longest() {
    println!("chain: 100 kOhm of 1 kOhm/um with 1 kOhm heads and 20 um segments takes 5 segments of 19 um");
    let kind = Kind { model: "high".into(), head: 1000.0, per_um: 1000.0 };
    let found = chain(&kind, 100e3, 20.0, 0.35).unwrap();
    assert_eq!((found.count, found.length_um), (5, 19.0));
    assert!((found.resistance() - 100e3).abs() < 1.0);
    let exact = chain(&kind, 105e3, 20.0, 0.35).unwrap();
    assert_eq!((exact.count, exact.length_um), (5, 20.0));
    let over = chain(&kind, 105.1e3, 20.0, 0.35).unwrap();
    assert_eq!(over.count, 6);
    assert!(chain(&kind, 1.2e3, 20.0, 0.35).is_none(), "a segment of 0.2 um is shorter than one square");
}

#[test]
fn r2_counts_follow_the_ratio_in_whole_segments() {
    println!("counts: R2 = k R1 rounds each kind to whole segments of R1's length");
    let candidate = candidate();
    let counts = Counts::for_ratio(&candidate, 7.25);
    assert_eq!(counts, Counts { xhigh: 0, high: 36 });
    assert_eq!(counts.scales(&candidate), (0.0, 36.0 / 5.0));
}

#[test]
fn resistor_rows_centre_each_group() {
    println!("interleave: 6 R1 among 44 R2 sit symmetric about the row's centre");
    let row = interleave(&["R1", "R2"], &[6, 44]);
    assert_eq!(row.len(), 50);
    let places: Vec<usize> = row.iter().enumerate().filter(|(_, name)| **name == "R1").map(|(index, _)| index).collect();
    let centre: f64 = places.iter().map(|place| *place as f64).sum::<f64>() / places.len() as f64;
    println!("  R1 at {places:?}");
    assert!((centre - 24.5).abs() < 1e-9);
    assert_eq!(interleave(&["A", "B", "C"], &[2, 2, 2]), ["A", "B", "C", "A", "B", "C"]);
}

// Bias line arrays

fn bias_line(diode_fingers: usize, copy_fingers: usize) -> BiasLine {
    let diode = |model: &str, polarity: &str, l_um: f64, fingers: usize| Reference {
        model: model.into(),
        polarity: polarity.into(),
        w_um: 5.0,
        l_um,
        fingers,
        current_ua: 0.5,
    };
    BiasLine { diode_n: diode(NFET, "nmos", 1.0, diode_fingers), diode_p: diode(PFET, "pmos", 4.0, 2), copy_fingers }
}

/// A written array spec, its map's rows split into tokens.
fn array_spec(files: &[(String, String)], name: &str) -> (toml::Value, Vec<Vec<String>>) {
    let text = &files.iter().find(|(file, _)| file == name).unwrap_or_else(|| panic!("no {name}")).1;
    let value: toml::Value = toml::from_str(text).unwrap_or_else(|err| panic!("{name}: {err}\n{text}"));
    let rows = value["pattern"]["rows"]
        .as_array()
        .unwrap()
        .iter()
        .map(|row| row.as_str().unwrap().split_whitespace().map(str::to_string).collect())
        .collect();
    (value, rows)
}

/// Units, then drain, gate and source of a group.
fn mos_group(value: &toml::Value, name: &str) -> (i64, [String; 3]) {
    let group = &value["groups"][name];
    let net = |key: &str| group[key].as_str().unwrap().to_string();
    (group["units"].as_integer().unwrap(), [net("drain"), net("gate"), net("source")])
}

fn map_centroid(rows: &[Vec<String>], name: &str) -> (f64, f64) {
    let places: Vec<(usize, usize)> = rows
        .iter()
        .enumerate()
        .flat_map(|(row, tokens)| tokens.iter().enumerate().filter(|(_, token)| *token == name).map(move |(column, _)| (column, row)))
        .collect();
    let count = places.len() as f64;
    (places.iter().map(|p| p.0 as f64).sum::<f64>() / count, places.iter().map(|p| p.1 as f64).sum::<f64>() / count)
}

#[test]
fn bias_line_arrays_hold_the_netlist_groups() {
    println!("bias line: RN and MNP of 16 fingers each on bias_n and bias_p over a ptap ring on vss, RP of 2 fingers over an ntap ring on vdd");
    let files = bias_line_specs(&spec(), &bias_line(16, 16));
    let names: Vec<&str> = files.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, ["bias_line_n.toml", "bias_line_p.toml"]);

    let (n, rows) = array_spec(&files, "bias_line_n.toml");
    assert_eq!(n["device"].as_str(), Some(NFET));
    assert_eq!((n["finger_w_um"].as_integer(), n["l_um"].as_integer()), (Some(5), Some(1)));
    assert_eq!(mos_group(&n, "RN"), (16, ["bias_n".into(), "bias_n".into(), "vss".into()]));
    assert_eq!(mos_group(&n, "MNP"), (16, ["bias_p".into(), "bias_n".into(), "vss".into()]));
    for name in ["RN", "MNP"] {
        assert_eq!(rows.iter().flatten().filter(|token| *token == name).count(), 16, "{name}");
    }
    assert_eq!(n["dummies"]["rings"].as_integer(), Some(1));
    assert_eq!((n["guard_ring"]["kind"].as_str(), n["guard_ring"]["port"].as_str()), (Some("ptap"), Some("vss")));

    let (p, rows) = array_spec(&files, "bias_line_p.toml");
    assert_eq!(p["device"].as_str(), Some(PFET));
    assert_eq!(mos_group(&p, "RP"), (2, ["bias_p".into(), "bias_p".into(), "vdd".into()]));
    assert_eq!(rows, [["RP", "RP"]]);
    assert_eq!(p["dummies"]["rings"].as_integer(), Some(1));
    assert_eq!((p["guard_ring"]["kind"].as_str(), p["guard_ring"]["port"].as_str()), (Some("ntap"), Some("vdd")));
}

#[test]
fn bias_line_n_centres_rn_and_mnp_together() {
    println!("bias line: 16 RN and 16 MNP share a centroid in four mirrored rows of eight");
    let files = bias_line_specs(&spec(), &bias_line(16, 16));
    let (n, rows) = array_spec(&files, "bias_line_n.toml");
    let (rn, mnp) = (map_centroid(&rows, "RN"), map_centroid(&rows, "MNP"));
    println!("  RN at {rn:?}, MNP at {mnp:?} in map places");
    assert_eq!(rows.len(), 4);
    for pair in rows.windows(2) {
        assert_eq!(pair[1], pair[0].iter().rev().cloned().collect::<Vec<_>>());
    }
    assert!(rows.iter().all(|row| row.len() == BIAS_ROW_MAX));
    assert!((rn.0 - mnp.0).abs() < 1e-12 && (rn.1 - mnp.1).abs() < 1e-12);
    let listed: Vec<&str> = n["centroid"]["groups"].as_array().unwrap().iter().map(|name| name.as_str().unwrap()).collect();
    assert_eq!(listed, ["RN", "MNP"]);
}

#[test]
fn bias_line_n_rows_stay_short_at_uneven_counts() {
    println!("bias line: 3 and 5 fingers take one row and no [centroid] table; 9 and 11 take rows of 7 with one dummy");
    let files = bias_line_specs(&spec(), &bias_line(3, 5));
    let (n, rows) = array_spec(&files, "bias_line_n.toml");
    println!("  3 and 5: {rows:?}");
    assert_eq!(rows.len(), 1);
    assert_eq!((mos_group(&n, "RN").0, mos_group(&n, "MNP").0), (3, 5));
    assert!(n.get("centroid").is_none());

    let files = bias_line_specs(&spec(), &bias_line(9, 11));
    let (_, rows) = array_spec(&files, "bias_line_n.toml");
    println!("  9 and 11: {rows:?}");
    assert_eq!(rows.len(), 3);
    assert!(rows.iter().all(|row| row.len() == 7));
    let count = |name: &str| rows.iter().flatten().filter(|token| *token == name).count();
    assert_eq!((count("RN"), count("MNP"), count("D")), (9, 11, 1));
}

// Mirror

fn points() -> Vec<Point> {
    ["tt", "ss_cold", "ff_hot"]
        .iter()
        .flat_map(|corner| {
            [-40.0, 27.0, 125.0].map(|temp| Point {
                corner: corner.to_string(),
                process: corner[..2].to_string(),
                temp,
                vdd: 3.3,
                current: 5e-7,
                delta_vbe: 0.05,
                vbe1: 0.65,
            })
        })
        .collect()
}

/// A reading where gm/ID falls with the finger count, and one point (ss_cold at 125 degC) takes `beta_there`.
fn reader(beta_there: f64) -> impl Fn(Unit, &Point) -> Result<Reading, String> {
    move |unit: Unit, point: &Point| {
        let gm_id = 10.0 - unit.fingers as f64;
        let beta = if point.corner == "ss_cold" && point.temp == 125.0 { beta_there } else { gm_id * point.delta_vbe };
        Ok(Reading { vds: 2.65, table_vds: 2.5, gm_id, beta })
    }
}

#[test]
fn beta_refusal_just_outside_each_end() {
    println!("mirror: beta just inside 0.27 and 0.6 holds, 0.2699 and 0.6001 are refused with the op-amp key, the beta and the point");
    let (opamp, text) = opamp();
    let spec = spec();
    let units = [Unit { fingers: 2, finger_um: 5.0, l_um: 8.0 }];
    let points = points();
    for inside in [0.2701, 0.5999] {
        let read = reader(inside);
        assert!(mirror::choose(&units, &points, 1, (5.0, 11.0), (opamp.beta_min, opamp.beta_max), &read).is_ok());
    }
    for (outside, key) in [(0.2699, "loop.beta_min"), (0.6001, "loop.beta_max")] {
        let read = reader(outside);
        let refusal = mirror::choose(&units, &points, 1, (5.0, 11.0), (opamp.beta_min, opamp.beta_max), &read).unwrap_err();
        assert!(matches!(refusal, Refusal::Beta { point: 5, .. }), "{refusal:?}");
        let err = super::mirror_refusal(&spec, &opamp, &text, &points, &refusal);
        println!("  {err}");
        assert_eq!(err.key.as_deref(), Some(key));
        assert!(err.file.as_deref().unwrap().ends_with("opamp_miller.toml"));
        assert!(err.line.is_some());
        assert!(err.message.contains(&format!("{outside:.4}")) && err.message.contains("ss_cold at 125 degC"), "{err}");
    }
}

#[test]
fn mirror_takes_the_least_area_that_holds() {
    println!("mirror: the least gate area whose nominal gm/ID lies in range is kept, whatever order the lengths come in");
    let read = |unit: Unit, point: &Point| -> Result<Reading, String> {
        let gm_id = 20.0 / (unit.fingers as f64 * unit.l_um).sqrt();
        Ok(Reading { vds: 2.65, table_vds: 2.5, gm_id, beta: gm_id * point.delta_vbe })
    };
    for lengths in [[1.0, 8.0], [8.0, 1.0]] {
        let units = mirror::candidates(&lengths, 5.0);
        let choice = mirror::choose(&units, &points(), 1, (5.0, 11.0), (0.27, 0.6), &read).unwrap();
        println!("  lengths {lengths:?}: {} fingers at L = {} um, gm/ID {:.2}", choice.unit.fingers, choice.unit.l_um, choice.nominal_gm_id);
        assert_eq!((choice.unit.fingers, choice.unit.l_um), (4, 1.0));
    }
}

#[test]
fn mirror_out_of_gm_id_range_names_the_core_key() {
    println!("mirror: no unit inside the gm/ID range is refused on the core spec's key with the closest gm/ID");
    let (opamp, text) = opamp();
    let spec = spec();
    let units = [Unit { fingers: 1, finger_um: 5.0, l_um: 8.0 }];
    let read = |_: Unit, _: &Point| -> Result<Reading, String> { Ok(Reading { vds: 2.65, table_vds: 2.5, gm_id: 11.7, beta: 0.5 }) };
    let refusal = mirror::choose(&units, &points(), 1, (5.0, 11.0), (0.27, 0.6), &read).unwrap_err();
    let err = super::mirror_refusal(&spec, &opamp, &text, &points(), &refusal);
    println!("  {err}");
    assert_eq!(err.key.as_deref(), Some("mirror.gm_id_max"));
    assert!(err.message.contains("11.70"));
}

#[test]
fn nearest_table_vds() {
    println!("mirror: the table VDS nearest to VDD - V(ptat_a)");
    let swept = [0.1, 0.3, 0.6, 1.0, 1.65, 2.5, 3.3];
    assert_eq!(mirror::nearest(&swept, 2.64), Some(2.5));
    assert_eq!(mirror::nearest(&swept, 2.94), Some(3.3));
    assert_eq!(mirror::nearest(&[], 2.94), None);
}

// Spec

#[test]
fn spec_reads_designer_units() {
    println!("spec: the design's core spec reads in SI units");
    let spec = spec();
    assert_eq!(spec.current, 0.5e-6);
    assert_eq!(spec.frequency, 20e3);
    assert_eq!(spec.fit, (25.0, 65.0));
    assert_eq!(spec.sweep_temps(), [-40.0, 0.0, 25.0, 27.0, 45.0, 65.0, 85.0, 100.0, 125.0]);
    assert_eq!(spec.corners.iter().map(|corner| corner.resistors.as_str()).collect::<Vec<_>>(), ["nominal", "high", "low"]);
    assert_eq!(super::segment_model(super::HIGH_PREFIX, spec.segment_width), "sky130_fd_pr__res_high_po_0p35");
}

#[test]
fn spec_refusals_name_the_key_and_line() {
    println!("spec: a bare number, a fit point off the list and an unknown resistor corner are refused with key and line");
    let cases = [
        ("current = \"0.5 uA\"", "current = 0.5", "ptat.current", "no unit"),
        ("fit = [\"25 degC\", \"65 degC\"]", "fit = [\"25 degC\", \"60 degC\"]", "linearity.fit", "60"),
        ("resistors = \"high\"", "resistors = \"highest\"", "corner.resistors", "highest"),
        ("segment_width = \"0.35 um\"", "segment_width = \"0.4 um\"", "resistors.segment_width", "0.35 um"),
    ];
    for (old, new, key, word) in cases {
        let text = spec_text().replacen(old, new, 1);
        let err = CoreSpec::parse(Path::new("core.toml"), &text).unwrap_err();
        println!("  {err}");
        assert_eq!(err.key.as_deref(), Some(key));
        assert!(err.line.is_some(), "{err}");
        assert!(err.message.contains(word), "{err}");
    }
}

// Decks

#[test]
fn passive_corner_is_swapped_into_the_process_section() {
    println!("models: the tt section is written out with its includes, and res_high swaps res_nom, cap_nom and the rescap file");
    let mut spec = spec();
    spec.pdk = case("");
    spec.library = "core_library.spice".into();
    let folder = case("").display().to_string();
    let mut corner = spec.corners[0].clone();
    let nominal = sweep::models(&spec, &corner).unwrap();
    assert!(nominal.contains(&format!(".include {}/continuous/parameters_res_nom.spice", folder.trim_end_matches('/'))), "{nominal}");
    assert!(nominal.contains("models_resistors.spice"), "the called section is written out: {nominal}");
    corner.resistors = "high".into();
    let high = sweep::models(&spec, &corner).unwrap();
    println!("{high}");
    assert!(high.contains("parameters_res_high.spice") && high.contains("parameters_cap_high.spice"));
    assert!(high.contains("rescap/res_high__cap_high.spice"));
    assert!(!high.contains("_nom") && !high.contains("typical"));
    corner.process = "ff".into();
    let err = sweep::models(&spec, &corner).unwrap_err();
    println!("  {err}");
    assert!(err.message.contains("names no passive corner"));
    corner.process = "nokit".into();
    assert!(sweep::models(&spec, &corner).unwrap_err().message.contains("no section nokit"));
}

#[test]
fn template_placeholders_must_match() {
    println!("fill: every value finds its placeholder, and a placeholder left open fails");
    let filled = sweep::fill("X {a} {q8_units}", "deck", &[("a", "1".into()), ("q8_units", "2".into())]).unwrap();
    assert_eq!(filled, "X 1 2");
    assert!(sweep::fill("X {a} {b}", "deck", &[("a", "1".into())]).unwrap_err().message.contains("{b}"));
    assert!(sweep::fill("X {a}", "deck", &[("a", "1".into()), ("c", "3".into())]).unwrap_err().message.contains("{c}"));
    assert!(sweep::fill("R1 a b r={2*x}", "deck", &[]).is_ok(), "an expression in braces is no placeholder");
    assert_eq!(sweep::fill("X {a}", "deck", &[("a", "{b}".into())]).unwrap(), "X {b}", "a value's braces are no placeholder");
}

// Sweep output

fn vectors() -> Vec<String> {
    ["v(imon0)", "v(a0)", "v(b0)", "v(c0)", "v(e0)"].iter().map(|name| name.to_string()).collect()
}

fn read_case(name: &str) -> nil_drift_base::error::Result<Vec<sweep::Block>> {
    let path = case(name);
    let text = std::fs::read_to_string(&path).unwrap();
    read_blocks(&path, &text, &[0.0, 25.0], &vectors())
}

#[test]
fn sweep_output_reads_each_temperature() {
    println!("sweep: two temperatures of one candidate read back in order");
    let blocks = read_case("core_sweep_good.txt").unwrap();
    assert_eq!(blocks.len(), 2);
    assert_eq!(blocks[1].temp, 25.0);
    assert_eq!(blocks[1].values[3], 6.1791340000e-01);
}

#[test]
fn garbled_or_missing_sweep_output_fails() {
    println!("sweep: a garbled value, a missing temperature and an error line each fail with the log");
    for (name, word) in [
        ("core_sweep_garbled.txt", "cannot read the value of v(c0)"),
        ("core_sweep_missing.txt", "1 temperature(s) where the deck sweeps 2"),
        ("core_sweep_error.txt", "no such vector"),
    ] {
        let err = read_case(name).unwrap_err();
        println!("  {name}: {err}");
        assert!(err.file.as_deref().unwrap().ends_with(name));
        assert!(err.message.contains(word), "{err}");
    }
    let empty = read_blocks(Path::new("empty.log"), "", &[0.0], &vectors()).unwrap_err();
    assert!(empty.message.contains("0 temperature(s)"));
}

#[test]
fn calibration_output_must_be_whole() {
    println!("calibration: a missing value or an error line fails");
    let names = ["v(xl)", "v(xs)"];
    let good = super::read_calibration(Path::new("log"), "v(xl) = 7.4e-02\nv(xs) = 3.7e-02\n", &names).unwrap();
    assert_eq!(good, [7.4e-02, 3.7e-02]);
    assert!(super::read_calibration(Path::new("log"), "v(xl) = 7.4e-02\n", &names).unwrap_err().message.contains("v(xs)"));
    assert!(super::read_calibration(Path::new("log"), "v(xl) = 7.4e-02\nv(xs) = x\n", &names).is_err());
    assert!(super::read_calibration(Path::new("log"), "v(xl) = 7.4e-02\nv(xs) = 3.7e-02\nError: singular matrix\n", &names).is_err());
}

// Own check

fn comparison(predicted: &[f64], measured: &[f64]) -> Comparison {
    Comparison {
        view: "flat".into(),
        corner: "tt".into(),
        predicted: predicted.to_vec(),
        measured: measured.to_vec(),
        current: Vec::new(),
        vref: Vec::new(),
        predicted_current: Vec::new(),
        predicted_vref: Vec::new(),
    }
}

#[test]
fn check_tolerance_breaks_on_a_factor_of_two_or_a_swapped_sign() {
    println!("check: the residuals of the committed design agree; doubled or negated they fail, and so does a step just past the tolerance");
    let predicted = [0.0093, 0.0, 0.0008, 0.0, -0.0069, -0.0164];
    assert!(comparison(&predicted, &predicted).pass());
    let doubled: Vec<f64> = predicted.iter().map(|value| 2.0 * value).collect();
    let negated: Vec<f64> = predicted.iter().map(|value| -value).collect();
    assert!(!comparison(&predicted, &doubled).pass());
    assert!(!comparison(&predicted, &negated).pass());
    let allowed = Comparison::allowed(-0.0164);
    let mut inside = predicted.to_vec();
    inside[5] -= allowed * 0.99;
    let mut past = predicted.to_vec();
    past[5] -= allowed * 1.01;
    assert!(comparison(&predicted, &inside).pass());
    assert!(!comparison(&predicted, &past).pass());
    assert_eq!(comparison(&predicted, &past).furthest(), 5);
    assert!(!comparison(&predicted, &predicted[..5]).pass(), "a short list fails");
}

// Predictions file

#[test]
fn predictions_file_carries_the_beta_table() {
    println!("predictions: each beta point goes out as a [[beta]] entry beside the branch predictions, and reads back");
    let points: Vec<Point> = points().into_iter().take(3).collect();
    let readings: Vec<Reading> = [11.15, 8.92, 7.01]
        .iter()
        .zip(&points)
        .map(|(gm_id, point)| Reading { vds: 2.6, table_vds: 2.5, gm_id: *gm_id, beta: gm_id * point.delta_vbe })
        .collect();
    let entries = beta_entries(&points, &readings);
    assert_eq!(entries.len(), 3);
    assert_eq!((entries[1].corner.as_str(), entries[1].temperature_c), ("tt", 27.0));
    assert_eq!((entries[1].gm_id_per_v, entries[1].beta), (8.92, 8.92 * 0.05));

    let predictions = BranchPredictions {
        generator: "nil-drift core".into(),
        spec: "designs/sensor_core/core.toml".into(),
        parts: "build/core/sensor_core_parts.spice".into(),
        temperatures_c: vec![0.0, 25.0],
        fit_c: vec![25.0, 65.0],
        prediction: vec![Predicted { view: "flat".into(), corner: "tt".into(), residual_c: vec![0.01, 0.0], current_a: vec![4.6e-7, 5e-7], vref_v: vec![1.07, 1.06] }],
        beta: entries,
    };
    let text = toml::to_string(&predictions).unwrap();
    println!("{text}");
    assert_eq!(text.matches("[[prediction]]").count(), 1);
    assert_eq!(text.matches("[[beta]]").count(), 3);
    assert_eq!(toml::from_str::<BranchPredictions>(&text).unwrap(), predictions);

    // Read a file written before the beta table as an empty table
    let older = text.split("[[beta]]").next().unwrap();
    let read: BranchPredictions = toml::from_str(older).unwrap();
    assert!(read.beta.is_empty());
    assert_eq!(read.prediction, predictions.prediction);
}
