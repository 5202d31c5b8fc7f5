//! The bias study: the core resistor and the core's inversion level against
//! the temperature stretch row, with IBN's predicted 3 sigma at tt within
//! the mirror row and the core's headroom as constraints. Every figure
//! comes from ngspice runs of ibias as the netlister writes it, each in its
//! own folder on one thread.

use crate::bias::{self, Bias, GmId, Segment, Spread};
use crate::kit::{Corner, Kit};
use crate::models::{Device, Models};
use crate::netlist::number;
use crate::spec::Spec;
use crate::switches::{run_as_signoff, spread as on_threads};
use anyhow::{bail, ensure, Context, Result};
use std::collections::HashMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The kit resistors that Magic can extract for LVS, with the size each is
/// screened at and the net its body goes to.
pub const SCREENED: [(&str, &str, &str); 4] = [
    ("res_high_po", "w=1.41 l=100", "0"),
    ("res_generic_nd", "w=1 l=100", "0"),
    ("res_generic_pd", "w=1 l=100", "vdd"),
    ("res_iso_pw", "w=2.65 l=20", "vdd"),
];

/// A resistor passes when ngspice's resistance at 50 and 73 mV agrees
/// within this fraction, and no 1 C step of temperature moves it by more.
/// The second voltage is no simple multiple of the first, so that a current
/// that ngspice resolves only in coarse steps shows.
pub const SCREEN_VOLTAGE: f64 = 1e-3;
pub const SCREEN_STEP: f64 = 5e-3;

/// Core widths and ratios of the grid, at a core length of 1 um.
pub const CORE_W_UM: [f64; 6] = [0.84, 1.25, 1.7, 2.5, 5.0, 20.0];
pub const CORE_RATIO: [u32; 2] = [4, 8];
pub const CORE_L_UM: f64 = 1.0;
/// Resistor mixes as the share of res_high_po in the core resistance.
pub const POLY_SHARE: [f64; 3] = [0.0, 0.25, 1.0];

/// The partner's drain-source voltage over its saturation voltage, at every
/// corner and temperature, must keep this much.
pub const HEADROOM_V: f64 = 0.05;

const TUNE_STEPS: usize = 10;
const TUNE_TOLERANCE: f64 = 1e-3;

fn figures(text: &str) -> HashMap<String, f64> {
    let mut out = HashMap::new();
    for line in text.lines() {
        if let Some((name, value)) = line.split_once(" = ")
            && let Ok(value) = value.trim().parse::<f64>()
        {
            out.insert(name.trim().to_string(), value);
        }
    }
    out
}

fn figure(values: &HashMap<String, f64>, name: &str, folder: &Path) -> Result<f64> {
    let value = *values.get(name).with_context(|| format!("ngspice in {} printed no {name}", folder.display()))?;
    ensure!(value.is_finite(), "ngspice in {} printed {name} = {value}", folder.display());
    Ok(value)
}

/// ngspice's view of one kit resistor.
#[derive(Clone, Debug, PartialEq)]
pub struct Screen {
    pub device: &'static str,
    pub ohm: f64,
    /// Relative difference of the resistance at 73 mV against 50 mV.
    pub voltage: f64,
    /// Largest relative change over one 1 C step from -40 to 125 C.
    pub step: f64,
}

impl Screen {
    pub fn passes(&self) -> bool {
        self.voltage.abs() <= SCREEN_VOLTAGE && self.step <= SCREEN_STEP
    }
}

