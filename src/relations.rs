use std::f64::consts::{PI, SQRT_2};

pub const BOLTZMANN: f64 = 1.380649e-23; // J/K

fn positive(value: f64, name: &str) -> Result<f64, String> {
    if value > 0.0 {
        Ok(value)
    } else {
        Err(format!("{name} must be positive, got {value}"))
    }
}

fn non_negative(value: f64, name: &str) -> Result<f64, String> {
    if value >= 0.0 {
        Ok(value)
    } else {
        Err(format!("{name} must not be negative, got {value}"))
    }
}

fn noise_bandwidth(bandwidth: f64) -> f64 {
    PI / 2.0 * bandwidth
}

// GAUSSIAN TAIL

/// Complementary error function, fractional error under 1.2e-7 (Numerical Recipes, erfcc).
pub fn erfc(x: f64) -> f64 {
    let z = x.abs();
    let t = 1.0 / (1.0 + 0.5 * z);
    let series = -1.26551223
        + t * (1.00002368
            + t * (0.37409196
                + t * (0.09678418
                    + t * (-0.18628806
                        + t * (0.27886807
                            + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277))))))));
    let tail = t * (-z * z + series).exp();
    if x >= 0.0 {
        tail
    } else {
        2.0 - tail
    }
}

/// Probability that a unit Gaussian exceeds x.
pub fn q(x: f64) -> f64 {
    0.5 * erfc(x / SQRT_2)
}

/// The x with q(x) = p, for p in (0, 0.5).
pub fn inverse_q(p: f64) -> Result<f64, String> {
    if !(p > 0.0 && p < 0.5) {
        return Err(format!("tail probability must lie in (0, 0.5), got {p}"));
    }

    // q underflows to zero before 40, so the bracket always holds the root
    let mut low = 0.0;
    let mut high = 40.0;
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if q(middle) > p {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

// BIT ERROR RATE

/// Bit error rate of NRZ data, The Design of a Transimpedance Amplifier, (1).
pub fn bit_error_rate(ipp: f64, irms: f64) -> Result<f64, String> {
    non_negative(ipp, "peak-to-peak current")?;
    positive(irms, "rms noise current")?;
    Ok(q(ipp / (2.0 * irms)))
}

/// Largest rms input noise current that keeps ipp at or below the given BER.
pub fn max_noise_current(ipp: f64, ber: f64) -> Result<f64, String> {
    positive(ipp, "peak-to-peak current")?;
    if !(ber > 0.0 && ber < 0.5) {
        return Err(format!("BER must lie in (0, 0.5), got {ber}"));
    }
    Ok(ipp / (2.0 * inverse_q(ber)?))
}

// INPUT NOISE AND BANDWIDTH

/// Input noise density in A/√Hz from an rms current over a one-pole bandwidth, (2) and (3).
pub fn noise_density(irms: f64, bandwidth: f64) -> Result<f64, String> {
    non_negative(irms, "rms noise current")?;
    positive(bandwidth, "bandwidth")?;
    Ok(irms / noise_bandwidth(bandwidth).sqrt())
}

/// Largest input resistance that keeps the input pole at or above the bandwidth, (4).
pub fn max_input_resistance(capacitance: f64, bandwidth: f64) -> Result<f64, String> {
    positive(capacitance, "input capacitance")?;
    positive(bandwidth, "bandwidth")?;
    Ok(1.0 / (2.0 * PI * capacitance * bandwidth))
}

// NOISE

/// Input noise of the common-gate stage in A²/Hz, (6).
pub fn common_gate_noise(temperature: f64, rd: f64, gamma: f64, gm2: f64) -> Result<f64, String> {
    positive(temperature, "temperature")?;
    positive(rd, "load resistance RD")?;
    non_negative(gamma, "gamma")?;
    non_negative(gm2, "gm2")?;
    let four_kt = 4.0 * BOLTZMANN * temperature;
    Ok(four_kt / rd + four_kt * gamma * gm2)
}

/// Input noise of the common-gate stage in A/√Hz.
pub fn common_gate_noise_density(temperature: f64, rd: f64, gamma: f64, gm2: f64) -> Result<f64, String> {
    Ok(common_gate_noise(temperature, rd, gamma, gm2)?.sqrt())
}

/// Input noise of the feedback TIA in A²/Hz from RF and the amplifier's Vn² in V²/Hz, (9).
pub fn feedback_noise(temperature: f64, rf: f64, vn_squared: f64) -> Result<f64, String> {
    positive(temperature, "temperature")?;
    positive(rf, "feedback resistance RF")?;
    non_negative(vn_squared, "amplifier noise Vn²")?;
    Ok(4.0 * BOLTZMANN * temperature / rf + vn_squared / (rf * rf))
}

/// Input noise density in A/√Hz from the integrated output noise in V², (11).
pub fn input_noise_density(output_noise: f64, transimpedance: f64, bandwidth: f64) -> Result<f64, String> {
    non_negative(output_noise, "integrated output noise")?;
    positive(transimpedance, "transimpedance")?;
    positive(bandwidth, "bandwidth")?;
    Ok((output_noise / (transimpedance * transimpedance * noise_bandwidth(bandwidth))).sqrt())
}

// FEEDBACK LOOP

fn loop_factor(gain: f64) -> Result<f64, String> {
    let factor = 1.0 + gain;
    if factor > 0.0 {
        Ok(factor)
    } else {
        Err(format!("1 + A must be positive, got A = {gain}"))
    }
}

/// Closed-loop input resistance with the pair's output resistance RD2, (10).
pub fn input_resistance(rf: f64, rd2: f64, gain: f64) -> Result<f64, String> {
    positive(rf, "feedback resistance RF")?;
    positive(rd2, "pair load RD2")?;
    Ok((rf + rd2) / loop_factor(gain)?)
}

/// Low-frequency transimpedance of the loop with output resistance RD2.
pub fn transimpedance(rf: f64, rd2: f64, gain: f64) -> Result<f64, String> {
    positive(rf, "feedback resistance RF")?;
    positive(rd2, "pair load RD2")?;
    Ok((gain * rf - rd2) / loop_factor(gain)?)
}

// BIAS

/// Drain current of M1 when the loop holds X at Vb.
pub fn first_stage_current(vdd: f64, vb: f64, rd1: f64) -> Result<f64, String> {
    positive(rd1, "load resistance RD1")?;
    Ok((vdd - vb) / rd1)
}

/// Pair load RD2 that splits ISS evenly between M2 and M3.
pub fn pair_load(vgs1: f64, iss: f64) -> Result<f64, String> {
    positive(iss, "tail current ISS")?;
    Ok(vgs1 / (iss / 2.0))
}
