//! The path check of each flavour's derate: the test design, mapped with only the cells delivered in both views,
//! timed in OpenSTA with the fresh library and the SDC and with the reference library and no derate; every path's
//! derated fresh arrival must be at least its aged arrival.

use std::path::PathBuf;

use crate::{fail, Result};

pub struct Inputs {
    /// `build/derate/derate.json`
    pub derates: PathBuf,
    /// the SDC that `ubage derate` wrote
    pub sdc: PathBuf,
    /// the test design, `tests/cases/mapping.v`
    pub design: PathBuf,
    /// work folder, one subfolder per flavour
    pub work: PathBuf,
    /// JSON written with each flavour's figures
    pub summary: PathBuf,
}

pub fn run(_inputs: &Inputs) -> Result<()> {
    fail!("ubage derate-paths is not built yet")
}
