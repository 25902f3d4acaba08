use std::path::{Path, PathBuf};

use crate::deck::{self, fill, spice};
use crate::kit::{self, Direction, Grid, Header, Kit};
use crate::liberty::{self, InputPin, InternalPower, Leakage, OutputPin, Sense, Table, Timing};
use crate::logic::{self, PinArcs, SideState, TruthTable};
use crate::kit::netlist::{self, CellNetlist};
use crate::pool::{Job, Outcome, Pool};
use crate::tables::{self, EdgeTables};
use crate::{fail, Error, Result};

/// Output settling allowed for the largest load of the cell's grid, scaled down with the load.
/// Only the first load of a sweep uses it, because later loads follow the measured slew.
const SETTLE_AT_LARGEST_LOAD: f64 = 2.0e-9;
const SETTLE_FLOOR: f64 = 50e-12;
/// Settling after an edge in output slews, counted on the previous load's slew scaled by the load ratio.
/// A first-order output needs about 2.1 slews (10 to 90 %) to come within 1 % of its rail.
const SETTLE_SLEWS: f64 = 4.0;
/// Steps per output slew, which sets the step cap of every load after the first.
const STEPS_PER_SLEW: f64 = 16.0;
const START: f64 = 10e-12;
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

/// Truth table of a cell with its leakage, and the DC current drawn from VDD in each input vector.
#[derive(Debug, Clone)]
pub struct TruthRun {
    pub table: TruthTable,
    pub leakage: Vec<Leakage>,
    /// amperes, indexed by input vector with the first input as the lowest bit
    pub supply: Vec<f64>,
}

/// One cell of one flavour, with everything read from the kit.
#[derive(Debug, Clone)]
pub struct CellSetup {
    pub cell: String,
    pub kit: Kit,
    pub header: Header,
    pub grid: Grid,
    pub area: f64,
    pub inputs: Vec<String>,
    pub output: String,
    pub netlist: CellNetlist,
    /// the netlist file written for this view, which decks include
    pub netlist_path: PathBuf,
}

pub fn setup(cell: &str, kit: &Kit, view_dir: &Path) -> Result<CellSetup> {
    let liberty_path = kit::liberty_for(kit, cell)?;
    let header = kit::read_header(&liberty_path)?;
    let grid = kit::read_grid(&liberty_path, cell)?;
    let abstract_view = kit::read_abstract(&kit.lef, cell)?;
    let netlist = netlist::read(&kit.netlist, cell)?;

    let is_supply = |name: &str| name == "VDD" || name == "VSS";
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for port in &netlist.ports {
        if is_supply(port) {
            continue;
        }
        let Some((_, direction)) = abstract_view.pins.iter().find(|(name, _)| name == port) else {
            fail!("{}: cell {} has no pin {} that its netlist has", kit.lef.display(), cell, port);
        };
        match direction {
            Direction::Input => inputs.push(port.clone()),
            Direction::Output => outputs.push(port.clone()),
            Direction::Inout => fail!("{}: cell {} pin {} is inout", kit.lef.display(), cell, port),
        }
    }
    if outputs.len() != 1 {
        fail!("{}: cell {} has {} outputs, and one is supported", kit.lef.display(), cell, outputs.len());
    }
    for (pin, _) in &abstract_view.pins {
        if !netlist.ports.contains(pin) {
            fail!("{}: cell {} pin {} is not a port of its netlist", kit.netlist.display(), cell, pin);
        }
    }

    let netlist_path = view_dir.join(format!("{cell}.sp"));
    crate::error::write_atomic(&netlist_path, netlist.render(&kit.netlist).as_bytes())?;
    crate::error::write_atomic(&view_dir.join(format!("{cell}.devices.tsv")), netlist.device_map().as_bytes())?;
    // decks run in their own folders, so they include the netlist by its absolute path
    let netlist_path = std::fs::canonicalize(&netlist_path).map_err(|e| crate::error::io_error(&netlist_path, e))?;

    Ok(CellSetup {
        cell: cell.to_string(),
        kit: kit.clone(),
        header,
        grid,
        area: abstract_view.area(),
        inputs,
        output: outputs.remove(0),
        netlist,
        netlist_path,
    })
}

impl CellSetup {
    fn includes(&self) -> Vec<PathBuf> {
        vec![self.kit.models.clone(), self.kit.osdi.clone(), self.netlist_path.clone()]
    }

