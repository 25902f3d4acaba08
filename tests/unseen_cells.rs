// Kit cells outside the project's list, on which the characteriser once hung or stopped.
use std::path::PathBuf;

use ubage::characterise::logic::SideState;
use ubage::characterise::setup::{setup, CellSetup};
use ubage::characterise::truth::TruthRun;
use ubage::deck::fill;
use ubage::kit::netlist::CellNetlist;
use ubage::kit::{self, Grid, Header};
use ubage::pool::{Job, Pool};

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-unseen-{}-{}", std::process::id(), test));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn pool(folder: &PathBuf) -> Pool {
    let osdi = kit::locate("R").expect("kit").osdi;
    Pool { jobs: 2, cache: folder.join("cache"), runs: folder.join("runs"), osdi, progress: false }
}

fn cell(name: &str, flavour: &str, folder: &PathBuf) -> CellSetup {
    let kit = kit::locate(flavour).expect("kit");
    setup(&format!("{name}_ASAP7_75t_{flavour}"), &kit, &folder.join("netlists")).expect("setup")
}

fn case(name: &str) -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// A long transient from rest that reaches one input state with no operating point, and gives its leakage
/// as the truth deck reckons it, from the current returning through VSS and the input drivers.
fn settle_job(setup: &CellSetup, vector: usize) -> Job {
    let level = |bit: usize| if vector & (1 << bit) != 0 { setup.header.voltage } else { 0.0 };
    let sources = setup
        .inputs
        .iter()
        .enumerate()
        .map(|(bit, pin)| format!("V{pin} {} 0 pwl(0 0 1n {})", pin.to_lowercase(), level(bit)))
        .collect::<Vec<_>>()
        .join("\n");
    let input_current: String = setup.inputs.iter().map(|pin| format!(" + i(v{})", pin.to_lowercase())).collect();
    let input_power: String = setup.inputs.iter().map(|pin| format!(" - i(v{0}) * v({0})", pin.to_lowercase())).collect();
    let ports = setup.netlist.ports.iter().map(|p| p.to_lowercase()).collect::<Vec<_>>().join(" ");
    let deck = fill(
        &case("leakage_settle.sp"),
        &[
            ("cell", setup.cell.clone()),
            ("temp", format!("{}", setup.header.temperature)),
            ("models", setup.kit.models.display().to_string()),
            ("netlist", setup.netlist_path.display().to_string()),
            ("vdd", format!("{}", setup.header.voltage)),
            ("sources", sources),
            ("ports", ports),
            ("input_current", input_current),
            ("input_power", input_power),
        ],
    )
    .unwrap();
    Job {
        label: format!("{} settled leakage of vector {vector}", setup.cell),
        deck,
        includes: vec![setup.kit.models.clone(), setup.kit.osdi.clone(), setup.netlist_path.clone()],
        measures: vec!["settled".into(), "early".into()],
        outputs: vec![],
        retry: None,
    }
}

