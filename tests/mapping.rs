use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

/// Exit code and console text of `tests/mapping.sh`. Every run gets a work folder of its own
/// because cargo runs the tests in parallel.
fn mapping(run: &str, libraries: &[&Path]) -> (i32, String) {
    let work = std::env::temp_dir().join(format!("ubage-mapping-{}-{run}", std::process::id()));
    let mut command = Command::new(root().join("tests/mapping.sh"));
    command.args(libraries).env("MAPPING_DIR", &work);
    let output = command
        .output()
        .expect("mapping.sh runs");
    let _ = std::fs::remove_dir_all(&work);
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    (output.status.code().expect("exit code"), text)
}

#[test]
fn small_library_maps() {
    let (status, text) = mapping("small", &[&case("mapping_small.lib")]);
    assert_eq!(status, 0, "{text}");
    assert!(text.contains("mapping_small.lib: PASS"), "{text}");
    assert!(text.contains("INVx1_SMALL"), "{text}");
    assert!(text.contains("proved equal to mapping.v"), "{text}");
    assert!(!text.contains("$_"), "{text}");
    assert!(!text.contains("ABC Warning"), "{text}");
}

#[test]
fn function_the_readers_disagree_on_fails_the_proof() {
    let (status, text) = mapping("xor", &[&case("mapping_xor_precedence.lib")]);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("mapping_xor_precedence.lib: FAIL"), "{text}");
    assert!(
        text.contains("equivalence proof fails, the mapped netlist differs from mapping.v at "),
        "{text}"
    );
    assert!(text.contains("NAND3xp33_SMALL"), "{text}");
}

// ABC maps with the changed function and the proof reads that same function, so the proof passes.
#[test]
#[ignore = "listed miss: the proof cannot see a wrong function that ABC also mapped with"]
fn changed_function_fails_the_proof() {
    let (status, text) = mapping("nand2-and", &[&case("mapping_nand2_and.lib")]);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("mapping_nand2_and.lib: FAIL"), "{text}");
    assert!(text.contains("equivalence proof fails"), "{text}");
}

#[test]
fn library_without_inverter_fails() {
    let (status, text) = mapping("no-inverter", &[&case("mapping_no_inverter.lib")]);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("mapping_no_inverter.lib: FAIL"), "{text}");
    assert!(text.contains("no inverter in the library"), "{text}");
    assert!(text.contains("equivalence proof not run"), "{text}");
}

#[test]
fn missing_library_fails() {
    let (status, text) = mapping("missing", &[&case("no_such_library.lib")]);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("cannot read the Liberty file"), "{text}");
}

#[test]
fn garbled_library_fails() {
    let (status, text) = mapping("garbled", &[&case("mapping_garbled.lib")]);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("mapping_garbled.lib: FAIL"), "{text}");
    assert!(text.contains("Syntax error in liberty file"), "{text}");
}

#[test]
fn cell_without_area_fails() {
    let (status, text) = mapping("no-area", &[&case("mapping_no_area.lib")]);
    assert_ne!(status, 0, "{text}");
    assert!(
        text.contains("Area for cell type \\INVx1_SMALL is unknown"),
        "{text}"
    );
}

// Yosys prints no "Warning:" line for either library, and each maps and passes the proof, so the ABC line is
// the only reason.
#[test]
fn abc_warning_fails() {
    let (status, text) = mapping("two-outputs", &[&case("mapping_two_outputs.lib")]);
    assert_ne!(status, 0, "{text}");
    assert!(
        text.contains(r#"mapping_two_outputs.lib: FAIL: ABC Warning: Detected 1 multi-output cells (for example, "HAxp5_SMALL")."#),
        "{text}"
    );
    assert!(text.contains("proved equal to mapping.v"), "{text}");
    assert!(!text.contains("Yosys Warning"), "{text}");
}

#[test]
fn cell_abc_skips_fails() {
    let (status, text) = mapping("tristate", &[&case("mapping_tristate.lib")]);
    assert_ne!(status, 0, "{text}");
    assert!(
        text.contains(r#"mapping_tristate.lib: FAIL: ABC Scl_LibertyReadGenlib() skipped three-state cell "TBUFx1_SMALL"."#),
        "{text}"
    );
    assert!(text.contains("proved equal to mapping.v"), "{text}");
    assert!(!text.contains("Yosys Warning"), "{text}");
}

#[test]
fn one_failing_library_fails_the_run() {
    let (status, text) = mapping(
        "mixed",
        &[&case("mapping_small.lib"), &case("mapping_no_inverter.lib")],
    );
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("mapping_small.lib: PASS"), "{text}");
    assert!(text.contains("1 of 2 libraries pass"), "{text}");
}

#[test]
fn missing_yosys_fails() {
    let bash = std::env::split_paths(&std::env::var_os("PATH").expect("PATH is set"))
        .map(|folder| folder.join("bash"))
        .find(|path| path.is_file())
        .expect("bash is on PATH");
    let empty = std::env::temp_dir().join(format!("ubage-mapping-{}-path", std::process::id()));
    std::fs::create_dir_all(&empty).unwrap();
    let output = Command::new(bash)
        .arg(root().join("tests/mapping.sh"))
        .arg(case("mapping_small.lib"))
        .env("PATH", &empty)
        .env("MAPPING_DIR", empty.join("work"))
        .output()
        .expect("mapping.sh runs");
    std::fs::remove_dir_all(&empty).unwrap();
    let text = String::from_utf8_lossy(&output.stderr);
    assert_ne!(output.status.code(), Some(0), "{text}");
    assert!(text.contains("yosys is not installed"), "{text}");
}

#[test]
fn no_library_fails() {
    let (status, text) = mapping("none", &[]);
    assert_ne!(status, 0, "{text}");
    assert!(text.contains("usage"), "{text}");
}
