use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::build::{build_time_table, pick_summary, BuildSummary};
use super::classes::{errors_by_class, read_senses, ArcClass, Senses};
use super::commit_stamp;
use super::histogram::{bin_labels, histogram, median, Histogram};
use super::plot::bar_plot;
use super::signoff::{
    arc_items, check_kit_median, entries_by_flavour, parse_reference, read_json, ReferenceEntry, KIT_MEDIAN_TOLERANCE_PCT,
};
use crate::error::io_error;
use crate::{fail, Error, Result};

/// Bound on the library median of the kit errors for extracted netlists, in percent.
pub const KIT_MEDIAN_BOUND_PCT: f64 = 10.0;

/// Where `ubage report kit` reads and writes. `liberty` and `out` may hold `{flavour}`, which each
/// flavour's report fills in, and `out` must hold it when there are several flavours.
#[derive(Debug, Clone)]
pub struct KitInputs {
    pub signoff: PathBuf,
    pub liberty: PathBuf,
    pub first: PathBuf,
    pub rerun: PathBuf,
    pub flavours: Vec<String>,
    pub out: PathBuf,
    pub plots: PathBuf,
}

fn fill_flavour(template: &Path, flavour: &str) -> Result<PathBuf> {
    let Some(text) = template.to_str() else {
        fail!("{}: not a UTF-8 path, so {{flavour}} cannot be filled in", template.display());
    };
    Ok(PathBuf::from(text.replace("{flavour}", flavour)))
}

impl KitInputs {
    pub fn command(&self) -> String {
        // one flavour shows its paths filled in, as the single-flavour command always did
        let shown = |path: &Path| match self.flavours.as_slice() {
            [flavour] => path.display().to_string().replace("{flavour}", flavour),
            _ => path.display().to_string(),
        };
        format!(
            "ubage report kit --signoff {} --liberty {} --first {} --rerun {} --flavour {} --out {} --plots {}",
            self.signoff.display(),
            shown(&self.liberty),
            self.first.display(),
            self.rerun.display(),
            self.flavours.join(","),
            shown(&self.out),
            self.plots.display()
        )
    }

    pub fn liberty_of(&self, flavour: &str) -> Result<PathBuf> {
        fill_flavour(&self.liberty, flavour)
    }

    pub fn out_of(&self, flavour: &str) -> Result<PathBuf> {
        fill_flavour(&self.out, flavour)
    }

    fn check_flavours(&self) -> Result<()> {
        if self.flavours.is_empty() {
            fail!("no flavour to report");
        }
        for (index, flavour) in self.flavours.iter().enumerate() {
            if self.flavours[..index].contains(flavour) {
                fail!("flavour {flavour} is named twice");
            }
        }
        if self.flavours.len() > 1 && !self.out.to_string_lossy().contains("{flavour}") {
            fail!("{}: several flavours need {{flavour}} in the report name", self.out.display());
        }
        Ok(())
    }
}

/// One flavour's kit report, with its own median and the median of the whole CSV.
#[derive(Debug, Clone)]
pub struct KitReport {
    pub flavour: String,
    pub out: PathBuf,
    pub text: String,
    pub plots: Vec<(PathBuf, String)>,
    pub median_pct: f64,
    pub entries: usize,
    pub whole_median_pct: f64,
    pub whole_entries: usize,
}

impl KitReport {
    pub fn check_bound(&self) -> Result<()> {
        if !(self.median_pct <= KIT_MEDIAN_BOUND_PCT) {
            fail!(
                "library median of the kit errors of flavour {} is {:.4} %, above the bound of {KIT_MEDIAN_BOUND_PCT} %",
                self.flavour,
                self.median_pct
            );
        }
        if !(self.whole_median_pct <= KIT_MEDIAN_BOUND_PCT) {
            fail!(
                "median of the kit errors over the whole CSV is {:.4} %, above the bound of {KIT_MEDIAN_BOUND_PCT} %",
                self.whole_median_pct
            );
        }
        Ok(())
    }
}

/// One flavour's inputs and its rows of the CSV.
struct Flavour {
    name: String,
    liberty: PathBuf,
    senses: Senses,
    first: BuildSummary,
    rerun: BuildSummary,
    entries: Vec<ReferenceEntry>,
}

/// The signoff run and the figures over the whole CSV, shared by every flavour's report.
struct Whole {
    report: serde_json::Value,
    report_path: PathBuf,
    csv_path: PathBuf,
    verdict: String,
    entries: usize,
    median_pct: f64,
    signoff_median_pct: f64,
}

fn histogram_row(histogram: &Histogram) -> String {
    let counts: Vec<String> = histogram.counts.iter().map(usize::to_string).collect();
    let median = match histogram.median {
        Some(value) => format!("{value:.2} %"),
        None => "none".into(),
    };
    format!("{} | {} | {} |", counts.join(" | "), histogram.entries, median)
}

