use std::path::Path;

use crate::proof::bench::{DRAIN_BIAS, FINS, GATE_STEP, LENGTH, MODELS, SUPPLY, TEMPERATURE};
use crate::proof::iii::ProbeRow;
use crate::proof::knob::Discovery;
use crate::proof::shift::{on_sweep_grid, Proof, REQUESTS_MV};
use crate::proof::threshold::{CRITERION_PER_SQUARE, SHIFT_BOUND};

/// `reports/shift_proof.md` from a proof, a discovery and a probe.
pub fn report(proof: &Proof, discovery: &Discovery, probe: &[ProbeRow], stamp: &str) -> String {
    let mut out = String::from("# Threshold-shift knob\n\n");
    out.push_str(&format!(
        "Written by `ubage shift-proof` at commit {stamp}. An aged device gets `delvtrand = -ΔVth`, which BSIM-CMG takes as an instance parameter. \
         Each device model below is a lone device of {FINS} fins at L = {length} nm, written by the netlist writer with each requested shift and swept in ngspice \
         from Vgs = 0 to {SUPPLY} V in {step} mV steps at |Vds| = {drain} mV and {TEMPERATURE} °C. Its threshold is the gate voltage where the drain current reaches \
         {criterion} nA × nfin × Weff / Leff, with Weff (per fin) and Leff from the model's operating point, found by linear interpolation between samples. \
         The measured shift must equal the request within {bound} mV.\n\n",
        length = plain(LENGTH * 1e9),
        step = GATE_STEP * 1e3,
        drain = DRAIN_BIAS * 1e3,
        criterion = plain(CRITERION_PER_SQUARE * 1e9),
        bound = SHIFT_BOUND * 1e3
    ));
    let (on, off): (Vec<f64>, Vec<f64>) = REQUESTS_MV.into_iter().partition(|mv| on_sweep_grid(mv * 1e-3));
    out.push_str(&format!(
        "The requests are {} mV, which are whole numbers of sweep steps, and {} mV, which fall between sweep points. \
         A request on the sweep grid moves the samples by whole steps, so the interpolation error of the shifted threshold \
         cancels against the fresh one's. Off the grid it does not.\n\n",
        millivolts(&on),
        millivolts(&off)
    ));

    out.push_str("## Knob discovery\n\n");
    out.push_str(&format!(
        "Before the proof, `{}` is set to {} on each model and must move the threshold by more than {} mV.\n\n",
        discovery.parameter,
        discovery.setting,
        SHIFT_BOUND * 1e3
    ));
    out.push_str("| device | threshold moved by |\n|---|---|\n");
    for (model, shift) in &discovery.moved {
        out.push_str(&format!("| {model} | {:+.3} mV |\n", shift * 1e3));
    }

    out.push_str("\n## Criterion current\n\n| device | Weff per fin | Leff | criterion current | fresh threshold |\n|---|---|---|---|---|\n");
    for model in MODELS {
        let (Some(row), Some(fresh)) = (proof.rows.iter().find(|r| r.model == model), proof.measured(model, 0.0)) else {
            continue;
        };
        out.push_str(&format!(
            "| {model} | {:.1} nm | {:.1} nm | {:.1} nA | {:.2} mV |\n",
            fresh.weff * 1e9,
            fresh.leff * 1e9,
            row.criterion * 1e9,
            row.fresh_threshold * 1e3
        ));
    }

    out.push_str("\n## Shifts\n\nThe last column is the shift of the model's own `vth` at Vgs = 0 and the same |Vds|, a second reading of the same knob.\n\n");
    out.push_str(
        "| device | request | sweep grid | measured shift | error | verdict | shift of the model's vth |\n|---|---|---|---|---|---|---|\n",
    );
    for row in &proof.rows {
        out.push_str(&format!(
            "| {} | {:.1} mV | {} | {:.4} mV | {:+.2e} V | {} | {:.4} mV |\n",
            row.model,
            row.request * 1e3,
            if row.on_sweep_grid() { "on" } else { "off" },
            row.shift * 1e3,
            row.error(),
            if row.passes() { "pass" } else { "FAIL" },
            row.vth_shift * 1e3
        ));
    }
    out.push_str("\n| device | largest error on the sweep grid | largest error off the sweep grid |\n|---|---|---|\n");
    let (on, off) = (proof.worst_on_grid_by_model(), proof.worst_off_grid_by_model());
    for model in MODELS {
        let worst = |list: &[(String, f64)]| match list.iter().find(|(name, _)| name == model) {
            Some((_, error)) => format!("{error:+.2e} V"),
            None => "no request".to_string(),
        };
        if on.iter().chain(&off).any(|(name, _)| name == model) {
            out.push_str(&format!("| {model} | {} | {} |\n", worst(&on), worst(&off)));
        }
    }
    let failed = proof.rows.iter().filter(|r| !r.passes()).count();
    out.push_str(&format!(
        "\n{} of {} requests are within {} mV. The proof's sweeps took {} ngspice runs ({} from the cache) and {:.2} s of ngspice CPU time.\n",
        proof.rows.len() - failed,
        proof.rows.len(),
        SHIFT_BOUND * 1e3,
        proof.counts.started + proof.counts.cached,
        proof.counts.cached,
        proof.counts.cpu_seconds
    ));

    out.push_str("\n## Impact-ionisation probe\n\n");
    out.push_str(&format!(
        "`ubage probe-iii` reads the model's operating-point value `iii` of each model at |Vgs| = |Vds| = {SUPPLY} V.\n\n"
    ));
    out.push_str("| device | iii | ids | iii is zero |\n|---|---|---|---|\n");
    for row in probe {
        out.push_str(&format!(
            "| {} | {:.3e} A | {:.3e} A | {} |\n",
            row.model,
            // the model gives a PMOS -0
            if row.is_zero() { 0.0 } else { row.iii },
            row.ids,
            if row.is_zero() { "yes" } else { "no" }
        ));
    }
    let zero = probe.iter().all(ProbeRow::is_zero);
    out.push_str(if zero {
        "\nEvery model reads zero. The HCI model therefore drops the THCI1 term, which needs the substrate current, and uses the THCI2 term alone.\n"
    } else {
        "\nAt least one model reads a nonzero `iii`, so the HCI model can use the THCI1 term for it.\n"
    });
    out
}

