//! Leg switch figures over switch sizes and corners, from ngspice operating points.

use crate::design::{Design, Driver, Switch};
use crate::kit::{Corner, Kit};
use crate::layout::{self, extract::Extracted};
use crate::netlist::{self, SWITCH, SWITCH_PORTS};
use crate::spec::Spec;
use crate::spice;
use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;
use std::collections::{HashMap, HashSet};
use std::fmt::{self, Write};
use std::path::Path;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

pub const GENERATOR: &str = "delrung characterise switch";

/// Load currents of the resistance measurement, the same as the switch bench's.
pub const LOADS_A: [f64; 2] = [1e-6, 3e-6];

/// Step of the kit's threshold parameter in the sensitivity runs. The kit
/// scales it by a factor of the device size, which the runs read back.
pub const VTH_STEP_V: f64 = 0.005;

/// Current tolerance of the runs. The extracted cell holds via arrays of a
/// few milliohm, where the last bit of a node voltage is worth about 1e-13 A,
/// so a tighter tolerance never converges. A leakage below minus ten times
/// this is not rounding and fails.
pub const ABSTOL_A: f64 = 1e-12;

const PASS_LINE: &str = "switch characterisation: pass";

/// Device sizes of both transmission gates: the VREFL gate's nfet and the
/// VREFH gate's pfet, which conduct with the references at the rails, and
/// the width of their two partners.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SwitchSize {
    pub nfet_w_um: f64,
    pub pfet_w_um: f64,
    pub partner_w_um: f64,
    pub l_um: f64,
}

impl SwitchSize {
    pub fn new(nfet_w_um: f64, pfet_w_um: f64, partner_w_um: f64, l_um: f64) -> SwitchSize {
        SwitchSize { nfet_w_um, pfet_w_um, partner_w_um, l_um }
    }

    /// Sizes in nanometres, so that lookups need no float comparison.
    fn key(&self) -> [i64; 4] {
        [self.nfet_w_um, self.pfet_w_um, self.partner_w_um, self.l_um].map(|um| (um * 1000.0).round() as i64)
    }

    pub fn switch(&self) -> Switch {
        Switch {
            vrefh_pfet_w_um: self.pfet_w_um,
            vrefh_nfet_w_um: self.partner_w_um,
            vrefl_nfet_w_um: self.nfet_w_um,
            vrefl_pfet_w_um: self.partner_w_um,
            l_um: self.l_um,
        }
    }

    /// The size of a design's switch, whose two partners must be equal.
    pub fn of(switch: &Switch) -> Result<SwitchSize> {
        ensure!(
            (switch.vrefh_nfet_w_um - switch.vrefl_pfet_w_um).abs() < 1e-9,
            "the switch's partners differ ({} and {} um), and the table holds equal ones",
            switch.vrefh_nfet_w_um,
            switch.vrefl_pfet_w_um
        );
        Ok(SwitchSize::new(switch.vrefl_nfet_w_um, switch.vrefh_pfet_w_um, switch.vrefh_nfet_w_um, switch.l_um))
    }
}

impl fmt::Display for SwitchSize {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{}/{}/{}/{} um",
            netlist::number(self.nfet_w_um),
            netlist::number(self.pfet_w_um),
            netlist::number(self.partner_w_um),
            netlist::number(self.l_um)
        )
    }
}

/// ngspice figures of one size at one corner.
///
/// The leakages are the whole current drawn from VREFH with OUT unloaded. The
/// sensitivities are the change of a state's resistance per volt of threshold
/// shift of one of the two devices of the gate that is on, taken as the kit
/// takes mismatch (its delvto). A positive shift raises the magnitude of the
/// threshold and weakens the device. At a rail only one device of the gate
/// conducts (the pfet at VREFH, the nfet at VREFL), so the other one's
/// sensitivity is zero to within the runs' tolerance.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub r_high_ohm: f64,
    pub r_low_ohm: f64,
    /// The high state with VREFH at the table's floor instead of VDD.
    pub r_high_floor_ohm: f64,
    pub leak_high_a: f64,
    pub leak_low_a: f64,
    pub dr_high_dvth_n: f64,
    pub dr_high_dvth_p: f64,
    pub dr_low_dvth_n: f64,
    pub dr_low_dvth_p: f64,
}

