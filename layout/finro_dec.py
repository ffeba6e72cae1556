#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# finro_dec.py: the drawn row decoders, write port and read port
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import finro_column as fc  # noqa: E402
from finro_column import (CONT, DIFF, DIFF_ENC, DIFF_SPACE, ENDCAP, GATE_GAP, HALF, LABEL, LI,  # noqa: E402
                          LI_ENC_LONG, MCON, MET1, MET2, NPC, NSDM, NW_ENC, NWELL, PAD, PAD_LONG, PC_ENC,
                          PC_PDIFF, POLY, PSDM, SERIES_GAP, TAP, TAP_H, VIA, diff_contact, licons, mcon,
                          poly_contact, snap, via)

# ============================================================================
# Device sizes (um), as in cells/finro_dec.sp; every gate is 0.15 long
# ============================================================================
L = 0.15
NAND_N_W = 2.80            # XNE, XNL, XNH
NAND_P_W = 1.50            # XPE, XPH; XPL is two fingers of half this
DRV_FINGER_W = 2.0         # one wordline-driver pull-up finger
DRV_N_FINGER_W = 3.0       # one wordline-driver pull-down finger
DRV_N_FINGERS = 2          # XN, 6 um: two fingers a row, on one strip
DRV_P_FINGERS = 4          # XP, 8 um: pull-up fingers a row, two on each strip
NOR_N_W, NOR_P_W = 0.65, 1.50
# inverters in the periphery: (NMOS finger, fingers, PMOS finger, fingers)
AINV = (0.65, 1, 1.30, 1)  # XN, XP of finro_dec_ainv
ENA = (1.60, 1, 2.00, 1)   # XNA, XPA of finro_dec_en
ENB = (2.00, 2, 2.00, 4)   # XNB 4 um, XPB 8 um

ROWS = 16

# Each row's NAND3 inputs, as (PL line, PH line): row k takes PL[k % 4] and PH[k // 4].
# A contact of a row's li stub onto its met1 line is placed from this table alone.
ROW_INPUTS = [
    (0, 0),  # row 0
    (1, 0),  # row 1
    (2, 0),  # row 2
    (3, 0),  # row 3
    (0, 1),  # row 4
    (1, 1),  # row 5
    (2, 1),  # row 6
    (3, 1),  # row 7
    (0, 2),  # row 8
    (1, 2),  # row 9
    (2, 2),  # row 10
    (3, 2),  # row 11
    (0, 3),  # row 12
    (1, 3),  # row 13
    (2, 3),  # row 14
    (3, 3),  # row 15
]
assert len(ROW_INPUTS) == ROWS == fc.CELLS
assert DRV_N_FINGERS == 2, "the pull-down is drawn as one strip of two fingers a row"

# ============================================================================
# Rules used in placement (um), beyond the column's
# ============================================================================
PITCH = 0.42               # vertical met1 lines, 0.26 wide
END_ENC = 0.04             # diffusion past a licon along a strip whose sides hold 0.06
NW_SPACE = 1.27            # n-well to n-well
IMPLANT_EDGE = 0.40        # implants stay this far inside the abutting edge
BAND_OVERHANG = 0.38       # in a tap band the n implant overhangs the well by an implant width
STUB_END = HALF + LI_ENC_LONG
VIA_SIZE = 0.15

# Heights within a row, from its VSS contact row (u = 0) towards its body
ROW_H = 1.55
GATE0 = HALF + GATE_GAP                      # first gate after a contact row
PH_G = (GATE0, GATE0 + L)                    # NAND3 gates, PH nearest VSS
PL_G = (PH_G[1] + SERIES_GAP, PH_G[1] + SERIES_GAP + L)
EN_G = (PL_G[1] + SERIES_GAP, PL_G[1] + SERIES_GAP + L)
NAND_Y = EN_G[1] + GATE_GAP + HALF           # NAND3 output contact row
NAND_TOP = NAND_Y + HALF + END_ENC
HIGH_G = (ROW_H - GATE0 - L, ROW_H - GATE0)  # PMOS gate beside the shared VDD row
MID = ROW_H / 2                              # drain rows of the PMOS strips and driver
DRV_G = (PH_G, HIGH_G)                       # driver gates, beside its supply rows
PH_PC, HIGH_PC = 0.25, 1.30                  # poly contacts of PH, and of EN and PL
assert 2 * (ROW_H - NAND_TOP) >= DIFF_SPACE, "mirrored NAND3 outputs too close"
assert 2 * (ROW_H - HIGH_PC - HALF - PC_ENC) >= fc.POLY_SPACE, "mirrored contacts too close"


