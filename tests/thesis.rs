use delrung::ladder::Drive;
use delrung::linearity::{Extreme, Line, Linearity};
use delrung::montecarlo::{self, Sample};
use delrung::study::thesis::{self, batch_extremes, place, Figure, Options, Reference};
use std::path::Path;

const FIXTURE: &str = "tests/fixtures/thesis_tables.toml";

fn reference() -> Reference {
    Reference::load(Path::new(FIXTURE)).unwrap()
}

fn error(path: &str) -> String {
    format!("{:#}", Reference::load(Path::new(path)).unwrap_err())
}

fn sample(dnl_min: f64, dnl_max: f64, inl_min: f64, inl_max: f64) -> Sample {
    let at = |value| Extreme { code: 7, value };
    Sample { dnl_min: at(dnl_min), dnl_max: at(dnl_max), inl_min: at(inl_min), inl_max: at(inl_max) }
}

// fixture

#[test]
fn fixture_holds_both_tables() {
    let text = std::fs::read_to_string(FIXTURE).unwrap();
    let first = text.lines().next().unwrap();
    assert!(first.contains("Design of a 12-bit digital-to-analog converter") && first.contains("section 2.2"), "{first}");

    let reference = reference();
    assert_eq!(reference.mismatch.unit_ohm, 35000.0);
    assert_eq!(reference.mismatch.sigma_ohm, 35.0);
    assert_eq!(reference.mismatch.draws, 100);
    let splits: Vec<String> = reference.split.iter().map(|s| s.name()).collect();
    assert_eq!(splits, ["2+10", "3+9", "4+8", "5+7"]);
    assert_eq!(reference.split[0].dnl_max, 2.32);
    assert_eq!(reference.split[0].dnl_min, -2.39);
    assert_eq!(reference.split[2].inl_min, -0.88);
    assert_eq!(reference.split[3].inl_max, 0.57);

    let runs = &reference.monte_carlo;
    assert_eq!((runs.msb, runs.lsb, runs.draws), (4, 8, 10200));
    assert_eq!(runs.interval.len(), 8);
    let counts: Vec<u64> = runs.interval.iter().map(|i| i.count).collect();
    assert_eq!(counts, [84, 10, 7, 57, 22, 7, 4, 38]);
}

#[test]
fn missing_fixture_fails() {
    let message = error("tests/cases/thesis/none.toml");
    assert!(message.contains("cannot read") && message.contains("none.toml"), "{message}");
}

#[test]
fn garbled_fixture_fails() {
    let message = error("tests/cases/thesis/garbled.toml");
    assert!(message.contains("garbled.toml") && message.contains("parse"), "{message}");
}

#[test]
fn missing_figure_is_named() {
    let message = error("tests/cases/thesis/missing_figure.toml");
    assert!(message.contains("inl_min"), "{message}");
}

#[test]
fn swapped_figures_fail() {
    let message = error("tests/cases/thesis/swapped.toml");
    assert!(message.contains("3+9") && message.contains("DNL min is above DNL max"), "{message}");
}

#[test]
fn split_must_be_twelve_bits() {
    let message = error("tests/cases/thesis/wrong_split.toml");
    assert!(message.contains("3+8"), "{message}");
}

#[test]
fn empty_interval_fails() {
    let message = error("tests/cases/thesis/empty_interval.toml");
    assert!(message.contains("DNL max interval"), "{message}");
}

#[test]
fn unknown_figure_fails() {
    let message = error("tests/cases/thesis/unknown_figure.toml");
    assert!(message.contains("inl_median"), "{message}");
}

// percentile band

#[test]
fn just_past_the_band_is_a_miss() {
    // percentile p of 1..=1000 is 1 + 9.99 p
    let ascending: Vec<f64> = (1..=1000).map(f64::from).collect();
    let descending: Vec<f64> = ascending.iter().rev().copied().collect();
    for values in [&ascending, &descending] {
        let inside_low = place(values, 10.99).unwrap();
        assert!(!inside_low.miss, "{inside_low:?}");
        assert!((inside_low.low - 10.99).abs() < 1e-9 && (inside_low.high - 990.01).abs() < 1e-9);
        assert!(place(values, 10.98).unwrap().miss);
        assert!(!place(values, 990.01).unwrap().miss);
        assert!(place(values, 990.02).unwrap().miss);

        let middle = place(values, 500.5).unwrap();
        assert!(!middle.miss);
        assert_eq!(middle.rank, 50.0);
        assert_eq!(middle.median, 500.5);
        assert_eq!(place(values, 0.5).unwrap().rank, 0.0);
        assert_eq!(place(values, 2000.0).unwrap().rank, 100.0);
    }
}

#[test]
fn place_refuses_empty_or_bad_input() {
    assert!(place(&[], 1.0).is_err());
    assert!(place(&[1.0, f64::NAN], 1.0).is_err());
    assert!(place(&[1.0, 2.0], f64::INFINITY).is_err());
}

