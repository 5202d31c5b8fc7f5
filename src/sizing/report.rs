//! The design file and the sizing report that `delrung size` writes.

use super::judge::Refusal;
use super::yields::CornerYield;
use super::{Input, Outcome, Sizer, Sizing};
use crate::design::Design;
use crate::models::{Device, Poly};
use anyhow::Result;
use std::fmt::Write;

pub const COMMAND: &str = "delrung size --input design/sizing.toml --switch-table tests/fixtures/switch_table.toml";

fn refusals(list: &[Refusal]) -> String {
    if list.is_empty() {
        "none".to_string()
    } else {
        list.iter().map(|r| r.name()).collect::<Vec<_>>().join(", ")
    }
}

fn chance(p: f64) -> String {
    if p >= 0.9995 {
        "> 0.999".to_string()
    } else {
        format!("{p:.3}")
    }
}

pub fn design(sizing: &Sizing, input: &Input, kit: &str) -> Option<Design> {
    sizing.pick.map(|i| sizing.outcomes[i].candidate.design(kit, &input.driver, &input.decoder))
}

pub fn design_text(design: &Design) -> String {
    design.to_toml(&[
        format!("dac12 design point, written by `{COMMAND}`."),
        "Rerun that command rather than editing this file; doc/sizing.md gives the figures.".to_string(),
    ])
}

/// What is left of each upper bound, in percent of it.
fn margins(f: &super::judge::Figures, bounds: &super::judge::Bounds) -> String {
    let left = |value: f64, bound: f64| 100.0 * (bound - value) / bound;
    format!(
        "{:.0}/{:.0}/{:.0}",
        left(f.supply_ua, bounds.supply_ua),
        left(f.settle_us, bounds.settle_us),
        left(f.area_um2, bounds.area_um2)
    )
}

fn row(o: &Outcome, bounds: &super::judge::Bounds) -> String {
    let c = &o.candidate;
    let f = &o.figures;
    let tt = &o.networks[0];
    format!(
        "| {}+{} | {} | {} | {} x {} | {:.1} | {:.4} | {}/{}/{}/{} | {:.3} | {:.3} | {} | {:.3} | {} | {} | {:.1} | {:.2} | {:.1} | {:.2} | {:.0} | {} | {} |",
        c.msb,
        c.lsb(),
        c.poly.name().trim_start_matches("sky130_fd_pr__"),
        c.width_um,
        c.segments,
        c.segment_length_um,
        tt.unit_ohm / 1e3,
        100.0 * o.unit_sigma,
        c.switch.nfet_w_um,
        c.switch.pfet_w_um,
        c.switch.partner_w_um,
        c.switch.l_um,
        f.nominal_dnl,
        f.dnl,
        chance(f.meets_dnl),
        f.inl,
        chance(f.meets_inl),
        chance(f.meets_stretch),
        f.current_ua,
        f.leakage_ua,
        f.supply_ua,
        f.settle_us,
        f.area_um2,
        margins(f, bounds),
        refusals(&o.refusals),
    )
}

const HEADER: &str = "| split | resistor | W (um) | segments x L (um) | R at tt (kohm) | sigma (%) | switch n/p/partners/L (um) | DNL, no mismatch | DNL, worst of 40 | P(dnl_mc) | INL, worst of 40 | P(inl_mc) | P(inl_stretch) | VREFH (uA) | leakage (uA) | supply (uA) | settle (us) | area (um2) | margin, supply/settle/area (%) | refused |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";

/// Index of each split's preferred candidate, refused or not.
fn best_of_split(sizing: &Sizing, msb: u32) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, o) in sizing.outcomes.iter().enumerate() {
        if o.candidate.msb != msb {
            continue;
        }
        best = Some(match best {
            None => i,
            Some(j) => {
                let a = &sizing.outcomes[i];
                let b = &sizing.outcomes[j];
                let key = |o: &Outcome| (!o.candidate.drawable(), o.refusals.len());
                let better = key(a).cmp(&key(b)).then(super::judge::prefer(
                    (&a.candidate.name(), &a.figures),
                    (&b.candidate.name(), &b.figures),
                ));
                if better.is_lt() { i } else { j }
            }
        });
    }
    best
}

