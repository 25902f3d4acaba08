use std::collections::BTreeMap;
use std::path::Path;

use crate::kit::{Header, Kit};
use crate::liberty;
use crate::pool::{Job, Pool};
use crate::{fail, Result};

use super::arcs::plan_arcs;
use super::setup::{setup_view, CellSetup, ExtraPoints, NetlistFile};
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

/// What one flavour and view gave: the cells that every deck of theirs measured, and one line for each
/// failed deck or cell, naming it with its first error.
pub struct View {
    pub cells: Vec<liberty::Cell>,
    pub setups: Vec<CellSetup>,
    pub counts: ViewCounts,
    pub failures: Vec<String>,
    /// labels of the decks whose outcome came from their retry with a finer step
    pub retried: Vec<String>,
}

/// Runs every cell of one flavour and view, on the netlists of `view_dir`. A failed deck leaves its cell out
/// of `cells` and the other cells go on. `extra` holds the points added to a cell's grid, by full cell name,
/// and `capacitance_slew_ps` is the input slew of every capacitance deck.
pub fn characterise_view(
    cells: &[String],
    kit: &Kit,
    view_dir: &Path,
    file: NetlistFile,
    extra: &BTreeMap<String, ExtraPoints>,
    capacitance_slew_ps: f64,
    pool: &Pool,
) -> Result<View> {
    let mut setups = Vec::new();
    for cell in cells {
        let points = extra.get(cell).cloned().unwrap_or_default();
        setups.push(setup_view(cell, kit, view_dir, file, &points)?);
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
    let mut failures = Vec::new();

    let truth_jobs: Vec<Job> = setups.iter().map(|s| s.truth_job()).collect::<Result<_>>()?;
    let (truth_results, first_counts) = pool.run_all(&truth_jobs)?;
    let mut truths = Vec::new();
    for (setup, result) in setups.iter().zip(&truth_results) {
        let truth = match result {
            Ok(outcome) => setup.truth_table(outcome).map_err(|e| first_line(&e.0)),
            Err(failure) => Err(setup.truth_failure(failure)),
        };
        truths.push(truth.map_err(|line| failures.push(line)).ok());
    }

    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for (setup, truth) in setups.iter().zip(&truths) {
        let Some(truth) = truth else {
            plans.push(None);
            continue;
        };
        let start = jobs.len();
        match plan_arcs(setup, &truth.table, capacitance_slew_ps * 1e-12 / setup.header.time_unit, &mut jobs) {
            Ok(plan) => plans.push(Some((start, jobs.len(), plan))),
            Err(error) => {
                jobs.truncate(start);
                failures.push(first_line(&error.0));
                plans.push(None);
            }
        }
    }
    let (results, counts) = pool.run_all(&jobs)?;

    let mut delay = crate::pool::Counts::default();
    let mut arc_states = 0;
    for (setup, (start, _, plan)) in setups.iter().zip(&plans).filter_map(|(s, p)| p.as_ref().map(|p| (s, p))) {
        for result in &results[*start..*start + plan.delay_jobs.len()] {
            match result {
                Ok(outcome) if outcome.cached => delay.cached += 1,
                Ok(outcome) => {
                    delay.started += 1;
                    delay.cpu_seconds += outcome.cpu_seconds;
                }
                Err(failure) => {
                    delay.started += 1;
                    delay.cpu_seconds += failure.cpu_seconds;
                }
            }
        }
        arc_states += plan.delay_jobs.len() / setup.grid.index_1.len();
    }

    let mut library_cells = Vec::new();
    for ((setup, truth), plan) in setups.iter().zip(truths).zip(&plans) {
        let (Some(truth), Some((start, end, plan))) = (truth, plan) else { continue };
        let mut outcomes = Vec::new();
        for result in &results[*start..*end] {
            match result {
                Ok(outcome) => outcomes.push(outcome),
                Err(failure) => failures.push(failure.brief()),
            }
        }
        if outcomes.len() < end - start {
            continue;
        }
        match assemble(setup, truth, plan, &jobs[*start..*end], &outcomes) {
            Ok(cell) => library_cells.push(cell),
            Err(error) => failures.push(first_line(&error.0)),
        }
    }
    let retried = truth_jobs
        .iter()
        .zip(&truth_results)
        .chain(jobs.iter().zip(&results))
        .filter(|(_, result)| matches!(result, Ok(outcome) if outcome.retried))
        .map(|(job, _)| job.label.clone())
        .collect();
    let mut all = first_counts;
    all.add(&counts);
    let slews = setups.first().map_or(0, |s| s.grid.index_1.len());
    Ok(View { cells: library_cells, setups, counts: ViewCounts { all, delay, arc_states, slews }, failures, retried })
}

fn first_line(text: &str) -> String {
    text.lines().next().unwrap_or_default().to_string()
}
