// Op-amp unity-gain comparison

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use nil_drift_base::cli::parse_arguments;
use nil_drift_base::error::{Error, Result};
use nil_drift_base::own_check::{self, reports_failure, shown_as_written, write_replacing, Folder};
use crate::size::predict::{CornerPrediction, Predictions, UnityCorner};

const USAGE: &str = "usage: nil-drift check-opamp-extracted [PREDICTIONS] [--runs DIR] [--report FILE] [--commit HASH]
       nil-drift check-opamp-extracted [PREDICTIONS] --corners";

pub const PREDICTIONS: &str = "build/size/opamp_miller.predictions.toml";
pub const RUNS: &str = "build/runs/opamp_extracted";
pub const BENCH: &str = "opamp_unity";
pub const DECK: &str = "benches/opamp/unity.sp";

/// The op-amp, whose netlist decides whether a run is an extraction, and the other cell of the bench.
pub const OPAMP: &str = "opamp_miller";
pub const CELLS: [&str; 2] = ["opamp_miller", "bias_line"];

/// Phase margin that the extraction may lose against the schematic at any corner, in degrees.
pub const LOSS_LIMIT_DEG: f64 = 5.0;

/// The schematic's unity-gain frequency at the hand corner against gm1 / (2 pi Cc) of the sizing,
/// as a fraction. A second pole near the crossing puts it some 15 % under the formula; a bench that
/// reads twice or half the loop gain's crossing lands past the limit.
pub const HAND_CORNER: &str = "tt";
pub const HAND_LIMIT: f64 = 0.3;

/// Largest distance of the printed common mode from the sizer's corner, in volts.
pub const COMMON_MODE_TOLERANCE_V: f64 = 1e-3;

/// Largest loop phase at the sweep's first point, in degrees; past it the margin reading is off by a turn.
pub const DC_PHASE_LIMIT_DEG: f64 = 1.0;

// Widen a limit by the rounding of binary fractions
const ROUNDING: f64 = 1e-9;

/// Figures the bench prints, each once.
pub const PRINTED: [&str; 6] = ["out_v", "input_cm_v", "dc_phase_deg", "gain_db", "gbw_hz", "pm_deg"];

/// The two columns of runs: with --schematic, and with the sign-off's netlists.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Column {
    Schematic,
    Extraction,
}

impl Column {
    pub const BOTH: [Column; 2] = [Column::Schematic, Column::Extraction];

    pub fn folder(self) -> &'static str {
        match self {
            Column::Schematic => "schematic",
            Column::Extraction => "extraction",
        }
    }
}

/// Where a cell of a run came from, read from the run's cells.spice.
#[derive(Debug, Clone, PartialEq)]
pub enum Source {
    Schematic,
    /// The comment that signoff writes above an extracted subcircuit, and its wiring capacitors.
    Extracted { note: String, capacitors: usize },
}

impl Source {
    fn words(&self) -> String {
        match self {
            Source::Schematic => "schematic".into(),
            Source::Extracted { note, capacitors } => format!("{note}, {capacitors} wiring capacitors"),
        }
    }
}

/// One run that read whole: its folder, its figures and the netlist of each cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub folder: PathBuf,
    pub figures: BTreeMap<String, f64>,
    pub cells: Vec<(String, Source)>,
}

impl Run {
    pub fn figure(&self, name: &str) -> f64 {
        self.figures[name]
    }

    pub fn opamp(&self) -> Option<&Source> {
        self.cells.iter().find(|(name, _)| name == OPAMP).map(|(_, source)| source)
    }

    pub fn extracted(&self) -> bool {
        matches!(self.opamp(), Some(Source::Extracted { .. }))
    }
}

/// A corner's pair of runs, each read or with the reason it could not be.
#[derive(Debug, Clone)]
pub struct Pair {
    pub corner: CornerPrediction,
    pub sizer: UnityCorner,
    pub schematic: std::result::Result<Run, String>,
    pub extraction: std::result::Result<Run, String>,
}

impl Pair {
    fn run(&self, column: Column) -> &std::result::Result<Run, String> {
        match column {
            Column::Schematic => &self.schematic,
            Column::Extraction => &self.extraction,
        }
    }

    /// Phase margin lost from the schematic to the extraction, where both runs read.
    pub fn loss(&self) -> Option<f64> {
        match (&self.schematic, &self.extraction) {
            (Ok(schematic), Ok(extraction)) => Some(schematic.figure("pm_deg") - extraction.figure("pm_deg")),
            _ => None,
        }
    }
}

/// The hand formula against the schematic's unity-gain frequency at the hand corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Hand {
    pub gm1_s: f64,
    pub cc_f: f64,
    pub formula_hz: f64,
    pub simulated_hz: f64,
}

impl Hand {
    pub fn new(gm1_s: f64, cc_f: f64, simulated_hz: f64) -> Hand {
        Hand { gm1_s, cc_f, formula_hz: gm1_s / (2.0 * PI * cc_f), simulated_hz }
    }

    pub fn error(&self) -> f64 {
        self.simulated_hz / self.formula_hz - 1.0
    }

    pub fn pass(&self) -> bool {
        self.formula_hz.is_finite() && self.formula_hz > 0.0 && self.error().abs() <= HAND_LIMIT * (1.0 + ROUNDING)
    }
}

