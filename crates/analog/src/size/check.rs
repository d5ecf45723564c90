// Sizer check against ngspice

use std::collections::{BTreeMap, BTreeSet};
use std::ffi::OsStr;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use super::design::CURRENT_TOLERANCE;
use super::predict::{Asked, CornerPrediction, DeviceSize, Predictions, Reference};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::cli::parse_arguments;
use nil_drift_base::own_check::{
    self, absolute, cell, percent_cell, reports_failure, same, scientific, settle_report, shown,
    verdict, Folder, DECK, LOG, SIMULATOR,
};

const USAGE: &str = "usage: nil-drift check-sizer [PREDICTIONS] [--runs DIR] [--report FILE] [--commit HASH]";

const PREDICTIONS: &str = "build/size/opamp_miller.predictions.toml";
const RUNS: &str = "build/runs/sizer_check";
const LIBRARY: &str = "sky130A/libs.tech/combined/sky130.lib.spice";
const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const PORTS: [&str; 7] = ["inp", "inn", "out", "bias_p", "bias_n", "vdd", "vss"];
const INSTANCE: &str = "Xamp";

/// A simulated figure against the sizer's prediction.
const LIMIT: f64 = 0.25;

// Widen a limit by the rounding of binary fractions, so that 125 against a
// prediction of 100 counts as exactly 25 % and passes.
const ROUNDING: f64 = 1e-12;

// Decimals of the printed numbers and errors
const DECIMALS: usize = 4;
const PERCENT_DECIMALS: usize = 2;

// AC sweep
const POINTS_PER_DECADE: usize = 20;
const START_HZ: f64 = 1e-3;
const STOP_HZ: f64 = 1e9;
const DECADES: usize = 12;
const AC_POINTS: usize = DECADES * POINTS_PER_DECADE + 1;

// The magnitude may move by at most 1 % over the first decade of the sweep, so
// that the lowest point can be taken as the DC gain.
const FLATNESS: f64 = 0.01;

// DC loop elements, large enough that the loop is open at 1 mHz
const LOOP_HENRY: f64 = 1e12;
const LOOP_FARAD: f64 = 1e12;

/// One figure of one corner. A value is None where it could not be had. `predicted` holds the sizer's
/// prediction, or for a line of the spec file, whose figure starts with its key, the value the file asks.
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub corner: String,
    pub figure: String,
    pub unit: String,
    pub predicted: Option<f64>,
    pub simulated: Option<f64>,
    /// Largest error magnitude that passes, as a fraction.
    pub limit: f64,
}

impl Line {
    /// Error of the simulated value relative to the magnitude of the prediction.
    pub fn error(&self) -> Option<f64> {
        let (predicted, simulated) = (self.predicted?, self.simulated?);
        if !(predicted.is_finite() && simulated.is_finite() && predicted != 0.0) {
            return None;
        }
        Some((simulated - predicted) / predicted.abs())
    }

    pub fn pass(&self) -> bool {
        match (self.predicted, self.simulated) {
            (Some(predicted), Some(simulated)) => within(predicted, simulated, self.limit),
            _ => false,
        }
    }

    fn name(&self) -> String {
        format!("{} {}", self.corner, self.figure)
    }

    /// Error as a share of the limit, by which the worst line is chosen.
    fn share(&self) -> Option<f64> {
        self.error().map(|error| error / self.limit)
    }
}

#[derive(Debug)]
pub struct Judgement {
    pub lines: Vec<Line>,
    pub causes: Vec<String>,
    pub worst: Option<usize>,
    pub pass: bool,
}

/// The .ac figures of one corner; gain and gbw are compared, the rest is shown.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct AcFigures {
    pub gain: Option<f64>,
    pub f3db: Option<f64>,
    pub gbw: Option<f64>,
    pub unity_hz: Option<f64>,
    pub phase_margin: Option<f64>,
}

/// The open-loop response v(out)/v(inp): magnitude in V/V, phase in degrees.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Response {
    pub frequency: Vec<f64>,
    pub magnitude: Vec<f64>,
    pub phase: Vec<f64>,
}

/// The values that a corner's log gives, in the order of `op_vectors`, and its response.
#[derive(Debug, Clone, PartialEq)]
pub struct Output {
    pub values: Vec<f64>,
    pub response: Response,
}

/// What one corner gave: every simulated figure by name, the .ac figures and the DC output.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Simulated {
    pub figures: BTreeMap<String, f64>,
    pub ac: AcFigures,
    pub out_v: Option<f64>,
}

struct Options {
    predictions: PathBuf,
    runs: PathBuf,
    report: Option<PathBuf>,
    commit: Option<String>,
}

// Comparison

/// True where the simulated value lies within `limit` of the expected one, relative to it, the limit included.
pub fn within(predicted: f64, simulated: f64, limit: f64) -> bool {
    predicted.is_finite()
        && simulated.is_finite()
        && predicted != 0.0
        && (simulated - predicted).abs() <= limit * predicted.abs() * (1.0 + ROUNDING)
}

/// Index of the measured line whose error takes the largest share of its limit; the first one on a tie.
pub fn worst(lines: &[Line]) -> Option<usize> {
    own_check::worst(lines, Line::share)
}

/// Judge the lines; `causes` holds what could not be measured or read.
pub fn judge(lines: Vec<Line>, mut causes: Vec<String>) -> Judgement {
    for line in &lines {
        if line.pass() {
            continue;
        }
        match (line.predicted, line.simulated, line.error()) {
            (Some(predicted), Some(simulated), Some(error)) => causes.push(format!(
                "{}: {} {} against simulated {}, {:+.2} % is outside ±{} %",
                line.name(),
                if line.limit == LIMIT { "predicted" } else { "asked" },
                scientific(predicted, DECIMALS),
                scientific(simulated, DECIMALS),
                100.0 * error,
                100.0 * line.limit
            )),
            (Some(0.0), _, _) => {
                causes.push(format!("{}: the prediction is zero, which gives no relative error", line.name()))
            }
            (Some(predicted), _, _) if !predicted.is_finite() => {
                causes.push(format!("{}: the prediction {predicted} is not a finite number", line.name()))
            }
            (Some(_), Some(simulated), None) => {
                causes.push(format!("{}: the simulated value {simulated} is not a finite number", line.name()))
            }
            // Values that are missing already have their cause listed
            _ => {}
        }
    }
    if lines.is_empty() {
        causes.push("no figure was compared".into());
    }
    let worst = worst(&lines);
    let pass = causes.is_empty() && lines.iter().all(Line::pass);
    Judgement { lines, causes, worst, pass }
}

/// The lines of one corner, in the order of its predictions. `simulated` is None where the run failed.
pub fn compare(corner: &CornerPrediction, simulated: Option<&Simulated>) -> Vec<Line> {
    corner
        .figure
        .iter()
        .map(|figure| Line {
            corner: corner.name.clone(),
            figure: figure.name.clone(),
            unit: figure.unit.clone(),
            predicted: Some(figure.value),
            simulated: simulated.and_then(|simulated| simulated.figures.get(&figure.name).copied()),
            limit: LIMIT,
        })
        .collect()
}

/// The lines of the spec file's currents; `simulated` gives a corner's figures by corner name.
pub fn compare_asked(asked: &[Asked], simulated: &dyn Fn(&str) -> Option<Simulated>) -> Vec<Line> {
    asked
        .iter()
        .map(|item| Line {
            corner: item.corner.clone(),
            figure: format!("{} at {}", item.key, item.figure),
            unit: item.unit.clone(),
            predicted: Some(item.value),
            simulated: simulated(&item.corner).and_then(|simulated| simulated.figures.get(&item.figure).copied()),
            limit: CURRENT_TOLERANCE,
        })
        .collect()
}

// Predictions and netlist

