use std::path::{Path, PathBuf};

use serde_json::{json, Value};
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

/// A copy of a summaries case, written into `folder` as `file`, with one field of the R tt_eol_step summary replaced.
fn edited(folder: &Path, file: &str, summaries: &str, field: &str, value: Value) -> PathBuf {
    let mut all: Value = serde_json::from_str(&std::fs::read_to_string(case(summaries)).unwrap()).unwrap();
    let step = all
        .as_array_mut()
        .unwrap()
        .iter_mut()
        .find(|summary| summary["view"] == "tt_eol_step" && summary["flavour"] == "R")
        .unwrap();
    step[field] = value;
    let path = folder.join(file);
    std::fs::write(&path, serde_json::to_string_pretty(&all).unwrap()).unwrap();
    path
}

fn inputs(signoff: PathBuf) -> Inputs {
    Inputs {
        signoff,
        first: case("aged_first.json"),
        rerun: case("aged_rerun.json"),
        flavour: "R".into(),
        views: vec!["tt_eol_vth".into(), "tt_eol_step".into()],
        liberty: case("aged_{flavour}_{view}.lib"),
        out: PathBuf::from("reports/aged_tt_R.md"),
    }
}

fn error(inputs: &Inputs) -> String {
    report(inputs).expect_err("expected an error").to_string()
}

/// The arcs rows of one view, up to the next view or section.
fn arcs_section<'a>(text: &'a str, view: &str) -> &'a str {
    let start = text.find(&format!("### {view}\n")).unwrap();
    let rest = &text[start + 4..];
    let end = rest.find("\n#").unwrap();
    &rest[..end]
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

    // NAND3xp33 at tt_eol_vth: 2/16 on grid, 0.5/20.5 between; INVx1 at tt_eol_step: 1/26 against the slowest 26 ps, 3/63 between
    assert!(text.contains("| NAND3xp33_ASAP7_75t_R | 2 | 1 | 1 | 12.50 % (delay/A-Y/rise) | 2.00 ps (delay/A-Y/rise) | 1 | 2.44 % (delay/A-Y/rise/between) | 0.50 ps (delay/A-Y/rise/between) |"));
    assert!(text.contains("| INVx1_ASAP7_75t_R | 2 | 0 | 1 | 3.85 % (delay/A-Y/fall) | 1.00 ps (delay/A-Y/fall) | 1 | 4.76 % (delay/A-Y/fall/between) | 3.00 ps (delay/A-Y/fall/between) |"));

    // 50.4 s over 56 delay runs, 7 slews; 33.6 s over 56; 7.7 s over 7
    assert!(text.contains("| tt_eol_vth | first (cold) | 2 | 70 | 0 | 63.0 s | 35.0 s | 6.3 s | missed |"), "{text}");
    assert!(text.contains("| tt_eol_vth | rerun (warm) | 2 | 0 | 70 | 0.0 s | 1.2 s | no delay run started | no run to judge |"));
    assert!(text.contains("| tt_eol_step | first (cold) | 2 | 70 | 0 | 42.0 s | 24.5 s | 4.2 s | met |"));
    assert!(text.contains("| tt_eol_step | rerun (warm) | 2 | 14 | 56 | 10.5 s | 6.0 s | 7.7 s | missed |"));

    // sums over the two views: 63 + 42 s, 35 + 24.5 s; 0 + 10.5 s, 1.2 + 6 s
    assert!(text.contains("All 2 views, first (cold): 16 arcs and side states, 140 ngspice runs started and 0 from the cache, 105.0 s of ngspice CPU and 59.5 s of wall time."), "{text}");
    assert!(text.contains("All 2 views, rerun (warm): 16 arcs and side states, 14 ngspice runs started and 126 from the cache, 10.5 s of ngspice CPU and 7.2 s of wall time."), "{text}");
}

#[test]
fn left_out_cell_has_its_reason_and_no_arcs_row() {
    let text = report(&inputs(signoff_folder("left_out", Some("aged_report.json")))).unwrap();
    assert!(text.contains(
        "| tt_eol_step | NAND3xp33_ASAP7_75t_R | delay 7.10 % and 3.20 ps off ngspice between grid points (delay/A-Y/rise/between) |"
    ));
    assert!(text.contains("| tt_eol_vth | none | |"), "{text}");
    let step = arcs_section(&text, "tt_eol_step");
    assert!(step.contains("| INVx1_ASAP7_75t_R |") && !step.contains("NAND3xp33"), "{step}");
    assert!(arcs_section(&text, "tt_eol_vth").contains("| NAND3xp33_ASAP7_75t_R |"));

    // the other flavour's library and the fresh view's stay out
    assert!(!text.contains("INVx1_ASAP7_75t_L"));
    assert!(!text.contains("fresh view row"));
    assert!(!text.contains("whole library is left out"));

    // with the cell kept, its missing items at tt_eol_step fail the report
    let mut kept = inputs(signoff_folder("all_kept", Some("aged_report.json")));
    kept.first = case("aged_first_all_kept.json");
    kept.rerun = case("aged_rerun_all_kept.json");
    let message = error(&kept);
    assert!(message.contains("NAND3xp33_ASAP7_75t_R at tt_eol_step"), "{message}");
}

