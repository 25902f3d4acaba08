use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::error::io_error;
use crate::liberty::read::text_value;
use crate::{fail, Error, Result};

pub mod comparison;
pub mod shift_proof;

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
}

/// One row of signoff's `models/reference.CORNER.csv`: our table entry and the kit's.
#[derive(Debug, Clone, PartialEq)]
pub struct ReferenceEntry {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl ReferenceEntry {
    /// Error against the kit in percent of the kit's value.
    pub fn error_pct(&self) -> f64 {
        (self.own_ps - self.kit_ps).abs() / self.kit_ps.abs() * 100.0
    }
}

pub fn parse_reference(text: &str, path: &Path) -> Result<Vec<ReferenceEntry>> {
    let mut lines = text.lines().enumerate();
    let Some((_, header)) = lines.next() else {
        fail!("{}: empty file", path.display());
    };
    let columns: Vec<&str> = header.split(',').map(str::trim).collect();
    let column = |name: &str| -> Result<usize> {
        columns
            .iter()
            .position(|c| *c == name)
            .ok_or_else(|| Error(format!("{}: no column {}", path.display(), name)))
    };
    let (cell, arc, table, index, own, kit) =
        (column("cell")?, column("arc")?, column("table")?, column("index")?, column("own_ps")?, column("kit_ps")?);
    let mut entries = Vec::new();
    for (number, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let garbled = || Error(format!("{}:{}: cannot read row '{}'", path.display(), number + 1, line));
        if fields.len() != columns.len() {
            return Err(garbled());
        }
        let number_at = |index: usize| fields[index].parse::<f64>().ok().filter(|v| v.is_finite());
        let (Some(own_ps), Some(kit_ps)) = (number_at(own), number_at(kit)) else {
            return Err(garbled());
        };
        if kit_ps == 0.0 {
            return Err(garbled());
        }
        entries.push(ReferenceEntry {
            cell: fields[cell].to_string(),
            arc: fields[arc].to_string(),
            table: fields[table].to_string(),
            index: fields[index].to_string(),
            own_ps,
            kit_ps,
        });
    }
    if entries.is_empty() {
        fail!("{}: no entries", path.display());
    }
    Ok(entries)
}

/// The least delay (`cell_rise` or `cell_fall` entry) of one cell.
pub fn least_delay<'a>(entries: &'a [ReferenceEntry], cell: &str) -> Option<&'a ReferenceEntry> {
    entries
        .iter()
        .filter(|e| e.cell == cell && e.table.starts_with("cell_"))
        .min_by(|a, b| a.own_ps.partial_cmp(&b.own_ps).expect("finite"))
}

/// Median; the mean of the two middle values for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

fn read_json(path: &Path) -> Result<serde_json::Value> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    serde_json::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))
}

fn read_summaries(path: &Path) -> Result<Vec<BuildSummary>> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    serde_json::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))
}

/// Counts of one cell's items in a signoff check, with the worst table error among gated timing items.
#[derive(Debug, Default, Clone, PartialEq)]
pub struct ItemCounts {
    pub passed: usize,
    pub failed: usize,
    pub worst_pct: Option<f64>,
    pub worst_item: String,
}

pub fn arc_items(report: &serde_json::Value, cell: &str, corner: &str, path: &Path) -> Result<ItemCounts> {
    let Some(items) = report.pointer("/checks/arcs/items").and_then(|v| v.as_array()) else {
        fail!("{}: no arcs items", path.display());
    };
    let prefix = format!("{cell}/{corner}/");
    let mut counts = ItemCounts::default();
    for item in items {
        let name = item.get("name").and_then(|v| v.as_str()).unwrap_or_default();
        if !name.starts_with(&prefix) {
            continue;
        }
        match item.get("status").and_then(|v| v.as_str()) {
            Some("pass") => counts.passed += 1,
            Some(_) => counts.failed += 1,
            None => fail!("{}: arcs item {} has no status", path.display(), name),
        }
        let table = item.get("table_ps").and_then(|v| v.as_f64());
        let simulated = item.get("ngspice_ps").and_then(|v| v.as_array());
        // signoff lists the side states' range, and a table without `when` holds the slowest of them
        if let (Some(table), Some(simulated)) = (table, simulated) {
            let mut slowest: Option<f64> = None;
            for value in simulated {
                let Some(value) = value.as_f64().filter(|v| v.is_finite()) else {
                    fail!("{}: arcs item {} has a garbled ngspice_ps", path.display(), name);
                };
                slowest = Some(slowest.map_or(value, |s: f64| s.max(value)));
            }
            let Some(value) = slowest else {
                fail!("{}: arcs item {} has an empty ngspice_ps", path.display(), name);
            };
            let error = (table - value).abs() / value.abs() * 100.0;
            if counts.worst_pct.is_none_or(|worst| error > worst) {
                counts.worst_pct = Some(error);
                counts.worst_item = name[prefix.len()..].to_string();
            }
        }
    }
    if counts.passed + counts.failed == 0 {
        fail!("{}: no arcs item for {} at {}", path.display(), cell, corner);
    }
    Ok(counts)
}

