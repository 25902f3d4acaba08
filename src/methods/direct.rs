//! The check points of the method comparison, run directly in ngspice on every netlist that each figure uses.

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use crate::derate::direct::{
    folder_name,
    netlist_ports, read_arc, settle_time, side_states, slowest, LibraryArc, Run, AGREEMENT,
};
use crate::derate::Point;
use crate::error::{io_error, write_atomic};
use crate::kit::{self, Header};
use crate::pool::{Counts, Job, Outcome, Pool};
use crate::{fail, Error, Result};

use super::{CheckPoints, CheckResult, DirectSummary, DistancePoint, DriftPoint, NetlistRun, Place, BOUND_PP};

pub struct Inputs {
    /// `build/methods/check_points.json`
    pub check_points: PathBuf,
    /// the build folder, with `netlists/VIEW/CELL.sp`, the ngspice cache and run folders
    pub out: PathBuf,
    pub jobs: usize,
    pub summary: PathBuf,
    pub quiet: bool,
}

// figures

fn positive(delays: &[(&str, f64)]) -> Result<()> {
    for (role, delay) in delays {
        if !(delay.is_finite() && *delay > 0.0) {
            fail!("the {role} delay {delay} ps is not a positive number");
        }
    }
    Ok(())
}

/// The distance in percentage points from direct delays, through the tables' own formula.
pub fn direct_distance(point: &DistancePoint, fresh_ps: f64, method_ps: f64, reference_ps: f64) -> Result<f64> {
    positive(&[("fresh", fresh_ps), ("method", method_ps), ("reference", reference_ps)])?;
    Ok(DistancePoint { fresh_ps, method_ps, reference_ps, ..point.clone() }.distance_pp())
}

/// The drift in percentage points from direct delays, through the tables' own formula.
pub fn direct_drift(
    point: &DriftPoint,
    fresh_ps: f64,
    aged_ps: f64,
    against_fresh_ps: f64,
    against_aged_ps: f64,
) -> Result<f64> {
    positive(&[
        ("fresh", fresh_ps),
        ("aged", aged_ps),
        ("against fresh", against_fresh_ps),
        ("against aged", against_aged_ps),
    ])?;
    Ok(DriftPoint { fresh_ps, aged_ps, against_fresh_ps, against_aged_ps, ..point.clone() }.drift_pp())
}

/// The direct figure less the table figure, in percentage points, and whether it is within BOUND_PP.
pub fn compare(direct_pp: f64, table_pp: f64) -> Result<(f64, bool)> {
    if !direct_pp.is_finite() {
        fail!("direct figure {direct_pp} pp is not a number");
    }
    if !table_pp.is_finite() {
        fail!("table figure {table_pp} pp is not a number");
    }
    let difference = direct_pp - table_pp;
    Ok((difference, difference.abs() <= BOUND_PP))
}

// planning

/// One netlist that a figure uses, with the library entry that stands for it in the figure.
#[derive(Debug)]
struct Member {
    role: &'static str,
    flavour: String,
    cell: String,
    view: String,
    library: PathBuf,
    given_ps: f64,
}

enum Figure {
    Distance(DistancePoint),
    Drift(DriftPoint),
}

impl Figure {
    /// kind, flavour, the method or the flavour compared with, and the place
    fn names(&self) -> (&'static str, &str, &str, &Place) {
        match self {
            Figure::Distance(point) => ("distance", &point.flavour, &point.method, &point.place),
            Figure::Drift(point) => ("drift", &point.flavour, &point.against, &point.place),
        }
    }

    fn table_pp(&self) -> f64 {
        match self {
            Figure::Distance(point) => point.distance_pp(),
            Figure::Drift(point) => point.drift_pp(),
        }
    }

    /// Delays in the order of `members`.
    fn direct_pp(&self, delays: &[f64]) -> Result<f64> {
        match (self, delays) {
            (Figure::Distance(point), [fresh, method, reference]) => direct_distance(point, *fresh, *method, *reference),
            (Figure::Drift(point), [fresh, aged, against_fresh, against_aged]) => {
                direct_drift(point, *fresh, *aged, *against_fresh, *against_aged)
            }
            _ => fail!("{} delays do not make the figure", delays.len()),
        }
    }
}

