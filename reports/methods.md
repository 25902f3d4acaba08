# Aging methods against the stepped reference

Written by `ubage report methods` at commit ddd3039 from `ubage methods` at commit ddd3039 (`build/methods/methods.json`) and `ubage methods-direct` (`build/methods/direct.json`, 15 ngspice runs, 2 from the cache, 20.6 s of CPU), with the command

    ubage report methods --summary build/methods/methods.json --direct build/methods/direct.json --out reports/methods.md

The comparison was run as

    ubage methods --range aging/derate.toml --config ubage.toml --pending signoff/pending --out build --ci --summary build/methods/methods.json --check-points build/methods/check_points.json --plots build/methods/plots

We compare each end-of-life method with the stepped reference (tt_eol_step) entry by entry, on the candidate libraries of one build. At each entry the distance is the method's change from the fresh (tt) value less the reference's change, (method − fresh) − (reference − fresh), in ps, and in percent of the fresh value where that is at least 5 ps. A positive distance means the method ages the entry more than the reference does. The entries are those of `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` whose input slew is at most 160 ps, with the next grid slew past the bound, at every load, as for the derate. Each median is taken over the signed values and each 95th percentile over their magnitudes, interpolated between the two nearest ranks, and the worst entry is the one of largest magnitude.

The coefficient set and the workload that aged every library are assumed, not measured, as the comment of each aged library says. The distances therefore compare the methods with each other under one assumed set, and say nothing of how any of them tracks silicon.

## Flavours and methods of this run

From `ubage methods` at commit ddd3039.

| flavour | method | status | cells counted | entries |
|---|---|---|---|---|
| R | tt_eol_vth | compared | 8 | 3528 |
| R | tt_eol_ids | compared | 8 | 3528 |
| R | tt_eol_dc | compared | 8 | 3528 |
| L | tt_eol_vth | not built in this run: CI's sample ([ci.views] of ubage.toml) builds L at tt and tt_eol_step only, so tt_eol_vth waits for make release, which builds every view | 0 | 0 |
| L | tt_eol_ids | not built in this run: CI's sample ([ci.views] of ubage.toml) builds L at tt and tt_eol_step only, so tt_eol_ids waits for make release, which builds every view | 0 | 0 |
| L | tt_eol_dc | not built in this run: CI's sample ([ci.views] of ubage.toml) builds L at tt and tt_eol_step only, so tt_eol_dc waits for make release, which builds every view | 0 | 0 |
| SL | tt_eol_vth | not built in this run: CI's sample ([ci.views] of ubage.toml) builds SL at tt and tt_eol_step only, so tt_eol_vth waits for make release, which builds every view | 0 | 0 |
| SL | tt_eol_ids | not built in this run: CI's sample ([ci.views] of ubage.toml) builds SL at tt and tt_eol_step only, so tt_eol_ids waits for make release, which builds every view | 0 | 0 |
| SL | tt_eol_dc | not built in this run: CI's sample ([ci.views] of ubage.toml) builds SL at tt and tt_eol_step only, so tt_eol_dc waits for make release, which builds every view | 0 | 0 |
| L | drift against R | compared | 8 | 1764 |
| SL | drift against R | compared | 8 | 1764 |

## Distance from the reference

From `ubage methods` at commit ddd3039. The ps columns count every entry, and the % columns the entries whose fresh value is at least 5 ps.

### R

