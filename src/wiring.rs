//! WIRING BUDGETS of the fast nets: each net's wiring in Magic's extraction of the core (the sum
//! of every capacitor on the net, parasitics::extracted_totals), held to its budget in
//! layout/wiring.toml and split into the share of each array that carries the net (that array's
//! own extraction alone) and the share of the route (the core's figure less the arrays' sum).
//!
//! An array carries a net when the net is a port of the array's netlist (build/netlist/CELL.spice):
//! the ports are what the route joins, so they are the nets that an array's wiring adds to.
//!
//! A net past its budget fails unless signoff/pending holds a row `morgm:wiring:NET` that gives
//! the figure in fF; such a row under a net that meets its budget fails too, as signoff's own
//! rows do.

use crate::{arrays, node_cap, parasitics};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// The prefix of the pending rows of this check.
pub const KEY: &str = "morgm:wiring";

#[derive(Clone, Debug, PartialEq, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    pub net: String,
    pub budget_ff: f64,
}

#[derive(Debug, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct BudgetFile {
    budget: Vec<Budget>,
}

/// The budgets of a file, in its order: at least one, each net once, each a positive number.
pub fn parse_budgets(text: &str, origin: &str) -> Result<Vec<Budget>, String> {
    let file: BudgetFile = toml::from_str(text).map_err(|error| format!("{origin}: {error}"))?;
    if file.budget.is_empty() {
        return Err(format!("{origin}: no budget"));
    }
    let mut seen = BTreeSet::new();
    for budget in &file.budget {
        if budget.net.is_empty() || budget.net.chars().any(char::is_whitespace) {
            return Err(format!("{origin}: a budget of the net '{}', which is no net name", budget.net));
        }
        if !seen.insert(budget.net.as_str()) {
            return Err(format!("{origin}: the net {} has two budgets", budget.net));
        }
        if !(budget.budget_ff.is_finite() && budget.budget_ff > 0.0) {
            return Err(format!("{origin}: the budget of {} is {} fF, not a positive figure", budget.net, budget.budget_ff));
        }
    }
    Ok(file.budget)
}

pub fn read_budgets(path: &Path) -> Result<Vec<Budget>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_budgets(&text, &path.display().to_string())
}

/// A pending row of this check: the figure that it gives, and its whole reason.
#[derive(Clone, Debug, PartialEq)]
pub struct Pending {
    pub figure_ff: f64,
    pub reason: String,
}

/// The first figure in fF that a reason gives, as "16.14 fF" or "16.14fF".
fn figure_of(reason: &str) -> Option<f64> {
    let words: Vec<&str> = reason.split_whitespace().map(|word| word.trim_start_matches('(').trim_end_matches([',', ';', ':', '.', ')'])).collect();
    words.iter().enumerate().find_map(|(index, word)| {
        let number = match word.strip_suffix("fF") {
            Some(number) if !number.is_empty() => number,
            _ if words.get(index + 1) == Some(&"fF") => word,
            _ => return None,
        };
        number.parse::<f64>().ok().filter(|value| value.is_finite())
    })
}

/// The rows `morgm:wiring:NET` of a pending file, by net. Rows of other keys are left alone; a
/// row of this check without a net, of a net with no budget, without a figure in fF, or listed
/// twice, fails.
pub fn pending_rows(text: &str, origin: &str, nets: &[&str]) -> Result<BTreeMap<String, Pending>, String> {
    let mut rows = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim();
        let at = format!("{origin}:{}", index + 1);
        let net = if key == KEY {
            ""
        } else if let Some(net) = key.strip_prefix(KEY).and_then(|rest| rest.strip_prefix(':')) {
            net
        } else {
            continue;
        };
        if net.is_empty() || net.contains(':') {
            return Err(format!("{at}: the row {key} is not {KEY}:NET"));
        }
        if !nets.contains(&net) {
            return Err(format!("{at}: the row {key} lists the net {net}, which has no budget"));
        }
        let figure_ff = figure_of(reason).ok_or_else(|| format!("{at}: the row {key} gives no figure in fF ('{reason}')"))?;
        if rows.insert(net.to_string(), Pending { figure_ff, reason: reason.to_string() }).is_some() {
            return Err(format!("{at}: the row {key} is listed twice"));
        }
    }
    Ok(rows)
}

