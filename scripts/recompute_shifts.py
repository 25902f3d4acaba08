#!/usr/bin/env python3
# Threshold shifts of the aging model, recomputed from the stress waveforms apart from ubage

import argparse
import hashlib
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
TARGETS = ("bisected_shift", "stepped_shift", "one_shot_shift", "stepped_interface", "stepped_oxide")
DIGEST = re.compile(r"[0-9a-f]{64}")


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


def stepped_shifts(stresses, bti, age, first):
    times = step_times(age, first, len(stresses))
    direct = dict.fromkeys(COMPONENTS, 0.0)
    previous = 0.0

    # the shift after every step, each recovered with the duty of its own step
    shifts = []
    for step, end in zip(stresses, times):
        for component in COMPONENTS:
            rate = step.rate[component]
            exponent = step.exponent[component]
            if rate == 0.0:
                continue
            equivalent = power(direct[component], 1.0 / exponent) / rate
            direct[component] = power(rate * (equivalent + end - previous), exponent)
        previous = end
        shifts.append(settle(dict(direct), step.duty, bti))
    return shifts


def stepped(stresses, bti, age, first):
    return stepped_shifts(stresses, bti, age, first)[-1]


def method3(dc, fresh, bti, age):
    direct = {
        "interface": power(dc.rate["interface"] * age, dc.exponent["interface"]),
        "oxide": power(dc.rate["oxide"] * age, dc.exponent["oxide"]),
        "hci": power(fresh.rate["hci"] * age, fresh.exponent["hci"]),
    }

    # a duty of 1 gives g = 0, so the BTI factor is TTD0
    return settle(direct, 1.0, bti)


# waveform files

def read_titled(path):
    # a '# ' title line and a header line, as both the waveform files and the shift tables begin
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
    return lines


def row_fins(row, path, number):
    try:
        return int(row["nfin"])
    except ValueError:
        raise RecomputeError(f"{path}: line {number}: nfin '{row['nfin']}' is not an integer")


def row_numbers(row, columns, path, number):
    values = {}
    for column in columns:
        try:
            values[column] = float(row[column])
        except ValueError:
            raise RecomputeError(f"{path}: line {number}: {column} '{row[column]}' is not a number")
        if not math.isfinite(values[column]):
            raise RecomputeError(f"{path}: line {number}: {column} '{row[column]}' is not finite")
    return values


def read_waveform(path):
    path = str(path)
    lines = read_titled(path)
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

        nfin = row_fins(row, path, number)
        if nfin < 1:
            raise RecomputeError(f"{path}: line {number}: nfin {nfin} is below 1")
        values = row_numbers(row, FLOAT_COLUMNS, path, number)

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

def read_bytes(path):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise RecomputeError(f"cannot read {path}: {error.strerror}")


def parse_toml(data, path):
    try:
        return tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        raise RecomputeError(f"{path} is not UTF-8 text")
    except tomllib.TOMLDecodeError as error:
        raise RecomputeError(f"{path} is not valid TOML: {error}")


def load_toml(path):
    return parse_toml(read_bytes(path), path)


