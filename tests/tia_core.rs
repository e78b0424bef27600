use morgm::device::Mos;
use morgm::sizing::{self, CornerFigures, Design, Library, Targets};
use morgm::tia::{self, OperatingPoint, Prediction, Resistor};
use morgm::{limits, netlist, ngspice, schematic};
mod common;

use common::{cases, root, scratch};


/// The tables of every corner, with Iref at each corner from the design's bandgap.
fn library() -> Library {
    let mut library = Library::read(&root().join("signoff/tia.limits.toml"), &root().join("tables/gmid"), &root().join("tables/wells.csv")).unwrap();
    library.use_bandgap(design().bandgap.as_ref().unwrap()).unwrap();
    library
}

fn design() -> Design {
    sizing::read_design(&root().join("design/pass1/design.toml")).unwrap()
}

// PREDICTION AGAINST THE SCHEMATIC
// Each entry is (corner, figure) of a known miss. None is known today.
const LISTED_MISSES: [(&str, &str); 0] = [];

fn bands(predicted: &Prediction, measured: &schematic::Measured) -> Vec<(&'static str, f64, f64, bool)> {
    let ratio = |p: f64, m: f64, low: f64, high: f64| (low..=high).contains(&(p / m));
    vec![
        ("zt_dbohm", predicted.zt_dbohm, measured.zt_dbohm, (predicted.zt_dbohm - measured.zt_dbohm).abs() <= 2.0),
        ("bw_ghz", predicted.bw_ghz, measured.bw_ghz, ratio(predicted.bw_ghz, measured.bw_ghz, 0.75, 1.33)),
        ("in_pa_rthz", predicted.in_pa_rthz, measured.in_pa_rthz, ratio(predicted.in_pa_rthz, measured.in_pa_rthz, 0.75, 1.33)),
        ("idd_ma", predicted.idd_ma, measured.idd_ma, ratio(predicted.idd_ma, measured.idd_ma, 0.85, 1.18)),
        ("vout_v", predicted.vout_v, measured.vout_v, (predicted.vout_v - measured.vout_v).abs() <= 0.05),
        ("iss_ma", predicted.iss_ma, measured.iss_ma, ratio(predicted.iss_ma, measured.iss_ma, 0.85, 1.18)),
        ("peaking_db", predicted.peaking_db, measured.peaking_db, (predicted.peaking_db - measured.peaking_db).abs() <= 1.0),
    ]
}

#[test]
fn prediction_against_the_schematic_at_every_corner() {
    let library = library();
    let design = design();
    let kit = ngspice::kit().unwrap();
    let core = netlist::write(&tia::core(&design.sizes), "build/pass1/design.toml").unwrap();
    let mut ideal = design.surround.clone();
    ideal.vb_source_ohm = 0.0;

    let mut misses = Vec::new();
    let mut table = String::from("corner     figure      predicted   simulated\n");
    for (index, corner) in library.corners.iter().enumerate() {
        let path = cases().join("tia_core").join(format!("{}.sp", corner.name));
        let committed = std::fs::read_to_string(&path).unwrap();
        let iref = library.models(index).iref.unwrap();
        assert_eq!(committed, schematic::deck(&design.sizes, &design.surround, corner, iref, &core).unwrap(), "{} is stale: run make", path.display());

        let folder = scratch("tia_core").join(&corner.name);
        let log = ngspice::run(&path, &folder, &kit).unwrap();
        let measured = schematic::measure(&folder, &log).unwrap();
        let (_, predicted) = tia::predict(&design.sizes, &ideal, &library.models(index)).unwrap();
        for (figure, p, m, inside) in bands(&predicted, &measured) {
            table += &format!("{:<10} {figure:<11} {p:<11.4} {m:<11.4}{}\n", corner.name, if inside { "" } else { " miss" });
            if !inside {
                misses.push((corner.name.clone(), figure));
            }
        }
    }
    println!("{table}");
    let listed: Vec<(String, &str)> = LISTED_MISSES.iter().map(|&(corner, figure)| (corner.to_string(), figure)).collect();
    assert_eq!(misses, listed, "misses against the listed ones\n{table}");
}

