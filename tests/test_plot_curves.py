# ---------------------------------------------------------------------------
# test_plot_curves.py  Datasheet curve readers and plots
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_curves", ROOT / "doc" / "plots" / "plot_curves.py")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def load_module():
    module = importlib.util.module_from_spec(SPEC)
    SPEC.loader.exec_module(module)
    return module


def tc_log(points):
    lines = [f"tc point: temp {temp} C, code 31, vref {1.2 + 1e-5 * temp} V, veb1 0.7 V, valid at 1.2E-05 s"
             for temp in points]
    return "\n".join(lines + ["span_mv = 1.3", "tc_ppm = 8.3", ""])


def write_run(folder, bench, name, text):
    for corner in CORNERS:
        path = pathlib.Path(folder) / "spec" / bench / corner / name
        path.parent.mkdir(parents=True)
        path.write_text(text)


# matplotlib is required: without it the module fails to load and these
# tests fail, they are not skipped.
class CurvePlots(unittest.TestCase):
    def test_curve_plots_from_runs(self):
        plot_curves = load_module()
        frequency = np.logspace(3, 9, 25)
        curve = "\n".join(f"{f:e} {30 + np.log10(f):e}" for f in frequency)
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "psrr", "psrr_curve.txt", curve)
            write_run(folder, "tc", "run.log", tc_log(range(-20, 111, 15)))
            for curve_name in ("psrr", "tc"):
                target = pathlib.Path(folder) / f"{curve_name}.png"
                status = plot_curves.main([curve_name, str(target), "--run", folder,
                                           "--title", "test", "--label", "test run"])
                self.assertEqual(status, 0)
                self.assertGreater(target.stat().st_size, 1000)

    def test_tc_points(self):
        plot_curves = load_module()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.log"
            path.write_text(tc_log([-20, -5, 10, 25, 40, 55, 70, 85, 100, 110]))
            temperature, code, vref, tc_ppm = plot_curves.read_tc(path)
        self.assertEqual(list(temperature[[0, -1]]), [-20, 110])
        self.assertEqual(set(code), {31})
        self.assertAlmostEqual(vref[-1], 1.2011)
        self.assertAlmostEqual(tc_ppm, 8.3)

    def test_emi_rows(self):
        plot_curves = load_module()
        lines = ["row,where,value,unit,netlist"]
        for corner in CORNERS:
            for fin in ("10000000.0", "100000000.0", "1000000000.0"):
                lines.append(f"emi_shift,{corner} fin={fin} vdd=1.8,0.01,%,schematic")
        lines.append("psrr,tt,37.5,dB,schematic")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "values.csv"
            path.write_text("\n".join(lines) + "\n")
            shifts = plot_curves.read_emi(path)
        self.assertEqual(list(shifts["ff_hot"][0]), [1e7, 1e8, 1e9])

    def test_missing_run_fails(self):
        plot_curves = load_module()
        with tempfile.TemporaryDirectory() as folder:
            target = pathlib.Path(folder) / "noise.png"
            status = plot_curves.main(["noise", str(target), "--run", folder, "--title", "t", "--label", "l"])
        self.assertEqual(status, 1)
        self.assertFalse(target.exists())

    def test_garbled_inputs_fail(self):
        plot_curves = load_module()
        with tempfile.TemporaryDirectory() as folder:
            curve = pathlib.Path(folder) / "curve.txt"
            curve.write_text("1e3 20\n1e4 nan\n")
            with self.assertRaises(plot_curves.CurveError):
                plot_curves.read_curve(curve)
            curve.write_text("frequency value\n1 2\n")
            with self.assertRaises(plot_curves.CurveError):
                plot_curves.read_curve(curve)
            log = pathlib.Path(folder) / "run.log"
            log.write_text(tc_log(range(-20, 111, 15)).replace("tc_ppm = 8.3", "tc: a run failed"))
            with self.assertRaises(plot_curves.CurveError):
                plot_curves.read_tc(log)
            values = pathlib.Path(folder) / "values.csv"
            values.write_text("row,where,value,unit,netlist\nemi_shift,tt fin=1e7,lots,%,schematic\n")
            with self.assertRaises(plot_curves.CurveError):
                plot_curves.read_emi(values)


if __name__ == "__main__":
    unittest.main()
