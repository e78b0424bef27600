use morgm::sizing;
use morgm::verify::*;
use std::path::{Path, PathBuf};
mod common;

use common::{root, scratch};

fn ratio_band() -> Band {
    Band { figure: "ac.bw_ghz".into(), ratio: Some([0.75, 1.33]), difference: None }
}

fn difference_band() -> Band {
    Band { figure: "ac.zt_dbohm".into(), ratio: None, difference: Some([-2.0, 2.0]) }
}

// BANDS, JUST INSIDE AND JUST OUTSIDE EACH END

#[test]
fn ratio_just_outside_each_end_of_its_band() {
    let band = ratio_band();
    assert!(band.judge(0.7501, 1.0).unwrap().1);
    assert!(!band.judge(0.7499, 1.0).unwrap().1);
    assert!(band.judge(1.3299, 1.0).unwrap().1);
    assert!(!band.judge(1.3301, 1.0).unwrap().1);
    // a factor of two in either sense
    assert!(!band.judge(2.0, 1.0).unwrap().1);
    assert!(!band.judge(1.0, 2.0).unwrap().1);
}

#[test]
fn difference_just_outside_each_end_of_its_band() {
    let band = difference_band();
    assert!(band.judge(55.0, 56.999).unwrap().1);
    assert!(!band.judge(55.0, 57.001).unwrap().1);
    assert!(band.judge(56.999, 55.0).unwrap().1);
    assert!(!band.judge(57.001, 55.0).unwrap().1);
}

#[test]
fn band_with_both_or_neither_form_fails() {
    let both = Band { figure: "x.y".into(), ratio: Some([0.5, 2.0]), difference: Some([-1.0, 1.0]) };
    assert!(both.judge(1.0, 1.0).is_err());
    let neither = Band { figure: "x.y".into(), ratio: None, difference: None };
    assert!(neither.judge(1.0, 1.0).is_err());
    assert!(ratio_band().judge(1.0, 0.0).is_err());
}

#[test]
fn locked_bands_read() {
    let bands = read_bands(&root().join("signoff/tia.agreement.toml")).unwrap();
    assert!(bands.iter().any(|band| band.figure == "ac.bw_ghz" && band.ratio == Some([0.75, 1.33])));
    let folder = scratch("verify_bands");
    std::fs::write(folder.join("bad.toml"), "[[band]]\nfigure = \"ac.bw_ghz\"\nratio = [0.75]\n").unwrap();
    assert!(read_bands(&folder.join("bad.toml")).is_err());
}

// PENDING ROWS

#[test]
fn a_listed_miss_is_open_and_an_unlisted_one_fails() {
    let pending = "morgm:verify:ac.bw_ghz:slow   the wiring of in moves it\nmorgm:verify:tia_core.wiring_fF  no layout yet\n";
    let outside = compare(&ratio_band(), "slow", "schematic", Ok(2.0), Ok(1.0), pending);
    assert_eq!(outside.status, Status::Open("the wiring of in moves it".into()));
    assert!(!outside.fails());
    let elsewhere = compare(&ratio_band(), "tt", "schematic", Ok(2.0), Ok(1.0), pending);
    assert_eq!(elsewhere.status, Status::Outside);
    assert!(elsewhere.fails());
    let inside = compare(&ratio_band(), "tt", "schematic", Ok(1.0), Ok(1.0), pending);
    assert_eq!(inside.status, Status::Inside);
    assert_eq!(listed(pending, "tia_core.wiring_fF", "fast").as_deref(), Some("no layout yet"));
    assert_eq!(listed(pending, "ac.bw", "slow"), None);
}

#[test]
fn a_missing_figure_fails() {
    let line = compare(&ratio_band(), "tt", "schematic", Ok(1.0), Err("no bw_ghz".into()), "");
    assert!(matches!(line.status, Status::Missing(ref error) if error.contains("bw_ghz")));
    assert!(line.fails());
}

// REPORTS

