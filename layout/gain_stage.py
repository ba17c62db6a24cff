#!/usr/bin/env python3
# ==============================================================================
# gain_stage.py  Gain stage layout: OTA, switches and MIM array
# ==============================================================================
"""Writes build/gds/gain_stage.gds, one flat cell gain_stage on SKY130 layers."""

import pathlib
import sys

import gdstk

# ---- devices -----------------------------------------------------------------------
# name: model, drain gate source, W, L, fingers. Bulk is VSS for n, VDD for p.
DEVICES = {
    # ota_fc
    "XM5":    ("n",  "TAIL  VBN   VSS",   24,    1,    24),
    "XM1":    ("nl", "FOLDN SUMN  TAIL",  100,   1,    20),
    "XM2":    ("nl", "FOLDP SUMP  TAIL",  100,   1,    20),
    "XM3":    ("p",  "FOLDN VBP   VDD",   204.8, 1,    64),
    "XM4":    ("p",  "FOLDP VBP   VDD",   204.8, 1,    64),
    "XM6":    ("p",  "OUTN  VBPC  FOLDN", 80,    1.5,  4),
    "XM7":    ("p",  "OUTP  VBPC  FOLDP", 80,    1.5,  4),
    "XM8":    ("n",  "OUTN  VBNC  SINKN", 36,    3,    2),
    "XM9":    ("n",  "OUTP  VBNC  SINKP", 36,    3,    2),
    "XM10":   ("n",  "SINKN CMC   VSS",   16,    2,    16),
    "XM11":   ("n",  "SINKP CMC   VSS",   16,    2,    16),
    # local phases
    "XIPH1AP": ("p", "PH1X  PH1   VDD",   0.84,  0.15, 1),
    "XIPH1AN": ("n", "PH1X  PH1   VSS",   0.42,  0.15, 1),
    "XIPH1BP": ("p", "PH1D  PH1X  VDD",   6.72,  0.15, 2),
    "XIPH1BN": ("n", "PH1D  PH1X  VSS",   3.36,  0.15, 1),
    "XIPH1CP": ("p", "PH1B  PH1   VDD",   6.72,  0.15, 2),
    "XIPH1CN": ("n", "PH1B  PH1   VSS",   3.36,  0.15, 1),
    "XIPH2P":  ("p", "PH2B  PH2   VDD",   1.68,  0.15, 1),
    "XIPH2N":  ("n", "PH2B  PH2   VSS",   0.84,  0.15, 1),
    # switches of the P side; the N side and the feedback-set logic follow below
    "XSI0PN": ("nl", "VINP  PH1D  B0P",   8,     0.15, 1),
    "XSI0PP": ("pl", "VINP  PH1B  B0P",   16,    0.35, 2),
    "XSI1PN": ("nl", "VINP  PH1D  B1P",   8,     0.15, 1),
    "XSI1PP": ("pl", "VINP  PH1B  B1P",   16,    0.35, 2),
    "XSI2PN": ("nl", "VINP  PH1D  B2P",   16,    0.15, 2),
    "XSI2PP": ("pl", "VINP  PH1B  B2P",   32,    0.35, 4),
    "XSI3PN": ("nl", "VINP  PH1D  B3P",   32,    0.15, 4),
    "XSI3PP": ("pl", "VINP  PH1B  B3P",   64,    0.35, 8),
    "XSO0PN": ("nl", "B0P   PH2   OUTP",  8,     0.15, 1),
    "XSO0PP": ("pl", "B0P   PH2B  OUTP",  16,    0.35, 2),
    "XSO1PN": ("nl", "B1P   TO1   OUTP",  8,     0.15, 1),
    "XSO1PP": ("pl", "B1P   TO1B  OUTP",  16,    0.35, 2),
    "XSO2PN": ("nl", "B2P   TO2   OUTP",  16,    0.15, 2),
    "XSO2PP": ("pl", "B2P   TO2B  OUTP",  32,    0.35, 4),
    "XSO3PN": ("nl", "B3P   TO3   OUTP",  32,    0.15, 4),
    "XSO3PP": ("pl", "B3P   TO3B  OUTP",  64,    0.35, 8),
    "XSV1PN": ("nl", "B1P   TC1   VCM",   8,     0.15, 1),
    "XSV1PP": ("pl", "B1P   TC1B  VCM",   16,    0.35, 2),
    "XSV2PN": ("nl", "B2P   TC2   VCM",   16,    0.15, 2),
    "XSV2PP": ("pl", "B2P   TC2B  VCM",   32,    0.35, 4),
    "XSV3PN": ("nl", "B3P   TC3   VCM",   32,    0.15, 4),
    "XSV3PP": ("pl", "B3P   TC3B  VCM",   64,    0.35, 8),
    "XSZPN":  ("nl", "OUTP  PH1E  SUMP",  16,    0.15, 2),
    # switched-capacitor common-mode feedback
    "XSCVPN": ("n", "CSP   PH1   VCM",    1,     0.15, 1),
    "XSCVPP": ("p", "CSP   PH1X  VCM",    2,     0.15, 1),
    "XSCOPN": ("n", "CSP   PH2   OUTP",   1,     0.15, 1),
    "XSCOPP": ("p", "CSP   PH2B  OUTP",   2,     0.15, 1),
    "XSCVNN": ("n", "CSN   PH1   VCM",    1,     0.15, 1),
    "XSCVNP": ("p", "CSN   PH1X  VCM",    2,     0.15, 1),
    "XSCONN": ("n", "CSN   PH2   OUTN",   1,     0.15, 1),
    "XSCONP": ("p", "CSN   PH2B  OUTN",   2,     0.15, 1),
    # track-state common-mode loop
    "XMR3":   ("p",  "RF    VBP   VDD",   25.6,  1,    8),
    "XMRC":   ("p",  "CMX   VBPC  RF",    10,    1.5,  1),
    "XMT":    ("n",  "CMT   VBCM  VSS",   2,     1,    2),
    "XMAP":   ("nl", "VDD   OUTP  CMT",   2.1,   1,    1),
    "XMAN":   ("nl", "VDD   OUTN  CMT",   2.1,   1,    1),
    "XMB":    ("nl", "RF    VCM   CMT",   12.5,  1,    1),
    "XMNX":   ("n",  "CMX   VBNC  DX",    4.5,   3,    1),
    "XMDX":   ("n",  "DX    CMX   VSS",   2,     2,    2),
    "XSCX":   ("nl", "CMX   PH1   CMC",   1,     0.15, 1),
}

