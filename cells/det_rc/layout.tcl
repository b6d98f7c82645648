# cells/det_rc/layout.tcl -- layout of det_rc_hi and det_rc_lo (one
# script; ETRIX_TOP names the variant, set by harness/signoff.tcl).
#
# Devices and how each is drawn (all from Magic's sky130 generators,
# magic::gencell; routing painted here):
#   Xr_det  res_xhigh_po_0p35, l = l_rdet: ONE generator array of n_seg
#           resistors (nx = n_seg, 0.83 um pitch, one shared p+ guard ring =
#           substrate = vss), each l_rdet/n_seg long (n_seg the fewest that
#           puts a segment on the 5 nm grid and no longer than seg_max),
#           joined in series by metal1 straps at alternate ends; netgen
#           merges the series segments (l add).
#   Xr_bl / Xr_pd  res_xhigh_po_0p35, l = l_rbl: a second, smaller array,
#           drawn the same way (bleeder bot-foot in det_rc_hi, bypass-gate
#           pull-down gbyp-vss in det_rc_lo).
#   Xc_det  cap_mim_m3_1, w = l = w_cdet: one generator cap right of the
#           Xr_det array, over bare substrate (capm.10: capm may not straddle
#           poly, li1 or met1, so no resistor runs under it); c0 = top plate
#           (metal4, via3 to a metal3 island), c1 = bottom plate (metal3 tab).
#   MOSFETs pfet/nfet_g5v0d10v5, W total and nf fingers as in the netlist
#           (generator w is per finger), L from the netlist line (l_inv, or
#           det_rc_lo's l_byp_lo / l_ninv_lo), pitch L + 0.29: sources joined by a
#           metal2 bar over the tops of the S/D strips, drains by a bar at
#           the bottoms, gates by a metal1 bar over the generator's top gate
#           contacts.  pfet body = its n-well guard ring, tied to its source
#           (= top) by an li/mcon/metal1 patch; nfet body = its p+ guard
#           ring = substrate = vss.
#   Xmbyp   the string-bypass nfet (W = w_byp, nf_byp fingers) sits at the
#           LEFT end, beside the cell's pins: it carries the 20 mA pulse
#           from 'bot' to 'foot', so its bars are 1.0 um metal2 with via1
#           fields and its drops reach the trunks right at the pins.
# Routing: one metal1 trunk per net below the devices (1.0 um, 1.6 um
#   pitch), metal2 drops; pins at the trunks' left ends.  Substrate:
#   closed p+ tap ring 0.5 um (licon/li/mcon/m1) around the cell, pin vss;
#   the vss trunk touches the ring at both ends.
# det_rc_hi: Xr_det top-rc, Xc_det rc-foot, bleeder bot-foot, one driver
#   inverter (Xmpg/Xmng) rc -> gbyp.  det_rc_lo: Xc_det top-rc, Xr_det
#   rc-vss, pre-inverter (Xmpa/Xmna) rc -> xbuf, driver pfet Xmpg xbuf ->
#   gbyp with the pull-down Xr_pd to vss.  The pin-to-net map of every
#   device is read from cells/det_rc/det_rc.spice, so the layout follows
#   the netlist.
# Sizes: every W, L and nf of the MOS cards, l of the resistors and w / l of
#   the cap come from that netlist evaluated over build/params.tcl
#   (cell_devices, harness/magic/sizes.tcl); a size it cannot evaluate
#   stops the layout with one line naming the device and its text.
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
source [file join $::env(ETRIX_ROOT) harness magic assemble.tcl]
set p [etrix_params]
set top $::env(ETRIX_TOP)
if {$top ni {det_rc_hi det_rc_lo}} { error "det_rc: unknown top cell '$top'" }
newtop $top
# every device of the netlist: model, nets (pins 1 2 3 4 of each card) and
# sizes, evaluated once over build/params.tcl (harness/magic/sizes.tcl)
set devs [cell_devices det_rc $top]
proc nets {d} { dev_nets $::devs $d }
# the generators this script calls for the R and C cards
foreach {d m} [list Xr_det sky130_fd_pr__res_xhigh_po_0p35 [expr {$top eq "det_rc_hi" ? "Xr_bl" : "Xr_pd"}] sky130_fd_pr__res_xhigh_po_0p35 Xc_det sky130_fd_pr__cap_mim_m3_1] {
    if {[dev_model $devs $d] ne $m} { error "det_rc: $d is [dev_model $devs $d]; the layout draws $m" }
}
set drops {}
set seg_max [dict get $p rseg_max]
# MOSFET footprint: gate drop gl left of the first S/D strip (clear of the
# pfet body patch's metal2 at -0.75), source drop gr right of the last
# strip, gdev between one device's source drop and the next's gate drop
set gl 1.6; set gr 0.8; set gdev 1.6

