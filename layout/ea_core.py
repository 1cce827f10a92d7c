#!/usr/bin/env python3
# ldo_ea layout

import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout" / "ldo_ea.gds"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# devices of spice/ldo_ea.sp
# Fingers split W into equal fingers; copies are the netlist's m.  DUM is the input pair's end dummy
# (every terminal on TAIL), drawn but not in the netlist.
DEVICES = """
name     device         W     L     fingers copies D      G          S     B
XMB4     nfet_01v8      1     2     1       1      VBPW   VBN        VSS   VSS
XMBPW    pfet_01v8      8     2     1       1      VBPW   VBPW       VIN   VIN
XMB5     pfet_01v8      2     2     1       1      VBNW   VBP        VIN   VIN
XMBNW    nfet_01v8      2     8     1       1      VBNW   VBNW       VSS   VSS
XMB1     pfet_01v8      2     2     1       1      VCN    VBP        VIN   VIN
XMCN     nfet_01v8      0.42  8     1       1      VCN    VCN        VSS   VSS
XMB2     nfet_01v8      1     2     1       1      VCP    VBN        VSS   VSS
XMCP     pfet_01v8      0.5   4     1       1      VCP    VCP        VIN   VIN
XMT      pfet_01v8      64    2     8       1      TAIL   VBPW       VIN   VIN
XMIN1A   pfet_01v8      30    0.5   4       1      X1     FB         TAIL  TAIL
XMIN1B   pfet_01v8      30    0.5   4       1      X1     FB         TAIL  TAIL
XMIN2A   pfet_01v8      30    0.5   4       1      X2     VREF       TAIL  TAIL
XMIN2B   pfet_01v8      30    0.5   4       1      X2     VREF       TAIL  TAIL
DUM      pfet_01v8      7.5   0.5   1       2      TAIL   TAIL       TAIL  TAIL
XMS1     nfet_01v8      16.8  8     4       1      X1     VBNW       VSS   VSS
XMS2     nfet_01v8      16.8  8     4       1      X2     VBNW       VSS   VSS
XMNC1    nfet_01v8      4     0.5   1       1      PG     VCN        X1    VSS
XMNC2    nfet_01v8      4     0.5   1       1      VG     VCN        X2    VSS
XMP1     pfet_01v8      16    2     4       1      Y1     PG         VIN   VIN
XMP2     pfet_01v8      16    2     4       1      Y2     PG         VIN   VIN
XMPC1    pfet_01v8      16    0.5   4       1      PG     VCP        Y1    VIN
XMPC2    pfet_01v8      16    0.5   4       1      VG     VCP        Y2    VIN
XMB3     nfet_01v8      1     2     1       1      VQP    VBN        VSS   VSS
XMFREF   pfet_01v8_lvt  1     4     1       20     VQP    VQP        VIN   VIN
XMFREF2  pfet_01v8_lvt  1     4     1       20     VQN    VQP        VIN   VIN
XMQN     nfet_01v8      1     2     1       20     VQN    VQN        VSS   VSS
XMB6A    nfet_01v8      0.42  8     1       1      VRF    VBN        N6    VSS
XMB6B    nfet_01v8      0.42  8     1       1      N6     VBN        VSS   VSS
XMRFD    pfet_01v8_lvt  0.42  1     1       1      VRF    VRF        VQP   VIN
XMRF     pfet_01v8_lvt  0.42  1     1       1      QF     VRF        VQP   VIN
XMB7A    pfet_01v8      0.42  8     1       1      VRR    VBP        N7    VIN
XMB7B    pfet_01v8      0.42  8     1       1      N7     VBP        VIN   VIN
XMRRD    nfet_01v8      0.42  1     1       1      VRR    VRR        VQN   VSS
XMRR     nfet_01v8      0.42  1     1       8      QR     VRR        VQN   VSS
XMB8A    nfet_01v8      0.42  8     1       1      VQN    VBN        N8    VSS
XMB8B    nfet_01v8      0.42  8     1       1      N8     VBN        VSS   VSS
XMHPG    nfet_01v8      0.42  0.15  1       1      VBNH   QFG_HOLD   VBN   VSS
XMHPO    nfet_01v8      0.42  0.15  1       1      VBNH   QFG_HOLDB  VSS   VSS
XMHPT    nfet_01v8      1     2     1       20     HPS    VBNH       VSS   VSS
XMHPA    nfet_01v8      40    1     8       1      HPD    VQP        HPS   VSS
XMHPB    nfet_01v8      40    1     8       1      HQP    HQP        HPS   VSS
XMHPLA   pfet_01v8_lvt  40    0.5   8       1      HPD    HPD        HPV   VIN
XMHPLB   pfet_01v8_lvt  40    0.5   8       1      HQP    HPD        HPV   VIN
XMHPH    pfet_01v8      8     0.5   2       1      HPV    QFG_HOLDB  VIN   VIN
XMHNG    nfet_01v8      0.42  0.15  1       1      VBPH   QFG_HOLD   VBP   VSS
XMHNO    pfet_01v8      0.42  0.15  1       1      VBPH   QFG_HOLD   VIN   VIN
XMHNT    pfet_01v8      2     2     1       40     HNS    VBPH       VIN   VIN
XMHNA    pfet_01v8_lvt  80    1     10      1      HND    VQN        HNS   HNS
XMHNB    pfet_01v8_lvt  80    1     10      1      HQN    HQN        HNS   HNS
XMHNLA   nfet_01v8_lvt  16    1     4       1      HND    HND        HNV   VSS
XMHNLB   nfet_01v8_lvt  16    1     4       1      HQN    HND        HNV   VSS
XMHNF    nfet_01v8      4     0.5   1       1      HNV    QFG_HOLD   VSS   VSS
XMHPK    pfet_01v8      0.42  0.15  1       1      HQP    QFG_HOLD   VQP   VIN
XMHNK    nfet_01v8      0.42  8     1       1      HQN    QFG_HOLDB  VQN   VSS
XMHF     pfet_01v8_lvt  4     0.35  1       1      QF     QFG_HOLDB  HQP   VIN
XMHFN    nfet_01v8_lvt  2     0.15  1       1      QF     QFG_HOLD   HQP   VSS
XMHR     nfet_01v8      2     0.15  1       1      QR     QFG_HOLD   HQN   VSS
XMFD     pfet_01v8_lvt  1     4     1       1      GN     QF         VIN   VIN
XMFT     pfet_01v8_lvt  1     4     1       1      TAIL   QF         VIN   VIN
XMND     nfet_01v8      2     1     1       1      GN     GN         VSS   VSS
XMNPD    nfet_01v8      2     1     1       2      X2     GN         VSS   VSS
XMRD     nfet_01v8      1     2     1       1      GP     QR         VSS   VSS
XMPD     pfet_01v8      2     1     1       1      GP     GP         VIN   VIN
XMPPU    pfet_01v8      2     1     1       2      Y2     GP         VIN   VIN
XMFB     pfet_01v8_lvt  5     1     2       1      NB     QF         VIN   VIN
XMFS     nfet_01v8      1     2     1       2      NB     VBN        VSS   VSS
XMFK     nfet_01v8      0.42  2     1       1      VIN    NG         NB    VSS
XMFRP    pfet_01v8      2     2     1       1      NG     VBP        VIN   VIN
XMFRK    nfet_01v8      0.42  2     1       8      NG     NG         NR    VSS
XMFRM    nfet_01v8      0.5   0.25  1       36     NR     NR         VSS   VSS
XMFM     nfet_01v8      0.5   0.25  1       1      NB     NB         VSS   VSS
XMFX     nfet_01v8      12    0.25  2       1      VG     NB         VSS   VSS
"""

