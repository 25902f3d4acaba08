# Tests of scripts/recompute_shifts.py

import dataclasses
import hashlib
import importlib.util
import json
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "recompute_shifts.py"
CASES = ROOT / "tests" / "cases"
COEFFICIENTS = CASES / "recompute_coefficients.toml"
CALIBRATION = CASES / "recompute_calibration.toml"
PDK = CASES / "recompute_pdk"

specification = importlib.util.spec_from_file_location("recompute_shifts", SCRIPT)
recompute = importlib.util.module_from_spec(specification)
sys.modules["recompute_shifts"] = recompute
specification.loader.exec_module(recompute)

BOLTZMANN = 8.617333262e-5
EPS0 = 8.8541878128e-12
KELVIN = 298.15
PMOS_CARD = recompute.Card(eot=1e-9, epsrox=3.9)
NMOS_CARD = recompute.Card(eot=1.2e-9, epsrox=4.1)


def coefficients():
    return recompute.load_coefficients(COEFFICIENTS, CALIBRATION)


def digest_of(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def with_digest(folder, coefficients_path, source=CALIBRATION, line=None):
    # a copy of the calibration whose coefficients_sha256 line is that of coefficients_path, or the line given
    line = line if line is not None else f'coefficients_sha256 = "{digest_of(coefficients_path)}"'
    text = "\n".join(line if row.startswith("coefficients_sha256") else row
                     for row in Path(source).read_text().splitlines())
    path = Path(folder) / "calibration.toml"
    path.write_text(text + "\n")
    return path


def relative(value, expected):
    return abs(value / expected - 1.0)


def prefactors(device, tables, card):
    bti, hci_table = recompute.tables_for(tables, device.model)
    drive = recompute.orient(recompute.polarity(device.model), device.vd, device.vg, device.vs, device.vth, device.ids)
    return {
        "interface": recompute.bti_interface(bti, drive.vov, drive.vds, KELVIN, card),
        "oxide": recompute.bti_oxide(bti, drive.vov, drive.vds, KELVIN, card),
        "hci": recompute.hci(hci_table, drive.vds, drive.ion, device.nfin, device.weff, device.leff),
    }


def stress_of(device, tables, card):
    bti, hci_table = recompute.tables_for(tables, device.model)
    return recompute.stress(device, bti, hci_table, KELVIN, card)


class Prefactors(unittest.TestCase):
    def test_interface_by_hand(self):
        nbti = coefficients().tables["nbti"]
        drive = recompute.orient("P", vd=0.5, vg=0.0, vs=0.7, vth=-0.3, ids=-5e-5)
        got = recompute.bti_interface(nbti, drive.vov, drive.vds, KELVIN, PMOS_CARD)[0]

        # Vov 0.4 V, Vds 0.2 V, TIT0 2.0 from the calibration, the rest from [nbti]
        kt = BOLTZMANN * 298.15
        ed = (0.4 - 0.5 * 0.2) / 1e-9
        expected = 2.0 * math.exp(-0.08 / kt) * (3.9 * EPS0 * 0.4 / 1e-9) ** 1.5 * math.exp(2.0e-9 * ed)
        self.assertLess(relative(got, expected), 1e-9)

    def test_oxide_by_hand(self):
        pbti = coefficients().tables["pbti"]
        drive = recompute.orient("N", vd=0.3, vg=0.8, vs=0.0, vth=0.3, ids=5e-5)
        got = recompute.bti_oxide(pbti, drive.vov, drive.vds, KELVIN, NMOS_CARD)[0]

        # Vov 0.5 V, Vds 0.3 V, eot 1.2 nm, TOT0 1.5e-3 from the calibration
        ed = (0.5 - 0.4 * 0.3) / 1.2e-9
        expected = 1.5e-3 * math.exp(-(8.0e7 + 1.0e10 / 298.15) / ed)
        self.assertLess(relative(got, expected), 1e-9)

    def test_hci_thci2_by_hand(self):
        nmos = coefficients().tables["hci.nmos"]
        drive = recompute.orient("N", vd=0.5, vg=0.7, vs=0.0, vth=0.3, ids=5e-5)
        got = recompute.hci(nmos, drive.vds, drive.ion, 3, 7.05e-8, 2.1e-8)[0]

        # three fins of 70.5 nm, THCI2 4e-14 from the calibration
        expected = (0.5 + 1.0 / 2.1e-8) * 4.0e-14 * 0.5 ** 3.0 * (5e-5 / (3 * 7.05e-8)) ** 1.5
        self.assertLess(relative(got, expected), 1e-9)

    def test_oxide_at_zero_field(self):
        nbti = coefficients().tables["nbti"]
        vov = np.array([0.24, 0.25, 0.26])
        vds = np.full(3, 0.5)
        self.assertEqual(recompute.oxide_field(nbti, 0.25, 0.5, 1e-9), 0.0)

        with np.errstate(all="raise"):
            oxide = recompute.bti_oxide(nbti, vov, vds, KELVIN, PMOS_CARD)
        self.assertEqual(oxide[0], 0.0)
        self.assertEqual(oxide[1], 0.0)
        self.assertTrue(math.isfinite(oxide[2]) and oxide[2] > 0)

    def test_prefactor_that_overflows_fails(self):
        tables = coefficients()
        tables.tables["nbti"] = dict(tables.tables["nbti"], TITFD=1e-5)
        device = recompute.read_waveform(CASES / "recompute_pmos.tsv")[0]
        with self.assertRaisesRegex(recompute.RecomputeError, "interface prefactor of device N1 is not finite"):
            stress_of(device, tables, PMOS_CARD)


class Orientation(unittest.TestCase):
    def test_lower_and_higher_in_both_orders(self):
        nmos = recompute.orient("N", vd=[0.5, 0.1], vg=0.6, vs=[0.1, 0.5], vth=0.3, ids=1e-5)
        pmos = recompute.orient("P", vd=[0.6, 0.2], vg=0.1, vs=[0.2, 0.6], vth=-0.3, ids=-1e-5)
        for drive in (nmos, pmos):
            np.testing.assert_allclose(drive.vgs, [0.5, 0.5], rtol=1e-12)
            np.testing.assert_allclose(drive.vds, [0.4, 0.4], rtol=1e-12)

    def test_pmos_signs(self):
        tables = coefficients()
        device = recompute.read_waveform(CASES / "recompute_pmos.tsv")[0]
        drive = recompute.orient("P", device.vd, device.vg, device.vs, device.vth, device.ids)
        np.testing.assert_allclose(drive.vov, [0.4, 0.4, -0.3], rtol=1e-12)
        np.testing.assert_allclose(drive.ion, [5e-5, -5e-5, 0.0], rtol=1e-12)

        self.assertIs(recompute.tables_for(tables, device.model)[0], tables.tables["nbti"])
        found = prefactors(device, tables, PMOS_CARD)
        self.assertTrue(np.all(found["interface"][:2] > 0) and found["interface"][2] == 0)
        self.assertTrue(found["hci"][0] > 0 and found["hci"][1] == 0 and found["hci"][2] == 0)

    def test_nmos_signs(self):
        tables = coefficients()
        device = recompute.read_waveform(CASES / "recompute_nmos.tsv")[0]
        drive = recompute.orient("N", device.vd, device.vg, device.vs, device.vth, device.ids)
        np.testing.assert_allclose(drive.vov, [0.4, 0.4, -0.3], rtol=1e-12)
        np.testing.assert_allclose(drive.ion, [5e-5, -5e-5, 0.0], rtol=1e-12)

        self.assertIs(recompute.tables_for(tables, device.model)[0], tables.tables["pbti"])
        found = prefactors(device, tables, NMOS_CARD)
        self.assertTrue(np.all(found["interface"][:2] > 0) and found["interface"][2] == 0)
        self.assertTrue(found["hci"][0] > 0 and found["hci"][1] == 0 and found["hci"][2] == 0)

    def test_swapped_drain_and_source(self):
        tables = coefficients()
        for name, card in (("recompute_pulse.tsv", NMOS_CARD), ("recompute_pmos.tsv", PMOS_CARD)):
            device = recompute.read_waveform(CASES / name)[0]
            swapped = dataclasses.replace(device, vd=device.vs, vs=device.vd)
            plain = prefactors(device, tables, card)
            other = prefactors(swapped, tables, card)
            for component in recompute.COMPONENTS:
                self.assertTrue(np.any(plain[component] > 0), f"{name} {component}")
                np.testing.assert_array_equal(plain[component], other[component])
            self.assertEqual(stress_of(device, tables, card), stress_of(swapped, tables, card))

    def test_nand3_a_device_is_not_stressed(self):
        tables = coefficients()
        device = recompute.read_waveform(CASES / "recompute_nand3_a.tsv")[0]

        # the file labels as the kit does, the node between A and B as drain, and the swap labels it source
        swapped = dataclasses.replace(device, vd=device.vs, vs=device.vd)
        for labelled in (device, swapped):
            labelled_vgs = labelled.vg - labelled.vs
            self.assertTrue(np.all(np.abs(labelled_vgs) - np.abs(labelled.vth) > 0))
            found = stress_of(labelled, tables, NMOS_CARD)
            self.assertEqual(found.rate["interface"], 0.0)
            self.assertEqual(found.rate["oxide"], 0.0)
            self.assertEqual(found.duty, 0.0)


class Extrapolation(unittest.TestCase):
    def test_trapezoid_on_uneven_steps(self):
        time = [0.0, 1.0, 3.0]

        # (1 x (16 + 1) / 2 + 2 x (1 + 0) / 2) / 3 and (1 x (1 + 0) / 2) / 3
        self.assertAlmostEqual(recompute.stress_rate(time, [4.0, 1.0, 0.0], 0.5), 9.5 / 3, delta=1e-12)
        self.assertAlmostEqual(recompute.duty(time, [0.1, -0.1, -0.2]), 1 / 6, delta=1e-12)
        self.assertAlmostEqual(recompute.stress_rate(time, [0.09, 0.09, 0.09], 0.5), 0.09 ** 2, delta=1e-15)

    def test_recovery(self):
        nbti = coefficients().tables["nbti"]
        self.assertAlmostEqual(recompute.recovery(nbti, 0.02, 0.0), 0.9 * 0.02, delta=1e-15)
        small = recompute.recovery(nbti, 0.02, 0.2)
        large = recompute.recovery(nbti, 0.02, 0.6)
        self.assertLess(large, small)
        self.assertLess(small, recompute.recovery(nbti, 0.02, 0.0))

    def test_device_never_on_keeps_its_shift(self):
        tables = coefficients()
        nbti = tables.tables["nbti"]
        device = recompute.read_waveform(CASES / "recompute_pmos.tsv")[0]
        off = dataclasses.replace(device, vg=np.full(3, 0.7), vd=np.full(3, 0.7), ids=np.zeros(3))
        on_stress = stress_of(device, tables, PMOS_CARD)
        off_stress = stress_of(off, tables, PMOS_CARD)
        self.assertEqual(list(off_stress.rate.values()), [0.0, 0.0, 0.0])
        self.assertEqual(off_stress.duty, 0.0)

        age = 10 * 3.15576e7
        first_end = age * 1e-4
        shift = recompute.stepped([on_stress, off_stress], nbti, age, 1e-4)
        for component in recompute.COMPONENTS:
            expected = (on_stress.rate[component] * first_end) ** on_stress.exponent[component]
            self.assertGreater(expected, 0)
            self.assertLess(relative(shift.direct[component], expected), 1e-12)
        self.assertLess(relative(shift.applied["interface"], 0.9 * shift.direct["interface"] * math.exp(-0.5)), 1e-12)

    def test_stepped_equals_one_shot_under_fixed_stress(self):
        tables = coefficients()
        device = recompute.read_waveform(CASES / "recompute_pulse.tsv")[0]
        fixed = stress_of(device, tables, NMOS_CARD)
        self.assertTrue(all(rate > 0 for rate in fixed.rate.values()))
        self.assertTrue(0 < fixed.duty < 1)

        age = 10 * 3.15576e7
        pbti = tables.tables["pbti"]
        fresh = recompute.one_shot(fixed, pbti, age)
        aged = recompute.stepped([fixed] * 6, pbti, age, 1e-4)
        self.assertLess(relative(aged.total, fresh.total), 1e-3)


class BadInput(unittest.TestCase):
    def assertFailsNaming(self, call, *words):
        with self.assertRaises(recompute.RecomputeError) as caught:
            call()
        for word in words:
            self.assertIn(str(word), str(caught.exception))

    def test_garbled_waveform(self):
        path = CASES / "recompute_garbled.tsv"
        self.assertFailsNaming(lambda: recompute.read_waveform(path), path, "line 1")

    def test_missing_column(self):
        path = CASES / "recompute_missing_column.tsv"
        self.assertFailsNaming(lambda: recompute.read_waveform(path), path, "vth")

    def test_short_row(self):
        path = CASES / "recompute_short_row.tsv"
        self.assertFailsNaming(lambda: recompute.read_waveform(path), path, "line 4")

    def test_unparsed_number(self):
        path = CASES / "recompute_unparsed.tsv"
        self.assertFailsNaming(lambda: recompute.read_waveform(path), path, "line 5", "vg", "0.7V")

    def test_nan_in_waveform(self):
        path = CASES / "recompute_nan.tsv"
        self.assertFailsNaming(lambda: recompute.read_waveform(path), path, "line 3", "vth")

    def test_time_not_rising(self):
        path = CASES / "recompute_not_rising.tsv"
        self.assertFailsNaming(lambda: recompute.read_waveform(path), path, "line 5", "does not rise")

    def test_missing_coefficient_file(self):
        path = CASES / "recompute_absent.toml"
        self.assertFailsNaming(lambda: recompute.load_coefficients(path, CALIBRATION), path)

    def test_garbled_toml(self):
        path = CASES / "recompute_garbled.toml"
        self.assertFailsNaming(lambda: recompute.load_coefficients(path, CALIBRATION), path, "not valid TOML")

    def test_missing_coefficient_key(self):
        path = CASES / "recompute_missing_key.toml"
        with tempfile.TemporaryDirectory() as folder:
            calibration = with_digest(folder, path)
            self.assertFailsNaming(lambda: recompute.load_coefficients(path, calibration), path, "[pbti]", "NOT")

    def test_missing_calibration_key(self):
        path = CASES / "recompute_calibration_missing_key.toml"
        self.assertFailsNaming(lambda: recompute.load_coefficients(COEFFICIENTS, path), path, "[hci.pmos]", "THCI2")

    def test_card_reads_the_named_model(self):
        path = recompute.card_path(PDK)
        self.assertEqual(recompute.read_card(path, "nmos_rvt"), recompute.Card(eot=1.2e-9, epsrox=4.1))
        self.assertEqual(recompute.read_card(path, "pmos_rvt"), recompute.Card(eot=1e-9, epsrox=3.9))
        self.assertFailsNaming(lambda: recompute.read_card(path, "nmos_lvt"), path, "nmos_lvt", "eot")
        self.assertFailsNaming(lambda: recompute.read_card(path, "nmos_sram"), path, "nmos_sram")


# reference command on six synthetic steps, with prefactors set so the one-shot shift is 30 mV

STEP_VTH = (-0.300, -0.312, -0.321, -0.328, -0.333, -0.336)
HEADER = "device\tkit_name\tmodel\tnfin\ttime\tvd\tvg\tvs\tvb\tids\tvth\tweff\tleff"


def hand_reference():
    kt = BOLTZMANN * 298.15
    eps = 3.9 * EPS0
    age = 10 * 3.15576e7
    ends = [age * 1e-4 ** ((6 - k) / 5) for k in range(1, 7)]
    overdrives = [0.7 - abs(vth) for vth in STEP_VTH]

    # Vds is 0 under this stress, so Ed is Vov / eot
    def interface(vov):
        return math.exp(-0.08 / kt) * (eps * vov / 1e-9) ** 1.5 * math.exp(2.0e-9 * vov / 1e-9)

    def oxide(vov):
        return math.exp(-(5.0e7 + 1.2e10 / 298.15) / (vov / 1e-9))

    tit0 = 0.018 / 0.9 / (interface(overdrives[0]) * age ** 0.25)
    tot0 = 0.012 / 0.9 / (oxide(overdrives[0]) * age ** 0.2)

    # each step holds its own constant A, so dV = A (t_eq + dt)^n with t_eq = (dV / A)^(1/n)
    parts = []
    for prefactor, base, exponent in ((tit0, interface, 0.25), (tot0, oxide, 0.2)):
        shift = 0.0
        previous = 0.0
        for vov, end in zip(overdrives, ends):
            a = prefactor * base(vov)
            shift = a * ((shift / a) ** (1 / exponent) + end - previous) ** exponent
            previous = end
        parts.append(0.9 * shift)
    return tit0, tot0, parts


TIT0, TOT0, (INTERFACE, OXIDE) = hand_reference()
STEPPED = INTERFACE + OXIDE


def write_reference(folder, factor=1.0, bisected=STEPPED, steps=6, interface=INTERFACE, oxide=OXIDE,
                    digest_line=None, coefficients_path=COEFFICIENTS):
    stress = folder / "stress"
    stress.mkdir()
    for step in range(1, steps + 1):
        rows = [
            "\t".join(["N1", "M1", "pmos_rvt", "3"] + ["%.12e" % value for value in
                      (time, 0.7, 0.0, 0.7, 0.7, 0.0, STEP_VTH[step - 1], 7.05e-8, 2.1e-8)])
            for time in (0.0, 5e-10, 1e-9)
        ]
        text = f"# pmos_rvt under constant stress, step {step}\n{HEADER}\n" + "\n".join(rows) + "\n"
        (stress / f"ubage_pmos_rvt.{step}.tsv").write_text(text)

    # digest_line: the coefficients_sha256 line in place of the digest of coefficients_path, "" for none
    if digest_line is None:
        digest_line = f'coefficients_sha256 = "{digest_of(coefficients_path)}"'
    calibration = folder / "calibration.toml"
    calibration.write_text(
        f"[calibration]\n{digest_line}\n"
        f"bisected_shift = {bisected!r}\nscale = 0.05\none_shot_shift = 0.03\n"
        f"stepped_shift = {STEPPED!r}\nstepped_interface = {interface!r}\nstepped_oxide = {oxide!r}\n"
        "loss_at_bisected = 0.1\niii_zero = true\n\n"
        f"[nbti]\nTIT0 = {TIT0 * factor!r}\nTOT0 = {TOT0 * factor!r}\n\n"
        "[pbti]\nTIT0 = 1.0\nTOT0 = 1.5e-3\n\n"
        "[hci.nmos]\nTHCI1 = 1.0e-12\nTHCI2 = 4.0e-14\n\n"
        "[hci.pmos]\nTHCI1 = 3.0e-13\nTHCI2 = 1.2e-14\n"
    )
    return stress, calibration


def run_reference(stress, calibration, pdk_root=PDK, program=(sys.executable, str(SCRIPT)), extra=(),
                  coefficients_path=COEFFICIENTS):
    return subprocess.run(
        [*program, "reference", "--coefficients", str(coefficients_path), "--calibration", str(calibration),
         "--stress", str(stress), "--pdk-root", str(pdk_root), *extra],
        cwd=ROOT, capture_output=True, text=True,
    )


class Reference(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="recompute_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_with_bisected(self, bisected):
        return run_reference(*write_reference(self.folder, bisected=bisected))

    def test_known_prefactors_pass(self):
        result = run_reference(*write_reference(self.folder), program=(str(SCRIPT),))
        self.assertEqual(result.returncode, 0, result.stderr)
        one_shot = next(line for line in result.stdout.splitlines() if line.startswith("one-shot "))
        self.assertEqual(one_shot.split()[1], "3.000000e-02")
        stepped = next(line for line in result.stdout.splitlines() if line.startswith("stepped "))
        self.assertLess(relative(float(stepped.split()[1]), STEPPED), 1e-5)
        self.assertLess(STEPPED, 0.03)

    def test_doubled_prefactors_fail(self):
        result = run_reference(*write_reference(self.folder, factor=2.0))
        self.assertEqual(result.returncode, 1)
        for key in ("bisected_shift", "stepped_shift", "one_shot_shift"):
            self.assertIn(key, result.stderr)

    def test_limit_just_inside_above(self):
        self.assertEqual(self.run_with_bisected(STEPPED / 1.0099).returncode, 0)

    def test_limit_just_past_above(self):
        result = self.run_with_bisected(STEPPED / 1.0101)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, r"\+1\.0\d\d % off bisected_shift")

    def test_limit_just_inside_below(self):
        self.assertEqual(self.run_with_bisected(STEPPED / 0.9901).returncode, 0)

    def test_limit_just_past_below(self):
        result = self.run_with_bisected(STEPPED / 0.9899)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, r"-1\.0\d\d % off bisected_shift")

    def test_parts_just_inside_and_past_the_limit(self):
        for key, part in (("stepped_interface", INTERFACE), ("stepped_oxide", OXIDE)):
            for factor, passes in ((1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)):
                shutil.rmtree(self.folder)
                self.folder.mkdir()
                parts = {"interface": INTERFACE, "oxide": OXIDE, key.split("_")[1]: part / factor}
                result = run_reference(*write_reference(self.folder, **parts))
                self.assertEqual(result.returncode, 0 if passes else 1, f"{key} {factor}: {result.stderr}")
                if not passes:
                    sign = "+" if factor > 1 else "-"
                    self.assertRegex(result.stderr, rf"stepped {key.split('_')[1]} part \S+ V is \{sign}1\.0\d\d % "
                                                    rf"off {key}")
                    self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)

    def test_parts_swapped_fail(self):
        self.assertNotAlmostEqual(INTERFACE / OXIDE, 1.0, delta=0.05)
        result = run_reference(*write_reference(self.folder, interface=OXIDE, oxide=INTERFACE))
        self.assertEqual(result.returncode, 1)
        self.assertIn("off stepped_interface", result.stderr)
        self.assertIn("off stepped_oxide", result.stderr)

    def test_parts_in_the_summary(self):
        summary = self.folder / "summary.json"
        result = run_reference(*write_reference(self.folder), extra=("--summary", str(summary)))
        self.assertEqual(result.returncode, 0, result.stderr)
        checks = {check["key"]: check for check in json.loads(summary.read_text())["checks"]}
        self.assertEqual(sorted(checks), sorted(recompute.TARGETS))
        self.assertEqual(checks["stepped_interface"]["target"], INTERFACE)
        self.assertLess(relative(checks["stepped_oxide"]["value"], OXIDE), 1e-5)
        self.assertTrue(all(check["passed"] for check in checks.values()))

    def test_missing_or_garbled_part_fails(self):
        stress, calibration = write_reference(self.folder)
        text = calibration.read_text()
        for old, new, words in (
            (f"stepped_oxide = {OXIDE!r}\n", "", ("[calibration] has no key stepped_oxide",)),
            (f"stepped_interface = {INTERFACE!r}", 'stepped_interface = "18 mV"', ("stepped_interface",
                                                                                  "not a finite number")),
            (f"stepped_interface = {INTERFACE!r}", "stepped_interface = 0.0", ("stepped_interface",
                                                                              "not above zero")),
        ):
            calibration.write_text(text.replace(old, new))
            result = run_reference(stress, calibration)
            self.assertEqual(result.returncode, 1)
            for word in (str(calibration), *words):
                self.assertIn(word, result.stderr)

    def test_missing_step_fails(self):
        stress, calibration = write_reference(self.folder, steps=5)
        result = run_reference(stress, calibration)
        self.assertEqual(result.returncode, 1)
        self.assertIn(str(stress / "ubage_pmos_rvt.6.tsv"), result.stderr)

    def test_kit_root_without_asap7_fails(self):
        stress, calibration = write_reference(self.folder)
        models = self.folder / "pdk" / "nokit" / "models" / "ngspice"
        models.mkdir(parents=True)
        shutil.copy(recompute.card_path(PDK), models / "7nm_TT.pm")
        result = run_reference(stress, calibration, pdk_root=self.folder / "pdk")
        self.assertEqual(result.returncode, 1)
        self.assertIn(str(self.folder / "pdk" / "asap7" / "models" / "ngspice" / "7nm_TT.pm"), result.stderr)


