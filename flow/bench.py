#!/usr/bin/env python3
"""The logic's OpenROAD flow as the command bench `flow`.

Runs flow/run.sh afresh (ORFS on ihp-sg13g2, its own slow and fast corners) in $SIGNOFF_DIR/orfs,
or in build/flow outside signoff, then reads the flow's own reports of the routed logic and
prints setup_slack_ns, hold_slack_ns, route_violations, cells, area_um2 and power_mw (the higher
corner's report_power, REF at 100 MHz). With --read FOLDER it reads a finished flow's folder
without running it. It exits non-zero where the flow fails or a report or a section of one is
missing or unparsed.
"""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402

STAGE = pathlib.Path("ihp-sg13g2") / "firmlock_logic" / "base"


def figures(work):
    """the figures from a flow folder's reports and logs"""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    final = report.finish(report.read(reports / "6_finish.rpt"))
    cells, area = report.cell_usage(report.read(logs / "6_report.log"))
    violations = report.route_violations(report.read(reports / "5_route_drc.rpt"),
                                         report.read(logs / "5_2_route.log"))
    power = final["power_w"]
    missing = {"slow", "fast"} - set(power)
    if missing:
        raise report.ReportError(f"report_power: no table for corner {' '.join(sorted(missing))}")
    lines = [("setup_slack_ns", final["setup_slack_ns"]), ("hold_slack_ns", final["hold_slack_ns"]),
             ("route_violations", violations), ("cells", cells), ("area_um2", area),
             ("power_mw", 1e3 * max(power.values()))]
    lines += [(f"power_{corner}_mw", 1e3 * watts) for corner, watts in sorted(power.items())]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--read", type=pathlib.Path, help="read this flow folder without running the flow")
    args = parser.parse_args()
    if args.read:
        work = args.read.resolve()
    else:
        run = os.environ.get("SIGNOFF_DIR")
        work = pathlib.Path(run).resolve() / "orfs" if run else ROOT / "build" / "flow"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        # four threads: at eight the placement and the pin access spent nearly twice the CPU time
        # on a loaded machine, and took it from the loop's transistor runs
        env = dict(os.environ, FLOW_WORK=str(work), NUM_CORES=os.environ.get("NUM_CORES", "4"))
        with open(work.parent / "flow.log" if run else ROOT / "build" / "flow.log", "w") as log:
            done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=env,
                                  stdout=log, stderr=subprocess.STDOUT)
        if done.returncode:
            sys.exit(f"flow: the ORFS flow failed (exit {done.returncode}); see {log.name}")
    try:
        lines = figures(work)
    except report.ReportError as problem:
        sys.exit(f"flow: {problem}")
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