# MIM capacitors: the top plate (capm, met4) first, the bottom plate (met3) second
CAPS = """
name  W   L   top  bottom  channel
XCM   20  20  VG   VOUT    1
XCC   34  34  X2   VOUT    2
XCQR  7   26  QR   VOUTQ   4
XCQF  7   26  QF   VOUTQ   6
"""

# floorplan, top row first
# A row's gates drop to the channel above it ("up") or below it ("down"), its sources and drains and its
# bulk taps to the other one.  A group is one well and tap: "BULK[ ring]: instance[:fingers] ...".
ROWS = [
    ("up", ["VIN: XMT XMBPW XMB5 XMB1 XMCP XMHPH XMHNT:20"]),
    ("up", ["TAIL ring: DUM:1 XMIN1A XMIN2A XMIN2B XMIN1B DUM:1", "HNS ring: XMHNA:5 XMHNB:10 XMHNA:5"]),
    ("down", ["VSS: XMS1:2 XMS2:4 XMS1:2 XMNPD XMNC2 XMNC1 XMND XMHNLA:2 XMHNLB:4 XMHNLA:2 XMHPT:10"]),
    ("up", ["VSS: XMBNW XMB4 XMB2 XMCN XMB3 XMQN XMB8A XMB8B XMRRD XMRR XMRD XMHNF XMHNG"]),
    ("down", ["VSS: XMHPT XMHPA:4 XMHPB:8 XMHPA:4 XMHPG XMHPO XMB6A XMB6B XMHNK XMHR XMHFN"]),
    ("up", ["VIN: XMP1:2 XMP2:4 XMP1:2 XMPC1 XMPC2 XMPD XMPPU XMB7A XMB7B XMHNO XMHPK XMHF XMFREF2:10"]),
    ("down", ["VIN: XMFREF XMFD XMFT XMRFD XMRF XMHPLA:4 XMHPLB:8 XMHPLA:4"]),
    ("up", ["VIN: XMHNT:20 XMFREF2:10"]),
    ("down", ["VIN: XMFRP XMFB", "VSS: XMFS XMFX XMFM XMFRM XMFRK:4 XMFK XMFRK:4"]),
]

