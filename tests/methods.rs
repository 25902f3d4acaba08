// The method comparison and its report on a small build of our own (tests/cases/methods_libs.py)

use std::path::{Path, PathBuf};

use ubage::methods::compute::{run, Figures, Inputs, Spread, Summary};
use ubage::methods::{CheckPoints, CheckResult, DirectSummary, NetlistRun};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

/// A copy of the test build, and the inputs of `ubage methods` on it.
fn setup(test: &str, pending: &str, ci: bool) -> Inputs {
    let build = std::env::temp_dir().join(format!("ubage-methods-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    copy_tree(&case("methods_build"), &build);
    Inputs {
        range: case("methods_range.toml"),
        project: case("methods_project.toml"),
        pending: case(pending),
        ci,
        summary: build.join("methods/methods.json"),
        check_points: build.join("methods/check_points.json"),
        plots: build.join("methods/plots"),
        build,
    }
}

fn library(inputs: &Inputs, flavour: &str, view: &str) -> PathBuf {
    inputs.build.join("candidate").join(view).join(format!("ubage_asap7_{flavour}_{view}.lib"))
}

fn spread<'a>(spreads: &'a [Spread], flavour: &str, method: &str, cell: Option<&str>, class: &str) -> &'a Spread {
    spreads
        .iter()
        .find(|spread| spread.flavour == flavour && spread.method == method && spread.cell.as_deref() == cell && spread.class == class)
        .unwrap_or_else(|| panic!("no {flavour} {method} {cell:?} {class}"))
}

fn near(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-9
}

fn at(figures: &Figures) -> (&str, &str, &str, f64, f64) {
    let place = &figures.worst_place;
    (place.cell.as_str(), place.related_pin.as_str(), place.table.as_str(), place.slew_ps, place.load_ff)
}

