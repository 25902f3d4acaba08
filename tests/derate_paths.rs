use std::path::{Path, PathBuf};
use std::process::Command;

use ubage::derate::paths::{
    cells_used, compare, hand_checks, parse_run, slew_limit_failure, Row, Summary, TimedPath, HAND_BOUND_PCT,
};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn read_case(name: &str) -> String {
    std::fs::read_to_string(case(name)).expect("case file")
}

// paths written in the test

/// An input port, one inverter and an output port, named after `input`, arriving at `arrival` ps.
fn path(input: &str, arrival: f64) -> TimedPath {
    let row = |pin: String, rise: bool, increment: f64, time: f64, cell: Option<&str>| Row {
        pin,
        rise,
        increment_ps: increment,
        time_ps: time,
        cell: cell.map(str::to_string),
    };
    let instance = format!("inverter_{input}");
    TimedPath {
        rows: vec![
            row(input.into(), true, 0.0, 0.0, None),
            row(format!("{instance}/A"), true, 0.0, 0.0, Some("INVx1_SMALL")),
            row(format!("{instance}/Y"), false, arrival, arrival, Some("INVx1_SMALL")),
            row("out".into(), false, 0.0, arrival, None),
        ],
        arrival_ps: arrival,
    }
}

#[test]
fn printed_path_names_every_pin_with_its_edge() {
    let name = "a ^ > inverter_a/A ^ > inverter_a/Y v > out v";
    assert_eq!(path("a", 100.0).name(), name);
    let below = compare(&[path("a", 99.0)], &[path("a", 100.0)]);
    assert!(below.failures[0].starts_with(&format!("{name}: derated fresh 99.0000 ps")), "{:?}", below.failures);
}

#[test]
fn derated_just_below_aged_fails_and_just_above_passes() {
    let below = compare(&[path("a", 99.9999)], &[path("a", 100.0)]);
    assert_eq!(below.failures.len(), 1, "{:?}", below.failures);
    assert!(below.failures[0].contains("is below aged"), "{:?}", below.failures);

    let above = compare(&[path("a", 100.0001)], &[path("a", 100.0)]);
    assert!(above.failures.is_empty(), "{:?}", above.failures);
    assert_eq!(above.paths, 1);
    let tightest = above.tightest.expect("tightest path");
    assert!((tightest.margin_ps - 0.0001).abs() < 1e-9, "{tightest:?}");

    let equal = compare(&[path("a", 100.0)], &[path("a", 100.0)]);
    assert!(equal.failures.is_empty(), "{:?}", equal.failures);
}

// A zero aged arrival would give a margin of NaN %, and a NaN margin never compares tighter or looser.
#[test]
fn aged_arrival_of_zero_fails_and_is_not_the_tightest() {
    for order in [["z", "a"], ["a", "z"]] {
        let fresh: Vec<_> = order.iter().map(|name| path(name, if *name == "z" { 1.0 } else { 101.0 })).collect();
        let aged: Vec<_> = order.iter().map(|name| path(name, if *name == "z" { 0.0 } else { 100.0 })).collect();
        let comparison = compare(&fresh, &aged);
        assert_eq!(comparison.failures.len(), 1, "{:?}", comparison.failures);
        assert!(comparison.failures[0].starts_with("z ^") && comparison.failures[0].contains("no margin in percent"), "{:?}", comparison.failures);
        let tightest = comparison.tightest.expect("tightest path");
        assert!(tightest.path.starts_with("a ^") && (tightest.margin_pct - 1.0).abs() < 1e-9, "{tightest:?}");
    }
    let small = compare(&[path("a", 1.1e-3)], &[path("a", 1e-3)]);
    assert!(small.failures.is_empty(), "{:?}", small.failures);
}