fn git(arguments: &[&str]) -> Result<String> {
    let output = std::process::Command::new("git")
        .args(arguments)
        .output()
        .map_err(|e| Error(format!("git {}: {}", arguments.join(" "), e)))?;
    if !output.status.success() {
        fail!("git {} failed", arguments.join(" "));
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

/// Build time section: run counts, CPU and wall time of the cold build and its warm rerun.
fn build_time_table(first: &BuildSummary, rerun: &BuildSummary) -> String {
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
        let (per_delay, per_arc_state, verdict) = match (summary.delay_run_seconds(), summary.arc_state_seconds()) {
            (Some(run), Some(arc_state)) => (
                format!("{run:.2} s"),
                format!("{arc_state:.1} s"),
                if arc_state < ARC_STATE_BUDGET_SECONDS { "met" } else { "missed" }.to_string(),
            ),
            _ => ("no run started".into(), "0.0 s from the cache".into(), "no run to judge".into()),
        };
        out.push_str(&format!(
            "| {name} | {per_run} | {per_delay} | {per_arc_state} | {verdict} (under {ARC_STATE_BUDGET_SECONDS} s) |\n"
        ));
    }
    out
}

/// Comparison with the previous decks, quoted from the summary of `ubage compare`.
pub fn comparison_text(path: &Path) -> Result<String> {
    let summary = comparison::read_summary(path)?;
    let command = summary.command.as_deref().unwrap_or("a command it does not name");
    let commit = |commit: &Option<String>| commit.clone().unwrap_or_else(|| "an unnamed commit".into());
    Ok(format!(
        "\n## Comparison with the previous decks\n\n\
         `{command}` characterised this view with the decks of {} and of {}, and `ubage compare` compared {} entries of the two libraries (`{}`). \
         The largest delay or slew difference is {:.2} % ({}), and the largest in time is {:.2} ps ({}). \
         Internal energy moved by up to {:.4} in the library's energy unit ({}), and by up to {:.2} % of an entry ({}), where entries near zero weigh most. \
         Pin capacitance moved by up to {:.2} % ({}).\n",
        commit(&summary.old_commit),
        commit(&summary.new_commit),
        summary.entries,
        path.with_extension("md").display(),
        summary.worst_delay_slew_pct,
        summary.worst_delay_slew_pct_entry,
        summary.worst_delay_slew_ps,
        summary.worst_delay_slew_ps_entry,
        summary.worst_energy,
        summary.worst_energy_entry,
        summary.worst_energy_pct,
        summary.worst_energy_pct_entry,
        summary.worst_capacitance_pct,
        summary.worst_capacitance_pct_entry,
    ))
}

/// The short commit, and whether tracked files outside `reports/` differ from it. Reports are left out
/// because a test run rewrites them before the last one is written.
pub fn commit_stamp() -> Result<String> {
    let commit = git(&["rev-parse", "--short", "HEAD"])?;
    let dirty = !git(&["status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"])?.is_empty();
    Ok(if dirty { format!("{commit} with uncommitted changes") } else { commit })
}

/// `reports/fresh_tt_FLAVOUR.md` from a signoff run and the summaries of a first build and its rerun.
pub fn fresh(signoff: &Path, first: &Path, rerun: &Path, flavour: &str, comparison: &Path) -> Result<String> {
    let report_path = signoff.join("report.json");
    let report = read_json(&report_path)?;
    let csv_path = signoff.join("models").join("reference.tt.csv");
    let csv = std::fs::read_to_string(&csv_path).map_err(|e| io_error(&csv_path, e))?;
    let entries = parse_reference(&csv, &csv_path)?;
    let first = pick_summary(first, flavour)?;
    let rerun = pick_summary(rerun, flavour)?;
    let Some(verdict) = report.get("verdict").and_then(|v| v.as_str()) else {
        fail!("{}: no verdict", report_path.display());
    };
    let reference_items = report
        .pointer("/checks/reference/items")
        .and_then(|v| v.as_array())
        .ok_or_else(|| Error(format!("{}: no reference items", report_path.display())))?;
    let reference_status: Vec<String> = reference_items
        .iter()
        .map(|item| {
            format!(
                "{} {}",
                item.get("name").and_then(|v| v.as_str()).unwrap_or("?"),
                item.get("status").and_then(|v| v.as_str()).unwrap_or("?")
            )
        })
        .collect();

    let all: Vec<f64> = entries.iter().map(ReferenceEntry::error_pct).collect();
    let own_median = median(&all).expect("entries");
    let signoff_median = check_kit_median(own_median, &report, &report_path)?;
    let mut by_cell: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for entry in &entries {
        by_cell.entry(entry.cell.as_str()).or_default().push(entry.error_pct());
    }

    let stamp = commit_stamp()?;
    let mut out = String::new();
    out.push_str(&format!("# Fresh tt view, {flavour} cells\n\n"));
    out.push_str(&format!(
        "Written by `ubage report fresh` from the `signoff run signoff/ubage.toml` of `make test` at commit {stamp}. \
         Every table was characterised by `ubage build` in ngspice on the kit's extracted netlists, and signoff simulated the same netlists again.\n\n"
    ));
    out.push_str(&format!("The signoff verdict of that run was {verdict}, and its reference items were: {}.\n\n", reference_status.join(", ")));

    out.push_str("## Cells\n\n");
    out.push_str("| cell | arcs items passed | failed | worst table error against ngspice's slowest side state | kit entries | kit median error | least delay |\n");
    out.push_str("|---|---|---|---|---|---|---|\n");
    for cell in &first.cells {
        let counts = arc_items(&report, cell, "tt", &report_path)?;
        let Some(errors) = by_cell.get(cell.as_str()) else {
            fail!("{}: no kit entry for {}", csv_path.display(), cell);
        };
        let worst = match counts.worst_pct {
            Some(pct) => format!("{pct:.2} % ({})", counts.worst_item),
            None => "none gated".into(),
        };
        let least = least_delay(&entries, cell).expect("a cell with entries has delays");
        out.push_str(&format!(
            "| {} | {} | {} | {} | {} | {:.2} % | {:.2} ps ({} {}, entry {}) |\n",
            cell,
            counts.passed,
            counts.failed,
            worst,
            errors.len(),
            median(errors).expect("entries"),
            least.own_ps,
            least.arc,
            least.table,
            least.index
        ));
    }
    out.push_str(&format!(
        "\nThe kit median error of the library is {signoff_median:.2} % over {} delay and slew entries (signoff's figure `kit_median_error_tt_plain_pct`; bound 10 % for extracted netlists). \
         Our own median of signoff's `models/reference.tt.csv` is {own_median:.2} %. \
         The least delay is the smallest `cell_rise` or `cell_fall` entry, with its slew and load indices counted from 0.\n",
        entries.len()
    ));

    out.push_str(&build_time_table(&first, &rerun));
    out.push_str(&cost_text(&first, &rerun));
    out.push_str(&comparison_text(comparison)?);
    out.push_str(
        "\nThe first build is cold only where `build/cache` was empty, which the started and cached counts show. \
         Capacitance, leakage and internal energy are written so that signoff's rough comparisons have true figures, and they are not the subject of this study.\n",
    );
    Ok(out)
}

/// Upper edges of the kit error bins in percent. Every bin holds its lower edge and not its upper
/// one, and the last bin has no upper edge.
pub const KIT_BIN_EDGES_PCT: [f64; 5] = [1.0, 2.0, 5.0, 10.0, 25.0];

/// Bound on the library median of the kit errors for extracted netlists, in percent.
pub const KIT_MEDIAN_BOUND_PCT: f64 = 10.0;

/// Largest difference between our library median and signoff's, in percentage points.
pub const KIT_MEDIAN_TOLERANCE_PCT: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Slew,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

/// Sense of an arc in our Liberty. A non-unate arc is an input pin whose timing groups to the
/// output carry both senses.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcSense {
    Inverting,
    NonInverting,
    NonUnate,
}

