use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::aging::calibrate::{reference_name, Calibrator, CHECK_TOLERANCE};
use crate::aging::cell::{Ager, CellAging, Method, STRESS_STEP};
use crate::aging::coefficients::{Calibration, Coefficients};
use crate::aging::workload::Workload;
use crate::characterise::setup::setup;
use crate::error::write_atomic;
use crate::kit;
use crate::pool::{Counts, Pool};
use crate::proof::bench::Bench;
use crate::{fail, Error, Result};

/// Largest difference of a device's ten-year stepped shift from its value at the finest step count, in
/// percent of that value, at which a step count stands.
pub const STEPS_CRITERION_PCT: f64 = 0.5;

/// Difference allowed between a comparison in the summary and the one recomputed from its shifts, relative
/// for a shift and in percentage points for a difference. The shifts pass through JSON, whose reader may
/// round the last digit.
const RECOMPUTE_TOLERANCE: f64 = 1e-9;

/// One device's ten-year shifts in volts.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceShifts {
    pub device: String,
    pub kit_name: String,
    pub model: String,
    pub stepped: f64,
    /// the HCI term of the stepped shift
    pub stepped_hci: f64,
    pub one_shot: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellShifts {
    pub cell: String,
    pub devices: Vec<DeviceShifts>,
}

#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunCounts {
    pub ngspice_runs: usize,
    pub cached_runs: usize,
    pub cpu_seconds: f64,
}

impl RunCounts {
    fn of(counts: &Counts) -> RunCounts {
        RunCounts { ngspice_runs: counts.started, cached_runs: counts.cached, cpu_seconds: counts.cpu_seconds }
    }

    fn add(&mut self, other: &RunCounts) {
        self.ngspice_runs += other.ngspice_runs;
        self.cached_runs += other.cached_runs;
        self.cpu_seconds += other.cpu_seconds;
    }
}

/// The cells aged at one step cap and step count.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Variant {
    /// seconds
    pub step_cap: f64,
    pub steps: usize,
    /// the build folder of its netlists, waveforms and shift tables
    pub folder: String,
    pub cells: Vec<CellShifts>,
    pub stress: RunCounts,
    pub idsat: RunCounts,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Quantity {
    Stepped,
    OneShot,
    SteppedHci,
}

impl Quantity {
    pub fn of(self, device: &DeviceShifts) -> f64 {
        match self {
            Quantity::Stepped => device.stepped,
            Quantity::OneShot => device.one_shot,
            Quantity::SteppedHci => device.stepped_hci,
        }
    }

    pub fn describe(self) -> &'static str {
        match self {
            Quantity::Stepped => "stepped shift",
            Quantity::OneShot => "one-shot shift",
            Quantity::SteppedHci => "HCI term of the stepped shift",
        }
    }
}

/// How the largest difference over a cell's devices is picked: in percent of the finer variant's value, or
/// in volts, because a term near zero can differ by a large share of itself.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Rank {
    Percent,
    Volts,
}

impl Rank {
    pub fn describe(self) -> &'static str {
        match self {
            Rank::Percent => "in percent",
            Rank::Volts => "in volts",
        }
    }
}

/// The largest difference of one quantity over a cell's devices.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Difference {
    pub cell: String,
    pub quantity: Quantity,
    pub rank: Rank,
    pub device: String,
    pub kit_name: String,
    /// volts, in the variant and in the variant compared against
    pub value: f64,
    pub reference: f64,
    /// signed, in percent of the reference value
    pub percent: f64,
}

impl Difference {
    pub fn volts(&self) -> f64 {
        self.value - self.reference
    }

    fn size(&self) -> f64 {
        match self.rank {
            Rank::Percent => self.percent.abs(),
            Rank::Volts => self.volts().abs(),
        }
    }
}

/// One variant against the finer one, a largest difference per cell and quantity.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Comparison {
    pub step_cap: f64,
    pub steps: usize,
    pub against_step_cap: f64,
    pub against_steps: usize,
    pub differences: Vec<Difference>,
}

impl Comparison {
    /// The largest difference over every cell, in percent of one quantity, the first of equals.
    pub fn worst(&self, quantity: Quantity) -> Option<&Difference> {
        self.find(quantity, Rank::Percent).into_iter().fold(None, |best: Option<&Difference>, d| match best {
            Some(best) if best.percent.abs() >= d.percent.abs() => Some(best),
            _ => Some(d),
        })
    }

    /// Every cell's largest difference of one quantity, picked by `rank`.
    pub fn find(&self, quantity: Quantity, rank: Rank) -> Vec<&Difference> {
        self.differences.iter().filter(|d| d.quantity == quantity && d.rank == rank).collect()
    }

