# ============================================================================
# edge_combiner.py    layout of the REFM edge combiner
# ============================================================================

import os

import klayout.db as db

from layers import (DIFF, LABEL, LI, LICON, MCON, MET1, MET2, NPC, NSDM,
                    NWELL, POLY, PSDM, TAP, VIA1)

# ----------------------------------------------------------------------------
# Rules and floorplan (um)
# ----------------------------------------------------------------------------

CUT       = 0.17     # licon and mcon
VIA       = 0.15
GATE_GAP  = 0.18     # gate to diffusion contact, clears a pad centred on the gate
OPEN      = 0.37     # uncontacted diffusion between stacked gates
END_GAP   = 0.06     # diffusion past its last contact
ENDCAP    = 0.13
PITCH     = 0.34     # contact pitch
TRACK     = 0.26     # met1 and met2 wire width
LANDING   = 0.32     # met1 and met2 pad under a via

HEIGHT    = 5.45     # vss rail to vdd rail
N_EDGE    = 0.50     # nmos diffusion bottom
P_EDGE    = 4.95     # pmos diffusion top


def dbu(value):
    return int(round(value * 1000))


class Pen:
    """Draws boxes in um into one cell through one transformation."""

    def __init__(self, layout, cell, trans=db.Trans()):
        self.layout, self.cell, self.trans = layout, cell, trans
        self.npc = db.Region()

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)),
                     dbu(max(x0, x1)), dbu(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box.transformed(self.trans))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region.transformed(self.trans))

    def label(self, layer, text, x, y):
        place = db.Trans(dbu(x), dbu(y))
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(
            db.Text(text, self.trans * place))

    def close(self, layer, boxes, radius):
        """Merges boxes and fills gaps narrower than twice the radius."""
        region = db.Region()
        for x0, y0, x1, y1 in boxes:
            region.insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))
        self.region(layer, region.sized(dbu(radius)).sized(-dbu(radius)))


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

def square(pen, layer, x, y, size):
    pen.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mcon(pen, x, y):
    square(pen, MCON, x, y, CUT)
    pen.box(MET1, x - 0.17, y - 0.13, x + 0.17, y + 0.13)


def via(pen, x, y):
    """Via1 for a horizontal met1 wire and a vertical met2 wire."""
    square(pen, VIA1, x, y, VIA)
    pen.box(MET1, x - LANDING / 2, y - TRACK / 2, x + LANDING / 2, y + TRACK / 2)
    pen.box(MET2, x - TRACK / 2, y - LANDING / 2, x + TRACK / 2, y + LANDING / 2)


