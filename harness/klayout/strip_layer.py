# harness/klayout/strip_layer.py -- a copy of a GDS without one layer.
#   klayout -b -r strip_layer.py -rd input=IN.gds -rd output=OUT.gds -rd layer=L -rd datatype=D
# Used by harness/signoff.tcl for the R+C extraction of the k = 0 clamp
# variants: without the res_generic_m1 marker (68/13) their string is plain
# metal1, which Magic's extresist extracts (with the marker it ends in a
# segmentation fault).  Prints 'STRIPPED <n>' (shapes removed).
import klayout.db as db
ly = db.Layout()
ly.read(input)
li = ly.find_layer(int(layer), int(datatype))
n = 0
if li is not None:
    for c in ly.each_cell():
        n += c.shapes(li).size()
        c.shapes(li).clear()
ly.write(output)
print("STRIPPED %d" % n)
