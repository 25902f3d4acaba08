#!/usr/bin/env python3
"""Delay, output slew and load of every stage of a path bench's chain, in ngspice and in OpenSTA"""
import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FLAVOURS = ("R", "L", "SL")
EDGES = ("rise", "fall")
MARKS = {"^": "rise", "v": "fall"}
HEADER = (
    "nom_voltage",
    "nom_temperature",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
CONSTANTS = {"1'b1": True, "1'b0": False}
# a net must lie within this share of the supply of a rail before and after each edge
RAIL_SHARE = 0.1
# the prefix of every measurement a deck echoes; a failed one is echoed with no value
ECHO = "path_stages"
# OpenSTA's delay and arc slew of every stage must equal the library's table at OpenSTA's slew and load
# within this (ps); the report gives six digits of slew and load
TABLE_CHECK_PS = 0.001


class StageError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise StageError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise StageError(f"{what} is not finite: {text}")
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StageError(f"cannot read {what}: {error}") from None


# library

def library_header(text):
    """Supply, temperature and thresholds of a Liberty file's library group, each given exactly once."""
    header = {}
    for name in HEADER:
        values = re.findall(rf"^\s*{name}\s*:\s*([^;\n]*);", text, re.MULTILINE)
        if len(values) != 1:
            raise StageError(f"the library gives {name} {len(values)} times, not once")
        header[name] = number(values[0].strip().strip('"'), name)
    if header["nom_voltage"] <= 0 or header["slew_derate_from_library"] <= 0:
        raise StageError("the library's nom_voltage and slew_derate_from_library must be positive")
    for edge in EDGES:
        lower = header[f"slew_lower_threshold_pct_{edge}"]
        upper = header[f"slew_upper_threshold_pct_{edge}"]
        if not 0 < lower < upper < 100:
            raise StageError(f"the library's {edge} slew thresholds {lower} and {upper} % give no ramp")
        for kind in ("input", "output"):
            if not 0 < header[f"{kind}_threshold_pct_{edge}"] < 100:
                raise StageError(f"the library's {kind}_threshold_pct_{edge} is not inside the supply")
    return header


def group_end(text, opening):
    """Index just past the brace that closes the one at `opening`."""
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise StageError("a group of the library is not closed")


def subgroups(text, kind):
    """(argument, body) of every group of this kind directly or further inside the text."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text):
        opening = match.end() - 1
        found.append((match.group(1).strip().strip('"'), text[opening + 1 : group_end(text, opening) - 1]))
    return found


def cell_group(library, cell):
    """Body of a cell's group of the library, which must hold it once."""
    cells = [body for name, body in subgroups(library, "cell") if name == cell]
    if len(cells) != 1:
        raise StageError(f"the library holds cell {cell} {len(cells)} times, not once")
    return cells[0]


def attribute(body, name):
    values = re.findall(rf"^\s*{name}\s*:\s*([^;\n]*);", body, re.MULTILINE)
    return values[0].strip().strip('"') if len(values) == 1 else None


def table_value(library, table, slew, load):
    """A delay or slew table's value at an input slew and a load (library units), interpolated and past the
    grid extrapolated on the nearest two points of each index, as OpenSTA does."""
    template, body = table
    numbers = lambda text: [number(field, "a table entry") for field in re.split(r"[,\s]+", text.strip()) if field]
    indices = [numbers(values) for values in re.findall(r'index_\d\s*\(\s*"([^"]*)"\s*\)', body)]
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.DOTALL).group(1))]
    if not indices:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise StageError("a table without an index holds more than one value")
        return rows[0][0]
    if len(indices) != 2 or len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise StageError("a table's values do not fill its two indices")
    templates = [body for name, body in subgroups(library, "lu_table_template") if name == template]
    if len(templates) != 1:
        raise StageError(f"the library defines template {template} {len(templates)} times, not once")
    variables = (attribute(templates[0], "variable_1"), attribute(templates[0], "variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise StageError(f"template {template} has the variables {variables}, not the input slew and then the load")

    def place(axis, value):
        if len(axis) < 2:
            raise StageError("a table index holds fewer than two points")
        low = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
        return low, (value - axis[low]) / (axis[low + 1] - axis[low])

    i, x = place(indices[0], slew)
    j, y = place(indices[1], load)
    return (
        (1 - x) * (1 - y) * rows[i][j]
        + x * (1 - y) * rows[i + 1][j]
        + x * y * rows[i + 1][j + 1]
        + (1 - x) * y * rows[i][j + 1]
    )


def library_arc(library, cell, pin, output, input_edge, output_edge, levels):
    """Delay and slew tables (bodies) of the one timing group of a cell from pin to output that the side
    levels enable and whose sense fits the edges."""
    pins = [body for name, body in subgroups(cell_group(library, cell), "pin") if name == output]
    if len(pins) != 1:
        raise StageError(f"cell {cell} has {len(pins)} pins {output}, not one")
    found = []
    for _, body in subgroups(pins[0], "timing"):
        if attribute(body, "related_pin") != pin:
            continue
        when = attribute(body, "when")
        if when is not None and not evaluate(when, levels):
            continue
        sense = attribute(body, "timing_sense")
        if (sense == "positive_unate" and input_edge != output_edge) or (sense == "negative_unate" and input_edge == output_edge):
            continue
        found.append(body)
    if len(found) != 1:
        raise StageError(f"cell {cell} has {len(found)} timing groups from {pin} to {output} for its side levels, not one")
    tables = {}
    for name in (f"cell_{output_edge}", f"{output_edge}_transition"):
        found_tables = subgroups(found[0], name)
        if len(found_tables) != 1:
            raise StageError(f"the timing group of {cell} from {pin} has {len(found_tables)} {name} tables, not one")
        tables[name] = found_tables[0]
    return tables[f"cell_{output_edge}"], tables[f"{output_edge}_transition"]


def evaluate(function, levels):
    """Value of a Liberty function (!, ', ^, &, *, |, +, parentheses, 0 and 1) for the pin levels given."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'^&*|+()]|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        if peek() is None:
            raise StageError(f"the function '{function}' ends early")
        token = take()
        if token == "!":
            return not primary()
        if token == "(":
            value = either()
            if peek() != ")":
                raise StageError(f"unbalanced parentheses in '{function}'")
            take()
        elif token in ("0", "1"):
            value = token == "1"
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise StageError(f"'{function}' reads {token}, which has no level")
            value = levels[token]
        else:
            raise StageError(f"unread function '{function}' at '{token}'")
        while peek() == "'":
            take()
            value = not value
        return value

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value = value != primary()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*"):
            take()
            value = exclusive() and value
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    value = either()
    if position != len(tokens):
        raise StageError(f"unread function '{function}' at '{tokens[position]}'")
    return value


def ramp_seconds(header, slew_ps, edge):
    """Rail-to-rail time of a linear ramp whose slew between the library's thresholds is slew_ps."""
    share = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew_ps * 1e-12 * header["slew_derate_from_library"] / share


def level_names(header):
    """Distinct crossing levels (percent of the supply) that delay and slew need, with a name each."""
    levels = sorted({header[name] for name in HEADER if "threshold" in name})
    return {pct: f"l{index}" for index, pct in enumerate(levels)}


# deck

def deck_times(deck):
    """Start of the first and second input edge (s) of the deck's .param line."""
    found = {}
    for name in ("start", "second"):
        values = re.findall(rf"^\.param\s.*\b{name}=({NUMBER})p\b", deck, re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise StageError(f"the deck sets {name} (in p) {len(values)} times on its .param lines, not once")
        found[name] = number(values[0], name) * 1e-12
        if found[name] <= 0:
            raise StageError(f"the deck's {name} is not positive: {values[0]}p")
    if found["second"] <= found["start"]:
        raise StageError("the deck's second edge does not come after its first")
    return found["start"], found["second"]


def deck_parts(deck):
    """The title, the circuit lines, the tran line and the stop time (s) of a deck with one .control block."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise StageError("the deck must hold one .control block")
    trans = [line.strip() for line in lines[starts[0] + 1 : ends[0]] if re.match(r"\s*tran\s", line)]
    if len(trans) != 1:
        raise StageError(f"the deck's .control block holds {len(trans)} tran lines, not one")
    fields = trans[0].split()
    if len(fields) < 3:
        raise StageError(f"the deck's tran line gives no stop time: '{trans[0]}'")
    return lines[0], lines[1 : starts[0]], trans[0], spice_seconds(fields[2])


def level_checks(start, second, stop):
    """Where each net's level is read: before each input edge, and just before the end, because the last
    time point can fall a rounding short of the stop time."""
    return (("before_rise", start), ("before_fall", second), ("end", stop - 0.1e-12))


def spice_seconds(text):
    match = re.fullmatch(rf"({NUMBER})(p|n|u)?s?", text.strip(), re.IGNORECASE)
    if not match:
        raise StageError(f"'{text}' is not a time")
    scale = {None: 1.0, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2).lower() if match.group(2) else None]
    return number(match.group(1), "time") * scale


def instances(circuit):
    """The top-level X lines of a deck's circuit: instance name (upper case) to its nodes and cell."""
    found = {}
    depth = 0
    previous_x = False
    for line in circuit:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("+") and previous_x:
            raise StageError("an X line of the deck goes on over a + line, which this script cannot read")
        elif depth == 0 and word.startswith("x"):
            fields = line.split()
            if len(fields) < 3:
                raise StageError(f"the deck's line '{line}' names no nodes")
            name = fields[0].upper()
            if name in found:
                raise StageError(f"the deck holds {name} twice")
            found[name] = (fields[1:-1], fields[-1])
        if word:
            previous_x = depth == 0 and word.startswith("x")
    if not found:
        raise StageError("the deck instantiates no cell")
    return found


def subckt_ports(cell, texts):
    """Ports of a subcircuit, from the one .subckt line that defines it in the given texts."""
    lines = []
    for text in texts:
        lines += re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(lines) != 1:
        raise StageError(f"{len(lines)} definitions of {cell}, not one, in the deck and its includes")
    return lines[0].split()


def pin_nodes(deck_instances, pin_nets, texts):
    """Checks the deck node of every instance pin that the Verilog netlist connects against the Verilog net.
    Pins tied to 1'b1 must share one node, and so must those tied to 1'b0. Returns the node of each constant,
    None where no pin is tied to it."""
    constants = {True: set(), False: set()}
    ports_of = {}
    for pin, net in pin_nets.items():
        instance, port = pin.split("/")
        if instance.upper() not in deck_instances:
            raise StageError(f"the deck has no instance {instance}, which the Verilog netlist has")
        deck_nodes, cell = deck_instances[instance.upper()]
        if cell not in ports_of:
            ports_of[cell] = [name.upper() for name in subckt_ports(cell, texts)]
        ports = ports_of[cell]
        if len(ports) != len(deck_nodes):
            raise StageError(f"{instance} has {len(deck_nodes)} nodes in the deck and {cell} {len(ports)} ports")
        if port.upper() not in ports:
            raise StageError(f"{cell} of {instance} has no port {port}")
        node = deck_nodes[ports.index(port.upper())]
        if net in CONSTANTS:
            constants[CONSTANTS[net]].add(node.lower())
        elif node.lower() != net.lower():
            raise StageError(f"{pin} is on {node} in the deck and on {net} in the Verilog netlist")
    levels = {}
    for level, found in constants.items():
        if len(found) > 1:
            raise StageError(f"the pins tied to {int(level)} lie on {len(found)} nodes of the deck: {sorted(found)}")
        levels[level] = found.pop() if found else None
    if levels[True] is not None and levels[True] == levels[False]:
        raise StageError(f"the pins tied to 1 and to 0 lie on one node, {levels[True]}")
    return levels


def stage_deck(deck, header, nets, sensed, levels, includes):
    """The bench deck with a 0 V source in front of each sensed input pin and its .control block replaced by
    the crossings of every net of the path at every level after each input edge, the level of each net
    before each edge and at the end, the charge into each sensed pin, and the waveforms of the path."""
    title, circuit, tran, stop = deck_parts(deck)
    start, second = deck_times(deck)
    if stop <= second:
        raise StageError("the deck's transient stops before its second edge")
    vdd = header["nom_voltage"]
    circuit = [line.replace("{vdd}", f"{vdd:g}") for line in circuit]
    for line in circuit:
        placeholder = re.search(r"\{\w+\}", line)
        if placeholder:
            raise StageError(f"the deck holds a placeholder other than {{vdd}}: {placeholder.group(0)}")

    sense_lines = []
    for index, (instance, position, node) in enumerate(sensed):
        found = [row for row, line in enumerate(circuit) if line.split()[:1] and line.split()[0].upper() == instance]
        if len(found) != 1:
            raise StageError(f"the deck holds {instance} {len(found)} times, not once")
        fields = circuit[found[0]].split()
        fields[1 + position] = f"{node}_sensed{index}"
        circuit[found[0]] = " ".join(fields)
        sense_lines.append(f"VSENSE{index} {node} {node}_sensed{index} 0")

    measures = []
    names = []

    def measure(name, text):
        measures.append(f"meas tran {name} {text}")
        names.append(name)

    for level, node in levels.items():
        if node is not None:
            measure(f"v_tie{int(level)}", f"find v({node}) at={start:.6g}")
    for net in nets:
        for check, at in level_checks(start, second, stop):
            measure(f"v_{net}_{check}", f"find v({net}) at={at:.6g}")
        for edge, after in (("rise", 0.0), ("fall", second)):
            for pct, level in level_names(header).items():
                measure(f"t_{net}_{level}_{edge}", f"when v({net})={vdd * pct / 100:.6g} cross=1 td={after:.6g}")
    for index, (_, _, node) in enumerate(sensed):
        for edge, (after, until) in (("rise", (0.0, second)), ("fall", (second, stop))):
            measure(f"q{index}_{edge}", f"integ i(vsense{index}) from={after:.6g} to={until:.6g}")
            for edge_of_net in EDGES:
                pct = header[f"output_threshold_pct_{edge_of_net}"]
                crossing = f"t_{node}_{level_names(header)[pct]}_{edge}"
                measure(f"q{index}_{edge}_{edge_of_net}", f"integ i(vsense{index}) from={after:.6g} to={crossing}")
    echoes = [f'echo "{ECHO} {name} = $&{name}"' for name in names]
    waves = ["set wr_singlescale", "set wr_vecnames", "wrdata waves.txt " + " ".join(f"v({net})" for net in nets)]
    text = "\n".join(
        [title, f".temp {header['nom_temperature']:g}"]
        + [f".include {path}" for path in includes]
        + circuit
        + sense_lines
        + [".control", tran]
        + measures
        + echoes
        + waves
        + [".endc", ".end", ""]
    )
    return text, names


def ngspice_values(log, names):
    """Every measurement a deck echoed, each exactly once. ngspice's own errors fail the run."""
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise StageError(f"ngspice: {line.strip()}")
    values = {}
    for name in names:
        lines = re.findall(rf"^{ECHO} {name} = (.*)$", log, re.MULTILINE)
        if len(lines) != 1:
            raise StageError(f"the ngspice log holds {len(lines)} values of {name}, not one")
        values[name] = number(lines[0].strip(), name)
    return values


def run_ngspice(deck_text, folder, osdi, name="stages"):
    """Runs one deck in its own folder, one thread, and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the settings of ubage's own pool, so that every operating point is found the same way
    init = "set num_threads=1\noptran 0 1 1 0 1n 0\n"
    if osdi:
        init += f"osdi {Path(osdi).resolve()}\n"
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(deck_text)
    try:
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise StageError(f"cannot start ngspice: {error}") from None
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise StageError(f"ngspice exited with {process.returncode}; see {folder / f'{name}.log'}")
    return log


def net_edges(values, header, nets, edge):
    """Per net, on the input edge `edge` of the chain: its own edge and its crossing times (s) by percent of
    the supply."""
    vdd = header["nom_voltage"]
    levels = level_names(header)
    before, after = ("before_rise", "before_fall") if edge == "rise" else ("before_fall", "end")
    found = {}
    for net in nets:
        start, end = values[f"v_{net}_{before}"], values[f"v_{net}_{after}"]
        if start < RAIL_SHARE * vdd and end > (1 - RAIL_SHARE) * vdd:
            own = "rise"
        elif start > (1 - RAIL_SHARE) * vdd and end < RAIL_SHARE * vdd:
            own = "fall"
        else:
            raise StageError(
                f"net {net} goes from {start:.3f} V to {end:.3f} V on the input {edge}, not from rail to rail"
            )
        times = {pct: values[f"t_{net}_{level}_{edge}"] for pct, level in levels.items()}
        found[net] = (own, times)
    return found


def delay_and_slew(header, crossing_in, crossing_out):
    """Delay (s) from one net's input threshold to another's output threshold, and the output's slew (s)."""
    own_in, times_in = crossing_in
    own_out, times_out = crossing_out
    delay = times_out[header[f"output_threshold_pct_{own_out}"]] - times_in[header[f"input_threshold_pct_{own_in}"]]
    lower = times_out[header[f"slew_lower_threshold_pct_{own_out}"]]
    upper = times_out[header[f"slew_upper_threshold_pct_{own_out}"]]
    slew = (upper - lower if own_out == "rise" else lower - upper) / header["slew_derate_from_library"]
    return delay, slew


# Verilog

def verilog_nets(text):
    """Net of each instance pin (INSTANCE/PIN) of a flat structural module."""
    nets = {}
    for match in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.MULTILINE):
        cell, instance, body = match.groups()
        if cell in ("module", "input", "output", "wire"):
            continue
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)", body):
            nets[f"{instance}/{pin}"] = net
    if not nets:
        raise StageError("the Verilog netlist holds no instance")
    return nets


# OpenSTA report

def sta_points(text):
    """Pins of one path of report_checks -fields {slew cap input_pins}: pin, edge, cell, load (fF or None),
    slew, incremental delay and arrival (ps). Every line between the first rule and the data arrival time
    must be one that we know."""
    num = NUMBER
    lines = text.splitlines()
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"-+", line.strip())]
    if not rules:
        raise StageError("no path in the OpenSTA report")
    points = []
    arrival = None
    for line in lines[rules[0] + 1 :]:
        if match := re.fullmatch(rf"\s*({num})\s+data arrival time\s*", line):
            arrival = number(match.group(1), "data arrival time")
            break
        if (
            re.fullmatch(rf"\s*{num}\s+{num}\s+{num}\s+clock \S+ \((rise|fall) edge\)\s*", line)
            or re.fullmatch(rf"\s*{num}\s+{num}\s+clock network delay \((ideal|propagated)\)\s*", line)
            or re.fullmatch(rf"\s*{num}\s+{num}\s+[\^v]\s+input external delay\s*", line)
        ):
            continue
        match = re.fullmatch(rf"\s*(?:({num})\s+)?({num})\s+({num})\s+({num})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*", line)
        if not match:
            raise StageError(f"unread line in the OpenSTA report: '{line}'")
        cap, slew, delay, time, mark, pin, cell = match.groups()
        points.append(
            {
                "pin": pin,
                "edge": MARKS[mark],
                "cell": cell,
                "cap": None if cap is None else number(cap, f"load at {pin}"),
                "slew": number(slew, f"slew at {pin}"),
                "delay": number(delay, f"delay at {pin}"),
                "time": number(time, f"arrival at {pin}"),
            }
        )
    if arrival is None:
        raise StageError("the OpenSTA report has no data arrival time")
    if not points or abs(points[-1]["time"] - arrival) > 0.0015:
        raise StageError(f"the data arrival time {arrival} ps is not that of the last pin")
    return points, arrival