#[derive(Debug)]
pub struct Judgement {
    pub causes: Vec<String>,
    /// Index of the pair with the largest margin loss, the first of equals.
    pub worst: Option<usize>,
    pub hand: Option<Hand>,
    /// Whether every extraction run simulated an extracted op-amp.
    pub extracted: bool,
    pub pass: bool,
}

struct Options {
    predictions: PathBuf,
    runs: PathBuf,
    report: Option<PathBuf>,
    commit: Option<String>,
    corners: bool,
}

// Reading a run

/// The file of signoff's printed output beside a run's folder.
pub fn printed_file(runs: &Path, column: Column, corner: &str) -> PathBuf {
    runs.join(column.folder()).join(format!("{corner}.txt"))
}

/// The folder that signoff named after the corner and its parameters, such as tt_vcm_0.65.
fn point_folder(base: &Path, corner: &str) -> std::result::Result<PathBuf, String> {
    let bench = base.join("spec").join(BENCH);
    let entries = fs::read_dir(&bench).map_err(|_| format!("missing: no run folder {}", bench.display()))?;
    let mut found: Vec<PathBuf> = entries
        .filter_map(|entry| entry.ok())
        .map(|entry| entry.path())
        .filter(|path| path.is_dir())
        .filter(|path| {
            let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
            name == corner || name.strip_prefix(corner).is_some_and(|rest| rest.starts_with('_'))
        })
        .collect();
    found.sort();
    match found.as_slice() {
        [] => Err(format!("missing: {} holds no run of corner {corner}", bench.display())),
        [one] => Ok(one.clone()),
        [first, second, ..] => {
            Err(format!("garbled: {} and {} are both runs of corner {corner}", first.display(), second.display()))
        }
    }
}

/// Signoff's exit status, from the line that make opamp-extracted writes after its output.
fn exit_status(file: &Path) -> std::result::Result<(), String> {
    let text = fs::read_to_string(file).map_err(|_| format!("missing: no signoff output {}", file.display()))?;
    let statuses: Vec<&str> =
        text.lines().filter_map(|line| line.trim().strip_prefix("signoff sim exit status ")).collect();
    let summary = text.lines().find(|line| line.starts_with(BENCH)).unwrap_or("no summary line").trim();
    match statuses.as_slice() {
        ["0"] => Ok(()),
        [] => Err(format!("garbled: {} has no line 'signoff sim exit status N'", file.display())),
        [status] => Err(format!("failed: signoff sim exited with status {status}: {summary}")),
        _ => Err(format!("garbled: {} holds {} exit statuses", file.display(), statuses.len())),
    }
}

/// The figures of a run's log: every failure line, each figure once, the analysis at the corner's temperature.
pub fn parse_log(log: &Path, text: &str, temp_c: f64) -> std::result::Result<BTreeMap<String, f64>, String> {
    let mut failures = Vec::new();
    let mut garbled = Vec::new();
    let mut temperatures = 0;
    let mut figures: BTreeMap<String, f64> = BTreeMap::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if reports_failure(line) || line.to_lowercase().contains("failed") {
            failures.push(format!("line {number}: '{line}'"));
            continue;
        }
        if let Some(rest) = line.strip_prefix("Doing analysis at TEMP =") {
            match rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()) {
                Some(value) if own_check::same(value, temp_c, 1e3) => temperatures += 1,
                Some(value) => failures.push(format!("line {number}: the analysis ran at {value} °C, not {temp_c} °C")),
                None => garbled.push(format!("line {number}: cannot read the temperature from '{line}'")),
            }
            continue;
        }
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !PRINTED.contains(&name) {
            continue;
        }
        match value.trim().parse::<f64>().ok().filter(|value| value.is_finite()) {
            None => garbled.push(format!("line {number}: cannot read {name} from '{line}'")),
            Some(_) if figures.contains_key(name) => garbled.push(format!("line {number}: {name} is printed a second time")),
            Some(value) => {
                figures.insert(name.to_string(), value);
            }
        }
    }
    if !failures.is_empty() {
        return Err(format!("failed: {} reports {}", log.display(), failures.join("; ")));
    }
    if temperatures == 0 {
        return Err(format!("failed: {} names no analysis ('Doing analysis at TEMP = ...')", log.display()));
    }
    let missing: Vec<&str> = PRINTED.iter().copied().filter(|name| !figures.contains_key(*name)).collect();
    if !missing.is_empty() {
        garbled.push(format!("no value of {}", missing.join(", ")));
    }
    if !garbled.is_empty() {
        return Err(format!("garbled: {}: {}", log.display(), garbled.join("; ")));
    }
    Ok(figures)
}

/// The source of each cell: the comment above the first .subckt of its name, which ngspice keeps.
pub fn parse_cells(file: &Path, text: &str) -> std::result::Result<Vec<(String, Source)>, String> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let mut found = Vec::new();
    for cell in CELLS {
        let opens = |line: &str| {
            let mut words = line.split_whitespace();
            words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
                && words.next().is_some_and(|word| word.eq_ignore_ascii_case(cell))
        };
        let Some(start) = lines.iter().position(|line| opens(line)) else {
            return Err(format!("garbled: {} defines no {cell}", file.display()));
        };
        let note = lines[..start].iter().rev().find(|line| !line.is_empty()).copied().unwrap_or("");
        let source = match note.strip_prefix('*').map(str::trim) {
            Some(note) if note.to_lowercase().contains("extracted") => {
                let body = lines[start + 1..].iter().take_while(|line| !line.to_lowercase().starts_with(".ends"));
                let capacitors = body.filter(|line| line.starts_with("Cw") || line.starts_with("cw")).count();
                Source::Extracted { note: note.to_string(), capacitors }
            }
            _ => Source::Schematic,
        };
        found.push((cell.to_string(), source));
    }
    Ok(found)
}

