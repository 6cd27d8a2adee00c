#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wake_edge.py  SREF events just before a clock edge, early-tripping samples
# ------------------------------------------------------------------------------
"""make wake-edge: at ss_1v08_0c and ff_1v32_70c, conversions whose SREF event
falls 0 to 10 ns before a clock edge, on the nominal die and on the mismatch
sample whose comparator trips earliest in VT(0), at trim code 16. The preamp
wakes at that edge while X holds only the charge of the short residue, so a
latch that fired at the wake would pulse inside the TV pedestal. The record
goes to doc/records/wake_edge.rst, misses too."""

import argparse
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import campaign
import converter

CORNERS = ("ss_1v08_0c", "ff_1v32_70c")
SEEDS = (1, 2, 3, 4, 5, 6)
PROBE = 400e-9
TRIM = 16
LEAD = 5e-9                 # wanted time from the SREF event to the next edge
WINDOW = (0.0, 10e-9)
SREF_EDGE = converter.CLEAR_EDGE + 2 * converter.PERIOD
CODE_BOUND = 6


# -------------------------------------------------------------- measurement
def edges(time, signal, level, falling=False):
    """Every time at which signal passes level upwards (or downwards), interpolated."""
    signal = -numpy.asarray(signal, float) if falling else numpy.asarray(signal, float)
    level = -level if falling else level
    time = numpy.asarray(time, float)
    above = signal >= level
    found = []
    for index in numpy.flatnonzero(~above[:-1] & above[1:]):
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def value_at(time, signal, moment):
    return float(numpy.interp(moment, time, signal))


def frame_events(vectors, vdd):
    """The SREF and VT(0) figures of one conversion, from its saved waveforms.

    sref_cross: C2 over C1 after the SREF edge; sref_event: the falling edge of
    the first latch pulse; lead: from that event to the next clock edge;
    pedestal: (rise, fall) of the TV(0) pedestal; gap_arm: C1 less C2 as the
    latch is armed at the pedestal's end; vt_delay: the VT(0) crossing of C2
    over C1 to the rise of its latch pulse; early_pulses: latch pulses that
    rise inside the pedestal or within its width after it, before the VT(0)
    crossing."""
    time = vectors["time"]
    half = vdd / 2
    event, pedestal = vectors["xdut.eventpulse"], vectors["xdut.pedestalpulse"]
    gap = vectors["xdut.c2"] - vectors["xdut.c1"]
    rises, falls = edges(time, event, half), edges(time, event, half, falling=True)
    sref_cross = next((moment for moment in edges(time, gap, 0.0) if moment > SREF_EDGE), None)
    if sref_cross is None:
        raise ValueError("C2 never crossed C1 in SREF")
    sref_rise = next((moment for moment in rises if moment > sref_cross - 20e-9), None)
    sref_event = next((moment for moment in falls if sref_rise is not None and moment > sref_rise), None)
    if sref_event is None:
        raise ValueError("no latch pulse followed the SREF crossing")
    phase = (sref_event - converter.CLEAR_EDGE) / converter.PERIOD
    lead = (numpy.ceil(phase) - phase) * converter.PERIOD
    pedestal_rise = next((moment for moment in edges(time, pedestal, half) if moment > sref_event), None)
    pedestal_fall = next((moment for moment in edges(time, pedestal, half, falling=True)
                          if pedestal_rise is not None and moment > pedestal_rise), None)
    if pedestal_fall is None:
        raise ValueError("no TV(0) pedestal after the SREF event")
    width = pedestal_fall - pedestal_rise
    gap_arm = -value_at(time, gap, pedestal_fall)

    # VT(0): C2 ramps from its reset over the held C1
    vt_cross = next((moment for moment in edges(time, gap, 0.0) if moment > pedestal_fall), None)
    vt_rise = next((moment for moment in rises if vt_cross is not None and moment > vt_cross - 20e-9), None)
    early = [moment for moment in rises if sref_event < moment < pedestal_fall + width
             and (vt_cross is None or moment < vt_cross)]
    return {"sref_cross": sref_cross, "sref_event": sref_event, "lead": lead,
            "pedestal": (pedestal_rise, pedestal_fall), "width": width, "gap_arm": gap_arm,
            "vt_delay": None if vt_rise is None else vt_rise - vt_cross, "early_pulses": early}


def edge_current(current, figures):
    """The input that moves the SREF event to LEAD before the nearer clock edge.
    The crossing lies Iin T / Iref after the SREF edge and the pedestal's share,
    so that stretch is proportional to Iin."""
    ramp = figures["sref_cross"] - SREF_EDGE - figures["width"]
    if not ramp > 0:
        raise ValueError("the SREF crossing came before the pedestal's share")
    shift = figures["lead"] - LEAD
    if shift > converter.PERIOD / 2:
        shift -= converter.PERIOD
    return current * (ramp + shift) / ramp


# ---------------------------------------------------------------------- run
def convert(pool, corner, seed, current, name):
    bench = pool.converter(corner, converter.spice_options(), name, seed=seed)
    bench.conditions(corner.vdd, corner.temp)
    done = bench.convert(current, TRIM)
    return done, frame_events(bench.vectors, corner.vdd)


