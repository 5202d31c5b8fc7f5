//! Magic runs: drawing a cell to .mag and GDS, and its "rc" extraction.

use super::Cell;
use crate::kit::Kit;
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;
use std::process::{Command, Stdio};

/// Run `script` (a Magic Tcl file in `folder`) with the kit's magicrc, its
/// output kept in `log`.
pub fn magic(kit: &Kit, folder: &Path, script: &str, log: &str) -> Result<()> {
    let rc = kit.magicrc()?;
    let result = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rc)
        .arg(script)
        .current_dir(folder)
        .stdin(Stdio::null())
        .output()
        .context("cannot run magic")?;
    let mut text = String::from_utf8_lossy(&result.stdout).to_string();
    text.push_str(&String::from_utf8_lossy(&result.stderr));
    let path = folder.join(log);
    std::fs::write(&path, &text).with_context(|| format!("cannot write {}", path.display()))?;
    if !result.status.success() {
        bail!("magic failed on {script} in {} (see {})", folder.display(), path.display());
    }
    Ok(())
}

/// Tcl that reads the cell's GDS and extracts it with Magic's full
/// resistance network, every port a terminal, into NAME.rc.spice.
pub fn rc_script(name: &str) -> String {
    let mut s = String::new();
    s.push_str("# Written by delrung; do not edit.\n");
    s.push_str("drc off\n");
    s.push_str(&format!("gds read {name}.gds\nload {name}\nselect top cell\nexpand\n"));
    s.push_str("extract do local\next2spice lvs\next2spice cthresh 0\n");
    s.push_str("extresist simplify off\nport makeall\nextract all\n");
    s.push_str("extresist threshold 0\nextresist tolerance 1e-6\nextresist all\n");
    s.push_str(&format!("ext2spice extresist on\next2spice -o {name}.rc.spice\n"));
    s.push_str("quit -noprompt\n");
    s
}

/// Draw `cell` in `folder` and extract it; the extracted netlist's text.
pub fn rc(kit: &Kit, cell: &Cell, folder: &Path) -> Result<String> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let dir = std::fs::canonicalize(folder)?.display().to_string();
    let name = &cell.name;
    let netlist = folder.join(format!("{name}.rc.spice"));
    for old in ["mag", "gds", "rc.spice", "ext", "res.ext"] {
        let path = folder.join(format!("{name}.{old}"));
        if path.exists() {
            std::fs::remove_file(&path)?;
        }
    }
    std::fs::write(folder.join("draw.tcl"), cell.magic_script(&dir, true))?;
    magic(kit, folder, "draw.tcl", "draw.log")?;
    ensure!(folder.join(format!("{name}.gds")).is_file(), "magic wrote no GDS of {name} in {}", folder.display());
    std::fs::write(folder.join("extract.tcl"), rc_script(name))?;
    magic(kit, folder, "extract.tcl", "extract.log")?;
    std::fs::read_to_string(&netlist).with_context(|| format!("magic wrote no {}", netlist.display()))
}

/// A MOS of an extracted netlist, its terminals by net.
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name: String,
    pub model: String,
    pub nets: [String; 4],
}

/// One subcircuit of Magic's netlist.
#[derive(Clone, Debug)]
pub struct Extracted {
    pub name: String,
    pub ports: Vec<String>,
    pub lines: Vec<String>,
    pub mos: Vec<Mos>,
    pub resistors: usize,
}

/// Net of an extracted node: Magic names the pieces of net N as N.tK or N.nK.
pub fn net_of(node: &str) -> &str {
    match node.rsplit_once('.') {
        Some((net, piece))
            if piece.len() > 1 && piece[..1].chars().all(|c| c == 't' || c == 'n') && piece[1..].chars().all(|c| c.is_ascii_digit()) =>
        {
            net
        }
        _ => node,
    }
}

impl Extracted {
    /// The single subcircuit of `text`, continuation lines joined.
    pub fn parse(text: &str, models: &[&str]) -> Result<Extracted> {
        let mut lines: Vec<String> = Vec::new();
        for line in text.lines() {
            if let Some(rest) = line.strip_prefix('+') {
                let last = lines.last_mut().context("a continuation line opens the netlist")?;
                last.push(' ');
                last.push_str(rest.trim());
            } else {
                lines.push(line.trim_end().to_string());
            }
        }
        let heads: Vec<usize> = (0..lines.len()).filter(|&i| lines[i].to_lowercase().starts_with(".subckt ")).collect();
        ensure!(heads.len() == 1, "the extracted netlist holds {} subcircuits, not one", heads.len());
        let head: Vec<&str> = lines[heads[0]].split_whitespace().collect();
        ensure!(head.len() >= 2, "a .subckt line with no name");
        let name = head[1].to_string();
        let ports: Vec<String> = head[2..].iter().map(|p| p.to_string()).collect();
        let end = lines.iter().position(|l| l.to_lowercase().starts_with(".ends")).context("the extracted netlist has no .ends")?;
        ensure!(end > heads[0], "the .ends line comes before the .subckt line");
        let body: Vec<String> = lines[heads[0] + 1..end].iter().filter(|l| !l.trim().is_empty() && !l.starts_with('*')).cloned().collect();

        let mut mos = Vec::new();
        let mut resistors = 0;
        for line in &body {
            let words: Vec<&str> = line.split_whitespace().collect();
            match line.chars().next().map(|c| c.to_ascii_uppercase()) {
                Some('X') => {
                    ensure!(words.len() >= 6, "a short device line: {line}");
                    let model = words[5];
                    ensure!(models.contains(&model), "an extracted device of unexpected model: {line}");
                    let nets = [1, 2, 3, 4].map(|k| net_of(words[k]).to_string());
                    mos.push(Mos { name: words[0].to_string(), model: model.to_string(), nets });
                }
                Some('R') => {
                    ensure!(words.len() >= 4 && words[3].parse::<f64>().is_ok_and(|r| r.is_finite() && r >= 0.0), "an unreadable resistor: {line}");
                    resistors += 1;
                }
                Some('C') => {}
                _ => bail!("an unexpected line in the extracted netlist: {line}"),
            }
        }
        Ok(Extracted { name, ports, lines: body, mos, resistors })
    }

    /// The subcircuit under `name` with its ports in `order`.
    pub fn subckt(&self, name: &str, order: &[&str]) -> Result<String> {
        let mut sorted: Vec<&str> = self.ports.iter().map(String::as_str).collect();
        sorted.sort();
        let mut wanted = order.to_vec();
        wanted.sort();
        ensure!(sorted == wanted, "the extracted ports are {:?}, not {:?}", self.ports, order);
        let mut s = format!(".subckt {name} {}\n", self.ports.join(" "));
        for line in &self.lines {
            s.push_str(line);
            s.push('\n');
        }
        s.push_str(&format!(".ends {name}\n"));
        Ok(s)
    }

    /// Nodes of an instance of this subcircuit, given by port name.
    pub fn pins(&self, by_port: &[(&str, &str)]) -> Result<String> {
        let mut pins = Vec::new();
        for port in &self.ports {
            let node = by_port.iter().find(|(p, _)| p == port).with_context(|| format!("no node for port {port}"))?;
            pins.push(node.1);
        }
        Ok(pins.join(" "))
    }

    /// The first MOS of `model` with a source or drain on `net`.
    pub fn device_on(&self, model: &str, net: &str) -> Result<&Mos> {
        self.mos
            .iter()
            .find(|m| m.model == model && (m.nets[0] == net || m.nets[2] == net))
            .with_context(|| format!("the extracted cell has no {model} on {net}"))
    }
}
