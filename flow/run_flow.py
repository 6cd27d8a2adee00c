#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py  control logic through the stock ORFS flow
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "flow/config.mk"
DESIGN  = "ihp-sg13g2/imtick_control/base"
CORNERS = ("slow", "fast")
DERATE  = "imtick timing derate: early 0.95 late 1.05"
CORES   = 2


def number(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} is not a finite number: {value!r}")
    return value


def read_results(work):
    """Worst setup and hold slack over both corners and the route violations,
    from the flow's own logs and reports. Anything missing or unread raises."""
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    final_log = (logs / "6_report.log").read_text()
    finish = json.loads((logs / "6_report.json").read_text())
    route = json.loads((logs / "5_2_route.json").read_text())
    drc_report = (reports / "5_route_drc.rpt").read_text()

    # The final timing must have seen both corners and the derate
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", final_log, re.M):
            raise ValueError(f"the final report read no Liberty for corner {corner}")
    if DERATE not in final_log:
        raise ValueError("the final report did not apply the derate")

    setup = number(finish, "finish__timing__setup__ws")
    hold = number(finish, "finish__timing__hold__ws")

    # The router's count and its report must agree
    violations = number(route, "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise ValueError(f"route violations are not a count: {violations}")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != violations:
        raise ValueError(f"the router counted {int(violations)} violations and its report lists {listed}")
    return setup, hold, int(violations)


def main():
    parser = argparse.ArgumentParser(description="Take imtick_control through ORFS on ihp-sg13g2.")
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()

    if args.work:
        work = pathlib.Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build/flow"

    if not args.reports_only:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
            print("FLOW_HOME does not hold the ORFS flow", file=sys.stderr)
            return 1

        # A fresh folder, so that no report of an earlier run is read. Only an
        # empty folder or an earlier flow folder is removed.
        if work.is_dir() and any(work.iterdir()) and not (work / "flow.log").is_file():
            print(f"{work} holds files of no flow run; give an empty or new folder", file=sys.stderr)
            return 1
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        log = work / "flow.log"
        command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                   f"NUM_CORES={CORES}", "finish"]
        with log.open("w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            sys.stdout.write("".join(log.read_text().splitlines(keepends=True)[-40:]))
            print(f"the flow stopped (exit {done.returncode}); its log is {log}", file=sys.stderr)
            return 1

    try:
        setup, hold, violations = read_results(work)
    except (OSError, ValueError) as error:
        print(f"flow reports not read: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
