#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_reset_test.py  reset test of the control logic in Icarus
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parents[2]
RTL       = ["rtl/imtick_control.sv"]
TESTBENCH = "rtl/tests/imtick_control_reset_tb.sv"


def read_count(text):
    """Unknown outputs from the testbench log. The log must show that the
    outputs started unknown, and must end with its own count."""
    lines = [line.strip() for line in text.strip().splitlines()]
    before = [re.fullmatch(r"unknown_before_reset = (\d+)", line) for line in lines]
    before = [match for match in before if match]
    if len(before) != 1:
        raise ValueError("no single line unknown_before_reset = N")
    if int(before[0].group(1)) == 0:
        raise ValueError("no output was unknown before reset, so the test shows nothing")
    match = re.fullmatch(r"unknown_outputs = (\d+)", lines[-1]) if lines else None
    if match is None:
        raise ValueError("the log does not end with unknown_outputs = N")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="Run the reset test of imtick_control in Icarus Verilog.")
    parser.add_argument("--build", help="work folder (default: $SIGNOFF_DIR, else build/logic/reset-test)")
    parser.add_argument("--rtl", nargs="+", default=RTL, help="sources of imtick_control, from the project root")
    args = parser.parse_args()

    build = pathlib.Path(args.build or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/reset-test").resolve()
    build.mkdir(parents=True, exist_ok=True)
    image = build / "imtick_control_reset_tb.vvp"

    # Compile
    sources = [str(ROOT / source) for source in args.rtl + [TESTBENCH]]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        print("reset test did not compile", file=sys.stderr)
        return 1

    # Run
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
    (build / "imtick_control_reset_tb.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        print(f"reset test did not finish (exit {run.returncode})", file=sys.stderr)
        return 1
    try:
        read_count(run.stdout)
    except ValueError as error:
        print(f"reset test log not read: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
