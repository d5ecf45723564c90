// Mirror unit and the loop's beta

use crate::gmid::table::Tables;

pub const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";
pub const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";

/// Most fingers a mirror copy may take.
pub const FINGERS_MAX: usize = 64;

/// One point of the beta table: where, and the branch figures there.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: String,
    pub process: String,
    pub temp: f64,
    pub vdd: f64,
    pub current: f64,
    pub delta_vbe: f64,
    /// The emitter of Q1, which the mirror copy drives.
    pub vbe1: f64,
}

impl Point {
    pub fn label(&self) -> String {
        format!("{} at {} degC", self.corner, self.temp)
    }
}

/// A mirror unit: fingers of the table width at one of the table lengths.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Unit {
    pub fingers: usize,
    pub finger_um: f64,
    pub l_um: f64,
}

impl Unit {
    pub fn area(&self) -> f64 {
        self.fingers as f64 * self.finger_um * self.l_um
    }
}

/// gm/ID and beta of a unit at one point.
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub vds: f64,
    pub table_vds: f64,
    pub gm_id: f64,
    pub beta: f64,
}

/// The unit chosen, its readings at every point, and its gm/ID at the nominal point.
#[derive(Debug, Clone, PartialEq)]
pub struct Choice {
    pub unit: Unit,
    pub readings: Vec<Reading>,
    pub nominal_gm_id: f64,
}

/// Why no unit holds: the closest candidate's beta at its worst point, and which end it misses.
#[derive(Debug, Clone, PartialEq)]
pub enum Refusal {
    /// No unit reaches a gm/ID inside the range at the nominal point; the closest value reached.
    GmId { unit: Unit, gm_id: f64, high: bool },
    /// The closest unit's beta leaves the range at `point`; `high` when above beta_max.
    Beta { unit: Unit, beta: f64, point: usize, high: bool },
    /// No unit could be read from the tables at all.
    Tables(String),
}

/// The table VDS nearest to `vds`.
pub fn nearest(swept: &[f64], vds: f64) -> Option<f64> {
    swept.iter().copied().min_by(|a, b| (a - vds).abs().total_cmp(&(b - vds).abs()))
}

/// gm/ID of a unit at a point, from the tables of its process.
pub fn table_reading(tables: &Tables, unit: Unit, point: &Point) -> Result<Reading, String> {
    let table = tables.get(&point.process).map_err(|err| err.message)?;
    let vds = point.vdd - point.vbe1;
    let swept = table.vds_values(PFET, unit.l_um, point.temp);
    let table_vds = nearest(&swept, vds).ok_or_else(|| format!("no {PFET} curve at L = {} um and {} degC", unit.l_um, point.temp))?;
    let id_w = point.current / (unit.fingers as f64 * unit.finger_um);
    let operating = table.at_id_w(PFET, unit.l_um, point.temp, table_vds, id_w).map_err(|err| err.message)?;
    Ok(Reading { vds, table_vds, gm_id: operating.gm_id, beta: operating.gm_id * point.delta_vbe })
}

/// Candidate units in order of gate area, then of length.
pub fn candidates(lengths: &[f64], finger_um: f64) -> Vec<Unit> {
    let mut units: Vec<Unit> = lengths
        .iter()
        .flat_map(|l_um| (1..=FINGERS_MAX).map(move |fingers| Unit { fingers, finger_um, l_um: *l_um }))
        .collect();
    units.sort_by(|a, b| a.area().total_cmp(&b.area()).then(a.l_um.total_cmp(&b.l_um)));
    units
}

/// The least gate area whose gm/ID at the nominal point (`points[nominal]`) lies in `gm_id_range`
/// and whose beta lies in `beta_range` at every point. `read` gives a unit's reading at a point.
pub fn choose(
    units: &[Unit],
    points: &[Point],
    nominal: usize,
    gm_id_range: (f64, f64),
    beta_range: (f64, f64),
    read: &dyn Fn(Unit, &Point) -> Result<Reading, String>,
) -> Result<Choice, Refusal> {
    let mut closest_gm_id: Option<(Unit, f64, bool, f64)> = None;
    let mut closest_beta: Option<(Unit, f64, usize, bool, f64)> = None;
    let mut reason: Option<String> = None;
    for unit in units {
        let readings: Result<Vec<Reading>, String> = points.iter().map(|point| read(*unit, point)).collect();
        let readings = match readings {
            Ok(readings) => readings,
            Err(message) => {
                reason.get_or_insert(message);
                continue;
            }
        };

        // Nominal gm/ID inside its range
        let gm_id = readings[nominal].gm_id;
        let (low, high) = gm_id_range;
        if gm_id < low || gm_id > high {
            let miss = if gm_id < low { low - gm_id } else { gm_id - high };
            if closest_gm_id.is_none_or(|(_, _, _, top)| miss < top) {
                closest_gm_id = Some((*unit, gm_id, gm_id > high, miss));
            }
            continue;
        }

        // Beta inside its range at every point
        let (beta_min, beta_max) = beta_range;
        let mut worst: Option<(usize, f64, bool)> = None;
        for (index, reading) in readings.iter().enumerate() {
            let miss = (beta_min - reading.beta).max(reading.beta - beta_max);
            if miss > 0.0 && worst.is_none_or(|(_, top, _)| miss > top) {
                worst = Some((index, miss, reading.beta > beta_max));
            }
        }
        match worst {
            None => return Ok(Choice { unit: *unit, nominal_gm_id: gm_id, readings }),
            Some((index, miss, high)) => {
                if closest_beta.as_ref().is_none_or(|(_, _, _, _, top)| miss < *top) {
                    closest_beta = Some((*unit, readings[index].beta, index, high, miss));
                }
            }
        }
    }
    if let Some((unit, beta, point, high, _)) = closest_beta {
        return Err(Refusal::Beta { unit, beta, point, high });
    }
    if let Some((unit, gm_id, high, _)) = closest_gm_id {
        return Err(Refusal::GmId { unit, gm_id, high });
    }
    Err(Refusal::Tables(reason.unwrap_or_else(|| "no candidate unit".into())))
}
