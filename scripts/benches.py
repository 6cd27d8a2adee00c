#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches.py  whole-converter benches run by sign-off
# ------------------------------------------------------------------------------
"""Command benches of the whole converter. Each one reads the corner from the
environment that sign-off sets, simulates with batch ngspice runs, and prints its
figures as 'name = number'."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter
import model_bench
import spice_run
import trim

CONVERT_CURRENT = 250e-9
ACCURACY_CURRENTS = (10e-9, 125e-9, 250e-9, 375e-9, 480e-9)
FULL_SCALE_CHECK = 480e-9
POWER_CURRENT = 500e-9
PROBE_CURRENT = 250e-9
OVER_RANGE_CURRENT = 600e-9
LONGEST_EDGES = (2, 3)          # the counted edge that the SREF event follows
LATE_EVENT = 10e-9              # how far past that edge the event falls
VT_ZERO = 1                     # the frame's events: SREF, then VT(0)
PULSE_EDGES = ("rise", "fall")  # edges of the VT(0) pulse placed on a clock edge
CLOCK_EDGES = ("fall", "rise")
EDGE_WINDOW = 0.5e-9            # how near its clock edge each of them must fall
# Near a clock edge the EVENT rise jitters by about a nanosecond with the
# time points, so about half the tries fall inside the window (failure note
# on the latency bench near a clock edge), and eight tries leave a miss about
# once in 250 inputs.
EDGE_RETRIES = 7                # conversions nearer the edge after the first
EDGE_SPAN = 2e-9                # least input step of the line that places them
EDGE_NUDGE = 0.02e-9            # input step of a second try in the same round
LOGIC_WINDOW = 8e-6
LOGIC_OPTIONS = ("reltol=1e-4", "reltol=1e-4 chgtol=1e-15")   # logic run, then its repeat
FALLING_EDGE_PERIOD = 250e-9    # clock of the falling-edge run
FALLING_EDGE_ANSWER = 5e-9      # EN must fall this soon after an EVENT rise
MIDDLE_TRIM = trim.MIDDLE
CONVERSIONS_AT_ONCE = 2
# The bias settles from the ramp by slewing its 20 pF of mirror gate with the
# pin current. IREFO and the bias were within 0.5 LSB 81.5 us after the ramp
# at ss_1v08_0c in the block run (signoff sim of c1d8757, 2026-12-22,
# schematic bias and reference), so the first frame starts after 100 us of
# reset.
POWERUP_RESET_TIME = 100e-6
POWERUP_RAMP = 1e-6
POWERUP_CLEAR_EDGE = POWERUP_RAMP + POWERUP_RESET_TIME + 0.5e-6
POWERUP_CODE_ERROR = 6
# The block run keeps the configuration's reltol 1e-4. Its settling times
# moved by at most 0.05 us down to reltol 1e-6 at the three corners, and by
# 0.08 us at tt_1v20_27c for IREFO held at 0.5 V in place of 0.9 V (scratch
# runs of 2026-12-22, schematic bias and reference).
POWERUP_RUN = 300e-6            # block run after the ramp
POWERUP_BLOCK_STEP = 0.5e-6     # its largest time step
POWERUP_QUIET = 50e-6           # its end, which must hold within a quarter of each band
BIAS_NODES = ("vbp", "vcp", "vbn", "vcg", "vbw")
HALF_LSB = 0.5 / 1024           # of full scale
IIN_MOVE = 60e-6                # IIN's bound, 0.5 LSB on the 4 pF photodiode
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SystemExit(f"benches.py runs under signoff, which sets {missing}")


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def report_costs(finished):
    """Each finished conversion's Newton iterations, their product with the PSP
    instances of its netlist in millions, and its CPU, numbered in the order of
    the run names. The iterations of a stalled attempt count with its repeat."""
    for number, (one, instances) in enumerate(finished, 1):
        report(**{f"conversion_{number}_current_na": one.current * 1e9, f"conversion_{number}_trim": one.trim,
                  f"conversion_{number}_newton_iterations": one.iterations,
                  f"conversion_{number}_instance_iterations_m": instances * one.iterations / 1e6,
                  f"conversion_{number}_cpu_s": one.cpu})
    if finished:
        report(instance_iterations_max_m=max(instances * one.iterations for one, instances in finished) / 1e6)


def report_trim(result):
    report(trim_code=result.code, trim_clamped=int(result.clamped), trim_estimate=result.estimate,
           trim_conversions=len(result.codes))
    return result.code


def trimmed_then(bench, vdd, temp, currents):
    """The production trim, then currents at the corner with the code kept. The
    round that checks the interpolated code converts the first currents at
    that code beside it, and at 1.2 V and 27 C the trim's own conversion at the
    code kept stands for the trim current. Returns the conversions in the
    order of currents."""
    corner = bench.twin("corner")
    corner.conditions(vdd, temp)
    reuse = (vdd, temp) == (trim.TRIM_VDD, trim.TRIM_TEMP)
    left = [current for current in currents if not (reuse and current == trim.TRIM_CURRENT)]
    result, early = trim.production_trim(bench, trim.ahead(
        lambda code: [(corner, current, code) for current in left], bench.jobs))
    code = report_trim(result)
    done = {one.current: one for one in early if one.trim == code}
    if reuse and trim.TRIM_CURRENT in currents:
        done[trim.TRIM_CURRENT] = result.conversion
    rest = [current for current in currents if current not in done]
    done.update({one.current: one for one in corner.convert_all([(current, code) for current in rest])})
    return [done[current] for current in currents]


# ------------------------------------------------------------------ benches
def convert(bench, vdd, temp):
    done, = trimmed_then(bench, vdd, temp, [CONVERT_CURRENT])
    report(code=done.code, error_lsb=abs(done.error), signed_error_lsb=done.error, cycles=done.cycles)


def accuracy(bench, vdd, temp):
    done = trimmed_then(bench, vdd, temp, ACCURACY_CURRENTS)
    for one in done:
        report(**{f"code_{round(one.current * 1e9)}n": one.code, f"error_{round(one.current * 1e9)}n_lsb": one.error})
    error, _ = converter.worst([one.error for one in done])
    report(code_error_lsb=abs(error), cycles_max=max(one.cycles for one in done))

    # Only the model_agreement row reads model_error_lsb, and it takes no
    # mismatch samples, so a sample run (SIGNOFF_SEED set) leaves the fit out.
    if model_bench.sample_run():
        return
    codes, fitted = model_bench.agreement(bench.folder, bench.header, bench.netlist, vdd, temp, bench.log, done)
    for one, code in zip(done, codes):
        report(**{f"model_code_{round(one.current * 1e9)}n": code})
    difference, _ = model_bench.worst_difference(codes, [one.code for one in done])
    report(model_error_lsb=abs(difference), model_fit_cpu_s=fitted.cpu, model_fit_psp_instances=fitted.instances)


def latency(bench, vdd, temp):
    """Cycles from the CLEAR edge to VALID for the inputs with the longest
    sequences, and conversions with an edge of the VT(0) pulse on a clock
    edge. An input whose SREF event falls just after a rising edge makes TV(0)
    last nearly a cycle more, the longest sequence that an in-range input can
    take, and the 250 nA probe conversion measures where the event falls at
    this corner. Four more inputs place the rise of the VT(0) pulse (the EVENT
    rise) and its fall each on a falling and on a rising clock edge. The
    interface bench, which sweeps both edges of every event across both clock
    edges within 40 ps, is the guard against a lost edge, and these four
    conversions are its check on transistors. Each is placed from the probe
    and moved nearer its edge by up to EDGE_RETRIES more conversions. The
    longest inputs fill the rounds that would leave a slot idle, and once
    they are done a second try at a missed edge fills it.

    Each in-range code must also be right, since a forced exit still gives
    VALID in time, and 600 nA, converted beside the probe, must give the
    overflow code. The bench runs at the middle trim code, with no production
    trim, so its codes carry the untrimmed gain error as well. A conversion
    that fails, the event check among them, fails the bench once the figures
    of the others are printed."""
    code = MIDDLE_TRIM
    report(trim_code=code)
    bench.conditions(vdd, temp)
    probe, over = bench.convert_all([(PROBE_CURRENT, code), (OVER_RANGE_CURRENT, code)], keep_failures=True)
    if not isinstance(probe, converter.Conversion):
        raise probe
    lag = sref_lag(probe)
    report(sref_lag_ns=lag * 1e9)
    gain = probe.code / converter.ideal_code(PROBE_CURRENT)

    # edge inputs, then again nearer each edge that they missed
    measured = [vt_zero(PROBE_CURRENT, probe)]
    if measured[0] is None:
        raise spice_run.SimulationError("the probe conversion has no VT(0) event")
    targets = edge_targets(measured[0], probe.frame_events)
    shift = gain * converter.PERIOD / converter.IREF
    tries = {target: [] for target in targets}
    fillers, longest = longest_currents(lag, gain), []
    asked = targets
    for attempt in range(1 + EDGE_RETRIES):
        requests = [(target, edge_current(measured, target, shift)) for target in asked]
        # A slot left over takes a longest input, or else a second try at a
        # missed edge, EDGE_NUDGE away, which draws the jitter again.
        spare = -len(requests) % bench.jobs
        used = min(spare, len(fillers))
        requests += [(None, current) for current in fillers[:used]]
        requests += [(target, current + EDGE_NUDGE) for target, current in requests[:spare - used]]
        fillers = fillers[used:]
        for (target, current), outcome in zip(requests, bench.convert_all([(current, code) for _, current in requests],
                                                                          keep_failures=True)):
            if target is None:
                longest.append(outcome)
            else:
                point = vt_zero(current, outcome)
                tries[target].append((current, outcome, point))
                measured.append(point)
        asked = [target for target in targets if not abs(nearest(tries[target], target)) <= EDGE_WINDOW]
        if not asked:
            break
    if fillers:
        longest += bench.convert_all([(current, code) for current in fillers], keep_failures=True)

    # figures, then the first failure
    edges = [outcome for target in targets for _, outcome, _ in tries[target]]
    finished = [one for one in [*longest, *edges, over] if isinstance(one, converter.Conversion)]
    for one in finished:
        label = f"{one.current * 1e9:.5g}n".replace(".", "p")
        report(**{f"cycles_{label}": one.cycles, f"code_{label}": one.code})
    for target in targets:
        current, _, point = min(tries[target], key=lambda one: abs(distance(one[2], target)))
        report(**{f"edge_{target.name}_current_na": current * 1e9, f"edge_{target.name}_conversions": len(tries[target])})
        if math.isfinite(distance(point, target)):
            report(**{f"edge_{target.name}_offset_ns": distance(point, target) * 1e9})
    offsets = [abs(nearest(tries[target], target)) for target in targets]
    if all(math.isfinite(one) for one in offsets):
        report(edge_offset_max_ns=max(offsets) * 1e9)
    if math.isfinite(measured_shift(measured)):
        report(vt0_shift_ns_per_na=measured_shift(measured))
    failures = [one for one in [*longest, *edges, over] if not isinstance(one, converter.Conversion)]
    report(failed_conversions=len(failures))
    for one in failures:
        print(f"failed: {one}", file=sys.stderr)
    if failures:
        raise failures[0]
    error, _ = converter.worst([one.error for one in finished if one is not over])
    report(cycles_max=max(one.cycles for one in [probe, *finished]), code_error_lsb=abs(error),
           overrange_deficit=converter.FULL_CODE - over.code)


def sref_lag(probe):
    """Time from the SREF edge to the fall of the first event pulse after it,
    less the ramp time that the code stands for: the pedestal, the comparator
    delay and the pulse width."""
    start = converter.CLEAR_EDGE + 2 * converter.PERIOD
    events = probe.frame_events.events if probe.frame_events is not None else ()
    falls = [one.fall for one in events if one.fall > start]
    if not falls:
        raise spice_run.SimulationError("no comparator event after the SREF edge")
    return falls[0] - start - converter.PERIOD * probe.code / 256


def longest_currents(lag, gain, after=LATE_EVENT):
    """Inputs whose SREF event falls `after` past the second and the third
    counted edge, at the gain that the trimmed converter has."""
    if not (math.isfinite(lag) and math.isfinite(gain) and gain > 0):
        raise ValueError(f"a lag of {lag!r} s and a gain of {gain!r} give no inputs")
    return [(edge + (after - lag) / converter.PERIOD) * converter.IREF / gain
            for edge in LONGEST_EDGES]


@dataclasses.dataclass(frozen=True)
class VtEvent:
    current: float
    rise: float                 # rise of the VT(0) pulse, the EVENT rise
    fall: float                 # its fall, the event that the logic acts on
    sref: float                 # fall of the SREF pulse
    edge: float                 # first rising clock edge after the SREF event, which ends TV(0)


@dataclasses.dataclass(frozen=True)
class EdgeTarget:
    pulse: str                  # edge of the VT(0) pulse, rise or fall
    clock: str                  # the clock edge that it is placed on, rise or fall
    moment: float

    @property
    def name(self):
        return f"{self.pulse}_on_{self.clock}"


def vt_zero(current, outcome):
    """The VT(0) event of a conversion, or of one that failed the event check;
    None for a run that left no frame."""
    frame = outcome.frame_events if isinstance(outcome, converter.Conversion) else getattr(outcome, "frame", None)
    if frame is None or len(frame.events) <= VT_ZERO:
        return None
    sref, event = frame.events[0].fall, frame.events[VT_ZERO]
    edge = next((rise for rise in frame.clock_rises if rise > sref), math.nan)
    return VtEvent(current, event.rise, event.fall, sref, edge)


def edge_targets(probe, frame):
    """The falling and the rising clock edge that each edge of the VT(0) pulse
    can reach while the SREF event stays between the same two rising edges,
    in the order of PULSE_EDGES, then CLOCK_EDGES. VT(0) ramps for as long as
    TV(0) lasted, from the SREF event to the edge E after it, so each edge of
    its pulse falls at 2 E - t_sref plus a constant of its own, and spans one
    period."""
    clock = {"fall": frame.clock_falls, "rise": frame.clock_rises}
    targets = []
    for pulse in PULSE_EDGES:
        constant = getattr(probe, pulse) - 2 * probe.edge + probe.sref
        low, high = probe.edge + constant, probe.edge + constant + converter.PERIOD
        for side in CLOCK_EDGES:
            found = [moment for moment in clock[side] if low < moment <= high]
            if len(found) != 1:
                raise spice_run.SimulationError(f"{len(found)} {side} clock edges from {low * 1e6:.4f} to "
                                                f"{high * 1e6:.4f} us, where the {pulse} of the VT(0) pulse can "
                                                "fall, against one")
            targets.append(EdgeTarget(pulse, side, found[0]))
    return targets


def same_bin(measured):
    """The measured events whose SREF event lies between the same two rising
    edges as the probe's, which measured[0] holds."""
    return [one for one in measured if one is not None and abs(one.edge - measured[0].edge) < converter.PERIOD / 2]