// RULES, EACH JUST PAST AND JUST INSIDE ITS LIMIT
// 2·ID/gm is 0.2 V in every device here, so only vdss can decide the headroom rule
fn device(vds: f64, vdss: f64) -> Mos {
    Mos { id: 1e-4, gm: 1e-3, gds: 1e-6, vds, vgs: 0.6, vdss, ..Mos::default() }
}

fn point(devices: Vec<(&str, Mos)>, id1: f64, i3: f64) -> OperatingPoint {
    OperatingPoint { devices: devices.into_iter().map(|(name, mos)| (name.to_string(), mos)).collect(), id1, i3, ..OperatingPoint::default() }
}

fn sizes_with(rd1_w: f64, rd2_w: f64) -> tia::Sizes {
    let mut sizes = design().sizes;
    sizes.rd1 = Resistor { w: rd1_w, ..sizes.rd1 };
    sizes.rd2 = Resistor { w: rd2_w, ..sizes.rd2 };
    sizes
}

fn rules(point: &OperatingPoint, sizes: &tia::Sizes) -> Vec<String> {
    let corner = limits::slow_cold();
    tia::corner_rules(sizes, point, &corner).iter().map(|rule| rule.to_string()).collect()
}

#[test]
fn headroom_rule_just_past_and_just_inside() {
    // 50 mV over vdss, the headroom row's own limit
    assert_eq!(tia::HEADROOM_ROW_V, tia::HEADROOM_V);
    assert!((tia::HEADROOM_V - 0.05).abs() < 1e-12);
    let sizes = sizes_with(4.0, 4.0);
    let past = rules(&point(vec![("M4", device(0.15 + 0.0495, 0.15))], 0.0, 0.0), &sizes);
    assert_eq!(past, ["headroom: M4 at slow_cold has VDS - vdss = 49.5 mV, under 50 mV"]);
    assert!(rules(&point(vec![("M4", device(0.15 + 0.0505, 0.15))], 0.0, 0.0), &sizes).is_empty());

    // a device just inside and one just past, in both orders
    let inside = ("M3", device(0.25 + 0.0505, 0.25));
    let outside = ("M4", device(0.25 + 0.0495, 0.25));
    for devices in [vec![inside, outside], vec![outside, inside]] {
        let past = rules(&point(devices, 0.0, 0.0), &sizes);
        assert!(past.len() == 1 && past[0].starts_with("headroom: M4"), "{past:?}");
    }
}

#[test]
fn headroom_is_vds_over_vdss_not_over_2_id_per_gm() {
    // 2·ID/gm of 0.2 V would leave 5 mV here, and a vdss of 0.1 V leaves 105 mV
    let sizes = sizes_with(4.0, 4.0);
    let wide = device(0.205, 0.1);
    assert!((wide.headroom() - 0.105).abs() < 1e-12);
    assert!((wide.square_law_headroom() - 0.005).abs() < 1e-12);
    assert!(rules(&point(vec![("M1", wide)], 0.0, 0.0), &sizes).is_empty());
    // and the other way round, a vdss of 0.2 V breaks a device whose 2·ID/gm is 0.1 V
    let narrow = Mos { gm: 2e-3, ..device(0.245, 0.2) };
    assert!((narrow.square_law_headroom() - 0.145).abs() < 1e-12);
    assert_eq!(rules(&point(vec![("M1", narrow)], 0.0, 0.0), &sizes).len(), 1);
}

