//! The process kit under PDK_ROOT.

use anyhow::{bail, Context, Result};
use std::path::PathBuf;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kit {
    Sky130,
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
