#!/usr/bin/env python3
# Threshold shifts of the aging model, recomputed from the stress waveforms apart from ubage

import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 8.617333262e-5
VACUUM_PERMITTIVITY = 8.8541878128e-12
ZERO_CELSIUS = 273.15
LIMIT = 0.01

COLUMNS = ("device", "kit_name", "model", "nfin", "time", "vd", "vg", "vs", "vb", "ids", "vth", "weff", "leff")
FLOAT_COLUMNS = ("time", "vd", "vg", "vs", "vb", "ids", "vth", "weff", "leff")
COMPONENTS = ("interface", "oxide", "hci")
BTI_KEYS = ("TITTD", "TITCE", "TITFD", "NIT", "TOTFD", "TOTTD", "TOTDD", "TOTDE", "NOT", "TTD0", "TDCD")
HCI_KEYS = ("TDLT", "TDLE", "TDVD", "TDID", "HN")
TARGETS = ("bisected_shift", "stepped_shift", "one_shot_shift")


class RecomputeError(Exception):
    pass


@dataclass
class Device:
    path: str
    name: str
    kit_name: str
    model: str
    nfin: int
    time: np.ndarray
    vd: np.ndarray
    vg: np.ndarray
    vs: np.ndarray
    vb: np.ndarray
    ids: np.ndarray
    vth: np.ndarray
    weff: np.ndarray
    leff: np.ndarray


@dataclass
class Drive:
    vgs: np.ndarray
    vds: np.ndarray
    vov: np.ndarray
    ion: np.ndarray


@dataclass
class Card:
    eot: float
    epsrox: float


@dataclass
class Coefficients:
    reference: dict
    extrapolation: dict
    tables: dict


@dataclass
class Stress:
    rate: dict
    exponent: dict
    duty: float


@dataclass
class Shift:
    direct: dict
    applied: dict
    total: float


# orientation by potential

def polarity(model):
    if model.startswith("nmos_"):
        return "N"
    if model.startswith("pmos_"):
        return "P"
    raise RecomputeError(f"model {model} is neither nmos_* nor pmos_*")


def orient(kind, vd, vg, vs, vth, ids):
    vd, vg, vs, vth, ids = (np.atleast_1d(np.asarray(value, dtype=float)) for value in (vd, vg, vs, vth, ids))
    if kind == "N":
        source = np.minimum(vd, vs)
        drain = np.maximum(vd, vs)
        vgs = vg - source
        vds = drain - source
        ion = ids
    elif kind == "P":
        source = np.maximum(vd, vs)
        drain = np.minimum(vd, vs)
        vgs = source - vg
        vds = source - drain
        ion = -ids
    else:
        raise RecomputeError(f"polarity {kind} is neither N nor P")
    return Drive(vgs=vgs, vds=vds, vov=vgs - np.abs(vth), ion=ion)


# prefactors A

def oxide_field(table, vov, vds, eot):
    return (vov - table["TOTDD"] * vds ** table["TOTDE"]) / eot


def bti_interface(table, vov, vds, kelvin, card):
    vov, vds = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in (vov, vds)))
    prefactor = np.zeros(vov.shape)
    on = vov > 0
    field = oxide_field(table, vov[on], vds[on], card.eot)
    permittivity = card.epsrox * VACUUM_PERMITTIVITY
    with np.errstate(over="ignore"):
        prefactor[on] = (
            table["TIT0"]
            * math.exp(-table["TITTD"] / (BOLTZMANN * kelvin))
            * (permittivity * vov[on] / card.eot) ** table["TITCE"]
            * np.exp(table["TITFD"] * field)
        )
    return prefactor


def bti_oxide(table, vov, vds, kelvin, card):
    vov, vds = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in (vov, vds)))
    prefactor = np.zeros(vov.shape)
    field = oxide_field(table, vov, vds, card.eot)
    on = (vov > 0) & (field > 0)
    with np.errstate(over="ignore"):
        prefactor[on] = table["TOT0"] * np.exp(-(table["TOTFD"] + table["TOTTD"] / kelvin) / field[on])
    return prefactor