def sta_stages(points, edge):
    """Stages of a path from port in to port out: pairs of an instance's input and output pin, with no wire
    delay between them, so that the stage delays add up to the arrival."""
    if len(points) < 4 or points[0]["pin"] != "in" or points[-1]["pin"] != "out":
        raise StageError("the OpenSTA path does not run from port in to port out through a cell")
    if points[0]["edge"] != edge:
        raise StageError(f"the OpenSTA path starts with a {points[0]['edge']} at in, not a {edge}")
    inner = points[1:-1]
    if len(inner) % 2:
        raise StageError("the OpenSTA path holds an instance pin without its pair")
    stages = []
    for pin_in, pin_out in zip(inner[0::2], inner[1::2]):
        instance = pin_in["pin"].split("/")[0]
        if "/" not in pin_in["pin"] or pin_out["pin"].split("/")[0] != instance or pin_in["cell"] != pin_out["cell"]:
            raise StageError(f"the OpenSTA path passes {pin_in['pin']} and then {pin_out['pin']}, not one cell")
        if pin_out["cap"] is None:
            raise StageError(f"the OpenSTA report gives no load at {pin_out['pin']}")
        stages.append(
            {
                "instance": instance,
                "cell": pin_in["cell"],
                "input": pin_in["pin"],
                "output": pin_out["pin"],
                "input_edge": pin_in["edge"],
                "output_edge": pin_out["edge"],
                "input_slew": pin_in["slew"],
                "delay": pin_out["delay"],
                "slew": pin_out["slew"],
                "load": pin_out["cap"],
            }
        )
    for point in inner[0::2] + [points[-1]]:
        if abs(point["delay"]) > 0.0005:
            raise StageError(f"the OpenSTA path has a wire delay of {point['delay']} ps at {point['pin']}")
    return stages