pub fn screen(kit: Kit, corner: &Corner, folder: &Path) -> Result<Vec<Screen>> {
    let mut s = format!("Resistor screen\n{}", kit.spice_header(corner)?);
    writeln!(s, "VDD vdd 0 {{vdd}}")?;
    for (k, (device, size, body)) in SCREENED.iter().enumerate() {
        writeln!(s, "VA{k} a{k} 0 0.05\nXA{k} a{k} 0 {body} sky130_fd_pr__{device} {size}")?;
        writeln!(s, "VB{k} b{k} 0 0.073\nXB{k} b{k} 0 {body} sky130_fd_pr__{device} {size}")?;
    }
    writeln!(s, ".control\nop")?;
    for k in 0..SCREENED.len() {
        writeln!(s, "let ohm_{k} = -0.05 / i(VA{k})\nprint ohm_{k}\nlet voltage_{k} = (-0.073 / i(VB{k})) / ohm_{k} - 1\nprint voltage_{k}")?;
    }
    writeln!(s, "dc temp -40 125 1")?;
    for k in 0..SCREENED.len() {
        writeln!(s, "let r_{k} = -0.05 / i(VA{k})\nlet step_{k} = vecmax(abs(r_{k}[1,165] / r_{k}[0,164] - 1))\nprint step_{k}")?;
    }
    writeln!(s, ".endc\n.end")?;
    let text = run_as_signoff(&s, folder, "step_3")?;
    let values = figures(&text);
    let mut out = Vec::new();
    for (k, (device, _, _)) in SCREENED.iter().enumerate() {
        out.push(Screen {
            device,
            ohm: figure(&values, &format!("ohm_{k}"), folder)?,
            voltage: figure(&values, &format!("voltage_{k}"), folder)?,
            step: figure(&values, &format!("step_{k}"), folder)?,
        });
    }
    Ok(out)
}

/// One candidate core: its width, ratio and resistor, whose lengths the
/// study scales until the resistor carries the reference current at tt.
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub core_w_um: f64,
    pub core_ratio: u32,
    pub poly_share: f64,
}

impl Candidate {
    pub fn name(&self) -> String {
        let resistor = match self.poly_share {
            s if s <= 0.0 => "nd".to_string(),
            s if s >= 1.0 => "high_po".to_string(),
            s => format!("nd + {:.0} % high_po", 100.0 * s),
        };
        format!("{}/{} x{} {resistor}", number(self.core_w_um), number(CORE_L_UM), self.core_ratio)
    }

    /// The candidate's resistor at a total of `ohm`, from the kit's sheet
    /// resistances at tt as a first guess.
    fn resistor(&self, ohm: f64) -> Vec<Segment> {
        let mut out = Vec::new();
        if self.poly_share < 1.0 {
            out.push(Segment { device: "res_generic_nd".into(), w_um: 1.0, l_um: round(ohm * (1.0 - self.poly_share) / 120.0) });
        }
        if self.poly_share > 0.0 {
            out.push(Segment { device: "res_high_po".into(), w_um: 1.41, l_um: round(ohm * self.poly_share * 1.41 / 325.0) });
        }
        out
    }
}

fn round(l_um: f64) -> f64 {
    (l_um * 100.0).round() / 100.0
}

pub fn grid(screens: &[Screen]) -> Result<Vec<Candidate>> {
    let passes = |name: &str| screens.iter().any(|s| s.device == name && s.passes());
    let mut out = Vec::new();
    for share in POLY_SHARE {
        if (share < 1.0 && !passes("res_generic_nd")) || (share > 0.0 && !passes("res_high_po")) {
            continue;
        }
        for w in CORE_W_UM {
            for ratio in CORE_RATIO {
                out.push(Candidate { core_w_um: w, core_ratio: ratio, poly_share: share });
            }
        }
    }
    ensure!(!out.is_empty(), "no candidate resistor passed the screen");
    Ok(out)
}

/// The operating point of one bias block at a corner: resistor current,
/// supply current and the gm/Id of the devices the outputs' error comes from.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub reference_ua: f64,
    pub supply_ua: f64,
    pub gm_id: GmId,
    pub core_gm_id: f64,
    /// Channel current of the start-up branch's devices on VDD and of its pull-down
    pub startup_na: f64,
    pub headroom_v: f64,
    /// The gate lines and the partner's drain-source voltage
    pub vgp_v: f64,
    pub vgn_v: f64,
    pub vds_v: f64,
}

