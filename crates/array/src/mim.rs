// MIM unit arrays

use super::layout::{ring_parts, ring_pin, Drawing, Label, Layout, Pin, Rect, Shape};
use super::pattern::{Placement, Slot};
use super::spec::{Guard, RingKind, Spec, Terminals, Unit};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::tech::Tech;

/// Width of a spine, and of a track where the unit has room for it.
const WIRE_NM: i64 = 1000;

/// One unit cell, lower left at the origin, all distances derived from the rules.
#[derive(Debug, Clone, Copy)]
pub struct UnitPlan {
    pub pitch: i64,
    /// The bottom plate on met3, with a margin on its left for a column of vias.
    pub plate: Rect,
    pub capm: Rect,
    /// Span in x of the via column on the plate's margin: via2 to the met2 track, and a
    /// dummy's via3 that ties its top plate to its bottom plate.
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

        // Margin on the plate's left for one column of via2 or via3
        let capm_space = tech.rule("capm.8")?.max(tech.rule("capm.5")?);
        let cut = tech.rule("via2.1a")?.max(tech.rule("via3.1")?);
        let plate_enclosure = tech.rule("m3.4")?.max(tech.rule("via3.4")?);
        let margin = capm_space + cut + plate_enclosure;
        let pitch = side + enclosure + margin + plate_gap;

