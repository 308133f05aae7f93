import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow_cold", "fast_hot"]
CURRENTS_NA = [0, 1, 4, 10]
REFERENCE_NA = 4
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)
POINT = re.compile(r"(?P<corner>\w+?)_detector_leak_(?P<amperes>[-+.0-9eE]+)")
LEAK_PARAMETER = re.compile(r"^\.param detector_leak=(\S+)\s*$", re.M | re.I)

# logs that hold each bench's figures, and the file whose last detector_leak is the one simulated
BENCHES = {
    "gain": (["run.log", "post.log"], "run.sp"),
    "undershoot": (["command.log"], "header.spice"),
    "wakeup_quiet": (["command.log"], "header.spice"),
}

FIGURES = [
    ("gain (mV/fC)", "gain", "gain_mv_per_fc", "{:.2f}"),
    ("gain change from 4 nA (%)", "gain", "gain_change_pct", "{:+.2f}"),
    ("nonlinearity, 0.5 to 10 fC (%)", "gain", "nonlinearity_pct", "{:.2f}"),
    ("peaking time at 5 fC (ns)", "gain", "peaking_ns", "{:.0f}"),
    ("peak of the isolated pulse (mV)", "undershoot", "first_peak_mv", "{:.1f}"),
    ("undershoot after it (mV)", "undershoot", "undershoot_mv", "{:.2f}"),
    ("undershoot (% of the peak)", "undershoot", "undershoot_pct", "{:.1f}"),
    ("wake-up (us)", "wakeup_quiet", "wake_us", "{:.2f}"),
    ("error at 10 us (mV)", "wakeup_quiet", "error_10us_mv", "{:+.2f}"),
    ("settling level above the slow loop's (mV)", "wakeup_quiet", "mode_shift_mv", "{:+.2f}"),
    ("Mf source-drain voltage (mV)", "wakeup_quiet", "mf_vsd_mv", "{:.1f}"),
]


class RecordError(Exception):
    pass


def read_point(folder, logs):
    """Figures of one run, or the last line that its logs hold when it gave none."""
    figures = {}
    text = ""
    for name in logs:
        path = folder / name
        if not path.exists():
            raise RecordError(f"{path} is missing")
        text = path.read_text()
        figures |= {key: float(value) for key, value in FIGURE.findall(text)}
    lines = [line for line in text.splitlines() if line.strip()]
    return figures, lines[-1] if lines else "the run wrote nothing"


def simulated_leak(folder, deck):
    path = folder / deck
    if not path.exists():
        raise RecordError(f"{path} is missing")
    values = LEAK_PARAMETER.findall(path.read_text())
    if not values:
        raise RecordError(f"{path} sets no detector_leak")
    return float(values[-1])


def read_runs(runs):
    results = {}
    newest = 0.0
    for bench, (logs, deck) in BENCHES.items():
        folders = sorted(runs.glob(f"*/spec/{bench}"))
        if len(folders) != 1:
            raise RecordError(f"{runs} holds {len(folders)} run folders of {bench} where one is needed, run make leakage")
        folder = folders[0]
        for point in sorted(folder.iterdir()):
            match = POINT.fullmatch(point.name)
            if match is None:
                raise RecordError(f"{point} is not a run of one corner at one detector leakage")
            amperes = float(match["amperes"])
            if abs(simulated_leak(point, deck) - amperes) > 1e-15:
                raise RecordError(f"{point} did not simulate the leakage in its name")
            key = (bench, match["corner"], round(amperes * 1e9, 3))
            results[key] = read_point(point, logs)
            newest = max(newest, max((point / log).stat().st_mtime for log in logs))
    for bench in BENCHES:
        for corner in CORNERS:
            for current in CURRENTS_NA:
                if (bench, corner, current) not in results:
                    raise RecordError(f"no run of {bench} at {corner} and {current} nA in {runs}")
    return results, datetime.date.fromtimestamp(newest)


def derived(results):
    """The gain at each leakage against the gain at 4 nA, where both runs gave one."""
    for corner in CORNERS:
        reference = results[("gain", corner, REFERENCE_NA)][0].get("gain_mv_per_fc")
        for current in CURRENTS_NA:
            figures = results[("gain", corner, current)][0]
            if reference and "gain_mv_per_fc" in figures:
                figures["gain_change_pct"] = 100 * (figures["gain_mv_per_fc"] / reference - 1)


