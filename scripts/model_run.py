#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_run.py  conversions and the ramp on the real-number model
# ------------------------------------------------------------------------------
"""Conversions of the real-number model (model/imtick_model.sv around the
control logic), the production trim on it, and the 1024-level ramp with its
INL and DNL."""

import argparse
import dataclasses
import hashlib
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter
import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
SOURCES = [ROOT / "rtl" / "imtick_control.sv", ROOT / "model" / "imtick_model.sv",
           ROOT / "model" / "imtick_frames_tb.sv"]
TOP = "imtick_frames_tb"

TRIM_CODES = 32
BOW_POINTS = 8
REARM_POINTS = 4
KEYS = ("c1", "c2", *(f"iref_{code}" for code in range(TRIM_CODES)), "iin_gain", "iin_slope", "iref_slope",
        "comp_delay_0", "comp_delay_1", "comp_offset_0", "comp_offset_1", "comp_delay_slope",
        "oneshot_width", "pedestal_width", "logic_delay", "inj_iin", "inj_iref", "leak", "leak_slope",
        "held_leak", "ramp_leak",
        *(f"bow_level_{point}" for point in range(BOW_POINTS)),
        *(f"bow_step_{point}" for point in range(BOW_POINTS)),
        *(f"rearm_level_{point}" for point in range(REARM_POINTS)),
        *(f"rearm_step_{point}" for point in range(REARM_POINTS)), "reset_level")

LSB_CURRENT = converter.IREF / 256
RAMP_STEP = 1 / 16              # of an LSB
RAMP_START = -2.0               # LSB, below the first transition
RAMP_STOP = 1036.0              # LSB, above the last one


class ModelError(RuntimeError):
    """A model run that failed or printed something that is not a result."""


# --------------------------------------------------------------- parameters
def ideal_parameters():
    """No offset, equal delays, no injection, leakage or bow, 125 nA at every trim code."""
    values = {"c1": 1.5e-12, "c2": 1.5e-12, "iin_gain": 1.0, "iin_slope": 0.0, "iref_slope": 0.0,
              "comp_delay_0": 50e-9, "comp_delay_1": 50e-9, "comp_offset_0": 0.0, "comp_offset_1": 0.0,
              "comp_delay_slope": 0.0, "oneshot_width": 90e-9, "pedestal_width": 90e-9, "logic_delay": 0.0,
              "inj_iin": 0.0, "inj_iref": 0.0, "leak": 0.0, "leak_slope": 0.0, "held_leak": 0.0,
              "ramp_leak": 0.0, "reset_level": 0.0}
    values.update({f"iref_{code}": converter.IREF for code in range(TRIM_CODES)})
    values.update({f"bow_level_{point}": 0.005 + 0.055 * point for point in range(BOW_POINTS)})
    values.update({f"bow_step_{point}": 0.0 for point in range(BOW_POINTS)})
    values.update({f"rearm_level_{point}": 0.005 + 0.03 * point for point in range(REARM_POINTS)})
    values.update({f"rearm_step_{point}": 0.0 for point in range(REARM_POINTS)})
    return values


def check_parameters(values):
    missing = [name for name in KEYS if name not in values]
    unknown = [name for name in values if name not in KEYS]
    if missing or unknown:
        raise ValueError(f"parameter keys missing: {missing or 'none'}; unknown: {unknown or 'none'}")
    for name in KEYS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"parameter {name} = {value!r} is not a finite number")


def write_parameters(values, path):
    """One `name value` line a key, in SI units, in the order of KEYS."""
    check_parameters(values)
    path = pathlib.Path(path)
    path.write_text("".join(f"{name} {float(values[name])!r}\n" for name in KEYS))
    return path


