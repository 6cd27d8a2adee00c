#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merged_check.py  codes on Magic's and the merged core netlist
# ------------------------------------------------------------------------------
"""make merged-check: the five accuracy inputs at trim code 16 at each corner,
converted once on Magic's extraction of imtick_core and once on the same with
its parallel fingers merged, at the CI setting, the two conversions of an input
started together. Codes, CPU and Newton iterations go to
doc/records/merged_netlist.rst."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benches
import campaign
import converter
import merge_extracted
import tolerance

TRIM_CODE = 16
TARGET_LSB = 1
NETLISTS = ("Magic", "merged")


# -------------------------------------------------------------- measurement
def ratio(results, netlists, field):
    """Sum of field over the conversions that ended on both netlists, merged over
    Magic, or None when no input ended on both."""
    pairs = [(results[netlists[0]][current], results[netlists[1]][current]) for current in results[netlists[0]]]
    pairs = [pair for pair in pairs if all(isinstance(done, converter.Conversion) for done in pair)]
    totals = [sum(getattr(pair[side], field) for pair in pairs) for side in (0, 1)]
    return totals[1] / totals[0] if pairs and totals[0] > 0 else None


def device_count(path):
    """MOS devices in the .subckt of a core netlist."""
    _, _, body = merge_extracted.read_cell(path, "imtick_core")
    return sum(isinstance(item, merge_extracted.Mos) for item in body)


# ---------------------------------------------------------------------- run
def pools(folder, jobs, cores):
    """A pool of converters on each netlist, the pools sharing one set of jobs."""
    made = {name: campaign.Pool(folder / name.lower(), jobs, core=core) for name, core in cores.items()}
    shared = made[NETLISTS[0]].slots
    for pool in made.values():
        pool.slots = shared
    return made


def converters(made, corner, options):
    """A converter on each netlist at one corner."""
    benches_at = {}
    for name, pool in made.items():
        bench = pool.converter(corner, options, corner.name)
        bench.label = f"{corner.name} {name} "
        bench.conditions(corner.vdd, corner.temp)
        benches_at[name] = bench
    return benches_at


def cell(done, field):
    if isinstance(done, converter.Conversion):
        return {"code": str(done.code), "cpu": campaign.number(done.cpu, 0), "iterations": str(done.iterations)}[field]
    return campaign.failure_text(done) if field == "code" else "n/a"


def record(run, settings, cores, counts, instances, outcomes):
    summary, sections, repeated, misses, failures = [], [], [], [], []
    for section, (corner, results) in enumerate(outcomes.items(), start=3):
        codes = {name: {current: getattr(done, "code", None) for current, done in results[name].items()}
                 for name in NETLISTS}
        differences, worst = tolerance.compare(codes["Magic"], codes["merged"])
        misses += [f"{corner}, {current * 1e9:g} nA, where the codes differ by {difference:+d} LSB"
                   for current, difference in differences.items()
                   if difference is not None and abs(difference) > TARGET_LSB]
        failures += [f"{corner}, {current * 1e9:g} nA, on the {name} netlist" for current in differences
                     for name in NETLISTS if codes[name][current] is None]
        state = tolerance.verdict(differences, TARGET_LSB)
        iterations, cpu = ratio(results, NETLISTS, "iterations"), ratio(results, NETLISTS, "cpu")
        summary.append([corner, "n/a" if worst is None else f"{differences[worst]:+d}",
                        "n/a" if worst is None else f"{worst * 1e9:g}", campaign.number(iterations),
                        campaign.number(cpu), state])
        rows = []
        for current in benches.ACCURACY_CURRENTS:
            pair = [results[name][current] for name in NETLISTS]
            rows.append([f"{current * 1e9:g}", f"{converter.ideal_code(current):.2f}", cell(pair[0], "code"),
                         cell(pair[1], "code"),
                         "n/a" if differences[current] is None else f"{differences[current]:+d}",
                         cell(pair[0], "cpu"), cell(pair[1], "cpu"), cell(pair[0], "iterations"),
                         cell(pair[1], "iterations")])
            repeated += [f"{corner} {current * 1e9:g} nA on the {name} netlist" for name, done in zip(NETLISTS, pair)
                         if isinstance(done, converter.Conversion) and "_retry" in done.name]
        title = f"{section}. {corner}"
        sections += [title, "-" * len(title), "",
                     f"The table gives the codes at {corner}, CPU in seconds and Newton iterations of each "
                     "conversion.", "",
                     campaign.table(["input (nA)", "ideal", "code, Magic", "code, merged", "merged less Magic (LSB)",
                                     "CPU, Magic", "CPU, merged", "iterations, Magic", "iterations, merged"], rows),
                     ""]
    states = [row[-1] for row in summary]
    if not misses and not failures:
        outcome = (f"The codes of the two netlists agree within {TARGET_LSB} LSB at every input and corner, so the "
                   "target is met.")
    else:
        outcome = " ".join([*(f"The target is missed at {miss}." for miss in misses),
                            *(f"No code was read at {failure}." for failure in failures)])
    every = {name: {(corner, current): done for corner, results in outcomes.items()
                    for current, done in results[name].items()} for name in NETLISTS}
    totals = [ratio(every, NETLISTS, field) for field in ("iterations", "cpu")]
    if None not in totals:
        outcome += (f" Over every corner the merged netlist took {totals[0]:.3f} of the Newton iterations and "
                    f"{totals[1]:.3f} of the CPU time of Magic's.")
    if repeated:
        outcome += (" The following conversions stalled and were repeated at other step control, which moves "
                    f"their time points: {'; '.join(repeated)}.")
    netlist_rows = [[name, str(cores[name]), str(counts[name]),
                     "n/a" if instances[name] is None else str(instances[name])] for name in NETLISTS]
    lines = [campaign.banner("merged_netlist.rst", "codes on Magic's and the merged core netlist"), "",
             "Accuracy codes on the merged core netlist", "=" * 41, "",
             campaign.run_lines(run, settings, subject=(
                 "Extracted core on two netlists: Magic's extraction of imtick_core from its layout, capacitance "
                 "only, and the same with its parallel fingers merged and its shorted dummies dropped by "
                 "scripts/merge_extracted.py, the other leaf blocks as written, the logic cosimulated")), "",
             f"Each corner converts the five accuracy inputs at trim code {TRIM_CODE}, without the production "
             "trim, once on each netlist. The two conversions of an input are started one after the other in one pool "
             "of runs, so that they run under nearly the same load. The CPU time is that of the ngspice process alone, on one thread, and the "
             "iterations are the transient Newton iterations that ngspice counted, a stalled attempt included. "
             f"The target is a difference of at most {TARGET_LSB} LSB at every input.", "",
             "1. Netlists", "-----------", "",
             "The table gives the MOS devices of each core netlist and the PSP 103 instances that one "
             "whole-converter deck evaluates with it.", "",
             campaign.table(["netlist", "file", "core MOS devices", "converter PSP instances"], netlist_rows), "",
             "2. Summary", "----------", "",
             outcome, "",
             "The summary gives the largest difference at each corner and the sums of iterations and CPU over "
             "the inputs that converted on both netlists, merged over Magic.", "",
             campaign.table(["corner", "largest difference (LSB)", "at input (nA)", "iteration ratio", "CPU ratio",
                             "target"], summary), "",
             *sections]
    return "\n".join(lines), states


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=campaign.jobs_argument, default=2)
    parser.add_argument("--magic", type=pathlib.Path, required=True, help="Magic's extraction of imtick_core")
    parser.add_argument("--merged", type=pathlib.Path, required=True, help="the same with its fingers merged")
    parser.add_argument("--record", type=pathlib.Path, default=campaign.RECORDS / "merged_netlist.rst")
    args = parser.parse_args()
    cores = {"Magic": args.magic, "merged": args.merged}
    try:
        counts = {name: device_count(path) for name, path in cores.items()}
    except merge_extracted.MergeError as error:
        raise SystemExit(f"make merged-check: {error}")

    options = converter.spice_options()
    settings = {"CI": options}
    run = campaign.identity("scripts/merged_check.py", f"make merged-check JOBS={args.jobs}", args.jobs)
    made = pools(converter.ROOT / "build" / "merged_check", args.jobs, cores)
    try:
        at = {corner.name: converters(made, corner, options) for corner in converter.corners().values()}
        outcomes = campaign.convert_grid(at, NETLISTS, benches.ACCURACY_CURRENTS, TRIM_CODE, args.jobs)
    finally:
        for pool in made.values():
            pool.close()
    instances = {name: next((at[corner][name].instances for corner in at if at[corner][name].instances is not None),
                            None) for name in NETLISTS}
    text, states = record(run, settings, cores, counts, instances, outcomes)
    return campaign.publish(args.record, text, outcomes, states)


if __name__ == "__main__":
    sys.exit(main())
