use anyhow::{bail, ensure, Context, Result};
use clap::{Parser, Subcommand};
use delrung::ladder::Switch;
use delrung::rails::Wires;
use delrung::kit::{Corner, Level};
use delrung::linearity::{agree, read_curve, read_printed, Extreme, Line, Linearity};
use delrung::models::{Device, Models, Poly};
use delrung::predict::{self, Bounds, Options, Prediction, Quantiles, SPLITS};
use delrung::spec::Spec;
use delrung::{shortform, sizing, switches};
use delrung::study::{superposition, thesis};
use delrung::{compare, dac::Dac, design::Design, layout, netlist};
use delrung::layout::wires::{self, Tech};
use std::path::{Path, PathBuf};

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
        /// Fail when the endpoint DNL or INL is over the dnl or inl row of this specification
        #[arg(long)]
        limits: Option<PathBuf>,
        /// Fail unless the full-sweep linearity bench's log printed the same endpoint figures and codes
        #[arg(long)]
        against: Option<PathBuf>,
    },
    /// The bias block's generated benches
    Bias {
        #[command(subcommand)]
        step: BiasStep,
    },
    /// Recompute the reference documents' cases, or run the bias study
    Study {
        #[command(subcommand)]
        study: Study,
    },
    /// DNL, INL and VREFH current of every split from 2+10 to 5+7, or dac12's predictions against ngspice
    #[command(args_conflicts_with_subcommands = true)]
    Predict {
        #[command(subcommand)]
        against: Option<Against>,
        /// Relative standard deviation of one unit, in percent
        #[arg(long, default_value_t = 0.05)]
        sigma_pct: f64,
        #[arg(long, default_value_t = 280e3)]
        unit_ohm: f64,
        /// Leg switch resistance in the high state
        #[arg(long, default_value_t = 0.0)]
        switch_high_ohm: f64,
        /// Leg switch resistance in the low state
        #[arg(long, default_value_t = 0.0)]
        switch_low_ohm: f64,
        #[arg(long, default_value_t = 1000)]
        draws: usize,
        #[arg(long, default_value_t = 1)]
        seed: u64,
        #[arg(long, default_value_t = 1)]
        threads: usize,
    },
    /// Resistor, capacitor and MOS figures from the kit's model files at every corner
    Kit {
        #[arg(long, default_value = "signoff/dac12.limits.toml")]
        spec: PathBuf,
        /// Segment width in um
        #[arg(long, default_value_t = 1.41)]
        width: f64,
        /// Segment length in um as netlisted (drawn + 0.16)
        #[arg(long, default_value_t = 300.16)]
        length: f64,
    },
    /// Choose the split, the unit and the leg switch, and write the design point and its report
    Size {
        #[arg(long, default_value = "design/sizing.toml")]
        input: PathBuf,
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        #[arg(long, default_value = "doc/sizing.md")]
        report: PathBuf,
        /// Run folder of the switch characterisation
        #[arg(long, default_value = "build/sizing")]
        folder: PathBuf,
        /// Read this switch table instead of characterising the grid
        #[arg(long)]
        switch_table: Option<PathBuf>,
        #[arg(long, default_value_t = 4)]
        threads: usize,
    },
    /// The short form of the linearity and supply benches: decks and posts
    Shortform {
        #[command(subcommand)]
        step: Shortform,
    },
    /// Simulate a cell over its sizes at every corner of the specification
    Characterise {
        #[command(subcommand)]
        cell: Characterise,
    },
}

#[derive(Subcommand)]
enum Against {
    /// dac12's nominal INL at a corner against the full-sweep linearity bench's, code by code
    Curve {
        #[command(flatten)]
        setting: Setting,
        /// Log of the switch bench at that corner, on the schematic
        #[arg(long)]
        switch: PathBuf,
        /// curve.txt of the full-sweep linearity bench at that corner
        #[arg(long)]
        against: PathBuf,
    },
    /// One mismatch sample of the full-sweep linearity bench, rebuilt from its ngspice operating points, against its sweep
    Sample {
        /// Run folder of the sample, with run.sp, cells.spice and curve.txt
        run: PathBuf,
        #[command(flatten)]
        setting: Setting,
        /// Folder of the .spiceinit that the sample ran with
        #[arg(long)]
        init: PathBuf,
        /// Folder of the op run
        #[arg(long, default_value = "build/predict/sample")]
        folder: PathBuf,
    },
    /// The switch table's design point against the switch bench on signoff's extracted cell
    Switch {
        #[command(flatten)]
        setting: Setting,
        /// Switch table
        #[arg(long, default_value = "tests/fixtures/switch_table.toml")]
        table: PathBuf,
        /// Log of the switch bench at that corner, on the extracted cell
        #[arg(long)]
        against: PathBuf,
        /// Log of the switch bench at that corner, on the schematic
        #[arg(long)]
        schematic: PathBuf,
    },
    /// dac12's VREFH current at every code and its largest, at a corner, against the full-sweep supply bench's
    Current {
        #[command(flatten)]
        setting: Setting,
        /// Log of the switch bench at that corner, on the schematic
        #[arg(long)]
        switch: PathBuf,
        /// Log of the full-sweep supply bench at that corner
        #[arg(long)]
        against: PathBuf,
        /// current.txt of the same run
        #[arg(long)]
        currents: PathBuf,
    },
}

