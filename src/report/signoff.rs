use std::path::Path;

use super::build::{read_summaries, BuildSummary};
use crate::error::io_error;
use crate::{fail, Error, Result};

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

/// The fields of one CSV line as Python's csv module writes them: a field that holds a comma or a quote is
/// quoted, and a quote inside it is doubled. A quoted field that runs on to the next line is not closed here,
/// so it fails.
fn csv_fields(line: &str) -> std::result::Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let (mut quoted, mut closed) = (false, false);
    let mut characters = line.chars().peekable();
    while let Some(character) = characters.next() {
        match character {
            '"' if quoted && characters.peek() == Some(&'"') => {
                characters.next();
                field.push('"');
            }
            '"' if quoted => (quoted, closed) = (false, true),
            '"' if field.is_empty() && !closed => quoted = true,
            '"' => return Err(format!("a quote inside field {} that does not open it", fields.len() + 1)),
            ',' if !quoted => {
                let text = std::mem::take(&mut field);
                fields.push(if closed { text } else { text.trim().to_string() });
                closed = false;
            }
            _ if closed => return Err(format!("{character:?} after the closing quote of field {}", fields.len() + 1)),
            _ => field.push(character),
        }
    }
    if quoted {
        return Err(format!("the quote of field {} is not closed", fields.len() + 1));
    }
    fields.push(if closed { field } else { field.trim().to_string() });
    Ok(fields)
}

pub fn parse_reference(text: &str, path: &Path) -> Result<Vec<ReferenceEntry>> {
    let mut lines = text.lines().enumerate();
    let Some((_, header)) = lines.next() else {
        fail!("{}: empty file", path.display());
    };
    let columns = csv_fields(header).map_err(|e| Error(format!("{}:1: {e} in the header", path.display())))?;
    let column = |name: &str| -> Result<usize> {
        columns
            .iter()
            .position(|c| c == name)
            .ok_or_else(|| Error(format!("{}: no column {}", path.display(), name)))
    };
    let (cell, arc, table, index, own, kit) =
        (column("cell")?, column("arc")?, column("table")?, column("index")?, column("own_ps")?, column("kit_ps")?);
    let mut entries = Vec::new();
    for (number, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let garbled = |reason: String| Error(format!("{}:{}: {reason} in row '{line}'", path.display(), number + 1));
        let fields = csv_fields(line).map_err(garbled)?;
        if fields.len() != columns.len() {
            return Err(garbled(format!("{} fields where the header has {}", fields.len(), columns.len())));
        }
        let number_at = |index: usize| match fields[index].parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(garbled(format!("{} is {:?}, not a finite number", columns[index], fields[index]))),
        };
        let (own_ps, kit_ps) = (number_at(own)?, number_at(kit)?);
        if kit_ps == 0.0 {
            return Err(garbled("kit_ps is 0, which gives no error in percent".into()));
        }
        entries.push(ReferenceEntry {
            cell: fields[cell].clone(),
            arc: fields[arc].clone(),
            table: fields[table].clone(),
            index: fields[index].clone(),
            own_ps,
            kit_ps,
        });
    }
    if entries.is_empty() {
        fail!("{}: no entries", path.display());
    }
    Ok(entries)
}

/// The rows of each named flavour, by the tt cells of its build in `first`. A row of a cell that no named
/// flavour built, or that more than one built, fails, because signoff's median counts every row.
pub fn entries_by_flavour(
    entries: &[ReferenceEntry],
    named: &[(&str, &BuildSummary)],
    first: &Path,
    csv_path: &Path,
) -> Result<Vec<Vec<ReferenceEntry>>> {
    let built = read_summaries(first)?;
    let mut split = vec![Vec::new(); named.len()];
    for entry in entries {
        let owners: Vec<usize> = (0..named.len()).filter(|&i| named[i].1.cells.contains(&entry.cell)).collect();
        match owners.as_slice() {
            [index] => split[*index].push(entry.clone()),
            [] => match built.iter().find(|s| s.view == "tt" && s.cells.contains(&entry.cell)) {
                Some(summary) => fail!(
                    "{}: cell {} is a tt cell of flavour {} in {}, which the report does not name",
                    csv_path.display(),
                    entry.cell,
                    summary.flavour,
                    first.display()
                ),
                None => fail!(
                    "{}: cell {} is not a tt cell of flavour {} in {}",
                    csv_path.display(),
                    entry.cell,
                    named.iter().map(|(flavour, _)| *flavour).collect::<Vec<_>>().join(" or "),
                    first.display()
                ),
            },
            _ => fail!(
                "{}: cell {} is a tt cell of more than one flavour in {}",
                csv_path.display(),
                entry.cell,
                first.display()
            ),
        }
    }
    Ok(split)
}

/// The least delay (`cell_rise` or `cell_fall` entry) of one cell.
pub fn least_delay<'a>(entries: &'a [ReferenceEntry], cell: &str) -> Option<&'a ReferenceEntry> {
    entries
        .iter()
        .filter(|e| e.cell == cell && e.table.starts_with("cell_"))
        .min_by(|a, b| a.own_ps.partial_cmp(&b.own_ps).expect("finite"))
}

