#!/usr/bin/env python3
# ======================================================================================================
# ldo_core.py    layout of the LDO core on SG13G2
# ======================================================================================================
import argparse
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# ------------------------------------------------------------------------------------------------------
# Layers and pitches
# ------------------------------------------------------------------------------------------------------

GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
NWELL     = (31, 0)
THICKOX   = (44, 0)
PIN3      = (30, 2)
TEXT3     = (30, 25)

TRACK_PITCH = 0.8       # Metal2 tracks 0.3 um wide, 0.5 um apart
TRACK_WIDTH = 0.3
TRUNK_PITCH = 1.0       # Metal3 trunks 0.3 um wide
TRUNK_WIDTH = 0.3
ROW_GAP     = 3.0       # channel to the wells and implants of the next row
DEVICE_GAP  = 1.2

PORTS = ["VSW", "VSS", "VREFS", "FB", "VOUT", "NBIAS", "GDRV", "GATE"]

# ------------------------------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------------------------------

# resistor entries: name, w, l, west net, east net
RESISTOR_ROWS = [
    [("XREO", 0.5, 110, "EO", "VSS"), ("XRS5", 0.5, 35, "S5", "VSS")],
    [("XRS4", 1.3, 191, "S4", "VSS")],
    [("XRS3", 1.3, 191, "S3", "VSS")],
]

# MOS entries: name, PCell, w, l, drain, gate, source. Names ending in a or b are halves of one
# schematic device, which LVS merges. DUMMY devices have every terminal on one net.
NMOS_ROW = [
    ("TAP",),
    ("XMN5",    "nmosHV", 8,   1,    "D6",    "X1",    "S5"),
    ("TAP",),
    ("XMNB",    "nmosHV", 1,   4,    "PBIAS", "NBIAS", "VSS"),
    ("XMNH1",   "nmosHV", 2,   4,    "HOLDB", "NBIAS", "VSS"),
    ("XMND2",   "nmosHV", 3,   4,    "HD",    "NBIAS", "VSS"),
    ("TAP",),
    ("XMND1",   "nmosHV", 0.5, 0.45, "HOLDD", "HOLDB", "HD"),
    ("XMNI",    "nmosHV", 0.5, 0.45, "HOLD",  "HOLDB", "VSS"),
    ("XMND",    "nmosHV", 0.5, 2,    "VREFS", "HOLD",  "VSS"),
    ("XMBS3",   "nmosHV", 2,   0.45, "S3",    "HOLDD", "VSS"),
    ("XMBS4",   "nmosHV", 2,   0.45, "S4",    "HOLDD", "VSS"),
    ("TAP",),
    # load in D A B | tap | B A D
    ("DUMMY",   "nmosHV", 8,   10,   "VSS",   "VSS",   "VSS"),
    ("XMN3a",   "nmosHV", 8,   10,   "N1",    "N1",    "S3"),
    ("XMN4a",   "nmosHV", 8,   10,   "X1",    "N1",    "S4"),
    ("TAP",),
    ("XMN4b",   "nmosHV", 8,   10,   "X1",    "N1",    "S4"),
    ("XMN3b",   "nmosHV", 8,   10,   "N1",    "N1",    "S3"),
    ("DUMMY",   "nmosHV", 8,   10,   "VSS",   "VSS",   "VSS"),
    ("TAP",),
]

# input pair in D ABB AAB BAD order, with an n-well tie at TAIL between groups for LU.a
PAIR_A = ("pmosHV", 20, 5, "N1", "FB",    "TAIL")
PAIR_B = ("pmosHV", 20, 5, "X1", "VREFS", "TAIL")
PAIR_D = ("pmosHV", 20, 5, "TAIL", "TAIL", "TAIL")
PAIR_ROW = [("NTAP", "TAIL"), ("DUMMY",) + PAIR_D]
for index, side in enumerate("ABBAABBA"):
    PAIR_ROW.append((f"XMP{1 if side == 'A' else 2}{'ABCD'[index // 2]}",) + (PAIR_A if side == "A" else PAIR_B))
    if index in (1, 3, 5):
        PAIR_ROW.append(("NTAP", "TAIL"))
PAIR_ROW += [("DUMMY",) + PAIR_D, ("NTAP", "TAIL")]

