# harness/klayout/wells.py -- the n-well junctions to the substrate of a
# layout, from its GDS flattened (KLayout Python):
#
#   $PYTHON_EXE harness/klayout/wells.py X.gds TOP out.tsv
#   klayout -b -r harness/klayout/wells.py -rd input=X.gds -rd top=TOP -rd out=out.tsv
#
# Why: Magic's own well capacitance (defaultareacap nwell / dnwell) is
# area only and lands on wells that a device card already models.  The
# flow switches it off and models each n-well junction that no card
# models with the kit's n-well/p-substrate junction card (area and
# perimeter); this script finds those junctions.
#
# Each merged n-well region (NWELL 64/20, all shapes of the top cell's tree)
# is one line.  Only its part outside deep n-well (DNWELL 64/18) faces the
# substrate: area and perimeter are of that part (the perimeter is the
# length of the region's own edges outside deep n-well, holes included, i.e.
# both sides of a ring; not the cut along a deep n-well's edge).  Class:
#   npn_ring  the region touches or overlaps a deep n-well that holds an NPN
#             (NPN id 82/20): the kit npn_05v5 cell's collector ring, whose
#             tub the NPN card's cjs models;
#   pnp_base  the region lies inside the PNP id (82/44): the PNP's n-well
#             base island (the PNP card's cjc; Magic types it pnp, not nwell);
#   pd2nw     the region holds the p+ diffusion (DIFF 65/20 and PSDM 94/20)
#             of a diode_pd2nw (diode id 81/23 over it);
#   none      no id layer at all: pfet bodies, n-well guard rings, the ring
#             around an SCR's PNP region ...  No card models these.
# A region that fits none of these exactly is an error, never a guess: a
# region touching a deep n-well without an NPN, a region only partly under
# the PNP id, a diode id without p+ diffusion under it in the region, p+
# diffusion outside the id in an npn_ring, pnp_base or pd2nw region (a pfet
# or a tap whose junction no card models), more than one class, or an NPN
# id on a region without deep n-well.
#
# Probe point (x_um y_um): a point of the region outside deep n-well that
# Magic puts on the region's node, for Magic's getnode
# (harness/magic/getnode.tcl): on the region's n+ tap (TAP 65/44 and NSDM
# 93/44) if it has one (probe=tap), else inside the well (probe=well);
# at least 0.05 um from every edge of that shape, on the 5 nm grid.  A
# region with no part outside deep n-well (area 0) gets a point on the
# well over the deep n-well (probe=dnw).
#
# Output: TSV, header 'id class area_um2 perim_um x_um y_um probe area_all_um2
# bbox_um', one line per region, ids nw0, nw1 ... in the order of the
# regions' lower-left corners.  Any failure (GDS unreadable, no top cell,
# a region it cannot classify) prints one line 'wells: error: ...' and
# exits non-zero without writing the TSV.
import sys

import klayout.db as db

NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
NPNID, PNPID, DIODEID = (82, 20), (82, 44), (81, 23)
MARGIN_UM = 0.05   # the probe point's least distance to the shape's edge
GRID_NM = 5        # Magic's internal unit of the read-back (magscale 1 2)


class WellError(Exception):
    pass


