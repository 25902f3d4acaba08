use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ubage::aging::cell::{Ager, CellAging, Method};
use ubage::aging::coefficients::{Calibration, Coefficients, Polarity};
use ubage::aging::workload::Workload;
use ubage::characterise::setup::{setup, CellSetup};
use ubage::deck::spice;
use ubage::kit;
use ubage::pool::Pool;

const CELL: &str = "NAND3xp33_ASAP7_75t_R";

fn root(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(name)
}

fn folder(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("ubage-aging-cells-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

struct Inputs {
    coefficients: Coefficients,
    calibration: Calibration,
    workload: Workload,
}

fn inputs() -> Inputs {
    Inputs {
        coefficients: Coefficients::load(&root("aging/coefficients.toml")).unwrap(),
        calibration: Calibration::load(&root("aging/calibration.toml"), &root("aging/coefficients.toml")).unwrap(),
        workload: Workload::load(&root("aging/workload.toml")).unwrap(),
    }
}

fn cell_setup(out: &Path) -> CellSetup {
    let kit = kit::locate("R").unwrap();
    setup(CELL, &kit, &out.join("netlists").join("tt")).unwrap()
}

/// Ages one cell in `out` and returns its aging and the runs it started.
fn age(inputs: &Inputs, cell: &CellSetup, out: &Path) -> (CellAging, usize, usize) {
    let pool = Pool { jobs: 2, cache: out.join("cache"), runs: out.join("runs"), osdi: cell.kit.osdi.clone(), progress: false };
    let mut dielectrics = BTreeMap::new();
    for model in ["nmos_rvt", "pmos_rvt"] {
        dielectrics.insert(model.to_string(), kit::card::dielectric(&cell.kit.models, model).unwrap());
    }
    let mut ager = Ager {
        coefficients: &inputs.coefficients,
        calibration: &inputs.calibration,
        workload: &inputs.workload,
        pool: &pool,
        out: out.to_path_buf(),
        dielectrics,
        counts: Default::default(),
        step_cap: ubage::aging::cell::STRESS_STEP,
    };
    let mut agings = ager.age(std::slice::from_ref(cell)).unwrap();
    (agings.remove(0), ager.counts.stress.started, ager.counts.idsat.started)
}

/// `delvtrand` of every device line of a netlist, by device name; a line without one maps to None.
fn knobs(path: &Path) -> BTreeMap<String, Option<String>> {
    let text = std::fs::read_to_string(path).unwrap();
    text.lines()
        .filter(|line| line.starts_with('N'))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let value = words.iter().find_map(|word| word.strip_prefix("delvtrand=")).map(String::from);
            (words[0].to_string(), value)
        })
        .collect()
}

fn written_files(out: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    for folder in ["stress/tt_eol_vth", "stress/tt_eol_step", "stress/tt_eol_dc", "shifts/tt_eol_step", "netlists/tt_eol_ids"] {
        for entry in std::fs::read_dir(out.join(folder)).unwrap() {
            let path = entry.unwrap().path();
            files.insert(path.clone(), std::fs::read(&path).unwrap());
        }
    }
    files
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / a.abs().max(b.abs())
}

// design review R11 and second review case 1: step netlists, the cache and the DC bench, on one cold run
#[test]
fn nand3_steps_rerun_and_dc_bench() {
    let inputs = inputs();
    let out = folder("nand3");
    let cell = cell_setup(&out);
    let (aging, started, _) = age(&inputs, &cell, &out);
    assert!(started > 0);
    let steps = inputs.coefficients.extrapolation.steps;
    assert_eq!(aging.history.len(), steps);

    // step k carries the shifts reached at the end of step k - 1, and the first none
    let step_folder = out.join("stress").join("tt_eol_step");
    let first = knobs(&step_folder.join(format!("{CELL}.1.sp")));
    assert_eq!(first.len(), cell.netlist.devices.len());
    assert!(first.values().all(Option::is_none), "{first:?}");
    for k in 2..=steps {
        let found = knobs(&step_folder.join(format!("{CELL}.{k}.sp")));
        for (index, device) in cell.netlist.devices.iter().enumerate() {
            let expected = spice(-aging.history[k - 2][index]);
            assert_eq!(found[&device.name].as_deref(), Some(expected.as_str()), "step {k} device {}", device.name);
        }
    }
    let aged = knobs(&out.join("netlists").join("tt_eol_step").join(format!("{CELL}.sp")));
    for (index, device) in cell.netlist.devices.iter().enumerate() {
        assert_eq!(aged[&device.name].as_deref(), Some(spice(-aging.history[steps - 1][index]).as_str()));
        assert!(aging.history[steps - 1][index] > aging.history[0][index], "device {} must age through the steps", device.name);
    }

    // under DC stress a PMOS gets the one-shot shift of the calibration's reference bias, whatever its fins
    let scale = inputs.calibration.calibration.scale;
    for row in &aging.views[&Method::Dc] {
        if Polarity::of_model(&row.device.model).unwrap() == Polarity::P {
            let bti = row.shift.interface_ac() + row.shift.oxide_ac();
            assert!(relative(bti, scale) < 1e-4, "device {} BTI {bti} against the scale {scale}", row.device.name);
            assert_eq!(row.rates.duty, 1.0);
        }
    }

    // a warm rerun starts no run and writes the same bytes
    let before = written_files(&out);
    let (again, started, idsat) = age(&inputs, &cell, &out);
    assert_eq!((started, idsat), (0, 0));
    assert_eq!(written_files(&out), before);
    assert_eq!(again.history, aging.history);
}

// design review R2: the kit labels some drains on a rail, so a copy with every drain and source swapped must
// age the same
#[test]
fn nand3_with_drain_and_source_swapped_ages_the_same() {
    let inputs = inputs();
    let labelled_out = folder("labelled");
    let labelled = cell_setup(&labelled_out);
    let (reference, ..) = age(&inputs, &labelled, &labelled_out);

    let swapped_out = folder("swapped");
    let mut swapped = cell_setup(&swapped_out);
    for device in &mut swapped.netlist.devices {
        device.terminals.swap(0, 2);
    }
    assert!(swapped.netlist.devices.iter().any(|device| device.terminals[2] == "VSS"), "the bottom NMOS now has its source label on the rail");
    let (found, ..) = age(&inputs, &swapped, &swapped_out);

    for method in Method::ALL {
        for (a, b) in reference.views[&method].iter().zip(&found.views[&method]) {
            assert_eq!(a.device.name, b.device.name);
            assert!(a.shift.total() > 0.0);
            assert!(
                relative(a.shift.total(), b.shift.total()) < 1e-4,
                "{} device {}: {} labelled, {} swapped",
                method.view(),
                a.device.name,
                a.shift.total(),
                b.shift.total()
            );
        }
    }
}
