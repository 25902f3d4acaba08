use std::collections::BTreeMap;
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

/// The short commit, and whether tracked files outside `reports/` differ from it. Reports are left out
/// because a test run rewrites them before the last one is written.
pub fn commit_stamp() -> Result<String> {
    let commit = git(&["rev-parse", "--short", "HEAD"])?;
    let dirty = !git(&["status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"])?.is_empty();
    Ok(if dirty { format!("{commit} with uncommitted changes") } else { commit })
}

/// `reports/fresh_tt_FLAVOUR.md` from a signoff run and the summaries of a first build and its rerun.
pub fn fresh(signoff: &Path, first: &Path, rerun: &Path, flavour: &str) -> Result<String> {
    let report_path = signoff.join("report.json");
    let report = read_json(&report_path)?;
    let csv_path = signoff.join("models").join("reference.tt.csv");
    let csv = std::fs::read_to_string(&csv_path).map_err(|e| io_error(&csv_path, e))?;
    let entries = parse_reference(&csv, &csv_path)?;
    let first = read_summaries(first)?;
    let rerun = read_summaries(rerun)?;
    let pick = |list: &[BuildSummary], path: &str| -> Result<BuildSummary> {
        list.iter()
            .find(|s| s.view == "tt" && s.flavour == flavour)
            .cloned()
            .ok_or_else(|| Error(format!("{path}: no tt build of flavour {flavour}")))
    };
    let first = pick(&first, "first build summary")?;
    let rerun = pick(&rerun, "rerun summary")?;
    let Some(signoff_median) = report.pointer("/figures/kit_median_error_tt_plain_pct").and_then(|v| v.as_f64()) else {
        fail!("{}: no figure kit_median_error_tt_plain_pct", report_path.display());
    };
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
    if (own_median - signoff_median).abs() > 1e-6 * signoff_median.max(1.0) {
        fail!(
            "{}: our median of the kit errors, {own_median} %, differs from signoff's {signoff_median} %",
            csv_path.display()
        );
    }

    out.push_str("\n## Build time\n\n");
    out.push_str("| run | workers | ngspice runs started | from the cache | ngspice CPU time | wall time |\n|---|---|---|---|---|---|\n");
    for (name, summary) in [("first", &first), ("rerun", &rerun)] {
        out.push_str(&format!(
            "| {} | {} | {} | {} | {:.1} s | {:.1} s |\n",
            name, summary.jobs, summary.ngspice_runs, summary.cached_runs, summary.cpu_seconds, summary.seconds
        ));
    }
    if first.ngspice_runs > 0 {
        let mean = first.cpu_seconds / first.ngspice_runs as f64;
        out.push_str(&format!(
            "\nA delay run sweeps the seven loads of one arc, side state and slew, and gives the rise and fall tables of one row. \
             The mean CPU time per ngspice run of the first build, truth-table and capacitance runs included, is {mean:.2} s, so one arc and side state (both 7 x 7 tables, seven runs) costs about {:.1} s on one worker against the plan's 4 s for one table.\n",
            7.0 * mean
        ));
    }
    out.push_str(
        "\nThe first build is cold only where `build/cache` was empty, which the started and cached counts show. \
         Capacitance, leakage and internal energy are written so that signoff's rough comparisons have true figures, and they are not the subject of this study.\n",
    );
    Ok(out)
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
