import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import short_paths  # noqa: E402

KIT_FUNCTIONS = {
    "AOI22xp5": "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)",
    "MAJIxp5": "(!A * !B) + (!A * !C) + (!B * !C)",
    "XNOR2xp5": "(A * B) + (!A * !B)",
    "OAI21xp5": "(!A1 * !A2) + (!B)",
}


def states(inputs, cell, pin, when=None):
    return [(short_paths.side_text(side), positive)
            for side, positive in short_paths.side_states(inputs, KIT_FUNCTIONS[cell], pin, when)]


class SideStates(unittest.TestCase):
    def test_aoi22_a1_has_three(self):
        self.assertEqual(states(["A1", "A2", "B1", "B2"], "AOI22xp5", "A1"),
                         [("A2=1 B1=0 B2=0", False), ("A2=1 B1=0 B2=1", False), ("A2=1 B1=1 B2=0", False)])

    def test_maji_a_has_two(self):
        self.assertEqual(states(["A", "B", "C"], "MAJIxp5", "A"), [("B=0 C=1", False), ("B=1 C=0", False)])

    def test_oai21_has_one_for_a1_and_three_for_b(self):
        self.assertEqual(states(["A1", "A2", "B"], "OAI21xp5", "A1"), [("A2=0 B=1", False)])
        self.assertEqual(states(["A1", "A2", "B"], "OAI21xp5", "B"), [("A1=0 A2=1", False), ("A1=1 A2=0", False), ("A1=1 A2=1", False)])

    def test_xnor2_a_has_one_for_each_when(self):
        self.assertEqual(states(["A", "B"], "XNOR2xp5", "A", "B"), [("B=1", True)])
        self.assertEqual(states(["A", "B"], "XNOR2xp5", "A", "!B"), [("B=0", False)])

    def test_pin_that_nothing_sensitises(self):
        with self.assertRaisesRegex(short_paths.ShortError, "no side state sensitises C"):
            short_paths.side_states(["A", "B", "C"], "(A * B)", "C", None)

    def test_when_that_never_holds(self):
        with self.assertRaisesRegex(short_paths.ShortError, "no side state sensitises A when"):
            short_paths.side_states(["A", "B"], "(A * B)", "A", "(B * !B)")


class OutputEdges(unittest.TestCase):
    def test_inverting_cell(self):
        # port rise: the INVx1 falls, so an inverting cell's output rises
        self.assertEqual(short_paths.output_edges(False), ("rise", "fall"))

    def test_following_cell(self):
        self.assertEqual(short_paths.output_edges(True), ("fall", "rise"))


def kit_paths(flavour="R"):
    cells = [f"{cell}_ASAP7_75t_{flavour}" for cell in short_paths.project_cells()]
    netlist, liberty = short_paths.kit_files(os.environ["PDK_ROOT"], os.environ["FLOW_HOME"], flavour)
    ports = short_paths.kit_ports(netlist.read_text(), cells)
    return short_paths.circuits(cells, ports, short_paths.kit_cell_bodies(liberty, cells)), ports


