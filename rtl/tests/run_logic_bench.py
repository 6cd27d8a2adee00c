#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_logic_bench.py  control logic testbench around the model
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parents[2]
SOURCES   = ["rtl/imtick_control.sv", "model/imtick_model.sv", "rtl/tests/imtick_wake_checks.sv",
             "rtl/tests/imtick_logic_tb.sv"]
PARAMS    = "tests/cases/model_typical.params"
PLACES    = ["SREF"] + [f"X2({k})" for k in range(8)]


def read_failures(text):
    """Failed checks from the testbench log, which must hold the sweep, a
    coverage line for every place and end with its own count."""
    lines = [line.strip() for line in text.strip().splitlines()]
    if not any(re.fullmatch(r"sweep: \d+ frames from 0 to 500 nA in steps of [\d.]+ nA", line) for line in lines):
        raise ValueError("no sweep line")
    for place in PLACES:
        pattern = rf"coverage {re.escape(place)}\s+\d+\s+\d+\s+\d+\s+\d+"
        if not any(re.fullmatch(pattern, line) for line in lines):
            raise ValueError(f"no coverage line for {place}")
    match = re.fullmatch(r"failures = (\d+)", lines[-1]) if lines else None
    if match is None:
        raise ValueError("the log does not end with failures = N")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="Run the control logic testbench around the real-number model in Icarus Verilog.")
    parser.add_argument("--build", help="work folder (default: $SIGNOFF_DIR, else build/logic/bench)")
    parser.add_argument("--rtl", default=SOURCES[0], help="control logic source, from the project root")
    parser.add_argument("--params", default=PARAMS, help="model parameter file, from the project root")
    parser.add_argument("--sweep-step", type=float, help="input step of the sweep (A)")
    args = parser.parse_args()

    build = pathlib.Path(args.build or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/bench").resolve()
    build.mkdir(parents=True, exist_ok=True)
    image = build / "imtick_logic_tb.vvp"

    # Compile
    sources = [str(ROOT / source) for source in [args.rtl] + SOURCES[1:]]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        print("logic testbench did not compile", file=sys.stderr)
        return 1

    # Run
    command = ["vvp", "-n", str(image), f"+params={ROOT / args.params}"]
    if args.sweep_step:
        command.append(f"+sweep_step={args.sweep_step:g}")
    run = subprocess.run(command, capture_output=True, text=True, cwd=build)
    (build / "imtick_logic_tb.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        print(f"logic testbench did not finish (exit {run.returncode})", file=sys.stderr)
        return 1
    try:
        read_failures(run.stdout)
    except ValueError as error:
        print(f"logic testbench log not read: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
