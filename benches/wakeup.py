import channel_run as cr
import hoardcount as hc
import numpy as np

EN_S = 1e-6
TOLERANCE_V = 3e-3
# the quiet wake-up is judged to 20 us after the enable edge, and its run stops 1.5 us later
JUDGED_S = 20e-6
QUIET_STOP_S = EN_S + 21.5e-6
HITS_STOP_S = 26e-6
HIT_BEFORE_FALL_S = 0.2e-6
# a hit in the middle of the 2 us QUIET hold whose peak (15 to 19 mV) stays inside the window at every corner
SUBWINDOW_BEFORE_FALL_S = 1.0e-6
SUBWINDOW_FC = 0.4
CODE_FOUR = "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n"
SAVED = "v(aout) v(fast) v(status0) v(status1) v(vdd) v(temperature)"


def equilibrium_deck(header, netlist, fast):
    """AOUT at rest in one holder mode: the same netlist at its operating point, active, reset released."""
    level = "{vdd}" if fast else "0"
    body = CODE_FOUR + f"ven en 0 {{vdd}}\nvprst prst 0 0\nvfast fast 0 {level}\nvq qsrc 0 0\n"
    control = "op\nlet level = v(aout)\necho \"aout_equilibrium = $&level\""
    # the detector leakage flows through Mf from the preamplifier output to IN
    control += "\nlet feedback = v(xch.csaout) - v(in)\necho \"mf_vsd = $&feedback\""
    mode = "settling" if fast else "slow"
    return cr.deck(f"wakeup {mode} equilibrium", header, netlist, (0.4, 0.55), body, control)


def wake_deck(header, netlist, name, hits):
    """Wake-up from power-down with the logic, optional hits after the enable edge (time in s, charge in fC)."""
    body = CODE_FOUR + "vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})\n"
    body += f"ven en 0 pwl(0 0 {EN_S:g} 0 {EN_S + 2e-9:g} {{vdd}})\n"
    body += cr.logic_lines()
    body += cr.pwl_steps([(EN_S + time, charge) for time, charge in hits]) if hits else "vq qsrc 0 0\n"
    # the runs with hits stay on Sparse, because KLU moved the error before FAST's fall on a hit's tail by 0.15 mV
    stop = HITS_STOP_S if hits else QUIET_STOP_S
    control = cr.transient(name, SAVED, "5n", f"{stop:g}", cr.LOGIC_MAX_STEP)
    return cr.deck(f"wakeup {name}", header, netlist, (0.4, 0.55), body, control, klu=not hits)


def wake(folder, name, final):
    table = hc.read_wrdata(folder / f"{name}.txt")
    time, aout = table.scale, table["v(aout)"]
    half = table["v(vdd)"] / 2
    fast = table["v(fast)"] > half
    after_enable = time > EN_S + 0.1e-6
    falls = np.flatnonzero(after_enable[1:] & fast[:-1] & ~fast[1:])
    if falls.size == 0:
        raise cr.BenchError(f"{name}: FAST never fell")
    # a take-back raises FAST again, so the hand-back that holds is the last fall
    fall = time[falls[-1] + 1]
    error = aout - final
    outside = np.flatnonzero(np.abs(error) > TOLERANCE_V)
    if outside.size and outside[-1] == time.size - 1:
        settled = None
    else:
        settled = time[outside[-1] + 1] if outside.size else time[0]
    before = hc.baseline(time, aout, before=fall, start=fall - 0.3e-6)
    after = hc.baseline(time, aout, before=fall + 1.0e-6, start=fall + 0.5e-6)
    at_ten = float(np.interp(EN_S + 10e-6, time, error))
    return {
        "wake_us": None if settled is None else (settled - EN_S) * 1e6,
        "fast_fall_us": (fall - EN_S) * 1e6,
        "first_fall_us": (time[falls[0] + 1] - EN_S) * 1e6,
        "falls": int(falls.size),
        "error_before_fast_mv": (before - final) * 1e3,
        "handback_step_mv": (after - before) * 1e3,
        "error_10us_mv": at_ten * 1e3,
        "error_end_mv": error[-1] * 1e3,
        "end_us": (time[-1] - EN_S) * 1e6,
        "status": cr.status_flags(table),
        "temperature": float(table["v(temperature)"][0]),
        "supply": float(table["v(vdd)"][0]),
    }


