import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import short_report  # noqa: E402

VIEWS = ("tt", "tt_eol_step")


def signoff_folder(root, skip=(), tables=None, values=None, report=None):
    """A project root holding signoff/ubage.toml and the runs of its short benches, as signoff and the post
    script leave them; skip names (bench, view) runs that left no table, tables maps them to other texts."""
    (root / "signoff").mkdir()
    shutil.copy(CASES / "short_report_config.toml", root / "signoff" / "ubage.toml")
    folder = root / "build" / "signoff" / "ubage"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values or (CASES / "short_report_values.csv").read_text())
    (folder / "report.json").write_text(report or (CASES / "short_report.json").read_text())
    for load in ("light", "heavy"):
        for view in VIEWS:
            run = folder / "spec" / f"short_R_{load}" / view
            run.mkdir(parents=True)
            if (load, view) in skip:
                continue
            text = (tables or {}).get((load, view)) or (CASES / f"short_report_{load}.tsv").read_text().replace("VIEW", view)
            (run / "short_paths.tsv").write_text(text)
    return folder


class Collect(unittest.TestCase):
    def collect(self, **changes):
        with tempfile.TemporaryDirectory() as name:
            root = Path(name)
            folder = signoff_folder(root, **changes)
            return short_report.collect([folder], root)

    def test_worst_of_each_run(self):
        runs, statuses = self.collect()
        self.assertEqual(sorted(runs), sorted(("R", view, load) for load in ("heavy", "light") for view in VIEWS))
        light = short_report.worst(runs[("R", "tt", "light")])
        self.assertEqual((light["cell"], light["group"], light["port_edge"], light["error_pct"]), ("NAND2xp5", "A", "fall", -7.0))
        heavy = short_report.worst(runs[("R", "tt", "heavy")])
        self.assertEqual((heavy["cell"], heavy["port_edge"], heavy["error_pct"]), ("NAND2xp5", "rise", 8.0))
        self.assertEqual([status[:3] for status in statuses], [("ubage", "short_R_light", "pass"), ("ubage", "short_R_heavy", "pass")])

    def test_slowest_state_of_each_group(self):
        runs, _ = self.collect()
        (rise, count), (fall, _) = runs[("R", "tt", "light")][("AOI22xp5", "A1", "rise")], runs[("R", "tt", "light")][("AOI22xp5", "A1", "fall")]
        self.assertEqual((rise["path"], count, fall["path"]), ("3", 2, "2"))

    def test_worst_in_both_orders(self):
        row = lambda error: {"error_pct": error}
        self.assertEqual(short_report.worst({1: (row(3.0), 1), 2: (row(-5.0), 1)})["error_pct"], -5.0)
        self.assertEqual(short_report.worst({1: (row(-5.0), 1), 2: (row(3.0), 1)})["error_pct"], -5.0)
        self.assertEqual(short_report.worst({1: (row(5.0), 1), 2: (row(-3.0), 1)})["error_pct"], 5.0)
        self.assertEqual(short_report.worst({1: (row(-3.0), 1), 2: (row(5.0), 1)})["error_pct"], 5.0)

    def test_run_without_table(self):
        with self.assertRaisesRegex(short_report.ReportError, "short_R_heavy at tt_eol_step: no table of the post script"):
            self.collect(skip=[("heavy", "tt_eol_step")])

    def test_table_of_another_view(self):
        other = (CASES / "short_report_light.tsv").read_text().replace("VIEW", "tt_eol_vth")
        with self.assertRaisesRegex(short_report.ReportError, "holds R light at tt_eol_vth, not R light at tt"):
            self.collect(tables={("light", "tt"): other})

    def test_garbled_table(self):
        garbled = (CASES / "short_report_light.tsv").read_text().replace("VIEW", "tt").replace("23.250", "23.2S0")
        with self.assertRaisesRegex(short_report.ReportError, "sta_ps is not a number: '23.2S0'"):
            self.collect(tables={("light", "tt"): garbled})

    def test_group_with_two_slowest_states(self):
        twice = (CASES / "short_report_light.tsv").read_text().replace("VIEW", "tt").replace("30.900\tno\t-", "30.900\tyes\t3.000")
        with self.assertRaisesRegex(short_report.ReportError, "AOI22xp5 A1 rise has 2 slowest states"):
            self.collect(tables={("light", "tt"): twice})

    def test_figure_that_signoff_did_not_judge(self):
        values = (CASES / "short_report_values.csv").read_text().replace("short_R_heavy,tt_eol_step,8.0", "short_R_heavy,tt_eol_step,8.002")
        with self.assertRaisesRegex(short_report.ReportError, "is not signoff's figure 8.002 %"):
            self.collect(values=values)
        values = (CASES / "short_report_values.csv").read_text().replace("short_R_heavy,tt_eol_step,8.0", "short_R_heavy,tt_eol_step,8.001")
        self.assertEqual(len(self.collect(values=values)[0]), 4)

    def test_figure_missing_from_signoff(self):
        values = (CASES / "short_report_values.csv").read_text().replace("short_R_light,tt,-7.0,%,configured\n", "")
        with self.assertRaisesRegex(short_report.ReportError, "no figure of short_R_light at tt"):
            self.collect(values=values)

    def test_row_missing_from_signoffs_report(self):
        report = (CASES / "short_report.json").read_text().replace('"short_R_heavy"', '"short_R_other"')
        with self.assertRaisesRegex(short_report.ReportError, "does not judge short_R_heavy"):
            self.collect(report=report)

    def test_garbled_signoff_report(self):
        with self.assertRaisesRegex(short_report.ReportError, "cannot read signoff's figures"):
            self.collect(report="{")


