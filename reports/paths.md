# Path bench stages

Written by `scripts/path_stages.py` at commit dc3c59b, with the command

    scripts/path_stages.py --causes --jobs 2 --out reports/paths.md

Each chain of a path bench was run in ngspice on the view's netlists with its own stimulus and load, and timed in OpenSTA on the view's candidate library with `report_checks -fields {slew cap input_pins}`. A stage's delay runs from its input's crossing of the input threshold to its output's crossing of the output threshold, and its slew is that of its output between the slew thresholds, all read from the library's header. The worst stage is the one whose OpenSTA delay lies farthest from ngspice's.

Every stage's OpenSTA delay, and the slew of the arc it takes, was computed again from the library's own table at OpenSTA's input slew and load, interpolated as OpenSTA does, and must agree within 0.001 ps. The largest difference in this run was 0.000011 ps. OpenSTA gives a pin the largest slew of the arcs into it that its delay calculation runs, which include an arc whose `when` a tied side input makes false, so the pin's slew, which the next stage reads, can exceed that of the arc the path takes.

The load in OpenSTA is the next stage's pin capacitance, or the bench's load after the last stage. In ngspice the charge into the next stage's input pin was integrated over the whole edge and divided by the swing (whole edge), and up to the crossing of the output threshold and divided by the swing up to it (to threshold). The 0 V sources that carry this charge change the simulator's time steps, so ngspice's delay over a path can differ from that of the bench's own deck in the last digit shown.

## Libraries

Each library is named with the first 16 hex digits of its SHA-256, which tell the build it came from.

| chain | view | library | SHA-256 |
|---|---|---|---|
| path_R | tt | `build/candidate/tt/ubage_asap7_R_tt.lib` | 46b78889b71cf3bc |
| path_L | tt | `build/candidate/tt/ubage_asap7_L_tt.lib` | 0eb779e52ef54f1e |
| path_SL | tt | `build/candidate/tt/ubage_asap7_SL_tt.lib` | af901b0293c8d8d2 |
| path_R | tt_eol_dc | `build/candidate/tt_eol_dc/ubage_asap7_R_tt_eol_dc.lib` | 5cf589af0f6c735d |
| path_R | tt_eol_ids | `build/candidate/tt_eol_ids/ubage_asap7_R_tt_eol_ids.lib` | f4c6a996f04222c5 |
| path_R | tt_eol_step | `build/candidate/tt_eol_step/ubage_asap7_R_tt_eol_step.lib` | 3921f0f1fd24e009 |
| path_L | tt_eol_step | `build/candidate/tt_eol_step/ubage_asap7_L_tt_eol_step.lib` | 49b1bde22bc8ade3 |
| path_SL | tt_eol_step | `build/candidate/tt_eol_step/ubage_asap7_SL_tt_eol_step.lib` | e37372b4bcb3fe16 |
| path_R | tt_eol_vth | `build/candidate/tt_eol_vth/ubage_asap7_R_tt_eol_vth.lib` | e8c03087ee9cd070 |

## Paths

| chain | view | input | ngspice (ps) | OpenSTA (ps) | error | worst stage | its difference (ps) |
|---|---|---|---|---|---|---|---|
| path_R | tt | rise | 149.05 | 153.55 | +3.02 % | X4 OAI21xp5_ASAP7_75t_R | +1.59 |
| path_R | tt | fall | 148.44 | 160.12 | +7.86 % | X3 AOI22xp5_ASAP7_75t_R | +3.27 |
| path_L | tt | rise | 117.83 | 122.97 | +4.36 % | X7 NAND2xp5_ASAP7_75t_L | +1.54 |
| path_L | tt | fall | 116.66 | 125.99 | +8.01 % | X3 AOI22xp5_ASAP7_75t_L | +2.81 |
| path_SL | tt | rise | 99.32 | 104.58 | +5.30 % | X7 NAND2xp5_ASAP7_75t_SL | +1.57 |
| path_SL | tt | fall | 97.88 | 105.70 | +7.99 % | X3 AOI22xp5_ASAP7_75t_SL | +2.52 |
| path_R | tt_eol_dc | rise | 163.70 | 167.66 | +2.42 % | X4 OAI21xp5_ASAP7_75t_R | +1.73 |
| path_R | tt_eol_dc | fall | 162.90 | 175.36 | +7.64 % | X7 NAND2xp5_ASAP7_75t_R | +3.55 |
| path_R | tt_eol_ids | rise | 156.71 | 161.32 | +2.94 % | X4 OAI21xp5_ASAP7_75t_R | +1.68 |
| path_R | tt_eol_ids | fall | 155.40 | 167.72 | +7.93 % | X3 AOI22xp5_ASAP7_75t_R | +3.49 |
| path_R | tt_eol_step | rise | 157.91 | 162.08 | +2.64 % | X4 OAI21xp5_ASAP7_75t_R | +1.66 |
| path_R | tt_eol_step | fall | 156.66 | 168.76 | +7.72 % | X7 NAND2xp5_ASAP7_75t_R | +3.41 |
| path_L | tt_eol_step | rise | 124.62 | 129.60 | +4.00 % | X7 NAND2xp5_ASAP7_75t_L | +1.53 |
| path_L | tt_eol_step | fall | 123.04 | 132.80 | +7.94 % | X3 AOI22xp5_ASAP7_75t_L | +2.94 |
| path_SL | tt_eol_step | rise | 104.51 | 109.75 | +5.02 % | X7 NAND2xp5_ASAP7_75t_SL | +1.56 |
| path_SL | tt_eol_step | fall | 102.79 | 110.82 | +7.82 % | X3 AOI22xp5_ASAP7_75t_SL | +2.63 |
| path_R | tt_eol_vth | rise | 158.25 | 162.40 | +2.62 % | X4 OAI21xp5_ASAP7_75t_R | +1.66 |
| path_R | tt_eol_vth | fall | 156.96 | 169.08 | +7.72 % | X7 NAND2xp5_ASAP7_75t_R | +3.42 |

## Stages

