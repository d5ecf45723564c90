// MOS finger arrays

use super::layout::{grow, guard_ring, ring_parts, ring_pin, Drawing, Label, Layout, Pin, Rect, Shape};
use super::pattern::{Placement, Slot};
use super::spec::{Spec, Terminals, Unit};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::tech::Tech;

/// Distances of one finger and of the routing around it, all derived from the rules.
#[derive(Debug, Clone, Copy)]
pub struct FingerPlan {
    pub w: i64,
    pub l: i64,
    /// Diffusion on each side of the gate.
    pub sd: i64,
    pub diff_width: i64,
    /// Width of the met1 stubs and of the met2 tracks.
    pub stub: i64,
    pub track: i64,
    pub track_pitch: i64,
    pub column_pitch: i64,
    /// Poly below the diffusion.
    pub endcap: i64,
    /// From the diffusion's top to the gate contact's bottom.
    pub head_gap: i64,
    pub head_width: i64,
}

impl FingerPlan {
    pub fn new(tech: &Tech, w: i64, l: i64) -> Result<FingerPlan> {
        if l < tech.rule("poly.1b")? {
            return Err(Error::new(format!("a thick-oxide gate needs L of at least {} um (poly.1b)", um(tech.rule("poly.1b")?))));
        }
        let licon = tech.rule("licon.1")?;
        let contact_edge = tech.rule("licon.5c")?;
        if w < licon + 2 * contact_edge || w < tech.rule("diff/tap.14")? {
            return Err(Error::new(format!("a finger needs W of at least {} um for its contacts", um(licon + 2 * contact_edge))));
        }

        // Stubs carry an mcon and a via1; tracks carry a via1
        let stub = (tech.rule("ct.1")? + 2 * tech.rule("m1.5")?)
            .max(tech.rule("via.1a")? + 2 * tech.rule("via.4a")?)
            .max(tech.rule("m1.1")?);
        let track = (tech.rule("via.1a")? + 2 * tech.rule("m2.5")?).max(tech.rule("m2.1")?) + 2 * tech.grid_nm * 2;
        let track_pitch = track + tech.rule("m2.2")? + 2 * tech.grid_nm * 4;

        // Keep the gate's met1 pad a met1 space from the contact strips beside it
        let half_stub = stub / 2;
        let strip_centre = contact_edge + licon / 2;
        let sd = tech
            .rule("poly.7")?
            .max(contact_edge + licon + tech.rule("licon.11")?)
            .max(strip_centre + half_stub + tech.rule("m1.2")? + half_stub - l / 2);
        let sd = tech.snap_up(sd);
        let diff_width = 2 * sd + l;
        let column_pitch = diff_width + tech.rule("diff/tap.15a")?.max(2 * (half_stub - strip_centre) + tech.rule("m1.2")?);
        let head_width = l.max(licon + 2 * tech.rule("licon.8")?).max(tech.rule("npc.1")?);
        Ok(FingerPlan {
            w,
            l,
            sd,
            diff_width,
            stub,
            track,
            track_pitch,
            column_pitch,
            endcap: tech.rule("poly.8")?,
            head_gap: tech.rule("licon.9")?,
            head_width,
        })
    }

    /// Centres of the source strip, the gate and the drain strip, from the diffusion's left edge.
    pub fn terminal_x(&self, tech: &Tech) -> Result<[i64; 3]> {
        let centre = tech.rule("licon.5c")? + tech.rule("licon.1")? / 2;
        Ok([centre, self.sd + self.l / 2, self.diff_width - centre])
    }
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// A unit's three nets, in the order source, gate, drain.
fn unit_nets<'a>(spec: &'a Spec, slot: &Slot) -> Result<[&'a str; 3]> {
    match slot {
        Slot::Dummy => Ok([spec.dummy_port.as_str(); 3]),
        Slot::Unit(name) => match spec.group(name).map(|group| &group.terminals) {
            Some(Terminals::Mos { drain, gate, source }) => Ok([source.as_str(), gate.as_str(), drain.as_str()]),
            _ => Err(Error::in_file(&spec.path, format!("group {name} is no MOS group"))),
        },
    }
}