| arc class | method | entries | median (ps) | 95th percentile (ps) | worst (ps) | entries in % | median (%) | 95th percentile (%) | worst (%) |
|---|---|---|---|---|---|---|---|---|---|
| delay, rise, inverting | tt_eol_vth | 672 | +0.129 | 0.540 | +0.669 ps at AOI22xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 23.04 fF) | 672 | +0.265 | 0.447 | +0.691 % at OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) |
| delay, rise, inverting | tt_eol_ids | 672 | -0.723 | 3.602 | -4.841 ps at MAJIxp5_ASAP7_75t_R C-Y cell_rise (160 ps, 23.04 fF) | 672 | -1.378 | 7.907 | -12.840 % at OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) |
| delay, rise, inverting | tt_eol_dc | 672 | +2.306 | 11.962 | +14.053 ps at MAJIxp5_ASAP7_75t_R B-Y cell_rise (160 ps, 23.04 fF) | 672 | +5.512 | 7.747 | +10.865 % at OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) |
| delay, rise, non-inverting | tt_eol_vth | 42 | +0.100 | 0.534 | +0.569 ps at BUFx8_ASAP7_75t_R A-Y cell_rise (160 ps, 368.64 fF) | 42 | +0.177 | 0.238 | +0.241 % at BUFx8_ASAP7_75t_R A-Y cell_rise (5 ps, 368.64 fF) |
| delay, rise, non-inverting | tt_eol_ids | 42 | -0.311 | 2.113 | -2.213 ps at BUFx8_ASAP7_75t_R A-Y cell_rise (160 ps, 5.76 fF) | 42 | -0.853 | 2.910 | -3.638 % at BUFx8_ASAP7_75t_R A-Y cell_rise (160 ps, 5.76 fF) |
| delay, rise, non-inverting | tt_eol_dc | 42 | +2.174 | 9.272 | +10.412 ps at BUFx8_ASAP7_75t_R A-Y cell_rise (160 ps, 368.64 fF) | 42 | +3.442 | 4.135 | +4.209 % at BUFx8_ASAP7_75t_R A-Y cell_rise (5 ps, 368.64 fF) |
| delay, rise, non-unate | tt_eol_vth | 168 | +0.069 | 0.434 | +0.561 ps at XNOR2xp5_ASAP7_75t_R A-Y when !B cell_rise (160 ps, 23.04 fF) | 168 | +0.156 | 0.295 | +0.598 % at XNOR2xp5_ASAP7_75t_R A-Y when !B cell_rise (160 ps, 0.36 fF) |
| delay, rise, non-unate | tt_eol_ids | 168 | -0.535 | 2.520 | -4.189 ps at XNOR2xp5_ASAP7_75t_R A-Y when !B cell_rise (160 ps, 23.04 fF) | 168 | -1.158 | 5.509 | -11.031 % at XNOR2xp5_ASAP7_75t_R A-Y when !B cell_rise (160 ps, 0.36 fF) |
| delay, rise, non-unate | tt_eol_dc | 168 | +2.402 | 13.193 | +15.206 ps at XNOR2xp5_ASAP7_75t_R B-Y when !A cell_rise (160 ps, 23.04 fF) | 168 | +5.902 | 7.535 | +11.384 % at XNOR2xp5_ASAP7_75t_R B-Y when !A cell_rise (160 ps, 0.36 fF) |
| delay, fall, inverting | tt_eol_vth | 672 | +0.019 | 0.075 | +0.124 ps at INVx1_ASAP7_75t_R A-Y cell_fall (160 ps, 46.08 fF) | 672 | +0.043 | 0.093 | +0.154 % at NAND3xp33_ASAP7_75t_R C-Y cell_fall (160 ps, 0.36 fF) |
| delay, fall, inverting | tt_eol_ids | 672 | -0.300 | 1.780 | -2.177 ps at NAND3xp33_ASAP7_75t_R C-Y cell_fall (160 ps, 23.04 fF) | 672 | -0.634 | 3.889 | -7.860 % at NAND2xp5_ASAP7_75t_R A-Y cell_fall (160 ps, 0.36 fF) |
| delay, fall, inverting | tt_eol_dc | 672 | +1.112 | 4.237 | +8.050 ps at NAND3xp33_ASAP7_75t_R A-Y cell_fall (160 ps, 23.04 fF) | 672 | +2.529 | 4.260 | +7.100 % at NAND3xp33_ASAP7_75t_R B-Y cell_fall (160 ps, 0.36 fF) |
| delay, fall, non-inverting | tt_eol_vth | 42 | +0.113 | 0.240 | +0.320 ps at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 368.64 fF) | 42 | +0.176 | 0.286 | +0.325 % at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 5.76 fF) |
| delay, fall, non-inverting | tt_eol_ids | 42 | -0.244 | 3.303 | -3.453 ps at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 5.76 fF) | 42 | -0.433 | 4.246 | -5.200 % at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 5.76 fF) |
| delay, fall, non-inverting | tt_eol_dc | 42 | +2.027 | 4.695 | +6.248 ps at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 368.64 fF) | 42 | +3.266 | 4.733 | +5.340 % at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 5.76 fF) |
| delay, fall, non-unate | tt_eol_vth | 168 | +0.050 | 0.203 | +0.285 ps at XNOR2xp5_ASAP7_75t_R A-Y when B cell_fall (160 ps, 23.04 fF) | 168 | +0.093 | 0.301 | +0.422 % at XNOR2xp5_ASAP7_75t_R B-Y when A cell_fall (160 ps, 0.36 fF) |
| delay, fall, non-unate | tt_eol_ids | 168 | -0.620 | 3.529 | -3.975 ps at XNOR2xp5_ASAP7_75t_R B-Y when A cell_fall (160 ps, 23.04 fF) | 168 | -1.166 | 5.722 | -7.577 % at XNOR2xp5_ASAP7_75t_R B-Y when A cell_fall (160 ps, 0.36 fF) |
| delay, fall, non-unate | tt_eol_dc | 168 | +1.271 | 3.749 | +5.910 ps at XNOR2xp5_ASAP7_75t_R A-Y when B cell_fall (160 ps, 23.04 fF) | 168 | +2.445 | 4.907 | +6.524 % at XNOR2xp5_ASAP7_75t_R B-Y when A cell_fall (160 ps, 0.36 fF) |
| slew, rise, inverting | tt_eol_vth | 672 | +0.096 | 0.867 | +0.973 ps at INVx1_ASAP7_75t_R A-Y rise_transition (10 ps, 46.08 fF) | 672 | +0.205 | 0.230 | +0.245 % at INVx1_ASAP7_75t_R A-Y rise_transition (10 ps, 23.04 fF) |
| slew, rise, inverting | tt_eol_ids | 672 | +0.992 | 5.067 | +7.104 ps at INVx1_ASAP7_75t_R A-Y rise_transition (160 ps, 46.08 fF) | 672 | +1.664 | 2.941 | +3.881 % at OAI21xp5_ASAP7_75t_R B-Y rise_transition (20 ps, 0.36 fF) |
| slew, rise, inverting | tt_eol_dc | 672 | +1.610 | 19.010 | +19.159 ps at AOI22xp5_ASAP7_75t_R B1-Y rise_transition (40 ps, 23.04 fF) | 672 | +3.682 | 4.739 | +4.790 % at MAJIxp5_ASAP7_75t_R C-Y rise_transition (5 ps, 5.76 fF) |
| slew, rise, non-inverting | tt_eol_vth | 42 | +0.122 | 0.911 | +0.929 ps at BUFx8_ASAP7_75t_R A-Y rise_transition (20 ps, 368.64 fF) | 42 | +0.199 | 0.208 | +0.208 % at BUFx8_ASAP7_75t_R A-Y rise_transition (20 ps, 368.64 fF) |
| slew, rise, non-inverting | tt_eol_ids | 42 | +0.830 | 7.162 | +7.208 ps at BUFx8_ASAP7_75t_R A-Y rise_transition (20 ps, 368.64 fF) | 42 | +1.478 | 2.065 | +2.242 % at BUFx8_ASAP7_75t_R A-Y rise_transition (160 ps, 5.76 fF) |
| slew, rise, non-inverting | tt_eol_dc | 42 | +2.091 | 15.490 | +15.503 ps at BUFx8_ASAP7_75t_R A-Y rise_transition (5 ps, 368.64 fF) | 42 | +3.427 | 3.494 | +3.496 % at BUFx8_ASAP7_75t_R A-Y rise_transition (40 ps, 92.16 fF) |
| slew, rise, non-unate | tt_eol_vth | 168 | +0.059 | 0.702 | +0.736 ps at XNOR2xp5_ASAP7_75t_R A-Y when !B rise_transition (20 ps, 23.04 fF) | 168 | +0.124 | 0.181 | +0.188 % at XNOR2xp5_ASAP7_75t_R A-Y when !B rise_transition (20 ps, 11.52 fF) |
| slew, rise, non-unate | tt_eol_ids | 168 | +0.625 | 3.953 | +4.317 ps at XNOR2xp5_ASAP7_75t_R A-Y when !B rise_transition (160 ps, 23.04 fF) | 168 | +1.121 | 2.132 | +2.866 % at XNOR2xp5_ASAP7_75t_R A-Y when !B rise_transition (40 ps, 0.36 fF) |
| slew, rise, non-unate | tt_eol_dc | 168 | +1.753 | 21.207 | +21.271 ps at XNOR2xp5_ASAP7_75t_R B-Y when !A rise_transition (5 ps, 23.04 fF) | 168 | +4.956 | 5.253 | +5.268 % at XNOR2xp5_ASAP7_75t_R B-Y when !A rise_transition (5 ps, 23.04 fF) |
| slew, fall, inverting | tt_eol_vth | 672 | +0.012 | 0.103 | +0.155 ps at INVx1_ASAP7_75t_R A-Y fall_transition (10 ps, 46.08 fF) | 672 | +0.025 | 0.040 | +0.065 % at INVx1_ASAP7_75t_R A-Y fall_transition (160 ps, 0.72 fF) |
| slew, fall, inverting | tt_eol_ids | 672 | +0.435 | 1.730 | +3.004 ps at INVx1_ASAP7_75t_R A-Y fall_transition (160 ps, 46.08 fF) | 672 | +0.740 | 1.660 | +2.546 % at MAJIxp5_ASAP7_75t_R C-Y fall_transition (40 ps, 0.36 fF) |
| slew, fall, inverting | tt_eol_dc | 672 | +0.661 | 5.616 | +9.920 ps at NAND3xp33_ASAP7_75t_R C-Y fall_transition (20 ps, 23.04 fF) | 672 | +1.482 | 2.268 | +2.335 % at NAND3xp33_ASAP7_75t_R C-Y fall_transition (20 ps, 23.04 fF) |
| slew, fall, non-inverting | tt_eol_vth | 42 | +0.034 | 0.177 | +0.179 ps at BUFx8_ASAP7_75t_R A-Y fall_transition (80 ps, 368.64 fF) | 42 | +0.060 | 0.123 | +0.143 % at BUFx8_ASAP7_75t_R A-Y fall_transition (10 ps, 5.76 fF) |
| slew, fall, non-inverting | tt_eol_ids | 42 | +0.562 | 2.923 | +2.971 ps at BUFx8_ASAP7_75t_R A-Y fall_transition (80 ps, 368.64 fF) | 42 | +1.008 | 2.533 | +2.755 % at BUFx8_ASAP7_75t_R A-Y fall_transition (80 ps, 5.76 fF) |
| slew, fall, non-inverting | tt_eol_dc | 42 | +0.769 | 4.513 | +4.533 ps at BUFx8_ASAP7_75t_R A-Y fall_transition (10 ps, 368.64 fF) | 42 | +1.415 | 2.492 | +2.525 % at BUFx8_ASAP7_75t_R A-Y fall_transition (5 ps, 5.76 fF) |
| slew, fall, non-unate | tt_eol_vth | 168 | +0.020 | 0.139 | +0.143 ps at XNOR2xp5_ASAP7_75t_R A-Y when !B fall_transition (20 ps, 23.04 fF) | 168 | +0.046 | 0.055 | +0.070 % at XNOR2xp5_ASAP7_75t_R B-Y when A fall_transition (80 ps, 0.72 fF) |
| slew, fall, non-unate | tt_eol_ids | 168 | +0.360 | 1.458 | +1.590 ps at XNOR2xp5_ASAP7_75t_R A-Y when !B fall_transition (160 ps, 23.04 fF) | 168 | +0.686 | 1.587 | +2.050 % at XNOR2xp5_ASAP7_75t_R A-Y when B fall_transition (80 ps, 0.36 fF) |
| slew, fall, non-unate | tt_eol_dc | 168 | +0.603 | 4.329 | +4.390 ps at XNOR2xp5_ASAP7_75t_R A-Y when B fall_transition (40 ps, 23.04 fF) | 168 | +1.397 | 1.512 | +1.562 % at XNOR2xp5_ASAP7_75t_R A-Y when B fall_transition (20 ps, 1.44 fF) |

