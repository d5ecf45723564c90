// gm/ID table tests


use super::table::{branch, Row, Table};
use nil_drift_base::testing::case;

fn linear() -> Table {
    Table::load(&case("gmid_linear.csv")).unwrap()
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
}

#[test]
fn lookup_matches_hand_calculation() {
    println!("lookup: VDS 1.5 V, gm/ID 17.5 /V on the linear table, against the hand values");
    // Half-way in gm/ID on both curves, then half-way between VDS 1 and 2 V:
    // ID/W (1.5 + 3) / 2 = 2.25 uA/um, gm/gds (95 + 115) / 2 = 105,
    // fT (150 + 250) / 2 = 200 MHz, VGS (0.55 + 0.65) / 2 = 0.6 V
    let found = linear().lookup("nfet_test", 2.0, 27.0, 1.5, 17.5).unwrap();
    assert!(close(found.id_w, 2.25e-6), "{found:?}");
    assert!(close(found.gm_gds, 105.0), "{found:?}");
    assert!(close(found.ft, 2.0e8), "{found:?}");
    assert!(close(found.vgs, 0.6), "{found:?}");
}

#[test]
fn lookup_on_a_swept_vds_uses_that_curve() {
    println!("lookup: VDS 2 V, gm/ID 12.5 /V lies between the rows at 15 and 10 /V");
    let found = linear().lookup("nfet_test", 2.0, 27.0, 2.0, 12.5).unwrap();
    assert!(close(found.id_w, 5e-6), "{found:?}");
    assert!(close(found.gm_gds, 105.0), "{found:?}");
    assert!(close(found.vgs, 0.75), "{found:?}");
}

#[test]
fn lookup_at_the_edges_holds() {
    println!("lookup: the table's own extremes, gm/ID 20 and 10 /V, VDS 1 and 2 V, are inside");
    let table = linear();
    for (vds, gm_id) in [(1.0, 20.0), (1.0, 10.0), (2.0, 20.0), (2.0, 10.0)] {
        table.lookup("nfet_test", 2.0, 27.0, vds, gm_id).unwrap();
    }
}

#[test]
fn lookup_just_outside_fails() {
    println!("lookup: gm/ID 20.001 and 9.999 /V, VDS 0.999 and 2.001 V are refused, never extrapolated");
    let table = linear();
    for (vds, gm_id) in [(1.5, 20.001), (1.5, 9.999), (0.999, 15.0), (2.001, 15.0)] {
        let err = table.lookup("nfet_test", 2.0, 27.0, vds, gm_id).unwrap_err();
        println!("  refused: {err}");
        assert!(err.to_string().contains("outside"), "{err}");
    }
}

#[test]
fn lookup_of_a_missing_curve_fails() {
    println!("lookup: a length, temperature or device the table lacks is refused");
    let table = linear();
    assert!(table.lookup("nfet_test", 4.0, 27.0, 1.5, 15.0).is_err());
    assert!(table.lookup("nfet_test", 2.0, 125.0, 1.5, 15.0).is_err());
    assert!(table.lookup("pfet_test", 2.0, 27.0, 1.5, 15.0).is_err());
}

fn rows(values: &[f64]) -> Vec<Row> {
    values
        .iter()
        .enumerate()
        .map(|(index, gm_id)| Row {
            vgs: index as f64 * 0.1,
            id: 1e-6,
            gm: 1e-6 * gm_id,
            gds: 1e-8,
            cgg: 1e-15,
            gm_id: *gm_id,
            id_w: 1e-7,
            gm_gds: 100.0,
            ft: 1e8,
        })
        .collect()
}

fn gm_ids(curve: &[Row]) -> Vec<f64> {
    curve.iter().map(|row| row.gm_id).collect()
}

#[test]
fn branch_runs_down_from_strong_inversion() {
    println!("branch: it starts at the top of the sweep and climbs to the local maximum nearest strong inversion");
    let curve = rows(&[10.0, 25.0, 20.0, 15.0, 16.0, 12.0]);
    assert_eq!(gm_ids(branch(&curve)), vec![16.0, 12.0]);
    let curve = rows(&[30.0, 25.0, 18.0, 17.0, 17.5, 12.0, 5.0]);
    assert_eq!(gm_ids(branch(&curve)), vec![17.5, 12.0, 5.0]);
}

