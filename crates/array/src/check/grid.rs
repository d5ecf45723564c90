// Unit grid and centroids

use std::collections::BTreeMap;

/// Positions along one axis, in doubled nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Axis {
    pub origin: i64,
    /// None when every unit stands at one coordinate.
    pub pitch: Option<i64>,
    pub count: usize,
}

/// A unit further than this share of the pitch from its grid position stands off the grid.
pub const OFF_GRID_SHARE: i64 = 4;

impl Axis {
    /// Infer the pitch and origin from the units' coordinates: the pitch is the most frequent step
    /// between neighbouring coordinates (the least of equally frequent ones), and the origin the least
    /// coordinate of the most frequent remainder (the least such coordinate on a tie).
    pub fn infer(values: &[i64]) -> Option<Axis> {
        let mut distinct: Vec<i64> = values.to_vec();
        distinct.sort_unstable();
        distinct.dedup();
        let first = *distinct.first()?;
        if distinct.len() == 1 {
            return Some(Axis { origin: first, pitch: None, count: 1 });
        }

        // Pitch
        let mut steps: BTreeMap<i64, usize> = BTreeMap::new();
        for pair in distinct.windows(2) {
            *steps.entry(pair[1] - pair[0]).or_default() += 1;
        }
        let most = *steps.values().max()?;
        let pitch = *steps.iter().find(|(_, count)| **count == most)?.0;

        // Origin
        let mut remainders: BTreeMap<i64, (usize, i64)> = BTreeMap::new();
        for &value in values {
            let entry = remainders.entry(value.rem_euclid(pitch)).or_insert((0, value));
            entry.0 += 1;
            entry.1 = entry.1.min(value);
        }
        let origin = remainders
            .values()
            .copied()
            .max_by(|a, b| a.0.cmp(&b.0).then(b.1.cmp(&a.1)))
            .map(|(_, least)| least)?;

        let mut axis = Axis { origin, pitch: Some(pitch), count: 1 };
        let last = values.iter().map(|&value| axis.index(value).0).max().unwrap_or(0);
        axis.count = usize::try_from(last).unwrap_or(0) + 1;
        Some(axis)
    }

    /// The grid index nearest a coordinate, and how far the coordinate lies from it.
    pub fn index(&self, value: i64) -> (i64, i64) {
        match self.pitch {
            None => (0, value - self.origin),
            Some(pitch) => {
                let offset = value - self.origin;
                let index = (2 * offset + pitch).div_euclid(2 * pitch);
                (index, offset - index * pitch)
            }
        }
    }

    /// True when a coordinate lies too far from its grid position.
    pub fn off_grid(&self, value: i64, pitch_hint: i64) -> bool {
        let (_, offset) = self.index(value);
        let pitch = self.pitch.unwrap_or(pitch_hint);
        OFF_GRID_SHARE * offset.abs() > pitch
    }

    pub fn at(&self, index: usize) -> i64 {
        self.origin + index as i64 * self.pitch.unwrap_or(0)
    }
}

/// Sums of doubled coordinates and the count of a group's units.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Sums {
    pub x2: i64,
    pub y2: i64,
    pub count: i64,
}

impl Sums {
    pub fn of(points2: &[(i64, i64)]) -> Sums {
        Sums {
            x2: points2.iter().map(|p| p.0).sum(),
            y2: points2.iter().map(|p| p.1).sum(),
            count: points2.len() as i64,
        }
    }

    /// The centroid in nm.
    pub fn centroid(&self) -> Option<(f64, f64)> {
        (self.count > 0).then(|| (self.x2 as f64 / (2.0 * self.count as f64), self.y2 as f64 / (2.0 * self.count as f64)))
    }
}

/// Distance in nm between two centroids, and whether it stays within the tolerance, in exact arithmetic.
pub fn apart(a: Sums, b: Sums, tolerance_nm: i64) -> Option<(f64, bool)> {
    if a.count == 0 || b.count == 0 {
        return None;
    }
    let dx = i128::from(a.x2) * i128::from(b.count) - i128::from(b.x2) * i128::from(a.count);
    let dy = i128::from(a.y2) * i128::from(b.count) - i128::from(b.y2) * i128::from(a.count);
    let scale = 2 * i128::from(a.count) * i128::from(b.count);
    let within = dx * dx + dy * dy <= (i128::from(tolerance_nm) * scale).pow(2);
    let distance = ((dx as f64).powi(2) + (dy as f64).powi(2)).sqrt() / scale as f64;
    Some((distance, within))
}

/// The index of the farthest of several distances; the first of equal ones. None stands for a
/// group without units and counts as farthest.
pub fn farthest(distances: &[Option<f64>]) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, distance) in distances.iter().enumerate() {
        let value = distance.unwrap_or(f64::INFINITY);
        if best.is_none_or(|(_, top)| value > top) {
            best = Some((index, value));
        }
    }
    best.map(|(index, _)| index)
}
