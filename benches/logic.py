#!/usr/bin/env python3
"""Self-checking testbench and reset test of hc_ctrl in Icarus Verilog."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from hoardcount import MeasurementError, emit, run_directory
from hoardcount.logic import read_bench_summary, read_reset_summary

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "logic" / "hc_ctrl.sv"
BENCHES = {
    "hc_ctrl_tb": [DESIGN, ROOT / "benches/logic/hc_frontend_model.sv", ROOT / "benches/logic/hc_ctrl_tb.sv"],
    "hc_ctrl_reset_tb": [DESIGN, ROOT / "benches/logic/hc_ctrl_reset_tb.sv"],
}


def check_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")
    # release 12 refuses the testbenches (return from a task)
    banner = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    found = re.search(r"Icarus Verilog version (\d+)\.", banner)
    if found is None or int(found.group(1)) < 13:
        first = banner.splitlines()[0] if banner else "no version"
        raise MeasurementError(f"Icarus Verilog 13 or later is needed first on PATH, found {first}")


def simulate(folder, top, sources):
    """Compile one testbench into the run folder and return what vvp printed."""
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise MeasurementError(f"{top} did not compile:\n{compiled.stderr[-2000:]}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"{top} stopped with status {run.returncode}:\n{run.stderr[-2000:]}")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL ") or line.startswith(f"{top}:"):
            print(line, flush=True)
    return run.stdout


def main():
    folder = run_directory().resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_icarus()
    bench = read_bench_summary(simulate(folder, "hc_ctrl_tb", BENCHES["hc_ctrl_tb"]))
    reset = read_reset_summary(simulate(folder, "hc_ctrl_reset_tb", BENCHES["hc_ctrl_reset_tb"]))

    # a wrong reset value is a failed check, an unknown bit has a row of its own
    emit("failures", bench.failures + reset.wrong_values)
    emit("reset_unknown_outputs", reset.unknown_bits)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
