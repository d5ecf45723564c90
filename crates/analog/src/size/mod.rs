// Op-amp sizer

pub mod check;
pub mod design;
pub mod model;
pub mod predict;
pub mod spec;

#[cfg(test)]
mod tests;

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use design::{evaluate, furthest, keep_closer, reached, size, worst, Choice, Evaluation, Point, Reached, Refusal, Sizing, CURRENT_TOLERANCE};
use predict::{Asked, CornerPrediction, DeviceSize, Figure, Predictions, Reference, Unity, UnityCorner};
use spec::OpampSpec;

use nil_drift_base::error::{Error, Result};
use crate::gmid::table::Tables;
use nil_drift_base::tech::Tech;

/// Candidate gm/ID (1/V) and lengths (um) of each group.
const PAIR_GM_ID: [f64; 4] = [10.0, 12.0, 14.0, 16.0];
const LOAD_GM_ID: [f64; 4] = [8.0, 10.0, 12.0, 14.0];
const SOURCE_GM_ID: [f64; 3] = [6.0, 8.0, 10.0];
const LENGTHS: [f64; 4] = [1.0, 2.0, 4.0, 8.0];

/// Everything the sizer decided, with its evaluations.
pub struct Outcome {
    pub sizing: Sizing,
    pub cc: f64,
    pub rz: f64,
    pub grid: Vec<Evaluation>,
    pub margins: Vec<(usize, f64, f64, f64)>,
    pub corners: Vec<Evaluation>,
    /// Each check corner as a follower, output at the common mode, with its crossing (Hz) and margin (deg) at beta 1.
    pub followers: Vec<(Evaluation, f64, f64)>,
    /// gm/ID of the bias_p and bias_n diodes at the nominal corner.
    pub reference_gm_id: (f64, f64),
    /// Every spec current beside the current delivered at the nominal corner.
    pub currents: Vec<Reached>,
}

fn db(gain: f64) -> f64 {
    20.0 * gain.log10()
}

/// Every point of the worst-case grid: process, temperature, both supply ends, both common-mode ends, both output ends.
pub fn grid(spec: &OpampSpec) -> Vec<Point> {
    let mut points = Vec::new();
    for process in &spec.processes {
        for temp in &spec.temperatures {
            for vdd in [spec.vdd_min, spec.vdd_max] {
                for cm in [spec.cm_min, spec.cm_max] {
                    for out in [spec.out_min, spec.out_max] {
                        points.push(Point { process: process.clone(), temp: *temp, vdd, cm, out });
                    }
                }
            }
        }
    }
    points
}

fn middle_out(spec: &OpampSpec) -> f64 {
    ((spec.out_min + spec.out_max) / 2.0 * 100.0).round() / 100.0
}

/// The ends of the beta range, once where they are equal.
pub fn betas(spec: &OpampSpec) -> Vec<f64> {
    if spec.beta_min == spec.beta_max { vec![spec.beta_min] } else { vec![spec.beta_min, spec.beta_max] }
}