#[test]
fn tightest_path_is_named_in_either_order() {
    // 2 % and 1 % over the aged arrival, with the larger margin in ps on the 1 % path
    for (tight, loose) in [("a", "b"), ("b", "a")] {
        let fresh = [path(loose, 51.0), path(tight, 202.0)];
        let aged = [path(loose, 50.0), path(tight, 200.0)];
        for reversed in [false, true] {
            let (mut derated, mut old) = (fresh.to_vec(), aged.to_vec());
            if reversed {
                derated.reverse();
                old.reverse();
            }
            let comparison = compare(&derated, &old);
            assert!(comparison.failures.is_empty(), "{:?}", comparison.failures);
            let tightest = comparison.tightest.expect("tightest path");
            assert!(tightest.path.starts_with(&format!("{tight} ^")), "{tightest:?}");
            assert!((tightest.margin_pct - 1.0).abs() < 1e-9, "{tightest:?}");
            assert!((tightest.margin_ps - 2.0).abs() < 1e-9, "{tightest:?}");
        }
    }
}

#[test]
fn path_missing_from_either_run_fails() {
    let fresh_only = compare(&[path("a", 110.0), path("b", 110.0)], &[path("a", 100.0)]);
    assert!(
        fresh_only.failures.iter().any(|f| f.starts_with("b ^") && f.contains("missing from the aged run")),
        "{:?}",
        fresh_only.failures
    );

    let aged_only = compare(&[path("a", 110.0)], &[path("a", 100.0), path("b", 100.0)]);
    assert!(
        aged_only.failures.iter().any(|f| f.starts_with("b ^") && f.contains("missing from the fresh run")),
        "{:?}",
        aged_only.failures
    );
    assert_eq!(aged_only.paths, 1);
}

#[test]
fn hand_check_takes_the_derate_of_the_cell_delays() {
    let (hands, failures) = hand_checks(&[path("a", 110.0)], &[path("a", 100.0)], 1.1);
    assert!(failures.is_empty(), "{failures:?}");
    assert_eq!(hands[0].arcs.len(), 1);
    assert!((hands[0].cell_delays_ps - 100.0).abs() < 1e-9);

    // just past the bound of 0.01 %, and just inside it
    let (_, failures) = hand_checks(&[path("a", 110.0 * 1.00011)], &[path("a", 100.0)], 1.1);
    assert_eq!(failures.len(), 1, "{failures:?}");
    let (_, failures) = hand_checks(&[path("a", 110.0 * 0.99989)], &[path("a", 100.0)], 1.1);
    assert_eq!(failures.len(), 1, "{failures:?}");
    let (_, failures) = hand_checks(&[path("a", 110.0 * 1.00009)], &[path("a", 100.0)], 1.1);
    assert!(failures.is_empty(), "{failures:?}");

    let (_, failures) = hand_checks(&[path("a", 110.0)], &[path("b", 100.0)], 1.1);
    assert!(failures[0].contains("missing from the report without the derate"), "{failures:?}");
}

// slew limit of the fresh run

#[test]
fn slew_limit_holds_just_inside_the_tolerance_and_fails_just_past_it() {
    for limit in [160.0, 160.0009, 159.9991] {
        assert_eq!(slew_limit_failure(Some(limit), 160.0), None, "{limit}");
    }
    for limit in [160.0011, 159.9989] {
        let failure = slew_limit_failure(Some(limit), 160.0).expect("limit past the tolerance");
        assert!(failure.contains(&format!("slew limit is {limit:.3} ps, and the derate holds to 160 ps")), "{failure}");
    }

    // A difference of exactly 0.001 ps is exact in binary only for slews below about 0.004 ps, so the case at
    // the tolerance itself is taken there.
    for limit in [0.001, 0.003] {
        assert_eq!(slew_limit_failure(Some(limit), 0.002), None, "{limit}");
    }
    assert_eq!(slew_limit_failure(None, 160.0).as_deref(), Some("the fresh run prints no slew limit"));
}

// cells of the mapped design

#[test]
fn mapped_cells_must_be_counted() {
    let counted: Vec<String> =
        ["INVx1_SMALL", "NAND2xp5_SMALL", "NAND3xp33_SMALL", "XNOR2xp5_SMALL"].iter().map(|c| c.to_string()).collect();
    let cells = cells_used(&read_case("derate_stat_good.json"), &counted).expect("counted cells");
    assert_eq!(cells.values().sum::<usize>(), 39);

    let error = cells_used(&read_case("derate_stat_good.json"), &counted[..3]).expect_err("XNOR is not counted");
    assert!(error.0.contains("XNOR2xp5_SMALL, which is not a counted cell"), "{error}");
    let error = cells_used(&read_case("derate_stat_internal_cell.json"), &counted).expect_err("internal cell");
    assert!(error.0.contains("$_AND_"), "{error}");
    let error = cells_used(&read_case("derate_stat_wrong_total.json"), &counted).expect_err("wrong total");
    assert!(error.0.contains("40 cells"), "{error}");
    assert!(cells_used("{\"design\": {}}", &counted).is_err());
    assert!(cells_used("{\"design\": ", &counted).is_err());
}

