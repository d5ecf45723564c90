// One-point check of the gm/ID tables

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use super::run::{Terminal, OFFSET_V};
use super::sweep::{Device, Polarity, Sweep};
use super::table::{CurveKey, Row, Table, TERMINAL_COLUMNS};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::cli::parse_arguments;
use nil_drift_base::own_check::{
    self, absolute, cell, percent_cell, reports_failure, same, scientific, settle_report, shown,
    verdict, Folder, DECK, SIMULATOR,
};

const USAGE: &str = "usage: nil-drift check-point SWEEP [--tables DIR] [--runs DIR] [--report FILE] [--commit HASH]";

const LENGTH_UM: f64 = 2.0;
const TEMP_C: f64 = 27.0;
const VGS: f64 = 1.2;
const VDS: f64 = 1.65;
const LIMIT: f64 = 0.01;

// The deck runs one .op at VDS and one at VDS + 10 mV, whose plots ngspice names op1 and op2
const OP_RUNS: usize = 2;
const PLOTS: [&str; OP_RUNS] = ["op1", "op2"];
use super::run::SOLVER_OPTIONS as SOLVER;

// Widen the limit by the rounding of binary fractions, so that 99 uS against 100 uS
// counts as exactly 1 % and passes.
const ROUNDING: f64 = 1e-12;

const TABLES: &str = "build/gmid";
const RUNS: &str = "build/runs/gmid_point";

// Decimals of the printed numbers and errors
const DECIMALS: usize = 5;
const PERCENT_DECIMALS: usize = 4;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Figure {
    Id,
    Gm,
    Gds,
    IdTerm,
    GdsTerm,
}

pub const FIGURES: [Figure; 5] = [Figure::Id, Figure::Gm, Figure::Gds, Figure::IdTerm, Figure::GdsTerm];

/// Figures of the device's internal instance, which ngspice prints as device parameters.
pub const INSTANCE_FIGURES: [Figure; 3] = [Figure::Id, Figure::Gm, Figure::Gds];

impl Figure {
    /// Name of the figure in messages; for an instance figure, the device parameter in ngspice.
    pub fn parameter(self) -> &'static str {
        match self {
            Figure::Id => "id",
            Figure::Gm => "gm",
            Figure::Gds => "gds",
            Figure::IdTerm => "id_term",
            Figure::GdsTerm => "gds_term",
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Figure::Id => "ID (A)",
            Figure::Gm => "gm (S)",
            Figure::Gds => "gds (S)",
            Figure::IdTerm => "ID term (A)",
            Figure::GdsTerm => "gds term (S)",
        }
    }

    fn of_table(self, row: &Row, terminal: Option<&Terminal>) -> Option<f64> {
        match self {
            Figure::Id => Some(row.id),
            Figure::Gm => Some(row.gm),
            Figure::Gds => Some(row.gds),
            Figure::IdTerm => terminal.map(|terminal| terminal.id),
            Figure::GdsTerm => terminal.map(|terminal| terminal.gds),
        }
    }

    fn of_op(self, op: &OpPoint) -> f64 {
        match self {
            Figure::Id => op.id,
            Figure::Gm => op.gm,
            Figure::Gds => op.gds,
            Figure::IdTerm => op.id_term,
            Figure::GdsTerm => op.gds_term,
        }
    }

    /// The .op value as it is compared. The terminal conductance is already worked out from
    /// magnitudes, so it keeps its sign, and a current that falls as VDS rises fails.
    fn measured(self, value: f64) -> f64 {
        match self {
            Figure::GdsTerm => value,
            _ => value.abs(),
        }
    }
}

/// One device after the two .op runs: ID, gm and gds as ngspice printed them after the first,
/// and the drain terminal's current, with their signs, and its conductance.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OpPoint {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub id_term: f64,
    pub gds_term: f64,
}

/// One figure of one device in one corner. A value is None where it could not be had.
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub corner: String,
    pub device: String,
    pub figure: Figure,
    pub table: Option<f64>,
    pub op: Option<f64>,
}

impl Line {
    /// The .op value as compared: a magnitude, or the terminal conductance with its sign.
    pub fn measured(&self) -> Option<f64> {
        self.op.map(|value| self.figure.measured(value))
    }

    /// Error of the table value relative to the magnitude of the .op value.
    pub fn error(&self) -> Option<f64> {
        let (table, op) = (self.table?, self.measured()?);
        if !(table.is_finite() && op.is_finite() && op > 0.0) {
            return None;
        }
        Some((table - op) / op)
    }

    pub fn pass(&self) -> bool {
        match (self.table, self.measured()) {
            (Some(table), Some(op)) => op > 0.0 && within(table, op),
            _ => false,
        }
    }

    fn name(&self) -> String {
        format!("{} {} {}", self.corner, self.device, self.figure.parameter())
    }
}

#[derive(Debug)]
pub struct Judgement {
    pub lines: Vec<Line>,
    pub causes: Vec<String>,
    pub worst: Option<usize>,
    pub pass: bool,
}

struct Options {
    sweep: PathBuf,
    tables: PathBuf,
    runs: PathBuf,
    report: Option<PathBuf>,
    commit: Option<String>,
}

// Comparison

/// True where the table value lies within 1 % of the magnitude of the .op value, the limit included.
pub fn within(table: f64, op: f64) -> bool {
    let op = op.abs();
    table.is_finite() && op.is_finite() && op > 0.0 && (table - op).abs() <= LIMIT * op * (1.0 + ROUNDING)
}

/// The drain terminal's conductance from its current at VDS and at VDS + 10 mV, in magnitudes.
pub fn terminal_conductance(at_vds: f64, raised: f64) -> f64 {
    (raised.abs() - at_vds.abs()) / OFFSET_V
}

/// The five lines of one device in one corner.
pub fn compare(
    corner: &str,
    device: &str,
    table: Option<&Row>,
    terminal: Option<&Terminal>,
    op: Option<&OpPoint>,
) -> Vec<Line> {
    FIGURES
        .iter()
        .map(|&figure| Line {
            corner: corner.to_string(),
            device: device.to_string(),
            figure,
            table: table.and_then(|row| figure.of_table(row, terminal)),
            op: op.map(|point| figure.of_op(point)),
        })
        .collect()
}

/// The lines of every device in one corner, and the causes of what could not be looked up.
pub fn compare_corner(
    corner: &str,
    devices: &[Device],
    table: Option<&Table>,
    points: Option<&[OpPoint]>,
) -> (Vec<Line>, Vec<String>) {
    let mut lines = Vec::new();
    let mut causes = Vec::new();

    // Name a table without the terminal columns once, not once a device
    let terminal_ready = match table.map(require_terminal) {
        Some(Err(err)) => {
            causes.push(err.to_string());
            false
        }
        Some(Ok(())) => true,
        None => false,
    };

    for (index, device) in devices.iter().enumerate() {
        let row = table.and_then(|table| match table_point(table, &device.name) {
            Ok(row) => Some(row),
            Err(err) => {
                causes.push(err.to_string());
                None
            }
        });
        let terminal = match table {
            Some(table) if terminal_ready && row.is_some() => match table_terminal(table, &device.name) {
                Ok(terminal) => Some(terminal),
                Err(err) => {
                    causes.push(err.to_string());
                    None
                }
            },
            _ => None,
        };
        let op = points.and_then(|points| points.get(index));
        lines.extend(compare(corner, &device.name, row.as_ref(), terminal.as_ref(), op));
    }
    (lines, causes)
}

