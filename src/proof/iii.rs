use crate::deck::{fill, spice, III};
use crate::pool::{Counts, Job, Pool};
use crate::proof::bench::{device_cell, Bench, FINS, MODELS, SUPPLY, TEMPERATURE};
use crate::proof::threshold::Polarity;
use crate::{fail, Result};

/// An on-current below this at full bias means the probe deck did not turn the device on.
const PROBE_LEAST_CURRENT: f64 = 1e-6;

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

/// Reads the model's impact-ionisation current at |Vgs| = |Vds| = 0.7 V for every model, with the runs' counts.
pub fn probe_iii(bench: &Bench, pool: &Pool) -> Result<(Vec<ProbeRow>, Counts)> {
    let mut jobs = Vec::new();
    for model in MODELS {
        let sign = Polarity::of_model(model)?.sign();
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
            retry: None,
        });
    }
    let (outcomes, counts) = pool.run(&jobs)?;

    let mut rows = Vec::new();
    for ((job, outcome), model) in jobs.iter().zip(&outcomes).zip(MODELS) {
        rows.push(probe_row(&job.label, model, outcome.measures["iii"], outcome.measures["ids"])?);
    }
    Ok((rows, counts))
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

#[cfg(test)]
mod tests {
    use super::*;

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
}
