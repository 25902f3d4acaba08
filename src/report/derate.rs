use std::collections::BTreeMap;
use std::path::PathBuf;

use serde::Deserialize;

use super::table_text;
use crate::derate::compute::reference_sources;
use crate::derate::direct::{self, Verdict};
use crate::derate::{Derates, FLOOR_PS};
use crate::error::io_error;
use crate::liberty::comment::assumed_markdown;
use crate::{fail, Result};

pub struct Inputs {
    pub derates: PathBuf,
    pub direct: PathBuf,
    pub paths: PathBuf,
    /// signoff output folders whose `spec/values.csv` holds the path benches' rows
    pub signoff: Vec<PathBuf>,
    pub out: PathBuf,
}

/// The part of `build/derate/paths.json` that the report shows.
#[derive(Deserialize)]
struct Paths {
    input_slew_ps: f64,
    output_load_ff: f64,
    flavours: Vec<FlavourPaths>,
}

#[derive(Deserialize)]
struct FlavourPaths {
    flavour: String,
    skipped: Option<String>,
    paths: usize,
    tightest: Option<Margin>,
    failures: Vec<String>,
}

#[derive(Deserialize)]
struct Margin {
    path: String,
    derated_ps: f64,
    aged_ps: f64,
    margin_ps: f64,
    margin_pct: f64,
}

/// Each `path_FLAVOUR_EDGE` row of the signoff runs' `spec/values.csv`, by flavour, view and edge, with the
/// folder it came from.
pub fn path_errors(folders: &[PathBuf]) -> Result<BTreeMap<(String, String, String), (f64, PathBuf)>> {
    let mut errors = BTreeMap::new();
    for folder in folders {
        let path = folder.join("spec").join("values.csv");
        let text = std::fs::read_to_string(&path).map_err(|e| io_error(&path, e))?;
        let mut lines = text.lines();
        if lines.next().map(str::trim) != Some("row,where,value,unit,netlist") {
            fail!("{}: the header is not row,where,value,unit,netlist", path.display());
        }
        for (index, line) in lines.enumerate() {
            let fields: Vec<&str> = line.split(',').collect();
            let [row, view, value, unit, _] = fields.as_slice() else {
                fail!("{}:{}: not five fields: {line:?}", path.display(), index + 2);
            };
            let Some(rest) = row.strip_prefix("path_") else {
                continue;
            };
            let Some((flavour, edge)) = rest.rsplit_once('_').filter(|(_, edge)| matches!(*edge, "rise" | "fall")) else {
                fail!("{}:{}: row {row} is not path_FLAVOUR_rise or path_FLAVOUR_fall", path.display(), index + 2);
            };
            let value: f64 = match value.parse::<f64>() {
                Ok(value) if value.is_finite() && *unit == "%" => value,
                _ => fail!("{}:{}: {value} {unit} is not a percentage", path.display(), index + 2),
            };
            let key = (flavour.to_string(), view.to_string(), edge.to_string());
            if errors.insert(key, (value, folder.clone())).is_some() {
                fail!("{}:{}: {row} at {view} is given twice", path.display(), index + 2);
            }
        }
    }
    Ok(errors)
}