def edge_current(measured, target, shift):
    """The input that puts the target's edge of the VT(0) pulse on its clock
    edge, from the events of the probe's bin. Near a clock edge an event's
    time jitters with the time points by about a nanosecond and need not move
    monotonically with the input, so where two events next to each other in
    input lie on either side of the edge it interpolates between them, the
    pair nearest the edge. Each try then falls inside a span that holds no
    earlier one, and takes a new input. With events on one side alone it goes
    from the nearest one along the line to the nearest other event at least
    EDGE_SPAN away in input, or at shift seconds per ampere when there is
    none."""
    usable = sorted((one for one in same_bin(measured) if math.isfinite(distance(one, target))),
                    key=lambda one: abs(distance(one, target)))
    if not usable:
        raise ValueError(f"no event of the probe's bin has a {target.pulse} of its VT(0) pulse")
    ordered = sorted(usable, key=lambda one: one.current)
    spans = [(low, high) for low, high in zip(ordered, ordered[1:])
             if distance(low, target) * distance(high, target) < 0 and high.current - low.current > 1e-15]
    first = usable[0]
    if spans:
        first, second = min(spans, key=lambda pair: max(abs(distance(one, target)) for one in pair))
        slope = (distance(second, target) - distance(first, target)) / (second.current - first.current)
    else:
        others = [one for one in usable[1:] if abs(one.current - first.current) >= EDGE_SPAN]
        slope = -shift
        if others:
            second = others[0]
            slope = (distance(second, target) - distance(first, target)) / (second.current - first.current)
            if not slope < 0:
                raise ValueError(f"the VT(0) events at {first.current * 1e9:.3f} and {second.current * 1e9:.3f} nA "
                                 "do not come earlier with more input")
    current = first.current - distance(first, target) / slope
    if not 0 < current < 4 * converter.IREF:
        raise ValueError(f"the {target.pulse} of the VT(0) pulse reaches {target.moment * 1e6:.4f} us only at "
                         f"{current * 1e9:.1f} nA, out of range")
    return current


