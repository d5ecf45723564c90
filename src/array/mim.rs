// MIM unit arrays

use super::layout::{Drawing, Label, Layout, Pin, Rect, Shape};
use super::pattern::{Placement, Slot};
use super::spec::{Spec, Terminals, Unit};
use crate::error::{Error, Result};
use crate::tech::Tech;

/// Width of a spine, and of a track where the unit has room for it.
const WIRE_NM: i64 = 1000;

/// One unit cell, lower left at the origin, all distances derived from the rules.
#[derive(Debug, Clone, Copy)]
pub struct UnitPlan {
    pub pitch: i64,
    /// The bottom plate on met3, with a margin on its left for the via2 column.
    pub plate: Rect,
    pub capm: Rect,
    /// Span in x of the via2 column on the plate's margin.
    pub landing: (i64, i64),
    /// Span in y that the met4 tracks over the capm share.
    pub top_band: (i64, i64),
    /// Span in y that the met2 tracks under the plate share.
    pub bottom_band: (i64, i64),
    /// Least distance from a capm to met3 of another plate or net.
    pub clearance: i64,
}

impl UnitPlan {
    pub fn new(tech: &Tech, side: i64) -> Result<UnitPlan> {
        if side < tech.rule("capm.1")? {
            return Err(Error::new(format!(
                "a MIM unit of {} um is narrower than capm.1 ({} um)",
                side as f64 / 1000.0,
                tech.rule("capm.1")? as f64 / 1000.0
            )));
        }
        let enclosure = tech.rule("capm.3")?;

        // Keep other met3 off a capm by the bottom-plate spacing plus the plate's enclosure,
        // because Magic measures capm.11 that way and that is wider than the manual's figure
        let clearance = (tech.rule("capm.2b")? + enclosure).max(tech.rule("capm.11")?).max(tech.rule("capm.5")?);
        let plate_gap = (clearance - enclosure).max(tech.rule("m3.3c")?);

        // Margin on the plate's left for one via2 column
        let margin = tech.rule("capm.8")? + tech.rule("via2.1a")? + tech.rule("m3.4")?;
        let pitch = side + enclosure + margin + plate_gap;

        // Place the plate in the cell, half the gap on either side
        let grid = tech.grid_nm;
        let height = side + 2 * enclosure;
        let x0 = (plate_gap / 2).div_euclid(grid) * grid;
        let y0 = ((pitch - height) / 2).div_euclid(grid) * grid;
        let plate = Rect::new(x0, y0, x0 + margin + side + enclosure, y0 + height);
        let capm = Rect::new(plate.x0 + margin, plate.y0 + enclosure, plate.x0 + margin + side, plate.y1 - enclosure);
        let landing = (plate.x0 + tech.rule("m3.4")?, capm.x0 - tech.rule("capm.8")?);

        // Bands for the tracks: via3 stays capm.4 inside the capm, via2 m3.4 inside the plate
        let top_inset = tech.rule("capm.4")? - tech.rule("m4.3")?;
        let top_band = (capm.y0 + top_inset, capm.y1 - top_inset);
        let bottom_inset = (tech.rule("m3.4")? - tech.rule("via2.5")?).max(0);
        let bottom_band = (plate.y0 + bottom_inset, plate.y1 - bottom_inset);

        let plan = UnitPlan { pitch, plate, capm, landing, top_band, bottom_band, clearance };

        // Neighbouring bottom plates, each taken as its capm and enclosure, keep capm.2b
        let capm_gap = (pitch - plate.width()) + margin;
        if capm_gap - 2 * enclosure < tech.rule("capm.2b")? || pitch - plate.height() < tech.rule("capm.2b")? {
            return Err(Error::new("the MIM unit plan leaves neighbouring bottom plates closer than capm.2b"));
        }
        if landing.1 - landing.0 < tech.rule("via2.1a")? {
            return Err(Error::new("the plate's margin has no room for its via2 column"));
        }
        Ok(plan)
    }
}

/// Split a band into equal tracks no wider than `WIRE_NM`, spaced by at least `space`,
/// with the room left over spread evenly around them. Fails when a track would be narrower
/// than `least`.
pub fn tracks(band: (i64, i64), count: usize, space: i64, least: i64, grid: i64) -> Result<Vec<(i64, i64)>> {
    let span = band.1 - band.0;
    let number = count as i64;
    if number == 0 {
        return Ok(Vec::new());
    }
    let room = span - (number - 1) * space;
    let width = WIRE_NM.min((room / number).div_euclid(grid) * grid);
    if width < least {
        return Err(Error::new(format!(
            "{count} tracks of at least {} um do not fit in {} um",
            least as f64 / 1000.0,
            span as f64 / 1000.0
        )));
    }
    let spare = room - number * width;
    let extra = (spare / (number + 1)).div_euclid(grid) * grid;
    Ok((0..number)
        .map(|index| {
            let y0 = band.0 + extra + index * (width + space + extra);
            (y0, y0 + width)
        })
        .collect())
}