/// Every figure that a corner must predict, with its unit.
pub fn expected_figures(devices: &[DeviceSize]) -> Vec<(String, &'static str)> {
    let mut figures: Vec<(String, &'static str)> =
        devices.iter().map(|device| (format!("gm.{}", device.name), "S")).collect();
    figures.extend(devices.iter().map(|device| (format!("current.{}", device.name), "A")));
    figures.push(("gain".into(), "V/V"));
    figures.push(("gbw".into(), "Hz"));
    figures
}

fn positive(value: f64) -> bool {
    value.is_finite() && value > 0.0
}

fn check_reference(key: &str, reference: &Reference, polarity: &str, problems: &mut Vec<String>) {
    if reference.polarity != polarity {
        problems.push(format!("{key}.polarity is '{}', and the testbench needs '{polarity}'", reference.polarity));
    }
    if reference.model.trim().is_empty() {
        problems.push(format!("{key}.model is empty"));
    }
    if reference.fingers == 0 {
        problems.push(format!("{key}.fingers is 0"));
    }
    for (name, value) in [("w_um", reference.w_um), ("l_um", reference.l_um), ("current_ua", reference.current_ua)] {
        if !positive(value) {
            problems.push(format!("{key}.{name} is {value}, and must be a positive number"));
        }
    }
}

/// A corner name becomes a folder name, so it keeps to letters, digits, '_', '-' and '.'.
fn safe_name(name: &str) -> bool {
    !name.is_empty()
        && name != "."
        && name != ".."
        && name.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.'))
}

/// Everything wrong with the predictions that would stop a meaningful run.
pub fn check_predictions(predictions: &Predictions) -> Vec<String> {
    let mut problems = Vec::new();

    // Ports
    let ports: Vec<String> = predictions.ports.iter().map(|port| port.to_lowercase()).collect();
    let listed: BTreeSet<&str> = ports.iter().map(String::as_str).collect();
    if ports.len() != PORTS.len() || PORTS.iter().any(|port| !listed.contains(port)) {
        problems.push(format!(
            "ports are [{}], and the testbench needs each of {} exactly once",
            predictions.ports.join(", "),
            PORTS.join(", ")
        ));
    }
    if predictions.cell.trim().is_empty() {
        problems.push("cell is empty".into());
    }
    if !positive(predictions.load_pf) {
        problems.push(format!("load_pf is {}, and must be a positive number", predictions.load_pf));
    }

    // Reference diodes
    check_reference("reference_p", &predictions.reference_p, "p", &mut problems);
    check_reference("reference_n", &predictions.reference_n, "n", &mut problems);

    // Devices
    let mut names = BTreeSet::new();
    let mut instances = BTreeSet::new();
    if predictions.device.is_empty() {
        problems.push("no device is listed".into());
    }
    for device in &predictions.device {
        if !names.insert(device.name.as_str()) {
            problems.push(format!("device {} is listed twice", device.name));
        }
        if device.polarity != "p" && device.polarity != "n" {
            problems.push(format!("device {}: polarity '{}' is neither 'p' nor 'n'", device.name, device.polarity));
        }
        if device.instances.len() != device.fingers || device.fingers == 0 {
            problems.push(format!(
                "device {}: {} fingers and {} instances",
                device.name,
                device.fingers,
                device.instances.len()
            ));
        }
        for instance in &device.instances {
            if !instances.insert(instance.to_lowercase()) {
                problems.push(format!("device {}: instance {instance} is listed twice", device.name));
            }
        }
    }

    // Corners
    let expected = expected_figures(&predictions.device);
    let mut corners = BTreeSet::new();
    if predictions.corner.is_empty() {
        problems.push("no corner is listed".into());
    }
    for corner in &predictions.corner {
        let name = &corner.name;
        if !safe_name(name) {
            problems.push(format!("corner '{name}' is not usable as a folder name"));
        }
        if !corners.insert(name.as_str()) {
            problems.push(format!("corner {name} is listed twice"));
        }
        if !PROCESSES.contains(&corner.process.as_str()) {
            problems.push(format!(
                "corner {name}: process '{}' is not one of the library's sections {}",
                corner.process,
                PROCESSES.join(", ")
            ));
        }
        if !positive(corner.vdd_v) {
            problems.push(format!("corner {name}: vdd_v is {}, and must be a positive number", corner.vdd_v));
        }
        for (key, value) in [("temp_c", corner.temp_c), ("cm_v", corner.cm_v), ("out_v", corner.out_v)] {
            if !value.is_finite() {
                problems.push(format!("corner {name}: {key} is {value}, and must be a finite number"));
            }
        }

        // Figures
        let mut seen = BTreeSet::new();
        for figure in &corner.figure {
            if !seen.insert(figure.name.as_str()) {
                problems.push(format!("corner {name}: figure {} is listed twice", figure.name));
            }
            match expected.iter().find(|(wanted, _)| *wanted == figure.name) {
                None => problems.push(format!("corner {name}: figure {} is not one the check measures", figure.name)),
                Some((_, unit)) if figure.unit != *unit => problems.push(format!(
                    "corner {name}: figure {} is in '{}', and the check measures it in '{unit}'",
                    figure.name, figure.unit
                )),
                Some(_) => {}
            }
        }
        let missing: Vec<&str> =
            expected.iter().map(|(wanted, _)| wanted.as_str()).filter(|wanted| !seen.contains(wanted)).collect();
        if !missing.is_empty() {
            problems.push(format!("corner {name}: no prediction of {}", missing.join(", ")));
        }
    }

    // The spec file's currents
    if predictions.asked.is_empty() {
        problems.push("no current of the spec file is listed under asked".into());
    }
    let mut asked = BTreeSet::new();
    for item in &predictions.asked {
        let name = format!("asked {} at {}", item.key, item.figure);
        if !asked.insert((item.key.as_str(), item.figure.as_str())) {
            problems.push(format!("{name} is listed twice"));
        }
        if !item.key.starts_with("bias.") {
            problems.push(format!("{name}: the key is not a current of the spec file's [bias] table"));
        }
        if !corners.contains(item.corner.as_str()) {
            problems.push(format!("{name}: corner '{}' is not listed", item.corner));
        }
        match expected.iter().find(|(wanted, _)| *wanted == item.figure) {
            Some((_, "A")) if item.unit == "A" => {}
            _ => problems.push(format!("{name}: '{}' in '{}' is not a current the check measures", item.figure, item.unit)),
        }
        if !positive(item.value) {
            problems.push(format!("{name}: value is {}, and must be a positive number", item.value));
        }
    }
    problems
}

/// Statements of a netlist with comments removed and continuation lines joined.
fn statements(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.split(';').next().unwrap_or("").trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) if !out.is_empty() => {
                let last = out.last_mut().unwrap();
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => out.push(line.to_string()),
        }
    }
    out
}

/// Everything in the netlist that disagrees with the predictions.
pub fn check_netlist(text: &str, predictions: &Predictions) -> Vec<String> {
    let mut problems = Vec::new();
    let cell = predictions.cell.to_lowercase();
    let mut ports: Option<Vec<String>> = None;
    let mut inside = false;
    let mut instances: BTreeMap<String, (String, bool)> = BTreeMap::new();

    for statement in statements(text) {
        let lower = statement.to_lowercase();
        let words: Vec<&str> = lower.split_whitespace().collect();
        match words.first().copied() {
            Some(".lib") => problems.push(format!(
                "the netlist holds '{statement}', which would fix the models of every corner; \
                 the testbench loads the library"
            )),
            Some(".subckt") if words.get(1) == Some(&cell.as_str()) => {
                if ports.is_some() {
                    problems.push(format!("the netlist defines {} twice", predictions.cell));
                }
                let names = words[2..].iter().filter(|word| !word.contains('='));
                ports = Some(names.map(|word| word.to_string()).collect());
                inside = true;
            }
            Some(".ends") => inside = false,
            Some(name) if inside && name.starts_with('x') => {
                let model = words.iter().rev().find(|word| !word.contains('=')).copied().unwrap_or("");
                let multiplied = words.iter().any(|word| word.starts_with("m=") || word.starts_with("mult="));
                instances.insert(name.to_string(), (model.to_string(), multiplied));
            }
            _ => {}
        }
    }

    let Some(ports) = ports else {
        problems.push(format!("the netlist has no '.subckt {}'", predictions.cell));
        return problems;
    };
    let wanted: Vec<String> = predictions.ports.iter().map(|port| port.to_lowercase()).collect();
    if ports != wanted {
        problems.push(format!(
            ".subckt {} has ports {}, and the predictions give {}",
            predictions.cell,
            ports.join(" "),
            wanted.join(" ")
        ));
    }
    for device in &predictions.device {
        for instance in &device.instances {
            match instances.get(&instance.to_lowercase()) {
                None => {
                    problems.push(format!("device {}: instance {instance} is not in {}", device.name, predictions.cell))
                }
                Some((model, _)) if *model != device.model.to_lowercase() => problems.push(format!(
                    "device {}: instance {instance} is a {model}, and the predictions give {}",
                    device.name, device.model
                )),
                Some((_, true)) => problems.push(format!(
                    "device {}: instance {instance} has a multiplier, and the check sums one instance a finger",
                    device.name
                )),
                Some(_) => {}
            }
        }
    }
    problems
}

/// The model library below PDK_ROOT.
pub fn library(pdk_root: Option<&OsStr>) -> Result<PathBuf> {
    let Some(root) = pdk_root.filter(|root| !root.is_empty()) else {
        return Err(Error::new(format!("PDK_ROOT is not set, and the testbench loads $PDK_ROOT/{LIBRARY}")));
    };
    let path = Path::new(root).join(LIBRARY);
    if !path.is_file() {
        return Err(Error::in_file(&path, "there is no model library here (check PDK_ROOT)"));
    }
    Ok(path)
}

// Deck

/// A number for the deck, rounded to ten digits so that 1.65 - 1.2 reads 0.45.
fn number(value: f64) -> String {
    let rounded: f64 = format!("{value:.9e}").parse().unwrap_or(value);
    if rounded != 0.0 && !(1e-3..1e6).contains(&rounded.abs()) {
        format!("{rounded:e}")
    } else {
        format!("{rounded}")
    }
}

/// The vector that ngspice prints for a parameter of one finger inside the op-amp.
pub fn vector(instance: &str, model: &str, parameter: &str) -> String {
    format!("@m.{}.{}.m{}[{parameter}]", INSTANCE, instance, model).to_lowercase()
}

/// The .op vectors of a deck: ID and gm of every finger, device by device, then v(out).
pub fn op_vectors(devices: &[DeviceSize]) -> Vec<String> {
    let mut vectors = Vec::new();
    for device in devices {
        for instance in &device.instances {
            for parameter in ["id", "gm"] {
                vectors.push(vector(instance, &device.model, parameter));
            }
        }
    }
    vectors.push("v(out)".into());
    vectors
}

fn reference_lines(deck: &mut String, tag: &str, reference: &Reference, node: &str, rail: &str) {
    for finger in 1..=reference.fingers {
        let _ = writeln!(
            deck,
            "XREF{tag}{finger} {node} {node} {rail} {rail} {} w={} l={}",
            reference.model,
            number(reference.w_um),
            number(reference.l_um)
        );
    }
}

