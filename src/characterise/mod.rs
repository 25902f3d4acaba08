pub mod arcs;
pub mod capacitance;
pub mod delay;
pub mod logic;
pub mod setup;
pub mod tables;
pub mod truth;
pub mod view;