def equilibria(logs):
    """Both holder modes at rest, from the slow and settling runs; returns the slow loop's equilibrium."""
    final = cr.echoed(logs["slow"], "aout_equilibrium")
    settling = cr.echoed(logs["settling"], "aout_equilibrium")
    hc.emit("aout_equilibrium_v", final)
    hc.emit("aout_settling_v", settling)
    hc.emit("mode_shift_mv", (settling - final) * 1e3)
    hc.emit("mf_vsd_mv", cr.echoed(logs["slow"], "mf_vsd") * 1e3)
    return final


def judge_quiet(folder, final):
    """The quiet wake-up must settle and hand back once, with no status set."""
    quiet = wake(folder, "quiet", final)
    hc.check_corner(folder, quiet["temperature"], quiet["supply"])
    if quiet["end_us"] < JUDGED_S * 1e6:
        raise cr.BenchError(f"the quiet run ends {quiet['end_us']:.2f} us after the enable edge, "
                            f"short of the {JUDGED_S * 1e6:g} us judged")
    if quiet["wake_us"] is None:
        raise cr.BenchError(f"AOUT is still {quiet['error_end_mv']:.2f} mV from its equilibrium at the end of the run")
    if any(quiet["status"].values()) or quiet["falls"] != 1:
        raise cr.BenchError(f"the quiet wake-up did not hand back once and cleanly: {quiet['status']}, "
                            f"{quiet['falls']} FAST falls")
    for key in ("wake_us", "fast_fall_us", "error_before_fast_mv", "handback_step_mv", "error_10us_mv"):
        hc.emit(key, quiet[key])
    return quiet


def main():
    folder, header, netlist, supply = cr.environment()
    cases = {
        "quiet": [],
        "hits": [(1.5e-6, 5.0), (5.0e-6, 5.0), (5.9e-6, 5.0)],
        "large": [(5.0e-6, 50.0)],
        "late": [(3.9e-6, 5.0), (7.6e-6, 5.0)],
    }
    decks = [("slow", equilibrium_deck(header, netlist, False)),
             ("settling", equilibrium_deck(header, netlist, True))]
    decks += [(name, wake_deck(header, netlist, name, hits)) for name, hits in cases.items()]
    logs = cr.run_parallel(folder, decks)
    final = equilibria(logs)
    quiet = judge_quiet(folder, final)

    # hits placed from the quiet run's FAST fall
    fall = quiet["fast_fall_us"] * 1e-6
    placed = {"handback_hit": (fall - HIT_BEFORE_FALL_S, 5.0),
              "subwindow": (fall - SUBWINDOW_BEFORE_FALL_S, SUBWINDOW_FC)}
    cr.run_parallel(folder, [(name, wake_deck(header, netlist, name, [hit])) for name, hit in placed.items()])
    for name, (time, _) in placed.items():
        hc.emit(f"{name}_at_us", time * 1e6)

    for name in ("hits", "large", "late", "handback_hit", "subwindow"):
        result = wake(folder, name, final)
        if result["status"]["no_bias"]:
            raise cr.BenchError(f"{name}: hc_ctrl reports that bias never came")
        if result["wake_us"] is not None:
            hc.emit(f"wake_{name}_us", result["wake_us"])
        hc.emit(f"fast_fall_{name}_us", result["fast_fall_us"])
        hc.emit(f"falls_{name}", result["falls"])
        hc.emit(f"timed_out_{name}", int(result["status"]["timed_out"]))
        hc.emit(f"error_before_fast_{name}_mv", result["error_before_fast_mv"])
        hc.emit(f"error_10us_{name}_mv", abs(result["error_10us_mv"]))
        hc.emit(f"error_end_{name}_mv", result["error_end_mv"])


if __name__ == "__main__":
    cr.main(main)
