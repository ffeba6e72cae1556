#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# finro_column.py: the drawn read column, cells and periphery
# ----------------------------------------------------------------------------
import sys

import klayout.db as db

# ============================================================================
# Device sizes (um)
# ============================================================================
PU_W, PU_L = 0.42, 0.25    # XPU1, XPU2
PD_W, PD_L = 0.64, 0.18    # XPD1, XPD2
PG_W, PG_L = 0.84, 0.15    # XPG1, XPG2
RD_W, RD_L = 0.84, 0.15    # XRD
RA_W, RA_L = 0.84, 0.15    # XRA
PC_W, PC_L = 0.84, 0.15    # XPC
K_W, K_L = 0.42, 1.00      # XK1, XK2
KL_W, KL_L = 0.84, 0.15    # XKL
SP_W, SP_L = 1.50, 0.15    # XP, one of two fingers
SN_W, SN_L = 0.42, 0.15    # XN

CELLS = 16
TAP_AFTER = 7              # a tap row between cells 7 and 8

# ============================================================================
# Layers (GDS layer, datatype)
# ============================================================================
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# ============================================================================
# Rules used in placement (um), each a little over the kit's minimum
# ============================================================================
CONT = 0.17                # licon and mcon
HALF = CONT / 2
DIFF_ENC = 0.06            # diffusion around licon
GATE_GAP = 0.06            # licon to gate
ENDCAP = 0.14              # poly past diffusion
POLY_SPACE = 0.21
DIFF_SPACE = 0.27
SERIES_GAP = 0.27          # diffusion between series gates with no contact
PC_NDIFF = 0.19            # poly licon to n diffusion
PC_PDIFF = 0.24            # poly licon to p diffusion
PC_ENC, PC_ENC_LONG = 0.05, 0.08
LI_SPACE = 0.17
LI_ENC_LONG = 0.08
NW_ENC = 0.18              # n-well around p diffusion and n tap
NW_NDIFF = 0.34            # n-well to n diffusion
NPC_ENC = 0.10
PAD = 0.26                 # met1 pad and track width: via 0.15 with 0.055 sides
PAD_LONG = 0.34            # and 0.085 or more at the ends
TAP_H = 0.29               # tap strip height