impl Figures {
    fn named(&self) -> [(&'static str, f64); 9] {
        [
            ("r_high_ohm", self.r_high_ohm),
            ("r_low_ohm", self.r_low_ohm),
            ("r_high_floor_ohm", self.r_high_floor_ohm),
            ("leak_high_a", self.leak_high_a),
            ("leak_low_a", self.leak_low_a),
            ("dr_high_dvth_n", self.dr_high_dvth_n),
            ("dr_high_dvth_p", self.dr_high_dvth_p),
            ("dr_low_dvth_n", self.dr_low_dvth_n),
            ("dr_low_dvth_p", self.dr_low_dvth_p),
        ]
    }

    fn check(&self) -> Result<()> {
        for (name, value) in self.named() {
            ensure!(value.is_finite(), "{name} = {value} is not finite");
        }
        for (name, value) in [("r_high_ohm", self.r_high_ohm), ("r_low_ohm", self.r_low_ohm), ("r_high_floor_ohm", self.r_high_floor_ohm)] {
            ensure!(value > 0.0, "{name} = {value} is not positive");
        }
        for (name, value) in [("leak_high_a", self.leak_high_a), ("leak_low_a", self.leak_low_a)] {
            ensure!(value >= -10.0 * ABSTOL_A, "{name} = {value} flows into VREFH");
        }
        Ok(())
    }
}

/// Sizes to characterise. The cell's kit and driver are kept and its switch
/// size is replaced by every grid point.
#[derive(Clone, Debug)]
pub struct Grid {
    pub nfet_w_um: Vec<f64>,
    pub pfet_w_um: Vec<f64>,
    pub partner_w_um: Vec<f64>,
    pub l_um: Vec<f64>,
    pub vrefh_floor_v: f64,
    pub cell: Design,
}

impl Grid {
    pub fn sizes(&self) -> Vec<SwitchSize> {
        product(&self.nfet_w_um, &self.pfet_w_um, &self.partner_w_um, &self.l_um)
    }

    pub fn check(&self) -> Result<()> {
        for (name, axis) in [
            ("nfet_w_um", &self.nfet_w_um),
            ("pfet_w_um", &self.pfet_w_um),
            ("partner_w_um", &self.partner_w_um),
            ("l_um", &self.l_um),
        ] {
            ensure!(!axis.is_empty(), "the grid has no {name}");
            let mut seen = HashSet::new();
            for &value in axis.iter() {
                ensure!(seen.insert((value * 1000.0).round() as i64), "the grid repeats {name} = {value}");
            }
        }
        ensure!(
            self.vrefh_floor_v.is_finite() && self.vrefh_floor_v > 0.0,
            "vrefh_floor_v = {} is not a positive voltage",
            self.vrefh_floor_v
        );
        for size in self.sizes() {
            with_size(&self.cell, size).check().with_context(|| format!("grid point {size}"))?;
        }
        Ok(())
    }
}

/// Every size, by length, then partner width, then nfet width, then pfet width.
pub fn product(nfet_w_um: &[f64], pfet_w_um: &[f64], partner_w_um: &[f64], l_um: &[f64]) -> Vec<SwitchSize> {
    let mut sizes = Vec::new();
    for &l in l_um {
        for &partner in partner_w_um {
            for &n in nfet_w_um {
                for &p in pfet_w_um {
                    sizes.push(SwitchSize::new(n, p, partner, l));
                }
            }
        }
    }
    sizes
}

/// The cell with its switch at `size`.
fn with_size(cell: &Design, size: SwitchSize) -> Design {
    let mut design = cell.clone();
    design.switch = size.switch();
    design
}

#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub corner: String,
    pub size: SwitchSize,
    pub figures: Figures,
}

/// Figures of every size at every corner, as `delrung characterise switch` writes them.
#[derive(Clone, Debug)]
pub struct Table {
    /// Specification whose corners were run.
    pub spec: String,
    pub corners: Vec<String>,
    /// VREFH of the r_high_floor_ohm figures.
    pub vrefh_floor_v: f64,
    pub nfet_w_um: Vec<f64>,
    pub pfet_w_um: Vec<f64>,
    pub partner_w_um: Vec<f64>,
    pub l_um: Vec<f64>,
    pub driver: Driver,
    pub entries: Vec<Entry>,
    index: HashMap<(String, [i64; 4]), usize>,
}

