pub mod design;
pub mod kit;
pub mod layout;
pub mod netlist;
