# tests/cases/rules/credit_cases.py -- draws the minimal break cases of the
# credited rules (tests/cases/rules/credit_cases.tsv) as ONE GDS, each case
# at its own grid position in one flat top cell, so that each deck runs once
# on all of them (KLayout Python, run by harness/rule_credit.tcl):
#
#   klayout -b -r tests/cases/rules/credit_cases.py -rd table=T.tsv -rd out=X.gds -rd index=X.tsv
#
# The table: one shape per line, tab-separated: case, rule, layer, and the
# coordinates in um, blank-separated: four numbers (x1 y1 x2 y2) are a box,
# six or more (x y pairs) a polygon.  Every line of a case names the same
# rule.  '#' lines are comments; the header line is
# 'case rule layer coordinates'.
# The index: case, rule, and the case's box in the top cell (um): the
# bounding box of its shapes grown by MARGIN; a marker of a deck counts for
# a case only when it lies inside that box.  Cases sit PITCH apart (x and
# y), so that no box reaches another case and no rule of up to 10 um
# (the widest: m4.11's 10 um maximum width, dnwell.3's 6.3 um spacing)
# relates shapes of two cases.
# A table that cannot be read (an unknown layer, a coordinate that is not a
# number, a shape that is neither a box nor a polygon, a case naming two
# rules, a case too big for its pitch, no case at all) stops the script
# with one line and a non-zero exit: no GDS is written.
import math
import sys
import klayout.db as db

TOP = "credit_cases"
PITCH = 40.0
MARGIN = 1.0
L = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "diff_rs": (65, 13),
    "poly": (66, 20), "poly_rs": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "li_rs": (67, 13), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "tunm": (80, 20), "rpm": (86, 20), "urpm": (79, 20), "pnp": (82, 44),
    "capm": (89, 44), "pwbm": (19, 44), "areaid_ce": (81, 2), "areaid_sc": (81, 4),
}


def fail(msg):
    # (a SystemExit with a text leaves KLayout's exit status 0: the line
    # goes to stderr and the status is set by number)
    sys.stderr.write("credit_cases: %s\n" % msg)
    sys.exit(2)


def read_table(path):
    cases = {}   # case -> [rule, [(layer, coords)]]
    order = []
    try:
        text = open(path).read()
    except OSError as e:
        fail("cannot read the table %s (%s)" % (path, e.strerror))
    for n, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.startswith("#") or line == "case\trule\tlayer\tcoordinates":
            continue
        f = line.split("\t")
        if len(f) != 4:
            fail("%s line %d: %d fields, not 4 (case, rule, layer, coordinates)" % (path, n, len(f)))
        case, rule, layer, coords = [x.strip() for x in f]
        if not case or not rule:
            fail("%s line %d: no case or no rule" % (path, n))
        if layer not in L:
            fail("%s line %d: unknown layer '%s'" % (path, n, layer))
        try:
            c = [float(x) for x in coords.split()]
        except ValueError:
            fail("%s line %d: a coordinate is not a number: '%s'" % (path, n, coords))
        if not (len(c) == 4 or (len(c) >= 6 and len(c) % 2 == 0)):
            fail("%s line %d: %d coordinates: neither a box (4) nor a polygon (6 or more, even)" % (path, n, len(c)))
        if len(c) == 4 and (c[2] <= c[0] or c[3] <= c[1]):
            fail("%s line %d: an empty box" % (path, n))
        if case not in cases:
            cases[case] = [rule, []]
            order.append(case)
        elif cases[case][0] != rule:
            fail("%s line %d: case %s names two rules (%s, %s)" % (path, n, case, cases[case][0], rule))
        cases[case][1].append((layer, c))
    if not order:
        fail("%s holds no case" % path)
    return cases, order


def main(table, out, index):
    cases, order = read_table(table)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    ncol = int(math.ceil(math.sqrt(len(order))))
    rows = []
    for i, case in enumerate(order):
        rule, shapes = cases[case]
        ox, oy = (i % ncol) * PITCH, (i // ncol) * PITCH
        bb = db.DBox()
        for layer, c in shapes:
            if len(c) == 4:
                s = db.DBox(c[0] + ox, c[1] + oy, c[2] + ox, c[3] + oy)
                bb += s
            else:
                s = db.DPolygon([db.DPoint(c[k] + ox, c[k + 1] + oy) for k in range(0, len(c), 2)])
                bb += s.bbox()
            top.shapes(ly.layer(*L[layer])).insert(s)
        if bb.width() + 2 * MARGIN > PITCH / 2 or bb.height() + 2 * MARGIN > PITCH / 2:
            fail("case %s is %.3f x %.3f um: more than half its pitch of %g um" % (case, bb.width(), bb.height(), PITCH))
        bb = bb.enlarged(MARGIN, MARGIN)
        rows.append("%s\t%s\t%.3f\t%.3f\t%.3f\t%.3f" % (case, rule, bb.left, bb.bottom, bb.right, bb.top))
    ly.write(out)
    with open(index, "w") as f:
        f.write("case\trule\tx1\ty1\tx2\ty2\n" + "\n".join(rows) + "\n")


main(table, out, index)  # noqa: F821 (-rd variables)
