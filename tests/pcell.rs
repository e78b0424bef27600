use std::path::Path;
mod common;

use common::klayout;

// One nmos leaf is drawn by leaves.py and its s and d strips are held to the
// Metal1 pin shapes of a PCell drawn afresh.
#[test]
fn leaf_terminals_match_the_pcell_pins() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pcell_pin");
    std::fs::create_dir_all(&folder).unwrap();
    let list = r#"{"leaves":[{"name":"morgm_nmos_w2_l0p13_ng1","pcell":"nmos","params":{"w":"2u","l":"0.13u","ng":"1"}}]}"#;
    std::fs::write(folder.join("leaves.json"), list).unwrap();
    let pins = folder.join("leaves.pins.json").display().to_string();
    let (ok, log) = klayout(
        "layout/leaves.py",
        &[("leaves", folder.join("leaves.json").display().to_string()), ("gds", folder.join("leaves.gds").display().to_string()), ("pins", pins.clone())],
    );
    assert!(ok, "{log}");
    let (ok, log) = klayout("tests/pcell_pin.py", &[("pins", pins.clone()), ("leaf", "morgm_nmos_w2_l0p13_ng1".into())]);
    assert!(ok, "{log}");
    assert_eq!(log.matches("matches the PCell pin").count(), 2, "{log}");

    // a strip moved by 0.1 um must be refused
    let moved = std::fs::read_to_string(&pins).unwrap().replace("0.58", "0.68");
    let edited = folder.join("moved.pins.json");
    std::fs::write(&edited, moved).unwrap();
    let (ok, log) = klayout("tests/pcell_pin.py", &[("pins", edited.display().to_string()), ("leaf", "morgm_nmos_w2_l0p13_ng1".into())]);
    assert!(!ok, "{log}");
}

// A cmim leaf: terminal 2 is the Metal5 bottom plate, 0.6 um around the MIM on every side, and
// terminal 1 the TopMetal1 top plate over the MIM's middle.
#[test]
fn cmim_leaf_gives_both_plates() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pcell_cmim");
    std::fs::create_dir_all(&folder).unwrap();
    let list = r#"{"leaves":[{"name":"morgm_cmim_w9p5_l9p5","pcell":"cmim","params":{"w":"9.5u","l":"9.5u"}}]}"#;
    std::fs::write(folder.join("leaves.json"), list).unwrap();
    let pins = folder.join("leaves.pins.json");
    let (ok, log) = klayout(
        "layout/leaves.py",
        &[("leaves", folder.join("leaves.json").display().to_string()), ("gds", folder.join("leaves.gds").display().to_string()), ("pins", pins.display().to_string())],
    );
    assert!(ok, "{log}");
    let leaves = morgm::leaves::read_pins(&pins).unwrap();
    let leaf = &leaves["morgm_cmim_w9p5_l9p5"];
    assert_eq!((leaf.body.width(), leaf.body.height()), (9500, 9500));
    assert_eq!(leaf.terminals["2"][0], leaf.body.grown(600));
    let top = leaf.terminals["1"][0];
    assert_eq!((top.center_x(), top.center_y()), (leaf.body.center_x(), leaf.body.center_y()));
    assert!(top.width() > 8000 && top.width() < 10000, "{top:?}");
}
