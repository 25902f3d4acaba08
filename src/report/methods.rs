use std::path::PathBuf;

use super::table_text;
use crate::methods::compute::{Figures, Summary};
use crate::methods::{CheckResult, DirectSummary, Place, BOUND_PP};
use crate::{fail, Result};

pub struct Inputs {
    /// `build/methods/methods.json` of `ubage methods`
    pub summary: PathBuf,
    /// `build/methods/direct.json` of `ubage methods-direct`
    pub direct: PathBuf,
    pub out: PathBuf,
}

impl Inputs {
    pub fn command(&self) -> String {
        format!("ubage report methods --summary {} --direct {} --out {}", self.summary.display(), self.direct.display(), self.out.display())
    }
}

/// What became of a pair in this run.
fn pair_status(not_built: &Option<String>, not_counted: &Option<String>) -> String {
    match (not_built, not_counted) {
        (Some(why), _) => format!("not built in this run: {why}"),
        (None, Some(why)) => format!("no figures: {why}"),
        (None, None) => "compared".to_string(),
    }
}

/// `NAND3xp33_ASAP7_75t_R A-Y when !B cell_rise (160 ps, 0.36 fF)`
pub fn place_text(place: &Place) -> String {
    let mut arc = format!("{} {}-{}", place.cell, place.related_pin, place.pin);
    if let Some(when) = &place.when {
        arc.push_str(&format!(" when {when}"));
    }
    format!("{arc} {} ({} ps, {} fF)", place.table, place.slew_ps, place.load_ff)
}

fn worst(figures: &Figures, unit: &str) -> String {
    format!("{:+.3} {unit} at {}", figures.worst, table_text(&place_text(&figures.worst_place)))
}

fn cells(figures: Option<&Figures>, unit: &str) -> String {
    match figures {
        Some(figures) => format!("{} | {:+.3} | {:.3} | {}", figures.entries, figures.median, figures.p95, worst(figures, unit)),
        None => "0 | | | ".to_string(),
    }
}

/// The direct result of one check point, which must have passed within the bound at the table figure we chose.
fn checked<'a>(direct: &'a DirectSummary, path: &str, kind: &str, flavour: &str, other: &str, place: &Place, table_pp: f64) -> Result<&'a CheckResult> {
    let name = format!("{kind} check point of {flavour} against {other} at {}", place_text(place));
    let found: Vec<&CheckResult> = direct
        .results
        .iter()
        .filter(|result| result.kind == kind && result.flavour == flavour && result.other == other && result.place == *place)
        .collect();
    let result = match found.as_slice() {
        [result] => *result,
        [] => fail!("{path}: no direct result for the {name}"),
        _ => fail!("{path}: {} direct results for the {name}", found.len()),
    };
    if (result.table_pp - table_pp).abs() > 1e-9 * table_pp.abs().max(1.0) {
        fail!("{path}: the {name} has a table figure of {:+.4} pp, where methods.json gives {table_pp:+.4} pp", result.table_pp);
    }
    let netlists = if kind == "distance" { 3 } else { 4 };
    let mut distinct: Vec<&PathBuf> = result.runs.iter().map(|run| &run.netlist).collect();
    distinct.sort();
    distinct.dedup();
    if result.runs.len() != netlists || distinct.len() != netlists {
        fail!(
            "{path}: the {name} ran {} netlists ({} distinct), where its figure uses {netlists}",
            result.runs.len(),
            distinct.len()
        );
    }
    if !result.pass {
        fail!("{path}: the {name} failed: {}", result.reasons.join("; "));
    }
    let difference = result.direct_pp - result.table_pp;
    if !difference.is_finite() || difference.abs() > BOUND_PP || (difference - result.difference_pp).abs() > 1e-9 {
        fail!(
            "{path}: the {name} is marked as passed with a direct figure of {:+.4} pp against {:+.4} pp from the table, past {BOUND_PP} pp or not its recorded difference",
            result.direct_pp,
            result.table_pp
        );
    }
    Ok(result)
}

