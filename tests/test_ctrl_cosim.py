import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "logic" / "hc_ctrl_cosim.vvp"
CASES = ROOT / "tests" / "cases"

# hc_ctrl timing in clock cycles
CYCLE = 50e-9
PRST_CYCLES = 16
SETTLE_CYCLES = 140
QUIET_CYCLES = 40
READY_CYCLES = 20
TIMEOUT_CYCLES = 400
TAKEBACK_CYCLES = 10
BIAS_CYCLES = 80
ARM_CYCLES = 10
ARM_START = 100

# the gate from quiet to fast, with d_cosim's 1 ns delay and the bridges' edges
GATE_DELAY = 0.1 * CYCLE


def run_deck(name):
    """Figures that a deck echoed as 'name = value'; -1 marks a measure that failed."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # a missing .vvp makes d_cosim hang, so it is checked before the run
    assert VVP.exists(), "build/logic/hc_ctrl_cosim.vvp is missing, run make logic first"
    deck = CASES / f"{name}.sp"
    result = subprocess.run(["ngspice", "-b", str(deck.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert figures, f"{name} echoed no figures"
    failed = [key for key, value in figures.items() if value == -1]
    assert not failed, f"measures failed in {name}: {', '.join(failed)}"
    return figures


def at(edge, cycles):
    """An output set by the clock edge `cycles` after `edge`, within one cycle."""
    return pytest.approx(edge + cycles * CYCLE, abs=CYCLE)


def follows(edge):
    """An output that follows an input edge through gates alone, with no clock edge between."""
    return pytest.approx(edge + GATE_DELAY / 2, abs=GATE_DELAY / 2)


def test_normal_wakeup_counts_window_hits_only():
    figures = run_deck("ctrl_cosim")
    go = figures["go_edge"]
    handback = max(go + SETTLE_CYCLES * CYCLE, figures["quiet_edge"] + QUIET_CYCLES * CYCLE)
    assert figures["prst_reset"] > 0.9
    assert figures["fast_reset"] > 0.9
    assert figures["prst_fall"] == at(go, PRST_CYCLES)
    assert figures["fast_fall"] == at(handback, 0)
    assert figures["ready_rise"] == at(handback, READY_CYCLES)
    assert figures["timed_out_max"] < 0.1
    assert figures["no_bias_max"] < 0.1
    assert figures["count"] == 3

    off = figures["off_edge"]
    for name in ("fast_off", "prst_off", "ready_off"):
        assert figures[name] == at(off, 1)
    assert figures["count_off"] == figures["count"]


def test_quiet_held_low_times_out_and_hands_back():
    figures = run_deck("ctrl_cosim_timeout")
    go = figures["go_edge"]
    assert figures["prst_fall"] == at(go, PRST_CYCLES)
    assert figures["fast_fall"] == at(go, TIMEOUT_CYCLES)
    assert figures["timed_out_rise"] == at(go, TIMEOUT_CYCLES)
    assert figures["ready_rise"] == at(go, TIMEOUT_CYCLES + READY_CYCLES)
    assert figures["no_bias_max"] < 0.1
    assert figures["count"] == 2

    off = figures["off_edge"]
    assert figures["timed_out_off"] == at(off, 1)
    assert figures["fast_off"] == at(off, 1)


def test_biasok_held_low_flags_no_bias_and_holds_the_channel():
    figures = run_deck("ctrl_cosim_nobias")
    assert figures["no_bias_rise"] == at(figures["enable_edge"], BIAS_CYCLES)
    assert figures["prst_min"] > 0.9
    assert figures["fast_min"] > 0.9
    assert figures["ready_max"] < 0.1
    assert figures["timed_out_max"] < 0.1
    assert figures["count"] == 0
    assert figures["no_bias_off"] == at(figures["off_edge"], 1)


def test_quiet_dip_after_handback_takes_it_back():
    figures = run_deck("ctrl_cosim_takeback")
    go = figures["go_edge"]
    assert figures["handback"] == at(go, SETTLE_CYCLES)
    # the dip is taken in the last cycle of the window, the later one is not,
    # and fast rises only when quiet returns because the freeze is armed
    assert figures["quiet_return"] > figures["dip_edge"] + CYCLE
    assert figures["takeback"] == follows(figures["quiet_return"])
    assert figures["final_handback"] == at(figures["return_edge"], QUIET_CYCLES)
    assert figures["fast_max"] < 0.1
    assert figures["ready_rise"] == at(figures["return_edge"], QUIET_CYCLES + READY_CYCLES)
    assert figures["timed_out_max"] < 0.1
    assert figures["no_bias_max"] < 0.1
    assert figures["count"] == 2


def test_takeback_is_bounded_by_the_timeout():
    figures = run_deck("ctrl_cosim_takeback_timeout")
    go = figures["go_edge"]
    assert figures["handback"] == at(go, SETTLE_CYCLES)
    # with quiet low the take-back shows only in timed_out and ready
    assert figures["fast_max"] < 0.1
    assert figures["timed_out_rise"] == at(go, TIMEOUT_CYCLES)
    assert figures["ready_rise"] == at(go, TIMEOUT_CYCLES + READY_CYCLES)
    assert figures["no_bias_max"] < 0.1
    assert figures["count"] == 1


def test_quiet_dip_freezes_settling_once_armed():
    figures = run_deck("ctrl_cosim_freeze")
    assert figures["fast_dip"] == follows(figures["quiet_dip"])
    assert figures["fast_return"] == follows(figures["quiet_return"])
    # a dip between two clock edges reaches fast but not the hold count, and
    # the freeze stays armed after the first dip
    assert figures["fast_glitch"] == follows(figures["quiet_glitch"])
    assert figures["fast_glitch_return"] == follows(figures["glitch_return"])
    assert figures["handback"] == at(figures["return_edge"], QUIET_CYCLES)
    assert figures["ready_rise"] == at(figures["handback"], READY_CYCLES)
    assert figures["timed_out_max"] < 0.1
    assert figures["no_bias_max"] < 0.1


def test_initial_settling_is_not_frozen():
    figures = run_deck("ctrl_cosim_arming")
    go = figures["go_edge"]
    assert figures["prst_fall"] == at(go, PRST_CYCLES)
    # quiet highs during prst, and a 13-cycle high before the arming start, leave fast at 1
    assert figures["fast_unarmed_min"] > 0.9
    assert figures["quiet_dip"] > go + ARM_START * CYCLE
    assert figures["fast_freeze"] == follows(figures["quiet_dip"])
    assert figures["fast_return"] == follows(figures["quiet_return"])
    assert figures["handback"] == at(figures["return_edge"], QUIET_CYCLES)
    assert figures["ready_rise"] == at(figures["handback"], READY_CYCLES)
    assert figures["timed_out_max"] < 0.1
    assert figures["no_bias_max"] < 0.1