/// Nets that play one role (top or bottom), in group order, the dummies' net last.
fn role_nets(spec: &Spec, placement: &Placement, top: bool) -> Result<Vec<String>> {
    let mut nets: Vec<String> = Vec::new();
    for group in &spec.groups {
        let (top_net, bottom_net) = group_nets(spec, &group.name)?;
        let net = if top { top_net } else { bottom_net };
        if !nets.contains(&net) {
            nets.push(net);
        }
    }
    let has_dummy = placement.positions().any(|(_, _, slot)| *slot == Slot::Dummy);
    if has_dummy && !nets.contains(&spec.dummy_port) {
        nets.push(spec.dummy_port.clone());
    }
    Ok(nets)
}

fn group_nets(spec: &Spec, name: &str) -> Result<(String, String)> {
    match spec.group(name).map(|group| &group.terminals) {
        Some(Terminals::Mim { top, bottom }) => Ok((top.clone(), bottom.clone())),
        Some(_) => Err(Error::in_file(&spec.path, format!("group {name} is not a MIM group"))),
        None => Err(Error::in_file(&spec.path, format!("'{name}' in the placement map is no group"))),
    }
}

/// The top and bottom net of one position of the map; a dummy ties both plates to its port.
fn slot_nets(spec: &Spec, slot: &Slot) -> Result<(String, String)> {
    match slot {
        Slot::Unit(name) => group_nets(spec, name),
        Slot::Dummy => Ok((spec.dummy_port.clone(), spec.dummy_port.clone())),
    }
}

/// Fill a region with a centred grid of cuts that lie wholly inside it.
fn cuts_within(drawing: &mut Drawing, layer: &'static str, region: Rect, size: i64, space: i64) -> Result<()> {
    if region.width() < size || region.height() < size {
        return Err(Error::new(format!("no {layer} cut fits in a region of {} x {} nm", region.width(), region.height())));
    }
    drawing.cuts(layer, region, size, space, 0);
    Ok(())
}