pub(super) fn read_json(path: &Path) -> Result<serde_json::Value> {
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

/// One delay or slew item of a cell: the table value and the slowest of ngspice's side states.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingItem {
    /// name after `CELL/CORNER/`
    pub item: String,
    pub table_ps: f64,
    pub slowest_ps: f64,
}

impl TimingItem {
    pub fn error_ps(&self) -> f64 {
        (self.table_ps - self.slowest_ps).abs()
    }

    /// Error in percent of the slowest side state.
    pub fn error_pct(&self) -> f64 {
        self.error_ps() / self.slowest_ps.abs() * 100.0
    }

    /// Whether signoff took the point between grid points rather than on one.
    pub fn between(&self) -> bool {
        self.item.ends_with("/between")
    }
}

struct CellItems {
    passed: usize,
    failed: usize,
    timing: Vec<TimingItem>,
}

fn cell_items(report: &serde_json::Value, cell: &str, corner: &str, path: &Path) -> Result<CellItems> {
    let Some(items) = report.pointer("/checks/arcs/items").and_then(|v| v.as_array()) else {
        fail!("{}: no arcs items", path.display());
    };
    let prefix = format!("{cell}/{corner}/");
    let mut found = CellItems { passed: 0, failed: 0, timing: Vec::new() };
    for item in items {
        let name = item.get("name").and_then(|v| v.as_str()).unwrap_or_default();
        if !name.starts_with(&prefix) {
            continue;
        }
        match item.get("status").and_then(|v| v.as_str()) {
            Some("pass") => found.passed += 1,
            Some(_) => found.failed += 1,
            None => fail!("{}: arcs item {} has no status", path.display(), name),
        }

        // an item with either figure must carry both in full
        let (table, simulated) = (item.get("table_ps"), item.get("ngspice_ps"));
        if table.is_none() && simulated.is_none() {
            continue;
        }
        let Some(table_ps) = table.and_then(|v| v.as_f64()).filter(|v| v.is_finite()) else {
            fail!("{}: arcs item {} has a garbled or missing table_ps", path.display(), name);
        };
        let Some(simulated) = simulated.and_then(|v| v.as_array()) else {
            fail!("{}: arcs item {} has a garbled or missing ngspice_ps", path.display(), name);
        };

        // signoff lists the side states' range, and a table without `when` holds the slowest of them. A delay
        // or slew of exactly 0 ps is a failed measurement, and as the slowest it would give an infinite error.
        let mut slowest: Option<f64> = None;
        for value in simulated {
            let Some(value) = value.as_f64().filter(|v| v.is_finite()) else {
                fail!("{}: arcs item {} has a garbled ngspice_ps", path.display(), name);
            };
            if value == 0.0 {
                fail!(
                    "{}: arcs item {} of cell {cell} at {corner} has an ngspice value of 0 ps, which is no measurement and gives no error in percent",
                    path.display(),
                    &name[prefix.len()..]
                );
            }
            slowest = Some(slowest.map_or(value, |s: f64| s.max(value)));
        }
        let Some(slowest_ps) = slowest else {
            fail!("{}: arcs item {} has an empty ngspice_ps", path.display(), name);
        };
        found.timing.push(TimingItem { item: name[prefix.len()..].to_string(), table_ps, slowest_ps });
    }
    if found.passed + found.failed == 0 {
        fail!("{}: no arcs item for {} at {}", path.display(), cell, corner);
    }
    Ok(found)
}

pub fn arc_items(report: &serde_json::Value, cell: &str, corner: &str, path: &Path) -> Result<ItemCounts> {
    let found = cell_items(report, cell, corner, path)?;
    let worst = WorstError::of(found.timing.iter());
    Ok(ItemCounts {
        passed: found.passed,
        failed: found.failed,
        worst_pct: worst.pct.as_ref().map(|(pct, _)| *pct),
        worst_item: worst.pct.map(|(_, item)| item).unwrap_or_default(),
    })
}

/// The worst error among some timing items, in percent and in ps, each with the item that gives it.
/// On a tie the first item listed stays.
#[derive(Debug, Default, Clone, PartialEq)]
pub struct WorstError {
    pub items: usize,
    pub pct: Option<(f64, String)>,
    pub ps: Option<(f64, String)>,
}

impl WorstError {
    pub fn of<'a>(items: impl Iterator<Item = &'a TimingItem>) -> WorstError {
        let mut worst = WorstError::default();
        for item in items {
            worst.items += 1;
            let (pct, ps) = (item.error_pct(), item.error_ps());
            if worst.pct.as_ref().is_none_or(|(w, _)| pct > *w) {
                worst.pct = Some((pct, item.item.clone()));
            }
            if worst.ps.as_ref().is_none_or(|(w, _)| ps > *w) {
                worst.ps = Some((ps, item.item.clone()));
            }
        }
        worst
    }
}

