import channel_run as cr
import wakeup


def main():
    folder, header, netlist, _ = cr.environment()

    # both holder modes at rest
    logs = cr.run_parallel(folder, [("slow", wakeup.equilibrium_deck(header, netlist, False)),
                                    ("settling", wakeup.equilibrium_deck(header, netlist, True))])
    final = wakeup.equilibria(logs)

    # quiet wake-up from power-down
    cr.run(folder, "quiet", wakeup.wake_deck(header, netlist, "quiet", []))
    wakeup.judge_quiet(folder, final)


if __name__ == "__main__":
    cr.main(main)
