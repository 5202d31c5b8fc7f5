use delrung::compare::{self, Measured, Reading, Supply};
use delrung::dac::Dac;
use delrung::design::Design;
use delrung::kit::{Corner, Level, Process};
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

/// The design point's unit_res as delrung netlists it, from an ngspice
/// operating point with 0.1 V across it under the model lines `models`.
fn unit_from_ngspice(models: &str, name: &str) -> f64 {
    let cells = netlist::all(&design(), "test").unwrap();
    let (_, unit_res) = cells.iter().find(|(n, _)| *n == netlist::UNIT).unwrap();
    let deck = format!(
        "unit_res operating point\n{models}{unit_res}\nXU a 0 0 unit_res\nVA a 0 0.1\n.control\nset numdgt=12\nop\nlet ohm = 0.1 / (-i(va))\nprint ohm\n.endc\n.end\n"
    );
    let output = delrung::spice::run(&deck, &scratch(name), "ohm = ").unwrap();
    let line = output.lines().find_map(|l| l.trim().strip_prefix("ohm = ")).unwrap();
    line.trim().parse().unwrap()
}

#[test]
fn unit_of_the_design_point_from_the_kit() {
    let kit = delrung::kit::Kit::named("sky130").unwrap();
    // tt from the kit's own library section
    let (_, tt, unit) = setting("tt");
    let lib = kit.models_dir().unwrap().join("sky130.lib.spice");
    let ngspice = unit_from_ngspice(&format!(".lib {} tt\n.temp 27\n", lib.display()), "unit_tt");
    eprintln!("tt: delrung {unit:.2} ohm, ngspice {ngspice:.2} ohm");
    assert!((unit / ngspice - 1.0).abs() < 1e-5, "tt: delrung {unit} ohm against ngspice {ngspice} ohm");
    assert_eq!(tt.temp, 27.0);
    // The library has no section of ss devices with low res and cap, and the
    // unit follows the device process as well (at -40 C and low res it is
    // 161.0 kohm with the tt devices of section ll and 159.8 kohm with ss), so
    // ss_cold takes the header that the netlists run under: the same files.
    let (_, ss_cold, unit) = setting("ss_cold");
    let header = kit.spice_header(&ss_cold).unwrap();
    let ngspice = unit_from_ngspice(&header, "unit_ss_cold");
    eprintln!("ss_cold: delrung {unit:.2} ohm, ngspice {ngspice:.2} ohm");
    assert!((unit / ngspice - 1.0).abs() < 1e-5, "ss_cold: delrung {unit} ohm against ngspice {ngspice} ohm");
    let section_ll = unit_from_ngspice(&format!(".lib {} ll\n.temp -40\n", lib.display()), "unit_ll");
    eprintln!("section ll at -40 C: ngspice {section_ll:.2} ohm");
    assert!((section_ll / ngspice - 1.0).abs() > 5e-3, "ll {section_ll}, ss_cold {ngspice}");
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
    std::fs::write(&switch, "Circuit: * run at tt, 1.8 v, 27 c\nr_high_ohm = 140.97\nr_low_ohm = 128.48\n").unwrap();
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

    // a missing switch log fails as well, and so does one from sf
    let (ok, out) = bin(&["predict", "curve", "--corner", "tt", "--switch", "no/such.log", "--against", folder.join("good.txt").to_str().unwrap()]);
    assert!(!ok && out.contains("no/such.log"), "{out}");
    let sf = folder.join("switch_sf.log");
    std::fs::write(&sf, "Circuit: * run at sf, 1.8 v, 27 c\nr_high_ohm = 140.97\nr_low_ohm = 128.48\n").unwrap();
    let (ok, out) = bin(&["predict", "curve", "--corner", "tt", "--switch", sf.to_str().unwrap(), "--against", folder.join("good.txt").to_str().unwrap()]);
    assert!(!ok && out.contains("not at tt"), "{out}");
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

/// Switch bench on the schematic leg switch at ff_cold, `signoff sim
/// signoff/dac12.toml switch --schematic` in make full-sweeps, 2026-12-25.
const FF_COLD: Switch = Switch { high: 110.864, low: 83.9739 };

/// What the 1 % bound of the VREFH current sees on the design point's
/// network at ff_cold, with the network's own currents standing for the
/// bench. A doubled unit of thermometer leg 1 moves the worst current by
/// only 0.85 %, under the bound, but the current at 0x080, where leg 1 alone
/// is high, by 3.3 % of the worst, so the comparison at every code fails it.
/// Both switch states doubled move no code by more than 0.03 % of the worst
/// and pass: the switch is held by the INL comparison instead.
#[test]
fn current_bound_sees_a_doubled_unit_and_not_the_switch() {
    let (design, corner, unit) = setting("ff_cold");
    let drive = compare::drive(&corner);
    let bench_currents = compare::nominal(&design, unit, FF_COLD).unwrap().reference_currents(drive);
    let code = (0..bench_currents.len()).fold(0, |best, c| if bench_currents[c] > bench_currents[best] { c } else { best });
    let bench = supply(bench_currents[code], code);
    let same = compare::current_agreement(&bench_currents, bench, &bench_currents).unwrap();
    assert_eq!(same.relative(), 0.0);

    let mut doubled_unit = compare::nominal(&design, unit, FF_COLD).unwrap();
    doubled_unit.thermometer[0].units[0] *= 2.0;
    let tool = doubled_unit.reference_currents(drive);
    let worst = tool.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    eprintln!("doubled unit: worst current {:.3} % off", 100.0 * (worst / bench.amp - 1.0));
    assert!((worst / bench.amp - 1.0).abs() < compare::CURRENT_TOLERANCE, "the worst alone now sees it: {worst}");
    let message = format!("{:#}", compare::current_agreement(&tool, bench, &bench_currents).unwrap_err());
    eprintln!("doubled unit: {message}");
    assert!(message.contains("at 0x080") && message.contains("of the bench's worst apart"), "{message}");

    let doubled_switch = Switch { high: 2.0 * FF_COLD.high, low: 2.0 * FF_COLD.low };
    let tool = compare::nominal(&design, unit, doubled_switch).unwrap().reference_currents(drive);
    let agreement = compare::current_agreement(&tool, bench, &bench_currents).unwrap();
    eprintln!(
        "doubled switch: worst current {:.4} % off, {:.4} % of the worst at {:#05x}",
        100.0 * agreement.relative(),
        100.0 * agreement.largest / bench.amp,
        agreement.largest_code
    );
    assert!(agreement.largest < 0.1 * compare::CURRENT_TOLERANCE * bench.amp, "{agreement:?}");
}

#[test]
fn current_at_every_code_from_both_sides() {
    let bench = currents(2.0, 1.0);
    // one code off by just under and just over 1 % of the worst, up and down
    for (off, passes) in [(0.0099, true), (0.0101, false), (-0.0099, true), (-0.0101, false)] {
        let mut tool = bench.clone();
        tool[0x456] += off * 52e-6;
        let result = compare::current_agreement(&tool, supply(52e-6, 0x123), &bench);
        assert_eq!(result.is_ok(), passes, "{off}: {result:?}");
        if let Err(error) = result {
            assert!(format!("{error:#}").contains("at 0x456"), "{error:#}");
        }
    }
}

#[test]
fn largest_current_difference_first_and_last() {
    let bench = currents(2.0, 1.0);
    for (first, second, code) in [(0.005, 0.003, 0x200), (0.003, 0.005, 0xe00)] {
        let mut tool = bench.clone();
        tool[0x200] += first * 52e-6;
        tool[0xe00] -= second * 52e-6;
        let agreement = compare::current_agreement(&tool, supply(52e-6, 0x123), &bench).unwrap();
        assert_eq!(agreement.largest_code, code, "{first} {second}");
        assert!((agreement.largest - 0.005 * 52e-6).abs() < 1e-15);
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

/// Unit k of the design point's list reads 200 kohm plus k ohm, so that
/// every unit differs.
fn unit_value(k: usize) -> f64 {
    2e5 + k as f64
}

/// Switch k of the list reads a high state of 140 + k ohm and a low state of
/// 120 + k / 2 ohm, so that every switch and state differs.
fn switch_value(k: usize) -> Switch {
    Switch { high: 140.0 + k as f64, low: 120.0 + 0.5 * k as f64 }
}

/// Op output for every element of the design point at `codes`, each with its
/// own value, as the op deck prints it.
fn op_text(dac: &Dac, codes: &[usize]) -> String {
    let mut s = String::new();
    for &code in codes {
        s.push_str(&format!("op {code}\ndv = 0.5\n"));
        for (k, u) in dac.units.iter().enumerate().filter(|(_, u)| !matches!(u.role, delrung::dac::Role::Dummy { .. })) {
            s.push_str(&format!("unit {}\ndv = {}\namp = 1e-6\n", u.name, unit_value(k) * 1e-6));
        }
        for (k, sw) in dac.switches.iter().enumerate() {
            let switch = switch_value(k);
            s.push_str(&format!("switch {}\nhigh = {}\nlow = {}\namp = 1e-6\n", sw.name, switch.high * 1e-6, -switch.low * 1e-6));
        }
    }
    s.push_str("ops: done\n");
    s
}

/// Where an element's name puts it in a 5+7 ladder, read from the name
/// alone: T<k>A and T<k>B (thermometer leg k), B<i>A and B<i>B (ladder bit
/// i), EA and EB (termination), R<i> (rung i), J (the last rung), and S
/// before a leg's name for its switch.
#[derive(Debug, PartialEq)]
enum Place {
    Unit(&'static str, usize, usize),
    Rung(usize),
    Switch(&'static str, usize),
}

fn place(name: &str) -> Place {
    let half = |c: char| match c {
        'A' => 0,
        'B' => 1,
        _ => panic!("{name}"),
    };
    if let Some(leg) = name.strip_prefix('S') {
        return match leg.split_at(1) {
            ("T", k) => Place::Switch("thermometer", k.parse::<usize>().unwrap() - 1),
            ("B", i) => Place::Switch("bit", i.parse().unwrap()),
            ("E", "") => Place::Switch("termination", 0),
            _ => panic!("{name}"),
        };
    }
    if name == "J" {
        return Place::Rung(6);
    }
    let (kind, rest) = name.split_at(1);
    let (number, last) = rest.split_at(rest.len() - 1);
    match kind {
        "T" => Place::Unit("thermometer", number.parse::<usize>().unwrap() - 1, half(last.chars().next().unwrap())),
        "B" => Place::Unit("bit", number.parse().unwrap(), half(last.chars().next().unwrap())),
        "E" if number.is_empty() => Place::Unit("termination", 0, half(last.chars().next().unwrap())),
        "R" => Place::Rung(rest.parse().unwrap()),
        _ => panic!("{name}"),
    }
}

fn leg<'a>(ladder: &'a Ladder, kind: &str, index: usize) -> &'a delrung::ladder::Leg {
    match kind {
        "thermometer" => &ladder.thermometer[index],
        "bit" => &ladder.bits[index],
        _ => &ladder.termination,
    }
}

#[test]
fn op_output_rebuilds_the_network() {
    let dac = Dac::of(&design()).unwrap();
    let codes = compare::op_codes(dac.msb, dac.lsb);
    assert_eq!(codes, [0x07f, 0x7ff, 0x800, 0xf80]);
    let text = op_text(&dac, &codes);
    let measured = compare::read_ops(&text, &dac).unwrap();
    assert_eq!(measured.units.len(), 85);
    assert_eq!(measured.high.len(), 38);
    assert_eq!(measured.low.len(), 39);
    let ladder = compare::sample_ladder(&dac, &measured).unwrap();
    // every unit and switch where its name puts it, each with its own value
    for (k, unit) in dac.units.iter().enumerate().filter(|(_, u)| !u.name.starts_with("DUM")) {
        let rebuilt = match place(&unit.name) {
            Place::Unit(kind, index, half) => leg(&ladder, kind, index).units[half],
            Place::Rung(node) => ladder.rungs[node],
            other => panic!("{other:?}"),
        };
        assert!((rebuilt - unit_value(k)).abs() < 1e-6, "{}: {rebuilt} against {}", unit.name, unit_value(k));
    }
    for (k, switch) in dac.switches.iter().enumerate() {
        let Place::Switch(kind, index) = place(&switch.name) else { panic!("{}", switch.name) };
        let rebuilt = leg(&ladder, kind, index).switch;
        // the termination is always low, so both its states are the low one
        let high = if kind == "termination" { switch_value(k).low } else { switch_value(k).high };
        assert!((rebuilt.high - high).abs() < 1e-9 && (rebuilt.low - switch_value(k).low).abs() < 1e-9, "{}: {rebuilt:?}", switch.name);
    }
    assert_eq!(measured.vout, codes.iter().map(|&c| (c, 0.5)).collect::<Vec<_>>());
}

#[test]
fn names_place_the_legs() {
    assert_eq!(place("T2A"), Place::Unit("thermometer", 1, 0));
    assert_eq!(place("T31B"), Place::Unit("thermometer", 30, 1));
    assert_eq!(place("B6A"), Place::Unit("bit", 6, 0));
    assert_eq!(place("EB"), Place::Unit("termination", 0, 1));
    assert_eq!(place("R5"), Place::Rung(5));
    assert_eq!(place("ST3"), Place::Switch("thermometer", 2));
    assert_eq!(place("SB0"), Place::Switch("bit", 0));
    assert_eq!(place("SE"), Place::Switch("termination", 0));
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
    let good = op_text(&dac, &codes);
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
    let low_only = op_text(&dac, &[0x07f]);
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
        let mut measured = compare::read_ops(&op_text(&dac, &[0x800]), &dac).unwrap();
        measured.vout = vec![(0x800, ngspice[0x800] + off * compare::SAME_DRAW_LSB * lsb)];
        assert_eq!(compare::same_draw(&measured, &ngspice).is_ok(), passes, "{off}");
    }
}

#[test]
fn same_draw_takes_the_largest_of_its_codes_first_and_last() {
    let dac = Dac::of(&design()).unwrap();
    let ngspice: Vec<f64> = (0..4096).map(|c| c as f64 * 1.8 / 4096.0).collect();
    let lsb = 1.8 / 4096.0;
    let base = compare::read_ops(&op_text(&dac, &[0x800]), &dac).unwrap();
    // 0.004 LSB above at one code and 0.001 below at the other, in both orders
    for order in [[(0x07f, 0.004), (0xf80, -0.001)], [(0x07f, -0.001), (0xf80, 0.004)]] {
        let mut measured = base.clone();
        measured.vout = order.iter().map(|&(code, off)| (code, ngspice[code] + off * lsb)).collect();
        let largest = compare::same_draw(&measured, &ngspice).unwrap();
        assert!((largest - 0.004).abs() < 1e-9, "{order:?}: {largest}");
    }
    // the larger just past the bound, first or last, fails
    let past = 1.01 * compare::SAME_DRAW_LSB;
    for order in [[(0x07f, past), (0xf80, 0.001)], [(0x07f, 0.001), (0xf80, -past)]] {
        let mut measured = base.clone();
        measured.vout = order.iter().map(|&(code, off)| (code, ngspice[code] + off * lsb)).collect();
        assert!(compare::same_draw(&measured, &ngspice).is_err(), "{order:?}");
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

    // VOUT on both sides of every MSB carry, where each thermometer leg in
    // turn changes state, so that every leg's place counts
    let carries: Vec<usize> = (1..32usize).flat_map(|k| [(k << 7) - 1, k << 7]).collect();
    let start = run.lines().position(|l| l.trim() == ".control").unwrap();
    let mut deck: String = run.lines().take(start).map(|l| format!("{l}\n")).collect();
    deck.push_str(".control\nset numdgt=12\n");
    for code in &carries {
        deck.push_str(&format!("alter vcode dc = {code}\nop\nlet dv = v(vout)\necho \"carry {code}\"\nprint dv\n"));
    }
    deck.push_str("echo \"carries: done\"\n.endc\n.end\n");
    let output = delrung::spice::run(&deck, &scratch("op_carries"), "carries: done").unwrap();
    let mut swept = Vec::new();
    let mut code = None;
    for line in output.lines() {
        if let Some(c) = line.trim().strip_prefix("carry ") {
            code = Some(c.trim().parse::<usize>().unwrap());
        } else if let Some(v) = line.trim().strip_prefix("dv = ") {
            swept.push((code.take().unwrap(), v.trim().parse::<f64>().unwrap()));
        }
    }
    assert_eq!(swept.iter().map(|s| s.0).collect::<Vec<_>>(), carries);
    let worst = |ladder: &Ladder| swept.iter().map(|&(code, vout)| (ladder.solve(code, drive).unwrap().output - vout).abs() / lsb).fold(0.0f64, f64::max);
    let placed = worst(&ladder);
    assert!(placed < 1e-3, "{placed} LSB");
    // thermometer legs 2 and 3 read in each other's places miss at the carry
    // into leg 2, or into leg 3
    let mut swapped = ladder.clone();
    swapped.thermometer.swap(1, 2);
    let missed = worst(&swapped);
    eprintln!("carries: {placed:.2e} LSB as placed, {missed:.4} LSB with legs 2 and 3 swapped");
    assert!(missed > 0.01, "{missed} LSB");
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
    let corner = |name: &str| spec.corner(name).unwrap().clone();
    let log = "Note: Compatibility modes selected: hs a\nCircuit: * run at ss, 1.62 v, 125 c, res high, cap high\nr_high_ohm = 210.581\n";
    let ran = compare::bench_conditions(log).unwrap();
    assert_eq!((ran.process, ran.vdd, ran.temp, ran.res, ran.cap), (Process::Ss, 1.62, 125.0, Level::High, Level::High));
    compare::check_conditions(log, &corner("ss_hot")).unwrap();
    let message = format!("{:#}", compare::check_conditions(log, &corner("tt")).unwrap_err());
    assert!(message.contains("not at tt"), "{message}");
    for bad in [
        "r_high_ohm = 210.581\n",
        "Circuit: * run at ss, 1.62 v\n",
        "Circuit: * run at ss, 1.6x v, 125 c\n",
        "Circuit: * run at ss, 1.62, 125 c\n",
        "Circuit: * run at xx, 1.62 v, 125 c, res high, cap high\n",
        "Circuit: * run at ss, 1.62 v, 125 c, res high\n",
        "Circuit: * run at ss, 1.62 v, 125 c, res hot, cap high\n",
        "Circuit: * run at ss, 1.62 v, 125 c, cap high, res high\n",
        "Circuit: * run at ss, 1.62 v, 125 c, res high, cap high, seed 3\n",
    ] {
        assert!(compare::check_conditions(bad, &corner("ss_hot")).is_err(), "{bad:?}");
    }
}

/// The run line of each corner, as signoff's decks echo it.
fn run_line(corner: &Corner) -> String {
    let levels = match (corner.res, corner.cap) {
        (Level::Nominal, Level::Nominal) => String::new(),
        (res, cap) => format!(", res {}, cap {}", res.parameter_suffix(), cap.parameter_suffix()),
    };
    format!("Circuit: * run at {}, {} v, {} c{levels}\n", corner.process.name(), corner.vdd, corner.temp)
}

#[test]
fn corners_that_share_supply_and_temperature_are_told_apart() {
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let corner = |name: &str| spec.corner(name).unwrap().clone();
    // each corner's own line passes, every other corner's fails
    for own in &spec.corners {
        for other in &spec.corners {
            let result = compare::check_conditions(&run_line(other), own);
            assert_eq!(result.is_ok(), own.name == other.name, "{} log against {}", other.name, own.name);
        }
    }
    // the pairs that share VDD and temperature, in both orders
    for (a, b) in [("ss_hot", "ff_hot"), ("tt", "sf"), ("tt", "fs"), ("sf", "fs")] {
        for (log, at) in [(a, b), (b, a)] {
            let message = format!("{:#}", compare::check_conditions(&run_line(&corner(log)), &corner(at)).unwrap_err());
            assert!(message.contains(&format!("not at {at}")), "{message}");
        }
    }
    // the res or cap level alone
    let hot = corner("ss_hot");
    for line in ["Circuit: * run at ss, 1.62 v, 125 c, res low, cap high\n", "Circuit: * run at ss, 1.62 v, 125 c, res high, cap low\n", "Circuit: * run at ss, 1.62 v, 125 c\n"] {
        assert!(compare::check_conditions(line, &hot).is_err(), "{line:?}");
    }
}

#[test]
fn predict_current_refuses_another_corners_or_an_unmarked_supply_log() {
    let folder = scratch("current_corner");
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let switch = folder.join("switch.log");
    std::fs::write(&switch, format!("{}r_high_ohm = 110.864\nr_low_ohm = 83.9739\n", run_line(spec.corner("ff_cold").unwrap()))).unwrap();
    let figures = "vrefh_ua = 58.2637\nvrefh_code = 2091\n";
    for (name, text, expected) in [
        ("ss_cold.log", format!("{}{figures}", run_line(spec.corner("ss_cold").unwrap())), "not at ff_cold"),
        ("unmarked.log", figures.to_string(), "no 'Circuit: * run at' line"),
    ] {
        let against = folder.join(name);
        std::fs::write(&against, text).unwrap();
        let args = ["predict", "current", "--corner", "ff_cold", "--switch", switch.to_str().unwrap(), "--against", against.to_str().unwrap(), "--currents", "no/such.txt"];
        let (ok, out) = bin(&args);
        assert!(!ok && out.contains(expected), "{name}\n{out}");
    }
}

#[test]
fn predict_switch_refuses_another_corners_logs() {
    let folder = scratch("switch_corner");
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    // the table's ss_hot state with 40 and 57 ohm of wiring above the schematic
    let figures = "r_high_ohm = 210.7\nr_low_ohm = 257.6\n";
    let schematic = "r_high_ohm = 170.7\nr_low_ohm = 200.6\n";
    for (log, passes) in [("ss_hot", true), ("ff_hot", false)] {
        let line = run_line(spec.corner(log).unwrap());
        let against = folder.join(format!("{log}_extracted.log"));
        let plain = folder.join(format!("{log}_schematic.log"));
        std::fs::write(&against, format!("{line}{figures}")).unwrap();
        std::fs::write(&plain, format!("{line}{schematic}")).unwrap();
        let (ok, out) = bin(&["predict", "switch", "--corner", "ss_hot", "--against", against.to_str().unwrap(), "--schematic", plain.to_str().unwrap()]);
        assert_eq!(ok, passes, "{log}\n{out}");
        if !passes {
            assert!(out.contains("not at ss_hot"), "{out}");
        }
    }
}

