// gm/ID tables and their lookup

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use nil_drift_base::error::{Error, Result};

/// Columns of a table, in the order written.
pub const COLUMNS: [&str; 13] = [
    "device", "length_um", "temp_c", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "gm_id", "id_w", "gm_gds",
    "ft_hz",
];

/// Columns of the drain terminal's current and conductance, which include the substrate current.
/// A table without them still reads, but the sizer refuses it.
pub const TERMINAL_COLUMNS: [&str; 2] = ["id_term_a", "gds_term_s"];

/// One bias point. Voltages and currents are magnitudes, so a pfet reads like an nfet.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    pub vgs: f64,
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    pub gm_id: f64,
    pub id_w: f64,
    pub gm_gds: f64,
    pub ft: f64,
}

/// A curve is addressed by device, length, temperature and VDS, in integer units
/// (nm, milli-degrees, microvolts), so that a key read back from text matches exactly.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct CurveKey {
    pub device: String,
    pub length_nm: i64,
    pub temp_mc: i64,
    pub vds_uv: i64,
}

impl CurveKey {
    pub fn new(device: &str, length_um: f64, temp_c: f64, vds: f64) -> CurveKey {
        CurveKey {
            device: device.to_string(),
            length_nm: (length_um * 1e3).round() as i64,
            temp_mc: (temp_c * 1e3).round() as i64,
            vds_uv: (vds * 1e6).round() as i64,
        }
    }
}

/// What the sizer asks of a device at one gm/ID.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Lookup {
    pub id_w: f64,
    pub gm_gds: f64,
    pub ft: f64,
    pub vgs: f64,
}

#[derive(Debug)]
pub struct Table {
    pub path: PathBuf,
    pub corner: String,
    pub width_um: f64,
    /// The `# name: value` lines of the header.
    pub header: BTreeMap<String, String>,
    curves: BTreeMap<CurveKey, Vec<Row>>,
    terminal: BTreeMap<CurveKey, Vec<(f64, f64)>>,
}

/// Render a number so that it reads back to the same value.
pub fn number(value: f64) -> String {
    format!("{value:e}")
}

impl Table {
    pub fn load(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::in_file(path, format!("cannot read the gm/ID table: {err}")))?;
        Table::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Table> {
        let at = |line: usize, message: String| Error { line: Some(line), ..Error::in_file(path, message) };
        let mut header = BTreeMap::new();
        let mut columns: Option<Vec<String>> = None;
        let mut curves: BTreeMap<CurveKey, Vec<Row>> = BTreeMap::new();
        let mut terminal: BTreeMap<CurveKey, Vec<(f64, f64)>> = BTreeMap::new();

        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            let line = raw.trim();
            if line.is_empty() {
                continue;
            }
            if let Some(comment) = line.strip_prefix('#') {
                if let Some((name, value)) = comment.split_once(':') {
                    header.insert(name.trim().to_string(), value.trim().to_string());
                }
                continue;
            }
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            let Some(names) = &columns else {
                for column in COLUMNS {
                    if !fields.contains(&column) {
                        return Err(at(number, format!("the column '{column}' is missing")));
                    }
                }
                columns = Some(fields.iter().map(|field| field.to_string()).collect());
                continue;
            };
            if fields.len() != names.len() {
                return Err(at(number, format!("{} fields where the header has {}", fields.len(), names.len())));
            }
            let field = |name: &str| -> Result<f64> {
                let position = names.iter().position(|column| column == name).unwrap();
                let value: f64 = fields[position]
                    .parse()
                    .map_err(|_| at(number, format!("{name} '{}' is not a number", fields[position])))?;
                if !value.is_finite() {
                    return Err(at(number, format!("{name} is not finite")));
                }
                Ok(value)
            };
            let device = fields[names.iter().position(|column| column == "device").unwrap()];
            if device.is_empty() {
                return Err(at(number, "the device is empty".into()));
            }
            let key = CurveKey::new(device, field("length_um")?, field("temp_c")?, field("vds_v")?);
            let row = Row {
                vgs: field("vgs_v")?,
                id: field("id_a")?,
                gm: field("gm_s")?,
                gds: field("gds_s")?,
                cgg: field("cgg_f")?,
                gm_id: field("gm_id")?,
                id_w: field("id_w")?,
                gm_gds: field("gm_gds")?,
                ft: field("ft_hz")?,
            };
            if names.iter().any(|column| column == TERMINAL_COLUMNS[0]) {
                let current = field(TERMINAL_COLUMNS[0])?;
                let conductance = if names.iter().any(|column| column == TERMINAL_COLUMNS[1]) {
                    field(TERMINAL_COLUMNS[1])?
                } else {
                    return Err(at(number, format!("the column '{}' is missing", TERMINAL_COLUMNS[1])));
                };
                terminal.entry(key.clone()).or_default().push((current, conductance));
            }
            let curve = curves.entry(key).or_default();
            if curve.last().is_some_and(|last| last.vgs >= row.vgs) {
                return Err(at(number, "VGS must rise along each curve".into()));
            }
            curve.push(row);
        }

