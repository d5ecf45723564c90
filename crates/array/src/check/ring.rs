// Guard ring check

use std::collections::{BTreeSet, VecDeque};

use super::geometry::{bare_part, bounding, groups, overlaps, span, um};
use super::nets::Nets;
use super::read::Drawn;
use super::Finding;
use crate::layout::Rect;
use crate::spec::RingKind;

pub struct Ring {
    pub rects: Vec<Rect>,
    pub bbox: Rect,
    /// Labels on the ring's net.
    pub labels: Vec<String>,
    pub closed: bool,
}

pub fn with_article(kind: RingKind) -> &'static str {
    match kind {
        RingKind::Ptap => "a ptap",
        RingKind::Ntap => "an ntap",
    }
}

pub fn kind_name(kind: RingKind) -> &'static str {
    match kind {
        RingKind::Ptap => "ptap",
        RingKind::Ntap => "ntap",
    }
}

/// The tap that surrounds every point given (in doubled nm): of several, the one of the largest extent.
pub fn pick(taps: &[Rect], points2: &[(i64, i64)]) -> Option<Vec<Rect>> {
    let mut best: Option<(i128, Vec<Rect>)> = None;
    for members in groups(taps) {
        let rects: Vec<Rect> = members.iter().map(|&n| taps[n]).collect();
        let bbox = bounding(rects.iter().copied()).expect("a group has a member");
        let around = points2
            .iter()
            .all(|&(x2, y2)| 2 * bbox.x0 < x2 && x2 < 2 * bbox.x1 && 2 * bbox.y0 < y2 && y2 < 2 * bbox.y1);
        if !around {
            continue;
        }
        let area = i128::from(bbox.width()) * i128::from(bbox.height());
        if best.as_ref().is_none_or(|(top, _)| area > *top) {
            best = Some((area, rects));
        }
    }
    best.map(|(_, rects)| rects)
}

/// Check the guard ring around the units at `points2` (doubled nm) against its kind and port.
pub fn check(
    drawn: &Drawn,
    nets: &Nets,
    points2: &[(i64, i64)],
    kind: RingKind,
    port: &str,
    extent: &str,
    findings: &mut Vec<Finding>,
) -> Option<Ring> {
    let Some(rects) = pick(drawn.on("tap"), points2) else {
        let place = bounding(drawn.on("tap").iter().copied()).map(|bbox| span(&bbox)).unwrap_or_else(|| extent.to_string());
        findings.push(Finding::new(
            "guard ring",
            "tap",
            place,
            "missing: no tap surrounds the units",
        ));
        return None;
    };
    let bbox = bounding(rects.iter().copied()).expect("a ring has a member");

    // Closure
    let closed = match opening(&rects, points2) {
        None => true,
        Some(gap) => {
            findings.push(Finding::new(
                "guard ring",
                "tap",
                span(&gap),
                format!(
                    "open: the outside reaches the units through a gap of {} x {} um",
                    um(gap.width()),
                    um(gap.height())
                ),
            ));
            false
        }
    };

    // Kind: implant over the tap, and the well
    let (implant, other) = match kind {
        RingKind::Ptap => ("psdm", "nsdm"),
        RingKind::Ntap => ("nsdm", "psdm"),
    };
    if let Some(bare) = rects.iter().find_map(|rect| bare_part(rect, drawn.on(implant))) {
        findings.push(Finding::new(
            "guard ring",
            "tap",
            span(&bare),
            format!("wrong kind: {} ring needs {implant} over its tap, and this part has none", with_article(kind)),
        ));
    }
    if let Some(doped) = rects.iter().find(|rect| drawn.on(other).iter().any(|shape| overlaps(rect, shape))) {
        findings.push(Finding::new(
            "guard ring",
            other,
            span(doped),
            format!("wrong kind: {other} lies over the tap of {} ring", with_article(kind)),
        ));
    }
    match kind {
        RingKind::Ptap => {
            if let Some(inside) = rects.iter().find(|rect| drawn.on("nwell").iter().any(|well| overlaps(rect, well))) {
                findings.push(Finding::new(
                    "guard ring",
                    "nwell",
                    span(inside),
                    "wrong kind: the tap of a ptap ring lies in an nwell",
                ));
            }
        }
        RingKind::Ntap => {
            if let Some(bare) = rects.iter().find_map(|rect| bare_part(rect, drawn.on("nwell"))) {
                findings.push(Finding::new(
                    "guard ring",
                    "nwell",
                    span(&bare),
                    "wrong kind: the tap of an ntap ring must lie inside an nwell, and this part does not",
                ));
            }
        }
    }

    // Port
    let ring_nets: BTreeSet<usize> = rects.iter().flat_map(|rect| nets.nets_under("tap", rect)).collect();
    let labels: Vec<String> = ring_nets.iter().filter_map(|&net| nets.label_of(net)).collect();
    let tied = ring_nets.iter().all(|net| nets.labelled(port).contains(net));
    if !tied {
        let on: Vec<String> = ring_nets.iter().map(|&net| nets.describe(net)).collect();
        findings.push(Finding::new(
            "guard ring",
            "tap",
            span(&bbox),
            format!("not tied to {port}: its tap is on {}", on.join(" and ")),
        ));
    }
    Some(Ring { rects, bbox, labels, closed })
}

