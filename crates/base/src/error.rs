// Errors

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub struct Error {
    pub file: Option<PathBuf>,
    pub line: Option<usize>,
    pub key: Option<String>,
    pub message: String,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn new(message: impl Into<String>) -> Self {
        Error { file: None, line: None, key: None, message: message.into() }
    }

    pub fn usage(text: &str) -> Self {
        Error::new(text)
    }

    pub fn in_file(file: &Path, message: impl Into<String>) -> Self {
        Error { file: Some(file.to_path_buf()), ..Error::new(message) }
    }

    pub fn at_key(file: &Path, text: &str, key: &str, message: impl Into<String>) -> Self {
        Error {
            file: Some(file.to_path_buf()),
            line: key_line(text, key),
            key: Some(key.to_string()),
            message: message.into(),
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if let Some(file) = &self.file {
            write!(f, "{}", file.display())?;
            if let Some(line) = self.line {
                write!(f, ":{line}")?;
            }
            write!(f, ": ")?;
        }
        if let Some(key) = &self.key {
            write!(f, "key '{key}': ")?;
        }
        write!(f, "{}", self.message)
    }
}

impl std::error::Error for Error {}

/// Line (from 1) where a dotted TOML key is assigned or its table opens.
pub fn key_line(text: &str, key: &str) -> Option<usize> {
    let mut table = String::new();
    let mut found_table = None;
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.starts_with('[') {
            table = line.trim_matches(|c| c == '[' || c == ']').trim().to_string();
            if table == key {
                found_table = Some(number + 1);
            }
            continue;
        }
        let Some((name, _)) = line.split_once('=') else { continue };
        let name = name.trim().trim_matches('"');
        let full = if table.is_empty() { name.to_string() } else { format!("{table}.{name}") };
        if full == key || name == key && table.is_empty() {
            return Some(number + 1);
        }
        if key.starts_with(&format!("{full}.")) {
            return Some(number + 1);
        }
    }
    found_table
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn key_line_finds_tables_and_keys() {
        println!("key_line: a top-level key, a key in a table and a table itself");
        let text = "kit = \"sky130\"\n\n[groups]\nQ1 = { units = 1 }\n[pattern]\nmap = []\n";
        assert_eq!(key_line(text, "kit"), Some(1));
        assert_eq!(key_line(text, "groups.Q1"), Some(4));
        assert_eq!(key_line(text, "groups.Q1.units"), Some(4));
        assert_eq!(key_line(text, "pattern"), Some(5));
        assert_eq!(key_line(text, "nothing"), None);
    }
}
