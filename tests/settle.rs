use delrung::design::Design;
use delrung::ladder::{Drive, Ladder, Mode, Switch};
use delrung::netlist;
use delrung::settle::{Array, Legs, Network, Source, State, Step, Unit, MSB_ABOVE, MSB_BELOW};
use delrung::spec::Spec;
use delrung::spice;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

// one ngspice at a time from this binary, so the shared cores stay free
static NGSPICE: Mutex<()> = Mutex::new(());

const WINDOW: f64 = 20e-6;
const DRIVE: Drive = Drive { high: 1.62, low: 0.0 };
const LOAD: f64 = 1e-12;

/// One segment of 1.41 by 300 um at ss_hot, as the kit's model gives it.
const SEGMENT: Unit = Unit { segments: 4, segment_ohm: 83.2e3, segment_farad: 54.1e-15 };

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("settle").join(name)
}

fn array(msb: u32, lsb: u32, switch: Switch) -> Array {
    Array::new(msb, lsb, SEGMENT, switch, DRIVE, LOAD).unwrap()
}

fn time(step: Step) -> f64 {
    step.time.expect("the step did not settle inside the window")
}

fn close(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * a.abs().max(b.abs())
}

// single RC

fn single_rc(before: f64, after: f64) -> Network {
    let mut network = Network::new();
    let node = network.node(2e-12);
    network.source(node, Source { ohm: 50e3, volts: before }, Source { ohm: 50e3, volts: after });
    network
}

#[test]
fn single_rc_settles_in_tau_log() {
    let tau = 50e3 * 2e-12;
    for (before, after) in [(0.0, 1.0), (1.5, 0.3)] {
        let tolerance = 1e-4;
        let step = single_rc(before, after).step(0, tolerance, WINDOW).unwrap();
        let expected = tau * ((after - before) / tolerance).abs().ln();
        let settled = time(step);
        println!("{before} V to {after} V: {settled:.6e} s, tau ln(step / tolerance) = {expected:.6e} s");
        assert!(close(settled, expected, 1e-3), "{settled:e} against {expected:e}");
        assert_eq!((step.initial, step.final_value), (before, after));
    }
}

#[test]
fn window_and_band_edges() {
    let network = single_rc(0.0, 1.0);
    let settled = time(network.step(0, 1e-3, WINDOW).unwrap());
    assert!(network.step(0, 1e-3, settled * (1.0 - 1e-6)).unwrap().time.is_none());
    assert!(close(time(network.step(0, 1e-3, settled * (1.0 + 1e-6)).unwrap()), settled, 1e-6));

    // a band just wider than the step holds from the start
    assert_eq!(network.step(0, 1.0 + 1e-9, WINDOW).unwrap().time, Some(0.0));
    assert!(time(network.step(0, 1.0 - 1e-3, WINDOW).unwrap()) > 0.0);
}

