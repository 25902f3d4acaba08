//! Each flavour's derate from its fresh and reference libraries, and the SDC that carries it.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::{Derate, Derates, FlavourDerate, Floor, LeftOut, Point, Range, FLOOR_PS};
use crate::error::{io_error, write_atomic};
use crate::liberty::comment::{assumed_sentence, common_sources, Sources};
use crate::liberty::pending::{deliver, read_present, Present};
use crate::liberty::read::{read_library, Library};
use crate::{fail, Error, Result};

pub struct Inputs {
    pub range: PathBuf,
    pub project: PathBuf,
    pub pending: PathBuf,
    pub build: PathBuf,
    pub summary: PathBuf,
    pub sdc: PathBuf,
    /// only these flavours of the project, or all of them when empty
    pub flavours: Vec<String>,
}

/// The key of the pending row that holds a flavour with no derate: `ubage-build:derate:FLAVOUR`.
pub const PENDING_KEY: &str = "ubage-build:derate:";

const TABLES: [&str; 2] = ["cell_rise", "cell_fall"];
const PERCENTILE: f64 = 95.0;

#[derive(Deserialize)]
struct Project {
    build: Build,
}

#[derive(Deserialize)]
struct Build {
    flavours: Vec<String>,
    views: Vec<String>,
    cells: Vec<String>,
}

pub fn run(inputs: &Inputs) -> Result<()> {
    let range = Range::load(&inputs.range)?;
    let text = std::fs::read_to_string(&inputs.project).map_err(|e| io_error(&inputs.project, e))?;
    let project: Project = toml::from_str(&text).map_err(|e| Error(format!("{}: {e}", inputs.project.display())))?;
    let build = project.build;
    for view in [&range.fresh, &range.reference] {
        if !build.views.contains(view) {
            fail!("{}: view {view} is not one of the views of {}", inputs.range.display(), inputs.project.display());
        }
    }

    // present rows, as the Liberty writer reads them
    let names: Vec<String> = build
        .flavours
        .iter()
        .flat_map(|flavour| build.cells.iter().map(move |cell| cell_name(cell, flavour)))
        .collect();
    let rows = read_present(&inputs.pending, &names, &build.views)?;
    let held = pending_flavours(&inputs.pending, &build.flavours)?;

    for flavour in &inputs.flavours {
        if !build.flavours.contains(flavour) {
            fail!("{flavour} is not a flavour of {}", inputs.project.display());
        }
    }
    let mut flavours = Vec::new();
    for flavour in build.flavours.iter().filter(|flavour| inputs.flavours.is_empty() || inputs.flavours.contains(flavour)) {
        flavours.push(flavour_derate(flavour, &range, &build.cells, &rows, &inputs.build)?);
    }
    let derates = Derates {
        range,
        floor_ps: FLOOR_PS,
        commit: crate::report::commit_stamp()?,
        sdc: inputs.sdc.clone(),
        flavours,
    };
    let sources = reference_sources(&derates)?;

    // written before the verdict, so that a failing derate can still be read
    write_atomic(&inputs.summary, serde_json::to_string_pretty(&derates).expect("json").as_bytes())?;
    write_atomic(&inputs.sdc, sdc(&derates, &inputs.range, &sources).as_bytes())?;
    for flavour in &derates.flavours {
        println!("{}", line(flavour));
    }
    verdict(&derates, &held)
}

fn cell_name(base: &str, flavour: &str) -> String {
    format!("{base}_ASAP7_75t_{flavour}")
}

/// The flavours that `ubage-build:derate:FLAVOUR` rows hold, with their reasons.
pub fn pending_flavours(path: &Path, flavours: &[String]) -> Result<BTreeMap<String, String>> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    let mut held = BTreeMap::new();
    for (index, row) in text.lines().enumerate() {
        let Some(rest) = row.trim().strip_prefix(PENDING_KEY) else {
            continue;
        };
        let (flavour, reason) = rest.split_once(char::is_whitespace).unwrap_or((rest, ""));
        if !flavours.iter().any(|known| known == flavour) {
            fail!("{}:{}: {flavour} is not a flavour of the project: {row:?}", path.display(), index + 1);
        }
        if reason.trim().is_empty() {
            fail!("{}:{}: row has no reason: {row:?}", path.display(), index + 1);
        }
        held.insert(flavour.to_string(), reason.trim().to_string());
    }
    Ok(held)
}

