use morgm::gmid::{self, bracket, Column, Row, Table};
use morgm::{limits, ngspice, raw};
use std::collections::BTreeMap;
mod common;

use common::{cases, root, same_decks, scratch};
use std::path::PathBuf;


fn close(actual: f64, expected: f64, tolerance: f64, what: &str) {
    let error = (actual / expected - 1.0).abs();
    assert!(error <= tolerance, "{what}: {actual:e} against {expected:e}, {:.2}% apart", error * 100.0);
}

// CORNERS AND DECKS
#[test]
fn corners_are_the_limits_file_and_the_slow_cold_crossing() {
    let corners = gmid::corners(&root().join("signoff/tia.limits.toml")).unwrap();
    let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(names, ["tt", "slow", "fast", "slow_cold"]);
    let cold = &corners[3];
    assert_eq!((cold.process.as_str(), cold.temp, cold.vdd), ("ss", -40.0, 1.14));
    assert_eq!(corners[1].mos_section().unwrap(), "mos_ss");
}

#[test]
fn missing_or_garbled_limits_fail_with_the_file_name() {
    let error = limits::read_corners(&cases().join("no_such_limits.toml")).unwrap_err();
    assert!(error.contains("no_such_limits.toml"), "{error}");
    let error = limits::parse_corners("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27\n", "garbled.toml").unwrap_err();
    assert!(error.contains("garbled.toml"), "{error}");
    let error = limits::parse_corners("kind = \"analog\"\n", "empty.toml").unwrap_err();
    assert!(error.contains("empty.toml") && error.contains("no [[corner]]"), "{error}");
    let error = limits::parse_corners("[[corner]]\nname = \"tt\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 27\n", "odd.toml").unwrap_err();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn committed_decks_equal_the_generator() {
    let corners = gmid::corners(&root().join("signoff/tia.limits.toml")).unwrap();
    let folder = cases().join("gmid");
    let fresh = scratch("gmid_decks");
    let written = gmid::write_decks(&corners, &fresh, &gmid::SCHEMATIC).unwrap();
    assert_eq!(written.len(), 2 * corners.len() * gmid::LENGTHS.len());
    same_decks(&written, &folder);
}

// RAW FILES
// The raw file is written afresh from tests/cases/raw/rc.sp, and damaged copies of it are made
// here, because waveform files stay out of the repository.
fn rc_raw(test: &str) -> PathBuf {
    let kit = ngspice::kit().unwrap();
    let folder = scratch("raw_rc").join(test);
    ngspice::run(&cases().join("raw/rc.sp"), &folder, &kit).unwrap();
    folder.join("two_plots.raw")
}

#[test]
fn raw_reader_gives_both_appended_runs_of_an_rc() {
    let plots = raw::read(&rc_raw("both_runs")).unwrap();
    assert_eq!(plots.len(), 2);
    for (plot, r) in plots.iter().zip([1e3, 2e3]) {
        let x = 2.0 * std::f64::consts::PI * 1e8 * r * 1e-12;
        let (real, imaginary) = plot.value("v(b)", 0).unwrap();
        close(real, 1.0 / (1.0 + x * x), 1e-9, "real part of v(b)");
        close(imaginary, -x / (1.0 + x * x), 1e-9, "imaginary part of v(b)");
    }
    assert!(plots[0].value("v(c)", 0).is_err());
}

#[test]
fn truncated_garbled_or_missing_raw_files_fail() {
    let text = std::fs::read_to_string(rc_raw("damaged")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 32, "the rc raw file changed its layout");

    let truncated = lines[..30].join("\n");
    let error = raw::parse(&truncated, "truncated.raw").unwrap_err();
    assert!(error.contains("truncated.raw:") && error.contains("ends inside point 0"), "{error}");

    let mut garbled = lines.clone();
    let damaged = garbled[29].replacen('6', "O", 1);
    garbled[29] = &damaged;
    let error = raw::parse(&garbled.join("\n"), "garbled.raw").unwrap_err();
    assert!(error.contains("garbled.raw:30:") && error.contains("not a number"), "{error}");

    let error = raw::read(&cases().join("raw/no_such.raw")).unwrap_err();
    assert!(error.contains("no_such.raw"), "{error}");
}

#[test]
fn a_run_with_too_few_ac_plots_is_refused() {
    let plots = raw::read(&rc_raw("too_few")).unwrap();
    let error = gmid::rows_from_plots(&plots, gmid::Kind::Nmos, 0.13, 27.0, gmid::WIDTH_UM, "two_plots.raw").unwrap_err();
    assert!(error.contains("2 AC runs, 121 expected"), "{error}");
}

// TABLE FILES
#[test]
fn garbled_or_missing_tables_name_the_file_and_line() {
    let folder = cases().join("gmid_tables");
    for (file, needle) in [
        ("missing_column.csv", "missing_column.csv:2: the header must read"),
        ("not_a_number.csv", "not_a_number.csv:5: 'one' is not a number"),
        ("short_row.csv", "short_row.csv:4: 14 fields, 15 expected"),
        ("no_vdss.csv", "no_vdss.csv:2: the header must read"),
    ] {
        let error = gmid::read_table(&folder.join(file)).unwrap_err();
        assert!(error.contains(needle), "{file}: {error}");
    }
    let error = gmid::read_table(&folder.join("no_vdss.csv")).unwrap_err();
    assert!(error.ends_with("(no vdss_v)"), "{error}");
    let error = gmid::read_table(&folder.join("missing_column.csv")).unwrap_err();
    assert!(error.ends_with("(no csb_ff_per_um)"), "{error}");
    let error = gmid::read_table(&folder.join("no_such.csv")).unwrap_err();
    assert!(error.contains("no_such.csv"), "{error}");
}

#[test]
fn table_text_reads_back_to_the_same_rows() {
    let table = gmid::read_table(&cases().join("gmid_tables/small.csv")).unwrap();
    let again = gmid::parse_table(&gmid::write_table(&table.rows, "again"), "again").unwrap();
    assert_eq!(again.rows, table.rows);
    assert_eq!(gmid::significant(0.0001234567), "1.235e-4");
    assert_eq!(gmid::significant(18.5749), "18.57");
    assert_eq!(gmid::significant(2571.49), "2571");
    assert_eq!(gmid::significant(123456.0), "1.235e5");
}

// LOOKUP
#[test]
fn bracket_picks_the_same_neighbours_in_both_orders() {
    assert_eq!(bracket(&[1.0, 2.0, 4.0, 8.0], 3.0), Some((1, 0.5)));
    assert_eq!(bracket(&[8.0, 4.0, 2.0, 1.0], 3.0), Some((1, 0.5)));
    assert_eq!(bracket(&[1.0, 2.0, 4.0, 8.0], 8.0), Some((2, 1.0)));
    assert_eq!(bracket(&[8.0, 4.0, 2.0, 1.0], 8.0), Some((0, 0.0)));
    assert_eq!(bracket(&[1.0, 2.0, 4.0, 8.0], 8.0001), None);
    assert_eq!(bracket(&[8.0, 4.0, 2.0, 1.0], 0.9999), None);
}

fn small() -> Table {
    gmid::read_table(&cases().join("gmid_tables/small.csv")).unwrap()
}

#[test]
fn lookup_interpolates_in_gm_id_length_and_drain_voltage() {
    let table = small();

    // gm/ID 12.5 lies halfway from VGS 0.5 to 0.6, where id is 55 plus the curve's offset
    assert!((table.lookup(12.5, 0.13, 0.3, Column::Vgs).unwrap() - 0.55).abs() < 1e-12);
    assert!((table.lookup(12.5, 0.13, 0.3, Column::Id).unwrap() - 55.0).abs() < 1e-9);
    assert!((table.lookup(12.5, 0.18, 0.4, Column::Id).unwrap() - 66.0).abs() < 1e-9);
    assert!((table.lookup(12.5, 0.155, 0.35, Column::Id).unwrap() - 60.5).abs() < 1e-9);
    assert!((table.lookup(12.5, 0.13, 0.375, Column::Id).unwrap() - 55.75).abs() < 1e-9);
}

#[test]
fn lookup_takes_the_strong_inversion_side_of_the_peak() {
    // gm/ID 18 is met at VGS 0.3 V on the rising side and at 0.44 V on the falling one
    let table = small();
    assert!((table.lookup(18.0, 0.13, 0.3, Column::Vgs).unwrap() - 0.44).abs() < 1e-12);

    // the same rows given in falling VGS order give the same answers
    let mut rows: Vec<Row> = table.rows.clone();
    rows.reverse();
    let reversed = Table::new(rows, "reversed").unwrap();
    for gm_id in [19.0, 12.5, 6.0] {
        for column in [Column::Vgs, Column::Id] {
            assert_eq!(reversed.lookup(gm_id, 0.16, 0.33, column).unwrap(), table.lookup(gm_id, 0.16, 0.33, column).unwrap());
        }
    }
}

#[test]
fn vgs_lookup_on_uneven_rows_takes_the_segment_of_a_binary_search() {
    // VGS cubed spreads the small table's rows unevenly, so the walk's first guess is off
    let mut rows = small().rows.clone();
    let vgs_at = Column::ALL.iter().position(|&column| column == Column::Vgs).unwrap();
    for row in &mut rows {
        let vgs = row.get(Column::Vgs);
        row.values[vgs_at] = vgs * vgs * vgs * 2.0;
    }
    let table = Table::new(rows.clone(), "uneven").unwrap();
    let mut curve: Vec<Row> = rows.into_iter().filter(|row| row.get(Column::L) == 0.13 && row.get(Column::Vds) == 0.3).collect();
    curve.sort_by(|a, b| a.get(Column::Vgs).total_cmp(&b.get(Column::Vgs)));
    let points: Vec<f64> = curve.iter().map(|row| row.get(Column::Vgs)).collect();
    let mut trials = points.clone();
    trials.extend(points.windows(2).flat_map(|pair| [pair[0] + 1e-12, 0.3 * pair[0] + 0.7 * pair[1], pair[1] - 1e-12]));
    for vgs in trials {
        let above = curve.partition_point(|row| row.get(Column::Vgs) < vgs).clamp(1, curve.len() - 1);
        let (a, b) = (&curve[above - 1], &curve[above]);
        let fraction = (vgs - a.get(Column::Vgs)) / (b.get(Column::Vgs) - a.get(Column::Vgs));
        let (low, high) = (a.get(Column::Id), b.get(Column::Id));
        assert_eq!(table.at_vgs(0.13, 0.3, vgs).unwrap().get(Column::Id), low + fraction * (high - low), "VGS {vgs}");
    }
    let (first, last) = (points[0], points[points.len() - 1]);
    assert!(table.at_vgs(0.13, 0.3, first - 1e-9).is_err() && table.at_vgs(0.13, 0.3, last + 1e-9).is_err());
}

#[test]
fn listed_columns_equal_the_whole_row_and_the_others_stay_zero() {
    let table = gmid::read_table(&root().join("tables/gmid/pmos_slow.csv")).unwrap();
    let listed = [Column::Id, Column::GmId, Column::GdsId];
    for (l, vds, vgs) in [(0.13, 0.35, 0.55), (0.14, 0.52, 0.8137), (0.13, 0.1, 0.05)] {
        let whole = table.at_vgs(l, vds, vgs).unwrap();
        let part = table.columns_at_vgs(l, vds, vgs, &listed).unwrap();
        for column in Column::ALL {
            let expected = if listed.contains(&column) { whole.get(column) } else { 0.0 };
            assert_eq!(part.get(column), expected, "{column:?} at L {l}, VDS {vds}, VGS {vgs}");
        }
    }
    assert!(table.columns_at_vgs(0.01, 0.3, 0.5, &listed).unwrap_err().contains("pmos_slow.csv"));
}

#[test]
fn the_current_alone_is_the_current_of_the_whole_device() {
    // inside, past the table's VGS on both sides and past its VDS on both sides
    let table = gmid::read_table(&root().join("tables/gmid/nmos_tt.csv")).unwrap();
    for (vgs, vds) in [(0.55, 0.35), (1.3, 0.5), (-0.05, 0.3), (0.6, 1.6), (0.6, 0.02), (0.6, -0.01)] {
        let whole = morgm::device::mos(&table, 7.5, 0.13, vgs, vds).unwrap();
        assert_eq!(morgm::device::mos_current(&table, 7.5, 0.13, vgs, vds).unwrap(), whole.id, "VGS {vgs}, VDS {vds}");
    }
    assert!(morgm::device::mos_current(&table, 7.5, 0.05, 0.55, 0.35).is_err());
}

#[test]
fn lookup_refuses_a_point_just_past_each_edge() {
    let table = small();
    assert!(table.lookup(12.5, 0.18, 0.4, Column::Id).is_ok());
    assert!(table.lookup(20.0, 0.13, 0.3, Column::Id).is_ok());
    assert!(table.lookup(5.0, 0.13, 0.3, Column::Id).is_ok());
    for (gm_id, l, vds, what) in [
        (12.5, 0.1299, 0.3, "L 0.1299 um lies outside the table's 0.13 to 0.18 um"),
        (12.5, 0.1801, 0.3, "L 0.1801 um"),
        (12.5, 0.13, 0.2999, "VDS 0.2999 V"),
        (12.5, 0.13, 0.4001, "VDS 0.4001 V"),
        (20.001, 0.13, 0.3, "gm/ID 20.001 /V lies outside 5 to 20 /V"),
        (4.999, 0.13, 0.3, "gm/ID 4.999 /V"),
    ] {
        let error = table.lookup(gm_id, l, vds, Column::Id).unwrap_err();
        assert!(error.contains(what) && error.contains("small.csv"), "{error}");
    }
}

#[test]
fn lookup_on_the_committed_table_returns_its_own_row() {
    let table = gmid::read_table(&root().join("tables/gmid/nmos_tt.csv")).unwrap();
    let row = committed_row();
    let vgs = table.lookup(row.get(Column::GmId), 0.13, 0.4, Column::Vgs).unwrap();
    assert!((vgs - 0.6).abs() < 1e-3, "VGS {vgs}");
    close(table.lookup(row.get(Column::GmId), 0.13, 0.4, Column::Id).unwrap(), row.get(Column::Id), 1e-3, "id");
}

// SECOND SIMULATIONS
// The committed nmos tt row at L 0.13 um, VDS 0.4 V and VGS 0.6 V against decks that
// simulate the reference device on its own, each by another analysis.
fn committed_row() -> Row {
    committed_row_of("nmos_tt")
}

fn committed_row_of(name: &str) -> Row {
    let table = gmid::read_table(&root().join(format!("tables/gmid/{name}.csv"))).unwrap();
    *table
        .rows
        .iter()
        .find(|row| row.get(Column::L) == 0.13 && row.get(Column::Vds) == 0.4 && (row.get(Column::Vgs) - 0.6).abs() < 1e-9)
        .unwrap_or_else(|| panic!("the committed {name} table holds L 0.13, VDS 0.4, VGS 0.6"))
}

fn simulate(deck: &str) -> BTreeMap<String, f64> {
    let kit = ngspice::kit().unwrap();
    let folder = scratch("gmid_check").join(deck.trim_end_matches(".sp"));
    let log = ngspice::run(&cases().join("gmid_check").join(deck), &folder, &kit).unwrap();
    let mut figures = BTreeMap::new();
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [name, "=", value] = words[..] {
            if let Ok(number) = value.parse::<f64>() {
                figures.insert(name.to_string(), number);
            }
        }
    }
    figures
}

