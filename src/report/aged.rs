use std::path::{Path, PathBuf};

use super::build::{find_summary, read_summaries, BuildSummary, ARC_STATE_BUDGET_SECONDS};
use super::signoff::{arc_items_split, read_json, WorstError};
use super::{commit_stamp, table_text};
use crate::liberty::comment::{assumed_markdown, common_sources};
use crate::{fail, Result};

/// Where `ubage report aged` reads and writes.
#[derive(Debug, Clone)]
pub struct Inputs {
    /// signoff output folder holding report.json
    pub signoff: PathBuf,
    /// build summaries of the cold build, whose left-out cells the report lists, and of its warm rerun
    pub first: PathBuf,
    pub rerun: PathBuf,
    pub flavour: String,
    /// the end-of-life views
    pub views: Vec<String>,
    /// each view's candidate library, whose comment names the files that aged it, with `{flavour}` and `{view}`
    pub liberty: PathBuf,
    pub out: PathBuf,
}

impl Inputs {
    pub fn command(&self) -> String {
        format!(
            "ubage report aged --signoff {} --first {} --rerun {} --flavour {} --views {} --liberty {} --out {}",
            self.signoff.display(),
            self.first.display(),
            self.rerun.display(),
            self.flavour,
            self.views.join(","),
            self.liberty.display(),
            self.out.display()
        )
    }

    /// The library of one view, from the `liberty` pattern.
    pub fn library(&self, view: &str) -> Result<PathBuf> {
        let Some(pattern) = self.liberty.to_str() else {
            fail!("{}: not a UTF-8 path, so {{flavour}} and {{view}} cannot be filled in", self.liberty.display());
        };
        Ok(PathBuf::from(pattern.replace("{flavour}", &self.flavour).replace("{view}", view)))
    }
}

/// What the Liberty writer left out of one delivered library, as its build summary records it.
#[derive(Debug, Clone, PartialEq)]
struct LeftOut {
    /// cell and reason, in the summary's order
    cells: Vec<(String, String)>,
    /// why the library is left out whole, when it is
    library: Option<String>,
}

/// The `left_out` and `library_left_out` of a summary read from `path`, checked against its cells.
fn left_out(summary: &BuildSummary, path: &Path) -> Result<LeftOut> {
    let (view, flavour) = (&summary.view, &summary.flavour);
    let mut cells: Vec<(String, String)> = Vec::new();
    for entry in &summary.left_out {
        let parsed = entry
            .split_once(": ")
            .map(|(cell, reason)| (cell.trim(), reason.trim()))
            .filter(|(cell, reason)| summary.cells.iter().any(|known| known == cell) && !reason.is_empty());
        let Some((cell, reason)) = parsed else {
            fail!(
                "{}: left_out entry {entry:?} of the {view} build of flavour {flavour} is not CELL: reason with a cell of that build",
                path.display()
            );
        };
        if cells.iter().any(|(seen, _)| seen == cell) {
            fail!("{}: the {view} build of flavour {flavour} leaves out {cell} twice", path.display());
        }
        cells.push((cell.to_string(), reason.to_string()));
    }

    // a library left out whole takes every cell with it
    let library = summary.library_left_out.as_deref().map(str::trim);
    if library == Some("") {
        fail!("{}: the {view} build of flavour {flavour} leaves its library out whole without a reason", path.display());
    }
    if library.is_some() {
        if let Some(kept) = summary.cells.iter().find(|cell| !cells.iter().any(|(left, _)| left == *cell)) {
            fail!(
                "{}: the {view} library of flavour {flavour} is left out whole, but left_out does not list {kept}",
                path.display()
            );
        }
    }
    Ok(LeftOut { cells, library: library.map(str::to_string) })
}

fn worst_text(worst: &Option<(f64, String)>, unit: &str) -> String {
    match worst {
        Some((value, item)) => format!("{value:.2} {unit} ({})", table_text(item)),
        None => "no item".into(),
    }
}

fn worst_cells(worst: &WorstError) -> String {
    format!("{} | {} | {}", worst.items, worst_text(&worst.pct, "%"), worst_text(&worst.ps, "ps"))
}

fn cost_row(view: &str, run: &str, summary: &BuildSummary) -> String {
    let (per_arc_state, verdict) = match summary.arc_state_verdict() {
        Some((seconds, verdict)) => (format!("{seconds:.1} s"), verdict),
        None => ("no delay run started".into(), "no run to judge"),
    };
    format!(
        "| {} | {run} | {} | {} | {} | {:.1} s | {:.1} s | {per_arc_state} | {verdict} |\n",
        table_text(view),
        summary.jobs,
        summary.ngspice_runs,
        summary.cached_runs,
        summary.cpu_seconds,
        summary.seconds,
    )
}