/// One flavour: the cells delivered in both views, and its derate unless either library is left out whole.
pub fn flavour_derate(flavour: &str, range: &Range, bases: &[String], rows: &[Present], build: &Path) -> Result<FlavourDerate> {
    let cells: Vec<String> = bases.iter().map(|base| cell_name(base, flavour)).collect();
    let library = |folder: &str, view: &str| build.join(folder).join(view).join(format!("ubage_asap7_{flavour}_{view}.lib"));
    let fresh_delivery = deliver(&cells, &range.fresh, rows);
    let reference_delivery = deliver(&cells, &range.reference, rows);

    let mut left_out = Vec::new();
    for (view, delivery) in [(&range.fresh, &fresh_delivery), (&range.reference, &reference_delivery)] {
        for (cell, reason) in &delivery.left_out {
            left_out.push(LeftOut { cell: cell.clone(), view: view.clone(), reason: reason.clone() });
        }
    }
    let counted: Vec<String> = cells
        .iter()
        .filter(|cell| fresh_delivery.delivered.contains(cell) && reference_delivery.delivered.contains(cell))
        .cloned()
        .collect();
    let no_derate = match (&fresh_delivery.whole, &reference_delivery.whole) {
        (_, Some(whole)) => Some(format!("the {} library is left out whole ({whole})", range.reference)),
        (Some(whole), None) => Some(format!("the {} library is left out whole ({whole})", range.fresh)),
        (None, None) => None,
    };

    let fresh_library = library("candidate", &range.fresh);
    let reference_library = library("candidate", &range.reference);
    let derate = match no_derate {
        Some(_) => None,
        None => {
            let fresh = read_library(&fresh_library)?;
            let aged = read_library(&reference_library)?;
            let points = points(&fresh, &aged, &counted, range.max_slew_ps)
                .map_err(|e| Error(format!("{} against {}: {e}", fresh_library.display(), reference_library.display())))?;
            Some(summarise(points).map_err(|e| Error(format!("flavour {flavour}: {e}")))?)
        }
    };
    Ok(FlavourDerate {
        flavour: flavour.to_string(),
        fresh_library,
        reference_library,
        fresh_delivered: library("lib", &range.fresh),
        reference_delivered: library("lib", &range.reference),
        counted,
        left_out,
        derate,
        no_derate,
    })
}

/// Indices of the grid slews that a bound covers: every slew up to the bound, and the first one past it, because
/// a slew between two grid points is interpolated from both.
pub fn covered_slews(slews_ps: &[f64], max_slew_ps: f64) -> Result<Vec<usize>> {
    if slews_ps.windows(2).any(|pair| pair[1] <= pair[0]) {
        fail!("index_1 is not increasing");
    }
    let last = *slews_ps.last().ok_or_else(|| Error("index_1 is empty".into()))?;
    let on_grid = |slew: f64| (slew - max_slew_ps).abs() <= 1e-9 * max_slew_ps;
    if max_slew_ps > last && !on_grid(last) {
        fail!("the slew bound {max_slew_ps} ps is past the last grid slew {last} ps, where the tables are extrapolated");
    }
    let mut covered = Vec::new();
    for (index, &slew) in slews_ps.iter().enumerate() {
        covered.push(index);
        if slew >= max_slew_ps || on_grid(slew) {
            break;
        }
    }
    Ok(covered)
}

/// `1,ff` as a number of fF.
fn load_unit_ff(unit: &str) -> Result<f64> {
    let (scale, name) = unit.split_once(',').ok_or_else(|| Error(format!("capacitive_load_unit {unit} is not NUMBER,UNIT")))?;
    let scale: f64 = scale.trim().parse().map_err(|_| Error(format!("capacitive_load_unit {unit} has no number")))?;
    let factor = match name.trim().to_ascii_lowercase().as_str() {
        "ff" => 1.0,
        "pf" => 1e3,
        _ => fail!("capacitive_load_unit {unit} is not in fF or pF"),
    };
    Ok(scale * factor)
}

