use delrung::layout::geom::from_um;
use delrung::layout::switch::split;
use delrung::design::Design;
use delrung::kit::Kit;
use delrung::spec::Spec;
use delrung::switches::{
    characterise, figures, parse_output, slope, Entry, Figures, Grid, SwitchSize, Table, ABSTOL_A, VTH_STEP_V,
};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, OnceLock};

// one ngspice job at a time from this binary, so the shared cores stay free
static NGSPICE: Mutex<()> = Mutex::new(());
static TABLE: OnceLock<Table> = OnceLock::new();

const CORNERS: [&str; 3] = ["tt", "ss_cold", "ff_hot"];
const DESIGN_POINT: SwitchSize = SwitchSize { nfet_w_um: 4.0, pfet_w_um: 17.5, partner_w_um: 0.42, l_um: 0.18 };
const HALF: SwitchSize = SwitchSize { nfet_w_um: 2.0, pfet_w_um: 8.75, partner_w_um: 0.42, l_um: 0.18 };
const FLOOR_V: f64 = 1.5;

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("switches").join(name)
}

fn spec() -> Spec {
    let mut spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    spec.corners.retain(|c| CORNERS.contains(&c.name.as_str()));
    assert_eq!(spec.corners.len(), CORNERS.len());
    spec
}

fn cell() -> Design {
    Design::load(Path::new("design/dac12.toml")).unwrap()
}

/// Four sizes at three corners: the design point and the one of half its widths.
fn table() -> &'static Table {
    TABLE.get_or_init(|| {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let grid = Grid {
            nfet_w_um: vec![2.0, 4.0],
            pfet_w_um: vec![8.75, 17.5],
            partner_w_um: vec![0.42],
            l_um: vec![0.18],
            vrefh_floor_v: FLOOR_V,
            cell: cell(),
        };
        let table = characterise(&spec(), "signoff/dac12.limits.toml", &grid, 2, &folder("table")).unwrap_or_else(|e| panic!("{e:#}"));
        for entry in &table.entries {
            println!("{} {}: {:?}", entry.corner, entry.size, entry.figures);
        }
        table
    })
}

fn run_deck(deck: &str, name: &str, pass_line: &str) -> String {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    delrung::switches::run_as_signoff(deck, &folder(name), pass_line).unwrap_or_else(|e| panic!("{e:#}"))
}

fn header(corner: &str) -> String {
    let spec = spec();
    spec.kit.spice_header(spec.corner(corner).unwrap()).unwrap()
}

/// Values of "name = value" lines.
fn printed(text: &str) -> HashMap<String, f64> {
    let mut values = HashMap::new();
    for line in text.lines() {
        if let Some((name, value)) = line.split_once(" = ")
            && let Ok(value) = value.trim().parse::<f64>()
        {
            values.insert(name.trim().to_string(), value);
        }
    }
    values
}

#[test]
fn table_matches_the_switch_bench() {
    let table = table();
    let bench = std::fs::read_to_string("benches/switch.sp").unwrap();
    let (title, rest) = bench.split_once('\n').unwrap();
    // the cell as the characterisation extracted it, under its own name
    let index = table.sizes().iter().position(|s| *s == DESIGN_POINT).unwrap();
    let extracted = folder("table").join("cells").join(format!("{index:03}")).join("leg_switch.rc.spice");
    let cell_text = std::fs::read_to_string(&extracted).unwrap_or_else(|e| panic!("{}: {e}", extracted.display()));

    for corner in ["tt", "ss_cold"] {
        let deck = format!("{title}\n{}{cell_text}{rest}", header(corner));
        let output = run_deck(&deck, &format!("bench_{corner}"), "r_diff_ohm");
        let values = printed(&output);
        let figures = table.lookup(corner, DESIGN_POINT).unwrap();
        for (name, ours) in [("r_high_ohm", figures.r_high_ohm), ("r_low_ohm", figures.r_low_ohm)] {
            let bench = values[name];
            println!("{corner} {name}: table {ours:.3}, bench {bench:.3}");
            assert!((ours / bench - 1.0).abs() < 0.005, "{corner} {name}: table {ours}, bench {bench}");
        }
        if corner == "ss_cold" {
            // the pfet is weakest here, so the high state is well above the low one
            assert!(figures.r_high_ohm - figures.r_low_ohm > 50.0, "{figures:?}");
            assert!(values["r_high_ohm"] - values["r_low_ohm"] > 50.0, "{values:?}");
        }
    }

    // the same bench with VREFH at the floor, against r_high_floor_ohm at tt
    let source = "VREFH vrefh 0 {vdd}\n";
    assert!(rest.contains(source), "the switch bench no longer sets VREFH by this line: {source}");
    let floor_bench = rest.replacen(source, &format!("VREFH vrefh 0 {FLOOR_V}\n"), 1);
    let deck = format!("{title}\n{}{cell_text}{floor_bench}", header("tt"));
    let values = printed(&run_deck(&deck, "bench_tt_floor", "r_diff_ohm"));
    let figures = table.lookup("tt", DESIGN_POINT).unwrap();
    let (ours, bench) = (figures.r_high_floor_ohm, values["r_high_ohm"]);
    println!("tt r_high_ohm at VREFH {FLOOR_V} V: table {ours:.3}, bench {bench:.3}");
    assert!((ours / bench - 1.0).abs() < 0.005, "tt floor: table {ours}, bench {bench}");
    // a pfet with less overdrive: clearly above the state at VREFH = VDD
    assert!(bench > 1.2 * figures.r_high_ohm, "tt: {bench} at the floor against {} at VDD", figures.r_high_ohm);
}

