//! Each method's distance from the reference and each flavour's drift against R, from the candidate libraries.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use super::{CheckPoints, DistancePoint, DriftPoint, Place};
use crate::aging::cell::Method;
use crate::derate::compute::{covered_slews, percentile, points, summarise};
use crate::derate::{Derate, Range, FLOOR_PS};
use crate::error::{io_error, write_atomic};
use crate::liberty::pending::{deliver, read_present, Present};
use crate::liberty::read::{read_library, Library, Pin};
use crate::report::classes::{table_kind, ArcClass, ArcSense, Quantity};
use crate::report::plot::{scatter_plot, Series};
use crate::report::shifts::read_shift_table;
use crate::{fail, Error, Result};

pub struct Inputs {
    /// the derate's slew range and views, `aging/derate.toml`
    pub range: PathBuf,
    pub project: PathBuf,
    pub pending: PathBuf,
    pub build: PathBuf,
    /// only the views of each flavour that [ci] views lists must be there
    pub ci: bool,
    /// every figure of the comparison, which `ubage report methods` renders
    pub summary: PathBuf,
    /// the entries that `ubage methods-direct` runs
    pub check_points: PathBuf,
    /// folder of the SVG plots, one per method and arc class
    pub plots: PathBuf,
}

impl Inputs {
    pub fn command(&self) -> String {
        format!(
            "ubage methods --range {} --config {} --pending {} --out {}{} --summary {} --check-points {} --plots {}",
            self.range.display(),
            self.project.display(),
            self.pending.display(),
            self.build.display(),
            if self.ci { " --ci" } else { "" },
            self.summary.display(),
            self.check_points.display(),
            self.plots.display()
        )
    }
}

/// The flavour that every other one drifts against.
pub const AGAINST: &str = "R";

/// The method views by the ngspice runs each adds to the first stress transient of a cell: none for one-shot
/// shifts, one DC deck per cell for DC stress and one Idsat run per device for the Idsat scaling. These are run
/// counts, not measured CPU, while the reference reruns the stress transient at every step.
pub const COST_ORDER: [&str; 3] = ["tt_eol_vth", "tt_eol_dc", "tt_eol_ids"];

const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const DELAY_TABLES: [&str; 2] = ["cell_rise", "cell_fall"];
const PERCENTILE: f64 = 95.0;

// summary

/// Median, 95th percentile and worst of a set of signed values.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Figures {
    pub entries: usize,
    /// of the signed values
    pub median: f64,
    /// of the magnitudes
    pub p95: f64,
    /// the value of largest magnitude, with its sign
    pub worst: f64,
    pub worst_place: Place,
}

/// Distances of one flavour and method over one arc class, for all counted cells or for one.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Spread {
    pub flavour: String,
    pub method: String,
    pub cell: Option<String>,
    /// `ArcClass::label`, such as `delay, rise, inverting`
    pub class: String,
    pub ps: Figures,
    /// over the entries whose fresh value is at least the floor, if any
    pub percent: Option<Figures>,
}

/// Drift of one flavour against R over one delay class, in percentage points, for all counted base cells or one.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DriftSpread {
    pub flavour: String,
    pub against: String,
    /// the base cell, such as `NAND2xp5`
    pub cell: Option<String>,
    pub class: String,
    /// entries inside the range where either fresh delay is below the floor, which are not divided
    pub below_floor: usize,
    pub pp: Option<Figures>,
}

/// One flavour and method, as this run saw it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Pair {
    pub flavour: String,
    pub method: String,
    /// why this run built no library of the pair
    pub not_built: Option<String>,
    /// why a built pair has no figures: a library left out whole
    pub not_counted: Option<String>,
    pub fresh_library: PathBuf,
    pub method_library: PathBuf,
    pub reference_library: PathBuf,
    /// cells delivered in the fresh, method and reference views
    pub counted: Vec<String>,
    pub entries: usize,
}

/// One flavour against R in the reference view.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DriftPair {
    pub flavour: String,
    pub against: String,
    pub not_built: Option<String>,
    pub not_counted: Option<String>,
    pub fresh_library: PathBuf,
    pub aged_library: PathBuf,
    pub against_fresh_library: PathBuf,
    pub against_aged_library: PathBuf,
    /// base cells delivered in the fresh and reference views of both flavours
    pub counted: Vec<String>,
    pub entries: usize,
}

/// A cell that a `present` row keeps out of one figure.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeftOut {
    pub cell: String,
    pub view: String,
    pub reason: String,
    /// `R tt_eol_vth`, `SL against R` or `R derate`
    pub figure: String,
}

/// The reference derate of a flavour over the cells delivered fresh and in the reference view.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ReferenceDerate {
    pub flavour: String,
    pub counted: Vec<String>,
    pub derate: Option<Derate>,
    pub none: Option<String>,
}

/// The derate that a method gives, and the reference's over the same cells.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PairDerate {
    pub flavour: String,
    pub method: String,
    pub cells: usize,
    pub method_derate: Derate,
    pub reference_derate: Derate,
}

/// The largest device shift of one cell under a method and under the reference.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ShiftLevel {
    pub cell: String,
    pub flavour: String,
    pub method: String,
    /// magnitude, in mV
    pub shift_mv: f64,
    pub device: String,
    pub reference_shift_mv: f64,
    pub reference_device: String,
    /// the largest Idsat loss in percent, for the drain-current method
    pub idsat_loss_pct: Option<f64>,
    pub idsat_device: Option<String>,
    pub table: PathBuf,
    pub reference_table: PathBuf,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Plot {
    pub method: String,
    pub class: String,
    pub path: PathBuf,
    pub marks: usize,
}

