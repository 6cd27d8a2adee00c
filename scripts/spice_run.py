# ------------------------------------------------------------------------------
# spice_run.py  one batch ngspice run and its saved vectors
# ------------------------------------------------------------------------------
"""Runs a deck in batch ngspice in its own folder, and reads the vectors that
its wrdata line wrote."""

import os
import pathlib
import re
import subprocess

import numpy

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|Undefined parameter|"
                   r"could not find|Too (few|many) parameters|interrupted due to error", re.I)


class SimulationError(RuntimeError):
    pass


def start_up(folder):
    """A start-up file beside the deck, unless sign-off has given ngspice its own."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (pathlib.Path(given) / ".spiceinit").is_file():
        return
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(models.glob("*.osdi"))]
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


def run(folder, deck, output, names, log, minutes=30):
    """Runs deck in folder; returns the vectors written to output. Any error line,
    a time-out or a missing output raises SimulationError."""
    folder = pathlib.Path(folder)
    start_up(folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, env=os.environ | {"PDK": "ihp-sg13g2"})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran longer than {minutes} minutes in {folder}") from None
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    errors = [line for line in text.split("\n") if ERROR.search(line)]
    print(f"{folder.name}: {'failed' if errors or done.returncode else 'done'}", file=log, flush=True)
    if errors or done.returncode:
        raise SimulationError(f"ngspice in {folder}: " + (errors[0].strip()[:200] if errors else f"exit code {done.returncode}"))
    return read_columns(folder / output, names)