# Track and spine order: the hold's switching nets are kept away from the high-impedance ones.  A 6.6 fF
# coupling from VBPH to VG, two met3 tracks side by side, dipped VOUT 34 mV at the hold's release (wake
# bench, tt).
QUIET = {"VG", "X1", "X2", "QF", "QR", "FB", "VREF", "PG", "GN", "GP", "TAIL", "Y1", "Y2"}
SWITCHING = {"QFG_HOLD", "QFG_HOLDB", "VBNH", "VBPH", "HPV", "HNV", "HPS", "HNS", "HPD", "HND"}

# The fall booster's nets stay within the last row: their spine is drawn beside that row's end, not in the
# column of spines. Tracks across the core gave NB 58 fF, 11 fF of it to VG, which holds NB down while VG falls.
LOCAL = ["NB", "NG", "NR"]

# probed by the benches by name, so labelled like the ports
INNER_LABELS = ["QF", "QR"]
PORTS = "VIN VSS VREF FB VG VOUT VOUTQ VBN VBP QFG_HOLD QFG_HOLDB PG GN GP HQP HQN VQP VQN".split()

# geometry (um), from the kit's rules with some margin
GRID = 0.005
SD = 0.42            # source/drain column between gates
LICON, LICON_PITCH = 0.17, 0.34
MCON_PITCH = 0.36
PAD = 0.32           # met1/met2 pad around mcon and via, and the met2 drop width
HEAD_GAP = 0.27      # diffusion edge to the gate contact's poly head
HEAD = 0.33          # gate contact head (poly and li)
TAP_GAP, TAP_H = 0.6, 0.41
EDGE = 0.5           # row box beyond taps and heads
ISLAND_GAP, LVT_GAP, GROUP_GAP = 0.8, 1.2, 3.6
TRACK_W, TRACK_PITCH, CHANNEL_MARGIN, CHANNEL_MIN = 0.4, 0.7, 0.6, 2.0
SPINE_W, SPINE_PITCH = 0.4, 0.8
CAP_MARGIN, CAP_GAP, BAR_W = 0.5, 2.5, 0.8


def track_order(net):
    return (0 if net in QUIET else 2 if net in SWITCHING else 1, net)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# layer table of the kit
