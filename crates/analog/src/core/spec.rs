// Core spec

use std::path::{Path, PathBuf};

use nil_drift_base::error::{Error, Result};
use crate::spec_file::{quantity, Reader};

/// A corner of the branch sweeps, the beta table and the own check.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    /// nominal, high or low sheet resistance and capacitance.
    pub resistors: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Clone)]
pub struct CoreSpec {
    pub path: PathBuf,
    pub text: String,
    pub cell: String,
    pub kit: String,
    /// The kit folder, with the environment expanded.
    pub pdk: PathBuf,
    pub library: PathBuf,
    pub tables: PathBuf,
    pub opamp_spec: PathBuf,
    pub opamp_predictions: PathBuf,
    pub current: f64,
    pub pnp_ratio: usize,
    pub vdd_min: f64,
    pub vdd_max: f64,
    pub temp_min: f64,
    pub temp_max: f64,
    pub frequency: f64,
    pub vref: f64,
    pub gm_id_min: f64,
    pub gm_id_max: f64,
    pub residual_temps: Vec<f64>,
    pub fit: (f64, f64),
    pub budget: f64,
    pub segment_width: f64,
    pub segment_max: f64,
    pub card_model: PathBuf,
    pub corners: Vec<Corner>,
}

/// Units a key may be written in, with their scale to SI (um stays um).
pub const VOLTAGE: &[(&str, f64)] = &[("V", 1.0), ("mV", 1e-3)];
pub const CURRENT: &[(&str, f64)] = &[("A", 1.0), ("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9)];
pub const FREQUENCY: &[(&str, f64)] = &[("Hz", 1.0), ("kHz", 1e3), ("MHz", 1e6)];
pub const TEMPERATURE: &[(&str, f64)] = &[("degC", 1.0)];
pub const LENGTH: &[(&str, f64)] = &[("um", 1.0)];
pub const GM_ID: &[(&str, f64)] = &[("/V", 1.0)];


/// Every key a core spec may hold, and every key of a [[corner]].
const KEYS: [&str; 24] = [
    "cell",
    "kit",
    "pdk",
    "library",
    "tables",
    "opamp.spec",
    "opamp.predictions",
    "ptat.current",
    "ptat.pnp_ratio",
    "supply.min",
    "supply.max",
    "temperature.min",
    "temperature.max",
    "oscillator.frequency",
    "reference.voltage",
    "mirror.gm_id_min",
    "mirror.gm_id_max",
    "linearity.temperatures",
    "linearity.fit",
    "linearity.budget",
    "resistors.segment_width",
    "resistors.segment_max",
    "resistors.card_model",
    "corner",
];
const CORNER_KEYS: [&str; 5] = ["name", "process", "resistors", "supply", "temperature"];

/// Resistor corners of the kit, by their names in the spec.
pub const RESISTOR_CORNERS: [&str; 3] = ["nominal", "high", "low"];

/// Widths of the kit's fixed-width poly resistors, in um.
pub const SEGMENT_WIDTHS: [f64; 5] = [0.35, 0.69, 1.41, 2.85, 5.73];

impl Reader<'_> {



    fn path(&self, key: &str) -> Result<PathBuf> {
        let text = self.string(key)?;
        crate::gmid::sweep::expand(&text).map(PathBuf::from).map_err(|message| self.error(key, message))
    }

    fn count(&self, key: &str) -> Result<usize> {
        match self.value(key)? {
            toml::Value::Integer(value) if value > 0 => Ok(value as usize),
            other => Err(self.error(key, format!("expected a whole positive number, found {other}"))),
        }
    }

    fn quantity_in(&self, key: &str, units: &[(&str, f64)]) -> Result<f64> {
        match self.value(key)? {
            toml::Value::String(text) => quantity(&text, units).map_err(|message| self.error(key, message)),
            value @ (toml::Value::Float(_) | toml::Value::Integer(_)) => Err(self.error(
                key,
                format!("{value} has no unit; write it as text, e.g. \"{value} {}\"", units[0].0),
            )),
            other => Err(self.error(key, format!("expected a value with a unit, found {other}"))),
        }
    }

    fn quantities_in(&self, key: &str, units: &[(&str, f64)]) -> Result<Vec<f64>> {
        match self.value(key)? {
            toml::Value::Array(items) => items
                .iter()
                .map(|item| match item.as_str() {
                    Some(text) => quantity(text, units).map_err(|message| self.error(key, message)),
                    None => Err(self.error(key, "expected a list of values with units")),
                })
                .collect(),
            other => Err(self.error(key, format!("expected a list, found {other}"))),
        }
    }

}

impl CoreSpec {
    pub fn load(path: &Path) -> Result<CoreSpec> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::in_file(path, format!("cannot read the core spec: {err}")))?;
        CoreSpec::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<CoreSpec> {
        let root: toml::Table = text.parse().map_err(|err: toml::de::Error| nil_drift_base::tech::toml_error(path, text, &err))?;
        let read = Reader { path, text, root, prefix: "" };
        read.check_known(&KEYS)?;

        let fit = read.quantities_in("linearity.fit", TEMPERATURE)?;
        if fit.len() != 2 {
            return Err(read.error("linearity.fit", format!("give the two fit temperatures, found {}", fit.len())));
        }
        let mut spec = CoreSpec {
            path: path.to_path_buf(),
            text: text.to_string(),
            cell: read.string("cell")?,
            kit: read.string("kit")?,
            pdk: read.path("pdk")?,
            library: PathBuf::from(read.string("library")?),
            tables: read.path("tables")?,
            opamp_spec: read.path("opamp.spec")?,
            opamp_predictions: read.path("opamp.predictions")?,
            current: read.quantity_in("ptat.current", CURRENT)?,
            pnp_ratio: read.count("ptat.pnp_ratio")?,
            vdd_min: read.quantity_in("supply.min", VOLTAGE)?,
            vdd_max: read.quantity_in("supply.max", VOLTAGE)?,
            temp_min: read.quantity_in("temperature.min", TEMPERATURE)?,
            temp_max: read.quantity_in("temperature.max", TEMPERATURE)?,
            frequency: read.quantity_in("oscillator.frequency", FREQUENCY)?,
            vref: read.quantity_in("reference.voltage", VOLTAGE)?,
            gm_id_min: read.quantity_in("mirror.gm_id_min", GM_ID)?,
            gm_id_max: read.quantity_in("mirror.gm_id_max", GM_ID)?,
            residual_temps: read.quantities_in("linearity.temperatures", TEMPERATURE)?,
            fit: (fit[0], fit[1]),
            budget: read.quantity_in("linearity.budget", TEMPERATURE)?,
            segment_width: read.quantity_in("resistors.segment_width", LENGTH)?,
            segment_max: read.quantity_in("resistors.segment_max", LENGTH)?,
            card_model: read.path("resistors.card_model")?,
            corners: Vec::new(),
        };

        // Corners of the sweeps
        let count = match read.value("corner")? {
            toml::Value::Array(items) if !items.is_empty() => items.len(),
            _ => return Err(read.error("corner", "give at least one [[corner]]")),
        };
        for index in 0..count {
            let entry = match read.root.get("corner").and_then(|value| value.as_array()).map(|items| items[index].clone()) {
                Some(toml::Value::Table(table)) => table,
                _ => return Err(read.error("corner", "each corner must be a [[corner]] table")),
            };
            let inner = Reader { path, text, root: entry, prefix: "corner" };
            inner.check_known(&CORNER_KEYS)?;
            let corner = Corner {
                name: inner.string("name")?,
                process: inner.string("process")?,
                resistors: inner.string("resistors")?,
                vdd: inner.quantity_in("supply", VOLTAGE)?,
                temp: inner.quantity_in("temperature", TEMPERATURE)?,
            };
            if !RESISTOR_CORNERS.contains(&corner.resistors.as_str()) {
                return Err(inner.error("resistors", format!("'{}' is not a resistor corner; use one of {}", corner.resistors, RESISTOR_CORNERS.join(", "))));
            }
            if spec.corners.iter().any(|other| other.name == corner.name) {
                return Err(inner.error("name", format!("the corner {} is given twice", corner.name)));
            }
            spec.corners.push(corner);
        }
        spec.validate(&read)?;
        Ok(spec)
    }

    fn validate(&self, read: &Reader) -> Result<()> {
        let positive = [
            ("ptat.current", self.current),
            ("oscillator.frequency", self.frequency),
            ("reference.voltage", self.vref),
            ("linearity.budget", self.budget),
            ("resistors.segment_width", self.segment_width),
            ("resistors.segment_max", self.segment_max),
        ];
        read.require_positive(&positive)?;
        if self.pnp_ratio < 2 {
            return Err(read.error("ptat.pnp_ratio", "a ratio below 2 makes no delta-VBE"));
        }
        let ordered = [
            ("supply.max", self.vdd_min, self.vdd_max),
            ("mirror.gm_id_max", self.gm_id_min, self.gm_id_max),
        ];
        for (key, low, high) in ordered {
            if !(low > 0.0 && high > low) {
                return Err(read.error(key, "the range must be positive and its maximum above its minimum"));
            }
        }
        if self.temp_max <= self.temp_min {
            return Err(read.error("temperature.max", "must lie above temperature.min"));
        }
        if !SEGMENT_WIDTHS.iter().any(|width| (width - self.segment_width).abs() < 1e-9) {
            let widths: Vec<String> = SEGMENT_WIDTHS.iter().map(|width| format!("{width} um")).collect();
            return Err(read.error("resistors.segment_width", format!("the kit's fixed-width poly resistors are {}", widths.join(", "))));
        }
        if self.segment_max < self.segment_width {
            return Err(read.error("resistors.segment_max", "a segment must be at least one square long"));
        }
        if self.residual_temps.len() < 3 {
            return Err(read.error("linearity.temperatures", "a residual needs at least three temperatures"));
        }
        if self.residual_temps.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(read.error("linearity.temperatures", "list the temperatures rising, each once"));
        }
        for temp in self.residual_temps.iter().chain([&self.fit.0, &self.fit.1]) {
            if *temp < self.temp_min || *temp > self.temp_max {
                return Err(read.error("linearity.temperatures", format!("{temp} degC lies outside the temperature range")));
            }
        }
        for fit in [self.fit.0, self.fit.1] {
            if !self.residual_temps.contains(&fit) {
                return Err(read.error("linearity.fit", format!("the fit point {fit} degC is not one of linearity.temperatures")));
            }
        }
        if self.fit.1 <= self.fit.0 {
            return Err(read.error("linearity.fit", "give the lower fit temperature first"));
        }
        for corner in &self.corners {
            if corner.vdd < self.vdd_min || corner.vdd > self.vdd_max {
                return Err(read.error("corner", format!("the supply of {} lies outside the supply range", corner.name)));
            }
            if corner.temp < self.temp_min || corner.temp > self.temp_max {
                return Err(read.error("corner", format!("the temperature of {} lies outside the temperature range", corner.name)));
            }
        }
        Ok(())
    }

    /// The nominal corner: the first one.
    pub fn nominal(&self) -> &Corner {
        &self.corners[0]
    }

    /// The temperatures of the beta table: both ends of the range and the nominal corner's.
    pub fn beta_temps(&self) -> Vec<f64> {
        let mut temps = vec![self.temp_min, self.nominal().temp, self.temp_max];
        temps.dedup();
        temps
    }

    /// Every temperature a branch sweep runs at, rising.
    pub fn sweep_temps(&self) -> Vec<f64> {
        let mut temps: Vec<f64> = self.residual_temps.iter().copied().chain(self.beta_temps()).collect();
        temps.sort_by(f64::total_cmp);
        temps.dedup();
        temps
    }

    /// The kit's model library.
    pub fn library_path(&self) -> PathBuf {
        self.pdk.join(&self.library)
    }

    /// An error at a key of this spec.
    pub fn error(&self, key: &str, message: impl Into<String>) -> Error {
        Error::at_key(&self.path, &self.text, key, message)
    }
}
