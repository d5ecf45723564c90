// Resistor views check

use std::ffi::OsStr;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use nil_drift_base::cli::parse_arguments;
use nil_drift_base::error::{Error, Result};
use nil_drift_base::own_check::{
    self, absolute, percent_cell, reports_failure, same, settle_report, shown, verdict, Folder, DECK, LOG, SIMULATOR,
};

const USAGE: &str =
    "usage: nil-drift check-res-views [DECK] [--model FILE] [--runs DIR] [--report FILE] [--commit HASH]";

const TEMPLATE: &str = "benches/res_views/res_views.sp";
const MODEL: &str = "models/res_xhigh_po_tc.spice";
const RUNS: &str = "build/runs/res_views";
const LIBRARY: &str = "sky130A/libs.tech/combined/sky130.lib.spice";

// Bias and geometry of both resistors
const VOLTS: f64 = 1.0;
const LENGTH_UM: f64 = 20.0;
const XHIGH_WRAPPER: &str = "sky130_fd_pr__res_xhigh_po_0p69";
const XHIGH_WIDTH_UM: f64 = 0.69;

/// Temperatures of the deck, by the name of their placeholder and vectors.
pub const TEMPERATURES: [(&str, f64); 3] = [("cold", -40.0), ("room", 27.0), ("hot", 125.0)];

/// The kit's res_xhigh_po current may move by at most this share from -40 to 125 °C.
pub const FLAT_LIMIT: f64 = 0.005;
/// The project's res_xhigh_po resistance against the hand calculation.
pub const HAND_LIMIT: f64 = 0.001;
/// The res_high_po current of one view against the other.
pub const CONTROL_LIMIT: f64 = 1e-6;

// res_xhigh_po at tt: sheet resistance, trims, head resistance and the two cards
const SHEET_OHMS: f64 = 2000.0;
const LENGTH_TRIM_UM: f64 = 0.0592;
const WIDTH_TRIM_UM: f64 = 0.056;
const HEAD_OHM_UM: f64 = 188.2;
const HEAD_WIDTH_UM: f64 = 1.41;
const BODY_TC1: f64 = -1.47e-3 - 5e-7 * SHEET_OHMS;
const BODY_TC2: f64 = 2.7e-6;
const HEAD_TC1: f64 = -4.3e-4;
const HEAD_TC2: f64 = -1.3e-5;
const CARD_CELSIUS: f64 = 25.0;

/// ngspice's note that the kit's wrapper came second and was ignored.
const REDEFINED: &str = "redefinition of .subckt sky130_fd_pr__res_xhigh_po_0p69, ignored";

// Decimals of the printed numbers and errors
const DECIMALS: usize = 5;
const PERCENT_DECIMALS: usize = 6;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum View {
    Kit,
    Project,
}

pub const VIEWS: [View; 2] = [View::Kit, View::Project];

impl View {
    pub fn name(self) -> &'static str {
        match self {
            View::Kit => "kit",
            View::Project => "project",
        }
    }
}

/// The currents of one view at the three temperatures, in amperes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Currents {
    pub xhigh: [f64; 3],
    pub high: [f64; 3],
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Group {
    Flat,
    Hand,
    Control,
}

impl Group {
    fn name(self) -> &'static str {
        match self {
            Group::Flat => "kit flat",
            Group::Hand => "project hand",
            Group::Control => "control",
        }
    }
}

/// One judged figure: the simulated value against the value it must have.
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub group: Group,
    pub figure: String,
    pub unit: &'static str,
    pub expected: f64,
    pub simulated: f64,
    pub limit: f64,
}

impl Line {
    pub fn error(&self) -> Option<f64> {
        let error = self.simulated / self.expected - 1.0;
        (self.expected > 0.0 && self.simulated > 0.0 && error.is_finite()).then_some(error)
    }

    pub fn pass(&self) -> bool {
        self.error().is_some_and(|error| error.abs() <= self.limit)
    }
}

#[derive(Debug)]
pub struct Judgement {
    pub lines: Vec<Line>,
    pub causes: Vec<String>,
    pub pass: bool,
}

struct Options {
    template: PathBuf,
    model: PathBuf,
    runs: PathBuf,
    report: Option<PathBuf>,
    commit: Option<String>,
}

// Hand calculation

