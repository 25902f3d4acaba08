//! The path check of each flavour's derate: the test design, mapped with only the cells delivered in both views,
//! timed in OpenSTA with the fresh library and the SDC and with the reference library and no derate; every path's
//! derated fresh arrival must be at least its aged arrival.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use serde::{Deserialize, Serialize};

use super::{Derates, FlavourDerate};
use crate::error::{io_error, write_atomic};
use crate::liberty::read;
use crate::{fail, Error, Result};

/// Load on every output of the test design, in fF, a middle point of the small cells' load index. Inner nets
/// carry only the input pins they drive.
pub const OUTPUT_LOAD_FF: f64 = 2.88;

/// Largest difference between a derated arrival and the derate times the sum of the path's cell delays, in
/// percent. OpenSTA prints four decimals of a ps, so rounding alone stays near 0.001 %.
pub const HAND_BOUND_PCT: f64 = 0.01;

/// ABC prints this for every combinational design that dretime and scorr are run on, so it is the one ABC
/// warning that does not fail the mapping.
const ABC_COMBINATIONAL: &str = "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").";

pub struct Inputs {
    /// `build/derate/derate.json`
    pub derates: PathBuf,
    /// the SDC that `ubage derate` wrote
    pub sdc: PathBuf,
    /// the test design, `tests/cases/mapping.v`
    pub design: PathBuf,
    /// `tcl/derate.tcl`
    pub script: PathBuf,
    /// work folder, one subfolder per flavour
    pub work: PathBuf,
    /// JSON written with each flavour's figures
    pub summary: PathBuf,
}

/// What `ubage derate-paths` writes to `build/derate/paths.json`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Summary {
    pub derates: PathBuf,
    pub sdc: PathBuf,
    pub design: PathBuf,
    /// on every input, the range's largest slew
    pub input_slew_ps: f64,
    pub output_load_ff: f64,
    pub hand_bound_pct: f64,
    pub flavours: Vec<FlavourPaths>,
    pub seconds: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FlavourPaths {
    pub flavour: String,
    pub derate: Option<f64>,
    /// why the flavour was not timed, from `no_derate`
    pub skipped: Option<String>,
    /// cells of the mapped design by type
    pub cells: BTreeMap<String, usize>,
    /// paths timed in both runs, one per pin sequence and edge at every pin
    pub paths: usize,
    pub pin_sequences: usize,
    pub tightest: Option<Margin>,
    /// the hand calculation on the tightest path
    pub hand: Option<Hand>,
    /// largest hand difference over every path
    pub hand_worst_pct: Option<f64>,
    pub failures: Vec<String>,
    pub seconds: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Margin {
    pub path: String,
    pub derated_ps: f64,
    pub aged_ps: f64,
    /// derated - aged
    pub margin_ps: f64,
    /// of the aged arrival
    pub margin_pct: f64,
}

/// One cell arc of a path, its delay without the derate.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellArc {
    pub arc: String,
    pub delay_ps: f64,
}

/// A derated arrival against the derate times the sum of the path's cell delays, from OpenSTA's path reports
/// with and without the derate.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Hand {
    pub path: String,
    pub derate: f64,
    pub arcs: Vec<CellArc>,
    pub cell_delays_ps: f64,
    /// net delays, which the derate leaves alone (zero with no parasitics)
    pub net_delays_ps: f64,
    /// derate x cell delays + net delays
    pub expected_ps: f64,
    pub derated_ps: f64,
    pub difference_pct: f64,
}

// OpenSTA's path report

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub pin: String,
    pub rise: bool,
    pub increment_ps: f64,
    pub time_ps: f64,
    /// `None` for a port
    pub cell: Option<String>,
}

impl Row {
    fn text(&self) -> String {
        format!("{} {}", self.pin, if self.rise { "^" } else { "v" })
    }

    fn instance(&self) -> Option<&str> {
        self.cell.as_ref()?;
        self.pin.rsplit_once('/').map(|(instance, _)| instance)
    }
}

