# ---------------------------------------------------------------------------
# test_plot_layout.py  Layout picture size and input checks
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_layout", ROOT / "doc" / "plots" / "plot_layout.py")
plot_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_layout)


class ImageSize(unittest.TestCase):
    def test_wide_layout(self):
        self.assertEqual(plot_layout.image_size(100.0, 50.0), (640, 320))

    def test_tall_layout(self):
        self.assertEqual(plot_layout.image_size(50.0, 100.0), (320, 640))

    def test_thin_layout_keeps_a_readable_height(self):
        self.assertEqual(plot_layout.image_size(1000.0, 10.0), (640, 120))

    def test_empty_layout_fails(self):
        with self.assertRaises(ValueError):
            plot_layout.image_size(0.0, 30.0)


class Window(unittest.TestCase):
    def test_window_in_order(self):
        self.assertEqual(plot_layout.parse_window("990,-6,1050,36"), [990.0, -6.0, 1050.0, 36.0])

    def test_reversed_window_fails(self):
        with self.assertRaises(SystemExit):
            plot_layout.parse_window("1050,-6,990,36")

    def test_garbled_window_fails(self):
        with self.assertRaises(SystemExit):
            plot_layout.parse_window("990,-6,1050")
        with self.assertRaises(SystemExit):
            plot_layout.parse_window("left,-6,1050,36")


class InputFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit):
            plot_layout.check_gds(self.path / "absent.gds")

    def test_garbled_file_fails(self):
        garbled = self.path / "garbled.gds"
        garbled.write_text("magic\ntech sky130A\n")
        with self.assertRaises(SystemExit):
            plot_layout.check_gds(garbled)

    def test_gds_header_is_accepted(self):
        stream = self.path / "header.gds"
        stream.write_bytes(b"\x00\x06\x00\x02\x02\x58")
        self.assertEqual(plot_layout.check_gds(stream), stream)


if __name__ == "__main__":
    unittest.main()