    /// One cell's largest difference of one quantity, picked by `rank`.
    pub fn cell(&self, cell: &str, quantity: Quantity, rank: Rank) -> Option<&Difference> {
        self.differences.iter().find(|d| d.cell == cell && d.quantity == quantity && d.rank == rank)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StepCapStudy {
    /// the product's cap, in seconds
    pub product: f64,
    pub steps: usize,
    /// finest cap first; every other one is compared with it
    pub variants: Vec<Variant>,
    pub comparisons: Vec<Comparison>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StepsStudy {
    /// the step count of the coefficient file
    pub product: usize,
    pub step_cap: f64,
    /// the calibration's lone device, aged with the cells in each variant
    pub reference_cell: String,
    /// the committed calibration's stepped shift, which the file's step count must reproduce
    pub committed_stepped: f64,
    pub criterion_pct: f64,
    /// least step count first; every other one is compared with the largest
    pub variants: Vec<Variant>,
    pub comparisons: Vec<Comparison>,
    /// the least step count run whose every stepped shift meets the criterion
    pub least_steps: Option<usize>,
    pub stands: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Summary {
    pub command: String,
    pub commit: String,
    pub jobs: usize,
    pub flavour: String,
    pub step_cap: StepCapStudy,
    pub steps: StepsStudy,
    pub stress: RunCounts,
    pub idsat: RunCounts,
    pub seconds: f64,
}

/// Signed difference of `value` from `reference` in percent of `reference`. Equal values differ by zero,
/// and any other value against a zero reference has no percent and fails.
pub fn percent(value: f64, reference: f64, what: &str) -> Result<f64> {
    if !(value.is_finite() && reference.is_finite()) {
        fail!("{what}: {value:e} V against {reference:e} V is not a pair of finite numbers");
    }
    if value == reference {
        return Ok(0.0);
    }
    if reference == 0.0 {
        fail!("{what}: {value:e} V against a reference of zero, which gives no percent");
    }
    Ok((value - reference) / reference * 1e2)
}

/// Whether a difference in percent meets the step count's criterion.
pub fn within(percent: f64) -> bool {
    percent.abs() <= STEPS_CRITERION_PCT
}

/// Whether a rerun reproduces a committed figure, within the calibration check's tolerance.
pub fn reproduces(found: f64, committed: f64) -> bool {
    found.is_finite() && committed.is_finite() && (found - committed).abs() <= CHECK_TOLERANCE * found.abs().max(committed.abs())
}

/// The largest difference of one quantity over a cell's devices, picked by `rank`, the first of equals. A
/// device in one list only fails.
pub fn largest_difference(
    cell: &str,
    variant: &[DeviceShifts],
    reference: &[DeviceShifts],
    quantity: Quantity,
    rank: Rank,
) -> Result<Difference> {
    if let Some(extra) = variant.iter().find(|d| !reference.iter().any(|r| r.device == d.device)) {
        fail!("{cell}: device {} is in the variant and not in the one it is compared with", extra.device);
    }
    let mut best: Option<Difference> = None;
    for base in reference {
        let Some(found) = variant.iter().find(|d| d.device == base.device) else {
            fail!("{cell}: device {} is missing from the variant", base.device);
        };
        let (value, against) = (quantity.of(found), quantity.of(base));
        let what = format!("{cell} {} ({}) {}", base.device, base.kit_name, quantity.describe());
        let candidate = Difference {
            cell: cell.to_string(),
            quantity,
            rank,
            device: base.device.clone(),
            kit_name: base.kit_name.clone(),
            value,
            reference: against,
            percent: percent(value, against, &what)?,
        };
        if best.as_ref().is_none_or(|b| candidate.size() > b.size()) {
            best = Some(candidate);
        }
    }
    match best {
        Some(best) => Ok(best),
        None => fail!("{cell}: no device to compare"),
    }
}

/// Every cell of `variant` against the same cell of `reference`, a largest difference per quantity and rank.
pub fn compare(variant: &Variant, reference: &Variant, measures: &[(Quantity, Rank)]) -> Result<Comparison> {
    let name = |v: &Variant| format!("{:e} s and {} steps", v.step_cap, v.steps);
    if let Some(extra) = variant.cells.iter().find(|c| !reference.cells.iter().any(|r| r.cell == c.cell)) {
        fail!("cell {} is in the variant at {} and not in the one at {}", extra.cell, name(variant), name(reference));
    }
    let mut differences = Vec::new();
    for base in &reference.cells {
        let Some(found) = variant.cells.iter().find(|c| c.cell == base.cell) else {
            fail!("cell {} is missing from the variant at {}", base.cell, name(variant));
        };
        for &(quantity, rank) in measures {
            differences.push(largest_difference(&base.cell, &found.devices, &base.devices, quantity, rank)?);
        }
    }
    Ok(Comparison {
        step_cap: variant.step_cap,
        steps: variant.steps,
        against_step_cap: reference.step_cap,
        against_steps: reference.steps,
        differences,
    })
}

/// Whether every stepped shift at `steps` meets the criterion, false where `steps` was not compared.
pub fn stands(comparisons: &[Comparison], steps: usize) -> bool {
    comparisons
        .iter()
        .find(|c| c.steps == steps)
        .and_then(|c| c.worst(Quantity::Stepped))
        .is_some_and(|worst| within(worst.percent))
}

/// The least step count whose every stepped shift meets the criterion, among those compared.
pub fn least_steps(comparisons: &[Comparison]) -> Option<usize> {
    comparisons
        .iter()
        .filter(|c| c.worst(Quantity::Stepped).is_some_and(|worst| within(worst.percent)))
        .map(|c| c.steps)
        .min()
}

/// What each study compares.
pub const CAP_MEASURES: [(Quantity, Rank); 4] = [
    (Quantity::Stepped, Rank::Percent),
    (Quantity::OneShot, Rank::Percent),
    (Quantity::SteppedHci, Rank::Percent),
    (Quantity::SteppedHci, Rank::Volts),
];
pub const STEPS_MEASURES: [(Quantity, Rank); 1] = [(Quantity::Stepped, Rank::Percent)];

fn same(a: f64, b: f64) -> bool {
    a == b || (a - b).abs() <= RECOMPUTE_TOLERANCE * a.abs().max(b.abs())
}

/// Percentages are compared in points, because a difference near zero is all rounding.
fn same_percent(a: f64, b: f64) -> bool {
    (a - b).abs() <= RECOMPUTE_TOLERANCE
}

fn same_comparison(stored: &Comparison, found: &Comparison) -> bool {
    stored.steps == found.steps
        && stored.against_steps == found.against_steps
        && stored.step_cap == found.step_cap
        && stored.against_step_cap == found.against_step_cap
        && stored.differences.len() == found.differences.len()
        && stored.differences.iter().zip(&found.differences).all(|(a, b)| {
            a.cell == b.cell
                && a.quantity == b.quantity
                && a.rank == b.rank
                && a.device == b.device
                && same(a.value, b.value)
                && same(a.reference, b.reference)
                && same_percent(a.percent, b.percent)
        })
}

impl Summary {
    /// The step-cap study's variants, the product's one first, then the finest, each found by its cap.
    pub fn cap_variants(&self) -> Result<(&Variant, &Variant)> {
        let study = &self.step_cap;
        let Some(product) = study.variants.iter().find(|v| v.step_cap == study.product) else {
            fail!("the step-cap study has no variant at the product's cap of {:e} s", study.product);
        };
        let Some(finest) = study.variants.iter().min_by(|a, b| a.step_cap.total_cmp(&b.step_cap)) else {
            fail!("the step-cap study has no variant");
        };
        if finest.step_cap >= study.product {
            fail!("the step-cap study has no variant finer than the product's cap of {:e} s", study.product);
        }
        Ok((product, finest))
    }

    /// The step-count study's variants, the file's one first, then the largest.
    pub fn steps_variants(&self) -> Result<(&Variant, &Variant)> {
        let study = &self.steps;
        let Some(product) = study.variants.iter().find(|v| v.steps == study.product) else {
            fail!("the step-count study has no variant at the file's {} steps", study.product);
        };
        let Some(finest) = study.variants.iter().max_by_key(|v| v.steps) else {
            fail!("the step-count study has no variant");
        };
        if finest.steps <= study.product {
            fail!("the step-count study has no variant with more steps than the file's {}", study.product);
        }
        Ok((product, finest))
    }

    /// Every figure that the summary derives, recomputed from its shifts; a difference fails.
    pub fn check(&self) -> Result<()> {
        let (_, finest) = self.cap_variants()?;
        let (product, most) = self.steps_variants()?;
        let cap = &self.step_cap;
        if let Some(variant) = cap.variants.iter().find(|v| v.steps != cap.steps) {
            fail!("the step-cap variant at {:e} s ran {} steps, where the study gives {}", variant.step_cap, variant.steps, cap.steps);
        }
        if let Some(variant) = self.steps.variants.iter().find(|v| v.step_cap != self.steps.step_cap) {
            fail!("the step-count variant at {} steps ran a cap of {:e} s, where the study gives {:e} s", variant.steps, variant.step_cap, self.steps.step_cap);
        }
        for comparison in cap.comparisons.iter().chain(&self.steps.comparisons) {
            for (step_cap, steps) in [(comparison.step_cap, comparison.steps), (comparison.against_step_cap, comparison.against_steps)] {
                if !cap.variants.iter().chain(&self.steps.variants).any(|v| v.step_cap == step_cap && v.steps == steps) {
                    fail!("a comparison names the variant at {step_cap:e} s and {steps} steps, which the summary does not hold");
                }
            }
        }
        let mut expected = Vec::new();
        for variant in cap.variants.iter().filter(|v| v.step_cap != finest.step_cap) {
            expected.push(compare(variant, finest, &CAP_MEASURES)?);
        }
        if expected.len() != cap.comparisons.len() || !expected.iter().zip(&cap.comparisons).all(|(a, b)| same_comparison(b, a)) {
            fail!("the step-cap comparisons differ from those recomputed from the summary's shifts");
        }

        let steps = &self.steps;
        let mut expected = Vec::new();
        for variant in steps.variants.iter().filter(|v| v.steps != most.steps) {
            expected.push(compare(variant, most, &STEPS_MEASURES)?);
        }
        if expected.len() != steps.comparisons.len() || !expected.iter().zip(&steps.comparisons).all(|(a, b)| same_comparison(b, a)) {
            fail!("the step-count comparisons differ from those recomputed from the summary's shifts");
        }
        if steps.least_steps != least_steps(&expected) {
            fail!("the least step count {:?} differs from {:?}, recomputed from the summary's shifts", steps.least_steps, least_steps(&expected));
        }
        if steps.criterion_pct != STEPS_CRITERION_PCT {
            fail!("the criterion is {} %, where this ubage holds {} %", steps.criterion_pct, STEPS_CRITERION_PCT);
        }
        if steps.stands != stands(&expected, product.steps) {
            fail!("the verdict on the file's {} steps does not follow from the comparisons", product.steps);
        }
        let mut stress = RunCounts::default();
        let mut idsat = RunCounts::default();
        for variant in cap.variants.iter().chain(&steps.variants) {
            stress.add(&variant.stress);
            idsat.add(&variant.idsat);
        }
        for (name, total, sum) in [("stress", &self.stress, &stress), ("Idsat", &self.idsat, &idsat)] {
            if total.ngspice_runs != sum.ngspice_runs || total.cached_runs != sum.cached_runs || !same(total.cpu_seconds, sum.cpu_seconds) {
                fail!("the {name} run counts {total:?} are not the sum of the variants' {sum:?}");
            }
        }
        let reference = reference_device(product, &steps.reference_cell)?;
        if !reproduces(reference.stepped, steps.committed_stepped) {
            fail!(
                "{} at the file's {} steps reaches {:e} V, where the committed calibration gives {:e} V",
                steps.reference_cell,
                product.steps,
                reference.stepped,
                steps.committed_stepped
            );
        }
        Ok(())
    }
}

fn reference_device<'a>(variant: &'a Variant, cell: &str) -> Result<&'a DeviceShifts> {
    match variant.cells.iter().find(|c| c.cell == cell).map(|c| c.devices.as_slice()) {
        Some([device]) => Ok(device),
        Some(devices) => fail!("{cell} has {} devices where the lone reference device is one", devices.len()),
        None => fail!("the variant at {} steps has no {cell}", variant.steps),
    }
}

// the runs

/// What `ubage resolution` runs.
#[derive(Debug, Clone)]
pub struct Inputs {
    pub out: PathBuf,
    pub jobs: usize,
    pub quiet: bool,
    pub flavour: String,
    /// picoseconds, besides the product's cap
    pub step_caps: Vec<f64>,
    pub cap_cells: Vec<String>,
    /// besides the coefficient file's count
    pub steps: Vec<usize>,
    pub step_cells: Vec<String>,
    pub coefficients: PathBuf,
    pub calibration: PathBuf,
    pub workload: PathBuf,
    pub summary: PathBuf,
}

fn list<T: ToString>(values: &[T]) -> String {
    values.iter().map(T::to_string).collect::<Vec<_>>().join(",")
}

impl Inputs {
    pub fn command(&self) -> String {
        format!(
            "ubage resolution --out {} --jobs {} --flavour {} --step-caps {} --cap-cells {} --steps {} --step-cells {} --coefficients {} --calibration {} --workload {} --summary {}",
            self.out.display(),
            self.jobs,
            self.flavour,
            list(&self.step_caps),
            list(&self.cap_cells),
            list(&self.steps),
            list(&self.step_cells),
            self.coefficients.display(),
            self.calibration.display(),
            self.workload.display(),
            self.summary.display()
        )
    }

    fn check(&self, set: &Coefficients) -> Result<()> {
        if self.jobs == 0 {
            fail!("--jobs must be at least 1");
        }
        if self.cap_cells.is_empty() || self.step_cells.is_empty() {
            fail!("--cap-cells and --step-cells must each name a cell");
        }
        if let Some(cap) = self.step_caps.iter().find(|cap| !(cap.is_finite() && **cap > 0.0)) {
            fail!("--step-caps: {cap} ps is not a finite cap above zero");
        }
        if !self.step_caps.iter().any(|ps| ps / 1e12 < STRESS_STEP) {
            fail!("--step-caps must hold a cap finer than the product's {} ps", STRESS_STEP * 1e12);
        }
        let file = set.extrapolation.steps;
        if let Some(steps) = self.steps.iter().find(|steps| **steps < 2) {
            fail!("--steps: {steps} is fewer than the 2 steps that the extrapolation needs");
        }
        if !self.steps.iter().any(|steps| *steps > file) {
            fail!("--steps must hold a count larger than the coefficient file's {file}");
        }
        Ok(())
    }

    /// Every cap in seconds, the product's among them, finest first.
    fn caps(&self) -> Vec<f64> {
        let mut caps: Vec<f64> = self.step_caps.iter().map(|ps| ps / 1e12).collect();
        caps.push(STRESS_STEP);
        caps.sort_by(f64::total_cmp);
        caps.dedup();
        caps
    }

    /// Every step count, the file's among them, least first.
    fn counts(&self, set: &Coefficients) -> Vec<usize> {
        let mut counts = self.steps.clone();
        counts.push(set.extrapolation.steps);
        counts.sort();
        counts.dedup();
        counts
    }
}

/// A cap as a folder name in picoseconds, such as `2ps`.
fn cap_folder(seconds: f64) -> String {
    format!("{}ps", (seconds * 1e18).round() / 1e6)
}

/// Ages the cells at one step cap and step count in a build folder of their own, and with them, when asked,
/// the calibration's lone device with the committed prefactors held.
struct Runner<'a> {
    set: &'a Coefficients,
    calibration: &'a Calibration,
    workload: &'a Workload,
    kit: &'a kit::Kit,
    pool: Pool,
}

impl Runner<'_> {
    fn variant(&self, folder: &Path, cells: &[String], step_cap: f64, steps: usize, reference: bool) -> Result<Variant> {
        let mut set = self.set.clone();
        set.extrapolation.steps = steps;
        let pool = &self.pool;

        // the cells
        let mut setups = Vec::new();
        for cell in cells {
            setups.push(setup(cell, self.kit, &folder.join("netlists").join("tt"))?);
        }
        let mut dielectrics = BTreeMap::new();
        for device in setups.iter().flat_map(|s| &s.netlist.devices) {
            if !dielectrics.contains_key(&device.model) {
                dielectrics.insert(device.model.clone(), kit::card::dielectric(&self.kit.models, &device.model)?);
            }
        }
        let mut ager = Ager {
            coefficients: &set,
            calibration: self.calibration,
            workload: self.workload,
            pool,
            out: folder.to_path_buf(),
            dielectrics,
            counts: Default::default(),
            step_cap,
        };
        let agings = ager.age(&setups)?;
        let mut shifts: Vec<CellShifts> = agings.iter().map(cell_shifts).collect();
        let mut stress = RunCounts::of(&ager.counts.stress);
        let idsat = RunCounts::of(&ager.counts.idsat);

        // the lone reference device
        if reference {
            let mut calibrator = Calibrator {
                coefficients: &set,
                bench: Bench { models: self.kit.models.clone(), folder: folder.join("calibration") },
                stress_folder: folder.join("stress").join("calibration"),
                pool,
                dielectric: kit::card::dielectric(&self.kit.models, &set.reference.model)?,
                counts: Counts::default(),
            };
            let fresh = calibrator.stress_waveform(0, 0.0)?;
            let nbti = self.calibration.nbti;
            let once = calibrator.one_shot_held(nbti, &fresh)?;
            let reached = calibrator.stepped_held(nbti, &fresh)?;
            stress.add(&RunCounts::of(&calibrator.counts));
            shifts.insert(
                0,
                CellShifts {
                    cell: reference_name(&set),
                    devices: vec![DeviceShifts {
                        device: "N1".into(),
                        kit_name: "M1".into(),
                        model: set.reference.model.clone(),
                        stepped: reached.total(),
                        stepped_hci: reached.hci,
                        one_shot: once.total(),
                    }],
                },
            );
        }
        Ok(Variant { step_cap, steps, folder: folder.display().to_string(), cells: shifts, stress, idsat })
    }
}