# The N side mirrors the P side, and the three feedback sets share one pattern.
MIRROR = {"VINP": "VINN", "OUTP": "OUTN", "SUMP": "SUMN", "B0P": "B0N", "B1P": "B1N", "B2P": "B2N", "B3P": "B3N"}
for name in [name for name in DEVICES if name[:3] in ("XSI", "XSO", "XSV", "XSZ") and name[-2] == "P"]:
    model, nets, *size = DEVICES[name]
    DEVICES[name[:-2] + "N" + name[-1]] = (model, " ".join(MIRROR.get(net, net) for net in nets.split()), *size)
for k in "123":
    DEVICES |= {
        f"XNA{k}P1": ("p", f"TO{k}B PH2   VDD",     2.52, 0.15, 1),
        f"XNA{k}P2": ("p", f"TO{k}B FB{k}  VDD",    2.52, 0.15, 1),
        f"XNA{k}N1": ("n", f"TO{k}B PH2   NA{k}M",  2.52, 0.15, 1),
        f"XNA{k}N2": ("n", f"NA{k}M FB{k}  VSS",    2.52, 0.15, 1),
        f"XITO{k}P": ("p", f"TO{k}  TO{k}B VDD",    5.04, 0.15, 1),
        f"XITO{k}N": ("n", f"TO{k}  TO{k}B VSS",    2.52, 0.15, 1),
        f"XNO{k}P1": ("p", f"NO{k}M PH2B  VDD",     5.04, 0.15, 1),
        f"XNO{k}P2": ("p", f"TC{k}  FB{k}  NO{k}M", 5.04, 0.15, 1),
        f"XNO{k}N1": ("n", f"TC{k}  PH2B  VSS",     1.26, 0.15, 1),
        f"XNO{k}N2": ("n", f"TC{k}  FB{k}  VSS",    1.26, 0.15, 1),
        f"XITC{k}P": ("p", f"TC{k}B TC{k}  VDD",    5.04, 0.15, 1),
        f"XITC{k}N": ("n", f"TC{k}B TC{k}  VSS",    2.52, 0.15, 1),
    }

