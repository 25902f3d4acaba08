import contextlib
import hashlib
import io
import math
import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import hand_decks
from hand_decks import HandCheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COEFFICIENTS = CASES / "hand_coefficients.toml"
GOOD_CALIBRATION = CASES / "hand_calibration_good.toml"

FRESH = 9.55788e-05
TARGET = 0.10


def digest_of(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def rewritten(folder, source, old, new, name=None):
    # a copy of source in folder with old replaced by new, which must occur once
    text = Path(source).read_text()
    if text.count(old) != 1:
        raise AssertionError(f"{source} holds {old!r} {text.count(old)} times")
    path = Path(folder) / (name or Path(source).name)
    path.write_text(text.replace(old, new))
    return path


def reference_currents(loss):
    return {"idsat_fresh": FRESH, "idsat_shifted": FRESH * (1.0 - loss)}


def method2_currents(loss, ratio=1.0):
    shifted = FRESH * (1.0 - loss)
    return {"idsat_fresh": FRESH, "idsat_shifted": shifted, "idsat_ids0mult": shifted * ratio}


def passed(figures):
    return all(figure.passed for figure in figures)


class ReferenceLoss(unittest.TestCase):
    def test_target_is_the_coefficient_files_loss(self):
        self.assertEqual(hand_decks.load_reference(COEFFICIENTS)["idsat_loss"], TARGET)

    def test_just_inside_the_upper_limit(self):
        self.assertTrue(passed(hand_decks.check_reference(reference_currents(0.10099), TARGET)))

    def test_just_past_the_upper_limit(self):
        self.assertFalse(passed(hand_decks.check_reference(reference_currents(0.10101), TARGET)))

    def test_just_inside_the_lower_limit(self):
        self.assertTrue(passed(hand_decks.check_reference(reference_currents(0.09901), TARGET)))

    def test_just_past_the_lower_limit(self):
        self.assertFalse(passed(hand_decks.check_reference(reference_currents(0.09899), TARGET)))

    def test_other_declared_loss(self):
        with tempfile.TemporaryDirectory() as folder:
            path = rewritten(folder, COEFFICIENTS, "idsat_loss = 0.10\n", "idsat_loss = 0.08\n")
            target = hand_decks.load_reference(path)["idsat_loss"]
        self.assertEqual(target, 0.08)
        for loss, passes in ((0.08099, True), (0.08101, False), (0.07901, True), (0.07899, False), (0.10, False)):
            figures = hand_decks.check_reference(reference_currents(loss), target)
            self.assertEqual(passed(figures), passes, loss)
        self.assertIn("[reference] idsat_loss 8 ± 0.1 %", figures[0].line())

    def test_zero_fresh_current_fails(self):
        currents = {"idsat_fresh": 0.0, "idsat_shifted": 8.6e-05}
        with self.assertRaisesRegex(HandCheckError, "idsat_fresh"):
            hand_decks.check_reference(currents, TARGET)

    def test_negative_fresh_current_fails(self):
        currents = {"idsat_fresh": -FRESH, "idsat_shifted": -0.9 * FRESH}
        with self.assertRaisesRegex(HandCheckError, "idsat_fresh"):
            hand_decks.check_reference(currents, TARGET)

    def test_nan_current_fails(self):
        currents = {"idsat_fresh": FRESH, "idsat_shifted": math.nan}
        with self.assertRaisesRegex(HandCheckError, "idsat_shifted"):
            hand_decks.check_reference(currents, TARGET)

    def test_missing_current_fails(self):
        with self.assertRaisesRegex(HandCheckError, "idsat_shifted"):
            hand_decks.check_reference({"idsat_fresh": FRESH}, TARGET)


class Method2Loss(unittest.TestCase):
    def setUp(self):
        self.calibration = hand_decks.load_calibration(CASES / "hand_calibration_good.toml")
        self.loss = self.calibration["loss"]

    def figure(self, figures, ending):
        return next(figure for figure in figures if figure.name.endswith(ending))

    def loss_passes(self, loss):
        figures = hand_decks.check_method2(method2_currents(loss), self.calibration)
        return self.figure(figures, " loss").passed

    def ratio_passes(self, ratio):
        figures = hand_decks.check_method2(method2_currents(self.loss, ratio), self.calibration)
        return self.figure(figures, "shifted current").passed

    def test_loss_just_inside_above(self):
        self.assertTrue(self.loss_passes(self.loss + 0.00099))

    def test_loss_just_past_above(self):
        self.assertFalse(self.loss_passes(self.loss + 0.00101))

    def test_loss_just_inside_below(self):
        self.assertTrue(self.loss_passes(self.loss - 0.00099))

    def test_loss_just_past_below(self):
        self.assertFalse(self.loss_passes(self.loss - 0.00101))

    def test_ids0mult_current_just_inside_above(self):
        self.assertTrue(self.ratio_passes(1.00099))

    def test_ids0mult_current_just_past_above(self):
        self.assertFalse(self.ratio_passes(1.00101))

    def test_ids0mult_current_just_inside_below(self):
        self.assertTrue(self.ratio_passes(0.99901))

    def test_ids0mult_current_just_past_below(self):
        self.assertFalse(self.ratio_passes(0.99899))

    def test_nan_calibration_loss_fails(self):
        self.calibration["loss"] = math.nan
        self.assertFalse(self.loss_passes(0.0732624))

    def test_zero_fresh_current_fails(self):
        currents = method2_currents(self.loss)
        currents["idsat_fresh"] = 0.0
        with self.assertRaisesRegex(HandCheckError, "idsat_fresh"):
            hand_decks.check_method2(currents, self.calibration)


class Calibration(unittest.TestCase):
    def test_good_file(self):
        calibration = hand_decks.load_calibration(CASES / "hand_calibration_good.toml")
        self.assertEqual(calibration["coefficients_sha256"], digest_of(COEFFICIENTS))
        self.assertEqual(calibration["model"], "nmos_lvt")
        self.assertEqual(calibration["fins"], 2)
        self.assertEqual(calibration["stepped_shift"], 0.03168)
        self.assertEqual(calibration["ids0mult"], 0.9267376)

    def test_missing_file(self):
        path = CASES / "hand_calibration_absent.toml"
        with self.assertRaisesRegex(HandCheckError, "hand_calibration_absent.toml"):
            hand_decks.load_calibration(path)

    def test_missing_key(self):
        with self.assertRaises(HandCheckError) as caught:
            hand_decks.load_calibration(CASES / "hand_calibration_no_ids0mult.toml")
        self.assertIn("hand_calibration_no_ids0mult.toml", str(caught.exception))
        self.assertIn("method2.ids0mult", str(caught.exception))

    def test_missing_table(self):
        with self.assertRaises(HandCheckError) as caught:
            hand_decks.load_calibration(CASES / "hand_calibration_no_calibration.toml")
        self.assertIn("hand_calibration_no_calibration.toml", str(caught.exception))
        self.assertIn("calibration.stepped_shift", str(caught.exception))

    def test_garbled_toml(self):
        with self.assertRaises(HandCheckError) as caught:
            hand_decks.load_calibration(CASES / "hand_calibration_garbled.toml")
        self.assertIn("hand_calibration_garbled.toml", str(caught.exception))
        self.assertIn("not valid TOML", str(caught.exception))

    def test_nan_value(self):
        with self.assertRaises(HandCheckError) as caught:
            hand_decks.load_calibration(CASES / "hand_calibration_nan.toml")
        self.assertIn("hand_calibration_nan.toml", str(caught.exception))
        self.assertIn("method2.loss", str(caught.exception))

    def test_fins_as_text(self):
        with self.assertRaisesRegex(HandCheckError, "method2.fins"):
            hand_decks.load_calibration(CASES / "hand_calibration_fins_text.toml")


class Device(unittest.TestCase):
    def setUp(self):
        self.calibration = hand_decks.load_calibration(CASES / "hand_calibration_good.toml")

    def test_hand_deck_device(self):
        model, fins, length = hand_decks.deck_device(hand_decks.METHOD2_DECK)
        self.assertEqual((model, fins), ("nmos_lvt", 2))
        self.assertAlmostEqual(length, 20e-9, delta=1e-21)
        model, fins, length = hand_decks.deck_device(hand_decks.REFERENCE_DECK)
        self.assertEqual((model, fins), ("pmos_rvt", 3))
        self.assertAlmostEqual(length, 20e-9, delta=1e-21)

    def test_matching_device(self):
        self.assertTrue(hand_decks.check_device("nmos_lvt", 2, self.calibration).passed)

    def test_model_mismatch(self):
        self.calibration["model"] = "nmos_rvt"
        figure = hand_decks.check_device("nmos_lvt", 2, self.calibration)
        self.assertFalse(figure.passed)
        self.assertIn("nmos_lvt", figure.line())
        self.assertIn("nmos_rvt", figure.line())

    def test_fins_mismatch(self):
        self.calibration["fins"] = 3
        figure = hand_decks.check_device("nmos_lvt", 2, self.calibration)
        self.assertFalse(figure.passed)
        self.assertIn("nfin=2", figure.line())
        self.assertIn("fins 3", figure.line())

    def test_devices_that_differ(self):
        with self.assertRaisesRegex(HandCheckError, "hand_mixed_devices.sp"):
            hand_decks.deck_device(CASES / "hand_mixed_devices.sp")


class Coefficients(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="hand_coefficients_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assertFailsNaming(self, path, *words):
        with self.assertRaises(HandCheckError) as caught:
            hand_decks.load_reference(path)
        for word in (str(path), *words):
            self.assertIn(word, str(caught.exception))

    def test_good_file(self):
        reference = hand_decks.load_reference(COEFFICIENTS)
        self.assertEqual(reference, {"sha256": digest_of(COEFFICIENTS), "model": "pmos_rvt", "fins": 3,
                                     "length": 20e-9, "idsat_loss": 0.10})

    def test_missing_file(self):
        self.assertFailsNaming(self.folder / "coefficients.toml", "missing")

    def test_garbled_toml(self):
        self.assertFailsNaming(rewritten(self.folder, COEFFICIENTS, "fins = 3", "fins = = 3"), "not valid TOML")

    def test_missing_key(self):
        self.assertFailsNaming(rewritten(self.folder, COEFFICIENTS, "idsat_loss = 0.10\n", ""),
                               "reference.idsat_loss is missing")

    def test_missing_table(self):
        self.assertFailsNaming(rewritten(self.folder, COEFFICIENTS, "\n[reference]", "\n[references]"),
                               "table [reference] is missing")

    def test_fins_as_text(self):
        self.assertFailsNaming(rewritten(self.folder, COEFFICIENTS, "fins = 3", 'fins = "3"'), "reference.fins")

    def test_loss_outside_zero_and_one(self):
        for value in ("0.0", "1.0", "-0.1", "nan"):
            path = rewritten(self.folder, COEFFICIENTS, "idsat_loss = 0.10", f"idsat_loss = {value}")
            self.assertFailsNaming(path, "reference.idsat_loss")

    def test_length_not_above_zero(self):
        self.assertFailsNaming(rewritten(self.folder, COEFFICIENTS, "length = 20e-9", "length = -20e-9"),
                               "reference.length")


class ReferenceDevice(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="hand_reference_device_"))
        self.reference = hand_decks.load_reference(COEFFICIENTS)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def deck(self, old, new):
        # both device lines of the reference deck carry the same text, so both are changed
        text = hand_decks.REFERENCE_DECK.read_text()
        self.assertEqual(text.count(old), 2)
        path = self.folder / "hand_reference_loss.sp"
        path.write_text(text.replace(old, new))
        return path

    def figure(self, path):
        return hand_decks.check_reference_device(*hand_decks.deck_device(path), self.reference)

    def test_reference_deck_matches(self):
        figure = self.figure(hand_decks.REFERENCE_DECK)
        self.assertTrue(figure.passed)
        self.assertIn("coefficients [reference] model pmos_rvt, fins 3, length 2e-08", figure.line())

    def test_other_model_fails(self):
        figure = self.figure(self.deck("pmos_rvt l=20n", "pmos_lvt l=20n"))
        self.assertFalse(figure.passed)
        self.assertIn("pmos_lvt nfin=3", figure.line())

    def test_other_fin_count_fails(self):
        for fins in ("2", "4"):
            figure = self.figure(self.deck("nfin=3", f"nfin={fins}"))
            self.assertFalse(figure.passed, fins)
            self.assertIn(f"nfin={fins}", figure.line())

    def test_other_length_fails(self):
        for length in ("21n", "19n", "0.02"):
            figure = self.figure(self.deck("l=20n", f"l={length}"))
            self.assertFalse(figure.passed, length)

    def test_same_length_written_otherwise_passes(self):
        for length in ("20e-9", "0.02u", "20N", "2.0e-08"):
            self.assertTrue(self.figure(self.deck("l=20n", f"l={length}")).passed, length)

    def test_unstated_length_passes_on_model_and_fins(self):
        path = self.deck(" l=20n", "")
        self.assertIsNone(hand_decks.deck_device(path)[2])
        self.assertTrue(self.figure(path).passed)
        self.assertFalse(hand_decks.check_reference_device("pmos_rvt", 2, None, self.reference).passed)

    def test_garbled_length_fails(self):
        for length in ("20nm", "twenty", "-20n", "0"):
            with self.assertRaisesRegex(HandCheckError, f"l={length}, not a length"):
                hand_decks.deck_device(self.deck("l=20n", f"l={length}"))

    def test_length_on_one_device_only_fails(self):
        path = self.folder / "hand_reference_loss.sp"
        path.write_text(hand_decks.REFERENCE_DECK.read_text().replace("nfresh dfresh gfresh 0 0 pmos_rvt l=20n",
                                                                       "nfresh dfresh gfresh 0 0 pmos_rvt"))
        with self.assertRaisesRegex(HandCheckError, "differ in model, fins or length"):
            hand_decks.deck_device(path)

    def test_committed_deck_matches_the_committed_coefficients(self):
        reference = hand_decks.load_reference(ROOT / "aging" / "coefficients.toml")
        figure = hand_decks.check_reference_device(*hand_decks.deck_device(hand_decks.REFERENCE_DECK), reference)
        self.assertTrue(figure.passed, figure.line())


class Digest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="hand_digest_"))
        self.reference = hand_decks.load_reference(COEFFICIENTS)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, calibration_path, coefficients_path=COEFFICIENTS):
        calibration = hand_decks.load_calibration(calibration_path)
        reference = hand_decks.load_reference(coefficients_path)
        hand_decks.check_digest(calibration, calibration_path, reference, coefficients_path)

    def assertRefused(self, calibration_path, coefficients_path, *words):
        with self.assertRaises(HandCheckError) as caught:
            self.check(calibration_path, coefficients_path)
        for word in (str(calibration_path), str(coefficients_path), "run ubage calibrate for this set", *words):
            self.assertIn(word, str(caught.exception))

    def test_matching_digest_passes(self):
        self.check(GOOD_CALIBRATION)

    def test_other_coefficient_set_is_refused(self):
        other = rewritten(self.folder, COEFFICIENTS, "idsat_bias = 0.7", "idsat_bias = 0.75")
        self.assertRefused(GOOD_CALIBRATION, other,
                           f"{GOOD_CALIBRATION} was made from a coefficient set with SHA-256 "
                           f"{digest_of(COEFFICIENTS)}, and {other} has {digest_of(other)}")

    def test_missing_digest_is_refused(self):
        digest = digest_of(COEFFICIENTS)
        path = rewritten(self.folder, GOOD_CALIBRATION, f'coefficients_sha256 = "{digest}"\n', "")
        self.assertRefused(path, COEFFICIENTS, "has no key calibration.coefficients_sha256", digest)

    def test_garbled_digests_are_refused(self):
        digest = digest_of(COEFFICIENTS)
        for value in (f'"{digest.upper()}"', f'"{digest[:-1]}"', f'"{digest}0"', f'"{digest[:-1]}g"', '""', "5",
                      "true"):
            path = rewritten(self.folder, GOOD_CALIBRATION, f'"{digest}"', value)
            self.assertRefused(path, COEFFICIENTS, "not 64 lowercase hex digits", digest)

    def run_main(self, calibration_path, coefficients_path, currents=None):
        # run_deck stands in for ngspice here, and returns currents or fails the test if it is called
        def fake_run(deck, parameters, names):
            if currents is None:
                raise AssertionError(f"{deck.name} was run")
            return {name: currents[name] for name in names}

        stderr, stdout = io.StringIO(), io.StringIO()
        with mock.patch.object(hand_decks, "run_deck", fake_run), contextlib.redirect_stderr(stderr), \
                contextlib.redirect_stdout(stdout):
            status = hand_decks.main(["--calibration", str(calibration_path), "--coefficients",
                                      str(coefficients_path)])
        return status, stdout.getvalue(), stderr.getvalue()

    def test_command_refuses_before_any_deck_runs(self):
        other = rewritten(self.folder, COEFFICIENTS, "idsat_bias = 0.7", "idsat_bias = 0.75")
        status, _, stderr = self.run_main(GOOD_CALIBRATION, other)
        self.assertEqual(status, 1)
        self.assertIn(f"hand decks: {GOOD_CALIBRATION} was made from a coefficient set", stderr)

    def test_command_reads_the_loss_and_device_of_the_coefficient_file(self):
        # currents at the method-2 loss of the calibration, which is not the declared 10 %
        calibration = hand_decks.load_calibration(GOOD_CALIBRATION)
        shifted = FRESH * (1.0 - calibration["loss"])
        currents = {"idsat_fresh": FRESH, "idsat_shifted": shifted, "idsat_ids0mult": shifted}
        status, stdout, stderr = self.run_main(GOOD_CALIBRATION, COEFFICIENTS, currents)
        self.assertEqual(status, 1, stdout + stderr)
        self.assertIn("MISS  hand_reference_loss.sp loss", stdout)

        other = rewritten(self.folder, COEFFICIENTS, "idsat_loss = 0.10", f"idsat_loss = {calibration['loss']!r}")
        calibration_path = rewritten(self.folder, GOOD_CALIBRATION, digest_of(COEFFICIENTS), digest_of(other))
        status, stdout, stderr = self.run_main(calibration_path, other, currents)
        self.assertEqual(status, 0, stdout + stderr)
        self.assertIn("pass  hand_reference_loss.sp loss", stdout)
        self.assertIn("pass  hand_reference_loss.sp device", stdout)

        fins = rewritten(self.folder, other, "fins = 3", "fins = 2", name="fins.toml")
        calibration_path = rewritten(self.folder, GOOD_CALIBRATION, digest_of(COEFFICIENTS), digest_of(fins),
                                     name="fins_calibration.toml")
        status, stdout, stderr = self.run_main(calibration_path, fins, currents)
        self.assertEqual(status, 1, stdout + stderr)
        self.assertIn("MISS  hand_reference_loss.sp device  pmos_rvt nfin=3", stdout)

    def test_committed_calibration_is_of_the_committed_coefficients(self):
        self.check(ROOT / "aging" / "calibration.toml", ROOT / "aging" / "coefficients.toml")