class Digest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="recompute_digest_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assertRefused(self, result, calibration, coefficients_path, *words):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        for word in (str(calibration), str(coefficients_path), "run ubage calibrate for this set", *words):
            self.assertIn(word, result.stderr)

    def changed_coefficients(self, old, new):
        text = COEFFICIENTS.read_text()
        self.assertEqual(text.count(old), 1)
        path = self.folder / "coefficients.toml"
        path.write_text(text.replace(old, new))
        return path

    def test_fixture_digest_is_that_of_the_fixture_coefficients(self):
        document = recompute.load_toml(CALIBRATION)
        self.assertEqual(document["calibration"]["coefficients_sha256"], digest_of(COEFFICIENTS))

    def test_other_coefficient_set_is_refused(self):
        # the calibration of the fixture set, read with a copy whose PBTI NIT was changed
        stress, calibration = write_reference(self.folder)
        other = self.changed_coefficients("NIT = 0.22\n", "NIT = 0.24\n")
        result = run_reference(stress, calibration, coefficients_path=other)
        self.assertRefused(result, calibration, other,
                           f"{calibration} was made from a coefficient set with SHA-256 {digest_of(COEFFICIENTS)}, "
                           f"and {other} has {digest_of(other)}")
        self.assertEqual(result.stdout, "")

    def test_changed_comment_is_refused(self):
        stress, calibration = write_reference(self.folder)
        other = self.changed_coefficients("[reference]\n", "[reference]\n# same values\n")
        self.assertEqual(recompute.load_toml(other), recompute.load_toml(COEFFICIENTS))
        self.assertRefused(run_reference(stress, calibration, coefficients_path=other), calibration, other,
                           digest_of(other))

    def test_missing_digest_is_refused(self):
        stress, calibration = write_reference(self.folder, digest_line="")
        self.assertRefused(run_reference(stress, calibration), calibration, COEFFICIENTS,
                           "has no [calibration] coefficients_sha256", digest_of(COEFFICIENTS))

    def test_missing_calibration_table_is_refused(self):
        path = self.folder / "calibration.toml"
        path.write_text(CALIBRATION.read_text().replace("[calibration]", "[calibrated]"))
        with self.assertRaises(recompute.RecomputeError) as caught:
            recompute.load_coefficients(COEFFICIENTS, path)
        self.assertIn(f"{path} has no [calibration] coefficients_sha256", str(caught.exception))

    def test_garbled_digests_are_refused(self):
        digest = digest_of(COEFFICIENTS)
        for value in (f'"{digest.upper()}"', f'"{digest[:-1]}"', f'"{digest}0"', f'"{digest[:-1]}g"', '""', "5",
                      f'["{digest}"]'):
            shutil.rmtree(self.folder)
            self.folder.mkdir()
            stress, calibration = write_reference(self.folder, digest_line=f"coefficients_sha256 = {value}")
            self.assertRefused(run_reference(stress, calibration), calibration, COEFFICIENTS,
                               "coefficients_sha256", "is not 64 lowercase hex digits", digest)

    def test_missing_calibration_file_fails(self):
        path = self.folder / "calibration.toml"
        with self.assertRaisesRegex(recompute.RecomputeError, f"cannot read {path}"):
            recompute.load_coefficients(COEFFICIENTS, path)

    def test_garbled_calibration_fails(self):
        path = with_digest(self.folder, COEFFICIENTS, line="coefficients_sha256 = 3f5a")
        with self.assertRaisesRegex(recompute.RecomputeError, f"{path} is not valid TOML"):
            recompute.load_coefficients(COEFFICIENTS, path)

    def test_cells_command_refuses_too(self):
        aged_folder = self.folder / "cell"
        aged_folder.mkdir()
        write_cell(aged_folder)
        calibration = with_digest(self.folder, COEFFICIENTS, line="")
        summary = self.folder / "summary.json"
        result = run_cells(aged_folder, "--summary", str(summary), calibration=calibration)
        self.assertRefused(result, calibration, COEFFICIENTS, "has no [calibration] coefficients_sha256")
        self.assertEqual(result.stdout, "")
        self.assertIs(json.loads(summary.read_text())["passed"], False)

    def test_committed_calibration_is_of_the_committed_coefficients(self):
        recompute.load_coefficients(ROOT / "aging" / "coefficients.toml", ROOT / "aging" / "calibration.toml")


