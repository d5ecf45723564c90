// Sensor core calculator

pub mod check;
pub mod linearity;
pub mod mirror;
pub mod parts;
pub mod residual_card;
pub mod spec;
pub mod sweep;

#[cfg(test)]
mod tests;

use std::path::{Path, PathBuf};

use linearity::{best_counts, branch_residuals, chain, largest, Branch, Candidate, Counts, Kind};
use mirror::{Choice, Point, Refusal, Unit};
use spec::CoreSpec;
use sweep::{combinations, fill, models, q8_units, template, temperature_list, View};

use nil_drift_base::error::{Error, Result};
use crate::gmid::table::{Table, Tables};
use nil_drift_base::own_check::{self, run_deck};
use crate::size::predict::Predictions;
use crate::size::spec::OpampSpec;
use nil_drift_base::tech::Tech;

/// Shares of res_xhigh_po in R1 that the sweeps try.
pub const SHARES: [f64; 11] = [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5];

pub const XHIGH_PREFIX: &str = "sky130_fd_pr__res_xhigh_po";
pub const HIGH_PREFIX: &str = "sky130_fd_pr__res_high_po";

/// The kit's fixed-width subcircuit of a poly resistor, such as sky130_fd_pr__res_high_po_0p35.
pub fn segment_model(prefix: &str, width_um: f64) -> String {
    let hundredths = (width_um * 100.0).round() as i64;
    format!("{prefix}_{}p{:02}", hundredths / 100, hundredths % 100)
}

/// The resistor kinds and the pair's delta-VBE at the nominal corner and I_PTAT.
#[derive(Debug, Clone, PartialEq)]
pub struct Calibration {
    pub xhigh: Kind,
    pub high: Kind,
    pub delta_vbe: f64,
    /// delta-VBE / I_PTAT, the R1 that the calculator builds.
    pub r1: f64,
}

/// The sweeps of every (view, corner): for each, one list of branches over the sweep temperatures per candidate.
pub struct Sweeps {
    pub temps: Vec<f64>,
    pub combinations: Vec<(View, spec::Corner)>,
    pub branches: Vec<Vec<Vec<Branch>>>,
}

impl Sweeps {
    /// The branches of one candidate in one (view, corner) at the temperatures `temps`.
    pub fn at(&self, combination: usize, candidate: usize, temps: &[f64]) -> Vec<Branch> {
        temps
            .iter()
            .map(|temp| {
                let index = self.temps.iter().position(|swept| (swept - temp).abs() < 1e-9).expect("every temperature asked is swept");
                self.branches[combination][candidate][index]
            })
            .collect()
    }
}

/// A candidate share, its least worst residual and the R2 counts that reach it.
pub type PerShare = (f64, f64, Counts);

/// The design the calculator reached.
pub struct Design {
    pub calibration: Calibration,
    pub candidates: Vec<Candidate>,
    pub skipped: Vec<(f64, String)>,
    pub chosen: usize,
    pub counts: Counts,
    /// The residual at each residual temperature of every (view, corner), and each one's worst index.
    pub residuals: Vec<Vec<f64>>,
    pub worst: usize,
    pub per_share: Vec<PerShare>,
    pub mirror: Choice,
    pub points: Vec<Point>,
    pub current: f64,
    pub vref: f64,
    pub ct: f64,
    pub ct_side_um: f64,
    pub ct_reached: f64,
    pub frequency: f64,
    pub bias: parts::BiasLine,
    /// The op-amp's beta range.
    pub beta_limits: (f64, f64),
    /// I_PTAT and V_REF at each residual temperature of every (view, corner).
    pub figures: Vec<(Vec<f64>, Vec<f64>)>,
}

impl Design {
    pub fn candidate(&self) -> &Candidate {
        &self.candidates[self.chosen]
    }

    pub fn r1(&self) -> f64 {
        self.candidate().resistance()
    }

    pub fn r2(&self) -> f64 {
        self.counts.resistance(self.candidate())
    }

