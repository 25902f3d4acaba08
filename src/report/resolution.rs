use std::path::Path;

use crate::aging::cell::STRESS_STEP;
use crate::aging::resolution::{reproduces, Comparison, Difference, Quantity, Rank, Summary, Variant};
use crate::error::read_json;
use crate::{fail, Error, Result};

/// The summary of `ubage resolution`, checked against the figures it derives; any fault names the file.
pub fn read(path: &Path) -> Result<Summary> {
    let summary: Summary = read_json(path)?;
    summary.check().map_err(|e| Error(format!("{}: {e}", path.display())))?;
    Ok(summary)
}

fn ps(seconds: f64) -> String {
    format!("{} ps", (seconds * 1e18).round() / 1e6)
}

fn mv(volts: f64) -> String {
    let millivolts = volts * 1e3;
    if millivolts == 0.0 || millivolts.abs() >= 0.01 {
        format!("{millivolts:.3} mV")
    } else {
        format!("{millivolts:.2e} mV")
    }
}

fn signed_mv(volts: f64) -> String {
    let text = mv(volts);
    if volts > 0.0 {
        format!("+{text}")
    } else {
        text
    }
}

fn signed_pct(percent: f64) -> String {
    if percent == 0.0 {
        "0 %".to_string()
    } else if percent.abs() >= 0.001 {
        format!("{percent:+.3} %")
    } else {
        format!("{percent:+.1e} %")
    }
}

fn entry(difference: &Difference) -> String {
    format!(
        "{} ({} of {}) at {} ({})",
        signed_pct(difference.percent),
        signed_mv(difference.volts()),
        mv(difference.reference),
        difference.device,
        difference.kit_name
    )
}

fn cell_entry(comparison: &Comparison, cell: &str, quantity: Quantity, rank: Rank) -> Result<String> {
    match comparison.cell(cell, quantity, rank) {
        Some(difference) => Ok(entry(difference)),
        None => fail!("no {} of {cell} at {} steps and {}", quantity.describe(), comparison.steps, ps(comparison.step_cap)),
    }
}

fn made_by(summary: &Summary, path: &Path) -> String {
    format!(
        "The figures come from `{}`, written at commit {} on {} workers by\n\n    {}\n\n",
        path.display(),
        summary.commit,
        summary.jobs,
        summary.command
    )
}

fn cost(out: &mut String, variants: &[&Variant], name: impl Fn(&Variant) -> String) {
    out.push_str("| variant | folder | stress runs started | from the cache | Idsat runs started | from the cache | ngspice CPU |\n|---|---|---|---|---|---|---|\n");
    for variant in variants {
        out.push_str(&format!(
            "| {} | `{}` | {} | {} | {} | {} | {:.1} s |\n",
            name(variant),
            variant.folder,
            variant.stress.ngspice_runs,
            variant.stress.cached_runs,
            variant.idsat.ngspice_runs,
            variant.idsat.cached_runs,
            variant.stress.cpu_seconds + variant.idsat.cpu_seconds
        ));
    }
}

