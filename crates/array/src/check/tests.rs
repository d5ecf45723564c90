// Array check tests

use std::collections::BTreeMap;

use gds21::GdsPoint;

use super::devices::{self, Kind};
use super::geometry::{groups, joins, subtract};
use super::grid::{apart, farthest, Axis, Sums};
use super::nets::Nets;
use super::read::{rectangle, Drawn, Text};
use super::ring::{opening, pick};
use super::roles::Role;
use super::{align, Grid, Map, Wanted};
use crate::layout::Rect;
use nil_drift_base::testing::root;

fn drawn(shapes: &[(&'static str, Rect)], texts: &[(&'static str, &'static str, &str, i64, i64)]) -> Drawn {
    let mut by_layer: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
    for (layer, rect) in shapes {
        by_layer.entry(layer).or_default().push(*rect);
    }
    Drawn {
        shapes: by_layer,
        texts: texts
            .iter()
            .map(|(layer, metal, text, x, y)| Text { layer, metal, text: text.to_string(), x: *x, y: *y })
            .collect(),
        skipped: 0,
    }
}

fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect::new(x0, y0, x1, y1)
}

/// A square ring of tap `side` nm across and `width` nm wide, drawn as four sides.
fn ring(side: i64, width: i64) -> Vec<Rect> {
    vec![
        r(0, 0, side, width),
        r(0, side - width, side, side),
        r(0, width, width, side - width),
        r(side - width, width, side, side - width),
    ]
}

// Geometry

#[test]
fn shapes_join_along_an_edge_but_not_at_a_corner() {
    println!("geometry: a shared edge joins, a shared corner or a 5 nm gap does not, in both orders");
    let a = r(0, 0, 100, 100);
    for (b, wanted) in [
        (r(100, 0, 200, 100), true),
        (r(50, 50, 150, 150), true),
        (r(100, 100, 200, 200), false),
        (r(105, 0, 200, 100), false),
        (r(0, 105, 100, 200), false),
    ] {
        assert_eq!(joins(&a, &b), wanted, "{b:?}");
        assert_eq!(joins(&b, &a), wanted, "{b:?} first");
    }
}

#[test]
fn subtraction_leaves_the_frame_around_a_hole() {
    println!("geometry: a hole cut from a square leaves pieces of the square's area less the hole's, none overlapping");
    let pieces = subtract(&r(0, 0, 100, 100), &[r(40, 40, 60, 60)]);
    let area: i64 = pieces.iter().map(|p| p.width() * p.height()).sum();
    assert_eq!(area, 100 * 100 - 20 * 20);
    for (index, a) in pieces.iter().enumerate() {
        for b in &pieces[index + 1..] {
            assert!(!super::geometry::overlaps(a, b), "{a:?} {b:?}");
        }
    }
    assert_eq!(subtract(&r(0, 0, 10, 10), &[r(-5, -5, 20, 20)]), vec![]);
    assert_eq!(subtract(&r(0, 0, 10, 10), &[r(10, 0, 20, 10)]), vec![r(0, 0, 10, 10)]);
}

#[test]
fn rectangles_are_read_and_other_outlines_refused() {
    println!("read: closed and open four-corner outlines in either turn are rectangles; an L, a slant and a line are not");
    let points = |corners: &[(i32, i32)]| corners.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect::<Vec<_>>();
    let wanted = Some(r(0, 0, 10, 20));
    assert_eq!(rectangle(&points(&[(0, 0), (10, 0), (10, 20), (0, 20), (0, 0)])), wanted);
    assert_eq!(rectangle(&points(&[(0, 0), (0, 20), (10, 20), (10, 0), (0, 0)])), wanted);
    assert_eq!(rectangle(&points(&[(10, 20), (0, 20), (0, 0), (10, 0)])), wanted);
    assert_eq!(rectangle(&points(&[(0, 0), (10, 0), (10, 10), (5, 10), (5, 20), (0, 20), (0, 0)])), None);
    assert_eq!(rectangle(&points(&[(0, 0), (10, 5), (10, 20), (0, 20), (0, 0)])), None);
    assert_eq!(rectangle(&points(&[(0, 0), (10, 0), (10, 0), (0, 0), (0, 0)])), None);
    assert_eq!(rectangle(&points(&[(0, 0), (10, 0), (0, 0)])), None);
}

// Guard ring

#[test]
fn a_closed_ring_of_100_um_has_no_opening() {
    println!("ring: a closed 100 um ring of four sides keeps a point inside from the outside");
    assert_eq!(opening(&ring(100_000, 1500), &[(100_000, 100_000)]), None);
}

#[test]
fn a_gap_of_one_grid_step_opens_a_100_um_ring_on_every_side() {
    println!("ring: a 5 nm cut through each side of a 100 um ring in turn is found where it is");
    let sides = ring(100_000, 1500);
    for side in 0..4 {
        let mut rects = sides.clone();
        let part = rects.remove(side);
        let cut = if part.width() > part.height() {
            r(50_000, part.y0, 50_005, part.y1)
        } else {
            r(part.x0, 50_000, part.x1, 50_005)
        };
        rects.extend(subtract(&part, &[cut]));
        let found = opening(&rects, &[(100_000, 100_000)]);
        println!("  side {side}: {found:?}");
        assert_eq!(found, Some(cut), "side {side}");
    }
}

#[test]
fn sides_that_meet_only_at_a_corner_leave_the_ring_open() {
    println!("ring: four sides that touch only at their corners leave the ring open at a corner");
    let side = 100_000;
    let width = 1500;
    let rects = vec![
        r(width, 0, side - width, width),
        r(width, side - width, side - width, side),
        r(0, width, width, side - width),
        r(side - width, width, side, side - width),
    ];
    let found = opening(&rects, &[(side, side)]).expect("the corners leave it open");
    println!("  opening {found:?}");
}

#[test]
fn a_notch_at_a_corner_does_not_open_the_ring() {
    println!("ring: a 5 nm cut in the corner part of the bottom side, with the left side above it, leaves the ring closed");
    let mut rects = ring(100_000, 1500);
    let bottom = rects.remove(0);
    rects.extend(subtract(&bottom, &[r(1000, 0, 1005, 1500)]));
    assert_eq!(opening(&rects, &[(100_000, 100_000)]), None);
}

#[test]
fn the_largest_tap_around_the_units_is_the_ring_in_either_order() {
    println!("ring: of two taps around the units, the larger is taken, in both orders; a tap beside them is not");
    let outer = ring(100_000, 1500);
    let inner: Vec<Rect> = ring(60_000, 1000).iter().map(|rect| rect.shifted(20_000, 20_000)).collect();
    let beside = vec![r(200_000, 0, 300_000, 100_000)];
    let points = [(100_000, 100_000)];
    for taps in [[outer.clone(), inner.clone(), beside.clone()].concat(), [beside.clone(), inner.clone(), outer.clone()].concat()] {
        let found = pick(&taps, &points).unwrap();
        assert_eq!(super::geometry::bounding(found).unwrap(), r(0, 0, 100_000, 100_000));
    }
    assert!(pick(&beside, &points).is_none());
}

// Grid and centroids

#[test]
fn pitch_is_the_most_frequent_step_in_either_order() {
    println!("grid: steps 10, 10, 3, 7 give a pitch of 10, origin at the least value, in both orders");
    let mut values = vec![0, 10, 20, 23, 30];
    for _ in 0..2 {
        let axis = Axis::infer(&values).unwrap();
        assert_eq!(axis, Axis { origin: 0, pitch: Some(10), count: 4 });
        assert_eq!(axis.index(23), (2, 3));
        values.reverse();
    }
}

#[test]
fn equally_frequent_steps_give_the_least_pitch_in_either_order() {
    println!("grid: steps of 4 and 6 twice each give a pitch of 4, in both orders");
    let mut values = vec![0, 4, 8, 14, 20];
    for _ in 0..2 {
        assert_eq!(Axis::infer(&values).unwrap().pitch, Some(4));
        values.reverse();
    }
}

#[test]
fn one_coordinate_gives_one_position_and_none_gives_no_axis() {
    println!("grid: units at one coordinate stand at one position; no units give no axis");
    assert_eq!(Axis::infer(&[7, 7, 7]), Some(Axis { origin: 7, pitch: None, count: 1 }));
    assert_eq!(Axis::infer(&[]), None);
}

#[test]
fn a_quarter_pitch_is_the_last_offset_on_the_grid() {
    println!("grid: with a pitch of 100, an offset of 25 stays on the grid and 26 stands off it, either way");
    let axis = Axis { origin: 0, pitch: Some(100), count: 3 };
    assert!(!axis.off_grid(125, 0));
    assert!(axis.off_grid(126, 0));
    assert!(!axis.off_grid(75, 0));
    assert!(axis.off_grid(74, 0));
}

#[test]
fn centroids_at_and_past_the_tolerance_in_both_orders() {
    println!("centroid: 10 nm apart passes a 10 nm tolerance and 15 nm fails it, in both orders");
    let single = |x: i64| Sums::of(&[(2 * x, 0)]);
    let pair = Sums::of(&[(-2000, 0), (2000, 0)]);
    for (offset, within) in [(10, true), (15, false), (-10, true), (-15, false)] {
        let (distance, ok) = apart(single(offset), pair, 10).unwrap();
        assert_eq!(ok, within, "{offset}");
        assert!((distance - (offset as f64).abs()).abs() < 1e-9);
        assert_eq!(apart(pair, single(offset), 10).unwrap().1, within, "{offset} reversed");
    }
    println!("centroid: 3-4-5 nm apart against 5 nm and 4 nm tolerances");
    assert_eq!(apart(Sums::of(&[(0, 0)]), Sums::of(&[(6, 8)]), 5), Some((5.0, true)));
    assert_eq!(apart(Sums::of(&[(0, 0)]), Sums::of(&[(6, 8)]), 4).map(|a| a.1), Some(false));
    assert_eq!(apart(Sums::default(), Sums::of(&[(0, 0)]), 5), None);
}

#[test]
fn the_farthest_pair_is_found_in_either_order() {
    println!("centroid: of 2, 7 and 3 nm the farthest is 7 in both orders; a group without units counts as farthest");
    assert_eq!(farthest(&[Some(2.0), Some(7.0), Some(3.0)]), Some(1));
    assert_eq!(farthest(&[Some(3.0), Some(7.0), Some(2.0)]), Some(1));
    assert_eq!(farthest(&[Some(7.0), Some(2.0)]), Some(0));
    assert_eq!(farthest(&[Some(2.0), Some(7.0)]), Some(1));
    assert_eq!(farthest(&[Some(2.0), None]), Some(1));
    assert_eq!(farthest(&[]), None);
}

// Nets and labels

#[test]
fn a_via3_on_capm_reaches_the_top_plate_and_not_met3() {
    println!("nets: met4 over a capm plate through via3 takes the top plate's net, met3 under it stays apart");
    let picture = drawn(
        &[
            ("met3", r(0, 0, 10_000, 10_000)),
            ("capm", r(1000, 1000, 9000, 9000)),
            ("via3", r(4000, 4000, 4200, 4200)),
            ("met4", r(3000, 3000, 12_000, 5000)),
        ],
        &[("met4_label", "met4", "top", 11_000, 4000), ("met3_label", "met3", "bot", 500, 500)],
    );
    let nets = Nets::build(&picture);
    assert!(nets.findings.is_empty(), "{:?}", nets.findings);
    let units = devices::find(&picture, &nets);
    assert_eq!(units.len(), 1);
    assert_eq!(units[0].kind, Kind::Mim);
    let names: Vec<Option<String>> = units[0].terminals.iter().map(|net| net.and_then(|net| nets.label_of(net))).collect();
    assert_eq!(names, vec![Some("top".into()), Some("bot".into())]);
}

#[test]
fn two_labels_on_one_net_are_a_short_and_one_label_on_two_nets_an_open() {
    println!("nets: A and B on one met1 shape are a short; A on two met1 shapes apart is an open");
    let picture = drawn(
        &[("met1", r(0, 0, 100, 100)), ("met1", r(200, 0, 300, 100))],
        &[
            ("met1_label", "met1", "A", 10, 10),
            ("met1_label", "met1", "B", 90, 90),
            ("met1_label", "met1", "A", 250, 50),
        ],
    );
    let nets = Nets::build(&picture);
    let messages: Vec<&str> = nets.findings.iter().map(|f| f.message.as_str()).collect();
    println!("  {messages:?}");
    assert!(messages.iter().any(|m| m.contains("the labels A, B sit on one net")));
    assert!(messages.iter().any(|m| m.contains("the label A names 2 nets that do not connect")));
}

#[test]
fn a_label_on_no_shape_is_a_finding() {
    println!("nets: a label beside its metal names no net and is reported where it lies");
    let picture = drawn(&[("met2", r(0, 0, 100, 100))], &[("met2_label", "met2", "A", 150, 50)]);
    let nets = Nets::build(&picture);
    assert!(nets.labelled("A").is_empty());
    assert_eq!(nets.findings.len(), 1);
    assert_eq!(nets.findings[0].place, "(0.15, 0.05)");
    assert!(nets.findings[0].message.contains("the label A sits on no met2 shape"), "{:?}", nets.findings);
}

#[test]
fn cuts_join_the_layers_they_sit_between() {
    println!("nets: tap, licon, li1, mcon, met1, via1, met2, via2 and met3 make one net; a stack missing its mcon makes two");
    let stack = |with_mcon: bool| {
        let mut shapes = vec![
            ("tap", r(0, 0, 1000, 1000)),
            ("licon", r(400, 400, 570, 570)),
            ("li1", r(0, 0, 1000, 1000)),
            ("met1", r(0, 0, 1000, 1000)),
            ("via1", r(400, 400, 550, 550)),
            ("met2", r(0, 0, 1000, 1000)),
            ("via2", r(300, 300, 500, 500)),
            ("met3", r(0, 0, 1000, 1000)),
        ];
        if with_mcon {
            shapes.push(("mcon", r(400, 400, 570, 570)));
        }
        let picture = drawn(&shapes, &[]);
        let nets = Nets::build(&picture);
        let all: std::collections::BTreeSet<usize> = (0..nets.items.len()).map(|n| nets.net(n)).collect();
        all.len()
    };
    assert_eq!(stack(true), 1);
    assert_eq!(stack(false), 2);
}

// Devices

#[test]
fn a_mos_finger_has_a_gate_and_two_diffusions() {
    println!("devices: poly across diff under hvi is one MOS finger with gate G and diffusions D and S");
    let picture = drawn(
        &[
            ("diff", r(0, 0, 3000, 1000)),
            ("poly", r(1000, -500, 2000, 1500)),
            ("hvi", r(-1000, -1000, 4000, 2000)),
            ("licon", r(300, 400, 470, 570)),
            ("licon", r(2500, 400, 2670, 570)),
            ("licon", r(1400, 1200, 1570, 1370)),
            ("li1", r(200, 300, 600, 700)),
            ("li1", r(2400, 300, 2800, 700)),
            ("li1", r(1300, 1100, 1700, 1450)),
        ],
        &[
            ("li1_label", "li1", "D", 300, 500),
            ("li1_label", "li1", "S", 2500, 500),
            ("li1_label", "li1", "G", 1500, 1300),
        ],
    );
    let nets = Nets::build(&picture);
    let units = devices::find(&picture, &nets);
    assert_eq!(units.len(), 1);
    let unit = &units[0];
    assert_eq!(unit.kind, Kind::Mos);
    assert_eq!(unit.shape, r(1000, 0, 2000, 1000));
    assert!(unit.problems.is_empty(), "{:?}", unit.problems);
    let names: Vec<Option<String>> = unit.terminals.iter().map(|net| net.and_then(|net| nets.label_of(net))).collect();
    assert_eq!(names, vec![Some("G".into()), Some("D".into()), Some("S".into())]);
}

#[test]
fn a_mos_finger_without_hvi_is_noted() {
    println!("devices: the same finger without hvi is found with its problem");
    let picture = drawn(&[("diff", r(0, 0, 3000, 1000)), ("poly", r(1000, -500, 2000, 1500))], &[]);
    let nets = Nets::build(&picture);
    let units = devices::find(&picture, &nets);
    assert_eq!(units.len(), 1);
    assert!(units[0].problems.iter().any(|p| p.contains("no hvi")), "{:?}", units[0].problems);
}

#[test]
fn a_resistor_body_lies_between_two_heads() {
    println!("devices: poly under poly_res and rpm between two poly heads is one resistor segment from A to B");
    let picture = drawn(
        &[
            ("poly", r(0, 0, 350, 10_000)),
            ("poly_res", r(0, 1000, 350, 9000)),
            ("rpm", r(-500, -500, 850, 10_500)),
            ("licon", r(90, 200, 260, 370)),
            ("licon", r(90, 9630, 260, 9800)),
            ("li1", r(0, 100, 350, 500)),
            ("li1", r(0, 9500, 350, 9900)),
        ],
        &[("li1_label", "li1", "A", 100, 300), ("li1_label", "li1", "B", 100, 9700)],
    );
    let nets = Nets::build(&picture);
    let units = devices::find(&picture, &nets);
    assert_eq!(units.len(), 1);
    assert_eq!(units[0].kind, Kind::Resistor);
    assert_eq!(units[0].shape, r(0, 1000, 350, 9000));
    let names: Vec<Option<String>> = units[0].terminals.iter().map(|net| net.and_then(|net| nets.label_of(net))).collect();
    assert_eq!(names, vec![Some("A".into()), Some("B".into())]);
    assert!(units[0].problems.is_empty(), "{:?}", units[0].problems);
}

#[test]
fn a_resistor_body_without_its_implant_is_noted() {
    println!("devices: the same segment without rpm or urpm is found with its problem");
    let picture = drawn(&[("poly", r(0, 0, 350, 10_000)), ("poly_res", r(0, 1000, 350, 9000))], &[]);
    let nets = Nets::build(&picture);
    let units = devices::find(&picture, &nets);
    assert_eq!(units.len(), 1);
    assert!(units[0].problems.iter().any(|p| p.contains("no rpm or urpm")), "{:?}", units[0].problems);
}

#[test]
fn a_pnp_emitter_needs_the_marker() {
    println!("devices: diff with psdm in the pnp marker is an emitter; the same diff outside the marker is none");
    let inside = drawn(&[("diff", r(0, 0, 3400, 3400)), ("psdm", r(-200, -200, 3600, 3600)), ("pnp_marker", r(-1000, -1000, 5000, 5000))], &[]);
    let nets = Nets::build(&inside);
    let units = devices::find(&inside, &nets);
    assert_eq!(units.len(), 1);
    assert_eq!(units[0].kind, Kind::Pnp);
    let outside = drawn(&[("diff", r(0, 0, 3400, 3400)), ("psdm", r(-200, -200, 3600, 3600))], &[]);
    let nets = Nets::build(&outside);
    assert!(devices::find(&outside, &nets).is_empty());
}

#[test]
fn touching_shapes_form_one_group() {
    println!("geometry: three touching rectangles and one apart form two groups");
    let rects = [r(0, 0, 10, 10), r(10, 0, 20, 10), r(100, 0, 110, 10), r(20, 5, 30, 15)];
    assert_eq!(groups(&rects), vec![vec![0, 1, 3], vec![2]]);
}

// Map and alignment

#[test]
fn the_map_holds_the_rows_the_d_tokens_and_the_rings() {
    println!("map: check_array_row's 'A A D B B' with one dummy ring is 7 x 3, the D and the ring are dummies");
    let (spec, _) = crate::spec::Spec::load(&root().join("tests/cases/check_array_row.toml"), &root()).unwrap();
    let map = Map::from_spec(&spec);
    assert_eq!((map.columns, map.rows), (7, 3));
    let middle: Vec<Wanted> = (0..7).map(|column| map.at(column, 1)).collect();
    let (a, b) = (Wanted::Group(0), Wanted::Group(1));
    assert_eq!(middle, vec![Wanted::Dummy, a, a, Wanted::Dummy, b, b, Wanted::Dummy]);
    assert_eq!(map.dummies(), 7 * 3 - 4);
}

fn grid(columns: usize, rows: usize) -> Grid {
    Grid { columns, rows, pitch: (Some(1000), Some(1000)), origin2: (0, 0) }
}

fn wanted_map(columns: usize, rows: usize, groups: &[(usize, usize, usize)]) -> Map {
    let mut wanted = vec![Wanted::Dummy; columns * rows];
    for &(column, row, group) in groups {
        wanted[row * columns + column] = Wanted::Group(group);
    }
    Map { columns, rows, wanted }
}

#[test]
fn a_smaller_grid_sits_where_most_units_fit() {
    println!("align: a 1 x 1 grid of a unit of group 0 sits on group 0's place of a 3 x 3 map, wherever that is");
    let at: BTreeMap<(i64, i64), Vec<usize>> = BTreeMap::from([((0, 0), vec![0])]);
    let roles = [Role::Group(0)];
    for (column, row) in [(1, 1), (2, 0), (0, 2)] {
        let map = wanted_map(3, 3, &[(column, row, 0)]);
        let mut one = grid(1, 1);
        one.pitch = (Some(1000), Some(1000));
        assert_eq!(align(&map, &one, &at, &roles), Some((column as i64, row as i64)));
    }
}

#[test]
fn equal_fits_take_the_least_shift_and_a_larger_grid_none() {
    println!("align: two equally good places give the least shift; a grid larger than the map, or pitchless, gives none");
    let at: BTreeMap<(i64, i64), Vec<usize>> = BTreeMap::from([((0, 0), vec![0])]);
    let roles = [Role::Dummy];
    let map = wanted_map(3, 1, &[(1, 0, 0)]);
    assert_eq!(align(&map, &grid(1, 1), &at, &roles), Some((0, 0)));
    let map = wanted_map(3, 1, &[(0, 0, 0)]);
    assert_eq!(align(&map, &grid(1, 1), &at, &roles), Some((1, 0)));
    assert_eq!(align(&map, &grid(4, 1), &at, &roles), None);
    let pitchless = Grid { columns: 1, rows: 1, pitch: (None, Some(1000)), origin2: (0, 0) };
    assert_eq!(align(&map, &pitchless, &at, &roles), None);
    assert_eq!(align(&map, &grid(3, 1), &at, &roles), Some((0, 0)));
}
