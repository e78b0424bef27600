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
