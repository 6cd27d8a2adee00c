#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep.py  trimmed codes over the input range at one corner
# ------------------------------------------------------------------------------
"""make sweep CORNER=...: the production trim at the CI setting, then inputs
from 2 to 499 nA at the corner, on transistors. Codes and errors, misses too,
are written to doc/records/sweep_CORNER.rst."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import campaign
import converter

# Spaced unevenly, so that the inputs fall at many phases of the 256-code
# repeat of the residue gain.
CURRENTS = tuple(value * 1e-9 for value in
                 (2, 20, 45, 70, 95, 120, 150, 180, 210, 240, 270, 300, 330, 360, 390, 420, 460, 499))


# -------------------------------------------------------------- measurement
def summarise(conversions):
    """The lowest and highest code error (LSB) with their inputs, from a list in
    which a failed conversion is None. Raises when no conversion is left."""
    done = [conversion for conversion in conversions if conversion is not None]
    if not done:
        raise ValueError("no conversion to summarise")
    for conversion in done:
        if not 0 <= conversion.code <= converter.FULL_CODE:
            raise ValueError(f"code {conversion.code} at {conversion.current:g} A is out of range")
    lowest = min(done, key=lambda conversion: conversion.error)
    highest = max(done, key=lambda conversion: conversion.error)
    return (lowest.error, lowest.current), (highest.error, highest.current), len(conversions) - len(done)


# ---------------------------------------------------------------------- run
def record(run, settings, corner, found, results, core=None):
    name = f"sweep_{corner.name}.rst"
    lines = [campaign.banner(name, f"trimmed codes over the input range at {corner.name}"), "",
             f"Input sweep at {corner.name}", "=" * len(f"Input sweep at {corner.name}"), "",
             campaign.run_lines(run, settings, core), ""]
    if not isinstance(found, campaign.trim.Trim):
        lines += [f"The production trim failed: {campaign.failure_text(found)}. No input was converted.", ""]
        return "\n".join(lines), False
    conversions = [done if isinstance(done, converter.Conversion) else None for done in results]
    (low, low_at), (high, high_at), failed = summarise(conversions)
    lines += [f"The converter was trimmed at 1.2 V and 27 C on the {corner.process} process (trim code "
              f"{found.code}, estimate {found.estimate:.2f}), then converted each input at {corner.vdd:g} V "
              f"and {corner.temp:g} C. The error is the code less 256 Iin / Iref.", "",
              f"The error runs from {low:+.2f} LSB at {low_at * 1e9:g} nA to {high:+.2f} LSB at "
              f"{high_at * 1e9:g} nA" + (f", and {failed} conversions failed." if failed else "."), "",
              "The table gives each conversion.", ""]
    rows = []
    for current, done in zip(CURRENTS, results):
        if isinstance(done, converter.Conversion):
            rows.append([f"{current * 1e9:g}", f"{converter.ideal_code(current):.2f}", str(done.code),
                         f"{done.error:+.2f}", str(done.cycles), campaign.number(done.cpu, 0)])
        else:
            rows.append([f"{current * 1e9:g}", f"{converter.ideal_code(current):.2f}",
                         campaign.failure_text(done), "n/a", "n/a", "n/a"])
    lines += [campaign.table(["input (nA)", "ideal", "code", "error (LSB)", "cycles", "CPU (s)"], rows), ""]
    return "\n".join(lines), failed == 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v20_27c")
    parser.add_argument("--jobs", type=campaign.jobs_argument, default=2)
    parser.add_argument("--core", type=pathlib.Path, help="extracted netlist of imtick_core in place of its schematic")
    parser.add_argument("--record", type=pathlib.Path)
    args = parser.parse_args()
    known = converter.corners()
    if args.corner not in known:
        raise SystemExit(f"make sweep: CORNER={args.corner} is not a corner; the corners are {', '.join(known)}")
    corner = known[args.corner]

    settings = {"CI": converter.spice_options()}
    run = campaign.identity("scripts/sweep.py", f"make sweep CORNER={corner.name} JOBS={args.jobs}", args.jobs)
    pool = campaign.Pool(converter.ROOT / "build" / "sweep" / corner.name, args.jobs, core=args.core)
    try:
        bench = pool.converter(corner, settings["CI"], "ci")
        try:
            found = campaign.trimmed(bench)
            bench.conditions(corner.vdd, corner.temp)
            results = bench.convert_all([(current, found.code) for current in CURRENTS], keep_failures=True)
        except (campaign.SimulationError, ValueError) as error:
            found, results = error, []
    finally:
        pool.close()
    text, complete = record(run, settings, corner, found, results, args.core)
    path = campaign.write_record(args.record or campaign.RECORDS / f"sweep_{corner.name}.rst", text)
    print(f"record = {path.relative_to(converter.ROOT)}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
