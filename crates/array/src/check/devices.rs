// Device finder

use std::collections::BTreeSet;

use super::geometry::{bare_part, bounding, groups, intersection, span};
use super::nets::{Net, Nets};
use super::read::Drawn;
use crate::layout::Rect;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Pnp,
    Mos,
    Resistor,
    Mim,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Pnp => "pnp",
            Kind::Mos => "mos",
            Kind::Resistor => "resistor",
            Kind::Mim => "mim",
        }
    }

    /// The layer a unit is recognised by, for messages.
    pub fn layer(self) -> &'static str {
        match self {
            Kind::Pnp => "diff",
            Kind::Mos => "poly over diff",
            Kind::Resistor => "poly_res",
            Kind::Mim => "capm",
        }
    }
}

/// One device found in the drawing, with the nets of its terminals.
#[derive(Debug, Clone)]
pub struct Unit {
    pub kind: Kind,
    /// Around the shape the unit is recognised by.
    pub shape: Rect,
    pub terminals: Vec<Option<Net>>,
    /// What keeps the unit from being whole, such as a terminal that reaches no conductor.
    pub problems: Vec<String>,
}

impl Unit {
    /// Twice the centre, so that it stays on whole nm.
    pub fn centre2(&self) -> (i64, i64) {
        (self.shape.x0 + self.shape.x1, self.shape.y0 + self.shape.y1)
    }

    pub fn place(&self) -> String {
        let (x2, y2) = self.centre2();
        point2(x2, y2)
    }
}

/// A point given in doubled nm, in um.
pub fn point2(x2: i64, y2: i64) -> String {
    let half = |value: i64| value as f64 / 2000.0;
    format!("({}, {})", trim(half(x2)), trim(half(y2)))
}

fn trim(value: f64) -> String {
    let text = format!("{value:.4}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".into() } else { text.to_string() }
}

/// Every unit of every kind in the drawing.
pub fn find(drawn: &Drawn, nets: &Nets) -> Vec<Unit> {
    let mut units = pnp_units(drawn, nets);
    units.extend(mos_units(drawn, nets));
    units.extend(resistor_units(drawn, nets));
    units.extend(mim_units(drawn, nets));
    units
}

/// The one net of a terminal, or None with a problem noted.
fn single(nets: BTreeSet<Net>, what: &str, shape: &Rect, problems: &mut Vec<String>) -> Option<Net> {
    match nets.len() {
        1 => nets.into_iter().next(),
        0 => {
            problems.push(format!("its {what} at {} um reaches no conductor", span(shape)));
            None
        }
        count => {
            problems.push(format!("its {what} at {} um touches {count} separate nets", span(shape)));
            nets.into_iter().next()
        }
    }
}

// PNP: an emitter is diff with psdm inside the pnp marker

fn pnp_units(drawn: &Drawn, nets: &Nets) -> Vec<Unit> {
    let diff = drawn.on("diff");
    let markers = drawn.on("pnp_marker");
    let mut units = Vec::new();
    for members in groups(diff) {
        let rects: Vec<Rect> = members.iter().map(|&n| diff[n]).collect();
        let inside = rects.iter().all(|rect| bare_part(rect, markers).is_none());
        if !inside {
            continue;
        }
        let shape = bounding(rects.iter().copied()).expect("a group has a member");
        let mut problems = Vec::new();
        if let Some(bare) = rects.iter().find_map(|rect| bare_part(rect, drawn.on("psdm"))) {
            problems.push(format!("its emitter diff at {} um has no psdm over it", span(&bare)));
        }
        let emitter_nets: BTreeSet<Net> = rects.iter().flat_map(|rect| nets.nets_under("diff", rect)).collect();
        let emitter = single(emitter_nets, "emitter", &shape, &mut problems);
        units.push(Unit { kind: Kind::Pnp, shape, terminals: vec![emitter], problems });
    }
    units
}

/// Nets of `layer` items that touch a core on its two opposite ends, low end first.
fn two_ends(nets: &Nets, layer: &str, core: &[Rect], shape: &Rect) -> (BTreeSet<Net>, BTreeSet<Net>, bool) {
    let mut touching: BTreeSet<usize> = BTreeSet::new();
    for rect in core {
        touching.extend(nets.touching(layer, rect));
    }
    let rects: Vec<Rect> = touching.iter().map(|&n| nets.items[n].rect).collect();

    // Current flows along x when something touches the left or right end of the core
    let along_x = rects.iter().any(|rect| rect.x1 == shape.x0 || rect.x0 == shape.x1);
    let mut low = BTreeSet::new();
    let mut high = BTreeSet::new();
    for (number, rect) in touching.iter().zip(&rects) {
        let net = nets.net(*number);
        let (before, after) =
            if along_x { (rect.x0 < shape.x0, rect.x1 > shape.x1) } else { (rect.y0 < shape.y0, rect.y1 > shape.y1) };
        if before {
            low.insert(net);
        }
        if after {
            high.insert(net);
        }
    }
    (low, high, along_x)
}