/// The supply and process of a run's deck: its first line "* run at PROCESS, ..." and its .param vdd.
fn check_deck(file: &Path, text: &str, corner: &CornerPrediction) -> std::result::Result<(), String> {
    let process = text.lines().next().and_then(|line| line.strip_prefix("* run at ")).and_then(|rest| rest.split(',').next());
    if process.map(str::trim) != Some(corner.process.as_str()) {
        return Err(format!("garbled: {} is not a deck of process {}", file.display(), corner.process));
    }
    let supplies: Vec<f64> = text
        .lines()
        .filter_map(|line| line.trim().strip_prefix(".param vdd="))
        .filter_map(|value| value.trim().parse::<f64>().ok())
        .collect();
    match supplies.last() {
        Some(vdd) if own_check::same(*vdd, corner.vdd_v, 1e3) => Ok(()),
        Some(vdd) => Err(format!("failed: {} runs at VDD {vdd} V, and corner {} has {} V", file.display(), corner.name, corner.vdd_v)),
        None => Err(format!("garbled: {} sets no vdd", file.display())),
    }
}

/// Read one run of a column at a corner; the error starts with missing, garbled or failed.
pub fn read_run(runs: &Path, column: Column, corner: &CornerPrediction) -> std::result::Result<Run, String> {
    exit_status(&printed_file(runs, column, &corner.name))?;
    let folder = point_folder(&runs.join(column.folder()).join(&corner.name), &corner.name)?;
    let read = |name: &str| {
        let file = folder.join(name);
        fs::read_to_string(&file).map(|text| (file.clone(), text)).map_err(|_| format!("missing: no {}", file.display()))
    };

    // Deck, log and cells
    let (deck, deck_text) = read("run.sp")?;
    check_deck(&deck, &deck_text, corner)?;
    let (log, log_text) = read("run.log")?;
    let figures = parse_log(&log, &log_text, corner.temp_c)?;
    let (cells, cells_text) = read("cells.spice")?;
    let cells = parse_cells(&cells, &cells_text)?;

    // Check the common mode and the phase at DC
    let cm = figures["input_cm_v"];
    if (cm - corner.cm_v).abs() > COMMON_MODE_TOLERANCE_V {
        return Err(format!(
            "failed: {} ran at a common mode of {cm} V, and the sizer's corner {} has {} V",
            log.display(),
            corner.name,
            corner.cm_v
        ));
    }
    let phase = figures["dc_phase_deg"];
    if phase.abs() > DC_PHASE_LIMIT_DEG {
        return Err(format!(
            "garbled: {} gives a loop phase of {phase} deg at 1 mHz, past ±{DC_PHASE_LIMIT_DEG} deg, so its margin is not the loop's",
            log.display()
        ));
    }
    Ok(Run { folder, figures, cells })
}

// Judgement

/// Index of the largest loss, the first of equals; pairs without both runs are passed over.
pub fn worst(losses: &[Option<f64>]) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, loss) in losses.iter().enumerate() {
        let Some(loss) = *loss else { continue };
        if best.is_none_or(|(_, top)| loss > top) {
            best = Some((index, loss));
        }
    }
    best.map(|(index, _)| index)
}

pub fn loss_passes(loss: f64) -> bool {
    loss.is_finite() && loss <= LOSS_LIMIT_DEG * (1.0 + ROUNDING)
}

/// Judge the pairs: every run read, the schematic column on schematics, the margin loss and the hand formula.
pub fn judge(pairs: &[Pair], cc_f: f64) -> Judgement {
    let mut causes = Vec::new();
    for pair in pairs {
        for column in Column::BOTH {
            match pair.run(column) {
                Err(reason) => causes.push(format!("{} {}: {reason}", pair.corner.name, column.folder())),
                Ok(run) if column == Column::Schematic && run.cells.iter().any(|(_, source)| *source != Source::Schematic) => {
                    causes.push(format!(
                        "{} schematic: the run simulated an extracted cell, so it is no schematic run ({})",
                        pair.corner.name,
                        run.folder.display()
                    ))
                }
                Ok(run) if column == Column::Extraction && !run.extracted() => causes.push(format!(
                    "{} extraction: the run simulated the schematic of {OPAMP}, so no extraction was compared ({})",
                    pair.corner.name,
                    run.folder.display()
                )),
                Ok(_) => {}
            }
        }
        if let Some(loss) = pair.loss().filter(|loss| !loss_passes(*loss)) {
            causes.push(format!(
                "{}: the extraction loses {loss:.2} deg of phase margin against the schematic, past {LOSS_LIMIT_DEG} deg",
                pair.corner.name
            ));
        }
    }

    // Hand formula at one corner
    let mut hand = None;
    match pairs.iter().find(|pair| pair.corner.name == HAND_CORNER) {
        None => causes.push(format!("no corner {HAND_CORNER}, where the unity-gain frequency is set beside gm1 / (2 pi Cc)")),
        Some(pair) => {
            if let Ok(run) = &pair.schematic {
                let found = Hand::new(pair.sizer.gm1_us * 1e-6, cc_f, run.figure("gbw_hz"));
                if !found.pass() {
                    causes.push(format!(
                        "{HAND_CORNER} schematic: the unity-gain frequency {:.1} kHz lies {:+.1} % from gm1 / (2 pi Cc) = {:.1} kHz, past ±{} %",
                        found.simulated_hz / 1e3,
                        100.0 * found.error(),
                        found.formula_hz / 1e3,
                        100.0 * HAND_LIMIT
                    ));
                }
                hand = Some(found);
            }
        }
    }

    if pairs.is_empty() {
        causes.push("no corner was compared".into());
    }
    let losses: Vec<Option<f64>> = pairs.iter().map(Pair::loss).collect();
    let extracted = !pairs.is_empty() && pairs.iter().all(|pair| pair.extraction.as_ref().is_ok_and(Run::extracted));
    let pass = causes.is_empty();
    Judgement { causes, worst: worst(&losses), hand, extracted, pass }
}

