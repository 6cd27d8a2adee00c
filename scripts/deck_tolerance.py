#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# deck_tolerance.py  a bench deck's figures at two simulator tolerances
# ------------------------------------------------------------------------------
"""make oneshot-tolerance: a plain bench deck at every corner, once at the CI
setting and once at reltol 1e-6 with the default chgtol, outside sign-off and with the kit's PSP
build, as sign-off loads it. Its figures at both settings go to doc/records/DECK_tolerance.rst."""

import argparse
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import campaign
import converter
import spice_run

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
ONESHOT_FIGURES = ("width_ns", "brief_width_ns", "latency_ns", "recovery_ns", "held_pulses", "count_errors",
                   "missing", "coarse_shift_ns", "fast_edge_shift_ns", "slow_edge_shift_ns", "supply_ua",
                   "pedestal_width_ns", "pedestal_change_ns")


# -------------------------------------------------------------- measurement
def figures(log, names):
    """{name: value} of the lines 'name = number' that a deck printed; the last
    line of a name counts. A name that is missing or not finite raises."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"the deck printed no finite {', '.join(missing)}")
    return found


def largest_change(reference, other):
    """(name, other - reference) of the figure that moved most, as a fraction of
    its reference value where that is not zero, and absolutely where it is."""
    if set(reference) != set(other) or not reference:
        raise ValueError("the two runs printed different figures")

    def size(name):
        change = abs(other[name] - reference[name])
        return change / abs(reference[name]) if reference[name] else change
    name = max(sorted(reference), key=size)
    return name, other[name] - reference[name]


# ---------------------------------------------------------------------- run
def deck_text(deck, corner, options, cells):
    """The deck as sign-off would run it: the corner's header and the cells, with
    the deck's own model and cell lines left out."""
    lines = deck.read_text().split("\n")
    kit = os.environ["PDK_ROOT"]
    kept = [line.replace("$PDK_ROOT", kit) for line in lines[1:]
            if not line.lower().startswith(".lib ") and not re.match(r"(?i)\.include\s+\.\./cells/", line)]
    return "\n".join([lines[0], converter.own_header(corner, options=options), f".include {cells}", *kept])


def run_deck(folder, deck, corner, options, names, slots):
    folder.mkdir(parents=True, exist_ok=True)
    cells = converter.own_netlist(folder)
    (folder / "run.sp").write_text(deck_text(deck, corner, options, cells))
    spice_run.start_up(folder)
    with slots:
        code, cpu = spice_run.batch(folder, "run.sp")
    log = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if spice_run.ERROR.search(line)]
    if code or errors:
        raise spice_run.SimulationError(f"{folder.name}: {errors[0].strip()[:160] if errors else f'exit code {code}'}")
    return figures(log, names), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=pathlib.Path, default=pathlib.Path("benches/oneshot.sp"))
    parser.add_argument("--figure", action="append", help="a figure to record; the one-shot's when none is given")
    parser.add_argument("--jobs", type=campaign.jobs_argument, default=2)
    args = parser.parse_args()
    deck = (converter.ROOT / args.deck).resolve()
    if not deck.is_file():
        raise SystemExit(f"deck_tolerance.py: {args.deck} is missing")
    names = tuple(args.figure or ONESHOT_FIGURES)
    options = converter.spice_options()
    settings = {"CI": options, "tight": campaign.tight_options(options)}
    run = campaign.identity("scripts/deck_tolerance.py", f"make {deck.stem}-tolerance JOBS={args.jobs}", args.jobs)
    pool = campaign.Pool(converter.ROOT / "build" / f"{deck.stem}_tolerance", args.jobs)
    corners = list(converter.corners().values())
    tasks = [(corner, name) for corner in corners for name in settings]

    def one(corner, name):
        try:
            return run_deck(pool.folder / f"{corner.name}_{name.lower()}", deck, corner, settings[name], names,
                            pool.slots)
        except (spice_run.SimulationError, ValueError) as error:
            return error

    done = dict(zip(tasks, campaign.in_parallel([lambda task=task: one(*task) for task in tasks])))
    sections, complete = [], True
    for number, corner in enumerate(corners, start=1):
        ci, tight = done[(corner, "CI")], done[(corner, "tight")]
        title = f"{number}. {corner.name}"
        sections += [title, "-" * len(title), ""]
        if isinstance(ci, Exception) or isinstance(tight, Exception):
            complete = False
            sections += [f"A run failed: {campaign.failure_text(ci if isinstance(ci, Exception) else tight)}.", ""]
            continue
        moved, change = largest_change(tight[0], ci[0])
        rows = [[name, f"{ci[0][name]:.4g}", f"{tight[0][name]:.4g}", f"{ci[0][name] - tight[0][name]:+.3g}"]
                for name in names]
        sections += [f"The table gives each figure at {corner.name}. The figure that moved most is {moved} "
                     f"({change:+.3g}). The runs took {ci[1]:.0f} s (CI) and {tight[1]:.0f} s (reltol 1e-6) "
                     "of CPU.", "",
                     campaign.table(["figure", "CI", "reltol 1e-6", "CI less 1e-6"], rows), ""]
    title = f"{deck.name} at two simulator tolerances"
    text = "\n".join([campaign.banner(f"{deck.stem}_tolerance.rst", "a bench deck at two simulator tolerances"),
                      "", title, "=" * len(title), "", campaign.run_lines(run, settings, subject="Schematic: the leaf blocks as written"), "",
                      f"The deck {args.deck} runs at each corner as sign-off runs it, with the corner's models and "
                      "the leaf cells, once at each setting.", "", *sections])
    path = campaign.write_record(campaign.RECORDS / f"{deck.stem}_tolerance.rst", text)
    pool.close()
    print(f"record = {path.relative_to(converter.ROOT)}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
