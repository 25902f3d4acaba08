use crate::aging::coefficients::Bti;
use crate::aging::stress::{Bias, BOLTZMANN_EV};
pub use crate::kit::card::Dielectric;

/// Ed = (Vgs - Vth - TOTDD · Vds^TOTDE) / td, in V/m.
pub fn field(bti: &Bti, dielectric: &Dielectric, bias: &Bias) -> f64 {
    (bias.overdrive - bti.totdd * bias.vds.powf(bti.totde)) / dielectric.eot
}

/// Interface-trap prefactor, zero while the device is not on.
pub fn interface(bti: &Bti, tit0: f64, kelvin: f64, dielectric: &Dielectric, bias: &Bias) -> f64 {
    if bias.overdrive <= 0.0 {
        return 0.0;
    }
    let charge = dielectric.permittivity() * bias.overdrive / dielectric.eot;
    tit0 * (-bti.tittd / (BOLTZMANN_EV * kelvin)).exp() * charge.powf(bti.titce) * (bti.titfd * field(bti, dielectric, bias)).exp()
}

/// Oxide-trap prefactor. exp(-c/Ed) has no meaning at Ed <= 0 and grows without bound as Ed nears zero from
/// below, which every turning-on device passes through, so the term is zero there.
pub fn oxide(bti: &Bti, tot0: f64, kelvin: f64, dielectric: &Dielectric, bias: &Bias) -> f64 {
    let ed = field(bti, dielectric, bias);
    if bias.overdrive <= 0.0 || ed <= 0.0 {
        return 0.0;
    }
    tot0 * (-(bti.totfd + bti.tottd / kelvin) / ed).exp()
}

#[cfg(test)]
mod tests {
    use super::*;

    pub fn set() -> Bti {
        Bti {
            tit0: 1.0,
            tittd: 0.1,
            titce: 1.0,
            titfd: 1.0e-9,
            nit: 0.25,
            tot0: 1.0,
            totfd: 1.0e8,
            tottd: 1.5e10,
            totdd: 0.5,
            totde: 1.0,
            not: 0.2,
            ttd0: 1.0,
            tdcd: 0.5,
        }
    }

    const OXIDE: Dielectric = Dielectric { eot: 1e-9, epsrox: 3.9 };

    fn bias(overdrive: f64, vds: f64) -> Bias {
        Bias { vgs: overdrive + 0.3, vds, overdrive, current: 0.0 }
    }

    #[test]
    fn interface_at_one_point_by_hand() {
        // Vov = 0.376 V, Vds = 0, 298.15 K, TIT0 = 2e-3
        // exp(-0.1 / (8.617333262e-5 * 298.15)) = 0.0204009
        // 3.9 * 8.8541878128e-12 * 0.376 / 1e-9 = 0.0129838 C/m^2
        // exp(1e-9 * 3.76e8) = 1.456447
        let hand = 2e-3 * 0.0204009 * 0.0129838 * 1.456447;
        let value = interface(&set(), 2e-3, 298.15, &OXIDE, &bias(0.376, 0.0));
        assert!((value / hand - 1.0).abs() < 1e-5, "{value} against {hand}");
    }

    #[test]
    fn oxide_at_one_point_by_hand() {
        // Ed = (0.376 - 0.5 * 0.2) / 1e-9 = 2.76e8 V/m; (1e8 + 1.5e10 / 298.15) / 2.76e8 = 0.5446023
        let hand = 3e-3 * (-0.5446023f64).exp();
        let value = oxide(&set(), 3e-3, 298.15, &OXIDE, &bias(0.376, 0.2));
        assert!((value / hand - 1.0).abs() < 1e-5, "{value} against {hand}");
    }

    #[test]
    fn oxide_is_zero_at_and_below_zero_field() {
        // Ed = 0 where the overdrive equals TOTDD · Vds
        let at = bias(0.1, 0.2);
        assert_eq!(field(&set(), &OXIDE, &at), 0.0);
        assert_eq!(oxide(&set(), 1.0, 298.15, &OXIDE, &at), 0.0);
        assert_eq!(oxide(&set(), 1.0, 298.15, &OXIDE, &bias(0.1, 0.2 + 1e-9)), 0.0);
        let above = oxide(&set(), 1.0, 298.15, &OXIDE, &bias(0.1, 0.2 - 1e-6));
        assert!(above.is_finite() && above >= 0.0);
        let clearly_above = oxide(&set(), 1.0, 298.15, &OXIDE, &bias(0.1, 0.1));
        assert!(clearly_above > 0.0 && clearly_above.is_finite());
    }

    #[test]
    fn off_device_has_no_bti() {
        for overdrive in [0.0, -1e-9, -0.1] {
            assert_eq!(interface(&set(), 1.0, 298.15, &OXIDE, &bias(overdrive, 0.0)), 0.0);
            assert_eq!(oxide(&set(), 1.0, 298.15, &OXIDE, &bias(overdrive, 0.0)), 0.0);
        }
        assert!(interface(&set(), 1.0, 298.15, &OXIDE, &bias(1e-6, 0.0)) > 0.0);
    }
}
