//! The direct check of each flavour's derate: the arc and table point that set it, run in ngspice on the fresh and
//! the reference netlist, must give the unrounded derate within BOUND_PCT (third review, T3).

use std::path::PathBuf;

use crate::{fail, Result};

/// Largest difference between the direct ratio and the unrounded derate, in percent of the derate.
pub const BOUND_PCT: f64 = 0.5;

pub struct Inputs {
    /// `build/derate/derate.json`
    pub derates: PathBuf,
    /// the build folder, with `netlists/VIEW/CELL.sp`, the ngspice cache and run folders
    pub out: PathBuf,
    pub jobs: usize,
    /// JSON written with each flavour's figures
    pub summary: PathBuf,
    pub quiet: bool,
}

pub fn run(_inputs: &Inputs) -> Result<()> {
    fail!("ubage derate-direct is not built yet")
}
