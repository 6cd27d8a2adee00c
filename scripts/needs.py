#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# needs.py  Python packages that a make target needs
# ------------------------------------------------------------------------------
"""Stops a make target before it runs when a Python package that it imports is
not installed: python3 scripts/needs.py TARGET PACKAGE [PACKAGE ...]."""

import importlib.util
import sys


def missing(packages):
    return [name for name in packages if importlib.util.find_spec(name) is None]


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: needs.py TARGET PACKAGE [PACKAGE ...]")
    target, packages = arguments[0], arguments[1:]
    absent = missing(packages)
    if absent:
        names = " ".join(absent)
        raise SystemExit(f"make {target} needs the Python package{'s' * (len(absent) > 1)} {names}, "
                         f"not installed for {sys.executable}: python3 -m pip install -r requirements.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
