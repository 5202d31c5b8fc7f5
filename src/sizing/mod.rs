//! `delrung size`: the split, the unit resistor and the leg switch.
//!
//! For every split, resistor and kit width the unit is made as long as the
//! settle row and the area goal allow with margin, because every other row
//! (mismatch, VREFH current) only improves with a longer unit. The switch is
//! the smallest of the grid that keeps the no-mismatch DNL and INL within the
//! switch budget at every corner. Each candidate is then judged on the
//! specification's rows, and the pick prefers the INL stretch row.

pub mod area;
pub mod judge;
pub mod report;
pub mod yields;

use crate::design::{self, Decoder, Design, Driver, Unit};
use crate::kit::Corner;
use crate::ladder::{Drive, Ladder, Mode, Switch};
use crate::linearity::{Line, Linearity};
use crate::layout::geom::from_um;
use crate::layout::switch::split;
use crate::layout::wires::Tech;
use crate::models::{Device, Models, Poly, Segment};
use crate::settle;
use crate::spec::Spec;
use crate::switches::{self, SwitchSize, Table};
use anyhow::{ensure, Context, Result};
use area::Allowance;
use judge::{Bounds, Figures, Refusal};
use serde::Deserialize;
use std::path::{Path, PathBuf};
use yields::{CornerCase, CornerYield, Rows};

pub const BITS: u32 = 12;


#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Input {
    pub spec: PathBuf,
    /// Thermometer bits of each split.
    pub splits: Vec<u32>,
    pub resistors: Vec<String>,
    pub margin: Margin,
    pub budget: Budget,
    pub search: Search,
    pub switch: Grid,
    pub driver: Driver,
    pub decoder: Decoder,
    pub bias: crate::bias::Input,
}

#[derive(Clone, Copy, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Margin {
    pub supply: f64,
    pub settle: f64,
    pub area: f64,
    pub probability: f64,
}

#[derive(Clone, Copy, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    pub bias_ua: f64,
    pub bias_area_um2: f64,
    pub switch_dnl_lsb: f64,
    pub switch_inl_lsb: f64,
    pub decoder_gates_per_leg: f64,
    pub decoder_gate_width_um: f64,
    pub route_pitch_um: f64,
    pub shared_wire_ohm: f64,
    pub load_pf: f64,
}

#[derive(Clone, Copy, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Search {
    pub segment_target_um: f64,
    pub length_step_um: f64,
    pub min_length_um: f64,
    pub draws: usize,
    pub seed: u64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub nfet_w_um: Vec<f64>,
    pub pfet_w_um: Vec<f64>,
    pub partner_w_um: Vec<f64>,
    pub l_um: Vec<f64>,
    pub vrefh_floor_v: f64,
}

impl Grid {
    /// Every size, smallest gate area first.
    pub fn sizes(&self) -> Vec<SwitchSize> {
        let mut sizes = switches::product(&self.nfet_w_um, &self.pfet_w_um, &self.partner_w_um, &self.l_um);
        let key = |s: &SwitchSize| (s.nfet_w_um + s.pfet_w_um) * s.l_um;
        sizes.sort_by(|a, b| {
            key(a).total_cmp(&key(b)).then(a.l_um.total_cmp(&b.l_um)).then(a.nfet_w_um.total_cmp(&b.nfet_w_um))
        });
        sizes
    }
}

fn positive(name: &str, value: f64) -> Result<()> {
    ensure!(value.is_finite() && value > 0.0, "{name} = {value} is not a positive number");
    Ok(())
}

fn fraction(name: &str, value: f64) -> Result<()> {
    ensure!(value.is_finite() && value > 0.0 && value <= 1.0, "{name} = {value} is not in (0, 1]");
    Ok(())
}

impl Input {
    pub fn parse(text: &str) -> Result<Input> {
        let input: Input = toml::from_str(text)?;
        input.check()?;
        Ok(input)
    }