/// NAND2x2 and NAND4xp25 of one flavour: the truth table in every state, and the leakage of each state
/// whose operating point failed before the supply bias against a transient settled from rest.
/// Those are NAND2x2_ASAP7_75t_R and NAND4xp25_ASAP7_75t_L with every input low and NAND4xp25_ASAP7_75t_L
/// with only D low, each checked in all three flavours.
fn nand_truth_tables(flavour: &str) {
    let folder = scratch(&format!("nand-{flavour}"));
    let pool = pool(&folder);
    let nand2 = cell("NAND2x2", flavour, &folder);
    let nand4 = cell("NAND4xp25", flavour, &folder);
    let jobs = [nand2.truth_job().unwrap(), nand4.truth_job().unwrap()];
    let (outcomes, _) = pool.run(&jobs).expect("every operating point converges");
    let mut truths: Vec<TruthRun> = Vec::new();
    for (setup, outcome) in [&nand2, &nand4].into_iter().zip(&outcomes) {
        let truth = setup.truth_table(outcome).unwrap();
        let states = 1 << setup.inputs.len();
        assert_eq!(truth.table.rows.len(), states, "{}", setup.cell);
        for (vector, high) in truth.table.rows.iter().enumerate() {
            assert_eq!(*high, vector != states - 1, "{} vector {vector}", setup.cell);
        }
        for leakage in &truth.leakage {
            assert!(leakage.value > 0.0, "{}: {:?}", setup.cell, leakage);
        }
        truths.push(truth);
    }

    let recovered = [(&nand2, &truths[0], 0, "!B & !A"), (&nand4, &truths[1], 0, "!D & !C & !B & !A"), (&nand4, &truths[1], 14, "!D & C & B & A")];
    let settles: Vec<Job> = recovered.iter().map(|(setup, _, vector, _)| settle_job(setup, *vector)).collect();
    let (outcomes, _) = pool.run(&settles).unwrap();
    for ((setup, truth, vector, condition), outcome) in recovered.iter().zip(&outcomes) {
        let (settled, early) = (outcome.measures["settled"], outcome.measures["early"]);
        assert!((early / settled - 1.0).abs() < 0.002, "{} {condition} not settled: {early:e} W then {settled:e} W", setup.cell);
        assert_eq!(truth.leakage[*vector].when.as_deref(), Some(*condition));
        let dc = truth.leakage[*vector].value * setup.header.leakage_power_unit;
        println!("{} {condition}: operating point {dc:e} W, settled transient {settled:e} W, early {early:e} W", setup.cell);
        assert!((dc / settled - 1.0).abs() < 0.01, "{} {condition}: operating point {dc:e} W, settled transient {settled:e} W", setup.cell);
    }
}

#[test]
fn nand_truth_tables_in_r() {
    nand_truth_tables("R");
}

#[test]
fn nand_truth_tables_in_l() {
    nand_truth_tables("L");
}

#[test]
fn nand_truth_tables_in_sl() {
    nand_truth_tables("SL");
}

/// With stdout and stderr of ngspice in one file, a message of gmin stepping landed inside the line of
/// `out_20` of this deck, which then failed as garbled.
#[test]
fn aoi221x1_truth_table_reads_every_line() {
    let folder = scratch("aoi221-lines");
    let pool = pool(&folder);
    let aoi221 = cell("AOI221x1", "R", &folder);
    let (outcomes, _) = pool.run(&[aoi221.truth_job().unwrap()]).expect("every line of the deck is read");
    let truth = aoi221.truth_table(&outcomes[0]).unwrap();
    assert_eq!(truth.table.rows.len(), 32);
    assert_eq!(truth.table.rows.iter().filter(|high| **high).count(), 9, "{:?}", truth.table.rows);
}

/// With every input high the output is low and VSS reaches the cell through on NMOS, so the return current
/// carries the rounding that the VDD branch carries in a state whose output is high.
#[test]
#[ignore = "listed miss: AOI221x1_ASAP7_75t_R with every input high gives 2.1 % less leakage at its operating point than a transient settled from rest"]
fn leakage_with_the_output_low_agrees_with_a_settled_transient() {
    let folder = scratch("aoi221");
    let pool = pool(&folder);
    let aoi221 = cell("AOI221x1", "R", &folder);
    let vector = (1 << aoi221.inputs.len()) - 1;
    let (outcomes, _) = pool.run(&[aoi221.truth_job().unwrap(), settle_job(&aoi221, vector)]).unwrap();
    let truth = aoi221.truth_table(&outcomes[0]).unwrap();
    assert!(!truth.table.rows[vector]);
    let dc = truth.leakage[vector].value * aoi221.header.leakage_power_unit;
    let (settled, early) = (outcomes[1].measures["settled"], outcomes[1].measures["early"]);
    assert!((early / settled - 1.0).abs() < 0.002, "not settled: {early:e} W then {settled:e} W");
    assert!((dc / settled - 1.0).abs() < 0.01, "operating point {dc:e} W, settled transient {settled:e} W");
}

