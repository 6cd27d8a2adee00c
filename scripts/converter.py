# ------------------------------------------------------------------------------
# converter.py  whole-converter conversions on transistors
# ------------------------------------------------------------------------------
"""Conversions of the whole transistor-level converter, and the few measurements
that are taken from their waveforms."""

import concurrent.futures
import contextlib
import dataclasses
import functools
import math
import os
import pathlib
import sys
import threading
import tomllib

import numpy

import event_check
import spice_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "imtick.limits.toml"
CONFIGURATION = ROOT / "signoff" / "imtick.toml"
LEAF_CELLS = ("imtick_core", "imtick_oneshot", "imtick_bias", "imtick_reference")

# ----------------------------------------------------------------- constants
PERIOD = 1e-6
CLEAR_EDGE = 0.5e-6            # first rising clock edge after reset, in frame.spice
FRAME_EDGES = 37
IREF = 125e-9
BITS = 10
FULL_CODE = 2 ** BITS - 1


def ideal_code(current, reference=IREF):
    """256 Iin / Iref: the code of a perfect converter, before quantisation."""
    if not reference > 0:
        raise ValueError(f"reference current {reference!r} must be positive")
    return 256.0 * current / reference


# ------------------------------------------------------------- measurements
def crossing(time, signal, level, after=0.0):
    """First time after `after` at which signal rises through level, interpolated.
    None when it never does."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and signal must be equal one-dimensional arrays of two or more points")
    if not numpy.all(numpy.isfinite(signal)) or numpy.any(numpy.diff(time) < 0):
        raise ValueError("signal has a non-finite value or time runs backwards")
    above = signal >= level
    for index in numpy.flatnonzero(~above[:-1] & above[1:]):
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment > after:
            return float(moment)
    return None


def read_code(time, valid, bits, supply):
    """The code on DOUT (bits[0] = DOUT0) and the time of VALID's first rise.
    Each bit is read half a nanosecond after VALID crosses half the supply."""
    moment = crossing(time, valid, supply / 2)
    if moment is None:
        raise ValueError("VALID never rose")
    if len(bits) != BITS:
        raise ValueError(f"{len(bits)} DOUT bits given, {BITS} needed")
    sample = min(moment + 0.5e-9, time[-1])
    code = 0
    for weight, bit in enumerate(bits):
        level = float(numpy.interp(sample, time, bit))
        if not math.isfinite(level) or supply * 0.2 < level < supply * 0.8:
            raise ValueError(f"DOUT{weight} is at {level:.3g} V when VALID rises, neither low nor high")
        code |= (level > supply / 2) << weight
    return code, moment


def cycles_to_valid(valid_time, clear_edge=CLEAR_EDGE, period=PERIOD):
    """Clock cycles from the CLEAR edge until VALID is up, counting a started
    cycle as whole. VALID rises on the falling edge after the EXIT edge."""
    if valid_time is None or valid_time <= clear_edge:
        raise ValueError("VALID must rise after the CLEAR edge")
    return int(math.ceil((valid_time - clear_edge) / period - 1e-3))


def edges(time, signal, level):
    """(rising, falling) times at which signal crosses level, interpolated."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2 or not numpy.all(numpy.isfinite(signal)):
        raise ValueError("time and signal must be equal finite one-dimensional arrays")
    above = signal >= level
    found = ([], [])
    for index in numpy.flatnonzero(above[:-1] != above[1:]):
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        found[0 if above[index + 1] else 1].append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def average(time, signal, start, stop):
    """Mean of signal from start to stop, by the trapezoid rule on its own time points."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, signal)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2 / (stop - start))


def worst(values, key=abs):
    """The value of greatest key, and its position; raises on an empty or non-finite list."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite values to choose from")
    index = max(range(len(values)), key=lambda position: key(values[position]))
    return values[index], index


# ----------------------------------------------------------------- corners
@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                  entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
            for entry in table["corner"]}


def spice_options():
    """The [spice] options of the sign-off configuration."""
    return tomllib.loads(CONFIGURATION.read_text())["spice"]["options"]