def one_corner(pool, corner):
    """Round one: the nominal die and every seed at the probe input. Round two:
    the nominal die and the seed with the shortest VT(0) delay, each at its own
    edge input."""
    keys = [None, *SEEDS]
    tasks = [lambda seed=seed: convert(pool, corner, seed, PROBE, f"{corner.name}_probe_{seed or 'nominal'}")
             for seed in keys]
    probes = dict(zip(keys, campaign.in_parallel(tasks)))
    delays = {seed: figures["vt_delay"] for seed, (_, figures) in probes.items()
              if seed is not None and figures["vt_delay"] is not None}
    if not delays:
        raise ValueError("no sample gave a VT(0) delay")
    early = min(delays, key=delays.get)
    chosen = [None, early]
    tasks = [lambda seed=seed: convert(pool, corner, seed, edge_current(PROBE, probes[seed][1]),
                                       f"{corner.name}_edge_{seed or 'nominal'}")
             for seed in chosen]
    return probes, early, dict(zip(chosen, campaign.in_parallel(tasks)))


def passed(done, figures):
    inside = WINDOW[0] <= figures["lead"] <= WINDOW[1]
    return inside and not figures["early_pulses"] and abs(done.error) <= CODE_BOUND


def record(run, settings, results, core):
    lines = [campaign.banner("wake_edge.rst", "SREF events just before a clock edge"), "",
             "Wake at a clock edge", "====================", "",
             campaign.run_lines(run, settings, core), "",
             "The preamp wakes at the TV edge, the first clock edge after the SREF event, and the latch "
             "is armed at the end of the TV pedestal (architecture, section 4). An event that falls just "
             f"before the edge leaves X with little charge at the wake. At {TRIM} as trim code, each "
             f"corner converts {PROBE * 1e9:g} nA on the nominal die and on seeds "
             f"{', '.join(str(seed) for seed in SEEDS)}, takes the sample with the shortest VT(0) delay "
             "(C2 over C1, from the crossing to the rise of the latch pulse) as the one that trips "
             "earliest in that direction, and converts again on it and on the nominal die at the input "
             f"that puts the SREF event {LEAD * 1e9:g} ns before its next edge, computed from that die's "
             f"own probe run. A conversion passes when the event falls {WINDOW[0] * 1e9:g} to "
             f"{WINDOW[1] * 1e9:g} ns before the edge, no latch pulse rises between the event and the VT(0) "
             f"crossing within the pedestal and its width after it, and the code lies within {CODE_BOUND} "
             "LSB of 256 Iin / Iref.", ""]
    complete = True
    rows = []
    for name, outcome in results.items():
        if isinstance(outcome, BaseException):
            complete = False
            rows.append([name, "all", campaign.failure_text(outcome), "", "", "", "", "", "", "no"])
            continue
        probes, early, edge_runs = outcome
        for seed, (done, figures) in sorted(probes.items(), key=lambda item: (item[0] is not None, item[0] or 0)):
            rows.append([name, "nominal" if seed is None else str(seed), "probe", f"{done.current * 1e9:.3f}",
                         str(done.code), f"{done.error:+.2f}", campaign.number(figures["lead"] * 1e9),
                         campaign.number(figures["gap_arm"] * 1e3),
                         campaign.number(None if figures["vt_delay"] is None else figures["vt_delay"] * 1e9),
                         "n/a"])
        for seed, (done, figures) in edge_runs.items():
            good = passed(done, figures)
            complete &= good
            rows.append([name, "nominal" if seed is None else f"{seed} (earliest)", "edge",
                         f"{done.current * 1e9:.3f}", str(done.code), f"{done.error:+.2f}",
                         campaign.number(figures["lead"] * 1e9), campaign.number(figures["gap_arm"] * 1e3),
                         campaign.number(None if figures["vt_delay"] is None else figures["vt_delay"] * 1e9),
                         "yes" if good else f"no ({len(figures['early_pulses'])} early pulses)"])
    lines += ["The table gives every conversion. Lead is the time from the SREF event to the next clock edge, "
              "and the gap is C1 less C2 as the latch is armed.", "",
              campaign.table(["corner", "sample", "run", "input (nA)", "code", "error (LSB)", "lead (ns)",
                              "gap at arm (mV)", "VT(0) delay (ns)", "passed"], rows), ""]
    lines += ["Every edge conversion passed." if complete else "At least one edge conversion failed or missed.", ""]
    return "\n".join(lines), complete


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=campaign.jobs_argument, default=4)
    parser.add_argument("--core", type=pathlib.Path, help="extracted netlist of imtick_core in place of its schematic")
    parser.add_argument("--record", type=pathlib.Path, default=campaign.RECORDS / "wake_edge.rst")
    args = parser.parse_args()
    known = converter.corners()
    settings = {"CI": converter.spice_options()}
    run = campaign.identity("scripts/wake_edge.py", f"make wake-edge JOBS={args.jobs}", args.jobs)
    pool = campaign.Pool(converter.ROOT / "build" / "wake_edge", args.jobs, core=args.core)

    def task(name):
        def work():
            try:
                return one_corner(pool, known[name])
            except (campaign.SimulationError, ValueError) as error:
                return error
        return work

    try:
        outcomes = campaign.in_parallel([task(name) for name in CORNERS])
    finally:
        pool.close()
    text, complete = record(run, settings, dict(zip(CORNERS, outcomes)), args.core)
    path = campaign.write_record(args.record, text)
    print(f"record = {path.relative_to(converter.ROOT)}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