/// The last line of `ubage shift-proof`: its error naming every request that misses the bound, or the line
/// that says every request is within it.
pub fn verdict(proof: &Proof, report: &Path) -> Result<String, String> {
    let failed: Vec<String> = proof
        .rows
        .iter()
        .filter(|row| !row.passes())
        .map(|row| format!("{} {:.1} mV ({:+.3} mV)", row.model, row.request * 1e3, row.error() * 1e3))
        .collect();
    if failed.is_empty() {
        return Ok(format!(
            "{}: {} requests within {} mV, {} ngspice runs",
            report.display(),
            proof.rows.len(),
            SHIFT_BOUND * 1e3,
            proof.counts.started
        ));
    }
    Err(format!(
        "shift proof: {} of {} requests miss the {} mV bound: {}; see {}",
        failed.len(),
        proof.rows.len(),
        SHIFT_BOUND * 1e3,
        failed.join(", "),
        report.display()
    ))
}

/// Millivolt figures as "10, 20 and 30".
fn millivolts(values: &[f64]) -> String {
    let words: Vec<String> = values.iter().map(|value| format!("{value}")).collect();
    match words.split_last() {
        None => "no".to_string(),
        Some((last, [])) => last.clone(),
        Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
    }
}

/// A figure in plain decimals, without trailing zeros, so that 20 nm is not written 20.000000000000004.
fn plain(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pool::Counts;
    use crate::proof::bench::device_cell;
    use crate::proof::shift::ProofRow;
    use crate::proof::threshold::criterion_current;

    fn text() -> String {
        let proof = Proof { rows: Vec::new(), measured: Vec::new(), counts: Counts::default() };
        let discovery = Discovery { parameter: "delvtrand".into(), setting: 0.03, moved: vec![("nmos_rvt".into(), -0.03)] };
        let probe = [ProbeRow { model: "nmos_rvt".into(), iii: 0.0, ids: 1e-4 }];
        report(&proof, &discovery, &probe, "0000000")
    }

    /// The figure that follows `before` in the text, up to the next space.
    fn figure_after(text: &str, before: &str) -> f64 {
        let start = text.find(before).unwrap_or_else(|| panic!("no {before:?} in {text}")) + before.len();
        text[start..].split(' ').next().unwrap().parse().unwrap()
    }

    // the figures are read from what the proof runs, the netlist of its lone device and its criterion
    #[test]
    fn text_follows_the_bench() {
        let text = text();
        let device = &device_cell("nmos_rvt").devices[0];
        let length: f64 = device.length.parse().unwrap();
        assert!((figure_after(&text, "at L = ") - length * 1e9).abs() < 1e-9, "{text}");
        let per_square = criterion_current(1, 1.0, 1.0).unwrap();
        assert!((figure_after(&text, "drain current reaches ") - per_square * 1e9).abs() < 1e-9, "{text}");
        assert_eq!(figure_after(&text, "a lone device of "), f64::from(device.fins));

        let sentence = text.lines().find(|line| line.starts_with("The requests are ")).expect("requests");
        let mut named: Vec<f64> = sentence
            .split(|c: char| !(c.is_ascii_digit() || c == '.'))
            .filter_map(|word| word.parse().ok())
            .collect();
        named.sort_by(f64::total_cmp);
        assert_eq!(named, REQUESTS_MV);
    }

    fn row(model: &str, request_mv: f64, error_mv: f64) -> ProofRow {
        ProofRow {
            model: model.into(),
            request: request_mv * 1e-3,
            criterion: 1e-7,
            fresh_threshold: 0.25,
            shift: (request_mv + error_mv) * 1e-3,
            vth_shift: request_mv * 1e-3,
        }
    }

    // errors of 1.9 and 2.1 mV, each side of the 2 mV bound
    #[test]
    fn verdict_names_each_missed_request_and_the_bound_in_millivolts() {
        let report = Path::new("reports/shift_proof.md");
        let mut proof = Proof {
            rows: vec![row("nmos_rvt", 20.0, 1.9), row("pmos_rvt", 27.3, -2.1)],
            measured: Vec::new(),
            counts: Counts::default(),
        };
        assert_eq!(
            verdict(&proof, report).expect_err("a request misses the bound"),
            "shift proof: 1 of 2 requests miss the 2 mV bound: pmos_rvt 27.3 mV (-2.100 mV); see reports/shift_proof.md"
        );

        proof.rows.push(row("nmos_lvt", 10.0, f64::NAN));
        let message = verdict(&proof, report).expect_err("a shift that is not a number");
        assert!(message.starts_with("shift proof: 2 of 3 requests") && message.contains("nmos_lvt 10.0 mV"), "{message}");

        proof.rows.truncate(1);
        assert_eq!(verdict(&proof, report).unwrap(), "reports/shift_proof.md: 1 requests within 2 mV, 0 ngspice runs");
    }

    #[test]
    fn plain_figures() {
        assert_eq!(plain(2e-8 * 1e9), "20");
        assert_eq!(plain(100e-9 * 1e9), "100");
        assert_eq!(plain(16.5), "16.5");
        assert_eq!(plain(0.0004), "0.0004");
    }
}