    pub fn r2_share(&self) -> f64 {
        let candidate = self.candidate();
        candidate.xhigh.as_ref().map_or(0.0, |chain| chain.segment * self.counts.xhigh as f64) / self.r2()
    }

    pub fn worst_residual(&self) -> f64 {
        let each = &self.residuals[self.worst];
        each[largest(each).unwrap()]
    }
}

// Calibration

pub fn calibrate(spec: &CoreSpec, runs: &Path) -> Result<Calibration> {
    let corner = spec.nominal();
    let long = spec.segment_max;
    let short = spec.segment_max / 2.0;
    let xhigh = segment_model(XHIGH_PREFIX, spec.segment_width);
    let high = segment_model(HIGH_PREFIX, spec.segment_width);
    let deck = fill(
        &template(sweep::CALIBRATE_DECK)?,
        sweep::CALIBRATE_DECK,
        &[
            ("corner", corner.name.clone()),
            ("temperature", sweep::number(corner.temp)),
            ("models", models(spec, corner)?),
            ("current", sweep::number(spec.current)),
            ("xhigh", xhigh.clone()),
            ("high", high.clone()),
            ("long", sweep::number(long)),
            ("short", sweep::number(short)),
            ("pnp", sweep::PNP.into()),
            ("q8_units", q8_units(spec.pnp_ratio, "e8", "0")),
        ],
    )?;
    let folder = runs.join("calibrate");
    let names = ["v(xl)", "v(xs)", "v(hl)", "v(hs)", "v(e1)", "v(e8)"];
    let values = run_deck(own_check::SIMULATOR, &deck, &folder, |log, text| read_calibration(log, text, &names))?;
    calibration(spec, &values, xhigh, high, long, short).map_err(|message| Error::in_file(&folder.join(own_check::LOG), message))
}

/// The values of `names`, each printed once; an error line or a missing value fails.
pub fn read_calibration(log: &Path, text: &str, names: &[&str]) -> Result<Vec<f64>> {
    let mut slots = vec![None; names.len()];
    let mut problems = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let lower = line.trim().to_lowercase();
        if own_check::reports_failure(&lower) {
            problems.push(format!("line {}: {}", index + 1, line.trim()));
            continue;
        }
        for (name, slot) in names.iter().zip(slots.iter_mut()) {
            if lower.starts_with(&format!("{name} ")) {
                own_check::read_printed(line.trim(), &lower, index + 1, name, slot, &mut problems);
            }
        }
    }
    if !problems.is_empty() {
        return Err(Error::in_file(log, format!("the ngspice log shows: {}", problems.join("; "))));
    }
    names
        .iter()
        .zip(slots)
        .map(|(name, slot)| slot.ok_or_else(|| Error::in_file(log, format!("{name} is not printed"))))
        .collect()
}

/// Kinds and R1 from the calibration deck's voltages.
pub fn calibration(spec: &CoreSpec, values: &[f64], xhigh: String, high: String, long: f64, short: f64) -> std::result::Result<Calibration, String> {
    let kind = |model: String, at_long: f64, at_short: f64| -> std::result::Result<Kind, String> {
        let (r_long, r_short) = (at_long / spec.current, at_short / spec.current);
        let per_um = (r_long - r_short) / (long - short);
        if !(per_um > 0.0 && r_short > 0.0) {
            return Err(format!("{model} reads {r_short:.1} Ohm at {short} um and {r_long:.1} Ohm at {long} um, which is no resistor"));
        }
        Ok(Kind { model, head: r_long - per_um * long, per_um })
    };
    let delta_vbe = values[4] - values[5];
    if !(delta_vbe > 0.0) {
        return Err(format!("delta-VBE of the pair at {} A is {delta_vbe} V; Q8 must sit below Q1", spec.current));
    }
    Ok(Calibration {
        xhigh: kind(xhigh, values[0], values[1])?,
        high: kind(high, values[2], values[3])?,
        delta_vbe,
        r1: delta_vbe / spec.current,
    })
}