# ============================================================================
# Floorplan along d (um from the abutting edge)
# ============================================================================
class Across:
    """Positions of strips, contacts and vertical lines, shared by rows and periphery."""

    def __init__(self):
        self.wl_via = 0.45
        self.drv_n = (0.85, 0.85 + DRV_N_FINGER_W)
        left = self.drv_n[1] + 0.60
        self.drv_p = []            # (strip, fingers a row)
        for first in range(0, DRV_P_FINGERS, 2):
            self.drv_p.append(((left, left + DRV_FINGER_W), min(2, DRV_P_FINGERS - first)))
            left += DRV_FINGER_W + 0.30
        p_right = self.drv_p[-1][0][1]
        self.drv_li_end = licons(*self.drv_p[-1][0])[-1] + STUB_END   # li over all pull-up strips
        self.drv_bar = (p_right + 0.10, p_right + 0.25)
        self.drv_pc = p_right + 0.35

        # periphery islands on the PH side: N column right-aligned, P column after it
        self.vss_a = 0.45
        self.n_col_a = max(NOR_N_W, AINV[0], ENA[0], ENB[0])
        self.p_col_a = max(NOR_P_W, AINV[2], ENA[2], ENB[2])
        self.nr_a = self.vss_a + 0.30 + self.n_col_a
        self.pl_a = self.nr_a + 0.55
        self.vdd_a_min = self.pl_a + self.p_col_a + 0.65

        # the middle lines: A2 group and VDD_a only above the rows
        ph0 = max(self.vdd_a_min + 5 * PITCH, self.drv_pc + 0.60)
        self.vdd_a = ph0 - 5 * PITCH
        names = ["A2", "A2B", "A3", "A3B", "PH0", "PH1", "PH2", "PH3", "ENI", "ENB", "EN", "VSS_B"]
        self.line = {name: snap(self.vdd_a + PITCH * (n + 1)) for n, name in enumerate(names)}
        self.line["VDD_A"] = snap(self.vdd_a)
        self.line["VSS_A"] = self.vss_a
        self.line["VDD_A"] = snap(self.vdd_a)

        # NAND3 in the rows
        self.pc = snap(self.line["ENI"] + PITCH)               # PH and EN contacts
        self.p1 = (snap(self.pc + 0.35), snap(self.pc + 0.35 + NAND_P_W))
        self.en_bar = (self.p1[1] + 0.10, self.p1[1] + 0.25)
        self.y_p1 = self.p1[1] + 0.22                          # NAND3 output, P1 side
        self.n = (self.p1[1] + 0.60, self.p1[1] + 0.60 + NAND_N_W)
        self.y_p2 = self.n[1] + 0.20                           # NAND3 output, P2 side
        self.pl_bar = (self.n[1] + 0.37, self.n[1] + 0.52)
        self.p2 = (self.n[1] + 0.62, self.n[1] + 0.62 + NAND_P_W / 2)
        self.pl_pc = self.p2[1] + 0.33

        # periphery islands on the PL side, after VSS_B; their lines, then the PL lines
        self.n_col_b = max(NOR_N_W, AINV[0])
        self.p_col_b = max(NOR_P_W, AINV[2])
        self.nr_b = self.line["VSS_B"] + 0.30 + self.n_col_b
        self.pl_b = self.nr_b + 0.55
        vdd_b = self.pl_b + self.p_col_b + 1.00
        for n, name in enumerate(["VDD_B", "A0", "A0B", "A1", "A1B"]):
            self.line[name] = snap(vdd_b + PITCH * n)
        pl0 = max(self.line["A1B"] + PITCH, self.pl_pc + 0.40)
        for n in range(4):
            self.line[f"PL{n}"] = snap(pl0 + PITCH * n)
        self.width = snap(round((self.line["PL3"] + PAD / 2 + 0.25) / 0.05 + 0.499) * 0.05)

        # straps over the strips, each at its strip's centre
        self.strap = {"drv_n": mid(self.drv_n), "drv_p": mid(self.drv_p[0][0]), "p1": mid(self.p1),
                      "n": mid(self.n), "p2": mid(self.p2)}
        # n-wells in the rows, each at least 0.84 wide
        self.wells = [(self.drv_p[0][0][0] - NW_ENC, p_right + NW_ENC),
                      (self.p1[0] - NW_ENC, self.p1[1] + NW_ENC),
                      (self.p2[0] - 0.21, self.p2[1] + 0.21)]
        self.n_zones = [(IMPLANT_EDGE, self.wells[0][0]), (self.wells[1][1], self.wells[2][0])]