## Distance per cell

From `ubage methods` at commit ddd3039, delay classes only (the slew classes of each cell are in `build/methods/methods.json`), in percent of the fresh delay.

| cell | method | arc class | entries | median (%) | 95th percentile (%) | worst (%) |
|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | tt_eol_vth | delay, rise, inverting | 168 | +0.274 | 0.427 | +0.639 % at AOI22xp5_ASAP7_75t_R A2-Y cell_rise (160 ps, 0.36 fF) |
| AOI22xp5_ASAP7_75t_R | tt_eol_vth | delay, fall, inverting | 168 | +0.045 | 0.090 | +0.126 % at AOI22xp5_ASAP7_75t_R B1-Y cell_fall (160 ps, 0.36 fF) |
| OAI21xp5_ASAP7_75t_R | tt_eol_vth | delay, rise, inverting | 126 | +0.267 | 0.466 | +0.691 % at OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) |
| OAI21xp5_ASAP7_75t_R | tt_eol_vth | delay, fall, inverting | 126 | +0.039 | 0.084 | +0.108 % at OAI21xp5_ASAP7_75t_R B-Y cell_fall (160 ps, 0.36 fF) |
| MAJIxp5_ASAP7_75t_R | tt_eol_vth | delay, rise, inverting | 126 | +0.266 | 0.380 | +0.593 % at MAJIxp5_ASAP7_75t_R C-Y cell_rise (160 ps, 0.36 fF) |
| MAJIxp5_ASAP7_75t_R | tt_eol_vth | delay, fall, inverting | 126 | +0.048 | 0.082 | +0.137 % at MAJIxp5_ASAP7_75t_R C-Y cell_fall (160 ps, 0.36 fF) |
| XNOR2xp5_ASAP7_75t_R | tt_eol_vth | delay, rise, non-unate | 168 | +0.156 | 0.295 | +0.598 % at XNOR2xp5_ASAP7_75t_R A-Y when !B cell_rise (160 ps, 0.36 fF) |
| XNOR2xp5_ASAP7_75t_R | tt_eol_vth | delay, fall, non-unate | 168 | +0.093 | 0.301 | +0.422 % at XNOR2xp5_ASAP7_75t_R B-Y when A cell_fall (160 ps, 0.36 fF) |
| NAND3xp33_ASAP7_75t_R | tt_eol_vth | delay, rise, inverting | 126 | +0.257 | 0.438 | +0.595 % at NAND3xp33_ASAP7_75t_R A-Y cell_rise (160 ps, 0.36 fF) |
| NAND3xp33_ASAP7_75t_R | tt_eol_vth | delay, fall, inverting | 126 | +0.034 | 0.083 | +0.154 % at NAND3xp33_ASAP7_75t_R C-Y cell_fall (160 ps, 0.36 fF) |
| BUFx8_ASAP7_75t_R | tt_eol_vth | delay, rise, non-inverting | 42 | +0.177 | 0.238 | +0.241 % at BUFx8_ASAP7_75t_R A-Y cell_rise (5 ps, 368.64 fF) |
| BUFx8_ASAP7_75t_R | tt_eol_vth | delay, fall, non-inverting | 42 | +0.176 | 0.286 | +0.325 % at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 5.76 fF) |
| INVx1_ASAP7_75t_R | tt_eol_vth | delay, rise, inverting | 42 | +0.269 | 0.491 | +0.659 % at INVx1_ASAP7_75t_R A-Y cell_rise (160 ps, 0.72 fF) |
| INVx1_ASAP7_75t_R | tt_eol_vth | delay, fall, inverting | 42 | +0.060 | 0.111 | +0.114 % at INVx1_ASAP7_75t_R A-Y cell_fall (80 ps, 0.72 fF) |
| NAND2xp5_ASAP7_75t_R | tt_eol_vth | delay, rise, inverting | 84 | +0.261 | 0.466 | +0.618 % at NAND2xp5_ASAP7_75t_R B-Y cell_rise (160 ps, 0.36 fF) |
| NAND2xp5_ASAP7_75t_R | tt_eol_vth | delay, fall, inverting | 84 | +0.042 | 0.110 | +0.150 % at NAND2xp5_ASAP7_75t_R A-Y cell_fall (160 ps, 0.36 fF) |
| AOI22xp5_ASAP7_75t_R | tt_eol_ids | delay, rise, inverting | 168 | -1.526 | 7.443 | -11.869 % at AOI22xp5_ASAP7_75t_R A2-Y cell_rise (160 ps, 0.36 fF) |
| AOI22xp5_ASAP7_75t_R | tt_eol_ids | delay, fall, inverting | 168 | -0.649 | 3.821 | -6.058 % at AOI22xp5_ASAP7_75t_R B1-Y cell_fall (160 ps, 0.36 fF) |
| OAI21xp5_ASAP7_75t_R | tt_eol_ids | delay, rise, inverting | 126 | -1.543 | 8.618 | -12.840 % at OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) |
| OAI21xp5_ASAP7_75t_R | tt_eol_ids | delay, fall, inverting | 126 | -0.601 | 3.112 | -5.678 % at OAI21xp5_ASAP7_75t_R B-Y cell_fall (160 ps, 0.36 fF) |
| MAJIxp5_ASAP7_75t_R | tt_eol_ids | delay, rise, inverting | 126 | -1.464 | 6.778 | -10.911 % at MAJIxp5_ASAP7_75t_R C-Y cell_rise (160 ps, 0.36 fF) |
| MAJIxp5_ASAP7_75t_R | tt_eol_ids | delay, fall, inverting | 126 | -0.714 | 3.398 | -6.423 % at MAJIxp5_ASAP7_75t_R C-Y cell_fall (160 ps, 0.36 fF) |
| XNOR2xp5_ASAP7_75t_R | tt_eol_ids | delay, rise, non-unate | 168 | -1.158 | 5.509 | -11.031 % at XNOR2xp5_ASAP7_75t_R A-Y when !B cell_rise (160 ps, 0.36 fF) |
| XNOR2xp5_ASAP7_75t_R | tt_eol_ids | delay, fall, non-unate | 168 | -1.166 | 5.722 | -7.577 % at XNOR2xp5_ASAP7_75t_R B-Y when A cell_fall (160 ps, 0.36 fF) |
| NAND3xp33_ASAP7_75t_R | tt_eol_ids | delay, rise, inverting | 126 | -0.936 | 7.729 | -11.070 % at NAND3xp33_ASAP7_75t_R A-Y cell_rise (160 ps, 0.36 fF) |
| NAND3xp33_ASAP7_75t_R | tt_eol_ids | delay, fall, inverting | 126 | -0.552 | 3.505 | -7.479 % at NAND3xp33_ASAP7_75t_R C-Y cell_fall (160 ps, 0.36 fF) |
| BUFx8_ASAP7_75t_R | tt_eol_ids | delay, rise, non-inverting | 42 | -0.853 | 2.910 | -3.638 % at BUFx8_ASAP7_75t_R A-Y cell_rise (160 ps, 5.76 fF) |
| BUFx8_ASAP7_75t_R | tt_eol_ids | delay, fall, non-inverting | 42 | -0.433 | 4.246 | -5.200 % at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 5.76 fF) |
| INVx1_ASAP7_75t_R | tt_eol_ids | delay, rise, inverting | 42 | -0.716 | 8.370 | -11.382 % at INVx1_ASAP7_75t_R A-Y cell_rise (160 ps, 0.72 fF) |
| INVx1_ASAP7_75t_R | tt_eol_ids | delay, fall, inverting | 42 | -0.629 | 5.273 | -6.682 % at INVx1_ASAP7_75t_R A-Y cell_fall (160 ps, 0.72 fF) |
| NAND2xp5_ASAP7_75t_R | tt_eol_ids | delay, rise, inverting | 84 | -0.949 | 8.213 | -11.217 % at NAND2xp5_ASAP7_75t_R B-Y cell_rise (160 ps, 0.36 fF) |
| NAND2xp5_ASAP7_75t_R | tt_eol_ids | delay, fall, inverting | 84 | -0.799 | 4.575 | -7.860 % at NAND2xp5_ASAP7_75t_R A-Y cell_fall (160 ps, 0.36 fF) |
| AOI22xp5_ASAP7_75t_R | tt_eol_dc | delay, rise, inverting | 168 | +5.843 | 7.761 | +10.085 % at AOI22xp5_ASAP7_75t_R A2-Y cell_rise (160 ps, 0.36 fF) |
| AOI22xp5_ASAP7_75t_R | tt_eol_dc | delay, fall, inverting | 168 | +2.367 | 3.854 | +4.438 % at AOI22xp5_ASAP7_75t_R A2-Y cell_fall (160 ps, 0.36 fF) |
| OAI21xp5_ASAP7_75t_R | tt_eol_dc | delay, rise, inverting | 126 | +5.736 | 8.574 | +10.865 % at OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) |
| OAI21xp5_ASAP7_75t_R | tt_eol_dc | delay, fall, inverting | 126 | +2.556 | 4.389 | +5.535 % at OAI21xp5_ASAP7_75t_R A2-Y cell_fall (160 ps, 0.36 fF) |
| MAJIxp5_ASAP7_75t_R | tt_eol_dc | delay, rise, inverting | 126 | +5.847 | 7.614 | +9.857 % at MAJIxp5_ASAP7_75t_R A-Y cell_rise (160 ps, 0.36 fF) |
| MAJIxp5_ASAP7_75t_R | tt_eol_dc | delay, fall, inverting | 126 | +2.205 | 3.551 | +4.758 % at MAJIxp5_ASAP7_75t_R C-Y cell_fall (160 ps, 0.36 fF) |
| XNOR2xp5_ASAP7_75t_R | tt_eol_dc | delay, rise, non-unate | 168 | +5.902 | 7.535 | +11.384 % at XNOR2xp5_ASAP7_75t_R B-Y when !A cell_rise (160 ps, 0.36 fF) |
| XNOR2xp5_ASAP7_75t_R | tt_eol_dc | delay, fall, non-unate | 168 | +2.445 | 4.907 | +6.524 % at XNOR2xp5_ASAP7_75t_R B-Y when A cell_fall (160 ps, 0.36 fF) |
| NAND3xp33_ASAP7_75t_R | tt_eol_dc | delay, rise, inverting | 126 | +4.186 | 6.747 | +8.898 % at NAND3xp33_ASAP7_75t_R A-Y cell_rise (160 ps, 0.36 fF) |
| NAND3xp33_ASAP7_75t_R | tt_eol_dc | delay, fall, inverting | 126 | +3.265 | 5.236 | +7.100 % at NAND3xp33_ASAP7_75t_R B-Y cell_fall (160 ps, 0.36 fF) |
| BUFx8_ASAP7_75t_R | tt_eol_dc | delay, rise, non-inverting | 42 | +3.442 | 4.135 | +4.209 % at BUFx8_ASAP7_75t_R A-Y cell_rise (5 ps, 368.64 fF) |
| BUFx8_ASAP7_75t_R | tt_eol_dc | delay, fall, non-inverting | 42 | +3.266 | 4.733 | +5.340 % at BUFx8_ASAP7_75t_R A-Y cell_fall (160 ps, 5.76 fF) |
| INVx1_ASAP7_75t_R | tt_eol_dc | delay, rise, inverting | 42 | +4.444 | 7.769 | +10.313 % at INVx1_ASAP7_75t_R A-Y cell_rise (160 ps, 0.72 fF) |
| INVx1_ASAP7_75t_R | tt_eol_dc | delay, fall, inverting | 42 | +1.733 | 3.669 | +4.441 % at INVx1_ASAP7_75t_R A-Y cell_fall (160 ps, 0.72 fF) |
| NAND2xp5_ASAP7_75t_R | tt_eol_dc | delay, rise, inverting | 84 | +4.243 | 7.187 | +9.089 % at NAND2xp5_ASAP7_75t_R B-Y cell_rise (160 ps, 0.36 fF) |
| NAND2xp5_ASAP7_75t_R | tt_eol_dc | delay, fall, inverting | 84 | +2.647 | 5.105 | +6.952 % at NAND2xp5_ASAP7_75t_R B-Y cell_fall (160 ps, 0.36 fF) |