#[test]
fn a_device_takes_vdss_from_the_table_at_its_bias() {
    // the small table's vdss is half of VGS at every length and drain voltage
    let table = morgm::gmid::read_table(&cases().join("gmid_tables/small.csv")).unwrap();
    let mos = morgm::device::mos(&table, 4.0, 0.155, 0.55, 0.35).unwrap();
    assert!((mos.vdss - 0.275).abs() < 1e-12, "vdss {}", mos.vdss);
    assert!((mos.headroom() - 0.075).abs() < 1e-12, "headroom {}", mos.headroom());
}

#[test]
fn table_range_rule_just_past_and_just_inside() {
    let sizes = sizes_with(4.0, 4.0);
    let past = rules(&point(vec![("MR", device(0.0999, 0.01))], 0.0, 0.0), &sizes);
    assert!(past.len() == 1 && past[0].starts_with("table_range: MR"), "{past:?}");
    assert!(rules(&point(vec![("MR", device(0.1001, 0.01))], 0.0, 0.0), &sizes).is_empty());
}

#[test]
fn rppd_current_rule_just_past_and_just_inside() {
    // RD1 of 2 um at 0.3 mA/um carries 0.6 mA; RD2 of 3 um carries 0.9 mA
    let sizes = sizes_with(2.0, 3.0);
    let past = rules(&point(vec![], 0.6001e-3, 0.0), &sizes);
    assert!(past.len() == 1 && past[0].starts_with("rppd_current: RD1"), "{past:?}");
    let past = rules(&point(vec![], 0.0, 0.9003e-3), &sizes);
    assert!(past.len() == 1 && past[0].starts_with("rppd_current: RD2"), "{past:?}");
    assert!(rules(&point(vec![], 0.5999e-3, 0.8997e-3), &sizes).is_empty());
}

#[test]
fn rd2_balance_rule_just_past_and_just_inside() {
    // VGS1 0.6 V and ISS 1 mA set RD2 = 0.6/(0.5 mA) = 1200 ohm, held within 1%
    let corner = limits::slow_cold();
    let at = |rd2: f64| tia::balance_rule(&OperatingPoint { vout: 0.6, iss: 1e-3, rd2_ohm: rd2, ..OperatingPoint::default() }, &corner);
    assert!(at(1200.0 * 1.0101).is_some());
    assert!(at(1200.0 * 0.9899).is_some());
    assert!(at(1200.0 * 1.0099).is_none());
    assert!(at(1200.0 * 0.9901).is_none());
    // RD2 taken as VGS1/ISS is twice too small
    assert!(at(600.0).is_some());
}

/// Rules that each pass's design breaks once the bandgap's Iref replaces the 1/R estimate that
/// its search used, as (rule, corner, part). Sizing does not check its rules again at the
/// bandgap's Iref (morgm:sizing:bandgap_iref in signoff/pending).
const PASS1_MISSES: [(&str, &str, &str); 0] = [];
const PASS2_MISSES: [(&str, &str, &str); 1] = [("headroom", "fast", "M3")];

/// The first rule broken that is not listed, after printing the listed one.
fn unlisted(pass: &str, broken: Option<morgm::tia::Break>, listed: &[(&str, &str, &str)]) -> Option<morgm::tia::Break> {
    let broken = broken?;
    if listed.iter().any(|&(rule, corner, part)| broken.rule == rule && broken.corner == corner && broken.part == part) {
        println!("listed miss of {pass}: {broken:?}");
        return None;
    }
    Some(broken)
}