const REPORT: &str = r#"{"verdict": "SIGNOFF OPEN", "checks": {"spec": {"status": "fail", "items": [
    {"name": "transimpedance", "status": "fail"},
    {"name": "transimpedance/schematic", "status": "pass"},
    {"name": "noise/schematic", "status": "pass"},
    {"name": "supply_current/schematic", "status": "pass"},
    {"name": "vref_design/schematic", "status": "pass"}]}}}"#;

#[test]
fn rows_measured_on_the_schematic() {
    assert_eq!(schematic_rows(REPORT, "report.json").unwrap(), vec!["transimpedance", "noise", "supply_current", "vref_design"]);
}

#[test]
fn garbled_report_fails() {
    assert!(schematic_rows("{\"verdict\": ", "report.json").unwrap_err().contains("report.json"));
    assert!(schematic_rows("{\"checks\": {}}", "report.json").unwrap_err().contains("no verdict"));
    assert!(schematic_rows("{\"verdict\": \"SIGNOFF FAIL\", \"checks\": {}}", "report.json").unwrap_err().contains("spec"));
}

/// The committed design, with the source voltages of M4 and MREF at slow that pass 2 predicts
/// with the wiring's resistance.
fn design() -> sizing::Design {
    let mut design = sizing::read_design(&root().join("design/design.toml")).unwrap();
    let slow = design.corner.iter_mut().find(|figures| figures.prediction.corner == "slow").unwrap();
    slow.operating_point.terminals.insert("M4.s".into(), M4_SOURCE);
    slow.operating_point.terminals.insert("MREF.s".into(), MREF_SOURCE);
    design
}

const M4_SOURCE: f64 = 1.1372;
const MREF_SOURCE: f64 = 1.1377;

/// An extracted-like core: two fingers of M4 (one turned), one of MREF, and a finger each of
/// CNB, a dummy and MR, which are none of them.
const TAIL: &str = "* tia_core, extracted by Magic
.subckt tia_core in out vdd vss vb iref
X0 t__1 iref__1 vdd__a vdd__a sg13_lv_pmos w=2u l=0.13u
X1 vdd__b iref__1 t__2 vdd__a sg13_lv_pmos w=2u l=0.13u
X2 nd__1 iref__1 vdd__c vdd__c sg13_lv_pmos w=2u l=0.13u
X3 vdd__a iref__1 vdd__a vdd__a sg13_lv_pmos w=2u l=1u
X4 vdd__b vdd vdd__b vdd__b sg13_lv_pmos w=2u l=0.13u
X5 iref__1 vb nd__1 nd__1 sg13_lv_pmos w=2u l=0.13u
R0 vdd vdd__a 1
R1 vdd__a vdd__b 1
R2 vdd vdd__c 1
.ends
";

/// The core bench's op.raw with M4's fingers 0.4 mV either side of `m4` and MREF's at `mref`.
fn tail_op(m4: f64, mref: f64) -> String {
    let values = [("v(vdd)", 1.14), ("v(iref)", 0.57), ("v(xdut.vdd__a)", m4 + 0.0004), ("v(xdut.vdd__b)", m4 - 0.0004), ("v(xdut.vdd__c)", mref)];
    let mut text = format!("Title: tail\nDate: today\nPlotname: Operating Point\nFlags: real\nNo. Variables: {}\nNo. Points: 1\nVariables:\n", values.len());
    for (index, (name, _)) in values.iter().enumerate() {
        text += &format!("\t{index}\t{name}\tvoltage\n");
    }
    text += "Values:\n 0";
    for (_, value) in values {
        text += &format!("\t{value:e}\n");
    }
    text
}