## Derate under each method

From `ubage methods` at commit ddd3039. Each derate is taken as `ubage derate` takes it, from the fresh library against the method's library over the cells counted for that method. The reference's derate is taken over the same cells, and the difference is the method's rounded derate less the reference's.

| flavour | view | derate | unrounded | set by | median | 95th percentile | reference derate | difference |
|---|---|---|---|---|---|---|---|---|
| R | tt_eol_step | 1.175 | 1.1744 | OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) | 1.0555 | 1.0963 | | |
| R | tt_eol_vth | 1.182 | 1.1813 | OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) | 1.0571 | 1.0996 | 1.175 | +0.007 |
| R | tt_eol_ids | 1.074 | 1.0739 | NAND3xp33_ASAP7_75t_R C-Y cell_rise (5 ps, 23.04 fF) | 1.0363 | 1.0681 | 1.175 | -0.101 |
| R | tt_eol_dc | 1.284 | 1.2831 | OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) | 1.0976 | 1.1622 | 1.175 | +0.109 |
| L | tt_eol_step | 1.189 | 1.1889 | OAI21xp5_ASAP7_75t_L A1-Y cell_rise (160 ps, 0.36 fF) | 1.0559 | 1.1057 | | |
| SL | tt_eol_step | 1.243 | 1.2424 | OAI21xp5_ASAP7_75t_SL A1-Y cell_rise (160 ps, 0.36 fF) | 1.0493 | 1.1030 | | |

