mod bench;

use delrung::ladder::{Drive, Ladder, Mode, Switch};
use delrung::rails::{At, Place, Wires};
use delrung::shortform::{self, Codes, Probes, Table};
use std::collections::HashSet;
use std::fmt::Write;
use std::path::{Path, PathBuf};

const UNIT: f64 = 200e3;
const RON_HIGH: f64 = 350.0;
const RON_LOW: f64 = 220.0;

/// Deviation of unit j, fixed: up to 0.3 %.
fn deviation(j: usize) -> f64 {
    1.0 + 0.003 * ((j as f64) * 0.7).sin()
}

/// A stand-in for dac12 of plain resistors and ngspice switches, with the
/// schematic's net names. Every switch has `roff` across its open side, and
/// `planted` amperes flow from VSS into thermometer leg 5's switch node.
fn network(roff: f64, planted: f64) -> String {
    network_wired(roff, planted, &Wires::NONE)
}

/// The node at `at` on a wire of the stand-in, or its port.
fn tap_node(wires: &Wires, net: &str, port: &str, at: At) -> String {
    let Some((_, wire)) = wires.each().into_iter().find(|(n, _)| *n == net) else { return port.into() };
    match wire.places().0[wire.tap(at).unwrap()] {
        Place::Port => port.into(),
        Place::Inner(i) => format!("w{}_{i}", net.to_lowercase()),
    }
}

/// The stand-in with the shared wires of `wires` as resistors.
fn network_wired(roff: f64, planted: f64, wires: &Wires) -> String {
    let mut s = String::new();
    writeln!(s, ".param MC_MM_SWITCH=0").unwrap();
    writeln!(s, ".subckt dac12 {}", bench::ports()).unwrap();
    writeln!(s, ".model swh sw vt=0.9 vh=0 ron={RON_HIGH} roff={roff}").unwrap();
    writeln!(s, ".model swl sw vt=0.9 vh=0 ron={RON_LOW} roff={roff}").unwrap();
    writeln!(s, "BC c 0 V = {}", bench::code()).unwrap();
    let mut j = 0;
    let mut unit = |s: &mut String, a: &str, b: &str| {
        writeln!(s, "RU{j} {a} {b} {}", UNIT * deviation(j)).unwrap();
        j += 1;
    };
    let mut leg = |s: &mut String, name: &str, top: &str, control: &str, at: At| {
        unit(s, top, &format!("{name}_m"));
        unit(s, &format!("{name}_m"), &format!("{name}_s"));
        let (high, low) = (tap_node(wires, "VREFH", "vrefh", at), tap_node(wires, "VREFL", "vrefl", at));
        writeln!(s, "BN{name} {name}_c 0 V = 1.8 - v({control})").unwrap();
        writeln!(s, "SH{name} {name}_s {high} {control} 0 swh").unwrap();
        writeln!(s, "SL{name} {name}_s {low} {name}_c 0 swl").unwrap();
    };
    for k in 1..32 {
        writeln!(s, "BT{k} th{k} 0 V = v(c) > {} ? 1.8 : 0", k * 128 - 1).unwrap();
        let top = tap_node(wires, "VOUT", "vout", At::Thermometer(k));
        leg(&mut s, &format!("t{k}"), &top, &format!("th{k}"), At::Thermometer(k));
    }
    for i in 0..7 {
        writeln!(s, "BB{i} bit{i} 0 V = v(d{i}) > v(vdd) / 2 ? 1.8 : 0").unwrap();
        leg(&mut s, &format!("b{i}"), &format!("n{i}"), &format!("bit{i}"), At::Bit(i));
    }
    writeln!(s, "VLOW low 0 0").unwrap();
    leg(&mut s, "e", "n0", "low", At::Termination);
    for i in 0..6 {
        unit(&mut s, &format!("n{i}"), &format!("n{}", i + 1));
    }
    unit(&mut s, "n6", &tap_node(wires, "VOUT", "vout", At::Join));
    if planted != 0.0 {
        writeln!(s, "ILEAK vss t5_s {planted}").unwrap();
    }
    for (net, wire) in wires.each() {
        let port = net.to_lowercase();
        for (i, ((a, b), ohm)) in wire.taps.iter().zip(&wire.taps[1..]).zip(&wire.segments).enumerate() {
            let (a, b) = (tap_node(wires, net, &port, *a), tap_node(wires, net, &port, *b));
            if a != b {
                writeln!(s, "RW{net}{i} {a} {b} {}", ohm * wire.scale).unwrap();
            }
        }
    }
    writeln!(s, ".ends dac12").unwrap();
    // the supply deck's bias block: a resistor that draws BIAS_UA from its supply
    writeln!(s, ".subckt ibias IBN3 IBN2 IBN1 IBN0 IBP3 IBP2 IBP1 IBP0 VDD VSS\nRB VDD VSS {}\n.ends ibias", 1.8 / (BIAS_UA * 1e-6)).unwrap();
    s
}

