import os
import sys

import channel_run as cr
import hoardcount as hc
import model_blocks as mb
import numpy as np

CHARGE_FC = 5.0
VBL_V = 0.3
NOISE_STEP_S = 2e-6
NOISE_SAMPLE_S = 5e-9

# count loss: a 100 kHz Poisson train, the low threshold at half the 5 fC peak
TRAIN_HITS = 400
TRAIN_RATE_HZ = 100e3
TRAIN_FIRST_S = 10e-6
HIGH_OVER_PEAK = 1.5

# threshold scan: the same pulses on one model instance per threshold, each with its own noise source.
# The holder's undershoot shifts the baseline over the first pulses, so those are not counted.
SCAN_THRESHOLDS = 21
SCAN_SPAN_SIGMA = 3.5
SCAN_PULSES = 130
SCAN_SKIPPED = 10
SCAN_PERIOD_S = 5e-6
SCAN_WINDOW_S = 2e-6

SEED = 20261222
MODEL_NODES = "q noise vbl vthl vthh aout hitl hith"


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or SEED)


def transistor_noise(folder, header, netlist):
    """Output noise of the transistor chain from .noise, and its ENC against the 1 fC gain, as the noise bench does."""
    body = ("ven en 0 {vdd}\nvprst prst 0 0\nvfast fast 0 0\n"
            "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n"
            f"vq qsrc 0 dc 0 ac 1 pwl(0 0 {NOISE_STEP_S:g} 0 {NOISE_STEP_S + 5e-9:g} -10m)")
    # noise runs ahead of the save, because ngspice aborts a noise analysis after a save
    control = ("set wr_singlescale\nset wr_vecnames\n"
               "noise v(aout) vq dec 20 10 1g\nsetplot noise1\nwrdata model_noise.txt onoise_spectrum\n"
               "save v(aout) v(temperature) v(vdd)\ntran 5n 5u 0 5n\n"
               "wrdata model_noise_pulse.txt v(aout) v(temperature) v(vdd)")
    cr.run(folder, "model_noise", cr.deck("model: output noise of the transistor chain", header, netlist,
                                           (0.40, 0.55), body, control))
    spectrum = hc.read_wrdata(folder / "model_noise.txt")
    pulse = hc.read_wrdata(folder / "model_noise_pulse.txt")
    hc.check_corner(folder, float(pulse["v(temperature)"][0]), float(pulse["v(vdd)"][0]))
    rms = hc.integrated_rms(spectrum.scale, spectrum["onoise_spectrum"])
    one = hc.measure_pulse(pulse.scale, pulse["v(aout)"], injection=NOISE_STEP_S, stop=NOISE_STEP_S + 3e-6,
                           baseline_start=NOISE_STEP_S - 1e-6)
    return rms, hc.enc_electrons(rms, one.amplitude / 1e-15)


def steps_source(name, node, times, charge_fc):
    return cr.pwl_steps([(time, charge_fc) for time in times]).replace("vq qsrc", f"v{name} {node}", 1)


def scan_times():
    # the steps sit half a noise sample off the noise source's breakpoints; on the same instant
    # ngspice stopped with "timestep too small" at slow_hot
    return SCAN_PERIOD_S * (1 + np.arange(SCAN_PULSES)) + NOISE_SAMPLE_S / 2


def model_response(folder, parameters):
    """Noiseless 5 fC peak of the model, its output per volt at the noise input, and the peaks of the scan train."""
    train = scan_times()
    stop = train[-1] + SCAN_PERIOD_S
    body = "\n".join([
        steps_source("q", "q", [2e-6], CHARGE_FC),
        steps_source("qtrain", "qtrain", train, CHARGE_FC),
        "vnoise noise 0 dc 0 ac 1\nvquiet quiet 0 0",
        f"vbl vbl 0 {VBL_V}\nvthl vthl 0 0.9\nvthh vthh 0 1.0",
        mb.model_line("chain", MODEL_NODES, parameters),
        mb.model_line("train", "qtrain quiet vbl vthl vthh atrain ltrain htrain", parameters),
    ])
    control = ("ac dec 20 10 1g\nlet transfer = mag(v(aout))\nwrdata model_ac.txt transfer\n"
               f"tran 1n {stop:.9g} 0 5n\nwrdata model_pulse.txt v(aout) v(atrain)")
    cr.run(folder, "model_response", mb.model_deck("model: peak and noise transfer of the chain model", body, control))
    ac = hc.read_wrdata(folder / "model_ac.txt")
    table = hc.read_wrdata(folder / "model_pulse.txt")
    single = hc.measure_pulse(table.scale, table["v(aout)"], injection=2e-6, stop=5e-6, baseline_start=1.5e-6)
    peaks = np.array([hc.peak(table.scale, table["v(atrain)"], start=time, stop=time + SCAN_WINDOW_S)[0]
                      for time in train[SCAN_SKIPPED:]])
    return single.amplitude, ac.scale, ac["transfer"], peaks