struct Plan {
    figure: Figure,
    members: Vec<Member>,
    arcs: Vec<LibraryArc>,
    /// per member, per side state: the run and its index in the job list
    runs: Vec<Vec<(Run, usize)>>,
    /// what makes the point fail before any run
    reasons: Vec<String>,
}

fn place_point(place: &Place, cell: &str) -> Point {
    Point {
        cell: cell.to_string(),
        related_pin: place.related_pin.clone(),
        pin: place.pin.clone(),
        timing_sense: place.timing_sense.clone(),
        when: place.when.clone(),
        table: place.table.clone(),
        slew_ps: place.slew_ps,
        load_ff: place.load_ff,
        fresh_ps: 0.0,
        aged_ps: 0.0,
    }
}

/// The cell's name without its flavour, which must be `flavour`.
fn base_name<'a>(cell: &'a str, flavour: &str) -> Result<&'a str> {
    match cell.strip_suffix(flavour).and_then(|rest| rest.strip_suffix('_')) {
        Some(base) if !base.is_empty() => Ok(base),
        _ => fail!("cell {cell} is not of flavour {flavour}"),
    }
}

fn distance_members(points: &CheckPoints, point: &DistancePoint) -> Result<Vec<Member>> {
    if [&points.fresh, &points.reference].contains(&&point.method) {
        fail!("the method's view {} is the fresh or the reference view", point.method);
    }
    if !folder_name(&point.method) {
        fail!("view {:?} is not a folder name", point.method);
    }
    base_name(&point.place.cell, &point.flavour)?;
    let member = |role, view: &str, library: &PathBuf, given_ps| Member {
        role,
        flavour: point.flavour.clone(),
        cell: point.place.cell.clone(),
        view: view.to_string(),
        library: library.clone(),
        given_ps,
    };
    Ok(vec![
        member("fresh", &points.fresh, &point.fresh_library, point.fresh_ps),
        member("method", &point.method, &point.method_library, point.method_ps),
        member("reference", &points.reference, &point.reference_library, point.reference_ps),
    ])
}

fn drift_members(points: &CheckPoints, point: &DriftPoint) -> Result<Vec<Member>> {
    if point.flavour == point.against {
        fail!("flavour {} is compared with itself", point.flavour);
    }
    let base = base_name(&point.place.cell, &point.flavour)?;
    if base_name(&point.against_cell, &point.against)? != base {
        fail!("{} and {} are not the same base cell", point.place.cell, point.against_cell);
    }
    let member = |role, flavour: &str, cell: &str, view: &str, library: &PathBuf, given_ps| Member {
        role,
        flavour: flavour.to_string(),
        cell: cell.to_string(),
        view: view.to_string(),
        library: library.clone(),
        given_ps,
    };
    let (mine, theirs) = ((&point.flavour, &point.place.cell), (&point.against, &point.against_cell));
    Ok(vec![
        member("fresh", mine.0, mine.1, &points.fresh, &point.fresh_library, point.fresh_ps),
        member("reference", mine.0, mine.1, &points.reference, &point.aged_library, point.aged_ps),
        member("against fresh", theirs.0, theirs.1, &points.fresh, &point.against_fresh_library, point.against_fresh_ps),
        member("against aged", theirs.0, theirs.1, &points.reference, &point.against_aged_library, point.against_aged_ps),
    ])
}

/// The runs of every point, where a deck that an earlier point listed is run once.
struct JobList<'a> {
    out: &'a Path,
    models: PathBuf,
    osdi: PathBuf,
    jobs: Vec<Job>,
    listed: HashMap<String, usize>,
}

impl JobList<'_> {
    fn add(&mut self, job: Job) -> usize {
        *self.listed.entry(job.deck.clone()).or_insert_with(|| {
            self.jobs.push(job);
            self.jobs.len() - 1
        })
    }
}

