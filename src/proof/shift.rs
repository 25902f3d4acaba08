use std::collections::BTreeMap;

use crate::kit::netlist::Knob;
use crate::pool::{Counts, Pool};
use crate::proof::bench::{device_cell, measure, Bench, Measured, FINS, GATE_STEP, MODELS};
use crate::proof::threshold;
use crate::{fail, Error, Result};

/// Shift requests of the proof, in millivolts. A whole number of gate steps repeats the fresh sweep's
/// samples further along, and the interpolation error of the two thresholds cancels. 12.5, 27.3 and
/// 48.7 mV fall between sweep points, where it does not.
pub const REQUESTS_MV: [f64; 9] = [10.0, 12.5, 20.0, 27.3, 30.0, 40.0, 48.7, 50.0, 60.0];

/// How far from a whole number of gate steps a request still counts as on the sweep grid.
const GRID_TOLERANCE: f64 = 1e-9;

/// Whether a shift in volts is a whole number of the proof's gate steps.
pub fn on_sweep_grid(shift: f64) -> bool {
    let steps = shift / GATE_STEP;
    steps.is_finite() && (steps - steps.round()).abs() * GATE_STEP <= GRID_TOLERANCE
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

    pub fn on_sweep_grid(&self) -> bool {
        on_sweep_grid(self.request)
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
    pub fn row(&self, model: &str, request_mv: f64) -> Option<&ProofRow> {
        let request = request_mv * 1e-3;
        self.rows.iter().find(|r| r.model == model && (r.request - request).abs() < 1e-12)
    }

    pub fn measured(&self, model: &str, request_mv: f64) -> Option<&Measured> {
        let request = request_mv * 1e-3;
        self.measured.iter().find(|m| m.model == model && (m.request - request).abs() < 1e-12)
    }

    /// Largest error in magnitude of each model, signed, in model order.
    pub fn worst_by_model(&self) -> Vec<(String, f64)> {
        worst_of(self.rows.iter())
    }

    /// As `worst_by_model`, over the requests that are whole sweep steps.
    pub fn worst_on_grid_by_model(&self) -> Vec<(String, f64)> {
        worst_of(self.rows.iter().filter(|row| row.on_sweep_grid()))
    }

    /// As `worst_by_model`, over the requests that fall between sweep points.
    pub fn worst_off_grid_by_model(&self) -> Vec<(String, f64)> {
        worst_of(self.rows.iter().filter(|row| !row.on_sweep_grid()))
    }
}

fn worst_of<'a>(rows: impl Iterator<Item = &'a ProofRow>) -> Vec<(String, f64)> {
    let mut worst: Vec<(String, f64)> = Vec::new();
    for row in rows {
        match worst.iter_mut().find(|(model, _)| *model == row.model) {
            Some((_, error)) if row.error().abs() > error.abs() => *error = row.error(),
            Some(_) => {}
            None => worst.push((row.model.clone(), row.error())),
        }
    }
    worst
}

/// Sweeps every model fresh and at every request, with the shifts written by the netlist writer.
pub fn prove(bench: &Bench, pool: &Pool) -> Result<Proof> {
    let mut jobs = Vec::new();
    let mut plan = Vec::new();
    for model in MODELS {
        let cell = device_cell(model);
        for request_mv in std::iter::once(0.0).chain(REQUESTS_MV) {
            let request = request_mv * 1e-3;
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
                    "shift proof {model} request {:.1} mV: Weff and Leff ({}, {}) differ from the fresh device's ({}, {})",
                    device.request * 1e3,
                    device.weff,
                    device.leff,
                    fresh.weff,
                    fresh.leff
                );
            }
            let shifted = threshold::threshold(&device.sweep, criterion)
                .map_err(|e| Error(format!("shift proof {model} request {:.1} mV: {e}", device.request * 1e3)))?;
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
    fn lookups_by_millivolt() {
        let proof = proof(vec![row("nmos_rvt", 10.0, 10.0), row("nmos_rvt", 27.3, 27.3)]);
        assert_eq!(proof.row("nmos_rvt", 10.0).unwrap().request, 0.010);
        assert!((proof.row("nmos_rvt", 27.3).unwrap().request - 0.0273).abs() < 1e-15);
        assert!(proof.row("nmos_rvt", 27.0).is_none());
        assert!(proof.row("nmos_rvt", 30.0).is_none());
        assert!(proof.row("pmos_rvt", 10.0).is_none());
    }

    // the tolerance is 1 nV either side of a whole step
    #[test]
    fn sweep_grid_just_either_side() {
        for on in [0.0, 0.010, 0.030, 0.060, 0.030 + 0.9e-9, 0.030 - 0.9e-9] {
            assert!(on_sweep_grid(on), "{on}");
        }
        for off in [0.0125, 0.0273, 0.0487, 0.030 + 1.1e-9, 0.030 - 1.1e-9, f64::NAN, f64::INFINITY] {
            assert!(!on_sweep_grid(off), "{off}");
        }
    }

    #[test]
    fn requests_span_10_to_60_mv_with_three_off_the_grid() {
        let off: Vec<f64> = REQUESTS_MV.into_iter().filter(|mv| !on_sweep_grid(mv * 1e-3)).collect();
        assert_eq!(off, [12.5, 27.3, 48.7]);
        assert!(REQUESTS_MV.windows(2).all(|pair| pair[0] < pair[1]));
        assert_eq!((REQUESTS_MV[0], REQUESTS_MV[REQUESTS_MV.len() - 1]), (10.0, 60.0));
    }

    #[test]
    fn worst_on_and_off_the_grid_in_both_orders() {
        let rows = [row("nmos_rvt", 10.0, 10.9), row("nmos_rvt", 12.5, 12.4), row("nmos_rvt", 27.3, 27.6), row("pmos_rvt", 20.0, 20.1)];
        let forward = proof(rows.to_vec());
        let backward = proof(rows.iter().rev().cloned().collect());
        for proof in [forward, backward] {
            let worst = proof.worst_off_grid_by_model();
            assert_eq!(worst.len(), 1, "{worst:?}");
            assert_eq!(worst[0].0, "nmos_rvt");
            assert!((worst[0].1 - 0.3e-3).abs() < 1e-12, "{}", worst[0].1);

            let on = proof.worst_on_grid_by_model();
            let error = |model: &str| on.iter().find(|(name, _)| name == model).unwrap().1;
            assert_eq!(on.len(), 2, "{on:?}");
            assert!((error("nmos_rvt") - 0.9e-3).abs() < 1e-12);
            assert!((error("pmos_rvt") - 0.1e-3).abs() < 1e-12);
        }
    }
}