## Drift against R

From `ubage methods` at commit ddd3039. At each delay entry of the same base cell and timing group the drift is the flavour's aged over fresh delay less R's, in percentage points, in the tt_eol_step view, where both fresh delays are at least 5 ps. A positive drift means the flavour ages that entry more than R.

| flavour | arc class | entries | median (pp) | 95th percentile (pp) | worst (pp) | below the floor |
|---|---|---|---|---|---|---|
| L against R | delay, rise, inverting | 672 | -0.141 | 1.800 | -2.701 pp at AOI22xp5_ASAP7_75t_L B1-Y cell_rise (160 ps, 0.36 fF) | 0 |
| L against R | delay, rise, non-inverting | 42 | -0.215 | 0.697 | -0.765 pp at BUFx8_ASAP7_75t_L A-Y cell_rise (10 ps, 368.64 fF) | 0 |
| L against R | delay, rise, non-unate | 168 | -0.226 | 1.576 | -3.194 pp at XNOR2xp5_ASAP7_75t_L B-Y when A cell_rise (160 ps, 0.36 fF) | 0 |
| L against R | delay, fall, inverting | 671 | -0.052 | 1.742 | -6.483 pp at NAND3xp33_ASAP7_75t_L A-Y cell_fall (160 ps, 0.36 fF) | 1 |
| L against R | delay, fall, non-inverting | 42 | -0.126 | 1.049 | +1.245 pp at BUFx8_ASAP7_75t_L A-Y cell_fall (80 ps, 11.52 fF) | 0 |
| L against R | delay, fall, non-unate | 168 | +0.020 | 1.117 | +2.633 pp at XNOR2xp5_ASAP7_75t_L B-Y when !A cell_fall (160 ps, 0.36 fF) | 0 |
| SL against R | delay, rise, inverting | 670 | -0.292 | 2.763 | +8.668 pp at NAND3xp33_ASAP7_75t_SL A-Y cell_rise (160 ps, 0.36 fF) | 2 |
| SL against R | delay, rise, non-inverting | 42 | -0.869 | 1.874 | -2.890 pp at BUFx8_ASAP7_75t_SL A-Y cell_rise (160 ps, 5.76 fF) | 0 |
| SL against R | delay, rise, non-unate | 168 | -0.673 | 4.050 | -8.937 pp at XNOR2xp5_ASAP7_75t_SL B-Y when A cell_rise (160 ps, 0.36 fF) | 0 |
| SL against R | delay, fall, inverting | 665 | -0.245 | 5.735 | -19.138 pp at NAND2xp5_ASAP7_75t_SL B-Y cell_fall (160 ps, 0.36 fF) | 7 |
| SL against R | delay, fall, non-inverting | 42 | -0.436 | 1.150 | -1.593 pp at BUFx8_ASAP7_75t_SL A-Y cell_fall (5 ps, 5.76 fF) | 0 |
| SL against R | delay, fall, non-unate | 167 | -0.090 | 2.642 | +10.296 pp at XNOR2xp5_ASAP7_75t_SL B-Y when !A cell_fall (160 ps, 0.72 fF) | 1 |

