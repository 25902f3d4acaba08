use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

use ubage::methods::direct::{self, Inputs};
use ubage::methods::{CheckPoints, DirectSummary, BOUND_PP};

/// Tests that start ngspice take turns, so that this file runs at most two at a time.
static NGSPICE: Mutex<()> = Mutex::new(());

fn turn() -> MutexGuard<'static, ()> {
    NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-methods-direct-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A build folder with the NAND2xp5 netlists of the flavours and views named.
fn build(folder: &Path, netlists: &[(&str, &str)]) -> PathBuf {
    let out = folder.join("build");
    for (flavour, view) in netlists {
        let cell = format!("NAND2xp5_ASAP7_75t_{flavour}");
        let target = out.join("netlists").join(view);
        std::fs::create_dir_all(&target).unwrap();
        let source = root().join(format!("tests/fixtures/methods_direct_{cell}_{view}.sp"));
        std::fs::copy(source, target.join(format!("{cell}.sp"))).unwrap();
    }
    out
}

const EVERY_NETLIST: [(&str, &str); 5] =
    [("R", "tt"), ("R", "tt_eol_ids"), ("R", "tt_eol_step"), ("SL", "tt"), ("SL", "tt_eol_step")];

/// A check point file in the folder, from a fixture with its libraries made absolute and then changed.
fn points(folder: &Path, fixture: &str, change: impl Fn(&mut CheckPoints)) -> PathBuf {
    let mut points = CheckPoints::load(&case(fixture)).unwrap();
    for point in &mut points.distances {
        for library in [&mut point.fresh_library, &mut point.method_library, &mut point.reference_library] {
            *library = root().join(&library);
        }
    }
    for point in &mut points.drifts {
        for library in [
            &mut point.fresh_library,
            &mut point.aged_library,
            &mut point.against_fresh_library,
            &mut point.against_aged_library,
        ] {
            *library = root().join(&library);
        }
    }
    change(&mut points);
    let path = folder.join("check_points.json");
    std::fs::write(&path, serde_json::to_string_pretty(&points).unwrap()).unwrap();
    path
}

fn inputs(check_points: PathBuf, out: PathBuf, folder: &Path) -> Inputs {
    Inputs { check_points, out, jobs: 2, summary: folder.join("direct.json"), quiet: true }
}

fn summary(inputs: &Inputs) -> DirectSummary {
    DirectSummary::load(&inputs.summary).unwrap()
}

#[test]
fn check_points_of_the_fixture_pass() {
    let _turn = turn();
    let folder = scratch("pass");
    let inputs = inputs(points(&folder, "methods_direct_nand2.json", |_| {}), build(&folder, &EVERY_NETLIST), &folder);
    direct::run(&inputs).unwrap();
    let summary = summary(&inputs);
    assert_eq!((summary.commit.as_str(), summary.bound_pp), ("4c6210a", BOUND_PP));
    assert_eq!(summary.ngspice_runs + summary.cached_runs, 7);
    assert!(summary.cpu_seconds > 0.0);

    let [distance, drift] = summary.results.as_slice() else { panic!("{:?}", summary.results) };
    assert_eq!((distance.kind.as_str(), distance.flavour.as_str(), distance.other.as_str()), ("distance", "R", "tt_eol_ids"));
    assert_eq!((drift.kind.as_str(), drift.flavour.as_str(), drift.other.as_str()), ("drift", "SL", "R"));
    for result in [distance, drift] {
        assert!(result.pass, "{:?}", result.reasons);
        assert!(result.difference_pp.abs() <= BOUND_PP, "{result:?}");
        assert!((result.difference_pp - (result.direct_pp - result.table_pp)).abs() < 1e-12);
        for run in &result.runs {
            assert!((run.delay_ps / run.table_ps - 1.0).abs() < 0.02, "{run:?}");
            assert!(run.netlist.is_absolute() && run.netlist.exists(), "{run:?}");
        }
    }
    let roles: Vec<&str> = distance.runs.iter().map(|run| run.role.as_str()).collect();
    assert_eq!(roles, ["fresh", "method", "reference"]);
    let roles: Vec<&str> = drift.runs.iter().map(|run| run.role.as_str()).collect();
    assert_eq!(roles, ["fresh", "reference", "against fresh", "against aged"]);
    assert!(drift.runs[2].netlist.ends_with("tt/NAND2xp5_ASAP7_75t_R.sp"), "{:?}", drift.runs[2]);
    assert_eq!(distance.runs[0].state, "B");
    assert!((distance.table_pp + 7.8602).abs() < 1e-3 && (drift.table_pp + 19.1379).abs() < 1e-3);
    std::fs::remove_dir_all(&folder).unwrap();
}

// The fourth review's case: the fresh rise read for a fresh fall, both true entries of the fresh table.
#[test]
fn fresh_rise_in_place_of_the_fresh_fall_fails() {
    let _turn = turn();
    let folder = scratch("fresh-rise");
    let check_points = points(&folder, "methods_direct_nand2_fresh_rise.json", |_| {});
    let inputs = inputs(check_points, build(&folder, &EVERY_NETLIST), &folder);
    let error = direct::run(&inputs).unwrap_err();
    assert!(error.0.contains("fails at 1 of 2 check points"), "{error}");

    let summary = summary(&inputs);
    let distance = &summary.results[0];
    assert!(!distance.pass);
    assert!(distance.difference_pp < -BOUND_PP, "{distance:?}");
    assert!(distance.reasons.iter().any(|r| r.contains("differs from the table figure")), "{:?}", distance.reasons);
    assert!(distance.reasons.iter().any(|r| r.contains("the fresh library gives 22.4091 ps")), "{:?}", distance.reasons);
    assert!(summary.results[1].pass, "{:?}", summary.results[1].reasons);
    std::fs::remove_dir_all(&folder).unwrap();
}

