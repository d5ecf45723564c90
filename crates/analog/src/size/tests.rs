// Sizer tests

use std::path::Path;

use super::betas;
use super::design::{fingers_for, furthest, keep_closer, nearest_counts, within_tolerance, Reached};
use super::spec::{quantity, Kind, OpampSpec};
use super::{passives, rz_array_spec, rz_segments, RZ_SEGMENT_MAX_UM};
use nil_drift_base::tech::Tech;
use nil_drift_base::testing::root;

fn spec_text() -> String {
    std::fs::read_to_string(root().join("designs/sensor_core/opamp_miller.toml")).unwrap()
}

fn refused(text: &str, key: &str, words: &str) {
    let err = OpampSpec::parse(Path::new("opamp.toml"), text).unwrap_err();
    println!("  refused: {err}");
    assert_eq!(err.key.as_deref(), Some(key), "{err}");
    assert!(err.line.is_some(), "no line in {err}");
    assert!(err.to_string().contains("opamp.toml") && err.to_string().contains(words), "{err}");
}

#[test]
fn quantities_read_in_their_units() {
    println!("units: 0.25 uA, 3.0 V, 1 pF, 60 deg, 75 dB and -40 degC read as SI values");
    assert!((quantity("0.25 uA", Kind::Current).unwrap() - 0.25e-6).abs() < 1e-18);
    assert_eq!(quantity("3.0 V", Kind::Voltage).unwrap(), 3.0);
    assert!((quantity("650 mV", Kind::Voltage).unwrap() - 0.65).abs() < 1e-12);
    assert!((quantity("1 pF", Kind::Capacitance).unwrap() - 1e-12).abs() < 1e-24);
    assert_eq!(quantity("60 deg", Kind::Angle).unwrap(), 60.0);
    assert_eq!(quantity("75 dB", Kind::Gain).unwrap(), 75.0);
    assert_eq!(quantity("-40 degC", Kind::Temperature).unwrap(), -40.0);
}

#[test]
fn quantities_without_or_with_a_wrong_unit_fail() {
    println!("units: a bare number, a current for a voltage and a garbled number are refused");
    assert!(quantity("3.0", Kind::Voltage).unwrap_err().contains("no unit"));
    assert!(quantity("3.0 uA", Kind::Voltage).unwrap_err().contains("not a unit"));
    assert!(quantity("3.0.1 V", Kind::Voltage).unwrap_err().contains("not a number"));
}

#[test]
fn the_spec_reads() {
    println!("spec: the op-amp spec reads with its corners and grid");
    let spec = OpampSpec::parse(Path::new("opamp.toml"), &spec_text()).unwrap();
    assert_eq!(spec.corners.len(), 3);
    assert_eq!(spec.corners[1].name, "ss_cold");
    assert!((spec.tail - 0.25e-6).abs() < 1e-18);
    assert_eq!(spec.processes.len(), 5);
}

#[test]
fn missing_key_fails() {
    println!("spec: a missing supply minimum is refused with its key");
    let text = spec_text().replace("min = \"3.0 V\"\n", "");
    let err = OpampSpec::parse(Path::new("opamp.toml"), &text).unwrap_err();
    println!("  refused: {err}");
    assert_eq!(err.key.as_deref(), Some("supply.min"));
}

#[test]
fn value_without_a_unit_fails() {
    println!("spec: a supply written as a bare number is refused with its key and line");
    refused(&spec_text().replace("min = \"3.0 V\"", "min = 3.0"), "supply.min", "has no unit");
}

#[test]
fn value_in_a_wrong_unit_fails() {
    println!("spec: a tail current written in volts is refused with its key and line");
    refused(&spec_text().replace("tail = \"0.25 uA\"", "tail = \"0.25 V\""), "bias.tail", "not a unit");
}

#[test]
fn unknown_key_fails() {
    println!("spec: a misspelt key is refused, never ignored");
    refused(&spec_text().replace("load = \"1 pF\"", "load = \"1 pF\"\nlaod = \"2 pF\""), "output.laod", "not known");
}

