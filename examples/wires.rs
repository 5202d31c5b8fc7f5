use delrung::design::Design;
use delrung::kit::Kit;
use delrung::layout::{leg, wires::Tech};
fn main() {
    let d = Design::load(std::path::Path::new("design/dac12.toml")).unwrap();
    let tech = Tech::load(&Kit::named("sky130").unwrap()).unwrap();
    println!("{:?}", tech);
    let drawn = leg::draw("leg", &d);
    for w in &drawn.wires {
        let parts: Vec<String> = w.pieces.iter().map(|p| format!("{:.3}", tech.ohm(p).unwrap())).collect();
        println!("{:<10} {:>8.3}  {}", w.name, tech.wire_ohm(w).unwrap(), parts.join(" + "));
    }
}
