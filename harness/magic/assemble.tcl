# harness/magic/assemble.tcl -- helpers for the clamp scripts: build child
# cells in the same Magic process (by sourcing their own layout scripts),
# place them, and route their pins to metal3 buses.
#
# Scheme: children sit in a row with their bottoms at y = 0; one metal3 bus
# per clamp net runs below the row (a second row may hang below the buses;
# its columns climb to the buses on metal4).  Each child pin is brought out on
# metal2: a horizontal stub to a column in the gap beside the child (lower
# pins to the nearer columns, so stubs never cross another pin's column),
# then a metal2 drop to its bus with a via2.  Children's vss pins (on their
# p+ rings) drop straight down.  Metal2 crosses the children's metal1 rings
# without contact; metal3 is used only for the buses and inside det_rc's cap
# (which is never over a bus).

# build a child cell: source its layout script with ::etrix_embed set
proc build_child {unit top} {
    set ::etrix_embed 1
    set save [expr {[info exists ::env(ETRIX_TOP)] ? $::env(ETRIX_TOP) : ""}]
    set ::env(ETRIX_TOP) $top
    uplevel #0 [list source [file join $::env(ETRIX_ROOT) cells $unit layout.tcl]]
    set ::env(ETRIX_TOP) $save
    set ::etrix_embed 0
    load $top
    select top cell
    lassign [box values] a b c d
    set ::cbbox($top) [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$d/200.0}]]
}
# place child 'cell' with its bbox lower-left at x y; returns instance name
proc place_child {cell inst x y} {
    lassign $::cbbox($cell) bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]; set oy [expr {$y - $by1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $ox] [um $oy]
    identify $inst
    select clear
    set ::inst($inst) [list $cell $ox $oy]
    return $inst
}
# absolute pin box of an instance's pin
proc ipin {inst pin} {
    lassign $::inst($inst) cell ox oy
    lassign [dict get $::pins "$cell $pin"] x1 y1 x2 y2 type
    list [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}] $type
}
proc ibbox {inst} {
    lassign $::inst($inst) cell ox oy
    lassign $::cbbox($cell) x1 y1 x2 y2
    list [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}]
}
# Wire widths per net.  Every net but the trigger nets carries the 20 mA
# pulse (pad, rails, SCR cathodes, the blocking diode's tap): 1.0 um stubs
# and columns with via fields (2 x 2 cuts) and 1.2 um metal3 buses.  The
# first routing (0.5 um wires, single vias, 0.6 um buses) put ~10 ohm in
# each path, a few tenths of a volt at 20 mA (R+C probe before a33e3cf).
# The buses were 1.6 um until the blocking diode's tap took a bus of its
# own; at 1.2 um clamp_pad k = 3 keeps its height under the area row, and
# the post-layout ND pulse moved by less than 0.1 mV at every CI point.
# (That little: Magic's R+C extraction networks a net only where its RC
# delay passes extresist's tolerance, so a bus's own resistance is mostly
# lumped; noted on the unmet list's side of the report, not corrected
# here.)  The trigger nets carry the inverter's
# few mA: 0.5 um wires, 0.6 um buses.
proc netw {net} { expr {[string match *trig* $net] ? 0.5 : 1.0} }
proc busw {net} { expr {[string match *trig* $net] ? 0.6 : 1.2} }
set ::colgap 0.5
# buses: dict net -> y; drawn from xmin to xmax on metal3
proc draw_buses {buses xmin xmax} {
    dict for {net y} $buses { hwire metal3 $y $xmin $xmax [busw $net] }
}
# connect an instance's pins to buses.  conns: list of {pin net}.
# Pins on the child's left half use columns left of it, right half right.
proc connect_inst {inst conns buses} {
    lassign [ibbox $inst] bx1 by1 bx2 by2
    set left {}; set right {}
    set up 0
    foreach c $conns {
        lassign $c pin net
        lassign [ipin $inst $pin] x1 y1 x2 y2 type
        set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
        set by [dict get $buses $net]
        set w [netw $net]
        if {$by > $by2} { set up 1 }
        if {$pin eq "vss" && $by < $by1} {
            # on the p+ ring's lower-left corner, bus below: straight down
            vfield via1 $cx $cy $w
            vwire metal2 $cx $cy $by $w
            vfield via2 $cx $by $w
            continue
        }
        if {$cx < ($bx1+$bx2)/2.0} { lappend left [list $cy $cx $type $net] } else { lappend right [list $cy $cx $type $net] }
    }
    foreach side {left right} {
        # the pin nearest the buses takes the nearest column
        if {$up} { set lst [lsort -real -decreasing -index 0 [set $side]] } else { set lst [lsort -real -index 0 [set $side]] }
        set off 0.0
        foreach e $lst {
            lassign $e cy cx type net
            set w [netw $net]
            set d [expr {$off + $::colgap + $w/2.0}]
            set off [expr {$off + $::colgap + $w}]
            set col [expr {$side eq "left" ? $bx1 - $d : $bx2 + $d}]
            if {$type eq "metal1"} { vfield via1 $cx $cy $w }
            hwire metal2 $cy $cx $col $w
            set by [dict get $buses $net]
            if {!$up} {
                vwire metal2 $col $cy $by $w
                vfield via2 $col $by $w
            } else {
                # a row below the buses climbs on metal4, so its columns can
                # never touch the metal2 drops of the row above
                vfield via2 $col $cy $w
                vwire metal3 $col $cy [expr {$cy+0.7+$w/2.0}] $w
                vfield via3 $col [expr {$cy+0.7+$w/2.0}] $w
                vwire metal4 $col [expr {$cy+0.7+$w/2.0}] $by $w
                vfield via3 $col $by $w
            }
        }
    }
}
# room an instance needs for its columns on each side (um)
proc ncols {cell conns up} {
    lassign $::cbbox($cell) bx1 by1 bx2 by2
    set l 0.0; set r 0.0
    foreach c $conns {
        lassign $c pin net
        if {$pin eq "vss" && !$up} continue
        lassign [dict get $::pins "$cell $pin"] x1 y1 x2 y2
        set w [expr {[netw $net] + $::colgap}]
        if {($x1+$x2)/2.0 < ($bx1+$bx2)/2.0} { set l [expr {$l+$w}] } else { set r [expr {$r+$w}] }
    }
    list $l $r
}
# place a row of children left to right with room for their columns;
# row: list of {cell inst conns}; returns x after the last child.
# y0: the row's bottom (align bottom) or top (align top) edge.
proc place_row {row x0 buses {y0 0} {align bottom}} {
    set x $x0
    set up [expr {$align eq "top"}]
    foreach r $row {
        lassign $r cell inst conns
        lassign [ncols $cell $conns $up] l rr
        set x [expr {$x + $l + 1.0}]
        lassign $::cbbox($cell) bx1 by1 bx2 by2
        set y [expr {$align eq "top" ? $y0 - ($by2-$by1) : $y0}]
        place_child $cell $inst $x $y
        set x [expr {$x + ($bx2-$bx1) + $rr + 1.0}]
    }
    foreach r $row { lassign $r cell inst conns; connect_inst $inst $conns $buses }
    return $x
}

