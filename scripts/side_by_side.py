#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# side_by_side.py  codes of an earlier circuit beside today's
# ------------------------------------------------------------------------------
"""make side-by-side: the five accuracy inputs at trim code 16 at each corner,
converted on the circuit of an earlier commit (its cells, top level, frame,
logic, drawn core and largest step) and on this tree's, the two conversions of
an input started together. Codes, PSP instances and Newton iterations go to
doc/records/side_by_side.rst."""

import argparse
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benches
import campaign
import converter
import tolerance

TRIM_CODE = 16
TARGET_LSB = 1
SIDES = ("earlier", "today")
MEASURE = ("tt_1v20_27c", 250e-9)     # the conversion that the budget names


# ------------------------------------------------------------------- trees
def earlier_tree(revision, folder):
    """The tree of revision, unpacked under folder with its logic compiled and
    its core drawn and extracted by its own Makefile. Returns its root."""
    commit = subprocess.run(["git", "-C", str(converter.ROOT), "rev-parse", "--verify", f"{revision}^{{commit}}"],
                            capture_output=True, text=True)
    if commit.returncode:
        raise SystemExit(f"make side-by-side: BEFORE={revision} is no commit of this repository")
    root = pathlib.Path(folder) / commit.stdout.strip()[:12]
    if not (root / "Makefile").is_file():
        root.mkdir(parents=True, exist_ok=True)
        archive = subprocess.Popen(["git", "-C", str(converter.ROOT), "archive", commit.stdout.strip()],
                                   stdout=subprocess.PIPE)
        subprocess.run(["tar", "-x", "-C", str(root)], stdin=archive.stdout, check=True)
        if archive.wait():
            raise SystemExit(f"make side-by-side: git archive of {revision} failed")
    subprocess.run(["make", "-C", str(root), "logic", "build/extracted/imtick_core.spice"], check=True)
    return root


def largest_step(root):
    """The largest step that the tree at root gives its whole-converter runs."""
    found = re.search(r'^\s*LARGEST_STEP\s*=\s*"([0-9.]+n)"', (root / "scripts/converter.py").read_text(), re.M)
    if not found:
        raise SystemExit(f"make side-by-side: {root}/scripts/converter.py sets no LARGEST_STEP")
    return found[1]


# ------------------------------------------------------------------ record
def cell(done, instances, field):
    if not isinstance(done, converter.Conversion):
        return campaign.failure_text(done) if field == "code" else "n/a"
    return {"code": str(done.code), "iterations": str(done.iterations),
            "product": f"{instances * done.iterations / 1e6:.2f}"}[field]


