# ==============================================================================
# safrix_core.py      Drawn row conveyor and row mux
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "m1label": (68, 5), "m1pin": (68, 16), "via1": (68, 44),
    "m2": (69, 20), "m2label": (69, 5), "m2pin": (69, 16), "via2": (69, 44),
    "m3": (70, 20), "m3label": (70, 5), "m3pin": (70, 16), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}

LAYER_PROPERTIES = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# ------------------------------------------------------------------------------
# Row geometry (um)
# ------------------------------------------------------------------------------

RAIL      = (0.10, 0.80)    # supply rail on met1
TAP       = (0.25, 0.65)    # substrate or well tap under the rail
DIFF_Y    = 1.30            # bottom of every device diffusion
SD        = 0.32            # contacted source or drain between two gates
SD_END    = 0.305           # end strip past the last gate
STRIP     = 0.26            # met1 strip over a contact column
PITCH     = 0.46            # channel track pitch on met2
TRACK     = 0.28            # channel track width


def grid(value):
    return round(value * 200) / 200


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}          # net -> list of (x, y) where a met1 riser starts
        self.tracks = {}
        self.top = 0.0
        self.landings = {}      # net -> x where a via from above lands on its track
        self.caps = []

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        x0, y0, x1, y1 = (grid(v) for v in (x0, y0, x1, y1))
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y, size):
        x0, y0 = grid(x - size / 2), grid(y - size / 2)
        self.box(layer, x0, y0, x0 + size, y0 + size)

    def column(self, layer, x, y0, y1, size, space):
        count = max(1, int((y1 - y0 + space) // (size + space)))
        start = grid((y0 + y1) / 2 - (count * size + (count - 1) * space) / 2)
        left = grid(x - size / 2)
        for i in range(count):
            self.box(layer, left, start + i * (size + space), left + size, start + i * (size + space) + size)

    def row_of(self, layer, x0, x1, y, size, space):
        count = max(1, int((x1 - x0 + space) // (size + space)))
        start = grid((x0 + x1) / 2 - (count * size + (count - 1) * space) / 2)
        bottom = grid(y - size / 2)
        for i in range(count):
            self.box(layer, start + i * (size + space), bottom, start + i * (size + space) + size, bottom + size)

    def label(self, net, layer, x, y):
        self.box(layer + "pin", x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        index = self.layout.layer(*LAYERS[layer + "label"])
        self.cell.shapes(index).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def pin(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))
        self.top = max(self.top, y)

    # --------------------------------------------------------------------------
    # Supply rail with its tap
    # --------------------------------------------------------------------------

    def rail(self, x0, x1, well, tap=True):
        self.box("m1", x0, RAIL[0], x1, RAIL[1])
        if not tap:
            return
        self.box("li", x0 + 0.1, TAP[0] + 0.04, x1 - 0.1, TAP[1] - 0.04)
        self.box("tap", x0 + 0.05, TAP[0], x1 - 0.05, TAP[1])
        self.box("nsdm" if well else "psdm", x0 - 0.075, TAP[0] - 0.125, x1 + 0.075, TAP[1] + 0.125)
        self.row_of("licon", x0 + 0.2, x1 - 0.2, sum(TAP) / 2, 0.17, 0.17)
        self.row_of("mcon", x0 + 0.2, x1 - 0.2, sum(TAP) / 2, 0.17, 0.19)

    # --------------------------------------------------------------------------
    # MOS stack: one diffusion, gates between listed strips
    # --------------------------------------------------------------------------

    def stack(self, x, strips, gates, width, length, kind, lvt=False, supply="VSS", joined=False):
        """Draw one diffusion with len(gates) fingers, return its right edge."""
        top = DIFF_Y + width
        gate_x = []
        position = x + SD_END
        for i in range(len(gates)):
            gate_x.append(position)
            position += length + SD
        right = gate_x[-1] + length + SD_END

        self.box("diff", x, DIFF_Y, right, top)
        implant = "psdm" if kind == "p" else "nsdm"
        # implants run 0.3 past the diffusion, so neighbours in a row merge
        self.box(implant, x - 0.3, DIFF_Y - 0.125, right + 0.3, top + 0.125)
        if lvt:
            self.box("lvtn", x - 0.3, DIFF_Y - 0.18, right + 0.3, top + 0.18)

        # source and drain strips
        centres = [x + 0.06 + 0.085] + [g + length + 0.16 for g in gate_x[:-1]] + [right - 0.06 - 0.085]
        for net, cx in zip(strips, centres):
            self.column("licon", cx, DIFF_Y + 0.06, top - 0.06, 0.17, 0.17)
            self.box("li", cx - 0.085, DIFF_Y - 0.02, cx + 0.085, top + 0.02)
            self.column("mcon", cx, DIFF_Y + 0.06, top - 0.06, 0.17, 0.19)
            if net == supply:
                self.box("m1", cx - STRIP / 2, RAIL[1] - 0.1, cx + STRIP / 2, top)
            else:
                self.box("m1", cx - STRIP / 2, DIFF_Y, cx + STRIP / 2, top)
                self.pin(net, cx, top)

        # gates
        head = top + 0.33
        if length >= 0.5:
            for gx, net in zip(gate_x, gates):
                self.box("poly", gx, DIFF_Y - 0.15, gx + length, head + 0.165)
                cx = gx + length / 2
                self.cut("licon", cx, head, 0.17)
                self.box("npc", cx - 0.2, head - 0.2, cx + 0.2, head + 0.2)
                self.box("li", cx - 0.085, head - 0.165, cx + 0.085, head + 0.165)
                if joined:
                    continue
                self.cut("mcon", cx, head, 0.17)
                self.box("m1", cx - STRIP / 2, head - 0.145, cx + STRIP / 2, head + 0.145)
                self.pin(net, cx, head)

            # Gates joined on li and taken up by one riser past the end, so
            # no gate riser runs beside the drain risers between the fingers.
            if joined:
                assert len(set(gates)) == 1
                cx = right + 0.3
                self.box("li", gate_x[0] + length / 2 - 0.085, head - 0.085, cx + 0.085, head + 0.085)
                self.cut("mcon", cx, head, 0.17)
                self.box("m1", cx - STRIP / 2, head - 0.145, cx + STRIP / 2, head + 0.145)
                self.pin(gates[0], cx, head)
        else:
            assert len(set(gates)) == 1
            bar = top + 0.3
            for gx in gate_x:
                self.box("poly", gx, DIFF_Y - 0.15, gx + length, bar + 0.15)
            cx = right + 0.4
            self.box("poly", gate_x[0], bar, cx + 0.165, bar + 0.15)
            self.box("poly", cx - 0.165, bar - 0.1, cx + 0.165, bar + 0.25)
            self.cut("licon", cx, bar + 0.075, 0.17)
            self.box("npc", cx - 0.2, bar - 0.125, cx + 0.2, bar + 0.275)
            self.box("li", cx - 0.085, bar - 0.09, cx + 0.085, bar + 0.24)
            self.cut("mcon", cx, bar + 0.075, 0.17)
            self.box("m1", cx - STRIP / 2, bar - 0.07, cx + STRIP / 2, bar + 0.22)
            self.pin(gates[0], cx, bar + 0.075)
            right = cx + 0.165
        return right

    # --------------------------------------------------------------------------
    # Serpentine of res_high_po, one dummy segment each side
    # --------------------------------------------------------------------------

    def resistor(self, x, first, last, length, count):
        """Segments joined by li1 at alternate ends; first at the top of segment 0."""
        body = grid(length / count)
        low = DIFF_Y + 2.08
        high = low + body
        ceiling = high + 2.08
        centres = [x + 0.635 + 0.175 + i * 0.83 for i in range(count + 2)]
        for i, cx in enumerate(centres):
            self.box("poly", cx - 0.175, DIFF_Y, cx + 0.175, ceiling)
            self.box("polyres", cx - 0.175, low, cx + 0.175, high)
            self.box("npc", cx - 0.27, DIFF_Y - 0.095, cx + 0.27, ceiling + 0.095)
            for y0, y1 in ((low - 2.0, low), (high, high + 2.0)):
                self.box("licon", cx - 0.095, y0, cx + 0.095, y1)
                self.box("li", cx - 0.175, min(y0, y1 - 2.0) - 0.08, cx + 0.175, y1 + 0.08)
                self.column("mcon", cx, y0 + 0.03, y1 - 0.03, 0.17, 0.19)
                self.box("m1", cx - 0.125, y0 - 0.055, cx + 0.125, y1 + 0.055)
        self.box("rpm", centres[0] - 0.635, DIFF_Y - 0.2, centres[-1] + 0.635, ceiling + 0.2)
        self.box("psdm", centres[0] - 0.285, DIFF_Y - 0.11, centres[-1] + 0.285, ceiling + 0.11)

        # dummies tied to ground at both heads
        for cx in (centres[0], centres[-1]):
            self.box("m1", cx - 0.13, RAIL[1] - 0.1, cx + 0.13, high + 1.975)

        # links, alternating bottom and top
        real = centres[1:-1]
        for i in range(count - 1):
            y0, y1 = ((low - 2.08, low + 0.08) if i % 2 == 0 else (high - 0.08, high + 2.08))
            self.box("li", real[i] - 0.175, y0, real[i + 1] + 0.175, y1)

        # terminals
        self.pin(first, real[0], high + 1.0)
        if count % 2 == 0:
            self.pin(last, real[-1], high + 1.0)
        else:
            assert last == "VSS"
            self.box("m1", real[-1] - 0.13, RAIL[1] - 0.1, real[-1] + 0.13, low - 0.025)
        self.top = max(self.top, ceiling + 0.2)
        return centres[-1] + 0.635

    # --------------------------------------------------------------------------
    # MIM capacitor, top plate to the right, bottom plate to the left
    # --------------------------------------------------------------------------

    def capacitor(self, x, width, length, top_net, bottom_net):
        self.landings.setdefault(bottom_net, []).append(x - 0.8)
        self.landings.setdefault(top_net, []).append(x + width + 1.7)
        self.caps.append((x, width, length, top_net, bottom_net))
        return x + width + 3.6

    def plates(self, ceiling):
        """Draw the capacitors hanging from the ceiling, with tabs down to their tracks."""
        for x, width, length, top_net, bottom_net in self.caps:
            y = ceiling - 0.2 - length
            ty, by = self.tracks[top_net], self.tracks[bottom_net]
            self.box("capm", x, y, x + width, y + length)
            self.box("m3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
            self.box("m4", x + 0.15, y + 0.15, x + width - 0.15, y + length - 0.15)
            for cx in [x + 0.4 + i * 0.4 for i in range(int((width - 0.6) // 0.4))]:
                self.column("via3", cx, y + 0.3, y + length - 0.3, 0.2, 0.2)

            # bottom plate tab on the left
            self.box("m3", x - 1.4, min(by - 0.3, y - 0.2), x - 0.2, max(by + 0.3, y + length + 0.2))
            self.cut("via2", x - 0.8, by, 0.2)

            # top plate tab on the right, down to a met3 island
            island = x + width + 1.7
            self.box("m4", x + width - 0.6, min(ty - 0.3, y + 0.15), island + 0.3, max(ty + 0.3, y + length - 0.15))
            self.box("m3", island - 0.3, ty - 0.3, island + 0.3, ty + 0.3)
            self.cut("via3", island, ty, 0.2)
            self.cut("via2", island, ty, 0.2)

    # --------------------------------------------------------------------------
    # Channel above the row: one met2 track a net, met1 risers
    # --------------------------------------------------------------------------

    def tie(self, net, x):
        self.pins.setdefault(net, []).append((x, RAIL[1] - 0.1))

    def channel(self, order, left=0.0):
        base = self.top + 0.6
        spans = {}
        for net, points in list(self.pins.items()) + [(n, [(x, 0)]) for n, xs in self.landings.items() for x in xs]:
            xs = [p[0] for p in points]
            if net in spans:
                xs += spans[net]
            spans[net] = [min(xs), max(xs)]
        for i, net in enumerate(order):
            y = base + i * PITCH
            self.tracks[net] = y
            x0, x1 = spans.get(net, (left, left))
            self.box("m2", x0 - 0.3, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)
        self.spans = spans
        for net, points in self.pins.items():
            y = self.tracks[net]
            for px, py in points:
                self.box("m1", px - STRIP / 2, py, px + STRIP / 2, y + 0.16)
                self.cut("via1", px, y, 0.15)
        return base + len(order) * PITCH

    def to_edge(self, net, x):
        y = self.tracks[net]
        self.box("m2", x, y - TRACK / 2, self.spans[net][0], y + TRACK / 2)
        self.label(net, "m2", x + 0.15, y)


# ==============================================================================
# Row mux
# ==============================================================================

def rowmux(layout):
    c = Cell(layout, "safrix_rowmux")
    x = 0.6

    # nfet switches, each its own diffusion
    x = c.stack(x, ["ROW", "VSS"], ["SG"], 2.0, 0.15, "n") + 0.55
    x = c.stack(x, ["PRE", "ROW", "PRE"], ["SP", "SP"], 2.0, 0.15, "n") + 0.55
    x = c.stack(x, ["X", "ROW", "X"], ["SC", "SC"], 2.0, 0.15, "n") + 0.55
    x = c.stack(x, ["ROW", "CAL"], ["SK"], 2.0, 0.15, "n") + 0.55
    x = c.stack(x, ["ROW", "XS"], ["SC"], 0.42, 0.15, "n") + 0.55
    x = c.stack(x, ["XS", "X"], ["scb"], 0.42, 0.15, "n") + 0.55
    x = c.stack(x, ["VSS", "scb"], ["SC"], 0.42, 0.15, "n") + 0.55
    x = c.stack(x, ["VSS", "VSS"], ["scb"], 2.0, 4.0, "n") + 0.3
    c.rail(0.0, x, well=False)

    # inverter pfet and load in their own well
    well = x + 0.6
    x = c.stack(well + 0.4, ["VDD", "scb"], ["SC"], 0.84, 0.15, "p", supply="VDD") + 0.55
    x = c.stack(x, ["VDD", "VDD"], ["scb"], 2.0, 4.0, "p", supply="VDD") + 0.4
    c.rail(well + 0.2, x - 0.2, well=True)
    c.box("nwell", well, -0.1, x, DIFF_Y + 2.0 + 0.6)

    # channel, XS between the ground switch's supply and X
    order = ["SG", "SP", "PRE", "CAL", "SK", "SC", "scb", "ROW", "X", "XS"]
    top = c.channel(order)
    for net in ["ROW", "X", "XS", "PRE", "CAL", "SG", "SP", "SC", "SK"]:
        c.to_edge(net, 0.0)
    c.label("VSS", "m1", 0.3, sum(RAIL) / 2)
    c.label("VDD", "m1", x - 0.4, sum(RAIL) / 2)
    return c

# ==============================================================================
# Row conveyor
# ==============================================================================

def conveyor(layout):
    c = Cell(layout, "safrix_conveyor")

    # --------------------------------------------------------------------------
    # Input pair in its own well on the tail, common centroid
    # --------------------------------------------------------------------------

    # ends are dummies on the tail, then XS XS Y Y Y Y XS XS
    well = 0.4
    x = well + 0.6
    x = c.stack(x, ["tail", "tail", "ny", "tail", "o1", "tail", "o1", "tail", "ny", "tail", "tail"],
                ["tail", "XS", "XS", "Y", "Y", "Y", "Y", "XS", "XS", "tail"],
                7.5, 4, "p", lvt=True, supply="tail") + 0.6
    c.rail(well + 0.2, x - 0.2, well=True)
    c.box("nwell", well, -0.1, x, DIFF_Y + 7.5 + 0.4)
    c.tie("tail", x - 0.3)

    # --------------------------------------------------------------------------
    # PMOS bias sink and its resistors, beside the PMOS they bias
    # --------------------------------------------------------------------------

    # Kept next to XMPB and XMP3C, so pb and pcas stay a few um long. Their
    # ground capacitance, over the whole cell, lagged them behind VDD.
    x = start_bias = x + 1.0
    c.tie("VSS", x + 0.3)
    x += 1.0
    x = c.stack(x, ["nts", "pcas", "nts"], ["IBIAS", "IBIAS"], 2, 4, "n") + 0.6
    c.rail(start_bias, x, well=False)
    x += 0.6
    x = c.resistor(x, "nts", "VSS", 47, 3) + 1.0
    x = c.resistor(x, "pb", "pcas", 80, 6) + 1.0
    c.box("m1", start_bias, RAIL[0], x, RAIL[1])

    # --------------------------------------------------------------------------
    # PMOS on VDD: second stage, bias, tail, mirror and cascodes
    # --------------------------------------------------------------------------

    # pb gates joined on li, one riser a device, because every riser over the
    # substrate adds about 0.8 fF from pb to ground
    well = x + 0.4
    start = x = well + 0.6
    x = c.stack(x, ["p3d", "gate", "p3d", "gate", "p3d"], ["pcas"] * 4, 4, 1, "p", lvt=True, supply="VDD", joined=True) + 0.6
    x = c.stack(x, ["VDD", "p3d", "VDD", "p3d", "VDD"], ["pb"] * 4, 4, 2, "p", lvt=True, supply="VDD", joined=True) + 0.6
    x = c.stack(x, ["VDD", "pb", "VDD"], ["pb", "pb"], 4, 2, "p", lvt=True, supply="VDD", joined=True) + 0.6
    x = c.stack(x, ["VDD", "tail", "VDD", "tail", "VDD"], ["pb"] * 4, 5.3325, 2, "p", lvt=True, supply="VDD", joined=True) + 0.6
    x = c.stack(x, ["VDD", "pcd", "VDD"], ["pcd", "pcd"], 2, 2, "p", lvt=True, supply="VDD") + 0.6

    # mirror, dummies on VDD, then P1 P1 P2 P2 P2 P2 P1 P1
    x = c.stack(x, ["VDD", "VDD", "m1d", "VDD", "m2d", "VDD", "m2d", "VDD", "m1d", "VDD", "VDD"],
                ["VDD"] + ["drain"] * 8 + ["VDD"], 7.5, 3, "p", lvt=True, supply="VDD") + 0.6
    vdd_point = x

    # cascodes in units of two fingers, P1C P2C P2C P1C P1C P2C P2C P1C
    x = c.stack(x, ["VDD", "VDD"], ["VDD"], 5, 2, "p", lvt=True, supply="VDD") + 0.6
    for unit in "ABBAABBA":
        strips = ["m1d", "drain", "m1d"] if unit == "A" else ["m2d", "Z", "m2d"]
        x = c.stack(x, strips, ["pc", "pc"], 5, 2, "p", lvt=True, supply="VDD", joined=True) + 0.6
    x = c.stack(x, ["VDD", "VDD"], ["VDD"], 5, 2, "p", lvt=True, supply="VDD") + 0.6
    c.rail(well + 0.2, x - 0.2, well=True)
    c.box("nwell", well, -0.1, x, DIFF_Y + 7.5 + 0.4)
    c.tie("VDD", start - 0.3)
    c.tie("VDD", x - 0.3)

    # --------------------------------------------------------------------------
    # NMOS: input cascode, second stage, loads, sinks and bias
    # --------------------------------------------------------------------------

    x = start_n = x + 1.0
    c.tie("VSS", x + 0.3)
    x += 1.0
    x = c.stack(x, ["X", "drain", "X", "drain", "X"], ["gate"] * 4, 5, 1, "n", lvt=True, joined=True) + 0.6
    x = c.stack(x, ["VSS", "gate", "VSS", "gate", "VSS"], ["o1"] * 4, 3, 4, "n", lvt=True) + 0.6

    # loads, dummies on ground, then LS LS LY LY LY LY LS LS
    x = c.stack(x, ["VSS", "VSS", "ny", "VSS", "o1", "VSS", "o1", "VSS", "ny", "VSS", "VSS"],
                ["VSS"] + ["ny"] * 8 + ["VSS"], 2, 4, "n", lvt=True) + 0.6

    # standing-current sinks either side of their reference
    x = c.stack(x, ["VSS", "VSS"], ["VSS"], 2, 4, "n") + 0.6
    x = c.stack(x, ["sxs", "X", "sxs"], ["nbf", "nbf"], 2, 4, "n") + 0.6
    x = c.stack(x, ["nbs", "IBIAS", "nbs"], ["IBIAS", "IBIAS"], 2, 4, "n") + 0.6
    x = c.stack(x, ["szs", "Z", "szs"], ["nbf", "nbf"], 2, 4, "n") + 0.6
    x = c.stack(x, ["VSS", "VSS"], ["VSS"], 2, 4, "n") + 0.6
    x = c.stack(x, ["ncs", "pc", "ncs"], ["IBIAS", "IBIAS"], 1, 4, "n") + 0.6
    c.rail(start_n, x, well=False)

    # --------------------------------------------------------------------------
    # Resistors
    # --------------------------------------------------------------------------

    x += 0.6
    # Segments are at most 16.5 um, as long as the 40 um row allows, because
    # every segment adds one contact head (about 0.7 kohm) to the extracted
    # value. An odd count ends on the ground rail.
    resistors = [
        ("sxs",   "VSS",  47,  3), ("nbs", "VSS", 47, 3), ("szs", "VSS", 47, 3),
        ("ncs",   "VSS",  94,  7),
        ("IBIAS", "nbf",  190, 12),
        ("pcd",   "pc",   280, 18),
        ("gate",  "cz",   22,  2),
    ]
    for first, last, length, count in resistors:
        x = c.resistor(x, first, last, length, count) + 1.0
    c.box("m1", start_n, RAIL[0], x, RAIL[1])
    end = x + 0.3
    c.tie("VSS", end)
    c.label("VSS", "m1", start_n + 0.3, sum(RAIL) / 2)
    c.label("VDD", "m1", vdd_point, sum(RAIL) / 2)

    # --------------------------------------------------------------------------
    # Capacitors over the channel
    # --------------------------------------------------------------------------

    x = 2.0
    x = c.capacitor(x, 30, 30, "nbf", "VSS") + 17.0
    x = c.capacitor(x, 20, 20, "pc", "VDD") + 1.0
    x = c.capacitor(x, 10, 10, "drain", "VDD") + 1.0
    x = c.capacitor(x, 28, 28, "cz", "o1") + 1.0
    x = c.capacitor(x, 6.5, 6.5, "m2d", "VSS") + 1.0

    # --------------------------------------------------------------------------
    # Channel, XS between two ground tracks
    # --------------------------------------------------------------------------

    order = ["VSS", "XS", "VSSX", "Y", "tail", "ny", "o1", "cz", "gate", "VSSA", "X", "drain", "Z",
             "m1d", "m2d", "VSSB", "VDD", "pcas", "pb", "pc", "pcd", "p3d", "VSSC", "IBIAS", "nbf",
             "nbs", "nts", "ncs", "sxs", "szs"]
    c.landings.setdefault("VSSX", []).append(2.0 - 0.8)

    # ground shields, tied to the VSS track by one riser at the right end
    for shield in ["VSSA", "VSSB", "VSSC"]:
        c.landings.setdefault(shield, []).append(0.3)
        c.pins.setdefault(shield, []).append((end, RAIL[1] - 0.1))
    top = c.channel(order)
    c.cut("via2", 2.0 - 0.8, c.tracks["VSSX"], 0.2)
    ceiling = max(top, 31.4)
    c.plates(ceiling)
    for net in ["X", "XS", "Y", "Z", "IBIAS"]:
        c.to_edge(net, 0.0)
    c.box("m2", 0.0, c.tracks["VSS"] - TRACK / 2, 2.0, c.tracks["VSS"] + TRACK / 2)
    c.box("m2", 0.0, c.tracks["VSSX"] - TRACK / 2, 2.0, c.tracks["VSSX"] + TRACK / 2)

    # ground cover over XS from the filter capacitor to the input pair
    cover = (c.tracks["VSS"] - 0.3, c.tracks["VSSX"] + 0.3)
    c.box("m3", 31.0, cover[0], c.spans["XS"][1] + 1.0, cover[1])
    return c


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def picture(folder, image):
    """Both cells on one sheet, the row mux under the conveyor's left end."""
    import klayout.lay as lay

    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("safrix_core")
    for name, offset in (("safrix_conveyor", 0.0), ("safrix_rowmux", -12.0)):
        part = db.Layout()
        part.read(str(Path(folder) / f"{name}.gds"))
        child = sheet.create_cell(name)
        child.copy_tree(part.top_cells()[0])
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, offset))))
    path = Path(folder) / "safrix_core.gds"
    sheet.write(str(path))

    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(Path(LAYER_PROPERTIES)))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(image), 2000, 260, 0, 0, 0, db.DBox(), False)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for build in [rowmux, conveyor]:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = build(layout)
        layout.write(str(folder / f"{cell.cell.name}.gds"))


# python3 layout/safrix_core.py [FOLDER] [--picture IMAGE]
if __name__ == "__main__":
    arguments = sys.argv[1:]
    image = None
    if "--picture" in arguments:
        image = arguments.pop(arguments.index("--picture") + 1)
        arguments.remove("--picture")
    target = arguments[0] if arguments else "build/gds"
    main(target)
    if image:
        picture(target, image)