def dcalc_arcs(text):
    """Every arc of OpenSTA's report_dcalc calls, each headed by a line '== FROM TO': by (from pin, to pin),
    a list of its edges, delay and slew (ps). A line of no known form fails."""
    num = NUMBER
    known = (
        r"(Library|Cell|Arc sense|Arc type): .*",
        rf"P = {num} V = {num} T = {num}",
        rf"-+ \w+ = {num}",
        rf"\|\s+\w+ = {num}",
        rf"\|(\s+{num})+",
        r"v\s+-+",
        rf"{num} \|(\s+{num})+",
        rf"Table value( constant)? = {num}",
        rf"PVT scale factor = {num}",
        rf"Driver waveform slew = {num}",
        r"\.+",
        r"",
    )
    arcs = {}
    call = None
    arc = None
    for line in text.splitlines():
        stripped = line.strip()
        if match := re.fullmatch(r"== (\S+) (\S+)", stripped):
            call = arcs.setdefault(match.groups(), [])
            arc = None
        elif match := re.fullmatch(r"(\S+) ([\^v]) -> (\S+) ([\^v])", stripped):
            if call is None:
                raise StageError(f"report_dcalc gives an arc before naming its pins: '{line}'")
            arc = {"from_edge": MARKS[match.group(2)], "to_edge": MARKS[match.group(4)], "delay": None, "slew": None}
            call.append(arc)
        elif match := re.fullmatch(rf"(Delay|Slew) = ({num})", stripped):
            name = match.group(1).lower()
            if arc is None or arc[name] is not None:
                raise StageError(f"report_dcalc gives a {name} that belongs to no arc: '{line}'")
            arc[name] = number(match.group(2), f"report_dcalc {name}")
        elif not any(re.fullmatch(pattern, stripped) for pattern in known):
            raise StageError(f"unread line in OpenSTA's report_dcalc: '{line}'")
    for pins, found in arcs.items():
        for arc in found:
            if arc["delay"] is None or arc["slew"] is None:
                raise StageError(f"report_dcalc gives no delay or no slew for an arc of {pins[0]} to {pins[1]}")
    return arcs