/// Two sources step in opposite directions, so the output leaves its level
/// and comes back to it. Classic Runge-Kutta at a fine fixed step gives the
/// second figure.
#[test]
fn excursion_ends_at_its_last_crossing() {
    let (c_inner, c_out) = (4e-12, 1e-12);
    let (r_source, r_between, r_direct) = (20e3, 20e3, 40e3);
    let mut network = Network::new();
    let out = network.node(c_out);
    let inner = network.node(c_inner);
    network.resistor(inner, out, r_between);
    network.source(inner, Source { ohm: r_source, volts: 0.0 }, Source { ohm: r_source, volts: 1.0 });
    network.source(out, Source { ohm: r_direct, volts: 1.0 }, Source { ohm: r_direct, volts: 0.0 });
    let tolerance = 1e-3;
    let step = network.step(out, tolerance, WINDOW).unwrap();
    assert!((step.initial - 0.5).abs() < 1e-12 && (step.final_value - 0.5).abs() < 1e-12);
    let settled = time(step);

    let derivative = |v: [f64; 2]| {
        let current = (v[0] - v[1]) / r_between;
        [((1.0 - v[0]) / r_source - current) / c_inner, ((0.0 - v[1]) / r_direct + current) / c_out]
    };
    let dt = 1e-11;
    let mut v = [0.25, 0.5];
    let mut last_out = 0.0;
    let mut peak: f64 = 0.0;
    for index in 0..400_000 {
        let add = |a: [f64; 2], b: [f64; 2], h: f64| [a[0] + h * b[0], a[1] + h * b[1]];
        let k1 = derivative(v);
        let k2 = derivative(add(v, k1, dt / 2.0));
        let k3 = derivative(add(v, k2, dt / 2.0));
        let k4 = derivative(add(v, k3, dt));
        let next = [
            v[0] + dt / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0]),
            v[1] + dt / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1]),
        ];
        let (before, after) = ((v[1] - 0.5).abs(), (next[1] - 0.5).abs());
        if before > tolerance && after <= tolerance {
            last_out = (index as f64 + (before - tolerance) / (before - after)) * dt;
        }
        peak = peak.max(after);
        v = next;
    }
    println!("excursion of {peak:.4} V: modes {settled:.6e} s, Runge-Kutta {last_out:.6e} s");
    assert!(peak > 20.0 * tolerance);
    assert!(close(settled, last_out, 1e-3), "{settled:e} against {last_out:e}");
}

// the array

#[test]
fn final_values_match_the_ladder_solve() {
    for switch in [Switch::IDEAL, Switch { high: 7e3, low: 4e3 }] {
        let unit = SEGMENT.segments as f64 * SEGMENT.segment_ohm;
        for (msb, lsb) in [(4, 8), (5, 7), (2, 10)] {
            let ladder = Ladder::nominal(msb, lsb, unit, switch, Mode::Voltage).unwrap();
            let curve = ladder.transfer(DRIVE);
            let array = array(msb, lsb, switch);
            for code in (0..4096).step_by(61).chain([MSB_BELOW, MSB_ABOVE, 4095]) {
                let output = array.output(code).unwrap();
                assert!(close(output, curve[code], 1e-12), "{msb}+{lsb} {switch:?} code {code:#x}: {output} V against {} V", curve[code]);
            }

            // the state before a step is solved with the old code's switches
            let step = array.step(0x5A3, 0xA5C, array.half_lsb(), WINDOW).unwrap();
            assert!(close(step.initial, curve[0x5A3], 1e-12) && close(step.final_value, curve[0xA5C], 1e-12), "{step:?}");
        }
    }
}

#[test]
fn lumped_and_separate_legs_agree() {
    for switch in [Switch::IDEAL, Switch { high: 10e3, low: 5e3 }] {
        for (msb, lsb) in [(4, 8), (5, 7)] {
            let array = array(msb, lsb, switch);
            let tolerance = array.half_lsb();
            for (from, to) in [(MSB_BELOW, MSB_ABOVE), (MSB_ABOVE, MSB_BELOW), (0x3A5, 0xC5A)] {
                let start = Instant::now();
                let lumped = array.step_with(from, to, tolerance, WINDOW, Legs::Lumped).unwrap();
                let lumped_ms = 1e3 * start.elapsed().as_secs_f64();
                let start = Instant::now();
                let separate = array.step_with(from, to, tolerance, WINDOW, Legs::Separate).unwrap();
                let separate_ms = 1e3 * start.elapsed().as_secs_f64();
                println!(
                    "{msb}+{lsb} {switch:?} {from:#05x} to {to:#05x}: lumped {:.6e} s in {lumped_ms:.1} ms, separate {:.6e} s in {separate_ms:.1} ms",
                    time(lumped),
                    time(separate)
                );
                assert!(close(time(lumped), time(separate), 1e-9));
                assert!(close(lumped.final_value, separate.final_value, 1e-12));
            }
        }
    }
}