/// One path of a `report_checks -format full -fields {input_pins}` report.
#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    pub rows: Vec<Row>,
    pub arrival_ps: f64,
}

impl TimedPath {
    /// `a[2] v > _49_/B1 v > _49_/Y ^ > greater ^`, every pin with its edge
    pub fn name(&self) -> String {
        self.rows.iter().map(Row::text).collect::<Vec<_>>().join(" > ")
    }

    pub fn pins(&self) -> String {
        self.rows.iter().map(|row| row.pin.as_str()).collect::<Vec<_>>().join(" > ")
    }

    /// Rows that follow a row of the same instance are its cell arcs, and the others are net delays.
    pub fn arcs(&self) -> (Vec<CellArc>, f64) {
        let mut arcs = Vec::new();
        let mut nets = 0.0;
        for pair in self.rows.windows(2) {
            let (from, to) = (&pair[0], &pair[1]);
            match (from.instance(), to.instance()) {
                (Some(first), Some(second)) if first == second => arcs.push(CellArc {
                    arc: format!("{} {} to {}", to.cell.as_deref().unwrap_or_default(), from.text(), to.text()),
                    delay_ps: to.increment_ps,
                }),
                _ => nets += to.increment_ps,
            }
        }
        (arcs, nets)
    }
}

/// What one OpenSTA run of `tcl/derate.tcl` printed.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    /// paths counted on the timing graph
    pub paths: usize,
    pub slew_violations: usize,
    /// in a run with the SDC, the slew limit at the pin of least slew slack, in ps
    pub slew_limit_ps: Option<f64>,
    pub timed: Vec<TimedPath>,
    /// the same report after `unset_timing_derate`, in a run with the SDC
    pub underated: Option<Vec<TimedPath>>,
}

const PREFIX: &str = "derate-paths: ";
const HEADER: &str = "Delay      Time   Description";
/// printed values carry four decimals, so three roundings of 0.00005 ps
const ROUNDING_PS: f64 = 0.0002;