# cells command on a made-up inverter, N0 (M0, nmos_rvt, 3 fins) and N1 (M1, pmos_rvt, 2 fins)

CELL = "TESTINVx1_ASAP7_75t_R"
WORKLOAD = CASES / "recompute_cells_workload.toml"
DEVICE_LINES = {
    "N0": "N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3",
    "N1": "N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2",
}
LABELS = {"N0": "N0 (M0, nmos_rvt)", "N1": "N1 (M1, pmos_rvt)"}


def rust_e(value):
    # Rust's {:.6e}: no plus sign and no leading zero in the exponent
    mantissa, exponent = f"{value:.6e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def stand_in_loss(shift):
    # a stand-in for the Idsat loss that ubage simulates and these tests do not
    return rust_e(3.0 * shift)


def cell_workload():
    return recompute.load_workload(WORKLOAD)


def write_stress_waveforms(stress, cell=CELL, steps=6):
    for view in recompute.VIEWS[:3]:
        (stress / view).mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "recompute_cells_fresh.tsv", stress / "tt_eol_vth" / f"{cell}.1.tsv")
    shutil.copy(CASES / "recompute_cells_fresh.tsv", stress / "tt_eol_step" / f"{cell}.1.tsv")
    for step in range(2, steps + 1):
        shutil.copy(CASES / f"recompute_cells_step{step}.tsv", stress / "tt_eol_step" / f"{cell}.{step}.tsv")
    shutil.copy(CASES / "recompute_cells_dc.tsv", stress / "tt_eol_dc" / f"{cell}.1.tsv")


