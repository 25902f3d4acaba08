use std::path::{Path, PathBuf};

use super::build::{find_summary, read_summaries, BuildSummary, ARC_STATE_BUDGET_SECONDS};
use super::commit_stamp;
use super::signoff::{arc_items_split, read_json, WorstError};
use crate::error::io_error;
use crate::{fail, Result};

/// Where `ubage report aged` reads and writes.
#[derive(Debug, Clone)]
pub struct Inputs {
    /// signoff output folder holding report.json
    pub signoff: PathBuf,
    /// build summaries of the cold build and its warm rerun
    pub first: PathBuf,
    pub rerun: PathBuf,
    /// signoff's pending list, whose present rows leave cells out of a view
    pub pending: PathBuf,
    pub flavour: String,
    /// the end-of-life views
    pub views: Vec<String>,
    pub out: PathBuf,
}

impl Inputs {
    pub fn command(&self) -> String {
        format!(
            "ubage report aged --signoff {} --first {} --rerun {} --pending {} --flavour {} --views {} --out {}",
            self.signoff.display(),
            self.first.display(),
            self.rerun.display(),
            self.pending.display(),
            self.flavour,
            self.views.join(","),
            self.out.display()
        )
    }
}

/// A present row of the pending list: one cell, or every cell when `cell` is none.
#[derive(Debug, Clone, PartialEq)]
struct LeftOut {
    view: String,
    cell: Option<String>,
    reason: String,
}

/// The `ubage:liberty:CELL/VIEW/present` and `ubage:liberty:VIEW/present` rows of one flavour's cells at the given views.
fn left_out(text: &str, path: &Path, flavour: &str, views: &[String]) -> Result<Vec<LeftOut>> {
    let suffix = format!("_ASAP7_75t_{flavour}");
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (line, ""),
        };
        let Some(part) = key.strip_prefix("ubage:liberty:").and_then(|k| k.strip_suffix("/present")) else {
            continue;
        };
        let (cell, view) = match part.split_once('/') {
            Some((cell, view)) => (Some(cell), view),
            None => (None, part),
        };
        if !views.iter().any(|v| v == view) || cell.is_some_and(|c| !c.ends_with(&suffix)) {
            continue;
        }
        if reason.is_empty() {
            fail!("{}:{}: present row {} gives no reason", path.display(), number + 1, key);
        }
        rows.push(LeftOut { view: view.to_string(), cell: cell.map(str::to_string), reason: reason.to_string() });
    }
    Ok(rows)
}

fn worst_text(worst: &Option<(f64, String)>, unit: &str) -> String {
    match worst {
        Some((value, item)) => format!("{value:.2} {unit} ({item})"),
        None => "no item".into(),
    }
}

fn worst_cells(worst: &WorstError) -> String {
    format!("{} | {} | {}", worst.items, worst_text(&worst.pct, "%"), worst_text(&worst.ps, "ps"))
}

fn cost_row(view: &str, run: &str, summary: &BuildSummary) -> String {
    let (per_arc_state, verdict) = match summary.arc_state_seconds() {
        Some(seconds) => (
            format!("{seconds:.1} s"),
            if seconds < ARC_STATE_BUDGET_SECONDS { "met" } else { "missed" }.to_string(),
        ),
        None => ("no delay run started".into(), "no run to judge".into()),
    };
    format!(
        "| {view} | {run} | {} | {} | {} | {:.1} s | {:.1} s | {} | {per_arc_state} | {verdict} |\n",
        summary.jobs,
        summary.ngspice_runs,
        summary.cached_runs,
        summary.cpu_seconds,
        summary.seconds,
        summary.failed_decks.len()
    )
}