#[test]
fn misspelt_key_is_unknown_not_missing() {
    println!("spec: phase_margn in place of phase_margin is named as unknown, as is a misspelt key of a corner and a stray table");
    refused(&spec_text().replace("phase_margin = ", "phase_margn = "), "loop.phase_margn", "not known");
    refused(&spec_text().replacen("input_cm = ", "input_mc = ", 1), "corner.input_mc", "not known");
    refused(&format!("{}\n[extra]\nvalue = 1\n", spec_text()), "extra.value", "not known");
}

#[test]
fn gate_area_limit_reads_and_must_be_positive() {
    println!("spec: sizing.gate_area_max reads in um2, and a zero or a missing one is refused");
    let spec = OpampSpec::parse(Path::new("opamp.toml"), &spec_text()).unwrap();
    assert_eq!(spec.gate_area_max, 600.0);
    refused(&spec_text().replace("gate_area_max = \"600 um2\"", "gate_area_max = \"0 um2\""), "sizing.gate_area_max", "");
    let err = OpampSpec::parse(Path::new("opamp.toml"), &spec_text().replace("gate_area_max = \"600 um2\"\n", "")).unwrap_err();
    assert_eq!(err.key.as_deref(), Some("sizing.gate_area_max"), "{err}");
}

#[test]
fn current_tolerance_edges() {
    println!("tolerance: 4.999 % over or under passes, 5.001 % over or under fails, exactly 5 % passes");
    let asked = 2.5e-7;
    assert!(within_tolerance(asked, asked * 1.04999));
    assert!(!within_tolerance(asked, asked * 1.05001));
    assert!(within_tolerance(asked, asked * 0.95001));
    assert!(!within_tolerance(asked, asked * 0.94999));
    assert!(within_tolerance(1.0, 1.05) && within_tolerance(1.0, 0.95));

    // The first case: 1.022 uA for 2 uA is -48.9 %; a factor of 2 either way fails
    assert!(!within_tolerance(2e-6, 1.022e-6));
    assert!(!within_tolerance(1e-6, 2e-6) && !within_tolerance(2e-6, 1e-6));
    assert!(!within_tolerance(0.0, 0.0) && !within_tolerance(1e-6, f64::NAN));
}

fn current(device: &'static str, asked: f64, reached: f64) -> Reached {
    Reached { key: "bias.tail", device, how: "", asked, reached }
}

#[test]
fn furthest_current_in_either_order() {
    println!("furthest: -8 % outranks +3 % in either order, and the first of equals is kept");
    let (low, high) = (current("M5", 1.0, 0.92), current("M7", 2.0, 2.06));
    assert_eq!(furthest(&[low.clone(), high.clone()]).unwrap().device, "M5");
    assert_eq!(furthest(&[high.clone(), low.clone()]).unwrap().device, "M5");
    let (one, two) = (current("M5", 1.0, 1.25), current("M7", 1.0, 0.75));
    assert_eq!(furthest(&[one.clone(), two.clone()]).unwrap().device, "M5");
    assert_eq!(furthest(&[two, one]).unwrap().device, "M7");
    assert!(furthest(&[]).is_none());
}

#[test]
fn closest_miss_in_either_order() {
    println!("keep_closer: a miss of +6 % replaces one of -9 %, and one of -9 % does not replace one of +6 %");
    let (near, far) = (current("M7", 1.0, 1.06), current("M5", 1.0, 0.91));
    let mut closest = None;
    keep_closer(&mut closest, far.clone());
    keep_closer(&mut closest, near.clone());
    assert_eq!(closest.as_ref().unwrap().device, "M7");
    let mut closest = None;
    keep_closer(&mut closest, near);
    keep_closer(&mut closest, far);
    assert_eq!(closest.unwrap().device, "M7");
}

#[test]
fn finger_counts_by_ratio() {
    println!("counts: nearest 4 by ratio first (5 before 3), the smaller on a tie (2 before 8), even counts only where the step is 2");
    assert_eq!(nearest_counts(4, 8, 1), [4, 5, 3, 6, 7, 2, 8, 1]);
    assert_eq!(nearest_counts(4, 10, 2), [4, 6, 2, 8, 10]);
    assert_eq!(nearest_counts(0, 3, 1), [1, 2, 3]);
    assert!(nearest_counts(4, 1, 2).is_empty());
    assert_eq!(fingers_for(2.0e-6, 0.52e-6), 4);
    assert_eq!(fingers_for(2.0e-6, 0.57e-6), 4);
    assert_eq!(fingers_for(1.5e-6, 0.6e-6), 3);
    assert_eq!(fingers_for(0.1e-6, 1e-6), 1);
}

