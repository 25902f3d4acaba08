use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::deck::{fill, spice};
use crate::error::{io_error, write_atomic};
use crate::kit::netlist::{CellNetlist, Device, Knob};
use crate::pool::{Counts, Job, Outcome, Pool};
use crate::threshold::{self, Polarity, Sweep, SHIFT_BOUND};
use crate::{fail, Error, Result};

pub const IDVG: &str = include_str!("../decks/idvg.sp");
pub const III: &str = include_str!("../decks/iii.sp");

/// The device models of the R, L and SL cells.
pub const MODELS: [&str; 6] = ["nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt", "pmos_lvt", "pmos_slvt"];
/// Shift requests of the proof, in millivolts.
pub const REQUESTS_MV: [u32; 6] = [10, 20, 30, 40, 50, 60];

const FINS: u32 = 3;
const LENGTH: &str = "2e-08";
const TEMPERATURE: f64 = 25.0;
const SUPPLY: f64 = 0.7;
const DRAIN_BIAS: f64 = 0.05;
const GATE_STEP: f64 = 1e-3;
/// Knob setting of the discovery run, in the knob's own unit.
const DISCOVERY_SETTING: f64 = 0.03;
/// An on-current below this at full bias means the probe deck did not turn the device on.
const PROBE_LEAST_CURRENT: f64 = 1e-6;

/// Where the proof and probe decks find the kit and write their device netlists.
#[derive(Debug, Clone)]
pub struct Bench {
    pub models: PathBuf,
    pub folder: PathBuf,
}

/// One device's sweep and operating point.
#[derive(Debug, Clone)]
pub struct Measured {
    pub model: String,
    /// requested shift in volts, 0 for the fresh device
    pub request: f64,
    pub weff: f64,
    pub leff: f64,
    /// |Vth| of the model's operating point at Vgs = 0 and |Vds| = 50 mV
    pub vth: f64,
    pub sweep: Sweep,
}

/// One request of the proof against its fresh device.
#[derive(Debug, Clone)]
pub struct ProofRow {
    pub model: String,
    pub request: f64,
    pub criterion: f64,
    pub fresh_threshold: f64,
    pub shift: f64,
    /// shift of the model's own `vth`, the second method
    pub vth_shift: f64,
}

impl ProofRow {
    pub fn error(&self) -> f64 {
        self.shift - self.request
    }

    pub fn passes(&self) -> bool {
        threshold::within_bound(self.request, self.shift)
    }
}

#[derive(Debug, Clone)]
pub struct Proof {
    pub rows: Vec<ProofRow>,
    /// every device measured, fresh ones included, in the order run
    pub measured: Vec<Measured>,
    pub counts: Counts,
}

impl Proof {
    /// The row of one model and request, in millivolts.
    pub fn row(&self, model: &str, request_mv: u32) -> Option<&ProofRow> {
        let request = request_mv as f64 * 1e-3;
        self.rows.iter().find(|r| r.model == model && (r.request - request).abs() < 1e-12)
    }

    pub fn measured(&self, model: &str, request_mv: u32) -> Option<&Measured> {
        let request = request_mv as f64 * 1e-3;
        self.measured.iter().find(|m| m.model == model && (m.request - request).abs() < 1e-12)
    }

    /// Largest error in magnitude of each model, signed, in model order.
    pub fn worst_by_model(&self) -> Vec<(String, f64)> {
        let mut worst: Vec<(String, f64)> = Vec::new();
        for row in &self.rows {
            match worst.iter_mut().find(|(model, _)| *model == row.model) {
                Some((_, error)) if row.error().abs() > error.abs() => *error = row.error(),
                Some(_) => {}
                None => worst.push((row.model.clone(), row.error())),
            }
        }
        worst
    }
}

/// How far a knob moved the threshold of each model at the discovery setting.
#[derive(Debug, Clone)]
pub struct Discovery {
    pub parameter: String,
    pub setting: f64,
    pub moved: Vec<(String, f64)>,
}

#[derive(Debug, Clone)]
pub struct ProbeRow {
    pub model: String,
    pub iii: f64,
    pub ids: f64,
}

impl ProbeRow {
    pub fn is_zero(&self) -> bool {
        self.iii == 0.0
    }
}

/// A lone device of the proof as a subcircuit, so that the netlist writer writes its knob.
fn device_cell(model: &str) -> CellNetlist {
    let ports: Vec<String> = ["d", "g", "s", "b"].map(String::from).to_vec();
    CellNetlist {
        cell: format!("ubage_{model}"),
        ports: ports.clone(),
        devices: vec![Device {
            name: "N1".into(),
            kit_name: "M1".into(),
            model: model.to_string(),
            fins: FINS,
            length: LENGTH.into(),
            terminals: [0, 1, 2, 3].map(|i| ports[i].clone()),
        }],
        parasitics: Vec::new(),
        body: Vec::new(),
    }
}