def hci(table, vds, ion, nfin, weff, leff):
    vds, ion, weff, leff = np.broadcast_arrays(
        *(np.atleast_1d(np.asarray(value, dtype=float)) for value in (vds, ion, weff, leff))
    )
    prefactor = np.zeros(vds.shape)
    on = ion > 0
    width = nfin * weff[on]

    # THCI1 needs the substrate current, which reads zero in this kit, so only THCI2 counts
    with np.errstate(over="ignore"):
        prefactor[on] = (
            (table["TDLT"] + (1.0 / leff[on]) ** table["TDLE"])
            * table["THCI2"]
            * vds[on] ** table["TDVD"]
            * (ion[on] / width) ** table["TDID"]
        )
    return prefactor


# stress rate, duty and recovery

def trapezoid(values, time):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2.0))


def span(time):
    length = float(time[-1] - time[0]) if len(time) > 1 else 0.0
    if not length > 0:
        raise RecomputeError("a waveform needs a time span above zero")
    return length


def stress_rate(time, prefactor, exponent):
    time = np.asarray(time, dtype=float)
    return trapezoid(np.asarray(prefactor, dtype=float) ** (1.0 / exponent), time) / span(time)


def duty(time, vov):
    time = np.asarray(time, dtype=float)
    return trapezoid((np.asarray(vov, dtype=float) > 0).astype(float), time) / span(time)


def recovery(table, direct, g):
    return table["TTD0"] * direct * math.exp(-table["TDCD"] * g)


def tables_for(coefficients, model):
    if polarity(model) == "P":
        return coefficients.tables["nbti"], coefficients.tables["hci.pmos"]
    return coefficients.tables["pbti"], coefficients.tables["hci.nmos"]


def stress(device, bti, hci_table, kelvin, card):
    drive = orient(polarity(device.model), device.vd, device.vg, device.vs, device.vth, device.ids)
    prefactors = {
        "interface": bti_interface(bti, drive.vov, drive.vds, kelvin, card),
        "oxide": bti_oxide(bti, drive.vov, drive.vds, kelvin, card),
        "hci": hci(hci_table, drive.vds, drive.ion, device.nfin, device.weff, device.leff),
    }
    exponents = {"interface": bti["NIT"], "oxide": bti["NOT"], "hci": hci_table["HN"]}

    rates = {}
    for component in COMPONENTS:
        if not np.all(np.isfinite(prefactors[component])):
            raise RecomputeError(f"{device.path}: the {component} prefactor of device {device.name} is not finite")
        with np.errstate(over="ignore"):
            rates[component] = stress_rate(device.time, prefactors[component], exponents[component])
        if not math.isfinite(rates[component]):
            raise RecomputeError(f"{device.path}: the {component} stress rate of device {device.name} is not finite")
    return Stress(rate=rates, exponent=exponents, duty=duty(device.time, drive.vov))


# extrapolation

def power(base, exponent):
    try:
        return base ** exponent
    except OverflowError:
        return math.inf


def settle(direct, duty_value, bti):
    g = 1.0 - duty_value
    applied = {
        "interface": recovery(bti, direct["interface"], g),
        "oxide": recovery(bti, direct["oxide"], g),
        "hci": direct["hci"],
    }
    total = sum(applied.values())
    for component in COMPONENTS:
        if not (math.isfinite(direct[component]) and math.isfinite(applied[component])):
            raise RecomputeError(f"the {component} shift is not finite")
    if not math.isfinite(total):
        raise RecomputeError("the total shift is not finite")
    return Shift(direct=direct, applied=applied, total=total)


def one_shot(fresh, bti, age):
    direct = {component: power(fresh.rate[component] * age, fresh.exponent[component]) for component in COMPONENTS}
    return settle(direct, fresh.duty, bti)


def step_times(age, first, steps):
    if steps < 2:
        raise RecomputeError(f"stepped extrapolation needs at least 2 steps, not {steps}")
    return [age * first ** ((steps - k) / (steps - 1)) for k in range(1, steps + 1)]


