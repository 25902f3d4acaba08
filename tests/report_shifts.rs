use std::path::{Path, PathBuf};

use ubage::report::shifts::{largest, least, report, Inputs, STRESS_BUDGET_SECONDS};

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report_shifts")
}

fn copy(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

/// A copy of the case in a folder of its own, so a test can damage it.
fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-report-shifts-{}", std::process::id())).join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    copy(&case(), &folder);
    folder
}

fn inputs(folder: &Path) -> Inputs {
    Inputs {
        flavour: "R".into(),
        shifts: folder.join("shifts"),
        run: folder.join("age.json"),
        rerun: folder.join("age_rerun.json"),
        recompute: folder.join("recompute_cells.json"),
        signoff: folder.join("report.json"),
        config: folder.join("ubage.toml"),
        out: folder.join("shifts_tt_R.md"),
        resolution: None,
    }
}

fn error(inputs: &Inputs) -> String {
    report(inputs).expect_err("expected an error").to_string()
}

/// The table rows whose first column is `name`, split into columns, in the order of the report.
fn rows(text: &str, name: &str) -> Vec<Vec<String>> {
    text.lines()
        .filter(|line| line.starts_with(&format!("| {name} |")))
        .map(|line| line.trim_matches('|').split(" | ").map(|column| column.trim().to_string()).collect())
        .collect()
}

fn edit_json(path: &Path, change: impl Fn(&mut serde_json::Value)) {
    let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap();
    change(&mut value);
    std::fs::write(path, serde_json::to_string_pretty(&value).unwrap()).unwrap();
}

#[test]
fn reference_figures_by_hand() {
    let text = report(&inputs(&case())).unwrap();
    assert!(text.contains("are assumed"));
    assert!(text.contains("commit abc1234"));
    assert!(text.contains("at 1 GHz") && text.contains("40 ps") && text.contains("0.7 V") && text.contains("25 °C") && text.contains("10 years"));
    assert!(text.contains("2.88 fF for STACK3_ASAP7_75t_R"));

    // N0 has the larger interface term before recovery (30 mV against 20 mV), N1 after it (0.3 x 30 = 9 mV, 0.6 x 20 = 12 mV)
    let inverter = rows(&text, "INVA_ASAP7_75t_R");
    assert_eq!(inverter.len(), 2);
    assert_eq!(inverter[0][1], "2");
    assert_eq!(inverter[0][2], "5.76 fF");
    assert_eq!(inverter[0][3], "12.000 mV N1 (M1)");
    assert_eq!(inverter[0][4], "3.000 mV N0 (M0)");
    assert_eq!(inverter[0][5], "2.000 mV N0 (M0)");
    assert_eq!(inverter[0][6], "25.000 % to 75.000 %");

    // methods: 14.5 mV stepped over 16 mV one-shot, both on N1
    assert_eq!(inverter[1][1], "16.000 mV N1 (M1)");
    assert_eq!(inverter[1][2], "14.500 mV N1 (M1)");
    assert_eq!(inverter[1][3], "90.625 %");
    assert_eq!(inverter[1][4], "57.100 mV N0 (M0)");
    assert_eq!(inverter[1][5], "0.950000 N1 (M1)");
    assert_eq!(inverter[1][6], "-3.0e-3 % (-4.5e-4 mV) in tt_eol_vth at N0");

    let stack = rows(&text, "STACK3_ASAP7_75t_R");
    assert_eq!(stack[0][3], "20.000 mV N2 (M2)");
    assert_eq!(stack[0][5], "0.400 mV N0 (M0)");
    assert_eq!(stack[0][6], "12.500 % to 50.000 %");
    assert_eq!(stack[1][6], "-4.0e-3 % (-2.2e-3 mV) in tt_eol_dc at N2");
    assert!(text.contains("read 20 aged and step netlists"));
}

