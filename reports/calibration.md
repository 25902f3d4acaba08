# Calibration of the aging model

The coefficient set in `aging/coefficients.toml` is assumed. There is no aging data for ASAP7 and the MOSRA paper gives no coefficients, so we declare one set and fix its absolute scale with one calibration. The reference device is pmos_rvt with 3 fins at L = 20 nm, held at Vgs = -0.7 V and Vds = 0 V at 25 °C. After 10 years under the stepped extrapolation it must lose 10 % of its Idsat, read at |Vgs| = |Vds| = 0.7 V.

`ubage calibrate` first finds the shift that costs that loss, by 24 halvings of `delvtrand` in ngspice. The NBTI interface-trap and oxide-trap prefactors are then set so that, at the device's fresh bias, each term alone gives its declared share of one common scale one-shot at the age. The scale is found by 24 halvings until the stepped extrapolation (6 log-spaced steps from 1e-4 of the age, each step a stress transient of the device with the shifts reached so far) gives the bisected shift. PBTI prefactors are declared as ratios to the NBTI ones and HCI prefactors as ratios to the scale.

Each BTI term is scaled by its recovery factor TTD0 · exp(−TDCD · g). The paper calls g only a measure of the duty cycle, and we declare g = 1 − duty, the share of the period out of stress, so that DC stress keeps TTD0 and a positive TDCD lowers the degradation. The reference device is under DC stress (g = 0), so its recovery factor is TTD0.

The figures below come from one run at commit 1f1aacf: `ubage calibrate --check` (152 ngspice runs, 18 from the cache, 1.6 s of ngspice CPU, 2.5 s of wall time on 2 workers), then `scripts/recompute_shifts.py reference` and `tests/hand_decks.py`.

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

## Step count of the stepped extrapolation

The stepped extrapolation takes 6 log-spaced steps (`[extrapolation] steps` of the coefficient file). With the stress rate S held fixed the equivalent-time step is exact, so the count matters only through the shifts' feedback on the stress, which each step takes from the start of its span. We age the reference device (pmos_rvt) and AOI22xp5_ASAP7_75t_R again at other step counts with the committed calibration's prefactors held, because a calibration at another count would bring the reference device to the bisected shift by construction, and compare each device's ten-year stepped shift with its value at 24 steps. The file's count stands when every such difference is within 0.5 % of the 24-step value. Otherwise the count goes up to the least value that meets 0.5 %, and the calibration and the shifts are made again with it.

The figures come from `build/reports/resolution_steps.json`, written at commit 1f1aacf on 2 workers by

    ubage resolution --out build --jobs 2 --flavour R --step-caps 1,5 --cap-cells AOI22xp5,BUFx8 --steps 8,10,11,12,14,16,24 --step-cells AOI22xp5 --coefficients aging/coefficients.toml --calibration aging/calibration.toml --workload aging/workload.toml --summary build/reports/resolution_steps.json

At the file's 6 steps the reference device reaches 31.680 mV, the committed stepped shift within one part in a million. Each entry is the largest difference over the cell's devices in percent of the 24-step value, with the difference and that value in mV.

| steps | reference device (pmos_rvt) | AOI22xp5_ASAP7_75t_R | largest | meets 0.5 % |
|---|---|---|---|---|
| 6 | +1.264 % (+0.395 mV of 31.284 mV) at N1 (M1) | +0.854 % (+0.180 mV of 21.040 mV) at N5 (M5) | +1.264 % | no |
| 8 | +0.781 % (+0.244 mV of 31.284 mV) at N1 (M1) | +0.530 % (+0.111 mV of 21.040 mV) at N5 (M5) | +0.781 % | no |
| 10 | +0.520 % (+0.163 mV of 31.284 mV) at N1 (M1) | +0.354 % (+0.074 mV of 21.040 mV) at N5 (M5) | +0.520 % | no |
| 11 | +0.431 % (+0.135 mV of 31.284 mV) at N1 (M1) | +0.293 % (+0.062 mV of 21.040 mV) at N5 (M5) | +0.431 % | yes |
| 12 | +0.359 % (+0.112 mV of 31.284 mV) at N1 (M1) | +0.244 % (+0.051 mV of 21.040 mV) at N5 (M5) | +0.359 % | yes |
| 14 | +0.250 % (+0.078 mV of 31.284 mV) at N1 (M1) | +0.171 % (+0.036 mV of 21.040 mV) at N5 (M5) | +0.250 % | yes |
| 16 | +0.172 % (+0.054 mV of 31.284 mV) at N1 (M1) | +0.117 % (+0.025 mV of 21.040 mV) at N5 (M5) | +0.172 % | yes |

The file's 6 steps do not stand. Their largest difference is +1.264 % at the reference device, past 0.5 %. The least count run that meets it is 11.

| variant | folder | stress runs started | from the cache | Idsat runs started | from the cache | ngspice CPU |
|---|---|---|---|---|---|---|
| 6 steps | `build/resolution/steps/6` | 0 | 13 | 0 | 23 | 0.0 s |
| 8 steps | `build/resolution/steps/8` | 12 | 5 | 8 | 15 | 3.7 s |
| 10 steps | `build/resolution/steps/10` | 16 | 5 | 8 | 15 | 5.4 s |
| 11 steps | `build/resolution/steps/11` | 18 | 5 | 8 | 15 | 5.9 s |
| 12 steps | `build/resolution/steps/12` | 20 | 5 | 8 | 15 | 6.7 s |
| 14 steps | `build/resolution/steps/14` | 24 | 5 | 8 | 15 | 7.7 s |
| 16 steps | `build/resolution/steps/16` | 28 | 5 | 8 | 15 | 8.0 s |
| 24 steps | `build/resolution/steps/24` | 0 | 49 | 0 | 23 | 0.0 s |
