import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_cells import (  # noqa: E402
    RING, RING_GAP, TRACK_PITCH, Tracks, box, cut, finish, hwire, link, pcell, port, ring, start, via,
)
from kit_cells import mos as kit_mos  # noqa: E402

OUTPUT = "build/layout/hc_rc_out.gds"

# placement, in um from the lower left corner
LEFT = 5.0              # first device of a row; the crossings between channel halves sit left of it
SPINE_PITCH = 1.5
N_RING_Y = 0.0
N_RING_TOP = 8.5
CHANNEL_N_Y = 9.2
CHANNEL_P_Y = 13.8
P_RING_Y = 19.6
P_ROW_Y = 22.2
TAIL_Y = 26.75
P_RING_TOP = 28.5
BELOW_RES_Y = 29.5
RES_Y = 33.0
RES_PITCH = 1.4
UNIT_L = 38.18
ABOVE_RES_Y = 72.5
OA_STRAP_Y = 76.05
CAP_STACK_Y = 77.6
CAP_Y = 80.0
CAP_X = 6.0
CAP_GAP = 2.2
CF_SIDE = 11.37
CC_SIDE = 11.48

# metal 2 tracks, bottom to top; neighbours are chosen so that oa, x2 and SUM never run side by side
CHANNEL_N = ["EN", "x2", "enb", "IB", "x1", "pb", "oa"]
CHANNEL_P = ["x2", "x1", "pb", "oa", "enb", "EN", "VCM", "SUM"]
CROSSED = ["x2", "EN", "enb", "x1", "pb", "oa"]
SPINE = ["SUM", "x2", "oa"]
BELOW_RES = ["oa", "rf", "rin", "IN", "x2"]
ABOVE_RES = ["SUM", "rin", "OUT", "rf", "cz"]

# interleaved resistor row, I an rin unit and F an rf unit
RES_ORDER = "FFFIFFFIFFFIFFFIFFFIFFF"

start("hc_rc_out")
channel_n = Tracks(CHANNEL_N, CHANNEL_N_Y)
channel_p = Tracks(CHANNEL_P, CHANNEL_P_Y)
below_res = Tracks(BELOW_RES, BELOW_RES_Y)
above_res = Tracks(ABOVE_RES, ABOVE_RES_Y)


def mos(kind, x, y, w, l, ng, columns, gate, rails, channel):
    # channel is +1 for the channel half above the row and -1 for the one below it
    return kit_mos(kind, x, y, w, l, ng, columns, gate, rails, channel_n if channel > 0 else channel_p)


def nmos_row():
    # mirror units ABBA between dummies, second stage, bias, enable
    rails = {"VSS": N_RING_Y + RING / 2}
    y = N_RING_Y + RING + RING_GAP
    x = mos("nmos", LEFT, y, 2, 2, 1, ["VSS", "VSS"], "VSS", rails, +1)
    for drain in ["x1", "x2", "x2", "x1"]:
        x = mos("nmos", x, y, 2, 2, 1, ["VSS", drain], "x1", rails, +1)
    x = mos("nmos", x, y, 2, 2, 1, ["VSS", "VSS"], "VSS", rails, +1)
    x = mos("nmos", x + 1, y, 24, 2, 6, ["VSS", "oa"] * 3 + ["VSS"], "x2", rails, +1)
    x = mos("nmos", x, y, 2, 1, 1, ["VSS", "IB"], "IB", rails, +1)
    x = mos("nmos", x, y, 2, 1, 1, ["VSS", "pb"], "IB", rails, +1)
    x = mos("nmos", x, y, 0.5, 0.13, 1, ["VSS", "IB"], "enb", rails, +1)
    x = mos("nmos", x, y, 0.5, 0.13, 1, ["VSS", "x2"], "enb", rails, +1)
    return mos("nmos", x, y, 0.5, 0.13, 1, ["VSS", "enb"], "EN", rails, +1)