/// R1 for every share that makes segments at least one square long; the others with the reason.
pub fn candidates(spec: &CoreSpec, calibration: &Calibration) -> (Vec<Candidate>, Vec<(f64, String)>) {
    let mut kept = Vec::new();
    let mut skipped = Vec::new();
    for share in SHARES {
        let xhigh = if share > 0.0 {
            match chain(&calibration.xhigh, share * calibration.r1, spec.segment_max, spec.segment_width) {
                Some(found) => Some(found),
                None => {
                    skipped.push((share, format!("its {} segments would be shorter than one square", calibration.xhigh.model)));
                    continue;
                }
            }
        } else {
            None
        };
        match chain(&calibration.high, (1.0 - share) * calibration.r1, spec.segment_max, spec.segment_width) {
            Some(high) => kept.push(Candidate { share, xhigh, high }),
            None => skipped.push((share, format!("its {} segments would be shorter than one square", calibration.high.model))),
        }
    }
    (kept, skipped)
}

// Sweeps

fn vectors(index: usize, candidate: &Candidate) -> Vec<String> {
    let joint = if candidate.xhigh.is_some() { format!("m{index}") } else { format!("b{index}") };
    vec![format!("v(imon{index})"), format!("v(a{index})"), format!("v({joint})"), format!("v(c{index})"), format!("v(e{index})")]
}

/// The candidates' lines of the branch deck: a branch and its R1 each.
fn candidate_lines(candidates: &[Candidate]) -> String {
    let mut lines = Vec::new();
    for (index, candidate) in candidates.iter().enumerate() {
        lines.push(format!("\n* share {}", candidate.share));
        lines.push(format!("Xb{index} a{index} b{index} c{index} e{index} imon{index} 0 ptat_branch"));
        let joint = if candidate.xhigh.is_some() { format!("m{index}") } else { format!("b{index}") };
        lines.extend(parts::r1_lines(&format!("R{index}"), &format!("b{index}"), &joint, &format!("c{index}"), "0", candidate));
    }
    lines.join("\n")
}

/// Run the branch deck of every (view, corner) side by side.
pub fn sweep(spec: &CoreSpec, candidates: &[Candidate], runs: &Path) -> Result<Sweeps> {
    let temps = spec.sweep_temps();
    let combinations = combinations(spec);
    let base = template(sweep::BRANCHES_DECK)?;
    let names: Vec<String> = candidates.iter().enumerate().flat_map(|(index, candidate)| vectors(index, candidate)).collect();

    // Fill every deck before any run, so that a missing model stops the calculator at once
    let mut decks = Vec::new();
    for (view, corner) in &combinations {
        decks.push(fill(
            &base,
            sweep::BRANCHES_DECK,
            &[
                ("view", view.name().into()),
                ("corner", corner.name.clone()),
                ("card_model", sweep::card_model(spec, *view)?),
                ("models", models(spec, corner)?),
                ("pnp", sweep::PNP.into()),
                ("q8_units", q8_units(spec.pnp_ratio, "c", "vss")),
                ("floor", sweep::number(spec.current * 1e-3)),
                ("candidates", candidate_lines(candidates)),
                ("temperatures", temperature_list(&temps)),
                ("vectors", names.join(" ")),
            ],
        )?);
    }

    let results = own_check::parallel(decks.len(), own_check::workers(decks.len()), |index| {
        let (view, corner) = &combinations[index];
        let folder = sweep::run_folder(runs, *view, corner);
        run_deck(own_check::SIMULATOR, &decks[index], &folder, |log, text| sweep::read_blocks(log, text, &temps, &names))
    });
    let mut branches = Vec::new();
    for result in results {
        let blocks = result?;
        let per_candidate = (0..candidates.len())
            .map(|index| {
                blocks
                    .iter()
                    .map(|block| {
                        let value = &block.values[index * 5..index * 5 + 5];
                        Branch { current: value[0] * 1e-6, top: value[1], joint: value[2], bottom: value[3], vbe3: value[4] }
                    })
                    .collect()
            })
            .collect();
        branches.push(per_candidate);
    }
    Ok(Sweeps { temps, combinations, branches })
}

