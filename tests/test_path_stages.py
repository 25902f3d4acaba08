# Tests of scripts/path_stages.py and scripts/path_causes.py

import hashlib
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "path_stages.py"

sys.path.insert(0, str(ROOT / "scripts"))
import path_causes  # noqa: E402
import path_stages  # noqa: E402
from path_stages import StageError  # noqa: E402


def run_tool(library="path_stages_chain.lib", verilog="path_stages_chain.v", causes=False):
    """Runs the script on the chain of two ideal stages, and returns the process and the report (None when
    none was written)."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "paths.md"
        command = [
            sys.executable, str(SCRIPT), "--deck", str(CASES / "path_stages_chain.sp"),
            "--verilog", str(CASES / verilog), "--library", str(CASES / library), "--top", "chain",
            "--out", str(out), "--work", str(Path(folder) / "work"), "--jobs", "1",
        ]
        if causes:
            command.append("--causes")
        process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        return process, out.read_text() if out.exists() else None


def table(text, first_header):
    """Rows of the report's table whose header starts with first_header, as dictionaries."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"| {first_header} |"))
    names = [cell.strip() for cell in lines[start].strip("|").split("|")]
    rows = []
    for line in lines[start + 2 :]:
        if not line.startswith("|"):
            break
        rows.append(dict(zip(names, (cell.strip() for cell in line.strip("|").split("|")))))
    return rows


def stage_rows(text):
    return {(row["input"], row["stage"]): row for row in table(text, "chain | view | input | stage | cell | arc")}


def path_rows(text):
    return {row["input"]: row for row in table(text, "chain | view | input | ngspice (ps)")}


