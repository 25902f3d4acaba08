use std::path::{Path, PathBuf};
use std::process::Command;

use ubage::liberty::compare::{compare, Comparison, Figures, Quantity};
use ubage::report::comparison::{read_summary, report, Inputs};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-compare-{}", std::process::id())).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn error<T: std::fmt::Debug>(result: ubage::Result<T>) -> String {
    result.expect_err("expected an error").to_string()
}

fn pair(old: &str, new: &str) -> Comparison {
    compare(&case(old), &case(new)).unwrap()
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-9
}

/// Worst percent and worst absolute difference, each as (value, place).
fn worst(figures: &Figures) -> ((f64, String), (f64, String)) {
    let percent = figures.percent.as_ref().expect("a worst percent");
    let absolute = figures.absolute.as_ref().expect("a worst absolute difference");
    ((percent.value, percent.entry.place.clone()), (absolute.value, absolute.entry.place.clone()))
}

fn inputs(old: &Path, new: &Path, out: &Path) -> Inputs {
    Inputs {
        old: old.to_path_buf(),
        new: new.to_path_buf(),
        out: out.join("deck_comparison.md"),
        summary: out.join("deck_comparison.json"),
        old_commit: Some("1111111".into()),
        new_commit: Some("2222222".into()),
        command: Some("scripts/compare_decks.sh 1111111 2".into()),
    }
}

#[test]
fn hand_count_at_one_entry() {
    let comparison = pair("compare_old.lib", "compare_new.lib");
    let delay = comparison.figures("INVx1_test", Quantity::Delay);
    let percent = delay.percent.as_ref().unwrap();

    // old 10.0, new 10.5: 0.5 / 10.0 = 5 %, and 0.5 ps
    assert!(close(percent.value, 5.0), "{}", percent.value);
    assert_eq!(percent.entry.place, "A-Y negative_unate cell_rise (5, 0.36)");
    assert_eq!((percent.entry.old, percent.entry.new), (10.0, 10.5));
    assert!(close(percent.entry.new - percent.entry.old, 0.5));
    assert_eq!(delay.entries, 8);

    // the same files the other way round: 0.5 / 10.5
    let reversed = pair("compare_new.lib", "compare_old.lib");
    let percent = reversed.figures("INVx1_test", Quantity::Delay).percent.unwrap();
    assert!(close(percent.value, 0.5 / 10.5 * 100.0), "{}", percent.value);
    assert_eq!(percent.entry.place, "A-Y negative_unate cell_rise (5, 0.36)");
}

#[test]
fn worst_percent_and_worst_ps_on_different_entries() {
    let comparison = pair("compare_old.lib", "compare_new.lib");

    // 10.0 -> 10.5 is 5 % and 0.5 ps, 100 -> 104 is 4 % and 4 ps
    let ((percent, percent_at), (ps, ps_at)) = worst(&comparison.figures("INVx1_test", Quantity::Delay));
    assert!(close(percent, 5.0) && close(ps, 4.0), "{percent} % {ps} ps");
    assert_eq!(percent_at, "A-Y negative_unate cell_rise (5, 0.36)");
    assert_eq!(ps_at, "A-Y negative_unate cell_rise (10, 0.72)");

    let ((percent, percent_at), (ps, ps_at)) = worst(&comparison.worst(&[Quantity::Delay, Quantity::Slew]));
    assert!(close(percent, 5.0) && close(ps, 4.0), "{percent} % {ps} ps");
    assert_eq!(percent_at, "A-Y negative_unate cell_rise (5, 0.36)");
    assert_eq!(ps_at, "A-Y negative_unate cell_rise (10, 0.72)");

    // slew 24.0 -> 24.6, energy 0.01 -> 0.011, capacitance 0.5 -> 0.51
    let ((percent, _), (ps, at)) = worst(&comparison.figures("INVx1_test", Quantity::Slew));
    assert!(close(percent, 2.5) && close(ps, 0.6), "{percent} % {ps} ps");
    assert_eq!(at, "A-Y negative_unate rise_transition (10, 0.72)");
    let ((percent, at), (difference, _)) = worst(&comparison.figures("INVx1_test", Quantity::Energy));
    assert!(close(percent, 10.0) && close(difference, 0.001), "{percent} % {difference}");
    assert_eq!(at, "A-Y fall_power (10, 0.72)");
    let ((percent, at), (difference, _)) = worst(&comparison.figures("INVx1_test", Quantity::Capacitance));
    assert!(close(percent, 2.0) && close(difference, 0.01), "{percent} % {difference}");
    assert_eq!(at, "A rise_capacitance");

    // 8 + 8 + 8 + 2 entries of the inverter, 16 + 4 of the XNOR
    assert_eq!(comparison.entries(), 46);
    assert_eq!(comparison.figures("XNOR2_test", Quantity::Slew).entries, 0);
}

