use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::aging::bti::Dielectric;
use crate::aging::coefficients::{BtiPrefactors, Calibrated, Calibration, Coefficients, HciPrefactorPair, HciPrefactors, Method2Point, Polarity};
use crate::aging::extrapolate::{one_shot, step_times, stepped, Shift, Stress};
use crate::aging::idsat::IdsatBench;
use crate::aging::stress::{kelvin, rates, Model};
use crate::aging::waveform::{from_wrdata, stress_job, Probe, StressRun, Waveform};
use crate::deck::spice;
use crate::error::write_atomic;
use crate::kit::netlist::{CellNetlist, Knob};
use crate::pool::{Counts, Job, Pool};
use crate::proof::bench::{lone_device, Bench};
use crate::proof::iii::ProbeRow;
use crate::{fail, Error, Result};

/// The method-2 point that the hand deck checks: another polarity, model and fin count than the reference.
pub const METHOD2_MODEL: &str = "nmos_lvt";
pub const METHOD2_FINS: u32 = 2;

/// One period of the reference device's DC stress, and its step cap.
const STRESS_PERIOD: f64 = 1e-9;
const STRESS_STEP: f64 = 1e-11;

pub struct Calibrator<'a> {
    pub coefficients: &'a Coefficients,
    /// the kit's models, and the folder of the calibration's netlists
    pub bench: Bench,
    pub stress_folder: PathBuf,
    pub pool: &'a Pool,
    pub dielectric: Dielectric,
    pub counts: Counts,
}

