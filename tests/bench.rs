use morgm::bench::*;
use morgm::schematic::printed;
use std::path::{Path, PathBuf};
mod common;

use common::{cases, scratch};

fn assert_near(actual: f64, expected: f64) {
    let tolerance = 1e-9 * expected.abs().max(1.0);
    assert!((actual - expected).abs() <= tolerance, "got {actual}, expected {expected}");
}

fn assert_fails<T: std::fmt::Debug>(result: Result<T, String>, words: &[&str]) {
    let error = result.expect_err("should fail");
    for word in words {
        assert!(error.contains(word), "'{error}' should name {word}");
    }
}

fn case(name: &str) -> PathBuf {
    cases().join("bench").join(name)
}

fn include() -> PathBuf {
    case("design.inc")
}

/// A fresh scratch copy of a case folder.
fn copy_folder(from: &str, name: &str) -> PathBuf {
    let folder = scratch(&format!("bench/{name}"));
    std::fs::remove_dir_all(&folder).unwrap();
    std::fs::create_dir_all(&folder).unwrap();
    for entry in std::fs::read_dir(case(from)).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
    }
    folder
}

// The repository ignores *.log, so the bandgap log is kept as run_log.txt and copied in.
fn bandgap_folder(name: &str) -> PathBuf {
    let folder = copy_folder("bandgap", name);
    std::fs::copy(case("run_log.txt"), folder.join("run.log")).unwrap();
    folder
}

fn assert_figures(actual: &[(String, f64)], expected: &[(&str, f64)]) {
    let names: Vec<&str> = actual.iter().map(|(name, _)| name.as_str()).collect();
    let wanted: Vec<&str> = expected.iter().map(|(name, _)| *name).collect();
    assert_eq!(names, wanted);
    for ((name, value), (_, target)) in actual.iter().zip(expected) {
        let tolerance = 1e-9 * target.abs().max(1.0);
        assert!((value - target).abs() <= tolerance, "{name} is {value}, expected {target}");
    }
}

// DATA FILES

#[test]
fn reads_a_wrdata_file() {
    let text = " temp-sweep      vb              vce_q1\n-4.00000000e+01  2.73982284e-01  7.85903788e-01\n-3.50000000e+01  2.73917027e-01  7.80359517e-01\n\n";
    let table = Table::parse(text, "temp_up.txt").unwrap();
    assert_eq!(table.names(), ["temp-sweep", "vb", "vce_q1"]);
    assert_eq!(table.scale("temp-sweep").unwrap(), [-40.0, -35.0]);
    assert_eq!(table.column("vb").unwrap(), [0.273982284, 0.273917027]);
    assert_eq!(table.column("vce_q1").unwrap(), [0.785903788, 0.780359517]);
}

#[test]
fn garbled_data_files_fail_naming_file_and_line() {
    for (name, line) in [("non_numeric.txt", 3), ("short_row.txt", 3), ("header_only.txt", 2), ("non_finite.txt", 3), ("no_names.txt", 1)] {
        let path = case("garbled").join(name);
        let place = format!("{}:{line}:", path.display());
        assert_fails(Table::read(&path), &[&place]);
    }
}

#[test]
fn empty_data_file_fails() {
    assert_fails(Table::parse("", "empty.txt"), &["empty.txt:1:"]);
}

#[test]
fn repeated_vector_name_fails() {
    assert_fails(Table::parse("time vb vb\n0 1 2\n", "twice.txt"), &["twice.txt:1:", "vb"]);
}

#[test]
fn missing_column_fails_naming_the_file() {
    let path = case("bandgap").join("temp_up.txt");
    let table = Table::read(&path).unwrap();
    assert_fails(table.column("iref"), &[&format!("{}:1:", path.display()), "iref"]);
}

#[test]
fn wrong_scale_fails() {
    let path = case("bandgap").join("supply_up.txt");
    let table = Table::read(&path).unwrap();
    assert_fails(table.scale("temp-sweep"), &[&path.display().to_string(), "v-sweep", "temp-sweep"]);
}

