# harness/klayout/own_cases.py -- the own rule checks (harness/klayout/
# own_rules.py, its code unchanged) on each case of the cases GDS of
# harness/rule_credit.tcl, in one KLayout process (KLayout Python):
#
#   klayout -b -r harness/klayout/own_cases.py -rd input=X.gds -rd index=I.tsv -rd dir=D -rd out=O.tsv
#
# own_rules.py reports a count per rule for a whole top cell, with only the
# first item's box; so each case (its box in the index: case, rule, x1 y1
# x2 y2 in um) is copied alone into a GDS of its own, D/<case>.gds with
# the top cell <case>, and the checks run on that: an item counts for the
# case it was drawn in, never for a neighbour.  The kit GDS is read once
# (own_rules.py keeps it).
# Writes O.tsv: case, own rule, count ('error' with the reason when the
# check could not run).  A missing input, index or own_rules.py, or an
# index line that is not case, rule and four numbers, stops with one line
# and a non-zero exit.
import os
import sys
import klayout.db as db


def fail(msg):
    sys.stderr.write("own_cases: %s\n" % msg)
    sys.exit(2)


here = os.path.dirname(os.path.abspath(__file__))
src_path = os.path.join(here, "own_rules.py")
try:
    src = open(src_path).read()
except OSError as e:
    fail("cannot read %s (%s)" % (src_path, e.strerror))
# own_rules.py ends by running its checks on the -rd variables; everything
# before that line defines them
call = "\nmain(input, top_cell, report)"
at = src.rfind(call)
if at < 0:
    fail("%s does not end with its call 'main(input, top_cell, report)'" % src_path)
own = {"__name__": "own_rules", "__file__": src_path}
exec(compile(src[:at], src_path, "exec"), own)

cases = []
try:
    lines = open(index).read().split("\n")  # noqa: F821 (-rd variable)
except OSError as e:
    fail("cannot read the index %s (%s)" % (index, e.strerror))  # noqa: F821
for n, line in enumerate(lines[1:], 2):
    if not line.strip():
        continue
    f = line.split("\t")
    try:
        if len(f) != 6:
            raise ValueError
        cases.append((f[0], db.DBox(*[float(v) for v in f[2:6]])))
    except ValueError:
        fail("%s line %d is not case, rule, x1, y1, x2, y2" % (index, n))  # noqa: F821
if not cases:
    fail("%s holds no case" % index)  # noqa: F821

ly = db.Layout()
try:
    ly.read(input)  # noqa: F821
except Exception as e:
    fail("cannot read %s: %s" % (input, str(e).split("\n")[0]))  # noqa: F821
top = ly.top_cell()
os.makedirs(dir, exist_ok=True)  # noqa: F821
rows = []
for name, box in cases:
    one = db.Layout()
    one.dbu = ly.dbu
    cell = one.create_cell(name)
    ibox = box.to_itype(ly.dbu)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        dst = one.layer(info.layer, info.datatype)
        it = top.begin_shapes_rec_overlapping(li, ibox)
        while not it.at_end():
            cell.shapes(dst).insert(it.shape(), it.trans())
            it.next()
    g = os.path.join(dir, name + ".gds")  # noqa: F821
    rep = os.path.join(dir, name + ".own.tsv")  # noqa: F821
    one.write(g)
    own["main"](g, name, rep)
    for line in open(rep).read().split("\n")[1:]:
        if line.strip():
            f = line.split("\t")
            rows.append("%s\t%s\t%s\t%s" % (name, f[0], f[1], f[2] if f[1] == "error" else ""))
with open(out, "w") as f:  # noqa: F821
    f.write("case\trule\tcount\twhy\n" + "\n".join(rows) + "\n")
