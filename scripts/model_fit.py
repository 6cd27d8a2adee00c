#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_fit.py  model parameters from block benches at a corner
# ------------------------------------------------------------------------------
"""Fits the parameters of the real-number model (model/imtick_model.sv) from
four block decks on the circuit that sign-off gives a command bench: bias
points, branch slopes and capacitances; the comparator and latch one-shot on
the capacitor pair; the steering steps and the reset level; and the start of
one whole-converter frame for the logic delay and the pedestal."""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter
import model_run
import spice_run
from model_run import BOW_POINTS, KEYS, REARM_POINTS, TRIM_CODES

ROOT = converter.ROOT
TRIM_VDD, TRIM_TEMP = 1.2, 27.0

# ------------------------------------------------------------------ settings
BOW_LEVELS = (0.005, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.395)
DIR_HIGH_LEVELS = (0.2,)
REARM_LEVELS = (0.005, 0.02, 0.05, 0.1)
REARM_DELAY = 70e-9             # from the planned crossing to the end of the first comparison
REARM_SLEEP = 90e-9             # comparator asleep and C1 in reset, as for one latch pulse
CAP_CHARGE_CURRENT = 4e-6
CAP_CHARGE_TIME = 150e-9        # about 0.35 V on 1.7 pF
CAP_FIRST = 30e-9
CAP_SECOND = 320e-9
CAP_SETTLE = 100e-9
TABLE_TOLERANCE = 2e-5
LEAK_LEVELS = (0.1, 0.2, 0.3, 0.4)
LEAK_STEP = 0.1
LEAK_GAP = 0.03                 # the other capacitor sits this far below the held one
SLOPE_STOP = 0.4
IIN_TEST = 250e-9
HELD_CURRENT = 10e-6            # charges the held capacitor while the comparator sleeps
RAMP_TAIL = 0.16e-6             # run time after the expected crossing
EN_LEAD = 20e-9                 # from the end of the held charge to the wake
PEDESTAL = 72.45e-9             # wake to arm when no frame run gives the pedestal
GATE_TOLERANCE = 3e-9           # a gate edge found this close to its plan
RESET_TIME = 100e-9
EDGE = 5e-9                     # edges of the bench currents
LAST_PULSE = 0.4e-6             # run time left for a pulse that outlasts its case
PACE_STEP = 2e-9
PACE_WINDOW = (10e-9, 70e-9)    # after the expected crossing
PACED = ((0, 0.02), (0, 0.2), (0, 0.395), (1, 0.2))
WATCH_LEAD = 0.3e-6             # time points of an unpaced case start this far before the expected crossing
INJECTION_IIN = 480e-9
RAMP_STEP = converter.Converter.LARGEST_STEP   # that of the whole-converter runs

LEAK_KEYS = ("leak", "leak_slope", "held_leak", "ramp_leak")

STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PRINTED = re.compile(r"^\s*(fit_\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class FitError(RuntimeError):
    """A bench that failed, or a waveform that does not give its parameter."""


# ------------------------------------------------------------- measurements
def _arrays(time, signal):
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise FitError("time and signal must be equal one-dimensional arrays of two or more points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))) or numpy.any(numpy.diff(time) < 0):
        raise FitError("a waveform holds a non-finite value or its time runs backwards")
    return time, signal


def line_fit(time, signal, start, stop):
    """(slope, intercept) of the least-squares line through the points from start to stop."""
    time, signal = _arrays(time, signal)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three points from {start:.4g} to {stop:.4g} s")
    slope, intercept = numpy.polyfit(time[inside] - start, signal[inside], 1)
    return float(slope), float(intercept - slope * start)


def window_mean(time, signal, start, stop):
    """Time average from start to stop, on the waveform's own points."""
    time, signal = _arrays(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise FitError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    return converter.average(time, signal, start, stop)


def crossings(time, signal, level, after=0.0):
    """(rising, falling) times after `after` at which signal passes level."""
    time, signal = _arrays(time, signal)
    rising, falling = converter.edges(time, signal, level)
    return [moment for moment in rising if moment > after], [moment for moment in falling if moment > after]


def pulses(time, signal, level, after=0.0):
    """(rise, fall) of each pulse that starts after `after`; a pulse still high at
    the end of the run has no fall and is an error."""
    rising, falling = crossings(time, signal, level, after)
    found = []
    for rise in rising:
        ends = [fall for fall in falling if fall > rise]
        if not ends:
            raise FitError(f"the pulse that rises at {rise:.4g} s does not end within the run")
        found.append((rise, ends[0]))
    return found


def cycle_charge(time, signal, on_edge, off_edge, capacitance, before=(-70e-9, -10e-9), settle=80e-9,
                 guard=30e-9, after=(100e-9, 190e-9)):
    """Charge that one on-off cycle of a branch leaves on a capacitor beyond its
    ramp: the step at the on edge (flat level over `before`, ramp line carried
    back) plus the step at the off edge (ramp line carried on, flat level over
    `after`). The ramp line is fitted from settle after the on edge to guard
    before the off edge."""
    if not off_edge - on_edge > settle + guard + 50e-9:
        raise FitError(f"the branch is on for {off_edge - on_edge:.4g} s, too short to fit its ramp")
    slope, intercept = line_fit(time, signal, on_edge + settle, off_edge - guard)
    flat_before = window_mean(time, signal, on_edge + before[0], on_edge + before[1])
    flat_after = window_mean(time, signal, off_edge + after[0], off_edge + after[1])
    arrived = intercept + slope * on_edge - flat_before
    left = flat_after - (intercept + slope * off_edge)
    return capacitance * (arrived + left)


def pwl_charge(points, moment):
    """Integral of a piecewise-linear current given as (time, value) points, from
    the first point to moment; the value holds after the last point."""
    points = [(float(t), float(value)) for t, value in points]
    if not points or any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise FitError("a PWL source needs points in rising time")
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if moment <= t0:
            return total
        end = min(moment, t1)
        value = v0 + (v1 - v0) * (end - t0) / (t1 - t0) if t1 > t0 else v1
        total += (v0 + value) / 2 * (end - t0)
    if moment > points[-1][0]:
        total += points[-1][1] * (moment - points[-1][0])
    return total


def relative_slope(volts, currents):
    """(I0, a) of the least-squares line I = I0 (1 + a V)."""
    volts, currents = numpy.asarray(volts, float), numpy.asarray(currents, float)
    if volts.shape != currents.shape or len(volts) < 3 or not numpy.all(numpy.isfinite(currents)):
        raise FitError("a slope needs three or more finite points")
    slope, start = numpy.polyfit(volts, currents, 1)
    if not start > 0:
        raise FitError(f"the branch delivers {start:.4g} A at 0 V, so it is not on")
    return float(start), float(slope / start)


def leakage_drift(time, volts, start, stop, leakage, armed=()):
    """Charge that the model's leakage (leakage, a dict of LEAK_KEYS) adds to a
    capacitor from start to stop on the voltage of the run, with the armed
    current of key over each (from, to, key) of armed."""
    time, volts = _arrays(time, volts)
    if not time[0] <= start <= stop <= time[-1]:
        raise FitError(f"the leakage window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = numpy.unique(numpy.concatenate(([start, stop], time[inside])))
    current = -(leakage["leak"] + leakage["leak_slope"] * numpy.interp(points, time, volts))
    charge = float(numpy.sum((current[1:] + current[:-1]) * numpy.diff(points)) / 2)
    return charge - sum(leakage[key] * (to - moment) for moment, to, key in armed)


def held_change(time, signal, start, stop, window=20e-9):
    """Change of a floating capacitor from just before start to just before stop."""
    return window_mean(time, signal, stop - window, stop) - window_mean(time, signal, start - window, start)


def delay_fit(levels_low, delays_low, levels_high, delays_high):
    """Delay = intercept of its direction + slope x held level; the slope comes
    from the DIR low points, and each intercept is its direction's mean residue."""
    levels_low, delays_low = numpy.asarray(levels_low, float), numpy.asarray(delays_low, float)
    levels_high, delays_high = numpy.asarray(levels_high, float), numpy.asarray(delays_high, float)
    if len(levels_low) < 2 or levels_low.shape != delays_low.shape or len(levels_high) < 1 \
            or levels_high.shape != delays_high.shape:
        raise FitError("a delay fit needs two DIR low points and one DIR high point")
    slope, intercept = numpy.polyfit(levels_low, delays_low, 1)
    return float(intercept), float(numpy.mean(delays_high - slope * levels_high)), float(slope)


def parse_printed(text):
    """fit_ values that the decks print, one `name = number` a line. A name
    printed twice or a value that is no number is an error."""
    values = {}
    for line in text.splitlines():
        if not line.strip().startswith("fit_"):
            continue
        match = PRINTED.match(line)
        if not match:
            raise FitError(f"garbled result line: {line.strip()!r}")
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise FitError(f"garbled result line: {line.strip()!r}") from None
        if name in values:
            raise FitError(f"{name} printed twice")
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")
        values[name] = value
    return values


def need(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"the bench printed no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return [values[name] for name in names]


# -------------------------------------------------------------------- decks
def trim_sources(trim="trim"):
    return "\n".join(
        f"VTRIM{bit} trim{bit}_source 0 {{vdd*(floor({trim}/{2 ** bit})-2*floor({trim}/{2 ** (bit + 1)}))}}\n"
        f"RTRIM{bit} trim{bit}_source trim{bit} 10k" for bit in range(4, -1, -1))


GATES = ("gin1", "gin2", "ging", "grf1", "grf2", "grfg", "rst1", "rst2", "dir", "en", "arm")


def analog_blocks(header, netlist, gates, reference=True):
    """Supplies, bench reference, trim pins, photodiode, bias, reference and the
    core with the top level's wire loads; every core gate is driven through a kit
    buffer on VDDA from the source text given in gates."""
    lines = [f".include {header}", f".include {netlist}", f".include {STDCELLS}", "",
             "* supply, bench reference and photodiode, as in the whole-converter frame",
             "VDDA vdda 0 {vdd}", "IREF iref 0 {iref}", "RREF iref 0 10g",
             "IPD vdda iin {iin}", "CPD iin vdda 4p", "",
             "* trim pins", trim_sources(), "",
             "* core gates through kit buffers on VDDA"]
    for gate in GATES:
        source = (f"B{gate.upper()} {gate}_drive 0 V={gates[gate][1]}" if isinstance(gates[gate], tuple)
                  else f"V{gate.upper()} {gate}_drive 0 {gates[gate]}")
        lines += [source,
                  f"XB{gate.upper()} {gate} {gate}_drive vdda 0 sg13g2_buf_1",
                  f"CW{gate.upper()} {gate} 0 3f"]
    lines += ["", "* blocks and wire loads",
              "XBIAS iref vbp vcp vbn vcg vbw vdda 0 imtick_bias",
              *(["XREF vbp vcp trim4 trim3 trim2 trim1 trim0 irefo vdda 0 imtick_reference"] if reference else []),
              "XCORE iin irefo c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg dir en arm out vbn vdda 0 imtick_core",
              "CWIREFO irefo 0 8f", "CWVBP vbp 0 15f", "CWVCP vcp 0 15f", "CWVBN vbn 0 12f", "CWVBW vbw 0 12f",
              "CWVCG vcg 0 8f", "CWIIN iin 0 10f", "CWOUT out 0 3f"]
    return lines


def code_sources():
    """Trim pins through 10 kohm from the bits of the voltage on node code, so that
    one DC sweep steps through every trim code."""
    return "\n".join(
        f"BTRIM{bit} trim{bit}_source 0 V={{vdd}}*(floor((v(code)+0.5)/{2 ** bit})"
        f"-2*floor((v(code)+0.5)/{2 ** (bit + 1)}))\nRTRIM{bit} trim{bit}_source trim{bit} 10k"
        for bit in range(4, -1, -1))


TABLE_CODES = (0, 1, 2, 4, 8, 16, 31)


def static_deck(header, netlist, vdd, trim_conditions):
    """Operating points of the Iref table and DC sweeps of the branch currents
    and the leakage against the capacitor voltage, then a transient that charges
    each capacitor in turn while the comparator sleeps. Each analysis starts from
    an operating point that this circuit reaches only by gmin stepping (about 1.3
    s each), so the table takes the trim units' currents one by one and the
    sweeps move both capacitors at once. trim_conditions, when given, is (vdd,
    temp) of a second Iref table."""
    gates = {gate: f"{{{gate}*vdd}}" for gate in GATES}
    blocks = [line for line in analog_blocks(header, netlist, gates) if not line.startswith(("VTRIM", "RTRIM"))]
    index = blocks.index("* trim pins")
    blocks[index + 1:index + 1] = [code_sources(), "VCODE code 0 16"]
    first = (CAP_FIRST, CAP_FIRST + CAP_CHARGE_TIME)
    second = (CAP_SECOND, CAP_SECOND + CAP_CHARGE_TIME)
    lines = ["* imtick model fit, bias points and capacitances", *blocks, "",
             f".param iin={IIN_TEST:g}",
             ".param gin1=1 gin2=1 ging=0 grf1=1 grf2=0 grfg=1 rst1=0 rst2=0 dir=0 en=0 arm=0",
             "* Capacitor holds. C1 is held on its own, or follows C2 by the gap.",
             "VHOLD1 hold1 0 0", "RHOLD1 hold1 c1 1", "VHOLD2 hold2 0 0", "RHOLD2 hold2 c2 1",
             "VGAP follow1 hold2 0", "RFOLLOW1 follow1 c1 1e15",
             "* bench currents of the charge run, zero in the DC analyses",
             f"ICHARGE1 vdda c1 pwl(0 0 {first[0]:.4e} 0 {first[0] + 1e-9:.4e} {CAP_CHARGE_CURRENT:g} "
             f"{first[1]:.4e} {CAP_CHARGE_CURRENT:g} {first[1] + 1e-9:.4e} 0)",
             f"ICHARGE2 vdda c2 pwl(0 0 {second[0]:.4e} 0 {second[0] + 1e-9:.4e} {CAP_CHARGE_CURRENT:g} "
             f"{second[1]:.4e} {CAP_CHARGE_CURRENT:g} {second[1] + 1e-9:.4e} 0)",
             ".ic v(c1)=0 v(c2)=0", "",
             ".control", "set numdgt=10"]

    def table(tag):
        lines.append("* Iref into C2 held at 0 V, less the leakage of C1 held beside it, at the codes")
        lines.append("* that the table is built from")
        for code in TABLE_CODES:
            lines.extend([f"alter vcode dc={code}", "op", f"let fit_{tag}_{code} = i(vhold2) - i(vhold1)",
                          f"print fit_{tag}_{code}"])
        lines.append("alter vcode dc=16")

    table("iref")
    leak_sweep = f"dc vhold2 {LEAK_LEVELS[0] - LEAK_GAP:g} {LEAK_LEVELS[-1] - LEAK_GAP:g} {LEAK_STEP}"
    lines += ["* Both capacitors swept together. C1 follows C2, so i(vhold2) carries both",
              "* currents and i(vgap) that of C1.",
              "alter rhold1 = 1e15", "alter rfollow1 = 1",
              "* leakage with every branch off, then Iin into C1 and Iref into C2",
              f"alter vgrf2 dc={vdd}", "alter vgrfg dc=0",
              f"dc vhold2 0 {SLOPE_STOP} 0.05", "wrdata nodes.txt i(vgap) i(vhold2)",
              "alter vgrf2 dc=0", f"alter vgrfg dc={vdd}", "alter vgin1 dc=0", f"alter vging dc={vdd}",
              f"dc vhold2 0 {SLOPE_STOP} 0.05", "wrdata slopes.txt i(vgap) i(vhold2)",
              "* leakage with every branch off, C2 below C1, the comparator asleep and awake",
              f"alter vgin1 dc={vdd}", "alter vging dc=0", f"alter vgrf2 dc={vdd}", "alter vgrfg dc=0",
              f"alter vgap dc={LEAK_GAP}", leak_sweep, "wrdata asleep.txt i(vgap) i(vhold2)",
              f"alter ven dc={vdd}", leak_sweep, "wrdata awake.txt i(vgap) i(vhold2)",
              "* charge run: C1 then C2 takes a charge while the other floats and the comparator sleeps",
              "alter rfollow1 = 1e15", "alter rhold2 = 1e15", "alter ven dc=0",
              f"tran 1n {second[1] + CAP_SETTLE + 10e-9:.6e} 0 5n", "wrdata charge.txt v(c1) v(c2)"]
    if trim_conditions:
        trim_vdd, trim_temp = trim_conditions
        lines += [f"* at {trim_vdd:g} V and {trim_temp:g} C, for the production trim",
                  f"alterparam vdd={trim_vdd}", "reset", f"option temp={trim_temp}"]
        table("trim")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def superposed_table(currents):
    """Iref at every trim code from the currents at the codes of TABLE_CODES: each
    trim unit adds its own current, since it is switched below its cascode.
    Code 31 checks the sum."""
    if sorted(currents) != sorted(TABLE_CODES):
        raise FitError(f"the table needs Iref at codes {TABLE_CODES}")
    base = currents[0]
    units = [currents[1 << bit] - base for bit in range(5)]
    table = [base + sum(unit for bit, unit in enumerate(units) if code >> bit & 1) for code in range(TRIM_CODES)]
    if abs(table[31] - currents[31]) > TABLE_TOLERANCE * currents[31]:
        raise FitError(f"Iref at code 31 is {currents[31]:.6g} A, but its units add up to {table[31]:.6g} A")
    if not all(value > 0 for value in table):
        raise FitError("the Iref table holds a current that is not positive")
    return table


@dataclasses.dataclass
class Segment:
    """One comparator case of the ramp run. Both capacitors are reset, released
    and sampled while the comparator sleeps, the held one takes its charge, EN
    rises at wake and ARM at arm, and the other capacitor ramps from the arm at
    the corner's Iref. Currents are PWL points; paced cases also get time points
    every PACE_STEP while the comparator decides."""
    name: str
    direction: int
    level: float
    start: float
    sample: tuple
    held_charge: float
    wake: float
    arm: float
    end: float
    held_points: list
    ramp_points: list
    pace: tuple = ()
    rearm: tuple = ()
    watch: tuple = ()


def sin_charge(level, capacitance, iref, pedestal, period=converter.PERIOD):
    """(asleep, awake) currents of a held C1 that reaches level as in SIN: Iin
    and Iref over the pedestal, then Iin alone to the end of the period."""
    iin = max((capacitance * level - iref * pedestal) / period, 0.0)
    return min(iin + iref, capacitance * level / pedestal), iin


def plan_segments(c1, c2, iref, pedestal=PEDESTAL, start=0.0):
    """The cases of the ramp run, one after another from start. A bow case
    replays SIN and SREF: C1 charges asleep over the pedestal, the preamp wakes
    as it ends, C1 takes the rest of its charge awake, and the latch is armed
    at the end of the period, where C2 starts its ramp. The DIR high case and
    the first comparison of a rearm case replay TV and VT: the held input
    charges asleep and the preamp wakes a pedestal before the arm. A rearm case
    then wakes and arms at once after the replayed pulse, as in X2."""
    segments = []
    cases = [(0, level, False) for level in BOW_LEVELS] + [(1, level, False) for level in DIR_HIGH_LEVELS] \
        + [(0, level, True) for level in REARM_LEVELS]
    for direction, level, rearmed in cases:
        held_cap, ramp_cap = (c1, c2) if direction == 0 else (c2, c1)
        released = start + RESET_TIME
        sample = (released + 15e-9, released + 35e-9)
        charge_start = released + 40e-9
        charge_time = max(held_cap * level / HELD_CURRENT, 2 * EDGE)
        current = held_cap * level / charge_time
        held_points = [(charge_start, 0.0), (charge_start + EDGE, current), (charge_start + charge_time, current),
                       (charge_start + charge_time + EDGE, 0.0)]
        wake = charge_start + charge_time + EDGE + EN_LEAD
        arm = wake + pedestal
        # C1 takes most of its SIN charge with the preamp awake, and a held input
        # charged awake ends up to 0.35 mV lower at 0.3 V than one charged asleep.
        if direction == 0 and not rearmed:
            asleep, awake = sin_charge(level, held_cap, iref, pedestal)
            wake = charge_start + pedestal + EDGE
            arm = charge_start + converter.PERIOD
            held_points = [(charge_start, 0.0), (charge_start + EDGE, asleep), (charge_start + pedestal, asleep),
                           (wake, awake), (arm, awake), (arm + EDGE, 0.0)]
        held_charge = pwl_charge(held_points, held_points[-1][0])
        # The whole ramp runs at Iref, as in the converter, because the held
        # input's step depends on the time that both inputs spend awake.
        ramp_points = [(arm, 0.0), (arm + EDGE, iref)]
        crossing = arm + ramp_cap * level / iref
        end = crossing + RAMP_TAIL
        ramp_points += [(end, iref), (end + EDGE, 0.0)]
        paced = (direction, level) in PACED and not rearmed
        pace = (crossing + PACE_WINDOW[0], crossing + PACE_WINDOW[1]) if paced else ()
        # At ss_1v08_0c the latch one-shot missed the OUT edge of unpaced cases
        # at the 8 ns step, so they get time points too, over a window wide
        # enough for the wake's shift of the crossing, but no delay is read.
        watch = () if paced or rearmed else (crossing - WATCH_LEAD, crossing + PACE_WINDOW[1])
        name = f"ramp_{'high' if direction else 'low'}_{level * 1e3:g}mv"
        rearm = ()
        if rearmed:
            # C2 keeps its ramp through the latch pulse and is then held, while
            # C1 is reset and ramps over it, as in VT(k) and X2(k).
            sleep = crossing + REARM_DELAY
            woken = sleep + REARM_SLEEP
            second = woken + c1 * (level + iref * (woken - crossing) / ramp_cap) / iref
            end = second + RAMP_TAIL
            ramp_points = ramp_points[:2] + [(woken, iref), (woken + EDGE, 0.0)]
            held_points = held_points + [(woken, 0.0), (woken + EDGE, iref), (end, iref), (end + EDGE, 0.0)]
            rearm = (sleep, woken, second)
            name = f"rearm_{level * 1e3:g}mv"
        segments.append(Segment(name, direction, level, start, sample, held_charge, wake, arm, end,
                                held_points, ramp_points, pace, rearm, watch))
        start = end + 2 * EDGE
    return segments


@dataclasses.dataclass
class Steps:
    """Gate times of the steering run: resets released, Iin into C1 and Iref into
    C2, each off again, then a reset pulse of the latch one-shot's width on C1."""
    release: float = 50e-9
    on: float = 150e-9
    iin_off: float = 650e-9
    pulse: float = 850e-9
    width: float = 90e-9
    iref_off: float = 1.3e-6
    stop: float = 1.5e-6


def gate_pwl(level, changes):
    """Logic level 0 or 1 on VDDA, changing at each (time, level), 1 ns edges."""
    points = [(0.0, level)]
    for moment, new in changes:
        if new == points[-1][1]:
            continue
        points += [(moment - 0.5e-9, points[-1][1]), (moment + 0.5e-9, new)]
    return "pwl(" + " ".join(f"{t:.6e} {{{value}*vdd}}" for t, value in points) + ")"


RAMP_SAVED = ("v(c1)", "v(c2)", "v(out)", "v(pulse)", "v(en)", "v(arm)")
STEERING_SAVED = ("v(c1)", "v(c2)", "v(gin1)", "v(grf2)", "v(rst1)")


def latch_lines():
    return ["* latch one-shot and the logic's input", "XLATCH out pulse vbw vdda 0 imtick_oneshot",
            "CWPULSE pulse 0 3f", "CINPULSE pulse 0 2.3f"]


def ramp_deck(header, netlist, segments):
    """The comparator cases of segments in one transient, so that the circuit's
    operating point is found once."""
    bench = {1: [(0.0, 0.0)], 2: [(0.0, 0.0)]}
    resets, first_resets, enable, arming, direction, pace = [], [], [], [], [], [(0.0, 0.0)]
    for segment in segments:
        held, ramp = (1, 2) if segment.direction == 0 else (2, 1)
        bench[held] += segment.held_points
        bench[ramp] += segment.ramp_points
        resets += [(segment.start + 2e-9, 1), (segment.start + RESET_TIME, 0)]
        direction.append((segment.start + 5e-9, segment.direction))
        if segment.rearm:
            sleep, woken, _ = segment.rearm
            first_resets += [(sleep, 1), (woken, 0)]
            direction.append((sleep, 1))
            enable += [(segment.wake, 1), (sleep, 0), (woken, 1), (segment.end, 0)]
            arming += [(segment.arm, 1), (sleep, 0), (woken, 1), (segment.end, 0)]
        else:
            enable += [(segment.wake, 1), (segment.end, 0)]
            arming += [(segment.arm, 1), (segment.end, 0)]
        if segment.pace or segment.watch:
            moments = numpy.arange(*(segment.pace or segment.watch), PACE_STEP)
            pace += [(float(moment), 1e-3 * (index % 2)) for index, moment in enumerate(moments)]
    for cap in (1, 2):
        if any(later[0] <= earlier[0] for earlier, later in zip(bench[cap], bench[cap][1:])):
            raise FitError(f"the bench current into C{cap} has points out of order")
    # The last latch pulse must end inside the run even when the one-shot is slow.
    stop = segments[-1].end + LAST_PULSE
    gates = {gate: f"{{{level}*vdd}}" for gate, level in dict(gin1=1, gin2=1, ging=0, grf1=1, grf2=1, grfg=0).items()}
    gates.update(rst1=gate_pwl(0, sorted(resets + first_resets)), rst2=gate_pwl(0, resets),
                 en=gate_pwl(0, enable), arm=gate_pwl(0, arming), dir=gate_pwl(0, direction))
    # The reference is left out, because bench currents make every ramp here and
    # its Iref branch sits on VSS.
    lines = ["* imtick model fit, comparator and latch one-shot",
             *analog_blocks(header, netlist, gates, reference=False),
             *latch_lines(), f".param trim=16 iin={IIN_TEST:g}",
             "* bench currents, each capacitor's held charges and ramps",
             "IBENCH1 vdda c1 " + points_pwl(bench[1]), "IBENCH2 vdda c2 " + points_pwl(bench[2]),
             "* The latch regenerates in about a nanosecond, and a longer time step damps",
             "* it and moves the decision by up to a step, so the corners of this source",
             "* set time points while the paced cases decide.",
             "VPACE pace 0 " + points_pwl(pace), "RPACE pace 0 1meg",
             ".ic v(c1)=0 v(c2)=0", "", ".control", "set numdgt=10", "save " + " ".join(RAMP_SAVED),
             f"tran 1n {stop:.6e} 0 {RAMP_STEP}", "wrdata ramps.txt " + " ".join(RAMP_SAVED), ".endc", ".end", ""]
    return "\n".join(lines)


def points_pwl(points):
    return "pwl(" + " ".join(f"{moment:.9e} {value:.6e}" for moment, value in points) + ")"


def steering_deck(header, netlist, steps):
    """Resets released, Iin into C1 and Iref into C2 and off again, then a reset
    pulse on C1, with the comparator asleep."""
    gates = {"gin1": gate_pwl(1, [(steps.on, 0), (steps.iin_off, 1)]), "gin2": "{vdd}",
             "ging": gate_pwl(0, [(steps.on, 1), (steps.iin_off, 0)]), "grf1": "{vdd}",
             "grf2": gate_pwl(1, [(steps.on, 0), (steps.iref_off, 1)]),
             "grfg": gate_pwl(0, [(steps.on, 1), (steps.iref_off, 0)]),
             "rst1": gate_pwl(1, [(steps.release, 0), (steps.pulse, 1), (steps.pulse + steps.width, 0)]),
             "rst2": gate_pwl(1, [(steps.release, 0)]), "dir": "0", "en": "0", "arm": "0"}
    return "\n".join(["* imtick model fit, steering steps and reset level", *analog_blocks(header, netlist, gates),
                      *latch_lines(), f".param trim=16 iin={INJECTION_IIN:g}", ".ic v(c1)=0 v(c2)=0", "",
                      ".control", "set numdgt=10", "save " + " ".join(STEERING_SAVED),
                      f"tran 1n {steps.stop:.6e} 0 {RAMP_STEP}", "wrdata steering.txt " + " ".join(STEERING_SAVED),
                      ".endc", ".end", ""])


FRAME_SAVED = ("v(clk)", "v(xdut.gin1)", "v(xdut.ging)", "v(xdut.grf1)", "v(xdut.grfg)", "v(xdut.pedestalpulse)")
FRAME_STOP = converter.CLEAR_EDGE + converter.PERIOD + LAST_PULSE
SIN_EDGE = converter.CLEAR_EDGE + converter.PERIOD


def frame_deck(header, netlist):
    """The whole converter from reset to just after the SIN pedestal."""
    library = ROOT / "build/logic/imtick_control_cosim.so"
    if not library.is_file():
        raise FitError(f"{library} is missing: run make logic")
    return "\n".join([
        "* imtick model fit, start of a frame", f".include {header}", f".include {netlist}", f".include {STDCELLS}",
        f".include {ROOT}/cells/imtick.spice", f".include {ROOT}/benches/frame.spice",
        f".model imtick_logic d_cosim (simulation=\"{library}\" delay=1n)",
        ".control", f"set xtrtol={converter.Converter.XTRTOL}",
        f"tran 1n {FRAME_STOP:.6e} 0 {converter.Converter.LARGEST_STEP}",
        "wrdata frame.txt " + " ".join(FRAME_SAVED), ".endc", ".end", ""])


# ------------------------------------------------------------------- benches
class Bench:
    """Runs the fit's decks in folder, each a batch ngspice run on one thread."""

    def __init__(self, folder, header, netlist, vdd, temp, log=None):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
        for path in (self.header, self.netlist, STDCELLS):
            if not path.is_file():
                raise FitError(f"{path} is missing")
        self.vdd, self.temp = float(vdd), float(temp)
        self.log = log or sys.stdout
        self.cpu = 0.0
        self.instances = 0

    # The kit's PSP 103 has no voltage limiting and can stall a deck ("Timestep
    # too small"), as it stalled the ramp deck at ff_1v32_70c once the one-shot's
    # detector was skewed, so a stalled deck is repeated once at the charge
    # tolerance of the one-shot and bow benches.
    STALL_REPEAT = ".option chgtol=1e-15"

    def simulate(self, name, text):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        for attempt in range(2):
            if attempt:
                if "\n.control\n" not in text:
                    raise FitError(f"the {name} deck has no .control line to repeat it under")
                text = text.replace("\n.control\n", f"\n{self.STALL_REPEAT}\n.control\n", 1)
            (folder / "run.sp").write_text(text)
            # waveforms of an earlier run must not be read as this one's
            for line in text.splitlines():
                if line.startswith("wrdata "):
                    (folder / line.split()[1]).unlink(missing_ok=True)
            self.instances = max(self.instances, spice_run.psp_instances(folder / "run.sp"))
            spice_run.start_up(folder)
            code, cpu = spice_run.batch(folder, "run.sp", minutes=10)
            self.cpu += cpu
            output = (folder / "ngspice.log").read_text(errors="replace")
            errors = [line for line in output.splitlines() if spice_run.ERROR.search(line)]
            stalled = any("Timestep too small" in line for line in errors)
            print(f"{name}: {'failed' if errors or code else 'done'}{', repeated' if attempt else ''}, "
                  f"{cpu:.1f} s CPU", file=self.log, flush=True)
            if not (errors or code):
                return folder, output
            if not stalled or attempt:
                raise FitError(f"ngspice in {folder}: " + (errors[0].strip()[:200] if errors else f"exit code {code}"))

    def pair_currents(self, folder, name):
        """(C2 voltage, current into C1, current into C2) of a sweep in which C1
        follows C2, so that the hold of C2 carries both currents."""
        sweep = self.columns(folder, name, ["i(vgap)", "i(vhold2)"])
        return sweep["scale"], sweep["i(vgap)"], sweep["i(vhold2)"] - sweep["i(vgap)"]

    def columns(self, folder, name, saved):
        try:
            return spice_run.read_columns(folder / name, ["scale", *saved])
        except spice_run.SimulationError as error:
            raise FitError(str(error)) from None

    # ----------------------------------------------------------- statics
    def statics(self):
        conditions = None if (self.vdd, self.temp) == (TRIM_VDD, TRIM_TEMP) else (TRIM_VDD, TRIM_TEMP)
        folder, output = self.simulate("statics", static_deck(self.header, self.netlist, self.vdd, conditions))
        printed = parse_printed(output)
        values = {}
        for tag in ("iref", "trim") if conditions else ("iref",):
            values[tag] = superposed_table(dict(zip(TABLE_CODES, need(printed, [f"fit_{tag}_{code}"
                                                                              for code in TABLE_CODES]))))
        values.setdefault("trim", values["iref"])
        nodes, sweep = (self.pair_currents(folder, name) for name in ("nodes.txt", "slopes.txt"))
        if not numpy.array_equal(nodes[0], sweep[0]):
            raise FitError("the leakage and branch sweeps do not share their points")
        volts = sweep[0]
        values["iref_slope"] = relative_slope(volts, sweep[2] - nodes[2])[1]
        start, values["iin_slope"] = relative_slope(volts, sweep[1] - nodes[1])
        values["iin_gain"] = start / IIN_TEST
        linear = volts >= LEAK_LEVELS[0] - 1e-9
        loss_slope, loss = numpy.polyfit(numpy.concatenate((volts[linear], volts[linear])),
                                         -numpy.concatenate((nodes[1][linear], nodes[2][linear])), 1)
        values["leak"], values["leak_slope"] = float(loss), float(loss_slope)
        asleep, awake = (self.pair_currents(folder, name) for name in ("asleep.txt", "awake.txt"))
        if not len(asleep[0]) == len(awake[0]) == len(LEAK_LEVELS):
            raise FitError(f"the leakage sweeps have {len(asleep[0])} and {len(awake[0])} points, "
                           f"not {len(LEAK_LEVELS)}")
        values["held_leak"] = -float(numpy.mean(awake[1] - asleep[1]))
        values["ramp_leak"] = -float(numpy.mean(awake[2] - asleep[2]))
        wave = self.columns(folder, "charge.txt", ["v(c1)", "v(c2)"])
        charge = CAP_CHARGE_CURRENT * CAP_CHARGE_TIME
        for cap, start in ((1, CAP_FIRST), (2, CAP_SECOND)):
            rise = held_change(wave["scale"], wave[f"v(c{cap})"], start, start + CAP_CHARGE_TIME + CAP_SETTLE)
            if not rise > 0.1:
                raise FitError(f"C{cap} rose by only {rise:.4g} V in the charge run")
            values[f"c{cap}"] = charge / rise
        values["coupling"] = held_change(wave["scale"], wave["v(c2)"], CAP_FIRST, CAP_FIRST + CAP_CHARGE_TIME + CAP_SETTLE) \
            / held_change(wave["scale"], wave["v(c1)"], CAP_FIRST, CAP_FIRST + CAP_CHARGE_TIME + CAP_SETTLE)
        return values

    # ---------------------------------------------------------- dynamics
    def dynamics(self, statics, pedestal=PEDESTAL):
        c1, c2, iref = statics["c1"], statics["c2"], float(os.environ.get("SIGNOFF_IREF", converter.IREF))
        segments = plan_segments(c1, c2, iref, pedestal)
        folder, _ = self.simulate("ramps", ramp_deck(self.header, self.netlist, segments))
        wave = self.columns(folder, "ramps.txt", list(RAMP_SAVED))
        for segment in segments:
            self.check_gates(wave, segment)
        results = [self.read_segment(wave, segment, statics) for segment in segments if not segment.rearm]
        rearms = [self.read_rearm(wave, segment, statics) for segment in segments if segment.rearm]

        # The reset pulse takes the latch one-shot's width from the runs above.
        steps = Steps(width=float(numpy.mean([result["width"] for result in results])))
        folder, _ = self.simulate("steering", steering_deck(self.header, self.netlist, steps))
        steps = self.read_steps(folder, steps, c1, c2)
        for result in rearms:
            result["step"] += steps["reset_level"]
        return results + rearms, steps

    def check_gates(self, wave, segment):
        """EN and ARM of a case rise where the plan puts them, once each for a
        ramp from reset and again together after the replayed pulse."""
        time, half = wave["scale"], self.vdd / 2
        planned = {"v(en)": [segment.wake], "v(arm)": [segment.arm]}
        if segment.rearm:
            for node in planned:
                planned[node].append(segment.rearm[1])
        for node, moments in planned.items():
            found = [moment for moment in crossings(time, wave[node], half, segment.start)[0] if moment < segment.end]
            if len(found) != len(moments) or any(abs(seen - plan) > GATE_TOLERANCE
                                                  for seen, plan in zip(found, moments)):
                raise FitError(f"{segment.name}: {node} rose at {[f'{1e9 * moment:.1f}' for moment in found]} ns, "
                               f"not at {[f'{1e9 * moment:.1f}' for moment in moments]} ns")

    def read_rearm(self, wave, segment, statics):
        """Step of C2, held after its own ramp, against C1 ramping from reset,
        with C1 starting from 0 V; the reset level is added once it is known."""
        time, c1, c2 = wave["scale"], statics["c1"], statics["c2"]
        sleep, woken, _ = segment.rearm
        cross = [moment for moment in crossings(time, wave["v(c1)"] - wave["v(c2)"], 0.0, woken)[0]
                 if moment < segment.end]
        if not cross:
            raise FitError(f"{segment.name}: C1 never crossed C2 after the rearm")
        sampled = sum(segment.sample) / 2
        start = window_mean(time, wave["v(c2)"], *segment.sample)
        held = start + (pwl_charge(segment.ramp_points, cross[0])
                        + leakage_drift(time, wave["v(c2)"], sampled, cross[0], statics,
                                        ((segment.wake, sleep, "ramp_leak"), (woken, cross[0], "held_leak")))) / c2
        level = start + (pwl_charge(segment.ramp_points, woken)
                         + leakage_drift(time, wave["v(c2)"], sampled, woken, statics,
                                         ((segment.wake, sleep, "ramp_leak"),))) / c2
        ramp = (pwl_charge(segment.held_points, cross[0]) - pwl_charge(segment.held_points, woken)
                + leakage_drift(time, wave["v(c1)"], woken, cross[0], statics, ((woken, cross[0], "ramp_leak"),))) / c1
        return {"name": segment.name, "direction": "rearm", "level": level, "step": ramp - held}

    def read_segment(self, wave, segment, statics):
        time = wave["scale"]
        c1, c2 = statics["c1"], statics["c2"]
        held_cap, ramp_cap = (c1, c2) if segment.direction == 0 else (c2, c1)
        held, ramp = (wave["v(c1)"], wave["v(c2)"]) if segment.direction == 0 else (wave["v(c2)"], wave["v(c1)"])
        gap, half, name = ramp - held, self.vdd / 2, segment.name
        # A pulse may end after its case, since the next case resets and charges
        # for some 200 ns before its comparator wakes.
        found = [pulse for pulse in pulses(time, wave["v(pulse)"], half, segment.start) if pulse[0] < segment.end]
        if len(found) != 1 or found[0][0] < segment.arm:
            raise FitError(f"{name}: {len(found)} latch pulses in the case, not one after the arm")
        rise, fall = found[0]
        cross = [moment for moment in crossings(time, gap, 0.0, segment.arm)[0] if moment < segment.end]
        tripped = [moment for moment in crossings(time, wave["v(out)"], half, segment.wake)[0] if moment < segment.end]
        if not cross or not tripped:
            raise FitError(f"{name}: the ramp never crossed the held input, or OUT never rose")
        if tripped[0] < segment.arm:
            raise FitError(f"{name}: OUT rose {1e9 * (segment.arm - tripped[0]):.1f} ns before the arm")
        if rise < cross[0]:
            raise FitError(f"{name}: the latch fired {1e9 * (cross[0] - rise):.1f} ns before the crossing")
        held_start = window_mean(time, held, *segment.sample)
        ramp_start = window_mean(time, ramp, *segment.sample)
        level = held_start + segment.held_charge / held_cap
        # The model's own leakage moves both inputs until the crossing, so the
        # step leaves out what the fitted leakage gives over the same time.
        sampled = sum(segment.sample) / 2
        held_drift = leakage_drift(time, held, sampled, cross[0], statics,
                                   ((segment.wake, cross[0], "held_leak"),)) / held_cap
        ramp_drift = leakage_drift(time, ramp, sampled, cross[0], statics,
                                   ((segment.wake, cross[0], "ramp_leak"),)) / ramp_cap
        result = {"name": name, "direction": segment.direction, "level": level, "width": fall - rise,
                  "cross": cross[0], "step": ramp_start + pwl_charge(segment.ramp_points, cross[0]) / ramp_cap
                  + ramp_drift - level - held_drift}
        if segment.pace:
            if not segment.pace[0] < tripped[0] < rise < segment.pace[1]:
                raise FitError(f"{name}: the comparator decided outside its paced window")
            result.update(total=rise - cross[0], out=tripped[0] - cross[0])
        return result

    def read_steps(self, folder, steps, c1, c2):
        wave = self.columns(folder, "steering.txt", list(STEERING_SAVED))
        time, half = wave["scale"], self.vdd / 2
        gin1_fall, gin1_rise = (crossings(time, wave["v(gin1)"], half)[index] for index in (1, 0))
        grf2_fall, grf2_rise = (crossings(time, wave["v(grf2)"], half)[index] for index in (1, 0))
        rst1_rise, rst1_fall = crossings(time, wave["v(rst1)"], half, steps.release + 10e-9)
        if not (len(gin1_fall) == len(gin1_rise) == len(grf2_fall) == len(grf2_rise) == 1 and rst1_rise and rst1_fall):
            raise FitError("the steering run's gates did not switch once each")
        inj_iin = cycle_charge(time, wave["v(c1)"], gin1_fall[0], gin1_rise[0], c1)
        inj_iref = cycle_charge(time, wave["v(c2)"], grf2_fall[0], grf2_rise[0], c2)
        reset_level = window_mean(time, wave["v(c1)"], rst1_fall[0] + 50e-9, rst1_fall[0] + 150e-9)
        return {"inj_iin": inj_iin, "inj_iref": inj_iref, "reset_level": reset_level}

    # -------------------------------------------------------------- frame
    def frame(self):
        folder, _ = self.simulate("frame", frame_deck(self.header, self.netlist))
        names = list(FRAME_SAVED)
        wave = self.columns(folder, "frame.txt", names)
        time, half = wave["scale"], self.vdd / 2
        clock = [moment for moment in crossings(time, wave["v(clk)"], half)[0] if abs(moment - SIN_EDGE) < 0.1e-6]
        if len(clock) != 1:
            raise FitError("the SIN clock edge was not found in the frame run")
        delays = []
        for node, index in (("v(xdut.gin1)", 1), ("v(xdut.ging)", 0), ("v(xdut.grf1)", 1), ("v(xdut.grfg)", 0)):
            moments = [moment for moment in crossings(time, wave[node], half, clock[0])[index]
                       if moment < clock[0] + 50e-9]
            if not moments:
                raise FitError(f"{node} did not switch within 50 ns of the SIN edge")
            delays.append(moments[0] - clock[0])
        found = pulses(time, wave["v(xdut.pedestalpulse)"], half, clock[0])
        if len(found) != 1:
            raise FitError(f"{len(found)} pedestal pulses after the SIN edge, not one")
        return {"logic_delay": float(numpy.mean(delays)), "pedestal_width": found[0][1] - found[0][0]}


# ----------------------------------------------------------------------- fit
def assemble(statics, ramps, steps, frame, iref_table, iref):
    """The model's parameter dict from the bench results. The model trips its
    comparator once the ramp has passed the held input by the offset and fires
    the delay after that, so each direction's offset is its mean overdrive when
    OUT rises, at the model's own ramp rate, and the delay is the rest of the
    crossing-to-pulse time."""
    low = [result for result in ramps if result["direction"] == 0]
    high = [result for result in ramps if result["direction"] == 1]
    rearms = [result for result in ramps if result["direction"] == "rearm"]
    if len(low) != BOW_POINTS or not high or len(rearms) != REARM_POINTS:
        raise FitError("the comparator runs are incomplete")
    offsets, delays = {}, {}
    paced = {0: [result for result in low if "total" in result], 1: [result for result in high if "total" in result]}
    for direction, ramp_cap in ((0, statics["c2"]), (1, statics["c1"])):
        lag = float(numpy.mean([result["out"] for result in paced[direction]]))
        offsets[direction] = lag * iref / ramp_cap
        delays[direction] = [result["total"] - lag for result in paced[direction]]
    delay_0, delay_1, delay_slope = delay_fit([result["level"] for result in paced[0]], delays[0],
                                              [result["level"] for result in paced[1]], delays[1])
    parameters = {"c1": statics["c1"], "c2": statics["c2"],
                  **{f"iref_{code}": float(iref_table[code]) for code in range(TRIM_CODES)},
                  "iin_gain": statics["iin_gain"], "iin_slope": statics["iin_slope"],
                  "iref_slope": statics["iref_slope"],
                  "comp_delay_0": delay_0, "comp_delay_1": delay_1, "comp_offset_0": offsets[0],
                  "comp_offset_1": offsets[1], "comp_delay_slope": delay_slope,
                  "oneshot_width": float(numpy.mean([result["width"] for result in low + high])),
                  "pedestal_width": frame["pedestal_width"], "logic_delay": frame["logic_delay"],
                  "inj_iin": steps["inj_iin"], "inj_iref": steps["inj_iref"],
                  **{key: statics[key] for key in LEAK_KEYS},
                  **{f"bow_level_{point}": result["level"] for point, result in enumerate(low)},
                  **{f"bow_step_{point}": result["step"] for point, result in enumerate(low)},
                  **{f"rearm_level_{point}": result["level"] for point, result in enumerate(rearms)},
                  **{f"rearm_step_{point}": result["step"] for point, result in enumerate(rearms)},
                  "reset_level": steps["reset_level"]}
    return check(parameters)


def check(parameters):
    missing = [key for key in KEYS if key not in parameters]
    extra = [key for key in parameters if key not in KEYS]
    if missing or extra:
        raise FitError(f"parameter keys missing: {missing or 'none'}; unknown: {extra or 'none'}")
    bad = [key for key in KEYS if not math.isfinite(parameters[key])]
    if bad:
        raise FitError(f"parameters not finite: {bad}")
    return parameters


@dataclasses.dataclass
class Fit:
    parameters: dict             # at the run's corner
    trim_parameters: dict        # the same with the Iref table of 1.2 V and 27 C
    cpu: float
    instances: int
    details: dict


def fit(folder, header, netlist, vdd, temp, log=None):
    """Runs the block benches and returns a Fit; any failed run or measurement
    raises FitError."""
    bench = Bench(folder, header, netlist, vdd, temp, log)
    statics = bench.statics()
    frame = bench.frame()
    ramps, steps = bench.dynamics(statics, frame["pedestal_width"])
    iref = float(os.environ.get("SIGNOFF_IREF", converter.IREF))
    parameters = assemble(statics, ramps, steps, frame, statics["iref"], iref)
    trim_parameters = dict(parameters, **{f"iref_{code}": float(statics["trim"][code])
                                          for code in range(TRIM_CODES)})
    return Fit(parameters, trim_parameters, bench.cpu, bench.instances, {"statics": statics, "ramps": ramps, "steps": steps,
                                                        "frame": frame})


def report(parameters, prefix="", out=sys.stdout):
    """One `name = value` line a parameter, in SI units."""
    for key in KEYS:
        print(f"{prefix}{key} = {parameters[key]:.6g}", file=out)


def fit_corner(corner, core, folder, log=None):
    """The fit at a corner outside sign-off, from the corner's own header and
    the leaf cells, with the extracted core when core names it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(converter.own_header(corner))
    return fit(folder / "fit", header, converter.own_netlist(folder, core), corner.vdd, corner.temp, log)


# ----------------------------------------------------------------------- cli
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v20_27c")
    parser.add_argument("--core", type=pathlib.Path, help="extracted netlist of imtick_core (make core-layout)")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build/model_fit")
    parser.add_argument("--params", type=pathlib.Path, help="writes the corner's parameter file here")
    parser.add_argument("--trim-params", type=pathlib.Path, help="writes the 1.2 V, 27 C parameter file here")
    args = parser.parse_args()
    corners = converter.corners()
    if args.corner not in corners:
        raise SystemExit(f"unknown corner {args.corner}; the corners are {', '.join(corners)}")
    corner = corners[args.corner]
    done = fit_corner(corner, args.core, args.folder / args.corner)
    report(done.parameters)
    print(f"fit_cpu_s = {done.cpu:.1f}")
    if args.params:
        model_run.write_parameters(done.parameters, args.params)
    if args.trim_params:
        model_run.write_parameters(done.trim_parameters, args.trim_params)


if __name__ == "__main__":
    main()
