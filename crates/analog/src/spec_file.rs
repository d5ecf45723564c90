// Spec file reader

use nil_drift_base::error::{Error, Result};
use std::path::Path;

/// Read "0.5 uA" as 0.5e-6 with `units`; a bare number or another unit is an error.
pub fn quantity(text: &str, units: &[(&str, f64)]) -> std::result::Result<f64, String> {
    let text = text.trim();
    let split = text.find(|c: char| !(c.is_ascii_digit() || matches!(c, '.' | '-' | '+' | 'e' | 'E'))).unwrap_or(text.len());
    let (number, unit) = (text[..split].trim(), text[split..].trim());
    let allowed: Vec<&str> = units.iter().map(|(name, _)| *name).collect();
    if unit.is_empty() {
        return Err(format!("'{text}' has no unit; write it in {}", allowed.join(", ")));
    }
    let scale = units
        .iter()
        .find(|(name, _)| *name == unit)
        .map(|(_, scale)| *scale)
        .ok_or_else(|| format!("'{unit}' is not a unit for this key; write it in {}", allowed.join(", ")))?;
    let value: f64 = number.parse().map_err(|_| format!("'{number}' is not a number"))?;
    if !value.is_finite() {
        return Err(format!("'{number}' is not finite"));
    }
    Ok(value * scale)
}

/// A spec file's TOML, with the text it came from, so that a message can name the key's line.
pub struct Reader<'a> {
    pub path: &'a Path,
    pub text: &'a str,
    pub root: toml::Table,
    /// Names a key of an inner table takes in messages, such as "corner".
    pub prefix: &'a str,
}

impl Reader<'_> {
    pub fn error(&self, key: &str, message: impl Into<String>) -> Error {
        let full = if self.prefix.is_empty() { key.to_string() } else { format!("{}.{key}", self.prefix) };
        Error::at_key(self.path, self.text, &full, message)
    }

    pub fn value(&self, key: &str) -> Result<toml::Value> {
        let mut node = toml::Value::Table(self.root.clone());
        for part in key.split('.') {
            node = node
                .as_table()
                .and_then(|table| table.get(part))
                .cloned()
                .ok_or_else(|| self.error(key, "this key is missing"))?;
        }
        Ok(node)
    }

    pub fn string(&self, key: &str) -> Result<String> {
        match self.value(key)? {
            toml::Value::String(text) => Ok(text),
            other => Err(self.error(key, format!("expected text, found {other}"))),
        }
    }

    /// Refuse the first of `values` that is zero or negative, by its key.
    pub fn require_positive(&self, values: &[(&str, f64)]) -> Result<()> {
        match values.iter().find(|(_, value)| *value <= 0.0) {
            Some((key, _)) => Err(self.error(key, "must be positive")),
            None => Ok(()),
        }
    }

    /// Refuse any key outside `known` before a value is read, so that a misspelt key is named as
    /// unknown rather than reported as the key it was meant to be.
    pub fn check_known(&self, known: &[&str]) -> Result<()> {
        fn walk(prefix: &str, table: &toml::Table, known: &[&str], out: &mut Vec<String>) {
            for (name, value) in table {
                let key = if prefix.is_empty() { name.clone() } else { format!("{prefix}.{name}") };
                match value {
                    toml::Value::Table(inner) if !known.contains(&key.as_str()) => walk(&key, inner, known, out),
                    _ => out.push(key),
                }
            }
        }
        let mut keys = Vec::new();
        walk("", &self.root, known, &mut keys);
        match keys.iter().find(|key| !known.contains(&key.as_str())) {
            Some(key) => Err(self.error(key, "this key is not known")),
            None => Ok(()),
        }
    }
}
