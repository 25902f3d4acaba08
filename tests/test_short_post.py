import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "short_post.py"

# the post script imports its neighbour sta_file, as it does when signoff runs it from benches/
sys.path.insert(0, str(POST.parent))
spec = importlib.util.spec_from_file_location("short_post", POST)
short_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(short_post)


def case(name, edits=()):
    """A case file's text with each (old, new) replaced once; an old text that is not there fails the test."""
    text = (CASES / name).read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise AssertionError(f"{name} holds '{old}' {text.count(old)} times")
        text = text.replace(old, new)
    return text


def run_post(log=(), deck=(), sta=(), listing=(), load="light", flavour="R", corner="tt", vdd="0.7",
             with_log=True, with_sta=True, environment=True):
    """Runs the post script as signoff does, in a project root of its own built from the cases with the edits
    given, and returns the process and the per-path table it left (None when there is none)."""
    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)
        run_dir = root / "build" / "signoff" / "ubage" / "spec" / f"short_{flavour}_{load}" / corner
        run_dir.mkdir(parents=True)
        (root / "benches").mkdir()
        (root / "benches" / f"short_{flavour}.tsv").write_text(case("short_list.tsv", listing))
        if with_log:
            (run_dir / "run.log").write_text(case("short_run.log", log))
        (run_dir / "run.sp").write_text(case("short_run.sp", deck))
        if with_sta:
            (root / "build" / "short").mkdir(parents=True)
            (root / "build" / "short" / f"{flavour}_{corner}.txt").write_text(case("short_sta.txt", sta))
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        if environment:
            env.update(SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER=corner, SIGNOFF_VDD=vdd)
        process = subprocess.run([sys.executable, str(POST), flavour, load], cwd=root, env=env,
                                 capture_output=True, text=True, timeout=60)
        table = run_dir / "short_paths.tsv"
        return process, table.read_text() if table.exists() else None


def figures(process):
    values = {}
    for line in process.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


