#![allow(dead_code)] // each test file uses its own share of these

use std::path::{Path, PathBuf};
use std::process::Command;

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

/// Runs a script in KLayout with the kit's PCells, and returns whether it passed and what it said.
pub fn klayout(script: &str, vars: &[(&str, String)]) -> (bool, String) {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let mut command = Command::new("klayout");
    command.current_dir(root()).env("KLAYOUT_PATH", format!("{pdk}/ihp-sg13g2/libs.tech/klayout")).args(["-zz", "-r", script]);
    for (key, value) in vars {
        command.args(["-rd", &format!("{key}={value}")]);
    }
    let output = command.output().expect("klayout must be on PATH");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr))
}