// Choice

/// The share and R2 with the least worst residual over every (view, corner); ties keep the lower share.
pub fn choose_resistors(spec: &CoreSpec, candidates: &[Candidate], sweeps: &Sweeps) -> Result<(usize, Counts, Vec<PerShare>)> {
    let temps = &spec.residual_temps;
    let mut best: Option<(usize, Counts, f64)> = None;
    let mut per_share = Vec::new();
    for (index, candidate) in candidates.iter().enumerate() {
        let views: Vec<Vec<Branch>> = (0..sweeps.combinations.len()).map(|combination| sweeps.at(combination, index, temps)).collect();
        let Some(pick) = best_counts(temps, &views, candidate, spec.fit) else {
            return Err(spec.error("linearity.fit", format!("the residual of share {} cannot be fitted: f_OUT is equal at both fit points", candidate.share)));
        };
        per_share.push((candidate.share, pick.worst, pick.counts));
        if best.as_ref().is_none_or(|(_, _, top)| pick.worst < *top) {
            best = Some((index, pick.counts, pick.worst));
        }
    }
    let (index, counts, _) = best.ok_or_else(|| spec.error("resistors.segment_max", "no share of res_xhigh_po gives segments of a usable length"))?;
    Ok((index, counts, per_share))
}

/// Refuse a worst residual past the budget.
pub fn judge_residual(spec: &CoreSpec, worst: f64, label: &str) -> Result<()> {
    if worst.abs() > spec.budget {
        return Err(spec.error(
            "linearity.budget",
            format!("the least worst residual is {worst:+.3} degC ({label}), past the budget of {} degC", spec.budget),
        ));
    }
    Ok(())
}

/// Load the table of every corner's process.
pub fn load_tables(spec: &CoreSpec) -> Result<Tables> {
    let mut tables = Tables::default();
    let mut loaded: Vec<&str> = Vec::new();
    for corner in &spec.corners {
        if loaded.contains(&corner.process.as_str()) {
            continue;
        }
        let path = spec.tables.join(format!("{}.csv", corner.process));
        if !path.is_file() {
            return Err(spec.error("tables", format!("no gm/ID table for process {} ({} is missing)", corner.process, path.display())));
        }
        tables.insert(Table::load(&path)?);
        loaded.push(&corner.process);
    }
    Ok(tables)
}

/// The lengths a table holds for a device, rising.
pub fn table_lengths(table: &Table, device: &str) -> Vec<f64> {
    let mut lengths: Vec<f64> = table.keys().filter(|key| key.device == device).map(|key| key.length_nm as f64 / 1e3).collect();
    lengths.sort_by(f64::total_cmp);
    lengths.dedup();
    lengths
}

/// The points of the beta table: each corner at each beta temperature, in the flat view.
pub fn beta_points(spec: &CoreSpec, sweeps: &Sweeps, chosen: usize) -> Vec<Point> {
    let mut points = Vec::new();
    for (combination, (view, corner)) in sweeps.combinations.iter().enumerate() {
        if *view != View::Flat {
            continue;
        }
        let temps = spec.beta_temps();
        for (temp, branch) in temps.iter().zip(sweeps.at(combination, chosen, &temps)) {
            points.push(Point {
                corner: corner.name.clone(),
                process: corner.process.clone(),
                temp: *temp,
                vdd: corner.vdd,
                current: branch.current,
                delta_vbe: branch.delta_vbe(),
                vbe1: branch.top,
            });
        }
    }
    points
}

/// The mirror unit, or the refusal with the op-amp spec's key or the core spec's.
pub fn choose_mirror(spec: &CoreSpec, opamp: &OpampSpec, opamp_text: &str, tables: &Tables, points: &[Point]) -> Result<Choice> {
    let nominal_table = tables.get(&spec.nominal().process)?;
    let units = mirror::candidates(&table_lengths(nominal_table, mirror::PFET), nominal_table.width_um);
    let nominal = points
        .iter()
        .position(|point| point.corner == spec.nominal().name && (point.temp - spec.nominal().temp).abs() < 1e-9)
        .ok_or_else(|| Error::new("the beta table has no nominal point"))?;
    let read = |unit: Unit, point: &Point| mirror::table_reading(tables, unit, point);
    mirror::choose(&units, points, nominal, (spec.gm_id_min, spec.gm_id_max), (opamp.beta_min, opamp.beta_max), &read)
        .map_err(|refusal| mirror_refusal(spec, opamp, opamp_text, points, &refusal))
}

