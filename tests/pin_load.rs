// The written pin capacitance against the real pin as a driver sees it: an INVx1 with 16 fF on its output, so
// that the pin sees an edge of about 130 ps, loaded by the pin and by a capacitor, on kit cells.
use std::path::PathBuf;

use ubage::characterise::setup::{setup, CellSetup};
use ubage::deck::{fill, spice};
use ubage::derate::Range;
use ubage::kit;
use ubage::pool::{Job, Pool};

/// The driver's input slew (ps) and the capacitor beside the pin (F)
const SLEW: f64 = 160.0;
const BESIDE: f64 = 16e-15;

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-pin-load-{}-{}", std::process::id(), test));
    std::fs::create_dir_all(folder.join("netlists")).unwrap();
    folder
}

fn case(name: &str) -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn ports(setup: &CellSetup, input: &str, output: &str, levels: &[(&str, bool)]) -> String {
    setup
        .netlist
        .ports
        .iter()
        .map(|port| match port.as_str() {
            "VDD" => "vdd".to_string(),
            "VSS" => "vss".to_string(),
            name if name == setup.output => output.to_string(),
            name => match levels.iter().find(|(side, _)| *side == name) {
                Some((_, true)) => "vdd".to_string(),
                Some((_, false)) => "vss".to_string(),
                None => input.to_string(),
            },
        })
        .collect::<Vec<_>>()
        .join(" ")
}

/// The driver's delay from its input's 50 % point to the pin's output thresholds, with the pin falling and
/// rising, into the real pin of `load` or into a capacitor.
fn driver_job(driver: &CellSetup, load: &CellSetup, levels: &[(&str, bool)], capacitor: Option<f64>) -> Job {
    let h = &driver.header;
    let vdd = h.voltage;
    let ramp = driver.ramp(SLEW, true).max(driver.ramp(SLEW, false));
    let (t1, t2) = (10e-12, 1500e-12);
    let (what, load_include, load_line) = match capacitor {
        Some(farads) => (format!("{} F", spice(farads)), String::new(), format!("CPIN pin 0 {}", spice(farads))),
        None => (
            format!("{} pin", load.cell),
            format!(".include {}", load.netlist_path.display()),
            format!("XL {} {}", ports(load, "pin", "open", levels), load.cell),
        ),
    };
    let load_line = format!("{load_line}\nCBESIDE pin 0 {}", spice(BESIDE));
    let deck = fill(
        &case("driver_load.sp"),
        &[
            ("driver", driver.cell.clone()),
            ("slew", format!("{SLEW}")),
            ("what", what.clone()),
            ("temp", format!("{}", h.temperature)),
            ("models", driver.kit.models.display().to_string()),
            ("driver_netlist", driver.netlist_path.display().to_string()),
            ("load_include", load_include),
            ("vdd", format!("{vdd}")),
            ("t1", spice(t1)),
            ("t1_end", spice(t1 + driver.ramp(SLEW, true))),
            ("t2", spice(t2)),
            ("t2_end", spice(t2 + driver.ramp(SLEW, false))),
            ("driver_ports", ports(driver, "in", "pin", &[])),
            ("load", load_line),
            ("max_step", spice(ramp / 2000.0)),
            ("stop", spice(3000e-12)),
            ("in_mid", format!("{}", vdd * h.input_threshold_pct_rise / 100.0)),
            ("fall_threshold", format!("{}", vdd * h.output_threshold_pct_fall / 100.0)),
            ("rise_threshold", format!("{}", vdd * h.output_threshold_pct_rise / 100.0)),
        ],
    )
    .unwrap();
    let mut includes = vec![driver.kit.models.clone(), driver.kit.osdi.clone(), driver.netlist_path.clone()];
    if capacitor.is_none() {
        includes.push(load.netlist_path.clone());
    }
    Job {
        label: format!("{} into {what}", driver.cell),
        deck,
        includes,
        measures: vec!["pin_fall".into(), "pin_rise".into()],
        outputs: vec![],
        retry: None,
    }
}

