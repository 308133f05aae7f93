# d_cosim and a clone path with capitals

In a clone under a `mktemp -d` folder (`/tmp/tmp.` followed by mixed-case letters), every channel bench with hc_ctrl failed at once. The log held "Unable to open input file" from Icarus, then "mismatched XSPICE/co-simulator input counts: 7/0" from d_cosim. ngspice lowercases the text of a `.model` line, the path in `sim_args` included, and `logic_lines` gave d_cosim the absolute path of `build/logic/hc_ctrl_cosim.vvp`, so the lowercased path named a folder that does not exist.

The channel benches now copy the .vvp into the run folder before ngspice starts and give d_cosim the bare file name, which ngspice runs from. The co-simulation decks in `tests/cases/` already used a relative path from the project root, which holds no capital letter, and ran unchanged. `tests/test_logic_path.py` places the .vvp and the run folder under names with capitals and runs a deck from `logic_lines` through the bench's own runner; it fails on the absolute path and passes with the copy.