        if columns.is_none() {
            return Err(Error::in_file(path, "the table has no header row"));
        }
        if curves.is_empty() {
            return Err(Error::in_file(path, "the table has no data rows"));
        }
        let corner = header
            .get("corner")
            .cloned()
            .ok_or_else(|| Error::in_file(path, "the header names no corner ('# corner: NAME')"))?;
        let width_um = header
            .get("width_um")
            .and_then(|value| value.parse::<f64>().ok())
            .filter(|value| *value > 0.0)
            .ok_or_else(|| Error::in_file(path, "the header gives no finger width ('# width_um: W')"))?;
        Ok(Table { path: path.to_path_buf(), corner, width_um, header, curves, terminal })
    }

    /// Whether the table holds the drain terminal's current and conductance.
    pub fn has_terminal(&self) -> bool {
        !self.terminal.is_empty() && self.terminal.len() == self.curves.len()
    }

    pub fn keys(&self) -> impl Iterator<Item = &CurveKey> {
        self.curves.keys()
    }

    pub fn curve(&self, key: &CurveKey) -> Result<&[Row]> {
        self.curves.get(key).map(Vec::as_slice).ok_or_else(|| {
            Error::in_file(
                &self.path,
                format!(
                    "no curve for {} at L = {} um, {} °C, VDS = {} V",
                    key.device,
                    key.length_nm as f64 / 1e3,
                    key.temp_mc as f64 / 1e3,
                    key.vds_uv as f64 / 1e6
                ),
            )
        })
    }

    /// The row at a VGS of the sweep grid, within 1 uV.
    pub fn point(&self, key: &CurveKey, vgs: f64) -> Result<Row> {
        let curve = self.curve(key)?;
        curve.iter().copied().find(|row| (row.vgs - vgs).abs() < 1e-6).ok_or_else(|| {
            Error::in_file(&self.path, format!("VGS = {vgs} V is not a point of the sweep of {}", key.device))
        })
    }

    /// The VDS values swept for a device, length and temperature, in volts and rising.
    pub fn vds_values(&self, device: &str, length_um: f64, temp_c: f64) -> Vec<f64> {
        let probe = CurveKey::new(device, length_um, temp_c, 0.0);
        self.curves
            .keys()
            .filter(|key| key.device == probe.device && key.length_nm == probe.length_nm && key.temp_mc == probe.temp_mc)
            .map(|key| key.vds_uv as f64 / 1e6)
            .collect()
    }

    /// ID/W, gm/gds, fT and VGS at a gm/ID, interpolated inside the table and never beyond it.
    pub fn lookup(&self, device: &str, length_um: f64, temp_c: f64, vds: f64, gm_id: f64) -> Result<Lookup> {
        let fail = |message: String| Error::in_file(&self.path, message);
        let swept = self.vds_values(device, length_um, temp_c);
        if swept.is_empty() {
            return Err(fail(format!("no curve for {device} at L = {length_um} um and {temp_c} °C")));
        }
        let (low, high) = bracket(&swept, vds).ok_or_else(|| {
            fail(format!("VDS = {vds} V lies outside the swept {} to {} V", swept[0], swept[swept.len() - 1]))
        })?;

        let at_vds = |value: f64| -> Result<Lookup> {
            let curve = self.curve(&CurveKey::new(device, length_um, temp_c, value))?;
            along_gm_id(curve, gm_id).map_err(|message| {
                fail(format!("{device} at L = {length_um} um, {temp_c} °C, VDS = {value} V: {message}"))
            })
        };
        let below = at_vds(low)?;
        if high == low {
            return Ok(below);
        }
        let above = at_vds(high)?;
        let share = (vds - low) / (high - low);
        let blend = |a: f64, b: f64| a + (b - a) * share;
        Ok(Lookup {
            id_w: blend(below.id_w, above.id_w),
            gm_gds: blend(below.gm_gds, above.gm_gds),
            ft: blend(below.ft, above.ft),
            vgs: blend(below.vgs, above.vgs),
        })
    }
}

