#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# interface_bench.py  EVENT edges across CLK edges into the cosimulated logic
# ------------------------------------------------------------------------------
"""The logic section of cells/imtick.spice without transistors: the compiled
control logic behind the same bridges and model cards, driven by sources. Each
case places one edge of an EVENT pulse a few picoseconds from a CLK edge, in
one of the phases that wait for an event, and the bench counts the case edges
that the logic did not answer. Sign-off runs it as a command bench; it prints
its figures as 'name = number'."""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import random
import re
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter
import model_fit
import spice_run

ROOT = converter.ROOT
CELL = ROOT / "cells" / "imtick.spice"
VDD = 1.2

# ------------------------------------------------------------------ timing
PERIOD = converter.PERIOD
HALF = PERIOD / 2
QUARTER = PERIOD / 4                # prefix events sit this far from CLK edges
RISING = 0.5005e-6                  # first rising CLK crossing, edges of 1 ns
WIDTH = 78e-9                       # EVENT pulse, the latch one-shot's width
STEP = 1e-12                        # source steps
EVENT_RESISTANCE = 10e3
EVENT_LOAD = 5.7e-15                # beside the 2.3 fF pin, 80 ps in all
EVENT_LAG = EVENT_RESISTANCE * (EVENT_LOAD + 2.3e-15) * numpy.log(2)
PEDESTAL_DELAY = 5e-9
PEDESTAL_WIDTH = 80e-9
PEDESTAL_EDGE = 200e-12
FIRE_LAG = 1.7e-9                   # CLK crossing to FIRE crossing
ANSWER = 5e-9                       # an edge must be answered within this
RESET = 200e-9

# ------------------------------------------------------------------- sweep
PHASES = ("SREF", *(f"{name}({k})" for k in range(8) for name in ("VT", "X2")))
EDGES = ("rise", "fall")
CLOCK_EDGES = ("falling", "rising", "quiet")
OFFSETS_PS = (-40, -30, -20, -15, -10, -7, -5, -3, -2, -1, 0, 1, 2, 3, 5, 7, 10, 15, 20, 30, 40)
RUNS = 3
SEED = 1
SHAPE_WINDOW = (-150e-12, 50e-12)   # spare corner around each case edge

# The logic drives the complement of each gate into a kit inverter on VDDA,
# and GIN2 is tied high, so it has no crossing.
OUTPUTS = ("gin1", "ging", "grf1", "grf2", "grfg", "rst1", "rst2", "dir", "en", "arm", "fire")
MOVING = ("gin1", "ging", "grf1", "grf2", "grfg", "rst1", "rst2", "dir")
INPUTS = ("clk", "rst_n", "eventpulse", "pedestalpulse")
SAVED = (*INPUTS, *(f"{name}_n" for name in (*MOVING, "en", "fire")))


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Case:
    phase: str
    edge: str                       # rise or fall of EVENT
    clock: str                      # falling, rising or quiet CLK edge
    offset: float

    def label(self):
        return f"{self.phase} {self.edge} at {self.clock} {self.offset * 1e12:+.0f} ps"


@dataclasses.dataclass
class Pulse:
    phase: str
    rise: float
    fall: float
    case: bool = False


@dataclasses.dataclass
class Frame:
    case: Case
    clear: float
    pulses: list
    reset: float
    corner: float = 0.0


@dataclasses.dataclass
class Verdict:
    unanswered: list
    unanswered_fire: list
    unjudged: list
    shared_steps: int
    points: int
    cpu: float