/// Find the smallest design that meets the gain at every grid point, then size Cc and Rz for the margin.
/// `refuse` makes the error for a key of the spec file.
pub fn run(spec: &OpampSpec, tables: &Tables, refuse: &dyn Fn(&str, &str) -> Error) -> Result<Outcome> {
    let first = &spec.corners[0];
    let nominal = Point { process: first.process.clone(), temp: first.temp, vdd: first.vdd, cm: first.cm, out: middle_out(spec) };
    let points = grid(spec);

    // Search the candidates
    let mut best: Option<(Sizing, f64)> = None;
    let mut reasons: Vec<String> = Vec::new();
    let mut closest: Option<Reached> = None;
    let mut least_area = f64::INFINITY;
    let mut best_gain = f64::NEG_INFINITY;
    let mut tried: Vec<Vec<(usize, u64)>> = Vec::new();
    for pair_gm_id in PAIR_GM_ID {
        for pair_l in LENGTHS {
            for load_gm_id in LOAD_GM_ID {
                for load_l in LENGTHS {
                    for source_gm_id in SOURCE_GM_ID {
                        for source_l in LENGTHS {
                            let choice = Choice { pair: (pair_gm_id, pair_l), load: (load_gm_id, load_l), source: (source_gm_id, source_l) };
                            let sizing = match size(spec, tables, &nominal, choice) {
                                Ok(sizing) => sizing,
                                Err(Refusal::Other(reason)) => {
                                    reasons.push(reason);
                                    continue;
                                }
                                Err(Refusal::Current(miss)) => {
                                    keep_closer(&mut closest, miss);
                                    continue;
                                }
                                Err(Refusal::Area(needed)) => {
                                    least_area = least_area.min(needed);
                                    continue;
                                }
                            };

                            // Skip a candidate whose whole fingers repeat one already tried
                            let shape: Vec<(usize, u64)> = sizing
                                .devices
                                .iter()
                                .chain([&sizing.reference_p, &sizing.reference_n])
                                .map(|device| (device.fingers, device.l_um.to_bits()))
                                .collect();
                            if tried.contains(&shape) {
                                continue;
                            }
                            tried.push(shape);
                            if best.as_ref().is_some_and(|(top, _)| sizing.area() >= top.area()) {
                                continue;
                            }

                            // Currents delivered at the nominal point, against the spec's
                            let currents = match evaluate(spec, tables, &sizing, &nominal, 1e-12, 0.0).and_then(|at| reached(spec, tables, &sizing, &at)) {
                                Ok(currents) => currents,
                                Err(reason) => {
                                    reasons.push(reason);
                                    continue;
                                }
                            };
                            if let Some(miss) = furthest(&currents).filter(|miss| !miss.within()) {
                                keep_closer(&mut closest, miss.clone());
                                continue;
                            }

                            let mut worst_gain = f64::INFINITY;
                            let mut failed = None;
                            for point in &points {
                                match evaluate(spec, tables, &sizing, point, 1e-12, 0.0) {
                                    Ok(evaluation) => worst_gain = worst_gain.min(db(evaluation.stage.gain())),
                                    Err(reason) => {
                                        failed = Some(reason);
                                        break;
                                    }
                                }
                                if worst_gain < spec.gain_min_db {
                                    break;
                                }
                            }
                            if let Some(reason) = failed {
                                reasons.push(reason);
                                continue;
                            }
                            best_gain = best_gain.max(worst_gain);
                            if worst_gain >= spec.gain_min_db {
                                best = Some((sizing, worst_gain));
                            }
                        }
                    }
                }
            }
        }
    }
    let Some((sizing, _)) = best else {
        if !best_gain.is_finite() {
            if let Some(miss) = closest {
                return Err(refuse(miss.key, &current_miss(spec, &miss)));
            }
            if least_area.is_finite() {
                return Err(refuse(
                    "sizing.gate_area_max",
                    &format!("no candidate fits {} um2 of gate area; the smallest candidate tried needs {least_area:.1} um2", spec.gate_area_max),
                ));
            }
        }
        let detail = if best_gain.is_finite() {
            format!("the best candidate reaches {best_gain:.1} dB at its worst grid point")
        } else {
            format!(
                "all {} candidates leave the tables or the kit's limits, for example: {}",
                reasons.len(),
                reasons.first().cloned().unwrap_or_default()
            )
        };
        return Err(refuse("loop", &format!("no sizing meets {} dB of DC gain over the grid, {detail}", spec.gain_min_db)));
    };

    // Rz at 1/gm6 of the nominal point, then the least Cc that holds the margin everywhere
    let nominal_stage = evaluate(spec, tables, &sizing, &nominal, 1e-12, 0.0).map_err(Error::new)?;
    let rz = 1.0 / nominal_stage.stage.gm6;
    let evaluate_all = |cc: f64| -> Result<Vec<Evaluation>> {
        points.iter().map(|point| evaluate(spec, tables, &sizing, point, cc, rz).map_err(Error::new)).collect()
    };
    let margin_of = |evaluations: &[Evaluation]| -> Vec<(usize, f64, f64, f64)> {
        let mut margins = Vec::new();
        for (index, evaluation) in evaluations.iter().enumerate() {
            for beta in betas(spec) {
                let (crossing, margin) = model::phase_margin(&evaluation.stage, beta).unwrap_or((f64::NAN, f64::NEG_INFINITY));
                margins.push((index, beta, crossing, margin));
            }
        }
        margins
    };
    let worst_margin = |cc: f64| -> Result<f64> {
        let margins = margin_of(&evaluate_all(cc)?);
        Ok(worst(&margins, |item| item.3, false).map(|index| margins[index].3).unwrap_or(f64::NEG_INFINITY))
    };
    let (mut low, mut high) = (10e-15, 100e-12);
    if worst_margin(high)? < spec.phase_margin {
        return Err(refuse("loop.phase_margin", &format!("no Miller capacitor up to 100 pF gives {} deg of phase margin at every grid point", spec.phase_margin)));
    }
    for _ in 0..60 {
        let middle = (low * high).sqrt();
        if worst_margin(middle)? >= spec.phase_margin { high = middle } else { low = middle }
    }
    let cc = high;
    let grid_evaluations = evaluate_all(cc)?;
    let margins = margin_of(&grid_evaluations);

    // Predictions at the check corners
    let mut corners = Vec::new();
    for corner in &spec.corners {
        let point = Point { process: corner.process.clone(), temp: corner.temp, vdd: corner.vdd, cm: corner.cm, out: middle_out(spec) };
        corners.push(evaluate(spec, tables, &sizing, &point, cc, rz).map_err(Error::new)?);
    }

    // The follower of the unity-gain bench, whose output sits at the common mode
    let mut followers = Vec::new();
    for corner in &spec.corners {
        let point = Point { process: corner.process.clone(), temp: corner.temp, vdd: corner.vdd, cm: corner.cm, out: corner.cm };
        let evaluation = evaluate(spec, tables, &sizing, &point, cc, rz).map_err(Error::new)?;
        let Some((crossing, margin)) = model::phase_margin(&evaluation.stage, 1.0) else {
            return Err(Error::new(format!("the loop gain at beta 1 never crosses 0 dB at {}", point.label())));
        };
        followers.push((evaluation, crossing, margin));
    }
    let reference_gm_id = (
        design::diode_gm_id(tables, &sizing.reference_p, &nominal).map_err(Error::new)?,
        design::diode_gm_id(tables, &sizing.reference_n, &nominal).map_err(Error::new)?,
    );
    let at_nominal = evaluate(spec, tables, &sizing, &nominal, cc, rz).map_err(Error::new)?;
    let currents = reached(spec, tables, &sizing, &at_nominal).map_err(Error::new)?;
    Ok(Outcome { sizing, cc, rz, grid: grid_evaluations, margins, corners, followers, reference_gm_id, currents })
}