#[test]
fn distances_against_hand_figures() {
    let inputs = setup("hand", "methods_pending_none.txt", true);
    run(&inputs).unwrap();
    let summary = Summary::load(&inputs.summary).unwrap();

    // INVx1 A to Y rising at 160 ps and 4 fF: 26 ps fresh, 28.6 ps in the reference and 24 ps under
    // tt_eol_vth, so the method speeds the entry up where the reference slows it down
    let rise = spread(&summary.distances, "R", "tt_eol_vth", None, "delay, rise, inverting");
    assert_eq!(rise.ps.entries, 18, "INVx1 and both NAND2xp5 groups, three slews by two loads");
    assert!(near(rise.ps.worst, -4.6), "{}", rise.ps.worst);
    assert_eq!(at(&rise.ps), ("INVx1_ASAP7_75t_R", "A", "cell_rise", 160.0, 4.0));
    let percent = rise.percent.as_ref().unwrap();
    assert!(near(percent.worst, -4.6 / 26.0 * 100.0), "{}", percent.worst);
    // every other entry is 1.08 against 1.10, so -2 %; magnitudes 2 (17 of them) and 17.69: 0.95 x 17 = 16.15
    assert!(near(percent.median, -2.0), "{}", percent.median);
    assert!(near(percent.p95, 2.0 + 0.15 * (4.6 / 26.0 * 100.0 - 2.0)), "{}", percent.p95);

    // XNOR2xp5 carries both senses on A, so its arcs are non-unate; at 40 ps and 4 fF the reference ages by 1.2
    let xnor = spread(&summary.distances, "R", "tt_eol_vth", None, "delay, rise, non-unate");
    let xnor_percent = xnor.percent.as_ref().unwrap();
    assert!(near(xnor_percent.worst, (17.0 * 1.08 - 20.4) / 17.0 * 100.0), "{}", xnor_percent.worst);
    assert_eq!(at(xnor_percent), ("XNOR2xp5_ASAP7_75t_R", "A", "cell_rise", 40.0, 4.0));
    assert!(near(spread(&summary.distances, "R", "tt_eol_vth", None, "slew, rise, inverting").ps.worst, 0.0));
    assert!(summary.distances.iter().all(|spread| spread.flavour == "R"));

    // NAND2xp5 A to Y falling at 10 ps and 1 fF is 4.99 ps fresh, so it has no percentage; at 40 ps it is 5 ps
    let fall = spread(&summary.distances, "R", "tt_eol_vth", None, "delay, fall, inverting");
    assert_eq!(fall.ps.entries, 18);
    assert_eq!(fall.percent.as_ref().unwrap().entries, 17);

    // per cell, and under tt_eol_ids with the largest distance at XNOR2xp5's planted entry
    let inverter = spread(&summary.cell_distances, "R", "tt_eol_vth", Some("INVx1_ASAP7_75t_R"), "delay, rise, inverting");
    assert_eq!(inverter.ps.entries, 6);
    assert!(near(inverter.ps.worst, -4.6));
    let nand = spread(&summary.cell_distances, "R", "tt_eol_vth", Some("NAND2xp5_ASAP7_75t_R"), "delay, rise, inverting");
    assert!(near(nand.percent.as_ref().unwrap().worst, -2.0));
    let ids = spread(&summary.distances, "R", "tt_eol_ids", None, "delay, rise, non-unate");
    assert!(near(ids.percent.as_ref().unwrap().worst, (21.25 - 20.4) / 17.0 * 100.0));

    // derates: 1.08 and 1.25 against the reference's 1.2
    let derate = |method: &str| summary.derates.iter().find(|pair| pair.flavour == "R" && pair.method == method).unwrap();
    assert_eq!(derate("tt_eol_vth").method_derate.value, 1.08);
    assert_eq!(derate("tt_eol_vth").reference_derate.value, 1.2);
    assert_eq!(derate("tt_eol_ids").method_derate.value, 1.25);
    let references: Vec<(&str, f64)> =
        summary.references.iter().map(|reference| (reference.flavour.as_str(), reference.derate.as_ref().unwrap().value)).collect();
    assert_eq!(references, vec![("R", 1.2), ("L", 1.2)]);

    // shift levels: N1 at -22 mV under the method, 21.2 mV in the reference, a loss of 6.92 %
    let level = summary.shifts.iter().find(|level| level.cell == "INVx1_ASAP7_75t_R" && level.method == "tt_eol_ids").unwrap();
    assert!(near(level.shift_mv, 22.0) && level.device == "N1");
    assert!(near(level.reference_shift_mv, 21.2) && level.reference_device == "N1");
    assert!(near(level.idsat_loss_pct.unwrap(), 6.92));
    let one_shot = summary.shifts.iter().find(|level| level.cell == "INVx1_ASAP7_75t_R" && level.method == "tt_eol_vth").unwrap();
    assert_eq!(one_shot.idsat_loss_pct, None);
}

#[test]
fn drifts_against_hand_figures() {
    let inputs = setup("drift", "methods_pending_none.txt", true);
    run(&inputs).unwrap();
    let summary = Summary::load(&inputs.summary).unwrap();
    let drift = |class: &str| summary.drifts.iter().find(|drift| drift.flavour == "L" && drift.class == class).unwrap();

    // L ages INVx1 A to Y falling at 40 ps and 1 fF by 1.15 where R ages it by 1.1
    let fall = drift("delay, fall, inverting");
    let pp = fall.pp.as_ref().unwrap();
    assert!(near(pp.worst, 5.0), "{}", pp.worst);
    assert_eq!(at(pp), ("INVx1_ASAP7_75t_L", "A", "cell_fall", 40.0, 1.0));
    assert!(pp.median.abs() < 1e-9);
    // L's fresh falls at 10 and 40 ps and 1 fF are 4.95 (INVx1), 4.491 and 4.5 (NAND2xp5 A), 4.9401 and 4.95 (B)
    assert_eq!(fall.below_floor, 5);
    assert_eq!(pp.entries + fall.below_floor, 18);

    // and NAND2xp5 A to Y rising at 10 ps and 1 fF by 1.07, the other way
    let rise = drift("delay, rise, inverting").pp.as_ref().unwrap();
    assert!(near(rise.worst, -3.0), "{}", rise.worst);
    assert_eq!(at(rise), ("NAND2xp5_ASAP7_75t_L", "A", "cell_rise", 10.0, 1.0));
    let cell = summary.cell_drifts.iter().find(|drift| drift.cell.as_deref() == Some("NAND2xp5") && drift.class == "delay, rise, inverting").unwrap();
    assert!(near(cell.pp.as_ref().unwrap().worst, -3.0));

    // no slew class in a drift
    assert!(summary.drifts.iter().all(|drift| drift.class.starts_with("delay")));
}