def mid(pair):
    return snap((pair[0] + pair[1]) / 2)


# ============================================================================
# Drawing helpers
# ============================================================================
def box(s, layer, d1, y1, d2, y2):
    s.box(layer, snap(d1), snap(y1), snap(d2), snap(y2))


def line(s, d, y1, y2):
    """A vertical met1 line."""
    box(s, MET1, d - PAD / 2, y1, d + PAD / 2, y2)


def hrail(s, y, d1, d2):
    """A horizontal met2 rail, 0.26 wide."""
    box(s, MET2, d1, y - PAD / 2, d2, y + PAD / 2)


def drop(s, d, y):
    """mcon from an li stub onto the met1 line at d."""
    s.square(MCON, snap(d), snap(y), CONT)


def via_at(s, d, y):
    """via from a met1 line onto a met2 rail crossing it."""
    s.square(VIA, snap(d), snap(y), VIA_SIZE)


def stub(s, y, d_from, d_to):
    """A horizontal li stub from d_from to a line at d_to, with its mcon there."""
    end = d_to + STUB_END if d_to > d_from else d_to - STUB_END
    box(s, LI, d_from, y - HALF, end, y + HALF)
    drop(s, d_to, y)


def contact_row(s, strip, y, under=(), li_from=None, li_to=None):
    """A row of diffusion licons across a strip under one li bar (the column's diff_contact)."""
    def grid(value):
        return None if value is None else snap(value)

    return diff_contact(s, snap(strip[0]), snap(strip[1]), snap(y), under=tuple(snap(u) for u in under),
                        li_from=grid(li_from), li_to=grid(li_to))


def pcon(s, d, y, along_d=True):
    """A poly contact with its pad, li and nitride cut (the column's poly_contact)."""
    poly_contact(s, snap(d), snap(y), along_x=along_d)


