#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  datasheet from the sign-off results and the records
# ------------------------------------------------------------------------------
"""make datasheet: doc/datasheet.rst and its plots in doc/plots/, from the
sign-off results under build/signoff and the records in doc/records."""

import argparse
import csv
import dataclasses
import datetime
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter

ROOT = converter.ROOT
BUILD = ROOT / "build" / "signoff"
RECORDS = ROOT / "doc" / "records"
PLOTS = ROOT / "doc" / "plots"
CONFIGURATIONS = ("imtick", "core")
CORNER_ORDER = ("tt_1v20_27c", "ss_1v08_0c", "ff_1v32_70c")


# ------------------------------------------------------------------ results
@dataclasses.dataclass
class Result:
    name: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str
    values: list
    source: str


def markdown_rows(text):
    """The cells of each row of a markdown table, header and rule left out."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        # sign-off escapes a pipe inside a cell as \|
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if all(set(cell) <= set("-: ") for cell in cells):
            continue
        rows.append(cells)
    if not rows:
        raise ValueError("the table holds no rows")
    return rows[1:]


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a values.csv of sign-off."""
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if table and not {"row", "where", "value", "unit", "netlist"} <= set(table[0]):
        raise ValueError(f"{path}: unexpected columns {list(table[0])}")
    found = {}
    for line in table:
        found.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"], line["netlist"]))
    return found


def configuration_rows(configuration):
    """A configuration's table and its [[spec]] rows with those of its included limits."""
    table = tomllib.loads((ROOT / "signoff" / f"{configuration}.toml").read_text())
    rows = list(table.get("spec", []))
    if "include" in table:
        rows += tomllib.loads((ROOT / table["include"]).read_text()).get("spec", [])
    return table, rows


def spec_rows(configuration):
    """{about: name} of the [[spec]] rows of a configuration and its included limits."""
    return {row.get("about", row["name"]): row["name"] for row in configuration_rows(configuration)[1]}


# Benches whose figures come from no transistor netlist of the library
OTHER_VIEWS = {"model": "model", "logic": "logic, Icarus", "logic_reset": "logic, Icarus",
               "flow": "routed logic, ORFS", "cosim_smoke": "cosimulated logic", "trim_range": "schematic"}


def row_views(configuration):
    """{row: what its figure was simulated on}. Sign-off calls a netlist with any
    cell from its SPICE file a schematic, so a bench that holds the drawn core is
    named here for the core that is extracted from its layout."""
    table, rows = configuration_rows(configuration)
    drawn = [cell["name"] for cell in table.get("cell", []) if "layout" in cell]
    benches = {bench["name"]: bench for bench in table.get("bench", [])}
    views = {}
    for row in rows:
        bench_name, quantity = row["figure"].split(".", 1)
        bench = benches.get(bench_name, {})
        if quantity.startswith("model_"):
            views[row["name"]] = "model against transistors, extracted core"
            continue
        if bench_name in OTHER_VIEWS:
            views[row["name"]] = OTHER_VIEWS[bench_name]
            continue
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else list(cells)
        deck = ROOT / bench["deck"] if "deck" in bench else None
        text = deck.read_text() if deck and deck.is_file() else ""
        holds = [name for name in drawn if name in cells or name in text]
        views[row["name"]] = "extracted core" if holds else "schematic"
    return views


def result_folders(configuration):
    """(folder, source) pairs: the whole run when it left a report, else the
    single-bench runs of signoff sim."""
    whole = BUILD / configuration
    if (whole / "report.json").is_file() and (whole / "spec" / "table.md").is_file():
        return [(whole, f"signoff run signoff/{configuration}.toml")]
    found = []
    for folder in sorted(BUILD.glob(f"{configuration}.sim.*")):
        if (folder / "spec" / "table.md").is_file():
            found.append((folder, f"signoff sim {configuration} {folder.name.split('.sim.', 1)[1]}"))
    return found


def run_commit(path=None):
    """The commit of the tree that sign-off ran on and whether that tree was
    clean, from the file that make test and make signoff write before their
    runs; None when no such file is there."""
    path = pathlib.Path(path) if path else BUILD / "run_commit.txt"
    if not path.is_file():
        return None
    fields = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line)
    commit, tree = fields.get("commit", ""), fields.get("tree", "")
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit) or tree not in ("clean", "modified"):
        raise ValueError(f"{path} holds no commit and tree state")
    return commit[:7], tree


def run_name(commit):
    if commit is None:
        return "of an unrecorded commit"
    return f"of {commit[0]}" + (" (tree clean)" if commit[1] == "clean" else " (tree modified)")