def pmos_row():
    # enable and bias, second stage, pair units ABBAABBA between dummies, tail source
    # the dummies tie to the near ring, because the tail strap runs between the pair and the far one
    rails = {"VDD": P_RING_TOP - RING / 2, "dummy": P_RING_Y + RING / 2, "tail": TAIL_Y}
    y = P_ROW_Y
    x = mos("pmos", LEFT, y, 1, 0.13, 1, ["VDD", "enb"], "EN", rails, -1)
    x = mos("pmos", x, y, 0.5, 0.13, 1, ["VDD", "pb"], "EN", rails, -1)
    x = mos("pmos", x, y, 2.5, 0.5, 1, ["VDD", "pb"], "pb", rails, -1)
    x = mos("pmos", x, y, 12, 0.5, 4, ["VDD", "oa"] * 2 + ["VDD"], "pb", rails, -1)
    x = mos("pmos", x, y, 4, 1, 1, ["dummy", "dummy"], "dummy", rails, -1)
    tail_start = x + 0.15
    for unit in "ABBAABBA":
        drain, gate = ("x1", "SUM") if unit == "A" else ("x2", "VCM")
        x = mos("pmos", x, y, 8, 1, 2, ["tail", drain, "tail"], gate, rails, -1)
    x = mos("pmos", x, y, 4, 1, 1, ["dummy", "dummy"], "dummy", rails, -1)
    hwire("Metal1", TAIL_Y, tail_start - 0.1, x + 0.25, 0.3)
    return mos("pmos", x, y, 4, 0.5, 1, ["tail", "VDD"], "pb", rails, -1)


def resistor_row():
    # unit row with a dummy at each end, between two substrate ties
    columns = [LEFT + 0.25 + index * RES_PITCH for index in range(len(RES_ORDER) + 2)]
    for column in columns:
        pcell("rppd", column - 0.25, RES_Y, w="0.5u", l=f"{UNIT_L}u")
    bottom = RES_Y - 0.28
    top_end = RES_Y + UNIT_L + 0.28
    ties = [LEFT - 2.0, columns[-1] + 1.75]
    for tie in ties:
        pcell("ptap1", tie, RES_Y - 1.0, w="1u", l=f"{UNIT_L + 2}u")
    for head in (bottom, top_end):
        hwire("Metal1", head, ties[0] + 0.5, columns[0], 0.3)
        hwire("Metal1", head, columns[-1], ties[1] + 0.5, 0.3)

    # each chain turns at alternate ends, with its links on metal 2
    for unit, start, end, links in [("I", "IN", "SUM", "rin"), ("F", "SUM", "OUT", "rf")]:
        chain = [columns[index + 1] for index, name in enumerate(RES_ORDER) if name == unit]
        at_bottom = unit == "I"
        for number, column in enumerate(chain):
            tracks, head = (below_res, bottom) if at_bottom else (above_res, top_end)
            if number == 0:
                tracks.stub(start, column, head)
            else:
                segment = []
                tracks.stub(links, chain[number - 1], head, segment)
                tracks.stub(links, column, head, segment)
                hwire("Metal2", tracks.y[links], segment[0] - 0.25, segment[1] + 0.25, 0.3)
            at_bottom = not at_bottom
        tracks, head = (below_res, bottom) if at_bottom else (above_res, top_end)
        tracks.stub(end, chain[-1], head)

    # zero-nulling and output resistors
    rz = ties[1] + 2.5
    pcell("rppd", rz, RES_Y, w="1u", l="20u")
    below_res.stub("x2", rz + 0.5, bottom)
    above_res.stub("cz", rz + 0.5, RES_Y + 20.28)
    rout = rz + 2.4
    pcell("rppd", rout, RES_Y, w="1u", l="0.77u")
    below_res.stub("oa", rout + 0.5, bottom)
    above_res.stub("OUT", rout + 0.5, RES_Y + 1.05)