fn plan(figure: Figure, members: Vec<Member>, list: &mut JobList) -> Result<Plan> {
    let (_, _, _, place) = figure.names();
    let output_rising = match place.table.as_str() {
        "cell_rise" => true,
        "cell_fall" => false,
        other => fail!("table {other} is not cell_rise or cell_fall"),
    };
    if !(place.slew_ps.is_finite() && place.slew_ps > 0.0 && place.load_ff.is_finite() && place.load_ff > 0.0) {
        fail!("slew {} ps and load {} fF must be positive numbers", place.slew_ps, place.load_ff);
    }

    let mut arcs = Vec::new();
    for member in &members {
        arcs.push(read_arc(&member.library, &place_point(place, &member.cell))?);
    }
    let plain = |header: &Header| Header { library: String::new(), ..header.clone() };
    for (member, arc) in members.iter().zip(&arcs).skip(1) {
        if plain(&arc.header) != plain(&arcs[0].header) {
            fail!(
                "{} and {} differ in units, conditions or thresholds",
                members[0].library.display(),
                member.library.display()
            );
        }
        if (&arc.inputs, &arc.function) != (&arcs[0].inputs, &arcs[0].function) {
            fail!("{} and {} give different inputs or functions", members[0].library.display(), member.library.display());
        }
    }
    let states = side_states(
        &arcs[0].function,
        &arcs[0].inputs,
        &place.related_pin,
        output_rising,
        place.timing_sense.as_deref(),
        place.when.as_deref(),
    )?;

    // A library of the wrong view or flavour would agree with its own entry, so its name is checked as well
    let mut reasons = Vec::new();
    for (member, arc) in members.iter().zip(&arcs) {
        let expected = format!("ubage_asap7_{}_{}", member.flavour, member.view);
        if arc.header.library != expected {
            reasons.push(format!(
                "the {} library {} is {}, not {expected}",
                member.role,
                member.library.display(),
                arc.header.library
            ));
        }
        let (table, given) = (arc.table_ps, member.given_ps);
        if !given.is_finite() || (table - given).abs() > AGREEMENT * table.abs() {
            reasons.push(format!(
                "the {} library gives {table} ps at the place, and the check point {given} ps",
                member.role
            ));
        }
    }

    let delays: Vec<f64> = members.iter().zip(&arcs).flat_map(|(m, a)| [m.given_ps, a.table_ps]).collect();
    let settle = settle_time(&delays);
    let mut runs = Vec::new();
    for (member, arc) in members.iter().zip(&arcs) {
        let path = list.out.join("netlists").join(&member.view).join(format!("{}.sp", member.cell));
        let ports = netlist_ports(&path, &member.cell)?;
        let netlist = std::fs::canonicalize(&path).map_err(|e| io_error(&path, e))?;
        let mut member_runs = Vec::new();
        for state in &states {
            let run = Run {
                cell: member.cell.clone(),
                view: member.view.clone(),
                netlist: netlist.clone(),
                ports: ports.clone(),
                pin: place.related_pin.clone(),
                output: arc.output.clone(),
                state: state.clone(),
                output_rising,
                slew_ps: place.slew_ps,
                load_ff: place.load_ff,
                settle,
            };
            let job = run.job(&arc.header, &list.models, &list.osdi)?;
            member_runs.push((run, list.add(job)));
        }
        runs.push(member_runs);
    }
    Ok(Plan { figure, members, arcs, runs, reasons })
}

// the check

pub fn run(inputs: &Inputs) -> Result<()> {
    run_with_ngspice(inputs, Path::new("ngspice"))
}