#[test]
fn the_sized_design_keeps_every_rule_that_is_not_listed() {
    // PASS 2, on the extracted form's tables and with the drops of its estimate, the design that is built
    let fin = sizing::read_design(&root().join("design/design.toml")).unwrap();
    let mut extracted = Library::read(&root().join("signoff/tia.limits.toml"), &root().join("tables/gmid/extracted"), &root().join("tables/wells.csv")).unwrap();
    extracted.use_bandgap(fin.bandgap.as_ref().unwrap()).unwrap();
    let drops = morgm::wires::Drops::new(&fin.surround.resistance, |_| true).unwrap();
    assert!(!drops.is_empty(), "pass 2's design file holds no wiring resistance");
    let points: Vec<OperatingPoint> = (0..extracted.corners.len()).map(|index| tia::operating_point_with(&fin.sizes, &drops, &extracted.models(index), &Default::default()).unwrap()).collect();
    let first = sizing::check(&fin.sizes, &points, &extracted);
    for &(rule, corner, part) in &PASS2_MISSES {
        let still = first.as_ref().is_some_and(|broken| broken.rule == rule && broken.corner == corner && broken.part == part);
        assert!(still, "{rule} of {part} at {corner} is met now: drop it from PASS2_MISSES and signoff/pending");
    }
    let broken = unlisted("pass 2", first, &PASS2_MISSES);
    assert!(broken.is_none(), "pass 2: {broken:?}");

    // PASS 1, on the schematic form's tables
    let library = library();
    let design = design();
    let points: Vec<OperatingPoint> = (0..library.corners.len()).map(|index| tia::operating_point(&design.sizes, &library.models(index)).unwrap()).collect();
    let broken = unlisted("pass 1", sizing::check(&design.sizes, &points, &library), &PASS1_MISSES);
    assert!(broken.is_none(), "pass 1: {broken:?}");

    // the listed rule is still broken, and its pending row says so
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    for (rule, part) in sizing::UNMET {
        let broken = points.iter().zip(&library.corners).any(|(point, corner)| tia::corner_rules(&design.sizes, point, corner).iter().any(|b| b.rule == rule && b.part == part));
        assert!(broken, "{rule} of {part} is met now: drop it from UNMET and signoff/pending");
        assert!(pending.contains(&format!("morgm:sizing:{rule}_{}", part.to_lowercase())), "no pending row for {rule} of {part}");
    }
}

// WORST CORNER PICKS, UNEQUAL VALUES IN BOTH ORDERS
fn figures(bandwidths: &[f64], peaks: &[f64]) -> Vec<CornerFigures> {
    figures_at(bandwidths, peaks, 56.0, -1.0)
}

fn figures_at(bandwidths: &[f64], peaks: &[f64], zt_dbohm: f64, dip_db: f64) -> Vec<CornerFigures> {
    bandwidths
        .iter()
        .zip(peaks)
        .map(|(&bw_ghz, &peaking_db)| {
            let prediction = Prediction { corner: "c".into(), zt_dbohm, bw_ghz, peaking_db, dip_db, in_pa_rthz: 9.0, idd_ma: 2.0, vout_v: 0.6, iss_ma: 1.0, iref_ua: 150.0 };
            CornerFigures {
                schematic: Prediction { bw_ghz: 5.5, ..prediction.clone() },
                prediction,
                operating_point: OperatingPoint::default(),
                headroom_mv: Default::default(),
                cvb_pf: 3.0,
                cnb_pf: 2.5,
            }
        })
        .collect()
}

fn targets() -> Targets {
    Targets::from_limits(&root().join("signoff/tia.limits.toml")).unwrap()
}

#[test]
fn the_schematic_bandwidth_holds_the_row_at_the_specification_corners() {
    let targets = targets();
    let with_schematic = |bandwidths: [f64; 2], corners: [&str; 2]| {
        let mut list = figures(&[4.6, 4.8], &[0.5, 0.5]);
        for ((corner, bandwidth), name) in list.iter_mut().zip(bandwidths).zip(corners) {
            corner.schematic.bw_ghz = bandwidth;
            corner.schematic.corner = name.to_string();
        }
        sizing::judge(&list, &targets).0
    };
    assert!(with_schematic([5.001, 5.2], ["slow", "tt"]));
    assert!(!with_schematic([4.999, 5.2], ["slow", "tt"]));
    assert!(!with_schematic([5.2, 4.999], ["tt", "slow"]));
    // the slow-cold crossing is no corner of the row
    assert!(with_schematic([4.5, 5.2], ["slow_cold", "tt"]));
}