#[test]
fn check_points_are_the_library_entries() {
    let inputs = setup("points", "methods_pending_none.txt", true);
    run(&inputs).unwrap();
    let points = CheckPoints::load(&inputs.check_points).unwrap();
    assert_eq!(points.distances.len(), 2);
    assert_eq!(points.drifts.len(), 1);

    let one_shot = points.distances.iter().find(|point| point.method == "tt_eol_vth").unwrap();
    assert_eq!((one_shot.place.cell.as_str(), one_shot.place.slew_ps, one_shot.place.load_ff), ("INVx1_ASAP7_75t_R", 160.0, 4.0));
    assert_eq!((one_shot.fresh_ps, one_shot.method_ps, one_shot.reference_ps), (26.0, 24.0, 28.6));
    assert!(one_shot.distance_pp() < 0.0);
    assert_eq!(one_shot.method_library, library(&inputs, "R", "tt_eol_vth"));

    let current = points.distances.iter().find(|point| point.method == "tt_eol_ids").unwrap();
    assert_eq!(current.place.when.as_deref(), Some("B"));
    assert_eq!((current.fresh_ps, current.method_ps, current.reference_ps), (17.0, 21.25, 20.4));

    let drift = &points.drifts[0];
    assert_eq!((drift.flavour.as_str(), drift.against.as_str(), drift.against_cell.as_str()), ("L", "R", "INVx1_ASAP7_75t_R"));
    assert_eq!((drift.fresh_ps, drift.aged_ps, drift.against_fresh_ps, drift.against_aged_ps), (7.2, 8.28, 8.0, 8.8));
    assert!(near(drift.drift_pp(), 5.0));
}

#[test]
fn pairs_not_built_in_the_ci_sample_say_why() {
    let inputs = setup("sample", "methods_pending_none.txt", true);
    run(&inputs).unwrap();
    let summary = Summary::load(&inputs.summary).unwrap();
    let pair = summary.pairs.iter().find(|pair| pair.flavour == "L" && pair.method == "tt_eol_vth").unwrap();
    let why = pair.not_built.as_deref().unwrap();
    assert!(why.contains("[ci.views]") && why.contains("L at tt and tt_eol_step only") && why.contains("make release"), "{why}");
    assert!(summary.pairs.iter().filter(|pair| pair.flavour == "R").all(|pair| pair.not_built.is_none() && pair.entries > 0));

    // without --ci every view is expected, and the L libraries are there
    let whole = setup("whole", "methods_pending_none.txt", false);
    run(&whole).unwrap();
    let summary = Summary::load(&whole.summary).unwrap();
    assert!(summary.pairs.iter().all(|pair| pair.not_built.is_none()));
    assert_eq!(summary.check_points.distances.len(), 4);
}

