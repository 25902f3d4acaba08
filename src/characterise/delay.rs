use crate::deck::{self, fill, spice};
use crate::liberty::Sense;
use crate::pool::{Job, Outcome};
use crate::{fail, Error, Result};

use super::logic::SideState;
use super::setup::{CellSetup, SUPPLY_BIAS};

/// Output settling allowed for the largest load of the cell's grid, scaled down with the load.
/// Only the first load of a sweep uses it, because later loads follow the measured slew.
const SETTLE_AT_LARGEST_LOAD: f64 = 2.0e-9;
const SETTLE_FLOOR: f64 = 50e-12;
/// Settling after an edge in output slews, counted on the previous load's slew scaled by the load ratio.
/// A first-order output needs about 2.1 slews (10 to 90 %) to come within 1 % of its rail.
const SETTLE_SLEWS: f64 = 4.0;
/// Steps per output slew, which sets the step cap of every load after the first.
const STEPS_PER_SLEW: f64 = 16.0;
/// A deck that ngspice stops with a timestep too small is run once more with every step cap divided by
/// this. Such a stop is an accident of one step sequence: the AO21x1 deck of B to Y at 160 ps stopped at
/// its largest load, and ran cleanly with a cap of a twelfth, a twentieth or a thirty-second of the slew.
pub const RETRY_REFINE: f64 = 2.0;
pub(super) const START: f64 = 10e-12;
/// An output must be within this share of the supply of its rail before the next edge and at the end.
const SETTLED_SHARE: f64 = 0.01;
/// Largest relative difference between a window the deck computed and the one we compute from its slews.
/// The deck prints six significant digits.
const WINDOW_AGREEMENT: f64 = 1e-4;

/// What a delay deck prints for each load: the window it ran, then its results.
const WINDOW_MEASURES: [&str; 4] = ["cap", "settle", "t2", "stop"];
const RESULT_MEASURES: [&str; 10] = [
    "delay_a", "slew_a", "delay_b", "slew_b", "charge_a", "charge_b", "internal_a", "internal_b", "settled_a", "settled_b",
];

/// Step cap and times of one load's transient: the input rises at START, falls at `t2`, and the run ends at `stop`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoadWindow {
    pub cap: f64,
    pub settle: f64,
    pub t2: f64,
    pub stop: f64,
}

// load windows

impl CellSetup {
    fn times(&self, slew: f64, cap: f64, settle: f64) -> LoadWindow {
        let ramp = self.longest_ramp(slew);
        let t2 = START + ramp + settle;
        LoadWindow { cap, settle, t2, stop: t2 + ramp + settle }
    }

    /// Window of the first, lightest load of a sweep, from the input ramp and the load. `refine`
    /// divides the step cap, 1 for a deck's own run and RETRY_REFINE for its retry.
    pub fn first_window(&self, slew: f64, refine: f64) -> LoadWindow {
        let ramp = self.longest_ramp(slew);
        let load = self.grid.index_2[0];
        let largest = self.grid.index_2.iter().cloned().fold(f64::MIN, f64::max);
        let settle = SETTLE_FLOOR + 0.5 * ramp + SETTLE_AT_LARGEST_LOAD * load / largest;
        let cap = ((ramp / 16.0).min(settle / 250.0) / refine).max(0.05e-12);
        self.times(slew, cap, settle)
    }

    /// Window of a later load from the output slews `[a, b]` measured at the previous load.
    /// The cap takes the smaller slew and the settling the larger.
    pub fn next_window(&self, slew: f64, previous: [f64; 2], load_ratio: f64, refine: f64) -> LoadWindow {
        let ramp = self.longest_ramp(slew);
        let cap = previous[0].min(previous[1]) / (STEPS_PER_SLEW * refine);
        let settle = SETTLE_FLOOR + 0.5 * ramp + SETTLE_SLEWS * previous[0].max(previous[1]) * load_ratio;
        self.times(slew, cap, settle)
    }
}

// deck

impl CellSetup {
    fn delay_label(&self, pin: &str, state_index: usize, slew: f64) -> String {
        format!("{} delay {} state {} slew {}", self.cell, pin, state_index, slew)
    }

    pub fn delay_job(&self, pin: &str, state_index: usize, state: &SideState, slew: f64) -> Result<Job> {
        let (deck, measures) = self.delay_deck(pin, state, slew, 1.0)?;
        let (retry, _) = self.delay_deck(pin, state, slew, RETRY_REFINE)?;
        Ok(Job {
            label: self.delay_label(pin, state_index, slew),
            deck,
            includes: self.includes(),
            measures,
            outputs: vec![],
            retry: Some(retry),
        })
    }

