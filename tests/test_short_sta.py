import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
PROCEDURES = [ROOT / "tcl" / "path_report.tcl", ROOT / "tcl" / "short_report.tcl"]
XNOR_A_WHEN_B = "path 24 load light cell XNOR2xp5 pin A when B group {A when B} side B=1 inverters 1 wire wire rise_out fall fall_out rise"


def tcl(body):
    """Runs body in tclsh after the short procedures, and returns the process."""
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "test.tcl"
        sources = "".join(f"source {{{procedures}}}\n" for procedures in PROCEDURES)
        script.write_text(f"{sources}{body}\n")
        return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def on_file(proc, text, *arguments):
    """Runs a procedure on a text (given through a file) and prints its result."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "input.txt"
        path.write_text(text)
        return tcl(
            f"set channel [open {{{path}}}]\n"
            "set text [read $channel]\n"
            "close $channel\n"
            f"if {{[catch {{{proc} $text {' '.join(arguments)}}} result]}} {{puts stderr $result; exit 1}}\n"
            "puts $result"
        )


def check_report(text, edge, path=XNOR_A_WHEN_B):
    return on_file("path_check_points", text, f"[short_expected R {{{path}}} {edge}]")


class Report(unittest.TestCase):
    def assertFails(self, process, message):
        self.assertNotEqual(process.returncode, 0)
        self.assertRegex(process.stderr, message)

    def test_rise_report(self):
        process = check_report((FIXTURES / "short_report_R_tt_24_rise.txt").read_text(), "rise")
        self.assertEqual(process.returncode, 0, process.stderr)
        self.assertEqual(process.stdout.strip(), "34.591")

    def test_fall_report(self):
        process = check_report((FIXTURES / "short_report_R_tt_24_fall.txt").read_text(), "fall")
        self.assertEqual(process.returncode, 0, process.stderr)
        self.assertEqual(process.stdout.strip(), "32.427")

    def test_rise_report_read_as_fall(self):
        self.assertFails(check_report((FIXTURES / "short_report_R_tt_24_rise.txt").read_text(), "fall"), "other arcs")

    def test_arc_of_the_other_side_state(self):
        # A when !B turns the edge over at X24/Y
        text = (FIXTURES / "short_report_R_tt_24_rise.txt").read_text()
        text = text.replace("v X24/Y (XNOR2xp5_ASAP7_75t_R)", "^ X24/Y (XNOR2xp5_ASAP7_75t_R)").replace("v y24 (out)", "^ y24 (out)")
        self.assertFails(check_report(text, "rise"), "other arcs")

    def test_other_cell(self):
        path = XNOR_A_WHEN_B.replace("XNOR2xp5", "XOR2xp5")
        self.assertFails(check_report((FIXTURES / "short_report_R_tt_24_rise.txt").read_text(), "rise", path), "other arcs")

    def test_garbled_line(self):
        text = (FIXTURES / "short_report_R_tt_24_rise.txt").read_text().replace("23.458   34.591", "23.4S8   34.591")
        self.assertFails(check_report(text, "rise"), "unread line in the report")

    def test_no_arrival(self):
        text = (FIXTURES / "short_report_R_tt_24_rise.txt").read_text().replace("data arrival time", "data time")
        self.assertFails(check_report(text, "rise"), "unread line|no data arrival time")

    def test_arrival_not_that_of_the_last_pin(self):
        text = (FIXTURES / "short_report_R_tt_24_rise.txt").read_text().replace(
            "           34.591   data arrival time", "           36.591   data arrival time")
        self.assertFails(check_report(text, "rise"), "36.591 ps is not that of the last pin")

    def test_no_path(self):
        self.assertFails(check_report("No paths found.\n", "rise"), "no path in the report")


class List(unittest.TestCase):
    def test_bench_lists(self):
        for flavour in ("R", "L", "SL"):
            process = on_file("short_read_list", (ROOT / "benches" / f"short_{flavour}.tsv").read_text())
            self.assertEqual(process.returncode, 0, process.stderr)
            self.assertEqual(process.stdout.count("path "), 68)

    def test_garbled_line(self):
        text = (CASES / "short_sta_list.tsv").read_text().replace("\tlight\t", "\tlihgt\t")
        self.assertNotEqual(on_file("short_read_list", text).returncode, 0)

    def test_short_line(self):
        text = (CASES / "short_sta_list.tsv").read_text().replace("\trise\tfall\n", "\trise\n", 1)
        self.assertNotEqual(on_file("short_read_list", text).returncode, 0)

    def test_other_columns(self):
        text = (CASES / "short_sta_list.tsv").read_text().replace("inverters\twire", "wire\tinverters")
        self.assertNotEqual(on_file("short_read_list", text).returncode, 0)

    def test_empty_list(self):
        self.assertNotEqual(on_file("short_read_list", "# nothing\n").returncode, 0)


class Deck(unittest.TestCase):
    def test_bench_decks(self):
        for flavour in ("R", "L", "SL"):
            for load, expected in (("light", ["20", "0.2", "2"]), ("heavy", ["20", "6", "80"])):
                process = on_file("short_deck_stimulus", (ROOT / "benches" / f"short_{flavour}_{load}.sp").read_text())
                self.assertEqual(process.returncode, 0, process.stderr)
                self.assertEqual(process.stdout.split(), expected)

    def test_no_buffer_wire(self):
        self.assertNotEqual(on_file("short_deck_stimulus", ".param slew=20p wire=0.2f\n").returncode, 0)

    def test_two_slews(self):
        self.assertNotEqual(on_file("short_deck_stimulus", ".param slew=20p wire=0.2f buffer_wire=2f\n.param slew=30p\n").returncode, 0)

    def test_wire_in_pf(self):
        self.assertNotEqual(on_file("short_deck_stimulus", ".param slew=20p wire=0.2p buffer_wire=2f\n").returncode, 0)


def run_short(library="short_chain_R.lib", flavour="R", view="tt", stale=True, environment=True, verilog=None, heavy=None):
    """Runs tcl/short.tcl in OpenSTA in a project root of its own, holding the cases as the benches of flavour
    and library as its candidate library at view, and returns the process and the arrival file's text
    (None when there is none)."""
    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)
        shutil.copytree(ROOT / "tcl", root / "tcl")
        (root / "benches").mkdir()
        shutil.copy(CASES / "short_sta_list.tsv", root / "benches" / f"short_{flavour}.tsv")
        (root / "benches" / f"short_{flavour}.v").write_text(verilog or (CASES / "short_sta.v").read_text())
        shutil.copy(CASES / "short_sta_light.sp", root / "benches" / f"short_{flavour}_light.sp")
        (root / "benches" / f"short_{flavour}_heavy.sp").write_text(heavy or (CASES / "short_sta_heavy.sp").read_text())
        out = root / "build" / "short" / f"{flavour}_{view}.txt"
        out.parent.mkdir(parents=True)
        if stale:
            out.write_text("left from an earlier run\n")
        if library:
            candidate = root / "build" / "candidate" / view / f"ubage_asap7_{flavour}_{view}.lib"
            candidate.parent.mkdir(parents=True)
            candidate.write_text(library if "\n" in library else (CASES / library).read_text())
        env = {key: value for key, value in os.environ.items() if key not in ("FLAVOUR", "VIEW")}
        if environment:
            env.update(FLAVOUR=flavour, VIEW=view)
        process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "tcl/short.tcl"], cwd=root, env=env,
                                 capture_output=True, text=True, timeout=120)
        return process, out.read_text() if out.exists() else None


def arrivals(text):
    return {name.strip(): value.strip() for name, value in (line.split("=") for line in text.splitlines())}


class Script(unittest.TestCase):
    def assertFails(self, result, message):
        process, text = result
        self.assertNotEqual(process.returncode, 0)
        self.assertRegex(process.stdout + process.stderr, message)
        self.assertIsNone(text)

    def test_arrival_by_hand(self):
        # Port rise: INVx1 falls into NAND2xp5 B's fall capacitance, 0.8 fF, at a 20 ps ramp, in the last interval
        # of both indices (x = 1/3, y = 1/3): cell_fall 4/9 * 5 + 2/9 * 10 + 2/9 * 12 + 1/9 * 22 = 9.5556 and
        # fall_transition 4/9 * 7 + 2/9 * 16 + 2/9 * 15 + 1/9 * 30 = 13.3333. NAND2xp5 from B rises into INVx1 A's
        # rise capacitance and the wire, 0.6 + 0.2 fF (x = 1/3, y = 1/2): cell_rise 1/3 * 9 + 1/3 * 14 + 1/6 * 13
        # + 1/6 * 19 = 13.0. Port fall: INVx1 rises into 0.7 fF (x = 1/3, y = 1/4): cell_rise 1/2 * 6 + 1/6 * 11
        # + 1/4 * 13 + 1/12 * 25 = 10.1667, rise_transition 1/2 * 8 + 1/6 * 18 + 1/4 * 17 + 1/12 * 33 = 14.0;
        # NAND2xp5 falls into 0.5 + 0.2 fF (x = 0.4, y = 1/3): cell_fall 0.4 * 8 + 0.2 * 13 + 4/15 * 12 + 2/15 * 17
        # = 11.2667.
        process, text = run_short()
        self.assertEqual(process.returncode, 0, process.stdout + process.stderr)
        values = arrivals(text)
        self.assertAlmostEqual(float(values["path1_rise_ps"]), 9.5556 + 13.0, delta=0.001)
        self.assertAlmostEqual(float(values["path1_fall_ps"]), 10.1667 + 11.2667, delta=0.001)
        self.assertEqual({key: values[key] for key in ("flavour", "view", "library", "slew_ps", "light_wire_ff", "heavy_wire_ff")},
                         {"flavour": "R", "view": "tt", "library": "build/candidate/tt/ubage_asap7_R_tt.lib", "slew_ps": "20",
                          "light_wire_ff": "0.2", "heavy_wire_ff": "6"})

    def test_heavy_path_through_the_when_arc(self):
        # the INVx1 falls into XNOR2xp5 A, 0.9 fF (x = 1/3, y = 5/12): 10.1111, then the A when B arc's 22 ps
        process, text = run_short()
        self.assertEqual(process.returncode, 0, process.stdout + process.stderr)
        self.assertAlmostEqual(float(arrivals(text)["path2_rise_ps"]), 10.1111 + 22, delta=0.001)

    def test_xnor_when_swapped(self):
        # OpenSTA disables the arc whose sense disagrees with the function at B = 1, so no path is left
        library = (CASES / "short_chain_R.lib").read_text().replace('when : "B";', 'when : "TMP";').replace(
            'when : "!B";', 'when : "B";').replace('when : "TMP";', 'when : "!B";')
        self.assertFails(run_short(library), "no path in the report|other arcs")

    def test_side_input_of_the_other_state(self):
        verilog = (CASES / "short_sta.v").read_text().replace(".B(1'b1), .Y(y2)", ".B(1'b0), .Y(y2)")
        self.assertFails(run_short(verilog=verilog), "other arcs")

    def test_warning_while_reading(self):
        library = (CASES / "short_chain_R.lib").read_text().replace('related_pin : "A";\n        timing_sense : negative_unate;\n'
                                                                     '        timing_type : combinational;\n        cell_rise (gate_3x3)',
                                                                     'related_pin : "D";\n        timing_sense : negative_unate;\n'
                                                                     '        timing_type : combinational;\n        cell_rise (gate_3x3)')
        self.assertFails(run_short(library), "OpenSTA: Warning")

    def test_decks_of_two_slews(self):
        heavy = (CASES / "short_sta_heavy.sp").read_text().replace("slew=20p", "slew=30p")
        self.assertFails(run_short(heavy=heavy), "slew 20 ps differs from the heavy deck's 30 ps")

    def test_missing_library(self):
        self.assertFails(run_short(None), "ubage_asap7_R_tt.lib")

    def test_without_flavour(self):
        self.assertFails(run_short(stale=False, environment=False), "set FLAVOUR")


if __name__ == "__main__":
    unittest.main()
