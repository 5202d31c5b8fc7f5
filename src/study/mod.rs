//! Comparisons of the ladder model with published figures.

pub mod thesis;