// OpenSTA's console text

#[test]
fn report_of_two_paths_parses() {
    let run = parse_run(&read_case("derate_sta_good.txt")).expect("parses");
    assert_eq!(run.paths, 2);
    assert_eq!(run.slew_violations, 0);
    assert_eq!(run.slew_limit_ps, Some(160.0));
    assert_eq!(run.timed.len(), 2);
    assert_eq!(run.underated.as_ref().map(Vec::len), Some(2));
    let first = &run.timed[0];
    assert!(first.name().starts_with("a[2] v > _37_/A v > _37_/Y ^ > _46_/B ^"), "{}", first.name());
    assert!(first.name().ends_with("greater v"), "{}", first.name());
    assert!((first.arrival_ps - 129.369).abs() < 1e-9);
    let (arcs, nets) = first.arcs();
    assert_eq!(arcs.len(), 6);
    assert_eq!(nets, 0.0);
}

#[test]
fn garbled_line_fails() {
    let error = parse_run(&read_case("derate_sta_garbled.txt")).expect_err("garbled row");
    assert!(error.0.contains("line 15"), "{error}");
}

#[test]
fn output_port_inside_a_path_fails() {
    let error = parse_run(&read_case("derate_sta_inner_port.txt")).expect_err("output port inside the path");
    assert!(error.0.contains("path at line 5: rows do not run from an input port to an output port"), "{error}");
}

#[test]
fn port_wired_straight_to_a_port_fails() {
    let error = parse_run(&read_case("derate_sta_port_to_port.txt")).expect_err("port wired to a port");
    assert!(
        error.0.contains("path at line 39: input port a is wired straight to output port y, with no cell"),
        "{error}"
    );
}

#[test]
fn warning_fails() {
    let error = parse_run(&read_case("derate_sta_warning.txt")).expect_err("warning");
    assert!(error.0.contains("Warning 354"), "{error}");
}

#[test]
fn output_without_end_line_fails() {
    let error = parse_run(&read_case("derate_sta_no_end.txt")).expect_err("no end line");
    assert!(error.0.contains("no end line"), "{error}");
    let error = parse_run("").expect_err("empty output");
    assert!(error.0.contains("no end line"), "{error}");
}

// the whole check on the small libraries

struct Checked {
    status: i32,
    text: String,
    summary: Option<Summary>,
    work: PathBuf,
}

/// `ubage derate-paths` in a work folder of its own, because cargo runs the tests in parallel.
fn derate_paths(run: &str, derates: &Path, sdc: &Path, path: Option<&Path>) -> Checked {
    derate_paths_with(run, derates, sdc, path, None, None)
}