/// Counts of one cell's arcs items, with the worst timing error on grid points and between them apart.
#[derive(Debug, Default, Clone, PartialEq)]
pub struct SplitCounts {
    pub passed: usize,
    pub failed: usize,
    pub grid: WorstError,
    pub between: WorstError,
}

pub fn arc_items_split(report: &serde_json::Value, cell: &str, corner: &str, path: &Path) -> Result<SplitCounts> {
    let found = cell_items(report, cell, corner, path)?;
    Ok(SplitCounts {
        passed: found.passed,
        failed: found.failed,
        grid: WorstError::of(found.timing.iter().filter(|t| !t.between())),
        between: WorstError::of(found.timing.iter().filter(|t| t.between())),
    })
}

/// Largest difference between our library median and signoff's, in percentage points.
pub const KIT_MEDIAN_TOLERANCE_PCT: f64 = 1e-6;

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::report::histogram::median;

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

    #[test]
    fn grid_and_between_worst_in_both_orders() {
        let item = |name: &str, table: f64, simulated: &[f64]| {
            serde_json::json!({"name": name, "status": "pass", "table_ps": table, "ngspice_ps": simulated})
        };
        // hand count: 1 ps and 5.263 % on fall, 1.5 ps and 4.762 % on rise against its slowest state 31.5 ps
        let fall = item("X/tt_eol_vth/delay/A-Y/fall", 20.0, &[19.0]);
        let rise = item("X/tt_eol_vth/delay/A-Y/rise", 30.0, &[28.0, 31.5]);
        // between: 0.5 ps and 4.762 %, 3 ps and 3.093 %
        let near = item("X/tt_eol_vth/slew/A-Y/fall/between", 10.0, &[10.5]);
        let far = item("X/tt_eol_vth/delay/A-Y/rise/between", 100.0, &[97.0]);
        let capacitance = serde_json::json!({"name": "X/tt_eol_vth/capacitance/A", "status": "fail", "text": "1.5 fF"});
        let forward = vec![fall.clone(), near.clone(), capacitance.clone(), rise.clone(), far.clone()];
        let backward = vec![far, rise, capacitance, near, fall];
        for items in [forward, backward] {
            let report = serde_json::json!({"checks": {"arcs": {"items": items}}});
            let counts = arc_items_split(&report, "X", "tt_eol_vth", Path::new("report.json")).unwrap();
            assert_eq!((counts.passed, counts.failed), (4, 1));
            assert_eq!((counts.grid.items, counts.between.items), (2, 2));
            let (pct, pct_item) = counts.grid.pct.clone().unwrap();
            let (ps, ps_item) = counts.grid.ps.clone().unwrap();
            assert!((pct - 100.0 / 19.0).abs() < 1e-9 && pct_item == "delay/A-Y/fall");
            assert!((ps - 1.5).abs() < 1e-9 && ps_item == "delay/A-Y/rise");
            let (pct, pct_item) = counts.between.pct.clone().unwrap();
            let (ps, ps_item) = counts.between.ps.clone().unwrap();
            assert!((pct - 50.0 / 10.5).abs() < 1e-9 && pct_item == "slew/A-Y/fall/between");
            assert!((ps - 3.0).abs() < 1e-9 && ps_item == "delay/A-Y/rise/between");
        }

        let report = serde_json::json!({"checks": {"arcs": {"items": [item("X/tt_eol_vth/delay/A-Y/fall", 20.0, &[19.0])]}}});
        let counts = arc_items_split(&report, "X", "tt_eol_vth", Path::new("report.json")).unwrap();
        assert_eq!(counts.between, WorstError::default());
        assert!(arc_items_split(&report, "X", "tt_eol_step", Path::new("report.json")).is_err());
    }

    #[test]
    fn garbled_timing_figures_fail() {
        let garbled = [
            serde_json::json!({"name": "X/tt/delay/A-Y/fall", "status": "pass", "table_ps": 20.0, "ngspice_ps": [19.0, "fast"]}),
            serde_json::json!({"name": "X/tt/delay/A-Y/fall", "status": "pass", "table_ps": 20.0, "ngspice_ps": "19.0"}),
            serde_json::json!({"name": "X/tt/delay/A-Y/fall", "status": "pass", "table_ps": 20.0}),
            serde_json::json!({"name": "X/tt/delay/A-Y/fall", "status": "pass", "ngspice_ps": [19.0]}),
            serde_json::json!({"name": "X/tt/delay/A-Y/fall", "status": "pass", "table_ps": "20", "ngspice_ps": [19.0]}),
            serde_json::json!({"name": "X/tt/delay/A-Y/fall", "status": "pass", "table_ps": 20.0, "ngspice_ps": [0.0]}),
        ];
        for item in garbled {
            let report = serde_json::json!({"checks": {"arcs": {"items": [item.clone()]}}});
            assert!(arc_items_split(&report, "X", "tt", Path::new("report.json")).is_err(), "{item}");
            assert!(arc_items(&report, "X", "tt", Path::new("report.json")).is_err(), "{item}");
        }
    }
}
