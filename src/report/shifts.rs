use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::aging::cell::{Method, SHIFT_COLUMNS};
use crate::aging::workload::Workload;
use crate::liberty::comment::{assumed_markdown, Sources};
use crate::report::table_text;
use crate::error::{io_error, read_json};
use crate::{fail, Error, Result};

/// Budget of the cold run's stress transients: wall seconds on this many workers for this many cells.
pub const STRESS_BUDGET_SECONDS: f64 = 180.0;
pub const STRESS_BUDGET_WORKERS: usize = 2;
pub const STRESS_BUDGET_CELLS: usize = 24;

/// Relative difference allowed between a run's input period and the one the workload declares. The periods
/// pass through JSON as decimals, so they are compared within a tolerance and not for equality.
const PERIOD_TOLERANCE: f64 = 1e-9;

/// The files that `reports/shifts_tt_FLAVOUR.md` is written from.
#[derive(Debug, Clone)]
pub struct Inputs {
    pub flavour: String,
    /// folder of the shift tables, one subfolder per view
    pub shifts: PathBuf,
    /// summary of the cold `ubage age` run
    pub run: PathBuf,
    /// summary of its warm rerun
    pub rerun: PathBuf,
    /// summary of `scripts/recompute_shifts.py cells`
    pub recompute: PathBuf,
    /// signoff's `report.json`
    pub signoff: PathBuf,
    /// the signoff configuration that lists the faults
    pub config: PathBuf,
    pub out: PathBuf,
    /// summary of `ubage resolution`, whose step-cap study gets a section
    pub resolution: Option<PathBuf>,
}

impl Inputs {
    pub fn command(&self) -> String {
        let resolution = self.resolution.as_ref().map(|path| format!(" --resolution {}", path.display())).unwrap_or_default();
        format!(
            "ubage report shifts --flavour {} --shifts {} --run {} --rerun {} --recompute {} --signoff {} --config {}{resolution} --out {}",
            self.flavour,
            self.shifts.display(),
            self.run.display(),
            self.rerun.display(),
            self.recompute.display(),
            self.signoff.display(),
            self.config.display(),
            self.out.display()
        )
    }
}

