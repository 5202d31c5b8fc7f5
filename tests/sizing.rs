use delrung::models::{Models, Poly};
use delrung::sizing::judge::Refusal;
use delrung::sizing::{self, Candidate, Input, Outcome, Sizer};
use delrung::spec::Spec;
use delrung::switches::{self, Grid, SwitchSize, Table};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

const SWITCH: SwitchSize = SwitchSize { nfet_w_um: 4.0, pfet_w_um: 17.5, l_um: 0.18 };

fn input() -> Input {
    Input::load(Path::new("tests/cases/sizing/one_switch.toml")).unwrap()
}

/// The one switch size at every corner, characterised once for these tests.
fn table() -> &'static Table {
    static TABLE: OnceLock<Table> = OnceLock::new();
    TABLE.get_or_init(|| {
        let input = input();
        let spec = Spec::load(&input.spec).unwrap();
        let grid = Grid { nfet_w_um: vec![4.0], pfet_w_um: vec![17.5], l_um: vec![0.18], cell: sizing::switch_cell(&spec, &input.driver) };
        let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("sizing_switch");
        switches::characterise(&spec, "signoff/dac12.limits.toml", &grid, 4, &folder).unwrap()
    })
}

fn judged(msb: u32, width_um: f64, segments: u32, segment_length_um: f64) -> Outcome {
    let input = input();
    let spec = Spec::load(&input.spec).unwrap();
    let models = Models::load(spec.kit).unwrap();
    let sizer = Sizer::new(&input, &spec, &models, table(), 4).unwrap();
    let candidate = Candidate { msb, poly: Poly::High, width_um, segments, segment_length_um, switch: SWITCH };
    sizer.evaluate(&candidate, true).unwrap()
}

#[test]
fn a_1400_um_unit_is_refused_for_settling() {
    // review R4: 4+8, 1.41 by 1400 um settles in over 2 us at ss_hot; ff_hot
    // is slower still, because the ff poly is drawn narrower
    let outcome = judged(4, 1.41, 4, 350.0);
    println!("1.41 x 1400 um: settle {:.3} us at {}", outcome.figures.settle_us, outcome.settle_at);
    assert!(outcome.refusals.contains(&Refusal::Settle), "{:?}", outcome.refusals);
    assert!(outcome.figures.settle_us > 2.0);
    assert!(["ss_hot", "ff_hot"].contains(&outcome.settle_at.as_str()), "{}", outcome.settle_at);
}

#[test]
fn a_1200_um_unit_settles() {
    let outcome = judged(4, 1.41, 4, 300.0);
    println!("1.41 x 1200 um: settle {:.3} us at {}, refusals {:?}", outcome.figures.settle_us, outcome.settle_at, outcome.refusals);
    assert!(!outcome.refusals.contains(&Refusal::Settle));
    assert!(outcome.figures.settle_us > 1.0 && outcome.figures.settle_us < 1.8);
}

#[test]
fn a_2p85_by_600_um_unit_is_refused_for_current() {
    // review R5: 68 kohm units draw about 100 uA from VREFH at ff_cold
    let outcome = judged(4, 2.85, 2, 300.0);
    let ff_cold = outcome.networks.iter().find(|n| n.corner.name == "ff_cold").unwrap();
    println!(
        "2.85 x 600 um: {:.2} uA at 0x{:03X} at {}, unit {:.0} ohm there, supply {:.1} uA",
        outcome.figures.current_ua, outcome.current_at.1, outcome.current_at.0, ff_cold.unit_ohm, outcome.figures.supply_ua
    );
    assert!(outcome.refusals.contains(&Refusal::Supply), "{:?}", outcome.refusals);
    assert_eq!(outcome.current_at.0, "ff_cold");

    // near 2.885 VREFH/R with the switches in series, at 0x7AB or its mirror
    // code 0x854, which the switches' unequal states can tip either way
    let hand = 2.885 * 1.98 / ff_cold.unit_ohm * 1e6;
    assert!((outcome.figures.current_ua - hand).abs() < 0.02 * hand, "{} {hand}", outcome.figures.current_ua);
    let code = outcome.current_at.1;
    assert!(code.abs_diff(0x7AB) <= 2 || code.abs_diff(0xFFF - 0x7AB) <= 2, "0x{code:03X}");

    // review R6: every switch's larger off-state leakage at ff_hot, the worst
    // corner for it, is added with the bias budget
    let figures = table().lookup("ff_hot", SWITCH).unwrap();
    let switches = 15.0 + 8.0 + 1.0;
    let leakage = switches * figures.leak_high_a.max(figures.leak_low_a) * 1e6;
    println!("leakage {:.3} uA, by hand {leakage:.3} uA", outcome.figures.leakage_ua);
    assert!((outcome.figures.leakage_ua - leakage).abs() < 1e-9);
    assert!(leakage > 0.1, "{leakage}");
    let supply = outcome.figures.current_ua + leakage + input().budget.bias_ua;
    assert!((outcome.figures.supply_ua - supply).abs() < 1e-9);
}

#[test]
fn bad_inputs_fail_with_their_file() {
    for (case, words) in [
        ("missing_key", "margin"),
        ("garbled", "garbled.toml"),
        ("bad_split", "6+6"),
        ("bad_margin", "margin.supply"),
        ("unknown_resistor", "res_nopoly"),
        ("absent", "absent.toml"),
    ] {
        let path = format!("tests/cases/sizing/{case}.toml");
        let message = format!("{:#}", Input::load(Path::new(&path)).unwrap_err());
        assert!(message.contains(words), "{case}: {message}");
    }
}

#[test]
fn an_unknown_kit_fails() {
    let input = Input::load(Path::new("tests/cases/sizing/nokit.toml")).unwrap();
    let message = format!("{:#}", Spec::load(&input.spec).unwrap_err());
    assert!(message.contains("nokit"), "{message}");
}
