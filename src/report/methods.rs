use std::path::PathBuf;

use crate::{fail, Result};

pub struct Inputs {
    /// `build/methods/methods.json` of `ubage methods`
    pub summary: PathBuf,
    /// `build/methods/direct.json` of `ubage methods-direct`
    pub direct: PathBuf,
    pub out: PathBuf,
}

pub fn report(_inputs: &Inputs) -> Result<String> {
    fail!("ubage report methods is not built yet")
}
