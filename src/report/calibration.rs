use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::aging::coefficients::{Calibration, Coefficients};
use crate::error::read_json;
use crate::{fail, Result};

/// The files that `reports/calibration.md` is written from.
#[derive(Debug, Clone)]
pub struct Inputs {
    pub coefficients: PathBuf,
    pub calibration: PathBuf,
    /// run summary of `ubage calibrate --check`
    pub run: PathBuf,
    /// summary of `scripts/recompute_shifts.py reference`
    pub recompute: PathBuf,
    /// summary of `tests/hand_decks.py`
    pub hand: PathBuf,
    /// summary of `ubage resolution`
    pub resolution: PathBuf,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunSummary {
    pub ngspice_runs: usize,
    pub cached_runs: usize,
    pub cpu_seconds: f64,
    pub seconds: f64,
    pub jobs: usize,
    pub commit: String,
    pub iii_zero_models: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Components {
    pub total: f64,
    pub interface: f64,
    pub oxide: f64,
    pub hci: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RecomputeCheck {
    pub extrapolation: String,
    pub key: String,
    pub target: f64,
    pub value: f64,
    pub deviation_pct: f64,
    pub passed: bool,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RecomputeSummary {
    pub one_shot: Components,
    pub stepped: Components,
    pub checks: Vec<RecomputeCheck>,
    pub passed: bool,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HandFigure {
    pub name: String,
    pub value: String,
    pub bound: String,
    pub passed: bool,
    pub note: String,
    pub relation: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HandReference {
    pub shift: f64,
    pub idsat_fresh: f64,
    pub idsat_shifted: f64,
    pub loss: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HandMethod2 {
    pub shift: f64,
    pub ids0mult: f64,
    pub idsat_fresh: f64,
    pub idsat_shifted: f64,
    pub idsat_ids0mult: f64,
    pub loss: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HandMeasured {
    pub reference: HandReference,
    pub method2: HandMethod2,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HandSummary {
    pub figures: Vec<HandFigure>,
    pub measured: HandMeasured,
    pub errors: Vec<String>,
    pub passed: bool,
}

fn recompute_check<'a>(summary: &'a RecomputeSummary, key: &str, path: &Path) -> Result<&'a RecomputeCheck> {
    match summary.checks.iter().find(|check| check.key == key) {
        Some(check) => Ok(check),
        None => fail!("{}: no check against {key}", path.display()),
    }
}

pub fn report(inputs: &Inputs) -> Result<String> {
    let set = Coefficients::load(&inputs.coefficients)?;
    let calibration = Calibration::load(&inputs.calibration, &inputs.coefficients)?;
    let run: RunSummary = read_json(&inputs.run)?;
    let recompute: RecomputeSummary = read_json(&inputs.recompute)?;
    let hand: HandSummary = read_json(&inputs.hand)?;
    let resolution = crate::report::resolution::read(&inputs.resolution)?;
    if !recompute.passed || recompute.checks.iter().any(|check| !check.passed) {
        fail!("{}: the recomputation failed, so no report is written from it", inputs.recompute.display());
    }
    if !hand.passed || !hand.errors.is_empty() || hand.figures.iter().any(|figure| !figure.passed) {
        fail!("{}: a hand deck check failed, so no report is written from it", inputs.hand.display());
    }
    let against_bisected = recompute_check(&recompute, "bisected_shift", &inputs.recompute)?;
    let against_one_shot = recompute_check(&recompute, "one_shot_shift", &inputs.recompute)?;

    let c = &calibration.calibration;
    let reference = &set.reference;
    let method2 = &calibration.method2;
    let mv = |volts: f64| format!("{:.3} mV", volts * 1e3);
    let pct = |fraction: f64| format!("{:.4} %", fraction * 1e2);
    let stamp = &run.commit;

    let mut out = String::from("# Calibration of the aging model\n\n");
    out.push_str(&format!(
        "The coefficient set in `aging/coefficients.toml` is assumed. There is no aging data for ASAP7 and the MOSRA paper gives no coefficients, so we declare \
         one set and fix its absolute scale with one calibration. The reference device is {} with {} fins at L = {:.0} nm, held at Vgs = {} V and Vds = {} V \
         at {} °C. After {} years under the stepped extrapolation it must lose {:.0} % of its Idsat, read at |Vgs| = |Vds| = {} V.\n\n",
        reference.model,
        reference.fins,
        reference.length * 1e9,
        reference.vgs,
        reference.vds,
        reference.temperature,
        reference.age_years,
        reference.idsat_loss * 1e2,
        reference.idsat_bias
    ));
    out.push_str(&format!(
        "`ubage calibrate` first finds the shift that costs that loss, by {} halvings of `delvtrand` in ngspice. The NBTI interface-trap and oxide-trap prefactors \
         are then set so that, at the device's fresh bias, each term alone gives its declared share of one common scale one-shot at the age. The scale is found \
         by {} halvings until the stepped extrapolation ({} log-spaced steps from {:e} of the age, each step a stress transient of the device with the shifts \
         reached so far) gives the bisected shift. PBTI prefactors are declared as ratios to the NBTI ones and HCI prefactors as ratios to the scale.\n\n",
        reference.shift_steps, reference.scale_steps, set.extrapolation.steps, set.extrapolation.first
    ));
    let nbti = &set.nbti;
    let half_duty = nbti.ttd0 * (-nbti.tdcd * 0.5).exp();
    out.push_str(&format!(
        "The paper leaves three points open, and our readings of them are declared choices of the same standing as the set.\n\n\
         | point | our reading | why |\n|---|---|---|\n\
         | g in the recovery factor TTD0 · exp(−TDCD · g) | g = 1 − duty, the share of the period out of BTI stress | the paper calls g only a measure of the duty cycle; with this reading DC stress keeps TTD0 and a positive TDCD lowers the degradation |\n\
         | what ΔVth,DC is | the extrapolated shift of the device's actual waveform, which gathers no stress while the device is off, so the recovery factor heals earlier damage on top of the off time | for a device stressed half the time the NBTI interface term comes to 0.5^{} × {half_duty:.3} = {:.3} of its shift under continuous stress, where the other reading would give {half_duty:.3} |\n\
         | dependences the paper names without a form | the HCI law's Vbs term and activation energy and PBTI's stronger Vgs dependence are left out | the paper gives no formula for them, so HCI has no temperature dependence here |\n\n\
         The reference device is under DC stress (g = 0), so its recovery factor is TTD0.\n\n",
        nbti.nit,
        0.5f64.powf(nbti.nit) * half_duty
    ));
    out.push_str(&format!(
        "The figures below come from one run at commit {stamp}: `ubage calibrate --check` ({} ngspice runs, {} from the cache, {:.1} s of ngspice CPU, {:.1} s \
         of wall time on {} workers), then `scripts/recompute_shifts.py reference` and `tests/hand_decks.py`.\n\n",
        run.ngspice_runs, run.cached_runs, run.cpu_seconds, run.seconds, run.jobs
    ));

    out.push_str("| figure | value | made by |\n|---|---|---|\n");
    let mut row = |figure: &str, value: String, source: &str| out.push_str(&format!("| {figure} | {value} | {source} |\n"));
    row("bisected shift", mv(c.bisected_shift), "`ubage calibrate`, `decks/idsat.sp`");
    row("Idsat loss at the bisected shift", pct(c.loss_at_bisected), "`ubage calibrate`, `decks/idsat.sp`");
    row("common scale", mv(c.scale), "`ubage calibrate`");
    row(
        "declared split, interface and oxide",
        format!("{:.0} % and {:.0} % of the one-shot shift at the fresh bias", set.nbti.tit0 * 1e2, set.nbti.tot0 * 1e2),
        "`aging/coefficients.toml`",
    );
    row(
        "split reached, stepped at the age",
        format!("{:.1} % and {:.1} %", c.stepped_interface / c.stepped_shift * 1e2, c.stepped_oxide / c.stepped_shift * 1e2),
        "`ubage calibrate`",
    );
    row(
        "ten-year shift, one-shot",
        format!("{} (numpy {}, {:+.4} %)", mv(c.one_shot_shift), mv(recompute.one_shot.total), against_one_shot.deviation_pct),
        "`ubage calibrate`, `scripts/recompute_shifts.py`",
    );
    row(
        "ten-year shift, stepped",
        format!("{} (numpy {}, {:+.4} % from the bisected shift)", mv(c.stepped_shift), mv(recompute.stepped.total), against_bisected.deviation_pct),
        "`ubage calibrate`, `scripts/recompute_shifts.py`",
    );
    row(
        "Idsat loss at the stepped shift, hand deck",
        format!("{} ({:.6e} A fresh, {:.6e} A shifted)", pct(hand.measured.reference.loss), hand.measured.reference.idsat_fresh, hand.measured.reference.idsat_shifted),
        "`tests/hand_decks.py`, `tests/cases/hand_reference_loss.sp`",
    );
    row(
        &format!("method-2 loss, {} with {} fins at the one-shot shift", method2.model, method2.fins),
        format!("{} (`ids0mult` {:.6}); hand deck {}", pct(method2.loss), method2.ids0mult, pct(hand.measured.method2.loss)),
        "`ubage calibrate`, `decks/idsat.sp`; `tests/cases/hand_method2_loss.sp`",
    );
    row(
        "HCI",
        if c.iii_zero {
            format!("`iii` reads zero on {}, so the THCI1 term is dropped and THCI2 is used alone", run.iii_zero_models.join(", "))
        } else {
            "`iii` reads nonzero".to_string()
        },
        "`ubage calibrate`, `decks/iii.sp`",
    );

    out.push_str(&format!(
        "\nThe one-shot shift is larger than the stepped one because a degraded device sees less overdrive. At this scale the stepped \
         shift is {:.1} % of the one-shot one, so a calibration on the one-shot law would leave the stepped reference device about {:.1} % short of its shift. The reference device carries no HCI, because no current flows at Vds = 0, so this calibration \
         does not exercise the HCI or PBTI prefactors.\n",
        c.stepped_shift / c.one_shot_shift * 1e2,
        (1.0 - c.stepped_shift / c.one_shot_shift) * 1e2
    ));
    out.push_str(&crate::report::resolution::steps_section(&resolution, &inputs.resolution, set.extrapolation.steps, c.stepped_shift)?);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(test: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ubage-calibration-report-{}-{test}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    const RUN: &str = r#"{"ngspice_runs": 150, "cached_runs": 14, "cpu_seconds": 3.0, "seconds": 8.0, "jobs": 2, "commit": "abc1234", "iii_zero_models": ["nmos_rvt", "pmos_rvt"]}"#;
    const RECOMPUTE: &str = r#"{"one_shot": {"total": 0.0334, "interface": 0.02, "oxide": 0.0134, "hci": 0.0}, "stepped": {"total": 0.0317, "interface": 0.0186, "oxide": 0.0131, "hci": 0.0}, "checks": [{"extrapolation": "stepped", "key": "bisected_shift", "target": 0.0317, "value": 0.0317, "deviation_pct": 0.0, "passed": true}, {"extrapolation": "one-shot", "key": "one_shot_shift", "target": 0.0334, "value": 0.0334, "deviation_pct": 0.0, "passed": true}], "passed": true}"#;
    const HAND: &str = r#"{"figures": [{"name": "loss", "value": "10.0000 %", "bound": "10.0 ± 0.1 %", "passed": true, "note": "", "relation": "bound"}], "measured": {"reference": {"shift": 0.0317, "idsat_fresh": 9.5e-5, "idsat_shifted": 8.55e-5, "loss": 0.1}, "method2": {"shift": 0.0334, "ids0mult": 0.92, "idsat_fresh": 8.0e-5, "idsat_shifted": 7.36e-5, "idsat_ids0mult": 7.36e-5, "loss": 0.08}}, "errors": [], "passed": true}"#;

    fn inputs(test: &str, run: &str, recompute: &str, hand: &str) -> Inputs {
        let folder = folder(test);
        let write = |name: &str, text: &str| {
            let path = folder.join(name);
            std::fs::write(&path, text).unwrap();
            path
        };
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let set = Coefficients::load(&root.join("aging/coefficients.toml")).unwrap();
        let committed = Calibration::load(&root.join("aging/calibration.toml"), &root.join("aging/coefficients.toml")).unwrap().calibration.stepped_shift;
        let resolution = crate::report::resolution::tests::case_at(set.extrapolation.steps, committed);
        Inputs {
            coefficients: root.join("aging/coefficients.toml"),
            calibration: root.join("aging/calibration.toml"),
            run: write(&format!("run{}.json", run.len()), run),
            recompute: write(&format!("recompute{}.json", recompute.len()), recompute),
            hand: write(&format!("hand{}.json", hand.len()), hand),
            resolution: write("resolution.json", &serde_json::to_string(&resolution).unwrap()),
        }
    }

    #[test]
    fn report_names_its_run_and_says_the_set_is_assumed() {
        let text = report(&inputs("named", RUN, RECOMPUTE, HAND)).unwrap();
        assert!(text.contains("is assumed"));
        // the three readings, with the half-duty figures of the declared set: 0.5^0.25 e^-0.25 and e^-0.25
        for reading in ["g = 1 − duty", "actual waveform", "Vbs term", "0.5^0.25 × 0.779 = 0.655 of its shift", "would give 0.779"] {
            assert!(text.contains(reading), "{reading}: {text}");
        }
        assert!(text.contains("commit abc1234"));
        assert!(text.contains("THCI1 term is dropped"));
        assert!(text.contains("numpy 31.700 mV"));
        assert!(text.contains("## Step count of the stepped extrapolation"), "{text}");
    }

    #[test]
    fn failed_or_unreadable_inputs_fail() {
        let failed = RECOMPUTE.replace("\"passed\": true}], \"passed\": true", "\"passed\": false}], \"passed\": false");
        assert_ne!(failed, RECOMPUTE);
        assert!(report(&inputs("failed", RUN, &failed, HAND)).is_err());
        let missed = HAND.replace("\"errors\": [], \"passed\": true", "\"errors\": [\"deck aborted\"], \"passed\": false");
        assert_ne!(missed, HAND);
        assert!(report(&inputs("failed", RUN, RECOMPUTE, &missed)).is_err());
        let no_field = RUN.replace("\"jobs\": 2, ", "");
        assert!(report(&inputs("failed", &no_field, RECOMPUTE, HAND)).unwrap_err().0.contains("jobs"));
        assert!(report(&inputs("failed", RUN, "{", HAND)).is_err());
        let mut missing = inputs("failed", RUN, RECOMPUTE, HAND);
        missing.hand = PathBuf::from("/nonexistent/hand.json");
        assert!(report(&missing).unwrap_err().0.contains("/nonexistent/hand.json"));
        let no_check = RECOMPUTE.replace("bisected_shift", "stepped_shift");
        assert!(report(&inputs("failed", RUN, &no_check, HAND)).unwrap_err().0.contains("bisected_shift"));
        let mut no_study = inputs("failed", RUN, RECOMPUTE, HAND);
        no_study.resolution = PathBuf::from("/nonexistent/resolution.json");
        assert!(report(&no_study).unwrap_err().0.contains("/nonexistent/resolution.json"));
    }
}