/// Quantity, output edge and sense of a table entry.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcClass {
    pub quantity: Quantity,
    pub edge: Edge,
    pub sense: ArcSense,
}

impl ArcClass {
    pub fn all() -> Vec<ArcClass> {
        let mut classes = Vec::new();
        for quantity in [Quantity::Delay, Quantity::Slew] {
            for edge in [Edge::Rise, Edge::Fall] {
                for sense in [ArcSense::Inverting, ArcSense::NonInverting, ArcSense::NonUnate] {
                    classes.push(ArcClass { quantity, edge, sense });
                }
            }
        }
        classes
    }

    fn words(&self) -> [&'static str; 3] {
        let quantity = match self.quantity {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        };
        let edge = match self.edge {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        };
        let sense = match self.sense {
            ArcSense::Inverting => "inverting",
            ArcSense::NonInverting => "non-inverting",
            ArcSense::NonUnate => "non-unate",
        };
        [quantity, edge, sense]
    }

    /// `delay, rise, inverting`
    pub fn label(&self) -> String {
        self.words().join(", ")
    }

    /// `delay_rise_inverting`, for file names
    pub fn slug(&self) -> String {
        self.words().map(|word| word.replace('-', "_")).join("_")
    }
}

/// Quantity and output edge of a Liberty table name.
pub fn table_kind(table: &str) -> Option<(Quantity, Edge)> {
    match table {
        "cell_rise" => Some((Quantity::Delay, Edge::Rise)),
        "cell_fall" => Some((Quantity::Delay, Edge::Fall)),
        "rise_transition" => Some((Quantity::Slew, Edge::Rise)),
        "fall_transition" => Some((Quantity::Slew, Edge::Fall)),
        _ => None,
    }
}

