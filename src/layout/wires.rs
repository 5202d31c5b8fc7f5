//! Resistance of the tiler's wires from their drawn geometry and the kit's Magic
//! technology file (sheet resistance, contact resistance and cut arrays).

use super::geom::Rect;
use crate::kit::Kit;
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

/// A straight run of metal or a contact array, as the current crosses it.
#[derive(Clone, Debug, PartialEq)]
pub enum Piece {
    /// `length` along the current and `width` across it, in nm.
    Run { layer: &'static str, length: i64, width: i64 },
    /// Every cut that Magic places in the drawn contact area, in parallel.
    Cuts { layer: &'static str, area: Rect },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Wire {
    pub name: String,
    pub pieces: Vec<Piece>,
}

/// Cut array of a contact type: border, cut size and spacing, in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Squares {
    pub border: i64,
    pub size: i64,
    pub spacing: i64,
}

impl Squares {
    pub fn count(&self, area: &Rect) -> i64 {
        let along = |span: i64| (span - 2 * self.border + self.spacing).div_euclid(self.size + self.spacing).max(0);
        along(area.width()) * along(area.height())
    }
}

/// Sheet resistance of every metal (ohm/sq) and the resistance and cut array of
/// every contact (ohm per cut), keyed by the Magic type the tiler paints.
#[derive(Clone, Debug, PartialEq)]
pub struct Tech {
    pub sheet: BTreeMap<&'static str, f64>,
    pub contact: BTreeMap<&'static str, (f64, Squares)>,
}

/// Tiler types against the names in the technology file's extract and cifoutput sections.
const METALS: [(&str, &str); 6] = [
    ("locali", "(allli)/locali"),
    ("metal1", "(allm1)/metal1"),
    ("metal2", "(allm2)/metal2"),
    ("metal3", "(allm3)/metal3"),
    ("metal4", "(allm4)/metal4"),
    ("metal5", "(allm5)/metal5"),
];
const CONTACTS: [(&str, &str, &str); 3] = [("viali", "mcon", "MCON"), ("via1", "m2c", "VIA1"), ("via2", "m3c", "VIA2")];

impl Tech {
    pub fn load(kit: &Kit) -> Result<Tech> {
        let path = kit.magic_tech()?;
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        Tech::parse(&text).with_context(|| format!("bad technology file {}", path.display()))
    }

    /// Reads the first extract style's nominal values, which is what Magic's
    /// default "ngspice" style uses.
    pub fn parse(text: &str) -> Result<Tech> {
        let extract = section(text, "extract")?;
        let cif = section(text, "cifoutput")?;

        // first style only, up to the next variant block
        let mut resist: BTreeMap<String, f64> = BTreeMap::new();
        let mut contact: BTreeMap<String, f64> = BTreeMap::new();
        let mut seen_values = false;
        for line in extract.iter().map(|l| l.trim()) {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.first() {
                Some(&"variants") if seen_values => break,
                Some(&"style") if seen_values => break,
                Some(&"resist") if words.len() >= 3 => {
                    seen_values = true;
                    resist.entry(words[1].to_string()).or_insert(milliohm(words[2])?);
                }
                Some(&"contact") if words.len() >= 3 => {
                    seen_values = true;
                    let value = milliohm(words[words.len() - 1])?;
                    for name in words[1].split(',') {
                        contact.entry(name.to_string()).or_insert(value);
                    }
                }
                _ => {}
            }
        }

        let mut tech = Tech { sheet: BTreeMap::new(), contact: BTreeMap::new() };
        for (layer, key) in METALS {
            let value = resist.get(key).with_context(|| format!("no 'resist {key}' line in the extract section"))?;
            tech.sheet.insert(layer, *value);
        }
        for (layer, name, cif_layer) in CONTACTS {
            let value = contact.get(name).with_context(|| format!("no 'contact {name}' line in the extract section"))?;
            tech.contact.insert(layer, (*value, squares(&cif, cif_layer)?));
        }
        Ok(tech)
    }