// run summary of `ubage age`

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StressCounts {
    pub ngspice_runs: usize,
    pub cached_runs: usize,
    pub cpu_seconds: f64,
    pub seconds: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct IdsatCounts {
    pub ngspice_runs: usize,
    pub cached_runs: usize,
    pub cpu_seconds: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InputPin {
    pub pin: String,
    pub period: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellRun {
    pub cell: String,
    pub devices: usize,
    pub inputs: Vec<InputPin>,
    /// farads
    pub load: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunSummary {
    pub commit: String,
    pub files: AgingFiles,
    pub jobs: usize,
    pub seconds: f64,
    pub stress: StressCounts,
    pub idsat: IdsatCounts,
    pub cells: Vec<CellRun>,
}

/// The files the run aged by, as it named them.
#[derive(Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct AgingFiles {
    pub workload: String,
    pub coefficients: String,
    pub calibration: String,
}

// summary of the numpy recomputation

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RecomputeView {
    pub devices: usize,
    pub stressed: usize,
    pub failed: Vec<String>,
    /// signed, in percent of the recomputed shift
    pub worst_pct: f64,
    pub worst_mv: f64,
    pub worst_device: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RecomputeCell {
    pub passed: bool,
    pub netlists_checked: usize,
    pub views: BTreeMap<String, RecomputeView>,
    #[serde(default)]
    pub errors: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RecomputeSummary {
    pub passed: bool,
    pub cells: BTreeMap<String, RecomputeCell>,
    #[serde(default)]
    pub errors: Vec<String>,
}

// signoff's faults check and the faults it was given

/// Signoff may add keys to an item, as it does for arcs, so an item takes unknown keys.
#[derive(Debug, Deserialize)]
pub struct SignoffItem {
    pub name: String,
    pub status: String,
    pub text: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SignoffGroup {
    pub status: String,
    pub seconds: f64,
    pub items: Vec<SignoffItem>,
    pub figures: serde_json::Map<String, serde_json::Value>,
    pub notes: Vec<String>,
}

/// A `[[fault]]` entry. Its other keys (build, command, fails, release) are signoff's own.
#[derive(Debug, Deserialize)]
pub struct Fault {
    pub name: String,
    pub patch: String,
    pub says: String,
}

#[derive(Debug, Deserialize)]
struct FaultList {
    #[serde(default)]
    fault: Vec<Fault>,
}

/// One device line of a shift table.
#[derive(Debug, Clone)]
pub struct ShiftRow {
    pub device: String,
    pub kit_name: String,
    pub duty: f64,
    pub interface: f64,
    pub oxide: f64,
    pub hci: f64,
    pub recovery: f64,
    pub shift: f64,
    pub idsat_loss: f64,
    pub knob: String,
    pub value: f64,
}

impl ShiftRow {
    fn label(&self) -> String {
        format!("{} ({})", self.device, self.kit_name)
    }
}

fn read_faults(path: &Path) -> Result<Vec<Fault>> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    let list: FaultList = toml::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e.to_string().trim_end())))?;
    if list.fault.is_empty() {
        fail!("{}: no [[fault]] entry", path.display());
    }
    Ok(list.fault)
}

fn read_fault_group(path: &Path) -> Result<SignoffGroup> {
    let report: serde_json::Value = read_json(path)?;
    let Some(group) = report.pointer("/checks/faults") else {
        fail!("{}: no faults check", path.display());
    };
    serde_json::from_value(group.clone()).map_err(|e| Error(format!("{}: faults check: {}", path.display(), e)))
}

/// Reads one shift table, which must hold exactly the header that `ubage age` writes and a line per device.
pub fn read_shift_table(path: &Path) -> Result<Vec<ShiftRow>> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    let mut lines = text.lines();
    if !lines.next().is_some_and(|title| title.starts_with("# ")) {
        fail!("{}: no title line", path.display());
    }
    let header: Vec<&str> = lines.next().unwrap_or_default().split('\t').collect();
    if header != SHIFT_COLUMNS {
        fail!("{}: the header is not `{}`", path.display(), SHIFT_COLUMNS.join(" "));
    }

    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        let number = index + 3;
        let fields: Vec<&str> = line.split('\t').collect();
        if fields.len() != SHIFT_COLUMNS.len() {
            fail!("{}:{number}: {} fields where the header has {}", path.display(), fields.len(), SHIFT_COLUMNS.len());
        }
        let value = |column: usize| -> Result<f64> {
            match fields[column].parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => fail!("{}:{number}: {} is {:?}, not a finite number", path.display(), SHIFT_COLUMNS[column], fields[column]),
            }
        };
        if fields[3].parse::<usize>().is_err() {
            fail!("{}:{number}: nfin is {:?}", path.display(), fields[3]);
        }
        for column in (4..14).chain([15]) {
            value(column)?;
        }
        rows.push(ShiftRow {
            device: fields[0].to_string(),
            kit_name: fields[1].to_string(),
            duty: value(4)?,
            interface: value(8)?,
            oxide: value(9)?,
            hci: value(10)?,
            recovery: value(11)?,
            shift: value(12)?,
            idsat_loss: value(13)?,
            knob: fields[14].to_string(),
            value: value(15)?,
        });
    }
    if rows.is_empty() {
        fail!("{}: no device", path.display());
    }
    Ok(rows)
}

/// The row with the largest value, the first of equals.
pub fn largest<T>(rows: &[T], value: impl Fn(&T) -> f64) -> (&T, f64) {
    let mut best = (&rows[0], value(&rows[0]));
    for row in &rows[1..] {
        let candidate = value(row);
        if candidate > best.1 {
            best = (row, candidate);
        }
    }
    best
}

/// The row with the least value, the first of equals.
pub fn least<T>(rows: &[T], value: impl Fn(&T) -> f64) -> (&T, f64) {
    let mut best = (&rows[0], value(&rows[0]));
    for row in &rows[1..] {
        let candidate = value(row);
        if candidate < best.1 {
            best = (row, candidate);
        }
    }
    best
}

fn mv(volts: f64) -> String {
    format!("{:.3} mV", volts * 1e3)
}