class Kit(unittest.TestCase):
    """The generator on the kit's netlist and Liberty, as make runs it."""

    @classmethod
    def setUpClass(cls):
        cls.paths, cls.ports = kit_paths()

    def groups(self, load):
        found = {}
        for path in self.paths:
            if path["load"] == load:
                found.setdefault((path["cell"], path["group"]), []).append(path)
        return found

    def test_every_group_and_its_states(self):
        counts = {key: len(paths) for key, paths in self.groups("light").items()}
        self.assertEqual(counts, {
            ("AOI22xp5", "A1"): 3, ("AOI22xp5", "A2"): 3, ("AOI22xp5", "B1"): 3, ("AOI22xp5", "B2"): 3,
            ("OAI21xp5", "A1"): 1, ("OAI21xp5", "A2"): 1, ("OAI21xp5", "B"): 3,
            ("MAJIxp5", "A"): 2, ("MAJIxp5", "B"): 2, ("MAJIxp5", "C"): 2,
            ("XNOR2xp5", "A when B"): 1, ("XNOR2xp5", "A when !B"): 1, ("XNOR2xp5", "B when A"): 1, ("XNOR2xp5", "B when !A"): 1,
            ("NAND3xp33", "A"): 1, ("NAND3xp33", "B"): 1, ("NAND3xp33", "C"): 1,
            ("BUFx8", "A"): 1, ("INVx1", "A"): 1, ("NAND2xp5", "A"): 1, ("NAND2xp5", "B"): 1,
        })
        self.assertEqual(self.groups("heavy").keys(), self.groups("light").keys())

    def test_side_states_of_the_kit(self):
        groups = self.groups("light")
        self.assertEqual([short_paths.side_text(path["side"]) for path in groups[("AOI22xp5", "A1")]],
                         ["A2=1 B1=0 B2=0", "A2=1 B1=0 B2=1", "A2=1 B1=1 B2=0"])
        self.assertEqual([short_paths.side_text(path["side"]) for path in groups[("MAJIxp5", "A")]], ["B=0 C=1", "B=1 C=0"])
        self.assertEqual([short_paths.side_text(path["side"]) for path in groups[("XNOR2xp5", "A when B")]], ["B=1"])

    def test_output_edges(self):
        groups = self.groups("light")
        edges = lambda key: (groups[key][0]["rise_out"], groups[key][0]["fall_out"])
        self.assertEqual(edges(("XNOR2xp5", "A when B")), ("fall", "rise"))
        self.assertEqual(edges(("XNOR2xp5", "A when !B")), ("rise", "fall"))
        self.assertEqual(edges(("BUFx8", "A")), ("fall", "rise"))
        self.assertEqual(edges(("NAND2xp5", "B")), ("rise", "fall"))

    def test_loads(self):
        for path in self.paths:
            buffer = path["cell"] == "BUFx8"
            expected = {("light", False): (1, "wire"), ("heavy", False): (8, "wire"),
                        ("light", True): (4, "buffer_wire"), ("heavy", True): (16, "buffer_wire")}[(path["load"], buffer)]
            self.assertEqual((path["inverters"], path["wire"]), expected, path)

    def test_nodes_in_the_kit_port_order(self):
        # OAI21xp5's kit port order is A1 VSS VDD A2 B Y
        path = next(path for path in self.paths if path["cell"] == "OAI21xp5" and path["pin"] == "A2")
        self.assertEqual(self.ports[path["full"]], ["A1", "VSS", "VDD", "A2", "B", "Y"])
        self.assertEqual(short_paths.nodes(path, self.ports),
                         f"vss vss vdd a{path['path']} vdd y{path['path']}")

    def test_committed_files_are_the_generators(self):
        with tempfile.TemporaryDirectory() as folder:
            process = subprocess.run([sys.executable, str(ROOT / "scripts" / "short_paths.py"), "--out", folder],
                                     capture_output=True, text=True, timeout=300)
            self.assertEqual(process.returncode, 0, process.stderr)
            written = sorted(path.name for path in Path(folder).iterdir())
            self.assertEqual(written, sorted(path.name for path in (ROOT / "benches").glob("short_*") if path.suffix != ".py"))
            for name in written:
                self.assertEqual((Path(folder) / name).read_text(), (ROOT / "benches" / name).read_text(), name)
                self.assertTrue((ROOT / "benches" / name).read_text().split("\n")[0].lstrip("*/# ").startswith("written by scripts/short_paths.py"))


class KitLiberty(unittest.TestCase):
    """Timing groups read from a case in the kit's manner."""

    @classmethod
    def setUpClass(cls):
        cls.bodies = short_paths.cell_bodies((CASES / "short_kit_cells.lib").read_text(), {"AND2like", "XNOR2like"})

    def test_group_without_when_stands_for_its_copies(self):
        inputs, output, function, groups = short_paths.cell_groups(self.bodies["AND2like"])
        self.assertEqual((inputs, output, function), (["A", "B"], "Y", "(A * B)"))
        self.assertEqual(groups, [("A", None, "positive_unate"), ("B", None, "positive_unate")])

    def test_when_groups_alone_stay(self):
        _, _, _, groups = short_paths.cell_groups(self.bodies["XNOR2like"])
        self.assertEqual(groups, [("A", "B", "positive_unate"), ("A", "!B", "negative_unate"), ("B", "A", "negative_unate")])

    def test_sense_that_the_function_denies(self):
        ports = {"XNOR2like": ["VSS", "VDD", "A", "B", "Y"]}
        with self.assertRaisesRegex(short_paths.ShortError, "XNOR2like B when A is negative_unate, its side states give positive_unate"):
            short_paths.circuits(["XNOR2like"], ports, self.bodies)

    def test_port_missing_from_the_netlist(self):
        ports = {"AND2like": ["VSS", "VDD", "A", "Y"]}
        with self.assertRaisesRegex(short_paths.ShortError, "AND2like has no port B in the kit netlist"):
            short_paths.circuits(["AND2like"], ports, self.bodies)

    def test_cell_missing_from_the_netlist(self):
        with self.assertRaisesRegex(short_paths.ShortError, "no .subckt of XNOR2like"):
            short_paths.kit_ports(".subckt AND2like VSS VDD A B Y\n.ends\n", ["AND2like", "XNOR2like"])

    def test_kit_of_an_unknown_root(self):
        with self.assertRaisesRegex(short_paths.ShortError, "kit netlist not found"):
            short_paths.kit_files("/nokit", "/nokit", "R")


if __name__ == "__main__":
    unittest.main()