/// Index of the measured line with the largest error magnitude; the first one on a tie.
pub fn worst(lines: &[Line]) -> Option<usize> {
    own_check::worst(lines, Line::error)
}

/// Judge the lines; `causes` holds what could not be measured or read.
pub fn judge(lines: Vec<Line>, mut causes: Vec<String>) -> Judgement {
    for line in &lines {
        if line.pass() {
            continue;
        }
        match (line.table, line.op, line.error()) {
            (Some(table), Some(_), Some(error)) => causes.push(format!(
                "{}: table {} against .op {}, {:+.4} % is outside ±{} %",
                line.name(),
                scientific(table, DECIMALS),
                scientific(line.measured().unwrap_or(f64::NAN), DECIMALS),
                100.0 * error,
                100.0 * LIMIT
            )),
            (Some(table), Some(op), None) => causes.push(format!(
                "{}: table {} against .op {} gives no relative error",
                line.name(),
                scientific(table, DECIMALS),
                scientific(op, DECIMALS)
            )),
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

// Sweep and table

/// The sweep must hold the bias of the check, or the table cannot hold it either.
pub fn check_sweep(sweep: &Sweep, text: &str) -> Result<()> {
    let at = |key: &str, message: String| Error::at_key(&sweep.path, text, key, message);
    let listed = |values: &[f64]| values.iter().map(|value| format!("{value}")).collect::<Vec<_>>().join(", ");

    if !sweep.lengths_um.iter().any(|length| same(*length, LENGTH_UM, 1e3)) {
        return Err(at(
            "lengths_um",
            format!("the one-point check needs L = {LENGTH_UM} um, and the sweep has {}", listed(&sweep.lengths_um)),
        ));
    }
    if !sweep.temperatures.iter().any(|temp| same(*temp, TEMP_C, 1e3)) {
        return Err(at(
            "temperatures_c",
            format!("the one-point check needs {TEMP_C} °C, and the sweep has {}", listed(&sweep.temperatures)),
        ));
    }
    if !sweep.vds.iter().any(|vds| same(*vds, VDS, 1e6)) {
        return Err(at(
            "vds_v",
            format!("the one-point check needs VDS = {VDS} V, and the sweep has {}", listed(&sweep.vds)),
        ));
    }
    if sweep.vsb != 0.0 {
        return Err(at("vsb_v", format!("the one-point check needs VSB = 0 V, and the sweep has {} V", sweep.vsb)));
    }
    let steps = (VGS - sweep.vgs_start) / sweep.vgs_step;
    if VGS < sweep.vgs_start - 1e-9 || VGS > sweep.vgs_stop + 1e-9 || (steps - steps.round()).abs() > 1e-6 {
        return Err(at(
            "vgs_v",
            format!(
                "the one-point check needs VGS = {VGS} V on the grid, and the sweep runs {} to {} V by {} V",
                sweep.vgs_start, sweep.vgs_stop, sweep.vgs_step
            ),
        ));
    }
    Ok(())
}

/// Load a corner's table and check that it was made for this corner and width.
pub fn load_table(folder: &Path, corner: &str, width_um: f64) -> Result<Table> {
    let path = folder.join(format!("{corner}.csv"));
    if !path.is_file() {
        return Err(Error::in_file(&path, format!("there is no gm/ID table for corner {corner} (run nil-drift char)")));
    }
    let table = Table::load(&path)?;
    if table.corner != corner {
        return Err(Error::in_file(&path, format!("the header names corner {}, not {corner}", table.corner)));
    }
    if !same(table.width_um, width_um, 1e3) {
        return Err(Error::in_file(
            &path,
            format!("the table was made at W = {} um, and the sweep gives {width_um} um", table.width_um),
        ));
    }
    if let Some(vsb) = table.header.get("vsb_v") {
        if vsb.parse::<f64>().ok() != Some(0.0) {
            return Err(Error::in_file(&path, format!("the table was made at VSB = {vsb} V, not 0 V")));
        }
    }
    Ok(table)
}

/// The table's row at the bias of the check.
pub fn table_point(table: &Table, device: &str) -> Result<Row> {
    table.point(&CurveKey::new(device, LENGTH_UM, TEMP_C, VDS), VGS)
}

/// A table made before the drain terminal's columns cannot be checked, and must be built again.
pub fn require_terminal(table: &Table) -> Result<()> {
    if table.has_terminal() {
        return Ok(());
    }
    Err(Error::in_file(
        &table.path,
        format!(
            "the table has no drain-terminal columns {} and {} on every curve, so id_term and gds_term \
             cannot be checked; rebuild it with nil-drift char",
            TERMINAL_COLUMNS[0], TERMINAL_COLUMNS[1]
        ),
    ))
}

/// The drain terminal's current and conductance at the bias of the check, for the table's width.
pub fn table_terminal(table: &Table, device: &str) -> Result<Terminal> {
    require_terminal(table)?;
    let point = table.at_vgs(device, LENGTH_UM, TEMP_C, VDS, VGS)?;
    match (point.terminal_id_w, point.terminal_gds_w) {
        (Some(id_w), Some(gds_w)) => Ok(Terminal { id: id_w * table.width_um, gds: gds_w * table.width_um }),
        _ => Err(Error::in_file(
            &table.path,
            format!(
                "the table holds no drain-terminal values for {device} at L = {LENGTH_UM} um, {TEMP_C} °C, \
                 VDS = {VDS} V; rebuild it with nil-drift char"
            ),
        )),
    }
}

// Deck

/// Instance names, one a device: Xn1, Xn2 for nfets, Xp1 for pfets.
pub fn instances(sweep: &Sweep) -> Vec<String> {
    let (mut nfets, mut pfets) = (0, 0);
    sweep
        .devices
        .iter()
        .map(|device| match device.polarity {
            Polarity::N => {
                nfets += 1;
                format!("Xn{nfets}")
            }
            Polarity::P => {
                pfets += 1;
                format!("Xp{pfets}")
            }
        })
        .collect()
}

/// The vector that ngspice prints for a figure of a device.
pub fn vector(inner: &str, figure: Figure) -> String {
    format!("@{inner}[{}]", figure.parameter())
}

/// Flattened names of the transistors, in the order of the sweep's devices.
pub fn inner_names(sweep: &Sweep) -> Vec<String> {
    sweep.devices.iter().zip(instances(sweep)).map(|(device, instance)| device.inner(&instance)).collect()
}

/// Drain sense sources, in the order of the sweep's devices: Vsn1 beside Xn1.
pub fn senses(sweep: &Sweep) -> Vec<String> {
    instances(sweep).iter().map(|instance| format!("Vs{}", instance[1..].to_lowercase())).collect()
}

/// The vector that ngspice prints for a sense source's current in one of the .op plots.
pub fn current_vector(plot: &str, sense: &str) -> String {
    format!("{plot}.i({})", sense.to_lowercase())
}

/// What the log is read for: a device's flattened name and its drain sense source.
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub inner: String,
    pub sense: String,
}

/// The probes of every device, in the order of the sweep's devices.
pub fn probes(sweep: &Sweep) -> Vec<Probe> {
    inner_names(sweep).into_iter().zip(senses(sweep)).map(|(inner, sense)| Probe { inner, sense }).collect()
}

impl Probe {
    /// The printed vectors, in lower case: ID, gm and gds, then the current at VDS and at VDS + 10 mV.
    fn vectors(&self) -> [String; 5] {
        let [id, gm, gds] = INSTANCE_FIGURES.map(|figure| vector(&self.inner, figure).to_lowercase());
        let [low, high] = PLOTS.map(|plot| current_vector(plot, &self.sense));
        [id, gm, gds, low, high]
    }
}

/// A voltage for the deck, to the microvolt, so that 1.65 + 0.01 reads 1.66.
fn volts(value: f64) -> String {
    format!("{}", (value * 1e6).round() / 1e6)
}

/// A corner's deck: each device is a circuit of its own, sharing only ground.
pub fn deck(sweep: &Sweep, corner: &str, library: &Path) -> String {
    let mut deck = String::new();
    let _ = writeln!(deck, "gm/ID one-point check, corner {corner}");
    let _ = writeln!(deck, ".lib \"{}\" {corner}", library.display());
    let _ = writeln!(deck, ".option temp={TEMP_C}");

    // Sources and the drain's sense source of each device
    let mut drains = Vec::new();
    for ((device, instance), sense) in sweep.devices.iter().zip(instances(sweep)).zip(senses(sweep)) {
        let tag = instance[1..].to_lowercase();
        let sign = match device.polarity {
            Polarity::N => "",
            Polarity::P => "-",
        };
        let _ = writeln!(deck, "\n* {}", device.name);
        let _ = writeln!(deck, "{instance} xd{tag} g{tag} 0 0 {} w={} l={LENGTH_UM}", device.name, sweep.width_um);
        let _ = writeln!(deck, "{sense} d{tag} xd{tag} 0");
        let _ = writeln!(deck, "Vg{tag} g{tag} 0 {sign}{VGS}");
        let _ = writeln!(deck, "Vd{tag} d{tag} 0 {sign}{VDS}");
        drains.push(format!("vd{tag} dc = {sign}{}", volts(VDS + OFFSET_V)));
    }

    // Tighten the solver as the table's deck does, because the terminal conductance is the
    // difference of two solutions 10 mV apart
    let _ = writeln!(deck, "\n{SOLVER}");

    // Instance figures at VDS
    deck.push_str("\n.control\nset num_threads=1\noption numdgt=10\nop\n");
    for inner in inner_names(sweep) {
        for figure in INSTANCE_FIGURES {
            let _ = writeln!(deck, "print {}", vector(&inner, figure));
        }
    }

    // Raise each drain by 10 mV and print both runs' currents, by plot so that no name repeats
    for drain in &drains {
        let _ = writeln!(deck, "alter {drain}");
    }
    deck.push_str("op\n");
    for sense in senses(sweep) {
        for plot in PLOTS {
            let _ = writeln!(deck, "print {}", current_vector(plot, &sense));
        }
    }
    deck.push_str(".endc\n\n.end\n");
    deck
}

// ngspice output

/// Read the .op values of each device from an ngspice log; every problem found is listed.
pub fn parse_output(log: &Path, text: &str, probes: &[Probe]) -> Result<Vec<OpPoint>> {
    if text.trim().is_empty() {
        return Err(Error::in_file(log, "ngspice wrote no output"));
    }
    let mut problems = Vec::new();
    let names: Vec<[String; 5]> = probes.iter().map(Probe::vectors).collect();
    let mut values: Vec<[Option<f64>; 5]> = vec![[None; 5]; probes.len()];
    let mut temperatures = Vec::new();

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if reports_failure(line) {
            problems.push(format!("line {number}: ngspice reported '{line}'"));
        }

        // Analysis temperature
        if let Some(rest) = line.strip_prefix("Doing analysis at TEMP =") {
            let value = rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok());
            match value {
                Some(_) if temperatures.len() == OP_RUNS => problems.push(format!(
                    "line {number}: an analysis temperature beyond the {OP_RUNS} of the deck's .op runs"
                )),
                Some(value) => temperatures.push((value, number)),
                None => problems.push(format!("line {number}: cannot read the temperature from '{line}'")),
            }
            continue;
        }

        // Printed vectors
        let lower = line.to_lowercase();
        for (device, vectors) in names.iter().enumerate() {
            for (slot, name) in vectors.iter().enumerate() {
                own_check::read_printed(line, &lower, number, name, &mut values[device][slot], &mut problems);
            }
        }
    }

    // Completeness
    if temperatures.is_empty() {
        problems.push("the log names no analysis temperature ('Doing analysis at TEMP = ...')".into());
    } else if temperatures.len() < OP_RUNS {
        problems.push(format!(
            "the log names {} analysis temperature where the deck runs {OP_RUNS} .op (the second .op may have failed)",
            temperatures.len()
        ));
    }
    for (value, number) in &temperatures {
        if !same(*value, TEMP_C, 1e3) {
            problems.push(format!("line {number}: the analysis ran at {value} °C, not {TEMP_C} °C"));
        }
    }
    let mut missing = Vec::new();
    for (device, vectors) in names.iter().enumerate() {
        for (slot, name) in vectors.iter().enumerate() {
            if values[device][slot].is_none() {
                missing.push(name.clone());
            }
        }
    }
    if !missing.is_empty() {
        problems.push(format!("no value of {} (the .op may have failed)", missing.join(", ")));
    }
    if !problems.is_empty() {
        return Err(Error::in_file(log, problems.join("; ")));
    }
    Ok(values
        .iter()
        .map(|slots| {
            let [id, gm, gds, low, high] = slots.map(Option::unwrap);
            OpPoint { id, gm, gds, id_term: low, gds_term: terminal_conductance(low, high) }
        })
        .collect())
}