    pub fn load(path: &Path) -> Result<Input> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read sizing input {}", path.display()))?;
        Input::parse(&text).with_context(|| format!("bad sizing input {}", path.display()))
    }

    pub fn check(&self) -> Result<()> {
        ensure!(!self.splits.is_empty(), "splits is empty");
        for &msb in &self.splits {
            ensure!((2..=5).contains(&msb), "split {msb}+{} is outside 2+10 to 5+7", BITS as i64 - msb as i64);
        }
        ensure!(!self.resistors.is_empty(), "resistors is empty");
        for name in &self.resistors {
            Poly::named(name)?;
        }
        let m = &self.margin;
        for (name, value) in [("margin.supply", m.supply), ("margin.settle", m.settle), ("margin.area", m.area), ("margin.probability", m.probability)] {
            fraction(name, value)?;
        }
        let b = &self.budget;
        for (name, value) in [
            ("budget.bias_ua", b.bias_ua),
            ("budget.bias_area_um2", b.bias_area_um2),
            ("budget.switch_dnl_lsb", b.switch_dnl_lsb),
            ("budget.switch_inl_lsb", b.switch_inl_lsb),
            ("budget.decoder_gates_per_leg", b.decoder_gates_per_leg),
            ("budget.decoder_gate_width_um", b.decoder_gate_width_um),
            ("budget.route_pitch_um", b.route_pitch_um),
            ("budget.shared_wire_ohm", b.shared_wire_ohm),
            ("budget.load_pf", b.load_pf),
            ("search.segment_target_um", self.search.segment_target_um),
            ("search.length_step_um", self.search.length_step_um),
            ("search.min_length_um", self.search.min_length_um),
        ] {
            positive(name, value)?;
        }
        ensure!(self.search.draws >= 100, "search.draws = {} is under 100", self.search.draws);
        ensure!(
            !self.switch.nfet_w_um.is_empty()
                && !self.switch.pfet_w_um.is_empty()
                && !self.switch.partner_w_um.is_empty()
                && !self.switch.l_um.is_empty(),
            "the switch grid is empty"
        );
        for size in self.switch.sizes() {
            design::check_switch(&size.switch()).context("switch grid")?;
        }
        positive("switch.vrefh_floor_v", self.switch.vrefh_floor_v)?;
        design::check_driver(&self.driver).context("driver")?;
        design::check_decoder(&self.decoder).context("decoder")?;
        Ok(())
    }
}

/// The design that the switch characterisation netlists its leg switch from;
/// only the driver of it matters there.
pub fn switch_cell(spec: &Spec, driver: &Driver) -> Design {
    Design {
        kit: spec.kit_name().to_string(),
        split: design::Split { msb: 4, lsb: 8 },
        unit: Unit { width_um: design::UNIT_WIDTHS_UM[0], segments: 1, segment_length_um: design::SEGMENT_LENGTH_UM.0 },
        switch: SwitchSize::new(1.0, 1.0, 1.0, design::SWITCH_L_UM.0).switch(),
        driver: driver.clone(),
        decoder: Decoder { nfet_w_um: driver.nfet_w_um, pfet_w_um: driver.pfet_w_um, l_um: driver.l_um },
        bias: None,
    }
}

/// Threshold sigma of a device drawn as the tiler's fingers, each with its own
/// mismatch, as one shift common to all of them.
fn fingered_vth_sigma(models: &Models, device: Device, width_um: f64, l_um: f64) -> Result<f64> {
    let fingers = split(from_um(width_um));
    let mut variance = 0.0;
    for finger in &fingers {
        variance += models.vth_sigma(device, *finger as f64 / 1000.0, l_um)?.powi(2);
    }
    Ok(variance.sqrt() / fingers.len() as f64)
}

/// A unit and a switch for one split.
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub msb: u32,
    pub poly: Poly,
    pub width_um: f64,
    pub segments: u32,
    pub segment_length_um: f64,
    pub switch: SwitchSize,
}

impl Candidate {
    pub fn lsb(&self) -> u32 {
        BITS - self.msb
    }

    pub fn length_um(&self) -> f64 {
        self.segments as f64 * self.segment_length_um
    }

    pub fn name(&self) -> String {
        format!(
            "{}+{} {} {} um x {} x {} um",
            self.msb,
            self.lsb(),
            self.poly.name(),
            self.width_um,
            self.segments,
            self.segment_length_um
        )
    }