# -------------------------------------------------------------- interface
def interface_lines(cell):
    """The pin loads and the logic section of the top level, word for word,
    in a subcircuit of their own."""
    text = pathlib.Path(cell).read_text()
    body = text.split(".subckt imtick ", 1)[1].split(".ends imtick", 1)[0]
    pins = [line for line in body.splitlines() if line.startswith("CIN_")]
    logic = body.split("==== logic", 1)[1].split("\n", 1)[1]
    if len(pins) != 4 or "imtick_logic" not in logic:
        raise BenchError(f"{cell} holds no pin loads or no logic section")
    ports = ("CLK RST_N EVENTPULSE PEDESTALPULSE GIN1_N GING_N GRF1_N GRF2_N GRFG_N RST1_N RST2_N DIR_N EN_N "
             "ARM_N FIRE_N DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID VSS")
    return [f".subckt imtick_interface {ports}", *pins, logic.rstrip(), ".ends imtick_interface"]


def bridge_delay(cell):
    """The rise and fall delays of the bridge into the logic, in seconds."""
    card = next((line for line in pathlib.Path(cell).read_text().splitlines()
                 if line.startswith(".model imtick_into_logic ")), "")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    delays = []
    for name in ("rise_delay", "fall_delay"):
        found = re.search(rf"\b{name}=([\d.]+)([fpnu]?)\b", card)
        if not found:
            raise BenchError(f"no {name} on the imtick_into_logic card of {cell}")
        delays.append(float(found[1]) * scale.get(found[2], 1.0))
    return tuple(delays)


def cosim_model(folder):
    """The d_cosim card of the converter's decks, which must be the model fit's."""
    probe = converter.Converter(folder / "probe", folder / "header", folder / "netlist")
    probe.conditions(VDD, 27)
    deck = (probe.deck("deck", {}, 1e-6, True) / "run.sp").read_text()
    fit = model_fit.frame_deck(folder / "header", folder / "netlist")
    cards = [[line for line in text.splitlines() if line.startswith(".model imtick_logic ")] for text in (deck, fit)]
    if len(cards[0]) != 1 or cards[0] != cards[1]:
        raise BenchError(f"the converter's and the model fit's d_cosim cards differ: {cards}")
    return cards[0][0]


# ------------------------------------------------------------------- plan
def rising_edge(index):
    return RISING + index * PERIOD


def next_rising(moment):
    """The first rising crossing later than moment."""
    return rising_edge(int(numpy.floor((moment - RISING) / PERIOD)) + 1)


def next_falling(moment):
    return next_rising(moment - HALF) + HALF


def quarter_after(moment):
    """The first point a quarter period from the CLK edges that lies 100 ns
    or more after moment."""
    start = (moment + 100e-9 - RISING) / QUARTER
    return RISING + QUARTER * (2 * int(numpy.ceil((start - 1) / 2)) + 1)


def case_pulse(case, armed):
    """The case pulse of a phase armed at `armed`. Its edge sits at the
    falling edge after that (where FIRE falls after a TV edge), at the rising
    edge after it, or at the falling edge a cycle later, where no output moves."""
    first = next_falling(armed)
    target = {"falling": first, "rising": first + HALF, "quiet": first + PERIOD}[case.clock] + case.offset
    if case.edge == "rise":
        return Pulse(case.phase, target, target + WIDTH, True)
    return Pulse(case.phase, target - WIDTH, target, True)


def plan_frame(case, clear):
    """The pulses of one frame, up to and including the case. The TV edge
    after an SREF or X2 event is taken as the first rising edge more than
    2 ns after its fall, the later of the two when the fall sits on an edge."""
    pulses, armed = [], clear + 2 * PERIOD
    for phase in PHASES:
        if phase == case.phase:
            pulse = case_pulse(case, armed)
        else:
            rise = quarter_after(armed - 100e-9 if phase == "SREF" else armed)
            pulse = Pulse(phase, rise, rise + WIDTH)
        pulses.append(pulse)
        if pulse.case:
            break
        armed = pulse.fall if phase.startswith("VT") else next_rising(pulse.fall + 2e-9)
    down = quarter_after(pulses[-1].fall)
    if next_rising(down) < next_falling(down):
        down += HALF
    return Frame(case, clear, pulses, down)


