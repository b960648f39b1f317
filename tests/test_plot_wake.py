# ---------------------------------------------------------------------------
# test_plot_wake.py  Wake plot reader
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_wake", ROOT / "doc" / "plots" / "plot_wake.py")


def load_module():
    module = importlib.util.module_from_spec(SPEC)
    SPEC.loader.exec_module(module)
    return module


# matplotlib is required: without it the plot module fails to load and these
# tests fail, they are not skipped.
class WakePlotReader(unittest.TestCase):
    def test_columns_in_order(self):
        plot_wake = load_module()
        time = np.linspace(0, 1e-6, 5)
        columns = []
        for index, _ in enumerate(plot_wake.SIGNALS):
            columns += [time, np.full(5, float(index))]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "wave.txt"
            np.savetxt(path, np.column_stack(columns))
            time_us, waves = plot_wake.load(path)
        self.assertAlmostEqual(time_us[-1], 1.0)
        self.assertEqual(waves["VREF"][0], plot_wake.SIGNALS.index("VREF"))
        self.assertEqual(waves["VDDA"][0], 0.0)

    def test_garbled_file_fails(self):
        plot_wake = load_module()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "wave.txt"
            path.write_text("0 1 2\n3 4 5\n")
            with self.assertRaises(SystemExit):
                plot_wake.load(path)


if __name__ == "__main__":
    unittest.main()