/// Why no sizing delivers a current within the tolerance, with the closest current found.
pub fn current_miss(spec: &OpampSpec, miss: &Reached) -> String {
    format!(
        "asks {}, and the closest whole finger counts within the gate area of {} um2 give {} through {} ({:+.1} %), outside the tolerance of ±{} %",
        engineering(miss.asked, "A"),
        spec.gate_area_max,
        engineering(miss.reached, "A"),
        miss.device,
        100.0 * miss.error(),
        100.0 * CURRENT_TOLERANCE
    )
}

/// Resistor length and capacitor side for the kit's devices.
pub struct Passives {
    pub rz_model: &'static str,
    pub rz_l_um: f64,
    /// Rz's array: equal series segments whose lengths add up to rz_l_um.
    pub rz_segments: usize,
    pub rz_segment_um: f64,
    pub cc_model: &'static str,
    pub cc_side_um: f64,
}

/// Cc's units, a 2 x 2 block inside a ring of dummy units.
pub const CC_UNITS: usize = 4;

/// Longest segment of Rz's array, as for R1 and R2 of the core.
pub const RZ_SEGMENT_MAX_UM: f64 = 20.0;

/// The fewest equal segments of at most `longest_um` for a length, each on the grid: count and length in um.
pub fn rz_segments(length_um: f64, longest_um: f64, grid_nm: i64) -> (usize, f64) {
    let length_nm = (length_um * 1000.0).round() as i64;
    let longest_nm = (longest_um * 1000.0).round() as i64;
    let count = ((length_nm + longest_nm - 1) / longest_nm).max(1);
    let segment_nm = (length_nm as f64 / count as f64 / grid_nm as f64).round() as i64 * grid_nm;
    (count as usize, segment_nm as f64 / 1000.0)
}

/// Rz is drawn on res_high_po. The kit's res_xhigh_po body resistance turns negative at some
/// tens of volts; on the Miller node, which only Cc and Rz hold, one bad time step can put it
/// there, and the node then runs away to megavolts within the transient.
pub fn passives(tech: &Tech, cc: f64, rz: f64) -> Result<Passives> {
    let ohm_per_um = tech.value("res_high_po_0p35.ohm_per_um")?;
    let ff_per_um2 = tech.value("cap_mim_m3_1.ff_per_um2")?;
    let edge = tech.value("cap_mim_m3_1.edge_um")?;
    let rz_l_um = (rz / ohm_per_um * 100.0).round() / 100.0;
    let cc_side_um = (((cc / CC_UNITS as f64 * 1e15 / ff_per_um2).sqrt() - edge) * 100.0).round() / 100.0;
    let (rz_segments, rz_segment_um) = rz_segments(rz_l_um, RZ_SEGMENT_MAX_UM, tech.grid_nm);
    Ok(Passives {
        rz_model: "sky130_fd_pr__res_high_po_0p35",
        rz_l_um,
        rz_segments,
        rz_segment_um,
        cc_model: "sky130_fd_pr__cap_mim_m3_1",
        cc_side_um,
    })
}

/// Nets of each device: drain, gate, source, bulk.
fn nets(name: &str) -> [&'static str; 4] {
    match name {
        "M1" => ["x1", "inn", "tail", "tail"],
        "M2" => ["x", "inp", "tail", "tail"],
        "M3" => ["x1", "x1", "vss", "vss"],
        "M4" => ["x", "x1", "vss", "vss"],
        "M5" => ["tail", "bias_p", "vdd", "vdd"],
        "M6" => ["out", "x", "vss", "vss"],
        "M7" => ["out", "bias_p", "vdd", "vdd"],
        _ => unreachable!("no device {name}"),
    }
}

fn instances(name: &str, count: usize) -> Vec<String> {
    (1..=count).map(|index| format!("X{name}_{index}")).collect()
}

pub const PORTS: [&str; 7] = ["inp", "inn", "out", "bias_p", "bias_n", "vdd", "vss"];

