import sys

import channel_run as cr
import hoardcount as hc

FIRST_S = 10e-6
PERIOD_S = 10e-6
PULSES = 100
CHARGE_FC = 5.0
CODE_FOUR = "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n"


def main():
    pulses = int(sys.argv[1]) if len(sys.argv) > 1 else PULSES
    if pulses < 1:
        raise cr.BenchError(f"the train needs at least one pulse, not {pulses}")
    folder, header, netlist, supply = cr.environment()
    injections = [FIRST_S + PERIOD_S * k for k in range(pulses)]
    stop = FIRST_S + PERIOD_S * pulses
    body = CODE_FOUR + "ven en 0 {vdd}\nvprst prst 0 0\nvfast fast 0 0\n"
    body += cr.pwl_steps([(time, CHARGE_FC) for time in injections])
    control = cr.transient("pileup", "v(aout) v(temperature) v(vdd)", "10n", f"{stop:.6g}", "200n")
    title = f"pileup: {pulses} pulses of {CHARGE_FC:g} fC every {PERIOD_S * 1e6:g} us"
    cr.run(folder, "pileup", cr.deck(title, header, netlist, (0.4, 0.55), body, control, reltol=1e-3,
                                     method="trap"))
    table = hc.read_wrdata(folder / "pileup.txt")
    time, aout = table.scale, table["v(aout)"]
    hc.check_corner(folder, float(table["v(temperature)"][0]), float(table["v(vdd)"][0]))

    # baseline shift and pulse heights
    before = hc.baseline(time, aout, before=FIRST_S - 0.5e-6, start=FIRST_S - 5e-6)
    after = hc.baseline(time, aout, before=stop, start=stop - 0.5e-6)
    last = hc.measure_pulse(time, aout, injection=stop - PERIOD_S, stop=stop - PERIOD_S + 3e-6,
                            baseline_start=stop - PERIOD_S - 0.5e-6)
    first = hc.measure_pulse(time, aout, injection=FIRST_S, stop=FIRST_S + 3e-6, baseline_start=FIRST_S - 0.5e-6)
    hc.emit("baseline_shift_mv", abs(after - before) * 1e3)
    hc.emit("baseline_change_mv", (after - before) * 1e3)
    hc.emit("first_peak_mv", first.amplitude * 1e3)
    hc.emit("last_peak_mv", last.amplitude * 1e3)

    # outside the pulses means from each pulse's peak to the next injection, and from the last peak to the
    # end of the run, so the dip 1.5 to 1.8 us after an injection counts and the pulse's own rise never does
    single = hc.undershoot(time, aout, before, injections[:1], FIRST_S + PERIOD_S)
    lowest = hc.undershoot(time, aout, before, injections, stop)
    hc.emit("undershoot_mv", single.depth * 1e3)
    hc.emit("undershoot_pct", 100 * single.depth / first.amplitude)
    hc.emit("undershoot_at_us", (single.time - FIRST_S) * 1e6)
    hc.emit("lowest_baseline_mv", lowest.depth * 1e3)
    hc.emit("lowest_baseline_at_us", (lowest.time - FIRST_S) * 1e6)


if __name__ == "__main__":
    cr.main(main)
