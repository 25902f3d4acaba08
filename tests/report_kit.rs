use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ubage::report::build::{cost_text, BuildSummary};
use ubage::report::classes::{classify, errors_by_class, read_senses, ArcClass, ArcSense, Edge, Quantity, Senses};
use ubage::report::fresh::comparison_text;
use ubage::report::kit::KIT_MEDIAN_BOUND_PCT;
use ubage::report::histogram::{bin_of, histogram, Histogram, KIT_BIN_EDGES_PCT};
use ubage::report::kit::{KitInputs, KitReport};
use ubage::report::signoff::{check_kit_median, parse_reference, ReferenceEntry};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-report-kit-{}", std::process::id())).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn error<T: std::fmt::Debug>(result: ubage::Result<T>) -> String {
    result.expect_err("expected an error").to_string()
}

fn small_csv() -> String {
    std::fs::read_to_string(case("kit_small.csv")).unwrap()
}

fn entries(text: &str) -> Vec<ReferenceEntry> {
    parse_reference(text, Path::new("kit_small.csv")).unwrap()
}

fn senses() -> Senses {
    let path = case("kit_senses.lib");
    read_senses(&std::fs::read_to_string(&path).unwrap(), &path).unwrap()
}

fn class(quantity: Quantity, edge: Edge, sense: ArcSense) -> ArcClass {
    ArcClass { quantity, edge, sense }
}

fn close(value: Option<f64>, expected: f64) -> bool {
    value.is_some_and(|v| (v - expected).abs() < 1e-9)
}

#[test]
fn bins_and_median_by_hand() {
    let entries = entries(&small_csv());
    let all: Vec<f64> = entries.iter().map(ReferenceEntry::error_pct).collect();

    // hand count: 0.2 0.5 | 1 | 2 3 4.5 | 6 8 | 12 | 30, an even count
    let library = histogram(&all).unwrap();
    assert_eq!(library.counts, [2, 1, 3, 2, 1, 1]);
    assert_eq!(library.entries, 10);
    assert!(close(library.median, 3.75));

    let by_class = errors_by_class(&entries, &senses()).unwrap();
    let expected: [(ArcClass, [usize; 6], f64); 6] = [
        (class(Quantity::Delay, Edge::Rise, ArcSense::Inverting), [1, 1, 1, 0, 0, 0], 1.0),
        (class(Quantity::Delay, Edge::Fall, ArcSense::Inverting), [0, 0, 0, 1, 0, 0], 8.0),
        (class(Quantity::Slew, Edge::Rise, ArcSense::Inverting), [0, 0, 0, 0, 0, 1], 30.0),
        (class(Quantity::Delay, Edge::Rise, ArcSense::NonInverting), [0, 0, 1, 0, 1, 0], 7.0),
        (class(Quantity::Slew, Edge::Fall, ArcSense::NonInverting), [0, 0, 1, 0, 0, 0], 4.5),
        (class(Quantity::Delay, Edge::Fall, ArcSense::NonUnate), [1, 0, 0, 1, 0, 0], 3.1),
    ];
    assert_eq!(by_class.len(), expected.len());
    for (arc_class, counts, middle) in expected {
        let found = histogram(&by_class[&arc_class]).unwrap();
        assert_eq!(found.counts, counts, "{}", arc_class.label());
        assert!(close(found.median, middle), "{}: median {:?}", arc_class.label(), found.median);
    }
}

#[test]
fn bin_edges_and_either_side() {
    assert_eq!(bin_of(0.0), 0);
    for (index, edge) in KIT_BIN_EDGES_PCT.iter().enumerate() {
        assert_eq!(bin_of(edge.next_down()), index, "just below {edge}");
        assert_eq!(bin_of(*edge), index + 1, "on {edge}");
        assert_eq!(bin_of(edge.next_up()), index + 1, "just above {edge}");
    }
    assert_eq!(bin_of(1e6), KIT_BIN_EDGES_PCT.len());

    let below = 2.0f64.next_down();
    let above = 2.0f64.next_up();
    let found = histogram(&[below, 2.0, above]).unwrap();
    assert_eq!(found.counts, [0, 1, 2, 0, 0, 0]);
    assert_eq!(found.median, Some(2.0));

    assert!(histogram(&[1.0, f64::NAN]).is_err());
    assert!(histogram(&[-1.0]).is_err());
    let empty = histogram(&[]).unwrap();
    assert_eq!(empty, Histogram { counts: [0; 6], entries: 0, median: None });
}

#[test]
fn both_orders_give_the_same_bins_and_median() {
    let values = [0.3, 26.0, 4.0, 1.5, 12.0];
    let mut reversed = values;
    reversed.reverse();
    let forward = histogram(&values).unwrap();
    assert_eq!(forward, histogram(&reversed).unwrap());
    assert_eq!(forward.median, Some(4.0));
    assert_eq!(forward.counts, [1, 1, 1, 0, 1, 1]);

    let even = [9.0, 0.5];
    assert_eq!(histogram(&even).unwrap(), histogram(&[0.5, 9.0]).unwrap());
    assert_eq!(histogram(&even).unwrap().median, Some(4.75));

    let text = small_csv();
    let mut lines: Vec<&str> = text.lines().collect();
    lines[1..].reverse();
    let backwards = entries(&lines.join("\n"));
    let senses = senses();
    let forward = errors_by_class(&entries(&text), &senses).unwrap();
    let backward = errors_by_class(&backwards, &senses).unwrap();
    assert_eq!(forward.keys().collect::<Vec<_>>(), backward.keys().collect::<Vec<_>>());
    for (arc_class, errors) in &forward {
        assert_eq!(histogram(errors).unwrap(), histogram(&backward[arc_class]).unwrap(), "{}", arc_class.label());
    }
}

