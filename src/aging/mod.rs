pub mod coefficients;
pub mod waveform;
pub mod bti;
pub mod hci;
pub mod stress;
pub mod extrapolate;
pub mod idsat;
pub mod calibrate;