Per base cell:

| base cell | flavour | arc class | entries | median (pp) | 95th percentile (pp) | worst (pp) | below the floor |
|---|---|---|---|---|---|---|---|
| AOI22xp5 | L against R | delay, rise, inverting | 168 | -0.163 | 1.660 | -2.701 pp at AOI22xp5_ASAP7_75t_L B1-Y cell_rise (160 ps, 0.36 fF) | 0 |
| AOI22xp5 | L against R | delay, fall, inverting | 168 | -0.030 | 1.408 | -4.710 pp at AOI22xp5_ASAP7_75t_L A2-Y cell_fall (160 ps, 0.36 fF) | 0 |
| OAI21xp5 | L against R | delay, rise, inverting | 126 | -0.071 | 1.863 | +2.088 pp at OAI21xp5_ASAP7_75t_L A1-Y cell_rise (20 ps, 0.36 fF) | 0 |
| OAI21xp5 | L against R | delay, fall, inverting | 126 | -0.089 | 2.415 | -5.371 pp at OAI21xp5_ASAP7_75t_L A1-Y cell_fall (160 ps, 0.36 fF) | 0 |
| MAJIxp5 | L against R | delay, rise, inverting | 126 | -0.236 | 1.457 | -2.371 pp at MAJIxp5_ASAP7_75t_L B-Y cell_rise (160 ps, 0.36 fF) | 0 |
| MAJIxp5 | L against R | delay, fall, inverting | 126 | -0.042 | 1.441 | -3.698 pp at MAJIxp5_ASAP7_75t_L B-Y cell_fall (160 ps, 0.36 fF) | 0 |
| XNOR2xp5 | L against R | delay, rise, non-unate | 168 | -0.226 | 1.576 | -3.194 pp at XNOR2xp5_ASAP7_75t_L B-Y when A cell_rise (160 ps, 0.36 fF) | 0 |
| XNOR2xp5 | L against R | delay, fall, non-unate | 168 | +0.020 | 1.117 | +2.633 pp at XNOR2xp5_ASAP7_75t_L B-Y when !A cell_fall (160 ps, 0.36 fF) | 0 |
| NAND3xp33 | L against R | delay, rise, inverting | 126 | -0.023 | 2.173 | +2.455 pp at NAND3xp33_ASAP7_75t_L A-Y cell_rise (160 ps, 0.36 fF) | 0 |
| NAND3xp33 | L against R | delay, fall, inverting | 126 | -0.072 | 1.907 | -6.483 pp at NAND3xp33_ASAP7_75t_L A-Y cell_fall (160 ps, 0.36 fF) | 0 |
| BUFx8 | L against R | delay, rise, non-inverting | 42 | -0.215 | 0.697 | -0.765 pp at BUFx8_ASAP7_75t_L A-Y cell_rise (10 ps, 368.64 fF) | 0 |
| BUFx8 | L against R | delay, fall, non-inverting | 42 | -0.126 | 1.049 | +1.245 pp at BUFx8_ASAP7_75t_L A-Y cell_fall (80 ps, 11.52 fF) | 0 |
| INVx1 | L against R | delay, rise, inverting | 42 | -0.136 | 1.786 | +1.800 pp at INVx1_ASAP7_75t_L A-Y cell_rise (40 ps, 1.44 fF) | 0 |
| INVx1 | L against R | delay, fall, inverting | 41 | -0.021 | 0.983 | -1.937 pp at INVx1_ASAP7_75t_L A-Y cell_fall (160 ps, 0.72 fF) | 1 |
| NAND2xp5 | L against R | delay, rise, inverting | 84 | -0.077 | 1.716 | -2.268 pp at NAND2xp5_ASAP7_75t_L A-Y cell_rise (160 ps, 0.36 fF) | 0 |
| NAND2xp5 | L against R | delay, fall, inverting | 84 | -0.022 | 1.656 | -6.222 pp at NAND2xp5_ASAP7_75t_L B-Y cell_fall (160 ps, 0.36 fF) | 0 |
| AOI22xp5 | SL against R | delay, rise, inverting | 168 | -0.398 | 2.533 | -5.310 pp at AOI22xp5_ASAP7_75t_SL B1-Y cell_rise (160 ps, 0.36 fF) | 0 |
| AOI22xp5 | SL against R | delay, fall, inverting | 167 | -0.217 | 4.911 | -11.315 pp at AOI22xp5_ASAP7_75t_SL A2-Y cell_fall (160 ps, 0.36 fF) | 1 |
| OAI21xp5 | SL against R | delay, rise, inverting | 125 | -0.097 | 2.694 | +6.800 pp at OAI21xp5_ASAP7_75t_SL A1-Y cell_rise (160 ps, 0.36 fF) | 1 |
| OAI21xp5 | SL against R | delay, fall, inverting | 126 | -0.302 | 6.540 | -12.606 pp at OAI21xp5_ASAP7_75t_SL A1-Y cell_fall (160 ps, 0.36 fF) | 0 |
| MAJIxp5 | SL against R | delay, rise, inverting | 126 | -0.559 | 1.881 | -4.897 pp at MAJIxp5_ASAP7_75t_SL B-Y cell_rise (160 ps, 0.36 fF) | 0 |
| MAJIxp5 | SL against R | delay, fall, inverting | 126 | -0.211 | 3.987 | -9.241 pp at MAJIxp5_ASAP7_75t_SL B-Y cell_fall (160 ps, 0.36 fF) | 0 |
| XNOR2xp5 | SL against R | delay, rise, non-unate | 168 | -0.673 | 4.050 | -8.937 pp at XNOR2xp5_ASAP7_75t_SL B-Y when A cell_rise (160 ps, 0.36 fF) | 0 |
| XNOR2xp5 | SL against R | delay, fall, non-unate | 167 | -0.090 | 2.642 | +10.296 pp at XNOR2xp5_ASAP7_75t_SL B-Y when !A cell_fall (160 ps, 0.72 fF) | 1 |
| NAND3xp33 | SL against R | delay, rise, inverting | 126 | +0.104 | 3.879 | +8.668 pp at NAND3xp33_ASAP7_75t_SL A-Y cell_rise (160 ps, 0.36 fF) | 0 |
| NAND3xp33 | SL against R | delay, fall, inverting | 125 | -0.300 | 6.945 | -15.754 pp at NAND3xp33_ASAP7_75t_SL B-Y cell_fall (160 ps, 0.36 fF) | 1 |
| BUFx8 | SL against R | delay, rise, non-inverting | 42 | -0.869 | 1.874 | -2.890 pp at BUFx8_ASAP7_75t_SL A-Y cell_rise (160 ps, 5.76 fF) | 0 |
| BUFx8 | SL against R | delay, fall, non-inverting | 42 | -0.436 | 1.150 | -1.593 pp at BUFx8_ASAP7_75t_SL A-Y cell_fall (5 ps, 5.76 fF) | 0 |
| INVx1 | SL against R | delay, rise, inverting | 41 | -0.169 | 2.089 | +2.234 pp at INVx1_ASAP7_75t_SL A-Y cell_rise (160 ps, 11.52 fF) | 1 |
| INVx1 | SL against R | delay, fall, inverting | 41 | -0.247 | 3.608 | -7.503 pp at INVx1_ASAP7_75t_SL A-Y cell_fall (160 ps, 0.72 fF) | 1 |
| NAND2xp5 | SL against R | delay, rise, inverting | 84 | -0.078 | 2.472 | -4.352 pp at NAND2xp5_ASAP7_75t_SL A-Y cell_rise (160 ps, 0.36 fF) | 0 |
| NAND2xp5 | SL against R | delay, fall, inverting | 80 | -0.140 | 5.356 | -19.138 pp at NAND2xp5_ASAP7_75t_SL B-Y cell_fall (160 ps, 0.36 fF) | 4 |

