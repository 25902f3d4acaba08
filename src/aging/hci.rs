use crate::aging::coefficients::{Hci, HciPrefactors};
use crate::aging::stress::Bias;

/// HCI prefactor with Ids / (nfin · Weff) as the current per width. `substrate` is the impact-ionisation
/// current where the model gives it; while it reads zero the THCI1 term is dropped and THCI2 stands alone.
pub fn prefactor(hci: &Hci, prefactors: HciPrefactors, bias: &Bias, width: f64, leff: f64, substrate: Option<f64>) -> f64 {
    if bias.current <= 0.0 {
        return 0.0;
    }
    let density = bias.current / width;
    let length = hci.tdlt + (1.0 / leff).powf(hci.tdle);
    let impact = match substrate {
        Some(isub) if isub > 0.0 => prefactors.THCI1 * density.powf(hci.tdce) * (isub / bias.current).powf(hci.tdii),
        _ => 0.0,
    };
    length * (impact + prefactors.THCI2 * bias.vds.powf(hci.tdvd) * density.powf(hci.tdid))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn set() -> Hci {
        Hci { tdlt: 0.0, tdle: 1.0, thci1: 0.0, tdce: 1.0, tdii: 1.0, thci2: 0.0, tdvd: 3.0, tdid: 1.5, hn: 0.45 }
    }

    fn on(vds: f64, current: f64) -> Bias {
        Bias { vgs: 0.7, vds, overdrive: 0.35, current }
    }

    #[test]
    fn thci2_term_at_one_point_by_hand() {
        // 3 fins of 70.5 nm carry 1.08e-4 A: 510.638 A/m; 1 / 16 nm = 6.25e7 /m; 0.7^3 = 0.343
        let hand = 6.25e7 * 2e-15 * 0.343 * 510.638f64.powf(1.5);
        let value = prefactor(&set(), HciPrefactors { THCI1: 5.0, THCI2: 2e-15 }, &on(0.7, 1.08e-4), 3.0 * 70.5e-9, 16e-9, None);
        assert!((value / hand - 1.0).abs() < 1e-5, "{value} against {hand}");
    }

    #[test]
    fn per_fin_width_scales_with_fins() {
        let prefactors = HciPrefactors { THCI1: 0.0, THCI2: 1e-15 };
        let two = prefactor(&set(), prefactors, &on(0.7, 2e-5), 2.0 * 70.5e-9, 16e-9, None);
        let three = prefactor(&set(), prefactors, &on(0.7, 3e-5), 3.0 * 70.5e-9, 16e-9, None);
        assert!((two / three - 1.0).abs() < 1e-12);
    }

    #[test]
    fn thci1_needs_substrate_current() {
        let prefactors = HciPrefactors { THCI1: 1e-9, THCI2: 1e-15 };
        let bias = on(0.7, 1e-4);
        let without = prefactor(&set(), prefactors, &bias, 2e-7, 16e-9, None);
        assert_eq!(without, prefactor(&set(), prefactors, &bias, 2e-7, 16e-9, Some(0.0)));
        assert!(prefactor(&set(), prefactors, &bias, 2e-7, 16e-9, Some(1e-8)) > without);
    }

    #[test]
    fn reverse_or_no_current_gives_no_hci() {
        let prefactors = HciPrefactors { THCI1: 0.0, THCI2: 1e-15 };
        assert_eq!(prefactor(&set(), prefactors, &on(0.7, 0.0), 2e-7, 16e-9, None), 0.0);
        assert_eq!(prefactor(&set(), prefactors, &on(0.7, -1e-5), 2e-7, 16e-9, None), 0.0);
        assert!(prefactor(&set(), prefactors, &on(0.7, 1e-9), 2e-7, 16e-9, None) > 0.0);
    }
}
