use std::collections::BTreeMap;
use std::path::PathBuf;

use super::build::{build_time_table, pick_summary};
use super::classes::{errors_by_class, read_senses, ArcClass};
use super::commit_stamp;
use super::histogram::{bin_labels, histogram, median, Histogram};
use super::plot::bar_plot;
use super::signoff::{arc_items, check_kit_median, parse_reference, read_json, ReferenceEntry, KIT_MEDIAN_TOLERANCE_PCT};
use crate::error::io_error;
use crate::{fail, Error, Result};

/// Bound on the library median of the kit errors for extracted netlists, in percent.
pub const KIT_MEDIAN_BOUND_PCT: f64 = 10.0;

/// Where `ubage report kit` reads and writes.
#[derive(Debug, Clone)]
pub struct KitInputs {
    pub signoff: PathBuf,
    pub liberty: PathBuf,
    pub first: PathBuf,
    pub rerun: PathBuf,
    pub flavour: String,
    pub out: PathBuf,
    pub plots: PathBuf,
}

impl KitInputs {
    pub fn command(&self) -> String {
        format!(
            "ubage report kit --signoff {} --liberty {} --first {} --rerun {} --flavour {} --out {} --plots {}",
            self.signoff.display(),
            self.liberty.display(),
            self.first.display(),
            self.rerun.display(),
            self.flavour,
            self.out.display(),
            self.plots.display()
        )
    }
}

/// The kit report's text and plots, and the library median it states.
#[derive(Debug, Clone)]
pub struct KitReport {
    pub text: String,
    pub plots: Vec<(PathBuf, String)>,
    pub median_pct: f64,
    pub entries: usize,
}

impl KitReport {
    pub fn check_bound(&self) -> Result<()> {
        if !(self.median_pct <= KIT_MEDIAN_BOUND_PCT) {
            fail!(
                "library median of the kit errors is {:.4} %, above the bound of {KIT_MEDIAN_BOUND_PCT} %",
                self.median_pct
            );
        }
        Ok(())
    }
}

fn histogram_row(histogram: &Histogram) -> String {
    let counts: Vec<String> = histogram.counts.iter().map(usize::to_string).collect();
    let median = match histogram.median {
        Some(value) => format!("{value:.2} %"),
        None => "none".into(),
    };
    format!("{} | {} | {} |", counts.join(" | "), histogram.entries, median)
}

