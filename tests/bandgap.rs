use morgm::bandgap::{self, Break, Mismatch, Prediction, VbeRun, Window};
use morgm::sizing::{self, Design, Library};
use morgm::tia::Resistor;
use morgm::{limits, netlist, ngspice};
mod common;

use common::{cases, root, scratch};

fn design() -> Design {
    sizing::read_design(&root().join("design/design.toml")).unwrap()
}

fn library() -> Library {
    Library::read(&root().join("signoff/tia.limits.toml"), &root().join("tables/gmid"), &root().join("tables/wells.csv")).unwrap()
}

// SECOND CALCULATIONS
#[test]
fn resistors_against_a_hand_calculation() {
    let design = design();
    let bandgap = design.bandgap.unwrap();
    let fit = &bandgap.fit;
    let branch = bandgap.sizes.branch_ua * 1e-6;

    // Plain zero-TC condition from the printed slopes, without the mirror's correction.
    let ratio = -fit.slope_mv_per_k * 1e-3 / (fit.delta_slope_uv_per_k * 1e-6);
    let r1 = (fit.delta_mv * 1e-3 + fit.vbe_v / ratio) / branch;
    let r2 = ratio * r1;
    let r3 = design.sizes.vb / branch;
    println!("hand: R2/R1 {ratio:.3}, R1 {r1:.0}, R2 {r2:.0}, R3 {r3:.0}; sized: {} {} {} {}", fit.r2_over_r1, fit.r1_ohm, fit.r2_ohm, fit.r3_ohm);
    for (name, hand, sized) in [("R2/R1", ratio, fit.r2_over_r1), ("R1", r1, fit.r1_ohm), ("R2", r2, fit.r2_ohm), ("R3", r3, fit.r3_ohm)] {
        assert!((sized / hand - 1.0).abs() < 0.1, "{name}: sized {sized} against {hand} from the hand calculation");
    }

    // The PTAT voltage is close to VT ln 8 at 27 C, and its slope to k/q ln 8.
    let vt = 8.617333e-5 * 300.15;
    assert!((fit.delta_mv * 1e-3 / (vt * 8f64.ln()) - 1.0).abs() < 0.05, "{}", fit.delta_mv);
    assert!((fit.delta_slope_uv_per_k * 1e-6 / (8.617333e-5 * 8f64.ln()) - 1.0).abs() < 0.1, "{}", fit.delta_slope_uv_per_k);

    // The drawn segments give the sized values at tt within a few ohms of rounding.
    let tt = &library().corners[0];
    for (name, part, sized) in [("R1", &bandgap.sizes.r1, fit.r1_ohm), ("R2", &bandgap.sizes.r2, fit.r2_ohm), ("R3", &bandgap.sizes.r3, fit.r3_ohm)] {
        let drawn = part.ohm_at(tt).unwrap();
        assert!((drawn / sized - 1.0).abs() < 0.002, "{name}: drawn {drawn} against sized {sized}");
    }
}

