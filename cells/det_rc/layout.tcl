# cells/det_rc/layout.tcl -- layout of det_rc_hi and det_rc_lo (one
# script; ETRIX_TOP names the variant, set by harness/signoff.tcl).
#
# Devices and how each is drawn (all from Magic's sky130 generators,
# magic::gencell; routing painted here):
#   Xr_det  res_xhigh_po_0p35, l = l_rdet: n_seg generator resistors of
#           l_rdet/n_seg each (n_seg the smallest that puts the segment on
#           the 5 nm grid and makes it no longer than w_cdet + 2 um, so the
#           cell is about as tall as the cap), joined in series by metal1 straps,
#           each with the generator's p+ guard ring (body = substrate =
#           vss).  netgen merges the series segments (l add).
#   Xc_det  cap_mim_m3_1, w = l = w_cdet: one generator cap; c0 = top plate
#           (metal4, brought out through via3 to a metal3 island), c1 =
#           bottom plate (metal3 tab).
#   Xmp     pfet_g5v0d10v5, W = w_pinv total, nf = nf_pinv fingers of
#           W/nf (generator w is per finger), L = l_inv; body = its n-well
#           guard ring, tied to 'top' by an li/mcon/metal1 patch.
#   Xmn     nfet_g5v0d10v5, W = w_ninv, nf = nf_ninv, L = l_inv; body =
#           its p+ guard ring = substrate = vss.
# Fingers: sources joined by a metal2 bar near the top of the S/D strips,
#   drains by a metal2 bar near the bottom, gates by a metal1 bar over the
#   generator's top gate contacts.
# Routing: metal1 trunks (top, rc, bot, trig) below the devices, metal2
#   drops.  Substrate: closed p+ tap ring 0.5 um (licon/li/mcon/m1) around
#   the cell, pin vss.
# det_rc_hi: R top-rc, C rc(top plate)-bot.  det_rc_lo: C top(top plate)-rc,
#   R rc-bot.  Inverter identical in both.
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
set p [etrix_params]
set top $::env(ETRIX_TOP)
if {$top ni {det_rc_hi det_rc_lo}} { error "det_rc: unknown top cell '$top'" }
newtop $top
if {$top eq "det_rc_hi"} {
    set r_a top; set r_b rc; set c_top rc; set c_bot bot
} else {
    set r_a rc; set r_b bot; set c_top top; set c_bot rc
}
set drops {}
set wc [dict get $p w_cdet]
set hc [expr {$wc/2.0}]
# ---- resistor segments ---------------------------------------------------
set lr [dict get $p l_rdet]
# segments: the fewest whose length is on the 5 nm grid and no longer than
# the capacitor side + 2 um (keeps the cell about as tall as the cap)
set nseg 0
for {set n 1} {$n <= 40} {incr n} {
    set ls [expr {$lr/$n}]
    if {$ls <= $wc + 2.0 && abs($ls*200 - round($ls*200)) < 1e-6} { set nseg $n; break }
}
if {!$nseg} { error "det_rc: l_rdet $lr cannot be split on the 5 nm grid" }
set hr [expr {$ls/2.0}]
set ypad [expr {$hr + 0.90}]    ;# pad centre (generator: contact 0.16 .. 2.26 beyond the body)
set x0 0.0
set pitch 2.6
for {set i 0} {$i < $nseg} {incr i} {
    set x [expr {$x0 + $i*$pitch}]
    gen_at sky130_fd_pr__res_xhigh_po_0p35 r_det$i $x 0 l $ls
    R metal1 [expr {$x-0.2}] [expr {$ypad-0.6}] [expr {$x+0.2}] [expr {$ypad+0.6}]
    R metal1 [expr {$x-0.2}] [expr {-$ypad-0.6}] [expr {$x+0.2}] [expr {-$ypad+0.6}]
    if {$i > 0} {
        # series strap: odd joins at the top, even at the bottom
        set y [expr {$i % 2 ? $ypad : -$ypad}]
        hwire metal1 $y [expr {$x-$pitch}] $x 0.4
    }
}
lappend drops [list $x0 [expr {-$ypad}] $r_a m1]
set xe [expr {$x0 + ($nseg-1)*$pitch}]
set ye [expr {$nseg % 2 ? $ypad : -$ypad}]
lappend drops [list $xe $ye $r_b m1]
# ---- capacitor ----------------------------------------------------------
# The MIM cap (metal3/capm/metal4) sits over the middle of the resistor
# array (poly, metal1 straps): the two share no layer, and stacking them
# saved ~21 um of cell width (session 3: the clamp's ESD wiring needed the
# area).  The poly-to-metal3 coupling (~0.02 fF/um^2, a few fF) is small
# beside the 0.5 pF of the cap and is in the R+C extraction.
set cx [expr {$x0 + ($nseg-1)*$pitch/2.0}]
gen_at sky130_fd_pr__cap_mim_m3_1 c_det $cx 0 w $wc l $wc
# generator geometry (measured): capm x -(hc+0.73) .. hc-0.73, y +-hc;
# metal3 bottom plate x +-(hc+0.93), y +-(hc+0.2); top-plate metal4 from
# x -(hc+0.535).
# bottom plate: metal3 tab below (never over the capm), via2 to metal2
set yb [expr {-$hc-0.2}]
R metal3 [expr {$cx-1.0}] [expr {$yb-1.6}] [expr {$cx+1.0}] [expr {$yb+0.15}]
via2 $cx [expr {$yb-1.2}]
lappend drops [list $cx [expr {$yb-1.2}] $c_bot m2]
# top plate: metal4 tongue to the left, via3 to a metal3 island 1.34 um
# (capm.11) clear of the capm, via2 down
set xl [expr {$cx-$hc-0.73-1.34-0.25-0.2}]
R metal4 [expr {$xl-0.26}] -0.4 [expr {$cx-$hc}] 0.4
via3 $xl 0
R metal3 [expr {$xl-0.26}] -1.5 [expr {$xl+0.26}] 0.26
via2 $xl -1.2
lappend drops [list $xl -1.2 $c_top m2]
set xmin [expr {min($xl-1.0, $x0-2.0)}]
# ---- pfet ---------------------------------------------------------------
set lg [dict get $p l_inv]
set nfp [dict get $p nf_pinv]; set wp [expr {double([dict get $p w_pinv])/$nfp}]
set nfn [dict get $p nf_ninv]; set wn [expr {double([dict get $p w_ninv])/$nfn}]
set fp [expr {$lg + 0.29}]     ;# finger pitch of the generator (l + 0.29)
proc fet_route {xc wf nf fp lg gate src drn body} {
    # S/D strips at xc + (k - nf/2)*fp, k = 0..nf; even = source, odd = drain
    set ys [expr {$wf/2.0 - 0.5}]
    set yd [expr {-$wf/2.0 + 0.5}]
    set xs {}; set xd {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf/2.0)*$fp}]
        if {$k % 2} { lappend xd $x; via1 $x $yd } else { lappend xs $x; via1 $x $ys }
    }
    set drops {}
    # gate bar over the top gate contacts, out to the left
    set yg [expr {$wf/2.0 + 0.32}]
    set xg [expr {$xc - $nf/2.0*$fp - 2.6}]
    R metal1 $xg [expr {$yg-0.115}] [expr {$xc + ($nf/2.0)*$fp - 0.165}] [expr {$yg+0.115}]
    lappend drops [list $xg $yg $gate m1]
    # sources: metal2 bar, out to the right
    set xr [expr {$xc + $nf/2.0*$fp + 2.6}]
    hwire metal2 $ys [lindex $xs 0] $xr 0.4
    lappend drops [list $xr $ys $src m2]
    # drains: metal2 bar; drop straight down from the first drain strip
    hwire metal2 $yd [lindex $xd 0] [lindex $xd end] 0.4
    lappend drops [list [lindex $xd 0] $yd $drn m2]
    return $drops
}
# the pfet's gate drop sits nf/2 fingers + 2.6 um left of its centre: keep it
# 1.8 um clear of the resistor's end drop (different nets in det_rc_lo)
set xp [expr {$xe + 1.8 + 2.6 + $nfp/2.0*$fp}]
gen_at sky130_fd_pr__pfet_g5v0d10v5 mp $xp 0 w $wp l $lg nf $nfp
lappend drops {*}[fet_route $xp $wp $nfp $fp $lg rc top trig top]
# body: patch on the left side of the n-well guard ring -> source bar
set gx [expr {$xp - $nfp/2.0*$fp - 0.79 + 0.0}]
set gxr [expr {$xp - ($nfp/2.0)*$fp - 0.665}]
set gxl [expr {$gxr - 0.17}]
set gxc [expr {($gxl+$gxr)/2.0}]
R mcon $gxl -0.5 $gxr 0.5
R metal1 [expr {$gxc-0.2}] -0.6 [expr {$gxc+0.2}] 0.6
via1 $gxc 0
vwire metal2 $gxc 0 [expr {$wp/2.0 - 0.5}] 0.4
hwire metal2 [expr {$wp/2.0 - 0.5}] $gxc $xp 0.4
# ---- nfet ---------------------------------------------------------------
set xn [expr {$xp + $nfp/2.0*$fp + 7.5}]
gen_at sky130_fd_pr__nfet_g5v0d10v5 mn $xn 0 w $wn l $lg nf $nfn
lappend drops {*}[fet_route $xn $wn $nfn $fp $lg rc bot trig vss]
set xmax [expr {$xn + $nfn/2.0*$fp + 4.3}]
# ---- trunks -------------------------------------------------------------
set ybot [expr {-max($hc+0.93+2.5, $ypad+3.5, $wp/2.0+3.0)}]
# trunks 1.0 um wide on a 1.6 um pitch: the clamp-level stubs from the pins
# are 1.0 um metal2 (ESD current path, harness/magic/assemble.tcl)
set tp 1.6
set trunks [dict create top $ybot rc [expr {$ybot-$tp}] bot [expr {$ybot-2*$tp}] trig [expr {$ybot-3*$tp}]]
route_drops $drops $trunks $xmin $xmax 1.0
dict for {net ty} $trunks { if {$net eq "rc"} continue; pin $net metal1 $xmin [expr {$ty-0.5}] [expr {$xmin+0.5}] [expr {$ty+0.5}] }
# ---- substrate ring -----------------------------------------------------
set ytop [expr {max($hc+0.93, $ypad+2.0, $wp/2.0+1.5)}]
set g 1.5; set w 0.5
set x1 [expr {$xmin-$g-$w}]; set y1 [expr {$ybot-3*$tp-0.5-$g-$w}]
set x2 [expr {$xmax+$g+$w}]; set y2 [expr {$ytop+$g+$w}]
tapring psubdiff psubdiffcont $x1 $y1 $x2 $y2 $w
pin vss metal1 $x1 $y1 [expr {$x1+$w}] [expr {$y1+$w}]
finish $top