#[test]
fn report_says_the_set_is_assumed_and_names_the_files_the_run_aged_by() {
    let text = report(&inputs(&case())).unwrap();
    let sentence = "The coefficient set (`aging/coefficients.toml`, scaled by `aging/calibration.toml`) and the workload \
                    (`tests/cases/report_shifts/workload.toml`) are assumed, not measured.";
    assert!(text.contains(sentence), "{text}");

    let folder = scratch("other_files");
    edit_json(&folder.join("age.json"), |value| value["files"]["coefficients"] = "aging/other.toml".into());
    edit_json(&folder.join("age_rerun.json"), |value| value["files"]["coefficients"] = "aging/other.toml".into());
    assert!(report(&inputs(&folder)).unwrap().contains("(`aging/other.toml`, scaled by"));
}

#[test]
fn missing_garbled_or_differing_file_names_fail() {
    let folder = scratch("rerun_files");
    edit_json(&folder.join("age_rerun.json"), |value| value["files"]["calibration"] = "aging/other.toml".into());
    assert!(error(&inputs(&folder)).contains("the rerun aged by"));

    let folder = scratch("garbled_files");
    for summary in ["age.json", "age_rerun.json"] {
        edit_json(&folder.join(summary), |value| value["files"]["workload"] = "aging/`workload`.toml".into());
    }
    let message = error(&inputs(&folder));
    assert!(message.contains("age.json") && message.contains("backtick"), "{message}");

    let folder = scratch("no_files");
    for summary in ["age.json", "age_rerun.json"] {
        edit_json(&folder.join(summary), |value| {
            value.as_object_mut().unwrap().remove("files");
        });
    }
    assert!(error(&inputs(&folder)).contains("files"));

    let folder = scratch("missing_workload");
    for summary in ["age.json", "age_rerun.json"] {
        edit_json(&folder.join(summary), |value| value["files"]["workload"] = "tests/cases/report_shifts/none.toml".into());
    }
    assert!(error(&inputs(&folder)).contains("none.toml"));
}

#[test]
fn worst_of_picks_in_both_orders() {
    let rising = [1.0, 2.0, 3.0];
    let falling = [3.0, 2.0, 1.0];
    assert_eq!(largest(&rising, |v| *v).1, 3.0);
    assert_eq!(largest(&falling, |v| *v).1, 3.0);
    assert_eq!(least(&rising, |v| *v).1, 1.0);
    assert_eq!(least(&falling, |v| *v).1, 1.0);

    // equals: the first is kept
    let named = [("N0", 2.0), ("N1", 2.0), ("N2", 1.0)];
    assert_eq!(largest(&named, |(_, v)| *v).0 .0, "N0");
    let named = [("N0", 1.0), ("N1", 1.0), ("N2", 2.0)];
    assert_eq!(least(&named, |(_, v)| *v).0 .0, "N0");
    assert_eq!(largest(&[("N0", -1.0)], |(_, v)| *v).0 .0, "N0");
}

#[test]
fn caught_and_uncaught_faults() {
    let text = report(&inputs(&case())).unwrap();
    let caught = rows(&text, "nbti_on_nmos");
    assert_eq!(caught[0][1], "`tests/faults/nbti_on_nmos.patch`");
    assert_eq!(caught[0][2], "yes");
    assert_eq!(caught[0][3], "STACK3_ASAP7_75t_R N2");

    // the item's name holds the fault's name
    let missed = rows(&text, "duty_sign");
    assert_eq!(missed[0][2], "no (fail)");
    assert!(missed[0][4].starts_with("ubage:faults:duty_sign:"));
    assert!(text.contains("2 of 3 faults were caught"));

    let folder = scratch("no_item");
    edit_json(&folder.join("report.json"), |value| {
        value["checks"]["faults"]["items"].as_array_mut().unwrap().retain(|item| item["name"] != "time_exponent");
    });
    let message = error(&inputs(&folder));
    assert!(message.contains("report.json") && message.contains("time_exponent"), "{message}");
}

fn with_stress_seconds(name: &str, seconds: f64) -> String {
    let folder = scratch(name);
    edit_json(&folder.join("age.json"), |value| value["stress"]["seconds"] = seconds.into());
    report(&inputs(&folder)).unwrap()
}

#[test]
fn budget_met_and_missed() {
    assert!(report(&inputs(&case())).unwrap().contains("so the budget is met"));
    assert!(with_stress_seconds("under", STRESS_BUDGET_SECONDS - 0.01).contains("so the budget is met"));
    assert!(with_stress_seconds("on", STRESS_BUDGET_SECONDS).contains("so the budget is missed"));
    assert!(with_stress_seconds("over", STRESS_BUDGET_SECONDS + 0.01).contains("so the budget is missed"));
}

