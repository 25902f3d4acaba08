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

const LIBERTY_CHECK: &str = "liberty";
const MAPPING_CELLS: [&str; 2] = ["INVx1", "NAND2xp5"];

/// What the key of one pending row is to the Liberty writer.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Key<'a> {
    /// `CONFIG:liberty:CELL/VIEW/present`, or `CONFIG:liberty:VIEW/present` with no cell
    Present { cell: Option<&'a str>, view: &'a str },
    /// a row of any other check
    Other,
}

/// Reads one key. A key of the `liberty` check must be a whole present key, and anything else of that check
/// is an error. CONFIG is `ubage` or `ubage-` and lowercase words joined by single dashes (`ubage-lsl-methods`),
/// and CELL and VIEW are letters, digits, `_` and the glob `*`, never empty. scripts/pending_accuracy.sh reads
/// its keys through this function.
pub fn parse_key(key: &str) -> std::result::Result<Key<'_>, String> {
    let fields: Vec<&str> = key.split(':').collect();
    if fields.get(1) != Some(&LIBERTY_CHECK) {
        return Ok(Key::Other);
    }
    let shape = "not a present row (CONFIG:liberty:CELL/VIEW/present or CONFIG:liberty:VIEW/present)";
    let [config, _, item] = fields.as_slice() else {
        return Err(shape.to_string());
    };
    if !config_name(config) {
        return Err(format!("{config} is not the name of a signoff configuration (ubage, or ubage- and lowercase words)"));
    }

    let parts: Vec<&str> = item.split('/').collect();
    match parts.as_slice() {
        [cell, view, "present"] if name(cell) && name(view) => Ok(Key::Present { cell: Some(cell), view }),
        [view, "present"] if name(view) => Ok(Key::Present { cell: None, view }),
        _ => Err(shape.to_string()),
    }
}

fn config_name(config: &str) -> bool {
    let mut words = config.split('-');
    words.next() == Some("ubage") && words.all(|word| !word.is_empty() && word.bytes().all(|b| b.is_ascii_lowercase()))
}

fn name(text: &str) -> bool {
    !text.is_empty() && text.bytes().all(|b| b.is_ascii_alphanumeric() || b == b'_' || b == b'*')
}

/// One row of the pending list as the Liberty writer reads it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Row {
    pub key: String,
    /// `None` for a row of any other check
    pub present: Option<Present>,
}

/// Every row of the list at `path`. Each row must carry a reason, and a row of the `liberty` check must
/// have a present key. Cell and view names are not checked here.
pub fn read_rows(path: &Path) -> Result<Vec<Row>> {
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
        let present = match parse_key(key) {
            Ok(Key::Other) => None,
            Ok(Key::Present { cell, view }) => Some(Present {
                cell: cell.map(str::to_string),
                view: view.to_string(),
                reason: reason.to_string(),
                line,
            }),
            Err(why) => fail!("{}: {why}: {:?}", here(), text_line),
        };
        rows.push(Row { key: key.to_string(), present });
    }
    Ok(rows)
}

/// The `present` rows of the list at `path`, checked against the known cells and views.
/// Rows of any other key are read only far enough to see that they carry a reason.
pub fn read_present(path: &Path, cells: &[String], views: &[String]) -> Result<Vec<Present>> {
    let mut rows = Vec::new();
    for row in read_rows(path)? {
        let Some(present) = row.present else {
            continue;
        };
        let here = format!("{}:{}", path.display(), present.line);
        let (view, key) = (&present.view, &row.key);

        // known names
        if !views.iter().any(|known| glob_matches(view, known)) {
            fail!("{here}: view {view} {} ({}): {key}", unknown(view, "view"), views.join(", "));
        }
        if let Some(cell) = &present.cell {
            if !cells.iter().any(|known| glob_matches(cell, known)) {
                fail!("{here}: cell {cell} {}: {key}", unknown(cell, "cell"));
            }
        }
        rows.push(present);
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