pub fn document(sizing: &Sizing, input: &Input, context: &Sizer) -> Result<String> {
    let bounds = &context.bounds;
    let mut s = String::new();
    let _ = writeln!(s, "<!-- Written by `{COMMAND}`. Rerun it rather than editing this page. -->\n");
    let _ = writeln!(s, "# Sizing of dac12\n");
    match sizing.pick {
        Some(i) => {
            let o = &sizing.outcomes[i];
            let c = &o.candidate;
            let f = &o.figures;
            let limited = if f.area_um2 / bounds.area_um2 > f.settle_us / bounds.settle_us { "area goal" } else { "settle row" };
            let _ = writeln!(
                s,
                "The design point is the {}+{} split with a unit of {} at {} um wide, drawn as {} segments of {} um ({:.1} kohm at tt), and a leg switch whose VREFL gate conducts through a {} um nfet and whose VREFH gate conducts through a {} um pfet, each with a {} um partner, at L = {} um. \
                 Among the candidates that meet every binding row with margin and that the tiler can draw, it has the best chance that all 40 samples meet the INL stretch row at their worst corner, {}. \
                 Its unit is the longest that keeps the {} within its bound. \
                 Its worst predicted figures over the corners are a DNL of {:.3} LSB and an INL of {:.3} LSB (median of the worst of 40 samples), a supply current of {:.1} uA (VREFH, the switches' leakage and the bias block's budget), \
                 {:.2} us of settling at {} and {:.0} um2 with the bias block's budget.\n",
                c.msb,
                c.lsb(),
                c.poly.name(),
                c.width_um,
                c.segments,
                c.segment_length_um,
                o.networks[0].unit_ohm / 1e3,
                c.switch.nfet_w_um,
                c.switch.pfet_w_um,
                c.switch.partner_w_um,
                c.switch.l_um,
                chance(f.meets_stretch),
                limited,
                f.dnl,
                f.inl,
                f.supply_ua,
                f.settle_us,
                o.settle_at,
                f.area_um2,
            );
        }
        None => {
            let _ = writeln!(s, "No candidate that the tiler can draw meets every binding row with margin, so no design point was written.\n");
        }
    }

    let _ = writeln!(s, "## Every split's best candidate\n");
    let _ = writeln!(
        s,
        "Each split's row is its preferred candidate over both resistors and every kit width: one that the tiler can draw before one it cannot, then the fewest refusals. \
         Figures are the worst over the seven corners. The chances are those that all 40 samples of a row meet it.\n"
    );
    s.push_str(HEADER);
    for &msb in &input.splits {
        if let Some(i) = best_of_split(sizing, msb) {
            let _ = writeln!(s, "{}", row(&sizing.outcomes[i], bounds));
        }
    }

    s.push_str(&stretch_by_corner(sizing, input, context));

    let _ = writeln!(s, "\n## Bounds\n");
    let _ = writeln!(s, "| row | bound | margin |\n|---|---|---|");
    let _ = writeln!(s, "| dnl_mc, inl_mc | every one of 40 samples meets the row with a chance of at least {} | |", bounds.probability);
    let _ = writeln!(s, "| supply | {:.1} uA, VREFH current of the worst code and corner plus the off switches' leakage plus {} uA for ibias | {} |", bounds.supply_ua, input.budget.bias_ua, input.margin.supply);
    let _ = writeln!(s, "| settle | {:.2} us, later of 0x7FF to 0x800 and back into {} pF, worst corner | {} |", bounds.settle_us, input.budget.load_pf, input.margin.settle);
    let _ = writeln!(s, "| area goal | {:.0} um2, the DAC's bounding box plus {} um2 for ibias | {} |", bounds.area_um2, input.budget.bias_area_um2, input.margin.area);
    let _ = writeln!(s, "| switch budget | no-mismatch DNL of {} LSB and INL of {} LSB at every corner | |", input.budget.switch_dnl_lsb, input.budget.switch_inl_lsb);
    let _ = writeln!(
        s,
        "| VREFH floor | no-mismatch DNL within {} LSB and INL within {} LSB (the dnl and inl rows) at every corner with VREFH at {} V | |",
        context.floor_rows.0, context.floor_rows.1, input.switch.vrefh_floor_v
    );

    if let Some(i) = sizing.pick {
        let o = &sizing.outcomes[i];
        let _ = writeln!(s, "\n## Design point at every corner\n");
        let _ = writeln!(s, "| corner | unit (kohm) | switch high (ohm) | switch low (ohm) | DNL, no mismatch | INL, no mismatch | DNL, worst of 40 | INL, worst of 40 | P(inl_stretch) |\n|---|---|---|---|---|---|---|---|---|");
        for (n, y) in o.networks.iter().zip(&o.yields) {
            let _ = writeln!(
                s,
                "| {} | {:.2} | {:.1} | {:.1} | {:.3} | {:.3} | {:.3} | {:.3} | {} |",
                n.corner.name,
                n.unit_ohm / 1e3,
                n.switch.high,
                n.switch.low,
                y.nominal_dnl,
                y.nominal_inl,
                super::yields::CornerYield::worst_of(&y.dnl, 40, 0.5),
                super::yields::CornerYield::worst_of(&y.inl, 40, 0.5),
                chance(super::yields::CornerYield::meets(y.fail_stretch, 40)),
            );
        }
        let _ = writeln!(
            s,
            "\nThe worst VREFH current is {:.2} uA at code 0x{:03X} at {}, and the off switches leak {:.2} uA at most. The MSB step settles in {:.2} us rising and {:.2} us falling at {}.",
            o.figures.current_ua, o.current_at.1, o.current_at.0, o.figures.leakage_ua, o.settle_rise_fall_us.0, o.settle_rise_fall_us.1, o.settle_at
        );
        let _ = writeln!(
            s,
            "With VREFH at {} V, the floor of the range that the partners must keep, the worst no-mismatch DNL is {:.3} LSB and INL {:.3} LSB over the corners, with partners of {} um.",
            input.switch.vrefh_floor_v, o.floor.0, o.floor.1, o.candidate.switch.partner_w_um
        );
        let _ = writeln!(
            s,
            "The area is {:.0} by {:.0} um for the DAC, of which the ringed array is {:.0} um2. \
             The VREFH rail ({:.1} um of metal4) and the VREFL rail ({:.1} um of metal5) run over the switch row, and the VOUT bus ({:.1} um of metal4) over the array, each wide enough for {} ohm end to end. \
             The decoder takes {} of gates, {:.1} um in all.",
            o.area.width_um,
            o.area.height_um,
            o.area.array_um2,
            o.area.rails_um.0,
            o.area.rails_um.1,
            o.area.bus_um,
            input.budget.shared_wire_ohm,
            if o.area.decoder_rows == 1 { "one row".to_string() } else { format!("{} rows", o.area.decoder_rows) },
            o.area.decoder_height_um
        );
    }

    let _ = writeln!(s, "\n## Every candidate\n");
    let _ = writeln!(s, "Each row is the longest unit of its split, resistor and width that settles and fits the area with margin.\n");
    s.push_str(HEADER);
    for o in &sizing.outcomes {
        let _ = writeln!(s, "{}", row(o, bounds));
    }

    s.push_str(&kit_numbers(sizing, context)?);
    s.push_str(METHOD);
    Ok(s)
}

