use crate::{fail, Error, Result};

pub mod aged;
pub mod build;
pub mod calibration;
pub mod classes;
pub mod comparison;
pub mod derate;
pub mod fresh;
pub mod histogram;
pub mod kit;
pub mod methods;
pub mod plot;
pub mod resolution;
pub mod shift_proof;
pub mod shifts;
pub mod signoff;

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

/// Free text made safe for one cell of a Markdown table. A backslash and `|` are escaped, because a table row
/// splits on every `|` that no backslash escapes, and a line break becomes a space.
pub fn table_text(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for c in text.chars() {
        match c {
            '\\' => out.push_str("\\\\"),
            '|' => out.push_str("\\|"),
            '\r' | '\n' => out.push(' '),
            _ => out.push(c),
        }
    }
    out
}

/// The cells of a Markdown table row, split and unescaped as a GFM reader does, so a report's rows can be read
/// back. A row must start and end with `|` and may not end inside an escape.
pub fn table_cells(row: &str) -> Result<Vec<String>> {
    let Some(inner) = row.trim().strip_prefix('|').and_then(|rest| rest.strip_suffix('|')) else {
        fail!("not a table row (it must start and end with |): {row:?}");
    };
    let (mut cells, mut cell) = (Vec::new(), String::new());
    let mut chars = inner.chars();
    while let Some(c) = chars.next() {
        match c {
            '\\' => match chars.next() {
                Some(escaped) => cell.push(escaped),
                None => fail!("table row ends inside an escape: {row:?}"),
            },
            '|' => cells.push(std::mem::take(&mut cell)),
            _ => cell.push(c),
        }
    }
    cells.push(cell);
    Ok(cells.iter().map(|cell| cell.trim().to_string()).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pipe_and_backslash_stay_in_their_cell() {
        for text in ["slew 6 % off | delay 7 % off", "when (A | B)", "a\\b", "ends in a backslash\\", "\\|", "||", "plain"] {
            let row = format!("| tt_eol_step | {} | 3 |", table_text(text));
            assert_eq!(table_cells(&row).unwrap(), vec!["tt_eol_step", text, "3"], "{row}");
        }
        assert_eq!(table_text("two\nlines"), "two lines");
    }

    #[test]
    fn garbled_row_fails() {
        for row in ["tt | 3 |", "| tt | 3", "| tt \\|", ""] {
            assert!(table_cells(row).is_err(), "{row:?}");
        }
    }
}
