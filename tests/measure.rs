use std::path::PathBuf;

use ubage::characterise::CellSetup;
use ubage::kit::{self, Grid, Header};
use ubage::liberty::Sense;
use ubage::logic::SideState;
use ubage::netlist::CellNetlist;
use ubage::pool::Pool;

fn header() -> Header {
    // rise and fall thresholds differ so that a swapped edge moves every figure
    Header {
        library: "measure".into(),
        time_unit: 1e-12,
        capacitive_load_unit: 1e-15,
        leakage_power_unit: 1e-12,
        voltage: 0.7,
        temperature: 25.0,
        process: 1.0,
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 30.0,
        slew_lower_threshold_pct_rise: 10.0,
        slew_upper_threshold_pct_rise: 90.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 0.5,
    }
}

fn setup(cell: &str, root: &PathBuf) -> CellSetup {
    let kit = kit::locate("R").expect("kit");
    CellSetup {
        cell: cell.into(),
        kit,
        header: header(),
        grid: Grid { template: "t".into(), index_1: vec![2.0, 100.0], index_2: vec![1.0, 5.0] },
        area: 1.0,
        inputs: vec!["A".into()],
        output: "Y".into(),
        netlist: CellNetlist {
            cell: cell.into(),
            ports: ["VSS", "VDD", "A", "Y"].map(String::from).to_vec(),
            devices: vec![],
            parasitics: vec![],
            body: vec![],
        },
        netlist_path: root.join("tests/cases/rc_cell.sp"),
    }
}

fn pool(name: &str) -> Pool {
    let base = std::env::temp_dir().join(format!("ubage-measure-{}-{}", std::process::id(), name));
    Pool {
        jobs: 2,
        cache: base.join("cache"),
        runs: base.join("runs"),
        osdi: kit::locate("R").expect("kit").osdi,
        progress: false,
    }
}

/// Fraction of the swing reached `t` seconds after a linear input ramp of `ramp` seconds starts.
fn first_order(t: f64, ramp: f64, tau: f64) -> f64 {
    if t <= 0.0 {
        0.0
    } else if t <= ramp {
        (t - tau * (1.0 - (-t / tau).exp())) / ramp
    } else {
        1.0 - (tau / ramp) * ((ramp / tau).exp() - 1.0) * (-t / tau).exp()
    }
}

fn crossing(fraction: f64, ramp: f64, tau: f64) -> f64 {
    let (mut low, mut high) = (0.0, ramp + 50.0 * tau);
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if first_order(middle, ramp, tau) < fraction {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

/// Hand figures in ps for one output edge: delay from the input's 50 % point, and table slew.
fn expected(slew_ps: f64, load_ff: f64, output_rising: bool, input_rising: bool) -> (f64, f64) {
    let h = header();
    let share = |rising: bool| {
        if rising { 0.8 } else { 0.6 }
    };
    let ramp = slew_ps * 1e-12 * h.slew_derate_from_library / share(input_rising);
    let tau = 10e3 * (5.0 + load_ff) * 1e-15;
    let (mid, low, high) = if output_rising { (0.5, 0.1, 0.9) } else { (0.7, 0.2, 0.8) };
    let delay = crossing(mid, ramp, tau) - ramp / 2.0;
    let slew = (crossing(high, ramp, tau) - crossing(low, ramp, tau)) / h.slew_derate_from_library;
    (delay / 1e-12, slew / 1e-12)
}

fn check(cell: &str, sense: Sense) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let setup = setup(cell, &root);
    let state = SideState { levels: vec![], sense };
    let pool = pool(cell);
    for slew in [2.0, 100.0] {
        let job = setup.delay_job("A", 0, &state, slew).expect("deck");
        let (outcomes, _) = pool.run(std::slice::from_ref(&job)).expect("run");
        let (delays, slews, _) = setup.delay_row(&outcomes[0], &job.label, &state, slew).expect("row");
        for (index, load) in [1.0, 5.0].iter().enumerate() {
            // [rise, fall] of the output; a follower's output rises on the input's rising edge
            for (edge, output_rising) in [(0, true), (1, false)] {
                let input_rising = (sense == Sense::PositiveUnate) == output_rising;
                let (delay, transition) = expected(slew, *load, output_rising, input_rising);
                let measured_delay = delays[index][edge];
                let measured_slew = slews[index][edge];
                let what = format!("{cell} slew {slew} load {load} output rising {output_rising}");
                assert!((measured_delay - delay).abs() < 0.01 * delay + 0.1, "{what}: delay {measured_delay} ps, hand {delay} ps");
                assert!((measured_slew - transition).abs() < 0.01 * transition, "{what}: slew {measured_slew} ps, hand {transition} ps");
            }
        }
    }
}

#[test]
fn follower_delay_and_slew_match_the_first_order_response() {
    check("RC_FOLLOW", Sense::PositiveUnate);
}

#[test]
fn inverter_delay_and_slew_match_the_first_order_response() {
    check("RC_INVERT", Sense::NegativeUnate);
}

#[test]
fn pin_capacitance_of_a_plain_capacitor() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let setup = setup("PLAIN_CAP", &root);
    let state = SideState { levels: vec![], sense: Sense::PositiveUnate };
    let job = setup.capacitance_job("A", &state).expect("deck");
    let (outcomes, _) = pool("cap").run(std::slice::from_ref(&job)).expect("run");
    let (rise, fall) = setup.capacitance(&outcomes[0], &job.label).expect("capacitance");
    assert!((rise - 2.0).abs() < 0.005 * 2.0, "rise capacitance {rise} fF");
    assert!((fall - 2.0).abs() < 0.005 * 2.0, "fall capacitance {fall} fF");
}

#[test]
fn leakage_counts_every_source_and_function_follows_the_output() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let setup = setup("LEAKY", &root);
    let job = setup.truth_job().expect("deck");
    let (outcomes, _) = pool("leaky").run(std::slice::from_ref(&job)).expect("run");
    let (table, leakage) = setup.truth_table(&outcomes[0]).expect("truth table");
    assert_eq!(table.function(), "A");
    // hand figures in pW: 0.7 V over 7 kohm from VDD, and 0.7 V over 70 kohm from the driver of A
    let supply = 0.49 / 7e3 * 1e12;
    let input = 0.49 / 70e3 * 1e12;
    let by_state = |when: &str| leakage.iter().find(|l| l.when.as_deref() == Some(when)).expect(when).value;
    assert!((by_state("!A") - supply).abs() < 1e-3 * supply, "!A: {} pW", by_state("!A"));
    assert!((by_state("A") - (supply + input)).abs() < 1e-3 * supply, "A: {} pW", by_state("A"));
    let mean = leakage.iter().find(|l| l.when.is_none()).expect("mean").value;
    assert!((mean - (supply + input / 2.0)).abs() < 1e-3 * supply, "mean: {mean} pW");
}