# ---- resistor arrays -------------------------------------------------------
# n segments of l/n, the fewest with l/n on the 5 nm grid and <= seg_max
proc nseg_of {l} {
    for {set n 1} {$n <= 60} {incr n} {
        set ls [expr {$l/$n}]
        if {$ls <= $::seg_max && abs($ls*200 - round($ls*200)) < 1e-6} { return $n }
    }
    error "det_rc: resistor length $l cannot be split on the 5 nm grid"
}
# Draw array 'inst' of total length l centred at cx; terminals a (first
# segment, bottom) and b (last segment) as drops.  Returns {x1 x2 ypad}.
set rpitch 0.83
proc res_array {inst l cx na nb} {
    set n [nseg_of $l]
    set ls [expr {$l/$n}]
    gen_at sky130_fd_pr__res_xhigh_po_0p35 $inst $cx 0 l $ls nx $n
    set ypad [expr {$ls/2.0 + 0.90}]
    set x0 [expr {$cx - ($n-1)/2.0*$::rpitch}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $i*$::rpitch}]
        R metal1 [expr {$x-0.2}] [expr {$ypad-0.6}] [expr {$x+0.2}] [expr {$ypad+0.6}]
        R metal1 [expr {$x-0.2}] [expr {-$ypad-0.6}] [expr {$x+0.2}] [expr {-$ypad+0.6}]
        if {$i > 0} {
            set y [expr {$i % 2 ? $ypad : -$ypad}]
            hwire metal1 $y [expr {$x-$::rpitch}] $x 0.4
        }
    }
    set xe [expr {$x0 + ($n-1)*$::rpitch}]
    set ye [expr {$n % 2 ? $ypad : -$ypad}]
    lappend ::drops [list $x0 [expr {-$ypad}] $na m1]
    if {$ye > 0} {
        # the last segment ends at the top: its drop runs down outside the
        # array, right of it, on metal2 from a metal1 tab
        set xt [expr {$xe + 1.0}]
        hwire metal1 $ye $xe [expr {$xt+0.2}] 0.4
        lappend ::drops [list $xt $ye $nb m1]
    } else {
        lappend ::drops [list $xe $ye $nb m1]
    }
    return [list [expr {$x0 - 1.0}] [expr {$xe + 1.6}] $ypad]
}

# ---- MOSFETs ------------------------------------------------------------
# S/D strips at xc + (k - nf/2)*fp, k = 0..nf; even = source, odd = drain.
# bw: bar width (metal2) and drop width; wide devices get via1 fields.
proc fet_route {xc wf nf gate src drn bw} {
    set fp $::fp
    set ys [expr {$wf/2.0 - 0.5}]
    set yd [expr {-$wf/2.0 + 0.5}]
    if {$bw > 0.5} { set ys [expr {$wf/2.0 - 0.15 - $bw/2.0}]; set yd [expr {-$wf/2.0 + 0.15 + $bw/2.0}] }
    set xs {}; set xd {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf/2.0)*$fp}]
        if {$k % 2} { lappend xd $x } else { lappend xs $x }
    }
    # one via1 per strip, or a column of cuts along a wide bar
    foreach x $xs { if {$bw > 0.5} { via1_col $x $ys $bw } else { via1 $x $ys } }
    foreach x $xd { if {$bw > 0.5} { via1_col $x $yd $bw } else { via1 $x $yd } }
    set drops {}
    set yg [expr {$wf/2.0 + 0.32}]
    set xg [expr {$xc - $nf/2.0*$fp - $::gl}]
    R metal1 $xg [expr {$yg-0.115}] [expr {$xc + ($nf/2.0)*$fp - 0.165}] [expr {$yg+0.115}]
    lappend drops [list $xg $yg $gate m1]
    set xr [expr {$xc + $nf/2.0*$fp + $::gr}]
    hwire metal2 $ys [expr {[lindex $xs 0]-0.2}] $xr $bw
    lappend drops [list $xr $ys $src m2 $bw]
    hwire metal2 $yd [expr {[lindex $xd 0]-0.2}] [expr {[lindex $xd end]+0.2}] $bw
    lappend drops [list [lindex $xd 0] $yd $drn m2 $bw]
    return $drops
}
# a via1 column 0.26 wide (Magic's contact size: cut + enclosure), bw
# tall, on an S/D strip; Magic writes a column of cuts into the GDS
proc via1_col {x y bw} {
    set h [expr {$bw/2.0}]
    R via1 [expr {$x-0.13}] [expr {$y-$h}] [expr {$x+0.13}] [expr {$y+$h}]
}
# place device d (pfet/nfet card) with its left edge (incl. gate drop) at
# x; returns the x of its right edge (incl. source drop)
proc place_fet {d x {bw 0.5}} {
    lassign [nets $d] nd ng ns nb
    lassign [dict get $::cards $d] card W nf L
    # each device's own L and finger pitch (det_rc_lo's bypass and trigger
    # nfet are longer than the rest)
    set ::fp [expr {$L + 0.29}]
    set wf [expr {double($W)/$nf}]
    set xc [expr {$x + $::gl + $nf/2.0*$::fp}]
    gen_at $card $d $xc 0 w $wf l $L nf $nf
    lappend ::drops {*}[fet_route $xc $wf $nf $ng $ns $nd $bw]
    if {[string match *pfet* $card]} {
        if {$nb ne $ns} { error "det_rc: $d body $nb is not its source $ns (the layout ties them)" }
        # body: patch on the left side of the n-well guard ring -> source bar
        set gxr [expr {$xc - ($nf/2.0)*$::fp - 0.665}]
        set gxc [expr {$gxr - 0.085}]
        R mcon [expr {$gxr-0.17}] -0.5 $gxr 0.5
        R metal1 [expr {$gxc-0.2}] -0.6 [expr {$gxc+0.2}] 0.6
        via1 $gxc 0
        set ys [expr {$bw > 0.5 ? $wf/2.0 - 0.15 - $bw/2.0 : $wf/2.0 - 0.5}]
        vwire metal2 $gxc 0 $ys 0.4
        hwire metal2 $ys $gxc $xc 0.4
    } elseif {$nb ne "vss"} { error "det_rc: $d body $nb, the layout puts nfet bodies on the substrate (vss)" }
    set ::ytop [expr {max($::ytop, $wf/2.0 + 1.5)}]
    set ::yfet [expr {max($::yfet, $wf/2.0)}]
    return [expr {$xc + $nf/2.0*$::fp + $::gr}]
}
# model, W, nf, L of each MOS card, from the evaluated netlist (nf 1 where
# the line has none); a card without W or L stops the layout
set cards [dict create]
dict for {d v} $devs {
    set card [dev_model $devs $d]
    if {![string match sky130_fd_pr__?fet_g5v0d10v5 $card]} continue
    set nf [expr {[dict exists [lindex $v 2] nf] ? [dev_size $devs $d nf] : 1}]
    dict set cards $d [list $card [dev_size $devs $d w] $nf [dev_size $devs $d l]]
}