// file layout
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    generator: String,
    spec: String,
    corners: Vec<String>,
    load_a: Vec<f64>,
    vth_step_v: f64,
    vrefh_floor_v: f64,
    grid: FileGrid,
    driver: Driver,
    #[serde(default)]
    entry: Vec<FileEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FileGrid {
    nfet_w_um: Vec<f64>,
    pfet_w_um: Vec<f64>,
    partner_w_um: Vec<f64>,
    l_um: Vec<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FileEntry {
    corner: String,
    nfet_w_um: f64,
    pfet_w_um: f64,
    partner_w_um: f64,
    l_um: f64,
    r_high_ohm: f64,
    r_low_ohm: f64,
    r_high_floor_ohm: f64,
    leak_high_a: f64,
    leak_low_a: f64,
    dr_high_dvth_n: f64,
    dr_high_dvth_p: f64,
    dr_low_dvth_n: f64,
    dr_low_dvth_p: f64,
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v:?}")).collect::<Vec<_>>().join(", ")
}

impl Table {
    /// A table that holds exactly one entry for every corner and size.
    pub fn new(
        spec: &str,
        corners: Vec<String>,
        vrefh_floor_v: f64,
        axes: [Vec<f64>; 4],
        driver: Driver,
        entries: Vec<Entry>,
    ) -> Result<Table> {
        let [nfet_w_um, pfet_w_um, partner_w_um, l_um] = axes;
        ensure!(!corners.is_empty(), "the table names no corner");
        ensure!(
            vrefh_floor_v.is_finite() && vrefh_floor_v > 0.0,
            "vrefh_floor_v = {vrefh_floor_v} is not a positive voltage"
        );
        ensure!(
            corners.iter().collect::<HashSet<_>>().len() == corners.len(),
            "the table names a corner twice"
        );
        let mut table = Table {
            spec: spec.to_string(),
            corners,
            vrefh_floor_v,
            nfet_w_um,
            pfet_w_um,
            partner_w_um,
            l_um,
            driver,
            entries,
            index: HashMap::new(),
        };
        let grid: HashSet<[i64; 4]> = table.sizes().iter().map(SwitchSize::key).collect();
        ensure!(!grid.is_empty(), "the table's grid is empty");

        for (number, entry) in table.entries.iter().enumerate() {
            let place = format!("entry {} ({} at {})", number + 1, entry.size, entry.corner);
            entry.figures.check().with_context(|| place.clone())?;
            ensure!(table.corners.contains(&entry.corner), "{place}: corner {} is not in the table's corners", entry.corner);
            ensure!(grid.contains(&entry.size.key()), "{place}: the size is not on the table's grid");
            let key = (entry.corner.clone(), entry.size.key());
            if table.index.insert(key, number).is_some() {
                bail!("{place}: the corner and size appear twice");
            }
        }
        for corner in &table.corners {
            for size in table.sizes() {
                ensure!(
                    table.index.contains_key(&(corner.clone(), size.key())),
                    "no entry for {size} at corner {corner}"
                );
            }
        }
        Ok(table)
    }

    pub fn sizes(&self) -> Vec<SwitchSize> {
        product(&self.nfet_w_um, &self.pfet_w_um, &self.partner_w_um, &self.l_um)
    }

    pub fn lookup(&self, corner: &str, size: SwitchSize) -> Result<&Figures> {
        match self.index.get(&(corner.to_string(), size.key())) {
            Some(&number) => Ok(&self.entries[number].figures),
            None if !self.corners.iter().any(|c| c == corner) => {
                bail!("the switch table has no corner {corner} (it holds {})", self.corners.join(", "))
            }
            None => bail!("the switch table has no entry for {size} at corner {corner}"),
        }
    }