    fn delay_deck(&self, pin: &str, state: &SideState, slew: f64, refine: f64) -> Result<(String, Vec<String>)> {
        let h = &self.header;
        let vdd = self.vdd();
        let rising = |pct: f64| vdd * pct / 100.0;
        let (edge_a, edge_b) = match state.sense {
            Sense::PositiveUnate => ("rise", "fall"),
            Sense::NegativeUnate => ("fall", "rise"),
        };
        let output_mid = |edge: &str| {
            if edge == "rise" {
                rising(h.output_threshold_pct_rise)
            } else {
                rising(h.output_threshold_pct_fall)
            }
        };
        let slew_points = |edge: &str| {
            if edge == "rise" {
                (rising(h.slew_lower_threshold_pct_rise), rising(h.slew_upper_threshold_pct_rise))
            } else {
                (rising(h.slew_upper_threshold_pct_fall), rising(h.slew_lower_threshold_pct_fall))
            }
        };

        let (ramp_rise, ramp_fall) = (self.ramp(slew, true), self.ramp(slew, false));
        let ramp = ramp_rise.max(ramp_fall);
        let (slew_a_start, slew_a_end) = slew_points(edge_a);
        let (slew_b_start, slew_b_end) = slew_points(edge_b);
        let mut loads = String::new();
        let mut measures = Vec::new();
        for (index, load) in self.grid.index_2.iter().enumerate() {
            // the first load's window comes from the input ramp, later ones from the slews just measured
            let window = if index == 0 {
                let first = self.first_window(slew, refine);
                fill(
                    deck::DELAY_WINDOW_FIRST,
                    &[("index", "0".into()), ("max_step", spice(first.cap)), ("settle", spice(first.settle))],
                )?
            } else {
                fill(
                    deck::DELAY_WINDOW_NEXT,
                    &[
                        ("index", index.to_string()),
                        ("previous", (index - 1).to_string()),
                        ("steps_per_slew", format!("{}", STEPS_PER_SLEW * refine)),
                        ("settle_base", spice(SETTLE_FLOOR + 0.5 * ramp)),
                        ("settle_slews", format!("{SETTLE_SLEWS}")),
                        ("load_ratio", spice(load / self.grid.index_2[index - 1])),
                    ],
                )?
            };
            loads.push_str(&fill(
                deck::DELAY_LOAD,
                &[
                    ("window", window.trim_end().to_string()),
                    ("edge_end", spice(START + ramp)),
                    ("ramp", spice(ramp)),
                    ("load", spice(load * h.capacitive_load_unit)),
                    ("t1", spice(START)),
                    ("index", index.to_string()),
                    ("pin", pin.to_lowercase()),
                    ("output", self.output.to_lowercase()),
                    ("input_rise", spice(rising(h.input_threshold_pct_rise))),
                    ("input_fall", spice(rising(h.input_threshold_pct_fall))),
                    ("output_a", spice(output_mid(edge_a))),
                    ("output_b", spice(output_mid(edge_b))),
                    ("edge_a", edge_a.into()),
                    ("edge_b", edge_b.into()),
                    ("slew_a_start", spice(slew_a_start)),
                    ("slew_a_end", spice(slew_a_end)),
                    ("slew_b_start", spice(slew_b_start)),
                    ("slew_b_end", spice(slew_b_end)),
                ],
            )?);
            for name in WINDOW_MEASURES.iter().chain(&RESULT_MEASURES) {
                measures.push(format!("{name}_{index}"));
            }
        }
        let mut values = self.pin_values(pin, state, slew);
        values.extend([("ramp_fall", spice(ramp_fall)), ("loads", loads)]);
        values.extend([
            ("rise_1", spice(START + 0.25 * ramp_rise)),
            ("rise_2", spice(START + 0.5 * ramp_rise)),
            ("rise_3", spice(START + 0.75 * ramp_rise)),
            ("fall_1", spice(0.25 * ramp_fall)),
            ("fall_2", spice(0.5 * ramp_fall)),
            ("fall_3", spice(0.75 * ramp_fall)),
            ("level_1", spice(0.25 * vdd)),
            ("level_2", spice(0.5 * vdd)),
            ("level_3", spice(0.75 * vdd)),
        ]);
        Ok((fill(deck::DELAY, &values)?, measures))
    }
}

// measurements

