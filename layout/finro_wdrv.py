#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# finro_wdrv.py: the drawn write driver under one column
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import finro_column  # noqa: E402
from finro_column import (  # noqa: E402
    BAND, CONT, DIFF, DIFF_ENC, DIFF_SPACE, ENDCAP, GATE_GAP, HALF, LABEL, LI, LI_ENC_LONG,
    LI_SPACE, LICON, MET1, MET2, NSDM, NW_ENC, NW_NDIFF, NWELL, PAD, PAD_LONG, PC_ENC,
    PC_ENC_LONG, PC_NDIFF, PC_PDIFF, POLY, POLY_SPACE, PSDM, TAP, TAP_H, Sketch, diff_contact,
    licons, mcon, poly_contact, rail, snap, via)

# ============================================================================
# Device sizes (um)
# ============================================================================
PB_W = 1.50                # XPB, XPBB: one of two fingers
NB_W = 0.75                # XNB, XNBB: one of two fingers
PI_W = 0.84                # XPI
NI_W = 0.42                # XNI
PT_W = 1.00                # XPT
NT_W = 0.42                # XNT
GATE_L = 0.15

# ============================================================================
# Layers and rules beyond the column's
# ============================================================================
VIA2 = (69, 44)
MET3 = (70, 20)
LABELS = {**LABEL, MET3: (70, 5)}

PITCH = 2 * (HALF + GATE_GAP) + GATE_L  # contact column to contact column across a gate
SDM_ENC = 0.125            # implant around diffusion
SDM_MIN = 0.40             # implant width
PC_SDM = 0.11              # poly licon to p implant
PTAP_NW = 0.15             # p tap to n-well
POLY_DIFF = 0.10           # poly to unrelated diffusion
TAP_INSET = 0.20           # tap strips from the side edges
TAP_ENC = 0.12             # tap around licon, along the strip
RAIL = 0.36                # met2 supply rails
MET1_SPACE = 0.15
SLACK = 0.01               # over a minimum met exactly
MET2_SPACE = 0.16
D_LINE = 0.30              # D on met2, wide enough for via2
VIA2_SIZE = 0.20
VIA2_ENC_LONG = 0.085
MET3_PAD = (0.40, 0.64)

# The driver's own frame: x as in the column, its lower edge at y = 0 and its top edge
# at y = TOP. Under the column it is placed at y = row_table()["bottom"] - TOP.
TOP = 4.85

# ============================================================================
# The column's lower edge
# ============================================================================
TABLE = finro_column.row_table()
TRACKS = TABLE["tracks"]
EDGE = TABLE["bottom"]
# The column's bottom tap row stands just above its edge and hangs its n-well and
# implants below it, into this cell.
TAP_CLEAR = TABLE["taps"][0][0] - EDGE
WELL_HANG = EDGE - (TABLE["taps"][0][0] - NW_ENC)
IMPLANT_HANG = EDGE + BAND[1]


# ============================================================================
# Floorplan (um)
# ============================================================================
class Rows:
    """Heights in the driver (y).

    From the top edge down: an n tap, the PMOS row, the gate contacts, the NMOS row and
    a p tap. D's landing lies under the p tap's rail.
    """

    def __init__(self):
        self.implant_top = snap(TOP - IMPLANT_HANG)
        self.well_top = snap(TOP + TAP_CLEAR - PTAP_NW)
        assert self.well_top > TOP - WELL_HANG, "a gap between this n-well and the column's"
        ntap_top = min(TOP + TAP_CLEAR - DIFF_SPACE, self.well_top - NW_ENC)
        self.ntap = (snap(ntap_top - TAP_H), snap(ntap_top))
        self.ntap_mid = snap(sum(self.ntap) / 2)
        self.p_top = snap(self.ntap[0] - DIFF_SPACE)
        self.p_bottom = snap(self.p_top - PB_W)
        self.gate = snap(self.p_bottom - PC_PDIFF - HALF)
        self.n_top = snap(self.gate - HALF - PC_NDIFF - SLACK)
        self.n_bottom = snap(self.n_top - NB_W)
        self.well_bottom = snap(self.p_bottom - NW_ENC)
        assert self.well_bottom - self.n_top >= NW_NDIFF
        self.ptap = (snap(self.n_bottom - DIFF_SPACE - TAP_H), snap(self.n_bottom - DIFF_SPACE))
        self.ptap_mid = snap(sum(self.ptap) / 2)
        # implant boundaries
        self.n_split = snap(self.ntap[0] - DIFF_SPACE / 2)
        self.p_split = snap(self.p_bottom - SDM_ENC)
        self.sub_split = snap(self.ptap[1] + SDM_ENC)
        self.implant_bottom = snap(self.ptap[0] - SDM_ENC)
        # tie contacts of the transmission gate, clear of the taps and the p implant
        self.tie_n = snap(self.ntap[0] - PC_NDIFF - HALF - SLACK)
        self.tie_p = snap(self.sub_split + PC_SDM + HALF)
        assert self.implant_bottom > 0
        # D on met2 under the VSS rail, met3 landing on the lower edge
        self.d_line = snap(self.ptap_mid - RAIL / 2 - MET2_SPACE - D_LINE / 2)
        assert self.d_line - D_LINE / 2 >= MET2_SPACE / 2, "D's met2 reaches the lower edge"