#[test]
fn msb_settling_per_call() {
    for (msb, lsb) in [(4, 8), (5, 7)] {
        let array = array(msb, lsb, Switch::equal(2e3));
        let calls = 20;
        let start = Instant::now();
        for _ in 0..calls {
            array.msb_settling(WINDOW).unwrap();
        }
        let each = 1e3 * start.elapsed().as_secs_f64() / calls as f64;
        let settling = array.msb_settling(WINDOW).unwrap();
        println!("{msb}+{lsb}: later {:.4} us, {each:.2} ms per msb_settling call", 1e6 * settling.later.unwrap());
    }
}

#[test]
fn switch_resistance_slows_settling() {
    let ideal = array(4, 8, Switch::IDEAL).msb_settling(WINDOW).unwrap();
    let slow = array(4, 8, Switch::equal(10e3)).msb_settling(WINDOW).unwrap();
    println!("4+8: ideal switches {:.4} us, 10 kOhm {:.4} us", 1e6 * ideal.later.unwrap(), 1e6 * slow.later.unwrap());
    assert!(slow.later.unwrap() > ideal.later.unwrap() * 1.005);

    // with equal states the two directions are one network with the step reversed
    assert!(close(time(ideal.rising), time(ideal.falling), 1e-9));
}

#[test]
fn swapped_codes_give_the_other_direction() {
    // high above low makes the falling step later, and the swap the rising one
    let mut later = Vec::new();
    for switch in [Switch { high: 10e3, low: 5e3 }, Switch { high: 5e3, low: 10e3 }] {
        let array = array(4, 8, switch);
        let both = array.msb_settling(WINDOW).unwrap();
        let tolerance = both.tolerance;
        let falling = array.step(MSB_ABOVE, MSB_BELOW, tolerance, WINDOW).unwrap();
        let rising = array.step(MSB_BELOW, MSB_ABOVE, tolerance, WINDOW).unwrap();
        assert_eq!((rising, falling), (both.rising, both.falling));
        assert_eq!((falling.initial, falling.final_value), (rising.final_value, rising.initial));
        println!("{switch:?}: rising {:.4} us, falling {:.4} us", 1e6 * time(rising), 1e6 * time(falling));
        assert!(!close(time(rising), time(falling), 1e-3), "unequal states give equal times");
        assert_eq!(both.later, Some(time(rising).max(time(falling))));
        later.push(time(rising) > time(falling));
    }
    assert_eq!(later, [false, true]);
}

#[test]
fn not_settled_is_not_a_time() {
    let array = array(4, 8, Switch::IDEAL);
    let settled = array.msb_settling(WINDOW).unwrap().later.unwrap();
    let short = array.msb_settling(settled * 0.999).unwrap();
    assert!(short.later.is_none(), "{short:?}");
    assert!(array.msb_settling(settled * 1.001).unwrap().later.is_some());
}

#[test]
fn bad_inputs_fail() {
    let good = array(4, 8, Switch::IDEAL);
    let refuse = |array: Array, word: &str| {
        let error = format!("{:#}", array.msb_settling(WINDOW).unwrap_err());
        assert!(error.contains(word), "{word}: {error}");
    };
    for (msb, lsb) in [(1, 11), (6, 6), (4, 7), (4, 9), (0, 12)] {
        assert!(Array::new(msb, lsb, SEGMENT, Switch::IDEAL, DRIVE, LOAD).is_err(), "{msb}+{lsb}");
        refuse(Array { msb, lsb, ..good }, "split");
    }
    for value in [0.0, -1.0, f64::NAN, f64::INFINITY] {
        refuse(Array { unit: Unit { segment_ohm: value, ..SEGMENT }, ..good }, "segment resistance");
        refuse(Array { unit: Unit { segment_farad: value, ..SEGMENT }, ..good }, "segment capacitance");
        refuse(Array { load_farad: value, ..good }, "load");
    }
    refuse(Array { unit: Unit { segments: 0, ..SEGMENT }, ..good }, "segment");
    refuse(Array { switch: Switch { high: -1.0, low: 10.0 }, ..good }, "switch");
    refuse(Array { switch: Switch { high: 10.0, low: f64::NAN }, ..good }, "switch");
    refuse(Array { switch: Switch { high: 0.0, low: 10.0 }, ..good }, "ideal in one state");
    refuse(Array { drive: Drive { high: 0.0, low: 0.0 }, ..good }, "VREFH");
    refuse(Array { drive: Drive { high: 0.5, low: 1.0 }, ..good }, "VREFH");
    for (from, to) in [(4096, 0), (0, 4096)] {
        assert!(format!("{:#}", good.step(from, to, 1e-3, WINDOW).unwrap_err()).contains("4096"));
    }
    for (tolerance, window) in [(0.0, WINDOW), (-1e-3, WINDOW), (f64::NAN, WINDOW), (1e-3, 0.0), (1e-3, -1.0)] {
        assert!(good.step(0, 1, tolerance, window).is_err(), "{tolerance} {window}");
    }
    assert!(good.msb_settling(0.0).is_err());
}