/// Every `cell_rise` and `cell_fall` entry of the counted cells whose slew the bound covers, with the same timing
/// group and edge on both sides.
pub(crate) fn points(fresh: &Library, aged: &Library, counted: &[String], max_slew_ps: f64) -> Result<Vec<Point>> {
    let time_ps = [fresh.time_unit_ps, aged.time_unit_ps];
    let load_ff = [load_unit_ff(&fresh.load_unit)?, load_unit_ff(&aged.load_unit)?];
    let mut points = Vec::new();

    for cell_name in counted {
        let (Some(fresh_cell), Some(aged_cell)) = (fresh.cells.get(cell_name), aged.cells.get(cell_name)) else {
            fail!("cell {cell_name} is not in both libraries");
        };
        for (pin_name, fresh_pin) in fresh_cell.pins.iter().filter(|(_, pin)| pin.direction == "output") {
            let Some(aged_pin) = aged_cell.pins.get(pin_name) else {
                fail!("cell {cell_name}: output {pin_name} is only in the fresh library");
            };
            if aged_pin.timing.len() != fresh_pin.timing.len() {
                fail!("cell {cell_name}: output {pin_name} has {} timing groups fresh and {} aged", fresh_pin.timing.len(), aged_pin.timing.len());
            }
            for (key, fresh_tables) in &fresh_pin.timing {
                let Some(aged_tables) = aged_pin.timing.get(key) else {
                    fail!("cell {cell_name}: timing group {} is only in the fresh library", key.arc(pin_name));
                };
                for table in TABLES {
                    let context = format!("cell {cell_name}: {} {table}", key.arc(pin_name));
                    let (Some(fresh_table), Some(aged_table)) = (fresh_tables.get(table), aged_tables.get(table)) else {
                        fail!("{context}: not in both libraries");
                    };
                    let Some(loads) = fresh_table.index_2.as_ref() else {
                        fail!("{context}: no index_2");
                    };
                    let slews_ps: Vec<f64> = fresh_table.index_1.iter().map(|slew| slew * time_ps[0]).collect();
                    let aged_slews_ps: Vec<f64> = aged_table.index_1.iter().map(|slew| slew * time_ps[1]).collect();
                    let aged_loads: Option<Vec<f64>> = aged_table.index_2.as_ref().map(|l| l.iter().map(|x| x * load_ff[1]).collect());
                    let loads_ff: Vec<f64> = loads.iter().map(|load| load * load_ff[0]).collect();
                    if slews_ps != aged_slews_ps || aged_loads.as_ref() != Some(&loads_ff) {
                        fail!("{context}: the index grids differ between the libraries");
                    }
                    let covered = covered_slews(&slews_ps, max_slew_ps).map_err(|e| Error(format!("{context}: {e}")))?;
                    for row in covered {
                        for (column, &load) in loads_ff.iter().enumerate() {
                            points.push(Point {
                                cell: cell_name.clone(),
                                related_pin: key.related_pin.clone(),
                                pin: pin_name.clone(),
                                timing_sense: key.sense.clone(),
                                when: key.when.clone(),
                                table: table.to_string(),
                                slew_ps: slews_ps[row],
                                load_ff: load,
                                fresh_ps: fresh_table.values[row][column] * time_ps[0],
                                aged_ps: aged_table.values[row][column] * time_ps[1],
                            });
                        }
                    }
                }
            }
        }
    }
    Ok(points)
}

/// The largest ratio rounded up to the next 0.1 %. A ratio that is a whole number of 0.1 % within rounding noise
/// stays as it is.
pub fn round_up(ratio: f64) -> f64 {
    (ratio * 1000.0 - 1e-9).ceil() / 1000.0
}

/// The percentile of sorted values, interpolated between the two nearest ranks.
pub fn percentile(sorted: &[f64], percent: f64) -> f64 {
    let place = percent / 100.0 * (sorted.len() - 1) as f64;
    let below = place.floor() as usize;
    let above = place.ceil() as usize;
    sorted[below] + (sorted[above] - sorted[below]) * (place - below as f64)
}

