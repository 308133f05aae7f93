import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_cells import (  # noqa: E402
    DEVICE_GAP, RING, RING_GAP, TRACK_PITCH, Tracks, box, cut, finish, hwire, link, mos, pcell, port, ring, start,
    via, vwire,
)

OUTPUT = "build/layout/hc_holder.gds"

# placement, in um from the lower left corner
LINK_X = 0.6            # first metal 3 line between channels
RING_X = 17.0
LEFT = RING_X + 2.2
TRACK_CLEAR = 0.85      # ring edge to the nearest track centre
ROW_RISE = 2.6          # ring edge to active, past the pins and the gate strap
ROW_GAP = 1.2           # between the rings of two rows that face away from each other
RES_PITCH = 1.4
HALF_L = 47.86
INJ_L = 1.92
CH_SIDE = 25.77
CPC_SIDE = 26.0
CRC_SIDE = 8.165
COMP_SIDE = 2.83
CAP_GAP = 2.2

# metal 2 tracks, bottom to top; the core channel has the mirror row below it and the error pair above
# e1 takes the core channel's top track, next to tf and rf, which run only right of the error pair, because
# its wiring capacitance adds to the hand-back step.
CHANNELS = {
    "bias": ["inj", "IB", "IBC", "enb", "pb", "nd", "psl", "pc"],
    "inject": ["VSS", "inj", "s1", "s2", "VCM", "ch", "pb", "it", "pc", "qhx", "qlx"],
    "window_n": ["qha", "qhb", "qhx", "qla", "qlb", "qlx", "enb", "qhu", "qn", "qm", "QUIET", "EN", "FAST",
                 "fastb"],
    "window_p": ["qt", "qha", "qhb", "VBL", "AOUT", "qt2", "qla", "qlb", "pb", "pc", "psl", "enb", "EN", "FAST",
                 "fastb", "qhx", "qhu", "qlx", "qn", "QUIET"],
    "diodes": ["pb", "nd", "qt", "qt2", "psl"],
    "core": ["enb", "EN", "PRST", "VCM", "rm", "m2", "cv", "ch", "rc", "AOUT", "ts", "VBL", "fastb", "tf", "rf",
             "e1"],
    "tails": ["rc", "ts", "tf", "rf", "pb", "psl"],
    "passive": ["fastb", "VSS", "SUM", "inj", "it", "s1", "s2", "VDD", "rc", "pc", "ch"],
}

# metal 3 lines left of the rings, one column each, ch between static neighbours
LINKS = ["fastb", "FAST", "EN", "QUIET", "qn", "qhu", "qha", "qhb", "qla", "qlb", "qhx", "qlx", "qt", "qt2", "AOUT",
         "VBL", "ch", "VCM", "pb", "psl", "nd", "s1", "s2", "it", "inj", "enb", "pc"]

# error pair units in Thue-Morse order (A is xme1), which cancels linear and quadratic gradients
# Each side has two units of either orientation, and the e1 drains face the middle.
PAIR = [(["ts", "e1"], "VBL"), (["ch", "ts"], "AOUT"), (["ts", "ch"], "AOUT"), (["ts", "e1"], "VBL"),
        (["ch", "ts"], "AOUT"), (["e1", "ts"], "VBL"), (["e1", "ts"], "VBL"), (["ts", "ch"], "AOUT")]

PORTS = {"IB": "bias", "IBC": "bias", "VBL": "window_p", "AOUT": "window_p", "VCM": "inject", "SUM": "passive",
         "EN": "window_n", "FAST": "window_n", "QUIET": "window_n", "PRST": "core"}

start("hc_holder")
channels = {}
rows = []
crossings = []
anchors = {}
level = 0.0


def band(name, tap, finger, up=False):
    """A guard ring whose devices face the channel below it, or above it when up."""
    global level
    if up:
        bottom = level + ROW_GAP
        y = bottom + RING + RING_GAP
        ceiling = y + finger + ROW_RISE
        tracks = channels[name] = Tracks(CHANNELS[name], ceiling + TRACK_CLEAR)
        rail = bottom + RING / 2
    else:
        if name not in channels:
            channels[name] = Tracks(CHANNELS[name], level + TRACK_CLEAR)
        tracks = channels[name]
        bottom = max(tracks.y.values()) + TRACK_CLEAR
        y = bottom + ROW_RISE
        ceiling = y + finger + RING_GAP + RING
        rail = ceiling - RING / 2
    rows.append((tap, bottom, ceiling))
    level = ceiling
    return tracks, y, {"VSS" if tap == "ptap1" else "VDD": rail}


