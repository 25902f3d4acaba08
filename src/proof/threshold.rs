use std::path::Path;

use crate::error::io_error;
use crate::{fail, Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    /// From a kit model name such as `nmos_rvt` or `pmos_slvt`.
    pub fn of_model(model: &str) -> Result<Polarity> {
        let suffixed = |prefix: &str| model.strip_prefix(prefix).is_some_and(|flavour| !flavour.is_empty());
        if suffixed("nmos_") {
            Ok(Polarity::N)
        } else if suffixed("pmos_") {
            Ok(Polarity::P)
        } else {
            fail!("model {model:?} is neither nmos_* nor pmos_*")
        }
    }

    /// +1 for an NMOS and -1 for a PMOS, the sign of the biases that turn the device on.
    pub fn sign(self) -> f64 {
        match self {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        }
    }

    /// The deck's i(vd) flows into the drain of a PMOS and out of the drain of an NMOS.
    fn drain_current(self, source_current: f64) -> f64 {
        match self {
            Polarity::N => -source_current,
            Polarity::P => source_current,
        }
    }
}

/// One Id-Vg sweep as magnitudes, |Vgs| in volts, strictly rising, and the drain current |Id| in amperes.
/// Leakage near 0 V may leave the first currents slightly negative.
#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub gate: Vec<f64>,
    pub current: Vec<f64>,
}

/// Parses the text of `wrdata idvg.txt i(vd)`, one line of gate voltage and i(vd) per sweep point.
pub fn parse_sweep(text: &str, polarity: Polarity) -> std::result::Result<Sweep, String> {
    let mut sweep = Sweep { gate: Vec::new(), current: Vec::new() };
    let mut previous_line = 0;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        if fields.len() != 2 {
            return Err(format!("line {number}: {} fields where two numbers are expected", fields.len()));
        }
        let gate = field_value(fields[0], number)?;
        let source_current = field_value(fields[1], number)?;

        // sign and order of the gate
        let wrong_sign = match polarity {
            Polarity::N if gate < 0.0 => Some("negative in an NMOS"),
            Polarity::P if gate > 0.0 => Some("positive in a PMOS"),
            _ => None,
        };
        if let Some(problem) = wrong_sign {
            return Err(format!("line {number}: gate {gate} V is {problem} sweep"));
        }
        let magnitude = gate.abs();
        if let Some(&last) = sweep.gate.last() {
            if magnitude <= last {
                return Err(format!(
                    "line {number}: |Vgs| {magnitude} V does not rise above {last} V of line {previous_line}"
                ));
            }
        }

        sweep.gate.push(magnitude);
        sweep.current.push(polarity.drain_current(source_current));
        previous_line = number;
    }

    if sweep.gate.len() < 2 {
        return Err(format!("{} sweep points, two or more needed", sweep.gate.len()));
    }
    Ok(sweep)
}

fn field_value(field: &str, line: usize) -> std::result::Result<f64, String> {
    let value: f64 = field.parse().map_err(|_| format!("line {line}: {field:?} is not a number"))?;
    if !value.is_finite() {
        return Err(format!("line {line}: {field:?} is not a finite number"));
    }
    Ok(value)
}

/// Errors name the file.
pub fn read_sweep(path: &Path, polarity: Polarity) -> Result<Sweep> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    parse_sweep(&text, polarity).map_err(|message| Error(format!("{}: {message}", path.display())))
}

/// Constant-current criterion per square of channel (Weff / Leff), amperes
pub const CRITERION_PER_SQUARE: f64 = 100e-9;

/// The criterion current CRITERION_PER_SQUARE × nfin × Weff / Leff, with Weff per fin as the operating point gives it.
pub fn criterion_current(fins: u32, weff: f64, leff: f64) -> Result<f64> {
    if fins == 0 {
        fail!("fin count is 0");
    }
    for (name, value) in [("Weff", weff), ("Leff", leff)] {
        if !(value.is_finite() && value > 0.0) {
            fail!("{name} {value} m is not a positive length");
        }
    }
    Ok(CRITERION_PER_SQUARE * f64::from(fins) * weff / leff)
}