#[test]
fn least_bandwidth_and_greatest_peaking_in_both_orders() {
    let targets = targets();
    assert_eq!(sizing::judge(&figures(&[4.6, 5.2], &[0.5, 0.9]), &targets), (true, 4.6));
    assert_eq!(sizing::judge(&figures(&[5.2, 4.6], &[0.9, 0.5]), &targets), (true, 4.6));
    // a peak over the target at either corner fails the point
    assert!(!sizing::judge(&figures(&[5.0, 5.0], &[1.01, 0.2]), &targets).0);
    assert!(!sizing::judge(&figures(&[5.0, 5.0], &[0.2, 1.01]), &targets).0);
    assert_eq!(sizing::greatest([0.2, 0.7].into_iter()), 0.7);
    assert_eq!(sizing::greatest([0.7, 0.2].into_iter()), 0.7);
    assert_eq!(sizing::least([0.2, 0.7].into_iter()), 0.2);
    assert_eq!(sizing::least([0.7, 0.2].into_iter()), 0.2);
}

// PASS 2's GUARD BAND on Zt, 0.5 dB over 54 dBOhm, and the dip at -2 dB
#[test]
fn pass_2_keeps_the_zt_guard_band_and_the_dip() {
    let drawn = Targets::drawn(&root().join("signoff/tia.limits.toml")).unwrap();
    assert_eq!(drawn.zt_dbohm, 54.5);
    assert!(sizing::judge(&figures_at(&[5.0, 5.0], &[0.5, 0.5], 54.51, -1.0), &drawn).0, "just inside the guard band");
    assert!(!sizing::judge(&figures_at(&[5.0, 5.0], &[0.5, 0.5], 54.49, -1.0), &drawn).0, "just past the guard band");
    assert!(sizing::judge(&figures_at(&[5.0, 5.0], &[0.5, 0.5], 56.0, -1.99), &drawn).0, "a dip just above -2 dB");
    assert!(!sizing::judge(&figures_at(&[5.0, 5.0], &[0.5, 0.5], 56.0, -2.01), &drawn).0, "a dip just below -2 dB");
    // pass 1 keeps its wider margin
    assert!(!sizing::judge(&figures_at(&[5.0, 5.0], &[0.5, 0.5], 54.9, -1.0), &targets()).0);
}

#[test]
fn targets_are_the_binding_rows_less_the_margins() {
    let targets = targets();
    assert_eq!(targets.zt_dbohm, 54.0 + sizing::ZT_MARGIN_DB);
    assert_eq!(targets.bw_ghz, 5.0);
    assert_eq!(targets.peaking_db, 1.5 - sizing::PEAKING_MARGIN_DB);
    assert_eq!(targets.in_pa_rthz, 15.0 - sizing::NOISE_MARGIN_PA);
    assert_eq!(targets.idd_ma, 4.0 - sizing::BANDGAP_ALLOWANCE_MA);
}

// MISSING AND GARBLED INPUTS
#[test]
fn missing_or_garbled_limits_and_tables_fail_with_their_names() {
    let error = Targets::from_limits(&cases().join("no_such.limits.toml")).unwrap_err();
    assert!(error.contains("no_such.limits.toml"), "{error}");
    let error = Targets::from_limits(&cases().join("tia_core_inputs/garbled.limits.toml")).unwrap_err();
    assert!(error.contains("garbled.limits.toml"), "{error}");
    let error = Targets::from_limits(&cases().join("tia_core_inputs/no_noise_row.limits.toml")).unwrap_err();
    assert!(error.contains("no_noise_row.limits.toml") && error.contains("noise"), "{error}");
    let error = Library::read(&root().join("signoff/tia.limits.toml"), &cases().join("no_such_tables"), &root().join("tables/wells.csv")).unwrap_err();
    assert!(error.contains("no_such_tables") && error.contains("nmos_tt.csv"), "{error}");
    let error = Library::read(&root().join("signoff/tia.limits.toml"), &cases().join("gmid_tables"), &root().join("tables/wells.csv")).unwrap_err();
    assert!(error.contains("nmos_tt.csv"), "{error}");
    let error = sizing::read_design(&cases().join("tia_core_inputs/garbled_design.toml")).unwrap_err();
    assert!(error.contains("garbled_design.toml"), "{error}");
}

