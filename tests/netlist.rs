use delrung::design::Design;
use delrung::netlist;
use std::path::Path;
use std::process::Command;

fn design() -> Design {
    Design::load(Path::new("design/dac12.toml")).unwrap()
}

fn ports(text: &str) -> Vec<String> {
    let line = text.lines().find(|l| l.starts_with(".subckt")).expect("no .subckt line");
    line.split_whitespace().skip(2).map(str::to_string).collect()
}

#[test]
fn unit_devices_as_magic_extracts_them() {
    let mut d = design();
    d.unit.width_um = 1.41;
    d.unit.segments = 4;
    d.unit.segment_length_um = 300.0;
    let text = netlist::unit(&d, "test").unwrap();
    let devices: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(devices.len(), 4);
    for line in devices {
        assert!(line.contains(" sky130_fd_pr__res_high_po_1p41 "), "{line}");
        assert!(line.ends_with(" l=300.16"), "{line}");
        assert!(line.split_whitespace().nth(3) == Some("VSS"), "{line}");
    }
}

#[test]
fn unit_chain_runs_from_a_to_b() {
    let text = netlist::unit(&design(), "test").unwrap();
    let nodes: Vec<(String, String)> = text
        .lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            (f[1].to_string(), f[2].to_string())
        })
        .collect();
    assert_eq!(nodes.first().unwrap().0, "A");
    assert_eq!(nodes.last().unwrap().1, "B");
    for pair in nodes.windows(2) {
        assert_eq!(pair[0].1, pair[1].0);
    }
}

#[test]
fn wider_unit_takes_its_own_device_name() {
    let mut d = design();
    d.unit.width_um = 2.85;
    let text = netlist::unit(&d, "test").unwrap();
    assert!(text.contains(" sky130_fd_pr__res_high_po_2p85 "), "{text}");
}

#[test]
fn every_port_present() {
    let d = design();
    assert_eq!(ports(&netlist::unit(&d, "t").unwrap()), netlist::UNIT_PORTS);
    assert_eq!(ports(&netlist::switch(&d, "t").unwrap()), netlist::SWITCH_PORTS);
    let text = netlist::switch(&d, "t").unwrap();
    for port in netlist::SWITCH_PORTS {
        let used = text.lines().filter(|l| l.starts_with('X')).any(|l| l.split_whitespace().any(|w| w == port));
        assert!(used, "port {port} drives no device");
    }
}

#[test]
fn leg_is_two_units_and_the_switch() {
    let text = netlist::leg(&design(), "t").unwrap();
    assert_eq!(ports(&text), netlist::LEG_PORTS);
    let instances: Vec<Vec<&str>> =
        text.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().collect()).collect();
    assert_eq!(instances.len(), 3);
    assert_eq!(instances[0], ["XU1", "TOP", "MID", "VSS", netlist::UNIT]);
    assert_eq!(instances[1], ["XU2", "MID", "OUT", "VSS", netlist::UNIT]);
    assert_eq!(instances[2], ["XS", "D", "VREFH", "VREFL", "OUT", "VDD", "VSS", netlist::SWITCH]);
}

/// Subcircuits of our own, on which ngspice can drop an m=.
const OWN: [&str; 8] = ["unit_res", "leg_switch", "leg", "decoder", "dac12", "inv", "nand2", "nor2"];

#[test]
fn no_multiplier_on_own_subcircuits() {
    for (cell, text) in netlist::all(&design(), "t").unwrap() {
        for line in text.lines().filter(|l| l.starts_with('X')) {
            let words: Vec<&str> = line.split_whitespace().collect();
            let model = words.iter().rev().find(|w| !w.contains('=')).unwrap();
            let multiplier = words.iter().find(|w| w.to_lowercase().starts_with("m="));
            if OWN.contains(model) {
                assert!(multiplier.is_none(), "{cell}: {line}");
            } else if let Some(m) = multiplier {
                // a kit device's m comes with the same mult, which sets its mismatch
                let mult = words.iter().find(|w| w.starts_with("mult=")).unwrap_or_else(|| panic!("{cell}: {line}"));
                assert_eq!(m[2..], mult[5..], "{cell}: {line}");
            }
        }
    }
}

#[test]
fn switch_devices_at_design_sizes() {
    let mut d = design();
    d.switch.vrefh_pfet_w_um = 17.5;
    d.switch.vrefh_nfet_w_um = 0.42;
    d.switch.vrefl_nfet_w_um = 4.0;
    d.switch.vrefl_pfet_w_um = 0.5;
    d.switch.l_um = 0.18;
    let text = netlist::switch(&d, "t").unwrap();
    let lines = |name: &str| -> Vec<String> {
        text.lines().filter(|l| l.split_whitespace().next().is_some_and(|n| n == name || n.starts_with(&format!("{name}_")))).map(str::to_string).collect()
    };

    // each device at its own width: a 4 um nfet is one finger, a 17.5 um pfet
    // five fingers of 3.5 um, as the tiler draws them
    assert_eq!(lines("XMN3"), ["XMN3 OUT DP VREFH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18"]);
    assert_eq!(lines("XMP3"), ["XMP3 OUT DN VREFH VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 m=5 mult=5"]);
    assert_eq!(lines("XMN4"), ["XMN4 OUT DN VREFL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18"]);
    assert_eq!(lines("XMP4"), ["XMP4 OUT DP VREFL VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18"]);

    // 4.005 um is two fingers that differ by one grid step, so two instances
    d.switch.vrefh_pfet_w_um = 4.005;
    let text = netlist::switch(&d, "t").unwrap();
    let fingers: Vec<&str> = text.lines().filter(|l| l.starts_with("XMP3")).collect();
    assert_eq!(fingers, ["XMP3_1 OUT DN VREFH VDD sky130_fd_pr__pfet_01v8 w=2.005 l=0.18", "XMP3_2 OUT DN VREFH VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18"]);
}

#[test]
fn finger_groups_add_up_to_the_width() {
    for width in [0.42, 3.5, 4.0, 4.005, 7.0, 17.5, 31.995, 32.0] {
        let groups = netlist::finger_groups(width);
        let total: f64 = groups.iter().map(|(w, n)| w * *n as f64).sum();
        assert!((total - width).abs() < 1e-9, "{width}: {groups:?}");
        assert!(groups.len() <= 2 && groups.iter().all(|(w, _)| *w <= 4.0), "{width}: {groups:?}");
    }
}

#[test]
fn nokit_fails_and_writes_nothing() {
    let out = std::env::temp_dir().join(format!("delrung-nokit-{}", std::process::id()));
    let status = Command::new(env!("CARGO_BIN_EXE_delrung"))
        .args(["netlist", "--design", "tests/cases/design/nokit.toml", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(!status.status.success());
    let message = String::from_utf8_lossy(&status.stderr);
    assert!(message.contains("nokit"), "{message}");
    assert!(!out.exists());
}

#[test]
fn bad_design_writes_no_layout() {
    for case in ["missing_key", "wrong_type", "garbled", "nokit"] {
        let out = std::env::temp_dir().join(format!("delrung-{case}-{}", std::process::id()));
        let status = Command::new(env!("CARGO_BIN_EXE_delrung"))
            .args(["tile", "--script-only", "--design", &format!("tests/cases/design/{case}.toml"), "--out"])
            .arg(&out)
            .output()
            .unwrap();
        assert!(!status.status.success(), "{case} accepted");
        assert!(!out.exists(), "{case} wrote {}", out.display());
    }
}
