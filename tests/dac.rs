use delrung::dac::{Dac, Role};
use delrung::decoder::{Decoder, Kind};
use delrung::design::Design;
use delrung::netlist;
use std::collections::{HashMap, HashSet};
use std::path::Path;

fn design(msb: u32) -> Design {
    let mut d = Design::load(Path::new("design/dac12.toml")).unwrap();
    d.split.msb = msb;
    d.split.lsb = 12 - msb;
    d
}

/// The body of one subcircuit of a netlist, without its .subckt and .ends lines.
fn body<'a>(text: &'a str, name: &str) -> (Vec<&'a str>, Vec<&'a str>) {
    let start = text.lines().position(|l| l.split_whitespace().take(2).eq([".subckt", name])).unwrap_or_else(|| panic!("no {name}"));
    let lines: Vec<&str> = text.lines().skip(start).collect();
    let end = lines.iter().position(|l| l.starts_with(".ends")).unwrap();
    let ports = lines[0].split_whitespace().skip(2).collect();
    (ports, lines[1..end].iter().copied().filter(|l| !l.starts_with('*')).collect())
}

#[test]
fn every_split_has_its_units_ports_and_legs() {
    for msb in 2..=5u32 {
        let lsb = 12 - msb;
        let text = netlist::dac12(&design(msb), "t").unwrap();
        let (ports, lines) = body(&text, "dac12");
        let expected: Vec<String> = netlist::dac_ports();
        assert_eq!(ports, expected, "{msb}+{lsb}");
        assert_eq!(ports[..12], ["D[11]", "D[10]", "D[9]", "D[8]", "D[7]", "D[6]", "D[5]", "D[4]", "D[3]", "D[2]", "D[1]", "D[0]"]);

        // 3N + 2^(M+1) units that carry current, and two dummies with every pin on VSS
        let units: Vec<Vec<&str>> = lines.iter().filter(|l| l.ends_with(" unit_res")).map(|l| l.split_whitespace().collect()).collect();
        assert_eq!(units.len(), (3 * lsb + (2 << msb) + 2) as usize, "{msb}+{lsb}");
        let dummies: Vec<&Vec<&str>> = units.iter().filter(|u| u[1] == "VSS" && u[2] == "VSS").collect();
        assert_eq!(dummies.len(), 2, "{msb}+{lsb}");
        assert!(dummies.iter().all(|u| u[3] == "VSS"));

        // a switch for each leg and the termination, the termination held low
        let switches: Vec<Vec<&str>> = lines.iter().filter(|l| l.ends_with(" leg_switch")).map(|l| l.split_whitespace().collect()).collect();
        assert_eq!(switches.len(), (1usize << msb) - 1 + lsb as usize + 1);
        let selects: HashSet<&str> = switches.iter().map(|s| s[1]).collect();
        for bit in 0..lsb {
            assert!(selects.contains(format!("D[{bit}]").as_str()), "{msb}+{lsb}: D[{bit}] drives no switch");
        }
        assert!(selects.contains("VSS"));
        for s in &switches {
            assert_eq!(s[2..4], ["VREFH", "VREFL"]);
            assert_eq!(s[5..7], ["VDD", "VSS"]);
        }

        // the decoder takes D[11:N] from its LSB up and drives one thermometer switch per output
        let decoder: Vec<&str> = lines.iter().find(|l| l.ends_with(" decoder")).unwrap().split_whitespace().collect();
        let inputs: Vec<String> = (lsb..12).map(|b| format!("D[{b}]")).collect();
        assert_eq!(decoder[1..=msb as usize], inputs.iter().map(String::as_str).collect::<Vec<_>>()[..]);
        for step in 1..1usize << msb {
            let net = decoder[msb as usize + step];
            let driven = switches.iter().filter(|s| s[1] == net).count();
            assert_eq!(driven, 1, "{msb}+{lsb}: decoder output {step} ({net}) drives {driven} switches");
        }
        let every_port_used: Vec<&String> = expected.iter().filter(|p| !lines.iter().any(|l| l.split_whitespace().skip(1).any(|w| w == p.as_str()))).collect();
        assert!(every_port_used.is_empty(), "{msb}+{lsb}: unused ports {every_port_used:?}");
    }
}

