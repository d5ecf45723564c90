// Sweep file

use std::path::{Path, PathBuf};

use serde::Deserialize;

use nil_drift_base::error::{Error, Result};
use nil_drift_base::tech::toml_error;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SweepFile {
    pdk: String,
    library: String,
    corners: Vec<String>,
    temperatures_c: Vec<f64>,
    width_um: f64,
    lengths_um: Vec<f64>,
    vds_v: Vec<f64>,
    vsb_v: f64,
    vgs_v: RangeFile,
    device: Vec<DeviceFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RangeFile {
    start: f64,
    stop: f64,
    step: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceFile {
    name: String,
    polarity: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
}

impl Device {
    /// Name of the transistor inside the kit's subcircuit, as ngspice flattens it.
    pub fn inner(&self, instance: &str) -> String {
        format!("m.{}.m{}", instance.to_lowercase(), self.name.to_lowercase())
    }
}

#[derive(Debug, Clone)]
pub struct Sweep {
    pub path: PathBuf,
    /// The PDK folder with environment variables expanded.
    pub pdk: PathBuf,
    pub library: PathBuf,
    pub corners: Vec<String>,
    pub temperatures: Vec<f64>,
    pub width_um: f64,
    pub lengths_um: Vec<f64>,
    pub vds: Vec<f64>,
    pub vsb: f64,
    pub vgs_start: f64,
    pub vgs_stop: f64,
    pub vgs_step: f64,
    pub devices: Vec<Device>,
}

impl Sweep {
    pub fn load(path: &Path) -> Result<Sweep> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::in_file(path, format!("cannot read the sweep file: {err}")))?;
        Sweep::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Sweep> {
        let file: SweepFile = toml::from_str(text).map_err(|err| toml_error(path, text, &err))?;
        let at = |key: &str, message: String| Error::at_key(path, text, key, message);

        let pdk = PathBuf::from(expand(&file.pdk).map_err(|message| at("pdk", message))?);
        if !pdk.is_dir() {
            return Err(at("pdk", format!("the PDK folder {} does not exist", pdk.display())));
        }
        let library = pdk.join(&file.library);
        if !library.is_file() {
            return Err(at("library", format!("the model library {} does not exist", library.display())));
        }

        if file.corners.is_empty() {
            return Err(at("corners", "name at least one corner".into()));
        }
        for corner in &file.corners {
            if corner.is_empty() || !corner.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(at("corners", format!("'{corner}' is not a usable corner name")));
            }
        }
        if has_repeats(&file.corners) {
            return Err(at("corners", "a corner is named twice".into()));
        }
        let positive = |values: &[f64]| values.iter().all(|value| value.is_finite() && *value > 0.0);
        if file.temperatures_c.is_empty() || file.temperatures_c.iter().any(|value| !value.is_finite()) {
            return Err(at("temperatures_c", "give at least one finite temperature".into()));
        }
        if !(file.width_um.is_finite() && file.width_um > 0.0) {
            return Err(at("width_um", "the finger width must be positive".into()));
        }
        if file.lengths_um.is_empty() || !positive(&file.lengths_um) {
            return Err(at("lengths_um", "give at least one positive length".into()));
        }
        if file.vds_v.is_empty() || !positive(&file.vds_v) || !rising(&file.vds_v) {
            return Err(at("vds_v", "give positive VDS values in rising order".into()));
        }
        if !(file.vsb_v.is_finite() && file.vsb_v >= 0.0) {
            return Err(at("vsb_v", "VSB must be zero or positive".into()));
        }
        let range = &file.vgs_v;
        if !(range.step > 0.0 && range.start >= 0.0 && range.stop > range.start) {
            return Err(at("vgs_v", "the VGS sweep needs 0 <= start < stop and a positive step".into()));
        }
        let steps = (range.stop - range.start) / range.step;
        if (steps - steps.round()).abs() > 1e-6 {
            return Err(at("vgs_v.step", "the step must divide stop - start into whole steps".into()));
        }

        if file.device.is_empty() {
            return Err(at("device", "name at least one device".into()));
        }
        let mut devices = Vec::new();
        for device in &file.device {
            let polarity = match device.polarity.as_str() {
                "n" => Polarity::N,
                "p" => Polarity::P,
                other => return Err(at("device", format!("polarity '{other}' of {} is neither n nor p", device.name))),
            };
            if device.name.is_empty() || device.name.contains(char::is_whitespace) {
                return Err(at("device", format!("'{}' is not a usable device name", device.name)));
            }
            devices.push(Device { name: device.name.clone(), polarity });
        }

        Ok(Sweep {
            path: path.to_path_buf(),
            pdk,
            library,
            corners: file.corners,
            temperatures: file.temperatures_c,
            width_um: file.width_um,
            lengths_um: file.lengths_um,
            vds: file.vds_v,
            vsb: file.vsb_v,
            vgs_start: range.start,
            vgs_stop: range.stop,
            vgs_step: range.step,
            devices,
        })
    }

    /// Number of VGS points of one sweep.
    pub fn vgs_points(&self) -> usize {
        ((self.vgs_stop - self.vgs_start) / self.vgs_step).round() as usize + 1
    }
}

fn rising(values: &[f64]) -> bool {
    values.windows(2).all(|pair| pair[0] < pair[1])
}

fn has_repeats(values: &[String]) -> bool {
    values.iter().enumerate().any(|(index, value)| values[..index].contains(value))
}

/// Expand $NAME and ${NAME} from the environment; an unset variable is an error.
pub fn expand(text: &str) -> std::result::Result<String, String> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let (name, tail) = if let Some(inner) = after.strip_prefix('{') {
            let end = inner.find('}').ok_or_else(|| format!("unclosed ${{ in '{text}'"))?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = after.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        if name.is_empty() {
            return Err(format!("a lone $ in '{text}'"));
        }
        let value = std::env::var(name).map_err(|_| format!("the environment variable {name} is not set"))?;
        out.push_str(&value);
        rest = tail;
    }
    out.push_str(rest);
    Ok(out)
}