    /// Only res_high_po at the widths the tiler draws can become the design point.
    pub fn drawable(&self) -> bool {
        self.poly == Poly::High && design::UNIT_WIDTHS_UM.iter().any(|w| (w - self.width_um).abs() < 1e-9)
    }

    pub fn design(&self, kit: &str, driver: &Driver, decoder: &Decoder) -> Design {
        Design {
            kit: kit.to_string(),
            split: design::Split { msb: self.msb, lsb: self.lsb() },
            unit: Unit { width_um: self.width_um, segments: self.segments, segment_length_um: self.segment_length_um },
            switch: self.switch.switch(),
            driver: driver.clone(),
            decoder: decoder.clone(),
            bias: None,
        }
    }
}

/// One corner's unit and switch.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerNetwork {
    pub corner: Corner,
    pub segment_ohm: f64,
    pub segment_cap_f: f64,
    pub unit_ohm: f64,
    pub switch: Switch,
    pub switch_sigma: [f64; 2],
    /// The switch with VREFH at the grid's floor.
    pub floor: Switch,
    pub leakage_a: f64,
}

/// A judged candidate.
#[derive(Clone, Debug)]
pub struct Outcome {
    pub candidate: Candidate,
    pub unit_sigma: f64,
    pub networks: Vec<CornerNetwork>,
    pub yields: Vec<CornerYield>,
    pub figures: Figures,
    /// Corner of the worst VREFH current and its code, and of the slowest settling.
    pub current_at: (String, usize),
    pub settle_at: String,
    /// Settling of each direction at the slowest corner, in us.
    pub settle_rise_fall_us: (f64, f64),
    pub area: area::Area,
    /// Worst no-mismatch DNL and INL with VREFH at the floor.
    pub floor: (f64, f64),
    pub refusals: Vec<Refusal>,
}

/// The switch picked for a candidate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Choice {
    pub size: SwitchSize,
    /// Within the switch budget at every corner.
    pub fits: bool,
    /// Worst no-mismatch DNL and INL with VREFH at the floor, and whether
    /// they keep the dnl and inl rows.
    pub floor: (f64, f64),
    pub floor_fits: bool,
}

/// What the sizing reads.
pub struct Sizer<'a> {
    pub input: &'a Input,
    pub spec: &'a Spec,
    pub models: &'a Models,
    pub table: &'a Table,
    pub rows: Rows,
    /// The dnl and inl rows, which the DAC must keep with VREFH at the floor.
    pub floor_rows: (f64, f64),
    pub bounds: Bounds,
    pub threads: usize,
    /// Five times the settle row; a step still outside the band then has not settled.
    pub settle_window_s: f64,
    /// Threshold sigma of every switch size of the grid.
    vth: Vec<(SwitchSize, GateSigma)>,
    /// Sheet resistance of metal4 and metal5, from the kit's Magic technology file.
    sheets: (f64, f64),
}

/// Threshold sigma of the two devices of each gate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GateSigma {
    pub high_n: f64,
    pub high_p: f64,
    pub low_n: f64,
    pub low_p: f64,
}

impl GateSigma {
    fn of(models: &Models, size: &SwitchSize) -> Result<GateSigma> {
        let sigma = |device, width| fingered_vth_sigma(models, device, width, size.l_um);
        Ok(GateSigma {
            high_n: sigma(Device::Nfet, size.partner_w_um)?,
            high_p: sigma(Device::Pfet, size.pfet_w_um)?,
            low_n: sigma(Device::Nfet, size.nfet_w_um)?,
            low_p: sigma(Device::Pfet, size.partner_w_um)?,
        })
    }
}