/// What `ubage methods` writes to `build/methods/methods.json`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Summary {
    pub commit: String,
    pub command: String,
    pub range: Range,
    pub floor_ps: f64,
    pub ci: bool,
    pub flavours: Vec<String>,
    /// method views in project order
    pub methods: Vec<String>,
    pub cost_order: Vec<String>,
    pub pairs: Vec<Pair>,
    pub drift_pairs: Vec<DriftPair>,
    pub left_out: Vec<LeftOut>,
    pub distances: Vec<Spread>,
    pub cell_distances: Vec<Spread>,
    pub references: Vec<ReferenceDerate>,
    pub derates: Vec<PairDerate>,
    pub shifts: Vec<ShiftLevel>,
    pub drifts: Vec<DriftSpread>,
    pub cell_drifts: Vec<DriftSpread>,
    pub check_points_file: PathBuf,
    pub check_points: CheckPoints,
    pub plots: Vec<Plot>,
}

impl Summary {
    pub fn load(path: &Path) -> Result<Summary> {
        crate::error::read_json(path)
    }
}

// project

#[derive(Deserialize)]
struct Project {
    build: Build,
    ci: Option<Ci>,
}

#[derive(Deserialize)]
struct Build {
    flavours: Vec<String>,
    views: Vec<String>,
    cells: Vec<String>,
}

#[derive(Deserialize)]
struct Ci {
    views: BTreeMap<String, Vec<String>>,
}

/// The views each flavour must have a candidate library of, and why the others are missing.
struct Expected {
    views: BTreeMap<String, Vec<String>>,
    ci: bool,
    project: PathBuf,
}

impl Expected {
    fn has(&self, flavour: &str, view: &str) -> bool {
        self.views.get(flavour).is_some_and(|views| views.iter().any(|known| known == view))
    }

    fn why_not(&self, flavour: &str, views: &[&str]) -> Option<String> {
        let missing: Vec<&str> = views.iter().copied().filter(|view| !self.has(flavour, view)).collect();
        if missing.is_empty() {
            return None;
        }
        let built = self.views.get(flavour).map(|views| views.join(" and ")).unwrap_or_default();
        Some(if self.ci {
            format!(
                "CI's sample ([ci.views] of {}) builds {flavour} at {built} only, so {} waits for make release, which builds every view",
                self.project.display(),
                missing.join(" or ")
            )
        } else {
            format!("{} is not a view of {}", missing.join(" or "), self.project.display())
        })
    }
}

fn cell_name(base: &str, flavour: &str) -> String {
    format!("{base}_ASAP7_75t_{flavour}")
}

fn candidate(build: &Path, flavour: &str, view: &str) -> PathBuf {
    build.join("candidate").join(view).join(format!("ubage_asap7_{flavour}_{view}.lib"))
}

// entries

/// One place read from several libraries, in the order they were given.
#[derive(Debug, Clone)]
struct Reading {
    place: Place,
    class: ArcClass,
    values: Vec<f64>,
}

struct Side<'a> {
    library: &'a Library,
    path: &'a Path,
    cell: String,
}

/// `1,ff` as a number of fF.
fn load_unit_ff(library: &Library, path: &Path) -> Result<f64> {
    let unit = &library.load_unit;
    let parsed = unit.split_once(',').and_then(|(scale, name)| {
        let factor = match name.trim().to_ascii_lowercase().as_str() {
            "ff" => 1.0,
            "pf" => 1e3,
            _ => return None,
        };
        scale.trim().parse::<f64>().ok().map(|scale| scale * factor)
    });
    match parsed {
        Some(scale) => Ok(scale),
        None => fail!("{}: capacitive_load_unit {unit} is not a number of fF or pF", path.display()),
    }
}

/// Arc sense of a related pin from every timing group it has to the pin, as `read_senses` takes it.
fn sense(pin: &Pin, related_pin: &str, context: &str) -> Result<ArcSense> {
    let (mut positive, mut negative) = (false, false);
    for key in pin.timing.keys().filter(|key| key.related_pin == related_pin) {
        match key.sense.as_deref() {
            Some("positive_unate") => positive = true,
            Some("negative_unate") => negative = true,
            Some("non_unate") => (positive, negative) = (true, true),
            other => fail!("{context}: timing group from {related_pin} has timing_sense {other:?}"),
        }
    }
    Ok(match (positive, negative) {
        (true, true) => ArcSense::NonUnate,
        (true, false) => ArcSense::NonInverting,
        _ => ArcSense::Inverting,
    })
}

/// The sides whose grid differs from the one most sides share, or every side when no grid has a majority.
fn odd_sides(grids: &[(Vec<f64>, Vec<f64>)]) -> Vec<usize> {
    let shared = |index: usize| grids.iter().filter(|grid| **grid == grids[index]).count();
    let most = (0..grids.len()).map(shared).max().unwrap_or(0);
    let leaders: Vec<usize> = (0..grids.len()).filter(|&index| shared(index) == most).collect();
    let majority = leaders.iter().all(|&index| grids[index] == grids[leaders[0]]) && most * 2 > grids.len();
    if !majority {
        return (0..grids.len()).collect();
    }
    (0..grids.len()).filter(|&index| grids[index] != grids[leaders[0]]).collect()
}

