pub mod characterise;
pub mod deck;
pub mod error;
pub mod kit;
pub mod knob;
pub mod liberty;
pub mod pool;
pub mod report;
pub mod threshold;

pub use error::{Error, Result};
