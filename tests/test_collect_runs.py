# ---------------------------------------------------------------------------
# test_collect_runs.py  Per-corner table from a signoff sim folder
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import shutil
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "collect_runs"
SPEC = importlib.util.spec_from_file_location("collect_runs", ROOT / "sweeps" / "collect_runs.py")
FIGURES = "vref_v,trim_code,vref_quiet_v,trim_code_quiet,shift_pct"


def load_module():
    module = importlib.util.module_from_spec(SPEC)
    SPEC.loader.exec_module(module)
    return module


class CollectRuns(unittest.TestCase):
    def setUp(self):
        self.collect_runs = load_module()
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.case = self.folder / "case"
        shutil.copytree(CASE, self.case)
        self.target = self.folder / "result.md"

    def run_script(self, corners="tt,ss_cold,ff_hot", log=None):
        self.collect_runs.main([str(self.case), str(log or self.case / "signoff.log"), str(self.target),
                                "--bench", "wake_noisy", "--corners", corners, "--figures", FIGURES,
                                "--title", "1. Wake at 1 GHz", "--command", "make wake-noisy-1g",
                                "--commit", "abc1234"])
        return self.target.read_text()

    def row(self, text, corner):
        rows = [line for line in text.splitlines() if line.startswith(f"| {corner} |")]
        self.assertEqual(len(rows), 1, text)
        return [field.strip() for field in rows[0].strip("|").split("|")]

    # ------------------------------------------------------------ known answers
    def test_figures_in_their_columns(self):
        fields = self.row(self.run_script(), "tt")
        self.assertEqual(fields[1:6], ["1.2071", "30", "1.20919", "29", "0.172674"])
        self.assertIn("shift_pct=0.17267", fields[6])

    def test_corner_order_follows_the_argument(self):
        text = self.run_script(corners="ff_hot,tt")
        order = [line.split("|")[1].strip() for line in text.splitlines() if line.startswith("| ff_hot") or line.startswith("| tt")]
        self.assertEqual(order, ["ff_hot", "tt"])
        self.assertEqual(self.row(text, "tt")[5], "0.172674")

    def test_longer_corner_name_wins(self):
        self.assertEqual(self.collect_runs.run_corner("ff_hot_low_fin_1e9", ["ff_hot", "ff_hot_low"]), "ff_hot_low")
        self.assertEqual(self.collect_runs.run_corner("ff_hot_fin_1e9", ["ff_hot_low", "ff_hot"]), "ff_hot")
        self.assertIsNone(self.collect_runs.run_corner("ss_hot", ["ss_cold"]))

    # ------------------------------------------------------------ failed and missing runs
    def test_failed_run_is_recorded(self):
        fields = self.row(self.run_script(), "ss_cold")
        self.assertEqual(fields[1:6], ["", "", "", "", ""])
        self.assertIn("Timestep too small", fields[6])
        self.assertIn("the measure vref_v found nothing", fields[6])

    def test_missing_run_is_recorded(self):
        fields = self.row(self.run_script(), "ff_hot")
        self.assertIn("no run folder", fields[6])

    def test_row_lines_are_copied(self):
        text = self.run_script()
        self.assertIn("row wake_under_injection_1g, not measured: 2 of 3 runs gave no value", text)
        self.assertIn("| wake_under_injection_1g | tt fin=1000000000.0 | 0.172674 | % | schematic |", text)

    def test_empty_figure_is_a_failed_run(self):
        log = self.case / "spec" / "wake_noisy" / "tt_fin_1000000000.0" / "run.log"
        log.write_text(log.read_text().replace("shift_pct = 0.172674", "Error: no such vector\nshift_pct = "))
        fields = self.row(self.run_script(), "tt")
        self.assertEqual(fields[5], "")
        self.assertIn("no shift_pct: Error: no such vector", fields[6])

    # ------------------------------------------------------------ bad input
    def test_missing_folder_fails(self):
        shutil.rmtree(self.case / "spec" / "wake_noisy")
        with self.assertRaises(SystemExit):
            self.run_script()

    def test_missing_signoff_log_fails(self):
        with self.assertRaises(SystemExit):
            self.run_script(log=self.case / "absent.log")

    def test_missing_values_fails(self):
        (self.case / "spec" / "values.csv").unlink()
        with self.assertRaises(SystemExit):
            self.run_script()

    def test_garbled_values_fail(self):
        (self.case / "spec" / "values.csv").write_text("row;value\nwake;0.1\n")
        with self.assertRaises(SystemExit):
            self.run_script()

    def test_garbled_figure_fails(self):
        log = self.case / "spec" / "wake_noisy" / "tt_fin_1000000000.0" / "run.log"
        log.write_text(log.read_text().replace("shift_pct = 0.172674", "shift_pct = 0.17x"))
        with self.assertRaises(SystemExit):
            self.run_script()


if __name__ == "__main__":
    unittest.main()