fn number(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

/// Reads the console text of one run. Any warning or error of OpenSTA, and any line that is not part of the
/// expected output, fails.
pub fn parse_run(text: &str) -> Result<Run> {
    let complaints: Vec<&str> =
        text.lines().map(str::trim).filter(|line| line.starts_with("Warning") || line.starts_with("Error")).collect();
    if !complaints.is_empty() {
        fail!("OpenSTA reports {} warnings or errors:\n  {}", complaints.len(), complaints.join("\n  "));
    }

    let mut paths = None;
    let mut slew_violations = None;
    let mut slew_limit = None;
    let mut timed: Option<Vec<TimedPath>> = None;
    let mut underated: Option<Vec<TimedPath>> = None;
    let mut ended = false;
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    while let Some((index, line)) = lines.next() {
        let at = index + 1;
        if ended {
            fail!("line {at}: output after the end line: {line}");
        }
        if let Some(rest) = line.strip_prefix(PREFIX) {
            let words: Vec<&str> = rest.split_whitespace().collect();
            match words.as_slice() {
                ["paths", count] if paths.is_none() => {
                    paths = Some(count.parse::<usize>().map_err(|_| Error(format!("line {at}: path count {count}")))?)
                }
                ["slew", "violations", count] if slew_violations.is_none() => {
                    slew_violations =
                        Some(count.parse::<usize>().map_err(|_| Error(format!("line {at}: violation count {count}")))?)
                }
                ["slew", "limit", limit] if slew_limit.is_none() => {
                    slew_limit = Some(number(limit).ok_or_else(|| Error(format!("line {at}: slew limit {limit}")))?)
                }
                ["report", "timed"] if timed.is_none() => timed = Some(Vec::new()),
                ["report", "underated"] if timed.is_some() && underated.is_none() => underated = Some(Vec::new()),
                ["end"] => ended = true,
                _ => fail!("line {at}: unexpected line: {line}"),
            }
            continue;
        }
        let Some(report) = underated.as_mut().or(timed.as_mut()) else {
            fail!("line {at}: not part of a report: {line}");
        };
        let Some(start) = line.strip_prefix("Startpoint: ") else {
            fail!("line {at}: expected a Startpoint line: {line}");
        };
        report.push(parse_path(at, start, &mut lines)?);
    }

    if !ended {
        fail!("no end line, so OpenSTA stopped early");
    }
    let (Some(paths), Some(slew_violations)) = (paths, slew_violations) else {
        fail!("no path count or slew violation count");
    };
    let Some(timed) = timed else {
        fail!("no path report");
    };
    Ok(Run { paths, slew_violations, slew_limit_ps: slew_limit, timed, underated })
}

fn parse_path<'a>(first: usize, start: &str, lines: &mut impl Iterator<Item = (usize, &'a str)>) -> Result<TimedPath> {
    let mut next = |what: &str| match lines.next() {
        Some((index, line)) => Ok((index + 1, line)),
        None => Err(Error(format!("path at line {first}: the report ends before its {what}"))),
    };
    let Some(start) = start.strip_suffix(" (input port)") else {
        fail!("line {first}: startpoint is not an input port: {start}");
    };
    let (at, line) = next("endpoint")?;
    let Some(end) = line.strip_prefix("Endpoint: ").and_then(|rest| rest.strip_suffix(" (output port)")) else {
        fail!("line {at}: expected an output port endpoint: {line}");
    };
    for expected in ["Path Group: unconstrained", "Path Type: max", HEADER] {
        let (at, line) = next(expected)?;
        if line.trim() != expected {
            fail!("line {at}: expected \"{expected}\": {line}");
        }
    }
    let (at, line) = next("rule")?;
    if !is_rule(line) {
        fail!("line {at}: expected a rule: {line}");
    }
    let (at, line) = next("input delay")?;
    let words: Vec<&str> = line.split_whitespace().collect();
    let external = match words.as_slice() {
        [increment, time, _, "input", "external", "delay"] => number(increment).zip(number(time)),
        _ => None,
    };
    let Some((_, mut time)) = external else {
        fail!("line {at}: expected the input external delay: {line}");
    };

    let mut rows: Vec<Row> = Vec::new();
    let arrival = loop {
        let (at, line) = next("data arrival time")?;
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [value, "data", "arrival", "time"] = words.as_slice() {
            let Some(arrival) = number(value) else {
                fail!("line {at}: arrival {value} is not a number");
            };
            if (arrival - time).abs() > ROUNDING_PS {
                fail!("line {at}: arrival {arrival} is not the last row's time {time}");
            }
            break arrival;
        }
        let [increment, row_time, edge, pin, cell] = words.as_slice() else {
            fail!("line {at}: not a path row: {line}");
        };
        let (Some(increment), Some(row_time)) = (number(increment), number(row_time)) else {
            fail!("line {at}: not a path row: {line}");
        };
        let rise = match *edge {
            "^" => true,
            "v" => false,
            _ => fail!("line {at}: edge {edge} is neither ^ nor v"),
        };
        let Some(cell) = cell.strip_prefix('(').and_then(|rest| rest.strip_suffix(')')) else {
            fail!("line {at}: not a path row: {line}");
        };
        if (time + increment - row_time).abs() > ROUNDING_PS {
            fail!("line {at}: time {row_time} is not {time} + {increment}");
        }
        time = row_time;
        let cell = match cell {
            "in" if rows.is_empty() => None,
            "out" => None,
            "in" => fail!("line {at}: input port inside the path: {line}"),
            name => Some(name.to_string()),
        };
        rows.push(Row { pin: pin.to_string(), rise, increment_ps: increment, time_ps: row_time, cell });
    };

    let (at, line) = next("closing rule")?;
    if !is_rule(line) {
        fail!("line {at}: expected a rule: {line}");
    }
    let (at, line) = next("unconstrained note")?;
    if line.trim() != "(Path is unconstrained)" {
        fail!("line {at}: expected \"(Path is unconstrained)\": {line}");
    }
    match (rows.first(), rows.last()) {
        (Some(head), Some(tail))
            if rows.len() >= 2
                && head.cell.is_none()
                && tail.cell.is_none()
                && rows[1..rows.len() - 1].iter().all(|row| row.cell.is_some()) =>
        {
            if head.pin != start || tail.pin != end {
                fail!("path at line {first}: rows run from {} to {}, not from {start} to {end}", head.pin, tail.pin);
            }
        }
        _ => fail!("path at line {first}: rows do not run from an input port to an output port"),
    }

    // A port wired straight to a port is a legal path, but it has no cell for the derate to act on, and with no
    // parasitics its margin and hand sum are zero over zero. It fails here, so that the failure names the wire.
    if rows.len() == 2 {
        fail!(
            "path at line {first}: input port {start} is wired straight to output port {end}, with no cell for \
             the derate to act on"
        );
    }
    Ok(TimedPath { rows, arrival_ps: arrival })
}

