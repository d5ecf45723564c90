// Branch sweeps in ngspice

use std::path::{Path, PathBuf};

use super::spec::{CoreSpec, Corner};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::own_check::{self, reports_failure};

pub const PNP: &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
pub const CALIBRATE_DECK: &str = "benches/core/calibrate.sp";
pub const BRANCHES_DECK: &str = "benches/core/branches.sp";
pub const CHECK_DECK: &str = "benches/core/check.sp";

/// How res_xhigh_po is simulated.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum View {
    /// The kit's models unchanged, as signoff simulates them.
    Flat,
    /// The card's temperature coefficients, from the project's model ahead of the kit.
    Card,
}

pub const VIEWS: [View; 2] = [View::Flat, View::Card];

impl View {
    pub fn name(self) -> &'static str {
        match self {
            View::Flat => "flat",
            View::Card => "card",
        }
    }
}

/// Every (view, corner) of a spec, views outermost.
pub fn combinations(spec: &CoreSpec) -> Vec<(View, Corner)> {
    VIEWS.iter().flat_map(|view| spec.corners.iter().map(move |corner| (*view, corner.clone()))).collect()
}

// Models

/// The model lines of a corner: the process section of the kit's library with its includes
/// written out, and the passive corner swapped in where the corner asks for one.
pub fn models(spec: &CoreSpec, corner: &Corner) -> Result<String> {
    let library = spec.library_path();
    if !library.is_file() {
        return Err(spec.error("pdk", format!("there is no model library {} (check PDK_ROOT)", library.display())));
    }
    let mut lines = Vec::new();
    section(&library, &corner.process, &mut lines, 0)
        .map_err(|message| spec.error("corner", format!("corner {}: {message}", corner.name)))?;
    let mut text = lines.join("\n");

    // The kit pairs its passive corners with typical transistors only, so they are swapped in here
    if corner.resistors != "nominal" {
        if !text.contains("res_nom") {
            return Err(spec.error("corner", format!("section {} of {} names no passive corner to replace", corner.process, library.display())));
        }
        let side = &corner.resistors;
        text = text
            .replace("res_nom", &format!("res_{side}"))
            .replace("cap_nom", &format!("cap_{side}"))
            .replace("res_typical__cap_typical", &format!("res_{side}__cap_{side}"));
    }
    Ok(text)
}

/// The dot cards of a library section, with whole include paths and called sections written out.
fn section(path: &Path, name: &str, out: &mut Vec<String>, depth: usize) -> std::result::Result<(), String> {
    if depth > 8 {
        return Err(format!("sections of {} call each other too deep", path.display()));
    }
    let text = std::fs::read_to_string(path).map_err(|err| format!("cannot read {}: {err}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut found = false;
    for line in text.lines() {
        let words: Vec<String> = line.split_whitespace().map(|word| word.trim_matches(|c| c == '"' || c == '\'').to_string()).collect();
        if !inside {
            if words.len() == 2 && words[0] == ".lib" && words[1] == name {
                inside = true;
                found = true;
            }
            continue;
        }
        if words.first().is_some_and(|word| word == ".endl") {
            return Ok(());
        }
        if line.starts_with(".lib ") && words.len() >= 3 {
            section(&folder.join(&words[1]), &words[2], out, depth + 1)?;
        } else if line.starts_with(".include ") && words.len() >= 2 {
            out.push(format!(".include {}", folder.join(&words[1]).display()));
        } else if line.starts_with('.') {
            out.push(line.to_string());
        }
    }
    if found {
        Err(format!("section {name} of {} has no .endl", path.display()))
    } else {
        Err(format!("there is no section {name} in {}", path.display()))
    }
}

/// The include line of a view's res_xhigh_po, or a comment for the kit's own.
pub fn card_model(spec: &CoreSpec, view: View) -> Result<String> {
    match view {
        View::Flat => Ok("* none: the kit's own res_xhigh_po".into()),
        View::Card => {
            if !spec.card_model.is_file() {
                return Err(spec.error(
                    "resistors.card_model",
                    format!("the card view needs {}, which does not exist", spec.card_model.display()),
                ));
            }
            Ok(format!(".include {}", own_check::absolute(&spec.card_model).display()))
        }
    }
}

// Templates

/// Read a deck template below the working folder.
pub fn template(path: &str) -> Result<String> {
    std::fs::read_to_string(path).map_err(|err| Error::in_file(Path::new(path), format!("cannot read the deck template: {err}")))
}

/// Fill each {name} of a template; a value the template does not take, or a placeholder left open, is an error.
/// The placeholders are found in the template itself, so that a value holding braces cannot trip the check.
pub fn fill(template: &str, name: &str, values: &[(&str, String)]) -> Result<String> {
    let wanted = placeholders(template);
    for (key, _) in values {
        if !wanted.iter().any(|found| found == key) {
            return Err(Error::in_file(Path::new(name), format!("the template has no placeholder {{{key}}}")));
        }
    }
    if let Some(open) = wanted.iter().find(|found| !values.iter().any(|(key, _)| key == found)) {
        return Err(Error::in_file(Path::new(name), format!("the placeholder {{{open}}} is not filled")));
    }
    let mut text = template.to_string();
    for (key, value) in values {
        text = text.replace(&format!("{{{key}}}"), value);
    }
    Ok(text)
}

/// The names of the {name} placeholders of a template: a lower-case letter, then letters, digits and underscores.
fn placeholders(text: &str) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    let mut rest = text;
    while let Some(start) = rest.find('{') {
        let after = &rest[start + 1..];
        let Some(end) = after.find('}') else { break };
        let inner = &after[..end];
        let named = inner.starts_with(|c: char| c.is_ascii_lowercase()) && inner.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
        if named && !found.iter().any(|name| name == inner) {
            found.push(inner.to_string());
        }
        rest = after;
    }
    found
}

/// The Q8 units with their emitters on `emitter` and collectors and bases on `vss`.
pub fn q8_units(ratio: usize, emitter: &str, vss: &str) -> String {
    (1..=ratio).map(|index| format!("XQ8_{index} {vss} {vss} {emitter} {PNP}")).collect::<Vec<_>>().join("\n")
}

/// A number for a deck, with ten significant digits.
pub fn number(value: f64) -> String {
    let rounded: f64 = format!("{value:.9e}").parse().unwrap_or(value);
    format!("{rounded}")
}

pub fn temperature_list(temps: &[f64]) -> String {
    temps.iter().map(|temp| number(*temp)).collect::<Vec<_>>().join(" ")
}

// Output

/// The printed values of one temperature of a swept deck.
#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub temp: f64,
    pub values: Vec<f64>,
}