/// `reports/aged_tt_FLAVOUR.md` from a signoff run and the build summaries of a cold build and its rerun.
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

        // A build with failed decks writes no library and exits non-zero, so no left-out row can stand in for it.
        for (path, summary) in [(&inputs.first, first), (&inputs.rerun, rerun)] {
            if !summary.failed_decks.is_empty() {
                fail!(
                    "{}: the {view} build of flavour {flavour} failed {} decks or cells and wrote no library",
                    path.display(),
                    summary.failed_decks.len()
                );
            }
        }

        // left-out cells, the same in both runs
        let left = left_out(first, &inputs.first)?;
        if left != left_out(rerun, &inputs.rerun)? {
            fail!(
                "{} and {} record different left-out {flavour} cells at {view}",
                inputs.first.display(),
                inputs.rerun.display()
            );
        }
        builds.push((view, first, rerun, left));
    }

    // the files that aged every view, as each library's comment names them
    let libraries: Vec<PathBuf> = inputs.views.iter().map(|view| inputs.library(view)).collect::<Result<_>>()?;
    let named: Vec<(&Path, &str, &str)> =
        libraries.iter().zip(&inputs.views).map(|(path, view)| (path.as_path(), flavour, view.as_str())).collect();
    let sources = common_sources(&named)?;

    // arcs items of each view and kept cell
    let mut sections = Vec::new();
    for (view, first, _, left) in &builds {
        let mut rows = Vec::new();
        for cell in &first.cells {
            if left.cells.iter().any(|(left_cell, _)| left_cell == cell) {
                continue;
            }
            let counts = arc_items_split(&report, cell, view, &report_path)?;
            rows.push(format!(
                "| {} | {} | {} | {} | {} |\n",
                table_text(cell),
                counts.passed,
                counts.failed,
                worst_cells(&counts.grid),
                worst_cells(&counts.between)
            ));
        }
        sections.push((view, left, rows));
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
         We take an item's error as its table value against the largest of ngspice's side states (the slowest delay, or the largest slew, which a group with no `when` holds at each point), in percent of that state and in ps. \
         The signoff verdict of that run was {verdict}, and its arcs check as a whole was {arcs_status}.\n",
        inputs.views.join(", ")
    ));
    let shown: Vec<String> = libraries.iter().map(|path| format!("`{}`", path.display())).collect();
    out.push_str(&format!(
        "\n{} We read these file names from the `comment` of each view's library ({}).\n",
        assumed_markdown(&sources),
        shown.join(", ")
    ));

    out.push_str("\n## Arcs items per view\n\n");
    out.push_str(
        "Passed and failed count every arcs item of the cell (delay, slew, leakage and energy, and no capacitance, whose definition the configuration states). \
         The worst errors are taken over the delay and slew items alone, on grid points and between them apart, and the worst in percent and the worst in ps may come from different items. \
         A cell left out of a view has no row there, and report.json was not read for it.\n",
    );
    for (view, left, rows) in &sections {
        out.push_str(&format!("\n### {view}\n\n"));
        if left.library.is_some() {
            out.push_str(&format!("The {view} library is left out whole, so report.json was not read for any {flavour} cell of it.\n"));
            continue;
        }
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
        "Each view lists the cells that the Liberty writer kept out of its delivered library, as the first build summary `{}` records them. \
         Its rerun `{}` records the same cells. \
         The writer takes a cell's reason from its present row in the pending list. \
         When INVx1 or NAND2xp5 is left out, or a row covers the whole view, the library is left out whole and every cell goes with it.\n\n",
        inputs.first.display(),
        inputs.rerun.display()
    ));
    out.push_str("| view | cell | reason |\n|---|---|---|\n");
    for (view, _, _, left) in &builds {
        let view = table_text(view);
        if left.cells.is_empty() {
            out.push_str(&format!("| {view} | none | |\n"));
        }
        for (cell, reason) in &left.cells {
            out.push_str(&format!("| {view} | {} | {} |\n", table_text(cell), table_text(reason)));
        }
    }
    let wholes: Vec<String> = builds
        .iter()
        .filter_map(|(view, _, _, left)| left.library.as_ref().map(|why| format!("At {view} the whole library is left out, because {why}.\n")))
        .collect();
    if !wholes.is_empty() {
        out.push('\n');
        for line in wholes {
            out.push_str(&line);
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
    out.push_str("| view | run | workers | ngspice runs started | from the cache | ngspice CPU time | wall time | CPU per arc and side state | budget |\n");
    out.push_str("|---|---|---|---|---|---|---|---|---|\n");
    for (view, first, rerun, _) in &builds {
        out.push_str(&cost_row(view, "first (cold)", first));
        out.push_str(&cost_row(view, "rerun (warm)", rerun));
    }

    // the views together
    for (run, pick) in [("first (cold)", 0), ("rerun (warm)", 1)] {
        let summaries: Vec<&BuildSummary> = builds.iter().map(|(_, first, rerun, _)| if pick == 0 { *first } else { *rerun }).collect();
        out.push_str(&format!(
            "\nAll {} views, {run}: {} arcs and side states, {} ngspice runs started and {} from the cache, {:.1} s of ngspice CPU and {:.1} s of wall time.\n",
            summaries.len(),
            summaries.iter().map(|s| s.arc_states).sum::<usize>(),
            summaries.iter().map(|s| s.ngspice_runs).sum::<usize>(),
            summaries.iter().map(|s| s.cached_runs).sum::<usize>(),
            summaries.iter().map(|s| s.cpu_seconds).sum::<f64>(),
            summaries.iter().map(|s| s.seconds).sum::<f64>(),
        ));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn summary(left_out: &[&str], library_left_out: Option<&str>) -> BuildSummary {
        BuildSummary {
            view: "tt_eol_step".into(),
            flavour: "R".into(),
            cells: vec!["INVx1_ASAP7_75t_R".into(), "NAND2xp5_ASAP7_75t_R".into()],
            jobs: 2,
            ngspice_runs: 0,
            cached_runs: 0,
            cpu_seconds: 0.0,
            seconds: 0.0,
            delay_runs: 0,
            delay_cached_runs: 0,
            delay_cpu_seconds: 0.0,
            arc_states: 8,
            slews: 7,
            retried_decks: Vec::new(),
            failed_decks: Vec::new(),
            left_out: left_out.iter().map(|entry| entry.to_string()).collect(),
            library_left_out: library_left_out.map(str::to_string),
        }
    }

    fn error(summary: &BuildSummary) -> String {
        left_out(summary, Path::new("first.json")).expect_err("expected an error").0
    }

    #[test]
    fn entries_keep_their_reasons() {
        let kept = left_out(&summary(&[], None), Path::new("first.json")).unwrap();
        assert_eq!(kept, LeftOut { cells: Vec::new(), library: None });

        // a reason may hold a colon of its own
        let one = left_out(&summary(&["NAND2xp5_ASAP7_75t_R: not built yet: no aged netlist"], None), Path::new("first.json")).unwrap();
        assert_eq!(one.cells, vec![("NAND2xp5_ASAP7_75t_R".to_string(), "not built yet: no aged netlist".to_string())]);

        let whole = summary(
            &["INVx1_ASAP7_75t_R: slew 6 % off", "NAND2xp5_ASAP7_75t_R: left out with the library of tt_eol_step, because INVx1_ASAP7_75t_R is left out"],
            Some("INVx1_ASAP7_75t_R is left out of tt_eol_step: slew 6 % off"),
        );
        let whole = left_out(&whole, Path::new("first.json")).unwrap();
        assert_eq!(whole.cells.len(), 2);
        assert_eq!(whole.library.as_deref(), Some("INVx1_ASAP7_75t_R is left out of tt_eol_step: slew 6 % off"));
    }

    #[test]
    fn garbled_entry_fails_naming_the_summary() {
        for entry in [
            "INVx1_ASAP7_75t_R slew 6 % off",
            "INVx1_ASAP7_75t_R:slew 6 % off",
            "INVx1_ASAP7_75t_R: ",
            "INVx1_ASAP7_75t_L: slew 6 % off",
            ": slew 6 % off",
        ] {
            let message = error(&summary(&[entry], None));
            assert!(message.starts_with("first.json: left_out entry"), "{entry}: {message}");
        }
        let message = error(&summary(&["INVx1_ASAP7_75t_R: slew 6 % off", "INVx1_ASAP7_75t_R: delay 7 % off"], None));
        assert!(message.contains("leaves out INVx1_ASAP7_75t_R twice"), "{message}");
    }

    #[test]
    fn library_left_out_whole_lists_every_cell() {
        let message = error(&summary(&["INVx1_ASAP7_75t_R: slew 6 % off"], Some("INVx1_ASAP7_75t_R is left out of tt_eol_step: slew 6 % off")));
        assert!(message.contains("first.json") && message.contains("does not list NAND2xp5_ASAP7_75t_R"), "{message}");

        let every = ["INVx1_ASAP7_75t_R: not built yet", "NAND2xp5_ASAP7_75t_R: not built yet"];
        let message = error(&summary(&every, Some(" ")));
        assert!(message.contains("first.json") && message.contains("without a reason"), "{message}");
    }
}