fn is_rule(line: &str) -> bool {
    let line = line.trim();
    line.len() >= 10 && line.chars().all(|c| c == '-')
}

// comparison

/// Each path by name; a name listed twice fails.
fn by_name<'a>(paths: &'a [TimedPath], run: &str, failures: &mut Vec<String>) -> BTreeMap<String, &'a TimedPath> {
    let mut named = BTreeMap::new();
    for path in paths {
        if named.insert(path.name(), path).is_some() {
            failures.push(format!("{} is listed twice in the {run} run", path.name()));
        }
    }
    named
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub paths: usize,
    pub pin_sequences: usize,
    /// the least margin in percent of the aged arrival, then in ps
    pub tightest: Option<Margin>,
    pub failures: Vec<String>,
}

/// Every derated fresh path against the aged path of the same name.
pub fn compare(derated: &[TimedPath], aged: &[TimedPath]) -> Comparison {
    let mut failures = Vec::new();
    let fresh = by_name(derated, "fresh", &mut failures);
    let aged = by_name(aged, "aged", &mut failures);
    for name in aged.keys().filter(|name| !fresh.contains_key(*name)) {
        failures.push(format!("{name} is missing from the fresh run"));
    }

    let mut tightest: Option<Margin> = None;
    let mut paths = 0;
    let mut pins = BTreeSet::new();
    for (name, path) in &fresh {
        let Some(old) = aged.get(name) else {
            failures.push(format!("{name} is missing from the aged run"));
            continue;
        };
        paths += 1;
        pins.insert(path.pins());
        if !(old.arrival_ps.is_finite() && old.arrival_ps > 0.0 && path.arrival_ps.is_finite()) {
            failures.push(format!(
                "{name}: aged arrival {} ps and derated fresh {} ps give no margin in percent",
                old.arrival_ps, path.arrival_ps
            ));
            continue;
        }
        let margin_ps = path.arrival_ps - old.arrival_ps;
        let margin = Margin {
            path: name.clone(),
            derated_ps: path.arrival_ps,
            aged_ps: old.arrival_ps,
            margin_ps,
            margin_pct: margin_ps / old.arrival_ps * 100.0,
        };
        if margin_ps < 0.0 {
            failures.push(format!(
                "{name}: derated fresh {:.4} ps is below aged {:.4} ps by {:.4} ps ({:.3} %)",
                margin.derated_ps, margin.aged_ps, -margin.margin_ps, -margin.margin_pct
            ));
        }
        let tighter = match &tightest {
            None => true,
            Some(least) => (margin.margin_pct, margin.margin_ps) < (least.margin_pct, least.margin_ps),
        };
        if tighter {
            tightest = Some(margin);
        }
    }
    Comparison { paths, pin_sequences: pins.len(), tightest, failures }
}

