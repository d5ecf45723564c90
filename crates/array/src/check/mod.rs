// Structural check of a compiled array

mod devices;
mod geometry;
mod grid;
mod nets;
mod read;
mod ring;
mod roles;

#[cfg(test)]
mod tests;

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use self::devices::{point2, Kind, Unit};
use self::geometry::{span, um};
use self::grid::{Axis, Sums};
use self::nets::Nets;
use self::roles::Role;
use super::spec::{RingKind, Spec, DUMMY};
use nil_drift_base::cli::parse_arguments;
use nil_drift_base::error::{Error, Result};
use nil_drift_base::own_check::{self, Folder};

const USAGE: &str = "usage: nil-drift check-array GDS SPEC [--report FILE] [--commit HASH]";

/// One thing the drawing gets wrong, with its layer and place in the cell's own coordinates.
#[derive(Debug, Clone)]
pub struct Finding {
    pub subject: String,
    pub layer: String,
    /// A point or a span in um.
    pub place: String,
    pub message: String,
}

impl Finding {
    pub fn new(subject: impl Into<String>, layer: impl Into<String>, place: impl Into<String>, message: impl Into<String>) -> Finding {
        Finding { subject: subject.into(), layer: layer.into(), place: place.into(), message: message.into() }
    }
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {} ({} at {} um)", self.subject, self.message, self.layer, self.place)
    }
}

#[derive(Debug, Clone)]
pub struct GroupCount {
    pub name: String,
    pub wanted: usize,
    pub found: usize,
    /// In nm.
    pub centroid: Option<(f64, f64)>,
}

#[derive(Debug, Clone)]
pub struct Pair {
    pub first: String,
    pub second: String,
    /// In nm; None when a group has no unit.
    pub distance: Option<f64>,
    pub within: bool,
}

#[derive(Debug, Clone)]
pub enum RingState {
    /// The spec asks for no ring.
    NotAsked,
    Missing { kind: RingKind, port: String },
    Found { kind: RingKind, port: String, rects: usize, bbox: String, closed: bool, labels: Vec<String> },
}

#[derive(Debug, Clone)]
pub struct Grid {
    pub columns: usize,
    pub rows: usize,
    /// Pitch in nm along x and y; None along an axis of one position.
    pub pitch: (Option<i64>, Option<i64>),
    /// Centre of the lower-left position, doubled nm.
    pub origin2: (i64, i64),
}

/// Everything the check reached, and its findings.
#[derive(Debug)]
pub struct Outcome {
    pub cell: String,
    pub kind: Kind,
    pub shapes: usize,
    pub labels: usize,
    pub skipped: usize,
    pub units: usize,
    pub grid: Option<Grid>,
    pub wanted_grid: (usize, usize),
    pub rings: usize,
    pub groups: Vec<GroupCount>,
    pub dummies: (usize, usize),
    pub strays: usize,
    /// The tolerance in nm and every pair of the listed groups, or None without a [centroid] table.
    pub centroid: Option<(i64, Vec<Pair>)>,
    pub ring: RingState,
    pub findings: Vec<Finding>,
}

impl Outcome {
    pub fn pass(&self) -> bool {
        self.findings.is_empty()
    }
}

/// What the spec asks for at one position.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Wanted {
    /// A unit of the group at this index of the spec's groups.
    Group(usize),
    Dummy,
}

/// The spec's map with its dummy rings, column and row from the lower left. The check builds it
/// from the spec's rows itself rather than take the compiler's tiler, so a tiler fault shows.
#[derive(Debug, Clone)]
pub struct Map {
    pub columns: usize,
    pub rows: usize,
    wanted: Vec<Wanted>,
}

impl Map {
    pub fn from_spec(spec: &Spec) -> Map {
        let rings = spec.dummy_rings;
        let written_rows = spec.rows.len();
        let columns = spec.rows.first().map_or(0, Vec::len) + 2 * rings;
        let rows = written_rows + 2 * rings;
        let mut wanted = vec![Wanted::Dummy; columns * rows];

        // The written map's first row is its top one
        for (written, tokens) in spec.rows.iter().enumerate() {
            let row = rings + written_rows - 1 - written;
            for (index, token) in tokens.iter().enumerate() {
                let group = spec.groups.iter().position(|group| &group.name == token);
                if let (false, Some(group)) = (token == DUMMY, group) {
                    wanted[row * columns + rings + index] = Wanted::Group(group);
                }
            }
        }
        Map { columns, rows, wanted }
    }