/// Cell, related pin and output pin of a timing arc.
pub type ArcKey = (String, String, String);

/// The sense of every timing arc of our own Liberty, and the cells it holds.
#[derive(Debug, Clone, Default)]
pub struct Senses {
    pub arcs: BTreeMap<ArcKey, ArcSense>,
    /// the `when` of each conditional timing group, by arc
    pub whens: BTreeMap<ArcKey, Vec<String>>,
    pub cells: Vec<String>,
    pub path: PathBuf,
}

pub fn read_senses(text: &str, path: &Path) -> Result<Senses> {
    let parsed = liberty_parse::parse_lib(text).map_err(|e| {
        let report = e.to_string();
        let report: Vec<&str> = report.lines().take(12).collect();
        Error(format!("{}: Liberty does not parse:\n{}", path.display(), report.join("\n")))
    })?;
    let Some(library) = parsed.0.first() else {
        fail!("{}: no library group", path.display());
    };

    let mut found: BTreeMap<ArcKey, (bool, bool)> = BTreeMap::new();
    let mut whens: BTreeMap<ArcKey, Vec<String>> = BTreeMap::new();
    for (cell_name, cell) in &library.cells {
        for (pin_name, pin) in &cell.pins {
            for timing in pin.groups.iter().filter(|g| g.type_ == "timing") {
                let context = format!("{}: cell {cell_name}, pin {pin_name}", path.display());
                let Some(related) = timing.simple_attributes.get("related_pin").and_then(text_value) else {
                    fail!("{context}: timing group without related_pin");
                };
                let Some(sense) = timing.simple_attributes.get("timing_sense").and_then(text_value) else {
                    fail!("{context}: timing group from {related} without timing_sense");
                };
                let (positive, negative) = match sense {
                    "positive_unate" => (true, false),
                    "negative_unate" => (false, true),
                    "non_unate" => (true, true),
                    other => fail!("{context}: timing group from {related} has timing_sense {other}"),
                };
                if related.split_whitespace().next().is_none() {
                    fail!("{context}: timing group with an empty related_pin");
                }
                let when = timing.simple_attributes.get("when").and_then(text_value);
                for related_pin in related.split_whitespace() {
                    let key = (cell_name.clone(), related_pin.to_string(), pin_name.clone());
                    if let Some(when) = when {
                        whens.entry(key.clone()).or_default().push(when.to_string());
                    }
                    let seen = found.entry(key).or_default();
                    seen.0 |= positive;
                    seen.1 |= negative;
                }
            }
        }
    }

    let arcs = found
        .into_iter()
        .map(|(key, seen)| {
            let sense = match seen {
                (true, true) => ArcSense::NonUnate,
                (true, false) => ArcSense::NonInverting,
                _ => ArcSense::Inverting,
            };
            (key, sense)
        })
        .collect();
    let mut cells: Vec<String> = library.cells.keys().cloned().collect();
    cells.sort();
    Ok(Senses { arcs, whens, cells, path: path.to_path_buf() })
}

