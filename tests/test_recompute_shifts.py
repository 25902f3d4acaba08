# Tests of scripts/recompute_shifts.py

import dataclasses
import importlib.util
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
        self.assertFailsNaming(lambda: recompute.load_coefficients(path, CALIBRATION), path, "[pbti]", "NOT")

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
    return tit0, tot0, sum(parts)


TIT0, TOT0, STEPPED = hand_reference()


def write_reference(folder, factor=1.0, bisected=STEPPED, steps=6):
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

    calibration = folder / "calibration.toml"
    calibration.write_text(
        "[calibration]\n"
        f"bisected_shift = {bisected!r}\nscale = 0.05\none_shot_shift = 0.03\n"
        f"stepped_shift = {STEPPED!r}\nstepped_interface = 0.0\nstepped_oxide = 0.0\n"
        "loss_at_bisected = 0.1\niii_zero = true\n\n"
        f"[nbti]\nTIT0 = {TIT0 * factor!r}\nTOT0 = {TOT0 * factor!r}\n\n"
        "[pbti]\nTIT0 = 1.0\nTOT0 = 1.5e-3\n\n"
        "[hci.nmos]\nTHCI1 = 1.0e-12\nTHCI2 = 4.0e-14\n\n"
        "[hci.pmos]\nTHCI1 = 3.0e-13\nTHCI2 = 1.2e-14\n"
    )
    return stress, calibration


def run_reference(stress, calibration, pdk_root=PDK, program=(sys.executable, str(SCRIPT))):
    return subprocess.run(
        [*program, "reference", "--coefficients", str(COEFFICIENTS), "--calibration", str(calibration),
         "--stress", str(stress), "--pdk-root", str(pdk_root)],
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


if __name__ == "__main__":
    unittest.main()
