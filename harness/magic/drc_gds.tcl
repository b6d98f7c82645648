# harness/magic/drc_gds.tcl -- fresh Magic: full DRC of the GDS read-back
# (a separate process from extraction: DRC before extract in one process
# dropped devices from generated cells).  Prints "DRC_COUNT n" and the rules;
# with ETRIX_DRC_BOXES set, every error box in um as well ("DRC_BOX x1 y1
# x2 y2 :: <message>": harness/rule_credit.tcl maps each box to the rule
# case it lies in); with ETRIX_RBGDS set, then writes the read-back to that
# GDS file.
drc off
gds read $::env(ETRIX_GDS)
load $::env(ETRIX_CELL)
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n 0
set why [drc listall why]
foreach {msg boxes} $why {
    incr n [llength $boxes]
    puts "DRC_RULE [llength $boxes] $msg :: [lrange $boxes 0 3]"
}
puts "DRC_COUNT $n"
if {[info exists ::env(ETRIX_DRC_BOXES)] && $::env(ETRIX_DRC_BOXES) ne ""} {
    # internal units -> um (Magic rescales its grid when it reads the GDS)
    set um [cif scale out]
    puts "DRC_SCALE $um"
    foreach {msg boxes} $why {
        foreach b $boxes { puts "DRC_BOX [lmap v $b {format %.3f [expr {$v * $um}]}] :: [string map {\n { }} $msg]" }
    }
}
# the read-back written out again (ETRIX_RBGDS): harness/klayout/readback.py
# compares it with the GDS layer by layer, so that a shape Magic's read
# drops (tap without implant, a licon on field oxide) fails the cell
if {[info exists ::env(ETRIX_RBGDS)] && $::env(ETRIX_RBGDS) ne ""} {
    gds write $::env(ETRIX_RBGDS)
    puts "RBGDS_WRITTEN"
}
quit -noprompt