/// Bisection with a fixed count of halvings on a rising function, after checking the bracket.
pub fn bisect<F>(what: &str, low: f64, high: f64, target: f64, steps: u32, mut value: F) -> Result<f64>
where
    F: FnMut(f64) -> Result<f64>,
{
    let (at_low, at_high) = (value(low)?, value(high)?);
    if !(at_low <= target && target <= at_high) {
        fail!("{what}: the bracket [{low}, {high}] gives [{at_low}, {at_high}], which does not hold the target {target}");
    }
    let (mut low, mut high) = (low, high);
    for _ in 0..steps {
        let middle = 0.5 * (low + high);
        if value(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// Absolute prefactors at a common scale in volts. The NBTI pair is normalised so that, at the reference
/// device's fresh bias, each term alone gives its declared share of the scale one-shot at the age.
pub fn prefactors(set: &Coefficients, scale: f64, unit: &Shift) -> (BtiPrefactors, BtiPrefactors, HciPrefactorPair) {
    let nbti = BtiPrefactors { TIT0: scale * set.nbti.tit0 / unit.interface_ac(), TOT0: scale * set.nbti.tot0 / unit.oxide_ac() };
    let pbti = BtiPrefactors { TIT0: set.pbti.tit0 * nbti.TIT0, TOT0: set.pbti.tot0 * nbti.TOT0 };
    let hci = HciPrefactorPair {
        nmos: HciPrefactors { THCI1: scale * set.hci.nmos.thci1, THCI2: scale * set.hci.nmos.thci2 },
        pmos: HciPrefactors { THCI1: scale * set.hci.pmos.thci1, THCI2: scale * set.hci.pmos.thci2 },
    };
    (nbti, pbti, hci)
}

impl<'a> Calibrator<'a> {
    fn reference_cell(&self) -> CellNetlist {
        let reference = &self.coefficients.reference;
        lone_device(&reference_name(self.coefficients), &reference.model, reference.fins, &spice(reference.length))
    }

    fn idsat_bench(&self) -> IdsatBench {
        let reference = &self.coefficients.reference;
        IdsatBench {
            bench: self.bench.clone(),
            temperature: reference.temperature,
            bias: reference.idsat_bias,
        }
    }

    fn threshold_knob(shift: f64) -> Knob {
        Knob::Threshold(BTreeMap::from([("M1".to_string(), shift)]))
    }

    /// Idsat loss of the reference device at a shift.
    pub fn reference_loss(&mut self, shift: f64) -> Result<f64> {
        let reference = &self.coefficients.reference;
        let (model, fins, length) = (reference.model.clone(), reference.fins, reference.length);
        let bench = self.idsat_bench();
        Ok(bench.loss(self.pool, &mut self.counts, &model, fins, length, &Self::threshold_knob(shift))?.loss)
    }

    /// The shift that costs the reference device its declared loss of Idsat, by bisection on delvtrand.
    pub fn bisect_shift(&mut self) -> Result<f64> {
        let reference = self.coefficients.reference.clone();
        bisect("shift bisection", 0.0, reference.shift_bracket, reference.idsat_loss, reference.shift_steps, |shift| {
            self.reference_loss(shift)
        })
    }

    fn stress_job(&self, step: usize, shift: f64) -> Result<(Job, Probe)> {
        let reference = &self.coefficients.reference;
        let cell = self.reference_cell();

        // the first step's netlist carries no shift at all
        let models = &self.bench.models;
        let text = if step == 0 { cell.render(models) } else { cell.render_aged(models, &Self::threshold_knob(shift))? };
        let netlist = self.bench.write_netlist(&format!("{}.{}", cell.cell, step + 1), &text)?;

        let probe = Probe { device: cell.devices[0].clone(), nodes: ["v(d)", "v(g)", "0", "0"].map(String::from), path: "n.x1.n1".into() };
        let run = StressRun {
            cell: &cell.cell,
            title: format!("DC stress at Vgs = {} V and Vds = {} V, step {}", reference.vgs, reference.vds, step + 1),
            label: format!("stress {} step {}", cell.cell, step + 1),
            temperature: reference.temperature,
            models,
            osdi: &self.pool.osdi,
            netlist: &netlist,
            sources: format!("VG g 0 {}\nVD d 0 {}", spice(reference.vgs), spice(reference.vds)),
            nets: "d g 0 0".into(),
            step: STRESS_STEP,
            start: 0.0,
            stop: STRESS_PERIOD,
        };
        let job = stress_job(&run, std::slice::from_ref(&probe))?;
        Ok((job, probe))
    }

    /// Runs the stress transient of one step and writes its waveform file.
    pub fn stress_waveform(&mut self, step: usize, shift: f64) -> Result<Waveform> {
        let (job, probe) = self.stress_job(step, shift)?;
        let (outcomes, run) = self.pool.run(std::slice::from_ref(&job))?;
        self.counts.add(&run);
        let Some(bytes) = outcomes[0].files.get("stress.txt") else {
            fail!("{}: the run gave no stress.txt", job.label);
        };
        let steps = self.coefficients.extrapolation.steps;
        let cell = self.reference_cell().cell;
        let title = format!("ubage stress waveform of {cell}, step {} of {steps}, {}", step + 1, job.label);
        let path = self.stress_folder.join(format!("{cell}.{}.tsv", step + 1));
        let waveform = from_wrdata(&String::from_utf8_lossy(bytes), Path::new(&job.label), &[probe], &title)?;
        write_atomic(&path, waveform.to_tsv().as_bytes())?;
        Ok(waveform)
    }

    fn stress(&self, waveform: &Waveform, nbti: BtiPrefactors) -> Result<Stress> {
        let set = self.coefficients;
        let polarity = Polarity::of_model(&set.reference.model)?;
        let model = Model {
            bti: set.bti(polarity),
            bti_prefactors: nbti,
            hci: set.hci(polarity),
            hci_prefactors: HciPrefactors { THCI1: 0.0, THCI2: 0.0 },
            dielectric: self.dielectric,
            kelvin: kelvin(set.reference.temperature),
        };
        let rates = rates(&waveform.traces[0], &model)?;
        Ok(Stress::new(rates, model.bti, model.hci))
    }

    /// One-shot shift of each NBTI term at unit prefactors, from the fresh waveform.
    pub fn unit_shift(&self, fresh: &Waveform) -> Result<Shift> {
        let unit = one_shot(&self.stress(fresh, BtiPrefactors { TIT0: 1.0, TOT0: 1.0 })?, self.coefficients.age());
        if !(unit.interface_ac() > 0.0 && unit.oxide_ac() > 0.0) {
            fail!("the reference device under its stress bias gives unit shifts {:?}, so the split cannot be set", unit);
        }
        Ok(unit)
    }

    /// The stepped reference of the reference device at a common scale, run through the cells' own code. Returns
    /// the shift reached at the age.
    pub fn stepped_run(&mut self, scale: f64, fresh: &Waveform, unit: &Shift) -> Result<Shift> {
        let (nbti, _, _) = prefactors(self.coefficients, scale, unit);
        self.stepped_held(nbti, fresh)
    }

    /// The one-shot shift of the reference device at the age, with the NBTI prefactors given.
    pub fn one_shot_held(&self, nbti: BtiPrefactors, fresh: &Waveform) -> Result<Shift> {
        Ok(one_shot(&self.stress(fresh, nbti)?, self.coefficients.age()))
    }

    /// As `stepped_run`, with the NBTI prefactors given, such as those of a committed calibration.
    pub fn stepped_held(&mut self, nbti: BtiPrefactors, fresh: &Waveform) -> Result<Shift> {
        let extrapolation = self.coefficients.extrapolation.clone();
        let times = step_times(self.coefficients.age(), extrapolation.first, extrapolation.steps);
        let history = stepped(&times, 1, |step, shifts| {
            if step == 0 {
                return Ok(vec![self.stress(fresh, nbti)?]);
            }
            let waveform = self.stress_waveform(step, shifts[0].total())?;
            Ok(vec![self.stress(&waveform, nbti)?])
        })?;
        Ok(history.last().expect("at least two steps")[0])
    }

    /// Calibrates the set whose file has the digest `coefficients_sha256`, after the impact-ionisation probe.
    pub fn calibrate(&mut self, probe: &[ProbeRow], coefficients_sha256: &str) -> Result<Calibration> {
        refuse_iii(probe)?;
        let set = self.coefficients;
        let target = self.bisect_shift()?;
        let loss_at_bisected = self.reference_loss(target)?;

        let fresh = self.stress_waveform(0, 0.0)?;
        let unit = self.unit_shift(&fresh)?;
        let [low, high] = set.reference.scale_bracket;
        let steps = set.reference.scale_steps;
        let scale = bisect("scale bisection", low * target, high * target, target, steps, |scale| {
            Ok(self.stepped_run(scale, &fresh, &unit)?.total())
        })?;

        // the final run writes the step waveforms that the numpy check reads
        let reached = self.stepped_run(scale, &fresh, &unit)?;
        let (nbti, pbti, hci) = prefactors(set, scale, &unit);
        let once = self.one_shot_held(nbti, &fresh)?;

        let bench = self.idsat_bench();
        let knob = Self::threshold_knob(once.total());
        let method2 = bench.loss(self.pool, &mut self.counts, METHOD2_MODEL, METHOD2_FINS, set.reference.length, &knob)?;

        let calibration = Calibration {
            calibration: Calibrated {
                coefficients_sha256: coefficients_sha256.to_string(),
                bisected_shift: target,
                loss_at_bisected,
                scale,
                one_shot_shift: once.total(),
                stepped_shift: reached.total(),
                stepped_interface: reached.interface_ac(),
                stepped_oxide: reached.oxide_ac(),
                iii_zero: true,
            },
            nbti,
            pbti,
            hci,
            method2: Method2Point {
                model: METHOD2_MODEL.into(),
                fins: METHOD2_FINS,
                shift: once.total(),
                loss: method2.loss,
                ids0mult: 1.0 - method2.loss,
            },
        };
        Ok(calibration)
    }
}

/// The name of the reference device's lone-device netlist, which its waveform files carry.
pub fn reference_name(set: &Coefficients) -> String {
    format!("ubage_{}", set.reference.model)
}

/// Refuses a probe in which any model's iii reads nonzero, naming each such model. The THCI1 term would then
/// need the substrate current, which the stress waveform does not carry.
pub fn refuse_iii(probe: &[ProbeRow]) -> Result<()> {
    if probe.is_empty() {
        fail!("the impact-ionisation probe gave no model");
    }
    let nonzero: Vec<String> =
        probe.iter().filter(|row| !row.is_zero()).map(|row| format!("{} (iii = {:e} A at ids = {:e} A)", row.model, row.iii, row.ids)).collect();
    if !nonzero.is_empty() {
        fail!(
            "iii reads nonzero on {}, so THCI1 would need the substrate current, which the stress waveform does not carry",
            nonzero.join(", ")
        );
    }
    Ok(())
}

/// The calibration file's text, with a header naming its generator. Numbers are written in exponent form, in
/// the shortest digits that read back exactly.
pub fn render(calibration: &Calibration, commit: &str, coefficients: &Path) -> Result<String> {
    let c = &calibration.calibration;
    let m = &calibration.method2;
    let mut text = format!(
        "# Generated by `ubage calibrate` at {commit} from {}, an assumed set. Do not edit.\n# Shifts in volts, losses as fractions of Idsat, prefactors absolute. coefficients_sha256 is the SHA-256 of the\n# coefficient file's bytes, and every reader refuses this file for any other set.\n",
        coefficients.display()
    );
    text.push_str(&format!("\n[calibration]\ncoefficients_sha256 = \"{}\"\n", c.coefficients_sha256));
    text.push_str(&format!(
        "bisected_shift = {:e}\nloss_at_bisected = {:e}\nscale = {:e}\none_shot_shift = {:e}\nstepped_shift = {:e}\nstepped_interface = {:e}\nstepped_oxide = {:e}\niii_zero = {}\n",
        c.bisected_shift, c.loss_at_bisected, c.scale, c.one_shot_shift, c.stepped_shift, c.stepped_interface, c.stepped_oxide, c.iii_zero
    ));
    for (table, pair) in [("nbti", calibration.nbti), ("pbti", calibration.pbti)] {
        text.push_str(&format!("\n[{table}]\nTIT0 = {:e}\nTOT0 = {:e}\n", pair.TIT0, pair.TOT0));
    }
    for (table, pair) in [("hci.nmos", calibration.hci.nmos), ("hci.pmos", calibration.hci.pmos)] {
        text.push_str(&format!("\n[{table}]\nTHCI1 = {:e}\nTHCI2 = {:e}\n", pair.THCI1, pair.THCI2));
    }
    text.push_str(&format!(
        "\n[method2]\nmodel = \"{}\"\nfins = {}\nshift = {:e}\nloss = {:e}\nids0mult = {:e}\n",
        m.model, m.fins, m.shift, m.loss, m.ids0mult
    ));
    let again: Calibration = toml::from_str(&text).map_err(|e| Error(format!("calibration text does not read back: {e}")))?;
    if again != *calibration {
        fail!("calibration text does not read back to the same figures");
    }
    Ok(text)
}

/// Relative difference allowed between a committed calibration and a rerun.
pub const CHECK_TOLERANCE: f64 = 1e-6;

fn close(a: f64, b: f64) -> bool {
    a.is_finite() && b.is_finite() && (a - b).abs() <= CHECK_TOLERANCE * a.abs().max(b.abs())
}

/// Every figure of `committed` that a rerun does not reproduce.
pub fn differences(committed: &Calibration, rerun: &Calibration) -> Vec<String> {
    let (a, b) = (&committed.calibration, &rerun.calibration);
    let mut figures = vec![
        ("calibration.bisected_shift", a.bisected_shift, b.bisected_shift),
        ("calibration.loss_at_bisected", a.loss_at_bisected, b.loss_at_bisected),
        ("calibration.scale", a.scale, b.scale),
        ("calibration.one_shot_shift", a.one_shot_shift, b.one_shot_shift),
        ("calibration.stepped_shift", a.stepped_shift, b.stepped_shift),
        ("calibration.stepped_interface", a.stepped_interface, b.stepped_interface),
        ("calibration.stepped_oxide", a.stepped_oxide, b.stepped_oxide),
        ("nbti.TIT0", committed.nbti.TIT0, rerun.nbti.TIT0),
        ("nbti.TOT0", committed.nbti.TOT0, rerun.nbti.TOT0),
        ("pbti.TIT0", committed.pbti.TIT0, rerun.pbti.TIT0),
        ("pbti.TOT0", committed.pbti.TOT0, rerun.pbti.TOT0),
        ("hci.nmos.THCI1", committed.hci.nmos.THCI1, rerun.hci.nmos.THCI1),
        ("hci.nmos.THCI2", committed.hci.nmos.THCI2, rerun.hci.nmos.THCI2),
        ("hci.pmos.THCI1", committed.hci.pmos.THCI1, rerun.hci.pmos.THCI1),
        ("hci.pmos.THCI2", committed.hci.pmos.THCI2, rerun.hci.pmos.THCI2),
        ("method2.shift", committed.method2.shift, rerun.method2.shift),
        ("method2.loss", committed.method2.loss, rerun.method2.loss),
        ("method2.ids0mult", committed.method2.ids0mult, rerun.method2.ids0mult),
    ]
    .into_iter()
    .filter(|(_, old, new)| !close(*old, *new))
    .map(|(name, old, new)| format!("{name}: committed {old:e}, rerun {new:e}"))
    .collect::<Vec<_>>();
    if a.coefficients_sha256 != b.coefficients_sha256 {
        figures.push(format!("calibration.coefficients_sha256: committed {}, rerun {}", a.coefficients_sha256, b.coefficients_sha256));
    }
    if a.iii_zero != b.iii_zero {
        figures.push(format!("calibration.iii_zero: committed {}, rerun {}", a.iii_zero, b.iii_zero));
    }
    if committed.method2.model != rerun.method2.model || committed.method2.fins != rerun.method2.fins {
        figures.push(format!(
            "method2 device: committed {} with {} fins, rerun {} with {} fins",
            committed.method2.model, committed.method2.fins, rerun.method2.model, rerun.method2.fins
        ));
    }
    figures
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bisection_finds_a_root_and_checks_its_bracket() {
        let root = bisect("x", 0.0, 1.0, 0.3, 40, |x| Ok(x * x)).unwrap();
        assert!((root - 0.3f64.sqrt()).abs() < 1e-9);
        assert!(bisect("x", 0.6, 1.0, 0.3, 40, |x| Ok(x * x)).unwrap_err().0.contains("bracket"));
        assert!(bisect("x", 0.0, 0.5, 0.3, 40, |x| Ok(x * x)).is_err());
        assert!(bisect("x", 0.0, 1.0, 0.3, 40, |x| if x > 0.9 { Err(Error("run failed".into())) } else { Ok(x) }).is_err());
    }

    #[test]
    fn bisection_count_is_fixed() {
        let mut calls = 0;
        bisect("x", 0.0, 1.0, 0.5, 7, |x| {
            calls += 1;
            Ok(x)
        })
        .unwrap();
        assert_eq!(calls, 2 + 7);
    }

    fn declared() -> Coefficients {
        Coefficients::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/aging/coefficients.toml"))).unwrap()
    }

    // third review, T2: each NBTI term gets its share of the scale, not the whole of it
    #[test]
    fn split_gives_each_term_its_share() {
        let set = declared();
        let unit = Shift { interface: 2.0, oxide: 5.0, hci: 0.0, recovery: 0.8 };
        let (nbti, pbti, hci) = prefactors(&set, 0.03, &unit);
        assert!((nbti.TIT0 * unit.interface_ac() - 0.6 * 0.03).abs() < 1e-15);
        assert!((nbti.TOT0 * unit.oxide_ac() - 0.4 * 0.03).abs() < 1e-15);
        assert!((nbti.TIT0 * unit.interface_ac() + nbti.TOT0 * unit.oxide_ac() - 0.03).abs() < 1e-15);
        assert_eq!(pbti.TIT0, 0.5 * nbti.TIT0);
        assert_eq!(hci.nmos.THCI2, 0.03 * 1.0e-15);
    }

    const DIGEST: &str = "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad";

    fn calibration() -> Calibration {
        let text = "[calibration]\ncoefficients_sha256 = \"ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad\"\nbisected_shift = 0.0317\nloss_at_bisected = 0.1\nscale = 0.034\none_shot_shift = 0.034\nstepped_shift = 0.0317\nstepped_interface = 0.019\nstepped_oxide = 0.0127\niii_zero = true\n[nbti]\nTIT0 = 1.0\nTOT0 = 2.0\n[pbti]\nTIT0 = 0.5\nTOT0 = 1.0\n[hci.nmos]\nTHCI1 = 1e-14\nTHCI2 = 3e-17\n[hci.pmos]\nTHCI1 = 1e-14\nTHCI2 = 1e-17\n[method2]\nmodel = \"nmos_lvt\"\nfins = 2\nshift = 0.034\nloss = 0.07\nids0mult = 0.93\n";
        toml::from_str(text).unwrap()
    }

    #[test]
    fn check_allows_only_the_tolerance() {
        let committed = calibration();
        assert!(differences(&committed, &committed).is_empty());
        for factor in [1.0 + 0.9e-6, 1.0 - 0.9e-6] {
            let mut rerun = committed.clone();
            rerun.calibration.scale *= factor;
            assert!(differences(&committed, &rerun).is_empty());
        }
        for factor in [1.0 + 1.1e-6, 1.0 - 1.1e-6] {
            let mut rerun = committed.clone();
            rerun.calibration.scale *= factor;
            assert_eq!(differences(&committed, &rerun).len(), 1);
        }
        let mut rerun = committed.clone();
        rerun.nbti.TOT0 = f64::NAN;
        rerun.calibration.iii_zero = false;
        rerun.method2.fins = 3;
        let found = differences(&committed, &rerun);
        assert_eq!(found.len(), 3, "{found:?}");
    }

    #[test]
    fn rendered_file_reads_back() {
        let text = render(&calibration(), "abc1234", Path::new("aging/other.toml")).unwrap();
        assert!(text.starts_with("# Generated by `ubage calibrate` at abc1234 from aging/other.toml"), "{text}");
        assert!(text.contains(&format!("coefficients_sha256 = \"{DIGEST}\"\n")), "{text}");
        let again: Calibration = toml::from_str(&text).unwrap();
        assert_eq!(again, calibration());
    }

    #[test]
    fn check_sees_another_digest() {
        let committed = calibration();
        let mut rerun = committed.clone();
        rerun.calibration.coefficients_sha256 = DIGEST.replace('9', "8");
        let found = differences(&committed, &rerun);
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("coefficients_sha256"), "{found:?}");
    }

    fn row(model: &str, iii: f64) -> ProbeRow {
        ProbeRow { model: model.into(), iii, ids: 5e-5 }
    }

    #[test]
    fn nonzero_iii_is_refused_naming_the_model() {
        assert!(refuse_iii(&[row("nmos_rvt", 0.0), row("pmos_rvt", 0.0)]).is_ok());
        for probe in [[row("nmos_rvt", 0.0), row("pmos_lvt", 1e-12)], [row("pmos_lvt", -1e-12), row("nmos_rvt", 0.0)]] {
            let error = refuse_iii(&probe).unwrap_err();
            assert!(error.0.contains("pmos_lvt (iii = ") && !error.0.contains("nmos_rvt"), "{}", error.0);
        }
        let error = refuse_iii(&[row("nmos_slvt", 2e-9), row("pmos_slvt", 3e-9)]).unwrap_err();
        assert!(error.0.contains("nmos_slvt") && error.0.contains("pmos_slvt"), "{}", error.0);
        assert!(refuse_iii(&[]).is_err());
    }

    // the refusal comes before the first run, so a pool with no ngspice behind it is never asked
    #[test]
    fn calibrate_refuses_a_nonzero_probe() {
        let set = declared();
        let folder = std::env::temp_dir().join(format!("ubage-calibrate-iii-{}", std::process::id()));
        let pool = Pool { jobs: 1, cache: folder.join("cache"), runs: folder.join("runs"), osdi: folder.join("none.osdi"), progress: false };
        let mut calibrator = Calibrator {
            coefficients: &set,
            bench: Bench { models: folder.join("none.pm"), folder: folder.join("calibration") },
            stress_folder: folder.join("stress"),
            pool: &pool,
            dielectric: Dielectric { eot: 1e-9, epsrox: 3.9 },
            counts: Counts::default(),
        };
        let error = calibrator.calibrate(&[row("nmos_rvt", 0.0), row("nmos_lvt", 4e-13)], DIGEST).unwrap_err();
        assert!(error.0.contains("nmos_lvt") && error.0.contains("THCI1"), "{}", error.0);
        assert_eq!(calibrator.counts.started, 0);
        assert!(!folder.exists());
    }
}
