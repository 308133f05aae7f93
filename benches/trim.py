#!/usr/bin/env python3
"""Trim search of the low and high threshold comparators for one mismatch sample."""

import os
import re
import subprocess
import sys
from pathlib import Path

THRESHOLDS = {"low": 0.40, "high": 0.55}
CODES = range(8)
LSB = 0.0025

# ramp shapes (start, slow start, end, slow time) relative to a centre,
# at 2 mV/us over the slow part
FULL = (-0.040, -0.030, 0.025, 27.5e-6)
NARROW = (-0.014, -0.004, 0.004, 4e-6)
STEP = "200n"

DECK = """\
trim search of the low and high threshold comparators
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en 0 {vdd}

* bias current for each comparator from a bench pmos mirror
iref pg 0 10u
xpr pg pg vref vref sg13_lv_pmos w=20u l=2u ng=2
cpg pg vref 100f
xpsl ibl pg vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xpsh ibh pg vdd vdd sg13_lv_pmos w=10u l=2u ng=1

* trim code, shared by both comparators
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 {vdd}

{comparators}
* abstol and trtol keep the gear method from stalling with 'timestep too small' at the regenerative switching
.options method=gear reltol=1e-4 abstol=1e-11 trtol=1
.control
set num_threads=1
save {saves}
{runs}
.endc
.end
"""

COMPARATOR = """\
* {name} threshold comparator
vth_{name} nsrc_{name} 0 {level}
rth_{name} nsrc_{name} inn_{name} 10k
vin_{name} psrc_{name} 0 pwl(0 {start} 1u {slow} {stop} {end})
rin_{name} psrc_{name} inp_{name} 10k
x{name} vdd 0 inp_{name} inn_{name} ib{tag} en t0 t1 t2 out_{name} hc_comparator
cl_{name} out_{name} 0 10f
"""

MEASURE = """\
let trip_{name} = 9.99
meas tran trip_{name} find v(inp_{name}) when v(out_{name})=vmid rise=1
"""

REPORT = """\
if trip_{name} eq 9.99
  echo "missing trip {name} code {code}"
else
  echo "trip_{name}_{code} = $&trip_{name}"
end
"""

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


def ramp(shape):
    """PWL times and offsets of one ramp."""
    return [(0.0, shape[0]), (1e-6, shape[1]), (1e-6 + shape[3], shape[2])]


def code_lines(code, vdd):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return [f"alter vt{bit} dc = {vdd * value}" for bit, value in enumerate(bits)]


def run_lines(shape):
    measures = "".join(MEASURE.format(name=name) for name in THRESHOLDS)
    stop = 1e-6 + shape[3]
    return [f"tran 20n {stop:.4g} 0 {STEP}", "let vmid = v(vdd)[0]/2", measures]


def full_window(name, level):
    points = " ".join(f"{t:.4g} {level + offset:.4f}" for t, offset in ramp(FULL))
    return f"alter @vin_{name}[pwl] = [ {points} ]"


def narrow_window(name, code):
    lines = [f"let centre = $base_{name} + ({code - 4})*{LSB}"]
    points = []
    for index, (t, offset) in enumerate(ramp(NARROW)):
        lines.append(f"let level{index} = centre + ({offset})")
        points.append(f"{t:.4g} $&level{index}")
    lines.append(f"alter @vin_{name}[pwl] = [ {' '.join(points)} ]")
    return lines


def comparator_text(name, level):
    """One comparator with its threshold and input ramp over the full window."""
    (_, start), (_, slow), (stop, end) = ramp(FULL)
    return COMPARATOR.format(name=name, level=level, tag=name[0], start=level + start,
                             slow=level + slow, stop=stop, end=level + end)


SAVES = " ".join(["v(vdd)"] + [f"v(inp_{n}) v(out_{n})" for n in THRESHOLDS])