def distance(point, target):
    """Signed time from the target's clock edge to the same edge of the VT(0)
    pulse, inf for no event or an edge not measured."""
    moment = getattr(point, target.pulse) if point is not None else math.nan
    return moment - target.moment if math.isfinite(moment) else math.inf


def nearest(tries, target):
    """The signed offset from target of the try nearest to it, inf if none measured."""
    return min((distance(point, target) for _, _, point in tries), key=abs, default=math.inf)


def measured_shift(measured):
    """How far the VT(0) event moves for each nanoampere more input, in ns, between
    the two measured events farthest apart in the probe's SREF bin."""
    usable = same_bin(measured)
    low, high = min(usable, key=lambda one: one.current), max(usable, key=lambda one: one.current)
    if high.current - low.current < 1e-12:
        return math.nan
    return (high.rise - low.rise) / (high.current - low.current)


def full_scale(bench, vdd, temp):
    # The check round of the trim converts full scale at its code beside it,
    # which is the untrimmed full scale too when that code is the middle one.
    result, early = trim.production_trim(bench, trim.ahead(lambda code: [(bench, FULL_SCALE_CHECK, code)], bench.jobs))
    code = report_trim(result)
    done = {one.trim: one for one in early}
    wanted = [trim_code for trim_code in (code, MIDDLE_TRIM) if trim_code not in done]
    done.update({one.trim: one for one in bench.convert_all([(FULL_SCALE_CHECK, trim_code) for trim_code in wanted])})
    trimmed, untrimmed = done[code], done[MIDDLE_TRIM]
    report(fs_code=trimmed.code, fs_error_lsb=abs(trimmed.error), fs_signed_error_lsb=trimmed.error,
           fs_untrimmed_lsb=untrimmed.error)


