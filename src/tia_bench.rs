use crate::bench::{printed, read_param_value};
use crate::extracted;
use crate::raw;
use crate::relations;
use crate::response;
use std::path::Path;

// ASCII RAW FILES OF A RUN FOLDER

/// Frequency and one vector's magnitude from the last plot of an ASCII raw file.
pub fn magnitude(path: &Path, vector: &str) -> Result<(Vec<f64>, Vec<f64>), String> {
    let plots = raw::read(path)?;
    let plot = plots.last().ok_or_else(|| format!("{}: no plot", path.display()))?;
    let (mut frequency, mut magnitude) = (Vec::new(), Vec::new());
    for point in 0..plot.points.len() {
        frequency.push(plot.value("frequency", point).map_err(|error| format!("{}: {error}", path.display()))?.0);
        let (re, im) = plot.value(vector, point).map_err(|error| format!("{}: {error}", path.display()))?;
        magnitude.push((re * re + im * im).sqrt());
    }
    Ok((frequency, magnitude))
}

/// Zt at the first frequency in ohm, the first -3 dB crossing in Hz and the peaking in dB,
/// from the ac run in ac.raw.
pub fn transimpedance(folder: &Path) -> Result<(f64, f64, f64), String> {
    let path = folder.join("ac.raw");
    let (frequency, magnitude) = magnitude(&path, "v(out)")?;
    let (zt, bandwidth, peaking) = response::response_figures(&frequency, &magnitude).map_err(|error| format!("{}: {error}", path.display()))?;
    let top = frequency[frequency.len() - 1];
    let bandwidth = bandwidth.ok_or_else(|| format!("{}: the response stays within 3 dB up to {top} Hz", path.display()))?;
    Ok((zt, bandwidth, peaking))
}

// FIGURES

/// Zt at the first frequency, the first -3 dB crossing, the peaking and the lowest point before
/// the peak, from ac.raw.
pub fn ac_figures(folder: &Path) -> Result<Vec<(String, f64)>, String> {
    let (zt, bandwidth, peaking) = transimpedance(folder)?;
    let path = folder.join("ac.raw");
    let (frequency, magnitude) = magnitude(&path, "v(out)")?;
    let dip = response::dip_db(&frequency, &magnitude).map_err(|error| format!("{}: {error}", path.display()))?;
    Ok(vec![("zt_dbohm".into(), 20.0 * zt.log10()), ("bw_ghz".into(), bandwidth / 1e9), ("peaking_db".into(), peaking), ("dip_db".into(), dip)])
}

/// Input noise density by integrate-and-divide: the output noise in noise.raw over its whole
/// range, divided by Zt squared and pi/2 times the bandwidth, both from ac.raw.
pub fn noise_figures(folder: &Path) -> Result<Vec<(String, f64)>, String> {
    let (zt, bandwidth, _) = transimpedance(folder)?;
    let (input, total) = input_noise(folder, zt, bandwidth)?;
    Ok(vec![("in_pa_rthz".into(), input * 1e12), ("onoise_uv".into(), total.sqrt() * 1e6)])
}

/// The input noise density in A/rtHz for a Zt in ohm and a bandwidth in Hz, and the output
/// noise in V^2 integrated over the whole range of noise.raw.
pub fn input_noise(folder: &Path, zt: f64, bandwidth: f64) -> Result<(f64, f64), String> {
    let path = folder.join("noise.raw");
    let (frequency, amplitude) = magnitude(&path, "onoise_spectrum")?;
    let density: Vec<f64> = amplitude.iter().map(|value| value * value).collect();
    let total = response::integrate(&frequency, &density).map_err(|error| format!("{}: {error}", path.display()))?;
    Ok((relations::input_noise_density(total, zt, bandwidth)?, total))
}

// RAIL DROP

/// The core bench's rails: the net of tia_core and the bench's node on its port. ngspice writes
/// no vector of node 0, which is 0 V.
pub const CORE_RAILS: [(&str, &str); 2] = [("vdd", "vdd"), ("vss", "0")];

/// The node voltages of the operating point in op.raw, by lower-case vector name. A file whose
/// last plot is not one real operating point fails.
pub fn operating_point(folder: &Path) -> Result<std::collections::BTreeMap<String, f64>, String> {
    let path = folder.join("op.raw");
    let plots = raw::read(&path)?;
    let plot = plots.last().ok_or_else(|| format!("{}: no plot", path.display()))?;
    if !plot.name.eq_ignore_ascii_case("operating point") || plot.complex || plot.points.len() != 1 {
        return Err(format!("{}: the last plot is '{}' with {} points, not one real operating point", path.display(), plot.name, plot.points.len()));
    }
    Ok(plot.variables.iter().zip(&plot.points[0]).map(|(name, (value, _))| (name.to_ascii_lowercase(), *value)).collect())
}

