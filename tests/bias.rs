use delrung::bias::{self, Bias, GmId};
use delrung::design::Design;
use delrung::kit::Kit;
use delrung::models::{Device, Models, MosMismatch};
use delrung::netlist;
use delrung::study::bias::{self as study, Figures, Screen, HEADROOM_V};
use std::path::Path;

mod design_text;
use design_text::{default_text, with, without};

fn design() -> Design {
    Design::load(Path::new("design/dac12.toml")).unwrap()
}

fn bias() -> Bias {
    design().bias.unwrap()
}

fn models() -> Models {
    Models::load(Kit::Sky130).unwrap()
}

// each limit of the [bias] table: (key, just inside, just past)
const LIMITS: [(&str, &str, &str); 21] = [
    ("bias.reference_ua", "4.0", "10.001"),
    ("bias.reference_ua", "1.0", "0.499"),
    ("bias.output_ua", "0.5", "2.001"),
    ("bias.output_ua", "2.0", "0.4"),
    ("bias.core_w_um", "40.0", "40.005"),
    ("bias.core_w_um", "0.42", "0.415"),
    ("bias.core_w_um", "1.705", "1.701"),
    ("bias.core_l_um", "4.0", "4.005"),
    ("bias.core_l_um", "0.15", "0.145"),
    ("bias.core_ratio", "16", "17"),
    ("bias.core_ratio", "2", "1"),
    ("bias.pfet_w_um", "20.0", "20.005"),
    ("bias.pfet_l_um", "20.0", "20.005"),
    ("bias.pfet_l_um", "0.5", "0.495"),
    ("bias.nfet_w_um", "0.42", "0.415"),
    ("bias.nfet_l_um", "20.0", "20.005"),
    ("bias.resistor.w_um", "5.0", "5.005"),
    ("bias.resistor.w_um", "0.42", "0.415"),
    ("bias.resistor.l_um", "1000.0", "1000.005"),
    ("bias.resistor.l_um", "1.0", "0.995"),
    ("bias.resistor.device", "\"res_generic_nd\"", "\"res_generic_pd\""),
];

#[test]
fn bias_limits_hold_at_both_sides() {
    for (key, inside, past) in LIMITS {
        Design::parse(&with(key, inside)).unwrap_or_else(|e| panic!("{key} = {inside} refused: {e:#}"));
        let message = format!("{:#}", Design::parse(&with(key, past)).expect_err(&format!("{key} = {past} accepted")));
        let named = key.replace("bias.resistor.", "");
        assert!(message.contains(&named) || message.contains(key), "{key} = {past}: {message}");
    }
}

#[test]
fn reference_up_to_its_limit() {
    let text = with("bias.reference_ua", "10.0").replace("output_ua = 1.0", "output_ua = 2.5");
    Design::parse(&text).unwrap();
    let text = with("bias.reference_ua", "10.005").replace("output_ua = 1.0", "output_ua = 2.50125");
    assert!(format!("{:#}", Design::parse(&text).unwrap_err()).contains("bias.reference_ua"));
}

#[test]
fn refused_resistors_are_named() {
    for device in ["res_iso_pw", "res_xhigh_po", "nokit_resistor"] {
        let message = format!("{:#}", Design::parse(&with("bias.resistor.device", &format!("\"{device}\""))).unwrap_err());
        assert!(message.contains(device), "{message}");
    }
    let poly = with("bias.resistor.device", "\"res_high_po\"");
    let message = format!("{:#}", Design::parse(&poly).unwrap_err());
    assert!(message.contains("w_um") && message.contains("widths"), "{message}");
}