class Output(unittest.TestCase):
    def parse(self, name):
        log = (CASES / name).read_text()
        return hand_decks.parse_currents(log, hand_decks.METHOD2_NAMES, name)

    def test_good_output(self):
        currents = self.parse("hand_output_good.txt")
        self.assertEqual(currents["idsat_fresh"], 8.66833e-05)
        self.assertEqual(currents["idsat_shifted"], 8.03327e-05)
        self.assertEqual(currents["idsat_ids0mult"], 8.03326e-05)

    def test_no_value(self):
        with self.assertRaisesRegex(HandCheckError, "hand_output_no_value.txt.*idsat_shifted has no value"):
            self.parse("hand_output_no_value.txt")

    def test_unparsed_number(self):
        with self.assertRaisesRegex(HandCheckError, "hand_output_garbled.txt.*idsat_shifted.*not a number"):
            self.parse("hand_output_garbled.txt")

    def test_extra_word(self):
        with self.assertRaisesRegex(HandCheckError, "idsat_fresh is garbled"):
            self.parse("hand_output_extra_word.txt")

    def test_printed_twice(self):
        with self.assertRaisesRegex(HandCheckError, "idsat_shifted is printed twice"):
            self.parse("hand_output_twice.txt")

    def test_missing_line(self):
        with self.assertRaisesRegex(HandCheckError, "hand_output_missing_line.txt.*idsat_ids0mult"):
            self.parse("hand_output_missing_line.txt")

    def test_nan_value(self):
        with self.assertRaisesRegex(HandCheckError, "idsat_fresh.*not a finite number"):
            self.parse("hand_output_nan.txt")

    def test_unknown_name(self):
        with self.assertRaisesRegex(HandCheckError, "idsat_other"):
            self.parse("hand_output_unknown_name.txt")

    def test_error_line_fails_the_run(self):
        log = (CASES / "hand_output_error.txt").read_text()
        with self.assertRaisesRegex(HandCheckError, "hand_output_error.txt.*Error: vdshifted"):
            hand_decks.check_run(0, log, "hand_output_error.txt")

    def test_exit_status_fails_the_run(self):
        log = (CASES / "hand_output_good.txt").read_text()
        with self.assertRaisesRegex(HandCheckError, "status 1"):
            hand_decks.check_run(1, log, "hand_output_good.txt")

    def test_clean_run(self):
        hand_decks.check_run(0, (CASES / "hand_output_good.txt").read_text(), "hand_output_good.txt")