pub fn netlist(spec: &OpampSpec, sizing: &Sizing, parts: &Passives) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "* {}: two-stage Miller op-amp with a pmos input pair", spec.cell);
    let _ = writeln!(text, "* Generated by nil-drift size from {}; do not edit.", spec.path.display());
    let _ = writeln!(text, "* bias_n is not used by this topology; it keeps the port list of the folded-cascode variant.");
    let _ = writeln!(text, ".subckt {} {}", spec.cell, PORTS.join(" "));
    for device in &sizing.devices {
        let _ = writeln!(text, "\n* {} {}", device.name, device.role);
        let [drain, gate, source, bulk] = nets(device.name);
        for instance in instances(device.name, device.fingers) {
            let _ = writeln!(
                text,
                "{instance} {drain} {gate} {source} {bulk} {} w={} l={}",
                device.model, device.finger_um, device.l_um
            );
        }
    }
    let _ = writeln!(text, "\n* Miller branch, the capacitor's top plate on x");
    let _ = writeln!(text, "XRZ out mid vss {} l={}", parts.rz_model, parts.rz_l_um);
    for index in 1..=CC_UNITS {
        let _ = writeln!(text, "XCC_{index} x mid {} w={} l={}", parts.cc_model, parts.cc_side_um, parts.cc_side_um);
    }
    let _ = writeln!(text, ".ends {}", spec.cell);
    text
}

fn figures(evaluation: &Evaluation) -> Vec<Figure> {
    let mut list = Vec::new();
    for (name, bias) in &evaluation.biases {
        list.push(Figure { name: format!("gm.{name}"), value: bias.gm(), unit: "S".into() });
    }
    for (name, bias) in &evaluation.biases {
        list.push(Figure { name: format!("current.{name}"), value: bias.current, unit: "A".into() });
    }
    list.push(Figure { name: "gain".into(), value: evaluation.stage.gain(), unit: "V/V".into() });
    list.push(Figure { name: "gbw".into(), value: evaluation.stage.gbw(), unit: "Hz".into() });
    list
}

pub fn predictions(spec: &OpampSpec, result: &Outcome, netlist_path: &Path) -> Predictions {
    let reference = |device: &design::Device, polarity: &str| Reference {
        model: device.model.to_string(),
        polarity: polarity.to_string(),
        w_um: device.finger_um,
        l_um: device.l_um,
        fingers: device.fingers,
        current_ua: device.current * 1e6,
    };
    Predictions {
        generator: "nil-drift size".into(),
        spec: spec.path.display().to_string(),
        cell: spec.cell.clone(),
        netlist: netlist_path.display().to_string(),
        ports: PORTS.iter().map(|port| port.to_string()).collect(),
        load_pf: spec.load * 1e12,
        reference_p: reference(&result.sizing.reference_p, "p"),
        reference_n: reference(&result.sizing.reference_n, "n"),
        device: result
            .sizing
            .devices
            .iter()
            .map(|device| DeviceSize {
                name: device.name.to_string(),
                model: device.model.to_string(),
                polarity: if device.model == design::PFET { "p".into() } else { "n".into() },
                instances: instances(device.name, device.fingers),
                w_um: device.finger_um,
                l_um: device.l_um,
                fingers: device.fingers,
                gm_id: result.corners[0].bias(device.name).op.gm_id,
            })
            .collect(),
        corner: spec
            .corners
            .iter()
            .zip(&result.corners)
            .map(|(corner, evaluation)| CornerPrediction {
                name: corner.name.clone(),
                process: corner.process.clone(),
                vdd_v: corner.vdd,
                temp_c: corner.temp,
                cm_v: corner.cm,
                out_v: evaluation.point.out,
                figure: figures(evaluation),
            })
            .collect(),
        // M5 and M7 carry their currents in the check's open-loop run; M6 carries M7's there, and the
        // bias line's diodes are fed by the testbench, so those rows are not compared
        asked: result
            .currents
            .iter()
            .filter(|item| ["M5", "M7"].contains(&item.device))
            .map(|item| Asked {
                key: item.key.to_string(),
                corner: spec.corners[0].name.clone(),
                figure: format!("current.{}", item.device),
                value: item.asked,
                unit: "A".into(),
            })
            .collect(),
        unity: Some(Unity {
            beta: 1.0,
            load_pf: spec.load * 1e12,
            cc_pf: result.cc * 1e12,
            corner: spec
                .corners
                .iter()
                .zip(&result.followers)
                .map(|(corner, (evaluation, crossing, margin))| UnityCorner {
                    name: corner.name.clone(),
                    cm_v: corner.cm,
                    out_v: evaluation.point.out,
                    gm1_us: evaluation.stage.gm1 * 1e6,
                    gain_db: db(evaluation.stage.gain()),
                    gbw_hz: *crossing,
                    pm_deg: *margin,
                })
                .collect(),
        }),
    }
}

fn engineering(value: f64, unit: &str) -> String {
    let prefixes = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")];
    if !value.is_finite() {
        return format!("{value} {unit}");
    }
    let magnitude = value.abs();
    let (scale, prefix) = prefixes.iter().rev().find(|(scale, _)| magnitude >= *scale).copied().unwrap_or((1e-15, "f"));
    format!("{:.3} {prefix}{unit}", value / scale)
}