impl Bench {
    /// Writes a device netlist under the bench folder and returns its absolute path.
    fn write_netlist(&self, stem: &str, text: &str) -> Result<PathBuf> {
        let path = self.folder.join("netlists").join(format!("{stem}.sp"));
        write_atomic(&path, text.as_bytes())?;
        std::fs::canonicalize(&path).map_err(|e| io_error(&path, e))
    }

    fn includes(&self, netlist: &Path, pool: &Pool) -> Vec<PathBuf> {
        vec![self.models.clone(), pool.osdi.clone(), netlist.to_path_buf()]
    }

    /// The deck and netlist are named by the parameter that the netlist writer put on the device, so
    /// the fresh sweep of discovery and of the proof is one deck and runs once.
    fn sweep_job(&self, pool: &Pool, model: &str, text: &str) -> Result<Job> {
        let polarity = Polarity::of_model(model)?;
        let sign = match polarity {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        };
        let Some(label) = text
            .lines()
            .find(|line| line.starts_with("N1 "))
            .and_then(|line| line.split_whitespace().last())
            .filter(|word| word.contains('='))
        else {
            fail!("shift proof {model}: the device netlist has no N1 line with a parameter");
        };
        let netlist = self.write_netlist(&format!("{model}_{}", label.replace('=', "_")), text)?;
        let deck = fill(
            IDVG,
            &[
                ("model", model.to_string()),
                ("fins", FINS.to_string()),
                ("label", label.to_string()),
                ("temp", format!("{TEMPERATURE}")),
                ("models", self.models.display().to_string()),
                ("netlist", netlist.display().to_string()),
                ("vds", spice(sign * DRAIN_BIAS)),
                ("cell", device_cell(model).cell),
                ("gate_stop", spice(sign * SUPPLY)),
                ("gate_step", spice(sign * GATE_STEP)),
            ],
        )?;
        Ok(Job {
            label: format!("shift proof {model} {label}"),
            deck,
            includes: self.includes(&netlist, pool),
            measures: ["weff", "leff", "vth"].map(String::from).to_vec(),
            outputs: vec!["idvg.txt".into()],
        })
    }
}

fn measure(job: &Job, outcome: &Outcome, model: &str, request: f64) -> Result<Measured> {
    let polarity = Polarity::of_model(model)?;
    let Some(bytes) = outcome.files.get("idvg.txt") else {
        fail!("{}: the run gave no idvg.txt", job.label);
    };
    let text = String::from_utf8_lossy(bytes);
    let sweep = threshold::parse_sweep(&text, polarity).map_err(|e| Error(format!("{}: idvg.txt: {}", job.label, e)))?;
    let vth = match polarity {
        Polarity::N => outcome.measures["vth"],
        Polarity::P => -outcome.measures["vth"],
    };
    if vth <= 0.0 {
        fail!("{}: the model's vth is {} V, which has the wrong sign for {}", job.label, outcome.measures["vth"], model);
    }
    Ok(Measured {
        model: model.to_string(),
        request,
        weff: outcome.measures["weff"],
        leff: outcome.measures["leff"],
        vth,
        sweep,
    })
}

