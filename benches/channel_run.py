"""Deck assembly and ngspice runs for the channel command benches."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import hoardcount as hc

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "logic" / "hc_ctrl_cosim.vvp"
# ngspice lowercases the whole .model line, sim_args included, so d_cosim loads a copy of the .vvp placed in
# the run folder under a lower-case name, and a clone path with capitals still works
LOGIC_IMAGE = "hc_ctrl_cosim.vvp"
BLOCKS = ["hc_bias", "hc_csa", "hc_cr", "hc_rc", "hc_rc_out", "hc_holder", "hc_comparator"]
COUNT_BITS = 16
# The clock reaches hc_ctrl alone, so it is a digital source. An analog clock behind a bridge gave the logic
# the same edges, but its two breakpoints every 25 ns doubled the CPU time of a channel run.
CLOCK_PERIOD_S = 50e-9
CLOCK_EDGE_S = 1e-9
# largest time step of a run with the logic in the loop, which bounds how far the logic can run ahead
# of a step that ngspice rejects. With 10 and 20 ns the quiet wake-up's reversal at the PRST fall reached
# 3.9 and 6.3 ns, so the cap stays at the 5 ns that the reversal check allows.
LOGIC_MAX_STEP = "5n"
# hc_ctrl status bits, msb first as the wrapper's output vector carries them
STATUS_BITS = ("no_bias", "timed_out")


class BenchError(Exception):
    """A run that failed or a result that cannot be decided."""


def environment():
    folder = hc.run_directory()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    supply = float(os.environ["SIGNOFF_VDD"])
    return folder, header, netlist, supply


def channel_subckt():
    """The hc_channel subcircuit alone, without the leaf includes that a plain deck uses."""
    text = (ROOT / "ip" / "hc_channel.sp").read_text()
    match = re.search(r"^\.subckt hc_channel\b.*?^\.ends\b[^\n]*$", text, re.S | re.M | re.I)
    if match is None:
        raise BenchError("ip/hc_channel.sp has no hc_channel subcircuit")
    return match.group(0)


def bench_text(name):
    return (ROOT / "benches" / "tb" / name).read_text()


def logic_lines(clock_start=0.0):
    """hc_ctrl in d_cosim, from the .vvp that make logic builds and run_parallel copies into the run folder,
    with a 20 MHz bench clock whose rising edges reach the logic 1.1 ns after clock_start and every 50 ns
    from there."""
    if not VVP.exists():
        raise BenchError(f"{VVP} is missing, run make logic first")
    status = [f"status{k}" for k in range(len(STATUS_BITS) - 1, -1, -1)]
    outputs = status + ["fast", "prst", "ready"] + [f"count{k}" for k in range(COUNT_BITS - 1, -1, -1)]
    digital = " ".join(f"d_{name}" for name in outputs)
    analog = " ".join(outputs)
    # d_osc rises where its phase passes 180 degrees, so the clock starts low and rises 1 ns after
    # clock_start, then the bridge-like delay of 100 ps
    first_rise = (clock_start + CLOCK_EDGE_S) % CLOCK_PERIOD_S
    phase = (180.0 - 360.0 * first_rise / CLOCK_PERIOD_S) % 360.0
    return f"""
actrl_in [rst_n en biasok quiet hitl hith]
+ [d_rst_n d_en d_biasok d_quiet d_hitl d_hith] hc_ctrl_in
actrl [d_clk d_rst_n d_en d_biasok d_quiet d_hitl d_hith] [{digital}] hc_ctrl_cosim
actrl_out [{digital}] [{analog}] hc_ctrl_out
.model hc_ctrl_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p
.model hc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["{LOGIC_IMAGE}"] delay=1n
.model hc_ctrl_out dac_bridge out_low=0 out_high={{vdd}} t_rise=2n t_fall=2n
aclk clock_control d_clk hc_clock
vclock_control clock_control 0 0.5
.model hc_clock d_osc cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase={phase:.6f}
+ rise_delay=100p fall_delay=100p
"""


def deck(title, header, netlist, thresholds, body, control, reltol=1e-4, klu=False, method="gear"):
    """A channel deck. A bench that judges counts or a shift of many mV may pass reltol=1e-3, which runs
    a third faster and moved the baseline of a 20-pulse train by 0.02 mV against 1e-4 at tt. klu selects
    the KLU solver, which must not be used for .noise.

    The long trains without the logic (pileup, leakage step) integrate by the trapezoidal rule. With
    gear at reltol 1e-3 they stopped with 'timestep too small' at IN shortly after a hit at slow_cold
    and fast_cold; the trapezoidal runs went through, at a third of the CPU time, and gave the same
    baseline shift and an undershoot 0.26 mV apart at tt.

    The header comes after the bench's own defaults, because the last .param wins and a corner or a
    sweep sets its parameters (detector_leak, for one) in the header.

    Every node gets 1 TOhm to ground (rshunt), under 1 pA at any node of the channel against the
    detector's 4 nA. Without it the pileup train stopped with 'timestep too small' at IN or the
    detector diode about 1 us after its first hit at tt and fast_cold, once the preamplifier had its
    precharge capacitor on IN.
    """
    low, high = thresholds
    solver = "klu " if klu else ""
    return f"""{title}
