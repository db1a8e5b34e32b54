# ----------------------------------------------------------------------------
# row16.py   Layout of the core row, cells and drivers
# ----------------------------------------------------------------------------
"""Draws row16 with gdstk into build/gds/row16.gds (all units um)."""

import argparse
import os

import gdstk

# ============================================================================
# Layers
# ============================================================================
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
TEXT  = {MET1: (68, 5), MET2: (69, 5)}

# ============================================================================
# Row floor plan
# ============================================================================
COLUMNS = 16
HALF    = 2.8               # cell pitch; pairs mirror about their shared axis
PAIR    = 2 * HALF
HEIGHT  = 6.85

# Horizontal bands of a cell (bottom, top)
BAND_C = (0.85, 1.69)       # read port: VSS | RD | RS | RA | RBL
BAND_A = (2.29, 3.13)       # VSS | PD0 | Q | PG0 | WBL
BAND_P = (3.80, 4.22)       # pull-ups: VDD | PU0 | Q at the axis, QB | PU1 | VDD at the edge
BAND_B = (4.90, 5.74)       # WBLB | PG1 | QB | PD1 | VSS

# Metal-1 rails across the row
RAIL_RWL  = (0.20, 0.50)
RAIL_VSS1 = (1.84, 2.14)
RAIL_VDD  = (3.86, 4.16)
RAIL_WWL  = (5.885, 6.185)
RAIL_VSS2 = (6.40, 6.70)

NWELL_Y = (3.56, 4.46)

# Metal-2 bitlines, centre from the axis
BITLINE_WIDTH = 0.30
X_WBLB = 1.165
X_WBL  = 1.645
X_RBL  = 2.20

# Contact-row heights of the poly pads
Y_RA_PAD  = 0.35
Y_Q_PAD   = 3.445
Y_QB_PAD  = 4.565
Y_WWL_PAD = 6.035

CUT   = 0.17                # licon and mcon
VCUT  = 0.15                # via


class Layout:
    """Rectangles per layer, merged on output."""

    def __init__(self):
        self.shapes = {}
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.shapes.setdefault(layer, []).append(
            gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4))))

    def cut(self, layer, x, y, size=CUT):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def cell(self, name):
        cell = gdstk.Cell(name)
        for (layer, datatype), rects in self.shapes.items():
            for polygon in gdstk.boolean(rects, [], "or", layer=layer, datatype=datatype):
                cell.add(polygon)
        for layer, text, x, y in self.labels:
            number, kind = TEXT[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=kind))
        return cell


class Frame:
    """Draws in local coordinates: x from an origin such as a pair's axis,
    pointing left when side is -1."""

    def __init__(self, layout, axis, side):
        self.layout, self.axis, self.side = layout, axis, side

    def x(self, x):
        return self.axis + self.side * x

    def box(self, layer, x0, y0, x1, y1):
        self.layout.box(layer, self.x(x0), y0, self.x(x1), y1)

    def cut(self, layer, x, y, size=CUT):
        self.layout.cut(layer, self.x(x), y, size)