#[test]
fn floor_state_is_above_the_high_state_everywhere() {
    for entry in &table().entries {
        let f = &entry.figures;
        assert!(f.r_high_floor_ohm > f.r_high_ohm, "{} {}: {} at the floor, {} at VDD", entry.corner, entry.size, f.r_high_floor_ohm, f.r_high_ohm);
    }
}

#[test]
fn leakage_matches_the_off_devices() {
    let table = table();
    let kit = Kit::Sky130;
    let mut deck = format!("off devices at ff_hot\n{}", header("ff_hot"));
    deck.push_str(&format!(".option gmin=1e-15 reltol=1e-7 vntol=1e-10 abstol={ABSTOL_A:e}\n"));
    // one device per drawn finger, as the leg switch is extracted. In the
    // high state the off VREFL gate (its nfet and the partner pfet) leaks,
    // in the low state the off VREFH gate (its pfet and the partner nfet).
    let gates = |size: &SwitchSize| [("high", size.nfet_w_um, size.partner_w_um), ("low", size.partner_w_um, size.pfet_w_um)];
    for (k, size) in [DESIGN_POINT, HALF].iter().enumerate() {
        let l = size.l_um;
        for (state, n, p) in gates(size) {
            let tag = format!("{k}{state}");
            deck.push_str(&format!("VN{tag} dn{tag} 0 {{vdd}}\nVP{tag} sp{tag} 0 {{vdd}}\nVW{tag} w{tag} 0 {{vdd}}\n"));
            for (f, finger) in split(from_um(n)).iter().enumerate() {
                deck.push_str(&format!("XN{tag}_{f} dn{tag} 0 0 0 {} w={} l={l}\n", kit.nfet(), *finger as f64 / 1000.0));
            }
            for (f, finger) in split(from_um(p)).iter().enumerate() {
                deck.push_str(&format!("XP{tag}_{f} 0 w{tag} sp{tag} w{tag} {} w={} l={l}\n", kit.pfet(), *finger as f64 / 1000.0));
            }
        }
    }
    deck.push_str(".control\nset numdgt = 10\nop\n");
    for k in 0..2 {
        for state in ["high", "low"] {
            deck.push_str(&format!("let leak_{k}{state} = -i(VN{k}{state}) - i(VP{k}{state})\nprint leak_{k}{state}\n"));
        }
    }
    deck.push_str("echo \"off devices: done\"\n.endc\n.end\n");
    let values = printed(&run_deck(&deck, "off_devices", "off devices: done"));

    for (k, size) in [DESIGN_POINT, HALF].iter().enumerate() {
        let figures = table.lookup("ff_hot", *size).unwrap();
        for (state, leak) in [("high", figures.leak_high_a), ("low", figures.leak_low_a)] {
            let sum = values[&format!("leak_{k}{state}")];
            println!("{size} {state}: leg {leak:.4e} A, off devices {sum:.4e} A");
            assert!(sum > 1e-10, "the off devices leak only {sum:e} A at ff_hot");
            assert!((leak / sum - 1.0).abs() < 0.2, "{size} {state}: leg {leak:e} A against {sum:e} A");
        }
    }

    // the two sizes leak unequally, and the leg follows its off devices
    let (full, half) = (table.lookup("ff_hot", DESIGN_POINT).unwrap(), table.lookup("ff_hot", HALF).unwrap());
    let fingers = values["leak_0low"] / values["leak_1low"];
    let ratio = full.leak_low_a / half.leak_low_a;
    println!("low state: {DESIGN_POINT} leaks {ratio:.3} times {HALF}, the off devices {fingers:.3} times");
    assert!(ratio > 1.05 && (ratio / fingers - 1.0).abs() < 0.1, "ratio {ratio}, devices {fingers}");
}