/// The arc class of one entry of signoff's reference CSV (`arc` as `A-Y`, or `A-Y@!B` for a group with a `when`).
/// A conditional entry takes the class of its pin, so both groups of an XNOR2 pin count as non-unate.
pub fn classify(entry: &ReferenceEntry, senses: &Senses) -> Result<ArcClass> {
    let Some((quantity, edge)) = table_kind(&entry.table) else {
        fail!("{} {}: table {} is not a delay or slew table", entry.cell, entry.arc, entry.table);
    };
    let (pins, when) = match entry.arc.split_once('@') {
        Some((pins, when)) => (pins, Some(when)),
        None => (entry.arc.as_str(), None),
    };
    let pins = pins.split_once('-').filter(|(from, to)| !from.is_empty() && !to.is_empty() && !to.contains('-'));
    let (Some((related, output)), true) = (pins, when.map_or(true, |w| !w.is_empty())) else {
        fail!("{}: arc {} is not of the form INPUT-OUTPUT or INPUT-OUTPUT@WHEN", entry.cell, entry.arc);
    };
    if !senses.cells.contains(&entry.cell) {
        fail!("{}: no cell {}", senses.path.display(), entry.cell);
    }
    let key = (entry.cell.clone(), related.to_string(), output.to_string());
    let Some(sense) = senses.arcs.get(&key) else {
        fail!("{}: cell {} has no timing group from {} to {}", senses.path.display(), entry.cell, related, output);
    };
    if let Some(when) = when {
        if !senses.whens.get(&key).is_some_and(|listed| listed.iter().any(|w| w == when)) {
            fail!(
                "{}: cell {} has no timing group from {} to {} when \"{}\"",
                senses.path.display(),
                entry.cell,
                related,
                output,
                when
            );
        }
    }
    Ok(ArcClass { quantity, edge, sense: *sense })
}

pub fn errors_by_class(entries: &[ReferenceEntry], senses: &Senses) -> Result<BTreeMap<ArcClass, Vec<f64>>> {
    let mut by_class: BTreeMap<ArcClass, Vec<f64>> = BTreeMap::new();
    for entry in entries {
        by_class.entry(classify(entry, senses)?).or_default().push(entry.error_pct());
    }
    Ok(by_class)
}

/// Error counts per bin of `KIT_BIN_EDGES_PCT`, with the count and median of all.
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub counts: [usize; KIT_BIN_EDGES_PCT.len() + 1],
    pub entries: usize,
    pub median: Option<f64>,
}

pub fn bin_of(error_pct: f64) -> usize {
    KIT_BIN_EDGES_PCT.iter().take_while(|edge| error_pct >= **edge).count()
}

pub fn histogram(errors: &[f64]) -> Result<Histogram> {
    if let Some(bad) = errors.iter().find(|e| !e.is_finite() || **e < 0.0) {
        fail!("error {bad} % cannot be binned");
    }
    let mut counts = [0; KIT_BIN_EDGES_PCT.len() + 1];
    for error in errors {
        counts[bin_of(*error)] += 1;
    }
    Ok(Histogram { counts, entries: errors.len(), median: median(errors) })
}