    pub fn text(&self) -> String {
        let mut s = String::new();
        let quoted: Vec<String> = self.corners.iter().map(|c| format!("\"{c}\"")).collect();
        let _ = writeln!(s, "# Leg switch figures, written by {GENERATOR} from {}.", self.spec);
        let _ = writeln!(s, "# ngspice operating points of the leg_switch as tiled and extracted by Magic, at every corner and size.");
        let _ = writeln!(s, "generator = \"{GENERATOR}\"");
        let _ = writeln!(s, "spec = \"{}\"", self.spec);
        let _ = writeln!(s, "corners = [{}]", quoted.join(", "));
        let _ = writeln!(s, "load_a = [{}]", LOADS_A.map(|a| format!("{a:e}")).join(", "));
        let _ = writeln!(s, "vth_step_v = {VTH_STEP_V:?}");
        let _ = writeln!(s, "vrefh_floor_v = {:?}", self.vrefh_floor_v);
        // one entry a line
        let _ = writeln!(s, "\nentry = [");
        for entry in &self.entries {
            let size = entry.size;
            let mut fields = vec![
                format!("corner = \"{}\"", entry.corner),
                format!("nfet_w_um = {:?}", size.nfet_w_um),
                format!("pfet_w_um = {:?}", size.pfet_w_um),
                format!("partner_w_um = {:?}", size.partner_w_um),
                format!("l_um = {:?}", size.l_um),
            ];
            fields.extend(entry.figures.named().iter().map(|(name, value)| format!("{name} = {value:e}")));
            let _ = writeln!(s, "  {{ {} }},", fields.join(", "));
        }
        let _ = writeln!(s, "]");
        let _ = writeln!(s, "\n[grid]");
        let _ = writeln!(s, "nfet_w_um = [{}]", list(&self.nfet_w_um));
        let _ = writeln!(s, "pfet_w_um = [{}]", list(&self.pfet_w_um));
        let _ = writeln!(s, "partner_w_um = [{}]", list(&self.partner_w_um));
        let _ = writeln!(s, "l_um = [{}]", list(&self.l_um));
        let _ = writeln!(s, "\n[driver]");
        let _ = writeln!(s, "nfet_w_um = {:?}", self.driver.nfet_w_um);
        let _ = writeln!(s, "pfet_w_um = {:?}", self.driver.pfet_w_um);
        let _ = writeln!(s, "l_um = {:?}", self.driver.l_um);
        s
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
            std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
        }
        std::fs::write(path, self.text()).with_context(|| format!("cannot write {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Table> {
        let file: File = toml::from_str(text)?;
        ensure!(file.generator == GENERATOR, "generator = \"{}\", not \"{GENERATOR}\"", file.generator);
        ensure!(
            file.load_a.len() == LOADS_A.len() && file.load_a.iter().zip(LOADS_A).all(|(a, b)| (a - b).abs() <= 1e-9 * b),
            "load_a = {:?}, not the {:?} this version measures with",
            file.load_a,
            LOADS_A
        );
        ensure!(
            (file.vth_step_v - VTH_STEP_V).abs() < 1e-12,
            "vth_step_v = {}, not the {VTH_STEP_V} this version measures with",
            file.vth_step_v
        );
        let entries = file
            .entry
            .into_iter()
            .map(|e| Entry {
                corner: e.corner,
                size: SwitchSize::new(e.nfet_w_um, e.pfet_w_um, e.partner_w_um, e.l_um),
                figures: Figures {
                    r_high_ohm: e.r_high_ohm,
                    r_low_ohm: e.r_low_ohm,
                    r_high_floor_ohm: e.r_high_floor_ohm,
                    leak_high_a: e.leak_high_a,
                    leak_low_a: e.leak_low_a,
                    dr_high_dvth_n: e.dr_high_dvth_n,
                    dr_high_dvth_p: e.dr_high_dvth_p,
                    dr_low_dvth_n: e.dr_low_dvth_n,
                    dr_low_dvth_p: e.dr_low_dvth_p,
                },
            })
            .collect();
        let grid = file.grid;
        Table::new(
            &file.spec,
            file.corners,
            file.vrefh_floor_v,
            [grid.nfet_w_um, grid.pfet_w_um, grid.partner_w_um, grid.l_um],
            file.driver,
            entries,
        )
    }

    pub fn read(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read switch table {}", path.display()))?;
        Table::parse(&text).with_context(|| format!("bad switch table {}", path.display()))
    }
}

/// Characterise every grid size at every corner of `spec`. Each size is
/// tiled and extracted by Magic in its own folder under `folder`/cells, and
/// each ngspice run has its own folder. `source` names the specification in
/// the table.
pub fn characterise(spec: &Spec, source: &str, grid: &Grid, threads: usize, folder: &Path) -> Result<Table> {
    ensure!(threads >= 1, "at least one thread is needed");
    grid.check()?;
    ensure!(
        grid.cell.kit()? == spec.kit,
        "the cell is drawn for kit {} but the specification is for {:?}",
        grid.cell.kit,
        spec.kit
    );

    let sizes = grid.sizes();
    let cells = spread(&sizes.iter().enumerate().collect::<Vec<_>>(), threads, |&(index, size)| {
        extract(&grid.cell, *size, &folder.join("cells").join(format!("{index:03}")))
    })?;
    let sized: Vec<(SwitchSize, Extracted)> = sizes.iter().copied().zip(cells).collect();

    let mut jobs = Vec::new();
    for corner in &spec.corners {
        for (index, chunk) in sized.chunks(SIZES_PER_RUN).enumerate() {
            jobs.push((corner, index, chunk));
        }
    }
    let results = spread(&jobs, threads, |&(corner, index, chunk)| {
        let run = folder.join(format!("{}_{index:03}", corner.name));
        run_sizes(spec, corner, grid.vrefh_floor_v, chunk, &run)
    })?;

    let mut entries = Vec::new();
    for ((corner, _, chunk), figures) in jobs.iter().zip(results) {
        for ((size, _), figures) in chunk.iter().zip(figures) {
            entries.push(Entry { corner: corner.name.clone(), size: *size, figures });
        }
    }
    let corners = spec.corners.iter().map(|c| c.name.clone()).collect();
    let axes = [grid.nfet_w_um.clone(), grid.pfet_w_um.clone(), grid.partner_w_um.clone(), grid.l_um.clone()];
    Table::new(source, corners, grid.vrefh_floor_v, axes, grid.cell.driver.clone(), entries)
}

/// The leg switch of `cell` at `size`, tiled and extracted in `folder`.
pub fn extract(cell: &Design, size: SwitchSize, folder: &Path) -> Result<Extracted> {
    let design = with_size(cell, size);
    design.check().with_context(|| format!("switch size {size}"))?;
    let kit = design.kit()?;
    let drawn = layout::switch::build(SWITCH, &design);
    let text = layout::extract::rc(&kit, &drawn, folder).with_context(|| format!("extracting {size}"))?;
    let extracted = Extracted::parse(&text, &[kit.nfet(), kit.pfet()]).with_context(|| format!("extracted {size} in {}", folder.display()))?;
    ensure!(
        extracted.name == SWITCH,
        "the extracted cell in {} is {}, not {SWITCH}",
        folder.display(),
        extracted.name
    );
    Ok(extracted)
}

/// Sizes in one ngspice run. Every kit MOS costs ngspice about 1 MB and the
/// set-up time grows faster than the device count, so a run of extracted
/// cells, each finger its own device, holds two sizes.
pub const SIZES_PER_RUN: usize = 2;

/// Run `work` on every job over `threads` threads, results in job order.
/// No new job starts after one has failed, and the first failure is returned.
pub(crate) fn spread<J: Sync, T: Send>(jobs: &[J], threads: usize, work: impl Fn(&J) -> Result<T> + Sync) -> Result<Vec<T>> {
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..threads.min(jobs.len()) {
            scope.spawn(|| {
                loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    if index >= jobs.len() || failed.load(Ordering::SeqCst) {
                        break;
                    }
                    let result = work(&jobs[index]);
                    if result.is_err() {
                        failed.store(true, Ordering::SeqCst);
                    }
                    results.lock().unwrap_or_else(|e| e.into_inner())[index] = Some(result);
                }
            });
        }
    });
    let results = results.into_inner().unwrap_or_else(|e| e.into_inner());
    let mut done = Vec::new();
    let mut skipped = false;
    for result in results {
        match result {
            Some(Ok(value)) => done.push(value),
            Some(Err(error)) => return Err(error),
            None => skipped = true,
        }
    }
    ensure!(!skipped, "a characterisation run was skipped with no failure to show for it");
    Ok(done)
}