/// The hand calculation on every path, in the order of the derated report, and what failed.
pub fn hand_checks(derated: &[TimedPath], underated: &[TimedPath], derate: f64) -> (Vec<Hand>, Vec<String>) {
    let mut failures = Vec::new();
    let plain = by_name(underated, "underated", &mut failures);
    let mut hands = Vec::new();
    for path in derated {
        let name = path.name();
        let Some(plain) = plain.get(&name) else {
            failures.push(format!("{name} is missing from the report without the derate"));
            continue;
        };
        let (arcs, nets) = plain.arcs();
        let cells: f64 = arcs.iter().map(|arc| arc.delay_ps).sum();
        let expected = derate * cells + nets;
        let difference_pct = (path.arrival_ps - expected).abs() / expected * 100.0;
        if difference_pct.is_nan() || difference_pct > HAND_BOUND_PCT {
            failures.push(format!(
                "{name}: derated arrival {:.4} ps is {difference_pct:.4} % from {derate} x {cells:.4} ps of cell delays + {nets:.4} ps of net delays",
                path.arrival_ps
            ));
        }
        hands.push(Hand {
            path: name,
            derate,
            arcs,
            cell_delays_ps: cells,
            net_delays_ps: nets,
            expected_ps: expected,
            derated_ps: path.arrival_ps,
            difference_pct,
        });
    }
    (hands, failures)
}

// tools

fn tcl_word(path: &Path) -> Result<String> {
    let text = path.display().to_string();
    if text.contains(['{', '}', '\\', '"']) {
        fail!("{text}: a path with braces, quotes or backslashes cannot be passed to OpenSTA");
    }
    Ok(format!("{{{text}}}"))
}

fn quoted(path: &Path) -> Result<String> {
    let text = path.display().to_string();
    if text.contains(['"', '\\']) {
        fail!("{text}: a path with quotes or backslashes cannot be passed to Yosys");
    }
    Ok(format!("\"{text}\""))
}

fn spawn(program: &str, arguments: &[String], folder: &Path) -> Result<std::process::Output> {
    Command::new(program).args(arguments).current_dir(folder).output().map_err(|e| {
        if e.kind() == std::io::ErrorKind::NotFound {
            Error(format!("{program} is not installed"))
        } else {
            Error(format!("{program}: {e}"))
        }
    })
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).map_err(|e| io_error(path, e))
}

fn cell_names(path: &Path) -> Result<Vec<String>> {
    let text = read::load(path)?;
    let library = read::parse(path, &text)?;
    Ok(library.groups.iter().filter(|group| group.type_ == "cell").map(|group| group.name.clone()).collect())
}

/// Cells of the mapped design by type, from Yosys's `stat -json`; each must be a counted cell.
pub fn cells_used(stat: &str, counted: &[String]) -> Result<BTreeMap<String, usize>> {
    let stat: serde_json::Value = serde_json::from_str(stat).map_err(|e| Error(e.to_string()))?;
    let design = &stat["design"];
    let (Some(total), Some(types)) = (design["num_cells"].as_u64(), design["num_cells_by_type"].as_object()) else {
        fail!("no cell counts of the design");
    };
    let mut cells = BTreeMap::new();
    for (name, count) in types {
        let Some(count) = count.as_u64() else {
            fail!("count of {name} is not a number");
        };
        if !counted.contains(name) {
            fail!("the mapped design uses {count} {name}, which is not a counted cell");
        }
        cells.insert(name.clone(), count as usize);
    }
    let sum = cells.values().sum::<usize>();
    if sum as u64 != total || total == 0 {
        fail!("{total} cells, and the types add up to {sum}");
    }
    Ok(cells)
}

