// The sign-off values file: one line for each figure that a row judged

use std::path::Path;

use nil_drift_base::error::{Error, Result};

/// Columns of the sign-off values file, found by name in its header.
pub const COLUMNS: [&str; 5] = ["row", "where", "value", "unit", "netlist"];

/// One line of the values file, its fields trimmed; `line` counts from 1.
#[derive(Debug, Clone, PartialEq)]
pub struct ValueRow {
    pub row: String,
    pub place: String,
    pub value: String,
    pub unit: String,
    pub netlist: String,
    pub line: usize,
}

pub fn at_line(file: &Path, line: usize, message: impl Into<String>) -> Error {
    let mut error = Error::in_file(file, message);
    error.line = Some(line);
    error
}

/// The fields of one CSV line; a quoted field may hold commas and doubled quotes.
pub fn csv_fields(line: &str) -> std::result::Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match (quoted, c) {
            (true, '"') if chars.peek() == Some(&'"') => {
                chars.next();
                field.push('"');
            }
            (true, '"') => quoted = false,
            (false, '"') if field.is_empty() => quoted = true,
            (false, ',') => fields.push(std::mem::take(&mut field)),
            (_, c) => field.push(c),
        }
    }
    if quoted {
        return Err("a quoted field is not closed".into());
    }
    fields.push(field);
    Ok(fields)
}

/// Every line of the file below its header. An empty file, a missing column, a line with
/// another number of fields than the header, or an open quote fails with its line.
pub fn rows(file: &Path, text: &str) -> Result<Vec<ValueRow>> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let Some((header_index, header)) = lines.next() else {
        return Err(Error::in_file(file, "the sign-off values file is empty; make signoff writes it"));
    };
    let header = csv_fields(header.trim()).map_err(|message| at_line(file, header_index + 1, message))?;
    let mut columns = [0; 5];
    for (slot, name) in COLUMNS.iter().enumerate() {
        columns[slot] = header.iter().position(|cell| cell.trim() == *name).ok_or_else(|| {
            at_line(file, header_index + 1, format!("the header has no column '{name}' (needs {})", COLUMNS.join(",")))
        })?;
    }
    let mut out = Vec::new();
    for (index, raw) in lines {
        let line = index + 1;
        let fields = csv_fields(raw.trim()).map_err(|message| at_line(file, line, message))?;
        if fields.len() != header.len() {
            return Err(at_line(
                file,
                line,
                format!("the line has {} fields where the header has {}: '{}'", fields.len(), header.len(), raw.trim()),
            ));
        }
        let [row, place, value, unit, netlist] = columns.map(|column| fields[column].trim().to_string());
        out.push(ValueRow { row, place, value, unit, netlist, line });
    }
    Ok(out)
}