    pub fn at(&self, column: usize, row: usize) -> Wanted {
        self.wanted[row * self.columns + column]
    }

    pub fn positions(&self) -> impl Iterator<Item = (usize, usize, Wanted)> + '_ {
        (0..self.rows).flat_map(move |row| (0..self.columns).map(move |column| (column, row, self.at(column, row))))
    }

    pub fn dummies(&self) -> usize {
        self.wanted.iter().filter(|wanted| **wanted == Wanted::Dummy).count()
    }
}

fn kind_of(spec: &Spec) -> Kind {
    match spec.unit {
        super::spec::Unit::Pnp { .. } => Kind::Pnp,
        super::spec::Unit::Mos { .. } => Kind::Mos,
        super::spec::Unit::Resistor { .. } => Kind::Resistor,
        super::spec::Unit::Mim { .. } => Kind::Mim,
    }
}

/// Check the cell of a GDS file against its array spec; `root` holds the tech folder.
pub fn check(gds: &Path, spec_path: &Path, root: &Path) -> Result<Outcome> {
    let (spec, tech) = Spec::load(spec_path, root)?;
    let map = Map::from_spec(&spec);
    let drawn = read::read(gds, &spec.cell, &tech)?;
    let nets = Nets::build(&drawn);
    let extent = span(&drawn_extent(&drawn));
    let kind = kind_of(&spec);
    let mut findings: Vec<Finding> = nets
        .findings
        .iter()
        .map(|finding| Finding::new("labels", finding.layer, finding.place.clone(), finding.message.clone()))
        .collect();

    // Every port the check traces needs a label
    let has_dummies = map.dummies() > 0;
    let mut ports: Vec<String> = spec.groups.iter().flat_map(|group| group.terminals.nets()).map(str::to_string).collect();
    if let Some(ring) = &spec.guard {
        ports.push(ring.port.clone());
    }
    if has_dummies {
        ports.push(spec.dummy_port.clone());
    }
    ports.sort();
    ports.dedup();
    for port in &ports {
        if nets.labelled(port).is_empty() {
            findings.push(Finding::new(
                "labels",
                "li1 to met4 labels",
                extent.clone(),
                format!("no label on li1, met1, met2, met3 or met4 names the net {port}, so it cannot be traced"),
            ));
        }
    }

    // Units of the spec's kind, and any of another kind
    let all = devices::find(&drawn, &nets);
    let (units, others): (Vec<Unit>, Vec<Unit>) = all.into_iter().partition(|unit| unit.kind == kind);
    let mut other_kinds: BTreeMap<Kind, Vec<&Unit>> = BTreeMap::new();
    for unit in &others {
        other_kinds.entry(unit.kind).or_default().push(unit);
    }
    for (other, found) in &other_kinds {
        findings.push(Finding::new(
            "units",
            other.layer(),
            found[0].place(),
            format!("{} in an array of {} units", count(found.len(), &format!("{} unit", other.name())), kind.name()),
        ));
    }
    for unit in &units {
        for problem in &unit.problems {
            findings.push(Finding::new(format!("{} unit", kind.name()), kind.layer(), unit.place(), problem.clone()));
        }
    }
    if units.is_empty() {
        findings.push(Finding::new(
            "units",
            kind.layer(),
            extent.clone(),
            format!("no {} unit is drawn", kind.name()),
        ));
    }

    let roles = roles::assign(&spec, &nets, &units, &extent, &mut findings);
    let points2: Vec<(i64, i64)> = units.iter().map(Unit::centre2).collect();

    // Grid positions against the map and its dummy rings
    let grid = compare_grid(&spec, &map, kind, &units, &roles, &mut findings);

    // Group counts
    let mut groups = Vec::new();
    let mut sums = Vec::new();
    for (index, group) in spec.groups.iter().enumerate() {
        let members: Vec<(i64, i64)> =
            roles.iter().zip(&points2).filter(|(role, _)| **role == Role::Group(index)).map(|(_, p)| *p).collect();
        let total = Sums::of(&members);
        if members.len() != group.units {
            let place = members.first().map(|&(x2, y2)| point2(x2, y2)).unwrap_or_else(|| extent.clone());
            findings.push(Finding::new(
                format!("group {}", group.name),
                kind.layer(),
                place,
                format!("holds {}, the spec asks for {}", count(members.len(), "unit"), group.units),
            ));
        }
        groups.push(GroupCount { name: group.name.clone(), wanted: group.units, found: members.len(), centroid: total.centroid() });
        sums.push(total);
    }
    let wanted_dummies = map.dummies();
    let found_dummies = roles.iter().filter(|role| **role == Role::Dummy).count();
    if found_dummies != wanted_dummies {
        findings.push(Finding::new(
            "dummies",
            kind.layer(),
            extent.clone(),
            format!("{} drawn, the map and its dummy rings ask for {wanted_dummies}", count(found_dummies, "dummy unit")),
        ));
    }
    let strays = roles.iter().filter(|role| **role == Role::Stray).count();
    for (unit, _) in units.iter().zip(&roles).filter(|(_, role)| **role == Role::Stray) {
        let on: Vec<String> = unit
            .terminals
            .iter()
            .map(|net| net.map(|net| nets.describe(net)).unwrap_or_else(|| "nothing".into()))
            .collect();
        findings.push(Finding::new(
            format!("{} unit", kind.name()),
            kind.layer(),
            unit.place(),
            format!("matches no group and is no dummy: its terminals are on {}", on.join(", ")),
        ));
    }

    // Centroids of the listed groups
    let centroid = spec.centroid.as_ref().map(|table| {
        let mut pairs = Vec::new();
        for (first_index, first) in table.groups.iter().enumerate() {
            for second in &table.groups[first_index + 1..] {
                let at = |name: &str| spec.groups.iter().position(|group| group.name == name).map(|index| sums[index]);
                let (a, b) = (at(first).unwrap_or_default(), at(second).unwrap_or_default());
                let result = grid::apart(a, b, table.tolerance_nm);
                pairs.push(Pair {
                    first: first.clone(),
                    second: second.clone(),
                    distance: result.map(|r| r.0),
                    within: result.is_some_and(|r| r.1),
                });
            }
        }
        for pair in pairs.iter().filter(|pair| !pair.within) {
            let place = groups
                .iter()
                .find(|group| group.name == pair.first)
                .and_then(|group| group.centroid)
                .map(|(x, y)| format!("({}, {})", um_f(x), um_f(y)))
                .unwrap_or_else(|| extent.clone());
            let message = match pair.distance {
                Some(distance) => format!(
                    "the centroids of {} and {} lie {} um apart, the tolerance is {} um",
                    pair.first,
                    pair.second,
                    um_f(distance),
                    um(table.tolerance_nm)
                ),
                None => format!("{} or {} has no unit, so their centroids cannot coincide", pair.first, pair.second),
            };
            findings.push(Finding::new("centroid", kind.layer(), place, message));
        }
        (table.tolerance_nm, pairs)
    });

    // Guard ring
    let ring = match &spec.guard {
        None => RingState::NotAsked,
        Some(guard) => match ring::check(&drawn, &nets, &points2, guard.kind, &guard.port, &extent, &mut findings) {
            None => RingState::Missing { kind: guard.kind, port: guard.port.clone() },
            Some(found) => RingState::Found {
                kind: guard.kind,
                port: guard.port.clone(),
                rects: found.rects.len(),
                bbox: span(&found.bbox),
                closed: found.closed,
                labels: found.labels,
            },
        },
    };

    Ok(Outcome {
        cell: spec.cell.clone(),
        kind,
        shapes: drawn.shapes.values().map(Vec::len).sum(),
        labels: drawn.texts.len(),
        skipped: drawn.skipped,
        units: units.len(),
        grid,
        wanted_grid: (map.columns, map.rows),
        rings: spec.dummy_rings,
        groups,
        dummies: (found_dummies, wanted_dummies),
        strays,
        centroid,
        ring,
        findings,
    })
}