/// Chance at every corner that 40 samples meet the INL stretch row, for
/// each split's best candidate, and which other split comes closest.
fn stretch_by_corner(sizing: &Sizing, input: &Input, context: &Sizer) -> String {
    let mut s = String::new();
    let samples = context.rows.samples;
    let bests: Vec<usize> = input.splits.iter().filter_map(|&msb| best_of_split(sizing, msb)).collect();
    let Some(&first) = bests.first() else {
        return s;
    };
    let corners: Vec<&str> = sizing.outcomes[first].yields.iter().map(|y| y.name.as_str()).collect();
    let _ = writeln!(s, "\n## INL stretch row at every corner\n");
    let _ = writeln!(
        s,
        "The chance that all {samples} samples meet the INL stretch row, at every corner, for each split's best candidate, with the switch states of the extracted cell.\n"
    );
    let _ = writeln!(s, "| split | {} | worst |", corners.join(" | "));
    let _ = writeln!(s, "|---|{}---|", "---|".repeat(corners.len()));
    for &i in &bests {
        let o = &sizing.outcomes[i];
        let chances: Vec<String> = o.yields.iter().map(|y| chance(CornerYield::meets(y.fail_stretch, samples))).collect();
        let _ = writeln!(s, "| {}+{} | {} | {} |", o.candidate.msb, o.candidate.lsb(), chances.join(" | "), chance(o.figures.meets_stretch));
    }
    let Some(pick) = sizing.pick else {
        return s;
    };
    let o = &sizing.outcomes[pick];
    let rival = bests
        .iter()
        .copied()
        .filter(|&i| sizing.outcomes[i].candidate.msb != o.candidate.msb && sizing.outcomes[i].refusals.is_empty())
        .max_by(|&a, &b| sizing.outcomes[a].figures.meets_stretch.total_cmp(&sizing.outcomes[b].figures.meets_stretch));
    match rival {
        Some(r) => {
            let other = &sizing.outcomes[r];
            let ahead = o
                .yields
                .iter()
                .zip(&other.yields)
                .filter(|(a, b)| CornerYield::meets(a.fail_stretch, samples) > CornerYield::meets(b.fail_stretch, samples))
                .count();
            let _ = writeln!(
                s,
                "\n{}+{} is picked with a chance of {} at its worst corner ({}). The best other split that meets every binding row is {}+{}, with {} at its worst corner ({}). \
                 {}+{} is ahead at {} of the {} corners, and its median worst INL of {} samples is {:.3} LSB against {:.3} LSB.",
                o.candidate.msb,
                o.candidate.lsb(),
                chance(o.figures.meets_stretch),
                worst_corner(o, samples),
                other.candidate.msb,
                other.candidate.lsb(),
                chance(other.figures.meets_stretch),
                worst_corner(other, samples),
                o.candidate.msb,
                o.candidate.lsb(),
                ahead,
                o.yields.len(),
                samples,
                o.figures.inl,
                other.figures.inl
            );
        }
        None => {
            let _ = writeln!(s, "\n{}+{} is picked, and no other split meets every binding row.", o.candidate.msb, o.candidate.lsb());
        }
    }
    s
}