class Chain(unittest.TestCase):
    """The two ideal stages delay their input by exactly 10 and 20 ps, and the second halves the slew."""

    def assertFails(self, result, message):
        process, text = result
        self.assertNotEqual(process.returncode, 0)
        self.assertRegex(process.stderr, message)
        self.assertIsNone(text)

    def test_stages_of_the_ideal_chain(self):
        process, text = run_tool()
        self.assertEqual(process.returncode, 0, process.stderr)
        rows = stage_rows(text)
        # OpenSTA's delays are the library's cell_fall and then cell_rise of each cell
        expected = {
            ("rise", "X1"): ("A rise to Y fall", "10.00", "11.00", "+1.00", "30.00", "29.00"),
            ("rise", "X2"): ("A fall to Y fall", "20.00", "20.25", "+0.25", "15.00", "14.00"),
            ("fall", "X1"): ("A fall to Y rise", "10.00", "12.00", "+2.00", "30.00", "31.00"),
            ("fall", "X2"): ("A rise to Y rise", "20.00", "20.50", "+0.50", "15.00", "16.00"),
        }
        for key, (arc, ngspice, sta, difference, slew, sta_slew) in expected.items():
            row = rows[key]
            self.assertEqual(
                (row["arc"], row["delay ngspice (ps)"], row["delay OpenSTA (ps)"], row["difference (ps)"],
                 row["slew ngspice (ps)"], row["slew OpenSTA (ps)"], row["slew of OpenSTA's arc (ps)"]),
                (arc, ngspice, sta, difference, slew, sta_slew, sta_slew),
                key,
            )
        # X2's pin is a 0.25 fF capacitor behind a line of 1 GOhm
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(float(rows[(edge, "X1")]["load whole edge (fF)"]), 0.25, delta=0.002)
            self.assertAlmostEqual(float(rows[(edge, "X1")]["load to threshold (fF)"]), 0.25, delta=0.002)
            self.assertEqual(rows[(edge, "X2")]["load whole edge (fF)"], "-")

        paths = path_rows(text)
        self.assertEqual(
            [(paths[edge]["ngspice (ps)"], paths[edge]["OpenSTA (ps)"], paths[edge]["error"]) for edge in ("rise", "fall")],
            [("30.00", "31.25", "+4.17 %"), ("30.00", "32.50", "+8.33 %")],
        )
        library = table(text, "chain | view | library")[0]
        digest = hashlib.sha256((CASES / "path_stages_chain.lib").read_bytes()).hexdigest()
        self.assertEqual((library["library"], library["SHA-256"]), ("`tests/cases/path_stages_chain.lib`", digest[:16]))

    def test_worst_stage_first(self):
        process, text = run_tool()
        self.assertEqual(process.returncode, 0, process.stderr)
        paths = path_rows(text)
        self.assertEqual((paths["rise"]["worst stage"], paths["rise"]["its difference (ps)"]), ("X1 DELAYINV", "+1.00"))
        self.assertEqual((paths["fall"]["worst stage"], paths["fall"]["its difference (ps)"]), ("X1 DELAYINV", "+2.00"))

    def test_worst_stage_second(self):
        process, text = run_tool("path_stages_chain_second.lib")
        self.assertEqual(process.returncode, 0, process.stderr)
        paths = path_rows(text)
        self.assertEqual((paths["rise"]["worst stage"], paths["rise"]["its difference (ps)"]), ("X2 DELAYBUF", "+2.00"))
        self.assertEqual((paths["fall"]["worst stage"], paths["fall"]["its difference (ps)"]), ("X2 DELAYBUF", "+3.00"))

    def test_slew_thresholds_from_the_header(self):
        # at 20 and 80 % the input ramp of 37.5 ps rail to rail gives 22.5 ps, and the gain of 2 halves it
        process, text = run_tool("path_stages_chain_20_80.lib")
        self.assertEqual(process.returncode, 0, process.stderr)
        rows = stage_rows(text)
        for edge in ("rise", "fall"):
            self.assertEqual(rows[(edge, "X1")]["slew ngspice (ps)"], "22.50")
            self.assertEqual(rows[(edge, "X2")]["slew ngspice (ps)"], "11.25")

    def test_causes(self):
        # a stage alone gives its own delay every way it is driven and loaded, so only the table differs
        process, text = run_tool(causes=True)
        self.assertEqual(process.returncode, 0, process.stderr)
        rows = {(row["input"], row["stage"]): row for row in table(text, "chain | view | input | stage | cell | OpenSTA (ps)")}
        tables = {("rise", "X1"): "+1.00", ("rise", "X2"): "+0.25", ("fall", "X1"): "+2.00", ("fall", "X2"): "+0.50"}
        for key, difference in tables.items():
            row = rows[key]
            self.assertEqual(row["table"], difference, key)
            for term in ("side state", "input slew", "waveform", "load"):
                self.assertIn(row[term], ("+0.00", "-0.00"), (key, term))
            self.assertEqual(row["alone (ps)"], row["chain (ps)"], key)
            self.assertEqual(row["slowest state"], "none")
        sums = {row["input"]: row for row in table(text, "chain | view | input | OpenSTA less ngspice (ps)")}
        self.assertEqual(sums["rise"]["table"], "+1.25 (+4.17 %)")
        self.assertEqual(sums["fall"]["table"], "+2.50 (+8.33 %)")

    def test_edge_that_opensta_inverts(self):
        self.assertFails(run_tool("path_stages_chain_inverting.lib"), "OpenSTA has a rise at X2/Y on the input rise, ngspice a fall")

    def test_verilog_on_another_net_than_the_deck(self):
        self.assertFails(run_tool(verilog="path_stages_chain_other_net.v"), "X2/A is on n1 in the deck and on in in the Verilog")

    def test_missing_library(self):
        self.assertFails(run_tool("path_stages_chain_nothere.lib"), "cannot read the library")


