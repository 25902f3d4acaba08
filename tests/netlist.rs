use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ubage::kit::netlist::{self, CellNetlist, Knob};

const NAND3: &str = "NAND3xp33_ASAP7_75t_R";

fn kit_netlist() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the kit for these tests");
    PathBuf::from(root).join("asap7/netlist/asap7sc7p5t_28_R.sp")
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn error<T: std::fmt::Debug>(result: ubage::Result<T>) -> String {
    result.expect_err("expected an error").to_string()
}

fn nand3() -> CellNetlist {
    netlist::read(&kit_netlist(), NAND3).unwrap()
}

/// One value per NAND3 device, M0 to M5 in order.
fn table(values: [f64; 6]) -> BTreeMap<String, f64> {
    values.iter().enumerate().map(|(index, value)| (format!("M{index}"), *value)).collect()
}

/// The knob value on each device line, keyed by kit name.
fn written(text: &str, parameter: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in text.lines().filter(|l| l.starts_with('N') && l.contains("nfin=")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let found: Vec<&str> = words.iter().filter_map(|w| w.strip_prefix(&format!("{parameter}="))).collect();
        assert_eq!(found.len(), 1, "{parameter} not written once on: {line}");
        let value: f64 = found[0].parse().unwrap_or_else(|_| panic!("unreadable {parameter} on: {line}"));
        values.insert(format!("M{}", &words[0][1..]), value);
    }
    values
}

fn aged_error(knob: Knob) -> String {
    error(nand3().render_aged(&kit_netlist(), &knob))
}

fn assert_names(message: &str, device: &str) {
    assert!(message.contains(device), "{device} not named: {message}");
    assert!(message.contains(NAND3), "cell not named: {message}");
    assert!(message.contains(&kit_netlist().display().to_string()), "file not named: {message}");
}

// Kit cells

#[test]
fn nand3_devices_are_renamed_and_keep_their_kit_names() {
    let cell = nand3();
    assert_eq!(cell.cell, NAND3);
    assert_eq!(cell.ports, ["VSS", "VDD", "A", "B", "C", "Y"]);
    assert_eq!(cell.devices.len(), 6);

    for (index, device) in cell.devices.iter().enumerate() {
        assert_eq!(device.name, format!("N{index}"));
        assert_eq!(device.kit_name, format!("M{index}"));
        assert_eq!(device.length, "2e-08");
        let (model, fins) = if index < 3 { ("nmos_rvt", 3) } else { ("pmos_rvt", 2) };
        assert_eq!(device.model, model, "{}", device.kit_name);
        assert_eq!(device.fins, fins, "{}", device.kit_name);
    }
}

#[test]
fn nand3_terminals_are_the_kit_labels() {
    let cell = nand3();
    let terminals = |kit_name: &str| {
        cell.devices
            .iter()
            .find(|d| d.kit_name == kit_name)
            .unwrap_or_else(|| panic!("no device {kit_name}"))
            .terminals
            .clone()
    };

    // drain and source as written in the kit, even where the drain sits on a rail
    assert_eq!(terminals("M0"), ["N_M0_d", "N_M0_g", "N_M0_s", "VSS"]);
    assert_eq!(terminals("M2"), ["VSS", "N_M2_g", "N_M2_s", "VSS"]);
    assert_eq!(terminals("M3"), ["VDD", "N_M3_g", "N_M3_s", "VDD"]);
    assert_eq!(terminals("M4"), ["N_M4_d", "N_M4_g", "VDD", "VDD"]);
    assert_eq!(terminals("M5"), ["VDD", "N_M5_g", "N_M5_s", "VDD"]);
}

#[test]
fn nand3_rendered_netlist_has_n_devices_and_no_width() {
    let source = kit_netlist();
    let text = nand3().render(&source);

    assert!(!text.to_ascii_lowercase().contains(" w="), "W= left in:\n{text}");
    assert!(text.contains(&format!("\n.subckt {NAND3} VSS VDD A B C Y\n")));
    assert!(text.ends_with(".ends\n"));

    let devices: Vec<&str> = text.lines().filter(|l| l.contains("nfin=")).collect();
    assert_eq!(devices.len(), 6, "device lines:\n{}", devices.join("\n"));
    for line in &devices {
        assert!(line.starts_with('N'), "device line does not start with N: {line}");
    }
    assert!(
        !text.lines().any(|l| l.starts_with(['M', 'm'])),
        "a line still starts with M:\n{text}"
    );
    assert!(devices.contains(&"N2 VSS N_M2_g N_M2_s VSS nmos_rvt L=2e-08 nfin=3"));
    assert!(devices.contains(&"N4 N_M4_d N_M4_g VDD VDD pmos_rvt L=2e-08 nfin=2"));
}

