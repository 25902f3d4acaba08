use std::path::PathBuf;
use std::sync::OnceLock;

use ubage::kit;
use ubage::pool::Pool;
use ubage::proof::bench::{Bench, MODELS};
use ubage::proof::shift::{self, Proof};
use ubage::proof::threshold::Sweep;
use ubage::proof::{iii, knob};
use ubage::report::shift_proof;

fn scratch(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("ubage-shift-proof-{}-{}", std::process::id(), name))
}

fn bench_and_pool(name: &str, models: Option<PathBuf>) -> (Bench, Pool) {
    let (kit_models, osdi) = kit::device_models().expect("kit models");
    let base = scratch(name);
    let pool = Pool { jobs: 2, cache: base.join("cache"), runs: base.join("runs"), osdi, progress: false };
    (Bench { models: models.unwrap_or(kit_models), folder: base.join("bench") }, pool)
}

fn proof() -> &'static Proof {
    static PROOF: OnceLock<Proof> = OnceLock::new();
    PROOF.get_or_init(|| {
        let (bench, pool) = bench_and_pool("proof", None);
        shift::prove(&bench, &pool).expect("shift proof")
    })
}

/// Drain current at a gate voltage that lies on the sweep's grid.
fn current_at(sweep: &Sweep, gate: f64) -> f64 {
    let index = sweep
        .gate
        .iter()
        .position(|g| (g - gate).abs() < 1e-7)
        .unwrap_or_else(|| panic!("no sample at {gate} V"));
    sweep.current[index]
}

#[test]
fn every_request_is_within_the_bound() {
    let proof = proof();
    assert_eq!(proof.rows.len(), 54);
    for row in &proof.rows {
        assert!(row.passes(), "{} {} mV: measured {} mV", row.model, row.request * 1e3, row.shift * 1e3);
    }
}

// A netlist writer that rounded 27.3 mV to a whole step would still pass the 2 mV bound, so the
// shifted crossing must also sit 0.3 of a step further between its samples than the fresh one.
#[test]
fn off_grid_request_lands_between_sweep_points() {
    let proof = proof();
    for model in MODELS {
        let row = proof.row(model, 27.3).unwrap_or_else(|| panic!("{model} 27.3 mV"));
        assert!(!row.on_sweep_grid(), "{model}");
        assert!(row.passes(), "{model}: measured {} mV", row.shift * 1e3);

        let position = |threshold: f64| (threshold / 1e-3).fract();
        let moved = (position(row.fresh_threshold + row.shift) - position(row.fresh_threshold)).rem_euclid(1.0);
        assert!((moved - 0.3).abs() < 0.05, "{model}: the crossing moved {moved} of a step");
    }
}

// Second method: the model's own vth at Vgs = 0 and the same |Vds| moves by the same amount.
// A doubled shift would be 30 mV off and a swapped sign 60 mV, against 0.5 mV allowed.
#[test]
fn nmos_shift_agrees_with_the_model_vth() {
    let row = proof().row("nmos_rvt", 30.0).expect("nmos_rvt 30 mV");
    assert!((row.shift - row.vth_shift).abs() < 0.5e-3, "criterion {} mV, vth {} mV", row.shift * 1e3, row.vth_shift * 1e3);
    assert!((row.vth_shift - 0.030).abs() < 0.5e-3, "vth moved {} mV", row.vth_shift * 1e3);
}

// Hand calculation: deep in subthreshold Id = I0 10^((Vgs - Vth) / SS), so a shift of dV divides the
// current at a fixed gate voltage by 10^(dV / SS), with SS read from the fresh curve.
#[test]
fn pmos_shift_agrees_with_the_subthreshold_slope() {
    let proof = proof();
    let fresh = &proof.measured("pmos_rvt", 0.0).expect("fresh pmos_rvt").sweep;
    let shifted = &proof.measured("pmos_rvt", 20.0).expect("pmos_rvt 20 mV").sweep;
    let row = proof.row("pmos_rvt", 20.0).expect("pmos_rvt 20 mV row");

    let (low, high) = (0.10, 0.16);
    let swing = (high - low) / (current_at(fresh, high) / current_at(fresh, low)).log10();
    assert!(swing > 0.055 && swing < 0.1, "subthreshold swing {} mV/decade", swing * 1e3);
    let hand = swing * (current_at(fresh, 0.13) / current_at(shifted, 0.13)).log10();

    assert!((hand - 0.020).abs() < 1.0e-3, "hand figure {} mV", hand * 1e3);
    assert!((row.shift - hand).abs() < 1.0e-3, "measured {} mV, hand {} mV", row.shift * 1e3, hand * 1e3);
}

// Weff is per fin, so the criterion of a three-fin device is three times 100 nA Weff / Leff (R3)
#[test]
fn criterion_counts_every_fin() {
    let proof = proof();
    let fresh = proof.measured("nmos_rvt", 0.0).expect("fresh nmos_rvt");
    assert!((fresh.weff - 70.5e-9).abs() < 1e-12, "Weff {} nm", fresh.weff * 1e9);
    let row = proof.row("nmos_rvt", 10.0).expect("nmos_rvt 10 mV");
    assert!((row.criterion - 3.0 * 100e-9 * fresh.weff / fresh.leff).abs() < 1e-15);
}