#[test]
fn one_phase_margin_column_where_the_betas_agree() {
    println!("betas: beta 1.0 to 1.0 gives one value, 0.27 to 0.6 gives both");
    let spec = OpampSpec::parse(Path::new("opamp.toml"), &spec_text()).unwrap();
    assert_eq!(betas(&spec), [0.27, 0.6]);
    let text = spec_text().replace("beta_min = 0.27", "beta_min = 1.0").replace("beta_max = 0.6", "beta_max = 1.0");
    let spec = OpampSpec::parse(Path::new("opamp.toml"), &text).unwrap();
    assert_eq!(betas(&spec), [1.0]);
}

#[test]
fn impossible_ranges_fail() {
    println!("spec: a beta above 1 and an output range above the supply are refused");
    refused(&spec_text().replace("beta_max = 0.6", "beta_max = 1.6"), "loop.beta_max", "passive");
    refused(&spec_text().replace("max = \"2.6 V\"", "max = \"3.2 V\""), "output.max", "below the lowest supply");
}

// Rz array

#[test]
fn rz_segments_stay_within_the_longest() {
    println!("rz: 114.33 um takes 6 segments of 19.055 um; 20 um takes one, 20.005 um two on the 5 nm grid");
    assert_eq!(RZ_SEGMENT_MAX_UM, 20.0);
    assert_eq!(rz_segments(114.33, 20.0, 5), (6, 19.055));
    assert_eq!(rz_segments(20.0, 20.0, 5), (1, 20.0));
    for length in [20.005, 20.01, 39.995, 40.005, 100.001] {
        let (count, segment) = rz_segments(length, 20.0, 5);
        let total = count as f64 * segment;
        println!("  {length} um: {count} x {segment} um = {total:.3} um");
        assert!(segment <= 20.0, "{length}: {segment}");
        assert_eq!(count, (length / 20.0_f64).ceil() as usize, "{length}");
        assert!(((segment * 1000.0).round() as i64) % 5 == 0, "{length}: {segment}");
        assert!((total - length).abs() <= 1e-3 * length, "{length}: {total}");
    }
}

#[test]
fn rz_array_adds_up_to_rz() {
    println!("rz: the array's segments from out to mid add up to Rz within 0.1 %, one dummy at each end, ptap ring on vss");
    let spec = OpampSpec::parse(Path::new("designs/sensor_core/opamp_miller.toml"), &spec_text()).unwrap();
    let tech = Tech::for_kit(&root(), "sky130").unwrap();
    let ohm_per_um = tech.value("res_high_po_0p35.ohm_per_um").unwrap();

    // The design's Rz, then one just short of and one just past a single segment's 20 um
    for rz in [113_747.0, 19_898.0, 19_908.0] {
        let parts = passives(&tech, 1e-12, rz).unwrap();
        let (name, text) = rz_array_spec(&spec, &parts);
        assert_eq!(name, "opamp_miller_rz.toml");
        let value: toml::Value = toml::from_str(&text).unwrap_or_else(|err| panic!("{err}\n{text}"));
        let group = &value["groups"]["RZ"];
        let units = group["units"].as_integer().unwrap() as usize;
        let segment = value["l_um"].as_float().or(value["l_um"].as_integer().map(|whole| whole as f64)).unwrap();
        let total = units as f64 * segment * ohm_per_um;
        println!("  Rz {rz} Ohm: {units} x {segment} um, {total:.1} Ohm ({:+.4} %)", 100.0 * (total / rz - 1.0));
        assert!((total / rz - 1.0).abs() <= 1e-3, "{rz}: {total}");
        assert!(segment <= RZ_SEGMENT_MAX_UM);
        assert_eq!((group["from"].as_str(), group["to"].as_str()), (Some("out"), Some("mid")));
        let row = value["pattern"]["rows"][0].as_str().unwrap().to_string();
        assert_eq!(row, format!("D {} D", vec!["RZ"; units].join(" ")));
        assert_eq!(value["dummies"]["rings"].as_integer(), Some(0));
        assert_eq!((value["guard_ring"]["kind"].as_str(), value["guard_ring"]["port"].as_str()), (Some("ptap"), Some("vss")));
    }
    assert_eq!(passives(&tech, 1e-12, 19_898.0).unwrap().rz_segments, 1);
    assert_eq!(passives(&tech, 1e-12, 19_908.0).unwrap().rz_segments, 2);
}

