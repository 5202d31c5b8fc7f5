//! Studies that recompute the reference documents' cases, and the bias study.

pub mod bias;
pub mod superposition;
pub mod thesis;