#[test]
fn branch_keeps_the_whole_curve_when_it_falls_throughout() {
    println!("branch: a curve falling from its first point is kept whole, and a rising one gives its last point");
    assert_eq!(gm_ids(branch(&rows(&[25.0, 20.0, 10.0]))), vec![25.0, 20.0, 10.0]);
    assert_eq!(gm_ids(branch(&rows(&[10.0, 20.0, 25.0]))), vec![25.0]);
    assert!(branch(&rows(&[])).is_empty());
}

#[test]
fn branch_stops_at_a_flat_step() {
    println!("branch: two equal neighbours end the branch, in either place");
    assert_eq!(gm_ids(branch(&rows(&[30.0, 30.0, 20.0, 10.0]))), vec![30.0, 20.0, 10.0]);
    assert_eq!(gm_ids(branch(&rows(&[30.0, 20.0, 20.0, 10.0]))), vec![20.0, 10.0]);
}

#[test]
fn bad_tables_fail() {
    println!("table: an empty file, no data rows, a missing column and a garbled number each fail");
    for (name, words) in [
        ("gmid_empty.csv", "no header row"),
        ("gmid_no_rows.csv", "no data rows"),
        ("gmid_missing_column.csv", "'gm_gds' is missing"),
        ("gmid_garbled.csv", "vgs_v '0.6x' is not a number"),
        ("gmid_no_such_table.csv", "cannot read"),
    ] {
        let err = Table::load(&case(name)).unwrap_err();
        println!("  {name}: {err}");
        assert!(err.to_string().contains(name), "{err}");
        assert!(err.to_string().contains(words), "{err}");
    }
    assert_eq!(Table::load(&case("gmid_garbled.csv")).unwrap_err().line, Some(7));
}

#[test]
fn small_table_columns_follow_their_formulas() {
    println!("small table: every row's gm/ID, ID/W, gm/gds and fT equal gm/ID, ID/5 um, gm/gds and gm/(2 pi Cgg)");
    let table = Table::load(&case("gmid_tt_small.csv")).unwrap();
    assert_eq!(table.corner, "tt");
    assert_eq!(table.width_um, 5.0);
    let mut count = 0;
    for key in table.keys() {
        for row in table.curve(key).unwrap() {
            assert!(close(row.gm_id, row.gm / row.id), "{key:?} {row:?}");
            assert!(close(row.id_w, row.id / 5.0), "{key:?} {row:?}");
            assert!(close(row.gm_gds, row.gm / row.gds), "{key:?} {row:?}");
            assert!(close(row.ft, row.gm / (2.0 * std::f64::consts::PI * row.cgg)), "{key:?} {row:?}");
            count += 1;
        }
    }
    assert_eq!(count, 2 * 2 * 2 * 34);
}

#[test]
fn small_table_point_by_hand() {
    println!("small table: nfet L = 2 um, VGS 1.2 V, VDS 1.65 V; fT from gm and Cgg by hand, 0.72 GHz");
    let table = Table::load(&case("gmid_tt_small.csv")).unwrap();
    let key = super::table::CurveKey::new("sky130_fd_pr__nfet_g5v0d10v5", 2.0, 27.0, 1.65);
    let row = table.point(&key, 1.2).unwrap();
    // gm = 94.63 uS and Cgg = 21.06 fF give 94.63e-6 / (2 pi 21.06e-15) = 0.715 GHz
    assert!((row.gm - 94.63e-6).abs() < 0.01e-6, "{row:?}");
    assert!((row.cgg - 21.06e-15).abs() < 0.01e-15, "{row:?}");
    assert!((row.ft - 0.715e9).abs() < 0.001e9, "{row:?}");
}

#[test]
fn small_table_lookup_lands_between_its_rows() {
    println!("small table: a lookup at gm/ID 10 /V lies between the two sweep rows around it");
    let table = Table::load(&case("gmid_tt_small.csv")).unwrap();
    let key = super::table::CurveKey::new("sky130_fd_pr__pfet_g5v0d10v5", 2.0, 27.0, 1.65);
    let curve = table.curve(&key).unwrap();
    let found = table.lookup("sky130_fd_pr__pfet_g5v0d10v5", 2.0, 27.0, 1.65, 10.0).unwrap();
    let above = curve.iter().position(|row| row.gm_id < 10.0 && row.vgs > 0.5).unwrap();
    let (a, b) = (curve[above - 1], curve[above]);
    println!("  VGS {:.4} V between {} and {} V", found.vgs, a.vgs, b.vgs);
    assert!(a.vgs < found.vgs && found.vgs < b.vgs);
    assert!(a.id_w.min(b.id_w) < found.id_w && found.id_w < a.id_w.max(b.id_w));
}