fn device(name: &str, nfet: bool) -> String {
    let model = if nfet { "nfet" } else { "pfet" };
    format!("@m.xb.{name}.msky130_fd_pr__{model}_01v8")
}

/// The bench body around one ibias with its outputs at mid-supply; `lines`
/// go into the control section.
fn bench(bias: &Bias, kit: Kit, corner: &Corner, lines: &str) -> Result<String> {
    let mut s = format!("ibias study run\n{}", kit.spice_header(corner)?);
    s.push_str(&bias::netlist(bias, kit, "the bias study")?);
    writeln!(s, "VDD vdd 0 {{vdd}}\nVMID mid 0 {{vdd/2}}")?;
    writeln!(s, "XB {} vdd 0 {}", vec!["mid"; 2 * bias::OUTPUTS].join(" "), bias::CELL)?;
    writeln!(s, ".control\n{lines}.endc\n.end")?;
    Ok(s)
}

/// Operating point at a corner.
pub fn point(bias: &Bias, kit: Kit, corner: &Corner, folder: &Path) -> Result<Point> {
    let mut lines = String::new();
    writeln!(lines, "op")?;
    // the resistor current from the partner devices, which carry all of it
    let partners: Vec<String> = (1..=bias.core_ratio).map(|k| format!("abs({}[id])", device(&format!("xm2_{k}"), true))).collect();
    writeln!(lines, "let reference_ua = 1e6 * ({})\nprint reference_ua", partners.join(" + "))?;
    writeln!(lines, "let supply_ua = -1e6 * i(VDD)\nprint supply_ua")?;
    for (label, name, nfet) in [
        ("pmos_diode", "xm3_1", false),
        ("pmos_copy", "xmp0", false),
        ("nmos_diode", "xm6", true),
        ("nmos_copy", "xmn0", true),
        ("core", "xm1", true),
    ] {
        let d = device(name, nfet);
        writeln!(lines, "let gm_id_{label} = {d}[gm] / abs({d}[id])\nprint gm_id_{label}")?;
    }
    let su = ["xms2", "xms4"].iter().map(|n| format!("abs({}[id])", device(n, false))).collect::<Vec<_>>().join(" + ");
    writeln!(lines, "let startup_na = 1e9 * ({su} + abs({}[id]))\nprint startup_na", device("xms5", true))?;
    let m2 = device("xm2_1", true);
    writeln!(lines, "let vgp_v = v(xb.vgp)\nprint vgp_v\nlet vgn_v = v(xb.vgn)\nprint vgn_v\nlet vds_v = v(xb.vgp) - v(xb.vr)\nprint vds_v")?;
    writeln!(lines, "let headroom_v = v(xb.vgp) - v(xb.vr) - {m2}[vdsat]\nprint headroom_v")?;
    let text = run_as_signoff(&bench(bias, kit, corner, &lines)?, folder, "headroom_v")?;
    let v = figures(&text);
    let f = |name: &str| figure(&v, name, folder);
    Ok(Point {
        reference_ua: f("reference_ua")?,
        supply_ua: f("supply_ua")?,
        gm_id: GmId {
            pmos_diode: f("gm_id_pmos_diode")?,
            pmos_copy: f("gm_id_pmos_copy")?,
            nmos_diode: f("gm_id_nmos_diode")?,
            nmos_copy: f("gm_id_nmos_copy")?,
        },
        core_gm_id: f("gm_id_core")?,
        startup_na: f("startup_na")?,
        headroom_v: f("headroom_v")?,
        vgp_v: f("vgp_v")?,
        vgn_v: f("vgn_v")?,
        vds_v: f("vds_v")?,
    })
}

/// The resistor current's spread from -40 to 125 C at one corner, against
/// its value at 27 C, and the least headroom of the sweep.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tempco {
    pub up_pct: f64,
    pub down_pct: f64,
    pub headroom_v: f64,
}