/// `reports/kit_tt_FLAVOUR.md` and its plots, from a signoff run, our Liberty and two build summaries.
pub fn report(inputs: &KitInputs) -> Result<KitReport> {
    let flavour = inputs.flavour.as_str();
    let report_path = inputs.signoff.join("report.json");
    let report = read_json(&report_path)?;
    let csv_path = inputs.signoff.join("models").join("reference.tt.csv");
    let csv = std::fs::read_to_string(&csv_path).map_err(|e| io_error(&csv_path, e))?;
    let entries = parse_reference(&csv, &csv_path)?;
    let liberty = std::fs::read_to_string(&inputs.liberty).map_err(|e| io_error(&inputs.liberty, e))?;
    let senses = read_senses(&liberty, &inputs.liberty)?;
    let first = pick_summary(&inputs.first, flavour)?;
    let rerun = pick_summary(&inputs.rerun, flavour)?;
    let Some(verdict) = report.get("verdict").and_then(|v| v.as_str()) else {
        fail!("{}: no verdict", report_path.display());
    };

    // classes and medians
    let mut by_cell: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for entry in &entries {
        if !first.cells.contains(&entry.cell) {
            fail!(
                "{}: cell {} is not a tt cell of flavour {flavour} in {}",
                csv_path.display(),
                entry.cell,
                inputs.first.display()
            );
        }
        by_cell.entry(entry.cell.as_str()).or_default().push(entry.error_pct());
    }
    let by_class = errors_by_class(&entries, &senses).map_err(|e| Error(format!("{}: {}", csv_path.display(), e)))?;
    let all: Vec<f64> = entries.iter().map(ReferenceEntry::error_pct).collect();
    let library = histogram(&all)?;
    let own_median = library.median.expect("entries");
    let signoff_median = check_kit_median(own_median, &report, &report_path)?;
    let holds = own_median <= KIT_MEDIAN_BOUND_PCT;

    // cells
    let mut cell_rows = Vec::new();
    for cell in &first.cells {
        let counts = arc_items(&report, cell, "tt", &report_path)?;
        let Some(errors) = by_cell.get(cell.as_str()) else {
            fail!("{}: no kit entry for {}", csv_path.display(), cell);
        };
        cell_rows.push(format!(
            "| {} | {} | {} | {} | {:.2} % |\n",
            cell,
            counts.passed,
            counts.failed,
            errors.len(),
            median(errors).expect("entries")
        ));
    }
    let Some(arcs_status) = report.pointer("/checks/arcs/status").and_then(|v| v.as_str()) else {
        fail!("{}: no status of the arcs check", report_path.display());
    };

    // histograms and plots
    let mut plots = Vec::new();
    let mut class_rows = Vec::new();
    for class in ArcClass::all() {
        let errors = by_class.get(&class).map(Vec::as_slice).unwrap_or_default();
        let counts = histogram(errors)?;
        let [quantity, edge, sense] = class.words();
        class_rows.push(format!("| {quantity} | {edge} | {sense} | {}\n", histogram_row(&counts)));
        if counts.entries > 0 {
            let title = format!(
                "{} ({flavour}, tt): {} entries, median {:.2} %",
                class.label(),
                counts.entries,
                counts.median.expect("entries")
            );
            let path = inputs.plots.join(format!("kit_tt_{flavour}_{}.svg", class.slug()));
            plots.push((path, bar_plot(&title, &counts)));
        }
    }

    let stamp = commit_stamp()?;
    let labels = bin_labels();
    let mut out = String::new();
    out.push_str(&format!("# Kit comparison of the tt view, {flavour} cells\n\n"));
    out.push_str(&format!(
        "Written by `ubage report kit` at commit {stamp} from the signoff run in `{}`, with the command\n\n    {}\n\n",
        inputs.signoff.display(),
        inputs.command()
    ));
    out.push_str(&format!(
        "Each entry of signoff's `models/reference.tt.csv` is one value of a delay or slew table of `{}` next to the same entry of the kit's Liberty, and its error is |own - kit| / |kit| in percent. \
         The signoff verdict of that run was {verdict}.\n\n",
        inputs.liberty.display()
    ));

    out.push_str("## Library median\n\n");
    out.push_str("| figure | value |\n|---|---|\n");
    out.push_str(&format!("| entries | {} |\n", library.entries));
    out.push_str(&format!("| median, our count | {own_median:.6} % |\n"));
    out.push_str(&format!("| median, signoff's `kit_median_error_tt_plain_pct` | {signoff_median:.6} % |\n"));
    out.push_str(&format!("| bound for extracted netlists | {KIT_MEDIAN_BOUND_PCT} % |\n\n"));
    out.push_str(&format!(
        "The two medians differ by {:.1e} percentage points, within the {KIT_MEDIAN_TOLERANCE_PCT:.0e} allowed. {}\n\n",
        (own_median - signoff_median).abs(),
        if holds {
            format!("The library median is within the bound of {KIT_MEDIAN_BOUND_PCT} %, so the bound holds.")
        } else {
            format!("The library median is above the bound of {KIT_MEDIAN_BOUND_PCT} %, so the bound does not hold.")
        }
    ));

    out.push_str("## Error by arc class\n\n");
    out.push_str(
        "An entry's class is its quantity (delay from `cell_rise` and `cell_fall`, slew from `rise_transition` and `fall_transition`), its output edge and the sense of its arc in our Liberty. \
         An arc is inverting for `negative_unate`, non-inverting for `positive_unate`, and non-unate where the input pin's timing groups to the output carry both senses. \
         Every bin holds its lower edge and not its upper one (an error of exactly 2 % is counted from 2 to 5 %).\n\n",
    );
    out.push_str(&format!("| quantity | output edge | sense | {} | entries | median |\n", labels.join(" | ")));
    out.push_str(&format!("|---|---|---|{}---|---|\n", "---|".repeat(labels.len())));
    for row in &class_rows {
        out.push_str(row);
    }
    out.push_str(&format!("| library | | | {}\n\n", histogram_row(&library)));
    out.push_str("Each class with entries has a bar plot of the same bins:\n\n");
    for (path, _) in &plots {
        out.push_str(&format!("- `{}`\n", path.display()));
    }

    out.push_str("\n## Arcs verdict per cell\n\n");
    out.push_str(&format!(
        "The table counts signoff's arcs items (delay, slew, capacitance, leakage and energy) of each cell, next to the cell's kit entries. Signoff's arcs check as a whole was {arcs_status}.\n\n"
    ));
    out.push_str("| cell | arcs items passed | failed | kit entries | kit median error |\n|---|---|---|---|---|\n");
    for row in &cell_rows {
        out.push_str(row);
    }

    out.push_str(&build_time_table(&first, &rerun));
    out.push_str("\nThe first build is cold only where `build/cache` was empty, which the started and cached counts show.\n");

    Ok(KitReport { text: out, plots, median_pct: own_median, entries: library.entries })
}