# ============================================================================
# Drawing helpers
# ============================================================================
class Sketch:
    """Rectangles in um on one cell."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def licons(x1, x2, count=None):
    """Centres of licons along a diffusion edge from x1 to x2."""
    room = x2 - x1 - 2 * DIFF_ENC
    count = count or max(1, int((room + 0.17 + 1e-9) // 0.34))
    pitch = 0.34
    first = (x1 + x2) / 2 - pitch * (count - 1) / 2
    return [snap(first + pitch * n) for n in range(count)]


def diff_contact(sketch, x1, x2, y, count=None, li_from=None, li_to=None, under=()):
    """A row of diffusion licons across a strip, under one li bar.

    A licon sits exactly under each mcon in under, since Magic refuses contacts that
    overlap in part.
    """
    centres = licons(x1, x2, count)
    for spot in under:
        if x1 + DIFF_ENC + HALF <= spot <= x2 - DIFF_ENC - HALF:
            centres = sorted([c for c in centres if abs(c - spot) >= 0.34] + [spot])
        else:
            centres = [c for c in centres if abs(c - spot) >= 0.34 or abs(c - spot) < 1e-6]
    for x in centres:
        sketch.square(LICON, x, y, CONT)
    left = min(centres) - HALF - LI_ENC_LONG if li_from is None else li_from
    right = max(centres) + HALF + LI_ENC_LONG if li_to is None else li_to
    sketch.box(LI, left, y - HALF, right, y + HALF)
    return centres


def transistor(sketch, x1, x2, y, length, extend_left=ENDCAP, extend_right=ENDCAP):
    """The gate of a device whose channel runs along y from y to y + length."""
    sketch.box(POLY, x1 - extend_left, y, x2 + extend_right, y + length)


def poly_contact(sketch, x, y, along_x=True, npc=True, li_along_x=None):
    """Poly licon with its pad, li and nitride cut; the long enclosures lie along x or y."""
    li_along_x = along_x if li_along_x is None else li_along_x
    sketch.square(LICON, x, y, CONT)
    if npc:
        sketch.square(NPC, x, y, CONT + 2 * NPC_ENC)
    long_x = PC_ENC_LONG if along_x else PC_ENC
    long_y = PC_ENC if along_x else PC_ENC_LONG
    sketch.box(POLY, x - HALF - long_x, y - HALF - long_y, x + HALF + long_x, y + HALF + long_y)
    li_x = HALF + (LI_ENC_LONG if li_along_x else 0)
    li_y = HALF + (0 if li_along_x else LI_ENC_LONG)
    sketch.box(LI, x - li_x, y - li_y, x + li_x, y + li_y)


def li_pad(sketch, x, y, vertical=True):
    """An li landing of legal area for one mcon."""
    if vertical:
        sketch.box(LI, x - HALF, y - HALF - LI_ENC_LONG, x + HALF, y + HALF + LI_ENC_LONG)
    else:
        sketch.box(LI, x - HALF - LI_ENC_LONG, y - HALF, x + HALF + LI_ENC_LONG, y + HALF)


def mcon(sketch, x, y, pad=True):
    """li to met1, with a met1 pad unless a track covers it."""
    sketch.square(MCON, x, y, CONT)
    if pad:
        sketch.box(MET1, x - PAD / 2, y - PAD_LONG / 2, x + PAD / 2, y + PAD_LONG / 2)


def via(sketch, x, y, pad=True, along_x=False):
    """met1 to met2, with a met1 pad unless a track covers it."""
    sketch.square(VIA, x, y, 0.15)
    if pad:
        w, h = (PAD_LONG, PAD) if along_x else (PAD, PAD_LONG)
        sketch.box(MET1, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def stack_to_met2(sketch, x, y):
    """li, mcon, met1 pad and via at one point; the met2 line is drawn apart."""
    li_pad(sketch, x, y)
    mcon(sketch, x, y)
    via(sketch, x, y)


def rail(sketch, layer, y, width, x1, x2):
    sketch.box(layer, x1, y - width / 2, x2, y + width / 2)


# ============================================================================
# Floorplan across the column (x, um)
# ============================================================================
class Across:
    """Strip and track positions shared by cells, taps and periphery.

    Strips from the left: N1 (XPG1, XPD1), N3 (XRD, XRA), P1, P2, N2 (XPD2, XPG2). Each
    bitline contact lies under its own track, so that no li of a write bitline passes
    under RBL.
    """

    def __init__(self):
        n1_left = 0.30
        n1_right = n1_left + max(PG_W, PD_W)
        self.n1 = (n1_left, n1_right)
        self.n1_pd = (n1_right - PD_W, n1_right)
        self.n1_pg = (n1_left, n1_left + PG_W)
        n3_left = n1_right + DIFF_SPACE + 0.01
        self.n3 = (n3_left, n3_left + max(RD_W, RA_W))
        self.wbl = n1_left + 0.20
        self.rbl = n3_left + 0.20
        self.vss = snap((self.wbl + self.rbl) / 2)
        rwl_licon = self.n3[1] + PC_NDIFF
        self.rwl = rwl_licon + HALF
        # P1 and G1's contact clear the contacts beside them diagonally
        self.p1 = (rwl_licon + CONT + 0.225, rwl_licon + CONT + 0.225 + PU_W)
        g1_licon = self.p1[1] + 0.23
        self.g1 = g1_licon + HALF
        g2_pad = g1_licon + CONT + PC_ENC + POLY_SPACE
        self.g2 = g2_pad + PC_ENC + HALF
        p2_left = self.g2 + HALF + PC_PDIFF
        self.p2 = (p2_left, p2_left + PU_W)
        n2_left = self.p2[1] + NW_ENC + NW_NDIFF
        self.n2 = (n2_left, n2_left + max(PG_W, PD_W))
        self.n2_pd = (n2_left, n2_left + PD_W)
        self.n2_pg = (self.n2[1] - PG_W, self.n2[1])
        self.nwell = (self.p1[0] - NW_ENC, self.p2[1] + NW_ENC)
        self.vdd = p2_left - 0.08
        self.vss_right = n2_left - 0.19          # VSS of N2 reaches met2 here
        self.wblb = self.n2_pg[0] + PG_W / 2
        reach = self.n2[1] + ENDCAP + POLY_SPACE - (self.n1[0] - ENDCAP)
        self.width = round(reach / 0.05 + 0.499) * 0.05
        self.tracks = {"WBL": self.wbl, "VSS": self.vss, "RBL": self.rbl, "VDD": self.vdd, "WBLB": self.wblb}


# ============================================================================
# Bit cell
# ============================================================================
class Along:
    """Heights in the bit cell (um): y = 0 is the row of VSS and VDD contacts."""

    def __init__(self):
        self.gate = HALF + GATE_GAP
        self.out = self.gate + max(PU_L, PD_L) + GATE_GAP + HALF
        self.p_top = self.out + HALF + DIFF_ENC
        self.n_step = self.p_top
        self.cross = self.out + CONT + LI_SPACE
        # RWL's contact sits a row above Q's li, which crosses N3 beneath it.
        self.rwl = self.cross
        self.ra = max(self.gate + RD_L + SERIES_GAP, self.gate + max(PU_L, PD_L) + POLY_SPACE)
        assert self.ra + RA_L >= self.rwl - HALF - PC_ENC_LONG, "RA's gate misses its contact pad"
        self.rbl = self.ra + RA_L + GATE_GAP + HALF
        self.n3_top = self.rbl + HALF + DIFF_ENC
        pad_top = self.cross + HALF + PC_ENC_LONG
        self.wwl = max(pad_top + POLY_SPACE, self.n3_top + 0.08)
        self.height = self.wwl + PG_L + GATE_GAP + HALF
        self.wwl_centre = self.wwl + PG_L / 2
        # Flush with the gate's top edge, clear of the mirrored cell's contact.
        self.wwl_pc = self.wwl + PG_L - PC_ENC - HALF


def draw_cell(layout, x, y):
    """One 8T cell; mirrored neighbours share its top and bottom contact rows."""
    s = Sketch(layout, "finro_cell")
    h = y.height
    under = -HALF - DIFF_ENC
    over = h + HALF + DIFF_ENC

    # diffusion
    s.box(DIFF, x.n3[0], under, x.n3[1], y.n3_top)
    for pd, pg in ((x.n1_pd, x.n1_pg), (x.n2_pd, x.n2_pg)):
        s.box(DIFF, pd[0], under, pd[1], y.n_step)
        s.box(DIFF, pg[0], y.n_step - 0.02, pg[1], over)
    for strip in (x.p1, x.p2):
        s.box(DIFF, strip[0], under, strip[1], y.p_top)

    # gates: G1 (net QB) over N1, N3 and P1; G2 (net Q) over P2 and N2
    g = y.gate
    step = (x.n1[1] + x.n3[0]) / 2
    s.box(POLY, x.n1_pd[0] - ENDCAP, g, step, g + PD_L)
    s.box(POLY, step, g, x.p1[0] - ENDCAP, g + RD_L)
    g1_left = x.g1 - HALF - PC_ENC
    g1_right = x.g1 + HALF + PC_ENC
    s.box(POLY, x.p1[0] - ENDCAP, g, g1_right, g + PU_L)
    s.box(POLY, g1_left, g, g1_right, y.cross + HALF + PC_ENC_LONG)
    step_right = (x.p2[1] + x.n2[0]) / 2
    g2_left = x.g2 - HALF - PC_ENC
    s.box(POLY, g2_left, g, step_right, g + PU_L)
    s.box(POLY, step_right, g, x.n2_pd[1] + ENDCAP, g + PD_L)
    s.box(POLY, g2_left, g, x.g2 + HALF + PC_ENC, y.out + HALF + PC_ENC_LONG)
    s.square(LICON, x.g2, y.out, CONT)
    s.square(LICON, x.g1, y.cross, CONT)

    # One nitride cut over the cross-couple and wordline contacts, reaching the top row so
    # that it merges with the mirrored cell's: apart, they would sit closer than npc spacing.
    cut = NPC_ENC + HALF
    p1_mid = (x.p1[0] + x.p1[1]) / 2
    s.box(NPC, x.g1 - cut, y.out - cut, x.g2 + cut, h)
    s.box(NPC, x.rwl - cut, y.rwl - cut, x.rwl + cut, y.rwl + cut)
    s.box(NPC, x.rwl - cut, y.rwl, x.g2 + cut, h)

    # read access and write access gates
    transistor(s, *x.n3, y.ra, RA_L, extend_right=x.rwl - x.n3[1])
    s.box(POLY, x.rwl - HALF - PC_ENC, y.ra, x.rwl + HALF + PC_ENC, y.rwl)
    poly_contact(s, x.rwl, y.rwl, along_x=False, npc=False, li_along_x=True)
    transistor(s, x.n1[0], x.n2[1], y.wwl, PG_L)
    poly_contact(s, p1_mid, y.wwl_pc, npc=False)

    # contacts
    n1_pd_mid = (x.n1_pd[0] + x.n1_pd[1]) / 2
    n2_pd_mid = (x.n2_pd[0] + x.n2_pd[1]) / 2
    p2_mid = (x.p2[0] + x.p2[1]) / 2
    for cx in (n1_pd_mid, x.rbl, p1_mid, p2_mid, n2_pd_mid):
        s.square(LICON, cx, 0, CONT)
    for cx in (n1_pd_mid, p1_mid, p2_mid, n2_pd_mid):
        s.square(LICON, cx, y.out, CONT)
    s.square(LICON, x.rbl, y.rbl, CONT)
    s.square(LICON, x.wbl, h, CONT)
    s.square(LICON, x.wblb, h, CONT)

    # li: supplies on the shared bottom row
    s.box(LI, n1_pd_mid - HALF - LI_ENC_LONG, -HALF, x.rbl + HALF + LI_ENC_LONG, HALF)
    s.box(LI, p1_mid - HALF - LI_ENC_LONG, -HALF, p2_mid + HALF + LI_ENC_LONG, HALF)
    s.box(LI, x.vss_right - HALF - LI_ENC_LONG, -HALF, n2_pd_mid + HALF + LI_ENC_LONG, HALF)

    # li: storage nodes and the cross-couple
    s.box(LI, n1_pd_mid - HALF - LI_ENC_LONG, y.out - HALF, x.g2 + HALF + LI_ENC_LONG, y.out + HALF)
    s.box(LI, x.g1 - HALF - LI_ENC_LONG, y.cross - HALF, p2_mid + HALF + LI_ENC_LONG, y.cross + HALF)
    s.box(LI, p2_mid - HALF, y.out - HALF, p2_mid + HALF, y.cross + HALF)
    s.box(LI, p2_mid - HALF - LI_ENC_LONG, y.out - HALF, n2_pd_mid + HALF + LI_ENC_LONG, y.out + HALF)

    # li: bitlines, straight up to their tracks
    li_pad(s, x.rbl, y.rbl, vertical=False)
    li_pad(s, x.wbl, h, vertical=False)
    li_pad(s, x.wblb, h, vertical=False)

    # mcon onto the tracks, drawn with the column
    for cx, cy in ((x.vss, 0), (x.vdd, 0), (x.rbl, y.rbl), (x.wbl, h), (x.wblb, h)):
        mcon(s, cx, cy, pad=False)

    # wordlines and VSS on met2
    s.box(LI, x.rwl - 0.175, y.rwl - HALF, x.rwl + 0.175, y.rwl + HALF)
    mcon(s, x.rwl, y.rwl)
    via(s, x.rwl, y.rwl, pad=False)
    s.box(LI, p1_mid - HALF - LI_ENC_LONG, y.wwl_pc - HALF, p1_mid + HALF + LI_ENC_LONG, y.wwl_centre + HALF)
    mcon(s, p1_mid, y.wwl_centre, pad=False)
    via(s, p1_mid, y.wwl_centre, along_x=True)
    stack_to_met2(s, x.vss_right, 0)
    via(s, x.vss, 0, pad=False)
    rail(s, MET2, 0, PAD, 0, x.width)
    rail(s, MET2, y.rwl, PAD, 0, x.width)
    rail(s, MET2, y.wwl_centre, PAD, 0, x.width)

    # wells and implants
    s.box(NWELL, x.nwell[0], 0, x.nwell[1], h)
    s.box(PSDM, x.nwell[0], 0, x.nwell[1], h)
    s.box(NSDM, 0, 0, x.nwell[0], h)
    s.box(NSDM, x.nwell[1], 0, x.width, h)
    return s.cell


# ============================================================================
# Tap row
# ============================================================================
TAP_ROW = 1.12             # from the VSS row of one cell to that of the next
TAP_Y = TAP_ROW / 2
BAND = (0.28, 0.84)        # implants swap inside this band


def draw_tap(layout, x, name, upper):
    """Substrate and well taps above a VSS row; upper draws the far cell's implants too."""
    s = Sketch(layout, name)
    top = TAP_ROW if upper else BAND[1]
    # The band's n implant overhangs the well by an implant width, so that no
    # implant pieces meet only at a corner.
    swap = (x.nwell[0] - 0.38, x.nwell[1] + 0.38)
    left = (x.n1[0], swap[0] - 0.125)
    right = (swap[1] + 0.125, x.n2[1])
    well = (x.p1[0], x.p2[1])
    for x1, x2 in (left, well, right):
        s.box(TAP, x1, TAP_Y - TAP_H / 2, x2, TAP_Y + TAP_H / 2)
        room = (x1 + 0.12, x2 - 0.12)
        reach = x.vss - HALF - LI_ENC_LONG if x1 == left[0] else None
        diff_contact(s, room[0] - DIFF_ENC, room[1] + DIFF_ENC, TAP_Y, li_from=reach, under=(x.vss, x.vdd))
    s.box(LI, x.vss_right - HALF - LI_ENC_LONG, TAP_Y - HALF, right[1] - 0.12, TAP_Y + HALF)
    mcon(s, x.vss, TAP_Y, pad=False)
    mcon(s, x.vdd, TAP_Y, pad=False)
    via(s, x.vss, TAP_Y, pad=False)
    stack_to_met2(s, x.vss_right, TAP_Y)
    rail(s, MET2, TAP_Y, PAD, 0, x.width)

    s.box(NWELL, x.nwell[0], 0, x.nwell[1], top if upper else TAP_Y + TAP_H / 2 + NW_ENC)
    s.box(PSDM, x.nwell[0], 0, x.nwell[1], BAND[0])
    s.box(NSDM, 0, 0, x.nwell[0], BAND[0])
    s.box(NSDM, x.nwell[1], 0, x.width, BAND[0])
    s.box(NSDM, swap[0], BAND[0], swap[1], BAND[1])
    s.box(PSDM, 0, BAND[0], swap[0], BAND[1])
    s.box(PSDM, swap[1], BAND[0], x.width, BAND[1])
    if upper:
        s.box(PSDM, x.nwell[0], BAND[1], x.nwell[1], top)
        s.box(NSDM, 0, BAND[1], x.nwell[0], top)
        s.box(NSDM, x.nwell[1], BAND[1], x.width, top)
    return s.cell


