# ---------------------------------------------------------------------------
# test_model_bench.py  Model fits, figure reader and Icarus model
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "model_bench.py")


def load_module():
    module = importlib.util.module_from_spec(SPEC)
    SPEC.loader.exec_module(module)
    return module


def emitter_voltage(bench, current, celsius, ln_is0, xti, eg, n0, n1, t0_c):
    kelvin, t0 = celsius + bench.KELVIN, t0_c + bench.KELVIN
    n = n0 + n1 * (kelvin - t0)
    ln_is = ln_is0 + xti * math.log(kelvin / t0) - eg / bench.BOLTZMANN_Q * (1 / kelvin - 1 / t0)
    return n * bench.BOLTZMANN_Q * kelvin * (math.log(current) - ln_is)


class Fits(unittest.TestCase):
    def test_pnp_parameters_come_back(self):
        bench = load_module()
        truth = dict(ln_is0=-39.1, xti=5.3, eg=1.105, n0=1.012, n1=2e-5, t0_c=27.0)
        temperatures = [-20.0, 0.0, 27.0, 60.0, 110.0]
        currents = [3e-6 * (t + 273.15) / 300.15 for t in temperatures]
        veb1 = [emitter_voltage(bench, i, t, **truth) for i, t in zip(currents, temperatures)]
        eighth = [emitter_voltage(bench, i / 8, t, **truth) for i, t in zip(currents, temperatures)]
        fit = bench.fit_pnp(temperatures, veb1, eighth, currents, 27.0)
        self.assertAlmostEqual(fit["N0"], truth["n0"], places=6)
        self.assertAlmostEqual(fit["N1"], truth["n1"], places=8)
        self.assertAlmostEqual(fit["XTI"], truth["xti"], places=4)
        self.assertAlmostEqual(fit["EG"], truth["eg"], places=5)
        self.assertAlmostEqual(fit["LN_IS0"], truth["ln_is0"], places=5)

    def test_quadratic_coefficients_are_relative(self):
        bench = load_module()
        temperatures = [-20.0, 0.0, 27.0, 60.0, 110.0]
        values = [18e3 * (1 + 1e-3 * (t - 27) + 2e-6 * (t - 27) ** 2) for t in temperatures]
        base, first, second = bench.fit_quadratic(temperatures, values, 27.0)
        self.assertAlmostEqual(base, 18e3, places=3)
        self.assertAlmostEqual(first, 1e-3, places=9)
        self.assertAlmostEqual(second, 2e-6, places=11)

    def test_singular_fit_fails(self):
        bench = load_module()
        with self.assertRaises(bench.BenchError):
            bench.least_squares([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0])


class FigureReader(unittest.TestCase):
    def test_names_and_values(self):
        bench = load_module()
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "run.log"
            log.write_text("Note: something\nvref_p1 = 1.2583\nvin_p1 = -2.30105E-03\n"
                           "echo without value\nbroken = abc\n")
            figures = bench.read_figures(str(log))
        self.assertEqual(figures["vref_p1"], 1.2583)
        self.assertEqual(figures["vin_p1"], -2.30105e-3)
        self.assertNotIn("broken", figures)

    def test_missing_figure_fails(self):
        bench = load_module()
        with self.assertRaises(bench.BenchError):
            bench.need({"a": 1.0}, "b", "core.sp")

    def test_missing_environment_fails(self):
        bench = load_module()
        saved = os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(bench.BenchError):
                bench.environment()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_HEADER"] = saved


# The model runs in Icarus, which the project needs for its logic benches.
class IcarusModel(unittest.TestCase):
    PARAMS = {"T0_C": 27.0, "LN_IS0": -39.1, "XTI": 5.3, "EG": 1.105, "N0": 1.012, "N1": 2e-5,
              "AREA_RATIO": 8.0, "R3_0": 17944.0, "R3_TC1": 1e-3, "R3_TC2": 0.0, "RATIO": 10.333,
              "KDIV": 0.97222, "GAIN": -26.4, "VIN_CODE0": -2.4e-3, "VIN_CODE32": 1e-5,
              "VIN_CODE63": 2.4e-3, "VDD0": 1.8, "SUPPLY_GAIN": 2e-3, "READY_US": 7.5,
              "TAU_US": 0.5, "CLOCK_NS": 125.0}

    def expected(self, bench, code, supply=1.8):
        p = self.PARAMS
        thermal = bench.BOLTZMANN_Q * (27.0 + bench.KELVIN)
        delta = p["N0"] * thermal * math.log(8.0)
        current = delta / p["R3_0"]
        veb1 = p["N0"] * thermal * (math.log(current) - p["LN_IS0"])
        if code <= 32:
            vin = p["VIN_CODE0"] + (p["VIN_CODE32"] - p["VIN_CODE0"]) * code / 32
        else:
            vin = p["VIN_CODE32"] + (p["VIN_CODE63"] - p["VIN_CODE32"]) * (code - 32) / 31
        return p["KDIV"] * (veb1 + p["RATIO"] * delta + p["GAIN"] * vin) + p["SUPPLY_GAIN"] * (supply - 1.8)

    def test_settled_vref_follows_the_equations(self):
        bench = load_module()
        with tempfile.TemporaryDirectory() as folder:
            points = [(0, 27.0, 1.8, 0), (0, 27.0, 1.8, 40), (0, 27.0, 1.9, 32), (1, 27.0, 1.8, 0)]
            fixed, search = bench.run_model(self.PARAMS, points, folder)
        for _, supply, code, vref in fixed:
            self.assertAlmostEqual(vref, self.expected(bench, code, supply), places=5)
        # offset of +10 uV at mid code and a step near 76 uV: the search keeps 31
        self.assertEqual(search[0][2], 31)
        # VALID of the RTL and of the model's timeline agree within a few clocks
        self.assertLess(abs(search[0][5] - search[0][4]), 0.5)

    def test_garbled_points_fail(self):
        bench = load_module()
        with tempfile.TemporaryDirectory() as folder:
            bench.run_model(self.PARAMS, [(0, 27.0, 1.8, 32)], folder)
            pathlib.Path(folder, "points.txt").write_text("0 27.0 1.8\n")
            result = subprocess.run(["vvp", "-n", "hantrim_model.vvp", "+points=points.txt"],
                                    cwd=folder, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("error", result.stdout)

if __name__ == "__main__":
    unittest.main()