def plan(cases):
    """Frames one after the other from the first CLEAR edge. Each reset ends
    before the rising edge that is the next frame's CLEAR edge."""
    frames, clear, draw = [], rising_edge(0), random.Random(SEED)
    for case in cases:
        frame = plan_frame(case, clear)
        edge = frame.pulses[-1].rise if case.edge == "rise" else frame.pulses[-1].fall
        frame.corner = edge - case.offset + draw.uniform(*SHAPE_WINDOW)
        frames.append(frame)
        clear = next_rising(frame.reset + RESET)
    return frames


# ------------------------------------------------------------------- deck
def pwl(points):
    return " ".join(f"{moment:.12e} {level:g}" for moment, level in points)


def deck(frames, cell, model):
    event, shape, sin = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    reset = [(0.0, VDD), (20e-9, VDD), (21e-9, 0.0), (0.2e-6, 0.0), (0.201e-6, VDD)]
    for number, frame in enumerate(frames):
        for pulse in frame.pulses:
            rise, fall = pulse.rise - EVENT_LAG, pulse.fall - EVENT_LAG
            event += [(rise, 0.0), (rise + STEP, VDD), (fall, VDD), (fall + STEP, 0.0)]
        start = frame.clear + PERIOD + FIRE_LAG + PEDESTAL_DELAY
        sin += [(start, 0.0), (start + STEP, VDD), (start + PEDESTAL_WIDTH, VDD), (start + PEDESTAL_WIDTH + STEP, 0.0)]
        level = 0.1 * (number % 2)
        shape += [(frame.corner, 0.1 - level), (frame.corner + STEP, level)]
        if frame is not frames[-1]:
            reset += [(frame.reset, VDD), (frame.reset + 1e-9, 0.0), (frame.reset + RESET, 0.0),
                      (frame.reset + RESET + 1e-9, VDD)]
    outputs = " ".join(f"{name}_n" for name in OUTPUTS)
    return "\n".join([
        "* imtick logic interface, EVENT edges across CLK edges",
        f".param vdd={VDD}",
        f".option {converter.spice_options()}",
        *interface_lines(cell),
        model,
        "",
        "* clock and reset as in the converter's testbench",
        "VCLK clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)",
        "RCLK clk_source clk 1k",
        f"VRST rst_source 0 pwl({pwl(reset)})",
        "RRST rst_source rst_n 1k",
        "",
        "* comparator pulses, exponential edges from steps",
        f"VEVENT event_source 0 pwl({pwl(event)})",
        f"REVENT event_source eventpulse {EVENT_RESISTANCE:g}",
        f"CEVENT eventpulse 0 {EVENT_LOAD:g}",
        "",
        "* step shaping",
        "* The converter's step at an edge depends on the whole circuit. A spare",
        "* source has one corner near each case edge, at a seeded place, where",
        "* the step control starts again, so the cases meet varied steps.",
        f"VSHAPE shape 0 pwl({pwl(shape)})",
        "RSHAPE shape 0 1k",
        "",
        "* pedestal one-shot, fired by FIRE",
        "* The SIN pedestal also comes from a source, at the time that FIRE gives",
        "* it, so that a FIRE left high by a lost edge in one frame cannot take",
        "* the next frame's SIN pedestal too.",
        "AFIRE [fire_n sin] [fire_n_d sin_d] bench_in",
        "ASTART ~fire_n_d pedestal_start bench_start",
        "ASTOP ~fire_n_d pedestal_stop bench_stop",
        "APULSE [pedestal_start ~pedestal_stop] pedestal_fire bench_and",
        "AEITHER [pedestal_fire sin_d] pedestal_d bench_or",
        f"VSIN sin 0 pwl({pwl(sin)})",
        "APED [pedestal_d] [pedestal_source] bench_out",
        "RPED pedestal_source pedestalpulse 1k",
        ".model bench_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p",
        f".model bench_start d_buffer rise_delay={PEDESTAL_DELAY:g} fall_delay={PEDESTAL_DELAY:g}",
        f".model bench_stop d_buffer rise_delay={PEDESTAL_DELAY + PEDESTAL_WIDTH:g} "
        f"fall_delay={PEDESTAL_DELAY + PEDESTAL_WIDTH:g}",
        ".model bench_and d_and rise_delay=10p fall_delay=10p",
        ".model bench_or d_or rise_delay=10p fall_delay=10p",
        f".model bench_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise={PEDESTAL_EDGE:g} "
        f"t_fall={PEDESTAL_EDGE:g}",
        "",
        "* logic, with the load of a kit inverter (sg13g2_inv_1) on each output",
        f"XLOGIC clk rst_n eventpulse pedestalpulse {outputs} dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 "
        "dout1 dout0 valid 0 imtick_interface",
        *(f"C{name.upper()} {name}_n 0 2.9f" for name in OUTPUTS),
        "",
        ".control",
        f"set xtrtol={converter.Converter.XTRTOL}",
        f"tran {converter.Converter.LARGEST_STEP} {frames[-1].reset:.9e}",
        "rusage traniter accept rejected",
        "set filetype=binary",
        "write run.raw " + " ".join(f"v({name})" for name in SAVED),
        ".endc",
        ".end", ""])


