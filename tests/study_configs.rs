// Study configurations against the locked specification

use std::path::PathBuf;

const LOCKED: &str = "signoff/sensor_core.limits.toml";
const DISTURBANCE: &str = "signoff/disturbance.toml";
const CROSSINGS: &str = "signoff/crossings.toml";
const EVENTS: [&str; 3] = ["step", "dip", "brownout"];
const KINDS: [&str; 3] = ["time", "level", "swing"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &str) -> String {
    std::fs::read_to_string(root().join(path)).unwrap_or_else(|error| panic!("cannot read {path}: {error}"))
}

fn parse(name: &str, text: &str) -> Result<toml::Table, String> {
    text.parse::<toml::Table>().map_err(|error| format!("{name}: {error}"))
}

fn entries<'a>(table: &'a toml::Table, key: &str) -> Vec<&'a toml::Table> {
    table.get(key).and_then(|value| value.as_array()).map(|array| array.iter().filter_map(|item| item.as_table()).collect()).unwrap_or_default()
}

fn number(row: &toml::Table, key: &str) -> Option<f64> {
    row.get(key).and_then(|value| value.as_float().or_else(|| value.as_integer().map(|integer| integer as f64)))
}

/// The bounds of the row `name`, as (min, max).
fn bounds(table: &toml::Table, file: &str, name: &str) -> Result<(Option<f64>, Option<f64>), String> {
    let rows: Vec<&toml::Table> = entries(table, "spec").into_iter().filter(|row| row.get("name").and_then(|value| value.as_str()) == Some(name)).collect();
    match rows.as_slice() {
        [row] => {
            let found = (number(row, "min"), number(row, "max"));
            if found == (None, None) {
                return Err(format!("{file}: row {name} has no bound"));
            }
            Ok(found)
        }
        [] => Err(format!("{file}: no row {name}")),
        _ => Err(format!("{file}: row {name} is written {} times", rows.len())),
    }
}

/// Each event's three rows carry exactly the bounds of the locked zero-current rows, and none is
/// a stretch row.
fn event_rows_match(study: &str, locked: &str) -> Result<(), String> {
    let study_table = parse("study", study)?;
    let locked_table = parse("locked", locked)?;
    for kind in KINDS {
        let wanted = bounds(&locked_table, "locked", &format!("startup_zero_{kind}"))?;
        for event in EVENTS {
            let name = format!("{event}_zero_{kind}");
            let found = bounds(&study_table, "study", &name)?;
            println!("  {name}: {found:?}, locked {wanted:?}");
            if found != wanted {
                return Err(format!("study: row {name} has bounds {found:?}, the locked startup_zero_{kind} has {wanted:?}"));
            }
            let stretch = entries(&study_table, "spec")
                .into_iter()
                .any(|row| row.get("name").and_then(|value| value.as_str()) == Some(name.as_str()) && row.get("stretch").and_then(|value| value.as_bool()) == Some(true));
            if stretch {
                return Err(format!("study: row {name} is a stretch row"));
            }
        }
    }
    Ok(())
}

/// A study includes the locked limits, and each corner of its own lies within the supply and
/// temperature span of the locked corners.
fn corners_within(study: &str, locked: &str) -> Result<usize, String> {
    let study_table = parse("study", study)?;
    let locked_table = parse("locked", locked)?;
    if study_table.get("include").and_then(|value| value.as_str()) != Some(LOCKED) {
        return Err(format!("study: does not include {LOCKED}"));
    }
    let span = |key: &str| -> Result<(f64, f64), String> {
        let values: Vec<f64> = entries(&locked_table, "corner").into_iter().map(|corner| number(corner, key).ok_or(format!("locked: a corner has no {key}"))).collect::<Result<_, _>>()?;
        if values.is_empty() {
            return Err("locked: no corner".to_string());
        }
        Ok((values.iter().cloned().fold(f64::MAX, f64::min), values.iter().cloned().fold(f64::MIN, f64::max)))
    };
    let (vdd_low, vdd_high) = span("vdd")?;
    let (temp_low, temp_high) = span("temp")?;
    let corners = entries(&study_table, "corner");
    for corner in &corners {
        let name = corner.get("name").and_then(|value| value.as_str()).unwrap_or("a corner without a name");
        let vdd = number(corner, "vdd").ok_or(format!("study: {name} has no vdd"))?;
        let temp = number(corner, "temp").ok_or(format!("study: {name} has no temp"))?;
        if vdd < vdd_low || vdd > vdd_high {
            return Err(format!("study: {name} at {vdd} V lies outside {vdd_low} to {vdd_high} V"));
        }
        if temp < temp_low || temp > temp_high {
            return Err(format!("study: {name} at {temp} degC lies outside {temp_low} to {temp_high} degC"));
        }
    }
    Ok(corners.len())
}

// The committed configurations