/// A corner's testbench: the op-amp in open loop at AC, with its DC loop closed through a large L and C.
pub fn deck(predictions: &Predictions, corner: &CornerPrediction, library: &Path, netlist: &Path) -> String {
    let mut deck = String::new();
    let _ = writeln!(
        deck,
        "Sizer check of {}, corner {} ({}, {} C, VDD {} V)",
        predictions.cell,
        corner.name,
        corner.process,
        number(corner.temp_c),
        number(corner.vdd_v)
    );
    let _ = writeln!(deck, ".lib \"{}\" {}", library.display(), corner.process);
    let _ = writeln!(deck, ".include \"{}\"", netlist.display());
    let _ = writeln!(deck, ".temp {}", number(corner.temp_c));
    let _ = writeln!(deck, ".option temp={}", number(corner.temp_c));

    deck.push_str("\n* Supplies\n");
    let _ = writeln!(deck, "Vdd vdd 0 {}", number(corner.vdd_v));
    deck.push_str("Vss vss 0 0\n");

    deck.push_str("\n* Reference diodes\n");
    let (reference_p, reference_n) = (&predictions.reference_p, &predictions.reference_n);
    reference_lines(&mut deck, "P", reference_p, "bias_p", "vdd");
    let _ = writeln!(deck, "IREFP bias_p 0 {}u", number(reference_p.current_ua));
    reference_lines(&mut deck, "N", reference_n, "bias_n", "0");
    let _ = writeln!(deck, "IREFN 0 bias_n {}u", number(reference_n.current_ua));

    deck.push_str("\n* Op-amp\n");
    let ports: Vec<String> = predictions.ports.iter().map(|port| port.to_lowercase()).collect();
    let _ = writeln!(deck, "{INSTANCE} {} {}", ports.join(" "), predictions.cell);

    deck.push_str("\n* Input, load and DC loop\n");
    let _ = writeln!(deck, "Vin inp 0 dc {} ac 1", number(corner.cm_v));
    let _ = writeln!(deck, "Vshift out shift dc {}", number(corner.out_v - corner.cm_v));
    let _ = writeln!(deck, "Lloop shift inn {}", number(LOOP_HENRY));
    let _ = writeln!(deck, "Cloop inn 0 {}", number(LOOP_FARAD));
    let _ = writeln!(deck, "Cload out 0 {}p", number(predictions.load_pf));

    deck.push_str("\n.control\nset num_threads=1\noption numdgt=10\nop\n");
    for vector in op_vectors(&predictions.device) {
        let _ = writeln!(deck, "print {vector}");
    }
    let _ = writeln!(deck, "ac dec {POINTS_PER_DECADE} {} {}", number(START_HZ), number(STOP_HZ));
    deck.push_str("let magnitude = mag(v(out)/v(inp))\n");
    deck.push_str("let phase = 180/pi*cph(v(out)/v(inp))\n");
    deck.push_str("set nobreak\nprint magnitude phase\n.endc\n\n.end\n");
    deck
}

// ngspice output

#[derive(Clone, Copy, PartialEq)]
enum Table {
    Outside,
    Header,
    Rows,
}

fn is_table_header(words: &[&str]) -> bool {
    let names = ["index", "frequency", "magnitude", "phase"];
    words.len() == names.len() && words.iter().zip(names).all(|(word, name)| word.eq_ignore_ascii_case(name))
}

fn parse_row(words: &[&str]) -> Option<(usize, f64, f64, f64)> {
    if words.len() != 4 {
        return None;
    }
    let index = words[0].parse().ok()?;
    let mut values = words[1..].iter().map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite()));
    Some((index, values.next()??, values.next()??, values.next()??))
}

/// Read the .op vectors and the AC table from an ngspice log; every problem found is listed.
pub fn parse_output(log: &Path, text: &str, vectors: &[String], temp_c: f64) -> Result<Output> {
    if text.trim().is_empty() {
        return Err(Error::in_file(log, "ngspice wrote no output"));
    }
    let names: Vec<String> = vectors.iter().map(|vector| vector.to_lowercase()).collect();
    let mut values: Vec<Option<f64>> = vec![None; names.len()];
    let mut problems = Vec::new();
    let mut temperatures = 0;
    let mut response = Response::default();
    let mut table = Table::Outside;

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if reports_failure(line) {
            problems.push(format!("line {number}: ngspice reported '{line}'"));
        }

        // AC table
        let words: Vec<&str> = line.split_whitespace().collect();
        if is_table_header(&words) {
            table = Table::Header;
            continue;
        }
        match table {
            Table::Header => {
                if !line.starts_with("---") {
                    problems.push(format!("line {number}: the AC table's header is not followed by a rule"));
                }
                table = Table::Rows;
                continue;
            }
            Table::Rows if line.starts_with(|c: char| c.is_ascii_digit()) => {
                let due = response.frequency.len();
                match parse_row(&words) {
                    None => problems.push(format!("line {number}: cannot read an AC row from '{line}'")),
                    Some((row, ..)) if row != due => {
                        problems.push(format!("line {number}: AC row {row} where row {due} was due"))
                    }
                    Some((_, frequency, _, _)) if response.frequency.last().is_some_and(|last| frequency <= *last) => {
                        problems.push(format!("line {number}: the frequency {frequency} Hz does not rise"))
                    }
                    Some((_, frequency, magnitude, phase)) => {
                        response.frequency.push(frequency);
                        response.magnitude.push(magnitude);
                        response.phase.push(phase);
                    }
                }
                continue;
            }
            Table::Rows => table = Table::Outside,
            Table::Outside => {}
        }

        // Analysis temperature
        if let Some(rest) = line.strip_prefix("Doing analysis at TEMP =") {
            match rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()) {
                Some(value) if same(value, temp_c, 1e3) => temperatures += 1,
                Some(value) => problems.push(format!("line {number}: the analysis ran at {value} °C, not {temp_c} °C")),
                None => problems.push(format!("line {number}: cannot read the temperature from '{line}'")),
            }
            continue;
        }

        // Printed vectors
        let lower = line.to_lowercase();
        for (slot, name) in names.iter().enumerate() {
            own_check::read_printed(line, &lower, number, name, &mut values[slot], &mut problems);
        }
    }

    // Completeness
    if temperatures == 0 {
        problems.push("the log names no analysis temperature ('Doing analysis at TEMP = ...')".into());
    }
    let missing: Vec<&str> =
        names.iter().zip(&values).filter(|(_, value)| value.is_none()).map(|(name, _)| name.as_str()).collect();
    if !missing.is_empty() {
        problems.push(format!("no value of {} (the .op may have failed)", missing.join(", ")));
    }
    if response.frequency.is_empty() {
        problems.push("no AC table ('Index frequency magnitude phase'; the .ac may have failed)".into());
    } else if response.frequency.len() != AC_POINTS {
        problems.push(format!(
            "the AC table has {} of its {AC_POINTS} rows (the .ac may have stopped)",
            response.frequency.len()
        ));
    }
    if !problems.is_empty() {
        return Err(Error::in_file(log, problems.join("; ")));
    }
    Ok(Output { values: values.into_iter().map(|value| value.unwrap()).collect(), response })
}

// AC measurements

fn check_response(response: &Response) -> std::result::Result<(), String> {
    let count = response.frequency.len();
    if count < 2 || response.magnitude.len() != count || response.phase.len() != count {
        return Err("the AC response has fewer than two points".into());
    }
    if let Some(index) = response.magnitude.iter().position(|magnitude| !positive(*magnitude)) {
        return Err(format!(
            "the magnitude at {} Hz is {}, so it has no logarithm",
            scientific(response.frequency[index], DECIMALS),
            response.magnitude[index]
        ));
    }
    if response.frequency[0] <= 0.0 || response.frequency.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err("the frequencies of the AC response do not rise from above 0 Hz".into());
    }
    Ok(())
}

/// Phase folded into -180 to 180 degrees.
fn folded(phase: f64) -> f64 {
    phase - 360.0 * (phase / 360.0).round()
}

/// DC gain: the magnitude at the lowest frequency, which must be flat over the sweep's first decade.
pub fn dc_gain(response: &Response) -> std::result::Result<f64, String> {
    check_response(response)?;
    let (frequency, magnitude) = (&response.frequency, &response.magnitude);
    let gain = magnitude[0];

    // Check that the response is flat at the bottom of the sweep
    let top = 10.0 * frequency[0] * (1.0 + 1e-9);
    let decade = frequency.iter().take_while(|value| **value <= top).count();
    if decade < 2 {
        return Err(format!(
            "the sweep has no second point below {} Hz, so its flatness cannot be seen",
            scientific(top, DECIMALS)
        ));
    }
    let drift = magnitude[..decade].iter().map(|value| (value / gain - 1.0).abs()).fold(0.0, f64::max);
    if drift > FLATNESS {
        return Err(format!(
            "the magnitude moves by {:.3} % between {} and {} Hz, more than {} %, \
             so the lowest point is not the DC gain",
            100.0 * drift,
            scientific(frequency[0], DECIMALS),
            scientific(frequency[decade - 1], DECIMALS),
            100.0 * FLATNESS
        ));
    }

    // Check the sign of the gain
    let phase = folded(response.phase[0]);
    if phase.abs() > 90.0 {
        return Err(format!(
            "the phase at {} Hz is {phase:.1}°, so inp acts as the inverting input \
             and the DC loop through inn is positive feedback",
            scientific(frequency[0], DECIMALS)
        ));
    }
    Ok(gain)
}