class Across:
    """Contact columns across the driver (x).

    From the left: the WBL inverter, the input inverter, the transmission gate and the
    WBLB inverter. The outer contacts of each output inverter lie under its bitline
    track. XNT and XPT are offset, so that each gate runs on past the other row to its
    tie beside the far tap.
    """

    def __init__(self):
        self.wbl, self.vss, self.vdd, self.wblb = (TRACKS[k] for k in ("WBL", "VSS", "VDD", "WBLB"))
        self.left = [snap(self.wbl + k * PITCH) for k in range(3)]
        self.right = [snap(self.wblb - (2 - k) * PITCH) for k in range(3)]
        edge = HALF + DIFF_ENC
        self.db = snap(self.left[2] + 2 * HALF + LI_SPACE)
        db_pad = self.db + HALF + PC_ENC
        self.inv = snap(max(self.left[2] + 2 * edge + DIFF_SPACE,
                            db_pad + POLY_SPACE - PITCH / 2 + GATE_L / 2))
        self.inv_supply = snap(self.inv + PITCH)
        self.d_gate = self.inv_supply
        self.nt = snap(self.inv_supply + 2 * edge + DIFF_SPACE)
        nt_gate = self.nt + PITCH / 2
        self.pt = snap(max(nt_gate + GATE_L / 2 + POLY_DIFF + edge,
                           self.nt + PITCH + edge + POLY_DIFF + GATE_L / 2 - PITCH / 2))
        self.dd = snap(self.right[0] - 2 * HALF - LI_SPACE - LI_ENC_LONG)
        assert self.dd - HALF - PC_ENC >= self.pt + PITCH / 2 + GATE_L / 2 + POLY_SPACE
        assert self.pt + PITCH + edge + DIFF_SPACE <= self.right[0] - edge
        self.d_mcon = snap((self.d_gate + self.nt) / 2)
        # extra supply stacks on the tap strips, clear of the VSS track
        self.vdd_stacks = (snap(self.vss + PAD + MET1_SPACE), self.inv_supply, self.right[1])
        self.vss_stacks = (self.inv_supply, self.right[1])


# ============================================================================
# Drawing helpers
# ============================================================================
def strip(sketch, contacts, y1, y2):
    """Diffusion under a row of contact columns."""
    sketch.box(DIFF, contacts[0] - HALF - DIFF_ENC, y1, contacts[-1] + HALF + DIFF_ENC, y2)


def gate(sketch, x, y1, y2):
    sketch.box(POLY, x - GATE_L / 2, y1, x + GATE_L / 2, y2)


def contact_column(sketch, x, y1, y2, low=None, high=None):
    """Licons up a strip from y1 to y2 under one li column, which may reach on to low or high."""
    centres = licons(y1, y2)
    for y in centres:
        sketch.square(LICON, x, y, CONT)
    bottom = min(centres) - HALF - LI_ENC_LONG
    top = max(centres) + HALF + LI_ENC_LONG
    sketch.box(LI, x - HALF, bottom if low is None else min(bottom, low),
               x + HALF, top if high is None else max(top, high))
    return centres


def label(sketch, layer, text, x, y):
    sketch.cell.shapes(sketch.layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))


