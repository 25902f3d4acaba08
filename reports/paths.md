# Path bench stages

Written by `scripts/path_stages.py` at commit 5483afd, with the command

    scripts/path_stages.py --causes --jobs 2 --out reports/paths.md

Each chain of a path bench was run in ngspice on the view's netlists with its own stimulus and load, and timed in OpenSTA on the view's candidate library with `report_checks -fields {slew cap input_pins}`. A stage's delay runs from its input's crossing of the input threshold to its output's crossing of the output threshold, and its slew is that of its output between the slew thresholds, all read from the library's header. The worst stage is the one whose OpenSTA delay lies farthest from ngspice's.

Every stage's OpenSTA delay, and the slew of the arc it takes, was computed again from the library's own table at OpenSTA's input slew and load, interpolated as OpenSTA does, and must agree within 0.001 ps. The largest difference in this run was 0.000011 ps. OpenSTA gives a pin the largest slew of the arcs into it that its delay calculation runs, which include an arc whose `when` a tied side input makes false, so the pin's slew, which the next stage reads, can exceed that of the arc the path takes.

The load in OpenSTA is the next stage's pin capacitance, or the bench's load after the last stage. In ngspice the charge into the next stage's input pin was integrated over the whole edge and divided by the swing (whole edge), and up to the crossing of the output threshold and divided by the swing up to it (to threshold). The 0 V sources that carry this charge change the simulator's time steps, so ngspice's delay over a path can differ from that of the bench's own deck in the last digit shown.

## Libraries

Each library is named with the first 16 hex digits of its SHA-256, which tell the build it came from.

| chain | view | library | SHA-256 |
|---|---|---|---|
| path_R | tt | `build/candidate/tt/ubage_asap7_R_tt.lib` | 2a63fd5d899fe459 |
| path_L | tt | `build/candidate/tt/ubage_asap7_L_tt.lib` | 328f89ae61cef731 |
| path_SL | tt | `build/candidate/tt/ubage_asap7_SL_tt.lib` | 2e7bd5dd8a8abfe8 |
| path_R | tt_eol_dc | `build/candidate/tt_eol_dc/ubage_asap7_R_tt_eol_dc.lib` | 6b94e57623284261 |
| path_R | tt_eol_ids | `build/candidate/tt_eol_ids/ubage_asap7_R_tt_eol_ids.lib` | 35880f1ad76bba9f |
| path_R | tt_eol_step | `build/candidate/tt_eol_step/ubage_asap7_R_tt_eol_step.lib` | acc8dc65bd9316cb |
| path_L | tt_eol_step | `build/candidate/tt_eol_step/ubage_asap7_L_tt_eol_step.lib` | 9cb0fd8ddbb7e1a6 |
| path_SL | tt_eol_step | `build/candidate/tt_eol_step/ubage_asap7_SL_tt_eol_step.lib` | 8d1a390f3f9e0f71 |
| path_R | tt_eol_vth | `build/candidate/tt_eol_vth/ubage_asap7_R_tt_eol_vth.lib` | eb991171b3dfa9c8 |

## Paths

| chain | view | input | ngspice (ps) | OpenSTA (ps) | error | worst stage | its difference (ps) |
|---|---|---|---|---|---|---|---|
| path_R | tt | rise | 149.05 | 146.49 | -1.71 % | X6 XNOR2xp5_ASAP7_75t_R | -1.91 |
| path_R | tt | fall | 148.44 | 152.34 | +2.62 % | X3 AOI22xp5_ASAP7_75t_R | +2.32 |
| path_L | tt | rise | 117.83 | 118.24 | +0.34 % | X8 BUFx8_ASAP7_75t_L | -1.15 |
| path_L | tt | fall | 116.66 | 120.69 | +3.46 % | X3 AOI22xp5_ASAP7_75t_L | +2.14 |
| path_SL | tt | rise | 99.32 | 101.54 | +2.24 % | X7 NAND2xp5_ASAP7_75t_SL | +0.81 |
| path_SL | tt | fall | 97.88 | 102.03 | +4.23 % | X3 AOI22xp5_ASAP7_75t_SL | +2.02 |
| path_R | tt_eol_dc | rise | 163.70 | 159.59 | -2.51 % | X6 XNOR2xp5_ASAP7_75t_R | -2.54 |
| path_R | tt_eol_dc | fall | 162.90 | 166.34 | +2.11 % | X3 AOI22xp5_ASAP7_75t_R | +2.43 |
| path_R | tt_eol_ids | rise | 156.71 | 153.86 | -1.82 % | X6 XNOR2xp5_ASAP7_75t_R | -2.03 |
| path_R | tt_eol_ids | fall | 155.40 | 159.59 | +2.70 % | X3 AOI22xp5_ASAP7_75t_R | +2.48 |
| path_R | tt_eol_step | rise | 157.91 | 154.43 | -2.21 % | X6 XNOR2xp5_ASAP7_75t_R | -2.30 |
| path_R | tt_eol_step | fall | 156.66 | 160.32 | +2.34 % | X3 AOI22xp5_ASAP7_75t_R | +2.37 |
| path_L | tt_eol_step | rise | 124.62 | 124.33 | -0.23 % | X8 BUFx8_ASAP7_75t_L | -1.30 |
| path_L | tt_eol_step | fall | 123.04 | 127.10 | +3.31 % | X3 AOI22xp5_ASAP7_75t_L | +2.23 |
| path_SL | tt_eol_step | rise | 104.51 | 106.26 | +1.67 % | X8 BUFx8_ASAP7_75t_SL | -0.82 |
| path_SL | tt_eol_step | fall | 102.79 | 106.86 | +3.96 % | X3 AOI22xp5_ASAP7_75t_SL | +2.11 |
| path_R | tt_eol_vth | rise | 158.25 | 154.73 | -2.23 % | X6 XNOR2xp5_ASAP7_75t_R | -2.31 |
| path_R | tt_eol_vth | fall | 156.96 | 160.61 | +2.33 % | X3 AOI22xp5_ASAP7_75t_R | +2.37 |

## Stages