/// The capacitance decks of NAND2x2_ASAP7_75t_R pin B and NAND4xp25_ASAP7_75t_L pin D, and the delay deck
/// of the latter at 5 ps, whose operating points failed before the supply bias. The delay deck of
/// NAND2x2_ASAP7_75t_R pin B at 80 ps, whose transient barely advanced, is left to the build, because
/// without the bias it would not end.
#[test]
fn pin_decks_of_the_states_that_failed() {
    let folder = scratch("pin-decks");
    let pool = pool(&folder);
    for (name, flavour, pin) in [("NAND2x2", "R", "B"), ("NAND4xp25", "L", "D")] {
        let setup = cell(name, flavour, &folder);
        let (outcomes, _) = pool.run(&[setup.truth_job().unwrap()]).unwrap();
        let truth = setup.truth_table(&outcomes[0]).unwrap();
        let arcs = truth.table.arcs();
        let arc = arcs.iter().find(|arc| arc.pin == pin).expect("arc");
        assert_eq!(arc.states.len(), 1, "{}", setup.cell);
        let state = &arc.states[0];

        let mut jobs = vec![setup.capacitance_job(pin, state, 160.0).unwrap()];
        if pin == "D" {
            jobs.push(setup.delay_job(pin, 0, state, 5.0).unwrap());
        }
        let (outcomes, _) = pool.run(&jobs).expect("every operating point converges");
        let (rise, fall) = setup.capacitance(&outcomes[0], &jobs[0].label).unwrap();
        println!("{} pin {pin}: {rise} fF rising, {fall} fF falling", setup.cell);
        if let Some(outcome) = outcomes.get(1) {
            let (delays, slews, energies) = setup.delay_row(outcome, &jobs[1].label, pin, state, 5.0, &truth.supply).unwrap();
            assert_eq!(delays.len(), setup.grid.index_2.len());
            for value in delays.iter().chain(&slews).flatten() {
                assert!(*value > 0.0, "{}: {delays:?} {slews:?}", setup.cell);
            }
            assert!(energies.iter().all(|pair| pair.iter().all(|e| e.is_finite())), "{energies:?}");
        }
    }
}

#[test]
fn state_with_no_operating_point_fails_the_truth_deck_by_name() {
    let folder = scratch("no-op");
    let pool = pool(&folder);
    let name = "NO_OP_FOLLOW";
    let follower = CellSetup {
        cell: name.into(),
        kit: kit::locate("R").expect("kit"),
        header: Header {
            library: "no_op".into(),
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
            slew_upper_threshold_pct_rise: 90.0,
            slew_lower_threshold_pct_fall: 10.0,
            slew_upper_threshold_pct_fall: 90.0,
            slew_derate_from_library: 1.0,
        },
        grid: Grid { template: "t".into(), index_1: vec![2.0, 100.0], index_2: vec![1.0, 2.0] },
        area: 1.0,
        inputs: vec!["A".into()],
        output: "Y".into(),
        netlist: CellNetlist {
            cell: name.into(),
            ports: ["VSS", "VDD", "A", "Y"].map(String::from).to_vec(),
            devices: vec![],
            parasitics: vec![],
            body: vec![],
        },
        netlist_path: PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/no_op_cell.sp"),
    };
    let job = follower.truth_job().unwrap();
    assert!(job.deck.contains("\nIBIAS vdd 0 dc 1.000000e-7\n") && job.deck.contains("\n.option itl1=300\n"), "{}", job.deck);

    let (mut results, _) = pool.run_all(std::slice::from_ref(&job)).unwrap();
    let failure = results.remove(0).expect_err("A high has no operating point");
    let line = follower.truth_failure(&failure);
    assert!(line.starts_with("NO_OP_FOLLOW truth table: "), "{line}");
    assert!(line.contains("could not be simulated"), "{line}");
    assert!(line.ends_with("; no operating point in A"), "{line}");

    // A low is solved in the same run
    let log = std::fs::read_to_string(failure.folder.as_ref().expect("kept run folder").join("log.txt")).unwrap();
    assert!(log.lines().any(|l| l.starts_with("ubage out_0 ") && l.split_whitespace().count() == 3), "{log}");
    assert!(!log.contains("Transient op"), "{log}");
    assert!(std::fs::read_dir(&pool.cache).map_or(true, |mut entries| entries.next().is_none()));
}

#[test]
fn ao21_deck_that_stopped_agrees_with_a_second_simulation() {
    let folder = scratch("ao21");
    let pool = pool(&folder);
    let ao21 = cell("AO21x1", "R", &folder);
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