        // Place the plate in the cell, half the gap on either side
        let grid = tech.grid_nm;
        let height = side + 2 * enclosure;
        let x0 = (plate_gap / 2).div_euclid(grid) * grid;
        let y0 = ((pitch - height) / 2).div_euclid(grid) * grid;
        let plate = Rect::new(x0, y0, x0 + margin + side + enclosure, y0 + height);
        let capm = Rect::new(plate.x0 + margin, plate.y0 + enclosure, plate.x0 + margin + side, plate.y1 - enclosure);
        let landing = (plate.x0 + plate_enclosure, capm.x0 - capm_space);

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
        if landing.1 - landing.0 < cut {
            return Err(Error::new("the plate's margin has no room for its column of vias"));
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

/// Nets that play one role, in group order; the dummies' net ends the bottom ones, because a
/// dummy's top plate is tied to its own bottom plate.
fn role_nets(spec: &Spec, placement: &Placement, top: bool) -> Result<Vec<String>> {
    let mut nets: Vec<String> = Vec::new();
    for group in &spec.groups {
        let (top_net, bottom_net) = group_nets(spec, &group.name)?;
        let net = if top { top_net } else { bottom_net };
        if !nets.contains(&net) {
            nets.push(net);
        }
    }
    if !top && has_dummy(placement) && !nets.contains(&spec.dummy_port) {
        nets.push(spec.dummy_port.clone());
    }
    Ok(nets)
}

fn has_dummy(placement: &Placement) -> bool {
    placement.positions().any(|(_, _, slot)| *slot == Slot::Dummy)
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
    let plan = UnitPlan::new(tech, side_nm).map_err(|err| Error::in_file(&spec.path, err.message))?;
    let pitch = plan.pitch;
    let grid = tech.grid_nm;
    let (via2, via2_space, via2_enclosure) = (tech.rule("via2.1a")?, tech.rule("via2.2")?, tech.rule("via2.5")?);
    let (via3, via3_space, met4_enclosure) = (tech.rule("via3.1")?, tech.rule("via3.2")?, tech.rule("m4.3")?);
    let met3_enclosure = tech.rule("via3.5")?;

    // Track slots, one for each net in each role, the same in every row; the last top slot
    // holds the dummies' own straps
    let top_nets = role_nets(spec, placement, true)?;
    let bottom_nets = role_nets(spec, placement, false)?;
    let top_count = top_nets.len() + usize::from(has_dummy(placement));
    let top_tracks = tracks(plan.top_band, top_count, tech.rule("m4.2")?, via3 + 2 * met4_enclosure, grid)
        .map_err(|err| Error::in_file(&spec.path, format!("met4 tracks over a {} um unit: {}", side_nm as f64 / 1000.0, err.message)))?;
    let bottom_tracks = tracks(plan.bottom_band, bottom_nets.len(), tech.rule("m2.2")?, via2 + 2 * via2_enclosure, grid)
        .map_err(|err| Error::in_file(&spec.path, format!("met2 tracks under a {} um unit: {}", side_nm as f64 / 1000.0, err.message)))?;
    let top_slot = |net: &str| top_nets.iter().position(|other| other == net).unwrap_or(0);
    let bottom_slot = |net: &str| bottom_nets.iter().position(|other| other == net).unwrap_or(0);

    // Spines left of the array, clear of the first column's capm: one for each port, and none
    // for a ring's port that no plate uses
    let ring_port = spec.guard.as_ref().map(|ring| ring.port.clone());
    let spine_nets: Vec<String> = spec
        .ports()
        .into_iter()
        .filter(|net| Some(net) != ring_port.as_ref() || top_nets.contains(net) || bottom_nets.contains(net))
        .collect();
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
    let inset = tech.rule("capm.4")?;
    let mut drawing = Drawing { tech, shapes: Vec::new() };

    // Units
    for (column, row, slot) in placement.positions() {
        let (dx, dy) = (column as i64 * pitch, row as i64 * pitch);
        let (top, bottom) = slot_nets(spec, slot)?;
        let plate = plan.plate.shifted(dx, dy);
        let capm = plan.capm.shifted(dx, dy);
        drawing.rect("met3", plate);
        drawing.rect("capm", capm);

        // Join the top plate to its met4 track, or a dummy's to its own bottom plate
        let (y0, y1) = match slot {
            Slot::Unit(_) => top_tracks[top_slot(&top)],
            Slot::Dummy => top_tracks[top_count - 1],
        };
        let region = Rect::new(capm.x0 + inset, dy + y0 + met4_enclosure, capm.x1 - inset, dy + y1 - met4_enclosure);
        cuts_within(&mut drawing, "via3", region, via3, via3_space)?;
        if *slot == Slot::Dummy {
            let tie = Rect::new(dx + plan.landing.0, region.y0, dx + plan.landing.1, region.y1);
            cuts_within(&mut drawing, "via3", tie, via3, via3_space)?;
            drawing.rect("met4", Rect::new(tie.x0 - met4_enclosure, dy + y0, region.x1 + met4_enclosure, dy + y1));
        }

        // Join the bottom plate to its met2 track
        let (y0, y1) = bottom_tracks[bottom_slot(&bottom)];
        let region = Rect::new(dx + plan.landing.0, dy + y0 + via2_enclosure, dx + plan.landing.1, dy + y1 - via2_enclosure);
        cuts_within(&mut drawing, "via2", region, via2, via2_space)?;
    }

    // Tracks of each row, from their spine to the last unit that needs them
    let mut spine_low: Vec<Option<i64>> = vec![None; spine_nets.len()];
    for row in 0..placement.rows {
        let dy = row as i64 * pitch;
        let mut row_top: Vec<(String, i64)> = Vec::new();
        let mut row_bottom: Vec<(String, i64)> = Vec::new();
        for column in 0..placement.columns {
            let dx = column as i64 * pitch;
            let slot = placement.get(column, row);
            let (top, bottom) = slot_nets(spec, slot)?;
            if *slot != Slot::Dummy {
                reach(&mut row_top, &top, dx + plan.capm.x1 - inset + met4_enclosure);
            }
            reach(&mut row_bottom, &bottom, dx + plan.landing.1 + via2_enclosure);
        }
        for (net, end) in &row_top {
            let (y0, y1) = top_tracks[top_slot(net)];
            let (x0, x1) = spine_x(net);
            drawing.rect("met4", Rect::new(x0, dy + y0, *end, dy + y1));
            let region =
                Rect::new(x0 + met3_enclosure, dy + y0 + met4_enclosure, x1 - met3_enclosure, dy + y1 - met4_enclosure);
            cuts_within(&mut drawing, "via3", region, via3, via3_space)?;
            lower(&mut spine_low, &spine_nets, net, dy + y0);
        }
        for (net, end) in &row_bottom {
            let (y0, y1) = bottom_tracks[bottom_slot(net)];
            let (x0, x1) = spine_x(net);
            drawing.rect("met2", Rect::new(x0, dy + y0, *end, dy + y1));
            let region =
                Rect::new(x0 + via2_enclosure, dy + y0 + via2_enclosure, x1 - via2_enclosure, dy + y1 - via2_enclosure);
            cuts_within(&mut drawing, "via2", region, via2, via2_space)?;
            lower(&mut spine_low, &spine_nets, net, dy + y0);
        }
    }

    // Guard ring around the array, if the spec asks for one
    let content = Rect::new(spine_x(&spine_nets[0]).0, 0, width, height);
    let mut labels = Vec::new();
    let mut pins = Vec::new();
    let mut frame = content;
    let mut ring_top = None;
    if let Some(ring) = &spec.guard {
        let drawn = draw_ring(&mut drawing, spec, ring, content)?;
        frame = drawn.frame;
        ring_top = Some(drawn.parts[1]);
        let (label, pin) = ring_pin(&mut drawing, drawn.parts, &ring.port, true);
        labels.push(label);
        pins.push(pin);
    }

    // Spines, each with its pin above the array and ring; the ring's net drops onto the ring
    let pin_low = frame.y1;
    let top_edge = pin_low + WIRE_NM;
    for (index, net) in spine_nets.iter().enumerate() {
        let (x0, x1) = spine_x(net);
        let low = spine_low[index].unwrap_or(pin_low);
        if let (Some(part), true) = (ring_top, Some(net) == ring_port.as_ref()) {
            drawing.rect("met3", Rect::new(x0, low, x1, part.y1));
            via_stack(&mut drawing, Rect::new(x0, part.y0, x1, part.y1))?;
            continue;
        }
        drawing.rect("met3", Rect::new(x0, low, x1, top_edge));
        let pin = Rect::new(x0, pin_low, x1, top_edge);
        drawing.rect("met3_pin", pin);
        labels.push(Label { layer: "met3_label", text: net.clone(), x: (x0 + x1) / 2, y: (pin_low + top_edge) / 2 });
        pins.push(Pin { port: net.clone(), metal: "met3", ground: net == spec.ring_port(), rects: vec![pin] });
    }

    let bbox = Rect::new(frame.x0, frame.y0, frame.x1, top_edge);
    drawing.rect("boundary", bbox);
    let below_pins = Rect::new(bbox.x0, bbox.y0, bbox.x1, pin_low);
    let mut obstructions = vec![
        Shape { layer: "met2", rect: below_pins },
        Shape { layer: "met3", rect: below_pins },
        Shape { layer: "met4", rect: below_pins },
    ];
    if spec.guard.is_some() {
        obstructions.insert(0, Shape { layer: "li1", rect: below_pins });
    }

    // Report the drawn unit beside the asked one
    let um = |nm: i64| nm as f64 / 1000.0;
    println!(
        "array: {} capm {} x {} um for unit_um {}, pitch {} um, {} x {} units, cell {} x {} um",
        spec.cell,
        um(plan.capm.width()),
        um(plan.capm.height()),
        um(side_nm),
        um(pitch),
        placement.columns,
        placement.rows,
        um(bbox.width()),
        um(bbox.height())
    );

    Ok(Layout::at_origin(&spec.cell, &drawing.shapes, labels, pins, &obstructions, bbox))
}

/// A drawn guard ring: its four sides on tap, li1 and met1, and the outline of its implant or well.
struct Ring {
    parts: [Rect; 4],
    frame: Rect,
}

/// Draw a tap ring of the spec's width around `inner`, with its contacts up to met1.
fn draw_ring(drawing: &mut Drawing, spec: &Spec, ring: &Guard, inner: Rect) -> Result<Ring> {
    let tech = drawing.tech;
    let width = ring.width_nm;
    let least = (tech.rule("licon.1")? + 2 * tech.rule("licon.7")?)
        .max(tech.rule("ct.1")? + 2 * tech.rule("m1.5")?)
        .max(tech.rule("via.1a")? + 2 * tech.rule("via.5a")?.max(tech.rule("m2.5")?))
        .max(tech.rule("via2.1a")? + 2 * tech.rule("via2.5")?.max(tech.rule("m3.4")?));
    if width < least {
        return Err(Error::in_file(
            &spec.path,
            format!("guard_ring.width_um must be at least {} um, for its contacts and the via stack", least as f64 / 1000.0),
        ));
    }
    let grow = |rect: Rect, by: i64| Rect::new(rect.x0 - by, rect.y0 - by, rect.x1 + by, rect.y1 + by);
    let outer = grow(inner, width);

    // Tap with its implant, and an n-well under an n+ ring
    drawing.ring("tap", outer, inner);
    let mut frame = match ring.kind {
        RingKind::Ptap => {
            let psd = tech.rule("psd.5a")?;
            drawing.ring("psdm", grow(outer, psd), grow(inner, -psd));
            grow(outer, psd)
        }
        RingKind::Ntap => {
            let nsd = tech.rule("nsd.5a")?;
            drawing.ring("nsdm", grow(outer, nsd), grow(inner, -nsd));
            grow(outer, nsd)
        }
    };
    if ring.kind == RingKind::Ntap {
        let well = tech.rule("diff/tap.10")?;
        if width + 2 * well < tech.rule("nwell.1")? {
            return Err(Error::in_file(&spec.path, "an ntap ring this narrow leaves its n-well narrower than nwell.1"));
        }
        drawing.ring("nwell", grow(outer, well), grow(inner, -well));
        frame = grow(outer, well.max(tech.rule("nsd.5a")?));
    }

    // Contacts up to met1
    drawing.ring("li1", outer, inner);
    drawing.ring("met1", outer, inner);
    let parts = ring_parts(outer, inner);
    for part in parts {
        drawing.licons(part, tech.rule("licon.7")?)?;
        drawing.mcons(part)?;
    }
    Ok(Ring { parts, frame })
}

/// Join met1 to met3 through a met2 pad, inside `area`.
fn via_stack(drawing: &mut Drawing, area: Rect) -> Result<()> {
    let tech = drawing.tech;
    drawing.rect("met2", area);
    drawing.vias(area)?;
    let inset = tech.rule("via2.5")?.max(tech.rule("m3.4")?);
    let region = Rect::new(area.x0 + inset, area.y0 + inset, area.x1 - inset, area.y1 - inset);
    cuts_within(drawing, "via2", region, tech.rule("via2.1a")?, tech.rule("via2.2")?)
}

/// Note how far right a row's track must run for a net.
fn reach(ends: &mut Vec<(String, i64)>, net: &str, x: i64) {
    match ends.iter_mut().find(|(other, _)| other == net) {
        Some(entry) => entry.1 = entry.1.max(x),
        None => ends.push((net.to_string(), x)),
    }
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
        Tech::for_kit(&nil_drift_base::testing::root(), "sky130").unwrap()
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

    #[test]
    fn track_reach_is_the_furthest_unit_in_either_order() {
        println!("mim: a row's track runs to its furthest unit, whichever comes first");
        for order in [[4_000, 9_000], [9_000, 4_000]] {
            let mut ends = Vec::new();
            for x in order {
                reach(&mut ends, "ta", x);
            }
            reach(&mut ends, "tb", 1_000);
            assert_eq!(ends, vec![("ta".to_string(), 9_000), ("tb".to_string(), 1_000)]);
        }
    }

    #[test]
    fn spine_reaches_the_lowest_track_in_either_order() {
        println!("mim: a spine runs down to its lowest track, whichever comes first; other spines keep theirs");
        let nets = vec!["ta".to_string(), "vss".to_string()];
        for order in [[7_000, 2_000], [2_000, 7_000]] {
            let mut low = vec![None; 2];
            for y in order {
                lower(&mut low, &nets, "vss", y);
            }
            assert_eq!(low, vec![None, Some(2_000)]);
        }
    }
}