#[test]
fn disturbance_rows_carry_the_locked_bounds() {
    println!("study: the disturbance rows against the locked zero-current rows");
    event_rows_match(&read(DISTURBANCE), &read(LOCKED)).unwrap();
}

#[test]
fn crossing_corners_lie_within_the_locked_span() {
    println!("study: the crossing corners against the supply and temperature of the locked corners");
    let count = corners_within(&read(CROSSINGS), &read(LOCKED)).unwrap();
    println!("  {count} corners");
    assert_eq!(count, 18);
}

// Cases just past each bound, and broken inputs

fn edited(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "'{from}' not found");
    text.replacen(from, to, 1)
}

#[test]
fn a_loosened_or_tightened_event_row_fails() {
    println!("study: an event row 0.001 past each locked bound, either way, fails");
    let study = read(DISTURBANCE);
    let locked = read(LOCKED);
    let row = "name = \"dip_zero_time\"\nfigure = \"disturbance.dip_settle_us\"\n";
    for (from, to) in [("max = 200\n", "max = 200.001\n"), ("max = 200\n", "max = 199.999\n")] {
        let case = edited(&study, &format!("{row}{from}"), &format!("{row}{to}"));
        let result = event_rows_match(&case, &locked);
        println!("  {}: {result:?}", to.trim());
        assert!(result.is_err_and(|error| error.contains("dip_zero_time")));
    }
    let row = "name = \"brownout_zero_level\"\nfigure = \"disturbance.brownout_level_ratio\"\n";
    for (from, to) in [("min = 0.5\n", "min = 0.499\n"), ("min = 0.5\n", "min = 0.501\n")] {
        let case = edited(&study, &format!("{row}{from}"), &format!("{row}{to}"));
        let result = event_rows_match(&case, &locked);
        println!("  {}: {result:?}", to.trim());
        assert!(result.is_err_and(|error| error.contains("brownout_zero_level")));
    }
}

#[test]
fn a_missing_stretch_or_repeated_event_row_fails() {
    println!("study: a missing row, a stretch row and a row written twice fail");
    let study = read(DISTURBANCE);
    let locked = read(LOCKED);
    let missing = edited(&study, "name = \"step_zero_swing\"", "name = \"step_zero_ripple\"");
    assert!(event_rows_match(&missing, &locked).is_err_and(|error| error.contains("no row step_zero_swing")));
    let stretch = edited(&study, "name = \"step_zero_swing\"\n", "name = \"step_zero_swing\"\nstretch = true\n");
    assert!(event_rows_match(&stretch, &locked).is_err_and(|error| error.contains("stretch")));
    let twice = edited(&study, "name = \"dip_zero_swing\"", "name = \"step_zero_swing\"");
    assert!(event_rows_match(&twice, &locked).is_err_and(|error| error.contains("written 2 times")));
    let locked_missing = edited(&locked, "name = \"startup_zero_level\"", "name = \"startup_zero_floor\"");
    assert!(event_rows_match(&study, &locked_missing).is_err_and(|error| error.contains("locked: no row startup_zero_level")));
}

#[test]
fn a_garbled_configuration_fails() {
    println!("study: a configuration that does not parse fails");
    let study = read(DISTURBANCE);
    let locked = read(LOCKED);
    let garbled = edited(&study, "max = 200\n", "max = = 200\n");
    assert!(event_rows_match(&garbled, &locked).is_err_and(|error| error.starts_with("study:")));
    assert!(corners_within("[[corner]\n", &locked).is_err());
    assert!(event_rows_match("", &locked).is_err());
}

#[test]
fn a_crossing_just_outside_the_span_fails() {
    println!("study: a crossing at 3.61 V, 2.99 V, 125.1 degC or -40.1 degC fails, and one without the locked include fails");
    let study = read(CROSSINGS);
    let locked = read(LOCKED);
    let corner = "name = \"ss_cold_3v6\"\nprocess = \"ss\"\n";
    for (from, to) in [("vdd = 3.6\ntemp = -40\n", "vdd = 3.61\ntemp = -40\n"), ("vdd = 3.6\ntemp = -40\n", "vdd = 2.99\ntemp = -40\n"), ("vdd = 3.6\ntemp = -40\n", "vdd = 3.6\ntemp = -40.1\n"), ("vdd = 3.6\ntemp = -40\n", "vdd = 3.6\ntemp = 125.1\n")] {
        let case = edited(&study, &format!("{corner}{from}"), &format!("{corner}{to}"));
        let result = corners_within(&case, &locked);
        println!("  {}: {result:?}", to.replace('\n', " "));
        assert!(result.is_err_and(|error| error.contains("ss_cold_3v6")));
    }
    let without = edited(&study, "include = \"signoff/sensor_core.limits.toml\"\n", "");
    assert!(corners_within(&without, &locked).is_err_and(|error| error.contains("does not include")));
}