const BIAS_UA: f64 = 10.0;

/// The same network in delrung's model, the open side's leakage left out.
fn model() -> Ladder {
    let mut ladder = Ladder::nominal(5, 7, UNIT, Switch { high: RON_HIGH, low: RON_LOW }, Mode::Voltage).unwrap();
    let mut j = 0;
    let mut next = || {
        let v = UNIT * deviation(j);
        j += 1;
        v
    };
    for leg in ladder.thermometer.iter_mut().chain(ladder.bits.iter_mut()) {
        leg.units = [next(), next()];
    }
    ladder.termination.units = [next(), next()];
    ladder.termination.switch = Switch::equal(RON_LOW);
    for r in ladder.rungs.iter_mut() {
        *r = next();
    }
    ladder
}

fn codes() -> Codes {
    Codes::new(5, 7).unwrap()
}

/// A project root of mixed case, as a clone may have, holding this build's
/// delrung (or none) and the design; ngspice lowercases some control lines.
fn root(name: &str, with_delrung: bool) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("target/release")).unwrap();
    std::os::unix::fs::symlink(Path::new(env!("CARGO_MANIFEST_DIR")).join("design"), root.join("design")).unwrap();
    if with_delrung {
        std::os::unix::fs::symlink(env!("CARGO_BIN_EXE_delrung"), root.join("target/release/delrung")).unwrap();
    }
    root
}

fn deck_in(name: &str, root: &Path) -> String {
    std::fs::read_to_string(format!("benches/{name}.sp")).unwrap().replace("$ROOT", &root.display().to_string())
}

fn deck(name: &str) -> String {
    static ROOT: std::sync::OnceLock<PathBuf> = std::sync::OnceLock::new();
    deck_in(name, ROOT.get_or_init(|| root("Mixed_Case_Root", true)))
}

