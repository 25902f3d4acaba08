use std::collections::BTreeMap;
use std::path::Path;

use crate::deck::{fill, spice, IDSAT};
use crate::kit::netlist::{CellNetlist, Knob};
use crate::pool::{Counts, Job, Outcome, Pool};
use crate::proof::bench::{lone_device, Bench};
use crate::proof::threshold::Polarity;
use crate::{fail, Error, Result};

/// A drain current below this at full bias means the deck did not turn the device on.
const LEAST_CURRENT: f64 = 1e-6;

/// Where the Idsat decks find the kit and write their device netlists, and their bias.
#[derive(Debug, Clone)]
pub struct IdsatBench {
    pub bench: Bench,
    pub temperature: f64,
    /// |Vgs| = |Vds| at which Idsat is read
    pub bias: f64,
}

/// Idsat of a device fresh and with a knob, and the share of it that the knob costs.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct IdsatLoss {
    pub fresh: f64,
    pub aged: f64,
    pub loss: f64,
}

/// The knob's value in a file name, as the netlist writer would print it.
fn knob_label(knob: &Knob) -> Result<String> {
    let (parameter, values) = match knob {
        Knob::Threshold(values) => ("shift", values),
        Knob::Current(values) => ("ids0mult", values),
    };
    let Some(value) = values.get("M1").filter(|_| values.len() == 1) else {
        fail!("an Idsat deck takes one device, M1, and the knob names {:?}", values.keys().collect::<Vec<_>>());
    };
    Ok(format!("{parameter}_{}", spice(*value)))
}

impl IdsatBench {
    pub fn job(&self, pool: &Pool, model: &str, fins: u32, length: f64, knob: &Knob) -> Result<Job> {
        let sign = Polarity::of_model(model)?.sign();
        let models = &self.bench.models;
        let label = knob_label(knob)?;
        let stem = format!("{model}_{fins}f");
        let fresh: CellNetlist = lone_device(&format!("ubage_{stem}"), model, fins, &spice(length));
        let aged = CellNetlist { cell: format!("ubage_{stem}_aged"), ..fresh.clone() };
        let fresh_path = self.bench.write_netlist(&stem, &fresh.render(models))?;
        let aged_path = self.bench.write_netlist(&format!("{stem}_{label}"), &aged.render_aged(models, knob)?)?;
        let deck = fill(
            IDSAT,
            &[
                ("model", model.to_string()),
                ("fins", fins.to_string()),
                ("length", spice(length)),
                ("label", label.clone()),
                ("temp", format!("{}", self.temperature)),
                ("models", models.display().to_string()),
                ("fresh_netlist", fresh_path.display().to_string()),
                ("aged_netlist", aged_path.display().to_string()),
                ("gate", spice(sign * self.bias)),
                ("drain", spice(sign * self.bias)),
                ("fresh_cell", fresh.cell.clone()),
                ("aged_cell", aged.cell.clone()),
            ],
        )?;
        Ok(Job {
            label: format!("idsat {stem} {label}"),
            deck,
            includes: vec![models.clone(), pool.osdi.clone(), fresh_path, aged_path],
            measures: Vec::new(),
            outputs: vec!["idsat.txt".into()],
            retry: None,
        })
    }

    pub fn loss(&self, pool: &Pool, counts: &mut Counts, model: &str, fins: u32, length: f64, knob: &Knob) -> Result<IdsatLoss> {
        let job = self.job(pool, model, fins, length, knob)?;
        let (outcomes, run) = pool.run(std::slice::from_ref(&job))?;
        counts.add(&run);
        read_outcome(&job, &outcomes[0])
    }
}

pub fn read_outcome(job: &Job, outcome: &Outcome) -> Result<IdsatLoss> {
    let Some(bytes) = outcome.files.get("idsat.txt") else {
        fail!("{}: the run gave no idsat.txt", job.label);
    };
    parse(&String::from_utf8_lossy(bytes), Path::new("idsat.txt")).map_err(|e| Error(format!("{}: {}", job.label, e)))
}

/// Reads `fresh` and `aged` from the deck's wrdata table and takes loss = 1 - aged / fresh.
pub fn parse(text: &str, path: &Path) -> Result<IdsatLoss> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let (Some(header), Some(values), None) = (lines.next(), lines.next(), lines.next()) else {
        fail!("{}: expected a header and one line of values", path.display());
    };
    let names: Vec<&str> = header.split_whitespace().collect();
    let words: Vec<&str> = values.split_whitespace().collect();
    if names.len() != words.len() {
        fail!("{}: {} names and {} values", path.display(), names.len(), words.len());
    }
    let mut found = BTreeMap::new();
    for (name, word) in names.iter().zip(&words) {
        match word.parse::<f64>() {
            Ok(value) if value.is_finite() => found.insert(*name, value),
            _ => fail!("{}: {name} is {word:?}, not a finite number", path.display()),
        };
    }
    let (Some(&fresh), Some(&aged)) = (found.get("fresh"), found.get("aged")) else {
        fail!("{}: no fresh and aged currents in {:?}", path.display(), names);
    };
    if !(fresh.abs() >= LEAST_CURRENT) {
        fail!("{}: fresh drain current {fresh} A, so the device is not on", path.display());
    }
    if aged * fresh <= 0.0 {
        fail!("{}: aged drain current {aged} A against fresh {fresh} A", path.display());
    }
    Ok(IdsatLoss { fresh, aged, loss: 1.0 - aged / fresh })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn loss_is_taken_of_the_fresh_current() {
        let text = " fresh aged\n 9.0e-05 8.1e-05\n";
        let loss = parse(text, Path::new("idsat.txt")).unwrap();
        assert!((loss.loss - 0.1).abs() < 1e-12, "a loss of fresh/aged - 1 would be 0.111");
        let pmos = parse(" fresh aged\n -9.0e-05 -8.1e-05\n", Path::new("idsat.txt")).unwrap();
        assert!((pmos.loss - 0.1).abs() < 1e-12);
    }

    #[test]
    fn bad_tables_fail() {
        let path = Path::new("idsat.txt");
        assert!(parse("", path).is_err());
        assert!(parse(" fresh aged\n 9.0e-05\n", path).is_err());
        assert!(parse(" fresh aged\n 9.0e-05 8.1x-05\n", path).unwrap_err().0.contains("aged"));
        assert!(parse(" fresh other\n 9.0e-05 8.1e-05\n", path).is_err());
        assert!(parse(" fresh aged\n 9.0e-05 nan\n", path).is_err());
        assert!(parse(" fresh aged\n 9.0e-05 -8.1e-05\n", path).is_err());
        assert!(parse(" fresh aged\n 0.99e-06 0.9e-06\n", path).is_err());
        assert!(parse(" fresh aged\n 1.01e-06 0.9e-06\n", path).is_ok());
        assert!(parse(" fresh aged\n 9.0e-05 8.1e-05\n 9.0e-05 8.1e-05\n", path).is_err());
    }

    #[test]
    fn knob_must_name_the_one_device() {
        let one = Knob::Threshold(BTreeMap::from([("M1".to_string(), 0.03)]));
        assert_eq!(knob_label(&one).unwrap(), "shift_3.000000e-2");
        let other = Knob::Current(BTreeMap::from([("M2".to_string(), 0.9)]));
        assert!(knob_label(&other).is_err());
    }
}