#[test]
fn operating_point_at_a_vgs_and_at_an_id_w() {
    println!("at_vgs and at_id_w: VDS 1.5 V on the linear table, against hand values");
    let table = linear();
    // VGS 0.65 V: half-way between 0.6 and 0.7 V at VDS 1 V (gm/ID 12.5, ID/W 2.5 uA/um)
    // and between 0.6 and 0.7 V at VDS 2 V (gm/ID 17.5, ID/W 3 uA/um); then half-way in VDS
    let found = table.at_vgs("nfet_test", 2.0, 27.0, 1.5, 0.65).unwrap();
    assert!(close(found.gm_id, 15.0), "{found:?}");
    assert!(close(found.id_w, 2.75e-6), "{found:?}");
    // ID/W 2 uA/um: the VGS 0.6 V row at VDS 1 V, and 0.6 V at VDS 2 V
    let found = table.at_id_w("nfet_test", 2.0, 27.0, 1.5, 2e-6).unwrap();
    assert!(close(found.vgs, 0.6), "{found:?}");
    assert!(close(found.gm_id, 17.5), "{found:?}");
}

#[test]
fn operating_point_outside_the_table_fails() {
    println!("at_vgs and at_id_w: a VGS or ID/W beyond the curve, and a VDS beyond the sweep, are refused");
    let table = linear();
    assert!(table.at_vgs("nfet_test", 2.0, 27.0, 1.5, 0.75).is_err());
    assert!(table.at_id_w("nfet_test", 2.0, 27.0, 1.5, 0.1e-6).is_err());
    assert!(table.at_vgs("nfet_test", 2.0, 27.0, 2.5, 0.6).is_err());
}

#[test]
fn small_table_holds_the_drain_terminal() {
    println!("small table: the drain terminal's columns are there, and at tt 27 °C the terminal current is the instance's within 1 %");
    let table = Table::load(&case("gmid_tt_small.csv")).unwrap();
    assert!(table.has_terminal());
    let key = super::table::CurveKey::new("sky130_fd_pr__nfet_g5v0d10v5", 2.0, 27.0, 1.65);
    let op = table.at_vgs("sky130_fd_pr__nfet_g5v0d10v5", 2.0, 27.0, 1.65, 1.2).unwrap();
    let row = table.point(&key, 1.2).unwrap();
    let terminal = op.terminal_id_w.unwrap() * table.width_um;
    println!("  ID {:.6e} A, terminal {:.6e} A", row.id, terminal);
    assert!((terminal / row.id - 1.0).abs() < 0.01);
    assert!(op.terminal_gds_w.unwrap() > 0.0);
}

#[test]
fn table_without_terminal_columns_reads_but_says_so() {
    println!("table: a table without the terminal columns reads, and has_terminal says it lacks them");
    assert!(!linear().has_terminal());
    let op = linear().at_vgs("nfet_test", 2.0, 27.0, 1.0, 0.55).unwrap();
    assert_eq!(op.terminal_id_w, None);
}

#[test]
fn terminal_current_without_its_conductance_fails() {
    println!("table: an id_term_a column without gds_term_s is refused");
    let text = std::fs::read_to_string(case("gmid_linear.csv")).unwrap();
    let text = text.replace("ft_hz\n", "ft_hz,id_term_a\n").replace("e8\n", "e8,1e-6\n").replace(".0\n", ".0,1e-6\n");
    let err = Table::parse(&case("inline.csv"), &text).unwrap_err();
    println!("  refused: {err}");
    assert!(err.to_string().contains("gds_term_s"), "{err}");
}

#[test]
fn lookup_by_corner_picks_that_corner_table() {
    println!("tables: a lookup names its corner; the tt table answers for tt, and nokit is refused");
    let mut tables = super::table::Tables::default();
    tables.insert(linear());
    let direct = linear().lookup("nfet_test", 2.0, 27.0, 1.5, 17.5).unwrap();
    assert_eq!(tables.lookup("nfet_test", 2.0, "tt", 27.0, 1.5, 17.5).unwrap(), direct);
    let err = tables.lookup("nfet_test", 2.0, "nokit", 27.0, 1.5, 17.5).unwrap_err();
    assert!(err.to_string().contains("nokit") && err.to_string().contains("tt"), "{err}");
}