# ============================================================================
# Periphery: sense, precharge, keeper
# ============================================================================
class Periphery:
    """Positions in the periphery (um); y = 0 is the VSS row of the last cell."""

    def __init__(self, x):
        self.base = BAND[1]
        edge = HALF + DIFF_ENC
        # Row 1's n-well clears the tap row's p tap; row 2's clears XN.
        self.row1 = snap(TAP_Y + TAP_H / 2 + 0.13 + NW_ENC + edge + 0.04)
        self.row2 = self.row1 + 2 * (HALF + GATE_GAP) + SN_L + edge + NW_NDIFF + NW_ENC + edge
        self.xn = (x.vss - SN_W / 2, x.vss + SN_W / 2)
        rbl_licon = self.xn[1] + PC_NDIFF
        self.rbl_gate = rbl_licon + HALF
        xp_left = rbl_licon + CONT + PC_PDIFF + 0.005
        self.xp_a = (xp_left, xp_left + SP_W)
        self.xp_b = (self.xp_a[1] + DIFF_SPACE, self.xp_a[1] + DIFF_SPACE + SP_W)
        kl_left = x.vdd - HALF - 0.15
        self.kl = (kl_left, kl_left + KL_W)
        k2_right = kl_left - 2 * ENDCAP - POLY_SPACE
        self.k2 = (k2_right - K_W, k2_right)
        self.k1 = (self.k2[0] - DIFF_SPACE - K_W, self.k2[0] - DIFF_SPACE)
        pc_right = self.k1[0] - 2 * ENDCAP - POLY_SPACE
        self.pc = (pc_right - PC_W, pc_right)
        self.pre_b = self.pc[0] - PC_PDIFF - HALF
        self.so = self.k2[1] + PC_PDIFF + HALF
        self.lv = self.kl[1] + PC_PDIFF + HALF


