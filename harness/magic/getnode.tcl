# harness/magic/getnode.tcl -- the node name Magic gives the well under each
# of a list of points (sourced inside the Magic process of
# harness/magic/extract_gds.tcl, after 'extract all' on the flattened
# read-back cell ${cell}_flat, which must be the loaded cell):
#
#   source getnode.tcl
#   etrix_getnodes points.txt nodes.txt ?layers?
#
# points.txt: one point a line, 'id x_um y_um' (harness/klayout/wells.py
# writes them in its TSV: columns id, x_um, y_um); blank lines and lines
# starting with '#' are skipped, any other line is an error.
# nodes.txt: one line per point, 'id nodename', in the order of the points.
# For each point the box is set to one internal unit (5 nm at the read-back's
# magscale 1 2) at the point, the paint of 'layers' (default: the n-well
# types nwell and pnp, i.e. nbase) under it is selected and Magic's getnode
# names its node.  A point with no such paint, or whose selection gives no
# name, is written 'id -'; one whose selection gives more than one name is
# written 'id -' too (a point must name one node); the caller fails on '-'.
# Returns the number of '-' lines.  Coordinates are given to Magic with the
# 'um' suffix ('box position', 'box size'; the size 1 internal unit, '1i'),
# so they do not depend on the snap setting or the magscale;
# the proc checks the box Magic set against the point (to one internal unit)
# and raises an error if they differ.
proc etrix_getnodes {pts out {layers nwell,pnp}} {
    set ch [open $pts r]
    set lines [split [read $ch] \n]
    close $ch
    # internal units per um: from a box set in um
    box position 0um 0um
    box size 1um 1um
    set upu [lindex [box values] 2]
    if {$upu <= 0} { error "etrix_getnodes: cannot find Magic's units per um" }
    set res {}
    set bad 0
    set n 0
    foreach ln $lines {
        incr n
        set ln [string trim $ln]
        if {$ln eq "" || [string index $ln 0] eq "#"} continue
        if {[llength $ln] != 3 || ![string is double -strict [lindex $ln 1]] || ![string is double -strict [lindex $ln 2]]} {
            error "etrix_getnodes: $pts:$n: not 'id x_um y_um': $ln"
        }
        lassign $ln id x y
        set ix [expr {round($x * $upu)}]
        set iy [expr {round($y * $upu)}]
        box position ${x}um ${y}um
        box size 1i 1i
        lassign [box values] bx by bx2 by2
        if {abs($bx - $ix) > 1 || abs($by - $iy) > 1 || $bx2 - $bx < 1 || $by2 - $by < 1} {
            error "etrix_getnodes: box at ($x $y) um came out as [box values] (internal units, $upu per um)"
        }
        select clear
        select area $layers
        set names {}
        foreach nm [getnode] {
            if {$nm ne "" && [lsearch -exact $names $nm] < 0} { lappend names $nm }
        }
        select clear
        if {[llength $names] == 1} {
            lappend res "$id [lindex $names 0]"
        } else {
            lappend res "$id -"
            incr bad
            puts "GETNODE_MISS $id ($x $y um): [expr {[llength $names] ? "several nodes: $names" : "no node"}]"
        }
    }
    set ch [open $out w]
    foreach r $res { puts $ch $r }
    close $ch
    puts "GETNODE_DONE [llength $res] point(s), $bad without one node"
    return $bad
}
