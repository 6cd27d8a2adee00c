# ------------------------------------------------------------------------------
# model_bench.py  model figures from the fit at a corner
# ------------------------------------------------------------------------------
"""The real-number model with the parameters that model_fit measures at the
run's corner: the 1024-level ramp after the model's production trim, the error
budget at 480 nA share by share, and the model's codes beside the transistor
codes of the accuracy bench."""

import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter
import model_fit
import model_run
import trim

BUDGET_CURRENT = 480e-9
WINDOW_POINTS = 16
MID_LEVEL = 0.2                 # held level at which the budget's ideal comparator takes its delay

# ------------------------------------------------------------ budget shares
# Each share switches on the fitted values of its keys over the ideal model.
SHARE_KEYS = {
    "comparator": ("comp_delay_0", "comp_delay_1", "comp_offset_0", "comp_offset_1", "comp_delay_slope",
                   *(f"bow_step_{point}" for point in range(model_fit.BOW_POINTS)),
                   *(f"rearm_step_{point}" for point in range(model_fit.REARM_POINTS))),
    "injection": ("inj_iin", "inj_iref", "reset_level"),
    "output_resistance": ("iin_gain", "iin_slope", "iref_slope"),
    "leakage": ("leak", "leak_slope", "held_leak", "ramp_leak"),
    "capacitor_ratio": ("c1", "c2"),
}


def iref_table(parameters):
    return [parameters[f"iref_{code}"] for code in range(model_fit.TRIM_CODES)]


def with_table(parameters, table):
    return dict(parameters, **{f"iref_{code}": float(table[code]) for code in range(model_fit.TRIM_CODES)})


def ideal(parameters, trim_parameters):
    """The fitted model with every error source off: equal capacitors, equal
    comparator delays and no offset, slope, bow, injection, leakage or branch
    slope, and an Iref table at the fitted mean step that gives 125 nA at code
    16. Pulse widths and the logic delay keep their fitted values."""
    base = model_run.ideal_parameters()
    table = numpy.array(iref_table(trim_parameters))
    step = (table[-1] - table[0]) / (len(table) - 1)
    base = with_table(base, converter.IREF + step * (numpy.arange(model_fit.TRIM_CODES) - 16))
    delay = numpy.mean([parameters[f"comp_delay_{direction}"] for direction in (0, 1)]) \
        + parameters["comp_delay_slope"] * MID_LEVEL
    capacitance = (parameters["c1"] + parameters["c2"]) / 2
    base.update(c1=capacitance, c2=capacitance, comp_delay_0=delay, comp_delay_1=delay,
                oneshot_width=parameters["oneshot_width"], pedestal_width=parameters["pedestal_width"],
                logic_delay=parameters["logic_delay"],
                **{f"bow_level_{point}": parameters[f"bow_level_{point}"] for point in range(model_fit.BOW_POINTS)},
                **{f"rearm_level_{point}": parameters[f"rearm_level_{point}"]
                   for point in range(model_fit.REARM_POINTS)})
    return base


def window_errors(model, parameters, code, current=BUDGET_CURRENT):
    """Errors at WINDOW_POINTS inputs spread evenly over one LSB around current."""
    offsets = (numpy.arange(WINDOW_POINTS) + 0.5) / WINDOW_POINTS - 0.5
    inputs = current + offsets * converter.IREF / 256
    return numpy.array([result.error for result in model.run(parameters, [(one, code) for one in inputs])])


def gain_trimmed(model, parameters, code=16, passes=2):
    """The parameters with their Iref table scaled so that the mean error over
    one LSB at the trim current is zero at code: a trim without steps, which
    removes every gain error and leaves the rest."""
    target = converter.ideal_code(trim.TRIM_CURRENT)
    for _ in range(passes):
        mean = target + float(numpy.mean(window_errors(model, parameters, code, trim.TRIM_CURRENT)))
        parameters = with_table(parameters, numpy.array(iref_table(parameters)) * mean / target)
    return parameters


