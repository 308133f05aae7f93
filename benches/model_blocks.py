"""Block runs on transistors that set the parameters of the chain model, and the model's own decks."""

import os
from pathlib import Path

import channel_run as cr
import hoardcount as hc


MODEL = cr.ROOT / "build" / "model" / "hc_chain.osdi"
INJECTION_F = 100e-15
STEP_S = 2e-6
FRONT_STOP_S = 8e-6
SHAPER_STOP_S = 8e-6
HOLDER_STOP_S = 34e-6
PULSE_WINDOW_S = 3e-6
PREAMP_WINDOW_S = 0.5e-6
HOLDER_STEP_S = 2e-6
HOLDER_SETTLE_STOP_S = 30e-6
HOLDER_SLEW_START_S = 30.5e-6
HOLDER_SLEW_STOP_S = 34e-6
LOW_LEVEL_V = 0.40
HIGH_LEVEL_V = 0.60
FRONT_CHARGE_FC = 5.0


def block_deck(title, header, netlist, body, stop, largest_step=10e-9):
    return f"""{title}
.include {header}
.include {netlist}
{cr.bench_text("frontend.sp")}
{body}
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran 2n {stop:g} 0 {largest_step:g}
.endc
.end
"""


def front_deck(header, netlist):
    volts = 0.01 * FRONT_CHARGE_FC
    body = cr.bench_text("model_front.sp") + f"vq qsrc 0 pwl(0 0 {STEP_S:g} 0 {STEP_S + 5e-9:g} {-volts:g})\n"
    text = block_deck("model blocks: preamplifier and CR stage, one 5 fC step", header, netlist, body, FRONT_STOP_S)
    return text.replace(".endc", "wrdata front.txt v(qsrc) v(csaout) v(crout) v(vcm) v(temperature) v(vdd)\n.endc")


def shaper_deck(header, netlist):
    body = cr.bench_text("model_shaper.sp")
    text = block_deck("model blocks: integrators, comparators and holder", header, netlist, body, SHAPER_STOP_S)
    vectors = "v(s1) v(s2) v(s3) v(in1) v(out1) v(out2) v(out3) v(vcm) v(rampl) v(ramph) v(vthl) v(vthh)"
    vectors += " v(hitl) v(hith) v(temperature) v(vdd)"
    return text.replace(".endc", f"wrdata shaper.txt {vectors}\n.endc")


def holder_deck(header, netlist):
    body = cr.bench_text("model_holder.sp")
    text = block_deck("model blocks: holder around the last integrator", header, netlist, body, HOLDER_STOP_S, 50e-9)
    return text.replace(".endc", "wrdata holder.txt v(aout) v(s4) v(temperature) v(vdd)\n.endc")


def deviation(time, values, before):
    return values - hc.baseline(time, values, before=before, start=before - 0.5e-6)


