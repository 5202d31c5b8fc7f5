//! Batch ngspice runs, each in its own folder on one thread.

use crate::ladder::{Drive, Ladder};
use crate::linearity::read_curve;
use crate::netlist;
use anyhow::{bail, Context, Result};
use std::path::Path;
use std::process::{Command, Stdio};

pub const CURVE_FILE: &str = "curve.txt";

/// Run `deck` as deck.sp in `folder`, keep its output in ngspice.log and
/// return the output. The run fails on a non-zero exit, on any line that
/// holds "error" in any case or "FAIL", and when no line holds `pass_line`.
pub fn run(deck: &str, folder: &Path, pass_line: &str) -> Result<String> {
    run_program("ngspice", deck, folder, pass_line)
}

/// `run` with another simulator binary of the same command line.
pub fn run_program(program: &str, deck: &str, folder: &Path, pass_line: &str) -> Result<String> {
    run_in(program, deck, folder, pass_line, &[])
}

/// `run` with more environment, such as SPICE_USERINIT_DIR for another .spiceinit.
pub fn run_with(deck: &str, folder: &Path, pass_line: &str, env: &[(&str, &std::ffi::OsStr)]) -> Result<String> {
    run_in("ngspice", deck, folder, pass_line, env)
}

fn run_in(program: &str, deck: &str, folder: &Path, pass_line: &str, env: &[(&str, &std::ffi::OsStr)]) -> Result<String> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let deck_path = folder.join("deck.sp");
    std::fs::write(&deck_path, deck).with_context(|| format!("cannot write {}", deck_path.display()))?;
    let result = Command::new(program)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .envs(env.iter().copied())
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot run {program}"))?;
    let mut text = String::from_utf8_lossy(&result.stdout).to_string();
    text.push_str(&String::from_utf8_lossy(&result.stderr));
    let log = folder.join("ngspice.log");
    std::fs::write(&log, &text).with_context(|| format!("cannot write {}", log.display()))?;

    let failure = text.lines().find(|l| l.to_lowercase().contains("error") || l.contains("FAIL"));
    if !result.status.success() || failure.is_some() {
        bail!(
            "{program} failed on {} ({}): {}",
            deck_path.display(),
            result.status,
            failure.unwrap_or("no failure line, see ngspice.log").trim()
        );
    }
    if !text.lines().any(|l| l.contains(pass_line)) {
        bail!("{program} on {} printed no '{pass_line}' line, see ngspice.log", deck_path.display());
    }
    Ok(text)
}

/// Output of every code of a voltage-mode ladder, swept in ngspice.
pub fn ladder_curve(ladder: &Ladder, drive: Drive, folder: &Path) -> Result<Vec<f64>> {
    let deck = netlist::ladder_deck(ladder, drive, CURVE_FILE)?;
    let curve_path = folder.join(CURVE_FILE);
    if curve_path.exists() {
        std::fs::remove_file(&curve_path)?;
    }
    run(&deck, folder, "ladder check: pass")?;
    let text = std::fs::read_to_string(&curve_path).with_context(|| format!("ngspice wrote no {}", curve_path.display()))?;
    read_curve(&text, ladder.codes()).with_context(|| format!("bad transfer curve {}", curve_path.display()))
}