.include {netlist}
{channel_subckt()}
{bench_text("frontend.sp")}
.param vthl={low} vthh={high}
{bench_text("channel.sp")}
.include {header}
.options {solver}method={method} reltol={reltol:g} rshunt=1e12
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


def transient(name, vectors, step, stop, max_step):
    """Control lines of a transient that writes the given vectors to name.txt."""
    # only the written vectors are saved; with every node kept, the longest run held 0.5 GB
    return (f"save {vectors}\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step} {stop} 0 {max_step}\nwrdata {name}.txt {vectors}")


def run(folder, name, text):
    """Run one deck in its own ngspice process and return its log."""
    return run_parallel(folder, [(name, text)])[name]


def run_parallel(folder, decks):
    """Run several decks at once, one single-threaded ngspice process each, and return their logs."""
    if any(f'sim_args=["{LOGIC_IMAGE}"]' in text for _, text in decks):
        shutil.copyfile(VVP, Path(folder) / LOGIC_IMAGE)
    started = []
    for name, text in decks:
        path = Path(folder) / f"{name}.sp"
        log = Path(folder) / f"{name}.log"
        path.write_text(text)
        output = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        started.append((name, log, output, process))
    logs = {}
    failures = []
    for name, log, output, process in started:
        code = process.wait()
        output.close()
        content = log.read_text()
        if code != 0:
            failures.append(f"ngspice exited {code} on {name}, see {log}")
        try:
            checked = without_small_reversals(content)
        except BenchError as error:
            failures.append(f"{name}: {error}, see {log}")
            checked = content
        for marker in ("Error", "Fatal", "aborted", "Timestep too small", "mismatched"):
            if marker.lower() in checked.lower():
                failures.append(f"ngspice reported '{marker}' on {name}, see {log}")
                break
        logs[name] = content
    if failures:
        raise BenchError("; ".join(failures))
    return logs


REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$", re.M)
REVERSAL_LIMIT_S = 5e-9


def without_small_reversals(log):
    """The log less the Icarus shim's reports of an ngspice step that went back behind the logic.

    The shim reports every step that ngspice rejects after the logic has passed its start by more
    than one tick (1 ps here), then waits until ngspice catches up, so the run goes on. An input
    edge inside the rejected span reaches the logic late by at most the span. hc_ctrl samples its
    inputs on a 50 ns clock or through capture flops whose result is synchronised, and the raw QUIET
    path to FAST moves by the same few ns against a settling time constant of 1.2 us. The decks with
    the logic cap the step at LOGIC_MAX_STEP, which bounds the span; a span over 5 ns, a tenth of the
    clock period, fails the run.
    """
    largest = 0.0
    for ahead, behind in REVERSAL.findall(log):
        largest = max(largest, float(ahead) - float(behind))
    if largest > REVERSAL_LIMIT_S:
        raise BenchError(f"the logic ran {largest * 1e9:.2f} ns ahead of a rejected ngspice step")
    return REVERSAL.sub("", log)


def echoed(log, name):
    """A value that the deck echoed as 'name = value'."""
    match = re.search(rf"^{re.escape(name)} = (\S+)", log, re.M)
    if match is None:
        raise BenchError(f"the run did not echo {name}")
    return float(match.group(1))


def pwl_steps(steps, edge=5e-9):
    """Falling voltage steps of 10 mV per fC, one per (time, charge) pair, as a PWL source."""
    points = ["0 0"]
    level = 0.0
    for time, charge in sorted(steps):
        points.append(f"{time:.9g} {level:.6g}")
        level -= 0.01 * charge
        points.append(f"{time + edge:.9g} {level:.6g}")
    lines = []
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[k:k + 6]))
    return "vq qsrc 0 pwl(\n" + "\n".join(lines) + ")"


def count_value(table, index=-1):
    half = table["v(vdd)"][index] / 2
    value = 0
    for bit in range(COUNT_BITS):
        if table[f"v(count{bit})"][index] > half:
            value += 1 << bit
    return value


def status_flags(table, index=-1):
    """hc_ctrl's status bits by name, from a table that holds v(status0) and v(status1)."""
    half = table["v(vdd)"][index] / 2
    flags = {}
    for bit, name in enumerate(reversed(STATUS_BITS)):
        flags[name] = bool(table[f"v(status{bit})"][index] > half)
    return flags


def main(body):
    """Run a bench body, turning every failure into a message and a non-zero exit."""
    try:
        body()
    except (BenchError, hc.HoardcountError, OSError, KeyError, ValueError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