# The follower and the second stage's mirror sit at the left edge, next to the EO and D6 trunks,
# because every 10 fF on EO costs the inner loop about 5 degrees at 100 uA.
SUPPLY_ROW = [
    ("NTAP", "GDRV"),
    ("XMPF",    "pmosHV", 8,   0.45, "VSS",   "EO",    "GDRV"),
    ("GAP", 3.0),
    ("NTAP", "VSW"),
    ("XMPH2",   "pmosHV", 1,   0.45, "EO",    "HOLDB", "VSW"),
    ("XMP7",    "pmosHV", 4,   0.45, "EO",    "D6",    "VSW"),
    ("XMP6",    "pmosHV", 2,   0.45, "D6",    "D6",    "VSW"),
    ("XMPH3",   "pmosHV", 2,   0.45, "GDRV",  "HOLDB", "VSW"),
    ("XMPS",    "pmosHV", 15,  1,    "GDRV",  "PBIAS", "VSW"),
    ("XMPT",    "pmosHV", 5,   1,    "TAIL",  "PBIAS", "VSW"),
    ("XMPB",    "pmosHV", 0.5, 1,    "PBIAS", "PBIAS", "VSW"),
    ("XMPH1",   "pmosHV", 5,   1,    "HOLDB", "PBIAS", "VSW"),
    ("XMPH4",   "pmosHV", 0.5, 0.45, "X1",    "HOLDB", "VSW"),
    ("XMPI",    "pmosHV", 0.5, 0.45, "HOLD",  "HOLDB", "VSW"),
    ("XMPD",    "pmosHV", 0.5, 0.45, "HOLDD", "HOLDB", "VSW"),
    ("NTAP", "VSW"),
    ("PASS",),
    ("NTAP", "VSW"),
]

# name, size, top plate, bottom plate
CAPACITORS = [
    ("XCM",  39,  "VOUT",  "X1"),
    ("XCX1", 29,  "X1",    "VSS"),
    ("XCPB", 6,   "PBIAS", "VSW"),
    ("XCH",  14,  "HOLDB", "VSS"),
    ("XCHD", 11.5, "HOLDD", "VSS"),
]

# pass device: 20 fingers of 10 um, sources and drains alternating
PASS = dict(w=200, l=0.45, ng=20, drain="VOUT", gate="GATE", source="VSW")


