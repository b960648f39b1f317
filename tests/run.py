#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  Unit test runner with a count line
# ---------------------------------------------------------------------------
import pathlib
import sys
import unittest

suite = unittest.defaultTestLoader.discover(str(pathlib.Path(__file__).parent), pattern="test_*.py")
result = unittest.TextTestRunner(verbosity=2).run(suite)
# a skipped test could not run, and a check that cannot run fails
failed = len(result.failures) + len(result.errors) + len(result.skipped)
passed = result.testsRun - failed
print(f"unit: {passed} passed, {failed} failed ({len(result.skipped)} of them skipped)")
sys.exit(1 if failed or result.testsRun == 0 else 0)
