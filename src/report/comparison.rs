use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::error::io_error;
use crate::liberty::compare::{compare, Comparison, Quantity, Worst};
use crate::{fail, Error, Result};

/// Where `ubage compare` reads and writes, and what made the two libraries.
#[derive(Debug, Clone)]
pub struct Inputs {
    pub old: PathBuf,
    pub new: PathBuf,
    pub out: PathBuf,
    pub summary: PathBuf,
    pub old_commit: Option<String>,
    pub new_commit: Option<String>,
    /// the command that built both libraries
    pub command: Option<String>,
}

impl Inputs {
    pub fn command_line(&self) -> String {
        let mut line = format!(
            "ubage compare --old {} --new {} --out {} --summary {}",
            self.old.display(),
            self.new.display(),
            self.out.display(),
            self.summary.display()
        );
        for (flag, value) in [("--old-commit", &self.old_commit), ("--new-commit", &self.new_commit), ("--command", &self.command)] {
            if let Some(value) = value {
                line.push_str(&format!(" {flag} '{}'", value.replace('\'', "'\\''")));
            }
        }
        line
    }
}

/// The figures that other reports quote, as written to the JSON summary.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Summary {
    pub old: PathBuf,
    pub new: PathBuf,
    // null is allowed, and a missing field is still an error
    #[serde(deserialize_with = "Option::deserialize")]
    pub old_commit: Option<String>,
    #[serde(deserialize_with = "Option::deserialize")]
    pub new_commit: Option<String>,
    #[serde(deserialize_with = "Option::deserialize")]
    pub command: Option<String>,
    pub entries: usize,
    pub worst_delay_slew_pct: f64,
    pub worst_delay_slew_pct_entry: String,
    pub worst_delay_slew_ps: f64,
    pub worst_delay_slew_ps_entry: String,
    pub worst_energy_pct: f64,
    pub worst_energy_pct_entry: String,
    /// in the library's energy unit (capacitive_load_unit times a volt squared)
    pub worst_energy: f64,
    pub worst_energy_entry: String,
    pub worst_capacitance_pct: f64,
    pub worst_capacitance_pct_entry: String,
}

pub fn read_summary(path: &Path) -> Result<Summary> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    let summary: Summary = serde_json::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
    let figures = [
        summary.worst_delay_slew_pct,
        summary.worst_delay_slew_ps,
        summary.worst_energy_pct,
        summary.worst_energy,
        summary.worst_capacitance_pct,
    ];
    if figures.iter().any(|v| !v.is_finite() || *v < 0.0) || summary.entries == 0 {
        fail!("{}: a worst figure is negative or not finite, or no entry was compared", path.display());
    }
    Ok(summary)
}

/// The markdown report, its JSON summary and the comparison they were written from.
#[derive(Debug, Clone)]
pub struct Written {
    pub text: String,
    pub summary: Summary,
    pub comparison: Comparison,
}

fn worst_of(comparison: &Comparison, quantities: &[Quantity]) -> (Worst, Worst) {
    let figures = comparison.worst(quantities);
    (figures.percent.expect("every quantity has entries"), figures.absolute.expect("every quantity has entries"))
}

pub fn report(inputs: &Inputs) -> Result<Written> {
    let comparison = compare(&inputs.old, &inputs.new)?;
    let timing = [Quantity::Delay, Quantity::Slew];
    let (timing_pct, timing_ps) = worst_of(&comparison, &timing);
    let (energy_pct, energy) = worst_of(&comparison, &[Quantity::Energy]);
    let (capacitance_pct, _) = worst_of(&comparison, &[Quantity::Capacitance]);
    let timing_entries = comparison.worst(&timing).entries;

    let summary = Summary {
        old: inputs.old.clone(),
        new: inputs.new.clone(),
        old_commit: inputs.old_commit.clone(),
        new_commit: inputs.new_commit.clone(),
        command: inputs.command.clone(),
        entries: comparison.entries(),
        worst_delay_slew_pct: timing_pct.value,
        worst_delay_slew_pct_entry: timing_pct.entry.text(),
        worst_delay_slew_ps: timing_ps.value,
        worst_delay_slew_ps_entry: timing_ps.entry.text(),
        worst_energy_pct: energy_pct.value,
        worst_energy_pct_entry: energy_pct.entry.text(),
        worst_energy: energy.value,
        worst_energy_entry: energy.entry.text(),
        worst_capacitance_pct: capacitance_pct.value,
        worst_capacitance_pct_entry: capacitance_pct.entry.text(),
    };

    let at = |commit: &Option<String>| commit.as_ref().map(|c| format!(" (ubage at {c})")).unwrap_or_default();
    let mut out = String::new();
    out.push_str(&format!("# Liberty comparison of {}\n\n", comparison.library));
    out.push_str(&format!(
        "Written by `ubage compare` from the old Liberty `{}`{} and the new Liberty `{}`{}.\n\n",
        inputs.old.display(),
        at(&inputs.old_commit),
        inputs.new.display(),
        at(&inputs.new_commit)
    ));
    if let Some(command) = &inputs.command {
        out.push_str(&format!("Both libraries were built by `{command}`, and this report by\n\n"));
    } else {
        out.push_str("The report was written by\n\n");
    }
    out.push_str(&format!("    {}\n\n", inputs.command_line()));
    out.push_str(&format!(
        "Every entry of the matched tables and every input pin capacitance is compared, {} in all, and leakage, area and max_capacitance are not. A difference in percent is |new - old| / |old| × 100, \
         and the absolute difference is in ps for delay and slew (the library's time_unit is {}) and in the library's own unit for energy and capacitance. \
         An entry is named by its arc or pin, its table and its index_1 and index_2 values.\n\n",
        summary.entries, comparison.time_unit
    ));
    out.push_str(&format!(
        "Over the {timing_entries} delay and slew entries, the worst difference is {:.3} % at {} and the worst absolute difference is {:.3} ps at {}.\n",
        timing_pct.value,
        timing_pct.entry.text(),
        timing_ps.value,
        timing_ps.entry.text()
    ));

    for quantity in Quantity::ALL {
        let unit = match quantity {
            Quantity::Delay | Quantity::Slew => "ps",
            Quantity::Energy | Quantity::Capacitance => "library unit",
        };
        let mut title = quantity.name().to_string();
        title[..1].make_ascii_uppercase();
        out.push_str(&format!("\n## {title}\n\n"));
        if quantity == Quantity::Energy {
            out.push_str(
                "Internal energy changes sign within some tables, so an entry near zero can show a large percent with a small absolute difference.\n\n",
            );
        }
        out.push_str(&format!("| cell | entries | worst | at | worst absolute ({unit}) | at |\n|---|---|---|---|---|---|\n"));
        for cell in comparison.cells.keys() {
            let figures = comparison.figures(cell, quantity);
            match (&figures.percent, &figures.absolute) {
                (Some(percent), Some(absolute)) => out.push_str(&format!(
                    "| {cell} | {} | {:.3} % | {} | {:.4} | {} |\n",
                    figures.entries, percent.value, percent.entry.place, absolute.value, absolute.entry.place
                )),
                _ => out.push_str(&format!("| {cell} | 0 | none | | none | |\n")),
            }
        }
    }

    Ok(Written { text: out, summary, comparison })
}