#[test]
fn every_bias_key_is_needed() {
    for key in [
        "bias.reference_ua",
        "bias.output_ua",
        "bias.core_w_um",
        "bias.core_l_um",
        "bias.core_ratio",
        "bias.pfet_w_um",
        "bias.pfet_l_um",
        "bias.nfet_w_um",
        "bias.nfet_l_um",
        "bias.resistor.device",
        "bias.resistor.w_um",
        "bias.resistor.l_um",
    ] {
        let name = key.rsplit_once('.').unwrap().1;
        let message = format!("{:#}", Design::parse(&without(key)).expect_err(&format!("no {key} accepted")));
        assert!(message.contains(name), "{key}: {message}");
    }
}

#[test]
fn no_bias_table_fails_the_netlist() {
    let text = default_text();
    let cut = &text[..text.find("[bias]").unwrap()];
    let design = Design::parse(cut).unwrap();
    let message = format!("{:#}", netlist::all(&design, "t").unwrap_err());
    assert!(message.contains("[bias]"), "{message}");
}

#[test]
fn output_must_divide_the_reference() {
    let text = with("bias.output_ua", "0.75");
    let message = format!("{:#}", Design::parse(&text).unwrap_err());
    assert!(message.contains("output_ua"), "{message}");
}

#[test]
fn design_file_round_trips_with_bias() {
    let design = design();
    assert_eq!(Design::parse(&design.to_toml(&["header".into()])).unwrap(), design);
}

#[test]
fn netlist_holds_every_branch() {
    let b = bias();
    let text = bias::netlist(&b, Kit::Sky130, "t").unwrap();
    let ports = bias::ports();
    assert_eq!(ports[0], "IBN3");
    assert_eq!(ports[7], "IBP0");
    assert_eq!(text.lines().nth(1).unwrap(), format!(".subckt ibias {}", ports.join(" ")));
    let count = |prefix: &str| text.lines().filter(|l| l.starts_with(prefix)).count();
    assert_eq!(count("XM1 "), 1);
    assert_eq!(count("XM2_"), b.core_ratio as usize);
    assert_eq!(count("XM3_"), b.units());
    assert_eq!(count("XM4_"), b.units());
    assert_eq!(count("XMN"), 4);
    assert_eq!(count("XMP"), 4);
    assert_eq!(count("XMS"), 5);
    assert_eq!(count("XR"), b.resistor.len());
    for line in text.lines().filter(|l| l.starts_with('X')) {
        assert!(!line.to_lowercase().contains(" m="), "{line}");
        let model = line.split_whitespace().find(|w| w.starts_with("sky130_fd_pr__")).unwrap();
        assert!(
            ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_generic_nd"].contains(&model)
                || model.starts_with("sky130_fd_pr__res_high_po_"),
            "{line}"
        );
    }
    // IBN mirrors the strong-inversion diode VND, IBP the core's PMOS diode
    assert!(text.contains("XMN0 IBN0 VND VSS VSS"));
    assert!(text.contains("XMP0 IBP0 VGP VDD VDD"));
    assert!(text.contains("XM6 VND VND VSS VSS"));
}

#[test]
fn committed_bias_decks_are_the_generator_s() {
    let b = bias();
    for (name, text) in [
        ("mirror", bias::mirror_deck(&b, Kit::Sky130, "design/dac12.toml").unwrap()),
        ("tempco", bias::tempco_deck(&b, Kit::Sky130, "design/dac12.toml").unwrap()),
    ] {
        let committed = std::fs::read_to_string(format!("benches/{name}.sp")).unwrap();
        assert_eq!(committed, text, "benches/{name}.sp differs from `delrung bias decks`; run make decks");
    }
}

#[test]
fn mirror_deck_prints_one_row_figure() {
    let text = bias::mirror_deck(&bias(), Kit::Sky130, "t").unwrap();
    assert_eq!(text.lines().filter(|l| *l == "print error_pct").count(), 1);
    assert!(text.contains("let error_pct = ibn0_pct"));
    for k in 0..4 {
        assert!(text.contains(&format!("print ibn{k}_pct")) && text.contains(&format!("print ibp{k}_pct")));
    }
}