/// |Vgs| where |Id| first reaches the criterion, interpolated linearly between the samples on either side.
pub fn threshold(sweep: &Sweep, criterion: f64) -> std::result::Result<f64, String> {
    if !(criterion.is_finite() && criterion > 0.0) {
        return Err(format!("criterion current {criterion} A is not positive"));
    }
    check(sweep)?;

    let (gate, current) = (&sweep.gate, &sweep.current);
    if current[0] >= criterion {
        return Err(format!(
            "current {} A at the first point |Vgs| {} V is already at the criterion {criterion} A, \
             so the sweep does not start in subthreshold",
            current[0], gate[0]
        ));
    }
    let Some(k) = current.iter().position(|&value| value >= criterion) else {
        let last = gate.len() - 1;
        return Err(format!(
            "current never reaches the criterion {criterion} A, {} A at the last point |Vgs| {} V",
            current[last], gate[last]
        ));
    };

    // An exact hit returns the sample itself, which the interpolation below may miss by rounding.
    if current[k] == criterion {
        return Ok(gate[k]);
    }
    let fraction = (criterion - current[k - 1]) / (current[k] - current[k - 1]);
    Ok(gate[k - 1] + fraction * (gate[k] - gate[k - 1]))
}

/// The fields are public, so a sweep that did not come from the parser is checked again.
fn check(sweep: &Sweep) -> std::result::Result<(), String> {
    if sweep.gate.len() != sweep.current.len() {
        return Err(format!(
            "sweep has {} gate voltages but {} currents",
            sweep.gate.len(),
            sweep.current.len()
        ));
    }
    if sweep.gate.len() < 2 {
        return Err(format!("{} sweep points, two or more needed", sweep.gate.len()));
    }
    if let Some(index) = sweep.gate.iter().chain(&sweep.current).position(|value| !value.is_finite()) {
        let point = index % sweep.gate.len();
        return Err(format!("sweep point {point} holds a value that is not finite"));
    }
    if sweep.gate[0] < 0.0 {
        return Err(format!("|Vgs| {} V at sweep point 0 is negative", sweep.gate[0]));
    }
    if let Some(point) = sweep.gate.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(format!("|Vgs| does not rise from sweep point {point} to {}", point + 1));
    }
    Ok(())
}

/// The proof's bound on |measured shift − request|, 2 mV.
pub const SHIFT_BOUND: f64 = 2e-3;