#[test]
fn missing_data_file_fails_naming_it() {
    let path = case("bandgap").join("temp_sideways.txt");
    assert_fails(Table::read(&path), &["temp_sideways.txt"]);
}

// DESIGN INCLUDE

#[test]
fn design_values_of_the_include() {
    let path = include();
    assert_near(read_param_value(&path, "vb_design").unwrap(), 0.26);
    assert_near(read_param_value(&path, "vout_design").unwrap(), 0.5882);
    assert_near(read_param_value(&path, "iref_design_tt").unwrap() * 1e6, 150.0);
    assert_near(read_param_value(&path, "iref_design_slow").unwrap() * 1e6, 135.4);
    assert_near(read_param_value(&path, "iref_design_fast").unwrap() * 1e6, 167.2);
}

#[test]
fn spice_numbers_carry_their_scale() {
    for (text, value) in [
        ("0.26", 0.26),
        ("150u", 150e-6),
        ("2.2m", 2.2e-3),
        ("3.3n", 3.3e-9),
        ("4.7p", 4.7e-12),
        ("1.5k", 1.5e3),
        ("2.5meg", 2.5e6),
        ("1e-6", 1e-6),
        ("-1.5E+3", -1.5e3),
        ("10uA", 10e-6),
        (".5", 0.5),
    ] {
        let parsed = spice_number(text).unwrap_or_else(|| panic!("{text} should parse"));
        assert!((parsed - value).abs() <= 1e-12 * value.abs(), "{text} gave {parsed}, expected {value}");
    }
    for text in ["", "u", "abc", "1.2.3", "{vb*2}", "150u*2", "nan", "inf"] {
        assert_eq!(spice_number(text), None, "{text} should not parse");
    }
}

#[test]
fn design_value_reads_several_assignments_on_a_line() {
    let text = ".param a=1 b = 2k\n.PARAM c = 3m\n";
    assert_near(param_value(text, "a", "x.inc").unwrap(), 1.0);
    assert_near(param_value(text, "b", "x.inc").unwrap(), 2e3);
    assert_near(param_value(text, "C", "x.inc").unwrap(), 3e-3);
}

#[test]
fn missing_corner_in_the_include_fails() {
    let path = include();
    assert_fails(read_param_value(&path, "iref_design_hot"), &[&path.display().to_string(), "iref_design_hot"]);
}

#[test]
fn duplicate_design_value_fails() {
    let text = ".param vb_design = 0.26\n.param iref_design_tt = 150u\n.param vb_design = 0.27\n";
    assert_fails(param_value(text, "vb_design", "design.inc"), &["design.inc", "vb_design", "twice"]);
}

#[test]
fn commented_design_value_is_not_a_duplicate() {
    let text = "* .param vb_design = 0.3\n.param vb_design = 0.26\n";
    assert_near(param_value(text, "vb_design", "design.inc").unwrap(), 0.26);
}

#[test]
fn unparsable_design_value_fails() {
    let text = ".param vb_design = {vb_typ*1.1}\n";
    assert_fails(param_value(text, "vb_design", "design.inc"), &["design.inc:1:", "vb_design"]);
    let text = ".param vb_design = 0.26V2\n";
    assert_fails(param_value(text, "vb_design", "design.inc"), &["design.inc:1:", "vb_design"]);
}

#[test]
fn garbled_param_line_fails() {
    let text = ".param vb_design = 0.26\n.param iref_design_tt 150u\n";
    assert_fails(param_value(text, "vb_design", "design.inc"), &["design.inc:2:"]);
}

// LOG

#[test]
fn printed_values_of_the_log() {
    let log = std::fs::read_to_string(case("run_log.txt")).unwrap();
    assert_near(printed(&log, "vb_v").unwrap(), 0.261);
    assert_near(printed(&log, "iref_ua").unwrap(), 138.0);
}