/// Every entry of `tables` of one cell inside the slew range, read from each side at the same place. The timing
/// groups and index grids must be the same on every side.
fn readings(sides: &[Side], tables: &[&str], max_slew_ps: f64) -> Result<Vec<Reading>> {
    let first = &sides[0];
    let mut units = Vec::new();
    let mut cells = Vec::new();
    for side in sides {
        units.push((side.library.time_unit_ps, load_unit_ff(side.library, side.path)?));
        let Some(cell) = side.library.cells.get(&side.cell) else {
            fail!("{}: no cell {}", side.path.display(), side.cell);
        };
        cells.push(cell);
    }

    let mut entries = Vec::new();
    for (pin_name, pin) in cells[0].pins.iter().filter(|(_, pin)| pin.direction == "output") {
        let mut pins = vec![pin];
        for (side, cell) in sides.iter().zip(&cells).skip(1) {
            let Some(other) = cell.pins.get(pin_name).filter(|other| other.direction == "output") else {
                fail!("{}: cell {} has no output {pin_name}, which {} has", side.path.display(), side.cell, first.path.display());
            };
            if other.timing.len() != pin.timing.len() {
                fail!(
                    "{}: cell {} output {pin_name} has {} timing groups, where {} has {}",
                    side.path.display(),
                    side.cell,
                    other.timing.len(),
                    first.path.display(),
                    pin.timing.len()
                );
            }
            pins.push(other);
        }
        for key in pin.timing.keys() {
            let context = format!("cell {} {}", first.cell, key.arc(pin_name));
            let arc_sense = sense(pin, &key.related_pin, &format!("{}: {context}", first.path.display()))?;
            for table in tables {
                let (quantity, edge) = table_kind(table).expect("a delay or slew table");
                let class = ArcClass { quantity, edge, sense: arc_sense };
                let mut read = Vec::new();
                for ((side, other), (time, load)) in sides.iter().zip(&pins).zip(&units) {
                    let Some(values) = other.timing.get(key).and_then(|tables| tables.get(*table)) else {
                        fail!("{}: {context} has no {table}", side.path.display());
                    };
                    let Some(loads) = &values.index_2 else {
                        fail!("{}: {context} {table} has no index_2", side.path.display());
                    };
                    let slews_ps: Vec<f64> = values.index_1.iter().map(|slew| slew * time).collect();
                    let loads_ff: Vec<f64> = loads.iter().map(|value| value * load).collect();
                    read.push((values, slews_ps, loads_ff));
                }
                let grids: Vec<(Vec<f64>, Vec<f64>)> = read.iter().map(|(_, slews, loads)| (slews.clone(), loads.clone())).collect();
                let odd = odd_sides(&grids);
                if !odd.is_empty() {
                    let named = |wanted: bool| -> Vec<String> {
                        (0..sides.len()).filter(|index| odd.contains(index) == wanted).map(|index| sides[index].path.display().to_string()).collect()
                    };
                    let others = named(false);
                    let against = if others.is_empty() { String::new() } else { format!(" from that of {}", others.join(" and ")) };
                    fail!("{context} {table}: the index grid of {} differs{against}", named(true).join(" and "));
                }
                let (_, slews_ps, loads_ff) = &read[0];
                let covered = covered_slews(slews_ps, max_slew_ps).map_err(|e| Error(format!("{}: {context} {table}: {e}", first.path.display())))?;
                for row in covered {
                    for (column, &load_ff) in loads_ff.iter().enumerate() {
                        entries.push(Reading {
                            place: Place {
                                cell: first.cell.clone(),
                                related_pin: key.related_pin.clone(),
                                pin: pin_name.clone(),
                                timing_sense: key.sense.clone(),
                                when: key.when.clone(),
                                table: table.to_string(),
                                slew_ps: slews_ps[row],
                                load_ff,
                            },
                            class,
                            values: read.iter().zip(&units).map(|((table, _, _), (time, _))| table.values[row][column] * time).collect(),
                        });
                    }
                }
            }
        }
    }
    Ok(entries)
}

/// One entry of a method against the fresh and reference libraries.
#[derive(Debug, Clone)]
pub struct Entry {
    pub place: Place,
    pub class: ArcClass,
    pub fresh_ps: f64,
    pub method_ps: f64,
    pub reference_ps: f64,
}

impl Entry {
    pub fn distance_ps(&self) -> f64 {
        (self.method_ps - self.fresh_ps) - (self.reference_ps - self.fresh_ps)
    }

    /// in percent of the fresh value, where that is at least the floor
    pub fn distance_pct(&self) -> Option<f64> {
        (self.fresh_ps >= FLOOR_PS).then(|| self.distance_ps() / self.fresh_ps * 100.0)
    }
}

/// Libraries of one comparison with the paths they were read from.
pub(crate) struct Read<'a> {
    pub(crate) library: &'a Library,
    pub(crate) path: &'a Path,
}

/// Every delay and slew entry of the counted cells inside the slew range, fresh, under the method and under the
/// reference.
pub(crate) fn distance_entries(fresh: Read, method: Read, reference: Read, counted: &[String], max_slew_ps: f64) -> Result<Vec<Entry>> {
    let mut entries = Vec::new();
    for cell in counted {
        let sides: Vec<Side> =
            [&fresh, &method, &reference].iter().map(|read| Side { library: read.library, path: read.path, cell: cell.clone() }).collect();
        for reading in readings(&sides, &TABLES, max_slew_ps)? {
            entries.push(Entry {
                place: reading.place,
                class: reading.class,
                fresh_ps: reading.values[0],
                method_ps: reading.values[1],
                reference_ps: reading.values[2],
            });
        }
    }
    Ok(entries)
}

/// One delay entry of a flavour and of R in the reference view, at the same base cell and place.
#[derive(Debug, Clone)]
pub struct DriftEntry {
    pub place: Place,
    pub against_cell: String,
    pub class: ArcClass,
    pub fresh_ps: f64,
    pub aged_ps: f64,
    pub against_fresh_ps: f64,
    pub against_aged_ps: f64,
}

impl DriftEntry {
    /// in percentage points, where both fresh delays are at least the floor
    pub fn drift_pp(&self) -> Option<f64> {
        (self.fresh_ps >= FLOOR_PS && self.against_fresh_ps >= FLOOR_PS)
            .then(|| (self.aged_ps / self.fresh_ps - self.against_aged_ps / self.against_fresh_ps) * 100.0)
    }
}

