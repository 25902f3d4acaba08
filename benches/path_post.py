#!/usr/bin/env python3
"""Error of OpenSTA's arrival (build/path, from make path-sta) against ngspice's delay over a path bench run"""
import math
import os
import re
import sys
from pathlib import Path

from sta_file import read_fields

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PathError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value) or value <= 0:
        raise PathError(f"{what} is not a positive number: {text}")
    return value


def ngspice_delays(log):
    """The rise and fall delays (ps) that the deck echoed, each exactly once."""
    delays = {}
    for edge in ("rise", "fall"):
        name = f"ngspice_{edge}_ps"
        lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if len(lines) != 1:
            raise PathError(f"run.log holds {len(lines)} lines of {name}, not one")
        delays[edge] = number(lines[0].split("=", 1)[1].strip(), name)
    return delays


def deck_stimulus(deck):
    """Input slew (ps) and load (fF) of the .param line of the deck that ran."""
    found = {}
    for name, unit in (("slew", "p"), ("load", "f")):
        values = re.findall(rf"^\.param\s.*\b{name}=({NUMBER}){unit}\b", deck, re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise PathError(f"the deck sets {name} {len(values)} times on its .param lines, not once")
        found[name] = number(values[0], name)
    return found["slew"], found["load"]


def sta_arrivals(text, flavour, corner, slew, load):
    """The rise and fall arrivals (ps) of an OpenSTA file, which must be of this flavour, view and stimulus."""
    try:
        fields = read_fields(text, ("flavour", "view", "slew_ps", "load_ff", "rise_ps", "fall_ps"))
    except ValueError as error:
        raise PathError(str(error)) from None
    if fields["flavour"] != flavour or fields["view"] != corner:
        raise PathError(f"the OpenSTA file is of {fields['flavour']} at {fields['view']}, not {flavour} at {corner}")

    # a file left from an earlier deck would compare another stimulus
    if not math.isclose(number(fields["slew_ps"], "slew_ps"), slew, rel_tol=1e-9) or not math.isclose(
        number(fields["load_ff"], "load_ff"), load, rel_tol=1e-9
    ):
        raise PathError(
            f"OpenSTA timed {fields['slew_ps']} ps and {fields['load_ff']} fF, the deck {slew:g} ps and {load:g} fF"
        )
    return {edge: number(fields[f"{edge}_ps"], f"{edge}_ps") for edge in ("rise", "fall")}


def errors(flavour, corner, run_dir, root):
    run_dir = Path(run_dir)
    try:
        log = (run_dir / "run.log").read_text()
        deck = (run_dir / "run.sp").read_text()
    except OSError as error:
        raise PathError(f"cannot read the run: {error}") from None
    delays = ngspice_delays(log)
    slew, load = deck_stimulus(deck)

    sta_file = Path(root) / "build" / "path" / f"{flavour}_{corner}.txt"
    try:
        text = sta_file.read_text()
    except OSError as error:
        raise PathError(f"no OpenSTA arrival ({error}); run make path-sta first") from None
    arrivals = sta_arrivals(text, flavour, corner, slew, load)

    figures = []
    for edge in ("rise", "fall"):
        error = 100.0 * (arrivals[edge] - delays[edge]) / delays[edge]
        figures.append((f"sta_{edge}_ps", arrivals[edge]))
        figures.append((f"error_{edge}_pct", error))
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("R", "L", "SL"):
        print("usage: path_post.py R|L|SL", file=sys.stderr)
        return 2
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        run_dir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"path_post.py: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = errors(argv[1], corner, run_dir, Path.cwd())
    except PathError as error:
        print(f"path_post.py: {argv[1]} at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