fn drawn_extent(drawn: &read::Drawn) -> crate::layout::Rect {
    geometry::bounding(drawn.shapes.values().flatten().copied())
        .unwrap_or(crate::layout::Rect::new(0, 0, 0, 0))
}

/// A count and its noun, plural unless the count is one.
pub(super) fn count(number: usize, noun: &str) -> String {
    if number == 1 { format!("1 {noun}") } else { format!("{number} {noun}s") }
}

/// A length in nm given as a float, in um to the nearest 0.1 nm.
fn um_f(nm: f64) -> String {
    let text = format!("{:.4}", nm / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".into() } else { text.to_string() }
}

/// Infer the grid from the units and compare every position with the map.
fn compare_grid(
    spec: &Spec,
    map: &Map,
    kind: Kind,
    units: &[Unit],
    roles: &[Role],
    findings: &mut Vec<Finding>,
) -> Option<Grid> {
    let xs: Vec<i64> = units.iter().map(|unit| unit.centre2().0).collect();
    let ys: Vec<i64> = units.iter().map(|unit| unit.centre2().1).collect();
    let (columns, rows) = (Axis::infer(&xs)?, Axis::infer(&ys)?);
    let grid = Grid {
        columns: columns.count,
        rows: rows.count,
        pitch: (columns.pitch.map(|p| p / 2), rows.pitch.map(|p| p / 2)),
        origin2: (columns.origin, rows.origin),
    };

    // Units off the grid
    let hint_x = rows.pitch.or(columns.pitch).unwrap_or(i64::MAX);
    let hint_y = columns.pitch.or(rows.pitch).unwrap_or(i64::MAX);
    let mut at: BTreeMap<(i64, i64), Vec<usize>> = BTreeMap::new();
    for (number, unit) in units.iter().enumerate() {
        let (x2, y2) = unit.centre2();
        if columns.off_grid(x2, hint_x) || rows.off_grid(y2, hint_y) {
            let (_, dx) = columns.index(x2);
            let (_, dy) = rows.index(y2);
            findings.push(Finding::new(
                format!("{} unit", kind.name()),
                kind.layer(),
                unit.place(),
                format!(
                    "stands off the unit grid by ({}, {}) um, more than a quarter of the pitch",
                    um_f(dx as f64 / 2.0),
                    um_f(dy as f64 / 2.0)
                ),
            ));
            continue;
        }
        at.entry((columns.index(x2).0, rows.index(y2).0)).or_default().push(number);
    }

    if (grid.columns, grid.rows) != (map.columns, map.rows) {
        findings.push(Finding::new(
            "grid",
            kind.layer(),
            format!("{} to {}", point2(columns.at(0), rows.at(0)), point2(columns.at(grid.columns - 1), rows.at(grid.rows - 1))),
            format!(
                "the units stand on {} x {} positions, the map with {} has {} x {}",
                grid.columns,
                grid.rows,
                count(spec.dummy_rings, "dummy ring"),
                map.columns,
                map.rows
            ),
        ));
    }
    let Some((shift_x, shift_y)) = align(map, &grid, &at, roles) else {
        return Some(grid);
    };

    // Every position against the map
    let name_of = |role: Role| match role {
        Role::Group(index) => format!("a unit of {}", spec.groups[index].name),
        Role::Dummy => "a dummy".to_string(),
        Role::Stray => "a unit of no group".to_string(),
    };
    for (column, row, wanted) in map.positions() {
        let (found_column, found_row) = (column as i64 - shift_x, row as i64 - shift_y);
        let place = point2(
            columns.origin + found_column * columns.pitch.unwrap_or(0),
            rows.origin + found_row * rows.pitch.unwrap_or(0),
        );
        let wanted_text = match wanted {
            Wanted::Group(index) => format!("a unit of {}", spec.groups[index].name),
            Wanted::Dummy => "a dummy".to_string(),
        };
        let subject = format!("position ({column}, {row})");
        let found = at.get(&(found_column, found_row)).map(Vec::as_slice).unwrap_or(&[]);
        match found {
            [] => findings.push(Finding::new(subject, kind.layer(), place, format!("holds no unit, the map places {wanted_text} there"))),
            [number] => {
                if !fits(wanted, roles[*number]) {
                    findings.push(Finding::new(
                        subject,
                        kind.layer(),
                        place,
                        format!("holds {}, the map places {wanted_text} there", name_of(roles[*number])),
                    ));
                }
            }
            many => findings.push(Finding::new(
                subject,
                kind.layer(),
                place,
                format!("holds {} units, the map places {wanted_text} there", many.len()),
            )),
        }
    }
    Some(grid)
}

fn fits(wanted: Wanted, role: Role) -> bool {
    match (wanted, role) {
        (Wanted::Dummy, Role::Dummy) => true,
        (Wanted::Group(a), Role::Group(b)) => a == b,
        _ => false,
    }
}

/// Where the found grid sits in the map: the same grid sits at no shift, and a smaller one (whose
/// edge positions are empty) at the shift where the most units fit, the least shift on a tie. None
/// when the found grid is larger, or has no pitch along an axis where the map has several positions.
pub fn align(map: &Map, grid: &Grid, at: &BTreeMap<(i64, i64), Vec<usize>>, roles: &[Role]) -> Option<(i64, i64)> {
    if grid.columns > map.columns || grid.rows > map.rows {
        return None;
    }
    if (grid.pitch.0.is_none() && map.columns > 1) || (grid.pitch.1.is_none() && map.rows > 1) {
        return None;
    }
    let mut best: Option<((i64, i64), usize)> = None;
    for shift_y in 0..=(map.rows - grid.rows) as i64 {
        for shift_x in 0..=(map.columns - grid.columns) as i64 {
            let score = at
                .iter()
                .filter(|(&(column, row), units)| {
                    let (column, row) = (column + shift_x, row + shift_y);
                    units.len() == 1
                        && column >= 0
                        && row >= 0
                        && (column as usize) < map.columns
                        && (row as usize) < map.rows
                        && fits(map.at(column as usize, row as usize), roles[units[0]])
                })
                .count();
            if best.is_none_or(|(_, top)| score > top) {
                best = Some(((shift_x, shift_y), score));
            }
        }
    }
    best.map(|(shift, _)| shift)
}

// Output

fn pitch_text(pitch: Option<i64>) -> String {
    pitch.map(|p| format!("{} um", um(p))).unwrap_or_else(|| "none (one position)".into())
}

fn ring_text(ring: &RingState) -> String {
    match ring {
        RingState::NotAsked => "the spec asks for none, so none is checked".into(),
        RingState::Missing { kind, port } => format!("missing; the spec asks for {} ring on {port}", ring::with_article(*kind)),
        RingState::Found { kind, port, rects, bbox, closed, labels } => format!(
            "{} tap rectangles from {bbox} um, {}, on {}; the spec asks for a closed {} ring on {port}",
            rects,
            if *closed { "closed" } else { "open" },
            if labels.is_empty() { "an unlabelled net".into() } else { labels.join(", ") },
            ring::kind_name(*kind)
        ),
    }
}

fn centroid_lines(outcome: &Outcome) -> Vec<String> {
    match &outcome.centroid {
        None => vec!["centroid: the spec has no [centroid] table, so no centroid is checked".into()],
        Some((tolerance, pairs)) => {
            let distance = |pair: &Pair| pair.distance.map(|d| format!("{} um", um_f(d))).unwrap_or_else(|| "no centroid".into());
            let mut lines: Vec<String> = pairs
                .iter()
                .map(|pair| {
                    format!(
                        "centroid: {} and {} lie {} apart, the tolerance is {} um: {}",
                        pair.first,
                        pair.second,
                        distance(pair),
                        um(*tolerance),
                        own_check::verdict(pair.within)
                    )
                })
                .collect();
            let distances: Vec<Option<f64>> = pairs.iter().map(|pair| pair.distance).collect();
            if let Some(worst) = grid::farthest(&distances).filter(|_| pairs.len() > 1) {
                let pair = &pairs[worst];
                lines.push(format!("centroid: farthest pair {} and {}, {} apart", pair.first, pair.second, distance(pair)));
            }
            lines
        }
    }
}

fn grid_line(outcome: &Outcome) -> String {
    let (columns, rows) = outcome.wanted_grid;
    match &outcome.grid {
        None => format!("grid: none found; the map with {} has {columns} x {rows} positions", count(outcome.rings, "dummy ring")),
        Some(grid) => format!(
            "grid: {} x {} positions at a pitch of {} by {}, lower-left unit at {} um; the map with {} has {columns} x {rows}",
            grid.columns,
            grid.rows,
            pitch_text(grid.pitch.0),
            pitch_text(grid.pitch.1),
            point2(grid.origin2.0, grid.origin2.1),
            count(outcome.rings, "dummy ring")
        ),
    }
}

fn centroid_cell(centroid: Option<(f64, f64)>) -> String {
    centroid.map(|(x, y)| format!("({}, {})", um_f(x), um_f(y))).unwrap_or_else(|| "none".into())
}

fn print(outcome: &Outcome) {
    println!(
        "cell {}: {} shapes and {} labels read, {} elements on layers the check does not read",
        outcome.cell, outcome.shapes, outcome.labels, outcome.skipped
    );
    println!("units: {} {} units found on {}", outcome.units, outcome.kind.name(), outcome.kind.layer());
    println!("{}", grid_line(outcome));
    println!("{:<10} {:>6} {:>6}  centroid (um)", "group", "found", "spec");
    for group in &outcome.groups {
        println!("{:<10} {:>6} {:>6}  {}", group.name, group.found, group.wanted, centroid_cell(group.centroid));
    }
    println!("{:<10} {:>6} {:>6}", "dummies", outcome.dummies.0, outcome.dummies.1);
    if outcome.strays > 0 {
        println!("{:<10} {:>6} {:>6}", "no group", outcome.strays, 0);
    }
    for line in centroid_lines(outcome) {
        println!("{line}");
    }
    println!("guard ring: {}", ring_text(&outcome.ring));
    for finding in &outcome.findings {
        println!("FAIL {finding}");
    }
}

fn markdown(outcome: &Outcome, gds: &Path, spec: &Path, commit: Option<&str>) -> String {
    let mut out = String::new();
    out.push_str(&format!("# Array check of {}\n\n", outcome.cell));
    out.push_str(
        "The check reads the cell back from its GDS, finds the units by their drawn layers, traces their \
         terminals to the labelled ports and compares them with the spec.\n\n",
    );
    out.push_str("| Item | Value |\n| --- | --- |\n");
    out.push_str(&format!("| GDS | `{}` |\n", own_check::shown_as_written(gds)));
    out.push_str(&format!("| Spec | `{}` |\n", own_check::shown_as_written(spec)));
    out.push_str(&own_check::commit_row(commit));
    out.push_str(&format!("| Units found | {} {} units |\n", outcome.units, outcome.kind.name()));
    out.push_str(&format!("| Grid | {} |\n", grid_line(outcome).trim_start_matches("grid: ")));
    out.push_str(&format!("| Guard ring | {} |\n\n", ring_text(&outcome.ring)));

    out.push_str("| Group | Units found | Units in the spec | Centroid (um) |\n| --- | ---: | ---: | --- |\n");
    for group in &outcome.groups {
        out.push_str(&format!("| {} | {} | {} | {} |\n", group.name, group.found, group.wanted, centroid_cell(group.centroid)));
    }
    out.push_str(&format!("| Dummies | {} | {} | |\n\n", outcome.dummies.0, outcome.dummies.1));

    match &outcome.centroid {
        None => out.push_str("The spec has no [centroid] table, so no centroid is checked.\n\n"),
        Some((tolerance, pairs)) => {
            out.push_str("| Groups | Distance (um) | Tolerance (um) | Verdict |\n| --- | ---: | ---: | --- |\n");
            for pair in pairs {
                out.push_str(&format!(
                    "| {} and {} | {} | {} | {} |\n",
                    pair.first,
                    pair.second,
                    pair.distance.map(um_f).unwrap_or_else(|| "none".into()),
                    um(*tolerance),
                    own_check::verdict(pair.within)
                ));
            }
            out.push('\n');
        }
    }

    if outcome.findings.is_empty() {
        out.push_str("The check found nothing wrong, so it passes.\n");
    } else {
        out.push_str("| Subject | Layer | Place (um) | Finding |\n| --- | --- | --- | --- |\n");
        for finding in &outcome.findings {
            out.push_str(&format!("| {} | {} | {} | {} |\n", finding.subject, finding.layer, finding.place, finding.message));
        }
        out.push_str(&format!("\nThe check made {} findings, so it fails.\n", outcome.findings.len()));
    }
    out
}

// Command line

pub fn main(args: &[String]) -> Result<()> {
    let mut files: Vec<String> = Vec::new();
    let mut rest: Vec<String> = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        if word.starts_with("--") {
            rest.push(word.clone());
            if let Some(value) = words.next() {
                rest.push(value.clone());
            }
        } else {
            files.push(word.clone());
        }
    }
    let mut arguments = parse_arguments(&rest, &["--report", "--commit"], "GDS", USAGE)?;
    let [gds, spec] = files.as_slice() else {
        return Err(Error::usage(USAGE));
    };
    let (gds, spec) = (PathBuf::from(gds), PathBuf::from(spec));
    let report = arguments.path("--report");
    let commit = arguments.value("--commit");

    println!("check-array: {} against {}", gds.display(), spec.display());
    let outcome = match check(&gds, &spec, Path::new(".")) {
        Ok(outcome) => outcome,
        Err(err) => {
            own_check::settle_report(report.as_deref(), false, Folder::Make, "report:", String::new)?;
            return Err(err);
        }
    };
    print(&outcome);
    if let Some(report) = &report {
        own_check::write_replacing(report, &markdown(&outcome, &gds, &spec, commit.as_deref()), Folder::Make)?;
        println!("report: {}", report.display());
    }

    if !outcome.pass() {
        return Err(Error::in_file(
            &gds,
            format!("check-array: {}, the first: {}", count(outcome.findings.len(), "finding"), outcome.findings[0]),
        ));
    }
    println!("check-array: pass");
    Ok(())
}