def read_raw(path):
    """{name: array} of a binary rawfile of one real analysis."""
    data = pathlib.Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    try:
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is no rawfile that this bench can read") from None
    if "Flags: real" not in lines or points < 2 or count < 2 or names[0] != "time":
        raise BenchError(f"{path} is no real transient of two or more points and vectors")
    if len(body) != 8 * points * count:
        raise BenchError(f"{path} holds {len(body)} bytes of values where its header says {8 * points * count}")
    table = numpy.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise BenchError(f"{path} holds a non-finite value or a time that runs backwards")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------ judge
def crossings(time, signal, level=VDD / 2):
    """(times, directions) of every crossing of level, interpolated; +1 rising."""
    above = signal >= level
    index = numpy.flatnonzero(above[:-1] != above[1:])
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), numpy.where(above[index + 1], 1, -1)


def high_at(time, signal, moment):
    index = min(max(int(numpy.searchsorted(time, moment)), 1), len(time) - 1)
    t0, t1, v0, v1 = time[index - 1], time[index], signal[index - 1], signal[index]
    return v0 + (v1 - v0) * (moment - t0) / (t1 - t0) > VDD / 2


def ramp_gate(phase):
    """The Iref gate (low is on) of the ramp that a phase waits on: C2 in
    SREF, Y in VT(k) and X in X2(k), where X is C1 for even k."""
    if phase == "SREF":
        return "grf2"
    ramp_c1 = (int(phase[3]) % 2 == 0) == phase.startswith("X2")
    return "grf1" if ramp_c1 else "grf2"


def shared_steps(vectors, delays):
    """Analog steps that hold input changes of the logic at two times. An
    adc_bridge sees a crossing at the first time point past it and changes
    its output a bridge delay later."""
    time, moments = vectors["time"], []
    for name in INPUTS:
        crossed, directions = crossings(time, vectors[name])
        seen = time[numpy.minimum(numpy.searchsorted(time, crossed), len(time) - 1)]
        moments.append(seen + numpy.where(directions > 0, delays[0], delays[1]))
    moments = numpy.sort(numpy.concatenate(moments))
    steps = numpy.searchsorted(time, moments)
    return int(numpy.sum((numpy.diff(steps) == 0) & (numpy.diff(moments) > 0)))


