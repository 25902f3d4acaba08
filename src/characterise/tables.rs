use crate::kit::Grid;
use crate::liberty::{self, InputPin, InternalPower, OutputPin, Table, Timing};
use crate::pool::{Job, Outcome};
use crate::{fail, Error, Result};

use super::arcs::{timing_groups, ArcPlan};
use super::capacitance::largest_capacitance;
use super::setup::CellSetup;
use super::truth::TruthRun;

/// Delay and output slew of one side state over the table, `[slew][load]`.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeTables {
    pub delay: Vec<Vec<f64>>,
    pub transition: Vec<Vec<f64>>,
}

/// Which side state gave each point of the delay and of the transition table.
#[derive(Debug, Clone, PartialEq)]
pub struct Taken {
    pub delay: Vec<Vec<usize>>,
    pub transition: Vec<Vec<usize>>,
}

/// At every point, the delay of the slowest side state and the largest output slew of any state.
/// STA reads one transition table for every state of a group, so the slew is picked on its own and
/// may come from a state other than the one that gave the delay.
pub fn slowest(states: &[EdgeTables]) -> Result<(EdgeTables, Taken)> {
    let Some(first) = states.first() else {
        fail!("no side state to choose from");
    };
    let rows = first.delay.len();
    let columns = first.delay.first().map_or(0, |r| r.len());
    for state in states {
        let shape_ok = state.delay.len() == rows
            && state.transition.len() == rows
            && state.delay.iter().chain(&state.transition).all(|r| r.len() == columns);
        if !shape_ok {
            fail!("side states have tables of different shapes");
        }
    }

    let mut result = EdgeTables { delay: vec![vec![0.0; columns]; rows], transition: vec![vec![0.0; columns]; rows] };
    let mut taken = Taken { delay: vec![vec![0; columns]; rows], transition: vec![vec![0; columns]; rows] };
    for i in 0..rows {
        for j in 0..columns {
            let (mut slowest_delay, mut largest_slew) = (0, 0);
            for (index, state) in states.iter().enumerate() {
                if !state.delay[i][j].is_finite() || !state.transition[i][j].is_finite() {
                    fail!("side state {index} has no value at point ({i}, {j})");
                }
                if state.delay[i][j] > states[slowest_delay].delay[i][j] {
                    slowest_delay = index;
                }
                if state.transition[i][j] > states[largest_slew].transition[i][j] {
                    largest_slew = index;
                }
            }
            result.delay[i][j] = states[slowest_delay].delay[i][j];
            result.transition[i][j] = states[largest_slew].transition[i][j];
            taken.delay[i][j] = slowest_delay;
            taken.transition[i][j] = largest_slew;
        }
    }
    Ok((result, taken))
}