fn figure(figures: &BTreeMap<String, f64>, name: &str) -> f64 {
    *figures.get(name).unwrap_or_else(|| panic!("the deck printed no {name}: {figures:?}"))
}

#[test]
fn table_row_against_a_direct_operating_point() {
    let row = committed_row();
    let figures = simulate("op.sp");
    let width = gmid::WIDTH_UM;
    let id = figure(&figures, "id_a");
    close(row.get(Column::Id), id * 1e6 / width, 0.02, "id per um");
    close(row.get(Column::GmId), figure(&figures, "gm_s") / id, 0.02, "gm/ID");
    close(row.get(Column::GdsId), figure(&figures, "gds_s") / id, 0.02, "gds/ID");
    close(row.get(Column::Vth), figure(&figures, "vth_v"), 0.02, "VTH");

    // the model's own operating-point value misses most of the gate capacitance
    let model = figure(&figures, "cgg_model_f") * 1e15 / width;
    assert!(row.get(Column::Cgg) > 3.0 * model, "table Cgg {} fF/um against the model's {model} fF/um", row.get(Column::Cgg));
}

#[test]
fn table_vdss_against_a_direct_operating_point() {
    let figures = simulate("vdss.sp");
    for kind in ["nmos", "pmos"] {
        let row = committed_row_of(&format!("{kind}_tt"));
        let direct = figure(&figures, &format!("{kind}_vdss_v"));
        close(row.get(Column::Vdss), direct, 0.01, &format!("{kind} vdss"));
    }
}