def check_digest(calibration, calibration_path, coefficient_bytes, coefficients_path):
    actual = hashlib.sha256(coefficient_bytes).hexdigest()
    section = calibration.get("calibration")
    recorded = section.get("coefficients_sha256") if isinstance(section, dict) else None
    if recorded is None:
        raise RecomputeError(
            f"{calibration_path} has no [calibration] coefficients_sha256, so the coefficient set it was made from "
            f"is unknown, and {coefficients_path} has SHA-256 {actual}; run ubage calibrate for this set"
        )
    if not isinstance(recorded, str) or not DIGEST.fullmatch(recorded):
        raise RecomputeError(
            f"{calibration_path}: [calibration] coefficients_sha256 {recorded!r} is not 64 lowercase hex digits, "
            f"and {coefficients_path} has SHA-256 {actual}; run ubage calibrate for this set"
        )
    if recorded != actual:
        raise RecomputeError(
            f"{calibration_path} was made from a coefficient set with SHA-256 {recorded}, and {coefficients_path} "
            f"has {actual}; run ubage calibrate for this set"
        )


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
    # the digest is taken over the bytes that are parsed, so the two cannot differ
    coefficient_bytes = read_bytes(coefficients_path)
    coefficients = parse_toml(coefficient_bytes, coefficients_path)
    calibration = load_toml(calibration_path)
    check_digest(calibration, calibration_path, coefficient_bytes, coefficients_path)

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
    comparisons = (
        ("stepped", "stepped shift", aged.total, "bisected_shift"),
        ("stepped", "stepped shift", aged.total, "stepped_shift"),
        ("one-shot", "one-shot shift", fresh.total, "one_shot_shift"),
        ("stepped", "stepped interface part", aged.applied["interface"], "stepped_interface"),
        ("stepped", "stepped oxide part", aged.applied["oxide"], "stepped_oxide"),
    )
    for label, what, value, key in comparisons:
        target = targets[key]
        deviation = 100.0 * (value / target - 1.0)
        verdict = "within" if within(value, target) else "past"
        print(f"{what} against {key} {target:.6e} V is {deviation:+.3f} %, {verdict} the 1 % limit")
        checks.append({"extrapolation": label, "key": key, "target": target, "value": value,
                       "deviation_pct": deviation, "passed": verdict == "within"})
        if verdict == "past":
            failures.append(
                f"{what} {value:.6e} V is {deviation:+.3f} % off {key} {target:.6e} V "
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


# cells command

VIEWS = ("tt_eol_vth", "tt_eol_step", "tt_eol_dc", "tt_eol_ids")
TABLE_COLUMNS = ("device", "kit_name", "model", "nfin", "duty", "rate_interface", "rate_oxide", "rate_hci",
                 "interface", "oxide", "hci", "recovery", "shift", "idsat_loss", "knob", "value")
TABLE_NUMBERS = ("duty", "rate_interface", "rate_oxide", "rate_hci", "interface", "oxide", "hci", "recovery",
                 "shift", "idsat_loss", "value")
KNOBS = ("delvtrand", "ids0mult")
FLOOR = 1e-3
FLOOR_LIMIT = 1e-5
VALUE_LIMIT = 1e-6
DUTY_LIMIT = 1e-6

# a trace that is stressed at every point gives a duty that differs from 1 only by the rounding of the trapezoid
DUTY_TOLERANCE = 1e-9
NO_KIT_NAME = "no kit name"

# below this loss 1 - loss prints as 1.000000, so ids0mult can read exactly 1 on a stressed device
ROUNDED_LOSS = 5e-7


@dataclass
class Workload:
    temperature: float
    age_years: float


@dataclass
class Aged:
    device: Device
    fresh: Stress
    last: Stress
    dc: Stress
    one_shot: Shift
    steps: list
    method3: Shift


@dataclass
class TableRow:
    line: int
    device: str
    kit_name: str
    model: str
    nfin: int
    values: dict
    knob: str


@dataclass
class NetDevice:
    line: int
    name: str
    model: str
    parameters: dict


class Difference:
    # the limit is 1 % of the recomputed value, or 0.01 mV where the recomputed value is below 1 mV in magnitude
    def __init__(self, value, target):
        self.value = value
        self.target = target
        self.floor = abs(target) < FLOOR
        limit = FLOOR_LIMIT if self.floor else LIMIT * abs(target)
        self.passed = abs(value - target) <= limit
        self.ratio = abs(value - target) / limit
        self.pct = 100.0 * (value / target - 1.0) if target != 0 else None
        self.mv = 1000.0 * (value - target)

    def deviation(self):
        return f"{self.mv:+.4f} mV" if self.floor else f"{self.pct:+.3f} %"

    def limit(self):
        return "0.01 mV" if self.floor else "1 %"


def load_workload(path):
    document = load_toml(path)
    values = {}
    for key in ("temperature", "age_years"):
        if key not in document:
            raise RecomputeError(f"{path} has no key {key}")
        value = document[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecomputeError(f"{path}: {key} is not a finite number")
        values[key] = float(value)
    if not values["age_years"] > 0:
        raise RecomputeError(f"{path}: age_years is not above zero")
    if not values["temperature"] + ZERO_CELSIUS > 0:
        raise RecomputeError(f"{path}: temperature is not above absolute zero")
    return Workload(**values)


def cell_names(requested, shifts):
    if requested:
        names = []
        for value in requested:
            for name in value.split(","):
                name = name.strip()
                if not name or "/" in name:
                    raise RecomputeError(f"--cells: '{name}' is not a cell name")
                if name not in names:
                    names.append(name)
        return names
    folder = Path(shifts) / "tt_eol_step"
    names = sorted(path.stem for path in folder.glob("*.tsv") if path.is_file())
    if not names:
        raise RecomputeError(f"no shift table {folder}/*.tsv, and no cell given with --cells")
    return names


def same_devices(reference_devices, devices):
    known = {device.name: device for device in reference_devices}
    path, reference_path = devices[0].path, reference_devices[0].path
    for device in devices:
        other = known.get(device.name)
        if other is None:
            raise RecomputeError(f"{path}: device {device.name} is not in {reference_path}")
        if (device.kit_name, device.model, device.nfin) != (other.kit_name, other.model, other.nfin):
            raise RecomputeError(
                f"{path}: device {device.name} is {device.kit_name}, {device.model}, {device.nfin} fins "
                f"where {reference_path} has {other.kit_name}, {other.model}, {other.nfin} fins"
            )
    names = {device.name for device in devices}
    for device in reference_devices:
        if device.name not in names:
            raise RecomputeError(f"{path} has no device {device.name} of {reference_path}")


def same_samples(reference_devices, devices):
    known = {device.name: device for device in devices}
    path, reference_path = devices[0].path, reference_devices[0].path
    differences = []
    for device in reference_devices:
        other = known[device.name]
        if len(other.time) != len(device.time):
            differences.append(f"{path}: device {device.name} has {len(other.time)} samples where {reference_path} "
                               f"has {len(device.time)}")
            continue
        for column in FLOAT_COLUMNS:
            found, expected = getattr(other, column), getattr(device, column)
            unequal = np.flatnonzero(found != expected)
            if unequal.size:
                index = unequal[0]
                differences.append(
                    f"{path}: device {device.name} sample {index + 1} has {column} {float(found[index])!r} "
                    f"where {reference_path} has {float(expected[index])!r}"
                )
                break
    if differences:
        differences.append("both files must hold the same fresh transient")
        raise RecomputeError("\n".join(differences))


def recompute_cell(cell, stress_root, coefficients, workload, cards, pdk_root):
    root = Path(stress_root)
    steps = coefficients.extrapolation["steps"]
    fresh = read_waveform(root / "tt_eol_vth" / f"{cell}.1.tsv")
    stepped_files = [read_waveform(root / "tt_eol_step" / f"{cell}.{step}.tsv") for step in range(1, steps + 1)]
    dc_file = read_waveform(root / "tt_eol_dc" / f"{cell}.1.tsv")
    for devices in (*stepped_files, dc_file):
        same_devices(fresh, devices)
    same_samples(fresh, stepped_files[0])

    for device in fresh:
        if device.model not in cards:
            cards[device.model] = read_card(card_path(pdk_root), device.model)

    kelvin = workload.temperature + ZERO_CELSIUS
    age = workload.age_years * coefficients.extrapolation["year_seconds"]
    first = coefficients.extrapolation["first"]
    aged = {}
    for device in fresh:
        bti, hci_table = tables_for(coefficients, device.model)
        card = cards[device.model]
        fresh_stress = stress(device, bti, hci_table, kelvin, card)
        step_stresses = [
            stress(next(other for other in devices if other.name == device.name), bti, hci_table, kelvin, card)
            for devices in stepped_files
        ]
        dc_stress = stress(next(other for other in dc_file if other.name == device.name), bti, hci_table, kelvin,
                           card)
        aged[device.name] = Aged(
            device=device,
            fresh=fresh_stress,
            last=step_stresses[-1],
            dc=dc_stress,
            one_shot=one_shot(fresh_stress, bti, age),
            steps=stepped_shifts(step_stresses, bti, age, first),
            method3=method3(dc_stress, fresh_stress, bti, age),
        )
    return aged, dc_file[0].path


def view_duty(aged, view):
    if view == "tt_eol_step":
        return aged.last.duty
    if view == "tt_eol_dc":
        return aged.dc.duty
    return aged.fresh.duty


def view_result(aged, view):
    if view == "tt_eol_step":
        return aged.steps[-1]
    if view == "tt_eol_dc":
        return aged.method3
    return aged.one_shot


def view_shift(aged, view):
    return view_result(aged, view).total


def ids0mult_sign(value, loss, stressed):
    # what is wrong with the ids0mult of a stressed device, or None
    if value > 1:
        return f"ids0mult {value!r} is above 1 {stressed}"
    if value == 1 and not abs(loss) < ROUNDED_LOSS:
        return f"ids0mult {value:.6e} is not below 1 {stressed} and idsat_loss {loss:.3e} is not under {ROUNDED_LOSS:g}"
    return None


# shift tables

def read_table(path):
    path = str(path)
    lines = read_titled(path)
    if lines[1].split("\t") != list(TABLE_COLUMNS):
        raise RecomputeError(f"{path}: the header on line 2 is not the {len(TABLE_COLUMNS)} columns "
                             f"{' '.join(TABLE_COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split("\t")
        if len(fields) != len(TABLE_COLUMNS):
            raise RecomputeError(
                f"{path}: line {number} has {len(fields)} fields where the header has {len(TABLE_COLUMNS)}"
            )
        row = dict(zip(TABLE_COLUMNS, fields))
        for column in ("device", "kit_name", "model", "knob"):
            if not row[column].strip():
                raise RecomputeError(f"{path}: line {number} has an empty {column}")
        nfin = row_fins(row, path, number)
        values = row_numbers(row, TABLE_NUMBERS, path, number)
        if any(other.device == row["device"] for other in rows):
            raise RecomputeError(f"{path}: line {number}: device {row['device']} is in the table twice")
        rows.append(TableRow(line=number, device=row["device"], kit_name=row["kit_name"], model=row["model"],
                             nfin=nfin, values=values, knob=row["knob"]))
    if not rows:
        raise RecomputeError(f"{path} has no rows")
    return rows


# netlists

def read_netlist(path, cell):
    path = str(path)
    try:
        lines = Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise RecomputeError(f"cannot read {path}: {error.strerror}")

    # a line starting with '+' continues the one before it
    joined = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("+"):
            if not joined:
                raise RecomputeError(f"{path}: line {number} continues no line")
            joined[-1][1] += " " + text[1:]
        else:
            joined.append([number, text])

    starts = [index for index, (_, text) in enumerate(joined)
              if len(text.split()) >= 2 and text.split()[0].lower() == ".subckt"
              and text.split()[1].lower() == cell.lower()]
    if not starts:
        raise RecomputeError(f"{path} has no .subckt {cell}")
    if len(starts) > 1:
        raise RecomputeError(f"{path} has .subckt {cell} on lines "
                             f"{', '.join(str(joined[index][0]) for index in starts)}")
    start = starts[0]

    devices = []
    for number, text in joined[start + 1:]:
        words = re.sub(r"\s*=\s*", "=", text).split()
        if not words:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] not in "Nn":
            continue
        positional = []
        parameters = {}
        for word in words:
            if "=" not in word:
                if parameters:
                    raise RecomputeError(f"{path}: line {number}: '{word}' follows the parameters of {words[0]}")
                positional.append(word)
                continue
            key, _, value = word.partition("=")
            if not key or not value:
                raise RecomputeError(f"{path}: line {number}: '{word}' is not key=value")
            parameters.setdefault(key.lower(), []).append(value)
        if len(positional) < 6:
            raise RecomputeError(f"{path}: line {number}: device {words[0]} has no four nodes and a model")
        if any(device.name == words[0] for device in devices):
            raise RecomputeError(f"{path}: line {number}: device {words[0]} is in .subckt {cell} twice")
        devices.append(NetDevice(line=number, name=words[0], model=positional[-1], parameters=parameters))
    else:
        raise RecomputeError(f"{path}: .subckt {cell} on line {joined[start][0]} has no .ends")
    if not devices:
        raise RecomputeError(f"{path}: .subckt {cell} on line {joined[start][0]} has no device line")
    return devices


def parameter_number(path, device, key, text):
    try:
        value = float(text)
    except ValueError:
        raise RecomputeError(f"{path}: line {device.line}: {key} '{text}' of {device.name} is not a number")
    if not math.isfinite(value):
        raise RecomputeError(f"{path}: line {device.line}: {key} '{text}' of {device.name} is not finite")
    return value


# checks of one cell

class ViewCheck:
    def __init__(self, cell, view, aged):
        self.cell = cell
        self.view = view
        self.aged = aged
        self.stressed = [name for name, item in aged.items() if view_shift(item, view) > 0]
        self.lines = []
        self.failed = []
        self.table_failed = set()
        self.worst = None
        self.netlists = 0

    def fail(self, name, what, kit_name=None, model=None, table=False):
        if name in self.aged:
            kit_name, model = self.aged[name].device.kit_name, self.aged[name].device.model
        self.lines.append(f"{self.cell} {name} ({kit_name}, {model}) {self.view}: {what}")
        if name not in self.failed:
            self.failed.append(name)
        if table:
            self.table_failed.add(name)

    # a file that cannot be read fails every device of the waveform for that check
    def error(self, what, table=False):
        self.lines.append(f"{self.cell} {self.view}: {what}")
        for name in self.aged:
            if name not in self.failed:
                self.failed.append(name)
            if table:
                self.table_failed.add(name)

    def measure(self, name, difference):
        if self.worst is None or difference.ratio > self.worst[1].ratio:
            self.worst = (name, difference)

    def passed(self):
        return not self.lines

    def count_line(self):
        past = sum(1 for name in self.stressed if name in self.table_failed)
        return f"{self.cell} {self.view}: {past} of {len(self.stressed)} stressed devices past the limit"

    def worst_text(self):
        if self.worst is None:
            return "no device measured"
        name, difference = self.worst
        device = self.aged[name].device
        return f"worst difference {difference.deviation()} at {name} ({device.kit_name}, {device.model})"

    def summary(self):
        name, difference = self.worst if self.worst else (None, None)
        return {
            "devices": len(self.aged),
            "stressed": len(self.stressed),
            "failed": list(self.failed),
            "worst_pct": difference.pct if difference else None,
            "worst_mv": difference.mv if difference else None,
            "worst_device": name,
        }


def check_table(check, path, waveform_path):
    try:
        rows = read_table(path)
    except RecomputeError as error:
        check.error(str(error), table=True)
        return {}
    by_name = {row.device: row for row in rows}

    for name, aged in check.aged.items():
        device = aged.device
        row = by_name.get(name)
        if row is None:
            check.fail(name, f"missing from table {path}", table=True)
            continue
        if (row.kit_name, row.model, row.nfin) != (device.kit_name, device.model, device.nfin):
            check.fail(name, f"table {path} line {row.line}: {row.kit_name}, {row.model}, {row.nfin} fins "
                             f"where the waveform gives {device.kit_name}, {device.model}, {device.nfin} fins",
                       table=True)

        target = view_shift(aged, check.view)
        shift = row.values["shift"]
        difference = Difference(shift, target)
        check.measure(name, difference)
        if not difference.passed:
            check.fail(name, f"table shift {shift:.3e} V against {target:.3e} V recomputed, "
                             f"{difference.deviation()}, past the {difference.limit()} limit", table=True)

        # the table's interface and oxide columns are the values before recovery
        recomputed = view_result(aged, check.view).direct
        for component in ("interface", "oxide"):
            part = Difference(row.values[component], recomputed[component])
            if not part.passed:
                check.fail(name, f"table {component} {row.values[component]:.3e} V against "
                                 f"{recomputed[component]:.3e} V recomputed, {part.deviation()}, past the "
                                 f"{part.limit()} limit", table=True)

        duty_target = view_duty(aged, check.view)
        if abs(row.values["duty"] - duty_target) > DUTY_LIMIT:
            check.fail(name, f"table duty {row.values['duty']:.7f} against {duty_target:.7f} recomputed, "
                             f"past the 1e-6 limit", table=True)

        value = row.values["value"]
        where = f"table {path} line {row.line}"
        if check.view == "tt_eol_ids":
            expected = 1.0 - row.values["idsat_loss"]
            if row.knob != "ids0mult":
                check.fail(name, f"{where}: knob {row.knob} where ids0mult is expected", table=True)
            if abs(value - expected) > VALUE_LIMIT:
                check.fail(name, f"{where}: ids0mult {value:.6e} against {expected:.6e} = 1 - idsat_loss, "
                                 f"{value - expected:+.2e}, past the 1e-6 limit", table=True)
            sign = ids0mult_sign(value, row.values["idsat_loss"], f"where the recomputed shift is {target:.3e} V")
            if target > 0 and sign:
                check.fail(name, f"{where}: {sign}", table=True)
        else:
            if row.knob != "delvtrand":
                check.fail(name, f"{where}: knob {row.knob} where delvtrand is expected", table=True)
            if abs(value + shift) > VALUE_LIMIT * abs(shift):
                check.fail(name, f"{where}: value {value:.6e} against {-shift:.6e} (minus the table shift), past the "
                                 f"1e-6 relative limit", table=True)

    for row in rows:
        if row.device not in check.aged:
            check.fail(row.device, f"in table {path} line {row.line} but not in the waveform {waveform_path}",
                       kit_name=row.kit_name, model=row.model, table=True)
    return by_name


def check_netlist(check, path, waveform_path, knob, target_of=None, ids_rows=None, label="the recomputed shift"):
    try:
        devices = read_netlist(path, check.cell)
    except RecomputeError as error:
        check.error(str(error))
        return
    check.netlists += 1

    for device in devices:
        where = f"netlist {path} line {device.line}"
        if device.name not in check.aged:
            check.fail(device.name, f"{where}: device not in the waveform {waveform_path}",
                       kit_name=NO_KIT_NAME, model=device.model)
            continue
        aged = check.aged[device.name]
        if device.model.lower() != aged.device.model.lower():
            check.fail(device.name, f"{where}: model {device.model} where the waveform has {aged.device.model}")
        fins = device.parameters.get("nfin", [])
        if len(fins) != 1:
            check.fail(device.name, f"{where}: {len(fins)} nfin parameters where one is expected")
        else:
            try:
                nfin = parameter_number(path, device, "nfin", fins[0])
            except RecomputeError as error:
                check.fail(device.name, str(error))
            else:
                if nfin != aged.device.nfin:
                    check.fail(device.name, f"{where}: nfin {fins[0]} where the waveform has {aged.device.nfin}")

        found = [(key, text) for key in KNOBS for text in device.parameters.get(key, [])]
        if knob is None:
            for key, text in found:
                check.fail(device.name, f"{where}: {key}={text} on the fresh step netlist, which carries no knob")
            continue
        if not found:
            check.fail(device.name, f"{where}: no knob, where {knob} is expected")
            continue
        if len(found) > 1:
            check.fail(device.name, f"{where}: {len(found)} knobs "
                                    f"{' '.join(f'{key}={text}' for key, text in found)}, where one {knob} is expected")
            continue
        key, text = found[0]
        if key != knob:
            check.fail(device.name, f"{where}: {key}={text} where {knob} is expected")
            continue
        try:
            value = parameter_number(path, device, key, text)
        except RecomputeError as error:
            check.fail(device.name, str(error))
            continue

        if knob == "delvtrand":
            target = target_of(aged)
            difference = Difference(value, -target)
            if value > 0:
                check.fail(device.name, f"{where}: delvtrand {value:+.3e} V is positive, a lower threshold, "
                                        f"against {-target:.3e} V (minus {label})")
            elif not difference.passed:
                check.fail(device.name, f"{where}: delvtrand {value:.3e} V against {-target:.3e} V (minus {label}), "
                                        f"{difference.deviation()}, past the {difference.limit()} limit")
            continue

        # the Idsat loss needs a simulation, which this script does not run: ids0mult is held to the table's loss
        row = ids_rows.get(device.name)
        if row is None:
            check.fail(device.name, f"{where}: no idsat_loss in the tt_eol_ids table to check ids0mult against")
            continue
        expected = 1.0 - row.values["idsat_loss"]
        if abs(value - expected) > VALUE_LIMIT:
            check.fail(device.name, f"{where}: ids0mult {value:.6e} against {expected:.6e} = 1 - idsat_loss of the "
                                    f"table, {value - expected:+.2e}, past the 1e-6 limit")
        sign = ids0mult_sign(value, row.values["idsat_loss"],
                             f"where the recomputed one-shot shift is {aged.one_shot.total:.3e} V")
        if aged.one_shot.total > 0 and sign:
            check.fail(device.name, f"{where}: {sign}")

    names = {device.name for device in devices}
    for name in check.aged:
        if name not in names:
            check.fail(name, f"missing from netlist {path}")


def check_cell(cell, arguments, coefficients, workload, cards, pdk_root):
    try:
        aged, dc_path = recompute_cell(cell, arguments.stress, coefficients, workload, cards, pdk_root)
    except RecomputeError as error:
        lines = [f"{cell}: {line}" for line in str(error).splitlines()]
        return lines, [], {"passed": False, "netlists_checked": 0, "views": {}, "errors": lines}

    fresh_path = next(iter(aged.values())).device.path
    checks = {}
    for view in VIEWS:
        check = ViewCheck(cell, view, aged)
        checks[view] = check
        table = Path(arguments.shifts) / view / f"{cell}.tsv"
        netlist = Path(arguments.netlists) / view / f"{cell}.sp"

        if view == "tt_eol_dc":
            for name, item in aged.items():
                if abs(item.dc.duty - 1.0) > DUTY_TOLERANCE:
                    check.fail(name, f"duty {item.dc.duty:.6f} in {dc_path}, where method 3 needs 1", table=True)
        rows = check_table(check, table, fresh_path)

        if view == "tt_eol_ids":
            check_netlist(check, netlist, fresh_path, "ids0mult", ids_rows=rows)
        else:
            check_netlist(check, netlist, fresh_path, "delvtrand",
                          target_of=lambda item, view=view: view_shift(item, view))

        if view == "tt_eol_step":
            for step in range(1, coefficients.extrapolation["steps"] + 1):
                path = Path(arguments.stress) / "tt_eol_step" / f"{cell}.{step}.sp"
                if step == 1:
                    check_netlist(check, path, fresh_path, None)
                else:
                    check_netlist(check, path, fresh_path, "delvtrand",
                                  target_of=lambda item, step=step: item.steps[step - 2].total,
                                  label=f"the recomputed shift after step {step - 1}")

    lines = []
    passes = []
    for view, check in checks.items():
        if check.passed():
            passes.append(f"{cell} {view}: {check.worst_text()}, {len(aged)} devices within the limit, "
                          f"{check.netlists} netlist{'s' if check.netlists != 1 else ''} checked")
        else:
            lines.extend(check.lines)
            lines.append(check.count_line())
    summary = {
        "passed": not lines,
        "netlists_checked": sum(check.netlists for check in checks.values()),
        "views": {view: check.summary() for view, check in checks.items()},
        "errors": [],
    }
    return lines, passes, summary


def write_summary(path, summary):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(summary, indent=2) + "\n")


def cells(arguments):
    try:
        coefficients = load_coefficients(arguments.coefficients, arguments.calibration)
        workload = load_workload(arguments.workload)
        pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RecomputeError("no kit root, give --pdk-root or set PDK_ROOT")
        names = cell_names(arguments.cells, arguments.shifts)
    except RecomputeError as error:
        if arguments.summary:
            write_summary(arguments.summary, {"passed": False, "cells": {}, "errors": str(error).splitlines()})
        raise

    failures = []
    summary = {"passed": True, "cells": {}}
    cards = {}
    for cell in names:
        lines, passes, cell_summary = check_cell(cell, arguments, coefficients, workload, cards, pdk_root)
        for line in passes:
            print(line)
        failures.extend(lines)
        summary["cells"][cell] = cell_summary
    summary["passed"] = not failures
    if arguments.summary:
        write_summary(arguments.summary, summary)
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
    command.set_defaults(run=reference)

    command = commands.add_parser("cells", help="recompute every device of the cells against their shift tables "
                                                "and netlists")
    command.add_argument("--cells", action="append", default=None,
                         help="full cell names, comma separated or repeated (default: every cell with a table "
                              "SHIFTS/tt_eol_step/*.tsv)")
    command.add_argument("--coefficients", default="aging/coefficients.toml")
    command.add_argument("--calibration", default="aging/calibration.toml")
    command.add_argument("--workload", default="aging/workload.toml")
    command.add_argument("--stress", default="build/stress")
    command.add_argument("--shifts", default="build/shifts")
    command.add_argument("--netlists", default="build/netlists")
    command.add_argument("--pdk-root", default=None)
    command.add_argument("--summary", default=None, help="the checks of every cell and view as JSON")
    command.set_defaults(run=cells)
    arguments = parser.parse_args(argv)

    try:
        arguments.run(arguments)
    except RecomputeError as error:
        for line in str(error).splitlines():
            print(f"recompute_shifts: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
