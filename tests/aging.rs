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