# ---- connections from the cell netlists ----------------------------------
# The clamp scripts take every instance's pin -> net map from the clamp's
# own netlist (cells/<clamp>/<clamp>.spice, {name} tokens filled from
# build/params.tcl), so the layout follows the netlist.
proc read_spice {file params} {
    set fh [open $file]; set t [read $fh]; close $fh
    # fill {name} tokens
    set out ""
    set pos 0
    foreach {m0 m1} [regexp -all -inline -indices {\{([A-Za-z_][A-Za-z0-9_]*)\}} $t] {
        set name [string range $t {*}$m1]
        if {![dict exists $params $name]} { error "$file: parameter '$name' has no value" }
        append out [string range $t $pos [expr {[lindex $m0 0]-1}]] [dict get $params $name]
        set pos [expr {[lindex $m0 1]+1}]
    }
    append out [string range $t $pos end]
    # join continuation lines, drop comments
    set lines {}
    foreach l [split $out \n] {
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else { lappend lines $l }
    }
    # subckt name -> {pins {instance lines}}
    set sub [dict create]
    set cur ""
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> n rest]} {
            set cur $n
            dict set sub $cur [list [lmap w $rest {expr {[string match *=* $w] ? [continue] : $w}}] {}]
        } elseif {[regexp -nocase {^\.ends} $l]} {
            set cur ""
        } elseif {$cur ne "" && [regexp -nocase {^X} $l]} {
            lassign [dict get $sub $cur] pins insts
            lappend insts $l
            dict set sub $cur [list $pins $insts]
        }
    }
    return $sub
}
# instances of subckt 'top' as dict inst -> {model {pin net ...}} (their
# sizes: netlist_devices, harness/magic/sizes.tcl)
# ('lib' holds the children's pin lists; a model not in lib is a device,
# its nets returned in order as pins 1 2 ...)
proc instance_conns {top sub lib} {
    set res [dict create]
    foreach l [lindex [dict get $sub $top] 1] {
        set w [lmap x $l {expr {[string match *=* $x] ? [continue] : $x}}]
        set inst [lindex $w 0]
        set model [lindex $w end]
        set nets [lrange $w 1 end-1]
        if {[dict exists $lib $model]} {
            set pins [lindex [dict get $lib $model] 0]
            if {[llength $pins] != [llength $nets]} { error "$inst: [llength $nets] nets for $model with pins $pins" }
        } else {
            set pins {}
            for {set i 1} {$i <= [llength $nets]} {incr i} { lappend pins $i }
        }
        set c {}
        foreach p $pins n $nets { lappend c $p $n }
        dict set res $inst [list $model $c]
    }
    return $res
}