# ============================================================================
# One row: NAND3 and wordline driver
# ============================================================================
def draw_row(s, a, k, origin, sign, wl_y):
    """Row k, its VSS contact row at origin and its body towards sign; the wordline leaves at wl_y."""

    def y(u):
        return snap(origin + sign * u)

    def strip(d1, d2, u1, u2):
        box(s, DIFF, d1, y(u1), d2, y(u2))

    below, above = -HALF - GATE_GAP, ROW_H + HALF + GATE_GAP

    # driver: NMOS strip, PMOS strips, gates joined on a bar past the PMOS
    strip(*a.drv_n, below, above)
    for g in DRV_G:
        box(s, POLY, a.drv_n[0] - ENDCAP, y(g[0]), a.drv_bar[1], y(g[1]))
    box(s, POLY, a.drv_bar[0], y(DRV_G[0][0]), a.drv_bar[1], y(DRV_G[1][1]))
    pcon(s, a.drv_pc, y(MID), along_d=False)
    for (d1, d2), fingers in a.drv_p:
        strip(d1, d2, below, above if fingers == 2 else MID + HALF + DIFF_ENC)
    contact_row(s, a.drv_n, y(0), under=(a.strap["drv_n"],))
    contact_row(s, a.drv_n, y(ROW_H), under=(a.strap["drv_n"],))
    mcon(s, a.strap["drv_n"], y(0), pad=False)
    mcon(s, a.strap["drv_n"], y(ROW_H), pad=False)
    for (d1, d2), fingers in a.drv_p:
        contact_row(s, (d1, d2), y(0), under=(a.strap["drv_p"],), li_to=a.drv_li_end)
        if fingers == 2:
            contact_row(s, (d1, d2), y(ROW_H), under=(a.strap["drv_p"],), li_to=a.drv_li_end)
        contact_row(s, (d1, d2), y(MID))
    contact_row(s, a.drv_n, y(MID))
    mcon(s, a.strap["drv_p"], y(0), pad=False)
    if a.drv_p[0][1] == 2:
        mcon(s, a.strap["drv_p"], y(ROW_H), pad=False)
    # wordline: drains on li out to the via column, up or down to the wordline's height
    box(s, LI, a.wl_via - HALF, y(MID) - HALF, a.drv_li_end, y(MID) + HALF)
    box(s, LI, a.wl_via - HALF, min(y(MID), wl_y) - HALF, a.wl_via + HALF, max(y(MID), wl_y) + HALF)
    box(s, LI, a.wl_via - STUB_END, wl_y - HALF, a.wl_via + STUB_END, wl_y + HALF)
    mcon(s, a.wl_via, wl_y, pad=False)
    via(s, a.wl_via, wl_y, along_x=True)
    box(s, MET2, 0, wl_y - PAD / 2, a.wl_via + PAD_LONG / 2, wl_y + PAD / 2)

    # NAND3 NMOS: VSS row, PH, PL, EN, output row
    strip(*a.n, below, NAND_TOP)
    box(s, POLY, a.pc, y(PH_G[0]), a.n[1] + ENDCAP, y(PH_G[1]))
    box(s, POLY, a.n[0] - ENDCAP, y(PL_G[0]), a.pl_bar[1], y(PL_G[1]))
    box(s, POLY, a.en_bar[0], y(EN_G[0]), a.n[1] + ENDCAP, y(EN_G[1]))
    contact_row(s, a.n, y(0), under=(a.strap["n"],))
    mcon(s, a.strap["n"], y(0), pad=False)
    contact_row(s, a.n, y(NAND_Y), li_from=a.y_p1 - HALF, li_to=a.y_p2 + HALF)

    # P1: PMOS of PH (low gate) and EN (high gate); EN jogs up on a bar before P1
    strip(*a.p1, below, above)
    box(s, POLY, a.en_bar[0], y(EN_G[0]), a.en_bar[1], y(HIGH_G[1]))
    box(s, POLY, a.pc, y(HIGH_G[0]), a.en_bar[1], y(HIGH_G[1]))
    contact_row(s, a.p1, y(0), under=(a.strap["p1"],))
    contact_row(s, a.p1, y(ROW_H), under=(a.strap["p1"],))
    mcon(s, a.strap["p1"], y(0), pad=False)
    mcon(s, a.strap["p1"], y(ROW_H), pad=False)
    contact_row(s, a.p1, y(MID), li_from=a.drv_pc - HALF, li_to=a.y_p1 + HALF)
    pcon(s, a.pc, y(PH_PC))
    pcon(s, a.pc, y(HIGH_PC))

    # P2: PMOS of PL, two fingers from a bar that PL's NMOS gate reaches
    strip(*a.p2, below, above)
    box(s, POLY, a.pl_bar[0], y(PH_G[0]), a.pl_bar[1], y(HIGH_G[1]))
    box(s, POLY, a.pl_bar[0], y(PH_G[0]), a.p2[1] + ENDCAP, y(PH_G[1]))
    box(s, POLY, a.pl_bar[0], y(HIGH_G[0]), a.pl_pc, y(HIGH_G[1]))
    contact_row(s, a.p2, y(0))
    contact_row(s, a.p2, y(ROW_H))
    mcon(s, a.strap["p2"], y(0), pad=False)
    mcon(s, a.strap["p2"], y(ROW_H), pad=False)
    contact_row(s, a.p2, y(MID), li_from=a.y_p2 - HALF)
    pcon(s, a.pl_pc, y(HIGH_PC))

    # NAND3 output: both sides of the NMOS down (or up) to the PMOS drains
    for d in (a.y_p1, a.y_p2):
        box(s, LI, d - HALF, min(y(MID), y(NAND_Y)) - HALF, d + HALF, max(y(MID), y(NAND_Y)) + HALF)

    # inputs: li stubs under the lines; the mcon picks the line (ROW_INPUTS)
    pl, ph = ROW_INPUTS[k]
    box(s, LI, a.pc - STUB_END, y(PH_PC) - HALF, a.line["PH0"] - STUB_END, y(PH_PC) + HALF)
    drop(s, a.line[f"PH{ph}"], y(PH_PC))
    box(s, LI, a.pc - STUB_END, y(HIGH_PC) - HALF, a.line["ENI"] - STUB_END, y(HIGH_PC) + HALF)
    drop(s, a.line["ENI"], y(HIGH_PC))
    box(s, LI, a.pl_pc - STUB_END, y(HIGH_PC) - HALF, a.line["PL3"] + STUB_END, y(HIGH_PC) + HALF)
    drop(s, a.line[f"PL{pl}"], y(HIGH_PC))


