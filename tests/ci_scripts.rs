use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn status(script: &str, input: &Path) -> i32 {
    let output = Command::new(root().join("scripts").join(script)).arg(input).output().expect("script runs");
    output.status.code().expect("exit code")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

#[test]
fn verdict_open_and_pass_pass() {
    assert_eq!(status("verdict.sh", &case("verdict_open.txt")), 0);
    assert_eq!(status("verdict.sh", &case("verdict_pass.txt")), 0);
}

#[test]
fn verdict_fail_not_last_empty_and_missing_fail() {
    assert_ne!(status("verdict.sh", &case("verdict_fail.txt")), 0);
    assert_ne!(status("verdict.sh", &case("verdict_not_last.txt")), 0);
    let empty = std::env::temp_dir().join(format!("ubage-verdict-empty-{}", std::process::id()));
    std::fs::write(&empty, "").unwrap();
    assert_ne!(status("verdict.sh", &empty), 0);
    std::fs::remove_file(&empty).unwrap();
    assert_ne!(status("verdict.sh", &case("no_such_output.txt")), 0);
}

#[test]
fn pending_accuracy_rows_fail() {
    assert_eq!(status("pending_accuracy.sh", &case("pending_clean.txt")), 0);
    assert_ne!(status("pending_accuracy.sh", &case("pending_arcs.txt")), 0);
    assert_ne!(status("pending_accuracy.sh", &case("pending_reference.txt")), 0);
    assert_ne!(status("pending_accuracy.sh", &case("pending_paths.txt")), 0);
    assert_ne!(status("pending_accuracy.sh", &case("pending_unseen.txt")), 0);
    assert_ne!(status("pending_accuracy.sh", &case("pending_kit_median.txt")), 0);
    assert_ne!(status("pending_accuracy.sh", &case("pending_no_reason.txt")), 0);
    assert_ne!(status("pending_accuracy.sh", &case("pending_unknown.txt")), 0);
    assert_ne!(status("pending_accuracy.sh", &case("no_such_pending.txt")), 0);
}

#[test]
fn project_pending_list_has_no_accuracy_row() {
    assert_eq!(status("pending_accuracy.sh", &root().join("signoff/pending")), 0);
}