#[test]
fn resistor_copy_refuses_a_resistor_with_mismatch() {
    let mut b = bias();
    b.resistor[0] = bias::Segment { device: "res_high_po".into(), w_um: 1.41, l_um: 100.0 };
    assert!(bias::netlist(&b, Kit::Sky130, "t").is_ok());
    let message = format!("{:#}", bias::resistor_copy(&b, Kit::Sky130, "rc").unwrap_err());
    assert!(message.contains("mismatch"), "{message}");
}

#[test]
fn spread_by_hand() {
    let pmos = MosMismatch { vth_v: 0.5e-3, beta: 0.0 };
    let nmos = MosMismatch { vth_v: 0.3e-3, beta: 0.0 };
    let g = GmId { pmos_diode: 8.0, pmos_copy: 9.0, nmos_diode: 11.0, nmos_copy: 12.0 };
    let s = bias::spread(2, pmos, nmos, g).unwrap();
    let p = (9.0 * 0.5e-3_f64).powi(2) + (8.0 * 0.5e-3_f64).powi(2) / 2.0;
    let n = (12.0 * 0.3e-3_f64).powi(2) + (11.0 * 0.3e-3_f64).powi(2);
    assert!((s.ibp_pct - 300.0 * p.sqrt()).abs() < 1e-12);
    assert!((s.ibn_pct - 300.0 * (p + n).sqrt()).abs() < 1e-12);
    // a current-factor sigma adds in quadrature on every device
    let with_beta = bias::spread(2, MosMismatch { beta: 1e-3, ..pmos }, nmos, g).unwrap();
    assert!((with_beta.ibp_pct - 300.0 * (p + 1e-6 * 1.5).sqrt()).abs() < 1e-12);
    // a missing or garbled figure fails
    for bad in [f64::NAN, 0.0, -8.0] {
        assert!(bias::spread(2, pmos, nmos, GmId { pmos_copy: bad, ..g }).is_err());
        assert!(bias::spread(2, MosMismatch { vth_v: bad, beta: 0.0 }, nmos, g).is_err());
    }
    assert!(bias::spread(0, pmos, nmos, g).is_err());
}

#[test]
fn kit_mos_mismatch_is_threshold_alone() {
    let models = models();
    for (device, w, l) in [(Device::Nfet, 6.19, 20.0), (Device::Pfet, 8.72, 16.0)] {
        let m = models.mos_mismatch(device, w, l).unwrap();
        assert_eq!(m.beta, 0.0);
        assert_eq!(m.vth_v, models.vth_sigma(device, w, l).unwrap());
    }
    let pfet = 5.856e-3 / (8.72_f64 * 16.0).sqrt();
    assert!((models.mos_mismatch(Device::Pfet, 8.72, 16.0).unwrap().vth_v - pfet).abs() < 1e-12);
}

#[test]
fn sizing_takes_the_narrowest_unit_that_keeps_its_stage() {
    let models = models();
    let input: delrung::sizing::Input = delrung::sizing::Input::load(Path::new("design/sizing.toml")).unwrap();
    let b = bias::size(&models, &input.bias).unwrap();
    assert_eq!(b, bias());
    let stage = (input.bias.mirror_3sigma_pct / 300.0).powi(2) / 2.0;
    let variance = |device, w: f64, l, gm_id: f64, copies: f64| {
        let s = models.mos_mismatch(device, w, l).unwrap();
        copies * (gm_id * s.vth_v).powi(2)
    };
    let copies_p = 1.0 + 1.0 / b.units() as f64;
    assert!(variance(Device::Pfet, b.pfet_w_um, b.pfet_l_um, input.bias.pfet_gm_id, copies_p) <= stage);
    assert!(variance(Device::Pfet, b.pfet_w_um - 0.01, b.pfet_l_um, input.bias.pfet_gm_id, copies_p) > stage);
    assert!(variance(Device::Nfet, b.nfet_w_um, b.nfet_l_um, input.bias.nfet_gm_id, 2.0) <= stage);
    assert!(variance(Device::Nfet, b.nfet_w_um - 0.01, b.nfet_l_um, input.bias.nfet_gm_id, 2.0) > stage);
    let sized = bias::sized_spread(&models, &b, &input.bias).unwrap();
    assert!(sized.ibn_pct <= input.bias.mirror_3sigma_pct + 1e-9, "{sized:?}");
    // a target no unit of the kit's range can meet fails
    let mut tight = input.bias.clone();
    tight.mirror_3sigma_pct = 0.1;
    assert!(bias::size(&models, &tight).is_err());
}