# ============================================================================
# Tap rows: a tap strip under each device strip, at the column's tap heights
# ============================================================================
def draw_taps(s, centre, strips):
    """strips: (d1, d2, the strap over it or None)."""
    for d1, d2, strap in strips:
        box(s, TAP, d1, centre - TAP_H / 2, d2, centre + TAP_H / 2)
        room = (d1 + 0.12, d2 - 0.12)
        contact_row(s, (room[0] - DIFF_ENC, room[1] + DIFF_ENC), centre, under=(strap,) if strap else ())
        if strap is not None:
            mcon(s, strap, centre, pad=False)


def substrate_tap(strip, wells):
    """The part of an N strip whose substrate tap clears the wells' n implant in the band."""
    d1, d2 = strip
    for w1, w2 in wells:
        if w2 <= d1:
            d1 = max(d1, w2 + BAND_OVERHANG + 0.13)
        if w1 >= d2:
            d2 = min(d2, w1 - BAND_OVERHANG - 0.13)
    return snap(d1), snap(d2)


def row_taps(a):
    """One tap strip under each strip; one n-tap across all the pull-up strips."""
    return [(*substrate_tap(a.drv_n, a.wells), a.strap["drv_n"]), (*substrate_tap(a.n, a.wells), a.strap["n"]),
            (a.drv_p[0][0][0], a.drv_p[-1][0][1], a.strap["drv_p"]),
            (*a.p1, a.strap["p1"]), (*a.p2, a.strap["p2"])]


# ============================================================================
# Periphery: predecoders, address inverters and the EN driver, one island a band
# ============================================================================
ISLAND_ROW = GATE0 * 2 + L                   # contact row to contact row
LOW_G = (GATE0, GATE0 + L)
UP_G = (ISLAND_ROW + GATE0, ISLAND_ROW + GATE0 + L)
B_PC = 2 * ISLAND_ROW + 0.37                 # contact of the upper gate, above the island


class Island:
    """A band's gate: N strip ending at nr, P strip from pl, li stubs out to the lines.

    The VSS rows of the N strip reach the VSS line on the island's far side; everything
    else (VDD rows, inputs, output) reaches its line towards the column. drops records
    the height of every contact onto a line, so that each line spans its own.
    """

    def __init__(self, s, base, nr, pl, vss, lines, drops):
        self.s, self.base, self.nr, self.pl, self.vss, self.lines, self.drops = s, base, nr, pl, vss, lines, drops

    def y(self, u):
        return snap(self.base + u)

    def drop(self, net, u):
        d = self.lines[net]
        drop(self.s, d, self.y(u))
        self.drops.setdefault(net, []).append(self.y(u))
        return d

    def strips(self, n_w, p_w, n_rows, p_rows=None):
        """The two strips, with n_rows and p_rows contact rows from u = 0."""
        top = [self.y((rows - 1) * ISLAND_ROW + HALF + GATE_GAP) for rows in (n_rows, p_rows or n_rows)]
        self.n, self.p = (self.nr - n_w, self.nr), (self.pl, self.pl + p_w)
        box(self.s, DIFF, self.n[0], self.y(-HALF - GATE_GAP), self.n[1], top[0])
        box(self.s, DIFF, self.p[0], self.y(-HALF - GATE_GAP), self.p[1], top[1])

    def gate(self, g, d_to):
        box(self.s, POLY, self.n[0] - ENDCAP, self.y(g[0]), d_to, self.y(g[1]))

    def jog(self, g_from, u_to, d):
        """A bar past the P strip from a gate up to a contact at u_to."""
        box(self.s, POLY, d, self.y(g_from[0]), d + 0.15, self.y(u_to))
        pcon(self.s, d + 0.15, self.y(u_to))

    def left(self, u):
        """A VSS row of the N strip, out to the VSS line."""
        contact_row(self.s, self.n, self.y(u), li_from=self.vss - STUB_END)
        self.drop("VSS", u)

    def right(self, strip, u, net):
        """A contact row of a strip, out to the line of net."""
        contact_row(self.s, strip, self.y(u), li_to=self.lines[net] + STUB_END)
        self.drop(net, u)

    def out(self, u, net):
        """The output row: N and P drains on one bar, out to the line of net."""
        contact_row(self.s, self.n, self.y(u), li_to=self.lines[net] + STUB_END)
        contact_row(self.s, self.p, self.y(u), li_to=self.lines[net] + STUB_END)
        self.drop(net, u)

    def input(self, u, d_from, net):
        box(self.s, LI, d_from, self.y(u) - HALF, self.lines[net] + STUB_END, self.y(u) + HALF)
        self.drop(net, u)