pub fn report(spec: &OpampSpec, result: &Outcome, parts: &Passives) -> String {
    let mut text = String::new();
    let sizing = &result.sizing;
    let _ = writeln!(text, "# Sizing of {}\n", spec.cell);
    let _ = writeln!(text, "Generated by nil-drift size from {}, on the gm/ID tables in {}.\n", spec.path.display(), spec.tables.display());
    let _ = writeln!(
        text,
        "The sizer chose the smallest gate area, within the spec's {} um2, whose source currents lie within ±{} % of the spec file's at the nominal corner and that meets {} dB of DC gain at all {} points of the worst-case grid, then set Rz = 1/gm6 at the nominal corner and the least Miller capacitor that holds {} deg of phase margin at every grid point for beta = {}.\n",
        spec.gate_area_max,
        100.0 * CURRENT_TOLERANCE,
        spec.gain_min_db,
        result.grid.len(),
        spec.phase_margin,
        betas(spec).iter().map(|beta| beta.to_string()).collect::<Vec<_>>().join(" and ")
    );

    let _ = writeln!(text, "## Devices at the nominal corner ({})\n", result.corners[0].point.label());
    let _ = writeln!(text, "| Device | Role | Model | W (um) | Fingers | L (um) | gm/ID (1/V) | ID | gm | gds |");
    let _ = writeln!(text, "|---|---|---|---:|---:|---:|---:|---:|---:|---:|");
    for device in &sizing.devices {
        let bias = result.corners[0].bias(device.name);
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.3} | {} x {:.3} | {} | {:.2} | {} | {} | {} |",
            device.name,
            device.role,
            device.model,
            device.w_um(),
            device.fingers,
            device.finger_um,
            device.l_um,
            bias.op.gm_id,
            engineering(bias.current, "A"),
            engineering(bias.gm(), "S"),
            engineering(bias.gds(), "S")
        );
    }
    for (reference, gm_id) in [(&sizing.reference_p, result.reference_gm_id.0), (&sizing.reference_n, result.reference_gm_id.1)] {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.3} | {} x {:.3} | {} | {:.2} | {} | | |",
            reference.name,
            reference.role,
            reference.model,
            reference.w_um(),
            reference.fingers,
            reference.finger_um,
            reference.l_um,
            gm_id,
            engineering(reference.current, "A")
        );
    }
    let _ = writeln!(
        text,
        "\nMiller branch: Cc = {} ({} x {} {} um square), Rz = {} ({} l = {} um).\n",
        engineering(result.cc, "F"),
        CC_UNITS,
        parts.cc_model,
        parts.cc_side_um,
        engineering(result.rz, "Ohm"),
        parts.rz_model,
        parts.rz_l_um
    );

    let _ = writeln!(text, "## Currents against the spec file\n");
    let _ = writeln!(
        text,
        "Each current the sizing delivers at the nominal corner, from the gm/ID tables, beside the value the spec file asks for; the tolerance is ±{} %. Gate area: {:.1} um2 of the spec's {} um2.\n",
        100.0 * CURRENT_TOLERANCE,
        sizing.area(),
        spec.gate_area_max
    );
    let _ = writeln!(text, "| Key | Device | How | Asked | Reached | Difference |");
    let _ = writeln!(text, "|---|---|---|---:|---:|---:|");
    for item in &result.currents {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:+.2} % |",
            item.key,
            item.device,
            item.how,
            engineering(item.asked, "A"),
            engineering(item.reached, "A"),
            100.0 * item.error()
        );
    }
    let _ = writeln!(text);

    let betas = betas(spec);
    let _ = writeln!(text, "## Predictions at the check corners\n");
    let margin_heads: String = betas.iter().map(|beta| format!(" PM at beta {beta} |")).collect();
    let _ = writeln!(text, "| Corner | Point | DC gain (dB) | GBW | gm1/(2 pi Cc) | p2 | p3 | Mirror pole | Zero |{margin_heads} PM open loop (beta 1) | Tail (M5 drain) | Second stage (M7 drain) | Branches M1 to M4 |");
    let _ = writeln!(text, "|---|---|---:|---:|---:|---:|---:|---:|---:|{}---:|---:|---:|---:|", "---:|".repeat(betas.len()));
    for (corner, evaluation) in spec.corners.iter().zip(&result.corners) {
        let stage = &evaluation.stage;
        let [_, p2, p3] = stage.poles();
        let margin = |beta| model::phase_margin(stage, beta).map(|(_, margin)| format!("{margin:.1}")).unwrap_or("no crossing".into());
        let branches: Vec<String> = ["M1", "M2", "M3", "M4"].iter().map(|name| engineering(evaluation.bias(name).current, "A")).collect();
        let _ = writeln!(
            text,
            "| {} | {} | {:.1} | {} | {} | {} | {} | {} | {} |{} {} | {} | {} | {} |",
            corner.name,
            evaluation.point.label(),
            db(stage.gain()),
            engineering(stage.gbw(), "Hz"),
            engineering(stage.gbw_hand(), "Hz"),
            engineering(p2, "Hz"),
            engineering(p3, "Hz"),
            engineering(stage.mirror(), "Hz"),
            engineering(stage.zero(), "Hz"),
            betas.iter().map(|beta| format!(" {} |", margin(*beta))).collect::<String>(),
            margin(1.0),
            engineering(evaluation.bias("M5").terminal(), "A"),
            engineering(evaluation.bias("M7").terminal(), "A"),
            branches.join(", ")
        );
    }

    let _ = writeln!(text, "\n## Predictions in unity gain\n");
    let _ = writeln!(
        text,
        "The op-amp as a follower, its output on inn at the corner's common mode and the spec's {} on it: the loop gain at beta 1, its unity-gain frequency and the phase margin there.\n",
        engineering(spec.load, "F")
    );
    let _ = writeln!(text, "| Corner | Point | DC gain (dB) | Unity-gain frequency | gm1/(2 pi Cc) | Phase margin (deg) |");
    let _ = writeln!(text, "|---|---|---:|---:|---:|---:|");
    for (corner, (evaluation, crossing, margin)) in spec.corners.iter().zip(&result.followers) {
        let _ = writeln!(
            text,
            "| {} | {} | {:.1} | {} | {} | {margin:.1} |",
            corner.name,
            evaluation.point.label(),
            db(evaluation.stage.gain()),
            engineering(*crossing, "Hz"),
            engineering(evaluation.stage.gbw_hand(), "Hz")
        );
    }

    let gains: Vec<f64> = result.grid.iter().map(|evaluation| db(evaluation.stage.gain())).collect();
    let low_gain = worst(&gains, |value| *value, false).unwrap();
    let low_margin = worst(&result.margins, |item| item.3, false).unwrap();
    let (index, beta, crossing, margin) = result.margins[low_margin];
    let _ = writeln!(text, "\n## Worst case over the grid\n");
    let _ = writeln!(text, "| Figure | Asked | Reached | Where |");
    let _ = writeln!(text, "|---|---:|---:|---|");
    let _ = writeln!(
        text,
        "| DC gain | at least {} dB | {:.1} dB | {} |",
        spec.gain_min_db,
        gains[low_gain],
        result.grid[low_gain].point.label()
    );
    let _ = writeln!(
        text,
        "| Phase margin | at least {} deg | {margin:.1} deg, crossing at {} | {}, beta {beta} |",
        spec.phase_margin,
        engineering(crossing, "Hz"),
        result.grid[index].point.label()
    );
    text
}

