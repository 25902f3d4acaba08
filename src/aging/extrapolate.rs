use crate::aging::coefficients::{Bti, Hci};
use crate::aging::stress::Rates;
use crate::{fail, Result};

/// A device's stress over one waveform: its rates, their time exponents and its BTI recovery factor.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stress {
    pub rates: Rates,
    pub nit: f64,
    pub not: f64,
    pub hn: f64,
    pub recovery: f64,
}

/// ΔVth,AC = TTD0 · ΔVth,DC · exp(-TDCD · g), with g the share of the period out of BTI stress.
pub fn recovery(bti: &Bti, duty: f64) -> f64 {
    bti.ttd0 * (-bti.tdcd * (1.0 - duty)).exp()
}

impl Stress {
    pub fn new(rates: Rates, bti: &Bti, hci: &Hci) -> Stress {
        Stress { rates, nit: bti.nit, not: bti.not, hn: hci.hn, recovery: recovery(bti, rates.duty) }
    }
}

/// Components of a device's shift in volts. The BTI ones are DC values, before recovery.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Shift {
    pub interface: f64,
    pub oxide: f64,
    pub hci: f64,
    pub recovery: f64,
}

impl Shift {
    pub fn interface_ac(&self) -> f64 {
        self.interface * self.recovery
    }

    pub fn oxide_ac(&self) -> f64 {
        self.oxide * self.recovery
    }

    /// The threshold shift that the aged netlist carries.
    pub fn total(&self) -> f64 {
        self.interface_ac() + self.oxide_ac() + self.hci
    }
}

/// Method 1: (S · t)^n of every component from one waveform.
pub fn one_shot(stress: &Stress, age: f64) -> Shift {
    let rates = &stress.rates;
    Shift {
        interface: (rates.interface * age).powf(stress.nit),
        oxide: (rates.oxide * age).powf(stress.not),
        hci: (rates.hci * age).powf(stress.hn),
        recovery: stress.recovery,
    }
}

/// End times of the K log-spaced steps, from first · age to the age.
pub fn step_times(age: f64, first: f64, steps: usize) -> Vec<f64> {
    (1..=steps).map(|k| age * first.powf((steps - k) as f64 / (steps - 1) as f64)).collect()
}

/// One component through a step of `span` seconds at rate S, by its equivalent time. A component whose S is
/// zero keeps its value, because its equivalent time would be 0/0.
pub fn advance(value: f64, rate: f64, exponent: f64, span: f64) -> f64 {
    if rate == 0.0 {
        return value;
    }
    let equivalent = value.powf(1.0 / exponent) / rate;
    (rate * (equivalent + span)).powf(exponent)
}

pub fn step(shift: &Shift, stress: &Stress, span: f64) -> Shift {
    let rates = &stress.rates;
    Shift {
        interface: advance(shift.interface, rates.interface, stress.nit, span),
        oxide: advance(shift.oxide, rates.oxide, stress.not, span),
        hci: advance(shift.hci, rates.hci, stress.hn, span),
        recovery: stress.recovery,
    }
}