// Report

fn value(run: &std::result::Result<Run, String>, name: &str, scale: f64, decimals: usize) -> String {
    match run {
        Ok(run) => format!("{:.decimals$}", run.figure(name) * scale),
        Err(_) => "n/a".into(),
    }
}

fn difference(pair: &Pair, name: &str, scale: f64, decimals: usize) -> String {
    match (&pair.schematic, &pair.extraction) {
        (Ok(schematic), Ok(extraction)) => format!("{:+.decimals$}", (extraction.figure(name) - schematic.figure(name)) * scale),
        _ => "n/a".into(),
    }
}

fn netlist_cell(run: &std::result::Result<Run, String>, cell: &str) -> String {
    match run {
        Ok(run) => run.cells.iter().find(|(name, _)| name == cell).map(|(_, source)| source.words()).unwrap_or_default(),
        Err(reason) => reason.split(':').next().unwrap_or("").to_string(),
    }
}

fn conclusion(judgement: &Judgement) -> String {
    if judgement.pass {
        format!(
            "Every run read, and the extraction loses at most {LOSS_LIMIT_DEG} deg of phase margin against the schematic at every corner, so the check passes."
        )
    } else {
        "The check fails, for the causes listed below.".into()
    }
}

pub fn markdown(pairs: &[Pair], judgement: &Judgement, predictions: &Path, runs: &Path, cc_f: f64, commit: Option<&str>) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# {OPAMP} in unity gain, schematic against extraction\n");
    let _ = writeln!(
        out,
        "The bench {BENCH} closes {OPAMP} as a follower with 1 pF on its output and reads the loop gain at DC, its unity-gain frequency and the phase margin there. \
         It ran at each corner twice: on the schematic (`signoff sim --schematic`), and on the sign-off's netlists, which are the extraction of every cell that has a layout. \
         The extraction may lose at most {LOSS_LIMIT_DEG} deg of phase margin against the schematic at any corner. \
         The sizer's column is its model of the same loop, each corner at its own common mode.\n"
    );
    let _ = writeln!(out, "{}\n", conclusion(judgement));

    out.push_str("| Item | Value |\n| --- | --- |\n");
    let _ = writeln!(out, "| Bench | `{DECK}` |");
    let _ = writeln!(out, "| Predictions | `{}` |", shown_as_written(predictions));
    let _ = writeln!(out, "| Runs | `{}/{{schematic,extraction}}/CORNER` |", shown_as_written(runs));
    let _ = writeln!(out, "| Miller capacitor of the sizing | {:.2} fF |", cc_f * 1e15);
    out.push_str(&own_check::commit_row(commit));
    out.push('\n');

    // Netlists
    out.push_str("## Netlists of the runs\n\n");
    out.push_str("Each run's netlist is read from the cells.spice in its folder, where signoff marks an extracted subcircuit.\n\n");
    let _ = writeln!(out, "| Corner | Column | Run folder | {} |", CELLS.join(" | "));
    let _ = writeln!(out, "| --- | --- | --- |{}", " --- |".repeat(CELLS.len()));
    for pair in pairs {
        for column in Column::BOTH {
            let run = pair.run(column);
            let folder = run.as_ref().map(|run| format!("`{}`", shown_as_written(&run.folder))).unwrap_or_else(|_| "n/a".into());
            let cells: Vec<String> = CELLS.iter().map(|cell| netlist_cell(run, cell)).collect();
            let _ = writeln!(out, "| {} | {} | {folder} | {} |", pair.corner.name, column.folder(), cells.join(" | "));
        }
    }
    out.push('\n');

    // Figures by corner
    for pair in pairs {
        let corner = &pair.corner;
        let _ = writeln!(
            out,
            "## {}: {}, {} °C, VDD {} V, common mode {} V\n",
            corner.name, corner.process, corner.temp_c, corner.vdd_v, corner.cm_v
        );
        if pair.extraction.as_ref().is_ok_and(|run| !run.extracted()) {
            let _ = writeln!(out, "The extraction column simulated the schematic of {OPAMP}: it is no extraction.\n");
        }
        out.push_str("| Figure | Sizer | Schematic | Extraction | Extraction - schematic |\n| --- | ---: | ---: | ---: | ---: |\n");
        let sizer = &pair.sizer;
        let rows: [(&str, &str, f64, f64, usize); 4] = [
            ("DC gain (dB)", "gain_db", sizer.gain_db, 1.0, 2),
            ("Unity-gain frequency (kHz)", "gbw_hz", sizer.gbw_hz, 1e-3, 1),
            ("Phase margin (deg)", "pm_deg", sizer.pm_deg, 1.0, 2),
            ("Output level (V)", "out_v", sizer.out_v, 1.0, 4),
        ];
        for (label, name, predicted, scale, decimals) in rows {
            let _ = writeln!(
                out,
                "| {label} | {:.decimals$} | {} | {} | {} |",
                predicted * scale,
                value(&pair.schematic, name, scale, decimals),
                value(&pair.extraction, name, scale, decimals),
                difference(pair, name, scale, decimals)
            );
        }
        out.push('\n');
    }

    // Margin loss
    out.push_str("## Phase margin lost to the extraction\n\n");
    match judgement.worst {
        Some(index) => {
            let pair = &pairs[index];
            let _ = writeln!(
                out,
                "The largest loss is {:.2} deg, at {}, against a limit of {LOSS_LIMIT_DEG} deg.\n",
                pair.loss().unwrap_or(f64::NAN),
                pair.corner.name
            );
        }
        None => {
            let _ = writeln!(out, "No corner has both runs, so no loss was measured.\n");
        }
    }

    // Hand formula
    let _ = writeln!(out, "## Unity-gain frequency by hand at {HAND_CORNER}\n");
    match &judgement.hand {
        Some(hand) => {
            let _ = writeln!(
                out,
                "gm1 / (2 pi Cc) with gm1 = {:.4} uS and Cc = {:.2} fF of the sizing gives {:.1} kHz; the schematic run crosses at {:.1} kHz, {:+.1} % from it, within ±{} % ({}). The second pole puts the crossing below the formula.\n",
                hand.gm1_s * 1e6,
                hand.cc_f * 1e15,
                hand.formula_hz / 1e3,
                hand.simulated_hz / 1e3,
                100.0 * hand.error(),
                100.0 * HAND_LIMIT,
                own_check::verdict(hand.pass())
            );
        }
        None => {
            let _ = writeln!(out, "The schematic run at {HAND_CORNER} did not read, so the formula was not compared.\n");
        }
    }

    if !judgement.causes.is_empty() {
        out.push_str("## Causes\n\n");
        for cause in &judgement.causes {
            let _ = writeln!(out, "- {cause}");
        }
        out.push('\n');
    }
    out
}