fn derate_paths_with(
    run: &str,
    derates: &Path,
    sdc: &Path,
    path: Option<&Path>,
    script: Option<&Path>,
    design: Option<&Path>,
) -> Checked {
    let work = std::env::temp_dir().join(format!("ubage-derate-paths-{}-{run}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    let summary = work.join("paths.json");
    let mut command = Command::new(env!("CARGO_BIN_EXE_ubage"));
    command
        .current_dir(root())
        .arg("derate-paths")
        .arg("--derates")
        .arg(derates)
        .arg("--sdc")
        .arg(sdc)
        .arg("--work")
        .arg(work.join("flavours"))
        .arg("--summary")
        .arg(&summary);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    if let Some(script) = script {
        command.arg("--script").arg(script);
    }
    if let Some(design) = design {
        command.arg("--design").arg(design);
    }
    let output = command.output().expect("ubage runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let summary = std::fs::read_to_string(&summary).ok().map(|text| serde_json::from_str(&text).expect("summary"));
    Checked { status: output.status.code().expect("exit code"), text, summary, work }
}

#[test]
fn small_libraries_pass_and_the_hand_sum_agrees() {
    let checked = derate_paths("pass", &case("derate_small.json"), &case("derate_small.sdc"), None);
    assert_eq!(checked.status, 0, "{}", checked.text);
    let summary = checked.summary.expect("summary");
    assert_eq!(summary.input_slew_ps, 160.0);

    let other = &summary.flavours[1];
    assert_eq!(other.flavour, "OTHER");
    assert!(other.skipped.as_deref().is_some_and(|reason| reason.contains("left out whole")), "{other:?}");
    assert!(
        checked.text.contains("OTHER: skipped, no derate: the reference library is left out whole"),
        "{}",
        checked.text
    );

    let small = &summary.flavours[0];
    assert!(small.failures.is_empty(), "{:?}", small.failures);
    assert!(small.paths > 100, "{small:?}");
    assert!(small.cells.contains_key("XNOR2xp5_SMALL"), "{:?}", small.cells);
    let tightest = small.tightest.as_ref().expect("tightest path");
    assert!(tightest.margin_ps > 0.0 && tightest.margin_pct > 0.0, "{tightest:?}");

    // Every delay of the aged library is 1.06 times the fresh one at the same slew and load, and its slews
    // are 1.03 times as long, so an aged path is at least 6 % over its fresh path, and well under the 8 % of
    // the derate.
    assert!(tightest.margin_pct > 0.5 && tightest.margin_pct < 2.0, "{tightest:?}");

    // The derate times the inverter, NAND and XNOR delays of OpenSTA's report without the derate must give
    // the derated arrival that OpenSTA reports with it.
    let hand = small.hand.as_ref().expect("hand calculation");
    assert_eq!(hand.path, tightest.path);
    let sum: f64 = hand.arcs.iter().map(|arc| arc.delay_ps).sum();
    assert!(hand.arcs.len() >= 3, "{hand:?}");
    assert_eq!(hand.net_delays_ps, 0.0);
    let expected = 1.08 * sum;
    assert!((expected - tightest.derated_ps).abs() / expected * 100.0 < HAND_BOUND_PCT, "{hand:?}");
    assert!(small.hand_worst_pct.expect("worst hand difference") < HAND_BOUND_PCT);
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn cell_left_out_of_counted_is_not_mapped() {
    let checked = derate_paths("no-xnor", &case("derate_small_no_xnor.json"), &case("derate_small_no_xnor.sdc"), None);
    assert_eq!(checked.status, 0, "{}", checked.text);
    let summary = checked.summary.expect("summary");
    let small = &summary.flavours[0];
    assert!(!small.cells.is_empty());
    assert!(!small.cells.contains_key("XNOR2xp5_SMALL"), "{:?}", small.cells);
    let netlist = std::fs::read_to_string(checked.work.join("flavours/SMALL/mapped.v")).expect("mapped netlist");
    assert!(!netlist.contains("XNOR2xp5_SMALL"));
    assert!(netlist.contains("NAND2xp5_SMALL"));
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn derate_below_the_aged_ratio_fails() {
    let checked = derate_paths("low", &case("derate_small_low.json"), &case("derate_small_low.sdc"), None);
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("is below aged"), "{}", checked.text);
    let summary = checked.summary.expect("summary");
    assert!(summary.flavours[0].tightest.as_ref().is_some_and(|tightest| tightest.margin_ps < 0.0));
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn sdc_that_misses_a_cell_fails_the_hand_sum() {
    let checked = derate_paths("no-inverter", &case("derate_small.json"), &case("derate_small_no_inv.sdc"), None);
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("% from 1.08 x"), "{}", checked.text);
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn opensta_warning_fails() {
    let checked =
        derate_paths("unknown-cell", &case("derate_small.json"), &case("derate_small_unknown_cell.sdc"), None);
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("Warning 354"), "{}", checked.text);
    assert!(checked.text.contains("AND2x2_SMALL"), "{}", checked.text);
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn missing_or_garbled_inputs_fail() {
    let runs = [
        ("no-derates", case("no_such_derate.json"), case("derate_small.sdc")),
        ("garbled-derates", case("derate_garbled.json"), case("derate_small.sdc")),
        ("no-sdc", case("derate_small.json"), case("no_such.sdc")),
    ];
    for (run, derates, sdc) in runs {
        let checked = derate_paths(run, &derates, &sdc, None);
        assert_ne!(checked.status, 0, "{run}: {}", checked.text);
        assert!(checked.summary.is_none(), "{run}");
        let _ = std::fs::remove_dir_all(&checked.work);
    }
}

#[test]
fn missing_opensta_fails() {
    // a PATH with Yosys and no OpenSTA
    let tools = std::env::temp_dir().join(format!("ubage-derate-paths-tools-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&tools);
    std::fs::create_dir_all(&tools).unwrap();
    let yosys =
        String::from_utf8(Command::new("sh").args(["-c", "command -v yosys"]).output().unwrap().stdout).unwrap();
    std::os::unix::fs::symlink(yosys.trim(), tools.join("yosys")).unwrap();
    let checked = derate_paths("no-sta", &case("derate_small.json"), &case("derate_small.sdc"), Some(&tools));
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("sta is not installed"), "{}", checked.text);
    let _ = std::fs::remove_dir_all(&checked.work);
    let _ = std::fs::remove_dir_all(&tools);
}

#[test]
fn report_that_leaves_out_paths_fails() {
    let copy = std::env::temp_dir().join(format!("ubage-derate-paths-patched-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&copy);
    std::fs::create_dir_all(copy.join("tcl")).unwrap();
    std::fs::copy(root().join("tcl/derate.tcl"), copy.join("tcl/derate.tcl")).unwrap();
    let patch = std::fs::File::open(root().join("tests/faults/derate_paths_per_endpoint.patch")).unwrap();
    let status = Command::new("patch").args(["-s", "-p1", "-d"]).arg(&copy).stdin(patch).status().expect("patch runs");
    assert!(status.success());

    let checked = derate_paths_with(
        "per-endpoint",
        &case("derate_small.json"),
        &case("derate_small.sdc"),
        None,
        Some(&copy.join("tcl/derate.tcl")),
        None,
    );
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("the fresh report lists 20 of the 142 paths"), "{}", checked.text);
    let _ = std::fs::remove_dir_all(&checked.work);
    let _ = std::fs::remove_dir_all(&copy);
}

#[test]
fn slew_over_the_limit_fails() {
    let checked = derate_paths("slew", &case("derate_small.json"), &case("derate_small_slew_limit.sdc"), None);
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("pins of the fresh run are over their slew limit"), "{}", checked.text);
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn counted_cell_missing_from_a_library_fails() {
    let checked =
        derate_paths("unknown-counted", &case("derate_small_unknown_counted.json"), &case("derate_small.sdc"), None);
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(
        checked.text.contains("counted cell AND2x2_SMALL is not in tests/cases/derate_paths_fresh.lib"),
        "{}",
        checked.text
    );
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn garbled_library_fails() {
    let checked =
        derate_paths("garbled-library", &case("derate_small_garbled_library.json"), &case("derate_small.sdc"), None);
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("mapping_garbled.lib"), "{}", checked.text);
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn sdc_with_a_slew_limit_over_the_bound_fails() {
    let checked = derate_paths("slew-over", &case("derate_small.json"), &case("derate_small_slew_over.sdc"), None);
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("slew limit is 160.100 ps, and the derate holds to 160 ps"), "{}", checked.text);
    let _ = std::fs::remove_dir_all(&checked.work);
}

#[test]
fn design_with_a_port_wired_to_a_port_fails_naming_the_wire() {
    let checked = derate_paths_with(
        "wire",
        &case("derate_small.json"),
        &case("derate_small.sdc"),
        None,
        None,
        Some(&case("derate_wire.v")),
    );
    assert_ne!(checked.status, 0, "{}", checked.text);
    assert!(checked.text.contains("input port a is wired straight to output port y"), "{}", checked.text);
    assert!(!checked.text.contains("NaN"), "{}", checked.text);
    let _ = std::fs::remove_dir_all(&checked.work);
}