def table(results, corner):
    rows = ["| figure | " + " | ".join(f"{current} nA" for current in CURRENTS_NA) + " |",
            "|---" * (len(CURRENTS_NA) + 1) + "|"]
    for title, bench, name, style in FIGURES:
        cells = []
        for current in CURRENTS_NA:
            figures = results[(bench, corner, current)][0]
            cells.append(style.format(figures[name]) if name in figures else "failed")
        rows.append(f"| {title} | " + " | ".join(cells) + " |")
    return rows


def across_corners(results, bench, name, current, style):
    words = []
    for corner in CORNERS:
        value = results[(bench, corner, current)][0].get(name)
        words.append(f"unknown at {corner}" if value is None else f"{style.format(value)} at {corner}")
    return ", ".join(words[:-1]) + " and " + words[-1]


def gain_spread(results):
    words = []
    for corner in CORNERS:
        values = [results[("gain", corner, current)][0].get("gain_change_pct") for current in CURRENTS_NA]
        words.append(f"an unknown amount at {corner}" if None in values
                     else f"{max(values) - min(values):.2f} % at {corner}")
    return ", ".join(words[:-1]) + " and " + words[-1]


def findings(results):
    low, high = CURRENTS_NA[0], CURRENTS_NA[-1]
    text = (f"From {low} to {high} nA the gain moves by {gain_spread(results)}. "
            f"The undershoot after the isolated pulse is "
            f"{across_corners(results, 'undershoot', 'undershoot_mv', low, '{:.1f} mV')} at {low} nA, and "
            f"{across_corners(results, 'undershoot', 'undershoot_mv', high, '{:.1f} mV')} at {high} nA. "
            f"The source-drain voltage of Mf is "
            f"{across_corners(results, 'wakeup_quiet', 'mf_vsd_mv', low, '{:.1f} mV')} at {low} nA, and "
            f"{across_corners(results, 'wakeup_quiet', 'mf_vsd_mv', high, '{:.1f} mV')} at {high} nA.")
    wakes = [results[("wakeup_quiet", corner, current)][0].get("wake_us") for corner in CORNERS for current in CURRENTS_NA]
    if None not in wakes:
        text += f" Every quiet wake-up of the sweep is within 3 mV of its equilibrium {max(wakes):.2f} us after the enable edge or earlier."
    return text


def write(results, runs, day):
    failures = sorted(f"{bench} at {corner} and {current:g} nA: {reason}"
                      for (bench, corner, current), (figures, reason) in results.items()
                      if not any(name in figures for _, one, name, _ in FIGURES if one == bench))
    text = [
        "# Detector leakage from 0 to 10 nA",
        "",
        f"Generated by `doc/leakage.py` from the runs of `make leakage` in {runs.relative_to(ROOT)}, "
        f"made on {day.isoformat()}. Do not edit by hand.",
        "",
        "The detector's leakage current is supplied through the preamplifier's feedback transistors Mf, so it sets "
        "their operating point and their resistance across Cf. Mpz copies Mf, and the copied current reaches the CR "
        "stage as a DC offset that the baseline holder removes. The specification's benches run with 4 nA, which "
        "the bench detector (tb_detector) draws through a reverse-biased diode. Its leakage is the bench parameter "
        "detector_leak, set here with `--at`.",
        "",
        "`make leakage` runs three benches of sweeps/hoardcount_sweeps.toml at tt, slow_cold and fast_hot, with "
        "hc_holder and hc_rc_out extracted from their layouts: gain (the sign-off's gain bench), undershoot (the "
        "pileup bench with one 5 fC pulse after 10 us of quiet) and wakeup_quiet (the quiet wake-up from "
        "power-down with hc_ctrl, judged against the slow loop's equilibrium at the same leakage). The "
        "source-drain voltage of Mf and the settling mode's level are read at the operating points of that bench. "
        "slow_hot and fast_cold are not part of the sweep.",
        "",
    ]
    for corner in CORNERS:
        text += [f"## {corner}", "", *table(results, corner), ""]
    text += [
        "## Findings",
        "",
        findings(results),
        "",
    ]
    if failures:
        text += ["Runs that gave no figure, each with the last line of its log:", "",
                 *[f"- {failure}" for failure in failures], ""]
    (ROOT / "doc" / "leakage.md").write_text("\n".join(text))
    print("\n".join(text))
    return failures


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: doc/leakage.py RUNS")
    runs = Path(sys.argv[1]).resolve()
    try:
        results, day = read_runs(runs)
    except (RecordError, OSError, ValueError) as error:
        sys.exit(f"doc/leakage.py: {error}")
    derived(results)
    if write(results, runs, day):
        sys.exit("doc/leakage.py: some runs gave no figure")


if __name__ == "__main__":
    main()
