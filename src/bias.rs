//! The bias block ibias: a beta multiplier in moderate inversion, a start-up
//! branch that is off once the loop runs, and a bank of four sinking and four
//! sourcing outputs. Every output mirrors a strong-inversion diode, so IBP is
//! one PMOS stage from the resistor current and IBN two, through a PMOS unit
//! into an NMOS diode of its own.

use crate::design::{on_grid, within};
use crate::kit::Kit;
use crate::models::{Device, Models, MosMismatch};
use crate::netlist::number;
use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;
use std::fmt::Write;

pub const CELL: &str = "ibias";
pub const OUTPUTS: usize = 4;

/// Ports of ibias, IBN[3:0] and IBP[3:0] from their MSB down.
pub fn ports() -> Vec<String> {
    let mut ports: Vec<String> = (0..OUTPUTS).rev().map(|k| format!("IBN{k}")).collect();
    ports.extend((0..OUTPUTS).rev().map(|k| format!("IBP{k}")));
    ports.extend(["VDD", "VSS"].map(String::from));
    ports
}

/// The [bias] table of the design file.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    /// Resistor current the block is designed for.
    pub reference_ua: f64,
    /// Current of every output; the reference is a whole number of outputs.
    pub output_ua: f64,
    /// Width and length of the core's NMOS diode; its partner is
    /// `core_ratio` devices of the same size.
    pub core_w_um: f64,
    pub core_l_um: f64,
    pub core_ratio: u32,
    /// Mirror units, each carrying one output's current.
    pub pfet_w_um: f64,
    pub pfet_l_um: f64,
    pub nfet_w_um: f64,
    pub nfet_l_um: f64,
    /// The core resistor, segments in series from the partner's source to VSS.
    pub resistor: Vec<Segment>,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Segment {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
}

/// Kit resistors the bias block may use. ngspice does not apply the models of
/// res_generic_pd and res_iso_pw in full (doc/bias.md), and Magic has no
/// n-well resistor device, so those are refused.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Resistor {
    Diffusion,
    Poly,
}

impl Resistor {
    pub fn named(name: &str) -> Result<Resistor> {
        match name.trim_start_matches("sky130_fd_pr__") {
            "res_generic_nd" => Ok(Resistor::Diffusion),
            "res_high_po" => Ok(Resistor::Poly),
            other => bail!("resistor \"{other}\" is not res_generic_nd or res_high_po"),
        }
    }
}

pub const REFERENCE_UA: (f64, f64) = (0.5, 10.0);
pub const UNITS: (u32, u32) = (1, 4);
pub const CORE_W_UM: (f64, f64) = (0.42, 40.0);
pub const CORE_L_UM: (f64, f64) = (0.15, 4.0);
pub const CORE_RATIO: (u32, u32) = (2, 16);
/// The kit's MOS bins end at 20 um of length.
pub const MIRROR_W_UM: (f64, f64) = (0.42, 20.0);
pub const MIRROR_L_UM: (f64, f64) = (0.5, 20.0);
pub const DIFFUSION_W_UM: (f64, f64) = (0.42, 5.0);
pub const SEGMENT_L_UM: (f64, f64) = (1.0, 1000.0);
pub const SEGMENTS: (usize, usize) = (1, 3);

fn dimension(key: &str, value: f64, range: (f64, f64)) -> Result<()> {
    within(key, value, range)?;
    on_grid(key, value)
}