/// Bin names, from `0 to 1 %` to `25 % and over`.
pub fn bin_labels() -> Vec<String> {
    let mut labels = Vec::new();
    let mut lower = 0.0;
    for edge in KIT_BIN_EDGES_PCT {
        labels.push(format!("{lower} to {edge} %"));
        lower = edge;
    }
    labels.push(format!("{lower} % and over"));
    labels
}

/// Signoff's `kit_median_error_tt_plain_pct`, once it agrees with our own median.
pub fn check_kit_median(own_pct: f64, report: &serde_json::Value, path: &Path) -> Result<f64> {
    let Some(figure) = report.pointer("/figures/kit_median_error_tt_plain_pct") else {
        fail!("{}: no figure kit_median_error_tt_plain_pct", path.display());
    };
    let Some(signoff_pct) = figure.as_f64().filter(|v| v.is_finite()) else {
        fail!("{}: figure kit_median_error_tt_plain_pct is not a number: {}", path.display(), figure);
    };
    if !((own_pct - signoff_pct).abs() <= KIT_MEDIAN_TOLERANCE_PCT) {
        fail!(
            "{}: our median of the kit errors, {own_pct} %, differs from signoff's {signoff_pct} % by more than {KIT_MEDIAN_TOLERANCE_PCT} percentage points",
            path.display()
        );
    }
    Ok(signoff_pct)
}

/// One arc class's histogram as a bar plot.
pub fn bar_plot(title: &str, histogram: &Histogram) -> String {
    let (width, height) = (600.0, 320.0);
    let (left, right, top, bottom) = (60.0, 580.0, 50.0, 260.0);
    let tallest = histogram.counts.iter().copied().max().unwrap_or(0).max(1) as f64;
    let slot = (right - left) / histogram.counts.len() as f64;
    let mut svg = String::new();
    svg.push_str(&format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" viewBox=\"0 0 {width} {height}\" font-family=\"sans-serif\" font-size=\"12\">\n"
    ));
    svg.push_str(&format!("<title>{}</title>\n", escape(title)));
    svg.push_str(&format!("<rect width=\"{width}\" height=\"{height}\" fill=\"white\"/>\n"));
    svg.push_str(&format!("<text x=\"{}\" y=\"24\" text-anchor=\"middle\" font-size=\"14\">{}</text>\n", width / 2.0, escape(title)));

    for (bin, (count, label)) in histogram.counts.iter().zip(bin_labels()).enumerate() {
        let bar = (bottom - top) * *count as f64 / tallest;
        let x = left + slot * bin as f64;
        let middle = x + slot / 2.0;
        svg.push_str(&format!(
            "<rect x=\"{:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{:.1}\" fill=\"#4a78a8\"/>\n",
            x + 0.1 * slot,
            bottom - bar,
            0.8 * slot,
            bar
        ));
        svg.push_str(&format!("<text x=\"{middle:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{count}</text>\n", bottom - bar - 4.0));
        svg.push_str(&format!("<text x=\"{middle:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>\n", bottom + 16.0, escape(&label)));
    }

    svg.push_str(&format!("<line x1=\"{left}\" y1=\"{bottom}\" x2=\"{right}\" y2=\"{bottom}\" stroke=\"black\"/>\n"));
    svg.push_str(&format!("<line x1=\"{left}\" y1=\"{top}\" x2=\"{left}\" y2=\"{bottom}\" stroke=\"black\"/>\n"));
    svg.push_str(&format!(
        "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">error against the kit's table entry</text>\n",
        (left + right) / 2.0,
        bottom + 40.0
    ));
    svg.push_str(&format!(
        "<text transform=\"translate(24 {}) rotate(-90)\" text-anchor=\"middle\">entries</text>\n",
        (top + bottom) / 2.0
    ));
    svg.push_str("</svg>\n");
    svg
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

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