/// A device's operating point, interpolated from the table.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Operating {
    pub vgs: f64,
    pub id_w: f64,
    pub gm_id: f64,
    pub gm_gds: f64,
    pub ft: f64,
    /// The drain terminal's current and conductance per um of width, where the table holds them.
    pub terminal_id_w: Option<f64>,
    pub terminal_gds_w: Option<f64>,
}

impl Table {
    /// The operating point at a VGS and VDS, interpolated along VGS and between swept VDS values.
    pub fn at_vgs(&self, device: &str, length_um: f64, temp_c: f64, vds: f64, vgs: f64) -> Result<Operating> {
        self.across_vds(device, length_um, temp_c, vds, |curve| along(curve, vgs, |row| row.vgs, "VGS"))
    }

    /// The operating point at a current density ID/W (A/um) and VDS.
    pub fn at_id_w(&self, device: &str, length_um: f64, temp_c: f64, vds: f64, id_w: f64) -> Result<Operating> {
        self.across_vds(device, length_um, temp_c, vds, |curve| along(curve, id_w, |row| row.id_w, "ID/W"))
    }

    fn across_vds(
        &self,
        device: &str,
        length_um: f64,
        temp_c: f64,
        vds: f64,
        pick: impl Fn(&[Row]) -> std::result::Result<(usize, f64), String>,
    ) -> Result<Operating> {
        let fail = |message: String| Error::in_file(&self.path, message);
        let swept = self.vds_values(device, length_um, temp_c);
        if swept.is_empty() {
            return Err(fail(format!("no curve for {device} at L = {length_um} um and {temp_c} °C")));
        }
        let (low, high) = bracket(&swept, vds).ok_or_else(|| {
            fail(format!("{device}: VDS = {vds:.4} V lies outside the swept {} to {} V", swept[0], swept[swept.len() - 1]))
        })?;
        let at = |value: f64| -> Result<Operating> {
            let key = CurveKey::new(device, length_um, temp_c, value);
            let curve = self.curve(&key)?;
            let (index, share) = pick(curve)
                .map_err(|message| fail(format!("{device} at L = {length_um} um, {temp_c} °C, VDS = {value} V: {message}")))?;
            let (a, b) = (curve[index], curve[index + 1]);
            let blend = |x: f64, y: f64| x + (y - x) * share;
            let terminal = self.terminal.get(&key).map(|points| (points[index], points[index + 1]));
            Ok(Operating {
                vgs: blend(a.vgs, b.vgs),
                id_w: blend(a.id_w, b.id_w),
                gm_id: blend(a.gm_id, b.gm_id),
                gm_gds: blend(a.gm_gds, b.gm_gds),
                ft: blend(a.ft, b.ft),
                terminal_id_w: terminal.map(|(x, y)| blend(x.0, y.0) / self.width_um),
                terminal_gds_w: terminal.map(|(x, y)| blend(x.1, y.1) / self.width_um),
            })
        };
        let below = at(low)?;
        if high == low {
            return Ok(below);
        }
        let above = at(high)?;
        let share = (vds - low) / (high - low);
        let blend = |a: f64, b: f64| a + (b - a) * share;
        let both = |a: Option<f64>, b: Option<f64>| a.zip(b).map(|(a, b)| blend(a, b));
        Ok(Operating {
            vgs: blend(below.vgs, above.vgs),
            id_w: blend(below.id_w, above.id_w),
            gm_id: blend(below.gm_id, above.gm_id),
            gm_gds: blend(below.gm_gds, above.gm_gds),
            ft: blend(below.ft, above.ft),
            terminal_id_w: both(below.terminal_id_w, above.terminal_id_w),
            terminal_gds_w: both(below.terminal_gds_w, above.terminal_gds_w),
        })
    }
}