| chain | view | input | stage | cell | arc | delay ngspice (ps) | delay OpenSTA (ps) | difference (ps) | slew ngspice (ps) | slew OpenSTA (ps) | slew of OpenSTA's arc (ps) | load OpenSTA (fF) | load whole edge (fF) | load to threshold (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| path_R | tt | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 9.95 | 11.13 | +1.18 | 9.73 | 10.29 | 10.29 | 0.507 | 0.508 | 0.352 |
| path_R | tt | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 9.41 | 10.14 | +0.73 | 12.15 | 11.66 | 11.66 | 0.504 | 0.506 | 0.424 |
| path_R | tt | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 11.54 | 11.86 | +0.32 | 14.49 | 15.51 | 15.51 | 0.538 | 0.545 | 0.411 |
| path_R | tt | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 12.26 | 13.84 | +1.59 | 16.43 | 17.39 | 17.39 | 0.586 | 0.586 | 0.400 |
| path_R | tt | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 14.63 | 15.98 | +1.35 | 22.00 | 20.11 | 20.11 | 0.940 | 0.953 | 0.827 |
| path_R | tt | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 25.16 | 24.04 | -1.12 | 13.06 | 15.36 | 13.36 | 0.476 | 0.481 | 0.393 |
| path_R | tt | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 12.46 | 13.99 | +1.54 | 16.49 | 17.02 | 17.02 | 0.840 | 0.840 | 0.621 |
| path_R | tt | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 53.65 | 52.55 | -1.10 | 65.31 | 65.25 | 65.25 | 50.000 | - | - |
| path_R | tt | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 10.89 | 12.34 | +1.45 | 11.17 | 12.23 | 12.23 | 0.508 | 0.508 | 0.332 |
| path_R | tt | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 11.81 | 12.71 | +0.90 | 17.54 | 17.23 | 17.23 | 0.495 | 0.501 | 0.432 |
| path_R | tt | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 13.13 | 16.40 | +3.27 | 15.80 | 19.66 | 19.66 | 0.538 | 0.540 | 0.421 |
| path_R | tt | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 11.63 | 13.67 | +2.04 | 13.49 | 15.03 | 15.03 | 0.585 | 0.586 | 0.406 |
| path_R | tt | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 17.56 | 18.66 | +1.10 | 27.84 | 26.84 | 26.84 | 0.954 | 0.948 | 0.795 |
| path_R | tt | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 20.46 | 21.30 | +0.84 | 10.53 | 19.17 | 10.51 | 0.489 | 0.481 | 0.340 |
| path_R | tt | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.18 | 13.39 | +3.21 | 12.99 | 15.21 | 15.21 | 0.838 | 0.840 | 0.621 |
| path_R | tt | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 52.79 | 51.65 | -1.13 | 53.28 | 53.16 | 53.16 | 50.000 | - | - |
| path_L | tt | rise | X1 | INVx1_ASAP7_75t_L | A rise to Y fall | 6.90 | 7.91 | +1.01 | 9.87 | 10.36 | 10.36 | 0.527 | 0.528 | 0.370 |
| path_L | tt | rise | X2 | NAND3xp33_ASAP7_75t_L | A fall to Y rise | 7.88 | 8.62 | +0.74 | 10.82 | 10.58 | 10.58 | 0.529 | 0.532 | 0.456 |
| path_L | tt | rise | X3 | AOI22xp5_ASAP7_75t_L | A1 rise to Y fall | 8.89 | 9.27 | +0.38 | 13.25 | 14.04 | 14.04 | 0.563 | 0.568 | 0.440 |
| path_L | tt | rise | X4 | OAI21xp5_ASAP7_75t_L | A1 fall to Y rise | 9.45 | 10.81 | +1.36 | 14.83 | 15.29 | 15.29 | 0.609 | 0.609 | 0.413 |
| path_L | tt | rise | X5 | MAJIxp5_ASAP7_75t_L | A rise to Y fall | 11.84 | 12.73 | +0.89 | 19.78 | 18.26 | 18.26 | 0.990 | 1.000 | 0.881 |
| path_L | tt | rise | X6 | XNOR2xp5_ASAP7_75t_L | A fall to Y fall | 19.25 | 19.14 | -0.11 | 11.80 | 14.09 | 11.81 | 0.500 | 0.505 | 0.411 |
| path_L | tt | rise | X7 | NAND2xp5_ASAP7_75t_L | A fall to Y rise | 9.99 | 11.53 | +1.54 | 15.16 | 15.52 | 15.52 | 0.870 | 0.870 | 0.647 |
| path_L | tt | rise | X8 | BUFx8_ASAP7_75t_L | A rise to Y rise | 43.63 | 42.96 | -0.67 | 56.11 | 56.07 | 56.07 | 50.000 | - | - |
| path_L | tt | fall | X1 | INVx1_ASAP7_75t_L | A fall to Y rise | 8.31 | 9.57 | +1.26 | 10.75 | 11.70 | 11.70 | 0.527 | 0.528 | 0.344 |
| path_L | tt | fall | X2 | NAND3xp33_ASAP7_75t_L | A rise to Y fall | 9.34 | 10.12 | +0.79 | 15.81 | 15.55 | 15.55 | 0.524 | 0.530 | 0.458 |
| path_L | tt | fall | X3 | AOI22xp5_ASAP7_75t_L | A1 fall to Y rise | 10.17 | 12.98 | +2.81 | 14.46 | 17.74 | 17.74 | 0.564 | 0.566 | 0.436 |
| path_L | tt | fall | X4 | OAI21xp5_ASAP7_75t_L | A1 rise to Y fall | 9.01 | 10.64 | +1.63 | 12.29 | 14.00 | 14.00 | 0.608 | 0.609 | 0.421 |
| path_L | tt | fall | X5 | MAJIxp5_ASAP7_75t_L | A fall to Y rise | 14.44 | 15.23 | +0.79 | 24.42 | 23.82 | 23.82 | 0.999 | 0.998 | 0.868 |
| path_L | tt | fall | X6 | XNOR2xp5_ASAP7_75t_L | A rise to Y rise | 15.01 | 15.63 | +0.62 | 9.31 | 17.23 | 9.27 | 0.509 | 0.505 | 0.367 |
| path_L | tt | fall | X7 | NAND2xp5_ASAP7_75t_L | A rise to Y fall | 7.86 | 9.94 | +2.07 | 11.72 | 13.81 | 13.81 | 0.869 | 0.870 | 0.649 |
| path_L | tt | fall | X8 | BUFx8_ASAP7_75t_L | A fall to Y fall | 42.51 | 41.89 | -0.62 | 46.12 | 46.02 | 46.02 | 50.000 | - | - |
| path_SL | tt | rise | X1 | INVx1_ASAP7_75t_SL | A rise to Y fall | 5.18 | 5.96 | +0.78 | 10.74 | 10.90 | 10.90 | 0.546 | 0.547 | 0.393 |
| path_SL | tt | rise | X2 | NAND3xp33_ASAP7_75t_SL | A fall to Y rise | 6.90 | 7.67 | +0.77 | 10.07 | 10.16 | 10.16 | 0.555 | 0.557 | 0.492 |
| path_SL | tt | rise | X3 | AOI22xp5_ASAP7_75t_SL | A1 rise to Y fall | 7.35 | 7.75 | +0.40 | 12.94 | 13.60 | 13.60 | 0.589 | 0.591 | 0.475 |
| path_SL | tt | rise | X4 | OAI21xp5_ASAP7_75t_SL | A1 fall to Y rise | 7.73 | 8.94 | +1.20 | 13.71 | 14.21 | 14.21 | 0.632 | 0.632 | 0.428 |
| path_SL | tt | rise | X5 | MAJIxp5_ASAP7_75t_SL | A rise to Y fall | 10.22 | 10.84 | +0.62 | 18.72 | 17.49 | 17.49 | 1.040 | 1.046 | 0.927 |
| path_SL | tt | rise | X6 | XNOR2xp5_ASAP7_75t_SL | A fall to Y fall | 15.91 | 16.24 | +0.33 | 11.34 | 14.13 | 11.25 | 0.524 | 0.528 | 0.428 |
| path_SL | tt | rise | X7 | NAND2xp5_ASAP7_75t_SL | A fall to Y rise | 8.51 | 10.08 | +1.57 | 14.44 | 14.98 | 14.98 | 0.901 | 0.901 | 0.677 |
| path_SL | tt | rise | X8 | BUFx8_ASAP7_75t_SL | A rise to Y rise | 37.52 | 37.10 | -0.41 | 50.62 | 50.59 | 50.59 | 50.000 | - | - |
| path_SL | tt | fall | X1 | INVx1_ASAP7_75t_SL | A fall to Y rise | 6.97 | 7.97 | +1.00 | 11.00 | 11.79 | 11.79 | 0.547 | 0.547 | 0.357 |
| path_SL | tt | fall | X2 | NAND3xp33_ASAP7_75t_SL | A rise to Y fall | 7.88 | 8.70 | +0.83 | 15.17 | 15.02 | 15.02 | 0.553 | 0.557 | 0.489 |
| path_SL | tt | fall | X3 | AOI22xp5_ASAP7_75t_SL | A1 fall to Y rise | 8.25 | 10.78 | +2.52 | 14.02 | 16.94 | 16.94 | 0.590 | 0.591 | 0.452 |
| path_SL | tt | fall | X4 | OAI21xp5_ASAP7_75t_SL | A1 rise to Y fall | 7.49 | 8.83 | +1.35 | 12.05 | 13.88 | 13.88 | 0.631 | 0.632 | 0.436 |
| path_SL | tt | fall | X5 | MAJIxp5_ASAP7_75t_SL | A fall to Y rise | 12.48 | 13.17 | +0.70 | 22.58 | 22.25 | 22.25 | 1.045 | 1.046 | 0.934 |
| path_SL | tt | fall | X6 | XNOR2xp5_ASAP7_75t_SL | A rise to Y rise | 11.96 | 12.26 | +0.30 | 8.67 | 16.45 | 8.64 | 0.529 | 0.528 | 0.409 |
| path_SL | tt | fall | X7 | NAND2xp5_ASAP7_75t_SL | A rise to Y fall | 6.45 | 7.87 | +1.42 | 11.22 | 13.42 | 13.42 | 0.899 | 0.901 | 0.677 |
| path_SL | tt | fall | X8 | BUFx8_ASAP7_75t_SL | A fall to Y fall | 36.41 | 36.11 | -0.30 | 42.30 | 42.21 | 42.21 | 50.000 | - | - |
| path_R | tt_eol_dc | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 10.83 | 12.03 | +1.21 | 9.54 | 10.20 | 10.20 | 0.500 | 0.501 | 0.345 |
| path_R | tt_eol_dc | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 10.36 | 11.08 | +0.72 | 13.05 | 12.47 | 12.47 | 0.493 | 0.495 | 0.416 |
| path_R | tt_eol_dc | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 12.25 | 12.56 | +0.31 | 14.58 | 15.75 | 15.75 | 0.527 | 0.536 | 0.401 |
| path_R | tt_eol_dc | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 13.92 | 15.64 | +1.73 | 17.66 | 18.74 | 18.74 | 0.577 | 0.577 | 0.395 |
| path_R | tt_eol_dc | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 15.57 | 17.01 | +1.44 | 22.31 | 20.51 | 20.51 | 0.922 | 0.936 | 0.809 |
| path_R | tt_eol_dc | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 27.87 | 26.22 | -1.65 | 13.35 | 15.73 | 13.81 | 0.468 | 0.473 | 0.387 |
| path_R | tt_eol_dc | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 13.94 | 15.46 | +1.51 | 17.58 | 18.06 | 18.06 | 0.827 | 0.827 | 0.612 |
| path_R | tt_eol_dc | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 58.96 | 57.66 | -1.30 | 71.02 | 70.95 | 70.95 | 50.000 | - | - |
| path_R | tt_eol_dc | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 12.66 | 14.11 | +1.45 | 11.06 | 12.12 | 12.12 | 0.501 | 0.501 | 0.326 |
| path_R | tt_eol_dc | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 12.37 | 13.31 | +0.94 | 17.78 | 17.52 | 17.52 | 0.483 | 0.489 | 0.423 |
| path_R | tt_eol_dc | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 14.92 | 18.47 | +3.54 | 16.80 | 21.10 | 21.10 | 0.527 | 0.530 | 0.414 |
| path_R | tt_eol_dc | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 12.40 | 14.65 | +2.25 | 13.70 | 15.34 | 15.34 | 0.576 | 0.577 | 0.400 |
| path_R | tt_eol_dc | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 19.69 | 20.89 | +1.20 | 30.12 | 28.77 | 28.77 | 0.935 | 0.930 | 0.778 |
| path_R | tt_eol_dc | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 22.76 | 23.69 | +0.93 | 11.27 | 20.52 | 11.28 | 0.481 | 0.472 | 0.334 |
| path_R | tt_eol_dc | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.88 | 14.43 | +3.55 | 13.16 | 15.59 | 15.59 | 0.825 | 0.827 | 0.610 |
| path_R | tt_eol_dc | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 57.23 | 55.82 | -1.41 | 55.64 | 55.51 | 55.51 | 50.000 | - | - |
| path_R | tt_eol_ids | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 10.15 | 11.35 | +1.20 | 9.85 | 10.44 | 10.44 | 0.507 | 0.508 | 0.351 |
| path_R | tt_eol_ids | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 9.96 | 10.70 | +0.74 | 12.99 | 12.50 | 12.50 | 0.504 | 0.506 | 0.425 |
| path_R | tt_eol_ids | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 11.98 | 12.31 | +0.33 | 14.91 | 15.99 | 15.99 | 0.538 | 0.545 | 0.411 |
| path_R | tt_eol_ids | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 12.99 | 14.66 | +1.68 | 17.64 | 18.54 | 18.54 | 0.586 | 0.586 | 0.400 |
| path_R | tt_eol_ids | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 15.23 | 16.62 | +1.40 | 22.66 | 20.73 | 20.73 | 0.940 | 0.953 | 0.827 |
| path_R | tt_eol_ids | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 26.43 | 25.22 | -1.21 | 13.53 | 15.97 | 13.87 | 0.476 | 0.481 | 0.393 |
| path_R | tt_eol_ids | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 13.22 | 14.86 | +1.64 | 17.68 | 18.20 | 18.20 | 0.840 | 0.840 | 0.622 |
| path_R | tt_eol_ids | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 56.76 | 55.60 | -1.17 | 69.63 | 69.57 | 69.57 | 50.000 | - | - |
| path_R | tt_eol_ids | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 11.32 | 12.81 | +1.49 | 11.57 | 12.64 | 12.64 | 0.508 | 0.508 | 0.331 |
| path_R | tt_eol_ids | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 12.13 | 13.05 | +0.92 | 17.94 | 17.66 | 17.66 | 0.495 | 0.501 | 0.432 |
| path_R | tt_eol_ids | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 13.88 | 17.37 | +3.49 | 16.87 | 20.96 | 20.96 | 0.538 | 0.540 | 0.421 |
| path_R | tt_eol_ids | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 12.09 | 14.22 | +2.13 | 13.93 | 15.58 | 15.58 | 0.585 | 0.586 | 0.406 |
| path_R | tt_eol_ids | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 18.62 | 19.80 | +1.18 | 29.70 | 28.65 | 28.65 | 0.954 | 0.948 | 0.796 |
| path_R | tt_eol_ids | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 21.37 | 22.26 | +0.89 | 11.05 | 20.36 | 11.04 | 0.488 | 0.481 | 0.340 |
| path_R | tt_eol_ids | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.52 | 13.90 | +3.38 | 13.31 | 15.67 | 15.67 | 0.838 | 0.840 | 0.621 |
| path_R | tt_eol_ids | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 55.46 | 54.30 | -1.17 | 55.28 | 55.16 | 55.16 | 50.000 | - | - |
| path_R | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 10.53 | 11.73 | +1.20 | 9.63 | 10.24 | 10.24 | 0.503 | 0.505 | 0.348 |
| path_R | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 9.99 | 10.71 | +0.72 | 12.69 | 12.15 | 12.15 | 0.498 | 0.499 | 0.419 |
| path_R | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 11.96 | 12.27 | +0.32 | 14.53 | 15.64 | 15.64 | 0.532 | 0.540 | 0.405 |
| path_R | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 13.22 | 14.88 | +1.66 | 17.11 | 18.13 | 18.13 | 0.581 | 0.581 | 0.397 |
| path_R | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 15.15 | 16.55 | +1.41 | 22.16 | 20.34 | 20.34 | 0.929 | 0.943 | 0.815 |
| path_R | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 26.83 | 25.39 | -1.44 | 13.25 | 15.60 | 13.65 | 0.471 | 0.476 | 0.389 |
| path_R | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 13.36 | 14.89 | +1.53 | 17.14 | 17.64 | 17.64 | 0.832 | 0.832 | 0.615 |
| path_R | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 56.86 | 55.64 | -1.23 | 68.71 | 68.63 | 68.63 | 50.000 | - | - |
| path_R | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 11.98 | 13.44 | +1.46 | 11.14 | 12.21 | 12.21 | 0.504 | 0.505 | 0.328 |
| path_R | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 12.02 | 12.95 | +0.94 | 17.59 | 17.33 | 17.33 | 0.488 | 0.494 | 0.426 |
| path_R | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 14.18 | 17.59 | +3.41 | 16.39 | 20.46 | 20.46 | 0.532 | 0.534 | 0.417 |
| path_R | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 12.02 | 14.17 | +2.15 | 13.59 | 15.19 | 15.19 | 0.580 | 0.581 | 0.403 |
| path_R | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 18.73 | 19.88 | +1.16 | 29.11 | 27.91 | 27.91 | 0.942 | 0.937 | 0.784 |
| path_R | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 21.67 | 22.56 | +0.88 | 10.86 | 19.81 | 10.85 | 0.484 | 0.476 | 0.336 |
| path_R | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.55 | 13.96 | +3.41 | 13.04 | 15.37 | 15.37 | 0.830 | 0.832 | 0.614 |
| path_R | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 55.52 | 54.21 | -1.31 | 54.78 | 54.66 | 54.66 | 50.000 | - | - |
| path_L | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_L | A rise to Y fall | 7.31 | 8.39 | +1.07 | 9.77 | 10.32 | 10.32 | 0.522 | 0.523 | 0.364 |
| path_L | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_L | A fall to Y rise | 8.38 | 9.10 | +0.72 | 11.20 | 10.84 | 10.84 | 0.521 | 0.524 | 0.448 |
| path_L | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_L | A1 rise to Y fall | 9.20 | 9.58 | +0.38 | 13.18 | 14.07 | 14.07 | 0.556 | 0.562 | 0.428 |
| path_L | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_L | A1 fall to Y rise | 10.25 | 11.66 | +1.40 | 15.35 | 15.77 | 15.77 | 0.603 | 0.603 | 0.410 |
| path_L | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_L | A rise to Y fall | 12.12 | 13.12 | +1.00 | 19.86 | 18.41 | 18.41 | 0.976 | 0.988 | 0.862 |
| path_L | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_L | A fall to Y fall | 20.58 | 20.22 | -0.37 | 11.88 | 14.17 | 11.97 | 0.494 | 0.499 | 0.406 |
| path_L | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_L | A fall to Y rise | 10.70 | 12.24 | +1.53 | 15.64 | 15.91 | 15.91 | 0.861 | 0.861 | 0.640 |
| path_L | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_L | A rise to Y rise | 46.06 | 45.30 | -0.76 | 58.61 | 58.55 | 58.55 | 50.000 | - | - |
| path_L | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_L | A fall to Y rise | 9.25 | 10.58 | +1.33 | 10.89 | 11.83 | 11.83 | 0.523 | 0.523 | 0.341 |
| path_L | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_L | A rise to Y fall | 9.52 | 10.32 | +0.80 | 15.77 | 15.60 | 15.60 | 0.515 | 0.521 | 0.449 |
| path_L | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_L | A1 fall to Y rise | 11.03 | 13.97 | +2.94 | 14.87 | 18.26 | 18.26 | 0.556 | 0.559 | 0.432 |
| path_L | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_L | A1 rise to Y fall | 9.28 | 10.99 | +1.71 | 12.28 | 14.06 | 14.06 | 0.602 | 0.603 | 0.417 |
| path_L | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_L | A fall to Y rise | 15.32 | 16.17 | +0.85 | 25.30 | 24.55 | 24.55 | 0.986 | 0.984 | 0.851 |
| path_L | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_L | A rise to Y rise | 15.91 | 16.55 | +0.64 | 9.54 | 17.64 | 9.49 | 0.503 | 0.499 | 0.360 |
| path_L | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_L | A rise to Y fall | 8.14 | 10.38 | +2.24 | 11.69 | 13.87 | 13.87 | 0.859 | 0.861 | 0.640 |
| path_L | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_L | A fall to Y fall | 44.58 | 43.84 | -0.75 | 47.18 | 47.08 | 47.08 | 50.000 | - | - |
| path_SL | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_SL | A rise to Y fall | 5.34 | 6.22 | +0.87 | 10.30 | 10.60 | 10.60 | 0.541 | 0.542 | 0.383 |
| path_SL | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_SL | A fall to Y rise | 7.34 | 8.07 | +0.73 | 10.34 | 10.27 | 10.27 | 0.546 | 0.548 | 0.485 |
| path_SL | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_SL | A1 rise to Y fall | 7.56 | 7.98 | +0.42 | 12.77 | 13.53 | 13.53 | 0.581 | 0.584 | 0.461 |
| path_SL | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_SL | A1 fall to Y rise | 8.38 | 9.65 | +1.27 | 14.06 | 14.50 | 14.50 | 0.625 | 0.625 | 0.424 |
| path_SL | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_SL | A rise to Y fall | 10.45 | 11.10 | +0.66 | 18.76 | 17.55 | 17.55 | 1.024 | 1.031 | 0.908 |
| path_SL | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_SL | A fall to Y fall | 16.87 | 17.11 | +0.24 | 11.36 | 13.95 | 11.30 | 0.517 | 0.521 | 0.421 |
| path_SL | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_SL | A fall to Y rise | 9.09 | 10.65 | +1.56 | 14.81 | 15.15 | 15.15 | 0.890 | 0.890 | 0.668 |
| path_SL | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_SL | A rise to Y rise | 39.48 | 38.97 | -0.51 | 52.56 | 52.52 | 52.52 | 50.000 | - | - |
| path_SL | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_SL | A fall to Y rise | 7.67 | 8.75 | +1.08 | 10.78 | 11.57 | 11.57 | 0.542 | 0.542 | 0.354 |
| path_SL | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_SL | A rise to Y fall | 7.98 | 8.77 | +0.79 | 15.06 | 14.94 | 14.94 | 0.543 | 0.548 | 0.476 |
| path_SL | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_SL | A1 fall to Y rise | 8.99 | 11.61 | +2.63 | 14.29 | 17.22 | 17.22 | 0.581 | 0.583 | 0.448 |
| path_SL | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_SL | A1 rise to Y fall | 7.66 | 9.03 | +1.37 | 11.91 | 13.79 | 13.79 | 0.624 | 0.625 | 0.430 |
| path_SL | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_SL | A fall to Y rise | 13.21 | 13.90 | +0.69 | 23.19 | 22.73 | 22.73 | 1.030 | 1.030 | 0.919 |
| path_SL | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_SL | A rise to Y rise | 12.55 | 12.91 | +0.36 | 8.81 | 16.59 | 8.78 | 0.522 | 0.521 | 0.398 |
| path_SL | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_SL | A rise to Y fall | 6.67 | 8.18 | +1.51 | 11.15 | 13.35 | 13.35 | 0.888 | 0.890 | 0.665 |
| path_SL | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_SL | A fall to Y fall | 38.06 | 37.67 | -0.39 | 43.08 | 42.98 | 42.98 | 50.000 | - | - |
| path_R | tt_eol_vth | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 10.55 | 11.75 | +1.20 | 9.62 | 10.24 | 10.24 | 0.503 | 0.505 | 0.348 |
| path_R | tt_eol_vth | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 10.02 | 10.74 | +0.72 | 12.71 | 12.17 | 12.17 | 0.497 | 0.499 | 0.419 |
| path_R | tt_eol_vth | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 11.97 | 12.28 | +0.32 | 14.52 | 15.64 | 15.64 | 0.531 | 0.540 | 0.404 |
| path_R | tt_eol_vth | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 13.27 | 14.93 | +1.66 | 17.14 | 18.16 | 18.16 | 0.581 | 0.581 | 0.397 |
| path_R | tt_eol_vth | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 15.16 | 16.57 | +1.41 | 22.16 | 20.35 | 20.35 | 0.928 | 0.942 | 0.815 |
| path_R | tt_eol_vth | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 26.90 | 25.45 | -1.45 | 13.25 | 15.61 | 13.66 | 0.471 | 0.476 | 0.389 |
| path_R | tt_eol_vth | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 13.40 | 14.93 | +1.53 | 17.17 | 17.67 | 17.67 | 0.831 | 0.832 | 0.615 |
| path_R | tt_eol_vth | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 57.00 | 55.76 | -1.23 | 68.86 | 68.79 | 68.79 | 50.000 | - | - |
| path_R | tt_eol_vth | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 12.03 | 13.49 | +1.46 | 11.13 | 12.21 | 12.21 | 0.504 | 0.505 | 0.328 |
| path_R | tt_eol_vth | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 12.02 | 12.96 | +0.94 | 17.59 | 17.33 | 17.33 | 0.488 | 0.494 | 0.426 |
| path_R | tt_eol_vth | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 14.22 | 17.64 | +3.41 | 16.42 | 20.49 | 20.49 | 0.531 | 0.534 | 0.417 |
| path_R | tt_eol_vth | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 12.03 | 14.19 | +2.16 | 13.59 | 15.19 | 15.19 | 0.580 | 0.581 | 0.403 |
| path_R | tt_eol_vth | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 18.77 | 19.94 | +1.16 | 29.16 | 27.96 | 27.96 | 0.942 | 0.936 | 0.784 |
| path_R | tt_eol_vth | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 21.71 | 22.60 | +0.88 | 10.87 | 19.83 | 10.86 | 0.483 | 0.475 | 0.336 |
| path_R | tt_eol_vth | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.56 | 13.98 | +3.42 | 13.04 | 15.37 | 15.37 | 0.830 | 0.832 | 0.614 |
| path_R | tt_eol_vth | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 55.62 | 54.30 | -1.32 | 54.82 | 54.70 | 54.70 | 50.000 | - | - |

