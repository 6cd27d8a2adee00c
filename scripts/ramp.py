#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ramp.py  1024-level ramp on the model fitted at a corner
# ------------------------------------------------------------------------------
"""make ramp CORNER=...: the model's parameters fitted from block benches at
the corner (extracted core), the production trim on the model at 1.2 V and
27 C, then the 1024-level ramp at the corner. Prints the INL and DNL report
and writes build/model/ramp_CORNER.png. PARAMS=FILE runs on a parameter file
in place of the fit."""

import argparse
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter
import model_fit
import model_run


def fitted(corner, core, folder):
    """(parameters, trim parameters) fitted at the corner; both are also written
    beside the fit as model_corner.params and model_trim.params."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "fit.log", "w") as log:
        done = model_fit.fit_corner(corner, core, folder, log)
    model_run.write_parameters(done.parameters, folder / "model_corner.params")
    model_run.write_parameters(done.trim_parameters, folder / "model_trim.params")
    print(f"fit_cpu_s = {done.cpu:.1f}")
    return done.parameters, done.trim_parameters


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v20_27c")
    parser.add_argument("--core", type=pathlib.Path, help="extracted netlist of imtick_core in place of its schematic")
    parser.add_argument("--params", type=pathlib.Path, help="parameter file in place of the fit")
    args = parser.parse_args()
    known = converter.corners()
    if args.corner not in known:
        raise SystemExit(f"make ramp: CORNER={args.corner} is not a corner; the corners are {', '.join(known)}")

    started = time.monotonic()
    if args.params:
        parameters = trim_parameters = args.params
        source = f"parameters {args.params.name}"
    else:
        parameters, trim_parameters = fitted(known[args.corner], args.core, converter.ROOT / "build" / "ramp" / args.corner)
        source = "parameters fitted from block benches on the extracted core"
    model = model_run.Model()
    found = model_run.production_trim(model, trim_parameters)
    print(f"trim_code = {found.code}")
    currents, codes, exit_edge = model_run.ramp(model, parameters, found.code)
    result = model_run.linearity(currents, codes)
    model_run.report(result, f"{args.corner}, {source}, trim code {found.code}, {len(currents)} conversions")
    print(f"exit_edge_max = {exit_edge}")
    png = converter.ROOT / "build" / "model" / f"ramp_{args.corner}.png"
    caption = f"imtick INL and DNL on the model at {args.corner}, {source}, trim code {found.code}"
    print(f"plot = {model_run.plot(result, png, caption).relative_to(converter.ROOT)}")
    print(f"ramp_seconds = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
