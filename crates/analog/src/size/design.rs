// Miller op-amp sizing on the gm/ID tables

use std::f64::consts::PI;

use super::model::Stage;
use super::spec::OpampSpec;
use crate::gmid::table::{Operating, Table, Tables};

pub const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
pub const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";

/// Narrowest finger the kit allows.
pub const FINGER_MIN_UM: f64 = 0.42;

/// Device picks of one candidate: gm/ID (1/V) and length (um) of each matched group.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Choice {
    pub pair: (f64, f64),
    pub load: (f64, f64),
    pub source: (f64, f64),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub model: &'static str,
    pub role: &'static str,
    pub l_um: f64,
    pub finger_um: f64,
    pub fingers: usize,
    /// gm/ID and current at the nominal corner.
    pub gm_id: f64,
    pub current: f64,
}

impl Device {
    pub fn w_um(&self) -> f64 {
        self.finger_um * self.fingers as f64
    }

    pub fn area(&self) -> f64 {
        self.w_um() * self.l_um
    }
}

/// M1 to M7 and the bias line's two diodes.
#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub choice: Choice,
    pub devices: Vec<Device>,
    pub reference_p: Device,
    pub reference_n: Device,
}

impl Sizing {
    pub fn device(&self, name: &str) -> &Device {
        self.devices.iter().find(|device| device.name == name).expect("device of the Miller op-amp")
    }

    pub fn area(&self) -> f64 {
        self.devices.iter().map(Device::area).sum::<f64>() + self.reference_p.area() + self.reference_n.area()
    }
}

/// Where the op-amp is evaluated: a process, a temperature, a supply, an input common mode and an output level.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub process: String,
    pub temp: f64,
    pub vdd: f64,
    pub cm: f64,
    pub out: f64,
}

impl Point {
    pub fn label(&self) -> String {
        format!("{} {} °C, VDD {} V, CM {} V, out {} V", self.process, self.temp, self.vdd, self.cm, self.out)
    }
}

/// One device at one point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    /// The channel current, as the device's own ID reads it.
    pub current: f64,
    pub vds: f64,
    pub width_um: f64,
    pub op: Operating,
}

impl Bias {
    pub fn gm(&self) -> f64 {
        self.op.gm_id * self.current
    }

    /// The drain terminal's conductance, with the substrate current's share.
    pub fn gds(&self) -> f64 {
        self.op.terminal_gds_w.map(|gds| gds * self.width_um).unwrap_or(f64::NAN)
    }

    /// The drain terminal's current, channel and substrate current together.
    pub fn terminal(&self) -> f64 {
        self.op.terminal_id_w.map(|id| id * self.width_um).unwrap_or(f64::NAN)
    }

    pub fn cgg(&self) -> f64 {
        self.gm() / (2.0 * PI * self.op.ft)
    }
}

