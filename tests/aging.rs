use std::path::Path;

use ubage::aging::bti::Dielectric;
use ubage::aging::coefficients::{BtiPrefactors, Coefficients, HciPrefactors, Polarity};
use ubage::aging::extrapolate::{one_shot, step_times, stepped, Stress};
use ubage::aging::stress::{kelvin, rates, Model, Rates};
use ubage::aging::waveform::{Trace, Waveform};

fn case(name: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn declared() -> Coefficients {
    Coefficients::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("aging/coefficients.toml")).unwrap()
}

fn device_rates(set: &Coefficients, trace: &Trace) -> Rates {
    let polarity = Polarity::of_model(&trace.model).unwrap();
    let model = Model {
        bti: set.bti(polarity),
        bti_prefactors: BtiPrefactors { TIT0: 0.4, TOT0: 4e-4 },
        hci: set.hci(polarity),
        hci_prefactors: HciPrefactors { THCI1: 0.0, THCI2: 3e-17 },
        dielectric: Dielectric { eot: 1e-9, epsrox: 3.9 },
        kelvin: kelvin(25.0),
    };
    rates(trace, &model).unwrap()
}

fn swapped(trace: &Trace) -> Trace {
    let mut copy = trace.clone();
    for point in &mut copy.points {
        std::mem::swap(&mut point.vd, &mut point.vs);
    }
    copy
}

// third review, T1: the numpy check reads the same file
#[test]
fn nand3_a_device_gets_no_bti() {
    let waveform = Waveform::read(&case("recompute_nand3_a.tsv")).unwrap();
    let trace = &waveform.traces[0];
    let point = trace.points[0];
    assert!(point.vs.max(point.vd) - point.vs.min(point.vd) > 0.0);
    assert!((point.vg - point.vs.min(point.vd)).abs() - point.vth.abs() > 0.0, "magnitudes would stress it");
    for labelled in [trace.clone(), swapped(trace)] {
        let found = device_rates(&declared(), &labelled);
        assert_eq!((found.interface, found.oxide, found.duty), (0.0, 0.0, 0.0));
    }
}

#[test]
fn swapped_drain_and_source_give_the_same_rates() {
    for name in ["recompute_pulse.tsv", "recompute_pmos.tsv", "recompute_nmos.tsv"] {
        let waveform = Waveform::read(&case(name)).unwrap();
        for trace in &waveform.traces {
            let labelled = device_rates(&declared(), trace);
            assert_eq!(labelled, device_rates(&declared(), &swapped(trace)), "{name}");
            assert!(labelled.interface > 0.0, "{name}: the case must stress the device");
        }
    }
}

#[test]
fn pulse_has_hci_only_while_current_flows_forward() {
    let waveform = Waveform::read(&case("recompute_pulse.tsv")).unwrap();
    let trace = &waveform.traces[0];
    let forward = device_rates(&declared(), trace);
    let mut reversed = trace.clone();
    for point in &mut reversed.points {
        point.ids = -point.ids;
    }
    assert!(forward.hci > 0.0);
    assert_eq!(device_rates(&declared(), &reversed).hci, 0.0);
}

#[test]
fn stepped_on_one_waveform_equals_one_shot() {
    let set = declared();
    let waveform = Waveform::read(&case("recompute_pulse.tsv")).unwrap();
    let trace = &waveform.traces[0];
    let polarity = Polarity::of_model(&trace.model).unwrap();
    let stress = Stress::new(device_rates(&set, trace), set.bti(polarity), set.hci(polarity));
    let times = step_times(set.age(), set.extrapolation.first, set.extrapolation.steps);
    let history = stepped(&times, 1, |_, _| Ok(vec![stress])).unwrap();
    let reached = history.last().unwrap()[0];
    let once = one_shot(&stress, set.age());
    assert!(once.interface > 0.0 && once.oxide > 0.0 && once.hci > 0.0);
    assert!((reached.total() / once.total() - 1.0).abs() < 1e-3);
}

#[test]
fn bad_waveform_files_fail_with_their_name() {
    for name in ["recompute_garbled.tsv", "recompute_missing_column.tsv", "recompute_short_row.tsv", "recompute_unparsed.tsv", "recompute_nan.tsv", "recompute_not_rising.tsv"] {
        let error = Waveform::read(&case(name)).unwrap_err();
        assert!(error.0.contains(name), "{name}: {}", error.0);
    }
}

