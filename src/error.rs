use std::fmt;

/// Every failure names the file or deck and the cell it concerns.
#[derive(Debug)]
pub struct Error(pub String);

pub type Result<T> = std::result::Result<T, Error>;

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { return Err($crate::Error(format!($($arg)*))) };
}

pub fn io_error(path: &std::path::Path, error: std::io::Error) -> Error {
    Error(format!("{}: {}", path.display(), error))
}

/// Writes through a temporary file and a rename, so a partial result never replaces a whole one. Nothing is
/// written once a signal has stopped the process.
pub fn write_atomic(path: &std::path::Path, bytes: &[u8]) -> Result<()> {
    crate::interrupt::check()?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| io_error(parent, e))?;
    }
    let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("out");
    let temporary = path.with_file_name(format!(".{}.{}.tmp", name, std::process::id()));
    let written = std::fs::write(&temporary, bytes)
        .map_err(|e| io_error(&temporary, e))
        .and_then(|()| std::fs::rename(&temporary, path).map_err(|e| io_error(path, e)));
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written
}

/// A JSON file read into `T`, failing with the file's name.
pub fn read_json<T: serde::de::DeserializeOwned>(path: &std::path::Path) -> Result<T> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    serde_json::from_str(&text).map_err(|e| Error(format!("{}: {e}", path.display())))
}
