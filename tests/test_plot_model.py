# ---------------------------------------------------------------------------
# test_plot_model.py  Model record readers and the tc comparison
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_model", ROOT / "doc" / "plots" / "plot_model.py")


def load_module():
    module = importlib.util.module_from_spec(SPEC)
    SPEC.loader.exec_module(module)
    return module


# matplotlib is required: without it the plot module fails to load and these
# tests fail, they are not skipped.
class ModelRecords(unittest.TestCase):
    def test_tc_points_and_signed_difference(self):
        plot_model = load_module()
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "run.log"
            log.write_text("noise\ntc point: temp -20 C, code 31, vref 1.20028 V, veb1 0.76 V, valid at 1.2E-05 s\n"
                           "tc point: temp 110 C, code 30, vref 1.19800 V, veb1 0.50 V, valid at 1.2E-05 s\n")
            points = plot_model.read_tc(log)
        self.assertEqual(points, [(-20.0, 31, 1.20028), (110.0, 30, 1.198)])
        model = [{"temperature_c": -20.0, "vref_model_v": 1.2}, {"temperature_c": 110.0, "vref_model_v": 1.2}]
        rows = plot_model.compare(model, points)
        self.assertAlmostEqual(rows[0][3], -0.28, places=6)
        self.assertAlmostEqual(rows[1][3], 2.0, places=6)

    def test_interpolation_between_points(self):
        plot_model = load_module()
        self.assertAlmostEqual(plot_model.interpolate([0.0, 10.0], [1.0, 2.0], 2.5), 1.25)
        with self.assertRaises(SystemExit):
            plot_model.interpolate([0.0, 10.0], [1.0, 2.0], 11.0)

    def test_garbled_tc_line_fails(self):
        plot_model = load_module()
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "run.log"
            log.write_text("tc point: temp hot C\n")
            with self.assertRaises(SystemExit):
                plot_model.read_tc(log)
            with self.assertRaises(SystemExit):
                plot_model.read_tc(pathlib.Path(folder) / "absent.log")

    def test_csv_needs_its_columns(self):
        plot_model = load_module()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "model_vref_code.csv"
            path.write_text("code,vref_model_v,vref_transistor_v\n0,1.26,1.2607\n1,1.259,\n")
            rows = plot_model.read_csv(path, ["code", "vref_model_v", "vref_transistor_v"])
            self.assertEqual(rows[1]["vref_transistor_v"], None)
            path.write_text("code,vref\n0,1.26\n")
            with self.assertRaises(SystemExit):
                plot_model.read_csv(path, ["code", "vref_model_v"])


if __name__ == "__main__":
    unittest.main()