/// Track order of an array that holds x and out: out, x, the body's track, then the others in
/// their order of first use. The body's track keeps x1 off x, and x1's tracks, which couple
/// most into the mirror pole, sit at the top, where no other stub crosses them.
pub fn shielded_tracks(devices: &[&design::Device]) -> Option<Vec<&'static str>> {
    let mut used: Vec<&'static str> = Vec::new();
    for device in devices {
        for net in nets(device.name) {
            if !used.contains(&net) {
                used.push(net);
            }
        }
    }
    if !used.contains(&"x") || !used.contains(&"out") {
        return None;
    }
    let body = nets(devices[0].name)[3];
    let mut order = vec!["out", "x", body];
    let rest: Vec<&'static str> = used.into_iter().filter(|net| !order.contains(net)).collect();
    order.extend(rest);
    Some(order)
}

/// Rows of the load: M3 and M4 alternating at the left end, M6 after them; the second row has M3
/// and M4 exchanged and M6's other half.
pub fn mirror_at_spine<'a>(devices: &[&'a design::Device]) -> (Vec<&'a str>, Vec<&'a str>) {
    let count = |name: &str| devices.iter().find(|device| device.name == name).map_or(0, |device| device.fingers);
    let name = |wanted: &str| devices.iter().find(|device| device.name == wanted).map_or("D", |device| device.name);
    let (diode, output, second) = (name("M3"), name("M4"), name("M6"));
    let per_row = count("M3").div_ceil(2);
    let mut first: Vec<&str> = (0..2 * per_row).map(|index| if index % 2 == 0 { diode } else { output }).collect();
    let mut other: Vec<&str> = first.iter().map(|token| if *token == diode { output } else { diode }).collect();
    first.extend(std::iter::repeat_n(second, count("M6").div_ceil(2)));
    other.extend(std::iter::repeat_n(second, count("M6").div_ceil(2)));
    (first, other)
}

