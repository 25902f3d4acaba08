use std::path::Path;

use crate::kit::{Header, Kit};
use crate::liberty;
use crate::pool::{Job, Pool};
use crate::{fail, Result};

use super::arcs::plan_arcs;
use super::setup::{setup, CellSetup};
use super::tables::assemble;

/// Run counts of one view: every run, and the delay runs alone, whose cost the budget is set on.
#[derive(Debug, Clone, Default)]
pub struct ViewCounts {
    pub all: crate::pool::Counts,
    pub delay: crate::pool::Counts,
    /// arcs and side states, each a delay run per input slew
    pub arc_states: usize,
    pub slews: usize,
}

/// Runs every cell of one flavour at the fresh view and returns the Liberty cells.
pub fn characterise_view(
    cells: &[String],
    kit: &Kit,
    view_dir: &Path,
    pool: &Pool,
) -> Result<(Vec<liberty::Cell>, Vec<CellSetup>, ViewCounts)> {
    let mut setups = Vec::new();
    for cell in cells {
        setups.push(setup(cell, kit, view_dir)?);
    }
    // one library holds cells from several kit files, whose headers must agree but for their names
    for other in setups.iter().skip(1) {
        let same = Header { library: setups[0].header.library.clone(), ..other.header.clone() };
        if same != setups[0].header {
            fail!(
                "kit Liberty headers of {} ({}) and {} ({}) differ in units, thresholds or conditions",
                setups[0].cell,
                setups[0].header.library,
                other.cell,
                other.header.library
            );
        }
    }

    let truth_jobs: Vec<Job> = setups.iter().map(|s| s.truth_job()).collect::<Result<_>>()?;
    let (truth_outcomes, first_counts) = pool.run(&truth_jobs)?;
    let mut truths = Vec::new();
    for (setup, outcome) in setups.iter().zip(&truth_outcomes) {
        truths.push(setup.truth_table(outcome)?);
    }

    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for (setup, truth) in setups.iter().zip(&truths) {
        let start = jobs.len();
        let plan = plan_arcs(setup, &truth.table, &mut jobs)?;
        plans.push((start, jobs.len(), plan));
    }
    let (outcomes, counts) = pool.run(&jobs)?;

    let mut delay = crate::pool::Counts::default();
    let mut arc_states = 0;
    for (setup, (start, _, plan)) in setups.iter().zip(&plans) {
        for outcome in &outcomes[*start..*start + plan.delay_jobs.len()] {
            if outcome.cached {
                delay.cached += 1;
            } else {
                delay.started += 1;
                delay.cpu_seconds += outcome.cpu_seconds;
            }
        }
        arc_states += plan.delay_jobs.len() / setup.grid.index_1.len();
    }

    let mut library_cells = Vec::new();
    for ((setup, truth), (start, end, plan)) in setups.iter().zip(truths).zip(&plans) {
        library_cells.push(assemble(setup, truth, plan, &jobs[*start..*end], &outcomes[*start..*end])?);
    }
    let all = crate::pool::Counts {
        started: first_counts.started + counts.started,
        cached: first_counts.cached + counts.cached,
        cpu_seconds: first_counts.cpu_seconds + counts.cpu_seconds,
    };
    let slews = setups.first().map_or(0, |s| s.grid.index_1.len());
    Ok((library_cells, setups, ViewCounts { all, delay, arc_states, slews }))
}
