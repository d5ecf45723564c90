// PNP array geometry

use super::pattern::{Placement, Slot};
use super::spec::{Guard, RingKind, Spec, Terminals};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::tech::Tech;

/// Width of the emitter straps on met1 and of the exit rails on met2.
const STRAP_NM: i64 = 1000;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn square(cx: i64, cy: i64, half: i64) -> Rect {
        Rect::new(cx - half, cy - half, cx + half, cy + half)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

}

#[derive(Debug, Clone)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
}

#[derive(Debug, Clone)]
pub struct Label {
    pub layer: &'static str,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A port's metal as the abstract shows it.
#[derive(Debug, Clone)]
pub struct Pin {
    pub port: String,
    pub metal: &'static str,
    pub ground: bool,
    pub rects: Vec<Rect>,
}

#[derive(Debug, Clone)]
pub struct Layout {
    pub cell: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub obstructions: Vec<Shape>,
    /// Lower left at the origin.
    pub bbox: Rect,
}

impl Layout {
    /// A layout drawn about any origin, moved so that the lower left of its box is the origin.
    pub fn at_origin(cell: &str, shapes: &[Shape], mut labels: Vec<Label>, mut pins: Vec<Pin>, obstructions: &[Shape], bbox: Rect) -> Layout {
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        let shift = |shape: &Shape| Shape { layer: shape.layer, rect: shape.rect.shifted(dx, dy) };
        for label in &mut labels {
            label.x += dx;
            label.y += dy;
        }
        for pin in &mut pins {
            pin.rects = pin.rects.iter().map(|rect| rect.shifted(dx, dy)).collect();
        }
        Layout {
            cell: cell.to_string(),
            shapes: shapes.iter().map(shift).collect(),
            labels,
            pins,
            obstructions: obstructions.iter().map(shift).collect(),
            bbox: bbox.shifted(dx, dy),
        }
    }
}

/// Distances from a unit's centre, and the unit pitch, all derived from the rules.
#[derive(Debug, Clone, Copy)]
pub struct UnitPlan {
    pub emitter: i64,
    pub implant_edge: i64,
    pub base_inner: i64,
    pub base_outer: i64,
    pub nsdm_outer: i64,
    pub nwell: i64,
    pub collector_inner: i64,
    pub pitch: i64,
}

impl UnitPlan {
    pub fn new(tech: &Tech, emitter_nm: i64) -> Result<UnitPlan> {
        let emitter = emitter_nm / 2;

        // Space the base tap from the emitter by diffusion spacing and both implant enclosures
        let base_gap = tech
            .rule("diff/tap.3")?
            .max(tech.rule("psd.5a")? + tech.rule("nsd.5a")?)
            .max(tech.rule("li.3")?);
        let base_inner = emitter + base_gap;
        let base_outer = base_inner + tech.rule("licon.1")? + 2 * tech.rule("licon.7")?;
        let implant_edge = emitter + tech.snap_up(base_gap / 2).min(base_gap - tech.rule("nsd.5a")?);
        let nsdm_outer = base_outer + tech.rule("nsd.5a")?;
        let nwell = base_outer + tech.rule("diff/tap.10")?;
        let collector_inner = nwell + tech.rule("diff/tap.11")?;
        let pitch = 2 * nwell + tech.rule("nwell.2a")?;
        let plan = UnitPlan { emitter, implant_edge, base_inner, base_outer, nsdm_outer, nwell, collector_inner, pitch };

        if 2 * (plan.nwell) < tech.rule("nwell.1")? {
            return Err(Error::new("the unit's n-well is narrower than nwell.1"));
        }
        if plan.pitch - 2 * plan.collector_inner < tech.rule("licon.1")? + 2 * tech.rule("licon.7")? {
            return Err(Error::new("the collector strip between units has no room for its contacts"));
        }
        Ok(plan)
    }