/// res_xhigh_po_0p69 of the bench length at `celsius`, in ohms, from the sheet resistance and
/// the cards: the body with tc1 and tc2 of resbody, the two heads with those of reshead.
/// The kit's narrow-width term is zero at 0.69 um.
pub fn hand_resistance(celsius: f64) -> f64 {
    let width = XHIGH_WIDTH_UM - WIDTH_TRIM_UM;
    let body = SHEET_OHMS * (LENGTH_UM - LENGTH_TRIM_UM) / width;
    let head = HEAD_OHM_UM / (width + HEAD_WIDTH_UM);
    let delta = celsius - CARD_CELSIUS;
    body * (1.0 + BODY_TC1 * delta + BODY_TC2 * delta * delta)
        + 2.0 * head * (1.0 + HEAD_TC1 * delta + HEAD_TC2 * delta * delta)
}

// Deck

/// The template with every placeholder filled; a placeholder missing from it or left in it fails.
pub fn fill(file: &Path, template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut deck = template.to_string();
    for (name, value) in values {
        let placeholder = format!("{{{name}}}");
        if !deck.contains(&placeholder) {
            return Err(Error::in_file(file, format!("the deck has no placeholder {placeholder}")));
        }
        deck = deck.replace(&placeholder, value);
    }
    if let Some(index) = deck.lines().position(|line| line.contains('{') || line.contains('}')) {
        let mut error = Error::in_file(file, "the deck holds a placeholder that the check does not fill");
        error.line = Some(index + 1);
        return Err(error);
    }
    Ok(deck)
}

fn number(value: f64) -> String {
    format!("{value}")
}

/// A view's deck: the project's model ahead of the kit library, or the kit alone.
pub fn deck(file: &Path, template: &str, view: View, library: &Path, model: &Path) -> Result<String> {
    let models = match view {
        View::Kit => "* none, the kit as simulated".to_string(),
        View::Project => format!(".include \"{}\"", model.display()),
    };
    let mut values = vec![
        ("models", models),
        ("library", library.display().to_string()),
        ("volts", number(VOLTS)),
        ("length", number(LENGTH_UM)),
    ];
    values.extend(TEMPERATURES.iter().map(|(name, celsius)| (*name, number(*celsius))));
    fill(file, template, &values)
}

// ngspice output

fn vector(device: &str, temperature: &str) -> String {
    format!("{device}_{temperature}")
}

/// Read a view's currents from its ngspice log; every problem found is listed.
pub fn parse_log(log: &Path, text: &str, view: View) -> Result<Currents> {
    if text.trim().is_empty() {
        return Err(Error::in_file(log, "ngspice wrote no output"));
    }
    let names: Vec<String> = ["xhigh", "high"]
        .iter()
        .flat_map(|device| TEMPERATURES.iter().map(move |(temperature, _)| vector(device, temperature)))
        .collect();
    let mut values: Vec<Option<f64>> = vec![None; names.len()];
    let mut problems = Vec::new();
    let mut temperatures = Vec::new();
    let mut redefined = false;

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        let lower = line.to_lowercase();
        if reports_failure(line) {
            problems.push(format!("line {number}: ngspice reported '{line}'"));
        }
        if lower.contains(REDEFINED) {
            redefined = true;
        }

        // Analysis temperature
        if let Some(rest) = line.strip_prefix("Doing analysis at TEMP =") {
            match rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()) {
                Some(value) => temperatures.push((number, value)),
                None => problems.push(format!("line {number}: cannot read the temperature from '{line}'")),
            }
            continue;
        }

        // Printed currents
        for (slot, name) in names.iter().enumerate() {
            own_check::read_printed(line, &lower, number, name, &mut values[slot], &mut problems);
        }
    }

    // Temperatures in the deck's order
    let wanted: Vec<f64> = TEMPERATURES.iter().map(|(_, celsius)| *celsius).collect();
    let ran: Vec<f64> = temperatures.iter().map(|(_, celsius)| *celsius).collect();
    let in_order = ran.len() == wanted.len() && ran.iter().zip(&wanted).all(|(ran, wanted)| same(*ran, *wanted, 1e3));
    if !in_order {
        let ran: Vec<String> = ran.iter().map(|celsius| number(*celsius)).collect();
        problems.push(format!(
            "the analyses ran at [{}] °C, and the deck asks for -40, 27 and 125 °C in that order",
            ran.join(", ")
        ));
    }

    // Completeness
    let missing: Vec<&str> =
        names.iter().zip(&values).filter(|(_, value)| value.is_none()).map(|(name, _)| name.as_str()).collect();
    if !missing.is_empty() {
        problems.push(format!("no value of {} (the .op may have failed)", missing.join(", ")));
    }
    for (name, value) in names.iter().zip(&values) {
        if let Some(value) = value.filter(|value| *value <= 0.0) {
            problems.push(format!("{name} is {value} A, and 1 V across the resistor must drive a positive current"));
        }
    }
    match view {
        View::Project if !redefined => problems.push(format!(
            "the log lacks ngspice's warning '{REDEFINED}', so the project's model was not loaded ahead of the kit's"
        )),
        View::Kit if redefined => {
            problems.push(format!("the log holds '{REDEFINED}', so the kit view did not load the kit alone"))
        }
        _ => {}
    }
    if !problems.is_empty() {
        return Err(Error::in_file(log, problems.join("; ")));
    }

    let value = |slot: usize| values[slot].expect("checked above");
    Ok(Currents { xhigh: [value(0), value(1), value(2)], high: [value(3), value(4), value(5)] })
}

