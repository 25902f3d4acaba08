use crate::deck::{self, fill, spice};
use crate::pool::{Job, Outcome};
use crate::{fail, Result};

use super::delay::{LoadWindow, RETRY_REFINE, START};
use super::logic::{self, SideState};
use super::setup::CellSetup;

/// Time steps over an input ramp. The charge up to the crossing is an integral over half a ramp or less;
/// on kit cells a sixteenth of a 5 ps ramp left it 0.5 to 1 % low against a 256th, and a 64th of a 160 ps
/// ramp is within 0.2 % of a 1024th.
const STEPS_PER_RAMP: f64 = 64.0;

impl CellSetup {
    /// The capacitance deck of one pin and side state, with an input ramp of `slew` (library time units),
    /// which must lie within the grid's slews.
    pub fn capacitance_job(&self, pin: &str, state: &SideState, slew: f64) -> Result<Job> {
        let (first, last) = (self.grid.index_1[0], self.grid.index_1[self.grid.index_1.len() - 1]);
        if !(slew >= first && slew <= last) {
            fail!("{}: capacitance slew {slew} lies outside the grid's slews ({first} to {last})", self.cell);
        }
        let load = self.grid.index_2[0];
        let LoadWindow { t2, stop, .. } = self.first_window(slew, 1.0);
        let (rise_share, fall_share) = self.crossing_shares();
        let rise_ramp = self.ramp(slew, true);
        let fall_ramp = self.ramp(slew, false);
        let deck = |refine: f64| {
            let mut values = self.pin_values(pin, state, slew);
            values.extend([
                ("t1_cross", spice(START + rise_share * rise_ramp)),
                ("rise_cross", format!("{}", rise_share * self.vdd())),
                ("t2", spice(t2)),
                ("t2_cross", spice(t2 + fall_share * fall_ramp)),
                ("fall_cross", format!("{}", (1.0 - fall_share) * self.vdd())),
                ("t2_end", spice(t2 + fall_ramp)),
                ("stop", spice(stop)),
                ("max_step", spice((rise_ramp.min(fall_ramp) / STEPS_PER_RAMP / refine).max(0.02e-12))),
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

    /// The share of the swing that an input edge covers up to the output threshold of a driver's edge in the
    /// same direction, rising and falling. A driver's delay ends there, so the charge drawn after it does
    /// not slow the driver's delay.
    fn crossing_shares(&self) -> (f64, f64) {
        let h = &self.header;
        (h.output_threshold_pct_rise / 100.0, 1.0 - h.output_threshold_pct_fall / 100.0)
    }

    /// Rise and fall capacitance from the charge an input draws up to a driver's output threshold, over the
    /// swing it has covered by then.
    pub fn capacitance(&self, outcome: &Outcome, label: &str) -> Result<(f64, f64)> {
        let (rise_share, fall_share) = self.crossing_shares();
        let unit = self.header.capacitive_load_unit;
        // the source delivers charge into the pin on the rising edge, so its current is negative then
        let rise = -outcome.measures["charge_rise"] / (rise_share * self.vdd()) / unit;
        let fall = outcome.measures["charge_fall"] / (fall_share * self.vdd()) / unit;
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
