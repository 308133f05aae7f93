import datetime
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]
SAMPLES = 30
LIMIT_US = 10.0
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)
FIGURES = ["wake_us", "fast_fall_us", "error_before_fast_mv", "handback_step_mv", "error_10us_mv", "mode_shift_mv"]


class RecordError(Exception):
    pass


def read_sample(folder):
    log = folder / "command.log"
    if not log.exists():
        raise RecordError(f"{log} is missing")
    text = log.read_text()
    figures = {key: float(value) for key, value in FIGURE.findall(text)}
    lines = [line for line in text.splitlines() if line.strip()]
    return figures, lines[-1] if lines else "the run wrote nothing"


def corner_folder(roots, corner):
    """The run folder that holds this corner's samples; several runs may share the corners out."""
    for root in roots:
        folder = root / "spec" / "wakeup_quiet" / f"{corner}_sample_1"
        if folder.exists():
            return root
    raise RecordError(f"no run holds the samples of {corner}")


def corner_row(root, corner):
    figures = {key: [] for key in FIGURES}
    misses = []
    for sample in range(1, SAMPLES + 1):
        folder = root / "spec" / "wakeup_quiet" / f"{corner}_sample_{sample}"
        values, last = read_sample(folder)
        wake = values.get("wake_us")
        if wake is None or wake > LIMIT_US:
            misses.append(f"{sample} ({'no wake-up: ' + last if wake is None else f'{wake:.2f} us'})")
        for key in FIGURES:
            if key in values:
                figures[key].append(values[key])
    return figures, misses


def span(values, form="{:.2f}"):
    if not values:
        return "none"
    return f"{form.format(min(values))} to {form.format(max(values))}"


def sigma(values):
    if len(values) < 2:
        return float("nan")
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def main():
    arguments = sys.argv[1:]
    runs = "`signoff sim signoff/hoardcount.toml wakeup_quiet --samples 30` at the five corners (make wakeup-mismatch)"
    if arguments[:1] == ["--runs"]:
        if len(arguments) < 2:
            raise RecordError("--runs needs a description of the runs")
        runs, arguments = arguments[1], arguments[2:]
    if not arguments:
        raise RecordError("usage: wakeup_mismatch.py [--runs DESCRIPTION] RUN_FOLDER [RUN_FOLDER ...]")
    roots = [Path(argument) for argument in arguments]
    rows = []
    notes = []
    for corner in CORNERS:
        figures, misses = corner_row(corner_folder(roots, corner), corner)
        rows.append(f"| {corner} | {SAMPLES - len(misses)} of {SAMPLES} | {span(figures['wake_us'])} | "
                    f"{span(figures['fast_fall_us'])} | {span(figures['error_before_fast_mv'])} | "
                    f"{span(figures['handback_step_mv'])} | {span(figures['error_10us_mv'])} | "
                    f"{sigma(figures['mode_shift_mv']):.2f} |")
        if misses:
            notes.append(f"At {corner} the samples that missed 10 us are {', '.join(misses)}.")
    today = datetime.date.today().isoformat()
    text = f"""# Wake-up under mismatch

This file is written by doc/wakeup_mismatch.py from {runs}, made on {today}: 30 fixed-seed mismatch samples of the quiet wake-up from power-down with hc_ctrl (wakeup_quiet bench, drawn blocks extracted) at each of the five corners. The row wakeup_mismatch of the sign-off holds tt, slow_cold and slow_hot to 10 us. A sample passes when AOUT is within 3 mV of its own slow loop's equilibrium by 10 us after the enable edge and stays there to the end of the run.

| corner | samples within 10 us | wake-up (us) | FAST fall (us) | error before the fall (mV) | hand-back step (mV) | error at 10 us (mV) | mode shift sigma (mV) |
|---|---|---|---|---|---|---|---|
{chr(10).join(rows)}

Times are from the enable edge. The errors are AOUT's distance from the sample's slow-loop equilibrium, and the mode shift is the settling mode's equilibrium less the slow loop's.
"""
    if notes:
        text += "\n" + " ".join(notes) + "\n"
    Path(__file__).with_suffix(".md").write_text(text)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"wakeup_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