def draw_periphery(layout, x):
    s = Sketch(layout, "finro_periphery")
    p = Periphery(x)
    r1, r2 = p.row1, p.row2
    short = HALF + GATE_GAP

    # row 1: sense inverter, RBL gate across XN and both XP fingers
    assert SN_L == SP_L, "XN and XP share one gate"
    r1_top = r1 + 2 * short + SN_L
    for strip in (p.xn, p.xp_a, p.xp_b):
        s.box(DIFF, strip[0], r1 - HALF - DIFF_ENC, strip[1], r1_top + HALF + DIFF_ENC)
    transistor(s, p.xn[0], p.xp_b[1], r1 + short, SP_L)
    poly_contact(s, p.rbl_gate, r1, along_x=False)
    s.box(POLY, p.rbl_gate - HALF - PC_ENC, r1, p.rbl_gate + HALF + PC_ENC, r1 + short + SP_L)
    diff_contact(s, *p.xn, r1, count=1, under=(x.vss,))
    diff_contact(s, *p.xn, r1_top, count=1, li_to=p.xp_b[1], under=(x.vss,))
    diff_contact(s, *p.xp_a, r1, li_to=p.xp_b[1])
    diff_contact(s, *p.xp_b, r1, under=(x.vdd,))
    diff_contact(s, *p.xp_a, r1_top)
    diff_contact(s, *p.xp_b, r1_top)
    mcon(s, p.rbl_gate, r1)

    # row 2: precharge, keeper legs and the LV switch
    r2_top = r2 + 2 * short + PC_L
    k_top = r2 + 2 * short + K_L
    kl_bottom = k_top - 2 * short - KL_L
    s.box(DIFF, p.pc[0], r2 - HALF - DIFF_ENC, p.pc[1], r2_top + HALF + DIFF_ENC)
    for strip in (p.k1, p.k2):
        s.box(DIFF, strip[0], r2 - HALF - DIFF_ENC, strip[1], k_top + HALF + DIFF_ENC)
    s.box(DIFF, p.kl[0], kl_bottom - HALF - DIFF_ENC, p.kl[1], k_top + HALF + DIFF_ENC)
    transistor(s, *p.pc, r2 + short, PC_L, extend_left=p.pc[0] - p.pre_b)
    poly_contact(s, p.pre_b, r2 + short + PC_L / 2, along_x=False)
    transistor(s, p.k1[0], p.k2[1], r2 + short, K_L)
    so_y = r2 + short + 0.15
    s.box(POLY, p.k2[1] + ENDCAP, r2 + short, p.so + HALF + PC_ENC, so_y + HALF + PC_ENC_LONG)
    poly_contact(s, p.so, so_y, along_x=False)
    transistor(s, *p.kl, kl_bottom + short, KL_L, extend_right=p.lv - p.kl[1])
    poly_contact(s, p.lv, kl_bottom + short + KL_L / 2, along_x=False)

    k2_mid = (p.k2[0] + p.k2[1]) / 2
    diff_contact(s, *p.pc, r2, li_to=k2_mid + HALF + LI_ENC_LONG, under=(x.rbl,))
    diff_contact(s, *p.k1, r2, count=1)
    diff_contact(s, *p.k2, r2, count=1)
    diff_contact(s, *p.pc, r2_top, li_to=p.pc[1] + 0.27)
    column = (p.pc[1] + 0.10, p.pc[1] + 0.27)
    s.box(LI, column[0], r2_top - HALF, column[1], k_top + HALF)
    diff_contact(s, *p.k1, k_top, count=1, li_from=column[0])
    diff_contact(s, *p.k2, k_top, count=1)
    diff_contact(s, *p.kl, k_top, count=1, li_from=p.k2[0] + DIFF_ENC - LI_ENC_LONG)
    diff_contact(s, *p.kl, kl_bottom, count=1, under=(x.vdd,))

    # SO from the sense output up to the keeper gates
    s.box(LI, p.so - HALF, r1_top - HALF, p.so + HALF, so_y + HALF)
    mcon(s, p.so, so_y)

    # met1: RBL, VDD and the signal stacks
    k1_mid = (p.k1[0] + p.k1[1]) / 2
    mcon(s, x.vss, r1, pad=False)
    mcon(s, x.vdd, r1, pad=False)
    mcon(s, x.rbl, r2, pad=False)
    mcon(s, x.vdd, kl_bottom, pad=False)
    mcon(s, k1_mid, k_top, pad=False)
    s.box(MET1, k1_mid - PAD_LONG / 2, k_top - PAD / 2, x.vdd + PAD / 2, k_top + PAD / 2)
    s.box(MET1, x.vdd - PAD / 2, k_top, x.vdd + PAD / 2, k_top + PAD_LONG / 2)
    for cx, cy in ((p.pre_b, r2 + short + PC_L / 2), (p.lv, kl_bottom + short + KL_L / 2)):
        mcon(s, cx, cy)
        via(s, cx, cy, pad=False)
    rail(s, MET2, r2 + short + PC_L / 2, PAD, 0, x.width)
    rail(s, MET2, kl_bottom + short + KL_L / 2, PAD, 0, x.width)

    # wells and implants
    top = k_top + HALF + DIFF_ENC + NW_ENC
    well = db.Region(db.DBox(p.pc[0] - NW_ENC, r1 - short - NW_ENC, max(p.xp_b[1], p.lv + 0.2) + NW_ENC, top).to_itype(0.001))
    well -= db.Region(db.DBox(0, 0, p.xn[1] + NW_NDIFF, r1_top + HALF + DIFF_ENC + NW_NDIFF).to_itype(0.001))
    well += db.Region(db.DBox(x.nwell[0], p.base - 0.01, x.nwell[1], r1).to_itype(0.001))
    s.region(NWELL, well.merged())
    nsdm = db.Region(db.DBox(0, p.base, snap((p.xn[1] + p.xp_a[0]) / 2), r1_top + HALF + DIFF_ENC + 0.2).to_itype(0.001))
    s.region(NSDM, nsdm)
    s.region(PSDM, db.Region(db.DBox(0, p.base, x.width, top).to_itype(0.001)) - nsdm)
    return s.cell, p, {"r1": r1, "r2": r2, "k_top": k_top, "pre_b": r2 + short + PC_L / 2,
                       "lv": kl_bottom + short + KL_L / 2, "so": so_y, "top": top}