## Check points

`ubage methods` chose one delay entry of each compared pair, the one of largest distance in percent (fresh delay at least 5 ps) or of largest drift, and wrote them to `build/methods/check_points.json`. `ubage methods-direct` ran every netlist of each figure in ngspice (three for a distance, four for a drift) and took the slowest side state. A point passes when its direct figure is within 0.5 percentage points of the table figure, sign included. The table delays are fresh / method / reference for a distance, and the flavour's fresh / aged against R's for a drift.

| figure | pair | entry | table delays (ps) | table (pp) | direct (pp) | difference (pp) | verdict |
|---|---|---|---|---|---|---|---|
| distance | R tt_eol_vth | OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) | 27.886 / 32.943 / 32.750 | +0.691 | +0.701 | +0.010 | pass |
| distance | R tt_eol_ids | OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF) | 27.886 / 29.169 / 32.750 | -12.840 | -13.098 | -0.258 | pass |
| distance | R tt_eol_dc | XNOR2xp5_ASAP7_75t_R B-Y when !A cell_rise (160 ps, 0.36 fF) | 36.517 / 44.239 / 40.081 | +11.384 | +11.385 | +0.000 | pass |
| drift | L against R | NAND3xp33_ASAP7_75t_L A-Y cell_fall (160 ps, 0.36 fF) | 19.672 / 18.825 against 30.673 / 31.340 | -6.483 | -6.488 | -0.004 | pass |
| drift | SL against R | NAND2xp5_ASAP7_75t_SL B-Y cell_fall (160 ps, 0.36 fF) | 7.533 / 6.405 against 24.505 / 25.525 | -19.138 | -19.111 | +0.026 | pass |

## Shift levels

From `ubage methods` at commit ddd3039, read from the shift tables of `ubage age`: the largest device shift magnitude of each cell under the method and under the reference, and for the drain-current method the largest Idsat loss, which is what its netlist carries.

| cell | method | largest shift (mV) | reference largest shift (mV) | largest Idsat loss (%) |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | tt_eol_vth | 21.986 (N5) | 21.220 (N5) |  |
| OAI21xp5_ASAP7_75t_R | tt_eol_vth | 22.216 (N5) | 21.447 (N5) |  |
| MAJIxp5_ASAP7_75t_R | tt_eol_vth | 22.003 (N6) | 21.243 (N6) |  |
| XNOR2xp5_ASAP7_75t_R | tt_eol_vth | 22.038 (N6) | 21.271 (N6) |  |
| NAND3xp33_ASAP7_75t_R | tt_eol_vth | 22.180 (N5) | 21.412 (N5) |  |
| BUFx8_ASAP7_75t_R | tt_eol_vth | 22.077 (N18) | 21.301 (N18) |  |
| INVx1_ASAP7_75t_R | tt_eol_vth | 22.042 (N1) | 21.238 (N1) |  |
| NAND2xp5_ASAP7_75t_R | tt_eol_vth | 22.141 (N3) | 21.360 (N3) |  |
| AOI22xp5_ASAP7_75t_R | tt_eol_ids | 21.986 (N5) | 21.220 (N5) | 6.900 (N5) |
| OAI21xp5_ASAP7_75t_R | tt_eol_ids | 22.216 (N5) | 21.447 (N5) | 6.973 (N5) |
| MAJIxp5_ASAP7_75t_R | tt_eol_ids | 22.003 (N6) | 21.243 (N6) | 6.905 (N6) |
| XNOR2xp5_ASAP7_75t_R | tt_eol_ids | 22.038 (N6) | 21.271 (N6) | 6.917 (N6) |
| NAND3xp33_ASAP7_75t_R | tt_eol_ids | 22.180 (N5) | 21.412 (N5) | 6.962 (N5) |
| BUFx8_ASAP7_75t_R | tt_eol_ids | 22.077 (N18) | 21.301 (N18) | 6.929 (N18) |
| INVx1_ASAP7_75t_R | tt_eol_ids | 22.042 (N1) | 21.238 (N1) | 6.918 (N1) |
| NAND2xp5_ASAP7_75t_R | tt_eol_ids | 22.141 (N3) | 21.360 (N3) | 6.949 (N3) |
| AOI22xp5_ASAP7_75t_R | tt_eol_dc | 33.477 (N6) | 21.220 (N5) |  |
| OAI21xp5_ASAP7_75t_R | tt_eol_dc | 33.536 (N5) | 21.447 (N5) |  |
| MAJIxp5_ASAP7_75t_R | tt_eol_dc | 33.465 (N9) | 21.243 (N6) |  |
| XNOR2xp5_ASAP7_75t_R | tt_eol_dc | 33.742 (N9) | 21.271 (N6) |  |
| NAND3xp33_ASAP7_75t_R | tt_eol_dc | 33.493 (N3) | 21.412 (N5) |  |
| BUFx8_ASAP7_75t_R | tt_eol_dc | 33.897 (N18) | 21.301 (N18) |  |
| INVx1_ASAP7_75t_R | tt_eol_dc | 33.914 (N1) | 21.238 (N1) |  |
| NAND2xp5_ASAP7_75t_R | tt_eol_dc | 33.570 (N3) | 21.360 (N3) |  |

