import channel_run as cr
import hoardcount as hc
import numpy as np

START_S = 1e-6
TOLERANCE_V = 3e-3
RAMPS_S = (10e-6, 100e-6)
AFTER_S = 22e-6
# a falling rst_n edge puts hc_ctrl in reset early in the ramp, so the clock may run from the start
RESET = "vrst rst_n 0 pwl(0 {{vdd}} 20n {{vdd}} 22n 0 {release:g} 0 {release_edge:g} {{vdd}})\n"
CODE_FOUR = "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n"


def equilibrium_deck(header, netlist):
    body = CODE_FOUR + "ven en 0 {vdd}\nvprst prst 0 0\nvfast fast 0 0\nvq qsrc 0 0\n"
    control = "op\nlet level = v(aout)\necho \"aout_equilibrium = $&level\""
    return cr.deck("startup equilibrium", header, netlist, (0.4, 0.55), body, control)


def name_of(ramp_s):
    return f"ramp{round(ramp_s * 1e6)}us"


def ramp_deck(header, netlist, ramp_s):
    """Supply and bench sources ramp together with EN tied high; the bench holds rst_n low until the supply is in range."""
    end = START_S + ramp_s
    name = name_of(ramp_s)
    supply = f"pwl(0 0 {START_S:g} 0 {end:g} {{vdd}})"
    text = cr.deck(f"startup {name}", header, netlist, (0.4, 0.55),
                   CODE_FOUR + "ven en vdd 0\n" + RESET.format(release=end + 1e-6, release_edge=end + 1.002e-6)
                   + cr.logic_lines(clock_start=end) + "vq qsrc 0 0\n",
                   cr.transient(name, "v(aout) v(fast) v(ready) v(status0) v(status1) v(vdd) v(temperature)",
                                "10n", f"{end + AFTER_S:g}", cr.LOGIC_MAX_STEP))
    for line in ("vbench vbench 0 {vdd}", "vdd vdd 0 {vdd}"):
        if line not in text:
            raise cr.BenchError(f"the channel harness has no line '{line}' to ramp")
        text = text.replace(line, f"{line.split()[0]} {line.split()[1]} 0 {supply}")
    return text


def settle(folder, ramp_s, final):
    end = START_S + ramp_s
    name = name_of(ramp_s)
    table = hc.read_wrdata(folder / f"{name}.txt")
    time, aout = table.scale, table["v(aout)"]
    status = cr.status_flags(table)
    if any(status.values()):
        raise cr.BenchError(f"{name}: hc_ctrl reports {status}")
    error = aout - final
    outside = np.flatnonzero((np.abs(error) > TOLERANCE_V) | (time < end))
    if outside[-1] == time.size - 1:
        raise cr.BenchError(f"{name}: AOUT is still {error[-1] * 1e3:.2f} mV from its equilibrium at the end")
    settled = time[outside[-1] + 1]
    return (settled - end) * 1e6, float(table["v(temperature)"][-1]), float(table["v(vdd)"][-1])


def main():
    folder, header, netlist, supply = cr.environment()
    decks = [("equilibrium", equilibrium_deck(header, netlist))]
    decks += [(name_of(ramp_s), ramp_deck(header, netlist, ramp_s)) for ramp_s in RAMPS_S]
    logs = cr.run_parallel(folder, decks)
    final = cr.echoed(logs["equilibrium"], "aout_equilibrium")
    worst = None
    for ramp_s in RAMPS_S:
        settled, temperature, level = settle(folder, ramp_s, final)
        hc.check_corner(folder, temperature, level)
        hc.emit(f"settle_{name_of(ramp_s)}_us", settled)
        worst = settled if worst is None else max(worst, settled)
    hc.emit("settle_us", worst)


if __name__ == "__main__":
    cr.main(main)