def block_parameters(folder, header, netlist):
    """Run both block decks at the corner and fit every model parameter to them."""
    cr.run_parallel(folder, [("blocks_holder", holder_deck(header, netlist)),
                             ("blocks_shaper", shaper_deck(header, netlist))])
    cr.run(folder, "blocks_front", front_deck(header, netlist))
    front = hc.read_wrdata(Path(folder) / "front.txt")
    shaper = hc.read_wrdata(Path(folder) / "shaper.txt")
    holder = hc.read_wrdata(Path(folder) / "holder.txt")
    for table in (front, shaper, holder):
        hc.check_corner(folder, float(table["v(temperature)"][0]), float(table["v(vdd)"][0]))

    # preamplifier and CR stage
    time = front.scale
    charge = -INJECTION_F * deviation(time, front["v(qsrc)"], STEP_S)
    csa = deviation(time, front["v(csaout)"], STEP_S)
    crout = deviation(time, front["v(crout)"], STEP_S)
    # Mf's current, and so its resistance, changes as a 5 fC step decays, so the preamplifier is fitted
    # over its first 0.5 us only. Mpz copies that behaviour, so the CR output is a clean CR pulse, and the
    # model's pole-zero network is set to cancel exactly.
    start = STEP_S - 0.1e-6
    preamp = hc.fit_charge_step(time, charge, csa, start, STEP_S + PREAMP_WINDOW_S)
    front_end = hc.fit_charge_step(time, charge, crout, start, STEP_S + PULSE_WINDOW_S, inverting=True)

    # integrators
    time = shaper.scale
    start, stop = STEP_S - 0.1e-6, STEP_S + PULSE_WINDOW_S
    stages = []
    for stimulus, output in (("v(s1)", "v(out1)"), ("v(s2)", "v(out2)"), ("v(s3)", "v(out3)")):
        stages.append(hc.fit_integrator(time, shaper[stimulus], deviation(time, shaper[output], STEP_S), start, stop))

    # holder: small-step settling, then the slew of a large step
    settling = hc.fit_recovery(holder.scale, holder["v(aout)"], HOLDER_STEP_S + 1e-6, HOLDER_SETTLE_STOP_S)
    slew = -hc.slope(holder.scale, holder["v(aout)"], HOLDER_SLEW_START_S, HOLDER_SLEW_STOP_S)
    if settling.amplitude <= 0 or slew <= 0:
        raise cr.BenchError("the holder does not pull AOUT back towards VBL")
    hold_rate = 1 / settling.tau

    # comparators, trip points against their threshold
    half = float(shaper["v(vdd)"][0]) / 2
    trips = {}
    for name, ramp, threshold in (("low", "v(rampl)", "v(vthl)"), ("high", "v(ramph)", "v(vthh)")):
        rise, fall = hc.trip_points(time, shaper[ramp], shaper[f"v(hit{name[0]})"], half)
        level = hc.baseline(time, shaper[threshold], before=STEP_S, start=0.5e-6)
        trips[f"{name}_rise"] = rise - level
        trips[f"{name}_fall"] = fall - level

    parameters = {
        "cinj": INJECTION_F,
        "gpa": preamp.gain,
        "tau_f": preamp.tau,
        "tau_pz": preamp.tau,
        "tau_rise": front_end.second_tau,
        "kcr": front_end.gain / preamp.gain,
        "tau_d": front_end.tau,
        "g1": stages[0].gain,
        "tau1": stages[0].tau,
        "g2": stages[1].gain,
        "tau2": stages[1].tau,
        "g3": stages[2].gain,
        "tau3": stages[2].tau,
        "hold_rate": hold_rate,
        "hold_clip": slew / hold_rate,
        **trips,
        "vhigh": float(shaper["v(vdd)"][0]),
    }
    residuals = {
        "preamp": preamp.residual_pct,
        "cr": front_end.residual_pct,
        "rc1": stages[0].residual_pct,
        "rc2": stages[1].residual_pct,
        "rc_out": stages[2].residual_pct,
    }
    return parameters, residuals


def model_line(name, nodes, parameters, **changes):
    """An instance of the chain model with the fitted parameters."""
    values = dict(parameters, **changes)
    words = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name}_m hc_chain {words}\nn{name} {nodes} {name}_m"


def model_deck(title, body, control, seed=None):
    if not MODEL.exists():
        raise cr.BenchError(f"{MODEL} is missing, run make model first")
    if seed is None:
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return f"""{title}
{body}
.options method=gear reltol=1e-4 seed={seed}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def emit_parameters(parameters, residuals):
    """Every fitted parameter as a figure, in the units the tables use."""
    hc.emit("block_preamp_mv_per_fc", parameters["gpa"] * 1e-12)
    hc.emit("block_tau_f_ns", parameters["tau_f"] * 1e9)
    hc.emit("block_tau_rise_ns", parameters["tau_rise"] * 1e9)
    hc.emit("block_cr_gain", parameters["kcr"])
    hc.emit("block_tau_d_ns", parameters["tau_d"] * 1e9)
    for index in (1, 2, 3):
        hc.emit(f"block_g{index}", parameters[f"g{index}"])
        hc.emit(f"block_tau{index}_ns", parameters[f"tau{index}"] * 1e9)
    hc.emit("block_hold_rate_per_ms", parameters["hold_rate"] * 1e-3)
    hc.emit("block_hold_clip_mv", parameters["hold_clip"] * 1e3)
    for name in ("low_rise", "low_fall", "high_rise", "high_fall"):
        hc.emit(f"block_{name}_mv", parameters[name] * 1e3)
    hc.emit("block_worst_fit_pct", max(residuals.values()))