/// Corner, design point and specification of a comparison.
#[derive(clap::Args)]
struct Setting {
    #[arg(long)]
    corner: String,
    #[arg(long, default_value = "design/dac12.toml")]
    design: PathBuf,
    #[arg(long, default_value = "signoff/dac12.limits.toml")]
    spec: PathBuf,
}

#[derive(Subcommand)]
enum Shortform {
    /// Write the short-form linearity and supply decks
    Decks {
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        #[arg(long, default_value = "benches")]
        out: PathBuf,
    },
    /// Post of the linearity bench: fit, rebuild every code, check the check set
    Linearity {
        /// Run folder that holds the sweep
        #[arg(long)]
        run: PathBuf,
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        /// Wire report of the shared rails and bus (none: not wired)
        #[arg(long)]
        wires: Option<PathBuf>,
    },
    /// First code of the supply window, from the fit sweep, and the supply deck's command file
    Window {
        file: PathBuf,
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        /// Write the ngspice command file that sets the window sweep
        #[arg(long)]
        out: Option<PathBuf>,
        /// Wire report of the shared rails and bus (none: not wired)
        #[arg(long)]
        wires: Option<PathBuf>,
    },
    /// A run's rebuilt curve against a full sweep of the same netlist, every code
    Against {
        /// curve.txt that the linearity post wrote
        #[arg(long)]
        rebuilt: PathBuf,
        /// curve.txt of the full-sweep bench
        #[arg(long)]
        full: PathBuf,
    },
    /// Post of the supply bench: the window against the rebuild
    Supply {
        #[arg(long)]
        run: PathBuf,
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        /// Wire report of the shared rails and bus (none: not wired)
        #[arg(long)]
        wires: Option<PathBuf>,
    },
}