#[test]
fn prediction_against_the_schematic_at_every_corner() {
    let design = design();
    let bandgap = design.bandgap.unwrap();
    let library = library();
    let kit = ngspice::kit().unwrap();
    let cell = std::fs::read_to_string(root().join("netlist/bandgap.spice")).unwrap();
    let mut table = String::from("corner     vb predicted  simulated   iref predicted  simulated\n");
    let mut misses = Vec::new();
    for (corner, figures) in library.corners.iter().zip(&design.corner) {
        let predicted = &bandgap.corner.iter().find(|c| c.prediction.corner == corner.name).unwrap().prediction;
        let [mos, res, cap, _] = corner.sections().unwrap();
        let deck = format!(
            "bandgap at corner {}\n.lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n.lib cornerHBT.lib {}\n.temp {}\n{cell}\nVdd vdd 0 {}\nVnb nb 0 {}\nVsense nb iref 0\nX1 vdd 0 vb iref bandgap\n.control\nop\nprint v(vb) i(vsense)\n.endc\n.end\n",
            corner.name,
            bandgap::hbt_section(corner).unwrap(),
            corner.temp,
            corner.vdd,
            figures.operating_point.vnb
        );
        let folder = scratch("bandgap_op").join(&corner.name);
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("op.sp");
        std::fs::write(&path, deck).unwrap();
        let log = ngspice::run(&path, &folder.join("run"), &kit).unwrap();
        let vb = morgm::schematic::printed(&log, "v(vb)").unwrap();
        let iref = morgm::schematic::printed(&log, "i(vsense)").unwrap() * 1e6;
        table += &format!("{:<10} {:<13.4} {vb:<11.4} {:<15.2} {iref:.2}\n", corner.name, predicted.vb_v, predicted.iref_ua);
        if (predicted.vb_v - vb).abs() > 0.005 || (predicted.iref_ua / iref - 1.0).abs() > 0.03 {
            misses.push(corner.name.clone());
        }
    }
    println!("{table}");
    assert!(misses.is_empty(), "Vb beyond 5 mV or Iref beyond 3% at {misses:?}\n{table}");
}

// RULES JUST PAST AND JUST INSIDE
fn prediction(headroom_mv: f64) -> Prediction {
    let mut prediction = Prediction { corner: "tt".into(), vb_v: 0.26, iref_ua: 150.0, branch_ua: 14.0, ..Prediction::default() };
    prediction.headroom_mv.insert("MP1".into(), headroom_mv);
    prediction
}

fn window(pull_mv: f64, off_mv: f64) -> Window {
    Window { corner: "tt".into(), pull_mv, off_mv, ..Window::default() }
}

fn broken(list: Vec<Break>) -> Vec<&'static str> {
    list.iter().map(|item| item.rule).collect()
}

#[test]
fn headroom_and_window_rules_just_past_and_just_inside() {
    assert_eq!(broken(bandgap::rules(&prediction(50.1), &window(0.1, 0.1))), Vec::<&str>::new());
    assert_eq!(broken(bandgap::rules(&prediction(49.9), &window(0.1, 0.1))), vec!["headroom"]);
    assert_eq!(broken(bandgap::rules(&prediction(50.1), &window(-0.1, 0.1))), vec!["startup_window"]);
    assert_eq!(broken(bandgap::rules(&prediction(50.1), &window(0.1, -0.1))), vec!["startup_window"]);
}

#[test]
fn rppd_current_rule_just_past_and_just_inside() {
    // 0.298 and 0.302 mA/um in 0.5 um, in the core branches and in R3 in turn
    for (branch, output) in [(149.0, 14.0), (14.0, 149.0)] {
        let mut inside = prediction(60.0);
        (inside.branch_ua, inside.output_ua) = (branch, output);
        assert!(broken(bandgap::rules(&inside, &window(1.0, 1.0))).is_empty());
    }
    for (branch, output) in [(151.0, 14.0), (14.0, 151.0)] {
        let mut past = prediction(60.0);
        (past.branch_ua, past.output_ua) = (branch, output);
        assert_eq!(broken(bandgap::rules(&past, &window(1.0, 1.0))), vec!["rppd_current"]);
    }
}

#[test]
fn the_sized_bandgap_keeps_every_rule() {
    let bandgap = design().bandgap.unwrap();
    for figures in &bandgap.corner {
        let list = bandgap::rules(&figures.prediction, &figures.window);
        assert!(list.is_empty(), "{}: {list:?}", figures.prediction.corner);
    }
}

// LEAST MARGIN OVER TEMPERATURE, IN BOTH ORDERS
fn flat_run(replica: [f64; 2]) -> VbeRun {
    VbeRun { corner: "tt".into(), temperature: vec![-40.0, 75.0], q1: vec![0.78, 0.65], q2: vec![0.738, 0.586], replica: replica.to_vec(), bias: vec![0.5e-6, 0.5e-6] }
}

