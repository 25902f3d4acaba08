use std::path::{Path, PathBuf};
use std::process::Command;

use liberty_parse::Value;
use ubage::kit::Header;
use ubage::liberty::{
    write_library, Cell, InputPin, InternalPower, Leakage, Library, OutputPin, Sense, Table, Timing,
};

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty_writer").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn header() -> Header {
    Header {
        library: "nokit".into(),
        time_unit: 1e-12,
        capacitive_load_unit: 1e-15,
        leakage_power_unit: 1e-12,
        voltage: 0.7,
        temperature: 25.0,
        process: 1.0,
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 10.0,
        slew_lower_threshold_pct_fall: 10.0,
        slew_upper_threshold_pct_rise: 90.0,
        slew_upper_threshold_pct_fall: 90.0,
        slew_derate_from_library: 1.0,
    }
}

/// 2 x 3 tables whose values differ everywhere in the library, `seed` picking the range
fn table(slews: &[f64; 2], loads: &[f64; 3], seed: f64) -> Table {
    let values = (0..2).map(|i| (0..3).map(|j| seed + 10.0 * i as f64 + j as f64 + 0.5).collect()).collect();
    Table { index_1: slews.to_vec(), index_2: loads.to_vec(), values }
}

fn timing(related_pin: &str, sense: Sense, when: Option<&str>, seed: f64, loads: &[f64; 3]) -> Timing {
    let slews = [8.0, 30.0];
    Timing {
        related_pin: related_pin.into(),
        sense,
        when: when.map(String::from),
        cell_rise: table(&slews, loads, seed),
        rise_transition: table(&slews, loads, seed + 100.0),
        cell_fall: table(&slews, loads, seed + 200.0),
        fall_transition: table(&slews, loads, seed + 300.0),
    }
}

fn energy(related_pin: &str, seed: f64, loads: &[f64; 3]) -> InternalPower {
    let slews = [8.0, 30.0];
    InternalPower {
        related_pin: related_pin.into(),
        rise_power: table(&slews, loads, seed),
        fall_power: table(&slews, loads, -seed),
    }
}

fn leakage(when: Option<&str>, value: f64) -> Leakage {
    Leakage { when: when.map(String::from), value }
}

fn inverter() -> Cell {
    let loads = [0.5, 2.0, 8.0];
    Cell {
        name: "INVx1_test".into(),
        area: 0.04374,
        inputs: vec![InputPin { name: "A".into(), rise_capacitance: 0.62, fall_capacitance: 0.58, max_transition: 30.0 }],
        output: OutputPin {
            name: "Y".into(),
            function: "!A".into(),
            max_capacitance: 8.0,
            timing: vec![timing("A", Sense::NegativeUnate, None, 1000.0, &loads)],
            internal_power: vec![energy("A", 2000.0, &loads)],
        },
        leakage: vec![leakage(Some("A * !Y"), 41.5), leakage(Some("!A * Y"), 57.25), leakage(None, 49.375)],
    }
}

fn xnor() -> Cell {
    let loads = [0.25, 1.0, 4.0];
    Cell {
        name: "XNOR2_test".into(),
        area: 0.08748,
        inputs: vec![
            InputPin { name: "A".into(), rise_capacitance: 0.91, fall_capacitance: 1.07, max_transition: 30.0 },
            InputPin { name: "B".into(), rise_capacitance: 0.83, fall_capacitance: 0.79, max_transition: 30.0 },
        ],
        output: OutputPin {
            name: "Y".into(),
            function: "!(A ^ B)".into(),
            max_capacitance: 4.0,
            timing: vec![
                timing("A", Sense::PositiveUnate, Some("B"), 3000.0, &loads),
                timing("A", Sense::NegativeUnate, Some("!B"), 4000.0, &loads),
            ],
            internal_power: vec![energy("A", 5000.0, &loads)],
        },
        leakage: vec![
            leakage(Some("A * B"), 61.0),
            leakage(Some("A * !B"), 72.0),
            leakage(Some("!A * B"), 68.5),
            leakage(Some("!A * !B"), 55.0),
            leakage(None, 64.125),
        ],
    }
}