// A method entry read from the reference library: the figure is zero and the names give it away.
#[test]
fn reference_library_in_place_of_the_method_library_fails() {
    let _turn = turn();
    let folder = scratch("wrong-library");
    let check_points = points(&folder, "methods_direct_nand2.json", |points| {
        let point = &mut points.distances[0];
        point.method_library = point.reference_library.clone();
        point.method_ps = point.reference_ps;
        points.drifts.clear();
    });
    let inputs = inputs(check_points, build(&folder, &EVERY_NETLIST), &folder);
    assert!(direct::run(&inputs).is_err());
    let result = &summary(&inputs).results[0];
    assert!(!result.pass && result.table_pp == 0.0 && result.difference_pp < -BOUND_PP, "{result:?}");
    let name = "is ubage_asap7_R_tt_eol_step, not ubage_asap7_R_tt_eol_ids";
    assert!(result.reasons.iter().any(|r| r.contains(name)), "{:?}", result.reasons);
    std::fs::remove_dir_all(&folder).unwrap();
}

// An entry edited by far less than the bound still fails, because the file no longer matches its library.
#[test]
fn edited_table_entry_fails_within_the_bound() {
    let _turn = turn();
    let folder = scratch("edited");
    let check_points = points(&folder, "methods_direct_nand2.json", |points| {
        points.drifts[0].against_aged_ps += 0.001;
        points.distances.clear();
    });
    let inputs = inputs(check_points, build(&folder, &EVERY_NETLIST), &folder);
    assert!(direct::run(&inputs).is_err());
    let result = &summary(&inputs).results[0];
    assert!(!result.pass && result.difference_pp.abs() <= BOUND_PP, "{result:?}");
    assert_eq!(result.reasons.len(), 1, "{:?}", result.reasons);
    assert!(result.reasons[0].contains("the against aged library gives 25.5251 ps"), "{:?}", result.reasons);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn missing_method_netlist_fails_and_leaves_no_summary() {
    let folder = scratch("missing");
    let netlists = [("R", "tt"), ("R", "tt_eol_step"), ("SL", "tt"), ("SL", "tt_eol_step")];
    let inputs = inputs(points(&folder, "methods_direct_nand2.json", |_| {}), build(&folder, &netlists), &folder);
    std::fs::write(&inputs.summary, "{\"results\": []}").unwrap();
    let error = direct::run(&inputs).unwrap_err();
    assert!(error.0.contains("tt_eol_ids") && error.0.contains("no netlist of NAND2xp5_ASAP7_75t_R"), "{error}");
    assert!(!inputs.summary.exists());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn garbled_or_unsettled_ngspice_output_fails() {
    for (script, message) in [
        ("methods_direct_ngspice_garbled.sh", "not a finite number"),
        ("methods_direct_ngspice_off_rail.sh", "not at its rail"),
    ] {
        let folder = scratch(script);
        let inputs = inputs(points(&folder, "methods_direct_nand2.json", |_| {}), build(&folder, &EVERY_NETLIST), &folder);
        let error = direct::run_with_ngspice(&inputs, &case(script)).unwrap_err();
        assert!(error.0.contains(message), "{script}: {error}");
        assert!(!inputs.summary.exists(), "{script}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}

#[test]
fn check_point_file_without_a_point_or_unreadable_fails() {
    let folder = scratch("empty");
    let out = build(&folder, &EVERY_NETLIST);
    let empty = points(&folder, "methods_direct_nand2.json", |points| {
        points.distances.clear();
        points.drifts.clear();
    });
    let error = direct::run(&inputs(empty, out.clone(), &folder)).unwrap_err();
    assert!(error.0.contains("no check point"), "{error}");

    let path = folder.join("garbled.json");
    let text = std::fs::read_to_string(case("methods_direct_nand2.json")).unwrap();
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    assert!(direct::run(&inputs(path, out.clone(), &folder)).is_err());
    assert!(direct::run(&inputs(folder.join("absent.json"), out, &folder)).is_err());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn places_and_views_the_check_cannot_run_fail_before_any_run() {
    let folder = scratch("refused");
    let out = build(&folder, &EVERY_NETLIST);
    let changes: [(&str, fn(&mut CheckPoints)); 6] = [
        ("is not cell_rise or cell_fall", |p| p.distances[0].place.table = "fall_transition".into()),
        ("slew 150 is not a grid point", |p| p.drifts[0].place.slew_ps = 150.0),
        ("not of flavour SL", |p| p.drifts[0].place.cell = "NAND2xp5_ASAP7_75t_L".into()),
        ("the fresh and the reference view are both tt", |p| p.reference = "tt".into()),
        ("is the fresh or the reference view", |p| p.distances[0].method = "tt_eol_step".into()),
        ("no timing group", |p| p.distances[0].place.when = Some("B".into())),
    ];
    for (message, change) in changes {
        let error = direct::run(&inputs(points(&folder, "methods_direct_nand2.json", change), out.clone(), &folder))
            .unwrap_err();
        assert!(error.0.contains(message), "{message}: {error}");
        assert!(!folder.join("direct.json").exists());
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

// The fixtures differ from each other in the fresh fall of the distance alone.
#[test]
fn fresh_rise_fixture_differs_in_the_fresh_delay_alone() {
    let good = CheckPoints::load(&case("methods_direct_nand2.json")).unwrap();
    let mut swapped = CheckPoints::load(&case("methods_direct_nand2_fresh_rise.json")).unwrap();
    assert_eq!((good.distances[0].fresh_ps, swapped.distances[0].fresh_ps), (22.4091, 34.0932));
    swapped.distances[0].fresh_ps = good.distances[0].fresh_ps;
    assert_eq!(swapped, good);
}