## Cells left out

No `present` row of the pending list leaves a cell out of a view this run compares, so every cell counts.

## Plots

From `ubage methods` at commit ddd3039: one scatter plot per method and arc class of the distance in ps against the fresh value, with every flavour compared and one mark per entry.

- `build/methods/plots/tt_eol_vth_delay_rise_inverting.svg` (tt_eol_vth, delay, rise, inverting, 672 entries)
- `build/methods/plots/tt_eol_vth_delay_rise_non_inverting.svg` (tt_eol_vth, delay, rise, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_vth_delay_rise_non_unate.svg` (tt_eol_vth, delay, rise, non-unate, 168 entries)
- `build/methods/plots/tt_eol_vth_delay_fall_inverting.svg` (tt_eol_vth, delay, fall, inverting, 672 entries)
- `build/methods/plots/tt_eol_vth_delay_fall_non_inverting.svg` (tt_eol_vth, delay, fall, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_vth_delay_fall_non_unate.svg` (tt_eol_vth, delay, fall, non-unate, 168 entries)
- `build/methods/plots/tt_eol_vth_slew_rise_inverting.svg` (tt_eol_vth, slew, rise, inverting, 672 entries)
- `build/methods/plots/tt_eol_vth_slew_rise_non_inverting.svg` (tt_eol_vth, slew, rise, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_vth_slew_rise_non_unate.svg` (tt_eol_vth, slew, rise, non-unate, 168 entries)
- `build/methods/plots/tt_eol_vth_slew_fall_inverting.svg` (tt_eol_vth, slew, fall, inverting, 672 entries)
- `build/methods/plots/tt_eol_vth_slew_fall_non_inverting.svg` (tt_eol_vth, slew, fall, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_vth_slew_fall_non_unate.svg` (tt_eol_vth, slew, fall, non-unate, 168 entries)
- `build/methods/plots/tt_eol_ids_delay_rise_inverting.svg` (tt_eol_ids, delay, rise, inverting, 672 entries)
- `build/methods/plots/tt_eol_ids_delay_rise_non_inverting.svg` (tt_eol_ids, delay, rise, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_ids_delay_rise_non_unate.svg` (tt_eol_ids, delay, rise, non-unate, 168 entries)
- `build/methods/plots/tt_eol_ids_delay_fall_inverting.svg` (tt_eol_ids, delay, fall, inverting, 672 entries)
- `build/methods/plots/tt_eol_ids_delay_fall_non_inverting.svg` (tt_eol_ids, delay, fall, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_ids_delay_fall_non_unate.svg` (tt_eol_ids, delay, fall, non-unate, 168 entries)
- `build/methods/plots/tt_eol_ids_slew_rise_inverting.svg` (tt_eol_ids, slew, rise, inverting, 672 entries)
- `build/methods/plots/tt_eol_ids_slew_rise_non_inverting.svg` (tt_eol_ids, slew, rise, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_ids_slew_rise_non_unate.svg` (tt_eol_ids, slew, rise, non-unate, 168 entries)
- `build/methods/plots/tt_eol_ids_slew_fall_inverting.svg` (tt_eol_ids, slew, fall, inverting, 672 entries)
- `build/methods/plots/tt_eol_ids_slew_fall_non_inverting.svg` (tt_eol_ids, slew, fall, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_ids_slew_fall_non_unate.svg` (tt_eol_ids, slew, fall, non-unate, 168 entries)
- `build/methods/plots/tt_eol_dc_delay_rise_inverting.svg` (tt_eol_dc, delay, rise, inverting, 672 entries)
- `build/methods/plots/tt_eol_dc_delay_rise_non_inverting.svg` (tt_eol_dc, delay, rise, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_dc_delay_rise_non_unate.svg` (tt_eol_dc, delay, rise, non-unate, 168 entries)
- `build/methods/plots/tt_eol_dc_delay_fall_inverting.svg` (tt_eol_dc, delay, fall, inverting, 672 entries)
- `build/methods/plots/tt_eol_dc_delay_fall_non_inverting.svg` (tt_eol_dc, delay, fall, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_dc_delay_fall_non_unate.svg` (tt_eol_dc, delay, fall, non-unate, 168 entries)
- `build/methods/plots/tt_eol_dc_slew_rise_inverting.svg` (tt_eol_dc, slew, rise, inverting, 672 entries)
- `build/methods/plots/tt_eol_dc_slew_rise_non_inverting.svg` (tt_eol_dc, slew, rise, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_dc_slew_rise_non_unate.svg` (tt_eol_dc, slew, rise, non-unate, 168 entries)
- `build/methods/plots/tt_eol_dc_slew_fall_inverting.svg` (tt_eol_dc, slew, fall, inverting, 672 entries)
- `build/methods/plots/tt_eol_dc_slew_fall_non_inverting.svg` (tt_eol_dc, slew, fall, non-inverting, 42 entries)
- `build/methods/plots/tt_eol_dc_slew_fall_non_unate.svg` (tt_eol_dc, slew, fall, non-unate, 168 entries)

## Which method to ship

We take the methods in the order of the ngspice runs each adds to the first stress transient (tt_eol_vth, then tt_eol_dc, then tt_eol_ids; run counts, not measured CPU) and ask for a derate at least the reference's in every flavour this run compared (R). The first to qualify is tt_eol_vth, whose derate exceeds the reference's by 0.007 in R, its closest flavour. Its delay distances from the reference have medians from +0.04 % to +0.27 % by arc class, and its worst is +0.69 % at OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF). This run built no method library of L or SL, so the choice holds for R alone until `make release` builds every view.