pub fn draw(spec: &Spec, tech: &Tech, placement: &Placement) -> Result<Layout> {
    let Unit::Mim { side_nm } = spec.unit else {
        return Err(Error::in_file(&spec.path, "the MIM drawer was handed a unit of another kind"));
    };
    if spec.guard.is_some() {
        return Err(Error::in_file(&spec.path, "the MIM drawer draws no guard ring; leave [guard_ring] out"));
    }
    let plan = UnitPlan::new(tech, side_nm).map_err(|err| Error::in_file(&spec.path, err.message))?;
    let pitch = plan.pitch;
    let grid = tech.grid_nm;
    let (via2, via2_space, via2_enclosure) = (tech.rule("via2.1a")?, tech.rule("via2.2")?, tech.rule("via2.5")?);
    let (via3, via3_space, met4_enclosure) = (tech.rule("via3.1")?, tech.rule("via3.2")?, tech.rule("m4.3")?);
    let met3_enclosure = tech.rule("via3.5")?;

    // Track slots, one for each net in each role, the same in every row
    let top_nets = role_nets(spec, placement, true)?;
    let bottom_nets = role_nets(spec, placement, false)?;
    let top_tracks = tracks(plan.top_band, top_nets.len(), tech.rule("m4.2")?, via3 + 2 * met4_enclosure, grid)
        .map_err(|err| Error::in_file(&spec.path, format!("met4 tracks over a {} um unit: {}", side_nm as f64 / 1000.0, err.message)))?;
    let bottom_tracks = tracks(plan.bottom_band, bottom_nets.len(), tech.rule("m2.2")?, via2 + 2 * via2_enclosure, grid)
        .map_err(|err| Error::in_file(&spec.path, format!("met2 tracks under a {} um unit: {}", side_nm as f64 / 1000.0, err.message)))?;
    let top_slot = |net: &str| top_nets.iter().position(|other| other == net).unwrap_or(0);
    let bottom_slot = |net: &str| bottom_nets.iter().position(|other| other == net).unwrap_or(0);

    // Spines left of the array, one for each port, clear of the first column's capm
    let spine_nets = spec.ports();
    let spine_space = tech.rule("m3.2")?;
    let spine_right = (plan.capm.x0 - plan.clearance).min(plan.plate.x0 - tech.rule("m3.3c")?);
    let spine_count = spine_nets.len() as i64;
    let spine_x = |net: &str| -> (i64, i64) {
        let index = spine_nets.iter().position(|other| other == net).unwrap_or(0) as i64;
        let x1 = spine_right - (spine_count - 1 - index) * (WIRE_NM + spine_space);
        (x1 - WIRE_NM, x1)
    };

    let width = placement.columns as i64 * pitch;
    let height = placement.rows as i64 * pitch;
    let track_end = width - pitch + plan.plate.x1;
    let mut drawing = Drawing { tech, shapes: Vec::new() };

    // Units
    for (column, row, slot) in placement.positions() {
        let (dx, dy) = (column as i64 * pitch, row as i64 * pitch);
        let (top, bottom) = slot_nets(spec, slot)?;
        let plate = plan.plate.shifted(dx, dy);
        let capm = plan.capm.shifted(dx, dy);
        drawing.rect("met3", plate);
        drawing.rect("capm", capm);

        // Join the top plate to its met4 track
        let (y0, y1) = top_tracks[top_slot(&top)];
        let inset = tech.rule("capm.4")?;
        let region = Rect::new(capm.x0 + inset, dy + y0 + met4_enclosure, capm.x1 - inset, dy + y1 - met4_enclosure);
        cuts_within(&mut drawing, "via3", region, via3, via3_space)?;

        // Join the bottom plate to its met2 track
        let (y0, y1) = bottom_tracks[bottom_slot(&bottom)];
        let region = Rect::new(dx + plan.landing.0, dy + y0 + via2_enclosure, dx + plan.landing.1, dy + y1 - via2_enclosure);
        cuts_within(&mut drawing, "via2", region, via2, via2_space)?;
    }

    // Tracks of each row, from their spine to the last plate
    let mut spine_low: Vec<Option<i64>> = vec![None; spine_nets.len()];
    for row in 0..placement.rows {
        let dy = row as i64 * pitch;
        let mut row_top: Vec<String> = Vec::new();
        let mut row_bottom: Vec<String> = Vec::new();
        for column in 0..placement.columns {
            let (top, bottom) = slot_nets(spec, placement.get(column, row))?;
            if !row_top.contains(&top) {
                row_top.push(top);
            }
            if !row_bottom.contains(&bottom) {
                row_bottom.push(bottom);
            }
        }
        for net in &row_top {
            let (y0, y1) = top_tracks[top_slot(net)];
            let (x0, x1) = spine_x(net);
            drawing.rect("met4", Rect::new(x0, dy + y0, track_end, dy + y1));
            let region =
                Rect::new(x0 + met3_enclosure, dy + y0 + met4_enclosure, x1 - met3_enclosure, dy + y1 - met4_enclosure);
            cuts_within(&mut drawing, "via3", region, via3, via3_space)?;
            lower(&mut spine_low, &spine_nets, net, dy + y0);
        }
        for net in &row_bottom {
            let (y0, y1) = bottom_tracks[bottom_slot(net)];
            let (x0, x1) = spine_x(net);
            drawing.rect("met2", Rect::new(x0, dy + y0, track_end, dy + y1));
            let region =
                Rect::new(x0 + via2_enclosure, dy + y0 + via2_enclosure, x1 - via2_enclosure, dy + y1 - via2_enclosure);
            cuts_within(&mut drawing, "via2", region, via2, via2_space)?;
            lower(&mut spine_low, &spine_nets, net, dy + y0);
        }
    }

    // Spines, each with its pin above the array
    let top_edge = height + WIRE_NM;
    let mut labels = Vec::new();
    let mut pins = Vec::new();
    for (index, net) in spine_nets.iter().enumerate() {
        let (x0, x1) = spine_x(net);
        let low = spine_low[index].unwrap_or(height);
        drawing.rect("met3", Rect::new(x0, low, x1, top_edge));
        let pin = Rect::new(x0, height, x1, top_edge);
        drawing.rect("met3_pin", pin);
        labels.push(Label { layer: "met3_label", text: net.clone(), x: (x0 + x1) / 2, y: (height + top_edge) / 2 });
        pins.push(Pin { port: net.clone(), metal: "met3", ground: *net == spec.dummy_port, rects: vec![pin] });
    }

    let bbox = Rect::new(spine_x(&spine_nets[0]).0, 0, width, top_edge);
    drawing.rect("boundary", bbox);
    let below_pins = Rect::new(bbox.x0, bbox.y0, bbox.x1, height);
    let obstructions = vec![
        Shape { layer: "met2", rect: below_pins },
        Shape { layer: "met3", rect: below_pins },
        Shape { layer: "met4", rect: below_pins },
    ];

    // Move the lower left to the origin
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    let shift = |shape: &Shape| Shape { layer: shape.layer, rect: shape.rect.shifted(dx, dy) };
    let shapes = drawing.shapes.iter().map(shift).collect();
    let obstructions = obstructions.iter().map(shift).collect();
    for label in &mut labels {
        label.x += dx;
        label.y += dy;
    }
    for pin in &mut pins {
        pin.rects = pin.rects.iter().map(|rect| rect.shifted(dx, dy)).collect();
    }
    Ok(Layout { cell: spec.cell.clone(), shapes, labels, pins, obstructions, bbox: bbox.shifted(dx, dy) })
}