/// The op-amp at one point: each device's bias and the small-signal stage.
#[derive(Debug, Clone)]
pub struct Evaluation {
    pub point: Point,
    pub biases: Vec<(&'static str, Bias)>,
    pub stage: Stage,
}

impl Evaluation {
    pub fn bias(&self, name: &str) -> &Bias {
        &self.biases.iter().find(|(device, _)| *device == name).expect("device of the Miller op-amp").1
    }
}

/// Split a width into whole fingers of the tables' width; `even` for a pair placed in two mirrored rows.
/// A narrower finger would have more gds per width than the tables give, so the finger keeps the
/// table's width and the gm/ID asked for lands at the nearest whole finger count.
fn fingers(width: f64, finger: f64, even: bool) -> Result<(f64, usize), String> {
    if finger < FINGER_MIN_UM {
        return Err(format!("the tables' finger of {finger} um is under the kit's {FINGER_MIN_UM} um"));
    }
    let mut count = (width / finger).round().max(1.0) as usize;
    if even && count % 2 == 1 {
        count = if (width / finger) > count as f64 || count == 1 { count + 1 } else { count - 1 };
    }
    Ok((finger, count))
}

/// VGS of a diode-connected device at a current density, where VDS = VGS.
fn diode(table: &Table, model: &str, length: f64, temp: f64, id_w: f64) -> Result<Operating, String> {
    let mut vds = 1.0;
    let mut op = table.at_id_w(model, length, temp, vds, id_w).map_err(|err| err.message)?;
    for _ in 0..8 {
        vds = op.vgs;
        op = table.at_id_w(model, length, temp, vds, id_w).map_err(|err| err.message)?;
    }
    Ok(op)
}

/// gm/ID of a bias line diode at a point, where VDS = VGS.
pub fn diode_gm_id(tables: &Tables, device: &Device, point: &Point) -> Result<f64, String> {
    let table = tables.get(&point.process).map_err(|err| err.message)?;
    diode(table, device.model, device.l_um, point.temp, device.current / device.w_um()).map(|op| op.gm_id)
}

/// Every current the sizing delivers at the nominal corner lies within this fraction of the spec file's value.
pub const CURRENT_TOLERANCE: f64 = 0.05;

// Widen the tolerance by the rounding of binary fractions, so that exactly 5 % passes
const ROUNDING: f64 = 1e-12;

/// True where `reached` lies within the current tolerance of `asked`, the limit included.
pub fn within_tolerance(asked: f64, reached: f64) -> bool {
    asked > 0.0 && reached.is_finite() && (reached - asked).abs() <= CURRENT_TOLERANCE * asked * (1.0 + ROUNDING)
}

/// A current of the spec file and the current that the sizing delivers for it at the nominal corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Reached {
    pub key: &'static str,
    pub device: &'static str,
    pub how: &'static str,
    pub asked: f64,
    pub reached: f64,
}

impl Reached {
    /// Difference relative to the value asked for.
    pub fn error(&self) -> f64 {
        (self.reached - self.asked) / self.asked
    }

    pub fn within(&self) -> bool {
        within_tolerance(self.asked, self.reached)
    }
}

/// The current furthest from its asked value; the first of equals.
pub fn furthest(currents: &[Reached]) -> Option<&Reached> {
    worst(currents, |item| item.error().abs(), true).map(|index| &currents[index])
}

/// Why a candidate is not sized.
#[derive(Debug, Clone, PartialEq)]
pub enum Refusal {
    /// The candidate leaves the tables, the kit's limits or the spec's areas.
    Other(String),
    /// No whole finger counts within the gate area bring a current inside the tolerance; the closest one found.
    Current(Reached),
    /// The candidate needs more gate area than the spec allows: the least it needs, in um2.
    Area(f64),
}

impl From<String> for Refusal {
    fn from(reason: String) -> Refusal {
        Refusal::Other(reason)
    }
}

/// Counts from `step` to `limit` in steps of `step`, nearest to `start` by ratio first, the smaller on a tie.
pub fn nearest_counts(start: usize, limit: usize, step: usize) -> Vec<usize> {
    let start = start.max(step) as f64;
    let mut counts: Vec<usize> = (step..=limit).step_by(step).collect();
    counts.sort_by(|a, b| {
        let distance = |count: usize| (count as f64 / start).ln().abs();
        distance(*a).total_cmp(&distance(*b)).then(a.cmp(b))
    });
    counts
}

/// Whole fingers whose current comes nearest a target, from the current one finger delivers; at least one.
pub fn fingers_for(target: f64, per_finger: f64) -> usize {
    (target / per_finger).round().max(1.0) as usize
}

/// Keep the miss nearer its asked value; the earlier of equals.
pub fn keep_closer(closest: &mut Option<Reached>, miss: Reached) {
    if closest.as_ref().is_none_or(|top| miss.error().abs() < top.error().abs()) {
        *closest = Some(miss);
    }
}

/// Finger counts of a group that shares one reference: the reference count, then one count for each copy.
struct Counts {
    reference: usize,
    copies: Vec<usize>,
}