impl Tempco {
    pub fn spread_pct(&self) -> f64 {
        self.up_pct.max(-self.down_pct)
    }
}

pub fn tempco(bias: &Bias, kit: Kit, corner: &Corner, folder: &Path) -> Result<Tempco> {
    let m2 = device("xm2_1", true);
    let partners: Vec<String> = (1..=bias.core_ratio).map(|k| format!("abs({}[id])", device(&format!("xm2_{k}"), true))).collect();
    let reference = partners.join(" + ");
    let mut lines = String::new();
    let saves: Vec<String> = (1..=bias.core_ratio).map(|k| format!("{}[id]", device(&format!("xm2_{k}"), true))).collect();
    writeln!(lines, "save all {} {m2}[vdsat]", saves.join(" "))?;
    writeln!(lines, "dc temp -40 125 1\nlet current = {reference}\nlet change = 100 * (current / current[{}] - 1)", bias::AT_27)?;
    writeln!(lines, "let up_pct = vecmax(change)\nprint up_pct\nlet down_pct = vecmin(change)\nprint down_pct")?;
    writeln!(lines, "let headroom_v = vecmin(v(xb.vgp) - v(xb.vr) - {m2}[vdsat])\nprint headroom_v")?;
    let text = run_as_signoff(&bench(bias, kit, corner, &lines)?, folder, "headroom_v")?;
    let v = figures(&text);
    Ok(Tempco { up_pct: figure(&v, "up_pct", folder)?, down_pct: figure(&v, "down_pct", folder)?, headroom_v: figure(&v, "headroom_v", folder)? })
}

/// A candidate's resistor scaled until it carries `reference_ua` at tt.
pub fn tune(candidate: &Candidate, base: &Bias, kit: Kit, tt: &Corner, folder: &Path) -> Result<(Bias, Point)> {
    let mut bias = Bias {
        core_w_um: candidate.core_w_um,
        core_l_um: CORE_L_UM,
        core_ratio: candidate.core_ratio,
        resistor: candidate.resistor(44e3 * 2.0 / base.reference_ua),
        ..base.clone()
    };
    for step in 0..TUNE_STEPS {
        let point = point(&bias, kit, tt, &folder.join(format!("tune_{step}")))?;
        let ratio = point.reference_ua / bias.reference_ua;
        if (ratio - 1.0).abs() <= TUNE_TOLERANCE {
            return Ok((bias, point));
        }
        ensure!(ratio > 0.0, "{}: no resistor current at step {step}", candidate.name());
        for segment in &mut bias.resistor {
            segment.l_um = round(segment.l_um * ratio);
        }
        bias.check().with_context(|| format!("{}: the resistor left its range while tuning", candidate.name()))?;
    }
    bail!("{}: the resistor current did not settle within {} % in {TUNE_STEPS} steps", candidate.name(), 100.0 * TUNE_TOLERANCE)
}

/// Everything the study finds for one candidate.
#[derive(Clone, Debug)]
pub struct Outcome {
    pub candidate: Candidate,
    pub bias: Bias,
    pub point: Point,
    pub tempco: Vec<(String, Tempco)>,
    pub mirror: Spread,
    /// IBN's 3 sigma if it mirrored the core's own NMOS diode, with the
    /// diode and the output at the NMOS unit's area
    pub core_diode_pct: f64,
}

impl Outcome {
    pub fn figures(&self) -> Figures {
        let worst = self.tempco.iter().map(|(_, t)| t.spread_pct()).fold(f64::NAN, f64::max);
        let headroom = self.tempco.iter().map(|(_, t)| t.headroom_v).fold(f64::NAN, f64::min);
        Figures { spread_pct: worst, headroom_v: headroom, mirror_pct: self.mirror.ibn_pct.max(self.mirror.ibp_pct) }
    }

    fn worst_corner(&self) -> &str {
        let worst = self.figures().spread_pct;
        self.tempco.iter().find(|(_, t)| t.spread_pct() == worst).map_or("", |(c, _)| c.as_str())
    }