#[test]
fn missing_expected_library_fails_naming_it() {
    let inputs = setup("missing-method", "methods_pending_none.txt", false);
    let method = library(&inputs, "L", "tt_eol_vth");
    std::fs::remove_file(&method).unwrap();
    let message = run(&inputs).unwrap_err().0;
    assert!(message.contains(&method.display().to_string()), "{message}");
    // CI's sample does not expect it
    let sample = Inputs { ci: true, ..inputs };
    run(&sample).unwrap();

    let inputs = setup("missing-flavour", "methods_pending_none.txt", true);
    let fresh = library(&inputs, "L", "tt");
    std::fs::remove_file(&fresh).unwrap();
    let message = run(&inputs).unwrap_err().0;
    assert!(message.contains(&fresh.display().to_string()), "{message}");
}

#[test]
fn grid_unlike_the_reference_fails_naming_the_library() {
    // the reference with another grid
    let inputs = setup("grid-reference", "methods_pending_none.txt", true);
    let reference = library(&inputs, "R", "tt_eol_step");
    std::fs::copy(case("methods_grid.lib"), &reference).unwrap();
    let message = run(&inputs).unwrap_err().0;
    assert!(message.contains(&format!("index grid of {} differs", reference.display())), "{message}");

    // a method with the reference's grid where the others differ
    let inputs = setup("grid-method", "methods_pending_none.txt", true);
    let method = library(&inputs, "R", "tt_eol_vth");
    std::fs::copy(case("methods_grid.lib"), &method).unwrap();
    let message = run(&inputs).unwrap_err().0;
    assert!(message.contains(&format!("index grid of {} differs", method.display())), "{message}");

    // a drift whose flavour's reference differs from the other three
    let inputs = setup("grid-drift", "methods_pending_none.txt", true);
    let aged = library(&inputs, "L", "tt_eol_step");
    let text = std::fs::read_to_string(&aged).unwrap().replace("index_2 (\"1, 4\")", "index_2 (\"1, 5\")");
    std::fs::write(&aged, text).unwrap();
    let message = run(&inputs).unwrap_err().0;
    assert!(message.contains(&format!("index grid of {} differs", aged.display())), "{message}");
}

#[test]
fn left_out_cell_is_not_counted_and_is_named() {
    let inputs = setup("left-out", "methods_pending_xnor.txt", true);
    run(&inputs).unwrap();
    let summary = Summary::load(&inputs.summary).unwrap();
    let pair = summary.pairs.iter().find(|pair| pair.flavour == "R" && pair.method == "tt_eol_vth").unwrap();
    assert!(!pair.counted.contains(&"XNOR2xp5_ASAP7_75t_R".to_string()));
    assert_eq!(pair.counted.len(), 3);
    assert!(!summary.distances.iter().any(|spread| spread.method == "tt_eol_vth" && spread.class.ends_with("non-unate")));
    // tt_eol_ids still counts it
    assert!(summary.distances.iter().any(|spread| spread.method == "tt_eol_ids" && spread.class.ends_with("non-unate")));

    let left = &summary.left_out;
    assert_eq!(left.len(), 1, "{left:?}");
    assert_eq!((left[0].cell.as_str(), left[0].view.as_str(), left[0].figure.as_str()), ("XNOR2xp5_ASAP7_75t_R", "tt_eol_vth", "R tt_eol_vth"));
    assert!(left[0].reason.contains("6.1 %"));

    // the reference over the same three cells no longer sees XNOR2xp5's 1.2
    let derate = summary.derates.iter().find(|pair| pair.method == "tt_eol_vth").unwrap();
    assert_eq!(derate.reference_derate.value, 1.1);
    assert_eq!(derate.cells, 3);
}

#[test]
fn reference_library_left_out_whole_has_no_drift_and_does_not_fail() {
    let inputs = setup("inverter-l", "methods_pending_inverter_l.txt", true);
    run(&inputs).unwrap();
    let summary = Summary::load(&inputs.summary).unwrap();
    let pair = &summary.drift_pairs[0];
    let why = pair.not_counted.as_deref().unwrap();
    assert!(why.contains("tt_eol_step library is left out whole") && why.contains("INVx1_ASAP7_75t_L"), "{why}");
    assert!(summary.drifts.is_empty() && summary.check_points.drifts.is_empty());
    assert_eq!(summary.left_out.iter().filter(|left| left.figure == "L against R").count(), 4);
    let reference = summary.references.iter().find(|reference| reference.flavour == "L").unwrap();
    assert!(reference.derate.is_none() && reference.none.is_some());
}

