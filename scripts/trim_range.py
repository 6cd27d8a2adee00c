#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_range.py  production trim with the bench reference off by 8 %
# ------------------------------------------------------------------------------
"""The production trim on transistors at tt_1v20_27c, on the extracted core,
with the bench reference scaled by -8 % and +8 %, which puts the trim code near
31 and near 0. Each case runs in a process of its own. Sign-off runs it as the
trim_range bench; it prints failures = N, the number of cases judged wrong."""

import multiprocessing
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter
import trim

CASES = (0.92, 1.08)
CORE = converter.ROOT / "build" / "extracted" / "imtick_core.spice"
STEP_PCT = 100 * trim.STEP    # trim step of the reference, percent of Iref


def case(factor):
    corner = converter.corners()["tt_1v20_27c"]
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", converter.ROOT / "build" / "trim_range"))
    folder = base / f"reference_{factor:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(converter.own_header(corner))
    netlist = converter.own_netlist(folder, core=CORE)
    with open(folder / "ngspice.log", "w") as log:
        bench = converter.Converter(folder, folder / "header.spice", netlist, log, jobs=2)
        bench.scale_reference(factor)
        result = trim.production_trim(bench)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return factor, result, used.ru_utime + used.ru_stime, bench.instances, bench.iterations


def judge(factor, result):
    """Misses of one case: the clamp flag must match the estimate, the code kept
    must lie within the trim's walk of the estimate's nearest code and be the
    one nearest the target of the codes converted there, and an unclamped code
    must leave at most half a step and one LSB at the trim current."""
    misses = []
    if result.clamped != (not 0 <= result.estimate <= 31):
        misses.append(f"clamp flag {result.clamped} with estimate {result.estimate:.2f}")
    target = converter.ideal_code(trim.TRIM_CURRENT)
    nearest = min(max(round(result.estimate), 0), 31)
    reach = 1 + trim.WALK
    if abs(result.code - nearest) > reach:
        misses.append(f"code {result.code} is more than {reach} codes from the estimate {result.estimate:.2f}")
    tried = {code: value for code, value in result.codes.items() if abs(code - nearest) <= reach}
    if nearest not in tried:
        misses.append(f"the estimate's nearest code {nearest} was not converted")
    elif abs(result.codes[result.code] - target) > min(abs(value - target) for value in tried.values()):
        misses.append(f"code {result.code} is not the nearest of {tried}")
    error = result.codes[result.code] - target
    if not result.clamped and abs(error) > target * STEP_PCT / 200 + 1:
        misses.append(f"{error:+.1f} LSB left at {trim.TRIM_CURRENT * 1e9:.0f} nA")
    return misses


def main():
    # a fresh process for each case, so that each counts its own CPU time
    with multiprocessing.Pool(len(CASES), maxtasksperchild=1) as pool:
        outcomes = pool.map(case, CASES)
    failures = 0
    for factor, result, *_ in outcomes:
        misses = judge(factor, result)
        failures += bool(misses)
        print(f"reference x {factor:.2f}: trim code {result.code}, estimate {result.estimate:.2f}, "
              f"clamped {result.clamped}, codes {result.codes}; " + ("; ".join(misses) or "as expected"))
    # The figure is judged by the trim_range row of the sign-off; a simulation
    # that fails raises and ends the run with a non-zero exit.
    print(f"failures = {failures}")
    print(f"psp_instances = {max(outcome[3] for outcome in outcomes)}")
    print(f"newton_iterations = {sum(outcome[4] for outcome in outcomes)}")
    print(f"cpu_s = {sum(outcome[2] for outcome in outcomes):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