def dummy(kind, x, y, w, l, rails, tracks, ng=1):
    rail = next(iter(rails))
    return mos(kind, x, y, w, l, ng, [rail] * (ng + 1), rail, rails, tracks)


def minimum(kind, x, y, drain, gate, rails, tracks, w=0.3):
    # minimum length, source on the rail
    rail = next(iter(rails))
    return mos(kind, x, y, w, 0.13, 1, [rail, drain], gate, rails, tracks)


def interleaved(drains, source):
    columns = [source]
    for drain in drains:
        columns += [drain, source]
    return columns


def bias_row():
    # bias mirror ABBA, injection mirror and division, each between dummies, and their clamps
    tracks, y, rails = band("bias", "ptap1", 5)
    x = dummy("nmos", LEFT, y, 5, 1, rails, tracks)
    x = mos("nmos", x, y, 20, 1, 4, ["IB", "VSS", "pb", "VSS", "IB"], "IB", rails, tracks)
    x = dummy("nmos", x, y, 5, 1, rails, tracks)
    x = minimum("nmos", x, y, "IB", "enb", rails, tracks, 0.5)
    x = dummy("nmos", x, y, 1, 1, rails, tracks)
    drains = ["IBC"] * 5 + ["pc", "inj"] + ["IBC"] * 5
    x = mos("nmos", x, y, 24, 1, 24, interleaved(drains, "VSS"), "IBC", rails, tracks)
    x = dummy("nmos", x, y, 1, 1, rails, tracks)
    x = minimum("nmos", x, y, "IBC", "enb", rails, tracks, 0.5)
    x = dummy("nmos", x, y, 1, 2, rails, tracks)
    x = mos("nmos", x, y, 21, 2, 21, interleaved(["nd"] * 10, "VSS") + ["psl"], "nd", rails, tracks)
    x = dummy("nmos", x, y, 1, 2, rails, tracks)
    return minimum("nmos", x, y, "nd", "enb", rails, tracks)


def inject_row():
    # injection pair ABBA of 4/1 um units between dummies, its tail and diode, the window's trip loads
    tracks, y, rails = band("inject", "ntap1", 4)
    x = dummy("pmos", LEFT, y, 4, 1, rails, tracks)
    for columns, gate in [(["s1", "inj"], "ch"), (["s2", "VSS"], "VCM"), (["VSS", "s2"], "VCM"),
                          (["inj", "s1"], "ch")]:
        x = mos("pmos", x, y, 4, 1, 1, columns, gate, rails, tracks)
    x = dummy("pmos", x, y, 4, 1, rails, tracks)
    x = mos("pmos", x, y, 4.8, 10, 4, interleaved(["it", "it"], "VDD"), "pc", rails, tracks)
    x = mos("pmos", x, y, 1, 10, 1, ["VDD", "pc"], "pc", rails, tracks)
    x = mos("pmos", x, y, 1, 20, 1, ["VDD", "qhx"], "pb", rails, tracks)
    return mos("pmos", x, y, 1, 20, 1, ["VDD", "qlx"], "pb", rails, tracks)


def window_n_row():
    # each edge's mirror ABBA between the halves of its trip replica and dummies, then clamps and gates
    tracks, y, rails = band("window_n", "ptap1", 4)
    x = LEFT
    for diode, output, replica in [("qha", "qhb", "qhx"), ("qla", "qlb", "qlx")]:
        x = dummy("nmos", x, y, 4, 4, rails, tracks)
        x = mos("nmos", x, y, 4, 4, 1, ["VSS", replica], output, rails, tracks)
        x = mos("nmos", x, y, 16, 4, 4, [diode, "VSS", output, "VSS", diode], diode, rails, tracks)
        x = mos("nmos", x, y, 4, 4, 1, [replica, "VSS"], output, rails, tracks)
        x = dummy("nmos", x, y, 4, 4, rails, tracks)
    for drain in ["qhb", "qhx", "qlb", "qlx"]:
        x = minimum("nmos", x, y, drain, "enb", rails, tracks)
    for drain, gate in [("enb", "EN"), ("fastb", "FAST"), ("qhu", "qhx")]:
        x = minimum("nmos", x, y, drain, gate, rails, tracks, 0.5)
    x = mos("nmos", x, y, 1, 0.13, 1, ["qm", "qn"], "qhu", rails, tracks)
    x = minimum("nmos", x, y, "qm", "qlx", rails, tracks, 1)
    return minimum("nmos", x, y, "QUIET", "qn", rails, tracks, 0.5)


