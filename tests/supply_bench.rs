mod bench;

use std::collections::HashMap;

/// A stand-in for dac12 that draws `base` uA from VREFH at every code, plus
/// `first` uA more at code `at_first` and `second` uA more at `at_second`.
fn stand_in(base: f64, first: (f64, usize), second: (f64, usize)) -> String {
    let at = |c: usize| format!("(v(c) > {}.5 ? 1 : 0) * (v(c) < {}.5 ? 1 : 0)", c as i64 - 1, c);
    format!(
        "\n.subckt dac12 {}\n\
         BC c 0 V = {}\n\
         BI vrefh 0 I = 1e-6 * ({base} + {} * {} + {} * {})\n\
         .ends dac12\n",
        bench::ports(),
        bench::code(),
        first.0,
        at(first.1),
        second.0,
        at(second.1)
    )
}

fn bench() -> String {
    std::fs::read_to_string("benches/supply_full.sp").unwrap()
}

fn run(deck: &str, dac: &str, name: &str) -> (bool, HashMap<String, f64>, String) {
    let run = bench::run(deck, dac, "supply_bench", name);
    (run.ok, run.values, run.log)
}

#[test]
fn largest_current_first_and_last() {
    // unequal peaks in both orders, and at the sweep's two ends
    for (name, first, second, worst, code) in [
        ("larger_first", (5.0, 0x123), (3.0, 0xabc), 15.0, 0x123),
        ("larger_last", (3.0, 0x123), (5.0, 0xabc), 15.0, 0xabc),
        ("at_code_0", (5.0, 0), (3.0, 0xabc), 15.0, 0),
        ("at_code_4095", (3.0, 0x123), (5.0, 4095), 15.0, 4095),
    ] {
        let bench::Run { ok, values, log, folder } = bench::run(&bench(), &stand_in(10.0, first, second), "supply_bench", name);
        assert!(ok, "{name}\n{log}");
        assert!((values["vrefh_ua"] - worst).abs() < 1e-6, "{name}\n{log}");
        assert_eq!(values["vrefh_code"], code as f64, "{name}\n{log}");
        let leak = if first.1 == 0 { 15.0e3 } else { 10.0e3 };
        assert!((values["leak_na"] - leak).abs() < 1e-3, "{name}\n{log}");
        let currents = std::fs::read_to_string(folder.join("current.txt")).unwrap();
        let rows: Vec<f64> = currents.lines().map(|l| l.split_whitespace().nth(1).unwrap().parse().unwrap()).collect();
        assert_eq!(rows.len(), 4096);
        assert!((rows[code] - worst * 1e-6).abs() < 1e-12, "{name}");
    }
}

#[test]
fn a_short_sweep_prints_no_figures() {
    let short = bench().replace("dc VCODE 0 4095 1", "dc VCODE 0 4094 1");
    let (ok, values, log) = run(&short, &stand_in(10.0, (5.0, 0x123), (3.0, 0xabc)), "short");
    assert!(!ok, "{log}");
    assert!(log.contains("supply: the sweep gave 4095 codes, not 4096"), "{log}");
    assert!(!values.contains_key("vrefh_ua"), "{log}");
}

#[test]
fn a_lost_code_fails_the_run() {
    // review R7's integer threshold loses thermometer step 15
    let good = bench();
    let bad = good.replace("(v(step) > 14.5 ? 1 : 0)", "(v(step) >= 15 ? 1 : 0)");
    assert_ne!(good, bad);
    let (ok, values, log) = run(&bad, &stand_in(10.0, (5.0, 0x123), (3.0, 0xabc)), "lost_code");
    assert!(!ok, "{log}");
    assert!(log.contains("supply: the fixture drove a code other than the swept one"), "{log}");
    assert!(!values.contains_key("vrefh_ua"), "{log}");
}
