use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::Result;

/// One ngspice run: a filled deck, the files it includes, and what it must give back.
#[derive(Debug, Clone)]
pub struct Job {
    /// names the cell and the deck in messages, such as `NAND3xp33_ASAP7_75t_R delay A state 0 slew 20`
    pub label: String,
    pub deck: String,
    /// every file the deck includes (model file, OSDI library, netlist), hashed into the cache key
    pub includes: Vec<PathBuf>,
    /// every measurement the deck prints as a line `ubage NAME VALUE`
    pub measures: Vec<String>,
    /// files the deck writes in its run folder, kept in the cache entry
    pub outputs: Vec<String>,
}

#[derive(Debug, Clone, Default)]
pub struct Outcome {
    pub measures: BTreeMap<String, f64>,
    pub log: String,
    pub files: BTreeMap<String, Vec<u8>>,
    pub cached: bool,
}

#[derive(Debug, Clone)]
pub struct Pool {
    pub jobs: usize,
    pub cache: PathBuf,
    pub runs: PathBuf,
    pub osdi: PathBuf,
    pub progress: bool,
}

#[derive(Debug, Clone, Default)]
pub struct Counts {
    pub started: usize,
    pub cached: usize,
}

impl Pool {
    /// Runs every job, `jobs` at a time, and returns outcomes in the order given.
    pub fn run(&self, jobs: &[Job]) -> Result<(Vec<Outcome>, Counts)> {
        todo!()
    }
}
