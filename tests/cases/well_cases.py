# tests/cases/well_cases.py -- hand-made test layouts for wells.py
# (harness/klayout/wells.py, the n-well junctions to the substrate):
#
#   $PYTHON_EXE tests/cases/well_cases.py OUTDIR
#   klayout -b -r tests/cases/well_cases.py -rd outdir=OUTDIR
#
# Writes, for every case below, OUTDIR/CASE.gds (top cell CASE, dbu 0.001,
# GDS written without timestamps, so both ways of running give the same
# bytes) and OUTDIR/CASE.rects: every rectangle drawn, one a line,
# 'layer/datatype x1 y1 x2 y2' in um in the top cell's coordinates (what
# tests/43_wells.test checks the probe points against).  Everything is
# drawn from rectangles on the layers wells.py reads; a ring is four
# abutting rectangles, which the merge makes one region with a hole.
#
# Cases:
#   ok           one region of every class that passes (see draw_ok), drawn
#                in the reverse of the order of the ids
#   order        three plain wells given in an order that is neither the
#                ids' order nor bottom-first; one of them in a child cell
#   and the failing cases, each one region alone in its GDS, at least one
#   per error of wells.py (CASE_step: the failing shape one grid step past
#   the twin's edge), each with a passing twin CASE_twin that differs by as
#   little as the rule allows (the nearby edge met: abutting, exactly
#   covering, one grid step apart); some twins serve two cases (CASES).
# Every region of a failing case is nw0.  Units: um.
import os
import sys

import klayout.db as db

NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
NPNID, PNPID, DIODEID = (82, 20), (82, 44), (81, 23)
G = 0.005  # the manufacturing grid: one step


