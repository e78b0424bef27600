use std::path::{Path, PathBuf};
use std::process::Command;

/// The IHP SG13G2 kit under PDK_ROOT.
pub fn kit() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let kit = Path::new(&root).join("ihp-sg13g2");
    let models = kit.join("libs.tech/ngspice/models");
    if !models.join("cornerMOSlv.lib").is_file() {
        return Err(format!("{}: no cornerMOSlv.lib, so PDK_ROOT holds no ihp-sg13g2 kit", models.display()));
    }
    Ok(kit)
}

/// The .spiceinit of a run folder: the kit's model folder and its compiled models, one thread.
pub fn spiceinit(kit: &Path) -> String {
    let models = kit.join("libs.tech/ngspice/models");
    let osdi = kit.join("libs.tech/ngspice/osdi");
    let mut text = String::from("set num_threads=1\n");
    text += &format!("setcs sourcepath = ( $sourcepath {} )\n", models.display());
    for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"] {
        text += &format!("osdi {}\n", osdi.join(model).display());
    }
    text
}

/// Runs one deck in batch mode inside its own, emptied, run folder and returns the log.
pub fn run(deck: &Path, folder: &Path, kit: &Path) -> Result<String, String> {
    let deck = std::fs::canonicalize(deck).map_err(|error| format!("{}: {error}", deck.display()))?;
    if folder.exists() {
        std::fs::remove_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), spiceinit(kit)).map_err(|error| format!("{}: {error}", folder.display()))?;

    let log_path = folder.join("ngspice.log");
    let output = Command::new("ngspice")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .args(["-b", "-o", "ngspice.log"])
        .arg(&deck)
        .output()
        .map_err(|error| format!("ngspice could not be started: {error}"))?;
    checked(&output, &deck, &log_path)
}

/// Runs the deck `deck` of a run folder again in place, in batch mode with its log in `log`, and
/// with the folder's own .spiceinit, which must be there (signoff's settings, one thread).
pub fn rerun(folder: &Path, deck: &str, log: &str) -> Result<String, String> {
    let folder = &std::fs::canonicalize(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    if !folder.join(".spiceinit").is_file() {
        return Err(format!("{}: no .spiceinit", folder.display()));
    }
    let output = Command::new("ngspice")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("SPICE_USERINIT_DIR", folder)
        .args(["-b", "-o", log, deck])
        .output()
        .map_err(|error| format!("ngspice could not be started: {error}"))?;
    checked(&output, &folder.join(deck), &folder.join(log))
}

/// The log of a finished ngspice run, or the first error that it or ngspice's own output names.
fn checked(output: &std::process::Output, deck: &Path, log_path: &Path) -> Result<String, String> {
    let said = String::from_utf8_lossy(&output.stderr).trim().to_string();
    let log = std::fs::read_to_string(log_path).unwrap_or_default();

    // ngspice goes on after many errors in batch mode, so the log is read for them.
    let error = log.lines().chain(said.lines()).find(|line| line.to_lowercase().contains("error"));
    if !output.status.success() || error.is_some() {
        let why = error.unwrap_or(&said);
        return Err(format!("ngspice on {} ({}): {why} (see {})", deck.display(), output.status, log_path.display()));
    }
    if log.is_empty() {
        return Err(format!("ngspice on {}: no log in {}", deck.display(), log_path.display()));
    }
    Ok(log)
}
