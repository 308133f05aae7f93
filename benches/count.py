import channel_run as cr
import hoardcount as hc
import numpy as np

VBL = 0.30
GUARD_V = 0.004
CALIBRATION_S = (4e-6, 24e-6)
SPACING_S = 6e-6
CODE_FOUR = "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n"
SAVED = "v(aout) v(ready) v(vdd) v(fast) v(prst) v(quiet) v(hitl) v(hith) v(status0) v(status1) " + " ".join(
    f"v(count{k})" for k in range(cr.COUNT_BITS))


def calibrate(folder, header, netlist, supply):
    """Peak against charge at this corner, so that each hit can be placed against a threshold."""
    body = CODE_FOUR + "ven en 0 {vdd}\nvprst prst 0 0\nvfast fast 0 0\n"
    body += cr.pwl_steps([(CALIBRATION_S[0], 2.0), (CALIBRATION_S[1], 8.0)])
    control = cr.transient("calibration", "v(aout)", "5n", "28u", "20n")
    cr.run(folder, "calibration", cr.deck("count calibration", header, netlist, (0.4, 0.55), body, control,
                                          reltol=1e-3))
    table = hc.read_wrdata(folder / "calibration.txt")
    time, aout = table.scale, table["v(aout)"]
    peaks = [hc.measure_pulse(time, aout, injection=t, stop=t + 3e-6, baseline_start=t - 2e-6)
             for t in CALIBRATION_S]
    slope = (peaks[1].amplitude - peaks[0].amplitude) / 6.0
    offset = peaks[0].amplitude - 2.0 * slope
    baseline = peaks[0].baseline
    return baseline, slope, offset


def charge_for(level, calibration):
    baseline, slope, offset = calibration
    return (level - baseline - offset) / slope


def case_deck(header, netlist, name, thresholds, settling, hits, calibration, stop):
    """One wake-up from power-down with the logic, then hits at absolute peak levels."""
    steps = [(time, charge_for(level, calibration)) for time, level in settling + hits]
    body = CODE_FOUR + "vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})\nven en 0 pwl(0 0 1u 0 1.002u {vdd})\n"
    body += cr.logic_lines() + cr.pwl_steps(steps)
    control = cr.transient(name, SAVED, "5n", stop, cr.LOGIC_MAX_STEP)
    return cr.deck(f"count {name}", header, netlist, thresholds, body, control, reltol=1e-3)


def judge(folder, name, thresholds, settling, hits):
    table = hc.read_wrdata(folder / f"{name}.txt")
    time = table.scale
    ready = table["v(ready)"] > table["v(vdd)"] / 2
    if not ready.any():
        raise cr.BenchError(f"{name}: ready never rose")
    ready_time = time[np.argmax(ready)]
    status = cr.status_flags(table)
    if any(status.values()):
        raise cr.BenchError(f"{name}: hc_ctrl reports {status}")
    low, high = thresholds
    expected = 0
    for injection, level in settling:
        if injection + 1e-6 > ready_time:
            raise cr.BenchError(f"{name}: the settling hit at {injection * 1e6:g} us is not clear of ready")
    for injection, level in hits:
        if injection < ready_time + 1e-6:
            raise cr.BenchError(f"{name}: the hit at {injection * 1e6:g} us is not clear of ready")
        window = (time >= injection) & (time <= injection + 2e-6)
        peak = float(np.max(table["v(aout)"][window]))
        if min(abs(peak - low), abs(peak - high)) < GUARD_V:
            raise cr.BenchError(f"{name}: the hit at {injection * 1e6:g} us peaks within the guard band")
        expected += int(low < peak < high)
    counted = cr.count_value(table)
    return counted, expected, ready_time


def main():
    folder, header, netlist, supply = cr.environment()
    calibration = calibrate(folder, header, netlist, supply)
    hc.emit("calibration_gain_mv_per_fc", calibration[1] * 1e3)

    low, high = 0.40, 0.55
    settling = [(3.0e-6, 0.475), (5.5e-6, 0.475)]
    levels = [low - 0.04, 0.475, high + 0.06, low + 0.03, low - 0.03, high - 0.03, high + 0.03,
              low + 0.05, 0.70, high - 0.04, 0.475]
    hits = [(22e-6 + SPACING_S * k, level) for k, level in enumerate(levels)]
    high_b = VBL + 0.42
    # the grazing hits above VTHH come first, before the train walks the slow loop's baseline down
    levels_b = [high_b + 0.012, high_b + 0.02, high_b - 0.02, 0.60, high_b + 0.03]
    hits_b = [(16e-6 + SPACING_S * k, level) for k, level in enumerate(levels_b)]
    cr.run_parallel(folder, [
        ("window", case_deck(header, netlist, "window", (low, high), settling, hits, calibration,
                             f"{(hits[-1][0] + 2e-6) * 1e6:g}u")),
        ("graze", case_deck(header, netlist, "graze", (low, high_b), [], hits_b, calibration,
                            f"{(hits_b[-1][0] + 2e-6) * 1e6:g}u")),
    ])
    counted_a, expected_a, ready_a = judge(folder, "window", (low, high), settling, hits)
    counted_b, expected_b, ready_b = judge(folder, "graze", (low, high_b), [], hits_b)

    hc.emit("counted_window", counted_a)
    hc.emit("expected_window", expected_a)
    hc.emit("counted_graze", counted_b)
    hc.emit("expected_graze", expected_b)
    hc.emit("ready_us", (ready_a - 1e-6) * 1e6)
    hc.emit("count_errors", abs(counted_a - expected_a) + abs(counted_b - expected_b))


if __name__ == "__main__":
    cr.main(main)
