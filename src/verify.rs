use crate::limits;
use crate::schematic::printed;
use crate::sizing::Design;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

fn read_text(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

// AGREEMENT BANDS

/// A locked band on predicted against measured: a ratio, or a difference in the figure's unit.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Band {
    pub figure: String,
    pub ratio: Option<[f64; 2]>,
    pub difference: Option<[f64; 2]>,
}

impl Band {
    /// The ratio or difference of a pair, and whether it lies inside the band.
    pub fn judge(&self, predicted: f64, measured: f64) -> Result<(f64, bool), String> {
        let (value, [low, high]) = match (self.ratio, self.difference) {
            (Some(range), None) => {
                if measured == 0.0 {
                    return Err(format!("{}: a measured value of zero has no ratio", self.figure));
                }
                (predicted / measured, range)
            }
            (None, Some(range)) => (predicted - measured, range),
            _ => return Err(format!("{}: a band needs exactly one of ratio and difference", self.figure)),
        };
        if !value.is_finite() {
            return Err(format!("{}: predicted {predicted} against measured {measured} is not finite", self.figure));
        }
        Ok((value, low <= value && value <= high))
    }

    fn describe(&self) -> String {
        match (self.ratio, self.difference) {
            (Some([low, high]), _) => format!("ratio {low} to {high}"),
            (_, Some([low, high])) => format!("difference {low} to {high}"),
            _ => "no band".into(),
        }
    }
}

#[derive(Deserialize)]
struct BandFile {
    band: Vec<Band>,
}

pub fn read_bands(path: &Path) -> Result<Vec<Band>, String> {
    let file: BandFile = toml::from_str(&read_text(path)?).map_err(|error| format!("{}: {error}", path.display()))?;
    for band in &file.band {
        band.judge(1.0, 1.0).map_err(|error| format!("{}: {error}", path.display()))?;
    }
    Ok(file.band)
}

// PENDING ROWS

/// The reason of the pending row that lists a figure at a corner: morgm:verify:FIGURE for
/// every corner, or morgm:verify:FIGURE:CORNER for one.
pub fn listed(pending: &str, figure: &str, corner: &str) -> Option<String> {
    let whole = format!("morgm:verify:{figure}");
    let one = format!("{whole}:{corner}");
    pending.lines().find_map(|line| {
        let (key, reason) = line.trim().split_once(char::is_whitespace).unwrap_or((line.trim(), ""));
        (key == whole || key == one).then(|| reason.trim().to_string())
    })
}

// MEASURED FIGURES

/// Whether signoff measured a bench on the schematic: its row has an item ROW/schematic.
/// A report without a spec check, or without items, fails.
pub fn schematic_rows(report: &str, origin: &str) -> Result<Vec<String>, String> {
    let json: serde_json::Value = serde_json::from_str(report).map_err(|error| format!("{origin}: {error}"))?;
    json.get("verdict").and_then(|verdict| verdict.as_str()).ok_or_else(|| format!("{origin}: no verdict"))?;
    let items = json
        .get("checks")
        .and_then(|checks| checks.get("spec"))
        .and_then(|spec| spec.get("items"))
        .and_then(|items| items.as_array())
        .ok_or_else(|| format!("{origin}: no items of a spec check, so signoff measured nothing"))?;
    let mut rows = Vec::new();
    for item in items {
        let name = item.get("name").and_then(|name| name.as_str()).ok_or_else(|| format!("{origin}: a spec item without a name"))?;
        if let Some(row) = name.strip_suffix("/schematic") {
            rows.push(row.to_string());
        }
    }
    Ok(rows)
}

/// A figure BENCH.NAME that a bench printed at a corner, from the run's own log or its post step's.
pub fn measured(spec_folder: &Path, figure: &str, corner: &str) -> Result<f64, String> {
    let (bench, name) = figure.split_once('.').ok_or_else(|| format!("{figure}: not BENCH.NAME"))?;
    let folder = spec_folder.join(bench).join(corner);
    let mut said = Vec::new();
    for log in ["run.log", "post.log"] {
        let path = folder.join(log);
        let Ok(text) = std::fs::read_to_string(&path) else { continue };
        match printed(&text, name) {
            Ok(value) => return Ok(value),
            Err(error) => said.push(format!("{}: {error}", path.display())),
        }
    }
    if said.is_empty() {
        return Err(format!("{}: no run.log or post.log, so {figure} was not measured at {corner}", folder.display()));
    }
    Err(said.join("; "))
}

// PREDICTED FIGURES