/// `reports/aged_tt_FLAVOUR.md` from a signoff run, the pending list and two build summaries.
pub fn report(inputs: &Inputs) -> Result<String> {
    let flavour = inputs.flavour.as_str();
    if inputs.views.is_empty() {
        fail!("no end-of-life view to report on");
    }
    let report_path = inputs.signoff.join("report.json");
    let report = read_json(&report_path)?;
    let Some(verdict) = report.get("verdict").and_then(|v| v.as_str()) else {
        fail!("{}: no verdict", report_path.display());
    };
    let Some(arcs_status) = report.pointer("/checks/arcs/status").and_then(|v| v.as_str()) else {
        fail!("{}: no status of the arcs check", report_path.display());
    };
    let pending_text = std::fs::read_to_string(&inputs.pending).map_err(|e| io_error(&inputs.pending, e))?;
    let left = left_out(&pending_text, &inputs.pending, flavour, &inputs.views)?;
    let first_all = read_summaries(&inputs.first)?;
    let rerun_all = read_summaries(&inputs.rerun)?;

    // summaries of each view
    let mut builds = Vec::new();
    for view in &inputs.views {
        let first = find_summary(&first_all, &inputs.first, flavour, view)?;
        let rerun = find_summary(&rerun_all, &inputs.rerun, flavour, view)?;
        if first.cells.is_empty() {
            fail!("{}: the {view} build of flavour {flavour} lists no cell", inputs.first.display());
        }
        if first.cells != rerun.cells {
            fail!(
                "{} and {} list different {flavour} cells at {view}",
                inputs.first.display(),
                inputs.rerun.display()
            );
        }
        builds.push((view, first, rerun));
    }

    // arcs items of each view and cell
    let mut sections = Vec::new();
    for (view, first, rerun) in &builds {
        let whole = left.iter().find(|row| &row.view == *view && row.cell.is_none());
        for (path, summary) in [(&inputs.first, first), (&inputs.rerun, rerun)] {
            if whole.is_none() && !summary.failed_decks.is_empty() {
                fail!(
                    "{}: the {view} build of flavour {flavour} failed {} decks or cells and wrote no library, and no present row leaves the view out",
                    path.display(),
                    summary.failed_decks.len()
                );
            }
        }
        let mut rows = Vec::new();
        for cell in &first.cells {
            if whole.is_some() || left.iter().any(|row| &row.view == *view && row.cell.as_deref() == Some(cell.as_str())) {
                continue;
            }
            let counts = arc_items_split(&report, cell, view, &report_path)?;
            rows.push(format!(
                "| {cell} | {} | {} | {} | {} |\n",
                counts.passed,
                counts.failed,
                worst_cells(&counts.grid),
                worst_cells(&counts.between)
            ));
        }
        sections.push((view, rows));
    }

    let stamp = commit_stamp()?;
    let mut out = String::new();
    out.push_str(&format!("# End-of-life views, {flavour} cells\n\n"));
    out.push_str(&format!(
        "Written by `ubage report aged` at commit {stamp} from the signoff run in `{}`, with the command\n\n    {}\n\n",
        inputs.signoff.display(),
        inputs.command()
    ));
    out.push_str(&format!(
        "Each end-of-life view ({}) was characterised by `ubage build` in ngspice on the aged netlists of `ubage age`, in the same way as the fresh tt view. \
         Signoff's arcs check simulated every delay and slew table again at one grid point and at one point between grid points, and passes an item within 5 % or 2 ps. \
         We take an item's error as its table value against the slowest of ngspice's side states, in percent of that state and in ps. \
         Signoff holds only a delay to its slowest side state, so a slew item can pass signoff with a larger error here than its bound. \
         The signoff verdict of that run was {verdict}, and its arcs check as a whole was {arcs_status}.\n",
        inputs.views.join(", ")
    ));

    out.push_str("\n## Arcs items per view\n\n");
    out.push_str(
        "Passed and failed count every arcs item of the cell (delay, slew, capacitance, leakage and energy). \
         The worst errors are taken over the delay and slew items alone, on grid points and between them apart, and the worst in percent and the worst in ps may come from different items. \
         A cell left out of a view has no row there, and report.json was not read for it.\n",
    );
    for (view, rows) in &sections {
        out.push_str(&format!("\n### {view}\n\n"));
        if rows.is_empty() {
            out.push_str(&format!("Every {flavour} cell is left out of this view, so report.json was not read for it.\n"));
            continue;
        }
        out.push_str("| cell | passed | failed | items on grid | worst on grid in % | worst on grid in ps | items between | worst between in % | worst between in ps |\n");
        out.push_str("|---|---|---|---|---|---|---|---|---|\n");
        for row in rows {
            out.push_str(row);
        }
    }

    out.push_str("\n## Cells left out\n\n");
    out.push_str(&format!(
        "A `ubage:liberty:CELL/VIEW/present` row of `{}` leaves one cell out of the delivered library of a view, and a `ubage:liberty:VIEW/present` row leaves out the whole view.\n\n",
        inputs.pending.display()
    ));
    out.push_str("| view | cell | reason |\n|---|---|---|\n");
    for view in &inputs.views {
        let rows: Vec<&LeftOut> = left.iter().filter(|row| &row.view == view).collect();
        if rows.is_empty() {
            out.push_str(&format!("| {view} | none | |\n"));
        }
        for row in rows {
            let cell = row.cell.clone().unwrap_or_else(|| format!("every {flavour} cell"));
            out.push_str(&format!("| {view} | {cell} | {} |\n", row.reason));
        }
    }

    out.push_str("\n## Build cost\n\n");
    out.push_str(&format!(
        "The figures come from the build summaries `{}` (first run, cold where `build/cache` was empty) and `{}` (its rerun, warm). \
         CPU time is that of the ngspice runs started. \
         One arc and side state costs a delay run per input slew, at the mean CPU time of the delay runs started, against a budget of {ARC_STATE_BUDGET_SECONDS} s.\n\n",
        inputs.first.display(),
        inputs.rerun.display()
    ));
    out.push_str("| view | run | workers | ngspice runs started | from the cache | ngspice CPU time | wall time | failed decks | CPU per arc and side state | budget |\n");
    out.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
    for (view, first, rerun) in &builds {
        out.push_str(&cost_row(view, "first (cold)", first));
        out.push_str(&cost_row(view, "rerun (warm)", rerun));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn views() -> Vec<String> {
        vec!["tt_eol_vth".into(), "tt_eol_step".into()]
    }

    #[test]
    fn present_rows_of_the_flavour_and_views() {
        let text = "\
ubage:liberty:INVx1_ASAP7_75t_R/tt_eol_vth/present   delay 7.10 % off ngspice between grid points
ubage:liberty:INVx1_ASAP7_75t_L/tt_eol_vth/present   not built yet
ubage:liberty:INVx1_ASAP7_75t_SL/tt_eol_vth/present  not built yet
ubage:liberty:NAND2xp5_ASAP7_75t_R/tt/present        fresh view, not ours
ubage:liberty:tt_eol_step/present                    not built yet
ubage-build:left-out-cells                           not built yet
";
        let rows = left_out(text, Path::new("pending"), "R", &views()).unwrap();
        assert_eq!(
            rows,
            vec![
                LeftOut {
                    view: "tt_eol_vth".into(),
                    cell: Some("INVx1_ASAP7_75t_R".into()),
                    reason: "delay 7.10 % off ngspice between grid points".into()
                },
                LeftOut { view: "tt_eol_step".into(), cell: None, reason: "not built yet".into() },
            ]
        );
        let l_rows = left_out(text, Path::new("pending"), "L", &views()).unwrap();
        assert_eq!(l_rows.iter().filter(|r| r.cell.is_some()).count(), 1);
        assert!(left_out("", Path::new("pending"), "R", &views()).unwrap().is_empty());
    }

    #[test]
    fn present_row_without_reason_fails() {
        let text = "ubage:liberty:INVx1_ASAP7_75t_R/tt_eol_vth/present\n";
        let error = left_out(text, Path::new("pending"), "R", &views()).unwrap_err();
        assert!(error.0.contains("pending:1"), "{}", error.0);
    }
}