/// The design mapped onto the counted cells: its top module and cells by type.
fn map(flavour: &FlavourDerate, design: &Path, work: &Path) -> Result<(String, BTreeMap<String, usize>)> {
    let fresh = cell_names(&flavour.fresh_delivered)?;
    let reference = cell_names(&flavour.reference_delivered)?;
    for cell in &flavour.counted {
        for (cells, library) in [(&fresh, &flavour.fresh_delivered), (&reference, &flavour.reference_delivered)] {
            if !cells.contains(cell) {
                fail!("counted cell {cell} is not in {}", library.display());
            }
        }
    }
    let mut dont_use = String::new();
    for cell in fresh.iter().filter(|cell| !flavour.counted.contains(cell)) {
        if !cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            fail!("{}: cell name {cell} cannot be passed to ABC", flavour.fresh_delivered.display());
        }
        dont_use.push_str(&format!(" -dont_use {cell}"));
    }

    // The merged-SCL cache under the temp directory is shared between runs, so it is turned off.
    let library = quoted(&absolute(&flavour.fresh_delivered)?)?;
    let script = format!(
        "libcache -scl -disable; read_liberty -lib {library}; read_verilog {}; synth -auto-top; \
         abc -liberty {library}{dont_use}; opt_clean; tee -q -o stat.json stat -json -liberty {library}; \
         write_verilog -noattr mapped.v",
        quoted(&absolute(design)?)?
    );
    std::fs::write(work.join("yosys.ys"), format!("{script}\n")).map_err(|e| io_error(work, e))?;
    for stale in ["stat.json", "mapped.v", "yosys.log"] {
        let _ = std::fs::remove_file(work.join(stale));
    }
    let output = spawn("yosys", &["-q".into(), "-l".into(), "yosys.log".into(), "-p".into(), script], work)?;
    let log_path = work.join("yosys.log");
    let log = std::fs::read_to_string(&log_path).map_err(|e| io_error(&log_path, e))?;
    if !output.status.success() {
        let line = log.lines().find(|line| line.starts_with("ERROR:")).unwrap_or("no ERROR line in the log");
        fail!("yosys exits with {} ({line}), see {}", output.status, log_path.display());
    }
    let warnings: BTreeSet<&str> = log
        .lines()
        .filter(|line| {
            line.starts_with("Warning:")
                || (line.starts_with("ABC:") && (line.contains("Warning") || line.contains("Error")))
        })
        .filter(|line| *line != ABC_COMBINATIONAL)
        .collect();
    if !warnings.is_empty() {
        fail!(
            "Yosys or ABC complains, see {}:\n  {}",
            log_path.display(),
            warnings.into_iter().collect::<Vec<_>>().join("\n  ")
        );
    }

    // cells used
    let stat_path = work.join("stat.json");
    let stat = std::fs::read_to_string(&stat_path).map_err(|e| io_error(&stat_path, e))?;
    let cells = cells_used(&stat, &flavour.counted).map_err(|e| Error(format!("{}: {e}", stat_path.display())))?;

    let netlist_path = work.join("mapped.v");
    let netlist = std::fs::read_to_string(&netlist_path).map_err(|e| io_error(&netlist_path, e))?;
    let modules: Vec<&str> = netlist
        .lines()
        .filter_map(|line| line.strip_prefix("module "))
        .map(|rest| rest.split(|c: char| c == '(' || c == ';' || c.is_whitespace()).next().unwrap_or_default())
        .collect();
    match modules.as_slice() {
        [top] if !top.is_empty() => Ok((top.to_string(), cells)),
        _ => fail!("{}: expected one module, found {}", netlist_path.display(), modules.len()),
    }
}

/// One OpenSTA run of the script, with its console text kept next to its driver.
fn time_paths(
    name: &str,
    libraries: &[PathBuf],
    sdc: Option<&Path>,
    top: &str,
    input_slew_ps: f64,
    script: &Path,
    work: &Path,
) -> Result<Run> {
    let mut driver = String::from("set libraries [list");
    for library in libraries {
        driver.push_str(&format!(" {}", tcl_word(&absolute(library)?)?));
    }
    driver.push_str("]\n");
    driver.push_str(&format!("set design {}\n", tcl_word(&absolute(&work.join("mapped.v"))?)?));
    driver.push_str(&format!("set top {top}\n"));
    match sdc {
        Some(sdc) => driver.push_str(&format!("set sdc {}\n", tcl_word(&absolute(sdc)?)?)),
        None => driver.push_str("set sdc {}\n"),
    }
    driver.push_str(&format!("set input_slew {input_slew_ps}\nset output_load {OUTPUT_LOAD_FF}\n"));
    driver.push_str(&format!("source {}\n", tcl_word(&absolute(script)?)?));
    let driver_path = work.join(format!("{name}.tcl"));
    std::fs::write(&driver_path, driver).map_err(|e| io_error(&driver_path, e))?;

    let output = spawn("sta", &["-no_init".into(), "-no_splash".into(), "-exit".into(), format!("{name}.tcl")], work)?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let console = work.join(format!("{name}.out"));
    std::fs::write(&console, &text).map_err(|e| io_error(&console, e))?;
    let run = parse_run(&text).map_err(|e| Error(format!("{}: {e}", console.display())))?;
    if !output.status.success() {
        fail!("sta exits with {}, see {}", output.status, console.display());
    }
    if !output.stderr.is_empty() {
        fail!("sta writes to its error output, see {}", console.display());
    }
    Ok(run)
}