def flat(ly, top, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merged_semantics = True
    return r.merged()


def probe(cand, dbu):
    """A point inside 'cand' (a Region) at least MARGIN_UM from its edges,
    on the GRID_NM grid: the centre of the biggest convex piece of cand
    shrunk by the margin; None if nothing is left."""
    m = int(round(MARGIN_UM / dbu))
    g = max(1, int(round(GRID_NM * 0.001 / dbu)))
    core = cand.sized(-m)
    best = None
    for p in core.each():
        for q in p.decompose_convex():
            a = q.area()
            if best is None or a > best[0]:
                best = (a, q)
    if best is None:
        return None
    q = best[1]
    pts = list(q.each_point())
    x = sum(pt.x for pt in pts) / len(pts)
    y = sum(pt.y for pt in pts) / len(pts)
    for dx, dy in ((0, 0), (g, 0), (0, g), (g, g), (-g, 0), (0, -g), (-g, -g)):
        pt = db.Point(int(round(x / g)) * g + dx, int(round(y / g)) * g + dy)
        if q.inside(pt):
            return pt
    b = q.bbox()
    return db.Point(int(round(b.center().x / g)) * g, int(round(b.center().y / g)) * g)


def classify(rid, reg, L):
    """Class of one merged n-well region; raises WellError if it fits none."""
    cls = []
    touch_dnw = L["dnw"].interacting(reg)
    if not touch_dnw.is_empty():
        # each deep n-well the region touches must hold an NPN (merged
        # neighbouring NPN cells share one ring over several tubs)
        for d in touch_dnw.each():
            if (db.Region(d) & L["npn"]).is_empty():
                raise WellError("%s touches a deep n-well that holds no NPN (82/20)" % rid)
        cls.append("npn_ring")
    elif not (reg & L["npn"]).is_empty():
        raise WellError("%s overlaps the NPN id (82/20) without a deep n-well" % rid)
    pnp = reg & L["pnp"]
    if not pnp.is_empty():
        if not (reg - L["pnp"]).is_empty():
            raise WellError("%s lies only partly under the PNP id (82/44)" % rid)
        cls.append("pnp_base")
    dio = reg & L["diode"]
    if not dio.is_empty():
        if (dio & L["pdiff"]).is_empty():
            raise WellError("%s holds a diode id (81/23) without p+ diffusion under it" % rid)
        cls.append("pd2nw")
    if len(cls) > 1:
        raise WellError("%s fits more than one class: %s" % (rid, ",".join(cls)))
    if not cls:
        return "none"
    # a card models one device's junction: any other p+ diffusion (a pfet,
    # a p+ tap) in the same well is a junction nobody declared
    stray = (reg & L["pdiff"]) - L["diode"] - L["pnp"] - L["dnw"]
    if not stray.is_empty():
        b = stray.bbox()
        raise WellError("%s (%s) holds p+ diffusion outside its device id near (%.3f %.3f)"
                        % (rid, cls[0], b.left * L["dbu"], b.bottom * L["dbu"]))
    return cls[0]


def wells(gds, top_name):
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001 (KLayout raises RuntimeError)
        raise WellError("cannot read GDS %s: %s" % (gds, str(e).splitlines()[0] if str(e) else e))
    top = ly.cell(top_name) if ly.has_cell(top_name) else None
    if top is None:
        raise WellError("no cell '%s' in %s" % (top_name, gds))
    dbu = ly.dbu
    L = {"dbu": dbu}
    nw = flat(ly, top, NWELL)
    L["dnw"] = flat(ly, top, DNWELL)
    L["npn"] = flat(ly, top, NPNID)
    L["pnp"] = flat(ly, top, PNPID)
    L["diode"] = flat(ly, top, DIODEID)
    L["pdiff"] = flat(ly, top, DIFF) & flat(ly, top, PSDM)
    ntap = flat(ly, top, TAP) & flat(ly, top, NSDM)
    polys = sorted(nw.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    rows = []
    for i, p in enumerate(polys):
        rid = "nw%d" % i
        reg = db.Region(p)
        cls = classify(rid, reg, L)
        out = reg - L["dnw"]
        area = out.area() * dbu * dbu
        # the junction's sidewall: the well's own edges outside the deep
        # n-well (not the cut along the deep n-well's edge)
        perim = reg.edges().outside_part(L["dnw"]).length() * dbu
        pt, how = None, None
        if not out.is_empty():
            pt, how = probe(ntap & out, dbu), "tap"
            if pt is None:
                pt, how = probe(out, dbu), "well"
        else:
            pt, how = probe(reg, dbu), "dnw"
        if pt is None:
            raise WellError("%s: no interior point %.2f um from its edges" % (rid, MARGIN_UM))
        b = p.bbox()
        rows.append((rid, cls, area, perim, pt.x * dbu, pt.y * dbu, how,
                     reg.area() * dbu * dbu,
                     "%.3f,%.3f,%.3f,%.3f" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)))
    return rows


def main(gds, top_name, out):
    try:
        rows = wells(gds, top_name)
    except WellError as e:
        sys.stderr.write("wells: error: %s\n" % e)
        return 1
    with open(out, "w") as f:
        f.write("id\tclass\tarea_um2\tperim_um\tx_um\ty_um\tprobe\tarea_all_um2\tbbox_um\n")
        for r in rows:
            f.write("%s\t%s\t%.4f\t%.4f\t%.3f\t%.3f\t%s\t%.4f\t%s\n" % r)
    print("wells: %d region(s) -> %s" % (len(rows), out))
    return 0


if "input" in globals():   # klayout -b -r wells.py -rd input=.. -rd top=.. -rd out=..
    _rc = main(input, top, out)  # noqa: F821 (-rd variables)
    if _rc:
        sys.exit(_rc)
elif __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: wells.py X.gds TOP out.tsv")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
