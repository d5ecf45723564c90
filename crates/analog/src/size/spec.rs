// Op-amp spec

use std::path::{Path, PathBuf};

use nil_drift_base::error::Result;
use crate::spec_file::Reader;

/// A corner the sizer predicts at and the ngspice check simulates.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub cm: f64,
}

#[derive(Debug, Clone)]
pub struct OpampSpec {
    pub path: PathBuf,
    pub cell: String,
    pub tables: PathBuf,
    pub vdd_min: f64,
    pub vdd_max: f64,
    pub cm_min: f64,
    pub cm_max: f64,
    pub out_min: f64,
    pub out_max: f64,
    pub load: f64,
    pub beta_min: f64,
    pub beta_max: f64,
    pub phase_margin: f64,
    pub gain_min_db: f64,
    pub tail: f64,
    pub second_stage: f64,
    pub reference_p: f64,
    pub reference_n: f64,
    pub matched_area_min: f64,
    pub gate_area_max: f64,
    pub processes: Vec<String>,
    pub temperatures: Vec<f64>,
    pub corners: Vec<Corner>,
}

/// The units a key may be written in, with their scale to SI.
#[derive(Debug, Clone, Copy)]
pub enum Kind {
    Voltage,
    Current,
    Capacitance,
    Angle,
    Gain,
    Temperature,
    Area,
}

impl Kind {
    fn units(self) -> &'static [(&'static str, f64)] {
        match self {
            Kind::Voltage => &[("V", 1.0), ("mV", 1e-3)],
            Kind::Current => &[("A", 1.0), ("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9)],
            Kind::Capacitance => &[("F", 1.0), ("nF", 1e-9), ("pF", 1e-12), ("fF", 1e-15)],
            Kind::Angle => &[("deg", 1.0)],
            Kind::Gain => &[("dB", 1.0)],
            Kind::Temperature => &[("degC", 1.0)],
            Kind::Area => &[("um2", 1.0)],
        }
    }
}

/// Read "0.25 uA" as 0.25e-6; a bare number or a unit of another kind is an error.
pub fn quantity(text: &str, kind: Kind) -> std::result::Result<f64, String> {
    crate::spec_file::quantity(text, kind.units())
}

/// Every key an op-amp spec may hold, and every key of a [[corner]].
const KEYS: [&str; 24] = [
    "cell",
    "topology",
    "tables",
    "supply.min",
    "supply.max",
    "input.pair",
    "input.cm_min",
    "input.cm_max",
    "output.min",
    "output.max",
    "output.load",
    "loop.beta_min",
    "loop.beta_max",
    "loop.phase_margin",
    "loop.gain_min",
    "bias.tail",
    "bias.second_stage",
    "bias.reference_p",
    "bias.reference_n",
    "sizing.processes",
    "sizing.temperatures",
    "sizing.matched_area_min",
    "sizing.gate_area_max",
    "corner",
];
const CORNER_KEYS: [&str; 5] = ["name", "process", "supply", "temperature", "input_cm"];

impl Reader<'_> {



    fn number(&self, key: &str) -> Result<f64> {
        match self.value(key)? {
            toml::Value::Float(value) => Ok(value),
            toml::Value::Integer(value) => Ok(value as f64),
            other => Err(self.error(key, format!("expected a number, found {other}"))),
        }
    }

    fn quantity(&self, key: &str, kind: Kind) -> Result<f64> {
        let value = self.value(key)?;
        let text = match &value {
            toml::Value::String(text) => text.clone(),
            toml::Value::Float(_) | toml::Value::Integer(_) => {
                let allowed: Vec<&str> = kind.units().iter().map(|(name, _)| *name).collect();
                return Err(self.error(key, format!("{value} has no unit; write it as text in {}, e.g. \"{value} {}\"", allowed.join(", "), allowed[0])));
            }
            other => return Err(self.error(key, format!("expected a value with a unit, found {other}"))),
        };
        quantity(&text, kind).map_err(|message| self.error(key, message))
    }

    fn strings(&self, key: &str) -> Result<Vec<String>> {
        match self.value(key)? {
            toml::Value::Array(items) => items
                .iter()
                .map(|item| item.as_str().map(str::to_string).ok_or_else(|| self.error(key, "expected a list of text")))
                .collect(),
            other => Err(self.error(key, format!("expected a list, found {other}"))),
        }
    }

}