# ============================================================================
# Driver
# ============================================================================
def draw_driver(layout):
    s = Sketch(layout, "finro_wdrv")
    r, x = Rows(), Across()
    width = TABLE["width"]
    half = PITCH / 2

    # taps, tied to the rails above them
    for y1, y2, track, stacks in ((*r.ntap, x.vdd, x.vdd_stacks), (*r.ptap, x.vss, x.vss_stacks)):
        middle = (y1 + y2) / 2
        s.box(TAP, TAP_INSET, y1, width - TAP_INSET, y2)
        room = (TAP_INSET + TAP_ENC - DIFF_ENC, width - TAP_INSET - TAP_ENC + DIFF_ENC)
        diff_contact(s, *room, middle, under=(track, *stacks))
        for cx in stacks:
            mcon(s, cx, middle)
            via(s, cx, middle, pad=False)

    # output inverters: two fingers each, the bitline on the outer contacts
    for cols in (x.left, x.right):
        strip(s, cols, r.p_bottom, r.p_top)
        strip(s, cols, r.n_bottom, r.n_top)
        for k in (0, 1):
            gate(s, cols[k] + half, r.n_bottom - ENDCAP, r.p_top + ENDCAP)
        for k in (0, 2):
            contact_column(s, cols[k], r.p_bottom, r.p_top, low=r.gate)
            contact_column(s, cols[k], r.n_bottom, r.n_top, high=r.gate)
        s.box(LI, cols[0] - HALF, r.gate - HALF, cols[2] + HALF, r.gate + HALF)
        contact_column(s, cols[1], r.p_bottom, r.p_top, high=r.ntap_mid)
        contact_column(s, cols[1], r.n_bottom, r.n_top, low=r.ptap_mid)

    # gate straps: DB to the left, DD to the right
    s.box(POLY, x.left[0] + half - GATE_L / 2, r.gate - HALF, x.db, r.gate + HALF)
    poly_contact(s, x.db, r.gate, along_x=False)
    s.box(LI, x.db - HALF, r.gate - HALF - LI_ENC_LONG, x.inv + HALF, r.gate + HALF + LI_ENC_LONG)
    s.box(POLY, x.dd, r.gate - HALF, x.right[1] + half + GATE_L / 2, r.gate + HALF)
    poly_contact(s, x.dd, r.gate, along_x=False, li_along_x=True)

    # input inverter: DB, D, VDD or VSS
    inv = (x.inv, x.inv_supply)
    strip(s, inv, r.p_bottom, r.p_bottom + PI_W)
    strip(s, inv, r.n_top - NI_W, r.n_top)
    gate(s, x.inv + half, r.n_top - NI_W - ENDCAP, r.p_bottom + PI_W + ENDCAP)
    contact_column(s, inv[0], r.p_bottom, r.p_bottom + PI_W, low=r.gate)
    contact_column(s, inv[0], r.n_top - NI_W, r.n_top, high=r.gate)
    contact_column(s, inv[1], r.p_bottom, r.p_bottom + PI_W, high=r.ntap_mid)
    contact_column(s, inv[1], r.n_top - NI_W, r.n_top, low=r.ptap_mid)
    pad_half = HALF + PC_ENC_LONG
    s.box(POLY, x.inv + half - GATE_L / 2, r.gate - pad_half, x.d_gate, r.gate + pad_half)
    poly_contact(s, x.d_gate, r.gate, along_x=False, li_along_x=True)

    # transmission gate: XNT (D, DD) low and left, XPT (DD, D) high and right
    nt = (x.nt, x.nt + PITCH)
    pt = (x.pt, x.pt + PITCH)
    strip(s, nt, r.n_top - NT_W, r.n_top)
    strip(s, pt, r.p_bottom, r.p_bottom + PT_W)
    gate(s, x.nt + half, r.n_top - NT_W - ENDCAP, r.tie_n)
    gate(s, x.pt + half, r.tie_p, r.p_bottom + PT_W + ENDCAP)
    contact_column(s, nt[0], r.n_top - NT_W, r.n_top, high=r.gate + HALF)
    contact_column(s, nt[1], r.n_top - NT_W, r.n_top, high=r.gate + HALF)
    contact_column(s, pt[0], r.p_bottom, r.p_bottom + PT_W, low=r.gate - HALF)
    d_licons = contact_column(s, pt[1], r.p_bottom, r.p_bottom + PT_W)
    s.box(LI, x.d_gate - HALF - LI_ENC_LONG, r.gate - HALF, nt[0] + HALF, r.gate + HALF)
    s.box(LI, nt[1] - HALF, r.gate - HALF, x.dd, r.gate + HALF)

    # transmission gate ties
    # A poly licon must keep 0.11 um from p implant, so the n tap's implant reaches down
    # round XNT's tie, which stands in the PMOS row's implant.
    tie_n, tie_p = x.nt + half, x.pt + half
    poly_contact(s, tie_n, r.tie_n, along_x=False)
    s.box(LI, tie_n - HALF, r.tie_n, tie_n + HALF, r.ntap_mid)
    poly_contact(s, tie_p, r.tie_p, along_x=False)
    s.box(LI, tie_p - HALF, r.ptap_mid, tie_p + HALF, r.tie_p)
    tie_window = db.DBox(tie_n - SDM_MIN / 2, snap(r.tie_n - HALF - PC_SDM), tie_n + SDM_MIN / 2, r.n_split)

    # met1: bitline and supply tracks from the top edge, D up from its landing
    # Bitline mcons sit on every other licon of the outer columns, as mcons need more
    # room than licons.
    drains = licons(r.p_bottom, r.p_top)[::-2] + licons(r.n_bottom, r.n_top)[::-2]
    for cx in (x.wbl, x.wblb):
        for cy in drains:
            mcon(s, cx, cy, pad=False)
        s.box(MET1, cx - PAD / 2, min(drains) - PAD_LONG / 2, cx + PAD / 2, TOP)
    s.box(MET1, x.vss - PAD / 2, r.ptap_mid - PAD_LONG / 2, x.vss + PAD / 2, TOP)
    s.box(MET1, x.vdd - PAD / 2, r.ntap_mid - PAD_LONG / 2, x.vdd + PAD / 2, TOP)
    for cx, cy in ((x.vss, r.ptap_mid), (x.vdd, r.ntap_mid)):
        mcon(s, cx, cy, pad=False)
        via(s, cx, cy, pad=False)
    d_x, d_y = pt[1], min(d_licons)
    mcon(s, d_x, d_y, pad=False)
    s.box(MET1, d_x - PAD / 2, r.d_line - PAD_LONG / 2, d_x + PAD / 2, d_y + PAD_LONG / 2)
    mcon(s, x.d_mcon, r.gate, pad=False)
    s.box(MET1, x.d_mcon - PAD_LONG / 2, r.gate - PAD / 2, d_x + PAD / 2, r.gate + PAD / 2)
    via(s, d_x, r.d_line, pad=False)

    # met2 rails and D's landing
    rail(s, MET2, r.ntap_mid, RAIL, 0, width)
    rail(s, MET2, r.ptap_mid, RAIL, 0, width)
    s.box(MET2, d_x - PAD_LONG / 2, r.d_line - D_LINE / 2, x.wblb + VIA2_SIZE / 2 + VIA2_ENC_LONG,
          r.d_line + D_LINE / 2)
    s.square(VIA2, x.wblb, r.d_line, VIA2_SIZE)
    s.box(MET3, x.wblb - MET3_PAD[0] / 2, 0, x.wblb + MET3_PAD[0] / 2, MET3_PAD[1])

    # wells and implants
    s.box(NWELL, 0, r.well_bottom, width, r.well_top)
    nsdm = db.Region(db.DBox(0, r.n_split, width, r.implant_top).to_itype(0.001))
    nsdm += db.Region(tie_window.to_itype(0.001))
    nsdm += db.Region(db.DBox(0, r.sub_split, width, r.p_split).to_itype(0.001))
    psdm = db.Region(db.DBox(0, r.p_split, width, r.n_split).to_itype(0.001)) - nsdm
    psdm += db.Region(db.DBox(0, r.implant_bottom, width, r.sub_split).to_itype(0.001))
    s.region(NSDM, nsdm.merged())
    s.region(PSDM, psdm.merged())

    # port labels on metal
    label(s, MET1, "WBL", x.wbl, TOP - 0.20)
    label(s, MET1, "WBLB", x.wblb, TOP - 0.20)
    label(s, MET2, "VDD", width / 2, r.ntap_mid)
    label(s, MET2, "VSS", width / 2, r.ptap_mid)
    label(s, MET3, "D", x.wblb, MET3_PAD[1] / 2)
    return s.cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_driver(layout)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: finro_wdrv.py OUT.gds")
    build(sys.argv[1])