/// Element-wise largest value over side states, for internal energy.
pub fn largest(tables: &[Vec<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
    let Some(first) = tables.first() else {
        fail!("no side state to choose from");
    };
    let mut result = first.clone();
    for table in &tables[1..] {
        if table.len() != result.len() || table.iter().zip(&result).any(|(a, b)| a.len() != b.len()) {
            fail!("side states have tables of different shapes");
        }
        for (row, other) in result.iter_mut().zip(table) {
            for (value, candidate) in row.iter_mut().zip(other) {
                if !candidate.is_finite() {
                    fail!("a side state has a value that is not a number");
                }
                if *candidate > *value {
                    *value = *candidate;
                }
            }
        }
    }
    Ok(result)
}

/// Measured tables of one side state: both output edges and the internal energy of each.
#[derive(Debug, Clone)]
pub struct StateTables {
    pub rise: EdgeTables,
    pub fall: EdgeTables,
    pub rise_energy: Vec<Vec<f64>>,
    pub fall_energy: Vec<Vec<f64>>,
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
    outcomes: &[&Outcome],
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
            setup.delay_row(outcomes[position], &jobs[position].label, pin, state, slew, &truth.supply)?;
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
            let (rise, _) = slowest(&rise).map_err(|e| Error(format!("{}: {}", label("rise"), e)))?;
            let (fall, _) = slowest(&fall).map_err(|e| Error(format!("{}: {}", label("fall"), e)))?;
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
            rise_power: table(&setup.grid, largest(&rise_energy)?),
            fall_power: table(&setup.grid, largest(&fall_energy)?),
        });
    }

    let mut inputs = Vec::new();
    for pin in &setup.inputs {
        let mut states = Vec::new();
        for (position, (pin_index, _)) in plan.capacitance_jobs.iter().enumerate() {
            if &plan.arcs[*pin_index].pin == pin {
                let index = delay_count + position;
                states.push(setup.capacitance(outcomes[index], &jobs[index].label)?);
            }
        }
        if states.is_empty() {
            fail!("{}: no capacitance run for pin {}", setup.cell, pin);
        }
        let (rise, fall) = largest_capacitance(&states)?;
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

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(delay: [[f64; 2]; 2], transition: [[f64; 2]; 2]) -> EdgeTables {
        EdgeTables {
            delay: delay.iter().map(|r| r.to_vec()).collect(),
            transition: transition.iter().map(|r| r.to_vec()).collect(),
        }
    }

    #[test]
    fn slowest_takes_each_point_from_its_own_state_in_both_orders() {
        let a = edge([[10.0, 21.0], [30.0, 40.0]], [[1.0, 2.0], [3.0, 4.0]]);
        let b = edge([[11.0, 20.0], [30.5, 39.0]], [[5.0, 6.0], [7.0, 8.0]]);
        for (states, flip) in [(vec![a.clone(), b.clone()], false), (vec![b.clone(), a.clone()], true)] {
            let (picked, taken) = slowest(&states).unwrap();
            assert_eq!(picked.delay, vec![vec![11.0, 21.0], vec![30.5, 40.0]]);
            assert_eq!(picked.transition, vec![vec![5.0, 6.0], vec![7.0, 8.0]]);
            let b_index = if flip { 0 } else { 1 };
            assert_eq!(taken.delay, vec![vec![b_index, 1 - b_index], vec![b_index, 1 - b_index]]);
            assert_eq!(taken.transition, vec![vec![b_index; 2]; 2]);
        }
    }

    #[test]
    fn slowest_fails_on_missing_value_and_shape() {
        let a = edge([[1.0, f64::NAN], [1.0, 1.0]], [[1.0, 1.0], [1.0, 1.0]]);
        assert!(slowest(&[a]).is_err());
        let full = edge([[1.0, 1.0], [1.0, 1.0]], [[1.0, 1.0], [1.0, 1.0]]);
        let no_slew = edge([[2.0, 2.0], [2.0, 2.0]], [[0.5, 0.5], [f64::NAN, 0.5]]);
        assert!(slowest(&[full.clone(), no_slew.clone()]).is_err());
        assert!(slowest(&[no_slew, full.clone()]).is_err());
        let short = EdgeTables { delay: vec![vec![1.0]], transition: vec![vec![1.0]] };
        assert!(slowest(&[full, short]).is_err());
        assert!(slowest(&[]).is_err());
    }

    // the delay table alone has the shape of the first state's
    #[test]
    fn slowest_fails_on_a_transition_table_of_other_rows() {
        let full = edge([[1.0, 1.0], [1.0, 1.0]], [[1.0, 1.0], [1.0, 1.0]]);
        let short = EdgeTables { delay: full.delay.clone(), transition: vec![vec![2.0, 2.0]] };
        let long = EdgeTables { delay: full.delay.clone(), transition: vec![vec![2.0, 2.0]; 3] };
        for other in [short, long] {
            for states in [vec![full.clone(), other.clone()], vec![other.clone(), full.clone()]] {
                let error = slowest(&states).unwrap_err().to_string();
                assert!(error.contains("different shapes"), "{error}");
            }
        }
    }

    #[test]
    fn largest_in_both_orders() {
        let a = vec![vec![1.0, -2.0]];
        let b = vec![vec![0.5, -1.0]];
        assert_eq!(largest(&[a.clone(), b.clone()]).unwrap(), vec![vec![1.0, -1.0]]);
        assert_eq!(largest(&[b, a]).unwrap(), vec![vec![1.0, -1.0]]);
    }

    fn every_order(all: &[EdgeTables; 3]) -> Vec<([usize; 3], Vec<EdgeTables>)> {
        let orders = [[0, 1, 2], [0, 2, 1], [1, 0, 2], [1, 2, 0], [2, 0, 1], [2, 1, 0]];
        orders.iter().map(|order| (*order, order.iter().map(|&i| all[i].clone()).collect())).collect()
    }

    #[test]
    fn slowest_of_three_states_in_every_order() {
        // each state is the slowest at one point, as for OAI21xp5 pin B
        let a = edge([[30.0, 10.0], [10.0, 12.0]], [[1.0, 1.5], [1.7, 1.9]]);
        let b = edge([[20.0, 31.0], [11.0, 10.0]], [[2.0, 2.5], [2.7, 2.9]]);
        let c = edge([[10.0, 20.0], [32.0, 11.0]], [[3.0, 3.5], [3.7, 3.9]]);
        for (order, states) in every_order(&[a, b, c]) {
            let (picked, taken) = slowest(&states).unwrap();
            assert_eq!(picked.delay, vec![vec![30.0, 31.0], vec![32.0, 12.0]]);
            assert_eq!(picked.transition, vec![vec![3.0, 3.5], vec![3.7, 3.9]]);
            assert_eq!(order[taken.delay[0][0]], 0);
            assert_eq!(order[taken.delay[0][1]], 1);
            assert_eq!(order[taken.delay[1][0]], 2);
            assert_eq!(order[taken.delay[1][1]], 0);
            assert!(taken.transition.iter().flatten().all(|&t| order[t] == 2));
        }
    }

    #[test]
    fn largest_slew_and_slowest_delay_come_from_different_states_in_every_order() {
        // at every point the largest slew is not the slowest state's, and at (1, 1) it leads by 0.001 ps
        let a = edge([[30.0, 10.0], [10.0, 12.0]], [[1.0, 2.0], [4.0, 1.0]]);
        let b = edge([[20.0, 31.0], [11.0, 10.0]], [[3.0, 1.0], [2.0, 2.499]]);
        let c = edge([[10.0, 20.0], [32.0, 11.0]], [[2.0, 4.0], [1.0, 2.5]]);
        for (order, states) in every_order(&[a, b, c]) {
            let (picked, taken) = slowest(&states).unwrap();
            assert_eq!(picked.delay, vec![vec![30.0, 31.0], vec![32.0, 12.0]]);
            assert_eq!(picked.transition, vec![vec![3.0, 4.0], vec![4.0, 2.5]]);
            let delay: Vec<usize> = taken.delay.iter().flatten().map(|&t| order[t]).collect();
            let transition: Vec<usize> = taken.transition.iter().flatten().map(|&t| order[t]).collect();
            assert_eq!(delay, vec![0, 1, 2, 0]);
            assert_eq!(transition, vec![1, 2, 0, 2]);
        }
    }

    #[test]
    fn slowest_of_one_state_keeps_its_own_tables() {
        // a group with a `when` on a non-unate pin, as XNOR2xp5 has, holds one state
        let a = edge([[10.0, 21.0], [30.0, 40.0]], [[5.0, 2.0], [7.0, 4.0]]);
        let (picked, taken) = slowest(std::slice::from_ref(&a)).unwrap();
        assert_eq!(picked, a);
        assert_eq!(taken.delay, vec![vec![0; 2]; 2]);
        assert_eq!(taken.transition, vec![vec![0; 2]; 2]);
    }
}