#[test]
fn bad_csv_fails() {
    let path = Path::new("reference.tt.csv");
    let text = small_csv();
    let header = text.lines().next().unwrap();

    let missing = text.replace("own_ps,kit_ps", "own_ps,kit");
    assert!(error(parse_reference(&missing, path)).contains("no column kit_ps"));
    let non_numeric = text.replace("INVx1_test,A-Y,combinational,cell_fall,0 0,92,100", "INVx1_test,A-Y,combinational,cell_fall,0 0,ninety,100");
    let message = error(parse_reference(&non_numeric, path));
    assert!(message.contains(":5: own_ps is \"ninety\", not a finite number"), "{message}");
    let infinite = text.replace("INVx1_test,A-Y,combinational,cell_fall,0 0,92,100", "INVx1_test,A-Y,combinational,cell_fall,0 0,92,inf");
    assert!(error(parse_reference(&infinite, path)).contains(":5: kit_ps is \"inf\""));
    let short = text.replace("BUFx2_test,A-Y,combinational,cell_rise,0 0,98,100", "BUFx2_test,A-Y,combinational,cell_rise,98,100");
    let message = error(parse_reference(&short, path));
    assert!(message.contains(":7: 6 fields where the header has 7"), "{message}");
    let long = text.replace("XNOR2_test,B-Y@A,combinational,cell_fall,0 0,106,100", "XNOR2_test,B-Y@A,combinational,cell_fall,0 0,106,100,3");
    assert!(error(parse_reference(&long, path)).contains(":11: 8 fields where the header has 7"));
    let zero = text.replace("INVx1_test,A-Y,combinational,cell_fall,0 0,92,100", "INVx1_test,A-Y,combinational,cell_fall,0 0,92,0");
    assert!(error(parse_reference(&zero, path)).contains(":5: kit_ps is 0"));
    assert!(error(parse_reference("", path)).contains("empty file"));
    assert!(error(parse_reference(&format!("{header}\n"), path)).contains("no entries"));
}

// Python's csv module quotes a field that holds a comma or a quote, and doubles the quote
#[test]
fn quoted_fields_parse_and_a_stray_quote_fails() {
    let path = Path::new("reference.tt.csv");
    let header = "cell,arc,timing_type,table,index,own_ps,kit_ps";
    let quoted = format!(
        "{header}\r\nXNOR2_test,\"B-Y@A,C\",combinational,cell_fall,0 0,106,100\r\nXNOR2_test,\"A-Y@\"\"B\"\"\",combinational,\"cell_rise\",0 1,101,100\r\n"
    );
    let rows = parse_reference(&quoted, path).unwrap();
    assert_eq!(rows.len(), 2);
    assert_eq!((rows[0].arc.as_str(), rows[0].table.as_str(), rows[0].index.as_str()), ("B-Y@A,C", "cell_fall", "0 0"));
    assert_eq!((rows[0].own_ps, rows[0].kit_ps), (106.0, 100.0));
    assert_eq!((rows[1].arc.as_str(), rows[1].table.as_str(), rows[1].own_ps), ("A-Y@\"B\"", "cell_rise", 101.0));

    let first = "INVx1_test,A-Y,combinational,cell_rise,0 0,100.5,100";
    let broken = [
        ("XNOR2_test,\"B-Y@A,combinational,cell_fall,0 0,106,100", "the quote of field 2 is not closed"),
        ("XNOR2_test,B-Y@\"A\",combinational,cell_fall,0 0,106,100", "a quote inside field 2 that does not open it"),
        ("XNOR2_test,\"B-Y\"@A,combinational,cell_fall,0 0,106,100", "'@' after the closing quote of field 2"),
        ("XNOR2_test,B-Y@A,combinational,cell_fall,0 0,106,100\"", "a quote inside field 7 that does not open it"),
    ];
    for (row, reason) in broken {
        let message = error(parse_reference(&format!("{header}\n{first}\n{row}\n"), path));
        assert!(message.contains(&format!("reference.tt.csv:3: {reason}")), "{row}: {message}");
    }
    let message = error(parse_reference(&format!("cell,\"arc,table,index,own_ps,kit_ps\n{first}\n"), path));
    assert!(message.contains("reference.tt.csv:1: the quote of field 2 is not closed in the header"), "{message}");
}