#[test]
fn nand3_rendered_netlist_holds_every_parasitic_subcircuit() {
    let source = kit_netlist();
    let kit_text = std::fs::read_to_string(&source).unwrap();
    let prefix = format!("PM_{NAND3}%");
    let kit_names: Vec<&str> = kit_text
        .lines()
        .filter_map(|l| l.strip_prefix(".subckt "))
        .filter_map(|l| l.split_whitespace().next())
        .filter(|name| name.starts_with(&prefix))
        .collect();
    assert_eq!(kit_names.len(), 6, "{kit_names:?}");

    let cell = nand3();
    assert_eq!(cell.parasitics.len(), kit_names.len());
    let text = cell.render(&source);
    for name in &kit_names {
        assert_eq!(
            text.matches(&format!(".subckt {name} ")).count(),
            1,
            "{name} is not written exactly once"
        );
    }

    // every parasitic instance of the cell calls a subcircuit that is written
    let instances: Vec<&String> = cell.body.iter().filter(|l| l.starts_with(['x', 'X'])).collect();
    assert_eq!(instances.len(), 6);
    for line in instances {
        let called = line.split_whitespace().last().unwrap();
        assert!(kit_names.contains(&called), "{line} calls a subcircuit that is not written");
    }
}

#[test]
fn nand3_device_map_lists_every_device() {
    let map = nand3().device_map();
    let lines: Vec<&str> = map.lines().collect();
    assert_eq!(lines.len(), 7);
    assert!(lines.contains(&"N2\tM2\tnmos_rvt\t3\tVSS\tN_M2_g\tN_M2_s\tVSS"));
    assert!(lines.contains(&"N4\tM4\tpmos_rvt\t2\tN_M4_d\tN_M4_g\tVDD\tVDD"));
}

#[test]
fn bufx8_has_twenty_devices() {
    let cell = netlist::read(&kit_netlist(), "BUFx8_ASAP7_75t_R").unwrap();
    assert_eq!(cell.devices.len(), 20);
    for device in &cell.devices {
        assert!(device.name.starts_with('N'));
        assert_eq!(device.name[1..], device.kit_name[1..]);
    }
}

#[test]
fn project_cells_read_in_every_flavour() {
    let root = kit_netlist().parent().unwrap().to_path_buf();
    let cells = ["AOI22xp5", "OAI21xp5", "MAJIxp5", "XNOR2xp5", "NAND3xp33", "BUFx8", "INVx1", "NAND2xp5"];
    for (flavour, threshold) in [("R", "rvt"), ("L", "lvt"), ("SL", "slvt")] {
        let source = root.join(format!("asap7sc7p5t_28_{flavour}.sp"));
        let text = std::fs::read_to_string(&source).unwrap();
        for base in cells {
            let name = format!("{base}_ASAP7_75t_{flavour}");
            let cell = netlist::parse(&text, &source, &name).unwrap();
            for device in &cell.devices {
                assert!(
                    device.model == format!("nmos_{threshold}") || device.model == format!("pmos_{threshold}"),
                    "{name} {}: model {}",
                    device.kit_name,
                    device.model
                );
            }
        }
    }
}

// Aged netlists

#[test]
fn threshold_table_writes_each_device_its_shift_negated() {
    let shifts = table([0.03012345, -0.01234567, 0.0, 0.04550012, 0.007100034, -0.02030001]);
    let text = nand3().render_aged(&kit_netlist(), &Knob::Threshold(shifts.clone())).unwrap();

    let header = text.lines().next().unwrap();
    assert!(header.ends_with("devices renamed M to N, W dropped, delvtrand per device"), "{header}");

    let values = written(&text, "delvtrand");
    assert_eq!(values.len(), 6, "{text}");
    for (name, shift) in &shifts {
        let value = values[name];
        assert!((value + shift).abs() < 1e-9, "{name}: shift {shift}, delvtrand {value}");
    }

    // M2 has a zero shift, whose negation is -0
    let m2 = text.lines().find(|l| l.starts_with("N2 ")).unwrap();
    assert!(m2.ends_with(" delvtrand=0.000000e0"), "{m2}");
    assert!(!text.contains("=-0"), "{text}");
}

#[test]
fn negative_zero_shift_is_written_as_zero() {
    let shifts = table([-0.0, 0.0, -0.0, 0.0, -0.0, 0.0]);
    let text = nand3().render_aged(&kit_netlist(), &Knob::Threshold(shifts)).unwrap();
    assert_eq!(text.matches("delvtrand=0.000000e0\n").count(), 6, "{text}");
    assert!(!text.contains("=-0"), "{text}");
}