def recomputed(stress, cell=CELL):
    return recompute.recompute_cell(cell, stress, coefficients(), cell_workload(), {}, PDK)[0]


def view_stress(item, view):
    if view == "tt_eol_step":
        return item.last.duty, item.last.rate
    if view == "tt_eol_dc":
        return item.dc.duty, dict(item.dc.rate, hci=item.fresh.rate["hci"])
    return item.fresh.duty, item.fresh.rate


def view_result(item, view):
    if view == "tt_eol_step":
        return item.steps[-1]
    if view == "tt_eol_dc":
        return item.method3
    return item.one_shot


def table_text(aged, view, cell=CELL, shifts=None, duties=None, parts=None):
    # shifts and duties: device name to a value written at full precision in place of the recomputed one, and
    # parts: device name to such values of its interface and oxide columns
    lines = [f"# {cell} shifts of {view}", "\t".join(recompute.TABLE_COLUMNS)]
    for name, item in aged.items():
        device = item.device
        duty, rate = view_stress(item, view)
        if duties and name in duties:
            duty = duties[name]
        result = view_result(item, view)
        bti = result.direct["interface"] + result.direct["oxide"]
        recovery = (result.applied["interface"] + result.applied["oxide"]) / bti
        if shifts and name in shifts:
            shift = repr(shifts[name])
            value = repr(-shifts[name])
        else:
            shift = rust_e(result.total)
            value = rust_e(-result.total)
        loss = stand_in_loss(float(shift))
        knob = "delvtrand"
        if view == "tt_eol_ids":
            knob, value = "ids0mult", rust_e(1.0 - float(loss))
        numbers = [rust_e(number) for number in (duty, rate["interface"], rate["oxide"], rate["hci"],
                                                 result.direct["interface"], result.direct["oxide"],
                                                 result.direct["hci"], recovery)]
        for index, component in ((4, "interface"), (5, "oxide")):
            if parts and component in parts.get(name, {}):
                numbers[index] = repr(parts[name][component])
        lines.append("\t".join([name, device.kit_name, device.model, str(device.nfin), *numbers, shift, loss, knob,
                                value]))
    return "\n".join(lines) + "\n"


def netlist_text(title, knobs, cell=CELL):
    # knobs: device name to its knob text; N1 carries it on a continuation line
    lines = [f"* {cell} {title}", f".subckt PM_{cell}%Y vss 3 1", "c1 1 vss 0.00189f", "r1 3 1 0.268519", ".ends", "",
             f".subckt {cell} VSS VDD A Y"]
    for name, body in DEVICE_LINES.items():
        if name not in knobs:
            lines.append(f"{name} {body}")
        elif name == "N1":
            lines.extend([f"{name} {body}", f"+ {knobs[name]}"])
        else:
            lines.append(f"{name} {body} {knobs[name]}")
    lines.extend([f"x_PM_{cell}%Y vss Y N_M1_d N_Y_1 PM_{cell}%Y", "cc_1 N_Y_1 N_M0_g 0.0170139f", ".ends"])
    return "\n".join(lines) + "\n"


def delvtrand(shifts):
    return {name: f"delvtrand={rust_e(-shift)}" for name, shift in shifts.items()}