/// The kit's MOS subcircuit under another name, with its threshold moved by
/// an instance parameter `shift` that raises the threshold's magnitude.
fn shifted_device(model: &str, name: &str, sign: &str) -> String {
    let path = Kit::Sky130.models_dir().unwrap().join("continuous/models_fet.spice");
    let text = std::fs::read_to_string(&path).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|l| l.split_whitespace().take(2).eq([".subckt", model]))
        .unwrap_or_else(|| panic!("no subcircuit {model} in {}", path.display()));
    let end = start + lines[start..].iter().position(|l| l.starts_with(".ends")).unwrap();
    let mut out = vec![format!(".subckt {name} d g s b mult=1 shift=0")];
    let mut moved = 0;
    for line in &lines[start + 1..end] {
        if line.starts_with("+ delvto = {") && line.ends_with('}') {
            out.push(format!("{} {sign} shift}}", &line[..line.len() - 1]));
            moved += 1;
        } else {
            out.push(line.to_string());
        }
    }
    assert_eq!(moved, 1, "{model} has no single delvto line");
    out.push(format!(".ends {name}"));
    out.join("\n") + "\n"
}

#[test]
fn sensitivity_matches_an_explicit_threshold_shift() {
    let table = table();
    let kit = Kit::Sky130;
    let (n, p, l) = (DESIGN_POINT.nfet_w_um, DESIGN_POINT.pfet_w_um, DESIGN_POINT.l_um);
    let partner = DESIGN_POINT.partner_w_um;
    let step = 0.004;
    let mut deck = format!("explicit threshold shift at tt\n{}", header("tt"));
    deck.push_str(&format!(".option gmin=1e-15 reltol=1e-7 vntol=1e-10 abstol={ABSTOL_A:e}\n"));
    // a pmos threshold is negative, so its magnitude rises as delvto falls
    deck.push_str(&shifted_device(kit.nfet(), "nfet_shifted", "+"));
    deck.push_str(&shifted_device(kit.pfet(), "pfet_shifted", "-"));
    deck.push_str("VDD vdd 0 {vdd}\n");
    for (tag, shift) in [("w", step), ("s", -step)] {
        for (load, current) in [("1", "1e-6"), ("3", "3e-6")] {
            // low state: nfet conducts to VREFL, load pushed in
            let node = format!("l{tag}{load}");
            deck.push_str(&format!("XN{node} {node} vdd 0 0 nfet_shifted w={n} l={l} shift={shift}\n"));
            deck.push_str(&format!("XP{node} {node} 0 0 vdd {} w={partner} l={l}\n", kit.pfet()));
            deck.push_str(&format!("I{node} 0 {node} {current}\n"));
            // high state: pfet conducts from VREFH, load drawn out
            let node = format!("h{tag}{load}");
            deck.push_str(&format!("XN{node} {node} vdd vdd 0 {} w={partner} l={l}\n", kit.nfet()));
            deck.push_str(&format!("XP{node} {node} 0 vdd vdd pfet_shifted w={p} l={l} shift={shift}\n"));
            deck.push_str(&format!("I{node} {node} 0 {current}\n"));
        }
    }
    // nominal pair at 2 uA for the gate-voltage estimate
    deck.push_str(&format!("XNL gl vdd 0 0 {} w={n} l={l}\nXPL gl 0 0 vdd {} w={partner} l={l}\nIGL 0 gl 2e-6\n", kit.nfet(), kit.pfet()));
    deck.push_str(&format!("XNH gh vdd vdd 0 {} w={partner} l={l}\nXPH gh 0 vdd vdd {} w={p} l={l}\nIGH gh 0 2e-6\n", kit.nfet(), kit.pfet()));
    deck.push_str(&format!(
        ".control\nset numdgt = 10\nop\n\
         let low_n = ((v(lw3) - v(lw1)) - (v(ls3) - v(ls1))) / 2e-6 / {}\n\
         let high_p = ((v(hw1) - v(hw3)) - (v(hs1) - v(hs3))) / 2e-6 / {}\n\
         let gate_low_n = @m.xnl.m{nfet}[gm] / (@m.xnl.m{nfet}[gds] * 2e-6)\n\
         let gate_high_p = @m.xph.m{pfet}[gm] / (@m.xph.m{pfet}[gds] * 2e-6)\n\
         print low_n high_p gate_low_n gate_high_p\necho \"shift: done\"\n.endc\n.end\n",
        2.0 * step,
        2.0 * step,
        nfet = kit.nfet(),
        pfet = kit.pfet()
    ));
    let values = printed(&run_deck(&deck, "explicit_shift", "shift: done"));

    let figures = table.lookup("tt", DESIGN_POINT).unwrap();
    for (name, ours, off) in [
        ("low_n", figures.dr_low_dvth_n, figures.dr_low_dvth_p),
        ("high_p", figures.dr_high_dvth_p, figures.dr_high_dvth_n),
    ] {
        let explicit = values[name];
        let gate = values[&format!("gate_{name}")];
        println!("{name}: table {ours:.2} ohm/V, explicit shift {explicit:.2} ohm/V, gate-voltage estimate {gate:.2} ohm/V");
        assert!(ours > 0.0 && explicit > 0.0, "{name}: a weaker device must raise the resistance");
        assert!((ours / explicit - 1.0).abs() < 0.2, "{name}: table {ours}, explicit {explicit}");
        // the device that does not conduct at this rail adds nothing
        assert!(off.abs() < 1e-3 * ours, "{name}: the other device gives {off} ohm/V");
        // moving the gate instead leaves out the threshold's own share of the
        // kit's mobility degradation, so it reads lower
        assert!(gate > 0.4 * ours && gate < ours, "{name}: gate-voltage estimate {gate} against {ours}");
    }
}