/// The stepped reference. `stress_at(k, shifts)` runs the stress transient of step k on a netlist that carries
/// `shifts`, the shifts reached at the end of the previous step (none for the first), and returns every
/// device's stress. Returns the shifts after each step.
pub fn stepped<F>(times: &[f64], devices: usize, mut stress_at: F) -> Result<Vec<Vec<Shift>>>
where
    F: FnMut(usize, &[Shift]) -> Result<Vec<Stress>>,
{
    let mut shifts = vec![Shift::default(); devices];
    let mut history = Vec::with_capacity(times.len());
    let mut start = 0.0;
    for (k, &end) in times.iter().enumerate() {
        let stresses = stress_at(k, &shifts)?;
        if stresses.len() != devices {
            fail!("step {}: {} device stresses for {} devices", k + 1, stresses.len(), devices);
        }
        shifts = shifts.iter().zip(&stresses).map(|(shift, stress)| step(shift, stress, end - start)).collect();
        for (index, shift) in shifts.iter().enumerate() {
            if !shift.total().is_finite() {
                fail!("step {}: device {} reached a shift of {} V", k + 1, index, shift.total());
            }
        }
        history.push(shifts.clone());
        start = end;
    }
    Ok(history)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn stress(interface: f64, oxide: f64, hci: f64) -> Stress {
        Stress { rates: Rates { interface, oxide, hci, duty: 1.0 }, nit: 0.25, not: 0.2, hn: 0.45, recovery: 1.0 }
    }

    const AGE: f64 = 3.15576e8;

    #[test]
    fn steps_are_log_spaced_to_the_age() {
        let times = step_times(AGE, 1e-4, 6);
        assert_eq!(times.len(), 6);
        assert!((times[0] / AGE - 1e-4).abs() < 1e-15);
        assert!((times[1] / AGE - 10f64.powf(-3.2)).abs() < 1e-15);
        assert_eq!(times[5], AGE);
    }

    #[test]
    fn fixed_rate_stepped_equals_one_shot() {
        let fixed = stress(2.3e-17, 4.1e-20, 7.7e-9);
        let history = stepped(&step_times(AGE, 1e-4, 6), 1, |_, _| Ok(vec![fixed])).unwrap();
        let reached = history.last().unwrap()[0];
        let once = one_shot(&fixed, AGE);
        for (a, b) in [(reached.interface, once.interface), (reached.oxide, once.oxide), (reached.hci, once.hci)] {
            assert!((a / b - 1.0).abs() < 1e-3, "{a} against {b}");
        }
    }

    #[test]
    fn falling_rate_gives_less_than_one_shot() {
        let times = step_times(AGE, 1e-4, 6);
        let history = stepped(&times, 1, |k, _| Ok(vec![stress(1e-16 * 0.9f64.powi(k as i32), 0.0, 0.0)])).unwrap();
        let once = one_shot(&stress(1e-16, 0.0, 0.0), AGE);
        assert!(history[5][0].total() < once.total());
    }

    #[test]
    fn zero_rate_keeps_its_value() {
        assert_eq!(advance(0.0, 0.0, 0.25, 1e6), 0.0);
        assert_eq!(advance(0.012, 0.0, 0.25, 1e6), 0.012);
        let times = step_times(AGE, 1e-4, 3);
        let history = stepped(&times, 1, |k, _| Ok(vec![stress(if k == 0 { 1e-16 } else { 0.0 }, 0.0, 0.0)])).unwrap();
        assert!(history[0][0].interface > 0.0);
        assert_eq!(history[2][0].interface, history[0][0].interface);
        assert!(history[2][0].total().is_finite());
    }

    #[test]
    fn equivalent_time_is_taken_on_the_dc_value() {
        // with a recovery factor of 0.5 the DC value still follows one-shot, and only the total is halved
        let mut halved = stress(1e-16, 0.0, 0.0);
        halved.recovery = 0.5;
        let history = stepped(&step_times(AGE, 1e-4, 6), 1, |_, _| Ok(vec![halved])).unwrap();
        let once = one_shot(&halved, AGE);
        assert!((history[5][0].interface / once.interface - 1.0).abs() < 1e-3);
        assert!((history[5][0].total() / (0.5 * once.interface) - 1.0).abs() < 1e-3);
    }

    #[test]
    fn each_step_sees_the_previous_shifts() {
        let times = step_times(AGE, 1e-4, 4);
        let mut seen = Vec::new();
        let history = stepped(&times, 2, |_, shifts| {
            seen.push(shifts.iter().map(Shift::total).collect::<Vec<_>>());
            Ok(vec![stress(1e-16, 0.0, 0.0), stress(0.0, 0.0, 1e-9)])
        })
        .unwrap();
        assert_eq!(seen[0], vec![0.0, 0.0]);
        for k in 1..4 {
            assert_eq!(seen[k], history[k - 1].iter().map(Shift::total).collect::<Vec<_>>());
        }
    }

    #[test]
    fn recovery_at_no_rest_is_ttd0() {
        let bti = crate::aging::coefficients::Bti {
            tit0: 1.0,
            tittd: 0.0,
            titce: 1.0,
            titfd: 0.0,
            nit: 0.25,
            tot0: 1.0,
            totfd: 0.0,
            tottd: 0.0,
            totdd: 0.0,
            totde: 1.0,
            not: 0.2,
            ttd0: 0.9,
            tdcd: 0.5,
        };
        assert_eq!(recovery(&bti, 1.0), 0.9);
        assert!(recovery(&bti, 0.5) < recovery(&bti, 0.6));
        assert!((recovery(&bti, 0.5) - 0.9 * (-0.25f64).exp()).abs() < 1e-15);
    }

    #[test]
    fn wrong_count_or_runaway_fails() {
        let times = step_times(AGE, 1e-4, 2);
        assert!(stepped(&times, 2, |_, _| Ok(vec![stress(1e-16, 0.0, 0.0)])).is_err());
        assert!(stepped(&times, 1, |_, _| Ok(vec![stress(f64::INFINITY, 0.0, 0.0)])).is_err());
    }
}