#[test]
fn worst_is_the_same_in_either_order() {
    // the same tables with cells, pins, groups and tables listed the other way round
    let listed = pair("compare_old.lib", "compare_new.lib");
    let reordered = pair("compare_old.lib", "compare_new_reordered.lib");
    assert_eq!(listed.cells, reordered.cells);

    // the larger difference on the other entry: 10.0 -> 10.4 is 4 %, 100 -> 105 is 5 % and 5 ps
    let swapped = pair("compare_old.lib", "compare_new_swapped.lib");
    let ((percent, percent_at), (ps, ps_at)) = worst(&swapped.figures("INVx1_test", Quantity::Delay));
    assert!(close(percent, 5.0) && close(ps, 5.0), "{percent} % {ps} ps");
    assert_eq!(percent_at, "A-Y negative_unate cell_rise (10, 0.72)");
    assert_eq!(ps_at, "A-Y negative_unate cell_rise (10, 0.72)");
}

#[test]
fn groups_are_matched_by_when() {
    // the new file lists the positive_unate group (when B) first
    let comparison = pair("compare_old.lib", "compare_new.lib");
    let ((percent, percent_at), (ps, ps_at)) = worst(&comparison.figures("XNOR2_test", Quantity::Delay));
    assert!(close(percent, 1.0) && close(ps, 0.6), "{percent} % {ps} ps");
    assert_eq!(percent_at, "A-Y negative_unate when !B cell_rise (10, 0.72)");
    assert_eq!(ps_at, percent_at);

    // the same senses under the other when are other groups
    let message = error(compare(&case("compare_old.lib"), &case("compare_when_swapped.lib")));
    assert!(message.contains("XNOR2_test") && message.contains("A-Y negative_unate when !B"), "{message}");
}

#[test]
fn unreadable_files_fail_naming_the_file() {
    let message = error(compare(&case("compare_nofile.lib"), &case("compare_new.lib")));
    assert!(message.contains("compare_nofile.lib"), "{message}");
    let message = error(compare(&case("compare_old.lib"), &case("compare_garbled.lib")));
    assert!(message.contains("compare_garbled.lib") && message.contains("does not parse"), "{message}");

    // two library groups in one file, where one is expected
    let text = std::fs::read_to_string(case("compare_old.lib")).unwrap();
    let doubled = scratch("doubled").join("two_libraries.lib");
    std::fs::write(&doubled, format!("{text}\n{text}")).unwrap();
    let message = error(compare(&doubled, &case("compare_new.lib")));
    assert!(message.contains("two_libraries.lib") && message.contains("not exactly one library"), "{message}");
}

#[test]
fn groups_and_tables_not_read_fail() {
    let text = std::fs::read_to_string(case("compare_old.lib")).unwrap();
    let folder = scratch("not_read");
    for (name, from, to, expected) in [
        // a cell group, a pin group and a timing table that the comparison does not read
        ("cell_group.lib", "      direction : output;", "      direction : output;\n    }\n    ff (IQ, IQN) {\n      next_state : \"A\";\n    }\n    pin (Z) {\n      direction : output;", "group ff (IQ,IQN) is not read"),
        ("pin_group.lib", "      direction : output;", "      direction : output;\n      tlatch (A) {\n        enable : \"A\";\n      }", "group tlatch is not read"),
        ("timing_table.lib", "        cell_rise (delay_2x2) {", "        rise_constraint (delay_2x2) {", "table rise_constraint is not read"),
    ] {
        assert!(text.contains(from), "{name}");
        let path = folder.join(name);
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        let message = error(compare(&path, &case("compare_new.lib")));
        assert!(message.contains(name) && message.contains(expected), "{name}: {message}");
    }
}

#[test]
fn unmatched_parts_fail_naming_them() {
    for (old, new) in [("compare_old.lib", "compare_missing_cell.lib"), ("compare_missing_cell.lib", "compare_old.lib")] {
        let message = error(compare(&case(old), &case(new)));
        assert!(message.contains("cell XNOR2_test") && message.contains("compare_missing_cell.lib"), "{message}");
    }

    let message = error(compare(&case("compare_old.lib"), &case("compare_missing_table.lib")));
    assert!(message.contains("INVx1_test") && message.contains("table fall_transition"), "{message}");
    assert!(message.contains("compare_missing_table.lib"), "{message}");

    let message = error(compare(&case("compare_old.lib"), &case("compare_other_index.lib")));
    assert!(message.contains("INVx1_test") && message.contains("pin Y") && message.contains("cell_fall"), "{message}");
    assert!(message.contains("index_2") && message.contains("0.8"), "{message}");
}

#[test]
fn zero_and_non_finite_values_fail_naming_the_entry() {
    let message = error(compare(&case("compare_zero_old.lib"), &case("compare_new.lib")));
    assert!(message.contains("INVx1_test A-Y negative_unate cell_fall (5, 0.36)"), "{message}");
    assert!(message.contains("compare_zero_old.lib"), "{message}");

    // zero against zero is no difference
    let same = pair("compare_zero_old.lib", "compare_zero_old.lib");
    assert_eq!(same.worst(&[Quantity::Delay]).percent.unwrap().value, 0.0);

    let message = error(compare(&case("compare_old.lib"), &case("compare_infinite.lib")));
    assert!(message.contains("compare_infinite.lib") && message.contains("INVx1_test"), "{message}");
    assert!(message.contains("rise_transition") && message.contains("(10, 0.36)"), "{message}");
}