    fn headroom_corner(&self) -> &str {
        let least = self.figures().headroom_v;
        self.tempco.iter().find(|(_, t)| t.headroom_v == least).map_or("", |(c, _)| c.as_str())
    }
}

/// The figures the pick is made on.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub spread_pct: f64,
    pub headroom_v: f64,
    pub mirror_pct: f64,
}

/// The candidate of least temperature spread among those whose mirror
/// 3 sigma stays within `mirror_max_pct` and whose headroom keeps
/// HEADROOM_V; the first of equals. A figure that is not a number, or a
/// negative spread or mirror figure, fails the pick.
pub fn pick(figures: &[Figures], mirror_max_pct: f64) -> Result<usize> {
    let mut best: Option<usize> = None;
    for (k, f) in figures.iter().enumerate() {
        ensure!(
            f.spread_pct.is_finite() && f.spread_pct >= 0.0 && f.headroom_v.is_finite() && f.mirror_pct.is_finite() && f.mirror_pct >= 0.0,
            "candidate {k} has a figure that is not a spread, headroom or mirror figure: {f:?}"
        );
        if f.mirror_pct > mirror_max_pct || f.headroom_v < HEADROOM_V {
            continue;
        }
        if best.is_none_or(|b| f.spread_pct < figures[b].spread_pct) {
            best = Some(k);
        }
    }
    best.context("no candidate keeps the mirror row and the headroom")
}

pub struct Options<'a> {
    pub spec: &'a Spec,
    pub models: &'a Models,
    pub base: &'a Bias,
    pub threads: usize,
    pub folder: PathBuf,
}

fn mirror(models: &Models, bias: &Bias, point: &Point) -> Result<(Spread, f64)> {
    let pmos = models.mos_mismatch(Device::Pfet, bias.pfet_w_um, bias.pfet_l_um)?;
    let nmos = models.mos_mismatch(Device::Nfet, bias.nfet_w_um, bias.nfet_l_um)?;
    let own = bias::spread(bias.units(), pmos, nmos, point.gm_id)?;
    let g = point.gm_id;
    let units = bias.units() as f64;
    let core = 2.0 * (g.pmos_diode * pmos.vth_v).powi(2) / units + 2.0 * (point.core_gm_id * nmos.vth_v).powi(2);
    Ok((own, 300.0 * core.sqrt()))
}

pub struct Study {
    pub screens: Vec<Screen>,
    pub outcomes: Vec<Outcome>,
    pub pick: usize,
    /// The design file's own bias block at every corner.
    pub design: Vec<(String, Point)>,
    pub design_mirror: Spread,
}

pub fn run(options: &Options) -> Result<Study> {
    let kit = options.spec.kit;
    let tt = options.spec.corner("tt")?;
    let screens = screen(kit, tt, &options.folder.join("screen"))?;
    let candidates = grid(&screens)?;
    let jobs: Vec<(usize, &Candidate)> = candidates.iter().enumerate().collect();
    let tuned = on_threads(&jobs, options.threads, |&(k, c)| tune(c, options.base, kit, tt, &options.folder.join(format!("candidate_{k}"))))?;
    let mut corner_jobs = Vec::new();
    for k in 0..tuned.len() {
        for corner in &options.spec.corners {
            corner_jobs.push((k, corner));
        }
    }
    let sweeps = on_threads(&corner_jobs, options.threads, |&(k, corner)| {
        tempco(&tuned[k].0, kit, corner, &options.folder.join(format!("candidate_{k}/{}", corner.name)))
    })?;
    let mut outcomes = Vec::new();
    for (k, (bias, point)) in tuned.into_iter().enumerate() {
        let tempco: Vec<(String, Tempco)> =
            corner_jobs.iter().zip(&sweeps).filter(|((j, _), _)| *j == k).map(|((_, c), t)| (c.name.clone(), *t)).collect();
        let (mirror, core_diode_pct) = mirror(options.models, &bias, &point)?;
        outcomes.push(Outcome { candidate: candidates[k].clone(), bias, point, tempco, mirror, core_diode_pct });
    }
    let mirror_max = options.spec.max("mirror_mc")?;
    let pick = pick(&outcomes.iter().map(Outcome::figures).collect::<Vec<_>>(), mirror_max)?;

    let corners: Vec<&Corner> = options.spec.corners.iter().collect();
    let points = on_threads(&corners, options.threads, |corner| point(options.base, kit, corner, &options.folder.join(format!("design/{}", corner.name))))?;
    let design: Vec<(String, Point)> = corners.iter().map(|c| c.name.clone()).zip(points).collect();
    let at_tt = design.iter().find(|(c, _)| c == "tt").context("no tt corner")?.1;
    let (design_mirror, _) = mirror(options.models, options.base, &at_tt)?;
    Ok(Study { screens, outcomes, pick, design, design_mirror })
}