/// Operating points of one run: the nominal one, then the nfets and then the
/// pfets weaker (w) and stronger (s). Each moves the kit's process-variation
/// threshold parameter of one device type, which is zero at every corner.
const POINTS: [(&str, &str, f64); 5] =
    [("o", "n", 0.0), ("nw", "n", VTH_STEP_V), ("ns", "n", -VTH_STEP_V), ("pw", "p", -VTH_STEP_V), ("ps", "p", VTH_STEP_V)];

/// Figures printed after each operating point.
fn printed(point: &str) -> Vec<String> {
    match point {
        "o" => ["rh", "rl", "lh", "ll", "rhf"].map(String::from).to_vec(),
        _ => ["rh", "rl", "vhn", "vhp", "vln", "vlp"].iter().map(|f| format!("{f}{point}")).collect(),
    }
}

/// Deck of several extracted sizes at one corner. Each size has the switch
/// bench's four loaded legs and two unloaded legs for the VREFH leakage.
pub fn deck(header: &str, corner: &Corner, sizes: &[(SwitchSize, Extracted)], vrefh_floor_v: f64, kit: Kit) -> Result<String> {
    let [low_load, high_load] = LOADS_A.map(|a| format!("{a:e}"));
    let span = format!("({high_load} - {low_load})");

    let mut s = String::new();
    let names: Vec<String> = sizes.iter().map(|(size, _)| size.to_string()).collect();
    writeln!(s, "delrung leg switch at {}: {}", corner.name, names.join(", "))?;
    writeln!(s, "* written by {GENERATOR}, on the cells as extracted by Magic")?;
    s.push_str(header);
    // The default gmin across every junction would swamp the leakage at cold
    // corners, and the default tolerances leave resistances 0.03 % off, which
    // is as large as the smallest threshold steps.
    writeln!(s, ".option gmin=1e-15 reltol=1e-7 vntol=1e-10 abstol={ABSTOL_A:e}")?;
    writeln!(s)?;
    writeln!(s, "VDD vdd 0 {{vdd}}")?;
    writeln!(s, "VREFH vrefh 0 {{vdd}}")?;
    writeln!(s, "VREFL vrefl 0 0")?;
    writeln!(s, "VHIGH dhigh 0 {{vdd}}")?;
    writeln!(s, "VLOW dlow 0 0")?;

    let mut nominal = String::new();
    let mut floor = String::new();
    let mut moved = String::new();
    for (k, (size, cell)) in sizes.iter().enumerate() {
        let name = format!("{SWITCH}_{k}");
        writeln!(s, "\n* size {k}: {size}, {} resistors", cell.resistors)?;
        s.push_str(&cell.subckt(&name, &SWITCH_PORTS)?);
        let pins = |d: &str, vrefh: &str, out: &str| -> Result<String> {
            cell.pins(&[("D", d), ("VREFH", vrefh), ("VREFL", "vrefl"), ("OUT", out), ("VDD", "vdd"), ("VSS", "0")])
        };
        writeln!(s, "XH1_{k} {} {name}", pins("dhigh", "vrefh", &format!("h1_{k}"))?)?;
        writeln!(s, "XH3_{k} {} {name}", pins("dhigh", "vrefh", &format!("h3_{k}"))?)?;
        writeln!(s, "IH1_{k} h1_{k} 0 {low_load}")?;
        writeln!(s, "IH3_{k} h3_{k} 0 {high_load}")?;
        writeln!(s, "XL1_{k} {} {name}", pins("dlow", "vrefh", &format!("l1_{k}"))?)?;
        writeln!(s, "XL3_{k} {} {name}", pins("dlow", "vrefh", &format!("l3_{k}"))?)?;
        writeln!(s, "IL1_{k} 0 l1_{k} {low_load}")?;
        writeln!(s, "IL3_{k} 0 l3_{k} {high_load}")?;
        writeln!(s, "VSH_{k} vrefh sh_{k} 0")?;
        writeln!(s, "XSH_{k} {} {name}", pins("dhigh", &format!("sh_{k}"), &format!("oh_{k}"))?)?;
        writeln!(s, "VSL_{k} vrefh sl_{k} 0")?;
        writeln!(s, "XSL_{k} {} {name}", pins("dlow", &format!("sl_{k}"), &format!("ol_{k}"))?)?;

        writeln!(nominal, "let k{k}_rh = (v(h1_{k}) - v(h3_{k})) / {span}")?;
        writeln!(nominal, "let k{k}_rl = (v(l3_{k}) - v(l1_{k})) / {span}")?;
        writeln!(nominal, "let k{k}_lh = i(VSH_{k})")?;
        writeln!(nominal, "let k{k}_ll = i(VSL_{k})")?;
        writeln!(nominal, "print k{k}_rh k{k}_rl k{k}_lh k{k}_ll")?;
        writeln!(floor, "let k{k}_rhf = (v(h1_{k}) - v(h3_{k})) / {span}")?;
        writeln!(floor, "print k{k}_rhf")?;

        // one finger of each gate's devices stands for the device, every finger
        // being within 5 nm of the others
        writeln!(moved, "let k{k}_rh%P = (v(h1_{k}) - v(h3_{k})) / {span}")?;
        writeln!(moved, "let k{k}_rl%P = (v(l3_{k}) - v(l1_{k})) / {span}")?;
        for (figure, instance, model, net) in [
            ("vhn", "xh1", kit.nfet(), "VREFH"),
            ("vhp", "xh1", kit.pfet(), "VREFH"),
            ("vln", "xl1", kit.nfet(), "VREFL"),
            ("vlp", "xl1", kit.pfet(), "VREFL"),
        ] {
            let device = cell.device_on(model, net)?.name.to_lowercase();
            writeln!(moved, "let k{k}_{figure}%P = @m.{instance}_{k}.{device}.m{model}[delvto]")?;
        }
        writeln!(moved, "print k{k}_rh%P k{k}_rl%P k{k}_vhn%P k{k}_vhp%P k{k}_vln%P k{k}_vlp%P")?;
    }

    writeln!(s, "\n.control")?;
    writeln!(s, "set numdgt = 12")?;
    for (point, device, step) in POINTS {
        if point != "o" {
            for (other, model) in [("n", kit.nfet()), ("p", kit.pfet())] {
                let value = if other == device { step } else { 0.0 };
                writeln!(s, "alterparam sw_vth0_{model}_mc = {value}")?;
            }
            writeln!(s, "reset")?;
        }
        writeln!(s, "op")?;
        match point {
            "o" => {
                s.push_str(&nominal);
                writeln!(s, "alter VREFH dc = {vrefh_floor_v:?}")?;
                writeln!(s, "op")?;
                s.push_str(&floor);
                writeln!(s, "alter VREFH dc = {:?}", corner.vdd)?;
            }
            _ => s.push_str(&moved.replace("%P", point)),
        }
    }
    writeln!(s, "echo \"{PASS_LINE}, {} sizes\"", sizes.len())?;
    writeln!(s, ".endc")?;
    writeln!(s, ".end")?;
    Ok(s)
}

