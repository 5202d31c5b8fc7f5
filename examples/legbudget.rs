use delrung::ladder::{Drive, Ladder, Mode, Switch};
use delrung::linearity::{Line, Linearity};
fn worst(m: u32, n: u32, h: f64, l: f64) -> (f64, f64) {
    let r = 197_900.0;
    let sw = Switch { high: h * 2.0 * r * 1e-6, low: l * 2.0 * r * 1e-6 };
    let ladder = Ladder::nominal(m, n, r, sw, Mode::Voltage).unwrap();
    let lin = Linearity::of(&ladder.transfer(Drive { high: 1.8, low: 0.0 }), Line::Endpoint).unwrap();
    (lin.worst_dnl().value.abs(), lin.worst_inl().value.abs())
}
fn main() {
    for (h, l) in [(679.6, 754.7), (637.5, 790.1), (734.4, 767.3), (928.2, 900.1), (577.1, 724.2), (705.8, 742.4), (658.2, 768.1)] {
        let (d, i) = worst(5, 7, h, l);
        println!("measured {h} {l}: dnl {d:.4} inl {i:.4}");
    }
    for e in [800.0, 1000.0, 1200.0, 1500.0] {
        let mut best = 0.0;
        for step in 0..400 {
            let dd = step as f64;
            let mut ok = true;
            for (h, l) in [(e, e - dd), (e - dd, e), (e, e)] {
                let (d, i) = worst(5, 7, h, l);
                if d > 0.1 || i > 0.2 { ok = false; }
            }
            if ok { best = dd; } else { break; }
        }
        println!("E {e}: D max {best}");
    }
}
