#!/usr/bin/env python3
"""Error of OpenSTA's arrival (build/short, from make path-sta) against ngspice's delay over the two-stage paths of a short bench run"""
import math
import os
import re
import sys
from pathlib import Path

from sta_file import read_fields

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COLUMNS = ("path", "load", "cell", "pin", "when", "group", "side", "inverters", "wire", "rise_out", "fall_out")
LOADS = ("light", "heavy")
EDGES = ("rise", "fall")
DRIVER = "INVx1"
# a path's output must lie within this share of the supply of its rail before each port edge and at the end
RAIL_SHARE = 0.01
# OpenSTA's arrivals over the side states of one group must agree within this (ps)
STATE_SPREAD_PS = 0.001
TABLE = "short_paths.tsv"


class ShortError(Exception):
    pass


def number(text, what, positive=True):
    try:
        value = float(text)
    except ValueError:
        raise ShortError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ShortError(f"{what} is not a {'positive' if positive else 'finite'} number: {text}")
    return value


def read_list(text, load):
    """The paths of one load class from benches/short_FLAVOUR.tsv."""
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0].split("\t")) != COLUMNS:
        raise ShortError(f"the list's columns are not {', '.join(COLUMNS)}")
    paths = []
    for line in rows[1:]:
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise ShortError(f"unread line in the list: '{line}'")
        path = dict(zip(COLUMNS, fields))
        if (not path["path"].isdigit() or not path["inverters"].isdigit() or path["load"] not in LOADS
                or path["wire"] not in ("wire", "buffer_wire") or {path["rise_out"], path["fall_out"]} != set(EDGES)):
            raise ShortError(f"unread line in the list: '{line}'")
        path["path"], path["inverters"] = int(path["path"]), int(path["inverters"])
        if path["load"] == load:
            paths.append(path)
    if not paths:
        raise ShortError(f"the list gives no {load} path")
    if len({path["path"] for path in paths}) != len(paths):
        raise ShortError("the list gives a path number twice")
    return paths


