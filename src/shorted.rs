//! How far the core bench's figures move when every wiring resistor of the extracted tia_core
//! is shorted: a finished run folder of the bench is copied twice, one copy's extracted netlist
//! gets every wiring resistor at 1 mOhm, both copies run again in ngspice, and the bench's post
//! step reads each.

use crate::extracted;
use crate::ngspice;
use crate::tia_bench;
use std::path::{Path, PathBuf};

/// The value that a shorted wiring resistor takes, in Ohm: signoff's own floor for a resistor.
pub const OHMS: f64 = 1e-3;

/// The cell whose wiring is shorted, as the core bench instantiates it.
pub const CELL: &str = "tia_core";

/// The deck and the netlist that signoff writes into a run folder, and the log it runs into.
const DECK: &str = "run.sp";
const NETLIST: &str = "cells.spice";
const LOG: &str = "run.log";

/// The .spiceinit of a signoff run: signoff writes it into TREE/spice and runs each deck in
/// TREE/spec/BENCH/POINT, so it is looked for in a spice folder beside any folder above the run.
pub fn find_spiceinit(run: &Path) -> Result<PathBuf, String> {
    let run = std::fs::canonicalize(run).map_err(|error| format!("{}: {error}", run.display()))?;
    run.ancestors()
        .skip(1)
        .map(|folder| folder.join("spice").join(".spiceinit"))
        .find(|path| path.is_file())
        .ok_or_else(|| format!("{}: no spice/.spiceinit beside any folder above it, so the run's ngspice settings are unknown (give --spiceinit)", run.display()))
}

/// Copies the files of a run folder into an emptied `to`, but for what a run writes (*.raw,
/// *.log, *.cmd), so that every figure read from the copy is of its own run. The run's
/// .spiceinit goes with it, with one thread.
pub fn copy_run(run: &Path, to: &Path, spiceinit: &Path) -> Result<(), String> {
    let fail = |path: &Path, error: std::io::Error| format!("{}: {error}", path.display());
    if to.exists() {
        std::fs::remove_dir_all(to).map_err(|error| fail(to, error))?;
    }
    std::fs::create_dir_all(to).map_err(|error| fail(to, error))?;
    for entry in std::fs::read_dir(run).map_err(|error| fail(run, error))? {
        let path = entry.map_err(|error| fail(run, error))?.path();
        let written = path.extension().is_some_and(|ext| ext == "raw" || ext == "log" || ext == "cmd");
        if path.is_file() && !written {
            std::fs::copy(&path, to.join(path.file_name().unwrap())).map_err(|error| fail(&path, error))?;
        }
    }
    for name in [DECK, NETLIST] {
        if !to.join(name).is_file() {
            return Err(format!("{}: no {name}, so it is not a finished run folder of a signoff bench", run.display()));
        }
    }
    let settings = std::fs::read_to_string(spiceinit).map_err(|error| fail(spiceinit, error))?;
    let kept: Vec<&str> = settings.lines().filter(|line| !line.trim_start().starts_with("set num_threads")).collect();
    std::fs::write(to.join(".spiceinit"), format!("set num_threads=1\n{}\n", kept.join("\n"))).map_err(|error| fail(to, error))
}

/// The figures of the run as extracted, of its copy run again unchanged, and of its copy with
/// the wiring shorted, with what the shorting did.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub extracted: Vec<(String, f64)>,
    pub rerun: Vec<(String, f64)>,
    pub shorted: Vec<(String, f64)>,
    pub count: usize,
    pub kept: Vec<String>,
}

pub fn figure(list: &[(String, f64)], name: &str) -> Result<f64, String> {
    list.iter().find(|(key, _)| key == name).map(|(_, value)| *value).ok_or_else(|| format!("no figure {name}"))
}

/// Copies the run folder `run` of the core bench into OUT/extracted and OUT/shorted, sets every
/// wiring resistor of the latter's tia_core to 1 mOhm, runs both in ngspice at once, one thread
/// each, and reads the core bench's figures of the run and of both copies. The unchanged copy
/// must give the run's own bandwidth, or the copy is not the run and the comparison fails.
pub fn shorted(run: &Path, out: &Path, spiceinit: &Path) -> Result<Outcome, String> {
    let extracted = tia_bench::core_figures(run)?;
    let (same, short) = (out.join("extracted"), out.join("shorted"));
    copy_run(run, &same, spiceinit)?;
    copy_run(run, &short, spiceinit)?;
    let path = short.join(NETLIST);
    let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    let rewritten = extracted::short_wiring(&text, CELL, OHMS, &run.join(NETLIST).display().to_string())?;
    std::fs::write(&path, &rewritten.text).map_err(|error| format!("{}: {error}", path.display()))?;

    let (first, second) = std::thread::scope(|scope| {
        let first = scope.spawn(|| ngspice::rerun(&same, DECK, LOG));
        let second = scope.spawn(|| ngspice::rerun(&short, DECK, LOG));
        (first.join().unwrap_or_else(|_| Err("the ngspice thread panicked".into())), second.join().unwrap_or_else(|_| Err("the ngspice thread panicked".into())))
    });
    first?;
    second?;
    let rerun = tia_bench::core_figures(&same)?;
    let shorted = tia_bench::core_figures(&short)?;
    let (before, again) = (figure(&extracted, "bw_ghz")?, figure(&rerun, "bw_ghz")?);
    if (again - before).abs() > 1e-6 * before {
        return Err(format!("the unchanged copy {} gives {again} GHz where the run gave {before} GHz, so the copy does not reproduce the run", same.display()));
    }
    Ok(Outcome { extracted, rerun, shorted, count: rewritten.shorted, kept: rewritten.kept })
}

/// The outcome as Markdown: a table of every figure, then bw_extracted_ghz, bw_shorted_ghz and
/// bw_change_pct as `name = number` lines.
pub fn report(run: &Path, outcome: &Outcome) -> Result<String, String> {
    let mut text = format!("# Shorted wiring of {}\n\n", run.display());
    let kept = match outcome.kept.as_slice() {
        [] => "no other resistor".to_string(),
        [one] => format!("one other resistor kept ({one})"),
        [first, .., last] => format!("{} other resistors kept ({first} to {last})", outcome.kept.len()),
    };
    text += &format!("{} wiring resistors of {CELL} set to {} mOhm; {kept}. The rerun is the unchanged copy.\n\n", outcome.count, OHMS * 1e3);
    text += "| figure | extracted (the run) | rerun | shorted | change |\n|---|---|---|---|---|\n";
    for (name, before) in &outcome.extracted {
        let (again, after) = (figure(&outcome.rerun, name)?, figure(&outcome.shorted, name)?);
        let change = if name.ends_with("_db") || name.ends_with("dbohm") || *before == 0.0 { format!("{:+.4}", after - before) } else { format!("{:+.2}%", (after / before - 1.0) * 100.0) };
        text += &format!("| {name} | {before:.4} | {again:.4} | {after:.4} | {change} |\n");
    }
    let (before, after) = (figure(&outcome.extracted, "bw_ghz")?, figure(&outcome.shorted, "bw_ghz")?);
    text += &format!("\nbw_extracted_ghz = {before:.4}\nbw_shorted_ghz = {after:.4}\nbw_change_pct = {:.2}\n", (after / before - 1.0) * 100.0);
    Ok(text)
}
