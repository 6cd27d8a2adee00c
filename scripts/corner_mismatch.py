#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# corner_mismatch.py  trimmed mismatch samples at the extreme corners
# ------------------------------------------------------------------------------
"""make corner-mismatch: mismatch samples at ss_1v08_0c and ff_1v32_70c, each
trimmed at 1.2 V and 27 C with its own draw, then the five accuracy inputs at
the corner, on transistors. Codes and errors, misses too, are written to
doc/records/corner_mismatch.rst."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benches
import campaign
import converter

CORNERS = ("ss_1v08_0c", "ff_1v32_70c")
SEEDS = (1, 2, 3, 4)
BOUND_LSB = 6


# -------------------------------------------------------------- measurement
def worst_sample(samples):
    """(error, corner, seed, current) of the largest |code - ideal| over
    {(corner, seed): [Conversion or None]}. Raises when nothing converted."""
    found = [(done.error, corner, seed, done.current)
             for (corner, seed), conversions in samples.items() for done in conversions if done is not None]
    if not found:
        raise ValueError("no sample converted")
    return max(found, key=lambda item: abs(item[0]))


# ---------------------------------------------------------------------- run
def one_sample(pool, corner, seed, options):
    bench = pool.converter(corner, options, f"{corner.name}_seed{seed}", seed=seed)
    found = campaign.trimmed(bench)
    bench.conditions(corner.vdd, corner.temp)
    return found, bench.convert_all([(current, found.code) for current in benches.ACCURACY_CURRENTS],
                                    keep_failures=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=campaign.jobs_argument, default=2)
    parser.add_argument("--core", type=pathlib.Path, help="extracted netlist of imtick_core in place of its schematic")
    parser.add_argument("--record", type=pathlib.Path, default=campaign.RECORDS / "corner_mismatch.rst")
    args = parser.parse_args()
    known = converter.corners()
    settings = {"CI": converter.spice_options()}
    run = campaign.identity("scripts/corner_mismatch.py", f"make corner-mismatch JOBS={args.jobs}", args.jobs)
    pool = campaign.Pool(converter.ROOT / "build" / "corner_mismatch", args.jobs, core=args.core)
    keys = [(name, seed) for name in CORNERS for seed in SEEDS]

    def task(name, seed):
        def work():
            try:
                return one_sample(pool, known[name], seed, settings["CI"])
            except (campaign.SimulationError, ValueError) as error:
                return error, []
        return work

    try:
        outcomes = dict(zip(keys, campaign.in_parallel([task(name, seed) for name, seed in keys])))
    finally:
        pool.close()

    rows, samples, failed = [], {}, 0
    for (name, seed), (found, results) in outcomes.items():
        if not isinstance(found, campaign.trim.Trim):
            rows.append([name, str(seed), campaign.failure_text(found), *["n/a"] * len(benches.ACCURACY_CURRENTS)])
            failed += 1
            continue
        samples[(name, seed)] = [done if isinstance(done, converter.Conversion) else None for done in results]
        failed += sum(done is None for done in samples[(name, seed)])
        rows.append([name, str(seed), str(found.code)] +
                    [f"{done.code} ({done.error:+.2f})" if isinstance(done, converter.Conversion)
                     else campaign.failure_text(done) for done in results])
    try:
        error, at_corner, at_seed, at_current = worst_sample(samples)
        outcome = (f"The worst error is {error:+.2f} LSB at {at_current * 1e9:g} nA, {at_corner} seed {at_seed}, "
                   f"against the bound of {BOUND_LSB} LSB, so the bound is "
                   f"{'met' if abs(error) <= BOUND_LSB else 'missed'}.")
        met = abs(error) <= BOUND_LSB
    except ValueError:
        outcome, met = "No sample converted, so the bound is missed.", False
    if failed:
        outcome += f" {failed} trims or conversions failed."
    header = ["corner", "seed", "trim code"] + [f"{current * 1e9:g} nA, code (LSB)"
                                                for current in benches.ACCURACY_CURRENTS]
    text = "\n".join([
        campaign.banner("corner_mismatch.rst", "trimmed mismatch samples at the extreme corners"), "",
        "Mismatch samples at the extreme corners", "=" * 39, "",
        campaign.run_lines(run, settings, args.core), "",
        "Each sample draws its devices from its own seed of the kit's mismatch models. It is trimmed by the "
        "production trim at 1.2 V and 27 C, and then converts the five accuracy inputs at the corner with that "
        "trim code. The error is the code less 256 Iin / Iref.", "",
        outcome, "",
        "The table gives the trim code and each code with its error.", "",
        campaign.table(header, rows), ""])
    path = campaign.write_record(args.record, text)
    print(f"record = {path.relative_to(converter.ROOT)}")
    return 0 if met and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