#[test]
fn garbled_or_missing_shift_table_fails() {
    let inputs = setup("garbled-shifts", "methods_pending_none.txt", true);
    let table = inputs.build.join("shifts/tt_eol_vth/INVx1_ASAP7_75t_R.tsv");
    std::fs::copy(case("methods_shift_garbled.tsv"), &table).unwrap();
    let message = run(&inputs).unwrap_err().0;
    assert!(message.contains(&format!("{}:4", table.display())) && message.contains("shift"), "{message}");

    let inputs = setup("missing-shifts", "methods_pending_none.txt", true);
    let table = inputs.build.join("shifts/tt_eol_step/BUFx8_ASAP7_75t_R.tsv");
    std::fs::remove_file(&table).unwrap();
    let message = run(&inputs).unwrap_err().0;
    assert!(message.contains(&table.display().to_string()), "{message}");
}

#[test]
fn garbled_project_or_range_fails() {
    let mut inputs = setup("garbled-range", "methods_pending_none.txt", true);
    inputs.range = case("methods_project.toml");
    assert!(run(&inputs).unwrap_err().0.contains("methods_project.toml"));
    let mut inputs = setup("garbled-project", "methods_pending_none.txt", true);
    inputs.project = case("methods_range.toml");
    assert!(run(&inputs).unwrap_err().0.contains("methods_range.toml"));
}

/// Counts the `class="mark"` elements of an SVG after Python's XML parser has read it whole.
fn marks(path: &Path) -> usize {
    let script = "import sys, xml.etree.ElementTree as tree\n\
                  root = tree.parse(sys.argv[1]).getroot()\n\
                  assert root.tag == '{http://www.w3.org/2000/svg}svg', root.tag\n\
                  print(sum(1 for element in root.iter() if element.get('class') == 'mark'))";
    let output = std::process::Command::new("python3").args(["-c", script]).arg(path).output().expect("python3 runs");
    assert!(output.status.success(), "{}: {}", path.display(), String::from_utf8_lossy(&output.stderr));
    String::from_utf8(output.stdout).unwrap().trim().parse().unwrap()
}

#[test]
fn plots_are_valid_svg_with_a_mark_per_entry() {
    let inputs = setup("plots", "methods_pending_none.txt", false);
    run(&inputs).unwrap();
    let summary = Summary::load(&inputs.summary).unwrap();
    let plot = summary.plots.iter().find(|plot| plot.method == "tt_eol_vth" && plot.class == "delay, rise, inverting").unwrap();
    assert_eq!(plot.path, inputs.plots.join("tt_eol_vth_delay_rise_inverting.svg"));
    // 18 entries of R and 18 of L
    assert_eq!(plot.marks, 36);
    assert_eq!(marks(&plot.path), 36);
    let text = std::fs::read_to_string(&plot.path).unwrap();
    assert_eq!(text.matches("<circle class=\"mark\"").count(), 18);
    assert_eq!(text.matches("<rect class=\"mark\"").count(), 18);

    // two methods by the six delay and six slew classes of the test cells
    for plot in &summary.plots {
        assert_eq!(marks(&plot.path), plot.marks, "{}", plot.path.display());
    }
    assert_eq!(summary.plots.len(), 2 * 12);
}

// the report

