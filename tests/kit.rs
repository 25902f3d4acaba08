use std::io::Write;
use std::path::{Path, PathBuf};

use ubage::kit::{self, Direction, Kit};

const SLEWS: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-kit-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn gzip(source: &Path, name: &str) -> PathBuf {
    let target = scratch(name);
    gzip_to(source, &target);
    target
}

fn gzip_to(source: &Path, target: &Path) {
    std::fs::write(target, gzipped(&std::fs::read(source).unwrap())).unwrap();
}

fn gzipped(bytes: &[u8]) -> Vec<u8> {
    let mut encoder = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::fast());
    encoder.write_all(bytes).unwrap();
    encoder.finish().unwrap()
}

/// The small case Liberty with one line replaced.
fn edited(name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(case("kit_small.lib")).unwrap();
    assert!(text.contains(from), "{from} not in kit_small.lib");
    let target = scratch(name);
    std::fs::write(&target, text.replace(from, to)).unwrap();
    target
}

fn error<T: std::fmt::Debug>(result: ubage::Result<T>) -> String {
    result.expect_err("expected an error").to_string()
}

fn small_kit(liberty: Vec<PathBuf>) -> Kit {
    Kit {
        flavour: "R".to_string(),
        netlist: PathBuf::new(),
        models: PathBuf::new(),
        osdi: PathBuf::new(),
        lef: PathBuf::new(),
        liberty,
    }
}

// Kit files

#[test]
fn kit_grids_of_nand3_and_bufx8() {
    let kit = kit::locate("R").unwrap();
    assert_eq!(kit.liberty.len(), 4);

    let nand3 = "NAND3xp33_ASAP7_75t_R";
    let grid = kit::read_grid(&kit::liberty_for(&kit, nand3).unwrap(), nand3).unwrap();
    assert_eq!(grid.template, "delay_template_7x7_x1");
    assert_eq!(grid.index_1, SLEWS);
    assert_eq!(grid.index_2, [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]);

    let bufx8 = "BUFx8_ASAP7_75t_R";
    let grid = kit::read_grid(&kit::liberty_for(&kit, bufx8).unwrap(), bufx8).unwrap();
    assert_eq!(grid.index_1, SLEWS);
    assert_eq!(
        grid.index_2,
        [5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]
    );
}

#[test]
fn invx1_reads_despite_unclosed_area() {
    let kit = kit::locate("R").unwrap();
    let liberty = kit::liberty_for(&kit, "INVx1_ASAP7_75t_R").unwrap();
    assert!(liberty.to_string_lossy().contains("INVBUF"));
    let grid = kit::read_grid(&liberty, "INVx1_ASAP7_75t_R").unwrap();
    assert_eq!(grid.index_1, SLEWS);
    assert_eq!(grid.index_2, [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]);
}

#[test]
fn header_of_simple_tt() {
    let kit = kit::locate("R").unwrap();
    let liberty = kit
        .liberty
        .iter()
        .find(|p| p.to_string_lossy().contains("_SIMPLE_RVT_TT_"))
        .unwrap();
    let header = kit::read_header(liberty).unwrap();
    assert_eq!(header.library, "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120");
    assert_eq!(header.time_unit, 1e-12);
    assert_eq!(header.capacitive_load_unit, 1e-15);
    assert_eq!(header.leakage_power_unit, 1e-12);
    assert_eq!(header.voltage, 0.7);
    assert_eq!(header.temperature, 25.0);
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 10.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 90.0);
    assert_eq!(header.slew_derate_from_library, 1.0);
}

#[test]
fn missing_kit_file_is_named() {
    let message = error(kit::locate_in(
        Path::new("/nokit/pdk"),
        Path::new("/nokit/flow"),
        "R",
    ));
    assert!(
        message.contains("/nokit/pdk/asap7/netlist/asap7sc7p5t_28_R.sp"),
        "{message}"
    );
}

#[test]
fn unknown_flavour_fails() {
    let message = error(kit::locate_in(
        Path::new("/nokit/pdk"),
        Path::new("/nokit/flow"),
        "X",
    ));
    assert!(message.contains("\"X\""), "{message}");
}

// Kit tree of our own

