"""Each stage of a path bench's chain run alone, driven and loaded in turn as OpenSTA and as the chain do"""
import re
from concurrent.futures import ThreadPoolExecutor
from itertools import product

from path_stages import (
    cell_group,
    evaluate,
    EDGES,
    ECHO,
    StageError,
    deck_parts,
    deck_times,
    delay_and_slew,
    level_checks,
    level_names,
    net_edges,
    ngspice_values,
    number,
    ramp_seconds,
    run_ngspice,
)

# A stage run alone on the chain's own waveforms must give the chain's delay within this (ps).
REPRODUCTION_PS = 0.1
# largest share of the supply by which a replayed waveform may leave the chain's own
WAVEFORM_TOLERANCE = 1e-4
# Step cap of the alone runs, the characteriser's own for an output slew of 16 ps. On the runs of MAJIxp5 of
# the R chain at tt it moved no delay by more than 0.02 ps against the bench's cap of 0.25 ps, and ran 2.6
# times faster.
STEP_CAP = "1p"
TERMS = ("table", "side_state", "input_slew", "waveform", "load")


# cell functions

def function_of(library, cell):
    """The function of a cell's one output pin, from the cell's group of the library."""
    functions = re.findall(r'^\s*function\s*:\s*"([^"]*)"\s*;', cell_group(library, cell), re.MULTILINE)
    if len(functions) != 1:
        raise StageError(f"cell {cell} gives {len(functions)} functions, not one")
    return functions[0]


def sensitising_states(function, pin, sides, positive):
    """Every level of the side pins at which the output follows the pin with the given sense."""
    states = []
    for values in product((False, True), repeat=len(sides)):
        levels = dict(zip(sides, values))
        high = evaluate(function, {**levels, pin: True})
        low = evaluate(function, {**levels, pin: False})
        if high != low and high == positive:
            states.append(levels)
    return states


def state_name(levels):
    return " ".join(f"{pin}={int(level)}" for pin, level in sorted(levels.items())) or "none"


# decks

def waveform(path, net):
    """Time and voltage points of a net from the chain's wrdata file, strictly increasing in time."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StageError(f"cannot read the chain's waveforms: {error}") from None
    if not lines:
        raise StageError(f"{path} is empty")
    names = lines[0].split()
    if names[:1] != ["time"] or f"v({net})" not in names:
        raise StageError(f"{path} holds no waveform of {net}")
    column = names.index(f"v({net})")
    points = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise StageError(f"unread line in {path}: '{line}'")
        time, value = number(fields[0], "time"), number(fields[column], f"v({net})")
        if not points or time > points[-1][0]:
            points.append((time, value))
    return points


def simplified(points, tolerance):
    """The fewest of the points that keep every dropped one within tolerance (V) of the line between the
    kept ones (Ramer, Douglas and Peucker). Every PWL corner is a breakpoint of the transient, so a PWL of
    every time point of the chain runs several times slower."""
    keep = {0, len(points) - 1}
    spans = [(0, len(points) - 1)]
    while spans:
        first, last = spans.pop()
        (t0, v0), (t1, v1) = points[first], points[last]
        worst, farthest = 0.0, None
        for index in range(first + 1, last):
            time, value = points[index]
            distance = abs(value - (v0 + (v1 - v0) * (time - t0) / (t1 - t0)))
            if distance > worst:
                worst, farthest = distance, index
        if farthest is not None and worst > tolerance:
            keep.add(farthest)
            spans += [(first, farthest), (farthest, last)]
    return [points[index] for index in sorted(keep)]


def pwl(name, node, points):
    """A PWL source over the points, eight to a line."""
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(f"{time:.9g} {value:.9g}" for time, value in points[index : index + 8]))
    lines.append("+ )")
    return lines


def ramp_points(header, deck, first_edge, slews):
    """The chain's input edges as linear ramps at this stage, of the given slews (ps) by chain edge."""
    start, second = deck_times(deck)
    vdd = header["nom_voltage"]
    low, high = (0.0, vdd) if first_edge == "rise" else (vdd, 0.0)
    second_edge = "fall" if first_edge == "rise" else "rise"
    return [
        (0.0, low),
        (start, low),
        (start + ramp_seconds(header, slews["rise"], first_edge), high),
        (second, high),
        (second + ramp_seconds(header, slews["fall"], second_edge), low),
    ]