impl Bias {
    pub fn check(&self) -> Result<()> {
        within("bias.reference_ua", self.reference_ua, REFERENCE_UA)?;
        within("bias.output_ua", self.output_ua, (REFERENCE_UA.0 / UNITS.1 as f64, REFERENCE_UA.1))?;
        let units = self.reference_ua / self.output_ua;
        if (units - units.round()).abs() > 1e-9 || units.round() < UNITS.0 as f64 || units.round() > UNITS.1 as f64 {
            bail!(
                "bias.output_ua = {} does not divide bias.reference_ua = {} into {} to {} outputs",
                self.output_ua,
                self.reference_ua,
                UNITS.0,
                UNITS.1
            );
        }
        dimension("bias.core_w_um", self.core_w_um, CORE_W_UM)?;
        dimension("bias.core_l_um", self.core_l_um, CORE_L_UM)?;
        if self.core_ratio < CORE_RATIO.0 || self.core_ratio > CORE_RATIO.1 {
            bail!("bias.core_ratio = {} is outside {} to {}", self.core_ratio, CORE_RATIO.0, CORE_RATIO.1);
        }
        dimension("bias.pfet_w_um", self.pfet_w_um, MIRROR_W_UM)?;
        dimension("bias.pfet_l_um", self.pfet_l_um, MIRROR_L_UM)?;
        dimension("bias.nfet_w_um", self.nfet_w_um, MIRROR_W_UM)?;
        dimension("bias.nfet_l_um", self.nfet_l_um, MIRROR_L_UM)?;
        let count = self.resistor.len();
        if count < SEGMENTS.0 || count > SEGMENTS.1 {
            bail!("bias.resistor holds {count} segments, not {} to {}", SEGMENTS.0, SEGMENTS.1);
        }
        for (k, segment) in self.resistor.iter().enumerate() {
            let key = |name: &str| format!("bias.resistor[{k}].{name}");
            let kind = Resistor::named(&segment.device).with_context(|| key("device"))?;
            match kind {
                Resistor::Diffusion => dimension(&key("w_um"), segment.w_um, DIFFUSION_W_UM)?,
                Resistor::Poly => {
                    if !crate::design::UNIT_WIDTHS_UM.iter().any(|w| (w - segment.w_um).abs() < 1e-9) {
                        bail!("{} = {} is not one of the widths drawn ({:?})", key("w_um"), segment.w_um, crate::design::UNIT_WIDTHS_UM);
                    }
                }
            }
            dimension(&key("l_um"), segment.l_um, SEGMENT_L_UM)?;
        }
        Ok(())
    }

    /// Mirror units in the core's PMOS diode.
    pub fn units(&self) -> usize {
        (self.reference_ua / self.output_ua).round() as usize
    }

    /// Each output's design ratio to the resistor current.
    pub fn ratio(&self) -> f64 {
        self.output_ua / self.reference_ua
    }

    pub fn toml(&self) -> String {
        let mut s = String::new();
        writeln!(s, "[bias]").unwrap();
        for (key, value) in [
            ("reference_ua", self.reference_ua),
            ("output_ua", self.output_ua),
            ("core_w_um", self.core_w_um),
            ("core_l_um", self.core_l_um),
        ] {
            writeln!(s, "{key} = {value:?}").unwrap();
        }
        writeln!(s, "core_ratio = {}", self.core_ratio).unwrap();
        for (key, value) in [
            ("pfet_w_um", self.pfet_w_um),
            ("pfet_l_um", self.pfet_l_um),
            ("nfet_w_um", self.nfet_w_um),
            ("nfet_l_um", self.nfet_l_um),
        ] {
            writeln!(s, "{key} = {value:?}").unwrap();
        }
        for segment in &self.resistor {
            writeln!(s, "\n[[bias.resistor]]\ndevice = \"{}\"\nw_um = {:?}\nl_um = {:?}", segment.device, segment.w_um, segment.l_um).unwrap();
        }
        s
    }
}

/// A kit resistor instance between two nets.
fn resistor_line(kit: Kit, name: &str, a: &str, b: &str, body: &str, segment: &Segment) -> Result<String> {
    Ok(match Resistor::named(&segment.device)? {
        Resistor::Diffusion => {
            format!("{name} {a} {b} {body} sky130_fd_pr__res_generic_nd w={} l={}", number(segment.w_um), number(segment.l_um))
        }
        Resistor::Poly => {
            let length = kit.res_extracted_length_um(segment.l_um);
            format!("{name} {a} {b} {body} {} l={}", kit.res_high_po(segment.w_um), number(length))
        }
    })
}