#[test]
fn entry_outside_the_liberty_fails() {
    let senses = senses();
    let entry = |cell: &str, arc: &str, table: &str| ReferenceEntry {
        cell: cell.into(),
        arc: arc.into(),
        table: table.into(),
        index: "0 0".into(),
        own_ps: 10.0,
        kit_ps: 10.0,
    };
    assert!(error(classify(&entry("INVx1_test", "B-Y", "cell_rise"), &senses)).contains("no timing group from B to Y"));
    assert!(error(classify(&entry("INVx1_test", "A-Z", "cell_rise"), &senses)).contains("no timing group from A to Z"));
    assert!(error(classify(&entry("NAND2_test", "A-Y", "cell_rise"), &senses)).contains("no cell NAND2_test"));
    assert!(error(classify(&entry("INVx1_test", "AY", "cell_rise"), &senses)).contains("not of the form"));
    assert!(error(classify(&entry("XNOR2_test", "A-Y@", "cell_rise"), &senses)).contains("not of the form"));
    assert!(error(classify(&entry("XNOR2_test", "A-Y@!A", "cell_rise"), &senses)).contains("when \"!A\""));
    assert!(error(classify(&entry("INVx1_test", "A-Y@B", "cell_rise"), &senses)).contains("when \"B\""));
    for arc in ["A-Y@B", "A-Y@!B", "B-Y@A", "B-Y@!A"] {
        assert!(classify(&entry("XNOR2_test", arc, "cell_rise"), &senses).is_ok(), "{arc}");
    }
    assert!(error(classify(&entry("INVx1_test", "A-Y", "rise_power"), &senses)).contains("not a delay or slew table"));

    let mut rows = entries(&small_csv());
    rows.push(entry("BUFx2_test", "B-Y", "cell_fall"));
    assert!(error(errors_by_class(&rows, &senses)).contains("BUFx2_test has no timing group from B to Y"));
}

#[test]
fn liberty_without_a_sense_fails() {
    let path = case("kit_senses.lib");
    let text = std::fs::read_to_string(&path).unwrap();
    let unsensed = text.replacen("        timing_sense : positive_unate;\n", "", 1);
    assert!(error(read_senses(&unsensed, &path)).contains("without timing_sense"));
    let unknown = text.replacen("timing_sense : positive_unate;", "timing_sense : sideways;", 1);
    assert!(error(read_senses(&unknown, &path)).contains("timing_sense sideways"));
    let unrelated = text.replacen("        related_pin : \"A\";\n        timing_sense : negative_unate;", "        timing_sense : negative_unate;", 1);
    assert!(error(read_senses(&unrelated, &path)).contains("without related_pin"));
    assert!(error(read_senses("library (broken) { cell (X) {", &path)).contains("does not parse"));
}

#[test]
fn classes_catch_a_swapped_edge_or_sense() {
    let senses = senses();
    let by_arc = |cell: &str, related: &str| senses.arcs[&(cell.to_string(), related.to_string(), "Y".to_string())];
    assert_eq!(by_arc("XNOR2_test", "A"), ArcSense::NonUnate);
    assert_eq!(by_arc("XNOR2_test", "B"), ArcSense::NonUnate);
    assert_eq!(by_arc("INVx1_test", "A"), ArcSense::Inverting);
    assert_eq!(by_arc("BUFx2_test", "A"), ArcSense::NonInverting);

    let entries = entries(&small_csv());
    let classes: Vec<ArcClass> = entries.iter().map(|e| classify(e, &senses).unwrap()).collect();
    assert_eq!((entries[0].table.as_str(), classes[0]), ("cell_rise", class(Quantity::Delay, Edge::Rise, ArcSense::Inverting)));
    assert_eq!((entries[3].table.as_str(), classes[3]), ("cell_fall", class(Quantity::Delay, Edge::Fall, ArcSense::Inverting)));
    assert_eq!(
        (entries[4].table.as_str(), classes[4]),
        ("rise_transition", class(Quantity::Slew, Edge::Rise, ArcSense::Inverting))
    );
    assert_eq!(
        (entries[7].table.as_str(), classes[7]),
        ("fall_transition", class(Quantity::Slew, Edge::Fall, ArcSense::NonInverting))
    );
    assert_eq!((entries[9].arc.as_str(), classes[9]), ("B-Y@A", class(Quantity::Delay, Edge::Fall, ArcSense::NonUnate)));
    assert_eq!(class(Quantity::Slew, Edge::Fall, ArcSense::NonUnate).slug(), "slew_fall_non_unate");
    assert_eq!(ArcClass::all().len(), 12);
}

#[test]
fn median_must_agree_with_signoff() {
    let path = Path::new("report.json");
    let report = |figure: serde_json::Value| serde_json::json!({"figures": {"kit_median_error_tt_plain_pct": figure}});
    assert_eq!(check_kit_median(3.75, &report(serde_json::json!(3.75)), path).unwrap(), 3.75);
    assert!(check_kit_median(3.75, &report(serde_json::json!(3.75 + 5e-7)), path).is_ok());
    assert!(error(check_kit_median(3.75, &report(serde_json::json!(3.75 + 2e-6)), path)).contains("differs from signoff's"));
    assert!(error(check_kit_median(3.75, &report(serde_json::json!(3.75 - 2e-6)), path)).contains("differs from signoff's"));
    assert!(error(check_kit_median(3.75, &report(serde_json::json!("3.75")), path)).contains("not a number"));
    assert!(error(check_kit_median(3.75, &serde_json::json!({"figures": {}}), path)).contains("no figure"));
    assert!(error(check_kit_median(3.75, &serde_json::json!({}), path)).contains("no figure"));
}

