use std::path::{Path, PathBuf};

use ubage::aging::resolution::{steps_study, Summary};
use ubage::report::resolution::{read, step_cap_section, steps_section};

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/resolution.json")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-resolution-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

/// The case as JSON, changed and written to a file of its own.
fn edited(name: &str, change: impl Fn(&mut serde_json::Value)) -> PathBuf {
    let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(case()).unwrap()).unwrap();
    change(&mut value);
    let path = scratch(name);
    std::fs::write(&path, serde_json::to_string_pretty(&value).unwrap()).unwrap();
    path
}

fn error(path: &Path) -> String {
    read(path).expect_err("expected an error").to_string()
}

/// The table rows whose first column is `name`, split into columns.
fn rows(text: &str, name: &str) -> Vec<Vec<String>> {
    text.lines()
        .filter(|line| line.starts_with(&format!("| {name} |")))
        .map(|line| line.trim_matches('|').split(" | ").map(|column| column.trim().to_string()).collect())
        .collect()
}

#[test]
fn step_cap_section_by_hand() {
    let summary = read(&case()).unwrap();
    let text = step_cap_section(&summary, &case(), "R").unwrap();
    assert!(text.starts_with("\n## Step cap of the stress transient\n"), "{text}");
    assert!(text.contains("capped at 2 ps") && text.contains("with the cap at 1 ps and 5 ps"), "{text}");
    assert!(text.contains("written at commit abc1234 on 2 workers by\n\n    ubage resolution --out build"), "{text}");

    // 2 ps: N0 stepped 10.1 mV against 10.0 mV is +1 %; N1's HCI term 0.115 mV against 0.100 mV is +15 %, while
    // N0's, 1.98 mV against 2.00 mV, is the larger in volts
    let found = rows(&text, "INVA_ASAP7_75t_R");
    assert_eq!(found.len(), 2);
    assert_eq!(found[0][1], "2 ps");
    assert_eq!(found[0][2], "+1.000 % (+0.100 mV of 10.000 mV) at N0 (M0)");
    assert_eq!(found[0][3], "+0.500 % (+0.105 mV of 21.000 mV) at N1 (M1)");
    assert_eq!(found[0][4], "+15.000 % (+0.015 mV of 0.100 mV) at N1 (M1)");
    assert_eq!(found[0][5], "-1.000 % (-0.020 mV of 2.000 mV) at N0 (M0)");
    assert_eq!(found[1][1], "5 ps");
    assert_eq!(found[1][2], "+2.000 % (+0.200 mV of 10.000 mV) at N0 (M0)");
    assert!(text.contains("At the product's 2 ps the largest difference of a total shift from 1 ps is +1.000 %, in the stepped shift of INVA_ASAP7_75t_R N0 (M0)."), "{text}");

    let cost = rows(&text, "2 ps");
    assert_eq!(cost, [["2 ps", "`build/resolution/step_cap/2ps`", "0", "9", "0", "12", "0.0 s"]]);
}

#[test]
fn steps_section_by_hand() {
    let summary = read(&case()).unwrap();
    let text = steps_section(&summary, &case(), 6, 0.0316).unwrap();
    assert!(text.starts_with("\n## Step count of the stepped extrapolation\n"), "{text}");
    assert!(text.contains("reference device (pmos_rvt) and INVA_ASAP7_75t_R"), "{text}");
    assert!(text.contains("the reference device reaches 31.600 mV"), "{text}");

    // (31.6 - 31.5) / 31.5 = 0.317 %, (20.2 - 20.0) / 20.0 = 1 %
    assert!(text.contains("| steps | reference device (pmos_rvt) | INVA_ASAP7_75t_R | largest | meets 0.5 % |"), "{text}");
    let six = rows(&text, "6");
    assert_eq!(six.len(), 1);
    assert_eq!(six[0][1], "+0.317 % (+0.100 mV of 31.500 mV) at N1 (M1)");
    assert_eq!(six[0][2], "+1.000 % (+0.200 mV of 20.000 mV) at N1 (M1)");
    assert_eq!(six[0][3..], ["+1.000 %", "no"]);
    let twelve = rows(&text, "12");
    assert_eq!(twelve[0][3..], ["+0.450 %", "yes"]);
    assert!(text.contains("The file's 6 steps do not stand. Their largest difference is +1.000 % at INVA_ASAP7_75t_R N1 (M1), past 0.5 %. The least count run that meets it is 12."), "{text}");
    assert_eq!(rows(&text, "24 steps")[0][..4], ["24 steps", "`build/resolution/steps/24`", "44", "5"]);
}

#[test]
fn count_just_inside_the_criterion_stands() {
    let mut summary: Summary = serde_json::from_str(&std::fs::read_to_string(case()).unwrap()).unwrap();
    let study = summary.steps.clone();
    let mut variants = study.variants.clone();
    for (cell, devices) in variants[0].cells.iter_mut().map(|c| (c.cell.clone(), &mut c.devices)) {
        if cell == "INVA_ASAP7_75t_R" {
            devices[1].stepped = 0.0200 * (1.0 + 0.4999e-2);
        }
    }
    summary.steps = steps_study(6, study.reference_cell.clone(), study.committed_stepped, variants.clone()).unwrap();
    let path = scratch("inside.json");
    std::fs::write(&path, serde_json::to_string(&summary).unwrap()).unwrap();
    let text = steps_section(&read(&path).unwrap(), &path, 6, 0.0316).unwrap();
    assert!(text.contains("The file's 6 steps stand. Their largest difference is +0.500 % at INVA_ASAP7_75t_R N1 (M1), within 0.5 %."), "{text}");

    variants[0].cells[1].devices[1].stepped = 0.0200 * (1.0 + 0.5001e-2);
    summary.steps = steps_study(6, study.reference_cell.clone(), study.committed_stepped, variants).unwrap();
    std::fs::write(&path, serde_json::to_string(&summary).unwrap()).unwrap();
    let text = steps_section(&read(&path).unwrap(), &path, 6, 0.0316).unwrap();
    assert!(text.contains("The file's 6 steps do not stand. Their largest difference is +0.500 %"), "{text}");
}

