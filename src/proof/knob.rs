use std::collections::BTreeMap;

use crate::pool::Pool;
use crate::proof::bench::{device_cell, measure, Bench, FINS, MODELS};
use crate::proof::threshold::{self, SHIFT_BOUND};
use crate::{fail, Error, Result};

/// Knob setting of the discovery run, in the knob's own unit.
const DISCOVERY_SETTING: f64 = 0.03;

/// How far a knob moved the threshold of each model at the discovery setting.
#[derive(Debug, Clone)]
pub struct Discovery {
    pub parameter: String,
    pub setting: f64,
    pub moved: Vec<(String, f64)>,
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn knob_must_move_past_the_bound() {
        assert!(honoured(2.1e-3));
        assert!(honoured(-2.1e-3));
        assert!(!honoured(1.9e-3));
        assert!(!honoured(-1.9e-3));
        assert!(!honoured(0.0));
        assert!(!honoured(f64::NAN));
    }
}