set ytop 0.0   ;# highest device extent (guard rings included)
set yfet 0.0   ;# half height of the tallest MOS S/D strip (metal1)
set x 0.0
# 1. the bypass nfet, beside the pins
set x [place_fet Xmbyp $x 1.0]
# 2. the small resistor (bleeder or gate pull-down)
set rsmall [expr {$top eq "det_rc_hi" ? "Xr_bl" : "Xr_pd"}]
lassign [nets $rsmall] ra rb
set l_small [dev_size $devs $rsmall l]
set nbl [nseg_of $l_small]
set cxb [expr {$x + 1.8 + 1.5 + ($nbl-1)/2.0*$rpitch}]
lassign [res_array $rsmall $l_small $cxb $ra $rb] - xr ypb
# the generator's guard ring reaches 2.01 um beyond the pad centre
set ytop [expr {max($ytop, $ypb + 2.01)}]
set x $xr
# 3. the detector resistor array, the cap beside it
lassign [nets Xr_det] ra rb
set l_det [dev_size $devs Xr_det l]
set nr [nseg_of $l_det]
set cxr [expr {$x + 1.8 + 1.5 + ($nr-1)/2.0*$rpitch}]
lassign [res_array Xr_det $l_det $cxr $ra $rb] xr1 xr ypr
set ytop [expr {max($ytop, $ypr + 2.01)}]
# the cap is drawn square (its plate geometry below is measured on squares)
set wc [dev_size $devs Xc_det w]
if {[dev_size $devs Xc_det l] != $wc} { error "det_rc: Xc_det w=$wc l=[dev_size $devs Xc_det l]; the layout draws a square MIM cap" }
set hc [expr {$wc/2.0}]
lassign [nets Xc_det] c_top c_bot
# The cap sits right of the array, over bare substrate: capm may not
# straddle nwell, diff, tap, poly, li1 or met1 (capm.10), and a chain that
# runs under capm must leave it on one of those or through a via1, which
# capm may not overlap either (capm.8): no resistor can run under the cap.
# Its top-plate tongue and metal3 island (left, hc + 2.78 from the centre)
# clear the array's last drop (xr - 0.6) by 0.8 um of metal2 spacing.
set cxr [expr {$xr + 0.2 + $hc + 2.52}]
gen_at sky130_fd_pr__cap_mim_m3_1 c_det $cxr 0 w $wc l $wc
# generator geometry (measured): capm x -(hc+0.73) .. hc-0.73, y +-hc;
# metal3 bottom plate x +-(hc+0.93), y +-(hc+0.2); top-plate metal4 from
# x -(hc+0.535).  Bottom plate: metal3 tab below, via2 to metal2.
set yb [expr {-$hc-0.2}]
R metal3 [expr {$cxr-1.0}] [expr {$yb-1.6}] [expr {$cxr+1.0}] [expr {$yb+0.15}]
via2 $cxr [expr {$yb-1.2}]
lappend drops [list $cxr [expr {$yb-1.2}] $c_bot m2]
# top plate: metal4 tongue to the left (the side where the generator's
# top plate metal4 reaches out), via3 to a metal3 island 1.34 um (capm.11)
# clear of the capm, via2 down
set xl [expr {$cxr-$hc-0.73-1.34-0.25-0.2}]
R metal4 [expr {$xl-0.26}] -0.4 [expr {$cxr-$hc}] 0.4
via3 $xl 0
R metal3 [expr {$xl-0.26}] -1.5 [expr {$xl+0.26}] 0.26
via2 $xl -1.2
lappend drops [list $xl -1.2 $c_top m2]
set ytop [expr {max($ytop, $hc + 0.93)}]
# the bottom plate's metal3 keeps 1.2 um to other metal3 (capm.2b); the
# devices to the right use metal1/metal2 only
set x [expr {$cxr + $hc + 0.93 + 0.5}]
# 4. the inverters, left to right
set order [expr {$top eq "det_rc_hi" ? {Xmp Xmn Xmpg Xmng} : {Xmp Xmn Xmpa Xmna Xmpg}}]
foreach d $order { set x [place_fet $d [expr {$x + $gdev}]] }
set xmin -2.0
set xmax [expr {$x + 1.0}]
# ---- trunks -------------------------------------------------------------
# first trunk: 0.3 um (metal1 spacing 0.14 + margin) below the lowest
# metal1 above it, the resistor pads (the generator's pad metal1 reaches
# 1.15 um beyond the pad centre) and the MOS S/D
# strips; the generators' guard rings are li only and the cap's plate
# drops are metal2/metal3, so the trunks may pass under them
set ybot [expr {-(max($ypr + 1.15, $ypb + 1.15, $yfet) + 0.3 + 0.5)}]
set tp 1.6
set tnets {}
foreach v $drops { set n [lindex $v 2]; if {$n ni $tnets} { lappend tnets $n } }
# pin nets first (top of the trunk stack), then the internal ones
set order_n {}
foreach n {top bot foot trig vss} { if {$n in $tnets} { lappend order_n $n } }
foreach n $tnets { if {$n ni $order_n} { lappend order_n $n } }
set trunks [dict create]
set i 0
foreach n $order_n { dict set trunks $n [expr {$ybot - $i*$tp}]; incr i }
set ylow [expr {$ybot - ($i-1)*$tp}]
dict for {net ty} $trunks { hwire metal1 $ty $xmin $xmax 1.0 }
foreach v $drops {
    lassign $v dx dy net start bw
    if {$bw eq ""} { set bw 0.5 }
    set ty [dict get $trunks $net]
    if {$start eq "m1"} { via1 $dx $dy }
    if {$bw > 0.5} {
        vwire metal2 $dx $dy $ty $bw
        via1_area [expr {$dx-$bw/2.0}] [expr {$ty-0.5}] [expr {$dx+$bw/2.0}] [expr {$ty+0.5}]
    } else {
        via1 $dx $ty
        vwire metal2 $dx $dy $ty 0.5
    }
}
foreach net {top bot foot trig} {
    if {![dict exists $trunks $net]} continue
    set ty [dict get $trunks $net]
    pin $net metal1 $xmin [expr {$ty-0.5}] [expr {$xmin+0.5}] [expr {$ty+0.5}]
}
# ---- substrate ring -----------------------------------------------------
# 1.5 um to the sides (trunk ends, drops); 0.5 um above the devices' own
# p+ guard rings (same net) and below the last trunk (metal1 to the ring's
# metal1)
set g 1.5; set gy 0.5; set w 0.5
set x1 [expr {$xmin-$g-$w}]; set y1 [expr {$ylow-0.5-$gy-$w}]
set x2 [expr {$xmax+$g+$w}]; set y2 [expr {$ytop+$gy+$w}]
tapring psubdiff psubdiffcont $x1 $y1 $x2 $y2 $w
if {[dict exists $trunks vss]} { hwire metal1 [dict get $trunks vss] $x1 $x2 1.0 }
pin vss metal1 $x1 $y1 [expr {$x1+$w}] [expr {$y1+$w}]
finish $top