#[test]
fn table_holds_every_corner_and_size() {
    let table = table();
    assert_eq!(table.entries.len(), 12);
    assert_eq!(table.corners, CORNERS.map(String::from).to_vec());
    for corner in CORNERS {
        for size in table.sizes() {
            table.lookup(corner, size).unwrap();
        }
    }
    // unequal widths in both orders must find different entries
    let (narrow, wide) = (table.lookup("tt", HALF).unwrap(), table.lookup("tt", DESIGN_POINT).unwrap());
    assert!(narrow.r_high_ohm > 1.5 * wide.r_high_ohm, "{narrow:?} {wide:?}");
    let mixed = table.lookup("tt", SwitchSize::new(2.0, 17.5, 0.42, 0.18)).unwrap();
    let other = table.lookup("tt", SwitchSize::new(4.0, 8.75, 0.42, 0.18)).unwrap();
    assert!(mixed.r_low_ohm > other.r_low_ohm && mixed.r_high_ohm < other.r_high_ohm, "{mixed:?} {other:?}");
}

// table files

/// Two corners of four sizes, with unequal widths in both orders.
fn synthetic() -> Table {
    let axes = [vec![4.0, 8.0], vec![8.0, 4.0], vec![0.42], vec![0.18]];
    let mut entries = Vec::new();
    for (c, corner) in ["tt", "ss_cold"].iter().enumerate() {
        let mut index = 0;
        for &n in &axes[0] {
            for &p in &axes[1] {
                let base = 100.0 * (1 + c) as f64 + 10.0 * index as f64;
                entries.push(Entry {
                    corner: corner.to_string(),
                    size: SwitchSize::new(n, p, 0.42, 0.18),
                    figures: Figures {
                        r_high_ohm: base + 0.123456789012,
                        r_low_ohm: base + 1.5,
                        r_high_floor_ohm: base + 50.25,
                        leak_high_a: 1.25e-9 * (1 + index) as f64,
                        leak_low_a: -3e-15,
                        dr_high_dvth_n: 1.0 / 3.0,
                        dr_high_dvth_p: 218.0650603219402,
                        dr_low_dvth_n: 206.0 + index as f64,
                        dr_low_dvth_p: -5.7e-7,
                    },
                });
                index += 1;
            }
        }
    }
    Table::new("signoff/dac12.limits.toml", vec!["tt".into(), "ss_cold".into()], FLOOR_V, axes, cell().driver, entries).unwrap()
}

