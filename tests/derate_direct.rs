use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

use ubage::derate::direct::{self, read_arc, DriveState, Inputs, Run, Summary, Verdict, BOUND_PCT};
use ubage::derate::{Derates, Point};
use ubage::kit;
use ubage::pool::Pool;

const INVERTER: &str = "INVx1_ASAP7_75t_R";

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

fn fixture(name: &str) -> PathBuf {
    root().join("tests/fixtures").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-derate-direct-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A build folder with the inverter's netlists of the views named.
fn build(folder: &Path, views: &[&str]) -> PathBuf {
    let out = folder.join("build");
    for view in views {
        let netlists = out.join("netlists").join(view);
        std::fs::create_dir_all(&netlists).unwrap();
        std::fs::copy(fixture(&format!("derate_direct_INVx1_{view}.sp")), netlists.join(format!("{INVERTER}.sp"))).unwrap();
    }
    out
}

fn inputs(derates: PathBuf, out: PathBuf, folder: &Path) -> Inputs {
    Inputs { derates, out, jobs: 2, summary: folder.join("direct.json"), quiet: true }
}

fn summary(inputs: &Inputs) -> Summary {
    serde_json::from_str(&std::fs::read_to_string(&inputs.summary).unwrap()).unwrap()
}

/// The inverter fixture with its setting point changed.
fn changed(folder: &Path, change: impl Fn(&mut Point, &mut f64)) -> PathBuf {
    let mut derates = Derates::load(&case("derate_direct_inv.json")).unwrap();
    let derate = derates.flavours[0].derate.as_mut().unwrap();
    change(&mut derate.setting, &mut derate.unrounded);
    let path = folder.join("derate.json");
    std::fs::write(&path, serde_json::to_string_pretty(&derates).unwrap()).unwrap();
    path
}

fn point(table: &str) -> Point {
    Point {
        cell: INVERTER.into(),
        related_pin: "A".into(),
        pin: "Y".into(),
        timing_sense: Some("negative_unate".into()),
        when: None,
        table: table.into(),
        slew_ps: 20.0,
        load_ff: 1.44,
        fresh_ps: 0.0,
        aged_ps: 0.0,
    }
}

// The deck against both tables at one point, which catches a ramp off by a factor or a swapped edge.
#[test]
fn inverter_deck_matches_our_table_and_the_kit_at_20_ps_and_1_44_ff() {
    let _turn = turn();
    let folder = scratch("inverter");
    let (models, osdi) = kit::device_models().expect("kit");
    let ours = case("derate_direct_R_tt.lib");
    let theirs = root().join("tests/fixtures/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122_INVx1.lib");
    let header = read_arc(&ours, &point("cell_rise")).unwrap().header;
    let netlist = fixture("derate_direct_INVx1_tt.sp");
    let mut runs = Vec::new();
    for output_rising in [true, false] {
        runs.push(Run {
            cell: INVERTER.into(),
            view: "tt".into(),
            netlist: netlist.clone(),
            ports: direct::netlist_ports(&netlist, INVERTER).unwrap(),
            pin: "A".into(),
            output: "Y".into(),
            state: DriveState { levels: vec![], input_rising: !output_rising },
            output_rising,
            slew_ps: 20.0,
            load_ff: 1.44,
            settle: 300e-12,
        });
    }
    let jobs: Vec<_> = runs.iter().map(|run| run.job(&header, &models, &osdi).unwrap()).collect();
    let pool = Pool { jobs: 2, cache: folder.join("cache"), runs: folder.join("runs"), osdi: osdi.clone(), progress: false };
    let (outcomes, _) = pool.run(&jobs).unwrap();
    let rise = runs[0].delay_ps(&header, &outcomes[0]).unwrap();
    let fall = runs[1].delay_ps(&header, &outcomes[1]).unwrap();

    let entries = |library: &Path| {
        (read_arc(library, &point("cell_rise")).unwrap().table_ps, read_arc(library, &point("cell_fall")).unwrap().table_ps)
    };
    let (our_rise, our_fall) = entries(&ours);
    let (kit_rise, kit_fall) = entries(&theirs);
    for (what, direct, table) in [("rise", rise, our_rise), ("fall", fall, our_fall)] {
        assert!((direct / table - 1.0).abs() < 0.02, "{what}: deck {direct} ps, our table {table} ps");
    }
    // the kit was characterised on its own bench, so only the edge and the scale are held to it
    for (what, direct, same, other) in [("rise", rise, kit_rise, kit_fall), ("fall", fall, kit_fall, kit_rise)] {
        assert!((direct / same - 1.0).abs() < 0.1, "{what}: deck {direct} ps, kit {same} ps");
        assert!((direct - same).abs() < (direct - other).abs(), "{what}: deck {direct} ps is nearer the kit's other edge {other} ps");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn setting_arc_of_the_fixture_passes_and_a_flavour_without_derate_is_recorded() {
    let _turn = turn();
    let folder = scratch("pass");
    let inputs = inputs(case("derate_direct_inv.json"), build(&folder, &["tt", "tt_eol_step"]), &folder);
    direct::run(&inputs).unwrap();
    let summary = summary(&inputs);
    assert_eq!(summary.verdict, Verdict::Pass);
    assert_eq!(summary.ngspice_runs + summary.cached_runs, 2);
    assert!(summary.cpu_seconds > 0.0);

    let r = &summary.flavours[0];
    assert_eq!((r.flavour.as_str(), r.verdict), ("R", Verdict::Pass), "{:?}", r.reasons);
    let figures = r.direct.as_ref().unwrap();
    assert_eq!(figures.states.len(), 1);
    assert_eq!(figures.states[0].input_edge, "fall");
    assert!((figures.fresh_ps / figures.fresh_table_ps - 1.0).abs() < 0.02, "{figures:?}");
    assert!((figures.aged_ps / figures.aged_table_ps - 1.0).abs() < 0.02, "{figures:?}");
    assert!(figures.difference_pct.abs() <= BOUND_PCT);

    let l = &summary.flavours[1];
    assert_eq!((l.flavour.as_str(), l.verdict, l.direct.is_none()), ("L", Verdict::NoDerate, true));
    assert_eq!(l.reasons, ["the tt_eol_step library of L is left out whole"]);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn swapped_table_fails_on_the_direct_ratio() {
    let _turn = turn();
    let folder = scratch("swapped");
    let derates = changed(&folder, |point, _| point.table = "cell_fall".into());
    let inputs = inputs(derates, build(&folder, &["tt", "tt_eol_step"]), &folder);
    let error = direct::run(&inputs).unwrap_err();
    assert!(error.0.contains("fails for R"), "{error}");
    let summary = summary(&inputs);
    assert_eq!(summary.verdict, Verdict::Fail);
    let r = &summary.flavours[0];
    assert!(r.reasons.iter().any(|reason| reason.contains("differs from the unrounded derate")), "{:?}", r.reasons);
    assert!(r.direct.as_ref().unwrap().difference_pct.abs() > BOUND_PCT);
    std::fs::remove_dir_all(&folder).unwrap();
}

// The third review's case: an aged rise over a fresh fall, both of them true entries of the tables.
#[test]
fn derate_of_an_aged_rise_over_a_fresh_fall_fails() {
    let _turn = turn();
    let folder = scratch("mixed");
    let derates = changed(&folder, |point, unrounded| {
        point.fresh_ps = 26.3229;
        *unrounded = point.aged_ps / point.fresh_ps;
    });
    let inputs = inputs(derates, build(&folder, &["tt", "tt_eol_step"]), &folder);
    assert!(direct::run(&inputs).is_err());
    let r = &summary(&inputs).flavours[0];
    assert_eq!(r.verdict, Verdict::Fail);
    assert!(r.direct.as_ref().unwrap().difference_pct < -BOUND_PCT, "{r:?}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn missing_reference_netlist_fails_and_leaves_no_summary() {
    let folder = scratch("missing");
    let inputs = inputs(case("derate_direct_inv.json"), build(&folder, &["tt"]), &folder);
    std::fs::write(&inputs.summary, "{\"verdict\": \"pass\"}").unwrap();
    let error = direct::run(&inputs).unwrap_err();
    assert!(error.0.contains("tt_eol_step") && error.0.contains("no netlist of INVx1_ASAP7_75t_R"), "{error}");
    assert!(!inputs.summary.exists());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn garbled_or_missing_ngspice_output_fails() {
    for (script, message) in [
        ("ngspice_direct_garbled.sh", "not a finite number"),
        ("ngspice_direct_no_delay.sh", "has no value"),
    ] {
        let folder = scratch(script);
        let inputs = inputs(case("derate_direct_inv.json"), build(&folder, &["tt", "tt_eol_step"]), &folder);
        let error = direct::run_with_ngspice(&inputs, &case(script)).unwrap_err();
        assert!(error.0.contains(message), "{script}: {error}");
        assert!(!inputs.summary.exists(), "{script}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}

#[test]
fn derate_file_without_a_derate_or_unreadable_fails() {
    let folder = scratch("nothing");
    let mut derates = Derates::load(&case("derate_direct_inv.json")).unwrap();
    derates.flavours.remove(0);
    let path = folder.join("derate.json");
    std::fs::write(&path, serde_json::to_string(&derates).unwrap()).unwrap();
    let out = build(&folder, &["tt", "tt_eol_step"]);
    let error = direct::run(&inputs(path.clone(), out.clone(), &folder)).unwrap_err();
    assert!(error.0.contains("nothing was checked"), "{error}");

    derates.flavours[0].no_derate = None;
    std::fs::write(&path, serde_json::to_string(&derates).unwrap()).unwrap();
    let error = direct::run(&inputs(path.clone(), out.clone(), &folder)).unwrap_err();
    assert!(error.0.contains("neither a derate nor a reason"), "{error}");

    let text = std::fs::read_to_string(case("derate_direct_inv.json")).unwrap();
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    assert!(direct::run(&inputs(path.clone(), out.clone(), &folder)).is_err());
    assert!(direct::run(&inputs(folder.join("absent.json"), out, &folder)).is_err());
    std::fs::remove_dir_all(&folder).unwrap();
}

// The fixture for a run against a build names the R setting arc, and its copy only swaps the table.
#[test]
fn build_fixtures_load_and_differ_in_the_table_alone() {
    let setting = |name: &str| Derates::load(&case(name)).unwrap().flavours[0].derate.clone().unwrap().setting;
    let (good, swapped) = (setting("derate_direct_R.json"), setting("derate_direct_R_swapped.json"));
    assert_eq!((good.table.as_str(), swapped.table.as_str()), ("cell_rise", "cell_fall"));
    assert_eq!(Point { table: good.table.clone(), ..swapped }, good);
}