# ---- capacitors ---------------------------------------------------------------------
UNIT = 13.99                       # Cu = 0.4 pF on cap_mim_m3_1
# small capacitors: bottom plate, then (top plate, W, L) on it
SMALL = [("CMC", [("OUTP", 13.84, 6.92), ("CSP", 4.85, 4.85), ("CSN", 4.85, 4.85), ("OUTN", 13.84, 6.92)]),
         ("VSS", [("OUTP", 13.99, 13.99), ("OUTN", 13.99, 13.99)])]

# Active 4 x 4 core of the 6 x 6 array, bottom row first. Each side's units are
# symmetric about the centre, U0 and U1 sit in the middle four.
ARRAY = ["3P 2P 2N 3N",
         "3N 0P 0N 3P",
         "3P 1N 1P 3N",
         "3N 2N 2P 3P"]

PORTS = "VDD VSS VINP VINN OUTP OUTN VCM VBN VBNC VBP VBPC VBCM PH1E PH1 PH2 FB1 FB2 FB3".split()

# ---- layers ---------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# ---- drawing rules (um) ---------------------------------------------------------------
SD = 0.42          # source/drain stripe between gates
SD_SHIELDED = 1.0  # autozero switches: room for a grounded strip between drain and source
SHIELDED = {"XSZPN", "XSZNN"}
BAR = 0.40         # diffusion to gate bar
EXT = 0.50         # gate strap beyond the diffusion
GAP = 0.50         # between devices in a row
TRACK = 0.70       # channel track pitch
RING = 0.60        # device to guard ring
TRUNK = 1.20       # spine pitch
SHIELD = "VSS"
QUIET = {"OUTP", "OUTN", "CMC", "CMX", "CMT", "RF", "DX", "VBN", "VBNC", "VBP", "VBPC", "VBCM", "VCM",
         "VINP", "VINN", "FOLDN", "FOLDP", "TAIL", "SINKN", "SINKP"}

