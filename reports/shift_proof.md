# Threshold-shift knob

Written by `ubage shift-proof` at commit e59b517. An aged device gets `delvtrand = -ΔVth`, which BSIM-CMG takes as an instance parameter. Each device model below is a lone device of 3 fins at L = 20 nm, written by the netlist writer with each requested shift and swept in ngspice from Vgs = 0 to 0.7 V in 1 mV steps at |Vds| = 50 mV and 25 °C. Its threshold is the gate voltage where the drain current reaches 100 nA × nfin × Weff / Leff, with Weff (per fin) and Leff from the model's operating point, found by linear interpolation between samples. The measured shift must equal the request within 2 mV.

## Knob discovery

Before the proof, `delvtrand` is set to 0.03 on each model and must move the threshold by more than 2 mV.

| device | threshold moved by |
|---|---|
| nmos_rvt | -30.000 mV |
| nmos_lvt | -30.000 mV |
| nmos_slvt | -30.000 mV |
| pmos_rvt | -30.000 mV |
| pmos_lvt | -30.000 mV |
| pmos_slvt | -30.000 mV |

## Criterion current

| device | Weff per fin | Leff | criterion current | fresh threshold |
|---|---|---|---|---|
| nmos_rvt | 70.5 nm | 25.0 nm | 846.0 nA | 294.22 mV |
| nmos_lvt | 70.5 nm | 25.0 nm | 846.0 nA | 226.09 mV |
| nmos_slvt | 70.5 nm | 25.0 nm | 846.0 nA | 163.84 mV |
| pmos_rvt | 70.5 nm | 26.0 nm | 813.5 nA | 289.23 mV |
| pmos_lvt | 70.5 nm | 26.0 nm | 813.5 nA | 228.85 mV |
| pmos_slvt | 70.5 nm | 26.0 nm | 813.5 nA | 167.36 mV |

## Shifts

The last column is the shift of the model's own `vth` at Vgs = 0 and the same |Vds|, a second reading of the same knob.

| device | request | measured shift | error | verdict | shift of the model's vth |
|---|---|---|---|---|---|
| nmos_rvt | 10 mV | 10.0000 mV | +8.67e-18 V | pass | 10.0000 mV |
| nmos_rvt | 20 mV | 20.0000 mV | +1.73e-17 V | pass | 20.0000 mV |
| nmos_rvt | 30 mV | 30.0000 mV | -2.07e-10 V | pass | 30.0000 mV |
| nmos_rvt | 40 mV | 40.0000 mV | -2.07e-10 V | pass | 40.0000 mV |
| nmos_rvt | 50 mV | 50.0000 mV | -2.07e-10 V | pass | 50.0000 mV |
| nmos_rvt | 60 mV | 60.0000 mV | -2.07e-10 V | pass | 60.0000 mV |
| nmos_lvt | 10 mV | 10.0000 mV | -1.91e-17 V | pass | 10.0000 mV |
| nmos_lvt | 20 mV | 20.0000 mV | -1.04e-17 V | pass | 20.0000 mV |
| nmos_lvt | 30 mV | 30.0000 mV | +0.00e0 V | pass | 30.0000 mV |
| nmos_lvt | 40 mV | 40.0000 mV | +6.94e-18 V | pass | 40.0000 mV |
| nmos_lvt | 50 mV | 50.0000 mV | -2.32e-11 V | pass | 50.0000 mV |
| nmos_lvt | 60 mV | 60.0000 mV | -2.60e-10 V | pass | 60.0000 mV |
| nmos_slvt | 10 mV | 10.0000 mV | -1.91e-17 V | pass | 10.0000 mV |
| nmos_slvt | 20 mV | 20.0000 mV | -1.04e-17 V | pass | 20.0000 mV |
| nmos_slvt | 30 mV | 30.0000 mV | +0.00e0 V | pass | 30.0000 mV |
| nmos_slvt | 40 mV | 40.0000 mV | -2.08e-17 V | pass | 40.0000 mV |
| nmos_slvt | 50 mV | 50.0000 mV | -1.39e-17 V | pass | 50.0000 mV |
| nmos_slvt | 60 mV | 60.0000 mV | +0.00e0 V | pass | 60.0000 mV |
| pmos_rvt | 10 mV | 10.0000 mV | +5.90e-10 V | pass | 10.0000 mV |
| pmos_rvt | 20 mV | 20.0000 mV | +9.54e-10 V | pass | 20.0000 mV |
| pmos_rvt | 30 mV | 30.0000 mV | +6.67e-10 V | pass | 30.0000 mV |
| pmos_rvt | 40 mV | 40.0000 mV | +1.28e-9 V | pass | 40.0000 mV |
| pmos_rvt | 50 mV | 50.0000 mV | +1.03e-9 V | pass | 50.0000 mV |
| pmos_rvt | 60 mV | 60.0000 mV | +1.03e-9 V | pass | 60.0000 mV |
| pmos_lvt | 10 mV | 10.0000 mV | +7.00e-10 V | pass | 10.0000 mV |
| pmos_lvt | 20 mV | 20.0000 mV | +1.03e-9 V | pass | 20.0000 mV |
| pmos_lvt | 30 mV | 30.0000 mV | +1.07e-9 V | pass | 30.0000 mV |
| pmos_lvt | 40 mV | 40.0000 mV | +1.63e-9 V | pass | 40.0000 mV |
| pmos_lvt | 50 mV | 50.0000 mV | +2.19e-9 V | pass | 50.0000 mV |
| pmos_lvt | 60 mV | 60.0000 mV | +2.29e-9 V | pass | 60.0000 mV |
| pmos_slvt | 10 mV | 10.0000 mV | +6.41e-10 V | pass | 10.0000 mV |
| pmos_slvt | 20 mV | 20.0000 mV | +1.62e-9 V | pass | 20.0000 mV |
| pmos_slvt | 30 mV | 30.0000 mV | +2.17e-9 V | pass | 30.0000 mV |
| pmos_slvt | 40 mV | 40.0000 mV | +3.04e-9 V | pass | 40.0000 mV |
| pmos_slvt | 50 mV | 50.0000 mV | +3.77e-9 V | pass | 50.0000 mV |
| pmos_slvt | 60 mV | 60.0000 mV | +4.10e-9 V | pass | 60.0000 mV |

| device | largest error over its six requests |
|---|---|
| nmos_rvt | -2.07e-10 V |
| nmos_lvt | -2.60e-10 V |
| nmos_slvt | -2.08e-17 V |
| pmos_rvt | +1.28e-9 V |
| pmos_lvt | +2.29e-9 V |
| pmos_slvt | +4.10e-9 V |

36 of 36 requests are within 2 mV. The proof's sweeps took 42 ngspice runs (6 from the cache) and 1.56 s of ngspice CPU time.

## Impact-ionisation probe

`ubage probe-iii` reads the model's operating-point value `iii` of each model at |Vgs| = |Vds| = 0.7 V.

| device | iii | ids | iii is zero |
|---|---|---|---|
| nmos_rvt | 0.000e0 A | 1.076e-4 A | yes |
| nmos_lvt | 0.000e0 A | 1.300e-4 A | yes |
| nmos_slvt | 0.000e0 A | 1.474e-4 A | yes |
| pmos_rvt | 0.000e0 A | -9.558e-5 A | yes |
| pmos_lvt | 0.000e0 A | -1.168e-4 A | yes |
| pmos_slvt | 0.000e0 A | -1.342e-4 A | yes |

Every model reads zero. The HCI model therefore drops the THCI1 term, which needs the substrate current, and uses the THCI2 term alone.
