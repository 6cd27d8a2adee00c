#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_rtl_test.py  builds and runs the control logic testbench
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ["rtl/imtick_control.sv", "rtl/tests/imtick_wake_checks.sv", "rtl/tests/imtick_control_tb.sv"]


def main():
    parser = argparse.ArgumentParser(description="Run the imtick_control testbench in Icarus Verilog.")
    parser.add_argument("--build", default="build/logic/rtl-test", help="output folder, from the project root")
    args = parser.parse_args()

    build = ROOT / args.build
    build.mkdir(parents=True, exist_ok=True)
    image = build / "imtick_control_tb.vvp"
    log = build / "imtick_control_tb.log"

    # Compile
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        print("failures = compile error")
        return 1

    # Run
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
    log.write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)

    # The last line must be the testbench's own count
    lines = run.stdout.strip().splitlines()
    match = re.fullmatch(r"failures = (\d+)", lines[-1].strip()) if lines else None
    if run.returncode != 0 or match is None:
        print(f"simulation did not finish (exit {run.returncode})")
        return 1
    return 1 if int(match.group(1)) > 0 else 0


if __name__ == "__main__":
    sys.exit(main())