const NOKIT_RVT: &str = "asap7sc7p5t_NOKIT_RVT_TT_nldm_nokit.lib.gz";
const NOKIT_SLVT: &str = "asap7sc7p5t_NOKIT_SLVT_TT_nldm_nokit.lib.gz";
const NOKIT_SLVT_FF: &str = "asap7sc7p5t_NOKIT_SLVT_FF_nldm_nokit.lib.gz";

/// Roots standing for `$PDK_ROOT` and `$FLOW_HOME` of a made-up kit in the scratch folder.
struct Nokit {
    pdk_root: PathBuf,
    flow_home: PathBuf,
}

impl Nokit {
    fn build(label: &str) -> Nokit {
        let root = scratch(&format!("nokit-{label}"));
        let pdk_root = root.join("pdk");
        let flow_home = root.join("flow");
        let asap7 = pdk_root.join("asap7");
        let platform = flow_home.join("platforms/asap7");

        // `locate_in` only asks that these exist, so they are left empty.
        let mut stand_ins = vec![
            asap7.join("models/ngspice/7nm_TT.pm"),
            asap7.join("models/osdi/bsimcmg.osdi"),
        ];
        for flavour in ["R", "L", "SL"] {
            stand_ins.push(asap7.join(format!("netlist/asap7sc7p5t_28_{flavour}.sp")));
            stand_ins.push(platform.join(format!("lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef")));
        }
        for file in &stand_ins {
            std::fs::create_dir_all(file.parent().unwrap()).unwrap();
            std::fs::write(file, "").unwrap();
        }

        // TT Liberty files and an FF copy of the SLVT one, which no kit may list
        let nokit = Nokit {
            pdk_root,
            flow_home,
        };
        std::fs::create_dir_all(nokit.liberty("")).unwrap();
        for (source, name) in [
            ("kit_nokit_rvt.lib", NOKIT_RVT),
            ("kit_nokit_slvt.lib", NOKIT_SLVT),
            ("kit_nokit_slvt.lib", NOKIT_SLVT_FF),
        ] {
            gzip_to(&case(source), &nokit.liberty(name));
        }
        nokit
    }

    fn liberty(&self, name: &str) -> PathBuf {
        self.flow_home.join("platforms/asap7/lib/NLDM").join(name)
    }

    fn locate(&self, flavour: &str) -> ubage::Result<Kit> {
        kit::locate_in(&self.pdk_root, &self.flow_home, flavour)
    }
}

#[test]
fn sl_grid_comes_from_the_slvt_liberty() {
    let nokit = Nokit::build("sl");
    let kit = nokit.locate("SL").unwrap();
    assert_eq!(kit.liberty, [nokit.liberty(NOKIT_SLVT)]);
    assert!(kit.netlist.ends_with("asap7sc7p5t_28_SL.sp"));
    assert!(kit.lef.ends_with("asap7sc7p5t_28_SL_1x_220121a.lef"));

    let cell = "NOKITINV_ASAP7_75t_SL";
    let liberty = kit::liberty_for(&kit, cell).unwrap();
    assert_eq!(liberty, nokit.liberty(NOKIT_SLVT));
    let grid = kit::read_grid(&liberty, cell).unwrap();
    assert_eq!(grid.index_1, [4.0, 16.0, 64.0]);
    assert_eq!(grid.index_2, [0.25, 1.5, 9.0]);
}

#[test]
fn r_grid_comes_from_the_rvt_liberty() {
    let nokit = Nokit::build("r");
    let kit = nokit.locate("R").unwrap();
    assert_eq!(kit.liberty, [nokit.liberty(NOKIT_RVT)]);
    assert!(kit.netlist.ends_with("asap7sc7p5t_28_R.sp"));
    assert!(kit.lef.ends_with("asap7sc7p5t_28_R_1x_220121a.lef"));

    let cell = "NOKITINV_ASAP7_75t_R";
    let liberty = kit::liberty_for(&kit, cell).unwrap();
    assert_eq!(liberty, nokit.liberty(NOKIT_RVT));
    let grid = kit::read_grid(&liberty, cell).unwrap();
    assert_eq!(grid.index_1, [6.0, 18.0, 54.0]);
    assert_eq!(grid.index_2, [0.5, 2.0, 8.0]);
}