// MOS: a channel is poly over diff, under hvi

fn mos_units(drawn: &Drawn, nets: &Nets) -> Vec<Unit> {
    let mut channels: Vec<Rect> = Vec::new();
    for poly in drawn.on("poly") {
        for diff in drawn.on("diff") {
            if let Some(channel) = intersection(poly, diff) {
                channels.push(channel);
            }
        }
    }
    let mut units = Vec::new();
    for members in groups(&channels) {
        let core: Vec<Rect> = members.iter().map(|&n| channels[n]).collect();
        let shape = bounding(core.iter().copied()).expect("a group has a member");
        let mut problems = Vec::new();
        if let Some(bare) = core.iter().find_map(|rect| bare_part(rect, drawn.on("hvi"))) {
            problems.push(format!("its channel at {} um has no hvi over it", span(&bare)));
        }
        let gate_nets: BTreeSet<Net> = core.iter().flat_map(|rect| nets.nets_under("poly", rect)).collect();
        let gate = single(gate_nets, "gate", &shape, &mut problems);
        let (low, high, _) = two_ends(nets, "diff", &core, &shape);
        let first = single(low, "diff on one side of the channel", &shape, &mut problems);
        let second = single(high, "diff on the other side of the channel", &shape, &mut problems);
        units.push(Unit { kind: Kind::Mos, shape, terminals: vec![gate, first, second], problems });
    }
    units
}

// Resistor: a body is poly under the poly resistor marker, inside rpm or urpm, between two heads

fn resistor_units(drawn: &Drawn, nets: &Nets) -> Vec<Unit> {
    let mut bodies: Vec<Rect> = Vec::new();
    for poly in drawn.on("poly") {
        for marker in drawn.on("poly_res") {
            if let Some(body) = intersection(poly, marker) {
                bodies.push(body);
            }
        }
    }
    let implants: Vec<Rect> = drawn.on("rpm").iter().chain(drawn.on("urpm")).copied().collect();
    let mut units = Vec::new();
    for members in groups(&bodies) {
        let core: Vec<Rect> = members.iter().map(|&n| bodies[n]).collect();
        let shape = bounding(core.iter().copied()).expect("a group has a member");
        let mut problems = Vec::new();
        if let Some(bare) = core.iter().find_map(|rect| bare_part(rect, &implants)) {
            problems.push(format!("its body at {} um has no rpm or urpm over it", span(&bare)));
        }
        let (low, high, _) = two_ends(nets, "poly", &core, &shape);
        let first = single(low, "head at one end", &shape, &mut problems);
        let second = single(high, "head at the other end", &shape, &mut problems);
        units.push(Unit { kind: Kind::Resistor, shape, terminals: vec![first, second], problems });
    }
    units
}

// MIM: a top plate is capm, over its bottom plate on met3

fn mim_units(drawn: &Drawn, nets: &Nets) -> Vec<Unit> {
    let plates = drawn.on("capm");
    let mut units = Vec::new();
    for members in groups(plates) {
        let core: Vec<Rect> = members.iter().map(|&n| plates[n]).collect();
        let shape = bounding(core.iter().copied()).expect("a group has a member");
        let mut problems = Vec::new();
        let top_nets: BTreeSet<Net> = core.iter().flat_map(|rect| nets.nets_under("capm", rect)).collect();
        let top = single(top_nets, "top plate", &shape, &mut problems);
        let bottom_nets: BTreeSet<Net> = core.iter().flat_map(|rect| nets.nets_under("met3", rect)).collect();
        if let Some(bare) = core.iter().find_map(|rect| bare_part(rect, drawn.on("met3"))) {
            problems.push(format!("its capm at {} um has no met3 under it", span(&bare)));
        }
        let bottom = single(bottom_nets, "bottom plate", &shape, &mut problems);
        units.push(Unit { kind: Kind::Mim, shape, terminals: vec![top, bottom], problems });
    }
    units
}