fn sample() -> Library {
    Library {
        name: "ubage_writer_test".into(),
        header: header(),
        comment: "writer test library, values made up".into(),
        cells: vec![inverter(), xnor()],
    }
}

fn written(library: &Library, test: &str) -> PathBuf {
    let path = folder(test).join("sample.lib");
    write_library(library, &path).unwrap();
    path
}

// Readers

/// Runs OpenSTA on `read_liberty` alone and returns its exit status and log.
fn sta_read(liberty: &Path) -> (bool, String) {
    let script = liberty.with_extension("tcl");
    let text = format!(
        "read_liberty {}\nputs \"cells read: [llength [get_lib_cells */*]]\"\n",
        liberty.display()
    );
    std::fs::write(&script, text).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .output()
        .expect("sta must be installed to check the Liberty");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), log)
}

fn yosys_read(liberty: &Path) -> (bool, String) {
    let output = Command::new("yosys")
        .arg("-p")
        .arg(format!("read_liberty -lib {}", liberty.display()))
        .output()
        .expect("yosys must be installed to check the Liberty");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), log)
}

fn complaints(log: &str) -> Vec<&str> {
    log.lines().filter(|l| l.contains("Warning") || l.contains("Error") || l.contains("ERROR")).collect()
}

#[test]
fn opensta_reads_without_warning() {
    let path = written(&sample(), "opensta");
    let (success, log) = sta_read(&path);
    assert!(success, "sta failed:\n{log}");
    assert!(complaints(&log).is_empty(), "sta complained:\n{log}");
    assert!(log.contains("cells read: 2"), "sta did not report both cells:\n{log}");
}

#[test]
fn yosys_reads_without_warning() {
    let path = written(&sample(), "yosys");
    let (success, log) = yosys_read(&path);
    assert!(success, "yosys failed:\n{log}");
    assert!(complaints(&log).is_empty(), "yosys complained:\n{log}");
    assert!(log.contains("Imported 2 cell types"), "yosys did not import both cells:\n{log}");
}

#[test]
fn readers_reject_a_missing_brace() {
    let path = written(&sample(), "broken");
    let text = std::fs::read_to_string(&path).unwrap();
    let brace = text.find("\n    }\n").expect("a closing brace of a pin or group");
    let broken = path.with_file_name("broken.lib");
    std::fs::write(&broken, format!("{}{}", &text[..brace], &text[brace + 6..])).unwrap();

    let (success, log) = sta_read(&broken);
    assert!(!success || !complaints(&log).is_empty(), "sta accepted a missing brace:\n{log}");
    assert!(!log.contains("cells read: 2"), "sta read every cell of a broken file:\n{log}");

    let (success, log) = yosys_read(&broken);
    assert!(!success, "yosys accepted a missing brace:\n{log}");
}

// Round trip

fn float(value: &Value) -> f64 {
    match value {
        Value::Float(v) => *v,
        other => panic!("{other:?} is not a number"),
    }
}

fn text(value: &Value) -> String {
    match value {
        Value::String(v) | Value::Expression(v) => v.clone(),
        other => panic!("{other:?} is not text"),
    }
}

