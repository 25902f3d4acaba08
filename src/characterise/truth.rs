use crate::deck::{self, fill};
use crate::error::io_error;
use crate::liberty::Leakage;
use crate::pool::{Failure, Job, Outcome};
use crate::{fail, Error, Result};

use super::logic::{self, SideState, TruthTable};
use super::setup::CellSetup;

/// Truth table of a cell with its leakage, and the DC current drawn from VDD in each input vector.
#[derive(Debug, Clone)]
pub struct TruthRun {
    pub table: TruthTable,
    pub leakage: Vec<Leakage>,
    /// amperes drawn from VDD, read as the current returning through VSS and the inputs, indexed by
    /// input vector with the first input as the lowest bit
    pub supply: Vec<f64>,
}

impl CellSetup {
    pub fn truth_job(&self) -> Result<Job> {
        let width = self.inputs.len();
        let sources = self
            .inputs
            .iter()
            .map(|pin| format!("V{pin} {} 0 dc 0", pin.to_lowercase()))
            .collect::<Vec<_>>()
            .join("\n");
        // leakage is the power of every source, the input drivers' gate leakage included
        let input_current: String = self.inputs.iter().map(|pin| format!(" + i(v{})", pin.to_lowercase())).collect();
        let input_power: String = self
            .inputs
            .iter()
            .map(|pin| format!(" - i(v{0}) * v({0})", pin.to_lowercase()))
            .collect();
        let mut vectors = String::new();
        let mut measures = Vec::new();
        for vector in 0..(1usize << width) {
            let levels = self
                .inputs
                .iter()
                .enumerate()
                .map(|(bit, pin)| {
                    let level = if vector & (1 << bit) != 0 { self.vdd() } else { 0.0 };
                    format!("alter v{} dc={}", pin.to_lowercase(), level)
                })
                .collect::<Vec<_>>()
                .join("\n");
            vectors.push_str(&fill(
                deck::TRUTH_VECTOR,
                &[
                    ("levels", levels),
                    ("vector", vector.to_string()),
                    ("output", self.output.to_lowercase()),
                    ("vdd", format!("{}", self.vdd())),
                    ("input_current", input_current.clone()),
                    ("input_power", input_power.clone()),
                ],
            )?);
            measures.push(format!("out_{vector}"));
            measures.push(format!("leakage_{vector}"));
            measures.push(format!("supply_{vector}"));
        }
        let mut values = self.common();
        values.push(("bias", self.bias_source()));
        values.push(("sources", sources));
        values.push(("vectors", vectors));
        Ok(Job {
            label: format!("{} truth table", self.cell),
            deck: fill(deck::TRUTH, &values)?,
            includes: self.includes(),
            measures,
            outputs: vec![],
            retry: None,
        })
    }

    pub fn truth_table(&self, outcome: &Outcome) -> Result<TruthRun> {
        let width = self.inputs.len();
        let mut rows = Vec::new();
        let mut leakage = Vec::new();
        let mut supply = Vec::new();
        for vector in 0..(1usize << width) {
            let what = format!("{} truth table, vector {}", self.cell, self.vector_name(vector));
            rows.push(logic::level(outcome.measures[&format!("out_{vector}")], self.vdd(), &what)?);
            let watts = outcome.measures[&format!("leakage_{vector}")];
            leakage.push((vector, watts));
            supply.push(outcome.measures[&format!("supply_{vector}")]);
        }
        let table = TruthTable { inputs: self.inputs.clone(), output: self.output.clone(), rows };
        let mut written = Vec::new();
        let mut total = 0.0;
        for (vector, watts) in &leakage {
            let value = watts / self.header.leakage_power_unit;
            total += value;
            written.push(Leakage { when: Some(self.vector_condition(*vector)), value });
        }
        written.push(Leakage { when: None, value: total / leakage.len() as f64 });
        Ok(TruthRun { table, leakage: written, supply })
    }

