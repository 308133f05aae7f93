import re

import channel_run as cr
import hoardcount as hc

CODE_FOUR = "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n"
ACTIVE = "ven en 0 {vdd}\nvprst prst 0 0\nvfast fast 0 0\nvq qsrc 0 0\n"


def split_supply(subckt):
    """hc_channel with each instance on VDD fed through its own 0 V source, so .op gives each block's current."""
    lines, blocks = [], []
    for line in subckt.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower().startswith("x") and fields[1] == "VDD":
            name = fields[0].lower()
            blocks.append(name)
            line = line.replace(" VDD ", f" vdd_{name} ", 1)
            lines.append(f"vsupply_{name} VDD vdd_{name} 0")
        lines.append(line)
    if not blocks:
        raise cr.BenchError("no instance of hc_channel sits on VDD")
    return "\n".join(lines), blocks


def main():
    folder, header, netlist, supply = cr.environment()
    subckt = cr.channel_subckt()
    split, blocks = split_supply(subckt)
    probes = " ".join(f"i(v.xch.vsupply_{name})" for name in blocks)
    control = (f"op\nprint i(vdd) {probes} > currents.txt\n"
               "let level = v(temperature)\necho \"power_temperature = $&level\"")
    text = cr.deck("power by block", header, netlist, (0.4, 0.55), CODE_FOUR + ACTIVE, control)
    if subckt not in text:
        raise cr.BenchError("the channel deck does not hold hc_channel as channel_run gives it")
    log = cr.run(folder, "power_blocks", text.replace(subckt, split))

    values = {}
    for line in (folder / "currents.txt").read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+.\deE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    total = values.get("i(vdd)")
    if total is None:
        raise cr.BenchError(f"no supply current in currents.txt, see {folder / 'power_blocks.log'}")

    blocks_sum = 0.0
    for name in blocks:
        key = f"i(v.xch.vsupply_{name})"
        if key not in values:
            raise cr.BenchError(f"no current for {name} in currents.txt")
        power_uw = values[key] * supply * 1e6
        blocks_sum += power_uw
        hc.emit(f"power_{name[1:]}_uw", power_uw, 4)
    total_uw = -total * supply * 1e6
    # the rest is the bench's 5 uA reference, which tb_ibias sources from VDD
    hc.emit("power_reference_uw", total_uw - blocks_sum, 4)
    hc.emit("power_total_uw", total_uw, 4)
    hc.check_corner(folder, cr.echoed(log, "power_temperature"), supply)


if __name__ == "__main__":
    cr.main(main)