    /// Half the width of a collector strip between two units.
    pub fn strip_half(&self) -> i64 {
        self.pitch / 2 - self.collector_inner
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Exit {
    Up,
    Down,
}

pub struct Drawing<'a> {
    pub tech: &'a Tech,
    pub shapes: Vec<Shape>,
}

impl Drawing<'_> {
    pub fn rect(&mut self, layer: &'static str, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn ring(&mut self, layer: &'static str, outer: Rect, inner: Rect) {
        for part in ring_parts(outer, inner) {
            self.rect(layer, part);
        }
    }

    /// Fill a rectangle with a centred grid of square cuts.
    pub fn cuts(&mut self, layer: &'static str, area: Rect, size: i64, space: i64, enclosure: i64) {
        let grid = self.tech.grid_nm;
        let pitch = size + space;
        let count = |span: i64| {
            let room = span - 2 * enclosure - size;
            if room < 0 { 0 } else { room / pitch + 1 }
        };
        let (columns, rows) = (count(area.width()), count(area.height()));
        if columns == 0 || rows == 0 {
            return;
        }
        let start = |low: i64, span: i64, number: i64| {
            let spare = span - ((number - 1) * pitch + size);
            low + (spare / 2).div_euclid(grid) * grid
        };
        let x = start(area.x0, area.width(), columns);
        let y = start(area.y0, area.height(), rows);
        for column in 0..columns {
            for row in 0..rows {
                let x0 = x + column * pitch;
                let y0 = y + row * pitch;
                self.rect(layer, Rect::new(x0, y0, x0 + size, y0 + size));
            }
        }
    }

    pub fn licons(&mut self, area: Rect, enclosure: i64) -> Result<()> {
        let (size, space) = (self.tech.rule("licon.1")?, self.tech.rule("licon.2")?);
        self.cuts("licon", area, size, space, enclosure.max(self.tech.snap_up((space + 1) / 2)));
        Ok(())
    }

    pub fn mcons(&mut self, area: Rect) -> Result<()> {
        let (size, space) = (self.tech.rule("ct.1")?, self.tech.rule("ct.2")?);
        let enclosure = self.tech.rule("m1.5")?.max(self.tech.snap_up((space + 1) / 2));
        self.cuts("mcon", area, size, space, enclosure);
        Ok(())
    }