def build_deck(header, netlist, vdd):
    comparators = [comparator_text(name, level) for name, level in THRESHOLDS.items()]
    saves = SAVES

    # code 4 over the full window gives the centre for the other codes
    runs = code_lines(4, vdd) + run_lines(FULL)
    for name, level in THRESHOLDS.items():
        runs.append(REPORT.format(name=name, code=4))
        runs += [f"set base_{name} = {level}", f"if trip_{name} ne 9.99",
                 f"  set base_{name} = $&trip_{name}", "end"]

    # narrow window first, full window again when either comparator missed
    missed = " or ".join(f"trip_{name} eq 9.99" for name in THRESHOLDS)
    for code in CODES:
        if code == 4:
            continue
        runs.append("")
        runs += code_lines(code, vdd)
        for name in THRESHOLDS:
            runs += narrow_window(name, code)
        runs += run_lines(NARROW)
        runs.append(f"if {missed}")
        runs.append(f"  echo \"full window at code {code}\"")
        retry = [full_window(name, level) for name, level in THRESHOLDS.items()]
        retry += run_lines(FULL)
        runs += ["  " + line for block in retry for line in block.splitlines()]
        runs.append("end")
        runs += [REPORT.format(name=name, code=code) for name in THRESHOLDS]

    return DECK.format(header=header, netlist=netlist, vdd=vdd,
                       comparators="\n".join(comparators), saves=saves,
                       runs="\n".join(runs))


def parse_trips(log):
    trips = {name: {} for name in THRESHOLDS}
    pattern = re.compile(r"^trip_(low|high)_(\d) = (\S+)$", re.M)
    for name, code, value in pattern.findall(log):
        trips[name][int(code)] = float(value)
    return trips


def pick_code(trips, level):
    """Code whose trip is nearest level, and its error in mV."""
    best = min(sorted(trips), key=lambda code: abs(trips[code] - level))
    return best, 1000 * (trips[best] - level)


def check_deck(header, netlist, vdd, codes, temperatures):
    """Trip points at other temperatures with the codes chosen at the corner's own."""
    comparators = []
    for name, level in THRESHOLDS.items():
        # each comparator keeps its own code here, so the shared code sources are replaced
        comparators.append(comparator_text(name, level).replace(" t0 t1 t2 ", f" {name}0 {name}1 {name}2 "))
        bits = [(codes[name] >> bit) & 1 for bit in range(3)]
        comparators += [f"vt{name}{bit} {name}{bit} 0 {vdd * value}" for bit, value in enumerate(bits)]
    saves = SAVES
    runs = []
    for temperature in temperatures:
        runs += [f"set temp = {temperature}"] + run_lines(FULL)
        for name in THRESHOLDS:
            runs += [f"if trip_{name} eq 9.99",
                     f"  echo \"missing trip {name} at {temperature}\"",
                     "else",
                     f"  echo \"trip_{name}_at_{temperature} = $&trip_{name}\"",
                     "end"]
    text = DECK.format(header=header, netlist=netlist, vdd=vdd,
                       comparators="\n".join(comparators), saves=saves, runs="\n".join(runs))
    return text.replace("vt0 t0 0 0\nvt1 t1 0 0\nvt2 t2 0 {vdd}\n".format(vdd=vdd), "")


def run_deck(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode}, see {name}.log")
    errors = [line for line in log.splitlines()
              if re.search(r"error|too small|aborted", line, re.I)
              and "measure" not in line.lower()]
    if errors:
        raise RuntimeError("ngspice reported: " + errors[0])
    return log


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"

    # ngspice reads .spiceinit from its working folder
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    try:
        log = run_deck(workdir, "trim", build_deck(header, netlist, vdd))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1

    trips = parse_trips(log)
    codes = {}
    for name, level in THRESHOLDS.items():
        missing = [code for code in CODES if code not in trips[name]]
        if missing:
            print(f"no {name} trip point at codes {missing}", file=sys.stderr)
            return 1
        best, error_mv = pick_code(trips[name], level)
        codes[name] = best
        print(f"code_{name} = {best}")
        print(f"threshold_{name}_mv = {error_mv:.4f}")

    # the codes stay as trimmed while the temperature moves
    temperatures = [value for value in sys.argv[1:] if value.lstrip("-").isdigit()]
    if not temperatures:
        return 0
    try:
        log = run_deck(workdir, "check", check_deck(header, netlist, vdd, codes, temperatures))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    for name, level in THRESHOLDS.items():
        for temperature in temperatures:
            found = re.search(rf"^trip_{name}_at_{re.escape(temperature)} = (\S+)$", log, re.M)
            if found is None:
                print(f"no {name} trip point at {temperature} C with code {codes[name]}", file=sys.stderr)
                return 1
            label = temperature.replace("-", "minus")
            print(f"threshold_{name}_{label}c_mv = {1000 * (float(found.group(1)) - level):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