/// Search the reference's finger count, nearest `start` first, for copies that deliver their currents within
/// the tolerance. `copies` gives, for a reference count, each copy's asked current and the current one of its
/// fingers delivers; `area` gives the group's gate area of a set of counts.
fn share_reference(
    start: usize,
    limit: usize,
    step: usize,
    copies: impl Fn(usize) -> Result<Vec<Reached>, String>,
    area: impl Fn(&Counts) -> f64,
    area_max: f64,
) -> Result<Counts, Refusal> {
    let mut closest: Option<Reached> = None;
    let mut reasons = Vec::new();
    let mut needed = f64::INFINITY;
    for reference in nearest_counts(start, limit, step) {
        let units = match copies(reference) {
            Ok(units) => units,
            Err(reason) => {
                reasons.push(reason);
                continue;
            }
        };

        // Round each copy to whole fingers of the unit it delivers
        let counts = Counts { reference, copies: units.iter().map(|unit| fingers_for(unit.asked, unit.reached)).collect() };
        if area(&counts) > area_max {
            needed = needed.min(area(&counts));
            continue;
        }
        let currents: Vec<Reached> = units
            .iter()
            .zip(&counts.copies)
            .map(|(unit, count)| Reached { reached: unit.reached * *count as f64, ..unit.clone() })
            .collect();
        if currents.iter().all(Reached::within) {
            return Ok(counts);
        }
        if let Some(miss) = furthest(&currents) {
            keep_closer(&mut closest, miss.clone());
        }
    }
    match (closest, reasons.into_iter().next()) {
        (Some(miss), _) => Err(Refusal::Current(miss)),
        (None, Some(reason)) if needed.is_infinite() => Err(Refusal::Other(reason)),
        (None, _) => Err(Refusal::Area(needed)),
    }
}

