// Own check of R1 and R2 in the branches

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::linearity::{largest, residuals};
use super::parts::{engineering, BranchPredictions, Predicted};
use super::spec::CoreSpec;
use super::sweep::{self, combinations, fill, models, q8_units, template, temperature_list, View};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::own_check::{self, run_deck, shown};

/// A measured residual agrees with the prediction within this many degC plus `RELATIVE` of the
/// prediction's magnitude, at every residual temperature.
pub const ABSOLUTE: f64 = 0.01;
pub const RELATIVE: f64 = 0.1;

/// The vectors the check deck prints.
pub const VECTORS: [&str; 5] = ["v(imon)", "v(ptat_a)", "v(ptat_c)", "v(vref)", "v(ref_e)"];

/// One (view, corner): the residual predicted and simulated at each temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub view: String,
    pub corner: String,
    pub predicted: Vec<f64>,
    pub measured: Vec<f64>,
    pub current: Vec<f64>,
    pub vref: Vec<f64>,
    pub predicted_current: Vec<f64>,
    pub predicted_vref: Vec<f64>,
}

impl Comparison {
    pub fn allowed(predicted: f64) -> f64 {
        ABSOLUTE + RELATIVE * predicted.abs()
    }

    /// The temperature index whose difference uses most of its allowance.
    pub fn furthest(&self) -> usize {
        let used: Vec<f64> = self
            .predicted
            .iter()
            .zip(&self.measured)
            .map(|(predicted, measured)| (measured - predicted).abs() / Comparison::allowed(*predicted))
            .collect();
        largest(&used).unwrap_or(0)
    }

    pub fn pass(&self) -> bool {
        self.predicted.len() == self.measured.len()
            && self.predicted.iter().zip(&self.measured).all(|(predicted, measured)| (measured - predicted).abs() <= Comparison::allowed(*predicted))
    }
}

/// The prediction of a (view, corner); a missing one fails.
pub fn prediction<'a>(predictions: &'a BranchPredictions, path: &Path, view: View, corner: &str) -> Result<&'a Predicted> {
    predictions
        .prediction
        .iter()
        .find(|item| item.view == view.name() && item.corner == corner)
        .ok_or_else(|| Error::in_file(path, format!("there is no prediction for the {} view at {corner}", view.name())))
}

/// Hold the predictions to the spec's temperatures and fit points, and each list to their count.
pub fn consistent(spec: &CoreSpec, predictions: &BranchPredictions, path: &Path) -> Result<()> {
    if predictions.temperatures_c != spec.residual_temps || predictions.fit_c != [spec.fit.0, spec.fit.1] {
        return Err(Error::in_file(path, format!("the predictions are for other temperatures or fit points than {}; run make core", spec.path.display())));
    }
    for item in &predictions.prediction {
        let count = spec.residual_temps.len();
        if item.residual_c.len() != count || item.current_a.len() != count || item.vref_v.len() != count {
            return Err(Error::in_file(path, format!("the {} view at {} has lists of another length than the {count} temperatures", item.view, item.corner)));
        }
    }
    Ok(())
}

const USAGE: &str = "usage: nil-drift check-core-branches SPEC [--predictions FILE] [--runs DIR] [--report FILE] [--commit HASH]";