def window_p_row():
    # each edge's 2:1 pair of 8/2 um units in common centroid between dummies, then clamps and gates
    tracks, y, rails = band("window_p", "ntap1", 4)
    x = LEFT
    for tail, drains in [("qt", ["qhb", "qha", "qhb"]), ("qt2", ["qla", "qlb", "qla"])]:
        x = dummy("pmos", x, y, 8, 2, rails, tracks, 2)
        for drain in drains:
            gate = "VBL" if drain in ("qha", "qla") else "AOUT"
            x = mos("pmos", x, y, 8, 2, 2, [tail, drain, tail], gate, rails, tracks)
        x = dummy("pmos", x, y, 8, 2, rails, tracks, 2)
    for drain in ["pb", "pc", "psl"]:
        x = minimum("pmos", x, y, drain, "EN", rails, tracks, 0.5)
    for drain, gate in [("enb", "EN"), ("fastb", "FAST"), ("qhu", "qhx"), ("qn", "qhu"), ("qn", "qlx"),
                        ("QUIET", "qn")]:
        x = minimum("pmos", x, y, drain, gate, rails, tracks, 1)
    return x


def diode_row():
    # slow-tail diode and the diodes and tails fed from pb
    tracks, y, rails = band("diodes", "ntap1", 1)
    x = mos("pmos", LEFT, y, 8, 10, 8, interleaved(["psl"] * 4, "VDD"), "psl", rails, tracks)
    for drain in ["pb", "nd", "qt", "qt2"]:
        x = mos("pmos", x, y, 1, 10, 1, ["VDD", drain], "pb", rails, tracks)
    return x


def column_x(x, l, index):
    return x + 0.15 + index * (l + 0.38)


def step(l, ng=1):
    return ng * (l + 0.38) + 0.3 + DEVICE_GAP


def core_n_row():
    # mirror pair between the halves of the replica diode, the output cascode between the halves of the
    # replica cascode, then the CH clamps
    tracks, y, rails = band("core", "ptap1", 1, up=True)
    anchors["e1"] = column_x(LEFT + 2 * step(8), 8, 2)
    x = dummy("nmos", LEFT, y, 0.5, 8, rails, tracks)
    x = mos("nmos", x, y, 0.5, 8, 1, ["VSS", "rm"], "rm", rails, tracks)
    x = mos("nmos", x, y, 1, 8, 2, ["m2", "VSS", "e1"], "e1", rails, tracks)
    x = mos("nmos", x, y, 0.5, 8, 1, ["rm", "VSS"], "rm", rails, tracks)
    x = dummy("nmos", x, y, 0.5, 8, rails, tracks)
    x = dummy("nmos", x, y, 1, 4, rails, tracks)
    anchors["rc"] = column_x(x, 4, 1)
    x = mos("nmos", x, y, 1, 4, 1, ["rm", "rc"], "rc", rails, tracks)
    x = mos("nmos", x, y, 1, 4, 1, ["m2", "ch"], "rc", rails, tracks)
    x = mos("nmos", x, y, 1, 4, 1, ["rc", "rm"], "rc", rails, tracks)
    x = dummy("nmos", x, y, 1, 4, rails, tracks)
    x = mos("nmos", x, y, 0.3, 2, 1, ["VBL", "ch"], "enb", rails, tracks)
    x = mos("nmos", x, y, 0.5, 2, 1, ["ch", "cv"], "PRST", rails, tracks)
    return mos("nmos", x, y, 0.5, 2, 1, ["cv", "VCM"], "EN", rails, tracks)


def core_p_row():
    # error pair of 4/4 um units between dummies, then the tail switches
    # The sixth unit's e1 drain lies over the mirror's e1 column, and the last switch's rc drain over the
    # replica cascode's, which keeps e1 and rc short.
    tracks, y, rails = band("core", "ntap1", 4)
    x = anchors["e1"] - column_x(0, 4, 0) - 6 * step(4)
    x = dummy("pmos", x, y, 4, 4, rails, tracks)
    for columns, gate in PAIR:
        x = mos("pmos", x, y, 4, 4, 1, columns, gate, rails, tracks)
    dummy("pmos", x, y, 4, 4, rails, tracks)
    x = anchors["rc"] - column_x(0, 1, 1) - step(1)
    x = mos("pmos", x, y, 1, 1, 1, ["tf", "ts"], "fastb", rails, tracks)
    return mos("pmos", x, y, 1, 1, 1, ["rf", "rc"], "fastb", rails, tracks)


