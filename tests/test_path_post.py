import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "path_post.py"


def run_post(sta_case="path_sta_good.txt", log_case="path_run_good.log", deck_case="path_run.sp",
             flavour="R", corner="tt", environment=True):
    """Runs the post script as signoff does, in a project root of its own, and returns the process."""
    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)
        run_dir = root / "build" / "signoff" / "run"
        run_dir.mkdir(parents=True)
        if log_case:
            shutil.copy(CASES / log_case, run_dir / "run.log")
        shutil.copy(CASES / deck_case, run_dir / "run.sp")
        if sta_case:
            (root / "build" / "path").mkdir(parents=True)
            shutil.copy(CASES / sta_case, root / "build" / "path" / f"{flavour}_{corner}.txt")
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        if environment:
            env.update(SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER=corner)
        return subprocess.run([sys.executable, str(POST), flavour], cwd=root, env=env,
                              capture_output=True, text=True, timeout=60)


def figures(process):
    values = {}
    for line in process.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


class Errors(unittest.TestCase):
    def test_hand_figures(self):
        # OpenSTA 110 ps against ngspice 100 ps on the rise, 180 ps against 200 ps on the fall
        process = run_post()
        self.assertEqual(process.returncode, 0, process.stderr)
        self.assertEqual(
            figures(process),
            {"sta_rise_ps": 110.0, "error_rise_pct": 10.0, "sta_fall_ps": 180.0, "error_fall_pct": -10.0},
        )

    def test_printed_as_name_equals_number(self):
        process = run_post()
        self.assertIn("error_rise_pct = 10.000\n", process.stdout)
        self.assertIn("error_fall_pct = -10.000\n", process.stdout)


class Failures(unittest.TestCase):
    def assertFails(self, process, message):
        self.assertNotEqual(process.returncode, 0)
        self.assertRegex(process.stderr, message)
        self.assertEqual(process.stdout, "")

    def test_missing_sta_file(self):
        self.assertFails(run_post(sta_case=None), "no OpenSTA arrival.*make path-sta")

    def test_garbled_sta_figure(self):
        self.assertFails(run_post(sta_case="path_sta_garbled.txt"), "rise_ps is not a number: '11O.000'")

    def test_unread_sta_line(self):
        self.assertFails(run_post(sta_case="path_sta_unread_line.txt"), "unread line in the OpenSTA file: 'rise 110.000'")

    def test_sta_file_without_fall(self):
        self.assertFails(run_post(sta_case="path_sta_no_fall.txt"), "has no fall_ps")

    def test_negative_sta_arrival(self):
        self.assertFails(run_post(sta_case="path_sta_negative.txt"), "fall_ps is not a positive number")

    def test_sta_file_of_another_view(self):
        self.assertFails(run_post(sta_case="path_sta_other_view.txt"), "of R at tt_eol_step, not R at tt")

    def test_sta_file_of_another_slew(self):
        self.assertFails(run_post(sta_case="path_sta_other_slew.txt"), "OpenSTA timed 40 ps and 50 fF, the deck 30 ps")

    def test_missing_ngspice_figure(self):
        self.assertFails(run_post(log_case="path_run_no_fall.log"), "ngspice_fall_ps is not a number: ''")

    def test_ngspice_figure_twice(self):
        self.assertFails(run_post(log_case="path_run_twice.log"), "2 lines of ngspice_rise_ps, not one")

    def test_missing_run_log(self):
        self.assertFails(run_post(log_case=None), "cannot read the run")

    def test_deck_without_load(self):
        self.assertFails(run_post(deck_case="path_deck_no_load.sp"), "sets load 0 times")

    def test_deck_with_two_slews(self):
        self.assertFails(run_post(deck_case="path_deck_two_slews.sp"), "sets slew 2 times")

    def test_without_signoff_environment(self):
        self.assertFails(run_post(environment=False), "SIGNOFF_CORNER is not set")


if __name__ == "__main__":
    unittest.main()
