# ============================================================================
# comparator.py    hand-drawn layout of the reference comparator
# ============================================================================

import os

import klayout.db as db

from layers import (CAPM, DIFF, DNWELL, LABEL, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM,
                    NWELL, POLY, POLY_RES, PSDM, RPM, TAP, VIA1, VIA2, VIA3)

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("comparator")

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

METALS = [LI, MET1, MET2, MET3, MET4]
VIAS   = [MCON, VIA1, VIA2, VIA3]
CUT    = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.2, 0.2), VIA3: (0.2, 0.2)}
PAD    = {LI: 0.33, MET1: 0.32, MET2: 0.37, MET3: 0.5, MET4: 0.5}
WIDTH  = {LI: 0.17, MET1: 0.23, MET2: 0.28, MET3: 0.3, MET4: 0.4}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(box)


def cuts(layer, x1, y1, x2, y2, pitch=None):
    size, space = CUT[layer]
    pitch = pitch or size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def via(x, y, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        half = PAD[metal] / 2
        rect(metal, x - half, y - half, x + half, y + half)
    for cut in VIAS[first:last]:
        half = CUT[cut][0] / 2
        rect(cut, x - half, y - half, x + half, y + half)


def wire(layer, *points, width=None):
    half = (width or WIDTH[layer]) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(layer, x, y, text):
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------


class Device:
    def __init__(self, strips, gates, bars, box):
        self.strips, self.gates, self.bars, self.box = strips, gates, bars, box


def mos(x, y, w, l, fingers, kind, bars=(), sd=0.34):
    """Fingers on one diffusion with every strip contacted to met1; kind is "n", "p" or "plvt".

    Each (side, fingers) entry of bars joins those gates with a contacted poly bar at the "top" or "bottom".
    """
    pitch = l + sd
    right = x + fingers * l + (fingers + 1) * sd
    rect(DIFF, x, y, right, y + w)
    rect(NSDM if kind == "n" else PSDM, x - 0.13, y - 0.13, right + 0.13, y + w + 0.13)
    if kind == "plvt":
        rect(LVTN, x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

    strips = [x + sd / 2 + j * pitch for j in range(fingers + 1)]
    for center in strips:
        cuts(LICON, center - 0.085, y + 0.1, center + 0.085, y + w - 0.1)
        rect(LI, center - 0.085, y + 0.02, center + 0.085, y + w - 0.02)
        cuts(MCON, center - 0.085, y + 0.1, center + 0.085, y + w - 0.1)
        rect(MET1, center - 0.115, y + 0.04, center + 0.115, y + w - 0.04)

    gates = [x + sd + i * pitch for i in range(fingers)]
    ends = [[y - 0.13, y + w + 0.13] for _ in gates]
    boxes = []
    for side, members in bars:
        y1 = y + w + 0.4 if side == "top" else y - 0.73
        y2 = y1 + 0.33
        x1, x2 = gates[min(members)], gates[max(members)] + l
        if x2 - x1 < 0.33:
            x1, x2 = (x1 + x2) / 2 - 0.165, (x1 + x2) / 2 + 0.165
        rect(POLY, x1, y1, x2, y2)
        cuts(LICON, x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
        rect(LI, x1, y1, x2, y2)
        rect(NPC, x1 - 0.02, y1 - 0.02, x2 + 0.02, y2 + 0.02)
        for i in members:
            ends[i] = [min(ends[i][0], y1), max(ends[i][1], y2)]
        boxes.append((x1, y1, x2, y2))
    for gate, (low, high) in zip(gates, ends):
        rect(POLY, gate, low, gate + l, high)
    return Device(strips, gates, boxes, (x, y, right, y + w))


def poly_contact(x, y):
    rect(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def tap(x1, y1, x2, y2, kind, metal=True):
    rect(TAP, x1, y1, x2, y2)
    rect(PSDM if kind == "p" else NSDM, x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    cuts(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    rect(LI, x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if metal:
        cuts(MCON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        rect(MET1, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)


def resistor(x, y, length):
    """res_high_po bar 0.5 wide with its body from y to y + length and a contact head at each end."""
    rect(POLY, x, y - 2.16, x + 0.5, y + length + 2.16)
    rect(POLY_RES, x, y, x + 0.5, y + length)
    for bottom in (y - 2.08, y + length + 0.08):
        rect(LICON, x + 0.155, bottom, x + 0.345, bottom + 2.0)
        rect(LI, x + 0.075, bottom - 0.08, x + 0.425, bottom + 2.08)


def mim(x, y, side):
    """cap_mim_m3_1 with its met4 top plate over the capm; the met3 bottom plate is drawn by the caller."""
    rect(CAPM, x, y, x + side, y + side)
    rect(MET4, x, y, x + side, y + side)
    cuts(VIA3, x + 0.4, y + 0.4, x + side - 0.4, y + side - 0.4, pitch=1.5)

# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

PITCH = 2.2             # resistor bar pitch
BODY  = 180.0           # unit length
RY    = 3.0             # bottom of the resistor bodies
TOP   = RY + BODY
HIGH  = TOP + 1.6       # contact row on the upper heads
LOW   = RY - 1.6        # contact row on the lower heads
BANK  = 187.0           # bottom of the switch banks

centers = [0.75 + PITCH * i for i in range(24)]
for center in centers:
    resistor(center - 0.25, RY, BODY)
for layer in (RPM, PSDM, NPC):
    rect(layer, 0.1, RY - 2.56, centers[-1] + 0.65, TOP + 2.56)


def link(first, second, row):
    rect(LI, centers[first], row - 0.3, centers[second], row + 0.3)


def jump(first, second, row):
    via(centers[first], row, LI, MET2)
    via(centers[second], row, LI, MET2)
    wire(MET2, (centers[first], row), (centers[second], row))


# bars from the left: dummy, RT0, RT1, then L_A, L_B, R for each bit, L6A, L6B, dummy
for first, second in ((2, 3), (6, 7), (8, 9), (12, 13), (14, 15), (18, 19), (20, 21)):
    link(first, second, TOP + 1.0)
for first, second in ((1, 2), (3, 4), (5, 6), (9, 10), (11, 12), (15, 16), (17, 18), (21, 22)):
    link(first, second, RY - 1.0)
for first, second in ((3, 5), (9, 11), (15, 17)):
    jump(first, second, HIGH)
for first, second in ((6, 8), (12, 14), (18, 20)):
    jump(first, second, LOW)

# leg outputs up to the banks
for bar in (4, 10, 16, 22):
    via(centers[bar], HIGH, LI, MET1)
    wire(MET1, (centers[bar], HIGH), (centers[bar], BANK + 0.9))

# Odd bits leave from the lower heads and run up between two bars, so that all seven banks fit in one row.
for bar in (7, 13, 19):
    x = centers[bar] + PITCH / 2
    via(centers[bar], LOW, LI, MET1)
    wire(MET1, (centers[bar], LOW), (x, LOW), (x, BANK + 0.9))

# The dummy bars have both ends on vss, so LVS drops them as shorted devices.
for bar in (0, 23):
    via(centers[bar], LOW, LI, MET1)
    via(centers[bar], HIGH, LI, MET1)
    wire(MET1, (centers[bar], LOW), (centers[bar], BANK + 0.205))
    via(centers[bar], BANK + 0.205, LI, MET1)

# rail_lo end of RT0
via(centers[1], HIGH, LI, MET1)
wire(MET1, (centers[1], HIGH), (centers[1], BANK + 4.2))
via(centers[1], BANK + 4.2, MET1, MET2)

# ----------------------------------------------------------------------------
# Threshold capacitor
# ----------------------------------------------------------------------------

# The MIM sits over the resistor bars, and its vss bottom plate shields them.
mim(20.5, 147.0, 30.0)
rect(MET3, 20.36, 146.86, 50.64, 177.14)
rect(MET3, 50.64, 147.0, centers[23] + 0.25, 148.5)
via(centers[23], 147.75, MET1, MET3)
via(centers[20], HIGH, LI, MET4)
wire(MET4, (centers[20], 176.0), (centers[20], HIGH), width=1.0)
label(MET4, 35.5, 162.0, "thr")

# ----------------------------------------------------------------------------
# Leg switches and trim bit inverters
# ----------------------------------------------------------------------------

tap(0.3, BANK, 53.0, BANK + 0.41, "p", metal=False)
tap(6.4, BANK + 14.2, 53.0, BANK + 14.61, "n", metal=False)
rect(NWELL, 6.0, BANK + 6.0, 53.4, BANK + 15.0)

for bit in range(7):
    x, y = 8.45 + 6.6 * bit, BANK
    low = mos(x, y + 2.0, 3.0, 0.15, 4, "n", bars=[("bottom", [0, 3]), ("top", [1, 2])], sd=0.54)
    high = mos(x + 0.1, y + 7.0, 6.0, 0.35, 4, "plvt", bars=[("bottom", [1, 2]), ("top", [0, 3])])

    # XSnHN/XSnLN below XSnHP/XSnLP, strips rail_hi, leg, rail_lo, leg, rail_hi through both
    for strip in low.strips:
        wire(MET1, (strip, y + 2.5), (strip, y + 12.5))
    wire(MET1, (low.strips[1], y + 2.5), (low.strips[1], y + 0.9), (low.strips[3], y + 0.9), (low.strips[3], y + 2.5))
    for strip in (low.strips[0], low.strips[4]):
        via(strip, y + 2.8, MET1, MET2)
    via(low.strips[2], y + 4.2, MET1, MET2)

    # t on the left line, its complement on the right line
    wire(LI, (x - 0.45, y + 1.435), (x - 0.45, y + 6.435))
    for x1, y1, x2, y2 in (low.bars[0], high.bars[0]):
        rect(LI, x - 0.45, y1, x1, y2)
    wire(LI, (x + 3.75, y + 5.565), (x + 3.75, y + 13.565))
    for x1, y1, x2, y2 in (low.bars[1], high.bars[1]):
        rect(LI, x2, y1, x + 3.75, y2)
    via(x - 0.45, y + 3.0, LI, MET1)
    label(MET1, x - 0.45, y + 3.0, f"t{bit}")

    # inverter with one gate through both devices
    inv_n = mos(x - 1.6, y + 2.0, 0.42, 0.15, 1, "n")
    inv_p = mos(x - 1.6, y + 7.0, 0.84, 0.15, 1, "p")
    gate = inv_n.gates[0]
    rect(POLY, gate, y + 2.5, gate + 0.15, y + 6.9)
    rect(POLY, gate, y + 3.835, x - 0.715, y + 4.165)
    poly_contact(x - 0.715, y + 4.0)
    rect(LI, x - 0.715, y + 3.835, x - 0.45, y + 4.165)
    source, drain = inv_n.strips
    wire(MET1, (drain, y + 2.2), (drain, y + 10.0))
    via(drain, y + 10.0, MET1, MET2)
    wire(MET2, (drain, y + 10.0), (x + 3.75, y + 10.0))
    via(x + 3.75, y + 10.0, LI, MET2)
    wire(MET1, (source, y + 2.2), (source, y + 0.205))
    via(source, y + 0.205, LI, MET1)
    wire(MET1, (source, y + 7.4), (source, y + 14.405))
    via(source, y + 14.405, LI, MET1)

# rails along the seven banks
wire(MET2, (1.6, BANK + 2.8), (low.strips[4], BANK + 2.8), width=0.4)
wire(MET2, (1.6, BANK + 4.2), (low.strips[2], BANK + 4.2), width=0.4)
label(MET2, 1.6, BANK + 2.8, "rail_hi")
label(MET2, 1.6, BANK + 4.2, "rail_lo")

# ----------------------------------------------------------------------------
# Bias and mirrors
# ----------------------------------------------------------------------------

tap(0.3, 202.6, 34.0, 203.01, "p")
wire(MET1, (centers[0], BANK + 0.205), (centers[0], 202.805))
label(MET1, centers[0], 195.0, "vss")

# XMB1, then XMK1 XMB0 XMK2, then XM8 XM7
tail_source = mos(1.0, 204.0, 5.0, 0.5, 12, "n", bars=[("top", range(12))])
copies = mos(17.6, 206.5, 2.5, 0.5, 6, "n", bars=[("top", range(6))])
mirror = mos(24.0, 205.0, 4.0, 0.6, 4, "n", bars=[("top", range(4))])
for device in (tail_source, copies, mirror):
    for strip in device.strips[::2]:
        wire(MET1, (strip, device.box[1] + 0.3), (strip, 202.805))

for strip in tail_source.strips[1::2]:
    via(strip, 206.5, MET1, MET2)
wire(MET2, (0.6, 206.5), (tail_source.strips[-2], 206.5), width=0.4)
rect(LI, tail_source.bars[0][2], 209.4, copies.bars[0][0], 209.73)

bar_y = (copies.bars[0][1] + copies.bars[0][3]) / 2
outn_copy, ibias, outp_copy = copies.strips[1], copies.strips[3], copies.strips[5]
wire(MET1, (ibias, 208.0), (ibias, bar_y))
via(ibias, bar_y, LI, MET1)
label(MET1, ibias, 208.0, "ibias")

mid_sink, mir_sink = mirror.strips[1], mirror.strips[3]
via(mir_sink, bar_y, LI, MET1)

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

# The ring's hole edge is 1.1 inside the deep n-well edge, because nwell.6 asks for at least 1.03.
rect(DNWELL, 0.9, 210.7, 17.78, 222.8)
for x1, y1, x2, y2 in ((0.5, 210.3, 18.18, 211.8), (0.5, 221.7, 18.18, 223.2),
                       (0.5, 210.3, 2.0, 223.2), (16.68, 210.3, 18.18, 223.2)):
    rect(NWELL, x1, y1, x2, y2)
tap(1.0, 210.75, 17.68, 211.16, "n")
tap(2.4, 213.0, 2.81, 220.5, "p")
tap(15.87, 213.0, 16.28, 220.5, "p")

# fingers: dummy, A A B B B B A A A A B B B B A A, dummy (A is XM1 on in, B is XM2 on thr)
side_a = [1, 2, 7, 8, 9, 10, 15, 16]
side_b = [3, 4, 5, 6, 11, 12, 13, 14]
pair = mos(3.41, 213.0, 7.5, 0.3, 18, "n", bars=[("top", side_a), ("bottom", side_b), ("top", [0]), ("bottom", [17])])
strips = pair.strips

for index in (0, 1, 3, 5, 7, 9, 11, 13, 15, 17, 18):
    via(strips[index], 216.75, MET1, MET2)
for x in (2.605, 16.075):
    via(x, 216.75, MET1, MET2)
wire(MET2, (0.6, 216.75), (16.075, 216.75), width=0.4)
wire(MET2, (0.6, 206.5), (0.6, 216.75), width=0.4)

for index in (2, 8, 10, 16):
    wire(MET1, (strips[index], 219.5), (strips[index], 221.75))
    via(strips[index], 221.75, MET1, MET2)
for index in (4, 6, 12, 14):
    wire(MET1, (strips[index], 219.5), (strips[index], 222.45))
    via(strips[index], 222.45, MET1, MET2)

# dummy gates to the outer tail strips
x1, y1, x2, y2 = pair.bars[2]
rect(LI, strips[0] - 0.085, 220.4, strips[0] + 0.085, y2)
rect(LI, strips[0] - 0.085, y1, x1, y2)
x1, y1, x2, y2 = pair.bars[3]
rect(LI, strips[18] - 0.085, y1, strips[18] + 0.085, 213.1)
rect(LI, x2, y1, strips[18] + 0.085, y2)

x1, y1, x2, y2 = pair.bars[0]
rect(LI, x2, y1, 15.765, y2)
via(15.6, (y1 + y2) / 2, LI, MET1)
wire(MET1, (15.6, (y1 + y2) / 2), (15.6, 224.5))
label(MET1, 15.6, 224.3, "in")

x1, y1, x2, y2 = pair.bars[1]
rect(LI, 2.835, y1, x1, y2)
via(3.0, (y1 + y2) / 2, LI, MET3)
wire(MET3, (3.0, (y1 + y2) / 2), (3.0, 199.0), (centers[20], 199.0), (centers[20], HIGH))

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

# XM5/XM6 below XM3/XM4, their gates one poly run from the diode bars
rect(NWELL, 22.4, 214.9, 33.4, 225.4)
tap(22.6, 224.7, 33.0, 225.11, "n")
copy = mos(22.8, 215.3, 4.5, 0.8, 4, "plvt")
load = mos(22.8, 221.0, 3.0, 0.8, 4, "plvt", bars=[("bottom", [0, 1]), ("bottom", [2, 3])])
for gate in copy.gates:
    rect(POLY, gate, 219.9, gate + 0.8, 220.3)
for strip in load.strips[::2]:
    wire(MET1, (strip, 215.6), (strip, 224.905))

outn_load, outp_load = load.strips[1], load.strips[3]
bar_y = (load.bars[0][1] + load.bars[0][3]) / 2
for strip in (outn_load, outp_load):
    via(strip, bar_y, LI, MET1)
    wire(MET1, (strip, bar_y), (strip, 221.5))
via(outn_load, 221.75, MET1, MET2)
via(outp_load, 222.45, MET1, MET2)
wire(MET2, (strips[2], 221.75), (outn_load, 221.75), width=0.4)
wire(MET2, (strips[4], 222.45), (outp_load, 222.45), width=0.4)
wire(MET1, (outn_copy, 207.0), (outn_copy, 221.75))
via(outn_copy, 221.75, MET1, MET2)
wire(MET1, (outp_copy, 207.0), (outp_copy, 222.45))
via(outp_copy, 222.45, MET1, MET2)

mid_copy, mir_copy = copy.strips[1], copy.strips[3]
wire(MET1, (mid_copy, 215.6), (mid_copy, 211.0), (mid_sink, 211.0), (mid_sink, 207.0))
wire(MET1, (mir_copy, 215.6), (mir_copy, 211.5), (mir_sink, 211.5), (mir_sink, 207.0))

# ----------------------------------------------------------------------------
# Output buffer
# ----------------------------------------------------------------------------

# XM9/XM10 and XM11/XM12, one gate run through each n and p pair
first_n = mos(29.6, 208.58, 0.42, 0.15, 1, "n")
first_p = mos(29.6, 216.0, 2.0, 0.15, 1, "p")
second_n = mos(31.2, 207.8, 1.2, 0.15, 1, "n")
second_p = mos(31.2, 216.0, 3.0, 0.15, 1, "p")
for lower, upper, pad_y in ((first_n, first_p, 212.0), (second_n, second_p, 213.0)):
    gate = lower.gates[0]
    rect(POLY, gate, 209.1, gate + 0.15, 215.9)
    rect(POLY, gate - 0.475, pad_y - 0.165, gate + 0.15, pad_y + 0.165)
    poly_contact(gate - 0.475, pad_y)
    source = lower.strips[0]
    wire(MET1, (source, lower.box[1] + 0.2), (source, 202.805))
    wire(MET1, (source, upper.box[1] + 0.4), (source, 224.905))

outb = first_n.strips[1]
wire(MET1, (outb, 208.8), (outb, 216.5))
rect(LI, mid_copy, 211.835, first_n.gates[0] - 0.31, 212.165)
via(mid_copy, 212.0, LI, MET1)
rect(LI, outb, 212.835, second_n.gates[0] - 0.31, 213.165)
via(outb, 213.0, LI, MET1)
out = second_n.strips[1]
wire(MET1, (out, 208.4), (out, 217.5))
label(MET1, out, 212.5, "out")

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

wire(MET1, (32.9, 224.905), (52.8, 224.905), (52.8, BANK + 14.405))
via(52.8, BANK + 14.405, LI, MET1)
via(17.3, 210.955, MET1, MET2)
wire(MET2, (17.3, 210.955), (52.8, 210.955))
via(52.8, 210.955, MET1, MET2)
label(MET1, 52.8, 215.0, "vdd")

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/comparator.gds")
