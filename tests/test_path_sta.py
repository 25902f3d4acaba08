import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
PROCEDURES = ROOT / "tcl" / "path_report.tcl"


def tcl(body):
    """Runs body in tclsh after the path procedures, and returns the process."""
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "test.tcl"
        script.write_text(f"source {{{PROCEDURES}}}\n{body}\n")
        return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def check_report(path, flavour="R", edge="rise"):
    return tcl(
        f"set channel [open {{{path}}}]\n"
        "set text [read $channel]\n"
        "close $channel\n"
        f"if {{[catch {{path_check_report $text {flavour} {edge}}} result]}} {{puts stderr $result; exit 1}}\n"
        "puts $result"
    )


def deck_stimulus(path):
    return tcl(
        f"set channel [open {{{path}}}]\n"
        "set text [read $channel]\n"
        "close $channel\n"
        "if {[catch {path_deck_stimulus $text} result]} {puts stderr $result; exit 1}\n"
        "puts $result"
    )


class Report(unittest.TestCase):
    def assertFails(self, process, message):
        self.assertNotEqual(process.returncode, 0)
        self.assertRegex(process.stderr, message)

    def test_rise_report(self):
        process = check_report(FIXTURES / "path_report_R_tt_rise.txt")
        self.assertEqual(process.returncode, 0, process.stderr)
        self.assertEqual(process.stdout.strip(), "152.898")

    def test_fall_report(self):
        process = check_report(FIXTURES / "path_report_R_tt_fall.txt", edge="fall")
        self.assertEqual(process.returncode, 0, process.stderr)
        self.assertEqual(process.stdout.strip(), "159.498")

    def test_rise_report_read_as_fall(self):
        self.assertFails(check_report(FIXTURES / "path_report_R_tt_rise.txt", edge="fall"), "other arcs")

    def test_fall_report_read_as_rise(self):
        self.assertFails(check_report(FIXTURES / "path_report_R_tt_fall.txt", edge="rise"), "other arcs")

    def test_other_flavour(self):
        self.assertFails(check_report(FIXTURES / "path_report_R_tt_rise.txt", flavour="L"), "other arcs")

    def test_xnor_arc_of_the_other_side_state(self):
        self.assertFails(check_report(CASES / "path_report_wrong_arc.txt", edge="fall"), "other arcs")

    def test_missing_stage(self):
        self.assertFails(check_report(CASES / "path_report_missing_stage.txt"), "other arcs")

    def test_garbled_line(self):
        self.assertFails(check_report(CASES / "path_report_garbled.txt"), "unread line.*46.9\\?7")

    def test_no_arrival(self):
        self.assertFails(check_report(CASES / "path_report_no_arrival.txt"), "unread line|no data arrival time")

    def test_arrival_not_that_of_the_last_pin(self):
        self.assertFails(check_report(CASES / "path_report_bad_arrival.txt"), "150.000 ps is not that of the last pin")

    def test_no_path(self):
        self.assertFails(check_report(CASES / "path_report_no_path.txt"), "no path in the report")


class Messages(unittest.TestCase):
    def test_warning_fails(self):
        process = tcl('path_check_messages "read\\nWarning 366: path.tcl line 1, port \'nothere\' not found."')
        self.assertNotEqual(process.returncode, 0)
        self.assertIn("OpenSTA: Warning 366", process.stderr)

    def test_error_fails(self):
        process = tcl('path_check_messages "Error 563: report_checks -bogus is not a known keyword or flag."')
        self.assertNotEqual(process.returncode, 0)

    def test_clean_text_passes(self):
        process = tcl('path_check_messages "Startpoint: in\\nwarnings: none"')
        self.assertEqual(process.returncode, 0, process.stderr)


class Deck(unittest.TestCase):
    def test_bench_decks(self):
        for flavour in ("R", "L", "SL"):
            process = deck_stimulus(ROOT / "benches" / f"path_{flavour}.sp")
            self.assertEqual(process.returncode, 0, process.stderr)
            self.assertEqual(process.stdout.split(), ["30", "50"])

    def test_no_load(self):
        self.assertNotEqual(deck_stimulus(CASES / "path_deck_no_load.sp").returncode, 0)

    def test_two_slews(self):
        self.assertNotEqual(deck_stimulus(CASES / "path_deck_two_slews.sp").returncode, 0)

    def test_slew_in_ns(self):
        self.assertNotEqual(deck_stimulus(CASES / "path_deck_slew_in_ns.sp").returncode, 0)


def run_path(library, flavour="R", view="tt", stale=True, environment=True):
    """Runs tcl/path.tcl in OpenSTA in a project root of its own, holding library as the candidate of
    flavour at view, and returns the process and the arrival file's text (None when there is none)."""
    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)
        shutil.copytree(ROOT / "tcl", root / "tcl")
        shutil.copytree(ROOT / "benches", root / "benches")
        out = root / "build" / "path" / f"{flavour}_{view}.txt"
        out.parent.mkdir(parents=True)
        if stale:
            out.write_text("left from an earlier run\n")
        if library:
            candidate = root / "build" / "candidate" / view / f"ubage_asap7_{flavour}_{view}.lib"
            candidate.parent.mkdir(parents=True)
            shutil.copy(CASES / library, candidate)
        env = {key: value for key, value in os.environ.items() if key not in ("FLAVOUR", "VIEW")}
        if environment:
            env.update(FLAVOUR=flavour, VIEW=view)
        process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "tcl/path.tcl"], cwd=root, env=env,
                                 capture_output=True, text=True, timeout=120)
        return process, out.read_text() if out.exists() else None


class Script(unittest.TestCase):
    def assertFails(self, result, message):
        process, text = result
        self.assertNotEqual(process.returncode, 0)
        self.assertRegex(process.stdout + process.stderr, message)
        self.assertIsNone(text)

    def test_chain_by_hand(self):
        # rise: 12 + 13 + 16 + 17 + 20 + 22 + 23 + 25; fall: 11 + 14 + 15 + 18 + 19 + 21 + 24 + 36
        process, text = run_path("path_chain_R.lib")
        self.assertEqual(process.returncode, 0, process.stdout + process.stderr)
        self.assertEqual(
            text,
            "flavour = R\nview = tt\nlibrary = build/candidate/tt/ubage_asap7_R_tt.lib\n"
            "slew_ps = 30\nload_ff = 50\nrise_ps = 148.000\nfall_ps = 158.000\n",
        )

    def test_xnor_when_swapped(self):
        # OpenSTA disables the arc whose sense disagrees with the function at B = 1, so no path is left
        self.assertFails(run_path("path_chain_R_when_swapped.lib"), "no path in the report|other arcs")

    def test_missing_arc(self):
        self.assertFails(run_path("path_chain_R_no_arc.lib"), "no path in the report")

    def test_warning_while_reading(self):
        self.assertFails(run_path("path_chain_R_unknown_pin.lib"), "OpenSTA: Warning 1294: .* port D not found")

    def test_missing_library(self):
        self.assertFails(run_path(None), "ubage_asap7_R_tt.lib")

    def test_without_flavour(self):
        self.assertFails(run_path("path_chain_R.lib", stale=False, environment=False), "set FLAVOUR")


if __name__ == "__main__":
    unittest.main()
