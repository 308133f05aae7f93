import channel_run as cr
import hoardcount as hc
import numpy as np

STEP_S = 10e-6
EDGE_S = 10e-9
ADDED_A = 4e-9
STOP_S = 610e-6
MAX_STEP = "1u"
TOLERANCE_V = 3e-3
CODE_FOUR = "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n"
SAVED = "v(aout) v(temperature) v(vdd)"


def slow_mode(added):
    """Active, reset released, holder in its slow mode, no hits, with extra leakage drawn from IN."""
    return CODE_FOUR + "ven en 0 {vdd}\nvprst prst 0 0\nvfast fast 0 0\nvq qsrc 0 0\n" + f"ileak in 0 {added}\n"


def equilibrium_deck(header, netlist):
    control = "op\nlet level = v(aout)\necho \"aout_equilibrium = $&level\""
    return cr.deck("leakage step: slow-loop equilibrium with the added leakage", header, netlist, (0.4, 0.55),
                   slow_mode(f"{ADDED_A:g}"), control)


def step_deck(header, netlist):
    added = f"pwl(0 0 {STEP_S:g} 0 {STEP_S + EDGE_S:g} {ADDED_A:g})"
    control = cr.transient("step", SAVED, "10n", f"{STOP_S:g}", MAX_STEP)
    return cr.deck("leakage step: detector leakage raised by 4 nA", header, netlist, (0.4, 0.55),
                   slow_mode(added), control, reltol=1e-3, method="trap")


def main():
    folder, header, netlist, _ = cr.environment()
    logs = cr.run_parallel(folder, [("equilibrium", equilibrium_deck(header, netlist)),
                                    ("step", step_deck(header, netlist))])
    # an operating point that failed falls back to a transient one, which is no equilibrium
    for name, log in logs.items():
        if "transient op" in log.lower():
            raise cr.BenchError(f"the operating point of {name} converged only through a transient")
    final = cr.echoed(logs["equilibrium"], "aout_equilibrium")

    table = hc.read_wrdata(folder / "step.txt")
    time, aout = table.scale, table["v(aout)"]
    hc.check_corner(folder, float(table["v(temperature)"][0]), float(table["v(vdd)"][0]))
    if time[-1] < STOP_S * (1 - 1e-9):
        raise cr.BenchError(f"the run ended at {time[-1] * 1e6:.3g} us, before {STOP_S * 1e6:.3g} us")
    before = hc.baseline(time, aout, before=STEP_S, start=STEP_S - 5e-6)
    after = time >= STEP_S
    error = aout[after] - final
    largest = error[np.argmax(np.abs(error))]
    hc.emit("aout_before_v", before)
    hc.emit("aout_equilibrium_v", final)
    hc.emit("equilibrium_shift_mv", (final - before) * 1e3)
    hc.emit("excursion_mv", largest * 1e3)

    try:
        restore = hc.settling_time(time, aout, final, TOLERANCE_V, STEP_S)
    except hc.MeasurementError as error:
        raise cr.BenchError(f"AOUT is not back within {TOLERANCE_V * 1e3:g} mV of its equilibrium after the "
                            f"leakage step: {error}") from None
    hc.emit("restore_us", restore * 1e6)


if __name__ == "__main__":
    cr.main(main)
