pub mod aging;
pub mod characterise;
pub mod deck;
pub mod derate;
pub mod error;
pub mod interrupt;
pub mod kit;
pub mod liberty;
pub mod methods;
pub mod pool;
pub mod proof;
pub mod report;

pub use error::{Error, Result};