def power(bench, vdd, temp):
    bench.conditions(vdd, temp)
    # The falling-edge run needs nothing from the frame, so it runs beside it.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        falling_edge = pool.submit(logic_falling_edge, bench, vdd)
        power_frame(bench, vdd)
        unanswered, cases, repeats = falling_edge.result()
    report(logic_falling_edge_unanswered=unanswered, logic_falling_edge_cases=cases,
           logic_falling_edge_spice_retries=repeats)


def power_frame(bench, vdd):
    done = bench.convert(POWER_CURRENT, MIDDLE_TRIM, whole_frame=True)
    time, supply, event, pedestal, enable = bench.frame_vectors("i(vdda)", "xdut.eventpulse", "xdut.pedestalpulse",
                                                                "xdut.en")
    start, stop = converter.CLEAR_EDGE, converter.CLEAR_EDGE + converter.FRAME_EDGES * converter.PERIOD
    # the supply source's branch current is negative when it delivers power
    analog = -converter.average(time, supply, start, stop) * vdd
    awake = converter.average(time, (enable > vdd / 2).astype(float), start, stop)
    report(comparator_awake_pct=100 * awake)
    stimulus = {"event": converter.edges(time, event, vdd / 2), "pedestal": converter.edges(time, pedestal, vdd / 2)}
    logic, repeats, instances = logic_power(bench, vdd, stimulus, start, start + LOGIC_WINDOW)
    report(code=done.code, analog_uw=analog * 1e6, logic_uw=logic * 1e6, total_uw=(analog + logic) * 1e6,
           logic_window_us=LOGIC_WINDOW * 1e6, logic_spice_retries=repeats, logic_psp_instances=instances)