/// A signoff folder with arcs items for some cells, and build summaries of the tt view of some flavours.
fn run_folder(name: &str, csv: &str, figure: Option<f64>, cells_with_items: &[&str], builds: &[(&str, &[&str])]) -> PathBuf {
    let folder = scratch(name);
    std::fs::create_dir_all(folder.join("signoff/models")).unwrap();
    std::fs::write(folder.join("signoff/models/reference.tt.csv"), csv).unwrap();

    let mut items = Vec::new();
    for cell in cells_with_items {
        items.push(serde_json::json!({"name": format!("{cell}/tt/delay/A-Y/rise"), "status": "pass", "table_ps": 10.0, "ngspice_ps": [10.1]}));
        items.push(serde_json::json!({"name": format!("{cell}/tt/leakage/mean"), "status": "fail"}));
    }
    let mut figures = BTreeMap::new();
    if let Some(value) = figure {
        figures.insert("kit_median_error_tt_plain_pct", value);
    }
    let report = serde_json::json!({
        "verdict": "OPEN",
        "figures": figures,
        "checks": {
            "arcs": {"status": "pass", "items": items},
            "reference": {"status": "pass", "items": [{"name": "ubage:reference:tt", "status": "pass"}]},
        },
    });
    std::fs::write(folder.join("signoff/report.json"), report.to_string()).unwrap();

    let summary = |runs: usize, cached: usize| {
        let flavours: Vec<serde_json::Value> = builds
            .iter()
            .map(|(flavour, cells)| {
                serde_json::json!({
                    "view": "tt", "flavour": flavour, "cells": cells,
                    "jobs": 2, "ngspice_runs": runs, "cached_runs": cached, "cpu_seconds": 3.5 * runs as f64, "seconds": 0.5 + runs as f64,
                    "delay_runs": runs / 2, "delay_cached_runs": cached / 2, "delay_cpu_seconds": 3.0 * (runs / 2) as f64,
                    "arc_states": 3, "slews": 2, "retried_decks": [], "failed_decks": [],
                })
            })
            .collect();
        serde_json::Value::from(flavours).to_string()
    };
    std::fs::write(folder.join("first.json"), summary(12, 0)).unwrap();
    std::fs::write(folder.join("rerun.json"), summary(0, 12)).unwrap();
    folder
}

/// A signoff folder, Liberty and build summaries for the three cells of the small case.
fn signoff_run(name: &str, csv: &str, figure: Option<f64>, cells_with_items: &[&str]) -> KitInputs {
    let folder = run_folder(name, csv, figure, cells_with_items, &[("R", &CELLS)]);
    KitInputs {
        signoff: folder.join("signoff"),
        liberty: case("kit_senses.lib"),
        first: folder.join("first.json"),
        rerun: folder.join("rerun.json"),
        flavours: vec!["R".into()],
        out: folder.join("kit_tt_R.md"),
        plots: folder.join("plots"),
    }
}

fn single(inputs: &KitInputs) -> KitReport {
    let mut reports = ubage::report::kit::report(inputs).unwrap();
    assert_eq!(reports.len(), 1);
    reports.remove(0)
}

const CELLS: [&str; 3] = ["INVx1_test", "BUFx2_test", "XNOR2_test"];

