#!/usr/bin/env python3
# Writes the build folder of tests/methods.rs (methods_build/) and methods_grid.lib, run from tests/cases.
# Slews 10, 40, 160, 320 ps by loads 1, 4 fF; R and L, fresh, the reference and two methods.
import os

VIEWS = ["tt", "tt_eol_vth", "tt_eol_ids", "tt_eol_step"]
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def number(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def table(kind, rows):
    body = ", \\\n            ".join('"' + ", ".join(number(v) for v in row) + '"' for row in rows)
    return f"""        {kind} (delay_4x2) {{
          values ( \\
            {body} \\
          );
        }}
"""


def scale(rows, k):
    return [[round(v * k, 6) for v in row] for row in rows]


def cell(name, inputs, groups):
    pins = "".join(f"""    pin ({pin}) {{
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }}
""" for pin in inputs)
    timing = ""
    for related, sense, when, tables in groups:
        condition = f'        when : "{when}";\n' if when else ""
        timing += f"""      timing () {{
        related_pin : "{related}";
        timing_sense : {sense};
{condition}{"".join(table(kind, tables[kind]) for kind in TABLES)}      }}
"""
    return f"""  cell ({name}) {{
    area : 0.1;
{pins}    pin (Y) {{
      direction : output;
      function : "A";
{timing}    }}
  }}
"""


def library(name, cells, loads="1, 4"):
    return f"""/* written by tests/cases/methods_libs.py */
library ({name}) {{
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_4x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160, 320");
    index_2 ("{loads}");
  }}
{cells}}}
"""


# fresh R tables of each timing group
inv = {"cell_rise": [[6, 12], [9, 15], [20, 26], [35, 41]], "cell_fall": [[5.5, 11], [8, 14], [18, 24], [30, 36]],
       "rise_transition": [[4, 10], [6, 12], [14, 20], [28, 34]], "fall_transition": [[3, 8], [5, 10], [12, 18], [25, 30]]}
nand_a = dict(inv, cell_rise=[[7, 13], [10, 16], [22, 28], [38, 44]], cell_fall=[[4.99, 10], [5, 12], [15, 21], [27, 33]])
nand_b = {kind: scale(rows, 1.1) for kind, rows in nand_a.items()}
xnor_b = dict(inv, cell_rise=[[8, 14], [11, 17], [24, 30], [40, 46]], cell_fall=[[7.5, 13.5], [10.5, 16.5], [23, 29], [39, 45]])
xnor_not_b = {kind: scale(rows, 1.05) for kind, rows in xnor_b.items()}
buf = dict(inv, cell_rise=[[10, 16], [13, 19], [26, 32], [42, 48]], cell_fall=[[9, 15], [12, 18], [25, 31], [41, 47]])
GROUPS = {
    "INVx1": (["A"], [("A", "negative_unate", None, inv)]),
    "NAND2xp5": (["A", "B"], [("A", "negative_unate", None, nand_a), ("B", "negative_unate", None, nand_b)]),
    "XNOR2xp5": (["A", "B"], [("A", "positive_unate", "B", xnor_b), ("A", "negative_unate", "!B", xnor_not_b)]),
    "BUFx8": (["A"], [("A", "positive_unate", None, buf)]),
}

# delays and slews of each view over fresh
FACTORS = {"tt": (1.0, 1.0), "tt_eol_vth": (1.08, 1.05), "tt_eol_ids": (1.11, 1.07), "tt_eol_step": (1.10, 1.05)}


def aged(flavour, view, base, group, kind, rows):
    delay, slew = FACTORS[view]
    rows = scale(rows, delay if kind.startswith("cell") else slew)
    # XNOR2xp5 A to Y rising when B at 40 ps and 4 fF: ratio 1.2 in the reference, which sets its derate,
    # 1.25 under tt_eol_ids, which sets that one
    if base == "XNOR2xp5" and group == 0 and kind == "cell_rise":
        fresh = rows[1][1] / delay
        if view == "tt_eol_step":
            rows[1][1] = round(fresh * 1.2, 6)
        if view == "tt_eol_ids":
            rows[1][1] = round(fresh * 1.25, 6)
    if flavour == "R" and view == "tt_eol_vth" and base == "INVx1" and kind == "cell_rise":
        rows[2][1] = 24       # 26 fresh and 28.6 in the reference: a distance of -4.6 ps, -17.69 %
        rows[3][1] = 123      # past the slew bound, not counted
    if flavour == "L" and view == "tt_eol_step" and base == "INVx1" and kind == "cell_fall":
        rows[1][0] = round(rows[1][0] / 1.1 * 1.15, 6)     # drift +5 pp at 40 ps and 1 fF
    if flavour == "L" and view == "tt_eol_step" and base == "NAND2xp5" and group == 0 and kind == "cell_rise":
        rows[0][0] = round(rows[0][0] / 1.1 * 1.07, 6)     # drift -3 pp at 10 ps and 1 fF
    return rows


def cells(flavour, view):
    text = ""
    for base, (inputs, groups) in GROUPS.items():
        written = []
        for index, (related, sense, when, tables) in enumerate(groups):
            fresh = {kind: scale(rows, 0.9) if flavour == "L" else rows for kind, rows in tables.items()}
            written.append((related, sense, when, {kind: aged(flavour, view, base, index, kind, rows) for kind, rows in fresh.items()}))
        text += cell(f"{base}_ASAP7_75t_{flavour}", inputs, written)
    return text


COLUMNS = "device kit_name model nfin duty rate_interface rate_oxide rate_hci interface oxide hci recovery shift idsat_loss knob value".split()
# shift and Idsat loss of N0 and N1 in each aged view
SHIFTS = {"tt_eol_vth": [(0.0118, 0.0347), (-0.0220, 0.0692)], "tt_eol_ids": [(0.0118, 0.0347), (-0.0220, 0.0692)],
          "tt_eol_step": [(0.0116, 0.0341), (0.0212, 0.0666)]}


def shift_table(cell, view):
    lines = [f"# ubage shifts of {cell} in {view}, written by tests/cases/methods_libs.py", "\t".join(COLUMNS)]
    for index, (shift, loss) in enumerate(SHIFTS[view]):
        knob, value = ("ids0mult", 1 - loss) if view == "tt_eol_ids" else ("delvtrand", -shift)
        model = "nmos_rvt" if index == 0 else "pmos_rvt"
        lines.append("\t".join([f"N{index}", f"M{index}", model, "3", "0.5", "1e-18", "1e-20", "1e-15", "0.007", "0.005",
                                "0.002", "0.78", f"{shift:.9e}", f"{loss:.9e}", knob, f"{value:.9e}"]))
    return "\n".join(lines) + "\n"


def write(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as out:
        out.write(text)


for flavour in ["R", "L"]:
    for view in VIEWS:
        name = f"ubage_asap7_{flavour}_{view}"
        write(f"methods_build/candidate/{view}/{name}.lib", library(name, cells(flavour, view)))
        if view != "tt":
            for base in GROUPS:
                write(f"methods_build/shifts/{view}/{base}_ASAP7_75t_{flavour}.tsv", shift_table(f"{base}_ASAP7_75t_{flavour}", view))

# the R reference with another second load, which the comparison must refuse
write("methods_grid.lib", library("ubage_asap7_R_tt_eol_step", cells("R", "tt_eol_step"), loads="1, 5"))

# a shift table with a letter O for a zero in one shift
write("methods_shift_garbled.tsv", shift_table("INVx1_ASAP7_75t_R", "tt_eol_vth").replace("-2.200000000e-02", "-2.2e-O2"))