/// `reports/kit_tt_FLAVOUR.md` and its plots for each flavour of a signoff run, from the run, our
/// Liberty of each flavour and two build summaries.
pub fn report(inputs: &KitInputs) -> Result<Vec<KitReport>> {
    inputs.check_flavours()?;
    let report_path = inputs.signoff.join("report.json");
    let report = read_json(&report_path)?;
    let csv_path = inputs.signoff.join("models").join("reference.tt.csv");
    let csv = std::fs::read_to_string(&csv_path).map_err(|e| io_error(&csv_path, e))?;
    let entries = parse_reference(&csv, &csv_path)?;
    let mut flavours = Vec::new();
    for name in &inputs.flavours {
        let liberty = inputs.liberty_of(name)?;
        let text = std::fs::read_to_string(&liberty).map_err(|e| io_error(&liberty, e))?;
        let senses = read_senses(&text, &liberty)?;
        let first = pick_summary(&inputs.first, name)?;
        let rerun = pick_summary(&inputs.rerun, name)?;
        flavours.push(Flavour { name: name.clone(), liberty, senses, first, rerun, entries: Vec::new() });
    }
    let Some(verdict) = report.get("verdict").and_then(|v| v.as_str()) else {
        fail!("{}: no verdict", report_path.display());
    };

    // rows by flavour
    let named: Vec<(&str, &BuildSummary)> = flavours.iter().map(|f| (f.name.as_str(), &f.first)).collect();
    let split = entries_by_flavour(&entries, &named, &inputs.first, &csv_path)?;
    for (flavour, rows) in flavours.iter_mut().zip(split) {
        if let Some(entry) = rows.iter().find(|entry| !flavour.senses.cells.contains(&entry.cell)) {
            fail!(
                "{}: cell {} of flavour {} is not in {}",
                csv_path.display(),
                entry.cell,
                flavour.name,
                flavour.liberty.display()
            );
        }
        flavour.entries = rows;
    }

    // median of the whole CSV, which is signoff's figure
    let all: Vec<f64> = entries.iter().map(ReferenceEntry::error_pct).collect();
    let median_pct = histogram(&all)?.median.expect("entries");
    let signoff_median_pct = check_kit_median(median_pct, &report, &report_path)?;
    let whole = Whole {
        verdict: verdict.to_string(),
        report,
        report_path,
        csv_path,
        entries: entries.len(),
        median_pct,
        signoff_median_pct,
    };

    let stamp = commit_stamp()?;
    let mut reports = Vec::new();
    for flavour in &flavours {
        let others: Vec<(&Flavour, PathBuf)> = flavours
            .iter()
            .filter(|other| other.name != flavour.name && !other.entries.is_empty())
            .map(|other| Ok((other, inputs.out_of(&other.name)?)))
            .collect::<Result<_>>()?;
        reports.push(flavour_report(inputs, flavour, &others, &whole, &stamp)?);
    }
    Ok(reports)
}

