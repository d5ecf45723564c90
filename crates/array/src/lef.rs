// LEF writer

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use super::layout::{Layout, Rect};
use nil_drift_base::error::{Error, Result};

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(shape).collect(),
        ..Default::default()
    }
}

pub fn library(layout: &Layout) -> LefLibrary {
    let mut cell = LefMacro::new(layout.cell.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.origin = Some(LefPoint::new(um(0), um(0)));
    cell.size = Some((um(layout.bbox.width()), um(layout.bbox.height())));

    for pin in &layout.pins {
        cell.pins.push(LefPin {
            name: pin.port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(if pin.ground { LefPinUse::Ground } else { LefPinUse::Analog }),
            ports: vec![LefPort { class: None, layers: vec![layer(pin.metal, &pin.rects)] }],
            ..Default::default()
        });
    }

    // Cover every other metal as one obstruction a layer
    let mut names: Vec<&str> = layout.obstructions.iter().map(|shape| shape.layer).collect();
    names.dedup();
    for name in names {
        let rects: Vec<Rect> =
            layout.obstructions.iter().filter(|shape| shape.layer == name).map(|shape| shape.rect).collect();
        cell.obs.push(layer(name, &rects));
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(cell);
    library
}

pub fn text(layout: &Layout) -> Result<String> {
    library(layout).to_string().map_err(|err| Error::new(format!("LEF writer: {err:?}")))
}