/// The largest drop in volts at the operating point between any piece NET__* of each rail and
/// the bench's node on the rail's port, for the instance `instance` of `cell`. The netlist is the
/// run folder's cells.spice, as signoff wrote it for the run, and the voltages are op.raw's.
/// The schematic form has no pieces and its drop is 0. A netlist is extracted if it says so
/// above its .subckt or holds an R or C element or a piece (extracted::Cell::extracted), and then
/// every rail must have pieces, and the op must hold a vector v(INSTANCE.PIECE) of each piece and
/// none of a piece that the netlist lacks, so a run whose names have changed fails rather than
/// read 0. An op with pieces of a schematic netlist fails too.
pub fn rail_drops(folder: &Path, instance: &str, cell: &str, rails: &[(&str, &str)]) -> Result<Vec<f64>, String> {
    let path = folder.join("cells.spice");
    let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    let netlist = extracted::read(&text, cell, &path.display().to_string())?;
    let op = operating_point(folder)?;
    let origin = folder.join("op.raw").display().to_string();
    let extracted = netlist.extracted();
    let mut drops = Vec::new();
    for (net, node) in rails {
        let port = if *node == "0" {
            0.0
        } else {
            *op.get(&format!("v({})", node.to_ascii_lowercase())).ok_or_else(|| format!("{origin}: no vector v({node}) of the port {net}"))?
        };
        let pieces = netlist.pieces(net);
        let prefix = format!("v({}.{}__", instance, net).to_ascii_lowercase();
        let written = op.keys().filter(|name| name.starts_with(&prefix)).count();
        if !extracted {
            if written > 0 {
                return Err(format!("{origin}: {written} vectors {prefix}*) of pieces, where {} holds the schematic {cell}, so the op is of another netlist", path.display()));
            }
            drops.push(0.0);
            continue;
        }
        if pieces.is_empty() {
            return Err(format!("{}: the extracted {cell} has no piece {net}__*, so its rail drop can't be measured", path.display()));
        }
        let mut drop: f64 = 0.0;
        for piece in &pieces {
            let name = format!("v({instance}.{piece})").to_ascii_lowercase();
            let value = op.get(&name).ok_or_else(|| format!("{origin}: no vector {name} of the piece {piece} of {}", path.display()))?;
            drop = drop.max((value - port).abs());
        }
        if written != pieces.len() {
            return Err(format!("{origin}: {written} vectors {prefix}*) against {} pieces {net}__* in {}", pieces.len(), path.display()));
        }
        drops.push(drop);
    }
    Ok(drops)
}

/// rail_drop_mv, the larger of rail_drop_vdd_mv and rail_drop_vss_mv, for xdut of tia_core.
pub fn rail_figures(folder: &Path) -> Result<Vec<(String, f64)>, String> {
    let drops = rail_drops(folder, "xdut", "tia_core", &CORE_RAILS)?;
    let mut figures = vec![("rail_drop_mv".to_string(), drops.iter().fold(0.0, |most: f64, drop| most.max(*drop)) * 1000.0)];
    figures.extend(CORE_RAILS.iter().zip(&drops).map(|((net, _), drop)| (format!("rail_drop_{net}_mv"), drop * 1000.0)));
    Ok(figures)
}

/// The figures of the core bench: ac, noise and the rails' drop.
pub fn core_figures(folder: &Path) -> Result<Vec<(String, f64)>, String> {
    let mut list = ac_figures(folder)?;
    list.extend(noise_figures(folder)?);
    list.extend(rail_figures(folder)?);
    Ok(list)
}

/// The least of the `headroom_DEVICE_mv = number` lines of a log, with its device. Any other
/// line that starts with headroom_ fails, as does a log without one.
pub fn least_headroom(log: &str) -> Result<(String, f64), String> {
    let mut least: Option<(String, f64)> = None;
    for line in log.lines().map(str::trim).filter(|line| line.starts_with("headroom_")) {
        let name = line.split(['=', ' ']).next().unwrap_or("");
        let device = name.strip_prefix("headroom_").and_then(|rest| rest.strip_suffix("_mv")).filter(|device| !device.is_empty());
        let device = device.ok_or_else(|| format!("not a headroom_DEVICE_mv line: {line}"))?;
        let value = printed(line, name)?;
        if least.as_ref().is_none_or(|(_, low)| value < *low) {
            least = Some((device.to_string(), value));
        }
    }
    least.ok_or_else(|| "the log prints no headroom_DEVICE_mv line".to_string())
}

/// The output's offset from its design value and the least headroom, from run.log.
pub fn op_figures(folder: &Path, include: &Path) -> Result<Vec<(String, f64)>, String> {
    let log_path = folder.join("run.log");
    let log = std::fs::read_to_string(&log_path).map_err(|error| format!("{}: {error}", log_path.display()))?;
    let in_log = |name: &str| printed(&log, name).map_err(|error| format!("{}: {error}", log_path.display()));
    let vout = in_log("vout_v")?;
    let design = read_param_value(include, "vout_design")?;
    let (_, headroom) = least_headroom(&log).map_err(|error| format!("{}: {error}", log_path.display()))?;
    Ok(vec![("vout_offset_mv".into(), (vout - design) * 1000.0), ("headroom_mv".into(), headroom)])
}
