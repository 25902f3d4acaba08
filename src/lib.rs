pub mod characterise;
pub mod deck;
pub mod error;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod pool;
pub mod proof;
pub mod report;
pub mod tables;

pub use error::{Error, Result};