/// Every delay entry of the counted base cells inside the slew range, in both flavours' fresh and reference
/// libraries: the flavour's first, then R's.
pub(crate) fn drift_entries(libraries: [Read; 4], flavours: [&str; 2], bases: &[String], max_slew_ps: f64) -> Result<Vec<DriftEntry>> {
    let mut entries = Vec::new();
    for base in bases {
        let names = [flavours[0], flavours[0], flavours[1], flavours[1]];
        let sides: Vec<Side> = libraries
            .iter()
            .zip(names)
            .map(|(read, flavour)| Side { library: read.library, path: read.path, cell: cell_name(base, flavour) })
            .collect();
        for reading in readings(&sides, &DELAY_TABLES, max_slew_ps)? {
            entries.push(DriftEntry {
                place: reading.place,
                against_cell: cell_name(base, flavours[1]),
                class: reading.class,
                fresh_ps: reading.values[0],
                aged_ps: reading.values[1],
                against_fresh_ps: reading.values[2],
                against_aged_ps: reading.values[3],
            });
        }
    }
    Ok(entries)
}

// figures

/// The index of the value of largest magnitude, the first of equals.
pub fn worst_index(values: &[f64]) -> Option<usize> {
    let mut worst: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        if worst.map_or(true, |best| value.abs() > values[best].abs()) {
            worst = Some(index);
        }
    }
    worst
}

/// Median of the signed values, 95th percentile of their magnitudes and the worst, or `None` for no value.
pub fn figures(values: &[(f64, &Place)]) -> Option<Figures> {
    let signed: Vec<f64> = values.iter().map(|(value, _)| *value).collect();
    let worst = worst_index(&signed)?;
    let mut sorted = signed.clone();
    sorted.sort_by(f64::total_cmp);
    let mut magnitudes: Vec<f64> = signed.iter().map(|value| value.abs()).collect();
    magnitudes.sort_by(f64::total_cmp);
    Some(Figures {
        entries: values.len(),
        median: percentile(&sorted, 50.0),
        p95: percentile(&magnitudes, PERCENTILE),
        worst: signed[worst],
        worst_place: values[worst].1.clone(),
    })
}

/// Distance figures by arc class, for the entries given.
pub fn spreads(flavour: &str, method: &str, cell: Option<&str>, entries: &[&Entry]) -> Vec<Spread> {
    let mut by_class: BTreeMap<ArcClass, Vec<&Entry>> = BTreeMap::new();
    for entry in entries {
        by_class.entry(entry.class).or_default().push(entry);
    }
    let mut spreads = Vec::new();
    for (class, entries) in by_class {
        let ps: Vec<(f64, &Place)> = entries.iter().map(|entry| (entry.distance_ps(), &entry.place)).collect();
        let percent: Vec<(f64, &Place)> = entries.iter().filter_map(|entry| entry.distance_pct().map(|pct| (pct, &entry.place))).collect();
        spreads.push(Spread {
            flavour: flavour.to_string(),
            method: method.to_string(),
            cell: cell.map(str::to_string),
            class: class.label(),
            ps: figures(&ps).expect("a class holds at least one entry"),
            percent: figures(&percent),
        });
    }
    spreads
}

/// Drift figures by delay class, for the entries given.
pub fn drift_spreads(flavour: &str, cell: Option<&str>, entries: &[&DriftEntry]) -> Vec<DriftSpread> {
    let mut by_class: BTreeMap<ArcClass, Vec<&DriftEntry>> = BTreeMap::new();
    for entry in entries {
        by_class.entry(entry.class).or_default().push(entry);
    }
    let mut spreads = Vec::new();
    for (class, entries) in by_class {
        let divided: Vec<(f64, &Place)> = entries.iter().filter_map(|entry| entry.drift_pp().map(|pp| (pp, &entry.place))).collect();
        spreads.push(DriftSpread {
            flavour: flavour.to_string(),
            against: AGAINST.to_string(),
            cell: cell.map(str::to_string),
            class: class.label(),
            below_floor: entries.len() - divided.len(),
            pp: figures(&divided),
        });
    }
    spreads
}

/// The delay entry whose distance in percent has the largest magnitude.
pub fn distance_check(entries: &[Entry]) -> Option<&Entry> {
    let delays: Vec<&Entry> = entries.iter().filter(|entry| entry.class.quantity == Quantity::Delay && entry.distance_pct().is_some()).collect();
    let values: Vec<f64> = delays.iter().map(|entry| entry.distance_pct().expect("filtered")).collect();
    worst_index(&values).map(|index| delays[index])
}

/// The entry whose drift has the largest magnitude.
pub fn drift_check(entries: &[DriftEntry]) -> Option<&DriftEntry> {
    let divided: Vec<&DriftEntry> = entries.iter().filter(|entry| entry.drift_pp().is_some()).collect();
    let values: Vec<f64> = divided.iter().map(|entry| entry.drift_pp().expect("filtered")).collect();
    worst_index(&values).map(|index| divided[index])
}

// shift tables

/// The largest shift magnitude and Idsat loss of one shift table, each with its device.
#[derive(Debug, Clone, PartialEq)]
pub struct Levels {
    /// in V
    pub shift: f64,
    pub shift_device: String,
    /// as a fraction
    pub idsat_loss: f64,
    pub idsat_device: String,
}

pub fn read_levels(path: &Path) -> Result<Levels> {
    let rows = read_shift_table(path)?;
    let shifts: Vec<f64> = rows.iter().map(|row| row.shift).collect();
    let losses: Vec<f64> = rows.iter().map(|row| row.idsat_loss).collect();
    let (Some(shift), Some(loss)) = (worst_index(&shifts), worst_index(&losses)) else {
        fail!("{}: no device", path.display());
    };
    Ok(Levels {
        shift: shifts[shift].abs(),
        shift_device: rows[shift].device.clone(),
        idsat_loss: losses[loss].abs(),
        idsat_device: rows[loss].device.clone(),
    })
}

// the run

struct Libraries {
    build: PathBuf,
    read: BTreeMap<(String, String), (PathBuf, Library)>,
}

impl Libraries {
    fn load(&mut self, flavour: &str, view: &str) -> Result<()> {
        let key = (flavour.to_string(), view.to_string());
        if !self.read.contains_key(&key) {
            let path = candidate(&self.build, flavour, view);
            let library = read_library(&path)?;
            self.read.insert(key, (path, library));
        }
        Ok(())
    }

