use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

/// Exit code and console text of `scripts/read_all.sh`.
fn read_all(libraries: &[PathBuf], sdcs: &[PathBuf], path: Option<&Path>) -> (i32, String) {
    let mut command = Command::new(root().join("scripts/read_all.sh"));
    for library in libraries {
        command.arg("-l").arg(library);
    }
    command.args(sdcs);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    let output = command.output().expect("read_all.sh runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.code().expect("exit code"), text)
}

#[test]
fn good_sdc_passes() {
    let (status, text) = read_all(&[case("derate_paths_fresh.lib")], &[case("derate_small.sdc")], None);
    assert_eq!(status, 0, "{text}");
    assert!(text.contains("derate_small.sdc: PASS"), "{text}");
}

#[test]
fn misspelled_command_fails() {
    let (status, text) =
        read_all(&[case("derate_paths_fresh.lib")], &[case("derate_small.sdc"), case("read_all_misspelled.sdc")], None);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("derate_small.sdc: PASS"), "{text}");
    assert!(text.contains("read_all_misspelled.sdc: FAIL"), "{text}");
    assert!(text.contains("set_max_transtion"), "{text}");
}

// OpenSTA itself is silent on a pattern that matches nothing after one that matches
#[test]
fn misspelled_cell_fails() {
    let (status, text) = read_all(&[case("derate_paths_fresh.lib")], &[case("read_all_misspelled_cell.sdc")], None);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("get_lib_cells pattern */INVx_SMALL matches no cell"), "{text}");
}

#[test]
fn missing_library_fails() {
    // mapping_small.lib has every cell of the SDC but XNOR2xp5_SMALL
    let (status, text) = read_all(&[case("mapping_small.lib")], &[case("derate_small.sdc")], None);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("XNOR2xp5_SMALL"), "{text}");

    let (status, text) = read_all(&[case("no_such_library.lib")], &[case("derate_small.sdc")], None);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("no_such_library.lib: FAIL: cannot read the file"), "{text}");
}

#[test]
fn missing_sdc_fails() {
    let (status, text) = read_all(&[case("derate_paths_fresh.lib")], &[case("no_such.sdc")], None);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("no_such.sdc: FAIL: cannot read the file"), "{text}");
}

#[test]
fn missing_opensta_fails() {
    let (status, text) =
        read_all(&[case("derate_paths_fresh.lib")], &[case("derate_small.sdc")], Some(Path::new("/usr/bin:/bin")));
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("sta (OpenSTA) is not installed"), "{text}");
}
