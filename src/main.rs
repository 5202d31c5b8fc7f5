use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use delrung::linearity::{read_curve, Line, Linearity};
use delrung::study::thesis;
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
    /// DNL and INL of a transfer curve written by ngspice's wrdata
    Linearity {
        file: PathBuf,
        /// Resolution of the curve; the file must hold 2^bits codes
        #[arg(long, default_value_t = 12)]
        bits: u32,
    },
    /// Mismatch studies against published figures
    Study {
        #[command(subcommand)]
        study: Study,
    },
}

#[derive(Subcommand)]
enum Study {
    /// Table 1 and Table 12 of the segmented-network thesis against our batches of draws
    Thesis {
        #[arg(long, default_value = "tests/fixtures/thesis_tables.toml")]
        reference: PathBuf,
        /// Batches of 100 draws per split
        #[arg(long, default_value_t = 1000)]
        batches: usize,
        #[arg(long, default_value_t = 1)]
        seed: u64,
        #[arg(long, default_value_t = 1)]
        threads: usize,
        /// Write SVG histograms and curves to DIR
        #[arg(long, value_name = "DIR", num_args = 0..=1, default_missing_value = "build/studies/thesis")]
        plots: Option<PathBuf>,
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

fn linearity(path: &Path, bits: u32) -> Result<()> {
    anyhow::ensure!((1..=24).contains(&bits), "--bits {bits} is outside 1 to 24");
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let curve = read_curve(&text, 1 << bits).with_context(|| format!("bad transfer curve {}", path.display()))?;
    println!("{:<9} {:>12} {:>10} {:>8} {:>10} {:>8}", "line", "LSB", "DNL (LSB)", "code", "INL (LSB)", "code");
    for line in [Line::Endpoint, Line::BestFit] {
        let figures = Linearity::of(&curve, line)?;
        let (dnl, inl) = (figures.worst_dnl(), figures.worst_inl());
        println!(
            "{:<9} {:>12.6e} {:>+10.4} {:>#8x} {:>+10.4} {:>#8x}",
            line.name(),
            figures.lsb,
            dnl.value,
            dnl.code,
            inl.value,
            inl.code
        );
    }
    Ok(())
}

fn thesis_study(reference: &Path, options: thesis::Options, plots: Option<&Path>) -> Result<()> {
    let reference = thesis::Reference::load(reference)?;
    let study = thesis::run(&reference, &options)?;
    print!("{}", thesis::report(&reference, &study)?);
    if let Some(dir) = plots {
        for path in thesis::plots(&reference, &study, dir)? {
            println!("wrote {}", path.display());
        }
    }
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        Action::Netlist { design, out } => netlist(&design, &out),
        Action::Tile { design, out, script_only } => tile(&design, &out, script_only),
        Action::Linearity { file, bits } => linearity(&file, bits),
        Action::Study { study: Study::Thesis { reference, batches, seed, threads, plots } } => {
            thesis_study(&reference, thesis::Options { batches, seed, threads }, plots.as_deref())
        }
    };
    if let Err(error) = result {
        eprintln!("delrung: {error:#}");
        std::process::exit(1);
    }
}