def read_parameters(path):
    """The reverse of write_parameters, as strict as the model's own reader."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split() if not line.lstrip().startswith("#") else []
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", words[1]):
            raise ValueError(f"{path} line {number} is not a name and a number: {line!r}")
        if words[0] in values:
            raise ValueError(f"{path} line {number} repeats key {words[0]}")
        values[words[0]] = float(words[1])
    check_parameters(values)
    return values


# -------------------------------------------------------------------- model
@dataclasses.dataclass
class Result:
    current: float
    trim: int
    code: int
    cycles: int                  # as the transistor benches count them (converter.cycles_to_valid)
    exit_edge: int               # the EXIT edge, counted from the CLEAR edge; VALID rises half a cycle later

    @property
    def error(self):
        return self.code - converter.ideal_code(self.current)


class Model:
    """The model compiled once into build/model/SIMULATOR. Verilator builds in
    about 20 s and converts about a thousand frames a second; Icarus builds in
    under a second and converts about fifty."""

    def __init__(self, simulator="verilator", build=BUILD, jobs=2):
        if simulator not in ("verilator", "icarus"):
            raise ValueError(f"simulator {simulator!r} is neither verilator nor icarus")
        self.simulator = simulator
        self.folder = pathlib.Path(build) / simulator
        self.jobs = int(jobs)
        self.image = None

    def digest(self):
        text = hashlib.sha256()
        for source in SOURCES:
            text.update(source.read_bytes())
        return text.hexdigest()

    def compile(self):
        """Builds the image unless one from the same sources is there."""
        if self.image:
            return self.image
        image = self.folder / (f"V{TOP}" if self.simulator == "verilator" else f"{TOP}.vvp")
        stamp = self.folder / "sources.sha256"
        digest = self.digest()
        if image.is_file() and stamp.is_file() and stamp.read_text().strip() == digest:
            self.image = image
            return image
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        if self.simulator == "verilator":
            command = ["verilator", "--binary", "--timing", "-j", str(self.jobs), "--timescale", "1ns/1fs",
                       "-Wno-fatal", "-Wno-ZERODLY", "--top-module", TOP, "-Mdir", str(self.folder),
                       *map(str, SOURCES)]
        else:
            command = ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)]
        built = subprocess.run(command, capture_output=True, text=True)
        (self.folder / "compile.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0 or not image.is_file():
            raise ModelError(f"{self.simulator} failed to build the model (see {self.folder / 'compile.log'}):\n"
                             + (built.stdout + built.stderr)[-2000:])
        stamp.write_text(digest + "\n")
        self.image = image
        return image

    def run(self, parameters, requests, keep=None):
        """Converts (current, trim code) pairs frame after frame in one run.
        parameters is a dict of KEYS or the path of a parameter file."""
        requests = [(float(current), int(code)) for current, code in requests]
        for current, code in requests:
            if not math.isfinite(current) or not 0 <= code < TRIM_CODES:
                raise ValueError(f"request ({current!r}, {code!r}) is not a finite current and a trim code")
        if not requests:
            return []
        image = self.compile()
        runs = BUILD / "runs"
        runs.mkdir(parents=True, exist_ok=True)
        folder = pathlib.Path(keep) if keep else pathlib.Path(tempfile.mkdtemp(dir=runs))
        folder.mkdir(parents=True, exist_ok=True)
        try:
            if isinstance(parameters, dict):
                path = write_parameters(parameters, folder / "parameters.txt")
            else:
                path = pathlib.Path(parameters).resolve()
                if not path.is_file():
                    raise ModelError(f"parameter file {path} is missing")
            frames = folder / "frames.txt"
            frames.write_text("".join(f"{current!r} {code}\n" for current, code in requests))
            command = [str(image)] if self.simulator == "verilator" else ["vvp", "-n", str(image)]
            command += [f"+params={path}", f"+frames={frames}"]
            if self.simulator == "verilator":
                command.append("+verilator+quiet")
            done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
            (folder / "run.log").write_text(done.stdout + done.stderr)
            return parse_frames(done, requests)
        finally:
            if not keep:
                shutil.rmtree(folder, ignore_errors=True)

    def convert(self, parameters, current, code):
        return self.run(parameters, [(current, code)])[0]


FRAME_LINE = re.compile(r"frame (\d+) code (-?\d+) valid_after ([0-9.eE+-]+) valids (\d+)")


def parse_frames(done, requests):
    """Results from the testbench's lines; any failure or stray frame line raises."""
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines() if re.search(r"error|fatal", line, re.I)]
    if done.returncode != 0 or errors:
        raise ModelError(f"model run failed (exit {done.returncode}): " + "; ".join(errors[:3] or text.splitlines()[-3:]))
    results, total = [], None
    for line in done.stdout.splitlines():
        if line.startswith("frames = "):
            total = int(line.split("=")[1])
            continue
        if not line.startswith("frame "):
            continue
        match = FRAME_LINE.fullmatch(line.strip())
        if not match or int(match[1]) != len(results) or len(results) >= len(requests):
            raise ModelError(f"model printed a garbled or stray frame line: {line!r}")
        current, code = requests[len(results)]
        valid, delay = int(match[4]), float(match[3]) * 1e-9
        if valid != 1 or not 0 <= int(match[2]) <= converter.FULL_CODE:
            raise ModelError(f"frame {match[1]} at {current:g} A gave {valid} VALID pulses and code {match[2]}")
        exit_edge = round(delay / converter.PERIOD - 0.5)
        results.append(Result(current, code, int(match[2]), converter.cycles_to_valid(delay, 0.0), exit_edge))
    if total != len(requests) or len(results) != len(requests):
        raise ModelError(f"model converted {len(results)} frames of {len(requests)} (frames = {total})")
    return results


