use crate::aging::bti::{self, Dielectric};
use crate::aging::coefficients::{Bti, BtiPrefactors, Hci, HciPrefactors, Polarity};
use crate::aging::hci;
use crate::aging::waveform::{Point, Trace};
use crate::{fail, Result};

pub const BOLTZMANN_EV: f64 = 8.617333262e-5;

pub fn kelvin(celsius: f64) -> f64 {
    celsius + 273.15
}

/// Drives of a device oriented by potential, positive when it is on, for either polarity.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub vgs: f64,
    pub vds: f64,
    /// Vgs - |Vth|
    pub overdrive: f64,
    /// drain current, positive while it flows from the oriented drain to the source
    pub current: f64,
}

/// The source is the lower channel node of an NMOS and the higher of a PMOS. The model's `ids` is already
/// oriented by the model itself, so it keeps its sign when the kit swaps the drain and source labels.
pub fn orient(polarity: Polarity, point: &Point) -> Bias {
    let (low, high) = if point.vd < point.vs { (point.vd, point.vs) } else { (point.vs, point.vd) };
    let (vgs, current) = match polarity {
        Polarity::N => (point.vg - low, point.ids),
        Polarity::P => (high - point.vg, -point.ids),
    };
    Bias { vgs, vds: high - low, overdrive: vgs - point.vth.abs(), current }
}

/// Stress rates S = (1/P) ∫ A^(1/n) dt of one device over one waveform, and its BTI duty.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rates {
    pub interface: f64,
    pub oxide: f64,
    pub hci: f64,
    pub duty: f64,
}

/// What the rates of one device depend on besides its waveform.
#[derive(Debug, Clone, Copy)]
pub struct Model<'a> {
    pub bti: &'a Bti,
    pub bti_prefactors: BtiPrefactors,
    pub hci: &'a Hci,
    pub hci_prefactors: HciPrefactors,
    pub dielectric: Dielectric,
    pub kelvin: f64,
}

/// Trapezoidal rule on the waveform's own time points, over its whole span.
pub fn average(times: &[f64], values: &[f64]) -> f64 {
    let span = times[times.len() - 1] - times[0];
    let area: f64 = times.windows(2).zip(values.windows(2)).map(|(t, v)| (t[1] - t[0]) * (v[0] + v[1]) / 2.0).sum();
    area / span
}

pub fn rates(trace: &Trace, model: &Model) -> Result<Rates> {
    let polarity = Polarity::of_model(&trace.model)?;
    if trace.points.len() < 2 {
        fail!("device {}: a stress rate needs at least two time points", trace.device);
    }
    let times: Vec<f64> = trace.points.iter().map(|p| p.time).collect();
    let mut interface = Vec::with_capacity(times.len());
    let mut oxide = Vec::with_capacity(times.len());
    let mut hot = Vec::with_capacity(times.len());
    let mut stressed = Vec::with_capacity(times.len());
    for point in &trace.points {
        let bias = orient(polarity, point);
        let a_interface = bti::interface(model.bti, model.bti_prefactors.TIT0, model.kelvin, &model.dielectric, &bias);
        let a_oxide = bti::oxide(model.bti, model.bti_prefactors.TOT0, model.kelvin, &model.dielectric, &bias);
        let width = trace.nfin as f64 * point.weff;
        let a_hci = hci::prefactor(model.hci, model.hci_prefactors, &bias, width, point.leff, None);
        interface.push(a_interface.powf(1.0 / model.bti.nit));
        oxide.push(a_oxide.powf(1.0 / model.bti.not));
        hot.push(a_hci.powf(1.0 / model.hci.hn));
        stressed.push(if bias.overdrive > 0.0 { 1.0 } else { 0.0 });
    }
    let rates = Rates {
        interface: average(&times, &interface),
        oxide: average(&times, &oxide),
        hci: average(&times, &hot),
        duty: average(&times, &stressed),
    };
    for (name, value) in [("interface", rates.interface), ("oxide", rates.oxide), ("hci", rates.hci), ("duty", rates.duty)] {
        if !(value.is_finite() && value >= 0.0) {
            fail!("device {}: {} stress rate is {}", trace.device, name, value);
        }
    }
    Ok(rates)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(vd: f64, vg: f64, vs: f64, ids: f64, vth: f64) -> Point {
        Point { time: 0.0, vd, vg, vs, vb: 0.0, ids, vth, weff: 7.05e-8, leff: 1.6e-8 }
    }

    #[test]
    fn nmos_source_is_the_lower_node() {
        let labelled = orient(Polarity::N, &point(0.7, 0.7, 0.1, 1e-4, 0.35));
        let swapped = orient(Polarity::N, &point(0.1, 0.7, 0.7, 1e-4, 0.35));
        assert_eq!(labelled, swapped);
        assert!((labelled.vgs - 0.6).abs() < 1e-12 && (labelled.vds - 0.6).abs() < 1e-12);
        assert!((labelled.overdrive - 0.25).abs() < 1e-12);
        assert_eq!(labelled.current, 1e-4);
    }

    #[test]
    fn pmos_source_is_the_higher_node() {
        let labelled = orient(Polarity::P, &point(0.0, 0.0, 0.7, -1e-4, -0.31));
        let swapped = orient(Polarity::P, &point(0.7, 0.0, 0.0, -1e-4, -0.31));
        assert_eq!(labelled, swapped);
        assert!((labelled.vgs - 0.7).abs() < 1e-12 && (labelled.overdrive - 0.39).abs() < 1e-12);
        assert_eq!(labelled.current, 1e-4);
    }

    // third review, T1: the A device of NAND3xp33 with A low and B and C high
    #[test]
    fn off_device_in_a_stack_has_negative_drive() {
        let bias = orient(Polarity::N, &point(0.7, 0.0, 0.46, 0.0, 0.36));
        assert!((bias.vgs + 0.46).abs() < 1e-12);
        assert!(bias.overdrive < 0.0);
        assert!(bias.vgs.abs() - 0.36 > 0.0, "magnitudes would have stressed it");
    }

    #[test]
    fn average_is_trapezoidal_on_uneven_points() {
        let times = [0.0, 1.0, 3.0];
        let values = [0.0, 2.0, 2.0];
        assert!((average(&times, &values) - (1.0 + 4.0) / 3.0).abs() < 1e-12);
        assert!((average(&times, &[2.0, 2.0, 0.0]) - (2.0 + 2.0) / 3.0).abs() < 1e-12);
    }
}