def touches(line, nets):
    """Whether a top-level element line other than an X line has a node on one of the nets."""
    fields = line.split()
    if not fields or fields[0][0] in ".*+xX":
        return False
    count = 4 if fields[0][0].lower() in "efgh" else 2
    return any(field.lower() in nets for field in fields[1 : 1 + count])


class StageRuns:
    """The alone runs of one stage of a chain: every variant's deck and its measurements."""

    def __init__(self, chain, rows, index):
        self.chain = chain
        self.index = index
        self.rows = {edge: rows[edge][index] for edge in EDGES}
        row = self.rows["rise"]
        self.instance = row["instance"].upper()
        self.nets = [rows["rise"][0]["input_net"]] + [rows["rise"][i]["output_net"] for i in range(len(rows["rise"]))]
        self.downstream = [rows["rise"][i]["instance"].upper() for i in range(index + 1, len(rows["rise"]))]
        cell = chain.deck_instances[self.instance][1]
        self.ports = chain.ports(cell)
        pin = row["input"].split("/")[1]
        output = row["output"].split("/")[1]
        own = chain.side_levels(row["instance"], pin, output)
        function = function_of(chain.library_text, row["cell"])
        positive = row["input_edge"] == row["output_edge"]
        self.states = sensitising_states(function, pin, sorted(own), positive)
        if own not in self.states:
            raise StageError(f"{row['instance']} holds {state_name(own)}, where its output does not follow {pin}")
        self.own = own
        self.pin, self.output = pin, output

    def instance_line(self, suffix, levels):
        nodes, cell = self.chain.deck_instances[self.instance]
        nodes = list(nodes)
        nodes[self.ports.index(self.pin.upper())] = f"a_{suffix}"
        nodes[self.ports.index(self.output.upper())] = f"y_{suffix}"
        for side, level in levels.items():
            node = self.chain.levels[level]
            if node is None:
                raise StageError(f"the deck ties no pin to {int(level)}, which {self.instance} {state_name(levels)} needs")
            nodes[self.ports.index(side.upper())] = node
        return f"X{self.instance[1:]}_{suffix} {' '.join(nodes)} {cell}"

    def downstream_lines(self, suffix, circuit):
        """The rest of the chain after this stage, on nets of its own."""
        path_nets = {net.lower() for net in self.nets[self.index + 1 :]}
        rename = {net: f"{net}_{suffix}" for net in path_nets}
        rename[self.nets[self.index + 1].lower()] = f"y_{suffix}"
        lines = []
        for instance in self.downstream:
            nodes, cell = self.chain.deck_instances[instance]
            nodes = [rename.get(node.lower(), node) for node in nodes]
            lines.append(f"X{instance[1:]}_{suffix} {' '.join(nodes)} {cell}")
        for line in circuit:
            if touches(line, path_nets):
                fields = line.split()
                fields = [f"{fields[0]}_{suffix}"] + [rename.get(field.lower(), field) for field in fields[1:]]
                lines.append(" ".join(fields))
        return lines

    def deck(self):
        """One deck with every variant of this stage on nets of its own, and the names it echoes."""
        chain = self.chain
        header = chain.header
        title, circuit, tran, stop = deck_parts(chain.deck)
        start, second = deck_times(chain.deck)
        vdd = header["nom_voltage"]
        circuit = [line.replace("{vdd}", f"{vdd:g}") for line in circuit]
        path_nets = {net.lower() for net in self.nets}
        depth = 0
        base = []
        for line in circuit:
            word = line.split()[0].lower() if line.split() else ""
            if word == ".subckt":
                depth += 1
            elif word == ".ends":
                depth -= 1
            elif depth == 0 and (word.startswith("x") or touches(line, path_nets)):
                continue
            base.append(line)

        first_edge = self.rows["rise"]["input_edge"]
        sta_slews = {edge: self.rows[edge]["sta_input_slew"] for edge in EDGES}
        ngspice_slews = {edge: self.rows[edge]["ngspice_input_slew"] for edge in EDGES}
        chain_wave = simplified(waveform(chain.waves, self.nets[self.index]), WAVEFORM_TOLERANCE * vdd)

        # OpenSTA loads each output edge with its own pin capacitance, so every variant that ends in a
        # capacitor runs once for each edge of the chain
        self.variants = {}
        lines = []
        for edge in EDGES:
            capacitor = f"{self.rows[edge]['load']:.6g}f"
            for position, levels in enumerate(self.states):
                suffix = f"s{position}{edge[0]}"
                self.variants[suffix] = ("state", levels, edge)
                lines += pwl(f"VDRIVE_{suffix}", f"a_{suffix}", ramp_points(header, chain.deck, first_edge, sta_slews))
                lines += [self.instance_line(suffix, levels), f"CSTAGE_{suffix} y_{suffix} 0 {capacitor}"]
            for suffix, kind, points in (
                (f"slew{edge[0]}", "input_slew", ramp_points(header, chain.deck, first_edge, ngspice_slews)),
                (f"wave{edge[0]}", "waveform", chain_wave),
            ):
                self.variants[suffix] = (kind, self.own, edge)
                lines += pwl(f"VDRIVE_{suffix}", f"a_{suffix}", points)
                lines += [self.instance_line(suffix, self.own), f"CSTAGE_{suffix} y_{suffix} 0 {capacitor}"]
        self.variants["real"] = ("load", self.own, None)
        lines += pwl("VDRIVE_real", "a_real", chain_wave)
        lines += [self.instance_line("real", self.own)] + self.downstream_lines("real", circuit)

        names = []
        measures = []
        for suffix, (_, _, only) in self.variants.items():
            for net in (f"a_{suffix}", f"y_{suffix}"):
                for check, at in level_checks(start, second, stop):
                    names.append(f"v_{net}_{check}")
                    measures.append(f"meas tran v_{net}_{check} find v({net}) at={at:.6g}")
                for edge, after in (("rise", 0.0), ("fall", second)):
                    if only not in (None, edge):
                        continue
                    for pct, level in level_names(header).items():
                        names.append(f"t_{net}_{level}_{edge}")
                        measures.append(
                            f"meas tran t_{net}_{level}_{edge} when v({net})={vdd * pct / 100:.6g} cross=1 td={after:.6g}"
                        )
        text = "\n".join(
            [f"{title} : {self.instance} alone", f".temp {header['nom_temperature']:g}"]
            + [f".include {path}" for path in chain.includes]
            + base
            + lines
            + [".control", f"tran {tran.split()[1]} {tran.split()[2]} 0 {STEP_CAP}"]
            + measures
            + [f'echo "{ECHO} {name} = $&{name}"' for name in names]
            + [".endc", ".end", ""]
        )
        return text, names

    def results(self, values):
        """Delay (ps) of every variant on its edges, and the breakdown of each edge."""
        header = self.chain.header
        delays = {}
        for suffix, (_, _, only) in self.variants.items():
            nets = [f"a_{suffix}", f"y_{suffix}"]
            for edge in EDGES:
                if only not in (None, edge):
                    continue
                crossings = net_edges(values, header, nets, edge)
                for net, expected in zip(nets, (self.rows[edge]["input_edge"], self.rows[edge]["output_edge"])):
                    if crossings[net][0] != expected:
                        raise StageError(f"{self.instance} alone ({suffix}) has a {crossings[net][0]} at {net}, the chain a {expected}")
                delay, _ = delay_and_slew(header, crossings[nets[0]], crossings[nets[1]])
                delays[(suffix, edge)] = delay * 1e12
        breakdown = {}
        for edge in EDGES:
            row = self.rows[edge]
            states = {
                suffix: delays[(suffix, edge)]
                for suffix, (kind, _, only) in self.variants.items()
                if kind == "state" and only == edge
            }
            own = next(suffix for suffix in states if self.variants[suffix][1] == self.own)
            slowest = max(states, key=lambda suffix: states[suffix])
            slew, wave, real = delays[(f"slew{edge[0]}", edge)], delays[(f"wave{edge[0]}", edge)], delays[("real", edge)]
            check_reproduction(self.instance, edge, real, row["ngspice_delay"])
            breakdown[edge] = {
                "table": row["sta_delay"],
                "slowest": states[slowest],
                "slowest_state": state_name(self.variants[slowest][1]),
                "own": states[own],
                "own_state": state_name(self.own),
                "input_slew": slew,
                "waveform": wave,
                "real": real,
                "chain": row["ngspice_delay"],
                "terms": {
                    "table": row["sta_delay"] - states[slowest],
                    "side_state": states[slowest] - states[own],
                    "input_slew": states[own] - slew,
                    "waveform": slew - wave,
                    "load": wave - real,
                },
            }
        return breakdown