/// The section of `reports/shifts_tt_FLAVOUR.md` on the stress transient's step cap.
pub fn step_cap_section(summary: &Summary, path: &Path, flavour: &str) -> Result<String> {
    let place = |e: Error| Error(format!("{}: {e}", path.display()));
    let study = &summary.step_cap;
    let (product, finest) = summary.cap_variants().map_err(place)?;
    if summary.flavour != flavour {
        fail!("{}: the study aged the {} cells, and this report is of {flavour}", path.display(), summary.flavour);
    }
    if study.product != STRESS_STEP {
        fail!("{}: the study was made at a product cap of {}, where this ubage runs {}", path.display(), ps(study.product), ps(STRESS_STEP));
    }
    let cells: Vec<&str> = finest.cells.iter().map(|cell| cell.cell.as_str()).collect();
    let others: Vec<String> = study.variants.iter().filter(|v| v.step_cap != product.step_cap && v.step_cap != finest.step_cap).map(|v| ps(v.step_cap)).collect();

    let mut out = String::from("\n## Step cap of the stress transient\n\n");
    out.push_str(&format!(
        "The stress transient of every cell runs with its step capped at {}, and the stress rates are integrated on the simulator's own time points. \
         We age {} again with the cap at {}{}, at the file's {} steps and each in a build folder of its own, and compare each device's ten-year \
         shift with its value at {}, the finest. The HCI term builds up only during output edges, so it is the most sensitive to the cap. Each \
         entry is the largest difference over the cell's devices in percent of the {} value, with the difference and the {} value in mV and \
         the device. For the HCI term the largest difference in mV is given as well, because a term near zero can differ by a large share of \
         itself.\n\n",
        ps(product.step_cap),
        cells.join(" and "),
        ps(finest.step_cap),
        if others.is_empty() { String::new() } else { format!(" and {}", others.join(" and ")) },
        study.steps,
        ps(finest.step_cap),
        ps(finest.step_cap),
        ps(finest.step_cap)
    ));
    out.push_str(&made_by(summary, path));

    out.push_str("| cell | cap | stepped shift | one-shot shift | HCI term, largest in percent | HCI term, largest in mV |\n|---|---|---|---|---|---|\n");
    for cell in &cells {
        for comparison in &study.comparisons {
            out.push_str(&format!(
                "| {cell} | {} | {} | {} | {} | {} |\n",
                ps(comparison.step_cap),
                cell_entry(comparison, cell, Quantity::Stepped, Rank::Percent).map_err(place)?,
                cell_entry(comparison, cell, Quantity::OneShot, Rank::Percent).map_err(place)?,
                cell_entry(comparison, cell, Quantity::SteppedHci, Rank::Percent).map_err(place)?,
                cell_entry(comparison, cell, Quantity::SteppedHci, Rank::Volts).map_err(place)?
            ));
        }
    }
    let Some(at_product) = study.comparisons.iter().find(|c| c.step_cap == product.step_cap) else {
        fail!("{}: no comparison of the product's cap {}", path.display(), ps(product.step_cap));
    };
    let totals: Vec<&Difference> = [Quantity::Stepped, Quantity::OneShot].iter().filter_map(|q| at_product.worst(*q)).collect();
    let Some(total) = totals.iter().copied().reduce(|best, d| if d.percent.abs() > best.percent.abs() { d } else { best }) else {
        fail!("{}: the comparison of {} holds no total shift", path.display(), ps(product.step_cap));
    };
    out.push_str(&format!(
        "\nAt the product's {} the largest difference of a total shift from {} is {}, in the {} of {} {} ({}).\n\n",
        ps(product.step_cap),
        ps(finest.step_cap),
        signed_pct(total.percent),
        total.quantity.describe(),
        total.cell,
        total.device,
        total.kit_name
    ));
    let variants: Vec<&Variant> = study.variants.iter().collect();
    cost(&mut out, &variants, |v| ps(v.step_cap));
    Ok(out)
}

