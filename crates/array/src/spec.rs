// Array spec

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use nil_drift_base::error::{Error, Result};
use nil_drift_base::tech::{toml_error, Device, Tech};

/// The map token of a dummy position.
pub const DUMMY: &str = "D";

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecFile {
    cell: String,
    kit: String,
    device: String,
    finger_w_um: Option<f64>,
    l_um: Option<f64>,
    segment_w_um: Option<f64>,
    unit_um: Option<f64>,
    groups: BTreeMap<String, GroupFile>,
    pattern: PatternFile,
    centroid: Option<CentroidFile>,
    dummies: DummiesFile,
    guard_ring: Option<GuardFile>,
    tracks: Option<Vec<String>>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct GroupFile {
    units: usize,
    port: Option<String>,
    drain: Option<String>,
    gate: Option<String>,
    source: Option<String>,
    from: Option<String>,
    to: Option<String>,
    top: Option<String>,
    bottom: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PatternFile {
    rows: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CentroidFile {
    groups: Vec<String>,
    tolerance_um: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DummiesFile {
    rings: usize,
    port: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct GuardFile {
    kind: String,
    width_um: f64,
    port: String,
}

/// The unit a device kind draws, with its sizes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Unit {
    Pnp { emitter_nm: i64 },
    Mos { w_nm: i64, l_nm: i64 },
    Resistor { w_nm: i64, l_nm: i64 },
    Mim { side_nm: i64 },
}

/// The nets a group's units connect to.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Terminals {
    Pnp { emitter: String },
    Mos { drain: String, gate: String, source: String },
    Resistor { from: String, to: String },
    Mim { top: String, bottom: String },
}

impl Terminals {
    /// The nets in the order of the device's pins, repeats kept.
    pub fn nets(&self) -> Vec<&str> {
        match self {
            Terminals::Pnp { emitter } => vec![emitter],
            Terminals::Mos { drain, gate, source } => vec![drain, gate, source],
            Terminals::Resistor { from, to } => vec![from, to],
            Terminals::Mim { top, bottom } => vec![top, bottom],
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RingKind {
    Ptap,
    Ntap,
}

#[derive(Debug, Clone)]
pub struct Guard {
    pub kind: RingKind,
    pub width_nm: i64,
    pub port: String,
}

#[derive(Debug, Clone)]
pub struct Centroid {
    pub groups: Vec<String>,
    pub tolerance_nm: i64,
}

#[derive(Debug, Clone)]
pub struct Group {
    pub name: String,
    pub units: usize,
    pub terminals: Terminals,
}

#[derive(Debug)]
pub struct Spec {
    pub path: PathBuf,
    pub cell: String,
    pub device: Device,
    pub unit: Unit,
    /// Groups in the order of their names.
    pub groups: Vec<Group>,
    /// Rows of group names and D, top row first, as written.
    pub rows: Vec<Vec<String>>,
    pub centroid: Option<Centroid>,
    pub dummy_rings: usize,
    /// The net every terminal of a dummy ties to.
    pub dummy_port: String,
    pub guard: Option<Guard>,
    /// Order of the MOS routing tracks, bottom up, where the spec gives one.
    pub tracks: Option<Vec<String>>,
}

impl Spec {
    /// Read and check a spec; `root` holds the tech folder.
    pub fn load(path: &Path, root: &Path) -> Result<(Spec, Tech)> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::in_file(path, format!("cannot read the array spec: {err}")))?;
        Spec::parse(path, &text, root)
    }

    pub fn parse(path: &Path, text: &str, root: &Path) -> Result<(Spec, Tech)> {
        let file: SpecFile = toml::from_str(text).map_err(|err| toml_error(path, text, &err))?;
        let at = |key: &str, message: String| Error::at_key(path, text, key, message);

        check_name(&file.cell).map_err(|message| at("cell", message))?;

        let tech = Tech::for_kit(root, &file.kit).map_err(|err| at("kit", err.message))?;

        let device = tech.device(&file.device).cloned().ok_or_else(|| {
            at("device", format!(
                "unknown device '{}'; the kit's table has {}",
                file.device,
                tech.device_names().join(", ")
            ))
        })?;

        // Unit sizes, each only where its kind reads it
        let size = |key: &str, value: Option<f64>| -> Result<i64> {
            let value = value.ok_or_else(|| at(key, format!("a {} unit needs {key}", device.kind)))?;
            let nm = (value * 1000.0).round() as i64;
            if !value.is_finite() || nm <= 0 || nm % tech.grid_nm != 0 || ((value * 1000.0) - nm as f64).abs() > 1e-6 {
                return Err(at(key, format!("must be a positive length on the {} nm grid", tech.grid_nm)));
            }
            Ok(nm)
        };
        let unused = |keys: &[(&str, bool)]| -> Result<()> {
            for (key, given) in keys {
                if *given {
                    return Err(at(key, format!("a {} unit takes no {key}", device.kind)));
                }
            }
            Ok(())
        };
        let (finger, length, segment, side) =
            (file.finger_w_um.is_some(), file.l_um.is_some(), file.segment_w_um.is_some(), file.unit_um.is_some());
        let unit = match device.kind.as_str() {
            "pnp" => {
                unused(&[("finger_w_um", finger), ("l_um", length), ("segment_w_um", segment), ("unit_um", side)])?;
                Unit::Pnp { emitter_nm: device.emitter_nm }
            }
            "nfet" | "pfet" => {
                unused(&[("segment_w_um", segment), ("unit_um", side)])?;
                Unit::Mos { w_nm: size("finger_w_um", file.finger_w_um)?, l_nm: size("l_um", file.l_um)? }
            }
            "resistor" => {
                unused(&[("finger_w_um", finger), ("unit_um", side)])?;
                Unit::Resistor { w_nm: size("segment_w_um", file.segment_w_um)?, l_nm: size("l_um", file.l_um)? }
            }
            "mim" => {
                unused(&[("finger_w_um", finger), ("l_um", length), ("segment_w_um", segment)])?;
                Unit::Mim { side_nm: size("unit_um", file.unit_um)? }
            }
            other => return Err(at("device", format!("the compiler draws no {other} units"))),
        };

        // Guard ring
        let guard = match &file.guard_ring {
            None if device.kind != "mim" => {
                return Err(at("guard_ring", format!("a {} array needs a guard ring", device.kind)));
            }
            None => None,
            Some(ring) => {
                let kind = match ring.kind.as_str() {
                    "ptap" => RingKind::Ptap,
                    "ntap" => RingKind::Ntap,
                    other => return Err(at("guard_ring.kind", format!("guard ring kind '{other}' is not drawn; use ptap or ntap"))),
                };
                let wanted = if device.kind == "pfet" { RingKind::Ntap } else { RingKind::Ptap };
                if device.kind != "mim" && kind != wanted {
                    let name = if wanted == RingKind::Ntap { "ntap" } else { "ptap" };
                    return Err(at("guard_ring.kind", format!("a {} array takes a {name} ring", device.kind)));
                }
                check_name(&ring.port).map_err(|message| at("guard_ring.port", message))?;
                let width_nm = (ring.width_um * 1000.0).round() as i64;
                if !ring.width_um.is_finite() || width_nm <= 0 || width_nm % tech.grid_nm != 0 {
                    return Err(at("guard_ring.width_um", format!("must be a positive width on the {} nm grid", tech.grid_nm)));
                }
                Some(Guard { kind, width_nm, port: ring.port.clone() })
            }
        };

        // Dummy port
        let dummy_port = match (&file.dummies.port, &guard) {
            (Some(port), _) => {
                check_name(port).map_err(|message| at("dummies.port", message))?;
                port.clone()
            }
            (None, Some(ring)) => ring.port.clone(),
            (None, None) => return Err(at("dummies", "with no guard ring, dummies.port names the net of the dummies".into())),
        };

        // Groups
        if file.groups.is_empty() {
            return Err(at("groups", "at least one group is needed".into()));
        }
        let mut groups: Vec<Group> = Vec::new();
        for (name, group) in &file.groups {
            let key = format!("groups.{name}");
            check_name(name).map_err(|message| at(&key, message))?;
            if name == DUMMY {
                return Err(at(&key, format!("'{DUMMY}' marks a dummy in the map and names no group")));
            }
            if group.units == 0 {
                return Err(at(&format!("{key}.units"), "a group needs at least one unit".into()));
            }
            let given = [
                ("port", &group.port),
                ("drain", &group.drain),
                ("gate", &group.gate),
                ("source", &group.source),
                ("from", &group.from),
                ("to", &group.to),
                ("top", &group.top),
                ("bottom", &group.bottom),
            ];
            let wanted: &[&str] = match unit {
                Unit::Pnp { .. } => &["port"],
                Unit::Mos { .. } => &["drain", "gate", "source"],
                Unit::Resistor { .. } => &["from", "to"],
                Unit::Mim { .. } => &["top", "bottom"],
            };
            let mut nets: BTreeMap<&str, String> = BTreeMap::new();
            for (field, value) in given {
                match (wanted.contains(&field), value) {
                    (true, Some(net)) => {
                        check_name(net).map_err(|message| at(&format!("{key}.{field}"), message))?;
                        nets.insert(field, net.clone());
                    }
                    (true, None) => return Err(at(&key, format!("a {} group needs {field}", device.kind))),
                    (false, Some(_)) => return Err(at(&format!("{key}.{field}"), format!("a {} group takes no {field}", device.kind))),
                    (false, None) => {}
                }
            }
            let net = |field: &str| nets[field].clone();
            let terminals = match unit {
                Unit::Pnp { .. } => Terminals::Pnp { emitter: net("port") },
                Unit::Mos { .. } => Terminals::Mos { drain: net("drain"), gate: net("gate"), source: net("source") },
                Unit::Resistor { .. } => Terminals::Resistor { from: net("from"), to: net("to") },
                Unit::Mim { .. } => Terminals::Mim { top: net("top"), bottom: net("bottom") },
            };
            groups.push(Group { name: name.clone(), units: group.units, terminals });
        }

        // Nets a group owns alone: an emitter, a resistor's ends
        for (index, group) in groups.iter().enumerate() {
            let own: Vec<&str> = match &group.terminals {
                Terminals::Pnp { emitter } => vec![emitter],
                Terminals::Resistor { from, to } => vec![from, to],
                _ => vec![],
            };
            for net in own {
                let shared = groups.iter().enumerate().any(|(other, group)| other != index && group.terminals.nets().contains(&net));
                let key = format!("groups.{}", group.name);
                if shared || guard.as_ref().is_some_and(|ring| ring.port == net) || net == dummy_port {
                    return Err(at(&key, format!("port '{net}' is used twice")));
                }
            }
            if let Terminals::Resistor { from, to } = &group.terminals {
                if from == to {
                    return Err(at(&format!("groups.{}", group.name), "a resistor string needs two different ends".into()));
                }
            }
        }

        // Placement map
        let rows: Vec<Vec<String>> = file
            .pattern
            .rows
            .iter()
            .map(|row| row.split_whitespace().map(str::to_string).collect())
            .collect();
        if rows.is_empty() || rows[0].is_empty() {
            return Err(at("pattern.rows", "the placement map is empty".into()));
        }
        if rows.iter().any(|row| row.len() != rows[0].len()) {
            return Err(at("pattern.rows", "every row of the placement map needs the same number of units".into()));
        }
        for token in rows.iter().flatten() {
            if token != DUMMY && !groups.iter().any(|group| &group.name == token) {
                return Err(at("pattern.rows", format!("'{token}' in the placement map is no group")));
            }
        }
        for group in &groups {
            let placed = rows.iter().flatten().filter(|token| *token == &group.name).count();
            if placed != group.units {
                return Err(at(
                    &format!("groups.{}.units", group.name),
                    format!("the group has {} units, the placement map places {placed}", group.units),
                ));
            }
        }

        // Common centroid of the listed groups, exact in the map
        let centroid = match &file.centroid {
            None => None,
            Some(table) => {
                if table.groups.len() < 2 {
                    return Err(at("centroid.groups", "name at least two groups".into()));
                }
                for name in &table.groups {
                    if !groups.iter().any(|group| &group.name == name) {
                        return Err(at("centroid.groups", format!("'{name}' is no group")));
                    }
                }
                let tolerance_nm = (table.tolerance_um * 1000.0).round() as i64;
                if !table.tolerance_um.is_finite() || tolerance_nm < 0 {
                    return Err(at("centroid.tolerance_um", "must be a length of zero or more".into()));
                }
                let first = map_sums(&rows, &table.groups[0]);
                for name in &table.groups[1..] {
                    let other = map_sums(&rows, name);
                    if first.0 * other.2 != other.0 * first.2 || first.1 * other.2 != other.1 * first.2 {
                        return Err(at(
                            "pattern.rows",
                            format!("the centroids of {} and {name} do not coincide", table.groups[0]),
                        ));
                    }
                }
                Some(Centroid { groups: table.groups.clone(), tolerance_nm })
            }
        };

        let spec = Spec {
            path: path.to_path_buf(),
            cell: file.cell,
            device,
            unit,
            groups,
            rows,
            centroid,
            dummy_rings: file.dummies.rings,
            dummy_port,
            guard,
            tracks: None,
        };

        // Track order: every net of the array exactly once
        let spec = match file.tracks {
            None => spec,
            Some(order) => {
                if !matches!(spec.unit, Unit::Mos { .. }) {
                    return Err(at("tracks", format!("a {} array takes no track order", spec.device.kind)));
                }
                let nets = spec.ports();
                for net in &order {
                    if !nets.contains(net) {
                        return Err(at("tracks", format!("'{net}' is no net of the array, whose nets are {}", nets.join(", "))));
                    }
                    if order.iter().filter(|other| *other == net).count() > 1 {
                        return Err(at("tracks", format!("'{net}' is listed twice")));
                    }
                }
                if let Some(missing) = nets.iter().find(|net| !order.contains(net)) {
                    return Err(at("tracks", format!("net '{missing}' is not listed")));
                }
                Spec { tracks: Some(order), ..spec }
            }
        };
        Ok((spec, tech))
    }

    /// Every net of the groups in group order, then the ring's and the dummies' nets, no repeats;
    /// the spec's track order where it gives one.
    pub fn ports(&self) -> Vec<String> {
        if let Some(order) = &self.tracks {
            return order.clone();
        }
        let mut ports: Vec<String> = Vec::new();
        let mut add = |net: &str| {
            if !ports.iter().any(|port| port == net) {
                ports.push(net.to_string());
            }
        };
        for group in &self.groups {
            for net in group.terminals.nets() {
                add(net);
            }
        }
        if let Some(ring) = &self.guard {
            add(&ring.port);
        }
        add(&self.dummy_port);
        ports
    }

    /// The net the guard ring ties, which is also the body of every unit.
    pub fn ring_port(&self) -> &str {
        self.guard.as_ref().map_or(self.dummy_port.as_str(), |ring| ring.port.as_str())
    }

    pub fn group(&self, name: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.name == name)
    }
}

/// Column sum, row sum and count of a group's map positions.
fn map_sums(rows: &[Vec<String>], name: &str) -> (usize, usize, usize) {
    let mut sum = (0usize, 0usize, 0usize);
    for (row, names) in rows.iter().enumerate() {
        for (column, token) in names.iter().enumerate() {
            if token == name {
                sum = (sum.0 + column, sum.1 + row, sum.2 + 1);
            }
        }
    }
    sum
}

fn check_name(name: &str) -> std::result::Result<(), String> {
    let mut chars = name.chars();
    let first_ok = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if first_ok && chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        Ok(())
    } else {
        Err(format!("'{name}' is not a usable name (letters, digits and _, not starting with a digit)"))
    }
}