def kit_layers():
    text = LYP.read_text()
    found = dict((name, (int(layer), int(datatype)))
                 for name, layer, datatype in re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", text))
    wanted = {"nwell": "nwell.drawing", "diff": "diff.drawing", "tap": "tap.drawing", "poly": "poly.drawing",
              "licon": "licon1.drawing", "npc": "npc.drawing", "nsdm": "nsdm.drawing", "psdm": "psdm.drawing",
              "lvtn": "lvtn.drawing", "li": "li1.drawing", "mcon": "mcon.drawing", "met1": "met1.drawing",
              "via": "via.drawing", "met2": "met2.drawing", "via2": "via2.drawing", "met3": "met3.drawing",
              "met3_label": "met3.label", "via3": "via3.drawing", "met4": "met4.drawing",
              "capm": "capm.drawing"}
    return {key: found[name] for key, name in wanted.items()}


LAYER = kit_layers()


class Device:
    def __init__(self, name, device, width, length, fingers, copies, drain, gate, source, bulk):
        self.name, self.device = name, device
        self.width, self.length = float(width), float(length)
        self.fingers, self.copies = int(fingers), int(copies)
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.finger_w = snap(self.width / self.fingers)
        self.total = self.fingers * self.copies
        self.lvt = device.endswith("_lvt")
        self.pmos = device.startswith("pfet")


def table(text):
    lines = [line.split() for line in text.strip().splitlines()]
    return [dict(zip(lines[0], line)) for line in lines[1:]]


def read_devices():
    devices = {}
    for row in table(DEVICES):
        devices[row["name"]] = Device(row["name"], row["device"], row["W"], row["L"], row["fingers"],
                                      row["copies"], row["D"], row["G"], row["S"], row["B"])
    return devices


class Shapes:
    """Rectangles by layer, kept apart from gdstk until the cell is written."""

    def __init__(self):
        self.rects, self.labels = [], []

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))


def centred(shapes, layer, x, y, size_x, size_y=None):
    size_y = size_x if size_y is None else size_y
    shapes.add(layer, x - size_x / 2, y - size_y / 2, x + size_x / 2, y + size_y / 2)