def stepped(stresses, bti, age, first):
    times = step_times(age, first, len(stresses))
    direct = dict.fromkeys(COMPONENTS, 0.0)
    previous = 0.0

    for step, end in zip(stresses, times):
        for component in COMPONENTS:
            rate = step.rate[component]
            exponent = step.exponent[component]
            if rate == 0.0:
                continue
            equivalent = power(direct[component], 1.0 / exponent) / rate
            direct[component] = power(rate * (equivalent + end - previous), exponent)
        previous = end

    return settle(direct, stresses[-1].duty, bti)


# waveform files

def read_waveform(path):
    path = str(path)
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise RecomputeError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise RecomputeError(f"{path} is not UTF-8 text")

    if not lines or not lines[0].startswith("# "):
        raise RecomputeError(f"{path}: line 1 is not a comment starting with '# '")
    if len(lines) < 2:
        raise RecomputeError(f"{path} has no header line")
    header = lines[1].split("\t")
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise RecomputeError(f"{path}: the header on line 2 has no column {', '.join(missing)}")
    repeated = sorted({column for column in header if header.count(column) > 1})
    if repeated:
        raise RecomputeError(f"{path}: the header on line 2 repeats column {', '.join(repeated)}")
    index = {column: header.index(column) for column in COLUMNS}

    groups = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split("\t")
        if len(fields) != len(header):
            raise RecomputeError(f"{path}: line {number} has {len(fields)} fields where the header has {len(header)}")
        row = {column: fields[index[column]] for column in COLUMNS}
        for column in ("device", "kit_name", "model"):
            if not row[column].strip():
                raise RecomputeError(f"{path}: line {number} has an empty {column}")

        try:
            nfin = int(row["nfin"])
        except ValueError:
            raise RecomputeError(f"{path}: line {number}: nfin '{row['nfin']}' is not an integer")
        if nfin < 1:
            raise RecomputeError(f"{path}: line {number}: nfin {nfin} is below 1")

        values = {}
        for column in FLOAT_COLUMNS:
            try:
                values[column] = float(row[column])
            except ValueError:
                raise RecomputeError(f"{path}: line {number}: {column} '{row[column]}' is not a number")
            if not math.isfinite(values[column]):
                raise RecomputeError(f"{path}: line {number}: {column} '{row[column]}' is not finite")

        identity = (row["kit_name"], row["model"], nfin)
        if not groups or groups[-1]["name"] != row["device"]:
            if any(group["name"] == row["device"] for group in groups):
                raise RecomputeError(f"{path}: line {number}: the rows of device {row['device']} are not together")
            groups.append({"name": row["device"], "identity": identity, "line": number, "rows": []})
        group = groups[-1]
        if identity != group["identity"]:
            raise RecomputeError(
                f"{path}: line {number}: device {row['device']} changes its kit name, model or nfin"
            )
        if group["rows"] and values["time"] <= group["rows"][-1]["time"]:
            raise RecomputeError(f"{path}: line {number}: time of device {row['device']} does not rise")
        group["rows"].append(values)

    if not groups:
        raise RecomputeError(f"{path} has no rows")

    devices = []
    for group in groups:
        if len(group["rows"]) < 2:
            raise RecomputeError(f"{path}: device {group['name']} on line {group['line']} has a single time point")
        kit_name, model, nfin = group["identity"]
        arrays = {column: np.array([row[column] for row in group["rows"]]) for column in FLOAT_COLUMNS}
        devices.append(Device(path=path, name=group["name"], kit_name=kit_name, model=model, nfin=nfin, **arrays))
    return devices


# kit model card

def card_path(pdk_root):
    return Path(pdk_root) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"