# ------------------------------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ldo_core")
        self.terminals = []       # net, channel, x, y, width of each Metal1 riser
        self.landings = []        # net, channel, x of each stack from above
        self.channels = []        # lowest track y of each channel, and its nets
        self.rows_top = 0.0

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        boxes = [trans * polygon.to_dtype(self.layout.dbu).bbox() for polygon in region.each()]
        return sorted(boxes, key=lambda item: (item.left, item.bottom))

    def rise(self, net, box, width=None):
        self.terminals.append((net, len(self.channels), box.center().x, box.top, width or min(box.width(), 0.16)))

    # --------------------------------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------------------------------

    def mos(self, entry, x, y):
        name, pcell, w, l, drain, gate, source = entry
        cell, trans = self.pcell(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
        left, right = self.shapes(cell, trans, METAL1)
        self.rise(source, left)
        self.rise(drain, right)
        poly = self.shapes(cell, trans, GATPOLY)[0]
        self.gate_head(gate, poly, y + w)
        return poly.right + 0.34 - x

    def gate_head(self, net, poly, active_top):
        # Contacts stay 0.3 um clear of the active and 0.145 um inside the gate's edges.
        self.box(GATPOLY, poly.left, poly.top - 0.01, poly.right, active_top + 0.6)
        inner_left, inner_right = poly.left + 0.145, poly.right - 0.145
        count = max(1, int((inner_right - inner_left + 0.18) // 0.34))
        start = (inner_left + inner_right) / 2 - (count * 0.34 - 0.18) / 2
        for index in range(count):
            left = start + index * 0.34
            self.box(CONT, left, active_top + 0.3, left + 0.16, active_top + 0.46)
        pad = db.DBox(start, active_top + 0.25, start + count * 0.34 - 0.18, active_top + 0.51)
        self.box(METAL1, pad.left, pad.bottom, pad.right, pad.top)
        centre = (pad.left + pad.right) / 2
        self.rise(net, db.DBox(centre - 0.08, pad.bottom, centre + 0.08, pad.top))

    def pass_device(self, x, y):
        cell, trans = self.pcell("pmosHV", {"w": f"{PASS['w']}u", "l": f"{PASS['l']}u", "ng": PASS["ng"]}, x, y)
        for index, strip in enumerate(self.shapes(cell, trans, METAL1)):
            self.rise(PASS["source"] if index % 2 == 0 else PASS["drain"], strip)
        gates = self.shapes(cell, trans, GATPOLY)
        left, right = gates[0].left, gates[-1].right

        # gate bar under the fingers, riser on the left
        self.box(GATPOLY, left, y - 0.70, right, y - 0.17)
        position = left + 0.1
        while position + 0.16 < right - 0.1:
            self.box(CONT, position, y - 0.60, position + 0.16, y - 0.44)
            position += 0.5
        self.box(METAL1, x - 0.9, y - 0.65, right, y - 0.39)
        self.rise(PASS["gate"], db.DBox(x - 0.9, y - 0.65, x - 0.74, y - 0.39))
        return gates[-1].right + 0.34 - x

    def tap(self, kind, net, x, y, height):
        # ntap1 is drawn 1 um wide, which NBL.a needs of its buried layer.
        params = {"w": "1u", "l": f"{height}u"} if kind == "ntap1" else {"w": "0.78u", "l": f"{height}u"}
        cell, trans = self.pcell(kind, params, x, y)
        self.rise(net, self.shapes(cell, trans, METAL1)[0], 0.3)
        return cell.bbox().to_dtype(self.layout.dbu).width()

    def resistor(self, entry, x, y):
        name, w, l, west, east = entry
        cell, trans = self.pcell("rhigh", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x + l + 0.61, y, 90)
        right, left = sorted(self.shapes(cell, trans, METAL1), key=lambda item: -item.left)
        self.rise(west, left)
        self.rise(east, right)
        return l + 1.22

    # --------------------------------------------------------------------------------------------------
    # Rows and channels
    # --------------------------------------------------------------------------------------------------

    def row(self, entries, wells=None, oxide=True):
        y = self.rows_top + ROW_GAP
        height = max(_height(entry) for entry in entries)
        x = 0.0
        spans = {}
        for entry in entries:
            start = x
            kind = entry[0]
            if kind == "GAP":
                x += entry[1]
                continue
            if kind == "TAP":
                x += self.tap("ptap1", "VSS", x, y, height)
            elif kind == "NTAP":
                x += self.tap("ntap1", entry[1], x, y, height)
            elif kind == "PASS":
                x += self.pass_device(x + 0.9, y) + 0.9
            elif len(entry) == 5:
                x += self.resistor(entry, x, y)
            else:
                x += self.mos(entry, x, y)
            if wells is not None:
                well = entry[1] if kind == "NTAP" else wells.get(kind, wells["*"])
                spans.setdefault(well, []).extend([start, x])
            x += DEVICE_GAP

        # one n-well for each body net, thick oxide over the whole row
        for well, edges in spans.items():
            self.box(NWELL, min(edges) - 0.62, y - 1.1, max(edges) + 0.62, y + height + 0.8)
        if oxide:
            self.box(THICKOX, -0.7, y - 1.1, x - DEVICE_GAP + 0.7, y + height + 0.8)
        self.open_channel(y + height + 0.9)

    def open_channel(self, bottom):
        channel = len(self.channels)
        nets = sorted({item[0] for item in self.terminals + self.landings if item[1] == channel})
        base = bottom + 1.0
        self.channels.append((base, nets))
        self.rows_top = base + TRACK_PITCH * (len(nets) - 1) + TRACK_WIDTH / 2

    def track_y(self, channel, net):
        base, nets = self.channels[channel]
        return base + TRACK_PITCH * nets.index(net)

    def capacitors(self):
        # Each plate reaches the last channel below the capacitor row through its own tab and stack.
        channel = len(self.channels)
        x = 20.0
        plan = []
        for name, size, top, bottom in CAPACITORS:
            plan.append((name, size, top, bottom, x))
            self.landings += [(top, channel, x + 1.5), (bottom, channel, x + 4.0)]
            x += size + 6.0
        return plan

    def draw_capacitors(self, plan):
        channel = len(self.channels) - 1
        y = self.rows_top + 4.0
        for name, size, top, bottom, x in plan:
            self.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
            top_y, bottom_y = self.track_y(channel, top), self.track_y(channel, bottom)

            # top plate: TopMetal1 tab down past the Metal5 plate, then a stack to Metal2
            self.box(TOPMETAL1, x + 0.7, top_y - 0.85, x + 2.35, y + 1.0)
            self.square(TOPVIA1, x + 1.5, top_y, 0.21)
            self.square(METAL5, x + 1.5, top_y, 0.41)
            self.stack(x + 1.5, top_y)

            # bottom plate: Metal5 tab
            self.box(METAL5, x + 3.6, bottom_y - 0.3, x + 4.4, y)
            self.stack(x + 4.0, bottom_y)

    def stack(self, x, y):
        for via in (VIA2, VIA3, VIA4):
            self.square(via, x, y, 0.095)
        for metal in (METAL2, METAL3, METAL4):
            self.square(metal, x, y, 0.2)

    def route(self):
        # Metal1 risers and their landings
        for net, channel, x, y, width in self.terminals:
            track = self.track_y(channel, net)
            self.box(METAL1, x - width / 2, y - 0.01, x + width / 2, track)
            self.square(METAL1, x, track, 0.145)
            self.square(VIA1, x, track, 0.095)

        # Landings of one net closer than 0.8 um are bridged, to avoid a Metal1 notch.
        landings = {}
        for net, channel, x, *_ in self.terminals:
            landings.setdefault((channel, net), []).append(x)
        for (channel, net), xs in landings.items():
            xs.sort()
            track = self.track_y(channel, net)
            for left, right in zip(xs, xs[1:]):
                if right - left < 0.8:
                    self.box(METAL1, left, track - 0.145, right, track + 0.145)

        # trunks for nets in several channels
        spans = {}
        for net, channel, x, *_ in self.terminals + self.landings:
            spans.setdefault(net, {}).setdefault(channel, []).append(x)
        trunks = {}
        for net in sorted(spans, key=lambda name: (name not in ("EO", "D6", "GDRV"), name)):
            if len(spans[net]) > 1 or net in PORTS:
                trunks[net] = -2.0 - TRUNK_PITCH * len(trunks)
        for net, channels in spans.items():
            for channel, xs in channels.items():
                y = self.track_y(channel, net)
                ends = xs + ([trunks[net]] if net in trunks else [])
                self.box(METAL2, min(ends) - 0.3, y - TRACK_WIDTH / 2, max(ends) + 0.3, y + TRACK_WIDTH / 2)
                if net in trunks:
                    self.square(VIA2, trunks[net], y, 0.095)
            if net in trunks:
                ys = [self.track_y(channel, net) for channel in channels]
                top = self.rows_top + 1.0 if net in PORTS else max(ys) + 0.3
                self.box(METAL3, trunks[net] - TRUNK_WIDTH / 2, min(ys) - 0.3, trunks[net] + TRUNK_WIDTH / 2, top)
                if net in PORTS:
                    self.label(net, trunks[net], top - 0.3)
        return trunks

    def label(self, net, x, y):
        self.square(PIN3, x, y, TRUNK_WIDTH / 2)
        self.top.shapes(self.layout.layer(*TEXT3)).insert(db.DText(net, db.DTrans(x, y)))


def _height(entry):
    if entry[0] in ("TAP", "NTAP"):
        return 2.0
    if entry[0] == "PASS":
        return PASS["w"] / PASS["ng"]
    if entry[0] == "GAP":
        return 0.0
    return entry[1] if len(entry) == 5 else entry[2]


# ------------------------------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------------------------------

def build():
    drawing = Drawing()
    drawing.row(PAIR_ROW, wells={"*": "TAIL"})
    drawing.row(NMOS_ROW)
    drawing.row(SUPPLY_ROW, wells={"*": "VSW", "XMPF": "GDRV"})
    for index, entries in enumerate(RESISTOR_ROWS):
        if index == len(RESISTOR_ROWS) - 1:
            plan = drawing.capacitors()
        drawing.row(entries, oxide=False)
    drawing.draw_capacitors(plan)
    drawing.route()
    return drawing


def render(gds, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1000, 800)


def main():
    parser = argparse.ArgumentParser(description="Draws the LDO core and writes its GDS.")
    parser.add_argument("gds", nargs="?", default="build/gds/ldo_core.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    arguments = parser.parse_args()

    drawing = build()
    os.makedirs(os.path.dirname(os.path.abspath(arguments.gds)), exist_ok=True)
    drawing.layout.write(arguments.gds)
    if arguments.png:
        render(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