// the check

/// Why the fresh run's slew limit is not the slew bound of the derate, if it is not. OpenSTA keeps the limit in
/// single precision.
pub fn slew_limit_failure(limit_ps: Option<f64>, input_slew_ps: f64) -> Option<String> {
    match limit_ps {
        Some(limit) if (limit - input_slew_ps).abs() <= 1e-3 => None,
        Some(limit) => {
            Some(format!("the fresh run's slew limit is {limit:.3} ps, and the derate holds to {input_slew_ps} ps"))
        }
        None => Some("the fresh run prints no slew limit".into()),
    }
}

fn check_flavour(
    flavour: &FlavourDerate,
    derate: f64,
    fresh_libraries: &[PathBuf],
    inputs: &Inputs,
    input_slew_ps: f64,
    record: &mut FlavourPaths,
) -> Result<()> {
    let work = inputs.work.join(&flavour.flavour);
    std::fs::create_dir_all(&work).map_err(|e| io_error(&work, e))?;
    let (top, cells) = map(flavour, &inputs.design, &work)?;
    record.cells = cells;

    let fresh = time_paths("fresh", fresh_libraries, Some(&inputs.sdc), &top, input_slew_ps, &inputs.script, &work)?;
    let aged = time_paths(
        "aged",
        std::slice::from_ref(&flavour.reference_delivered),
        None,
        &top,
        input_slew_ps,
        &inputs.script,
        &work,
    )?;
    let Some(underated) = &fresh.underated else {
        fail!("the fresh run has no report without the derate");
    };
    if aged.underated.is_some() {
        fail!("the aged run has a report without the derate, so it read an SDC");
    }

    // every path found
    let failures = &mut record.failures;
    if fresh.paths == 0 {
        failures.push("the mapped design has no paths".into());
    }
    if fresh.paths != aged.paths {
        failures.push(format!("the timing graph has {} paths fresh and {} aged", fresh.paths, aged.paths));
    }
    for (run, listed) in
        [("fresh", fresh.timed.len()), ("underated fresh", underated.len()), ("aged", aged.timed.len())]
    {
        if listed != fresh.paths {
            failures.push(format!("the {run} report lists {listed} of the {} paths of the timing graph", fresh.paths));
        }
    }
    for (run, count) in [("fresh", fresh.slew_violations), ("aged", aged.slew_violations)] {
        if count > 0 {
            failures
                .push(format!("{count} pins of the {run} run are over their slew limit, outside the derate's range"));
        }
    }

    // The SDC's set_max_transition must be the bound that the derate holds to, and the inputs are driven at it.
    failures.extend(slew_limit_failure(fresh.slew_limit_ps, input_slew_ps));

    // A derate that the SDC does not apply to some cell fails every path through it here, ahead of the path
    // failures that it also causes.
    let (hands, hand_failures) = hand_checks(&fresh.timed, underated, derate);
    failures.extend(hand_failures);
    let comparison = compare(&fresh.timed, &aged.timed);
    failures.extend(comparison.failures);
    record.paths = comparison.paths;
    record.pin_sequences = comparison.pin_sequences;

    record.hand_worst_pct = hands.iter().map(|hand| hand.difference_pct).reduce(f64::max);
    if let Some(tightest) = &comparison.tightest {
        record.hand = hands.into_iter().find(|hand| hand.path == tightest.path);
    }
    record.tightest = comparison.tightest;
    Ok(())
}