def count_loss(folder, parameters, peak, rate=TRAIN_RATE_HZ, name="model_train"):
    generator = np.random.default_rng(seed())
    times = TRAIN_FIRST_S + np.cumsum(generator.exponential(1 / rate, TRAIN_HITS))
    times -= times[0] - TRAIN_FIRST_S
    stop = times[-1] + 20e-6
    low, high = VBL_V + peak / 2, VBL_V + HIGH_OVER_PEAK * peak
    body = "\n".join([
        steps_source("q", "q", times, CHARGE_FC),
        "vnoise noise 0 0",
        f"vbl vbl 0 {VBL_V}\nvthl vthl 0 {low:.6g}\nvthh vthh 0 {high:.6g}",
        mb.model_line("chain", MODEL_NODES, parameters),
    ])
    control = f"tran 10n {stop:.9g} 0 20n\nwrdata {name}.txt v(hitl) v(hith)"
    title = f"model: {rate / 1e3:g} kHz Poisson train of 5 fC hits"
    cr.run(folder, name, mb.model_deck(title, body, control))
    table = hc.read_wrdata(folder / f"{name}.txt")
    counted = hc.count_window_hits(table.scale, table["v(hitl)"], table["v(hith)"], parameters["vhigh"] / 2)
    return hc.lost_percent(times.size, counted), counted, times.size


def threshold_scan(folder, parameters, level, sigma_source, sigma_expected):
    times = scan_times()
    stop = times[-1] + SCAN_PERIOD_S
    centre = level - parameters["low_rise"]
    thresholds = centre + sigma_expected * np.linspace(-SCAN_SPAN_SIGMA, SCAN_SPAN_SIGMA, SCAN_THRESHOLDS)
    lines = [steps_source("q", "q", times, CHARGE_FC), f"vbl vbl 0 {VBL_V}\nvthh vthh 0 1.0"]
    for k, threshold in enumerate(thresholds):
        lines.append(f"vn{k} noise{k} 0 dc 0 trrandom(2 {NOISE_SAMPLE_S:g} 0 {sigma_source:.6g} 0)")
        lines.append(f"vthl{k} vthl{k} 0 {threshold:.9g}")
        lines.append(mb.model_line(f"scan{k}", f"q noise{k} vbl vthl{k} vthh aout{k} hitl{k} hith{k}", parameters))
    outputs = " ".join(f"v(hitl{k})" for k in range(SCAN_THRESHOLDS))
    control = f"tran {NOISE_SAMPLE_S:g} {stop:.9g} 0 {NOISE_SAMPLE_S:g}\nwrdata model_scan.txt {outputs}"
    cr.run(folder, "model_scan", mb.model_deck("model: threshold scan with the noise source on", "\n".join(lines),
                                               control, seed=seed()))
    table = hc.read_wrdata(folder / "model_scan.txt")
    fractions = [hc.counted_fraction(table.scale, table[f"v(hitl{k})"], times[SCAN_SKIPPED:], SCAN_WINDOW_S,
                                     parameters["vhigh"] / 2)
                 for k in range(SCAN_THRESHOLDS)]
    np.savetxt(folder / "model_scan_counts.txt", np.column_stack([thresholds, fractions]), fmt="%.10e",
               header="threshold fraction", comments="")
    return hc.fit_scurve(thresholds, fractions, "falling"), fractions


def rate_sweep(rates):
    """Count loss of the Poisson train at each rate, without the noise runs and the scan."""
    folder, header, netlist, _ = cr.environment()
    parameters, residuals = mb.block_parameters(folder, header, netlist)
    peak = model_response(folder, parameters)[0]
    for rate in rates:
        label = f"{rate / 1e3:g}khz"
        lost, counted, _ = count_loss(folder, parameters, peak, rate, f"model_train_{label}")
        hc.emit(f"lost_pct_{label}", lost)
        hc.emit(f"counted_{label}", counted)
    hc.emit("injected", TRAIN_HITS)
    hc.emit("model_gain_mv_per_fc", peak / (CHARGE_FC * 1e-15) * 1e-12)
    mb.emit_parameters(parameters, residuals)


def main():
    # rates in Hz as arguments run the count-loss sweep alone
    rates = [float(word) for word in sys.argv[1:]]
    if rates:
        rate_sweep(rates)
        return

    folder, header, netlist, _ = cr.environment()
    parameters, residuals = mb.block_parameters(folder, header, netlist)
    noise_rms, noise_enc = transistor_noise(folder, header, netlist)
    peak, frequency, transfer, train_peaks = model_response(folder, parameters)
    gain = peak / (CHARGE_FC * 1e-15)
    sigma_source = hc.noise_sigma(noise_rms, frequency, transfer, NOISE_SAMPLE_S)

    lost, counted, injected = count_loss(folder, parameters, peak)
    fit, fractions = threshold_scan(folder, parameters, float(np.mean(train_peaks)), sigma_source, noise_rms)
    scan_enc = hc.enc_electrons(fit.sigma, gain)

    hc.emit("lost_pct", lost)
    hc.emit("counted", counted)
    hc.emit("injected", injected)
    hc.emit("scan_enc_e", scan_enc)
    hc.emit("noise_enc_e", noise_enc)
    hc.emit("scan_enc_error_pct", 100 * abs(scan_enc - noise_enc) / noise_enc)
    hc.emit("scan_sigma_mv", fit.sigma * 1e3)
    hc.emit("scan_sigma_error_mv", fit.sigma_error * 1e3)
    hc.emit("noise_rms_mv", noise_rms * 1e3)
    hc.emit("scan_peak_spread_mv", float(np.ptp(train_peaks)) * 1e3)
    hc.emit("model_gain_mv_per_fc", gain * 1e-12)
    hc.emit("noise_source_mv", sigma_source * 1e3)
    mb.emit_parameters(parameters, residuals)


if __name__ == "__main__":
    cr.main(main)