class Case:
    """One GDS: a layout with top cell 'name' and the list of its
    rectangles (in top coordinates) for the .rects file."""

    def __init__(self, name):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.rects = []

    def box(self, ld, x1, y1, x2, y2, cell=None, at=(0.0, 0.0)):
        """A rectangle on layer ld in 'cell' (the top cell by default);
        'at' is where that cell is placed in the top cell."""
        c = self.top if cell is None else cell
        c.shapes(self.ly.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
        self.rects.append((ld, x1 + at[0], y1 + at[1], x2 + at[0], y2 + at[1]))

    def ring(self, ld, outer, hole):
        """A ring: the outer box less the hole, as four abutting boxes."""
        x1, y1, x2, y2 = outer
        h1, k1, h2, k2 = hole
        self.box(ld, x1, y1, x2, k1)   # bottom
        self.box(ld, x1, k2, x2, y2)   # top
        self.box(ld, x1, k1, h1, k2)   # left
        self.box(ld, h2, k1, x2, k2)   # right

    def ntap(self, x1, y1, x2, y2):
        """An n+ tap: TAP with NSDM 0.1 um around it."""
        self.box(TAP, x1, y1, x2, y2)
        self.box(NSDM, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def pdiff(self, x1, y1, x2, y2):
        """A p+ diffusion: DIFF with PSDM 0.125 um around it."""
        self.box(DIFF, x1, y1, x2, y2)
        self.box(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)

    def write(self, outdir):
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        self.ly.write(os.path.join(outdir, self.name + ".gds"), opt)
        with open(os.path.join(outdir, self.name + ".rects"), "w") as f:
            f.write("# %s: layer/datatype x1 y1 x2 y2 (um, top cell coordinates)\n" % self.name)
            for ld, x1, y1, x2, y2 in self.rects:
                f.write("%d/%d %.3f %.3f %.3f %.3f\n" % (ld[0], ld[1], x1, y1, x2, y2))


# ---- the building blocks, each placed with its lower-left at (x, y) ----

def npn_ring(c, x=0.0, y=0.0, npn=True):
    """The kit npn_05v5's collector ring, simplified: an n-well ring
    (outer 14 x 14, hole 8 x 8) over the edge of a 10 x 10 deep n-well
    (1 um of the ring over it on each side), the NPN id and the base's p+
    diffusion inside the deep n-well (p+ over a deep n-well is no stray
    junction), an n+ tap on the ring's bottom side outside the deep n-well.
    Outside the deep n-well: area 14*14 - 10*10 = 96, perimeter the outer
    edges only, 4*14 = 56 (the hole's edges lie over the deep n-well, the
    cut along its edge is not counted); area of the whole ring 196 - 64 =
    132.  npn=False leaves the NPN id out."""
    c.ring(NWELL, (x, y, x + 14, y + 14), (x + 3, y + 3, x + 11, y + 11))
    c.box(DNWELL, x + 2, y + 2, x + 12, y + 12)
    if npn:
        c.box(NPNID, x + 4, y + 4, x + 10, y + 10)
    c.pdiff(x + 5, y + 5, x + 9, y + 9)
    c.ntap(x + 0.5, y + 0.5, x + 13.5, y + 1.5)


def pnp_base(c, x=0.0, y=0.0, pnp=(-1.0, -1.0, 5.0, 5.0)):
    """A PNP's n-well base island, 4 x 4 (area 16, perimeter 16), with its
    p+ emitter and an n+ base tap; the PNP id 'pnp' (relative to x, y;
    None: no id) around it."""
    c.box(NWELL, x, y, x + 4, y + 4)
    if pnp is not None:
        c.box(PNPID, x + pnp[0], y + pnp[1], x + pnp[2], y + pnp[3])
    c.pdiff(x + 1.5, y + 1.5, x + 2.5, y + 2.5)
    c.ntap(x + 0.5, y + 0.3, x + 3.5, y + 0.9)


def pd2nw(c, x=0.0, y=0.0):
    """A diode_pd2nw: n-well 6 x 6 (area 36, perimeter 24), a 2 x 2 p+
    diffusion under a 3 x 3 diode id, an n+ tap on the right."""
    c.box(NWELL, x, y, x + 6, y + 6)
    c.box(DIODEID, x + 1, y + 1, x + 4, y + 4)
    c.pdiff(x + 1.5, y + 1.5, x + 3.5, y + 3.5)
    c.ntap(x + 4.5, y + 0.5, x + 5.5, y + 5.5)


# ---- the cases ----

def draw_ok(c):
    """One region of every class that passes, left to right (ids nw0..nw6
    by their lower-left corners), drawn right to left:
      nw0 none      plain n-well 10 x 4 with an n+ tap: area 40, perim 28
      nw1 none      n-well 3 x 5 without a tap, holding a pfet's p+
                    diffusion (no id: allowed): area 15, perim 16, probe well
      nw2 none      n-well guard ring, outer 10 x 10, hole 6 x 6, n+ tap on
                    its bottom side: area 64, perim 40 + 24 = 64 (both sides)
      nw3 npn_ring  npn_ring(): area 96, perim 56, area_all 132, probe tap
      nw4 npn_ring  an n-well 4 x 4 wholly over a deep n-well holding the
                    NPN id: no junction to the substrate, area 0, perim 0,
                    area_all 16, probe dnw
      nw5 pnp_base  pnp_base(): area 16, perim 16, probe tap
      nw6 pd2nw     pd2nw(): area 36, perim 24, probe tap
      nw7 none      4 x 4 (area 16, perim 16) whose only n+ tap is 0.095
                    wide: no point 0.05 um inside it, probe well
      nw8 none      the same with the tap 0.105 wide (one grid step past
                    2 x 0.05): probe tap"""
    c.box(NWELL, 88, 0, 92, 4)
    c.ntap(89, 1, 89.105, 3)
    c.box(NWELL, 80, 0, 84, 4)
    c.ntap(81, 1, 81.095, 3)
    pd2nw(c, 70, 0)
    pnp_base(c, 62, 0)
    c.box(DNWELL, 52, 0, 58, 6)
    c.box(NPNID, 52.5, 0.5, 57.5, 5.5)
    c.box(NWELL, 53, 1, 57, 5)
    npn_ring(c, 34, 0)
    c.ring(NWELL, (20, 0, 30, 10), (22, 2, 28, 8))
    c.ntap(20.5, 0.5, 29.5, 1.5)
    c.box(NWELL, 14, 0, 17, 5)
    c.pdiff(15, 1, 16, 4)
    c.box(NWELL, 0, 0, 10, 4)
    c.ntap(1, 1, 3, 3)


def draw_order(c):
    """Ids by lower-left corner (left, then bottom): nw0 = (0,0)-(2,3),
    nw1 = (0,10)-(4,14), nw2 = (10,-5)-(13,-1).  Drawn in the order nw2,
    nw1, nw0 (bottom-first would give nw2, nw0, nw1), nw1 in a child cell
    placed at (0, 10)."""
    c.box(NWELL, 10, -5, 13, -1)
    sub = c.ly.create_cell("order_child")
    c.top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(0.0, 10.0)))
    c.box(NWELL, 0, 0, 4, 4, cell=sub, at=(0.0, 10.0))
    c.box(NWELL, 0, 0, 2, 3)


def draw_dnw_nonpn(c, npn=False):
    """dnw_nonpn: npn_ring() without the NPN id: an n-well over a deep
    n-well that holds no NPN (error).  twin: with the id (npn_ring)."""
    npn_ring(c, 0, 0, npn=npn)