/// morgm's prediction of a figure at a corner: the schematic form, with no wiring, or the
/// form with wiring that the extracted netlist is held to.
pub fn predicted(design: &Design, figure: &str, corner: &str, schematic: bool) -> Result<f64, String> {
    let bandgap = design.bandgap.as_ref().ok_or("the design has no bandgap section")?;
    let gap = bandgap.corner.iter().find(|figures| figures.prediction.corner == corner).ok_or_else(|| format!("the bandgap has no corner {corner}"))?;
    let core = design.corner.iter().find(|figures| figures.prediction.corner == corner).ok_or_else(|| format!("the design has no corner {corner}"))?;
    let form = if schematic { &core.schematic } else { &core.prediction };
    Ok(match figure {
        "ac.zt_dbohm" => form.zt_dbohm,
        "ac.bw_ghz" => form.bw_ghz,
        "ac.peaking_db" => form.peaking_db,
        "noise.in_pa_rthz" => form.in_pa_rthz,
        "op.idd_ma" => form.idd_ma + gap.prediction.idd_ua * 1e-3,
        "op.vout_v" => form.vout_v,
        "bandgap.vb_v" => gap.prediction.vb_v,
        "bandgap.iref_ua" => gap.prediction.iref_ua,
        other => return Err(format!("morgm predicts no figure {other}")),
    })
}

/// morgm's prediction of a figure of the core bench on the extracted core, at a corner: the
/// prediction with the drawn wiring. The core bench measures the core alone, with no bandgap.
pub fn predicted_core(design: &Design, figure: &str, corner: &str) -> Result<f64, String> {
    let core = design.corner.iter().find(|figures| figures.prediction.corner == corner).ok_or_else(|| format!("the design has no corner {corner}"))?;
    let form = &core.prediction;
    Ok(match figure {
        "core.zt_dbohm" => form.zt_dbohm,
        "core.bw_ghz" => form.bw_ghz,
        "core.peaking_db" => form.peaking_db,
        "core.in_pa_rthz" => form.in_pa_rthz,
        "core.idd_ma" => form.idd_ma,
        other => return Err(format!("morgm predicts no core figure {other}")),
    })
}

// SOURCES OF THE TAIL MIRROR

/// How far the predicted source voltages of M4 and MREF may lie from the extracted core's
/// operating point, at the corner where the tail has the least headroom.
pub const SOURCE_BAND_V: f64 = 0.002;
pub const SOURCE_CORNER: &str = "slow";
pub const SOURCE_FIGURES: [(&str, &str); 2] = [("M4", "core.m4_source_v"), ("MREF", "core.mref_source_v")];

/// morgm's prediction of a device's source voltage at a corner, with the wiring's resistance.
pub fn predicted_source(design: &Design, device: &str, corner: &str) -> Result<f64, String> {
    let core = design.corner.iter().find(|figures| figures.prediction.corner == corner).ok_or_else(|| format!("the design has no corner {corner}"))?;
    core.operating_point.terminals.get(&format!("{device}.s")).copied().ok_or_else(|| format!("the design has no voltage at {device}.s at {corner}, so it was sized without the wiring's resistance"))
}

/// The mean voltage at the vdd side of the extracted fingers of M4 and MREF, in that order: the
/// PMOS fingers with the gate on iref and the other side on t (M4) or nd (MREF). The netlist is
/// the run folder's cells.spice and the voltages are op.raw's, for the instance `instance` of
/// `cell`. A device with no finger, or a node without a voltage, fails.
pub fn tail_sources(folder: &Path, instance: &str, cell: &str) -> Result<[f64; 2], String> {
    let path = folder.join("cells.spice");
    let netlist = crate::extracted::read(&read_text(&path)?, cell, &path.display().to_string())?;
    let op = crate::tia_bench::operating_point(folder)?;
    let origin = folder.join("op.raw").display().to_string();
    let voltage = |node: &str| -> Result<f64, String> {
        let inside = format!("v({instance}.{node})").to_ascii_lowercase();
        if let Some(volts) = op.get(&inside) {
            return Ok(*volts);
        }
        if !netlist.ports.iter().any(|port| port.eq_ignore_ascii_case(node)) {
            return Err(format!("{origin}: no vector {inside}"));
        }
        if node.eq_ignore_ascii_case("vss") {
            return Ok(0.0);
        }
        op.get(&format!("v({node})").to_ascii_lowercase()).copied().ok_or_else(|| format!("{origin}: no vector v({node}) of the port {node}"))
    };
    let mut means = [0.0; 2];
    for (slot, (device, other)) in [("M4", "t"), ("MREF", "nd")].into_iter().enumerate() {
        let mut sources = Vec::new();
        for element in &netlist.elements {
            let words = &element.words;
            if words.len() < 6 || !words[5].eq_ignore_ascii_case("sg13_lv_pmos") {
                continue;
            }
            let net = |node: &str| crate::extracted::net_of(node).to_ascii_lowercase();
            let (drain, gate, source) = (&words[1], &words[2], &words[3]);
            if net(gate) != "iref" {
                continue;
            }
            let source = match (net(drain).as_str(), net(source).as_str()) {
                (a, "vdd") if a == other => source,
                ("vdd", b) if b == other => drain,
                _ => continue,
            };
            sources.push(voltage(source)?);
        }
        if sources.is_empty() {
            return Err(format!("{}: no finger of {device} (sg13_lv_pmos, gate on iref, between {other} and vdd)", path.display()));
        }
        means[slot] = sources.iter().sum::<f64>() / sources.len() as f64;
    }
    Ok(means)
}

