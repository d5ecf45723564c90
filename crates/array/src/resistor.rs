// Poly resistor segment arrays

use std::collections::{BTreeMap, BTreeSet};

use super::layout::{guard_ring, ring_parts, ring_pin, Drawing, Label, Layout, Pin, Rect, Shape};
use super::pattern::{Placement, Slot};
use super::spec::{Spec, Terminals, Unit};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::tech::Tech;

/// Distances of one segment and of the routing channels, all derived from the rules.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct SegmentPlan {
    /// Poly width of the body and of both heads.
    pub width: i64,
    /// Body between the heads, under the poly resistor marker.
    pub body: i64,
    /// Poly beyond the body at each end, holding one licon slot.
    pub head: i64,
    pub slot_width: i64,
    pub slot_length: i64,
    /// Poly beyond the slot at the far end of a head.
    pub slot_enclosure: i64,
    /// Local interconnect and met1 beyond the slot.
    pub head_metal: i64,
    pub pitch: i64,
    /// Body and both heads.
    pub span: i64,
    /// Side of a via1 landing, on met1 and met2 alike.
    pub pad: i64,
    pub track_pitch: i64,
    /// From a head's met1 or the ring's to the nearest track.
    pub margin: i64,
    /// Least channel between two rows of segments.
    pub inner_least: i64,
    /// Least distance from a segment's poly to the guard ring's tap.
    pub ring_gap: i64,
}

impl SegmentPlan {
    pub fn new(tech: &Tech, width_nm: i64, body_nm: i64) -> Result<SegmentPlan> {
        let exact = tech.rule("rpm.1b")?;
        if width_nm != exact {
            return Err(Error::new(format!(
                "a 0p35 segment is exactly {} um wide (rpm.1b), not {} um",
                exact as f64 / 1000.0,
                width_nm as f64 / 1000.0
            )));
        }

        // Head: one slotted licon, poly around it
        let slot_width = tech.rule("licon.1b")?;
        let slot_length = tech.rule("licon.1c")?;
        let slot_enclosure = tech.rule("licon.8a")?;
        let head_metal = tech.rule("li.5")?;
        if width_nm < slot_width + 2 * slot_enclosure {
            return Err(Error::new("the segment is too narrow for its licon slot (licon.1b, licon.8a)"));
        }
        let head = slot_length + slot_enclosure;

        // Column pitch: poly, slots side by side, head metal
        let pitch = (width_nm + tech.rule("poly.2")?)
            .max(slot_width + tech.rule("licon.2c")?)
            .max(width_nm + tech.rule("li.3")?)
            .max(width_nm + tech.rule("m1.2")?);

        // Tracks: a via1 landing on met1 and met2
        let pad = tech.rule("via.1a")? + 2 * tech.rule("via.5a")?.max(tech.rule("m2.5")?);
        let metal_space = tech.rule("m1.2")?.max(tech.rule("m2.2")?);
        if width_nm < pad {
            return Err(Error::new("the head's met1 is narrower than a via1 landing"));
        }
        let margin = metal_space;
        let plan = SegmentPlan {
            width: width_nm,
            body: body_nm,
            head,
            slot_width,
            slot_length,
            slot_enclosure,
            head_metal,
            pitch,
            span: body_nm + 2 * head,
            pad,
            track_pitch: pad + metal_space,
            margin,
            inner_least: tech.rule("poly.2")?.max(2 * margin),
            ring_gap: tech.rule("poly.9")?,
        };
        Ok(plan)
    }