#[test]
fn missing_or_garbled_printed_value_fails() {
    assert_fails(printed("vb_v = 0.26\n", "iref_ua"), &["iref_ua"]);
    assert_fails(printed("iref_ua = abc\n", "iref_ua"), &["iref_ua"]);
    assert_fails(printed("iref_ua = nan\n", "iref_ua"), &["iref_ua"]);
}

// BOX TEMPERATURE COEFFICIENT

fn parabola(curvature: f64) -> (Vec<f64>, Vec<f64>) {
    let temperature: Vec<f64> = (0..24).map(|step| -40.0 + 5.0 * step as f64).collect();
    let vb = temperature.iter().map(|t| 0.27 + curvature * (t - 25.0) * (t - 25.0)).collect();
    (temperature, vb)
}

// vb = 0.27 V + k (T - 25)^2 over -40..75 C in 5 K steps. The spread is 4225 |k| (at -40 and
// 25 C) and the mean is 0.27 + k 30100/24, over a span of 115 K.
#[test]
fn box_tc_of_a_rising_parabola() {
    let (temperature, vb) = parabola(1e-6);
    assert_near(box_tc_ppm(&temperature, &vb).unwrap(), 135.44171831996167);

    let (cold_last, vb_reversed): (Vec<f64>, Vec<f64>) = (temperature.iter().rev().copied().collect(), vb.iter().rev().copied().collect());
    assert_near(box_tc_ppm(&cold_last, &vb_reversed).unwrap(), 135.44171831996167);
}

#[test]
fn box_tc_of_a_falling_parabola() {
    let (temperature, vb) = parabola(-1e-6);
    assert_near(box_tc_ppm(&temperature, &vb).unwrap(), 136.7058606233868);
}

#[test]
fn box_tc_of_a_flat_line_is_zero() {
    let (temperature, vb) = parabola(0.0);
    assert_eq!(box_tc_ppm(&temperature, &vb).unwrap(), 0.0);
}

#[test]
fn box_tc_rejects_degenerate_sweeps() {
    assert!(box_tc_ppm(&[27.0], &[0.26]).is_err());
    assert!(box_tc_ppm(&[-40.0, 75.0], &[0.26]).is_err());
    assert!(box_tc_ppm(&[27.0, 27.0], &[0.26, 0.261]).is_err());
    assert!(box_tc_ppm(&[-40.0, 75.0], &[0.0, 0.0]).is_err());
    assert!(box_tc_ppm(&[-40.0, 75.0], &[-0.26, -0.25]).is_err());
    assert!(box_tc_ppm(&[-40.0, f64::NAN], &[0.26, 0.25]).is_err());
}

// LINE REGULATION

fn line(slope: f64, rising: bool) -> (Vec<f64>, Vec<f64>) {
    let mut supply: Vec<f64> = (0..13).map(|step| 1.08 + 0.02 * step as f64).collect();
    if !rising {
        supply.reverse();
    }
    let vb = supply.iter().map(|vdd| 0.26 + slope * vdd).collect();
    (supply, vb)
}

// vb = 0.26 V + s vdd with s = +-2 mV/V gives 2 mV/V whichever way the sweep runs.
#[test]
fn line_regulation_of_a_straight_line() {
    for slope in [2e-3, -2e-3] {
        for rising in [true, false] {
            let (supply, vb) = line(slope, rising);
            assert_near(line_mv_per_v(&supply, &vb).unwrap(), 2.0);
        }
    }
}

#[test]
fn line_regulation_takes_the_supply_ends() {
    let supply = [1.2, 1.08, 1.32, 1.14];
    let vb = [0.29, 0.2600, 0.2606, 0.25];
    assert_near(line_mv_per_v(&supply, &vb).unwrap(), 0.6 / 0.24);
}