/// ngspice's start-up file for the runs. signoff runs its benches in ngspice's
/// HSPICE mode, which gives the extracted cell's low state 8 ohm less at ss_hot
/// than the default mode (257.6 against 266.0 ohm for the design point), so
/// the table is taken in the same mode.
pub const SPICEINIT: &str = "set ngbehavior=hsa\n";

/// `spice::run` with SPICEINIT as the folder's .spiceinit, which ngspice reads
/// from its working folder.
pub fn run_as_signoff(deck: &str, folder: &Path, pass_line: &str) -> Result<String> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let init = folder.join(".spiceinit");
    std::fs::write(&init, SPICEINIT).with_context(|| format!("cannot write {}", init.display()))?;
    let output = spice::run(deck, folder, pass_line)?;
    ensure!(
        output.lines().any(|l| l.contains("Compatibility modes selected: hs a")),
        "ngspice in {} did not take the HSPICE mode of {}",
        folder.display(),
        init.display()
    );
    Ok(output)
}

/// The printed figures of every size, each exactly once.
pub fn parse_output(text: &str, count: usize) -> Result<Vec<HashMap<String, f64>>> {
    let expected: HashSet<String> = POINTS.iter().flat_map(|(point, _, _)| printed(point)).collect();
    let mut values: Vec<HashMap<String, f64>> = vec![HashMap::new(); count];
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let Some((k, figure)) = name.trim().strip_prefix('k').and_then(|rest| rest.split_once('_')) else { continue };
        let Ok(k) = k.parse::<usize>() else { continue };
        ensure!(expected.contains(figure), "ngspice printed an unknown figure: {}", line.trim());
        ensure!(k < count, "ngspice printed a figure for size {k} of {count}: {}", line.trim());
        let value: f64 = value.trim().parse().with_context(|| format!("unreadable figure: {}", line.trim()))?;
        ensure!(value.is_finite(), "figure is not finite: {}", line.trim());
        ensure!(values[k].insert(figure.to_string(), value).is_none(), "figure printed twice: {}", line.trim());
    }
    for (k, found) in values.iter().enumerate() {
        let mut missing: Vec<&String> = expected.iter().filter(|name| !found.contains_key(*name)).collect();
        missing.sort();
        if let Some(name) = missing.first() {
            bail!("ngspice printed no {name} for size {k}");
        }
    }
    Ok(values)
}