/// The corner where the stretch row is least likely to be met.
fn worst_corner(o: &Outcome, samples: usize) -> String {
    o.yields
        .iter()
        .min_by(|a, b| CornerYield::meets(a.fail_stretch, samples).total_cmp(&CornerYield::meets(b.fail_stretch, samples)))
        .map(|y| y.name.clone())
        .unwrap_or_default()
}

/// The kit's numbers behind the design point, as `delrung kit` reads them.
fn kit_numbers(sizing: &Sizing, context: &Sizer) -> Result<String> {
    let mut s = String::new();
    let Some(i) = sizing.pick else {
        return Ok(s);
    };
    let c = &sizing.outcomes[i].candidate;
    let models = context.models;
    let length = context.spec.kit.res_extracted_length_um(c.segment_length_um);
    let _ = writeln!(s, "\n## Kit numbers\n");
    let _ = writeln!(
        s,
        "One segment of the design point ({}, {} um by {} um as netlisted) from the model files under PDK_ROOT, at every corner.\n",
        c.poly.name(),
        c.width_um,
        length
    );
    let _ = writeln!(s, "| corner | sheet (ohm/sq) | head (ohm) | body (ohm) | capacitance (fF) | sigma (%) |\n|---|---|---|---|---|---|");
    for corner in &context.spec.corners {
        let segment = models.segment(c.poly, c.width_um, length, corner)?;
        let _ = writeln!(
            s,
            "| {} | {:.1} | {:.1} | {:.1} | {:.2} | {:.4} |",
            corner.name,
            models.sheet_ohm(c.poly, corner.res)?,
            segment.head_ohm,
            segment.body_ohm,
            segment.cap_f * 1e15,
            100.0 * models.segment_sigma(c.poly, c.width_um, length, corner)?
        );
    }
    let _ = writeln!(
        s,
        "\nThe mismatch coefficients are {:.2} %·um for res_high_po and {:.2} %·um for res_xhigh_po, {:.2} mV·um for the nfet and {:.2} mV·um for the pfet threshold.",
        100.0 * models.mismatch(Poly::High)?,
        100.0 * models.mismatch(Poly::XHigh)?,
        1e3 * models.vth_mismatch(Device::Nfet)?,
        1e3 * models.vth_mismatch(Device::Pfet)?
    );
    Ok(s)
}

const METHOD: &str = "
## Method

For every split, resistor and kit width, the unit length is searched on the grid of design/sizing.toml, drawn as segments near its target length. \
Settling and area grow with the length, and every other row improves with it, so the sizing takes the longest unit that settles and fits with margin. \
At each length the switch's two conducting devices (the VREFL gate's nfet and the VREFH gate's pfet) are the pair of the grid with the least bow, the INL with no mismatch at its worst corner in the nodal solve with the switch's measured high and low states, among those that keep that DNL and INL within the switch budget at every corner. The bow is what the switch costs the INL stretch row, and a larger switch costs little else (its leakage is counted in the supply row and its cell in the area). \
The partners (the VREFH gate's nfet and the VREFL gate's pfet) carry no current with VREFH at VDD and VREFL at 0 V. They take the narrowest width of the grid at which the DAC still keeps the dnl and inl rows with no mismatch at every corner with VREFH at the floor of design/sizing.toml, with the high state measured at that VREFH.

The unit's value and capacitance at each corner come from the kit's resistor model. \
Its sigma adds the body and head mismatch of each segment. \
The switch states come from ngspice runs of the leg switch as the tiler draws it and Magic extracts it with its full resistance network, at every size and corner (`delrung characterise switch`), and their sigma from each state's sensitivity to the threshold of its two devices times the kit's threshold sigma.