fn sweep(bench_name: &str, name: &str, network: &str, sample: bool) -> PathBuf {
    let dac = if sample { network.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") } else { network.to_string() };
    let run = bench::run(&deck(bench_name), &dac, "shortform", name);
    assert!(run.ok, "{}", run.log);
    run.folder
}

#[test]
fn code_sets_hold_what_the_architecture_names() {
    let c = codes();
    assert_eq!(c.sample.len(), 64);
    assert_eq!(c.sample.len() + c.corner.len(), 256);
    assert_eq!(c.sample[0], 0);
    assert_eq!(*c.sample.last().unwrap(), 4095);
    for u in 1..32 {
        assert!(c.sample.contains(&(u * 128 - 1)) && c.sample.contains(&(u * 128)), "carry {u}");
    }
    for bit in 1..7 {
        for u in [0, 8, 16, 24, 31] {
            let from = u * 128 + (1 << bit) - 1;
            assert!(c.corner.contains(&from) && c.corner.contains(&(from + 1)), "bit {bit} at {u}");
        }
    }
    let all = c.all();
    let distinct: HashSet<usize> = all.iter().copied().collect();
    assert_eq!(distinct.len(), all.len(), "a code stands twice");
    // one fit code for each upper code, three where legs 1 and 31 are alone
    for u in 0..32 {
        let count = c.fit.iter().filter(|&&f| f >> 7 == u).count();
        assert_eq!(count, if u == 0 || u == 31 { 3 } else { 1 }, "upper {u}");
    }
    assert_eq!(Codes::new(5, 7).unwrap(), c, "the sets are fixed");
    assert!(Codes::new(5, 1).is_err() && Codes::new(8, 7).is_err());
}

#[test]
fn committed_decks_are_the_generator_output() {
    let c = codes();
    for (name, text) in
        [("linearity", shortform::linearity_deck(&c, "design/dac12.toml")), ("supply", shortform::supply_deck(&c, "design/dac12.toml"))]
    {
        let committed = std::fs::read_to_string(format!("benches/{name}.sp")).unwrap();
        assert!(committed == text, "benches/{name}.sp differs from `delrung shortform decks`");
    }
}

#[test]
fn leakage_fit_rebuilds_a_network_with_planted_leakage() {
    // 20 Mohm across every open side and 300 nA into leg 5's switch node
    let folder = sweep("linearity", "planted", &network(20e6, 300e-9), false);
    let c = codes();
    let report = shortform::linearity_run(&folder, &c, Some(false), &Wires::NONE).unwrap();
    println!("{}", report.text());
    assert!(report.check.worst.value.abs() < 1e-3, "{:?}", report.check.worst);
    assert_eq!(report.code_error, 0.0);
    assert!(report.verdict().is_ok());

    // without the leakage term the same sweep fails the check
    let probes = Probes::new(5, 7);
    let table = Table::parse(&std::fs::read_to_string(folder.join(shortform::SWEEP_FILE)).unwrap()).unwrap();
    let points = shortform::points(&table, &probes, shortform::index_code(&c)).unwrap();
    let plain = shortform::fit(5, 7, &points[..c.fit.len()], false).unwrap();
    let check = shortform::check(&plain.ladder.transfer(plain.drive), &points[c.fit.len()..]).unwrap();
    println!("without the leakage term: {:+.4} LSB at {:#05x}", check.worst.value, check.worst.code);
    assert!(check.worst.value.abs() > shortform::CHECK_LSB, "{:?}", check.worst);
}

#[test]
fn fit_finds_the_units_and_switches_of_a_network_without_leakage() {
    let folder = sweep("linearity", "plain", &network(1e15, 0.0), false);
    let c = codes();
    let (fitted, _) = shortform::fit_file(&folder.join(shortform::SWEEP_FILE), &c, &Wires::NONE).unwrap();
    let truth = model();
    // the scale comes from the drawn VREFH current: absolute ohms
    for (k, (ours, true_leg)) in fitted.ladder.thermometer.iter().zip(&truth.thermometer).enumerate() {
        let (a, b) = (ours.units[0] + ours.units[1], true_leg.units[0] + true_leg.units[1]);
        assert!((a / b - 1.0).abs() < 1e-5, "leg {}: {a} against {b}", k + 1);
        assert!((ours.switch.high - RON_HIGH).abs() < 0.5 && (ours.switch.low - RON_LOW).abs() < 0.5, "leg {}: {:?}", k + 1, ours.switch);
        assert!(ours.leak.high.abs() < 1e-10 && ours.leak.low.abs() < 1e-10, "leg {}: {:?}", k + 1, ours.leak);
    }
    for (i, (ours, r)) in fitted.ladder.rungs.iter().zip(&truth.rungs).enumerate() {
        assert!((ours / r - 1.0).abs() < 1e-5, "rung {i}: {ours} against {r}");
    }
    // and the rebuilt curve is the model's
    let drive = Drive { high: 1.8, low: 0.0 };
    let (ours, theirs) = (fitted.ladder.transfer(drive), truth.transfer(drive));
    let worst = ours.iter().zip(&theirs).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
    assert!(worst < 1e-3 * 1.8 / 4096.0, "{worst}");
}

/// The committed stand-in case: 2 ohm rails and bus, pins at one end.
fn case_wires(name: &str) -> Wires {
    Wires::read(Path::new(&format!("tests/cases/wires/{name}.txt")), 5, 7).unwrap()
}

#[test]
fn wired_solve_is_ngspices_and_the_fit_recovers_the_wired_network() {
    let wires = case_wires("rails2_bus2_end");
    let folder = sweep("linearity", "wired", &network_wired(1e15, 0.0, &wires), false);
    let c = codes();
    let truth = model().with_wires(wires.clone()).unwrap();
    let drive = Drive { high: 1.8, low: 0.0 };
    let lsb = 1.8 / 4095.0;

    // the solve with the wires against ngspice at every swept code
    let probes = Probes::new(5, 7);
    let table = Table::parse(&std::fs::read_to_string(folder.join(shortform::SWEEP_FILE)).unwrap()).unwrap();
    let points = shortform::points(&table, &probes, shortform::index_code(&c)).unwrap();
    let (mut vout, mut current, mut plain_vout) = (0.0f64, 0.0f64, 0.0f64);
    let bare = model();
    for p in &points {
        let op = truth.solve(p.code, drive).unwrap();
        vout = vout.max((op.output - p.vout).abs() / lsb);
        current = current.max((op.reference_current - p.drawn).abs() / p.drawn.abs().max(1e-6));
        plain_vout = plain_vout.max((bare.solve(p.code, drive).unwrap().output - p.vout).abs() / lsb);
    }
    println!("wired solve against ngspice: {vout:.2e} LSB, {current:.2e} of the VREFH current; without the wires {plain_vout:.4} LSB");
    assert!(vout < 1e-4 && current < 1e-6, "{vout} LSB, {current}");
    assert!(plain_vout > 0.01, "the wires move VOUT by only {plain_vout} LSB");

    // the fit with the wires: every unit, state and scale
    let (fitted, _) = shortform::fit_file(&folder.join(shortform::SWEEP_FILE), &c, &wires).unwrap();
    for (k, (ours, true_leg)) in fitted.ladder.thermometer.iter().zip(&truth.thermometer).enumerate() {
        let (a, b) = (ours.units[0] + ours.units[1], true_leg.units[0] + true_leg.units[1]);
        assert!((a / b - 1.0).abs() < 1e-5, "leg {}: {a} against {b}", k + 1);
        assert!((ours.switch.high - RON_HIGH).abs() < 0.5 && (ours.switch.low - RON_LOW).abs() < 0.5, "leg {}: {:?}", k + 1, ours.switch);
    }
    for (i, (ours, true_leg)) in fitted.ladder.bits.iter().zip(&truth.bits).enumerate() {
        let (a, b) = (ours.units[0] + ours.units[1], true_leg.units[0] + true_leg.units[1]);
        assert!((a / b - 1.0).abs() < 1e-5, "bit {i}: {a} against {b}");
        assert!((ours.switch.high - RON_HIGH).abs() < 0.5 && (ours.switch.low - RON_LOW).abs() < 0.5, "bit {i}: {:?}", ours.switch);
    }
    assert!((fitted.ladder.termination.switch.low - RON_LOW).abs() < 0.5, "{:?}", fitted.ladder.termination.switch);
    for (i, (ours, r)) in fitted.ladder.rungs.iter().zip(&truth.rungs).enumerate() {
        assert!((ours / r - 1.0).abs() < 1e-5, "rung {i}: {ours} against {r}");
    }
    for (net, scale) in shortform::wire_scales(&fitted) {
        println!("{net}: scale {scale:.6}");
        assert!((scale - 1.0).abs() < 1e-3, "{net}: scale {scale}");
    }
    let (ours, theirs) = (fitted.ladder.transfer(drive), truth.transfer(drive));
    let worst = ours.iter().zip(&theirs).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
    assert!(worst < 1e-3 * lsb, "{worst}");
    let report = shortform::linearity_run(&folder, &c, Some(false), &wires).unwrap();
    assert!(report.check.worst.value.abs() < 1e-3, "{:?}", report.check.worst);
    assert!(report.check_current.value.abs() < 1e-6, "{:?}", report.check_current);

    // a report whose rails are a quarter of the drawn ones fits them to 4
    let (quarter, _) = shortform::fit_file(&folder.join(shortform::SWEEP_FILE), &c, &case_wires("rails0.5_bus2_end")).unwrap();
    for (net, scale) in shortform::wire_scales(&quarter) {
        let want = if net == "VOUT" { 1.0 } else { 4.0 };
        assert!((scale / want - 1.0).abs() < 1e-3, "{net}: scale {scale}");
    }
    // and the same sweep fitted without the wires misses
    let plain = shortform::linearity_run(&folder, &c, Some(false), &Wires::NONE).unwrap();
    println!("without the wires: {:+.4} LSB at {:#05x}", plain.check.worst.value, plain.check.worst.code);
    assert!(plain.verdict().is_err(), "{:?}", plain.check.worst);
}

#[test]
fn wire_scale_just_past_its_span_fails() {
    for (scale, passes) in [(0.099, false), (0.101, true), (1.0, true), (9.9, true), (10.1, false), (-1.0, false), (f64::NAN, false)] {
        let result = shortform::check_scale("VREFH", scale);
        assert_eq!(result.is_ok(), passes, "{scale}: {result:?}");
    }
    let message = format!("{}", shortform::check_scale("VOUT", 10.1).unwrap_err());
    assert!(message.contains("the VOUT wire fits to 1.0100e1 times its report, outside 1/10 to 10"), "{message}");
}

#[test]
fn wire_report_that_the_netlist_does_not_hold_fails() {
    let c = codes();
    // wires in the report where the network has none
    let plain = sweep("linearity", "plain_reported", &network(1e15, 0.0), false);
    let message = format!("{:#}", shortform::fit_file(&plain.join(shortform::SWEEP_FILE), &c, &case_wires("rails2_bus2_end")).unwrap_err());
    assert!(message.contains("does not describe the swept netlist"), "{message}");
    // a report at a twentieth of the drawn rails fits them to 20
    let wired = sweep("linearity", "wired_twentieth", &network_wired(1e15, 0.0, &case_wires("rails2_bus2_end")), false);
    let mut small = case_wires("rails2_bus2_end");
    for (net, w) in small.each_mut() {
        if net != "VOUT" {
            w.segments.iter_mut().for_each(|r| *r /= 20.0);
        }
    }
    let message = format!("{:#}", shortform::fit_file(&wired.join(shortform::SWEEP_FILE), &c, &small).unwrap_err());
    assert!(message.contains("wire fits to 2.0000e1 times its report, outside 1/10 to 10"), "{message}");
}

#[test]
fn sample_run_sweeps_the_sample_set() {
    let folder = sweep("linearity", "sample", &network(20e6, 300e-9), true);
    let c = codes();
    let report = shortform::linearity_run(&folder, &c, Some(true), &Wires::NONE).unwrap();
    assert!(report.sample_set && report.check.codes == 64, "{}", report.text());
    // a sample's run where signoff ran a corner fails, and the other way round
    assert!(shortform::linearity_run(&folder, &c, Some(false), &Wires::NONE).is_err());
    let corner = sweep("linearity", "corner", &network(20e6, 300e-9), false);
    assert!(shortform::linearity_run(&corner, &c, Some(true), &Wires::NONE).is_err());
}

#[test]
fn expected_set_follows_signoffs_seed() {
    assert_eq!(shortform::expected_set(None), None);
    assert_eq!(shortform::expected_set(Some("")), Some(false));
    assert_eq!(shortform::expected_set(Some("7")), Some(true));
}

fn copy_run(from: &Path, name: &str) -> PathBuf {
    let to = Path::new(env!("CARGO_TARGET_TMPDIR")).join("shortform_copies").join(name);
    let _ = std::fs::remove_dir_all(&to);
    std::fs::create_dir_all(&to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        if entry.path().is_file() {
            std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
        }
    }
    to
}

#[test]
fn missing_or_garbled_sweeps_fail() {
    let good = sweep("linearity", "garble_source", &network(20e6, 300e-9), false);
    let c = codes();
    assert!(shortform::linearity_run(&good, &c, None, &Wires::NONE).is_ok());
    let text = std::fs::read_to_string(good.join(shortform::SWEEP_FILE)).unwrap();
    let lines: Vec<&str> = text.lines().collect();

    let cases: Vec<(&str, String)> = vec![
        ("empty", String::new()),
        ("no header", lines[1..].join("\n")),
        ("one row short", lines[..lines.len() - 1].join("\n")),
        ("garbled number", text.replacen("e-01", "e-0x", 1)),
        ("lost field", {
            let mut l: Vec<String> = lines.iter().map(|s| s.to_string()).collect();
            l[5] = l[5].trim_end().rsplit_once(' ').unwrap().0.to_string();
            l.join("\n")
        }),
        ("lost probe", text.replacen("v(xdac.t7_s)", "v(xdac.t7_x)", 1)),
        ("probe named twice", text.replacen("v(xdac.t7_s)", "v(xdac.t6_s)", 1)),
        ("fit code lost", {
            let mut l: Vec<&str> = lines.clone();
            l.remove(3);
            l.join("\n")
        }),
    ];
    for (name, garbled) in cases {
        let folder = copy_run(&good, &name.replace(' ', "_"));
        std::fs::write(folder.join(shortform::SWEEP_FILE), garbled).unwrap();
        let result = shortform::linearity_run(&folder, &c, None, &Wires::NONE);
        assert!(result.is_err(), "{name}: {:?}", result.map(|r| r.text()));
        println!("{name}: {:#}", result.unwrap_err());
    }
    let folder = copy_run(&good, "missing");
    std::fs::remove_file(folder.join(shortform::SWEEP_FILE)).unwrap();
    assert!(shortform::linearity_run(&folder, &c, None, &Wires::NONE).is_err());
}

#[test]
fn check_just_past_its_limit_fails() {
    let folder = sweep("linearity", "limit", &network(1e15, 0.0), false);
    let c = codes();
    let report = shortform::linearity_run(&folder, &c, None, &Wires::NONE).unwrap();
    let lsb = report.figures.lsb;
    // move one check point's VOUT by just under and just over the limit
    let (fitted, mut points) = shortform::fit_file(&folder.join(shortform::SWEEP_FILE), &c, &Wires::NONE).unwrap();
    let curve = fitted.ladder.transfer(fitted.drive);
    let at = c.fit.len() + 10;
    let base = points[at].vout;
    for (shift, passes) in [(0.0199, true), (0.0201, false), (-0.0201, false)] {
        points[at].vout = curve[points[at].code] + shift * lsb;
        let check = shortform::check(&curve, &points[c.fit.len()..]).unwrap();
        assert_eq!(check.worst.value.abs() <= shortform::CHECK_LSB, passes, "{shift}: {:?}", check.worst);
        assert_eq!(check.worst.code, points[at].code);
    }
    points[at].vout = base;
}

#[test]
fn current_check_finds_a_drawn_current_moved_at_one_check_code() {
    let folder = sweep("linearity", "current_moved", &network(1e15, 0.0), false);
    let c = codes();
    let report = shortform::linearity_run(&folder, &c, None, &Wires::NONE).unwrap();
    assert!(report.check_current.value.abs() < 1e-6, "{:?}", report.check_current);
    // a drawn current moved at one check code is found there
    let (fitted, mut points) = shortform::fit_file(&folder.join(shortform::SWEEP_FILE), &c, &Wires::NONE).unwrap();
    let currents = fitted.ladder.reference_currents(fitted.drive);
    let checks = &mut points[c.fit.len()..];
    let largest = checks.iter().map(|p| p.drawn.abs()).fold(0.0, f64::max);
    for p in checks.iter_mut() {
        p.drawn = currents[p.code];
    }
    checks[10].drawn += 1.01e-3 * largest;
    let worst = shortform::current_check(&currents, checks).unwrap();
    assert_eq!(worst.code, checks[10].code);
    assert!((worst.value - 1.01e-3).abs() < 1e-9, "{worst:?}");
}

#[test]
fn current_check_keeps_the_larger_difference_in_either_order() {
    let currents: Vec<f64> = (0..4096).map(|c| 1e-6 * (1.0 + c as f64 / 4096.0)).collect();
    let point = |code: usize, off: f64| shortform::Point { drawn: currents[code] + off, ..bare_point(code, code as f64, 0.0) };
    for (a, b, code) in [(1e-9, -3e-9, 200), (-3e-9, 1e-9, 100)] {
        let worst = shortform::current_check(&currents, &[point(100, a), point(200, b)]).unwrap();
        assert_eq!(worst.code, code, "{a} {b}");
        assert!(worst.value < 0.0, "{worst:?}");
    }
}

#[test]
fn current_check_without_points_or_current_fails() {
    let currents = vec![1e-6; 4096];
    assert!(shortform::current_check(&currents, &[]).is_err());
    // no current drawn at any check code
    assert!(shortform::current_check(&currents, &[bare_point(5, 5.0, 0.0)]).is_err());
    // a code past the rebuild's currents
    let past = shortform::Point { drawn: 1e-6, ..bare_point(4096, 4096.0, 0.0) };
    assert!(shortform::current_check(&currents, &[past]).is_err());
}

/// A point with only its code, re-encoded code and VOUT.
fn bare_point(code: usize, enc: f64, vout: f64) -> shortform::Point {
    shortform::Point {
        code,
        enc,
        vout,
        vrefh: 1.8,
        vrefl: 0.0,
        drawn: 0.0,
        nodes: vec![],
        thermometer: vec![],
        bits: vec![],
        termination: 0.0,
    }
}

#[test]
fn check_keeps_the_larger_difference_in_either_order() {
    let curve: Vec<f64> = (0..4096).map(|c| c as f64).collect();
    let point = |code: usize, off: f64| bare_point(code, code as f64, code as f64 + off);
    for (a, b, code) in [(0.01, -0.03, 200), (-0.03, 0.01, 100)] {
        let check = shortform::check(&curve, &[point(100, a), point(200, b)]).unwrap();
        assert_eq!(check.worst.code, code);
        assert!((check.worst.value.abs() - 0.03).abs() < 1e-12);
    }
    assert!(shortform::check(&curve, &[]).is_err());
}

#[test]
fn line_needs_two_currents() {
    assert!(shortform::line(&[(1e-6, 2e-4)], "one").is_err());
    assert!(shortform::line(&[(1e-6, 2e-4), (1e-6, 2e-4)], "same").is_err());
    let (r, b) = shortform::line(&[(1e-6, 300e-6 + 1e-5), (2e-6, 600e-6 + 1e-5)], "two").unwrap();
    assert!((r - 300.0).abs() < 1e-6 && (b - 1e-5).abs() < 1e-12, "{r} {b}");
}

#[test]
fn supply_window_holds_the_rebuild() {
    for (name, roff) in [("supply_plain", 1e15), ("supply_leak", 20e6)] {
        let folder = sweep("supply", name, &network(roff, 0.0), false);
        let c = codes();
        let report = shortform::supply_run(&folder, &c, &Wires::NONE).unwrap();
        println!("{name}\n{}", report.text());
        assert!((report.bias * 1e6 - BIAS_UA).abs() < 1e-9, "{}", report.bias);
        assert!(report.text().starts_with(&format!("current_ua = {:.6}\n", report.supply.measured.value * 1e6 + BIAS_UA)));
        let s = report.supply;
        assert!(s.worst.value.abs() < 1e-3, "{:?}", s.worst);
        // the model's own peak, from the known units
        let truth = model();
        let drive = Drive { high: 1.8, low: 0.0 };
        let currents = truth.reference_currents(drive);
        let peak = shortform::peak(&currents).unwrap();
        if roff > 1e12 {
            assert_eq!(s.rebuilt.code, peak.code);
            assert!((s.rebuilt.value / peak.value - 1.0).abs() < 1e-4, "{:?} {:?}", s.rebuilt, peak);
            assert_eq!(s.measured.code, peak.code);
        }
    }
}

#[test]
fn window_peak_on_an_edge_fails() {
    // a smooth hump with its top at 2091
    let currents: Vec<f64> = (0..4096).map(|c| 60e-6 - 1e-12 * (c as f64 - 2091.0).powi(2)).collect();
    let window = shortform::window(2091, 4096).unwrap();
    assert_eq!((window[0], window[15]), (2084, 2099));
    let points: Vec<(usize, f64)> = window.iter().map(|&c| (c, currents[c])).collect();
    let s = shortform::supply(&currents, &points).unwrap();
    assert_eq!(s.measured.code, 2091);

    // the measured top on the first and on the last code of the window
    for edge in [0, 15] {
        let mut moved = points.clone();
        moved[edge].1 = currents[2091] * 1.005;
        let error = shortform::supply(&currents, &moved).unwrap_err();
        assert!(format!("{error}").contains("on its edge"), "{error}");
    }
    // one code just past 1 %, either way, and just inside
    for (factor, passes) in [(1.0099, true), (1.0101, false), (0.9899, false)] {
        let mut moved = points.clone();
        moved[3].1 = currents[moved[3].0] * factor;
        assert_eq!(shortform::supply(&currents, &moved).is_ok(), passes, "{factor}");
    }
    // a window elsewhere, or short
    let shifted: Vec<(usize, f64)> = points.iter().map(|&(c, a)| (c + 1, a)).collect();
    assert!(shortform::supply(&currents, &shifted).is_err());
    assert!(shortform::supply(&currents, &points[..15]).is_err());
    // windows at the ends stay inside the codes
    assert_eq!(shortform::window(0, 4096).unwrap()[0], 0);
    assert_eq!(shortform::window(4095, 4096).unwrap()[15], 4095);
}

#[test]
fn peak_keeps_the_first_of_the_largest_in_either_order() {
    assert_eq!(shortform::peak(&[1.0, 3.0, 2.0]).unwrap().code, 1);
    assert_eq!(shortform::peak(&[2.0, 1.0, 3.0]).unwrap().code, 2);
    assert_eq!(shortform::peak(&[3.0, 1.0, 3.0]).unwrap().code, 0);
    assert!(shortform::peak(&[]).is_err() && shortform::peak(&[1.0, f64::NAN]).is_err());
}

#[test]
fn missing_or_garbled_window_fails() {
    let good = sweep("supply", "window_source", &network(20e6, 0.0), false);
    let c = codes();
    assert!(shortform::supply_run(&good, &c, &Wires::NONE).is_ok());
    let text = std::fs::read_to_string(good.join(shortform::WINDOW_FILE)).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let cases: Vec<(&str, Option<String>)> = vec![
        ("missing", None),
        ("empty", Some(String::new())),
        ("one code lost", Some(lines[..lines.len() - 1].join("\n"))),
        ("garbled current", Some(text.replacen("e-05", "e-0y", 1))),
        ("no current column", Some(text.replace("i(VREFH)", "i(VX)"))),
        ("no bias column", Some(text.replace("i(VDDB)", "i(VX)"))),
    ];
    for (name, content) in cases {
        let folder = copy_run(&good, &format!("window_{}", name.replace(' ', "_")));
        match content {
            Some(t) => std::fs::write(folder.join(shortform::WINDOW_FILE), t).unwrap(),
            None => std::fs::remove_file(folder.join(shortform::WINDOW_FILE)).unwrap(),
        }
        let result = shortform::supply_run(&folder, &c, &Wires::NONE);
        assert!(result.is_err(), "{name}");
        println!("{name}: {:#}", result.unwrap_err());
    }
}

#[test]
fn a_failed_window_command_fails_the_run() {
    let text = deck_in("supply", &root("No_Delrung_Root", false));
    let run = bench::run(&text, &network(20e6, 0.0), "shortform", "window_command");
    assert!(!run.folder.join(shortform::WINDOW_COMMANDS).exists());
    let c = codes();
    let result = shortform::supply_run(&run.folder, &c, &Wires::NONE);
    assert!(!run.ok || result.is_err(), "{}", run.log);
}

/// A straight curve of 4096 codes with `extra` LSB added from `from` up.
fn stepped(from: usize, extra: f64) -> Vec<f64> {
    (0..4096).map(|c| c as f64 + if c >= from { extra } else { 0.0 }).collect()
}

#[test]
fn against_holds_every_code_and_both_worst_figures() {
    let full = stepped(2048, 0.0);
    // one code just inside and just past 0.02 LSB, up and down
    for (off, passes) in [(0.0199, true), (0.0201, false), (-0.0201, false)] {
        let mut rebuilt = full.clone();
        rebuilt[1000] += off * 4095.0 / 4095.0;
        let result = shortform::against(&rebuilt, &full);
        assert_eq!(result.is_ok(), passes, "{off}: {result:?}");
    }
    // the larger difference is kept whichever code comes first
    for (a, b, code) in [(0.01, -0.015, 3000), (-0.015, 0.01, 1000)] {
        let mut rebuilt = full.clone();
        rebuilt[1000] += a;
        rebuilt[3000] += b;
        assert_eq!(shortform::against(&rebuilt, &full).unwrap().worst.code, code);
    }
    assert!(shortform::against(&full[..4095], &full).is_err());
}

#[test]
fn against_reads_the_worst_dnl_and_inl_of_each_curve() {
    // a step of 0.1 LSB at 0x800 in one curve, 0.1 + d in the other; the
    // codes above 0x800 then differ by d, so the per-code check sees it too
    let full = stepped(2048, 0.1);
    let close = shortform::against(&stepped(2048, 0.11), &full).unwrap();
    assert_eq!(close.full.0.code, 2048);
    assert!((close.dnl_gap() - 0.01).abs() < 1e-3, "{}", close.dnl_gap());
    assert!(shortform::against(&stepped(2048, 0.125), &full).is_err());
    assert!(shortform::against(&full, &stepped(2048, 0.125)).is_err());
}

#[test]
fn against_command_fails_on_a_missing_or_garbled_curve() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("shortform_against");
    std::fs::create_dir_all(&folder).unwrap();
    let good: String = (0..4096).map(|c| format!("{c} {}\n", c as f64 * 1e-4)).collect();
    std::fs::write(folder.join("good.txt"), &good).unwrap();
    std::fs::write(folder.join("garbled.txt"), good.replacen("0.1", "0.x", 1)).unwrap();
    std::fs::write(folder.join("short.txt"), good.lines().take(4095).collect::<Vec<_>>().join("\n")).unwrap();
    let run = |a: &str, b: &str| {
        std::process::Command::new(env!("CARGO_BIN_EXE_delrung"))
            .args(["shortform", "against", "--rebuilt", a, "--full", b])
            .output()
            .unwrap()
            .status
            .success()
    };
    let path = |n: &str| folder.join(n).display().to_string();
    assert!(run(&path("good.txt"), &path("good.txt")));
    for bad in ["garbled.txt", "short.txt", "missing.txt"] {
        assert!(!run(&path(bad), &path("good.txt")) && !run(&path("good.txt"), &path(bad)), "{bad}");
    }
}