/// The first point where the magnitude falls below `level`: frequency and phase there,
/// interpolated linearly in log frequency against log magnitude.
fn crossing(response: &Response, level: f64) -> Option<(f64, f64)> {
    let (frequency, magnitude, phase) = (&response.frequency, &response.magnitude, &response.phase);
    for index in 1..frequency.len() {
        let (before, after) = (magnitude[index - 1], magnitude[index]);
        if before >= level && after < level {
            let share = (level.ln() - before.ln()) / (after.ln() - before.ln());
            let (low, high) = (frequency[index - 1].ln(), frequency[index].ln());
            let at = (low + share * (high - low)).exp();
            let angle = phase[index - 1] + share * (phase[index] - phase[index - 1]);
            return Some((at, angle));
        }
    }
    None
}

/// The -3 dB frequency: where the magnitude first falls to gain / sqrt(2).
pub fn corner_frequency(response: &Response, gain: f64) -> std::result::Result<f64, String> {
    check_response(response)?;
    let level = gain / 2f64.sqrt();
    crossing(response, level).map(|(frequency, _)| frequency).ok_or_else(|| {
        format!(
            "the magnitude stays above gain/sqrt(2) = {} up to {} Hz, so there is no -3 dB point in the sweep",
            scientific(level, DECIMALS),
            scientific(*response.frequency.last().unwrap(), DECIMALS)
        )
    })
}

/// Unity-gain frequency and phase margin, where the magnitude crosses 1 inside the sweep.
pub fn unity_gain(response: &Response) -> Option<(f64, f64)> {
    check_response(response).ok()?;
    let (frequency, phase) = crossing(response, 1.0)?;
    let start = response.phase[0] - folded(response.phase[0]);
    Some((frequency, 180.0 + phase - start))
}

/// The .ac figures of a response, with the cause of each one that could not be measured.
pub fn measure(response: &Response) -> (AcFigures, Vec<String>) {
    let mut causes = Vec::new();
    let mut figures = AcFigures::default();
    match dc_gain(response) {
        Ok(gain) => {
            figures.gain = Some(gain);
            match corner_frequency(response, gain) {
                Ok(f3db) => {
                    figures.f3db = Some(f3db);
                    figures.gbw = Some(gain * f3db);
                }
                Err(cause) => causes.push(format!("no gbw: {cause}")),
            }
        }
        Err(cause) => causes.push(format!("no gain and no gbw: {cause}")),
    }
    if let Some((frequency, margin)) = unity_gain(response) {
        figures.unity_hz = Some(frequency);
        figures.phase_margin = Some(margin);
    }
    (figures, causes)
}

/// Sum the fingers of each device and measure the response.
pub fn evaluate(devices: &[DeviceSize], output: &Output) -> (Simulated, Vec<String>) {
    let mut simulated = Simulated::default();
    let mut values = output.values.iter();
    for device in devices {
        let (mut current, mut gm) = (0.0, 0.0);
        for _ in &device.instances {
            current += values.next().copied().unwrap_or(f64::NAN);
            gm += values.next().copied().unwrap_or(f64::NAN);
        }
        simulated.figures.insert(format!("current.{}", device.name), current.abs());
        simulated.figures.insert(format!("gm.{}", device.name), gm.abs());
    }
    simulated.out_v = values.next().copied();

    let (ac, causes) = measure(&output.response);
    if let Some(gain) = ac.gain {
        simulated.figures.insert("gain".into(), gain);
    }
    if let Some(gbw) = ac.gbw {
        simulated.figures.insert("gbw".into(), gbw);
    }
    simulated.ac = ac;
    (simulated, causes)
}

// Runs

/// Run one corner's deck in its own folder and read its log.
pub fn run_corner(simulator: &str, deck: &str, folder: &Path, vectors: &[String], temp_c: f64) -> Result<Output> {
    own_check::run_deck(simulator, deck, folder, |log, text| parse_output(log, text, vectors, temp_c))
}

/// Run the corners side by side, at most `workers` at once, and return their outcomes in order.
fn run_corners(
    predictions: &Predictions,
    runs: &Path,
    library: &Path,
    netlist: &Path,
    workers: usize,
) -> Vec<Result<Output>> {
    let corners = &predictions.corner;
    let vectors = op_vectors(&predictions.device);
    own_check::parallel(corners.len(), workers, |index| {
        let corner = &corners[index];
        let folder = runs.join(&corner.name);
        println!("check-sizer: {}: ngspice -b {DECK} in {}", corner.name, folder.display());
        let text = deck(predictions, corner, library, netlist);
        let outcome = run_corner(SIMULATOR, &text, &folder, &vectors, corner.temp_c);
        match &outcome {
            Ok(_) => println!("check-sizer: {}: .op and .ac read", corner.name),
            Err(_) => println!("check-sizer: {}: ngspice run failed", corner.name),
        }
        outcome
    })
}

// Output

/// The cells of a line in the printed table and the report.
fn cells(line: &Line) -> [String; 8] {
    [
        line.corner.clone(),
        line.figure.clone(),
        line.unit.clone(),
        cell(line.predicted, DECIMALS),
        cell(line.simulated, DECIMALS),
        percent_cell(line.error(), PERCENT_DECIMALS),
        format!("±{}", 100.0 * line.limit),
        verdict(line.pass()).to_string(),
    ]
}

fn worst_sentence(judgement: &Judgement) -> String {
    match judgement.worst {
        Some(index) => {
            let line = &judgement.lines[index];
            format!(
                "worst line against its limit: {:+.2} % ({}, {}), limit ±{} %",
                100.0 * line.error().unwrap_or(f64::NAN),
                line.corner,
                line.figure,
                100.0 * line.limit
            )
        }
        None => "no figure was measured, so there is no worst error".into(),
    }
}

fn text_table(judgement: &Judgement) -> String {
    let width = judgement.lines.iter().map(|line| line.figure.len()).max().unwrap_or(6).max(6);
    let corner = judgement.lines.iter().map(|line| line.corner.len()).max().unwrap_or(6).max(6);
    let mut out = String::new();
    let _ = writeln!(
        out,
        "{:<corner$}  {:<width$}  {:<4}  {:>11}  {:>11}  {:>9}  {:>9}  verdict",
        "corner", "figure", "unit", "expected", "simulated", "error (%)", "limit (%)"
    );
    for line in &judgement.lines {
        let [name, figure, unit, predicted, simulated, error, limit, verdict] = cells(line);
        let _ = writeln!(
            out,
            "{name:<corner$}  {figure:<width$}  {unit:<4}  {predicted:>11}  {simulated:>11}  {error:>9}  {limit:>9}  {verdict}"
        );
    }
    out
}

fn angle(value: Option<f64>) -> String {
    value.map(|value| format!("{value:.1}")).unwrap_or_else(|| "n/a".into())
}

fn volts(value: Option<f64>) -> String {
    value.map(|value| format!("{value:.4}")).unwrap_or_else(|| "n/a".into())
}

/// The figures shown for information, one row a corner.
fn information_rows(names: &[String], simulated: &[Option<Simulated>]) -> Vec<[String; 6]> {
    names
        .iter()
        .zip(simulated)
        .map(|(name, simulated)| {
            let ac = simulated.as_ref().map(|simulated| simulated.ac).unwrap_or_default();
            [
                name.clone(),
                volts(simulated.as_ref().and_then(|simulated| simulated.out_v)),
                cell(ac.f3db, DECIMALS),
                cell(ac.gbw, DECIMALS),
                cell(ac.unity_hz, DECIMALS),
                angle(ac.phase_margin),
            ]
        })
        .collect()
}

const INFORMATION: [&str; 6] = ["corner", "v(out) (V)", "f3dB (Hz)", "gbw (Hz)", "unity gain (Hz)", "phase margin (°)"];

fn information_table(rows: &[[String; 6]]) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "{:<8}  {:>10}  {:>11}  {:>11}  {:>15}  {:>16}",
        INFORMATION[0], INFORMATION[1], INFORMATION[2], INFORMATION[3], INFORMATION[4], INFORMATION[5]
    );
    for row in rows {
        let _ = writeln!(
            out,
            "{:<8}  {:>10}  {:>11}  {:>11}  {:>15}  {:>16}",
            row[0], row[1], row[2], row[3], row[4], row[5]
        );
    }
    out
}

struct Run<'a> {
    options: &'a Options,
    predictions: &'a Predictions,
    netlist: &'a Path,
    library: &'a Path,
    simulator: &'a str,
}