def contact_rows(width):
    """Centres of licons across a strip of this width, from its middle."""
    count = max(1, int((width - 0.12 + CUT) // (2 * CUT)))
    first = -(count - 1) * CUT
    return [first + 2 * CUT * k for k in range(count)]


def diffusion_contacts(draw, x, band, li=True, extend=None):
    """A column of licons at x across a band, with its li strip."""
    middle = (band[0] + band[1]) / 2
    ys = [middle + dy for dy in contact_rows(band[1] - band[0])]
    for y in ys:
        draw.cut(LICON, x, y)
    if li:
        bottom, top = ys[0] - CUT / 2 - 0.08, ys[-1] + CUT / 2 + 0.08
        if extend is not None:
            bottom, top = min(bottom, extend), max(top, extend)
        draw.box(LI, x - CUT / 2, bottom, x + CUT / 2, top)
    return middle


def poly_contact(draw, x, y, npc=True):
    """Licon on a poly pad, its li and, unless shared, its npc."""
    draw.cut(LICON, x, y)
    draw.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    draw.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    if npc:
        draw.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def mcon_pad(draw, x, y, width=0.40, height=0.23):
    draw.cut(MCON, x, y)
    draw.box(MET1, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_stack(draw, x, y):
    """mcon and via on one met1 pad."""
    draw.cut(MCON, x, y)
    draw.cut(VIA, x, y, VCUT)
    draw.box(MET1, x - 0.175, y - 0.175, x + 0.175, y + 0.175)


# ============================================================================
# Bit cell
# ============================================================================
def bitcell(layout, column):
    """Cell of a column; even columns are mirrored to the left of the axis."""
    pair = column // 2
    axis = pair * PAIR + HALF
    side = 1 if column % 2 else -1
    draw = Frame(layout, axis, side)
    gate = 0.13

    # diffusion strips
    draw.box(DIFF, 0, BAND_C[0], 1.16, BAND_C[1])
    draw.box(DIFF, 0, BAND_A[0], 1.79, BAND_A[1])
    draw.box(DIFF, 0, BAND_P[0], 0.66, BAND_P[1])
    draw.box(DIFF, 2.14, BAND_P[0], HALF + 0.145, BAND_P[1])
    draw.box(DIFF, 1.02, BAND_B[0], HALF + 0.145, BAND_B[1])

    # gates: QB, Q, write wordline, read wordline
    draw.box(POLY, 0.20, BAND_C[0] - gate, 0.35, Y_QB_PAD)
    draw.box(POLY, 0.20, BAND_A[0] - gate, 1.00, BAND_A[1] + gate)
    draw.box(POLY, 2.45, Y_Q_PAD, 2.60, BAND_B[1] + gate)
    draw.box(POLY, 1.80, BAND_B[0] - gate, 2.60, BAND_B[1] + gate)
    draw.box(POLY, 1.33, BAND_A[0] - gate, 1.48, Y_WWL_PAD)
    draw.box(POLY, 0.70, Y_RA_PAD, 0.85, BAND_C[1] + gate)

    poly_contact(draw, 0.275, Y_QB_PAD, npc=False)
    draw.box(NPC, 0, Y_QB_PAD - 0.185, 0.46, Y_QB_PAD + 0.185)
    poly_contact(draw, 2.525, Y_Q_PAD, npc=False)
    draw.box(NPC, 2.34, Y_Q_PAD - 0.185, HALF, Y_Q_PAD + 0.185)
    poly_contact(draw, 1.405, Y_WWL_PAD)
    poly_contact(draw, 0.775, Y_RA_PAD)

    # supply contacts, shared with the mirrored neighbour
    diffusion_contacts(draw, 0, BAND_C, extend=BAND_A[1] - 0.2)
    diffusion_contacts(draw, 0, BAND_A)
    draw.cut(MCON, 0, sum(RAIL_VSS1) / 2)
    diffusion_contacts(draw, 0, BAND_P)
    draw.cut(MCON, 0, sum(RAIL_VDD) / 2)
    diffusion_contacts(draw, HALF, BAND_P)
    draw.cut(MCON, HALF, sum(RAIL_VDD) / 2)
    diffusion_contacts(draw, HALF, BAND_B, extend=RAIL_VSS2[1] - 0.065)
    draw.cut(MCON, HALF, sum(RAIL_VSS2) / 2)

    # storage node Q: A's middle, D's drain, the Q gate pad
    diffusion_contacts(draw, 1.165, BAND_A, extend=Y_Q_PAD + 0.085)
    diffusion_contacts(draw, 0.515, BAND_P, extend=Y_Q_PAD - 0.085)
    draw.box(LI, 0.43, Y_Q_PAD - 0.085, 2.69, Y_Q_PAD + 0.085)
    mcon_pad(draw, 0.80, Y_Q_PAD)

    # storage node QB: B's middle, E's drain, the QB gate pad
    diffusion_contacts(draw, 1.635, BAND_B, extend=Y_QB_PAD - 0.085)
    diffusion_contacts(draw, 2.285, BAND_P, extend=Y_QB_PAD + 0.085)
    draw.box(LI, 0.11, Y_QB_PAD - 0.085, 2.37, Y_QB_PAD + 0.085)
    mcon_pad(draw, 0.80, Y_QB_PAD)

    # wordline pads
    draw.cut(MCON, 1.405, Y_WWL_PAD)
    draw.cut(MCON, 0.775, Y_RA_PAD)

    # bitlines
    middle_c = diffusion_contacts(draw, 1.015, BAND_C)
    draw.cut(MCON, 1.015, middle_c)
    draw.box(MET1, 0.90, middle_c - 0.175, X_RBL + 0.175, middle_c + 0.175)
    draw.cut(VIA, X_RBL, middle_c, VCUT)
    middle_a = diffusion_contacts(draw, X_WBL, BAND_A)
    via_stack(draw, X_WBL, middle_a)
    middle_b = diffusion_contacts(draw, X_WBLB, BAND_B)
    via_stack(draw, X_WBLB, middle_b)
    for x in (X_WBLB, X_WBL, X_RBL):
        draw.box(MET2, x - BITLINE_WIDTH / 2, 0, x + BITLINE_WIDTH / 2, HEIGHT)

    # substrate tap at the pair's edge, well tap beside the pull-up
    draw.box(TAP, HALF - 0.145, Y_RA_PAD - 0.205, HALF + 0.145, Y_RA_PAD + 0.205)
    draw.cut(LICON, HALF, Y_RA_PAD)
    draw.box(LI, HALF - 0.085, Y_RA_PAD - 0.165, HALF + 0.085, sum(RAIL_VSS1) / 2 + 0.085)
    draw.cut(MCON, HALF, sum(RAIL_VSS1) / 2)
    draw.box(PSDM, HALF - 0.27, Y_RA_PAD - 0.33, HALF + 0.27, Y_RA_PAD + 0.33)
    ntap_x = 1.095
    draw.box(TAP, ntap_x - 0.145, 3.805, ntap_x + 0.145, 4.215)
    diffusion_contacts(draw, ntap_x, (3.805, 4.215))
    draw.cut(MCON, ntap_x, sum(RAIL_VDD) / 2)
    draw.box(NSDM, ntap_x - 0.27, 3.68, ntap_x + 0.27, 4.34)
    vss2 = sum(RAIL_VSS2) / 2
    draw.box(TAP, -0.145, vss2 - 0.205, 0.145, vss2 + 0.205)
    draw.cut(LICON, 0, vss2)
    draw.box(LI, -0.085, vss2 - 0.165, 0.085, vss2 + 0.165)
    draw.cut(MCON, 0, vss2)
    draw.box(PSDM, -0.27, vss2 - 0.33, 0.27, vss2 + 0.33)

    # implants of the pull-ups
    draw.box(PSDM, -0.785, BAND_P[0] - 0.125, 0.785, BAND_P[1] + 0.125)
    draw.box(PSDM, 2.015, BAND_P[0] - 0.125, HALF + 0.785, BAND_P[1] + 0.125)

    # port labels
    layout.label(MET1, f"Q{column}", draw.x(0.80), Y_Q_PAD)
    layout.label(MET1, f"QB{column}", draw.x(0.80), Y_QB_PAD)
    for name, x in (("WBLB", X_WBLB), ("WBL", X_WBL), ("RBL", X_RBL)):
        layout.label(MET2, f"{name}{column}", draw.x(x), HEIGHT - 0.2)


def rows_of_cells(layout):
    for column in range(COLUMNS):
        bitcell(layout, column)
    right = COLUMNS // 2 * PAIR
    layout.box(NSDM, -0.5, BAND_C[0] - 0.125, right + 0.5, BAND_A[1] + 0.125)
    layout.box(NSDM, -0.5, BAND_B[0] - 0.125, right + 0.5, BAND_B[1] + 0.125)
    layout.box(NWELL, -0.5, NWELL_Y[0], right + 0.5, NWELL_Y[1])
    return right


# ============================================================================
# Drivers
# ============================================================================
# Inverters in the style of a standard cell: nfet band low, pfet band high in
# the well, one vertical poly gate, contacts left (supply) and right (output).
N_BOTTOM = 0.85
P_BOTTOM = 3.30
GATE_PAD_Y = 2.50
DRIVER_WELL = (2.90, 5.60)


def inverter(layout, x, wn, wp, output_rail=None):
    """Returns the gate-pad li centre and the output column's x."""
    draw = Frame(layout, x, 1)
    n_band = (N_BOTTOM, N_BOTTOM + wn)
    p_band = (P_BOTTOM, P_BOTTOM + wp)
    draw.box(DIFF, -0.31, n_band[0], 0.46, n_band[1])
    draw.box(DIFF, -0.31, p_band[0], 0.46, p_band[1])
    draw.box(NSDM, -0.435, n_band[0] - 0.125, 0.585, n_band[1] + 0.125)
    draw.box(PSDM, -0.435, p_band[0] - 0.125, 0.585, p_band[1] + 0.125)
    draw.box(POLY, 0, n_band[0] - 0.13, 0.15, p_band[1] + 0.13)

    # gate pad left of the gate, in the gap
    draw.cut(LICON, -0.235, GATE_PAD_Y)
    draw.box(POLY, -0.37, GATE_PAD_Y - 0.165, 0.15, GATE_PAD_Y + 0.165)
    draw.box(LI, -0.40, GATE_PAD_Y - 0.085, -0.07, GATE_PAD_Y + 0.085)
    draw.box(NPC, -0.42, GATE_PAD_Y - 0.185, 0.15, GATE_PAD_Y + 0.185)

    # sources to the rails
    diffusion_contacts(draw, -0.165, n_band, extend=sum(RAIL_VSS1) / 2 + 0.085)
    draw.cut(MCON, -0.165, sum(RAIL_VSS1) / 2)
    diffusion_contacts(draw, -0.165, p_band, extend=sum(RAIL_VDD) / 2 + 0.085)
    draw.cut(MCON, -0.165, sum(RAIL_VDD) / 2)

    # drains joined by one li column
    reach = {None: None, "wwl": sum(RAIL_WWL) / 2 + 0.085,
             "rwl": sum(RAIL_RWL) / 2 - 0.085}[output_rail]
    diffusion_contacts(draw, 0.315, n_band, li=False)
    diffusion_contacts(draw, 0.315, p_band, li=False)
    bottom = n_band[0] + 0.1 if reach is None else min(n_band[0] + 0.1, reach)
    top = p_band[1] - 0.1 if reach is None else max(p_band[1] - 0.1, reach)
    n_contacts = [sum(n_band) / 2 + d for d in contact_rows(wn)]
    p_contacts = [sum(p_band) / 2 + d for d in contact_rows(wp)]
    bottom = min(bottom, n_contacts[0] - 0.165)
    top = max(top, p_contacts[-1] + 0.165)
    draw.box(LI, 0.23, bottom, 0.40, top)
    if output_rail == "wwl":
        draw.cut(MCON, 0.315, sum(RAIL_WWL) / 2)
    if output_rail == "rwl":
        draw.cut(MCON, 0.315, sum(RAIL_RWL) / 2)
    return x - 0.235, x + 0.315


def drivers(layout, left):
    """Read and write wordline buffers, left to right: REN stage, RWL stage,
    WEN stage, WWL pull-up and pull-down."""
    x = left + 1.7
    ren_pad, ren_b = inverter(layout, x, 0.42, 0.84)
    gate_rwl, _ = inverter(layout, x + 1.6, 0.84, 1.80, "rwl")
    wen_pad, wen_b = inverter(layout, x + 3.2, 0.65, 1.00)
    gate_wwl, _ = inverter(layout, x + 4.8, 0.84, 2.00, "wwl")

    # first stage into the second, in li across the gap
    for source, target in ((ren_b, gate_rwl), (wen_b, gate_wwl)):
        layout.box(LI, source - 0.085, GATE_PAD_Y - 0.085, target + 0.085, GATE_PAD_Y + 0.085)

    # enable inputs
    for name, pad in (("REN", ren_pad), ("WEN", wen_pad)):
        draw = Frame(layout, pad, 1)
        mcon_pad(draw, 0, GATE_PAD_Y, width=0.30, height=0.29)
        layout.label(MET1, name, pad, GATE_PAD_Y)

    # well and its tap
    well_right = x + 6.4
    layout.box(NWELL, left + 0.5, DRIVER_WELL[0], well_right, DRIVER_WELL[1])
    tap_x = x + 5.85
    draw = Frame(layout, tap_x, 1)
    draw.box(TAP, -0.145, 3.805, 0.145, 4.215)
    diffusion_contacts(draw, 0, (3.805, 4.215))
    draw.cut(MCON, 0, sum(RAIL_VDD) / 2)
    draw.box(NSDM, -0.27, 3.68, 0.27, 4.34)
    return well_right, x + 1.6 + 0.6


# ============================================================================
# Shunt legs
# ============================================================================
LEG_LENGTHS = [8.3, 7.4, 6.7, 6.1, 5.6, 5.1, 4.7]    # LEGON0 .. LEGON6
LEG_WIDTH = 0.84
LEG_PITCH = 1.80
LEG_TOP = 5.75               # drains at the top, under the WWL rail
LEG_PAD_Y = 4.40
LEG_TAP_Y = (-4.30, -3.89)   # substrate tap under all legs


def legs(layout, left):
    """Seven legs in one orientation, drains to WWL at the top and sources
    down to a shared substrate tap. Returns the VSS strap x and right edge."""
    strap = left + 0.45
    first = left + 2.2
    lowest = min(LEG_TOP - 0.62 - length for length in LEG_LENGTHS)
    last = first + (len(LEG_LENGTHS) - 1) * LEG_PITCH

    # Floating poly at both ends gives the outer legs the same neighbours as
    # the inner ones, so their gates print alike.
    for x0, length in ((first - LEG_PITCH, LEG_LENGTHS[0]), (last + LEG_PITCH, LEG_LENGTHS[-1])):
        draw = Frame(layout, x0, 1)
        bottom = LEG_TOP - 0.62 - length
        draw.box(POLY, -0.13, bottom + 0.31, LEG_WIDTH + 0.13, LEG_TOP - 0.31)
        draw.box(POLY, -0.55, LEG_PAD_Y - 0.165, 0, LEG_PAD_Y + 0.165)

    for index, length in enumerate(LEG_LENGTHS):
        x0 = first + index * LEG_PITCH
        draw = Frame(layout, x0, 1)
        bottom = LEG_TOP - 0.62 - length
        draw.box(DIFF, 0, bottom, LEG_WIDTH, LEG_TOP)
        draw.box(POLY, -0.13, bottom + 0.31, LEG_WIDTH + 0.13, LEG_TOP - 0.31)

        # drain and source contact rows across the strip
        for y, reach in ((LEG_TOP - 0.155, sum(RAIL_WWL) / 2 + 0.085),
                         (bottom + 0.155, LEG_TAP_Y[0] + 0.12)):
            for dx in contact_rows(LEG_WIDTH):
                draw.cut(LICON, LEG_WIDTH / 2 + dx, y)
            draw.box(LI, 0.165, min(y - 0.165, reach), 0.675, max(y + 0.165, reach))
        draw.cut(MCON, LEG_WIDTH / 2, sum(RAIL_WWL) / 2)

        # gate pad to the left
        draw.cut(LICON, -0.385, LEG_PAD_Y)
        draw.box(POLY, -0.55, LEG_PAD_Y - 0.165, 0, LEG_PAD_Y + 0.165)
        draw.box(LI, -0.55, LEG_PAD_Y - 0.085, -0.22, LEG_PAD_Y + 0.085)
        draw.box(NPC, -0.57, LEG_PAD_Y - 0.185, -0.20, LEG_PAD_Y + 0.185)
        mcon_pad(draw, -0.385, LEG_PAD_Y, width=0.30, height=0.29)
        layout.label(MET1, f"LEGON{index}", x0 - 0.385, LEG_PAD_Y)

    layout.box(NSDM, first - 0.125, lowest - 0.125, last + LEG_WIDTH + 0.125, LEG_TOP + 0.125)

    # substrate tap strip and the VSS bus over it
    x0, x1 = first - 0.2, last + LEG_WIDTH + 0.2
    layout.box(TAP, x0, LEG_TAP_Y[0], x1, LEG_TAP_Y[1])
    layout.box(PSDM, x0 - 0.125, LEG_TAP_Y[0] - 0.125, x1 + 0.125, LEG_TAP_Y[1] + 0.125)
    y = sum(LEG_TAP_Y) / 2
    layout.box(LI, x0 + 0.02, y - 0.085, x1 - 0.02, y + 0.085)
    layout.box(MET1, strap - 0.175, y - 0.175, x1, y + 0.175)
    k = x0 + 0.2
    while k + 0.2 < x1:
        layout.cut(LICON, k, y)
        layout.cut(MCON, k, y)
        k += 0.5
    return strap, x1


# ============================================================================
# Top
# ============================================================================
def build():
    layout = Layout()
    right = rows_of_cells(layout)
    well_right, rwl_end = drivers(layout, right)
    strap, end = legs(layout, well_right)

    # rails: RWL and VDD stop at the drivers, VSS and WWL reach the legs
    layout.box(MET1, -0.5, RAIL_RWL[0], rwl_end, RAIL_RWL[1])
    layout.box(MET1, -0.5, RAIL_VDD[0], well_right - 0.3, RAIL_VDD[1])
    layout.box(MET1, -0.5, RAIL_VSS1[0], strap + 0.175, RAIL_VSS1[1])
    layout.box(MET1, -0.5, RAIL_VSS2[0], strap + 0.175, RAIL_VSS2[1])
    layout.box(MET1, -0.5, RAIL_WWL[0], end, RAIL_WWL[1])

    # VSS strap on met2 joins both VSS rails and the legs' bus
    bus = sum(LEG_TAP_Y) / 2
    layout.box(MET2, strap - 0.15, bus - 0.175, strap + 0.15, sum(RAIL_VSS2) / 2 + 0.175)
    for y in (bus, sum(RAIL_VSS1) / 2, sum(RAIL_VSS2) / 2):
        layout.cut(VIA, strap, y, VCUT)

    for name, rail in (("RWL", RAIL_RWL), ("VSS", RAIL_VSS1), ("VDD", RAIL_VDD), ("WWL", RAIL_WWL)):
        layout.label(MET1, name, -0.3, sum(rail) / 2)
    return layout.cell("row16")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/row16.gds")
    args = parser.parse_args()
    library = gdstk.Library("row16", unit=1e-6, precision=5e-9)
    library.add(build())
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