// Runs

/// Run one corner in its own folder and read its .op values.
pub fn run_corner(simulator: &str, sweep: &Sweep, corner: &str, folder: &Path, library: &Path) -> Result<Vec<OpPoint>> {
    let probes = probes(sweep);
    own_check::run_deck(simulator, &deck(sweep, corner, library), folder, |log, text| parse_output(log, text, &probes))
}

/// Run the corners side by side, at most `workers` at once, and return their outcomes in order.
fn run_corners(sweep: &Sweep, runs: &Path, library: &Path, workers: usize) -> Vec<Result<Vec<OpPoint>>> {
    let corners = &sweep.corners;
    own_check::parallel(corners.len(), workers, |index| {
        let corner = &corners[index];
        let folder = runs.join(corner);
        println!("check-point: {corner}: ngspice -b {DECK} in {}", folder.display());
        let outcome = run_corner(SIMULATOR, sweep, corner, &folder, library);
        match &outcome {
            Ok(_) => println!("check-point: {corner}: .op read"),
            Err(_) => println!("check-point: {corner}: ngspice run failed"),
        }
        outcome
    })
}

// Output

/// The cells of a line in the printed table and the report.
fn cells(line: &Line) -> [String; 7] {
    [
        line.corner.clone(),
        line.device.clone(),
        line.figure.label().to_string(),
        cell(line.table, DECIMALS),
        cell(line.measured(), DECIMALS),
        percent_cell(line.error(), PERCENT_DECIMALS),
        verdict(line.pass()).to_string(),
    ]
}