    fn ports(&self) -> String {
        self.netlist.ports.iter().map(|p| p.to_lowercase()).collect::<Vec<_>>().join(" ")
    }

    fn common(&self) -> Vec<(&'static str, String)> {
        vec![
            ("cell", self.cell.clone()),
            ("temp", format!("{}", self.header.temperature)),
            ("models", self.kit.models.display().to_string()),
            ("netlist", self.netlist_path.display().to_string()),
            ("vdd", format!("{}", self.header.voltage)),
            ("ports", self.ports()),
        ]
    }

    fn vdd(&self) -> f64 {
        self.header.voltage
    }

    /// Seconds of input ramp from rail to rail for a table slew, by the thresholds of that edge.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let h = &self.header;
        let share = if rising {
            (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0
        } else {
            (h.slew_upper_threshold_pct_fall - h.slew_lower_threshold_pct_fall) / 100.0
        };
        slew * h.time_unit * h.slew_derate_from_library / share
    }

    /// The longer of the two input ramps, which sets the run's windows.
    fn longest_ramp(&self, slew: f64) -> f64 {
        self.ramp(slew, true).max(self.ramp(slew, false))
    }

    fn times(&self, slew: f64, cap: f64, settle: f64) -> LoadWindow {
        let ramp = self.longest_ramp(slew);
        let t2 = START + ramp + settle;
        LoadWindow { cap, settle, t2, stop: t2 + ramp + settle }
    }

    /// Window of the first, lightest load of a sweep, from the input ramp and the load.
    pub fn first_window(&self, slew: f64) -> LoadWindow {
        let ramp = self.longest_ramp(slew);
        let load = self.grid.index_2[0];
        let largest = self.grid.index_2.iter().cloned().fold(f64::MIN, f64::max);
        let settle = SETTLE_FLOOR + 0.5 * ramp + SETTLE_AT_LARGEST_LOAD * load / largest;
        let cap = (ramp / 16.0).min(settle / 250.0).max(0.05e-12);
        self.times(slew, cap, settle)
    }

    /// Window of a later load from the output slews `[a, b]` measured at the previous load.
    /// The cap takes the smaller slew and the settling the larger.
    pub fn next_window(&self, slew: f64, previous: [f64; 2], load_ratio: f64) -> LoadWindow {
        let ramp = self.longest_ramp(slew);
        let cap = previous[0].min(previous[1]) / STEPS_PER_SLEW;
        let settle = SETTLE_FLOOR + 0.5 * ramp + SETTLE_SLEWS * previous[0].max(previous[1]) * load_ratio;
        self.times(slew, cap, settle)
    }

