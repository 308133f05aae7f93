import math
import sys
import tempfile
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

import hoardcount as hc

BLOCKS = ["hc_bias", "hc_csa", "hc_cr", "hc_rc", "hc_rc_out", "hc_holder", "hc_comparator"]
STEP_S = 2e-6
CHARGE_C = 1e-15
SUM_TOLERANCE_PCT = 1.0
TAIL_LIMIT_PCT = 1.0
INTEGRATION_TOLERANCE_PCT = 2.0
SLOPE_POINTS = 5

# contributor groups by instance path, first match wins
GROUPS = [
    ("detector", ["xdetector.*"]),
    ("mf", ["xch.xcsa.xmf*"]),
    ("mpz", ["xch.xcsa.xmpz*"]),
    ("csa", ["xch.xcsa.*"]),
    ("rd", ["xch.xcr.xrd.*"]),
    ("cr_opamp", ["xch.xcr.*"]),
    ("rc1_resistors", ["xch.xrc1.xrin.*", "xch.xrc1.xrf.*"]),
    ("rc2_rc_out_resistors", ["xch.xrc2.xrin.*", "xch.xrc2.xrf.*", "xch.xout.xrin.*", "xch.xout.xrf.*"]),
    ("other_opamps", ["xch.xrc1.*", "xch.xrc2.*", "xch.xout.*"]),
    ("holder", ["xch.xhld.*"]),
    ("bias", ["xch.xbias.*"]),
    ("comparators", ["xch.xcmpl.*", "xch.xcmph.*"]),
    ("wire_loads", ["xch.xcw_*"]),
    ("bench", ["xibias.*", "xvbl.*", "xvthl.*", "xvthh.*", "rq"]),
]

# groups that vanish only when a device model stops making noise
MUST_BE_NOISY = ["detector", "mf", "rd", "rc1_resistors", "rc2_rc_out_resistors"]

# PSP puts the part of the channel noise that is correlated with the induced gate noise on its
# gate-noise node, so igig carries channel noise too and counts with idid
CHANNEL_SOURCES = {"idid", "igig", "ididedge"}
FLICKER_SOURCES = {"flicker"}


def logged(log, name):
    _, found, rest = log.partition(f"{name} = ")
    words = rest.split()
    if not found or not words:
        raise hc.MeasurementError(f"run.log has no '{name}' line, so the deck did not finish")
    try:
        return float(words[0])
    except ValueError:
        raise hc.MeasurementError(f"run.log gives {name} as {words[0]!r}, not a number") from None


def read_noise_plot(path):
    # r3_cmc names its noise sources with spaces ("body thermal noise") and PSP names two of
    # its sources "flicker", which the raw reader's variable list cannot hold. The names are
    # made unique in a copy of the header, and the values are read as written.
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise hc.RawFileError(path, "is missing or empty, so the noise analysis did not run")
    data = path.read_bytes()
    for marker in (b"\nBinary:\n", b"\nValues:\n"):
        cut = data.find(marker)
        if cut >= 0:
            break
    else:
        raise hc.RawFileError(path, "has no 'Binary:' or 'Values:' line")
    lines = data[:cut].decode("utf-8", "replace").split("\n")

    seen = {}
    in_variables = False
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            in_variables = True
            continue
        fields = line.split("\t")
        if not in_variables or len(fields) < 4:
            continue
        name = fields[2].replace(" ", "_")
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            name = f"{name}#{seen[name]}"
        fields[2] = name
        lines[number] = "\t".join(fields)

    with tempfile.TemporaryDirectory() as folder:
        renamed = Path(folder) / path.name
        renamed.write_bytes("\n".join(lines).encode() + data[cut:])
        try:
            return hc.read_plot(renamed, "Noise Spectral Density")
        except hc.RawFileError as error:
            raise hc.RawFileError(path, error.reason) from None


def device_densities(plot):
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    listed = set(names)
    devices = {}
    for name in names:
        # a source vector is its device's vector name plus a suffix
        if any(name[:index] in listed for index, letter in enumerate(name) if letter == "_"):
            continue
        device = name[len("onoise_"):].lower()
        # inside a subcircuit a device is named type letter, instance path, own name
        parts = device.split(".")
        path = ".".join(parts[1:]) if len(parts) > 1 else device
        devices[device] = (path, name, plot[name])
    if not devices:
        raise hc.MeasurementError(f"{plot.path} holds no device densities, pts_per_summary is missing")
    return devices


def source_powers(plot, vectors):
    """Channel, flicker and other noise power densities of the given devices, from their sources."""
    kinds = {kind: np.zeros_like(plot.scale) for kind in ("channel", "flicker", "other")}
    for vector in vectors:
        total = plot[vector] ** 2
        found = 0.0
        for name in plot.names:
            if not name.startswith(vector + "_"):
                continue
            source = name[len(vector) + 1:].split("#")[0]
            if source in CHANNEL_SOURCES:
                kind = "channel"
            elif source in FLICKER_SOURCES:
                kind = "flicker"
            else:
                kind = "other"
            kinds[kind] = kinds[kind] + plot[name] ** 2
            found = found + plot[name] ** 2
        if np.max(np.abs(found - total)) > SUM_TOLERANCE_PCT / 100 * np.max(total):
            raise hc.MeasurementError(f"the noise sources of {vector} do not add up to its density")
    if not np.any(kinds["channel"] > 0):
        raise hc.MeasurementError("no channel noise source found in " + ", ".join(vectors))
    return kinds