def pulse_train(rising, falling, vdd, edge=0.2e-9):
    """PWL points of a pulse train with the given edges, low at time zero."""
    points = [(0.0, 0.0)]
    for moment, level in sorted([(t, vdd) for t in rising] + [(t, 0.0) for t in falling]):
        points += [(moment - edge / 2, vdd - level), (moment + edge / 2, level)]
    return " ".join(f"{moment:.5e} {level:g}" for moment, level in points)


def logic_power(bench, vdd, stimulus, start, stop):
    """VDDD of the synthesised logic on kit transistors, replaying the EVENT and
    PEDESTAL pulses of the full-scale frame. The kit cells cost about 105 s of
    CPU for each microsecond at reltol 1e-4, so only the frame's first cycles
    are simulated: CLEAR, SIN, SREF and the first iteration. The figure is the
    average over that window alone, and it is below the frame's average,
    because the iterations that follow clock the gated digit registers more
    often. Returns the power and the number of repeats after a stall."""
    # The kit cells take their reset by its level, so RST_N is low from the
    # operating point on. A reset that fell at 20 ns, as the frame's does for
    # the cosimulated logic, stalled the run 0.6 ns later.
    sources = ["VCLK clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)",
               "RCLK clk_source CLK 1k",
               "VRST rst_source 0 pwl(0 0 0.2u 0 0.201u {vdd})",
               "RRST rst_source RST_N 1k",
               f"VEVENT EVENT 0 pwl({pulse_train(*stimulus['event'], vdd)})",
               f"VPED PEDESTAL 0 pwl({pulse_train(*stimulus['pedestal'], vdd)})"]
    vectors, attempt, instances = logic_run(bench, vdd, "logic_power", sources, f"tran 5n {stop} 0 100n",
                                            ["i(vddd)"])
    return -converter.average(vectors["time"], vectors["i(vddd)"], start, stop) * vdd, attempt, instances


def logic_run(bench, vdd, name, sources, analysis, saved):
    """One run of the synthesised logic on kit transistors with the given
    CLK, RST_N, EVENT and PEDESTAL sources. Returns the saved vectors, the
    number of repeats after a stall and the PSP instances."""
    gates = converter.ROOT / "build/logic/imtick_control_gates.spice"
    if not gates.is_file():
        raise FileNotFoundError(f"{gates} is missing: run make logic-gates")
    ports = gates.read_text().split(".subckt imtick_control ", 1)[1].split("\n", 1)[0].split()
    outputs = [port for port in ports[:-2] if port not in ("CLK", "RST_N", "EVENT", "PEDESTAL")]
    # The kit's PSP 103 can stall a run at a logic edge ("Timestep too small"),
    # so a stalled run is repeated with a tighter charge tolerance.
    for attempt, options in enumerate(LOGIC_OPTIONS):
        folder = bench.folder / (name if attempt == 0 else f"{name}_retry{attempt}")
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text("\n".join([
            "* imtick control logic on kit cells",
            f".include {bench.header}",
            f".include {bench.stdcells}",
            f".include {gates}",
            "* the trapezoidal rule: gear stalled on the clock edges of the gates. At",
            "* reltol 1e-3 the clock-gated logic stalled half a nanosecond after an",
            "* EVENT fall at largest steps of 100 and 50 ns, and the first cut read",
            "* 13 % above its figure at 1e-4",
            f".option {options} method=trap",
            f".param vdd={vdd}",
            "VDDD vddd 0 {vdd}",
            *sources,
            f"XLOGIC {' '.join(ports[:-2])} vddd 0 imtick_control",
            *(f"C{port} {port} 0 3f" for port in outputs),
            ".control",
            analysis,
            "wrdata run.txt " + " ".join(saved),
            ".endc",
            ".end", ""]))
        try:
            instances = spice_run.psp_instances(folder / "run.sp")
            vectors, _ = spice_run.run(folder, "run.sp", "run.txt", ["time", *saved], bench.log)
            return vectors, attempt, instances
        except spice_run.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(LOGIC_OPTIONS) - 1:
                raise