Each candidate is then judged at every corner. \
The Monte Carlo draws every unit and every switch state through the nodal solve, with the same normal numbers at each corner. \
A draw's single failure rate for dnl_mc and inl_mc is the larger of the drawn rate and a first-order bound (the chance that any code leaves the band, summed over codes), because a rare failure cannot be seen in a few thousand draws. \
The chance that 40 samples all meet a row is one minus that rate, to the 40th power. \
The INL stretch row takes the drawn rate alone, because the summed bound is far too loose where failures are common. \
The VREFH current is the largest over every code and corner from the nodal solve, and the leakage is each leg's larger off-state leakage times the number of switches, at the worst corner. \
Settling is the exact response of the array's resistor and capacitor network, each segment a pi section as the kit models it, to the MSB step and back, with the switch at that corner's resistances, and the slowest corner is kept. \
The area is the bounding box of one row of ringless unit cores with two dummies inside one ring, the routing channels, the switch row and the decoder. \
The VREFH and VREFL rails run on metal4 and metal5 over the switch row and the VOUT bus on metal4 over the array, so they add height only where a rail is wider than the switch row. \
The decoder is rows of our own gates as wide as the array, each row as tall as the leg switch drawn with the decoder's device widths, holding the budget's gates for every thermometer leg.

What the sizing does not model: wire resistance outside the switch cell, the switch's own capacitance and charge injection, decoder skew, and the voltage coefficient of res_xhigh_po (taken at zero bias). \
ngspice applies no temperature coefficient to res_xhigh_po's body, and the sizing follows ngspice. \
The margins in design/sizing.toml stand for these.

## Settling model against ngspice

`cargo test --release --test settle` holds the settling model to an ngspice transient of a 4+8 network of the committed design point's unit at ss_hot, VREFH at 1.62 V and 1 pF on VOUT, with each leg's bottom driven by an ideal source or by two switches of fixed resistance. \
Its run on 2026-12-25, with units of 3 segments of 280 um, gave 0.77924 us in ngspice and 0.77919 us in the model for both directions, and 0.80183 and 0.80178 us falling with switches of 10 kohm (high) and 5 kohm (low), within 6.4e-5 of each other. \
The test's bound is 5 %.
";

/// The bias block's mirror units in the sizing report.
pub fn bias_section(models: &crate::models::Models, bias: &crate::bias::Bias, input: &Input) -> Result<String> {
    let b = &input.bias;
    let predicted = crate::bias::sized_spread(models, bias, b)?;
    let pmos = models.mos_mismatch(Device::Pfet, bias.pfet_w_um, bias.pfet_l_um)?;
    let nmos = models.mos_mismatch(Device::Nfet, bias.nfet_w_um, bias.nfet_l_um)?;
    let mut s = String::new();
    writeln!(s, "\n## Bias block\n")?;
    writeln!(
        s,
        "ibias's core, resistor and currents are the pick of `delrung study bias` (doc/bias.md), copied into design/sizing.toml. \
         The sizing takes the mirror units' width from the kit's mismatch for a 3 sigma of {:.2} % on IBN, split evenly between \
         its PMOS stage (the core's diode of {} units into one unit) and its NMOS stage (a diode unit into one unit), at the \
         gm/Id of design/sizing.toml for a unit at {} uA and tt.\n",
        b.mirror_3sigma_pct,
        bias.units(),
        number(bias.output_ua)
    )?;
    writeln!(s, "| unit | W x L (um) | gm/Id (1/V) | threshold sigma (mV) | current-factor sigma (%) |")?;
    writeln!(s, "|---|---|---|---|---|")?;
    writeln!(s, "| pfet_01v8 | {} x {} | {:.2} | {:.3} | {:.3} |", number(bias.pfet_w_um), number(bias.pfet_l_um), b.pfet_gm_id, 1e3 * pmos.vth_v, 100.0 * pmos.beta)?;
    writeln!(s, "| nfet_01v8 | {} x {} | {:.2} | {:.3} | {:.3} |", number(bias.nfet_w_um), number(bias.nfet_l_um), b.nfet_gm_id, 1e3 * nmos.vth_v, 100.0 * nmos.beta)?;
    writeln!(
        s,
        "\nThe kit's combined model set draws the threshold alone (delvto), so the current factor carries no mismatch. \
         The units predict {:.2} % (3 sigma) on IBN and {:.2} % on IBP.",
        predicted.ibn_pct, predicted.ibp_pct
    )?;
    Ok(s)
}

fn number(value: f64) -> String {
    crate::netlist::number(value)
}
