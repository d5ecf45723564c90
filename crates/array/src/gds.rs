// GDS writer

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::layout::{Layout, Rect};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::tech::Tech;

/// Fixed stamp, so that a rebuilt GDS has the same bytes.
fn stamp() -> GdsDateTimes {
    let time = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|date| date.and_hms_opt(0, 0, 0)).unwrap();
    GdsDateTimes { modified: time, accessed: time }
}

fn boundary(layer: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    let point = |x: i64, y: i64| -> Result<GdsPoint> {
        let x = i32::try_from(x).map_err(|_| Error::new("coordinate out of GDS range"))?;
        let y = i32::try_from(y).map_err(|_| Error::new("coordinate out of GDS range"))?;
        Ok(GdsPoint::new(x, y))
    };
    let xy = vec![
        point(rect.x0, rect.y0)?,
        point(rect.x1, rect.y0)?,
        point(rect.x1, rect.y1)?,
        point(rect.x0, rect.y1)?,
        point(rect.x0, rect.y0)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() }))
}

pub fn library(layout: &Layout, tech: &Tech) -> Result<GdsLibrary> {
    let mut cell = GdsStruct::new(layout.cell.clone());
    cell.dates = stamp();
    for shape in &layout.shapes {
        cell.elems.push(boundary(tech.layer(shape.layer)?, &shape.rect)?);
    }
    for label in &layout.labels {
        let (layer, texttype) = tech.layer(label.layer)?;
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(layout.cell.clone());
    library.dates = stamp();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    Ok(library)
}

pub fn bytes(layout: &Layout, tech: &Tech) -> Result<Vec<u8>> {
    let mut data = Vec::new();
    library(layout, tech)?.write(&mut data).map_err(|err| Error::new(format!("GDS writer: {err:?}")))?;
    Ok(data)
}
