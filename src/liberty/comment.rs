use crate::aging::cell::Method;
use crate::aging::workload::Workload;

/// What an aged library was aged by, for its `comment`.
pub struct Aging<'a> {
    pub method: Method,
    pub workload: &'a Workload,
    /// file names of the workload, the coefficient set and its calibration, as read
    pub workload_file: &'a str,
    pub coefficients_file: &'a str,
    pub calibration_file: &'a str,
}

/// The `comment` of one flavour and view. `grid_notes` name the points added to the kit's grids, with why.
pub fn library_comment(flavour: &str, view: &str, aging: Option<&Aging>, grid_notes: &[String]) -> String {
    let mut text = match aging {
        None => format!(
            "written by ubage build: fresh {view} view of ASAP7 {flavour} cells, characterised in ngspice on the kit's extracted netlists, with index grids from the kit's own tables."
        ),
        Some(aging) => {
            let workload = aging.workload;
            format!(
                "written by ubage build: end-of-life {view} view of ASAP7 {flavour} cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. \
                 Aging method: {}. \
                 Age {} years under the workload of {} (first input at {} GHz, each further input at half the one before, {} ps edges, {} V, {} C) \
                 with the coefficient set of {} scaled by {}. \
                 The coefficient set and the workload are assumed, not measured.",
                aging.method.describe(),
                workload.age_years,
                aging.workload_file,
                workload.frequency / 1e9,
                workload.slew * 1e12,
                workload.supply,
                workload.temperature,
                aging.coefficients_file,
                aging.calibration_file,
            )
        }
    };
    for note in grid_notes {
        text.push(' ');
        text.push_str(note);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn workload() -> Workload {
        Workload { frequency: 1e9, slew: 40e-12, supply: 0.7, temperature: 25.0, age_years: 10.0, load: "grid middle".into() }
    }

    #[test]
    fn aged_comment_names_the_method_age_and_assumptions() {
        let workload = workload();
        for method in Method::ALL {
            let aging = Aging {
                method,
                workload: &workload,
                workload_file: "aging/workload.toml",
                coefficients_file: "aging/coefficients.toml",
                calibration_file: "aging/calibration.toml",
            };
            let text = library_comment("R", method.view(), Some(&aging), &[]);
            assert!(text.contains(method.describe()), "{text}");
            assert!(text.contains("assumed"), "{text}");
            assert!(text.contains("Age 10 years"), "{text}");
            assert!(text.contains("aging/coefficients.toml") && text.contains("aging/workload.toml"), "{text}");
            assert!(text.contains(&format!("end-of-life {} view", method.view())), "{text}");
        }
        let fresh = library_comment("R", "tt", None, &["index_1 of NAND2xp5 gains 240 ps.".into()]);
        assert!(!fresh.contains("assumed") && fresh.contains("fresh tt view") && fresh.ends_with("gains 240 ps."));
    }
}