#[test]
fn cell_of_the_other_flavour_is_named() {
    let nokit = Nokit::build("crossed");
    for (flavour, cell, searched, other) in [
        ("SL", "NOKITINV_ASAP7_75t_R", NOKIT_SLVT, NOKIT_RVT),
        ("R", "NOKITINV_ASAP7_75t_SL", NOKIT_RVT, NOKIT_SLVT),
    ] {
        let kit = nokit.locate(flavour).unwrap();
        let message = error(kit::liberty_for(&kit, cell));
        assert!(message.contains(cell), "{message}");
        assert!(message.contains(searched), "{message}");
        assert!(!message.contains(other), "{message}");
    }
}

#[test]
fn lvt_kit_takes_no_slvt_liberty() {
    let nokit = Nokit::build("l");
    let message = error(nokit.locate("L"));
    assert!(message.contains("_LVT_TT_"), "{message}");
    assert!(message.contains("lib/NLDM"), "{message}");
}

#[test]
fn sl_kit_without_its_tt_liberty_fails() {
    let nokit = Nokit::build("no-slvt");
    std::fs::remove_file(nokit.liberty(NOKIT_SLVT)).unwrap();
    let message = error(nokit.locate("SL"));
    assert!(message.contains("_SLVT_TT_"), "{message}");
}

#[test]
fn truncated_slvt_liberty_is_named() {
    let nokit = Nokit::build("truncated");
    let path = nokit.liberty(NOKIT_SLVT);
    let packed = std::fs::read(&path).unwrap();
    std::fs::write(&path, &packed[..packed.len() / 2]).unwrap();

    let kit = nokit.locate("SL").unwrap();
    let message = error(kit::liberty_for(&kit, "NOKITINV_ASAP7_75t_SL"));
    assert!(message.contains(NOKIT_SLVT), "{message}");
}

#[test]
fn threshold_or_lower_case_flavour_fails() {
    let nokit = Nokit::build("flavour");
    for flavour in ["SLVT", "sl", "S", ""] {
        let message = error(nokit.locate(flavour));
        assert!(message.contains(&format!("{flavour:?}")), "{message}");
    }
}

// Liberty of our own

#[test]
fn cell_not_in_liberty_is_named() {
    let plain = case("kit_small.lib");
    let packed = gzip(&plain, "kit_small.lib.gz");

    let message = error(kit::read_grid(&packed, "NAND3xp33_ASAP7_75t_R"));
    assert!(message.contains("NAND3xp33_ASAP7_75t_R"), "{message}");
    assert!(message.contains("kit_small.lib.gz"), "{message}");

    let message = error(kit::liberty_for(
        &small_kit(vec![plain, packed]),
        "NAND3xp33_ASAP7_75t_R",
    ));
    assert!(message.contains("NAND3xp33_ASAP7_75t_R"), "{message}");
    assert!(message.contains("kit_small.lib, "), "{message}");
    assert!(message.contains("kit_small.lib.gz"), "{message}");
}

#[test]
fn cell_in_two_liberty_files_fails() {
    let plain = case("kit_small.lib");
    let packed = gzip(&plain, "kit_twice.lib.gz");
    let message = error(kit::liberty_for(
        &small_kit(vec![plain, packed]),
        "SMALLINV",
    ));
    assert!(message.contains("more than one"), "{message}");
}

#[test]
fn small_header_reads_gzip_and_plain() {
    let plain = kit::read_header(&case("kit_small.lib")).unwrap();
    let packed = kit::read_header(&gzip(&case("kit_small.lib"), "kit_header.lib.gz")).unwrap();
    assert_eq!(plain, packed);
    assert_eq!(plain.leakage_power_unit, 1e-9);
}

#[test]
fn garbled_time_unit_is_named() {
    let liberty = edited(
        "kit_parsec.lib",
        "time_unit : \"1ps\";",
        "time_unit : \"1 parsec\";",
    );
    let message = error(kit::read_header(&liberty));
    assert!(
        message.contains("garbled header") && message.contains("time_unit"),
        "{message}"
    );
}

#[test]
fn missing_nom_voltage_is_named() {
    let liberty = edited("kit_novoltage.lib", "nom_voltage : 0.7;", "");
    let message = error(kit::read_header(&liberty));
    assert!(message.contains("nom_voltage"), "{message}");
}