// Judgement

fn celsius_text(index: usize) -> String {
    format!("{} °C", number(TEMPERATURES[index].1))
}

/// The judged lines of whatever views were read.
pub fn compare(kit: Option<&Currents>, project: Option<&Currents>) -> Vec<Line> {
    let mut lines = Vec::new();
    let (cold, hot) = (0, TEMPERATURES.len() - 1);

    // Kit view: flat over temperature
    if let Some(kit) = kit {
        lines.push(Line {
            group: Group::Flat,
            figure: format!("res_xhigh_po current at {} against {}", celsius_text(hot), celsius_text(cold)),
            unit: "uA",
            expected: 1e6 * kit.xhigh[cold],
            simulated: 1e6 * kit.xhigh[hot],
            limit: FLAT_LIMIT,
        });
    }

    // Project view: the cards' coefficients
    if let Some(project) = project {
        for (index, (_, celsius)) in TEMPERATURES.iter().enumerate() {
            lines.push(Line {
                group: Group::Hand,
                figure: format!("res_xhigh_po resistance at {}", celsius_text(index)),
                unit: "kOhm",
                expected: 1e-3 * hand_resistance(*celsius),
                simulated: 1e-3 * VOLTS / project.xhigh[index],
                limit: HAND_LIMIT,
            });
        }
    }

    // Control: res_high_po alike in both views
    if let (Some(kit), Some(project)) = (kit, project) {
        for index in 0..TEMPERATURES.len() {
            lines.push(Line {
                group: Group::Control,
                figure: format!("res_high_po current at {}, project against kit", celsius_text(index)),
                unit: "uA",
                expected: 1e6 * kit.high[index],
                simulated: 1e6 * project.high[index],
                limit: CONTROL_LIMIT,
            });
        }
    }
    lines
}

/// Judge the lines; `causes` holds what could not be run or read.
pub fn judge(lines: Vec<Line>, mut causes: Vec<String>) -> Judgement {
    for line in lines.iter().filter(|line| !line.pass()) {
        causes.push(match line.error() {
            Some(error) => format!(
                "{}: {} against {} {}, {:+.6} % is outside {} %",
                line.figure,
                number_cell(line.simulated),
                number_cell(line.expected),
                line.unit,
                100.0 * error,
                limit_cell(line.limit)
            ),
            None => format!("{}: {} against {} gives no relative error", line.figure, line.simulated, line.expected),
        });
    }
    if lines.is_empty() {
        causes.push("no figure was compared".into());
    }
    let pass = causes.is_empty() && lines.iter().all(Line::pass);
    Judgement { lines, causes, pass }
}

// Output

fn number_cell(value: f64) -> String {
    format!("{value:.DECIMALS$}")
}

/// A limit in percent, rounded to nine decimals so that 1e-6 reads 0.0001.
fn limit_percent(limit: f64) -> String {
    format!("{}", (100.0 * limit * 1e9).round() / 1e9)
}

fn limit_cell(limit: f64) -> String {
    format!("±{}", limit_percent(limit))
}

fn cells(line: &Line) -> [String; 7] {
    [
        line.group.name().to_string(),
        line.figure.clone(),
        line.unit.to_string(),
        number_cell(line.expected),
        number_cell(line.simulated),
        percent_cell(line.error(), PERCENT_DECIMALS),
        limit_cell(line.limit),
    ]
}