/// The derate over the covered entries: ratios where the fresh delay is at least FLOOR_PS, and the entries below it.
pub fn summarise(points: Vec<Point>) -> Result<Derate> {
    let mut slews_ps: Vec<f64> = Vec::new();
    for point in &points {
        if !slews_ps.contains(&point.slew_ps) {
            slews_ps.push(point.slew_ps);
        }
    }
    slews_ps.sort_by(f64::total_cmp);

    let (divided, floor): (Vec<Point>, Vec<Point>) = points.into_iter().partition(|point| point.fresh_ps >= FLOOR_PS);
    let Some(setting) = divided.iter().fold(None::<&Point>, |best, point| match best {
        Some(best) if point.ratio() <= best.ratio() => Some(best),
        _ => Some(point),
    }) else {
        fail!("no entry inside the slew range has a fresh delay of at least {FLOOR_PS} ps");
    };
    let unrounded = setting.ratio();
    let value = round_up(unrounded);
    let mut ratios: Vec<f64> = divided.iter().map(Point::ratio).collect();
    ratios.sort_by(f64::total_cmp);

    let below_floor = floor
        .into_iter()
        .map(|point| Floor { increase_ps: point.aged_ps - point.fresh_ps, allowed_ps: (value - 1.0) * FLOOR_PS, point })
        .collect();
    Ok(Derate {
        value,
        unrounded,
        setting: setting.clone(),
        median: percentile(&ratios, 50.0),
        p95: percentile(&ratios, PERCENTILE),
        ratios: ratios.len(),
        slews_ps,
        below_floor,
    })
}

/// The entries below the floor whose increase is past what the derate allows there.
pub fn floor_failures(derate: &Derate) -> Vec<&Floor> {
    derate.below_floor.iter().filter(|floor| floor.increase_ps > floor.allowed_ps).collect()
}

fn line(flavour: &FlavourDerate) -> String {
    match (&flavour.derate, &flavour.no_derate) {
        (Some(derate), _) => format!(
            "derate {}: {:.3} ({:.4} unrounded at {}), median {:.4}, 95th percentile {:.4}, {} ratios, {} entries below {FLOOR_PS} ps ({} past the allowance), {} cells counted, {} left out",
            flavour.flavour,
            derate.value,
            derate.unrounded,
            derate.setting.text(),
            derate.median,
            derate.p95,
            derate.ratios,
            derate.below_floor.len(),
            floor_failures(derate).len(),
            flavour.counted.len(),
            flavour.left_out.len()
        ),
        (None, reason) => format!("derate {}: none, {}", flavour.flavour, reason.as_deref().unwrap_or("no reason recorded")),
    }
}

/// Floor entries past their allowance fail, and a flavour with no derate must stand on the pending list, which
/// must hold no other derate row.
pub fn verdict(derates: &Derates, held: &BTreeMap<String, String>) -> Result<()> {
    let mut reasons = Vec::new();
    for flavour in &derates.flavours {
        match &flavour.derate {
            Some(derate) => {
                for floor in floor_failures(derate) {
                    reasons.push(format!(
                        "{}: fresh {:.3} ps is below {FLOOR_PS} ps and the aged delay {:.3} ps adds {:.3} ps, past the {:.3} ps that the derate {:.3} allows there",
                        floor.point.text(),
                        floor.point.fresh_ps,
                        floor.point.aged_ps,
                        floor.increase_ps,
                        floor.allowed_ps,
                        derate.value
                    ));
                }
                if held.contains_key(&flavour.flavour) {
                    reasons.push(format!(
                        "{PENDING_KEY}{} is on the pending list, but flavour {} has a derate, so the row must go",
                        flavour.flavour, flavour.flavour
                    ));
                }
            }
            None if !held.contains_key(&flavour.flavour) => reasons.push(format!(
                "flavour {} has no derate, because {}; it must stand on the pending list as {PENDING_KEY}{} with that error",
                flavour.flavour,
                flavour.no_derate.as_deref().unwrap_or("no reason recorded"),
                flavour.flavour
            )),
            None => {}
        }
    }
    if reasons.is_empty() {
        return Ok(());
    }
    fail!("derate: {}", reasons.join("\n  "))
}

