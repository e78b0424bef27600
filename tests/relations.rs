use morgm::relations::*;

fn assert_close(actual: f64, expected: f64, tolerance: f64) {
    let error = ((actual - expected) / expected).abs();
    assert!(error <= tolerance, "got {actual:e}, expected {expected:e} within {tolerance}");
}

// GAUSSIAN TAIL

#[test]
fn q_matches_tabulated_values() {
    assert_close(q(0.0), 0.5, 1e-6);
    assert_close(q(1.0), 0.158655253931457, 1e-6);
    assert_close(q(3.0), 1.349898031630095e-3, 1e-6);
    assert_close(q(6.0), 9.865876450377e-10, 1e-6);
    assert_close(q(-1.0), 0.841344746068543, 1e-6);
}

#[test]
fn q_of_7_034_is_one_in_a_trillion() {
    assert_close(q(7.034), 1e-12, 0.01);
}

#[test]
fn inverse_q_round_trips() {
    for x in [0.1, 0.5, 1.0, 2.5, 4.0, 7.034, 9.0] {
        assert_close(inverse_q(q(x)).unwrap(), x, 1e-9);
    }
    for p in [0.4, 0.1, 1e-3, 1e-9, 1e-12, 1e-15] {
        assert_close(q(inverse_q(p).unwrap()), p, 1e-9);
    }
}

#[test]
fn inverse_q_brackets_the_tail() {
    for p in [0.49, 0.25, 1e-3, 1e-12, 1e-20] {
        let x = inverse_q(p).unwrap();
        assert!(q(x - 1e-4) > p, "q just below {x} should exceed {p:e}");
        assert!(q(x + 1e-4) < p, "q just above {x} should fall under {p:e}");
    }
}

#[test]
fn inverse_q_rejects_probabilities_outside_range() {
    for p in [0.0, -1e-12, 0.5, 0.7, f64::NAN] {
        assert!(inverse_q(p).is_err(), "inverse_q({p}) should fail");
    }
}

// BIT ERROR RATE

#[test]
fn ber_of_1e_12_needs_ratio_near_7() {
    assert_close(inverse_q(1e-12).unwrap(), 7.0, 0.01);
}

#[test]
fn ber_limits_noise_to_1_8_microamps() {
    let irms = max_noise_current(25e-6, 1e-12).unwrap();
    assert_close(irms, 1.8e-6, 0.02);
    assert!(irms < 1.8e-6);
}

#[test]
fn ber_and_noise_limit_agree() {
    let irms = max_noise_current(25e-6, 1e-12).unwrap();
    assert_close(bit_error_rate(25e-6, irms).unwrap(), 1e-12, 1e-6);

    assert!(bit_error_rate(25e-6, 0.9 * irms).unwrap() < 1e-12);
    assert!(bit_error_rate(25e-6, 1.1 * irms).unwrap() > 1e-12);
}

// INPUT NOISE AND BANDWIDTH

#[test]
fn noise_of_1_8_microamps_over_20_ghz_is_10_pa() {
    assert_close(noise_density(1.8e-6, 20e9).unwrap(), 10e-12, 0.02);
}

#[test]
fn input_bound_for_75_ff_at_20_ghz_is_106_ohms() {
    assert_close(max_input_resistance(75e-15, 20e9).unwrap(), 106.0, 0.02);
}

// NOISE

#[test]
fn common_gate_noise_is_13_pa() {
    let gm2 = 2e-3 / 300e-3;
    assert_close(common_gate_noise_density(350.0, 500.0, 1.0, gm2).unwrap(), 13e-12, 0.02);
}

#[test]
fn common_gate_transistor_term_dominates() {
    let gm2 = 2e-3 / 300e-3;
    let load = common_gate_noise(350.0, 500.0, 0.0, gm2).unwrap();
    let total = common_gate_noise(350.0, 500.0, 1.0, gm2).unwrap();
    assert!(total - load > 3.0 * load);
}

#[test]
fn feedback_noise_adds_amplifier_term() {
    // 4kT/RF = 4 · 1.380649e-23 · 300 / 900 = 1.8408653e-23
    // Vn²/RF² = (3 nV)² / 900² = 1.1111111e-23
    let expected = 1.8408653e-23 + 1.1111111e-23;
    assert_close(feedback_noise(300.0, 900.0, 9e-18).unwrap(), expected, 1e-6);
}