/// Read the blocks `temperature = T` followed by `vector = value` lines. Every temperature of
/// `temps` must come once, in order, with every vector once; any error line of the log fails.
pub fn read_blocks(log: &Path, text: &str, temps: &[f64], vectors: &[String]) -> Result<Vec<Block>> {
    let fail = |message: String| Error::in_file(log, message);
    let mut problems = Vec::new();
    let mut blocks: Vec<(f64, Vec<Option<f64>>)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let lower = line.trim().to_lowercase();
        if reports_failure(&lower) {
            problems.push(format!("line {number}: {}", line.trim()));
            continue;
        }
        if let Some(rest) = lower.strip_prefix("temperature =") {
            match rest.trim().parse::<f64>() {
                Ok(temp) => blocks.push((temp, vec![None; vectors.len()])),
                Err(_) => problems.push(format!("line {number}: cannot read the temperature from '{}'", line.trim())),
            }
            continue;
        }
        let Some((_, slots)) = blocks.last_mut() else { continue };
        for (vector, slot) in vectors.iter().zip(slots.iter_mut()) {
            let name = format!("{} ", vector.to_lowercase());
            if lower.starts_with(&name) || lower == vector.to_lowercase() {
                own_check::read_printed(line.trim(), &lower, number, &vector.to_lowercase(), slot, &mut problems);
            }
        }
    }
    if !problems.is_empty() {
        let shown: Vec<&str> = problems.iter().take(4).map(String::as_str).collect();
        return Err(fail(format!("the ngspice log shows {} problem(s): {}", problems.len(), shown.join("; "))));
    }
    if blocks.len() != temps.len() {
        return Err(fail(format!("the log holds {} temperature(s) where the deck sweeps {}", blocks.len(), temps.len())));
    }
    let mut out = Vec::new();
    for ((temp, slots), wanted) in blocks.into_iter().zip(temps) {
        if (temp - wanted).abs() > 1e-6 {
            return Err(fail(format!("the log gives {temp} degC where the deck sweeps {wanted} degC")));
        }
        let mut values = Vec::new();
        for (vector, slot) in vectors.iter().zip(slots) {
            values.push(slot.ok_or_else(|| fail(format!("{vector} is not printed at {temp} degC")))?);
        }
        out.push(Block { temp, values });
    }
    Ok(out)
}

/// The run folder of a (view, corner).
pub fn run_folder(runs: &Path, view: View, corner: &Corner) -> PathBuf {
    runs.join(format!("{}_{}", view.name(), corner.name))
}
