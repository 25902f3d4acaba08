#!/usr/bin/env python3
"""Report of the two-stage timed paths from the runs that signoff made"""
import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOADS = ("light", "heavy")
EDGES = ("rise", "fall")
TABLE = "short_paths.tsv"
COLUMNS = ("flavour", "view", "load", "path", "cell", "group", "side", "port_edge", "output_edge",
           "ngspice_ps", "sta_ps", "slowest", "error_pct")
# the worst error of a run must be the figure that signoff judged, to the three digits printed
FIGURE_CHECK_PCT = 0.0015


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text}")
    return value


def benches(config):
    """(bench, flavour, load) of every short bench of a configuration, and its corners."""
    try:
        with open(config, "rb") as stream:
            settings = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {config}: {error}") from None
    found = []
    for bench in settings.get("bench", []):
        match = re.fullmatch(r"short_(R|L|SL)_(light|heavy)", bench.get("name", ""))
        if match:
            found.append((bench["name"], match.group(1), match.group(2)))
    corners = [corner["name"] for corner in settings.get("corner", [])]
    if not found:
        raise ReportError(f"{config} has no short bench")
    if not corners:
        raise ReportError(f"{config} has no corner")
    return found, corners


def read_table(path, flavour, view, load):
    """The per-path rows that the post script left in a run, which must be of this flavour, view and load."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"no table of the post script ({error})") from None
    lines = text.splitlines()
    if not lines or tuple(lines[0].split("\t")) != COLUMNS:
        raise ReportError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    rows = []
    for line in lines[1:]:
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise ReportError(f"{path}: unread line '{line}'")
        row = dict(zip(COLUMNS, fields))
        if (row["flavour"], row["view"], row["load"]) != (flavour, view, load):
            raise ReportError(f"{path} holds {row['flavour']} {row['load']} at {row['view']}, not {flavour} {load} at {view}")
        if row["port_edge"] not in EDGES or row["slowest"] not in ("yes", "no"):
            raise ReportError(f"{path}: unread line '{line}'")
        row["ngspice_ps"] = number(row["ngspice_ps"], "ngspice_ps")
        row["sta_ps"] = number(row["sta_ps"], "sta_ps")
        row["error_pct"] = number(row["error_pct"], "error_pct") if row["slowest"] == "yes" else None
        rows.append(row)
    if not rows:
        raise ReportError(f"{path} holds no path")
    return rows


def groups(rows):
    """{(cell, group, port edge): (slowest row, number of side states)}"""
    found = {}
    for row in rows:
        found.setdefault((row["cell"], row["group"], row["port_edge"]), []).append(row)
    chosen = {}
    for key, states in found.items():
        slowest = [row for row in states if row["slowest"] == "yes"]
        if len(slowest) != 1:
            raise ReportError(f"{' '.join(key)} has {len(slowest)} slowest states, not one")
        chosen[key] = (slowest[0], len(states))
    return chosen


def worst(chosen):
    """The slowest-state row whose error is largest in magnitude; the first of equal magnitudes."""
    return max((row for row, _ in chosen.values()), key=lambda row: abs(row["error_pct"]))


def signoff_figures(folder):
    """{(row, corner): value} of spec/values.csv, and {row: (status, text)} of report.json."""
    try:
        with open(Path(folder) / "spec" / "values.csv", newline="") as stream:
            values = {(line["row"], line["where"]): number(line["value"], f"{line['row']} at {line['where']}")
                      for line in csv.DictReader(stream)}
        report = json.loads((Path(folder) / "report.json").read_text())
    except (OSError, KeyError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read signoff's figures in {folder}: {error}") from None
    try:
        items = {item["name"]: (item["status"], item["text"]) for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError):
        raise ReportError(f"{folder}/report.json has no items of the spec check") from None
    return values, items


def collect(folders, root):
    """Every run of every short bench in the signoff folders: {(flavour, view, load): groups}, and the rows'
    statuses."""
    runs, statuses = {}, []
    for folder in folders:
        folder = Path(folder)
        name = folder.name
        found, corners = benches(Path(root) / "signoff" / f"{name}.toml")
        values, items = signoff_figures(folder)
        for bench, flavour, load in found:
            if bench not in items:
                raise ReportError(f"signoff's report in {folder} does not judge {bench}")
            statuses.append((name, bench, *items[bench]))
            for corner in corners:
                table = folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", corner) / TABLE
                try:
                    chosen = groups(read_table(table, flavour, corner, load))
                except ReportError as error:
                    raise ReportError(f"{bench} at {corner}: {error}") from None
                judged = values.get((bench, corner))
                if judged is None:
                    raise ReportError(f"signoff gives no figure of {bench} at {corner}")
                if abs(worst(chosen)["error_pct"] - judged) > FIGURE_CHECK_PCT:
                    raise ReportError(f"{bench} at {corner}: the worst error of the table, {worst(chosen)['error_pct']:.3f} %, "
                                      f"is not signoff's figure {judged:.3f} %")
                if (flavour, corner, load) in runs:
                    raise ReportError(f"{flavour} {load} at {corner} comes from two signoff folders")
                runs[(flavour, corner, load)] = chosen
    if not runs:
        raise ReportError("no run was found")
    for flavour, corner, load in list(runs):
        other = "heavy" if load == "light" else "light"
        if (flavour, corner, other) not in runs:
            raise ReportError(f"{flavour} at {corner} has a {load} run and no {other} run")
    return runs, statuses


def libraries(runs, root):
    """{(flavour, view): (library, start of its SHA-256)} of the OpenSTA files that the runs compared with."""
    found = {}
    for flavour, view, _ in runs:
        if (flavour, view) in found:
            continue
        sta_file = Path(root) / "build" / "short" / f"{flavour}_{view}.txt"
        try:
            names = [line.split("=", 1)[1].strip() for line in sta_file.read_text().splitlines()
                     if line.split("=", 1)[0].strip() == "library"]
        except OSError as error:
            raise ReportError(f"no OpenSTA file of {flavour} at {view} ({error})") from None
        if len(names) != 1:
            raise ReportError(f"{sta_file} names {len(names)} libraries, not one")
        try:
            digest = hashlib.sha256((Path(root) / names[0]).read_bytes()).hexdigest()[:16]
        except OSError as error:
            raise ReportError(f"cannot read the library of {flavour} at {view} ({error})") from None
        found[(flavour, view)] = (names[0], digest)
    return found


def commit(root):
    def git(*args):
        process = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if process.returncode != 0:
            raise ReportError(f"git {' '.join(args)} failed: {process.stderr.strip()}")
        return process.stdout.strip()

    short = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports")
    return f"{short} with uncommitted changes" if dirty else short


def signed(value, digits=2):
    return f"{value:+.{digits}f} %"


def markdown(runs, statuses, libraries, folders, command, revision):
    flavours = [flavour for flavour in ("R", "L", "SL") if any(key[0] == flavour for key in runs)]
    views = list(dict.fromkeys(key[1] for key in runs))
    lines = [
        "# Two-stage timed paths",
        "",
        f"Written by `scripts/short_report.py` at commit {revision}, with the command",
        "",
        f"    {command}",
        "",
        "from the runs that signoff left in " + ", ".join(f"`{folder}`" for folder in folders) + ".",
        "",
        "Each path runs from an input port, driven by a 20 ps ramp (10 to 90 %), through an INVx1 into one input of the cell "
        "under test, whose side inputs are tied to the rails so that its output follows. The light load is one INVx1 input and "
        "0.2 fF of wire, the heavy load eight INVx1 inputs and 6 fF, and for BUFx8 four INVx1 and 2 fF, and sixteen INVx1 and "
        "80 fF. ngspice ran every side state that sensitises the pin on the view's netlists, and the delay given is that of the "
        "slowest state, from the port's 50 % point to the output's 50 % point. OpenSTA timed the same circuits on the view's "
        "candidate library (`make path-sta`, `tcl/short.tcl`), which is the delivered library with any cell that a "
        "`present` row leaves out, and its arrival is the same for every state of a group. The "
        "error is 100 (OpenSTA - ngspice) / ngspice, and signoff bounds the worst of each flavour, view and load to 10 % either "
        "way. Every state's delay is in `short_paths.tsv` of each run folder.",
        "",
        "## Libraries",
        "",
        "Each library that OpenSTA read is named with the first 16 hex digits of its SHA-256, taken when this report was written.",
        "",
        "| flavour | view | library | SHA-256 |",
        "|---|---|---|---|",
    ]
    lines += [f"| {flavour} | {view} | `{name}` | {digest} |" for (flavour, view), (name, digest) in libraries.items()]
    lines += [
        "",
        "## Signoff rows",
        "",
        "| configuration | row | status | signoff's words |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {bench} | {status} | {text} |" for name, bench, status, text in statuses]
    lines += ["", "## Worst paths", "", "The worst path of each flavour, view and load is the one whose error is largest in magnitude.", "",
              "| flavour | view | load | error | cell | group | port edge | slowest side state | ngspice (ps) | OpenSTA (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for flavour in flavours:
        for view in views:
            for load in LOADS:
                if (flavour, view, load) not in runs:
                    continue
                row = worst(runs[(flavour, view, load)])
                lines.append(f"| {flavour} | {view} | {load} | {signed(row['error_pct'])} | {row['cell']} | {row['group']} | "
                             f"{row['port_edge']} | {row['side']} | {row['ngspice_ps']:.2f} | {row['sta_ps']:.2f} |")
    lines += ["", "## Paths", ""]
    for flavour in flavours:
        for view in views:
            if (flavour, view, "light") not in runs:
                continue
            light, heavy = runs[(flavour, view, "light")], runs[(flavour, view, "heavy")]
            if set(light) != set(heavy):
                raise ReportError(f"{flavour} at {view}: the light and heavy runs time other groups")
            lines += [f"### {flavour} at {view}", "",
                      "| cell | group | port edge | states | light ngspice (ps) | light OpenSTA (ps) | light error "
                      "| heavy ngspice (ps) | heavy OpenSTA (ps) | heavy error |",
                      "|---|---|---|---|---|---|---|---|---|---|"]
            for key in light:
                (first, count), (second, _) = light[key], heavy[key]
                lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {count} | {first['ngspice_ps']:.2f} | {first['sta_ps']:.2f} | "
                             f"{signed(first['error_pct'])} | {second['ngspice_ps']:.2f} | {second['sta_ps']:.2f} | "
                             f"{signed(second['error_pct'])} |")
            lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", action="append", required=True, metavar="FOLDER",
                        help="a signoff run's folder, build/signoff/NAME, whose configuration is signoff/NAME.toml")
    parser.add_argument("--out", required=True, help="the report to write")
    args = parser.parse_args(argv[1:])
    try:
        runs, statuses = collect(args.signoff, ROOT)
        text = markdown(runs, statuses, libraries(runs, ROOT), args.signoff, " ".join(["scripts/short_report.py"] + argv[1:]),
                        commit(ROOT))
    except ReportError as error:
        print(f"short_report.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"{args.out}: {len(runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