#[test]
fn ladder_joins_the_output_through_one_unit() {
    let d = design(5);
    let dac = Dac::of(&d).unwrap();
    let count = |f: &dyn Fn(&Role) -> bool| dac.units.iter().filter(|u| f(&u.role)).count();
    assert_eq!(count(&|r| matches!(r, Role::Thermometer { .. })), 62);
    assert_eq!(count(&|r| matches!(r, Role::Bit { .. })), 14);
    assert_eq!(count(&|r| matches!(r, Role::Termination { .. })), 2);
    assert_eq!(count(&|r| matches!(r, Role::Rung { .. })), 6);
    assert_eq!(count(&|r| matches!(r, Role::Join)), 1);
    assert_eq!(count(&|r| matches!(r, Role::Dummy { .. })), 2);
    assert_eq!(dac.active_units(), 85);

    // rungs run n0 to n6 and the joining unit from n6 to VOUT
    let rungs: Vec<(&str, &str)> = dac.units.iter().filter(|u| matches!(u.role, Role::Rung { .. } | Role::Join)).map(|u| (u.a.as_str(), u.b.as_str())).collect();
    assert_eq!(rungs, [("n0", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "n4"), ("n4", "n5"), ("n5", "n6"), ("n6", "VOUT")]);
    // every leg is two units in series from its top node down to its switch
    for s in &dac.switches {
        let lower = dac.units.iter().find(|u| u.b == s.out).unwrap_or_else(|| panic!("{} has no lower unit", s.name));
        assert!(dac.units.iter().any(|u| u.b == lower.a), "{} has no upper unit", s.name);
    }
}

#[test]
fn a_unit_of_its_own_length_is_written_as_segments() {
    let d = design(5);
    let mut dac = Dac::of(&d).unwrap();
    let unit = dac.units.iter_mut().find(|u| u.role == Role::Thermometer { leg: 16, half: 0 }).unwrap();
    unit.segment_length_um = 290.0;
    let text = netlist::dac12_of(&d, &dac, "t").unwrap();
    let (_, lines) = body(&text, "dac12");
    let segments: Vec<&str> = lines.iter().copied().filter(|l| l.starts_with("XUT16A")).collect();
    assert_eq!(segments, [
        "XUT16A_1 VOUT ut16a_1 VSS sky130_fd_pr__res_high_po_1p41 l=290.16",
        "XUT16A_2 ut16a_1 ut16a_2 VSS sky130_fd_pr__res_high_po_1p41 l=290.16",
        "XUT16A_3 ut16a_2 t16_m VSS sky130_fd_pr__res_high_po_1p41 l=290.16",
    ]);
    assert_eq!(lines.iter().filter(|l| l.ends_with(" unit_res")).count(), 86);
}

#[test]
fn decoder_gives_the_thermometer_code() {
    for bits in 2..=5u32 {
        let decoder = Decoder::new(bits).unwrap();
        for code in 0..1usize << bits {
            let outputs = decoder.evaluate(code).unwrap();
            let expected: Vec<bool> = (1..1usize << bits).map(|step| code >= step).collect();
            assert_eq!(outputs, expected, "{bits} bits, code {code}");
        }
        // level m of the 2^m - 1 outputs adds 2^m - 2 two-input gates, and
        // the inverters are one per input and one for the middle output
        let inverters = decoder.gates.iter().filter(|g| g.kind == Kind::Inv).count();
        assert_eq!(decoder.gates.len() - inverters, (2usize << bits) - 2 * bits as usize - 2, "{bits} bits");
        assert!(inverters <= bits as usize + 1, "{bits} bits: {inverters} inverters");
    }
    for bits in [1, 6] {
        assert!(Decoder::new(bits).is_err());
    }
}

#[test]
fn decoder_evaluation_refuses_a_broken_graph() {
    let mut decoder = Decoder::new(3).unwrap();
    let last = decoder.gates.pop().unwrap();
    decoder.gates.insert(0, last);
    let message = format!("{:#}", decoder.evaluate(5).unwrap_err());
    assert!(message.contains("which nothing drives before it"), "{message}");

    let mut decoder = Decoder::new(3).unwrap();
    let copy = decoder.gates[0].clone();
    decoder.gates.push(copy);
    assert!(format!("{:#}", decoder.evaluate(5).unwrap_err()).contains("has two drivers"));
    assert!(Decoder::new(3).unwrap().evaluate(8).is_err());
}