/// Start-up devices as (name, drain, gate, source, nfet, w, l). SU is low
/// while the loop is off, pulled there by MS1 as long as VGP sits a
/// threshold above VGN, and MS2 lifts it once the core PMOS conduct. The
/// inverter's output SUB drives MS5, which pulls VGP down until then. With
/// the loop running MS1 and MS5 are off and SU rests at VDD, so the branch
/// carries no current.
pub const STARTUP: [(&str, &str, &str, &str, bool, f64, f64); 5] = [
    ("XMS1", "SU", "VGP", "VGN", true, 0.42, 1.0),
    ("XMS2", "SU", "VGP", "VDD", false, 0.42, 1.0),
    ("XMS3", "SUB", "SU", "VSS", true, 0.42, 0.5),
    ("XMS4", "SUB", "SU", "VDD", false, 0.84, 0.5),
    ("XMS5", "VGP", "SUB", "VSS", true, 1.0, 0.5),
];

/// ibias as a subcircuit.
pub fn netlist(bias: &Bias, kit: Kit, source: &str) -> Result<String> {
    bias.check()?;
    let (n, p) = (kit.nfet(), kit.pfet());
    let mut s = String::new();
    writeln!(s, "* {CELL}, written by delrung netlist from {source}")?;
    writeln!(s, ".subckt {CELL} {}", ports().join(" "))?;
    let core = format!("w={} l={}", number(bias.core_w_um), number(bias.core_l_um));
    let nunit = format!("w={} l={}", number(bias.nfet_w_um), number(bias.nfet_l_um));
    let punit = format!("w={} l={}", number(bias.pfet_w_um), number(bias.pfet_l_um));

    writeln!(s, "* core: NMOS diode, its partner of {} devices and the resistor", bias.core_ratio)?;
    writeln!(s, "XM1 VGN VGN VSS VSS {n} {core}")?;
    for k in 1..=bias.core_ratio {
        writeln!(s, "XM2_{k} VGP VGN VR VSS {n} {core}")?;
    }
    let count = bias.resistor.len();
    for (k, segment) in bias.resistor.iter().enumerate() {
        let a = if k == 0 { "VR".to_string() } else { format!("VR{k}") };
        let b = if k + 1 == count { "VSS".to_string() } else { format!("VR{}", k + 1) };
        writeln!(s, "{}", resistor_line(kit, &format!("XR{}", k + 1), &a, &b, "VSS", segment)?)?;
    }

    writeln!(s, "* core PMOS: the diode of the resistor branch and its copy into the NMOS diode")?;
    for k in 1..=bias.units() {
        writeln!(s, "XM3_{k} VGP VGP VDD VDD {p} {punit}")?;
    }
    for k in 1..=bias.units() {
        writeln!(s, "XM4_{k} VGN VGP VDD VDD {p} {punit}")?;
    }
    writeln!(s, "* strong-inversion NMOS diode of the sinking outputs, fed by one PMOS unit")?;
    writeln!(s, "XM5 VND VGP VDD VDD {p} {punit}")?;
    writeln!(s, "XM6 VND VND VSS VSS {n} {nunit}")?;
    writeln!(s, "* outputs")?;
    for k in (0..OUTPUTS).rev() {
        writeln!(s, "XMN{k} IBN{k} VND VSS VSS {n} {nunit}")?;
    }
    for k in (0..OUTPUTS).rev() {
        writeln!(s, "XMP{k} IBP{k} VGP VDD VDD {p} {punit}")?;
    }
    writeln!(s, "* start-up")?;
    for (name, d, g, src, nfet, w, l) in STARTUP {
        let (model, body) = if nfet { (n, "VSS") } else { (p, "VDD") };
        writeln!(s, "{name} {d} {g} {src} {body} {model} w={} l={}", number(w), number(l))?;
    }
    writeln!(s, ".ends {CELL}")?;
    Ok(s)
}

