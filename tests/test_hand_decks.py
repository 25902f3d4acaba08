import math
import os
import shutil
import unittest
from pathlib import Path

import hand_decks
from hand_decks import HandCheckError

CASES = Path(__file__).resolve().parent / "cases"

FRESH = 9.55788e-05


def reference_currents(loss):
    return {"idsat_fresh": FRESH, "idsat_shifted": FRESH * (1.0 - loss)}


def method2_currents(loss, ratio=1.0):
    shifted = FRESH * (1.0 - loss)
    return {"idsat_fresh": FRESH, "idsat_shifted": shifted, "idsat_ids0mult": shifted * ratio}


def passed(figures):
    return all(figure.passed for figure in figures)


class ReferenceLoss(unittest.TestCase):
    def test_just_inside_the_upper_limit(self):
        self.assertTrue(passed(hand_decks.check_reference(reference_currents(0.10099))))

    def test_just_past_the_upper_limit(self):
        self.assertFalse(passed(hand_decks.check_reference(reference_currents(0.10101))))

    def test_just_inside_the_lower_limit(self):
        self.assertTrue(passed(hand_decks.check_reference(reference_currents(0.09901))))

    def test_just_past_the_lower_limit(self):
        self.assertFalse(passed(hand_decks.check_reference(reference_currents(0.09899))))

    def test_zero_fresh_current_fails(self):
        currents = {"idsat_fresh": 0.0, "idsat_shifted": 8.6e-05}
        with self.assertRaisesRegex(HandCheckError, "idsat_fresh"):
            hand_decks.check_reference(currents)

    def test_negative_fresh_current_fails(self):
        currents = {"idsat_fresh": -FRESH, "idsat_shifted": -0.9 * FRESH}
        with self.assertRaisesRegex(HandCheckError, "idsat_fresh"):
            hand_decks.check_reference(currents)

    def test_nan_current_fails(self):
        currents = {"idsat_fresh": FRESH, "idsat_shifted": math.nan}
        with self.assertRaisesRegex(HandCheckError, "idsat_shifted"):
            hand_decks.check_reference(currents)

    def test_missing_current_fails(self):
        with self.assertRaisesRegex(HandCheckError, "idsat_shifted"):
            hand_decks.check_reference({"idsat_fresh": FRESH})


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
        self.assertEqual(hand_decks.deck_device(hand_decks.METHOD2_DECK), ("nmos_lvt", 2))
        self.assertEqual(hand_decks.deck_device(hand_decks.REFERENCE_DECK), ("pmos_rvt", 3))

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
        self.assertTrue(passed(hand_decks.check_reference(shifted)))


if __name__ == "__main__":
    unittest.main()