#[test]
fn values_survive_a_parse() {
    let library = sample();
    let path = written(&library, "parse");
    let parsed = liberty_parse::parse_lib(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let parsed = &parsed.0[0];
    assert_eq!(parsed.name, "ubage_writer_test");
    assert_eq!(text(&parsed.simple_attributes["time_unit"]), "1ps");
    assert_eq!(text(&parsed.simple_attributes["default_operating_conditions"]), "PVT_0P7V_25C");
    assert_eq!(float(&parsed.simple_attributes["default_max_transition"]), 30.0);

    // one template per grid
    let delay: Vec<_> = parsed.groups.iter().filter(|g| g.type_ == "lu_table_template").collect();
    let power: Vec<_> = parsed.groups.iter().filter(|g| g.type_ == "power_lut_template").collect();
    assert_eq!(delay.len(), 2);
    assert_eq!(power.len(), 2);
    assert!(parsed.groups.iter().all(|g| !g.type_.contains("driver_waveform")));

    // capacitance is the larger of rise and fall, in both orders
    let inverter = &parsed.cells["INVx1_test"];
    assert_eq!(float(&inverter.pins["A"].simple_attributes["capacitance"]), 0.62);
    let xnor = &parsed.cells["XNOR2_test"];
    assert_eq!(float(&xnor.pins["A"].simple_attributes["capacitance"]), 1.07);
    assert_eq!(float(&xnor.pins["A"].simple_attributes["rise_capacitance"]), 0.91);
    assert_eq!(float(&inverter.simple_attributes["cell_leakage_power"]), 49.375);

    // second arc of the XNOR
    let arcs: Vec<_> = xnor.pins["Y"].groups.iter().filter(|g| g.type_ == "timing").collect();
    assert_eq!(arcs.len(), 2);
    let arc = arcs[1];
    assert_eq!(text(&arc.simple_attributes["when"]), "!B");
    assert_eq!(text(&arc.simple_attributes["sdf_cond"]), "~B");
    assert_eq!(text(&arc.simple_attributes["timing_sense"]), "negative_unate");
    let cell_fall = arc.groups.iter().find(|g| g.type_ == "cell_fall").unwrap();
    let Value::FloatGroup(second_row) = &cell_fall.complex_attributes["values"][1] else {
        panic!("cell_fall values are not numbers");
    };
    assert_eq!(second_row, &library.cells[1].output.timing[1].cell_fall.values[1]);
    let Value::FloatGroup(loads) = &cell_fall.complex_attributes["index_2"][0] else {
        panic!("cell_fall index_2 is not numbers");
    };
    assert_eq!(loads, &vec![0.25, 1.0, 4.0]);
}

#[test]
fn largest_slew_is_found_in_either_cell_order() {
    for reversed in [false, true] {
        let mut library = sample();
        library.cells[1].output.timing[0].cell_rise.index_1 = vec![8.0, 45.0];
        if reversed {
            library.cells.reverse();
        }
        let path = written(&library, if reversed { "slew_reversed" } else { "slew" });
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("default_max_transition : 45;"), "{text}");
    }
}

// Errors

fn refused(library: &Library, test: &str) -> String {
    let path = folder(test).join("refused.lib");
    let error = write_library(library, &path).unwrap_err().to_string();
    assert!(!path.exists(), "a refused library was written");
    assert!(error.contains(&path.display().to_string()), "error does not name the file: {error}");
    error
}

#[test]
fn nan_in_a_table_is_refused() {
    let mut library = sample();
    library.cells[1].output.timing[1].rise_transition.values[1][2] = f64::NAN;
    let error = refused(&library, "nan");
    assert!(error.contains("XNOR2_test"), "{error}");
    assert!(error.contains("rise_transition") && error.contains("NaN"), "{error}");
}

#[test]
fn ragged_row_is_refused() {
    let mut library = sample();
    library.cells[0].output.internal_power[0].fall_power.values[0].pop();
    let error = refused(&library, "ragged");
    assert!(error.contains("INVx1_test") && error.contains("fall_power"), "{error}");
    assert!(error.contains("ragged"), "{error}");
}

#[test]
fn missing_average_leakage_is_refused() {
    let mut library = sample();
    library.cells[1].leakage.retain(|l| l.when.is_some());
    let error = refused(&library, "average");
    assert!(error.contains("XNOR2_test") && error.contains("average leakage"), "{error}");
}

#[test]
fn quote_or_backslash_in_the_comment_is_refused() {
    for (test, comment) in [("comment_quote", "aged by \"ubage\""), ("comment_backslash", "aged by ubage\\")] {
        let mut library = sample();
        library.comment = comment.into();
        let error = refused(&library, test);
        assert!(error.contains("comment holds a quote, backslash or control character"), "{error}");
    }
}

#[test]
fn quote_in_a_when_is_refused() {
    let mut library = sample();
    library.cells[1].output.timing[1].when = Some("!B\"".into());
    let error = refused(&library, "when_quote");
    assert!(error.contains("XNOR2_test") && error.contains("when"), "{error}");
}

#[test]
fn arc_from_an_unknown_pin_is_refused() {
    let mut library = sample();
    library.cells[0].output.timing[0].related_pin = "B".into();
    let error = refused(&library, "unknown_pin");
    assert!(error.contains("INVx1_test") && error.contains("related_pin"), "{error}");
}