fn pick_summary(path: &Path, flavour: &str) -> Result<BuildSummary> {
    read_summaries(path)?
        .into_iter()
        .find(|s| s.view == "tt" && s.flavour == flavour)
        .ok_or_else(|| Error(format!("{}: no tt build of flavour {flavour}", path.display())))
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
pub fn kit(inputs: &KitInputs) -> Result<KitReport> {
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_odd_even_and_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[1.0, 2.0, 3.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[1.0, 2.0, 3.0, 4.0]), Some(2.5));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[1.0, f64::NAN]), None);
    }

    #[test]
    fn reference_rows_read_and_fail() {
        let path = Path::new("reference.tt.csv");
        let text = "cell,arc,timing_type,table,index,own_ps,kit_ps\nX,A-Y,combinational,cell_fall,0 0,11,10\nX,A-Y,combinational,cell_rise,0 1,9,10\nX,A-Y,combinational,cell_rise,0 2,10,8\n";
        let entries = parse_reference(text, path).unwrap();
        let errors: Vec<f64> = entries.iter().map(ReferenceEntry::error_pct).collect();
        // hand count: 10 %, 10 %, 25 %
        assert!((errors[0] - 10.0).abs() < 1e-9 && (errors[1] - 10.0).abs() < 1e-9 && (errors[2] - 25.0).abs() < 1e-9);
        assert_eq!(median(&errors), Some(errors[0]));
        assert_eq!(least_delay(&entries, "X").unwrap().own_ps, 9.0);
        let reversed: Vec<ReferenceEntry> = entries.iter().rev().cloned().collect();
        assert_eq!(least_delay(&reversed, "X").unwrap().index, "0 1");
        assert!(least_delay(&entries, "Y").is_none());

        let missing = "cell,arc,timing_type,table,index,own_ps\nX,A-Y,combinational,cell_fall,0 0,11\n";
        assert!(parse_reference(missing, path).unwrap_err().0.contains("kit_ps"));
        let garbled = "cell,arc,timing_type,table,index,own_ps,kit_ps\nX,A-Y,combinational,cell_fall,0 0,eleven,10\n";
        assert!(parse_reference(garbled, path).unwrap_err().0.contains(":2:"));
        let short = "cell,arc,timing_type,table,index,own_ps,kit_ps\nX,A-Y,combinational,cell_fall\n";
        assert!(parse_reference(short, path).is_err());
        assert!(parse_reference("", path).is_err());
    }

    #[test]
    fn worst_arc_item_in_both_orders() {
        let item = |name: &str, table: f64, simulated: f64| {
            serde_json::json!({"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [simulated]})
        };
        let a = item("X/tt/delay/A-Y/fall", 10.2, 10.0);
        let b = item("X/tt/delay/A-Y/rise", 20.0, 20.8);
        for items in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let report = serde_json::json!({"checks": {"arcs": {"items": items}}});
            let counts = arc_items(&report, "X", "tt", Path::new("report.json")).unwrap();
            assert_eq!(counts.passed, 2);
            assert_eq!(counts.worst_item, "delay/A-Y/rise");
            assert!((counts.worst_pct.unwrap() - 0.8 / 20.8 * 100.0).abs() < 1e-9);
        }
        let states = serde_json::json!({"name": "X/tt/delay/B-Y/rise", "status": "pass", "table_ps": 55.0, "ngspice_ps": [40.0, 55.5]});
        let report = serde_json::json!({"checks": {"arcs": {"items": [states]}}});
        let counts = arc_items(&report, "X", "tt", Path::new("report.json")).unwrap();
        assert!((counts.worst_pct.unwrap() - 0.5 / 55.5 * 100.0).abs() < 1e-9);
        let empty = serde_json::json!({"name": "X/tt/delay/B-Y/rise", "status": "pass", "table_ps": 55.0, "ngspice_ps": []});
        let report = serde_json::json!({"checks": {"arcs": {"items": [empty]}}});
        assert!(arc_items(&report, "X", "tt", Path::new("report.json")).is_err());
        let report = serde_json::json!({"checks": {"arcs": {"items": []}}});
        assert!(arc_items(&report, "X", "tt", Path::new("report.json")).is_err());
        assert!(arc_items(&serde_json::json!({}), "X", "tt", Path::new("report.json")).is_err());
    }
}
