//! Refusal of a candidate, and the pick among those left.

use std::cmp::Ordering;

/// The limits a candidate's figures are held to, margins applied.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bounds {
    /// Least chance that every sample of a _mc row meets it.
    pub probability: f64,
    pub supply_ua: f64,
    pub settle_us: f64,
    pub area_um2: f64,
}

/// Predicted figures of one candidate, each the worst over the corners.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub nominal_dnl: f64,
    pub nominal_inl: f64,
    /// Median of the worst of the row's samples.
    pub dnl: f64,
    pub inl: f64,
    /// Chance that every sample meets the row.
    pub meets_dnl: f64,
    pub meets_inl: f64,
    pub meets_stretch: f64,
    /// VREFH current of the worst code and corner, the switches' leakage, and
    /// both with the bias block's budget.
    pub current_ua: f64,
    pub leakage_ua: f64,
    pub supply_ua: f64,
    /// Later of the two directions; infinite when the step did not settle.
    pub settle_us: f64,
    /// DAC and bias block.
    pub area_um2: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Refusal {
    /// No switch of the grid holds the switch budget at every corner.
    Switch,
    /// No partner width keeps the dnl and inl rows with VREFH at the floor.
    Floor,
    Dnl,
    Inl,
    Supply,
    Settle,
    Area,
}

impl Refusal {
    pub fn name(self) -> &'static str {
        match self {
            Refusal::Switch => "switch",
            Refusal::Floor => "vrefh floor",
            Refusal::Dnl => "dnl_mc",
            Refusal::Inl => "inl_mc",
            Refusal::Supply => "supply",
            Refusal::Settle => "settle",
            Refusal::Area => "area",
        }
    }
}

/// Every row the figures miss. A figure on its bound is accepted, and a
/// figure that is not a number is refused.
pub fn judge(figures: &Figures, bounds: &Bounds) -> Vec<Refusal> {
    let mut refused = Vec::new();
    let at_least = |value: f64, bound: f64| value >= bound;
    let at_most = |value: f64, bound: f64| value <= bound;
    if !at_least(figures.meets_dnl, bounds.probability) {
        refused.push(Refusal::Dnl);
    }
    if !at_least(figures.meets_inl, bounds.probability) {
        refused.push(Refusal::Inl);
    }
    if !at_most(figures.supply_ua, bounds.supply_ua) {
        refused.push(Refusal::Supply);
    }
    if !at_most(figures.settle_us, bounds.settle_us) {
        refused.push(Refusal::Settle);
    }
    if !at_most(figures.area_um2, bounds.area_um2) {
        refused.push(Refusal::Area);
    }
    refused
}

/// Order of preference: the better chance of meeting the INL stretch row,
/// then the smaller area, then the name, so that the order is total and the
/// pick does not depend on the order the candidates come in.
pub fn prefer(a: (&str, &Figures), b: (&str, &Figures)) -> Ordering {
    b.1.meets_stretch
        .total_cmp(&a.1.meets_stretch)
        .then(a.1.area_um2.total_cmp(&b.1.area_um2))
        .then(a.0.cmp(b.0))
}

/// Index of the preferred candidate among those with no refusal.
pub fn pick(candidates: &[(String, Figures, Vec<Refusal>)]) -> Option<usize> {
    candidates
        .iter()
        .enumerate()
        .filter(|(_, c)| c.2.is_empty())
        .min_by(|(_, a), (_, b)| prefer((&a.0, &a.1), (&b.0, &b.1)))
        .map(|(index, _)| index)
}