def clean_netlists(aged, cell=CELL):
    netlists = {}
    for view in ("tt_eol_vth", "tt_eol_step", "tt_eol_dc"):
        shifts = {name: recompute.view_shift(item, view) for name, item in aged.items()}
        netlists[view] = netlist_text(f"aged netlist of {view}", delvtrand(shifts), cell)
    losses = {name: stand_in_loss(item.one_shot.total) for name, item in aged.items()}
    netlists["tt_eol_ids"] = netlist_text(
        "aged netlist of tt_eol_ids", {name: f"ids0mult={rust_e(1.0 - float(loss))}" for name, loss in losses.items()},
        cell)
    return netlists


def step_netlist(aged, step, cell=CELL):
    if step == 1:
        return netlist_text("step 1, fresh", {}, cell)
    return netlist_text(f"step {step}", delvtrand({name: item.steps[step - 2].total for name, item in aged.items()}),
                        cell)


def write_cell(folder, cell=CELL):
    stress = folder / "stress"
    write_stress_waveforms(stress, cell)
    aged = recomputed(stress, cell)
    for step in range(1, 7):
        (stress / "tt_eol_step" / f"{cell}.{step}.sp").write_text(step_netlist(aged, step, cell))
    for view, text in clean_netlists(aged, cell).items():
        (folder / "netlists" / view).mkdir(parents=True, exist_ok=True)
        (folder / "netlists" / view / f"{cell}.sp").write_text(text)
        (folder / "shifts" / view).mkdir(parents=True, exist_ok=True)
        (folder / "shifts" / view / f"{cell}.tsv").write_text(table_text(aged, view, cell))
    return aged


def run_cells(folder, *extra, workload=WORKLOAD, calibration=CALIBRATION):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "cells", "--coefficients", str(COEFFICIENTS), "--calibration", str(calibration),
         "--workload", str(workload), "--stress", str(folder / "stress"), "--shifts", str(folder / "shifts"),
         "--netlists", str(folder / "netlists"), "--pdk-root", str(PDK), *extra],
        cwd=ROOT, capture_output=True, text=True,
    )


def knob_values(path, cell=CELL):
    return {device.name: device.parameters for device in recompute.read_netlist(path, cell)}