class Report(unittest.TestCase):
    def test_points(self):
        points, arrival = path_stages.sta_points((CASES / "path_stages_report.txt").read_text())
        self.assertEqual(arrival, 31.25)
        self.assertEqual([point["pin"] for point in points], ["in", "X1/A", "X1/Y", "X2/A", "X2/Y", "out"])
        self.assertEqual((points[2]["cap"], points[2]["slew"], points[2]["delay"]), (0.25, 29.0, 11.0))
        self.assertIsNone(points[1]["cap"])
        stages = path_stages.sta_stages(points, "rise")
        self.assertEqual([(stage["instance"], stage["delay"], stage["load"]) for stage in stages], [("X1", 11.0, 0.25), ("X2", 20.25, 50.0)])

    def test_garbled_line(self):
        with self.assertRaisesRegex(StageError, "unread line in the OpenSTA report: .*2O.250000"):
            path_stages.sta_points((CASES / "path_stages_report_garbled.txt").read_text())

    def test_no_arrival(self):
        text = (CASES / "path_stages_report.txt").read_text().replace("data arrival time", "data arrival")
        with self.assertRaisesRegex(StageError, "unread line"):
            path_stages.sta_points(text)

    def test_path_read_as_the_other_edge(self):
        points, _ = path_stages.sta_points((CASES / "path_stages_report.txt").read_text())
        with self.assertRaisesRegex(StageError, "starts with a rise at in, not a fall"):
            path_stages.sta_stages(points, "fall")

    def test_dcalc(self):
        arcs = path_stages.dcalc_arcs((CASES / "path_stages_dcalc.txt").read_text())
        self.assertEqual(
            [(arc["from_edge"], arc["to_edge"], arc["delay"], arc["slew"]) for arc in arcs[("X2/A", "X2/Y")]],
            [("rise", "rise", 20.5, 16.0), ("fall", "fall", 20.25, 14.0)],
        )

    def test_dcalc_garbled_line(self):
        with self.assertRaisesRegex(StageError, "unread line in OpenSTA's report_dcalc: 'Slew: 14.000000'"):
            path_stages.dcalc_arcs((CASES / "path_stages_dcalc_garbled.txt").read_text())

    def test_dcalc_arc_without_slew(self):
        text = (CASES / "path_stages_dcalc.txt").read_text().replace("Slew = 14.000000\n", "")
        with self.assertRaisesRegex(StageError, "no delay or no slew for an arc of X2/A to X2/Y"):
            path_stages.dcalc_arcs(text)

    def test_arc_slew_by_edges_and_delay(self):
        arcs = {("X/A", "X/Y"): [
            {"from_edge": "rise", "to_edge": "rise", "delay": 10.0, "slew": 5.0},
            {"from_edge": "rise", "to_edge": "rise", "delay": 12.0, "slew": 7.0},
            {"from_edge": "fall", "to_edge": "rise", "delay": 12.0, "slew": 9.0},
        ]}
        stage = {"input": "X/A", "output": "X/Y", "input_edge": "rise", "output_edge": "rise", "delay": 12.0}
        self.assertEqual(path_stages.arc_slew(arcs, stage), 7.0)
        with self.assertRaisesRegex(StageError, "0 slews"):
            path_stages.arc_slew(arcs, dict(stage, delay=11.0))


class Measurements(unittest.TestCase):
    LOG = "path_stages t_a = 1.5E-10\npath_stages t_b = 2.5E-10\n"

    def test_values(self):
        self.assertEqual(path_stages.ngspice_values(self.LOG, ["t_a", "t_b"]), {"t_a": 1.5e-10, "t_b": 2.5e-10})

    def test_missing_measurement(self):
        with self.assertRaisesRegex(StageError, "holds 0 values of t_c, not one"):
            path_stages.ngspice_values(self.LOG, ["t_a", "t_b", "t_c"])

    def test_failed_measurement(self):
        # ngspice echoes a failed measurement with no value, after its own error line
        with self.assertRaisesRegex(StageError, "t_b is not a number: ''"):
            path_stages.ngspice_values("path_stages t_a = 1.5E-10\npath_stages t_b = \n", ["t_a", "t_b"])
        log = "Error: measure  t_b  when(WHEN) : out of interval\n" + self.LOG
        with self.assertRaisesRegex(StageError, "ngspice: Error: measure  t_b"):
            path_stages.ngspice_values(log, ["t_a", "t_b"])

    def test_measurement_twice(self):
        with self.assertRaisesRegex(StageError, "holds 2 values of t_a"):
            path_stages.ngspice_values(self.LOG + "path_stages t_a = 1.6E-10\n", ["t_a"])

    def test_net_that_stops_short_of_a_rail(self):
        header = path_stages.library_header((CASES / "path_stages_chain.lib").read_text())
        values = {"v_n_before_rise": 0.0, "v_n_before_fall": 0.62, "v_n_end": 0.0}
        values.update({f"t_n_{level}_rise": 1e-10 for level in path_stages.level_names(header).values()})
        with self.assertRaisesRegex(StageError, "net n goes from 0.000 V to 0.620 V on the input rise"):
            path_stages.net_edges(values, header, ["n"], "rise")
        values["v_n_before_fall"] = 0.64
        self.assertEqual(path_stages.net_edges(values, header, ["n"], "rise")["n"][0], "rise")

    def test_table_check_at_its_bound(self):
        path_stages.check_table("OpenSTA's delay of X1", 12.0009, 12.0)
        with self.assertRaisesRegex(StageError, "OpenSTA's delay of X1 is 12.0 ps, and the library's table gives 12.001100 ps"):
            path_stages.check_table("OpenSTA's delay of X1", 12.0011, 12.0)
        with self.assertRaisesRegex(StageError, "gives nan ps"):
            path_stages.check_table("OpenSTA's delay of X1", float("nan"), 12.0)

    def test_worst_stage_in_both_orders(self):
        rows = [{"sta_delay": 11.0, "ngspice_delay": 10.0}, {"sta_delay": 17.0, "ngspice_delay": 20.0}]
        self.assertEqual(path_stages.worst_stage(rows), 1)
        self.assertEqual(path_stages.worst_stage(rows[::-1]), 0)


