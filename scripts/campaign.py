# ------------------------------------------------------------------------------
# campaign.py  trimmed conversions at the corners, and their records
# ------------------------------------------------------------------------------
"""Shared steps of the recorded make targets: a converter for each corner and
simulator setting, the production trim, conversions on a shared pool of
ngspice runs, and the reStructuredText record that names its run."""

import dataclasses
import datetime
import math
import pathlib
import re
import subprocess
import sys
import threading

import converter
import spice_run
import trim

RECORDS = converter.ROOT / "doc" / "records"
TIGHT_RELTOL = "1e-6"


# ------------------------------------------------------------------ settings
def with_reltol(options, reltol):
    """The options with reltol replaced, or added when they have none."""
    if not re.fullmatch(r"[0-9.]+e-?[0-9]+", reltol):
        raise ValueError(f"reltol {reltol!r} is not a number such as 1e-6")
    if re.search(r"\breltol\s*=", options):
        return re.sub(r"\breltol\s*=\s*\S+", f"reltol={reltol}", options)
    return f"{options} reltol={reltol}".strip()


def tight_options(options):
    """The reference setting: the options at reltol 1e-6 with chgtol at its default
    of 1e-14, which bounds the error on small nodes ten times tighter than the CI
    setting and costs a third of what chgtol 1e-15 would at reltol 1e-6."""
    return re.sub(r"\s+", " ", re.sub(r"\bchgtol\s*=\s*\S+", "", with_reltol(options, TIGHT_RELTOL))).strip()


def jobs_argument(text):
    jobs = int(text)
    if jobs < 1:
        raise ValueError(f"JOBS={text} must be 1 or more")
    return jobs


# ---------------------------------------------------------------------- runs
@dataclasses.dataclass(frozen=True)
class Identity:
    generator: str
    command: str
    date: str
    commit: str
    jobs: int


def identity(generator, command, jobs):
    """The date, the commit (with + when the tree has changes) and the command."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=converter.ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += "+"
    return Identity(generator, command, datetime.date.today().isoformat(), commit, jobs)


class Pool:
    """Converters of one campaign, whose runs share jobs ngspice processes."""

    def __init__(self, folder, jobs, progress=sys.stdout, core=None, root=converter.ROOT):
        self.folder = pathlib.Path(folder)
        self.jobs = jobs
        self.core = core
        self.root = root
        self.progress = progress
        self.slots = threading.BoundedSemaphore(jobs)
        self.logs = []

    def converter(self, corner, options, name, seed=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(converter.own_header(corner, seed=seed, options=options))
        log = open(folder / "ngspice.log", "w")
        self.logs.append(log)
        bench = converter.Converter(folder, header, converter.own_netlist(folder, self.core, self.root), log,
                                    jobs=self.jobs, progress=self.progress, slots=self.slots, root=self.root)
        if options == tight_options(options):
            bench.xtrtol = None
        bench.label = f"{name} "
        return bench

    def close(self):
        for log in self.logs:
            log.close()


def convert_grid(at, names, currents, trim, jobs):
    """Each current at one trim code on each named converter of each corner of
    at ({corner: {name: converter}}), up to jobs at once, as {corner: {name:
    {current: conversion or its error}}}."""
    keys = [(corner, current, name) for corner in at for current in currents for name in names]
    done = converter.convert_together([(at[corner][name], current, trim) for corner, current, name in keys], jobs,
                                      keep_failures=True)
    outcomes = {corner: {name: {} for name in names} for corner in at}
    for (corner, current, name), conversion in zip(keys, done):
        outcomes[corner][name][current] = conversion
    return outcomes


def in_parallel(tasks):
    """Runs each callable in a thread of its own and returns their results in order;
    the first error is raised once all have ended."""
    results, errors = [None] * len(tasks), [None] * len(tasks)

    def one(index):
        try:
            results[index] = tasks[index]()
        except BaseException as error:   # re-raised below, in the caller's thread
            errors[index] = error

    threads = [threading.Thread(target=one, args=(index,)) for index in range(len(tasks))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for error in errors:
        if error is not None:
            raise error
    return results


def trimmed(bench):
    """The production trim at 1.2 V and 27 C on this converter's process."""
    return trim.production_trim(bench)


# ------------------------------------------------------------------- records
def table(header, rows):
    """A reStructuredText list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def banner(file_name, description):
    rule = ".. " + "-" * 76
    return "\n".join([rule, f".. {file_name}  {description}", rule])


def run_lines(run, settings, core=None, subject=None):
    """The paragraph that names the run."""
    setting_text = "; ".join(f"{name}: ``{options}``" for name, options in settings.items())
    if subject is None:
        subject = ("Extracted core: imtick_core from its layout, capacitance only, the other leaf blocks as "
                   "written, the logic cosimulated" if core else
                   "Schematic: the leaf blocks as written, the logic cosimulated")
    return (f"Generated by {run.generator} (``{run.command}``) on {run.date} from commit {run.commit}, "
            f"with {run.jobs} ngspice runs at once, each on one thread. {subject}, "
            f"and the kit's PSP 103 build, as sign-off loads it. Settings: {setting_text}. The whole-converter decks of the CI setting also "
            f"set xtrtol {converter.Converter.XTRTOL}, and every whole-converter deck takes steps of at most "
            f"{converter.Converter.LARGEST_STEP.replace('n', ' ns')}. The file is rewritten by its "
            f"generator and is not edited by hand.")


def write_record(path, text):
    path = pathlib.Path(path).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.rstrip("\n") + "\n")
    return path


def publish(path, text, labels, states):
    """Writes a record, prints its path and each label's state, and returns the
    exit status: 0 when every state is met."""
    path = write_record(path, text)
    print(f"record = {path.relative_to(converter.ROOT)}")
    for label, state in zip(labels, states):
        print(f"{label}: {state}")
    return 0 if all(state == "met" for state in states) else 1


def number(value, digits=2):
    return "n/a" if value is None or (isinstance(value, float) and not math.isfinite(value)) else f"{value:.{digits}f}"


def failure_text(error):
    """One line for a conversion that could not be made."""
    text = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
    # run folders are named from the project's root, so the record holds no machine path
    text = text.replace(f"{converter.ROOT}/", "")
    return text[:160].replace("|", "/")


SimulationError = spice_run.SimulationError