/// A copy of the core resistor in a bench, from net `top` to ground. The
/// benches divide the voltage across the core resistor by the copy's
/// resistance, which equals the core's own only for a resistor that the
/// kit gives no mismatch.
pub fn resistor_copy(bias: &Bias, kit: Kit, top: &str) -> Result<String> {
    let mut s = String::new();
    let count = bias.resistor.len();
    for (k, segment) in bias.resistor.iter().enumerate() {
        ensure!(
            Resistor::named(&segment.device)? == Resistor::Diffusion,
            "the benches' copy of the core resistor needs res_generic_nd, which carries no mismatch, not {}",
            segment.device
        );
        let a = if k == 0 { top.to_string() } else { format!("{top}_{k}") };
        let b = if k + 1 == count { "0".to_string() } else { format!("{top}_{}", k + 1) };
        writeln!(s, "{}", resistor_line(kit, &format!("XRC{}", k + 1), &a, &b, "0", segment)?)?;
    }
    Ok(s)
}

fn instance(name: &str, outputs: &[String], supply: &str) -> String {
    format!("{name} {} {supply} 0 {CELL}", outputs.join(" "))
}

fn output_sources(supply: &str) -> (Vec<String>, String) {
    let mut nets = Vec::new();
    let mut s = String::new();
    for kind in ["ibn", "ibp"] {
        for k in (0..OUTPUTS).rev() {
            let net = format!("{kind}{k}");
            writeln!(s, "V{} {net} 0 {{{supply}/2}}", net.to_uppercase()).unwrap();
            nets.push(net);
        }
    }
    (nets, s)
}

/// A bench's title, notes, supply, outputs at mid-supply, ibias as XB and
/// the copy of its resistor at 50 mV on VRC; with the output nets.
fn bench_head(bias: &Bias, kit: Kit, title: &str, source: &str, notes: &[String]) -> Result<(String, Vec<String>)> {
    bias.check()?;
    let mut s = String::new();
    writeln!(s, "{title}")?;
    writeln!(s, "* Generated by `delrung bias decks` from {source}; do not edit.")?;
    for note in notes {
        writeln!(s, "* {note}")?;
    }
    writeln!(s, "\nVDD vdd 0 {{vdd}}")?;
    let (nets, sources) = output_sources("vdd");
    s.push_str(&sources);
    writeln!(s, "{}\n", instance("XB", &nets, "vdd"))?;
    writeln!(s, "* copy of the core resistor")?;
    writeln!(s, "VRC rc 0 0.05")?;
    s.push_str(&resistor_copy(bias, kit, "rc")?);
    Ok((s, nets))
}

/// An output's current out of the block: IBN sinks from its source and IBP
/// sources into it.
fn output_current(net: &str) -> String {
    let sign = if net.starts_with("ibn") { "-" } else { "" };
    format!("{sign}i(V{})", net.to_uppercase())
}

/// The output whose error the mirror bench prints as error_pct.
pub const MIRROR_ROW_OUTPUT: &str = "ibn0";

/// The mirror bench: every output at mid-supply, each against its design
/// ratio of the resistor current, in percent of its design current.
pub fn mirror_deck(bias: &Bias, kit: Kit, source: &str) -> Result<String> {
    let notes = [
        "Every output is held at mid-supply and compared with its design ratio".to_string(),
        format!("({}) of the resistor current, which is the voltage on VR over a copy", number(bias.ratio())),
        "of the core resistor at 50 mV. It reads VR and VGP of ibias by their schematic names.".to_string(),
    ];
    let (mut s, nets) = bench_head(bias, kit, "Mirror bench of ibias", source, &notes)?;
    writeln!(s, "\n.control\nop")?;
    writeln!(s, "let reference = v(xb.vr) * -i(VRC) / 0.05")?;
    writeln!(s, "let reference_ua = reference * 1e6\nprint reference_ua")?;
    for net in &nets {
        writeln!(s, "let {net}_pct = 100 * ({} / ({} * reference) - 1)\nprint {net}_pct", output_current(net), number(bias.ratio()))?;
    }
    // signoff's statistic takes one value a sample, so the row judges IBN0,
    // two stages from the resistor; tests/hand/mirror.py takes every output
    writeln!(s, "let error_pct = {MIRROR_ROW_OUTPUT}_pct\nprint error_pct")?;
    writeln!(s, "let core_vds_v = v(xb.vgp) - v(xb.vr)\nprint core_vds_v")?;
    writeln!(s, ".endc\n.end")?;
    Ok(s)
}

