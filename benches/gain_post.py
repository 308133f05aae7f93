import sys

import numpy as np

import hoardcount as hc

CHARGES_FC = [0.5, 1.0, 2.0, 5.0, 7.5, 10.0]
STEPS_S = [10e-6 + 20e-6 * k for k in range(6)]
BLOCKS = ["hc_bias", "hc_csa", "hc_cr", "hc_rc", "hc_rc_out", "hc_holder", "hc_comparator"]


def read_trace(folder):
    trace = hc.read_wrdata(folder / "gain_aout.txt", names=["v(aout)"])
    return trace.scale, trace["v(aout)"]


def measure_pulses(time, aout):
    return [hc.measure_pulse(time, aout, injection=step, stop=step + 3e-6, baseline_start=step - 2e-6)
            for step in STEPS_S]


def fit_peaks(pulses):
    return hc.fit_linearity(np.array(CHARGES_FC), np.array([pulse.amplitude * 1e3 for pulse in pulses]))


def main():
    folder = hc.run_directory()
    log = (folder / "run.log").read_text()
    temperature = float(log.split("bench_temperature = ")[1].split()[0])
    supply = float(log.split("bench_supply = ")[1].split()[0])
    hc.check_corner(folder, temperature, supply)
    hc.check_transistors(folder, BLOCKS)

    time, aout = read_trace(folder)
    pulses = measure_pulses(time, aout)
    five = pulses[CHARGES_FC.index(5.0)]
    hc.emit("peaking_ns", five.peaking_time * 1e9)
    hc.emit("peak_5fc_mv", five.amplitude * 1e3)
    fit = fit_peaks(pulses)
    hc.emit("gain_mv_per_fc", fit.gain)
    hc.emit("nonlinearity_pct", fit.nonlinearity_percent)
    hc.emit("baseline_v", float(np.mean(aout[time < 9e-6])))


if __name__ == "__main__":
    try:
        main()
    except (hc.HoardcountError, OSError, IndexError, ValueError) as error:
        print(f"gain post: {error}", file=sys.stderr)
        sys.exit(1)