| chain | view | input | stage | cell | arc | delay ngspice (ps) | delay OpenSTA (ps) | difference (ps) | slew ngspice (ps) | slew OpenSTA (ps) | slew of OpenSTA's arc (ps) | load OpenSTA (fF) | load whole edge (fF) | load to threshold (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| path_R | tt | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 9.95 | 10.61 | +0.66 | 9.73 | 9.67 | 9.67 | 0.400 | 0.508 | 0.352 |
| path_R | tt | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 9.41 | 9.76 | +0.35 | 12.15 | 11.22 | 11.22 | 0.473 | 0.506 | 0.424 |
| path_R | tt | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 11.54 | 11.28 | -0.26 | 14.49 | 14.54 | 14.54 | 0.461 | 0.545 | 0.411 |
| path_R | tt | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 12.26 | 12.48 | +0.23 | 16.43 | 15.07 | 15.07 | 0.450 | 0.586 | 0.400 |
| path_R | tt | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 14.63 | 14.91 | +0.28 | 22.00 | 19.03 | 19.03 | 0.873 | 0.953 | 0.827 |
| path_R | tt | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 25.16 | 23.25 | -1.91 | 13.06 | 14.35 | 12.54 | 0.408 | 0.481 | 0.393 |
| path_R | tt | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 12.46 | 12.45 | -0.01 | 16.49 | 14.43 | 14.43 | 0.644 | 0.840 | 0.621 |
| path_R | tt | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 53.65 | 51.75 | -1.90 | 65.31 | 65.25 | 65.25 | 50.000 | - | - |
| path_R | tt | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 10.89 | 11.58 | +0.69 | 11.17 | 11.20 | 11.20 | 0.365 | 0.508 | 0.332 |
| path_R | tt | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 11.81 | 12.11 | +0.30 | 17.54 | 16.44 | 16.44 | 0.458 | 0.501 | 0.432 |
| path_R | tt | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 13.13 | 15.44 | +2.32 | 15.80 | 18.07 | 18.07 | 0.446 | 0.540 | 0.421 |
| path_R | tt | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 11.63 | 12.34 | +0.71 | 13.49 | 13.24 | 13.24 | 0.446 | 0.586 | 0.406 |
| path_R | tt | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 17.56 | 17.48 | -0.08 | 27.84 | 25.26 | 25.26 | 0.869 | 0.948 | 0.795 |
| path_R | tt | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 20.46 | 20.63 | +0.17 | 10.53 | 17.90 | 9.86 | 0.417 | 0.481 | 0.340 |
| path_R | tt | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.18 | 11.86 | +1.68 | 12.99 | 12.79 | 12.79 | 0.643 | 0.840 | 0.621 |
| path_R | tt | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 52.79 | 50.89 | -1.89 | 53.28 | 53.16 | 53.16 | 50.000 | - | - |
| path_L | tt | rise | X1 | INVx1_ASAP7_75t_L | A rise to Y fall | 6.90 | 7.51 | +0.60 | 9.87 | 9.89 | 9.89 | 0.438 | 0.528 | 0.370 |
| path_L | tt | rise | X2 | NAND3xp33_ASAP7_75t_L | A fall to Y rise | 7.88 | 8.37 | +0.50 | 10.82 | 10.24 | 10.24 | 0.505 | 0.532 | 0.456 |
| path_L | tt | rise | X3 | AOI22xp5_ASAP7_75t_L | A1 rise to Y fall | 8.89 | 8.92 | +0.03 | 13.25 | 13.37 | 13.37 | 0.502 | 0.568 | 0.440 |
| path_L | tt | rise | X4 | OAI21xp5_ASAP7_75t_L | A1 fall to Y rise | 9.45 | 9.96 | +0.51 | 14.83 | 13.78 | 13.78 | 0.503 | 0.609 | 0.413 |
| path_L | tt | rise | X5 | MAJIxp5_ASAP7_75t_L | A rise to Y fall | 11.84 | 12.05 | +0.21 | 19.78 | 17.34 | 17.34 | 0.924 | 1.000 | 0.881 |
| path_L | tt | rise | X6 | XNOR2xp5_ASAP7_75t_L | A fall to Y fall | 19.25 | 18.53 | -0.72 | 11.80 | 13.26 | 11.14 | 0.433 | 0.505 | 0.411 |
| path_L | tt | rise | X7 | NAND2xp5_ASAP7_75t_L | A fall to Y rise | 9.99 | 10.42 | +0.43 | 15.16 | 13.57 | 13.57 | 0.699 | 0.870 | 0.647 |
| path_L | tt | rise | X8 | BUFx8_ASAP7_75t_L | A rise to Y rise | 43.63 | 42.48 | -1.15 | 56.11 | 56.06 | 56.06 | 50.000 | - | - |
| path_L | tt | fall | X1 | INVx1_ASAP7_75t_L | A fall to Y rise | 8.31 | 8.93 | +0.62 | 10.75 | 10.84 | 10.84 | 0.397 | 0.528 | 0.344 |
| path_L | tt | fall | X2 | NAND3xp33_ASAP7_75t_L | A rise to Y fall | 9.34 | 9.71 | +0.37 | 15.81 | 14.90 | 14.90 | 0.490 | 0.530 | 0.458 |
| path_L | tt | fall | X3 | AOI22xp5_ASAP7_75t_L | A1 fall to Y rise | 10.17 | 12.31 | +2.14 | 14.46 | 16.53 | 16.53 | 0.480 | 0.566 | 0.436 |
| path_L | tt | fall | X4 | OAI21xp5_ASAP7_75t_L | A1 rise to Y fall | 9.01 | 9.65 | +0.64 | 12.29 | 12.55 | 12.55 | 0.478 | 0.609 | 0.421 |
| path_L | tt | fall | X5 | MAJIxp5_ASAP7_75t_L | A fall to Y rise | 14.44 | 14.50 | +0.06 | 24.42 | 22.77 | 22.77 | 0.939 | 0.998 | 0.868 |
| path_L | tt | fall | X6 | XNOR2xp5_ASAP7_75t_L | A rise to Y rise | 15.01 | 15.32 | +0.32 | 9.31 | 16.46 | 8.89 | 0.459 | 0.505 | 0.367 |
| path_L | tt | fall | X7 | NAND2xp5_ASAP7_75t_L | A rise to Y fall | 7.86 | 8.88 | +1.02 | 11.72 | 11.92 | 11.92 | 0.685 | 0.870 | 0.649 |
| path_L | tt | fall | X8 | BUFx8_ASAP7_75t_L | A fall to Y fall | 42.51 | 41.39 | -1.12 | 46.12 | 46.02 | 46.02 | 50.000 | - | - |
| path_SL | tt | rise | X1 | INVx1_ASAP7_75t_SL | A rise to Y fall | 5.18 | 5.72 | +0.53 | 10.74 | 10.61 | 10.61 | 0.486 | 0.547 | 0.393 |
| path_SL | tt | rise | X2 | NAND3xp33_ASAP7_75t_SL | A fall to Y rise | 6.90 | 7.54 | +0.64 | 10.07 | 9.94 | 9.94 | 0.538 | 0.557 | 0.492 |
| path_SL | tt | rise | X3 | AOI22xp5_ASAP7_75t_SL | A1 rise to Y fall | 7.35 | 7.56 | +0.20 | 12.94 | 13.20 | 13.20 | 0.547 | 0.591 | 0.475 |
| path_SL | tt | rise | X4 | OAI21xp5_ASAP7_75t_SL | A1 fall to Y rise | 7.73 | 8.46 | +0.72 | 13.71 | 13.28 | 13.28 | 0.557 | 0.632 | 0.428 |
| path_SL | tt | rise | X5 | MAJIxp5_ASAP7_75t_SL | A rise to Y fall | 10.22 | 10.38 | +0.16 | 18.72 | 16.70 | 16.70 | 0.973 | 1.046 | 0.927 |
| path_SL | tt | rise | X6 | XNOR2xp5_ASAP7_75t_SL | A fall to Y fall | 15.91 | 15.75 | -0.16 | 11.34 | 13.46 | 10.66 | 0.458 | 0.528 | 0.428 |
| path_SL | tt | rise | X7 | NAND2xp5_ASAP7_75t_SL | A fall to Y rise | 8.51 | 9.32 | +0.81 | 14.44 | 13.57 | 13.57 | 0.765 | 0.901 | 0.677 |
| path_SL | tt | rise | X8 | BUFx8_ASAP7_75t_SL | A rise to Y rise | 37.52 | 36.83 | -0.69 | 50.62 | 50.59 | 50.59 | 50.000 | - | - |
| path_SL | tt | fall | X1 | INVx1_ASAP7_75t_SL | A fall to Y rise | 6.97 | 7.46 | +0.49 | 11.00 | 11.07 | 11.07 | 0.425 | 0.547 | 0.357 |
| path_SL | tt | fall | X2 | NAND3xp33_ASAP7_75t_SL | A rise to Y fall | 7.88 | 8.40 | +0.53 | 15.17 | 14.45 | 14.45 | 0.520 | 0.557 | 0.489 |
| path_SL | tt | fall | X3 | AOI22xp5_ASAP7_75t_SL | A1 fall to Y rise | 8.25 | 10.28 | +2.02 | 14.02 | 15.96 | 15.96 | 0.514 | 0.591 | 0.452 |
| path_SL | tt | fall | X4 | OAI21xp5_ASAP7_75t_SL | A1 rise to Y fall | 7.49 | 8.10 | +0.61 | 12.05 | 12.67 | 12.67 | 0.511 | 0.632 | 0.436 |
| path_SL | tt | fall | X5 | MAJIxp5_ASAP7_75t_SL | A fall to Y rise | 12.48 | 12.74 | +0.26 | 22.58 | 21.63 | 21.63 | 1.012 | 1.046 | 0.934 |
| path_SL | tt | fall | X6 | XNOR2xp5_ASAP7_75t_SL | A rise to Y rise | 11.96 | 12.17 | +0.21 | 8.67 | 16.09 | 8.50 | 0.509 | 0.528 | 0.409 |
| path_SL | tt | fall | X7 | NAND2xp5_ASAP7_75t_SL | A rise to Y fall | 6.45 | 7.10 | +0.65 | 11.22 | 11.93 | 11.93 | 0.732 | 0.901 | 0.677 |
| path_SL | tt | fall | X8 | BUFx8_ASAP7_75t_SL | A fall to Y fall | 36.41 | 35.78 | -0.63 | 42.30 | 42.21 | 42.21 | 50.000 | - | - |
| path_R | tt_eol_dc | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 10.83 | 11.47 | +0.65 | 9.54 | 9.52 | 9.52 | 0.386 | 0.501 | 0.345 |
| path_R | tt_eol_dc | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 10.36 | 10.65 | +0.29 | 13.05 | 12.02 | 12.02 | 0.464 | 0.495 | 0.416 |
| path_R | tt_eol_dc | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 12.25 | 11.90 | -0.36 | 14.58 | 14.65 | 14.65 | 0.443 | 0.536 | 0.401 |
| path_R | tt_eol_dc | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 13.92 | 14.03 | +0.11 | 17.66 | 16.10 | 16.10 | 0.438 | 0.577 | 0.395 |
| path_R | tt_eol_dc | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 15.57 | 15.77 | +0.20 | 22.31 | 19.37 | 19.37 | 0.851 | 0.936 | 0.809 |
| path_R | tt_eol_dc | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 27.87 | 25.34 | -2.54 | 13.35 | 14.64 | 12.93 | 0.398 | 0.473 | 0.387 |
| path_R | tt_eol_dc | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 13.94 | 13.71 | -0.24 | 17.58 | 15.19 | 15.19 | 0.629 | 0.827 | 0.612 |
| path_R | tt_eol_dc | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 58.96 | 56.73 | -2.23 | 71.02 | 70.95 | 70.95 | 50.000 | - | - |
| path_R | tt_eol_dc | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 12.66 | 13.31 | +0.65 | 11.06 | 10.97 | 10.97 | 0.357 | 0.501 | 0.326 |
| path_R | tt_eol_dc | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 12.37 | 12.60 | +0.23 | 17.78 | 16.61 | 16.61 | 0.441 | 0.489 | 0.423 |
| path_R | tt_eol_dc | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 14.92 | 17.35 | +2.43 | 16.80 | 19.36 | 19.36 | 0.436 | 0.530 | 0.414 |
| path_R | tt_eol_dc | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 12.40 | 13.21 | +0.82 | 13.70 | 13.34 | 13.34 | 0.432 | 0.577 | 0.400 |
| path_R | tt_eol_dc | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 19.69 | 19.41 | -0.28 | 30.12 | 26.88 | 26.88 | 0.839 | 0.930 | 0.778 |
| path_R | tt_eol_dc | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 22.76 | 22.80 | +0.05 | 11.27 | 18.88 | 10.46 | 0.396 | 0.472 | 0.334 |
| path_R | tt_eol_dc | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.88 | 12.72 | +1.84 | 13.16 | 12.97 | 12.97 | 0.626 | 0.827 | 0.610 |
| path_R | tt_eol_dc | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 57.23 | 54.93 | -2.31 | 55.64 | 55.51 | 55.51 | 50.000 | - | - |
| path_R | tt_eol_ids | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 10.15 | 10.82 | +0.67 | 9.85 | 9.79 | 9.79 | 0.399 | 0.508 | 0.351 |
| path_R | tt_eol_ids | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 9.96 | 10.29 | +0.33 | 12.99 | 12.00 | 12.00 | 0.473 | 0.506 | 0.425 |
| path_R | tt_eol_ids | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 11.98 | 11.70 | -0.28 | 14.91 | 14.98 | 14.98 | 0.460 | 0.545 | 0.411 |
| path_R | tt_eol_ids | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 12.99 | 13.22 | +0.23 | 17.64 | 16.06 | 16.06 | 0.450 | 0.586 | 0.400 |
| path_R | tt_eol_ids | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 15.23 | 15.49 | +0.27 | 22.66 | 19.62 | 19.62 | 0.872 | 0.953 | 0.827 |
| path_R | tt_eol_ids | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 26.43 | 24.40 | -2.03 | 13.53 | 14.93 | 13.01 | 0.408 | 0.481 | 0.393 |
| path_R | tt_eol_ids | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 13.22 | 13.22 | -0.00 | 17.68 | 15.43 | 15.43 | 0.644 | 0.840 | 0.622 |
| path_R | tt_eol_ids | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 56.76 | 54.74 | -2.02 | 69.63 | 69.57 | 69.57 | 50.000 | - | - |
| path_R | tt_eol_ids | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 11.32 | 12.02 | +0.70 | 11.57 | 11.53 | 11.53 | 0.365 | 0.508 | 0.331 |
| path_R | tt_eol_ids | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 12.13 | 12.42 | +0.29 | 17.94 | 16.84 | 16.84 | 0.457 | 0.501 | 0.432 |
| path_R | tt_eol_ids | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 13.88 | 16.35 | +2.48 | 16.87 | 19.27 | 19.27 | 0.446 | 0.540 | 0.421 |
| path_R | tt_eol_ids | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 12.09 | 12.87 | +0.78 | 13.93 | 13.67 | 13.67 | 0.445 | 0.586 | 0.406 |
| path_R | tt_eol_ids | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 18.62 | 18.54 | -0.08 | 29.70 | 26.97 | 26.97 | 0.868 | 0.948 | 0.796 |
| path_R | tt_eol_ids | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 21.37 | 21.54 | +0.17 | 11.05 | 18.97 | 10.35 | 0.416 | 0.481 | 0.340 |
| path_R | tt_eol_ids | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.52 | 12.33 | +1.80 | 13.31 | 13.16 | 13.16 | 0.642 | 0.840 | 0.621 |
| path_R | tt_eol_ids | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 55.46 | 53.51 | -1.95 | 55.28 | 55.15 | 55.15 | 50.000 | - | - |
| path_R | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 10.53 | 11.18 | +0.65 | 9.63 | 9.58 | 9.58 | 0.391 | 0.505 | 0.348 |
| path_R | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 9.99 | 10.30 | +0.31 | 12.69 | 11.70 | 11.70 | 0.468 | 0.499 | 0.419 |
| path_R | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 11.96 | 11.65 | -0.31 | 14.53 | 14.60 | 14.60 | 0.450 | 0.540 | 0.405 |
| path_R | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 13.22 | 13.38 | +0.16 | 17.11 | 15.63 | 15.63 | 0.443 | 0.581 | 0.397 |
| path_R | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 15.15 | 15.39 | +0.25 | 22.16 | 19.23 | 19.23 | 0.859 | 0.943 | 0.815 |
| path_R | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 26.83 | 24.54 | -2.30 | 13.25 | 14.54 | 12.79 | 0.402 | 0.476 | 0.389 |
| path_R | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 13.36 | 13.22 | -0.14 | 17.14 | 14.89 | 14.89 | 0.635 | 0.832 | 0.615 |
| path_R | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 56.86 | 54.76 | -2.10 | 68.71 | 68.64 | 68.64 | 50.000 | - | - |
| path_R | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 11.98 | 12.66 | +0.68 | 11.14 | 11.12 | 11.12 | 0.361 | 0.505 | 0.328 |
| path_R | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 12.02 | 12.30 | +0.28 | 17.59 | 16.48 | 16.48 | 0.448 | 0.494 | 0.426 |
| path_R | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 14.18 | 16.55 | +2.37 | 16.39 | 18.79 | 18.79 | 0.440 | 0.534 | 0.417 |
| path_R | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 12.02 | 12.79 | +0.77 | 13.59 | 13.30 | 13.30 | 0.438 | 0.581 | 0.403 |
| path_R | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 18.73 | 18.55 | -0.18 | 29.11 | 26.17 | 26.17 | 0.852 | 0.937 | 0.784 |
| path_R | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 21.67 | 21.78 | +0.10 | 10.86 | 18.35 | 10.12 | 0.405 | 0.476 | 0.336 |
| path_R | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.55 | 12.33 | +1.78 | 13.04 | 12.85 | 12.85 | 0.632 | 0.832 | 0.614 |
| path_R | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 55.52 | 53.37 | -2.14 | 54.78 | 54.65 | 54.65 | 50.000 | - | - |
| path_L | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_L | A rise to Y fall | 7.31 | 7.92 | +0.61 | 9.77 | 9.79 | 9.79 | 0.424 | 0.523 | 0.364 |
| path_L | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_L | A fall to Y rise | 8.38 | 8.82 | +0.44 | 11.20 | 10.50 | 10.50 | 0.498 | 0.524 | 0.448 |
| path_L | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_L | A1 rise to Y fall | 9.20 | 9.17 | -0.03 | 13.18 | 13.32 | 13.32 | 0.486 | 0.562 | 0.428 |
| path_L | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_L | A1 fall to Y rise | 10.25 | 10.71 | +0.46 | 15.35 | 14.13 | 14.13 | 0.494 | 0.603 | 0.410 |
| path_L | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_L | A rise to Y fall | 12.12 | 12.37 | +0.25 | 19.86 | 17.43 | 17.43 | 0.907 | 0.988 | 0.862 |
| path_L | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_L | A fall to Y fall | 20.58 | 19.54 | -1.04 | 11.88 | 13.30 | 11.26 | 0.425 | 0.499 | 0.406 |
| path_L | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_L | A fall to Y rise | 10.70 | 11.02 | +0.32 | 15.64 | 13.82 | 13.82 | 0.686 | 0.861 | 0.640 |
| path_L | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_L | A rise to Y rise | 46.06 | 44.76 | -1.30 | 58.61 | 58.56 | 58.56 | 50.000 | - | - |
| path_L | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_L | A fall to Y rise | 9.25 | 9.94 | +0.69 | 10.89 | 10.97 | 10.97 | 0.395 | 0.523 | 0.341 |
| path_L | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_L | A rise to Y fall | 9.52 | 9.88 | +0.36 | 15.77 | 14.90 | 14.90 | 0.479 | 0.521 | 0.449 |
| path_L | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_L | A1 fall to Y rise | 11.03 | 13.26 | +2.23 | 14.87 | 17.02 | 17.02 | 0.475 | 0.559 | 0.432 |
| path_L | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_L | A1 rise to Y fall | 9.28 | 9.94 | +0.66 | 12.28 | 12.54 | 12.54 | 0.467 | 0.603 | 0.417 |
| path_L | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_L | A fall to Y rise | 15.32 | 15.37 | +0.05 | 25.30 | 23.45 | 23.45 | 0.925 | 0.984 | 0.851 |
| path_L | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_L | A rise to Y rise | 15.91 | 16.22 | +0.30 | 9.54 | 16.80 | 9.09 | 0.451 | 0.499 | 0.360 |
| path_L | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_L | A rise to Y fall | 8.14 | 9.24 | +1.10 | 11.69 | 11.89 | 11.89 | 0.670 | 0.861 | 0.640 |
| path_L | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_L | A fall to Y fall | 44.58 | 43.27 | -1.32 | 47.18 | 47.08 | 47.08 | 50.000 | - | - |
| path_SL | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_SL | A rise to Y fall | 5.34 | 5.89 | +0.54 | 10.30 | 10.21 | 10.21 | 0.464 | 0.542 | 0.383 |
| path_SL | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_SL | A fall to Y rise | 7.34 | 7.91 | +0.57 | 10.34 | 10.02 | 10.02 | 0.529 | 0.548 | 0.485 |
| path_SL | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_SL | A1 rise to Y fall | 7.56 | 7.72 | +0.16 | 12.77 | 12.99 | 12.99 | 0.526 | 0.584 | 0.461 |
| path_SL | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_SL | A1 fall to Y rise | 8.38 | 9.11 | +0.73 | 14.06 | 13.50 | 13.50 | 0.549 | 0.625 | 0.424 |
| path_SL | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_SL | A rise to Y fall | 10.45 | 10.60 | +0.15 | 18.76 | 16.70 | 16.70 | 0.953 | 1.031 | 0.908 |
| path_SL | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_SL | A fall to Y fall | 16.87 | 16.56 | -0.31 | 11.36 | 13.24 | 10.66 | 0.447 | 0.521 | 0.421 |
| path_SL | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_SL | A fall to Y rise | 9.09 | 9.82 | +0.73 | 14.81 | 13.64 | 13.64 | 0.750 | 0.890 | 0.668 |
| path_SL | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_SL | A rise to Y rise | 39.48 | 38.66 | -0.82 | 52.56 | 52.52 | 52.52 | 50.000 | - | - |
| path_SL | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_SL | A fall to Y rise | 7.67 | 8.24 | +0.57 | 10.78 | 10.86 | 10.86 | 0.427 | 0.542 | 0.354 |
| path_SL | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_SL | A rise to Y fall | 7.98 | 8.44 | +0.47 | 15.06 | 14.33 | 14.33 | 0.507 | 0.548 | 0.476 |
| path_SL | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_SL | A1 fall to Y rise | 8.99 | 11.09 | +2.11 | 14.29 | 16.26 | 16.26 | 0.510 | 0.583 | 0.448 |
| path_SL | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_SL | A1 rise to Y fall | 7.66 | 8.23 | +0.57 | 11.91 | 12.52 | 12.52 | 0.497 | 0.625 | 0.430 |
| path_SL | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_SL | A fall to Y rise | 13.21 | 13.44 | +0.23 | 23.19 | 22.12 | 22.12 | 0.998 | 1.030 | 0.919 |
| path_SL | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_SL | A rise to Y rise | 12.55 | 12.80 | +0.25 | 8.81 | 16.21 | 8.63 | 0.501 | 0.521 | 0.398 |
| path_SL | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_SL | A rise to Y fall | 6.67 | 7.33 | +0.66 | 11.15 | 11.74 | 11.74 | 0.710 | 0.890 | 0.665 |
| path_SL | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_SL | A fall to Y fall | 38.06 | 37.28 | -0.79 | 43.08 | 42.98 | 42.98 | 50.000 | - | - |
| path_R | tt_eol_vth | rise | X1 | INVx1_ASAP7_75t_R | A rise to Y fall | 10.55 | 11.19 | +0.65 | 9.62 | 9.58 | 9.58 | 0.391 | 0.505 | 0.348 |
| path_R | tt_eol_vth | rise | X2 | NAND3xp33_ASAP7_75t_R | A fall to Y rise | 10.02 | 10.33 | +0.31 | 12.71 | 11.73 | 11.73 | 0.468 | 0.499 | 0.419 |
| path_R | tt_eol_vth | rise | X3 | AOI22xp5_ASAP7_75t_R | A1 rise to Y fall | 11.97 | 11.66 | -0.31 | 14.52 | 14.59 | 14.59 | 0.450 | 0.540 | 0.404 |
| path_R | tt_eol_vth | rise | X4 | OAI21xp5_ASAP7_75t_R | A1 fall to Y rise | 13.27 | 13.42 | +0.16 | 17.14 | 15.65 | 15.65 | 0.443 | 0.581 | 0.397 |
| path_R | tt_eol_vth | rise | X5 | MAJIxp5_ASAP7_75t_R | A rise to Y fall | 15.16 | 15.40 | +0.24 | 22.16 | 19.23 | 19.23 | 0.859 | 0.942 | 0.815 |
| path_R | tt_eol_vth | rise | X6 | XNOR2xp5_ASAP7_75t_R | A fall to Y fall | 26.90 | 24.59 | -2.31 | 13.25 | 14.55 | 12.79 | 0.401 | 0.476 | 0.389 |
| path_R | tt_eol_vth | rise | X7 | NAND2xp5_ASAP7_75t_R | A fall to Y rise | 13.40 | 13.25 | -0.15 | 17.17 | 14.91 | 14.91 | 0.634 | 0.832 | 0.615 |
| path_R | tt_eol_vth | rise | X8 | BUFx8_ASAP7_75t_R | A rise to Y rise | 57.00 | 54.89 | -2.11 | 68.86 | 68.79 | 68.79 | 50.000 | - | - |
| path_R | tt_eol_vth | fall | X1 | INVx1_ASAP7_75t_R | A fall to Y rise | 12.03 | 12.71 | +0.68 | 11.13 | 11.12 | 11.12 | 0.361 | 0.505 | 0.328 |
| path_R | tt_eol_vth | fall | X2 | NAND3xp33_ASAP7_75t_R | A rise to Y fall | 12.02 | 12.30 | +0.28 | 17.59 | 16.47 | 16.47 | 0.448 | 0.494 | 0.426 |
| path_R | tt_eol_vth | fall | X3 | AOI22xp5_ASAP7_75t_R | A1 fall to Y rise | 14.22 | 16.59 | +2.37 | 16.42 | 18.82 | 18.82 | 0.440 | 0.534 | 0.417 |
| path_R | tt_eol_vth | fall | X4 | OAI21xp5_ASAP7_75t_R | A1 rise to Y fall | 12.03 | 12.80 | +0.77 | 13.59 | 13.30 | 13.30 | 0.437 | 0.581 | 0.403 |
| path_R | tt_eol_vth | fall | X5 | MAJIxp5_ASAP7_75t_R | A fall to Y rise | 18.77 | 18.60 | -0.18 | 29.16 | 26.21 | 26.21 | 0.851 | 0.936 | 0.784 |
| path_R | tt_eol_vth | fall | X6 | XNOR2xp5_ASAP7_75t_R | A rise to Y rise | 21.71 | 21.81 | +0.10 | 10.87 | 18.37 | 10.12 | 0.405 | 0.475 | 0.336 |
| path_R | tt_eol_vth | fall | X7 | NAND2xp5_ASAP7_75t_R | A rise to Y fall | 10.56 | 12.34 | +1.78 | 13.04 | 12.85 | 12.85 | 0.631 | 0.832 | 0.614 |
| path_R | tt_eol_vth | fall | X8 | BUFx8_ASAP7_75t_R | A fall to Y fall | 55.62 | 53.46 | -2.15 | 54.82 | 54.69 | 54.69 | 50.000 | - | - |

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
| path_R | tt | rise | X1 | INVx1_ASAP7_75t_R | 10.61 | 10.27 | none | 10.27 | none | 10.27 | 10.27 | 9.94 | 9.95 | +0.33 | +0.00 | +0.00 | +0.00 | +0.33 |
| path_R | tt | rise | X2 | NAND3xp33_ASAP7_75t_R | 9.76 | 9.76 | B=1 C=1 | 9.76 | B=1 C=1 | 9.78 | 9.75 | 9.41 | 9.41 | -0.00 | +0.00 | -0.02 | +0.02 | +0.34 |
| path_R | tt | rise | X3 | AOI22xp5_ASAP7_75t_R | 11.28 | 11.29 | A2=1 B1=0 B2=0 | 11.29 | A2=1 B1=0 B2=0 | 11.49 | 11.85 | 11.54 | 11.54 | -0.01 | +0.00 | -0.21 | -0.36 | +0.31 |
| path_R | tt | rise | X4 | OAI21xp5_ASAP7_75t_R | 12.48 | 12.62 | A2=0 B=1 | 12.62 | A2=0 B=1 | 12.61 | 12.70 | 12.25 | 12.26 | -0.14 | +0.00 | +0.01 | -0.09 | +0.45 |
| path_R | tt | rise | X5 | MAJIxp5_ASAP7_75t_R | 14.91 | 14.91 | B=0 C=1 | 13.77 | B=1 C=0 | 14.15 | 14.96 | 14.63 | 14.63 | +0.00 | +1.14 | -0.38 | -0.81 | +0.34 |
| path_R | tt | rise | X6 | XNOR2xp5_ASAP7_75t_R | 23.25 | 23.26 | B=1 | 23.26 | B=1 | 24.18 | 25.26 | 25.16 | 25.16 | -0.01 | +0.00 | -0.92 | -1.08 | +0.10 |
| path_R | tt | rise | X7 | NAND2xp5_ASAP7_75t_R | 12.45 | 12.44 | B=1 | 12.44 | B=1 | 12.04 | 12.61 | 12.45 | 12.46 | +0.01 | +0.00 | +0.40 | -0.57 | +0.16 |
| path_R | tt | rise | X8 | BUFx8_ASAP7_75t_R | 51.75 | 51.77 | none | 51.77 | none | 52.40 | 53.65 | 53.65 | 53.65 | -0.01 | +0.00 | -0.63 | -1.25 | +0.00 |
| path_R | tt | fall | X1 | INVx1_ASAP7_75t_R | 11.58 | 11.15 | none | 11.15 | none | 11.15 | 11.15 | 10.89 | 10.89 | +0.43 | +0.00 | +0.00 | +0.00 | +0.26 |
| path_R | tt | fall | X2 | NAND3xp33_ASAP7_75t_R | 12.11 | 12.10 | B=1 C=1 | 12.10 | B=1 C=1 | 12.09 | 12.05 | 11.81 | 11.81 | +0.01 | +0.00 | +0.01 | +0.04 | +0.24 |
| path_R | tt | fall | X3 | AOI22xp5_ASAP7_75t_R | 15.44 | 15.55 | A2=1 B1=0 B2=1 | 12.72 | A2=1 B1=0 B2=0 | 13.02 | 13.31 | 13.13 | 13.13 | -0.11 | +2.83 | -0.30 | -0.29 | +0.18 |
| path_R | tt | fall | X4 | OAI21xp5_ASAP7_75t_R | 12.34 | 12.34 | A2=0 B=1 | 12.34 | A2=0 B=1 | 11.70 | 11.92 | 11.63 | 11.63 | -0.01 | +0.00 | +0.65 | -0.22 | +0.29 |
| path_R | tt | fall | X5 | MAJIxp5_ASAP7_75t_R | 17.48 | 17.47 | B=1 C=0 | 17.47 | B=1 C=0 | 17.53 | 18.21 | 17.56 | 17.56 | +0.01 | +0.00 | -0.07 | -0.68 | +0.65 |
| path_R | tt | fall | X6 | XNOR2xp5_ASAP7_75t_R | 20.63 | 20.59 | B=1 | 20.59 | B=1 | 21.10 | 20.87 | 20.46 | 20.46 | +0.04 | +0.00 | -0.51 | +0.23 | +0.41 |
| path_R | tt | fall | X7 | NAND2xp5_ASAP7_75t_R | 11.86 | 11.75 | B=1 | 11.75 | B=1 | 10.11 | 10.32 | 10.18 | 10.18 | +0.11 | +0.00 | +1.64 | -0.21 | +0.13 |
| path_R | tt | fall | X8 | BUFx8_ASAP7_75t_R | 50.89 | 50.93 | none | 50.93 | none | 50.99 | 52.78 | 52.78 | 52.79 | -0.03 | +0.00 | -0.06 | -1.80 | +0.00 |
| path_L | tt | rise | X1 | INVx1_ASAP7_75t_L | 7.51 | 7.30 | none | 7.30 | none | 7.30 | 7.30 | 6.90 | 6.90 | +0.20 | +0.00 | +0.00 | +0.00 | +0.40 |
| path_L | tt | rise | X2 | NAND3xp33_ASAP7_75t_L | 8.37 | 8.37 | B=1 C=1 | 8.37 | B=1 C=1 | 8.37 | 8.15 | 7.88 | 7.88 | +0.00 | +0.00 | +0.01 | +0.22 | +0.27 |
| path_L | tt | rise | X3 | AOI22xp5_ASAP7_75t_L | 8.92 | 8.92 | A2=1 B1=0 B2=0 | 8.92 | A2=1 B1=0 B2=0 | 9.01 | 9.19 | 8.89 | 8.89 | -0.00 | +0.00 | -0.08 | -0.18 | +0.30 |
| path_L | tt | rise | X4 | OAI21xp5_ASAP7_75t_L | 9.96 | 10.07 | A2=0 B=1 | 10.07 | A2=0 B=1 | 10.05 | 10.09 | 9.45 | 9.45 | -0.11 | +0.00 | +0.02 | -0.04 | +0.64 |
| path_L | tt | rise | X5 | MAJIxp5_ASAP7_75t_L | 12.05 | 12.05 | B=0 C=1 | 11.36 | B=1 C=0 | 11.59 | 12.08 | 11.84 | 11.84 | +0.01 | +0.69 | -0.23 | -0.49 | +0.23 |
| path_L | tt | rise | X6 | XNOR2xp5_ASAP7_75t_L | 18.53 | 18.56 | B=1 | 18.56 | B=1 | 19.19 | 19.37 | 19.24 | 19.25 | -0.03 | +0.00 | -0.63 | -0.18 | +0.12 |
| path_L | tt | rise | X7 | NAND2xp5_ASAP7_75t_L | 10.42 | 10.42 | B=1 | 10.42 | B=1 | 10.02 | 10.28 | 9.99 | 9.99 | +0.00 | +0.00 | +0.40 | -0.26 | +0.29 |
| path_L | tt | rise | X8 | BUFx8_ASAP7_75t_L | 42.48 | 42.48 | none | 42.48 | none | 42.87 | 43.63 | 43.63 | 43.63 | -0.00 | +0.00 | -0.39 | -0.76 | +0.00 |
| path_L | tt | fall | X1 | INVx1_ASAP7_75t_L | 8.93 | 8.66 | none | 8.66 | none | 8.66 | 8.66 | 8.31 | 8.31 | +0.27 | +0.00 | +0.00 | +0.00 | +0.35 |
| path_L | tt | fall | X2 | NAND3xp33_ASAP7_75t_L | 9.71 | 9.71 | B=1 C=1 | 9.71 | B=1 C=1 | 9.69 | 9.58 | 9.34 | 9.34 | -0.01 | +0.00 | +0.02 | +0.12 | +0.24 |
| path_L | tt | fall | X3 | AOI22xp5_ASAP7_75t_L | 12.31 | 12.38 | A2=1 B1=0 B2=1 | 10.15 | A2=1 B1=0 B2=0 | 10.34 | 10.42 | 10.17 | 10.17 | -0.07 | +2.23 | -0.19 | -0.08 | +0.26 |
| path_L | tt | fall | X4 | OAI21xp5_ASAP7_75t_L | 9.65 | 9.77 | A2=0 B=1 | 9.77 | A2=0 B=1 | 9.35 | 9.35 | 9.01 | 9.01 | -0.12 | +0.00 | +0.42 | +0.00 | +0.33 |
| path_L | tt | fall | X5 | MAJIxp5_ASAP7_75t_L | 14.50 | 14.48 | B=1 C=0 | 14.48 | B=1 C=0 | 14.43 | 14.92 | 14.44 | 14.44 | +0.02 | +0.00 | +0.05 | -0.50 | +0.48 |
| path_L | tt | fall | X6 | XNOR2xp5_ASAP7_75t_L | 15.32 | 15.35 | B=1 | 15.35 | B=1 | 15.50 | 15.40 | 15.01 | 15.01 | -0.03 | +0.00 | -0.15 | +0.11 | +0.39 |
| path_L | tt | fall | X7 | NAND2xp5_ASAP7_75t_L | 8.88 | 8.89 | B=1 | 8.89 | B=1 | 7.95 | 8.05 | 7.86 | 7.86 | -0.01 | +0.00 | +0.94 | -0.10 | +0.19 |
| path_L | tt | fall | X8 | BUFx8_ASAP7_75t_L | 41.39 | 41.41 | none | 41.41 | none | 41.36 | 42.52 | 42.52 | 42.51 | -0.02 | +0.00 | +0.05 | -1.16 | +0.00 |
| path_SL | tt | rise | X1 | INVx1_ASAP7_75t_SL | 5.72 | 5.62 | none | 5.62 | none | 5.62 | 5.62 | 5.18 | 5.18 | +0.10 | +0.00 | +0.00 | +0.00 | +0.44 |
| path_SL | tt | rise | X2 | NAND3xp33_ASAP7_75t_SL | 7.54 | 7.56 | B=1 C=1 | 7.56 | B=1 C=1 | 7.59 | 7.11 | 6.90 | 6.90 | -0.02 | +0.00 | -0.03 | +0.48 | +0.21 |
| path_SL | tt | rise | X3 | AOI22xp5_ASAP7_75t_SL | 7.56 | 7.55 | A2=1 B1=0 B2=0 | 7.55 | A2=1 B1=0 B2=0 | 7.57 | 7.65 | 7.35 | 7.35 | +0.00 | +0.00 | -0.01 | -0.08 | +0.30 |
| path_SL | tt | rise | X4 | OAI21xp5_ASAP7_75t_SL | 8.46 | 8.55 | A2=0 B=1 | 8.55 | A2=0 B=1 | 8.52 | 8.49 | 7.73 | 7.73 | -0.09 | +0.00 | +0.03 | +0.03 | +0.76 |
| path_SL | tt | rise | X5 | MAJIxp5_ASAP7_75t_SL | 10.38 | 10.43 | B=0 C=1 | 10.04 | B=1 C=0 | 10.12 | 10.43 | 10.22 | 10.22 | -0.05 | +0.39 | -0.08 | -0.31 | +0.22 |
| path_SL | tt | rise | X6 | XNOR2xp5_ASAP7_75t_SL | 15.75 | 15.80 | B=1 | 15.80 | B=1 | 16.23 | 16.04 | 15.91 | 15.91 | -0.05 | +0.00 | -0.43 | +0.19 | +0.14 |
| path_SL | tt | rise | X7 | NAND2xp5_ASAP7_75t_SL | 9.32 | 9.36 | B=1 | 9.36 | B=1 | 8.86 | 8.93 | 8.51 | 8.51 | -0.05 | +0.00 | +0.50 | -0.06 | +0.42 |
| path_SL | tt | rise | X8 | BUFx8_ASAP7_75t_SL | 36.83 | 36.83 | none | 36.83 | none | 37.00 | 37.52 | 37.52 | 37.52 | -0.00 | +0.00 | -0.17 | -0.52 | +0.00 |
| path_SL | tt | fall | X1 | INVx1_ASAP7_75t_SL | 7.46 | 7.31 | none | 7.31 | none | 7.31 | 7.31 | 6.97 | 6.97 | +0.15 | +0.00 | +0.00 | +0.00 | +0.34 |
| path_SL | tt | fall | X2 | NAND3xp33_ASAP7_75t_SL | 8.40 | 8.44 | B=1 C=1 | 8.44 | B=1 C=1 | 8.43 | 8.07 | 7.87 | 7.88 | -0.04 | +0.00 | +0.01 | +0.36 | +0.20 |
| path_SL | tt | fall | X3 | AOI22xp5_ASAP7_75t_SL | 10.28 | 10.32 | A2=1 B1=0 B2=1 | 8.48 | A2=1 B1=0 B2=0 | 8.58 | 8.54 | 8.25 | 8.25 | -0.04 | +1.84 | -0.10 | +0.04 | +0.29 |
| path_SL | tt | fall | X4 | OAI21xp5_ASAP7_75t_SL | 8.10 | 8.19 | A2=0 B=1 | 8.19 | A2=0 B=1 | 7.94 | 7.85 | 7.48 | 7.49 | -0.10 | +0.00 | +0.26 | +0.08 | +0.37 |
| path_SL | tt | fall | X5 | MAJIxp5_ASAP7_75t_SL | 12.74 | 12.71 | B=1 C=0 | 12.71 | B=1 C=0 | 12.60 | 12.91 | 12.48 | 12.48 | +0.03 | +0.00 | +0.12 | -0.31 | +0.43 |
| path_SL | tt | fall | X6 | XNOR2xp5_ASAP7_75t_SL | 12.17 | 12.22 | B=1 | 12.22 | B=1 | 12.26 | 12.29 | 11.96 | 11.96 | -0.05 | +0.00 | -0.04 | -0.03 | +0.33 |
| path_SL | tt | fall | X7 | NAND2xp5_ASAP7_75t_SL | 7.10 | 7.13 | B=1 | 7.13 | B=1 | 6.67 | 6.69 | 6.45 | 6.45 | -0.03 | +0.00 | +0.46 | -0.02 | +0.24 |
| path_SL | tt | fall | X8 | BUFx8_ASAP7_75t_SL | 35.78 | 35.79 | none | 35.79 | none | 35.64 | 36.41 | 36.41 | 36.41 | -0.01 | +0.00 | +0.15 | -0.78 | +0.00 |
| path_R | tt_eol_dc | rise | X1 | INVx1_ASAP7_75t_R | 11.47 | 11.10 | none | 11.10 | none | 11.10 | 11.10 | 10.82 | 10.83 | +0.37 | +0.00 | +0.00 | +0.00 | +0.28 |
| path_R | tt_eol_dc | rise | X2 | NAND3xp33_ASAP7_75t_R | 10.65 | 10.64 | B=1 C=1 | 10.64 | B=1 C=1 | 10.65 | 10.73 | 10.36 | 10.36 | +0.00 | +0.00 | -0.01 | -0.08 | +0.37 |
| path_R | tt_eol_dc | rise | X3 | AOI22xp5_ASAP7_75t_R | 11.90 | 11.90 | A2=1 B1=0 B2=0 | 11.90 | A2=1 B1=0 B2=0 | 12.15 | 12.54 | 12.25 | 12.25 | -0.01 | +0.00 | -0.24 | -0.39 | +0.28 |
| path_R | tt_eol_dc | rise | X4 | OAI21xp5_ASAP7_75t_R | 14.03 | 14.23 | A2=0 B=1 | 14.23 | A2=0 B=1 | 14.21 | 14.34 | 13.92 | 13.92 | -0.19 | +0.00 | +0.02 | -0.13 | +0.42 |
| path_R | tt_eol_dc | rise | X5 | MAJIxp5_ASAP7_75t_R | 15.77 | 15.77 | B=0 C=1 | 14.59 | B=1 C=0 | 15.05 | 15.89 | 15.57 | 15.57 | -0.00 | +1.18 | -0.46 | -0.84 | +0.32 |
| path_R | tt_eol_dc | rise | X6 | XNOR2xp5_ASAP7_75t_R | 25.34 | 25.34 | B=1 | 25.34 | B=1 | 26.34 | 27.96 | 27.88 | 27.87 | -0.01 | +0.00 | -1.00 | -1.61 | +0.08 |
| path_R | tt_eol_dc | rise | X7 | NAND2xp5_ASAP7_75t_R | 13.71 | 13.69 | B=1 | 13.69 | B=1 | 13.25 | 14.08 | 13.94 | 13.94 | +0.01 | +0.00 | +0.44 | -0.83 | +0.14 |
| path_R | tt_eol_dc | rise | X8 | BUFx8_ASAP7_75t_R | 56.73 | 56.75 | none | 56.75 | none | 57.52 | 58.96 | 58.96 | 58.96 | -0.02 | +0.00 | -0.77 | -1.44 | +0.00 |
| path_R | tt_eol_dc | fall | X1 | INVx1_ASAP7_75t_R | 13.31 | 12.90 | none | 12.90 | none | 12.90 | 12.90 | 12.65 | 12.66 | +0.41 | +0.00 | +0.00 | +0.00 | +0.25 |
| path_R | tt_eol_dc | fall | X2 | NAND3xp33_ASAP7_75t_R | 12.60 | 12.59 | B=1 C=1 | 12.59 | B=1 C=1 | 12.61 | 12.55 | 12.37 | 12.37 | +0.01 | +0.00 | -0.03 | +0.07 | +0.18 |
| path_R | tt_eol_dc | fall | X3 | AOI22xp5_ASAP7_75t_R | 17.35 | 17.47 | A2=1 B1=0 B2=1 | 14.20 | A2=1 B1=0 B2=0 | 14.55 | 15.10 | 14.92 | 14.92 | -0.12 | +3.27 | -0.35 | -0.55 | +0.17 |
| path_R | tt_eol_dc | fall | X4 | OAI21xp5_ASAP7_75t_R | 13.21 | 13.22 | A2=0 B=1 | 13.22 | A2=0 B=1 | 12.45 | 12.64 | 12.40 | 12.40 | -0.00 | +0.00 | +0.76 | -0.19 | +0.24 |
| path_R | tt_eol_dc | fall | X5 | MAJIxp5_ASAP7_75t_R | 19.41 | 19.40 | B=1 C=0 | 19.40 | B=1 C=0 | 19.50 | 20.30 | 19.69 | 19.69 | +0.01 | +0.00 | -0.10 | -0.81 | +0.61 |
| path_R | tt_eol_dc | fall | X6 | XNOR2xp5_ASAP7_75t_R | 22.80 | 22.73 | B=1 | 22.73 | B=1 | 23.44 | 23.12 | 22.76 | 22.76 | +0.07 | +0.00 | -0.71 | +0.32 | +0.37 |
| path_R | tt_eol_dc | fall | X7 | NAND2xp5_ASAP7_75t_R | 12.72 | 12.58 | B=1 | 12.58 | B=1 | 10.75 | 10.98 | 10.88 | 10.88 | +0.14 | +0.00 | +1.83 | -0.23 | +0.10 |
| path_R | tt_eol_dc | fall | X8 | BUFx8_ASAP7_75t_R | 54.93 | 54.96 | none | 54.96 | none | 55.03 | 57.23 | 57.23 | 57.23 | -0.04 | +0.00 | -0.06 | -2.21 | +0.00 |
| path_R | tt_eol_ids | rise | X1 | INVx1_ASAP7_75t_R | 10.82 | 10.48 | none | 10.48 | none | 10.48 | 10.48 | 10.14 | 10.15 | +0.34 | +0.00 | +0.00 | +0.00 | +0.34 |
| path_R | tt_eol_ids | rise | X2 | NAND3xp33_ASAP7_75t_R | 10.29 | 10.29 | B=1 C=1 | 10.29 | B=1 C=1 | 10.31 | 10.32 | 9.96 | 9.96 | -0.00 | +0.00 | -0.02 | -0.01 | +0.36 |
| path_R | tt_eol_ids | rise | X3 | AOI22xp5_ASAP7_75t_R | 11.70 | 11.71 | A2=1 B1=0 B2=0 | 11.71 | A2=1 B1=0 B2=0 | 11.92 | 12.30 | 11.98 | 11.98 | -0.01 | +0.00 | -0.22 | -0.37 | +0.32 |
| path_R | tt_eol_ids | rise | X4 | OAI21xp5_ASAP7_75t_R | 13.22 | 13.37 | A2=0 B=1 | 13.37 | A2=0 B=1 | 13.35 | 13.46 | 12.99 | 12.99 | -0.15 | +0.00 | +0.01 | -0.10 | +0.47 |
| path_R | tt_eol_ids | rise | X5 | MAJIxp5_ASAP7_75t_R | 15.49 | 15.49 | B=0 C=1 | 14.33 | B=1 C=0 | 14.77 | 15.57 | 15.23 | 15.23 | +0.00 | +1.16 | -0.44 | -0.80 | +0.34 |
| path_R | tt_eol_ids | rise | X6 | XNOR2xp5_ASAP7_75t_R | 24.40 | 24.41 | B=1 | 24.41 | B=1 | 25.35 | 26.54 | 26.43 | 26.43 | -0.01 | +0.00 | -0.94 | -1.18 | +0.10 |
| path_R | tt_eol_ids | rise | X7 | NAND2xp5_ASAP7_75t_R | 13.22 | 13.21 | B=1 | 13.21 | B=1 | 12.76 | 13.38 | 13.22 | 13.22 | +0.01 | +0.00 | +0.44 | -0.62 | +0.16 |
| path_R | tt_eol_ids | rise | X8 | BUFx8_ASAP7_75t_R | 54.74 | 54.75 | none | 54.75 | none | 55.44 | 56.77 | 56.77 | 56.76 | -0.01 | +0.00 | -0.69 | -1.32 | +0.00 |
| path_R | tt_eol_ids | fall | X1 | INVx1_ASAP7_75t_R | 12.02 | 11.59 | none | 11.59 | none | 11.59 | 11.59 | 11.31 | 11.32 | +0.43 | +0.00 | +0.00 | +0.00 | +0.28 |
| path_R | tt_eol_ids | fall | X2 | NAND3xp33_ASAP7_75t_R | 12.42 | 12.41 | B=1 C=1 | 12.41 | B=1 C=1 | 12.42 | 12.38 | 12.13 | 12.13 | +0.01 | +0.00 | -0.01 | +0.04 | +0.24 |
| path_R | tt_eol_ids | fall | X3 | AOI22xp5_ASAP7_75t_R | 16.35 | 16.47 | A2=1 B1=0 B2=1 | 13.42 | A2=1 B1=0 B2=0 | 13.72 | 14.07 | 13.88 | 13.88 | -0.11 | +3.04 | -0.30 | -0.35 | +0.19 |
| path_R | tt_eol_ids | fall | X4 | OAI21xp5_ASAP7_75t_R | 12.87 | 12.87 | A2=0 B=1 | 12.87 | A2=0 B=1 | 12.19 | 12.38 | 12.09 | 12.09 | -0.00 | +0.00 | +0.68 | -0.19 | +0.29 |
| path_R | tt_eol_ids | fall | X5 | MAJIxp5_ASAP7_75t_R | 18.54 | 18.53 | B=1 C=0 | 18.53 | B=1 C=0 | 18.60 | 19.30 | 18.62 | 18.62 | +0.01 | +0.00 | -0.07 | -0.70 | +0.68 |
| path_R | tt_eol_ids | fall | X6 | XNOR2xp5_ASAP7_75t_R | 21.54 | 21.51 | B=1 | 21.51 | B=1 | 22.04 | 21.79 | 21.37 | 21.37 | +0.03 | +0.00 | -0.53 | +0.25 | +0.42 |
| path_R | tt_eol_ids | fall | X7 | NAND2xp5_ASAP7_75t_R | 12.33 | 12.21 | B=1 | 12.21 | B=1 | 10.44 | 10.66 | 10.52 | 10.52 | +0.12 | +0.00 | +1.76 | -0.21 | +0.13 |
| path_R | tt_eol_ids | fall | X8 | BUFx8_ASAP7_75t_R | 53.51 | 53.54 | none | 53.54 | none | 53.59 | 55.46 | 55.46 | 55.46 | -0.03 | +0.00 | -0.05 | -1.87 | +0.00 |
| path_R | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_R | 11.18 | 10.83 | none | 10.83 | none | 10.83 | 10.83 | 10.52 | 10.53 | +0.35 | +0.00 | +0.00 | +0.00 | +0.31 |
| path_R | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_R | 10.30 | 10.30 | B=1 C=1 | 10.30 | B=1 C=1 | 10.31 | 10.36 | 10.00 | 9.99 | +0.00 | +0.00 | -0.01 | -0.04 | +0.36 |
| path_R | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_R | 11.65 | 11.65 | A2=1 B1=0 B2=0 | 11.65 | A2=1 B1=0 B2=0 | 11.88 | 12.26 | 11.96 | 11.96 | -0.01 | +0.00 | -0.23 | -0.37 | +0.30 |
| path_R | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_R | 13.38 | 13.55 | A2=0 B=1 | 13.55 | A2=0 B=1 | 13.54 | 13.66 | 13.22 | 13.22 | -0.17 | +0.00 | +0.02 | -0.12 | +0.43 |
| path_R | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_R | 15.39 | 15.39 | B=0 C=1 | 14.22 | B=1 C=0 | 14.65 | 15.48 | 15.15 | 15.15 | +0.00 | +1.17 | -0.43 | -0.83 | +0.33 |
| path_R | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_R | 24.54 | 24.55 | B=1 | 24.55 | B=1 | 25.51 | 26.92 | 26.84 | 26.83 | -0.01 | +0.00 | -0.96 | -1.41 | +0.09 |
| path_R | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_R | 13.22 | 13.21 | B=1 | 13.21 | B=1 | 12.78 | 13.51 | 13.36 | 13.36 | +0.01 | +0.00 | +0.43 | -0.73 | +0.15 |
| path_R | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_R | 54.76 | 54.78 | none | 54.78 | none | 55.49 | 56.87 | 56.87 | 56.86 | -0.01 | +0.00 | -0.72 | -1.38 | +0.00 |
| path_R | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_R | 12.66 | 12.24 | none | 12.24 | none | 12.24 | 12.24 | 11.97 | 11.98 | +0.42 | +0.00 | +0.00 | +0.00 | +0.26 |
| path_R | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_R | 12.30 | 12.29 | B=1 C=1 | 12.29 | B=1 C=1 | 12.29 | 12.22 | 12.02 | 12.02 | +0.01 | +0.00 | -0.00 | +0.07 | +0.21 |
| path_R | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_R | 16.55 | 16.66 | A2=1 B1=0 B2=1 | 13.58 | A2=1 B1=0 B2=0 | 13.91 | 14.36 | 14.18 | 14.18 | -0.11 | +3.08 | -0.32 | -0.45 | +0.18 |
| path_R | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_R | 12.79 | 12.79 | A2=0 B=1 | 12.79 | A2=0 B=1 | 12.09 | 12.28 | 12.02 | 12.02 | -0.00 | +0.00 | +0.70 | -0.19 | +0.26 |
| path_R | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_R | 18.55 | 18.54 | B=1 C=0 | 18.54 | B=1 C=0 | 18.62 | 19.37 | 18.73 | 18.73 | +0.01 | +0.00 | -0.08 | -0.75 | +0.64 |
| path_R | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_R | 21.78 | 21.72 | B=1 | 21.72 | B=1 | 22.34 | 22.06 | 21.67 | 21.67 | +0.06 | +0.00 | -0.62 | +0.29 | +0.39 |
| path_R | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_R | 12.33 | 12.20 | B=1 | 12.20 | B=1 | 10.45 | 10.66 | 10.55 | 10.55 | +0.13 | +0.00 | +1.75 | -0.21 | +0.11 |
| path_R | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_R | 53.37 | 53.41 | none | 53.41 | none | 53.47 | 55.52 | 55.52 | 55.52 | -0.03 | +0.00 | -0.06 | -2.05 | +0.00 |
| path_L | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_L | 7.92 | 7.68 | none | 7.68 | none | 7.68 | 7.68 | 7.30 | 7.31 | +0.24 | +0.00 | +0.00 | +0.00 | +0.38 |
| path_L | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_L | 8.82 | 8.82 | B=1 C=1 | 8.82 | B=1 C=1 | 8.81 | 8.68 | 8.38 | 8.38 | +0.00 | +0.00 | +0.01 | +0.14 | +0.30 |
| path_L | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_L | 9.17 | 9.18 | A2=1 B1=0 B2=0 | 9.18 | A2=1 B1=0 B2=0 | 9.29 | 9.50 | 9.20 | 9.20 | -0.01 | +0.00 | -0.11 | -0.21 | +0.30 |
| path_L | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_L | 10.71 | 10.82 | A2=0 B=1 | 10.82 | A2=0 B=1 | 10.80 | 10.89 | 10.25 | 10.25 | -0.11 | +0.00 | +0.02 | -0.09 | +0.64 |
| path_L | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_L | 12.37 | 12.37 | B=0 C=1 | 11.62 | B=1 C=0 | 11.91 | 12.38 | 12.12 | 12.12 | +0.00 | +0.75 | -0.29 | -0.47 | +0.26 |
| path_L | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_L | 19.54 | 19.57 | B=1 | 19.57 | B=1 | 20.25 | 20.69 | 20.58 | 20.58 | -0.03 | +0.00 | -0.68 | -0.44 | +0.11 |
| path_L | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_L | 11.02 | 11.02 | B=1 | 11.02 | B=1 | 10.61 | 10.98 | 10.70 | 10.70 | +0.01 | +0.00 | +0.41 | -0.37 | +0.28 |
| path_L | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_L | 44.76 | 44.76 | none | 44.76 | none | 45.23 | 46.07 | 46.07 | 46.06 | -0.01 | +0.00 | -0.47 | -0.83 | +0.00 |
| path_L | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_L | 9.94 | 9.63 | none | 9.63 | none | 9.63 | 9.63 | 9.24 | 9.25 | +0.31 | +0.00 | +0.00 | +0.00 | +0.39 |
| path_L | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_L | 9.88 | 9.89 | B=1 C=1 | 9.89 | B=1 C=1 | 9.87 | 9.76 | 9.52 | 9.52 | -0.01 | +0.00 | +0.02 | +0.11 | +0.24 |
| path_L | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_L | 13.26 | 13.34 | A2=1 B1=0 B2=1 | 10.90 | A2=1 B1=0 B2=0 | 11.10 | 11.30 | 11.03 | 11.03 | -0.08 | +2.44 | -0.20 | -0.20 | +0.27 |
| path_L | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_L | 9.94 | 10.05 | A2=0 B=1 | 10.05 | A2=0 B=1 | 9.60 | 9.59 | 9.28 | 9.28 | -0.11 | +0.00 | +0.45 | +0.02 | +0.30 |
| path_L | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_L | 15.37 | 15.35 | B=1 C=0 | 15.35 | B=1 C=0 | 15.29 | 15.86 | 15.32 | 15.32 | +0.02 | +0.00 | +0.06 | -0.56 | +0.54 |
| path_L | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_L | 16.22 | 16.25 | B=1 | 16.25 | B=1 | 16.45 | 16.32 | 15.91 | 15.91 | -0.03 | +0.00 | -0.20 | +0.13 | +0.41 |
| path_L | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_L | 9.24 | 9.25 | B=1 | 9.25 | B=1 | 8.19 | 8.30 | 8.14 | 8.14 | -0.01 | +0.00 | +1.06 | -0.11 | +0.15 |
| path_L | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_L | 43.27 | 43.29 | none | 43.29 | none | 43.24 | 44.58 | 44.58 | 44.58 | -0.02 | +0.00 | +0.05 | -1.35 | +0.00 |
| path_SL | tt_eol_step | rise | X1 | INVx1_ASAP7_75t_SL | 5.89 | 5.76 | none | 5.76 | none | 5.76 | 5.76 | 5.34 | 5.34 | +0.13 | +0.00 | +0.00 | +0.00 | +0.42 |
| path_SL | tt_eol_step | rise | X2 | NAND3xp33_ASAP7_75t_SL | 7.91 | 7.91 | B=1 C=1 | 7.91 | B=1 C=1 | 7.93 | 7.56 | 7.34 | 7.34 | -0.00 | +0.00 | -0.02 | +0.37 | +0.22 |
| path_SL | tt_eol_step | rise | X3 | AOI22xp5_ASAP7_75t_SL | 7.72 | 7.72 | A2=1 B1=0 B2=0 | 7.72 | A2=1 B1=0 B2=0 | 7.76 | 7.84 | 7.56 | 7.56 | -0.00 | +0.00 | -0.03 | -0.08 | +0.28 |
| path_SL | tt_eol_step | rise | X4 | OAI21xp5_ASAP7_75t_SL | 9.11 | 9.19 | A2=0 B=1 | 9.19 | A2=0 B=1 | 9.16 | 9.17 | 8.38 | 8.38 | -0.09 | +0.00 | +0.03 | -0.01 | +0.79 |
| path_SL | tt_eol_step | rise | X5 | MAJIxp5_ASAP7_75t_SL | 10.60 | 10.65 | B=0 C=1 | 10.23 | B=1 C=0 | 10.34 | 10.66 | 10.45 | 10.45 | -0.05 | +0.41 | -0.11 | -0.33 | +0.22 |
| path_SL | tt_eol_step | rise | X6 | XNOR2xp5_ASAP7_75t_SL | 16.56 | 16.61 | B=1 | 16.61 | B=1 | 17.10 | 16.99 | 16.87 | 16.87 | -0.04 | +0.00 | -0.49 | +0.10 | +0.12 |
| path_SL | tt_eol_step | rise | X7 | NAND2xp5_ASAP7_75t_SL | 9.82 | 9.83 | B=1 | 9.83 | B=1 | 9.36 | 9.50 | 9.09 | 9.09 | -0.01 | +0.00 | +0.47 | -0.15 | +0.41 |
| path_SL | tt_eol_step | rise | X8 | BUFx8_ASAP7_75t_SL | 38.66 | 38.66 | none | 38.66 | none | 38.90 | 39.48 | 39.48 | 39.48 | -0.01 | +0.00 | -0.24 | -0.57 | +0.00 |
| path_SL | tt_eol_step | fall | X1 | INVx1_ASAP7_75t_SL | 8.24 | 8.07 | none | 8.07 | none | 8.07 | 8.07 | 7.67 | 7.67 | +0.17 | +0.00 | +0.00 | +0.00 | +0.40 |
| path_SL | tt_eol_step | fall | X2 | NAND3xp33_ASAP7_75t_SL | 8.44 | 8.47 | B=1 C=1 | 8.47 | B=1 C=1 | 8.46 | 8.18 | 7.97 | 7.98 | -0.03 | +0.00 | +0.01 | +0.28 | +0.20 |
| path_SL | tt_eol_step | fall | X3 | AOI22xp5_ASAP7_75t_SL | 11.09 | 11.14 | A2=1 B1=0 B2=1 | 9.16 | A2=1 B1=0 B2=0 | 9.28 | 9.30 | 8.99 | 8.99 | -0.05 | +1.98 | -0.12 | -0.02 | +0.31 |
| path_SL | tt_eol_step | fall | X4 | OAI21xp5_ASAP7_75t_SL | 8.23 | 8.34 | A2=0 B=1 | 8.34 | A2=0 B=1 | 8.08 | 8.00 | 7.66 | 7.66 | -0.11 | +0.00 | +0.25 | +0.09 | +0.34 |
| path_SL | tt_eol_step | fall | X5 | MAJIxp5_ASAP7_75t_SL | 13.44 | 13.42 | B=1 C=0 | 13.42 | B=1 C=0 | 13.29 | 13.68 | 13.21 | 13.21 | +0.02 | +0.00 | +0.13 | -0.39 | +0.48 |
| path_SL | tt_eol_step | fall | X6 | XNOR2xp5_ASAP7_75t_SL | 12.80 | 12.85 | B=1 | 12.85 | B=1 | 12.90 | 12.91 | 12.54 | 12.55 | -0.05 | +0.00 | -0.05 | -0.01 | +0.37 |
| path_SL | tt_eol_step | fall | X7 | NAND2xp5_ASAP7_75t_SL | 7.33 | 7.37 | B=1 | 7.37 | B=1 | 6.84 | 6.87 | 6.67 | 6.67 | -0.03 | +0.00 | +0.53 | -0.03 | +0.20 |
| path_SL | tt_eol_step | fall | X8 | BUFx8_ASAP7_75t_SL | 37.28 | 37.29 | none | 37.29 | none | 37.15 | 38.07 | 38.07 | 38.06 | -0.01 | +0.00 | +0.14 | -0.92 | +0.00 |
| path_R | tt_eol_vth | rise | X1 | INVx1_ASAP7_75t_R | 11.19 | 10.84 | none | 10.84 | none | 10.84 | 10.84 | 10.54 | 10.55 | +0.35 | +0.00 | +0.00 | +0.00 | +0.31 |
| path_R | tt_eol_vth | rise | X2 | NAND3xp33_ASAP7_75t_R | 10.33 | 10.32 | B=1 C=1 | 10.32 | B=1 C=1 | 10.34 | 10.38 | 10.02 | 10.02 | +0.00 | +0.00 | -0.01 | -0.04 | +0.36 |
| path_R | tt_eol_vth | rise | X3 | AOI22xp5_ASAP7_75t_R | 11.66 | 11.66 | A2=1 B1=0 B2=0 | 11.66 | A2=1 B1=0 B2=0 | 11.89 | 12.27 | 11.97 | 11.97 | -0.01 | +0.00 | -0.23 | -0.38 | +0.30 |
| path_R | tt_eol_vth | rise | X4 | OAI21xp5_ASAP7_75t_R | 13.42 | 13.59 | A2=0 B=1 | 13.59 | A2=0 B=1 | 13.58 | 13.70 | 13.26 | 13.27 | -0.17 | +0.00 | +0.02 | -0.12 | +0.43 |
| path_R | tt_eol_vth | rise | X5 | MAJIxp5_ASAP7_75t_R | 15.40 | 15.40 | B=0 C=1 | 14.23 | B=1 C=0 | 14.67 | 15.49 | 15.16 | 15.16 | +0.00 | +1.17 | -0.43 | -0.83 | +0.33 |
| path_R | tt_eol_vth | rise | X6 | XNOR2xp5_ASAP7_75t_R | 24.59 | 24.60 | B=1 | 24.60 | B=1 | 25.56 | 26.99 | 26.90 | 26.90 | -0.01 | +0.00 | -0.96 | -1.43 | +0.09 |
| path_R | tt_eol_vth | rise | X7 | NAND2xp5_ASAP7_75t_R | 13.25 | 13.24 | B=1 | 13.24 | B=1 | 12.81 | 13.55 | 13.40 | 13.40 | +0.01 | +0.00 | +0.43 | -0.73 | +0.15 |
| path_R | tt_eol_vth | rise | X8 | BUFx8_ASAP7_75t_R | 54.89 | 54.90 | none | 54.90 | none | 55.62 | 57.00 | 57.00 | 57.00 | -0.02 | +0.00 | -0.72 | -1.38 | +0.00 |
| path_R | tt_eol_vth | fall | X1 | INVx1_ASAP7_75t_R | 12.71 | 12.29 | none | 12.29 | none | 12.29 | 12.29 | 12.02 | 12.03 | +0.42 | +0.00 | +0.00 | +0.00 | +0.26 |
| path_R | tt_eol_vth | fall | X2 | NAND3xp33_ASAP7_75t_R | 12.30 | 12.29 | B=1 C=1 | 12.29 | B=1 C=1 | 12.29 | 12.22 | 12.02 | 12.02 | +0.01 | +0.00 | -0.00 | +0.07 | +0.21 |
| path_R | tt_eol_vth | fall | X3 | AOI22xp5_ASAP7_75t_R | 16.59 | 16.71 | A2=1 B1=0 B2=1 | 13.62 | A2=1 B1=0 B2=0 | 13.94 | 14.41 | 14.22 | 14.22 | -0.11 | +3.09 | -0.32 | -0.46 | +0.18 |
| path_R | tt_eol_vth | fall | X4 | OAI21xp5_ASAP7_75t_R | 12.80 | 12.80 | A2=0 B=1 | 12.80 | A2=0 B=1 | 12.10 | 12.29 | 12.03 | 12.03 | -0.00 | +0.00 | +0.70 | -0.19 | +0.26 |
| path_R | tt_eol_vth | fall | X5 | MAJIxp5_ASAP7_75t_R | 18.60 | 18.58 | B=1 C=0 | 18.58 | B=1 C=0 | 18.66 | 19.41 | 18.78 | 18.77 | +0.01 | +0.00 | -0.08 | -0.75 | +0.63 |
| path_R | tt_eol_vth | fall | X6 | XNOR2xp5_ASAP7_75t_R | 21.81 | 21.76 | B=1 | 21.76 | B=1 | 22.38 | 22.09 | 21.71 | 21.71 | +0.06 | +0.00 | -0.63 | +0.29 | +0.38 |
| path_R | tt_eol_vth | fall | X7 | NAND2xp5_ASAP7_75t_R | 12.34 | 12.21 | B=1 | 12.21 | B=1 | 10.45 | 10.67 | 10.56 | 10.56 | +0.13 | +0.00 | +1.76 | -0.22 | +0.11 |
| path_R | tt_eol_vth | fall | X8 | BUFx8_ASAP7_75t_R | 53.46 | 53.50 | none | 53.50 | none | 53.56 | 55.62 | 55.62 | 55.62 | -0.03 | +0.00 | -0.06 | -2.06 | +0.00 |

