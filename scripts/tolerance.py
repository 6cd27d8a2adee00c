#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tolerance.py  accuracy codes at the CI tolerance and at reltol 1e-6
# ------------------------------------------------------------------------------
"""make tolerance: at each corner, the production trim at the CI setting, then
the five accuracy inputs and two latency inputs at the CI setting and at reltol
1e-6 with the default chgtol, on transistors. The codes of the two settings
must agree within 1 LSB. The result, misses too, is written to
doc/records/tolerance.rst."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benches
import campaign
import converter

TARGET_LSB = 1
# The five accuracy inputs alone agreed within 1 LSB at a setting that read
# 221.1 nA 6 LSB off at ff_1v32_70c, so the comparison also takes the two
# inputs of the latency bench at that corner (failure note on the code errors
# at ff_1v32_70c).
CURRENTS = tuple(sorted(benches.ACCURACY_CURRENTS + (221.1e-9, 345.9e-9)))


# ---------------------------------------------------------------- comparison
def compare(reference, other):
    """Code differences other - reference for each input of two {current: code}
    maps, and the input of the largest |difference|. Both maps must hold the same
    inputs and integer codes; a failed conversion is given as None and makes the
    comparison incomplete."""
    if set(reference) != set(other):
        raise ValueError(f"the settings converted different inputs: {sorted(reference)} and {sorted(other)}")
    if not reference:
        raise ValueError("no inputs to compare")
    differences = {}
    for current in sorted(reference):
        codes = (reference[current], other[current])
        if any(code is not None and (not isinstance(code, int) or not 0 <= code <= converter.FULL_CODE)
               for code in codes):
            raise ValueError(f"code {codes} at {current:g} A is not a code from 0 to {converter.FULL_CODE}")
        differences[current] = None if None in codes else codes[1] - codes[0]
    known = [current for current in differences if differences[current] is not None]
    worst = max(known, key=lambda current: abs(differences[current])) if known else None
    return differences, worst


def verdict(differences, target=TARGET_LSB):
    """'met' when every input converted at both settings within target LSB."""
    if any(difference is None for difference in differences.values()):
        return "incomplete"
    return "met" if all(abs(difference) <= target for difference in differences.values()) else "missed"


# ---------------------------------------------------------------------- run
def corner_run(pool, corner, settings):
    """The trim and the conversions of one corner: (trim or its error, {(setting,
    current): conversion or its error})."""
    benches_at = {name: pool.converter(corner, options, f"{corner.name}_{name.lower()}")
                  for name, options in settings.items()}
    try:
        found = campaign.trimmed(benches_at["CI"])
    except (campaign.SimulationError, ValueError) as error:
        return error, {}
    for bench in benches_at.values():
        bench.conditions(corner.vdd, corner.temp)
    keys = [(name, current) for current in CURRENTS for name in settings]
    done = converter.convert_together([(benches_at[name], current, found.code) for name, current in keys],
                                      pool.jobs, keep_failures=True)
    return found, dict(zip(keys, done))


def codes(results, name):
    """{current: code, or None where the conversion failed} of one setting."""
    return {current: getattr(results.get((name, current)), "code", None) for current in CURRENTS}


def cell(results, name, current, field):
    done = results.get((name, current))
    if isinstance(done, converter.Conversion):
        return str(done.code) if field == "code" else campaign.number(done.cpu, 0)
    return campaign.failure_text(done) if field == "code" and done is not None else "n/a"


def record(run, settings, outcomes, core=None):
    summary, sections = [], []
    for section, (corner, (found, results)) in enumerate(outcomes.items(), start=2):
        title = f"{section}. {corner}"
        if not isinstance(found, campaign.trim.Trim):
            summary.append([corner, "n/a", "n/a", "n/a", "incomplete"])
            sections += [title, "-" * len(title), "",
                         f"The production trim at {corner} failed: {campaign.failure_text(found)}.", ""]
            continue
        differences, worst = compare(codes(results, "tight"), codes(results, "CI"))
        summary.append([corner, str(found.code), "n/a" if worst is None else f"{differences[worst]:+d}",
                        "n/a" if worst is None else f"{worst * 1e9:g}", verdict(differences)])
        rows = [[f"{current * 1e9:g}", f"{converter.ideal_code(current):.2f}",
                 cell(results, "CI", current, "code"), cell(results, "tight", current, "code"),
                 "n/a" if differences[current] is None else f"{differences[current]:+d}",
                 cell(results, "CI", current, "cpu"), cell(results, "tight", current, "cpu")]
                for current in CURRENTS]
        sections += [title, "-" * len(title), "",
                     f"The table gives the codes at {corner} after the trim (code {found.code}, estimate "
                     f"{found.estimate:.2f}).", "",
                     campaign.table(["input (nA)", "ideal", "code, CI", "code, reltol 1e-6", "CI less 1e-6 (LSB)",
                                     "CPU, CI (s)", "CPU, 1e-6 (s)"], rows), ""]
    lines = [campaign.banner("tolerance.rst", "accuracy codes at two simulator tolerances"), "",
             "Accuracy codes against the simulator tolerance", "=" * 46, "",
             campaign.run_lines(run, settings, core), "",
             "The trim code comes from the production trim at the CI setting, and both settings convert with it. "
             f"The target is a difference of at most {TARGET_LSB} LSB at every input.", "",
             "1. Summary", "----------", "", "The summary gives the largest difference at each corner.", "",
             campaign.table(["corner", "trim code", "largest difference (LSB)", "at input (nA)", "target"], summary),
             "", *sections]
    return "\n".join(lines), [row[-1] for row in summary]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=campaign.jobs_argument, default=2)
    parser.add_argument("--core", type=pathlib.Path, help="extracted netlist of imtick_core in place of its schematic")
    parser.add_argument("--corner", action="append", help="one corner; every corner when none is given")
    parser.add_argument("--record", type=pathlib.Path, default=campaign.RECORDS / "tolerance.rst")
    args = parser.parse_args()
    known = converter.corners()
    names = args.corner or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SystemExit(f"make tolerance: {', '.join(unknown)} is not a corner; the corners are {', '.join(known)}")

    options = converter.spice_options()
    settings = {"CI": options, "tight": campaign.tight_options(options)}
    command = f"make tolerance JOBS={args.jobs}"
    if args.corner or args.record != campaign.RECORDS / "tolerance.rst":
        command = " ".join(["python3 scripts/tolerance.py", f"--jobs {args.jobs}", *(f"--corner {name}" for name in args.corner or []),
                            f"--record {args.record}"])
    run = campaign.identity("scripts/tolerance.py", command, args.jobs)
    pool = campaign.Pool(converter.ROOT / "build" / "tolerance", args.jobs, core=args.core)
    try:
        results = campaign.in_parallel([lambda corner=known[name]: corner_run(pool, corner, settings)
                                        for name in names])
    finally:
        pool.close()
    outcomes = dict(zip(names, results))
    text, states = record(run, settings, outcomes, args.core)
    return campaign.publish(args.record, text, names, states)


if __name__ == "__main__":
    sys.exit(main())