class ReferenceDeckInNgspice(unittest.TestCase):
    # Second simulation. A lone op run of one pmos_rvt, nfin=3, l=20n, with vd = vg = -0.7 V, `set numdgt=9`
    # and `print i(vd)`, gave 9.557876649e-05 A with delvtrand=0 and 8.602083028e-05 A with delvtrand=-0.03168.
    HAND_SHIFT = 0.03168
    HAND_LOSS = 1.0 - 8.602083028e-05 / 9.557876649e-05

    # The deck echoes six significant digits, which moves the loss by up to 1e-5
    HAND_TOLERANCE = 1e-5

    def test_reference_deck(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT is not set")

        fresh = hand_decks.run_deck(hand_decks.REFERENCE_DECK, {"shift": 0.0}, hand_decks.REFERENCE_NAMES)
        self.assertLessEqual(abs(hand_decks.loss_of(fresh)), 1e-9)

        shifted = hand_decks.run_deck(
            hand_decks.REFERENCE_DECK, {"shift": self.HAND_SHIFT}, hand_decks.REFERENCE_NAMES
        )
        loss = hand_decks.loss_of(shifted)
        self.assertLessEqual(abs(loss - self.HAND_LOSS), self.HAND_TOLERANCE, f"loss {loss}, second run {self.HAND_LOSS}")
        self.assertTrue(passed(hand_decks.check_reference(shifted, TARGET)))


if __name__ == "__main__":
    unittest.main()