/// The files that aged the reference library of every flavour, as each library's comment names them. A flavour
/// left out whole still has its candidate library, which the build writes before it delivers.
pub fn reference_sources(derates: &Derates) -> Result<Sources> {
    let view = derates.range.reference.as_str();
    let libraries: Vec<(&Path, &str, &str)> =
        derates.flavours.iter().map(|flavour| (flavour.reference_library.as_path(), flavour.flavour.as_str(), view)).collect();
    common_sources(&libraries)
}

/// The integrator's SDC: the slew bound, and one derate per flavour on its counted cells by name. `range_file` is
/// the file that the slew bound and the views were read from.
pub fn sdc(derates: &Derates, range_file: &Path, sources: &Sources) -> String {
    let range = &derates.range;
    let mut text = format!(
        "# Timing derate of each ASAP7 flavour, {} delay over {} delay, for the integrator's SDC\n\
         # Generated by ubage derate from {} and the {} and {} libraries of commit {}; do not edit.\n\
         # {}\n\
         # Each derate line names its flavour's cells, so it needs that flavour's libraries loaded.\n\
         set_units -time ps -capacitance fF\n\n\
         # the derates hold for input slews up to this bound and any load\n\
         set_max_transition {} [current_design]\n",
        range.reference,
        range.fresh,
        range_file.display(),
        range.fresh,
        range.reference,
        derates.commit,
        assumed_sentence(sources, str::to_string),
        number(range.max_slew_ps)
    );
    for flavour in &derates.flavours {
        text.push('\n');
        match &flavour.derate {
            Some(derate) => {
                text.push_str(&format!(
                    "# {}: largest ratio {:.4} at {}, over {} cells\n",
                    flavour.flavour,
                    derate.unrounded,
                    derate.setting.text(),
                    flavour.counted.len()
                ));
                if !flavour.left_out.is_empty() {
                    let names: Vec<String> = flavour.left_out.iter().map(|left| format!("{} ({})", left.cell, left.view)).collect();
                    text.push_str(&format!("# left out and not derated: {}\n", names.join(", ")));
                }
                let cells: Vec<String> = flavour.counted.iter().map(|cell| format!("*/{cell}")).collect();
                text.push_str(&format!(
                    "set_timing_derate -late -cell_delay {:.3} [get_lib_cells {{{}}}]\n",
                    derate.value,
                    cells.join(" ")
                ));
            }
            None => text.push_str(&format!(
                "# {}: no derate, {}\n",
                flavour.flavour,
                flavour.no_derate.as_deref().unwrap_or("no reason recorded")
            )),
        }
    }
    text
}