    /// DC current drawn from VDD with `pin` at a level and the other inputs in a side state.
    pub fn supply_current(&self, supply: &[f64], pin: &str, pin_high: bool, state: &SideState) -> Result<f64> {
        let mut vector = 0;
        for (bit, input) in self.inputs.iter().enumerate() {
            let high = if input == pin {
                pin_high
            } else {
                match state.levels.iter().find(|(name, _)| name == input) {
                    Some((_, level)) => *level,
                    None => fail!("{}: side state {} sets no level on input {}", self.cell, logic::condition(&state.levels), input),
                }
            };
            if high {
                vector |= 1 << bit;
            }
        }
        supply
            .get(vector)
            .copied()
            .ok_or_else(|| Error(format!("{}: no supply current of vector {}", self.cell, self.vector_name(vector))))
    }

    /// The failed truth deck's line for the list of failed decks, naming the input states that its kept log
    /// prints with no output, because ngspice found no operating point there.
    pub fn truth_failure(&self, failure: &Failure) -> String {
        let brief = failure.brief();
        let Some(folder) = &failure.folder else {
            return brief;
        };
        let path = folder.join("log.txt");
        let vectors = std::fs::read_to_string(&path)
            .map_err(|e| io_error(&path, e))
            .and_then(|log| unsolved_vectors(&log, 1 << self.inputs.len()));
        match vectors {
            Ok(vectors) if vectors.is_empty() => brief,
            Ok(vectors) => {
                let states: Vec<String> = vectors.iter().map(|vector| self.vector_condition(*vector)).collect();
                format!("{brief}; no operating point in {}", states.join(", "))
            }
            Err(error) => format!("{brief}; states with no operating point not read: {}", error.0),
        }
    }

    /// Liberty condition of an input vector, with the first input as the lowest bit.
    fn vector_condition(&self, vector: usize) -> String {
        let levels: Vec<(String, bool)> =
            self.inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), vector & (1 << bit) != 0)).collect();
        logic::condition(&levels)
    }

    fn vector_name(&self, vector: usize) -> String {
        self.inputs
            .iter()
            .enumerate()
            .map(|(bit, pin)| format!("{pin}={}", (vector >> bit) & 1))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// Input vectors whose output a truth deck's log prints with no value, in the order printed. A line of the
/// deck that names no vector of the cell is an error.
fn unsolved_vectors(log: &str, vectors: usize) -> Result<Vec<usize>> {
    let mut unsolved = Vec::new();
    for line in log.lines() {
        let mut words = line.split_whitespace();
        if words.next() != Some("ubage") {
            continue;
        }
        let Some(number) = words.next().and_then(|name| name.strip_prefix("out_")) else {
            continue;
        };
        let vector = match number.parse::<usize>() {
            Ok(vector) if vector < vectors => vector,
            _ => fail!("line `{}` names no input vector of {vectors}", line.trim()),
        };
        if words.next().is_none() {
            unsolved.push(vector);
        }
    }
    Ok(unsolved)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn outputs_with_no_value_are_unsolved() {
        let log = "ubage out_0 0.7\nubage leakage_0 1e-11\nubage out_1 \nubage leakage_1 \nubage out_2 0.7\nubage out_3\n";
        assert_eq!(unsolved_vectors(log, 4).unwrap(), [1, 3]);
        assert_eq!(unsolved_vectors("ubage out_0 0.7\nubage out_1 0\n", 2).unwrap(), Vec::<usize>::new());
        assert_eq!(unsolved_vectors("Error: The operating point could not be simulated successfully.\n", 2).unwrap(), Vec::<usize>::new());
    }

    #[test]
    fn vector_outside_the_cell_or_garbled_is_an_error() {
        assert!(unsolved_vectors("ubage out_3 \n", 4).is_ok());
        for line in ["ubage out_4 \n", "ubage out_x \n", "ubage out_ 0.7\n", "ubage out_-1 \n"] {
            let error = unsolved_vectors(line, 4).unwrap_err();
            assert!(error.0.contains("names no input vector of 4"), "{line}: {}", error.0);
        }
    }
}