/// Point of the tempco sweep at 27 C.
pub const AT_27: usize = 67;

/// The tempco bench: every output from -40 to 125 C against its value at
/// 27 C. The copy of the resistor leaks through its junctions at the hot
/// end, so the resistor current is printed only at 27 C.
pub fn tempco_deck(bias: &Bias, kit: Kit, source: &str) -> Result<String> {
    let notes = [
        "Every output at mid-supply, swept from -40 to 125 C in steps of 1 C,",
        "against the sweep's point at 27 C. Each spread is the largest deviation",
        "from that point, in percent; hot_pct and cold_pct are IBN0's at the ends.",
        "reference_ua is the resistor current at 27 C, the voltage on VR (read by",
        "its schematic name) over a copy of the core resistor.",
    ]
    .map(String::from);
    let (mut s, nets) = bench_head(bias, kit, "Temperature bench of ibias", source, &notes)?;
    let currents: Vec<(String, String)> = nets.iter().map(|net| (net.clone(), output_current(net))).collect();
    // signoff holds a deck to its corner's temperature, so the 27 C point
    // is taken from the sweep itself
    writeln!(s, "\n.control\ndc temp -40 125 1")?;
    writeln!(s, "if abs(\"temp-sweep\"[{AT_27}] - 27) > 1e-9\n  echo \"Error: tempco: point {AT_27} of the sweep is not 27 C\"\n  quit 1\nend")?;
    for (name, expression) in &currents {
        writeln!(s, "let {name} = {expression}\nlet spread_pct = 100 * vecmax(abs({name} / {name}[{AT_27}] - 1))\nprint spread_pct")?;
    }
    writeln!(s, "let reference = v(xb.vr) * -i(VRC) / 0.05\nlet reference_ua = reference[{AT_27}] * 1e6\nprint reference_ua")?;
    writeln!(s, "let hot_pct = 100 * (ibn0[165] / ibn0[{AT_27}] - 1)\nprint hot_pct")?;
    writeln!(s, "let cold_pct = 100 * (ibn0[0] / ibn0[{AT_27}] - 1)\nprint cold_pct")?;
    writeln!(s, ".endc\n.end")?;
    Ok(s)
}

/// gm/Id of the devices an output's error comes from, at the operating point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GmId {
    /// The core's PMOS diode, each unit
    pub pmos_diode: f64,
    /// A PMOS unit that copies the diode: an IBP output or the feed of the NMOS diode
    pub pmos_copy: f64,
    pub nmos_diode: f64,
    pub nmos_copy: f64,
}

/// Predicted 3 sigma of each kind of output, in percent of its current.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub ibn_pct: f64,
    pub ibp_pct: f64,
}

fn unit_variance(gm_id: f64, sigma: MosMismatch) -> f64 {
    (gm_id * sigma.vth_v).powi(2) + sigma.beta.powi(2)
}

/// Each output's 3 sigma from the units' mismatch. The current of a unit
/// moves by gm/Id times its threshold shift plus its current-factor shift,
/// the diode's units share their shifts, and IBN carries the PMOS stage into
/// its NMOS diode as well as the NMOS stage.
pub fn spread(units: usize, pmos: MosMismatch, nmos: MosMismatch, gm_id: GmId) -> Result<Spread> {
    ensure!(units >= 1, "the PMOS diode needs at least one unit");
    for (name, value) in [
        ("pmos_diode", gm_id.pmos_diode),
        ("pmos_copy", gm_id.pmos_copy),
        ("nmos_diode", gm_id.nmos_diode),
        ("nmos_copy", gm_id.nmos_copy),
        ("pmos vth", pmos.vth_v),
        ("nmos vth", nmos.vth_v),
    ] {
        ensure!(value.is_finite() && value > 0.0, "{name} = {value} is not a positive figure");
    }
    ensure!(pmos.beta.is_finite() && pmos.beta >= 0.0 && nmos.beta.is_finite() && nmos.beta >= 0.0, "current-factor sigma must be zero or more");
    let pmos_stage = unit_variance(gm_id.pmos_copy, pmos) + unit_variance(gm_id.pmos_diode, pmos) / units as f64;
    let nmos_stage = unit_variance(gm_id.nmos_copy, nmos) + unit_variance(gm_id.nmos_diode, nmos);
    Ok(Spread { ibp_pct: 300.0 * pmos_stage.sqrt(), ibn_pct: 300.0 * (pmos_stage + nmos_stage).sqrt() })
}

