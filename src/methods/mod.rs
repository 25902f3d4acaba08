//! How far each aging method sits from the stepped reference, and how far SL and L drift from R, with one
//! point of each figure recomputed from direct ngspice runs.

pub mod compute;
pub mod direct;

use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::Result;

/// Largest difference between a check point's direct figure and its table figure, in percentage points.
pub const BOUND_PP: f64 = 0.5;

/// One table entry's place: cell, timing group, table and index values.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Place {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    /// `cell_rise`, `cell_fall`, `rise_transition` or `fall_transition`
    pub table: String,
    pub slew_ps: f64,
    pub load_ff: f64,
}

/// A method's distance from the reference at one delay entry: (method - fresh) - (reference - fresh), in percent of
/// the fresh delay.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DistancePoint {
    pub flavour: String,
    /// the method's view, such as `tt_eol_vth`
    pub method: String,
    pub place: Place,
    pub fresh_ps: f64,
    pub method_ps: f64,
    pub reference_ps: f64,
    /// the libraries the three figures were read from
    pub fresh_library: PathBuf,
    pub method_library: PathBuf,
    pub reference_library: PathBuf,
}

impl DistancePoint {
    pub fn distance_ps(&self) -> f64 {
        (self.method_ps - self.fresh_ps) - (self.reference_ps - self.fresh_ps)
    }

    /// in percentage points of the fresh delay
    pub fn distance_pp(&self) -> f64 {
        self.distance_ps() / self.fresh_ps * 100.0
    }
}

/// A flavour's drift against R at one delay entry of the same base cell: aged/fresh of the flavour less aged/fresh
/// of R, in the reference view.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DriftPoint {
    pub flavour: String,
    /// the flavour it is compared with, `R`
    pub against: String,
    /// the place in the flavour's cell; the other flavour's cell has the same base name and timing group
    pub place: Place,
    pub against_cell: String,
    pub fresh_ps: f64,
    pub aged_ps: f64,
    pub against_fresh_ps: f64,
    pub against_aged_ps: f64,
    pub fresh_library: PathBuf,
    pub aged_library: PathBuf,
    pub against_fresh_library: PathBuf,
    pub against_aged_library: PathBuf,
}

impl DriftPoint {
    /// in percentage points
    pub fn drift_pp(&self) -> f64 {
        (self.aged_ps / self.fresh_ps - self.against_aged_ps / self.against_fresh_ps) * 100.0
    }
}

/// The check points that `ubage methods` chose, which `ubage methods-direct` runs: one delay entry of each method's
/// distance for each flavour whose methods were built, and one of each drift.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CheckPoints {
    pub commit: String,
    /// the fresh and reference views
    pub fresh: String,
    pub reference: String,
    pub distances: Vec<DistancePoint>,
    pub drifts: Vec<DriftPoint>,
}

impl CheckPoints {
    pub fn load(path: &Path) -> Result<CheckPoints> {
        crate::error::read_json(path)
    }
}

/// One netlist's run at a check point: the slowest side state's delay.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NetlistRun {
    /// what the netlist stands for in the figure: `fresh`, `method`, `reference`, `against fresh` or `against aged`
    pub role: String,
    pub netlist: PathBuf,
    pub state: String,
    pub delay_ps: f64,
    /// the library entry the figure used
    pub table_ps: f64,
}

/// A check point's figure from the tables and from the direct runs.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CheckResult {
    /// `distance` or `drift`
    pub kind: String,
    pub flavour: String,
    /// the method's view for a distance, the flavour compared with for a drift
    pub other: String,
    pub place: Place,
    pub table_pp: f64,
    pub direct_pp: f64,
    /// direct_pp - table_pp
    pub difference_pp: f64,
    pub pass: bool,
    pub runs: Vec<NetlistRun>,
    /// why it failed, if it did
    pub reasons: Vec<String>,
}

/// What `ubage methods-direct` writes to `build/methods/direct.json`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DirectSummary {
    pub check_points: PathBuf,
    /// the commit that check_points.json names
    pub commit: String,
    pub bound_pp: f64,
    pub results: Vec<CheckResult>,
    pub ngspice_runs: usize,
    pub cached_runs: usize,
    pub cpu_seconds: f64,
}

impl DirectSummary {
    pub fn load(path: &Path) -> Result<DirectSummary> {
        crate::error::read_json(path)
    }
}
