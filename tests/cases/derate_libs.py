#!/usr/bin/env python3
# Writes the Liberty pair of tests/derate.rs (slews 10, 40, 160, 320 ps by loads 1, 4 fF), run from tests/cases
def table(kind, rows):
    body = ", \\\n            ".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in rows)
    return f"""        {kind} (delay_4x2) {{
          values ( \\
            {body} \\
          );
        }}
"""
def cell(name, inputs, groups):
    pins = "".join(f"""    pin ({p}) {{
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }}
""" for p in inputs)
    timing = ""
    for related, sense, rise, fall in groups:
        timing += f"""      timing () {{
        related_pin : "{related}";
        timing_sense : {sense};
{table('cell_rise', rise)}{table('cell_fall', fall)}      }}
"""
    return f"""  cell ({name}) {{
    area : 0.1;
{pins}    pin (Y) {{
      direction : output;
      function : "FUNCTION";
{timing}    }}
  }}
"""
def scale(rows, k): return [[round(v*k, 6) for v in r] for r in rows]
def library(name, cells, comment):
    attribute = f'  comment : "{comment}";\n' if comment else ""
    return f"""/* written by tests/cases/derate_libs.py */
library ({name}) {{
{attribute}  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_4x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160, 320");
    index_2 ("1, LOADS");
  }}
{cells}}}
"""
inv_rise = [[6,12],[9,15],[20,26],[35,41]]
inv_fall = [[5.5,11],[8,14],[18,24],[30,36]]
nand_rise = [[7,13],[10,16],[22,28],[38,44]]
nand_fall = [[4.99,10],[5.01,12],[15,21],[27,33]]
xnor_rise = [[8,14],[11,17],[24,30],[40,46]]
xnor_fall = [[7.5,13.5],[10.5,16.5],[23,29],[39,45]]
fresh = (cell("INVx1_ASAP7_75t_R", ["A"], [("A","negative_unate",inv_rise,inv_fall)])
       + cell("NAND2xp5_ASAP7_75t_R", ["A","B"], [("A","negative_unate",nand_rise,nand_fall),("B","negative_unate",scale(nand_rise,1.1),scale(nand_fall,1.1))])
       + cell("XNOR2xp5_ASAP7_75t_R", ["A","B"], [("A","positive_unate",xnor_rise,xnor_fall)]))
inv_rise_aged = scale(inv_rise, 1.05); inv_rise_aged[3] = [70, 82]          # ratio 2 at 320 ps, past the bound's interval
inv_fall_aged = scale(inv_fall, 1.04)
nand_rise_aged = scale(nand_rise, 1.03); nand_rise_aged[2][1] = 30.1        # 28 -> 30.1, ratio 1.075, the largest without XNOR2
nand_fall_aged = scale(nand_fall, 1.03); nand_fall_aged[0][0] = 5.3; nand_fall_aged[1][0] = 5.3   # 4.99 below the floor, 5.01 divided
xnor_rise_aged = scale(xnor_rise, 1.02); xnor_rise_aged[1][1] = 20.4        # 17 -> 20.4, ratio 1.2, the largest
aged = (cell("INVx1_ASAP7_75t_R", ["A"], [("A","negative_unate",inv_rise_aged,inv_fall_aged)])
       + cell("NAND2xp5_ASAP7_75t_R", ["A","B"], [("A","negative_unate",nand_rise_aged,nand_fall_aged),("B","negative_unate",scale(nand_rise,1.1*1.02),scale(nand_fall,1.1*1.02))])
       + cell("XNOR2xp5_ASAP7_75t_R", ["A","B"], [("A","positive_unate",xnor_rise_aged,scale(xnor_fall,1.01))]))

# the comment that ubage build writes on an aged library, which names the files that aged it
aged_comment = ("written by ubage build: end-of-life tt_eol_step view of ASAP7 R cells, characterised in ngspice on aged copies of the kit's "
                "extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: the reference, threshold shifts "
                "stepped in log time with the stress transient rerun at each step. Age 10 years under the workload of aging/workload.toml "
                "(first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of "
                "aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.")

# the aged library again with another second load, which the derate must refuse
for path, name, cells, loads, comment in [("derate_fresh.lib", "derate_fresh", fresh, "4", None),
                                          ("derate_aged.lib", "derate_aged", aged, "4", aged_comment),
                                          ("derate_aged_grid.lib", "derate_aged_grid", aged, "5", aged_comment)]:
    with open(path, "w") as out:
        out.write(library(name, cells, comment).replace("FUNCTION", "Y").replace("LOADS", loads))
