// Kit cells outside the project's list, on which the characteriser once hung or stopped.
use std::path::PathBuf;

use ubage::characterise::logic::SideState;
use ubage::characterise::setup::{setup, CellSetup};
use ubage::deck::fill;
use ubage::kit;
use ubage::pool::{Job, Pool};

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-unseen-{}-{}", std::process::id(), test));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn cell(name: &str, folder: &PathBuf) -> (CellSetup, Pool) {
    let kit = kit::locate("R").expect("kit");
    let pool = Pool { jobs: 2, cache: folder.join("cache"), runs: folder.join("runs"), osdi: kit.osdi.clone(), progress: false };
    (setup(name, &kit, &folder.join("netlists")).expect("setup"), pool)
}

fn case(name: &str) -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

#[test]
fn nand4_truth_table_converges_in_every_state() {
    let folder = scratch("nand4");
    let (nand4, pool) = cell("NAND4xp25_ASAP7_75t_R", &folder);
    let job = nand4.truth_job().unwrap();
    let (outcomes, _) = pool.run(std::slice::from_ref(&job)).expect("every operating point converges");
    let truth = nand4.truth_table(&outcomes[0]).unwrap();
    assert_eq!(truth.table.rows.len(), 16);
    for (vector, high) in truth.table.rows.iter().enumerate() {
        assert_eq!(*high, vector != 15, "vector {vector}");
    }
    for leakage in &truth.leakage {
        assert!(leakage.value > 0.0, "{:?}", leakage);
    }

    // a long transient from rest reaches the same all-low state with no operating point, and its
    // return current gives the leakage again
    let sources = nand4.inputs.iter().map(|pin| format!("V{pin} {} 0 0", pin.to_lowercase())).collect::<Vec<_>>().join("\n");
    let input_current: String = nand4.inputs.iter().map(|pin| format!(" + i(v{})", pin.to_lowercase())).collect();
    let ports = nand4.netlist.ports.iter().map(|p| p.to_lowercase()).collect::<Vec<_>>().join(" ");
    let deck = fill(
        &case("leakage_settle.sp"),
        &[
            ("cell", nand4.cell.clone()),
            ("temp", format!("{}", nand4.header.temperature)),
            ("models", nand4.kit.models.display().to_string()),
            ("netlist", nand4.netlist_path.display().to_string()),
            ("vdd", format!("{}", nand4.header.voltage)),
            ("sources", sources),
            ("ports", ports),
            ("input_current", input_current),
        ],
    )
    .unwrap();
    let settle = Job {
        label: "NAND4xp25 settled leakage".into(),
        deck,
        includes: vec![nand4.kit.models.clone(), nand4.kit.osdi.clone(), nand4.netlist_path.clone()],
        measures: vec!["settled".into(), "early".into()],
        outputs: vec![],
        retry: None,
    };
    let (outcomes, _) = pool.run(std::slice::from_ref(&settle)).unwrap();
    let settled = outcomes[0].measures["settled"] * nand4.header.voltage;
    let early = outcomes[0].measures["early"] * nand4.header.voltage;
    assert!((early / settled - 1.0).abs() < 0.002, "not settled: {early:e} W then {settled:e} W");
    let dc = truth.leakage[0].value * nand4.header.leakage_power_unit;
    assert_eq!(truth.leakage[0].when.as_deref(), Some("!D & !C & !B & !A"));
    println!("NAND4xp25 all low: operating point {dc:e} W, settled transient {settled:e} W, early {early:e} W");
    assert!((dc / settled - 1.0).abs() < 0.01, "operating point {dc:e} W, settled transient {settled:e} W");
}

#[test]
fn ao21_deck_that_stopped_agrees_with_a_second_simulation() {
    let folder = scratch("ao21");
    let (ao21, pool) = cell("AO21x1_ASAP7_75t_R", &folder);
    let truth_job = ao21.truth_job().unwrap();
    let (outcomes, _) = pool.run(std::slice::from_ref(&truth_job)).unwrap();
    let truth = ao21.truth_table(&outcomes[0]).unwrap();
    let wanted = vec![("A1".to_string(), false), ("A2".to_string(), true)];
    let arcs = truth.table.arcs();
    let arc = arcs.iter().find(|arc| arc.pin == "B").expect("arc of B");
    let (index, state): (usize, &SideState) =
        arc.states.iter().enumerate().find(|(_, state)| state.levels == wanted).expect("state !A1 & A2");

    // With Newton first this deck stopped with a timestep too small at its largest load. Such a stop
    // follows one step sequence, so whether the deck's own run or its retry gives the row can change
    // with any setting, and either must agree with the second simulation.
    let job = ao21.delay_job("B", index, state, 160.0).unwrap();
    let (outcomes, counts) = pool.run(std::slice::from_ref(&job)).unwrap();
    assert_eq!(counts.started, 1 + counts.retried);
    let (delays, slews, _) = ao21.delay_row(&outcomes[0], &job.label, "B", state, 160.0, &truth.supply).unwrap();

    // second simulation: the deck's own step caps under Gear integration, which runs cleanly
    let gear = Job {
        label: "AO21x1 B to Y under Gear".into(),
        deck: job.deck.replacen('\n', "\n.option method=gear\n", 1),
        retry: None,
        ..job.clone()
    };
    let (outcomes, _) = pool.run(std::slice::from_ref(&gear)).unwrap();
    assert!(!outcomes[0].retried);
    let (gear_delays, gear_slews, _) = ao21.delay_row(&outcomes[0], &gear.label, "B", state, 160.0, &truth.supply).unwrap();
    for load in 0..delays.len() {
        for edge in 0..2 {
            let (delay, other) = (delays[load][edge], gear_delays[load][edge]);
            assert!((delay / other - 1.0).abs() < 0.005, "load {load} edge {edge}: delay {delay} ps, Gear {other} ps");
            let (slew, other) = (slews[load][edge], gear_slews[load][edge]);
            assert!((slew / other - 1.0).abs() < 0.005, "load {load} edge {edge}: slew {slew} ps, Gear {other} ps");
        }
    }
}