#[test]
fn bad_networks_fail() {
    let message = |network: &Network, output: usize| format!("{:#}", network.step(output, 1e-3, WINDOW).unwrap_err());

    // a node with no path to a source
    let mut network = single_rc(0.0, 1.0);
    let floating = network.node(1e-12);
    assert!(message(&network, floating).contains("no DC path"));
    assert!(network.levels(State::Before).is_err());

    let mut network = single_rc(0.0, 1.0);
    let bare = network.node(0.0);
    network.resistor(0, bare, 1e3);
    assert!(message(&network, bare).contains("capacitance"));

    let mut network = single_rc(0.0, 1.0);
    network.resistor(0, 5, 1e3);
    assert!(message(&network, 0).contains("outside"));

    let mut network = single_rc(0.0, 1.0);
    let other = network.node(1e-12);
    network.resistor(0, other, 0.0);
    assert!(message(&network, 0).contains("ohm"));

    let mut network = single_rc(0.0, 1.0);
    network.source(0, Source { ohm: 0.0, volts: 1.0 }, Source { ohm: 1e3, volts: 1.0 });
    assert!(message(&network, 0).contains("ohm"));

    assert!(message(&single_rc(0.0, 1.0), 1).contains("output node"));
    assert!(Network::new().step(0, 1e-3, WINDOW).is_err());
}

// against ngspice

/// One segment of the design's unit at a corner: resistance from an
/// operating point, capacitance to substrate from an .ac run with both ends tied.
fn segment(design: &Design, corner: &str, length_um: f64, name: &str) -> (f64, f64) {
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let kit = design.kit().unwrap();
    let header = kit.spice_header(spec.corner(corner).unwrap()).unwrap();
    let device = kit.res_high_po(design.unit.width_um);
    let length = netlist::number(kit.res_extracted_length_um(length_um));
    let deck = format!(
        "delrung settle check, one {device} segment of l = {length} at {corner}\n{header}\n\
         VR r 0 1\nXR r 0 0 {device} l={length}\n\
         VC c 0 0 ac 1\nXC c c 0 {device} l={length}\n\
         .control\nop\nlet segment_ohm = -1 / i(VR)\nprint segment_ohm\nac lin 1 1e6 1e6\n\
         let segment_farad = imag(-i(VC)) / (2 * pi * 1e6)\nprint segment_farad\necho \"segment check: pass\"\n.endc\n.end\n"
    );
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let text = spice::run(&deck, &folder(name), "segment check: pass").unwrap_or_else(|e| panic!("{e:#}"));
    let value = |name: &str| {
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with(&format!("{name} = "))).collect();
        assert_eq!(lines.len(), 1, "{name} in {text}");
        let number = lines[0].split(" = ").nth(1).unwrap().trim();
        number.parse::<f64>().unwrap_or_else(|_| panic!("'{}'", lines[0]))
    };
    (value("segment_ohm"), value("segment_farad"))
}