    pub fn ohm(&self, piece: &Piece) -> Result<f64> {
        match piece {
            Piece::Run { layer, length, width } => {
                let sheet = self.sheet.get(layer).with_context(|| format!("no sheet resistance for {layer}"))?;
                ensure!(*length >= 0 && *width > 0, "{layer} run of {length} by {width} nm");
                Ok(sheet * *length as f64 / *width as f64)
            }
            Piece::Cuts { layer, area } => {
                let (per_cut, squares) = self.contact.get(layer).with_context(|| format!("no contact resistance for {layer}"))?;
                let cuts = squares.count(area);
                ensure!(cuts > 0, "{layer} at {area} holds no cut");
                Ok(per_cut / cuts as f64)
            }
        }
    }

    pub fn wire_ohm(&self, wire: &Wire) -> Result<f64> {
        wire.pieces.iter().map(|p| self.ohm(p)).sum::<Result<f64>>().with_context(|| format!("wire {}", wire.name))
    }
}

fn milliohm(word: &str) -> Result<f64> {
    let value: f64 = word.parse().with_context(|| format!("'{word}' is not a resistance"))?;
    ensure!(value.is_finite() && value > 0.0, "resistance {word} is not positive");
    Ok(value / 1000.0)
}

/// Lines between a section's name and its 'end'.
fn section(text: &str, name: &str) -> Result<Vec<String>> {
    let mut lines = text.lines().map(|l| l.trim_end());
    if !lines.by_ref().any(|l| l.trim() == name) {
        bail!("no {name} section");
    }
    let body: Vec<String> = lines.by_ref().take_while(|l| l.trim() != "end").map(str::to_string).collect();
    ensure!(!body.is_empty(), "empty {name} section");
    Ok(body)
}

/// The cut array of the first cifoutput style's `layer NAME`.
fn squares(cif: &[String], layer: &str) -> Result<Squares> {
    let mut inside = false;
    for line in cif.iter().map(|l| l.trim()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["layer", name, ..] => inside = *name == layer,
            ["style", ..] if inside => break,
            ["squares-grid" | "squares", border, size, spacing, ..] if inside => {
                let nm = |w: &str| -> Result<i64> { w.parse().with_context(|| format!("'{w}' in the {layer} cut rule")) };
                return Ok(Squares { border: nm(border)?, size: nm(size)?, spacing: nm(spacing)? });
            }
            _ => {}
        }
    }
    bail!("no cut rule for {layer} in the cifoutput section")
}

/// Largest resistance of a wire in series with one leg: 0.005 % of the leg's
/// 2R at tt, from the kit's resistor model.
pub const LIMIT_OF_2R: f64 = 5e-5;

pub fn limit_ohm(design: &crate::design::Design) -> Result<f64> {
    use crate::kit::{Corner, Level, Process};
    use crate::models::{Models, Poly};
    let kit = design.kit()?;
    let models = Models::load(kit)?;
    let tt = Corner { name: "tt".to_string(), process: Process::Tt, vdd: 1.8, temp: 27.0, res: Level::Nominal, cap: Level::Nominal };
    let unit = &design.unit;
    let length = kit.res_extracted_length_um(unit.segment_length_um);
    let segment = models.segment(Poly::High, unit.width_um, length, &tt)?;
    Ok(LIMIT_OF_2R * 2.0 * unit.segments as f64 * segment.ohm())
}

/// Resistance of every wire, and an error naming each one over `limit_ohm`.
pub fn report(tech: &Tech, wires: &[Wire], limit_ohm: f64, cell: &str) -> Result<(String, Vec<(String, f64)>)> {
    ensure!(!wires.is_empty(), "{cell} reports no wire");
    let mut text = String::new();
    writeln!(text, "# series wires of {cell}, written by delrung tile; limit {limit_ohm:.2} ohm")?;
    writeln!(text, "{:<24} {:>10}", "wire", "ohm")?;
    let mut figures = Vec::new();
    let mut over = Vec::new();
    for wire in wires {
        let ohm = tech.wire_ohm(wire)?;
        writeln!(text, "{:<24} {:>10.3}", wire.name, ohm)?;
        if !(ohm <= limit_ohm) {
            over.push(format!("{} is {ohm:.2} ohm", wire.name));
        }
        figures.push((wire.name.clone(), ohm));
    }
    if !over.is_empty() {
        bail!("{cell}: {} over the {limit_ohm:.2} ohm limit for a wire in series with a leg", over.join(", "));
    }
    Ok((text, figures))
}
