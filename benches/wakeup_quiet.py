import channel_run as cr
import hoardcount as hc
import wakeup


def main():
    folder, header, netlist, _ = cr.environment()

    # both holder modes at rest
    logs = cr.run_parallel(folder, [("slow", wakeup.equilibrium_deck(header, netlist, False)),
                                    ("settling", wakeup.equilibrium_deck(header, netlist, True))])
    final = cr.echoed(logs["slow"], "aout_equilibrium")
    settling = cr.echoed(logs["settling"], "aout_equilibrium")
    hc.emit("aout_equilibrium_v", final)
    hc.emit("aout_settling_v", settling)
    hc.emit("mode_shift_mv", (settling - final) * 1e3)

    # quiet wake-up from power-down
    cr.run(folder, "quiet", wakeup.wake_deck(header, netlist, "quiet", []))
    quiet = wakeup.wake(folder, "quiet", final)
    hc.check_corner(folder, quiet["temperature"], quiet["supply"])
    if quiet["wake_us"] is None:
        raise cr.BenchError(f"AOUT is still {quiet['error_end_mv']:.2f} mV from its equilibrium at the end of the run")
    if any(quiet["status"].values()) or quiet["falls"] != 1:
        raise cr.BenchError(f"the quiet wake-up did not hand back once and cleanly: {quiet['status']}, "
                            f"{quiet['falls']} FAST falls")
    for key in ("wake_us", "fast_fall_us", "error_before_fast_mv", "handback_step_mv", "error_10us_mv"):
        hc.emit(key, quiet[key])


if __name__ == "__main__":
    cr.main(main)