/// The whole array of the design's units and 1 pF on VOUT. With ideal
/// switches every leg ends on VREFH, VREFL, or a fast edge up or down. Other
/// switches are two voltage-controlled switches per leg, of the two states'
/// resistances, driven by the same four kinds of control.
fn array_deck(design: &Design, header: &str, switch: Switch, from: usize, to: usize, stop: f64) -> String {
    let (msb, lsb) = (4, 8);
    let n = lsb as usize;
    let high = DRIVE.high;
    let kind = |before: bool, after: bool| match (before, after) {
        (true, true) => "vrefh",
        (false, false) => "vrefl",
        (false, true) => "up",
        (true, false) => "down",
    };
    let ideal = switch == Switch::IDEAL;
    let mut s = String::new();
    writeln!(s, "delrung settle check, {msb}+{lsb} array, switches {} and {} ohm, code {from:#05x} to {to:#05x}", switch.high, switch.low).unwrap();
    writeln!(s, "{header}").unwrap();
    write!(s, "{}", netlist::unit(design, "design/dac12.toml").unwrap()).unwrap();
    writeln!(s, "VH vrefh 0 {high}\nVL vrefl 0 0").unwrap();
    if ideal {
        writeln!(s, "VU up 0 pwl(0 0 100p {high})\nVD down 0 pwl(0 {high} 100p 0)").unwrap();
    } else {
        writeln!(s, ".model state_high sw vt=0.5 vh=0 ron={:e} roff=1e12", switch.high).unwrap();
        writeln!(s, ".model state_low sw vt=0.5 vh=0 ron={:e} roff=1e12", switch.low).unwrap();
        writeln!(s, "VC1 c_vrefh 0 1\nVC2 cb_vrefh 0 0\nVC3 c_vrefl 0 0\nVC4 cb_vrefl 0 1").unwrap();
        writeln!(s, "VC5 c_up 0 pwl(0 0 100p 1)\nVC6 cb_up 0 pwl(0 1 100p 0)").unwrap();
        writeln!(s, "VC7 c_down 0 pwl(0 1 100p 0)\nVC8 cb_down 0 pwl(0 0 100p 1)").unwrap();
    }
    writeln!(s, "CL out 0 1p").unwrap();
    let mut leg = |name: String, top: &str, kind: &str| {
        let bottom = if ideal { kind.to_string() } else { format!("{name}_s") };
        writeln!(s, "X{name}a {top} {name}_m 0 {}\nX{name}b {name}_m {bottom} 0 {}", netlist::UNIT, netlist::UNIT).unwrap();
        if !ideal {
            writeln!(s, "S{name}h {bottom} vrefh c_{kind} 0 state_high\nS{name}l {bottom} vrefl cb_{kind} 0 state_low").unwrap();
        }
    };
    for k in 1..1usize << msb {
        leg(format!("t{k}"), "out", kind(from >> n >= k, to >> n >= k));
    }
    for bit in 0..n {
        leg(format!("b{bit}"), &format!("n{bit}"), kind((from >> bit) & 1 == 1, (to >> bit) & 1 == 1));
    }
    leg("term".to_string(), "n0", "vrefl");
    for i in 0..n {
        let next = if i + 1 < n { format!("n{}", i + 1) } else { "out".to_string() };
        writeln!(s, "XR{i} n{i} {next} 0 {}", netlist::UNIT).unwrap();
    }
    writeln!(s, ".options reltol=1e-6 abstol=1e-15 vntol=1e-9").unwrap();
    writeln!(s, ".control\ntran 1n {stop:e} 0 1n\nset wr_singlescale\nset numdgt = 12\nwrdata vout.txt v(out)").unwrap();
    writeln!(s, "echo \"settle check: pass\"\n.endc\n.end").unwrap();
    s
}