def record(run, settings, roots, steps, instances, outcomes):
    summary, sections, misses, repeated = [], [], [], []
    for section, (corner, results) in enumerate(outcomes.items(), start=3):
        codes = {side: {current: getattr(done, "code", None) for current, done in results[side].items()}
                 for side in SIDES}
        differences, worst = tolerance.compare(codes["earlier"], codes["today"])
        misses += [f"{corner}, {current * 1e9:g} nA ({'no code' if difference is None else f'{difference:+d} LSB'})"
                   for current, difference in differences.items() if difference is None or abs(difference) > TARGET_LSB]
        summary.append([corner, "n/a" if worst is None else f"{differences[worst]:+d}",
                        "n/a" if worst is None else f"{worst * 1e9:g}", tolerance.verdict(differences, TARGET_LSB)])
        rows = []
        for current in benches.ACCURACY_CURRENTS:
            pair = [results[side][current] for side in SIDES]
            rows.append([f"{current * 1e9:g}", f"{converter.ideal_code(current):.2f}",
                         *(cell(done, instances[side], "code") for side, done in zip(SIDES, pair)),
                         "n/a" if differences[current] is None else f"{differences[current]:+d}",
                         *(cell(done, instances[side], "iterations") for side, done in zip(SIDES, pair)),
                         *(cell(done, instances[side], "product") for side, done in zip(SIDES, pair))])
            repeated += [f"{corner} {current * 1e9:g} nA on the {side} circuit" for side, done in zip(SIDES, pair)
                         if isinstance(done, converter.Conversion) and "_retry" in done.name]
        title = f"{section}. {corner}"
        sections += [title, "-" * len(title), "",
                     f"The table gives the codes at {corner}, the Newton iterations of each conversion and their "
                     "product with the PSP instances in millions.", "",
                     campaign.table(["input (nA)", "ideal", "code, earlier", "code, today", "today less earlier (LSB)",
                                     "iterations, earlier", "iterations, today", "M, earlier", "M, today"], rows), ""]
    if misses:
        outcome = " ".join(f"The target is missed at {miss}." for miss in misses)
    else:
        outcome = f"The codes of the two circuits agree within {TARGET_LSB} LSB at every input and corner."
    corner, current = MEASURE
    measured = [outcomes[corner][side][current] for side in SIDES]
    if all(isinstance(done, converter.Conversion) for done in measured):
        products = [instances[side] * done.iterations / 1e6 for side, done in zip(SIDES, measured)]
        outcome += (f" At {corner} and {current * 1e9:g} nA a conversion took {products[0]:.2f} million PSP "
                    f"instance-iterations on the earlier circuit and {products[1]:.2f} million today, "
                    f"{products[0] / products[1]:.2f} times fewer.")
    pairs = [[results[side][current] for side in SIDES] for results in outcomes.values()
             for current in benches.ACCURACY_CURRENTS]
    pairs = [pair for pair in pairs if all(isinstance(done, converter.Conversion) for done in pair)]
    if pairs:
        totals = [sum(instances[side] * pair[index].iterations for pair in pairs) for index, side in enumerate(SIDES)]
        outcome += (f" Over the {len(pairs)} inputs that converted on both, today's circuit took "
                    f"{totals[1] / totals[0]:.3f} of the earlier one's instance-iterations.")
    if repeated:
        outcome += (" These conversions stalled and were repeated at other step control, which moves their time "
                    f"points: {'; '.join(repeated)}.")
    tree_rows = [[side, str(roots[side]), steps[side], str(instances[side])] for side in SIDES]
    lines = [campaign.banner("side_by_side.rst", "codes of an earlier circuit beside today's"), "",
             "Accuracy codes beside the earlier circuit", "=" * 41, "",
             campaign.run_lines(run, settings, subject=(
                 "Whole converter on two trees, each with its own leaf cells, top level, frame, cosimulated logic "
                 "and extracted drawn core")), "",
             f"Each corner converts the five accuracy inputs at trim code {TRIM_CODE}, without the production trim, "
             "once on each circuit. The two conversions of an input are started together in one pool of runs. "
             "The iterations are the transient Newton iterations that ngspice counted, a stalled attempt included. "
             f"The target is a difference of at most {TARGET_LSB} LSB at every input.", "",
             "1. Circuits", "-----------", "",
             "The table gives each tree, the largest step of its runs and the PSP 103 instances of its deck.", "",
             campaign.table(["circuit", "tree", "largest step", "PSP instances"], tree_rows), "",
             "2. Summary", "----------", "",
             outcome, "",
             "The summary gives the largest difference at each corner.", "",
             campaign.table(["corner", "largest difference (LSB)", "at input (nA)", "target"], summary), "",
             *sections]
    return "\n".join(lines), [row[-1] for row in summary]


# ---------------------------------------------------------------------- run
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=campaign.jobs_argument, default=2)
    parser.add_argument("--before", required=True, help="the commit of the earlier circuit")
    parser.add_argument("--core", type=pathlib.Path, required=True, help="this tree's extracted core netlist")
    parser.add_argument("--record", type=pathlib.Path, default=campaign.RECORDS / "side_by_side.rst")
    args = parser.parse_args()
    folder = converter.ROOT / "build" / "side_by_side"
    earlier = earlier_tree(args.before, folder / "trees")
    roots = {"earlier": earlier, "today": converter.ROOT}
    cores = {"earlier": earlier / "build/extracted/imtick_core.spice", "today": args.core}
    steps = {side: largest_step(root) for side, root in roots.items()}

    options = converter.spice_options()
    run = campaign.identity("scripts/side_by_side.py", f"make side-by-side BEFORE={args.before} JOBS={args.jobs}",
                            args.jobs)
    pools = {side: campaign.Pool(folder / side, args.jobs, core=cores[side], root=roots[side]) for side in SIDES}
    for pool in pools.values():
        pool.slots = pools["today"].slots
    try:
        at = {}
        for corner in converter.corners().values():
            at[corner.name] = {}
            for side, pool in pools.items():
                bench = pool.converter(corner, options, corner.name)
                bench.label, bench.largest_step = f"{corner.name} {side} ", steps[side]
                bench.conditions(corner.vdd, corner.temp)
                at[corner.name][side] = bench
        outcomes = campaign.convert_grid(at, SIDES, benches.ACCURACY_CURRENTS, TRIM_CODE, args.jobs)
    finally:
        for pool in pools.values():
            pool.close()
    instances = {side: next(at[corner][side].instances for corner in at) for side in SIDES}
    text, states = record(run, {"CI": options}, {"earlier": args.before, "today": "this tree"}, steps, instances,
                          outcomes)
    return campaign.publish(args.record, text, outcomes, states)


if __name__ == "__main__":
    sys.exit(main())