fn markdown_report(run: &Run, judgement: &Judgement, information: &[[String; 6]]) -> String {
    let predictions = run.predictions;
    let mut out = String::new();
    let _ = writeln!(out, "# Sizer check of {}\n", predictions.cell);
    let _ = writeln!(
        out,
        "For every corner, ngspice ran an `.op` and an `.ac` of the generated netlist in open loop, with the DC \
         loop closed through {} H and {} F so that the output sits at the predicted level. The bias lines are \
         the reference diodes of the predictions, fed by ideal current sources. The simulated value of every \
         figure must lie within {} % of the predicted value, with the error taken relative to the prediction. \
         A line whose figure starts with a bias key compares the simulated current with the value that the \
         spec file asks for, within the sizer's tolerance of {} %; its Expected column holds the asked value. \
         The gbw is the DC gain times the -3 dB frequency.\n",
        number(LOOP_HENRY),
        number(LOOP_FARAD),
        100.0 * LIMIT,
        100.0 * CURRENT_TOLERANCE
    );

    out.push_str("| Item | Value |\n| --- | --- |\n");
    let _ = writeln!(out, "| Predictions | `{}` |", shown(&run.options.predictions));
    let _ = writeln!(out, "| Netlist | `{}` |", shown(run.netlist));
    let _ = writeln!(out, "| Run folders | `{}` |", shown(&run.options.runs.join("CORNER")));
    let _ = writeln!(out, "| Model library | `{}` |", shown(run.library));
    let _ = writeln!(out, "| Simulator | {}, one process and one thread a corner |", run.simulator);
    let _ = writeln!(
        out,
        "| AC sweep | {POINTS_PER_DECADE} points a decade, {} Hz to {} Hz |",
        number(START_HZ),
        number(STOP_HZ)
    );
    let _ = writeln!(out, "| Load | {} pF |", number(predictions.load_pf));
    out.push_str(&own_check::commit_row(run.options.commit.as_deref()));
    out.push('\n');

    out.push_str("| Corner | Process | Temperature (°C) | VDD (V) | Input common mode (V) | Output (V) |\n");
    out.push_str("| --- | --- | ---: | ---: | ---: | ---: |\n");
    for corner in &predictions.corner {
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} |",
            corner.name,
            corner.process,
            number(corner.temp_c),
            number(corner.vdd_v),
            number(corner.cm_v),
            number(corner.out_v)
        );
    }
    out.push('\n');

    out.push_str("| Corner | Figure | Unit | Expected | Simulated | Error (%) | Limit (%) | Verdict |\n");
    out.push_str("| --- | --- | --- | ---: | ---: | ---: | ---: | --- |\n");
    for line in &judgement.lines {
        let _ = writeln!(out, "| {} |", cells(line).join(" | "));
    }
    out.push('\n');

    if let Some(index) = judgement.worst {
        let line = &judgement.lines[index];
        let _ = writeln!(
            out,
            "The line with the largest error against its limit is {} in corner {}, at {:+.2} % of ±{} %, so the check {}.\n",
            line.figure,
            line.corner,
            100.0 * line.error().unwrap_or(f64::NAN),
            100.0 * line.limit,
            if judgement.pass { "passes" } else { "fails" }
        );
    }

    out.push_str("The following figures of the same runs are shown for information and are not compared.\n\n");
    let _ = writeln!(out, "| {} |", INFORMATION.join(" | "));
    out.push_str("| --- | ---: | ---: | ---: | ---: | ---: |\n");
    for row in information {
        let _ = writeln!(out, "| {} |", row.join(" | "));
    }
    out
}

// Command line

fn parse_options(args: &[String]) -> Result<Options> {
    let mut arguments = parse_arguments(args, &["--runs", "--report", "--commit"], "PREDICTIONS", USAGE)?;
    Ok(Options {
        predictions: arguments.file.take().unwrap_or_else(|| PathBuf::from(PREDICTIONS)),
        runs: arguments.path("--runs").unwrap_or_else(|| PathBuf::from(RUNS)),
        report: arguments.path("--report"),
        commit: arguments.value("--commit"),
    })
}

/// Load the predictions and their netlist, and refuse them before any run where they disagree.
fn load(path: &Path) -> Result<(Predictions, PathBuf)> {
    if !path.is_file() {
        return Err(Error::in_file(path, "there is no predictions file here (run nil-drift size)"));
    }
    let predictions = Predictions::load(path)?;
    let mut problems = check_predictions(&predictions);

    // Take a relative netlist path from the working folder, as the sizer writes it
    let netlist = absolute(Path::new(&predictions.netlist));
    match fs::read_to_string(&netlist) {
        Ok(text) => problems.extend(check_netlist(&text, &predictions)),
        Err(err) => problems.push(format!(
            "cannot read the netlist {} ({err}); a relative path is taken from the working folder",
            netlist.display()
        )),
    }
    if !problems.is_empty() {
        return Err(Error::in_file(path, problems.join("; ")));
    }
    Ok((predictions, netlist))
}

