//! Each method's distance from the reference and each flavour's drift against R, from the candidate libraries.

use std::path::PathBuf;

use crate::{fail, Result};

pub struct Inputs {
    /// the derate's slew range and views, `aging/derate.toml`
    pub range: PathBuf,
    pub project: PathBuf,
    pub pending: PathBuf,
    pub build: PathBuf,
    /// only the views of each flavour that [ci] views lists must be there
    pub ci: bool,
    /// every figure of the comparison, which `ubage report methods` renders
    pub summary: PathBuf,
    /// the entries that `ubage methods-direct` runs
    pub check_points: PathBuf,
    /// folder of the SVG plots, one per method and arc class
    pub plots: PathBuf,
}

pub fn run(_inputs: &Inputs) -> Result<()> {
    fail!("ubage methods is not built yet")
}