#[test]
fn worst_error_is_the_largest_in_magnitude() {
    let worst = proof().worst_by_model();
    assert_eq!(worst.len(), 6);
    for (model, error) in worst {
        let largest = proof()
            .rows
            .iter()
            .filter(|r| r.model == model)
            .map(|r| r.error().abs())
            .fold(0.0, f64::max);
        assert_eq!(error.abs(), largest, "{model}");
    }
}

#[test]
fn discovery_finds_delvtrand() {
    let (bench, pool) = bench_and_pool("discover", None);
    let discovery = knob::discover(&bench, &pool, "delvtrand").expect("delvtrand is honoured");
    assert_eq!(discovery.moved.len(), 6);
    // a positive delvtrand lowers |Vth| of either polarity
    for (model, moved) in &discovery.moved {
        assert!((moved + 0.03).abs() < 2e-3, "{model}: {} mV", moved * 1e3);
    }
}

// nrs is an instance parameter that the model takes and that changes nothing at rdsmod = 0
#[test]
fn discovery_fails_on_a_parameter_the_model_ignores() {
    let (bench, pool) = bench_and_pool("ignored", None);
    let error = knob::discover(&bench, &pool, "nrs").expect_err("nrs must not pass as a knob").to_string();
    assert!(error.contains("does not honour instance parameter nrs"), "{error}");
}

#[test]
fn discovery_fails_on_a_parameter_the_model_lacks() {
    let (bench, pool) = bench_and_pool("unknown", None);
    let error = knob::discover(&bench, &pool, "delvtrandx").expect_err("delvtrandx is no parameter").to_string();
    assert!(error.contains("delvtrandx"), "{error}");
}

#[test]
fn kit_models_read_no_impact_ionisation() {
    let (bench, pool) = bench_and_pool("probe", None);
    let (rows, _) = iii::probe_iii(&bench, &pool).expect("probe");
    assert_eq!(rows.len(), 6);
    for row in &rows {
        assert!(row.is_zero(), "{}: iii = {}", row.model, row.iii);
        assert!(row.ids.abs() > 1e-5, "{}: ids = {}", row.model, row.ids);
    }
}

// A copy of the kit's model file with impact ionisation turned on for the rvt models must read
// nonzero there, so a probe that always read zero could not pass.
#[test]
fn probe_reads_impact_ionisation_where_the_model_has_it() {
    let (kit_models, _) = kit::device_models().expect("kit models");
    let text = std::fs::read_to_string(&kit_models).expect("model file");
    assert_eq!(text.matches("iimod   = 0").count(), 8, "the model file's iimod lines have changed");
    let mut copy = text.replace("iimod   = 0", "iimod   = 1");
    for model in ["nmos_rvt", "pmos_rvt"] {
        let opening = copy.find(&format!(".model {model} ")).expect("model card");
        let line_end = opening + copy[opening..].find('\n').expect("line end");
        copy.insert_str(line_end + 1, "+alpha0 = 1e-6 alpha1 = 1 beta0 = 5\n");
    }
    let folder = scratch("iimod");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("7nm_TT_iimod.pm");
    std::fs::write(&path, copy).unwrap();

    let (bench, pool) = bench_and_pool("iimod", Some(path));
    let (rows, _) = iii::probe_iii(&bench, &pool).expect("probe");
    for row in &rows {
        let on = row.model.ends_with("_rvt");
        assert_eq!(!row.is_zero(), on, "{}: iii = {}", row.model, row.iii);
    }
}

#[test]
fn report_names_every_request_and_the_probe() {
    let (bench, pool) = bench_and_pool("report", None);
    let discovery = knob::discover(&bench, &pool, "delvtrand").unwrap();
    let (probe, _) = iii::probe_iii(&bench, &pool).unwrap();
    let text = shift_proof::report(proof(), &discovery, &probe, "0000000");
    assert!(text.contains("at commit 0000000"));
    for model in MODELS {
        assert_eq!(text.matches(&format!("| {model} | ")).count(), 1 + 1 + 9 + 1 + 1, "{model}");
    }
    assert!(text.contains("Every model reads zero"));
    assert!(text.contains("54 of 54 requests are within 2 mV"));
    assert!(text.contains("The requests are 10, 20, 30, 40, 50 and 60 mV, which are whole numbers of sweep steps, and 12.5, 27.3 and 48.7 mV"));

    let line = |prefix: &str| text.lines().find(|line| line.starts_with(prefix)).unwrap_or_else(|| panic!("no line {prefix}"));
    let between = line("| pmos_slvt | 27.3 mV | off | ");
    let row = proof().row("pmos_slvt", 27.3).unwrap();
    assert!(between.contains(&format!("| {:+.2e} V | pass |", row.error())), "{between}");
    assert!(line("| pmos_slvt | 30.0 mV | on | ").contains("| pass |"));

    let (on, off) = (proof().worst_on_grid_by_model(), proof().worst_off_grid_by_model());
    let worst = |list: &[(String, f64)]| list.iter().find(|(model, _)| model == "pmos_slvt").expect("pmos_slvt").1;
    let expected = format!("| pmos_slvt | {:+.2e} V | {:+.2e} V |", worst(&on), worst(&off));
    assert!(text.lines().any(|line| line == expected), "no line {expected}");
}