class Cells(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="recompute_cells_"))
        self.aged = write_cell(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self, view):
        return self.folder / "shifts" / view / f"{CELL}.tsv"

    def netlist(self, view):
        return self.folder / "netlists" / view / f"{CELL}.sp"

    def step(self, step):
        return self.folder / "stress" / "tt_eol_step" / f"{CELL}.{step}.sp"

    def assertFails(self, result, *words):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        for word in words:
            self.assertIn(str(word), result.stderr)

    def failure_lines(self, result):
        prefix = "recompute_shifts: "
        lines = result.stderr.splitlines()
        self.assertTrue(all(line.startswith(prefix) for line in lines), result.stderr)
        return [line[len(prefix):] for line in lines]

    def device_lines(self, result, view):
        return [line for line in self.failure_lines(result) if line.startswith(f"{CELL} N")
                and f") {view}: " in line]

    def test_clean_cell_passes(self):
        summary = self.folder / "summary.json"
        result = run_cells(self.folder, "--summary", str(summary))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        lines = result.stdout.splitlines()
        self.assertEqual([line.split(":")[0] for line in lines], [f"{CELL} {view}" for view in recompute.VIEWS])
        for line in lines:
            self.assertIn("2 devices within the limit", line)
        self.assertIn("7 netlists checked", lines[1])

        found = json.loads(summary.read_text())
        self.assertIs(found["passed"], True)
        cell = found["cells"][CELL]
        self.assertIs(cell["passed"], True)
        self.assertEqual(cell["netlists_checked"], 4 + 6)
        self.assertEqual(sorted(cell["views"]), sorted(recompute.VIEWS))
        for view in cell["views"].values():
            self.assertEqual((view["devices"], view["stressed"], view["failed"]), (2, 2, []))
            self.assertIn(view["worst_device"], ("N0", "N1"))
            self.assertLess(abs(view["worst_mv"]), 1e-3)

    def test_fixture_devices_straddle_one_millivolt(self):
        # N0 is measured against the 0.01 mV floor in every view and N1 against 1 %
        for view in recompute.VIEWS:
            self.assertLess(recompute.view_shift(self.aged["N0"], view), 1e-3)
            self.assertGreater(recompute.view_shift(self.aged["N0"], view), 5e-5)
            self.assertGreater(recompute.view_shift(self.aged["N1"], view), 1e-2)

    def test_cells_named_comma_separated_or_repeated(self):
        other = "TESTINVx2_ASAP7_75t_R"
        write_cell(self.folder, other)
        for extra in (["--cells", f"{CELL},{other}"], ["--cells", CELL, "--cells", other], []):
            result = run_cells(self.folder, *extra)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(len(result.stdout.splitlines()), 8, extra)
            self.assertIn(other, result.stdout)
        result = run_cells(self.folder, "--cells", other)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn(CELL, result.stdout)

    def test_no_tables_fails(self):
        shutil.rmtree(self.folder / "shifts" / "tt_eol_step")
        result = run_cells(self.folder)
        self.assertFails(result, self.folder / "shifts" / "tt_eol_step", "no shift table")

    def test_unknown_cell_fails(self):
        result = run_cells(self.folder, "--cells", "NOSUCHx1_ASAP7_75t_R")
        self.assertFails(result, "NOSUCHx1_ASAP7_75t_R: cannot read",
                         self.folder / "stress" / "tt_eol_vth" / "NOSUCHx1_ASAP7_75t_R.1.tsv")

    def test_workload_missing_key_fails(self):
        path = CASES / "recompute_cells_workload_no_age.toml"
        summary = self.folder / "summary.json"
        self.assertFails(run_cells(self.folder, "--summary", str(summary), workload=path), path, "age_years")
        self.assertIs(json.loads(summary.read_text())["passed"], False)

    def test_workload_garbled_key_fails(self):
        path = CASES / "recompute_cells_workload_garbled.toml"
        self.assertFails(run_cells(self.folder, workload=path), path, "temperature")

    # netlists

    def test_pmos_with_its_neighbours_shift_fails(self):
        case = CASES / "recompute_cells_neighbour.sp"
        clean = knob_values(self.netlist("tt_eol_vth"))
        bad = knob_values(case)
        self.assertEqual(bad["N1"]["delvtrand"], clean["N0"]["delvtrand"])
        self.assertEqual(bad["N0"], clean["N0"])
        shutil.copy(case, self.netlist("tt_eol_vth"))

        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N1 (M1, pmos_rvt) tt_eol_vth: netlist {self.netlist('tt_eol_vth')} line")
        self.assertEqual(len(self.device_lines(result, "tt_eol_vth")), 1)
        self.assertIn(f"{CELL} tt_eol_vth: 0 of 2 stressed devices past the limit", self.failure_lines(result))

    def test_flipped_sign_fails(self):
        case = CASES / "recompute_cells_sign.sp"
        clean = knob_values(self.netlist("tt_eol_vth"))
        bad = knob_values(case)
        self.assertEqual(float(bad["N1"]["delvtrand"][0]), -float(clean["N1"]["delvtrand"][0]))
        self.assertLess(float(clean["N1"]["delvtrand"][0]), 0)
        self.assertEqual(bad["N0"], clean["N0"])
        shutil.copy(case, self.netlist("tt_eol_vth"))

        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N1 (M1, pmos_rvt) tt_eol_vth: netlist {self.netlist('tt_eol_vth')} line",
                         "is positive")
        self.assertEqual(len(self.device_lines(result, "tt_eol_vth")), 1)

    def test_flipped_sign_below_one_millivolt_fails(self):
        text = self.netlist("tt_eol_dc").read_text()
        value = rust_e(-self.aged["N0"].method3.total)
        self.assertIn(f"delvtrand={value}", text)
        self.netlist("tt_eol_dc").write_text(text.replace(f"delvtrand={value}", f"delvtrand={value[1:]}"))
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N0 (M0, nmos_rvt) tt_eol_dc: netlist", "is positive")

    def test_step_netlist_with_its_own_steps_shift_fails(self):
        case = CASES / "recompute_cells_step3_own.sp"
        for name, parameters in knob_values(case).items():
            self.assertEqual(parameters["delvtrand"], [rust_e(-self.aged[name].steps[2].total)])
        shutil.copy(case, self.step(3))

        result = run_cells(self.folder)
        for label in LABELS.values():
            self.assertFails(result, f"{CELL} {label} tt_eol_step: netlist {self.step(3)} line",
                             "after step 2")
        self.assertEqual(len(self.device_lines(result, "tt_eol_step")), 2)

    def test_step_netlist_one_with_delvtrand_fails(self):
        case = CASES / "recompute_cells_step1_knob.sp"
        shutil.copy(case, self.step(1))
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N1 (M1, pmos_rvt) tt_eol_step: netlist {self.step(1)} line",
                         "carries no knob")
        self.assertEqual(len(self.device_lines(result, "tt_eol_step")), 1)

    def test_step_netlist_without_delvtrand_fails(self):
        self.step(4).write_text(step_netlist(self.aged, 1))
        result = run_cells(self.folder)
        for label in LABELS.values():
            self.assertFails(result, f"{CELL} {label} tt_eol_step: netlist {self.step(4)} line", "no knob")

    def test_keys_in_any_case_pass(self):
        path = self.netlist("tt_eol_vth")
        path.write_text(path.read_text().replace("delvtrand=", "DELVTRAND = ").replace("nfin=", "NFin="))
        self.assertEqual(run_cells(self.folder).returncode, 0)

    def test_device_lines_outside_the_cell_do_not_count(self):
        path = self.netlist("tt_eol_vth")
        path.write_text(path.read_text().replace("c1 1 vss 0.00189f", "c1 1 vss 0.00189f\nN7 1 2 3 4 nmos_rvt nfin=1")
                        + "N8 1 2 3 4 nmos_rvt nfin=1\n")
        self.assertEqual(run_cells(self.folder).returncode, 0)

    def test_missing_netlist_fails(self):
        self.netlist("tt_eol_ids").unlink()
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} tt_eol_ids: cannot read {self.netlist('tt_eol_ids')}")

    def test_missing_step_netlist_fails(self):
        self.step(6).unlink()
        self.assertFails(run_cells(self.folder), f"{CELL} tt_eol_step: cannot read {self.step(6)}")

    def test_device_missing_from_netlist_fails(self):
        shutil.copy(CASES / "recompute_cells_netlist_missing.sp", self.netlist("tt_eol_dc"))
        result = run_cells(self.folder)
        self.assertFails(result,
                         f"{CELL} N0 (M0, nmos_rvt) tt_eol_dc: missing from netlist {self.netlist('tt_eol_dc')}")
        self.assertEqual(len(self.device_lines(result, "tt_eol_dc")), 1)

    def test_extra_device_in_netlist_fails(self):
        shutil.copy(CASES / "recompute_cells_netlist_extra.sp", self.netlist("tt_eol_step"))
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N2 (no kit name, nmos_rvt) tt_eol_step: netlist "
                                 f"{self.netlist('tt_eol_step')} line", "not in the waveform")
        self.assertEqual(len(self.device_lines(result, "tt_eol_step")), 1)

    def test_no_knob_and_two_knobs_fail(self):
        shutil.copy(CASES / "recompute_cells_knobs.sp", self.netlist("tt_eol_ids"))
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N0 (M0, nmos_rvt) tt_eol_ids: netlist", "no knob",
                         f"{CELL} N1 (M1, pmos_rvt) tt_eol_ids: netlist", "2 knobs")

    def test_ids0mult_off_the_table_loss_fails(self):
        text = self.netlist("tt_eol_ids").read_text()
        value = knob_values(self.netlist("tt_eol_ids"))["N1"]["ids0mult"][0]
        self.netlist("tt_eol_ids").write_text(text.replace(f"ids0mult={value}", f"ids0mult={float(value) + 2e-6!r}"))
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N1 (M1, pmos_rvt) tt_eol_ids: netlist", "1 - idsat_loss")

    def write_n0_ids0mult(self, loss, value, knob="ids0mult", netlist_value=None):
        # the table row of N0 with this loss, knob and value, and its netlist line with netlist_value or value
        text = self.netlist("tt_eol_ids").read_text()
        clean = knob_values(self.netlist("tt_eol_ids"))["N0"]["ids0mult"][0]
        written = netlist_value if netlist_value is not None else value
        self.netlist("tt_eol_ids").write_text(text.replace(f"ids0mult={clean}", f"ids0mult={written}"))
        table = self.table("tt_eol_ids")
        lines = table.read_text().splitlines()
        fields = lines[2].split("\t")
        self.assertEqual(fields[0], "N0")
        fields[13:] = [loss, knob, value]
        lines[2] = "\t".join(fields)
        table.write_text("\n".join(lines) + "\n")
        return table

    def test_ids0mult_of_one_passes_where_the_loss_rounds_away(self):
        for loss in ("0.000000e0", "4.9e-7", "-4.9e-7"):
            self.write_n0_ids0mult(loss, "1.000000e0")
            result = run_cells(self.folder)
            self.assertEqual(result.returncode, 0, f"{loss}: {result.stderr}")

    def test_ids0mult_of_one_on_a_stressed_device_fails(self):
        for loss in ("5.1e-7", "-5.1e-7"):
            table = self.write_n0_ids0mult(loss, "1.000000e0")
            result = run_cells(self.folder)
            self.assertFails(result, f"{CELL} N0 (M0, nmos_rvt) tt_eol_ids: table {table} line 3: ids0mult "
                                     "1.000000e+00 is not below 1 where the recomputed shift is",
                             f"and idsat_loss {float(loss):.3e} is not under 5e-07",
                             f"{CELL} N0 (M0, nmos_rvt) tt_eol_ids: netlist", "is not below 1")

    def test_ids0mult_above_one_fails_where_the_loss_rounds_away(self):
        # 1.0000005 is within 1e-6 of 1 - 4.9e-7, so the sign check alone catches it
        table = self.write_n0_ids0mult("4.9e-7", "1.0000005")
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N0 (M0, nmos_rvt) tt_eol_ids: table {table} line 3: ids0mult 1.0000005 "
                                 "is above 1", f"{CELL} N0 (M0, nmos_rvt) tt_eol_ids: netlist")

    def test_wrong_knob_fails_where_the_loss_rounds_away(self):
        table = self.write_n0_ids0mult("4.9e-7", "1.000000e0", netlist_value="9.990000e-1")
        self.assertFails(run_cells(self.folder), f"{CELL} N0 (M0, nmos_rvt) tt_eol_ids: netlist",
                         "ids0mult 9.990000e-01 against 9.999995e-01 = 1 - idsat_loss")

        table = self.write_n0_ids0mult("4.9e-7", "9.990000e-1", netlist_value="1.000000e0")
        self.assertFails(run_cells(self.folder), f"{CELL} N0 (M0, nmos_rvt) tt_eol_ids: table {table} line 3: "
                                                 "ids0mult 9.990000e-01 against 9.999995e-01 = 1 - idsat_loss")

        table = self.write_n0_ids0mult("4.9e-7", "1.000000e0", knob="delvtrand")
        self.assertFails(run_cells(self.folder), f"{CELL} N0 (M0, nmos_rvt) tt_eol_ids: table {table} line 3: "
                                                 "knob delvtrand where ids0mult is expected")

    # shift tables

    def run_with_table_shift(self, view, name, shift):
        self.table(view).write_text(table_text(self.aged, view, shifts={name: shift}))
        return run_cells(self.folder)

    def test_table_percent_limit(self):
        shift = self.aged["N1"].one_shot.total
        for factor, passes in ((1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)):
            result = self.run_with_table_shift("tt_eol_vth", "N1", shift * factor)
            self.assertEqual(result.returncode, 0 if passes else 1, f"{factor}: {result.stderr}")
            if not passes:
                self.assertRegex(result.stderr, rf"{CELL} N1 \(M1, pmos_rvt\) tt_eol_vth: table shift "
                                                rf"\S+ V against \S+ V recomputed, [+-]1\.010 %, past the 1 % limit")

    def test_table_duty_limit(self):
        duty = self.aged["N1"].last.duty
        for offset, passes in ((0.9e-6, True), (1.1e-6, False), (-0.9e-6, True), (-1.1e-6, False)):
            self.table("tt_eol_step").write_text(table_text(self.aged, "tt_eol_step", duties={"N1": duty + offset}))
            result = run_cells(self.folder)
            self.assertEqual(result.returncode, 0 if passes else 1, f"{offset}: {result.stderr}")
            if not passes:
                self.assertIn(f"{CELL} N1 (M1, pmos_rvt) tt_eol_step: table duty", result.stderr)

    def test_table_floor_limit(self):
        shift = self.aged["N0"].steps[-1].total
        for offset, passes in ((0.99e-5, True), (1.01e-5, False), (-0.99e-5, True), (-1.01e-5, False)):
            result = self.run_with_table_shift("tt_eol_step", "N0", shift + offset)
            self.assertEqual(result.returncode, 0 if passes else 1, f"{offset}: {result.stderr}")
            if not passes:
                self.assertRegex(result.stderr, rf"{CELL} N0 \(M0, nmos_rvt\) tt_eol_step: table shift "
                                                rf"\S+ V against \S+ V recomputed, [+-]0\.0101 mV, past the 0\.01 mV "
                                                rf"limit")

    def run_with_table_part(self, view, name, component, value):
        self.table(view).write_text(table_text(self.aged, view, parts={name: {component: value}}))
        return run_cells(self.folder)

    def test_table_interface_and_oxide_percent_limit(self):
        for component in ("interface", "oxide"):
            value = self.aged["N1"].steps[-1].direct[component]
            self.assertGreater(value, 1e-3)
            for factor, passes in ((1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)):
                result = self.run_with_table_part("tt_eol_step", "N1", component, value * factor)
                self.assertEqual(result.returncode, 0 if passes else 1, f"{component} {factor}: {result.stderr}")
                if not passes:
                    self.assertRegex(result.stderr, rf"{CELL} N1 \(M1, pmos_rvt\) tt_eol_step: table {component} "
                                                    rf"\S+ V against \S+ V recomputed, [+-]1\.010 %, past the 1 % "
                                                    rf"limit")
                    self.assertIn(f"{CELL} tt_eol_step: 1 of 2 stressed devices past the limit", result.stderr)

    def test_table_interface_and_oxide_floor_limit(self):
        for component in ("interface", "oxide"):
            value = self.aged["N0"].method3.direct[component]
            self.assertLess(value, 1e-3)
            for offset, passes in ((0.99e-5, True), (1.01e-5, False), (-0.99e-5, True), (-1.01e-5, False)):
                result = self.run_with_table_part("tt_eol_dc", "N0", component, value + offset)
                self.assertEqual(result.returncode, 0 if passes else 1, f"{component} {offset}: {result.stderr}")
                if not passes:
                    self.assertRegex(result.stderr, rf"{CELL} N0 \(M0, nmos_rvt\) tt_eol_dc: table {component} "
                                                    rf"\S+ V against \S+ V recomputed, [+-]0\.0101 mV, past the "
                                                    rf"0\.01 mV limit")

    def test_table_interface_and_oxide_of_every_view(self):
        # each view's columns come from its own extrapolation, so a value of another view fails
        for view in recompute.VIEWS:
            for component in ("interface", "oxide"):
                value = recompute.view_result(self.aged["N1"], view).direct[component]
                result = self.run_with_table_part(view, "N1", component, value * 1.02)
                self.assertFails(result, f"{CELL} N1 (M1, pmos_rvt) {view}: table {component}")
            self.table(view).write_text(table_text(self.aged, view))

    def test_table_interface_and_oxide_swapped_fail(self):
        direct = self.aged["N1"].one_shot.direct
        swapped = {"interface": direct["oxide"], "oxide": direct["interface"]}
        self.table("tt_eol_vth").write_text(table_text(self.aged, "tt_eol_vth", parts={"N1": swapped}))
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N1 (M1, pmos_rvt) tt_eol_vth: table interface",
                         f"{CELL} N1 (M1, pmos_rvt) tt_eol_vth: table oxide")

    def test_count_of_stressed_devices_past_the_limit(self):
        shifts = {name: 1.05 * item.one_shot.total for name, item in self.aged.items()}
        self.table("tt_eol_vth").write_text(table_text(self.aged, "tt_eol_vth", shifts={"N1": shifts["N1"]}))
        summary = self.folder / "summary.json"
        result = run_cells(self.folder, "--summary", str(summary))
        lines = self.failure_lines(result)
        self.assertEqual(lines[-1], f"{CELL} tt_eol_vth: 1 of 2 stressed devices past the limit")
        self.assertEqual(len(lines), 2)
        found = json.loads(summary.read_text())
        self.assertIs(found["passed"], False)
        view = found["cells"][CELL]["views"]["tt_eol_vth"]
        self.assertEqual(view["failed"], ["N1"])
        self.assertEqual(view["worst_device"], "N1")
        self.assertAlmostEqual(view["worst_pct"], 5.0, delta=1e-9)
        self.assertAlmostEqual(view["worst_mv"], 50.0 * self.aged["N1"].one_shot.total, delta=1e-9)
        self.assertEqual(found["cells"][CELL]["views"]["tt_eol_dc"]["failed"], [])

        self.table("tt_eol_vth").write_text(table_text(self.aged, "tt_eol_vth", shifts=shifts))
        lines = self.failure_lines(run_cells(self.folder))
        self.assertEqual(lines[-1], f"{CELL} tt_eol_vth: 2 of 2 stressed devices past the limit")
        self.assertEqual(len(lines), 3)

    def test_table_value_not_minus_the_shift_fails(self):
        text = table_text(self.aged, "tt_eol_dc")
        value = rust_e(-self.aged["N1"].method3.total)
        self.table("tt_eol_dc").write_text(text.replace(f"delvtrand\t{value}", f"delvtrand\t{value[1:]}"))
        self.assertFails(run_cells(self.folder), f"{CELL} N1 (M1, pmos_rvt) tt_eol_dc: table {self.table('tt_eol_dc')} "
                                                 "line 4: value", "minus the table shift")

    def test_missing_table_fails(self):
        self.table("tt_eol_dc").unlink()
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} tt_eol_dc: cannot read {self.table('tt_eol_dc')}",
                         f"{CELL} tt_eol_dc: 2 of 2 stressed devices past the limit")

    def test_device_missing_from_table_fails(self):
        shutil.copy(CASES / "recompute_cells_table_missing.tsv", self.table("tt_eol_vth"))
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N0 (M0, nmos_rvt) tt_eol_vth: missing from table {self.table('tt_eol_vth')}",
                         f"{CELL} tt_eol_vth: 1 of 2 stressed devices past the limit")
        self.assertEqual(len(self.device_lines(result, "tt_eol_vth")), 1)

    def test_extra_device_in_table_fails(self):
        shutil.copy(CASES / "recompute_cells_table_extra.tsv", self.table("tt_eol_ids"))
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N2 (M2, nmos_rvt) tt_eol_ids: in table {self.table('tt_eol_ids')} line 5",
                         "not in the waveform")
        self.assertEqual(len(self.device_lines(result, "tt_eol_ids")), 1)

    def test_devices_in_another_order_pass(self):
        lines = self.table("tt_eol_step").read_text().splitlines()
        self.table("tt_eol_step").write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
        self.assertEqual(run_cells(self.folder).returncode, 0)

    def test_garbled_tables_fail_naming_file_and_line(self):
        path = self.table("tt_eol_vth")
        lines = path.read_text().splitlines()
        cases = (
            (1, lines[1].replace("\trecovery", ""), "the header on line 2"),
            (1, lines[1].replace("shift", "Shift"), "the header on line 2"),
            (3, lines[3].replace("\tdelvtrand\t", "\tdelvtrand\tminus "), "line 4: value 'minus "),
            (2, "\t".join(lines[2].split("\t")[:9]), "line 3 has 9 fields"),
        )
        for index, text, where in cases:
            path.write_text("\n".join(lines[:index] + [text] + lines[index + 1:]) + "\n")
            self.assertFails(run_cells(self.folder), f"{CELL} tt_eol_vth: {path}: {where}")

    # waveforms

    def test_waveform_with_a_missing_column_fails(self):
        path = self.folder / "stress" / "tt_eol_vth" / f"{CELL}.1.tsv"
        shutil.copy(CASES / "recompute_cells_missing_column.tsv", path)
        self.assertFails(run_cells(self.folder), f"{CELL}: {path}: the header on line 2 has no column vth")

    def test_waveform_with_a_truncated_row_fails(self):
        path = self.folder / "stress" / "tt_eol_step" / f"{CELL}.4.tsv"
        shutil.copy(CASES / "recompute_cells_truncated.tsv", path)
        self.assertFails(run_cells(self.folder), f"{CELL}: {path}: line 6 has 9 fields")

    def test_dc_duty_below_one_fails(self):
        path = self.folder / "stress" / "tt_eol_dc" / f"{CELL}.1.tsv"
        shutil.copy(CASES / "recompute_cells_dc_duty.tsv", path)
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL} N1 (M1, pmos_rvt) tt_eol_dc: duty 0.750000 in {path}, where method 3 needs 1")
        self.assertIn(f"{CELL} tt_eol_dc: 1 of 2 stressed devices past the limit", self.failure_lines(result))

    def fresh_waveforms(self):
        return (self.folder / "stress" / "tt_eol_vth" / f"{CELL}.1.tsv",
                self.folder / "stress" / "tt_eol_step" / f"{CELL}.1.tsv")

    def change_sample(self, path, device, sample, column, value):
        lines = path.read_text().splitlines()
        header = lines[1].split("\t")
        rows = [index for index, line in enumerate(lines) if line.startswith(f"{device}\t")]
        fields = lines[rows[sample - 1]].split("\t")
        fields[header.index(column)] = value
        lines[rows[sample - 1]] = "\t".join(fields)
        path.write_text("\n".join(lines) + "\n")

    def test_fresh_transients_that_differ_in_a_sample_fail(self):
        vth, step = self.fresh_waveforms()
        self.assertEqual(vth.read_text(), step.read_text())
        for changed, other in ((step, vth), (vth, step)):
            shutil.copy(other, changed)
            self.change_sample(changed, "N1", 3, "vg", "6.5e-1")
            result = run_cells(self.folder)
            self.assertFails(result, f"{CELL}: {step}: device N1 sample 3 has vg ", f"where {vth} has ",
                             f"{CELL}: both files must hold the same fresh transient")
            self.assertIn("0.65", result.stderr)
            shutil.copy(other, changed)

    def test_fresh_transients_that_differ_in_every_column_fail(self):
        vth, step = self.fresh_waveforms()
        header = vth.read_text().splitlines()[1].split("\t")
        row = [line.split("\t") for line in vth.read_text().splitlines() if line.startswith("N0\t")][1]
        for column in recompute.FLOAT_COLUMNS:
            shutil.copy(vth, step)
            value = float(row[header.index(column)])
            self.change_sample(step, "N0", 2, column, repr(value * (1 + 1e-9) if value else 1e-15))
            self.assertFails(run_cells(self.folder), f"{CELL}: {step}: device N0 sample 2 has {column} ")

    def test_fresh_transients_that_differ_in_both_devices_fail_naming_each(self):
        vth, step = self.fresh_waveforms()
        self.change_sample(step, "N0", 1, "ids", "1e-9")
        self.change_sample(step, "N1", 2, "vd", "1e-3")
        result = run_cells(self.folder)
        self.assertFails(result, f"{CELL}: {step}: device N0 sample 1 has ids 1e-09",
                         f"{CELL}: {step}: device N1 sample 2 has vd 0.001")

    def test_fresh_transients_with_other_sample_counts_fail(self):
        vth, step = self.fresh_waveforms()
        lines = vth.read_text().splitlines()
        last = max(index for index, line in enumerate(lines) if line.startswith("N0\t"))
        count = sum(line.startswith("N0\t") for line in lines)
        step.write_text("\n".join(lines[:last] + lines[last + 1:]) + "\n")
        self.assertFails(run_cells(self.folder), f"{CELL}: {step}: device N0 has {count - 1} samples where {vth} "
                                                 f"has {count}")

        shutil.copy(step, vth)
        shutil.copy(CASES / "recompute_cells_fresh.tsv", step)
        self.assertFails(run_cells(self.folder), f"{CELL}: {step}: device N0 has {count} samples where {vth} "
                                                 f"has {count - 1}")

    def test_waveform_step_without_a_device_fails(self):
        path = self.folder / "stress" / "tt_eol_step" / f"{CELL}.5.tsv"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line for line in lines if not line.startswith("N0\t")) + "\n")
        self.assertFails(run_cells(self.folder), f"{CELL}: {path} has no device N0")