fn flavour_report(inputs: &KitInputs, flavour: &Flavour, others: &[(&Flavour, PathBuf)], whole: &Whole, stamp: &str) -> Result<KitReport> {
    let name = flavour.name.as_str();
    let csv_path = &whole.csv_path;
    let report_path = &whole.report_path;

    // classes and medians
    let mut by_cell: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for entry in &flavour.entries {
        by_cell.entry(entry.cell.as_str()).or_default().push(entry.error_pct());
    }
    let by_class =
        errors_by_class(&flavour.entries, &flavour.senses).map_err(|e| Error(format!("{}: {}", csv_path.display(), e)))?;
    let all: Vec<f64> = flavour.entries.iter().map(ReferenceEntry::error_pct).collect();
    let library = histogram(&all)?;
    let Some(own_median) = library.median else {
        fail!("{}: no entry of flavour {name}", csv_path.display());
    };
    let holds = own_median <= KIT_MEDIAN_BOUND_PCT;
    let whole_holds = whole.median_pct <= KIT_MEDIAN_BOUND_PCT;

    // cells
    let mut cell_rows = Vec::new();
    for cell in &flavour.first.cells {
        let counts = arc_items(&whole.report, cell, "tt", report_path)?;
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
    let Some(arcs_status) = whole.report.pointer("/checks/arcs/status").and_then(|v| v.as_str()) else {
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
                "{} ({name}, tt): {} entries, median {:.2} %",
                class.label(),
                counts.entries,
                counts.median.expect("entries")
            );
            let path = inputs.plots.join(format!("kit_tt_{name}_{}.svg", class.slug()));
            plots.push((path, bar_plot(&title, &counts)));
        }
    }

    let labels = bin_labels();
    let mut out = String::new();
    out.push_str(&format!("# Kit comparison of the tt view, {name} cells\n\n"));
    out.push_str(&format!(
        "Written by `ubage report kit` at commit {stamp} from the signoff run in `{}`, with the command\n\n    {}\n\n",
        inputs.signoff.display(),
        inputs.command()
    ));
    out.push_str(&format!(
        "Each entry of signoff's `models/reference.tt.csv` is one value of a delay or slew table of `{}` next to the same entry of the kit's Liberty, and its error is |own - kit| / |kit| in percent. \
         The signoff verdict of that run was {}.\n\n",
        flavour.liberty.display(),
        whole.verdict
    ));

    // a CSV of one flavour keeps the single-flavour wording
    if others.is_empty() {
        out.push_str("## Library median\n\n");
        out.push_str("| figure | value |\n|---|---|\n");
        out.push_str(&format!("| entries | {} |\n", library.entries));
        out.push_str(&format!("| median, our count | {own_median:.6} % |\n"));
        out.push_str(&format!("| median, signoff's `kit_median_error_tt_plain_pct` | {:.6} % |\n", whole.signoff_median_pct));
        out.push_str(&format!("| bound for extracted netlists | {KIT_MEDIAN_BOUND_PCT} % |\n\n"));
        out.push_str(&format!(
            "The two medians differ by {:.1e} percentage points, within the {KIT_MEDIAN_TOLERANCE_PCT:.0e} allowed. {}\n\n",
            (own_median - whole.signoff_median_pct).abs(),
            if holds {
                format!("The library median is within the bound of {KIT_MEDIAN_BOUND_PCT} %, so the bound holds.")
            } else {
                format!("The library median is above the bound of {KIT_MEDIAN_BOUND_PCT} %, so the bound does not hold.")
            }
        ));
    } else {
        let other_text: Vec<String> = others
            .iter()
            .map(|(other, path)| format!("{} entries of flavour {} (reported in `{}`)", other.entries.len(), other.name, path.display()))
            .collect();
        let names: Vec<&str> = inputs
            .flavours
            .iter()
            .map(String::as_str)
            .filter(|listed| *listed == name || others.iter().any(|(other, _)| other.name == *listed))
            .collect();
        out.push_str(&format!(
            "The CSV `{}` holds {} entries of flavour {name}, and also {}. Signoff's figure is the median over all {} entries.\n\n",
            csv_path.display(),
            library.entries,
            other_text.join(" and "),
            whole.entries
        ));

        out.push_str("## Medians\n\n");
        out.push_str("| figure | value |\n|---|---|\n");
        out.push_str(&format!("| entries of {name} | {} |\n", library.entries));
        out.push_str(&format!("| median of {name}, our count | {own_median:.6} % |\n"));
        out.push_str(&format!("| entries of the whole CSV ({}) | {} |\n", names.join(", "), whole.entries));
        out.push_str(&format!("| median of the whole CSV, our count | {:.6} % |\n", whole.median_pct));
        out.push_str(&format!(
            "| median of the whole CSV, signoff's `kit_median_error_tt_plain_pct` | {:.6} % |\n",
            whole.signoff_median_pct
        ));
        out.push_str(&format!("| bound for extracted netlists | {KIT_MEDIAN_BOUND_PCT} % |\n\n"));
        let place = |within: bool| if within { "within" } else { "above" };
        out.push_str(&format!(
            "Our median of the whole CSV and signoff's differ by {:.1e} percentage points, within the {KIT_MEDIAN_TOLERANCE_PCT:.0e} allowed. \
             The {name} median is {} the bound of {KIT_MEDIAN_BOUND_PCT} % and the median of the whole CSV is {} it, so the bound {}.\n\n",
            (whole.median_pct - whole.signoff_median_pct).abs(),
            place(holds),
            place(whole_holds),
            if holds && whole_holds { "holds" } else { "does not hold" }
        ));
    }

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
        "The table counts signoff's arcs items (delay, slew, leakage and energy, and no capacitance, whose definition the configuration states) of each cell, next to the cell's kit entries. Signoff's arcs check as a whole was {arcs_status}.\n\n"
    ));
    out.push_str("| cell | arcs items passed | failed | kit entries | kit median error |\n|---|---|---|---|---|\n");
    for row in &cell_rows {
        out.push_str(row);
    }

    out.push_str(&build_time_table(&flavour.first, &flavour.rerun));
    out.push_str("\nThe first build is cold only where `build/cache` was empty, which the started and cached counts show.\n");

    Ok(KitReport {
        flavour: name.to_string(),
        out: inputs.out_of(name)?,
        text: out,
        plots,
        median_pct: own_median,
        entries: library.entries,
        whole_median_pct: whole.median_pct,
        whole_entries: whole.entries,
    })
}