class Libraries(unittest.TestCase):
    def libraries(self, sta_text=None, library=b"library (x) {}\n"):
        with tempfile.TemporaryDirectory() as name:
            root = Path(name)
            (root / "build" / "short").mkdir(parents=True)
            (root / "build" / "lib").mkdir(parents=True)
            if library is not None:
                (root / "build" / "lib" / "x.lib").write_bytes(library)
            if sta_text is not None:
                (root / "build" / "short" / "R_tt.txt").write_text(sta_text)
            return short_report.libraries({("R", "tt", "light"): {}, ("R", "tt", "heavy"): {}}, root)

    def test_library_and_its_digest(self):
        # sha256sum of "library (x) {}\n"
        found = self.libraries("flavour = R\nlibrary = build/lib/x.lib\n")
        self.assertEqual(found, {("R", "tt"): ("build/lib/x.lib", "33c084f91c60f270")})

    def test_missing_sta_file(self):
        with self.assertRaisesRegex(short_report.ReportError, "no OpenSTA file of R at tt"):
            self.libraries()

    def test_sta_file_without_library(self):
        with self.assertRaisesRegex(short_report.ReportError, "names 0 libraries"):
            self.libraries("flavour = R\n")

    def test_missing_library(self):
        with self.assertRaisesRegex(short_report.ReportError, "cannot read the library of R at tt"):
            self.libraries("library = build/lib/x.lib\n", library=None)


class Markdown(unittest.TestCase):
    def test_worst_rows_and_paths(self):
        with tempfile.TemporaryDirectory() as name:
            root = Path(name)
            folder = signoff_folder(root)
            runs, statuses = short_report.collect([folder], root)
        libraries = {("R", "tt"): ("build/lib/tt/ubage_asap7_R_tt.lib", "0123456789abcdef")}
        text = short_report.markdown(runs, statuses, libraries, ["build/signoff/ubage"], "scripts/short_report.py --out x.md", "abc1234")
        self.assertIn("| R | tt | `build/lib/tt/ubage_asap7_R_tt.lib` | 0123456789abcdef |", text)
        self.assertIn("at commit abc1234, with the command\n\n    scripts/short_report.py --out x.md\n", text)
        self.assertIn("| R | tt | light | -7.00 % | NAND2xp5 | A | fall | B=1 | 25.00 | 23.25 |", text)
        self.assertIn("| R | tt_eol_step | heavy | +8.00 % | NAND2xp5 | A | rise | B=1 | 50.00 | 54.00 |", text)
        self.assertIn("| AOI22xp5 | A1 | fall | 2 | 40.00 | 42.40 | +6.00 % | 80.00 | 84.00 | +5.00 % |", text)
        self.assertIn("| ubage | short_R_light | pass |", text)


class Command(unittest.TestCase):
    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as name:
            out = Path(name) / "short_paths.md"
            process = subprocess.run([sys.executable, str(ROOT / "scripts" / "short_report.py"), "--signoff",
                                      str(Path(name) / "ubage"), "--out", str(out)], capture_output=True, text=True, timeout=60)
            self.assertNotEqual(process.returncode, 0)
            self.assertIn("cannot read", process.stderr)
            self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