# --------------------------------------------------------------------- trim
def production_trim(model, parameters):
    """The production trim of scripts/trim.py on the model. parameters are those
    of 1.2 V and 27 C."""
    return trim.production_trim(ModelBench(model, parameters))


class ModelBench:
    """The model at fixed parameters, in the shape of a transistor bench for the trim."""

    jobs = 1

    def __init__(self, model, parameters):
        self.model, self.parameters = model, parameters

    def conditions(self, vdd, temp):
        pass

    def convert_all(self, requests):
        return self.model.run(self.parameters, requests)


# --------------------------------------------------------------- linearity
@dataclasses.dataclass
class Linearity:
    transitions: numpy.ndarray       # input of transition k at index k - 1, k = 1..1023 (A)
    width: float                     # mean code width between the end points (A)
    dnl: numpy.ndarray               # codes 1..1022 (LSB)
    inl: numpy.ndarray               # end-point line, transitions 1..1023 (LSB)
    inl_best_fit: numpy.ndarray      # least-squares line, transitions 1..1023 (LSB)
    step: float                      # sweep step (A)


def transition_levels(currents, codes, top=converter.FULL_CODE):
    """Transition level T(k), k = 1..top, from a sweep at a uniform step. T(k) lies
    half a step below the first input that the count of codes under k reaches,
    which is the usual histogram estimate and holds for a code that is not
    monotonic. The sweep must start below T(1) and end above T(top)."""
    currents, codes = numpy.asarray(currents, float), numpy.asarray(codes)
    if currents.ndim != 1 or currents.shape != codes.shape or len(currents) < 3:
        raise ValueError("currents and codes must be equal one-dimensional arrays of three or more")
    if not numpy.all(numpy.isfinite(currents)):
        raise ValueError("a sweep current is not finite")
    steps = numpy.diff(currents)
    step = float(numpy.mean(steps))
    if not step > 0 or numpy.max(numpy.abs(steps - step)) > 1e-6 * step:
        raise ValueError("the sweep is not at a uniform rising step")
    if numpy.any(codes < 0) or numpy.any(codes > top) or not numpy.all(codes == numpy.round(codes)):
        raise ValueError(f"codes must be whole numbers from 0 to {top}")
    if codes[0] != 0 or codes[-1] != top:
        raise ValueError(f"the sweep must start at code 0 and end at code {top}, not {codes[0]} and {codes[-1]}")
    below = numpy.array([numpy.count_nonzero(codes < k) for k in range(1, top + 1)])
    return currents[0] + (below - 0.5) * step, step


def linearity(currents, codes, top=converter.FULL_CODE):
    """DNL from the transition spacing, INL against the end-point line through
    T(1) and T(top), and INL against the least-squares line for reference."""
    levels, step = transition_levels(currents, codes, top)
    number = numpy.arange(1, top + 1)
    width = (levels[-1] - levels[0]) / (top - 1)
    if not width > 0:
        raise ValueError("the first and last transitions coincide")
    dnl = numpy.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - (number - 1)
    slope, offset = numpy.polyfit(number, levels, 1)
    inl_best_fit = (levels - (offset + slope * number)) / slope
    return Linearity(levels, width, dnl, inl, inl_best_fit, step)