    /// A library that `load` has read.
    fn of(&self, flavour: &str, view: &str) -> (&Path, &Library) {
        let (path, library) = &self.read[&(flavour.to_string(), view.to_string())];
        (path, library)
    }
}

/// Splits cells between those delivered in every view given and those a `present` row keeps out, and says why a
/// library left out whole gives no figure.
fn counted_cells(cells: &[String], views: &[&str], rows: &[Present], figure: &str, left_out: &mut Vec<LeftOut>) -> (Vec<usize>, Option<String>) {
    let mut kept: Vec<usize> = (0..cells.len()).collect();
    let mut whole = None;
    for view in views {
        let delivery = deliver(cells, view, rows);
        for (cell, reason) in &delivery.left_out {
            left_out.push(LeftOut { cell: cell.clone(), view: view.to_string(), reason: reason.clone(), figure: figure.to_string() });
        }
        kept.retain(|&index| delivery.delivered.contains(&cells[index]));
        if let (Some(why), None) = (&delivery.whole, &whole) {
            whole = Some(format!("the {view} library is left out whole ({why})"));
        }
    }
    (kept, whole)
}

pub fn run(inputs: &Inputs) -> Result<()> {
    let range = Range::load(&inputs.range)?;
    let text = std::fs::read_to_string(&inputs.project).map_err(|e| io_error(&inputs.project, e))?;
    let project: Project = toml::from_str(&text).map_err(|e| Error(format!("{}: {e}", inputs.project.display())))?;
    let build = &project.build;
    for view in [&range.fresh, &range.reference] {
        if !build.views.contains(view) {
            fail!("{}: view {view} is not one of the views of {}", inputs.range.display(), inputs.project.display());
        }
    }
    let methods: Vec<String> = build.views.iter().filter(|view| **view != range.fresh && **view != range.reference).cloned().collect();
    for method in &methods {
        if !COST_ORDER.contains(&method.as_str()) {
            fail!("{}: view {method} is neither {}, {} nor an aging method", inputs.project.display(), range.fresh, range.reference);
        }
    }

    // expected libraries
    let mut views = BTreeMap::new();
    for flavour in &build.flavours {
        let listed = match (&project.ci, inputs.ci) {
            (_, false) => build.views.clone(),
            (Some(ci), true) => match ci.views.get(flavour) {
                Some(listed) => listed.clone(),
                None => fail!("{}: [ci.views] has no entry for flavour {flavour}", inputs.project.display()),
            },
            (None, true) => fail!("{}: --ci, and there is no [ci.views]", inputs.project.display()),
        };
        if let Some(view) = listed.iter().find(|view| !build.views.contains(view)) {
            fail!("{}: [ci.views] of flavour {flavour} names view {view}, which is not in [build] views", inputs.project.display());
        }
        views.insert(flavour.clone(), listed);
    }
    let expected = Expected { views, ci: inputs.ci, project: inputs.project.clone() };
    for flavour in &build.flavours {
        for view in &build.views {
            let path = candidate(&inputs.build, flavour, view);
            if expected.has(flavour, view) && !path.is_file() {
                fail!("{}: the candidate library of {flavour} at {view} is not there", path.display());
            }
        }
    }

    let names: Vec<String> = build.flavours.iter().flat_map(|flavour| build.cells.iter().map(move |cell| cell_name(cell, flavour))).collect();
    let rows = read_present(&inputs.pending, &names, &build.views)?;
    let mut libraries = Libraries { build: inputs.build.clone(), read: BTreeMap::new() };
    let mut left_out = Vec::new();

    // distances
    let mut pairs = Vec::new();
    let mut distances = Vec::new();
    let mut cell_distances = Vec::new();
    let mut derates = Vec::new();
    let mut shifts = Vec::new();
    let mut checks = Vec::new();
    let mut plotted: BTreeMap<(String, ArcClass), Vec<Series>> = BTreeMap::new();
    for flavour in &build.flavours {
        for method in &methods {
            let mut pair = Pair {
                flavour: flavour.clone(),
                method: method.clone(),
                not_built: expected.why_not(flavour, &[&range.fresh, method, &range.reference]),
                not_counted: None,
                fresh_library: candidate(&inputs.build, flavour, &range.fresh),
                method_library: candidate(&inputs.build, flavour, method),
                reference_library: candidate(&inputs.build, flavour, &range.reference),
                counted: Vec::new(),
                entries: 0,
            };
            if pair.not_built.is_some() {
                pairs.push(pair);
                continue;
            }
            let cells: Vec<String> = build.cells.iter().map(|base| cell_name(base, flavour)).collect();
            let (kept, whole) =
                counted_cells(&cells, &[&range.fresh, method, &range.reference], &rows, &format!("{flavour} {method}"), &mut left_out);
            pair.counted = kept.iter().map(|&index| cells[index].clone()).collect();
            if let Some(why) = whole {
                pair.not_counted = Some(why);
                pairs.push(pair);
                continue;
            }

            for view in [&range.fresh, method, &range.reference] {
                libraries.load(flavour, view)?;
            }
            let read = |view: &str| {
                let (path, library) = libraries.of(flavour, view);
                Read { library, path }
            };
            let entries = distance_entries(read(&range.fresh), read(method), read(&range.reference), &pair.counted, range.max_slew_ps)?;
            pair.entries = entries.len();
            let all: Vec<&Entry> = entries.iter().collect();
            distances.extend(spreads(flavour, method, None, &all));
            for cell in &pair.counted {
                let own: Vec<&Entry> = entries.iter().filter(|entry| entry.place.cell == *cell).collect();
                cell_distances.extend(spreads(flavour, method, Some(cell), &own));
            }
            for entry in &entries {
                let series = plotted.entry((method.clone(), entry.class)).or_default();
                match series.iter_mut().find(|series| series.name == *flavour) {
                    Some(series) => series.points.push((entry.fresh_ps, entry.distance_ps())),
                    None => series.push(Series { name: flavour.clone(), points: vec![(entry.fresh_ps, entry.distance_ps())] }),
                }
            }

            let Some(check) = distance_check(&entries) else {
                fail!("{flavour} {method}: no delay entry inside the slew range has a fresh value of at least {FLOOR_PS} ps, so there is no check point");
            };
            checks.push(DistancePoint {
                flavour: flavour.clone(),
                method: method.clone(),
                place: check.place.clone(),
                fresh_ps: check.fresh_ps,
                method_ps: check.method_ps,
                reference_ps: check.reference_ps,
                fresh_library: pair.fresh_library.clone(),
                method_library: pair.method_library.clone(),
                reference_library: pair.reference_library.clone(),
            });

            derates.push(PairDerate {
                flavour: flavour.clone(),
                method: method.clone(),
                cells: pair.counted.len(),
                method_derate: derate(&mut libraries, flavour, &range, method, &pair.counted)?,
                reference_derate: derate(&mut libraries, flavour, &range, &range.reference, &pair.counted)?,
            });

            // shift levels
            for cell in &pair.counted {
                let table = inputs.build.join("shifts").join(method).join(format!("{cell}.tsv"));
                let reference_table = inputs.build.join("shifts").join(&range.reference).join(format!("{cell}.tsv"));
                let levels = read_levels(&table)?;
                let reference_levels = read_levels(&reference_table)?;
                let current = Method::from_view(method) == Some(Method::Current);
                shifts.push(ShiftLevel {
                    cell: cell.clone(),
                    flavour: flavour.clone(),
                    method: method.clone(),
                    shift_mv: levels.shift * 1e3,
                    device: levels.shift_device,
                    reference_shift_mv: reference_levels.shift * 1e3,
                    reference_device: reference_levels.shift_device,
                    idsat_loss_pct: current.then_some(levels.idsat_loss * 1e2),
                    idsat_device: current.then_some(levels.idsat_device),
                    table,
                    reference_table,
                });
            }
            pairs.push(pair);
        }
    }

    // drifts
    let mut drift_pairs = Vec::new();
    let mut drifts = Vec::new();
    let mut cell_drifts = Vec::new();
    let mut drift_checks = Vec::new();
    if build.flavours.iter().any(|flavour| flavour == AGAINST) {
        for flavour in build.flavours.iter().filter(|flavour| *flavour != AGAINST) {
            let views = [range.fresh.as_str(), range.reference.as_str()];
            let mut pair = DriftPair {
                flavour: flavour.clone(),
                against: AGAINST.to_string(),
                not_built: expected.why_not(flavour, &[&range.fresh, &range.reference]).or_else(|| expected.why_not(AGAINST, &[&range.fresh, &range.reference])),
                not_counted: None,
                fresh_library: candidate(&inputs.build, flavour, views[0]),
                aged_library: candidate(&inputs.build, flavour, views[1]),
                against_fresh_library: candidate(&inputs.build, AGAINST, views[0]),
                against_aged_library: candidate(&inputs.build, AGAINST, views[1]),
                counted: Vec::new(),
                entries: 0,
            };
            if pair.not_built.is_some() {
                drift_pairs.push(pair);
                continue;
            }
            let figure = format!("{flavour} against {AGAINST}");
            let own: Vec<String> = build.cells.iter().map(|base| cell_name(base, flavour)).collect();
            let theirs: Vec<String> = build.cells.iter().map(|base| cell_name(base, AGAINST)).collect();
            let (own_kept, own_whole) = counted_cells(&own, &views, &rows, &figure, &mut left_out);
            let (their_kept, their_whole) = counted_cells(&theirs, &views, &rows, &figure, &mut left_out);
            pair.counted = (0..build.cells.len()).filter(|index| own_kept.contains(index) && their_kept.contains(index)).map(|index| build.cells[index].clone()).collect();
            if let Some(why) = own_whole.or(their_whole) {
                pair.not_counted = Some(why);
                drift_pairs.push(pair);
                continue;
            }
            let sides = [(flavour.as_str(), views[0]), (flavour, views[1]), (AGAINST, views[0]), (AGAINST, views[1])];
            for (side, view) in sides {
                libraries.load(side, view)?;
            }
            let read = sides.map(|(side, view)| {
                let (path, library) = libraries.of(side, view);
                Read { library, path }
            });
            let entries = drift_entries(read, [flavour, AGAINST], &pair.counted, range.max_slew_ps)?;
            pair.entries = entries.len();
            let all: Vec<&DriftEntry> = entries.iter().collect();
            drifts.extend(drift_spreads(flavour, None, &all));
            for base in &pair.counted {
                let cell = cell_name(base, flavour);
                let own: Vec<&DriftEntry> = entries.iter().filter(|entry| entry.place.cell == cell).collect();
                cell_drifts.extend(drift_spreads(flavour, Some(base), &own));
            }
            let Some(check) = drift_check(&entries) else {
                fail!("{figure}: no delay entry inside the slew range has both fresh delays at least {FLOOR_PS} ps, so there is no check point");
            };
            drift_checks.push(DriftPoint {
                flavour: flavour.clone(),
                against: AGAINST.to_string(),
                place: check.place.clone(),
                against_cell: check.against_cell.clone(),
                fresh_ps: check.fresh_ps,
                aged_ps: check.aged_ps,
                against_fresh_ps: check.against_fresh_ps,
                against_aged_ps: check.against_aged_ps,
                fresh_library: pair.fresh_library.clone(),
                aged_library: pair.aged_library.clone(),
                against_fresh_library: pair.against_fresh_library.clone(),
                against_aged_library: pair.against_aged_library.clone(),
            });
            drift_pairs.push(pair);
        }
    }

    // reference derates
    let mut references = Vec::new();
    for flavour in &build.flavours {
        let cells: Vec<String> = build.cells.iter().map(|base| cell_name(base, flavour)).collect();
        let mut reference = ReferenceDerate { flavour: flavour.clone(), counted: Vec::new(), derate: None, none: None };
        if let Some(why) = expected.why_not(flavour, &[&range.fresh, &range.reference]) {
            reference.none = Some(why);
            references.push(reference);
            continue;
        }
        let (kept, whole) = counted_cells(&cells, &[&range.fresh, &range.reference], &rows, &format!("{flavour} derate"), &mut left_out);
        reference.counted = kept.iter().map(|&index| cells[index].clone()).collect();
        match whole {
            Some(why) => reference.none = Some(why),
            None => reference.derate = Some(derate(&mut libraries, flavour, &range, &range.reference, &reference.counted)?),
        }
        references.push(reference);
    }

    // plots
    let commit = crate::report::commit_stamp()?;
    let mut plots = Vec::new();
    let mut order: Vec<&(String, ArcClass)> = plotted.keys().collect();
    order.sort_by_key(|(method, class)| (methods.iter().position(|known| known == method), *class));
    for key in order {
        let ((method, class), series) = (key, &plotted[key]);
        let path = inputs.plots.join(format!("{method}_{}.svg", class.slug()));
        let title = format!("{method} against {}, {}", range.reference, class.label());
        let note = format!("ubage methods{} at commit {commit}", if inputs.ci { " --ci" } else { "" });
        let svg = scatter_plot(&title, &note, &format!("{} value (ps)", range.fresh), "distance from the reference (ps)", series);
        write_atomic(&path, svg.as_bytes())?;
        plots.push(Plot {
            method: method.clone(),
            class: class.label(),
            path,
            marks: series.iter().map(|series| series.points.len()).sum(),
        });
    }

    let check_points = CheckPoints {
        commit: commit.clone(),
        fresh: range.fresh.clone(),
        reference: range.reference.clone(),
        distances: checks,
        drifts: drift_checks,
    };
    let summary = Summary {
        commit,
        command: inputs.command(),
        range,
        floor_ps: FLOOR_PS,
        ci: inputs.ci,
        flavours: build.flavours.clone(),
        methods,
        cost_order: COST_ORDER.iter().map(|view| view.to_string()).collect(),
        pairs,
        drift_pairs,
        left_out,
        distances,
        cell_distances,
        references,
        derates,
        shifts,
        drifts,
        cell_drifts,
        check_points_file: inputs.check_points.clone(),
        check_points,
        plots,
    };
    write_atomic(&inputs.check_points, serde_json::to_string_pretty(&summary.check_points).expect("json").as_bytes())?;
    write_atomic(&inputs.summary, serde_json::to_string_pretty(&summary).expect("json").as_bytes())?;
    for line in lines(&summary) {
        println!("{line}");
    }
    Ok(())
}