def arc_slew(arcs, stage):
    """Slew (ps) of the one arc of a stage whose edges and delay are the path's."""
    found = {
        arc["slew"]
        for arc in arcs.get((stage["input"], stage["output"]), [])
        if arc["from_edge"] == stage["input_edge"] and arc["to_edge"] == stage["output_edge"]
        and abs(arc["delay"] - stage["delay"]) <= 0.0015
    }
    if len(found) != 1:
        raise StageError(f"report_dcalc gives {len(found)} slews of arcs that match {stage['input']} to {stage['output']}, not one")
    return found.pop()


# one chain

class Chain:
    """One chain: its deck, Verilog netlist, library, top module and the files its deck includes."""

    def __init__(self, name, view, deck, verilog, library, top, includes, osdi, work):
        self.name, self.view, self.top = name, view, top
        self.deck_path, self.verilog_path, self.library_path = Path(deck), Path(verilog), Path(library)
        self.includes = [Path(path) for path in includes]
        self.osdi = osdi
        self.work = Path(work)
        self.deck = read_text(deck, "the deck")
        self.library_text = read_text(library, "the library")
        self.digest = hashlib.sha256(self.library_text.encode()).hexdigest()
        self.header = library_header(self.library_text)
        self.pin_nets = verilog_nets(read_text(verilog, "the Verilog netlist"))
        self.circuit = deck_parts(self.deck)[1]
        self.deck_instances = instances(self.circuit)
        self.texts = [self.deck] + [read_text(path, f"include {path}") for path in self.includes]
        self.levels = pin_nodes(self.deck_instances, self.pin_nets, self.texts)

    def ports(self, cell):
        return [name.upper() for name in subckt_ports(cell, self.texts)]

    def side_levels(self, instance, pin, output):
        """Levels of an instance's pins other than `pin` and `output`, each tied to a constant."""
        levels = {}
        for key, net in self.pin_nets.items():
            name, port = key.split("/")
            if name.upper() != instance.upper() or port in (pin, output):
                continue
            if net not in CONSTANTS:
                raise StageError(f"{key} is on {net}, not tied to a constant")
            levels[port] = CONSTANTS[net]
        return levels

    def net_of(self, pin):
        if pin not in self.pin_nets:
            raise StageError(f"the Verilog netlist does not connect {pin}")
        return self.pin_nets[pin]

    def sta(self):
        """OpenSTA's two reports of the chain, by input edge."""
        report = self.work / "sta"
        self.work.mkdir(parents=True, exist_ok=True)
        env = dict(
            os.environ,
            LIBRARY=str(self.library_path.resolve()),
            NETLIST=str(self.verilog_path.resolve()),
            TOP=self.top,
            DECK=str(self.deck_path.resolve()),
            OUT=str(report.resolve()),
        )
        try:
            process = subprocess.run(
                ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "tcl" / "path_stages.tcl")],
                env=env, capture_output=True, text=True,
            )
        except OSError as error:
            raise StageError(f"cannot start OpenSTA: {error}") from None
        (self.work / "sta.log").write_text(process.stdout + process.stderr)
        if process.returncode != 0:
            tail = (process.stdout + process.stderr).strip().splitlines()[-3:]
            raise StageError(f"OpenSTA failed: {' / '.join(tail)}")
        reports = {edge: read_text(f"{report}.{edge}", f"OpenSTA's {edge} report") for edge in EDGES}
        return reports, dcalc_arcs(read_text(f"{report}.dcalc", "OpenSTA's report_dcalc"))

    def run(self):
        """Rows of both input edges and a summary of each: every stage's delay, output slew and load in
        ngspice and OpenSTA."""
        reports, arcs = self.sta()
        stages, arrivals = {}, {}
        for edge in EDGES:
            points, arrivals[edge] = sta_points(reports[edge])
            stages[edge] = sta_stages(points, edge)
        order = [stage["instance"] for stage in stages["rise"]]
        if [stage["instance"] for stage in stages["fall"]] != order:
            raise StageError("OpenSTA's rise and fall paths pass other instances")
        nets = ["in"] + [self.net_of(stage["output"]) for stage in stages["rise"]]
        if nets[-1] != "out":
            raise StageError(f"the last stage drives {nets[-1]}, not out")
        for edge in EDGES:
            for stage, net_in, net_out in zip(stages[edge], nets[:-1], nets[1:]):
                if self.net_of(stage["input"]) != net_in or self.net_of(stage["output"]) != net_out:
                    raise StageError(f"{stage['instance']} is not on the nets {net_in} and {net_out} on the input {edge}")

        # the next stage's input pin is each stage's load
        sensed = []
        for stage in stages["rise"][1:]:
            instance = stage["instance"].upper()
            cell = self.deck_instances[instance][1]
            position = self.ports(cell).index(stage["input"].split("/")[1].upper())
            sensed.append((instance, position, self.net_of(stage["input"])))
        text, names = stage_deck(self.deck, self.header, nets, sensed, self.levels, self.includes)
        log = run_ngspice(text, self.work / "ngspice", self.osdi)
        values = ngspice_values(log, names)
        self.waves = self.work / "ngspice" / "waves.txt"

        vdd = self.header["nom_voltage"]
        for level, node in self.levels.items():
            if node is not None and abs(values[f"v_tie{int(level)}"] - (vdd if level else 0.0)) > RAIL_SHARE * vdd:
                raise StageError(f"node {node}, which the pins tied to {int(level)} are on, is at {values[f'v_tie{int(level)}']:.3f} V")

        rows, summaries = {}, {}
        self.table_difference = 0.0
        for edge in EDGES:
            crossings = net_edges(values, self.header, nets, edge)
            edge_rows = []
            for index, (stage, net_in, net_out) in enumerate(zip(stages[edge], nets[:-1], nets[1:])):
                own_in, own_out = crossings[net_in][0], crossings[net_out][0]
                for pin, sta_edge, own in ((stage["input"], stage["input_edge"], own_in), (stage["output"], stage["output_edge"], own_out)):
                    if sta_edge != own:
                        raise StageError(f"OpenSTA has a {sta_edge} at {pin} on the input {edge}, ngspice a {own}")
                delay, slew = delay_and_slew(self.header, crossings[net_in], crossings[net_out])
                if slew <= 0:
                    raise StageError(f"net {net_out} crosses its slew thresholds out of order on the input {edge}")
                _, input_slew = delay_and_slew(self.header, crossings[net_in], crossings[net_in])
                pin, output = stage["input"].split("/")[1], stage["output"].split("/")[1]
                delay_table, slew_table = library_arc(
                    self.library_text, stage["cell"], pin, output, own_in, own_out,
                    self.side_levels(stage["instance"], pin, output),
                )
                arc = arc_slew(arcs, stage)
                for what, table, theirs in (("delay", delay_table, stage["delay"]), ("slew", slew_table, arc)):
                    ours = table_value(self.library_text, table, stage["input_slew"], stage["load"])
                    check_table(f"OpenSTA's {what} of {stage['instance']} on the input {edge}", ours, theirs)
                    self.table_difference = max(self.table_difference, abs(ours - theirs))
                row = {
                    "instance": stage["instance"],
                    "cell": stage["cell"],
                    "input": stage["input"],
                    "output": stage["output"],
                    "input_edge": own_in,
                    "output_edge": own_out,
                    "input_net": net_in,
                    "output_net": net_out,
                    "arc": f"{stage['input'].split('/')[1]} {own_in} to {stage['output'].split('/')[1]} {own_out}",
                    "ngspice_delay": delay * 1e12,
                    "sta_delay": stage["delay"],
                    "ngspice_slew": slew * 1e12,
                    "sta_slew": stage["slew"],
                    "sta_arc_slew": arc,
                    "ngspice_input_slew": input_slew * 1e12,
                    "sta_input_slew": stage["input_slew"],
                    "load": stage["load"],
                    "charge_load": None,
                    "threshold_load": None,
                }
                if index < len(sensed):
                    # the pin's current is positive into the pin, so the charge has the sign of the net's edge
                    swing = vdd if own_out == "rise" else -vdd
                    pct = self.header[f"output_threshold_pct_{own_out}"] / 100
                    to_threshold = swing * (pct if own_out == "rise" else 1 - pct)
                    row["charge_load"] = values[f"q{index}_{edge}"] / swing * 1e15
                    row["threshold_load"] = values[f"q{index}_{edge}_{own_out}"] / to_threshold * 1e15
                    for name in ("charge_load", "threshold_load"):
                        if not row[name] > 0:
                            raise StageError(f"the charge into {sensed[index][0]} on the input {edge} gives a load of {row[name]:.3f} fF")
                edge_rows.append(row)
            ngspice_path = sum(row["ngspice_delay"] for row in edge_rows)
            if ngspice_path <= 0:
                raise StageError(f"the ngspice delay over the path on the input {edge} is not positive")
            summaries[edge] = {
                "ngspice": ngspice_path,
                "sta": arrivals[edge],
                "error_pct": 100.0 * (arrivals[edge] - ngspice_path) / ngspice_path,
                "worst": worst_stage(edge_rows),
            }
            rows[edge] = edge_rows
        return rows, summaries