def judge(frames, vectors):
    """The case edges that the logic did not answer, the FIRE pulses whose
    end it did not make at the falling CLK edge, and the cases that could not
    be judged, with their reasons."""
    time = vectors["time"]
    moves = {name: crossings(time, vectors[name])[0] for name in (*MOVING, "en")}
    event_times, event_directions = crossings(time, vectors["eventpulse"])
    unanswered, unjudged = [], []

    def moved(names, start):
        return any(numpy.searchsorted(moves[name], start + ANSWER, "right") > numpy.searchsorted(moves[name], start,
                                                                                                 "right")
                   for name in names)

    def seen(moment, direction):
        first, last = numpy.searchsorted(event_times, [moment - 1e-9, moment + 1e-9])
        if last - first != 1 or event_directions[first] != direction:
            return None
        return float(event_times[first])

    for frame in frames:
        label = frame.case.label()
        for pulse in frame.pulses:
            rise, fall = seen(pulse.rise, 1), seen(pulse.fall, -1)
            if rise is None or fall is None:
                unjudged.append(f"{label}: the {pulse.phase} pulse did not cross half the supply once each way")
                break
            if not high_at(time, vectors["en"], rise) or high_at(time, vectors[ramp_gate(pulse.phase)], rise):
                unjudged.append(f"{label}: the logic was not waiting in {pulse.phase} (EN low or its ramp off)")
                break
            rise_answered, fall_answered = moved(["en"], rise), moved(MOVING, fall)
            if not pulse.case:
                if not (rise_answered and fall_answered):
                    unjudged.append(f"{label}: the {pulse.phase} pulse ahead of the case was not answered")
                    break
            elif frame.case.edge == "rise":
                if not rise_answered:
                    unanswered.append(label)
            elif not rise_answered:
                unjudged.append(f"{label}: the rise ahead of the case edge was not answered")
            elif not fall_answered:
                unanswered.append(label)

    # FIRE ends at the falling CLK edge after it rose, at a reset, or earlier
    # when the logic masks the last pulse of a conversion
    fire_times, fire_directions = crossings(time, vectors["fire"])
    clock_times, clock_directions = crossings(time, vectors["clk"])
    falling_clock = clock_times[clock_directions < 0]
    reset_times, reset_directions = crossings(time, vectors["rst_n"])
    resets = reset_times[reset_directions < 0]
    unanswered_fire = []
    for index in numpy.flatnonzero(fire_directions > 0):
        later = falling_clock[falling_clock > fire_times[index]]
        down = resets[resets > fire_times[index]]
        if len(later) == 0 or later[0] + ANSWER > time[-1]:
            continue
        end = min(later[0], down[0]) if len(down) else later[0]
        falls = fire_times[(fire_directions < 0) & (fire_times > fire_times[index]) & (fire_times <= end + ANSWER)]
        if len(falls) == 0:
            unanswered_fire.append(f"FIRE risen at {fire_times[index] * 1e6:.4f} us did not fall at "
                                   f"{end * 1e6:.4f} us")
    return unanswered, unanswered_fire, unjudged


# -------------------------------------------------------------------- run
def simulate(folder, cases, cell, model, log, keep=False):
    """One ngspice run of the cases, judged as soon as it ends. Its rawfile,
    about 350 MB for a third of the sweep, is removed unless kept."""
    folder.mkdir(parents=True, exist_ok=True)
    frames = plan(cases)
    (folder / "run.sp").write_text(deck(frames, cell, model))
    (folder / "run.raw").unlink(missing_ok=True)
    spice_run.start_up(folder)
    code, cpu = spice_run.batch(folder, "run.sp", minutes=20)
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if spice_run.ERROR.search(line)]
    print(f"{folder.name}: {'failed' if errors or code else 'done'}, {cpu:.1f} s CPU", file=log, flush=True)
    if errors or code:
        raise BenchError(f"ngspice in {folder}: " + (errors[0].strip()[:200] if errors else f"exit code {code}"))
    if not (folder / "run.raw").is_file():
        raise BenchError(f"ngspice in {folder} wrote no run.raw")
    counts = spice_run.run_counts(text)
    if counts["accepted"] == 0:
        raise BenchError(f"ngspice in {folder} printed no point count")
    vectors = read_raw(folder / "run.raw")
    vectors.update({name: VDD - vectors.pop(f"{name}_n") for name in (*MOVING, "en", "fire")})
    if vectors["time"][-1] < frames[-1].reset * (1 - 1e-9):
        raise BenchError(f"ngspice in {folder} stopped at {vectors['time'][-1]:.4g} s")
    verdict = Verdict(*judge(frames, vectors), shared_steps(vectors, bridge_delay(cell)), counts["accepted"], cpu)
    if not keep:
        (folder / "run.raw").unlink()
    return verdict


