# ------------------------------------------------------------------------------
# spice_run.py  one batch ngspice run and its saved vectors
# ------------------------------------------------------------------------------
"""Runs a deck in batch ngspice in its own folder, and reads the vectors that
its wrdata line wrote."""

import contextlib
import os
import pathlib
import re
import signal
import subprocess
import threading
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
LIMITED_PSP = ROOT / "build" / "osdi" / "psp103.osdi"

PSP_DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
COUNTS = {"iterations": "Transient iterations", "accepted": "Accepted timepoints", "rejected": "Rejected timepoints"}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|Undefined parameter|"
                   r"could not find|Too (few|many) parameters|interrupted due to error", re.I)


# Runs of this process, for an interrupt. A run leaves RUNNING as it is reaped,
# under the lock, so that a stop never signals a process number that is free.
RUNNING = set()
STOPPED = threading.Event()
REAPING = threading.RLock()


class SimulationError(RuntimeError):
    """A run that failed; cpu holds the CPU seconds that it used."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def signoff_start_up():
    """True when sign-off has given ngspice its own start-up file."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    return bool(given) and (pathlib.Path(given) / ".spiceinit").is_file()


def psp_build(folder, psp=None):
    """The PSP 103 build that a run in folder uses: the first psp103.osdi that its
    start-up file loads, since ngspice keeps the first of two builds of one model."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    init = pathlib.Path(given) / ".spiceinit" if signoff_start_up() else pathlib.Path(folder) / ".spiceinit"
    for line in init.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "osdi" and words[1].strip("'\"").endswith("/psp103.osdi"):
            return pathlib.Path(words[1].strip("'\""))
    raise SimulationError(f"{init} loads no psp103.osdi")


def kit_psp(path):
    return pathlib.Path(path).resolve() == (pathlib.Path(os.environ["PDK_ROOT"]) / KIT_OSDI / "psp103.osdi").resolve()


def start_up(folder, psp=None):
    """A start-up file beside the deck, unless sign-off has given ngspice its own.
    It loads the kit's builds as sign-off does, or the PSP 103 build given as psp
    (make osdi builds one with voltage limiting) in place of the kit's. Both
    define the same model, and ngspice keeps the first one that it loads. The
    project's runs use the kit's build by default, because sign-off can load no
    other, and because the limited build failed the operating point of the
    extracted core at the ss process (failure note on the simulator stall)."""
    if signoff_start_up():
        return
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_OSDI
    psp = pathlib.Path(psp) if psp else kit / "psp103.osdi"
    if not psp.is_file():
        raise SimulationError(f"{psp} is missing: run make osdi")
    libraries = [psp] + [path for path in sorted(kit.glob("*.osdi")) if path.name != "psp103.osdi"]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in libraries]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def read_columns(path, names):
    """{name: array} from a wrdata file, whose rows hold (scale, value) for each vector."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * (len(names) - 1):
        raise SimulationError(f"{path}: {table.shape[1]} columns for {len(names) - 1} vectors")
    columns = {names[0]: table[:, 0]}
    for index, name in enumerate(names[1:]):
        columns[name] = table[:, 2 * index + 1]
    return columns


# ---------------------------------------------------------------- counts
def spice_lines(path):
    """Logical lines of a SPICE file: continuations joined, comments dropped."""
    lines = []
    for raw in pathlib.Path(path).read_text(errors="replace").splitlines():
        text = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip():
            lines.append(text.strip())
    return lines