# ============================================================================
# Row table, for the blocks that abut the column
# ============================================================================
def row_table():
    """The column's rows in its own um: the blocks beside and below it import this.

    rows: (origin, sign) of each cell, its VSS row at origin and its body towards sign.
    wwl, rwl: the centre of each row's met2 wordline. vss: the met2 VSS rails (cell
    rows and tap rows). taps: the tap rows (y1, y2) of their tap strips. top: the
    periphery's base. bottom: the column's lower edge.
    """
    x, y = Across(), Along()
    rows, taps = [], [(-TAP_Y - TAP_H / 2, -TAP_Y + TAP_H / 2)]
    base = 0.0
    for k in range(CELLS):
        if k == TAP_AFTER + 1:
            taps.append((base + TAP_Y - TAP_H / 2, base + TAP_Y + TAP_H / 2))
            base += TAP_ROW
        if k % 2 == 0:
            rows.append((base, 1))
        else:
            rows.append((base + 2 * y.height, -1))
            base += 2 * y.height
    taps.append((base + TAP_Y - TAP_H / 2, base + TAP_Y + TAP_H / 2))
    vss = sorted({round(o, 3) for o, _ in rows} | {round((a + b) / 2, 3) for a, b in taps})
    return {
        "rows": rows,
        "wwl": [snap(o + s * y.wwl_centre) for o, s in rows],
        "rwl": [snap(o + s * y.rwl) for o, s in rows],
        "vss": vss,
        "taps": taps,
        "rail": PAD,
        "height": y.height,
        "tap_row": TAP_ROW,
        "top": base,
        "bottom": -TAP_Y - 0.2,
        "width": x.width,
        "tracks": dict(x.tracks),
        "nwell": x.nwell,
    }