/// Array specs of the matched groups, in mirrored rows so that each even group's centroid is the array's.
pub fn array_specs(spec: &OpampSpec, sizing: &Sizing, parts: &Passives) -> Vec<(String, String)> {
    let groups: [(&str, &[&str], &str); 3] = [
        ("pair", &["M1", "M2"], "ntap"),
        ("load", &["M3", "M4", "M6"], "ptap"),
        ("sources", &["M5", "M7"], "ntap"),
    ];
    let mut files = Vec::new();
    for (suffix, names, ring) in groups {
        let devices: Vec<&design::Device> = names.iter().map(|name| sizing.device(name)).collect();
        let cell = format!("{}_{suffix}", spec.cell);
        let mut text = String::new();
        let _ = writeln!(text, "# {cell}: matched devices of {}", spec.cell);
        let _ = writeln!(text, "# Generated by nil-drift size from {}; do not edit.", spec.path.display());
        let _ = writeln!(text, "cell = \"{cell}\"\nkit = \"sky130\"\ndevice = \"{}\"", devices[0].model);
        let _ = writeln!(text, "finger_w_um = {}\nl_um = {}", devices[0].finger_um, devices[0].l_um);
        if let Some(order) = shielded_tracks(&devices) {
            let _ = writeln!(text, "# x lies between out and the body's track, away from x1");
            let _ = writeln!(text, "tracks = [{}]", order.iter().map(|net| format!("\"{net}\"")).collect::<Vec<_>>().join(", "));
        }
        for device in &devices {
            let [drain, gate, source, _] = nets(device.name);
            let _ = writeln!(
                text,
                "\n[groups.{}]\nunits = {}\ndrain = \"{drain}\"\ngate = \"{gate}\"\nsource = \"{source}\"",
                device.name, device.fingers
            );
        }

        // One row holds half of each group, the other row the same row reversed
        let mut row: Vec<&str> = Vec::new();
        let halves: Vec<usize> = devices.iter().map(|device| device.fingers.div_ceil(2)).collect();
        let mut left = halves.clone();
        while left.iter().any(|count| *count > 0) {
            for (index, device) in devices.iter().enumerate() {
                if left[index] > 0 {
                    row.push(device.name);
                    left[index] -= 1;
                }
            }
        }
        let mut reversed: Vec<&str> = row.iter().rev().copied().collect();

        // The mirror sits at the spine's end of both rows, the second row's with M3 and M4
        // exchanged, so that x1's tracks stay short and the two centroids still coincide
        if suffix == "load" {
            (row, reversed) = mirror_at_spine(&devices);
        }

        // Turn the surplus finger of an odd group into a dummy
        let odd: Vec<&str> = devices.iter().filter(|device| device.fingers % 2 == 1).map(|device| device.name).collect();
        for name in &odd {
            if let Some(place) = reversed.iter().rposition(|token| token == name) {
                reversed[place] = "D";
            }
        }
        let _ = writeln!(text, "\n[pattern]\nrows = [\n    \"{}\",\n    \"{}\",\n]", row.join(" "), reversed.join(" "));
        let even: Vec<String> =
            devices.iter().filter(|device| device.fingers % 2 == 0).map(|device| format!("\"{}\"", device.name)).collect();
        if even.len() >= 2 {
            let _ = writeln!(text, "\n[centroid]\ngroups = [{}]\ntolerance_um = 0.01", even.join(", "));
        }
        if !odd.is_empty() {
            let _ = writeln!(text, "# {} has an odd finger count, so its surplus place holds a dummy and its centroid is off", odd.join(", "));
        }
        let [_, _, _, body] = nets(devices[0].name);
        let _ = writeln!(text, "\n[dummies]\nrings = 1\n\n[guard_ring]\nkind = \"{ring}\"\nwidth_um = 1.5\nport = \"{body}\"");
        files.push((format!("{cell}.toml"), text));
    }

    // Miller capacitor, its dummies on vss
    let cell = format!("{}_cc", spec.cell);
    let mut text = String::new();
    let _ = writeln!(text, "# {cell}: the Miller capacitor of {}", spec.cell);
    let _ = writeln!(text, "# Generated by nil-drift size from {}; do not edit.", spec.path.display());
    let _ = writeln!(text, "cell = \"{cell}\"\nkit = \"sky130\"\ndevice = \"{}\"\nunit_um = {}", parts.cc_model, parts.cc_side_um);
    let _ = writeln!(text, "\n[groups.CC]\nunits = {CC_UNITS}\ntop = \"x\"\nbottom = \"mid\"");
    let _ = writeln!(text, "\n[pattern]\nrows = [\n    \"CC CC\",\n    \"CC CC\",\n]");
    let _ = writeln!(text, "\n[dummies]\nrings = 1\nport = \"vss\"");
    files.push((format!("{cell}.toml"), text));
    files.push(rz_array_spec(spec, parts));
    files
}

/// Rz as a string of equal res_high_po segments from out to mid. The sign-off LVS merges series
/// resistors, so the op-amp netlist keeps Rz as one device of the segments' total length.
pub fn rz_array_spec(spec: &OpampSpec, parts: &Passives) -> (String, String) {
    let cell = format!("{}_rz", spec.cell);
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# {cell}: the nulling resistor Rz of {}, {} um as {} segments of {} um",
        spec.cell, parts.rz_l_um, parts.rz_segments, parts.rz_segment_um
    );
    let _ = writeln!(text, "# Generated by nil-drift size from {}; do not edit.", spec.path.display());
    let _ = writeln!(text, "cell = \"{cell}\"\nkit = \"sky130\"\ndevice = \"{}\"", parts.rz_model);
    let _ = writeln!(text, "segment_w_um = 0.35\nl_um = {}", parts.rz_segment_um);
    let _ = writeln!(text, "\n[groups.RZ]\nunits = {}\nfrom = \"out\"\nto = \"mid\"", parts.rz_segments);
    let row = vec!["RZ"; parts.rz_segments].join(" ");
    let _ = writeln!(text, "\n# One dummy segment at each end of the row\n[pattern]\nrows = [\n    \"D {row} D\",\n]");
    let _ = writeln!(text, "\n[dummies]\nrings = 0\n\n[guard_ring]\nkind = \"ptap\"\nwidth_um = 1.5\nport = \"vss\"");
    (format!("{cell}.toml"), text)
}