def draw_dnw_touch(c, gap=0.0):
    """dnw_touch: a plain 4 x 4 n-well whose right edge abuts a deep
    n-well (touching counts; error).  twin: the deep n-well one grid step
    away (none)."""
    c.box(NWELL, 0, 0, 4, 4)
    c.box(DNWELL, 4 + gap, 0, 8, 4)


def draw_dnw_npn_elsewhere(c):
    """dnw_npn_elsewhere: dnw_nonpn, plus a second deep n-well to the right
    that does hold an NPN id (no n-well on it): the NPN must be in the deep
    n-well the region touches (error).  Its twin is dnw_nonpn_twin."""
    npn_ring(c, 0, 0, npn=False)
    c.box(DNWELL, 20, 2, 30, 12)
    c.box(NPNID, 22, 4, 28, 10)


def draw_dnw_two(c, npn2=False):
    """dnw_two: one n-well strip (30 x 4) over the edges of two deep
    n-wells, the NPN id in the left one only: the right deep n-well holds
    no NPN (error; each deep n-well the region touches must hold one).
    twin: both hold an NPN id (npn_ring; neighbouring NPN cells share
    their n-well ring this way)."""
    c.box(NWELL, 0, 0, 30, 4)
    c.box(DNWELL, 2, 2, 12, 12)
    c.box(NPNID, 4, 4, 10, 10)
    c.box(DNWELL, 18, 2, 28, 12)
    if npn2:
        c.box(NPNID, 20, 4, 26, 10)


def draw_pnp_part(c, short=G):
    """pnp_part: pnp_base() with the PNP id's right edge one grid step
    short of the well's (error).  twin: the id exactly the well
    (pnp_base)."""
    pnp_base(c, 0, 0, pnp=(0.0, 0.0, 4.0 - short, 4.0))


def draw_diode_nop(c, twin=False):
    """diode_nop: a 6 x 6 n-well with a 2 x 2 p+ diffusion; the diode id
    beside it, abutting its right edge, over no p+ (error).  twin: the id
    exactly over the p+ diffusion (pd2nw)."""
    c.box(NWELL, 0, 0, 6, 6)
    c.pdiff(1.5, 1.5, 3.5, 3.5)
    if twin:
        c.box(DIODEID, 1.5, 1.5, 3.5, 3.5)
    else:
        c.box(DIODEID, 3.5, 1.5, 5.0, 3.5)


def draw_diode_nsdm(c):
    """diode_nsdm: the diode id over a diffusion with NSDM, not PSDM (n+,
    not p+; error).  Its twin is diode_nop_twin (the same with p+)."""
    c.box(NWELL, 0, 0, 6, 6)
    c.box(DIFF, 1.5, 1.5, 3.5, 3.5)
    c.box(NSDM, 1.375, 1.375, 3.625, 3.625)
    c.box(DIODEID, 1.5, 1.5, 3.5, 3.5)


def draw_diode_pfet(c, x1=4.0, x2=5.0):
    """diode_pfet: a 6 x 6 n-well, a 2 x 2 p+ diffusion exactly under the
    diode id, and a stray p+ diffusion (a pfet's) at (4, 4)-(5, 5) in the
    well outside the id (error, 'near (4.000 4.000)').  diode_pfet_step:
    the stray diffusion (5.995, 4)-(7, 5), one grid step into the well
    (error, 'near (5.995 4.000)').  twin: (6, 4)-(7, 5), outside the well,
    abutting its right edge (pd2nw)."""
    c.box(NWELL, 0, 0, 6, 6)
    c.box(DIODEID, 1, 1, 3, 3)
    c.pdiff(1, 1, 3, 3)
    c.pdiff(x1, 4, x2, 5)


def draw_npn_nodnw(c, twin=False):
    """npn_nodnw: a 4 x 4 n-well over an NPN id, no deep n-well (error).
    twin: the NPN id abutting the well's right edge, not over it (none)."""
    c.box(NWELL, 0, 0, 4, 4)
    if twin:
        c.box(NPNID, 4, 0, 6, 4)
    else:
        c.box(NPNID, 1, 1, 3, 3)


def draw_npn_pfet(c, x1=0.5, x2=1.5):
    """npn_pfet: npn_ring() with a stray p+ diffusion on the ring's left
    side outside the deep n-well, (0.5, 5)-(1.5, 9) (error, 'near (0.500
    5.000)').  npn_pfet_step: the p+ diffusion (1.995, 5)-(2.9, 9), one grid
    step outside the deep n-well (error, 'near (1.995 5.000)').  twin:
    (2, 5)-(2.9, 9), over the deep n-well, its left edge on the deep
    n-well's (npn_ring)."""
    npn_ring(c, 0, 0)
    c.pdiff(x1, 5, x2, 9)