def draw_inverter(isl, size, a_net, y_net):
    """An inverter of one or two NMOS fingers and one or an even number of PMOS fingers.

    Contact rows alternate supply and output from u = 0; the output row at u = ISLAND_ROW
    joins both strips, the PMOS strip's further output rows reach the output line alone.
    Gates past the NMOS fingers start in the gap. Returns the band's pitch.
    """
    n_w, n_fingers, p_w, p_fingers = size
    gates = max(n_fingers, p_fingers)
    assert n_fingers <= 2 and (p_fingers == 1 or p_fingers % 2 == 0)
    isl.strips(n_w, p_w, n_fingers + 1, p_fingers + 1)
    jog = isl.p[1] + 0.15
    a_pc = gates * ISLAND_ROW + 0.37
    for g in range(gates):
        lo = g * ISLAND_ROW + GATE0
        start = isl.n[0] - ENDCAP if g < n_fingers else isl.nr + 0.10
        box(isl.s, POLY, start, isl.y(lo), jog + 0.15, isl.y(lo + L))
    isl.jog(LOW_G, a_pc, jog)
    for row in range(0, n_fingers + 1, 2):
        isl.left(row * ISLAND_ROW)
    for row in range(0, p_fingers + 1, 2):
        isl.right(isl.p, row * ISLAND_ROW, "VDD")
    isl.out(ISLAND_ROW, y_net)
    for row in range(3, p_fingers + 1, 2):
        isl.right(isl.p, row * ISLAND_ROW, y_net)
    isl.input(a_pc, jog + 0.15 - STUB_END, a_net)
    return snap(round((a_pc + HALF + PC_PDIFF + HALF + GATE_GAP) / 0.05 + 0.499) * 0.05)


def draw_nor2(isl, a_net, b_net, y_net):
    """NOR2: N parallel (Y, VSS, Y rows), P in series (VDD row, A, B, Y row)."""
    isl.strips(NOR_N_W, NOR_P_W, 3)
    jog = isl.p[1] + 0.15
    a_pc = isl.p[1] + 0.65
    isl.gate(LOW_G, a_pc + HALF + PC_ENC)
    isl.gate(UP_G, jog + 0.15)
    isl.jog(UP_G, B_PC, jog)
    pcon(isl.s, a_pc, isl.y(ISLAND_ROW), along_d=False)
    isl.left(ISLAND_ROW)
    isl.right(isl.p, 0, "VDD")
    isl.out(2 * ISLAND_ROW, y_net)
    # the N strip's lower Y row joins the output through the gap
    link = isl.nr + 0.275
    contact_row(isl.s, isl.n, isl.y(0), li_to=link + HALF)
    box(isl.s, LI, link - HALF, isl.y(0) - HALF, link + HALF, isl.y(2 * ISLAND_ROW) + HALF)
    isl.input(ISLAND_ROW, a_pc - STUB_END, a_net)
    isl.input(B_PC, jog + 0.15 - STUB_END, b_net)


NOR_PITCH = 1.65
PL_INPUTS = [("A1", "A0"), ("A1", "A0B"), ("A1B", "A0"), ("A1B", "A0B")]   # (A, B) of PLk
PH_INPUTS = [("A3", "A2"), ("A3", "A2B"), ("A3B", "A2"), ("A3B", "A2B")]   # (A, B) of PHk


def draw_periphery(s, a, base):
    """Bands from base up: the NOR2s, the address inverters, the EN driver.

    Returns the height above the last band and the heights of the contacts onto each line.
    """
    drops = {}
    ph_lines = dict(a.line, VDD=a.line["VDD_A"], VSS=a.vss_a)
    pl_lines = dict(a.line, VDD=a.line["VDD_B"], VSS=a.line["VSS_B"])

    def ph_side(y0):
        return Island(s, y0, a.nr_a, a.pl_a, a.vss_a, ph_lines, drops)

    def pl_side(y0):
        return Island(s, y0, a.nr_b, a.pl_b, a.line["VSS_B"], pl_lines, drops)

    y0 = base
    for k in range(4):
        draw_nor2(ph_side(y0), *PH_INPUTS[k], f"PH{k}")
        draw_nor2(pl_side(y0), *PL_INPUTS[k], f"PL{k}")
        y0 += NOR_PITCH
    for ph_bit, pl_bit in (("A2", "A0"), ("A3", "A1")):
        pitch = draw_inverter(ph_side(y0), AINV, ph_bit, ph_bit + "B")
        draw_inverter(pl_side(y0), AINV, pl_bit, pl_bit + "B")
        y0 += pitch
    y0 += draw_inverter(ph_side(y0), ENA, "EN", "ENB")
    y0 += draw_inverter(ph_side(y0), ENB, "ENB", "ENI")
    return y0, drops