// Command line

fn parse_options(args: &[String]) -> Result<Options> {
    let corners = args.iter().any(|arg| arg == "--corners");
    let rest: Vec<String> = args.iter().filter(|arg| *arg != "--corners").cloned().collect();
    let mut arguments = parse_arguments(&rest, &["--runs", "--report", "--commit"], "predictions", USAGE)?;
    Ok(Options {
        predictions: arguments.file.take().unwrap_or_else(|| PathBuf::from(PREDICTIONS)),
        runs: arguments.path("--runs").unwrap_or_else(|| PathBuf::from(RUNS)),
        report: arguments.path("--report"),
        commit: arguments.value("--commit"),
        corners,
    })
}

/// The corners of the predictions, each with the sizer's follower.
pub fn corners(file: &Path, predictions: &Predictions) -> Result<(Vec<(CornerPrediction, UnityCorner)>, f64)> {
    let Some(unity) = &predictions.unity else {
        return Err(Error::in_file(file, "the predictions hold no [unity] table; make size writes it"));
    };
    if !(unity.cc_pf.is_finite() && unity.cc_pf > 0.0) {
        return Err(Error::in_file(file, format!("unity.cc_pf is {}; it must be positive", unity.cc_pf)));
    }
    let mut found = Vec::new();
    for corner in &predictions.corner {
        let Some(sizer) = unity.corner.iter().find(|entry| entry.name == corner.name) else {
            return Err(Error::in_file(file, format!("the [unity] table has no corner {}", corner.name)));
        };
        if (sizer.cm_v - corner.cm_v).abs() > COMMON_MODE_TOLERANCE_V {
            return Err(Error::in_file(
                file,
                format!("corner {} has a common mode of {} V, and its unity entry {} V", corner.name, corner.cm_v, sizer.cm_v),
            ));
        }
        found.push((corner.clone(), sizer.clone()));
    }
    if found.is_empty() {
        return Err(Error::in_file(file, "the predictions list no corner"));
    }
    Ok((found, unity.cc_pf * 1e-12))
}

/// Read the runs of every corner and judge them.
pub fn check(corners: &[(CornerPrediction, UnityCorner)], runs: &Path, cc_f: f64) -> (Vec<Pair>, Judgement) {
    let pairs: Vec<Pair> = corners
        .iter()
        .map(|(corner, sizer)| Pair {
            corner: corner.clone(),
            sizer: sizer.clone(),
            schematic: read_run(runs, Column::Schematic, corner),
            extraction: read_run(runs, Column::Extraction, corner),
        })
        .collect();
    let judgement = judge(&pairs, cc_f);
    (pairs, judgement)
}

