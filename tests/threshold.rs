use std::path::PathBuf;

use ubage::proof::threshold::{criterion_current, read_sweep, threshold, Polarity};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

/// Three fins of Weff 70.5 nm and Leff 25 nm.
fn criterion() -> f64 {
    criterion_current(3, 70.5e-9, 25e-9).unwrap()
}

fn assert_close(actual: f64, expected: f64) {
    assert!((actual - expected).abs() <= 1e-12, "{actual} V where {expected} V is expected");
}

fn read_error(name: &str, polarity: Polarity) -> String {
    match read_sweep(&case(name), polarity) {
        Ok(sweep) => panic!("{name} was read as {sweep:?}"),
        Err(error) => error.0,
    }
}

// crossings

#[test]
fn nmos_file_with_known_crossing() {
    let sweep = read_sweep(&case("idvg_known.txt"), Polarity::N).unwrap();
    assert_eq!(sweep.gate.len(), 15);
    assert_eq!(sweep.current[0], 2.4758656e-11);

    // 846 nA lies 206/1000 of the way from 640 nA at 0.35 V to 1640 nA at 0.40 V
    assert_close(threshold(&sweep, criterion()).unwrap(), 0.35 + 0.05 * 0.206);
}

#[test]
fn pmos_file_with_known_crossing() {
    let sweep = read_sweep(&case("idvg_pmos.txt"), Polarity::P).unwrap();
    assert_eq!(sweep.gate[1], 0.05);
    assert_eq!(sweep.current[0], -3e-12);

    // 846 nA lies 300/800 of the way from 546 nA at 0.40 V to 1346 nA at 0.45 V
    assert_close(threshold(&sweep, criterion()).unwrap(), 0.40 + 0.05 * 0.375);
}

#[test]
fn crossing_in_the_last_interval_of_the_file() {
    let sweep = read_sweep(&case("idvg_last_interval.txt"), Polarity::N).unwrap();
    assert_close(threshold(&sweep, criterion()).unwrap(), 0.525);
}

#[test]
fn file_that_never_reaches_the_criterion_fails() {
    let sweep = read_sweep(&case("idvg_never.txt"), Polarity::N).unwrap();
    let error = threshold(&sweep, criterion()).unwrap_err();
    assert!(error.contains("never reaches"), "{error}");
}

// bad files

#[test]
fn garbled_files_fail_naming_file_and_line() {
    let cases = [
        ("idvg_garbled.txt", "line 6:"),
        ("idvg_missing_column.txt", "line 4:"),
        ("idvg_nan.txt", "line 7:"),
        ("idvg_not_rising.txt", "line 8:"),
    ];
    for (name, line) in cases {
        let error = read_error(name, Polarity::N);
        assert!(error.contains(name) && error.contains(line), "{name} gave {error}");
    }
}

#[test]
fn gate_of_the_wrong_sign_fails_for_both_polarities() {
    for (name, polarity) in [("idvg_pmos.txt", Polarity::N), ("idvg_known.txt", Polarity::P)] {
        let error = read_error(name, polarity);
        assert!(error.contains(name) && error.contains("line 2:"), "{name} gave {error}");
    }
}

#[test]
fn empty_file_fails() {
    let error = read_error("idvg_empty.txt", Polarity::N);
    assert!(error.contains("idvg_empty.txt") && error.contains("0 sweep points"), "{error}");
}

#[test]
fn missing_file_fails() {
    let error = read_error("idvg_absent.txt", Polarity::N);
    assert!(error.contains("idvg_absent.txt"), "{error}");
}