pub fn main(args: &[String]) -> Result<()> {
    let mut arguments = nil_drift_base::cli::parse_arguments(args, &["--predictions", "--runs", "--report", "--commit"], "SPEC", USAGE)?;
    let spec_path = arguments.file.clone().ok_or_else(|| Error::new(USAGE))?;
    let spec = CoreSpec::load(&spec_path)?;
    let predictions_path = arguments.path("--predictions").unwrap_or_else(|| PathBuf::from(format!("build/core/{}.predictions.toml", spec.cell)));
    let runs = arguments.path("--runs").unwrap_or_else(|| PathBuf::from("build/runs/core_branches"));
    let report = arguments.path("--report");
    let commit = arguments.value("--commit");

    let predictions = BranchPredictions::load(&predictions_path)?;
    consistent(&spec, &predictions, &predictions_path)?;
    let comparisons = simulate(&spec, &predictions, &predictions_path, &runs)?;
    let pass = comparisons.iter().all(Comparison::pass);
    for comparison in &comparisons {
        let index = comparison.furthest();
        let worst_predicted = comparison.predicted[largest(&comparison.predicted).unwrap_or(0)];
        let worst_measured = comparison.measured[largest(&comparison.measured).unwrap_or(0)];
        println!(
            "check-core-branches: {} view at {}: worst residual {:+.4} degC simulated, {:+.4} degC predicted; at {} degC {:+.4} against {:+.4} (allowed ±{:.4}): {}",
            comparison.view,
            comparison.corner,
            worst_measured,
            worst_predicted,
            spec.residual_temps[index],
            comparison.measured[index],
            comparison.predicted[index],
            Comparison::allowed(comparison.predicted[index]),
            own_check::verdict(comparison.pass())
        );
    }
    if let Some(report) = &report {
        own_check::write_replacing(report, &report_text(&spec, &predictions, &predictions_path, &comparisons, commit.as_deref()), own_check::Folder::Make)?;
        println!("check-core-branches: report {}", report.display());
    }
    if !pass {
        return Err(Error::new("check-core-branches: a simulated residual leaves the calculator's prediction by more than the tolerance"));
    }
    println!("check-core-branches: pass");
    Ok(())
}

/// Simulate the generated R1 and R2 in every (view, corner) and set the residuals beside the predictions.
pub fn simulate(spec: &CoreSpec, predictions: &BranchPredictions, predictions_path: &Path, runs: &Path) -> Result<Vec<Comparison>> {
    let parts = PathBuf::from(&predictions.parts);
    if !parts.is_file() {
        return Err(Error::in_file(&parts, "the generated parts netlist is missing; run make core"));
    }
    let base = template(sweep::CHECK_DECK)?;
    let temps = &spec.residual_temps;
    let combinations = combinations(spec);
    let mut decks = Vec::new();
    for (view, corner) in &combinations {
        prediction(predictions, predictions_path, *view, &corner.name)?;
        decks.push(fill(
            &base,
            sweep::CHECK_DECK,
            &[
                ("view", view.name().into()),
                ("corner", corner.name.clone()),
                ("card_model", sweep::card_model(spec, *view)?),
                ("models", models(spec, corner)?),
                ("parts", own_check::absolute(&parts).display().to_string()),
                ("pnp", sweep::PNP.into()),
                ("q8_units", q8_units(spec.pnp_ratio, "ptat_c", "0")),
                ("floor", sweep::number(spec.current * 1e-3)),
                ("temperatures", temperature_list(temps)),
            ],
        )?);
    }
    own_check::simulator_for_runs(own_check::SIMULATOR, runs)?;
    let vectors: Vec<String> = VECTORS.iter().map(|name| name.to_string()).collect();
    let results = own_check::parallel(decks.len(), own_check::workers(decks.len()), |index| {
        let (view, corner) = &combinations[index];
        run_deck(own_check::SIMULATOR, &decks[index], &sweep::run_folder(runs, *view, corner), |log, text| {
            sweep::read_blocks(log, text, temps, &vectors)
        })
    });

    let mut comparisons = Vec::new();
    for ((view, corner), result) in combinations.iter().zip(results) {
        let blocks = result?;
        let current: Vec<f64> = blocks.iter().map(|block| block.values[0] * 1e-6).collect();
        let vref: Vec<f64> = blocks.iter().map(|block| block.values[3]).collect();
        let values: Vec<f64> = current.iter().zip(&vref).map(|(current, vref)| current / vref).collect();
        let log = sweep::run_folder(runs, *view, corner).join(own_check::LOG);
        let measured = residuals(temps, &values, spec.fit)
            .ok_or_else(|| Error::in_file(&log, "the simulated I(R1)/V(vref) cannot be fitted: it is equal at both fit points"))?;
        let predicted = prediction(predictions, predictions_path, *view, &corner.name)?;
        comparisons.push(Comparison {
            view: view.name().into(),
            corner: corner.name.clone(),
            predicted: predicted.residual_c.clone(),
            measured,
            current,
            vref,
            predicted_current: predicted.current_a.clone(),
            predicted_vref: predicted.vref_v.clone(),
        });
    }
    Ok(comparisons)
}

