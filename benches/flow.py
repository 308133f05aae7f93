#!/usr/bin/env python3
"""hc_ctrl through the stock OpenROAD flow, with the routed database timed at the slow and fast corners."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
DESIGN = Path("results/ihp-sg13g2/hc_ctrl/base")


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        figures[name] = float(value)
    return figures


def route_violations(out):
    # the router's last count must agree with its report, which is empty when the count is 0
    log = out / "logs/ihp-sg13g2/hc_ctrl/base/5_2_route.log"
    report = out / "reports/ihp-sg13g2/hc_ctrl/base/5_route_drc.rpt"
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise ValueError(f"no violation count in {log}")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))
    if listed != int(counts[-1]):
        raise ValueError(f"{report} lists {listed} violations, the router counted {counts[-1]}")
    return int(counts[-1])


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]) / "flow"
    out = out.resolve()

    start = time.time()
    before = os.times()
    run = subprocess.run([str(ROOT / "flow/run_flow.sh"), str(out)], cwd=ROOT)
    after = os.times()
    wall = time.time() - start
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    print(f"flow run took {wall:.0f} s of wall time and {cpu:.0f} s of CPU time", file=sys.stderr)
    if run.returncode != 0:
        print(f"run_flow.sh failed with status {run.returncode}, logs in {out}", file=sys.stderr)
        return 1

    try:
        timing = {corner: read_figures(out / f"timing/{corner}.figures") for corner in CORNERS}
        area = read_figures(out / "timing/area.figures")
        violations = route_violations(out)
        electrical = {}
        for corner in CORNERS:
            for name in ("setup_slack_ns", "hold_slack_ns", "register_setup_slack_ns"):
                # OpenSTA reports an infinite slack where no path is constrained
                if not math.isfinite(timing[corner][name]) or abs(timing[corner][name]) > 1e3:
                    raise ValueError(f"{name} at {corner} is {timing[corner][name]}, so no path was timed")
            if timing[corner]["check_setup_lines"] != 0:
                raise ValueError(f"check_setup found unconstrained or looped timing at {corner}, "
                                 f"see {out / f'timing/{corner}.check'}")
            text = (out / f"timing/{corner}.electrical").read_text()
            electrical[corner] = text.count("VIOLATED")
        setup = min(timing[corner]["setup_slack_ns"] for corner in CORNERS)
        hold = min(timing[corner]["hold_slack_ns"] for corner in CORNERS)
        figures = {
            "setup_slack_ns": setup,
            "hold_slack_ns": hold,
            "route_violations": violations,
            "area_um2": area["area_um2"],
            "die_area_um2": area["die_area_um2"],
            "cells": area["cells"],
            "electrical_violations": max(electrical.values()),
        }
        for corner in CORNERS:
            figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
            figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
            figures[f"register_setup_slack_{corner}_ns"] = timing[corner]["register_setup_slack_ns"]
    except (OSError, KeyError, ValueError) as error:
        print(f"flow figures unreadable: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
