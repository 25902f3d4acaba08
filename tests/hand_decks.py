#!/usr/bin/env python3
# Checks aging/calibration.toml with ngspice decks that do not go through ubage

import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REFERENCE_DECK = CASES / "hand_reference_loss.sp"
METHOD2_DECK = CASES / "hand_method2_loss.sp"

REFERENCE_NAMES = ("idsat_fresh", "idsat_shifted")
METHOD2_NAMES = ("idsat_fresh", "idsat_shifted", "idsat_ids0mult")

REFERENCE_TOLERANCE = 0.001
METHOD2_TOLERANCE = 0.001
IDS0MULT_TOLERANCE = 0.001

NGSPICE_SECONDS = 300
LOG_TAIL = 6

DIGEST = re.compile(r"[0-9a-f]{64}")
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?")
SPICE_SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class HandCheckError(Exception):
    pass


@dataclass
class Figure:
    name: str
    value: str
    bound: str
    passed: bool
    note: str = ""
    relation: str = "bound"

    def line(self):
        verdict = "pass" if self.passed else "MISS"
        text = f"{verdict}  {self.name}  {self.value}  {self.relation} {self.bound}"
        return f"{text}  ({self.note})" if self.note else text


# calibration file

def load_calibration(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise HandCheckError(f"{path}: calibration file is missing (ubage calibrate writes it)")
    except tomllib.TOMLDecodeError as error:
        raise HandCheckError(f"{path}: not valid TOML ({error})")
    except OSError as error:
        raise HandCheckError(f"{path}: cannot be read ({error})")

    section = document.get("calibration")
    return {
        "coefficients_sha256": section.get("coefficients_sha256") if isinstance(section, dict) else None,
        "stepped_shift": number(document, path, "calibration", "stepped_shift"),
        "model": text(document, path, "method2", "model"),
        "fins": integer(document, path, "method2", "fins"),
        "shift": number(document, path, "method2", "shift"),
        "loss": number(document, path, "method2", "loss"),
        "ids0mult": number(document, path, "method2", "ids0mult"),
    }


def load_reference(path):
    """[reference] of the coefficient file, with the SHA-256 of its bytes."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise HandCheckError(f"{path}: coefficient file is missing")
    except OSError as error:
        raise HandCheckError(f"{path}: cannot be read ({error})")
    try:
        document = tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        raise HandCheckError(f"{path}: not UTF-8 text")
    except tomllib.TOMLDecodeError as error:
        raise HandCheckError(f"{path}: not valid TOML ({error})")

    reference = {
        "sha256": hashlib.sha256(data).hexdigest(),
        "model": text(document, path, "reference", "model"),
        "fins": integer(document, path, "reference", "fins"),
        "length": number(document, path, "reference", "length"),
        "idsat_loss": number(document, path, "reference", "idsat_loss"),
    }
    if not reference["length"] > 0:
        raise HandCheckError(f"{path}: key reference.length is {reference['length']!r}, not a length above zero")
    if not 0 < reference["idsat_loss"] < 1:
        raise HandCheckError(f"{path}: key reference.idsat_loss is {reference['idsat_loss']!r}, not a loss "
                             f"between 0 and 1")
    return reference


def check_digest(calibration, calibration_path, reference, coefficients_path):
    recorded = calibration["coefficients_sha256"]
    actual = reference["sha256"]
    if recorded is None:
        raise HandCheckError(
            f"{calibration_path} has no key calibration.coefficients_sha256, so the coefficient set it was made from "
            f"is unknown, and {coefficients_path} has SHA-256 {actual}; run ubage calibrate for this set"
        )
    if not isinstance(recorded, str) or not DIGEST.fullmatch(recorded):
        raise HandCheckError(
            f"{calibration_path}: key calibration.coefficients_sha256 is {recorded!r}, not 64 lowercase hex digits, "
            f"and {coefficients_path} has SHA-256 {actual}; run ubage calibrate for this set"
        )
    if recorded != actual:
        raise HandCheckError(
            f"{calibration_path} was made from a coefficient set with SHA-256 {recorded}, and {coefficients_path} "
            f"has {actual}; run ubage calibrate for this set"
        )


def lookup(document, path, table, key):
    section = document.get(table)
    if not isinstance(section, dict):
        raise HandCheckError(f"{path}: table [{table}] is missing, so key {table}.{key} is missing")
    if key not in section:
        raise HandCheckError(f"{path}: key {table}.{key} is missing")
    return section[key]


def number(document, path, table, key):
    value = lookup(document, path, table, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HandCheckError(f"{path}: key {table}.{key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise HandCheckError(f"{path}: key {table}.{key} is {value!r}, not a finite number")
    return float(value)


def integer(document, path, table, key):
    value = lookup(document, path, table, key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise HandCheckError(f"{path}: key {table}.{key} is {value!r}, not a positive integer")
    return value


def text(document, path, table, key):
    value = lookup(document, path, table, key)
    if not isinstance(value, str) or not value:
        raise HandCheckError(f"{path}: key {table}.{key} is {value!r}, not a model name")
    return value


# hand deck devices

def spice_number(word):
    match = SPICE_NUMBER.fullmatch(word.lower())
    if match is None:
        return None
    return float(match.group(1)) * SPICE_SCALES[match.group(2)]


def deck_device(path):
    """Model, fin count and length (None where no device states it) of the devices in a hand deck, which must all
    agree."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise HandCheckError(f"{path}: cannot be read ({error})")

    devices = []
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".control":
            break
        if not words[0].lower().startswith("n"):
            continue
        if len(words) < 6:
            raise HandCheckError(f"{path}: line {line_number} is a device without a model (`{line.strip()}`)")
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "nfin" not in parameters:
            raise HandCheckError(f"{path}: device {words[0]} on line {line_number} has no nfin")
        try:
            fins = int(parameters["nfin"])
        except ValueError:
            raise HandCheckError(f"{path}: device {words[0]} has nfin={parameters['nfin']}, not an integer")
        length = None
        if "l" in parameters:
            length = spice_number(parameters["l"])
            if length is None or not length > 0:
                raise HandCheckError(f"{path}: device {words[0]} has l={parameters['l']}, not a length")
        devices.append((words[0], words[5], fins, length))

    if not devices:
        raise HandCheckError(f"{path}: no device line (a name starting with N) before .control")
    kinds = {(model, fins, length) for _, model, fins, length in devices}
    if len(kinds) > 1:
        listed = ", ".join(f"{name} {model} nfin={fins} l={length}" for name, model, fins, length in devices)
        raise HandCheckError(f"{path}: the devices differ in model, fins or length ({listed})")
    return kinds.pop()


# ngspice output

def parse_currents(log, names, source):
    currents = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "hand":
            continue
        if len(words) < 2:
            raise HandCheckError(f"{source}: line `{line.strip()}` names no current")
        name = words[1]
        if name not in names:
            raise HandCheckError(f"{source}: current {name} is printed but not expected")
        if len(words) == 2:
            raise HandCheckError(f"{source}: current {name} has no value")
        if len(words) > 3:
            raise HandCheckError(f"{source}: current {name} is garbled (`{line.strip()}`)")
        try:
            value = float(words[2])
        except ValueError:
            raise HandCheckError(f"{source}: current {name} has the value `{words[2]}`, not a number")
        if not math.isfinite(value):
            raise HandCheckError(f"{source}: current {name} has the value `{words[2]}`, not a finite number")
        if name in currents:
            raise HandCheckError(f"{source}: current {name} is printed twice")
        currents[name] = value

    missing = [name for name in names if name not in currents]
    if missing:
        raise HandCheckError(f"{source}: no line `hand {missing[0]} VALUE` in the ngspice output")
    return currents


def check_run(returncode, log, source):
    """ngspice can print its results and still have failed, so the log is searched as well as the status."""
    for line in log.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if stripped.startswith("Error") or "aborted" in lower or "timestep too small" in lower:
            raise HandCheckError(f"{source}: ngspice failed (`{stripped}`)")
    if returncode != 0:
        tail = [line.strip() for line in log.splitlines() if line.strip()][-LOG_TAIL:]
        raise HandCheckError(f"{source}: ngspice ended with status {returncode}, last lines:\n  " + "\n  ".join(tail))


# one run folder per deck

def run_deck(deck, parameters, names):
    deck = Path(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise HandCheckError(f"{deck.name}: ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandCheckError(f"{deck.name}: PDK_ROOT is not set")
    osdi = Path(pdk_root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    models = Path(pdk_root) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    for needed in (osdi, models, deck):
        if not needed.is_file():
            raise HandCheckError(f"{deck.name}: {needed} is missing")

    folder = Path(tempfile.mkdtemp(prefix=f"{deck.stem}."))
    shutil.copyfile(deck, folder / deck.name)
    values = " ".join(f"{name}={float(value)!r}" for name, value in parameters.items())
    (folder / "shift.inc").write_text(f".param {values}\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    log_path = folder / "log.txt"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "wb") as log_file:
            result = subprocess.run(
                [ngspice, "-b", deck.name],
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=log_file,
                stderr=subprocess.STDOUT,
                timeout=NGSPICE_SECONDS,
            )
    except subprocess.TimeoutExpired:
        raise HandCheckError(f"{deck.name}: ngspice ran past {NGSPICE_SECONDS} s, run folder {folder}")
    except OSError as error:
        raise HandCheckError(f"{deck.name}: cannot start {ngspice} ({error}), run folder {folder}")

    log = log_path.read_bytes().decode("utf-8", "replace")
    source = f"{deck.name} (log {log_path})"
    check_run(result.returncode, log, source)
    currents = parse_currents(log, names, source)
    shutil.rmtree(folder)
    return currents


# checks

def positive_currents(currents, names, source):
    for name in names:
        value = currents.get(name)
        if value is None:
            raise HandCheckError(f"{source}: current {name} is missing")
        if not math.isfinite(value):
            raise HandCheckError(f"{source}: current {name} is {value}, not a finite number")
        if value <= 0:
            raise HandCheckError(f"{source}: current {name} is {value:g}, not a positive drain current")


def loss_of(currents):
    return 1.0 - currents["idsat_shifted"] / currents["idsat_fresh"]


def within(value, target, tolerance):
    # written so that a NaN fails
    return abs(value - target) <= tolerance


def check_reference(currents, target, source=REFERENCE_DECK.name):
    positive_currents(currents, REFERENCE_NAMES, source)
    loss = loss_of(currents)
    return [
        Figure(
            f"{source} loss",
            f"{100 * loss:.4f} %",
            f"[reference] idsat_loss {100 * target:g} ± {100 * REFERENCE_TOLERANCE:.1f} %",
            within(loss, target, REFERENCE_TOLERANCE),
            f"Idsat {currents['idsat_fresh']:.6g} A fresh, {currents['idsat_shifted']:.6g} A shifted",
        )
    ]


def check_method2(currents, calibration, source=METHOD2_DECK.name):
    positive_currents(currents, METHOD2_NAMES, source)
    loss = loss_of(currents)
    ratio = currents["idsat_ids0mult"] / currents["idsat_shifted"]
    return [
        Figure(
            f"{source} loss",
            f"{100 * loss:.4f} %",
            f"[method2] loss {100 * calibration['loss']:.4f} ± {100 * METHOD2_TOLERANCE:.1f} %",
            within(loss, calibration["loss"], METHOD2_TOLERANCE),
            f"Idsat {currents['idsat_fresh']:.6g} A fresh, {currents['idsat_shifted']:.6g} A shifted",
        ),
        Figure(
            f"{source} ids0mult current / shifted current",
            f"{ratio:.6f}",
            f"1 ± {IDS0MULT_TOLERANCE:g}",
            within(ratio, 1.0, IDS0MULT_TOLERANCE),
            f"ids0mult {calibration['ids0mult']:.6g}, Idsat {currents['idsat_ids0mult']:.6g} A",
        ),
    ]


def check_reference_device(deck_model, deck_fins, deck_length, reference, source=REFERENCE_DECK.name):
    # a length the deck does not state is the model's own, which [reference] cannot be checked against
    matches = deck_model == reference["model"] and deck_fins == reference["fins"]
    stated = f"{deck_model} nfin={deck_fins}"
    if deck_length is not None:
        matches = matches and math.isclose(deck_length, reference["length"], rel_tol=1e-9)
        stated += f" l={deck_length:g}"
    return Figure(
        f"{source} device",
        f"{stated} written in the hand deck",
        f"coefficients [reference] model {reference['model']}, fins {reference['fins']}, "
        f"length {reference['length']:g}",
        matches,
        relation="must equal",
    )


def check_device(deck_model, deck_fins, calibration, source=METHOD2_DECK.name):
    matches = deck_model == calibration["model"] and deck_fins == calibration["fins"]
    return Figure(
        f"{source} device",
        f"{deck_model} nfin={deck_fins} written in the hand deck",
        f"calibration [method2] model {calibration['model']}, fins {calibration['fins']}",
        matches,
        relation="must equal",
    )


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check the calibration with ngspice decks that do not go through ubage.")
    parser.add_argument("--calibration", type=Path, default=ROOT / "aging" / "calibration.toml")
    parser.add_argument("--coefficients", type=Path, default=ROOT / "aging" / "coefficients.toml")
    parser.add_argument("--summary", type=Path, default=None, help="the figures and currents as JSON")
    options = parser.parse_args(arguments)

    try:
        calibration = load_calibration(options.calibration)
        reference = load_reference(options.coefficients)
        check_digest(calibration, options.calibration, reference, options.coefficients)
        reference_device = deck_device(REFERENCE_DECK)
        deck_model, deck_fins, _ = deck_device(METHOD2_DECK)
    except HandCheckError as error:
        print(f"hand decks: {error}", file=sys.stderr)
        return 1

    figures = [check_reference_device(*reference_device, reference), check_device(deck_model, deck_fins, calibration)]
    errors = []
    measured = {}

    try:
        currents = run_deck(REFERENCE_DECK, {"shift": calibration["stepped_shift"]}, REFERENCE_NAMES)
        measured["reference"] = {"shift": calibration["stepped_shift"], **currents, "loss": loss_of(currents)}
        figures += check_reference(currents, reference["idsat_loss"])
    except HandCheckError as error:
        errors.append(str(error))

    try:
        parameters = {"shift": calibration["shift"], "ids0mult": calibration["ids0mult"]}
        currents = run_deck(METHOD2_DECK, parameters, METHOD2_NAMES)
        measured["method2"] = {**parameters, **currents, "loss": loss_of(currents)}
        figures += check_method2(currents, calibration)
    except HandCheckError as error:
        errors.append(str(error))

    print(f"calibration {options.calibration}, coefficients {options.coefficients}")
    for figure in figures:
        print(figure.line())
    for error in errors:
        print(f"hand decks: {error}", file=sys.stderr)

    misses = sum(not figure.passed for figure in figures) + len(errors)
    if options.summary:
        summary = {
            "figures": [dataclasses.asdict(figure) for figure in figures],
            "measured": measured,
            "errors": errors,
            "passed": misses == 0,
        }
        options.summary.parent.mkdir(parents=True, exist_ok=True)
        options.summary.write_text(json.dumps(summary, indent=2) + "\n")
    print("hand decks: all checks pass" if misses == 0 else f"hand decks: {misses} check(s) failed")
    return 0 if misses == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
