#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# speed.py  CPU of one conversion at each simulator setting
# ------------------------------------------------------------------------------
"""make speed: one conversion (250 nA, trim code 16) at each corner with the
first circuit's setting and with the CI setting, the two runs of a corner
side by side so that they share the machine's load. CPU seconds and codes go
to doc/records/speed.rst."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import campaign
import converter

CURRENT = 250e-9
TRIM_CODE = 16
FIRST_CUT = "reltol=1e-5 method=gear"
BUDGET_S = 60


# -------------------------------------------------------------- measurement
def slowest(cpu):
    """(seconds, corner) of the largest CPU time in a {corner: seconds} map, in
    which a failed conversion is None. Raises when no time is left."""
    known = {corner: seconds for corner, seconds in cpu.items() if seconds is not None}
    if not known or not all(math.isfinite(seconds) and seconds > 0 for seconds in known.values()):
        raise ValueError(f"no positive CPU times in {cpu}")
    corner = max(known, key=known.get)
    return known[corner], corner


# ---------------------------------------------------------------------- run
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=campaign.jobs_argument, default=2)
    parser.add_argument("--core", type=pathlib.Path, help="extracted netlist of imtick_core in place of its schematic")
    parser.add_argument("--record", type=pathlib.Path, default=campaign.RECORDS / "speed.rst")
    args = parser.parse_args()
    options = converter.spice_options()
    settings = {"first cut": FIRST_CUT, "CI": options}
    run = campaign.identity("scripts/speed.py", f"make speed JOBS={args.jobs}", args.jobs)
    pool = campaign.Pool(converter.ROOT / "build" / "speed", args.jobs, core=args.core)
    results = {}
    try:
        for corner in converter.corners().values():
            benches = {}
            for name, setting in settings.items():
                benches[name] = pool.converter(corner, setting, f"{corner.name}_{name.replace(' ', '_')}")
                if name == "first cut":
                    benches[name].xtrtol = None
                benches[name].conditions(corner.vdd, corner.temp)
            done = converter.convert_together([(bench, CURRENT, TRIM_CODE) for bench in benches.values()],
                                              args.jobs, keep_failures=True)
            results[corner.name] = dict(zip(settings, done))
    finally:
        pool.close()

    rows, cpu = [], {name: {} for name in settings}
    for corner, done in results.items():
        row = [corner]
        for name in settings:
            conversion = done[name]
            if isinstance(conversion, converter.Conversion):
                cpu[name][corner] = conversion.cpu
                row += [str(conversion.code), campaign.number(conversion.cpu, 0)]
            else:
                cpu[name][corner] = None
                row += [campaign.failure_text(conversion), "n/a"]
        rows.append(row)
    header = ["corner"]
    for name in settings:
        header += [f"code, {name}", f"CPU, {name} (s)"]
    try:
        worst, at = slowest(cpu["CI"])
        outcome = (f"The slowest CI conversion took {worst:.0f} s of CPU at {at}, against a budget of "
                   f"{BUDGET_S} s, so the budget is {'met' if worst <= BUDGET_S else 'missed'}.")
    except ValueError:
        worst, outcome = None, "No CI conversion ended, so the budget is missed."
    failed = sum(seconds is None for seconds in cpu["CI"].values())
    if failed:
        outcome += f" {failed} CI conversions failed."
    text = "\n".join([
        campaign.banner("speed.rst", "CPU of one conversion at each simulator setting"), "",
        "Conversion CPU time against the simulator setting", "=" * 49, "",
        campaign.run_lines(run, settings, args.core), "",
        f"Each corner converts {CURRENT * 1e9:g} nA at trim code {TRIM_CODE} once with each setting, both runs "
        "at the same time, so that they share the machine's load. The CPU time is that of the ngspice process "
        "alone, on one thread. The first-cut setting is the one that the first circuit needed, with the "
        "XSPICE default of xtrtol.", "",
        outcome, "",
        "The table gives the code and CPU time of each run.", "",
        campaign.table(header, rows), ""])
    path = campaign.write_record(args.record, text)
    print(f"record = {path.relative_to(converter.ROOT)}")
    return 0 if worst is not None and worst <= BUDGET_S and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
