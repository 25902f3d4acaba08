use std::path::Path;

use crate::{fail, Result};

/// A `cell (NAME) { ... }` group at library level, as byte offsets into the text.
pub(super) struct CellSpan {
    pub(super) name: String,
    pub(super) start: usize,
    pub(super) end: usize,
}

/// Every library-level cell group, found by a scan that skips comments and quoted strings.
pub(super) fn cell_spans(path: &Path, text: &str) -> Result<Vec<CellSpan>> {
    let bytes = text.as_bytes();
    let identifier = |b: u8| b.is_ascii_alphanumeric() || b == b'_';
    let mut spans = Vec::new();
    let mut open: Option<(String, usize)> = None;
    let mut depth = 0usize;
    let mut i = 0;
    while i < bytes.len() {
        match bytes[i] {
            b'/' if bytes.get(i + 1) == Some(&b'*') => match text[i + 2..].find("*/") {
                Some(offset) => i += offset + 4,
                None => fail!("{}: comment not closed", path.display()),
            },
            b'"' => match text[i + 1..].find('"') {
                Some(offset) => i += offset + 2,
                None => fail!("{}: quoted string not closed", path.display()),
            },
            b'{' => {
                depth += 1;
                i += 1;
            }
            b'}' => {
                if depth == 0 {
                    fail!("{}: unbalanced braces", path.display());
                }
                depth -= 1;
                if depth == 1 {
                    if let Some((name, start)) = open.take() {
                        spans.push(CellSpan {
                            name,
                            start,
                            end: i + 1,
                        });
                    }
                }
                i += 1;
            }
            b'c' if depth == 1
                && open.is_none()
                && bytes[i..].starts_with(b"cell")
                && (i == 0 || !identifier(bytes[i - 1]))
                && !bytes.get(i + 4).copied().is_some_and(identifier) =>
            {
                match cell_opening(&text[i + 4..]) {
                    Some((name, brace)) => {
                        open = Some((name, i));
                        i += 4 + brace;
                    }
                    None => i += 4,
                }
            }
            _ => i += 1,
        }
    }
    if depth != 0 {
        fail!("{}: unbalanced braces", path.display());
    }
    Ok(spans)
}

/// After the keyword `cell`: the name and the offset of the opening brace.
fn cell_opening(rest: &str) -> Option<(String, usize)> {
    let after = rest.trim_start();
    let inner = after.strip_prefix('(')?;
    let close = inner.find(')')?;
    let name = inner[..close].trim().trim_matches('"').trim().to_string();
    let tail = &inner[close + 1..];
    if !tail.trim_start().starts_with('{') {
        return None;
    }
    let brace = rest.len() - tail.len() + (tail.len() - tail.trim_start().len());
    Some((name, brace))
}