/// A number as short as it reads: 160, 12.5
fn number(value: f64) -> String {
    format!("{value}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(cell: &str, table: &str, slew: f64, fresh: f64, aged: f64) -> Point {
        Point {
            cell: cell.into(),
            related_pin: "A".into(),
            pin: "Y".into(),
            timing_sense: Some("negative_unate".into()),
            when: None,
            table: table.into(),
            slew_ps: slew,
            load_ff: 1.44,
            fresh_ps: fresh,
            aged_ps: aged,
        }
    }

    #[test]
    fn largest_ratio_first_or_last() {
        let largest = point("X", "cell_fall", 160.0, 20.0, 21.3);
        let others = vec![point("X", "cell_rise", 10.0, 10.0, 10.4), point("X", "cell_rise", 40.0, 12.0, 12.6)];

        let mut first = vec![largest.clone()];
        first.extend(others.clone());
        let mut last = others;
        last.push(largest.clone());
        for points in [first, last] {
            let derate = summarise(points).unwrap();
            assert_eq!(derate.setting, largest);
            assert!((derate.unrounded - 1.065).abs() < 1e-12);
            assert_eq!(derate.value, 1.065);
        }
    }

    #[test]
    fn rounds_up_to_the_next_tenth_of_a_percent() {
        assert_eq!(round_up(1.0513), 1.052);
        assert_eq!(round_up(1.0501), 1.051);
        assert_eq!(round_up(1.05), 1.05);
        assert_eq!(round_up(21.3 / 20.0), 1.065);
        assert_eq!(round_up(1.0), 1.0);
    }

    #[test]
    fn floor_at_five_picoseconds() {
        // a ratio of 2 at 4.99 ps would set the derate if it were divided; at 5.01 ps it must
        let below = summarise(vec![point("X", "cell_rise", 10.0, 4.99, 9.98), point("X", "cell_rise", 20.0, 10.0, 10.5)]).unwrap();
        assert_eq!(below.value, 1.05);
        assert_eq!(below.ratios, 1);
        assert_eq!(below.below_floor.len(), 1);
        assert_eq!(floor_failures(&below).len(), 1);

        let above = summarise(vec![point("X", "cell_rise", 10.0, 5.01, 10.02), point("X", "cell_rise", 20.0, 10.0, 10.5)]).unwrap();
        assert_eq!(above.value, 2.0);
        assert_eq!(above.ratios, 2);
        assert!(above.below_floor.is_empty());

        let exactly = summarise(vec![point("X", "cell_rise", 10.0, 5.0, 5.5)]).unwrap();
        assert_eq!(exactly.ratios, 1);
    }

    #[test]
    fn increase_below_the_floor_against_the_allowance() {
        // D = 1.05 allows 0.25 ps below 5 ps
        let inside = summarise(vec![point("X", "cell_rise", 10.0, 3.0, 3.249), point("X", "cell_rise", 20.0, 10.0, 10.5)]).unwrap();
        assert!((inside.below_floor[0].allowed_ps - 0.25).abs() < 1e-12);
        assert!(floor_failures(&inside).is_empty());

        let past = summarise(vec![point("X", "cell_rise", 10.0, 3.0, 3.251), point("X", "cell_rise", 20.0, 10.0, 10.5)]).unwrap();
        assert_eq!(floor_failures(&past).len(), 1);

        // a negative fresh delay counts below the floor too
        let negative = summarise(vec![point("X", "cell_rise", 10.0, -0.4, 0.0), point("X", "cell_rise", 20.0, 10.0, 10.5)]).unwrap();
        assert_eq!(floor_failures(&negative).len(), 1);
    }

    #[test]
    fn nothing_to_divide_fails() {
        assert!(summarise(vec![point("X", "cell_rise", 10.0, 4.0, 4.1)]).is_err());
        assert!(summarise(vec![]).is_err());
    }

    #[test]
    fn median_and_percentile_by_hand() {
        let sorted = [1.01, 1.02, 1.03, 1.04, 1.10];
        assert!((percentile(&sorted, 50.0) - 1.03).abs() < 1e-12);
        // 0.95 x 4 = 3.8, so 1.04 + 0.8 x 0.06
        assert!((percentile(&sorted, 95.0) - 1.088).abs() < 1e-12);
        assert!((percentile(&[1.0, 2.0], 50.0) - 1.5).abs() < 1e-12);
        assert_eq!(percentile(&[1.2], 95.0), 1.2);
    }

    #[test]
    fn slews_covered_by_a_bound() {
        let grid = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
        assert_eq!(covered_slews(&grid, 160.0).unwrap(), vec![0, 1, 2, 3, 4, 5]);
        // between grid points the next one is interpolated from, so it counts
        assert_eq!(covered_slews(&grid, 100.0).unwrap(), vec![0, 1, 2, 3, 4, 5]);
        assert_eq!(covered_slews(&grid, 80.0).unwrap(), vec![0, 1, 2, 3, 4]);
        assert_eq!(covered_slews(&grid, 3.0).unwrap(), vec![0]);
        assert_eq!(covered_slews(&grid, 320.0).unwrap(), vec![0, 1, 2, 3, 4, 5, 6]);
        assert!(covered_slews(&grid, 321.0).is_err());
        assert!(covered_slews(&[5.0, 5.0, 10.0], 10.0).is_err());
        assert!(covered_slews(&[], 10.0).is_err());
    }

    #[test]
    fn load_units() {
        assert_eq!(load_unit_ff("1,ff").unwrap(), 1.0);
        assert_eq!(load_unit_ff("1,pf").unwrap(), 1000.0);
        assert!(load_unit_ff("1,nf").is_err());
        assert!(load_unit_ff("ff").is_err());
    }
}