def logic_falling_edge(bench, vdd):
    """EVENT rises on falling CLK edges of the synthesised logic on kit
    transistors: the SREF event, then the VT(0) event at the falling edge that
    ends the TV(0) FIRE pulse, the case that d_cosim once lost (failure note on
    the lost comparator edge). Each rise must take EN low within FALLING_EDGE_ANSWER.
    The run is apart from the power window, so it does not enter the power
    figure. Returns the unanswered rises, the rises judged and the repeats
    after a stall."""
    # The clock runs at FALLING_EDGE_PERIOD, so that SREF and VT(0) come within about
    # 1 us of kit-cell time. The logic's timing is independent of the period,
    # and its paths settle in a few nanoseconds.
    period, half = FALLING_EDGE_PERIOD, FALLING_EDGE_PERIOD / 2
    rising = [0.1e-6 + index * period for index in range(6)]
    clock = [(0.0, 0.0)]
    for moment in rising:
        clock += [(moment, 0.0), (moment + 1e-9, vdd), (moment + half, vdd), (moment + half + 1e-9, 0.0)]
    clear, sin, sref, tv_zero = rising[0], rising[1], rising[2], rising[3]
    # every edge crosses half the supply half a nanosecond into its ramp
    event_rises = [sref + half + 0.5e-9, tv_zero + half + 0.5e-9]
    event_falls = [moment + 78e-9 for moment in event_rises]
    pedestal_rises = [sin + 10e-9, tv_zero + 10e-9]
    pedestal_falls = [moment + 80e-9 for moment in pedestal_rises]
    stop = event_falls[-1] + 50e-9
    # CLK is driven without its 1 kohm, whose RC with the clock net would move
    # the crossing off the EVENT rise.
    sources = ["VCLK CLK 0 pwl(" + " ".join(f"{moment:.6e} {level:g}" for moment, level in clock) + ")",
               "VRST rst_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 60n 0 61n {vdd})",
               "RRST rst_source RST_N 1k",
               f"VEVENT EVENT 0 pwl({pulse_train(event_rises, event_falls, vdd)})",
               f"VPED PEDESTAL 0 pwl({pulse_train(pedestal_rises, pedestal_falls, vdd)})"]
    if not clear > 61e-9:
        raise ValueError("the CLEAR edge must follow the reset")
    vectors, attempt, _ = logic_run(bench, vdd, "logic_falling_edge", sources, f"tran 1n {stop:.6e} 0 2n",
                                    ["v(en_n)", "v(clk)"])
    # the logic's port is the complement that the kit inverter on VDDA takes
    enable = vdd - vectors["v(en_n)"]
    unanswered = falling_edge_unanswered(vectors["time"], enable, vectors["v(clk)"], event_rises, vdd)
    return unanswered, len(event_rises), attempt


def falling_edge_unanswered(time, enable, clock, event_rises, vdd):
    """The EVENT rises of the falling-edge run that EN, at its true level
    (high while the comparator is awake), did not answer by falling within
    FALLING_EDGE_ANSWER. Each rise must sit on a falling CLK edge and find EN
    high, or it cannot be judged and the run fails."""
    if not event_rises or not vdd > 0:
        raise ValueError("EVENT rises and a positive supply are needed")
    rises, falls = converter.edges(time, enable, vdd / 2)
    clock_falls = converter.edges(time, clock, vdd / 2)[1]
    unanswered = 0
    for moment in event_rises:
        nearest = min(clock_falls, key=lambda edge: abs(edge - moment), default=None)
        if nearest is None or abs(nearest - moment) > 20e-12:
            raise spice_run.SimulationError(f"no falling CLK edge within 20 ps of the EVENT rise at {moment:.6g} s")
        before = [(edge, True) for edge in rises if edge < moment] + [(edge, False) for edge in falls if edge < moment]
        if not before or not max(before)[1]:
            raise spice_run.SimulationError(f"EN was low before the EVENT rise at {moment:.6g} s, so the logic was "
                                            "not waiting for an event and the rise cannot be judged")
        unanswered += not any(moment < edge <= moment + FALLING_EDGE_ANSWER for edge in falls)
    return unanswered


