import channel_run as cr
import hoardcount as hc
import numpy as np

FIRST_S = 10e-6
PERIOD_S = 10e-6
PULSES = 100
CHARGE_FC = 5.0
CODE_FOUR = "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n"


def main():
    folder, header, netlist, supply = cr.environment()
    steps = [(FIRST_S + PERIOD_S * k, CHARGE_FC) for k in range(PULSES)]
    stop = FIRST_S + PERIOD_S * PULSES
    body = CODE_FOUR + "ven en 0 {vdd}\nvprst prst 0 0\nvfast fast 0 0\n" + cr.pwl_steps(steps)
    control = cr.transient("pileup", "v(aout) v(temperature) v(vdd)", "10n", f"{stop:.6g}", "200n")
    cr.run(folder, "pileup", cr.deck("pileup: 100 pulses of 5 fC at 100 kHz", header, netlist, (0.4, 0.55),
                                     body, control, reltol=1e-3))
    table = hc.read_wrdata(folder / "pileup.txt")
    time, aout = table.scale, table["v(aout)"]
    hc.check_corner(folder, float(table["v(temperature)"][0]), float(table["v(vdd)"][0]))
    before = hc.baseline(time, aout, before=FIRST_S - 0.5e-6, start=FIRST_S - 5e-6)
    after = hc.baseline(time, aout, before=stop, start=stop - 0.5e-6)
    last = hc.measure_pulse(time, aout, injection=stop - PERIOD_S, stop=stop - PERIOD_S + 3e-6,
                            baseline_start=stop - PERIOD_S - 0.5e-6)
    first = hc.measure_pulse(time, aout, injection=FIRST_S, stop=FIRST_S + 3e-6, baseline_start=FIRST_S - 0.5e-6)
    hc.emit("baseline_shift_mv", abs(after - before) * 1e3)
    hc.emit("baseline_change_mv", (after - before) * 1e3)
    hc.emit("first_peak_mv", first.amplitude * 1e3)
    hc.emit("last_peak_mv", last.amplitude * 1e3)


if __name__ == "__main__":
    cr.main(main)