#[test]
fn line_regulation_rejects_degenerate_sweeps() {
    assert!(line_mv_per_v(&[1.2], &[0.26]).is_err());
    assert!(line_mv_per_v(&[1.08, 1.32], &[0.26]).is_err());
    assert!(line_mv_per_v(&[1.2, 1.2], &[0.26, 0.261]).is_err());
}

// SWEEP SPLIT

const POINTS: [f64; 5] = [-40.0, -10.0, 20.0, 50.0, 75.0];

fn reversed(values: &[f64]) -> Vec<f64> {
    values.iter().rev().copied().collect()
}

#[test]
fn split_of_equal_sweeps_is_zero() {
    let vb = [0.260, 0.2612, 0.2618, 0.2617, 0.2610];
    assert_eq!(split_mv((&POINTS, &vb), (&reversed(&POINTS), &reversed(&vb))).unwrap(), 0.0);
}

#[test]
fn split_of_a_step_in_one_point() {
    let up = [0.260, 0.2612, 0.2618, 0.2617, 0.2610];
    let mut down = up;
    down[1] += 0.3e-3;
    assert_near(split_mv((&POINTS, &up), (&reversed(&POINTS), &reversed(&down))).unwrap(), 0.3);
}

#[test]
fn split_takes_the_greatest_first_or_last() {
    let up = [0.260, 0.2612, 0.2618, 0.2617, 0.2610];
    let mut down = up;
    down[0] += 0.5e-3;
    down[4] -= 0.2e-3;
    assert_near(split_mv((&POINTS, &up), (&reversed(&POINTS), &reversed(&down))).unwrap(), 0.5);

    let mut down = up;
    down[0] += 0.2e-3;
    down[4] -= 0.5e-3;
    assert_near(split_mv((&POINTS, &up), (&reversed(&POINTS), &reversed(&down))).unwrap(), 0.5);
}

#[test]
fn split_matches_points_within_tolerance() {
    let up = [0.260, 0.2612, 0.2618, 0.2617, 0.2610];
    let nudged: Vec<f64> = POINTS.iter().map(|point| point * (1.0 + 0.5e-9)).collect();
    assert_eq!(split_mv((&POINTS, &up), (&reversed(&nudged), &reversed(&up))).unwrap(), 0.0);

    let shifted: Vec<f64> = POINTS.iter().map(|point| point * (1.0 + 2e-9)).collect();
    assert!(split_mv((&POINTS, &up), (&reversed(&shifted), &reversed(&up))).is_err());

    let (scale, vb) = ([0.0, 1.0], [0.26, 0.26]);
    assert!(split_mv((&scale, &vb), (&[1.0, 0.5e-12], &vb)).is_ok());
    assert!(split_mv((&scale, &vb), (&[1.0, 2e-12], &vb)).is_err());
}

#[test]
fn split_with_mismatched_points_fails() {
    let up = [0.260, 0.2612, 0.2618, 0.2617, 0.2610];
    let other = [-40.0, -10.0, 25.0, 50.0, 75.0];
    assert_fails(split_mv((&POINTS, &up), (&reversed(&other), &reversed(&up))), &["20"]);
    assert!(split_mv((&POINTS, &up), (&POINTS[1..], &up[1..])).is_err());
    assert!(split_mv((&POINTS[1..], &up[1..]), (&POINTS, &up)).is_err());
}

// COLLECTOR-EMITTER VOLTAGE

#[test]
fn vce_max_in_either_order() {
    let (low, high): (&[f64], &[f64]) = (&[0.61, 0.70], &[0.74, 0.81, 0.73]);
    assert_eq!(vce_max(&[high, low]).unwrap(), 0.81);
    assert_eq!(vce_max(&[low, high]).unwrap(), 0.81);
    assert_eq!(vce_max(&[&[0.81, 0.61]]).unwrap(), 0.81);
    assert_eq!(vce_max(&[&[0.61, 0.81]]).unwrap(), 0.81);
}