class Figures(unittest.TestCase):
    def test_hand_figures(self):
        # NAND2xp5 A: 22 against 20 ps and 24 against 25 ps. AOI22xp5 A1: the second state is the slower on the rise
        # (32 ps, OpenSTA 33.6) and the first on the fall (40 ps, OpenSTA 36). XNOR2xp5 A when B: 55.5 against 50 ps
        # and 45.45 against 45 ps.
        process, _ = run_post()
        self.assertEqual(process.returncode, 0, process.stderr)
        values = figures(process)
        expected = {
            "nand2xp5_a_rise": (20.0, 22.0, 10.0), "nand2xp5_a_fall": (25.0, 24.0, -4.0),
            "aoi22xp5_a1_rise": (32.0, 33.6, 5.0), "aoi22xp5_a1_fall": (40.0, 36.0, -10.0),
            "xnor2xp5_a_when_b_rise": (50.0, 55.5, 11.0), "xnor2xp5_a_when_b_fall": (45.0, 45.45, 1.0),
        }
        for name, (delay, arrival, error) in expected.items():
            self.assertAlmostEqual(values.pop(f"{name}_ngspice_ps"), delay, places=3)
            self.assertAlmostEqual(values.pop(f"{name}_sta_ps"), arrival, places=3)
            self.assertAlmostEqual(values.pop(f"{name}_error_pct"), error, places=3)
        self.assertEqual(values, {"worst_error_pct": 11.0})

    def test_worst_is_negative_in_the_middle(self):
        # AOI22xp5 A1 falling: 35 against 40 ps, -12.5 %, beyond XNOR2xp5's +11 % that comes after it
        process, _ = run_post(sta=[("path2_fall_ps = 36.000", "path2_fall_ps = 35.000"),
                                   ("path3_fall_ps = 36.000", "path3_fall_ps = 35.000")])
        self.assertEqual(process.returncode, 0, process.stderr)
        self.assertEqual(figures(process)["worst_error_pct"], -12.5)

    def test_worst_in_both_orders(self):
        figure = lambda error: ("cell", "group", "rise", 10.0, 10.0, error)
        self.assertEqual(short_post.worst([figure(3.0), figure(-5.0)])[5], -5.0)
        self.assertEqual(short_post.worst([figure(-5.0), figure(3.0)])[5], -5.0)
        self.assertEqual(short_post.worst([figure(-3.0), figure(5.0)])[5], 5.0)
        self.assertEqual(short_post.worst([figure(5.0), figure(-3.0)])[5], 5.0)

    def test_slowest_state_in_both_orders(self):
        # the rise of the first state is made the slower, and the fall of the second
        process, table = run_post(log=[("path2_rise          =  3.000000e-11", "path2_rise          =  3.400000e-11"),
                                       ("path3_fall          =  3.800000e-11", "path3_fall          =  4.200000e-11")])
        self.assertEqual(process.returncode, 0, process.stderr)
        values = figures(process)
        self.assertAlmostEqual(values["aoi22xp5_a1_rise_ngspice_ps"], 34.0, places=3)
        self.assertAlmostEqual(values["aoi22xp5_a1_rise_error_pct"], -1.176, places=3)
        self.assertAlmostEqual(values["aoi22xp5_a1_fall_ngspice_ps"], 42.0, places=3)
        self.assertIn("R\ttt\tlight\t2\tAOI22xp5\tA1\tA2=1 B1=0 B2=0\trise\trise\t34.000\t33.600\tyes\t-1.176\n", table)
        self.assertIn("R\ttt\tlight\t3\tAOI22xp5\tA1\tA2=1 B1=0 B2=1\trise\trise\t32.000\t33.600\tno\t-\n", table)
        self.assertIn("R\ttt\tlight\t3\tAOI22xp5\tA1\tA2=1 B1=0 B2=1\tfall\tfall\t42.000\t36.000\tyes\t-14.286\n", table)

    def test_table_of_every_path(self):
        process, table = run_post()
        self.assertEqual(process.returncode, 0, process.stderr)
        lines = table.splitlines()
        self.assertEqual(lines[0].split("\t")[:4], ["flavour", "view", "load", "path"])
        self.assertEqual(len(lines), 1 + 4 * 2)
        self.assertIn("R\ttt\tlight\t4\tXNOR2xp5\tA when B\tB=1\trise\tfall\t50.000\t55.500\tyes\t11.000", lines)

    def test_printed_as_name_equals_number(self):
        process, _ = run_post()
        self.assertIn("worst_error_pct = 11.000\n", process.stdout)