fn figures(spread: f64, headroom: f64, mirror: f64) -> Figures {
    Figures { spread_pct: spread, headroom_v: headroom, mirror_pct: mirror }
}

#[test]
fn pick_takes_the_least_spread_in_either_order() {
    let a = figures(7.6, 0.13, 2.1);
    let b = figures(9.5, 0.16, 2.1);
    assert_eq!(study::pick(&[a, b], 3.0).unwrap(), 0);
    assert_eq!(study::pick(&[b, a], 3.0).unwrap(), 1);
    // equal spreads keep the first
    assert_eq!(study::pick(&[b, b], 3.0).unwrap(), 0);
}

#[test]
fn pick_keeps_the_mirror_row_and_the_headroom() {
    let best = figures(7.6, 0.13, 2.1);
    let other = figures(9.5, 0.16, 2.1);
    for (bad, why) in [(figures(7.0, 0.13, 3.01), "mirror"), (figures(7.0, HEADROOM_V - 1e-3, 2.1), "headroom")] {
        assert_eq!(study::pick(&[bad, other], 3.0).unwrap(), 1, "{why}");
        assert_eq!(study::pick(&[other, bad], 3.0).unwrap(), 0, "{why}");
    }
    assert_eq!(study::pick(&[figures(7.0, HEADROOM_V, 3.0), best], 3.0).unwrap(), 0);
    assert!(study::pick(&[figures(7.0, 0.13, 3.5)], 3.0).is_err());
    assert!(study::pick(&[], 3.0).is_err());
}

#[test]
fn pick_fails_on_a_garbled_figure() {
    let good = figures(7.6, 0.13, 2.1);
    for bad in [figures(f64::NAN, 0.13, 2.1), figures(7.0, f64::NAN, 2.1), figures(7.0, 0.13, f64::INFINITY), figures(-1.0, 0.13, 2.1)] {
        assert!(study::pick(&[good, bad], 3.0).is_err(), "{bad:?}");
        assert!(study::pick(&[bad, good], 3.0).is_err(), "{bad:?}");
    }
}

#[test]
fn screen_limits() {
    let screen = |voltage: f64, step: f64| Screen { device: "x", ohm: 1e4, voltage, step };
    assert!(screen(study::SCREEN_VOLTAGE, study::SCREEN_STEP).passes());
    assert!(screen(-study::SCREEN_VOLTAGE, 0.0).passes());
    assert!(!screen(study::SCREEN_VOLTAGE * 1.01, 0.0).passes());
    assert!(!screen(-study::SCREEN_VOLTAGE * 1.01, 0.0).passes());
    assert!(!screen(0.0, study::SCREEN_STEP * 1.01).passes());
    assert!(!screen(f64::NAN, 0.0).passes());
}

#[test]
fn the_pick_must_be_the_design_s() {
    let b = bias();
    assert!(study::matches(&b, &b, 5e-3).is_ok());
    let mut longer = b.clone();
    longer.resistor[0].l_um *= 1.0049;
    assert!(study::matches(&longer, &b, 5e-3).is_ok());
    longer.resistor[0].l_um = b.resistor[0].l_um * 1.0051;
    assert!(study::matches(&longer, &b, 5e-3).is_err());
    let mut other = b.clone();
    other.core_ratio = 4;
    assert!(study::matches(&other, &b, 5e-3).is_err());
    let mut mixed = b.clone();
    mixed.resistor.push(bias::Segment { device: "res_high_po".into(), w_um: 1.41, l_um: 40.0 });
    assert!(study::matches(&mixed, &b, 5e-3).is_err());
}