pub fn report(inputs: &Inputs) -> Result<String> {
    let summary = Summary::load(&inputs.summary)?;
    let direct = DirectSummary::load(&inputs.direct)?;
    let direct_path = inputs.direct.display().to_string();
    let points = &summary.check_points;
    let range = &summary.range;
    if direct.commit != points.commit {
        fail!(
            "{direct_path}: the direct runs are of the check points of commit {}, and {} is of commit {}",
            direct.commit,
            inputs.summary.display(),
            points.commit
        );
    }
    if direct.bound_pp != BOUND_PP {
        fail!("{direct_path}: the direct runs were judged against {} pp, where the bound is {BOUND_PP} pp", direct.bound_pp);
    }
    let expected = points.distances.len() + points.drifts.len();
    if direct.results.len() != expected {
        fail!("{direct_path}: {} direct results for {expected} check points", direct.results.len());
    }

    // check points
    let mut check_rows = Vec::new();
    for point in &points.distances {
        let result = checked(&direct, &direct_path, "distance", &point.flavour, &point.method, &point.place, point.distance_pp())?;
        check_rows.push(format!(
            "| distance | {} {} | {} | {:.3} / {:.3} / {:.3} | {:+.3} | {:+.3} | {:+.3} | pass |\n",
            table_text(&point.flavour),
            table_text(&point.method),
            table_text(&place_text(&point.place)),
            point.fresh_ps,
            point.method_ps,
            point.reference_ps,
            point.distance_pp(),
            result.direct_pp,
            result.difference_pp
        ));
    }
    for point in &points.drifts {
        let result = checked(&direct, &direct_path, "drift", &point.flavour, &point.against, &point.place, point.drift_pp())?;
        check_rows.push(format!(
            "| drift | {} against {} | {} | {:.3} / {:.3} against {:.3} / {:.3} | {:+.3} | {:+.3} | {:+.3} | pass |\n",
            table_text(&point.flavour),
            table_text(&point.against),
            table_text(&place_text(&point.place)),
            point.fresh_ps,
            point.aged_ps,
            point.against_fresh_ps,
            point.against_aged_ps,
            point.drift_pp(),
            result.direct_pp,
            result.difference_pp
        ));
    }

    let run = format!("`ubage methods` at commit {}", summary.commit);
    let mut text = String::from("# Aging methods against the stepped reference\n\n");
    text.push_str(&format!(
        "Written by `ubage report methods` at commit {} from {run} (`{}`) and `ubage methods-direct` (`{direct_path}`, {} ngspice runs, {} from the cache, {:.1} s of CPU), with the command\n\n    {}\n\nThe comparison was run as\n\n    {}\n\n",
        super::commit_stamp()?,
        inputs.summary.display(),
        direct.ngspice_runs,
        direct.cached_runs,
        direct.cpu_seconds,
        inputs.command(),
        summary.command
    ));
    text.push_str(&format!(
        "We compare each end-of-life method with the stepped reference ({}) entry by entry, on the candidate libraries of one build. \
         At each entry the distance is the method's change from the fresh ({}) value less the reference's change, (method − fresh) − (reference − fresh), in ps, \
         and in percent of the fresh value where that is at least {} ps. A positive distance means the method ages the entry more than the reference does. \
         The entries are those of `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` whose input slew is at most {} ps, with the next grid slew past the bound, at every load, as for the derate. \
         Each median is taken over the signed values and each 95th percentile over their magnitudes, interpolated between the two nearest ranks, and the worst entry is the one of largest magnitude.\n\n",
        range.reference, range.fresh, summary.floor_ps, range.max_slew_ps
    ));
    text.push_str(
        "The coefficient set and the workload that aged every library are assumed, not measured, as the comment of each aged library says. \
         The distances therefore compare the methods with each other under one assumed set, and say nothing of how any of them tracks silicon.\n",
    );

    // pairs
    text.push_str("\n## Flavours and methods of this run\n\n");
    text.push_str(&format!("From {run}.\n\n| flavour | method | status | cells counted | entries |\n|---|---|---|---|---|\n"));
    for pair in &summary.pairs {
        let status = pair_status(&pair.not_built, &pair.not_counted);
        text.push_str(&format!(
            "| {} | {} | {} | {} | {} |\n",
            table_text(&pair.flavour),
            table_text(&pair.method),
            table_text(&status),
            pair.counted.len(),
            pair.entries
        ));
    }
    for pair in &summary.drift_pairs {
        let status = pair_status(&pair.not_built, &pair.not_counted);
        text.push_str(&format!(
            "| {} | drift against {} | {} | {} | {} |\n",
            table_text(&pair.flavour),
            table_text(&pair.against),
            table_text(&status),
            pair.counted.len(),
            pair.entries
        ));
    }

    // distances
    text.push_str("\n## Distance from the reference\n\n");
    text.push_str(&format!(
        "From {run}. The ps columns count every entry, and the % columns the entries whose fresh value is at least {} ps.\n",
        summary.floor_ps
    ));
    let compared: Vec<&str> = {
        let mut flavours: Vec<&str> = Vec::new();
        for spread in &summary.distances {
            if !flavours.contains(&spread.flavour.as_str()) {
                flavours.push(&spread.flavour);
            }
        }
        flavours
    };
    if compared.is_empty() {
        text.push_str("\nNo flavour and method pair was compared in this run.\n");
    }
    for flavour in &compared {
        text.push_str(&format!("\n### {flavour}\n\n"));
        text.push_str("| arc class | method | entries | median (ps) | 95th percentile (ps) | worst (ps) | entries in % | median (%) | 95th percentile (%) | worst (%) |\n");
        text.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
        let mut rows: Vec<&crate::methods::compute::Spread> = summary.distances.iter().filter(|spread| spread.flavour == *flavour).collect();
        rows.sort_by_key(|spread| (class_order(&spread.class), summary.methods.iter().position(|method| *method == spread.method)));
        for spread in rows {
            text.push_str(&format!(
                "| {} | {} | {} | {} |\n",
                table_text(&spread.class),
                table_text(&spread.method),
                cells(Some(&spread.ps), "ps"),
                cells(spread.percent.as_ref(), "%")
            ));
        }
    }

    // per cell
    if !summary.cell_distances.is_empty() {
        text.push_str("\n## Distance per cell\n\n");
        text.push_str(&format!(
            "From {run}, delay classes only (the slew classes of each cell are in `{}`), in percent of the fresh delay.\n\n",
            inputs.summary.display()
        ));
        text.push_str("| cell | method | arc class | entries | median (%) | 95th percentile (%) | worst (%) |\n|---|---|---|---|---|---|---|\n");
        for spread in summary.cell_distances.iter().filter(|spread| spread.class.starts_with("delay")) {
            text.push_str(&format!(
                "| {} | {} | {} | {} |\n",
                table_text(spread.cell.as_deref().unwrap_or("")),
                table_text(&spread.method),
                table_text(&spread.class),
                cells(spread.percent.as_ref(), "%")
            ));
        }
    }

    // derates
    text.push_str("\n## Derate under each method\n\n");
    text.push_str(&format!(
        "From {run}. Each derate is taken as `ubage derate` takes it, from the fresh library against the method's library over the cells counted for that method. \
         The reference's derate is taken over the same cells, and the difference is the method's rounded derate less the reference's.\n\n"
    ));
    text.push_str("| flavour | view | derate | unrounded | set by | median | 95th percentile | reference derate | difference |\n|---|---|---|---|---|---|---|---|---|\n");
    for reference in &summary.references {
        match &reference.derate {
            Some(derate) => text.push_str(&format!(
                "| {} | {} | {:.3} | {:.4} | {} | {:.4} | {:.4} | | |\n",
                table_text(&reference.flavour),
                table_text(&range.reference),
                derate.value,
                derate.unrounded,
                table_text(&derate.setting.text()),
                derate.median,
                derate.p95
            )),
            None => text.push_str(&format!(
                "| {} | {} | none | | {} | | | | |\n",
                table_text(&reference.flavour),
                table_text(&range.reference),
                table_text(reference.none.as_deref().unwrap_or("no reason recorded"))
            )),
        }
        for pair in summary.derates.iter().filter(|pair| pair.flavour == reference.flavour) {
            let derate = &pair.method_derate;
            text.push_str(&format!(
                "| {} | {} | {:.3} | {:.4} | {} | {:.4} | {:.4} | {:.3} | {:+.3} |\n",
                table_text(&pair.flavour),
                table_text(&pair.method),
                derate.value,
                derate.unrounded,
                table_text(&derate.setting.text()),
                derate.median,
                derate.p95,
                pair.reference_derate.value,
                derate.value - pair.reference_derate.value
            ));
        }
    }

    // drift
    text.push_str("\n## Drift against R\n\n");
    text.push_str(&format!(
        "From {run}. At each delay entry of the same base cell and timing group the drift is the flavour's aged over fresh delay less R's, \
         in percentage points, in the {} view, where both fresh delays are at least {} ps. A positive drift means the flavour ages that entry more than R.\n\n",
        range.reference, summary.floor_ps
    ));
    if summary.drifts.is_empty() {
        text.push_str("No drift pair was compared in this run.\n");
    } else {
        text.push_str("| flavour | arc class | entries | median (pp) | 95th percentile (pp) | worst (pp) | below the floor |\n|---|---|---|---|---|---|---|\n");
        for spread in &summary.drifts {
            text.push_str(&format!(
                "| {} against {} | {} | {} | {} |\n",
                table_text(&spread.flavour),
                table_text(&spread.against),
                table_text(&spread.class),
                cells(spread.pp.as_ref(), "pp"),
                spread.below_floor
            ));
        }
        text.push_str("\nPer base cell:\n\n");
        text.push_str("| base cell | flavour | arc class | entries | median (pp) | 95th percentile (pp) | worst (pp) | below the floor |\n|---|---|---|---|---|---|---|---|\n");
        for spread in &summary.cell_drifts {
            text.push_str(&format!(
                "| {} | {} against {} | {} | {} | {} |\n",
                table_text(spread.cell.as_deref().unwrap_or("")),
                table_text(&spread.flavour),
                table_text(&spread.against),
                table_text(&spread.class),
                cells(spread.pp.as_ref(), "pp"),
                spread.below_floor
            ));
        }
    }

    // check points
    text.push_str("\n## Check points\n\n");
    text.push_str(&format!(
        "`ubage methods` chose one delay entry of each compared pair, the one of largest distance in percent (fresh delay at least {} ps) or of largest drift, and wrote them to `{}`. \
         `ubage methods-direct` ran every netlist of each figure in ngspice (three for a distance, four for a drift) and took the slowest side state. \
         A point passes when its direct figure is within {} percentage points of the table figure, sign included. \
         The table delays are fresh / method / reference for a distance, and the flavour's fresh / aged against R's for a drift.\n\n",
        summary.floor_ps,
        summary.check_points_file.display(),
        direct.bound_pp
    ));
    if check_rows.is_empty() {
        text.push_str("No pair was compared, so there is no check point.\n");
    } else {
        text.push_str("| figure | pair | entry | table delays (ps) | table (pp) | direct (pp) | difference (pp) | verdict |\n|---|---|---|---|---|---|---|---|\n");
        for row in &check_rows {
            text.push_str(row);
        }
    }

    // shifts
    text.push_str("\n## Shift levels\n\n");
    text.push_str(&format!(
        "From {run}, read from the shift tables of `ubage age`: the largest device shift magnitude of each cell under the method and under the reference, \
         and for the drain-current method the largest Idsat loss, which is what its netlist carries.\n\n"
    ));
    if summary.shifts.is_empty() {
        text.push_str("No pair was compared, so no shift table was read.\n");
    } else {
        text.push_str("| cell | method | largest shift (mV) | reference largest shift (mV) | largest Idsat loss (%) |\n|---|---|---|---|---|\n");
        for level in &summary.shifts {
            let loss = match (&level.idsat_loss_pct, &level.idsat_device) {
                (Some(loss), Some(device)) => format!("{loss:.3} ({})", table_text(device)),
                _ => String::new(),
            };
            text.push_str(&format!(
                "| {} | {} | {:.3} ({}) | {:.3} ({}) | {loss} |\n",
                table_text(&level.cell),
                table_text(&level.method),
                level.shift_mv,
                table_text(&level.device),
                level.reference_shift_mv,
                table_text(&level.reference_device)
            ));
        }
    }

    // left out
    text.push_str("\n## Cells left out\n\n");
    if summary.left_out.is_empty() {
        text.push_str("No `present` row of the pending list leaves a cell out of a view this run compares, so every cell counts.\n");
    } else {
        text.push_str("| cell | view | figure it is not counted in | reason |\n|---|---|---|---|\n");
        for left in &summary.left_out {
            text.push_str(&format!(
                "| {} | {} | {} | {} |\n",
                table_text(&left.cell),
                table_text(&left.view),
                table_text(&left.figure),
                table_text(&left.reason)
            ));
        }
    }

    // plots
    text.push_str("\n## Plots\n\n");
    text.push_str(&format!(
        "From {run}: one scatter plot per method and arc class of the distance in ps against the fresh value, with every flavour compared and one mark per entry.\n\n"
    ));
    for plot in &summary.plots {
        text.push_str(&format!("- `{}` ({}, {}, {} entries)\n", plot.path.display(), plot.method, plot.class, plot.marks));
    }

    text.push_str("\n## Which method to ship\n\n");
    text.push_str(&recommendation(&summary));
    Ok(text)
}