/// Size every device at the nominal point for one candidate.
pub fn size(spec: &OpampSpec, tables: &Tables, nominal: &Point, choice: Choice) -> Result<Sizing, Refusal> {
    let temp = nominal.temp;
    let process = nominal.process.as_str();
    let table = tables.get(process).map_err(|err| err.message)?;
    let width = table.width_um;
    let branch = spec.tail / 2.0;
    let lookup = |model: &str, length: f64, vds: f64, gm_id: f64| {
        tables.lookup(model, length, process, temp, vds, gm_id).map_err(|err| err.message)
    };
    let terminal = |model: &str, length: f64, vds: f64, vgs: f64| -> Result<f64, String> {
        let op = table.at_vgs(model, length, temp, vds, vgs).map_err(|err| err.message)?;
        op.terminal_id_w.map(|id_w| id_w * width).ok_or_else(|| "the table has no drain-terminal current".to_string())
    };

    // Mirror load at the candidate's gm/ID, where VDS = VGS
    let (load_gm_id, load_l) = choice.load;
    let mut vds3 = 1.0;
    let mut load = lookup(NFET, load_l, vds3, load_gm_id)?;
    for _ in 0..8 {
        vds3 = load.vgs;
        load = lookup(NFET, load_l, vds3, load_gm_id)?;
    }
    let vx = load.vgs;
    let (_, load_start) = fingers(branch / load.id_w, width, true)?;

    // M6 and the bias_n diode at the gate voltage of M3, counted against the mirror load
    let nfet_limit = (spec.gate_area_max / (width * load_l)) as usize;
    let nfet = share_reference(
        load_start,
        nfet_limit,
        2,
        |count| {
            let density = branch / (count as f64 * width);
            let vgs = diode(table, NFET, load_l, temp, density)?.vgs;
            Ok(vec![
                Reached { key: "bias.second_stage", device: "M6", how: "", asked: spec.second_stage, reached: terminal(NFET, load_l, nominal.out, vgs)? },
                Reached { key: "bias.reference_n", device: "RN", how: "", asked: spec.reference_n, reached: density * width },
            ])
        },
        |counts| (2 * counts.reference + counts.copies.iter().sum::<usize>()) as f64 * width * load_l,
        spec.gate_area_max,
    )?;

    // Input pair, biased between the tail and the mirror
    let (pair_gm_id, pair_l) = choice.pair;
    let mut vsd1 = 0.5;
    let mut pair = lookup(PFET, pair_l, vsd1, pair_gm_id)?;
    for _ in 0..8 {
        vsd1 = (nominal.cm + pair.vgs - vx).max(0.1);
        pair = lookup(PFET, pair_l, vsd1, pair_gm_id)?;
    }
    let (_, pair_count) = fingers(branch / pair.id_w, width, true)?;

    // Tail and second-stage load counted against the bias_p diode, each at its own drain voltage
    let (source_gm_id, source_l) = choice.source;
    let mut vsd = 1.0;
    let mut source = lookup(PFET, source_l, vsd, source_gm_id)?;
    for _ in 0..8 {
        vsd = source.vgs;
        source = lookup(PFET, source_l, vsd, source_gm_id)?;
    }
    let source_start = fingers_for(spec.reference_p, source.id_w * width);
    let (vsd_tail, vsd_load) = (nominal.vdd - nominal.cm - pair.vgs, nominal.vdd - nominal.out);
    let pfet_limit = (spec.gate_area_max / (width * source_l)) as usize;
    let pfet = share_reference(
        source_start,
        pfet_limit,
        1,
        |count| {
            let vgs = diode(table, PFET, source_l, temp, spec.reference_p / (count as f64 * width))?.vgs;
            Ok(vec![
                Reached { key: "bias.tail", device: "M5", how: "", asked: spec.tail, reached: terminal(PFET, source_l, vsd_tail, vgs)? },
                Reached { key: "bias.second_stage", device: "M7", how: "", asked: spec.second_stage, reached: terminal(PFET, source_l, vsd_load, vgs)? },
            ])
        },
        |counts| (counts.reference + counts.copies.iter().sum::<usize>()) as f64 * width * source_l,
        spec.gate_area_max,
    )?;

    let device = |name, model, role, l, count, gm_id, current| Device {
        name,
        model,
        role,
        l_um: l,
        finger_um: width,
        fingers: count,
        gm_id,
        current,
    };
    let devices = vec![
        device("M1", PFET, "input pair, diode side (inn)", pair_l, pair_count, pair_gm_id, branch),
        device("M2", PFET, "input pair, output side (inp)", pair_l, pair_count, pair_gm_id, branch),
        device("M3", NFET, "mirror load, diode", load_l, nfet.reference, load_gm_id, branch),
        device("M4", NFET, "mirror load, output", load_l, nfet.reference, load_gm_id, branch),
        device("M5", PFET, "tail source", source_l, pfet.copies[0], source_gm_id, spec.tail),
        device("M6", NFET, "second stage", load_l, nfet.copies[0], load_gm_id, spec.second_stage),
        device("M7", PFET, "second-stage load", source_l, pfet.copies[1], source_gm_id, spec.second_stage),
    ];
    let reference_p = device("RP", PFET, "bias line diode on bias_p", source_l, pfet.reference, source_gm_id, spec.reference_p);
    let reference_n = device("RN", NFET, "bias line diode on bias_n", load_l, nfet.copies[1], load_gm_id, spec.reference_n);
    for name in ["M1", "M3"] {
        let item = devices.iter().find(|item| item.name == name).unwrap();
        if item.area() < spec.matched_area_min {
            return Err(Refusal::Other(format!("{name} has {:.2} um2 of gate, under the matched area of {} um2", item.area(), spec.matched_area_min)));
        }
    }
    let sizing = Sizing { choice, devices, reference_p, reference_n };
    if sizing.area() > spec.gate_area_max {
        return Err(Refusal::Area(sizing.area()));
    }
    Ok(sizing)
}

