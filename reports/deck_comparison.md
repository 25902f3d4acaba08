# Liberty comparison of ubage_asap7_R_tt

Written by `ubage compare` from the old Liberty `build/compare/old/lib/tt/ubage_asap7_R_tt.lib` (ubage at 064ce70) and the new Liberty `build/lib/tt/ubage_asap7_R_tt.lib` (ubage at 624a318).

Both libraries were built by `scripts/compare_decks.sh 064ce70 4`, and this report by

    ubage compare --old build/compare/old/lib/tt/ubage_asap7_R_tt.lib --new build/lib/tt/ubage_asap7_R_tt.lib --out reports/deck_comparison.md --summary reports/deck_comparison.json --old-commit '064ce70' --new-commit '624a318' --command 'scripts/compare_decks.sh 064ce70 4'

Every entry of the matched tables and every input pin capacitance is compared, 6016 in all, and leakage, area and max_capacitance are not. A difference in percent is |new - old| / |old| × 100, and the absolute difference is in ps for delay and slew (the library's time_unit is 1ps) and in the library's own unit for energy and capacitance. An entry is named by its arc or pin, its table and its index_1 and index_2 values.

Over the 4116 delay and slew entries, the worst difference is 5.458 % at MAJIxp5_ASAP7_75t_R C-Y negative_unate rise_transition (20, 0.72) and the worst absolute difference is 1.256 ps at MAJIxp5_ASAP7_75t_R C-Y negative_unate rise_transition (20, 0.72).

## Delay

| cell | entries | worst | at | worst absolute (ps) | at |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 392 | 0.217 % | B2-Y negative_unate cell_fall (320, 0.72) | 0.1015 | B2-Y negative_unate cell_fall (320, 0.72) |
| BUFx8_ASAP7_75t_R | 98 | 0.169 % | A-Y positive_unate cell_rise (5, 368.64) | 0.3650 | A-Y positive_unate cell_rise (5, 368.64) |
| INVx1_ASAP7_75t_R | 98 | 0.039 % | A-Y negative_unate cell_fall (320, 2.88) | 0.0550 | A-Y negative_unate cell_fall (40, 46.08) |
| MAJIxp5_ASAP7_75t_R | 294 | 0.328 % | C-Y negative_unate cell_rise (80, 0.72) | 0.0994 | C-Y negative_unate cell_rise (80, 0.72) |
| NAND2xp5_ASAP7_75t_R | 196 | 0.064 % | A-Y negative_unate cell_fall (5, 2.88) | 0.0410 | B-Y negative_unate cell_fall (40, 23.04) |
| NAND3xp33_ASAP7_75t_R | 294 | 0.077 % | C-Y negative_unate cell_fall (5, 0.72) | 0.0620 | C-Y negative_unate cell_fall (20, 11.52) |
| OAI21xp5_ASAP7_75t_R | 294 | 0.089 % | A1-Y negative_unate cell_rise (5, 0.72) | 0.0370 | A2-Y negative_unate cell_fall (40, 23.04) |
| XNOR2xp5_ASAP7_75t_R | 392 | 0.275 % | B-Y positive_unate when A cell_rise (80, 23.04) | 0.3410 | B-Y positive_unate when A cell_rise (80, 23.04) |

## Slew

| cell | entries | worst | at | worst absolute (ps) | at |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 392 | 0.372 % | A2-Y negative_unate fall_transition (320, 0.72) | 0.2338 | A2-Y negative_unate fall_transition (320, 1.44) |
| BUFx8_ASAP7_75t_R | 98 | 0.179 % | A-Y positive_unate rise_transition (160, 11.52) | 0.0991 | A-Y positive_unate fall_transition (320, 92.16) |
| INVx1_ASAP7_75t_R | 98 | 0.296 % | A-Y negative_unate fall_transition (320, 1.44) | 0.1923 | A-Y negative_unate fall_transition (320, 5.76) |
| MAJIxp5_ASAP7_75t_R | 294 | 5.458 % | C-Y negative_unate rise_transition (20, 0.72) | 1.2558 | C-Y negative_unate rise_transition (20, 0.72) |
| NAND2xp5_ASAP7_75t_R | 196 | 0.299 % | A-Y negative_unate fall_transition (320, 0.72) | 0.2430 | B-Y negative_unate fall_transition (320, 11.52) |
| NAND3xp33_ASAP7_75t_R | 294 | 0.320 % | A-Y negative_unate fall_transition (320, 0.72) | 0.3030 | A-Y negative_unate rise_transition (320, 5.76) |
| OAI21xp5_ASAP7_75t_R | 294 | 0.394 % | A2-Y negative_unate fall_transition (320, 0.72) | 0.2277 | A2-Y negative_unate fall_transition (320, 0.72) |
| XNOR2xp5_ASAP7_75t_R | 392 | 0.274 % | A-Y negative_unate when !B fall_transition (320, 0.72) | 0.1760 | A-Y negative_unate when !B fall_transition (320, 1.44) |

## Energy

Internal energy changes sign within some tables, so an entry near zero can show a large percent with a small absolute difference.

| cell | entries | worst | at | worst absolute (library unit) | at |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 392 | 6.405 % | B1-Y fall_power (320, 2.88) | 0.0141 | A1-Y rise_power (5, 23.04) |
| BUFx8_ASAP7_75t_R | 98 | 6.965 % | A-Y fall_power (40, 368.64) | 0.1612 | A-Y fall_power (40, 368.64) |
| INVx1_ASAP7_75t_R | 98 | 3.154 % | A-Y rise_power (5, 46.08) | 0.0082 | A-Y rise_power (5, 46.08) |
| MAJIxp5_ASAP7_75t_R | 294 | 4.101 % | C-Y rise_power (5, 23.04) | 0.0222 | C-Y rise_power (5, 23.04) |
| NAND2xp5_ASAP7_75t_R | 196 | 4.125 % | B-Y rise_power (5, 23.04) | 0.0104 | B-Y rise_power (5, 23.04) |
| NAND3xp33_ASAP7_75t_R | 294 | 18.161 % | C-Y fall_power (5, 23.04) | 0.0106 | C-Y rise_power (320, 0.72) |
| OAI21xp5_ASAP7_75t_R | 294 | 5.366 % | B-Y fall_power (320, 2.88) | 0.0143 | B-Y rise_power (160, 23.04) |
| XNOR2xp5_ASAP7_75t_R | 196 | 3.160 % | B-Y fall_power (20, 11.52) | 0.0164 | B-Y fall_power (20, 11.52) |

## Capacitance

| cell | entries | worst | at | worst absolute (library unit) | at |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 8 | 0.000 % | A1 fall_capacitance | 0.0000 | A1 fall_capacitance |
| BUFx8_ASAP7_75t_R | 2 | 0.000 % | A fall_capacitance | 0.0000 | A fall_capacitance |
| INVx1_ASAP7_75t_R | 2 | 0.000 % | A fall_capacitance | 0.0000 | A fall_capacitance |
| MAJIxp5_ASAP7_75t_R | 6 | 0.000 % | A fall_capacitance | 0.0000 | A fall_capacitance |
| NAND2xp5_ASAP7_75t_R | 4 | 0.000 % | A fall_capacitance | 0.0000 | A fall_capacitance |
| NAND3xp33_ASAP7_75t_R | 6 | 0.000 % | A fall_capacitance | 0.0000 | A fall_capacitance |
| OAI21xp5_ASAP7_75t_R | 6 | 0.000 % | A1 fall_capacitance | 0.0000 | A1 fall_capacitance |
| XNOR2xp5_ASAP7_75t_R | 4 | 0.000 % | A fall_capacitance | 0.0000 | A fall_capacitance |
