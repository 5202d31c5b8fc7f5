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

    /// The subcircuit under `name`, its ports in Magic's order, which must
    /// be the names of `order` in some order; `pins` maps an instance to it.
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

#[cfg(test)]
mod tests {
    use super::*;

    const MODELS: [&str; 2] = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"];

    const CELL: &str = "* made up\n.subckt leg_switch D VREFH VREFL OUT VDD VSS\n\
        X0 OUT.t1 a_1_2.t0 VREFL.t3 VSS.t0 sky130_fd_pr__nfet_01v8 ad=0.49\n+ w=3.5 l=0.18\n\
        X1 VREFH.n12 a_3_4.t2 OUT.t2 VDD.t1 sky130_fd_pr__pfet_01v8 w=4 l=0.18\n\
        R0 OUT OUT.t1 4.5\nR1 OUT.t2 OUT 0.0028\nC0 OUT VSS 1.2f\n.ends leg_switch\n";

    #[test]
    fn nets_of_extracted_nodes() {
        assert_eq!(net_of("OUT.t3"), "OUT");
        assert_eq!(net_of("VREFH.n12"), "VREFH");
        assert_eq!(net_of("a_217_136.t8"), "a_217_136");
        assert_eq!(net_of("OUT"), "OUT");
        assert_eq!(net_of("OUT.x3"), "OUT.x3");
        assert_eq!(net_of("OUT.t"), "OUT.t");
    }

    #[test]
    fn a_cell_reads_with_its_devices_and_ports() {
        let cell = Extracted::parse(CELL, &MODELS).unwrap();
        assert_eq!(cell.name, "leg_switch");
        assert_eq!(cell.resistors, 2);
        assert_eq!(cell.mos.len(), 2);
        assert_eq!(cell.mos[0].nets, ["OUT", "a_1_2", "VREFL", "VSS"].map(String::from));
        assert_eq!(cell.device_on(MODELS[0], "VREFL").unwrap().name, "X0");
        assert_eq!(cell.device_on(MODELS[1], "VREFH").unwrap().name, "X1");
        assert!(cell.device_on(MODELS[1], "VREFL").is_err());

        // ports by name, whatever Magic's order
        let order = ["VSS", "VDD", "OUT", "VREFL", "VREFH", "D"];
        let text = cell.subckt("leg_switch_0", &order).unwrap();
        assert!(text.starts_with(".subckt leg_switch_0 D VREFH VREFL OUT VDD VSS\n") && text.ends_with(".ends leg_switch_0\n"));
        let pins = cell.pins(&[("D", "d"), ("VREFH", "h"), ("VREFL", "l"), ("OUT", "o"), ("VDD", "p"), ("VSS", "0")]).unwrap();
        assert_eq!(pins, "d h l o p 0");
        assert!(cell.subckt("x", &["D", "VREFH", "VREFL", "OUT", "VDD"]).is_err());
        assert!(cell.pins(&[("D", "d")]).is_err());
    }

    #[test]
    fn bad_netlists_fail() {
        let two = CELL.replace(".ends leg_switch\n", ".ends leg_switch\n.subckt other A\n.ends other\n");
        let unknown_model = CELL.replace("sky130_fd_pr__pfet_01v8 w=4", "sky130_fd_pr__pfet_g5v0d10v5 w=4");
        let bad_resistor = CELL.replace("4.5\n", "4.5x\n");
        let strange = CELL.replace("C0 OUT VSS 1.2f\n", "V0 OUT VSS 1\n");
        let no_end = CELL.replace(".ends leg_switch\n", "");
        let opening_plus = format!("+ w=1\n{CELL}");
        for (case, text) in [
            ("two subcircuits", two),
            ("unknown model", unknown_model),
            ("bad resistor", bad_resistor),
            ("unexpected line", strange),
            ("no .ends", no_end),
            ("continuation first", opening_plus),
            ("empty", String::new()),
        ] {
            assert!(Extracted::parse(&text, &MODELS).is_err(), "{case}");
        }
    }
}
