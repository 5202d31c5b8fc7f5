use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use delrung::{design::Design, layout, netlist};
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Parser)]
#[command(name = "delrung", version, about = "Sizing tool and array compiler for segmented resistor DACs")]
struct Cli {
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Write build/netlist/CELL.spice for every cell
    Netlist {
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/netlist")]
        out: PathBuf,
    },
    /// Write build/layout/CELL.mag, and GDS through Magic
    Tile {
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/layout")]
        out: PathBuf,
        /// Write only the Magic scripts
        #[arg(long)]
        script_only: bool,
    },
}

fn write(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

fn netlist(design_path: &Path, out: &Path) -> Result<()> {
    let design = Design::load(design_path)?;
    let cells = netlist::all(&design, &design_path.display().to_string())?;
    std::fs::create_dir_all(out)?;
    for (name, text) in cells {
        write(&out.join(format!("{name}.spice")), &text)?;
    }
    Ok(())
}

fn tile(design_path: &Path, out: &Path, script_only: bool) -> Result<()> {
    let design = Design::load(design_path)?;
    let kit = design.kit()?;
    let cells = layout::all(&design)?;
    let rc = if script_only { None } else { Some(kit.magicrc()?) };
    std::fs::create_dir_all(out)?;
    let dir = std::fs::canonicalize(out)?.display().to_string();
    for cell in cells {
        let mag = out.join(format!("{}.mag", cell.name));
        let gds = out.join(format!("{}.gds", cell.name));
        for old in [&mag, &gds] {
            if old.exists() {
                std::fs::remove_file(old)?;
            }
        }
        let script = out.join(format!("{}.tcl", cell.name));
        write(&script, &cell.magic_script(&dir, true))?;
        let Some(rc) = &rc else { continue };
        let log = out.join(format!("{}.log", cell.name));
        let result = Command::new("magic")
            .args(["-dnull", "-noconsole", "-rcfile"])
            .arg(rc)
            .arg(&script)
            .stdin(std::process::Stdio::null())
            .output()
            .context("cannot run magic")?;
        let mut text = String::from_utf8_lossy(&result.stdout).to_string();
        text.push_str(&String::from_utf8_lossy(&result.stderr));
        write(&log, &text)?;
        if !result.status.success() || !mag.is_file() || !gds.is_file() {
            bail!("magic failed on {} (see {})", cell.name, log.display());
        }
    }
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        Action::Netlist { design, out } => netlist(&design, &out),
        Action::Tile { design, out, script_only } => tile(&design, &out, script_only),
    };
    if let Err(error) = result {
        eprintln!("delrung: {error:#}");
        std::process::exit(1);
    }
}