#[test]
fn report_from_a_small_run() {
    let inputs = signoff_run("whole", &small_csv(), Some(3.75), &CELLS);
    let report = single(&inputs);
    assert!(close(Some(report.median_pct), 3.75));
    assert_eq!(report.entries, 10);
    report.check_bound().unwrap();
    assert!(report.text.contains("| library | | | 2 | 1 | 3 | 2 | 1 | 1 | 10 | 3.75 % |"), "{}", report.text);
    assert!(report.text.contains("| delay | rise | non-inverting | 0 | 0 | 1 | 0 | 1 | 0 | 2 | 7.00 % |"));
    assert!(report.text.contains("| delay | fall | non-unate | 1 | 0 | 0 | 1 | 0 | 0 | 2 | 3.10 % |"));
    assert!(report.text.contains("| slew | rise | non-unate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |"));
    assert!(report.text.contains("| INVx1_test | 1 | 1 | 5 | 3.00 % |"));
    assert!(report.text.contains("| first (cold) | 2 | 12 | 0 | 42.0 s | 6 | 18.0 s | 12.5 s |"), "{}", report.text);
    assert!(report.text.contains("| rerun (warm) | 2 | 0 | 12 | 0.0 s | 0 | 0.0 s | 0.5 s |"));
    assert!(report.text.contains("so the bound holds"));
    assert!(report.text.contains(&inputs.command()));
    assert!(report.text.contains(&inputs.signoff.display().to_string()));

    let names: Vec<String> =
        report.plots.iter().map(|(path, _)| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
    assert_eq!(names.len(), 6);
    assert!(names.contains(&"kit_tt_R_delay_fall_non_unate.svg".to_string()));
    assert!(report.plots.iter().all(|(path, _)| path.starts_with(&inputs.plots)));
    let (_, svg) = &report.plots[0];
    assert!(svg.starts_with("<svg ") && svg.trim_end().ends_with("</svg>"));
    assert_eq!(svg.matches("fill=\"#4a78a8\"").count(), 6);
}

#[test]
fn report_fails_on_a_signoff_figure_that_disagrees_or_is_missing() {
    let inputs = signoff_run("disagrees", &small_csv(), Some(3.75 + 1e-5), &CELLS);
    assert!(error(ubage::report::kit::report(&inputs)).contains("differs from signoff's"));
    let inputs = signoff_run("no-figure", &small_csv(), None, &CELLS);
    assert!(error(ubage::report::kit::report(&inputs)).contains("no figure kit_median_error_tt_plain_pct"));
}

#[test]
fn report_fails_on_a_cell_without_arcs_items_or_build() {
    let inputs = signoff_run("no-items", &small_csv(), Some(3.75), &CELLS[..2]);
    assert!(error(ubage::report::kit::report(&inputs)).contains("no arcs item for XNOR2_test"));

    let stranger = format!("{}NAND2_test,A-Y,combinational,cell_rise,0 0,101,100\n", small_csv());
    let inputs = signoff_run("stranger", &stranger, Some(3.0), &CELLS);
    assert!(error(ubage::report::kit::report(&inputs)).contains("cell NAND2_test is not a tt cell of flavour R"));

    let mut inputs = signoff_run("flavour", &small_csv(), Some(3.75), &CELLS);
    inputs.flavours = vec!["SL".into()];
    assert!(error(ubage::report::kit::report(&inputs)).contains("no tt build of flavour SL"));
}

#[test]
fn library_above_the_bound_is_written_and_fails() {
    let csv = "cell,arc,timing_type,table,index,own_ps,kit_ps\n\
               INVx1_test,A-Y,combinational,cell_rise,0 0,112,100\n\
               BUFx2_test,A-Y,combinational,cell_fall,0 0,89,100\n\
               XNOR2_test,A-Y,combinational,cell_rise,0 0,130,100\n";
    let inputs = signoff_run("above", csv, Some(12.0), &CELLS);
    let report = single(&inputs);
    assert!(report.text.contains("so the bound does not hold"));
    assert!(error(report.check_bound()).contains("above the bound of 10 %"));
}

#[test]
fn single_flavour_report_as_before() {
    let inputs = signoff_run("as-before", &small_csv(), Some(3.75), &CELLS);
    let run = inputs.signoff.parent().unwrap().display().to_string();
    let text = single(&inputs)
        .text
        .replace(&ubage::report::commit_stamp().unwrap(), "{stamp}")
        .replace(&run, "{run}")
        .replace(&case("").display().to_string(), "{cases}/");
    assert_eq!(text, std::fs::read_to_string(case("kit_small_report_R.md")).unwrap());
}

fn fresh(inputs: &KitInputs, flavour: &str) -> ubage::Result<String> {
    ubage::report::fresh::report(&inputs.signoff, &inputs.first, &inputs.rerun, flavour, &case("compare_summary.json"))
}

/// The figure that follows `before` in the text, up to the next space.
fn figure_after(text: &str, before: &str) -> f64 {
    let start = text.find(before).unwrap_or_else(|| panic!("no {before:?} in {text}")) + before.len();
    text[start..].split(' ').next().unwrap().parse().unwrap()
}

#[test]
fn fresh_report_from_a_small_run() {
    let inputs = signoff_run("fresh", &small_csv(), Some(3.75), &CELLS);
    let text = fresh(&inputs, "R").unwrap();
    assert!(text.contains("| INVx1_test | 1 | 1 | 0.99 % (delay/A-Y/rise) | 5 | 3.00 % | 92.00 ps (A-Y cell_fall, entry 0 0) |"), "{text}");
    assert!(text.contains("| XNOR2_test | 1 | 1 | 0.99 % (delay/A-Y/rise) | 2 | 3.10 % | 100.20 ps (A-Y@!B cell_fall, entry 0 0) |"), "{text}");
    assert!(text.contains("is 3.75 % over 10 delay and slew entries"));

    // the bound the text gives is the one at which the kit report's check turns
    let bound = figure_after(&text, "`kit_median_error_tt_plain_pct`; bound ");
    assert_eq!(bound, KIT_MEDIAN_BOUND_PCT);
    let mut kit = single(&inputs);
    kit.median_pct = bound;
    kit.whole_median_pct = bound;
    kit.check_bound().unwrap();
    kit.median_pct = bound.next_up();
    assert!(kit.check_bound().is_err());
}

#[test]
fn fresh_and_kit_fail_alike_on_a_cell_outside_the_build() {
    let stranger = format!("{}NAND2_test,A-Y,combinational,cell_rise,0 0,101,100\n", small_csv());
    let inputs = signoff_run("fresh-stranger", &stranger, Some(3.0), &CELLS);
    let message = error(fresh(&inputs, "R"));
    assert!(message.contains("cell NAND2_test is not a tt cell of flavour R in"), "{message}");
    assert_eq!(message, error(ubage::report::kit::report(&inputs)));

    let both: [(&str, &[&str]); 2] = [("L", &L_CELLS), ("SL", &SL_CELLS)];
    let inputs = flavour_run("fresh-unnamed", &flavours_csv(), 4.0, &both, &["L"]);
    let message = error(fresh(&inputs, "L"));
    assert!(message.contains("cell INVx1_ASAP7_75t_SL is a tt cell of flavour SL in"), "{message}");
    assert_eq!(message, error(ubage::report::kit::report(&inputs)));
}

#[test]
fn fresh_report_fails_on_a_cell_without_a_delay_entry() {
    let slews: String = small_csv().lines().filter(|line| !line.starts_with("BUFx2_test,A-Y,combinational,cell_")).map(|line| format!("{line}\n")).collect();
    let inputs = signoff_run("fresh-slews", &slews, Some(3.75), &CELLS);
    let message = error(fresh(&inputs, "R"));
    assert!(message.contains("BUFx2_test has slew entries and no delay entry"), "{message}");
}

/// A run whose arcs item `delay/A-Y/rise` of one cell carries these ngspice values.
fn run_with_ngspice_values(name: &str, cell: &str, values: serde_json::Value) -> KitInputs {
    let inputs = signoff_run(name, &small_csv(), Some(3.75), &CELLS);
    let path = inputs.signoff.join("report.json");
    let mut report: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let item = format!("{cell}/tt/delay/A-Y/rise");
    let items = report["checks"]["arcs"]["items"].as_array_mut().unwrap();
    items.iter_mut().find(|entry| entry["name"] == item.as_str()).unwrap()["ngspice_ps"] = values;
    std::fs::write(&path, report.to_string()).unwrap();
    inputs
}

#[test]
fn zero_ngspice_value_fails_naming_the_cell_and_arc() {
    for (name, values) in [("zero", serde_json::json!([0.0])), ("zero-fastest", serde_json::json!([0.0, 10.1])), ("negative-zero", serde_json::json!([-0.0]))] {
        let inputs = run_with_ngspice_values(name, "XNOR2_test", values);
        let message = error(fresh(&inputs, "R"));
        assert!(message.contains("arcs item delay/A-Y/rise of cell XNOR2_test at tt has an ngspice value of 0 ps"), "{name}: {message}");
        assert!(error(ubage::report::kit::report(&inputs)).contains("of cell XNOR2_test"), "{name}");
    }

    // just either side of zero is a measurement
    for (name, value) in [("tiny", f64::MIN_POSITIVE), ("tiny-negative", -f64::MIN_POSITIVE)] {
        let inputs = run_with_ngspice_values(name, "XNOR2_test", serde_json::json!([value, 10.1]));
        assert!(fresh(&inputs, "R").is_ok(), "{value}");
    }
}

const L_CELLS: [&str; 2] = ["INVx1_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"];
const SL_CELLS: [&str; 2] = ["INVx1_ASAP7_75t_SL", "BUFx2_ASAP7_75t_SL"];

fn flavours_csv() -> String {
    std::fs::read_to_string(case("kit_flavours.csv")).unwrap()
}

/// The L and SL case: a Liberty per flavour, reports named per flavour.
fn flavour_run(name: &str, csv: &str, figure: f64, builds: &[(&str, &[&str])], named: &[&str]) -> KitInputs {
    let cells: Vec<&str> = builds.iter().flat_map(|(_, cells)| cells.iter().copied()).collect();
    let folder = run_folder(name, csv, Some(figure), &cells, builds);
    KitInputs {
        signoff: folder.join("signoff"),
        liberty: case("kit_flavour_{flavour}.lib"),
        first: folder.join("first.json"),
        rerun: folder.join("rerun.json"),
        flavours: named.iter().map(|flavour| flavour.to_string()).collect(),
        out: folder.join("kit_tt_{flavour}.md"),
        plots: folder.join("plots"),
    }
}

#[test]
fn two_flavours_by_hand_in_both_orders() {
    // hand count: L 0.5 1.5 7, median 1.5; SL 2 4 20 30, median 12; all seven, median 4
    let text = flavours_csv();
    let mut lines: Vec<&str> = text.lines().collect();
    lines[1..].reverse();
    for (name, csv) in [("forward", text.clone()), ("backward", lines.join("\n"))] {
        let inputs = flavour_run(name, &csv, 4.0, &[("L", &L_CELLS), ("SL", &SL_CELLS)], &["L", "SL"]);
        let reports = ubage::report::kit::report(&inputs).unwrap();
        let [l, sl] = reports.as_slice() else { panic!("{} reports", reports.len()) };
        assert_eq!((l.flavour.as_str(), l.entries, sl.flavour.as_str(), sl.entries), ("L", 3, "SL", 4));
        assert!(close(Some(l.median_pct), 1.5) && close(Some(sl.median_pct), 12.0), "{name}");
        assert!(close(Some(l.whole_median_pct), 4.0) && close(Some(sl.whole_median_pct), 4.0), "{name}");
        assert_eq!((l.whole_entries, sl.whole_entries), (7, 7));

        assert!(l.text.contains("| library | | | 1 | 1 | 0 | 1 | 0 | 0 | 3 | 1.50 % |"), "{}", l.text);
        assert!(sl.text.contains("| library | | | 0 | 0 | 2 | 0 | 1 | 1 | 4 | 12.00 % |"), "{}", sl.text);
        assert!(sl.text.contains("| delay | rise | non-inverting | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 20.00 % |"));
        assert!(l.text.contains("| median of L, our count | 1.500000 % |"));
        assert!(l.text.contains("| median of the whole CSV, our count | 4.000000 % |"));
        assert!(l.text.contains("| median of the whole CSV, signoff's `kit_median_error_tt_plain_pct` | 4.000000 % |"));
        assert!(l.text.contains(&format!("and also 4 entries of flavour SL (reported in `{}`)", sl.out.display())), "{}", l.text);
        assert!(sl.text.contains("and also 3 entries of flavour L"));
        assert!(l.text.contains(&inputs.signoff.join("models/reference.tt.csv").display().to_string()));
        assert!(sl.text.contains("| INVx1_ASAP7_75t_SL | 1 | 1 | 2 | 16.00 % |"));
        assert!(sl.text.contains("The SL median is above the bound of 10 % and the median of the whole CSV is within it, so the bound does not hold."));
        assert_eq!(l.out.file_name().unwrap(), "kit_tt_L.md");
        assert_eq!(sl.out.file_name().unwrap(), "kit_tt_SL.md");

        let mut plots: Vec<&PathBuf> = reports.iter().flat_map(|r| r.plots.iter().map(|(path, _)| path)).collect();
        assert_eq!(plots.len(), 7);
        plots.sort();
        plots.dedup();
        assert_eq!(plots.len(), 7);
        assert!(sl.plots.iter().all(|(path, _)| path.file_name().unwrap().to_string_lossy().starts_with("kit_tt_SL_")));

        l.check_bound().unwrap();
        assert!(error(sl.check_bound()).contains("flavour SL is 12.0000 %"));
    }
}

#[test]
fn bound_on_the_flavour_and_the_whole() {
    let inputs = flavour_run("bounds", &flavours_csv(), 4.0, &[("L", &L_CELLS), ("SL", &SL_CELLS)], &["L", "SL"]);
    let mut report = ubage::report::kit::report(&inputs).unwrap().remove(0);
    report.median_pct = 10.0;
    report.whole_median_pct = 10.0;
    report.check_bound().unwrap();
    report.median_pct = 10f64.next_up();
    assert!(error(report.check_bound()).contains("flavour L"));
    report.median_pct = 10.0;
    report.whole_median_pct = 10f64.next_up();
    assert!(error(report.check_bound()).contains("over the whole CSV"));
}

#[test]
fn flavour_the_invocation_does_not_name_fails() {
    let both: [(&str, &[&str]); 2] = [("L", &L_CELLS), ("SL", &SL_CELLS)];
    let inputs = flavour_run("unnamed", &flavours_csv(), 4.0, &both, &["L"]);
    let message = error(ubage::report::kit::report(&inputs));
    assert!(message.contains("cell INVx1_ASAP7_75t_SL is a tt cell of flavour SL"), "{message}");
    assert!(message.contains("which the report does not name"));

    let inputs = flavour_run("unbuilt", &flavours_csv(), 4.0, &both[..1], &["L"]);
    assert!(error(ubage::report::kit::report(&inputs)).contains("cell INVx1_ASAP7_75t_SL is not a tt cell of flavour L in"));

    let mut inputs = flavour_run("shared-out", &flavours_csv(), 4.0, &both, &["L", "SL"]);
    inputs.out = inputs.out.with_file_name("kit_tt.md");
    assert!(error(ubage::report::kit::report(&inputs)).contains("several flavours need {flavour}"));
    inputs.flavours = vec!["L".into(), "L".into()];
    assert!(error(ubage::report::kit::report(&inputs)).contains("flavour L is named twice"));
}

#[test]
fn named_flavour_without_rows_or_a_shared_cell_fails() {
    let l_rows: String = flavours_csv().lines().filter(|line| !line.contains("_SL,")).map(|line| format!("{line}\n")).collect();
    let inputs = flavour_run("no-rows", &l_rows, 1.5, &[("L", &L_CELLS), ("SL", &SL_CELLS)], &["L", "SL"]);
    assert!(error(ubage::report::kit::report(&inputs)).contains("no entry of flavour SL"));

    let l_cells = ["INVx1_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_SL"];
    let inputs = flavour_run("shared", &flavours_csv(), 4.0, &[("L", &l_cells), ("SL", &SL_CELLS)], &["L", "SL"]);
    assert!(error(ubage::report::kit::report(&inputs)).contains("cell INVx1_ASAP7_75t_SL is a tt cell of more than one flavour"));
}

#[test]
fn cell_missing_from_its_liberty_fails() {
    let csv = format!("{}NAND2xp5_ASAP7_75t_L,A-Y,combinational,cell_rise,0 0,101,100\n", flavours_csv());
    let l_cells = ["INVx1_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L"];
    let inputs = flavour_run("off-liberty", &csv, 3.0, &[("L", &l_cells), ("SL", &SL_CELLS)], &["L", "SL"]);
    let message = error(ubage::report::kit::report(&inputs));
    assert!(message.contains("cell NAND2xp5_ASAP7_75t_L of flavour L is not in"), "{message}");
    assert!(message.contains("kit_flavour_L.lib"));
}

#[test]
fn whole_median_must_agree_with_signoff() {
    let builds: [(&str, &[&str]); 2] = [("L", &L_CELLS), ("SL", &SL_CELLS)];
    for figure in [4.0 + 2e-6, 4.0 - 2e-6, 1.5, 12.0] {
        let inputs = flavour_run("figure", &flavours_csv(), figure, &builds, &["L", "SL"]);
        assert!(error(ubage::report::kit::report(&inputs)).contains("differs from signoff's"), "{figure}");
    }
}

#[test]
fn command_line_takes_flavours_either_way() {
    let builds: [(&str, &[&str]); 2] = [("L", &L_CELLS), ("SL", &SL_CELLS)];
    for (name, flavours) in [("comma", vec!["--flavour", "L,SL"]), ("repeated", vec!["--flavour", "L", "--flavour", "SL"])] {
        let inputs = flavour_run(name, &flavours_csv(), 4.0, &builds, &["L", "SL"]);
        let output = std::process::Command::new(env!("CARGO_BIN_EXE_ubage"))
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .args(["report", "kit", "--signoff"])
            .arg(&inputs.signoff)
            .arg("--liberty")
            .arg(&inputs.liberty)
            .arg("--first")
            .arg(&inputs.first)
            .arg("--rerun")
            .arg(&inputs.rerun)
            .args(&flavours)
            .arg("--out")
            .arg(&inputs.out)
            .arg("--plots")
            .arg(&inputs.plots)
            .output()
            .unwrap();

        // SL is above the bound, so the run fails after writing both reports
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success() && stderr.contains("flavour SL is 12.0000 %"), "{name}: {stderr}");
        for flavour in ["L", "SL"] {
            let text = std::fs::read_to_string(inputs.out_of(flavour).unwrap()).unwrap();
            assert!(text.contains("--flavour L,SL"), "{name}: {text}");
        }
        assert!(inputs.plots.join("kit_tt_SL_slew_fall_inverting.svg").is_file());
    }
}