pub fn mirror_refusal(spec: &CoreSpec, opamp: &OpampSpec, opamp_text: &str, points: &[Point], refusal: &Refusal) -> Error {
    match refusal {
        Refusal::Beta { unit, beta, point, high } => {
            let (key, bound) = if *high { ("loop.beta_max", opamp.beta_max) } else { ("loop.beta_min", opamp.beta_min) };
            Error::at_key(
                &opamp.path,
                opamp_text,
                key,
                format!(
                    "no mirror unit holds beta in {} to {}; the closest ({} x W {} um, L {} um) reaches beta {beta:.4} at {}, against {bound}",
                    opamp.beta_min,
                    opamp.beta_max,
                    unit.fingers,
                    unit.finger_um,
                    unit.l_um,
                    points[*point].label()
                ),
            )
        }
        Refusal::GmId { unit, gm_id, high } => {
            let key = if *high { "mirror.gm_id_max" } else { "mirror.gm_id_min" };
            spec.error(
                key,
                format!(
                    "no mirror unit reaches a gm/ID in {} to {} /V at the nominal point; the closest ({} x W {} um, L {} um) reaches {gm_id:.2} /V",
                    spec.gm_id_min, spec.gm_id_max, unit.fingers, unit.finger_um, unit.l_um
                ),
            )
        }
        Refusal::Tables(message) => spec.error("tables", format!("no mirror unit can be read from the tables: {message}")),
    }
}

/// C_T's units, an 8 x 8 block inside a ring of dummy units.
pub const CT_UNITS: usize = 64;
pub const CT_COLUMNS: usize = 8;

/// The side of each of `units` equal MIM plates, whole 0.01 um, and the capacitance they reach.
pub fn mim(tech: &Tech, capacitance: f64, units: usize) -> Result<(f64, f64)> {
    let ff_per_um2 = tech.value("cap_mim_m3_1.ff_per_um2")?;
    let edge = tech.value("cap_mim_m3_1.edge_um")?;
    let each = capacitance / units as f64;
    let side = (((each * 1e15 / ff_per_um2).sqrt() - edge) * 100.0).round() / 100.0;
    Ok((side, units as f64 * ff_per_um2 * (side + edge).powi(2) * 1e-15))
}

// Command

const USAGE: &str = "usage: nil-drift core SPEC [--out DIR] [--runs DIR]";

pub fn main(args: &[String]) -> Result<()> {
    let mut arguments = nil_drift_base::cli::parse_arguments(args, &["--out", "--runs"], "SPEC", USAGE)?;
    let out = arguments.path("--out").unwrap_or_else(|| PathBuf::from("build/core"));
    let runs = arguments.path("--runs").unwrap_or_else(|| PathBuf::from("build/runs/core"));
    let spec_path = arguments.file.ok_or_else(|| Error::new(USAGE))?;
    let spec = CoreSpec::load(&spec_path)?;
    let design = design(&spec, &runs)?;
    let files = parts::files(&spec, &design, &out)?;
    let files: Vec<(PathBuf, Vec<u8>)> = files.into_iter().map(|(path, text)| (path, text.into_bytes())).collect();
    for path in nil_drift_base::staged::write_all(&files)? {
        println!("core: wrote {}", path.display());
    }
    parts::summary(&spec, &design).iter().for_each(|line| println!("core: {line}"));
    Ok(())
}

