# harness/rule_credit_magic.tcl -- Magic's full DRC of a GDS as sign-off
# runs it (harness/magic/drc_gds.tcl: the GDS read back, drc(full), one
# check of the top cell), with every error box written out in um, for
# harness/rule_credit.tcl, which maps each box to the case it lies in.
#   ETRIX_GDS  the GDS   ETRIX_CELL  its top cell
# Prints "DRC_BOX x1 y1 x2 y2 <message>" per box and "DRC_COUNT n".
drc off
gds read $::env(ETRIX_GDS)
load $::env(ETRIX_CELL)
select top cell
drc style drc(full)
drc on
drc check
drc catchup
# internal units -> um (Magic rescales its grid when it reads the GDS);
# 'drc listall why' lists the errors under the box, which still holds the
# top cell
set um [cif scale out]
puts "DRC_SCALE $um"
set n 0
foreach {msg boxes} [drc listall why] {
    foreach b $boxes {
        incr n
        puts "DRC_BOX [lmap v $b {format %.3f [expr {$v * $um}]}] :: [string map {\n { }} $msg]"
    }
}
puts "DRC_COUNT $n"
quit -noprompt