#[test]
fn vce_max_of_nothing_fails() {
    assert!(vce_max(&[]).is_err());
    assert!(vce_max(&[&[], &[]]).is_err());
}

// SETTLING

const VB: f64 = 0.26;
const IREF: f64 = 150e-6;

/// Settling of rows (time in us, vdd in V, vb in V, iref in uA) against 0.26 V and 150 uA.
fn settle(rows: &[(f64, f64, f64, f64)]) -> f64 {
    let time: Vec<f64> = rows.iter().map(|row| row.0 * 1e-6).collect();
    let supply: Vec<f64> = rows.iter().map(|row| row.1).collect();
    let vb: Vec<f64> = rows.iter().map(|row| row.2).collect();
    let iref: Vec<f64> = rows.iter().map(|row| row.3 * 1e-6).collect();
    settle_us(&time, &supply, &vb, &iref, VB, IREF).unwrap()
}

#[test]
fn settle_never_entering_the_band_gives_1000() {
    let rows = [(0.0, 1.2, 0.0, 0.0), (1.0, 1.2, 0.1, 20.0), (5.0, 1.2, 0.2, 100.0), (20.0, 1.2, 0.2, 100.0)];
    assert_eq!(settle(&rows), 1000.0);
}

#[test]
fn settle_leaving_the_band_at_the_end_gives_1000() {
    let rows = [(0.0, 1.2, 0.26, 150.0), (1.0, 1.2, 0.26, 150.0), (2.0, 1.2, 0.30, 150.0)];
    assert_eq!(settle(&rows), 1000.0);
}

#[test]
fn settle_counts_the_last_entry() {
    let rows = [
        (0.0, 1.2, 0.10, 50.0),
        (1.0, 1.2, 0.26, 150.0),
        (2.0, 1.2, 0.26, 150.0),
        (3.0, 1.2, 0.31, 150.0),
        (4.0, 1.2, 0.27, 150.0),
        (6.0, 1.2, 0.26, 150.0),
    ];
    assert_near(settle(&rows), 4.0);
}

#[test]
fn settle_just_past_10_us() {
    let rows: Vec<(f64, f64, f64, f64)> =
        (0..=400).map(|step| (0.05 * step as f64, 1.2, if step <= 200 { 0.2 } else { 0.26 }, 150.0)).collect();
    let settle = settle(&rows);
    assert_near(settle, 10.05);
    assert!(settle > 10.0);
}

#[test]
fn settle_in_band_from_the_start_is_zero() {
    let rows = [(0.0, 1.2, 0.26, 150.0), (1.0, 1.2, 0.261, 151.0), (2.0, 1.2, 0.259, 149.0)];
    assert_eq!(settle(&rows), 0.0);
}

#[test]
fn settle_waits_for_iref_alone() {
    let rows = [(0.0, 1.2, 0.26, 100.0), (1.0, 1.2, 0.26, 130.0), (3.0, 1.2, 0.26, 145.0), (5.0, 1.2, 0.26, 150.0)];
    assert_near(settle(&rows), 3.0);
}

#[test]
fn settle_counts_from_the_end_of_the_ramp() {
    let rows = [
        (0.0, 0.0, 0.0, 0.0),
        (0.5, 0.3, 0.1, 40.0),
        (1.0, 0.6, 0.26, 150.0),
        (1.5, 0.9, 0.30, 150.0),
        (2.0, 1.2, 0.22, 150.0),
        (2.5, 1.2, 0.23, 150.0),
        (3.0, 1.2, 0.25, 150.0),
        (4.0, 1.2, 0.26, 150.0),
    ];
    assert_near(settle(&rows), 1.0);

    // Out of band before the supply is up does not count.
    let rows = [(0.0, 0.0, 0.0, 0.0), (1.0, 0.6, 0.30, 150.0), (2.0, 1.2, 0.26, 150.0), (3.0, 1.2, 0.26, 150.0)];
    assert_eq!(settle(&rows), 0.0);
}

