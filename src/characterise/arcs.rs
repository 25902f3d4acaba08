use crate::liberty::Sense;
use crate::pool::Job;
use crate::{fail, Result};

use super::logic::{self, PinArcs, TruthTable};
use super::setup::CellSetup;

/// Plan of one cell's arc runs, in the order the jobs were listed.
pub struct ArcPlan {
    pub arcs: Vec<PinArcs>,
    /// (pin index, state index, slew index) of each delay job
    pub delay_jobs: Vec<(usize, usize, usize)>,
    /// (pin index, state index) of each capacitance job
    pub capacitance_jobs: Vec<(usize, usize)>,
}

/// `capacitance_slew` is the input slew of every capacitance deck, in library time units.
pub fn plan_arcs(setup: &CellSetup, table: &TruthTable, capacitance_slew: f64, jobs: &mut Vec<Job>) -> Result<ArcPlan> {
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
        for (state_index, state) in arc.states.iter().enumerate() {
            jobs.push(setup.capacitance_job(&arc.pin, state, capacitance_slew)?);
            capacitance_jobs.push((pin_index, state_index));
        }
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

/// Groups a pin's side states by sense. A pin of one sense gets one group with no `when`, whose tables
/// take the slowest delay and the largest slew of its states at each point; a non-unate pin gets a group
/// per sense with its `when`.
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::logic::SideState;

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

    fn setup(inputs: &[&str]) -> CellSetup {
        use crate::kit::{netlist::CellNetlist, Grid, Header, Kit};
        let file = |name: &str| std::path::PathBuf::from(name);
        CellSetup {
            cell: "CELL".into(),
            kit: Kit {
                flavour: "R".into(),
                netlist: file("kit.sp"),
                models: file("models.pm"),
                osdi: file("models.osdi"),
                lef: file("kit.lef"),
                liberty: vec![],
            },
            header: Header {
                library: "cells".into(),
                time_unit: 1e-12,
                capacitive_load_unit: 1e-15,
                leakage_power_unit: 1e-12,
                voltage: 0.7,
                temperature: 25.0,
                process: 1.0,
                input_threshold_pct_rise: 50.0,
                input_threshold_pct_fall: 50.0,
                output_threshold_pct_rise: 50.0,
                output_threshold_pct_fall: 50.0,
                slew_lower_threshold_pct_rise: 10.0,
                slew_lower_threshold_pct_fall: 10.0,
                slew_upper_threshold_pct_rise: 90.0,
                slew_upper_threshold_pct_fall: 90.0,
                slew_derate_from_library: 1.0,
            },
            grid: Grid { template: "t".into(), index_1: vec![5.0, 10.0], index_2: vec![1.0, 2.0] },
            area: 1.0,
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            output: "Y".into(),
            netlist: CellNetlist {
                cell: "CELL".into(),
                ports: ["VSS", "VDD"].iter().chain(inputs).chain(&["Y"]).map(|s| s.to_string()).collect(),
                devices: vec![],
                parasitics: vec![],
                body: vec![],
            },
            netlist_path: file("cell.sp"),
        }
    }

    #[test]
    fn every_side_state_of_a_pin_gets_a_capacitance_run() {
        let xnor = table(&["A", "B"], |bit| bit(0) == bit(1));
        let mut jobs = Vec::new();
        let plan = plan_arcs(&setup(&["A", "B"]), &xnor, 10.0, &mut jobs).unwrap();
        assert_eq!(plan.capacitance_jobs, vec![(0, 0), (0, 1), (1, 0), (1, 1)]);
        let decks: Vec<&str> = jobs[plan.delay_jobs.len()..].iter().map(|job| job.deck.as_str()).collect();
        assert_eq!(decks.len(), 4);
        for (deck, (pin, side, level)) in decks.iter().zip([("a", "B", "0"), ("a", "B", "0.7"), ("b", "A", "0"), ("b", "A", "0.7")]) {
            assert!(deck.contains(&format!("\nV{pin} {pin} 0 pwl(")), "{deck}");
            assert!(deck.contains(&format!("\nV{side} {} 0 dc {level}\n", side.to_lowercase())), "{deck}");
            assert!(deck.lines().next().unwrap().ends_with("input slew 10 ps"), "{deck}");
        }
    }

    #[test]
    fn capacitance_slew_outside_the_grid_fails() {
        let xnor = table(&["A", "B"], |bit| bit(0) == bit(1));
        for (slew, passes) in [(5.0, true), (10.0, true), (4.999, false), (10.001, false), (f64::NAN, false)] {
            let mut jobs = Vec::new();
            let planned = plan_arcs(&setup(&["A", "B"]), &xnor, slew, &mut jobs);
            assert_eq!(planned.is_ok(), passes, "slew {slew}");
            if let Err(error) = planned {
                assert!(error.to_string().contains("capacitance slew"), "{error}");
            }
        }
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
