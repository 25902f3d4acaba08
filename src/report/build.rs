use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::error::io_error;
use crate::{fail, Error, Result};

/// Run counts and wall time of one flavour and view of a build.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BuildSummary {
    pub view: String,
    pub flavour: String,
    pub cells: Vec<String>,
    pub jobs: usize,
    pub ngspice_runs: usize,
    pub cached_runs: usize,
    /// CPU time of the ngspice runs started
    pub cpu_seconds: f64,
    pub seconds: f64,
    /// delay runs started and taken from the cache, and the CPU time of those started
    pub delay_runs: usize,
    pub delay_cached_runs: usize,
    pub delay_cpu_seconds: f64,
    pub arc_states: usize,
    /// delay runs of one arc and side state, one per input slew
    pub slews: usize,
    /// decks whose outcome came from their retry with a finer step, run now or taken from the cache
    pub retried_decks: Vec<String>,
    /// each failed deck or cell with its first error; a view with any gets no library
    pub failed_decks: Vec<String>,
    /// cells of the candidate library that the delivered one leaves out, each as `CELL: reason`
    #[serde(default)]
    pub left_out: Vec<String>,
    /// why the delivered library is left out whole, when it is
    #[serde(default)]
    pub library_left_out: Option<String>,
}

/// Budget of one arc and side state (rise and fall tables, a delay run per slew), CPU seconds on one worker.
pub const ARC_STATE_BUDGET_SECONDS: f64 = 5.0;

impl BuildSummary {
    /// Mean CPU seconds of a delay run started, if any was.
    pub fn delay_run_seconds(&self) -> Option<f64> {
        (self.delay_runs > 0).then(|| self.delay_cpu_seconds / self.delay_runs as f64)
    }

    /// CPU seconds of one arc and side state: a delay run per slew at the mean cost of a delay run.
    pub fn arc_state_seconds(&self) -> Option<f64> {
        self.delay_run_seconds().map(|run| run * self.slews as f64)
    }

    /// The cost of one arc and side state and whether it meets its budget, if any delay run was started.
    pub fn arc_state_verdict(&self) -> Option<(f64, &'static str)> {
        self.arc_state_seconds()
            .map(|seconds| (seconds, if seconds < ARC_STATE_BUDGET_SECONDS { "met" } else { "missed" }))
    }
}

pub(super) fn read_summaries(path: &Path) -> Result<Vec<BuildSummary>> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    serde_json::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))
}

/// The one summary of a flavour and view among those read from `path`.
pub(super) fn find_summary<'a>(summaries: &'a [BuildSummary], path: &Path, flavour: &str, view: &str) -> Result<&'a BuildSummary> {
    let found: Vec<&BuildSummary> = summaries.iter().filter(|s| s.view == view && s.flavour == flavour).collect();
    match found.as_slice() {
        [summary] => Ok(summary),
        [] => fail!("{}: no {view} build of flavour {flavour}", path.display()),
        _ => fail!("{}: {} {view} builds of flavour {flavour}", path.display(), found.len()),
    }
}

pub(super) fn pick_summary(path: &Path, flavour: &str) -> Result<BuildSummary> {
    let summaries = read_summaries(path)?;
    find_summary(&summaries, path, flavour, "tt").cloned()
}

/// Build time section: run counts, CPU and wall time of the cold build and its warm rerun.
pub(super) fn build_time_table(first: &BuildSummary, rerun: &BuildSummary) -> String {
    let mut out = String::from("\n## Build time\n\n");
    out.push_str("| run | workers | ngspice runs started | from the cache | ngspice CPU time | delay runs started | their CPU time | wall time |\n");
    out.push_str("|---|---|---|---|---|---|---|---|\n");
    for (name, summary) in [("first (cold)", first), ("rerun (warm)", rerun)] {
        out.push_str(&format!(
            "| {} | {} | {} | {} | {:.1} s | {} | {:.1} s | {:.1} s |\n",
            name,
            summary.jobs,
            summary.ngspice_runs,
            summary.cached_runs,
            summary.cpu_seconds,
            summary.delay_runs,
            summary.delay_cpu_seconds,
            summary.seconds
        ));
    }
    out
}

/// CPU time per ngspice run and per arc and side state, cold and warm, against the budget.
pub fn cost_text(first: &BuildSummary, rerun: &BuildSummary) -> String {
    let mut out = format!(
        "\nA delay run sweeps every load of one arc, side state and input slew, and gives one row of its rise and fall tables, \
         so one arc and side state is {} delay runs. The {} arcs and side states of this view make {} delay runs.\n\n",
        first.slews,
        first.arc_states,
        first.arc_states * first.slews
    );
    out.push_str("| run | CPU per ngspice run | CPU per delay run | CPU per arc and side state | budget |\n|---|---|---|---|---|\n");
    for (name, summary) in [("first (cold)", first), ("rerun (warm)", rerun)] {
        let per_run = match summary.ngspice_runs {
            0 => "no run started".to_string(),
            runs => format!("{:.2} s", summary.cpu_seconds / runs as f64),
        };
        let (per_delay, per_arc_state, verdict) = match (summary.delay_run_seconds(), summary.arc_state_verdict()) {
            (Some(run), Some((arc_state, verdict))) => (format!("{run:.2} s"), format!("{arc_state:.1} s"), verdict.to_string()),
            _ => ("no run started".into(), "0.0 s from the cache".into(), "no run to judge".into()),
        };
        out.push_str(&format!(
            "| {name} | {per_run} | {per_delay} | {per_arc_state} | {verdict} (under {ARC_STATE_BUDGET_SECONDS} s) |\n"
        ));
    }
    out
}