/// The arrays among `ports` (each array with the ports of its netlist) that carry `net`.
pub fn carriers<'a>(ports: &'a [(String, Vec<String>)], net: &str) -> Vec<&'a str> {
    ports.iter().filter(|(_, list)| list.iter().any(|port| port == net)).map(|(array, _)| array.as_str()).collect()
}

/// One net's wiring in the core against its budget, split by array and route.
#[derive(Clone, Debug, PartialEq)]
pub struct Split {
    pub net: String,
    pub budget_ff: f64,
    pub core_ff: f64,
    /// each array that carries the net, with the net's wiring in its own extraction
    pub arrays: Vec<(String, f64)>,
    /// the core's figure less the arrays' sum
    pub route_ff: f64,
    pub pending: Option<Pending>,
}

impl Split {
    pub fn arrays_ff(&self) -> f64 {
        self.arrays.iter().map(|(_, ff)| ff).sum()
    }

    /// Whether the net meets its budget, the budget itself included.
    pub fn within(&self) -> bool {
        self.core_ff <= self.budget_ff
    }

    /// What is wrong with this net, if anything: past its budget with no pending row, or a
    /// pending row that is no longer needed.
    pub fn fault(&self) -> Option<String> {
        match (self.within(), &self.pending) {
            (false, None) => Some(format!("{} carries {:.2} fF, past its budget of {} fF, and signoff/pending has no row {KEY}:{}", self.net, self.core_ff, self.budget_ff, self.net)),
            (true, Some(_)) => Some(format!("{} carries {:.2} fF and meets its budget of {} fF, so the row {KEY}:{} must be removed from signoff/pending", self.net, self.core_ff, self.budget_ff, self.net)),
            _ => None,
        }
    }
}

/// The split of one net: the core's extraction (each net's total in fF) and each array that
/// carries the net with its own extraction. A net missing from any of them fails.
pub fn split(budget: &Budget, core: &BTreeMap<String, f64>, core_name: &str, arrays: &[(&str, &BTreeMap<String, f64>)], pending: Option<Pending>) -> Result<Split, String> {
    let net = &budget.net;
    let core_ff = core.get(net).copied().filter(|value| *value > 0.0).ok_or_else(|| format!("the extraction of {core_name} has no capacitance on {net}"))?;
    let mut shares = Vec::new();
    for (array, totals) in arrays {
        let ff = totals.get(net).copied().filter(|value| *value > 0.0).ok_or_else(|| format!("the extraction of {array} has no capacitance on {net}, a port of its netlist"))?;
        shares.push((array.to_string(), ff));
    }
    let arrays_ff: f64 = shares.iter().map(|(_, ff)| ff).sum();
    Ok(Split { net: net.clone(), budget_ff: budget.budget_ff, core_ff, arrays: shares, route_ff: core_ff - arrays_ff, pending })
}

/// The splits as a Markdown table.
pub fn table(splits: &[Split]) -> String {
    let mut text = String::from("| net | budget fF | extracted fF | arrays fF | each array fF | route fF | verdict |\n|---|---|---|---|---|---|---|\n");
    for split in splits {
        let each: Vec<String> = split.arrays.iter().map(|(array, ff)| format!("{array} {ff:.2}")).collect();
        let verdict = match (split.within(), &split.pending) {
            (true, None) => "within".to_string(),
            (false, Some(row)) => format!("over, pending ({:.2} fF)", row.figure_ff),
            (false, None) => "OVER".to_string(),
            (true, Some(_)) => "within, but pending lists it".to_string(),
        };
        text += &format!(
            "| {} | {} | {:.2} | {:.2} | {} | {:.2} | {verdict} |\n",
            split.net,
            split.budget_ff,
            split.core_ff,
            split.arrays_ff(),
            if each.is_empty() { "none".to_string() } else { each.join(", ") },
            split.route_ff
        );
    }
    text
}