def tails_row():
    # slow tail and its replica with their drains in common centroid, then the fast tails
    # Their drains reach the core channel on metal 3 lines through the error pair's row where it has no
    # pins. rc rises straight from the replica cascode through both rows to xcrc.
    tracks, y, rails = band("tails", "ntap1", 1)
    x = anchors["rc"] - column_x(0, 10, 5)
    crossings.append(("rc", anchors["rc"], "core", "tails"))
    crossings.append(("ts", column_x(x, 10, 1), "core", "tails"))
    crossings.append(("rc", anchors["rc"], "tails", "passive"))
    x = mos("pmos", x, y, 8, 10, 8, interleaved(["ts", "rc", "rc", "ts"], "VDD"), "psl", rails, tracks)
    for drain in ["tf", "rf"]:
        crossings.append((drain, column_x(x, 12.5, 0), "core", "tails"))
        x = mos("pmos", x, y, 1, 12.5, 1, [drain, "VDD"], "pb", rails, tracks)
    return x


def resistors(x0, y):
    # degeneration halves ABBA between dummies and substrate ties, the injection resistor beside them
    passive = channels["passive"]
    columns = [x0 + 2.25 + index * RES_PITCH for index in range(6)]
    for strip in columns:
        pcell("rppd", strip - 0.25, y, w="0.5u", l=f"{HALF_L}u")
    bottom = y - 0.28
    top_end = y + HALF_L + 0.28
    ties = [x0, columns[-1] + 1.75]
    for tie in ties:
        pcell("ptap1", tie, y - 1.0, w="1u", l=f"{HALF_L + 2}u")
        passive.stub("VSS", tie + 0.5, y - 0.8)
    for head in (bottom, top_end):
        hwire("Metal1", head, ties[0] + 0.5, columns[0], 0.3)
        hwire("Metal1", head, columns[-1], ties[1] + 0.5, 0.3)

    # both halves of a resistor hang from it and turn at the top
    turns = Tracks(["ra", "rb"], top_end + 1.0)
    for first, second, end, turn in [(1, 4, "s1", "ra"), (2, 3, "s2", "rb")]:
        passive.stub("it", columns[first], bottom)
        passive.stub(end, columns[second], bottom)
        turns.stub(turn, columns[first], top_end)
        turns.stub(turn, columns[second], top_end)
    turns.draw()

    # xrinj, with SUM dropped past its lower head on metal 3
    x = ties[1] + 2.75
    pcell("rppd", x - 0.25, y, w="0.5u", l=f"{INJ_L}u")
    passive.stub("inj", x, bottom)
    passive.drop("SUM", x, y + INJ_L + 0.2)
    return x + 3.0


def top_exit(net, x, stack_y, plate_y):
    box("TopMetal1", x - 0.82, stack_y - 0.82, x + 0.82, plate_y + 1.0)
    cut("TopVia1", x, stack_y, 0.42, ["Metal5"], 0.1)
    via(x, stack_y, 3, 5)
    channels["passive"].tap(net, x, stack_y)


def bottom_exit(net, x, stack_y, plate_y):
    box("Metal5", x - 0.5, stack_y - 0.25, x + 0.5, plate_y)
    via(x, stack_y, 3, 5)
    channels["passive"].tap(net, x, stack_y)


