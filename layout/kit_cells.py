import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# spacing, in um
DEVICE_GAP = 1.3        # after the gate contact beside a device
RING = 1.0
RING_GAP = 0.9          # guard ring to device active
PIN_RISE = 0.78         # active edge to its pins, past the gate strap
TRACK_PITCH = 0.6

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = None
top = None
layer = {}


def start(name):
    global layout, top
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer.update({key: layout.layer(*number) for key, number in LAYERS.items()})


def finish(output):
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    size = top.dbbox()
    print(f"{output}: {size.width():.1f} x {size.height():.1f} um")


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    corners = snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))
    top.shapes(layer[name]).insert(db.DBox(*corners))


def hwire(name, y, x1, x2, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


def cut(name, x, y, size, pads=(), enclosure=0.0):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    half = size / 2 + enclosure
    for pad in pads:
        box(pad, x - half, y - half, x + half, y + half)


def via(x, y, lowest, highest):
    # pads are tall so that a lone pad still has the minimum area
    for level in range(lowest, highest):
        cut(f"Via{level}", x, y, 0.19)
        for metal in METALS[level - 1:level + 1]:
            box(metal, x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def port(name, text, x, y):
    box(name + ".pin", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    top.shapes(layer[name + ".text"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


class Tracks:
    def __init__(self, names, y0):
        self.y = {name: y0 + index * TRACK_PITCH for index, name in enumerate(names)}
        self.reach = {name: [] for name in names}

    def drop(self, net, x, y):
        via(x, y, 1, 3)
        self.tap(net, x, y)

    def tap(self, net, x, y):
        track = self.y[net]
        vwire("Metal3", x, y, track + (0.145 if track > y else -0.145), 0.24)
        cut("Via2", x, track, 0.19)
        self.reach[net].append(x)

    def stub(self, net, x, y, segment=None):
        track = self.y[net]
        vwire("Metal1", x, y, track + (0.15 if track > y else -0.15), 0.3)
        cut("Via1", x, track, 0.19)
        (self.reach[net] if segment is None else segment).append(x)

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                hwire("Metal2", self.y[net], min(xs) - 0.25, max(xs) + 0.25, 0.3)


def link(net, x, *channels):
    # one metal 3 line at x through the net's track in every channel
    levels = [tracks.y[net] for tracks in channels]
    for tracks in channels:
        far = max(levels) if tracks.y[net] < max(levels) else min(levels)
        tracks.tap(net, x, far)


def mos(kind, x, y, w, l, ng, columns, gate, rails, tracks):
    """Columns name the net of each source or drain; those in rails run away from the channel."""
    pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    channel = 1 if min(tracks.y.values()) > y else -1
    near = y + finger if channel > 0 else y
    strap = near + channel * 0.18
    pin_y = near + channel * PIN_RISE
    gate_x = x + width + 0.4

    # gate strap on the channel side, contact beside the device
    box("GatPoly", x + 0.34, strap, gate_x + 0.15, strap + channel * 0.3)
    contact_y = strap + channel * 0.15
    cut("Cont", gate_x, contact_y, 0.16, ["GatPoly"], 0.07)
    box("Metal1", gate_x - 0.13, contact_y - 0.13, gate_x + 0.13, contact_y + 0.13)
    if gate in rails:
        vwire("Metal1", gate_x, contact_y, rails[gate], 0.26)
    else:
        vwire("Metal1", gate_x, contact_y, pin_y, 0.26)
        tracks.drop(gate, gate_x, pin_y)

    for index, net in enumerate(columns):
        column_x = x + 0.15 + index * pitch
        if net in rails:
            vwire("Metal1", column_x, y + finger / 2, rails[net], 0.2)
        else:
            vwire("Metal1", column_x, y + finger / 2, pin_y, 0.16)
            tracks.drop(net, column_x, pin_y)
    return x + width + DEVICE_GAP


def ring(tap, x1, y1, x2, y2):
    # four tap cells; the kit's contact grid would clash where they overlap, so they are bridged
    gap = 0.3
    side = y2 - y1 - 2 * RING - 2 * gap
    pcell(tap, x1, y1, w=f"{x2 - x1}u", l=f"{RING}u")
    pcell(tap, x1, y2 - RING, w=f"{x2 - x1}u", l=f"{RING}u")
    for left in (x1, x2 - RING):
        pcell(tap, left, y1 + RING + gap, w=f"{RING}u", l=f"{side}u")
        for bottom in (y1 + RING - 0.1, y2 - RING - gap - 0.1):
            box("Activ", left, bottom, left + RING, bottom + gap + 0.2)
            box("Metal1", left + 0.08, bottom - 0.1, left + RING - 0.08, bottom + gap + 0.3)
            if tap == "ptap1":
                box("pSD", left - 0.03, bottom, left + RING + 0.03, bottom + gap + 0.2)
