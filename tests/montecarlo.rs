use delrung::ladder::{Ladder, Mode, Switch};
use delrung::linearity::Line;
use delrung::montecarlo::{draw, run, Distribution, Mismatch, Stream};

fn ladder() -> Ladder {
    Ladder::nominal(3, 5, 10e3, Switch { high: 200.0, low: 100.0 }, Mode::Voltage).unwrap()
}

#[test]
fn thread_count_does_not_change_results() {
    let mismatch = Mismatch { unit: 1e-3, switch: 0.05 };
    let one = run(&ladder(), &mismatch, Line::Endpoint, 7, 0, 37, 1).unwrap();
    let three = run(&ladder(), &mismatch, Line::Endpoint, 7, 0, 37, 3).unwrap();
    let many = run(&ladder(), &mismatch, Line::Endpoint, 7, 0, 37, 64).unwrap();
    assert_eq!(one, three);
    assert_eq!(one, many);
    let tail = run(&ladder(), &mismatch, Line::Endpoint, 7, 30, 7, 2).unwrap();
    assert_eq!(&one[30..], &tail[..]);
    assert_ne!(one, run(&ladder(), &mismatch, Line::Endpoint, 8, 0, 37, 1).unwrap());
}

#[test]
fn normal_numbers_have_unit_spread() {
    let mut stream = Stream::new(1, 0);
    let values: Vec<f64> = (0..200_000).map(|_| stream.normal()).collect();
    let d = Distribution::of(&values).unwrap();
    assert!(d.mean().abs() < 0.01, "{}", d.mean());
    assert!((d.sigma() - 1.0).abs() < 0.01, "{}", d.sigma());
    // about 15.87 % below -1
    assert!((d.rank(-1.0) - 15.87).abs() < 0.4, "{}", d.rank(-1.0));
}

#[test]
fn draws_scale_units_and_switches() {
    let nominal = ladder();
    let mismatch = Mismatch { unit: 2e-3, switch: 0.1 };
    let mut units = Vec::new();
    let mut highs = Vec::new();
    for index in 0..2000 {
        let mut drawn = draw(&nominal, &mismatch, 3, index);
        units.extend(drawn.units().iter().map(|r| r / 10e3 - 1.0));
        highs.extend(drawn.legs_mut().map(|leg| leg.switch.high / 200.0 - 1.0));
    }
    let u = Distribution::of(&units).unwrap();
    assert!((u.sigma() / 2e-3 - 1.0).abs() < 0.02, "{}", u.sigma());
    let h = Distribution::of(&highs).unwrap();
    assert!((h.sigma() / 0.1 - 1.0).abs() < 0.03, "{}", h.sigma());

    let still = draw(&nominal, &Mismatch { unit: 2e-3, switch: 0.0 }, 3, 0);
    assert_eq!(still.bits[0].switch, nominal.bits[0].switch);
}

#[test]
fn negative_sigma_or_no_thread_fails() {
    let bad = Mismatch { unit: -1e-3, switch: 0.0 };
    assert!(run(&ladder(), &bad, Line::Endpoint, 1, 0, 2, 1).is_err());
    let good = Mismatch { unit: 1e-3, switch: 0.0 };
    assert!(run(&ladder(), &good, Line::Endpoint, 1, 0, 2, 0).is_err());
    assert!(run(&ladder(), &good, Line::Endpoint, 1, 0, 0, 1).unwrap().is_empty());
}

#[test]
fn percentiles_and_ranks() {
    let d = Distribution::of(&[4.0, 1.0, 3.0, 2.0, 5.0]).unwrap();
    assert_eq!(d.min(), 1.0);
    assert_eq!(d.max(), 5.0);
    assert_eq!(d.median(), 3.0);
    assert_eq!(d.percentile(25.0), 2.0);
    assert!((d.percentile(90.0) - 4.6).abs() < 1e-12);
    assert_eq!(d.rank(0.5), 0.0);
    assert_eq!(d.rank(5.5), 100.0);
    assert_eq!(d.rank(3.0), 50.0);
    assert_eq!(d.rank(2.999), 40.0);
    assert!((d.sigma() - 2.5f64.sqrt()).abs() < 1e-12);
    let reversed = Distribution::of(&[5.0, 4.0, 3.0, 2.0, 1.0]).unwrap();
    assert_eq!(reversed, d);
    assert!(Distribution::of(&[]).is_err());
    assert!(Distribution::of(&[1.0, f64::NAN]).is_err());
}