#[test]
fn table_round_trips() {
    let table = synthetic();
    let path = folder("files").join("round_trip.toml");
    table.write(&path).unwrap();
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.starts_with("# Leg switch figures, written by delrung characterise switch from signoff/dac12.limits.toml."), "{text}");
    let back = Table::read(&path).unwrap();
    assert_eq!(back.entries, table.entries);
    assert_eq!(back.corners, table.corners);
    assert_eq!(back.text(), text);
    let a = back.lookup("ss_cold", SwitchSize::new(8.0, 4.0, 0.42, 0.18)).unwrap();
    let b = back.lookup("ss_cold", SwitchSize::new(4.0, 8.0, 0.42, 0.18)).unwrap();
    assert_eq!((a.r_high_ohm, b.r_high_ohm), (230.123456789012, 200.123456789012));
}

#[test]
fn case_table_reads() {
    let table = Table::read(Path::new("tests/cases/switch/good.toml")).unwrap();
    assert_eq!(table.lookup("ss_cold", DESIGN_POINT).unwrap().r_high_ohm, 273.8);
}

fn read_error(name: &str) -> String {
    let path = format!("tests/cases/switch/{name}");
    let message = format!("{:#}", Table::read(Path::new(&path)).unwrap_err());
    assert!(message.contains(&path), "{message}");
    message
}

#[test]
fn garbled_table_fails() {
    let message = read_error("garbled.toml");
    assert!(message.contains("line 42"), "{message}");
}

#[test]
fn table_with_a_missing_field_fails() {
    let message = read_error("missing_field.toml");
    assert!(message.contains("r_low_ohm"), "{message}");
}

#[test]
fn table_with_a_missing_corner_fails() {
    let message = read_error("missing_corner.toml");
    assert!(message.contains("no entry for 4/17.5/0.42/0.18 um at corner ss_cold"), "{message}");
}

#[test]
fn missing_table_fails() {
    let message = read_error("absent.toml");
    assert!(message.contains("cannot read"), "{message}");
}

fn parse_error(text: &str) -> String {
    format!("{:#}", Table::parse(text).unwrap_err())
}

#[test]
fn bad_values_fail() {
    let good = synthetic().text();
    let first = "dr_high_dvth_n = 3.333333333333333e-1";
    assert!(good.contains(first));
    for bad in ["nan", "inf", "-inf"] {
        let message = parse_error(&good.replacen(first, &format!("dr_high_dvth_n = {bad}"), 1));
        assert!(message.contains("entry 1") && message.contains("not finite"), "{message}");
    }
    let message = parse_error(&good.replacen("r_low_ohm = 1.015e2", "r_low_ohm = 0.0", 1));
    assert!(message.contains("r_low_ohm") && message.contains("not positive"), "{message}");

    // a leakage into VREFH just inside and just past ten times the current tolerance
    let leak = "leak_low_a = -3e-15";
    assert!(good.contains(leak));
    Table::parse(&good.replacen(leak, &format!("leak_low_a = {:e}", -9.9 * ABSTOL_A), 1)).unwrap();
    let message = parse_error(&good.replacen(leak, &format!("leak_low_a = {:e}", -10.1 * ABSTOL_A), 1));
    assert!(message.contains("leak_low_a") && message.contains("flows into VREFH"), "{message}");
}

#[test]
fn misplaced_entries_fail() {
    let good = synthetic().text();
    let message = parse_error(&good.replacen("corner = \"ss_cold\"", "corner = \"tt\"", 1));
    assert!(message.contains("appear twice"), "{message}");
    let message = parse_error(&good.replacen("corner = \"ss_cold\"", "corner = \"ff_hot\"", 1));
    assert!(message.contains("ff_hot is not in the table's corners"), "{message}");
    let message = parse_error(&good.replacen("l_um = 0.18, r_high", "l_um = 0.25, r_high", 1));
    assert!(message.contains("not on the table's grid"), "{message}");
    let message = parse_error(&good.replacen("vth_step_v = 0.005", "vth_step_v = 0.01", 1));
    assert!(message.contains("vth_step_v"), "{message}");
    let message = parse_error(&good.replacen("generator = \"delrung characterise switch\"", "generator = \"other\"", 1));
    assert!(message.contains("generator"), "{message}");
}