/// Sweeps every model fresh and at every request, with the shifts written by the netlist writer.
pub fn prove(bench: &Bench, pool: &Pool) -> Result<Proof> {
    let mut jobs = Vec::new();
    let mut plan = Vec::new();
    for model in MODELS {
        let cell = device_cell(model);
        for request_mv in std::iter::once(0).chain(REQUESTS_MV) {
            let request = request_mv as f64 * 1e-3;
            let table = BTreeMap::from([("M1".to_string(), request)]);
            let text = cell.render_aged(&bench.models, &Knob::Threshold(table))?;
            jobs.push(bench.sweep_job(pool, model, &text)?);
            plan.push((model, request));
        }
    }
    let (outcomes, counts) = pool.run(&jobs)?;

    let mut measured = Vec::new();
    for ((job, outcome), (model, request)) in jobs.iter().zip(&outcomes).zip(&plan) {
        measured.push(measure(job, outcome, model, *request)?);
    }

    let mut rows = Vec::new();
    for model in MODELS {
        let devices: Vec<&Measured> = measured.iter().filter(|m| m.model == model).collect();
        let Some(fresh) = devices.iter().find(|m| m.request == 0.0) else {
            fail!("shift proof {model}: no fresh sweep");
        };
        let criterion = threshold::criterion_current(FINS, fresh.weff, fresh.leff)?;
        let fresh_threshold = threshold::threshold(&fresh.sweep, criterion)
            .map_err(|e| Error(format!("shift proof {model} fresh: {e}")))?;
        for device in devices.iter().filter(|m| m.request != 0.0) {
            // the shift must come from the threshold alone, so the geometry may not move with it
            if device.weff != fresh.weff || device.leff != fresh.leff {
                fail!(
                    "shift proof {model} request {} mV: Weff and Leff ({}, {}) differ from the fresh device's ({}, {})",
                    device.request * 1e3,
                    device.weff,
                    device.leff,
                    fresh.weff,
                    fresh.leff
                );
            }
            let shifted = threshold::threshold(&device.sweep, criterion)
                .map_err(|e| Error(format!("shift proof {model} request {} mV: {e}", device.request * 1e3)))?;
            rows.push(ProofRow {
                model: model.to_string(),
                request: device.request,
                criterion,
                fresh_threshold,
                shift: shifted - fresh_threshold,
                vth_shift: device.vth - fresh.vth,
            });
        }
    }
    Ok(Proof { rows, measured, counts })
}

/// Confirms that the compiled model honours `parameter` as an instance parameter: set to the discovery
/// setting, it must move the threshold of every model by more than the proof's bound.
pub fn discover(bench: &Bench, pool: &Pool, parameter: &str) -> Result<Discovery> {
    let mut jobs = Vec::new();
    for model in MODELS {
        let cell = device_cell(model);
        for setting in [0.0, DISCOVERY_SETTING] {
            let values = BTreeMap::from([("M1".to_string(), setting)]);
            let text = cell.render_parameter(&bench.models, parameter, &values)?;
            jobs.push(bench.sweep_job(pool, model, &text)?);
        }
    }
    let (outcomes, _) = pool.run(&jobs)?;

    let mut moved = Vec::new();
    for (index, model) in MODELS.iter().enumerate() {
        let unset = measure(&jobs[2 * index], &outcomes[2 * index], model, 0.0)?;
        let set = measure(&jobs[2 * index + 1], &outcomes[2 * index + 1], model, 0.0)?;
        let criterion = threshold::criterion_current(FINS, unset.weff, unset.leff)?;
        let before = threshold::threshold(&unset.sweep, criterion).map_err(|e| Error(format!("{}: {e}", jobs[2 * index].label)))?;
        let after = threshold::threshold(&set.sweep, criterion).map_err(|e| Error(format!("{}: {e}", jobs[2 * index + 1].label)))?;
        let shift = after - before;
        if !honoured(shift) {
            fail!(
                "the compiled model does not honour instance parameter {parameter} on {model}: set to {}, it moved the threshold by {:.3} mV, no more than the proof's bound of {:.1} mV",
                DISCOVERY_SETTING,
                shift * 1e3,
                SHIFT_BOUND * 1e3
            );
        }
        moved.push((model.to_string(), shift));
    }
    Ok(Discovery { parameter: parameter.to_string(), setting: DISCOVERY_SETTING, moved })
}

/// A knob moves the threshold by more than the proof can resolve, in either direction.
fn honoured(shift: f64) -> bool {
    shift.abs() > SHIFT_BOUND
}

/// Reads the model's impact-ionisation current at |Vgs| = |Vds| = 0.7 V for every model.
pub fn probe_iii(bench: &Bench, pool: &Pool) -> Result<Vec<ProbeRow>> {
    let mut jobs = Vec::new();
    for model in MODELS {
        let sign = match Polarity::of_model(model)? {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        };
        let cell = device_cell(model);
        let netlist = bench.write_netlist(&format!("probe_{model}"), &cell.render(&bench.models))?;
        let deck = fill(
            III,
            &[
                ("model", model.to_string()),
                ("fins", FINS.to_string()),
                ("bias", format!("{SUPPLY}")),
                ("temp", format!("{TEMPERATURE}")),
                ("models", bench.models.display().to_string()),
                ("netlist", netlist.display().to_string()),
                ("gate", spice(sign * SUPPLY)),
                ("cell", cell.cell.clone()),
            ],
        )?;
        jobs.push(Job {
            label: format!("iii probe {model}"),
            deck,
            includes: bench.includes(&netlist, pool),
            measures: vec!["iii".into(), "ids".into()],
            outputs: Vec::new(),
        });
    }
    let (outcomes, _) = pool.run(&jobs)?;

    let mut rows = Vec::new();
    for ((job, outcome), model) in jobs.iter().zip(&outcomes).zip(MODELS) {
        rows.push(probe_row(&job.label, model, outcome.measures["iii"], outcome.measures["ids"])?);
    }
    Ok(rows)
}