## Causes

Every stage was run alone in ngspice, on the view's netlists, in four ways: driven by a linear ramp of OpenSTA's input slew into a capacitor of OpenSTA's load, once in each side state in which the output follows the input with the arc's sense (ramp, slowest state, and ramp, chain's state), then in the chain's side state by a ramp of the input slew that ngspice measured in the chain (ramp of chain's slew), by the chain's own input waveform into the same capacitor (chain's waveform), and by the chain's own input waveform into the rest of the chain (alone). The last must give the chain's delay within 0.1 ps, or the report is not written. The differences between the columns split OpenSTA's excess over ngspice into five terms:

| term | difference | what it measures |
|---|---|---|
| table | OpenSTA less ramp, slowest state | the table against a run of its own kind at OpenSTA's slew and load, which holds its interpolation and the edge that went before |
| side state | ramp, slowest state less ramp, chain's state | the table's slowest side state against the one the chain holds |
| input slew | ramp, chain's state less ramp of chain's slew | OpenSTA's input slew against the one in the chain |
| waveform | ramp of chain's slew less chain's waveform | a linear ramp against the chain's waveform of the same slew |
| load | chain's waveform less alone | a capacitor of the pin capacitance against the next stage itself |

| chain | view | input | stage | cell | OpenSTA (ps) | ramp, slowest state (ps) | slowest state | ramp, chain's state (ps) | chain's state | ramp of chain's slew (ps) | chain's waveform (ps) | alone (ps) | chain (ps) | table | side state | input slew | waveform | load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| path_R | tt | rise | X1 | INVx1_ASAP7_75t_R | 11.13 | 11.02 | none | 11.02 | none | 11.02 | 11.02 | 9.94 | 9.95 | +0.11 | +0.00 | +0.00 | +0.00 | +1.08 |
| path_R | tt | rise | X2 | NAND3xp33_ASAP7_75t_R | 10.14 | 10.15 | B=1 C=1 | 10.15 | B=1 C=1 | 9.98 | 9.97 | 9.41 | 9.41 | -0.00 | +0.00 | +0.17 | +0.01 | +0.56 |
| path_R | tt | rise | X3 | AOI22xp5_ASAP7_75t_R | 11.86 | 11.87 | A2=1 B1=0 B2=0 | 11.87 | A2=1 B1=0 B2=0 | 11.98 | 12.35 | 11.54 | 11.54 | -0.01 | +0.00 | -0.11 | -0.37 | +0.81 |
| path_R | tt | rise | X4 | OAI21xp5_ASAP7_75t_R | 13.84 | 13.97 | A2=0 B=1 | 13.97 | A2=0 B=1 | 13.75 | 13.91 | 12.25 | 12.26 | -0.13 | +0.00 | +0.22 | -0.16 | +1.66 |
| path_R | tt | rise | X5 | MAJIxp5_ASAP7_75t_R | 15.98 | 15.98 | B=0 C=1 | 14.85 | B=1 C=0 | 14.58 | 15.48 | 14.63 | 14.63 | -0.00 | +1.13 | +0.27 | -0.90 | +0.85 |
| path_R | tt | rise | X6 | XNOR2xp5_ASAP7_75t_R | 24.04 | 24.07 | B=1 | 24.07 | B=1 | 24.65 | 25.75 | 25.16 | 25.16 | -0.03 | +0.00 | -0.58 | -1.09 | +0.59 |
| path_R | tt | rise | X7 | NAND2xp5_ASAP7_75t_R | 13.99 | 13.99 | B=1 | 13.99 | B=1 | 13.26 | 13.98 | 12.45 | 12.46 | +0.01 | +0.00 | +0.72 | -0.72 | +1.53 |
| path_R | tt | rise | X8 | BUFx8_ASAP7_75t_R | 52.55 | 52.56 | none | 52.56 | none | 52.40 | 53.65 | 53.65 | 53.65 | -0.01 | +0.00 | +0.16 | -1.26 | +0.00 |
| path_R | tt | fall | X1 | INVx1_ASAP7_75t_R | 12.34 | 12.24 | none | 12.24 | none | 12.24 | 12.24 | 10.89 | 10.89 | +0.11 | +0.00 | +0.00 | +0.00 | +1.35 |
| path_R | tt | fall | X2 | NAND3xp33_ASAP7_75t_R | 12.71 | 12.69 | B=1 C=1 | 12.69 | B=1 C=1 | 12.43 | 12.40 | 11.81 | 11.81 | +0.02 | +0.00 | +0.26 | +0.03 | +0.60 |
| path_R | tt | fall | X3 | AOI22xp5_ASAP7_75t_R | 16.40 | 16.49 | A2=1 B1=0 B2=1 | 13.52 | A2=1 B1=0 B2=0 | 13.60 | 13.98 | 13.13 | 13.13 | -0.09 | +2.97 | -0.08 | -0.37 | +0.85 |
| path_R | tt | fall | X4 | OAI21xp5_ASAP7_75t_R | 13.67 | 13.68 | A2=0 B=1 | 13.68 | A2=0 B=1 | 12.57 | 12.93 | 11.63 | 11.63 | -0.01 | +0.00 | +1.10 | -0.36 | +1.30 |
| path_R | tt | fall | X5 | MAJIxp5_ASAP7_75t_R | 18.66 | 18.65 | B=1 C=0 | 18.65 | B=1 C=0 | 18.25 | 18.98 | 17.56 | 17.56 | +0.01 | +0.00 | +0.40 | -0.73 | +1.42 |
| path_R | tt | fall | X6 | XNOR2xp5_ASAP7_75t_R | 21.30 | 21.28 | B=1 | 21.28 | B=1 | 21.47 | 21.25 | 20.46 | 20.46 | +0.02 | +0.00 | -0.19 | +0.22 | +0.79 |
| path_R | tt | fall | X7 | NAND2xp5_ASAP7_75t_R | 13.39 | 13.25 | B=1 | 13.25 | B=1 | 11.32 | 11.56 | 10.18 | 10.18 | +0.14 | +0.00 | +1.93 | -0.24 | +1.38 |
| path_R | tt | fall | X8 | BUFx8_ASAP7_75t_R | 51.65 | 51.68 | none | 51.68 | none | 50.99 | 52.78 | 52.78 | 52.79 | -0.03 | +0.00 | +0.69 | -1.80 | +0.00 |
| path_L | tt | rise | X1 | INVx1_ASAP7_75t_L | 7.91 | 7.84 | none | 7.84 | none | 7.84 | 7.84 | 6.90 | 6.90 | +0.07 | +0.00 | +0.00 | +0.00 | +0.94 |
| path_L | tt | rise | X2 | NAND3xp33_ASAP7_75t_L | 8.62 | 8.62 | B=1 C=1 | 8.62 | B=1 C=1 | 8.50 | 8.29 | 7.88 | 7.88 | -0.00 | +0.00 | +0.13 | +0.21 | +0.42 |
| path_L | tt | rise | X3 | AOI22xp5_ASAP7_75t_L | 9.27 | 9.28 | A2=1 B1=0 B2=0 | 9.28 | A2=1 B1=0 B2=0 | 9.31 | 9.51 | 8.89 | 8.89 | -0.01 | +0.00 | -0.04 | -0.20 | +0.62 |
| path_L | tt | rise | X4 | OAI21xp5_ASAP7_75t_L | 10.81 | 10.89 | A2=0 B=1 | 10.89 | A2=0 B=1 | 10.75 | 10.86 | 9.45 | 9.45 | -0.08 | +0.00 | +0.13 | -0.10 | +1.41 |
| path_L | tt | rise | X5 | MAJIxp5_ASAP7_75t_L | 12.73 | 12.73 | B=0 C=1 | 12.04 | B=1 C=0 | 11.95 | 12.48 | 11.84 | 11.84 | +0.00 | +0.69 | +0.09 | -0.53 | +0.63 |
| path_L | tt | rise | X6 | XNOR2xp5_ASAP7_75t_L | 19.14 | 19.17 | B=1 | 19.17 | B=1 | 19.56 | 19.75 | 19.24 | 19.25 | -0.04 | +0.00 | -0.39 | -0.19 | +0.51 |
| path_L | tt | rise | X7 | NAND2xp5_ASAP7_75t_L | 11.53 | 11.52 | B=1 | 11.52 | B=1 | 10.90 | 11.26 | 9.99 | 9.99 | +0.01 | +0.00 | +0.62 | -0.36 | +1.28 |
| path_L | tt | rise | X8 | BUFx8_ASAP7_75t_L | 42.96 | 42.96 | none | 42.96 | none | 42.87 | 43.63 | 43.63 | 43.63 | -0.00 | +0.00 | +0.09 | -0.76 | +0.00 |
| path_L | tt | fall | X1 | INVx1_ASAP7_75t_L | 9.57 | 9.50 | none | 9.50 | none | 9.50 | 9.50 | 8.31 | 8.31 | +0.07 | +0.00 | +0.00 | +0.00 | +1.19 |
| path_L | tt | fall | X2 | NAND3xp33_ASAP7_75t_L | 10.12 | 10.13 | B=1 C=1 | 10.13 | B=1 C=1 | 9.94 | 9.84 | 9.34 | 9.34 | -0.01 | +0.00 | +0.20 | +0.10 | +0.50 |
| path_L | tt | fall | X3 | AOI22xp5_ASAP7_75t_L | 12.98 | 13.04 | A2=1 B1=0 B2=1 | 10.71 | A2=1 B1=0 B2=0 | 10.77 | 10.91 | 10.17 | 10.17 | -0.06 | +2.32 | -0.06 | -0.14 | +0.74 |
| path_L | tt | fall | X4 | OAI21xp5_ASAP7_75t_L | 10.64 | 10.72 | A2=0 B=1 | 10.72 | A2=0 B=1 | 9.99 | 10.11 | 9.01 | 9.01 | -0.09 | +0.00 | +0.73 | -0.12 | +1.10 |
| path_L | tt | fall | X5 | MAJIxp5_ASAP7_75t_L | 15.23 | 15.21 | B=1 C=0 | 15.21 | B=1 C=0 | 14.83 | 15.35 | 14.44 | 14.44 | +0.02 | +0.00 | +0.38 | -0.52 | +0.91 |
| path_L | tt | fall | X6 | XNOR2xp5_ASAP7_75t_L | 15.63 | 15.67 | B=1 | 15.67 | B=1 | 15.72 | 15.61 | 15.01 | 15.01 | -0.04 | +0.00 | -0.05 | +0.11 | +0.61 |
| path_L | tt | fall | X7 | NAND2xp5_ASAP7_75t_L | 9.94 | 9.97 | B=1 | 9.97 | B=1 | 8.85 | 8.99 | 7.86 | 7.86 | -0.03 | +0.00 | +1.12 | -0.14 | +1.12 |
| path_L | tt | fall | X8 | BUFx8_ASAP7_75t_L | 41.89 | 41.91 | none | 41.91 | none | 41.36 | 42.52 | 42.52 | 42.51 | -0.01 | +0.00 | +0.55 | -1.16 | +0.00 |
| path_SL | tt | rise | X1 | INVx1_ASAP7_75t_SL | 5.96 | 5.92 | none | 5.92 | none | 5.92 | 5.92 | 5.18 | 5.18 | +0.04 | +0.00 | +0.00 | +0.00 | +0.75 |
| path_SL | tt | rise | X2 | NAND3xp33_ASAP7_75t_SL | 7.67 | 7.71 | B=1 C=1 | 7.71 | B=1 C=1 | 7.67 | 7.19 | 6.90 | 6.90 | -0.03 | +0.00 | +0.04 | +0.48 | +0.30 |
| path_SL | tt | rise | X3 | AOI22xp5_ASAP7_75t_SL | 7.75 | 7.75 | A2=1 B1=0 B2=0 | 7.75 | A2=1 B1=0 B2=0 | 7.74 | 7.83 | 7.35 | 7.35 | +0.00 | +0.00 | +0.01 | -0.09 | +0.48 |
| path_SL | tt | rise | X4 | OAI21xp5_ASAP7_75t_SL | 8.94 | 9.02 | A2=0 B=1 | 9.02 | A2=0 B=1 | 8.93 | 8.94 | 7.73 | 7.73 | -0.08 | +0.00 | +0.09 | -0.01 | +1.21 |
| path_SL | tt | rise | X5 | MAJIxp5_ASAP7_75t_SL | 10.84 | 10.89 | B=0 C=1 | 10.51 | B=1 C=0 | 10.42 | 10.76 | 10.22 | 10.22 | -0.05 | +0.38 | +0.09 | -0.35 | +0.55 |
| path_SL | tt | rise | X6 | XNOR2xp5_ASAP7_75t_SL | 16.24 | 16.29 | B=1 | 16.29 | B=1 | 16.56 | 16.36 | 15.91 | 15.91 | -0.05 | +0.00 | -0.27 | +0.19 | +0.46 |
| path_SL | tt | rise | X7 | NAND2xp5_ASAP7_75t_SL | 10.08 | 10.12 | B=1 | 10.12 | B=1 | 9.46 | 9.60 | 8.51 | 8.51 | -0.04 | +0.00 | +0.66 | -0.14 | +1.09 |
| path_SL | tt | rise | X8 | BUFx8_ASAP7_75t_SL | 37.10 | 37.10 | none | 37.10 | none | 37.00 | 37.52 | 37.52 | 37.52 | -0.00 | +0.00 | +0.10 | -0.52 | +0.00 |
| path_SL | tt | fall | X1 | INVx1_ASAP7_75t_SL | 7.97 | 7.94 | none | 7.94 | none | 7.94 | 7.94 | 6.97 | 6.97 | +0.03 | +0.00 | +0.00 | +0.00 | +0.97 |
| path_SL | tt | fall | X2 | NAND3xp33_ASAP7_75t_SL | 8.70 | 8.76 | B=1 C=1 | 8.76 | B=1 C=1 | 8.62 | 8.28 | 7.87 | 7.88 | -0.06 | +0.00 | +0.14 | +0.34 | +0.40 |
| path_SL | tt | fall | X3 | AOI22xp5_ASAP7_75t_SL | 10.78 | 10.80 | A2=1 B1=0 B2=1 | 8.90 | A2=1 B1=0 B2=0 | 8.92 | 8.91 | 8.25 | 8.25 | -0.03 | +1.90 | -0.02 | +0.02 | +0.65 |
| path_SL | tt | fall | X4 | OAI21xp5_ASAP7_75t_SL | 8.83 | 8.92 | A2=0 B=1 | 8.92 | A2=0 B=1 | 8.51 | 8.46 | 7.48 | 7.49 | -0.09 | +0.00 | +0.41 | +0.05 | +0.97 |
| path_SL | tt | fall | X5 | MAJIxp5_ASAP7_75t_SL | 13.17 | 13.14 | B=1 C=0 | 13.14 | B=1 C=0 | 12.78 | 13.10 | 12.48 | 12.48 | +0.03 | +0.00 | +0.36 | -0.32 | +0.63 |
| path_SL | tt | fall | X6 | XNOR2xp5_ASAP7_75t_SL | 12.26 | 12.31 | B=1 | 12.31 | B=1 | 12.33 | 12.36 | 11.96 | 11.96 | -0.05 | +0.00 | -0.01 | -0.03 | +0.40 |
| path_SL | tt | fall | X7 | NAND2xp5_ASAP7_75t_SL | 7.87 | 7.93 | B=1 | 7.93 | B=1 | 7.38 | 7.43 | 6.45 | 6.45 | -0.06 | +0.00 | +0.55 | -0.04 | +0.98 |
| path_SL | tt | fall | X8 | BUFx8_ASAP7_75t_SL | 36.11 | 36.12 | none | 36.12 | none | 35.64 | 36.41 | 36.41 | 36.41 | -0.01 | +0.00 | +0.49 | -0.78 | +0.00 |
| path_R | tt_eol_dc | rise | X1 | INVx1_ASAP7_75t_R | 12.03 | 11.91 | none | 11.91 | none | 11.91 | 11.91 | 10.82 | 10.83 | +0.12 | +0.00 | +0.00 | +0.00 | +1.09 |
| path_R | tt_eol_dc | rise | X2 | NAND3xp33_ASAP7_75t_R | 11.08 | 11.08 | B=1 C=1 | 11.08 | B=1 C=1 | 10.87 | 10.96 | 10.36 | 10.36 | -0.00 | +0.00 | +0.22 | -0.09 | +0.60 |
| path_R | tt_eol_dc | rise | X3 | AOI22xp5_ASAP7_75t_R | 12.56 | 12.57 | A2=1 B1=0 B2=0 | 12.57 | A2=1 B1=0 B2=0 | 12.70 | 13.11 | 12.25 | 12.25 | -0.01 | +0.00 | -0.14 | -0.41 | +0.86 |
| path_R | tt_eol_dc | rise | X4 | OAI21xp5_ASAP7_75t_R | 15.64 | 15.83 | A2=0 B=1 | 15.83 | A2=0 B=1 | 15.53 | 15.74 | 13.92 | 13.92 | -0.19 | +0.00 | +0.30 | -0.21 | +1.82 |
| path_R | tt_eol_dc | rise | X5 | MAJIxp5_ASAP7_75t_R | 17.01 | 17.02 | B=0 C=1 | 15.84 | B=1 C=0 | 15.52 | 16.46 | 15.57 | 15.57 | -0.01 | +1.18 | +0.32 | -0.94 | +0.89 |
| path_R | tt_eol_dc | rise | X6 | XNOR2xp5_ASAP7_75t_R | 26.22 | 26.25 | B=1 | 26.25 | B=1 | 26.86 | 28.48 | 27.88 | 27.87 | -0.03 | +0.00 | -0.61 | -1.62 | +0.61 |
| path_R | tt_eol_dc | rise | X7 | NAND2xp5_ASAP7_75t_R | 15.46 | 15.45 | B=1 | 15.45 | B=1 | 14.64 | 15.62 | 13.94 | 13.94 | +0.01 | +0.00 | +0.81 | -0.98 | +1.68 |
| path_R | tt_eol_dc | rise | X8 | BUFx8_ASAP7_75t_R | 57.66 | 57.67 | none | 57.67 | none | 57.52 | 58.96 | 58.96 | 58.96 | -0.02 | +0.00 | +0.15 | -1.44 | +0.00 |
| path_R | tt_eol_dc | fall | X1 | INVx1_ASAP7_75t_R | 14.11 | 14.02 | none | 14.02 | none | 14.02 | 14.02 | 12.65 | 12.66 | +0.08 | +0.00 | +0.00 | +0.00 | +1.37 |
| path_R | tt_eol_dc | fall | X2 | NAND3xp33_ASAP7_75t_R | 13.31 | 13.30 | B=1 C=1 | 13.30 | B=1 C=1 | 13.02 | 12.97 | 12.37 | 12.37 | +0.01 | +0.00 | +0.28 | +0.05 | +0.60 |
| path_R | tt_eol_dc | fall | X3 | AOI22xp5_ASAP7_75t_R | 18.47 | 18.57 | A2=1 B1=0 B2=1 | 15.14 | A2=1 B1=0 B2=0 | 15.21 | 15.85 | 14.92 | 14.92 | -0.10 | +3.43 | -0.08 | -0.63 | +0.92 |
| path_R | tt_eol_dc | fall | X4 | OAI21xp5_ASAP7_75t_R | 14.65 | 14.69 | A2=0 B=1 | 14.69 | A2=0 B=1 | 13.41 | 13.75 | 12.40 | 12.40 | -0.05 | +0.00 | +1.28 | -0.34 | +1.36 |
| path_R | tt_eol_dc | fall | X5 | MAJIxp5_ASAP7_75t_R | 20.89 | 20.88 | B=1 C=0 | 20.88 | B=1 C=0 | 20.42 | 21.28 | 19.69 | 19.69 | +0.01 | +0.00 | +0.46 | -0.86 | +1.59 |
| path_R | tt_eol_dc | fall | X6 | XNOR2xp5_ASAP7_75t_R | 23.69 | 23.63 | B=1 | 23.63 | B=1 | 23.92 | 23.62 | 22.76 | 22.76 | +0.06 | +0.00 | -0.29 | +0.30 | +0.86 |
| path_R | tt_eol_dc | fall | X7 | NAND2xp5_ASAP7_75t_R | 14.43 | 14.27 | B=1 | 14.27 | B=1 | 12.04 | 12.32 | 10.88 | 10.88 | +0.16 | +0.00 | +2.23 | -0.27 | +1.44 |
| path_R | tt_eol_dc | fall | X8 | BUFx8_ASAP7_75t_R | 55.82 | 55.86 | none | 55.86 | none | 55.03 | 57.23 | 57.23 | 57.23 | -0.03 | +0.00 | +0.83 | -2.20 | +0.00 |
| path_R | tt_eol_ids | rise | X1 | INVx1_ASAP7_75t_R | 11.35 | 11.24 | none | 11.24 | none | 11.24 | 11.24 | 10.14 | 10.15 | +0.12 | +0.00 | +0.00 | +0.00 | +1.10 |
| path_R | tt_eol_ids | rise | X2 | NAND3xp33_ASAP7_75t_R | 10.70 | 10.70 | B=1 C=1 | 10.70 | B=1 C=1 | 10.52 | 10.55 | 9.96 | 9.96 | +0.00 | +0.00 | +0.18 | -0.03 | +0.59 |
| path_R | tt_eol_ids | rise | X3 | AOI22xp5_ASAP7_75t_R | 12.31 | 12.31 | A2=1 B1=0 B2=0 | 12.31 | A2=1 B1=0 B2=0 | 12.42 | 12.81 | 11.98 | 11.98 | -0.01 | +0.00 | -0.11 | -0.39 | +0.83 |
| path_R | tt_eol_ids | rise | X4 | OAI21xp5_ASAP7_75t_R | 14.66 | 14.81 | A2=0 B=1 | 14.81 | A2=0 B=1 | 14.57 | 14.75 | 12.99 | 12.99 | -0.14 | +0.00 | +0.24 | -0.18 | +1.77 |
| path_R | tt_eol_ids | rise | X5 | MAJIxp5_ASAP7_75t_R | 16.62 | 16.63 | B=0 C=1 | 15.47 | B=1 C=0 | 15.22 | 16.10 | 15.23 | 15.23 | -0.01 | +1.16 | +0.26 | -0.88 | +0.87 |
| path_R | tt_eol_ids | rise | X6 | XNOR2xp5_ASAP7_75t_R | 25.22 | 25.26 | B=1 | 25.26 | B=1 | 25.85 | 27.04 | 26.43 | 26.43 | -0.04 | +0.00 | -0.59 | -1.19 | +0.61 |
| path_R | tt_eol_ids | rise | X7 | NAND2xp5_ASAP7_75t_R | 14.86 | 14.86 | B=1 | 14.86 | B=1 | 14.09 | 14.85 | 13.22 | 13.22 | +0.01 | +0.00 | +0.77 | -0.76 | +1.63 |
| path_R | tt_eol_ids | rise | X8 | BUFx8_ASAP7_75t_R | 55.60 | 55.60 | none | 55.60 | none | 55.44 | 56.77 | 56.77 | 56.76 | -0.01 | +0.00 | +0.16 | -1.32 | +0.00 |
| path_R | tt_eol_ids | fall | X1 | INVx1_ASAP7_75t_R | 12.81 | 12.71 | none | 12.71 | none | 12.71 | 12.71 | 11.31 | 11.32 | +0.10 | +0.00 | +0.00 | +0.00 | +1.40 |
| path_R | tt_eol_ids | fall | X2 | NAND3xp33_ASAP7_75t_R | 13.05 | 13.03 | B=1 C=1 | 13.03 | B=1 C=1 | 12.77 | 12.75 | 12.13 | 12.13 | +0.02 | +0.00 | +0.27 | +0.02 | +0.61 |
| path_R | tt_eol_ids | fall | X3 | AOI22xp5_ASAP7_75t_R | 17.37 | 17.47 | A2=1 B1=0 B2=1 | 14.27 | A2=1 B1=0 B2=0 | 14.35 | 14.78 | 13.88 | 13.88 | -0.10 | +3.19 | -0.08 | -0.43 | +0.90 |
| path_R | tt_eol_ids | fall | X4 | OAI21xp5_ASAP7_75t_R | 14.22 | 14.27 | A2=0 B=1 | 14.27 | A2=0 B=1 | 13.09 | 13.44 | 12.09 | 12.09 | -0.05 | +0.00 | +1.17 | -0.34 | +1.35 |
| path_R | tt_eol_ids | fall | X5 | MAJIxp5_ASAP7_75t_R | 19.80 | 19.79 | B=1 C=0 | 19.79 | B=1 C=0 | 19.37 | 20.12 | 18.62 | 18.62 | +0.01 | +0.00 | +0.43 | -0.75 | +1.50 |
| path_R | tt_eol_ids | fall | X6 | XNOR2xp5_ASAP7_75t_R | 22.26 | 22.24 | B=1 | 22.24 | B=1 | 22.45 | 22.20 | 21.37 | 21.37 | +0.02 | +0.00 | -0.20 | +0.24 | +0.83 |
| path_R | tt_eol_ids | fall | X7 | NAND2xp5_ASAP7_75t_R | 13.90 | 13.77 | B=1 | 13.77 | B=1 | 11.68 | 11.94 | 10.52 | 10.52 | +0.14 | +0.00 | +2.08 | -0.25 | +1.41 |
| path_R | tt_eol_ids | fall | X8 | BUFx8_ASAP7_75t_R | 54.30 | 54.33 | none | 54.33 | none | 53.59 | 55.46 | 55.46 | 55.46 | -0.03 | +0.00 | +0.74 | -1.87 | +0.00 |
| path_R | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_R | 11.73 | 11.62 | none | 11.62 | none | 11.62 | 11.62 | 10.52 | 10.53 | +0.12 | +0.00 | +0.00 | +0.00 | +1.09 |
| path_R | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_R | 10.71 | 10.71 | B=1 C=1 | 10.71 | B=1 C=1 | 10.52 | 10.58 | 10.00 | 9.99 | +0.00 | +0.00 | +0.19 | -0.06 | +0.58 |
| path_R | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_R | 12.27 | 12.28 | A2=1 B1=0 B2=0 | 12.28 | A2=1 B1=0 B2=0 | 12.41 | 12.80 | 11.96 | 11.96 | -0.01 | +0.00 | -0.12 | -0.39 | +0.84 |
| path_R | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_R | 14.88 | 15.05 | A2=0 B=1 | 15.05 | A2=0 B=1 | 14.78 | 14.97 | 13.22 | 13.22 | -0.17 | +0.00 | +0.27 | -0.19 | +1.75 |
| path_R | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_R | 16.55 | 16.56 | B=0 C=1 | 15.40 | B=1 C=0 | 15.10 | 16.02 | 15.15 | 15.15 | -0.01 | +1.16 | +0.29 | -0.92 | +0.88 |
| path_R | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_R | 25.39 | 25.42 | B=1 | 25.42 | B=1 | 26.02 | 27.44 | 26.84 | 26.83 | -0.03 | +0.00 | -0.59 | -1.42 | +0.60 |
| path_R | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_R | 14.89 | 14.88 | B=1 | 14.88 | B=1 | 14.10 | 14.98 | 13.36 | 13.36 | +0.01 | +0.00 | +0.78 | -0.88 | +1.62 |
| path_R | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_R | 55.64 | 55.65 | none | 55.65 | none | 55.49 | 56.87 | 56.87 | 56.86 | -0.01 | +0.00 | +0.16 | -1.38 | +0.00 |
| path_R | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_R | 13.44 | 13.34 | none | 13.34 | none | 13.34 | 13.34 | 11.97 | 11.98 | +0.10 | +0.00 | +0.00 | +0.00 | +1.37 |
| path_R | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_R | 12.95 | 12.94 | B=1 C=1 | 12.94 | B=1 C=1 | 12.66 | 12.61 | 12.02 | 12.02 | +0.01 | +0.00 | +0.27 | +0.05 | +0.60 |
| path_R | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_R | 17.59 | 17.69 | A2=1 B1=0 B2=1 | 14.46 | A2=1 B1=0 B2=0 | 14.53 | 15.07 | 14.18 | 14.18 | -0.10 | +3.23 | -0.07 | -0.54 | +0.89 |
| path_R | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_R | 14.17 | 14.20 | A2=0 B=1 | 14.20 | A2=0 B=1 | 13.01 | 13.35 | 12.02 | 12.02 | -0.02 | +0.00 | +1.19 | -0.34 | +1.33 |
| path_R | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_R | 19.88 | 19.87 | B=1 C=0 | 19.87 | B=1 C=0 | 19.45 | 20.25 | 18.73 | 18.73 | +0.01 | +0.00 | +0.43 | -0.80 | +1.51 |
| path_R | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_R | 22.56 | 22.52 | B=1 | 22.52 | B=1 | 22.77 | 22.50 | 21.67 | 21.67 | +0.04 | +0.00 | -0.25 | +0.28 | +0.83 |
| path_R | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_R | 13.96 | 13.80 | B=1 | 13.80 | B=1 | 11.70 | 11.96 | 10.55 | 10.55 | +0.16 | +0.00 | +2.10 | -0.26 | +1.41 |
| path_R | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_R | 54.21 | 54.24 | none | 54.24 | none | 53.47 | 55.52 | 55.52 | 55.52 | -0.03 | +0.00 | +0.77 | -2.05 | +0.00 |
| path_L | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_L | 8.39 | 8.30 | none | 8.30 | none | 8.30 | 8.30 | 7.30 | 7.31 | +0.09 | +0.00 | +0.00 | +0.00 | +1.00 |
| path_L | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_L | 9.10 | 9.10 | B=1 C=1 | 9.10 | B=1 C=1 | 8.95 | 8.82 | 8.38 | 8.38 | +0.00 | +0.00 | +0.15 | +0.13 | +0.45 |
| path_L | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_L | 9.58 | 9.59 | A2=1 B1=0 B2=0 | 9.59 | A2=1 B1=0 B2=0 | 9.64 | 9.87 | 9.20 | 9.20 | -0.01 | +0.00 | -0.06 | -0.22 | +0.67 |
| path_L | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_L | 11.66 | 11.75 | A2=0 B=1 | 11.75 | A2=0 B=1 | 11.58 | 11.73 | 10.25 | 10.25 | -0.09 | +0.00 | +0.17 | -0.15 | +1.48 |
| path_L | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_L | 13.12 | 13.11 | B=0 C=1 | 12.38 | B=1 C=0 | 12.28 | 12.81 | 12.12 | 12.12 | +0.01 | +0.74 | +0.10 | -0.53 | +0.69 |
| path_L | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_L | 20.22 | 20.25 | B=1 | 20.25 | B=1 | 20.66 | 21.11 | 20.58 | 20.58 | -0.03 | +0.00 | -0.40 | -0.45 | +0.52 |
| path_L | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_L | 12.24 | 12.23 | B=1 | 12.23 | B=1 | 11.57 | 12.04 | 10.70 | 10.70 | +0.01 | +0.00 | +0.66 | -0.48 | +1.34 |
| path_L | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_L | 45.30 | 45.30 | none | 45.30 | none | 45.23 | 46.07 | 46.07 | 46.06 | -0.00 | +0.00 | +0.07 | -0.83 | +0.00 |
| path_L | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_L | 10.58 | 10.49 | none | 10.49 | none | 10.49 | 10.49 | 9.24 | 9.25 | +0.08 | +0.00 | +0.00 | +0.00 | +1.25 |
| path_L | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_L | 10.32 | 10.33 | B=1 C=1 | 10.33 | B=1 C=1 | 10.13 | 10.05 | 9.52 | 9.52 | -0.01 | +0.00 | +0.20 | +0.09 | +0.53 |
| path_L | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_L | 13.97 | 14.04 | A2=1 B1=0 B2=1 | 11.50 | A2=1 B1=0 B2=0 | 11.54 | 11.80 | 11.03 | 11.03 | -0.07 | +2.54 | -0.04 | -0.26 | +0.77 |
| path_L | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_L | 10.99 | 11.07 | A2=0 B=1 | 11.07 | A2=0 B=1 | 10.30 | 10.40 | 9.28 | 9.28 | -0.08 | +0.00 | +0.77 | -0.11 | +1.12 |
| path_L | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_L | 16.17 | 16.15 | B=1 C=0 | 16.15 | B=1 C=0 | 15.73 | 16.32 | 15.32 | 15.32 | +0.02 | +0.00 | +0.42 | -0.59 | +1.00 |
| path_L | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_L | 16.55 | 16.61 | B=1 | 16.61 | B=1 | 16.69 | 16.55 | 15.91 | 15.91 | -0.05 | +0.00 | -0.08 | +0.13 | +0.65 |
| path_L | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_L | 10.38 | 10.40 | B=1 | 10.40 | B=1 | 9.14 | 9.29 | 8.14 | 8.14 | -0.01 | +0.00 | +1.25 | -0.15 | +1.15 |
| path_L | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_L | 43.84 | 43.85 | none | 43.85 | none | 43.24 | 44.58 | 44.58 | 44.58 | -0.02 | +0.00 | +0.62 | -1.35 | +0.00 |
| path_SL | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_SL | 6.22 | 6.16 | none | 6.16 | none | 6.16 | 6.16 | 5.34 | 5.34 | +0.05 | +0.00 | +0.00 | +0.00 | +0.83 |
| path_SL | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_SL | 8.07 | 8.09 | B=1 C=1 | 8.09 | B=1 C=1 | 8.01 | 7.65 | 7.34 | 7.34 | -0.01 | +0.00 | +0.07 | +0.37 | +0.31 |
| path_SL | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_SL | 7.98 | 7.99 | A2=1 B1=0 B2=0 | 7.99 | A2=1 B1=0 B2=0 | 8.00 | 8.09 | 7.56 | 7.56 | -0.01 | +0.00 | -0.01 | -0.09 | +0.52 |
| path_SL | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_SL | 9.65 | 9.72 | A2=0 B=1 | 9.72 | A2=0 B=1 | 9.60 | 9.65 | 8.38 | 8.38 | -0.07 | +0.00 | +0.12 | -0.05 | +1.27 |
| path_SL | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_SL | 11.10 | 11.16 | B=0 C=1 | 10.74 | B=1 C=0 | 10.66 | 11.03 | 10.45 | 10.45 | -0.05 | +0.41 | +0.08 | -0.37 | +0.58 |
| path_SL | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_SL | 17.11 | 17.15 | B=1 | 17.15 | B=1 | 17.44 | 17.35 | 16.87 | 16.87 | -0.04 | +0.00 | -0.29 | +0.09 | +0.48 |
| path_SL | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_SL | 10.65 | 10.67 | B=1 | 10.67 | B=1 | 10.02 | 10.24 | 9.09 | 9.09 | -0.02 | +0.00 | +0.65 | -0.22 | +1.15 |
| path_SL | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_SL | 38.97 | 38.98 | none | 38.98 | none | 38.90 | 39.48 | 39.48 | 39.48 | -0.01 | +0.00 | +0.07 | -0.57 | +0.00 |
| path_SL | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_SL | 8.75 | 8.71 | none | 8.71 | none | 8.71 | 8.71 | 7.67 | 7.67 | +0.04 | +0.00 | +0.00 | +0.00 | +1.03 |
| path_SL | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_SL | 8.77 | 8.82 | B=1 C=1 | 8.82 | B=1 C=1 | 8.68 | 8.41 | 7.97 | 7.98 | -0.05 | +0.00 | +0.14 | +0.26 | +0.44 |
| path_SL | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_SL | 11.61 | 11.65 | A2=1 B1=0 B2=1 | 9.60 | A2=1 B1=0 B2=0 | 9.62 | 9.67 | 8.98 | 8.99 | -0.04 | +2.05 | -0.02 | -0.05 | +0.68 |
| path_SL | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_SL | 9.03 | 9.12 | A2=0 B=1 | 9.12 | A2=0 B=1 | 8.70 | 8.66 | 7.66 | 7.66 | -0.10 | +0.00 | +0.42 | +0.04 | +1.00 |
| path_SL | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_SL | 13.90 | 13.88 | B=1 C=0 | 13.88 | B=1 C=0 | 13.48 | 13.88 | 13.21 | 13.21 | +0.03 | +0.00 | +0.40 | -0.40 | +0.68 |
| path_SL | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_SL | 12.91 | 12.96 | B=1 | 12.96 | B=1 | 12.98 | 12.99 | 12.54 | 12.55 | -0.06 | +0.00 | -0.02 | -0.01 | +0.45 |
| path_SL | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_SL | 8.18 | 8.25 | B=1 | 8.25 | B=1 | 7.61 | 7.68 | 6.67 | 6.67 | -0.07 | +0.00 | +0.64 | -0.06 | +1.01 |
| path_SL | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_SL | 37.67 | 37.68 | none | 37.68 | none | 37.15 | 38.07 | 38.07 | 38.06 | -0.01 | +0.00 | +0.53 | -0.92 | +0.00 |
| path_R | tt_eol_vth | rise | X1 | INVx1_ASAP7_75t_R | 11.75 | 11.63 | none | 11.63 | none | 11.63 | 11.63 | 10.54 | 10.55 | +0.12 | +0.00 | +0.00 | +0.00 | +1.09 |
| path_R | tt_eol_vth | rise | X2 | NAND3xp33_ASAP7_75t_R | 10.74 | 10.74 | B=1 C=1 | 10.74 | B=1 C=1 | 10.54 | 10.60 | 10.02 | 10.02 | +0.00 | +0.00 | +0.19 | -0.06 | +0.58 |
| path_R | tt_eol_vth | rise | X3 | AOI22xp5_ASAP7_75t_R | 12.28 | 12.29 | A2=1 B1=0 B2=0 | 12.29 | A2=1 B1=0 B2=0 | 12.42 | 12.81 | 11.97 | 11.97 | -0.01 | +0.00 | -0.13 | -0.39 | +0.84 |
| path_R | tt_eol_vth | rise | X4 | OAI21xp5_ASAP7_75t_R | 14.93 | 15.10 | A2=0 B=1 | 15.10 | A2=0 B=1 | 14.83 | 15.02 | 13.26 | 13.27 | -0.17 | +0.00 | +0.27 | -0.19 | +1.75 |
| path_R | tt_eol_vth | rise | X5 | MAJIxp5_ASAP7_75t_R | 16.57 | 16.58 | B=0 C=1 | 15.41 | B=1 C=0 | 15.12 | 16.04 | 15.16 | 15.16 | -0.01 | +1.17 | +0.29 | -0.92 | +0.88 |
| path_R | tt_eol_vth | rise | X6 | XNOR2xp5_ASAP7_75t_R | 25.45 | 25.47 | B=1 | 25.47 | B=1 | 26.07 | 27.50 | 26.90 | 26.90 | -0.03 | +0.00 | -0.59 | -1.44 | +0.60 |
| path_R | tt_eol_vth | rise | X7 | NAND2xp5_ASAP7_75t_R | 14.93 | 14.92 | B=1 | 14.92 | B=1 | 14.14 | 15.02 | 13.40 | 13.40 | +0.01 | +0.00 | +0.78 | -0.88 | +1.62 |
| path_R | tt_eol_vth | rise | X8 | BUFx8_ASAP7_75t_R | 55.76 | 55.78 | none | 55.78 | none | 55.62 | 57.00 | 57.00 | 57.00 | -0.02 | +0.00 | +0.16 | -1.38 | +0.00 |
| path_R | tt_eol_vth | fall | X1 | INVx1_ASAP7_75t_R | 13.49 | 13.39 | none | 13.39 | none | 13.39 | 13.39 | 12.02 | 12.03 | +0.09 | +0.00 | +0.00 | +0.00 | +1.37 |
| path_R | tt_eol_vth | fall | X2 | NAND3xp33_ASAP7_75t_R | 12.96 | 12.94 | B=1 C=1 | 12.94 | B=1 C=1 | 12.67 | 12.62 | 12.02 | 12.02 | +0.01 | +0.00 | +0.27 | +0.05 | +0.60 |
| path_R | tt_eol_vth | fall | X3 | AOI22xp5_ASAP7_75t_R | 17.64 | 17.74 | A2=1 B1=0 B2=1 | 14.50 | A2=1 B1=0 B2=0 | 14.57 | 15.12 | 14.22 | 14.22 | -0.10 | +3.24 | -0.07 | -0.54 | +0.89 |
| path_R | tt_eol_vth | fall | X4 | OAI21xp5_ASAP7_75t_R | 14.19 | 14.21 | A2=0 B=1 | 14.21 | A2=0 B=1 | 13.02 | 13.36 | 12.03 | 12.03 | -0.03 | +0.00 | +1.19 | -0.34 | +1.33 |
| path_R | tt_eol_vth | fall | X5 | MAJIxp5_ASAP7_75t_R | 19.94 | 19.92 | B=1 C=0 | 19.92 | B=1 C=0 | 19.49 | 20.30 | 18.78 | 18.77 | +0.01 | +0.00 | +0.43 | -0.80 | +1.51 |
| path_R | tt_eol_vth | fall | X6 | XNOR2xp5_ASAP7_75t_R | 22.60 | 22.56 | B=1 | 22.56 | B=1 | 22.81 | 22.54 | 21.71 | 21.71 | +0.04 | +0.00 | -0.25 | +0.27 | +0.83 |
| path_R | tt_eol_vth | fall | X7 | NAND2xp5_ASAP7_75t_R | 13.98 | 13.81 | B=1 | 13.81 | B=1 | 11.71 | 11.96 | 10.56 | 10.56 | +0.16 | +0.00 | +2.11 | -0.26 | +1.41 |
| path_R | tt_eol_vth | fall | X8 | BUFx8_ASAP7_75t_R | 54.30 | 54.33 | none | 54.33 | none | 53.56 | 55.62 | 55.62 | 55.62 | -0.03 | +0.00 | +0.77 | -2.06 | +0.00 |

Summed over the stages of each path, in ps and in percent of ngspice's delay over the path:

| chain | view | input | OpenSTA less ngspice (ps) | table | side state | input slew | waveform | load | alone less chain |
|---|---|---|---|---|---|---|---|---|---|
| path_R | tt | rise | +4.50 (+3.02 %) | -0.06 (-0.04 %) | +1.13 (+0.76 %) | +0.86 (+0.58 %) | -4.49 (-3.01 %) | +7.07 (+4.74 %) | -0.01 (-0.00 %) |
| path_R | tt | fall | +11.67 (+7.86 %) | +0.16 (+0.11 %) | +2.97 (+2.00 %) | +4.12 (+2.77 %) | -3.25 (-2.19 %) | +7.68 (+5.18 %) | -0.01 (-0.00 %) |
| path_L | tt | rise | +5.14 (+4.36 %) | -0.05 (-0.04 %) | +0.69 (+0.58 %) | +0.63 (+0.54 %) | -1.92 (-1.63 %) | +5.80 (+4.92 %) | -0.01 (-0.01 %) |
| path_L | tt | fall | +9.34 (+8.01 %) | -0.15 (-0.13 %) | +2.32 (+1.99 %) | +2.86 (+2.45 %) | -1.86 (-1.59 %) | +6.17 (+5.29 %) | -0.01 (-0.01 %) |
| path_SL | tt | rise | +5.26 (+5.30 %) | -0.23 (-0.23 %) | +0.38 (+0.39 %) | +0.72 (+0.73 %) | -0.43 (-0.44 %) | +4.83 (+4.86 %) | -0.01 (-0.02 %) |
| path_SL | tt | fall | +7.82 (+7.99 %) | -0.23 (-0.24 %) | +1.90 (+1.95 %) | +1.92 (+1.96 %) | -0.76 (-0.78 %) | +5.00 (+5.11 %) | -0.01 (-0.01 %) |
| path_R | tt_eol_dc | rise | +3.96 (+2.42 %) | -0.12 (-0.08 %) | +1.18 (+0.72 %) | +1.05 (+0.64 %) | -5.70 (-3.48 %) | +7.55 (+4.61 %) | +0.00 (+0.00 %) |
| path_R | tt_eol_dc | fall | +12.45 (+7.64 %) | +0.13 (+0.08 %) | +3.43 (+2.11 %) | +4.70 (+2.88 %) | -3.96 (-2.43 %) | +8.14 (+5.00 %) | +0.00 (+0.00 %) |
| path_R | tt_eol_ids | rise | +4.61 (+2.94 %) | -0.08 (-0.05 %) | +1.16 (+0.74 %) | +0.90 (+0.58 %) | -4.76 (-3.04 %) | +7.40 (+4.72 %) | -0.00 (-0.00 %) |
| path_R | tt_eol_ids | fall | +12.32 (+7.93 %) | +0.10 (+0.07 %) | +3.19 (+2.05 %) | +4.41 (+2.84 %) | -3.39 (-2.18 %) | +8.01 (+5.16 %) | -0.01 (-0.00 %) |
| path_R | tt_eol_step | rise | +4.17 (+2.64 %) | -0.10 (-0.06 %) | +1.16 (+0.74 %) | +0.97 (+0.62 %) | -5.23 (-3.31 %) | +7.36 (+4.66 %) | -0.00 (-0.00 %) |
| path_R | tt_eol_step | fall | +12.10 (+7.72 %) | +0.16 (+0.10 %) | +3.23 (+2.06 %) | +4.43 (+2.83 %) | -3.65 (-2.33 %) | +7.93 (+5.06 %) | -0.00 (-0.00 %) |
| path_L | tt_eol_step | rise | +4.98 (+4.00 %) | -0.03 (-0.02 %) | +0.74 (+0.59 %) | +0.69 (+0.55 %) | -2.54 (-2.04 %) | +6.14 (+4.92 %) | -0.01 (-0.01 %) |
| path_L | tt_eol_step | fall | +9.76 (+7.94 %) | -0.14 (-0.11 %) | +2.54 (+2.07 %) | +3.14 (+2.55 %) | -2.24 (-1.82 %) | +6.47 (+5.26 %) | -0.01 (-0.01 %) |
| path_SL | tt_eol_step | rise | +5.24 (+5.02 %) | -0.16 (-0.15 %) | +0.41 (+0.39 %) | +0.71 (+0.68 %) | -0.85 (-0.81 %) | +5.14 (+4.92 %) | -0.01 (-0.01 %) |
| path_SL | tt_eol_step | fall | +8.03 (+7.82 %) | -0.25 (-0.24 %) | +2.05 (+1.99 %) | +2.09 (+2.03 %) | -1.13 (-1.10 %) | +5.29 (+5.14 %) | -0.01 (-0.01 %) |
| path_R | tt_eol_vth | rise | +4.15 (+2.62 %) | -0.11 (-0.07 %) | +1.17 (+0.74 %) | +0.98 (+0.62 %) | -5.26 (-3.33 %) | +7.38 (+4.66 %) | -0.00 (-0.00 %) |
| path_R | tt_eol_vth | fall | +12.12 (+7.72 %) | +0.16 (+0.10 %) | +3.24 (+2.06 %) | +4.45 (+2.84 %) | -3.68 (-2.34 %) | +7.94 (+5.06 %) | +0.00 (+0.00 %) |
