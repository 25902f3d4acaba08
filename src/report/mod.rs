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

#[cfg(test)]
mod tests {
    use super::*;

    /// The cells of a Markdown table row, split and unescaped as a GFM reader does.
    fn cells(row: &str) -> Vec<String> {
        let inner = row.trim().strip_prefix('|').and_then(|rest| rest.strip_suffix('|')).expect("a row starts and ends with |");
        let mut cells = vec![String::new()];
        let mut chars = inner.chars();
        while let Some(c) = chars.next() {
            match c {
                '\\' => cells.last_mut().unwrap().push(chars.next().expect("an escape before the end")),
                '|' => cells.push(String::new()),
                _ => cells.last_mut().unwrap().push(c),
            }
        }
        cells.iter().map(|cell| cell.trim().to_string()).collect()
    }

    #[test]
    fn pipe_and_backslash_stay_in_their_cell() {
        for text in ["slew 6 % off | delay 7 % off", "when (A | B)", "a\\b", "ends in a backslash\\", "\\|", "||", "plain"] {
            let row = format!("| tt_eol_step | {} | 3 |", table_text(text));
            assert_eq!(cells(&row), vec!["tt_eol_step", text, "3"], "{row}");
        }
        assert_eq!(table_text("two\nlines"), "two lines");
    }
}
