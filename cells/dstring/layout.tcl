# cells/dstring/layout.tcl -- layout of dstring_k0 .. dstring_k3 (one
# script; ETRIX_TOP names the variant, set by harness/signoff.tcl).
#
# Devices and how each is drawn:
#   Xd1..Xd3  diode_pd2nw_05v5, area / perim of the netlist (area_d /
#             perim_d; a square of side perim/4, checked against area): Magic's sky130 generator
#             (magic::gencell, w = l = side), each in its own n-well with
#             the generator's n+ cathode ring and p+ substrate ring.
#   Rshort    (k = 0 only) res_generic_m1 w = 2, l = 0.5 (the netlist's): a
#             painted metal1 strip w wide with the rm1 (MET1RES) marker
#             over l of its length.
# Every size (area, perim, w, l) comes from cells/dstring/dstring.spice
# evaluated over build/params.tcl (cell_devices, harness/magic/sizes.tcl).
# Wiring (sized for the 20 mA ESD pulse, from the R+C probe of a33e3cf):
#   each cathode n+ ring gets a closed metal1 strap with an mcon row on every
#   side (gen_ring_strap; the generator contacts it in 0.17 um li only, which
#   put 0.9 V across one diode's ring), a metal1 plate right of the ring and
#   a via1 field up to a metal2 plate that runs onto the next diode's anode,
#   where a via1 field covers the generator's anode contact.  The pins are
#   3 um tall metal2 straps.  The kit diode has no series resistance: what
#   remains (well, contacts, metal) the extraction sees.
# Diode pitch side + 3.26 um: the generators' p+ rings 0.5 um apart (rule
#   0.27), n-well to n-well 1.52 um (rule 1.27).
# Substrate: closed p+ tap ring (psubdiff, 0.5 um, licon/li/mcon/metal1)
#   1.5 um outside the diodes, tied to pin vss (the netlist's substrate pin;
#   each p+/n-well diode is also a vertical pnp to it).
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
set top $::env(ETRIX_TOP)
if {![regexp {^dstring_k([0-3])$} $top -> k]} { error "dstring: unknown top cell '$top'" }
# the devices and their sizes: the netlist's .subckt of this variant,
# evaluated over build/params.tcl (cell_devices, harness/magic/sizes.tcl)
set devs [cell_devices dstring $top]
if {$k == 0} {
    if {[dict keys $devs] ne "Rshort" || [dev_model $devs Rshort] ne "sky130_fd_pr__res_generic_m1"} { error "dstring: $top's netlist holds [dict keys $devs]; the layout draws one res_generic_m1 Rshort" }
    set rw [dev_size $devs Rshort w]; set rl [dev_size $devs Rshort l]
    # the strip is 6 um long with a 1 um pin at each end
    if {$rl > 3.0} { error "dstring: Rshort l=$rl; the 6 um strip holds a marker of up to 3 um" }
} else {
    set names {}
    for {set i 1} {$i <= $k} {incr i} { lappend names Xd$i }
    if {[lsort [dict keys $devs]] ne [lsort $names]} { error "dstring: $top's netlist holds [dict keys $devs]; the layout draws $names" }
    set area [dev_size $devs Xd1 area]; set perim [dev_size $devs Xd1 perim]
    foreach d $names {
        if {[dev_model $devs $d] ne "sky130_fd_pr__diode_pd2nw_05v5"} { error "dstring: $d is [dev_model $devs $d]; the layout draws diode_pd2nw_05v5" }
        if {[dev_size $devs $d area] != $area || [dev_size $devs $d perim] != $perim} { error "dstring: $d area/perim [dev_size $devs $d area]/[dev_size $devs $d perim] differ from Xd1's $area/$perim; the layout draws one size" }
    }
    set side [expr {$perim/4.0}]
    if {abs($side*$side - $area) > 0.01} { error "dstring: area $area and perim $perim are not a square; the script draws squares" }
}
newtop $top
if {$k == 0} {
    # metal short with the res_generic_m1 marker: rw wide, the marker rl
    # long in the strip's middle
    set hw [expr {$rw/2.0}]
    R metal1 0 -$hw 6.0 $hw
    R rmetal1 [expr {3.0 - $rl/2.0}] -$hw [expr {3.0 + $rl/2.0}] $hw
    pin a metal1 0 -$hw 1.0 $hw
    pin c metal1 5.0 -$hw 6.0 $hw
    set bb [list 0 -$hw 6.0 $hw]
} else {
    set half [expr {$side/2.0 + 1.38}]   ;# generator extent (p-well) beyond the anode
    # pitch: the generators' outer p+ rings 0.5 um apart (rule 0.27); the
    # n-wells are then 1.52 um apart (rule 1.27)
    set pitch [expr {2*$half + 0.5}]
    # pad rows of the pins: a metal2 strap 'pw' tall (ESD current path)
    set pw 3.0
    set an [expr {$side/2.0 - 0.6}]     ;# via1 field over an anode (its metal1 is +-side/2)
    for {set i 0} {$i < $k} {incr i} {
        set x [expr {$i*$pitch}]
        box values [um $x] 0um [um $x] 0um
        magic::gencell sky130::sky130_fd_pr__diode_pd2nw_05v5 d[expr {$i+1}] w $side l $side
        select cell d[expr {$i+1}]
        lassign [box values] bx1 by1 bx2 by2
        move to [um [expr {$x - ($bx2-$bx1)/400.0}]] [um [expr {0 - ($by2-$by1)/400.0}]]
        select clear
        # cathode: metal1 strap over the generator's n+ ring (gen_ring_strap)
        gen_ring_strap $x 0 [expr {$side/2.0 + 0.425}] [expr {$side/2.0 + 0.03}]
        # anode: via1 field over the generator's full anode contact
        via1_area [expr {$x-$an}] [expr {-$an}] [expr {$x+$an}] $an
        # cathode plate right of the ring (over the generator's outer p+
        # ring, which has li only there: no contact), via1 field up to metal2
        set c1 [expr {$x + $side/2.0 + 0.28}]
        set c2 [expr {$x + $side/2.0 + 1.9}]
        R metal1 $c1 [expr {-$an}] $c2 $an
        via1_area [expr {$c1+0.1}] [expr {-$an}] $c2 $an
        if {$i > 0} {
            # previous cathode plate -> this anode: one metal2 plate
            R metal2 [expr {$x - $pitch + $side/2.0 + 0.38}] [expr {-$an}] [expr {$x+$an}] $an
        }
    }
    set xl [expr {-$half - 1.0}]
    set xr [expr {($k-1)*$pitch + $half + 1.0}]
    R metal2 $xl [expr {-$pw/2}] 0 [expr {$pw/2}]
    set xc [expr {($k-1)*$pitch + $side/2.0 + 1.0}]
    R metal2 $xc [expr {-$pw/2}] $xr [expr {$pw/2}]
    pin a metal2 $xl [expr {-$pw/2}] [expr {$xl+0.5}] [expr {$pw/2}]
    pin c metal2 [expr {$xr-0.5}] [expr {-$pw/2}] $xr [expr {$pw/2}]
    set bb [list $xl [expr {-$half}] $xr $half]
}
lassign $bb x1 y1 x2 y2
set g 1.5; set w 0.5
set x1 [expr {$x1-$g-$w}]; set y1 [expr {$y1-$g-$w}]; set x2 [expr {$x2+$g+$w}]; set y2 [expr {$y2+$g+$w}]
tapring psubdiff psubdiffcont $x1 $y1 $x2 $y2 $w
pin vss metal1 $x1 $y1 [expr {$x1+$w}] [expr {$y1+$w}]
finish $top
