//! The check points of the method comparison, run directly in ngspice on every netlist that each figure uses.

use std::path::PathBuf;

use crate::{fail, Result};

pub struct Inputs {
    /// `build/methods/check_points.json`
    pub check_points: PathBuf,
    /// the build folder, with `netlists/VIEW/CELL.sp`, the ngspice cache and run folders
    pub out: PathBuf,
    pub jobs: usize,
    pub summary: PathBuf,
    pub quiet: bool,
}

pub fn run(_inputs: &Inputs) -> Result<()> {
    fail!("ubage methods-direct is not built yet")
}