/// Note the lowest track a spine must reach.
fn lower(low: &mut [Option<i64>], nets: &[String], net: &str, y: i64) {
    if let Some(index) = nets.iter().position(|other| other == net) {
        low[index] = Some(low[index].map_or(y, |old| old.min(y)));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::for_kit(std::path::Path::new(env!("CARGO_MANIFEST_DIR")), "sky130").unwrap()
    }

    #[test]
    fn unit_plan_follows_the_rules() {
        println!("mim: the unit's distances come from the rule table, pitch 20.745 um for 19 um and 9.245 um for 7.5 um");
        let tech = tech();
        let plan = UnitPlan::new(&tech, 19_000).unwrap();
        assert_eq!(plan.clearance, 1200 + 140);
        assert_eq!(plan.plate.x0, 600);
        assert_eq!(plan.capm.x0 - plan.plate.x0, 140 + 200 + 65);
        assert_eq!(plan.plate.x1 - plan.capm.x1, 140);
        assert_eq!(plan.capm.width(), 19_000);
        assert_eq!(plan.capm.height(), 19_000);
        assert_eq!(plan.pitch, 19_000 + 140 + 405 + 1200);
        assert_eq!(plan.landing, (600 + 65, plan.capm.x0 - 140));
        assert_eq!(plan.top_band, (plan.capm.y0 + 75, plan.capm.y1 - 75));
        assert_eq!(plan.bottom_band, (plan.plate.y0, plan.plate.y1));
        assert_eq!(UnitPlan::new(&tech, 7_500).unwrap().pitch, 9_245);
    }

    #[test]
    fn neighbours_keep_the_plate_rules() {
        println!("mim: a neighbour's plate is capm.2b + capm.3 from a capm, and bottom plates capm.2b apart, in x and y");
        let plan = UnitPlan::new(&tech(), 7_500).unwrap();
        let right = plan.plate.shifted(plan.pitch, 0);
        let above = plan.plate.shifted(0, plan.pitch);
        assert!(right.x0 - plan.capm.x1 >= plan.clearance);
        assert!(above.y0 - plan.capm.y1 >= plan.clearance);
        assert!(above.y0 - plan.plate.y1 >= 1200);
    }

    #[test]
    fn unit_below_capm_1_is_refused() {
        println!("mim: a unit of 0.995 um, just under capm.1, is refused; 1 um is drawn");
        let tech = tech();
        let err = UnitPlan::new(&tech, 995).unwrap_err();
        println!("  {}", err.message);
        assert!(err.message.contains("capm.1"));
        assert!(UnitPlan::new(&tech, 1_000).is_ok());
    }

    #[test]
    fn tracks_take_the_narrower_of_the_wire_and_the_share() {
        println!("mim: a track is the wire width where the band is wide, the band's share where it is narrow");
        let wide = tracks((0, 10_000), 2, 300, 330, 5).unwrap();
        assert_eq!(wide.iter().map(|(y0, y1)| y1 - y0).collect::<Vec<_>>(), vec![1000, 1000]);
        let narrow = tracks((0, 1_500), 2, 300, 330, 5).unwrap();
        assert_eq!(narrow.iter().map(|(y0, y1)| y1 - y0).collect::<Vec<_>>(), vec![600, 600]);
    }

    #[test]
    fn tracks_keep_their_spacing_and_the_band() {
        println!("mim: three tracks in an odd band keep the spacing and stay inside it, on the grid");
        let band = (1_005, 8_330);
        let list = tracks(band, 3, 300, 330, 5).unwrap();
        assert_eq!(list.len(), 3);
        assert!(list[0].0 >= band.0 && list[2].1 <= band.1);
        for pair in list.windows(2) {
            assert!(pair[1].0 - pair[0].1 >= 300);
        }
        assert!(list.iter().all(|(y0, y1)| y0 % 5 == 0 && y1 % 5 == 0));
    }

    #[test]
    fn track_just_under_the_least_width_is_refused() {
        println!("mim: two tracks that would be 325 nm where 330 nm are needed are refused; 330 nm are drawn");
        let err = tracks((0, 950), 2, 300, 330, 5).unwrap_err();
        println!("  {}", err.message);
        assert!(tracks((0, 960), 2, 300, 330, 5).is_ok());
    }
}
