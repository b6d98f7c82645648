# harness/klayout/ring_check.py -- own guard-ring check on Magic's layers
# (run by harness/signoff.tcl; the brief's own layer check, since the RC
# extraction cannot see a missing ring):
#
#   klayout -b -r harness/klayout/ring_check.py -rd mag=X_flat.mag -rd ring=psubdiff,psubdiffcont -rd inside=dnwell -rd report=X.tsv ?-rd gds=X.gds -rd top_cell=X?
#
# Reads the flattened GDS read-back that Magic saved as .mag text (the
# rectangles of each Magic layer), merges the ring layers and asks, exactly
# to the 5 nm database unit: does every part of the protected layer that the
# ring does not cover lie in a hole of the ring?  A ring with any gap has no
# hole, however narrow the gap.
#
# Which SCR an open ring belongs to: with gds/top_cell (the hierarchical
# GDS the flattened view was made from), each protected polygon is given to
# the child instance of the top cell whose bounding box holds it (instance
# name from the GDS property 61 Magic writes, else the cell name); a polygon
# no child holds belongs to the top cell itself.  Each owner is judged on
# its own polygons, so a clamp with one ring open and the other closed says
# which.
#
# Report, first line: verdict (closed | open), the number of protected
# polygons, the first point outside (um), the ring layers.  Then one line
# per owner: 'owner', cell, instance (- for the top cell), verdict, its
# polygons, its first point outside (um) or -.
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rulelib import mag_rects as rects  # noqa: E402 (shared with substrate.py)

MAG_NM = 5  # Magic's internal unit of the read-back (magscale 1 2): 5 nm


def children(gds, top_name):
    """Child instances of the top cell: list of (cell, instance, box in
    Magic units), smallest box first (the innermost owner wins)."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(top_name)
    if top is None:
        raise SystemExit("ring_check: no cell %s in %s" % (top_name, gds))
    nm = ly.dbu * 1000.0
    out = []
    for inst in top.each_inst():
        cell = ly.cell(inst.cell_index).name
        name = inst.property(61)
        b = inst.bbox()
        box = db.Box(int(round(b.left * nm / MAG_NM)), int(round(b.bottom * nm / MAG_NM)),
                     int(round(b.right * nm / MAG_NM)), int(round(b.top * nm / MAG_NM)))
        out.append((cell, str(name) if name is not None else "-", box))
    out.sort(key=lambda c: c[2].area())
    return out


def where(region):
    b = region.bbox()
    return "(%.3f, %.3f)" % (b.left * MAG_NM * 1e-3, b.bottom * MAG_NM * 1e-3)


def main(mag, ring_types, inside_types, report, gds, top_name):
    got = rects(mag, ring_types + inside_types)
    ring = db.Region()
    for t in ring_types:
        ring += got[t]
    ring.merge()
    prot = db.Region()
    for t in inside_types:
        prot += got[t]
    prot.merge()
    if prot.is_empty():
        raise SystemExit("ring_check: no %s in %s" % ("/".join(inside_types), mag))
    holes = ring.holes()
    out = (prot - ring) - holes
    # owners: child instances that hold a protected polygon, else the top
    kids = children(gds, top_name) if gds else []
    owners = {}
    for poly in prot.each():
        pb = poly.bbox()
        key = (top_name or "-", "-")
        for cell, name, box in kids:
            if box.contains(pb.p1) and box.contains(pb.p2):
                key = (cell, name)
                break
        owners.setdefault(key, db.Region()).insert(poly)
    with open(report, "w") as f:
        if out.is_empty():
            f.write("closed\t%d\t-\t%s\n" % (prot.count(), ",".join(ring_types)))
        else:
            f.write("open\t%d\t%s\t%s\n" % (prot.count(), where(out), ",".join(ring_types)))
        for (cell, name), reg in sorted(owners.items()):
            o = (reg - ring) - holes
            f.write("owner\t%s\t%s\t%s\t%d\t%s\n" % (cell, name, "closed" if o.is_empty() else "open",
                                                   reg.count(), "-" if o.is_empty() else where(o)))


main(mag, ring.split(","), inside.split(","), report,  # noqa: F821 (-rd variables)
     globals().get("gds", ""), globals().get("top_cell", ""))
