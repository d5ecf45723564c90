// Study configurations against the locked specification

use std::collections::BTreeSet;
use std::path::PathBuf;
use std::process::Command;

const LOCKED: &str = "signoff/sensor_core.limits.toml";
const DISTURBANCE: &str = "signoff/disturbance.toml";
const CROSSINGS: &str = "signoff/crossings.toml";
const GRID: &str = "signoff/startup_grid.toml";
const GRID_GENERATOR: &str = "signoff/make_startup_grid.py";
const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const PASSIVES: [&str; 2] = ["low", "high"];
const TEMPERATURES: [i64; 3] = [0, 27, 85];
const SUPPLIES: [(f64, &str); 2] = [(3.0, "3v0"), (3.6, "3v6")];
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
    if !included(&study_table, &mut Vec::new())?.iter().any(|file| file == LOCKED) {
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

/// Every file that the configuration includes, directly or through another included file, once.
fn included(table: &toml::Table, above: &mut Vec<String>) -> Result<Vec<String>, String> {
    let names: Vec<String> = match table.get("include") {
        None => Vec::new(),
        Some(toml::Value::String(name)) => vec![name.clone()],
        Some(toml::Value::Array(names)) => names.iter().map(|name| name.as_str().map(str::to_string).ok_or("study: an include is not a path".to_string())).collect::<Result<_, _>>()?,
        Some(_) => return Err("study: include is neither a path nor a list of paths".to_string()),
    };
    let mut files: Vec<String> = Vec::new();
    for name in names {
        if above.contains(&name) {
            return Err(format!("study: {name} includes itself"));
        }
        let text = std::fs::read_to_string(root().join(&name)).map_err(|error| format!("study: cannot read {name}: {error}"))?;
        let inner = parse(&name, &text)?;
        above.push(name.clone());
        let deeper = included(&inner, above)?;
        above.pop();
        for file in std::iter::once(name).chain(deeper) {
            if !files.contains(&file) {
                files.push(file);
            }
        }
    }
    Ok(files)
}

/// The corners' names of every file that the configuration includes.
fn included_corners(table: &toml::Table) -> Result<Vec<String>, String> {
    let mut names = Vec::new();
    for file in included(table, &mut Vec::new())? {
        let inner = parse(&file, &read(&file))?;
        for corner in entries(&inner, "corner") {
            names.push(corner.get("name").and_then(|value| value.as_str()).ok_or(format!("{file}: a corner has no name"))?.to_string());
        }
    }
    Ok(names)
}

/// The study's own corners are the grid of process, resistors and capacitors together,
/// temperature and supply, each point once and named after all four, and no name repeats an
/// included corner's.
fn grid_complete(study: &str) -> Result<usize, String> {
    let study_table = parse("study", study)?;
    let taken = included_corners(&study_table)?;
    let mut wanted: BTreeSet<String> = BTreeSet::new();
    for process in PROCESSES {
        for passives in PASSIVES {
            for temp in TEMPERATURES {
                for (_, volts) in SUPPLIES {
                    wanted.insert(format!("{process}_rc_{passives}_{temp}_{volts}"));
                }
            }
        }
    }
    let mut found: BTreeSet<String> = BTreeSet::new();
    let corners = entries(&study_table, "corner");
    for corner in &corners {
        let name = corner.get("name").and_then(|value| value.as_str()).ok_or("study: a corner has no name".to_string())?;
        if taken.iter().any(|other| other == name) {
            return Err(format!("study: {name} is also an included corner's name"));
        }
        let text = |key: &str| corner.get(key).and_then(|value| value.as_str()).ok_or(format!("study: {name} has no {key}"));
        let (process, res, cap) = (text("process")?, text("res")?, text("cap")?);
        if res != cap {
            return Err(format!("study: {name} has res {res} and cap {cap}, which must move together"));
        }
        let vdd = number(corner, "vdd").ok_or(format!("study: {name} has no vdd"))?;
        let temp = number(corner, "temp").ok_or(format!("study: {name} has no temp"))?;
        let volts = SUPPLIES.iter().find(|(value, _)| (value - vdd).abs() < 1e-9).map(|(_, volts)| *volts).ok_or(format!("study: {name} at {vdd} V is no supply of the grid"))?;
        let degrees = TEMPERATURES.iter().find(|value| (**value as f64 - temp).abs() < 1e-9).ok_or(format!("study: {name} at {temp} degC is no temperature of the grid"))?;
        let point = format!("{process}_rc_{res}_{degrees}_{volts}");
        if !wanted.contains(&point) {
            return Err(format!("study: {name} is no point of the grid"));
        }
        if name != point {
            return Err(format!("study: {name} should be named {point}"));
        }
        if !found.insert(point) {
            return Err(format!("study: {name} is written twice"));
        }
    }
    let missing: Vec<&String> = wanted.difference(&found).collect();
    if !missing.is_empty() {
        return Err(format!("study: the grid lacks {}", missing.iter().map(|name| name.as_str()).collect::<Vec<_>>().join(", ")));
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

#[test]
fn grid_holds_every_point_once_within_the_locked_span() {
    println!("study: the start-up grid against its 60 points and the supply and temperature of the locked corners");
    let study = read(GRID);
    let locked = read(LOCKED);
    let count = grid_complete(&study).unwrap();
    println!("  {count} grid points");
    assert_eq!(count, 60);
    assert_eq!(corners_within(&study, &locked).unwrap(), 60);
}

#[test]
fn grid_takes_the_crossings_and_locked_corners_from_their_files() {
    println!("study: the start-up grid includes the crossings, which include the locked limits");
    let table = parse("study", &read(GRID)).unwrap();
    let files = included(&table, &mut Vec::new()).unwrap();
    println!("  includes {files:?}");
    assert_eq!(files, vec![CROSSINGS.to_string(), LOCKED.to_string()]);
    let corners = included_corners(&table).unwrap();
    println!("  {} included corners", corners.len());
    assert_eq!(corners.len(), 21);
}

#[test]
fn grid_is_its_generator_output() {
    println!("study: {GRID} equals a fresh run of {GRID_GENERATOR}");
    let out = std::env::temp_dir().join(format!("nil_drift_startup_grid_{}.toml", std::process::id()));
    let status = Command::new("python3").arg(GRID_GENERATOR).arg("--out").arg(&out).current_dir(root()).status().unwrap();
    assert!(status.success());
    let fresh = std::fs::read_to_string(&out).unwrap();
    let _ = std::fs::remove_file(&out);
    assert!(fresh == read(GRID), "{GRID} differs from a fresh run of {GRID_GENERATOR}");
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

const GRID_CORNER: &str = "[[corner]]\nname = \"sf_rc_high_85_3v0\"\nprocess = \"sf\"\nvdd = 3.0\ntemp = 85\nres = \"high\"\ncap = \"high\"\n\n";

#[test]
fn a_grid_point_removed_or_repeated_fails() {
    println!("study: the grid without sf_rc_high_85_3v0, or with it twice, fails");
    let study = read(GRID);
    let removed = edited(&study, GRID_CORNER, "");
    let result = grid_complete(&removed);
    println!("  removed: {result:?}");
    assert!(result.is_err_and(|error| error.contains("lacks sf_rc_high_85_3v0")));
    let repeated = edited(&study, GRID_CORNER, &format!("{GRID_CORNER}{GRID_CORNER}"));
    let result = grid_complete(&repeated);
    println!("  repeated: {result:?}");
    assert!(result.is_err_and(|error| error.contains("sf_rc_high_85_3v0 is written twice")));
}

#[test]
fn a_grid_point_misnamed_or_apart_fails() {
    println!("study: a grid point named as a crossing, named wrongly, off the grid or with res and cap apart fails");
    let study = read(GRID);
    let cases = [
        ("name = \"sf_rc_high_85_3v0\"", "name = \"sf_high_85_3v0\"", "should be named sf_rc_high_85_3v0"),
        ("name = \"sf_rc_high_85_3v0\"", "name = \"sf_rc_high_85_3v6\"", "should be named sf_rc_high_85_3v0"),
        ("vdd = 3.0\ntemp = 85\nres = \"high\"\ncap = \"high\"", "vdd = 3.3\ntemp = 85\nres = \"high\"\ncap = \"high\"", "no supply of the grid"),
        ("res = \"high\"\ncap = \"high\"\n\n[[corner]]\nname = \"sf_rc_high_85_3v6\"", "res = \"high\"\ncap = \"low\"\n\n[[corner]]\nname = \"sf_rc_high_85_3v6\"", "must move together"),
    ];
    for (from, to, words) in cases {
        let result = grid_complete(&edited(&study, from, to));
        println!("  {}: {result:?}", to.replace('\n', " "));
        assert!(result.is_err_and(|error| error.contains(words)));
    }
    let crossing = "[[corner]]\nname = \"sf_hot_3v0\"\nprocess = \"sf\"\nvdd = 3.0\ntemp = 125\n\n";
    let result = grid_complete(&format!("{study}\n{crossing}"));
    println!("  a crossing typed out again: {result:?}");
    assert!(result.is_err_and(|error| error.contains("sf_hot_3v0 is also an included corner's name")));
    let without = edited(&study, "include = \"signoff/crossings.toml\"\n", "");
    assert!(corners_within(&without, &read(LOCKED)).is_err_and(|error| error.contains("does not include")));
}

#[test]
fn a_grid_temperature_just_outside_the_span_fails() {
    println!("study: a grid point at 125.1 degC or -40.1 degC fails");
    let study = read(GRID);
    let locked = read(LOCKED);
    for to in ["temp = 125.1\n", "temp = -40.1\n"] {
        let case = edited(&study, GRID_CORNER, &GRID_CORNER.replace("temp = 85\n", to));
        let result = corners_within(&case, &locked);
        println!("  {}: {result:?}", to.trim());
        assert!(result.is_err_and(|error| error.contains("sf_rc_high_85_3v0") && error.contains("lies outside")));
        assert!(grid_complete(&case).is_err_and(|error| error.contains("no temperature of the grid")));
    }
}
