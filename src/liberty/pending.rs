use std::path::Path;

use crate::error::io_error;
use crate::{fail, Result};

/// A `present` row of the pending list, with its cell and view patterns as written.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Present {
    /// `None` for a row that leaves out the whole view
    pub cell: Option<String>,
    pub view: String,
    pub reason: String,
    /// 1-based line in the list
    pub line: usize,
}

impl Present {
    pub fn covers(&self, cell: &str, view: &str) -> bool {
        glob_matches(&self.view, view) && self.cell.as_deref().map_or(true, |pattern| glob_matches(pattern, cell))
    }
}

/// What the delivered library of one flavour and view keeps.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Delivery {
    pub delivered: Vec<String>,
    /// cell and reason, in the order of the cells given
    pub left_out: Vec<(String, String)>,
    /// why the whole library is left out, by a whole-view row or a mapping cell
    pub whole: Option<String>,
}

const LIBERTY_CHECK: &str = "liberty:";
const MAPPING_CELLS: [&str; 2] = ["INVx1", "NAND2xp5"];

/// The `present` rows of the list at `path`, checked against the known cells and views.
/// Rows of any other key are read only far enough to see that they carry a reason.
pub fn read_present(path: &Path, cells: &[String], views: &[String]) -> Result<Vec<Present>> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    let mut rows = Vec::new();

    for (index, text_line) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = text_line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let here = || format!("{}:{}", path.display(), line);

        // key and reason
        let (key, reason) = match trimmed.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => fail!("{}: row has no reason: {:?}", here(), text_line),
        };
        // NAME:liberty:ITEM, where NAME is any of the project's signoff configurations
        let Some(body) = key.split_once(':').and_then(|(_, rest)| rest.strip_prefix(LIBERTY_CHECK)) else {
            continue;
        };

        // CELL/VIEW/present or VIEW/present
        let parts: Vec<&str> = body.split('/').collect();
        let (cell, view) = match parts.as_slice() {
            [cell, view, "present"] if !cell.is_empty() && !view.is_empty() => (Some(*cell), *view),
            [view, "present"] if !view.is_empty() => (None, *view),
            _ => fail!(
                "{}: not a present row (CELL/VIEW/present or VIEW/present): {:?}",
                here(),
                text_line
            ),
        };

        // known names
        if !views.iter().any(|known| glob_matches(view, known)) {
            fail!("{}: view {view} {} ({}): {:?}", here(), unknown(view, "view"), views.join(", "), text_line);
        }
        if let Some(cell) = cell {
            if !cells.iter().any(|known| glob_matches(cell, known)) {
                fail!("{}: cell {cell} {}: {:?}", here(), unknown(cell, "cell"), text_line);
            }
        }

        rows.push(Present {
            cell: cell.map(str::to_string),
            view: view.to_string(),
            reason: reason.to_string(),
            line,
        });
    }
    Ok(rows)
}

/// The first row in file order that leaves `cell` out of `view`, whole-view rows included.
pub fn left_out<'a>(rows: &'a [Present], cell: &str, view: &str) -> Option<&'a Present> {
    rows.iter().find(|row| row.covers(cell, view))
}

/// Splits one flavour's cells between the delivered library of `view` and the left-out list.
/// A flavour that loses INVx1 or NAND2xp5 cannot be mapped, so its library is left out whole.
pub fn deliver(cells: &[String], view: &str, rows: &[Present]) -> Delivery {
    let covering: Vec<Option<&Present>> = cells.iter().map(|cell| left_out(rows, cell, view)).collect();

    // whole-view row, then the mapping cells, INVx1 ahead of NAND2xp5
    let view_row = rows.iter().find(|row| row.cell.is_none() && glob_matches(&row.view, view));
    let mapping_out = MAPPING_CELLS.iter().find_map(|mapping| {
        cells
            .iter()
            .zip(&covering)
            .find_map(|(cell, row)| row.filter(|_| base_name(cell) == *mapping).map(|row| (cell, row)))
    });
    let (whole, because) = match (view_row, mapping_out) {
        (Some(row), _) => (format!("view {view} is left out: {}", row.reason), row.reason.clone()),
        (None, Some((mapping, row))) => (
            format!("{mapping} is left out of {view}: {}", row.reason),
            format!("left out with the library of {view}, because {mapping} is left out"),
        ),
        (None, None) => {
            let mut delivery = Delivery { delivered: Vec::new(), left_out: Vec::new(), whole: None };
            for (cell, row) in cells.iter().zip(&covering) {
                match row {
                    Some(row) => delivery.left_out.push((cell.clone(), row.reason.clone())),
                    None => delivery.delivered.push(cell.clone()),
                }
            }
            return delivery;
        }
    };

    let left_out = cells
        .iter()
        .zip(&covering)
        .map(|(cell, row)| (cell.clone(), row.map_or_else(|| because.clone(), |row| row.reason.clone())))
        .collect();
    Delivery { delivered: Vec::new(), left_out, whole: Some(whole) }
}

fn unknown(pattern: &str, kind: &str) -> String {
    if pattern.contains('*') {
        format!("matches no known {kind}")
    } else {
        format!("is not a known {kind}")
    }
}

/// `INVx1` of `INVx1_ASAP7_75t_R`, or the whole name where the kit suffix is missing.
fn base_name(cell: &str) -> &str {
    cell.split_once("_ASAP7_75t_").map_or(cell, |(base, _)| base)
}

/// Matches `*` against any run of characters, the empty run included.
fn glob_matches(pattern: &str, name: &str) -> bool {
    let pieces: Vec<&str> = pattern.split('*').collect();
    if pieces.len() == 1 {
        return pattern == name;
    }

    // anchored ends, then each middle piece at its first place left
    let (first, last) = (pieces[0], pieces[pieces.len() - 1]);
    if name.len() < first.len() + last.len() || !name.starts_with(first) || !name.ends_with(last) {
        return false;
    }
    let mut rest = &name[first.len()..name.len() - last.len()];
    for piece in &pieces[1..pieces.len() - 1] {
        match rest.find(piece) {
            Some(at) => rest = &rest[at + piece.len()..],
            None => return false,
        }
    }
    true
}

#[cfg(test)]
mod tests {
    use super::glob_matches;

    #[test]
    fn globs() {
        assert!(glob_matches("*_ASAP7_75t_L", "INVx1_ASAP7_75t_L"));
        assert!(!glob_matches("*_ASAP7_75t_L", "INVx1_ASAP7_75t_SL"));
        assert!(glob_matches("tt_eol_*", "tt_eol_step"));
        assert!(!glob_matches("tt_eol_*", "tt"));
        assert!(glob_matches("*", "tt"));
        assert!(glob_matches("NAND*_*_L", "NAND2xp5_ASAP7_75t_L"));
        assert!(!glob_matches("NAND*_*_L", "INVx1_ASAP7_75t_L"));
        assert!(!glob_matches("a*a", "a"));
        assert!(glob_matches("a*a", "aa"));
        assert!(!glob_matches("tt", "tt_eol_step"));
    }
}