def powerup(bench, vdd, temp):
    """The first frame after a supply ramp, against a conversion from the bias
    point, and the settling of the reference and the bias after the ramp.
    VDDA, VDDD and the bench reference rise from zero in 1 us, RST_N is held
    low for the stated reset time after that, and the first code must be
    within POWERUP_CODE_ERROR of the settled code.

    IREFO is inside the top level, so its current is taken from a block run
    (powerup_bias.spice) of imtick_bias, imtick_reference and the two idle
    one-shots on the same ramp, with IREFO held by a source at its mean level
    over the settled frame. The bench prints the time from the end of the
    ramp after which IREFO and the bias nodes VBP, VBN, VCG and VBW stay
    within 0.5 LSB of their final values (settling_bands). The ramped
    conversion saves the bias nodes too, and their largest difference from
    the block run over the reset's last 10 us shows how well the block stands
    for the converter, whose core adds its gates to VBN and VCG."""
    bench.conditions(vdd, temp)
    bench.SAVED = [*bench.SAVED, "xdut.irefo"]
    ramped = bench.twin("powerup")
    ramped.frame, ramped.clear_edge = "powerup.spice", POWERUP_CLEAR_EDGE
    ramped.frame_parameters = {"ramp": POWERUP_RAMP, "reset_time": POWERUP_RESET_TIME}
    ramped.SAVED = [*ramped.SAVED, *(f"xdut.{node}" for node in BIAS_NODES if f"xdut.{node}" not in ramped.SAVED)]
    # Its bias point at time zero is that of unpowered supplies.
    ramped.bias_points = {}
    ramped.conditions(vdd, temp)

    # the ramped frame, and beside it the settled frame, then the block run
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        ramp_run = pool.submit(ramped.convert, FULL_SCALE_CHECK, MIDDLE_TRIM)
        settled = bench.convert(FULL_SCALE_CHECK, MIDDLE_TRIM)
        time, irefo = bench.frame_vectors("xdut.irefo")
        hold = converter.average(time, irefo, converter.CLEAR_EDGE, settled.frame_events.valid)
        block, instances, iterations = powerup_block(bench, vdd, temp, hold)
        first = ramp_run.result()

    # settling after the ramp, then the first code
    settling = powerup_settling(block, temp)
    report(irefo_hold_v=hold, irefo_settled_na=abs(block["i(vhold)"][-1]) * 1e9,
           **{f"settle_{name}_us": value * 1e6 for name, value in settling.items()},
           settle_us=max(settling.values()) * 1e6,
           block_difference_uv=block_difference(ramped.last_vectors, block, POWERUP_RAMP + POWERUP_RESET_TIME) * 1e6,
           block_psp_instances=instances, block_newton_iterations=iterations)
    report(powerup_code=first.code, settled_code=settled.code, powerup_code_change_lsb=first.code - settled.code,
           reset_time_us=POWERUP_RESET_TIME * 1e6)
    moment = first_good_code(first.code, settled.code, ramped.last_vectors["time"], ramped.last_vectors["valid"],
                             vdd, POWERUP_CLEAR_EDGE)
    report(first_good_code_us=moment * 1e6)


def powerup_block(bench, vdd, temp, hold):
    """The block run of powerup_bias.spice: IREFO's current as i(vhold) and the
    bias nodes, POWERUP_RUN past the ramp. Returns the vectors, the PSP
    instances and the Newton iterations."""
    folder = bench.folder / "powerup_block"
    folder.mkdir(exist_ok=True)
    saved = ["i(vhold)", *BIAS_NODES]
    (folder / "run.sp").write_text("\n".join([
        "* imtick bias and reference from the supply ramp",
        f".include {bench.header}",
        f".include {bench.netlist}",
        f".include {bench.root}/benches/powerup_bias.spice",
        f".param vdd={vdd} iref={converter.IREF * bench.reference} trim={MIDDLE_TRIM} ramp={POWERUP_RAMP} "
        f"hold={hold:.6g}",
        ".control",
        f"option temp={temp}",
        f"tran 0.1u {POWERUP_RAMP + POWERUP_RUN:.6g} 0 {POWERUP_BLOCK_STEP:.6g}",
        "rusage traniter",
        "wrdata run.txt " + " ".join(saved),
        ".endc",
        ".end", ""]))
    instances = spice_run.psp_instances(folder / "run.sp")
    vectors, _ = spice_run.run(folder, "run.sp", "run.txt", ["time", *saved], bench.log)
    return vectors, instances, converter.Converter.counted(folder)


def first_good_code(first_code, settled_code, time, valid, vdd, clear_edge):
    """The time of the first VALID after power-up, whose code must lie within
    POWERUP_CODE_ERROR of the settled code. VALID must rise after the CLEAR
    edge."""
    difference = first_code - settled_code
    if abs(difference) > POWERUP_CODE_ERROR:
        raise spice_run.SimulationError(f"the first code after power-up, {first_code}, is {difference:+d} LSB from "
                                        f"the settled code {settled_code}, so the reset time is too short")
    moment = converter.crossing(time, valid, vdd / 2)
    if moment is None or not moment > clear_edge:
        raise ValueError(f"VALID rose at {moment} s, not after the CLEAR edge at {clear_edge:g} s")
    return moment