pub fn main(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;

    // Remove an older report first, so that a check that stops leaves none
    if let Some(report) = options.report.as_deref().filter(|report| report.exists()) {
        fs::remove_file(report).map_err(|err| Error::in_file(report, format!("cannot remove the older report: {err}")))?;
    }

    // Read the sizer's corners
    let predictions = Predictions::load(&options.predictions)?;
    let (corners, cc_f) = corners(&options.predictions, &predictions)?;
    if options.corners {
        for (corner, _) in &corners {
            println!("{} {}", corner.name, corner.cm_v);
        }
        return Ok(());
    }

    // Read and judge the runs
    let (pairs, judgement) = check(&corners, &options.runs, cc_f);
    for pair in &pairs {
        for column in Column::BOTH {
            let line = match pair.run(column) {
                Ok(run) => format!(
                    "gain {:.2} dB, unity-gain frequency {:.1} kHz, phase margin {:.2} deg, output {:.4} V; {OPAMP} {}",
                    run.figure("gain_db"),
                    run.figure("gbw_hz") / 1e3,
                    run.figure("pm_deg"),
                    run.figure("out_v"),
                    run.opamp().map(Source::words).unwrap_or_default()
                ),
                Err(reason) => reason.clone(),
            };
            println!("check-opamp-extracted: {} {}: {line}", pair.corner.name, column.folder());
        }
        println!(
            "check-opamp-extracted: {} sizer: gain {:.2} dB, unity-gain frequency {:.1} kHz, phase margin {:.2} deg",
            pair.corner.name,
            pair.sizer.gain_db,
            pair.sizer.gbw_hz / 1e3,
            pair.sizer.pm_deg
        );
    }
    if let Some(index) = judgement.worst {
        println!(
            "check-opamp-extracted: largest phase margin loss {:.2} deg at {}, limit {LOSS_LIMIT_DEG} deg",
            pairs[index].loss().unwrap_or(f64::NAN),
            pairs[index].corner.name
        );
    }
    if let Some(hand) = &judgement.hand {
        println!(
            "check-opamp-extracted: {HAND_CORNER} unity-gain frequency {:.1} kHz against gm1 / (2 pi Cc) = {:.1} kHz: {:+.1} %, limit ±{} %",
            hand.simulated_hz / 1e3,
            hand.formula_hz / 1e3,
            100.0 * hand.error(),
            100.0 * HAND_LIMIT
        );
    }

    // Write the report, with its causes on a fail
    if let Some(report) = &options.report {
        let text = markdown(&pairs, &judgement, &options.predictions, &options.runs, cc_f, options.commit.as_deref());
        write_replacing(report, &text, Folder::Make)?;
        println!("check-opamp-extracted: report {}", report.display());
    }
    if !judgement.pass {
        for cause in &judgement.causes {
            println!("check-opamp-extracted: {cause}");
        }
        return Err(Error::new(format!("check-opamp-extracted: {} causes; see above", judgement.causes.len())));
    }
    println!("check-opamp-extracted: pass");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use nil_drift_base::testing::{case, scratch_folder};

    // gm1 and Cc of the sizing at tt, from make size
    const GM1_TT_S: f64 = 2.5157e-6;
    const CC_F: f64 = 465.131e-15;

    fn corner(name: &str, process: &str, vdd: f64, temp: f64, cm: f64) -> CornerPrediction {
        CornerPrediction { name: name.into(), process: process.into(), vdd_v: vdd, temp_c: temp, cm_v: cm, out_v: 2.1, figure: Vec::new() }
    }

    fn corners() -> Vec<(CornerPrediction, UnityCorner)> {
        [corner("tt", "tt", 3.3, 27.0, 0.65), corner("ss_cold", "ss", 3.0, -40.0, 0.82), corner("ff_hot", "ff", 3.6, 125.0, 0.45)]
            .into_iter()
            .map(|corner| {
                let sizer = UnityCorner {
                    name: corner.name.clone(),
                    cm_v: corner.cm_v,
                    out_v: corner.cm_v,
                    gm1_us: GM1_TT_S * 1e6,
                    gain_db: 85.0,
                    gbw_hz: 7.1e5,
                    pm_deg: 51.0,
                };
                (corner, sizer)
            })
            .collect()
    }

    fn run(pm: f64, extracted: bool) -> Run {
        let figures = [("out_v", 0.65), ("input_cm_v", 0.65), ("dc_phase_deg", 0.0), ("gain_db", 85.7), ("gbw_hz", 7.24e5), ("pm_deg", pm)];
        let source = if extracted {
            Source::Extracted { note: format!("{OPAMP}, extracted by Magic"), capacitors: 2 }
        } else {
            Source::Schematic
        };
        Run {
            folder: PathBuf::from("runs"),
            figures: figures.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
            cells: vec![(OPAMP.into(), source), ("bias_line".into(), Source::Schematic)],
        }
    }

    /// Pairs of the named corners with the schematic's and the extraction's margins.
    fn pairs(margins: &[(&str, f64, f64)]) -> Vec<Pair> {
        let all = corners();
        margins
            .iter()
            .map(|(name, schematic, extraction)| {
                let (corner, sizer) = all.iter().find(|(corner, _)| corner.name == *name).unwrap().clone();
                Pair { corner, sizer, schematic: Ok(run(*schematic, false)), extraction: Ok(run(*extraction, true)) }
            })
            .collect()
    }

    // Run folders as make opamp-extracted leaves them

    fn log(temp: f64, cm: f64, gbw: &str) -> String {
        format!(
            "Circuit: * run\nDoing analysis at TEMP = {temp:.6} and TNOM = 27.000000\nout_v = {cm}\ninput_cm_v = {cm}\n\
             Doing analysis at TEMP = {temp:.6} and TNOM = 27.000000\ncrossing            =  7.2e+05\n\
             dc_phase_deg = -0.0013\ngain_db = 85.7\ngbw_hz = {gbw}\npm_deg = 48.0\nNote: Simulation executed from .control section\n"
        )
    }

    fn cells(extracted: bool) -> String {
        let opamp = if extracted {
            "* opamp_miller, extracted by Magic\n.subckt opamp_miller inp inn out bias_p bias_n vdd vss\nCw0 out vss 1.2e-15\nCw1 x vss 3e-16\n.ends opamp_miller\n"
        } else {
            "* opamp_miller\n.subckt opamp_miller inp inn out bias_p bias_n vdd vss\nXM1_1 x1 inn tail tail m\n.ends opamp_miller\n"
        };
        format!("* The cells of bench opamp_unity\n* bias_line\n.subckt bias_line bias_n bias_p vdd vss\n.ends bias_line\n{opamp}")
    }

    fn write_run(runs: &Path, column: Column, corner: &CornerPrediction, extracted: bool) {
        let folder = runs.join(column.folder()).join(&corner.name).join("spec").join(BENCH).join(format!("{}_vcm_{}", corner.name, corner.cm_v));
        fs::create_dir_all(&folder).unwrap();
        fs::write(folder.join("run.sp"), format!("* run at {}, {} V, {} C\n.param vdd={}\n", corner.process, corner.vdd_v, corner.temp_c, corner.vdd_v)).unwrap();
        fs::write(folder.join("run.log"), log(corner.temp_c, corner.cm_v, "723685")).unwrap();
        fs::write(folder.join("cells.spice"), cells(extracted)).unwrap();
        let summary = format!("{BENCH} {} vcm={}: gain_db=85.7\nNot a sign-off.\nsignoff sim exit status 0\n", corner.name, corner.cm_v);
        fs::write(printed_file(runs, column, &corner.name), summary).unwrap();
    }

    /// Six runs that read, the extraction column on an extracted op-amp where asked.
    fn six_runs(tag: &str, extracted: bool) -> PathBuf {
        let runs = scratch_folder(&format!("opamp-extracted-{tag}"));
        for (corner, _) in corners() {
            write_run(&runs, Column::Schematic, &corner, false);
            write_run(&runs, Column::Extraction, &corner, extracted);
        }
        runs
    }

    fn run_folder(runs: &Path, column: Column, corner: &str, cm: f64) -> PathBuf {
        runs.join(column.folder()).join(corner).join("spec").join(BENCH).join(format!("{corner}_vcm_{cm}"))
    }

    fn causes_of(runs: &Path) -> Vec<String> {
        let (_, judgement) = check(&corners(), runs, CC_F);
        assert_eq!(judgement.pass, judgement.causes.is_empty());
        judgement.causes
    }

    #[test]
    fn margin_loss_just_inside_and_just_past_the_limit() {
        println!("loss: 4.99 deg and exactly 5 deg of margin lost pass, 5.01 deg fails");
        let inside = judge(&pairs(&[("tt", 50.0, 45.01), ("ff_hot", 42.0, 41.0)]), CC_F);
        assert!(inside.pass, "{:?}", inside.causes);
        assert!(judge(&pairs(&[("tt", 50.0, 45.0)]), CC_F).pass);
        let past = judge(&pairs(&[("tt", 50.0, 44.99), ("ff_hot", 42.0, 41.0)]), CC_F);
        assert!(!past.pass);
        assert_eq!(past.causes.len(), 1, "{:?}", past.causes);
        assert!(past.causes[0].starts_with("tt: the extraction loses 5.01 deg"), "{:?}", past.causes);
    }

    #[test]
    fn worst_corner_in_either_order() {
        println!("worst: a loss of 3 deg outranks 1 deg in either order, a gain counts as no loss, the first of equals is kept");
        let first = pairs(&[("tt", 50.0, 47.0), ("ff_hot", 42.0, 41.0)]);
        assert_eq!(judge(&first, CC_F).worst, Some(0));
        let second = pairs(&[("tt", 50.0, 49.0), ("ff_hot", 42.0, 39.0)]);
        assert_eq!(judge(&second, CC_F).worst, Some(1));
        assert_eq!(worst(&[Some(-2.0), Some(-1.0)]), Some(1));
        assert_eq!(worst(&[None, Some(2.0), Some(2.0)]), Some(1));
        assert_eq!(worst(&[None, None]), None);
    }

    #[test]
    fn six_runs_pass_only_on_the_extraction() {
        println!("runs: six runs that read pass on the extraction; an extraction column that simulated the schematic fails at each corner");
        let runs = six_runs("schematic", false);
        let (pairs, judgement) = check(&corners(), &runs, CC_F);
        assert!(!judgement.pass && !judgement.extracted);
        assert_eq!(judgement.causes.len(), 3, "{:?}", judgement.causes);
        assert!(judgement.causes.iter().all(|cause| cause.contains("extraction: the run simulated the schematic of opamp_miller")), "{:?}", judgement.causes);
        let text = markdown(&pairs, &judgement, Path::new(PREDICTIONS), &runs, CC_F, Some("abc1234"));
        assert_eq!(text.matches("it is no extraction").count(), 3, "{text}");

        let runs = six_runs("extracted", true);
        let (pairs, judgement) = check(&corners(), &runs, CC_F);
        assert!(judgement.pass && judgement.extracted, "{:?}", judgement.causes);
        let text = markdown(&pairs, &judgement, Path::new(PREDICTIONS), &runs, CC_F, None);
        assert!(!text.contains("no extraction") && text.contains("extracted by Magic, 2 wiring capacitors"), "{text}");
    }

    #[test]
    fn an_extracted_cell_in_the_schematic_column_fails() {
        println!("runs: a schematic run that simulated an extracted op-amp fails");
        let runs = six_runs("mixed", true);
        fs::write(run_folder(&runs, Column::Schematic, "ss_cold", 0.82).join("cells.spice"), cells(true)).unwrap();
        let causes = causes_of(&runs);
        assert_eq!(causes.len(), 1, "{causes:?}");
        assert!(causes[0].starts_with("ss_cold schematic: the run simulated an extracted cell"), "{causes:?}");
    }

    #[test]
    fn a_missing_run_fails() {
        println!("runs: a run folder or a signoff output that is missing fails");
        let runs = six_runs("missing", true);
        fs::remove_dir_all(runs.join("extraction").join("ss_cold")).unwrap();
        let causes = causes_of(&runs);
        assert_eq!(causes.len(), 1, "{causes:?}");
        assert!(causes[0].starts_with("ss_cold extraction: missing: "), "{causes:?}");

        let runs = six_runs("missing-output", true);
        fs::remove_file(printed_file(&runs, Column::Schematic, "tt")).unwrap();
        let causes = causes_of(&runs);
        assert!(causes.iter().any(|cause| cause.starts_with("tt schematic: missing: no signoff output")), "{causes:?}");
    }

    #[test]
    fn a_garbled_figure_fails() {
        println!("runs: a figure that does not read, one printed twice and one left out each fail");
        for (tag, from, to) in [
            ("unread", "gbw_hz = 723685", "gbw_hz = 7.2e5.1"),
            ("twice", "pm_deg = 48.0", "pm_deg = 48.0\npm_deg = 47.0"),
            ("absent", "gain_db = 85.7\n", ""),
        ] {
            let runs = six_runs(&format!("garbled-{tag}"), true);
            let log = run_folder(&runs, Column::Extraction, "ff_hot", 0.45).join("run.log");
            fs::write(&log, fs::read_to_string(&log).unwrap().replace(from, to)).unwrap();
            let causes = causes_of(&runs);
            println!("  {tag}: {causes:?}");
            assert_eq!(causes.len(), 1, "{causes:?}");
            assert!(causes[0].starts_with("ff_hot extraction: garbled: "), "{causes:?}");
        }
    }

    #[test]
    fn a_failed_run_fails() {
        println!("runs: signoff's non-zero exit, a failed measure, another temperature and another common mode each fail");
        let runs = six_runs("failed-exit", true);
        let output = printed_file(&runs, Column::Extraction, "tt");
        fs::write(&output, fs::read_to_string(&output).unwrap().replace("exit status 0", "exit status 1")).unwrap();
        let causes = causes_of(&runs);
        assert!(causes.len() == 1 && causes[0].starts_with("tt extraction: failed: signoff sim exited with status 1"), "{causes:?}");

        let edits = [
            ("measure", "crossing            =  7.2e+05\n", "Error: measure  crossing  when(WHEN) : out of interval\n meas ac crossing when loop_db=0 fall=1 failed!\n"),
            ("temperature", "TEMP = 27.000000", "TEMP = 125.000000"),
            ("common-mode", "input_cm_v = 0.65", "input_cm_v = 0.45"),
        ];
        for (tag, from, to) in edits {
            let runs = six_runs(&format!("failed-{tag}"), true);
            let log = run_folder(&runs, Column::Schematic, "tt", 0.65).join("run.log");
            fs::write(&log, fs::read_to_string(&log).unwrap().replacen(from, to, 1)).unwrap();
            let causes = causes_of(&runs);
            println!("  {tag}: {causes:?}");
            assert!(causes.iter().any(|cause| cause.starts_with("tt schematic: failed: ")), "{causes:?}");
        }
    }

    #[test]
    fn bench_crossing_against_the_hand_formula_at_tt() {
        println!("hand: the tt run's 723.7 kHz lies within 30 % of gm1 / (2 pi Cc) = 860.8 kHz, and twice or half of it does not");
        let file = case("opamp_unity_tt.txt");
        let figures = parse_log(&file, &fs::read_to_string(&file).unwrap(), 27.0).unwrap();
        let crossing = figures["gbw_hz"];
        assert!((crossing - 723_685.0).abs() < 1.0, "{crossing}");

        // gm1 / (2 pi Cc) = 2.5157e-6 / (2 pi 465.131e-15) = 860.8 kHz
        let hand = Hand::new(GM1_TT_S, CC_F, crossing);
        assert!((hand.formula_hz - 860_800.0).abs() < 100.0, "{}", hand.formula_hz);
        assert!(hand.pass() && (hand.error() + 0.159).abs() < 0.005, "{}", hand.error());
        assert!(!Hand::new(GM1_TT_S, CC_F, 2.0 * crossing).pass());
        assert!(!Hand::new(GM1_TT_S, CC_F, crossing / 2.0).pass());
        assert!(!Hand::new(GM1_TT_S, CC_F / 2.0, crossing).pass());
        assert!(!Hand::new(f64::NAN, CC_F, crossing).pass());
    }
}