#[test]
fn settle_supply_edge() {
    // 0.5 mV short of the final supply counts as up, 2 mV short does not.
    let rows = [(0.0, 0.0, 0.0, 0.0), (1.0, 1.1995, 0.30, 150.0), (2.0, 1.2, 0.26, 150.0), (3.0, 1.2, 0.26, 150.0)];
    assert_near(settle(&rows), 1.0);
    let rows = [(0.0, 0.0, 0.0, 0.0), (1.0, 1.198, 0.30, 150.0), (2.0, 1.2, 0.26, 150.0), (3.0, 1.2, 0.26, 150.0)];
    assert_eq!(settle(&rows), 0.0);
}

#[test]
fn settle_band_edges() {
    // One sample at the edge, then in band again: 0 inside the band, 2 us outside.
    let edge = |vb: f64, iref: f64| settle(&[(0.0, 1.2, 0.26, 150.0), (1.0, 1.2, vb, iref), (2.0, 1.2, 0.26, 150.0), (3.0, 1.2, 0.26, 150.0)]);
    assert_eq!(edge(VB + 0.0199, 150.0), 0.0);
    assert_eq!(edge(VB - 0.0199, 150.0), 0.0);
    assert_near(edge(VB + 0.0201, 150.0), 2.0);
    assert_near(edge(VB - 0.0201, 150.0), 2.0);
    assert_eq!(edge(VB, 150.0 * 1.049), 0.0);
    assert_eq!(edge(VB, 150.0 * 0.951), 0.0);
    assert_near(edge(VB, 150.0 * 1.051), 2.0);
    assert_near(edge(VB, 150.0 * 0.949), 2.0);
}

#[test]
fn settle_rejects_bad_traces() {
    let ok = [0.26, 0.26, 0.26];
    let iref = [IREF, IREF, IREF];
    let supply = [1.2, 1.2, 1.2];
    assert!(settle_us(&[0.0, 1e-6, 1e-6], &supply, &ok, &iref, VB, IREF).is_err());
    assert!(settle_us(&[0.0, 2e-6, 1e-6], &supply, &ok, &iref, VB, IREF).is_err());
    assert!(settle_us(&[0.0, 1e-6], &supply, &ok, &iref, VB, IREF).is_err());
    assert!(settle_us(&[0.0, 1e-6, 2e-6], &supply, &ok[..2], &iref, VB, IREF).is_err());
    assert!(settle_us(&[0.0], &[1.2], &[0.26], &[IREF], VB, IREF).is_err());
    assert!(settle_us(&[0.0, 1e-6, 2e-6], &supply, &[0.26, f64::NAN, 0.26], &iref, VB, IREF).is_err());
    assert!(settle_us(&[0.0, 1e-6, 2e-6], &supply, &ok, &iref, VB, 0.0).is_err());
}

// RUN FOLDERS

// Folder figures, from the case files:
// vb_error_mv is (0.261 - 0.26) V, iref_error_pct (138 - 135.4)/135.4 at slow.
// vb_tc_ppm is 2 mV over a mean of 1.5677 V/6 and 115 K, vb_line 0.9 mV over 0.5 V.
// The temperature pair splits by 0.4 mV at 6 C, the supply pair by 0.3 mV at 1.2 V.
// The greatest VCE is vce_qs of supply_down.txt at 1.4 V.
#[test]
fn bandgap_figures_of_a_small_folder() {
    let folder = bandgap_folder("bandgap");
    let figures = bandgap_figures(&folder, "slow", &include()).unwrap();
    assert_figures(
        &figures,
        &[
            ("vb_error_mv", 1.0),
            ("iref_error_pct", 1.9202363367799113),
            ("vb_tc_ppm", 66.56109337689394),
            ("vb_line_mv_per_v", 1.8),
            ("sweep_split_mv", 0.4),
            ("vce_max_v", 0.8123),
        ],
    );
}