fn text_table(judgement: &Judgement) -> String {
    let width = judgement.lines.iter().map(|line| line.figure.len()).max().unwrap_or(6).max(6);
    let mut out = String::new();
    let _ = writeln!(
        out,
        "{:<12}  {:<width$}  {:<4}  {:>12}  {:>12}  {:>10}  {:>9}  verdict",
        "check", "figure", "unit", "expected", "simulated", "error (%)", "limit (%)"
    );
    for line in &judgement.lines {
        let [group, figure, unit, expected, simulated, error, limit] = cells(line);
        let _ = writeln!(
            out,
            "{group:<12}  {figure:<width$}  {unit:<4}  {expected:>12}  {simulated:>12}  {error:>10}  {limit:>9}  {}",
            verdict(line.pass())
        );
    }
    out
}

fn current_cell(currents: Option<&Currents>, pick: impl Fn(&Currents) -> f64) -> String {
    currents.map(|currents| number_cell(1e6 * pick(currents))).unwrap_or_else(|| "n/a".into())
}

/// The currents of both views, one row a temperature.
fn current_rows(kit: Option<&Currents>, project: Option<&Currents>) -> Vec<[String; 5]> {
    (0..TEMPERATURES.len())
        .map(|index| {
            [
                number(TEMPERATURES[index].1),
                current_cell(kit, |currents| currents.xhigh[index]),
                current_cell(project, |currents| currents.xhigh[index]),
                current_cell(kit, |currents| currents.high[index]),
                current_cell(project, |currents| currents.high[index]),
            ]
        })
        .collect()
}

const CURRENT_HEADINGS: [&str; 5] = [
    "Temperature (°C)",
    "res_xhigh_po, kit (uA)",
    "res_xhigh_po, project (uA)",
    "res_high_po, kit (uA)",
    "res_high_po, project (uA)",
];

fn current_table(rows: &[[String; 5]]) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "{:>6}  {:>13}  {:>13}  {:>13}  {:>13}",
        "T (°C)", "xhigh kit", "xhigh project", "high kit", "high project"
    );
    for row in rows {
        let _ = writeln!(out, "{:>6}  {:>13}  {:>13}  {:>13}  {:>13}", row[0], row[1], row[2], row[3], row[4]);
    }
    out
}

struct Run<'a> {
    options: &'a Options,
    simulator: &'a str,
}

fn markdown_report(run: &Run, judgement: &Judgement, rows: &[[String; 5]]) -> String {
    let options = run.options;
    let mut out = String::new();
    out.push_str("# Resistor views of res_xhigh_po\n\n");
    let _ = writeln!(
        out,
        "ngspice drove {} V across {XHIGH_WRAPPER} and sky130_fd_pr__res_high_po_0p69, both {} um long, \
         at {} °C in two views. The kit view loads the kit library alone. ngspice 45 evaluates the body of \
         res_xhigh_po there as a behavioural element that ignores the card resbody, so this view is flat over \
         temperature. The project view includes the project's model ahead of the kit library, which applies \
         the tc1 and tc2 of resbody to the body. Each view is one ngspice process.\n",
        number(VOLTS),
        number(LENGTH_UM),
        TEMPERATURES.iter().map(|(_, celsius)| number(*celsius)).collect::<Vec<_>>().join(", ")
    );
    let _ = writeln!(
        out,
        "In the kit view, the res_xhigh_po current must move by at most {} % from {} to {}. In the project view, \
         the res_xhigh_po resistance must lie within {} % of the hand value R = Rbody (1 + tc1 dT + tc2 dT²) \
         + 2 Rhead (1 + tc1h dT + tc2h dT²), with dT = T - {} °C, Rbody = {} Ω/sq × (L - {} um) / (W - {} um) \
         and Rhead = {} Ω·um / (W - {} um + {} um), tc1 = {:e}/K and tc2 = {:e}/K² from resbody, tc1h = {:e}/K \
         and tc2h = {:e}/K² from reshead. The hand value leaves out the body's voltage coefficient, which \
         lowers the resistance by about 0.02 % at 1 V. The res_high_po current, which no view changes, must \
         agree between the views within {} %.\n",
        limit_percent(FLAT_LIMIT),
        celsius_text(0),
        celsius_text(TEMPERATURES.len() - 1),
        limit_percent(HAND_LIMIT),
        number(CARD_CELSIUS),
        number(SHEET_OHMS),
        number(LENGTH_TRIM_UM),
        number(WIDTH_TRIM_UM),
        number(HEAD_OHM_UM),
        number(WIDTH_TRIM_UM),
        number(HEAD_WIDTH_UM),
        BODY_TC1,
        BODY_TC2,
        HEAD_TC1,
        HEAD_TC2,
        limit_percent(CONTROL_LIMIT)
    );

    out.push_str("| Item | Value |\n| --- | --- |\n");
    let _ = writeln!(out, "| Deck | `{}` |", shown(&options.template));
    let _ = writeln!(out, "| Project model | `{}` |", shown(&options.model));
    let _ = writeln!(
        out,
        "| Run folders | `{}` and `{}` |",
        shown(&options.runs.join("kit")),
        shown(&options.runs.join("project"))
    );
    let _ = writeln!(out, "| Model library | `$PDK_ROOT/{LIBRARY}`, section tt |");
    let _ = writeln!(out, "| Simulator | {}, one process and one thread a view |", run.simulator);
    out.push_str(&own_check::commit_row(options.commit.as_deref()));
    out.push('\n');

    let _ = writeln!(out, "| {} |", CURRENT_HEADINGS.join(" | "));
    out.push_str("| ---: | ---: | ---: | ---: | ---: |\n");
    for row in rows {
        let _ = writeln!(out, "| {} |", row.join(" | "));
    }
    out.push('\n');

    out.push_str("| Check | Figure | Unit | Expected | Simulated | Error (%) | Limit (%) | Verdict |\n");
    out.push_str("| --- | --- | --- | ---: | ---: | ---: | ---: | --- |\n");
    for line in &judgement.lines {
        let _ = writeln!(out, "| {} | {} |", cells(line).join(" | "), verdict(line.pass()));
    }
    out.push('\n');
    out.push_str("Every figure lies within its limit, so the check passes.\n");
    out
}