# helper cells for a clamp's own diodes (generator device + closed p+ ring)
# A pad diode in its own helper cell: Magic's generator diode of nx stripes
# w x l (nx = 1: one device; nx > 1: an nx array that shares the tap
# columns between stripes, doverlap 1), its tap ring strapped in metal1
# with mcon rows, the anode(s) lifted by via1 fields, metal2 pins a / c, and
# the cell's own closed p+ tap ring (vss).  Stripe pitch w + 0.85: the
# generator's tap-contact centre sits 0.425 um outside each stripe.
proc diode_cell {name dev w l {nx 1}} {
    newtop $name
    if {$nx > 1} {
        if {$dev ne "sky130_fd_pr__diode_pd2nw_05v5"} { error "$name: stripes only for the pd2nw diode" }
        gen_at $dev d 0 0 w $w l $l nx $nx doverlap 1
    } else {
        gen_at $dev d 0 0 w $w l $l
    }
    set pitch [expr {$w + 0.85}]
    set hx [expr {(($nx-1)*$pitch + $w)/2.0}]   ;# half-size of the stripe field
    set hy [expr {$l/2.0}]
    set ay [expr {$hy - 0.6}]
    set pw 3.0                      ;# pin straps: 3 um tall metal2 (20 mA path)
    set ex [expr {$hx + 1.38 + 1.5}]
    set ey [expr {$hy + 1.38 + 1.5}]
    # via1 field over each stripe's contact (the anode of pd2nw, the
    # cathode of pw2nd)
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {-$hx + $w/2.0 + $i*$pitch}]
        set ax [expr {$w/2.0 - 0.6}]
        via1_area [expr {$xc-$ax}] [expr {-$ay}] [expr {$xc+$ax}] $ay
    }
    if {$nx > 1} { R metal2 [expr {-$hx + 0.6}] [expr {-$ay}] [expr {$hx - 0.6}] $ay }
    # tap ring of the generator: metal1 strap with mcon rows on every side
    set Y [expr {$hy + 0.425}]
    gen_ring_strap 0 0 [list [expr {$hx + 0.425}] $Y] [list [expr {$hx + 0.03}] [expr {$hy + 0.03}]]
    # the shared tap columns between stripes, strapped the same way
    for {set i 1} {$i < $nx} {incr i} {
        set xt [expr {-$hx + $i*$pitch - 0.425}]
        R metal1 [expr {$xt-0.145}] [expr {-$Y}] [expr {$xt+0.145}] $Y
        R mcon [expr {$xt-0.085}] [expr {-$hy-0.03}] [expr {$xt+0.085}] [expr {$hy+0.03}]
    }
    if {$dev eq "sky130_fd_pr__diode_pd2nw_05v5"} {
        # anode = p+ stripes; cathode = the n+ ring and columns, with a
        # metal1 plate left of the ring (over the outer p+ ring's li, no
        # contact there) and a via1 field up to metal2
        set c2 [expr {-$hx - 0.28}]; set c1 [expr {-$hx - 1.9}]
        R metal1 $c1 [expr {-$ay}] $c2 $ay
        via1_area $c1 [expr {-$ay}] [expr {$c2-0.1}] $ay
        R metal2 [expr {-$ex}] [expr {-$pw/2}] [expr {$c2-0.1}] [expr {$pw/2}]
        pin c metal2 [expr {-$ex}] [expr {-$pw/2}] [expr {-$ex+0.5}] [expr {$pw/2}]
        R metal2 0 [expr {-$pw/2}] $ex [expr {$pw/2}]
        pin a metal2 [expr {$ex-0.5}] [expr {-$pw/2}] $ex [expr {$pw/2}]
    } else {
        # pw2nd: cathode = n+ centre; anode = substrate: the generator's p+
        # ring strapped in metal1 and joined by metal1 bars (top and bottom)
        # to the cell's own p+ tap ring (vss)
        R metal1 [expr {-$hx}] [expr {-$ey}] $hx [expr {-$hy-0.28}]
        R metal1 [expr {-$hx}] [expr {$hy+0.28}] $hx $ey
        R metal2 [expr {-$ex}] [expr {-$pw/2}] 0 [expr {$pw/2}]
        pin c metal2 [expr {-$ex}] [expr {-$pw/2}] [expr {-$ex+0.5}] [expr {$pw/2}]
    }
    tapring psubdiff psubdiffcont [expr {-$ex-0.5}] [expr {-$ey-0.5}] [expr {$ex+0.5}] [expr {$ey+0.5}] 0.5
    pin vss metal1 [expr {-$ex-0.5}] [expr {-$ey-0.5}] [expr {-$ex}] [expr {-$ey}]
    select top cell
    lassign [box values] a b c d
    set ::cbbox($name) [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$d/200.0}]]
}