def own_header(corner, seed=None, options=None):
    """Model cards for a run outside sign-off, as sign-off loads them for a corner,
    with the [spice] options of the configuration unless others are given."""
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{corner.process}{end}", "MOShv": f"mos_{corner.process}{end}",
                "RES": f"res_{corner.res}{end}", "CAP": f"cap_{corner.cap}{end}", "HBT": f"hbt_{corner.hbt}{end}",
                "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1} {spice_options() if options is None else options}", f".temp {corner.temp}",
              f".param vdd={corner.vdd}", f".param iref={IREF}"]
    return "\n".join(lines) + "\n"


def own_netlist(folder, core=None, root=ROOT):
    """The leaf cells of the tree at root for a run outside sign-off, with the
    drawn core's extracted netlist in place of its schematic when core names one."""
    files = [pathlib.Path(root) / "cells" / f"{name}.spice" for name in LEAF_CELLS]
    if core is not None:
        core = pathlib.Path(core).resolve()
        if not core.is_file():
            raise FileNotFoundError(f"{core} is missing: run make core-layout")
        files[LEAF_CELLS.index("imtick_core")] = core
    netlist = pathlib.Path(folder).resolve() / "cells.spice"
    netlist.write_text("".join(f".include {path}\n" for path in files))
    return netlist


def extracted_core(netlist):
    """Whether the imtick_core that netlist defines, following its .include
    files, is the drawn core's extraction: flat devices, where the schematic
    instantiates the comparator cell."""
    definitions, _ = spice_run.subcircuits(netlist)
    if "imtick_core" not in definitions:
        raise ValueError(f"{netlist} defines no imtick_core")
    return "imtick_comparator" not in definitions["imtick_core"]


# --------------------------------------------------------------- conversion
@dataclasses.dataclass
class Conversion:
    current: float
    trim: int
    code: int
    cycles: int
    vdd: float
    temp: float
    cpu: float = math.nan
    name: str = ""
    iterations: int = 0
    frame_events: event_check.FrameEvents = None

    @property
    def error(self):
        return self.code - ideal_code(self.current)


@dataclasses.dataclass(frozen=True)
class Plan:
    current: float
    trim: int
    vdd: float
    temp: float
    name: str
    parameters: dict
    whole_frame: bool