fn direct(points: &CheckPoints, offset: f64) -> DirectSummary {
    let mut results = Vec::new();
    for point in &points.distances {
        let roles = [("fresh", &point.fresh_library), ("method", &point.method_library), ("reference", &point.reference_library)];
        results.push(result("distance", &point.flavour, &point.method, point.place.clone(), point.distance_pp(), offset, &roles));
    }
    for point in &points.drifts {
        let roles = [
            ("fresh", &point.fresh_library),
            ("reference", &point.aged_library),
            ("against fresh", &point.against_fresh_library),
            ("against aged", &point.against_aged_library),
        ];
        results.push(result("drift", &point.flavour, &point.against, point.place.clone(), point.drift_pp(), offset, &roles));
    }
    DirectSummary {
        check_points: PathBuf::from("check_points.json"),
        commit: points.commit.clone(),
        bound_pp: ubage::methods::BOUND_PP,
        results,
        ngspice_runs: 10,
        cached_runs: 0,
        cpu_seconds: 12.5,
    }
}

fn result(kind: &str, flavour: &str, other: &str, place: ubage::methods::Place, table_pp: f64, offset: f64, roles: &[(&str, &PathBuf)]) -> CheckResult {
    // a netlist stands in for each library the figure read
    let runs = roles
        .iter()
        .map(|(role, library)| NetlistRun {
            role: role.to_string(),
            netlist: library.with_extension("sp"),
            state: "B".into(),
            delay_ps: 10.0,
            table_ps: 10.0,
        })
        .collect();
    CheckResult {
        kind: kind.into(),
        flavour: flavour.into(),
        other: other.into(),
        place,
        table_pp,
        direct_pp: table_pp + offset,
        difference_pp: offset,
        pass: offset.abs() <= ubage::methods::BOUND_PP,
        runs,
        reasons: Vec::new(),
    }
}

fn report_with(test: &str, change: impl FnOnce(&mut DirectSummary)) -> Result<String, String> {
    report_on(setup(test, "methods_pending_none.txt", true), change)
}

fn report_on(inputs: Inputs, change: impl FnOnce(&mut DirectSummary)) -> Result<String, String> {
    run(&inputs).unwrap();
    let points = CheckPoints::load(&inputs.check_points).unwrap();
    let mut summary = direct(&points, 0.1);
    change(&mut summary);
    let path = inputs.build.join("methods/direct.json");
    std::fs::write(&path, serde_json::to_string_pretty(&summary).unwrap()).unwrap();
    let report = ubage::report::methods::Inputs { summary: inputs.summary.clone(), direct: path, out: inputs.build.join("methods.md") };
    ubage::report::methods::report(&report).map_err(|e| e.0)
}

#[test]
fn report_names_its_run_and_the_method_to_ship() {
    let text = report_with("report", |_| {}).unwrap();
    assert!(text.contains("assumed, not measured"), "{text}");
    assert!(text.contains("ubage methods --range") && text.contains("--ci"), "{text}");
    assert!(text.contains("| distance | R tt_eol_vth | INVx1_ASAP7_75t_R A-Y cell_rise (160 ps, 4 fF) | 26.000 / 24.000 / 28.600 | -17.692 | -17.592 | +0.100 | pass |"), "{text}");
    assert!(text.contains("| drift | L against R | INVx1_ASAP7_75t_L A-Y cell_fall (40 ps, 1 fF) |"), "{text}");
    assert!(text.contains("| L | tt_eol_vth | not built in this run: CI's sample"), "{text}");
    // the one-shot method falls short and the drain-current one covers the reference
    assert!(text.contains("The first to qualify is tt_eol_ids, whose derate exceeds the reference's by 0.050 in R"), "{text}");
    assert!(text.contains("tt_eol_vth falls 0.120 short in R"), "{text}");
    assert!(text.contains("This run built no method library of L"), "{text}");
}