def load_results(configuration):
    names = spec_rows(configuration)
    results = {}
    commit = run_name(run_commit())
    for folder, source in result_folders(configuration):
        stamp = commit
        values = read_values(folder / "spec" / "values.csv") if (folder / "spec" / "values.csv").is_file() else {}
        for cells in markdown_rows((folder / "spec" / "table.md").read_text()):
            if len(cells) < 8:
                raise ValueError(f"{folder}/spec/table.md: a row has {len(cells)} cells, 8 expected")
            about, limit, worst, unit, where, _, _, status = cells[:8]
            name = names.get(about)
            if name is None:
                continue
            results[name] = Result(name, limit, worst, unit, where, status, values.get(name, []),
                                   f"{source} {stamp}")
    return results


# ------------------------------------------------------------------ records
def list_table(text):
    """Rows of the first reStructuredText list-table in text, header first."""
    rows, row = [], None
    inside = False
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            inside = True
            continue
        if not inside:
            continue
        match = re.match(r"   \* - (.*)", line)
        if match:
            row = [match.group(1).strip()]
            rows.append(row)
            continue
        match = re.match(r"     - (.*)", line)
        if match and row is not None:
            row.append(match.group(1).strip())
            continue
        if rows and line.strip() == "":
            continue
        if rows and not line.startswith(" "):
            break
    if len(rows) < 2:
        raise ValueError("the record holds no table")
    return rows


def read_sweep(corner):
    """(inputs in A, errors in LSB, run line) of the sweep record of a corner."""
    path = RECORDS / f"sweep_{corner}.rst"
    text = path.read_text()
    rows = list_table(text)
    header = rows[0]
    current, error = header.index("input (nA)"), header.index("error (LSB)")
    points = [(float(row[current]) * 1e-9, float(row[error])) for row in rows[1:] if row[error] != "n/a"]
    if not points:
        raise ValueError(f"{path}: no converted input")
    run = next(line for line in text.splitlines() if line.startswith("Generated by"))
    return [point[0] for point in points], [point[1] for point in points], run


