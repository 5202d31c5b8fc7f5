//! Runs a copy of a bench deck on a stand-in for dac12, as signoff would
//! with the real cell, in its own folder under the test's temporary tree.

// each test crate uses part of it
#![allow(dead_code)]

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;

pub struct Run {
    pub ok: bool,
    pub values: HashMap<String, f64>,
    pub log: String,
    pub folder: PathBuf,
}

/// The stand-in's ports, in dac12's order with lower-case names.
pub fn ports() -> String {
    let bits: Vec<String> = (0..12).rev().map(|b| format!("d{b}")).collect();
    format!("{} vrefh vrefl vout vdd vss", bits.join(" "))
}

/// A B-source expression of the code that the stand-in's inputs carry.
pub fn code() -> String {
    let bits: Vec<String> = (0..12).map(|b| format!("{} * (v(d{b}) > v(vdd) / 2 ? 1 : 0)", 1 << b)).collect();
    bits.join(" + ")
}

/// `deck` with vdd = 1.8 V and `dac` after its title line, run by ngspice in `group/name`.
pub fn run(deck: &str, dac: &str, group: &str, name: &str) -> Run {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    let (title, rest) = deck.split_once('\n').unwrap();
    std::fs::write(folder.join("deck.sp"), format!("{title}\n.param vdd=1.8\n{dac}\n{rest}")).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).env("OMP_NUM_THREADS", "1").output().unwrap();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let values = log
        .lines()
        .filter_map(|l| l.split_once(" = "))
        .filter_map(|(name, value)| Some((name.trim().to_string(), value.trim().parse().ok()?)))
        .collect();
    Run { ok: output.status.success(), values, log, folder }
}