class Library(unittest.TestCase):
    TEXT = (CASES / "path_stages_chain.lib").read_text()

    def test_header(self):
        header = path_stages.library_header(self.TEXT)
        self.assertEqual((header["nom_voltage"], header["slew_lower_threshold_pct_rise"], header["slew_upper_threshold_pct_fall"]), (0.7, 10.0, 90.0))

    def test_header_missing_attribute(self):
        with self.assertRaisesRegex(StageError, "gives slew_derate_from_library 0 times"):
            path_stages.library_header(self.TEXT.replace("slew_derate_from_library : 1;", ""))

    def test_header_garbled_attribute(self):
        with self.assertRaisesRegex(StageError, "nom_voltage is not a number: '0.7V'"):
            path_stages.library_header(self.TEXT.replace("nom_voltage : 0.7;", "nom_voltage : 0.7V;"))

    def test_thresholds_that_give_no_ramp(self):
        with self.assertRaisesRegex(StageError, "fall slew thresholds 90.0 and 90.0"):
            path_stages.library_header(self.TEXT.replace("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 90;"))

    def test_table_off_the_grid(self):
        library = (
            "lu_table_template (t) {\n  variable_1 : input_net_transition;\n  variable_2 : total_output_net_capacitance;\n}\n"
        )
        body = 'index_1 ("10, 20"); index_2 ("1, 3"); values ("10, 14", "20, 30");'
        # at (15, 2) each corner weighs a quarter; past the grid at (30, 5) both fractions are 2, so
        # 10 - 2 * 20 - 2 * 14 + 4 * 30
        self.assertAlmostEqual(path_stages.table_value(library, ("t", body), 15.0, 2.0), 18.5)
        self.assertAlmostEqual(path_stages.table_value(library, ("t", body), 30.0, 5.0), 62.0)
        swapped = library.replace("input_net_transition", "load").replace("total_output_net_capacitance", "input_net_transition")
        swapped = swapped.replace("load", "total_output_net_capacitance")
        with self.assertRaisesRegex(StageError, "not the input slew and then the load"):
            path_stages.table_value(swapped, ("t", body), 15.0, 2.0)

    def test_arc_by_when(self):
        # path_chain_R.lib gives XNOR2xp5 A to Y a cell_rise of 21 when B and of 40 when !B
        library = (CASES / "path_chain_R.lib").read_text()
        delay, _ = path_stages.library_arc(library, "XNOR2xp5_ASAP7_75t_R", "A", "Y", "rise", "rise", {"B": True})
        self.assertEqual(path_stages.table_value(library, delay, 30.0, 1.0), 21.0)
        delay, _ = path_stages.library_arc(library, "XNOR2xp5_ASAP7_75t_R", "A", "Y", "fall", "rise", {"B": False})
        self.assertEqual(path_stages.table_value(library, delay, 30.0, 1.0), 40.0)
        with self.assertRaisesRegex(StageError, "0 timing groups"):
            path_stages.library_arc(library, "XNOR2xp5_ASAP7_75t_R", "A", "Y", "rise", "rise", {"B": False})

    def test_functions(self):
        evaluate = path_stages.evaluate
        self.assertTrue(evaluate("(A & B) | (!A & !B)", {"A": False, "B": False}))
        self.assertFalse(evaluate("!((A1 & A2) | (B2 & B1))", {"A1": True, "A2": True, "B1": False, "B2": False}))
        # ^ binds tighter than &, and ' negates what stands before it
        self.assertTrue(evaluate("A ^ B & C", {"A": True, "B": False, "C": True}))
        self.assertFalse(evaluate("A ^ B & C", {"A": True, "B": False, "C": False}))
        self.assertTrue(evaluate("A' + B", {"A": False, "B": False}))
        with self.assertRaisesRegex(StageError, "unbalanced"):
            evaluate("!(A & B", {"A": True, "B": True})
        with self.assertRaisesRegex(StageError, "reads C, which has no level"):
            evaluate("A & C", {"A": True})

    def test_sensitising_states(self):
        states = path_causes.sensitising_states("!((A1 & A2) | (B2 & B1))", "A1", ["A2", "B1", "B2"], False)
        self.assertEqual(states, [
            {"A2": True, "B1": False, "B2": False}, {"A2": True, "B1": False, "B2": True}, {"A2": True, "B1": True, "B2": False},
        ])
        self.assertEqual(path_causes.sensitising_states("(A & B) | (!A & !B)", "A", ["B"], True), [{"B": True}])
        self.assertEqual(path_causes.sensitising_states("(A & B) | (!A & !B)", "A", ["B"], False), [{"B": False}])