pub fn report(inputs: &Inputs) -> Result<String> {
    let derates = Derates::load(&inputs.derates)?;
    let direct: direct::Summary = crate::error::read_json(&inputs.direct)?;
    let paths: Paths = crate::error::read_json(&inputs.paths)?;
    let errors = path_errors(&inputs.signoff)?;
    let sources = reference_sources(&derates)?;
    let range = &derates.range;

    let mut text = String::from("# Timing derate per flavour\n\n");
    let folders: Vec<String> = inputs.signoff.iter().map(|folder| format!("`{}`", folder.display())).collect();
    text.push_str(&format!(
        "Written by `ubage report derate` at commit {} from `ubage derate` ({}, commit {}), `ubage derate-direct` ({}), \
         `ubage derate-paths` ({}) and the path benches of the signoff runs in {}, with the command\n\n    ubage report derate --derates {} --direct {} --paths {} --signoff {} --out {}\n\n",
        super::commit_stamp()?,
        inputs.derates.display(),
        derates.commit,
        inputs.direct.display(),
        inputs.paths.display(),
        folders.join(" and "),
        inputs.derates.display(),
        inputs.direct.display(),
        inputs.paths.display(),
        inputs.signoff.iter().map(|folder| folder.display().to_string()).collect::<Vec<_>>().join(","),
        inputs.out.display()
    ));
    let libraries: Vec<String> = derates.flavours.iter().map(|flavour| format!("`{}`", flavour.reference_library.display())).collect();
    text.push_str(&format!(
        "{} We read these file names from the `comment` of each flavour's {} library ({}), the libraries that `ubage derate` read.\n\n",
        assumed_markdown(&sources),
        range.reference,
        libraries.join(", ")
    ));
    text.push_str(&format!(
        "A flavour's derate is the largest ratio of its {} delay to its {} delay over every `cell_rise` and `cell_fall` entry of the cells delivered in both views, \
         rounded up to the next 0.1 %. The entries counted are those whose input slew is at most {} ps, with the next grid slew past the bound where it lies between two, and every load. \
         A ratio is taken only where the fresh delay is at least {FLOOR_PS} ps, and below that the aged delay may exceed the fresh one by at most (D − 1) × {FLOOR_PS} ps. \
         `{}` carries each derate on its flavour's counted cells by name, with `set_max_transition {}`.\n\n",
        range.reference,
        range.fresh,
        range.max_slew_ps,
        derates.sdc.display(),
        range.max_slew_ps
    ));

    // derates
    text.push_str("## Derates\n\n");
    text.push_str(&format!(
        "The direct ratio is that of the slowest side state of the setting arc and point, run in ngspice on the {} and {} netlists with a deck of its own ({} ngspice runs, {} from the cache, {:.1} s of CPU), and must match the unrounded derate within {} %.\n\n",
        range.fresh, range.reference, direct.ngspice_runs, direct.cached_runs, direct.cpu_seconds, direct.bound_pct
    ));
    text.push_str("| flavour | derate | unrounded | set by | fresh / aged table (ps) | direct fresh / aged (ps) | direct ratio | difference | median | 95th percentile | ratios | cells counted |\n");
    text.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    for flavour in &derates.flavours {
        let Some(derate) = &flavour.derate else {
            text.push_str(&format!(
                "| {} | none | | {} | | | | | | | | {} |\n",
                table_text(&flavour.flavour),
                table_text(flavour.no_derate.as_deref().unwrap_or("no reason recorded")),
                flavour.counted.len()
            ));
            continue;
        };
        let Some(checked) = direct.flavours.iter().find(|checked| checked.flavour == flavour.flavour) else {
            fail!("{}: no direct check of flavour {}", inputs.direct.display(), flavour.flavour);
        };
        let Some(run) = checked.direct.as_ref().filter(|_| checked.verdict == Verdict::Pass) else {
            fail!("{}: the direct check of flavour {} did not pass: {}", inputs.direct.display(), flavour.flavour, checked.reasons.join("; "));
        };
        if run.point != derate.setting {
            fail!("{}: flavour {} was checked at {}, not at its setting point {}", inputs.direct.display(), flavour.flavour, run.point.text(), derate.setting.text());
        }
        text.push_str(&format!(
            "| {} | {:.3} | {:.4} | {} | {:.2} / {:.2} | {:.2} / {:.2} | {:.4} | {:+.3} % | {:.4} | {:.4} | {} | {} |\n",
            table_text(&flavour.flavour),
            derate.value,
            derate.unrounded,
            table_text(&derate.setting.text()),
            derate.setting.fresh_ps,
            derate.setting.aged_ps,
            run.fresh_ps,
            run.aged_ps,
            run.ratio,
            run.difference_pct,
            derate.median,
            derate.p95,
            derate.ratios,
            flavour.counted.len()
        ));
    }

    // entries below the floor
    text.push_str(&format!("\n## Entries below {FLOOR_PS} ps\n\n"));
    let floors: Vec<_> = derates
        .flavours
        .iter()
        .filter_map(|flavour| flavour.derate.as_ref().map(|derate| (flavour, derate)))
        .flat_map(|(flavour, derate)| derate.below_floor.iter().map(move |floor| (flavour, floor)))
        .collect();
    if floors.is_empty() {
        text.push_str(&format!("No entry inside the slew range has a fresh delay below {FLOOR_PS} ps.\n"));
    } else {
        text.push_str("| flavour | entry | fresh (ps) | aged (ps) | increase (ps) | allowed (ps) | margin (ps) |\n|---|---|---|---|---|---|---|\n");
        for (flavour, floor) in floors {
            text.push_str(&format!(
                "| {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} |\n",
                table_text(&flavour.flavour),
                table_text(&floor.point.text()),
                floor.point.fresh_ps,
                floor.point.aged_ps,
                floor.increase_ps,
                floor.allowed_ps,
                floor.margin_ps()
            ));
        }
    }

    // left out
    text.push_str("\n## Cells left out\n\n");
    let left: Vec<_> = derates.flavours.iter().flat_map(|flavour| flavour.left_out.iter()).collect();
    if left.is_empty() {
        text.push_str(&format!("No `present` row of the pending list leaves a cell out of {} or {}, so every cell counts.\n", range.fresh, range.reference));
    } else {
        text.push_str("| cell | view | reason |\n|---|---|---|\n");
        for cell in left {
            text.push_str(&format!("| {} | {} | {} |\n", table_text(&cell.cell), table_text(&cell.view), table_text(&cell.reason)));
        }
    }

    // timed paths
    text.push_str(&format!(
        "\n## Timed paths of the test design\n\nThe test design was mapped onto each flavour's delivered {} library with the cells not counted set `dont_use`, and timed in OpenSTA with the {} library and the SDC, and with the {} library and no derate, at {} ps input slew and {} fF on every output.\n\n",
        range.fresh, range.fresh, range.reference, paths.input_slew_ps, paths.output_load_ff
    ));
    text.push_str("| flavour | paths | tightest path | derated fresh (ps) | aged (ps) | margin (ps) | margin |\n|---|---|---|---|---|---|---|\n");
    for flavour in &derates.flavours {
        let Some(timed) = paths.flavours.iter().find(|timed| timed.flavour == flavour.flavour) else {
            fail!("{}: no path check of flavour {}", inputs.paths.display(), flavour.flavour);
        };
        if !timed.failures.is_empty() {
            fail!("{}: the path check of flavour {} failed: {}", inputs.paths.display(), flavour.flavour, timed.failures.join("; "));
        }
        match (&timed.tightest, &timed.skipped) {
            (Some(margin), None) => text.push_str(&format!(
                "| {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} % |\n",
                table_text(&flavour.flavour),
                timed.paths,
                table_text(&margin.path),
                margin.derated_ps,
                margin.aged_ps,
                margin.margin_ps,
                margin.margin_pct
            )),
            (None, Some(reason)) if flavour.derate.is_none() => {
                text.push_str(&format!("| {} | not timed, {} | | | | | |\n", table_text(&flavour.flavour), table_text(reason)))
            }
            _ => fail!("{}: flavour {} has neither a tightest path nor a reason for none", inputs.paths.display(), flavour.flavour),
        }
    }

    // path benches
    text.push_str(&format!(
        "\n## Whole-path error against ngspice\n\nEach signoff configuration runs the path bench of its flavours at each of its views: a chain of INVx1, NAND3xp33, AOI22xp5, OAI21xp5, MAJIxp5, XNOR2xp5, NAND2xp5 and BUFx8 in ngspice, against OpenSTA's arrival over the same chain on that view's candidate library (`make path-sta`). The error is OpenSTA's delay against ngspice's, in percent, and the specification's bound is 10 % either way.\n\n"
    ));
    text.push_str("| flavour | view | input rise | input fall | signoff run |\n|---|---|---|---|---|\n");
    let mut keys: Vec<(String, String)> = errors.keys().map(|(flavour, view, _)| (flavour.clone(), view.clone())).collect();
    keys.dedup();
    for flavour in &derates.flavours {
        for view in [&range.fresh, &range.reference] {
            if !keys.contains(&(flavour.flavour.clone(), view.clone())) {
                fail!("no path bench figure of flavour {} at {view} in the signoff runs given", flavour.flavour);
            }
        }
    }
    for (flavour, view) in keys {
        let figure = |edge: &str| errors.get(&(flavour.clone(), view.clone(), edge.to_string()));
        let (Some((rise, folder)), Some((fall, _))) = (figure("rise"), figure("fall")) else {
            fail!("the path bench of flavour {flavour} at {view} has only one edge in the signoff runs given");
        };
        text.push_str(&format!(
            "| {} | {} | {rise:+.2} % | {fall:+.2} % | `{}` |\n",
            table_text(&flavour),
            table_text(&view),
            table_text(&folder.display().to_string())
        ));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(test: &str, csv: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ubage-report-derate-{}-{test}", std::process::id()));
        std::fs::create_dir_all(folder.join("spec")).unwrap();
        std::fs::write(folder.join("spec/values.csv"), csv).unwrap();
        folder
    }

    #[test]
    fn path_rows_by_flavour_view_and_edge() {
        let csv = "row,where,value,unit,netlist\npath_SL_rise,tt,4.906,%,configured\npath_SL_fall,tt,-7.651,%,configured\nother_row,tt,3,ps,configured\n";
        let errors = path_errors(&[folder("good", csv)]).unwrap();
        assert_eq!(errors.len(), 2);
        assert_eq!(errors[&("SL".into(), "tt".into(), "rise".into())].0, 4.906);
        assert_eq!(errors[&("SL".into(), "tt".into(), "fall".into())].0, -7.651);
    }

    #[test]
    fn garbled_or_missing_values_fail() {
        for (test, csv) in [
            ("header", "row,value\npath_R_rise,tt,1,%,configured\n"),
            ("value", "row,where,value,unit,netlist\npath_R_rise,tt,n/a,%,configured\n"),
            ("unit", "row,where,value,unit,netlist\npath_R_rise,tt,1,ps,configured\n"),
            ("edge", "row,where,value,unit,netlist\npath_R_up,tt,1,%,configured\n"),
            ("twice", "row,where,value,unit,netlist\npath_R_rise,tt,1,%,configured\npath_R_rise,tt,2,%,configured\n"),
            ("fields", "row,where,value,unit,netlist\npath_R_rise,tt,1\n"),
        ] {
            assert!(path_errors(&[folder(test, csv)]).is_err(), "{test}");
        }
        assert!(path_errors(&[PathBuf::from("/nonexistent/signoff")]).is_err());
    }
}
