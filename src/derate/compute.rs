//! Each flavour's derate from its fresh and reference libraries, and the SDC that carries it.

use std::path::PathBuf;

use crate::{fail, Result};

pub struct Inputs {
    pub range: PathBuf,
    pub project: PathBuf,
    pub pending: PathBuf,
    pub build: PathBuf,
    pub summary: PathBuf,
    pub sdc: PathBuf,
}

pub fn run(_inputs: &Inputs) -> Result<()> {
    fail!("ubage derate is not built yet")
}