impl OpampSpec {
    pub fn parse(path: &Path, text: &str) -> Result<OpampSpec> {
        let root: toml::Table = text.parse().map_err(|err: toml::de::Error| nil_drift_base::tech::toml_error(path, text, &err))?;
        let read = Reader { path, text, root, prefix: "" };
        read.check_known(&KEYS)?;

        let topology = read.string("topology")?;
        if topology != "miller" {
            return Err(read.error("topology", format!("topology '{topology}' is not sized yet; use miller")));
        }
        let pair = read.string("input.pair")?;
        if pair != "pmos" {
            return Err(read.error("input.pair", "the Miller sizer takes a pmos input pair"));
        }

        let spec = OpampSpec {
            path: path.to_path_buf(),
            cell: read.string("cell")?,
            tables: PathBuf::from(read.string("tables")?),
            vdd_min: read.quantity("supply.min", Kind::Voltage)?,
            vdd_max: read.quantity("supply.max", Kind::Voltage)?,
            cm_min: read.quantity("input.cm_min", Kind::Voltage)?,
            cm_max: read.quantity("input.cm_max", Kind::Voltage)?,
            out_min: read.quantity("output.min", Kind::Voltage)?,
            out_max: read.quantity("output.max", Kind::Voltage)?,
            load: read.quantity("output.load", Kind::Capacitance)?,
            beta_min: read.number("loop.beta_min")?,
            beta_max: read.number("loop.beta_max")?,
            phase_margin: read.quantity("loop.phase_margin", Kind::Angle)?,
            gain_min_db: read.quantity("loop.gain_min", Kind::Gain)?,
            tail: read.quantity("bias.tail", Kind::Current)?,
            second_stage: read.quantity("bias.second_stage", Kind::Current)?,
            reference_p: read.quantity("bias.reference_p", Kind::Current)?,
            reference_n: read.quantity("bias.reference_n", Kind::Current)?,
            matched_area_min: read.quantity("sizing.matched_area_min", Kind::Area)?,
            gate_area_max: read.quantity("sizing.gate_area_max", Kind::Area)?,
            processes: read.strings("sizing.processes")?,
            temperatures: {
                let texts = read.strings("sizing.temperatures")?;
                texts
                    .iter()
                    .map(|text| quantity(text, Kind::Temperature).map_err(|message| read.error("sizing.temperatures", message)))
                    .collect::<Result<_>>()?
            },
            corners: Vec::new(),
        };
        let mut spec = spec;

        // Corners of the prediction and the ngspice check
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
                vdd: inner.quantity("supply", Kind::Voltage)?,
                temp: inner.quantity("temperature", Kind::Temperature)?,
                cm: inner.quantity("input_cm", Kind::Voltage)?,
            };
            spec.corners.push(corner);
        }
        spec.validate(&read)?;
        Ok(spec)
    }

    fn validate(&self, read: &Reader) -> Result<()> {
        let positive = [
            ("output.load", self.load),
            ("bias.tail", self.tail),
            ("bias.second_stage", self.second_stage),
            ("bias.reference_p", self.reference_p),
            ("bias.reference_n", self.reference_n),
            ("sizing.matched_area_min", self.matched_area_min),
            ("sizing.gate_area_max", self.gate_area_max),
        ];
        read.require_positive(&positive)?;
        let ordered = [
            ("supply.max", self.vdd_min, self.vdd_max),
            ("input.cm_max", self.cm_min, self.cm_max),
            ("output.max", self.out_min, self.out_max),
            ("loop.beta_max", self.beta_min, self.beta_max),
        ];
        for (key, low, high) in ordered {
            if !(low > 0.0 && high >= low) {
                return Err(read.error(key, "the range must be positive and its maximum at least its minimum"));
            }
        }
        if self.beta_max > 1.0 {
            return Err(read.error("loop.beta_max", "a feedback factor above 1 is not a passive loop"));
        }
        if self.out_max >= self.vdd_min {
            return Err(read.error("output.max", "the output range must lie below the lowest supply"));
        }
        if !(self.phase_margin > 0.0 && self.phase_margin < 90.0) {
            return Err(read.error("loop.phase_margin", "the target must lie between 0 and 90 deg"));
        }
        if self.processes.is_empty() || self.temperatures.is_empty() {
            return Err(read.error("sizing", "name at least one process and one temperature"));
        }
        Ok(())
    }
}