/// Load the tables of every process the spec names; a missing one names the key.
pub fn load_tables(spec: &OpampSpec, text: &str) -> Result<Tables> {
    let mut tables = Tables::default();
    let mut names: Vec<(&str, String)> = spec.processes.iter().map(|name| ("sizing.processes", name.clone())).collect();
    names.extend(spec.corners.iter().map(|corner| ("corner", corner.process.clone())));
    let mut loaded: Vec<String> = Vec::new();
    for (key, name) in names {
        if loaded.contains(&name) {
            continue;
        }
        let path = spec.tables.join(format!("{name}.csv"));
        if !path.is_file() {
            return Err(Error::at_key(&spec.path, text, key, format!("no gm/ID table for process {name} ({} is missing)", path.display())));
        }
        let table = crate::gmid::table::Table::load(&path)?;
        if !table.has_terminal() {
            return Err(Error::in_file(&path, "the table has no drain-terminal columns (id_term_a, gds_term_s); rebuild it with nil-drift char"));
        }
        for temp in spec.temperatures.iter().chain(spec.corners.iter().map(|corner| &corner.temp)) {
            if !table.keys().any(|key| key.temp_mc == (temp * 1e3).round() as i64) {
                return Err(Error::at_key(&spec.path, text, "sizing.temperatures", format!("the table {} has no curve at {temp} °C", path.display())));
            }
        }
        tables.insert(table);
        loaded.push(name);
    }
    Ok(tables)
}

const USAGE: &str = "usage: nil-drift size SPEC [--out DIR]";

pub fn main(args: &[String]) -> Result<()> {
    let mut arguments = nil_drift_base::cli::parse_arguments(args, &["--out"], "SPEC", USAGE)?;
    let out = arguments.path("--out").unwrap_or_else(|| PathBuf::from("build/size"));
    let spec_path = arguments.file.ok_or_else(|| Error::new(USAGE))?;
    let text = std::fs::read_to_string(&spec_path)
        .map_err(|err| Error::in_file(&spec_path, format!("cannot read the op-amp spec: {err}")))?;
    let spec = OpampSpec::parse(&spec_path, &text)?;
    let tech = Tech::for_kit(Path::new("."), "sky130")?;
    let tables = load_tables(&spec, &text)?;
    let refuse = |key: &str, message: &str| Error::at_key(&spec.path, &text, key, message.to_string());
    let result = run(&spec, &tables, &refuse)?;
    let parts = passives(&tech, result.cc, result.rz)?;

    let netlist_path = out.join(format!("{}.spice", spec.cell));
    let predicted = predictions(&spec, &result, &netlist_path);
    let mut files = vec![
        (netlist_path.clone(), netlist(&spec, &result.sizing, &parts)),
        (out.join(format!("{}.predictions.toml", spec.cell)), predicted.to_text()?),
        (out.join(format!("{}.md", spec.cell)), report(&spec, &result, &parts)),
    ];
    for (name, text) in array_specs(&spec, &result.sizing, &parts) {
        files.push((out.join("arrays").join(name), text));
    }
    let files: Vec<(PathBuf, Vec<u8>)> = files.into_iter().map(|(path, text)| (path, text.into_bytes())).collect();
    for path in nil_drift_base::staged::write_all(&files)? {
        println!("size: wrote {}", path.display());
    }
    let first = &result.corners[0];
    let margins = &result.margins;
    let low = worst(margins, |item| item.3, false).unwrap();
    let gains: Vec<f64> = result.grid.iter().map(|evaluation| db(evaluation.stage.gain())).collect();
    let low_gain = worst(&gains, |value| *value, false).unwrap();
    println!(
        "size: {} at {}: {:.1} dB, GBW {}, Cc {}, Rz {}",
        spec.cell,
        spec.corners[0].name,
        db(first.stage.gain()),
        engineering(first.stage.gbw(), "Hz"),
        engineering(result.cc, "F"),
        engineering(result.rz, "Ohm")
    );
    println!(
        "size: worst DC gain {:.1} dB, asked at least {} dB; worst phase margin {:.1} deg, asked at least {} deg",
        gains[low_gain], spec.gain_min_db, margins[low].3, spec.phase_margin
    );
    for (corner, (evaluation, crossing, margin)) in spec.corners.iter().zip(&result.followers) {
        println!(
            "size: {} in unity gain at {} V: {:.1} dB, unity-gain frequency {}, phase margin {margin:.1} deg",
            corner.name,
            evaluation.point.out,
            db(evaluation.stage.gain()),
            engineering(*crossing, "Hz")
        );
    }
    println!("size: gate area {:.1} um2, asked at most {} um2", result.sizing.area(), spec.gate_area_max);
    for item in &result.currents {
        println!(
            "size: {} ({}): asked {}, reached {} ({:+.2} %, tolerance ±{} %)",
            item.key,
            item.device,
            engineering(item.asked, "A"),
            engineering(item.reached, "A"),
            100.0 * item.error(),
            100.0 * CURRENT_TOLERANCE
        );
    }
    Ok(())
}