/// The bands that hold the core bench's figures: each of the block's bands for the same
/// quantity, under the core bench's name.
pub const CORE_FIGURES: [(&str, &str); 5] =
    [("ac.zt_dbohm", "core.zt_dbohm"), ("ac.bw_ghz", "core.bw_ghz"), ("ac.peaking_db", "core.peaking_db"), ("noise.in_pa_rthz", "core.in_pa_rthz"), ("op.idd_ma", "core.idd_ma")];

// AIMS
/// Our own aim for pass 2's prediction of the extracted core, inside the locked bands. A figure
/// outside it is reported, and doc/predictions.md gives its cause; it fails nothing.
pub fn aim(figure: &str) -> Option<Band> {
    let band = |ratio: Option<[f64; 2]>, difference: Option<[f64; 2]>| Some(Band { figure: figure.to_string(), ratio, difference });
    match figure {
        "core.bw_ghz" | "core.in_pa_rthz" => band(Some([0.95, 1.05]), None),
        "core.zt_dbohm" | "core.peaking_db" => band(None, Some([-0.5, 0.5])),
        _ => None,
    }
}

/// The line's place against its aim: "inside", "outside", or empty where the figure has no aim
/// or no value.
pub fn against_aim(line: &Line) -> String {
    let (Some(aim), Some(predicted), Some(measured)) = (aim(&line.figure), line.predicted, line.measured) else { return String::new() };
    match aim.judge(predicted, measured) {
        Ok((_, true)) => "inside".into(),
        Ok((_, false)) => "outside".into(),
        Err(error) => error,
    }
}

// COMPARISON