#[test]
fn report_fails_on_a_missing_or_failed_check_point() {
    let message = report_with("report-missing", |summary| {
        summary.results.pop();
    })
    .unwrap_err();
    assert!(message.contains("direct results for 3 check points"), "{message}");

    let message = report_with("report-moved", |summary| summary.results[0].place.load_ff = 1.0).unwrap_err();
    assert!(message.contains("no direct result"), "{message}");

    let message = report_with("report-failed", |summary| {
        let result = &mut summary.results[1];
        result.direct_pp = result.table_pp + 0.6;
        result.difference_pp = 0.6;
        result.pass = false;
        result.reasons = vec!["0.6 pp past 0.5 pp".into()];
    })
    .unwrap_err();
    assert!(message.contains("failed: 0.6 pp past 0.5 pp"), "{message}");

    // marked as passed, but past the bound
    let message = report_with("report-passed-past", |summary| {
        let result = &mut summary.results[2];
        result.direct_pp = result.table_pp - 0.51;
        result.difference_pp = -0.51;
    })
    .unwrap_err();
    assert!(message.contains("past 0.5 pp"), "{message}");

    // a drift that reran only the two aged netlists, as finding U5 of the design review describes
    let message = report_with("report-two-runs", |summary| {
        let drift = summary.results.iter_mut().find(|result| result.kind == "drift").unwrap();
        drift.runs.retain(|run| run.role == "reference" || run.role == "against aged");
    })
    .unwrap_err();
    assert!(message.contains("ran 2 netlists (2 distinct), where its figure uses 4"), "{message}");

    let message = report_with("report-stale", |summary| summary.commit = "0000000".into()).unwrap_err();
    assert!(message.contains("commit 0000000"), "{message}");

    let message = report_with("report-bound", |summary| summary.bound_pp = 1.0).unwrap_err();
    assert!(message.contains("judged against 1 pp"), "{message}");
}

#[test]
fn report_fails_on_a_garbled_direct_summary() {
    let inputs = setup("report-garbled", "methods_pending_none.txt", true);
    run(&inputs).unwrap();
    let path = inputs.build.join("methods/direct.json");
    std::fs::write(&path, "{\"results\": [}").unwrap();
    let report = ubage::report::methods::Inputs { summary: inputs.summary.clone(), direct: path.clone(), out: inputs.build.join("methods.md") };
    assert!(ubage::report::methods::report(&report).unwrap_err().0.contains(&path.display().to_string()));
    let missing = ubage::report::methods::Inputs { direct: inputs.build.join("methods/none.json"), ..report };
    assert!(ubage::report::methods::report(&missing).unwrap_err().0.contains("none.json"));

    // and a summary of ubage methods cut short
    let text = std::fs::read_to_string(&inputs.summary).unwrap();
    std::fs::write(&inputs.summary, &text[..text.len() / 2]).unwrap();
    let cut = ubage::report::methods::Inputs { direct: path, ..missing };
    assert!(ubage::report::methods::report(&cut).unwrap_err().0.contains("methods.json"));
}

#[test]
fn report_keeps_a_reason_with_a_pipe_or_backslash_in_its_cell() {
    for (test, reason) in [("pipe", "arcs: 6.1 % | slew 2.0 % on XNOR2xp5_ASAP7_75t_R"), ("backslash", "arcs: 6.1 % on runs\\XNOR2xp5\\ A \\| B")] {
        let mut inputs = setup(&format!("report-{test}"), "methods_pending_none.txt", true);
        inputs.pending = inputs.build.join("pending");
        std::fs::write(&inputs.pending, format!("ubage:liberty:XNOR2xp5_ASAP7_75t_R/tt_eol_vth/present   {reason}\n")).unwrap();
        let text = report_on(inputs, |_| {}).unwrap();
        let row = text.lines().find(|line| line.starts_with("| XNOR2xp5_ASAP7_75t_R | tt_eol_vth |")).unwrap_or_else(|| panic!("{text}"));
        assert_eq!(ubage::report::table_cells(row).unwrap(), vec!["XNOR2xp5_ASAP7_75t_R", "tt_eol_vth", "R tt_eol_vth", reason], "{row}");
    }
}