#[test]
fn decoder_netlist_follows_the_graph() {
    let decoder = Decoder::new(4).unwrap();
    let text = netlist::decoder(&decoder).unwrap();
    let (ports, lines) = body(&text, "decoder");
    let mut expected = decoder.inputs();
    expected.extend(decoder.outputs());
    expected.extend(["VDD".to_string(), "VSS".to_string()]);
    assert_eq!(ports, expected);
    assert_eq!(lines.len(), decoder.gates.len());
    let outputs: HashMap<&str, usize> = lines.iter().map(|l| {
        let w: Vec<&str> = l.split_whitespace().collect();
        (w[w.len() - 4], w.len())
    }).collect();
    assert_eq!(outputs.len(), lines.len(), "a net with two drivers");
}

#[test]
fn decoder_in_ngspice_at_five_codes() {
    use delrung::spec::Spec;
    let d = design(4);
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let corner = spec.corner("tt").unwrap();
    let decoder = Decoder::new(4).unwrap();
    let codes = [0usize, 1, 7, 8, 15];

    let mut deck = String::from("4-bit thermometer decoder at five codes\n");
    deck.push_str(&d.kit().unwrap().spice_header(corner).unwrap());
    deck.push_str(&netlist::gates(&d).unwrap());
    deck.push_str(&netlist::decoder(&decoder).unwrap());
    deck.push_str("VDD vdd 0 {vdd}\n");
    for code in codes {
        let inputs: Vec<String> = (0..4).map(|bit| if code >> bit & 1 == 1 { "vdd".to_string() } else { "0".to_string() }).collect();
        let outputs: Vec<String> = (1..16).map(|step| format!("t{step}_{code}")).collect();
        deck.push_str(&format!("XD{code} {} {} vdd 0 decoder\n", inputs.join(" "), outputs.join(" ")));
    }
    deck.push_str(".control\nop\n");
    for code in codes {
        for step in 1..16 {
            deck.push_str(&format!("echo \"t{step}_{code} = $&v(t{step}_{code})\"\n"));
        }
    }
    deck.push_str("echo \"decoder: done\"\n.endc\n.end\n");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("decoder_op");
    let log = delrung::spice::run(&deck, &folder, "decoder: done").unwrap();

    let values: HashMap<String, f64> = log
        .lines()
        .filter_map(|l| l.split_once(" = "))
        .filter_map(|(name, value)| Some((name.trim().to_string(), value.trim().parse().ok()?)))
        .collect();
    for code in codes {
        let expected = decoder.evaluate(code).unwrap();
        for (index, high) in expected.iter().enumerate() {
            let name = format!("t{}_{code}", index + 1);
            let volts = *values.get(&name).unwrap_or_else(|| panic!("{name} not printed"));
            let ok = if *high { volts > 0.9 * corner.vdd } else { volts < 0.1 * corner.vdd };
            assert!(ok, "code {code}: output {} at {volts} V, expected {}", index + 1, if *high { "high" } else { "low" });
        }
    }
}

#[test]
fn shifted_leg_patch_states_the_ladder_model_figure() {
    use delrung::ladder::{Drive, Ladder, Mode, Switch};
    use delrung::linearity::{Line, Linearity};
    use delrung::models::{Models, Poly};
    use delrung::spec::Spec;

    let patch = std::fs::read_to_string("tests/faults/shifted_msb_leg.patch").unwrap();
    assert!(patch.starts_with("Deliberate test bug"), "{}", patch.lines().next().unwrap());
    assert!(patch.contains("from 280 to 288.4 um") && patch.contains("-1.88 LSB"));

    // one unit of thermometer leg 16 at the patched length, as netlisted (+0.16 um)
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let models = Models::load(spec.kit).unwrap();
    let tt = spec.corner("tt").unwrap();
    let nominal = models.segment(Poly::High, 1.41, 280.16, tt).unwrap().ohm();
    let long = models.segment(Poly::High, 1.41, 288.56, tt).unwrap().ohm();
    assert!((long / nominal - 1.0299).abs() < 1e-4, "{}", long / nominal);

    let mut ladder = Ladder::nominal(5, 7, 3.0 * nominal, Switch::IDEAL, Mode::Voltage).unwrap();
    ladder.thermometer[15].units[0] *= long / nominal;
    let figures = Linearity::of(&ladder.transfer(Drive::UNIT), Line::Endpoint).unwrap();
    let worst = figures.worst_dnl();
    println!("DNL {:.4} LSB at {:#x}", worst.value, worst.code);
    assert_eq!(worst.code, 0x800);
    assert!((worst.value + 1.88).abs() < 0.005, "{}", worst.value);
}