/// The step-cap study of variants given finest first, each compared with the finest.
pub fn cap_study(product: f64, steps: usize, variants: Vec<Variant>) -> Result<StepCapStudy> {
    let Some((finest, rest)) = variants.split_first() else {
        fail!("the step-cap study has no variant");
    };
    let comparisons = rest.iter().map(|v| compare(v, finest, &CAP_MEASURES)).collect::<Result<Vec<_>>>()?;
    Ok(StepCapStudy { product, steps, variants, comparisons })
}

/// The step-count study of variants given least count first, each compared with the largest count.
pub fn steps_study(product: usize, reference_cell: String, committed_stepped: f64, variants: Vec<Variant>) -> Result<StepsStudy> {
    let Some((most, rest)) = variants.split_last() else {
        fail!("the step-count study has no variant");
    };
    let comparisons = rest.iter().map(|v| compare(v, most, &STEPS_MEASURES)).collect::<Result<Vec<_>>>()?;
    Ok(StepsStudy {
        product,
        step_cap: most.step_cap,
        reference_cell,
        committed_stepped,
        criterion_pct: STEPS_CRITERION_PCT,
        stands: stands(&comparisons, product),
        least_steps: least_steps(&comparisons),
        variants,
        comparisons,
    })
}

fn cell_shifts(aging: &CellAging) -> CellShifts {
    let stepped = &aging.views[&Method::Stepped];
    let once = &aging.views[&Method::OneShot];
    let devices = stepped
        .iter()
        .zip(once)
        .map(|(step, one)| DeviceShifts {
            device: step.device.name.clone(),
            kit_name: step.device.kit_name.clone(),
            model: step.device.model.clone(),
            stepped: step.shift.total(),
            stepped_hci: step.shift.hci,
            one_shot: one.shift.total(),
        })
        .collect();
    CellShifts { cell: aging.cell.clone(), devices }
}

