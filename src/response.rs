/// Log-spaced frequencies from start to stop, both included.
pub fn frequencies(start: f64, stop: f64, per_decade: usize) -> Vec<f64> {
    let decades = (stop / start).log10();
    let count = (decades * per_decade as f64).round() as usize;
    (0..=count).map(|k| start * 10f64.powf(k as f64 / per_decade as f64)).collect()
}

/// Zt at 1 MHz, the first -3 dB crossing (interpolated in dB against log f) and the peak over
/// the low-frequency value, from a magnitude response on rising frequencies.
pub fn response_figures(frequency: &[f64], magnitude: &[f64]) -> Result<(f64, Option<f64>, f64), String> {
    if frequency.len() != magnitude.len() || frequency.len() < 2 {
        return Err(format!("a response of {} frequencies and {} magnitudes", frequency.len(), magnitude.len()));
    }
    if frequency.windows(2).any(|pair| pair[1] <= pair[0]) || magnitude.iter().any(|m| !m.is_finite() || *m <= 0.0) {
        return Err("a response whose frequencies do not rise or whose magnitudes are not positive".into());
    }
    let low = magnitude[0];
    let decibel = |m: f64| 20.0 * (m / low).log10();
    let peak = magnitude.iter().map(|&m| decibel(m)).fold(0.0, f64::max);
    let mut bandwidth = None;
    for k in 1..frequency.len() {
        let (a, b) = (decibel(magnitude[k - 1]), decibel(magnitude[k]));
        if b < -3.0103 {
            let fraction = (a + 3.0103) / (a - b);
            let (fa, fb) = (frequency[k - 1].log10(), frequency[k].log10());
            bandwidth = Some(10f64.powf(fa + fraction * (fb - fa)));
            break;
        }
    }
    Ok((low, bandwidth, peak))
}

/// The integral of a density over rising frequencies, by trapezoids.
pub fn integrate(frequency: &[f64], density: &[f64]) -> Result<f64, String> {
    if frequency.len() != density.len() || frequency.len() < 2 {
        return Err(format!("{} frequencies and {} densities", frequency.len(), density.len()));
    }
    let mut sum = 0.0;
    for k in 1..frequency.len() {
        let step = frequency[k] - frequency[k - 1];
        if step <= 0.0 || !density[k].is_finite() || density[k] < 0.0 {
            return Err(format!("at {} Hz: a step of {step} Hz or a density of {}", frequency[k], density[k]));
        }
        sum += 0.5 * (density[k] + density[k - 1]) * step;
    }
    Ok(sum)
}

/// The lowest point of a magnitude response before its peak, in dB against the first point:
/// the least value ahead of the highest local maximum. A response with no local maximum has no
/// dip and gives 0.
pub fn dip_db(frequency: &[f64], magnitude: &[f64]) -> Result<f64, String> {
    if frequency.len() != magnitude.len() || frequency.len() < 3 {
        return Err(format!("a response of {} frequencies and {} magnitudes", frequency.len(), magnitude.len()));
    }
    if frequency.windows(2).any(|pair| pair[1] <= pair[0]) || magnitude.iter().any(|m| !m.is_finite() || *m <= 0.0) {
        return Err("a response whose frequencies do not rise or whose magnitudes are not positive".into());
    }
    let decibel: Vec<f64> = magnitude.iter().map(|m| 20.0 * (m / magnitude[0]).log10()).collect();
    let peak = (1..decibel.len() - 1).filter(|&k| decibel[k] > decibel[k - 1] && decibel[k] >= decibel[k + 1]).max_by(|&a, &b| decibel[a].total_cmp(&decibel[b]).then(b.cmp(&a)));
    Ok(match peak {
        Some(peak) => decibel[..peak].iter().copied().fold(0.0, f64::min),
        None => 0.0,
    })
}