#[test]
fn current_table_writes_each_device_its_scale() {
    let scales = table([1.0, 0.9512345, 1e-6, 0.8754321, 1.0, 0.8125001]);
    let text = nand3().render_aged(&kit_netlist(), &Knob::Current(scales.clone())).unwrap();

    let header = text.lines().next().unwrap();
    assert!(header.ends_with(", ids0mult per device"), "{header}");
    assert!(!text.contains("delvtrand"), "{text}");

    let values = written(&text, "ids0mult");
    assert_eq!(values.len(), 6, "{text}");
    for (name, scale) in &scales {
        let value = values[name];
        assert!((value - scale).abs() <= 1e-9 * scale, "{name}: scale {scale}, ids0mult {value}");
    }
}

#[test]
fn fresh_render_is_unchanged() {
    let expected = std::fs::read_to_string(case("netlist_nand3_fresh.sp")).unwrap();
    assert_eq!(nand3().render(Path::new("asap7sc7p5t_28_R.sp")), expected);
}

#[test]
fn unaged_tables_differ_from_fresh_render_only_by_the_knob() {
    let source = kit_netlist();
    let cell = nand3();
    let fresh = cell.render(&source);
    let knobs = [
        (Knob::Threshold(table([0.0; 6])), " delvtrand=0.000000e0"),
        (Knob::Current(table([1.0; 6])), " ids0mult=1.000000e0"),
    ];
    for (knob, written) in knobs {
        let aged = cell.render_aged(&source, &knob).unwrap();
        assert_eq!(aged.matches(written).count(), 6, "{aged}");

        let header = format!("{}, {} per device", fresh.lines().next().unwrap(), knob.parameter());
        assert_eq!(aged.lines().next().unwrap(), header);

        let stripped: Vec<String> = aged.lines().skip(1).map(|l| l.replace(written, "")).collect();
        let fresh_lines: Vec<&str> = fresh.lines().skip(1).collect();
        assert_eq!(stripped, fresh_lines);
        assert!(aged.ends_with(".ends\n"));
    }
}

#[test]
fn table_missing_a_device_fails_naming_it() {
    for mut knob in [Knob::Threshold(table([0.0; 6])), Knob::Current(table([1.0; 6]))] {
        let (Knob::Threshold(values) | Knob::Current(values)) = &mut knob;
        values.remove("M4");
        assert_names(&aged_error(knob), "M4");
    }
}

#[test]
fn table_with_a_name_not_in_the_cell_fails_naming_it() {
    for mut knob in [Knob::Threshold(table([0.0; 6])), Knob::Current(table([1.0; 6]))] {
        let (Knob::Threshold(values) | Knob::Current(values)) = &mut knob;
        values.insert("M9".to_string(), 0.5);
        assert_names(&aged_error(knob), "M9");
    }
}

#[test]
fn value_that_is_not_finite_fails_naming_the_device() {
    for (device, value) in [("M1", f64::NAN), ("M3", f64::INFINITY), ("M5", f64::NEG_INFINITY)] {
        let mut shifts = table([0.01; 6]);
        shifts.insert(device.to_string(), value);
        assert_names(&aged_error(Knob::Threshold(shifts)), device);

        let mut scales = table([1.0; 6]);
        scales.insert(device.to_string(), value);
        assert_names(&aged_error(Knob::Current(scales)), device);
    }
}

#[test]
fn current_scale_at_or_below_zero_fails_naming_the_device() {
    for (device, value) in [("M2", 0.0), ("M3", -0.0), ("M4", -0.5)] {
        let mut scales = table([1.0; 6]);
        scales.insert(device.to_string(), value);
        assert_names(&aged_error(Knob::Current(scales)), device);
    }
}

// Missing and garbled input

#[test]
fn garbled_line_names_file_line_and_cell() {
    let path = case("netlist_garbled.sp");
    let message = error(netlist::read(&path, "GARBLEDx1_ASAP7_75t_R"));
    assert!(message.contains(&format!("{}:12:", path.display())), "{message}");
    assert!(message.contains("GARBLEDx1_ASAP7_75t_R"), "{message}");
    assert!(message.contains("Q1"), "{message}");
}

#[test]
fn device_without_nfin_fails() {
    let text = "\
.subckt SMALLx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08
.ends
";
    let message = error(netlist::parse(text, Path::new("small.sp"), "SMALLx1"));
    assert!(message.contains("small.sp:3:"), "{message}");
    assert!(message.contains("SMALLx1"), "{message}");
}