/// A cell of the compressed plane through which the outside first reaches a unit, if it can.
pub fn opening(rects: &[Rect], points2: &[(i64, i64)]) -> Option<Rect> {
    let bbox = bounding(rects.iter().copied())?;

    // Compress the plane onto the ring's own edges, in doubled nm, with a margin all round
    let mut xs: Vec<i64> = rects.iter().flat_map(|rect| [2 * rect.x0, 2 * rect.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|rect| [2 * rect.y0, 2 * rect.y1]).collect();
    xs.extend([2 * bbox.x0 - 2, 2 * bbox.x1 + 2]);
    ys.extend([2 * bbox.y0 - 2, 2 * bbox.y1 + 2]);
    for &(x2, y2) in points2 {
        xs.push(x2);
        ys.push(y2);
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let cell = |i: usize, j: usize| j * columns + i;

    // Mark the cells under the tap
    let mut covered = vec![false; columns * rows];
    for rect in rects {
        let i0 = xs.binary_search(&(2 * rect.x0)).expect("an edge of the ring");
        let i1 = xs.binary_search(&(2 * rect.x1)).expect("an edge of the ring");
        let j0 = ys.binary_search(&(2 * rect.y0)).expect("an edge of the ring");
        let j1 = ys.binary_search(&(2 * rect.y1)).expect("an edge of the ring");
        for j in j0..j1 {
            for i in i0..i1 {
                covered[cell(i, j)] = true;
            }
        }
    }

    // Flood the bare cells from the margin, corners included, since tap that meets only at a corner does not join
    let mut from: Vec<Option<usize>> = vec![None; columns * rows];
    let mut seen = vec![false; columns * rows];
    let mut queue = VecDeque::from([cell(0, 0)]);
    seen[cell(0, 0)] = true;
    while let Some(here) = queue.pop_front() {
        let (i, j) = ((here % columns) as i64, (here / columns) as i64);
        for (di, dj) in [(-1, -1), (0, -1), (1, -1), (-1, 0), (1, 0), (-1, 1), (0, 1), (1, 1)] {
            let (ni, nj) = (i + di, j + dj);
            if ni < 0 || nj < 0 || ni >= columns as i64 || nj >= rows as i64 {
                continue;
            }
            let next = cell(ni as usize, nj as usize);
            if !seen[next] && !covered[next] {
                seen[next] = true;
                from[next] = Some(here);
                queue.push_back(next);
            }
        }
    }

    // A unit's point is a corner of the compressed plane; the cell above and right of it stands for it
    for &(x2, y2) in points2 {
        let i = xs.binary_search(&x2).expect("a unit's column edge");
        let j = ys.binary_search(&y2).expect("a unit's row edge");
        if i >= columns || j >= rows || !seen[cell(i, j)] {
            continue;
        }

        // Walk back to the margin and keep the first cell inside the ring's extent
        let mut path = vec![cell(i, j)];
        while let Some(previous) = from[*path.last().unwrap()] {
            path.push(previous);
        }
        let inside = |number: &usize| {
            let (i, j) = (number % columns, number / columns);
            xs[i] >= 2 * bbox.x0 && xs[i + 1] <= 2 * bbox.x1 && ys[j] >= 2 * bbox.y0 && ys[j + 1] <= 2 * bbox.y1
        };
        path.reverse();
        let start = path.iter().position(inside).unwrap_or(path.len() - 1);

        // Follow a straight passage between tap on both sides, so the whole width of the gap shows
        let bare = |i: i64, j: i64| {
            i < 0 || j < 0 || i >= columns as i64 || j >= rows as i64 || !covered[cell(i as usize, j as usize)]
        };
        let walled = |number: usize, across_x: bool| {
            let (i, j) = ((number % columns) as i64, (number / columns) as i64);
            if across_x { !bare(i - 1, j) && !bare(i + 1, j) } else { !bare(i, j - 1) && !bare(i, j + 1) }
        };
        let entry = path[start];
        let mut end = start;
        for across_x in [true, false] {
            if !walled(entry, across_x) {
                continue;
            }
            let same_line = |number: usize| if across_x { number % columns == entry % columns } else { number / columns == entry / columns };
            while end + 1 < path.len() && same_line(path[end + 1]) && walled(path[end + 1], across_x) {
                end += 1;
            }
            break;
        }
        let corners = |number: usize| {
            let (i, j) = (number % columns, number / columns);
            Rect::new(xs[i] / 2, ys[j] / 2, xs[i + 1] / 2, ys[j + 1] / 2)
        };
        let (a, b) = (corners(path[start]), corners(path[end]));
        return Some(Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1)));
    }
    None
}