def sweep(phases=PHASES, offsets=OFFSETS_PS):
    """The cases of the sweep, offsets given in ps."""
    return [Case(phase, edge, clock, offset * 1e-12) for phase in phases for edge in EDGES
            for clock in CLOCK_EDGES for offset in offsets]


def figures(verdicts, cases, cpu):
    """The bench's printed figures, by name, from the verdicts of its runs."""
    unanswered = [line for verdict in verdicts for line in verdict.unanswered]
    found = {"unanswered_edges": len(unanswered),
             "unanswered_fire_edges": sum(len(verdict.unanswered_fire) for verdict in verdicts),
             "cases": len(cases), "shared_input_steps": sum(verdict.shared_steps for verdict in verdicts)}
    for edge in EDGES:
        for clock in CLOCK_EDGES:
            found[f"unanswered_{edge}_{clock}"] = sum(f" {edge} at {clock} " in line for line in unanswered)
    found.update({"spice_runs": len(verdicts), "accepted_points": sum(verdict.points for verdict in verdicts),
                  "cpu_s": cpu})
    return found


def figure_lines(found):
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in found.items()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", help="work folder (default: $SIGNOFF_DIR, else build/interface)")
    parser.add_argument("--cell", default=str(CELL), help="top level whose logic section is simulated")
    parser.add_argument("--runs", type=int, default=RUNS, help="ngspice runs side by side, at most 3")
    parser.add_argument("--phases", nargs="+", default=PHASES, choices=PHASES, metavar="PHASE")
    parser.add_argument("--offsets", nargs="+", type=float, default=OFFSETS_PS, help="offsets in ps")
    parser.add_argument("--keep", action="store_true", help="keep the rawfiles")
    parser.add_argument("-v", "--verbose", action="store_true", help="list every unanswered edge")
    args = parser.parse_args()
    if not 1 <= args.runs <= 3:
        parser.error("--runs must be 1, 2 or 3")

    folder = pathlib.Path(args.build or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "interface").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = sweep(args.phases, args.offsets)
    shares = [share for share in (cases[index::args.runs] for index in range(args.runs)) if share]
    model = cosim_model(folder)
    try:
        with open(folder / "ngspice.log", "w") as log, concurrent.futures.ThreadPoolExecutor(len(shares)) as pool:
            verdicts = list(pool.map(lambda index: simulate(folder / f"run{index}", shares[index], args.cell, model,
                                                            log, args.keep), range(len(shares))))
    except (BenchError, spice_run.SimulationError) as error:
        raise SystemExit(f"interface bench failed: {error}")

    unanswered = [line for verdict in verdicts for line in verdict.unanswered]
    unanswered_fire = [line for verdict in verdicts for line in verdict.unanswered_fire]
    unjudged = [line for verdict in verdicts for line in verdict.unjudged]
    for line in (unanswered + unanswered_fire) if args.verbose else []:
        print(f"unanswered: {line}", file=sys.stderr)
    if unjudged:
        for line in unjudged[:20]:
            print(f"not judged: {line}", file=sys.stderr)
        raise SystemExit(f"interface bench failed: {len(unjudged)} of {len(cases)} cases could not be judged")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in figure_lines(figures(verdicts, cases, used.ru_utime + used.ru_stime)):
        print(line)


if __name__ == "__main__":
    main()