class CellShifts(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="recompute_cells_"))
        write_stress_waveforms(self.folder)
        self.aged = recomputed(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_method3_by_hand(self):
        # N1 of the DC file: Vov 0.7 - 0.45 V, Vds 0, at 85 C for 7 years from the workload, not [reference]
        kt = BOLTZMANN * (85.0 + 273.15)
        age = 7.0 * 3.15576e7
        vov = 0.25
        ed = vov / 1e-9
        interface = 2.0 * math.exp(-0.08 / kt) * (3.9 * EPS0 * vov / 1e-9) ** 1.5 * math.exp(2.0e-9 * ed)
        oxide = 3.0e-3 * math.exp(-(5.0e7 + 1.2e10 / (85.0 + 273.15)) / ed)

        # HCI from the fresh transient: Ion 5e-6 A and Vds 0.5 V at 0.7 ns only, so the trapezoid over the 1 ns span
        # gives S = A^(1/0.4) x (0.3 ns + 0.2 ns) / 2 / 1 ns
        hci = (1.0 / 2.1e-8) * 1.2e-14 * 0.5 ** 2.5 * (5e-6 / (2 * 7.05e-8)) ** 1.2
        hci_shift = (hci ** (1 / 0.4) * 0.25 * age) ** 0.4

        expected = 0.9 * (interface * age ** 0.25 + oxide * age ** 0.2) + hci_shift
        found = self.aged["N1"].method3
        self.assertLess(relative(found.total, expected), 1e-9)
        self.assertLess(relative(found.applied["interface"], 0.9 * interface * age ** 0.25), 1e-9)
        self.assertLess(relative(found.applied["oxide"], 0.9 * oxide * age ** 0.2), 1e-9)
        self.assertLess(relative(found.applied["hci"], hci_shift), 1e-9)
        self.assertEqual(self.aged["N1"].dc.duty, 1.0)

    def test_stepped_shifts_end_at_the_stepped_result(self):
        tables = coefficients()
        bti = tables.tables["nbti"]
        item = self.aged["N1"]
        self.assertEqual(len(item.steps), 6)
        self.assertTrue(all(a.total < b.total for a, b in zip(item.steps, item.steps[1:])))
        stresses = [stress_of_at(self.folder / "tt_eol_step" / f"{CELL}.{step}.tsv", "N1") for step in range(1, 7)]
        aged = recompute.stepped(stresses, bti, 7.0 * 3.15576e7, 1e-4)
        self.assertEqual(aged.total, item.steps[-1].total)

        # after step 1 the shift is the one-shot shift of step 1's stress at the first step time
        first = recompute.one_shot(stresses[0], bti, 7.0 * 3.15576e7 * 1e-4)
        self.assertLess(relative(item.steps[0].total, first.total), 1e-12)

    def test_shift_after_step_two_by_hand(self):
        # N1 is on at 0.2 ns in step 2 only, so step 2 recovers with its own duty of 0.5 and the last step with 0.25
        stresses = [stress_of_at(self.folder / "tt_eol_step" / f"{CELL}.{step}.tsv", "N1") for step in (1, 2, 6)]
        self.assertAlmostEqual(stresses[1].duty, 0.5, delta=1e-12)
        self.assertAlmostEqual(stresses[2].duty, 0.25, delta=1e-12)

        age = 7.0 * 3.15576e7
        ends = (age * 1e-4, age * 1e-4 ** 0.8)
        direct = {}
        for component in recompute.COMPONENTS:
            exponent = stresses[0].exponent[component]
            first, second = stresses[0].rate[component], stresses[1].rate[component]
            self.assertGreater(first, 0)
            after_first = (first * ends[0]) ** exponent
            equivalent = after_first ** (1 / exponent) / second
            direct[component] = (second * (equivalent + ends[1] - ends[0])) ** exponent
        expected = 0.9 * math.exp(-0.5 * 0.5) * (direct["interface"] + direct["oxide"]) + direct["hci"]
        self.assertLess(relative(self.aged["N1"].steps[1].total, expected), 1e-12)


def stress_of_at(path, name):
    device = next(device for device in recompute.read_waveform(path) if device.name == name)
    bti, hci_table = recompute.tables_for(coefficients(), device.model)
    card = recompute.read_card(recompute.card_path(PDK), device.model)
    return recompute.stress(device, bti, hci_table, 85.0 + 273.15, card)


if __name__ == "__main__":
    unittest.main()