impl CellSetup {
    /// Reads one slew row of a side state from its delay run, checking that the output settled.
    pub fn delay_row(
        &self,
        outcome: &Outcome,
        label: &str,
        pin: &str,
        state: &SideState,
        slew: f64,
        supply: &[f64],
    ) -> Result<(Vec<[f64; 2]>, Vec<[f64; 2]>, Vec<[f64; 2]>)> {
        let h = &self.header;
        let vdd = self.vdd();
        let get = |name: &str| -> Result<f64> {
            outcome
                .measures
                .get(name)
                .copied()
                .ok_or_else(|| Error(format!("{label}: measurement {name} did not come back")))
        };
        let (rail_a, rail_b) = match state.sense {
            Sense::PositiveUnate => (vdd, 0.0),
            Sense::NegativeUnate => (0.0, vdd),
        };
        let mut delays = Vec::new();
        let mut slews = Vec::new();
        let mut energies = Vec::new();
        // the input is high through window a and low through window b
        let leakage_a = self.supply_current(supply, pin, true, state)?;
        let leakage_b = self.supply_current(supply, pin, false, state)?;
        let ramp = self.longest_ramp(slew);
        let refine = if outcome.retried { RETRY_REFINE } else { 1.0 };
        let mut previous: Option<[f64; 2]> = None;
        for (index, load) in self.grid.index_2.iter().enumerate() {
            let ran = LoadWindow {
                cap: get(&format!("cap_{index}"))?,
                settle: get(&format!("settle_{index}"))?,
                t2: get(&format!("t2_{index}"))?,
                stop: get(&format!("stop_{index}"))?,
            };
            let expected = match previous {
                None => self.first_window(slew, refine),
                Some(slews) => self.next_window(slew, slews, load / self.grid.index_2[index - 1], refine),
            };
            check_window(&ran, &expected).map_err(|e| Error(format!("{label}: load {load}: {e}")))?;
            let LoadWindow { settle, t2, stop, .. } = ran;

            for (which, rail, at) in [("a", rail_a, t2), ("b", rail_b, stop)] {
                let settled = get(&format!("settled_{which}_{index}"))?;
                if (settled - rail).abs() > SETTLED_SHARE * vdd {
                    fail!(
                        "{label}: output is at {settled:.4} V at {:.1} ps with load {load}, not settled to {rail} V",
                        at / 1e-12
                    );
                }
            }
            let delay_a = get(&format!("delay_a_{index}"))?;
            let delay_b = get(&format!("delay_b_{index}"))?;
            let slew_a = get(&format!("slew_a_{index}"))?;
            let slew_b = get(&format!("slew_b_{index}"))?;
            for (name, value) in [("delay_a", delay_a), ("delay_b", delay_b), ("slew_a", slew_a), ("slew_b", slew_b)] {
                if !(value > -ramp && value < ramp + settle) {
                    fail!("{label}: {name}_{index} = {value:e} s lies outside the run's window");
                }
                if name.starts_with("slew") && value <= 0.0 {
                    fail!("{label}: {name}_{index} = {value:e} s is not a slew");
                }
            }
            previous = Some([slew_a, slew_b]);

            let to_time = |seconds: f64| seconds / h.time_unit;
            let to_slew = |seconds: f64| seconds / h.time_unit / h.slew_derate_from_library;
            // energy in capacitive_load_unit times a volt squared, fJ for the kit's units
            let energy_unit = h.capacitive_load_unit;
            // On the edge that charges the load, the load's current is taken off the supply's at every
            // time point. Taking C V^2 off the integral instead left the integration error of the whole
            // load current in a small difference. Leakage comes from the DC run of the state after the
            // edge, because the supply current at the end of a window still carries the edge's tail. The
            // supply's bias is taken off with it.
            let energy = |which: &str, window: f64, charges_load: bool| -> Result<f64> {
                let charge = if charges_load { "internal" } else { "charge" };
                let supplied = -vdd * get(&format!("{charge}_{which}_{index}"))?;
                let leakage = vdd * (if which == "a" { leakage_a } else { leakage_b } + SUPPLY_BIAS) * window;
                Ok((supplied - leakage) / energy_unit)
            };
            let window_a = t2 - START;
            let window_b = stop - t2;
            // [rise, fall] of the output
            let (delay, slew_pair, energy_pair) = match state.sense {
                Sense::PositiveUnate => (
                    [to_time(delay_a), to_time(delay_b)],
                    [to_slew(slew_a), to_slew(slew_b)],
                    [energy("a", window_a, true)?, energy("b", window_b, false)?],
                ),
                Sense::NegativeUnate => (
                    [to_time(delay_b), to_time(delay_a)],
                    [to_slew(slew_b), to_slew(slew_a)],
                    [energy("b", window_b, true)?, energy("a", window_a, false)?],
                ),
            };
            delays.push(delay);
            slews.push(slew_pair);
            energies.push(energy_pair);
        }
        Ok((delays, slews, energies))
    }
}

/// Compares the window a deck ran with the one its previous load's slews give.
pub fn check_window(ran: &LoadWindow, expected: &LoadWindow) -> std::result::Result<(), String> {
    for (name, ran, expected) in [
        ("step cap", ran.cap, expected.cap),
        ("settling time", ran.settle, expected.settle),
        ("second edge", ran.t2, expected.t2),
        ("stop time", ran.stop, expected.stop),
    ] {
        if !(ran.is_finite() && ran > 0.0) || (ran - expected).abs() > WINDOW_AGREEMENT * expected.abs() {
            return Err(format!("the deck ran a {name} of {ran:e} s, and its previous load gives {expected:e} s"));
        }
    }
    Ok(())
}
