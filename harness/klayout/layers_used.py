# harness/klayout/layers_used.py -- the GDS layers (layer/datatype) that hold
# shapes in any of the given GDS files (KLayout Python, run by
# harness/rule_coverage.tcl):
#
#   klayout -b -r harness/klayout/layers_used.py -rd input=A.gds,B.gds -rd out=X.txt
#
# One 'layer/datatype' per line, sorted.  With -rd cells_out=Y.txt also the
# name of every cell of those files, one per line, sorted (the rules written
# for cells of given names apply only where such a cell is).
import klayout.db as db

used = set()
names = set()
for g in input.split(","):  # noqa: F821 (-rd variable)
    ly = db.Layout()
    ly.read(g)
    for c in ly.each_cell():
        names.add(c.name)
    top = ly.top_cell()
    for li in ly.layer_indexes():
        if not top.begin_shapes_rec(li).at_end():
            info = ly.get_info(li)
            used.add((info.layer, info.datatype))
with open(out, "w") as f:  # noqa: F821
    for l, d in sorted(used):
        f.write("%d/%d\n" % (l, d))
try:
    cells_out  # noqa: F821
except NameError:
    cells_out = ""
if cells_out:
    with open(cells_out, "w") as f:
        for n in sorted(names):
            f.write(n + "\n")