/// As `run`, with the ngspice executable named explicitly.
pub fn run_with_ngspice(inputs: &Inputs, ngspice: &Path) -> Result<()> {
    // A failed run must not leave an older summary standing
    match std::fs::remove_file(&inputs.summary) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(io_error(&inputs.summary, error)),
        _ => {}
    }

    let points = CheckPoints::load(&inputs.check_points)?;
    let context = inputs.check_points.display().to_string();
    for view in [&points.fresh, &points.reference] {
        if !folder_name(view) {
            fail!("{context}: view {view:?} is not a folder name");
        }
    }
    if points.fresh == points.reference {
        fail!("{context}: the fresh and the reference view are both {}", points.fresh);
    }
    if points.distances.is_empty() && points.drifts.is_empty() {
        fail!("{context}: no check point, so nothing was checked");
    }
    let (models, osdi) = kit::device_models()?;

    let mut list = JobList { out: &inputs.out, models, osdi: osdi.clone(), jobs: Vec::new(), listed: HashMap::new() };
    let mut plans = Vec::new();
    for (number, point) in points.distances.iter().enumerate() {
        let label = format!("{context}: distance {} ({} {})", number + 1, point.flavour, point.method);
        let plan = distance_members(&points, point).and_then(|members| plan(Figure::Distance(point.clone()), members, &mut list));
        plans.push(plan.map_err(|e| Error(format!("{label}: {e}")))?);
    }
    for (number, point) in points.drifts.iter().enumerate() {
        let label = format!("{context}: drift {} ({} against {})", number + 1, point.flavour, point.against);
        let plan = drift_members(&points, point).and_then(|members| plan(Figure::Drift(point.clone()), members, &mut list));
        plans.push(plan.map_err(|e| Error(format!("{label}: {e}")))?);
    }

    let pool = Pool {
        jobs: inputs.jobs,
        cache: inputs.out.join("cache"),
        runs: inputs.out.join("runs"),
        osdi,
        progress: !inputs.quiet,
    };
    let (outcomes, counts) = pool.run_with_ngspice(ngspice, &list.jobs)?;

    let mut results = Vec::new();
    for plan in plans {
        results.push(evaluate(plan, &outcomes)?);
    }
    let summary = summarise(&inputs.check_points, &points, results, &counts);
    let json = serde_json::to_string_pretty(&summary).map_err(|e| Error(format!("direct summary: {e}")))?;
    write_atomic(&inputs.summary, json.as_bytes())?;

    for result in &summary.results {
        println!("{}", line(result));
    }
    println!(
        "{}: {} ngspice runs ({} from the cache), {:.1} s CPU",
        inputs.summary.display(),
        summary.ngspice_runs,
        summary.cached_runs,
        summary.cpu_seconds
    );
    let failed = summary.results.iter().filter(|result| !result.pass).count();
    if failed > 0 {
        fail!("direct check of the method comparison fails at {failed} of {} check points", summary.results.len());
    }
    Ok(())
}

fn evaluate(plan: Plan, outcomes: &[Outcome]) -> Result<CheckResult> {
    let mut runs = Vec::new();
    let mut delays = Vec::new();
    for ((member, arc), member_runs) in plan.members.iter().zip(&plan.arcs).zip(&plan.runs) {
        let mut states = Vec::new();
        for (run, index) in member_runs {
            let Some(outcome) = outcomes.get(*index) else {
                fail!("{}: the pool returned no outcome", run.label());
            };
            states.push((run.state.name(), run.delay_ps(&arc.header, outcome)?));
        }
        let (state, delay_ps) = slowest(&states)?;
        delays.push(delay_ps);
        runs.push(NetlistRun {
            role: member.role.to_string(),
            netlist: member_runs[0].0.netlist.clone(),
            state,
            delay_ps,
            table_ps: member.given_ps,
        });
    }

    let table_pp = plan.figure.table_pp();
    let direct_pp = plan.figure.direct_pp(&delays)?;
    let (difference_pp, within) = compare(direct_pp, table_pp)?;
    let mut reasons = plan.reasons;
    if !within {
        reasons.push(format!(
            "the direct figure {direct_pp:.3} pp differs from the table figure {table_pp:.3} pp by {difference_pp:+.3} pp, \
             more than {BOUND_PP} pp"
        ));
    }
    let (kind, flavour, other, place) = plan.figure.names();
    Ok(CheckResult {
        kind: kind.to_string(),
        flavour: flavour.to_string(),
        other: other.to_string(),
        place: place.clone(),
        table_pp,
        direct_pp,
        difference_pp,
        pass: reasons.is_empty(),
        runs,
        reasons,
    })
}

fn summarise(path: &Path, points: &CheckPoints, results: Vec<CheckResult>, counts: &Counts) -> DirectSummary {
    DirectSummary {
        check_points: path.to_path_buf(),
        commit: points.commit.clone(),
        bound_pp: BOUND_PP,
        results,
        ngspice_runs: counts.started,
        cached_runs: counts.cached,
        cpu_seconds: counts.cpu_seconds,
    }
}

