// Layer and rule table

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{Error, Result};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct TechFile {
    kit: String,
    grid_nm: i64,
    layers: BTreeMap<String, [i16; 2]>,
    rules: BTreeMap<String, f64>,
    devices: BTreeMap<String, DeviceFile>,
    #[serde(default)]
    values: BTreeMap<String, f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceFile {
    kind: String,
    emitter_um: Option<f64>,
    pins: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub kind: String,
    pub emitter_nm: i64,
    pub pins: Vec<String>,
}

#[derive(Debug)]
pub struct Tech {
    pub path: PathBuf,
    pub grid_nm: i64,
    layers: BTreeMap<String, (i16, i16)>,
    rules: BTreeMap<String, i64>,
    devices: BTreeMap<String, Device>,
    values: BTreeMap<String, f64>,
}

/// Folder that holds one table for each kit.
pub const TECH_DIR: &str = "tech";

impl Tech {
    /// Load the table of a kit from tech/KIT.toml below `root`.
    pub fn for_kit(root: &Path, kit: &str) -> Result<Tech> {
        let path = root.join(TECH_DIR).join(format!("{kit}.toml"));
        if !path.is_file() {
            return Err(Error::new(format!(
                "kit '{kit}' is not known: there is no layer and rule table {}",
                path.display()
            )));
        }
        Tech::load(&path)
    }

    pub fn load(path: &Path) -> Result<Tech> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::in_file(path, format!("cannot read: {err}")))?;
        let file: TechFile = toml::from_str(&text).map_err(|err| toml_error(path, &text, &err))?;
        let named = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or_default();
        if file.kit != named {
            return Err(Error::at_key(path, &text, "kit", format!("the table is for kit {}, but its file is named {named}", file.kit)));
        }
        if file.grid_nm <= 0 {
            return Err(Error::at_key(path, &text, "grid_nm", "must be a positive number of nm"));
        }

        let mut rules = BTreeMap::new();
        for (name, value) in &file.rules {
            let key = format!("rules.{name}");
            let nm = to_grid(*value, file.grid_nm)
                .ok_or_else(|| Error::at_key(path, &text, &key, format!("{value} um is not on the {} nm grid", file.grid_nm)))?;
            if nm <= 0 {
                return Err(Error::at_key(path, &text, &key, "a rule must be positive"));
            }
            rules.insert(name.clone(), nm);
        }

        let mut devices = BTreeMap::new();
        for (name, device) in &file.devices {
            let key = format!("devices.{name}.emitter_um");
            let emitter_nm = match (device.kind.as_str(), device.emitter_um) {
                ("pnp", Some(um)) => to_grid(um, file.grid_nm).ok_or_else(|| Error::at_key(path, &text, &key, "not on the grid"))?,
                ("pnp", None) => return Err(Error::at_key(path, &text, &format!("devices.{name}"), "a pnp needs emitter_um")),
                (_, Some(_)) => return Err(Error::at_key(path, &text, &key, "only a pnp has an emitter")),
                (_, None) => 0,
            };
            devices.insert(
                name.clone(),
                Device { name: name.clone(), kind: device.kind.clone(), emitter_nm, pins: device.pins.clone() },
            );
        }

        Ok(Tech {
            path: path.to_path_buf(),
            grid_nm: file.grid_nm,
            layers: file.layers.into_iter().map(|(name, [layer, datatype])| (name, (layer, datatype))).collect(),
            rules,
            devices,
            values: file.values,
        })
    }

    /// A rule value in nm.
    pub fn rule(&self, name: &str) -> Result<i64> {
        self.rules.get(name).copied().ok_or_else(|| {
            Error::in_file(&self.path, format!("the rule '{name}' that the compiler needs is missing from [rules]"))
        })
    }

    /// A figure of a kit device, such as a sheet resistance.
    pub fn value(&self, name: &str) -> Result<f64> {
        self.values.get(name).copied().ok_or_else(|| {
            Error::in_file(&self.path, format!("the value '{name}' that the sizer needs is missing from [values]"))
        })
    }

    pub fn layer(&self, name: &str) -> Result<(i16, i16)> {
        self.layers.get(name).copied().ok_or_else(|| {
            Error::in_file(&self.path, format!("the layer '{name}' that the compiler draws is missing from [layers]"))
        })
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.get(name)
    }

    pub fn device_names(&self) -> Vec<&str> {
        self.devices.keys().map(String::as_str).collect()
    }

    /// Round a length up to the grid.
    pub fn snap_up(&self, nm: i64) -> i64 {
        (nm + self.grid_nm - 1).div_euclid(self.grid_nm) * self.grid_nm
    }
}

fn to_grid(um: f64, grid_nm: i64) -> Option<i64> {
    let nm = um * 1000.0;
    let rounded = nm.round();
    if !nm.is_finite() || (nm - rounded).abs() > 1e-6 || rounded as i64 % grid_nm != 0 {
        return None;
    }
    Some(rounded as i64)
}

/// A TOML parse error with the file, line and key where it lies.
pub fn toml_error(path: &Path, text: &str, err: &toml::de::Error) -> Error {
    let line = err.span().map(|span| text[..span.start.min(text.len())].lines().count().max(1));
    let message = err.message().to_string();
    let key = message
        .split('`')
        .nth(1)
        .filter(|_| message.contains("field") || message.contains("key"))
        .map(str::to_string);
    Error { file: Some(path.to_path_buf()), line, key, message }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::root;

    #[test]
    fn table_loads_with_rules_in_nm() {
        println!("tech: sky130 table loads, rules come out in nm");
        let tech = Tech::for_kit(&root(), "sky130").unwrap();
        assert_eq!(tech.rule("nwell.2a").unwrap(), 1270);
        assert_eq!(tech.rule("licon.1").unwrap(), 170);
        assert_eq!(tech.layer("pnp_marker").unwrap(), (82, 44));
        assert_eq!(tech.device("sky130_fd_pr__pnp_05v5_W3p40L3p40").unwrap().emitter_nm, 3400);
    }

    #[test]
    fn unknown_kit_is_refused() {
        println!("tech: the made-up kit nokit is refused with its name");
        let err = Tech::for_kit(&root(), "nokit").unwrap_err();
        assert!(err.to_string().contains("nokit"), "{err}");
    }

    #[test]
    fn off_grid_rule_is_refused() {
        println!("tech: a rule off the 5 nm grid is refused with its key");
        let dir = std::env::temp_dir().join(format!("nil_drift_tech_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("bad.toml");
        std::fs::write(
            &path,
            "kit = \"bad\"\ngrid_nm = 5\n[layers]\n[rules]\n\"li.1\" = 0.172\n[devices]\n",
        )
        .unwrap();
        let err = Tech::load(&path).unwrap_err();
        assert_eq!(err.key.as_deref(), Some("rules.li.1"));
        assert_eq!(err.line, Some(5));
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