#[test]
fn unity_predictions_read_back_and_stay_optional() {
    println!("predictions: the unity-gain table reads back as written, and predictions without one still load");
    use super::predict::{Predictions, Unity, UnityCorner};
    let mut predictions = Predictions::load(&nil_drift_base::testing::case("sizer_check_standin.toml")).unwrap();
    assert!(predictions.unity.is_none());
    let corner = UnityCorner { name: "tt".into(), cm_v: 0.65, out_v: 0.65, gm1_us: 2.5, gain_db: 85.0, gbw_hz: 7e5, pm_deg: 50.0 };
    predictions.unity = Some(Unity { beta: 1.0, load_pf: 1.0, cc_pf: 0.465, corner: vec![corner] });
    let text = predictions.to_text().unwrap();
    assert!(text.contains("[[unity.corner]]"), "{text}");
    let again: Predictions = toml::from_str(&text).unwrap();
    assert_eq!(again, predictions);
}

// Load array's tracks and rows

fn load_device(name: &'static str, fingers: usize) -> super::design::Device {
    super::design::Device { name, model: "sky130_fd_pr__nfet_g5v0d10v5", role: "", l_um: 1.0, finger_um: 5.0, fingers, gm_id: 17.5, current: 1e-7 }
}

#[test]
fn load_tracks_keep_x_between_out_and_the_body() {
    println!("tracks: the load's order is out, x, vss, x1; the pair and the sources, lacking x or out, keep the compiler's");
    let (m3, m4, m6) = (load_device("M3", 4), load_device("M4", 4), load_device("M6", 15));
    assert_eq!(super::shielded_tracks(&[&m3, &m4, &m6]), Some(vec!["out", "x", "vss", "x1"]));
    let (m1, m2) = (load_device("M1", 2), load_device("M2", 2));
    assert_eq!(super::shielded_tracks(&[&m1, &m2]), None);
    let (m5, m7) = (load_device("M5", 1), load_device("M7", 2));
    assert_eq!(super::shielded_tracks(&[&m5, &m7]), None);
}

/// Column centroid of a group over both rows, in places.
fn column_centroid(rows: &[&Vec<&str>], name: &str) -> f64 {
    let places: Vec<usize> = rows.iter().flat_map(|row| row.iter().enumerate().filter(|(_, token)| **token == name).map(|(index, _)| index)).collect();
    places.iter().sum::<usize>() as f64 / places.len() as f64
}

#[test]
fn mirror_sits_at_the_spine_with_one_centroid() {
    println!("rows: M3 and M4 take the first places of both rows, exchanged in the second, with one centroid; M6 fills the rest");
    for (mirror, second) in [(4, 15), (2, 7), (6, 16)] {
        let (m3, m4, m6) = (load_device("M3", mirror), load_device("M4", mirror), load_device("M6", second));
        let (first, other) = super::mirror_at_spine(&[&m3, &m4, &m6]);
        println!("  {mirror} + {mirror} + {second}: {} / {}", first.join(" "), other.join(" "));
        let rows = [&first, &other];
        assert!(first[..mirror].iter().chain(other[..mirror].iter()).all(|token| *token == "M3" || *token == "M4"));
        assert_eq!(column_centroid(&rows, "M3"), column_centroid(&rows, "M4"));
        let count = |name: &str| rows.iter().map(|row| row.iter().filter(|token| **token == name).count()).sum::<usize>();
        assert_eq!((count("M3"), count("M4")), (mirror, mirror));
        assert_eq!(count("M6"), second + second % 2, "one place a row for M6, the surplus one a dummy later");
    }
}