    /// Height of a channel that holds `tracks` tracks.
    pub fn channel(&self, tracks: usize, outer: bool) -> i64 {
        let least = if outer { self.ring_gap } else { self.inner_least };
        if tracks == 0 {
            return least;
        }
        let count = tracks as i64;
        (2 * self.margin + count * self.pad + (count - 1) * (self.track_pitch - self.pad)).max(least)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum End {
    Bottom,
    Top,
}

impl End {
    fn other(self) -> End {
        match self {
            End::Bottom => End::Top,
            End::Top => End::Bottom,
        }
    }
}

/// Entry ends of a group's units in map order, each series jump inside one channel.
fn serpentine(units: &[(usize, usize)], first: End) -> Option<Vec<End>> {
    let mut entries = vec![first];
    for pair in units.windows(2) {
        let (previous, next) = (pair[0], pair[1]);
        let exit = entries[entries.len() - 1].other();
        let entry = if next.1 == previous.1 {
            exit
        } else if next.1 + 1 == previous.1 && exit == End::Bottom {
            End::Top
        } else {
            return None;
        };
        entries.push(entry);
    }
    Some(entries)
}

/// The net at each head, keyed by column, row and end.
fn head_nets(spec: &Spec, placement: &Placement) -> Result<BTreeMap<(usize, usize, End), String>> {
    let mut nets = BTreeMap::new();
    let ring = spec.ring_port().to_string();
    for (column, row, slot) in placement.positions() {
        if *slot == Slot::Dummy {
            nets.insert((column, row, End::Bottom), ring.clone());
            nets.insert((column, row, End::Top), ring.clone());
        }
    }

    for group in &spec.groups {
        let Terminals::Resistor { from, to } = &group.terminals else {
            return Err(Error::in_file(&spec.path, "the resistor drawer was handed a group of another kind"));
        };

        // Order the units as the map shows them: top row first, left to right
        let mut units = placement.units_of(&group.name);
        units.sort_by_key(|&(column, row)| (std::cmp::Reverse(row), column));
        if units.is_empty() {
            return Err(Error::in_file(&spec.path, format!("group {} has no unit in the placement map", group.name)));
        }
        let entries = serpentine(&units, End::Top).or_else(|| serpentine(&units, End::Bottom)).ok_or_else(|| {
            Error::in_file(
                &spec.path,
                format!(
                    "the segments of group {} cannot be joined in map order, because a series jump would have to \
                     cross a row; each next segment must sit in the same row, or in the row just below when the \
                     jump leaves at the bottom",
                    group.name
                ),
            )
        })?;

        let count = units.len();
        let node = |step: usize| match step {
            0 => from.clone(),
            step if step == count => to.clone(),
            step => format!("{}_{}", group.name, step),
        };
        for (index, (&(column, row), &entry)) in units.iter().zip(&entries).enumerate() {
            nets.insert((column, row, entry), node(index));
            nets.insert((column, row, entry.other()), node(index + 1));
        }
    }
    Ok(nets)
}

/// A net's stretch of one channel: its columns, with -1 and the column count for the two sides.
#[derive(Debug, Clone, PartialEq, Eq)]
struct Run {
    net: String,
    low: i64,
    high: i64,
    /// Columns where a head of the row below joins the run.
    below: Vec<i64>,
    /// Columns where a head of the row above joins it.
    above: Vec<i64>,
}

/// Give every run a track, counted up from the row below, so that no two runs on one track meet
/// and, in every column, the run of the lower head lies under the run of the upper head.
fn assign_tracks(runs: &[Run]) -> std::result::Result<Vec<usize>, String> {
    let count = runs.len();
    let mut under: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); count];
    for (upper, run) in runs.iter().enumerate() {
        for column in &run.above {
            for (lower, other) in runs.iter().enumerate() {
                if lower != upper && other.below.contains(column) {
                    under[upper].insert(lower);
                }
            }
        }
    }

    let mut levels: Vec<Option<usize>> = vec![None; count];
    let mut level = 0;
    while levels.iter().any(Option::is_none) {
        // Take the runs whose lower neighbours all have tracks, left edge first
        let mut ready: Vec<usize> = (0..count)
            .filter(|&index| levels[index].is_none())
            .filter(|&index| under[index].iter().all(|&lower| levels[lower].is_some_and(|placed| placed < level)))
            .collect();
        ready.sort_by_key(|&index| (runs[index].low, runs[index].high, runs[index].net.clone()));

        let mut end = i64::MIN;
        let mut placed = 0;
        for index in ready {
            if runs[index].low > end {
                levels[index] = Some(level);
                end = runs[index].high;
                placed += 1;
            }
        }
        if placed == 0 {
            let stuck: Vec<&str> =
                (0..count).filter(|&index| levels[index].is_none()).map(|index| runs[index].net.as_str()).collect();
            return Err(format!("nets {} must each lie under another in one channel", stuck.join(", ")));
        }
        level += 1;
    }
    Ok(levels.into_iter().map(|level| level.unwrap_or(0)).collect())
}