# ============================================================================
# Column
# ============================================================================
def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    x, y = Across(), Along()
    top = layout.create_cell("finro_column")
    cell = draw_cell(layout, x, y)
    tap = draw_tap(layout, x, "finro_tap", upper=True)
    tap_end = draw_tap(layout, x, "finro_tap_end", upper=False)
    periphery, p, marks = draw_periphery(layout, x)

    # cells in mirrored pairs, the tap row splitting pair 3 from pair 4
    table = row_table()
    rows, base = table["rows"], table["top"]
    for origin, sign in rows:
        flip = db.DTrans(0, origin) if sign > 0 else db.DTrans(db.DTrans.M0, db.DVector(0, origin))
        top.insert(db.DCellInstArray(cell.cell_index(), flip))
    middle_tap = table["taps"][1]
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0, middle_tap[0] - (TAP_Y - TAP_H / 2))))
    top.insert(db.DCellInstArray(tap_end.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, 0))))
    top.insert(db.DCellInstArray(tap_end.cell_index(), db.DTrans(0, base)))
    top.insert(db.DCellInstArray(periphery.cell_index(), db.DTrans(0, base)))

    # vertical met1 tracks
    bottom = -TAP_Y - 0.2
    ends = {"WBL": base + TAP_Y + 0.2, "WBLB": base + TAP_Y + 0.2, "VSS": base + marks["r1"] + 0.2,
            "RBL": base + marks["r2"] + 0.2, "VDD": base + marks["k_top"]}
    for name, centre in x.tracks.items():
        top.shapes(layout.layer(*MET1)).insert(db.DBox(centre - PAD / 2, bottom, centre + PAD / 2, ends[name]))

    # port labels on metal
    def label(layer, text, px, py):
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, px, py))

    middle = rows[CELLS // 2][0]
    for name, centre in x.tracks.items():
        label(MET1, name, centre, middle - y.height / 2)
    for k, (origin, sign) in enumerate(rows):
        label(MET2, f"WWL{k}", x.width / 2, origin + sign * y.wwl_centre)
        label(MET2, f"RWL{k}", x.width / 2, origin + sign * y.rwl)
    label(MET2, "PRE_B", x.width / 2, base + marks["pre_b"])
    label(MET2, "LV", x.width / 2, base + marks["lv"])
    label(MET1, "SO", p.so, base + marks["so"])

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: finro_column.py OUT.gds")
    build(sys.argv[1])