#[test]
fn the_window_takes_the_least_margin_in_either_order() {
    let library = library();
    let bandgap = design().bandgap.unwrap();
    let models = library.models(library.index("tt").unwrap());
    let mismatch = bandgap.mismatch;

    // A replica close under the running node a leaves the least off margin there.
    let cold_tight = bandgap::window(&bandgap.sizes, &flat_run([0.765, 0.57]), &models, &mismatch).unwrap();
    let hot_tight = bandgap::window(&bandgap.sizes, &flat_run([0.72, 0.635]), &models, &mismatch).unwrap();
    assert_eq!(cold_tight.off_at_c, -40.0, "{cold_tight:?}");
    assert_eq!(hot_tight.off_at_c, 75.0, "{hot_tight:?}");

    // A replica close over the stuck node a leaves the least pull margin there.
    let cold_tight = bandgap::window(&bandgap.sizes, &flat_run([0.70, 0.90]), &models, &mismatch).unwrap();
    let hot_tight = bandgap::window(&bandgap.sizes, &flat_run([0.90, 0.30]), &models, &mismatch).unwrap();
    assert_eq!(cold_tight.pull_at_c, -40.0, "{cold_tight:?}");
    assert_eq!(hot_tight.pull_at_c, 75.0, "{hot_tight:?}");
}

// INPUTS
/// An ASCII raw file of a VBE run with the given vectors, one point at -40 C.
fn vbe_raw(vectors: &[&str], values: &[&str]) -> String {
    let mut text = format!("Title: vbe\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: {}\nNo. Points: 1\nVariables:\n\t0\ttemp-sweep\ttemp-sweep\n", vectors.len() + 1);
    for (index, vector) in vectors.iter().enumerate() {
        text += &format!("\t{}\t{vector}\tvoltage\n", index + 1);
    }
    text += "Values:\n 0\t-4.0e+01\n";
    for value in values {
        text += &format!("\t{value}\n");
    }
    text
}

#[test]
fn a_missing_or_garbled_vbe_run_fails_with_its_file() {
    let folder = scratch("bandgap_inputs");
    let error = bandgap::read_vbe_run(&folder.join("no_such.raw"), "tt").unwrap_err();
    assert!(error.contains("no_such.raw"), "{error}");

    let garbled = folder.join("garbled_vbe.raw");
    std::fs::write(&garbled, vbe_raw(&["v(a)", "v(c)", "v(s)", "i(vdd)"], &["7.8e-01", "not-a-number", "7.4e-01", "-5.5e-07"])).unwrap();
    let error = bandgap::read_vbe_run(&garbled, "tt").unwrap_err();
    assert!(error.contains("garbled_vbe.raw:"), "{error}");

    let no_replica = folder.join("no_replica.raw");
    std::fs::write(&no_replica, vbe_raw(&["v(a)", "v(c)", "i(vdd)"], &["7.8e-01", "7.4e-01", "-5.5e-07"])).unwrap();
    let error = bandgap::read_vbe_run(&no_replica, "tt").unwrap_err();
    assert!(error.contains("no_replica.raw") && error.contains("v(s)"), "{error}");
}

#[test]
fn the_committed_vbe_run_reads_and_matches_its_deck() {
    let corners = limits::read_corners(&root().join("signoff/tia.limits.toml")).unwrap();
    for corner in corners.iter().chain([&limits::slow_cold()]) {
        let path = cases().join("bandgap").join(format!("vbe_{}.sp", corner.name));
        let committed = std::fs::read_to_string(&path).unwrap();
        assert_eq!(committed, bandgap::vbe_deck(corner).unwrap(), "{} is stale: run make", path.display());
    }
    let kit = ngspice::kit().unwrap();
    let folder = scratch("bandgap_vbe").join("tt");
    ngspice::run(&cases().join("bandgap/vbe_tt.sp"), &folder, &kit).unwrap();
    let run = bandgap::read_vbe_run(&folder.join("vbe.raw"), "tt").unwrap();
    assert_eq!(run.temperature.len(), 116);
    let fit = design().bandgap.unwrap().fit;
    let vbe = run.vbe(27.0, fit.q_current_ua * 1e-6).unwrap();
    assert!((vbe - fit.vbe_v).abs() < 1e-3, "{vbe} against {}", fit.vbe_v);
}