fn worst_sentence(judgement: &Judgement) -> String {
    match judgement.worst {
        Some(index) => {
            let line = &judgement.lines[index];
            format!(
                "worst error {:+.4} % ({}, {}, {}), limit ±{} %",
                100.0 * line.error().unwrap_or(f64::NAN),
                line.corner,
                line.device,
                line.figure.parameter(),
                100.0 * LIMIT
            )
        }
        None => "no figure was measured, so there is no worst error".into(),
    }
}

fn text_table(judgement: &Judgement) -> String {
    let width = judgement.lines.iter().map(|line| line.device.len()).max().unwrap_or(6).max(6);
    let labels = FIGURES.iter().map(|figure| figure.label().len()).max().unwrap_or(7);
    let mut out = String::new();
    let _ = writeln!(
        out,
        "{:<8}  {:<width$}  {:<labels$}  {:>12}  {:>12}  {:>9}  verdict",
        "corner", "device", "figure", "table", ".op", "error (%)"
    );
    for line in &judgement.lines {
        let [corner, device, figure, table, op, error, verdict] = cells(line);
        let _ = writeln!(
            out,
            "{corner:<8}  {device:<width$}  {figure:<labels$}  {table:>12}  {op:>12}  {error:>9}  {verdict}"
        );
    }
    out
}

fn markdown_report(options: &Options, sweep: &Sweep, simulator: &str, judgement: &Judgement) -> String {
    let mut out = String::new();
    out.push_str("# One-point check of the gm/ID tables\n\n");
    let _ = writeln!(
        out,
        "For every corner, ngspice ran an `.op` of each device alone, and its ID, gm and gds are compared \
         with the row of the gm/ID table at the same bias. The table values must lie within {} % of the \
         `.op` values. The pfet is biased with negative gate and drain voltages, and magnitudes are compared.\n",
        100.0 * LIMIT
    );
    let _ = writeln!(
        out,
        "The drain terminal's current (ID term) is read from a 0 V source in series with the drain, and its \
         conductance (gds term) is the rise of that current over a second `.op` at VDS + {} mV, divided by \
         {} mV. They hold the substrate current that the instance's ID and gds leave out, and are compared \
         with the table's `{}` and `{}` within the same limit.\n",
        1e3 * OFFSET_V,
        1e3 * OFFSET_V,
        TERMINAL_COLUMNS[0],
        TERMINAL_COLUMNS[1]
    );

    out.push_str("| Item | Value |\n| --- | --- |\n");
    let _ = writeln!(out, "| Sweep | `{}` |", shown(&sweep.path));
    let _ = writeln!(out, "| Tables | `{}` |", shown(&options.tables));
    let _ = writeln!(out, "| Run folders | `{}` |", shown(&options.runs.join("CORNER")));
    let _ = writeln!(out, "| Model library | `{}` |", shown(&sweep.library));
    let _ = writeln!(out, "| Simulator | {simulator}, one process and one thread a corner |");
    let _ = writeln!(out, "| Corners | {} |", sweep.corners.join(", "));
    let _ = writeln!(
        out,
        "| Bias | W = {} um, L = {LENGTH_UM} um, one finger, VGS = {VGS} V, VDS = {VDS} V, VSB = 0 V, {TEMP_C} °C |",
        sweep.width_um
    );
    let _ = writeln!(out, "| Solver | `{SOLVER}` |");
    out.push_str(&own_check::commit_row(options.commit.as_deref()));
    out.push('\n');

    out.push_str("| Corner | Device | Figure | Table | .op | Error (%) | Verdict |\n");
    out.push_str("| --- | --- | --- | ---: | ---: | ---: | --- |\n");
    for line in &judgement.lines {
        let _ = writeln!(out, "| {} |", cells(line).join(" | "));
    }
    out.push('\n');

    if let Some(index) = judgement.worst {
        let line = &judgement.lines[index];
        let _ = writeln!(
            out,
            "The worst error is {:+.4} % ({} of {} in corner {}), so the check {}.",
            100.0 * line.error().unwrap_or(f64::NAN),
            line.figure.parameter(),
            line.device,
            line.corner,
            if judgement.pass { "passes" } else { "fails" }
        );
    }
    out
}

// Command line

fn parse_options(args: &[String]) -> Result<Options> {
    let mut arguments = parse_arguments(args, &["--tables", "--runs", "--report", "--commit"], "SWEEP", USAGE)?;
    let Some(sweep) = arguments.file.take() else {
        return Err(Error::usage(USAGE));
    };
    Ok(Options {
        sweep,
        tables: arguments.path("--tables").unwrap_or_else(|| PathBuf::from(TABLES)),
        runs: arguments.path("--runs").unwrap_or_else(|| PathBuf::from(RUNS)),
        report: arguments.path("--report"),
        commit: arguments.value("--commit"),
    })
}