#[test]
fn lookup_outside_the_table_fails() {
    let table = synthetic();
    let message = format!("{:#}", table.lookup("tt", SwitchSize::new(4.0, 8.0, 0.42, 0.25)).unwrap_err());
    assert!(message.contains("no entry for 4/8/0.42/0.25 um at corner tt"), "{message}");
    let message = format!("{:#}", table.lookup("tt", SwitchSize::new(4.0, 8.0, 1.0, 0.18)).unwrap_err());
    assert!(message.contains("no entry for 4/8/1/0.18 um at corner tt"), "{message}");
    let message = format!("{:#}", table.lookup("ff_hot", SwitchSize::new(4.0, 8.0, 0.42, 0.18)).unwrap_err());
    assert!(message.contains("no corner ff_hot"), "{message}");
}

// run output

#[test]
fn slope_follows_the_device_type() {
    // nfet: delvto up is weaker; pfet: delvto down is weaker
    assert!((slope(201.0, 199.0, 0.01, -0.01, false).unwrap() - 100.0).abs() < 1e-9);
    assert!((slope(201.0, 199.0, -0.01, 0.01, true).unwrap() - 100.0).abs() < 1e-9);
    // a threshold that did not move, or moved the wrong way, fails
    assert!(slope(201.0, 199.0, 0.0, 0.0, false).is_err());
    assert!(slope(201.0, 199.0, 0.01, -0.01, true).is_err());
    // just inside and just past the accepted shifts
    let step = VTH_STEP_V;
    assert!(slope(1.0, 0.0, 0.1 * step + 1e-6, -0.1 * step, false).is_ok());
    assert!(slope(1.0, 0.0, 0.1 * step - 1e-6, -0.1 * step, false).is_err());
    assert!(slope(1.0, 0.0, 5.0 * step - 1e-6, -5.0 * step, false).is_ok());
    assert!(slope(1.0, 0.0, 5.0 * step + 1e-6, -5.0 * step, false).is_err());
}

fn output(count: usize) -> String {
    let mut text = String::from("Circuit: test\n");
    for k in 0..count {
        text.push_str(&format!("k{k}_rh = 2.2e+02\nk{k}_rl = 2.3e+02\nk{k}_lh = 1e-12\nk{k}_ll = 2e-12\nk{k}_rhf = 3.1e+02\n"));
        for (point, n, p) in [("nw", 0.0075, 0.0), ("ns", -0.0075, 0.0), ("pw", 0.0, -0.01), ("ps", 0.0, 0.01)] {
            let (rh, rl) = match point {
                "nw" => (220.0, 231.5),
                "ns" => (220.0, 228.5),
                "pw" => (221.0, 230.0),
                _ => (219.0, 230.0),
            };
            text.push_str(&format!(
                "k{k}_rh{point} = {rh}\nk{k}_rl{point} = {rl}\nk{k}_vhn{point} = {n}\nk{k}_vhp{point} = {p}\nk{k}_vln{point} = {n}\nk{k}_vlp{point} = {p}\n"
            ));
        }
    }
    text
}

#[test]
fn run_output_gives_the_figures() {
    let values = parse_output(&output(2), 2).unwrap();
    let f = figures(&values[1]).unwrap();
    assert_eq!((f.r_high_ohm, f.r_low_ohm, f.leak_high_a, f.leak_low_a, f.r_high_floor_ohm), (220.0, 230.0, 1e-12, 2e-12, 310.0));
    assert!((f.dr_low_dvth_n - 200.0).abs() < 1e-9, "{f:?}");
    assert!((f.dr_high_dvth_p - 100.0).abs() < 1e-9, "{f:?}");
    assert!(f.dr_high_dvth_n.abs() < 1e-9 && f.dr_low_dvth_p.abs() < 1e-9, "{f:?}");
}