pub fn report_text(spec: &CoreSpec, predictions: &BranchPredictions, path: &Path, comparisons: &[Comparison], commit: Option<&str>) -> String {
    let pass = comparisons.iter().all(Comparison::pass);
    let mut text = String::new();
    let _ = writeln!(text, "# R1 and R2 in the PTAT and reference branches\n");
    let _ = writeln!(
        text,
        "The generated ptat_resistors subcircuit sits between Q1, the Q8 units and Q3 of the kit with an ideal loop, and ngspice .op gives I(R1) and V(vref) at each residual temperature in every view and corner. The residual of the two-point fit of I(R1) / V(vref) at {} and {} degC is set beside the calculator's prediction. A difference passes within {ABSOLUTE} degC plus {} % of the predicted magnitude.\n",
        spec.fit.0,
        spec.fit.1,
        RELATIVE * 100.0
    );
    let _ = writeln!(text, "| Item | Value |\n|---|---|");
    let _ = writeln!(text, "| Spec | {} |", spec.path.display());
    let _ = writeln!(text, "| Parts | {} |", predictions.parts);
    let _ = writeln!(text, "| Predictions | {} |", shown(path));
    text.push_str(&own_check::commit_row(commit));
    let _ = writeln!(text, "| Verdict | {} |\n", if pass { "pass" } else { "FAIL" });

    let _ = writeln!(text, "## Worst residual\n");
    let _ = writeln!(text, "| View | Corner | Predicted (degC) | Simulated (degC) | Largest share of the allowance | Verdict |");
    let _ = writeln!(text, "|---|---|---:|---:|---:|---|");
    for comparison in comparisons {
        let index = comparison.furthest();
        let used = (comparison.measured[index] - comparison.predicted[index]).abs() / Comparison::allowed(comparison.predicted[index]);
        let _ = writeln!(
            text,
            "| {} | {} | {:+.4} | {:+.4} | {:.2} at {} degC | {} |",
            comparison.view,
            comparison.corner,
            comparison.predicted[largest(&comparison.predicted).unwrap_or(0)],
            comparison.measured[largest(&comparison.measured).unwrap_or(0)],
            used,
            spec.residual_temps[index],
            own_check::verdict(comparison.pass())
        );
    }

    let _ = writeln!(text, "\n## Residual at each temperature\n");
    let heads: String = spec.residual_temps.iter().map(|temp| format!(" {temp} degC |")).collect();
    let _ = writeln!(text, "| View | Corner | Figure |{heads}");
    let _ = writeln!(text, "|---|---|---|{}", "---:|".repeat(spec.residual_temps.len()));
    for comparison in comparisons {
        let rows: [(&str, Vec<String>); 6] = [
            ("residual predicted (degC)", comparison.predicted.iter().map(|value| format!("{value:+.4}")).collect()),
            ("residual simulated (degC)", comparison.measured.iter().map(|value| format!("{value:+.4}")).collect()),
            ("I_PTAT predicted", comparison.predicted_current.iter().map(|value| engineering(*value, "A")).collect()),
            ("I(R1) simulated", comparison.current.iter().map(|value| engineering(*value, "A")).collect()),
            ("V_REF predicted (V)", comparison.predicted_vref.iter().map(|value| format!("{value:.5}")).collect()),
            ("V(vref) simulated (V)", comparison.vref.iter().map(|value| format!("{value:.5}")).collect()),
        ];
        for (figure, cells) in rows {
            let cells: String = cells.iter().map(|cell| format!(" {cell} |")).collect();
            let _ = writeln!(text, "| {} | {} | {figure} |{cells}", comparison.view, comparison.corner);
        }
    }
    text
}