class Failures(unittest.TestCase):
    def assertFails(self, result, message):
        process, table = result
        self.assertNotEqual(process.returncode, 0)
        self.assertRegex(process.stderr, message)
        self.assertEqual(process.stdout, "")
        self.assertIsNone(table)

    def test_missing_run_log_line(self):
        self.assertFails(run_post(log=[("path3_fall          =  3.800000e-11 targ=  3.205000e-10 trig=  2.825000e-10\n", "")]),
                         "0 lines of path3_fall")

    def test_failed_measure(self):
        self.assertFails(run_post(log=[("path3_fall          =  3.800000e-11 targ=  3.205000e-10 trig=  2.825000e-10",
                                        "meas tran path3_fall trig v(in) val=vexprint5 fall=1 targ v(y3) val=vexprint6 fall=1 failed!")]),
                         "0 lines of path3_fall")

    def test_garbled_run_log_line(self):
        self.assertFails(run_post(log=[("path1_rise          =  2.000000e-11", "path1_rise          =  2.0000O0e-11")]),
                         "path1_rise is not a number: '2.0000O0e-11'")

    def test_measure_twice(self):
        self.assertFails(run_post(log=[("path1_end           =  0.000000e+00\n",
                                        "path1_end           =  0.000000e+00\npath1_end           =  0.000000e+00\n")]),
                         "2 lines of path1_end")

    def test_run_of_another_load(self):
        self.assertFails(run_post(log=[("path4_end           =  7.000000e-01\n",
                                        "path4_end           =  7.000000e-01\npath5_rise          =  6.000000e-11\n")]),
                         "path5_rise, which is no measure of these paths")

    def test_missing_run_log(self):
        self.assertFails(run_post(with_log=False), "cannot read the run")

    def test_output_just_off_its_rail(self):
        # 1 % of 0.7 V is 7 mV
        self.assertFails(run_post(log=[("path4_before_fall   =  0.000000e+00", "path4_before_fall   =  7.010000e-03")]),
                         "path4_before_fall is 0.00701 V, more than 1% of the supply from 0 V")
        self.assertFails(run_post(log=[("path1_before_fall   =  7.000000e-01", "path1_before_fall   =  6.929900e-01")]),
                         "path1_before_fall is 0.693 V, more than 1% of the supply from 0.7 V")

    def test_output_just_on_its_rail(self):
        process, _ = run_post(log=[("path4_before_fall   =  0.000000e+00", "path4_before_fall   =  6.990000e-03")])
        self.assertEqual(process.returncode, 0, process.stderr)

    def test_missing_sta_file(self):
        self.assertFails(run_post(with_sta=False), "no OpenSTA arrival.*make path-sta")

    def test_sta_file_of_another_flavour(self):
        self.assertFails(run_post(sta=[("flavour = R", "flavour = L")]), "of L at tt, not R at tt")

    def test_sta_file_of_another_view(self):
        self.assertFails(run_post(sta=[("view = tt", "view = tt_eol_step")]), "of R at tt_eol_step, not R at tt")

    def test_sta_file_of_another_slew(self):
        self.assertFails(run_post(sta=[("slew_ps = 20", "slew_ps = 30")]), "OpenSTA timed slew_ps 30, the deck sets slew to 20")

    def test_sta_file_of_another_wire(self):
        self.assertFails(run_post(sta=[("light_wire_ff = 0.2", "light_wire_ff = 0.4")]), "light_wire_ff 0.4, the deck sets wire to 0.2")

    def test_deck_of_another_wire(self):
        self.assertFails(run_post(deck=[("wire=0.2f buffer_wire=2f", "wire=6f buffer_wire=80f")]),
                         "light_wire_ff 0.2, the deck sets wire to 6")

    def test_sta_file_without_an_arrival(self):
        self.assertFails(run_post(sta=[("path4_fall_ps = 45.450\n", "")]), "has no path4_fall_ps")

    def test_garbled_sta_arrival(self):
        self.assertFails(run_post(sta=[("path4_fall_ps = 45.450", "path4_fall_ps = 45.4S0")]), "path4_fall_ps is not a number")

    def test_states_whose_arrivals_differ(self):
        # just past 0.001 ps fails, just inside passes
        self.assertFails(run_post(sta=[("path3_rise_ps = 33.600", "path3_rise_ps = 33.6011")]),
                         "AOI22xp5 A1, port rise, run from 33.600 to 33.601 ps")
        process, _ = run_post(sta=[("path3_rise_ps = 33.600", "path3_rise_ps = 33.6009")])
        self.assertEqual(process.returncode, 0, process.stderr)

    def test_deck_with_another_load_count(self):
        self.assertFails(run_post(deck=[("X3L1 vss vdd y3 z3_1 INVx1_ASAP7_75t_R\n", "")]),
                         "path 3 carries 0 load inverters in the deck, 1 in the list")

    def test_deck_with_another_cell(self):
        self.assertFails(run_post(deck=[("y4 XNOR2xp5_ASAP7_75t_R", "y4 XOR2xp5_ASAP7_75t_R")]),
                         "does not hold XNOR2xp5_ASAP7_75t_R as X4 once")

    def test_deck_with_another_wire(self):
        self.assertFails(run_post(deck=[("C4 y4 0 'wire'", "C4 y4 0 'buffer_wire'")]), "path 4 has the wire")

    def test_deck_of_the_other_load(self):
        self.assertFails(run_post(deck=[("C4 y4 0 'wire'", "C4 y4 0 'wire'\nX5L1 vss vdd y5 z5_1 INVx1_ASAP7_75t_R")]),
                         "loads path 5, which is not a light path")

    def test_garbled_list(self):
        self.assertFails(run_post(listing=[("4\tlight\tXNOR2xp5", "4\tlihgt\tXNOR2xp5")]), "unread line in the list")

    def test_without_environment(self):
        self.assertFails(run_post(environment=False), "SIGNOFF_CORNER is not set")


if __name__ == "__main__":
    unittest.main()