fn probe_row(label: &str, model: &str, iii: f64, ids: f64) -> Result<ProbeRow> {
    if !(ids.abs() >= PROBE_LEAST_CURRENT) {
        fail!("{label}: ids is {ids} A at full bias, so the device is not on and iii says nothing");
    }
    if !iii.is_finite() {
        fail!("{label}: iii is {iii} A");
    }
    Ok(ProbeRow { model: model.to_string(), iii, ids })
}

/// `reports/shift_proof.md` from a proof, a discovery and a probe.
pub fn report(proof: &Proof, discovery: &Discovery, probe: &[ProbeRow], stamp: &str) -> String {
    let mut out = String::from("# Threshold-shift knob\n\n");
    out.push_str(&format!(
        "Written by `ubage shift-proof` at commit {stamp}. An aged device gets `delvtrand = -ΔVth`, which BSIM-CMG takes as an instance parameter. \
         Each device model below is a lone device of {FINS} fins at L = 20 nm, written by the netlist writer with each requested shift and swept in ngspice \
         from Vgs = 0 to {SUPPLY} V in {} mV steps at |Vds| = {} mV and {TEMPERATURE} °C. Its threshold is the gate voltage where the drain current reaches \
         100 nA × nfin × Weff / Leff, with Weff (per fin) and Leff from the model's operating point, found by linear interpolation between samples. \
         The measured shift must equal the request within {} mV.\n\n",
        GATE_STEP * 1e3,
        DRAIN_BIAS * 1e3,
        SHIFT_BOUND * 1e3
    ));

    out.push_str("## Knob discovery\n\n");
    out.push_str(&format!(
        "Before the proof, `{}` is set to {} on each model and must move the threshold by more than {} mV.\n\n",
        discovery.parameter,
        discovery.setting,
        SHIFT_BOUND * 1e3
    ));
    out.push_str("| device | threshold moved by |\n|---|---|\n");
    for (model, shift) in &discovery.moved {
        out.push_str(&format!("| {model} | {:+.3} mV |\n", shift * 1e3));
    }

    out.push_str("\n## Criterion current\n\n| device | Weff per fin | Leff | criterion current | fresh threshold |\n|---|---|---|---|---|\n");
    for model in MODELS {
        let (Some(row), Some(fresh)) = (proof.rows.iter().find(|r| r.model == model), proof.measured(model, 0)) else {
            continue;
        };
        out.push_str(&format!(
            "| {model} | {:.1} nm | {:.1} nm | {:.1} nA | {:.2} mV |\n",
            fresh.weff * 1e9,
            fresh.leff * 1e9,
            row.criterion * 1e9,
            row.fresh_threshold * 1e3
        ));
    }

    out.push_str("\n## Shifts\n\nThe last column is the shift of the model's own `vth` at Vgs = 0 and the same |Vds|, a second reading of the same knob.\n\n");
    out.push_str("| device | request | measured shift | error | verdict | shift of the model's vth |\n|---|---|---|---|---|---|\n");
    for row in &proof.rows {
        out.push_str(&format!(
            "| {} | {:.0} mV | {:.4} mV | {:+.2e} V | {} | {:.4} mV |\n",
            row.model,
            row.request * 1e3,
            row.shift * 1e3,
            row.error(),
            if row.passes() { "pass" } else { "FAIL" },
            row.vth_shift * 1e3
        ));
    }
    out.push_str("\n| device | largest error over its six requests |\n|---|---|\n");
    for (model, error) in proof.worst_by_model() {
        out.push_str(&format!("| {model} | {:+.2e} V |\n", error));
    }
    let failed = proof.rows.iter().filter(|r| !r.passes()).count();
    out.push_str(&format!(
        "\n{} of {} requests are within {} mV. The proof's sweeps took {} ngspice runs ({} from the cache) and {:.2} s of ngspice CPU time.\n",
        proof.rows.len() - failed,
        proof.rows.len(),
        SHIFT_BOUND * 1e3,
        proof.counts.started + proof.counts.cached,
        proof.counts.cached,
        proof.counts.cpu_seconds
    ));

    out.push_str("\n## Impact-ionisation probe\n\n");
    out.push_str(&format!(
        "`ubage probe-iii` reads the model's operating-point value `iii` of each model at |Vgs| = |Vds| = {SUPPLY} V.\n\n"
    ));
    out.push_str("| device | iii | ids | iii is zero |\n|---|---|---|---|\n");
    for row in probe {
        out.push_str(&format!(
            "| {} | {:.3e} A | {:.3e} A | {} |\n",
            row.model,
            // the model gives a PMOS -0
            if row.is_zero() { 0.0 } else { row.iii },
            row.ids,
            if row.is_zero() { "yes" } else { "no" }
        ));
    }
    let zero = probe.iter().all(ProbeRow::is_zero);
    out.push_str(if zero {
        "\nEvery model reads zero. The HCI model therefore drops the THCI1 term, which needs the substrate current, and uses the THCI2 term alone.\n"
    } else {
        "\nAt least one model reads a nonzero `iii`, so the HCI model can use the THCI1 term for it.\n"
    });
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(model: &str, request_mv: f64, shift_mv: f64) -> ProofRow {
        ProofRow {
            model: model.into(),
            request: request_mv * 1e-3,
            criterion: 846e-9,
            fresh_threshold: 0.29,
            shift: shift_mv * 1e-3,
            vth_shift: request_mv * 1e-3,
        }
    }

    fn proof(rows: Vec<ProofRow>) -> Proof {
        Proof { rows, measured: Vec::new(), counts: Counts::default() }
    }

    #[test]
    fn bound_just_either_side() {
        assert!(row("nmos_rvt", 30.0, 31.9).passes());
        assert!(row("nmos_rvt", 30.0, 28.1).passes());
        assert!(!row("nmos_rvt", 30.0, 32.1).passes());
        assert!(!row("nmos_rvt", 30.0, 27.9).passes());
        assert!(!row("nmos_rvt", 30.0, f64::NAN).passes());
    }

    // the largest magnitude wins whichever comes first, and keeps its sign
    #[test]
    fn worst_error_in_both_orders() {
        let forward = proof(vec![row("nmos_rvt", 10.0, 10.5), row("nmos_rvt", 20.0, 18.8), row("pmos_rvt", 10.0, 10.2)]);
        let backward = proof(vec![row("pmos_rvt", 10.0, 10.2), row("nmos_rvt", 20.0, 18.8), row("nmos_rvt", 10.0, 10.5)]);
        for (proof, first) in [(forward, "nmos_rvt"), (backward, "pmos_rvt")] {
            let worst = proof.worst_by_model();
            assert_eq!(worst.len(), 2);
            assert_eq!(worst[0].0, first);
            let nmos = worst.iter().find(|(m, _)| m == "nmos_rvt").unwrap().1;
            let pmos = worst.iter().find(|(m, _)| m == "pmos_rvt").unwrap().1;
            assert!((nmos + 1.2e-3).abs() < 1e-12, "{nmos}");
            assert!((pmos - 0.2e-3).abs() < 1e-12, "{pmos}");
        }
    }

    #[test]
    fn knob_must_move_past_the_bound() {
        assert!(honoured(2.1e-3));
        assert!(honoured(-2.1e-3));
        assert!(!honoured(1.9e-3));
        assert!(!honoured(-1.9e-3));
        assert!(!honoured(0.0));
        assert!(!honoured(f64::NAN));
    }

    #[test]
    fn probe_needs_an_on_device() {
        assert!(probe_row("probe", "nmos_rvt", 0.0, 1.01e-6).is_ok());
        assert!(probe_row("probe", "pmos_rvt", 0.0, -1.01e-6).is_ok());
        assert!(probe_row("probe", "nmos_rvt", 0.0, 0.99e-6).is_err());
        assert!(probe_row("probe", "pmos_rvt", 0.0, -0.99e-6).is_err());
        assert!(probe_row("probe", "nmos_rvt", 0.0, f64::NAN).is_err());
        assert!(probe_row("probe", "nmos_rvt", f64::INFINITY, 1e-4).is_err());
        assert!(!probe_row("probe", "nmos_rvt", 1e-15, 1e-4).unwrap().is_zero());
        assert!(probe_row("probe", "pmos_rvt", -0.0, -1e-4).unwrap().is_zero());
    }

    #[test]
    fn lookups_by_millivolt() {
        let proof = proof(vec![row("nmos_rvt", 10.0, 10.0), row("nmos_rvt", 20.0, 20.0)]);
        assert_eq!(proof.row("nmos_rvt", 20).unwrap().request, 0.020);
        assert!(proof.row("nmos_rvt", 30).is_none());
        assert!(proof.row("pmos_rvt", 10).is_none());
    }
}