fn pct(fraction: f64) -> String {
    format!("{:.3} %", fraction * 1e2)
}

/// A declared value in plain decimals, without trailing zeros.
fn plain(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Text from an input, made safe for a table cell.
/// One cell's four views, read and checked against the run summary.
struct CellShifts<'a> {
    cell: &'a CellRun,
    views: BTreeMap<Method, Vec<ShiftRow>>,
}

fn cell_shifts<'a>(inputs: &Inputs, cell: &'a CellRun) -> Result<CellShifts<'a>> {
    let mut views = BTreeMap::new();
    let mut names: Option<(PathBuf, Vec<String>)> = None;
    for method in Method::ALL {
        let path = inputs.shifts.join(method.view()).join(format!("{}.tsv", cell.cell));
        let rows = read_shift_table(&path)?;
        let knob = if method == Method::Current { "ids0mult" } else { "delvtrand" };
        if let Some(row) = rows.iter().find(|row| row.knob != knob) {
            fail!("{}: device {} carries {}, where {} writes {knob}", path.display(), row.device, row.knob, method.view());
        }
        let devices: Vec<String> = rows.iter().map(|row| row.device.clone()).collect();
        if devices.len() != cell.devices {
            fail!("{}: {} devices, where {} gives {} for {}", path.display(), devices.len(), inputs.run.display(), cell.devices, cell.cell);
        }
        match &names {
            Some((first, expected)) if *expected != devices => {
                fail!("{}: devices {} differ from {} in {}", path.display(), devices.join(" "), expected.join(" "), first.display())
            }
            Some(_) => {}
            None => names = Some((path.clone(), devices)),
        }
        views.insert(method, rows);
    }
    Ok(CellShifts { cell, views })
}

fn check_workload(run: &RunSummary, path: &Path, workload: &Workload) -> Result<()> {
    for cell in &run.cells {
        if cell.inputs.is_empty() {
            fail!("{}: {} has no input", path.display(), cell.cell);
        }
        for (index, input) in cell.inputs.iter().enumerate() {
            let declared = workload.period(index);
            if (input.period - declared).abs() > PERIOD_TOLERANCE * declared {
                fail!(
                    "{}: input {} of {} has a period of {:e} s, where the workload gives {:e} s",
                    path.display(),
                    input.pin,
                    cell.cell,
                    input.period,
                    declared
                );
            }
        }
    }
    Ok(())
}

fn recompute_cell<'a>(summary: &'a RecomputeSummary, path: &Path, cell: &str, rows: &[ShiftRow]) -> Result<&'a RecomputeCell> {
    let Some(found) = summary.cells.get(cell) else {
        fail!("{}: no cell {cell}", path.display());
    };
    if !found.passed || !found.errors.is_empty() {
        fail!("{}: the recomputation of {cell} failed, so no report is written from it", path.display());
    }
    for method in Method::ALL {
        let Some(view) = found.views.get(method.view()) else {
            fail!("{}: {cell} has no view {}", path.display(), method.view());
        };
        if !view.failed.is_empty() {
            fail!("{}: the recomputation of {cell} failed in {} on {}", path.display(), method.view(), view.failed.join(", "));
        }
        if view.devices != rows.len() {
            fail!("{}: {cell} has {} devices in {}, where its shift tables have {}", path.display(), view.devices, method.view(), rows.len());
        }
        if !rows.iter().any(|row| row.device == view.worst_device) {
            fail!("{}: {cell} {} names device {}, which is not in its shift tables", path.display(), method.view(), view.worst_device);
        }
    }
    Ok(found)
}

fn fault_item<'a>(items: &'a [SignoffItem], fault: &Fault, path: &Path) -> Result<&'a SignoffItem> {
    let exact: Vec<&SignoffItem> = items.iter().filter(|item| item.name == fault.name).collect();
    let found = if exact.is_empty() { items.iter().filter(|item| item.name.contains(&fault.name)).collect() } else { exact };
    match found.as_slice() {
        [item] => Ok(item),
        [] => fail!("{}: no faults item for fault {}", path.display(), fault.name),
        many => fail!(
            "{}: fault {} matches {} items ({})",
            path.display(),
            fault.name,
            many.len(),
            many.iter().map(|item| item.name.as_str()).collect::<Vec<_>>().join(", ")
        ),
    }
}