fn summary(runs: usize, delay_runs: usize, delay_cpu: f64) -> BuildSummary {
    BuildSummary {
        view: "tt".into(),
        flavour: "R".into(),
        cells: vec!["INVx1_test".into()],
        jobs: 2,
        ngspice_runs: runs,
        cached_runs: 0,
        cpu_seconds: 2.0 * runs as f64,
        seconds: 1.0,
        delay_runs,
        delay_cached_runs: 0,
        delay_cpu_seconds: delay_cpu,
        arc_states: 3,
        slews: 7,
        retried_decks: vec![],
        failed_decks: vec![],
        left_out: vec![],
        library_left_out: None,
    }
}

#[test]
fn cost_per_arc_and_side_state_by_hand() {
    // 21 delay runs of 3 arcs and side states at 7 slews, 84 s: 4 s a run, 28 s an arc and side state
    let first = summary(25, 21, 84.0);
    assert_eq!(first.delay_run_seconds(), Some(4.0));
    assert_eq!(first.arc_state_seconds(), Some(28.0));
    let warm = summary(0, 0, 0.0);
    assert_eq!(warm.arc_state_seconds(), None);
    let text = cost_text(&first, &warm);
    assert!(text.contains("| first (cold) | 2.00 s | 4.00 s | 28.0 s | missed (under 5 s) |"), "{text}");
    assert!(text.contains("| rerun (warm) | no run started | no run started | 0.0 s from the cache | no run to judge (under 5 s) |"), "{text}");
}