#[test]
fn bad_run_output_fails() {
    let good = output(2);
    let message = format!("{:#}", parse_output(&good.replace("k1_rlps = 230\n", ""), 2).unwrap_err());
    assert!(message.contains("no rlps for size 1"), "{message}");
    let message = format!("{:#}", parse_output(&(good.clone() + "k0_rh = 2.2e+02\n"), 2).unwrap_err());
    assert!(message.contains("twice"), "{message}");
    let message = format!("{:#}", parse_output(&good.replace("k0_lh = 1e-12", "k0_lh = 1e-1x"), 2).unwrap_err());
    assert!(message.contains("unreadable"), "{message}");
    let message = format!("{:#}", parse_output(&good.replace("k0_lh = 1e-12", "k0_lh = nan"), 2).unwrap_err());
    assert!(message.contains("not finite"), "{message}");
    let message = format!("{:#}", parse_output(&(good.clone() + "k0_rx = 1\n"), 2).unwrap_err());
    assert!(message.contains("unknown figure"), "{message}");
    let message = format!("{:#}", parse_output(&good, 1).unwrap_err());
    assert!(message.contains("size 1 of 1"), "{message}");
    assert!(parse_output("", 1).is_err());
}

#[test]
fn bad_grids_fail() {
    let grid = |n: Vec<f64>, p: Vec<f64>, l: Vec<f64>| Grid {
        nfet_w_um: n,
        pfet_w_um: p,
        partner_w_um: vec![0.42],
        l_um: l,
        vrefh_floor_v: FLOOR_V,
        cell: cell(),
    };
    let input = delrung::sizing::Input::load(Path::new("design/sizing.toml")).unwrap();
    let sizing = Grid {
        nfet_w_um: input.switch.nfet_w_um,
        pfet_w_um: input.switch.pfet_w_um,
        partner_w_um: input.switch.partner_w_um,
        l_um: input.switch.l_um,
        vrefh_floor_v: input.switch.vrefh_floor_v,
        cell: cell(),
    };
    sizing.check().unwrap();
    assert_eq!(sizing.sizes().len(), 99);
    for (bad, what) in [
        (grid(vec![4.0], vec![17.5], vec![0.175]), "l_um"),
        (grid(vec![4.0], vec![17.502], vec![0.18]), "grid"),
        (grid(vec![4.0], vec![32.005], vec![0.18]), "pfet_w_um"),
        (grid(vec![4.0, 4.0], vec![17.5], vec![0.18]), "repeats"),
        (grid(vec![], vec![17.5], vec![0.18]), "no nfet_w_um"),
        (Grid { partner_w_um: vec![], ..grid(vec![4.0], vec![17.5], vec![0.18]) }, "no partner_w_um"),
        (Grid { partner_w_um: vec![0.42, 0.42], ..grid(vec![4.0], vec![17.5], vec![0.18]) }, "repeats partner_w_um"),
        (Grid { partner_w_um: vec![0.415], ..grid(vec![4.0], vec![17.5], vec![0.18]) }, "vrefh_nfet_w_um"),
        (Grid { vrefh_floor_v: f64::NAN, ..grid(vec![4.0], vec![17.5], vec![0.18]) }, "vrefh_floor_v"),
        (Grid { vrefh_floor_v: 0.0, ..grid(vec![4.0], vec![17.5], vec![0.18]) }, "vrefh_floor_v"),
    ] {
        let message = format!("{:#}", bad.check().unwrap_err());
        assert!(message.contains(what), "{message}");
    }
    grid(vec![4.0], vec![32.0], vec![0.18]).check().unwrap();
    let error = characterise(&spec(), "x", &grid(vec![4.0], vec![17.5], vec![0.18]), 0, &folder("none")).unwrap_err();
    assert!(format!("{error:#}").contains("thread"), "{error:#}");
}

#[test]
fn a_design_switch_needs_equal_partners() {
    let mut switch = cell().switch;
    switch.vrefh_nfet_w_um = 0.42;
    switch.vrefl_pfet_w_um = 0.42;
    let size = SwitchSize::of(&switch).unwrap();
    assert_eq!((size.nfet_w_um, size.pfet_w_um, size.partner_w_um), (switch.vrefl_nfet_w_um, switch.vrefh_pfet_w_um, 0.42));
    assert_eq!(size.switch(), switch);
    switch.vrefl_pfet_w_um = 0.5;
    let message = format!("{:#}", SwitchSize::of(&switch).unwrap_err());
    assert!(message.contains("partners differ"), "{message}");
}

#[test]
fn command_fails_without_its_specification() {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_delrung"))
        .args(["characterise", "switch", "--input", "design/absent.toml", "--out"])
        .arg(folder("command").join("table.toml"))
        .output()
        .unwrap();
    assert!(!output.status.success());
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("design/absent.toml"), "{message}");
}