#[derive(Subcommand)]
enum Characterise {
    /// Resistance, VREFH leakage and threshold sensitivity of the leg switch
    Switch {
        /// Sizing input that gives the grid and the driver
        #[arg(long, default_value = "design/sizing.toml")]
        input: PathBuf,
        #[arg(long, default_value = "build/sizing/switch_table.toml")]
        out: PathBuf,
        /// Folder of the ngspice runs, one subfolder for each run
        #[arg(long, default_value = "build/sizing/switch")]
        runs: PathBuf,
        #[arg(long, default_value_t = 1)]
        threads: usize,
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
    /// The nonlinearity paper's single-deviation DNL cases by formula and by nodal solve
    Superposition,
    /// ibias's core resistor and inversion level against the temperature stretch row
    Bias {
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        #[arg(long, default_value = "signoff/dac12.limits.toml")]
        spec: PathBuf,
        #[arg(long, default_value_t = 1)]
        threads: usize,
        /// Folder of the ngspice runs
        #[arg(long, default_value = "build/studies/bias")]
        runs: PathBuf,
        /// Write the report here rather than to standard output
        #[arg(long)]
        out: Option<PathBuf>,
        /// The sizing input whose gm/Id figures the design's units must run at
        #[arg(long, default_value = "design/sizing.toml")]
        sizing: PathBuf,
    },
}

#[derive(Subcommand)]
enum BiasStep {
    /// Write the mirror and tempco decks of the design's ibias
    Decks {
        #[arg(long, default_value = "design/dac12.toml")]
        design: PathBuf,
        #[arg(long, default_value = "benches")]
        out: PathBuf,
    },
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
    }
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

fn bias_decks(design_path: &Path, out: &Path) -> Result<()> {
    let design = Design::load(design_path)?;
    let (bias, kit) = (design.bias()?, design.kit()?);
    let source = design_path.display().to_string();
    write(&out.join("mirror.sp"), &delrung::bias::mirror_deck(bias, kit, &source)?)?;
    write(&out.join("tempco.sp"), &delrung::bias::tempco_deck(bias, kit, &source)?)
}

/// The study, which must pick the design's own core and resistor.
fn bias_study(design_path: &Path, spec_path: &Path, sizing_path: &Path, threads: usize, runs: &Path, out: Option<&Path>) -> Result<()> {
    use delrung::study::bias as study;
    let design = Design::load(design_path)?;
    let input = sizing::Input::load(sizing_path)?;
    let spec = Spec::load(spec_path)?;
    let models = Models::load(spec.kit)?;
    let options = study::Options { spec: &spec, models: &models, base: design.bias()?, threads, folder: runs.to_path_buf() };
    let result = study::run(&options)?;
    let command = format!("delrung study bias --design {} --spec {}", design_path.display(), spec_path.display());
    let text = study::report(&result, &command);
    match out {
        Some(path) => write(path, &text)?,
        None => print!("{text}"),
    }
    study::matches(&result.outcomes[result.pick].bias, design.bias()?, 5e-3)
        .with_context(|| format!("{} does not hold the study's pick", design_path.display()))?;
    let tt = result.design.iter().find(|(c, _)| c == "tt").context("the study ran no tt corner")?.1;
    study::gm_id_agrees(&tt.gm_id, &input.bias, 0.02).with_context(|| format!("{} sizes the mirror units at other gm/Id figures", sizing_path.display()))
}

fn tile(design_path: &Path, out: &Path, script_only: bool) -> Result<()> {
    let design = Design::load(design_path)?;
    let kit = design.kit()?;
    let cells = layout::all(&design)?;
    std::fs::create_dir_all(out)?;

    // series wires of the leg, which fail the tile when one is over its limit
    let tech = Tech::load(&kit)?;
    let limit = wires::limit_ohm(&design)?;
    let leg = layout::leg::draw(netlist::LEG, &design);
    let (report, _) = wires::report(&tech, &leg.wires, limit, netlist::LEG)?;
    write(&out.join(format!("{}.wires", netlist::LEG)), &report)?;
    print!("{report}");
    let dir = std::fs::canonicalize(out)?.display().to_string();
    for cell in cells {
        let mag = out.join(format!("{}.mag", cell.name));
        let gds = out.join(format!("{}.gds", cell.name));
        for old in [&mag, &gds] {
            if old.exists() {
                std::fs::remove_file(old)?;
            }
        }
        write(&out.join(format!("{}.resistors", cell.name)), &cell.resistor_view())?;
        let script = out.join(format!("{}.tcl", cell.name));
        write(&script, &cell.magic_script(&dir, true))?;
        if script_only {
            continue;
        }
        let log = format!("{}.log", cell.name);
        layout::extract::magic(&kit, out, &format!("{}.tcl", cell.name), &log)?;
        if !mag.is_file() || !gds.is_file() {
            bail!("magic failed on {} (see {})", cell.name, out.join(&log).display());
        }
    }
    Ok(())
}

/// Agreement of the curve's worst DNL and INL with the bench's own figures.
const BENCH_TOLERANCE_LSB: f64 = 1e-3;

fn linearity(path: &Path, bits: u32, limits: Option<&Path>, against: Option<&Path>) -> Result<()> {
    anyhow::ensure!((1..=24).contains(&bits), "--bits {bits} is outside 1 to 24");
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let curve = read_curve(&text, 1 << bits).with_context(|| format!("bad transfer curve {}", path.display()))?;
    let printed = match against {
        Some(log) => {
            let text = std::fs::read_to_string(log).with_context(|| format!("cannot read bench log {}", log.display()))?;
            Some(read_printed(&text).with_context(|| format!("bad bench log {}", log.display()))?)
        }
        None => None,
    };
    let bounds = match limits {
        Some(file) => {
            let spec = Spec::load(file)?;
            Some((spec.max("dnl")?, spec.max("inl")?))
        }
        None => None,
    };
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

    let endpoint = Linearity::of(&curve, Line::Endpoint)?;
    let (dnl, inl) = (endpoint.worst_dnl(), endpoint.worst_inl());
    if let (Some(printed), Some(log)) = (printed, against) {
        agree(&endpoint, &printed, BENCH_TOLERANCE_LSB).with_context(|| format!("{} disagrees with {}", path.display(), log.display()))?;
        println!("bench: agrees within {BENCH_TOLERANCE_LSB} LSB and at the same codes ({})", log.display());
    }
    if let Some((dnl_max, inl_max)) = bounds {
        anyhow::ensure!(dnl.value.abs() <= dnl_max, "|DNL| {:.4} LSB at {:#x} is over the dnl row's {dnl_max} LSB", dnl.value.abs(), dnl.code);
        anyhow::ensure!(inl.value.abs() <= inl_max, "|INL| {:.4} LSB at {:#x} is over the inl row's {inl_max} LSB", inl.value.abs(), inl.code);
        println!("limits: |DNL| within {dnl_max} LSB and |INL| within {inl_max} LSB");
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

fn worst_table(name: &str, rows: &[Prediction], pick: fn(&Prediction) -> (Extreme, Bounds, Quantiles)) {
    println!("Analytic (ideal switches) against Monte Carlo, worst |{name}|");
    println!(
        "{:<6} {:>6} {:>8} {:>6} {:>15} {:>15} {:>8} {:>8}",
        "split", "units", "sigma", "code", "median bounds", "p99 bounds", "median", "p99"
    );
    for p in rows {
        let (sigma, bounds, monte_carlo) = pick(p);
        println!(
            "{:<6} {:>6} {:>8.4} {:>#6x} {:>7.3}-{:<7.3} {:>7.3}-{:<7.3} {:>8.3} {:>8.3}",
            format!("{}+{}", p.msb, p.lsb),
            p.units,
            sigma.value,
            sigma.code,
            bounds[0].0,
            bounds[0].1,
            bounds[1].0,
            bounds[1].1,
            monte_carlo.median,
            monte_carlo.p99
        );
    }
    println!();
}

fn predict_all(options: &Options) -> Result<()> {
    options.check()?;
    println!(
        "12-bit splits, voltage mode, unit {:.0} ohm, switch {} ohm high and {} ohm low, sigma {} % per unit",
        options.unit_ohm,
        options.switch.high,
        options.switch.low,
        options.sigma * 100.0
    );
    println!("Monte Carlo: {} draws from seed {}, units only; DNL and INL in LSB, endpoint line\n", options.draws, options.seed);
    let mut rows = Vec::new();
    for msb in SPLITS {
        rows.push(predict::predict(msb, options)?);
    }

    worst_table("DNL", &rows, |p| (p.sigma_dnl, p.dnl_bounds, p.monte_carlo_dnl));
    worst_table("INL", &rows, |p| (p.sigma_inl, p.inl_bounds, p.monte_carlo_inl));
    println!("Nominal network (no mismatch) and VREFH current at VREFH = {} V", options.vrefh);
    println!(
        "{:<6} {:>10} {:>6} {:>10} {:>6} {:>12} {:>6} {:>12}",
        "split", "DNL", "code", "INL", "code", "worst uA", "code", "middle uA"
    );
    for p in &rows {
        println!(
            "{:<6} {:>+10.2e} {:>#6x} {:>+10.2e} {:>#6x} {:>12.3} {:>#6x} {:>12.3}",
            format!("{}+{}", p.msb, p.lsb),
            p.nodal_dnl.value,
            p.nodal_dnl.code,
            p.nodal_inl.value,
            p.nodal_inl.code,
            p.reference.value * 1e6,
            p.reference.code,
            p.reference_middle * 1e6
        );
    }
    println!("\nsigma: largest first-order sigma over the codes, at its code");
    println!("bounds: the code of largest sigma alone (low) and the union bound over all codes (high)");
    Ok(())
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

fn read_codes(path: &Path, codes: usize) -> Result<Vec<f64>> {
    read_curve(&read(path)?, codes).with_context(|| format!("bad curve {}", path.display()))
}

impl Setting {
    /// Design, corner and kit models.
    fn load(&self) -> Result<(Design, Corner, Models)> {
        let design = Design::load(&self.design)?;
        let spec = Spec::load(&self.spec)?;
        let corner = spec.corner(&self.corner)?.clone();
        let models = Models::load(spec.kit)?;
        Ok((design, corner, models))
    }
}

fn print_worst(tool: &[f64], ngspice: &[f64]) -> Result<()> {
    for (name, curve) in [("delrung", tool), ("ngspice", ngspice)] {
        let figures = Linearity::of(curve, Line::Endpoint)?;
        let (dnl, inl) = (figures.worst_dnl(), figures.worst_inl());
        println!("{name}: DNL {:+.5} LSB at {:#05x}, INL {:+.5} LSB at {:#05x}", dnl.value, dnl.code, inl.value, inl.code);
    }
    Ok(())
}

fn nominal_ladder(design: &Design, corner: &Corner, models: &Models, switch_log: &Path) -> Result<delrung::ladder::Ladder> {
    let text = read(switch_log)?;
    let place = || format!("bad switch bench log {}", switch_log.display());
    compare::check_conditions(&text, corner).with_context(place)?;
    let switch = compare::read_switch(&text).with_context(place)?;
    let unit = compare::unit_ohm(design, models, corner)?;
    println!(
        "{} at {}: unit {:.2} ohm from the kit, switch {} ohm high and {} ohm low from {}",
        netlist::DAC,
        corner.name,
        unit,
        switch.high,
        switch.low,
        switch_log.display()
    );
    compare::nominal(design, unit, switch)
}

fn compare_with_ngspice(against: &Against) -> Result<()> {
    match against {
        Against::Curve { setting, switch, against } => {
            let (design, corner, models) = setting.load()?;
            let ladder = nominal_ladder(&design, &corner, &models, switch)?;
            let tool = ladder.transfer(compare::drive(&corner));
            let ngspice = read_codes(against, ladder.codes())?;
            print_worst(&tool, &ngspice)?;
            let agreement = compare::inl_agreement(&tool, &ngspice)?;
            let tolerance = compare::NOMINAL_TOLERANCE_LSB;
            println!("largest INL difference {:.2e} LSB at {:#05x} (tolerance {tolerance})", agreement.difference(), agreement.code);
            agreement.within(tolerance, &format!("INL at {}", corner.name))
        }
        Against::Sample { run, setting, init, folder } => {
            let (design, corner, _) = setting.load()?;
            let dac = Dac::of(&design)?;
            let deck = read(&run.join("run.sp"))?;
            let ngspice = read_codes(&run.join(delrung::spice::CURVE_FILE), 1 << (dac.msb + dac.lsb))?;
            let codes = compare::op_codes(dac.msb, dac.lsb);
            let text = compare::op_deck(&deck, &design, &dac, &codes)?;
            std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
            std::fs::copy(run.join("cells.spice"), folder.join("cells.spice")).with_context(|| format!("no cells.spice in {}", run.display()))?;
            let init = std::fs::canonicalize(init).with_context(|| format!("no folder {}", init.display()))?;
            ensure!(init.join(".spiceinit").is_file(), "no .spiceinit in {}", init.display());
            let output = delrung::spice::run_with(&text, folder, "ops: done", &[("SPICE_USERINIT_DIR", init.as_os_str())])?;
            let measured = compare::read_ops(&output, &dac)?;
            let drawn = compare::same_draw(&measured, &ngspice)?;
            println!("{} op runs at {} codes; VOUT within {drawn:.1e} LSB of the sample's sweep at those codes", netlist::DAC, codes.len());
            let ladder = compare::sample_ladder(&dac, &measured)?;
            let least = measured.units.values().chain(measured.high.values()).chain(measured.low.values()).map(|r| r.amp.abs()).fold(f64::INFINITY, f64::min);
            println!("{} units and {} switch states read, the least at {:.3e} A", measured.units.len(), measured.high.len() + measured.low.len(), least);
            let tool = ladder.transfer(compare::drive(&corner));
            let agreement = compare::curve_agreement(&tool, &ngspice)?;
            print_worst(&tool, &ngspice)?;
            println!(
                "largest output difference {:.2e} LSB at {:#05x} (tolerance {})",
                agreement.difference(),
                agreement.code,
                compare::SAMPLE_TOLERANCE_LSB
            );
            agreement.within(compare::SAMPLE_TOLERANCE_LSB, &format!("VOUT of the sample in {}", run.display()))
        }
        Against::Switch { setting, table, against, schematic } => {
            let (design, corner, _) = setting.load()?;
            let size = delrung::switches::SwitchSize::of(&design.switch)?;
            let figures = delrung::switches::Table::read(table)?.lookup(&corner.name, size)?.clone();
            let ours = delrung::ladder::Switch { high: figures.r_high_ohm, low: figures.r_low_ohm };
            let mut states = Vec::new();
            for log in [against, schematic] {
                let text = read(log)?;
                let place = || format!("bad switch bench log {}", log.display());
                compare::check_conditions(&text, &corner).with_context(place)?;
                states.push(compare::read_switch(&text).with_context(place)?);
            }
            let (bench, plain) = (states[0], states[1]);
            println!("{size} at {}: high, low (ohm)", corner.name);
            println!("  table     {:>8.2} {:>8.2}", ours.high, ours.low);
            println!("  bench     {:>8.2} {:>8.2}", bench.high, bench.low);
            println!("  schematic {:>8.2} {:>8.2}", plain.high, plain.low);
            let wiring = compare::wiring_agreement(ours, bench, plain)?;
            println!(
                "wiring: table {:.2}, {:.2} ohm, bench {:.2}, {:.2} ohm, {:.1} % apart at most (tolerance {} %)",
                wiring.table[0],
                wiring.table[1],
                wiring.bench[0],
                wiring.bench[1],
                100.0 * wiring.worst(),
                100.0 * compare::WIRING_TOLERANCE
            );
            Ok(())
        }
        Against::Current { setting, switch, against, currents } => {
            let (design, corner, models) = setting.load()?;
            let ladder = nominal_ladder(&design, &corner, &models, switch)?;
            let tool = ladder.reference_currents(compare::drive(&corner));
            let text = read(against)?;
            let place = || format!("bad supply bench log {}", against.display());
            compare::check_conditions(&text, &corner).with_context(place)?;
            let bench = compare::read_supply(&text).with_context(place)?;
            let bench_currents = read_codes(currents, ladder.codes())?;
            let agreement = compare::current_agreement(&tool, bench, &bench_currents)?;
            println!(
                "delrung {:.4} uA at {:#05x}, the bench {:.4} uA at {:#05x}, {:.3} % apart; the bench draws {:.4} uA at delrung's code",
                agreement.tool.amp * 1e6,
                agreement.tool.code,
                bench.amp * 1e6,
                bench.code,
                100.0 * agreement.relative(),
                agreement.bench_at_tool_code * 1e6
            );
            println!(
                "largest difference at one code {:.3e} of the bench's worst, at {:#05x} (tolerance {})",
                agreement.largest / bench.amp,
                agreement.largest_code,
                compare::CURRENT_TOLERANCE
            );
            Ok(())
        }
    }
}

fn segment_table(models: &Models, poly: Poly, corners: &[Corner], width: f64, length: f64) -> Result<()> {
    println!("{}, one segment {width} x {length} um", poly.name());
    println!(
        "{:<8} {:<4} {:>5} {:<4} {:<4} {:>8} {:>9} {:>11} {:>11} {:>8} {:>8}",
        "corner", "mos", "temp", "res", "cap", "ohm/sq", "head ohm", "body ohm", "total ohm", "cap fF", "sigma %"
    );
    for corner in corners {
        let segment = models.segment(poly, width, length, corner)?;
        let sigma = models.segment_sigma(poly, width, length, corner)?;
        println!(
            "{:<8} {:<4} {:>5} {:<4} {:<4} {:>8.1} {:>9.2} {:>11.1} {:>11.1} {:>8.3} {:>8.4}",
            corner.name,
            corner.process.name(),
            corner.temp,
            corner.res.parameter_suffix(),
            corner.cap.parameter_suffix(),
            models.sheet_ohm(poly, corner.res)?,
            segment.head_ohm,
            segment.body_ohm,
            segment.ohm(),
            segment.cap_f * 1e15,
            sigma * 100.0
        );
    }
    println!();
    Ok(())
}

fn kit(spec_path: &Path, width: f64, length: f64) -> Result<()> {
    let spec = Spec::load(spec_path)?;
    let models = Models::load(spec.kit)?;
    println!("Model files under {}\n", spec.kit.models_dir()?.display());
    for poly in [Poly::High, Poly::XHigh] {
        segment_table(&models, poly, &spec.corners, width, length)?;
    }

    println!("{:<28} {:>10} {:>10} {:>6}  fixed widths (um)", "body model", "tc1 (/K)", "tc2 (/K2)", "tnom");
    for poly in [Poly::High, Poly::XHigh] {
        let tc = models.tc(poly, Level::Nominal)?;
        let widths: Vec<String> = models.widths(poly)?.iter().map(|w| w.to_string()).collect();
        println!("{:<28} {:>10.4e} {:>10.4e} {:>6}  {}", poly.name(), tc.tc1, tc.tc2, tc.tnom, widths.join(" "));
    }
    println!();

    println!("{:<40} {:>8}  unit", "mismatch coefficient", "value");
    for poly in [Poly::High, Poly::XHigh] {
        let name = format!("{} body", poly.name());
        println!("{name:<40} {:>8.4}  % um, over sqrt(W L)", models.mismatch(poly)? * 100.0);
    }
    println!("{:<40} {:>8.4}  % sqrt(um), over sqrt(W)", "poly head", models.head_mismatch()? * 100.0);
    for device in [Device::Nfet, Device::Pfet] {
        let name = format!("{} vth", device.name());
        println!("{name:<40} {:>8.4}  mV um, over sqrt(W L)", models.vth_mismatch(device)? * 1e3);
    }
    println!();

    for level in [Level::Nominal, Level::High, Level::Low] {
        let cap = models.cap_per_um2(level)? * 1e15;
        println!("capacitance to substrate at cap {:<4} {cap:.5} fF/um2", level.parameter_suffix());
    }
    println!("\nLengths are as netlisted (drawn + 0.16 um). Sigma is that of the total resistance.");
    println!("res_xhigh_po is taken at zero bias, and ngspice applies no temperature coefficient to its body.");
    Ok(())
}

fn switch_grid(input: &sizing::Input, spec: &Spec) -> switches::Grid {
    switches::Grid {
        nfet_w_um: input.switch.nfet_w_um.clone(),
        pfet_w_um: input.switch.pfet_w_um.clone(),
        partner_w_um: input.switch.partner_w_um.clone(),
        l_um: input.switch.l_um.clone(),
        vrefh_floor_v: input.switch.vrefh_floor_v,
        cell: sizing::switch_cell(spec, &input.driver),
    }
}

fn characterise_switch(input_path: &Path, out: &Path, runs: &Path, threads: usize) -> Result<()> {
    let input = sizing::Input::load(input_path)?;
    let spec = Spec::load(&input.spec)?;
    let spec_path = &input.spec;
    let grid = switch_grid(&input, &spec);
    let start = std::time::Instant::now();
    let table = switches::characterise(&spec, &spec_path.display().to_string(), &grid, threads, runs)?;
    table.write(out)?;
    println!(
        "wrote {}: {} sizes at {} corners in {:.0} s on {threads} threads",
        out.display(),
        grid.sizes().len(),
        table.corners.len(),
        start.elapsed().as_secs_f64()
    );
    Ok(())
}

fn size(input_path: &Path, design_path: &Path, report_path: &Path, folder: &Path, table_path: Option<&Path>, threads: usize) -> Result<()> {
    let input = sizing::Input::load(input_path)?;
    let spec = Spec::load(&input.spec)?;
    let models = Models::load(spec.kit)?;
    let table = match table_path {
        Some(path) => switches::Table::read(path)?,
        None => {
            let grid = switch_grid(&input, &spec);
            let table = switches::characterise(&spec, &input.spec.display().to_string(), &grid, threads, &folder.join("switch"))?;
            table.write(&folder.join("switch_table.toml"))?;
            table
        }
    };
    let context = sizing::Sizer::new(&input, &spec, &models, &table, threads)?;
    let result = sizing::size(&context)?;
    let bias = delrung::bias::size(&models, &input.bias)?;
    let mut text = sizing::report::document(&result, &input, &context)?;
    text.push_str(&sizing::report::bias_section(&models, &bias, &input)?);
    write(report_path, &text)?;
    let Some(mut design) = sizing::report::design(&result, &input, spec.kit_name()) else {
        bail!("no candidate that the tiler can draw meets every row; {} lists the refusals", report_path.display());
    };
    design.bias = Some(bias);
    write(design_path, &sizing::report::design_text(&design))?;
    let pick = &result.outcomes[result.pick.unwrap()];
    println!("picked {}", pick.candidate.name());
    Ok(())
}

fn shortform_codes(design: &Path) -> Result<shortform::Codes> {
    let design = Design::load(design)?;
    shortform::Codes::new(design.split.msb, design.split.lsb)
}

/// The codes, and the shared wires of a wire report held to the design's legs.
fn shortform_setup(design: &Path, wires: Option<&Path>) -> Result<(shortform::Codes, Wires)> {
    let codes = shortform_codes(design)?;
    let wires = match wires {
        Some(path) => Wires::read(path, codes.msb, codes.lsb)?,
        None => Wires::NONE,
    };
    Ok((codes, wires))
}

fn shortform_step(step: &Shortform) -> Result<()> {
    match step {
        Shortform::Decks { design, out } => {
            let codes = shortform_codes(design)?;
            let source = design.display().to_string();
            write(&out.join("linearity.sp"), &shortform::linearity_deck(&codes, &source))?;
            write(&out.join("supply.sp"), &shortform::supply_deck(&codes, &source))
        }
        Shortform::Linearity { run, design, wires } => {
            let (codes, wires) = shortform_setup(design, wires.as_deref())?;
            let seed = std::env::var("SIGNOFF_SEED").ok();
            let report = shortform::linearity_run(run, &codes, shortform::expected_set(seed.as_deref()), &wires)?;
            let curve: String = report.curve.iter().enumerate().map(|(c, v)| format!("{c} {v:.16e}\n")).collect();
            write(&run.join(delrung::spice::CURVE_FILE), &curve)?;
            print!("{}", report.text());
            report.verdict()
        }
        Shortform::Window { file, design, out, wires } => {
            let (codes, wires) = shortform_setup(design, wires.as_deref())?;
            let first = shortform::window_start(file, &codes, &wires)?;
            if let Some(path) = out {
                write(path, &shortform::window_commands(first))?;
            }
            println!("{first}");
            Ok(())
        }
        Shortform::Against { rebuilt, full } => {
            let (ours, theirs) = (read_codes(rebuilt, 4096)?, read_codes(full, 4096)?);
            print_worst(&ours, &theirs)?;
            let result = shortform::against(&ours, &theirs);
            if let Ok(a) = &result {
                println!(
                    "largest difference {:+.2e} LSB at {:#05x}; worst |DNL| {:.2e} and |INL| {:.2e} LSB apart (tolerance {})",
                    a.worst.value,
                    a.worst.code,
                    a.dnl_gap(),
                    a.inl_gap(),
                    shortform::CHECK_LSB
                );
            }
            result.map(|_| ()).with_context(|| format!("{} against {}", rebuilt.display(), full.display()))
        }
        Shortform::Supply { run, design, wires } => {
            let (codes, wires) = shortform_setup(design, wires.as_deref())?;
            let report = shortform::supply_run(run, &codes, &wires)?;
            print!("{}", report.text());
            Ok(())
        }
    }
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        Action::Netlist { design, out } => netlist(&design, &out),
        Action::Tile { design, out, script_only } => tile(&design, &out, script_only),
        Action::Linearity { file, bits, limits, against } => linearity(&file, bits, limits.as_deref(), against.as_deref()),
        Action::Study { study: Study::Thesis { reference, batches, seed, threads, plots } } => {
            thesis_study(&reference, thesis::Options { batches, seed, threads }, plots.as_deref())
        }
        Action::Study { study: Study::Bias { design, spec, threads, runs, out, sizing } } => {
            bias_study(&design, &spec, &sizing, threads, &runs, out.as_deref())
        }
        Action::Bias { step: BiasStep::Decks { design, out } } => bias_decks(&design, &out),
        Action::Study { study: Study::Superposition } => superposition::cases().and_then(|cases| {
            print!("{}", superposition::report(&cases));
            superposition::check(&cases)
        }),
        Action::Predict { against: Some(against), .. } => compare_with_ngspice(&against),
        Action::Predict { against: None, sigma_pct, unit_ohm, switch_high_ohm, switch_low_ohm, draws, seed, threads } => {
            let options = Options {
                sigma: sigma_pct / 100.0,
                unit_ohm,
                switch: Switch { high: switch_high_ohm, low: switch_low_ohm },
                draws,
                seed,
                threads,
                vrefh: 1.8,
            };
            predict_all(&options)
        }
        Action::Kit { spec, width, length } => kit(&spec, width, length),
        Action::Characterise { cell: Characterise::Switch { input, out, runs, threads } } => {
            characterise_switch(&input, &out, &runs, threads)
        }
        Action::Shortform { step } => shortform_step(&step),
        Action::Size { input, design, report, folder, switch_table, threads } => {
            size(&input, &design, &report, &folder, switch_table.as_deref(), threads)
        }
    };
    if let Err(error) = result {
        eprintln!("delrung: {error:#}");
        std::process::exit(1);
    }
}