cell = gdstk.Cell("gain_stage")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, size, space, margin):
    """Squares of size in the box, inset by margin, centred on the spare room."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (nx - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(layer, x, y, x + size, y + size)


def via1(x, y):
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via_stack(x, y, top):
    """From met1 at (x, y) up to met2, met3 or met4."""
    via1(x, y)
    rect(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if top >= 3:
        rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top >= 4:
        rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ---- transistors ------------------------------------------------------------------------

def gate_bar(x0, x1, y0, net, side, reach):
    """Poly bar joining the fingers of one gate, strapped in met1 out to a via at reach."""
    if x1 - x0 < 0.45:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.225, middle + 0.225
    rect(POLY, x0, y0, x1, y0 + 0.33)
    middle = y0 + 0.165
    cuts(LICON, x0, y0, x1, y0 + 0.33, 0.17, 0.17, 0.08)
    rect(NPC, x0 - 0.02, middle - 0.185, x1 + 0.02, middle + 0.185)
    rect(LI, x0, middle - 0.085, x1, middle + 0.085)
    cuts(MCON, x0, middle - 0.085, x1, middle + 0.085, 0.17, 0.19, 0.06)
    rect(M1, min(x0, reach - 0.16), middle - 0.145, max(x1, reach + 0.16), middle + 0.145)
    via1(reach, middle)
    return (net, reach, middle)


def strip(x, y, kind, width, length, sd_nets, gates, shield=False):
    """Fingers on one diffusion. sd_nets: nf + 1 nets; gates: nf of (net, 'top' or 'bottom').

    shield puts a grounded met1 strip over each gate, tied to the guard ring below, and
    asks the channel for a met2 strip above it, between the source and drain stubs.
    """
    nf = len(gates)
    sd = SD_SHIELDED if shield else SD
    pitch = length + sd
    bottom_gate = any(side == "bottom" for _, side in gates)
    left = x + (EXT if bottom_gate else 0)
    right = left + nf * length + (nf + 1) * sd
    rect(DIFF, left, y, right, y + width)
    rect(PSDM if kind == "p" else NSDM, left - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    pins = []
    for i, net in enumerate(sd_nets):
        xc = left + i * pitch + sd / 2
        cuts(LICON, xc - 0.085, y, xc + 0.085, y + width, 0.17, 0.17, 0.08)
        rect(LI, xc - 0.085, y, xc + 0.085, y + width)
        cuts(MCON, xc - 0.085, y, xc + 0.085, y + width, 0.17, 0.19, 0.06)
        rect(M1, xc - 0.145, y, xc + 0.145, y + width)
        via1(xc, y + width - 0.16)
        pins.append((net, xc, y + width - 0.16))
    for side in ("top", "bottom"):
        xs = [left + sd + i * pitch for i, (_, s) in enumerate(gates) if s == side]
        if not xs:
            continue
        net = next(n for n, s in gates if s == side)
        for xg in xs:
            if side == "top":
                rect(POLY, xg, y - 0.13, xg + length, y + width + BAR)
            else:
                rect(POLY, xg, y - BAR, xg + length, y + width + 0.13)
        if side == "top":
            pins.append(gate_bar(xs[0] - 0.12, xs[-1] + length + 0.12, y + width + BAR, net, side, right + EXT - 0.16))
        else:
            pins.append(gate_bar(xs[0] - 0.12, xs[-1] + length + 0.12, y - BAR - 0.33, net, side, left - EXT + 0.16))
    if shield:
        for i in range(nf):
            xm = left + sd + i * pitch + length / 2
            rect(M1, xm - 0.1, y - 0.13 - RING - 0.25, xm + 0.1, y + width + 0.2)
            rect(M1, xm - 0.145, y + width - 0.2, xm + 0.145, y + width + 0.2)
            via1(xm, y + width)
            pins.append(("~", xm, y + width))
    top = y + width + (BAR + 0.33 if any(s == "top" for _, s in gates) else 0.13)
    low = y - (BAR + 0.33 if bottom_gate else 0.13)
    return pins, (x, low, right + EXT, top)


def device(name, x, y):
    """name or name:N, one of N equal parts of the device."""
    base, _, parts = name.partition(":")
    model, nets, width, length, fingers = DEVICES[base]
    parts = int(parts or 1)
    width, fingers = width / parts, fingers // parts
    drain, gate, source = nets.split()
    wf = width / fingers
    sd_nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return strip(x, y, model[0], wf, length, sd_nets, [(gate, "top")] * fingers, shield=base in SHIELDED)


def input_pair(x, y):
    """XM1 and XM2 on one diffusion, two fingers a unit, units in ABBA order."""
    _, nets_a, width, length, fingers = DEVICES["XM1"]
    _, nets_b, *_ = DEVICES["XM2"]
    drain_a, gate_a, tail = nets_a.split()
    drain_b, gate_b, _ = nets_b.split()
    sd_nets, gates = [tail], []
    for unit in range(fingers):
        is_a = (unit % 4) in (0, 3)
        drain, gate = (drain_a, gate_a) if is_a else (drain_b, gate_b)
        sd_nets += [drain, tail]
        gates += [(gate, "top" if is_a else "bottom")] * 2
    return strip(x, y, "n", width / fingers, length, sd_nets, gates)


def ring(box, kind):
    """Guard ring of taps around box, on VSS in the substrate or VDD in an n-well."""
    x0, y0, x1, y1 = box[0] - RING - 0.5, box[1] - RING - 0.5, box[2] + RING + 0.5, box[3] + RING + 0.5
    sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]
    implant = NSDM if kind == "p" else PSDM
    for sx0, sy0, sx1, sy1 in sides:
        rect(TAP, sx0, sy0, sx1, sy1)
        rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        rect(LI, sx0 + 0.08, sy0 + 0.08, sx1 - 0.08, sy1 - 0.08)
        rect(M1, sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cuts(LICON, sx0, sy0, sx1, sy1, 0.17, 0.17, 0.165)
        cuts(MCON, sx0, sy0, sx1, sy1, 0.17, 0.19, 0.165)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cuts(LICON, sx0, sy0 + 0.5, sx1, sy1 - 0.5, 0.17, 0.17, 0.165)
        cuts(MCON, sx0, sy0 + 0.5, sx1, sy1 - 0.5, 0.17, 0.19, 0.165)
    if kind == "p":
        rect(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    xv = x1 - 0.25
    via1(xv, y1 - 0.25)
    return ("VDD" if kind == "p" else "VSS", xv, y1 - 0.25), (x0, y0, x1, y1)


def row(x, y, kind, names):
    """Devices side by side on one baseline, in a guard ring. Returns pins and the ring's box."""
    pins, boxes, cursor = [], [], x + RING + 0.5
    base = y + RING + 0.5 + (BAR + 0.33 if "PAIR" in names else 0.13)
    for name in names:
        found, box = input_pair(cursor, base) if name == "PAIR" else device(name, cursor, base)
        pins += found
        boxes.append(box)
        cursor = box[2] + GAP
    box = (boxes[0][0], min(b[1] for b in boxes), boxes[-1][2], max(b[3] for b in boxes))
    for name, device_box in zip(names, boxes):
        if name == "PAIR" or DEVICES[name.partition(":")[0]][0].endswith("l"):
            rect(LVTN, device_box[0] - GAP / 2, box[1] - 0.2, device_box[2] + GAP / 2, box[3] + 0.2)
    tie, outer = ring(box, kind)
    return pins + [tie], outer