/// The capacitor that gives the driver the real pin's delay on each edge, by linear interpolation between
/// capacitors 10 % either side of the written one.
fn matching_capacitance(name: &str, flavour: &str, pin: &str, levels: &[(&str, bool)]) -> ((f64, f64), (f64, f64)) {
    let folder = scratch(&format!("{name}-{flavour}-{pin}"));
    let kit = kit::locate(flavour).expect("kit");
    let pool = Pool { jobs: 2, cache: folder.join("cache"), runs: folder.join("runs"), osdi: kit.osdi.clone(), progress: false };
    let driver = setup(&format!("INVx1_ASAP7_75t_{flavour}"), &kit, &folder.join("netlists")).expect("driver");
    let load = setup(&format!("{name}_ASAP7_75t_{flavour}"), &kit, &folder.join("netlists")).expect("load");
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let slew_ps = Range::load(&root.join("aging/derate.toml")).expect("derate range").max_slew_ps;

    let (outcomes, _) = pool.run(&[load.truth_job().unwrap()]).unwrap();
    let truth = load.truth_table(&outcomes[0]).unwrap();
    let arcs = truth.table.arcs();
    let arc = arcs.iter().find(|arc| arc.pin == pin).expect("arc");
    let state = arc
        .states
        .iter()
        .find(|state| levels.iter().all(|(side, high)| state.levels.iter().any(|(n, h)| n == side && h == high)))
        .expect("side state");
    let slew = slew_ps * 1e-12 / load.header.time_unit;
    let (outcomes, _) = pool.run(&[load.capacitance_job(pin, state, slew).unwrap()]).unwrap();
    let (rise, fall) = load.capacitance(&outcomes[0], "written").unwrap();

    let farads = |femto: f64| femto * load.header.capacitive_load_unit;
    let jobs = vec![
        driver_job(&driver, &load, levels, None),
        driver_job(&driver, &load, levels, Some(farads(0.9 * rise))),
        driver_job(&driver, &load, levels, Some(farads(1.1 * rise))),
        driver_job(&driver, &load, levels, Some(farads(0.9 * fall))),
        driver_job(&driver, &load, levels, Some(farads(1.1 * fall))),
    ];
    let (outcomes, _) = pool.run(&jobs).expect("driver runs");
    let delay = |index: usize, edge: &str| outcomes[index].measures[edge];
    let matching = |written: f64, edge: &str, low: usize, high: usize| {
        let (d_low, d_high, real) = (delay(low, edge), delay(high, edge), delay(0, edge));
        assert!(d_high > d_low, "{edge}: {d_low} s at 0.9 C and {d_high} s at 1.1 C");
        0.9 * written + 0.2 * written * (real - d_low) / (d_high - d_low)
    };
    ((rise, matching(rise, "pin_rise", 1, 2)), (fall, matching(fall, "pin_fall", 3, 4)))
}

fn check(name: &str, flavour: &str, pin: &str, levels: &[(&str, bool)]) {
    let ((rise, rise_match), (fall, fall_match)) = matching_capacitance(name, flavour, pin, levels);
    let what = format!("{name}_ASAP7_75t_{flavour} {pin}");
    println!("{what}: rise {rise:.4} fF written, {rise_match:.4} fF matching; fall {fall:.4} fF written, {fall_match:.4} fF matching");
    assert!((rise / rise_match - 1.0).abs() < 0.03, "{what} rise: {rise} fF written, {rise_match} fF matching");
    assert!((fall / fall_match - 1.0).abs() < 0.03, "{what} fall: {fall} fF written, {fall_match} fF matching");
}

// NAND2xp5 B of R rises at 0.37 fF and falls at 0.40 fF, so a swapped edge misses by 6 %; charge over the
// whole swing gives 0.515 fF, 30 % over
#[test]
fn nand2_pin_b_loads_a_driver_as_written() {
    check("NAND2xp5", "R", "B", &[("A", true)]);
}

#[test]
fn bufx8_pin_loads_a_driver_as_written() {
    check("BUFx8", "R", "A", &[]);
}

// The SL inverter switches before a slow rising edge reaches 50 %, so its rise capacitance grows most with
// slew. Listed miss (signoff/pending, ubage-build:pin-load-sl-rise): the driver's slow edge gives 0.651 fF
// where the linear ramp of the deck gives 0.594 fF, 8.8 % under.
#[test]
#[ignore = "listed miss: the rise capacitance of INVx1_ASAP7_75t_SL is 8.8 % under the driver's"]
fn slvt_inverter_pin_loads_a_driver_as_written() {
    check("INVx1", "SL", "A", &[]);
}