#[test]
fn line_needs_currents_that_span_a_thousandth() {
    let points = |span: f64| [(1e-6, 300e-6), (1e-6 * (1.0 + span), 300e-6 * (1.0 + span))];
    assert!(shortform::line(&points(0.0011), "wide").is_ok());
    assert!(shortform::line(&points(0.0009), "narrow").is_err());
}

#[test]
fn a_state_seen_at_one_fit_code_fails_the_fit() {
    let folder = sweep("linearity", "one_state", &network(20e6, 0.0), false);
    let c = codes();
    let table = Table::parse(&std::fs::read_to_string(folder.join(shortform::SWEEP_FILE)).unwrap()).unwrap();
    let points = shortform::points(&table, &Probes::new(5, 7), shortform::index_code(&c)).unwrap();
    let fit_points = &points[..c.fit.len()];
    assert!(shortform::fit(5, 7, fit_points, true).is_ok());
    // keep one code at upper 31: leg 31's high state then has one point
    let mut seen = false;
    let fewer: Vec<shortform::Point> = fit_points
        .iter()
        .filter(|p| {
            let keep = p.code >> 7 != 31 || !seen;
            seen |= p.code >> 7 == 31;
            keep
        })
        .cloned()
        .collect();
    let error = shortform::fit(5, 7, &fewer, true).unwrap_err();
    assert!(format!("{error:#}").contains("thermometer leg 31, high state"), "{error:#}");
    // without any code at upper 0, leg 1 is never low
    let none: Vec<shortform::Point> = fit_points.iter().filter(|p| p.code >> 7 != 0).cloned().collect();
    assert!(shortform::fit(5, 7, &none, true).is_err());
}

