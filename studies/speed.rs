//! Time of the thesis's 10,200-draw Monte Carlo against one ngspice sweep.

use delrung::ladder::{Drive, Ladder, Mode, Switch};
use delrung::linearity::Line;
use delrung::montecarlo::{draw, run, Mismatch};
use delrung::spice;
use std::path::PathBuf;
use std::time::Instant;

const DRAWS: usize = 10_200;
const SEED: u64 = 1;

fn main() {
    if let Err(error) = speed() {
        eprintln!("speed: {error:#}");
        std::process::exit(1);
    }
}

fn speed() -> anyhow::Result<()> {
    let nominal = Ladder::nominal(4, 8, 35e3, Switch::IDEAL, Mode::Voltage)?;
    let mismatch = Mismatch { unit: 0.001, switch: 0.0 };

    // Monte Carlo on this thread only
    let start = Instant::now();
    let samples = run(&nominal, &mismatch, Line::BestFit, SEED, 0, DRAWS, 1)?;
    let monte_carlo = start.elapsed().as_secs_f64();
    let worst = samples.iter().map(|s| s.worst_inl()).fold(0.0, f64::max);

    // one sweep of the study's first draw, deck writing and curve reading included
    let ladder = draw(&nominal, &mismatch, SEED, 0);
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("speed");
    let start = Instant::now();
    let curve = spice::ladder_curve(&ladder, Drive::UNIT, &folder)?;
    let sweep = start.elapsed().as_secs_f64();

    println!("4+8 ladder, unit 35 kOhm, sigma 0.1 %, ideal switches, best-fit line");
    println!("{:<40} {:>10.3} s", format!("Monte Carlo, {DRAWS} draws, one thread"), monte_carlo);
    println!("{:<40} {:>10.3} ms", "  per draw", 1e3 * monte_carlo / DRAWS as f64);
    println!("{:<40} {:>10.3} s", format!("ngspice sweep, {} codes", curve.len()), sweep);
    println!("{:<40} {:>10.3}", "sweep / Monte Carlo", sweep / monte_carlo);
    println!("{:<40} {:>10.1}", "draws in the time of one sweep", sweep / monte_carlo * DRAWS as f64);
    println!("largest |INL| of the {DRAWS} draws: {worst:.4} LSB");
    Ok(())
}