/// The pick must be the design's core and resistor, its lengths within
/// `tolerance` of the design's.
pub fn matches(pick: &Bias, design: &Bias, tolerance: f64) -> Result<()> {
    ensure!(
        pick.core_w_um == design.core_w_um && pick.core_l_um == design.core_l_um && pick.core_ratio == design.core_ratio,
        "the study picks a core of {} / {} um x {}, the design has {} / {} um x {}",
        pick.core_w_um,
        pick.core_l_um,
        pick.core_ratio,
        design.core_w_um,
        design.core_l_um,
        design.core_ratio
    );
    ensure!(pick.resistor.len() == design.resistor.len(), "the study picks {} resistor segments, the design has {}", pick.resistor.len(), design.resistor.len());
    for (a, b) in pick.resistor.iter().zip(&design.resistor) {
        ensure!(
            a.device == b.device && a.w_um == b.w_um && (a.l_um / b.l_um - 1.0).abs() <= tolerance,
            "the study picks {} {} x {} um, the design has {} {} x {} um",
            a.device,
            a.w_um,
            a.l_um,
            b.device,
            b.w_um,
            b.l_um
        );
    }
    Ok(())
}

/// The output units' gm/Id at tt within `tolerance` of the figures the
/// sizing took.
pub fn gm_id_agrees(measured: &GmId, input: &bias::Input, tolerance: f64) -> Result<()> {
    for (name, got, taken) in [("pfet", measured.pmos_copy, input.pfet_gm_id), ("nfet", measured.nmos_copy, input.nfet_gm_id)] {
        ensure!(got.is_finite() && taken > 0.0, "{name} gm/Id {got} against {taken}");
        ensure!(
            (got / taken - 1.0).abs() <= tolerance,
            "the {name} output unit runs at gm/Id = {got:.3} /V at tt, the sizing took {taken} /V (over {} %)",
            100.0 * tolerance
        );
    }
    Ok(())
}