#[test]
fn sizing_gm_id_must_hold_at_tt() {
    let input = delrung::sizing::Input::load(Path::new("design/sizing.toml")).unwrap().bias;
    let at = |p: f64, n: f64| GmId { pmos_diode: p, pmos_copy: p, nmos_diode: n, nmos_copy: n };
    let (p, n) = (input.pfet_gm_id, input.nfet_gm_id);
    assert!(study::gm_id_agrees(&at(p, n), &input, 0.02).is_ok());
    for (gp, gn) in [(p * 1.0199, n), (p, n * 0.9801)] {
        assert!(study::gm_id_agrees(&at(gp, gn), &input, 0.02).is_ok(), "{gp} {gn}");
    }
    for (gp, gn) in [(p * 1.0201, n), (p * 0.9799, n), (p, n * 1.0201), (p, n * 0.9799), (f64::NAN, n)] {
        assert!(study::gm_id_agrees(&at(gp, gn), &input, 0.02).is_err(), "{gp} {gn}");
    }
}

/// The start-up branch's current once the loop runs, from the study's
/// operating point, against a second simulation of the branch alone with its
/// gate lines held at that point's voltages.
#[test]
fn startup_current_by_a_second_simulation() {
    let spec = delrung::spec::Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let tt = spec.corner("tt").unwrap();
    let b = bias();
    let folder = std::env::temp_dir().join(format!("delrung-startup-{}", std::process::id()));
    let point = study::point(&b, Kit::Sky130, tt, &folder.join("point")).unwrap();
    let mut deck = format!("start-up branch alone\n{}", Kit::Sky130.spice_header(tt).unwrap());
    deck.push_str(&format!("VDD VDD 0 {{vdd}}\nVGP VGP 0 {}\nVGN VGN 0 {}\n", point.vgp_v, point.vgn_v));
    for (name, d, g, s, nfet, w, l) in bias::STARTUP {
        let (model, body) = if nfet { ("sky130_fd_pr__nfet_01v8", "0") } else { ("sky130_fd_pr__pfet_01v8", "VDD") };
        let node = |n: &str| if n == "VSS" { "0".to_string() } else { n.to_string() };
        deck.push_str(&format!("{name} {} {} {} {body} {model} w={w} l={l}\n", node(d), node(g), node(s)));
    }
    let id = |name: &str, model: &str| format!("abs(@m.{name}.msky130_fd_pr__{model}_01v8[id])");
    deck.push_str(&format!(
        ".control\nop\nlet drawn_na = 1e9 * ({} + {} + {})\nprint drawn_na\nlet supply_na = -1e9 * i(VDD)\nprint supply_na\n.endc\n.end\n",
        id("xms2", "pfet"),
        id("xms4", "pfet"),
        id("xms5", "nfet")
    ));
    let text = delrung::switches::run_as_signoff(&deck, &folder.join("alone"), "drawn_na").unwrap();
    let alone: f64 = text.lines().find_map(|l| l.strip_prefix("drawn_na = ")).unwrap().trim().parse().unwrap();
    let supply: f64 = text.lines().find_map(|l| l.strip_prefix("supply_na = ")).unwrap().trim().parse().unwrap();
    println!("start-up current: {:.4e} nA in the block, {alone:.4e} nA alone, {supply:.4e} nA from VDD alone", point.startup_na);
    assert!(point.startup_na > 0.0 && point.startup_na < 1.0, "{}", point.startup_na);
    assert!((alone / point.startup_na - 1.0).abs() < 0.2, "{alone} against {}", point.startup_na);
}