class Causes(unittest.TestCase):
    def test_simplified_keeps_corners(self):
        points = [(t * 1e-12, 0.0) for t in range(10)] + [(t * 1e-12, (t - 9) * 0.1) for t in range(10, 17)]
        points += [(t * 1e-12, 0.7) for t in range(17, 30)]
        self.assertEqual(path_causes.simplified(points, 1e-4), [points[0], points[9], points[16], points[-1]])

    def test_simplified_at_its_tolerance(self):
        # a point just past the tolerance off the line stays, one just inside goes
        line = [(0.0, 0.0), (1.0, 0.0), (2.0, 0.0)]
        past = [line[0], (1.0, 1.01e-4), line[2]]
        inside = [line[0], (1.0, 0.99e-4), line[2]]
        self.assertEqual(path_causes.simplified(past, 1e-4), past)
        self.assertEqual(path_causes.simplified(inside, 1e-4), [line[0], line[2]])

    def test_waveform_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "waves.txt"
            path.write_text(" time v(in) v(n1)\n 0 0 0.7\n 1e-12 0.1 0.6\n 1e-12 0.1 0.6\n 2e-12 0.2 0.5\n")
            self.assertEqual(path_causes.waveform(path, "n1"), [(0.0, 0.7), (1e-12, 0.6), (2e-12, 0.5)])
            with self.assertRaisesRegex(StageError, "holds no waveform of n2"):
                path_causes.waveform(path, "n2")
            path.write_text(" time v(in) v(n1)\n 0 0 0.7\n 1e-12 0.1\n")
            with self.assertRaisesRegex(StageError, "unread line"):
                path_causes.waveform(path, "n1")
            path.unlink()
            with self.assertRaisesRegex(StageError, "cannot read the chain's waveforms"):
                path_causes.waveform(path, "n1")

    def test_reproduction_at_its_bound(self):
        path_causes.check_reproduction("X7", "fall", 10.27, 10.18)
        with self.assertRaisesRegex(StageError, "X7 alone .* gives 10.290 ps on the input fall, the chain 10.180 ps"):
            path_causes.check_reproduction("X7", "fall", 10.29, 10.18)
        with self.assertRaisesRegex(StageError, "gives nan ps"):
            path_causes.check_reproduction("X7", "fall", float("nan"), 10.18)


if __name__ == "__main__":
    unittest.main()