/// Everything the calculator computes, before anything is written.
pub fn design(spec: &CoreSpec, runs: &Path) -> Result<Design> {
    // Inputs
    let tech = Tech::for_kit(Path::new("."), &spec.kit).map_err(|err| spec.error("kit", err.message))?;
    if tech.device(sweep::PNP).is_none() {
        return Err(spec.error("kit", format!("the kit table {} has no {}", tech.path.display(), sweep::PNP)));
    }
    sweep::card_model(spec, View::Card)?;
    for deck in [sweep::CALIBRATE_DECK, sweep::BRANCHES_DECK] {
        template(deck)?;
    }
    let opamp_text = std::fs::read_to_string(&spec.opamp_spec)
        .map_err(|err| spec.error("opamp.spec", format!("cannot read {}: {err}", spec.opamp_spec.display())))?;
    let opamp = OpampSpec::parse(&spec.opamp_spec, &opamp_text)?;
    if !spec.opamp_predictions.is_file() {
        return Err(spec.error("opamp.predictions", format!("{} is missing; run make size", spec.opamp_predictions.display())));
    }
    let predictions = Predictions::load(&spec.opamp_predictions)?;
    let tables = load_tables(spec)?;
    own_check::simulator_for_runs(own_check::SIMULATOR, runs)?;

    // Resistors
    let calibration = calibrate(spec, runs)?;
    println!(
        "core: calibrated at {}: {} {:.1} Ohm/um + {:.1} Ohm a segment, {} {:.1} Ohm/um + {:.1} Ohm a segment, delta-VBE {:.3} mV",
        spec.nominal().name,
        calibration.xhigh.model,
        calibration.xhigh.per_um,
        calibration.xhigh.head,
        calibration.high.model,
        calibration.high.per_um,
        calibration.high.head,
        calibration.delta_vbe * 1e3
    );
    let (candidates, skipped) = candidates(spec, &calibration);
    if candidates.is_empty() {
        return Err(spec.error("resistors.segment_max", "no share of res_xhigh_po gives segments of a usable length"));
    }
    let sweeps = sweep(spec, &candidates, runs)?;
    let (chosen, counts, per_share) = choose_resistors(spec, &candidates, &sweeps)?;
    let scales = counts.scales(&candidates[chosen]);
    let mut residuals = Vec::new();
    let mut figures = Vec::new();
    for combination in 0..sweeps.combinations.len() {
        let branches = sweeps.at(combination, chosen, &spec.residual_temps);
        residuals.push(branch_residuals(&spec.residual_temps, &branches, &candidates[chosen], counts, spec.fit).expect("the chosen design was fitted"));
        figures.push((branches.iter().map(|branch| branch.current).collect(), branches.iter().map(|branch| branch.vref(scales)).collect()));
    }
    let each: Vec<f64> = residuals.iter().map(|values| values[largest(values).unwrap()].abs()).collect();
    let worst = largest(&each).unwrap();
    let (view, corner) = &sweeps.combinations[worst];
    judge_residual(spec, each[worst], &format!("{} view at {}", view.name(), corner.name))?;

    // Mirror
    let points = beta_points(spec, &sweeps, chosen);
    let mirror = choose_mirror(spec, &opamp, &opamp_text, &tables, &points)?;

    // Figures at the nominal corner, flat view
    let nominal = sweeps.at(0, chosen, &[spec.nominal().temp])[0];
    let vref = nominal.vref(counts.scales(&candidates[chosen]));
    let current = nominal.current;
    let ct = current / (2.0 * spec.frequency * vref);
    let (ct_side_um, ct_reached) = mim(&tech, ct, CT_UNITS)?;
    let frequency = current / (2.0 * ct_reached * vref);
    let bias = parts::bias_line(&predictions).map_err(|message| Error::in_file(&spec.opamp_predictions, message))?;

    Ok(Design {
        calibration,
        candidates,
        skipped,
        chosen,
        counts,
        residuals,
        worst,
        per_share,
        mirror,
        points,
        current,
        vref,
        ct,
        ct_side_um,
        ct_reached,
        frequency,
        bias,
        beta_limits: (opamp.beta_min, opamp.beta_max),
        figures,
    })
}