def capacitor_array():
    # cf units in the middle column, cc units on both sides
    pitch = CC_SIDE + CAP_GAP
    columns = [CAP_X + index * pitch for index in range(3)]
    rows = [CAP_Y, CAP_Y + pitch]
    for index, left in enumerate(columns):
        side = CF_SIDE if index == 1 else CC_SIDE
        offset = (CC_SIDE - side) / 2
        for bottom in rows:
            pcell("cmim", left + offset, bottom + offset, w=f"{side}u", l=f"{side}u")
        box("Metal5", left - 0.6, rows[0] + 11.0, left + 12.08, rows[1] + 0.5)
        box("TopMetal1", left + 2.0, rows[0] + 11.0, left + 9.48, rows[1] + 0.5)

    # cc top plates joined above the array
    bar = rows[1] + CC_SIDE + 1.9
    for left in (columns[0], columns[2]):
        box("TopMetal1", left + 2.0, rows[1] + 11.0, left + 5.0, bar + 2.0)
    box("TopMetal1", columns[0] + 2.0, bar, columns[2] + 9.48, bar + 2.0)

    # cf bottom plate straight down, top plates down past their own bottom plates
    exits = {"SUM": columns[1] + 2.0, "OUT": columns[1] + 8.0, "cz": columns[2] + 8.0}
    box("Metal5", exits["SUM"] - 0.5, CAP_STACK_Y - 0.25, exits["SUM"] + 0.5, CAP_Y)
    for net in ("OUT", "cz"):
        x = exits[net]
        box("TopMetal1", x - 0.82, CAP_STACK_Y - 0.82, x + 0.82, CAP_Y + 0.5)
        cut("TopVia1", x, CAP_STACK_Y, 0.42, ["Metal5"], 0.1)
    for net, x in exits.items():
        via(x, CAP_STACK_Y, 3, 5)
        above_res.tap(net, x, CAP_STACK_Y)

    # cc bottom plates joined below the array on metal 4
    taps = [columns[0] + 5.7, columns[2] + 3.0]
    for x in taps:
        box("Metal5", x - 0.5, OA_STRAP_Y - 0.25, x + 0.5, CAP_Y)
        via(x, OA_STRAP_Y, 4, 5)
    return taps[0]


# devices and their guard rings
right = max(nmos_row(), pmos_row()) + 0.5
ring("ptap1", 0, N_RING_Y, right, N_RING_TOP)
ring("ntap1", 0, P_RING_Y, right, P_RING_TOP)
box("NWell", -0.24, P_RING_Y - 0.24, right + 0.24, P_RING_TOP + 0.24)
for index, net in enumerate(CROSSED):
    link(net, 1.2 + index * TRACK_PITCH, channel_n, channel_p)

# passives
resistor_row()
oa_strap = capacitor_array()

# spine on the right, from the channel up to the passives
spine = {net: right + 1.5 + index * SPINE_PITCH for index, net in enumerate(SPINE)}
link("x2", spine["x2"], channel_p, below_res)
link("SUM", spine["SUM"], channel_p, above_res)
channel_p.tap("oa", spine["oa"], OA_STRAP_Y)
below_res.tap("oa", spine["oa"], OA_STRAP_Y)
via(spine["oa"], OA_STRAP_Y, 3, 4)
hwire("Metal4", OA_STRAP_Y, oa_strap - 0.3, spine["oa"] + 0.3, 0.5)

# tracks and ports
for tracks, net in [(channel_n, "EN"), (channel_n, "IB"), (channel_p, "VCM"), (below_res, "IN")]:
    tracks.reach[net].append(0.5)
for tracks in (channel_n, channel_p, below_res, above_res):
    tracks.draw()
for tracks, net in [(channel_n, "EN"), (channel_n, "IB"), (channel_p, "VCM"), (below_res, "IN"),
                    (above_res, "SUM"), (above_res, "OUT")]:
    port("Metal2", net, min(tracks.reach[net]), tracks.y[net])
port("Metal1", "VSS", 0.6, N_RING_Y + RING / 2)
port("Metal1", "VDD", 0.6, P_RING_TOP - RING / 2)

finish(OUTPUT)
