// GDS reader

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint};

use super::geometry::point;
use crate::layout::Rect;
use nil_drift_base::error::{Error, Result};
use nil_drift_base::tech::Tech;

/// Drawn layers the check reads, by their names in the kit table.
pub const LAYERS: [&str; 22] = [
    "nwell", "diff", "tap", "psdm", "nsdm", "poly", "poly_res", "licon", "li1", "mcon", "met1", "via1", "met2", "via2",
    "met3", "via3", "met4", "capm", "hvi", "rpm", "urpm", "pnp_marker",
];

/// Text layers and the metal whose net a text names.
pub const LABELS: [(&str, &str); 5] = [
    ("li1_label", "li1"),
    ("met1_label", "met1"),
    ("met2_label", "met2"),
    ("met3_label", "met3"),
    ("met4_label", "met4"),
];

#[derive(Debug, Clone)]
pub struct Text {
    pub layer: &'static str,
    pub metal: &'static str,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// The read layers of one flat cell.
#[derive(Debug, Clone)]
pub struct Drawn {
    pub shapes: BTreeMap<&'static str, Vec<Rect>>,
    pub texts: Vec<Text>,
    /// Elements on layers the check does not read.
    pub skipped: usize,
}

impl Drawn {
    pub fn on(&self, layer: &str) -> &[Rect] {
        self.shapes.get(layer).map(Vec::as_slice).unwrap_or(&[])
    }
}

/// Read the cell `cell` of a GDS file.
pub fn read(path: &Path, cell: &str, tech: &Tech) -> Result<Drawn> {
    let bytes = std::fs::read(path).map_err(|err| Error::in_file(path, format!("cannot read the GDS: {err}")))?;
    let library = parse(path, bytes)?;
    let unit = library.units.db_unit();
    if (unit - 1e-9).abs() > 1e-15 {
        return Err(Error::in_file(path, format!("the GDS database unit is {unit:e} m; the check reads 1 nm units only")));
    }
    let Some(structure) = library.structs.iter().find(|structure| structure.name == cell) else {
        let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
        return Err(Error::in_file(
            path,
            format!("the GDS has no cell {cell} (it holds {})", if names.is_empty() { "none".into() } else { names.join(", ") }),
        ));
    };

    // Layer numbers of the read layers
    let mut by_number: BTreeMap<(i16, i16), &'static str> = BTreeMap::new();
    for name in LAYERS {
        by_number.insert(tech.layer(name)?, name);
    }
    let mut texts_by_number: BTreeMap<(i16, i16), (&'static str, &'static str)> = BTreeMap::new();
    for (name, metal) in LABELS {
        texts_by_number.insert(tech.layer(name)?, (name, metal));
    }

    let mut drawn = Drawn { shapes: BTreeMap::new(), texts: Vec::new(), skipped: 0 };
    let refuse = |what: String| Error::in_file(path, format!("cell {cell}: {what}"));
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let Some(layer) = by_number.get(&(boundary.layer, boundary.datatype)) else {
                    drawn.skipped += 1;
                    continue;
                };
                let rect = rectangle(&boundary.xy).ok_or_else(|| {
                    refuse(format!(
                        "a boundary on {layer} ({}/{}) at {} um is no rectangle; the check reads rectangles only",
                        boundary.layer,
                        boundary.datatype,
                        first_point(&boundary.xy)
                    ))
                })?;
                drawn.shapes.entry(layer).or_default().push(rect);
            }
            GdsElement::GdsBox(gds_box) => {
                let Some(layer) = by_number.get(&(gds_box.layer, gds_box.boxtype)) else {
                    drawn.skipped += 1;
                    continue;
                };
                let rect = rectangle(&gds_box.xy).ok_or_else(|| {
                    refuse(format!("a box on {layer} at {} um is no rectangle", first_point(&gds_box.xy)))
                })?;
                drawn.shapes.entry(layer).or_default().push(rect);
            }
            GdsElement::GdsPath(path_element) => {
                if let Some(layer) = by_number.get(&(path_element.layer, path_element.datatype)) {
                    return Err(refuse(format!(
                        "a path on {layer} at {} um is not read; the check reads rectangles only",
                        first_point(&path_element.xy)
                    )));
                }
                drawn.skipped += 1;
            }
            GdsElement::GdsNode(node) => {
                if let Some(layer) = by_number.get(&(node.layer, node.nodetype)) {
                    return Err(refuse(format!("a node on {layer} at {} um is not read", first_point(&node.xy))));
                }
                drawn.skipped += 1;
            }
            GdsElement::GdsTextElem(text) => {
                let Some((layer, metal)) = texts_by_number.get(&(text.layer, text.texttype)) else {
                    drawn.skipped += 1;
                    continue;
                };
                drawn.texts.push(Text {
                    layer,
                    metal,
                    text: text.string.clone(),
                    x: i64::from(text.xy.x),
                    y: i64::from(text.xy.y),
                });
            }
            GdsElement::GdsStructRef(reference) => {
                return Err(refuse(format!(
                    "it places cell {} at {} um; the check reads flat cells only",
                    reference.name,
                    point(i64::from(reference.xy.x), i64::from(reference.xy.y))
                )));
            }
            GdsElement::GdsArrayRef(reference) => {
                return Err(refuse(format!("it places an array of cell {}; the check reads flat cells only", reference.name)));
            }
        }
    }
    Ok(drawn)
}

/// Parse GDS bytes; the parser's own panics on broken records count as unreadable input.
fn parse(path: &Path, bytes: Vec<u8>) -> Result<GdsLibrary> {
    let previous = std::panic::take_hook();
    std::panic::set_hook(Box::new(|_| {}));
    let parsed = std::panic::catch_unwind(|| GdsLibrary::from_bytes(bytes).map_err(|err| format!("{err}")));
    std::panic::set_hook(previous);
    match parsed {
        Ok(Ok(library)) => Ok(library),
        Ok(Err(message)) => Err(Error::in_file(path, format!("cannot read the GDS: {message}"))),
        Err(_) => Err(Error::in_file(path, "cannot read the GDS: its records are broken")),
    }
}

fn first_point(points: &[GdsPoint]) -> String {
    points.first().map(|first| point(i64::from(first.x), i64::from(first.y))).unwrap_or_else(|| "no point".into())
}

/// The rectangle that a closed outline of four corners draws, if it is one.
pub fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    let mut corners: Vec<(i64, i64)> = points.iter().map(|p| (i64::from(p.x), i64::from(p.y))).collect();
    if corners.len() == 5 && corners[0] == corners[4] {
        corners.pop();
    }
    if corners.len() != 4 {
        return None;
    }

    // Every edge must run along x or y, turning at each corner
    for index in 0..4 {
        let (a, b, c) = (corners[index], corners[(index + 1) % 4], corners[(index + 2) % 4]);
        let first_along_x = a.1 == b.1 && a.0 != b.0;
        let first_along_y = a.0 == b.0 && a.1 != b.1;
        let second_along_x = b.1 == c.1 && b.0 != c.0;
        let second_along_y = b.0 == c.0 && b.1 != c.1;
        if !((first_along_x && second_along_y) || (first_along_y && second_along_x)) {
            return None;
        }
    }
    let xs = corners.iter().map(|c| c.0);
    let ys = corners.iter().map(|c| c.1);
    Some(Rect::new(xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?))
}