/// The runs of one channel. The ring's net in an outer channel needs none, because its heads reach the ring.
fn channel_runs(
    terminals: &[(usize, bool, String)],
    ring: &str,
    pins: &BTreeSet<String>,
    outer: bool,
    columns: usize,
) -> Vec<Run> {
    let mut runs: BTreeMap<&str, Run> = BTreeMap::new();
    for (column, below, net) in terminals {
        if outer && net == ring {
            continue;
        }
        let column = *column as i64;
        let run = runs.entry(net.as_str()).or_insert_with(|| Run {
            net: net.clone(),
            low: column,
            high: column,
            below: Vec::new(),
            above: Vec::new(),
        });
        run.low = run.low.min(column);
        run.high = run.high.max(column);
        if *below {
            run.below.push(column);
        } else {
            run.above.push(column);
        }
    }

    // Send a port to the nearer side, and the ring's net to both sides
    let sides = columns as i64;
    for run in runs.values_mut() {
        if run.net == ring {
            run.low = -1;
            run.high = sides;
        } else if pins.contains(&run.net) {
            if run.low + run.high <= sides - 1 {
                run.low = -1;
            } else {
                run.high = sides;
            }
        }
    }
    runs.into_values().collect()
}

pub fn draw(spec: &Spec, tech: &Tech, placement: &Placement) -> Result<Layout> {
    let Unit::Resistor { w_nm, l_nm } = spec.unit else {
        return Err(Error::in_file(&spec.path, "the resistor drawer was handed a unit of another kind"));
    };
    let plan = SegmentPlan::new(tech, w_nm, l_nm).map_err(|err| Error::in_file(&spec.path, err.message))?;
    let ring = spec.guard.as_ref().ok_or_else(|| Error::in_file(&spec.path, "a resistor array needs a guard ring"))?;
    if spec.dummy_port != ring.port {
        return Err(Error::in_file(
            &spec.path,
            format!("the resistor drawer ties dummies to the ring's port {}, not to {}", ring.port, spec.dummy_port),
        ));
    }
    let implant = if spec.device.name.contains("xhigh_po") {
        "urpm"
    } else if spec.device.name.contains("high_po") {
        "rpm"
    } else {
        return Err(Error::in_file(&spec.path, format!("no poly implant is known for {}", spec.device.name)));
    };
    let ring_least = (tech.rule("licon.1")? + 2 * tech.rule("licon.7")?).max(plan.pad);
    if ring.width_nm < ring_least {
        return Err(Error::in_file(
            &spec.path,
            format!(
                "guard_ring.width_um must be at least {} um, a tap contact or a via1 landing",
                ring_least as f64 / 1000.0
            ),
        ));
    }

    let columns = placement.columns;
    let rows = placement.rows;
    let ring_net = ring.port.as_str();
    let pins: BTreeSet<String> =
        spec.groups.iter().flat_map(|group| group.terminals.nets()).map(str::to_string).collect();

    // Nets and tracks of every channel, channel k under row k
    let nets = head_nets(spec, placement)?;
    let mut channels: Vec<(Vec<Run>, Vec<usize>)> = Vec::new();
    for channel in 0..=rows {
        let mut terminals = Vec::new();
        for column in 0..columns {
            if channel > 0 {
                terminals.push((column, true, nets[&(column, channel - 1, End::Top)].clone()));
            }
            if channel < rows {
                terminals.push((column, false, nets[&(column, channel, End::Bottom)].clone()));
            }
        }
        let outer = channel == 0 || channel == rows;
        let runs = channel_runs(&terminals, ring_net, &pins, outer, columns);
        let levels = assign_tracks(&runs)
            .map_err(|message| Error::in_file(&spec.path, format!("channel {channel} cannot be routed: {message}")))?;
        channels.push((runs, levels));
    }

    // Rows and channels from the bottom of the ring's opening
    let mut channel_y = Vec::new();
    let mut row_y = Vec::new();
    let mut cursor = 0;
    for (channel, (_, levels)) in channels.iter().enumerate() {
        let tracks = levels.iter().map(|level| level + 1).max().unwrap_or(0);
        channel_y.push(cursor);
        cursor += plan.channel(tracks, channel == 0 || channel == rows);
        if channel < rows {
            row_y.push(cursor);
            cursor += plan.span;
        }
    }

    let x_of = |column: usize| column as i64 * plan.pitch;
    let centre_of = |column: usize| x_of(column) + plan.width / 2;
    let guard_inner = Rect::new(-plan.ring_gap, 0, x_of(columns - 1) + plan.width + plan.ring_gap, cursor);
    let reach = ring.width_nm;
    let guard_outer =
        Rect::new(guard_inner.x0 - reach, guard_inner.y0 - reach, guard_inner.x1 + reach, guard_inner.y1 + reach);
    let psd = tech.rule("psd.5b")?;
    let bbox = Rect::new(guard_outer.x0 - psd, guard_outer.y0 - psd, guard_outer.x1 + psd, guard_outer.y1 + psd);

    let mut drawing = Drawing { tech, shapes: Vec::new() };

    // Segments
    let head_rect = |column: usize, row: usize, end: End| {
        let cx = centre_of(column);
        let half = plan.slot_width / 2 + plan.head_metal;
        match end {
            End::Bottom => {
                let y = row_y[row] + plan.slot_enclosure;
                Rect::new(cx - half, y - plan.head_metal, cx + half, y + plan.slot_length + plan.head_metal)
            }
            End::Top => {
                let y = row_y[row] + plan.span - plan.slot_enclosure;
                Rect::new(cx - half, y + plan.head_metal, cx + half, y - plan.slot_length - plan.head_metal)
            }
        }
    };
    for (column, row, _) in placement.positions() {
        let (x, y) = (x_of(column), row_y[row]);
        let cx = centre_of(column);
        drawing.rect("poly", Rect::new(x, y, x + plan.width, y + plan.span));
        drawing.rect("poly_res", Rect::new(x, y + plan.head, x + plan.width, y + plan.head + plan.body));
        let top_slot = y + plan.span - plan.slot_enclosure - plan.slot_length;
        for (end, slot_y) in [(End::Bottom, y + plan.slot_enclosure), (End::Top, top_slot)] {
            let half = plan.slot_width / 2;
            drawing.rect("licon", Rect::new(cx - half, slot_y, cx + half, slot_y + plan.slot_length));
            let metal = head_rect(column, row, end);
            drawing.rect("li1", metal);
            drawing.rect("met1", metal);
            drawing.cuts("mcon", metal, tech.rule("ct.1")?, tech.rule("ct.2")?, tech.rule("m1.5")?);
        }
    }

    // Implant, nitride cut and p+ sheets over every segment
    // Draw each as one sheet, because the gaps between neighbouring segments are narrower than
    // rpm.2, npc.2 and psd.2 allow for separate shapes.
    let poly_box = Rect::new(0, row_y[0], x_of(columns - 1) + plan.width, row_y[rows - 1] + plan.span);
    let enclosure = tech.rule("rpm.3")?;
    let least = tech.rule("rpm.1a")?;
    let widen = |low: i64, high: i64| {
        let short = (least - (high - low)).max(0);
        let side = tech.snap_up((short + 1) / 2);
        (low - side, high + side)
    };
    let (x0, x1) = widen(poly_box.x0 - enclosure, poly_box.x1 + enclosure);
    let (y0, y1) = widen(poly_box.y0 - enclosure, poly_box.y1 + enclosure);
    drawing.rect(implant, Rect::new(x0, y0, x1, y1));
    let npc = tech.rule("rpm.5")?;
    drawing.rect("npc", Rect::new(poly_box.x0 - npc, poly_box.y0 - npc, poly_box.x1 + npc, poly_box.y1 + npc));
    drawing.rect("psdm", bbox);

    // Guard ring
    guard_ring(&mut drawing, ring, guard_inner).map_err(|err| Error::in_file(&spec.path, err.message))?;

    // Tracks, stubs and vias
    let mut labels = Vec::new();
    let mut port_rects: BTreeMap<String, Rect> = BTreeMap::new();
    let mut obstructions = vec![Shape { layer: "li1", rect: bbox }, Shape { layer: "met1", rect: guard_inner }];
    let left_via = (guard_outer.x0 + guard_inner.x0) / 2;
    let right_via = (guard_outer.x1 + guard_inner.x1) / 2;
    let half_pad = plan.pad / 2;
    for (channel, (runs, levels)) in channels.iter().enumerate() {
        let outer = channel == 0 || channel == rows;

        // Run each ring head of an outer channel straight into the ring
        if outer {
            for column in 0..columns {
                let (row, end, ring_edge) = if channel == 0 {
                    (0, End::Bottom, guard_inner.y0 - reach / 2)
                } else {
                    (rows - 1, End::Top, guard_inner.y1 + reach / 2)
                };
                if nets[&(column, row, end)] == ring_net {
                    let head = head_rect(column, row, end);
                    let y = if channel == 0 { head.y1 } else { head.y0 };
                    drawing.rect("met1", Rect::new(head.x0, y, head.x1, ring_edge));
                }
            }
        }

        for (run, level) in runs.iter().zip(levels) {
            let y0 = channel_y[channel] + plan.margin + *level as i64 * plan.track_pitch;
            let track_y = (y0, y0 + plan.pad);
            let cy = y0 + half_pad;
            let is_ring = run.net == ring_net;
            let x0 = match (run.low, is_ring) {
                (-1, true) => left_via - half_pad,
                (-1, false) => bbox.x0,
                (column, _) => x_of(column as usize),
            };
            let x1 = match (run.high, is_ring) {
                (high, true) if high == columns as i64 => right_via + half_pad,
                (high, false) if high == columns as i64 => bbox.x1,
                (column, _) => x_of(column as usize) + plan.width,
            };
            drawing.rect("met2", Rect::new(x0, track_y.0, x1, track_y.1));

            // Join each head of the run to its track
            for (columns_of, below) in [(&run.below, true), (&run.above, false)] {
                for &column in columns_of {
                    let column = column as usize;
                    let (row, end) = if below { (channel - 1, End::Top) } else { (channel, End::Bottom) };
                    let head = head_rect(column, row, end);
                    let stub = if below {
                        Rect::new(head.x0, head.y1, head.x1, track_y.1)
                    } else {
                        Rect::new(head.x0, track_y.0, head.x1, head.y0)
                    };
                    drawing.rect("met1", stub);
                    drawing.vias(Rect::square(centre_of(column), cy, half_pad))?;
                }
            }

            if is_ring {
                drawing.vias(Rect::square(left_via, cy, half_pad))?;
                drawing.vias(Rect::square(right_via, cy, half_pad))?;
                obstructions.push(Shape { layer: "met2", rect: Rect::new(x0, track_y.0, x1, track_y.1) });
                continue;
            }
            if !pins.contains(&run.net) {
                obstructions.push(Shape { layer: "met2", rect: Rect::new(x0, track_y.0, x1, track_y.1) });
                continue;
            }

            // Port on the track's end outside the ring's opening
            let (pin, inside) = if run.low == -1 {
                let pin = Rect::new(x0, track_y.0, guard_inner.x0, track_y.1);
                (pin, Rect::new(guard_inner.x0, track_y.0, x1, track_y.1))
            } else {
                let pin = Rect::new(guard_inner.x1, track_y.0, x1, track_y.1);
                (pin, Rect::new(x0, track_y.0, guard_inner.x1, track_y.1))
            };
            drawing.rect("met2_pin", pin);
            obstructions.push(Shape { layer: "met2", rect: inside });
            labels.push(Label {
                layer: "met2_label",
                text: run.net.clone(),
                x: (pin.x0 + pin.x1) / 2,
                y: (pin.y0 + pin.y1) / 2,
            });
            port_rects.insert(run.net.clone(), pin);
        }
    }

    // Ports in the netlist's order, the ring's on its met1
    let mut pin_list = Vec::new();
    for port in spec.ports() {
        if port == ring_net {
            let (label, pin) = ring_pin(&mut drawing, ring_parts(guard_outer, guard_inner), &port, true);
            labels.push(label);
            pin_list.push(pin);
        } else {
            let rect = port_rects
                .get(&port)
                .copied()
                .ok_or_else(|| Error::in_file(&spec.path, format!("port {port} got no track")))?;
            pin_list.push(Pin { port, metal: "met2", ground: false, rects: vec![rect] });
        }
    }

    drawing.rect("boundary", bbox);

    Ok(Layout::at_origin(&spec.cell, &drawing.shapes, labels, pin_list, &obstructions, bbox))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::for_kit(&nil_drift_base::testing::root(), "sky130").unwrap()
    }

    fn run(net: &str, low: i64, high: i64, below: &[i64], above: &[i64]) -> Run {
        Run { net: net.to_string(), low, high, below: below.to_vec(), above: above.to_vec() }
    }

    /// Tracks by net name, so that two input orders can be compared.
    fn tracks_by_net(runs: &[Run]) -> BTreeMap<String, usize> {
        let levels = assign_tracks(runs).unwrap();
        runs.iter().map(|run| run.net.clone()).zip(levels).collect()
    }

    #[test]
    fn segment_plan_follows_the_rules() {
        println!("resistor: the segment's distances come from the rule table, pitch 0.70 um, head 2.08 um");
        let plan = SegmentPlan::new(&tech(), 350, 17270).unwrap();
        assert_eq!(plan.pitch, 190 + 510);
        assert_eq!(plan.head, 2000 + 80);
        assert_eq!(plan.span, 17270 + 2 * 2080);
        assert_eq!(plan.pad, 150 + 2 * 85);
        assert_eq!(plan.track_pitch, 320 + 140);
        assert_eq!(plan.channel(0, true), 480);
        assert_eq!(plan.channel(1, false), 2 * 140 + 320);
        assert_eq!(plan.channel(3, false), 2 * 140 + 3 * 320 + 2 * 140);
        assert_eq!(plan.channel(1, true), 2 * 140 + 320);
    }

    #[test]
    fn segment_width_off_rpm_1b_is_refused() {
        println!("resistor: widths of 0.345 and 0.355 um are refused, 0.35 um is taken");
        for width in [345, 355] {
            let err = SegmentPlan::new(&tech(), width, 10000).unwrap_err();
            assert!(err.to_string().contains("rpm.1b"), "{err}");
        }
        assert!(SegmentPlan::new(&tech(), 350, 10000).is_ok());
    }

    #[test]
    fn serpentine_alternates_along_a_row() {
        println!("resistor: units of one row enter top, bottom, top, ...");
        let units = [(1, 0), (3, 0), (4, 0)];
        assert_eq!(serpentine(&units, End::Top), Some(vec![End::Top, End::Bottom, End::Top]));
    }

    #[test]
    fn serpentine_steps_down_one_row_from_a_bottom_exit() {
        println!("resistor: a group leaving a row at the bottom enters the row below at the top, else starts the other way");
        let odd = [(0, 1), (0, 0)];
        assert_eq!(serpentine(&odd, End::Top), Some(vec![End::Top, End::Top]));
        let even = [(0, 1), (1, 1), (0, 0)];
        assert_eq!(serpentine(&even, End::Top), None);
        assert_eq!(serpentine(&even, End::Bottom), Some(vec![End::Bottom, End::Top, End::Top]));
        let skipping = [(0, 2), (0, 0)];
        assert_eq!(serpentine(&skipping, End::Top), None);
        assert_eq!(serpentine(&skipping, End::Bottom), None);
    }

    #[test]
    fn lower_head_gets_the_lower_track_in_either_order() {
        println!("resistor: in a shared column the run of the lower head lies under the other, whichever comes first");
        let mut runs = vec![run("upper", 0, 3, &[], &[2]), run("lower", 2, 5, &[2], &[])];
        let first = tracks_by_net(&runs);
        runs.reverse();
        let second = tracks_by_net(&runs);
        assert_eq!(first, second);
        assert!(first["lower"] < first["upper"], "{first:?}");
    }

    #[test]
    fn overlapping_runs_take_separate_tracks() {
        println!("resistor: runs that share a column take two tracks, runs apart share one, in either order");
        let mut runs = vec![run("a", 0, 4, &[0, 4], &[]), run("b", 4, 6, &[6], &[]), run("c", 7, 9, &[7, 9], &[])];
        let first = tracks_by_net(&runs);
        runs.reverse();
        let second = tracks_by_net(&runs);
        assert_eq!(first, second);
        assert_ne!(first["a"], first["b"]);
        assert_eq!(first["a"], first["c"]);
    }

    #[test]
    fn crossed_heads_are_refused() {
        println!("resistor: two nets that must each lie under the other are refused");
        let runs = vec![run("a", 0, 1, &[0], &[1]), run("b", 0, 1, &[1], &[0])];
        let err = assign_tracks(&runs).unwrap_err();
        assert!(err.contains("a, b"), "{err}");
    }

    #[test]
    fn ports_leave_by_the_nearer_side() {
        println!("resistor: a port leaves by the nearer side, the middle column by the left, the ring's net by both");
        let pins: BTreeSet<String> = ["p", "q", "m"].iter().map(|name| name.to_string()).collect();
        let terminals = vec![
            (1, true, "p".to_string()),
            (8, true, "q".to_string()),
            (0, true, "vss".to_string()),
            (4, false, "m".to_string()),
        ];
        let runs = channel_runs(&terminals, "vss", &pins, false, 10);
        let side = |net: &str| runs.iter().find(|run| run.net == net).map(|run| (run.low, run.high)).unwrap();
        assert_eq!(side("p"), (-1, 1));
        assert_eq!(side("q"), (8, 10));
        assert_eq!(side("m"), (-1, 4));
        assert_eq!(side("vss"), (-1, 10));
        let outer = channel_runs(&terminals, "vss", &pins, true, 9);
        assert!(outer.iter().all(|run| run.net != "vss"));
        assert_eq!(outer.iter().find(|run| run.net == "m").map(|run| (run.low, run.high)), Some((-1, 4)));
    }

    #[test]
    fn pair_layout_has_every_segment_and_port() {
        println!("resistor: the pair case draws 36 segments with markers 10 um long and a pin for each of its 5 ports");
        let root = &nil_drift_base::testing::root();
        let (spec, tech) = Spec::load(&root.join("tests/cases/array_resistor_pair.toml"), root).unwrap();
        let placement = Placement::from_spec(&spec);
        let layout = draw(&spec, &tech, &placement).unwrap();
        let markers: Vec<&Shape> = layout.shapes.iter().filter(|shape| shape.layer == "poly_res").collect();
        assert_eq!(markers.len(), 36);
        assert!(markers.iter().all(|shape| shape.rect.height() == 10000 && shape.rect.width() == 350));
        let ports: Vec<&str> = layout.pins.iter().map(|pin| pin.port.as_str()).collect();
        assert_eq!(ports, ["a_in", "a_out", "b_in", "b_out", "vss"]);
        for pin in &layout.pins {
            assert!(layout.labels.iter().any(|label| label.text == pin.port), "{} has no label", pin.port);
        }
        assert_eq!(layout.shapes.iter().filter(|shape| shape.layer == "rpm").count(), 1);
    }

    #[test]
    fn pair_heads_follow_the_map_order() {
        println!("resistor: RA runs from a_in at column 1 through 3, 4, 7, 8 to a_out at column 10, dummies on vss");
        let root = &nil_drift_base::testing::root();
        let (spec, _) = Spec::load(&root.join("tests/cases/array_resistor_pair.toml"), root).unwrap();
        let placement = Placement::from_spec(&spec);
        let nets = head_nets(&spec, &placement).unwrap();
        let chain = [
            (1, End::Top, "a_in"),
            (1, End::Bottom, "RA_1"),
            (3, End::Bottom, "RA_1"),
            (3, End::Top, "RA_2"),
            (4, End::Top, "RA_2"),
            (4, End::Bottom, "RA_3"),
            (7, End::Bottom, "RA_3"),
            (7, End::Top, "RA_4"),
            (8, End::Top, "RA_4"),
            (8, End::Bottom, "RA_5"),
            (10, End::Bottom, "RA_5"),
            (10, End::Top, "a_out"),
        ];
        for (column, end, net) in chain {
            assert_eq!(nets[&(column, 1, end)], net, "column {column} {end:?}");
        }
        for (column, row, slot) in placement.positions() {
            if *slot == Slot::Dummy {
                assert_eq!(nets[&(column, row, End::Bottom)], "vss");
                assert_eq!(nets[&(column, row, End::Top)], "vss");
            }
        }
    }

    #[test]
    fn dummies_on_another_net_are_refused() {
        println!("resistor: dummies on a net other than the ring's are refused");
        let root = &nil_drift_base::testing::root();
        let (spec, tech) = Spec::load(&root.join("tests/cases/array_resistor_dummy_port.toml"), root).unwrap();
        let placement = Placement::from_spec(&spec);
        let err = draw(&spec, &tech, &placement).unwrap_err();
        assert!(err.to_string().contains("ties dummies"), "{err}");
    }
}