// NETLISTER
#[test]
fn the_core_netlist_holds_every_unit_and_both_decouplings() {
    let design = design();
    let text = netlist::write(&tia::core(&design.sizes), "case").unwrap();
    let cells = netlist::parse_text(&text, "tia_core.spice").unwrap();
    let core = &cells[0];
    assert_eq!(core.ports, tia::TIA_CORE_PORTS);
    let count = |device: &str| core.instances.iter().filter(|instance| instance.device() == device).count();
    assert_eq!(count("M1"), design.sizes.m1_units);
    assert_eq!((count("M2"), count("M3"), count("M4"), count("MREF"), count("MR"), count("ML")), (4, 4, 8, 1, 1, 1));
    assert_eq!(count("RF"), design.sizes.rf.segments);
    assert!(!text.contains(" m="));

    // CVB holds vb and CNB holds nb (port iref), each at least 2 pF at every corner
    let cvb: Vec<_> = core.instances.iter().filter(|instance| instance.device() == "CVB").collect();
    assert!(!cvb.is_empty() && cvb.iter().all(|instance| instance.nets == ["vss", "vb", "vss", "vss"]));
    let cnb: Vec<_> = core.instances.iter().filter(|instance| instance.device() == "CNB").collect();
    assert!(!cnb.is_empty() && cnb.iter().all(|instance| instance.nets == ["vdd", "iref", "vdd", "vdd"]));
    for corner in &design.corner {
        assert!(corner.cvb_pf >= 2.0 && corner.cnb_pf >= 2.0, "{}: {} and {} pF", corner.prediction.corner, corner.cvb_pf, corner.cnb_pf);
    }
}

#[test]
fn a_unit_the_tiler_cannot_draw_is_refused() {
    assert!(netlist::drawable("M9", 0.6, 2).is_ok());
    assert!(netlist::drawable("M9", 0.58, 2).unwrap_err().starts_with("M9: a finger of 0.29"));
    assert!(netlist::drawable("M9", 0.61, 2).unwrap_err().starts_with("M9:"));
    let mut sizes = design().sizes;
    sizes.pair_unit_um = 16.1;
    let error = netlist::write(&tia::core(&sizes), "case").unwrap_err();
    assert!(error.starts_with("tia_core: M2_1: a finger of 2.0125"), "{error}");
}

#[test]
fn the_design_include_carries_the_output_level() {
    let design = design();
    let text = sizing::design_include(&design, "design.toml").unwrap();
    let tt = design.corner.iter().find(|corner| corner.prediction.corner == "tt").unwrap();
    assert!(text.contains(&format!(".param vout_design = {:.4}", tt.prediction.vout_v)), "{text}");
}

#[test]
fn an_unknown_passive_corner_is_refused_when_the_limits_are_read() {
    let corner = "[[corner]]\nname = \"slow\"\nprocess = \"ss\"\nvdd = 1.14\ntemp = 75\n";
    assert!(limits::parse_corners(&format!("{corner}res = \"wcs\"\ncap = \"bcs\"\n"), "good.toml").is_ok());
    let error = limits::parse_corners(&format!("{corner}res = \"high\"\n"), "bad.toml").unwrap_err();
    assert!(error.starts_with("bad.toml: corner slow: unknown resistor corner 'high'"), "{error}");
    let error = limits::parse_corners(&format!("{corner}cap = \"low\"\n"), "bad.toml").unwrap_err();
    assert!(error.contains("unknown capacitor corner 'low'"), "{error}");
}