pub fn main(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;

    // Read the sweep
    let sweep = Sweep::load(&options.sweep)?;
    let text = fs::read_to_string(&options.sweep)
        .map_err(|err| Error::in_file(&options.sweep, format!("cannot read the sweep file: {err}")))?;
    check_sweep(&sweep, &text)?;
    let library = absolute(&sweep.library);
    let simulator = own_check::simulator_for_runs(SIMULATOR, &options.runs)?;

    // Run the corners
    let workers = own_check::workers(sweep.corners.len());
    println!("check-point: {}", options.sweep.display());
    println!(
        "check-point: {} corners, {workers} at once, {simulator}, W = {} um, L = {LENGTH_UM} um, \
         VGS = {VGS} V, VDS = {VDS} V, {TEMP_C} °C",
        sweep.corners.len(),
        sweep.width_um
    );
    let outcomes = run_corners(&sweep, &options.runs, &library, workers);

    // Compare with the tables
    let mut lines = Vec::new();
    let mut causes = Vec::new();
    for (corner, outcome) in sweep.corners.iter().zip(outcomes) {
        let table = load_table(&options.tables, corner, sweep.width_um);
        if let Err(err) = &table {
            causes.push(err.to_string());
        }
        let points = match outcome {
            Ok(points) => Some(points),
            Err(err) => {
                causes.push(err.to_string());
                None
            }
        };
        let (corner_lines, corner_causes) =
            compare_corner(corner, &sweep.devices, table.as_ref().ok(), points.as_deref());
        lines.extend(corner_lines);
        causes.extend(corner_causes);
    }
    let judgement = judge(lines, causes);

    print!("{}", text_table(&judgement));
    println!("check-point: {}", worst_sentence(&judgement));

    // Write the report on a pass only
    settle_report(options.report.as_deref(), judgement.pass, Folder::Make, "check-point: report", || {
        markdown_report(&options, &sweep, &simulator, &judgement)
    })?;

    if !judgement.pass {
        for cause in &judgement.causes {
            println!("check-point: FAIL: {cause}");
        }
        return Err(Error::new(format!(
            "the one-point check fails on {} of {} figures, for {} causes listed above; the first: {}",
            judgement.lines.iter().filter(|line| !line.pass()).count(),
            judgement.lines.len(),
            judgement.causes.len(),
            judgement.causes.first().map(String::as_str).unwrap_or("none recorded")
        )));
    }
    println!("check-point: pass");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use nil_drift_base::testing::{case, scratch_file};
    use crate::gmid::sweep::Device;
    use nil_drift_base::own_check::{simulator_version, LOG};

    fn scratch(name: &str) -> PathBuf {
        scratch_file("point", name)
    }

    fn sweep() -> Sweep {
        Sweep {
            path: PathBuf::from("inline.toml"),
            pdk: PathBuf::from("/opt/pdk/sky130A"),
            library: PathBuf::from("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"),
            corners: vec!["tt".into(), "ss".into()],
            temperatures: vec![-40.0, 27.0, 125.0],
            width_um: 5.0,
            lengths_um: vec![0.5, 1.0, 2.0, 4.0, 8.0],
            vds: vec![0.1, 0.3, 0.6, 1.0, 1.65, 2.5, 3.3],
            vsb: 0.0,
            vgs_start: 0.0,
            vgs_stop: 3.3,
            vgs_step: 0.01,
            devices: vec![
                Device { name: "sky130_fd_pr__nfet_g5v0d10v5".into(), polarity: Polarity::N },
                Device { name: "sky130_fd_pr__pfet_g5v0d10v5".into(), polarity: Polarity::P },
            ],
        }
    }

    fn tt_probes() -> Vec<Probe> {
        probes(&sweep())
    }

    /// A line of gm with the table at `table` against the .op at `op`.
    fn gm_line(table: f64, op: f64) -> Line {
        figure_line(Figure::Gm, table, op)
    }

    fn figure_line(figure: Figure, table: f64, op: f64) -> Line {
        Line { corner: "tt".into(), device: "nfet".into(), figure, table: Some(table), op: Some(op) }
    }

    fn read_case(name: &str) -> Result<Vec<OpPoint>> {
        let file = case(name);
        parse_output(&file, &fs::read_to_string(&file).unwrap(), &tt_probes())
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        match result {
            Ok(value) => panic!("expected an error, got {value:?}"),
            Err(err) => err.to_string(),
        }
    }

    #[test]
    fn hand_calculation_at_one_point() {
        println!("hand value: table gm 100 uS against .op 99 uS is +1.0101 % and fails; 99 uS against 100 uS is -1 %");
        // (100 - 99) / 99 = +1.0101 %; taken relative to the table it would be +1.0000 %
        let line = gm_line(100e-6, 99e-6);
        let error = line.error().unwrap();
        assert!((100.0 * error - 1.010101).abs() < 1e-5, "got {error}");
        assert!(!line.pass());

        // The other way round is -1.0000 %, on the limit and so a pass
        let line = gm_line(99e-6, 100e-6);
        assert!((100.0 * line.error().unwrap() + 1.0).abs() < 1e-9);
        assert!(line.pass());

        // A factor of 2 in either value is far outside
        assert!(!gm_line(200e-6, 100e-6).pass());
        assert!(!gm_line(100e-6, 200e-6).pass());
    }

    #[test]
    fn limit_edges_with_the_table_too_high() {
        println!("limit: table 0.9999 % above the .op passes, 1.0001 % above fails, 1 % exactly passes");
        let op = 9.4629011466e-5;
        assert!(gm_line(op * 1.009999, op).pass());
        assert!(!gm_line(op * 1.010001, op).pass());
        assert!(gm_line(101.0, 100.0).pass());
    }

    #[test]
    fn limit_edges_with_the_table_too_low() {
        println!("limit: table 0.9999 % below the .op passes, 1.0001 % below fails, 1 % exactly passes");
        let op = 9.4629011466e-5;
        assert!(gm_line(op * 0.990001, op).pass());
        assert!(!gm_line(op * 0.989999, op).pass());
        assert!(gm_line(99.0, 100.0).pass());
    }

    #[test]
    fn negative_op_values_compare_as_magnitudes() {
        println!("limit: a pfet's negative .op value is compared by magnitude; a negative table value fails");
        let line = gm_line(2.1e-6, -2.1e-6);
        assert!(line.pass());
        assert_eq!(line.error(), Some(0.0));
        assert!(!gm_line(-2.1e-6, 2.1e-6).pass());
        assert!(!gm_line(1e-6, 0.0).pass());
        assert_eq!(gm_line(1e-6, 0.0).error(), None);
    }

    #[test]
    fn terminal_limit_edges_both_ways() {
        println!("limit: terminal ID and gds 0.9999 % off either way pass, 1.0001 % off fail, 1 % exactly passes");
        for (figure, op) in [(Figure::IdTerm, 2.0513120108e-05), (Figure::GdsTerm, 1.487889e-07)] {
            assert!(figure_line(figure, op * 1.009999, op).pass(), "{figure:?} 0.9999 % high");
            assert!(!figure_line(figure, op * 1.010001, op).pass(), "{figure:?} 1.0001 % high");
            assert!(figure_line(figure, op * 0.990001, op).pass(), "{figure:?} 0.9999 % low");
            assert!(!figure_line(figure, op * 0.989999, op).pass(), "{figure:?} 1.0001 % low");
            assert!(figure_line(figure, 101.0, 100.0).pass() && figure_line(figure, 99.0, 100.0).pass());
        }

        // The pfet's negative drain current counts by magnitude
        assert!(figure_line(Figure::IdTerm, 2.104024030e-06 * 1.009999, -2.104024030e-06).pass());
        assert!(!figure_line(Figure::IdTerm, 2.104024030e-06 * 1.010001, -2.104024030e-06).pass());

        // A judged terminal figure outside names itself, both values and its error
        let judgement = judge(vec![figure_line(Figure::GdsTerm, 1.0102e-7, 1e-7)], Vec::new());
        assert!(!judgement.pass);
        assert!(
            judgement.causes[0].contains("tt nfet gds_term: table 1.01020e-7 against .op 1.00000e-7, +1.0200 %"),
            "{}",
            judgement.causes[0]
        );
    }

    #[test]
    fn terminal_conductance_by_hand() {
        println!("hand value: 1.000e-6 A, then 1.00005e-6 A 10 mV higher, give 5e-9 S; swapped, -5e-9 S fails");
        let conductance = terminal_conductance(1.000e-6, 1.00005e-6);
        assert!((conductance - 5e-9).abs() < 5e-9 * 1e-6, "got {conductance}");

        // The pfet's negative currents give the same conductance
        let mirrored = terminal_conductance(-1.000e-6, -1.00005e-6);
        assert!((mirrored - 5e-9).abs() < 5e-9 * 1e-6, "got {mirrored}");

        // The order swapped gives a negative value, which fails against the table's 5 nS
        let swapped = terminal_conductance(1.00005e-6, 1.000e-6);
        assert!((swapped + 5e-9).abs() < 5e-9 * 1e-6, "got {swapped}");
        assert!(figure_line(Figure::GdsTerm, 5e-9, conductance).pass());
        assert!(!figure_line(Figure::GdsTerm, 5e-9, swapped).pass());
        assert_eq!(figure_line(Figure::GdsTerm, 5e-9, swapped).error(), None);
        let judgement = judge(vec![figure_line(Figure::GdsTerm, 5e-9, swapped)], Vec::new());
        assert!(judgement.causes[0].contains("gives no relative error"), "{}", judgement.causes[0]);

        // Twice or half the conductance is far outside
        assert!(!figure_line(Figure::GdsTerm, 2.0 * conductance, conductance).pass());
        assert!(!figure_line(Figure::GdsTerm, 0.5 * conductance, conductance).pass());
    }

    #[test]
    fn table_without_terminal_columns_fails() {
        println!(
            "table: a table without id_term_a and gds_term_s fails once, names itself and asks for nil-drift char"
        );
        let table = Table::load(&case("gmid_point_no_terminal.csv")).unwrap();
        assert!(!table.has_terminal());
        let text = message(require_terminal(&table));
        assert!(text.contains("gmid_point_no_terminal.csv"), "{text}");
        assert!(text.contains("no drain-terminal columns id_term_a and gds_term_s"), "{text}");
        assert!(text.contains("rebuild it with nil-drift char"), "{text}");
        assert!(
            message(table_terminal(&table, "sky130_fd_pr__nfet_g5v0d10v5")).contains("rebuild it with nil-drift char")
        );

        // The instance figures still compare, and the terminal figures fail without a table value
        let points = read_case("gmid_point_tt.txt").unwrap();
        let (lines, causes) = compare_corner("tt", &sweep().devices, Some(&table), Some(&points));
        assert_eq!(causes.len(), 1, "{causes:?}");
        assert_eq!(lines.len(), 10);
        for line in &lines {
            let terminal = matches!(line.figure, Figure::IdTerm | Figure::GdsTerm);
            assert_eq!(line.table.is_none(), terminal, "{line:?}");
            assert_eq!(line.pass(), !terminal, "{line:?}");
        }
        let judgement = judge(lines, causes);
        assert!(!judgement.pass);
        assert!(text_table(&judgement).contains("gds term (S)"));
    }

    #[test]
    fn terminal_values_of_the_case_table() {
        println!("table: the terminal ID and gds at VGS = 1.2 V are read for the table's width, not a row beside it");
        let table = Table::load(&case("gmid_point_tt.csv")).unwrap();
        assert!(table.has_terminal());
        let nfet = table_terminal(&table, "sky130_fd_pr__nfet_g5v0d10v5").unwrap();
        assert!((nfet.id / 2.0574659468323997e-05 - 1.0).abs() < 1e-12, "{nfet:?}");
        assert!((nfet.gds / 1.4774737769986473e-07 - 1.0).abs() < 1e-12, "{nfet:?}");
        let text = message(table_terminal(
            &Table::load(&case("gmid_point_no_point.csv")).unwrap(),
            "sky130_fd_pr__pfet_g5v0d10v5",
        ));
        assert!(text.contains("no curve for sky130_fd_pr__pfet_g5v0d10v5"), "{text}");
    }

    #[test]
    fn worst_error_first() {
        println!("worst: the largest error is found when it comes first");
        let lines = vec![gm_line(1.008, 1.0), gm_line(0.995, 1.0), gm_line(1.002, 1.0)];
        assert_eq!(worst(&lines), Some(0));
    }

    #[test]
    fn worst_error_last() {
        println!("worst: the largest error is found when it comes last, and a negative one counts by size");
        let lines = vec![gm_line(1.002, 1.0), gm_line(1.005, 1.0), gm_line(0.992, 1.0)];
        assert_eq!(worst(&lines), Some(2));
        let judgement = judge(lines, Vec::new());
        assert!(judgement.pass);
        assert!(worst_sentence(&judgement).contains("-0.8000 %"), "{}", worst_sentence(&judgement));
    }

    #[test]
    fn worst_error_skips_unmeasured_lines() {
        println!("worst: a line without a value has no error, yet fails the check");
        let mut lines = vec![gm_line(1.002, 1.0), gm_line(1.0, 1.0)];
        lines[1].op = None;
        assert_eq!(worst(&lines), Some(0));
        let judgement = judge(lines, vec!["tt: no .op".into()]);
        assert!(!judgement.pass);
    }

    #[test]
    fn unmeasured_figures_fail() {
        println!("judge: a device without a table row or an .op gives five failing lines");
        let row =
            Row { vgs: 1.2, id: 1e-5, gm: 1e-4, gds: 1e-7, cgg: 1e-14, gm_id: 10.0, id_w: 2e-6, gm_gds: 1e3, ft: 1e9 };
        let terminal = Terminal { id: 1e-5, gds: 1e-7 };
        let op = OpPoint { id: 1e-5, gm: 1e-4, gds: 1e-7, id_term: 1e-5, gds_term: 1e-7 };
        let without_op = compare("tt", "nfet", Some(&row), Some(&terminal), None);
        let without_row = compare("tt", "nfet", None, Some(&terminal), Some(&op));
        assert_eq!(without_op.len(), 5);
        assert!(without_op.iter().chain(&without_row).all(|line| !line.pass()));
        assert!(compare("tt", "nfet", Some(&row), Some(&terminal), Some(&op)).iter().all(Line::pass));
        assert!(!judge(without_op, Vec::new()).pass);
        assert!(!judge(Vec::new(), Vec::new()).pass);
    }

    #[test]
    fn judge_names_each_figure_outside() {
        println!("judge: a figure outside 1 % is named with both values and its error");
        let judgement = judge(vec![gm_line(100e-6, 99e-6), gm_line(1.0, 1.0)], Vec::new());
        assert!(!judgement.pass);
        assert_eq!(judgement.causes.len(), 1);
        assert!(judgement.causes[0].contains("tt nfet gm"), "{}", judgement.causes[0]);
        assert!(judgement.causes[0].contains("+1.0101 %"), "{}", judgement.causes[0]);
    }

    #[test]
    fn ngspice_log_is_read() {
        println!("log: the six .op values and four drain currents of an ngspice-45 run of the tt deck are read");
        let points = read_case("gmid_point_tt.txt").unwrap();
        assert_eq!(points.len(), 2);
        assert_eq!(points[0].id, 2.0513118382e-05);
        assert_eq!(points[0].gm, 9.4629011466e-05);
        assert_eq!(points[0].gds, 1.4964348965e-07);
        assert_eq!(points[0].id_term, 2.0513120108e-05);
        assert_eq!(points[1].id, 2.1040017969e-06);
        assert_eq!(points[1].gm, 1.8475241859e-05);
        assert_eq!(points[1].gds, 9.1833435300e-08);
        assert_eq!(points[1].id_term, -2.104024030e-06);

        // By hand: (2.0514607997e-05 - 2.0513120108e-05) / 10 mV and (2.104941075e-06 - 2.104024030e-06) / 10 mV
        assert!((points[0].gds_term - 1.487889e-07).abs() < 1e-13, "{}", points[0].gds_term);
        assert!((points[1].gds_term - 9.17045e-08).abs() < 1e-13, "{}", points[1].gds_term);
    }

    #[test]
    fn missing_op_value_fails() {
        println!("log: a log without the pfet's gds fails and names the vector and the log");
        let text = message(read_case("gmid_point_missing.txt"));
        assert!(text.contains("gmid_point_missing.txt"), "{text}");
        assert!(
            text.contains("no value of @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gds] (the .op may have failed)"),
            "{text}"
        );
    }

    #[test]
    fn missing_terminal_value_fails() {
        println!("log: a log without the pfet's drain current of the second .op fails and names the vector");
        let text = message(read_case("gmid_point_missing_terminal.txt"));
        assert!(text.contains("gmid_point_missing_terminal.txt"), "{text}");
        assert!(text.contains("no value of op2.i(vsp1) (the .op may have failed)"), "{text}");

        // A log without the nfet's current of the first .op fails the same way
        let file = case("gmid_point_tt.txt");
        let good = fs::read_to_string(&file).unwrap();
        let without: String =
            good.lines().filter(|line| !line.starts_with("op1.i(vsn1)")).map(|line| format!("{line}\n")).collect();
        let text = message(parse_output(&file, &without, &tt_probes()));
        assert!(text.contains("no value of op1.i(vsn1) (the .op may have failed)"), "{text}");

        // A garbled current fails with its line number
        let garbled = good.replace("op2.i(vsn1) = 2.0514607997e-05", "op2.i(vsn1) = 2.05146O7997e-05");
        let text = message(parse_output(&file, &garbled, &tt_probes()));
        assert!(text.contains("line 26: cannot read the value of op2.i(vsn1)"), "{text}");
    }

    #[test]
    fn garbled_output_line_fails() {
        println!("log: a garbled value of the nfet's gm fails with its line number");
        let text = message(read_case("gmid_point_garbled.txt"));
        assert!(text.contains("gmid_point_garbled.txt"), "{text}");
        assert!(text.contains("cannot read the value of @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm]"), "{text}");
        assert!(text.contains("line 14:"), "{text}");
    }

    #[test]
    fn empty_output_fails() {
        println!("log: an empty log fails");
        let file = case("gmid_point_empty.txt");
        let text = message(parse_output(&file, &fs::read_to_string(&file).unwrap(), &tt_probes()));
        assert!(text.contains("gmid_point_empty.txt") && text.contains("no output"), "{text}");
    }

    #[test]
    fn error_after_a_clean_exit_fails() {
        println!("log: an 'Error:' in the middle of a line, from a run that exited 0, fails");
        let file = case("gmid_point_error.txt");
        let text = message(parse_output(&file, &fs::read_to_string(&file).unwrap(), &tt_probes()));
        assert!(text.contains("ngspice reported"), "{text}");
        assert!(text.contains("no such device or model name"), "{text}");

        // An error line fails even where every value was printed
        let file = case("gmid_point_tt.txt");
        let good = fs::read_to_string(&file).unwrap();
        let text = message(parse_output(&file, &format!("{good}Error: nokit\n"), &tt_probes()));
        assert!(text.contains("ngspice reported 'Error: nokit'"), "{text}");
    }

    #[test]
    fn repeated_and_misplaced_lines_fail() {
        println!("log: a value printed twice, a wrong temperature, no temperature, one and three each fail");
        let file = case("gmid_point_tt.txt");
        let good = fs::read_to_string(&file).unwrap();
        let gds = good.lines().find(|line| line.contains("pfet_g5v0d10v5[gds]")).unwrap();

        let twice = format!("{good}{gds}\n");
        assert!(message(parse_output(&file, &twice, &tt_probes())).contains("printed a second time"));

        let hot = good.replace("TEMP = 27.000000", "TEMP = 125.000000");
        assert!(message(parse_output(&file, &hot, &tt_probes())).contains("ran at 125 °C"));

        let analysis = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000";
        let none = good.replace(analysis, "");
        assert!(message(parse_output(&file, &none, &tt_probes())).contains("no analysis temperature"));

        let one = good.replacen(analysis, "", 1);
        assert!(message(parse_output(&file, &one, &tt_probes()))
            .contains("names 1 analysis temperature where the deck runs 2 .op"));

        let three = format!("{good}{analysis}\n");
        assert!(message(parse_output(&file, &three, &tt_probes())).contains("beyond the 2 of the deck's .op runs"));
    }

    #[test]
    fn case_tables_agree_with_the_log_within_known_errors() {
        println!("compare: the test table against the tt log gives the errors it was made with; worst pfet gds -0.9 %");
        let table = Table::load(&case("gmid_point_tt.csv")).unwrap();
        let points = read_case("gmid_point_tt.txt").unwrap();
        let (lines, causes) = compare_corner("tt", &sweep().devices, Some(&table), Some(&points));
        assert!(causes.is_empty(), "{causes:?}");
        assert_eq!(lines.len(), 10);
        let errors: Vec<f64> = lines.iter().map(|line| 100.0 * line.error().unwrap()).collect();
        let made = [0.5, -0.25, 0.8, 0.3, -0.7, -0.6, 0.1, -0.9, -0.4, 0.6];
        assert_eq!(errors.len(), made.len());
        for (error, wanted) in errors.iter().zip(made) {
            assert!((error - wanted).abs() < 1e-6, "{errors:?}");
        }
        let judgement = judge(lines, causes);
        assert!(judgement.pass);
        assert_eq!(judgement.worst, Some(7));
        println!("{}", text_table(&judgement));
    }

    #[test]
    fn table_without_the_point_fails() {
        println!("table: a table without VGS 1.2 V for the nfet and without the pfet's curve fails for both");
        let table = Table::load(&case("gmid_point_no_point.csv")).unwrap();
        let nfet = message(table_point(&table, "sky130_fd_pr__nfet_g5v0d10v5"));
        assert!(nfet.contains("VGS = 1.2 V is not a point"), "{nfet}");
        let pfet = message(table_point(&table, "sky130_fd_pr__pfet_g5v0d10v5"));
        assert!(pfet.contains("no curve for sky130_fd_pr__pfet_g5v0d10v5 at L = 2 um, 27 °C, VDS = 1.65 V"), "{pfet}");
    }

    #[test]
    fn missing_or_foreign_table_fails() {
        println!("table: a missing table, one of another corner and one of another width fail");
        let text = message(load_table(&case(""), "nokit", 5.0));
        assert!(text.contains("nokit.csv") && text.contains("no gm/ID table for corner nokit"), "{text}");
        let folder = scratch("tables");
        fs::create_dir_all(&folder).unwrap();
        fs::copy(case("gmid_point_tt.csv"), folder.join("ss.csv")).unwrap();
        fs::copy(case("gmid_point_tt.csv"), folder.join("tt.csv")).unwrap();
        assert!(message(load_table(&folder, "ss", 5.0)).contains("names corner tt, not ss"));
        assert!(message(load_table(&folder, "tt", 4.0)).contains("W = 5 um"));
        assert!(load_table(&folder, "tt", 5.0).is_ok());
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn sweep_without_the_bias_fails() {
        println!("sweep: a sweep without L = 2 um, 27 °C, VDS = 1.65 V, VSB = 0 or VGS = 1.2 V on its grid fails");
        let text = "temperatures_c = [-40, 125]\nwidth_um = 5\nlengths_um = [1, 4]\nvds_v = [1.6]\nvsb_v = 0.2\n";
        assert!(check_sweep(&sweep(), text).is_ok());

        let mut short = sweep();
        short.lengths_um = vec![1.0, 4.0];
        let err = check_sweep(&short, text).unwrap_err();
        assert!(err.to_string().contains("needs L = 2 um"), "{err}");
        assert_eq!(err.line, Some(3));

        let mut cold = sweep();
        cold.temperatures = vec![-40.0, 125.0];
        assert!(message(check_sweep(&cold, text)).contains("needs 27 °C"));

        let mut low = sweep();
        low.vds = vec![1.6];
        assert!(message(check_sweep(&low, text)).contains("needs VDS = 1.65 V"));

        let mut biased = sweep();
        biased.vsb = 0.2;
        assert!(message(check_sweep(&biased, text)).contains("needs VSB = 0 V"));

        let mut coarse = sweep();
        coarse.vgs_step = 0.25;
        coarse.vgs_stop = 3.25;
        assert!(message(check_sweep(&coarse, text)).contains("needs VGS = 1.2 V on the grid"));
    }

    #[test]
    fn deck_holds_both_circuits() {
        println!("deck: a title line, the corner's library, one thread, and each device with its own sources");
        let deck = deck(&sweep(), "ss", Path::new("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"));
        let first = deck.lines().next().unwrap();
        assert!(!first.starts_with('.') && !first.starts_with('*') && first.contains("ss"), "{first}");
        for wanted in [
            ".lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" ss",
            ".option temp=27",
            "Xn1 xdn1 gn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2",
            "Vsn1 dn1 xdn1 0",
            "Vgn1 gn1 0 1.2",
            "Vdn1 dn1 0 1.65",
            "Xp1 xdp1 gp1 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2",
            "Vsp1 dp1 xdp1 0",
            "Vgp1 gp1 0 -1.2",
            "Vdp1 dp1 0 -1.65",
            ".options reltol=1e-9 abstol=1e-18 vntol=1e-12",
            "set num_threads=1",
            "print @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gds]",
            "print @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]",
            "alter vdn1 dc = 1.66",
            "alter vdp1 dc = -1.66",
            "print op1.i(vsn1)",
            "print op2.i(vsp1)",
        ] {
            assert!(deck.lines().any(|line| line == wanted), "missing '{wanted}' in\n{deck}");
        }
        assert_eq!(deck.lines().filter(|line| line.starts_with("print ")).count(), 10);

        // The instance figures are printed after the first .op, before the drains are raised
        let lines: Vec<&str> = deck.lines().collect();
        let position = |wanted: &str| lines.iter().position(|line| *line == wanted).unwrap();
        let ops: Vec<usize> =
            lines.iter().enumerate().filter(|(_, line)| **line == "op").map(|(index, _)| index).collect();
        assert_eq!(ops.len(), 2, "{deck}");
        let last_instance = position("print @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gds]");
        assert!(ops[0] < last_instance && last_instance < position("alter vdn1 dc = 1.66"));
        assert!(position("alter vdp1 dc = -1.66") < ops[1] && ops[1] < position("print op1.i(vsn1)"));
    }

    #[test]
    fn missing_simulator_fails() {
        println!("run: a simulator that is not on PATH fails and names the log");
        let folder = scratch("nokit_run");
        let library = Path::new("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
        let text = message(run_corner("nokit-ngspice", &sweep(), "tt", &folder, library));
        assert!(text.contains("cannot be started") && text.contains(LOG), "{text}");
        let _ = fs::remove_dir_all(&folder);
        assert!(message(simulator_version("nokit-ngspice")).contains("must be on PATH"));
    }

    #[test]
    fn report_paths_are_relative() {
        println!("report: paths below the working folder are shown relative to it, others in full");
        let here = std::env::current_dir().unwrap();
        assert_eq!(shown(&here.join("build/gmid")), "build/gmid");
        assert_eq!(shown(Path::new("build/gmid")), "build/gmid");
        assert_eq!(shown(Path::new("/opt/pdk/sky130A")), "/opt/pdk/sky130A");
    }

    #[test]
    fn command_line_errors() {
        println!("command: no SWEEP, a flag without a value, a repeated flag and an unknown option fail");
        assert!(parse_options(&[]).is_err());
        assert!(parse_options(&["s.toml".into(), "--tables".into()]).is_err());
        assert!(parse_options(&["s.toml".into(), "--runs".into(), "a".into(), "--runs".into(), "b".into()]).is_err());
        assert!(parse_options(&["s.toml".into(), "--verbose".into()]).is_err());
        assert!(parse_options(&["a.toml".into(), "b.toml".into()]).is_err());
        let options = parse_options(&["s.toml".into(), "--commit".into(), "abc".into()]).unwrap();
        assert_eq!(options.tables, PathBuf::from(TABLES));
        assert_eq!(options.runs, PathBuf::from(RUNS));
        assert_eq!(options.commit.as_deref(), Some("abc"));
    }
}