// Runs

/// The model library below PDK_ROOT.
pub fn library(pdk_root: Option<&OsStr>) -> Result<PathBuf> {
    let Some(root) = pdk_root.filter(|root| !root.is_empty()) else {
        return Err(Error::new(format!("PDK_ROOT is not set, and the deck loads $PDK_ROOT/{LIBRARY}")));
    };
    let path = Path::new(root).join(LIBRARY);
    if !path.is_file() {
        return Err(Error::in_file(&path, "there is no model library here (check PDK_ROOT)"));
    }
    Ok(path)
}

/// Refuse a project model that does not define the bench's wrapper.
fn check_model(model: &Path) -> Result<()> {
    let text = fs::read_to_string(model)
        .map_err(|err| Error::in_file(model, format!("cannot read the project's model: {err}")))?;
    let defines = text.lines().any(|line| {
        let words: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
        words.len() > 1 && words[0] == ".subckt" && words[1] == XHIGH_WRAPPER
    });
    if !defines {
        return Err(Error::in_file(model, format!("the project's model defines no .subckt {XHIGH_WRAPPER}")));
    }
    Ok(())
}

// Command line

fn parse_options(args: &[String]) -> Result<Options> {
    let mut arguments = parse_arguments(args, &["--model", "--runs", "--report", "--commit"], "DECK", USAGE)?;
    Ok(Options {
        template: arguments.file.take().unwrap_or_else(|| PathBuf::from(TEMPLATE)),
        model: arguments.path("--model").unwrap_or_else(|| PathBuf::from(MODEL)),
        runs: arguments.path("--runs").unwrap_or_else(|| PathBuf::from(RUNS)),
        report: arguments.path("--report"),
        commit: arguments.value("--commit"),
    })
}