def poly_pad(pen, x, y, wide=False):
    """Poly contact with its li pad; wide pads take the long overlap across."""
    square(pen, LICON, x, y, CUT)
    across, along = (0.165, 0.135) if wide else (0.135, 0.165)
    pen.box(POLY, x - across, y - along, x + across, y + along)
    pen.box(LI, x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    pen.npc.insert(db.Box(dbu(x - 0.185), dbu(y - 0.185), dbu(x + 0.185), dbu(y + 0.185)))


def wire(pen, layer, x0, y0, x1, y1, width=TRACK):
    """Straight wire between two points, square ends half a width past each."""
    half = width / 2
    pen.box(layer, min(x0, x1) - half, min(y0, y1) - half,
            max(x0, x1) + half, max(y0, y1) + half)


# ----------------------------------------------------------------------------
# Transistor strips
# ----------------------------------------------------------------------------

def step(region, left_width, right_width):
    """Where a strip's diffusion changes from one gate's width to the next."""
    if left_width == right_width:
        return (region[1] + region[2]) / 2
    return region[1] + 0.1 if left_width < right_width else region[2] - 0.1


def strip(pen, kind, x0, parts, widths, implant):
    """Diffusion strip from x0; parts are 'c' or 'k' (contacted, 0.18 or 0.1
    to the gates), 'u' (open) or a gate length, widths one per gate.
    Returns the contact centres, the gate centres and the right end."""
    spans, x = [], x0
    for index, part in enumerate(parts):
        if part in ("c", "k"):
            gap = GATE_GAP if part == "c" else 0.10
            ends = (index == 0) + (index == len(parts) - 1)
            length = CUT + ends * END_GAP + (2 - ends) * gap
        elif part == "u":
            length = OPEN
        else:
            length = part
        spans.append([part, x, x + length, None])
        x += length
    gates = [i for i, span in enumerate(spans) if not isinstance(span[0], str)]
    for i, width in zip(gates, widths):
        spans[i][3] = width

    def rows(width):
        return (N_EDGE, N_EDGE + width) if kind == "n" else (P_EDGE - width, P_EDGE)

    # diffusion: a width step sits 0.1 from the narrower gate, clear of poly.7
    for i in gates:
        width = spans[i][3]
        lo = step(spans[i - 1], spans[i - 2][3], width) if i > 1 else spans[i - 1][1]
        hi = step(spans[i + 1], width, spans[i + 2][3]) if i + 2 < len(spans) else spans[i + 1][2]
        y0, y1 = rows(width)
        pen.box(DIFF, lo, y0, hi, y1)
        pen.box(POLY, spans[i][1], y0 - ENDCAP, spans[i][2], y1 + ENDCAP)
        implant.append((lo - 0.125, y0 - 0.125, hi + 0.125, y1 + 0.125))

    # contacts: one column per contacted region, as tall as its narrower gate
    contacts = []
    for index, (part, s0, s1, _) in enumerate(spans):
        if part not in ("c", "k"):
            continue
        near = [spans[i][3] for i in (index - 1, index + 1) if 0 <= i < len(spans)]
        y0, y1 = rows(min(near))
        if index == 0:
            cx = s0 + END_GAP + CUT / 2
        elif index == len(spans) - 1:
            cx = s1 - END_GAP - CUT / 2
        else:
            cx = (s0 + s1) / 2
        count = int((y1 - y0 - 0.16 - CUT) / PITCH + 1e-6) + 1
        first = (y0 + y1) / 2 - (count - 1) * PITCH / 2
        for row in range(count):
            square(pen, LICON, cx, first + row * PITCH, CUT)
        pen.box(LI, cx - CUT / 2, y0, cx + CUT / 2, y1)
        contacts.append(cx)
    return contacts, [(spans[i][1] + spans[i][2]) / 2 for i in gates], x


def rail(pen, x0, x1, y, implant):
    """Tap strip under a met1 rail, p-tap for vss and n-tap for vdd."""
    pen.box(TAP, x0, y - 0.205, x1, y + 0.205)
    pen.box(LI, x0, y - 0.17, x1, y + 0.17)
    pen.box(MET1, x0, y - 0.24, x1, y + 0.24)
    implant.append((x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33))
    for pitch, cut in ((PITCH, LICON), (0.36, MCON)):
        count = int((x1 - x0 - 0.4 - CUT) / pitch) + 1
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for number in range(count):
            square(pen, cut, start + number * pitch, y, CUT)


def implants(pen, nmos, pmos, ptap, ntap, wells, npc_radius=0.14):
    """Select implants meet the tap implants 0.33 from each rail."""
    pen.close(NSDM, [(x0, 0.33, x1, y1) for x0, _, x1, y1 in nmos] + ntap, 0.2)
    pen.close(PSDM, [(x0, y0, x1, HEIGHT - 0.33) for x0, y0, x1, _ in pmos] + ptap, 0.2)
    pen.close(NWELL, wells, 0.6)      # fills well notches that nwell.2a (1.27) refuses
    pen.region(NPC, pen.npc.sized(dbu(npc_radius)).sized(-dbu(npc_radius)))


def well(implant):
    """N-well 0.18 around a pmos strip, from its implant box up over the n-tap."""
    x0, y0, x1, _ = implant
    return (x0 - 0.055, y0 - 0.055, x1 + 0.055, HEIGHT + 0.385)


# ----------------------------------------------------------------------------
# Edge detector slice
# ----------------------------------------------------------------------------

Y_PIN    = 1.00      # pulse output
Y_STUB   = 1.50      # delay stage gates
Y_INB    = 1.95
Y_D3     = 2.30      # also the xnor nmos gate pads
Y_IN     = 2.37
Y_RISE   = 2.70
Y_FALL   = 3.10
Y_TIE_N  = 3.185     # pass gate ties
Y_TIE_P  = 3.72
Y_D2     = 3.58      # also the xnor pmos gate pads
Y_PULSE  = 4.45


def edge_slice(pen):
    nmos, pmos = [], []

    def li_column(x, y0, y1):
        pen.box(LI, x - 0.085, y0, x + 0.085, y1)

    def pair(x, parts, n_widths, p_widths):
        n_cuts, gates, end = strip(pen, "n", x, parts, n_widths, nmos)
        p_cuts, _, _ = strip(pen, "p", x, parts, p_widths, pmos)
        return n_cuts, p_cuts, gates, end

    def inverter(x, wn, wp, length=0.15):
        """Source on the left to both rails, drain on the right through the channel."""
        n_cut, p_cut, (gate,), end = pair(x, ["c", length, "c"], [wn], [wp])
        pen.box(POLY, gate - length / 2, N_EDGE + wn, gate + length / 2, P_EDGE - wp)
        li_column(n_cut[0], 0, N_EDGE + 0.2)
        li_column(p_cut[0], P_EDGE - 0.2, HEIGHT)
        li_column(n_cut[1], N_EDGE, P_EDGE)
        return gate, n_cut[1], n_cut[0], end

    # input inverter
    g_in, inb, _, inv_end = inverter(0.40, 0.9, 2.25)
    poly_pad(pen, g_in, Y_IN)
    mcon(pen, g_in, Y_IN)
    pen.box(MET1, 0, Y_IN - 0.13, g_in, Y_IN + 0.13)

    # pass gate, its gates tied to the far rails through met2 straps
    x = inv_end + 0.55          # keeps the nmos 0.34 clear of the inverter's n-well
    n_cut, _, (g_pass,), end = pair(x, ["c", 0.15, "c"], [2.4], [0.9])
    pen.box(LI, inb - 0.085, N_EDGE + 0.1, n_cut[0] + 0.085, N_EDGE + 0.8)
    pen.box(LI, inb - 0.085, P_EDGE - 0.8, n_cut[0] + 0.085, P_EDGE - 0.1)
    fall = n_cut[1]
    li_column(fall, N_EDGE, P_EDGE)
    pen.box(POLY, g_pass - 0.075, N_EDGE + 2.4, g_pass + 0.075, Y_TIE_N)
    pen.box(POLY, g_pass - 0.075, Y_TIE_P, g_pass + 0.075, P_EDGE - 0.9)
    for y, strap, rail_y in ((Y_TIE_N, (inv_end + x) / 2, HEIGHT), (Y_TIE_P, inb, 0)):
        poly_pad(pen, g_pass, y, wide=True)
        mcon(pen, g_pass, y)
        wire(pen, MET1, strap, y, g_pass, y)
        via(pen, strap, y)
        wire(pen, MET2, strap, y, strap, rail_y)
        via(pen, strap, rail_y)

    # split inverter and first delay stage, both driven by inb
    g_split, rise, jog, end = inverter(end + 0.27, 0.75, 1.5)
    g_d1, d1, _, end = inverter(end + 0.27, 1.0, 2.0)
    for x in (g_split, g_d1):
        poly_pad(pen, x, Y_INB)
    for x in (inb, g_split, g_d1):
        mcon(pen, x, Y_INB)
    wire(pen, MET1, inb, Y_INB, g_d1, Y_INB)
    mcon(pen, d1, Y_PULSE)
    square(pen, MET1, d1, Y_PULSE, LANDING)

    # long and short delay stages
    g_d2, d2, _, end = inverter(end + 0.27, 0.42, 2.0, length=0.73)
    g_d3, d3, _, end = inverter(end + 0.27, 0.42, 0.42)
    for source, gate in ((d1, g_d2), (d2, g_d3)):
        poly_pad(pen, gate, Y_STUB)
        pen.box(LI, source, Y_STUB - 0.085, gate, Y_STUB + 0.085)

    # xnor: nmos gates rise, dly2, dly3, fall and pmos gates fall, dly2, dly3, rise
    stack = ["c", 0.15, "u", 0.15, "c", 0.15, "u", 0.15, "c"]
    n_cut, p_cut, gates, end = pair(end + 0.27, stack, [1.5] * 4, [1.0] * 4)
    x1, x2, x3, x4 = gates
    left, pulse = n_cut[0], n_cut[2]
    li_column(n_cut[1], 0, N_EDGE + 0.2)
    li_column(p_cut[1], P_EDGE - 0.2, HEIGHT)
    li_column(left, N_EDGE, P_EDGE)
    li_column(pulse, N_EDGE, P_EDGE)
    for x in (x2, x3):
        pen.box(POLY, x - 0.075, N_EDGE + 1.5, x + 0.075, P_EDGE - 1.0)
    for x in (x1, x4):
        pen.box(POLY, x - 0.075, N_EDGE + 1.5, x + 0.075, Y_D3)
        pen.box(POLY, x - 0.075, Y_D2, x + 0.075, P_EDGE - 1.0)
    for x, y in ((x1, Y_D3), (x1, Y_D2), (x2, Y_D2), (x3, Y_D3), (x4, Y_D3), (x4, Y_D2)):
        poly_pad(pen, x, y)
    li_column(x1, Y_D3, Y_RISE + 0.085)
    li_column(x1, Y_FALL - 0.085, Y_D2)
    li_column(x4, Y_D3, Y_FALL + 0.085)
    for x, y in ((d2, Y_D2), (x2, Y_D2), (d3, Y_D3), (x3, Y_D3), (rise, Y_RISE), (x1, Y_RISE),
                 (fall, Y_RISE), (x1, Y_FALL), (x4, Y_FALL), (x4, Y_D2)):
        mcon(pen, x, y)
    wire(pen, MET1, d2, Y_D2, x2, Y_D2)
    wire(pen, MET1, d3, Y_D3, x3, Y_D3)
    wire(pen, MET1, rise, Y_RISE, x4, Y_RISE)
    wire(pen, MET1, fall, Y_RISE, jog, Y_RISE)
    wire(pen, MET1, jog, Y_RISE, jog, Y_FALL)
    wire(pen, MET1, jog, Y_FALL, x4, Y_FALL)

    # rise and fall cross once in the xnor, so the pmos rise gate drops to its track on met2
    via(pen, x4, Y_D2)
    via(pen, x4, Y_RISE)
    wire(pen, MET2, x4, Y_D2, x4, Y_RISE)

    # pulse output
    for x in (left, pulse):
        mcon(pen, x, Y_PULSE)
    wire(pen, MET1, left, Y_PULSE, pulse, Y_PULSE)
    mcon(pen, pulse, Y_PIN)
    via(pen, pulse, Y_PIN)

    # rails, implants and well
    width = end + 0.35
    ptap, ntap = [], []
    rail(pen, 0, width, 0, ptap)
    rail(pen, 0, width, HEIGHT, ntap)
    wells = [well(box) for box in pmos]
    wells += [(-0.18, wells[0][1], wells[0][2], HEIGHT),
              (wells[-1][0], wells[-1][1], width + 0.18, HEIGHT),
              (-0.18, HEIGHT - 0.385, width + 0.18, HEIGHT + 0.385)]
    implants(pen, nmos, pmos, ptap, ntap, wells)
    return width, pulse, d1


# ----------------------------------------------------------------------------
# Three-input NAND
# ----------------------------------------------------------------------------

Y_NAND  = 1.45       # gate pads
Y_REFM  = 4.40


def nand(pen, x, rail_from, rail_to):
    """Drawn with vss at the bottom; the caller mirrors it under the vss rail."""
    nmos, pmos = [], []
    n_cut, gates, end = strip(pen, "n", x, ["c", 0.15, "u", 0.15, "u", 0.15, "c"],
                              [0.6] * 3, nmos)
    p_cut, _, _ = strip(pen, "p", x, ["c", 0.15, "k", 0.15, "k", 0.15, "c"],
                        [2.5, 2.7, 2.9], pmos)
    for gate, width in zip(gates, [2.5, 2.7, 2.9]):
        pen.box(POLY, gate - 0.075, N_EDGE + 0.6, gate + 0.075, P_EDGE - width)
        poly_pad(pen, gate, Y_NAND)
        mcon(pen, gate, Y_NAND)
    refm = n_cut[0]
    pen.box(LI, refm - 0.085, N_EDGE, refm + 0.085, P_EDGE)
    pen.box(LI, n_cut[1] - 0.085, 0, n_cut[1] + 0.085, N_EDGE + 0.2)
    for column in (p_cut[1], p_cut[3]):
        pen.box(LI, column - 0.085, P_EDGE - 0.2, column + 0.085, HEIGHT)
    for column in (refm, p_cut[2]):
        mcon(pen, column, Y_REFM)
    wire(pen, MET1, refm, Y_REFM, p_cut[2], Y_REFM)

    ntap = []
    rail(pen, rail_from, rail_to, HEIGHT, ntap)
    wells = [(rail_from, min(box[1] for box in pmos) - 0.055, end + 0.18, HEIGHT),
             (rail_from, HEIGHT - 0.46, rail_to + 0.18, HEIGHT + 0.385)]
    implants(pen, nmos, pmos, [], ntap, wells)
    return gates, refm


# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("edge_combiner")
    cell = layout.create_cell("edge_slice")
    width, pulse, ref0 = edge_slice(Pen(layout, cell))
    span = 2 * width

    # slices: z as drawn, h mirrored across the middle, l mirrored under z
    for trans in (db.Trans(), db.Trans(db.Trans.M90, dbu(span), 0), db.Trans(db.Trans.M0, 0, 0)):
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    # nand under h, so the three pulse wires meet at the middle with about 3.5 um each
    below = Pen(layout, top, db.Trans(db.Trans.M0, 0, 0))
    (g_z, g_h, g_l), refm = nand(below, span - (width - 0.35), width, span)
    pen = Pen(layout, top)

    # pulse wires
    for gate in (g_z, g_h):
        via(pen, gate, -Y_NAND)
    h_pin = span - pulse
    wire(pen, MET2, pulse, Y_PIN, pulse, 0)
    wire(pen, MET2, pulse, 0, g_z, 0)
    wire(pen, MET2, g_z, 0, g_z, -Y_NAND)
    wire(pen, MET2, h_pin, Y_PIN, h_pin, 0.5)
    wire(pen, MET2, h_pin, 0.5, g_h, 0.5)
    wire(pen, MET2, g_h, 0.5, g_h, -Y_NAND)
    wire(pen, MET1, pulse, -Y_PIN, g_l, -Y_PIN)
    wire(pen, MET1, g_l, -Y_PIN, g_l, -Y_NAND)

    # vdd rails of both rows joined at the outer edges
    for x in (0.2, span - 0.2):
        via(pen, x, HEIGHT)
        via(pen, x, -HEIGHT)
        wire(pen, MET2, x, HEIGHT, x, -HEIGHT)

    # ports
    ports = [("cz", 0.25, Y_IN), ("ch", span - 0.25, Y_IN), ("cl", 0.25, -Y_IN),
             ("ref0", ref0, Y_PULSE), ("refm", refm, -Y_REFM),
             ("vdd", 2.0, HEIGHT), ("vss", 2.0, 0)]
    for name, x, y in ports:
        pen.box(MET1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        pen.label(MET1, name, x, y)

    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/edge_combiner.gds")


if __name__ == "__main__":
    main()