/// Runs both studies, writes the summary and returns it.
pub fn run(inputs: &Inputs) -> Result<Summary> {
    let set = Coefficients::load(&inputs.coefficients)?;
    let calibration = Calibration::load(&inputs.calibration, &inputs.coefficients)?;
    let workload = Workload::load(&inputs.workload)?;
    inputs.check(&set)?;
    let started = Instant::now();
    let kit = kit::locate(&inputs.flavour)?;
    let runner = Runner {
        set: &set,
        calibration: &calibration,
        workload: &workload,
        kit: &kit,
        pool: Pool { jobs: inputs.jobs, cache: inputs.out.join("cache"), runs: inputs.out.join("runs"), osdi: kit.osdi.clone(), progress: !inputs.quiet },
    };
    let full = |base: &String| format!("{base}_ASAP7_75t_{}", inputs.flavour);
    let root = inputs.out.join("resolution");

    // step cap, finest first
    let caps = inputs.caps();
    let cap_cells: Vec<String> = inputs.cap_cells.iter().map(full).collect();
    let mut variants = Vec::new();
    for cap in &caps {
        let folder = root.join("step_cap").join(cap_folder(*cap));
        variants.push(runner.variant(&folder, &cap_cells, *cap, set.extrapolation.steps, false)?);
    }
    let step_cap = cap_study(STRESS_STEP, set.extrapolation.steps, variants)?;

    // step count, least first
    let counts = inputs.counts(&set);
    let step_cells: Vec<String> = inputs.step_cells.iter().map(full).collect();
    let mut variants = Vec::new();
    for steps in &counts {
        let folder = root.join("steps").join(steps.to_string());
        variants.push(runner.variant(&folder, &step_cells, STRESS_STEP, *steps, true)?);
    }
    let steps = steps_study(set.extrapolation.steps, reference_name(&set), calibration.calibration.stepped_shift, variants)?;

    // totals
    let mut stress = RunCounts::default();
    let mut idsat = RunCounts::default();
    for variant in step_cap.variants.iter().chain(&steps.variants) {
        stress.add(&variant.stress);
        idsat.add(&variant.idsat);
    }
    let summary = Summary {
        command: inputs.command(),
        commit: crate::report::commit_stamp()?,
        jobs: inputs.jobs,
        flavour: inputs.flavour.clone(),
        step_cap,
        steps,
        stress,
        idsat,
        seconds: started.elapsed().as_secs_f64(),
    };
    let json = serde_json::to_string_pretty(&summary).map_err(|e| Error(format!("resolution summary: {e}")))?;
    write_atomic(&inputs.summary, json.as_bytes())?;
    summary.check()?;
    Ok(summary)
}

