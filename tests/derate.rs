// The derate of a small library pair against hand figures, and its left-out cells and libraries

use std::path::{Path, PathBuf};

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
    // without its pending row the flavour fails, after the summary is written
    let inputs = setup("inv", None, "derate_pending_inv.txt");
    let error = run(&inputs).unwrap_err().to_string();
    assert!(error.contains("ubage-build:derate:R") && error.contains("7.2 %"), "{error}");
    let flavour = &derates(&inputs).flavours[0];
    assert!(flavour.derate.is_none());
    assert!(flavour.no_derate.as_deref().unwrap().contains("tt_eol_step"));

    // with it, no derate line is written
    let inputs = setup("inv-held", None, "derate_pending_inv_held.txt");
    run(&inputs).unwrap();
    let text = sdc(&inputs);
    assert!(!text.contains("set_timing_derate"), "{text}");
    assert!(text.contains("# R: no derate"), "{text}");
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
