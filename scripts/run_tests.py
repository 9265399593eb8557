#!/usr/bin/env python3
"""Project test runner."""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MISSES = ROOT / "tests" / "known_misses.txt"


def listed_misses():
    if not MISSES.exists():
        return set()
    return {line.split("#")[0].strip() for line in MISSES.read_text().splitlines()
            if line.split("#")[0].strip()}


def main():
    suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), top_level_dir=str(ROOT / "tests"))
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    misses = listed_misses()
    failed = [test.id() for test, _ in result.failures + result.errors]
    listed = [name for name in failed if name in misses]
    unlisted = [name for name in failed if name not in misses]
    passed = result.testsRun - len(failed)
    for name in listed:
        print(f"listed miss: {name}")
    for name in unlisted:
        print(f"failed: {name}")
    if result.testsRun == 0:
        print("no test ran")
        return 1
    print(f"tests: {passed} passed, {len(failed)} failed")
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