def read_card(path, model):
    path = str(path)
    try:
        lines = Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise RecomputeError(f"cannot read {path}: {error.strerror}")

    pair = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")
    values = None
    for line in lines:
        words = line.split()
        if values is None:
            if len(words) >= 2 and words[0].lower() == ".model" and words[1].lower() == model.lower():
                values = {key.lower(): value for key, value in pair.findall(" ".join(words[2:]))}
            continue
        text = line.strip()
        if text.startswith("+"):
            values.update({key.lower(): value for key, value in pair.findall(text[1:])})
        elif text and not text.startswith("*"):
            break
    if values is None:
        raise RecomputeError(f"{path} has no .model {model}")

    numbers = {}
    for key in ("eot", "epsrox"):
        if key not in values:
            raise RecomputeError(f"{path}: .model {model} has no {key}")
        try:
            numbers[key] = float(values[key])
        except ValueError:
            raise RecomputeError(f"{path}: .model {model}: {key} '{values[key]}' is not a number")
        if not (math.isfinite(numbers[key]) and numbers[key] > 0):
            raise RecomputeError(f"{path}: .model {model}: {key} {values[key]} is not above zero")
    return Card(eot=numbers["eot"], epsrox=numbers["epsrox"])


# coefficient and calibration files

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise RecomputeError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise RecomputeError(f"{path} is not valid TOML: {error}")


def lookup(document, path, table, key):
    section = document
    for part in table.split("."):
        section = section.get(part) if isinstance(section, dict) else None
    if not isinstance(section, dict):
        raise RecomputeError(f"{path} has no table [{table}]")
    if key not in section:
        raise RecomputeError(f"{path}: [{table}] has no key {key}")
    return section[key]


