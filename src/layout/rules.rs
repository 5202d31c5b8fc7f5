//! sky130 layout rules the tiler draws to, in nanometres.

// p+ poly resistor, as the kit's Magic generator draws it
pub const RES_HEAD: i64 = 2160;
pub const RES_SPACING: i64 = 480;
pub const RES_MCON_INSET_X: i64 = 80;
pub const RES_MCON_Y0: i64 = 85;
pub const RES_MCON_Y1: i64 = 2070;
pub const RES_M1_INSET_X: i64 = 50;
pub const RES_M1_Y0: i64 = 25;
pub const RES_M1_Y1: i64 = 2130;

// resistor to tap diffusion (poly.9 is 480)
pub const RES_TO_TAP: i64 = 1000;

// contacts and local interconnect
pub const CONTACT: i64 = 170;
pub const LI_WIDTH: i64 = 170;
pub const LI_SPACING: i64 = 170;
pub const LI_ENCLOSE: i64 = 80;
pub const M1_WIDTH: i64 = 140;
pub const M1_SPACING: i64 = 140;
pub const M1_ENCLOSE: i64 = 60;
pub const M2_WIDTH: i64 = 140;
pub const M2_SPACING: i64 = 140;

// tap ring band
pub const RING_DIFF: i64 = 500;
pub const RING_LI: i64 = 330;
pub const RING_M1: i64 = 290;
// ring contacts start this far from the inner corner
pub const RING_CORNER: i64 = 300;
pub const RING_CONTACT_PITCH: i64 = 10_000;

// vias, as Magic draws a single cut
pub const VIA: i64 = 260;
pub const VIA_ENCLOSE: i64 = 30;
pub const VIA2: i64 = 280;
