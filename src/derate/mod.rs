//! The timing derate of each flavour for the integrator's SDC, and the two checks of it: every timed path of
//! the mapped test design (`paths`) and the setting arc run directly in ngspice (`direct`).

pub mod compute;
pub mod direct;
pub mod paths;

use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::error::io_error;
use crate::{fail, Error, Result};

/// Fresh delays below this are not divided; their increase must stay within (D - 1) times it (fourth review, U1).
pub const FLOOR_PS: f64 = 5.0;

/// `aging/derate.toml`
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Range {
    /// the largest input slew over which the derate holds, in ps; every load of the grid counts, because an SDC
    /// can cap the slew but cannot set a least load
    pub max_slew_ps: f64,
    /// the fresh view
    pub fresh: String,
    /// the end-of-life view that the derate bounds
    pub reference: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RangeFile {
    derate: Range,
}

impl Range {
    pub fn load(path: &Path) -> Result<Range> {
        let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
        let file: RangeFile = toml::from_str(&text).map_err(|e| Error(format!("{}: {e}", path.display())))?;
        let range = file.derate;
        if !(range.max_slew_ps.is_finite() && range.max_slew_ps > 0.0) {
            fail!("{}: max_slew_ps must be a positive number of ps, not {}", path.display(), range.max_slew_ps);
        }
        if range.fresh == range.reference {
            fail!("{}: the fresh and the reference view are both {}", path.display(), range.fresh);
        }
        Ok(range)
    }
}

/// One `cell_rise` or `cell_fall` entry of a timing group, on both sides.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub cell: String,
    /// the timing group's `related_pin`
    pub related_pin: String,
    /// the output pin
    pub pin: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    /// `cell_rise` or `cell_fall`, the output's edge
    pub table: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub fresh_ps: f64,
    pub aged_ps: f64,
}

impl Point {
    pub fn ratio(&self) -> f64 {
        self.aged_ps / self.fresh_ps
    }

    /// `NAND3xp33_ASAP7_75t_R A-Y cell_fall (160 ps, 23.04 fF)`
    pub fn text(&self) -> String {
        let mut arc = format!("{} {}-{}", self.cell, self.related_pin, self.pin);
        if let Some(when) = &self.when {
            arc.push_str(&format!(" when {when}"));
        }
        format!("{arc} {} ({} ps, {} fF)", self.table, self.slew_ps, self.load_ff)
    }
}

/// An entry inside the slew range whose fresh delay is below FLOOR_PS.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Floor {
    pub point: Point,
    /// aged - fresh
    pub increase_ps: f64,
    /// (D - 1) x FLOOR_PS
    pub allowed_ps: f64,
}

impl Floor {
    pub fn margin_ps(&self) -> f64 {
        self.allowed_ps - self.increase_ps
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeftOut {
    pub cell: String,
    pub view: String,
    pub reason: String,
}

/// The derate of one flavour.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Derate {
    /// the largest ratio rounded up to the next 0.1 %
    pub value: f64,
    pub unrounded: f64,
    /// the entry whose ratio is the largest
    pub setting: Point,
    pub median: f64,
    pub p95: f64,
    /// ratios taken (entries inside the range with a fresh delay of at least FLOOR_PS)
    pub ratios: usize,
    /// grid slews counted, up to the first one at or above the bound
    pub slews_ps: Vec<f64>,
    pub below_floor: Vec<Floor>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FlavourDerate {
    pub flavour: String,
    /// the candidate libraries read; the counted cells are those delivered in both views
    pub fresh_library: PathBuf,
    pub reference_library: PathBuf,
    /// the delivered libraries, which the path check maps with and times
    pub fresh_delivered: PathBuf,
    pub reference_delivered: PathBuf,
    /// cells delivered in both views, whose entries the derate counts and the SDC names
    pub counted: Vec<String>,
    /// cells of the flavour left out of either view by a `present` row
    pub left_out: Vec<LeftOut>,
    /// `None` when either library is left out whole; `no_derate` says why
    pub derate: Option<Derate>,
    pub no_derate: Option<String>,
}

/// What `ubage derate` writes to `build/derate/derate.json`, which the checks and the report read.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Derates {
    pub range: Range,
    pub floor_ps: f64,
    pub commit: String,
    pub sdc: PathBuf,
    pub flavours: Vec<FlavourDerate>,
}

impl Derates {
    pub fn load(path: &Path) -> Result<Derates> {
        crate::error::read_json(path)
    }
}