/// What `delrung size` needs to size the mirror units.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Input {
    pub reference_ua: f64,
    pub output_ua: f64,
    pub core_w_um: f64,
    pub core_l_um: f64,
    pub core_ratio: u32,
    pub resistor: Vec<Segment>,
    pub pfet_l_um: f64,
    pub nfet_l_um: f64,
    /// gm/Id of a PMOS and an NMOS unit at the output current, at tt
    pub pfet_gm_id: f64,
    pub nfet_gm_id: f64,
    /// IBN's 3 sigma, split evenly between its PMOS and NMOS stages
    pub mirror_3sigma_pct: f64,
}

/// The narrowest unit on the 0.01 um grid whose stage keeps `variance`.
fn narrowest(models: &Models, device: Device, l_um: f64, gm_id: f64, copies: f64, variance: f64) -> Result<f64> {
    let mut w = MIRROR_W_UM.0;
    loop {
        let sigma = models.mos_mismatch(device, w, l_um)?;
        if copies * unit_variance(gm_id, sigma) <= variance {
            return Ok(w);
        }
        w = ((w + 0.01) * 100.0).round() / 100.0;
        ensure!(w <= MIRROR_W_UM.1, "no {} unit up to {} um wide at L = {l_um} um keeps its stage", device.name(), MIRROR_W_UM.1);
    }
}

/// The mirror units for IBN's 3 sigma target.
pub fn size(models: &Models, input: &Input) -> Result<Bias> {
    ensure!(input.mirror_3sigma_pct > 0.0 && input.mirror_3sigma_pct.is_finite(), "mirror_3sigma_pct = {}", input.mirror_3sigma_pct);
    let units = (input.reference_ua / input.output_ua).round();
    let stage = (input.mirror_3sigma_pct / 300.0).powi(2) / 2.0;
    let pfet_w_um = narrowest(models, Device::Pfet, input.pfet_l_um, input.pfet_gm_id, 1.0 + 1.0 / units, stage)?;
    let nfet_w_um = narrowest(models, Device::Nfet, input.nfet_l_um, input.nfet_gm_id, 2.0, stage)?;
    let bias = Bias {
        reference_ua: input.reference_ua,
        output_ua: input.output_ua,
        core_w_um: input.core_w_um,
        core_l_um: input.core_l_um,
        core_ratio: input.core_ratio,
        pfet_w_um,
        pfet_l_um: input.pfet_l_um,
        nfet_w_um,
        nfet_l_um: input.nfet_l_um,
        resistor: input.resistor.clone(),
    };
    bias.check()?;
    Ok(bias)
}

/// Sizing's prediction at its own gm/Id figures.
pub fn sized_spread(models: &Models, bias: &Bias, input: &Input) -> Result<Spread> {
    let pmos = models.mos_mismatch(Device::Pfet, bias.pfet_w_um, bias.pfet_l_um)?;
    let nmos = models.mos_mismatch(Device::Nfet, bias.nfet_w_um, bias.nfet_l_um)?;
    let g = GmId { pmos_diode: input.pfet_gm_id, pmos_copy: input.pfet_gm_id, nmos_diode: input.nfet_gm_id, nmos_copy: input.nfet_gm_id };
    spread(bias.units(), pmos, nmos, g)
}