/// The derate that `view` gives over the counted cells, as `ubage derate` takes it.
fn derate(libraries: &mut Libraries, flavour: &str, range: &Range, view: &str, counted: &[String]) -> Result<Derate> {
    libraries.load(flavour, &range.fresh)?;
    libraries.load(flavour, view)?;
    let (fresh_path, fresh) = libraries.of(flavour, &range.fresh);
    let (aged_path, aged) = libraries.of(flavour, view);
    let points = points(fresh, aged, counted, range.max_slew_ps)
        .map_err(|e| Error(format!("{} against {}: {e}", fresh_path.display(), aged_path.display())))?;
    summarise(points).map_err(|e| Error(format!("derate of {flavour} at {view}: {e}")))
}

fn lines(summary: &Summary) -> Vec<String> {
    let mut lines = Vec::new();
    for pair in &summary.pairs {
        let name = format!("{} {}", pair.flavour, pair.method);
        match (&pair.not_built, &pair.not_counted) {
            (Some(why), _) => lines.push(format!("{name}: not built in this run, {why}")),
            (None, Some(why)) => lines.push(format!("{name}: no figures, {why}")),
            (None, None) => {
                let delays: Vec<String> = summary
                    .distances
                    .iter()
                    .filter(|spread| spread.flavour == pair.flavour && spread.method == pair.method && spread.class.starts_with("delay"))
                    .filter_map(|spread| spread.percent.as_ref().map(|pct| format!("{} median {:+.2} % worst {:+.2} %", spread.class, pct.median, pct.worst)))
                    .collect();
                let derate = summary.derates.iter().find(|derate| derate.flavour == pair.flavour && derate.method == pair.method);
                let derate = derate.map_or(String::new(), |derate| {
                    format!("; derate {:.3} against the reference's {:.3}", derate.method_derate.value, derate.reference_derate.value)
                });
                lines.push(format!("{name}: {} entries over {} cells; {}{derate}", pair.entries, pair.counted.len(), delays.join("; ")));
            }
        }
    }
    for pair in &summary.drift_pairs {
        let name = format!("{} against {}", pair.flavour, pair.against);
        match (&pair.not_built, &pair.not_counted) {
            (Some(why), _) => lines.push(format!("{name}: not built in this run, {why}")),
            (None, Some(why)) => lines.push(format!("{name}: no figures, {why}")),
            (None, None) => {
                let classes: Vec<String> = summary
                    .drifts
                    .iter()
                    .filter(|spread| spread.flavour == pair.flavour)
                    .filter_map(|spread| spread.pp.as_ref().map(|pp| format!("{} median {:+.2} pp worst {:+.2} pp", spread.class, pp.median, pp.worst)))
                    .collect();
                lines.push(format!("{name}: {} delay entries over {} cells; {}", pair.entries, pair.counted.len(), classes.join("; ")));
            }
        }
    }
    lines.push(format!(
        "{}: {} distance and {} drift check points",
        summary.check_points_file.display(),
        summary.check_points.distances.len(),
        summary.check_points.drifts.len()
    ));
    lines
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::aging::cell::SHIFT_COLUMNS;

    fn place(slew: f64) -> Place {
        Place {
            cell: "INVx1_ASAP7_75t_R".into(),
            related_pin: "A".into(),
            pin: "Y".into(),
            timing_sense: Some("negative_unate".into()),
            when: None,
            table: "cell_rise".into(),
            slew_ps: slew,
            load_ff: 1.0,
        }
    }

    #[test]
    fn median_percentile_and_worst_by_hand() {
        let places: Vec<Place> = (0..5).map(|index| place(index as f64)).collect();
        let values = [1.0, -3.0, 0.5, 2.0, -0.25];
        let pairs: Vec<(f64, &Place)> = values.iter().copied().zip(&places).collect();
        let found = figures(&pairs).unwrap();
        assert_eq!(found.entries, 5);
        // sorted -3, -0.25, 0.5, 1, 2
        assert_eq!(found.median, 0.5);
        // magnitudes 0.25, 0.5, 1, 2, 3: 0.95 x 4 = 3.8, so 2 + 0.8 x 1
        assert!((found.p95 - 2.8).abs() < 1e-12);
        assert_eq!(found.worst, -3.0);
        assert_eq!(found.worst_place.slew_ps, 1.0);
        assert!(figures(&[]).is_none());
    }

    #[test]
    fn worst_first_or_last_in_either_sign() {
        assert_eq!(worst_index(&[-5.0, 1.0, 4.9]), Some(0));
        assert_eq!(worst_index(&[1.0, 4.9, -5.0]), Some(2));
        assert_eq!(worst_index(&[5.0, 1.0, -4.9]), Some(0));
        assert_eq!(worst_index(&[-4.9, 1.0, 5.0]), Some(2));
        // the first of equal magnitudes
        assert_eq!(worst_index(&[2.0, -2.0]), Some(0));
        assert_eq!(worst_index(&[-2.0, 2.0]), Some(0));
        assert_eq!(worst_index(&[]), None);
    }

    #[test]
    fn percent_at_the_floor() {
        let entry = |fresh: f64| Entry {
            place: place(10.0),
            class: ArcClass { quantity: Quantity::Delay, edge: crate::report::classes::Edge::Rise, sense: ArcSense::Inverting },
            fresh_ps: fresh,
            method_ps: fresh + 1.0,
            reference_ps: fresh + 2.0,
        };
        assert_eq!(entry(4.99).distance_pct(), None);
        assert_eq!(entry(5.0).distance_pct(), Some(-20.0));
        assert_eq!(entry(4.99).distance_ps(), -1.0);
    }

    #[test]
    fn odd_grid_is_named() {
        let grid = |last: f64| (vec![10.0, 40.0, last], vec![1.0, 4.0]);
        assert!(odd_sides(&[grid(160.0), grid(160.0), grid(160.0)]).is_empty());
        assert_eq!(odd_sides(&[grid(160.0), grid(160.0), grid(170.0)]), vec![2]);
        assert_eq!(odd_sides(&[grid(170.0), grid(160.0), grid(160.0)]), vec![0]);
        assert_eq!(odd_sides(&[grid(160.0), grid(170.0), grid(180.0)]), vec![0, 1, 2]);
        // two against two has no majority
        assert_eq!(odd_sides(&[grid(160.0), grid(160.0), grid(170.0), grid(170.0)]), vec![0, 1, 2, 3]);
        assert_eq!(odd_sides(&[grid(160.0), grid(160.0), grid(160.0), grid(170.0)]), vec![3]);
    }

    fn table(name: &str, rows: &[&str]) -> PathBuf {
        let path = std::env::temp_dir().join(format!("ubage-methods-levels-{}-{name}.tsv", std::process::id()));
        let mut text = format!("# shifts\n{}\n", SHIFT_COLUMNS.join("\t"));
        for row in rows {
            text.push_str(row);
            text.push('\n');
        }
        std::fs::write(&path, text).unwrap();
        path
    }

    fn row(device: &str, shift: &str, loss: &str) -> String {
        format!("{device}\tM0\tnmos_rvt\t3\t0.5\t1e-18\t1e-20\t1e-15\t0.007\t0.005\t0.002\t0.78\t{shift}\t{loss}\tdelvtrand\t-0.01")
    }

    #[test]
    fn largest_shift_and_loss_in_either_order() {
        let first = read_levels(&table("first", &[&row("N0", "-0.021", "0.069"), &row("N1", "0.0205", "0.0695")])).unwrap();
        assert_eq!((first.shift_device.as_str(), first.shift), ("N0", 0.021));
        assert_eq!((first.idsat_device.as_str(), first.idsat_loss), ("N1", 0.0695));
        let last = read_levels(&table("last", &[&row("N1", "0.0205", "0.0695"), &row("N0", "-0.021", "0.069")])).unwrap();
        assert_eq!((last.shift_device.as_str(), last.shift), ("N0", 0.021));
        assert_eq!(last.idsat_device, "N1");
    }

    #[test]
    fn garbled_shift_tables_fail() {
        let short = row("N0", "0.01", "0.03");
        let short = short.rsplit_once('\t').unwrap().0;
        for (name, rows) in [
            ("nan", vec![row("N0", "NaN", "0.03")]),
            ("word", vec![row("N0", "0.01", "lots")]),
            ("short", vec![short.to_string()]),
            ("empty", vec![]),
        ] {
            let rows: Vec<&str> = rows.iter().map(String::as_str).collect();
            assert!(read_levels(&table(name, &rows)).is_err(), "{name}");
        }
        let path = std::env::temp_dir().join(format!("ubage-methods-levels-{}-header.tsv", std::process::id()));
        std::fs::write(&path, "# shifts\ndevice\tshift\nN0\t0.01\n").unwrap();
        assert!(read_levels(&path).unwrap_err().0.contains("header"));
        assert!(read_levels(Path::new("/nonexistent/shifts/INVx1.tsv")).unwrap_err().0.contains("/nonexistent/shifts/INVx1.tsv"));
    }
}