/// Every spec current beside the current the sizing delivers for it at the nominal point, where
/// `nominal` is the sizing evaluated there. M6 and the bias_n diode are taken at the gate voltage of
/// M3 carrying half the asked tail, which is where the first stage balances.
pub fn reached(spec: &OpampSpec, tables: &Tables, sizing: &Sizing, nominal: &Evaluation) -> Result<Vec<Reached>, String> {
    let point = &nominal.point;
    let table = tables.get(&point.process).map_err(|err| err.message)?;
    let branch = spec.tail / 2.0;
    let load = sizing.device("M3");
    let vgs3 = diode(table, load.model, load.l_um, point.temp, branch / load.w_um())?.vgs;
    let six = sizing.device("M6");
    let op6 = table.at_vgs(six.model, six.l_um, point.temp, point.out, vgs3).map_err(|err| err.message)?;
    let six_current = op6.terminal_id_w.map(|id_w| id_w * six.w_um()).unwrap_or(f64::NAN);
    let reference_n = sizing.reference_n.fingers as f64 / load.fingers as f64 * branch;
    Ok(vec![
        Reached { key: "bias.tail", device: "M5", how: "drain current, gate on bias_p", asked: spec.tail, reached: nominal.bias("M5").terminal() },
        Reached { key: "bias.second_stage", device: "M7", how: "drain current, gate on bias_p", asked: spec.second_stage, reached: nominal.bias("M7").terminal() },
        Reached { key: "bias.second_stage", device: "M6", how: "drain current at the gate voltage of M3", asked: spec.second_stage, reached: six_current },
        Reached { key: "bias.reference_p", device: "RP", how: "the bias_p diode, fed with the asked current", asked: spec.reference_p, reached: spec.reference_p },
        Reached { key: "bias.reference_n", device: "RN", how: "diode current at the gate voltage of M3", asked: spec.reference_n, reached: reference_n },
    ])
}

/// Evaluate a sizing at one point; an error names the device that leaves the table or saturation.
pub fn evaluate(spec: &OpampSpec, tables: &Tables, sizing: &Sizing, point: &Point, cc: f64, rz: f64) -> Result<Evaluation, String> {
    let table = tables.get(&point.process).map_err(|err| err.message)?;
    let temp = point.temp;
    let of = |name: &str| sizing.device(name);
    let at_id = |device: &Device, vds: f64, current: f64| -> Result<Bias, String> {
        if vds < 0.1 {
            return Err(format!("{} has only {vds:.3} V across it at {}", device.name, point.label()));
        }
        let op = table
            .at_id_w(device.model, device.l_um, temp, vds, current / device.w_um())
            .map_err(|err| format!("{} at {}: {}", device.name, point.label(), err.message))?;
        Ok(Bias { current, vds, width_um: device.w_um(), op })
    };

    // Bias line diode sets bias_p
    let reference = &sizing.reference_p;
    let vgs_ref = diode(table, reference.model, reference.l_um, temp, reference.current / reference.w_um())
        .map_err(|message| format!("the bias_p diode at {}: {message}", point.label()))?
        .vgs;
    let mirrored = |device: &Device, vds: f64| -> Result<Bias, String> {
        if vds < 0.1 {
            return Err(format!("{} has only {vds:.3} V across it at {}", device.name, point.label()));
        }
        let op = table
            .at_vgs(device.model, device.l_um, temp, vds, vgs_ref)
            .map_err(|err| format!("{} at {}: {}", device.name, point.label(), err.message))?;
        Ok(Bias { current: op.id_w * device.w_um(), vds, width_um: device.w_um(), op })
    };

    // First stage: solve the tail node and the mirror together
    let mut tail_current = spec.tail;
    let mut m1 = None;
    let mut m3 = None;
    let mut m5 = None;
    let mut vt = point.cm + 1.0;
    for _ in 0..8 {
        let branch = tail_current / 2.0;
        let load = of("M3");
        let op3 = diode(table, load.model, load.l_um, temp, branch / load.w_um())
            .map_err(|message| format!("M3 at {}: {message}", point.label()))?;
        let vx = op3.vgs;
        m3 = Some(Bias { current: branch, vds: vx, width_um: load.w_um(), op: op3 });
        let mut vsg1 = 0.8;
        for _ in 0..4 {
            let bias = at_id(of("M1"), point.cm + vsg1 - vx, branch)?;
            vsg1 = bias.op.vgs;
            m1 = Some(bias);
        }
        vt = point.cm + vsg1;
        let source = mirrored(of("M5"), point.vdd - vt)?;
        tail_current = source.terminal();
        m5 = Some(source);
    }
    let (m1, m3, m5) = (m1.unwrap(), m3.unwrap(), m5.unwrap());
    let branch = tail_current / 2.0;

    // Second stage at the output level
    let m7 = mirrored(of("M7"), point.vdd - point.out)?;
    let m6 = at_id(of("M6"), point.out, m7.terminal())?;

    // The output side of the first stage sits at VGS6
    let m2 = at_id(of("M2"), vt - m6.op.vgs, branch)?;
    let m4 = at_id(of("M4"), m6.op.vgs, branch)?;

    let stage = Stage {
        gm1: (m1.gm() + m2.gm()) / 2.0,
        gm6: m6.gm(),
        r1: 1.0 / (m2.gds() + m4.gds()),
        r2: 1.0 / (m6.gds() + m7.gds()),
        c1: m6.cgg(),
        c2: spec.load,
        mirror_pole: m3.gm() / (m3.cgg() + m4.cgg()),
        cc,
        rz,
    };
    let biases = vec![("M1", m1), ("M2", m2), ("M3", m3), ("M4", m4), ("M5", m5), ("M6", m6), ("M7", m7)];
    Ok(Evaluation { point: point.clone(), biases, stage })
}