# ============================================================================
# The whole drawing, in d
# ============================================================================
def implants(s, n_zones, wells, y1, y2, bands):
    """n and p implants from y1 to y2: n over n_zones and p over wells, but inside each tap
    band n over the wells widened by an implant width and p over the rest, so that no
    implant pieces meet only at a corner (as in the column's tap rows)."""
    def area(zones, lo, hi):
        return db.Region([db.DBox(d1, lo, d2, hi).to_itype(0.001) for d1, d2 in zones])

    cuts = [y1] + [v for band in bands for v in band] + [y2]
    n, p = db.Region(), db.Region()
    for k in range(len(cuts) - 1):
        lo, hi = cuts[k], cuts[k + 1]
        if hi <= lo:
            continue
        if k % 2 == 0:
            n += area(n_zones, lo, hi)
            p += area(wells, lo, hi)
        else:
            wide = area([(w1 - BAND_OVERHANG, w2 + BAND_OVERHANG) for w1, w2 in wells], lo, hi)
            n += wide
            p += area(n_zones, lo, hi) - wide
    s.region(NSDM, n.merged())
    s.region(PSDM, p.merged())


def draw_core(layout, name, wl_heights):
    a = Across()
    s = fc.Sketch(layout, name)
    t = fc.row_table()
    rows, taps = t["rows"], t["taps"]
    width = a.width

    # rows
    for k, (origin, sign) in enumerate(rows):
        draw_row(s, a, k, snap(origin), sign, snap(wl_heights[k]))
    middles = sorted({snap(o + sg * ROW_H) for o, sg in rows})
    edges = sorted({snap(o) for o, _ in rows})

    # taps at the column's tap rows
    tap_centres = [snap((y1 + y2) / 2) for y1, y2 in taps]
    for centre in tap_centres:
        draw_taps(s, centre, row_taps(a))
    bottom_tap, top_tap = tap_centres[0], tap_centres[-1]
    rows_well = (snap(taps[0][0] - NW_ENC), snap(taps[-1][1] + NW_ENC))

    # supply rails on met2: VSS at the column's VSS heights (its rails run on into
    # them), VDD between mirrored rows, kept off the abutting edge
    for y in edges + tap_centres:
        hrail(s, y, 0, width)
    for y in middles:
        hrail(s, y, a.drv_n[0], width)
    vdd_rail = snap(top_tap + 0.47)            # joins the rows' VDD to the periphery's
    vss_rail = snap(vdd_rail + 0.55)           # joins the periphery's two VSS lines
    hrail(s, vdd_rail, 0.20, width)
    hrail(s, vss_rail, 0.20, width)

    # straps over the strips, with vias onto the rails
    for key in ("drv_n", "n"):
        line(s, a.strap[key], bottom_tap - PAD_LONG / 2, top_tap + PAD_LONG / 2)
        for y in edges + tap_centres:
            via_at(s, a.strap[key], y)
    for key in ("drv_p", "p1", "p2"):
        line(s, a.strap[key], bottom_tap - PAD_LONG / 2, vdd_rail + PAD_LONG / 2)
        shared = key != "drv_p" or a.drv_p[0][1] == 2
        for y in (middles if shared else []) + [vdd_rail]:
            via_at(s, a.strap[key], y)

    # periphery above the rows, its n-wells a well spacing clear of the rows'
    well_base = snap(rows_well[1] + NW_SPACE + 0.03)
    base = snap(well_base + NW_ENC + HALF + GATE_GAP + 0.03)
    tap_centre, drops = draw_periphery(s, a, base)
    tap_centre = snap(tap_centre)
    top = snap(tap_centre + TAP_H / 2 + NW_ENC)

    # the periphery's tap band: substrate taps under the N columns, well taps under the P
    p_cols = [(a.pl_a, a.pl_a + a.p_col_a), (a.pl_b, a.pl_b + a.p_col_b)]
    p_wells = [(d1 - NW_ENC, d2 + NW_ENC) for d1, d2 in p_cols]
    n_cols = [substrate_tap((a.nr_a - a.n_col_a, a.nr_a), p_wells),
              substrate_tap((a.nr_b - a.n_col_b, a.nr_b), p_wells)]
    draw_taps(s, tap_centre, [(*col, None) for col in n_cols + p_cols])
    for col, name in zip(n_cols + p_cols, ("VSS_A", "VSS_B", "VDD_A", "VDD_B")):
        stub(s, tap_centre, mid(col), a.line[name])

    # vertical lines: the rows' lines from row 0 up to their band, the inputs up to the
    # top edge, the others over their own contacts
    margin = PAD_LONG / 2
    for name in ("PH0", "PH1", "PH2", "PH3", "PL0", "PL1", "PL2", "PL3", "ENI"):
        line(s, a.line[name], -0.30, max(drops[name]) + margin)
    for name in ("A0", "A1", "A2", "A3", "EN"):
        line(s, a.line[name], min(drops[name]) - margin, top)
    for name in ("A0B", "A1B", "A2B", "A3B", "ENB"):
        line(s, a.line[name], min(drops[name]) - margin, max(drops[name]) + margin)
    line(s, a.vss_a, top_tap - margin, tap_centre + margin)
    via_at(s, a.vss_a, top_tap)
    via_at(s, a.vss_a, vss_rail)
    line(s, a.line["VSS_B"], vss_rail - margin, tap_centre + margin)
    via_at(s, a.line["VSS_B"], vss_rail)
    for name in ("VDD_A", "VDD_B"):
        line(s, a.line[name], vdd_rail - margin, tap_centre + margin)
        via_at(s, a.line[name], vdd_rail)

    # n-wells
    well = db.Region()
    for d1, d2 in a.wells:
        well += db.Region(db.DBox(d1, rows_well[0], d2, rows_well[1]).to_itype(0.001))
    for d1, d2 in p_wells:
        well += db.Region(db.DBox(d1, well_base, d2, top).to_itype(0.001))
    s.region(NWELL, well.merged())

    # implants: the kind flips inside the tap bands, as in the column
    bands = [(snap(c - 0.28), snap(c + 0.28)) for c in tap_centres]
    implants(s, a.n_zones, a.wells, bands[0][0], bands[-1][1], bands)
    flip = [(snap(tap_centre - TAP_H / 2 - 0.13), top)]
    n_zones = [(IMPLANT_EDGE, p_wells[0][0]), (a.line["VSS_B"] + 0.16, p_wells[1][0])]
    implants(s, n_zones, p_wells, well_base, top, flip)

    # nitride cuts over poly contacts, merged where closer than their spacing
    npc = db.Region(s.cell.begin_shapes_rec(layout.layer(*NPC))).merged()
    s.cell.shapes(layout.layer(*NPC)).clear()
    s.region(NPC, npc.sized(140).merged().sized(-140))
    return s.cell, a, {"top": top, "bottom": rows_well[0], "base": base, "tap": tap_centre}