pub fn draw(spec: &Spec, tech: &Tech, placement: &Placement) -> Result<Layout> {
    let Unit::Mos { w_nm, l_nm } = spec.unit else {
        return Err(Error::in_file(&spec.path, "the MOS drawer was handed another kind of unit"));
    };
    let ring = spec.guard.as_ref().ok_or_else(|| Error::in_file(&spec.path, "a MOS array needs a guard ring"))?;
    let plan = FingerPlan::new(tech, w_nm, l_nm).map_err(|err| Error::in_file(&spec.path, err.message))?;
    let pfet = spec.device.kind == "pfet";
    let ring_net = ring.port.as_str();
    let nets: Vec<String> = spec.ports();
    let routed: Vec<&str> = nets.iter().map(String::as_str).filter(|net| *net != ring_net).collect();
    let mut drawing = Drawing { tech, shapes: Vec::new() };

    let licon = tech.rule("licon.1")?;
    let licon_space = tech.rule("licon.2")?;
    let contact_edge = tech.rule("licon.5c")?;
    let li_end = tech.rule("li.5")?;
    let mcon = tech.rule("ct.1")?;
    let mcon_space = tech.rule("ct.2")?;
    let via = tech.rule("via.1a")?;
    let via_end = tech.rule("via.5a")?;
    let [source_x, gate_x, drain_x] = plan.terminal_x(tech)?;

    // Rows: fingers, then a channel with one met2 track for each net
    let head_licon_y0 = plan.endcap + plan.w + plan.head_gap;
    let head_top = head_licon_y0 + licon + tech.rule("licon.8a")?;
    let channel_base = tech.snap_up(head_top + tech.rule("m1.2")? + plan.stub);
    let channel_height = nets.len() as i64 * plan.track_pitch;
    let row_pitch = channel_base + channel_height + tech.rule("m1.2")? + 2 * plan.stub;
    let track_y = |row: usize, net: &str| -> i64 {
        let index = nets.iter().position(|name| name == net).unwrap_or(0) as i64;
        row as i64 * row_pitch + channel_base + index * plan.track_pitch + plan.track / 2
    };
    let area_width = placement.columns as i64 * plan.column_pitch - (plan.column_pitch - plan.diff_width);
    let top_track = track_y(placement.rows - 1, &nets[nets.len() - 1]) + plan.track / 2;

    // Fingers and their stubs
    for (column, row, slot) in placement.positions() {
        let x0 = column as i64 * plan.column_pitch;
        let y0 = row as i64 * row_pitch;
        let diff = Rect::new(x0, y0 + plan.endcap, x0 + plan.diff_width, y0 + plan.endcap + plan.w);
        drawing.rect("diff", diff);
        drawing.rect("poly", Rect::new(x0 + plan.sd, y0, x0 + plan.sd + plan.l, head_licon_y0 + y0));

        // Gate contact above the diffusion
        let gate_centre = x0 + gate_x;
        let head_licon = Rect::new(gate_centre - licon / 2, y0 + head_licon_y0, gate_centre + licon / 2, y0 + head_licon_y0 + licon);
        let head = Rect::new(
            gate_centre - plan.head_width / 2,
            head_licon.y0 - tech.rule("licon.8a")?,
            gate_centre + plan.head_width / 2,
            head_licon.y1 + tech.rule("licon.8a")?,
        );
        drawing.rect("poly", Rect::new(head.x0.min(x0 + plan.sd), head.y0, head.x1.max(x0 + plan.sd + plan.l), head.y1));
        drawing.rect("licon", head_licon);
        let npc = tech.rule("licon.15")?;
        drawing.rect("npc", Rect::new(head_licon.x0 - npc, head_licon.y0 - npc, head_licon.x1 + npc, head_licon.y1 + npc));
        drawing.rect("li1", Rect::new(head_licon.x0, head_licon.y0 - li_end, head_licon.x1, head_licon.y1 + li_end));
        drawing.rect("mcon", head_licon);

        // Source and drain contact columns
        let count = (plan.w - 2 * contact_edge - licon) / (licon + licon_space) + 1;
        let span = (count - 1) * (licon + licon_space) + licon;
        let first = diff.y0 + (plan.w - span) / 2 / tech.grid_nm * tech.grid_nm;
        let mcon_count = (span + 2 * li_end - mcon) / (mcon + mcon_space) + 1;
        let mcon_span = (mcon_count - 1) * (mcon + mcon_space) + mcon;
        let mcon_first = first - li_end + (span + 2 * li_end - mcon_span) / 2 / tech.grid_nm * tech.grid_nm;
        for centre in [x0 + source_x, x0 + drain_x] {
            for index in 0..count {
                let y = first + index * (licon + licon_space);
                drawing.rect("licon", Rect::new(centre - licon / 2, y, centre + licon / 2, y + licon));
            }
            drawing.rect("li1", Rect::new(centre - licon / 2, first - li_end, centre + licon / 2, first + span + li_end));
            for index in 0..mcon_count {
                let y = mcon_first + index * (mcon + mcon_space);
                drawing.rect("mcon", Rect::new(centre - mcon / 2, y, centre + mcon / 2, y + mcon));
            }
        }

        // Stubs up to each terminal's track
        let bottoms = [mcon_first - tech.rule("m1.5")?, head_licon.y0 - tech.rule("m1.5")?, mcon_first - tech.rule("m1.5")?];
        let nets_here = unit_nets(spec, slot)?;
        for ((x, net), bottom) in [x0 + source_x, gate_centre, x0 + drain_x].into_iter().zip(nets_here).zip(bottoms) {
            let y = track_y(row, net);
            drawing.rect("met1", Rect::new(x - plan.stub / 2, bottom, x + plan.stub / 2, y + via / 2 + via_end));
            drawing.rect("via1", Rect::new(x - via / 2, y - via / 2, x + via / 2, y + via / 2));
        }
    }

    // Implants and the tip implant over the fingers
    let first_diff = plan.endcap;
    let last_diff = (placement.rows as i64 - 1) * row_pitch + plan.endcap + plan.w;
    let implant = tech.rule(if pfet { "psd.5a" } else { "nsd.5a" })?;
    let fingers = Rect::new(0, first_diff, area_width, last_diff);
    drawing.rect(if pfet { "psdm" } else { "nsdm" }, grow(fingers, implant));
    if !pfet {
        drawing.rect("hvntm", grow(fingers, tech.rule("hvntm.3")?));
    }

    // Nets that each row's units and dummies reach, with the last column that needs each
    let mut row_nets: Vec<Vec<(&str, usize)>> = vec![Vec::new(); placement.rows];
    for (column, row, slot) in placement.positions() {
        for net in unit_nets(spec, slot)? {
            match row_nets[row].iter_mut().find(|(name, _)| *name == net) {
                Some(entry) => entry.1 = entry.1.max(column),
                None => row_nets[row].push((net, column)),
            }
        }
    }
    let holds = |row: usize, net: &str| row_nets[row].iter().any(|(name, _)| *name == net);
    let track_end = |row: usize, net: &str| {
        let last = row_nets[row].iter().find(|(name, _)| *name == net).map_or(0, |entry| entry.1);
        last as i64 * plan.column_pitch + plan.diff_width
    };
    let top_row = placement.rows - 1;

    // Spines on the left join each net's tracks. A track runs across only the rows that hold
    // its net and ends at its last finger there, so that no track couples to the others where no
    // finger needs it; the top row keeps a stub for the pin.
    let m1_space = tech.rule("m1.2")?;
    let spine_pitch = plan.stub + m1_space + 2 * tech.grid_nm * 4;
    let spines_left = -(routed.len() as i64) * spine_pitch - m1_space;
    let spine_x = |index: usize| -(index as i64 + 1) * spine_pitch + plan.stub / 2 - m1_space;
    for (index, net) in routed.iter().enumerate() {
        let x = spine_x(index);
        let first = (0..placement.rows).find(|row| holds(*row, net)).unwrap_or(top_row);
        let low = track_y(first, net);
        let high = track_y(top_row, net);
        drawing.rect("met1", Rect::new(x - plan.stub / 2, low - via / 2 - via_end, x + plan.stub / 2, high + via / 2 + via_end));
        for row in first..placement.rows {
            let y = track_y(row, net);
            let end = if holds(row, net) {
                track_end(row, net)
            } else if row == top_row {
                x + plan.stub / 2
            } else {
                continue;
            };
            drawing.rect("via1", Rect::new(x - via / 2, y - via / 2, x + via / 2, y + via / 2));
            drawing.rect("met2", Rect::new(x - plan.stub / 2, y - plan.track / 2, end, y + plan.track / 2));
        }
    }

    // Guard ring around fingers, spines and channels
    let margin = tech.rule("diff/tap.15b")?.max(tech.rule("m1.2")?) + plan.stub;
    let inner = Rect::new(spines_left - margin, -margin, area_width + margin, top_track + margin);
    let outer = guard_ring(&mut drawing, ring, inner)?;

    // Ring-net tracks land on the ring's left side
    let landing = inner.x0 - via - 2 * via_end;
    for row in (0..placement.rows).filter(|row| holds(*row, ring_net)) {
        let y = track_y(row, ring_net);
        drawing.rect("met2", Rect::new(landing, y - plan.track / 2, area_width, y + plan.track / 2));
        drawing.rect("via1", Rect::new(landing + via_end, y - via / 2, landing + via_end + via, y + via / 2));
    }

    // Wells and thick oxide over everything
    let well = if pfet { tech.rule("diff/tap.19")? } else { tech.rule("hvi.4")? };
    let cover = grow(outer, well.max(tech.rule("hvi.4")?));
    if pfet {
        drawing.rect("nwell", cover);
    }
    drawing.rect("hvi", cover);
    let bbox = cover;
    drawing.rect("boundary", bbox);

    // Pins: each routed net's top track leaves through the ring's left side
    let mut labels = Vec::new();
    let mut pins = Vec::new();
    for (index, net) in routed.iter().enumerate() {
        let y = track_y(top_row, net);
        let pin = Rect::new(bbox.x0, y - plan.track / 2, landing, y + plan.track / 2);
        let end = if holds(top_row, net) { track_end(top_row, net) } else { spine_x(index) + plan.stub / 2 };
        drawing.rect("met2", Rect::new(bbox.x0, pin.y0, end, pin.y1));
        drawing.rect("met2_pin", pin);
        labels.push(Label { layer: "met2_label", text: net.to_string(), x: (pin.x0 + pin.x1) / 2, y: (pin.y0 + pin.y1) / 2 });
        pins.push(Pin { port: net.to_string(), metal: "met2", ground: false, rects: vec![pin] });
    }
    let (label, pin) = ring_pin(&mut drawing, ring_parts(outer, inner), ring_net, !pfet);
    labels.push(label);
    pins.push(pin);
    let obstructions = vec![
        Shape { layer: "li1", rect: bbox },
        Shape { layer: "met1", rect: inner },
        Shape { layer: "met2", rect: Rect::new(landing, outer.y0, outer.x1, outer.y1) },
    ];

    Ok(Layout::at_origin(&spec.cell, &drawing.shapes, labels, pins, &obstructions, bbox))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn finger_plan_follows_the_rules() {
        println!("mos: a W = 5 um, L = 1 um finger takes 0.285 um of diffusion each side, 0.3 um apart");
        let tech = Tech::for_kit(&nil_drift_base::testing::root(), "sky130").unwrap();
        let plan = FingerPlan::new(&tech, 5000, 1000).unwrap();
        assert_eq!(plan.sd, 285);
        assert_eq!(plan.diff_width, 1570);
        assert_eq!(plan.column_pitch, 1570 + 300);
        assert_eq!(plan.terminal_x(&tech).unwrap(), [145, 785, 1425]);
    }

    #[test]
    fn short_gate_widens_the_diffusion() {
        println!("mos: at L = 0.5 um the gate pad needs 0.325 um of diffusion each side to clear the strips");
        let tech = Tech::for_kit(&nil_drift_base::testing::root(), "sky130").unwrap();
        let plan = FingerPlan::new(&tech, 1000, 500).unwrap();
        assert_eq!(plan.sd, 325);
    }

    #[test]
    fn thin_oxide_length_is_refused() {
        println!("mos: L = 0.45 um is under poly.1b and is refused");
        let tech = Tech::for_kit(&nil_drift_base::testing::root(), "sky130").unwrap();
        let err = FingerPlan::new(&tech, 5000, 450).unwrap_err();
        assert!(err.to_string().contains("poly.1b"), "{err}");
    }
}