/// Where a quantity that rises along a curve takes a value: the row before it and the share to the next.
fn along(curve: &[Row], value: f64, key: impl Fn(&Row) -> f64, name: &str) -> std::result::Result<(usize, f64), String> {
    let index = curve
        .windows(2)
        .position(|pair| key(&pair[0]) <= value && value <= key(&pair[1]) && key(&pair[0]) < key(&pair[1]))
        .ok_or_else(|| {
            let (first, last) = (curve.first().map(&key).unwrap_or(f64::NAN), curve.last().map(&key).unwrap_or(f64::NAN));
            format!("{name} = {value:.4e} lies outside the table's {first:.4e} to {last:.4e}")
        })?;
    let (a, b) = (curve[index], curve[index + 1]);
    Ok((index, (value - key(&a)) / (key(&b) - key(&a))))
}

/// The two swept values around `value`, equal where it is one of them.
fn bracket(swept: &[f64], value: f64) -> Option<(f64, f64)> {
    if let Some(exact) = swept.iter().copied().find(|point| (point - value).abs() < 1e-9) {
        return Some((exact, exact));
    }
    swept.windows(2).find(|pair| pair[0] < value && value < pair[1]).map(|pair| (pair[0], pair[1]))
}

/// The strong-inversion branch: down from the top of the VGS sweep while gm/ID keeps rising.
/// It ends at the local maximum nearest strong inversion, so a weak-inversion hump or the
/// leakage floor at VGS = 0 stays out of it.
pub fn branch(curve: &[Row]) -> &[Row] {
    if curve.is_empty() {
        return curve;
    }
    let mut start = curve.len() - 1;
    while start > 0 && curve[start - 1].gm_id > curve[start].gm_id {
        start -= 1;
    }
    &curve[start..]
}

fn along_gm_id(curve: &[Row], gm_id: f64) -> std::result::Result<Lookup, String> {
    let branch = branch(curve);
    if branch.len() < 2 {
        return Err("the curve has no falling gm/ID branch to interpolate on".into());
    }
    let (top, bottom) = (branch[0].gm_id, branch[branch.len() - 1].gm_id);
    if !(gm_id <= top && gm_id >= bottom) {
        return Err(format!("gm/ID = {gm_id} /V lies outside the table's {bottom:.4} to {top:.4} /V"));
    }
    let index = branch.windows(2).position(|pair| pair[0].gm_id >= gm_id && gm_id >= pair[1].gm_id).unwrap();
    let (a, b) = (branch[index], branch[index + 1]);
    let share = if a.gm_id == b.gm_id { 0.0 } else { (a.gm_id - gm_id) / (a.gm_id - b.gm_id) };
    let blend = |x: f64, y: f64| x + (y - x) * share;
    Ok(Lookup { id_w: blend(a.id_w, b.id_w), gm_gds: blend(a.gm_gds, b.gm_gds), ft: blend(a.ft, b.ft), vgs: blend(a.vgs, b.vgs) })
}

/// One table for each corner, looked up by corner name.
#[derive(Debug, Default)]
pub struct Tables {
    by_corner: BTreeMap<String, Table>,
}

impl Tables {
    pub fn insert(&mut self, table: Table) {
        self.by_corner.insert(table.corner.clone(), table);
    }

    pub fn get(&self, corner: &str) -> Result<&Table> {
        self.by_corner.get(corner).ok_or_else(|| {
            let known: Vec<&str> = self.by_corner.keys().map(String::as_str).collect();
            Error::new(format!("no gm/ID table for corner {corner}; there are {}", known.join(", ")))
        })
    }

    pub fn lookup(&self, device: &str, length_um: f64, corner: &str, temp_c: f64, vds: f64, gm_id: f64) -> Result<Lookup> {
        self.get(corner)?.lookup(device, length_um, temp_c, vds, gm_id)
    }
}
