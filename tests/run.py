#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  Unit test runner with a count line
# ---------------------------------------------------------------------------
import pathlib
import sys
import unittest

suite = unittest.defaultTestLoader.discover(str(pathlib.Path(__file__).parent), pattern="test_*.py")
result = unittest.TextTestRunner(verbosity=2).run(suite)
failed = len(result.failures) + len(result.errors)
passed = result.testsRun - failed - len(result.skipped)
print(f"unit: {passed} passed, {failed} failed, {len(result.skipped)} skipped")
sys.exit(1 if failed or result.testsRun == 0 else 0)