pub fn report(study: &Study, command: &str) -> String {
    let mut s = String::new();
    writeln!(s, "# Bias study\n").unwrap();
    writeln!(s, "Written by `{command}`; do not edit. doc/bias.md explains the study.\n").unwrap();
    writeln!(s, "## Resistor screen\n").unwrap();
    writeln!(s, "Each kit resistor in ngspice at tt, 27 C, with its body at VSS (res_high_po, res_generic_nd) or VDD (res_generic_pd, res_iso_pw). A resistor passes when its resistance at 73 mV is within {} % of that at 50 mV and no 1 C step from -40 to 125 C moves it by more than {} %.\n", 100.0 * SCREEN_VOLTAGE, 100.0 * SCREEN_STEP).unwrap();
    writeln!(s, "| resistor | R at 50 mV (ohm) | 73 mV against 50 mV (%) | largest 1 C step (%) | passes |").unwrap();
    writeln!(s, "|---|---|---|---|---|").unwrap();
    for r in &study.screens {
        writeln!(s, "| {} | {:.1} | {:+.3} | {:.3} | {} |", r.device, r.ohm, 100.0 * r.voltage, 100.0 * r.step, if r.passes() { "yes" } else { "no" }).unwrap();
    }
    writeln!(s, "\n## Candidates\n").unwrap();
    writeln!(s, "Each core (NMOS diode W/L, partner ratio, resistor) with its resistor scaled to {} uA at tt. The spread is the largest deviation of the resistor current from its 27 C value over -40 to 125 C, at its worst corner. The headroom is the partner's drain-source voltage over its saturation voltage, least over every corner and temperature. The mirror columns are the predicted 3 sigma of IBN with its own strong-inversion diode (this design) and, for comparison, mirrored from the core's NMOS diode at the same area.\n", number(study.outcomes[0].bias.reference_ua)).unwrap();
    writeln!(s, "| core and resistor | resistor (um) | core gm/Id (1/V) | spread at tt (%) | worst spread (%) | at | headroom (V) | at | IBN (%) | IBN from the core diode (%) |").unwrap();
    writeln!(s, "|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for (k, o) in study.outcomes.iter().enumerate() {
        let f = o.figures();
        let tt = o.tempco.iter().find(|(c, _)| c == "tt").map(|(_, t)| *t);
        let lengths = o.bias.resistor.iter().map(|r| format!("{} x {}", number(r.w_um), number(r.l_um))).collect::<Vec<_>>().join(" + ");
        let mark = if k == study.pick { " (pick)" } else { "" };
        writeln!(
            s,
            "| {}{mark} | {lengths} | {:.1} | {} | {:.2} | {} | {:.3} | {} | {:.2} | {:.2} |",
            o.candidate.name(),
            o.point.core_gm_id,
            tt.map_or("-".to_string(), |t| format!("{:+.2} / {:+.2}", t.up_pct, t.down_pct)),
            f.spread_pct,
            o.worst_corner(),
            f.headroom_v,
            o.headroom_corner(),
            o.mirror.ibn_pct,
            o.core_diode_pct
        )
        .unwrap();
    }
    let pick = &study.outcomes[study.pick];
    writeln!(s, "\nThe pick is {}, with a worst spread of {:.2} % at {}.\n", pick.candidate.name(), pick.figures().spread_pct, pick.worst_corner()).unwrap();
    writeln!(s, "## The design's bias block\n").unwrap();
    writeln!(s, "Operating point of design/dac12.toml's [bias] at every corner, every output at mid-supply. The start-up current is the channel current of the branch's two devices from VDD and of its pull-down on VGP; the branch's junctions leak about as much again. The partner's VDS is the voltage the headroom is taken from.\n").unwrap();
    writeln!(s, "| corner | resistor current (uA) | supply current (uA) | start-up current (nA) | partner VDS (V) | headroom (V) |").unwrap();
    writeln!(s, "|---|---|---|---|---|---|").unwrap();
    for (corner, p) in &study.design {
        writeln!(s, "| {corner} | {:.4} | {:.3} | {:.3e} | {:.4} | {:.3} |", p.reference_ua, p.supply_ua, p.startup_na, p.vds_v, p.headroom_v).unwrap();
    }
    let tt = study.design.iter().find(|(c, _)| c == "tt").map(|(_, p)| p);
    if let Some(p) = tt {
        let g = p.gm_id;
        writeln!(s, "\nAt tt the PMOS diode's units run at gm/Id = {:.2} /V and an IBP output at {:.2} /V, the NMOS diode at {:.2} /V and an IBN output at {:.2} /V. With the kit's mismatch these predict {:.2} % (3 sigma) on IBN and {:.2} % on IBP.", g.pmos_diode, g.pmos_copy, g.nmos_diode, g.nmos_copy, study.design_mirror.ibn_pct, study.design_mirror.ibp_pct).unwrap();
    }
    s
}