/// A figure that is not finite is never within the bound.
pub fn within_bound(request: f64, measured: f64) -> bool {
    request.is_finite() && measured.is_finite() && (measured - request).abs() <= SHIFT_BOUND
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(gate: &[f64], current: &[f64]) -> Sweep {
        Sweep { gate: gate.to_vec(), current: current.to_vec() }
    }

    /// One line per point, spaced as wrdata spaces them.
    fn wrdata(rows: &[(f64, f64)]) -> String {
        rows.iter().map(|(gate, current)| format!(" {gate:.8e} {current:.8e} \n")).collect()
    }

    fn assert_close(actual: f64, expected: f64, tolerance: f64) {
        assert!((actual - expected).abs() <= tolerance, "{actual} is not within {tolerance} of {expected}");
    }

    // polarity

    #[test]
    fn polarity_from_model_name() {
        assert_eq!(Polarity::of_model("nmos_rvt").unwrap(), Polarity::N);
        assert_eq!(Polarity::of_model("pmos_slvt").unwrap(), Polarity::P);
        for bad in ["nokit_rvt", "nmos_", "pmos", "", "xnmos_rvt"] {
            let error = Polarity::of_model(bad).unwrap_err().0;
            assert!(error.contains(&format!("{bad:?}")), "{error}");
        }
    }

    // parsing

    #[test]
    fn parses_nmos_and_pmos_signs() {
        let text = " 0.00000000e+00 1.00000000e-12 \n 1.00000000e-03 -2.56396239e-11 \n";
        let nmos = parse_sweep(text, Polarity::N).unwrap();
        assert_eq!(nmos, sweep(&[0.0, 1e-3], &[-1e-12, 2.56396239e-11]));

        let pmos = parse_sweep(" 0.00000000e+00 2.0e-11 \n -1.00000000e-03 3.0e-11 \n", Polarity::P).unwrap();
        assert_eq!(pmos, sweep(&[0.0, 1e-3], &[2e-11, 3e-11]));
    }

    #[test]
    fn skips_blank_lines_and_counts_them_in_line_numbers() {
        let parsed = parse_sweep("\n 0.0 -1e-9 \n\n 0.001 -2e-9 \n   \n", Polarity::N).unwrap();
        assert_eq!(parsed, sweep(&[0.0, 1e-3], &[1e-9, 2e-9]));

        let error = parse_sweep("\n 0.0 -1e-9 \n\n 0.001 \n", Polarity::N).unwrap_err();
        assert!(error.starts_with("line 4:"), "{error}");
    }

    #[test]
    fn rejects_malformed_lines_by_number() {
        let cases = [
            (" 0.0 -1e-9 \n gate -2e-9 \n", "line 2:"),
            (" 0.0 -1e-9 \n 0.001 \n", "line 2:"),
            (" 0.0 -1e-9 \n 0.001 -2e-9 5 \n", "line 2:"),
            (" 0.0 -1e-9 \n 0.001 -2e-9 \n 0.002 nan \n", "line 3:"),
            (" 0.0 -1e-9 \n 0.001 -2e-9 \n 0.002 -inf \n", "line 3:"),
            (" inf -1e-9 \n 0.001 -2e-9 \n", "line 1:"),
        ];
        for (text, line) in cases {
            let error = parse_sweep(text, Polarity::N).unwrap_err();
            assert!(error.starts_with(line), "{text:?} gave {error}");
        }
    }

    #[test]
    fn rejects_gate_of_the_wrong_sign_just_past_zero() {
        let error = parse_sweep(" 0.0 -1e-9 \n -1e-9 -2e-9 \n", Polarity::N).unwrap_err();
        assert!(error.starts_with("line 2:") && error.contains("NMOS"), "{error}");
        let error = parse_sweep(" 0.0 1e-9 \n 1e-9 2e-9 \n", Polarity::P).unwrap_err();
        assert!(error.starts_with("line 2:") && error.contains("PMOS"), "{error}");
    }

    #[test]
    fn rejects_gate_that_does_not_rise() {
        let repeated = parse_sweep(" 0.0 -1e-9 \n 0.001 -2e-9 \n 0.001 -3e-9 \n", Polarity::N).unwrap_err();
        assert!(repeated.starts_with("line 3:") && repeated.contains("line 2"), "{repeated}");
        let falling = parse_sweep(" 0.0 1e-9 \n -0.002 2e-9 \n -0.001 3e-9 \n", Polarity::P).unwrap_err();
        assert!(falling.starts_with("line 3:"), "{falling}");
    }

    #[test]
    fn needs_two_points() {
        assert!(parse_sweep("", Polarity::N).unwrap_err().contains("0 sweep points"));
        assert!(parse_sweep(" \n\n", Polarity::N).unwrap_err().contains("0 sweep points"));
        assert!(parse_sweep(" 0.0 -1e-9 \n", Polarity::N).unwrap_err().contains("1 sweep points"));
        assert!(parse_sweep(" 0.0 -1e-9 \n 0.001 -2e-9 \n", Polarity::N).is_ok());
    }

    // criterion

    #[test]
    fn criterion_current_of_three_fins() {
        assert_close(criterion_current(3, 70.5e-9, 25e-9).unwrap(), 846e-9, 1e-20);
        assert_close(criterion_current(1, 1e-30, 25e-9).unwrap(), 4e-30, 1e-42);
    }

    #[test]
    fn criterion_current_rejects_bad_geometry() {
        assert!(criterion_current(0, 70.5e-9, 25e-9).is_err());
        for bad in [0.0, -70.5e-9, f64::NAN, f64::INFINITY] {
            assert!(criterion_current(3, bad, 25e-9).is_err(), "Weff {bad}");
            assert!(criterion_current(3, 70.5e-9, bad).is_err(), "Leff {bad}");
        }
    }

    // threshold

    #[test]
    fn known_crossing_between_samples() {
        // linear from 100 nA to 500 nA over 10 mV, so 200 nA lies a quarter of the way
        let curve = sweep(&[0.20, 0.21, 0.22, 0.23], &[10e-9, 100e-9, 500e-9, 900e-9]);
        assert_close(threshold(&curve, 200e-9).unwrap(), 0.2125, 1e-12);
    }

    #[test]
    fn known_crossing_from_nmos_and_pmos_text() {
        let rows = [(0.0, 1e-12), (0.05, 2e-9), (0.10, 40e-9), (0.15, 300e-9), (0.20, 1.3e-6), (0.25, 4e-6)];
        let nmos: Vec<(f64, f64)> = rows.iter().map(|&(gate, drain)| (gate, -drain)).collect();
        let pmos: Vec<(f64, f64)> = rows.iter().map(|&(gate, drain)| (-gate, drain)).collect();

        // 846 nA lies 546/1000 of the way from 0.15 V to 0.20 V
        let expected = 0.15 + 0.05 * 0.546;
        for (text, polarity) in [(wrdata(&nmos), Polarity::N), (wrdata(&pmos), Polarity::P)] {
            let parsed = parse_sweep(&text, polarity).unwrap();
            assert_close(threshold(&parsed, 846e-9).unwrap(), expected, 1e-12);
        }
    }

    #[test]
    fn exponential_subthreshold_curve() {
        let swing = 0.07;
        let step = 1e-3;
        let gate: Vec<f64> = (0..=700).map(|index| index as f64 * step).collect();

        // The crossing falls at several fractions of a grid step. Between two samples the exponential
        // gives an interpolated fraction (r^x - 1) / (r - 1) with r = 10^(step / swing).
        let ratio = 10f64.powf(step / swing);
        let bound = step * ratio.ln() / 8.0 * (1.0 + ratio.ln());
        for vt in [0.2301, 0.23025, 0.2345, 0.23499, 0.2400001] {
            let criterion = 846e-9;
            let current: Vec<f64> = gate.iter().map(|vg| criterion * 10f64.powf((vg - vt) / swing)).collect();
            let measured = threshold(&Sweep { gate: gate.clone(), current }, criterion).unwrap();

            let below = (vt / step).floor() * step;
            let fraction = (vt - below) / step;
            let interpolated = below + step * (ratio.powf(fraction) - 1.0) / (ratio - 1.0);
            assert_close(measured, interpolated, 1e-12);
            assert_close(measured, vt, bound);
        }
        assert!(bound < 1e-5, "interpolation bound {bound} V");
    }

    #[test]
    fn crossing_in_the_last_interval() {
        let curve = sweep(&[0.0, 0.1, 0.2, 0.3], &[1e-9, 10e-9, 100e-9, 300e-9]);
        assert_close(threshold(&curve, 200e-9).unwrap(), 0.25, 1e-12);
        assert_eq!(threshold(&curve, 300e-9).unwrap(), 0.3);
    }

    #[test]
    fn sample_exactly_at_the_criterion() {
        let curve = sweep(&[0.0, 0.1, 0.2, 0.3], &[1e-9, 10e-9, 100e-9, 300e-9]);
        assert_eq!(threshold(&curve, 100e-9).unwrap(), 0.2);
        assert_eq!(threshold(&curve, 10e-9).unwrap(), 0.1);
    }

    #[test]
    fn first_of_two_crossings() {
        let curve = sweep(&[0.0, 0.1, 0.2, 0.3, 0.4], &[0.0, 200e-9, 50e-9, 200e-9, 400e-9]);
        assert_close(threshold(&curve, 100e-9).unwrap(), 0.05, 1e-12);
    }

    #[test]
    fn never_reaching_the_criterion_fails() {
        let curve = sweep(&[0.0, 0.1, 0.2], &[1e-9, 10e-9, 99.9e-9]);
        let error = threshold(&curve, 100e-9).unwrap_err();
        assert!(error.contains("never reaches"), "{error}");
    }

    #[test]
    fn starting_at_or_above_the_criterion_fails() {
        let at = sweep(&[0.0, 0.1], &[100e-9, 200e-9]);
        assert!(threshold(&at, 100e-9).unwrap_err().contains("subthreshold"));
        let above = sweep(&[0.0, 0.1], &[150e-9, 200e-9]);
        assert!(threshold(&above, 100e-9).unwrap_err().contains("subthreshold"));
        let just_below = sweep(&[0.0, 0.1], &[99.9e-9, 200e-9]);
        assert!(threshold(&just_below, 100e-9).is_ok());
    }

    #[test]
    fn leakage_below_zero_at_the_start() {
        let curve = sweep(&[0.0, 0.1, 0.2], &[-5e-12, 50e-9, 150e-9]);
        assert_close(threshold(&curve, 100e-9).unwrap(), 0.15, 1e-12);
    }

    #[test]
    fn bad_criterion_fails() {
        let curve = sweep(&[0.0, 0.1], &[1e-9, 200e-9]);
        for bad in [0.0, -1e-9, f64::NAN, f64::INFINITY] {
            assert!(threshold(&curve, bad).is_err(), "criterion {bad}");
        }
    }

    #[test]
    fn inconsistent_sweep_fails() {
        let cases = [
            sweep(&[0.0, 0.1, 0.2], &[1e-9, 200e-9]),
            sweep(&[0.0], &[1e-9]),
            sweep(&[0.0, 0.1], &[1e-9, f64::NAN]),
            sweep(&[0.0, f64::INFINITY], &[1e-9, 200e-9]),
            sweep(&[0.0, 0.1, 0.1], &[1e-9, 50e-9, 200e-9]),
            sweep(&[-0.1, 0.1], &[1e-9, 200e-9]),
        ];
        for curve in cases {
            assert!(threshold(&curve, 100e-9).is_err(), "{curve:?}");
        }
    }

    // bound

    #[test]
    fn shift_bound_in_both_directions() {
        assert!(within_bound(10e-3, 11.9e-3));
        assert!(within_bound(10e-3, 8.1e-3));
        assert!(!within_bound(10e-3, 12.1e-3));
        assert!(!within_bound(10e-3, 7.9e-3));
    }

    #[test]
    fn shift_bound_rejects_figures_that_are_not_finite() {
        assert!(!within_bound(10e-3, f64::NAN));
        assert!(!within_bound(f64::NAN, 10e-3));
        assert!(!within_bound(10e-3, f64::INFINITY));
    }
}
