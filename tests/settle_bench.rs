mod bench;

use std::collections::HashMap;

/// A stand-in for dac12 whose VOUT follows the code through one resistor into
/// the bench's 1 pF. Its target is the code in LSB of VREFH/4096 plus `extra`
/// LSB while D[11] is high, so the MSB step is 1 + `extra` LSB. The resistor
/// is `rise` ohm while D[11] is high and `fall` ohm while it is low.
fn stand_in(extra: f64, rise: f64, fall: f64) -> String {
    format!(
        "\n.subckt dac12 {}\n\
         BC c 0 V = {}\n\
         BT target 0 V = v(vrefh) / 4096 * (v(c) + {extra} * (v(d11) > v(vdd) / 2 ? 1 : 0))\n\
         BI target vout I = (v(target) - v(vout)) / (v(d11) > v(vdd) / 2 ? {rise} : {fall})\n\
         .ends dac12\n",
        bench::ports(),
        bench::code()
    )
}

fn bench() -> String {
    std::fs::read_to_string("benches/settle.sp").unwrap()
}

/// Run a copy of the bench on `dac` and return its exit status, figures and output.
fn run(deck: &str, dac: &str, name: &str) -> (bool, HashMap<String, f64>, String) {
    let run = bench::run(deck, dac, "settle_bench", name);
    (run.ok, run.values, run.log)
}

/// Time for a first-order step of `lsb` LSB to come within 0.5 LSB.
fn rc_settle_us(ohm: f64, lsb: f64) -> f64 {
    ohm * 1e-12 * (lsb / 0.5).ln() * 1e6
}

#[test]
fn rc_steps_settle_at_tau_ln_step_over_half_lsb() {
    // tau = 100 ns into the bench's 1 pF, steps of 100 LSB and of 1 LSB
    for (name, extra) in [("large", 99.0), ("one_lsb", 0.0)] {
        let (ok, values, log) = run(&bench(), &stand_in(extra, 100e3, 100e3), name);
        assert!(ok, "{log}");
        let step = 1.0 + extra;
        assert!((values["step_lsb"] - step).abs() < 1e-3, "{name}\n{log}");
        let expected = rc_settle_us(100e3, step);
        for figure in ["rise_us", "fall_us", "msb_us"] {
            let error = (values[figure] - expected).abs() / expected;
            assert!(error < 0.02, "{name}: {figure} = {} against {expected}\n{log}", values[figure]);
        }
    }
}

#[test]
fn the_later_step_is_kept_in_both_orders() {
    for (name, rise, fall) in [("rise_slower", 150e3, 100e3), ("fall_slower", 100e3, 150e3)] {
        let (ok, values, log) = run(&bench(), &stand_in(99.0, rise, fall), name);
        assert!(ok, "{log}");
        let (rise_us, fall_us) = (rc_settle_us(rise, 100.0), rc_settle_us(fall, 100.0));
        assert!((values["rise_us"] - rise_us).abs() / rise_us < 0.02, "{name}\n{log}");
        assert!((values["fall_us"] - fall_us).abs() / fall_us < 0.02, "{name}\n{log}");
        assert_eq!(values["msb_us"], values["rise_us"].max(values["fall_us"]), "{name}\n{log}");
    }
}

#[test]
fn a_step_still_moving_at_half_its_phase_fails() {
    // tau = 1 us: a 100 LSB step needs 5.3 us, over half of the 5 us phase
    let (ok, values, log) = run(&bench(), &stand_in(99.0, 1e6, 1e6), "slow");
    assert!(!ok, "{log}");
    assert!(log.contains("settle: the rising step had not settled within half of its phase"), "{log}");
    assert!(!values.contains_key("msb_us"), "{log}");
}

#[test]
fn a_step_inside_the_band_fails() {
    // the MSB step lost: VOUT does not move when D[11] rises
    let (ok, values, log) = run(&bench(), &stand_in(-1.0, 100e3, 100e3), "no_step");
    assert!(!ok, "{log}");
    assert!(log.contains("settle: VOUT never left the band after the rising step"), "{log}");
    assert!(!values.contains_key("msb_us"), "{log}");
}

#[test]
fn half_phase_limit_from_both_sides() {
    // 100 LSB steps settling in 2.45 us and in 2.55 us, against 2.5 us
    let just_under = 2.45e-6 / (1e-12 * 200f64.ln());
    let just_over = 2.55e-6 / (1e-12 * 200f64.ln());
    let (ok, values, log) = run(&bench(), &stand_in(99.0, just_under, just_under), "under_half");
    assert!(ok, "{log}");
    assert!((values["msb_us"] - 2.45).abs() < 0.02 * 2.45, "{log}");
    let (ok, _, log) = run(&bench(), &stand_in(99.0, just_over, just_over), "over_half");
    assert!(!ok, "{log}");
    assert!(log.contains("had not settled within half of its phase"), "{log}");
}
