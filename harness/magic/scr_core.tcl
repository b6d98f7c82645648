# harness/magic/scr_core.tcl -- the SCR core shared by cells/scr_p and
# cells/scr_n (sourced inside Magic after draw.tcl).  The two cells have
# the same four-layer topology; only which node is the trigger differs,
# so the core takes the net names.
#
# Physical construction (why the GDS read-back extracts it honestly):
#   Tub A (deep n-well, npn marker): m_npn NPN cells.  Each cell is an
#     isolated p-base square (Magic 'pbase' = npn layer, NPNID in GDS)
#     with a p+ base tap ring and one 1.00 x 1.00 n+ emitter; the n-well
#     ring and n-well strips over the deep n-well are the collector, with
#     an n+ tap ring.  npn_05v5: c = tub A n-well/deep n-well, b = p-base,
#     e = n+ emitter, s = p-substrate.
#   Tub B (a second deep n-well, NO npn marker): its n-well ring encloses
#     an isolated p-well with a p+ tap grid; m_pnp n-well islands (Magic
#     'pnp' = nbase, PNPID in GDS) sit in that p-well, each with an n+
#     base tap ring and one 3.40 x 3.40 p+ emitter.  The islands touch
#     the deep n-well below, so their base is the tub-B n-well.
#     pnp_05v5: c = isolated p-well (p+ grid abuts the islands), b =
#     n-well island, e = p+ emitter.
#   Metal joins tub A's collector to tub B's n-well (net 'nwnet') and the
#     p-bases to tub B's p-well (net 'pwnet').  This is the lumped SCR
#     p+ / n-well / p-well / n+: current from the anode's p+ goes through
#     the n-well base into the isolated p-well (collector of the PNP),
#     which is wired to the p-base of the NPN; the NPN collector is wired
#     to the PNP base.  Each half is a real junction structure of its
#     type; the regenerative loop is closed in metal instead of in one
#     well, which adds only metal resistance.  Why two tubs: GDS has no
#     p-well layer; on read-back Magic rebuilds p-well from taps and turns
#     every deep-n-well area outside n-well that is under NPNID into
#     'pbase'.  One shared tub made the PNP collector 'pbase' of the
#     NPN marker => its collector fell to the substrate (VSS).  With two
#     tubs NPNID (bloat of the npn layer over its own deep n-well) never
#     covers tub B.
#   Tub spacing = 6.3 um (deep n-well to deep n-well rule).
proc scr_core {pnet nwnet pwnet cnet m_pnp m_npn l_res fault} {
    # ---------------- tub A: NPNs ------------------------------------
    set pb 5.0      ;# p-base square
    set st 2.0      ;# n-well strip between p-bases
    set rg 1.4      ;# n-well ring inside the deep n-well edge
    set ncol [expr {int(ceil(sqrt($m_npn)))}]
    set nrow [expr {int(ceil(double($m_npn)/$ncol))}]
    set wa [expr {2*$rg + $ncol*$pb + ($ncol-1)*$st}]
    set ha [expr {2*$rg + $nrow*$pb + ($nrow-1)*$st}]
    R dnwell 0 0 $wa $ha
    R nwell -0.4 -0.4 [expr {$wa+0.4}] [expr {$ha+0.4}]
    tapring nsubdiff nsubdiffcont 0.2 0.2 [expr {$wa-0.2}] [expr {$ha-0.2}] 0.5
    set vias {}
    # tub A collector tap -> nwnet
    lappend vias [list 0.45 0.45 $nwnet]
    set n 0
    for {set r 0} {$r < $nrow} {incr r} {
        for {set c 0} {$c < $ncol} {incr c} {
            if {[incr n] > $m_npn} break
            set x [expr {$rg + $c*($pb+$st)}]
            set y [expr {$rg + $r*($pb+$st)}]
            R pbase $x $y [expr {$x+$pb}] [expr {$y+$pb}]
            tapring psubdiff psubdiffcont [expr {$x+0.6}] [expr {$y+0.6}] [expr {$x+$pb-0.6}] [expr {$y+$pb-0.6}] 0.5
            set ex [expr {$x+$pb/2.0}]; set ey [expr {$y+$pb/2.0}]
            R ndiff [expr {$ex-0.5}] [expr {$ey-0.5}] [expr {$ex+0.5}] [expr {$ey+0.5}]
            R ndiffc [expr {$ex-0.3}] [expr {$ey-0.3}] [expr {$ex+0.3}] [expr {$ey+0.3}]
            R locali [expr {$ex-0.4}] [expr {$ey-0.4}] [expr {$ex+0.4}] [expr {$ey+0.4}]
            R mcon [expr {$ex-0.2}] [expr {$ey-0.2}] [expr {$ex+0.2}] [expr {$ey+0.2}]
            R metal1 [expr {$ex-0.3}] [expr {$ey-0.3}] [expr {$ex+0.3}] [expr {$ey+0.3}]
            lappend vias [list $ex $ey $cnet]
            lappend vias [list [expr {$x+0.85}] $ey $pwnet]
        }
    }
    # ---------------- tub B: PNPs ------------------------------------
    set x0 [expr {$wa + 6.3}]
    set isl 5.5     ;# n-well island
    set g 0.5       ;# p+ collector ring width
    set gs 1.01     ;# p+ collector strip between islands (n-well spacing 1.27)
    set gp 0.13     ;# p+ to island gap: the read-back p-well (tap + 0.13)
                    ;# then abuts the island, never cuts into it
    set gin 0.7     ;# p-well margin inside the tub ring
    set pitch [expr {$isl + 2*$gp + $gs}]
    set gx1 [expr {$x0+$rg+$gin}]
    set gx2 [expr {$gx1 + 2*$g + 2*$gp + $m_pnp*$isl + ($m_pnp-1)*($gs+2*$gp)}]
    set gy1 [expr {$rg+$gin}]
    set gy2 [expr {$gy1 + 2*$g + 2*$gp + $isl}]
    set wb [expr {$gx2 + $gin + $rg - $x0}]
    set hb [expr {$gy2 + $gin + $rg}]
    R dnwell $x0 0 [expr {$x0+$wb}] $hb
    R nwell [expr {$x0-0.4}] -0.4 [expr {$x0+$wb+0.4}] [expr {$hb+0.4}]
    R pwell [expr {$x0+$rg}] $rg [expr {$x0+$wb-$rg}] [expr {$hb-$rg}]
    tapring nsubdiff nsubdiffcont [expr {$x0+0.2}] 0.2 [expr {$x0+$wb-0.2}] [expr {$hb-0.2}] 0.5
    lappend vias [list [expr {$x0+0.45}] 0.45 $nwnet]
    # p+ collector grid: outer ring plus strips between islands
    tapring psubdiff psubdiffcont $gx1 $gy1 $gx2 $gy2 $g
    set yb [expr {$gy1+$g+$gp}]
    for {set i 1} {$i < $m_pnp} {incr i} {
        set sx [expr {$gx1 + $g + $gp + $i*$pitch - $gp - $gs}]
        tapstrip psubdiff psubdiffcont $sx [expr {$gy1+$g}] [expr {$sx+$gs}] [expr {$gy2-$g}]
    }
    set ey [expr {$yb+$isl/2.0}]
    lappend vias [list [expr {$gx1+0.25}] $ey $pwnet]
    for {set i 0} {$i < $m_pnp} {incr i} {
        set b [expr {$gx1 + $g + $gp + $i*$pitch}]
        R pnp $b $yb [expr {$b+$isl}] [expr {$yb+$isl}]
        tapring nsubdiff nsubdiffcont [expr {$b+0.2}] [expr {$yb+0.2}] [expr {$b+$isl-0.2}] [expr {$yb+$isl-0.2}] 0.5
        set ex [expr {$b+$isl/2.0}]
        set h 1.70       ;# 3.40 x 3.40 emitter: W3p40L3p40
        R pdiff [expr {$ex-$h}] [expr {$ey-$h}] [expr {$ex+$h}] [expr {$ey+$h}]
        R pdiffc [expr {$ex-$h+0.25}] [expr {$ey-$h+0.25}] [expr {$ex+$h-0.25}] [expr {$ey+$h-0.25}]
        R locali [expr {$ex-$h+0.15}] [expr {$ey-$h+0.15}] [expr {$ex+$h-0.15}] [expr {$ey+$h-0.15}]
        R mcon [expr {$ex-$h+0.45}] [expr {$ey-$h+0.45}] [expr {$ex+$h-0.45}] [expr {$ey+$h-0.45}]
        R metal1 [expr {$ex-$h+0.35}] [expr {$ey-$h+0.35}] [expr {$ex+$h-0.35}] [expr {$ey+$h-0.35}]
        lappend vias [list $ex $ey $pnet]
        lappend vias [list [expr {$b+0.45}] $ey $nwnet]
    }
    # ---------------- shunt resistors --------------------------------
    # trunks (metal1, 0.5 wide) below the tubs, one per net
    set trunk [dict create $pnet -2.0 $nwnet -3.0 $pwnet -4.0 $cnet -5.0]
    set xr1 [expr {$x0+$wb+0.4}]
    # resistor cells are centred on their origin: 7.39 x 11.55 um
    set cy [expr {-6.5-5.775}]
    set rx1 3.695
    set rx2 [expr {$rx1 + 7.39 + 1.0}]
    set res [list [list r_nw $rx1 $pnet $nwnet] [list r_pw $rx2 $pwnet $cnet]]
    foreach rr $res {
        lassign $rr name cx top bot
        # planted fault 'missize': r_pw drawn 0.5 um too long
        set l [expr {$fault eq "missize" && $name eq "r_pw" ? $l_res + 0.5 : $l_res}]
        box values [um $cx] [um $cy] [um $cx] [um $cy]
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_5p73 $name l $l guard 1
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set ox [expr {($bx1+$bx2)/2.0/200.0}]; set oy [expr {($by1+$by2)/2.0/200.0}]
        move to [um [expr {$cx-($ox-$bx1/200.0)}]] [um [expr {$cy-($oy-$by1/200.0)}]]
        select clear
        # via columns on the pads, clear of the tub drops (x used above)
        set used [lmap v $vias {lindex $v 0}]
        set picks {}
        for {set k -24} {$k <= 24 && [llength $picks] < 2} {incr k} {
            set xx [expr {$cx + $k/10.0}]
            set ok 1
            foreach u [concat $used $picks] { if {abs($u-$xx) < 0.8} { set ok 0 } }
            if {$ok} { lappend picks $xx }
        }
        lappend vias [list [lindex $picks 0] [expr {$cy+3.88}] $top]
        lappend vias [list [lindex $picks 1] [expr {$cy-3.88}] $bot]
    }
    # ---------------- routing: metal2 drops to the trunks -------------
    set xmin -0.4
    set xmax [expr {$x0+$wb+0.4}]
    dict for {net ty} $trunk {
        if {$fault eq "open_trig" && $net eq $pwnet} {
            # planted fault: the trunk of the trigger net is cut in two
            set xm [expr {$wa + 3.0}]
            hwire metal1 $ty $xmin [expr {$xm-1.0}]
            hwire metal1 $ty [expr {$xm+1.0}] $xmax
        } else {
            hwire metal1 $ty $xmin $xmax
        }
    }
    foreach v $vias {
        lassign $v x y net
        set ty [dict get $trunk $net]
        via1 $x $y
        via1 $x $ty
        vwire metal2 $x $y $ty 0.5
    }
    if {$fault eq "short"} {
        # planted fault: a metal1 bridge from the trigger trunk to the cathode trunk
        vwire metal1 [expr {$xmin+0.5}] [dict get $trunk $pwnet] [dict get $trunk $cnet] 0.5
    }
    foreach net [list $pnet $nwnet $pwnet $cnet] {
        set ty [dict get $trunk $net]
        pin $net metal1 $xmin [expr {$ty-0.25}] [expr {$xmin+0.5}] [expr {$ty+0.25}]
    }
    # bounding box of the protected contents (tubs, resistors, trunks)
    return [list $xmin [expr {$cy-5.775}] $xmax [expr {max($ha,$hb)+0.4}]]
}

# Closed p+ guard ring (psubdiff tap ring, li + metal1 over it) at 'gap'
# outside box bb, tied to net vss.  Fault 'ring_side' leaves out the
# right side; fault 'tap_space' adds a p+ tap strip 0.10 um from the ring
# (below the 0.27 um diff/tap spacing rule).
proc guard_ring {bb gap w net fault} {
    lassign $bb x1 y1 x2 y2
    set x1 [expr {$x1-$gap-$w}]; set y1 [expr {$y1-$gap-$w}]
    set x2 [expr {$x2+$gap+$w}]; set y2 [expr {$y2+$gap+$w}]
    set skip [expr {$fault eq "ring_side" ? "r" : ""}]
    tapring psubdiff psubdiffcont $x1 $y1 $x2 $y2 $w $skip
    if {$fault eq "tap_space"} {
        set yy [expr {($y1+$y2)/2.0}]
        R psubdiff [expr {$x1+$w+0.10}] $yy [expr {$x1+$w+0.60}] [expr {$yy+1.0}]
    }
    pin $net metal1 $x1 $y1 [expr {$x1+$w}] [expr {$y1+$w}]
    return [list $x1 $y1 $x2 $y2]
}