def subcircuits(deck):
    """({subcircuit: [subcircuit or model of each X instance]}, [the same for the
    top level]) of deck, following .include files. .lib sections (the kit's
    models) are not read."""
    definitions, top = {}, []

    def read(path, stack):
        path = pathlib.Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        for line in spice_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1:
                name = pathlib.Path(os.path.expandvars(words[1].strip("'\"")))
                read(name if name.is_absolute() else path.parent / name, stack)
            elif keyword == ".subckt" and len(words) > 1:
                stack.append(words[1].lower())
                definitions[stack[-1]] = []
            elif keyword == ".ends":
                if not stack:
                    raise ValueError(f"{path}: .ends without .subckt")
                stack.pop()
            elif keyword[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                if len(names) < 2:
                    raise ValueError(f"{path}: cannot read the instance '{line[:60]}'")
                (definitions[stack[-1]] if stack else top).append(names[-1].lower())

    read(deck, [])
    return definitions, top


def psp_instances(deck):
    """PSP 103 instances that one ngspice run of deck evaluates: the kit's
    sg13 MOS devices reached from the deck's top level through every
    subcircuit. A subcircuit that no file read defines is taken as a kit
    element without a MOS device (cap_cmim, rppd)."""
    definitions, top = subcircuits(deck)

    def count(name, seen=()):
        if PSP_DEVICE.fullmatch(name):
            return 1
        if name not in definitions:
            return 0
        if name in seen:
            raise ValueError(f"subcircuit {name} instantiates itself")
        return sum(count(child, (*seen, name)) for child in definitions[name])

    return sum(count(name) for name in top)


def run_counts(log_text):
    """Transient Newton iterations and accepted and rejected time points that
    ngspice's rusage printed, summed over the analyses of one run; zeros where
    it printed none (a run stopped before its rusage line)."""
    counts = dict.fromkeys(COUNTS, 0)
    for key, label in COUNTS.items():
        for found in re.finditer(rf"^{label} = (\d+)\s*$", log_text, re.M):
            counts[key] += int(found[1])
    return counts


def stop_all():
    """Kills every ngspice run of this process, and fails every run asked for
    after it."""
    STOPPED.set()
    with REAPING:
        for process in list(RUNNING):
            with contextlib.suppress(ProcessLookupError):
                os.kill(process.pid, signal.SIGKILL)


def batch(folder, deck, minutes=30):
    """Runs deck in batch ngspice in folder, its output in ngspice.log; returns the
    exit status and the CPU seconds of that ngspice alone."""
    folder = pathlib.Path(folder)
    if STOPPED.is_set():
        raise SimulationError(f"ngspice in {folder} not started: the runs were stopped")
    # Standard error goes to a file of its own and is appended to the log once
    # the run ends. In one file, its unbuffered notes (gmin stepping) cut the
    # block-buffered standard output mid-line, and a printed figure came out
    # garbled.
    with open(folder / "ngspice.log", "w") as output, open(folder / "ngspice.err", "w+") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=errors,
                                   env=os.environ | {"PDK": "ihp-sg13g2"})
        # A stop that came between the check above and the start missed this run.
        with REAPING:
            RUNNING.add(process)
        if STOPPED.is_set():
            stop_all()
        # wait4 gives this child's own CPU time, which a thread pool of runs needs
        deadline = time.monotonic() + 60 * minutes
        while True:
            with REAPING:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    RUNNING.discard(process)
                    break
                if time.monotonic() > deadline:
                    os.kill(process.pid, signal.SIGKILL)
                    os.wait4(process.pid, 0)
                    RUNNING.discard(process)
                    raise SimulationError(f"ngspice ran longer than {minutes} minutes in {folder}")
            time.sleep(0.2)
        process.returncode = os.waitstatus_to_exitcode(status)
        errors.seek(0)
        output.write("\n---- standard error\n" + errors.read())
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(folder, deck, output, names, log, minutes=30, psp=None):
    """Runs deck in folder; returns the vectors written to output and the CPU
    seconds. Any error line, a time-out or a missing output raises SimulationError."""
    folder = pathlib.Path(folder)
    # A rerun in the same folder must not hand on the waveforms of the run before
    # it, so the output goes before ngspice starts.
    (folder / output).unlink(missing_ok=True)
    start_up(folder, psp)
    code, cpu = batch(folder, deck, minutes)
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.split("\n") if ERROR.search(line)]
    print(f"{folder.name}: {'failed' if errors or code else 'done'}", file=log, flush=True)
    if errors or code:
        raise SimulationError(f"ngspice in {folder}: " + (errors[0].strip()[:200] if errors else f"exit code {code}"), cpu)
    try:
        return read_columns(folder / output, names), cpu
    except SimulationError as error:
        raise SimulationError(str(error), cpu) from None