/// `distance R tt_eol_ids: OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF): fresh 27.95 ps, method
/// 29.24 ps, reference 32.90 ps, table -12.840 pp, direct -13.098 pp (-0.258), pass`
fn line(result: &CheckResult) -> String {
    let relation = if result.kind == "drift" { " against " } else { " " };
    let delays: Vec<String> = result.runs.iter().map(|run| format!("{} {:.2} ps", run.role, run.delay_ps)).collect();
    let mut text = format!(
        "{} {}{relation}{}: {}: {}, table {:.3} pp, direct {:.3} pp ({:+.3}), {}",
        result.kind,
        result.flavour,
        result.other,
        place_point(&result.place, &result.place.cell).text(),
        delays.join(", "),
        result.table_pp,
        result.direct_pp,
        result.difference_pp,
        if result.pass { "pass" } else { "FAIL" }
    );
    for reason in &result.reasons {
        text.push_str(&format!("\n  {reason}"));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn place() -> Place {
        Place {
            cell: "NAND2xp5_ASAP7_75t_R".into(),
            related_pin: "A".into(),
            pin: "Y".into(),
            timing_sense: Some("negative_unate".into()),
            when: None,
            table: "cell_fall".into(),
            slew_ps: 160.0,
            load_ff: 0.36,
        }
    }

    fn distance() -> DistancePoint {
        DistancePoint {
            flavour: "R".into(),
            method: "tt_eol_ids".into(),
            place: place(),
            fresh_ps: 1.0,
            method_ps: 1.0,
            reference_ps: 1.0,
            fresh_library: PathBuf::new(),
            method_library: PathBuf::new(),
            reference_library: PathBuf::new(),
        }
    }

    fn drift() -> DriftPoint {
        DriftPoint {
            flavour: "SL".into(),
            against: "R".into(),
            place: Place { cell: "NAND2xp5_ASAP7_75t_SL".into(), ..place() },
            against_cell: "NAND2xp5_ASAP7_75t_R".into(),
            fresh_ps: 1.0,
            aged_ps: 1.0,
            against_fresh_ps: 1.0,
            against_aged_ps: 1.0,
            fresh_library: PathBuf::new(),
            aged_library: PathBuf::new(),
            against_fresh_library: PathBuf::new(),
            against_aged_library: PathBuf::new(),
        }
    }

    // bound

    #[test]
    fn bound_holds_just_inside_and_fails_just_past_with_direct_above_and_below() {
        for table in [-12.84, 0.69, 6.0] {
            for (offset, within) in [(0.499, true), (0.501, false), (-0.499, true), (-0.501, false)] {
                let (difference, passed) = compare(table + offset, table).unwrap();
                assert_eq!(passed, within, "table {table} pp, offset {offset} pp");
                assert!((difference - offset).abs() < 1e-9, "{difference}");
            }
        }
        assert!(compare(0.0, 0.0).unwrap().1);
    }

    #[test]
    fn bound_compares_signed_figures() {
        // equal magnitudes of opposite sign are a whole figure apart
        let (difference, passed) = compare(-0.3, 0.3).unwrap();
        assert!(!passed && (difference + 0.6).abs() < 1e-12, "{difference}");
        let (difference, passed) = compare(4.0, -4.0).unwrap();
        assert!(!passed && (difference - 8.0).abs() < 1e-12, "{difference}");
    }

    #[test]
    fn bound_refuses_figures_that_are_not_numbers() {
        for (direct, table) in [(f64::NAN, 1.0), (1.0, f64::NAN), (f64::INFINITY, 1.0), (1.0, f64::NEG_INFINITY)] {
            assert!(compare(direct, table).is_err(), "{direct} {table}");
        }
    }

    // figures

    #[test]
    fn direct_distance_by_hand() {
        // (23 - 20) - (22 - 20) = 1 ps of a 20 ps fresh delay
        assert!((direct_distance(&distance(), 20.0, 23.0, 22.0).unwrap() - 5.0).abs() < 1e-12);
        // the method below the reference: (29.1692 - 32.7498) / 27.8858
        let figure = direct_distance(&distance(), 27.8858, 29.1692, 32.7498).unwrap();
        assert!((figure + 12.840226925531992).abs() < 1e-9, "{figure}");
        // the fresh delay only scales the figure, so a swapped fresh edge moves it by their ratio
        let swapped = direct_distance(&distance(), 34.0932, 29.1692, 32.7498).unwrap();
        assert!((swapped / figure - 27.8858 / 34.0932).abs() < 1e-12);
    }

    #[test]
    fn direct_drift_by_hand() {
        // 6.4 / 8 - 25.5 / 25 = 0.8 - 1.02
        let figure = direct_drift(&drift(), 8.0, 6.4, 25.0, 25.5).unwrap();
        assert!((figure + 22.0).abs() < 1e-9, "{figure}");
        // both flavours aged alike
        assert!(direct_drift(&drift(), 10.0, 11.0, 20.0, 22.0).unwrap().abs() < 1e-12);
        let figure = direct_drift(&drift(), 20.0, 23.0, 10.0, 10.5).unwrap();
        assert!((figure - 10.0).abs() < 1e-9, "{figure}");
    }

    #[test]
    fn direct_figures_match_the_table_formulas() {
        let point = DistancePoint { fresh_ps: 26.9, method_ps: 25.4, reference_ps: 27.5, ..distance() };
        let direct = direct_distance(&point, point.fresh_ps, point.method_ps, point.reference_ps).unwrap();
        assert_eq!(direct, point.distance_pp());
        let point = DriftPoint { fresh_ps: 7.5, aged_ps: 6.4, against_fresh_ps: 24.5, against_aged_ps: 25.5, ..drift() };
        let direct = direct_drift(&point, 7.5, 6.4, 24.5, 25.5).unwrap();
        assert_eq!(direct, point.drift_pp());
    }

    #[test]
    fn direct_figures_refuse_delays_that_are_not_positive() {
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(direct_distance(&distance(), bad, 23.0, 22.0).is_err(), "{bad}");
            assert!(direct_distance(&distance(), 20.0, bad, 22.0).is_err(), "{bad}");
            assert!(direct_distance(&distance(), 20.0, 23.0, bad).is_err(), "{bad}");
            assert!(direct_drift(&drift(), bad, 6.4, 25.0, 25.5).is_err(), "{bad}");
            assert!(direct_drift(&drift(), 8.0, 6.4, 25.0, bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn figure_takes_exactly_its_own_number_of_delays() {
        let figure = Figure::Distance(distance());
        assert!(figure.direct_pp(&[20.0, 23.0]).is_err());
        assert!(figure.direct_pp(&[20.0, 23.0, 22.0, 22.0]).is_err());
        assert!(Figure::Drift(drift()).direct_pp(&[8.0, 6.4, 25.0]).is_err());
    }

    // names

    #[test]
    fn cells_must_carry_their_flavour() {
        assert_eq!(base_name("NAND2xp5_ASAP7_75t_SL", "SL").unwrap(), "NAND2xp5_ASAP7_75t");
        assert!(base_name("NAND2xp5_ASAP7_75t_SL", "L").is_err());
        assert!(base_name("NAND2xp5_ASAP7_75t_R", "SL").is_err());
        assert!(base_name("_R", "R").is_err());
    }

    #[test]
    fn drift_of_another_base_cell_or_against_itself_fails() {
        let points = CheckPoints {
            commit: "0".into(),
            fresh: "tt".into(),
            reference: "tt_eol_step".into(),
            distances: vec![],
            drifts: vec![],
        };
        assert_eq!(drift_members(&points, &drift()).unwrap().len(), 4);
        let other = DriftPoint { against_cell: "NAND3xp33_ASAP7_75t_R".into(), ..drift() };
        assert!(drift_members(&points, &other).unwrap_err().0.contains("not the same base cell"));
        let itself = DriftPoint { against: "SL".into(), against_cell: "NAND2xp5_ASAP7_75t_SL".into(), ..drift() };
        assert!(drift_members(&points, &itself).is_err());
        let reference = DistancePoint { method: "tt_eol_step".into(), ..distance() };
        assert!(distance_members(&points, &reference).is_err());
        let nested = DistancePoint { method: "../tt_eol_ids".into(), ..distance() };
        assert!(distance_members(&points, &nested).is_err());
    }
}