def capacitors(x0, stack_y):
    # ch units in a 4 x 3 array; the small capacitors and xcpc take the two right places of the lowest row
    pitch = CH_SIDE + CAP_GAP
    y0 = stack_y + 2.4
    spot = {(column, row): (x0 + column * pitch, y0 + row * pitch) for column in range(4) for row in range(3)}
    units = [place for place in spot if place not in [(2, 0), (3, 0)]]
    for place in units:
        pcell("cmim", *spot[place], w=f"{CH_SIDE}u", l=f"{CH_SIDE}u")

    # bottom plates merged into one VSS plate, top plates joined by bars
    box("Metal5", x0 - 0.6, y0 + pitch - 0.6, spot[(3, 2)][0] + CH_SIDE + 0.6, spot[(3, 2)][1] + CH_SIDE + 0.6)
    box("Metal5", x0 - 0.6, y0 - 0.6, spot[(1, 0)][0] + CH_SIDE + 0.6, y0 + pitch)
    middle = CH_SIDE / 2
    for row in range(3):
        last = 1 if row == 0 else 3
        hwire("TopMetal1", spot[(0, row)][1] + middle, x0 + 1.0, spot[(last, row)][0] + CH_SIDE - 1.0, 3.0)
    for column in range(4):
        first = 0 if column < 2 else 1
        vwire("TopMetal1", spot[(column, 0)][0] + middle, spot[(column, first)][1] + 1.0,
              spot[(column, 2)][1] + CH_SIDE - 1.0, 3.0)

    # exits to the channel below
    left, _ = spot[(0, 0)]
    top_exit("ch", left + middle, stack_y, y0)
    for x in (left + 4.0, spot[(1, 0)][0] + middle):
        bottom_exit("VSS", x, stack_y, y0)

    # xcrc on the left of its place, under the replica tail, xccomp on the right with a bar up to the ch unit
    left, _ = spot[(2, 0)]
    pcell("cmim", left, y0, w=f"{CRC_SIDE}u", l=f"{CRC_SIDE}u")
    top_exit("rc", left + 4.0, stack_y, y0)
    bottom_exit("VSS", left + 7.5, stack_y, y0)
    comp = left + 14.0
    pcell("cmim", comp, y0, w=f"{COMP_SIDE}u", l=f"{COMP_SIDE}u")
    vwire("TopMetal1", comp + COMP_SIDE / 2, y0 + 1.0, spot[(2, 1)][1] + 1.0, 1.64)
    bottom_exit("fastb", comp + COMP_SIDE / 2, stack_y, y0)

    left, _ = spot[(3, 0)]
    pcell("cmim", left, y0, w=f"{CPC_SIDE}u", l=f"{CPC_SIDE}u")
    top_exit("pc", left + 8.0, stack_y, y0)
    bottom_exit("VDD", left + 18.0, stack_y, y0)


# device rows, each facing its own channel
ends = [bias_row(), inject_row(), window_n_row(), window_p_row(), diode_row(), core_n_row(), core_p_row(),
        tails_row()]
right = max(ends) + 0.5
for tap, bottom, ceiling in rows:
    ring(tap, RING_X, bottom, right, ceiling)
    if tap == "ntap1":
        box("NWell", RING_X - 0.24, bottom - 0.24, right + 0.24, ceiling + 0.24)

# passives above the last row
channels["passive"] = Tracks(CHANNELS["passive"], level + TRACK_CLEAR)
stack_y = max(channels["passive"].y.values()) + 1.0
cap_x = resistors(LEFT, stack_y + 0.1)
capacitors(cap_x, stack_y)

# supplies: VSS over the left sides of the rings, VDD over the right sides
order = list(CHANNELS)
for net, x, tap in [("VSS", RING_X + RING / 2, "ptap1"), ("VDD", right - RING / 2, "ntap1")]:
    levels = [(bottom + ceiling) / 2 for kind, bottom, ceiling in rows if kind == tap]
    for y in levels:
        via(x, y, 1, 3)
    served = [name for name in order if net in CHANNELS[name]]
    vwire("Metal3", x, min(levels) - 0.3, channels[served[-1]].y[net] + 0.3, 0.6)
    for name in served:
        channels[name].tap(net, x, channels[name].y[net])

# links between channels
for index, net in enumerate(LINKS):
    link(net, LINK_X + index * TRACK_PITCH, *[channels[name] for name in order if net in CHANNELS[name]])
for net, x, lower, upper in crossings:
    link(net, x, channels[lower], channels[upper])

# tracks and ports
for net, name in PORTS.items():
    channels[name].reach[net].append(0.3)
for tracks in channels.values():
    tracks.draw()
for net, name in PORTS.items():
    port("Metal2", net, 0.3, channels[name].y[net])
first_p = next(bottom for kind, bottom, ceiling in rows if kind == "ptap1")
first_n = next(bottom for kind, bottom, ceiling in rows if kind == "ntap1")
port("Metal1", "VSS", RING_X + RING / 2, first_p + RING / 2)
port("Metal1", "VDD", RING_X + RING / 2, first_n + RING / 2)

finish(OUTPUT)
