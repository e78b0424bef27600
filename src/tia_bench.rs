use crate::bench::{printed, read_param_value};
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