/// The section of `reports/calibration.md` on the stepped extrapolation's step count. `file_steps` and
/// `committed` are the step count of the coefficient file and the stepped shift of the calibration that the
/// report reads, which the study must have used.
pub fn steps_section(summary: &Summary, path: &Path, file_steps: usize, committed: f64) -> Result<String> {
    let place = |e: Error| Error(format!("{}: {e}", path.display()));
    let study = &summary.steps;
    let (product, most) = summary.steps_variants().map_err(place)?;
    if study.product != file_steps {
        fail!("{}: the study was made at {} steps, where the coefficient file gives {file_steps}", path.display(), study.product);
    }
    if !reproduces(study.committed_stepped, committed) {
        fail!(
            "{}: the study held a calibration whose stepped shift is {:e} V, where the calibration read here gives {committed:e} V",
            path.display(),
            study.committed_stepped
        );
    }
    let cells: Vec<&str> = most.cells.iter().map(|cell| cell.cell.as_str()).collect();
    let others: Vec<String> = cells.iter().filter(|cell| **cell != study.reference_cell).map(|cell| cell.to_string()).collect();
    let reference_model = most.cells.iter().find(|c| c.cell == study.reference_cell).and_then(|c| c.devices.first()).map(|d| d.model.clone());
    let Some(reference_model) = reference_model else {
        fail!("{}: the variant at {} steps has no {}", path.display(), most.steps, study.reference_cell);
    };
    let at_file = product.cells.iter().find(|c| c.cell == study.reference_cell).and_then(|c| c.devices.first()).map(|d| d.stepped);
    let Some(at_file) = at_file else {
        fail!("{}: the variant at {} steps has no {}", path.display(), product.steps, study.reference_cell);
    };

    let mut out = String::from("\n## Step count of the stepped extrapolation\n\n");
    out.push_str(&format!(
        "The stepped extrapolation takes {} log-spaced steps (`[extrapolation] steps` of the coefficient file). With the stress rate S held fixed \
         the equivalent-time step is exact, so the count matters only through the shifts' feedback on the stress, which each step takes from \
         the start of its span. We age the reference device ({reference_model}) and {} again at other step counts with the committed \
         calibration's prefactors held, because a calibration at another count would bring the reference device to the bisected shift by \
         construction, and compare each device's ten-year stepped shift with its value at {} steps. The file's count stands when every such \
         difference is within {} % of the {}-step value. Otherwise the count goes up to the least value that meets {} %, and the calibration \
         and the shifts are made again with it.\n\n",
        file_steps,
        others.join(" and "),
        most.steps,
        study.criterion_pct,
        most.steps,
        study.criterion_pct
    ));
    out.push_str(&made_by(summary, path));
    out.push_str(&format!(
        "At the file's {} steps the reference device reaches {}, the committed stepped shift within one part in a million. Each entry \
         is the largest difference over the cell's devices in percent of the {}-step value, with the difference and that value in mV.\n\n",
        file_steps,
        mv(at_file),
        most.steps
    ));

    let headers: Vec<String> =
        cells.iter().map(|cell| if *cell == study.reference_cell { format!("reference device ({reference_model})") } else { cell.to_string() }).collect();
    out.push_str(&format!("| steps | {} | largest | meets {} % |\n|---|{}---|---|\n", headers.join(" | "), study.criterion_pct, "---|".repeat(cells.len())));
    for comparison in &study.comparisons {
        let entries: Vec<String> =
            cells.iter().map(|cell| cell_entry(comparison, cell, Quantity::Stepped, Rank::Percent)).collect::<Result<_>>().map_err(place)?;
        let Some(worst) = comparison.worst(Quantity::Stepped) else {
            fail!("{}: the comparison of {} steps holds no stepped shift", path.display(), comparison.steps);
        };
        out.push_str(&format!(
            "| {} | {} | {} | {} |\n",
            comparison.steps,
            entries.join(" | "),
            signed_pct(worst.percent),
            if crate::aging::resolution::within(worst.percent) { "yes" } else { "no" }
        ));
    }

    let Some(at_product) = study.comparisons.iter().find(|c| c.steps == product.steps).and_then(|c| c.worst(Quantity::Stepped)) else {
        fail!("{}: no comparison of the file's {} steps", path.display(), product.steps);
    };
    let worst_place = if at_product.cell == study.reference_cell {
        "the reference device".to_string()
    } else {
        format!("{} {} ({})", at_product.cell, at_product.device, at_product.kit_name)
    };
    let least = match study.least_steps {
        Some(least) => format!("The least count run that meets it is {least}."),
        None => format!("No count run below {} meets it.", most.steps),
    };
    if study.stands {
        out.push_str(&format!(
            "\nThe file's {} steps stand. Their largest difference is {} at {worst_place}, within {} %.\n\n",
            file_steps,
            signed_pct(at_product.percent),
            study.criterion_pct
        ));
    } else {
        out.push_str(&format!(
            "\nThe file's {} steps do not stand. Their largest difference is {} at {worst_place}, past {} %. {least}\n\n",
            file_steps,
            signed_pct(at_product.percent),
            study.criterion_pct
        ));
    }
    let variants: Vec<&Variant> = study.variants.iter().collect();
    cost(&mut out, &variants, |v| format!("{} steps", v.steps));
    Ok(out)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::aging::resolution::steps_study;

    /// The committed case with its step-count study moved to `product` steps and to the committed stepped
    /// shift, at that count and the case's largest, so that a report on the project's own files can read it.
    pub(crate) fn case_at(product: usize, committed: f64) -> Summary {
        let mut summary: Summary = read_json(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/resolution.json"))).unwrap();
        let study = &summary.steps;
        let mut first = study.variants.first().unwrap().clone();
        let last = study.variants.last().unwrap().clone();
        assert!(product < last.steps, "the case's largest count must stay above the file's {product}");
        first.steps = product;
        for cell in first.cells.iter_mut().filter(|cell| cell.cell == study.reference_cell) {
            cell.devices[0].stepped = committed;
        }
        summary.steps = steps_study(product, study.reference_cell.clone(), committed, vec![first, last]).unwrap();
        summary.stress = crate::aging::resolution::RunCounts::default();
        summary.idsat = crate::aging::resolution::RunCounts::default();
        for variant in summary.step_cap.variants.iter().chain(&summary.steps.variants) {
            for (total, part) in [(&mut summary.stress, &variant.stress), (&mut summary.idsat, &variant.idsat)] {
                total.ngspice_runs += part.ngspice_runs;
                total.cached_runs += part.cached_runs;
                total.cpu_seconds += part.cpu_seconds;
            }
        }
        summary.check().unwrap();
        summary
    }

    #[test]
    fn signed_figures_read_as_written() {
        assert_eq!(signed_pct(0.0), "0 %");
        assert_eq!(signed_pct(1.2641), "+1.264 %");
        assert_eq!(signed_pct(-0.00004), "-4.0e-5 %");
        assert_eq!(mv(2.104e-2), "21.040 mV");
        assert_eq!(mv(3.7e-8), "3.70e-5 mV");
        assert_eq!(signed_mv(1.8e-4), "+0.180 mV");
        assert_eq!(ps(2e-12), "2 ps");
    }
}