// THE CHECK

/// The files that `morgm wiring` reads.
#[derive(Clone, Debug)]
pub struct Paths {
    /// the tiler's parasitic estimate of the core
    pub estimate: PathBuf,
    /// where `signoff extract` writes CELL.spice, for the core and each array
    pub extracted: PathBuf,
    /// the netlists: the core's, which the estimate must be drawn from, and each array's
    pub netlists: PathBuf,
    pub arrays: PathBuf,
    pub budgets: PathBuf,
    pub pending: PathBuf,
}

/// What `morgm wiring` found: each budgeted net's split, the estimate against the extraction,
/// both as Markdown, and what fails.
#[derive(Clone, Debug)]
pub struct Report {
    pub splits: Vec<Split>,
    pub compared: Vec<parasitics::Row>,
    pub text: String,
    pub faults: Vec<String>,
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

/// Each net's total in fF in the extraction of `cell` under `folder`.
fn extraction(folder: &Path, cell: &str) -> Result<BTreeMap<String, f64>, String> {
    let path = folder.join(format!("{cell}.spice"));
    parasitics::extracted_totals(&read(&path)?, cell, &path.display().to_string())
}

/// Reads every file and judges every budgeted net. A file that is missing or garbled, a net
/// missing from the core's extraction or from that of an array that carries it, fails here;
/// a net past its budget without its pending row, a pending row under a net that meets its
/// budget, and an estimate outside the band, are the report's faults.
pub fn check(paths: &Paths) -> Result<Report, String> {
    let budgets = read_budgets(&paths.budgets)?;
    let names: Vec<&str> = budgets.iter().map(|budget| budget.net.as_str()).collect();
    let mut rows = pending_rows(&read(&paths.pending)?, &paths.pending.display().to_string(), &names)?;
    let cell = parasitics::File::read(&paths.estimate)?.cell;
    let (file, _) = parasitics::File::read_of(&paths.estimate, &paths.netlists.join(format!("{cell}.spice")))?;
    let core = extraction(&paths.extracted, &cell)?;

    // Each array's ports, and the extraction of each that carries a budgeted net.
    let mut ports = Vec::new();
    for array in arrays::read(&paths.arrays)?.cell {
        let path = paths.netlists.join(format!("{}.spice", array.name));
        ports.push((array.name.clone(), node_cap::ports(&read(&path)?, &array.name, &path.display().to_string())?));
    }
    let mut totals: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    for (array, list) in &ports {
        if names.iter().any(|net| list.iter().any(|port| port == net)) {
            totals.insert(array.clone(), extraction(&paths.extracted, array)?);
        }
    }
    let mut splits = Vec::new();
    for budget in &budgets {
        let carried: Vec<(&str, &BTreeMap<String, f64>)> = carriers(&ports, &budget.net).into_iter().map(|array| (array, &totals[array])).collect();
        splits.push(split(budget, &core, &cell, &carried, rows.remove(&budget.net))?);
    }
    let compared = parasitics::compare(&file, &core, &names)?;

    let core_path = paths.extracted.join(format!("{cell}.spice"));
    let mut text = format!(
        "{cell}: the wiring of each net in Magic's extraction ({}) against its budget ({}), split into the arrays that carry it, each extracted alone, and the route (the rest)\n\n",
        core_path.display(),
        paths.budgets.display()
    );
    text += &table(&splits);
    text += &format!("\n{cell}: the estimate ({}) against the extraction ({})\n\n", paths.estimate.display(), core_path.display());
    text += &parasitics::table(&compared);

    let mut faults: Vec<String> = splits.iter().filter_map(Split::fault).collect();
    let outside: Vec<&str> = compared.iter().filter(|row| !row.inside).map(|row| row.net.as_str()).collect();
    if !outside.is_empty() {
        faults.push(format!("the estimate of {cell} lies outside {} to {} of the extraction on {}", parasitics::BAND.0, parasitics::BAND.1, outside.join(", ")));
    }
    Ok(Report { splits, compared, text, faults })
}