def budget(model, parameters, trim_parameters, code):
    """{share: LSB} at 480 nA, each the mean error over one LSB of input with
    that effect on less the same mean of the ideal model, so that quantisation
    drops out. Every effect but the trim step and the drift is taken after a
    trim without steps; the trim step is the production trim of the fitted
    table against that, and the drift the corner's table at the code that the
    trim chose. The quantisation share is the ideal model's error of greatest
    size over that LSB."""
    base = ideal(parameters, trim_parameters)
    errors = window_errors(model, gain_trimmed(model, base), 16)
    reference = float(numpy.mean(errors))
    shares = {"quantization": float(errors[numpy.argmax(numpy.abs(errors))])}
    trimmed = with_table(base, iref_table(trim_parameters))
    chosen = model_run.production_trim(model, trimmed).code
    step = float(numpy.mean(window_errors(model, trimmed, chosen)))
    shares["trim_step"] = step - reference
    shares["drift"] = float(numpy.mean(window_errors(model, with_table(base, iref_table(parameters)), chosen))) - step
    for share, keys in SHARE_KEYS.items():
        switched = gain_trimmed(model, dict(base, **{key: parameters[key] for key in keys}))
        shares[share] = float(numpy.mean(window_errors(model, switched, 16))) - reference
    return shares


# ------------------------------------------------------------------- runs
def fit_here(folder, header, netlist, vdd, temp, log):
    folder = pathlib.Path(folder) / "fit"
    print(f"fitting the model at {vdd:g} V and {temp:g} C in {folder}", file=log, flush=True)
    return model_fit.fit(folder, header, netlist, vdd, temp, log)


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def ramp_bench(folder, header, netlist, vdd, temp, log):
    """The model command bench: fit, production trim on the model at 1.2 V and
    27 C, the ramp at the corner, and the budget shares."""
    done = fit_here(folder, header, netlist, vdd, temp, log)
    model_fit.report(done.parameters, prefix="param_")
    # kept for the datasheet's INL and DNL plot
    model_run.write_parameters(done.parameters, pathlib.Path(folder) / "model_corner.params")
    model_run.write_parameters(done.trim_parameters, pathlib.Path(folder) / "model_trim.params")
    model = model_run.Model("verilator", build=pathlib.Path(folder) / "model", jobs=1)
    found = model_run.production_trim(model, done.trim_parameters)
    currents, codes, exit_edge = model_run.ramp(model, done.parameters, found.code)
    result = model_run.linearity(currents, codes)
    report(trim_code=found.code, trim_estimate=found.estimate, trim_clamped=int(found.clamped),
           inl_lsb=float(numpy.max(numpy.abs(result.inl))), inl_best_fit_lsb=float(numpy.max(numpy.abs(
               result.inl_best_fit))), dnl_min_lsb=float(numpy.min(result.dnl)),
           dnl_max_lsb=float(numpy.max(result.dnl)), missing_codes=int(numpy.count_nonzero(result.dnl <= -1 + 1e-9)),
           ramp_conversions=len(currents), ramp_exit_edge_max=exit_edge)
    shares = budget(model, done.parameters, done.trim_parameters, found.code)
    full = window_errors(model, done.parameters, found.code)
    report(**{f"share_{name}_lsb": value for name, value in shares.items()},
           error_480n_lsb=float(numpy.mean(full)), error_480n_worst_lsb=float(full[numpy.argmax(numpy.abs(full))]),
           fit_cpu_s=done.cpu)
    return done


def sample_run():
    """A mismatch sample has a seed in SIGNOFF_SEED; the nominal run has none."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def worst_difference(model_codes, transistor_codes):
    """The model code less the transistor code of greatest size, and its index."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ValueError(f"{len(model_codes)} model codes for {len(transistor_codes)} transistor codes")
    return converter.worst([float(model - transistor) for model, transistor in zip(model_codes, transistor_codes)])


def agreement(folder, header, netlist, vdd, temp, log, conversions):
    """The model at the inputs and trim code of transistor conversions; returns
    the model's codes."""
    done = fit_here(folder, header, netlist, vdd, temp, log)
    model = model_run.Model("icarus", build=pathlib.Path(folder) / "model")
    results = model.run(done.parameters, [(one.current, one.trim) for one in conversions])
    return [result.code for result in results], done

