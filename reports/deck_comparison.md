# Liberty comparison of ubage_asap7_R_tt

Written by `ubage compare` from the old Liberty `build/compare/old/lib/tt/ubage_asap7_R_tt.lib` (ubage at 18a71ce) and the new Liberty `build/lib/tt/ubage_asap7_R_tt.lib` (ubage at 0188543).

Both libraries were built by `scripts/compare_decks.sh 18a71ce 3`, and this report by

    ubage compare --old build/compare/old/lib/tt/ubage_asap7_R_tt.lib --new build/lib/tt/ubage_asap7_R_tt.lib --out reports/deck_comparison.md --summary reports/deck_comparison.json --old-commit '18a71ce' --new-commit '0188543' --command 'scripts/compare_decks.sh 18a71ce 3'

Every entry of the matched tables and every input pin capacitance is compared, 6016 in all, and leakage, area and max_capacitance are not. A difference in percent is |new - old| / |old| × 100, and the absolute difference is in ps for delay and slew (the library's time_unit is 1ps) and in the library's own unit for energy and capacitance. An entry is named by its arc or pin, its table and its index_1 and index_2 values.

Over the 4116 delay and slew entries, the worst difference is 0.143 % at NAND3xp33_ASAP7_75t_R C-Y negative_unate rise_transition (40, 0.72) and the worst absolute difference is 0.094 ps at NAND3xp33_ASAP7_75t_R C-Y negative_unate cell_fall (40, 23.04).

## Delay

| cell | entries | worst | at | worst absolute (ps) | at |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 392 | 0.001 % | A1-Y negative_unate cell_fall (10, 0.36) | 0.0010 | B1-Y negative_unate cell_fall (10, 23.04) |
| BUFx8_ASAP7_75t_R | 98 | 0.000 % | A-Y positive_unate cell_fall (5, 5.76) | 0.0000 | A-Y positive_unate cell_fall (5, 5.76) |
| INVx1_ASAP7_75t_R | 98 | 0.000 % | A-Y negative_unate cell_fall (5, 0.72) | 0.0000 | A-Y negative_unate cell_fall (5, 0.72) |
| MAJIxp5_ASAP7_75t_R | 294 | 0.004 % | C-Y negative_unate cell_fall (160, 0.36) | 0.0011 | C-Y negative_unate cell_fall (160, 0.36) |
| NAND2xp5_ASAP7_75t_R | 196 | 0.001 % | A-Y negative_unate cell_fall (80, 0.36) | 0.0010 | A-Y negative_unate cell_fall (320, 11.52) |
| NAND3xp33_ASAP7_75t_R | 294 | 0.044 % | C-Y negative_unate cell_fall (40, 23.04) | 0.0940 | C-Y negative_unate cell_fall (40, 23.04) |
| OAI21xp5_ASAP7_75t_R | 294 | 0.002 % | B-Y negative_unate cell_fall (10, 0.72) | 0.0002 | B-Y negative_unate cell_fall (40, 0.36) |
| XNOR2xp5_ASAP7_75t_R | 392 | 0.002 % | A-Y negative_unate when !B cell_fall (20, 0.36) | 0.0010 | A-Y negative_unate when !B cell_fall (10, 23.04) |

## Slew

| cell | entries | worst | at | worst absolute (ps) | at |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 392 | 0.011 % | B2-Y negative_unate fall_transition (160, 5.76) | 0.0114 | B2-Y negative_unate fall_transition (160, 5.76) |
| BUFx8_ASAP7_75t_R | 98 | 0.000 % | A-Y positive_unate fall_transition (5, 5.76) | 0.0000 | A-Y positive_unate fall_transition (5, 5.76) |
| INVx1_ASAP7_75t_R | 98 | 0.000 % | A-Y negative_unate fall_transition (5, 0.72) | 0.0000 | A-Y negative_unate fall_transition (5, 0.72) |
| MAJIxp5_ASAP7_75t_R | 294 | 0.008 % | C-Y negative_unate fall_transition (80, 0.72) | 0.0070 | B-Y negative_unate rise_transition (320, 2.88) |
| NAND2xp5_ASAP7_75t_R | 196 | 0.009 % | A-Y negative_unate fall_transition (320, 2.88) | 0.0078 | A-Y negative_unate fall_transition (320, 2.88) |
| NAND3xp33_ASAP7_75t_R | 294 | 0.143 % | C-Y negative_unate rise_transition (40, 0.72) | 0.0850 | C-Y negative_unate rise_transition (40, 23.04) |
| OAI21xp5_ASAP7_75t_R | 294 | 0.002 % | B-Y negative_unate fall_transition (80, 0.36) | 0.0003 | B-Y negative_unate fall_transition (80, 0.36) |
| XNOR2xp5_ASAP7_75t_R | 392 | 0.001 % | A-Y negative_unate when !B fall_transition (80, 0.36) | 0.0003 | A-Y negative_unate when !B fall_transition (320, 1.44) |

## Energy

Internal energy changes sign within some tables, so an entry near zero can show a large percent with a small absolute difference.

| cell | entries | worst | at | worst absolute (library unit) | at |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 392 | 0.177 % | A2-Y rise_power (40, 23.04) | 0.0008 | A2-Y rise_power (40, 23.04) |
| BUFx8_ASAP7_75t_R | 98 | 0.670 % | A-Y rise_power (10, 368.64) | 0.0105 | A-Y rise_power (10, 368.64) |
| INVx1_ASAP7_75t_R | 98 | 0.002 % | A-Y fall_power (320, 5.76) | 0.0000 | A-Y fall_power (160, 46.08) |
| MAJIxp5_ASAP7_75t_R | 294 | 0.064 % | B-Y rise_power (160, 11.52) | 0.0004 | B-Y rise_power (160, 11.52) |
| NAND2xp5_ASAP7_75t_R | 196 | 0.111 % | A-Y fall_power (320, 2.88) | 0.0000 | A-Y rise_power (160, 5.76) |
| NAND3xp33_ASAP7_75t_R | 294 | 0.371 % | C-Y fall_power (40, 5.76) | 0.0008 | C-Y rise_power (20, 11.52) |
| OAI21xp5_ASAP7_75t_R | 294 | 0.276 % | B-Y fall_power (320, 2.88) | 0.0002 | B-Y rise_power (80, 11.52) |
| XNOR2xp5_ASAP7_75t_R | 196 | 0.010 % | A-Y rise_power (80, 0.72) | 0.0000 | A-Y rise_power (80, 0.72) |

## Capacitance

| cell | entries | worst | at | worst absolute (library unit) | at |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 8 | 0.000 % | A1 rise_capacitance | 0.0000 | A1 rise_capacitance |
| BUFx8_ASAP7_75t_R | 2 | 0.000 % | A fall_capacitance | 0.0000 | A fall_capacitance |
| INVx1_ASAP7_75t_R | 2 | 0.000 % | A fall_capacitance | 0.0000 | A fall_capacitance |
| MAJIxp5_ASAP7_75t_R | 6 | 0.000 % | C rise_capacitance | 0.0000 | C rise_capacitance |
| NAND2xp5_ASAP7_75t_R | 4 | 0.001 % | A rise_capacitance | 0.0000 | A rise_capacitance |
| NAND3xp33_ASAP7_75t_R | 6 | 0.000 % | B rise_capacitance | 0.0000 | B rise_capacitance |
| OAI21xp5_ASAP7_75t_R | 6 | 0.001 % | B rise_capacitance | 0.0000 | B rise_capacitance |
| XNOR2xp5_ASAP7_75t_R | 4 | 0.001 % | B rise_capacitance | 0.0000 | B rise_capacitance |