pub fn run(inputs: &Inputs) -> Result<()> {
    let started = Instant::now();
    let derates = Derates::load(&inputs.derates)?;
    for path in [&inputs.sdc, &inputs.design, &inputs.script] {
        if !path.is_file() {
            fail!("{}: no such file", path.display());
        }
    }
    let input_slew_ps = derates.range.max_slew_ps;
    if !(input_slew_ps.is_finite() && input_slew_ps > 0.0) {
        fail!("{}: max_slew_ps {input_slew_ps} is not a positive number of ps", inputs.derates.display());
    }

    // the SDC names every flavour with a derate, so each fresh run reads all their libraries
    let mut fresh_libraries: Vec<PathBuf> = Vec::new();
    for flavour in derates.flavours.iter().filter(|flavour| flavour.derate.is_some()) {
        if !fresh_libraries.contains(&flavour.fresh_delivered) {
            fresh_libraries.push(flavour.fresh_delivered.clone());
        }
    }
    if fresh_libraries.is_empty() {
        fail!("{}: no flavour has a derate, so there is nothing to time", inputs.derates.display());
    }

    let mut flavours = Vec::new();
    for flavour in &derates.flavours {
        let flavour_started = Instant::now();
        let mut record = FlavourPaths {
            flavour: flavour.flavour.clone(),
            derate: flavour.derate.as_ref().map(|derate| derate.value),
            skipped: None,
            cells: BTreeMap::new(),
            paths: 0,
            pin_sequences: 0,
            tightest: None,
            hand: None,
            hand_worst_pct: None,
            failures: Vec::new(),
            seconds: 0.0,
        };
        match (&flavour.derate, &flavour.no_derate) {
            (None, Some(reason)) => {
                println!("{}: skipped, no derate: {reason}", flavour.flavour);
                record.skipped = Some(reason.clone());
            }
            (None, None) => record.failures.push("no derate, and no reason in no_derate".into()),
            (Some(_), Some(reason)) => record.failures.push(format!("a derate, and a reason for none: {reason}")),
            (Some(derate), None) => {
                if let Err(error) =
                    check_flavour(flavour, derate.value, &fresh_libraries, inputs, input_slew_ps, &mut record)
                {
                    record.failures.push(error.0);
                }
            }
        }
        record.seconds = flavour_started.elapsed().as_secs_f64();
        flavours.push(record);
    }

    // summary
    let summary = Summary {
        derates: inputs.derates.clone(),
        sdc: inputs.sdc.clone(),
        design: inputs.design.clone(),
        input_slew_ps,
        output_load_ff: OUTPUT_LOAD_FF,
        hand_bound_pct: HAND_BOUND_PCT,
        flavours,
        seconds: started.elapsed().as_secs_f64(),
    };
    write_atomic(&inputs.summary, serde_json::to_string_pretty(&summary).expect("json").as_bytes())?;
    let mut failed = Vec::new();
    for record in &summary.flavours {
        if record.skipped.is_some() {
            continue;
        }
        if let Some(tightest) = &record.tightest {
            let hand = record
                .hand_worst_pct
                .map(|pct| format!(", derated arrivals within {pct:.4} % of the hand sum"))
                .unwrap_or_default();
            println!(
                "{}: {} paths ({} pin sequences, {} cells), tightest margin {:.3} ps ({:.3} %) on {}{hand}",
                record.flavour,
                record.paths,
                record.pin_sequences,
                record.cells.values().sum::<usize>(),
                tightest.margin_ps,
                tightest.margin_pct,
                tightest.path
            );
        }
        if !record.failures.is_empty() {
            println!("{}: FAIL, {} failures:", record.flavour, record.failures.len());
            for failure in record.failures.iter().take(20) {
                println!("  {failure}");
            }
            if record.failures.len() > 20 {
                println!("  and {} more in {}", record.failures.len() - 20, inputs.summary.display());
            }
            failed.push(record.flavour.clone());
        }
    }
    println!("{}: {:.1} s", inputs.summary.display(), summary.seconds);
    if !failed.is_empty() {
        fail!("the path check fails for {}, see {}", failed.join(", "), inputs.summary.display());
    }
    Ok(())
}
