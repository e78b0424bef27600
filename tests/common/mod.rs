#![allow(dead_code)] // each test file uses its own share of these

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

pub fn cases() -> PathBuf {
    root().join("tests/cases")
}

pub fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

static KLAYOUT_RUNS: AtomicUsize = AtomicUsize::new(0);

/// Runs a script in KLayout with the kit's PCells, and returns whether it passed and what it said.
/// The kit's PCell library writes its preprocessed modules under fixed names in the temporary
/// folder, so each run gets a folder of its own, because tests run at once.
pub fn klayout(script: &str, vars: &[(&str, String)]) -> (bool, String) {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let temporary = scratch(&format!("klayout_tmp/{}_{}", std::process::id(), KLAYOUT_RUNS.fetch_add(1, Ordering::SeqCst)));
    let mut command = Command::new("klayout");
    command.current_dir(root()).env("KLAYOUT_PATH", format!("{pdk}/ihp-sg13g2/libs.tech/klayout")).env("TMPDIR", &temporary).args(["-zz", "-r", script]);
    for (key, value) in vars {
        command.args(["-rd", &format!("{key}={value}")]);
    }
    let output = command.output().expect("klayout must be on PATH");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr))
}

/// Draws the leaves of a leaves.json text with layout/leaves.py into `folder`, as leaves.gds
/// and leaves.pins.json.
pub fn draw_leaves(folder: &Path, list: &str) {
    std::fs::write(folder.join("leaves.json"), list).unwrap();
    let path = |name: &str| folder.join(name).display().to_string();
    let (ok, log) = klayout("layout/leaves.py", &[("leaves", path("leaves.json")), ("gds", path("leaves.gds")), ("pins", path("leaves.pins.json"))]);
    assert!(ok, "{log}");
}

/// Holds freshly written decks to the committed ones in `committed`, file for file, and
/// refuses a committed deck that is no longer written.
pub fn same_decks(written: &[PathBuf], committed: &Path) {
    for path in written {
        let name = path.file_name().unwrap();
        let text = std::fs::read_to_string(committed.join(name)).unwrap_or_default();
        assert_eq!(text, std::fs::read_to_string(path).unwrap(), "{} is stale, run morgm gmid", committed.join(name).display());
    }
    let count = std::fs::read_dir(committed).unwrap().filter(|entry| entry.as_ref().unwrap().path().extension().is_some_and(|ext| ext == "sp")).count();
    assert_eq!(count, written.len(), "{} holds decks that morgm gmid no longer writes", committed.display());
}

/// The centroid of each device's units as drawn, from the Activ of each placed unit, in nm, keyed
/// by the unit's first net. A dummy, with every terminal on one net, counts for none.
pub fn drawn_centroids(drawing: &morgm::geometry::Drawing, pins: &std::collections::BTreeMap<String, morgm::leaves::Leaf>) -> std::collections::BTreeMap<String, (f64, f64)> {
    let mut sums: std::collections::BTreeMap<String, (f64, f64, f64)> = Default::default();
    for placement in drawing.placements.iter().filter(|p| p.nets.iter().any(|net| *net != p.nets[0])) {
        let body = pins[&placement.leaf].body.shifted(placement.x, placement.y);
        let entry = sums.entry(placement.nets[0].clone()).or_default();
        *entry = (entry.0 + body.center_x() as f64, entry.1 + body.center_y() as f64, entry.2 + 1.0);
    }
    sums.into_iter().map(|(net, (x, y, n))| (net, (x / n, y / n))).collect()
}