class Converter:
    """The whole converter on transistors. header and netlist are the files that
    sign-off gives a command bench, or own_header() and own_netlist().

    Each conversion is a batch ngspice run of its own, because the cosimulated
    logic keeps its own time across a reset and so cannot run a second transient
    in one ngspice session. Every run reads the same deck and seed, so a mismatch
    sample draws the same devices at every supply, temperature and trim code.
    Runs at one supply and temperature must give the same bias point, and a run
    that does not raises SimulationError. Up to jobs conversions run at once,
    and a line goes to progress as each one ends."""

    # The event check reads the decision, EN, the clock, and the resets and
    # reference steering that answer an EVENT fall. GIN1, GIN2, GING and DIR
    # never move at a fall and GRFG moves only with GRF1 or GRF2, so they are
    # not saved.
    CHECKED = {"decision": "xdut.compout", "enable": "xdut.en", "clock": "clk"}
    ANSWERING = ("xdut.rst1", "xdut.rst2", "xdut.grf1", "xdut.grf2")
    SAVED = ["valid", *(f"dout{weight}" for weight in range(BITS)), "i(vdda)", "xdut.eventpulse", "xdut.pedestalpulse", "xdut.vbn",
             "xdut.c1", "xdut.c2", *CHECKED.values(), *ANSWERING]
    # The comparator decides about 50 ns after the crossing, and with xtrtol 3
    # the step control lets that decision fall inside the largest step. With
    # steps of up to 20 ns it fired 25 ns early in some phases, which read 6 to
    # 7 LSB off at ff_1v32_70c (failure note on the code errors at
    # ff_1v32_70c). On the present circuit 20 ns still let mismatch sample 4
    # decide 24 ns early in 8 of 17 phases at 480 nA at ff_1v32_70c, 5 LSB off
    # its code at 4 ns, and 8 ns kept every code of those decks and of the
    # accuracy inputs at ff_1v32_70c and ss_1v08_0c within 1 LSB but stalled
    # the latency deck, which 4 ns did not, for 11 % fewer iterations at
    # 250 nA (failure note on the largest step). The event check fails a
    # conversion whose decision comes more than 5 ns early.
    LARGEST_STEP = "4n"
    # XSPICE devices cut trtol to 1 unless xtrtol is set, which put most of a
    # conversion's time points at its logic edges. xtrtol 3 kept the codes of
    # reltol 1e-6 at the five accuracy inputs and took 136 s a conversion on the
    # extracted core against 220 s; xtrtol 7 moved them by 2 LSB. None leaves
    # the XSPICE default.
    XTRTOL = 3
    # The kit's PSP 103 has no voltage limiting, and at reltol 1e-4 one conversion
    # in five stalled with it (failure note on the simulator stall). Sign-off loads
    # the kit's build ahead of the project's, so a run that uses it repeats a
    # stalled conversion at other step control, which moves every time point.
    # The first repeat is at the XSPICE default of xtrtol, which costs about 1.6
    # conversions. In the CI run of 2026-12-20 a repeat at a largest step of
    # 6 ns cost one conversion but stalled again in 18 of 42, and all 18 then
    # passed at the default xtrtol.
    KIT_RETRIES = ({"xtrtol": None}, {"largest_step": "3n"}, {"options": "chgtol=1e-15"})

    # testbench around the converter, and its CLEAR edge
    frame = "frame.spice"
    frame_parameters = {}
    clear_edge = CLEAR_EDGE

    def __init__(self, folder, header, netlist, log=None, jobs=1, progress=None, psp=None, slots=None, root=ROOT):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        # the tree whose top level, frame and compiled logic the decks take
        self.root = pathlib.Path(root).resolve()
        self.library = self.root / "build/logic/imtick_control_cosim.so"
        if not self.library.is_file():
            raise FileNotFoundError(f"{self.library} is missing: run make logic")
        if not int(jobs) >= 1:
            raise ValueError(f"jobs must be a whole number of at least 1, not {jobs!r}")
        self.header, self.netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
        self.stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.log = log or sys.stdout
        self.jobs = int(jobs)
        self.progress = progress
        self.psp = psp
        self.slots = slots or contextlib.nullcontext()
        self.runs = 0
        self.retries = 0
        self.cpu = 0.0
        self.iterations = 0
        self.instances = None
        self.finished = []
        self.reference = 1.0
        self.vdd = None
        self.temp = None
        self.vectors = {}
        self.bias_points = {}
        self.last_vectors = {}
        self.label = ""
        self.xtrtol = self.XTRTOL
        self.largest_step = self.LARGEST_STEP
        self.twins = []
        self.lock = threading.Lock()

    @functools.cached_property
    def extracted(self):
        """Whether the netlist's imtick_core is the drawn core's extraction. Read
        at the first event check, so that a converter made for its deck text
        alone needs no netlist."""
        return extracted_core(self.netlist)

    def conditions(self, vdd, temp):
        self.vdd, self.temp = vdd, temp

    def twin(self, name):
        """A converter of the same sample, netlist and jobs in a folder of its own,
        for conversions at other conditions beside this one's. It shares the
        bias points, so the sample check spans both."""
        other = Converter(self.folder / name, self.header, self.netlist, self.log, self.jobs, self.progress,
                          self.psp, self.slots, self.root)
        other.reference, other.xtrtol, other.label = self.reference, self.xtrtol, self.label
        other.largest_step = self.largest_step
        other.bias_points, other.lock = self.bias_points, self.lock
        self.twins.append(other)
        return other

    def conversions(self):
        """The finished conversions of this converter and its twins, in the order
        of their run names, each with the PSP instances of its netlist."""
        every = [self, *self.twins]
        return sorted(((one, converter.instances) for converter in every for one in converter.finished),
                      key=lambda pair: pair[0].name)

    def totals(self):
        """Conversions, repeats after a stall, CPU seconds and Newton iterations of
        this converter and its twins."""
        every = [self, *self.twins]
        return (sum(one.runs for one in every), sum(one.retries for one in every), sum(one.cpu for one in every),
                sum(one.iterations for one in every))

    def scale_reference(self, factor):
        """Scales the bench reference drawn out of IREF, as a die with that mirror error."""
        self.reference = factor

    def deck(self, name, parameters, stop, whole_frame, retry=None):
        # The run stops once VALID is nearly high, when DOUT has settled with it,
        # unless the whole frame is needed (the power bench).
        halt = [] if whole_frame else [f"stop when v(valid) > {0.95 * self.vdd:.4g}"]
        retry = retry or {}
        xtrtol = retry.get("xtrtol", self.xtrtol)
        text = "\n".join([
            f"* imtick whole converter, {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.stdcells}",
            f".include {self.root}/cells/imtick.spice",
            f".include {self.root}/benches/{self.frame}",
            f".model imtick_logic d_cosim (simulation=\"{self.library}\" delay=1n)",
            *(f".param {key}={value}" for key, value in parameters.items()),
            ".control",
            *([f"set xtrtol={xtrtol}"] if xtrtol else []),
            f"option temp={self.temp}",
            *([f"option {retry['options']}"] if "options" in retry else []),
            *halt,
            f"tran {retry.get('largest_step', self.largest_step)} {stop}",
            "rusage traniter accept rejected",
            "wrdata run.txt " + " ".join(self.SAVED),
            ".endc",
            ".end", ""])
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(text)
        return folder

    def convert(self, current, trim, whole_frame=False):
        """One conversion; its waveforms stay in vectors."""
        return self.convert_all([(current, trim)], whole_frame)[0]

    def convert_all(self, requests, whole_frame=False, keep_failures=False):
        """Conversions of (current, trim) pairs at the present conditions, up to jobs
        at once, in the order given. The waveforms of the one that ended last stay
        in vectors. With keep_failures, a conversion that fails gives its error in
        place of its result."""
        done = convert_together([(self, current, trim) for current, trim in requests], self.jobs, whole_frame,
                                keep_failures)
        self.vectors = self.last_vectors
        return done

    def plan(self, current, trim, whole_frame=False):
        """The name and deck parameters of one conversion at the present conditions."""
        if self.vdd is None:
            raise RuntimeError("conditions() must come first")
        if not 0 <= trim <= 31 or trim != int(trim):
            raise ValueError(f"trim code {trim!r} is not an integer from 0 to 31")
        if not (isinstance(current, (int, float)) and math.isfinite(current) and current >= 0):
            raise ValueError(f"input current {current!r} is not a finite current of 0 or more")
        with self.lock:
            self.runs += 1
            number = self.runs
        name = f"run{number:02d}_{current * 1e9:.4g}n_trim{int(trim)}_{self.vdd:g}v_{self.temp:g}c"
        parameters = {"vdd": self.vdd, "iin": current, "trim": int(trim), "iref": IREF * self.reference,
                      **self.frame_parameters}
        return Plan(current, int(trim), self.vdd, self.temp, name, parameters, whole_frame)

    def run_planned(self, plan):
        stop = self.clear_edge + (FRAME_EDGES + 0.1) * PERIOD
        cpu, iterations, retries = 0.0, 0, [None, *self.KIT_RETRIES]
        for attempt, retry in enumerate(retries):
            name = plan.name if retry is None else f"{plan.name}_retry{attempt}"
            folder = self.deck(name, plan.parameters, stop, plan.whole_frame, retry)
            if self.instances is None:
                self.instances = spice_run.psp_instances(folder / "run.sp")
            try:
                with self.slots:
                    vectors, used = spice_run.run(folder, "run.sp", "run.txt", ["time", *self.SAVED], self.log,
                                                  psp=self.psp)
                cpu += used
                iterations += self.counted(folder)
                break
            except spice_run.SimulationError as error:
                cpu += error.cpu
                iterations += self.counted(folder, stalled=True)
                stalled = "Timestep too small" in str(error)
                # A repeat at other step control moves every time point and could
                # hide an event that this run lost, so the waveforms that it wrote
                # up to the stall are checked first.
                if stalled:
                    self.check_stalled(folder, plan.vdd)
                if not stalled or not spice_run.kit_psp(spice_run.psp_build(folder)) or attempt == len(retries) - 1:
                    raise
                with self.lock:
                    self.retries += 1
        current, trim, vdd, temp = plan.current, plan.trim, plan.vdd, plan.temp
        with self.lock:
            self.cpu += cpu
            self.iterations += iterations
            self.same_sample(vectors, vdd, temp)
            self.last_vectors = vectors
        events = self.checked(vectors, folder.name, vdd)
        bits = [vectors[f"dout{weight}"] for weight in range(BITS)]
        code, moment = read_code(vectors["time"], vectors["valid"], bits, vdd)
        conversion = Conversion(current, trim, code, cycles_to_valid(moment, self.clear_edge), vdd, temp, cpu,
                                folder.name, iterations, events)
        with self.lock:
            self.finished.append(conversion)
        if self.progress:
            with self.lock:
                print(f"{self.label}{folder.name}: code {code} ({conversion.error:+.2f} LSB), "
                      f"{conversion.cycles} cycles, {self.instances} PSP instances x {iterations} iterations = "
                      f"{self.instances * iterations / 1e6:.2f} M, {cpu:.0f} s CPU", file=self.progress, flush=True)
        return conversion

    def checked(self, vectors, name, vdd, partial=False):
        """The event check of one conversion. A miss is no stall, so it is never
        repeated, and the conversion gives no code."""
        try:
            process, sample = event_check.header_corner(self.header)
            # The comparator bench's delays are those of the extracted core.
            delay = event_check.bench_delay(process, vdd, self.temp) if self.extracted and not sample else None
            return event_check.check(vectors["time"], vdd, self.clear_edge, event=vectors["xdut.eventpulse"],
                                     valid=vectors["valid"], partial=partial,
                                     steering={net: vectors[net] for net in self.ANSWERING},
                                     c1=vectors["xdut.c1"], c2=vectors["xdut.c2"], comparator_delay=delay,
                                     **{role: vectors[net] for role, net in self.CHECKED.items()})
        except event_check.EventMissed as miss:
            if self.progress:
                with self.lock:
                    print(f"{self.label}{name}: {miss}", file=self.progress, flush=True)
            raise event_check.EventMissed(miss.kind, miss.moment, f"{miss.detail} in {name}", miss.frame) from None

    def check_stalled(self, folder, vdd):
        """The event check of a stalled run up to its stall. ngspice writes the
        accepted points after a stall, so a run that left none fails."""
        try:
            vectors = spice_run.read_columns(folder / "run.txt", ["time", *self.SAVED])
        except spice_run.SimulationError as error:
            raise spice_run.SimulationError(f"the stalled run in {folder} left no waveforms for the event check: "
                                            f"{error}") from None
        self.checked(vectors, folder.name, vdd, partial=True)

    @staticmethod
    def counted(folder, stalled=False):
        """Newton iterations of the run in folder. A finished run must have
        printed its count; a stalled one counts what it printed, if anything."""
        log = pathlib.Path(folder) / "ngspice.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if not stalled and "Transient iterations" not in text:
            raise spice_run.SimulationError(f"ngspice in {folder} printed no iteration count")
        return spice_run.run_counts(text)["iterations"]

    def same_sample(self, vectors, vdd, temp):
        """VBN at time zero depends on neither the input nor the trim code, so it
        repeats within 10 uV at one supply and temperature if the draw does, and a
        new draw moves it by millivolts."""
        point = float(vectors["xdut.vbn"][0])
        first = self.bias_points.setdefault((vdd, temp), point)
        if abs(point - first) > 10e-6:
            raise spice_run.SimulationError(f"the bias point moved from {first} to {point} at one supply and "
                                            "temperature, so the mismatch sample was not drawn again")

    def frame_vectors(self, *names):
        return [self.vectors[name] for name in ("time", *names)]


def convert_together(requests, jobs, whole_frame=False, keep_failures=False):
    """Conversions of (converter, current, trim) triples, each at its converter's
    present conditions, up to jobs at once; the results keep the order given.
    With keep_failures, a simulation or reading error takes the place of its
    result, a missed event (event_check.EventMissed, a ValueError) among them."""
    if not int(jobs) >= 1:
        raise ValueError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    planned = [(converter, converter.plan(current, trim, whole_frame)) for converter, current, trim in requests]
    if not planned:
        return []
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(int(jobs), len(planned))) as pool:
        futures = [pool.submit(converter.run_planned, plan) for converter, plan in planned]
        if not keep_failures:
            return [future.result() for future in futures]
        return [future.exception() if isinstance(future.exception(), (spice_run.SimulationError, ValueError))
                else future.result() for future in futures]
