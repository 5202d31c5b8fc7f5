//! The specification's corners and limits, read from its limits file.

use crate::kit::{Corner, Kit, Level, Process};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Deserialize)]
struct File {
    kit: String,
    #[serde(default)]
    corner: Vec<CornerRow>,
    #[serde(default)]
    spec: Vec<Row>,
    #[serde(default)]
    goal: Vec<Goal>,
}

#[derive(Deserialize)]
struct CornerRow {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
    res: Option<String>,
    cap: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub max: Option<f64>,
    pub min: Option<f64>,
    pub samples: Option<usize>,
    #[serde(default)]
    pub stretch: bool,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Goal {
    pub figure: String,
    pub max: Option<f64>,
}

#[derive(Clone, Debug)]
pub struct Spec {
    pub kit: Kit,
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
    pub goals: Vec<Goal>,
}

impl Spec {
    pub fn parse(text: &str) -> Result<Spec> {
        let file: File = toml::from_str(text)?;
        let kit = Kit::named(&file.kit)?;
        if file.corner.is_empty() {
            bail!("no [[corner]] table");
        }
        let mut corners = Vec::new();
        for row in file.corner {
            let level = |value: &Option<String>| value.as_deref().map(Level::named).unwrap_or(Ok(Level::Nominal));
            let corner = Corner {
                process: Process::named(&row.process).with_context(|| format!("corner {}", row.name))?,
                vdd: row.vdd,
                temp: row.temp,
                res: level(&row.res).with_context(|| format!("corner {}", row.name))?,
                cap: level(&row.cap).with_context(|| format!("corner {}", row.name))?,
                name: row.name,
            };
            if !(corner.vdd > 0.0 && corner.vdd < 5.0) || !(-60.0..=200.0).contains(&corner.temp) {
                bail!("corner {} has vdd {} and temp {}", corner.name, corner.vdd, corner.temp);
            }
            corners.push(corner);
        }
        Ok(Spec { kit, corners, rows: file.spec, goals: file.goal })
    }

    pub fn load(path: &Path) -> Result<Spec> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read specification {}", path.display()))?;
        Spec::parse(&text).with_context(|| format!("bad specification {}", path.display()))
    }

    pub fn kit_name(&self) -> &'static str {
        match self.kit {
            Kit::Sky130 => "sky130",
        }
    }

    pub fn row(&self, name: &str) -> Result<&Row> {
        self.rows.iter().find(|row| row.name == name).with_context(|| format!("the specification has no row {name}"))
    }

    /// Upper limit of a row.
    pub fn max(&self, name: &str) -> Result<f64> {
        let row = self.row(name)?;
        row.max.with_context(|| format!("row {name} has no max"))
    }

    pub fn samples(&self, name: &str) -> Result<usize> {
        let row = self.row(name)?;
        row.samples.with_context(|| format!("row {name} has no samples"))
    }

    pub fn goal_max(&self, figure: &str) -> Result<f64> {
        let goal = self.goals.iter().find(|goal| goal.figure == figure).with_context(|| format!("the specification has no goal {figure}"))?;
        goal.max.with_context(|| format!("goal {figure} has no max"))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|c| c.name == name).with_context(|| format!("the specification has no corner {name}"))
    }
}