/// Resistance change per volt of threshold magnitude, from the weaker and
/// stronger runs and the threshold shift each gave the device. A pfet's
/// threshold is negative, so its magnitude moves against the kit's value.
pub fn slope(r_weak: f64, r_strong: f64, vth_weak: f64, vth_strong: f64, pfet: bool) -> Result<f64> {
    let shift = if pfet { vth_strong - vth_weak } else { vth_weak - vth_strong };
    ensure!(
        shift > 0.2 * VTH_STEP_V && shift < 5.0 * 2.0 * VTH_STEP_V,
        "the threshold moved by {shift:.4e} V for a step of twice {VTH_STEP_V} V"
    );
    Ok((r_weak - r_strong) / shift)
}

/// Figures of one size from its printed values.
pub fn figures(values: &HashMap<String, f64>) -> Result<Figures> {
    let get = |name: &str| values.get(name).copied().with_context(|| format!("no {name} among the printed figures"));
    let sensitivity = |state: &str, device: &str| -> Result<f64> {
        let (weak, strong) = (format!("{device}w"), format!("{device}s"));
        let vth = format!("v{state}{device}");
        slope(
            get(&format!("r{state}{weak}"))?,
            get(&format!("r{state}{strong}"))?,
            get(&format!("{vth}{weak}"))?,
            get(&format!("{vth}{strong}"))?,
            device == "p",
        )
        .with_context(|| format!("{} state, {device}fet", if state == "h" { "high" } else { "low" }))
    };
    let figures = Figures {
        r_high_ohm: get("rh")?,
        r_low_ohm: get("rl")?,
        r_high_floor_ohm: get("rhf")?,
        leak_high_a: get("lh")?,
        leak_low_a: get("ll")?,
        dr_high_dvth_n: sensitivity("h", "n")?,
        dr_high_dvth_p: sensitivity("h", "p")?,
        dr_low_dvth_n: sensitivity("l", "n")?,
        dr_low_dvth_p: sensitivity("l", "p")?,
    };
    figures.check()?;
    Ok(figures)
}

fn run_sizes(spec: &Spec, corner: &Corner, vrefh_floor_v: f64, sizes: &[(SwitchSize, Extracted)], folder: &Path) -> Result<Vec<Figures>> {
    let header = spec.kit.spice_header(corner)?;
    let text = deck(&header, corner, sizes, vrefh_floor_v, spec.kit)?;
    let place = || format!("leg switch at {} in {}", corner.name, folder.display());
    let output = run_as_signoff(&text, folder, PASS_LINE).with_context(place)?;
    let values = parse_output(&output, sizes.len()).with_context(place)?;
    let mut rows = Vec::new();
    for ((size, _), values) in sizes.iter().zip(values) {
        rows.push(figures(&values).with_context(|| format!("{size} at {} in {}", corner.name, folder.display()))?);
    }
    Ok(rows)
}
