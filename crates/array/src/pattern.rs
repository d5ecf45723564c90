// Placement map

use super::spec::{Spec, DUMMY};

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Slot {
    Unit(String),
    Dummy,
}

/// Units on a grid, column and row from the lower left, dummy rings included.
#[derive(Debug, Clone)]
pub struct Placement {
    pub columns: usize,
    pub rows: usize,
    slots: Vec<Slot>,
}

impl Placement {
    pub fn from_spec(spec: &Spec) -> Placement {
        let rings = spec.dummy_rings;
        let core_rows = spec.rows.len();
        let core_columns = spec.rows[0].len();
        let columns = core_columns + 2 * rings;
        let rows = core_rows + 2 * rings;
        let mut placement = Placement { columns, rows, slots: vec![Slot::Dummy; columns * rows] };

        // Turn the written map upside down, because its first row is the top one
        for (written_row, names) in spec.rows.iter().enumerate() {
            let row = rings + core_rows - 1 - written_row;
            for (index, name) in names.iter().enumerate() {
                let slot = if name == DUMMY { Slot::Dummy } else { Slot::Unit(name.clone()) };
                placement.set(rings + index, row, slot);
            }
        }
        placement
    }

    pub fn get(&self, column: usize, row: usize) -> &Slot {
        &self.slots[row * self.columns + column]
    }

    pub fn set(&mut self, column: usize, row: usize, slot: Slot) {
        self.slots[row * self.columns + column] = slot;
    }

    pub fn positions(&self) -> impl Iterator<Item = (usize, usize, &Slot)> {
        (0..self.rows).flat_map(move |row| (0..self.columns).map(move |column| (column, row, self.get(column, row))))
    }

    pub fn units_of(&self, group: &str) -> Vec<(usize, usize)> {
        self.positions()
            .filter(|(_, _, slot)| matches!(slot, Slot::Unit(name) if name == group))
            .map(|(column, row, _)| (column, row))
            .collect()
    }

    #[cfg(test)]
    pub fn dummies(&self) -> usize {
        self.positions().filter(|(_, _, slot)| **slot == Slot::Dummy).count()
    }

    /// Centroid of a group in unit pitches from the lower-left unit.
    #[cfg(test)]
    pub fn centroid(&self, group: &str) -> Option<(f64, f64)> {
        let units = self.units_of(group);
        if units.is_empty() {
            return None;
        }
        let count = units.len() as f64;
        let x = units.iter().map(|(column, _)| *column as f64).sum::<f64>() / count;
        let y = units.iter().map(|(_, row)| *row as f64).sum::<f64>() / count;
        Some((x, y))
    }

    /// The map as text, top row first, dummies as D.
    pub fn to_text(&self) -> String {
        let mut text = String::new();
        for row in (0..self.rows).rev() {
            let names: Vec<&str> = (0..self.columns)
                .map(|column| match self.get(column, row) {
                    Slot::Unit(name) => name.as_str(),
                    Slot::Dummy => "D",
                })
                .collect();
            text.push_str(&names.join(" "));
            text.push('\n');
        }
        text
    }
}