def check_reproduction(instance, edge, alone, chain):
    """A stage run alone on the chain's own input waveform and the rest of the chain must give the chain's
    delay (ps)."""
    if not abs(alone - chain) <= REPRODUCTION_PS:
        raise StageError(
            f"{instance} alone on the chain's own waveform and load gives {alone:.3f} ps on the input {edge}, "
            f"the chain {chain:.3f} ps"
        )


def run_stage(chain, rows, index):
    runs = StageRuns(chain, rows, index)
    text, names = runs.deck()
    log = run_ngspice(text, chain.work / "alone" / runs.instance, chain.osdi, "alone")
    return runs, runs.results(ngspice_values(log, names))


def breakdowns(chains, results, jobs):
    """Every stage of every chain alone, as (chain, rows, [(runs, breakdown)])."""
    tasks = [(chain, rows, index) for chain, (rows, _) in zip(chains, results) for index in range(len(rows["rise"]))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda task: run_stage(*task), tasks))
    found = []
    position = 0
    for chain, (rows, _) in zip(chains, results):
        count = len(rows["rise"])
        found.append((chain, rows, done[position : position + count]))
        position += count
    return found


def section(chains, results, jobs):
    """The causes part of the report: per stage, then summed over each path."""
    found = breakdowns(chains, results, jobs)
    out = [
        "",
        "## Causes",
        "",
        "Every stage was run alone in ngspice, on the view's netlists, in four ways: driven by a linear ramp of "
        "OpenSTA's input slew into a capacitor of OpenSTA's load, once in each side state in which the output "
        "follows the input with the arc's sense (ramp, slowest state, and ramp, chain's state), then in the "
        "chain's side state by a ramp of the input slew that ngspice measured in the chain (ramp of chain's "
        "slew), by the chain's own input waveform into the same capacitor (chain's waveform), and by the "
        "chain's own input waveform into the rest of the chain (alone). The last must give the chain's delay "
        f"within {REPRODUCTION_PS} ps, or the report is not written. The differences between the columns "
        "split OpenSTA's excess over ngspice into five terms:",
        "",
        "| term | difference | what it measures |",
        "|---|---|---|",
        "| table | OpenSTA less ramp, slowest state | the table against a run of its own kind at OpenSTA's slew and load, "
        "which holds its interpolation and the edge that went before |",
        "| side state | ramp, slowest state less ramp, chain's state | the table's slowest side state against the one the chain holds |",
        "| input slew | ramp, chain's state less ramp of chain's slew | OpenSTA's input slew against the one in the chain |",
        "| waveform | ramp of chain's slew less chain's waveform | a linear ramp against the chain's waveform of the same slew |",
        "| load | chain's waveform less alone | a capacitor of the pin capacitance against the next stage itself |",
        "",
        "| chain | view | input | stage | cell | OpenSTA (ps) | ramp, slowest state (ps) | slowest state "
        "| ramp, chain's state (ps) | chain's state | ramp of chain's slew (ps) | chain's waveform (ps) | alone (ps) "
        "| chain (ps) | table | side state | input slew | waveform | load |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    totals = []
    for chain, rows, stages in found:
        for edge in EDGES:
            sums = dict.fromkeys(TERMS, 0.0)
            for runs, breakdown in stages:
                b = breakdown[edge]
                for term in TERMS:
                    sums[term] += b["terms"][term]
                out.append(
                    f"| {chain.name} | {chain.view} | {edge} | {runs.rows[edge]['instance']} | {runs.rows[edge]['cell']} | "
                    f"{b['table']:.2f} | {b['slowest']:.2f} | {b['slowest_state']} | {b['own']:.2f} | {b['own_state']} | "
                    f"{b['input_slew']:.2f} | {b['waveform']:.2f} | {b['real']:.2f} | {b['chain']:.2f} | "
                    + " | ".join(f"{b['terms'][term]:+.2f}" for term in TERMS)
                    + " |"
                )
            ngspice = sum(row["ngspice_delay"] for row in rows[edge])
            sta = sum(row["sta_delay"] for row in rows[edge])
            totals.append((chain, edge, ngspice, sta, sums))
    out += [
        "",
        "Summed over the stages of each path, in ps and in percent of ngspice's delay over the path:",
        "",
        "| chain | view | input | OpenSTA less ngspice (ps) | table | side state | input slew | waveform | load "
        "| alone less chain |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for chain, edge, ngspice, sta, sums in totals:
        residue = (sta - ngspice) - sum(sums.values())
        cells = [f"{value:+.2f} ({100 * value / ngspice:+.2f} %)" for value in [sums[term] for term in TERMS] + [residue]]
        out.append(
            f"| {chain.name} | {chain.view} | {edge} | {sta - ngspice:+.2f} ({100 * (sta - ngspice) / ngspice:+.2f} %) | "
            + " | ".join(cells)
            + " |"
        )
    return out