def draw_thin_well(c, w=0.1 - G):
    """thin_well: a plain n-well 0.095 x 4 (one grid step under 2 x 0.05):
    no point 0.05 um from its edges for the probe (error).  twin: 0.105
    wide (none, probe well)."""
    c.box(NWELL, 0, 0, w, 4)


def draw_two_classes(c, twin=False):
    """two_classes: a 6 x 6 n-well exactly under the PNP id that also holds
    a diode id over p+ (pnp_base and pd2nw; error).  twin: the diode id and
    its p+ diffusion outside the well, abutting its right edge
    (pnp_base)."""
    c.box(NWELL, 0, 0, 6, 6)
    c.box(PNPID, 0, 0, 6, 6)
    x = 6 if twin else 1
    c.box(DIODEID, x, 1, x + 2, 3)
    c.pdiff(x, 1, x + 2, 3)


def draw_two_classes_npn(c, twin=False):
    """two_classes_npn: npn_ring() with a diode id over p+ on the ring's
    left side outside the deep n-well (npn_ring and pd2nw; error).  twin:
    the diode id and its p+ outside the ring, abutting its left edge
    (npn_ring)."""
    npn_ring(c, 0, 0)
    x = -1 if twin else 0.5
    c.box(DIODEID, x, 5, x + 1, 9)
    c.pdiff(x, 5, x + 1, 9)


def draw_npn_pnp(c, twin=False):
    """npn_pnp: npn_ring() wholly under a PNP id (npn_ring and pnp_base;
    error).  twin: the PNP id beside the ring, abutting its right edge
    (npn_ring)."""
    npn_ring(c, 0, 0)
    if twin:
        c.box(PNPID, 14, 0, 18, 14)
    else:
        c.box(PNPID, -1, -1, 15, 15)


CASES = {
    "ok": draw_ok,
    "order": draw_order,
    "dnw_nonpn": draw_dnw_nonpn,
    "dnw_nonpn_twin": lambda c: draw_dnw_nonpn(c, npn=True),
    "dnw_touch": draw_dnw_touch,
    "dnw_touch_twin": lambda c: draw_dnw_touch(c, gap=G),
    "dnw_npn_elsewhere": draw_dnw_npn_elsewhere,
    "dnw_two": draw_dnw_two,
    "dnw_two_twin": lambda c: draw_dnw_two(c, npn2=True),
    "pnp_part": draw_pnp_part,
    "pnp_part_twin": lambda c: draw_pnp_part(c, short=0.0),
    "diode_nop": draw_diode_nop,
    "diode_nop_twin": lambda c: draw_diode_nop(c, twin=True),
    "diode_nsdm": draw_diode_nsdm,
    "diode_pfet": draw_diode_pfet,
    "diode_pfet_step": lambda c: draw_diode_pfet(c, 6.0 - G, 7.0),
    "diode_pfet_twin": lambda c: draw_diode_pfet(c, 6.0, 7.0),
    "npn_nodnw": draw_npn_nodnw,
    "npn_nodnw_twin": lambda c: draw_npn_nodnw(c, twin=True),
    "npn_pfet": draw_npn_pfet,
    "npn_pfet_step": lambda c: draw_npn_pfet(c, 2.0 - G, 2.9),
    "npn_pfet_twin": lambda c: draw_npn_pfet(c, 2.0, 2.9),
    "thin_well": draw_thin_well,
    "thin_well_twin": lambda c: draw_thin_well(c, w=0.1 + G),
    "two_classes": draw_two_classes,
    "two_classes_twin": lambda c: draw_two_classes(c, twin=True),
    "two_classes_npn": draw_two_classes_npn,
    "two_classes_npn_twin": lambda c: draw_two_classes_npn(c, twin=True),
    "npn_pnp": draw_npn_pnp,
    "npn_pnp_twin": lambda c: draw_npn_pnp(c, twin=True),
}


def main(outdir):
    os.makedirs(outdir, exist_ok=True)
    for name, draw in CASES.items():
        c = Case(name)
        draw(c)
        c.write(outdir)
    print("well_cases: %d case(s) -> %s" % (len(CASES), outdir))
    return 0


if "outdir" in globals():   # klayout -b -r well_cases.py -rd outdir=..
    main(outdir)  # noqa: F821 (-rd variable)
elif __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: well_cases.py OUTDIR")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
