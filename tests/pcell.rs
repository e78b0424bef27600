use std::path::Path;
use std::process::Command;

fn klayout(script: &str, vars: &[(&str, String)]) -> (bool, String) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let mut command = Command::new("klayout");
    command.current_dir(root).env("KLAYOUT_PATH", format!("{pdk}/ihp-sg13g2/libs.tech/klayout")).args(["-zz", "-r", script]);
    for (key, value) in vars {
        command.args(["-rd", &format!("{key}={value}")]);
    }
    let output = command.output().expect("klayout must be on PATH");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr))
}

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