#[test]
fn library_left_out_whole_lists_every_cell_and_reads_no_item() {
    let mut whole = inputs(signoff_folder("whole", Some("aged_report.json")));
    whole.first = case("aged_first_whole.json");
    whole.rerun = case("aged_rerun_whole.json");
    let text = report(&whole).unwrap();

    assert!(text.contains("| tt_eol_step | INVx1_ASAP7_75t_R | slew 6.40 % off ngspice on the grid (slew/A-Y/rise) |"), "{text}");
    assert!(text.contains(
        "| tt_eol_step | NAND2xp5_ASAP7_75t_R | left out with the library of tt_eol_step, because INVx1_ASAP7_75t_R is left out |"
    ));
    assert!(text.contains(
        "| tt_eol_step | NAND3xp33_ASAP7_75t_R | delay 7.10 % and 3.20 ps off ngspice between grid points (delay/A-Y/rise/between) |"
    ));
    assert!(text.contains(
        "At tt_eol_step the whole library is left out, because INVx1_ASAP7_75t_R is left out of tt_eol_step: slew 6.40 % off ngspice on the grid (slew/A-Y/rise)."
    ));

    // report.json holds INVx1 and NAND2xp5 items at tt_eol_step, and none of them makes a row
    let step = arcs_section(&text, "tt_eol_step");
    assert!(step.contains("The tt_eol_step library is left out whole") && !step.contains("| INVx1") && !step.contains("| NAND2xp5"), "{step}");
}

#[test]
fn garbled_left_out_entry_fails_naming_the_summary() {
    let folder = signoff_folder("garbled_left_out", Some("aged_report.json"));
    let mut garbled = inputs(folder.clone());
    garbled.first = edited(&folder, "first_no_colon.json", "aged_first.json", "left_out", json!(["NAND3xp33_ASAP7_75t_R delay 7.10 % off"]));
    let message = error(&garbled);
    assert!(message.contains("first_no_colon.json: left_out entry") && message.contains("NAND3xp33_ASAP7_75t_R delay 7.10 % off"), "{message}");

    // a cell of the other flavour in the rerun
    let mut other = inputs(folder.clone());
    other.rerun = edited(&folder, "rerun_other_cell.json", "aged_rerun.json", "left_out", json!(["NAND3xp33_ASAP7_75t_L: delay 7.10 % off"]));
    let message = error(&other);
    assert!(message.contains("rerun_other_cell.json: left_out entry"), "{message}");
}