#[test]
fn batch_keeps_the_outer_value_in_either_order() {
    let wide = sample(-0.9, 0.8, -0.7, 0.6);
    let narrow = sample(-0.1, 0.2, -0.3, 0.4);
    for batch in [[wide, narrow], [narrow, wide]] {
        let extremes = batch_extremes(&batch, 2).unwrap();
        assert_eq!(extremes[Figure::DnlMax.index()], [0.8]);
        assert_eq!(extremes[Figure::DnlMin.index()], [-0.9]);
        assert_eq!(extremes[Figure::InlMax.index()], [0.6]);
        assert_eq!(extremes[Figure::InlMin.index()], [-0.7]);
    }

    // mixed: each figure's extreme from a different draw
    let mixed = [sample(-0.9, 0.2, -0.3, 0.6), sample(-0.1, 0.8, -0.7, 0.4)];
    for batch in [mixed, [mixed[1], mixed[0]]] {
        let extremes = batch_extremes(&batch, 2).unwrap();
        assert_eq!(extremes.map(|e| e[0]), [0.8, -0.9, 0.6, -0.7]);
    }

    // two batches stay apart
    let extremes = batch_extremes(&[wide, narrow, narrow, narrow], 2).unwrap();
    assert_eq!(extremes[Figure::DnlMax.index()], [0.8, 0.2]);

    assert!(batch_extremes(&[wide, narrow, narrow], 2).is_err());
    assert!(batch_extremes(&[], 2).is_err());
    assert!(batch_extremes(&[wide], 0).is_err());
}

// study

#[test]
fn batches_take_their_own_draws() {
    let reference = reference();
    let split = &reference.split[3];
    // 52 batches span two runner chunks
    let options = Options { batches: 52, seed: 9, threads: 2 };
    let study = thesis::run_split(&reference.mismatch, split, &options).unwrap();
    assert!(study.extremes.iter().all(|e| e.len() == 52));

    let ladder = thesis::nominal(split.msb, split.lsb, 35000.0).unwrap();
    let mismatch = reference.mismatch.mismatch();
    for batch in [0usize, 51] {
        let samples =
            montecarlo::run(&ladder, &mismatch, Line::BestFit, 9, (batch * 100) as u64, 100, 1).unwrap();
        let direct = batch_extremes(&samples, 100).unwrap();
        for figure in Figure::ALL {
            assert_eq!(study.extremes[figure.index()][batch], direct[figure.index()][0], "batch {batch}");
        }
    }
}

#[test]
fn threads_do_not_change_the_study() {
    let reference = reference();
    let one = thesis::run(&reference, &Options { batches: 3, seed: 4, threads: 1 }).unwrap();
    let three = thesis::run(&reference, &Options { batches: 3, seed: 4, threads: 3 }).unwrap();
    assert_eq!(one.splits, three.splits);
    assert_eq!(one.circuit, three.circuit);
    assert_eq!(thesis::report(&reference, &one).unwrap(), thesis::report(&reference, &three).unwrap());
}

#[test]
fn short_study_reports_every_figure() {
    let reference = reference();
    let study = thesis::run(&reference, &Options { batches: 4, seed: 1, threads: 2 }).unwrap();
    let text = thesis::report(&reference, &study).unwrap();
    for split in ["2+10", "3+9", "4+8", "5+7"] {
        let rows = text.lines().filter(|l| l.starts_with(&format!("{split} "))).count();
        assert_eq!(rows, 4, "{split}\n{text}");
    }
    assert!(text.contains("Table 12"), "{text}");
    assert_eq!(study.circuit.counts.len(), 8);
    let misses = study.misses().unwrap().len();
    assert!(text.contains(&format!("{misses} of 16 figures outside")), "{text}");

    // an empty study is refused rather than reported
    assert!(thesis::run(&reference, &Options { batches: 0, seed: 1, threads: 1 }).is_err());
    assert!(thesis::run(&reference, &Options { batches: 1, seed: 1, threads: 0 }).is_err());
}

/// DNL of the first thermometer step under the section 2.2 set-up, as a
/// spread over draws and as the first-order spread from each unit's
/// sensitivity. A mismatch applied to the wrong resistance, or to 2R as
/// one resistor, moves the two apart by a factor of sqrt 2 or more.
#[test]
fn dnl_spread_matches_the_unit_sensitivities() {
    let reference = reference();
    let (msb, lsb) = (4, 8);
    let code = 1usize << lsb;
    let ladder = thesis::nominal(msb, lsb, 35000.0).unwrap();
    let sigma = 35.0 / 35000.0;
    let dnl = |curve: &[f64]| Linearity::of(curve, Line::BestFit).unwrap().dnl[code - 1];

    let units = ladder.units();
    let base = dnl(&ladder.transfer(Drive::UNIT));
    let step = 1e-6;
    let mut variance = 0.0;
    for index in 0..units.len() {
        let mut shifted = units.clone();
        shifted[index] *= 1.0 + step;
        let mut perturbed = ladder.clone();
        perturbed.set_units(&shifted).unwrap();
        let slope = (dnl(&perturbed.transfer(Drive::UNIT)) - base) / step;
        variance += (slope * sigma).powi(2);
    }
    let predicted = variance.sqrt();

    let mismatch = reference.mismatch.mismatch();
    let draws = 4000;
    let values: Vec<f64> = (0..draws)
        .map(|i| dnl(&montecarlo::draw(&ladder, &mismatch, 3, i).transfer(Drive::UNIT)))
        .collect();
    let mean = values.iter().sum::<f64>() / draws as f64;
    let spread = (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (draws - 1) as f64).sqrt();

    eprintln!("DNL at code {code}: spread {spread:.4} LSB over {draws} draws, first-order {predicted:.4} LSB");
    // the estimate of a sigma from 4000 draws is good to about 1.1 %
    assert!((spread / predicted - 1.0).abs() < 0.05, "spread {spread}, predicted {predicted}");
    assert!(predicted > 0.05 && predicted < 0.5, "predicted {predicted}");
}
