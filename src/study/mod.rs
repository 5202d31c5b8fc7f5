//! Studies that recompute the reference documents' cases.

pub mod superposition;
pub mod thesis;