#[test]
fn first_and_rerun_disagreeing_fails() {
    let folder = signoff_folder("disagree", Some("aged_report.json"));
    for (first, rerun) in [("aged_first.json", "aged_rerun_all_kept.json"), ("aged_first_all_kept.json", "aged_rerun.json")] {
        let mut disagree = inputs(folder.clone());
        disagree.first = case(first);
        disagree.rerun = case(rerun);
        let message = error(&disagree);
        assert!(message.contains("record different left-out R cells at tt_eol_step"), "{first} {rerun}: {message}");
    }

    // the same cells, but only the first leaves the library out whole
    let mut library = inputs(folder.clone());
    library.first = case("aged_first_whole.json");
    library.rerun = edited(&folder, "rerun_library_kept.json", "aged_rerun_whole.json", "library_left_out", Value::Null);
    let message = error(&library);
    assert!(message.contains("record different left-out R cells at tt_eol_step"), "{message}");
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
fn failed_decks_fail_even_with_the_library_left_out() {
    let folder = signoff_folder("failed", Some("aged_report.json"));
    let failure = json!(["NAND2xp5_ASAP7_75t_R delay A state 0 slew 5: no crossing"]);

    let mut failed = inputs(folder.clone());
    failed.first = edited(&folder, "first_failed.json", "aged_first.json", "failed_decks", failure.clone());
    let message = error(&failed);
    assert!(message.contains("first_failed.json: the tt_eol_step build of flavour R failed 1 decks"), "{message}");

    let mut rerun = inputs(folder.clone());
    rerun.rerun = edited(&folder, "rerun_failed.json", "aged_rerun.json", "failed_decks", failure.clone());
    let message = error(&rerun);
    assert!(message.contains("rerun_failed.json: the tt_eol_step build of flavour R failed 1 decks"), "{message}");

    let mut whole = inputs(folder.clone());
    whole.first = edited(&folder, "first_whole_failed.json", "aged_first_whole.json", "failed_decks", failure);
    whole.rerun = case("aged_rerun_whole.json");
    let message = error(&whole);
    assert!(message.contains("first_whole_failed.json: the tt_eol_step build of flavour R failed 1 decks"), "{message}");
}

const ASSUMED: &str = "The coefficient set (`aging/coefficients.toml`, scaled by `aging/calibration.toml`) and the workload (`aging/workload.toml`) are assumed, not measured.";

#[test]
fn report_says_the_set_is_assumed_and_names_its_files() {
    let text = report(&inputs(signoff_folder("assumed", Some("aged_report.json")))).unwrap();
    let paragraph = text.lines().find(|line| line.starts_with(ASSUMED)).unwrap_or_else(|| panic!("no paragraph opens with the sentence:\n{text}"));
    for view in ["tt_eol_vth", "tt_eol_step"] {
        assert!(paragraph.contains(&format!("`{}`", case(&format!("aged_R_{view}.lib")).display())), "{paragraph}");
    }
    assert!(text.contains("--liberty "), "{text}");
}

/// A copy of the tt_eol_vth and tt_eol_step library heads in a folder of the test's own, with the step view's
/// comment changed by `edit`, or no step library when `edit` gives none.
fn libraries(test: &str, edit: impl Fn(&str) -> Option<String>) -> PathBuf {
    let folder = signoff_folder(&format!("libraries-{test}"), None);
    std::fs::copy(case("aged_R_tt_eol_vth.lib"), folder.join("aged_R_tt_eol_vth.lib")).unwrap();
    let step = std::fs::read_to_string(case("aged_R_tt_eol_step.lib")).unwrap();
    if let Some(text) = edit(&step) {
        std::fs::write(folder.join("aged_R_tt_eol_step.lib"), text).unwrap();
    }
    folder.join("aged_{flavour}_{view}.lib")
}

#[test]
fn missing_or_garbled_names_of_the_aging_files_fail() {
    let signoff = signoff_folder("names", Some("aged_report.json"));
    let fresh = "written by ubage build: fresh tt_eol_step view of ASAP7 R cells, characterised in ngspice.";
    for (test, edit, says) in [
        ("missing", Box::new(|_: &str| None) as Box<dyn Fn(&str) -> Option<String>>, "aged_R_tt_eol_step.lib: No such file"),
        ("fresh", Box::new(move |text: &str| Some(text.replace(text.lines().nth(2).unwrap(), &format!("  comment : \"{fresh}\";")))), "is not the tt_eol_step library"),
        ("no-calibration", Box::new(|text: &str| Some(text.replace(" scaled by aging/calibration.toml", ""))), "no `scaled by`"),
        ("no-comment", Box::new(|text: &str| Some(text.replace(text.lines().nth(2).unwrap(), ""))), "no comment"),
        ("cut", Box::new(|text: &str| Some(text[..text.len() / 2].to_string())), "does not parse"),
        ("other-set", Box::new(|text: &str| Some(text.replace("aging/coefficients.toml", "aging/coefficients_b.toml"))), "coefficients_b.toml"),
    ] {
        let mut named = inputs(signoff.clone());
        named.liberty = libraries(test, edit);
        let message = error(&named);
        assert!(message.contains("aged_R_tt_eol_") && message.contains(says), "{test}: {message}");
    }
}

#[test]
fn reason_with_a_pipe_or_backslash_stays_in_its_cell() {
    let folder = signoff_folder("pipe", Some("aged_report.json"));
    for (test, reason) in [("pipe", "delay 7.10 % | slew 3.20 % off ngspice"), ("backslash", "deck runs\\tt_eol_step\\ left \\| out")] {
        let entry = json!([format!("NAND3xp33_ASAP7_75t_R: {reason}")]);
        let mut piped = inputs(folder.clone());
        piped.first = edited(&folder, &format!("first_{test}.json"), "aged_first.json", "left_out", entry.clone());
        piped.rerun = edited(&folder, &format!("rerun_{test}.json"), "aged_rerun.json", "left_out", entry);
        let text = report(&piped).unwrap();
        let row = text.lines().find(|line| line.starts_with("| tt_eol_step | NAND3xp33_ASAP7_75t_R |")).unwrap_or_else(|| panic!("{text}"));
        assert_eq!(ubage::report::table_cells(row).unwrap(), vec!["tt_eol_step", "NAND3xp33_ASAP7_75t_R", reason], "{row}");
    }
}