#[test]
fn nom_voltage_not_a_number_fails() {
    let liberty = edited(
        "kit_voltage_word.lib",
        "nom_voltage : 0.7;",
        "nom_voltage : nominal;",
    );
    let message = error(kit::read_header(&liberty));
    assert!(message.contains("nom_voltage"), "{message}");
}

#[test]
fn index_2_falls_back_to_template() {
    let grid = kit::read_grid(&case("kit_small.lib"), "SMALLINV").unwrap();
    assert_eq!(grid.template, "delay_template_3x3");
    assert_eq!(grid.index_1, [10.0, 30.0, 90.0]);
    assert_eq!(grid.index_2, [1.0, 4.0, 16.0]);
}

#[test]
fn index_not_ascending_fails() {
    let message = error(kit::read_grid(&case("kit_small.lib"), "SMALLBUF"));
    assert!(
        message.contains("SMALLBUF") && message.contains("index_2"),
        "{message}"
    );
}

#[test]
fn template_with_swapped_variables_fails() {
    let liberty = edited(
        "kit_swapped.lib",
        "variable_1 : input_net_transition;",
        "variable_1 : total_output_net_capacitance;",
    );
    let message = error(kit::read_grid(&liberty, "SMALLINV"));
    assert!(message.contains("variable_1"), "{message}");
}

#[test]
fn pin_without_direction_is_not_the_output() {
    let liberty = edited(
        "kit_input_no_direction.lib",
        "      direction : input;\n      capacitance : 0.5;",
        "      capacitance : 0.5;",
    );
    let grid = kit::read_grid(&liberty, "SMALLINV").unwrap();
    assert_eq!(grid.index_1, [10.0, 30.0, 90.0]);
    assert_eq!(grid.index_2, [1.0, 4.0, 16.0]);
}

#[test]
fn cell_whose_output_has_no_direction_fails() {
    let liberty = edited(
        "kit_output_no_direction.lib",
        "      direction : output;\n      function : \"!A\";",
        "      function : \"!A\";",
    );
    let message = error(kit::read_grid(&liberty, "SMALLINV"));
    assert!(
        message.contains("SMALLINV") && message.contains("no output pin"),
        "{message}"
    );
}

#[test]
fn capacitive_load_unit_in_pf() {
    let liberty = edited(
        "kit_pf.lib",
        "capacitive_load_unit (1,ff);",
        "capacitive_load_unit (1,pf);",
    );
    assert_eq!(kit::read_header(&liberty).unwrap().capacitive_load_unit, 1e-12);
}

// A lower-case c just before a brace at library level must not be taken for the start of the
// keyword cell, because the brace would then go uncounted.
#[test]
fn library_group_named_with_a_lower_case_c() {
    let liberty = edited(
        "kit_lower_case_c.lib",
        "  lu_table_template (delay_template_3x3) {",
        "  operating_conditions (tt_0p7v_25c) {\n    process : 1;\n    temperature : 25;\n    voltage : 0.7;\n  }\n  lu_table_template (delay_template_3x3) {",
    );
    assert_eq!(kit::read_header(&liberty).unwrap().voltage, 0.7);
    let grid = kit::read_grid(&liberty, "SMALLINV").unwrap();
    assert_eq!(grid.index_1, [10.0, 30.0, 90.0]);
    assert_eq!(kit::liberty_for(&small_kit(vec![liberty.clone()]), "SMALLINV").unwrap(), liberty);
}

#[test]
fn cell_inside_another_library_group_is_not_found() {
    let liberty = edited(
        "kit_nested_cell.lib",
        "    index_2 (\"1, 4, 16\");\n  }",
        "    index_2 (\"1, 4, 16\");\n    cell (NESTED) {\n      area : 0.05;\n    }\n  }",
    );
    let message = error(kit::read_grid(&liberty, "NESTED"));
    assert!(message.contains("cell NESTED not found"), "{message}");
    let message = error(kit::liberty_for(&small_kit(vec![liberty]), "NESTED"));
    assert!(message.contains("in none of the kit Liberty files"), "{message}");
}

// LEF