/// `reports/shifts_tt_FLAVOUR.md` from an aging run, its rerun, the numpy recomputation and a signoff run.
pub fn report(inputs: &Inputs) -> Result<String> {
    let flavour = inputs.flavour.as_str();
    let run: RunSummary = read_json(&inputs.run)?;
    let rerun: RunSummary = read_json(&inputs.rerun)?;
    if rerun.files != run.files {
        fail!("{}: the rerun aged by {:?}, where the cold run aged by {:?}", inputs.rerun.display(), rerun.files, run.files);
    }
    let sources = Sources::new(&run.files.workload, &run.files.coefficients, &run.files.calibration)
        .map_err(|e| Error(format!("{}: {e}", inputs.run.display())))?;
    let workload = Workload::load(Path::new(&run.files.workload))?;
    let recompute: RecomputeSummary = read_json(&inputs.recompute)?;
    let group = read_fault_group(&inputs.signoff)?;
    let faults = read_faults(&inputs.config)?;
    let resolution = match &inputs.resolution {
        Some(path) => Some((crate::report::resolution::read(path)?, path)),
        None => None,
    };

    // the runs
    let suffix = format!("_ASAP7_75t_{flavour}");
    // the run's counts cover every flavour it aged, and the tables this one
    let own: Vec<&CellRun> = run.cells.iter().filter(|cell| cell.cell.ends_with(&suffix)).collect();
    if own.is_empty() {
        fail!("{}: no cell of flavour {flavour}", inputs.run.display());
    }
    check_workload(&run, &inputs.run, &workload)?;
    let names = |summary: &RunSummary| summary.cells.iter().map(|cell| cell.cell.clone()).collect::<Vec<_>>();
    if names(&rerun) != names(&run) {
        fail!("{}: the rerun aged {}, where the cold run aged {}", inputs.rerun.display(), names(&rerun).join(" "), names(&run).join(" "));
    }
    if rerun.commit != run.commit {
        fail!("{}: the rerun was made at {}, the cold run at {}", inputs.rerun.display(), rerun.commit, run.commit);
    }
    if !recompute.passed || !recompute.errors.is_empty() {
        fail!("{}: the recomputation failed, so no report is written from it", inputs.recompute.display());
    }

    let cells: Vec<CellShifts> = own.iter().map(|cell| cell_shifts(inputs, cell)).collect::<Result<_>>()?;
    let mut checks = Vec::new();
    for shifts in &cells {
        checks.push(recompute_cell(&recompute, &inputs.recompute, &shifts.cell.cell, &shifts.views[&Method::Stepped])?);
    }

    let mut out = format!("# Device shifts of the {flavour} cells\n\n");

    // workload and sources
    let mut loads: Vec<(String, Vec<&str>)> = Vec::new();
    for cell in &own {
        let load = format!("{} fF", plain(cell.load * 1e15));
        match loads.iter_mut().find(|(value, _)| *value == load) {
            Some((_, cells)) => cells.push(&cell.cell),
            None => loads.push((load, vec![&cell.cell])),
        }
    }
    let loads: Vec<String> = loads.iter().map(|(load, cells)| format!("{load} for {}", cells.join(", "))).collect();
    let loads = match loads.split_last() {
        Some((last, rest)) if !rest.is_empty() => format!("{}, and {last}", rest.join("; ")),
        _ => loads.join(""),
    };
    out.push_str(&format!(
        "{} There is no aging data for ASAP7 and no use profile of the macro. Every cell is aged under the same workload. The first input of its port list is a square wave at {} GHz \
         and each further input runs at half the frequency of the one before, so one period of the slowest input visits every input vector. \
         Edges have a table slew of {} ps, the supply is {} V, the temperature is {} °C and the age is {} years. The output is loaded by the \
         rule `{}`, the middle point of the cell's own load grid, which gives {}.\n\n",
        assumed_markdown(&sources),
        plain(workload.frequency / 1e9),
        plain(workload.slew * 1e12),
        plain(workload.supply),
        plain(workload.temperature),
        plain(workload.age_years),
        workload.load,
        loads
    ));
    out.push_str(&format!(
        "The figures come from one cold run of `ubage age` at commit {} on {} workers and its warm rerun, the shift tables in `{}`, \
         the numpy check `scripts/recompute_shifts.py cells` (`{}`) and the faults check of `signoff run` (`{}`). This report is written by\n\n    {}\n",
        run.commit,
        run.jobs,
        inputs.shifts.display(),
        inputs.recompute.display(),
        inputs.signoff.display(),
        inputs.command()
    ));

    // reference view
    out.push_str(&format!(
        "\n## Reference view\n\nIn the reference view (`{}`) each device's shift is the sum of its interface-trap and oxide-trap BTI terms, \
         each after recovery (the DC value times the device's recovery factor), and its HCI term. The table gives the largest of each term \
         over the cell's devices, with the device that has it, and the range of the BTI duty of the last step's stress transient.\n\n",
        Method::Stepped.view()
    ));
    out.push_str("| cell | devices | stress load | interface traps | oxide traps | HCI | duty |\n|---|---|---|---|---|---|---|\n");
    for shifts in &cells {
        let cell = shifts.cell;
        let rows = &shifts.views[&Method::Stepped];
        let (interface_row, interface) = largest(rows, |row| row.interface * row.recovery);
        let (oxide_row, oxide) = largest(rows, |row| row.oxide * row.recovery);
        let (hci_row, hci) = largest(rows, |row| row.hci);
        let (_, low) = least(rows, |row| row.duty);
        let (_, high) = largest(rows, |row| row.duty);
        out.push_str(&format!(
            "| {} | {} | {} fF | {} {} | {} {} | {} {} | {} to {} |\n",
            cell.cell,
            rows.len(),
            plain(cell.load * 1e15),
            mv(interface),
            interface_row.label(),
            mv(oxide),
            oxide_row.label(),
            mv(hci),
            hci_row.label(),
            pct(low),
            pct(high)
        ));
    }

    // methods
    out.push_str(&format!(
        "\n## Methods against the reference\n\nEach shift is the largest over the cell's devices in its view: one-shot (`{}`), stepped (`{}`) and \
         method 3 (`{}`). The ratio is the stepped shift of the device with the largest stepped shift over its own one-shot shift. Method 2 \
         (`{}`) writes `ids0mult` and not a shift, so its least value is given. The last column is the worst difference between a shift \
         that `ubage` wrote and the one numpy recomputed, over the four views, with the view and device.\n\n",
        Method::OneShot.view(),
        Method::Stepped.view(),
        Method::Dc.view(),
        Method::Current.view()
    ));
    out.push_str("| cell | one-shot | stepped | stepped / one-shot | method 3 | least `ids0mult` | numpy difference |\n|---|---|---|---|---|---|---|\n");
    let mut netlists = 0;
    for (shifts, check) in cells.iter().zip(&checks) {
        let cell = shifts.cell;
        let (once_row, once) = largest(&shifts.views[&Method::OneShot], |row| row.shift);
        let (stepped_row, stepped) = largest(&shifts.views[&Method::Stepped], |row| row.shift);
        let same = shifts.views[&Method::OneShot].iter().find(|row| row.device == stepped_row.device).expect("the views hold the same devices");
        let ratio = if same.shift > 0.0 { pct(stepped / same.shift) } else { format!("no one-shot shift on {}", same.device) };
        let (dc_row, dc) = largest(&shifts.views[&Method::Dc], |row| row.shift);
        let (ids_row, ids) = least(&shifts.views[&Method::Current], |row| row.value);
        let views: Vec<(Method, &RecomputeView)> = Method::ALL.iter().map(|method| (*method, &check.views[method.view()])).collect();
        let ((method, worst), _) = largest(&views, |(_, view)| view.worst_pct.abs());
        netlists += check.netlists_checked;
        out.push_str(&format!(
            "| {} | {} {} | {} {} | {} | {} {} | {:.6} {} | {:+.1e} % ({:+.1e} mV) in {} at {} |\n",
            cell.cell,
            mv(once),
            once_row.label(),
            mv(stepped),
            stepped_row.label(),
            ratio,
            mv(dc),
            dc_row.label(),
            ids,
            ids_row.label(),
            worst.worst_pct,
            worst.worst_mv,
            method.view(),
            worst.worst_device
        ));
    }
    out.push_str(&format!(
        "\nThe numpy check passed on every cell. Besides the shift tables it read {netlists} aged and step netlists of these cells, and the \
         knob of every device in them agreed with its recomputed value.\n"
    ));

    // faults
    out.push_str(&format!(
        "\n## Faults\n\nEach `[[fault]]` of `{}` is a patch with a deliberate bug. Signoff applies it to a copy of the project, runs the \
         fault's build and command there, and records a passing item when the command fails and prints what `says` names, so a passing \
         item means that the fault was caught.\n\n",
        inputs.config.display()
    ));
    out.push_str("| fault | patch | caught | must print | signoff's item |\n|---|---|---|---|---|\n");
    let mut caught = 0;
    for fault in &faults {
        let item = fault_item(&group.items, fault, &inputs.signoff)?;
        let verdict = if item.status == "pass" {
            caught += 1;
            "yes".to_string()
        } else {
            format!("no ({})", table_text(&item.status))
        };
        out.push_str(&format!(
            "| {} | `{}` | {} | {} | {}: {} |\n",
            table_text(&fault.name),
            table_text(&fault.patch),
            verdict,
            table_text(&fault.says),
            table_text(&item.name),
            table_text(&item.text)
        ));
    }
    out.push_str(&format!("\n{caught} of {} faults were caught.\n", faults.len()));

    // cost
    out.push_str("\n## Cost\n\n| run | workers | stress runs started | from the cache | their CPU time | their wall time | Idsat runs started | from the cache | their CPU time | whole run |\n|---|---|---|---|---|---|---|---|---|---|\n");
    for (name, summary) in [("cold", &run), ("warm rerun", &rerun)] {
        out.push_str(&format!(
            "| {name} | {} | {} | {} | {:.1} s | {:.1} s | {} | {} | {:.1} s | {:.1} s |\n",
            summary.jobs,
            summary.stress.ngspice_runs,
            summary.stress.cached_runs,
            summary.stress.cpu_seconds,
            summary.stress.seconds,
            summary.idsat.ngspice_runs,
            summary.idsat.cached_runs,
            summary.idsat.cpu_seconds,
            summary.seconds
        ));
    }
    let met = run.stress.seconds < STRESS_BUDGET_SECONDS;
    out.push_str(&format!(
        "\nThe stress transients of the cold run, which aged the cells of every flavour, took {:.1} s of wall time on {} workers. The budget is under {} s on {} workers for the \
         {} cells of the three flavours, so the budget is {}.",
        run.stress.seconds,
        run.jobs,
        plain(STRESS_BUDGET_SECONDS),
        STRESS_BUDGET_WORKERS,
        STRESS_BUDGET_CELLS,
        if met { "met" } else { "missed" }
    ));
    if run.jobs != STRESS_BUDGET_WORKERS || run.cells.len() != STRESS_BUDGET_CELLS {
        out.push_str(&format!(
            " Note that this run aged {} cells on {} workers, so it is not the run that the budget was set for.",
            run.cells.len(),
            run.jobs
        ));
    }
    out.push_str(" The Idsat runs are not part of this budget.\n\n");
    let started = rerun.stress.ngspice_runs + rerun.idsat.ngspice_runs;
    if started == 0 {
        out.push_str(&format!(
            "The warm rerun must start no run, and it started none. It took its {} stress runs and {} Idsat runs from the cache.\n",
            rerun.stress.cached_runs, rerun.idsat.cached_runs
        ));
    } else {
        out.push_str(&format!(
            "The warm rerun must start no run, but it started {} stress runs and {} Idsat runs, and took {} and {} from the cache.\n",
            rerun.stress.ngspice_runs, rerun.idsat.ngspice_runs, rerun.stress.cached_runs, rerun.idsat.cached_runs
        ));
    }
    if let Some((summary, path)) = &resolution {
        out.push_str(&crate::report::resolution::step_cap_section(summary, path, flavour)?);
    }
    Ok(out)
}