#[test]
fn table_capacitances_against_a_transient_charge() {
    let row = committed_row();
    let figures = simulate("charge.sp");
    for (column, name) in [(Column::Cgg, "cgg_f"), (Column::Cgs, "cgs_f"), (Column::Cgd, "cgd_f"), (Column::Cdg, "cdg_f"), (Column::Cdd, "cdd_f"), (Column::Csb, "csb_f")] {
        close(row.get(column), figure(&figures, name) * 1e15 / gmid::WIDTH_UM, 0.02, name);
    }
}

#[test]
fn table_noise_against_a_noise_analysis() {
    let row = committed_row();
    let figures = simulate("noise.sp");
    close(row.get(Column::Sid), figure(&figures, "sid_a2_per_hz") * 1e24 / gmid::WIDTH_UM, 0.02, "sid");
}

#[test]
fn a_deck_that_ngspice_refuses_fails_the_run() {
    let kit = ngspice::kit().unwrap();
    let folder = scratch("bad_deck");
    let deck = folder.join("bad.sp");
    std::fs::write(&deck, "bad deck\n.lib cornerMOSlv.lib mos_tt\nVg g 0 0.6\nX1 g g 0 0 nokit_nmos w=4u l=0.13u\n.control\nop\n.endc\n.end\n").unwrap();
    let error = ngspice::run(&deck, &folder.join("run"), &kit).unwrap_err();
    assert!(error.to_lowercase().contains("error") && error.contains("bad.sp"), "{error}");
}
