pub mod cell;
pub mod check;
pub mod extract;
pub mod geom;
pub mod leg;
pub mod rules;
pub mod switch;
pub mod unit;
pub mod wires;

pub use cell::{Cell, Port, Shape};
pub use geom::Rect;

use crate::design::Design;
use anyhow::Result;

/// Every cell the tiler draws for a design.
pub fn all(design: &Design) -> Result<Vec<Cell>> {
    design.check()?;
    Ok(vec![
        unit::build(crate::netlist::UNIT, &design.unit),
        switch::build(crate::netlist::SWITCH, design),
        leg::build(crate::netlist::LEG, design),
    ])
}
