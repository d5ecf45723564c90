// Rectangle geometry

use std::collections::HashMap;

use crate::layout::Rect;

/// Side of one bucket of the spatial index, in nm.
const BUCKET_NM: i64 = 2000;

/// True when two rectangles share area.
pub fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// True when two rectangles share area or an edge of some length; a shared corner alone does not join them.
pub fn joins(a: &Rect, b: &Rect) -> bool {
    let x_touch = a.x0 <= b.x1 && b.x0 <= a.x1;
    let y_touch = a.y0 <= b.y1 && b.y0 <= a.y1;
    let x_share = a.x0 < b.x1 && b.x0 < a.x1;
    let y_share = a.y0 < b.y1 && b.y0 < a.y1;
    (x_touch && y_share) || (x_share && y_touch)
}

pub fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    overlaps(a, b).then(|| Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1)))
}

pub fn contains_point(rect: &Rect, x: i64, y: i64) -> bool {
    rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1
}

/// The smallest rectangle around every rectangle given.
pub fn bounding(rects: impl IntoIterator<Item = Rect>) -> Option<Rect> {
    rects.into_iter().reduce(|a, b| Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1)))
}

/// The parts of `rect` that no cutter covers, as rectangles that do not overlap.
pub fn subtract(rect: &Rect, cutters: &[Rect]) -> Vec<Rect> {
    let mut pieces = vec![*rect];
    for cutter in cutters {
        let mut next = Vec::new();
        for piece in pieces {
            let Some(cut) = intersection(&piece, cutter) else {
                next.push(piece);
                continue;
            };

            // Keep the bands below and above the cut, then the parts left and right of it
            if piece.y0 < cut.y0 {
                next.push(Rect::new(piece.x0, piece.y0, piece.x1, cut.y0));
            }
            if cut.y1 < piece.y1 {
                next.push(Rect::new(piece.x0, cut.y1, piece.x1, piece.y1));
            }
            if piece.x0 < cut.x0 {
                next.push(Rect::new(piece.x0, cut.y0, cut.x0, cut.y1));
            }
            if cut.x1 < piece.x1 {
                next.push(Rect::new(cut.x1, cut.y0, piece.x1, cut.y1));
            }
        }
        pieces = next;
    }
    pieces
}

/// The first part of `rect` that the cover leaves bare, if any.
pub fn bare_part(rect: &Rect, cover: &[Rect]) -> Option<Rect> {
    subtract(rect, cover).into_iter().next()
}

/// Rectangles bucketed on a coarse grid, to find the neighbours of a rectangle quickly.
pub struct Index {
    buckets: HashMap<(i64, i64), Vec<usize>>,
}

impl Index {
    pub fn new(rects: &[Rect]) -> Index {
        let mut buckets: HashMap<(i64, i64), Vec<usize>> = HashMap::new();
        for (number, rect) in rects.iter().enumerate() {
            for key in keys(rect) {
                buckets.entry(key).or_default().push(number);
            }
        }
        Index { buckets }
    }

    /// Numbers of the rectangles that may touch `rect`, each once, in increasing order.
    pub fn near(&self, rect: &Rect) -> Vec<usize> {
        let mut found: Vec<usize> = keys(rect).filter_map(|key| self.buckets.get(&key)).flatten().copied().collect();
        found.sort_unstable();
        found.dedup();
        found
    }
}

/// Buckets that a rectangle reaches, its edges included.
fn keys(rect: &Rect) -> impl Iterator<Item = (i64, i64)> {
    let (i0, i1) = (rect.x0.div_euclid(BUCKET_NM), rect.x1.div_euclid(BUCKET_NM));
    let (j0, j1) = (rect.y0.div_euclid(BUCKET_NM), rect.y1.div_euclid(BUCKET_NM));
    (i0..=i1).flat_map(move |i| (j0..=j1).map(move |j| (i, j)))
}

/// Union-find over numbered items.
pub struct Sets {
    parent: Vec<usize>,
}

impl Sets {
    pub fn new(count: usize) -> Sets {
        Sets { parent: (0..count).collect() }
    }

    pub fn find(&mut self, item: usize) -> usize {
        let mut root = item;
        while self.parent[root] != root {
            root = self.parent[root];
        }

        // Point the whole chain at the root
        let mut walk = item;
        while self.parent[walk] != root {
            let next = self.parent[walk];
            self.parent[walk] = root;
            walk = next;
        }
        root
    }

    pub fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

/// Group rectangles that join one another; every group is a list of rectangle numbers.
pub fn groups(rects: &[Rect]) -> Vec<Vec<usize>> {
    let index = Index::new(rects);
    let mut sets = Sets::new(rects.len());
    for (number, rect) in rects.iter().enumerate() {
        for other in index.near(rect) {
            if other > number && joins(rect, &rects[other]) {
                sets.join(number, other);
            }
        }
    }
    let mut by_root: HashMap<usize, Vec<usize>> = HashMap::new();
    for number in 0..rects.len() {
        let root = sets.find(number);
        by_root.entry(root).or_default().push(number);
    }
    let mut found: Vec<Vec<usize>> = by_root.into_values().collect();
    found.sort();
    found
}

/// Length in nm as um for messages, without trailing zeros.
pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".into() } else { text.to_string() }
}

/// A point in um, as (x, y).
pub fn point(x: i64, y: i64) -> String {
    format!("({}, {})", um(x), um(y))
}

/// A rectangle in um, by its lower-left and upper-right corners.
pub fn span(rect: &Rect) -> String {
    format!("{} to {}", point(rect.x0, rect.y0), point(rect.x1, rect.y1))
}