def deck_stimulus(deck):
    """Slew (ps) and the two wires (fF) of the .param line of the deck that ran."""
    found = {}
    for name, unit in (("slew", "p"), ("wire", "f"), ("buffer_wire", "f")):
        values = re.findall(rf"^\.param\s(?:.*\s)?{name}=({NUMBER}){unit}\b", deck, re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise ShortError(f"the deck sets {name} {len(values)} times on its .param lines, not once")
        found[name] = number(values[0], name)
    return found


def check_circuits(deck, paths, flavour):
    """Each path's cell, load inverters and wire in the deck that ran, against the list."""
    lines = deck.splitlines()
    driver = re.escape(f"{DRIVER}_ASAP7_75t_{flavour}")
    loaded = {int(match.group(1)) for line in lines
              if (match := re.match(rf"\s*X\S*\s+vss\s+vdd\s+y(\d+)\s+\S+\s+{driver}\s*$", line, re.IGNORECASE))}
    strangers = sorted(loaded - {path["path"] for path in paths})
    if strangers:
        raise ShortError(f"the deck loads path {strangers[0]}, which is not a {paths[0]['load']} path of the list")
    for path in paths:
        index = path["path"]
        cell = f"{path['cell']}_ASAP7_75t_{flavour}"
        under_test = [line.split() for line in lines if re.match(rf"\s*X{index}\s", line, re.IGNORECASE)]
        if len(under_test) != 1 or under_test[0][-1].lower() != cell.lower():
            raise ShortError(f"the deck does not hold {cell} as X{index} once")
        loads = [line for line in lines if re.match(rf"\s*X\S*\s+vss\s+vdd\s+y{index}\s+\S+\s+{driver}\s*$", line, re.IGNORECASE)]
        if len(loads) != path["inverters"]:
            raise ShortError(f"path {index} carries {len(loads)} load inverters in the deck, {path['inverters']} in the list")
        wires = re.findall(rf"^\s*C\S*\s+y{index}\s+0\s+'(\w+)'\s*$", deck, re.MULTILINE | re.IGNORECASE)
        if wires != [path["wire"]]:
            raise ShortError(f"path {index} has the wire {wires or 'none'} in the deck, {path['wire']} in the list")


def ngspice_values(log, paths):
    """Delays (ps) and output levels (V) that the deck measured, each exactly once, and no other path's."""
    lines = {}
    for line in log.splitlines():
        match = re.match(r"\s*(path\d+_\w+)\s*=\s*(\S*)", line)
        if match:
            lines.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    wanted = set()
    for path in paths:
        for edge in EDGES:
            wanted.add(f"path{path['path']}_{edge}")
        for level in ("before_rise", "before_fall", "end"):
            wanted.add(f"path{path['path']}_{level}")
    others = sorted(set(lines) - wanted)
    if others:
        raise ShortError(f"run.log gives {others[0]}, which is no measure of these paths")
    for name in sorted(wanted):
        found = lines.get(name, [])
        if len(found) != 1:
            raise ShortError(f"run.log holds {len(found)} lines of {name}, not one")
        if re.fullmatch(r"path\d+_(rise|fall)", name):
            values[name] = number(found[0], name) * 1e12
        else:
            values[name] = number(found[0], name, positive=False)
    return values


def check_levels(values, paths, vdd):
    """Each output sits at its rail before each port edge and at the end."""
    for path in paths:
        low_first = path["rise_out"] == "rise"
        for level, high in (("before_rise", not low_first), ("before_fall", low_first), ("end", not low_first)):
            name = f"path{path['path']}_{level}"
            target = vdd if high else 0.0
            if abs(values[name] - target) > RAIL_SHARE * vdd:
                raise ShortError(f"{name} is {values[name]:.4g} V, more than {RAIL_SHARE:.0%} of the supply from {target:g} V")


def sta_arrivals(text, flavour, corner, load, stimulus, paths):
    """Arrivals (ps) of an OpenSTA file, which must be of this flavour, view and stimulus."""
    try:
        fields = read_fields(text, ("flavour", "view", "slew_ps", f"{load}_wire_ff", f"{load}_buffer_wire_ff"))
    except ValueError as error:
        raise ShortError(str(error)) from None
    if fields["flavour"] != flavour or fields["view"] != corner:
        raise ShortError(f"the OpenSTA file is of {fields['flavour']} at {fields['view']}, not {flavour} at {corner}")

    # a file left from an earlier deck would compare another stimulus
    for name, key in (("slew", "slew_ps"), ("wire", f"{load}_wire_ff"), ("buffer_wire", f"{load}_buffer_wire_ff")):
        if not math.isclose(number(fields[key], key), stimulus[name], rel_tol=1e-9):
            raise ShortError(f"OpenSTA timed {key} {fields[key]}, the deck sets {name} to {stimulus[name]:g}")
    arrivals = {}
    for path in paths:
        for edge in EDGES:
            name = f"path{path['path']}_{edge}_ps"
            if name not in fields:
                raise ShortError(f"the OpenSTA file has no {name}")
            arrivals[(path["path"], edge)] = number(fields[name], name)
    return arrivals


def figure_name(cell, group):
    words = group.replace("!", "not_").split()
    return "_".join([cell, *words]).lower()


def compare(paths, delays, arrivals):
    """Rows of every path and port edge, with the slowest state of each group marked, and the groups'
    figures: (cell, group, edge, ngspice ps, OpenSTA ps, error %) with the ngspice delay of the slowest state."""
    rows = []
    groups = {}
    for path in paths:
        for edge in EDGES:
            row = {
                "path": path["path"], "cell": path["cell"], "group": path["group"], "side": path["side"], "edge": edge,
                "output": path[f"{edge}_out"], "ngspice_ps": delays[f"path{path['path']}_{edge}"],
                "sta_ps": arrivals[(path["path"], edge)], "slowest": False,
            }
            rows.append(row)
            groups.setdefault((path["cell"], path["group"], edge), []).append(row)
    figures = []
    for (cell, group, edge), states in groups.items():
        low, high = min(row["sta_ps"] for row in states), max(row["sta_ps"] for row in states)
        if high - low > STATE_SPREAD_PS:
            raise ShortError(f"OpenSTA's arrivals over the side states of {cell} {group}, port {edge}, "
                             f"run from {low:.3f} to {high:.3f} ps")
        slowest = max(states, key=lambda row: row["ngspice_ps"])
        slowest["slowest"] = True
        error = 100.0 * (slowest["sta_ps"] - slowest["ngspice_ps"]) / slowest["ngspice_ps"]
        for row in states:
            row["error_pct"] = 100.0 * (row["sta_ps"] - slowest["ngspice_ps"]) / slowest["ngspice_ps"] if row["slowest"] else None
        figures.append((cell, group, edge, slowest["ngspice_ps"], slowest["sta_ps"], error))
    return rows, figures


def worst(figures):
    """The figure whose error is largest in magnitude; the first of equal magnitudes."""
    return max(figures, key=lambda figure: abs(figure[5]))


def table_text(flavour, corner, load, rows):
    lines = ["\t".join(("flavour", "view", "load", "path", "cell", "group", "side", "port_edge", "output_edge",
                        "ngspice_ps", "sta_ps", "slowest", "error_pct"))]
    for row in rows:
        error = f"{row['error_pct']:.3f}" if row["slowest"] else "-"
        lines.append("\t".join((flavour, corner, load, str(row["path"]), row["cell"], row["group"], row["side"], row["edge"],
                                row["output"], f"{row['ngspice_ps']:.3f}", f"{row['sta_ps']:.3f}",
                                "yes" if row["slowest"] else "no", error)))
    return "\n".join(lines) + "\n"


def errors(flavour, load, corner, vdd, run_dir, root):
    run_dir, root = Path(run_dir), Path(root)
    try:
        log = (run_dir / "run.log").read_text()
        deck = (run_dir / "run.sp").read_text()
        listing = (root / "benches" / f"short_{flavour}.tsv").read_text()
    except OSError as error:
        raise ShortError(f"cannot read the run or the list: {error}") from None
    paths = read_list(listing, load)
    stimulus = deck_stimulus(deck)
    check_circuits(deck, paths, flavour)
    values = ngspice_values(log, paths)
    check_levels(values, paths, vdd)

    sta_file = root / "build" / "short" / f"{flavour}_{corner}.txt"
    try:
        text = sta_file.read_text()
    except OSError as error:
        raise ShortError(f"no OpenSTA arrival ({error}); run make path-sta first") from None
    arrivals = sta_arrivals(text, flavour, corner, load, stimulus, paths)

    rows, figures = compare(paths, values, arrivals)
    table = run_dir / TABLE
    table.with_suffix(".tmp").write_text(table_text(flavour, corner, load, rows))
    table.with_suffix(".tmp").rename(table)

    printed = []
    for cell, group, edge, delay, arrival, error in figures:
        name = f"{figure_name(cell, group)}_{edge}"
        printed += [(f"{name}_ngspice_ps", delay), (f"{name}_sta_ps", arrival), (f"{name}_error_pct", error)]
    printed.append(("worst_error_pct", worst(figures)[5]))
    return printed


def main(argv):
    if len(argv) != 3 or argv[1] not in ("R", "L", "SL") or argv[2] not in LOADS:
        print("usage: short_post.py R|L|SL light|heavy", file=sys.stderr)
        return 2
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        run_dir = os.environ["SIGNOFF_DIR"]
        vdd_text = os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"short_post.py: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = errors(argv[1], argv[2], corner, number(vdd_text, "SIGNOFF_VDD"), run_dir, Path.cwd())
    except ShortError as error:
        print(f"short_post.py: {argv[1]} {argv[2]} at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