    pub fn vias(&mut self, area: Rect) -> Result<()> {
        let (size, space) = (self.tech.rule("via.1a")?, self.tech.rule("via.2")?);
        let enclosure = self.tech.rule("via.5a")?.max(self.tech.rule("m2.5")?);
        self.cuts("via1", area, size, space, enclosure);
        Ok(())
    }
}

/// The four sides of a ring, bottom and top across its whole width.
pub fn ring_parts(outer: Rect, inner: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

pub fn grow(rect: Rect, by: i64) -> Rect {
    Rect::new(rect.x0 - by, rect.y0 - by, rect.x1 + by, rect.y1 + by)
}

/// Draw a closed tap ring of the spec's width outside `inner`, with its implant, contacts and
/// metal; it returns the ring's outer edge.
pub fn guard_ring(drawing: &mut Drawing, ring: &Guard, inner: Rect) -> Result<Rect> {
    let tech = drawing.tech;
    let width = ring.width_nm;
    let least = tech.rule("licon.1")? + 2 * tech.rule("licon.7")?;
    if width < least.max(tech.rule("via.1a")? + 2 * tech.rule("via.5a")?) {
        return Err(Error::new(format!("the guard ring needs a width of at least {} um", least as f64 / 1000.0)));
    }
    let outer = grow(inner, width);
    let implant = tech.rule(if ring.kind == RingKind::Ntap { "nsd.5a" } else { "psd.5a" })?;
    let layer = if ring.kind == RingKind::Ntap { "nsdm" } else { "psdm" };
    drawing.ring("tap", outer, inner);
    drawing.ring(layer, grow(outer, implant), grow(inner, -implant));
    drawing.ring("li1", outer, inner);
    drawing.ring("met1", outer, inner);
    for part in ring_parts(outer, inner) {
        drawing.licons(part, tech.rule("licon.7")?)?;
        drawing.mcons(part)?;
    }
    Ok(outer)
}

/// Pin a guard ring's met1 on its port, labelled on the ring's left side.
pub fn ring_pin(drawing: &mut Drawing, parts: [Rect; 4], port: &str, ground: bool) -> (Label, Pin) {
    let rects = parts.to_vec();
    for part in &rects {
        drawing.rect("met1_pin", *part);
    }
    let left = rects[2];
    let label = Label { layer: "met1_label", text: port.to_string(), x: (left.x0 + left.x1) / 2, y: (left.y0 + left.y1) / 2 };
    (label, Pin { port: port.to_string(), metal: "met1", ground, rects })
}

pub fn draw(spec: &Spec, tech: &Tech, placement: &Placement) -> Result<Layout> {
    let plan = UnitPlan::new(tech, spec.device.emitter_nm)?;
    let ring = spec.guard.as_ref().ok_or_else(|| Error::in_file(&spec.path, "a pnp array needs a guard ring"))?;
    let pitch = plan.pitch;
    let strip = plan.strip_half();
    let width = placement.columns as i64 * pitch;
    let height = placement.rows as i64 * pitch;
    let psd = tech.rule("psd.5a")?;
    let licon_tap = tech.rule("licon.7")?;

    if ring.width_nm < 2 * strip {
        return Err(Error::in_file(
            &spec.path,
            format!("guard_ring.width_um must be at least {} um, twice the collector strip", (2 * strip) as f64 / 1000.0),
        ));
    }

    let mut drawing = Drawing { tech, shapes: Vec::new() };
    let centre = |column: usize, row: usize| (column as i64 * pitch + pitch / 2, row as i64 * pitch + pitch / 2);

    // Units
    for (column, row, slot) in placement.positions() {
        let (cx, cy) = centre(column, row);
        let active = matches!(slot, Slot::Unit(_));
        draw_unit(&mut drawing, &plan, cx, cy, active)?;
    }

    // Collector mesh between units
    for line in 1..placement.rows {
        let y = line as i64 * pitch;
        let tap = Rect::new(0, y - strip, width, y + strip);
        drawing.rect("tap", tap);
        drawing.rect("psdm", Rect::new(0, y - strip - psd, width, y + strip + psd));
        drawing.licons(Rect::new(strip, tap.y0, width - strip, tap.y1), licon_tap)?;
    }
    for line in 1..placement.columns {
        let x = line as i64 * pitch;
        drawing.rect("tap", Rect::new(x - strip, 0, x + strip, height));
        drawing.rect("psdm", Rect::new(x - strip - psd, 0, x + strip + psd, height));
        for segment in 0..placement.rows {
            let y0 = segment as i64 * pitch + strip;
            let y1 = (segment as i64 + 1) * pitch - strip;
            drawing.licons(Rect::new(x - strip, y0, x + strip, y1), licon_tap)?;
        }
    }

    // Guard ring
    let reach = ring.width_nm - strip;
    let guard_outer = Rect::new(-reach, -reach, width + reach, height + reach);
    let guard_inner = Rect::new(strip, strip, width - strip, height - strip);
    guard_ring(&mut drawing, ring, guard_inner)?;
    let bbox = Rect::new(guard_outer.x0 - psd, guard_outer.y0 - psd, guard_outer.x1 + psd, guard_outer.y1 + psd);

    drawing.rect("pnp_marker", Rect::new(0, 0, width, height));

    // Emitter straps
    for (column, row, slot) in placement.positions() {
        let Slot::Unit(group) = slot else { continue };
        let (cx, cy) = centre(column, row);
        let half = STRAP_NM / 2;
        if column + 1 < placement.columns && placement.get(column + 1, row) == slot {
            drawing.rect("met1", Rect::new(cx + plan.emitter, cy - half, cx + pitch - plan.emitter, cy + half));
        }
        if row + 1 < placement.rows && placement.get(column, row + 1) == slot {
            drawing.rect("met1", Rect::new(cx - half, cy + plan.emitter, cx + half, cy + pitch - plan.emitter));
        }
        let _ = group;
    }

    // Exit rails
    let mut labels = Vec::new();
    let mut pins = Vec::new();
    let mut obstructions = vec![Shape { layer: "li1", rect: bbox }, Shape { layer: "met1", rect: guard_inner }];
    let mut rails: Vec<(String, usize, i64, i64)> = Vec::new();
    for (index, group) in spec.groups.iter().enumerate() {
        let units = placement.units_of(&group.name);
        check_connected(spec, &group.name, &units)?;
        let exit = if index % 2 == 0 { Exit::Up } else { Exit::Down };
        let (column, row) = exit_unit(&units, exit, placement.columns);
        let (cx, cy) = centre(column, row);
        let half = STRAP_NM / 2;
        let rail = match exit {
            Exit::Up => Rect::new(cx - half, cy - half, cx + half, bbox.y1),
            Exit::Down => Rect::new(cx - half, bbox.y0, cx + half, cy + half),
        };
        for (other, other_column, y0, y1) in &rails {
            if *other_column == column && rail.y0 < *y1 && *y0 < rail.y1 {
                return Err(Error::in_file(
                    &spec.path,
                    format!("groups {other} and {} would leave the array through the same column", group.name),
                ));
            }
        }
        rails.push((group.name.clone(), column, rail.y0, rail.y1));
        drawing.rect("met2", rail);
        drawing.vias(Rect::square(cx, cy, half))?;

        let pin = match exit {
            Exit::Up => Rect::new(rail.x0, guard_inner.y1, rail.x1, rail.y1),
            Exit::Down => Rect::new(rail.x0, rail.y0, rail.x1, guard_inner.y0),
        };
        let inside = match exit {
            Exit::Up => Rect::new(rail.x0, rail.y0, rail.x1, guard_inner.y1),
            Exit::Down => Rect::new(rail.x0, guard_inner.y0, rail.x1, rail.y1),
        };
        drawing.rect("met2_pin", pin);
        obstructions.push(Shape { layer: "met2", rect: inside });
        let Terminals::Pnp { emitter } = &group.terminals else {
            return Err(Error::in_file(&spec.path, "the pnp drawer was handed a group of another kind"));
        };
        labels.push(Label {
            layer: "met2_label",
            text: emitter.clone(),
            x: (pin.x0 + pin.x1) / 2,
            y: (pin.y0 + pin.y1) / 2,
        });
        pins.push(Pin { port: emitter.clone(), metal: "met2", ground: false, rects: vec![pin] });
    }

    // Ground port on the guard ring
    let (label, pin) = ring_pin(&mut drawing, ring_parts(guard_outer, guard_inner), &ring.port, true);
    labels.push(label);
    pins.push(pin);

    drawing.rect("boundary", bbox);

    Ok(Layout::at_origin(&spec.cell, &drawing.shapes, labels, pins, &obstructions, bbox))
}

fn draw_unit(drawing: &mut Drawing, plan: &UnitPlan, cx: i64, cy: i64, active: bool) -> Result<()> {
    let tech = drawing.tech;
    let emitter = Rect::square(cx, cy, plan.emitter);
    let base_outer = Rect::square(cx, cy, plan.base_outer);
    let base_inner = Rect::square(cx, cy, plan.base_inner);
    let cell = Rect::square(cx, cy, plan.pitch / 2);

    // Emitter
    drawing.rect("diff", emitter);
    drawing.rect("psdm", Rect::square(cx, cy, plan.implant_edge));
    let enclosure = tech.rule("licon.5c")?.max(tech.rule("li.5")?);
    drawing.licons(emitter, enclosure)?;

    // Base
    drawing.rect("nwell", Rect::square(cx, cy, plan.nwell));
    drawing.ring("tap", base_outer, base_inner);
    drawing.ring("nsdm", Rect::square(cx, cy, plan.nsdm_outer), Rect::square(cx, cy, plan.implant_edge));
    for part in ring_parts(base_outer, base_inner) {
        drawing.licons(part, tech.rule("licon.7")?)?;
    }

    // Local interconnect: bases and collectors on the ground sheet, a dummy's emitter too
    if active {
        drawing.rect("li1", emitter);
        drawing.ring("li1", cell, base_inner);
    } else {
        drawing.rect("li1", cell);
    }

    // Emitter pad
    drawing.rect("met1", emitter);
    drawing.mcons(emitter)?;
    Ok(())
}

/// The unit a group's rail leaves from: its top or bottom row, nearest the middle column.
fn exit_unit(units: &[(usize, usize)], exit: Exit, columns: usize) -> (usize, usize) {
    let row = match exit {
        Exit::Up => units.iter().map(|unit| unit.1).max(),
        Exit::Down => units.iter().map(|unit| unit.1).min(),
    }
    .unwrap_or(0);
    let middle = (columns as i64 - 1) as f64 / 2.0;
    let mut candidates: Vec<(usize, usize)> = units.iter().copied().filter(|unit| unit.1 == row).collect();
    candidates.sort_by(|a, b| {
        let da = (a.0 as f64 - middle).abs();
        let db = (b.0 as f64 - middle).abs();
        da.partial_cmp(&db).unwrap().then(a.0.cmp(&b.0))
    });
    candidates[0]
}

/// A group's units must touch side by side, because the straps join neighbours only.
fn check_connected(spec: &Spec, group: &str, units: &[(usize, usize)]) -> Result<()> {
    if units.is_empty() {
        return Err(Error::in_file(&spec.path, format!("group {group} has no unit in the placement map")));
    }
    let mut reached = vec![units[0]];
    let mut index = 0;
    while index < reached.len() {
        let (column, row) = reached[index];
        for unit in units {
            let touching = unit.0.abs_diff(column) + unit.1.abs_diff(row) == 1;
            if touching && !reached.contains(unit) {
                reached.push(*unit);
            }
        }
        index += 1;
    }
    if reached.len() != units.len() {
        return Err(Error::in_file(
            &spec.path,
            format!("the units of group {group} do not all touch side by side, so the met1 straps cannot join them"),
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn exit_unit_is_nearest_the_middle_in_either_order() {
        println!("layout: the exit unit is the top or bottom row's unit nearest the middle column, in either order");
        let mut units = vec![(1, 1), (2, 1), (3, 1), (1, 3), (3, 3), (2, 3)];
        assert_eq!(exit_unit(&units, Exit::Down, 5), (2, 1));
        assert_eq!(exit_unit(&units, Exit::Up, 5), (2, 3));
        units.reverse();
        assert_eq!(exit_unit(&units, Exit::Down, 5), (2, 1));
        assert_eq!(exit_unit(&units, Exit::Up, 5), (2, 3));
    }

    #[test]
    fn exit_unit_breaks_ties_towards_the_lower_column() {
        println!("layout: two units equally near the middle give the lower column, in either order");
        let mut units = vec![(1, 0), (2, 0)];
        assert_eq!(exit_unit(&units, Exit::Up, 4), (1, 0));
        units.reverse();
        assert_eq!(exit_unit(&units, Exit::Up, 4), (1, 0));
    }

    #[test]
    fn unit_plan_follows_the_rules() {
        println!("layout: the unit's distances come from the rule table, pitch 6.39 um");
        let tech = Tech::for_kit(&nil_drift_base::testing::root(), "sky130").unwrap();
        let plan = UnitPlan::new(&tech, 3400).unwrap();
        assert_eq!(plan.emitter, 1700);
        assert_eq!(plan.base_inner, 1700 + 270);
        assert_eq!(plan.base_outer, 1970 + 170 + 2 * 120);
        assert_eq!(plan.nwell, plan.base_outer + 180);
        assert_eq!(plan.collector_inner, plan.nwell + 130);
        assert_eq!(plan.pitch, 2 * plan.nwell + 1270);
        assert_eq!(plan.strip_half(), 505);
    }
}