# ---- channels and spines ---------------------------------------------------------------

class Channel:
    """Met1 tracks, one a net, reached by met2 stubs from pins above or below."""

    def __init__(self, pins, order=()):
        self.pins = pins
        # switching nets below, quiet analog nets above, each analog net between grounded tracks
        nets = sorted({net for net, _, _ in pins if net not in ("~", SHIELD)} - set(order))
        loud = [net for net in nets if net not in QUIET]
        quiet = [net for net in nets if net in QUIET]
        self.order = [SHIELD] + loud + [item for net in quiet for item in (SHIELD, net)] + [SHIELD] + list(order)
        self.guards = set(range(len(self.order)))
        self.height = len(self.order) * TRACK + 0.6

    def place(self, y):
        self.y = y
        self.track_y = {}
        for i, net in enumerate(self.order):
            self.track_y.setdefault(net, []).append(y + 0.3 + TRACK * (i + 0.5))
        return y + self.height

    def draw(self, reach):
        """reach: net -> x of its trunk, which its track runs to."""
        spans = {}
        for net, x, _ in self.pins:
            if net != "~":
                spans.setdefault(net, []).append(x)
        for net, x in reach.items():
            if net in self.track_y:
                spans.setdefault(net, []).append(x)
        everything = [x for xs in spans.values() for x in xs]
        for i, net in enumerate(self.order):
            y = self.track_y[net][self.order[:i].count(net)]
            xs = [min(everything), max(everything)] if net == SHIELD and i in self.guards else spans[net]
            rect(M1, min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
        for net, x, y in self.pins:
            if net == "~":
                # grounded strip between the autozero switch's stubs, up to below the summing tracks
                rect(M2, x - 0.145, y - 0.16, x + 0.145, min(self.track_y["SUMP"] + self.track_y["SUMN"]) - 0.45)
                continue
            track = self.track_y[net][0]
            rect(M2, x - 0.145, min(y, track) - 0.16, x + 0.145, max(y, track) + 0.16)
            via1(x, track)


# ---- MIM array ------------------------------------------------------------------------
STRIP_GAP = 1.40        # capm to the shield mesh
COLUMN_GAP = 2 * STRIP_GAP + 1.60
ROW_GAP = 2 * STRIP_GAP + 1.00
BOTTOM_MARGIN = 0.60    # bottom plate below capm, room for via2 and via3
PITCH_X, PITCH_Y = UNIT + COLUMN_GAP, UNIT + ROW_GAP
LINE_OFFSET = [2.0, 3.5, 5.0, 6.5]     # bottom-plate lines under a column, by row
ARM_OFFSET = 10.5                      # dummy arm, clear of the lines


def top_plate(x0, y0, x1, y1):
    rect(CAPM, x0, y0, x1, y1)
    cuts(VIA3, x0, y0, x1, y1, 0.2, 0.6, 0.25)
    rect(M4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def array(x, y):
    """6 x 6 units with a dummy ring. Returns bottom-plate pins, VSS pin, bus ends and box."""
    bottom_strip, top_strip = 3.0, 2.0
    y_rows = y + bottom_strip + STRIP_GAP
    left = x + 1.6 + STRIP_GAP
    width = 6 * UNIT + 5 * COLUMN_GAP + 2 * (1.6 + STRIP_GAP)
    height = 6 * UNIT + 5 * ROW_GAP + 2 * STRIP_GAP + bottom_strip + top_strip
    right, top = x + width, y + height

    # shield mesh
    rect(M3, x, y, right, y + bottom_strip)
    rect(M3, x, top - top_strip, right, top)
    for c in range(7):
        sx = left - STRIP_GAP - 1.6 + c * PITCH_X
        rect(M3, sx, y, sx + 1.6, top)
    for r in range(1, 6):
        sy = y_rows + r * PITCH_Y - STRIP_GAP - 1.0
        rect(M3, x, sy, right, sy + 1.0)

    pins, lines = [], {}
    core = [line.split() for line in ARRAY]
    for r in range(6):
        for c in range(6):
            cx, cy = left + c * PITCH_X, y_rows + r * PITCH_Y
            rect(M3, cx - 0.14, cy - BOTTOM_MARGIN, cx + UNIT + 0.14, cy + UNIT + 0.14)
            top_plate(cx, cy, cx + UNIT, cy + UNIT)
            if 1 <= r <= 4 and 1 <= c <= 4:
                unit = core[r - 1][c - 1]
                side = unit[1]
                net = f"B{unit}"
                # top plate arm to the summing line on the side of its own net
                gap_left = c % 2 == 0
                want_left = (side == "P") == gap_left
                arm_y = cy + UNIT / 2
                if want_left:
                    rect(M4, cx - STRIP_GAP - 0.8, arm_y - 0.5, cx + 0.5, arm_y + 0.5)
                else:
                    rect(M4, cx + UNIT - 0.5, arm_y - 0.5, cx + UNIT + STRIP_GAP + 0.8, arm_y + 0.5)
                # bottom plate line down to the channel
                lx = cx + LINE_OFFSET[r - 1]
                rect(VIA2, lx - 0.1, cy - 0.45, lx + 0.1, cy - 0.25)
                rect(M2, lx - 0.2, y - 0.2, lx + 0.2, cy - 0.16)
                pins.append((net, lx, y - 0.2))
            else:
                # dummy: both plates to the mesh below
                ax = cx + ARM_OFFSET
                below = cy - STRIP_GAP - 0.5
                rect(M4, ax - 0.5, below - 0.3, ax + 0.5, cy + 0.5)
                rect(VIA3, ax - 0.1, cy - 0.44, ax + 0.1, cy - 0.24)
                rect(VIA3, ax - 0.1, below - 0.1, ax + 0.1, below + 0.1)

    # summing lines in the column gaps: SUMP in even gaps to the top bus, SUMN in odd to the bottom
    first, last = y_rows + PITCH_Y, y_rows + 4 * PITCH_Y + UNIT
    sump_y, sumn_y = top - top_strip / 2, y + 0.9
    for g in range(1, 6):
        gx = left - STRIP_GAP - 0.8 + g * PITCH_X
        if g % 2 == 0:
            rect(M4, gx - 0.4, first + UNIT / 2 - 0.5, gx + 0.4, sump_y + 0.4)
        else:
            rect(M4, gx - 0.4, sumn_y - 0.4, gx + 0.4, last - UNIT / 2 + 0.5)
    gx1 = left - STRIP_GAP - 0.8 + PITCH_X
    rect(M4, left - STRIP_GAP - 0.8 + 2 * PITCH_X - 0.4, sump_y - 0.4, right, sump_y + 0.4)
    rect(M4, gx1 - 0.4, sumn_y - 0.4, right, sumn_y + 0.4)

    # mesh to VSS, down the dummy column
    vx = left + 7.0
    rect(VIA2, vx - 0.1, y + 2.2, vx + 0.1, y + 2.4)
    rect(M2, vx - 0.2, y - 0.2, vx + 0.2, y + 2.5)
    pins.append(("VSS", vx, y - 0.2))
    return pins, {"SUMP": sump_y, "SUMN": sumn_y}, (x, y, right, top)


def small_caps(x, y):
    """CMFB and output capacitors, one bottom plate for each net, pins at the top."""
    gap, pins = 2.0, []
    height = max(l for _, caps in SMALL for _, _, l in caps)
    pad_y = y + 0.14 + height + 0.14 + 1.6
    for bottom, caps in SMALL:
        plate_x1 = x + 0.28 + sum(w for _, w, _ in caps) + gap * (len(caps) - 1)
        rect(M3, x, y, plate_x1, y + height + 0.28)
        cx, gaps = x + 0.14, []
        for net, w, l in caps:
            top_plate(cx, y + 0.14, cx + w, y + 0.14 + l)
            ax = cx + w / 2
            rect(M4, ax - 0.4, y + 0.14 + l - 0.5, ax + 0.4, pad_y + 0.3)
            rect(VIA3, ax - 0.1, pad_y - 0.1, ax + 0.1, pad_y + 0.1)
            rect(M3, ax - 0.3, pad_y - 0.3, ax + 0.3, pad_y + 0.3)
            rect(VIA2, ax - 0.1, pad_y - 0.1, ax + 0.1, pad_y + 0.1)
            rect(M2, ax - 0.2, pad_y - 0.2, ax + 0.2, pad_y + 0.2)
            pins.append((net, ax, pad_y))
            cx += w + gap
            gaps.append(cx - gap / 2)
        # bottom plate: via2 in the middle gap, met2 up under the plate
        tx = gaps[len(caps) // 2 - 1]
        rect(VIA2, tx - 0.1, y + 1.0, tx + 0.1, y + 1.2)
        rect(M2, tx - 0.2, y + 0.9, tx + 0.2, pad_y + 0.2)
        pins.append((bottom, tx, pad_y))
        x = plate_x1 + 3.0
    return pins, (x, y, x, pad_y + 0.3)


# ---- floorplan ---------------------------------------------------------------------------

def main(path):
    ota_rows = [("n", ["XM8", "XM9"]), ("n", ["XSZPN", "XM5", "XM10", "XM11", "XSZNN"]), ("n", ["PAIR"]),
                ("p", ["XM6", "XM7"]), ("p", ["XM3:4", "XM4:4", "XM4:4", "XM3:4"]),
                ("p", ["XM3:4", "XM4:4", "XM4:4", "XM3:4"])]
    placed = {name.partition(":")[0] for _, names in ota_rows for name in names} | {"XM1", "XM2"}
    # The track-state loop's replica ends both lower rows, so RF and CMX can
    # join the two rows by a short trunk of their own beside it: on the spine
    # their wiring set a pole near the loop's crossover.
    replica = ["XMT", "XMAP", "XMAN", "XMB", "XMDX", "XMNX", "XSCX", "XMRC", "XMR3"]
    lower_n = [n for n in DEVICES if n not in placed and n not in replica and DEVICES[n][0][0] == "n"]
    lower_p = [n for n in DEVICES if n not in placed and n not in replica and DEVICES[n][0][0] == "p"]
    lower_n += [n for n in replica if DEVICES[n][0][0] == "n"]
    lower_p += [n for n in replica if DEVICES[n][0][0] == "p"]
    shielded = ("VSS", "SUMP", "VSS", "SUMN", "VSS")

    channels, y = [], 0.0
    for kind, names in (("n", lower_n), ("p", lower_p)):
        pins, box = row(0.0, y, kind, names)
        channel = Channel(pins)
        y = channel.place(box[3] + 0.3) + 0.3
        channels.append(channel)

    edge = max(x for channel in channels for _, x, _ in channel.pins)
    local = {"RF": edge + 2.0, "CMX": edge + 3.2}

    # bottom-plate channel, then the array and the OTA beside it
    array_pins, bus, array_box = [], None, None
    b_channel = Channel([(net, 0, 0) for net in
                         ["VSS", "B0P", "B1P", "B2P", "B3P", "B0N", "B1N", "B2N", "B3N"]])
    y_array = b_channel.place(y) + 0.5
    array_pins, bus, array_box = array(0.0, y_array)
    b_channel.pins = array_pins
    channels.append(b_channel)

    mini = {"SUMN": array_box[2] + 2.0, "SUMP": array_box[2] + 4.0}
    x_ota, y_ota = array_box[2] + 6.0, y_array
    for kind, names in ota_rows:
        pins, box = row(x_ota, y_ota, kind, names)
        channel = Channel(pins, shielded if any(net == "SUMP" for net, _, _ in pins) else ())
        y_ota = channel.place(box[3] + 0.3) + 0.3
        channels.append(channel)
    cap_pins, cap_box = small_caps(x_ota + 1.0, y_ota + 1.0)
    channel = Channel(cap_pins)
    channel.place(cap_box[3] + 0.5)
    channels.append(channel)

    # spine: a met2 trunk for every net in two channels or on a port
    right = max(max(x for _, x, _ in c.pins) for c in channels) + 2.0
    count = {}
    for channel in channels:
        for net in set(channel.order):
            count[net] = count.get(net, 0) + 1
    # Quiet nets run between grounded trunks, away from the phases and bottom plates.
    wanted = sorted(net for net in count if net not in mini | local and net != SHIELD and (count[net] > 1 or net in PORTS))
    trunks = [net for net in wanted if net not in QUIET]
    trunks += [item for net in wanted if net in QUIET for item in (SHIELD, net)] + [SHIELD]
    places = {}
    for i, net in enumerate(trunks):
        places.setdefault(net, []).append(right + i * TRUNK)
    reach = {net: max(xs) for net, xs in places.items()} | mini | local
    for channel in channels:
        channel.draw(reach)
    for net, xs in (places | {net: [x] for net, x in local.items()}).items():
        ys = [y for c in channels for y in c.track_y.get(net, [])]
        for x in xs:
            rect(M2, x - 0.2, min(ys) - 0.3, x + 0.2, max(ys) + 0.3)
            for y in ys:
                via1(x, y)
        if net in PORTS:
            label(M2, net, xs[0], max(ys))

    # summing nodes: met4 from the array's buses down and up to the OTA channels
    for net, x in mini.items():
        ys = [y for c in channels for y in c.track_y.get(net, [])]
        for y in ys:
            via_stack(x, y, 4)
        far = bus[net]
        rect(M4, x - 0.4, min(ys + [far]) - 0.4, x + 0.4, max(ys + [far]) + 0.4)
        rect(M4, array_box[2] - 1.0, far - 0.4, x + 0.4, far + 0.4)

    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("gain_stage", unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(path)
    box = cell.bounding_box()
    print(f"gain_stage: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, {len(DEVICES)} devices -> {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gain_stage.gds")