#[test]
fn cost_budget_limit() {
    // 5 s an arc and side state is not under the budget, and one step below it is
    let at = summary(7, 7, 5.0);
    assert!(cost_text(&at, &at).contains("| 5.0 s | missed"), "{}", cost_text(&at, &at));
    let below = summary(7, 7, 4.99);
    assert!(cost_text(&below, &below).contains("| 5.0 s | met"), "{}", cost_text(&below, &below));
}

#[test]
fn comparison_quotes_the_summary() {
    let text = comparison_text(&case("compare_summary.json")).unwrap();
    assert!(text.contains("`scripts/compare_decks.sh 1111111 4` characterised this view with the decks of 1111111 and of 2222222"), "{text}");
    assert!(text.contains("compared 46 entries"));
    assert!(text.contains("5.00 % (INVx1_test A-Y negative_unate cell_rise (5, 0.36))"));
    assert!(text.contains("4.00 ps (INVx1_test A-Y negative_unate cell_rise (10, 0.72))"));
    assert!(text.contains("0.0010 in the library's energy unit (INVx1_test A-Y fall_power (10, 0.72))"), "{text}");
    assert!(text.contains("12.50 %") && text.contains("2.00 %"));
    for broken in ["compare_summary_no_field.json", "compare_summary_garbled.json", "compare_summary_absent.json"] {
        let error = error(comparison_text(&case(broken)));
        assert!(error.contains(broken), "{broken}: {error}");
    }
}