pub fn main(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;

    // Read the predictions and find the tools
    let (predictions, netlist) = load(&options.predictions)?;
    let library = library(std::env::var_os("PDK_ROOT").as_deref())?;
    let simulator = own_check::simulator_for_runs(SIMULATOR, &options.runs)?;

    // Run the corners
    let workers = own_check::workers(predictions.corner.len());
    println!("check-sizer: {} for {}", options.predictions.display(), netlist.display());
    println!(
        "check-sizer: {} corners, {workers} at once, {simulator}, \
         .ac {POINTS_PER_DECADE} points a decade from {} Hz to {} Hz",
        predictions.corner.len(),
        number(START_HZ),
        number(STOP_HZ)
    );
    let outcomes = run_corners(&predictions, &options.runs, &library, &netlist, workers);

    // Measure and compare
    let mut lines = Vec::new();
    let mut causes = Vec::new();
    let mut simulated = Vec::new();
    for (corner, outcome) in predictions.corner.iter().zip(outcomes) {
        let log = options.runs.join(&corner.name).join(LOG);
        let result = match outcome {
            Ok(output) => {
                let (result, problems) = evaluate(&predictions.device, &output);
                for problem in problems {
                    causes.push(format!("{}: {}: {problem}", corner.name, log.display()));
                }
                Some(result)
            }
            Err(err) => {
                causes.push(format!("{}: {err}", corner.name));
                None
            }
        };
        lines.extend(compare(corner, result.as_ref()));
        simulated.push(result);
    }
    let by_name = |name: &str| {
        predictions.corner.iter().position(|corner| corner.name == name).and_then(|index| simulated[index].clone())
    };
    lines.extend(compare_asked(&predictions.asked, &by_name));
    let judgement = judge(lines, causes);
    let names: Vec<String> = predictions.corner.iter().map(|corner| corner.name.clone()).collect();
    let information = information_rows(&names, &simulated);

    print!("{}", text_table(&judgement));
    println!("check-sizer: {}", worst_sentence(&judgement));
    println!("check-sizer: for information, not compared:");
    print!("{}", information_table(&information));

    // Write the report on a pass only
    settle_report(options.report.as_deref(), judgement.pass, Folder::Make, "check-sizer: report", || {
        let run = Run {
            options: &options,
            predictions: &predictions,
            netlist: &netlist,
            library: &library,
            simulator: &simulator,
        };
        markdown_report(&run, &judgement, &information)
    })?;

    if !judgement.pass {
        for cause in &judgement.causes {
            println!("check-sizer: FAIL: {cause}");
        }
        return Err(Error::new(format!(
            "the sizer check fails on {} of {} figures; the first of the causes listed above: {}",
            judgement.lines.iter().filter(|line| !line.pass()).count(),
            judgement.lines.len(),
            judgement.causes.first().map(String::as_str).unwrap_or("none recorded")
        )));
    }
    println!("check-sizer: pass");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use nil_drift_base::testing::{case, scratch_file};
    use nil_drift_base::own_check::simulator_version;

    fn scratch(name: &str) -> PathBuf {
        scratch_file("sizer-check", name)
    }

    fn standin() -> Predictions {
        Predictions::load(&case("sizer_check_standin.toml")).unwrap()
    }

    fn standin_netlist() -> String {
        fs::read_to_string(case("sizer_check_standin.spice")).unwrap()
    }

    fn tt_log() -> (PathBuf, String) {
        let file = case("sizer_check_tt.txt");
        let text = fs::read_to_string(&file).unwrap();
        (file, text)
    }

    fn vectors() -> Vec<String> {
        op_vectors(&standin().device)
    }

    /// A line of gain predicted at `predicted` and simulated at `simulated`.
    fn gain_line(predicted: f64, simulated: f64) -> Line {
        Line {
            corner: "tt".into(),
            figure: "gain".into(),
            unit: "V/V".into(),
            predicted: Some(predicted),
            simulated: Some(simulated),
            limit: LIMIT,
        }
    }

    /// The sweep's frequencies, 1 mHz to 1 GHz at 20 points a decade.
    fn sweep_frequencies() -> Vec<f64> {
        (0..AC_POINTS).map(|index| START_HZ * 10f64.powf(index as f64 / POINTS_PER_DECADE as f64)).collect()
    }

    /// A one-pole response of DC gain `gain` and pole `pole` Hz over the sweep; `sign` -1 inverts it.
    fn one_pole(gain: f64, pole: f64, sign: f64) -> Response {
        let frequency = sweep_frequencies();
        let magnitude = frequency.iter().map(|f| gain / (1.0 + (f / pole).powi(2)).sqrt()).collect();
        let offset = if sign < 0.0 { 180.0 } else { 0.0 };
        let phase = frequency.iter().map(|f| offset - (f / pole).atan().to_degrees()).collect();
        Response { frequency, magnitude, phase }
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        match result {
            Ok(value) => panic!("expected an error, got {value:?}"),
            Err(err) => err.to_string(),
        }
    }

    #[test]
    fn hand_values_of_the_error() {
        println!("error: simulated 80 against 100 is -20 % and passes; 130 against 100 is +30 % and fails");
        let line = gain_line(100.0, 80.0);
        assert!((100.0 * line.error().unwrap() + 20.0).abs() < 1e-12);
        assert!(line.pass());
        let line = gain_line(100.0, 130.0);
        assert!((100.0 * line.error().unwrap() - 30.0).abs() < 1e-12);
        assert!(!line.pass());

        // Relative to the prediction: 100 against 80 is +25 %, on the limit
        let line = gain_line(80.0, 100.0);
        assert!((100.0 * line.error().unwrap() - 25.0).abs() < 1e-12);
        assert!(line.pass());

        // A factor of 2 in either direction is far outside
        assert!(!gain_line(1e5, 2e5).pass());
        assert!(!gain_line(2e5, 1e5).pass());
    }

    #[test]
    fn limit_edges_with_the_simulation_too_high() {
        println!("limit: 24.9999 % above the prediction passes, 25.0001 % above fails, 25 % exactly passes");
        let predicted = 1.0398e6;
        assert!(gain_line(predicted, predicted * 1.249999).pass());
        assert!(!gain_line(predicted, predicted * 1.250001).pass());
        assert!(gain_line(100.0, 125.0).pass());
        assert!(gain_line(1e-6, 1.25e-6).pass());
    }

    #[test]
    fn limit_edges_with_the_simulation_too_low() {
        println!("limit: 24.9999 % below the prediction passes, 25.0001 % below fails, 25 % exactly passes");
        let predicted = 2.2595e-6;
        assert!(gain_line(predicted, predicted * 0.750001).pass());
        assert!(!gain_line(predicted, predicted * 0.749999).pass());
        assert!(gain_line(100.0, 75.0).pass());
        assert!(gain_line(1e-6, 0.75e-6).pass());
    }

    #[test]
    fn zero_prediction_fails() {
        println!("judge: a prediction of zero fails with its cause, whatever the simulation gives");
        for simulated in [0.0, 1e-6] {
            let line = gain_line(0.0, simulated);
            assert!(!line.pass());
            assert_eq!(line.error(), None);
            let judgement = judge(vec![line, gain_line(1.0, 1.0)], Vec::new());
            assert!(!judgement.pass);
            assert!(judgement.causes[0].contains("tt gain: the prediction is zero"), "{:?}", judgement.causes);
        }
        assert!(!judge(vec![gain_line(f64::NAN, 1.0)], Vec::new()).pass);
    }

    #[test]
    fn missing_simulated_value_fails() {
        println!("judge: a figure without a simulated value fails, as does an empty comparison");
        let mut line = gain_line(1.8e5, 1.8e5);
        line.simulated = None;
        assert!(!line.pass());
        assert_eq!(line.error(), None);
        assert!(!judge(vec![line.clone(), gain_line(1.0, 1.0)], Vec::new()).pass);
        assert!(!judge(vec![line], vec!["tt: no log".into()]).pass);
        assert!(!judge(vec![gain_line(1.0, f64::NAN)], Vec::new()).pass);
        assert!(!judge(Vec::new(), Vec::new()).pass);

        // A corner that did not run gives lines without simulated values
        let predictions = standin();
        let lines = compare(&predictions.corner[0], None);
        assert_eq!(lines.len(), 16);
        assert!(lines.iter().all(|line| line.simulated.is_none() && !line.pass()));
    }

    #[test]
    fn worst_error_first() {
        println!("worst: the largest error is found when it comes first");
        let lines = vec![gain_line(1.0, 1.20), gain_line(1.0, 0.95), gain_line(1.0, 1.02)];
        assert_eq!(worst(&lines), Some(0));
    }

    #[test]
    fn worst_error_last() {
        println!("worst: the largest error is found when it comes last, and a negative one counts by size");
        let lines = vec![gain_line(1.0, 1.02), gain_line(1.0, 1.05), gain_line(1.0, 0.80)];
        assert_eq!(worst(&lines), Some(2));
        let judgement = judge(lines, Vec::new());
        assert!(judgement.pass);
        assert!(worst_sentence(&judgement).contains("-20.00 %"), "{}", worst_sentence(&judgement));
    }

    #[test]
    fn worst_error_skips_unmeasured_lines() {
        println!("worst: a line without a value has no error and is passed over");
        let mut lines = vec![gain_line(1.0, 1.1), gain_line(1.0, 1.0)];
        lines[0].simulated = None;
        assert_eq!(worst(&lines), Some(1));
    }

    #[test]
    fn judge_names_each_figure_outside() {
        println!("judge: a figure outside 25 % is named with both values and its error");
        let judgement = judge(vec![gain_line(100.0, 130.0), gain_line(1.0, 1.0)], Vec::new());
        assert!(!judgement.pass);
        assert_eq!(judgement.causes.len(), 1);
        assert!(judgement.causes[0].contains("tt gain: predicted 1.0000e2 against simulated 1.3000e2"));
        assert!(judgement.causes[0].contains("+30.00 % is outside ±25 %"), "{}", judgement.causes[0]);
    }

    #[test]
    fn one_pole_gain_f3db_and_gbw() {
        println!("ac: one pole, A0 = 1e4 and 10 Hz, gives gain 1e4, f3dB 10 Hz and gbw 1e5 Hz within 0.1 %");
        let response = one_pole(1e4, 10.0, 1.0);
        let (figures, causes) = measure(&response);
        assert!(causes.is_empty(), "{causes:?}");
        let gain = figures.gain.unwrap();
        let f3db = figures.f3db.unwrap();
        let gbw = figures.gbw.unwrap();
        println!("ac: measured gain {gain}, f3dB {f3db} Hz, gbw {gbw} Hz");
        assert!((gain / 1e4 - 1.0).abs() < 1e-6, "{gain}");
        assert!((f3db / 10.0 - 1.0).abs() < 1e-3, "{f3db}");
        assert!((gbw / 1e5 - 1.0).abs() < 1e-3, "{gbw}");

        // Unity gain at 1e5 Hz with 90° of margin, for information
        let unity = figures.unity_hz.unwrap();
        let margin = figures.phase_margin.unwrap();
        assert!((unity / 1e5 - 1.0).abs() < 1e-3, "{unity}");
        assert!((margin - 90.0).abs() < 0.1, "{margin}");
    }

    #[test]
    fn one_pole_at_other_values() {
        println!("ac: one pole, A0 = 2e5 and 5.4 Hz between sweep points, gives gbw 1.08e6 Hz within 0.5 %");
        let (figures, causes) = measure(&one_pole(2e5, 5.4, 1.0));
        assert!(causes.is_empty(), "{causes:?}");
        let gbw = figures.gbw.unwrap();
        println!("ac: measured gbw {gbw} Hz");
        assert!((gbw / 1.08e6 - 1.0).abs() < 5e-3, "{gbw}");
    }

    #[test]
    fn two_pole_phase_margin() {
        println!("ac: poles at 10 Hz and 1e5 Hz with A0 = 1e4 give a phase margin of 51.8° at 78.6 kHz");
        let mut response = one_pole(1e4, 10.0, 1.0);
        for (index, f) in response.frequency.iter().enumerate() {
            let ratio = f / 1e5;
            response.magnitude[index] /= (1.0 + ratio * ratio).sqrt();
            response.phase[index] -= ratio.atan().to_degrees();
        }
        let (figures, _) = measure(&response);

        // Hand value: 1e5 x sqrt((sqrt(5) - 1) / 2) = 78.6 kHz; margin 90° - atan(0.786) = 51.8°
        let unity = 1e5 * ((5f64.sqrt() - 1.0) / 2.0).sqrt();
        assert!((figures.unity_hz.unwrap() / unity - 1.0).abs() < 2e-3, "{:?} against {unity}", figures.unity_hz);
        assert!((figures.phase_margin.unwrap() - 51.83).abs() < 0.2, "{:?}", figures.phase_margin);
    }

    #[test]
    fn no_minus_3_db_point_fails() {
        println!("ac: a response that stays flat to 1 GHz gives a gain but no -3 dB point, so no gbw");
        let (figures, causes) = measure(&one_pole(1e4, 1e12, 1.0));
        assert!(figures.gain.is_some());
        assert_eq!(figures.gbw, None);
        assert_eq!(causes.len(), 1);
        assert!(causes[0].contains("no -3 dB point in the sweep"), "{causes:?}");
        assert!(corner_frequency(&one_pole(1e4, 1e12, 1.0), 1e4).is_err());
    }

    #[test]
    fn response_not_flat_at_dc_fails() {
        println!("ac: a pole at 5 mHz leaves no flat first decade, so neither gain nor gbw");
        let (figures, causes) = measure(&one_pole(1e4, 5e-3, 1.0));
        assert_eq!(figures.gain, None);
        assert_eq!(figures.gbw, None);
        assert!(causes[0].contains("is not the DC gain"), "{causes:?}");
    }

    #[test]
    fn inverted_response_fails() {
        println!("ac: a response that starts at 180° means swapped inputs and fails");
        let text = dc_gain(&one_pole(1e4, 10.0, -1.0)).unwrap_err();
        assert!(text.contains("inp acts as the inverting input"), "{text}");
    }

    #[test]
    fn short_or_broken_response_fails() {
        println!("ac: an empty response, one point, a zero magnitude and falling frequencies fail");
        assert!(dc_gain(&Response::default()).is_err());
        let mut single = one_pole(1e4, 10.0, 1.0);
        single.frequency.truncate(1);
        single.magnitude.truncate(1);
        single.phase.truncate(1);
        assert!(dc_gain(&single).is_err());
        let mut zero = one_pole(1e4, 10.0, 1.0);
        zero.magnitude[100] = 0.0;
        assert!(dc_gain(&zero).unwrap_err().contains("no logarithm"));
        let mut falling = one_pole(1e4, 10.0, 1.0);
        falling.frequency.swap(3, 4);
        assert!(dc_gain(&falling).unwrap_err().contains("do not rise"));
    }

    #[test]
    fn ngspice_log_is_read() {
        println!("log: the .op vectors and the 241 AC rows of the stand-in's tt run in ngspice 45 are read and summed");
        let (file, text) = tt_log();
        let output = parse_output(&file, &text, &vectors(), 27.0).unwrap();
        assert_eq!(output.values.len(), vectors().len());
        assert_eq!(output.values[0], 6.2527438960e-08);
        assert_eq!(output.response.frequency.len(), AC_POINTS);
        assert_eq!(output.response.magnitude[0], 1.8669280252e+05);

        let (simulated, causes) = evaluate(&standin().device, &output);
        assert!(causes.is_empty(), "{causes:?}");
        let current = simulated.figures["current.M1"];
        assert!((current - 2.0 * 6.2527438960e-08).abs() < 1e-20, "{current}");
        assert_eq!(simulated.figures["gain"], 1.8669280252e+05);
        assert_eq!(simulated.figures.len(), 16);
        assert!((simulated.out_v.unwrap() - 1.65).abs() < 1e-3);
        let gbw = simulated.figures["gbw"];
        assert!((gbw / 1.0149e6 - 1.0).abs() < 1e-3, "{gbw}");
    }

    #[test]
    fn garbled_output_line_fails() {
        println!("log: a garbled AC row and a garbled .op value each fail with their line number");
        let (file, text) = tt_log();
        let row = text.lines().position(|line| line.starts_with("120\t")).unwrap();
        let garbled: Vec<String> = text
            .lines()
            .enumerate()
            .map(|(index, line)| if index == row { line.replace("e+", "x+") } else { line.to_string() })
            .collect();
        let message_text = message(parse_output(&file, &garbled.join("\n"), &vectors(), 27.0));
        assert!(message_text.contains(&format!("line {}: cannot read an AC row", row + 1)), "{message_text}");
        assert!(message_text.contains("sizer_check_tt.txt"), "{message_text}");

        let vector = "@m.xamp.xm6_2.msky130_fd_pr__nfet_g5v0d10v5[gm] = ";
        let broken = text.replacen(vector, &format!("{vector}1.77.1"), 1);
        let message_text = message(parse_output(&file, &broken, &vectors(), 27.0));
        assert!(message_text.contains("cannot read the value of @m.xamp.xm6_2"), "{message_text}");
    }

    #[test]
    fn empty_output_fails() {
        println!("log: an empty log and one of blank lines fail");
        let file = case("sizer_check_tt.txt");
        assert!(message(parse_output(&file, "", &vectors(), 27.0)).contains("no output"));
        assert!(message(parse_output(&file, "\n\n  \n", &vectors(), 27.0)).contains("no output"));
    }

    #[test]
    fn error_after_a_clean_exit_fails() {
        println!("log: an 'Error:' line fails even where every value was printed");
        let (file, text) = tt_log();
        let text =
            message(parse_output(&file, &format!("{text}Error: unknown subckt: xrefn1 nokit\n"), &vectors(), 27.0));
        assert!(text.contains("ngspice reported 'Error: unknown subckt: xrefn1 nokit'"), "{text}");
    }

    #[test]
    fn incomplete_log_fails() {
        println!("log: a missing vector, a short AC table, no AC table and a wrong temperature each fail");
        let (file, text) = tt_log();
        let vector = "@m.xamp.xm3_1.msky130_fd_pr__nfet_g5v0d10v5[id]";
        let without: String =
            text.lines().filter(|line| !line.starts_with(vector)).map(|line| format!("{line}\n")).collect();
        assert!(message(parse_output(&file, &without, &vectors(), 27.0)).contains(&format!("no value of {vector}")));

        let short: String =
            text.lines().filter(|line| !line.starts_with("240\t")).map(|line| format!("{line}\n")).collect();
        assert!(message(parse_output(&file, &short, &vectors(), 27.0)).contains("240 of its 241 rows"));

        let no_table = text.replace("Index   frequency       magnitude       phase", "");
        assert!(message(parse_output(&file, &no_table, &vectors(), 27.0)).contains("no AC table"));

        assert!(message(parse_output(&file, &text, &vectors(), 125.0)).contains("ran at 27 °C, not 125 °C"));

        let twice = format!("{text}{vector} = 1e-7\n");
        assert!(message(parse_output(&file, &twice, &vectors(), 27.0)).contains("printed a second time"));
    }

    #[test]
    fn deck_holds_the_testbench() {
        println!("deck: title, library and corner, netlist, references, open loop at AC with the DC loop closed");
        let predictions = standin();
        let library = Path::new("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
        let netlist = Path::new("/work/nokit/opamp_miller.spice");
        let deck = deck(&predictions, &predictions.corner[1], library, netlist);
        let first = deck.lines().next().unwrap();
        assert!(!first.starts_with('.') && !first.starts_with('*') && first.contains("ss"), "{first}");
        for wanted in [
            ".lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" ss",
            ".include \"/work/nokit/opamp_miller.spice\"",
            ".temp 27",
            ".option temp=27",
            "Vdd vdd 0 3.3",
            "Vss vss 0 0",
            "XREFP1 bias_p bias_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4",
            "IREFP bias_p 0 0.125u",
            "XREFN1 bias_n bias_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4",
            "IREFN 0 bias_n 0.25u",
            "Xamp inp inn out bias_p bias_n vdd vss opamp_miller",
            "Vin inp 0 dc 1.2 ac 1",
            "Vshift out shift dc 0.45",
            "Lloop shift inn 1e12",
            "Cloop inn 0 1e12",
            "Cload out 0 0.5p",
            "set num_threads=1",
            "print @m.xamp.xm7_4.msky130_fd_pr__pfet_g5v0d10v5[gm]",
            "print v(out)",
            "ac dec 20 0.001 1e9",
            "print magnitude phase",
        ] {
            assert!(deck.lines().any(|line| line == wanted), "missing '{wanted}' in\n{deck}");
        }
        assert_eq!(deck.lines().filter(|line| line.starts_with("print @m.")).count(), 2 * 16);
        assert!(!deck.to_lowercase().contains(" m="), "{deck}");
    }

    #[test]
    fn reference_fingers_are_repeated() {
        println!("deck: a reference of three fingers is three instances, with no multiplier");
        let mut predictions = standin();
        predictions.reference_p.fingers = 3;
        let deck = deck(&predictions, &predictions.corner[0], Path::new("/lib"), Path::new("/net"));
        let references: Vec<&str> = deck.lines().filter(|line| line.starts_with("XREFP")).collect();
        assert_eq!(references.len(), 3, "{deck}");
        assert!(references.iter().all(|line| line.contains(" bias_p bias_p vdd vdd ") && !line.contains("m=")));
    }

    #[test]
    fn standin_predictions_and_netlist_agree() {
        println!("predictions: the stand-in's predictions and netlist pass every check before a run");
        let predictions = standin();
        assert_eq!(check_predictions(&predictions), Vec::<String>::new());
        assert_eq!(check_netlist(&standin_netlist(), &predictions), Vec::<String>::new());
        assert_eq!(expected_figures(&predictions.device).len(), 16);
    }

    #[test]
    fn faulty_predictions_are_refused() {
        println!(
            "predictions: process nokit, a missing port, a missing figure, a wrong unit and a bad corner name fail"
        );
        let joined = |predictions: &Predictions| check_predictions(predictions).join("; ");

        let mut nokit = standin();
        nokit.corner[0].process = "nokit".into();
        assert!(joined(&nokit).contains("process 'nokit' is not one of the library's sections"));

        let mut ports = standin();
        ports.ports.retain(|port| port != "bias_n");
        assert!(joined(&ports).contains("needs each of inp, inn, out, bias_p, bias_n, vdd, vss exactly once"));

        let mut missing = standin();
        missing.corner[2].figure.retain(|figure| figure.name != "gbw");
        assert!(joined(&missing).contains("corner ff: no prediction of gbw"), "{}", joined(&missing));

        let mut unit = standin();
        unit.corner[0].figure[0].unit = "uS".into();
        assert!(joined(&unit).contains("figure gm.M1 is in 'uS'"));

        let mut unknown = standin();
        unknown.corner[0].figure[0].name = "gm.M9".into();
        assert!(joined(&unknown).contains("figure gm.M9 is not one the check measures"));

        let mut folder = standin();
        folder.corner[0].name = "../tt".into();
        assert!(joined(&folder).contains("not usable as a folder name"));

        let mut fingers = standin();
        fingers.device[0].fingers = 3;
        assert!(joined(&fingers).contains("device M1: 3 fingers and 2 instances"));

        let mut polarity = standin();
        polarity.reference_n.polarity = "p".into();
        assert!(joined(&polarity).contains("reference_n.polarity is 'p'"));
    }

    /// A line of the spec file's tail current, asked at `asked` and simulated at `simulated`.
    fn asked_line(asked: f64, simulated: f64) -> Line {
        let item = Asked {
            key: "bias.tail".into(),
            corner: "tt".into(),
            figure: "current.M5".into(),
            value: asked,
            unit: "A".into(),
        };
        let mut figures = BTreeMap::new();
        figures.insert("current.M5".to_string(), simulated);
        let corner = Simulated { figures, ..Simulated::default() };
        compare_asked(&[item], &|name: &str| (name == "tt").then(|| corner.clone())).remove(0)
    }

    #[test]
    fn asked_current_edges() {
        println!("asked: a tail current 4.999 % off the spec file's passes and 5.001 % off fails, in both senses");
        let asked = 2.0e-6;
        assert!(asked_line(asked, asked * 1.04999).pass());
        assert!(!asked_line(asked, asked * 1.05001).pass());
        assert!(asked_line(asked, asked * 0.95001).pass());
        assert!(!asked_line(asked, asked * 0.94999).pass());
        assert!(asked_line(1e-6, 1.05e-6).pass());

        // The first case of the sizer repair: 1.022 uA for 2 uA, and a factor of 2 either way
        assert!(!asked_line(2e-6, 1.022e-6).pass());
        assert!(!asked_line(1e-6, 2e-6).pass());
        assert!(!asked_line(2e-6, 1e-6).pass());
        let line = asked_line(2e-6, 1.022e-6);
        assert_eq!(line.figure, "bias.tail at current.M5");
        let judgement = judge(vec![line], Vec::new());
        assert!(judgement.causes[0].contains("asked 2.0000e-6 against simulated 1.0220e-6, -48.90 % is outside ±5 %"), "{:?}", judgement.causes);
    }

    #[test]
    fn asked_current_without_a_run_fails() {
        println!("asked: a current whose corner gave no simulation, or no such figure, fails");
        let item = Asked { key: "bias.tail".into(), corner: "tt".into(), figure: "current.M5".into(), value: 1e-6, unit: "A".into() };
        let lines = compare_asked(std::slice::from_ref(&item), &|_: &str| None);
        assert!(lines[0].simulated.is_none() && !lines[0].pass());
        let lines = compare_asked(&[item], &|_: &str| Some(Simulated::default()));
        assert!(!judge(lines, Vec::new()).pass);
    }

    #[test]
    fn worst_line_by_its_share_of_the_limit() {
        println!("worst: an asked current 4 % off (0.8 of its limit) outranks a gain 10 % off (0.4 of its limit), in either order");
        let lines = vec![gain_line(1.0, 1.10), asked_line(1e-6, 0.96e-6)];
        assert_eq!(worst(&lines), Some(1));
        let lines = vec![asked_line(1e-6, 0.96e-6), gain_line(1.0, 1.10)];
        assert_eq!(worst(&lines), Some(0));
        let lines = vec![asked_line(1e-6, 1.01e-6), gain_line(1.0, 1.20)];
        assert_eq!(worst(&lines), Some(1));
        assert!(worst_sentence(&judge(lines, Vec::new())).contains("+20.00 % (tt, gain), limit ±25 %"));
    }

    #[test]
    fn faulty_asked_currents_are_refused() {
        println!("predictions: no asked current, a repeated one, another key, a corner or figure not listed and a zero value fail");
        let joined = |predictions: &Predictions| check_predictions(predictions).join("; ");
        assert!(check_predictions(&standin()).is_empty(), "{}", joined(&standin()));

        let mut empty = standin();
        empty.asked.clear();
        assert!(joined(&empty).contains("no current of the spec file is listed under asked"));

        let mut twice = standin();
        twice.asked.push(twice.asked[0].clone());
        assert!(joined(&twice).contains("asked bias.tail at current.M5 is listed twice"), "{}", joined(&twice));

        let mut key = standin();
        key.asked[0].key = "loop.gain_min".into();
        assert!(joined(&key).contains("not a current of the spec file's [bias] table"));

        let mut corner = standin();
        corner.asked[0].corner = "nokit".into();
        assert!(joined(&corner).contains("corner 'nokit' is not listed"));

        let mut figure = standin();
        figure.asked[0].figure = "gm.M5".into();
        assert!(joined(&figure).contains("'gm.M5' in 'A' is not a current the check measures"), "{}", joined(&figure));

        let mut unit = standin();
        unit.asked[1].unit = "uA".into();
        assert!(joined(&unit).contains("'current.M7' in 'uA' is not a current"));

        let mut zero = standin();
        zero.asked[1].value = 0.0;
        assert!(joined(&zero).contains("value is 0, and must be a positive number"));
    }

    #[test]
    fn faulty_netlist_is_refused() {
        println!("netlist: a missing instance, a multiplier, a wrong model, a .lib line and other ports fail");
        let predictions = standin();
        let text = standin_netlist();
        let joined = |text: &str| check_netlist(text, &predictions).join("; ");

        let without: String =
            text.lines().filter(|line| !line.starts_with("XM6_3 ")).map(|line| format!("{line}\n")).collect();
        assert!(joined(&without).contains("instance XM6_3 is not in opamp_miller"));

        let multiplied = text.replace(
            "XM1_1 x1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4",
            "XM1_1 x1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 m=2",
        );
        assert!(joined(&multiplied).contains("instance XM1_1 has a multiplier"));

        let model = text.replace(
            "XM3_1 x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5",
            "XM3_1 x1 x1 vss vss sky130_fd_pr__pfet_g5v0d10v5",
        );
        assert!(joined(&model).contains("instance XM3_1 is a sky130_fd_pr__pfet_g5v0d10v5"));

        let library = format!(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n{text}");
        assert!(joined(&library).contains("would fix the models of every corner"));

        let swapped = text.replace(".subckt opamp_miller inp inn out", ".subckt opamp_miller inn inp out");
        assert!(joined(&swapped).contains("has ports inn inp out bias_p bias_n vdd vss"));

        assert!(joined("* nothing\n").contains("no '.subckt opamp_miller'"));

        // Continuation lines are joined
        let continued = text.replace(
            "XM7_4 out bias_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4",
            "XM7_4 out bias_p vdd vdd\n+ sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4",
        );
        assert_eq!(joined(&continued), "");
    }

    #[test]
    fn missing_predictions_or_netlist_fails() {
        println!("predictions: a missing predictions file and a missing netlist fail with their paths");
        let text = message(load(&case("nokit.predictions.toml")));
        assert!(text.contains("nokit.predictions.toml") && text.contains("no predictions file"), "{text}");

        let file = scratch("no_netlist.toml");
        let body = fs::read_to_string(case("sizer_check_standin.toml")).unwrap();
        fs::write(&file, body.replace("tests/cases/sizer_check_standin.spice", "/nokit/opamp_miller.spice")).unwrap();
        let text = message(load(&file));
        assert!(text.contains("cannot read the netlist /nokit/opamp_miller.spice"), "{text}");
        let _ = fs::remove_file(&file);
    }

    #[test]
    fn library_needs_pdk_root() {
        println!("library: an unset or empty PDK_ROOT and one without the library fail");
        assert!(message(library(None)).contains("PDK_ROOT is not set"));
        assert!(message(library(Some(OsStr::new("")))).contains("PDK_ROOT is not set"));
        let text = message(library(Some(OsStr::new("/nokit"))));
        assert!(text.contains("/nokit/sky130A/libs.tech/combined/sky130.lib.spice"), "{text}");
    }

    #[test]
    fn missing_simulator_fails() {
        println!("run: a simulator that is not on PATH fails and names the log");
        let folder = scratch("nokit_run");
        let text = message(run_corner("nokit-ngspice", "title\n.end\n", &folder, &vectors(), 27.0));
        assert!(text.contains("cannot be started") && text.contains(LOG), "{text}");
        let _ = fs::remove_dir_all(&folder);
        assert!(message(simulator_version("nokit-ngspice")).contains("must be on PATH"));
    }

    #[test]
    fn numbers_for_the_deck() {
        println!("deck: numbers are rounded to ten digits and large or small ones are written with an exponent");
        assert_eq!(number(1.65 - 1.2), "0.45");
        assert_eq!(number(27.0), "27");
        assert_eq!(number(-40.0), "-40");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(1e12), "1e12");
        assert_eq!(number(1e-3), "0.001");
        assert_eq!(number(2.5e-4), "2.5e-4");
        assert!((START_HZ * 10f64.powi(DECADES as i32) / STOP_HZ - 1.0).abs() < 1e-12);
    }

    #[test]
    fn report_paths_are_relative() {
        println!("report: paths below the working folder are shown relative to it, others in full");
        let here = std::env::current_dir().unwrap();
        assert_eq!(shown(&here.join("build/size")), "build/size");
        assert_eq!(shown(Path::new("build/size")), "build/size");
        assert_eq!(shown(Path::new("/opt/pdk/sky130A")), "/opt/pdk/sky130A");
    }

    #[test]
    fn command_line_errors() {
        println!("command: a flag without a value, a repeated flag, an unknown option and two files fail");
        assert!(parse_options(&["p.toml".into(), "--runs".into()]).is_err());
        assert!(parse_options(&["p.toml".into(), "--runs".into(), "a".into(), "--runs".into(), "b".into()]).is_err());
        assert!(parse_options(&["p.toml".into(), "--verbose".into()]).is_err());
        assert!(parse_options(&["a.toml".into(), "b.toml".into()]).is_err());
        let options = parse_options(&[]).unwrap();
        assert_eq!(options.predictions, PathBuf::from(PREDICTIONS));
        assert_eq!(options.runs, PathBuf::from(RUNS));
        let options = parse_options(&["p.toml".into(), "--commit".into(), "abc".into()]).unwrap();
        assert_eq!(options.commit.as_deref(), Some("abc"));
        assert_eq!(options.predictions, PathBuf::from("p.toml"));
    }
}