def number(document, path, table, key, positive=False):
    value = lookup(document, path, table, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecomputeError(f"{path}: [{table}] {key} is not a finite number")
    if positive and not value > 0:
        raise RecomputeError(f"{path}: [{table}] {key} is not above zero")
    return float(value)


def integer(document, path, table, key):
    value = lookup(document, path, table, key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecomputeError(f"{path}: [{table}] {key} is not an integer")
    return value


def text(document, path, table, key):
    value = lookup(document, path, table, key)
    if not isinstance(value, str) or not value:
        raise RecomputeError(f"{path}: [{table}] {key} is not a name")
    return value


def load_coefficients(coefficients_path, calibration_path):
    coefficients = load_toml(coefficients_path)
    calibration = load_toml(calibration_path)

    tables = {}
    for name in ("nbti", "pbti"):
        table = {key: number(coefficients, coefficients_path, name, key, positive=key in ("NIT", "NOT"))
                 for key in BTI_KEYS}
        for key in ("TIT0", "TOT0"):
            table[key] = number(calibration, calibration_path, name, key)
        tables[name] = table
    for name in ("hci.nmos", "hci.pmos"):
        table = {key: number(coefficients, coefficients_path, name, key, positive=key == "HN") for key in HCI_KEYS}
        table["THCI2"] = number(calibration, calibration_path, name, "THCI2")
        tables[name] = table

    # the waveforms carry no substrate current, so a kit where it is not zero cannot be recomputed here
    if lookup(calibration, calibration_path, "calibration", "iii_zero") is not True:
        raise RecomputeError(
            f"{calibration_path}: [calibration] iii_zero is not true, and the THCI1 term needs a substrate current"
        )

    reference = {
        "model": text(coefficients, coefficients_path, "reference", "model"),
        "fins": integer(coefficients, coefficients_path, "reference", "fins"),
        "temperature": number(coefficients, coefficients_path, "reference", "temperature"),
        "age_years": number(coefficients, coefficients_path, "reference", "age_years", positive=True),
    }
    extrapolation = {
        "steps": integer(coefficients, coefficients_path, "extrapolation", "steps"),
        "first": number(coefficients, coefficients_path, "extrapolation", "first", positive=True),
        "year_seconds": number(coefficients, coefficients_path, "extrapolation", "year_seconds", positive=True),
    }
    if extrapolation["steps"] < 2:
        raise RecomputeError(f"{coefficients_path}: [extrapolation] steps is below 2")
    if extrapolation["first"] >= 1:
        raise RecomputeError(f"{coefficients_path}: [extrapolation] first is not below 1")
    return Coefficients(reference=reference, extrapolation=extrapolation, tables=tables)


def calibration_targets(calibration_path):
    calibration = load_toml(calibration_path)
    return {key: number(calibration, calibration_path, "calibration", key, positive=True) for key in TARGETS}


def within(value, target, limit=LIMIT):
    return abs(value - target) <= limit * abs(target)


# reference command

def reference(arguments):
    coefficients = load_coefficients(arguments.coefficients, arguments.calibration)
    targets = calibration_targets(arguments.calibration)
    setup = coefficients.reference
    steps = coefficients.extrapolation["steps"]

    devices = []
    for step in range(1, steps + 1):
        path = Path(arguments.stress) / f"ubage_{setup['model']}.{step}.tsv"
        found = read_waveform(path)
        if len(found) != 1:
            raise RecomputeError(f"{path} holds {len(found)} devices where the reference has one")
        device = found[0]
        if device.model != setup["model"] or device.nfin != setup["fins"]:
            raise RecomputeError(
                f"{path}: device {device.name} is {device.model} with {device.nfin} fins, "
                f"not the reference {setup['model']} with {setup['fins']}"
            )
        if devices and device.name != devices[0].name:
            raise RecomputeError(f"{path}: device {device.name} is not {devices[0].name} of step 1")
        devices.append(device)

    pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RecomputeError("no kit root, give --pdk-root or set PDK_ROOT")
    card = read_card(card_path(pdk_root), setup["model"])

    bti, hci_table = tables_for(coefficients, setup["model"])
    kelvin = setup["temperature"] + ZERO_CELSIUS
    stresses = [stress(device, bti, hci_table, kelvin, card) for device in devices]
    age = setup["age_years"] * coefficients.extrapolation["year_seconds"]
    fresh = one_shot(stresses[0], bti, age)
    aged = stepped(stresses, bti, age, coefficients.extrapolation["first"])

    # report
    print(f"reference {devices[0].name} ({devices[0].kit_name}), {setup['model']}, {setup['fins']} fins, "
          f"{steps} steps from {arguments.stress}")
    print(f"{'':10}{'shift V':>14}{'interface V':>14}{'oxide V':>14}{'hci V':>14}")
    for label, shift in (("one-shot", fresh), ("stepped", aged)):
        parts = "".join(f"{shift.applied[component]:14.6e}" for component in COMPONENTS)
        print(f"{label:10}{shift.total:14.6e}{parts}")

    failures = []
    checks = []
    for label, shift, key in (("stepped", aged, "bisected_shift"), ("stepped", aged, "stepped_shift"),
                              ("one-shot", fresh, "one_shot_shift")):
        target = targets[key]
        deviation = 100.0 * (shift.total / target - 1.0)
        verdict = "within" if within(shift.total, target) else "past"
        print(f"{label} against {key} {target:.6e} V is {deviation:+.3f} %, {verdict} the 1 % limit")
        checks.append({"extrapolation": label, "key": key, "target": target, "value": shift.total,
                       "deviation_pct": deviation, "passed": verdict == "within"})
        if verdict == "past":
            failures.append(
                f"{label} shift {shift.total:.6e} V is {deviation:+.3f} % off {key} {target:.6e} V "
                f"of {arguments.calibration}, past the 1 % limit"
            )
    if arguments.summary:
        summary = {
            "one_shot": {"total": fresh.total, **{c: fresh.applied[c] for c in COMPONENTS}},
            "stepped": {"total": aged.total, **{c: aged.applied[c] for c in COMPONENTS}},
            "checks": checks,
            "passed": not failures,
        }
        Path(arguments.summary).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.summary).write_text(json.dumps(summary, indent=2) + "\n")
    if failures:
        raise RecomputeError("\n".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="recompute_shifts.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("reference", help="recompute the reference device against aging/calibration.toml")
    command.add_argument("--coefficients", default="aging/coefficients.toml")
    command.add_argument("--calibration", default="aging/calibration.toml")
    command.add_argument("--stress", default="build/stress/calibration")
    command.add_argument("--pdk-root", default=None)
    command.add_argument("--summary", default=None, help="the figures and checks as JSON")
    arguments = parser.parse_args(argv)

    try:
        reference(arguments)
    except RecomputeError as error:
        for line in str(error).splitlines():
            print(f"recompute_shifts: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