def stack(length, size, pitch, margin):
    """Centres of as many cuts of size at pitch as fit in length with margin at both ends."""
    count = max(1, int((length - 2 * margin - size + 1e-9) // pitch) + 1)
    start = snap((length - (count - 1) * pitch) / 2)
    return [snap(start + k * pitch) for k in range(count)]


# group of fingers into diffusion islands
class Island:
    def __init__(self, device, x0):
        self.device, self.x0 = device, x0
        self.columns, self.gates = [], []

    def width(self):
        return len(self.columns) * SD + sum(length for _, length in self.gates)


def expand(tokens, devices, used):
    """Devices of the fingers in drawing order; a bare name takes all its fingers not yet placed."""
    fingers = []
    for token in tokens:
        name, _, count = token.partition(":")
        device = devices[name]
        count = int(count) if count else device.total - used.get(name, 0)
        used[name] = used.get(name, 0) + count
        if used[name] > device.total:
            sys.exit(f"ea_core: {name} is given {used[name]} fingers in the floorplan, the table has {device.total}")
        fingers += [device] * count
    return fingers


def islands_of(fingers):
    islands = []
    for index, device in enumerate(fingers):
        last = islands[-1] if islands else None
        shares = (last is not None and last.device.device == device.device and last.device.finger_w == device.finger_w
                  and last.columns[-1] in (device.source, device.drain))
        if shares:
            left = last.columns[-1]
            right = device.drain if left == device.source else device.source
            island = last
        else:
            gap = 0 if last is None else (LVT_GAP if last.device.lvt != device.lvt else ISLAND_GAP)
            x0 = 0 if last is None else last.x0 + last.width() + gap
            island = Island(device, x0)
            islands.append(island)
            following = fingers[index + 1] if index + 1 < len(fingers) else None
            left, right = device.source, device.drain
            if following is not None and following.device == device.device and following.finger_w == device.finger_w \
                    and left in (following.source, following.drain) and right not in (following.source, following.drain):
                left, right = right, left
            island.columns.append(left)
        island.gates.append((device, device.length))
        island.columns.append(right)
    return islands


class Row:
    """One row of groups, drawn in local coordinates: source/drain side at y = 0, gates above."""

    def __init__(self, orientation, groups, devices, used):
        self.up = orientation == "up"
        self.groups = []
        x = 0.0
        for text in groups:
            head, _, body = text.partition(":")
            bulk, *flags = head.split()
            fingers = expand(body.split(), devices, used)
            islands = islands_of(fingers)
            for island in islands:
                island.x0 = snap(island.x0 + x)
            group = {"bulk": bulk, "ring": "ring" in flags, "islands": islands, "x0": x, "pmos": fingers[0].pmos}
            for device in fingers:
                if device.pmos != group["pmos"] or device.bulk != bulk:
                    sys.exit(f"ea_core: {device.name} does not belong in the {bulk} group")
            group["x1"] = snap(islands[-1].x0 + islands[-1].width())
            group["top"] = max(island.device.finger_w for island in islands)
            self.groups.append(group)
            x = group["x1"] + GROUP_GAP + (2.0 if group["ring"] else 0)
        self.top = max(group["top"] for group in self.groups)
        ring = any(group["ring"] for group in self.groups)
        self.local_bottom = -(TAP_GAP + TAP_H + EDGE)
        self.local_top = self.top + HEAD_GAP + HEAD + (0.6 + TAP_H if ring else 0) + EDGE
        self.height = snap(self.local_top - self.local_bottom)
        self.width = x - GROUP_GAP

    def place(self, x, y_bottom):
        self.x, self.y_bottom = x, y_bottom

    def gy(self, local):
        """Global y of a local y."""
        if self.up:
            return self.y_bottom + (local - self.local_bottom)
        return self.y_bottom + self.height - (local - self.local_bottom)

    def rect(self, shapes, layer, x0, y0, x1, y1):
        shapes.add(layer, self.x + x0, self.gy(y0), self.x + x1, self.gy(y1))

    def draw(self, shapes, drops):
        """Draws devices, taps and wells; each terminal leaves a met2 drop (x, y, net, side)."""
        for group in self.groups:
            self.draw_group(shapes, drops, group)

    def draw_group(self, shapes, drops, group):
        pmos, top = group["pmos"], group["top"]
        gx0, gx1 = group["x0"], group["x1"]
        implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
        sd_side = "below" if self.up else "above"
        gate_side = "above" if self.up else "below"

        # diffusion, gates and contacts
        for island in group["islands"]:
            self.draw_island(shapes, drops, island, sd_side, gate_side)
        self.rect(shapes, implant, gx0 - 0.13, -0.13, gx1 + 0.13, top + 0.13)
        self.draw_lvtn(shapes, group)

        # bulk tap: a stripe on the source/drain side, or a ring
        tap_top = -TAP_GAP
        if group["ring"]:
            inner = (gx0 - 0.6, tap_top, gx1 + 0.6, top + HEAD_GAP + HEAD + 0.6)
            sides = [(inner[0] - TAP_H, inner[1] - TAP_H, inner[2] + TAP_H, inner[1]),
                     (inner[0] - TAP_H, inner[3], inner[2] + TAP_H, inner[3] + TAP_H),
                     (inner[0] - TAP_H, inner[1], inner[0], inner[3]),
                     (inner[2], inner[1], inner[2] + TAP_H, inner[3])]
            drop_x = inner[0] - TAP_H / 2
        else:
            sides = [(gx0 - 1.0, tap_top - TAP_H, gx1 + 0.6, tap_top)]
            drop_x = gx0 - 0.6
        for side in sides:
            self.draw_tap(shapes, tap_implant, *side)
        drops.append((self.x + drop_x, self.gy(tap_top - TAP_H / 2), group["bulk"], sd_side))

        # well
        if pmos:
            left, bottom = sides[0][0] - 0.3, sides[0][1] - 0.3
            right = max(side[2] for side in sides) + 0.3
            up = max(side[3] for side in sides) + 0.3 if group["ring"] else top + HEAD_GAP + HEAD + 0.3
            self.rect(shapes, "nwell", left, bottom, right, up)

    def draw_tap(self, shapes, implant, x0, y0, x1, y1):
        self.rect(shapes, "tap", x0, y0, x1, y1)
        self.rect(shapes, implant, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
        horizontal = (x1 - x0) > (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        # keep the cuts of a ring's sides clear of its corners
        margin = 0.2 if horizontal else TAP_H + 0.3
        for offset in stack(length, LICON, 0.51, margin):
            cx, cy = ((x0 + offset, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + offset))
            self.rect(shapes, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.rect(shapes, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        if horizontal:
            middle = (y0 + y1) / 2
            self.rect(shapes, "li", x0, middle - 0.165, x1, middle + 0.165)
            self.rect(shapes, "met1", x0, middle - PAD / 2, x1, middle + PAD / 2)
        else:
            # overlap the ring's horizontal sides
            middle = (x0 + x1) / 2
            self.rect(shapes, "li", middle - 0.165, y0 - 0.2, middle + 0.165, y1 + 0.2)
            self.rect(shapes, "met1", middle - PAD / 2, y0 - 0.2, middle + PAD / 2, y1 + 0.2)

    def draw_lvtn(self, shapes, group):
        run = []
        for island in group["islands"] + [None]:
            if island is not None and island.device.lvt:
                run.append(island)
                continue
            if run:
                x0, x1 = run[0].x0, run[-1].x0 + run[-1].width()
                height = max(item.device.finger_w for item in run)
                self.rect(shapes, "lvtn", x0 - 0.25, -0.25, x1 + 0.25, height + 0.25)
            run = []

    def draw_island(self, shapes, drops, island, sd_side, gate_side):
        w = island.device.finger_w
        x = island.x0
        self.rect(shapes, "diff", x, 0, x + island.width(), w)
        self.rect(shapes, "npc", x, w + HEAD_GAP + HEAD / 2 - 0.185, x + island.width(), w + HEAD_GAP + HEAD / 2 + 0.185)
        licons = stack(w, LICON, LICON_PITCH, 0.06)
        li_y0, li_y1 = licons[0] - 0.085 - 0.08, licons[-1] + 0.085 + 0.08
        mcons = [snap(li_y0 + offset) for offset in stack(li_y1 - li_y0, LICON, MCON_PITCH, 0)]
        for index, net in enumerate(island.columns):
            cx = x + SD / 2
            for cy in licons:
                self.rect(shapes, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.rect(shapes, "li", cx - 0.165, li_y0, cx + 0.165, li_y1)
            for cy in mcons:
                self.rect(shapes, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.rect(shapes, "met1", cx - PAD / 2, mcons[0] - 0.145, cx + PAD / 2, mcons[-1] + 0.145)
            drops.append((self.x + cx, self.gy(mcons[0]), net, sd_side))
            x += SD
            if index < len(island.gates):
                device, length = island.gates[index]
                gx = x + length / 2
                head_w = max(length, HEAD)
                self.rect(shapes, "poly", x, -0.13, x + length, w + HEAD_GAP)
                self.rect(shapes, "poly", gx - head_w / 2, w + HEAD_GAP, gx + head_w / 2, w + HEAD_GAP + HEAD)
                hy = w + HEAD_GAP + HEAD / 2
                self.rect(shapes, "licon", gx - 0.085, hy - 0.085, gx + 0.085, hy + 0.085)
                self.rect(shapes, "li", gx - HEAD / 2, hy - HEAD / 2, gx + HEAD / 2, hy + HEAD / 2)
                self.rect(shapes, "mcon", gx - 0.085, hy - 0.085, gx + 0.085, hy + 0.085)
                self.rect(shapes, "met1", gx - PAD / 2, hy - PAD / 2, gx + PAD / 2, hy + PAD / 2)
                drops.append((self.x + gx, self.gy(hy), device.gate, gate_side))
                x += length


class Channel:
    """Horizontal met3 tracks between two rows: the row above's nets in the upper half, the row below's in the lower."""

    def __init__(self):
        self.upper, self.lower = {}, {}

    def height(self):
        count = len(self.upper) + len(self.lower)
        return max(CHANNEL_MIN, snap(2 * CHANNEL_MARGIN + max(0, count - 1) * TRACK_PITCH))

    def place(self, y_bottom):
        self.y_bottom = y_bottom
        self.y_top = y_bottom + self.height()
        self.tracks = []
        # quiet nets beside the rows, switching nets in the middle
        for index, net in enumerate(sorted(self.upper, key=track_order)):
            self.tracks.append({"net": net, "y": snap(self.y_top - CHANNEL_MARGIN - index * TRACK_PITCH),
                                "xs": self.upper[net], "half": "upper"})
        for index, net in enumerate(sorted(self.lower, key=track_order)):
            self.tracks.append({"net": net, "y": snap(self.y_bottom + CHANNEL_MARGIN + index * TRACK_PITCH),
                                "xs": self.lower[net], "half": "lower"})


def via_stack(shapes, layer, x, y, size, lower, upper, lower_enc, upper_enc):
    centred(shapes, layer, x, y, size)
    centred(shapes, lower, x, y, size + 2 * lower_enc)
    centred(shapes, upper, x, y, size + 2 * upper_enc)


def build():
    devices = read_devices()
    used = {}
    rows = [Row(orientation, groups, devices, used) for orientation, groups in ROWS]
    caps = table(CAPS)

    # every device drawn with all its fingers
    for device in devices.values():
        if used.get(device.name, 0) != device.total:
            sys.exit(f"ea_core: {device.name} has {device.total} fingers in the table, "
                     f"{used.get(device.name, 0)} in the floorplan")

    # cap column on the left, bars beside it, rows beyond
    cap_width = max(float(cap["W"]) for cap in caps) + 2 * CAP_MARGIN
    bar_x = snap(cap_width + 1.5)
    rows_x = snap(bar_x + BAR_W + 1.5)

    # nets of each channel, from a dry run of the drawing
    channels = [Channel() for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        row.place(rows_x, 0)
        drops = []
        row.draw(Shapes(), drops)
        for x, _, net, side in drops:
            half = channels[index].lower if side == "above" else channels[index + 1].upper
            half.setdefault(net, []).append(x)
    for cap in caps:
        channel = channels[int(cap["channel"])]
        # a plate whose net has no track there gets one in the lower half, beside the plate's middle
        if cap["top"] not in channel.upper and cap["top"] not in channel.lower:
            channel.lower[cap["top"]] = []

    # stack channels and rows from the top down
    y = 0.0
    for index, channel in enumerate(channels):
        y -= channel.height()
        channel.place(y)
        if index < len(rows):
            y -= rows[index].height
            rows[index].place(rows_x, y)

    shapes, drops = Shapes(), []
    for index, row in enumerate(rows):
        found = []
        row.draw(shapes, found)
        drops += [(index, *drop) for drop in found]
    right = max(rows_x + row.width for row in rows) + 1.5

    # caps: each beside its channel, stacked downwards
    cap_bottom = None
    bars = {}
    for cap in caps:
        channel = channels[int(cap["channel"])]
        width, height = float(cap["W"]), float(cap["L"])
        centre = (channel.y_top + channel.y_bottom) / 2
        top = centre + height / 2
        if cap_bottom is not None:
            top = min(top, cap_bottom - CAP_GAP)
        x0, y0 = CAP_MARGIN, snap(top - height)
        shapes.add("capm", x0, y0, x0 + width, y0 + height)
        shapes.add("met3", x0 - CAP_MARGIN, y0 - CAP_MARGIN, x0 + width + CAP_MARGIN, y0 + height + CAP_MARGIN)
        if cap_bottom is not None and cap["bottom"] == previous["bottom"]:
            shapes.add("met3", 0, y0 + height, x0 + width + CAP_MARGIN, cap_bottom)
        for vx in stack(width, 0.2, 1.0, 0.5):
            for vy in stack(height, 0.2, 1.0, 0.5):
                centred(shapes, "via3", x0 + vx, y0 + vy, 0.2)
        shapes.add("met4", x0 + 0.3, y0 + 0.3, bar_x + BAR_W, y0 + height - 0.3)
        tracks = [track for track in channel.tracks if track["net"] == cap["top"]]
        for track in tracks:
            if not y0 + 0.5 < track["y"] < y0 + height - 0.5:
                sys.exit(f"ea_core: {cap['name']} does not reach channel {cap['channel']}")
            track["xs"] = track["xs"] + [bar_x + BAR_W / 2]
            via_stack(shapes, "via3", bar_x + BAR_W / 2, track["y"], 0.2, "met3", "met4", 0.1, 0.1)
        bars[cap["top"]] = len(tracks)
        shapes.label("met3_label", cap["bottom"], x0 + width / 2, y0 + height / 2)
        cap_bottom, previous = y0 - CAP_MARGIN, cap

    # met2 drops from each terminal to its track
    for row_index, x, y, net, side in drops:
        channel = channels[row_index if side == "above" else row_index + 1]
        half = "lower" if side == "above" else "upper"
        track = next(t for t in channel.tracks if t["net"] == net and t["half"] == half)
        centred(shapes, "via", x, y, 0.15)
        end = track["y"] + (0.185 if track["y"] > y else -0.185)
        start = y - 0.16 if track["y"] > y else y + 0.16
        shapes.add("met2", x - PAD / 2, start, x + PAD / 2, end)
        centred(shapes, "via2", x, track["y"], 0.2)

    # links: a net in several channels gets a met4 spine, one in both halves of a channel a met2 jumper
    where = {}
    for index, channel in enumerate(channels):
        for track in channel.tracks:
            where.setdefault(track["net"], []).append((index, track))
    spines = sorted((net for net, found in where.items() if len({index for index, _ in found}) > 1), key=track_order)
    jumpers = sorted(net for net, found in where.items() if net not in spines and len(found) > 1
                     and bars.get(net) != len(found))
    jumper_x = {net: snap(right + 0.5 + k * SPINE_PITCH) for k, net in enumerate(jumpers)}
    spine_x0 = right + 1.0 + len(jumpers) * SPINE_PITCH
    spine_x = {net: snap(spine_x0 + k * SPINE_PITCH) for k, net in enumerate(n for n in spines if n not in LOCAL)}
    local_x0 = rows_x + rows[-1].width + 1.0
    spine_x.update({net: snap(local_x0 + k * SPINE_PITCH) for k, net in enumerate(LOCAL) if net in spines})
    for net, found in where.items():
        ys = [track["y"] for _, track in found]
        for _, track in found:
            x0 = min(track["xs"]) - 0.3
            x1 = max(track["xs"]) + 0.3
            if net in spine_x:
                x1 = spine_x[net] + 0.3
                via_stack(shapes, "via3", spine_x[net], track["y"], 0.2, "met3", "met4", 0.1, 0.1)
            if net in jumper_x:
                x1 = jumper_x[net] + 0.3
                centred(shapes, "via2", jumper_x[net], track["y"], 0.2)
            shapes.add("met3", x0, track["y"] - TRACK_W / 2, x1, track["y"] + TRACK_W / 2)
        if net in spine_x:
            shapes.add("met4", spine_x[net] - SPINE_W / 2, min(ys) - 0.3, spine_x[net] + SPINE_W / 2, max(ys) + 0.3)
        if net in jumper_x:
            shapes.add("met2", jumper_x[net] - PAD / 2, min(ys) - 0.185, jumper_x[net] + PAD / 2, max(ys) + 0.185)
        if net in PORTS or net in INNER_LABELS:
            track = found[0][1]
            shapes.label("met3_label", net, min(track["xs"]), track["y"])

    labelled = {text for _, text, _, _ in shapes.labels}
    missing = [net for net in PORTS + INNER_LABELS if net not in labelled]
    if missing:
        sys.exit(f"ea_core: no label for {' '.join(missing)}")
    return shapes, rows, channels


def write(shapes, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("ldo_ea")

    # one merged polygon set a layer
    for layer in sorted({rect[0] for rect in shapes.rects}):
        number, datatype = LAYER[layer]
        rects = [gdstk.rectangle((x0, y0), (x1, y1)) for name, x0, y0, x1, y1 in shapes.rects if name == layer]
        cell.add(*gdstk.boolean(rects, [], "or", layer=number, datatype=datatype))
    for layer, text, x, y in shapes.labels:
        number, datatype = LAYER[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return cell


def main():
    print(f"ea_core: drawing ldo_ea from {len(read_devices())} table rows", flush=True)
    shapes, rows, channels = build()
    cell = write(shapes, OUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"ea_core: {len(rows)} rows, {len(channels)} channels, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    print(f"ea_core: wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