fn class_order(label: &str) -> usize {
    crate::report::classes::ArcClass::all().iter().position(|class| class.label() == label).unwrap_or(usize::MAX)
}

/// Two or three sentences on the cheapest method whose derate covers the reference's in every flavour compared.
pub fn recommendation(summary: &Summary) -> String {
    let mut compared: Vec<&str> = Vec::new();
    for pair in &summary.derates {
        if !compared.contains(&pair.flavour.as_str()) {
            compared.push(&pair.flavour);
        }
    }
    if compared.is_empty() {
        return "This run compared no method with the reference, so it cannot say which method could stand in for it.\n".to_string();
    }

    // least margin of each method over the flavours compared, cheapest first
    let mut margins: Vec<(&str, f64, &str)> = Vec::new();
    for method in summary.cost_order.iter().filter(|method| summary.methods.contains(method)) {
        let mut least: Option<(f64, &str)> = None;
        for pair in summary.derates.iter().filter(|pair| pair.method == *method) {
            let margin = pair.method_derate.value - pair.reference_derate.value;
            if least.map_or(true, |(smallest, _)| margin < smallest) {
                least = Some((margin, &pair.flavour));
            }
        }
        if let Some((margin, flavour)) = least {
            margins.push((method, margin, flavour));
        }
    }
    let covers = |margin: f64| margin > -1e-9;
    let order: Vec<&str> = margins.iter().map(|(method, _, _)| *method).collect();
    let mut text = format!(
        "We take the methods in the order of the ngspice runs each adds to the first stress transient ({}; run counts, not measured CPU) and ask for a derate at least the reference's in every flavour this run compared ({}). ",
        order.join(", then "),
        compared.join(", ")
    );
    let shortfall = |list: &[(&str, f64, &str)]| -> String {
        list.iter().map(|(method, margin, flavour)| format!("{method} falls {:.3} short in {flavour}", -margin)).collect::<Vec<_>>().join(", ")
    };
    match margins.iter().position(|(_, margin, _)| covers(*margin)) {
        Some(index) => {
            let (method, margin, flavour) = margins[index];
            text.push_str(&format!("The first to qualify is {method}, whose derate exceeds the reference's by {margin:.3} in {flavour}, its closest flavour"));
            if index > 0 {
                text.push_str(&format!(", while {}", shortfall(&margins[..index])));
            }
            text.push_str(". ");
            let delays: Vec<&Figures> = summary
                .distances
                .iter()
                .filter(|spread| spread.method == method && spread.class.starts_with("delay"))
                .filter_map(|spread| spread.percent.as_ref())
                .collect();
            if let Some(worst) = delays.iter().copied().reduce(|worst, figures| if figures.worst.abs() > worst.worst.abs() { figures } else { worst }) {
                let medians: Vec<f64> = delays.iter().map(|figures| figures.median).collect();
                let low = medians.iter().copied().fold(f64::INFINITY, f64::min);
                let high = medians.iter().copied().fold(f64::NEG_INFINITY, f64::max);
                text.push_str(&format!(
                    "Its delay distances from the reference have medians from {low:+.2} % to {high:+.2} % by arc class, and its worst is {:+.2} % at {}. ",
                    worst.worst,
                    place_text(&worst.worst_place)
                ));
            }
        }
        None => text.push_str(&format!("None qualifies ({}), so the reference's derate is the only one to ship. ", shortfall(&margins))),
    }
    let missing: Vec<&str> = summary.flavours.iter().map(String::as_str).filter(|flavour| !compared.contains(flavour)).collect();
    if !missing.is_empty() {
        text.push_str(&format!(
            "This run built no method library of {}, so the choice holds for {} alone until `make release` builds every view.",
            missing.join(" or "),
            compared.join(", ")
        ));
    }
    text.trim_end().to_string() + "\n"
}
