# ---------------------------------------------------------------------------
# test_tools.py  Clear errors for a missing kit or tool
# ---------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")
TOOLS = ("ngspice", "verilator", "iverilog", "vvp", "yosys", "openroad", "magic", "signoff")


def check_tools(environment):
    return subprocess.run([MAKE, "-s", "-C", str(ROOT), "check-tools"], env=environment,
                          capture_output=True, text=True)


class MissingTools(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.bin = pathlib.Path(self.folder.name) / "bin"
        self.bin.mkdir()
        for tool in ("make", "sh", "bash", "test"):
            if shutil.which(tool):
                (self.bin / tool).symlink_to(shutil.which(tool))

    def tearDown(self):
        self.folder.cleanup()

    def environment(self, **changes):
        environment = dict(os.environ, PATH=str(self.bin), PDK_ROOT=os.environ.get("PDK_ROOT", ""))
        environment.update(changes)
        return environment

    def add_tools(self, *names):
        for name in names:
            tool = self.bin / name
            tool.write_text("#!/bin/sh\nexit 0\n")
            tool.chmod(0o755)

    def test_missing_pdk_root(self):
        done = check_tools(self.environment(PDK_ROOT=""))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("PDK_ROOT is not set", done.stderr)

    def test_wrong_kit_folder(self):
        done = check_tools(self.environment(PDK_ROOT=str(pathlib.Path(self.folder.name) / "nokit")))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no sky130A models", done.stderr)

    def test_each_missing_tool(self):
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT must be set to reach the tool checks")
        for missing in TOOLS:
            with self.subTest(missing=missing):
                for name in TOOLS:
                    (self.bin / name).unlink(missing_ok=True)
                self.add_tools(*[name for name in TOOLS if name != missing])
                done = check_tools(self.environment())
                self.assertNotEqual(done.returncode, 0)
                self.assertIn(f"{missing} is not on PATH", done.stderr)

    def test_layout_needs_magic(self):
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT must be set to reach the tool checks")
        self.add_tools(*[name for name in TOOLS if name != "magic"])
        done = subprocess.run([MAKE, "-s", "-C", str(ROOT), "-B", "layout"], env=self.environment(),
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("magic is not on PATH", done.stderr)

    def test_all_present(self):
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT must be set to reach the tool checks")
        self.add_tools(*TOOLS)
        self.assertEqual(check_tools(self.environment()).returncode, 0)


if __name__ == "__main__":
    unittest.main()