/// Time and VOUT of every point of an ngspice wrdata file.
fn read_wave(text: &str) -> Vec<(f64, f64)> {
    let mut wave: Vec<(f64, f64)> = Vec::new();
    for line in text.lines() {
        let fields: Vec<f64> = line.split_whitespace().map(|f| f.parse::<f64>().unwrap_or_else(|_| panic!("'{line}'"))).collect();
        assert!(fields.len() == 2 && fields.iter().all(|f| f.is_finite()), "'{line}'");
        if let Some(&(t, _)) = wave.last() {
            assert!(fields[0] > t, "time runs back at '{line}'");
        }
        wave.push((fields[0], fields[1]));
    }
    assert!(wave.len() > 100, "only {} points", wave.len());
    wave
}

/// Last crossing into the band around the last point, interpolated between samples.
fn last_crossing(wave: &[(f64, f64)], tolerance: f64) -> f64 {
    let last = wave.last().unwrap().1;
    let outside = wave.iter().rposition(|&(_, v)| (v - last).abs() > tolerance).expect("the wave never leaves the band");
    let (t0, v0) = wave[outside];
    let (t1, v1) = wave[outside + 1];
    let (e0, e1) = ((v0 - last).abs(), (v1 - last).abs());
    t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1)
}

/// ngspice's transient of the 4+8 array at ss_hot against the model, with the
/// segment measured in its own ngspice run.
fn against_ngspice(switch: Switch, name: &str) {
    let design = Design::load(Path::new("design/dac12.toml")).unwrap();
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let corner = "ss_hot";
    assert_eq!(spec.corner(corner).unwrap().vdd, DRIVE.high);
    let header = spec.kit.spice_header(spec.corner(corner).unwrap()).unwrap();
    let length = design.unit.segment_length_um;
    let (ohm, farad) = segment(&design, corner, length, &format!("segment_{name}"));
    println!("{corner}: segment of {length} um, {ohm:.1} ohm, {:.3} fF", farad * 1e15);
    let unit = Unit { segments: design.unit.segments, segment_ohm: ohm, segment_farad: farad };
    let array = Array::new(4, 8, unit, switch, DRIVE, LOAD).unwrap();
    let model = array.msb_settling(WINDOW).unwrap();
    let tolerance = model.tolerance;

    let mut times = Vec::new();
    for (direction, from, to, step) in [("rising", MSB_BELOW, MSB_ABOVE, model.rising), ("falling", MSB_ABOVE, MSB_BELOW, model.falling)] {
        let deck = array_deck(&design, &header, switch, from, to, 8e-6);
        let run = folder(&format!("{name}_{direction}"));
        let wave_path = run.join("vout.txt");
        let _ = std::fs::remove_file(&wave_path);
        let start = Instant::now();
        {
            let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
            spice::run(&deck, &run, "settle check: pass").unwrap_or_else(|e| panic!("{e:#}"));
        }
        let seconds = start.elapsed().as_secs_f64();
        let wave = read_wave(&std::fs::read_to_string(&wave_path).unwrap());
        let (first, last) = (wave[0].1, wave.last().unwrap().1);
        let simulated = last_crossing(&wave, tolerance);
        let modelled = time(step);
        println!(
            "{name} {direction} {from:#05x} to {to:#05x}: ngspice {:.5} us ({} points, {seconds:.1} s), model {:.5} us, \
             model / ngspice {:.5}; VOUT {first:.6} to {last:.6} V in ngspice, {:.6} to {:.6} V in the model",
            1e6 * simulated,
            wave.len(),
            1e6 * modelled,
            modelled / simulated,
            step.initial,
            step.final_value
        );
        assert!((first - step.initial).abs() < tolerance / 20.0 && (last - step.final_value).abs() < tolerance / 20.0);
        assert!(close(modelled, simulated, 0.05), "{name} {direction}: model {modelled:e} s against ngspice {simulated:e} s");
        times.push(simulated);
    }
    println!("{name}: ngspice later {:.5} us, model later {:.5} us", 1e6 * times[0].max(times[1]), 1e6 * model.later.unwrap());
}

#[test]
fn ideal_switches_match_ngspice() {
    against_ngspice(Switch::IDEAL, "ideal");
}