/// Fails where the coefficient file's step count misses the criterion, naming the least count run that meets
/// it.
pub fn verdict(summary: &Summary, path: &Path) -> Result<()> {
    let steps = &summary.steps;
    if steps.stands {
        return Ok(());
    }
    let least = match steps.least_steps {
        Some(least) => format!("the least step count run that meets it is {least}"),
        None => "no step count run below the largest meets it".to_string(),
    };
    fail!(
        "{}: the file's {} steps miss the {} % criterion against {} steps, and {least}",
        path.display(),
        steps.product,
        steps.criterion_pct,
        steps.variants.last().map_or(0, |v| v.steps)
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::aging::extrapolate::{one_shot, step_times, stepped, Stress};
    use crate::aging::stress::Rates;

    fn device(name: &str, stepped: f64) -> DeviceShifts {
        DeviceShifts {
            device: name.into(),
            kit_name: name.replace('N', "M"),
            model: "nmos_rvt".into(),
            stepped,
            stepped_hci: stepped / 10.0,
            one_shot: stepped * 1.05,
        }
    }

    fn variant(steps: usize, devices: Vec<DeviceShifts>) -> Variant {
        Variant {
            step_cap: STRESS_STEP,
            steps,
            folder: format!("build/resolution/steps/{steps}"),
            cells: vec![CellShifts { cell: "INVA_ASAP7_75t_R".into(), devices }],
            stress: RunCounts::default(),
            idsat: RunCounts::default(),
        }
    }

    #[test]
    fn percent_of_two_shifts_by_hand() {
        // (21.22 - 21.04) / 21.04 = 0.855513 %
        let found = percent(0.02122, 0.02104, "N5").unwrap();
        assert!((found - 0.18 / 21.04 * 100.0).abs() < 1e-9, "{found}");
        assert!((found - 0.855513).abs() < 1e-6, "{found}");
        assert_eq!(percent(0.0, 0.0, "N0").unwrap(), 0.0);
        assert!(percent(f64::NAN, 0.01, "N0").is_err());
    }

    #[test]
    fn zero_reference_fails_and_names_the_device() {
        let error = percent(1e-6, 0.0, "INVA N3 (M3) stepped shift").unwrap_err().0;
        assert!(error.contains("N3") && error.contains("zero"), "{error}");
        let variant_shifts = [device("N0", 0.01), device("N3", 1e-6)];
        let reference_shifts = [device("N0", 0.01), device("N3", 0.0)];
        let error = largest_difference("INVA", &variant_shifts, &reference_shifts, Quantity::Stepped, Rank::Percent).unwrap_err().0;
        assert!(error.contains("INVA N3 (M3)"), "{error}");
    }

    #[test]
    fn largest_difference_picks_the_worst_in_either_order() {
        // N0 is 1 % up, N1 2 % down
        let reference = [device("N0", 0.010), device("N1", 0.020)];
        let variant = [device("N0", 0.0101), device("N1", 0.0196)];
        let found = largest_difference("INVA", &variant, &reference, Quantity::Stepped, Rank::Percent).unwrap();
        assert_eq!((found.device.as_str(), found.kit_name.as_str()), ("N1", "M1"));
        assert!((found.percent + 2.0).abs() < 1e-9);

        let reversed_reference = [reference[1].clone(), reference[0].clone()];
        let reversed_variant = [variant[1].clone(), variant[0].clone()];
        let found = largest_difference("INVA", &reversed_variant, &reversed_reference, Quantity::Stepped, Rank::Percent).unwrap();
        assert_eq!(found.device, "N1");

        // the other way round, N0 is the worse
        let variant = [device("N0", 0.0097), device("N1", 0.0202)];
        assert_eq!(largest_difference("INVA", &variant, &reference, Quantity::Stepped, Rank::Percent).unwrap().device, "N0");
        let reversed_variant = [variant[1].clone(), variant[0].clone()];
        assert_eq!(largest_difference("INVA", &reversed_variant, &reversed_reference, Quantity::Stepped, Rank::Percent).unwrap().device, "N0");
    }

    #[test]
    fn rank_in_volts_can_pick_another_device() {
        // N0: 0.02 mV of 2 mV, 1 %; N1: 0.01 mV of 0.1 mV, 10 %
        let reference = [device("N0", 0.020), device("N1", 0.001)];
        let variant = [device("N0", 0.0202), device("N1", 0.0011)];
        let by_percent = largest_difference("INVA", &variant, &reference, Quantity::SteppedHci, Rank::Percent).unwrap();
        let by_volts = largest_difference("INVA", &variant, &reference, Quantity::SteppedHci, Rank::Volts).unwrap();
        assert_eq!((by_percent.device.as_str(), by_volts.device.as_str()), ("N1", "N0"));
        assert!((by_volts.volts() - 2e-5).abs() < 1e-12);
    }

    #[test]
    fn device_or_cell_missing_from_one_variant_fails() {
        let reference = [device("N0", 0.01), device("N1", 0.02)];
        let short = [device("N0", 0.01)];
        let error = largest_difference("INVA", &short, &reference, Quantity::Stepped, Rank::Percent).unwrap_err().0;
        assert!(error.contains("N1") && error.contains("missing"), "{error}");
        let error = largest_difference("INVA", &reference, &short, Quantity::Stepped, Rank::Percent).unwrap_err().0;
        assert!(error.contains("N1"), "{error}");

        let mut other = variant(6, reference.to_vec());
        other.cells[0].cell = "INVB_ASAP7_75t_R".into();
        assert!(compare(&other, &variant(24, reference.to_vec()), &STEPS_MEASURES).unwrap_err().0.contains("INVB_ASAP7_75t_R"));
        assert!(compare(&variant(24, reference.to_vec()), &other, &STEPS_MEASURES).unwrap_err().0.contains("INVA_ASAP7_75t_R"));
    }

    #[test]
    fn criterion_just_inside_and_just_past() {
        assert!(within(0.4999) && within(-0.4999) && within(STEPS_CRITERION_PCT));
        assert!(!within(0.5001) && !within(-0.5001) && !within(f64::NAN));

        let most = variant(24, vec![device("N0", 0.0100)]);
        let inside = variant(6, vec![device("N0", 0.0100 * (1.0 + 0.4999e-2))]);
        let past = variant(8, vec![device("N0", 0.0100 * (1.0 + 0.5001e-2))]);
        let study = steps_study(6, "ubage_pmos_rvt".into(), 0.0316, vec![inside.clone(), past.clone(), most.clone()]).unwrap();
        assert!(study.stands);
        assert_eq!(study.least_steps, Some(6));
        let study = steps_study(8, "ubage_pmos_rvt".into(), 0.0316, vec![inside, past, most]).unwrap();
        assert!(!study.stands);
        assert_eq!(study.least_steps, Some(6));
    }

    #[test]
    fn least_count_is_the_least_that_meets() {
        let most = variant(24, vec![device("N0", 0.0100)]);
        let counts = [(6, 1.2e-2), (8, 0.7e-2), (12, 0.4e-2), (10, 0.45e-2)];
        let variants: Vec<Variant> = counts.iter().map(|(steps, off)| variant(*steps, vec![device("N0", 0.0100 * (1.0 + off))])).collect();
        let comparisons: Vec<Comparison> = variants.iter().map(|v| compare(v, &most, &STEPS_MEASURES).unwrap()).collect();
        assert_eq!(least_steps(&comparisons), Some(10));
        assert!(!stands(&comparisons, 6) && stands(&comparisons, 12));
        assert!(!stands(&comparisons, 14), "a count that was not compared does not stand");
        assert_eq!(least_steps(&comparisons[..2]), None);
    }

    #[test]
    fn rerun_reproduces_within_the_check_tolerance() {
        let committed = 0.0316798;
        assert!(reproduces(committed * (1.0 + 0.9 * CHECK_TOLERANCE), committed));
        assert!(!reproduces(committed * (1.0 + 1.1 * CHECK_TOLERANCE), committed));
        assert!(!reproduces(committed * (1.0 - 1.1 * CHECK_TOLERANCE), committed));
        assert!(!reproduces(f64::NAN, committed));
    }

    // the step count can only matter through the shifts' feedback on the stress
    #[test]
    fn fixed_rate_gives_the_same_shift_at_every_count() {
        let age = 3.15576e8;
        let fixed = Stress { rates: Rates { interface: 2.3e-17, oxide: 4.1e-20, hci: 7.7e-9, duty: 0.6 }, nit: 0.25, not: 0.2, hn: 0.45, recovery: 0.8 };
        let once = one_shot(&fixed, age);
        for steps in [2, 6, 11, 12, 24, 96] {
            let history = stepped(&step_times(age, 1e-4, steps), 1, |_, _| Ok(vec![fixed])).unwrap();
            let reached = history.last().unwrap()[0];
            assert_eq!(history.len(), steps);
            for (found, expected) in [(reached.interface, once.interface), (reached.oxide, once.oxide), (reached.hci, once.hci), (reached.total(), once.total())] {
                assert!((found / expected - 1.0).abs() < 1e-12, "{steps} steps: {found} against {expected}");
            }
        }
    }

    #[test]
    fn worst_of_a_comparison_in_either_order() {
        let most = variant(24, vec![device("N0", 0.0100), device("N1", 0.0200)]);
        let six = variant(6, vec![device("N0", 0.0101), device("N1", 0.0196)]);
        let mut comparison = compare(&six, &most, &STEPS_MEASURES).unwrap();
        let other = Difference { cell: "INVB_ASAP7_75t_R".into(), percent: 1.5, ..comparison.differences[0].clone() };
        comparison.differences.push(other);
        assert_eq!(comparison.worst(Quantity::Stepped).unwrap().cell, "INVA_ASAP7_75t_R");
        comparison.differences.reverse();
        assert_eq!(comparison.worst(Quantity::Stepped).unwrap().cell, "INVA_ASAP7_75t_R");
        assert!(comparison.worst(Quantity::OneShot).is_none());
    }

    #[test]
    fn options_need_a_finer_cap_and_a_larger_count() {
        let set = Coefficients::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/aging/coefficients.toml"))).unwrap();
        let file = set.extrapolation.steps;
        let inputs = Inputs {
            out: "build".into(),
            jobs: 2,
            quiet: true,
            flavour: "R".into(),
            step_caps: vec![1.0, 5.0],
            cap_cells: vec!["AOI22xp5".into()],
            steps: vec![4 * file],
            step_cells: vec!["AOI22xp5".into()],
            coefficients: "aging/coefficients.toml".into(),
            calibration: "aging/calibration.toml".into(),
            workload: "aging/workload.toml".into(),
            summary: "build/reports/resolution.json".into(),
        };
        inputs.check(&set).unwrap();
        assert_eq!(inputs.caps(), vec![1e-12, STRESS_STEP, 5e-12]);
        assert_eq!(inputs.counts(&set), vec![file, 4 * file]);
        assert_eq!(cap_folder(inputs.caps()[1]), "2ps");
        for broken in [
            Inputs { step_caps: vec![5.0], ..inputs.clone() },
            Inputs { step_caps: vec![1.0, -1.0], ..inputs.clone() },
            Inputs { steps: vec![file - 1], ..inputs.clone() },
            Inputs { steps: vec![1, 4 * file], ..inputs.clone() },
            Inputs { jobs: 0, ..inputs.clone() },
            Inputs { step_cells: Vec::new(), ..inputs.clone() },
        ] {
            assert!(broken.check(&set).is_err(), "{broken:?}");
        }
    }
}
