//! The process kit under PDK_ROOT.

use anyhow::{bail, Context, Result};
use std::path::PathBuf;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kit {
    Sky130,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Process {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
}

impl Process {
    pub fn named(name: &str) -> Result<Process> {
        Ok(match name {
            "tt" => Process::Tt,
            "ss" => Process::Ss,
            "ff" => Process::Ff,
            "sf" => Process::Sf,
            "fs" => Process::Fs,
            other => bail!("process \"{other}\" is not one of tt, ss, ff, sf, fs"),
        })
    }

    pub fn name(self) -> &'static str {
        match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
            Process::Sf => "sf",
            Process::Fs => "fs",
        }
    }
}

/// Resistor or capacitor corner.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Level {
    Nominal,
    High,
    Low,
}

impl Level {
    pub fn named(name: &str) -> Result<Level> {
        Ok(match name {
            "nom" | "nominal" | "typical" => Level::Nominal,
            "high" => Level::High,
            "low" => Level::Low,
            other => bail!("corner level \"{other}\" is not one of high, low"),
        })
    }

    /// Suffix of the kit's continuous parameter files.
    pub fn parameter_suffix(self) -> &'static str {
        match self {
            Level::Nominal => "nom",
            Level::High => "high",
            Level::Low => "low",
        }
    }

    /// Word of the kit's rescap file names.
    pub fn rescap_word(self) -> &'static str {
        match self {
            Level::Nominal => "typical",
            Level::High => "high",
            Level::Low => "low",
        }
    }
}

/// One corner of the specification.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: Process,
    pub vdd: f64,
    pub temp: f64,
    pub res: Level,
    pub cap: Level,
}

impl Kit {
    pub fn named(name: &str) -> Result<Kit> {
        match name {
            "sky130" => Ok(Kit::Sky130),
            other => bail!("kit = \"{other}\" is unknown; delrung knows only sky130"),
        }
    }

    pub fn root() -> Result<PathBuf> {
        let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        let pdk = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
        let path = PathBuf::from(root).join(pdk);
        if !path.is_dir() {
            bail!("no kit at {}", path.display());
        }
        Ok(path)
    }

    pub fn magicrc(&self) -> Result<PathBuf> {
        let path = Kit::root()?.join("libs.tech/magic/sky130A.magicrc");
        if !path.is_file() {
            bail!("no Magic start-up file at {}", path.display());
        }
        Ok(path)
    }

    /// Magic's technology file, with the sheet and contact resistances of its extract section.
    pub fn magic_tech(&self) -> Result<PathBuf> {
        let path = Kit::root()?.join("libs.tech/magic/sky130A.tech");
        if !path.is_file() {
            bail!("no Magic technology file at {}", path.display());
        }
        Ok(path)
    }

    /// The kit's combined ngspice model set, whose continuous parameter files
    /// let the MOS, resistor and capacitor corners be chosen apart.
    pub fn models_dir(&self) -> Result<PathBuf> {
        let path = Kit::root()?.join("libs.tech/combined");
        if !path.is_dir() {
            bail!("no combined model set at {}", path.display());
        }
        Ok(path)
    }

    /// Model includes, temperature and vdd parameter of one corner, with the
    /// Monte Carlo switches off.
    pub fn spice_header(&self, corner: &Corner) -> Result<String> {
        let dir = self.models_dir()?;
        let continuous = dir.join("continuous");
        let process = corner.process.name();
        let res = corner.res.parameter_suffix();
        let cap = corner.cap.parameter_suffix();
        let rescap = format!("res_{}__cap_{}", corner.res.rescap_word(), corner.cap.rescap_word());
        let files = [
            continuous.join(format!("parameters_fet_{process}.spice")),
            continuous.join(format!("parameters_res_{res}.spice")),
            continuous.join(format!("parameters_cap_{cap}.spice")),
            continuous.join("models_global.spice"),
            continuous.join("models_fet.spice"),
            continuous.join("models_bjt.spice"),
            continuous.join("models_diodes.spice"),
            continuous.join("models_resistors.spice"),
            continuous.join("models_capacitors.spice"),
            dir.join(format!("corners/{process}.spice")),
            dir.join(format!("corners/{process}/specialized_cells.spice")),
            dir.join(format!("rescap/{rescap}.spice")),
            dir.join(format!("rescap/{rescap}__lin.spice")),
        ];
        let mut text = format!(
            "* models at {}: {process}, res {res}, cap {cap}\n.param mc_mm_switch=0\n.param mc_pr_switch=0\n\
             .param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n",
            corner.name
        );
        for file in files {
            if !file.is_file() {
                bail!("no model file {}", file.display());
            }
            text.push_str(&format!(".include {}\n", file.display()));
        }
        text.push_str(&format!(".temp {}\n.param vdd={}\n", corner.temp, corner.vdd));
        Ok(text)
    }

    /// The resistor name Magic extracts for a p+ poly stripe of this width.
    pub fn res_high_po(&self, width_um: f64) -> String {
        let hundredths = (width_um * 100.0).round() as i64;
        format!("sky130_fd_pr__res_high_po_{}p{:02}", hundredths / 100, hundredths % 100)
    }

    /// Magic extracts a stripe 0.16 um longer than its drawn body.
    pub fn res_extracted_length_um(&self, drawn_um: f64) -> f64 {
        drawn_um + 0.16
    }

    pub fn nfet(&self) -> &'static str {
        "sky130_fd_pr__nfet_01v8"
    }

    pub fn pfet(&self) -> &'static str {
        "sky130_fd_pr__pfet_01v8"
    }
}