    pub fn truth_job(&self) -> Result<Job> {
        let width = self.inputs.len();
        let sources = self
            .inputs
            .iter()
            .map(|pin| format!("V{pin} {} 0 dc 0", pin.to_lowercase()))
            .collect::<Vec<_>>()
            .join("\n");
        // leakage is the power of every source, the input drivers' gate leakage included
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
                    ("input_power", input_power.clone()),
                ],
            )?);
            measures.push(format!("out_{vector}"));
            measures.push(format!("leakage_{vector}"));
            measures.push(format!("supply_{vector}"));
        }
        let mut values = self.common();
        values.push(("sources", sources));
        values.push(("vectors", vectors));
        Ok(Job {
            label: format!("{} truth table", self.cell),
            deck: fill(deck::TRUTH, &values)?,
            includes: self.includes(),
            measures,
            outputs: vec![],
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
            let levels: Vec<(String, bool)> = self
                .inputs
                .iter()
                .enumerate()
                .map(|(bit, pin)| (pin.clone(), vector & (1 << bit) != 0))
                .collect();
            let value = watts / self.header.leakage_power_unit;
            total += value;
            written.push(Leakage { when: Some(logic::condition(&levels)), value });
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

    fn vector_name(&self, vector: usize) -> String {
        self.inputs
            .iter()
            .enumerate()
            .map(|(bit, pin)| format!("{pin}={}", (vector >> bit) & 1))
            .collect::<Vec<_>>()
            .join(" ")
    }

    fn side_sources(&self, pin: &str, state: &SideState) -> String {
        state
            .levels
            .iter()
            .filter(|(name, _)| name != pin)
            .map(|(name, high)| {
                format!("V{name} {} 0 dc {}", name.to_lowercase(), if *high { self.vdd() } else { 0.0 })
            })
            .collect::<Vec<_>>()
            .join("\n")
    }

    fn delay_label(&self, pin: &str, state_index: usize, slew: f64) -> String {
        format!("{} delay {} state {} slew {}", self.cell, pin, state_index, slew)
    }

    pub fn delay_job(&self, pin: &str, state_index: usize, state: &SideState, slew: f64) -> Result<Job> {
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
                let first = self.first_window(slew);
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
                        ("steps_per_slew", format!("{STEPS_PER_SLEW}")),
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
        let mut values = self.common();
        values.extend([
            ("pin", pin.to_lowercase()),
            ("output", self.output.to_lowercase()),
            ("state", logic::condition(&state.levels)),
            ("slew", format!("{slew}")),
            ("t1", spice(START)),
            ("t1_end", spice(START + ramp_rise)),
            ("ramp_fall", spice(ramp_fall)),
            ("sources", self.side_sources(pin, state)),
            ("loads", loads),
        ]);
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
        Ok(Job {
            label: self.delay_label(pin, state_index, slew),
            deck: fill(deck::DELAY, &values)?,
            includes: self.includes(),
            measures,
            outputs: vec![],
        })
    }

    pub fn capacitance_job(&self, pin: &str, state: &SideState) -> Result<Job> {
        let slew = self.grid.index_1[0];
        let load = self.grid.index_2[0];
        let ramp = self.longest_ramp(slew);
        let LoadWindow { t2, stop, .. } = self.first_window(slew);
        let mut values = self.common();
        values.extend([
            ("pin", pin.to_lowercase()),
            ("output", self.output.to_lowercase()),
            ("state", logic::condition(&state.levels)),
            ("slew", format!("{slew}")),
            ("t1", spice(START)),
            ("t1_end", spice(START + self.ramp(slew, true))),
            ("t2", spice(t2)),
            ("t2_end", spice(t2 + self.ramp(slew, false))),
            ("stop", spice(stop)),
            ("max_step", spice((ramp / 16.0).max(0.05e-12))),
            ("load", spice(load * self.header.capacitive_load_unit)),
            ("sources", self.side_sources(pin, state)),
        ]);
        Ok(Job {
            label: format!("{} capacitance {}", self.cell, pin),
            deck: fill(deck::CAPACITANCE, &values)?,
            includes: self.includes(),
            measures: vec!["charge_rise".into(), "charge_fall".into()],
            outputs: vec![],
        })
    }
}

/// Measured tables of one side state: both output edges and the internal energy of each.
#[derive(Debug, Clone)]
pub struct StateTables {
    pub rise: EdgeTables,
    pub fall: EdgeTables,
    pub rise_energy: Vec<Vec<f64>>,
    pub fall_energy: Vec<Vec<f64>>,
}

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
        let mut previous: Option<[f64; 2]> = None;
        for (index, load) in self.grid.index_2.iter().enumerate() {
            let ran = LoadWindow {
                cap: get(&format!("cap_{index}"))?,
                settle: get(&format!("settle_{index}"))?,
                t2: get(&format!("t2_{index}"))?,
                stop: get(&format!("stop_{index}"))?,
            };
            let expected = match previous {
                None => self.first_window(slew),
                Some(slews) => self.next_window(slew, slews, load / self.grid.index_2[index - 1]),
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
            // edge, because the supply current at the end of a window still carries the edge's tail.
            let energy = |which: &str, window: f64, charges_load: bool| -> Result<f64> {
                let charge = if charges_load { "internal" } else { "charge" };
                let supplied = -vdd * get(&format!("{charge}_{which}_{index}"))?;
                let leakage = vdd * if which == "a" { leakage_a } else { leakage_b } * window;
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

/// Plan of one cell's arc runs, in the order the jobs were listed.
pub struct ArcPlan {
    pub arcs: Vec<PinArcs>,
    /// (pin index, state index, slew index) of each delay job
    pub delay_jobs: Vec<(usize, usize, usize)>,
    pub capacitance_jobs: Vec<usize>,
}

pub fn plan_arcs(setup: &CellSetup, table: &TruthTable, jobs: &mut Vec<Job>) -> Result<ArcPlan> {
    let arcs = table.arcs();
    let mut delay_jobs = Vec::new();
    let mut capacitance_jobs = Vec::new();
    for (pin_index, arc) in arcs.iter().enumerate() {
        for (state_index, state) in arc.states.iter().enumerate() {
            for (slew_index, slew) in setup.grid.index_1.iter().enumerate() {
                jobs.push(setup.delay_job(&arc.pin, state_index, state, *slew)?);
                delay_jobs.push((pin_index, state_index, slew_index));
            }
        }
    }
    for (pin_index, arc) in arcs.iter().enumerate() {
        jobs.push(setup.capacitance_job(&arc.pin, &arc.states[0])?);
        capacitance_jobs.push(pin_index);
    }
    for pin in &setup.inputs {
        if !arcs.iter().any(|arc| &arc.pin == pin) {
            fail!("{}: input {} has no side state in which the output follows it", setup.cell, pin);
        }
    }
    Ok(ArcPlan { arcs, delay_jobs, capacitance_jobs })
}

/// One timing group of a pin: the side states of one sense, and its `when` where the pin has both senses.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub sense: Sense,
    pub members: Vec<usize>,
    pub when: Option<String>,
}

/// Groups a pin's side states by sense. A pin of one sense gets one group with no `when`, whose
/// tables take the slowest state at each point; a non-unate pin gets a group per sense with its `when`.
pub fn timing_groups(arc: &PinArcs) -> Vec<TimingGroup> {
    let mut senses: Vec<Sense> = Vec::new();
    for state in &arc.states {
        if !senses.contains(&state.sense) {
            senses.push(state.sense);
        }
    }
    senses
        .iter()
        .map(|sense| {
            let members: Vec<usize> = (0..arc.states.len()).filter(|&i| arc.states[i].sense == *sense).collect();
            let when = (senses.len() > 1).then(|| {
                members
                    .iter()
                    .map(|&i| {
                        let condition = logic::condition(&arc.states[i].levels);
                        if members.len() > 1 { format!("({condition})") } else { condition }
                    })
                    .collect::<Vec<_>>()
                    .join(" | ")
            });
            TimingGroup { sense: *sense, members, when }
        })
        .collect()
}

fn table(grid: &Grid, values: Vec<Vec<f64>>) -> Table {
    Table { index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), values }
}

/// Builds the Liberty cell from the outcomes of its planned jobs.
pub fn assemble(
    setup: &CellSetup,
    truth: TruthRun,
    plan: &ArcPlan,
    jobs: &[Job],
    outcomes: &[Outcome],
) -> Result<liberty::Cell> {
    let empty = || StateTables {
        rise: EdgeTables { delay: vec![], transition: vec![] },
        fall: EdgeTables { delay: vec![], transition: vec![] },
        rise_energy: vec![],
        fall_energy: vec![],
    };
    let mut states: Vec<Vec<StateTables>> =
        plan.arcs.iter().map(|arc| arc.states.iter().map(|_| empty()).collect()).collect();

    // plan_arcs lists each state's slews in index order, so rows are appended in table order
    let delay_count = plan.delay_jobs.len();
    for (position, (pin_index, state_index, slew_index)) in plan.delay_jobs.iter().enumerate() {
        let state = &plan.arcs[*pin_index].states[*state_index];
        let slew = setup.grid.index_1[*slew_index];
        let pin = &plan.arcs[*pin_index].pin;
        let (delays, slews, energies) =
            setup.delay_row(&outcomes[position], &jobs[position].label, pin, state, slew, &truth.supply)?;
        let tables_of_state = &mut states[*pin_index][*state_index];
        if tables_of_state.rise.delay.len() != *slew_index {
            fail!("{}: delay runs of pin {} are out of slew order", setup.cell, plan.arcs[*pin_index].pin);
        }
        tables_of_state.rise.delay.push(delays.iter().map(|d| d[0]).collect());
        tables_of_state.fall.delay.push(delays.iter().map(|d| d[1]).collect());
        tables_of_state.rise.transition.push(slews.iter().map(|d| d[0]).collect());
        tables_of_state.fall.transition.push(slews.iter().map(|d| d[1]).collect());
        tables_of_state.rise_energy.push(energies.iter().map(|d| d[0]).collect());
        tables_of_state.fall_energy.push(energies.iter().map(|d| d[1]).collect());
    }

    let mut timing = Vec::new();
    let mut internal_power = Vec::new();
    for (pin_index, arc) in plan.arcs.iter().enumerate() {
        let measured = &states[pin_index];
        for group in timing_groups(arc) {
            let rise: Vec<EdgeTables> = group.members.iter().map(|&i| measured[i].rise.clone()).collect();
            let fall: Vec<EdgeTables> = group.members.iter().map(|&i| measured[i].fall.clone()).collect();
            let label = |edge: &str| format!("{} pin {} output {}", setup.cell, arc.pin, edge);
            let (rise, _) = tables::slowest(&rise).map_err(|e| Error(format!("{}: {}", label("rise"), e)))?;
            let (fall, _) = tables::slowest(&fall).map_err(|e| Error(format!("{}: {}", label("fall"), e)))?;
            timing.push(Timing {
                related_pin: arc.pin.clone(),
                sense: group.sense,
                when: group.when,
                cell_rise: table(&setup.grid, rise.delay),
                cell_fall: table(&setup.grid, fall.delay),
                rise_transition: table(&setup.grid, rise.transition),
                fall_transition: table(&setup.grid, fall.transition),
            });
        }
        let rise_energy: Vec<Vec<Vec<f64>>> = measured.iter().map(|m| m.rise_energy.clone()).collect();
        let fall_energy: Vec<Vec<Vec<f64>>> = measured.iter().map(|m| m.fall_energy.clone()).collect();
        internal_power.push(InternalPower {
            related_pin: arc.pin.clone(),
            rise_power: table(&setup.grid, tables::largest(&rise_energy)?),
            fall_power: table(&setup.grid, tables::largest(&fall_energy)?),
        });
    }

    let mut inputs = Vec::new();
    for pin in &setup.inputs {
        let position = plan
            .capacitance_jobs
            .iter()
            .position(|&p| &plan.arcs[p].pin == pin)
            .ok_or_else(|| Error(format!("{}: no capacitance run for pin {}", setup.cell, pin)))?;
        let index = delay_count + position;
        let (rise, fall) = setup.capacitance(&outcomes[index], &jobs[index].label)?;
        inputs.push(InputPin {
            name: pin.clone(),
            rise_capacitance: rise,
            fall_capacitance: fall,
            max_transition: *setup.grid.index_1.last().expect("grid"),
        });
    }

    Ok(liberty::Cell {
        name: setup.cell.clone(),
        area: setup.area,
        inputs,
        output: OutputPin {
            name: setup.output.clone(),
            function: truth.table.function(),
            max_capacitance: *setup.grid.index_2.last().expect("grid"),
            timing,
            internal_power,
        },
        leakage: truth.leakage,
    })
}

/// Run counts of one view: every run, and the delay runs alone, whose cost the budget is set on.
#[derive(Debug, Clone, Default)]
pub struct ViewCounts {
    pub all: crate::pool::Counts,
    pub delay: crate::pool::Counts,
    /// arcs and side states, each a delay run per input slew
    pub arc_states: usize,
    pub slews: usize,
}

/// Runs every cell of one flavour at the fresh view and returns the Liberty cells.
pub fn characterise_view(
    cells: &[String],
    kit: &Kit,
    view_dir: &Path,
    pool: &Pool,
) -> Result<(Vec<liberty::Cell>, Vec<CellSetup>, ViewCounts)> {
    let mut setups = Vec::new();
    for cell in cells {
        setups.push(setup(cell, kit, view_dir)?);
    }
    // one library holds cells from several kit files, whose headers must agree but for their names
    for other in setups.iter().skip(1) {
        let same = Header { library: setups[0].header.library.clone(), ..other.header.clone() };
        if same != setups[0].header {
            fail!(
                "kit Liberty headers of {} ({}) and {} ({}) differ in units, thresholds or conditions",
                setups[0].cell,
                setups[0].header.library,
                other.cell,
                other.header.library
            );
        }
    }

    let truth_jobs: Vec<Job> = setups.iter().map(|s| s.truth_job()).collect::<Result<_>>()?;
    let (truth_outcomes, first_counts) = pool.run(&truth_jobs)?;
    let mut truths = Vec::new();
    for (setup, outcome) in setups.iter().zip(&truth_outcomes) {
        truths.push(setup.truth_table(outcome)?);
    }

    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for (setup, truth) in setups.iter().zip(&truths) {
        let start = jobs.len();
        let plan = plan_arcs(setup, &truth.table, &mut jobs)?;
        plans.push((start, jobs.len(), plan));
    }
    let (outcomes, counts) = pool.run(&jobs)?;

    let mut delay = crate::pool::Counts::default();
    let mut arc_states = 0;
    for (setup, (start, _, plan)) in setups.iter().zip(&plans) {
        for outcome in &outcomes[*start..*start + plan.delay_jobs.len()] {
            if outcome.cached {
                delay.cached += 1;
            } else {
                delay.started += 1;
                delay.cpu_seconds += outcome.cpu_seconds;
            }
        }
        arc_states += plan.delay_jobs.len() / setup.grid.index_1.len();
    }

    let mut library_cells = Vec::new();
    for ((setup, truth), (start, end, plan)) in setups.iter().zip(truths).zip(&plans) {
        library_cells.push(assemble(setup, truth, plan, &jobs[*start..*end], &outcomes[*start..*end])?);
    }
    let all = crate::pool::Counts {
        started: first_counts.started + counts.started,
        cached: first_counts.cached + counts.cached,
        cpu_seconds: first_counts.cpu_seconds + counts.cpu_seconds,
    };
    let slews = setups.first().map_or(0, |s| s.grid.index_1.len());
    Ok((library_cells, setups, ViewCounts { all, delay, arc_states, slews }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(inputs: &[&str], f: impl Fn(&dyn Fn(usize) -> bool) -> bool) -> TruthTable {
        TruthTable {
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            output: "Y".into(),
            rows: (0..(1usize << inputs.len())).map(|v| f(&|bit: usize| v & (1 << bit) != 0)).collect(),
        }
    }

    #[test]
    fn xnor_gets_a_group_per_sense_with_its_when() {
        let xnor = table(&["A", "B"], |bit| bit(0) == bit(1));
        let arcs = xnor.arcs();
        let groups = timing_groups(&arcs[0]);
        assert_eq!(groups.len(), 2);
        assert_eq!(groups[0], TimingGroup { sense: Sense::NegativeUnate, members: vec![0], when: Some("!B".into()) });
        assert_eq!(groups[1], TimingGroup { sense: Sense::PositiveUnate, members: vec![1], when: Some("B".into()) });
        let groups = timing_groups(&arcs[1]);
        assert_eq!(groups[0].when.as_deref(), Some("!A"));
        assert_eq!(groups[1].when.as_deref(), Some("A"));
    }

    #[test]
    fn unate_pins_with_several_states_get_one_group_without_when() {
        let maji = table(&["A", "B", "C"], |bit| {
            let ones = (0..3).filter(|&i| bit(i)).count();
            ones < 2
        });
        for arc in maji.arcs() {
            let groups = timing_groups(&arc);
            assert_eq!(groups, vec![TimingGroup { sense: Sense::NegativeUnate, members: vec![0, 1], when: None }]);
        }

        let oai21 = table(&["A1", "A2", "B"], |bit| !((bit(0) || bit(1)) && bit(2)));
        let arcs = oai21.arcs();
        let b = arcs.iter().find(|a| a.pin == "B").unwrap();
        assert_eq!(timing_groups(b), vec![TimingGroup { sense: Sense::NegativeUnate, members: vec![0, 1, 2], when: None }]);
        let a1 = arcs.iter().find(|a| a.pin == "A1").unwrap();
        assert_eq!(timing_groups(a1)[0].members, vec![0]);
    }

    #[test]
    fn mixed_group_of_several_states_brackets_each_condition() {
        let arc = PinArcs {
            pin: "A".into(),
            states: vec![
                SideState { levels: vec![("B".into(), false), ("C".into(), false)], sense: Sense::NegativeUnate },
                SideState { levels: vec![("B".into(), true), ("C".into(), false)], sense: Sense::PositiveUnate },
                SideState { levels: vec![("B".into(), false), ("C".into(), true)], sense: Sense::NegativeUnate },
            ],
        };
        let groups = timing_groups(&arc);
        assert_eq!(groups[0].when.as_deref(), Some("(!B & !C) | (!B & C)"));
        assert_eq!(groups[1].when.as_deref(), Some("B & !C"));
    }
}
