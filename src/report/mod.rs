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