#[derive(Debug, Clone, PartialEq)]
pub enum Status {
    Inside,
    Outside,
    Open(String), // a pending row lists it, with its reason
    Missing(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub corner: String,
    pub figure: String,
    pub form: &'static str,
    pub predicted: Option<f64>,
    pub measured: Option<f64>,
    pub value: Option<f64>, // ratio or difference
    pub band: String,
    pub status: Status,
}

impl Line {
    /// A miss that no pending row lists.
    pub fn fails(&self) -> bool {
        matches!(self.status, Status::Outside | Status::Missing(_))
    }
}

/// One figure at one corner, from its prediction and its measurement, each of which may have failed.
pub fn compare(band: &Band, corner: &str, form: &'static str, predicted: Result<f64, String>, measured: Result<f64, String>, pending: &str) -> Line {
    let mut line = Line {
        corner: corner.into(),
        figure: band.figure.clone(),
        form,
        predicted: predicted.as_ref().ok().copied(),
        measured: measured.as_ref().ok().copied(),
        value: None,
        band: band.describe(),
        status: Status::Inside,
    };
    let judged = predicted.and_then(|p| measured.and_then(|m| band.judge(p, m)));
    line.status = match judged {
        Ok((value, inside)) => {
            line.value = Some(value);
            if inside {
                Status::Inside
            } else {
                Status::Outside
            }
        }
        Err(error) => Status::Missing(error),
    };
    if line.status != Status::Inside {
        if let Some(reason) = listed(pending, &band.figure, corner) {
            line.status = Status::Open(reason);
        }
    }
    line
}

/// The bench of each row that a limits or configuration file names, as bench -> rows.
fn bench_rows(files: &[&Path]) -> Result<BTreeMap<String, Vec<String>>, String> {
    let mut map: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for path in files {
        for row in limits::Spec::read(path)?.rows() {
            if let Some((bench, _)) = row.figure.split_once('.') {
                map.entry(bench.to_string()).or_default().push(row.name.clone());
            }
        }
    }
    Ok(map)
}

/// A figure of the whole run that signoff recorded in its report, such as CELL.wiring_fF.
pub fn reported(report: &str, figure: &str, origin: &str) -> Result<f64, String> {
    let json: serde_json::Value = serde_json::from_str(report).map_err(|error| format!("{origin}: {error}"))?;
    json.get("figures").and_then(|figures| figures.get(figure)).and_then(|value| value.as_f64()).ok_or_else(|| format!("{origin}: no figure {figure}, so signoff extracted no layout of it"))
}

/// The sum of the tiler's estimate of a cell over all its nets, from CELL.parasitics.json in `estimates`.
pub fn estimated_wiring(estimates: &Path, cell: &str) -> Result<f64, String> {
    Ok(crate::parasitics::File::read(&estimates.join(format!("{cell}.parasitics.json")))?.sum_ff)
}

/// Every band at every corner of the limits file, against the signoff run of `report`. A wiring
/// band is judged once, on the layout, with the tiler's estimate in `estimates`.
pub fn verify(report: &Path, design: &Design, bands: &[Band], limits_files: &[&Path], pending: &str, estimates: &Path) -> Result<Vec<Line>, String> {
    let text = read_text(report)?;
    let rows_on_schematic = schematic_rows(&text, &report.display().to_string())?;
    let spec_folder = report.parent().ok_or("the report has no folder")?.join("spec");
    let corners = limits::read_corners(limits_files[0])?;
    let benches = bench_rows(limits_files)?;
    let mut lines = Vec::new();
    for band in bands.iter().filter(|band| band.figure.ends_with(".wiring_fF")) {
        let cell = band.figure.trim_end_matches(".wiring_fF");
        let predicted = estimated_wiring(estimates, cell);
        let measured = reported(&text, &band.figure, &report.display().to_string());
        lines.push(compare(band, "layout", "estimate", predicted, measured, pending));
    }
    for corner in &corners {
        for band in bands.iter().filter(|band| !band.figure.ends_with(".wiring_fF")) {
            let (bench, _) = band.figure.split_once('.').unwrap_or(("", ""));
            let rows = benches.get(bench).cloned().unwrap_or_default();
            let schematic = rows.iter().any(|row| rows_on_schematic.contains(row));
            let form = if schematic { "schematic" } else { "extracted" };
            let predicted = if rows.is_empty() { Err(format!("no row of the specification is measured by a bench {bench}")) } else { predicted(design, &band.figure, &corner.name, schematic) };
            let measured = measured(&spec_folder, &band.figure, &corner.name);
            lines.push(compare(band, &corner.name, form, predicted, measured, pending));
        }
        // THE EXTRACTED CORE, where the configuration holds its bench
        if benches.contains_key("core") {
            for (block, core) in CORE_FIGURES {
                let Some(band) = bands.iter().find(|band| band.figure == block) else { continue };
                let band = Band { figure: core.to_string(), ..band.clone() };
                let predicted = predicted_core(design, core, &corner.name);
                let measured = measured(&spec_folder, core, &corner.name);
                lines.push(compare(&band, &corner.name, "extracted", predicted, measured, pending));
            }
            // the rails' drop at the tail mirror, where the headroom of M4 is least
            if corner.name == SOURCE_CORNER {
                let sources = tail_sources(&spec_folder.join("core").join(&corner.name), "xdut", "tia_core");
                for (slot, (device, figure)) in SOURCE_FIGURES.into_iter().enumerate() {
                    let band = Band { figure: figure.to_string(), ratio: None, difference: Some([-SOURCE_BAND_V, SOURCE_BAND_V]) };
                    let measured = sources.as_ref().map(|volts| volts[slot]).map_err(|error| error.clone());
                    lines.push(compare(&band, &corner.name, "extracted", predicted_source(design, device, &corner.name), measured, pending));
                }
            }
        }
    }
    Ok(lines)
}

fn number(value: Option<f64>) -> String {
    value.map_or("".into(), |value| format!("{value:.4}"))
}

/// The comparison as a Markdown table.
pub fn table(lines: &[Line]) -> String {
    let mut text = String::from("| corner | figure | form | predicted | measured | ratio or difference | band | status | aim |\n|---|---|---|---|---|---|---|---|---|\n");
    for line in lines {
        let status = match &line.status {
            Status::Inside => "inside".to_string(),
            Status::Outside => "OUTSIDE".to_string(),
            Status::Open(reason) => format!("open: {reason}"),
            Status::Missing(error) => format!("MISSING: {error}"),
        };
        text += &format!(
            "| {} | {} | {} | {} | {} | {} | {} | {status} | {} |\n",
            line.corner,
            line.figure,
            line.form,
            number(line.predicted),
            number(line.measured),
            number(line.value),
            line.band,
            against_aim(line)
        );
    }
    text
}
