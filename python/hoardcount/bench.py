"""Checks and output shared by the bench post scripts."""

import math
import os
import re
from pathlib import Path

from .errors import MeasurementError

IDEAL_ELEMENTS = re.compile(r"^\s*[bBeEfFgGhHsSwWvViIlL]\S*\s")
TRANSISTOR = re.compile(r"^\s*[xX]\S*\s.*\bsg13_lv_(n|p)mos\b")
PROCESS_LIBRARY = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


def run_directory():
    """Folder of the current run, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def emit(name, value, digits=6):
    """Print one figure as the sign-off tool reads it."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not a finite number ({value!r})")
    print(f"{name} = {value:.{digits}g}", flush=True)


def check_corner(folder, temperature, supply):
    """Compare the temperature and supply that the deck saw with the corner asked for."""
    expected_temperature = os.environ.get("SIGNOFF_TEMP")
    expected_supply = os.environ.get("SIGNOFF_VDD")
    if expected_temperature is None or expected_supply is None:
        raise MeasurementError("SIGNOFF_TEMP or SIGNOFF_VDD is not set")
    if abs(temperature - float(expected_temperature)) > 0.01:
        raise MeasurementError(f"the deck ran at {temperature:g} C, the corner is {expected_temperature} C")
    if abs(supply - float(expected_supply)) > 1e-3:
        raise MeasurementError(f"the deck ran at {supply:g} V, the corner is {expected_supply} V")
    process = os.environ.get("SIGNOFF_PROCESS")
    deck = Path(folder) / "run.sp"
    if process and deck.exists():
        library = PROCESS_LIBRARY.get(process)
        text = deck.read_text()
        # a mismatch sample loads the kit's mismatch variant of the same corner
        if library is None or not re.search(rf"cornerMOSlv\.lib\s+{library}(_mismatch)?\b", text):
            raise MeasurementError(f"the deck does not load the {process} transistor corner")


def check_transistors(folder, cells, minimum=4):
    """Make sure that every named block is simulated as transistors with no ideal element."""
    lines = []
    for name in ("cells.spice", "run.sp"):
        netlist = Path(folder) / name
        if not netlist.exists():
            raise MeasurementError(f"{netlist} is missing, so the blocks cannot be checked")
        lines += netlist.read_text().splitlines()
    bodies = {}
    current = None
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1].lower()
            bodies[current] = []
        elif fields and fields[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            bodies[current].append(line)
    for cell in cells:
        body = bodies.get(cell.lower())
        if body is None:
            raise MeasurementError(f"block {cell} is not in the simulated netlist")
        ideal = [line for line in body if IDEAL_ELEMENTS.match(line)]
        if ideal:
            raise MeasurementError(f"block {cell} holds an ideal element: {ideal[0].strip()}")
        count = sum(1 for line in body if TRANSISTOR.match(line))
        if count < minimum:
            raise MeasurementError(f"block {cell} has {count} transistors, at least {minimum} expected")