def printed_figures(path):
    """{name: value} of the 'name = number' lines of a bench's log."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def pending_rows():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


# -------------------------------------------------------------------- plots
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def plot_code_error(path):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(6.4, 3.4), dpi=100)
    runs = []
    for corner in CORNER_ORDER:
        currents, errors, run = read_sweep(corner)
        axes.plot([value * 1e9 for value in currents], errors, marker="o", markersize=3, label=corner)
        runs.append(run)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("code error (LSB)")
    axes.set_title("Code error after the production trim (transistors, extracted core)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)
    return runs


def plot_frame(run_file, vdd, path):
    import numpy
    plot = pyplot()
    names = ["time", *converter.Converter.SAVED]
    table = numpy.loadtxt(run_file, ndmin=2)
    if table.shape[1] != 2 * (len(names) - 1):
        raise ValueError(f"{run_file}: {table.shape[1]} columns for {len(names) - 1} vectors")
    columns = {names[0]: table[:, 0]}
    for index, name in enumerate(names[1:]):
        columns[name] = table[:, 2 * index + 1]
    time = columns["time"] * 1e6
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, columns["xdut.c1"], label="C1")
    top.plot(time, columns["xdut.c2"], label="C2")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    for offset, name, label in ((0.0, "xdut.eventpulse", "EVENT"), (1.5, "xdut.pedestalpulse", "PEDESTAL"),
                                (3.0, "valid", "VALID")):
        bottom.plot(time, columns[name] / vdd + offset, linewidth=0.8, label=label)
    bottom.set_yticks([0.5, 2.0, 3.5], ["EVENT", "PEDESTAL", "VALID"], fontsize=8)
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def find_frame():
    """The whole-frame run of the power bench at typical, with its source."""
    for folder, source in result_folders("imtick"):
        runs = sorted((folder / "spec" / "power" / "tt_1v20_27c").glob("run*/run.txt"))
        if runs:
            return runs[-1], source
    return None, None


def find_model_parameters():
    """{corner: (parameter file, trim parameter file)} left by the model bench."""
    found = {}
    for folder, _ in result_folders("imtick"):
        for corner in CORNER_ORDER:
            base = folder / "spec" / "model" / corner
            conversion, trim_file = base / "model_corner.params", base / "model_trim.params"
            if conversion.is_file() and trim_file.is_file():
                found.setdefault(corner, (conversion, trim_file))
    return found


def plot_linearity(parameters, path):
    import model_run
    plot = pyplot()
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    summary = {}
    model = model_run.Model()
    for corner, (conversion, trim_file) in parameters.items():
        code = model_run.production_trim(model, trim_file).code
        currents, codes, _ = model_run.ramp(model, conversion, code)
        found = model_run.linearity(currents, codes)
        top.plot(range(1, len(found.inl) + 1), found.inl, linewidth=0.7, label=corner)
        bottom.plot(range(1, len(found.dnl) + 1), found.dnl, linewidth=0.7, label=corner)
        summary[corner] = (code, float(max(found.inl, key=abs)), float(found.dnl.min()), float(found.dnl.max()))
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.set_title("INL and DNL over the 1024-level ramp (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)
    return summary


# ------------------------------------------------------------------- writing
def heading(number, title):
    text = f"{number}. {title}"
    return [text, "-" * len(text), ""]


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def results_section(results, missing):
    lines = ["The rows of the sign-off, with the worst figure over the corners and samples and where it fell, "
             "are listed in the following table. Each status is the one that sign-off printed, which calls a "
             "netlist with any block from its SPICE file a schematic. The next column says what the figure was "
             "simulated on: the drawn core extracted from its layout with the other blocks as schematic, the "
             "schematic alone, the model or the logic. The last column names the run that made the figure.", ""]
    views = row_views("imtick")
    rows = [[name, result.limit, f"{result.worst} {result.unit}".strip(), result.where, result.status,
             views.get(name, "schematic"), result.source] for name, result in results.items()]
    lines += rst_table(["row", "limit", "worst", "where", "status", "simulated on", "run"], rows)
    if missing:
        lines += ["The following rows have no result in the runs that this datasheet was built from: "
                  + ", ".join(missing) + ".", ""]
    spread = [(name, result) for name, result in results.items() if len(result.values) > 1]
    if spread:
        lines += ["The figures of rows judged at more than one corner or sample are listed in the following "
                  "table, from the same runs, with what each was simulated on.", ""]
        rows = []
        for name, result in spread:
            for where, value, unit, _ in result.values:
                rows.append([name, where, f"{value:.5g} {unit}".strip(), views.get(name, "schematic")])
        lines += rst_table(["row", "where", "value", "simulated on"], rows)
    return lines


def build(output):
    PLOTS.mkdir(parents=True, exist_ok=True)
    results = load_results("imtick")
    core = load_results("core")
    if not results:
        raise SystemExit("make datasheet: no sign-off results of signoff/imtick.toml under build/signoff; "
                         "run make signoff first")
    names = list(spec_rows("imtick").values())
    missing = [name for name in names if name not in results]
    notes = []

    # plots
    code_error_runs = plot_code_error(PLOTS / "code_error.png")
    frame_file, frame_source = find_frame()
    if frame_file is not None:
        try:
            plot_frame(frame_file, 1.2, PLOTS / "frame.png")
        except (OSError, ValueError, KeyError) as error:
            notes.append(f"the frame plot, because {frame_file} could not be read ({error})")
            frame_file = None
    parameters = find_model_parameters()
    try:
        linearity = plot_linearity(parameters, PLOTS / "linearity.png") if parameters else {}
    except Exception as error:     # the model run's own errors are of several kinds
        notes.append(f"the INL and DNL plot, because the model ramp failed ({error})")
        linearity = {}

    lines = [".. " + "-" * 76, ".. datasheet.rst  imtick converter datasheet", ".. " + "-" * 76, "",
             "=================", "imtick datasheet", "=================", "",
             "Generated by scripts/datasheet.py (``make datasheet``) on "
             f"{datetime.date.today().isoformat()} from the sign-off results of the run {run_name(run_commit())} "
             "under build/signoff and the records in doc/records. The file is rewritten by its generator and is "
             "not edited by hand.", ""]

    lines += heading(1, "Description")
    lines += ["imtick is a 10-bit current-input analog-to-digital converter hard block for IHP SG13G2 at 1.2 V. "
              "It converts a photodiode current of 0 to 500 nA into a code once per frame of 37 cycles of a "
              "1 MHz clock (27.03 kS/s). The conversion is time-domain and algorithmic: a dual-slope phase "
              "gives the two MSBs, and eight iterations each double a temporal residual on two matched "
              "capacitors with a single reference current of 125 nA. The capacitor roles alternate between "
              "iterations, so the comparator delay and offset cancel to first order, and the redundant digits "
              "are rebuilt exactly by the logic. One LSB is 0.488 nA.", ""]

    lines += heading(2, "Pins")
    lines += ["The pins of the block are listed in the following table.", ""]
    lines += rst_table(["pin", "direction", "function"], [
        ["VDDA, VDDD, VSS", "supply", "1.08 to 1.32 V analog and logic supplies, one ground"],
        ["IIN", "input", "photocurrent, 0 to 500 nA into the pin, from a photodiode of about 4 pF"],
        ["IREF", "input", "125 nA drawn out of the pin by the bench reference"],
        ["CLK, RST_N", "input", "1 MHz clock, active-low reset"],
        ["TRIM4..TRIM0", "input", "reference trim code, 16 in the middle, about 0.56 % of full scale a step"],
        ["DOUT9..DOUT0, VALID", "output", "code, loaded with VALID high for one cycle at the EXIT edge of every frame"]])

    lines += heading(3, "Frame timing")
    lines += ["A frame lasts 37 rising clock edges from the CLEAR edge. The states are listed in the following "
              "table, in which X and Y are the capacitor roles of iteration k.", ""]
    lines += rst_table(["state", "action", "ends at"], [
        ["CLEAR", "C1 and C2 held in reset", "next edge"],
        ["SIN", "Iin into C1 for one period, Iref into C1 for the pedestal", "next edge"],
        ["SREF", "Iref into C2, comparator armed for C2 rising over C1", "comparator event, or the fifth counted edge (code 1023)"],
        ["TV(k)", "Iref into X", "first edge after the event, then the pedestal"],
        ["VT(k)", "Iref into Y, comparator armed for Y rising over X", "comparator event"],
        ["X2(k)", "Iref into X, comparator armed for X rising over Y", "event, then TV(k+1) or EXIT"],
        ["EXIT", "DOUT loaded, VALID high", "next edge"],
        ["IDLE", "C1 and C2 held in reset", "end of frame"]])
    lines += ["A conversion ends within 36 cycles for every input, and a frame that reaches its 36th edge goes "
              "to EXIT, so every frame writes DOUT and pulses VALID.", ""]
    if frame_file is not None:
        lines += [".. figure:: plots/frame.png", "",
                  f"   One frame at 500 nA at tt_1v20_27c, trim code 16 (transistors, extracted core), from the "
                  f"power bench of {frame_source}.", ""]
    elif not any(note.startswith("the frame plot") for note in notes):
        notes.append("the frame plot, because no run of the power bench is in build/signoff")

    lines += heading(4, "Power-up and reset")
    lines += ["The bias generator comes up by slewing about 20 pF of mirror gate with the pin current, so "
              "IREFO and the bias settle to 0.5 LSB about 81 us after a 1 us ramp of VDDA and IREF at the "
              "slowest corner (row powerup_settle, bias, reference and one-shots, schematic). RST_N must therefore "
              "be held low for at least 100 us after VDDA, VDDD and IREF have reached their operating values. "
              "The first rising clock edge after its release is the CLEAR edge, and the first VALID then comes "
              "at most 36 cycles later, so the first good code is out by 140 us after the start of the supply "
              "ramp. This holds at full-scale input. At low input the first codes after power-up can be wrong "
              "for longer, because IIN, pulled down while the bias starts, is recharged by the photocurrent "
              "alone; at 10 nA the first code after this reset fails the 6 LSB bound at tt_1v20_27c and "
              "ss_1v08_0c (whole converter, extracted core, runs of the failure note on the first codes after "
              "power-up). Codes of frames that start earlier can be wrong although VALID is asserted. The "
              "powerup_time row gives the time of the first code within 6 LSB of the settled code at 480 nA "
              "at each corner.", "",
              "While RST_N is low, C1 and C2 are held in reset, the comparator sleeps and no VALID is "
              "given. A frame cut by RST_N gives no VALID, and the first frame after the release converts "
              "normally.", ""]

    lines += heading(5, "Results over corners and mismatch")
    lines += ["The corners are tt_1v20_27c, ss_1v08_0c (capacitors 1.1 times nominal) and ff_1v32_70c "
              "(0.9 times). Each transistor row is simulated with the drawn core extracted from its layout "
              "with capacitance only, the other analog blocks as written and the logic cosimulated. Every "
              "sample of a mismatch run is trimmed at 1.2 V and 27 C with its own draw.", ""]
    lines += results_section(results, missing)
    if core:
        lines += ["The drawn core has a sign-off of its own, whose row is given in the following table.", ""]
        lines += rst_table(["row", "limit", "worst", "where", "status", "run"],
                           [[name, result.limit, f"{result.worst} {result.unit}", result.where, result.status,
                             result.source] for name, result in core.items()])

    lines += heading(6, "Transfer curve, INL and DNL")
    if linearity:
        lines += ["The model takes its parameters from block benches at each corner and converts a ramp of "
                  "1024 levels. INL is taken against the end-point line through the first and last "
                  "transitions. The figures are listed in the following table.", ""]
        lines += rst_table(["corner", "trim code", "INL (LSB)", "DNL, lowest (LSB)", "DNL, highest (LSB)"],
                           [[corner, str(code), f"{inl:+.2f}", f"{low:+.2f}", f"{high:+.2f}"]
                            for corner, (code, inl, low, high) in linearity.items()])
        lines += [".. figure:: plots/linearity.png", "",
                  "   INL and DNL over the ramp (model, parameters from the model bench of the sign-off run).", ""]
    elif not parameters:
        lines += ["No run of the model bench is in build/signoff, so the ramp is not shown.", ""]
        notes.append("the INL and DNL plot, because no run of the model bench is in build/signoff")
    else:
        lines += ["The ramp on the model failed in this build, so it is not shown.", ""]

    lines += heading(7, "Code error against input")
    lines += ["The code error after the production trim, at 18 inputs from 2 to 499 nA, is shown below for "
              "each corner.", "",
              ".. figure:: plots/code_error.png", "",
              "   Code error against input (transistors, extracted core). " + " ".join(
                  f"{corner}: {run.split(' (``')[1].split('``)')[0]} {run.split(') on ')[1].split(',')[0]}."
                  for corner, run in zip(CORNER_ORDER, code_error_runs)), ""]

    lines += heading(8, "Comparator")
    comparator = [name for name in ("comp_delay", "comp_noise", "comp_noise_mismatch", "comp_delay_mismatch",
                                    "comp_trip_sigma", "comp_trip_point", "comp_bow", "comp_tail_change")
                  if name in results]
    lines += ["The comparator figures are listed in the following table. The noise is an estimate from .noise "
              "at the latch input, the buffer output, because transient simulation is noise-free.", ""]
    lines += rst_table(["row", "worst", "where", "status"],
                       [[name, f"{results[name].worst} {results[name].unit}", results[name].where,
                         results[name].status] for name in comparator] +
                       [[name, f"{result.worst} {result.unit}", result.where, result.status]
                        for name, result in core.items()])

    lines += heading(9, "Power")
    power = None
    for folder, source in result_folders("imtick"):
        log = folder / "spec" / "power" / "tt_1v20_27c" / "command.log"
        if log.is_file():
            power = (printed_figures(log), source)
            break
    if power:
        figures, source = power
        window = f"{figures.get('logic_window_us', float('nan')):g} us"
        lines += ["The power at 1.2 V, 27 C, 1 MHz and 500 nA is split by supply in the following table "
                  f"(transistors, extracted core, power bench of {source}). VDDA feeds the analog blocks and "
                  "the crossing inverters, and its figure includes the photocurrent, which the photodiode draws "
                  "from VDDA. VDDD feeds the logic, simulated on the kit's cells with the pulses of the same "
                  f"frame; its figure is the average over the frame's first {window}, which is below the "
                  "frame's average because the iterations that follow clock the digit registers more often. "
                  "The total adds that figure, so it too holds the logic of that window alone.", ""]
        lines += rst_table(["supply", "power (uW)"], [
            ["VDDA, analog, photocurrent included", f"{figures.get('analog_uw', float('nan')):.2f}"],
            [f"VDDD, logic, first {window} of the frame", f"{figures.get('logic_uw', float('nan')):.2f}"],
            ["total, with that logic figure", f"{figures.get('total_uw', float('nan')):.2f}"]])
    else:
        lines += ["No run of the power bench is in build/signoff.", ""]
        notes.append("the power table, because no run of the power bench is in build/signoff")

    lines += heading(10, "Layout")
    lines += ["The drawn core holds the steering network, the capacitor pair in a common centroid with dummies "
              "and the comparator. Its plan view is shown below.", "",
              ".. figure:: imtick_core.png", "",
              "   Plan view of imtick_core (layout/imtick_core.py, drawn by make core-gds).", ""]

    lines += heading(11, "Open items")
    lines += ["The items that the sign-off still holds open are listed in the following table.", ""]
    lines += rst_table(["item", "reason and best figure"], pending_rows())
    if notes:
        lines += ["This build of the datasheet leaves out " + "; ".join(notes) + ".", ""]

    output.write_text("\n".join(lines).rstrip("\n") + "\n")
    return notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheet.rst")
    args = parser.parse_args()
    notes = build(args.output)
    print(f"datasheet = {args.output.relative_to(ROOT)}")
    for note in notes:
        print(f"left out: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