#[test]
fn code_error_counts_a_wrong_code_and_refuses_a_fraction() {
    let point = |code: usize, enc: f64| bare_point(code, enc, 0.0);
    assert_eq!(shortform::code_error(&[point(5, 5.0), point(6, 6.0)]).unwrap(), 0.0);
    assert_eq!(shortform::code_error(&[point(5, 5.0), point(6, 134.0)]).unwrap(), 128.0);
    assert_eq!(shortform::code_error(&[point(6, 134.0), point(5, 6.0)]).unwrap(), 128.0);
    assert!(shortform::code_error(&[point(5, 5.3)]).is_err());
}

#[test]
fn bias_current_is_drawn_and_steady() {
    assert_eq!(shortform::bias_current(&[-9e-6, -9.005e-6]).unwrap(), 9.005e-6);
    assert_eq!(shortform::bias_current(&[-9.005e-6, -9e-6]).unwrap(), 9.005e-6);
    // just inside and just past 0.1 % of movement, either order
    assert!(shortform::bias_current(&[-9e-6, -9e-6 * 1.00099]).is_ok());
    assert!(shortform::bias_current(&[-9e-6, -9e-6 * 1.00101]).is_err());
    assert!(shortform::bias_current(&[-9e-6 * 1.00101, -9e-6]).is_err());
    for bad in [vec![], vec![0.0], vec![9e-6], vec![-9e-6, f64::NAN]] {
        assert!(shortform::bias_current(&bad).is_err(), "{bad:?}");
    }
}