#[test]
fn warm_rerun_says_what_it_started() {
    let text = report(&inputs(&case())).unwrap();
    assert!(text.contains("it started none. It took its 14 stress runs and 32 Idsat runs from the cache"));

    let folder = scratch("rerun_started");
    edit_json(&folder.join("age_rerun.json"), |value| value["stress"]["ngspice_runs"] = 3.into());
    let text = report(&inputs(&folder)).unwrap();
    assert!(text.contains("but it started 3 stress runs and 0 Idsat runs"));
}

#[test]
fn missing_or_garbled_inputs_fail_with_the_file() {
    let mut missing = inputs(&case());
    missing.signoff = PathBuf::from("/nonexistent/report.json");
    assert!(error(&missing).contains("/nonexistent/report.json"));

    let folder = scratch("no_view");
    let table = folder.join("shifts/tt_eol_dc/STACK3_ASAP7_75t_R.tsv");
    std::fs::remove_file(&table).unwrap();
    assert!(error(&inputs(&folder)).contains(&table.display().to_string()));

    let folder = scratch("no_numpy_view");
    let summary = folder.join("recompute_cells.json");
    edit_json(&summary, |value| {
        value["cells"]["INVA_ASAP7_75t_R"]["views"].as_object_mut().unwrap().remove("tt_eol_ids");
    });
    let message = error(&inputs(&folder));
    assert!(message.contains(&summary.display().to_string()) && message.contains("tt_eol_ids"), "{message}");

    let folder = scratch("garbled");
    let run = folder.join("age.json");
    let text = std::fs::read_to_string(&run).unwrap();
    std::fs::write(&run, &text[..text.len() / 2]).unwrap();
    assert!(error(&inputs(&folder)).contains(&run.display().to_string()));

    let folder = scratch("no_key");
    let rerun = folder.join("age_rerun.json");
    edit_json(&rerun, |value| {
        value.as_object_mut().unwrap().remove("jobs");
    });
    let message = error(&inputs(&folder));
    assert!(message.contains(&rerun.display().to_string()) && message.contains("jobs"), "{message}");

    let folder = scratch("garbled_table");
    let table = folder.join("shifts/tt_eol_step/INVA_ASAP7_75t_R.tsv");
    let text = std::fs::read_to_string(&table).unwrap().replace("\t3.000000000e-1\t", "\t0.3x\t");
    std::fs::write(&table, text).unwrap();
    let message = error(&inputs(&folder));
    assert!(message.contains(&table.display().to_string()) && message.contains("recovery"), "{message}");
}

// N2 is a device of STACK3 and not of INVA, so a check over every cell's rows would miss it
#[test]
fn worst_device_missing_from_the_shift_tables_fails() {
    let folder = scratch("worst_elsewhere");
    let summary = folder.join("recompute_cells.json");
    edit_json(&summary, |value| value["cells"]["INVA_ASAP7_75t_R"]["views"]["tt_eol_ids"]["worst_device"] = "N2".into());
    let message = error(&inputs(&folder));
    assert!(message.contains(&summary.display().to_string()), "{message}");
    assert!(message.contains("INVA_ASAP7_75t_R tt_eol_ids names device N2, which is not in its shift tables"), "{message}");
}

#[test]
fn step_cap_section_when_the_summary_is_named() {
    let mut with = inputs(&case());
    with.resolution = Some(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/resolution.json"));
    let text = report(&with).unwrap();
    assert!(text.contains("## Step cap of the stress transient"), "{text}");
    assert!(text.contains("--resolution ") && text.contains("tests/cases/resolution.json --out "), "{text}");
    assert!(!report(&inputs(&case())).unwrap().contains("## Step cap"));

    with.resolution = Some(PathBuf::from("/nonexistent/resolution.json"));
    assert!(error(&with).contains("/nonexistent/resolution.json"));
    let mut other = inputs(&case());
    other.flavour = "L".into();
    other.resolution = Some(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/resolution.json"));
    assert!(report(&other).is_err());
}
