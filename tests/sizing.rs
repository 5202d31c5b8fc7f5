use delrung::models::{Models, Poly};
use delrung::sizing::judge::Refusal;
use delrung::sizing::{self, Candidate, Choice, Input, Outcome, Sizer};
use delrung::spec::Spec;
use delrung::switches::{self, Entry, Figures, Grid, SwitchSize, Table};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

const SWITCH: SwitchSize = SwitchSize { nfet_w_um: 4.0, pfet_w_um: 17.5, partner_w_um: 0.42, l_um: 0.18 };

fn input() -> Input {
    Input::load(Path::new("tests/cases/sizing/one_switch.toml")).unwrap()
}

/// The one switch size at every corner, characterised once for these tests.
fn table() -> &'static Table {
    static TABLE: OnceLock<Table> = OnceLock::new();
    TABLE.get_or_init(|| {
        let input = input();
        let spec = Spec::load(&input.spec).unwrap();
        let grid = Grid {
            nfet_w_um: vec![4.0],
            pfet_w_um: vec![17.5],
            partner_w_um: vec![0.42],
            l_um: vec![0.18],
            vrefh_floor_v: input.switch.vrefh_floor_v,
            cell: sizing::switch_cell(&spec, &input.driver),
        };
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
    let choice = Choice { size: SWITCH, fits: true, floor: (0.0, 0.0), floor_fits: true };
    sizer.evaluate(&candidate, &choice).unwrap()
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
        ("missing_floor", "vrefh_floor_v"),
        ("bad_wire_bound", "budget.shared_wire_ohm"),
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

// the switch choice on made-up tables

/// A table of every corner of the specification for the grid of `input`,
/// each size's high, low and floor states from `states`.
fn made_up(input: &Input, corners: &[String], states: &dyn Fn(&SwitchSize) -> (f64, f64, f64)) -> Result<Table, anyhow::Error> {
    let spec = Spec::load(&input.spec).unwrap();
    let grid = &input.switch;
    let mut entries = Vec::new();
    for corner in corners {
        for size in switches::product(&grid.nfet_w_um, &grid.pfet_w_um, &grid.partner_w_um, &grid.l_um) {
            let (high, low, floor) = states(&size);
            entries.push(Entry {
                corner: corner.clone(),
                size,
                figures: Figures {
                    r_high_ohm: high,
                    r_low_ohm: low,
                    r_high_floor_ohm: floor,
                    leak_high_a: 1e-12,
                    leak_low_a: 1e-12,
                    dr_high_dvth_n: 0.0,
                    dr_high_dvth_p: 100.0,
                    dr_low_dvth_n: 100.0,
                    dr_low_dvth_p: 0.0,
                },
            });
        }
    }
    let axes = [grid.nfet_w_um.clone(), grid.pfet_w_um.clone(), grid.partner_w_um.clone(), grid.l_um.clone()];
    let _ = spec;
    Table::new(&input.spec.display().to_string(), corners.to_vec(), grid.vrefh_floor_v, axes, input.driver.clone(), entries)
}

fn two_sizes() -> Input {
    let mut input = input();
    input.switch.nfet_w_um = vec![4.0, 5.0];
    input.switch.partner_w_um = vec![0.42, 1.0];
    input
}

fn all_corners(input: &Input) -> Vec<String> {
    Spec::load(&input.spec).unwrap().corners.iter().map(|c| c.name.clone()).collect()
}

fn choose(input: &Input, table: &Table) -> anyhow::Result<Choice> {
    let spec = Spec::load(&input.spec).unwrap();
    let models = Models::load(spec.kit).unwrap();
    let sizer = Sizer::new(input, &spec, &models, table, 2)?;
    let candidate = Candidate { msb: 5, poly: Poly::High, width_um: 1.41, segments: 3, segment_length_um: 280.0, switch: SWITCH };
    sizer.choose_switch(&candidate)
}

#[test]
fn the_switch_with_less_bow_is_chosen_in_either_order() {
    let input = two_sizes();
    let corners = all_corners(&input);
    // 150/150 ohm has no bow, 150/250 ohm bows; swap which size holds which
    for (balanced, bowed) in [(4.0, 5.0), (5.0, 4.0)] {
        let table = made_up(&input, &corners, &|s| (150.0, if s.nfet_w_um == balanced { 150.0 } else { 250.0 }, 200.0)).unwrap();
        let choice = choose(&input, &table).unwrap();
        println!("balanced {balanced}, bowed {bowed}: {choice:?}");
        assert_eq!(choice.size.nfet_w_um, balanced);
        assert_eq!(choice.size.partner_w_um, 0.42);
        assert!(choice.fits && choice.floor_fits);
    }
}

#[test]
fn the_partner_is_the_narrowest_that_keeps_the_floor() {
    let input = two_sizes();
    let corners = all_corners(&input);
    // a 20 kohm high state at the floor is far out of the inl row, 200 ohm
    // is inside it
    for (weak, strong) in [(0.42, 1.0), (1.0, 0.42)] {
        let table = made_up(&input, &corners, &|s| (150.0, 150.0, if s.partner_w_um == weak { 20e3 } else { 200.0 })).unwrap();
        let choice = choose(&input, &table).unwrap();
        println!("weak {weak}: {choice:?}");
        assert_eq!(choice.size.partner_w_um, strong);
        assert!(choice.floor_fits && choice.floor.1 < 0.5, "{choice:?}");
    }
    // neither keeps it: the widest is kept and the choice says so
    let table = made_up(&input, &corners, &|_| (150.0, 150.0, 20e3)).unwrap();
    let choice = choose(&input, &table).unwrap();
    assert!(!choice.floor_fits && choice.floor.1 > 1.5, "{choice:?}");
    assert_eq!(choice.size.partner_w_um, 1.0);
}

#[test]
fn a_table_without_a_corner_or_with_a_garbled_entry_fails() {
    let input = two_sizes();
    let mut corners = all_corners(&input);
    corners.retain(|c| c != "ss_hot");
    let table = made_up(&input, &corners, &|_| (150.0, 150.0, 200.0)).unwrap();
    let message = format!("{:#}", choose(&input, &table).unwrap_err());
    assert!(message.contains("no corner ss_hot"), "{message}");

    let corners = all_corners(&input);
    let message = format!("{:#}", made_up(&input, &corners, &|_| (150.0, f64::NAN, 200.0)).unwrap_err());
    assert!(message.contains("r_low_ohm") && message.contains("not finite"), "{message}");
    let message = format!("{:#}", made_up(&input, &corners, &|_| (150.0, 150.0, -1.0)).unwrap_err());
    assert!(message.contains("r_high_floor_ohm") && message.contains("not positive"), "{message}");

    // a table taken at another floor than the sizing input's
    let mut other = input.clone();
    other.switch.vrefh_floor_v = 1.2;
    let table = made_up(&other, &corners, &|_| (150.0, 150.0, 200.0)).unwrap();
    let message = format!("{:#}", choose(&input, &table).unwrap_err());
    assert!(message.contains("floor"), "{message}");
}

#[test]
fn the_floor_holds_the_inl_row_from_both_sides() {
    let mut input = two_sizes();
    input.switch.nfet_w_um = vec![4.0];
    input.switch.partner_w_um = vec![0.42];
    let corners = all_corners(&input);
    let fits = |floor: f64| {
        let table = made_up(&input, &corners, &|_| (150.0, 150.0, floor)).unwrap();
        choose(&input, &table).unwrap()
    };
    // the high state at the floor where the INL reaches the row
    let (mut inside, mut past) = (200.0, 20e3);
    assert!(fits(inside).floor_fits && !fits(past).floor_fits);
    for _ in 0..40 {
        let middle = 0.5 * (inside + past);
        if fits(middle).floor_fits { inside = middle } else { past = middle }
    }
    let edge = fits(inside);
    println!("the floor's high state may reach {inside:.1} ohm: {edge:?}");
    assert!((edge.floor.1 - 1.5).abs() < 1e-3, "{edge:?}");
    assert!(fits(0.99 * inside).floor_fits);
    assert!(!fits(1.01 * inside).floor_fits);
}