def group_of(device, path):
    for group, patterns in GROUPS:
        if any(fnmatchcase(path, pattern) for pattern in patterns):
            return group
    raise hc.MeasurementError(f"device {device} belongs to no contributor group")


def log_slope(frequency, power):
    if np.any(power <= 0):
        raise hc.MeasurementError("the noise density is zero at a band edge")
    return float(np.polyfit(np.log(frequency), np.log(power), 1)[0])


def tail_power(frequency, density):
    power = density**2

    # above the band, to infinity
    slope = log_slope(frequency[-SLOPE_POINTS:], power[-SLOPE_POINTS:])
    if slope >= -1:
        raise hc.MeasurementError(
            f"the noise density at {frequency[-1]:g} Hz falls as f^{slope / 2:.2f}, too slowly to converge"
        )
    above = power[-1] * frequency[-1] / (-slope - 1)

    # below the band, over one decade only, because flicker noise has no lower limit and a drift
    # that slow is part of the baseline under a pulse
    slope = log_slope(frequency[:SLOPE_POINTS], power[:SLOPE_POINTS])
    exponent = slope + 1
    if abs(exponent) < 1e-9:
        below = power[0] * frequency[0] * math.log(10)
    else:
        below = power[0] * frequency[0] * (1 - 10**-exponent) / exponent
    return above + below


def main():
    folder = hc.run_directory()
    log = (folder / "run.log").read_text()
    temperature = logged(log, "bench_temperature")
    supply = logged(log, "bench_supply")
    hc.check_corner(folder, temperature, supply)
    hc.check_transistors(folder, BLOCKS)

    # gain from the 1 fC pulse
    trace = hc.read_wrdata(folder / "noise_pulse.txt", names=["v(aout)"])
    pulse = hc.measure_pulse(
        trace.scale, trace["v(aout)"], injection=STEP_S, stop=STEP_S + 3e-6, baseline_start=STEP_S - 1e-6
    )
    gain = pulse.amplitude / CHARGE_C

    # total output noise
    plot = read_noise_plot(folder / "noise_density.raw")
    frequency = plot.scale
    total = plot["onoise_spectrum"]
    noise_rms = hc.integrated_rms(frequency, total)
    if noise_rms <= 0:
        raise hc.MeasurementError("the output noise integrates to zero")
    tail_pct = 100 * tail_power(frequency, total) / noise_rms**2
    if tail_pct > TAIL_LIMIT_PCT:
        raise hc.MeasurementError(f"{tail_pct:.2f} % of the noise power lies outside the band, widen it")

    # ngspice's own integral of the same spectrum
    reference = hc.read_plot(folder / "noise_total.raw")["onoise_total"]
    integration_pct = 100 * (noise_rms / float(np.abs(reference[0])) - 1)
    if abs(integration_pct) > INTEGRATION_TOLERANCE_PCT:
        raise hc.MeasurementError(
            f"the integrated noise differs from ngspice's onoise_total by {integration_pct:+.2f} %"
        )

    # contributors
    grouped = {group: np.zeros_like(total) for group, _ in GROUPS}
    members = {group: [] for group, _ in GROUPS}
    for device, (path, vector, density) in device_densities(plot).items():
        group = group_of(device, path)
        grouped[group] += density**2
        members[group].append(vector)
    enc = hc.enc_electrons(noise_rms, gain)
    contributions = {
        group: hc.enc_electrons(hc.integrated_rms(frequency, np.sqrt(power)), gain)
        for group, power in grouped.items()
    }
    silent = [group for group in MUST_BE_NOISY if contributions[group] <= 0]
    if silent:
        raise hc.MeasurementError(f"no noise in .noise from {', '.join(silent)}")
    # mf carries the detector's current, so its channel noise is compared with the detector's shot noise
    mf_split = {
        kind: hc.enc_electrons(hc.integrated_rms(frequency, np.sqrt(power)), gain)
        for kind, power in source_powers(plot, members["mf"]).items()
    }
    sum_check_pct = 100 * (math.sqrt(sum(value**2 for value in contributions.values())) / enc - 1)
    if abs(sum_check_pct) > SUM_TOLERANCE_PCT:
        raise hc.MeasurementError(
            f"the contributor groups add up to {sum_check_pct:+.2f} % of the total noise"
        )

    # group densities in V/sqrt(Hz), for the datasheet curve
    table = np.column_stack([frequency, total, *(np.sqrt(power) for power in grouped.values())])
    header = " ".join(["frequency", "total", *grouped])
    np.savetxt(folder / "noise_groups.txt", table, fmt="%.10e", header=header, comments="")

    hc.emit("enc_e", enc)
    hc.emit("gain_1fc_mv", pulse.amplitude * 1e3)
    hc.emit("noise_rms_uv", noise_rms * 1e6)
    for group, value in contributions.items():
        hc.emit(f"enc_{group}_e", value)
    hc.emit("enc_mf_channel_e", mf_split["channel"])
    hc.emit("enc_mf_flicker_e", mf_split["flicker"])
    hc.emit("mf_channel_over_shot", (mf_split["channel"] / contributions["detector"]) ** 2)
    hc.emit("enc_sum_check_pct", sum_check_pct)
    hc.emit("noise_tail_pct", tail_pct)


if __name__ == "__main__":
    try:
        main()
    except (hc.HoardcountError, OSError, IndexError, ValueError) as error:
        print(f"noise post: {error}", file=sys.stderr)
        sys.exit(1)
