# ---------------------------------------------------------------------------
# test_gen_res.py  Resistor array generator against its netlist
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import re
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("gen_res", ROOT / "circuits" / "gen_res.py")
gen_res = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_res)


def segments(text, name):
    return len(re.findall(rf"(?m)^X{name}[a-d]?_\d+ ", text))


def strings(text, name):
    return len(set(re.findall(rf"(?m)^X{name}([a-d]?)_\d+ ", text)))


def value(text, name):
    return segments(text, name) / strings(text, name) ** 2


class GeneratedNetlist(unittest.TestCase):
    def test_committed_netlist_is_current(self):
        committed = (ROOT / "circuits" / "hantrim_res.spice").read_text()
        self.assertEqual(committed, gen_res.netlist())

    def test_branches_match(self):
        text = gen_res.netlist()
        self.assertEqual(segments(text, "ra1"), segments(text, "ra2"))
        self.assertEqual(segments(text, "rb1"), segments(text, "rb2"))
        self.assertEqual(strings(text, "rb1"), strings(text, "rb2"))

    def test_ratios(self):
        text = gen_res.netlist()
        ratio = (value(text, "ra1") + value(text, "rb1")) / value(text, "r3")
        self.assertAlmostEqual(ratio, 10.42, places=2)
        divider = value(text, "rbot") / (value(text, "rbot") + value(text, "rtop"))
        self.assertAlmostEqual(divider * 1.2410, 1.200, places=3)

    def test_strings_are_continuous(self):
        for name, start, end, count, _, _ in gen_res.STRINGS:
            lines = gen_res.string(name, start, end, count)
            nodes = [line.split()[1:3] for line in lines]
            self.assertEqual(nodes[0][0], start)
            self.assertEqual(nodes[-1][1], end)
            for first, second in zip(nodes, nodes[1:]):
                self.assertEqual(first[1], second[0])

    def test_writes_to_a_given_path(self):
        with tempfile.TemporaryDirectory() as folder:
            target = pathlib.Path(folder) / "res.spice"
            target.write_text(gen_res.netlist())
            self.assertIn(".subckt hantrim_res VBG TAPP X TAPN Y Z VREF VSSA", target.read_text())


if __name__ == "__main__":
    unittest.main()