#[test]
fn bandgap_split_takes_the_supply_pair_when_larger() {
    let folder = bandgap_folder("bandgap_wide");
    std::fs::copy(case("supply_down_wide.txt"), folder.join("supply_down.txt")).unwrap();
    let figures = bandgap_figures(&folder, "slow", &include()).unwrap();
    assert_eq!(figures[4].0, "sweep_split_mv");
    assert_near(figures[4].1, 0.6);
}

#[test]
fn bandgap_figures_fail_on_a_missing_file() {
    for name in ["run.log", "temp_up.txt", "temp_down.txt", "supply_up.txt", "supply_down.txt"] {
        let folder = bandgap_folder("bandgap_missing");
        std::fs::remove_file(folder.join(name)).unwrap();
        assert_fails(bandgap_figures(&folder, "slow", &include()), &[name]);
    }
}

#[test]
fn bandgap_figures_fail_on_a_garbled_file() {
    let folder = bandgap_folder("bandgap_garbled");
    std::fs::copy(case("garbled").join("short_row.txt"), folder.join("temp_down.txt")).unwrap();
    assert_fails(bandgap_figures(&folder, "slow", &include()), &["temp_down.txt:3:"]);
}

#[test]
fn bandgap_figures_fail_on_a_corner_the_include_lacks() {
    let folder = bandgap_folder("bandgap_hot");
    assert_fails(bandgap_figures(&folder, "hot", &include()), &["design.inc", "iref_design_hot"]);
}

#[test]
fn bandgap_figures_fail_on_a_missing_include() {
    let folder = bandgap_folder("bandgap_no_include");
    assert_fails(bandgap_figures(&folder, "slow", Path::new("/nonexistent/design.inc")), &["design.inc"]);
}

// low settles at 5 us, ramp_100us 10 us after the supply is up at 100 us, and ramp_1us
// 12.5 us after 1 us, where Iref last dips at 12 us.
#[test]
fn startup_figures_of_a_small_folder() {
    let figures = startup_figures(&case("startup"), "tt", &include()).unwrap();
    assert_figures(&figures, &[("settle_low_us", 5.0), ("settle_ramp_100us_us", 10.0), ("settle_ramp_1us_us", 12.5), ("settle_us", 12.5), ("vb_end_v", 0.26), ("iref_end_ua", 150.0)]);
}

#[test]
fn startup_takes_the_slowest_run_in_either_order() {
    let folder = copy_folder("startup", "startup_swapped");
    std::fs::copy(case("startup").join("ramp_1us.txt"), folder.join("low.txt")).unwrap();
    std::fs::copy(case("startup").join("low.txt"), folder.join("ramp_1us.txt")).unwrap();
    let figures = startup_figures(&folder, "tt", &include()).unwrap();
    assert_figures(&figures, &[("settle_low_us", 12.5), ("settle_ramp_100us_us", 10.0), ("settle_ramp_1us_us", 5.0), ("settle_us", 12.5), ("vb_end_v", 0.26), ("iref_end_ua", 150.0)]);
}

#[test]
fn startup_figures_fail_on_a_missing_file() {
    let folder = copy_folder("startup", "startup_missing");
    std::fs::remove_file(folder.join("ramp_100us.txt")).unwrap();
    assert_fails(startup_figures(&folder, "tt", &include()), &["ramp_100us.txt"]);
}

#[test]
fn startup_figures_fail_on_a_corner_the_include_lacks() {
    assert_fails(startup_figures(&case("startup"), "hot", &include()), &["design.inc", "iref_design_hot"]);
}

#[test]
fn format_figures_prints_one_line_a_figure() {
    let list = vec![("vb_tc_ppm".to_string(), 66.56109337689394), ("settle_us".to_string(), 1000.0), ("vb_error_mv".to_string(), -0.25)];
    assert_eq!(format_figures(&list), "vb_tc_ppm = 66.561093\nsettle_us = 1000.000000\nvb_error_mv = -0.250000\n");
}