def settling_bands(temp):
    """0.5 LSB of each judged bias node, in volts, at temp in C.

    VBP, VBN and VBW are mirror gates (pMOS from VDDA, nMOS to VSS). A gate
    error moves a mirror's current by at most its own fraction of kT/q, the
    gm/I of weak inversion with a slope factor of 1, so 0.5/1024 of kT/q holds
    every current that they set within 0.5 LSB of itself. That is tight for
    the comparator's bias and the one-shot widths, whose codes move far less,
    but it needs no model of each path. VCG sets IIN one for one, and IIN may
    move 60 uV, 0.5 LSB on the 4 pF photodiode (architecture, section 4,
    Budgets). VCP is a cascode gate, which moves its branches' currents only
    through the drain conductance of the device below, so it is judged by
    what it sets: IREFO, the pin diode's VBP and VBW."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    return {"vbp": HALF_LSB * thermal, "vbn": HALF_LSB * thermal, "vbw": HALF_LSB * thermal, "vcg": IIN_MOVE}


def powerup_settling(vectors, temp, start=POWERUP_RAMP):
    """Seconds from start after which IREFO's current (i(vhold)) stays within
    0.5/1024 of its final value and each judged bias node within its band,
    by name: irefo, then the nodes of settling_bands."""
    bands = settling_bands(temp)
    missing = [name for name in ("time", "i(vhold)", *bands) if name not in vectors]
    if missing:
        raise ValueError(f"the block run saved no {', '.join(missing)}")
    time, current = vectors["time"], numpy.asarray(vectors["i(vhold)"], float)
    times = {"irefo": settling_time(time, current, HALF_LSB * abs(current[-1]), start)}
    times.update({node: settling_time(time, vectors[node], band, start) for node, band in bands.items()})
    return times


def settling_time(time, signal, band, start, quiet=POWERUP_QUIET):
    """Seconds from start after which signal stays within band of its last
    value, interpolated where it enters the band for the last time. The run's
    last quiet seconds must hold within a quarter of the band, or the run
    ended before the signal settled, and the signal must leave the band
    after start, as a node rising from an unpowered supply does."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and signal must be equal one-dimensional arrays of two or more points")
    if not numpy.all(numpy.isfinite(signal)) or not numpy.all(numpy.diff(time) > 0):
        raise ValueError("signal has a non-finite value or time does not run forwards")
    if not (math.isfinite(band) and band > 0):
        raise ValueError(f"band {band!r} must be a positive number")
    if not time[0] <= start < time[-1] - quiet:
        raise ValueError(f"the run ends at {time[-1]:g} s, too soon after {start:g} s for its last {quiet:g} s")
    deviation = signal - signal[-1]
    tail = numpy.abs(deviation[time >= time[-1] - quiet])
    if numpy.any(tail > band / 4):
        raise ValueError(f"the signal moves by {tail.max():.3g} in the run's last {quiet:g} s, more than a quarter "
                         f"of its band {band:.3g}, so it had not settled")
    outside = numpy.flatnonzero(numpy.abs(deviation) > band)
    moment = -math.inf
    if len(outside):
        index = outside[-1]
        level = math.copysign(band, deviation[index])
        t0, t1, d0, d1 = time[index], time[index + 1], deviation[index], deviation[index + 1]
        moment = t0 + (level - d0) * (t1 - t0) / (d1 - d0)
    if not moment > start:
        raise ValueError(f"the signal is within its band of {band:.3g} from {start:g} s on, which a node "
                         "rising from an unpowered supply cannot be")
    return float(moment - start)


def block_difference(ramped, block, stop, window=10e-6):
    """Largest difference of any bias node between the ramped conversion
    (xdut.NODE) and the block run (NODE) over the window before stop."""
    largest = 0.0
    for node in BIAS_NODES:
        name = f"xdut.{node}"
        if name not in ramped or node not in block:
            raise ValueError(f"{node} is missing from the ramped conversion or the block run")
        time = numpy.asarray(ramped["time"], float)
        inside = (time >= stop - window) & (time <= stop)
        if not inside.any() or not block["time"][0] <= stop - window or not stop <= block["time"][-1]:
            raise ValueError(f"the window {stop - window:g} to {stop:g} s is not inside both runs")
        difference = numpy.asarray(ramped[name], float)[inside] - numpy.interp(time[inside], block["time"], block[node])
        if not numpy.all(numpy.isfinite(difference)):
            raise ValueError(f"{node} is not finite in the window")
        largest = max(largest, float(numpy.abs(difference).max()))
    return largest


def model(bench, vdd, temp):
    fitted = model_bench.ramp_bench(bench.folder, bench.header, bench.netlist, vdd, temp, bench.log)
    report(psp_instances=fitted.instances)


BENCHES = {"convert": convert, "accuracy": accuracy, "latency": latency, "trim": full_scale, "power": power,
           "powerup": powerup, "model": model}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    folder, header, netlist, vdd, temp = environment()
    with open(folder / "ngspice.log", "w") as log:
        # Two conversions at once halve the bench's wall time, so that its
        # longest runs do not hold CI's end while the other cores stand idle.
        bench = converter.Converter(folder, header, netlist, log, jobs=CONVERSIONS_AT_ONCE)
        BENCHES[args.bench](bench, vdd, temp)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        runs, retries, _, iterations = bench.totals()
        instances = [one.instances for one in [bench, *bench.twins] if one.instances is not None]
        if instances:
            report(psp_instances=max(instances), newton_iterations=iterations,
                   instance_iterations_m=max(instances) * iterations / 1e6)
        report_costs(bench.conversions())
        report(conversions=runs, spice_retries=retries, cpu_s=used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    main()