# Build clamp 'clamp' from its netlist.  rows: list of {align instances}
# (first row above the buses, bottom-aligned; second row below, top-aligned).
# The substrate net is 'vss' (every child's p+ ring pin).
proc clamp_build {clamp rows} {
    set P [etrix_params]
    set root $::env(ETRIX_ROOT)
    set lib [dict create]
    foreach f [glob [file join $root cells * *.spice]] { set lib [dict merge $lib [read_spice $f $P]] }
    if {![dict exists $lib $clamp]} { error "$clamp: no .subckt $clamp in cells/*/*.spice" }
    set ports [lindex [dict get $lib $clamp] 0]
    set insts [instance_conns $clamp $lib $lib]
    # the clamp's own devices (its pad diodes) with their sizes evaluated
    # (harness/magic/sizes.tcl)
    set cdevs [netlist_devices [file join $root cells $clamp $clamp.spice] $clamp $P]
    # net use count
    set use [dict create]
    dict for {i mc} $insts { foreach {p n} [lindex $mc 1] { dict incr use $n } }
    # children and helper cells
    set built {}
    set conns [dict create]
    dict for {i mc} $insts {
        lassign $mc model pc
        set c {}
        switch -glob -- $model {
            sky130_fd_pr__diode_pw2nd_05v5 - sky130_fd_pr__diode_pd2nw_05v5 {
                if {[string match *pw2nd* $model]} {
                    # NS diode: one square of side perim/4 (the netlist's
                    # area_dio / perim_dio)
                    set A [dev_size $cdevs $i area]; set PE [dev_size $cdevs $i perim]
                    set S [expr {$PE/4.0}]
                    if {abs($S*$S - $A) > 0.01} { error "$clamp: $i area $A / perim $PE not a square" }
                    set dims [list $S $S 1]
                } else {
                    # a p+/n-well diode in stripes, by its area: the PD pad
                    # diode (nstr_pd stripes w_pd x l_pd: area_pd, perim_pd)
                    # or clamp_pad's blocking diode (nstr_blk x w_blk x
                    # l_blk: area_blk, perim_blk); any other area is an error
                    set a [dev_size $cdevs $i area]
                    set kind ""
                    foreach {kd sfx} {pd dpd blk dblk} {
                        if {[dict exists $P area_$kd] && abs($a - [dict get $P area_$kd]) < 0.01} { set kind $kd; set hsfx $sfx; break }
                    }
                    if {$kind eq ""} { error "$i: $model of area $a is neither area_pd nor area_blk" }
                    set dims [list [dict get $P w_$kind] [dict get $P l_$kind] [dict get $P nstr_$kind]]
                    lassign $dims w l n
                    if {abs($n*$w*$l - $a) > 0.01} { error "$clamp: stripes $n x $w x $l do not give area_$kind $a" }
                    if {abs($n*2.0*($w+$l) - [dev_size $cdevs $i perim]) > 0.01} { error "$i: stripes $n x $w x $l do not give its perimeter [dev_size $cdevs $i perim]" }
                }
                set cell [expr {[string match *pw2nd* $model] ? "${clamp}_dns" : "${clamp}_$hsfx"}]
                if {$cell ni $built} { diode_cell $cell $model {*}$dims; lappend built $cell }
                lassign [dict values $pc] na nc
                if {[string match *pw2nd* $model]} {
                    if {$na ne "vss"} { error "$i: pw2nd anode on '$na', the layout puts it on the substrate (vss)" }
                    set c [list [list c $nc] [list vss vss]]
                } else {
                    set c [list [list a $na] [list c $nc] [list vss vss]]
                }
            }
            default {
                set unit [switch -glob -- $model { scr_p {set _ scr_p} scr_pv {set _ scr_pv} scr_n {set _ scr_n} dstring_k* {set _ dstring} det_rc_* {set _ det_rc} default {error "$clamp: no layout for $model"}}]
                if {$model ni $built} { build_child $unit $model; lappend built $model }
                set cell $model
                foreach {p n} $pc {
                    if {[dict get $use $n] < 2 && $n ni $ports} continue   ;# internal single-use node (e.g. nw_p)
                    lappend c [list $p $n]
                }
            }
        }
        dict set conns $i [list $cell $c]
    }
    newtop $clamp
    # buses: ports, then internal nets used twice or more
    set nets $ports
    dict for {n k} $use { if {$k >= 2 && $n ni $nets} { lappend nets $n } }
    set buses [dict create]
    set y -1.4
    foreach n $nets {
        set y [expr {$y - [busw $n]/2.0}]
        dict set buses $n $y
        set y [expr {$y - [busw $n]/2.0 - 0.6}]
    }
    set xend 0
    set r 0
    foreach row $rows {
        lassign $row align names
        set lst {}
        foreach i $names {
            if {![dict exists $conns $i]} { error "$clamp: row names $i, the netlist has no such instance" }
            lassign [dict get $conns $i] cell c
            lappend lst [list $cell $i $c]
            dict unset conns $i
        }
        set y0 [expr {$align eq "bottom" ? 0 : $y}]
        set xend [expr {max($xend, [place_row $lst 0 $buses $y0 $align])}]
    }
    if {[dict size $conns]} { error "$clamp: instances [dict keys $conns] not placed in any row" }
    draw_buses $buses -1.0 $xend
    foreach n $ports { set by [dict get $buses $n]; set h [expr {[busw $n]/2.0}]; pin $n metal3 -1.0 [expr {$by-$h}] -0.4 [expr {$by+$h}] }
}
