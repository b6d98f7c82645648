# harness/klayout/readback.py -- is every shape of the GDS in Magic's
# read-back?  (KLayout Python, run by harness/signoff.tcl, do_readback)
#
#   klayout -b -r harness/klayout/readback.py -rd drawn=X.gds -rd readback=Y.gds
#       -rd top_cell=T -rd report=R.tsv
#
# Sign-off's Magic DRC, extraction, LVS and ring check work on Magic's GDS
# read-back, never on the GDS itself.  That read-back is not the GDS: Magic
# reads each layer into its own types by the recipes of its tech file's
# cifinput section, and a shape no recipe takes is dropped without a word.
# Tap with no implant over it becomes psd / nsd only within 0.5 um of
# implanted tap (the 'psdexpand' / 'nsdexpand' recipes), the rest of it is
# lost with its licons, and a licon on field oxide makes no contact type
# at all: what Magic drops, its DRC, LVS and the ring check never see.
#
# So the drc step has Magic write its read-back out again as GDS (harness/
# magic/drc_gds.tcl, the same process as its DRC) and this script compares
# the two, flattened and merged, layer by layer, on the layers whose
# read-back is meant to be exact: those Magic reads as the drawn shapes and
# writes back from the same types without sizing (LAYERS below).  It does
# not compare what Magic derives rather than reads: the implants (written
# from the diffusion types, grown), the wells (nwell forced under every
# pfet), the device markers, the pin and label datatypes.
#
# Tolerance: none.  Both files are on the 5 nm grid and Magic writes these
# layers from the types it read without sizing, so the read-back is exact:
# on every cell of the tile the area missing and the area added are 0 on
# every layer below.  A dropped shape of one 5 x 5 nm grid step fails,
# and so does an added one (Magic seeing a shape the mask does not have).
# A cut array that Magic re-generates at another pitch than drawn would
# show as both; Magic's own cuts are drawn at its pitch.
#
# The report: a header line, then one line per layer: name, layer/datatype,
# drawn area, read-back area, area missing, area added (um^2), the first
# missing (else added) piece's box (um, top cell coordinates; '-' when
# there is none).  An input
# that cannot be read stops with one line and exit 1.
import sys
import klayout.db as db

# name -> (layer, datatype): the drawing datatypes of SKY130's diffusion,
# poly, contact, local-interconnect, metal and via layers
LAYERS = [
    ("diff", (65, 20)), ("tap", (65, 44)), ("poly", (66, 20)), ("licon", (66, 44)),
    ("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via", (68, 44)),
    ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)),
    ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20)),
]


def stop(msg):
    # one line and exit 1 (KLayout's batch mode exits 0, silently, on a
    # SystemExit that carries a message)
    sys.stderr.write(msg + "\n")
    sys.exit(1)


def load(path, what):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        stop("readback: the %s GDS %s is unreadable: %s" % (what, path, str(e).split("\n")[0]))
    top = ly.cell(top_cell)  # noqa: F821 (-rd variable)
    if top is None:
        stop("readback: no cell '%s' in the %s GDS %s" % (top_cell, what, path))  # noqa: F821
    return ly, top


def region(ly, top, ld, scale):
    """The layer flattened and merged, in units of the drawn GDS's dbu."""
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    if scale != 1.0:
        r = r.transformed(db.ICplxTrans(scale))
    return r.merged()


def main():
    dl, dt = load(drawn, "drawn")  # noqa: F821
    rl, rt = load(readback, "read-back")  # noqa: F821
    dbu = dl.dbu
    scale = rl.dbu / dl.dbu
    a2 = dbu * dbu
    lines = ["layer\tgds\tdrawn_um2\treadback_um2\tmissing_um2\tadded_um2\tfirst"]
    for name, ld in LAYERS:
        a = region(dl, dt, ld, 1.0)
        b = region(rl, rt, ld, scale)
        miss = a - b
        add = b - a
        first = "-"
        for r in (miss, add):
            if not r.is_empty():
                bx = min((p.bbox() for p in r.each()), key=lambda x: (x.left, x.bottom, x.right, x.top))
                first = "(%.3f,%.3f;%.3f,%.3f)" % (bx.left * dbu, bx.bottom * dbu, bx.right * dbu, bx.top * dbu)
                break
        lines.append("%s\t%d/%d\t%.6f\t%.6f\t%.6f\t%.6f\t%s" % (
            name, ld[0], ld[1], a.area() * a2, b.area() * a2, miss.area() * a2, add.area() * a2, first))
    with open(report, "w") as f:  # noqa: F821
        f.write("\n".join(lines) + "\n")


main()