impl<'a> Sizer<'a> {
    pub fn new(input: &'a Input, spec: &'a Spec, models: &'a Models, table: &'a Table, threads: usize) -> Result<Sizer<'a>> {
        ensure!(threads >= 1, "at least one thread is needed");
        let samples = spec.samples("dnl_mc")?;
        ensure!(spec.samples("inl_mc")? == samples, "dnl_mc and inl_mc differ in samples");
        let rows = Rows { dnl: spec.max("dnl_mc")?, inl: spec.max("inl_mc")?, inl_stretch: spec.max("inl_stretch")?, samples };
        let margin = input.margin;
        let bounds = Bounds {
            probability: margin.probability,
            supply_ua: margin.supply * spec.max("supply")?,
            settle_us: margin.settle * spec.max("settle")?,
            area_um2: margin.area * spec.goal_max("area_um2")?,
        };
        let settle_window_s = 5.0 * spec.max("settle")? * 1e-6;
        let mut vth = Vec::new();
        for size in input.switch.sizes() {
            vth.push((size, GateSigma::of(models, &size)?));
        }
        let floor_rows = (spec.max("dnl")?, spec.max("inl")?);
        ensure!(
            (table.vrefh_floor_v - input.switch.vrefh_floor_v).abs() < 1e-9,
            "the switch table's floor is {} V, the sizing input's {} V",
            table.vrefh_floor_v,
            input.switch.vrefh_floor_v
        );
        let tech = Tech::load(&spec.kit)?;
        let sheet = |layer: &str| tech.sheet.get(layer).copied().with_context(|| format!("no sheet resistance of {layer}"));
        let sheets = (sheet("metal4")?, sheet("metal5")?);
        Ok(Sizer { input, spec, models, table, rows, floor_rows, bounds, threads, settle_window_s, vth, sheets })
    }

    fn allowance(&self) -> Allowance {
        let budget = &self.input.budget;
        Allowance {
            decoder_gates_per_leg: budget.decoder_gates_per_leg,
            decoder_gate_width_um: budget.decoder_gate_width_um,
            route_pitch_um: budget.route_pitch_um,
            shared_wire_ohm: budget.shared_wire_ohm,
            metal4_ohm_sq: self.sheets.0,
            metal5_ohm_sq: self.sheets.1,
        }
    }

    /// One segment of the unit at every corner of the specification.
    fn segments(&self, candidate: &Candidate) -> Result<Vec<Segment>> {
        let length = self.spec.kit.res_extracted_length_um(candidate.segment_length_um);
        self.spec.corners.iter().map(|corner| self.models.segment(candidate.poly, candidate.width_um, length, corner)).collect()
    }

    /// Unit and switch at every corner.
    fn networks(&self, candidate: &Candidate, segments: &[Segment]) -> Result<Vec<CornerNetwork>> {
        let size = &candidate.switch;
        let legs = ((1usize << candidate.msb) - 1 + candidate.lsb() as usize + 1) as f64;
        let sigma = match self.vth.iter().find(|(s, _)| s == size) {
            Some((_, sigma)) => *sigma,
            None => GateSigma::of(self.models, size)?,
        };
        let relative = |dn: f64, dp: f64, sn: f64, sp: f64, ohm: f64| ((dn * sn).powi(2) + (dp * sp).powi(2)).sqrt() / ohm;
        let mut networks = Vec::new();
        for (corner, segment) in self.spec.corners.iter().zip(segments) {
            let figures = self.table.lookup(&corner.name, *size)?;
            networks.push(CornerNetwork {
                corner: corner.clone(),
                segment_ohm: segment.ohm(),
                segment_cap_f: segment.cap_f,
                unit_ohm: candidate.segments as f64 * segment.ohm(),
                switch: Switch { high: figures.r_high_ohm, low: figures.r_low_ohm },
                switch_sigma: [
                    relative(figures.dr_high_dvth_n, figures.dr_high_dvth_p, sigma.high_n, sigma.high_p, figures.r_high_ohm),
                    relative(figures.dr_low_dvth_n, figures.dr_low_dvth_p, sigma.low_n, sigma.low_p, figures.r_low_ohm),
                ],
                floor: Switch { high: figures.r_high_floor_ohm, low: figures.r_low_ohm },
                leakage_a: legs * figures.leak_high_a.max(figures.leak_low_a),
            });
        }
        Ok(networks)
    }

    /// Worst no-mismatch |DNL| and |INL| over the corners, with the switch
    /// that `state` takes from each corner's network.
    fn nominal_error(&self, candidate: &Candidate, segments: &[Segment], state: fn(&CornerNetwork) -> Switch) -> Result<(f64, f64)> {
        let mut worst = (0.0f64, 0.0f64);
        for network in self.networks(candidate, segments)? {
            let ladder = Ladder::nominal(candidate.msb, candidate.lsb(), network.unit_ohm, state(&network), Mode::Voltage)?;
            let linearity = Linearity::of(&ladder.transfer(Drive::UNIT), Line::Endpoint)?;
            worst.0 = worst.0.max(linearity.worst_dnl().value.abs());
            worst.1 = worst.1.max(linearity.worst_inl().value.abs());
        }
        Ok(worst)
    }

    /// With the candidate's switch at VDD.
    fn switch_error(&self, candidate: &Candidate, segments: &[Segment]) -> Result<(f64, f64)> {
        self.nominal_error(candidate, segments, |n| n.switch)
    }

    /// With VREFH at the grid's floor, each in LSB of that VREFH.
    pub fn floor_error(&self, candidate: &Candidate, segments: &[Segment]) -> Result<(f64, f64)> {
        self.nominal_error(candidate, segments, |n| n.floor)
    }

    /// The conducting devices of the grid whose bow (no-mismatch INL at its
    /// worst corner) is least among those within the switch budget, the
    /// smaller gate on a tie; the least bow of all when none is within it.
    /// The bow is what the switch costs the INL stretch row, and a larger
    /// switch costs little else. The partners take the narrowest width at
    /// which that pick keeps the dnl and inl rows with VREFH at the floor.
    pub fn choose_switch(&self, candidate: &Candidate) -> Result<Choice> {
        let budget = self.input.budget;
        let segments = self.segments(candidate)?;
        let mut partners = self.input.switch.partner_w_um.clone();
        partners.sort_by(f64::total_cmp);
        let mut last = None;
        for partner in partners {
            let mut best: Option<(bool, f64, SwitchSize)> = None;
            for size in self.input.switch.sizes().into_iter().filter(|s| s.partner_w_um == partner) {
                let trial = Candidate { switch: size, ..candidate.clone() };
                let (dnl, inl) = self.switch_error(&trial, &segments)?;
                let fits = dnl <= budget.switch_dnl_lsb && inl <= budget.switch_inl_lsb;
                // sizes come smallest first, so a later size must be strictly better
                let better = match &best {
                    None => true,
                    Some((best_fits, best_inl, _)) => (fits && !best_fits) || (fits == *best_fits && inl < *best_inl),
                };
                if better {
                    best = Some((fits, inl, size));
                }
            }
            let (fits, _, size) = best.context("the switch grid is empty")?;
            let floor = self.floor_error(&Candidate { switch: size, ..candidate.clone() }, &segments)?;
            let choice = Choice { size, fits, floor, floor_fits: floor.0 <= self.floor_rows.0 && floor.1 <= self.floor_rows.1 };
            if choice.floor_fits {
                return Ok(choice);
            }
            last = Some(choice);
        }
        last.context("the switch grid has no partner width")
    }

    /// Later of the two MSB steps at each corner, in us.
    fn settling(&self, candidate: &Candidate, networks: &[CornerNetwork]) -> Result<(String, f64, f64)> {
        let mut worst: (String, f64, f64) = (String::new(), 0.0, 0.0);
        for network in networks {
            let array = settle::Array::new(
                candidate.msb,
                candidate.lsb(),
                settle::Unit { segments: candidate.segments, segment_ohm: network.segment_ohm, segment_farad: network.segment_cap_f },
                network.switch,
                Drive { high: network.corner.vdd, low: 0.0 },
                self.input.budget.load_pf * 1e-12,
            )?;
            let result = array.msb_settling(self.settle_window_s)?;
            let time = |t: Option<f64>| t.map_or(f64::INFINITY, |t| t * 1e6);
            let (rise, fall) = (time(result.rising.time), time(result.falling.time));
            if worst.0.is_empty() || rise.max(fall) > worst.1.max(worst.2) {
                worst = (network.corner.name.clone(), rise, fall);
            }
        }
        Ok(worst)
    }

    fn area(&self, candidate: &Candidate) -> Result<area::Area> {
        let design = candidate.design(self.spec.kit_name(), &self.input.driver, &self.input.decoder);
        area::dac(candidate.msb, candidate.lsb(), &design, &self.allowance())
    }

    /// Every figure of a candidate whose switch is already chosen.
    pub fn evaluate(&self, candidate: &Candidate, choice: &Choice) -> Result<Outcome> {
        let length = self.spec.kit.res_extracted_length_um(candidate.segment_length_um);
        let tt = self.spec.corner("tt")?;
        let unit_sigma = self.models.segment_sigma(candidate.poly, candidate.width_um, length, tt)? / (candidate.segments as f64).sqrt();
        let networks = self.networks(candidate, &self.segments(candidate)?)?;

        let cases: Vec<CornerCase> = networks
            .iter()
            .map(|n| CornerCase { name: n.corner.name.clone(), unit_ohm: n.unit_ohm, switch: n.switch, switch_sigma: n.switch_sigma })
            .collect();
        let search = self.input.search;
        let yields = yields::corners(candidate.msb, candidate.lsb(), unit_sigma, &cases, self.rows, search.draws, search.seed, self.threads)?;

        // worst VREFH current over codes and corners
        let mut current = (0.0, String::new(), 0);
        for network in &networks {
            let ladder = Ladder::nominal(candidate.msb, candidate.lsb(), network.unit_ohm, network.switch, Mode::Voltage)?;
            let currents = ladder.reference_currents(Drive { high: network.corner.vdd, low: 0.0 });
            for (code, value) in currents.iter().enumerate() {
                if *value > current.0 {
                    current = (*value, network.corner.name.clone(), code);
                }
            }
        }
        let leakage = networks.iter().map(|n| n.leakage_a).fold(0.0, f64::max);

        let (settle_at, rise, fall) = self.settling(candidate, &networks)?;
        let area = self.area(candidate)?;
        let samples = self.rows.samples;
        let worst = |f: &dyn Fn(&CornerYield) -> f64| yields.iter().map(f).fold(0.0, f64::max);
        let least = |f: &dyn Fn(&CornerYield) -> f64| yields.iter().map(f).fold(1.0, f64::min);
        let figures = Figures {
            nominal_dnl: worst(&|y| y.nominal_dnl),
            nominal_inl: worst(&|y| y.nominal_inl),
            dnl: worst(&|y| CornerYield::worst_of(&y.dnl, samples, 0.5)),
            inl: worst(&|y| CornerYield::worst_of(&y.inl, samples, 0.5)),
            meets_dnl: least(&|y| CornerYield::meets(y.fail_dnl, samples)),
            meets_inl: least(&|y| CornerYield::meets(y.fail_inl, samples)),
            meets_stretch: least(&|y| CornerYield::meets(y.fail_stretch, samples)),
            current_ua: current.0 * 1e6,
            leakage_ua: leakage * 1e6,
            supply_ua: (current.0 + leakage) * 1e6 + self.input.budget.bias_ua,
            settle_us: rise.max(fall),
            area_um2: area.um2() + self.input.budget.bias_area_um2,
        };
        let mut refusals = judge::judge(&figures, &self.bounds);
        if !choice.floor_fits {
            refusals.insert(0, Refusal::Floor);
        }
        if !choice.fits {
            refusals.insert(0, Refusal::Switch);
        }
        Ok(Outcome {
            candidate: candidate.clone(),
            unit_sigma,
            networks,
            yields,
            figures,
            current_at: (current.1, current.2),
            settle_at,
            settle_rise_fall_us: (rise, fall),
            area,
            floor: choice.floor,
            refusals,
        })
    }

    /// Segments near the target length, each on a 5 um grid, for a unit of about `length_um`.
    fn shape(&self, length_um: f64) -> Option<(u32, f64)> {
        let target = self.input.search.segment_target_um;
        let segments = ((length_um / target).round() as u32).clamp(design::SEGMENTS.0, design::SEGMENTS.1);
        let segment = (length_um / segments as f64 / 5.0).floor() * 5.0;
        let fits = segment >= design::SEGMENT_LENGTH_UM.0 && segment <= design::SEGMENT_LENGTH_UM.1;
        fits.then_some((segments, segment))
    }

    /// Candidate of a unit shape, its switch chosen.
    pub fn candidate(&self, msb: u32, poly: Poly, width_um: f64, shape: (u32, f64)) -> Result<(Candidate, Choice)> {
        let (segments, segment_length_um) = shape;
        let mut candidate = Candidate { msb, poly, width_um, segments, segment_length_um, switch: self.input.switch.sizes()[0] };
        let choice = self.choose_switch(&candidate)?;
        candidate.switch = choice.size;
        Ok((candidate, choice))
    }

    /// Whether a candidate settles and fits the area with margin.
    fn upper_rows_hold(&self, candidate: &Candidate) -> Result<bool> {
        let area = self.area(candidate)?.um2() + self.input.budget.bias_area_um2;
        if area > self.bounds.area_um2 {
            return Ok(false);
        }
        let networks = self.networks(candidate, &self.segments(candidate)?)?;
        let (_, rise, fall) = self.settling(candidate, &networks)?;
        Ok(rise.max(fall) <= self.bounds.settle_us)
    }

    /// The longest unit on the length grid that settles and fits, judged in full;
    /// the shortest one when none does.
    pub fn best_length(&self, msb: u32, poly: Poly, width_um: f64) -> Result<Outcome> {
        let search = self.input.search;
        let longest = design::SEGMENTS.1 as f64 * design::SEGMENT_LENGTH_UM.1;
        let steps = ((longest - search.min_length_um) / search.length_step_um).floor() as usize;

        // shapes the tiler can draw, shortest first, each once
        let mut shapes: Vec<(u32, f64)> = Vec::new();
        for index in 0..=steps {
            if let Some(shape) = self.shape(search.min_length_um + index as f64 * search.length_step_um) {
                let length = |s: &(u32, f64)| s.0 as f64 * s.1;
                if shapes.last().is_none_or(|last| length(&shape) > length(last)) {
                    shapes.push(shape);
                }
            }
        }
        ensure!(!shapes.is_empty(), "no unit length from {} um can be drawn", search.min_length_um);

        // settling and area grow with the length, so bisect for the last that holds
        let first = self.candidate(msb, poly, width_um, shapes[0])?;
        if !self.upper_rows_hold(&first.0)? {
            return self.evaluate(&first.0, &first.1);
        }
        let (mut low, mut high) = (0usize, shapes.len());
        let mut best = first;
        while high - low > 1 {
            let middle = (low + high) / 2;
            let trial = self.candidate(msb, poly, width_um, shapes[middle])?;
            if self.upper_rows_hold(&trial.0)? {
                low = middle;
                best = trial;
            } else {
                high = middle;
            }
        }
        self.evaluate(&best.0, &best.1)
    }
}

/// The result of a sizing run: every candidate judged, and the pick when
/// one that the tiler can draw meets every row.
pub struct Sizing {
    pub outcomes: Vec<Outcome>,
    pub pick: Option<usize>,
}

pub fn size(context: &Sizer) -> Result<Sizing> {
    let mut outcomes = Vec::new();
    for &msb in &context.input.splits {
        for name in &context.input.resistors {
            let poly = Poly::named(name)?;
            for width in context.models.widths(poly)? {
                outcomes.push(context.best_length(msb, poly, width)?);
            }
        }
    }
    Ok(Sizing { pick: pick(&outcomes), outcomes })
}

/// The preferred candidate among those that the tiler can draw.
pub fn pick(outcomes: &[Outcome]) -> Option<usize> {
    let drawable: Vec<usize> = (0..outcomes.len()).filter(|&i| outcomes[i].candidate.drawable()).collect();
    let list: Vec<(String, Figures, Vec<Refusal>)> = drawable
        .iter()
        .map(|&i| (outcomes[i].candidate.name(), outcomes[i].figures.clone(), outcomes[i].refusals.clone()))
        .collect();
    judge::pick(&list).map(|k| drawable[k])
}