/// A signoff folder whose benches printed every figure of the tia at tt, slow and fast, each
/// equal to the design's prediction of the schematic, and every figure of the core bench equal
/// to the prediction with the drawn wiring, but for one figure BENCH.NAME left out at one corner.
fn signoff_folder(name: &str, skip: Option<(&str, &str)>) -> PathBuf {
    let folder = scratch(&format!("verify/{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    let design = design();
    let benches = [
        ("ac", "post.log", vec!["zt_dbohm", "bw_ghz", "peaking_db"]),
        ("noise", "post.log", vec!["in_pa_rthz"]),
        ("op", "run.log", vec!["idd_ma", "vout_v"]),
        ("bandgap", "run.log", vec!["vb_v", "iref_ua"]),
        ("core", "post.log", vec!["zt_dbohm", "bw_ghz", "peaking_db", "in_pa_rthz", "idd_ma"]),
    ];
    for corner in ["tt", "slow", "fast"] {
        for (bench, log, names) in &benches {
            let run = folder.join("spec").join(bench).join(corner);
            std::fs::create_dir_all(&run).unwrap();
            let mut text = String::new();
            for name in names {
                let figure = format!("{bench}.{name}");
                if skip != Some((figure.as_str(), corner)) {
                    let value = if *bench == "core" { predicted_core(&design, &figure, corner) } else { predicted(&design, &figure, corner, true) };
                    text += &format!("{name} = {}\n", value.unwrap());
                }
            }
            std::fs::write(run.join(log), text).unwrap();
            if *bench == "core" && corner == "slow" {
                std::fs::write(run.join("cells.spice"), TAIL).unwrap();
                std::fs::write(run.join("op.raw"), tail_op(M4_SOURCE, MREF_SOURCE)).unwrap();
            }
        }
    }
    std::fs::write(folder.join("report.json"), REPORT).unwrap();
    folder
}

fn run_verify(folder: &Path, pending: &str) -> Vec<Line> {
    let design = design();
    let bands = read_bands(&root().join("signoff/tia.agreement.toml")).unwrap();
    let limits = root().join("signoff/tia.limits.toml");
    let config = root().join("signoff/tia.toml");
    verify(&folder.join("report.json"), &design, &bands, &[&limits, &config], pending, folder).unwrap()
}

const NO_WIRING: &str = "morgm:verify:tia_core.wiring_fF   no layout yet\n";

#[test]
fn every_figure_at_every_corner_against_the_design() {
    let lines = run_verify(&signoff_folder("whole", None), NO_WIRING);
    println!("{}", table(&lines));
    // eight figures of the block and five of the core at three corners, the sources of M4 and
    // MREF at slow, and the wiring once
    assert_eq!(lines.len(), 42);
    let slow_core = lines.iter().find(|line| line.corner == "slow" && line.figure == "core.bw_ghz").unwrap();
    assert_eq!((slow_core.form, slow_core.measured), ("extracted", Some(design().corner[1].prediction.bw_ghz)));
    let tt_zt = lines.iter().find(|line| line.corner == "tt" && line.figure == "ac.zt_dbohm").unwrap();
    assert_eq!(tt_zt.form, "schematic");
    assert_eq!(tt_zt.measured, Some(design().corner[0].schematic.zt_dbohm));
    assert!(lines.iter().filter(|line| line.figure != "tia_core.wiring_fF").all(|line| line.status == Status::Inside));
    assert!(lines.iter().filter(|line| line.figure == "tia_core.wiring_fF").all(|line| matches!(line.status, Status::Open(_))));
}

#[test]
fn a_figure_missing_from_the_run_fails() {
    let lines = run_verify(&signoff_folder("missing", Some(("op.vout_v", "slow"))), NO_WIRING);
    let missing: Vec<&Line> = lines.iter().filter(|line| line.fails()).collect();
    assert_eq!(missing.len(), 1, "{}", table(&lines));
    assert_eq!((missing[0].corner.as_str(), missing[0].figure.as_str()), ("slow", "op.vout_v"));
    assert!(matches!(missing[0].status, Status::Missing(_)));
}

#[test]
fn a_core_figure_missing_from_the_run_fails() {
    let lines = run_verify(&signoff_folder("missing_core", Some(("core.bw_ghz", "fast"))), NO_WIRING);
    let missing: Vec<&Line> = lines.iter().filter(|line| line.fails()).collect();
    assert_eq!(missing.len(), 1, "{}", table(&lines));
    assert_eq!((missing[0].corner.as_str(), missing[0].figure.as_str()), ("fast", "core.bw_ghz"));
    assert!(predicted_core(&design(), "core.vout_v", "tt").is_err());
}

#[test]
fn an_unlisted_wiring_figure_fails() {
    let lines = run_verify(&signoff_folder("wiring", None), "");
    assert_eq!(lines.iter().filter(|line| line.fails() && line.figure == "tia_core.wiring_fF").count(), 1);
}

/// A report with signoff's wiring figure, and an estimate of `estimated` fF beside it.
fn wiring_folder(name: &str, measured: f64, estimated: Option<f64>) -> PathBuf {
    let folder = signoff_folder(name, None);
    let report = REPORT.replacen('{', &format!("{{\"figures\": {{\"tia_core.wiring_fF\": {measured}}}, "), 1);
    std::fs::write(folder.join("report.json"), report).unwrap();
    if let Some(sum) = estimated {
        let mut estimate = morgm::parasitics::Estimate::default();
        estimate.pairs.insert(("a".into(), "vss".into()), sum * 1000.0);
        let file = morgm::parasitics::File::new(&estimate, "tia_core", "netlist", "fnv1a64:0", "values", "vss");
        std::fs::write(folder.join("tia_core.parasitics.json"), serde_json::to_string(&file).unwrap()).unwrap();
    }
    folder
}

#[test]
fn the_wiring_estimate_is_held_to_signoffs_figure_once() {
    for (estimated, inside) in [(670.0, true), (669.0, false), (1500.0, true), (1501.0, false)] {
        let lines = run_verify(&wiring_folder("wiring_band", 1000.0, Some(estimated)), "");
        let wiring: Vec<&Line> = lines.iter().filter(|line| line.figure == "tia_core.wiring_fF").collect();
        assert_eq!(wiring.len(), 1);
        assert_eq!((wiring[0].corner.as_str(), wiring[0].status == Status::Inside), ("layout", inside), "{estimated} fF against 1000 fF");
    }
}

#[test]
fn a_missing_estimate_or_report_figure_fails() {
    let lines = run_verify(&wiring_folder("wiring_no_estimate", 1000.0, None), "");
    assert!(lines.iter().any(|line| line.figure == "tia_core.wiring_fF" && matches!(line.status, Status::Missing(_))));
    assert!(reported("{\"figures\": {}}", "tia_core.wiring_fF", "report.json").is_err());
    assert!(reported("{\"figures\": {\"tia_core.wiring_fF\": \"many\"}}", "tia_core.wiring_fF", "report.json").is_err());
}

// AIMS OF THE EXTRACTED CORE, just inside and just past each end

fn core_line(figure: &str, predicted: f64, measured: f64) -> Line {
    let band = Band { figure: figure.into(), ratio: None, difference: Some([-100.0, 100.0]) };
    compare(&band, "slow", "extracted", Ok(predicted), Ok(measured), "")
}

#[test]
fn bandwidth_and_noise_aim_at_five_percent() {
    for figure in ["core.bw_ghz", "core.in_pa_rthz"] {
        assert_eq!(against_aim(&core_line(figure, 1.0499, 1.0)), "inside");
        assert_eq!(against_aim(&core_line(figure, 1.0501, 1.0)), "outside");
        assert_eq!(against_aim(&core_line(figure, 0.9501, 1.0)), "inside");
        assert_eq!(against_aim(&core_line(figure, 0.9499, 1.0)), "outside");
        assert_eq!(against_aim(&core_line(figure, 1.0, 1.0527)), "outside");
        assert_eq!(against_aim(&core_line(figure, 1.0, 1.0525)), "inside");
    }
}

#[test]
fn zt_and_peaking_aim_at_half_a_decibel() {
    for figure in ["core.zt_dbohm", "core.peaking_db"] {
        assert_eq!(against_aim(&core_line(figure, 55.499, 55.0)), "inside");
        assert_eq!(against_aim(&core_line(figure, 55.501, 55.0)), "outside");
        assert_eq!(against_aim(&core_line(figure, 55.0, 55.501)), "outside");
    }
}

#[test]
fn a_figure_without_an_aim_or_a_value_has_none() {
    assert_eq!(against_aim(&core_line("core.idd_ma", 3.0, 1.0)), "");
    let band = Band { figure: "core.bw_ghz".into(), ratio: Some([0.75, 1.33]), difference: None };
    let line = compare(&band, "slow", "extracted", Err("not predicted".into()), Ok(4.0), "");
    assert_eq!(against_aim(&line), "");
}

// SOURCES OF THE TAIL MIRROR

#[test]
fn tail_sources_just_inside_and_just_past_two_millivolts() {
    for (m4, mref, inside) in [(0.00199, -0.00199, [true, true]), (0.00201, 0.0, [false, true]), (-0.00201, 0.00201, [false, false]), (0.0, -0.00201, [true, false])] {
        let folder = signoff_folder("tail_sources", None);
        std::fs::write(folder.join("spec/core/slow/op.raw"), tail_op(M4_SOURCE + m4, MREF_SOURCE + mref)).unwrap();
        let lines = run_verify(&folder, NO_WIRING);
        for ((_, figure), expected) in SOURCE_FIGURES.iter().zip(inside) {
            let line = lines.iter().find(|line| line.figure == *figure).unwrap();
            assert_eq!(line.status == Status::Inside, expected, "{figure} with the extraction {m4} and {mref} V off\n{}", table(&lines));
            assert_eq!(line.corner, "slow");
        }
        let listed = format!("{NO_WIRING}morgm:verify:core.m4_source_v:slow   the rails are redrawn\nmorgm:verify:core.mref_source_v   the rails are redrawn\n");
        assert!(run_verify(&folder, &listed).iter().all(|line| !line.fails()), "a listed miss is open");
    }
}

#[test]
fn tail_sources_without_an_op_a_finger_or_a_prediction_fail() {
    let folder = signoff_folder("tail_sources_missing", None);
    std::fs::remove_file(folder.join("spec/core/slow/op.raw")).unwrap();
    let lines = run_verify(&folder, NO_WIRING);
    assert_eq!(lines.iter().filter(|line| line.fails()).count(), 2, "{}", table(&lines));
    assert!(tail_sources(&folder.join("spec/core/slow"), "xdut", "tia_core").unwrap_err().contains("op.raw"));

    let run = folder.join("spec/core/slow");
    std::fs::write(run.join("op.raw"), tail_op(M4_SOURCE, MREF_SOURCE)).unwrap();
    std::fs::write(run.join("cells.spice"), TAIL.replace("X2 nd__1", "X2 x__1")).unwrap();
    assert!(tail_sources(&run, "xdut", "tia_core").unwrap_err().contains("no finger of MREF"));
    std::fs::write(run.join("cells.spice"), TAIL.replace("vdd__c", "vdd__d")).unwrap();
    assert!(tail_sources(&run, "xdut", "tia_core").unwrap_err().contains("v(xdut.vdd__d)"));
    std::fs::write(run.join("op.raw"), "Title: garbled\n").unwrap();
    assert!(tail_sources(&run, "xdut", "tia_core").is_err());

    let plain = sizing::read_design(&root().join("design/pass1/design.toml")).unwrap();
    assert!(predicted_source(&plain, "M4", "slow").unwrap_err().contains("without the wiring's resistance"));
    assert_eq!(predicted_source(&design(), "MREF", "slow").unwrap(), MREF_SOURCE);
}

#[test]
fn tail_sources_read_the_mean_of_each_devices_fingers() {
    let folder = signoff_folder("tail_sources_mean", None);
    let [m4, mref] = tail_sources(&folder.join("spec/core/slow"), "xdut", "tia_core").unwrap();
    assert!((m4 - M4_SOURCE).abs() < 1e-12 && (mref - MREF_SOURCE).abs() < 1e-12, "{m4} {mref}");
}
