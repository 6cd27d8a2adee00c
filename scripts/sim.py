#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sim.py  one trimmed conversion of the whole converter
# ------------------------------------------------------------------------------
"""make sim and make trim: the production trim at 27 C, then one conversion at
the corner, on transistors. The trim's conversions run up to JOBS at once, and
a line is printed as each one ends."""

import argparse
import os
import pathlib
import re
import signal
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter
import spice_run
import trim

SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
HIGHEST_CURRENT = 2e-6


def parse_current(text):
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([munp]?)A?\s*", text)
    if not match:
        raise ValueError(f"IIN={text!r} is not a current such as 250n or 2.5e-7")
    value = float(match[1]) * SCALES[match[2]]
    if not 0 <= value <= HIGHEST_CURRENT:
        raise ValueError(f"IIN={text} is outside 0 to 2u (the input range is 0 to 500n)")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v20_27c")
    parser.add_argument("--current", default="250n")
    parser.add_argument("--trim-only", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--core", type=pathlib.Path, help="extracted netlist of imtick_core in place of its schematic")
    args = parser.parse_args()
    if args.jobs < 1:
        raise SystemExit(f"make sim: JOBS={args.jobs} must be 1 or more")

    known = converter.corners()
    if args.corner not in known:
        raise SystemExit(f"make sim: CORNER={args.corner} is not a corner; the corners are {', '.join(known)}")
    try:
        current = parse_current(args.current)
    except ValueError as error:
        raise SystemExit(f"make sim: {error}")
    corner = known[args.corner]
    start = time.monotonic()

    folder = converter.ROOT / "build" / "sim" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(converter.own_header(corner))
    netlist = converter.own_netlist(folder, args.core)

    with open(folder / "ngspice.log", "w") as log:
        bench = converter.Converter(folder, header, netlist, log, jobs=args.jobs, progress=sys.stdout)
        at_corner = converter.Converter(folder / "corner", header, netlist, log, jobs=args.jobs, progress=sys.stdout)
        at_corner.conditions(corner.vdd, corner.temp)

        # Jobs that the trim's check round leaves free convert at its code
        # already, so that the chosen code's conversion is often done when the
        # trim ends. With four jobs or more the middle code, which most dies
        # keep, and the input at it join the first round.
        ahead = trim.ahead(lambda code: [] if args.trim_only else [(at_corner, current, code)], args.jobs)
        guess = trim.MIDDLE if args.jobs >= 3 + (not args.trim_only) else None
        result, early = trim.production_trim(bench, ahead, guess)
        print(f"trim code = {result.code}" + " (clamped)" * result.clamped)
        (converter.ROOT / "build" / "trim_code").write_text(f"{result.code}\n")
        if args.trim_only:
            return
        done = next((one for one in early if one.trim == result.code), None) or at_corner.convert(current, result.code)
        print(f"code = {done.code}")
        print(f"ideal = {converter.ideal_code(current):.2f}, error = {done.error:+.2f} LSB, "
              f"cycles = {done.cycles}, {corner.name}, {'extracted core' if args.core else 'schematic'}")
        print(f"wall = {time.monotonic() - start:.0f} s, CPU = {bench.cpu + at_corner.cpu:.0f} s in "
              f"{bench.runs + at_corner.runs} conversions, {args.jobs} at once")


# ---------------------------------------------------------------- interrupt
def interrupted(signum, frame):
    # Every ngspice run is killed at once, and the conversions still queued
    # fail without starting, so the thread pools drain before the exit.
    first = not spice_run.STOPPED.is_set()
    spice_run.stop_all()
    if first:
        raise KeyboardInterrupt


def guarded(body):
    """Runs body. Ctrl-C stops every ngspice run, prints one line and ends the
    process by SIGINT, as make and the shell expect of an interrupted command."""
    signal.signal(signal.SIGINT, interrupted)
    try:
        body()
    except KeyboardInterrupt:
        spice_run.stop_all()
        print("make sim: interrupted", file=sys.stderr, flush=True)
        signal.signal(signal.SIGINT, signal.SIG_DFL)
        os.kill(os.getpid(), signal.SIGINT)


if __name__ == "__main__":
    guarded(main)