#[test]
fn device_with_unreadable_nfin_fails() {
    let text = "\
.subckt SMALLx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=three
.ends
";
    let message = error(netlist::parse(text, Path::new("small.sp"), "SMALLx1"));
    assert!(message.contains("small.sp:2:"), "{message}");
}

#[test]
fn device_with_too_few_nodes_fails() {
    let text = "\
.subckt SMALLx1 VSS VDD A Y
M0 Y A VSS nmos_rvt
.ends
";
    let message = error(netlist::parse(text, Path::new("small.sp"), "SMALLx1"));
    assert!(message.contains("small.sp:2:"), "{message}");
    assert!(message.contains("SMALLx1"), "{message}");
}

// six words pass the count of words and still carry no nfin or L
#[test]
fn device_without_parameters_fails() {
    let text = "\
.subckt SMALLx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt
.ends
";
    let message = error(netlist::parse(text, Path::new("small.sp"), "SMALLx1"));
    assert!(message.contains("small.sp:2:") && message.contains("cannot parse device line"), "{message}");
}

#[test]
fn continuation_lines_are_joined() {
    let text = "\
.subckt SMALLx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08
+ nfin=4 $X=0.071
.ends
";
    let cell = netlist::parse(text, Path::new("small.sp"), "SMALLx1").unwrap();
    assert_eq!(cell.devices.len(), 1);
    assert_eq!(cell.devices[0].fins, 4);
}

#[test]
fn cell_not_in_file_fails_naming_the_cell() {
    let source = kit_netlist();
    let message = error(netlist::read(&source, "NOCELLxp5_ASAP7_75t_R"));
    assert!(message.contains("NOCELLxp5_ASAP7_75t_R"), "{message}");
    assert!(message.contains(&source.display().to_string()), "{message}");
}

#[test]
fn leading_part_of_a_cell_name_is_not_a_cell() {
    let message = error(netlist::read(&kit_netlist(), "NAND3xp33_ASAP7_75t"));
    assert!(message.contains("NAND3xp33_ASAP7_75t"), "{message}");
}

#[test]
fn cell_without_transistor_fails() {
    let text = "\
.subckt WIREx1 A Y
r1 A Y 10.0
c1 Y 0 0.1f
.ends
";
    let message = error(netlist::parse(text, Path::new("wire.sp"), "WIREx1"));
    assert!(message.contains("wire.sp"), "{message}");
    assert!(message.contains("WIREx1"), "{message}");
    assert!(message.contains("transistor"), "{message}");
}

#[test]
fn cell_cut_off_before_ends_fails() {
    let text = "\
.subckt SMALLx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
";
    let message = error(netlist::parse(text, Path::new("small.sp"), "SMALLx1"));
    assert!(message.contains("small.sp"), "{message}");
    assert!(message.contains("SMALLx1"), "{message}");
}

#[test]
fn parasitic_subcircuit_cut_off_before_ends_fails() {
    let text = "\
.subckt SMALLx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
x_PM_SMALLx1%A vss A PM_SMALLx1%A
.ends
.subckt PM_SMALLx1%A vss 1
c1 1 vss 0.01f
";
    let message = error(netlist::parse(text, Path::new("small.sp"), "SMALLx1"));
    assert!(message.contains("small.sp"), "{message}");
    assert!(message.contains("PM_SMALLx1%A"), "{message}");
}

#[test]
fn missing_file_fails_naming_it() {
    let path = case("netlist_absent.sp");
    let message = error(netlist::read(&path, NAND3));
    assert!(message.contains(&path.display().to_string()), "{message}");
}

// Knob discovery writes a parameter as given, with no sign change
#[test]
fn parameter_table_is_written_as_given() {
    let cell = nand3();
    let values: BTreeMap<String, f64> = (0..6).map(|i| (format!("M{i}"), if i == 2 { -0.0 } else { 0.01 * i as f64 })).collect();
    let text = cell.render_parameter(&kit_netlist(), "nrs", &values).unwrap();
    assert!(text.lines().next().unwrap().ends_with(", nrs per device"));
    assert!(text.contains(" nfin=3 nrs=1.000000e-2\n"), "{text}");
    assert!(text.contains(" nrs=0.000000e0\n") && !text.contains("=-0"), "{text}");

    let mut short = values.clone();
    short.remove("M5");
    assert!(error(cell.render_parameter(&kit_netlist(), "nrs", &short)).contains("M5"));
    let mut bad = values;
    bad.insert("M1".into(), f64::NAN);
    assert!(error(cell.render_parameter(&kit_netlist(), "nrs", &bad)).contains("M1"));
}