#[test]
fn report_names_its_files_and_command() {
    let out = scratch("report");
    let inputs = inputs(&case("compare_old.lib"), &case("compare_new.lib"), &out);
    let written = report(&inputs).unwrap();
    let mut lines = written.text.lines();
    assert_eq!(lines.next(), Some("# Liberty comparison of compare_test"));
    assert_eq!(lines.next(), Some(""));
    let sentence = lines.next().unwrap();
    assert!(sentence.starts_with("Written by `ubage compare` from"), "{sentence}");
    assert!(sentence.contains("compare_old.lib` (ubage at 1111111)") && sentence.contains("compare_new.lib` (ubage at 2222222)"));
    assert!(written.text.contains("`scripts/compare_decks.sh 1111111 2`"));
    assert!(written.text.contains(&inputs.command_line()));
    for heading in ["## Delay", "## Slew", "## Energy", "## Capacitance"] {
        assert!(written.text.contains(heading), "{heading}");
    }
    assert!(written.text.contains("| INVx1_test | 8 | 5.000 % | A-Y negative_unate cell_rise (5, 0.36) | 4.0000 | A-Y negative_unate cell_rise (10, 0.72) |"));
    assert!(written.text.contains("| XNOR2_test | 0 | none | | none | |"));

    let summary = &written.summary;
    assert_eq!(summary.entries, 46);
    assert!(close(summary.worst_delay_slew_pct, 5.0) && close(summary.worst_delay_slew_ps, 4.0));
    assert_eq!(summary.worst_delay_slew_pct_entry, "INVx1_test A-Y negative_unate cell_rise (5, 0.36)");
    assert_eq!(summary.worst_delay_slew_ps_entry, "INVx1_test A-Y negative_unate cell_rise (10, 0.72)");
    assert!(close(summary.worst_energy_pct, 10.0) && close(summary.worst_capacitance_pct, 2.0));
    assert!(close(summary.worst_energy, 0.001), "{}", summary.worst_energy);
    assert_eq!(summary.worst_energy_entry, summary.worst_energy_pct_entry);
}

#[test]
fn summary_reads_back_and_fails_when_broken() {
    let out = scratch("summary");
    let inputs = inputs(&case("compare_old.lib"), &case("compare_new.lib"), &out);
    let written = report(&inputs).unwrap();
    std::fs::write(&inputs.summary, serde_json::to_string_pretty(&written.summary).unwrap()).unwrap();
    assert_eq!(read_summary(&inputs.summary).unwrap(), written.summary);

    for name in ["compare_summary_nofile.json", "compare_summary_garbled.json", "compare_summary_no_field.json"] {
        let message = error(read_summary(&case(name)));
        assert!(message.contains(name), "{message}");
    }
    assert!(error(read_summary(&case("compare_summary_no_field.json"))).contains("worst_energy_pct"));

    let text = std::fs::read_to_string(&inputs.summary).unwrap();
    let extra = out.join("extra.json");
    std::fs::write(&extra, text.replacen("{", "{\n  \"median_pct\": 1.0,", 1)).unwrap();
    assert!(error(read_summary(&extra)).contains("median_pct"));
    let no_commit = out.join("no_commit.json");
    std::fs::write(&no_commit, text.replace("\"old_commit\": \"1111111\",", "")).unwrap();
    assert!(error(read_summary(&no_commit)).contains("old_commit"));
}

#[test]
fn command_writes_both_files_and_fails_on_a_missing_cell() {
    let out = scratch("command");
    let run = |new: &str| {
        Command::new(env!("CARGO_BIN_EXE_ubage"))
            .arg("compare")
            .arg("--old")
            .arg(case("compare_old.lib"))
            .arg("--new")
            .arg(case(new))
            .arg("--out")
            .arg(out.join("report.md"))
            .arg("--summary")
            .arg(out.join("summary.json"))
            .output()
            .expect("ubage runs")
    };
    let output = run("compare_new.lib");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(read_summary(&out.join("summary.json")).unwrap().entries, 46);
    assert!(std::fs::read_to_string(out.join("report.md")).unwrap().starts_with("# Liberty comparison"));

    let output = run("compare_missing_cell.lib");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cell XNOR2_test"));
}

#[test]
fn deck_script_fails_without_a_commit() {
    let script = root().join("scripts/compare_decks.sh");
    let output = Command::new(&script).current_dir(root()).output().expect("script runs");
    assert!(!output.status.success());
    let output = Command::new(&script).arg("nocommit").current_dir(root()).output().expect("script runs");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("nocommit is not a commit"));
}
