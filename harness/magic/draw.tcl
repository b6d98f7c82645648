# harness/magic/draw.tcl -- small painting helpers for the cell layout
# scripts (sourced inside Magic).  All coordinates are in microns.
# The layout scripts get their inputs from the environment, set by
# harness/signoff.tcl:
#   ETRIX_ROOT   repository root (build/params.tcl is read from there)
#   ETRIX_OUT    output folder for this cell (.mag and .gds written there)

# microns -> Magic internal units (5 nm; newtop sets 'snap internal').
# Rounded explicitly: "17.05um" was truncated to 3409 units once, which
# left a 0.255 um via1 that wrote no cut to GDS.
proc um {v} { return [expr {round($v*200.0)}] }
proc R {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}
proc E {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $type
}
# rectangular ring, outer box x1 y1 x2 y2, width w; 'skip' names sides
# (l r b t) not to paint (gen_ring_strap: a side another net crosses).
proc ring {type x1 y1 x2 y2 w {skip {}}} {
    if {"b" ni $skip} { R $type $x1 $y1 $x2 [expr {$y1+$w}] }
    if {"t" ni $skip} { R $type $x1 [expr {$y2-$w}] $x2 $y2 }
    if {"l" ni $skip} { R $type $x1 $y1 [expr {$x1+$w}] $y2 }
    if {"r" ni $skip} { R $type [expr {$x2-$w}] $y1 $x2 $y2 }
}
# A tap ring (diff + contacts + li + mcon + metal1), width w (>= 0.5).
#   diff psubdiff|nsubdiff, cont psubdiffcont|nsubdiffcont
proc tapring {diff cont x1 y1 x2 y2 w} {
    set c [expr {($w-0.17)/2.0}]
    ring $diff $x1 $y1 $x2 $y2 $w
    ring locali $x1 $y1 $x2 $y2 $w
    ring metal1 $x1 $y1 $x2 $y2 $w
    ring $cont [expr {$x1+$c}] [expr {$y1+$c}] [expr {$x2-$c}] [expr {$y2-$c}] 0.17
    ring mcon  [expr {$x1+$c}] [expr {$y1+$c}] [expr {$x2-$c}] [expr {$y2-$c}] 0.17
}
# A straight tap strip (diff + contact + li + mcon + m1), box x1 y1 x2 y2.
proc tapstrip {diff cont x1 y1 x2 y2} {
    R $diff $x1 $y1 $x2 $y2
    R locali $x1 $y1 $x2 $y2
    R metal1 $x1 $y1 $x2 $y2
    set w [expr {min($x2-$x1,$y2-$y1)}]
    set c [expr {($w-0.17)/2.0}]
    R $cont [expr {$x1+$c}] [expr {$y1+$c}] [expr {$x2-$c}] [expr {$y2-$c}]
    R mcon  [expr {$x1+$c}] [expr {$y1+$c}] [expr {$x2-$c}] [expr {$y2-$c}]
}
# via1 square (0.26 with m1/m2 enclosure) centred at x y
proc via1 {x y} {
    R metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 0.28 cut, metal2/metal3 pads 0.5
proc via2 {x y} {
    R metal2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# vertical / horizontal wire of width w on a layer
proc vwire {type x y1 y2 {w 0.5}} { R $type [expr {$x-$w/2.0}] [expr {min($y1,$y2)}] [expr {$x+$w/2.0}] [expr {max($y1,$y2)}] }
proc hwire {type y x1 x2 {w 0.5}} { R $type [expr {min($x1,$x2)}] [expr {$y-$w/2.0}] [expr {max($x1,$x2)}] [expr {$y+$w/2.0}] }
# pin: a port label on 'type' over box
# (pins are also recorded in ::pins, key "cell pin" -> {x1 y1 x2 y2 type},
# for the clamp scripts that instance the cells)
set ::pin_index 0
# The port index of a pin is its position in the cell's port order of
# spec/ports.tcl (the one place every positional instance reads; Magic
# writes a cell's ports in index order, and ports_check in harness/lib.tcl
# holds the read-back's order against it).  A pin of a cell that has no
# order there is numbered after them in drawing order.
proc port_index {cell name} {
    if {![info exists ::etrix_ports]} {
        set ::etrix_ports [apply {{f} { source $f; return $ports }} [file join $::env(ETRIX_ROOT) spec ports.tcl]]
    }
    if {[dict exists $::etrix_ports $cell]} {
        set i [lsearch -exact [dict get $::etrix_ports $cell] $name]
        if {$i < 0} { error "pin '$name' of $cell is not in its port order in spec/ports.tcl" }
        return [expr {$i + 1}]
    }
    return [expr {100 + [incr ::pin_index]}]
}
proc pin {name type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $type
    port make [port_index $::curtop $name]
    dict set ::pins "$::curtop $name" [list $x1 $y1 $x2 $y2 $type]
}
# design parameters from build/params.tcl (a Tcl dict file)
# ETRIX_K (0..3) overrides k (and the string split of harness/kstring.tcl
# that follows from it): harness/signoff.tcl draws the clamp variants so.
source [file join $::env(ETRIX_ROOT) harness kstring.tcl]
proc etrix_params {} {
    set f [file join $::env(ETRIX_ROOT) build params.tcl]
    set fh [open $f]; set d [read $fh]; close $fh
    if {[info exists ::env(ETRIX_K)] && $::env(ETRIX_K) ne ""} { set d [dict merge $d [kstring $d $::env(ETRIX_K)]] }
    return $d
}
# place a generated device (Magic's sky130 generator) with its lower-left
# bounding-box corner at x y; returns {x1 y1 x2 y2} of the instance.
proc place_gen {dev inst params x y} {
    set save [box values]
    set cellname [magic::gencell sky130::$dev $inst $params]
    return $cellname
}
# fresh top cell
proc newtop {name} {
    drc off
    snap internal
    load $name -silent
    box values 0 0 0 0
    set ::curtop $name
    set ::pin_index 0
}
# End of a cell script: write it, unless the script was sourced by a clamp
# script to build a child cell in the same Magic process (::etrix_embed).
proc finish {name} {
    if {[info exists ::etrix_embed] && $::etrix_embed} return
    select top cell
    puts "BBOX [box values]"
    savetop $name
    quit -noprompt
}
proc savetop {name} {
    set out $::env(ETRIX_OUT)
    set here [pwd]
    cd $out
    select top cell
    # a cell Magic read from elsewhere (the kit's fixed BJT layouts that
    # the device generators place, from $PDK_ROOT) is never written back:
    # 'writeall force' would rewrite it there.  Its GDS is copied from the
    # kit's GDS.
    foreach c [cellname list allcells] {
        set fp [cellname list filepath $c]
        if {$fp eq "default" || [file pathtype $fp] ne "absolute"} continue
        if {[string first "[file normalize $out]/" "[file normalize $fp]/"] != 0} { cellname writeable $c false }
    }
    writeall force
    gds write $name
    cd $here
}

# Place Magic's generator device 'dev' as instance 'inst' centred at cx cy
# (the sky130 generators draw their cells symmetric about the origin).
proc gen_at {dev inst cx cy args} {
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    magic::gencell sky130::$dev $inst {*}$args
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    set w [expr {($bx2-$bx1)/200.0}]; set h [expr {($by2-$by1)/200.0}]
    move to [um [expr {$cx-$w/2.0}]] [um [expr {$cy-$h/2.0}]]
    select clear
}
# Place Magic's generator device 'dev' (a fixed-layout BJT) as instance
# 'inst' with its lower-left corner at x y, as an nx x ny array at the
# kit's own pitch.  The kit's fixed cell is read from the PDK (savetop
# never writes it back).
proc place_fixed {dev inst x y nx ny} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$dev $inst nx $nx ny $ny
    set cell [instance list celldef $inst]
    select cell $inst
    lassign [box values] bx1 by1
    if {$bx1 != [um $x] || $by1 != [um $y]} { move to [um $x] [um $y] }
    select clear
    return $cell
}
# via stack metal1 -> metal3, square field of side w centred at x y
proc stack13 {x y w} { vfield via1 $x $y $w; vfield via2 $x $y $w }

# Route drops to metal1 trunks: drops = list of {x y net start} where start
# is m1 (via1 at x y) or m2 (metal2 already there).  trunks = dict net -> y.
proc route_drops {drops trunks xmin xmax {tw 0.5}} {
    dict for {net ty} $trunks { hwire metal1 $ty $xmin $xmax $tw }
    foreach v $drops {
        lassign $v x y net start
        set ty [dict get $trunks $net]
        if {$start eq "m1"} { via1 $x $y }
        via1 $x $ty
        vwire metal2 $x $y $ty 0.5
    }
}
# via3 0.32 cut, metal3/metal4 pads 0.52
proc via3 {x y} {
    R metal3 [expr {$x-0.26}] [expr {$y-0.26}] [expr {$x+0.26}] [expr {$y+0.26}]
    R metal4 [expr {$x-0.26}] [expr {$y-0.26}] [expr {$x+0.26}] [expr {$y+0.26}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Contact areas: a contact layer painted over a rectangle; Magic writes an
# array of cuts with the rule borders on GDS output.  Used wherever ESD
# current (20 mA and up) crosses layers: one 0.26 um via1 is ~4.5 ohm
# (90 mV at 20 mA), an array of n cuts is 1/n of that.
proc via1_area {x1 y1 x2 y2} {
    R metal1 $x1 $y1 $x2 $y2
    R metal2 $x1 $y1 $x2 $y2
    # the cut field is shrunk to a whole number of cuts (0.15 um on a
    # 0.32 um pitch) plus a 0.09 um border, centred: Magic spreads the
    # leftover of a free-size field over both sides, and a 3.8 um field
    # (5 x 5 um pad diode) left 0.065 um, below the 0.085 um met2.5 overlap
    lassign [cut_fit $x1 $x2] cx1 cx2
    lassign [cut_fit $y1 $y2] cy1 cy2
    R via1 $cx1 $cy1 $cx2 $cy2
}
proc cut_fit {a b} {
    set w [expr {$b - $a}]
    set n [expr {int(floor(($w - 0.18 + 0.17) / 0.32 + 1e-9))}]
    if {$n < 1} { return [list $a $b] }
    set wf [expr {$n*0.32 - 0.17 + 0.18}]
    set m [expr {($a + $b)/2.0}]
    # on the 5 nm grid, never wider than asked
    set h [expr {floor($wf/2.0*200.0 + 1e-6)/200.0}]
    list [expr {$m - $h}] [expr {$m + $h}]
}
# square contact field (kind via1, via2, via3) of side w centred at x y
proc vfield {kind x y w} {
    set h [expr {$w/2.0}]
    ${kind}_area [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc via2_area {x1 y1 x2 y2} {
    R metal2 $x1 $y1 $x2 $y2
    R metal3 $x1 $y1 $x2 $y2
    R via2 $x1 $y1 $x2 $y2
}
proc via3_area {x1 y1 x2 y2} {
    R metal3 $x1 $y1 $x2 $y2
    R metal4 $x1 $y1 $x2 $y2
    R via3 $x1 $y1 $x2 $y2
}
# Metal1 strap over the 0.17 um tap ring of a Magic-generated diode
# (diode_pd2nw's n+ cathode ring, diode_pw2nd's p+ anode ring, pd2nw's
# outer p+ ring).  The generator contacts that ring only in li (0.17 um
# wide, 12.8 ohm/sq: ~75 ohm per um of ring); the R+C extraction showed
# 0.9 V across one string diode's cathode ring at a few mA.  The strap puts
# an mcon row along each straight side (li under it already) and a closed
# metal1 ring 0.29 um wide (0.06 um mcon enclosure) over it.
#   cx cy  device centre;  d  distance from the centre to the ring's
#   centre line;  run  half length of the contact row on each side;
#   skip   sides (l r b t) to leave without metal (another net crosses).
#   d and run may be pairs {x y} for a rectangular ring (the striped pad
#   diode); a single value serves a square one.
proc gen_ring_strap {cx cy d run {skip {}}} {
    set h 0.145
    lassign [concat $d $d] dx dy
    lassign [concat $run $run] rx ry
    ring metal1 [expr {$cx-$dx-$h}] [expr {$cy-$dy-$h}] [expr {$cx+$dx+$h}] [expr {$cy+$dy+$h}] 0.29 $skip
    foreach s {b t l r} {
        if {$s in $skip} continue
        switch $s {
            b { R mcon [expr {$cx-$rx}] [expr {$cy-$dy-0.085}] [expr {$cx+$rx}] [expr {$cy-$dy+0.085}] }
            t { R mcon [expr {$cx-$rx}] [expr {$cy+$dy-0.085}] [expr {$cx+$rx}] [expr {$cy+$dy+0.085}] }
            l { R mcon [expr {$cx-$dx-0.085}] [expr {$cy-$ry}] [expr {$cx-$dx+0.085}] [expr {$cy+$ry}] }
            r { R mcon [expr {$cx+$dx-0.085}] [expr {$cy-$ry}] [expr {$cx+$dx+0.085}] [expr {$cy+$ry}] }
        }
    }
}
# Device sizes: from the cell's own netlist, evaluated once (harness/magic/
# sizes.tcl); a layout script never reads a size from a netlist line itself
source [file join $::env(ETRIX_ROOT) harness magic sizes.tcl]
proc cell_devices {unit top} {
    netlist_devices [file join $::env(ETRIX_ROOT) cells $unit $unit.spice] $top [etrix_params]
}
