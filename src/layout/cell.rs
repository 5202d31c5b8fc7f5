//! A flat cell of painted rectangles and labelled ports, and its Magic script.

use super::geom::Rect;
use std::fmt::Write;

#[derive(Clone, Debug)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Port {
    pub name: String,
    pub layer: &'static str,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub ports: Vec<Port>,
}

/// Magic type names the tiler paints. Magic skips a paint command with an unknown
/// name without an error, and the cell then fails LVS with an open, so paint refuses one.
pub const LAYERS: [&str; 22] = [
    "ndiff", "pdiff", "nfet", "pfet", "poly", "polycont", "ndiffc", "pdiffc", "psubdiff", "psubdiffcont",
    "nsubdiff", "nsubdiffcont", "nwell", "locali", "viali", "metal1", "via1", "metal2", "via2", "metal3",
    "ppolyres", "xpolycontact",
];

/// Metal layers a port label may sit on.
pub const METALS: [&str; 5] = ["locali", "metal1", "metal2", "metal3", "metal4"];

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn paint(&mut self, layer: &'static str, rect: Rect) {
        assert!(LAYERS.contains(&layer), "{layer} is not a Magic type the tiler knows");
        assert!(rect.width() > 0 && rect.height() > 0, "empty {layer} rectangle {rect}");
        self.shapes.push(Shape { layer, rect });
    }

    pub fn port(&mut self, name: &str, layer: &'static str, rect: Rect) {
        self.ports.push(Port { name: name.to_string(), layer, rect });
    }

    pub fn on(&self, layer: &str) -> impl Iterator<Item = &Rect> + '_ {
        let layer = layer.to_string();
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// Paints another cell's shapes here, mirrored about the x axis first when
    /// `mirror` is set, then moved by (dx, dy). Its port labels are left out.
    pub fn absorb(&mut self, other: &Cell, mirror: bool, dx: i64, dy: i64) {
        for shape in &other.shapes {
            let rect = if mirror { shape.rect.mirror_y() } else { shape.rect };
            self.shapes.push(Shape { layer: shape.layer, rect: rect.shift(dx, dy) });
        }
    }

    /// Poly resistors drawn: pieces of ppolyres, rectangles that touch counted as one.
    pub fn resistors(&self) -> usize {
        let bodies: Vec<&Rect> = self.on("ppolyres").collect();
        let mut group: Vec<usize> = (0..bodies.len()).collect();
        fn root(group: &mut [usize], mut i: usize) -> usize {
            while group[i] != i {
                group[i] = group[group[i]];
                i = group[i];
            }
            i
        }
        for i in 0..bodies.len() {
            for j in i + 1..bodies.len() {
                if bodies[i].touches(bodies[j]) {
                    let (a, b) = (root(&mut group, i), root(&mut group, j));
                    group[a] = b;
                }
            }
        }
        (0..bodies.len()).filter(|&i| root(&mut group, i) == i).count()
    }

    /// The resistor count as a small text view beside the layout, which the
    /// guard-ring check holds the drawn cell to.
    pub fn resistor_view(&self) -> String {
        format!("# poly resistors as the tiler drew them, written by delrung tile\ncell {}\nresistors {}\n", self.name, self.resistors())
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    /// Magic Tcl that paints the cell in order, labels its ports and writes .mag and GDS.
    pub fn magic_script(&self, dir: &str, gds: bool) -> String {
        let mut s = String::new();
        writeln!(s, "# Written by delrung tile; do not edit.").unwrap();
        writeln!(s, "drc off").unwrap();
        writeln!(s, "cd {dir}").unwrap();
        writeln!(s, "load {} -silent", self.name).unwrap();
        for shape in &self.shapes {
            writeln!(s, "box {}; paint {}", shape.rect, shape.layer).unwrap();
        }
        for (index, port) in self.ports.iter().enumerate() {
            writeln!(s, "box {}", port.rect).unwrap();
            writeln!(s, "label {} FreeSans 0.2um 0 0 0 c {}", port.name, port.layer).unwrap();
            writeln!(s, "port {} make {}", port.name, index + 1).unwrap();
        }
        writeln!(s, "select top cell").unwrap();
        writeln!(s, "save {}", self.name).unwrap();
        if gds {
            writeln!(s, "gds write {}", self.name).unwrap();
        }
        writeln!(s, "quit -noprompt").unwrap();
        s
    }
}