#[test]
fn nand3_abstract() {
    let kit = kit::locate("R").unwrap();
    let cell = kit::read_abstract(&kit.lef, "NAND3xp33_ASAP7_75t_R").unwrap();
    let direction = |pin: &str| {
        cell.pins
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, d)| *d)
    };
    for pin in ["A", "B", "C"] {
        assert_eq!(direction(pin), Some(Direction::Input));
    }
    assert_eq!(direction("Y"), Some(Direction::Output));
    assert_eq!(direction("VDD"), Some(Direction::Inout));
    assert_eq!(cell.pins.len(), 6);
    assert_eq!((cell.width, cell.height), (0.27, 0.27));
    assert!((cell.area() - 0.0729).abs() < 1e-12);
}

#[test]
fn lef_pin_without_direction_fails() {
    let message = error(kit::read_abstract(&case("kit_nodir.lef"), "NODIR"));
    assert!(
        message.contains("NODIR") && message.contains("pin Y"),
        "{message}"
    );
}

#[test]
fn lef_macro_without_size_fails() {
    let message = error(kit::read_abstract(&case("kit_nodir.lef"), "NOSIZE"));
    assert!(
        message.contains("NOSIZE") && message.contains("SIZE"),
        "{message}"
    );
}

#[test]
fn lef_missing_macro_fails() {
    let message = error(kit::read_abstract(
        &case("kit_nodir.lef"),
        "NAND3xp33_ASAP7_75t_R",
    ));
    assert!(
        message.contains("NAND3xp33_ASAP7_75t_R") && message.contains("kit_nodir.lef"),
        "{message}"
    );
}

#[test]
fn lef_direction_after_the_port_block() {
    let cell = kit::read_abstract(&case("kit_port_first.lef"), "PORTFIRST").unwrap();
    assert_eq!(
        cell.pins,
        vec![
            ("A".to_string(), Direction::Input),
            ("Y".to_string(), Direction::Output)
        ]
    );
    assert_eq!((cell.width, cell.height), (0.162, 0.27));
}

#[test]
fn lef_size_with_a_zero_side_fails() {
    for cell in ["ZEROHEIGHT", "ZEROWIDTH"] {
        let message = error(kit::read_abstract(&case("kit_size.lef"), cell));
        assert!(
            message.contains(cell) && message.contains("SIZE is not two positive numbers"),
            "{message}"
        );
    }
}

// no VERSION or other header before the first MACRO
#[test]
fn lef_opening_with_its_macro() {
    let cell = kit::read_abstract(&case("kit_macro_first.lef"), "NOHEADER").unwrap();
    assert_eq!(
        cell.pins,
        vec![
            ("A".to_string(), Direction::Input),
            ("Y".to_string(), Direction::Output)
        ]
    );
    assert_eq!((cell.width, cell.height), (0.108, 0.27));
}

#[test]
fn rewritten_gzip_liberty_is_read_again() {
    let path = scratch("rewritten.lib.gz");
    let write = |text: &str| std::fs::write(&path, gzipped(text.as_bytes())).unwrap();
    write("library (first) { }\n");
    assert_eq!(ubage::liberty::read::load(&path).unwrap(), "library (first) { }\n");
    write("library (second_one) { }\n");
    assert_eq!(ubage::liberty::read::load(&path).unwrap(), "library (second_one) { }\n");
}

// The same size and modification time, so only the bytes tell the two apart.
#[test]
fn same_size_rewrite_within_one_tick_is_read_again() {
    let path = scratch("same_size.lib.gz");
    let (first, second) = (gzipped(b"library (aaaa) { }\n"), gzipped(b"library (bbbb) { }\n"));
    assert_eq!(first.len(), second.len());

    std::fs::write(&path, &first).unwrap();
    let stamp = std::fs::metadata(&path).unwrap().modified().unwrap();
    assert_eq!(ubage::liberty::read::load(&path).unwrap(), "library (aaaa) { }\n");
    std::fs::write(&path, &second).unwrap();
    std::fs::File::options().write(true).open(&path).unwrap().set_modified(stamp).unwrap();
    assert_eq!(std::fs::metadata(&path).unwrap().modified().unwrap(), stamp);
    assert_eq!(ubage::liberty::read::load(&path).unwrap(), "library (bbbb) { }\n");
}