# ============================================================================
# The two decoders
# ============================================================================
# Drawn in d, from the edge that abuts the column, and the column's own y. The write
# decoder is mirrored (its right edge on the column's x = 0), the read decoder is not
# (x = 6.40); each wordline leaves at its own port's height, so the two layouts differ.
def build_port(layout, name, port, heights, mirror):
    core, a, marks = draw_core(layout, name + "_core", heights)
    top = layout.create_cell(name)
    width = a.width
    trans = db.DTrans(db.DTrans.M90, db.DVector(width, 0)) if mirror else db.DTrans()
    top.insert(db.DCellInstArray(core.cell_index(), trans))
    top.flatten(True)

    def x(d):
        return snap(width - d) if mirror else snap(d)

    def label(layer, text, d, y):
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, x(d), y))

    for k, y in enumerate(heights):
        label(MET2, f"{port}{k}", 0.10, snap(y))
    for pin in ("A0", "A1", "A2", "A3", "EN"):
        label(MET1, pin, a.line[pin], snap(marks["top"] - 0.10))
    label(MET1, "VDD", a.line["VDD_A"], marks["tap"])
    label(MET1, "VSS", a.vss_a, marks["tap"])
    return top, a, marks


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = fc.row_table()
    for name, port, heights, mirror in (("finro_decw", "WWL", table["wwl"], True),
                                        ("finro_decr", "RWL", table["rwl"], False)):
        layout = db.Layout()
        layout.dbu = 0.001
        build_port(layout, name, port, heights, mirror)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: finro_dec.py OUT_FOLDER")
    build(sys.argv[1])