def report(result, label, out=sys.stdout):
    """The figures of a ramp, one `name = value` line each."""
    worst_inl = float(numpy.max(numpy.abs(result.inl)))
    lines = [
        f"inl_line = end-point (through transitions 1 and 1023)",
        f"inl_lsb = {worst_inl:.4f}",
        f"inl_min_lsb = {float(numpy.min(result.inl)):.4f}",
        f"inl_max_lsb = {float(numpy.max(result.inl)):.4f}",
        f"inl_best_fit_lsb = {float(numpy.max(numpy.abs(result.inl_best_fit))):.4f}",
        f"dnl_min_lsb = {float(numpy.min(result.dnl)):.4f}",
        f"dnl_max_lsb = {float(numpy.max(result.dnl)):.4f}",
        f"missing_codes = {int(numpy.count_nonzero(result.dnl <= -1 + 1e-9))}",
        f"first_transition_lsb = {result.transitions[0] / LSB_CURRENT:.4f}",
        f"last_transition_lsb = {result.transitions[-1] / LSB_CURRENT:.4f}",
        f"code_width_error_pct = {100 * (result.width / LSB_CURRENT - 1):.4f}",
        f"sweep_step_lsb = {result.step / LSB_CURRENT:.4f}",
    ]
    print(f"ramp on the model, {label}", file=out)
    for line in lines:
        print(line, file=out)
    return worst_inl


def plot(result, path, caption):
    """INL and DNL against code, a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    codes = numpy.arange(1, len(result.inl) + 1)
    upper.plot(codes, result.inl, linewidth=0.8, label="end-point line")
    upper.plot(codes, result.inl_best_fit, linewidth=0.8, linestyle="--", label="best-fit line")
    upper.set_ylabel("INL (LSB)")
    upper.legend(fontsize=7, loc="best")
    upper.grid(True, linewidth=0.3)
    lower.plot(codes[:-1], result.dnl, linewidth=0.6)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    lower.grid(True, linewidth=0.3)
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def ramp(model, parameters, code, step=RAMP_STEP, start=RAMP_START, stop=RAMP_STOP):
    """Sweeps the input from start to stop LSB at step LSB, at one trim code.
    Inputs below 0 A only exist in the model; they place T(1) when an offset
    puts it below zero input."""
    count = int(round((stop - start) / step)) + 1
    currents = (start + step * numpy.arange(count)) * LSB_CURRENT
    done = model.run(parameters, [(current, code) for current in currents])
    codes = numpy.array([result.code for result in done])
    return currents, codes, max(result.exit_edge for result in done)


# ---------------------------------------------------------------------- cli
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("ramp", "convert", "trim"))
    parser.add_argument("--params", type=pathlib.Path, required=True, help="parameter file of the corner")
    parser.add_argument("--trim-params", type=pathlib.Path,
                        help="parameter file at 1.2 V and 27 C for the production trim (the corner's own if not given)")
    parser.add_argument("--trim", type=int, help="trim code, in place of the production trim")
    parser.add_argument("--corner", default="given parameters", help="name of the run, for the report and PNG")
    parser.add_argument("--current", type=float, action="append", default=[], help="input current (A), for convert")
    parser.add_argument("--step", type=float, default=RAMP_STEP, help="ramp step (LSB)")
    parser.add_argument("--png", type=pathlib.Path, help="INL and DNL plot")
    parser.add_argument("--simulator", default="verilator", choices=("verilator", "icarus"))
    args = parser.parse_args()

    model = Model(args.simulator)
    started = time.monotonic()
    if args.trim is None:
        found = production_trim(model, args.trim_params or args.params)
        code = found.code
        print(f"trim_code = {code}")
        print(f"trim_estimate = {found.estimate:.3f}")
        print(f"trim_clamped = {int(found.clamped)}")
    else:
        code = args.trim
    if args.action == "trim":
        return 0

    if args.action == "convert":
        for result in model.run(args.params, [(current, code) for current in args.current]):
            print(f"{result.current:.6g} A: code {result.code} ({result.error:+.2f} LSB), {result.cycles} cycles, EXIT at edge {result.exit_edge}")
        return 0

    currents, codes, exit_edge = ramp(model, args.params, code, args.step)
    result = linearity(currents, codes)
    label = f"{args.corner}, parameters {args.params.name}, trim code {code}, {len(currents)} conversions ({args.simulator})"
    report(result, label)
    print(f"exit_edge_max = {exit_edge}")
    print(f"ramp_seconds = {time.monotonic() - started:.1f}")
    if args.png:
        caption = (f"imtick INL and DNL on the model, {args.corner}, {args.params.name}, trim code {code}, "
                   f"step {args.step:g} LSB")
        print(f"plot = {plot(result, args.png, caption)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
