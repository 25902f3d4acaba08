use std::path::{Path, PathBuf};
use std::process::Command;

use ubage::liberty::pending::read_present;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Exit code of a script. The pending script reads the list through this test build's ubage.
fn status(script: &str, input: &Path) -> i32 {
    let output = Command::new(root().join("scripts").join(script))
        .arg(input)
        .env("UBAGE", env!("CARGO_BIN_EXE_ubage"))
        .output()
        .expect("script runs");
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

#[test]
fn pending_script_without_ubage_fails() {
    let output = Command::new(root().join("scripts/pending_accuracy.sh"))
        .arg(case("pending_clean.txt"))
        .env("UBAGE", root().join("target/no_such_ubage"))
        .output()
        .expect("script runs");
    let text = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{text}");
    assert!(text.contains("is not built"), "{text}");
}

#[test]
fn pending_script_refuses_ubage_output_it_cannot_read() {
    use std::os::unix::fs::PermissionsExt;

    let folder = std::env::temp_dir().join(format!("ubage-pending-stub-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    for (name, line) in [("one-field", "present"), ("other-kind", "maybe ubage:liberty:X/tt/present")] {
        let stub = folder.join(name);
        std::fs::write(&stub, format!("#!/bin/sh\necho '{line}'\n")).unwrap();
        std::fs::set_permissions(&stub, std::fs::Permissions::from_mode(0o755)).unwrap();
        let output = Command::new(root().join("scripts/pending_accuracy.sh"))
            .arg(case("pending_clean.txt"))
            .env("UBAGE", &stub)
            .output()
            .expect("script runs");
        let text = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{name}: {text}");
        assert!(text.contains(&format!("unread line from ubage: {line}")), "{name}: {text}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

/// Each key of the table written as a one-row list, read by the script and by the Liberty writer's reader.
#[test]
fn pending_keys_script_and_reader_agree() {
    let text = std::fs::read_to_string(case("pending_keys.txt")).unwrap();
    let table: Vec<(&str, &str)> = text
        .lines()
        .filter(|line| !line.starts_with('#'))
        .map(|line| line.split_once('\t').expect("verdict, a tab and the key"))
        .collect();
    assert!(table.iter().all(|(verdict, _)| ["present", "refused"].contains(verdict)), "{table:?}");
    assert!(table.iter().any(|(verdict, _)| *verdict == "present") && table.iter().any(|(verdict, _)| *verdict == "refused"));

    let folder = std::env::temp_dir().join(format!("ubage-pending-keys-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let cells = ["X".to_string()];
    let views = ["tt".to_string(), "tt_eol_dc".to_string()];
    let mut wrong = Vec::new();
    for (index, (verdict, key)) in table.iter().enumerate() {
        let list = folder.join(format!("{index}.txt"));
        std::fs::write(&list, format!("{key}  left out for the key table\n")).unwrap();
        let present = *verdict == "present";

        let script = status("pending_accuracy.sh", &list);
        if script != if present { 0 } else { 1 } {
            wrong.push(format!("script exits {script} on {key:?}, {verdict} in the table"));
        }
        let rows = read_present(&list, &cells, &views);
        if rows.as_ref().map(|rows| rows.len()).ok() != present.then_some(1) {
            wrong.push(format!("reader gives {rows:?} on {key:?}, {verdict} in the table"));
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}
