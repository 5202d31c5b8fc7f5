pub mod design;
pub mod kit;
pub mod ladder;
pub mod layout;
pub mod linearity;
pub mod montecarlo;
pub mod netlist;
pub mod spice;
