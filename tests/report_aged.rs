use std::path::{Path, PathBuf};

use ubage::report::aged::{report, Inputs};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

/// A signoff folder holding the given case as its report.json, or no report when `report` is none.
fn signoff_folder(name: &str, report: Option<&str>) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-report-aged-{}", std::process::id())).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    if let Some(report) = report {
        std::fs::copy(case(report), folder.join("report.json")).unwrap();
    }
    folder
}

fn inputs(signoff: PathBuf) -> Inputs {
    Inputs {
        signoff,
        first: case("aged_first.json"),
        rerun: case("aged_rerun.json"),
        pending: case("aged_pending.txt"),
        flavour: "R".into(),
        views: vec!["tt_eol_vth".into(), "tt_eol_step".into()],
        out: PathBuf::from("reports/aged_tt_R.md"),
    }
}

fn error(inputs: &Inputs) -> String {
    report(inputs).expect_err("expected an error").to_string()
}

#[test]
fn figures_match_a_hand_count() {
    let text = report(&inputs(signoff_folder("good", Some("aged_report.json")))).unwrap();

    // INVx1 at tt_eol_vth: 1/19 and 1.5 ps on grid against the slowest 31.5 ps, 0.5/10.5 and 3 ps between
    assert!(
        text.contains("| INVx1_ASAP7_75t_R | 5 | 0 | 2 | 5.26 % (delay/A-Y/fall) | 1.50 ps (delay/A-Y/rise) | 2 | 4.76 % (slew/A-Y/fall/between) | 3.00 ps (delay/A-Y/rise/between) |"),
        "{text}"
    );

    // NAND2xp5: 2/23 on grid, 0.3/15.3 between; the other flavour and the fresh view stay out
    assert!(
        text.contains("| NAND2xp5_ASAP7_75t_R | 2 | 1 | 2 | 8.70 % (slew/A-Y/fall) | 2.00 ps (slew/A-Y/fall) | 1 | 1.96 % (delay/A-Y/fall/between) | 0.30 ps (delay/A-Y/fall/between) |"),
        "{text}"
    );
    assert!(text.contains("| NAND2xp5_ASAP7_75t_R | 2 | 0 | 1 | 2.44 % (delay/A-Y/rise) | 1.00 ps (delay/A-Y/rise) | 1 | 2.33 % (delay/A-Y/rise/between) | 1.00 ps (delay/A-Y/rise/between) |"));

    // 50.4 s over 56 delay runs, 7 slews; 33.6 s over 56; 7.7 s over 7
    assert!(text.contains("| tt_eol_vth | first (cold) | 2 | 70 | 0 | 63.0 s | 35.0 s | 0 | 6.3 s | missed |"), "{text}");
    assert!(text.contains("| tt_eol_vth | rerun (warm) | 2 | 0 | 70 | 0.0 s | 1.2 s | 0 | no delay run started | no run to judge |"));
    assert!(text.contains("| tt_eol_step | first (cold) | 2 | 70 | 0 | 42.0 s | 24.5 s | 0 | 4.2 s | met |"));
    assert!(text.contains("| tt_eol_step | rerun (warm) | 2 | 14 | 56 | 10.5 s | 6.0 s | 0 | 7.7 s | missed |"));
}

#[test]
fn present_row_leaves_a_cell_out_with_its_reason() {
    let text = report(&inputs(signoff_folder("present", Some("aged_report.json")))).unwrap();
    assert!(text.contains(
        "| tt_eol_step | INVx1_ASAP7_75t_R | delay 7.10 % and 3.20 ps off ngspice between grid points (delay/A-Y/fall/between) |"
    ));
    assert!(text.contains("| tt_eol_vth | none | |"), "{text}");
    assert!(!text.contains("INVx1_ASAP7_75t_L"));
    assert!(!text.contains("fresh view row"));

    // without the row, the cell's missing items at tt_eol_step fail the report
    let mut without = inputs(signoff_folder("without", Some("aged_report.json")));
    without.pending = case("aged_pending_none.txt");
    let message = error(&without);
    assert!(message.contains("INVx1_ASAP7_75t_R at tt_eol_step"), "{message}");

    // a row for the view as a whole leaves every cell out
    let mut whole = inputs(signoff_folder("whole", Some("aged_report.json")));
    whole.pending = case("aged_pending_whole.txt");
    let text = report(&whole).unwrap();
    assert!(text.contains("| tt_eol_step | every R cell | not built yet: ubage age writes the aged netlists of this view |"), "{text}");
    assert!(text.contains("Every R cell is left out of this view"));
}

#[test]
fn missing_view_in_a_summary_fails() {
    let mut missing = inputs(signoff_folder("no_step", Some("aged_report.json")));
    missing.first = case("aged_first_no_step.json");
    let message = error(&missing);
    assert!(message.contains("no tt_eol_step build of flavour R"), "{message}");

    let mut other = inputs(signoff_folder("no_dc", Some("aged_report.json")));
    other.views.push("tt_eol_dc".into());
    assert!(error(&other).contains("no tt_eol_dc build of flavour R"));
}

#[test]
fn missing_report_fails() {
    let message = error(&inputs(signoff_folder("no_report", None)));
    assert!(message.contains("report.json"), "{message}");
}

#[test]
fn garbled_ngspice_figure_fails() {
    let message = error(&inputs(signoff_folder("garbled", Some("aged_report_garbled.json"))));
    assert!(message.contains("NAND2xp5_ASAP7_75t_R/tt_eol_vth/slew/A-Y/fall") && message.contains("ngspice_ps"), "{message}");
}

#[test]
fn failed_decks_fail_unless_the_view_is_left_out() {
    let mut summaries: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(case("aged_first.json")).unwrap()).unwrap();
    for summary in summaries.as_array_mut().unwrap() {
        if summary["view"] == "tt_eol_step" && summary["flavour"] == "R" {
            summary["failed_decks"] = serde_json::json!(["NAND2xp5_ASAP7_75t_R delay A state 0 slew 5: no crossing"]);
        }
    }
    let folder = signoff_folder("failed", Some("aged_report.json"));
    let first = folder.join("first.json");
    std::fs::write(&first, serde_json::to_string(&summaries).unwrap()).unwrap();

    let mut failed = inputs(folder);
    failed.first = first;
    let message = error(&failed);
    assert!(message.contains("tt_eol_step build of flavour R failed 1 decks"), "{message}");

    failed.pending = case("aged_pending_whole.txt");
    let text = report(&failed).unwrap();
    assert!(text.contains("| tt_eol_step | first (cold) | 2 | 70 | 0 | 42.0 s | 24.5 s | 1 | 4.2 s | met |"), "{text}");
}
