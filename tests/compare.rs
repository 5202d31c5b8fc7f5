use delrung::compare::{self, Measured, Reading, Supply};
use delrung::dac::Dac;
use delrung::design::Design;
use delrung::kit::Corner;
use delrung::ladder::{Ladder, Switch};
use delrung::models::Models;
use delrung::netlist;
use delrung::spec::Spec;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Switch bench on the schematic leg switch, `signoff sim signoff/dac12.toml
/// switch --schematic`, 2026-12-24.
const TT: Switch = Switch { high: 140.97, low: 128.48 };
const SS_COLD: Switch = Switch { high: 178.54, low: 122.6 };

fn setting(corner: &str) -> (Design, Corner, f64) {
    let design = Design::load(Path::new("design/dac12.toml")).unwrap();
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let corner = spec.corner(corner).unwrap().clone();
    let models = Models::load(spec.kit).unwrap();
    let unit = compare::unit_ohm(&design, &models, &corner).unwrap();
    (design, corner, unit)
}

fn curve(design: &Design, corner: &Corner, unit: f64, switch: Switch) -> Vec<f64> {
    compare::nominal(design, unit, switch).unwrap().transfer(compare::drive(corner))
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("compare").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn unit_of_the_design_point_from_the_kit() {
    // sizing report: 194.40 kohm at tt, 159.75 at ss_cold
    let (_, _, tt) = setting("tt");
    let (_, _, ss_cold) = setting("ss_cold");
    assert!((tt - 194.40e3).abs() < 10.0, "{tt}");
    assert!((ss_cold - 159.75e3).abs() < 10.0, "{ss_cold}");
}

#[test]
fn doubled_or_swapped_switch_fails_the_nominal_comparison() {
    for (name, switch) in [("tt", TT), ("ss_cold", SS_COLD)] {
        let (design, corner, unit) = setting(name);
        let ngspice = curve(&design, &corner, unit, switch);
        let same = compare::inl_agreement(&curve(&design, &corner, unit, switch), &ngspice).unwrap();
        assert!(same.within(compare::NOMINAL_TOLERANCE_LSB, name).is_ok());

        let planted = [
            ("high doubled", Switch { high: 2.0 * switch.high, ..switch }),
            ("low doubled", Switch { low: 2.0 * switch.low, ..switch }),
            ("swapped", Switch { high: switch.low, low: switch.high }),
        ];
        for (fault, wrong) in planted {
            let agreement = compare::inl_agreement(&curve(&design, &corner, unit, wrong), &ngspice).unwrap();
            assert!(
                agreement.within(compare::NOMINAL_TOLERANCE_LSB, name).is_err(),
                "{name}, {fault}: only {:.2e} LSB apart",
                agreement.difference()
            );
            eprintln!("{name}, {fault}: {:.4} LSB at {:#05x}", agreement.difference(), agreement.code);
            // a clear miss, not a near one
            assert!(agreement.difference() > 4.0 * compare::NOMINAL_TOLERANCE_LSB, "{name}, {fault}: {:.2e}", agreement.difference());
        }
    }
}

#[test]
fn nominal_tolerance_from_both_sides() {
    let (design, corner, unit) = setting("tt");
    let ngspice = curve(&design, &corner, unit, TT);
    // INL of one code moved by just under and just over the tolerance
    let lsb = (ngspice[4095] - ngspice[0]) / 4095.0;
    for (scale, passes) in [(0.99, true), (1.01, false)] {
        let mut moved = ngspice.clone();
        moved[0x800] += scale * compare::NOMINAL_TOLERANCE_LSB * lsb;
        let agreement = compare::inl_agreement(&moved, &ngspice).unwrap();
        assert_eq!(agreement.code, 0x800);
        assert_eq!(agreement.within(compare::NOMINAL_TOLERANCE_LSB, "tt").is_ok(), passes, "{scale}");
    }
}

/// A drawn 5+7 network: every unit and switch state moved by a fixed
/// pseudo-random amount, 0.06 % and 5 % in sigma.
fn drawn(unit: f64, switch: Switch) -> Ladder {
    let mut state: u64 = 0x2545_f491_4f6c_dd1d;
    let mut normal = || {
        // Irwin-Hall: sum of 12 uniforms less 6
        let mut sum = 0.0;
        for _ in 0..12 {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            sum += (state >> 11) as f64 / (1u64 << 53) as f64;
        }
        sum - 6.0
    };
    let mut ladder = Ladder::nominal(5, 7, unit, switch, delrung::ladder::Mode::Voltage).unwrap();
    let units: Vec<f64> = ladder.units().iter().map(|u| u * (1.0 + 0.0006 * normal())).collect();
    ladder.set_units(&units).unwrap();
    for leg in ladder.legs_mut() {
        leg.switch.high *= 1.0 + 0.05 * normal();
        leg.switch.low *= 1.0 + 0.05 * normal();
    }
    ladder
}

#[test]
fn one_unit_shifted_fails_the_sample_comparison() {
    let (_, corner, unit) = setting("tt");
    let sample = drawn(unit, TT);
    let drive = compare::drive(&corner);
    let ngspice = sample.transfer(drive);
    assert!(compare::curve_agreement(&sample.transfer(drive), &ngspice).unwrap().within(compare::SAMPLE_TOLERANCE_LSB, "same").is_ok());

    // 0.1 % on one unit of thermometer leg 16: its 2R moves 0.05 %, which
    // moves VOUT by about 0.03 LSB from 0x800 up
    let mut shifted = sample.clone();
    shifted.thermometer[15].units[0] *= 1.001;
    let agreement = compare::curve_agreement(&shifted.transfer(drive), &ngspice).unwrap();
    eprintln!("one unit 0.1 % long: {:.4} LSB at {:#05x}", agreement.difference(), agreement.code);
    assert!(agreement.within(compare::SAMPLE_TOLERANCE_LSB, "shifted").is_err(), "{:.3e}", agreement.difference());
    assert!(agreement.code >= 16 << 7, "{:#x}", agreement.code);

    // every high state doubled
    let mut doubled = sample.clone();
    for leg in doubled.legs_mut() {
        leg.switch.high *= 2.0;
    }
    let agreement = compare::curve_agreement(&doubled.transfer(drive), &ngspice).unwrap();
    assert!(agreement.within(compare::SAMPLE_TOLERANCE_LSB, "doubled").is_err(), "{:.3e}", agreement.difference());
}

#[test]
fn sample_tolerance_from_both_sides() {
    let (_, corner, unit) = setting("tt");
    let ngspice = drawn(unit, TT).transfer(compare::drive(&corner));
    let lsb = (ngspice[4095] - ngspice[0]) / 4095.0;
    for (scale, passes) in [(0.99, true), (1.01, false)] {
        let mut moved = ngspice.clone();
        moved[0x123] -= scale * compare::SAMPLE_TOLERANCE_LSB * lsb;
        let agreement = compare::curve_agreement(&moved, &ngspice).unwrap();
        assert_eq!(agreement.code, 0x123);
        assert_eq!(agreement.within(compare::SAMPLE_TOLERANCE_LSB, "sample").is_ok(), passes, "{scale}");
    }
}

#[test]
fn switch_log_must_hold_both_states_once() {
    assert_eq!(compare::read_switch("r_high_ohm = 140.97\nr_low_ohm = 128.48\nr_diff_ohm = 12.49").unwrap(), TT);
    for bad in [
        "r_high_ohm = 123.343\n",
        "r_high_ohm = 123.343\nr_low_ohm = nan\n",
        "r_high_ohm = 123.343\nr_low_ohm = 12x\n",
        "r_high_ohm = 123.343\nr_low_ohm = -1\n",
        "r_high_ohm = 123.343\nr_high_ohm = 124\nr_low_ohm = 128.48\n",
        "",
    ] {
        assert!(compare::read_switch(bad).is_err(), "{bad:?}");
    }
}

fn bin(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_delrung")).args(args).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

#[test]
fn missing_or_garbled_ngspice_curve_fails() {
    let folder = scratch("curves");
    let switch = folder.join("switch.log");
    std::fs::write(&switch, "r_high_ohm = 140.97\nr_low_ohm = 128.48\n").unwrap();
    let (design, corner, unit) = setting("tt");
    let good: String = curve(&design, &corner, unit, TT).iter().enumerate().map(|(c, v)| format!("{c} {v:e}\n")).collect();
    let garbled = good.replacen("2048 ", "2048 x", 1);
    let short: String = good.lines().take(4095).map(|l| format!("{l}\n")).collect();
    let cases = [("good.txt", Some(good.as_str()), true), ("garbled.txt", Some(garbled.as_str()), false), ("short.txt", Some(short.as_str()), false), ("missing.txt", None, false)];
    for (name, text, passes) in cases {
        let path = folder.join(name);
        if let Some(text) = text {
            std::fs::write(&path, text).unwrap();
        }
        let (ok, out) = bin(&["predict", "curve", "--corner", "tt", "--switch", switch.to_str().unwrap(), "--against", path.to_str().unwrap()]);
        assert_eq!(ok, passes, "{name}\n{out}");
    }

    // a missing switch log fails as well
    let (ok, out) = bin(&["predict", "curve", "--corner", "tt", "--switch", "no/such.log", "--against", folder.join("good.txt").to_str().unwrap()]);
    assert!(!ok && out.contains("no/such.log"), "{out}");
}

fn supply(amp: f64, code: usize) -> Supply {
    Supply { amp, code }
}

/// A current curve of 4096 codes at 50 uA with a peak of `first` uA more at
/// 0x123 and `second` uA more at 0xabc.
fn currents(first: f64, second: f64) -> Vec<f64> {
    let mut c = vec![50e-6; 4096];
    c[0x123] += first * 1e-6;
    c[0xabc] += second * 1e-6;
    c
}

#[test]
fn worst_current_first_and_last() {
    for (first, second, code) in [(2.0, 1.0, 0x123), (1.0, 2.0, 0xabc)] {
        let bench = currents(first, second);
        let agreement = compare::current_agreement(&bench, supply(52e-6, code), &bench).unwrap();
        assert_eq!(agreement.tool.code, code);
        assert!((agreement.tool.amp - 52e-6).abs() < 1e-15);
    }
}

#[test]
fn current_tolerance_from_both_sides() {
    let bench = currents(2.0, 1.0);
    for (scale, passes) in [(1.0099, true), (1.0101, false), (0.9901, true), (0.9899, false)] {
        let tool: Vec<f64> = bench.iter().map(|a| a * scale).collect();
        let result = compare::current_agreement(&tool, supply(52e-6, 0x123), &bench);
        assert_eq!(result.is_ok(), passes, "{scale}");
    }
}

#[test]
fn another_worst_code_must_draw_nearly_the_worst_current() {
    // the tool's worst at 0xabc, where the bench draws 0.05 % or 0.15 % under its worst at 0x123
    for (under, passes) in [(0.0005, true), (0.0015, false)] {
        let worst = 52e-6;
        let mut bench = vec![50e-6; 4096];
        bench[0x123] = worst;
        bench[0xabc] = worst * (1.0 - under);
        let mut tool = bench.clone();
        tool[0xabc] = worst * 1.002;
        let result = compare::current_agreement(&tool, supply(worst, 0x123), &bench);
        assert_eq!(result.is_ok(), passes, "{under}: {result:?}");
    }
}

#[test]
fn supply_log_and_file_must_agree() {
    let bench = currents(2.0, 1.0);
    // the printed code is not the file's largest
    assert!(compare::current_agreement(&bench, supply(52e-6, 0xabc), &bench).is_err());
    // nor is the printed current
    assert!(compare::current_agreement(&bench, supply(53e-6, 0x123), &bench).is_err());
    // short file
    assert!(compare::current_agreement(&bench, supply(52e-6, 0x123), &bench[..4095]).is_err());

    assert_eq!(compare::read_supply("codes = 4096\nvrefh_ua = 57.248\nvrefh_code = 2091\n").unwrap(), supply(57.248e-6, 2091));
    for bad in ["vrefh_ua = 57.248\n", "vrefh_code = 2091\n", "vrefh_ua = 5x\nvrefh_code = 2091\n", "vrefh_ua = -57\nvrefh_code = 2091\n", "vrefh_ua = 57\nvrefh_code = 20.5\n", ""] {
        assert!(compare::read_supply(bad).is_err(), "{bad:?}");
    }
}

fn design() -> Design {
    Design::load(Path::new("design/dac12.toml")).unwrap()
}

/// Op output for every element of the design point at `codes`, with units
/// of `unit` ohm and switches of `switch`, as the op deck prints it.
fn op_text(dac: &Dac, codes: &[usize], unit: f64, switch: Switch) -> String {
    let mut s = String::new();
    for &code in codes {
        s.push_str(&format!("op {code}\ndv = 0.5\n"));
        for u in dac.units.iter().filter(|u| !matches!(u.role, delrung::dac::Role::Dummy { .. })) {
            s.push_str(&format!("unit {}\ndv = {}\namp = 1e-6\n", u.name, unit * 1e-6));
        }
        for sw in &dac.switches {
            s.push_str(&format!("switch {}\nhigh = {}\nlow = {}\namp = 1e-6\n", sw.name, switch.high * 1e-6, -switch.low * 1e-6));
        }
    }
    s.push_str("ops: done\n");
    s
}

#[test]
fn op_output_rebuilds_the_network() {
    let dac = Dac::of(&design()).unwrap();
    let codes = compare::op_codes(dac.msb, dac.lsb);
    assert_eq!(codes, [0x07f, 0x7ff, 0x800, 0xf80]);
    let text = op_text(&dac, &codes, 2e5, TT);
    let measured = compare::read_ops(&text, &dac).unwrap();
    assert_eq!(measured.units.len(), 85);
    assert_eq!(measured.high.len(), 38);
    assert_eq!(measured.low.len(), 39);
    let ladder = compare::sample_ladder(&dac, &measured).unwrap();
    let nominal = Ladder::nominal(5, 7, 2e5, TT, delrung::ladder::Mode::Voltage).unwrap();
    let mut expected = nominal.clone();
    expected.termination.switch.high = TT.low;
    for (a, b) in ladder.units().iter().zip(expected.units()) {
        assert!((a - b).abs() < 1e-6 * b);
    }
    for (a, b) in ladder.thermometer.iter().chain(&ladder.bits).zip(expected.thermometer.iter().chain(&expected.bits)) {
        assert!((a.switch.high - b.switch.high).abs() < 1e-9 && (a.switch.low - b.switch.low).abs() < 1e-9);
    }
    assert_eq!(measured.vout, codes.iter().map(|&c| (c, 0.5)).collect::<Vec<_>>());
}

#[test]
fn op_reading_keeps_the_largest_current() {
    let dac = Dac::of(&design()).unwrap();
    // unit T1A read at 1 uA as 200 kohm, then at 2 uA as 201 kohm, then at 0.5 uA as 199 kohm
    let mut text = String::new();
    for (code, amp, ohm) in [(0x07f, 1e-6, 2.00e5), (0x7ff, 2e-6, 2.01e5), (0x800, 0.5e-6, 1.99e5)] {
        text.push_str(&format!("op {code}\nunit T1A\ndv = {}\namp = {amp}\n", ohm * amp));
    }
    text.push_str("ops: done\n");
    let measured = compare::read_ops(&text, &dac).unwrap();
    let reading: &Reading = &measured.units["T1A"];
    assert_eq!(reading.code, 0x7ff);
    assert!((reading.ohm - 2.01e5).abs() < 1e-6);
    // the same in the other order
    let mut text = String::new();
    for (code, amp, ohm) in [(0x800, 0.5e-6, 1.99e5), (0x7ff, 2e-6, 2.01e5), (0x07f, 1e-6, 2.00e5)] {
        text.push_str(&format!("op {code}\nunit T1A\ndv = {}\namp = {amp}\n", ohm * amp));
    }
    text.push_str("ops: done\n");
    assert_eq!(compare::read_ops(&text, &dac).unwrap().units["T1A"].code, 0x7ff);
}

#[test]
fn garbled_or_short_op_output_fails() {
    let dac = Dac::of(&design()).unwrap();
    let codes = compare::op_codes(dac.msb, dac.lsb);
    let good = op_text(&dac, &codes, 2e5, TT);
    assert!(compare::read_ops(&good, &dac).is_ok());

    let unfinished = good.replace("ops: done\n", "");
    assert!(compare::read_ops(&unfinished, &dac).is_err());
    let garbled = good.replacen("amp = 1e-6", "amp = 1e-6x", 1);
    assert!(compare::read_ops(&garbled, &dac).is_err());
    let twice = good.replacen("amp = 1e-6\n", "amp = 1e-6\namp = 2e-6\n", 1);
    assert!(compare::read_ops(&twice, &dac).is_err());
    let no_amp = good.replacen("amp = 1e-6\n", "", 1);
    assert!(compare::read_ops(&no_amp, &dac).is_err());
    let stranger = good.replacen("switch ST1\n", "switch SX1\n", 1);
    assert!(compare::read_ops(&stranger, &dac).is_err());

    // only the low-state codes: no thermometer switch is ever high
    let low_only = op_text(&dac, &[0x07f], 2e5, TT);
    let measured = compare::read_ops(&low_only, &dac).unwrap();
    let error = compare::sample_ladder(&dac, &measured).unwrap_err().to_string();
    assert!(error.contains("the high state of switch") && error.contains("was not measured"), "{error}");

    // a unit left out
    let mut measured: Measured = compare::read_ops(&good, &dac).unwrap();
    measured.units.remove("R3");
    assert!(compare::sample_ladder(&dac, &measured).is_err());
}

#[test]
fn same_draw_from_both_sides() {
    let dac = Dac::of(&design()).unwrap();
    let ngspice: Vec<f64> = (0..4096).map(|c| c as f64 * 1.8 / 4096.0).collect();
    let lsb = 1.8 / 4096.0;
    for (off, passes) in [(0.99, true), (1.01, false)] {
        let mut measured = compare::read_ops(&op_text(&dac, &[0x800], 2e5, TT), &dac).unwrap();
        measured.vout = vec![(0x800, ngspice[0x800] + off * compare::SAME_DRAW_LSB * lsb)];
        assert_eq!(compare::same_draw(&measured, &ngspice).is_ok(), passes, "{off}");
    }
}

#[test]
fn op_deck_keeps_the_circuit_and_replaces_the_analysis() {
    let design = design();
    let dac = Dac::of(&design).unwrap();
    let run = "* run at tt\n.option seed=3\nVCODE code 0 0\nXDAC d11 d10 vrefh vrefl vout vdd 0 dac12\n.control\ndc VCODE 0 4095 1\n.endc\n.end\n";
    let deck = compare::op_deck(run, &design, &dac, &[0x800]).unwrap();
    assert!(deck.starts_with("* run at tt\n.option seed=3\nVCODE code 0 0\nXDAC "));
    assert!(!deck.contains("dc VCODE"));
    assert!(deck.contains("alter vcode dc = 2048\nop\n"));
    assert!(deck.contains("let amp = @r.xdac.xut1a.xr1.x0.rbody[i]"));
    assert!(deck.contains("let dv = v(vout) - v(xdac.t1_m)"));
    assert!(deck.contains("let amp = -@r.xdac.xut16b.xr1.x0.rbody[i]"));
    assert!(compare::op_deck(&run.replace(".control", "* no control"), &design, &dac, &[0x800]).is_err());
    assert!(compare::op_deck(&run.replace("XDAC", "XOTHER"), &design, &dac, &[0x800]).is_err());
}

/// The op deck of the design point with its mismatch drawn, run in ngspice:
/// the network rebuilt from its readings gives ngspice's VOUT at its codes.
#[test]
fn op_run_of_the_design_point_gives_its_own_outputs() {
    let design = design();
    let dac = Dac::of(&design).unwrap();
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let corner = spec.corner("tt").unwrap().clone();
    let header = design.kit().unwrap().spice_header(&corner).unwrap().replace(".param mc_mm_switch=0", ".param mc_mm_switch=1");
    assert!(header.contains(".param mc_mm_switch=1"));
    let cells: String = netlist::all(&design, "test").unwrap().into_iter().map(|(_, text)| text).collect();
    let bench = std::fs::read_to_string("benches/linearity_full.sp").unwrap();
    let (title, rest) = bench.split_once('\n').unwrap();
    let run = format!("{title}\n{header}.option seed=5\n{cells}{rest}");

    let codes = compare::op_codes(dac.msb, dac.lsb);
    let deck = compare::op_deck(&run, &design, &dac, &codes).unwrap();
    let output = delrung::spice::run(&deck, &scratch("op_run"), "ops: done").unwrap();
    let measured = compare::read_ops(&output, &dac).unwrap();
    let ladder = compare::sample_ladder(&dac, &measured).unwrap();
    let drive = compare::drive(&corner);
    let lsb = corner.vdd / 4096.0;
    for &(code, vout) in &measured.vout {
        let tool = ladder.solve(code, drive).unwrap().output;
        assert!((tool - vout).abs() < 1e-3 * lsb, "{code:#x}: {tool} against {vout}");
    }
    // the draw moved the units apart
    let units = ladder.units();
    let spread = units.iter().fold(0.0f64, |m, u| m.max((u / units[0] - 1.0).abs()));
    assert!(spread > 2e-4, "{spread}");

    // one reading 0.1 % off shows at the MSB step
    let mut shifted = ladder.clone();
    shifted.thermometer[15].units[0] *= 1.001;
    let (_, vout) = measured.vout.iter().find(|(c, _)| *c == 0x800).unwrap();
    assert!((shifted.solve(0x800, drive).unwrap().output - vout).abs() > 0.02 * lsb);
}

#[test]
fn largest_difference_first_and_last() {
    let ngspice: Vec<f64> = (0..4096).map(|c| c as f64 * 1.8 / 4096.0).collect();
    let lsb = 1.8 / 4096.0;
    for (first, second, code) in [(0.003, 0.002, 0x100), (0.002, 0.003, 0xe00)] {
        let mut moved = ngspice.clone();
        moved[0x100] += first * lsb;
        moved[0xe00] -= second * lsb;
        let inl = compare::inl_agreement(&moved, &ngspice).unwrap();
        assert_eq!(inl.code, code, "{first} {second}");
        let out = compare::curve_agreement(&moved, &ngspice).unwrap();
        assert_eq!(out.code, code, "{first} {second}");
        assert!((out.difference() - 0.003).abs() < 1e-9);
    }
}

// switch table against the bench on signoff's extraction

#[test]
fn wiring_parts_agree_within_their_tolerance() {
    let schematic = Switch { high: 120.0, low: 130.0 };
    let bench = Switch { high: 150.0, low: 190.0 };
    // 30 and 60 ohm of wiring; a table 9 % off passes, 11 % off fails, each state and sense
    let wiring = compare::wiring_agreement(Switch { high: 152.7, low: 185.0 }, bench, schematic).unwrap();
    assert_eq!(wiring.bench, [30.0, 60.0]);
    assert!((wiring.worst() - 0.09).abs() < 1e-9, "{wiring:?}");
    for table in [
        Switch { high: 153.3, low: 190.0 },
        Switch { high: 146.7, low: 190.0 },
        Switch { high: 150.0, low: 196.6 },
        Switch { high: 150.0, low: 183.4 },
    ] {
        assert!(compare::wiring_agreement(table, bench, schematic).is_err(), "{table:?}");
    }
}

#[test]
fn doubled_or_swapped_wiring_fails() {
    let schematic = Switch { high: 120.0, low: 130.0 };
    let bench = Switch { high: 150.0, low: 190.0 };
    let doubled = Switch { high: 180.0, low: 250.0 };
    let message = format!("{:#}", compare::wiring_agreement(doubled, bench, schematic).unwrap_err());
    assert!(message.contains("high"), "{message}");
    let swapped = Switch { high: 190.0, low: 150.0 };
    assert!(compare::wiring_agreement(swapped, bench, schematic).is_err());
    // a bench at or below the schematic has no wiring part to compare
    let message = format!("{:#}", compare::wiring_agreement(bench, schematic, schematic).unwrap_err());
    assert!(message.contains("not above the schematic"), "{message}");
}

#[test]
fn worst_wiring_part_is_taken_from_either_state() {
    let schematic = Switch { high: 120.0, low: 130.0 };
    let bench = Switch { high: 150.0, low: 190.0 };
    // high 2 % off, low 5 % off, then the other way round
    let low_worse = compare::wiring_agreement(Switch { high: 150.6, low: 193.0 }, bench, schematic).unwrap();
    assert!((low_worse.worst() - 0.05).abs() < 1e-9, "{low_worse:?}");
    let high_worse = compare::wiring_agreement(Switch { high: 151.5, low: 191.2 }, bench, schematic).unwrap();
    assert!((high_worse.worst() - 0.05).abs() < 1e-9, "{high_worse:?}");
}

#[test]
fn switch_logs_must_come_from_their_corner() {
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let (tt, ss_hot) = (spec.corner("tt").unwrap(), spec.corner("ss_hot").unwrap());
    let log = "Note: Compatibility modes selected: hs a\nCircuit: * run at ss, 1.62 v, 125 c, res high, cap high\nr_high_ohm = 210.581\n";
    assert_eq!(compare::bench_conditions(log).unwrap(), (1.62, 125.0));
    compare::check_conditions(log, ss_hot).unwrap();
    let message = format!("{:#}", compare::check_conditions(log, tt).unwrap_err());
    assert!(message.contains("not at tt"), "{message}");
    for bad in [
        "r_high_ohm = 210.581\n",
        "Circuit: * run at ss, 1.62 v\n",
        "Circuit: * run at ss, 1.6x v, 125 c\n",
        "Circuit: * run at ss, 1.62, 125 c\n",
    ] {
        assert!(compare::check_conditions(bad, ss_hot).is_err(), "{bad:?}");
    }
}