def check_table(what, ours, theirs):
    """OpenSTA's figure (ps) must be the library's table at OpenSTA's slew and load."""
    if not abs(ours - theirs) <= TABLE_CHECK_PS:
        raise StageError(f"{what} is {theirs} ps, and the library's table gives {ours:.6f} ps")


def worst_stage(rows):
    """Index of the stage whose OpenSTA delay lies farthest from ngspice's, the first of equals."""
    if not rows:
        raise StageError("no stage to compare")
    differences = [abs(row["sta_delay"] - row["ngspice_delay"]) for row in rows]
    return differences.index(max(differences))


# report

def commit():
    def git(*args):
        process = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if process.returncode != 0:
            raise StageError(f"git {' '.join(args)} failed: {process.stderr.strip()}")
        return process.stdout.strip()

    short = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports")
    return f"{short} with uncommitted changes" if dirty else short


def display(path):
    """A path inside the project as seen from its root, any other as given."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def optional(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def markdown(chains, results, command, revision, table_difference, causes=None):
    """The report: the libraries, a summary per chain and input edge, one row per stage, and the causes where
    run."""
    out = [
        "# Path bench stages",
        "",
        f"Written by `scripts/path_stages.py` at commit {revision}, with the command",
        "",
        f"    {command}",
        "",
        "Each chain of a path bench was run in ngspice on the view's netlists with its own stimulus and load, "
        "and timed in OpenSTA on the view's candidate library with `report_checks -fields {slew cap input_pins}`. "
        "A stage's delay runs from its input's crossing of the input threshold to its output's crossing of the "
        "output threshold, and its slew is that of its output between the slew thresholds, all read from the "
        "library's header. The worst stage is the one whose OpenSTA delay lies farthest from ngspice's.",
        "",
        "Every stage's OpenSTA delay, and the slew of the arc it takes, was computed again from the library's "
        "own table at OpenSTA's input slew and load, interpolated as OpenSTA does, and must agree within "
        f"{TABLE_CHECK_PS} ps. The largest difference in this run was {table_difference:.6f} ps. OpenSTA gives a pin the largest "
        "slew of the arcs into it that its delay calculation runs, which include an arc whose `when` a tied "
        "side input makes false, so the pin's slew, which the next stage reads, can exceed that of the arc the "
        "path takes.",
        "",
        "The load in OpenSTA is the next stage's pin capacitance, or the bench's load after the last stage. In "
        "ngspice the charge into the next stage's input pin was integrated over the whole edge and divided by "
        "the swing (whole edge), and up to the crossing of the output threshold and divided by the swing up "
        "to it (to threshold). The 0 V sources that carry this charge change the simulator's time steps, so "
        "ngspice's delay over a path can differ from that of the bench's own deck in the last digit shown.",
        "",
        "## Libraries",
        "",
        "Each library is named with the first 16 hex digits of its SHA-256, which tell the build it came from.",
        "",
        "| chain | view | library | SHA-256 |",
        "|---|---|---|---|",
    ]
    for chain in chains:
        out.append(f"| {chain.name} | {chain.view} | `{display(chain.library_path)}` | {chain.digest[:16]} |")
    out += [
        "",
        "## Paths",
        "",
        "| chain | view | input | ngspice (ps) | OpenSTA (ps) | error | worst stage | its difference (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (name, view), (rows, summaries) in results:
        for edge in EDGES:
            summary = summaries[edge]
            worst = rows[edge][summary["worst"]]
            difference = worst["sta_delay"] - worst["ngspice_delay"]
            out.append(
                f"| {name} | {view} | {edge} | {summary['ngspice']:.2f} | {summary['sta']:.2f} | "
                f"{summary['error_pct']:+.2f} % | {worst['instance']} {worst['cell']} | {difference:+.2f} |"
            )
    out += [
        "",
        "## Stages",
        "",
        "| chain | view | input | stage | cell | arc | delay ngspice (ps) | delay OpenSTA (ps) | difference (ps) "
        "| slew ngspice (ps) | slew OpenSTA (ps) | slew of OpenSTA's arc (ps) | load OpenSTA (fF) | load whole edge (fF) "
        "| load to threshold (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (name, view), (rows, _) in results:
        for edge in EDGES:
            for row in rows[edge]:
                out.append(
                    f"| {name} | {view} | {edge} | {row['instance']} | {row['cell']} | {row['arc']} | "
                    f"{row['ngspice_delay']:.2f} | {row['sta_delay']:.2f} | {row['sta_delay'] - row['ngspice_delay']:+.2f} | "
                    f"{row['ngspice_slew']:.2f} | {row['sta_slew']:.2f} | {row['sta_arc_slew']:.2f} | {row['load']:.3f} | "
                    f"{optional(row['charge_load'], 3)} | {optional(row['threshold_load'], 3)} |"
                )
    if causes is not None:
        out += causes
    return "\n".join(out) + "\n"


def bench_chains(root, work, flavours=FLAVOURS, views=None):
    """Every flavour and view with a candidate library, as make path-sta finds them, or those of them asked
    for."""
    models, osdi = kit_files()
    chains = []
    for folder in sorted((root / "build" / "candidate").glob("*/")):
        view = folder.name
        if views is not None and view not in views:
            continue
        for flavour in flavours:
            library = folder / f"ubage_asap7_{flavour}_{view}.lib"
            if not library.is_file():
                continue
            deck = root / "benches" / f"path_{flavour}.sp"
            cells = {cell for _, cell in instances(deck_parts(read_text(deck, "the deck"))[1]).values()}
            includes = [models] + [root / "build" / "netlists" / view / f"{cell}.sp" for cell in sorted(cells)]
            for path in includes:
                if not path.is_file():
                    raise StageError(f"{path} not found; make sample writes it")
            chains.append(Chain(f"path_{flavour}", view, deck, root / "benches" / f"path_{flavour}.v", library,
                                f"path_{flavour}", includes, osdi, work / f"{flavour}_{view}"))
    if not chains:
        raise StageError("no candidate library under build/candidate of the flavours and views asked for")
    return chains


def kit_files():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StageError("PDK_ROOT is not set")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for path in (models, osdi):
        if not path.is_file():
            raise StageError(f"kit file not found: {path}")
    return models, osdi


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="reports/paths.md")
    parser.add_argument("--work", default="build/path/stages")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--causes", action="store_true", help="run every stage alone as well (scripts/path_causes.py)")
    parser.add_argument("--flavours", help="only these flavours of the benches, comma-separated")
    parser.add_argument("--views", help="only these views, comma-separated")
    parser.add_argument("--deck", help="one chain of its own: its deck, with --verilog, --library and --top")
    parser.add_argument("--verilog")
    parser.add_argument("--library")
    parser.add_argument("--top")
    parser.add_argument("--include", action="append", default=[], help="a file that the deck of --deck includes")
    args = parser.parse_args(argv[1:])
    work = Path(args.work)
    try:
        if args.jobs < 1:
            raise StageError("--jobs must be at least 1")
        if args.deck:
            if not (args.verilog and args.library and args.top):
                raise StageError("--deck needs --verilog, --library and --top")
            chains = [Chain(args.top, "-", args.deck, args.verilog, args.library, args.top,
                            [Path(path).resolve() for path in args.include], None, work / args.top)]
        else:
            flavours = FLAVOURS if args.flavours is None else args.flavours.split(",")
            for flavour in flavours:
                if flavour not in FLAVOURS:
                    raise StageError(f"unknown flavour {flavour} (R, L or SL)")
            views = None if args.views is None else args.views.split(",")
            chains = bench_chains(ROOT, work, flavours, views)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda chain: chain.run(), chains))
        for chain, (_, summaries) in zip(chains, results):
            print(f"path_stages: {chain.name} at {chain.view}: "
                  + ", ".join(f"{edge} {summaries[edge]['error_pct']:+.2f} %" for edge in EDGES))
        causes = None
        if args.causes:
            import path_causes

            causes = path_causes.section(chains, results, args.jobs)
        command = " ".join(["scripts/path_stages.py"] + argv[1:])
        text = markdown(chains, [((chain.name, chain.view), result) for chain, result in zip(chains, results)],
                        command, commit(), max(chain.table_difference for chain in chains), causes)
    except StageError as error:
        print(f"path_stages.py: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"path_stages: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