#[test]
fn complete_tia_refers_8_7_pa() {
    assert_close(input_noise_density(1.3e-6, 800.0, 17e9).unwrap(), 8.7e-12, 0.02);
}

#[test]
fn preliminary_tia_refers_9_7_pa() {
    assert_close(input_noise_density(1.8e-6, 800.0, 19e9).unwrap(), 9.7e-12, 0.02);
}

// FEEDBACK LOOP

#[test]
fn input_resistance_includes_pair_load() {
    // (900 + 1200) / (1 + 4) = 420
    assert_close(input_resistance(900.0, 1200.0, 4.0).unwrap(), 420.0, 1e-12);
}

#[test]
fn transimpedance_loses_pair_load() {
    // (4 · 900 − 1200) / (1 + 4) = 480
    assert_close(transimpedance(900.0, 1200.0, 4.0).unwrap(), 480.0, 1e-12);
}

// BIAS

#[test]
fn first_stage_current_from_vb() {
    // (1.2 − 0.26) / 1500 = 626.67 uA
    assert_close(first_stage_current(1.2, 0.26, 1500.0).unwrap(), 0.94 / 1500.0, 1e-12);
    assert_close(first_stage_current(1.2, 0.26, 1500.0).unwrap(), 626.667e-6, 1e-5);
}

#[test]
fn pair_load_splits_tail() {
    // 0.6 / (1 mA / 2) = 1.2 k
    assert_close(pair_load(0.6, 1e-3).unwrap(), 1200.0, 1e-12);
}

// IMPOSSIBLE INPUTS

#[test]
fn impossible_inputs_are_rejected() {
    let gm2 = 2e-3 / 300e-3;
    let failures = [
        ("ber, zero irms", bit_error_rate(25e-6, 0.0)),
        ("ber, negative ipp", bit_error_rate(-25e-6, 1e-6)),
        ("noise limit, ber 0", max_noise_current(25e-6, 0.0)),
        ("noise limit, ber 0.5", max_noise_current(25e-6, 0.5)),
        ("noise limit, ber 1", max_noise_current(25e-6, 1.0)),
        ("noise limit, zero ipp", max_noise_current(0.0, 1e-12)),
        ("density, zero bandwidth", noise_density(1.8e-6, 0.0)),
        ("density, negative bandwidth", noise_density(1.8e-6, -20e9)),
        ("input bound, zero capacitance", max_input_resistance(0.0, 20e9)),
        ("input bound, negative bandwidth", max_input_resistance(75e-15, -20e9)),
        ("common gate, zero temperature", common_gate_noise(0.0, 500.0, 1.0, gm2)),
        ("common gate, zero RD", common_gate_noise(350.0, 0.0, 1.0, gm2)),
        ("common gate, negative RD", common_gate_noise_density(350.0, -500.0, 1.0, gm2)),
        ("common gate, negative gm2", common_gate_noise(350.0, 500.0, 1.0, -gm2)),
        ("feedback, negative temperature", feedback_noise(-300.0, 900.0, 9e-18)),
        ("feedback, zero RF", feedback_noise(300.0, 0.0, 9e-18)),
        ("feedback, negative Vn²", feedback_noise(300.0, 900.0, -9e-18)),
        ("referred, zero transimpedance", input_noise_density(1.3e-6, 0.0, 17e9)),
        ("referred, zero bandwidth", input_noise_density(1.3e-6, 800.0, 0.0)),
        ("referred, negative noise", input_noise_density(-1.3e-6, 800.0, 17e9)),
        ("input resistance, 1 + A zero", input_resistance(900.0, 1200.0, -1.0)),
        ("input resistance, negative RF", input_resistance(-900.0, 1200.0, 4.0)),
        ("transimpedance, 1 + A negative", transimpedance(900.0, 1200.0, -2.0)),
        ("transimpedance, zero RD2", transimpedance(900.0, 0.0, 4.0)),
        ("first stage, zero RD1", first_stage_current(1.2, 0.26, 0.0)),
        ("pair load, zero ISS", pair_load(0.6, 0.0)),
        ("pair load, negative ISS", pair_load(0.6, -1e-3)),
    ];
    for (case, result) in failures {
        assert!(result.is_err(), "{case} should fail, got {result:?}");
    }
}
