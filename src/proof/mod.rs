pub mod bench;
pub mod iii;
pub mod knob;
pub mod shift;
pub mod threshold;