Summed over the stages of each path, in ps and in percent of ngspice's delay over the path:

| chain | view | input | OpenSTA less ngspice (ps) | table | side state | input slew | waveform | load | alone less chain |
|---|---|---|---|---|---|---|---|---|---|
| path_R | tt | rise | -2.55 (-1.71 %) | +0.17 (+0.12 %) | +1.14 (+0.76 %) | -1.74 (-1.17 %) | -4.14 (-2.78 %) | +2.03 (+1.36 %) | -0.01 (-0.00 %) |
| path_R | tt | fall | +3.90 (+2.62 %) | +0.46 (+0.31 %) | +2.83 (+1.90 %) | +1.36 (+0.91 %) | -2.91 (-1.96 %) | +2.17 (+1.46 %) | -0.01 (-0.00 %) |
| path_L | tt | rise | +0.40 (+0.34 %) | +0.06 (+0.05 %) | +0.69 (+0.59 %) | -0.91 (-0.77 %) | -1.70 (-1.44 %) | +2.27 (+1.92 %) | -0.01 (-0.01 %) |
| path_L | tt | fall | +4.04 (+3.46 %) | +0.03 (+0.03 %) | +2.23 (+1.91 %) | +1.15 (+0.98 %) | -1.61 (-1.38 %) | +2.24 (+1.92 %) | -0.00 (-0.00 %) |
| path_SL | tt | rise | +2.22 (+2.24 %) | -0.16 (-0.16 %) | +0.39 (+0.39 %) | -0.20 (-0.20 %) | -0.26 (-0.27 %) | +2.48 (+2.49 %) | -0.01 (-0.01 %) |
| path_SL | tt | fall | +4.14 (+4.23 %) | -0.10 (-0.10 %) | +1.84 (+1.88 %) | +0.86 (+0.88 %) | -0.65 (-0.66 %) | +2.19 (+2.24 %) | -0.01 (-0.01 %) |
| path_R | tt_eol_dc | rise | -4.11 (-2.51 %) | +0.16 (+0.10 %) | +1.18 (+0.72 %) | -2.02 (-1.24 %) | -5.32 (-3.25 %) | +1.89 (+1.15 %) | +0.00 (+0.00 %) |
| path_R | tt_eol_dc | fall | +3.43 (+2.11 %) | +0.49 (+0.30 %) | +3.27 (+2.01 %) | +1.34 (+0.82 %) | -3.59 (-2.20 %) | +1.92 (+1.18 %) | +0.00 (+0.00 %) |
| path_R | tt_eol_ids | rise | -2.85 (-1.82 %) | +0.17 (+0.11 %) | +1.16 (+0.74 %) | -1.86 (-1.19 %) | -4.41 (-2.82 %) | +2.10 (+1.34 %) | -0.00 (-0.00 %) |
| path_R | tt_eol_ids | fall | +4.19 (+2.70 %) | +0.46 (+0.30 %) | +3.04 (+1.96 %) | +1.50 (+0.96 %) | -3.05 (-1.96 %) | +2.24 (+1.44 %) | -0.01 (-0.00 %) |
| path_R | tt_eol_step | rise | -3.49 (-2.21 %) | +0.16 (+0.10 %) | +1.17 (+0.74 %) | -1.90 (-1.20 %) | -4.88 (-3.09 %) | +1.97 (+1.25 %) | -0.00 (-0.00 %) |
| path_R | tt_eol_step | fall | +3.66 (+2.34 %) | +0.48 (+0.31 %) | +3.08 (+1.96 %) | +1.36 (+0.87 %) | -3.30 (-2.11 %) | +2.04 (+1.30 %) | -0.00 (-0.00 %) |
| path_L | tt_eol_step | rise | -0.29 (-0.23 %) | +0.11 (+0.09 %) | +0.75 (+0.60 %) | -1.11 (-0.89 %) | -2.28 (-1.83 %) | +2.26 (+1.81 %) | -0.01 (-0.01 %) |
| path_L | tt_eol_step | fall | +4.07 (+3.31 %) | +0.06 (+0.05 %) | +2.44 (+1.99 %) | +1.24 (+1.01 %) | -1.96 (-1.59 %) | +2.30 (+1.87 %) | -0.01 (-0.01 %) |
| path_SL | tt_eol_step | rise | +1.75 (+1.67 %) | -0.07 (-0.07 %) | +0.41 (+0.40 %) | -0.38 (-0.37 %) | -0.66 (-0.63 %) | +2.46 (+2.35 %) | -0.01 (-0.01 %) |
| path_SL | tt_eol_step | fall | +4.07 (+3.96 %) | -0.09 (-0.09 %) | +1.98 (+1.93 %) | +0.89 (+0.86 %) | -1.00 (-0.97 %) | +2.31 (+2.24 %) | -0.01 (-0.01 %) |
| path_R | tt_eol_vth | rise | -3.52 (-2.23 %) | +0.16 (+0.10 %) | +1.17 (+0.74 %) | -1.91 (-1.21 %) | -4.91 (-3.10 %) | +1.97 (+1.24 %) | -0.00 (-0.00 %) |
| path_R | tt_eol_vth | fall | +3.65 (+2.33 %) | +0.48 (+0.31 %) | +3.09 (+1.97 %) | +1.36 (+0.87 %) | -3.32 (-2.12 %) | +2.04 (+1.30 %) | +0.00 (+0.00 %) |
