use crate::deck::{self, fill, spice};
use crate::pool::{Job, Outcome};
use crate::{fail, Result};

use super::delay::{LoadWindow, RETRY_REFINE};
use super::logic::{self, SideState};
use super::setup::CellSetup;

impl CellSetup {
    pub fn capacitance_job(&self, pin: &str, state: &SideState) -> Result<Job> {
        let slew = self.grid.index_1[0];
        let load = self.grid.index_2[0];
        let ramp = self.longest_ramp(slew);
        let LoadWindow { t2, stop, .. } = self.first_window(slew, 1.0);
        let deck = |refine: f64| {
            let mut values = self.pin_values(pin, state, slew);
            values.extend([
                ("t2", spice(t2)),
                ("t2_end", spice(t2 + self.ramp(slew, false))),
                ("stop", spice(stop)),
                ("max_step", spice((ramp / 16.0 / refine).max(0.05e-12))),
                ("load", spice(load * self.header.capacitive_load_unit)),
            ]);
            fill(deck::CAPACITANCE, &values)
        };
        Ok(Job {
            label: format!("{} capacitance {} in {}", self.cell, pin, logic::condition(&state.levels)),
            deck: deck(1.0)?,
            includes: self.includes(),
            measures: vec!["charge_rise".into(), "charge_fall".into()],
            outputs: vec![],
            retry: Some(deck(RETRY_REFINE)?),
        })
    }

    pub fn capacitance(&self, outcome: &Outcome, label: &str) -> Result<(f64, f64)> {
        let vdd = self.vdd();
        // the source delivers charge into the pin on the rising edge, so its current is negative then
        let rise = -outcome.measures["charge_rise"] / vdd / self.header.capacitive_load_unit;
        let fall = outcome.measures["charge_fall"] / vdd / self.header.capacitive_load_unit;
        for (name, value) in [("rise", rise), ("fall", fall)] {
            if !(value > 0.0 && value.is_finite()) {
                fail!("{label}: {name} capacitance {value} fF is not a positive number");
            }
        }
        Ok((rise, fall))
    }
}

/// A pin's capacitance on each edge: the largest of its side states, as the kit's own Liberty gives the top
/// of its range. The pin of an XNOR2 draws more charge in one state of the other input than in the other.
pub fn largest_capacitance(states: &[(f64, f64)]) -> Result<(f64, f64)> {
    let Some(&first) = states.first() else {
        fail!("no side state to take a capacitance from");
    };
    Ok(states.iter().fold(first, |(rise, fall), &(r, f)| (rise.max(r), fall.max(f))))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn largest_of_each_edge_in_both_orders() {
        let states = [(0.88, 0.95), (0.97, 0.90)];
        assert_eq!(largest_capacitance(&states).unwrap(), (0.97, 0.95));
        let reversed = [states[1], states[0]];
        assert_eq!(largest_capacitance(&reversed).unwrap(), (0.97, 0.95));
        assert_eq!(largest_capacitance(&states[..1]).unwrap(), (0.88, 0.95));
        assert!(largest_capacitance(&[]).is_err());
    }
}