#[test]
fn reference_device_named_as_such() {
    let mut summary: Summary = serde_json::from_str(&std::fs::read_to_string(case()).unwrap()).unwrap();
    let study = summary.steps.clone();
    let mut variants = study.variants.clone();
    let committed = 0.0315 * 1.004;
    variants[0].cells[0].devices[0].stepped = committed;
    variants[0].cells[1].devices[1].stepped = 0.0200 * 1.002;
    summary.steps = steps_study(6, study.reference_cell.clone(), committed, variants).unwrap();
    let path = scratch("reference_worst.json");
    std::fs::write(&path, serde_json::to_string(&summary).unwrap()).unwrap();
    let text = steps_section(&read(&path).unwrap(), &path, 6, committed).unwrap();
    assert!(text.contains("Their largest difference is +0.400 % at the reference device, within 0.5 %."), "{text}");
}

#[test]
fn missing_or_garbled_summary_fails() {
    let missing = scratch("none.json");
    assert!(error(&missing).contains("none.json"));

    let garbled = scratch("garbled.json");
    std::fs::write(&garbled, "{\"command\": ").unwrap();
    assert!(error(&garbled).contains("garbled.json"));

    let unknown = edited("unknown.json", |value| value["steps"]["verdict"] = "stands".into());
    assert!(error(&unknown).contains("verdict"));

    let no_field = edited("no_field.json", |value| {
        value["step_cap"]["variants"][0]["cells"][0]["devices"][0].as_object_mut().unwrap().remove("stepped_hci");
    });
    assert!(error(&no_field).contains("stepped_hci"));
}

#[test]
fn missing_variant_fails() {
    let no_product = edited("no_2ps.json", |value| {
        value["step_cap"]["variants"].as_array_mut().unwrap().remove(1);
    });
    assert!(error(&no_product).contains("no variant at the product's cap"), "{}", error(&no_product));

    let no_finer = edited("no_1ps.json", |value| {
        value["step_cap"]["variants"].as_array_mut().unwrap().remove(0);
    });
    assert!(error(&no_finer).contains("no variant finer than the product's cap"), "{}", error(&no_finer));

    let no_most = edited("no_24.json", |value| {
        value["steps"]["variants"].as_array_mut().unwrap().remove(2);
    });
    assert!(error(&no_most).contains("variant at 2e-12 s and 24 steps, which the summary does not hold"), "{}", error(&no_most));

    let no_file_count = edited("no_6.json", |value| {
        value["steps"]["variants"].as_array_mut().unwrap().remove(0);
    });
    assert!(error(&no_file_count).contains("no variant at the file's 6 steps"), "{}", error(&no_file_count));

    let no_device = edited("no_device.json", |value| {
        value["steps"]["variants"][0]["cells"][1]["devices"].as_array_mut().unwrap().remove(0);
    });
    assert!(error(&no_device).contains("INVA_ASAP7_75t_R: device N0 is missing"), "{}", error(&no_device));
}

#[test]
fn derived_figures_must_follow_from_the_shifts() {
    let moved = edited("moved.json", |value| value["steps"]["comparisons"][0]["differences"][1]["percent"] = 0.4.into());
    assert!(error(&moved).contains("step-count comparisons differ"), "{}", error(&moved));

    let other_device = edited("other_device.json", |value| value["step_cap"]["comparisons"][0]["differences"][0]["device"] = "N1".into());
    assert!(error(&other_device).contains("step-cap comparisons differ"), "{}", error(&other_device));

    let verdict = edited("verdict.json", |value| value["steps"]["stands"] = true.into());
    assert!(error(&verdict).contains("verdict"), "{}", error(&verdict));

    let least = edited("least.json", |value| value["steps"]["least_steps"] = 6.into());
    assert!(error(&least).contains("least step count"), "{}", error(&least));

    let stale = edited("stale.json", |value| value["steps"]["committed_stepped"] = 0.0317.into());
    assert!(error(&stale).contains("committed calibration"), "{}", error(&stale));

    let counts = edited("counts.json", |value| value["stress"]["ngspice_runs"] = 1.into());
    assert!(error(&counts).contains("stress run counts"), "{}", error(&counts));
}

#[test]
fn section_of_another_flavour_or_calibration_fails() {
    let summary = read(&case()).unwrap();
    assert!(step_cap_section(&summary, &case(), "L").unwrap_err().to_string().contains("aged the R cells"));
    assert!(steps_section(&summary, &case(), 12, 0.0316).unwrap_err().to_string().contains("coefficient file gives 12"));
    assert!(steps_section(&summary, &case(), 6, 0.0317).unwrap_err().to_string().contains("calibration read here"));
}