pub fn main(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;

    // Read the inputs and find the tools
    let template = fs::read_to_string(&options.template)
        .map_err(|err| Error::in_file(&options.template, format!("cannot read the deck: {err}")))?;
    check_model(&options.model)?;
    let model = absolute(&options.model);
    let library = library(std::env::var_os("PDK_ROOT").as_deref())?;
    let decks = VIEWS
        .iter()
        .map(|view| deck(&options.template, &template, *view, &library, &model))
        .collect::<Result<Vec<_>>>()?;
    let simulator = own_check::simulator_for_runs(SIMULATOR, &options.runs)?;
    println!("check-res-views: {} with {}", options.template.display(), options.model.display());
    println!(
        "check-res-views: {simulator}, {} V across {XHIGH_WRAPPER} and sky130_fd_pr__res_high_po_0p69 of {} um",
        number(VOLTS),
        number(LENGTH_UM)
    );

    // Run the views one after the other
    let mut currents: Vec<Option<Currents>> = Vec::new();
    let mut causes = Vec::new();
    for (view, text) in VIEWS.iter().zip(&decks) {
        let folder = options.runs.join(view.name());
        println!("check-res-views: {}: ngspice -b {DECK} in {}", view.name(), folder.display());
        match own_check::run_deck(SIMULATOR, text, &folder, |log, text| parse_log(log, text, *view)) {
            Ok(read) => {
                println!("check-res-views: {}: currents read from {}", view.name(), folder.join(LOG).display());
                currents.push(Some(read));
            }
            Err(err) => {
                println!("check-res-views: {}: ngspice run failed", view.name());
                causes.push(format!("{}: {err}", view.name()));
                currents.push(None);
            }
        }
    }

    // Judge
    let (kit, project) = (currents[0].as_ref(), currents[1].as_ref());
    let judgement = judge(compare(kit, project), causes);
    let rows = current_rows(kit, project);
    print!("{}", current_table(&rows));
    print!("{}", text_table(&judgement));

    // Write the report on a pass only
    settle_report(options.report.as_deref(), judgement.pass, Folder::Make, "check-res-views: report", || {
        let run = Run { options: &options, simulator: &simulator };
        markdown_report(&run, &judgement, &rows)
    })?;

    if !judgement.pass {
        for cause in &judgement.causes {
            println!("check-res-views: FAIL: {cause}");
        }
        return Err(Error::new(format!(
            "the resistor views check fails on {} of {} figures, for {} causes listed above; the first: {}",
            judgement.lines.iter().filter(|line| !line.pass()).count(),
            judgement.lines.len(),
            judgement.causes.len(),
            judgement.causes.first().map(String::as_str).unwrap_or("none recorded")
        )));
    }
    println!("check-res-views: pass");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use nil_drift_base::testing::case;

    /// A log in ngspice's layout with the given currents; `redefined` adds the project model's warning.
    fn log_text(xhigh: [f64; 3], high: [f64; 3], redefined: bool) -> String {
        let mut text = String::from("\nNote: No compatibility mode selected!\n\n\nCircuit: resistor views\n\n");
        for (index, (name, celsius)) in TEMPERATURES.iter().enumerate() {
            let _ = writeln!(text, "Doing analysis at TEMP = {celsius:.6} and TNOM = 27.000000\n");
            text.push_str("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1\n");
            let _ = writeln!(text, "xhigh_{name} = {:.10e}", xhigh[index]);
            let _ = writeln!(text, "high_{name} = {:.10e}", high[index]);
        }
        text.push_str("Note: Simulation executed from .control section \n");
        if redefined {
            let _ = writeln!(text, "Warning: {REDEFINED}");
        }
        text
    }

    /// Currents of a flat kit view and of a project view that meets the hand values times (1 + error).
    fn kit_currents() -> Currents {
        Currents {
            xhigh: [15.855521075e-6, 15.854314042e-6, 15.862287207e-6],
            high: [103.37730524e-6, 100.55087482e-6, 94.954666563e-6],
        }
    }

    fn project_currents(errors: [f64; 3]) -> Currents {
        let xhigh = [0, 1, 2].map(|index| VOLTS / (hand_resistance(TEMPERATURES[index].1) * (1.0 + errors[index])));
        Currents { xhigh, high: kit_currents().high }
    }

    fn read_log(log: &Path, view: View) -> Result<Currents> {
        let text = fs::read_to_string(log)
            .map_err(|err| Error::in_file(log, format!("cannot read the ngspice log: {err}")))?;
        parse_log(log, &text, view)
    }

    fn judge_logs(kit: &str, project: &str) -> Result<Judgement> {
        let kit = parse_log(Path::new("kit.log"), kit, View::Kit)?;
        let project = parse_log(Path::new("project.log"), project, View::Project)?;
        Ok(judge(compare(Some(&kit), Some(&project)), Vec::new()))
    }

    fn judge_currents(kit: Currents, project: Currents) -> Judgement {
        judge_logs(&log_text(kit.xhigh, kit.high, false), &log_text(project.xhigh, project.high, true)).unwrap()
    }

    fn failing(judgement: &Judgement) -> Vec<String> {
        judgement.lines.iter().filter(|line| !line.pass()).map(|line| line.figure.clone()).collect()
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        match result {
            Ok(value) => panic!("expected an error, got {value:?}"),
            Err(err) => err.to_string(),
        }
    }

    #[test]
    fn hand_resistance_at_125_celsius() {
        println!("hand value: res_xhigh_po_0p69 of 20 um at 125 °C is 49217.98 Ω");
        // Body 2000 × 19.9408 / 0.634 = 62904.73 Ω times 1 - 0.247 + 0.027 = 0.780
        // Heads 2 × 188.2 / 2.044 = 184.149 Ω times 1 - 0.043 - 0.13 = 0.827
        let ohms = hand_resistance(125.0);
        println!("  hand_resistance(125) = {ohms:.3} Ω");
        assert!((ohms - 49217.98).abs() < 0.01, "{ohms}");
        assert!((hand_resistance(25.0) - (62904.7319 + 184.1487)).abs() < 0.01);
    }

    #[test]
    fn stored_logs_of_ngspice_45_pass() {
        println!("case files: the ngspice 45 logs of both views are read and pass every line");
        let kit = read_log(&case("res_views_kit.txt"), View::Kit).unwrap();
        let project = read_log(&case("res_views_project.txt"), View::Project).unwrap();
        assert_eq!(kit.xhigh[0], 1.5855521075e-05);
        assert_eq!(project.xhigh[2], 2.0322412724e-05);
        let judgement = judge(compare(Some(&kit), Some(&project)), Vec::new());
        print!("{}", text_table(&judgement));
        assert!(judgement.pass, "{:?}", judgement.causes);
        assert_eq!(judgement.lines.len(), 7);
    }

    #[test]
    fn flat_bound_edges_both_ways() {
        println!("kit flat: a change of ±0.4999 % passes and ±0.5001 % fails");
        for (factor, pass) in [(1.004999, true), (1.005001, false), (0.995001, true), (0.994999, false)] {
            let mut kit = kit_currents();
            kit.xhigh[2] = kit.xhigh[0] * factor;
            let judgement = judge_currents(kit, project_currents([0.0; 3]));
            println!("  factor {factor}: {:?}", failing(&judgement));
            assert_eq!(judgement.pass, pass, "factor {factor}");
            assert_eq!(judgement.lines[0].pass(), pass);
            assert_eq!(failing(&judgement).len(), usize::from(!pass));
        }
    }

    #[test]
    fn hand_bound_edges_both_ways() {
        println!("project hand: an error of ±0.0999 % passes and ±0.1001 % fails, at each temperature");
        for index in 0..TEMPERATURES.len() {
            for (error, pass) in [(0.000999, true), (0.001001, false), (-0.000999, true), (-0.001001, false)] {
                let mut errors = [0.0; 3];
                errors[index] = error;
                let judgement = judge_currents(kit_currents(), project_currents(errors));
                assert_eq!(judgement.pass, pass, "error {error} at {}", celsius_text(index));
                assert_eq!(judgement.lines[1 + index].pass(), pass);
            }
        }
    }

    #[test]
    fn control_bound_edges_both_ways() {
        println!("control: res_high_po off by ±0.9 ppm passes and ±1.1 ppm fails");
        for (factor, pass) in [(1.0 + 0.9e-6, true), (1.0 + 1.1e-6, false), (1.0 - 0.9e-6, true), (1.0 - 1.1e-6, false)]
        {
            let mut project = project_currents([0.0; 3]);
            project.high[1] *= factor;
            let judgement = judge_currents(kit_currents(), project);
            assert_eq!(judgement.pass, pass, "factor {factor}");
            assert_eq!(judgement.lines[5].pass(), pass);
        }
    }

    #[test]
    fn card_mistakes_are_caught() {
        println!("hand: a model with tc1 or tc2 doubled, of the wrong sign, or about 27 °C fails");
        let mistaken = |tc1: f64, tc2: f64, nominal: f64| {
            let xhigh = [0, 1, 2].map(|index| {
                let delta = TEMPERATURES[index].1 - nominal;
                let scale = (1.0 + tc1 * delta + tc2 * delta * delta)
                    / (1.0
                        + BODY_TC1 * (TEMPERATURES[index].1 - CARD_CELSIUS)
                        + BODY_TC2 * (TEMPERATURES[index].1 - CARD_CELSIUS).powi(2));
                VOLTS / (hand_resistance(TEMPERATURES[index].1) * scale)
            });
            judge_currents(kit_currents(), Currents { xhigh, high: kit_currents().high })
        };
        assert!(mistaken(BODY_TC1, BODY_TC2, CARD_CELSIUS).pass);
        for (name, tc1, tc2, nominal) in [
            ("tc1 doubled", 2.0 * BODY_TC1, BODY_TC2, CARD_CELSIUS),
            ("tc1 of the wrong sign", -BODY_TC1, BODY_TC2, CARD_CELSIUS),
            ("tc2 doubled", BODY_TC1, 2.0 * BODY_TC2, CARD_CELSIUS),
            ("tc2 of the wrong sign", BODY_TC1, -BODY_TC2, CARD_CELSIUS),
            ("about 27 °C", BODY_TC1, BODY_TC2, 27.0),
        ] {
            let judgement = mistaken(tc1, tc2, nominal);
            println!("  {name}: fails on {:?}", failing(&judgement));
            assert!(!judgement.pass, "{name}");
        }
    }

    #[test]
    fn missing_value_fails() {
        println!("failure: a log without the 125 °C currents, as a failed .op leaves it");
        let text = message(read_log(&case("res_views_missing.txt"), View::Project));
        assert!(text.contains("res_views_missing.txt"), "{text}");
        assert!(text.contains("no value of xhigh_hot, high_hot"), "{text}");
    }

    #[test]
    fn garbled_line_fails() {
        println!("failure: a garbled current, named by its line number");
        let text = message(read_log(&case("res_views_garbled.txt"), View::Kit));
        assert!(text.contains("line 21: cannot read the value of xhigh_room"), "{text}");
    }

    #[test]
    fn missing_file_fails() {
        println!("failure: a log that does not exist");
        let text = message(read_log(&case("res_views_no_such.txt"), View::Kit));
        assert!(text.contains("res_views_no_such.txt") && text.contains("cannot read"), "{text}");
    }

    #[test]
    fn wrong_logs_fail() {
        println!("failure: empty log, ngspice error, temperatures out of order, repeated value, views swapped");
        let kit = kit_currents();
        let good = log_text(kit.xhigh, kit.high, true);
        let cases = [
            (String::new(), "ngspice wrote no output"),
            (format!("{good}Error: unknown subckt\n"), "ngspice reported 'Error: unknown subckt'"),
            (good.replace("TEMP = 125.000000", "TEMP = 27.000000"), "ran at [-40, 27, 27] °C"),
            (format!("{good}high_room = 1e-4\n"), "high_room is printed a second time"),
            (
                good.replace("xhigh_cold = 1.5855521075e-5", "xhigh_cold = -1.5855521075e-5"),
                "xhigh_cold is -0.000015855521075 A",
            ),
            (log_text(kit.xhigh, kit.high, false), "project's model was not loaded"),
        ];
        for (text, expected) in cases {
            let error = message(parse_log(Path::new("project.log"), &text, View::Project));
            println!("  {error}");
            assert!(error.contains(expected), "{expected}: {error}");
        }
        let error = message(parse_log(Path::new("kit.log"), &good, View::Kit));
        assert!(error.contains("did not load the kit alone"), "{error}");
    }

    #[test]
    fn deck_is_filled_exactly() {
        println!("deck: the template is filled, a missing or unknown placeholder fails");
        let template = fs::read_to_string(nil_drift_base::testing::root().join(TEMPLATE)).unwrap();
        let file = Path::new(TEMPLATE);
        let library = Path::new("/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
        let model = Path::new("/work/models/res_xhigh_po_tc.spice");
        let kit = deck(file, &template, View::Kit, library, model).unwrap();
        let project = deck(file, &template, View::Project, library, model).unwrap();
        assert!(!kit.contains(".include"), "{kit}");
        assert!(project.contains(".include \"/work/models/res_xhigh_po_tc.spice\"\n.lib \"/pdk/"), "{project}");
        assert!(kit.contains("option temp=-40\n") && kit.contains("option temp=125\n"));
        assert!(kit.contains("sky130_fd_pr__res_xhigh_po_0p69 l=20\n") && kit.contains("Vhigh high 0 1\n"));

        let error = message(deck(file, &template.replace("{hot}", "125"), View::Kit, library, model));
        assert!(error.contains("no placeholder {hot}"), "{error}");
        let error = message(deck(file, &format!("{template}* {{width}}\n"), View::Kit, library, model));
        assert!(error.contains("does not fill"), "{error}");
    }

    #[test]
    fn command_line_errors() {
        println!("command: a flag without a value, an unknown option and two decks fail");
        assert!(parse_options(&[]).is_ok());
        assert!(parse_options(&["d.sp".into(), "--model".into()]).is_err());
        assert!(parse_options(&["d.sp".into(), "--verbose".into()]).is_err());
        assert!(parse_options(&["a.sp".into(), "b.sp".into()]).is_err());
    }
}
