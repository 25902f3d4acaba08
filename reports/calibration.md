# Calibration of the aging model

The coefficient set in `aging/coefficients.toml` is assumed. There is no aging data for ASAP7 and the MOSRA paper gives no coefficients, so we declare one set and fix its absolute scale with one calibration. The reference device is pmos_rvt with 3 fins at L = 20 nm, held at Vgs = -0.7 V and Vds = 0 V at 25 °C. After 10 years under the stepped extrapolation it must lose 10 % of its Idsat, read at |Vgs| = |Vds| = 0.7 V.

`ubage calibrate` first finds the shift that costs that loss, by 24 halvings of `delvtrand` in ngspice. The NBTI interface-trap and oxide-trap prefactors are then set so that, at the device's fresh bias, each term alone gives its declared share of one common scale one-shot at the age. The scale is found by 24 halvings until the stepped extrapolation (6 log-spaced steps from 1e-4 of the age, each step a stress transient of the device with the shifts reached so far) gives the bisected shift. PBTI prefactors are declared as ratios to the NBTI ones and HCI prefactors as ratios to the scale.

Each BTI term is scaled by its recovery factor TTD0 · exp(−TDCD · g). The paper calls g only a measure of the duty cycle, and we declare g = 1 − duty, the share of the period out of stress, so that DC stress keeps TTD0 and a positive TDCD lowers the degradation. The reference device is under DC stress (g = 0), so its recovery factor is TTD0.

The figures below come from one run at commit ddd3039: `ubage calibrate --check` (146 ngspice runs, 24 from the cache, 2.3 s of ngspice CPU, 6.1 s of wall time on 2 workers), then `scripts/recompute_shifts.py reference` and `tests/hand_decks.py`.

| figure | value | made by |
|---|---|---|
| bisected shift | 31.680 mV | `ubage calibrate`, `decks/idsat.sp` |
| Idsat loss at the bisected shift | 10.0000 % | `ubage calibrate`, `decks/idsat.sp` |
| common scale | 33.404 mV | `ubage calibrate` |
| declared split, interface and oxide | 60 % and 40 % of the one-shot shift at the fresh bias | `aging/coefficients.toml` |
| split reached, stepped at the age | 58.8 % and 41.2 % | `ubage calibrate` |
| ten-year shift, one-shot | 33.404 mV (numpy 33.404 mV, -0.0000 %) | `ubage calibrate`, `scripts/recompute_shifts.py` |
| ten-year shift, stepped | 31.680 mV (numpy 31.680 mV, -0.0000 % from the bisected shift) | `ubage calibrate`, `scripts/recompute_shifts.py` |
| Idsat loss at the stepped shift, hand deck | 10.0000 % (9.557880e-5 A fresh, 8.602090e-5 A shifted) | `tests/hand_decks.py`, `tests/cases/hand_reference_loss.sp` |
| method-2 loss, nmos_lvt with 2 fins at the one-shot shift | 7.6561 % (`ids0mult` 0.923439); hand deck 7.6561 % | `ubage calibrate`, `decks/idsat.sp`; `tests/cases/hand_method2_loss.sp` |
| HCI | `iii` reads zero on nmos_rvt, nmos_lvt, nmos_slvt, pmos_rvt, pmos_lvt, pmos_slvt, so the THCI1 term is dropped and THCI2 is used alone | `ubage calibrate`, `decks/iii.sp` |

The one-shot shift is larger than the stepped one because a degraded device sees less overdrive. At this scale the stepped shift is 94.8 % of the one-shot one, so a calibration on the one-shot law would leave the stepped reference device about 5.2 % short of its shift. The reference device carries no HCI, because no current flows at Vds = 0, so this calibration does not exercise the HCI or PBTI prefactors.