#[test]
fn unequal_switch_states_match_ngspice() {
    against_ngspice(Switch { high: 10e3, low: 5e3 }, "unequal");
}

/// The design review's figures for 4+8 (R4): unit RC grows with L², so
/// 1400 um units settle about (1400 / 1200)² times slower than 1200 um units.
#[test]
fn longer_units_and_hot_corner_settle_later() {
    let design = Design::load(Path::new("design/dac12.toml")).unwrap();
    let segments = design.unit.segments;
    let later = |corner: &str, length_um: f64| {
        let (ohm, farad) = segment(&design, corner, length_um, &format!("segment_{corner}_{length_um}"));
        let unit = Unit { segments, segment_ohm: ohm, segment_farad: farad };
        let settled = Array::new(4, 8, unit, Switch::IDEAL, DRIVE, LOAD).unwrap().msb_settling(WINDOW).unwrap().later.unwrap();
        println!(
            "{corner}: {segments} x {length_um} um, {:.1} kOhm and {:.1} fF per unit, 4+8 settles in {:.4} us",
            segments as f64 * ohm / 1e3,
            segments as f64 * farad * 1e15,
            1e6 * settled
        );
        settled
    };
    let short = later("ss_hot", 300.0);
    let long = later("ss_hot", 350.0);
    let typical = later("tt", 300.0);
    let ratio = long / short;
    println!("1400 um against 1200 um at ss_hot: {ratio:.4}, (1400 / 1200)^2 = {:.4}", (1400.0f64 / 1200.0).powi(2));
    assert!(ratio > 1.30 && ratio < 1.40, "{ratio}");
    assert!(typical < short);
}

/// Review K4: ss_hot and ff_hot share 1.62 V, 125 C and the high res and cap
/// corners, and the MOS corner moves the poly's width. The unit's R·C comes
/// out the same at both, so what sets the two apart is the 1 pF load through
/// the higher R; with a load of 1 aF the two settle alike.
#[test]
fn hot_corners_differ_by_the_load() {
    let design = Design::load(Path::new("design/dac12.toml")).unwrap();
    let (msb, lsb) = (design.split.msb, design.split.lsb);
    let length = design.unit.segment_length_um;
    let mut figures = Vec::new();
    for corner in ["ss_hot", "ff_hot"] {
        let (ohm, farad) = segment(&design, corner, length, &format!("segment_k4_{corner}"));
        let unit = Unit { segments: design.unit.segments, segment_ohm: ohm, segment_farad: farad };
        let settle = |load: f64| {
            let array = Array::new(msb, lsb, unit, Switch::IDEAL, DRIVE, load).unwrap();
            array.msb_settling(WINDOW).unwrap().later.unwrap()
        };
        let (loaded, bare) = (settle(LOAD), settle(1e-18));
        println!(
            "{corner}: segment {ohm:.1} ohm, {:.3} fF, R·C {:.4e} s; {msb}+{lsb} into 1 pF {:.4} us, into 1 aF {:.4} us",
            farad * 1e15,
            ohm * farad,
            1e6 * loaded,
            1e6 * bare
        );
        figures.push((ohm, ohm * farad, loaded, bare));
    }
    let (ss, ff) = (figures[0], figures[1]);
    println!(
        "ff_hot / ss_hot: R {:.5}, R·C {:.5}, into 1 pF {:.5}, into 1 aF {:.5}",
        ff.0 / ss.0,
        ff.1 / ss.1,
        ff.2 / ss.2,
        ff.3 / ss.3
    );
    assert!(ff.0 > ss.0, "the ff unit is not the higher");
    assert!(close(ff.1, ss.1, 1e-3), "R·C differs by more than 0.1 %");
    assert!(ff.2 > ss.2 && close(ff.2, ss.2, 5e-3), "into 1 pF ff_hot is not within 0.5 % above ss_hot");
    assert!((ff.3 / ss.3 - 1.0).abs() < (ff.2 / ss.2 - 1.0).abs(), "the load does not set the two apart");
}