/// The index of the worst value: the least, or with `greatest` the greatest; the first of equals.
pub fn worst<T>(items: &[T], value: impl Fn(&T) -> f64, greatest: bool) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, item) in items.iter().enumerate() {
        let candidate = value(item);
        let better = match best {
            None => true,
            Some(top) if greatest => candidate > value(&items[top]),
            Some(top) => candidate < value(&items[top]),
        };
        if better {
            best = Some(index);
        }
    }
    best
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn worst_is_found_in_either_order() {
        println!("worst: the least phase margin and the greatest error, first, last and in the middle");
        let margins = [61.0, 58.5, 70.0];
        assert_eq!(worst(&margins, |value| *value, false), Some(1));
        let margins = [58.5, 61.0, 70.0];
        assert_eq!(worst(&margins, |value| *value, false), Some(0));
        let margins = [70.0, 61.0, 58.5];
        assert_eq!(worst(&margins, |value| *value, false), Some(2));
        assert_eq!(worst(&[1.0, 3.0, 2.0], |value| *value, true), Some(1));
        assert_eq!(worst(&[3.0, 1.0, 2.0], |value| *value, true), Some(0));
        assert_eq!(worst(&[58.5, 58.5], |value| *value, false), Some(0));
        assert_eq!(worst::<f64>(&[], |value| *value, false), None);
    }

    #[test]
    fn bias_follows_the_hand_formulas() {
        println!("bias: gm = gm/ID x ID, gds = terminal gds per um x W, Cgg = gm / (2 pi fT), by hand");
        let op = Operating { vgs: 0.8, id_w: 12.5e-9, gm_id: 15.0, gm_gds: 300.0, ft: 1e8, terminal_id_w: Some(13e-9), terminal_gds_w: Some(2e-10) };
        let bias = Bias { current: 0.125e-6, vds: 1.0, width_um: 10.0, op };
        // 15 /V x 0.125 uA = 1.875 uS; 2e-10 S/um x 10 um = 2 nS; 1.875 uS / (2 pi 100 MHz) = 2.984 fF
        assert!((bias.gm() - 1.875e-6).abs() < 1e-15);
        assert!((bias.gds() - 2e-9).abs() < 1e-18);
        assert!((bias.terminal() - 130e-9).abs() < 1e-15);
        assert!((bias.cgg() - 2.9842e-15).abs() < 1e-19, "{}", bias.cgg());
    }

    #[test]
    fn fingers_keep_the_table_width() {
        println!("fingers: 12 um of 5 um fingers gives 2, or 2 when even; 0.6 um gives 1, or 2 when even; 17 um gives 3, or 4 when even");
        assert_eq!(fingers(12.0, 5.0, false).unwrap(), (5.0, 2));
        assert_eq!(fingers(12.0, 5.0, true).unwrap(), (5.0, 2));
        assert_eq!(fingers(0.6, 5.0, false).unwrap(), (5.0, 1));
        assert_eq!(fingers(0.6, 5.0, true).unwrap(), (5.0, 2));
        assert_eq!(fingers(17.0, 5.0, false).unwrap(), (5.0, 3));
        assert_eq!(fingers(17.0, 5.0, true).unwrap(), (5.0, 4));
        assert_eq!(fingers(13.0, 5.0, true).unwrap(), (5.0, 2));
        assert!(fingers(1.0, 0.3, false).is_err());
    }
}
