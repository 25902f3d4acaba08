// The derate of a small library pair against hand figures, and its left-out cells and libraries

use std::path::{Path, PathBuf};

use serde_json::json;
use ubage::derate::compute::{run, Inputs};
use ubage::derate::Derates;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

/// A build folder with the two candidate libraries, and the inputs of `ubage derate` on it.
fn setup(test: &str, aged: Option<&str>, pending: &str) -> Inputs {
    let build = std::env::temp_dir().join(format!("ubage-derate-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    for (view, library) in [("tt", Some("derate_fresh.lib")), ("tt_eol_step", aged)] {
        let folder = build.join("candidate").join(view);
        std::fs::create_dir_all(&folder).unwrap();
        if let Some(library) = library {
            std::fs::copy(case(library), folder.join(format!("ubage_asap7_R_{view}.lib"))).unwrap();
        }
    }
    Inputs {
        range: case("derate_range.toml"),
        project: case("derate_project.toml"),
        pending: case(pending),
        summary: build.join("derate.json"),
        sdc: build.join("aging_derate.sdc"),
        build,
        flavours: vec![],
    }
}

fn derates(inputs: &Inputs) -> Derates {
    Derates::load(&inputs.summary).unwrap()
}

fn sdc(inputs: &Inputs) -> String {
    std::fs::read_to_string(&inputs.sdc).unwrap()
}

#[test]
fn hand_figure_over_every_cell() {
    let inputs = setup("every", Some("derate_aged.lib"), "derate_pending_none.txt");
    run(&inputs).unwrap();
    let derates = derates(&inputs);
    let flavour = &derates.flavours[0];
    let derate = flavour.derate.as_ref().unwrap();

    // XNOR2xp5 A to Y rising at 40 ps and 4 fF goes from 17 to 20.4 ps
    assert_eq!(derate.value, 1.2);
    assert!((derate.unrounded - 1.2).abs() < 1e-9);
    let setting = &derate.setting;
    assert_eq!(
        (setting.cell.as_str(), setting.related_pin.as_str(), setting.table.as_str(), setting.slew_ps, setting.load_ff),
        ("XNOR2xp5_ASAP7_75t_R", "A", "cell_rise", 40.0, 4.0)
    );

    // the bound of 100 ps covers 10, 40 and 160 ps, not the ratio of 2 at 320 ps
    assert_eq!(derate.slews_ps, vec![10.0, 40.0, 160.0]);
    assert_eq!(derate.ratios, 47);

    // NAND2xp5 A to Y falling at 10 ps and 1 fF: 4.99 ps fresh, 0.31 ps more aged, 1 ps allowed
    assert_eq!(derate.below_floor.len(), 1);
    let floor = &derate.below_floor[0];
    assert_eq!((floor.point.cell.as_str(), floor.point.table.as_str()), ("NAND2xp5_ASAP7_75t_R", "cell_fall"));
    assert!((floor.increase_ps - 0.31).abs() < 1e-9);
    assert!((floor.allowed_ps - 1.0).abs() < 1e-9);

    let text = sdc(&inputs);
    assert!(text.contains("set_max_transition 100 [current_design]"), "{text}");
    assert!(
        text.contains(
            "set_timing_derate -late -cell_delay 1.200 [get_lib_cells {*/INVx1_ASAP7_75t_R */NAND2xp5_ASAP7_75t_R */XNOR2xp5_ASAP7_75t_R}]"
        ),
        "{text}"
    );
}

#[test]
fn present_row_leaves_a_cell_out_of_the_derate_and_the_sdc() {
    let inputs = setup("xnor", Some("derate_aged.lib"), "derate_pending_xnor.txt");
    run(&inputs).unwrap();
    let derates = derates(&inputs);
    let flavour = &derates.flavours[0];
    let derate = flavour.derate.as_ref().unwrap();

    // NAND2xp5 A to Y rising at 160 ps and 4 fF: 28 to 30.1 ps
    assert_eq!(derate.value, 1.075);
    assert_eq!((derate.setting.cell.as_str(), derate.setting.slew_ps), ("NAND2xp5_ASAP7_75t_R", 160.0));
    assert_eq!(flavour.counted, vec!["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]);
    assert_eq!(flavour.left_out.len(), 1);
    assert_eq!((flavour.left_out[0].cell.as_str(), flavour.left_out[0].view.as_str()), ("XNOR2xp5_ASAP7_75t_R", "tt_eol_step"));
    assert!(flavour.left_out[0].reason.contains("6.1 %"));
    assert!((derate.below_floor[0].allowed_ps - 0.375).abs() < 1e-9);

    let text = sdc(&inputs);
    assert!(text.contains("-cell_delay 1.075 [get_lib_cells {*/INVx1_ASAP7_75t_R */NAND2xp5_ASAP7_75t_R}]"), "{text}");
    assert!(!text.contains("*/XNOR2xp5"), "{text}");
}

#[test]
fn reference_library_left_out_whole_stands_on_the_pending_list() {
    // without its pending row the flavour fails, after the summary is written; the build still wrote the
    // candidate library whose comment names the files that aged it
    let inputs = setup("inv", Some("derate_aged.lib"), "derate_pending_inv.txt");
    let error = run(&inputs).unwrap_err().to_string();
    assert!(error.contains("ubage-build:derate:R") && error.contains("7.2 %"), "{error}");
    let flavour = &derates(&inputs).flavours[0];
    assert!(flavour.derate.is_none());
    assert!(flavour.no_derate.as_deref().unwrap().contains("tt_eol_step"));

    // with it, no derate line is written
    let inputs = setup("inv-held", Some("derate_aged.lib"), "derate_pending_inv_held.txt");
    run(&inputs).unwrap();
    let text = sdc(&inputs);
    assert!(!text.contains("set_timing_derate"), "{text}");
    assert!(text.contains("# R: no derate"), "{text}");
    assert!(text.contains(ASSUMED), "{text}");

    // with no candidate library the files that aged it are not known
    let inputs = setup("inv-no-library", None, "derate_pending_inv_held.txt");
    let error = run(&inputs).unwrap_err().to_string();
    assert!(error.contains("ubage_asap7_R_tt_eol_step.lib"), "{error}");
    assert!(!inputs.sdc.exists());
}

#[test]
fn stale_pending_row_fails() {
    let inputs = setup("stale", Some("derate_aged.lib"), "derate_pending_stale.txt");
    let error = run(&inputs).unwrap_err().to_string();
    assert!(error.contains("must go"), "{error}");
}

#[test]
fn another_grid_fails() {
    let inputs = setup("grid", Some("derate_aged_grid.lib"), "derate_pending_none.txt");
    let error = run(&inputs).unwrap_err().to_string();
    assert!(error.contains("index grids differ"), "{error}");
}

#[test]
fn missing_or_garbled_library_fails() {
    let inputs = setup("missing", None, "derate_pending_none.txt");
    assert!(run(&inputs).is_err());
    let inputs = setup("garbled", Some("mapping_garbled.lib"), "derate_pending_none.txt");
    assert!(run(&inputs).is_err());
}

#[test]
fn unknown_flavour_fails() {
    let mut inputs = setup("flavour", Some("derate_aged.lib"), "derate_pending_none.txt");
    inputs.flavours = vec!["nokit".into()];
    assert!(run(&inputs).unwrap_err().to_string().contains("nokit is not a flavour"));
}

const ASSUMED: &str = "The coefficient set (aging/coefficients.toml, scaled by aging/calibration.toml) and the workload (aging/workload.toml) are assumed, not measured.";

#[test]
fn sdc_head_says_the_set_is_assumed_and_names_its_files() {
    let inputs = setup("assumed", Some("derate_aged.lib"), "derate_pending_none.txt");
    run(&inputs).unwrap();
    let text = sdc(&inputs);
    let head: Vec<&str> = text.lines().take_while(|line| line.starts_with('#')).collect();
    assert!(head.contains(&format!("# {ASSUMED}").as_str()), "{text}");
    assert!(head.iter().any(|line| line.contains(&format!("from {} and the tt and tt_eol_step libraries", inputs.range.display()))), "{text}");
}

/// The inputs of a run whose aged library carries the comment changed by `edit`.
fn with_comment(test: &str, edit: impl Fn(&str) -> String) -> Inputs {
    let inputs = setup(test, Some("derate_aged.lib"), "derate_pending_none.txt");
    let library = inputs.build.join("candidate/tt_eol_step/ubage_asap7_R_tt_eol_step.lib");
    let text = std::fs::read_to_string(&library).unwrap();
    let comment = text.lines().find(|line| line.trim_start().starts_with("comment :")).unwrap();
    std::fs::write(&library, text.replace(comment, &edit(comment))).unwrap();
    inputs
}

#[test]
fn missing_or_garbled_comment_of_the_aged_library_fails() {
    for (test, edit, says) in [
        ("no-comment", Box::new(|_: &str| String::new()) as Box<dyn Fn(&str) -> String>, "no comment"),
        ("no-workload", Box::new(|line: &str| line.replace("aging/workload.toml", "")), "workload file name"),
        ("no-calibration", Box::new(|line: &str| line.replace(" scaled by aging/calibration.toml", "")), "no `scaled by`"),
        ("other-view", Box::new(|line: &str| line.replace("tt_eol_step view", "tt_eol_vth view")), "not the tt_eol_step library of flavour R"),
    ] {
        let inputs = with_comment(test, edit);
        let error = run(&inputs).unwrap_err().to_string();
        assert!(error.contains("ubage_asap7_R_tt_eol_step.lib") && error.contains(says), "{test}: {error}");
        assert!(!inputs.sdc.exists(), "{test}");
    }
}

#[test]
fn written_sdc_reads_in_opensta() {
    let inputs = setup("opensta", Some("derate_aged.lib"), "derate_pending_xnor.txt");
    run(&inputs).unwrap();
    let output = std::process::Command::new(Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/read_all.sh"))
        .arg("-l")
        .arg(case("derate_fresh.lib"))
        .arg(&inputs.sdc)
        .output()
        .expect("read_all.sh runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success() && text.contains("aging_derate.sdc: PASS"), "{text}");
}

// the report

/// `ubage report derate` on a run of `ubage derate`, with a direct check, a path check and path benches that
/// pass, written in the test around the run's own setting point.
fn report_of(inputs: &Inputs) -> Result<String, String> {
    let derates = derates(inputs);
    let flavour = &derates.flavours[0];
    let derate = flavour.derate.as_ref().unwrap();
    let setting = &derate.setting;
    let direct = json!({
        "derates": inputs.summary, "commit": derates.commit, "fresh": "tt", "reference": "tt_eol_step", "bound_pct": 0.5,
        "step_cap_ps": 1.0, "ngspice_runs": 2, "cached_runs": 0, "retried_runs": 0, "cpu_seconds": 1.5, "verdict": "pass",
        "flavours": [{
            "flavour": "R", "verdict": "pass", "reasons": [],
            "direct": {
                "point": setting, "fresh_netlist": "tt/X.sp", "reference_netlist": "tt_eol_step/X.sp",
                "fresh_table_ps": setting.fresh_ps, "aged_table_ps": setting.aged_ps, "states": [],
                "fresh_ps": setting.fresh_ps, "fresh_state": "always", "aged_ps": setting.aged_ps, "aged_state": "always",
                "ratio": derate.unrounded, "unrounded": derate.unrounded, "difference_pct": 0.0
            }
        }]
    });
    let paths = json!({
        "input_slew_ps": 40.0, "output_load_ff": 4.0,
        "flavours": [{"flavour": "R", "skipped": null, "paths": 3, "failures": [],
                      "tightest": {"path": "in -> out", "derated_ps": 60.0, "aged_ps": 58.0, "margin_ps": 2.0, "margin_pct": 3.3}}]
    });
    let signoff = inputs.build.join("signoff");
    std::fs::create_dir_all(signoff.join("spec")).unwrap();
    let rows = ["path_R_rise,tt,1.5,%,configured", "path_R_fall,tt,-2.5,%,configured", "path_R_rise,tt_eol_step,2.0,%,configured", "path_R_fall,tt_eol_step,-3.0,%,configured"];
    std::fs::write(signoff.join("spec/values.csv"), format!("row,where,value,unit,netlist\n{}\n", rows.join("\n"))).unwrap();
    let report = ubage::report::derate::Inputs {
        derates: inputs.summary.clone(),
        direct: inputs.build.join("direct.json"),
        paths: inputs.build.join("paths.json"),
        signoff: vec![signoff],
        out: inputs.build.join("derate.md"),
    };
    std::fs::write(&report.direct, serde_json::to_string_pretty(&direct).unwrap()).unwrap();
    std::fs::write(&report.paths, serde_json::to_string_pretty(&paths).unwrap()).unwrap();
    ubage::report::derate::report(&report).map_err(|e| e.0)
}

const ASSUMED_MARKDOWN: &str = "The coefficient set (`aging/coefficients.toml`, scaled by `aging/calibration.toml`) and the workload (`aging/workload.toml`) are assumed, not measured.";

#[test]
fn report_says_the_set_is_assumed_and_names_its_files() {
    let inputs = setup("report", Some("derate_aged.lib"), "derate_pending_none.txt");
    run(&inputs).unwrap();
    let text = report_of(&inputs).unwrap();
    let library = inputs.build.join("candidate/tt_eol_step/ubage_asap7_R_tt_eol_step.lib");
    let paragraph = text.lines().find(|line| line.starts_with(ASSUMED_MARKDOWN)).unwrap_or_else(|| panic!("no paragraph opens with the sentence:\n{text}"));
    assert!(paragraph.contains(&format!("`{}`", library.display())), "{paragraph}");
    assert!(text.contains("| R | 1.200 | 1.2000 | XNOR2xp5_ASAP7_75t_R A-Y cell_rise (40 ps, 4 fF) |"), "{text}");

    // the library changed after the derate was taken, or gone
    let original = std::fs::read_to_string(&library).unwrap();
    std::fs::write(&library, original.replace("aging/workload.toml", "aging/workload_b.toml")).unwrap();
    assert!(report_of(&inputs).unwrap().contains("(`aging/workload_b.toml`)"));
    std::fs::write(&library, original.replace(" scaled by aging/calibration.toml", "")).unwrap();
    let message = report_of(&inputs).unwrap_err();
    assert!(message.contains("ubage_asap7_R_tt_eol_step.lib") && message.contains("no `scaled by`"), "{message}");
    std::fs::remove_file(&library).unwrap();
    assert!(report_of(&inputs).unwrap_err().contains("ubage_asap7_R_tt_eol_step.lib"));
}

#[test]
fn reason_with_a_pipe_or_backslash_stays_in_its_cell() {
    for (test, reason) in [("pipe", "arcs: 6.1 % | slew 2.0 % on XNOR2xp5_ASAP7_75t_R"), ("backslash", "arcs: 6.1 % on runs\\XNOR2xp5\\ A \\| B")] {
        let mut inputs = setup(&format!("report-{test}"), Some("derate_aged.lib"), "derate_pending_none.txt");
        inputs.pending = inputs.build.join("pending");
        std::fs::write(&inputs.pending, format!("ubage:liberty:XNOR2xp5_ASAP7_75t_R/tt_eol_step/present   {reason}\n")).unwrap();
        run(&inputs).unwrap();
        let text = report_of(&inputs).unwrap();
        let row = text.lines().find(|line| line.starts_with("| XNOR2xp5_ASAP7_75t_R |")).unwrap_or_else(|| panic!("{text}"));
        assert_eq!(ubage::report::table_cells(row).unwrap(), vec!["XNOR2xp5_ASAP7_75t_R", "tt_eol_step", reason], "{row}");
    }
}