#[test]
fn the_kit_mismatch_coefficients_are_read_and_a_missing_one_fails() {
    let mismatch = Mismatch::read(&ngspice::kit().unwrap()).unwrap();
    assert!(mismatch.nmos_vt > 0.001 && mismatch.nmos_vt < 0.01, "{mismatch:?}");
    assert!(mismatch.pmos_vt > 0.001 && mismatch.pmos_vt < 0.01 && mismatch.pmos_beta > 0.0, "{mismatch:?}");
    let error = Mismatch::read(std::path::Path::new("nokit")).unwrap_err();
    assert!(error.contains("sg13g2_moslv_mismatch.lib"), "{error}");
}

// NETLIST
#[test]
fn the_bandgap_netlist_holds_every_unit_and_its_start_up() {
    let cells = netlist::parse(&root().join("netlist/bandgap.spice")).unwrap();
    let cell = cells.iter().find(|cell| cell.name == "bandgap").unwrap();
    assert_eq!(cell.ports, ["vdd", "vss", "vb", "iref"]);
    let count = |device: &str| cell.instances.iter().filter(|instance| instance.device() == device).count();
    assert_eq!(count("Q1"), bandgap::Q1_UNITS);
    assert_eq!(count("Q2"), bandgap::Q2_UNITS);
    assert_eq!(bandgap::Q2_UNITS, 8 * bandgap::Q1_UNITS, "the emitter ratio of eight");
    assert_eq!(count("QS"), 1);
    assert_eq!(count("MN2"), design().bandgap.unwrap().sizes.sink_units);
    for name in ["MS0", "MS1", "MS2", "MSP", "MA", "MB", "MT"] {
        assert_eq!(count(name), 1, "{name}");
    }
    assert!(cell.instances.iter().all(|instance| !instance.params.contains_key("m")), "an instance carries m=");
}

#[test]
fn a_bandgap_unit_the_tiler_cannot_draw_is_refused() {
    let mut sizes = design().bandgap.unwrap().sizes;
    sizes.r1 = Resistor { segments: 2, w: 0.5, l: 0.3 };
    let error = netlist::write(&bandgap::circuit(&sizes).unwrap(), "design.toml").unwrap_err();
    assert!(error.starts_with("bandgap: R1_1:"), "{error}");
    let mut sizes = design().bandgap.unwrap().sizes;
    sizes.r3 = Resistor { segments: 1, w: 0.4, l: 10.0 };
    let error = netlist::write(&bandgap::circuit(&sizes).unwrap(), "design.toml").unwrap_err();
    assert!(error.starts_with("bandgap: R3_1:"), "{error}");
    assert!(netlist::drawable("MS0", 0.25, 1).unwrap_err().starts_with("MS0:"));
    assert!(netlist::drawable("MS0", 0.305, 1).unwrap_err().starts_with("MS0:"));
}

#[test]
fn the_design_include_carries_iref_at_every_corner() {
    let design = design();
    let text = sizing::design_include(&design, "design.toml").unwrap();
    for figures in &design.bandgap.as_ref().unwrap().corner {
        assert!(text.contains(&format!(".param iref_design_{} = {}u", figures.prediction.corner, figures.prediction.iref_ua)), "{text}");
    }
    let mut bare = design.clone();
    bare.bandgap = None;
    assert!(sizing::design_include(&bare, "design.toml").unwrap_err().contains("no bandgap section"));
}