fn kit() -> std::path::PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root");
    Path::new(&root).join("asap7")
}

/// One stress transient of a lone device at full bias, written with its kit labels as given.
fn lone_waveform(folder: &Path, model: &str, terminals: [&str; 4], nodes: [&str; 4]) -> Waveform {
    use ubage::aging::waveform::{from_wrdata, vectors, Probe};
    use ubage::deck::{fill, STRESS};
    use ubage::pool::{Job, Pool};

    let models = kit().join("models/ngspice/7nm_TT.pm");
    let mut cell = ubage::proof::bench::lone_device("ubage_lone", model, 2, "2e-08");
    cell.devices[0].terminals = terminals.map(String::from);
    let netlist = folder.join(format!("{model}_{}.sp", terminals[0]));
    std::fs::write(&netlist, cell.render(&models)).unwrap();

    let bias = if model.starts_with("pmos") { -0.7 } else { 0.7 };
    let probe = Probe { device: cell.devices[0].clone(), nodes: nodes.map(String::from), path: "n.x1.n1".into() };
    let written = vectors(std::slice::from_ref(&probe));
    let saved: Vec<&str> = written.iter().map(String::as_str).filter(|v| *v != "0").collect();
    let deck = fill(
        STRESS,
        &[
            ("cell", cell.cell.clone()),
            ("label", format!("labels {}", terminals.join(" "))),
            ("temp", "25".into()),
            ("models", models.display().to_string()),
            ("netlist", netlist.display().to_string()),
            ("sources", format!("VG g 0 {bias}\nVD d 0 {bias}")),
            ("nets", "d g 0 0".into()),
            ("saved", saved.join(" ")),
            ("step", "1e-11".into()),
            ("stop", "1e-10".into()),
            ("start", "0".into()),
            ("vectors", written.join(" ")),
        ],
    )
    .unwrap();
    let pool = Pool { jobs: 1, cache: folder.join("cache"), runs: folder.join("runs"), osdi: kit().join("models/osdi/bsimcmg.osdi"), progress: false };
    let job = Job { label: format!("lone {model}"), deck, includes: vec![models, pool.osdi.clone(), netlist], measures: Vec::new(), outputs: vec!["stress.txt".into()], retry: None };
    let (outcomes, _) = pool.run(std::slice::from_ref(&job)).unwrap();
    from_wrdata(&String::from_utf8_lossy(&outcomes[0].files["stress.txt"]), Path::new("stress.txt"), &[probe], "lone").unwrap()
}

// design review R2 on a lone device: the model's ids and vth do not follow the labels, and our orientation
// gives the same rates
#[test]
fn device_written_with_swapped_labels_gives_the_same_rates() {
    let folder = std::env::temp_dir().join(format!("ubage-aging-swap-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    for model in ["nmos_rvt", "pmos_rvt"] {
        let labelled = lone_waveform(&folder, model, ["d", "g", "s", "b"], ["v(d)", "v(g)", "0", "0"]);
        let swapped = lone_waveform(&folder, model, ["s", "g", "d", "b"], ["0", "v(g)", "v(d)", "0"]);
        let (a, b) = (&labelled.traces[0], &swapped.traces[0]);
        assert_eq!(a.points.len(), b.points.len());
        for (p, q) in a.points.iter().zip(&b.points) {
            assert!((p.ids - q.ids).abs() <= 1e-9 * p.ids.abs() && (p.vth - q.vth).abs() < 1e-9, "{model}: {p:?} against {q:?}");
            assert_eq!((p.vd, p.vs), (q.vs, q.vd));
        }
        let rates = device_rates(&declared(), a);
        // at full drain bias Ed is below zero, so only the interface and HCI terms are stressed
        assert!(rates.interface > 0.0 && rates.hci > 0.0, "{model}: {rates:?}");
        let other = device_rates(&declared(), b);
        for (x, y) in [(rates.interface, other.interface), (rates.oxide, other.oxide), (rates.hci, other.hci)] {
            assert!((x - y).abs() <= 1e-9 * x.abs(), "{model}: {rates:?} against {other:?}");
        }
    }
    let _ = std::fs::remove_dir_all(&folder);
}
