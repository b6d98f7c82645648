# harness/magic/scr_core.tcl -- the SCR core shared by cells/scr_p and
# cells/scr_n (sourced inside Magic after draw.tcl).  The two cells have
# the same topology; only which node is the trigger differs, so the core
# takes the net names.
#
# Both BJTs are the kit's fixed device layouts, placed by Magic's device
# generators (magic::gencell; the cells are the foundry's qualified BJT
# layouts, which periphery rule x.25 demands for the pnp marker):
#   PNP  sky130_fd_pr__pnp_05v5_W3p40L3p40 x m_pnp: the generator places
#        the fixed cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 (6.70 um
#        square, array pitch 6.44 um: neighbours share their p+ collector
#        ring).  Each cell: 3.40 x 3.40 p+ emitter (metal1 in the cell),
#        n-well base with an n+ ring (li only in the cell), p+ collector
#        ring in the p-substrate (li only).  Its collector is the substrate
#        under and around the island; the cell's p+ ring collects it.
#   NPN  npn_dev x m_npn (the netlist's Xq_npn): the fixed cell
#        sky130_fd_pr__rf_npn_05v5_W1p00L1p00 (8.62 um square, deep n-well
#        tub of its own, array pitch 7.03 um: neighbours share the n-well
#        ring) or sky130_fd_pr__rf_npn_05v5_W1p00L2p00 (the same cell 1.0 um
#        taller), placed as an array of ncol x nrow.  Each cell: 1.00 x 1.00
#        (or 1.00 x 2.00) n+ emitter, p-base (npn marker) with a p+ ring, collector = the
#        tub's n-well ring; metal1 on all three in the cell.
# Physical construction (the analysis and the candidates: cells/scr_p/NOTES.md):
#   PNP region: the PNP array inside an n-well ring (1.4 um, n+ tap, on
#     nwnet) that cuts the surface p-well between the local substrate and
#     every VSS tap, under a SUBCUT marker (Magic 'isosub', GDS 81/53) over
#     all the ring encloses: the local substrate there, with the fixed
#     cells' p+ collector rings, is a net of its own, the trigger node
#     (pwnet), not VSS.  That is the P_STSCR's p-trigger of the STSCR paper
#     (section II-A): a p+ diffusion in the p-substrate that collects the
#     PNP current and takes the trigger current.  The silicon under the
#     marker is not cut: the bulk substrate under the ring is a resistance
#     (R_sub, trigger node to VSS) that no extraction and no netlist
#     carries -- the cell's one modelling limit beyond the BJT models'
#     range.
#   Metal closes the loop between the two kit devices: the PNP bases (n+
#     rings) and the NPN collectors on nwnet, the PNP collector rings and
#     the NPN p-bases on pwnet.
#   The fixed cells contact the PNP's base and collector rings in li only;
#     here a metal1 strap with mcon rows goes over each (gen_ring_strap),
#     so the SCR current leaves them in metal, not along 0.36-0.5 um li.
#   Floor plan (m_npn = 16 of W1p00L1p00 was a 4 x 4 array, 29.71 um
#     square; m_npn = 8 of W1p00L2p00 is 2 x 4, lower: the core's height
#     H is the larger of the array's and the left column's, 29.71 um, so
#     the clamp rows keep their height; every um of width is paid twice in clamp_pad, whose area
#     limit of 0.02 mm^2 it nears):
#       left column: the PNP array stacked vertically in its region (top)
#         and the two shunt resistors side by side (bottom);
#       NPN array right of it (its deep n-well is 4.9 um from the PNP
#         region's n-well ring: 4.5 um needed).
#     Routing (no trunks: they cost 7 um of width):
#       NPN array: every row has a metal2 emitter bus, joined by a metal2
#         cnet spine over the last column's right side, and a metal2 base
#         bus, joined by a metal2 pwnet spine over the first column's left
#         side; the collector rings are one metal1 mesh (nwnet), widened
#         by metal1 plates between the p-bases (with the 0.29 um rings
#         alone, clamp_pad's reduced R+C netlist held 5130 resistors, 2600
#         of them on that mesh; with the plates 2562 in all).
#       Left column: each terminal rises to a metal3 line of its own
#         height, which runs right over the array to its net (the pwnet
#         spine, the cnet spine, the first column's collector ring); the
#         PNP emitters and r_nw's top head (pnet) are joined in metal2 and
#         metal3 inside the column.
#     Pins: all four at the right edge (metal2), each at a height of its
#     own, so the clamp level's stubs leave the cell without crossing
#     anything and the clamp needs columns on one side of the SCR only.
set ::lw 1.0     ;# metal3 line width

# devs: the cell's devices from its netlist (cell_devices, harness/magic/
# sizes.tcl): Xq_pnp (model and m), Xq_npn (model and m), Xr_pw (l) and,
# where the netlist has it, Xr_nw (the same l).  Without Xr_nw (scr_pv)
# r_nw and its two wires are left out; r_pw keeps its place, so the rest
# of the drawing is scr_p's to the nanometre.
proc scr_core {devs pnet nwnet pwnet cnet} {
    set m_pnp [dev_size $devs Xq_pnp m]
    set m_npn [dev_size $devs Xq_npn m]
    set l_res [dev_size $devs Xr_pw l]
    set rnw [dict exists $devs Xr_nw]
    if {$rnw && [dev_size $devs Xr_nw l] != $l_res} { error "scr_core: Xr_nw l=[dev_size $devs Xr_nw l] and Xr_pw l=$l_res differ; the core draws both resistors at one length" }
    foreach r [expr {$rnw ? {Xr_pw Xr_nw} : {Xr_pw}}] {
        if {[dev_model $devs $r] ne "sky130_fd_pr__res_xhigh_po_5p73"} { error "scr_core: $r is [dev_model $devs $r]; the core draws res_xhigh_po_5p73" }
    }
    # the PNP: the fixed 3.40 um cell is the only one the floor plan knows
    set pnp [dev_model $devs Xq_pnp]
    if {$pnp ne "sky130_fd_pr__pnp_05v5_W3p40L3p40"} { error "scr_core: no floor plan for the PNP '$pnp'" }
    # The NPN is the netlist's model of Xq_npn (npn_dev): the kit's fixed
    # W1p00L1p00 cell or its W1p00L2p00 cell, which is the same cell 1.0 um
    # taller (its emitter 1 x 2 um, everything above the emitter's middle
    # 1.0 um higher; the kit's generator steps it 7.03 x 8.03 um).
    set npn [dev_model $devs Xq_npn]
    switch -- $npn {
        sky130_fd_pr__npn_05v5_W1p00L1p00 { set nsy 8.62; set npy 7.03; set ye0 4.31; set eh 0.445 }
        sky130_fd_pr__npn_05v5_W1p00L2p00 { set nsy 9.62; set npy 8.03; set ye0 4.81; set eh 0.945 }
        default { error "scr_core: no floor plan for the NPN '$npn'" }
    }
    set ns 8.62     ;# fixed NPN cell width (and height nsy)
    set np 7.03     ;# its array pitch in x (the kit's xstep; npy in y)
    set ps 6.7      ;# fixed PNP cell side
    set pp 6.44     ;# its array pitch
    set nrow [expr {$m_npn >= 16 ? 4 : ($m_npn >= 4 ? 2 : 1)}]
    set ncol [expr {int(ceil(double($m_npn)/$nrow))}]
    if {$nrow*$ncol != $m_npn} { error "m_npn $m_npn does not fill a $nrow-row array" }
    set ha [expr {($nrow-1)*$npy + $nsy}]
    set wa [expr {($ncol-1)*$np + $ns}]
    # ---------------- left column: PNP region (top) --------------------
    # Frame (x0, y0, wb, hb) as the painted cell had it: the n-well ring
    # (1.4 um, its outer edge 0.4 outside the frame), then 0.7 um of local
    # substrate to the fixed cells' p+ collector rings (0.13 inside them).
    set rg 1.4
    set gin 0.7
    set cpo [expr {$rg + $gin - 0.13}]
    set wb [expr {2*$cpo + $ps}]
    set hb [expr {2*$cpo + ($m_pnp-1)*$pp + $ps}]
    set x0 0.4
    # the core's height: the NPN array's, or the left column's (the
    # resistors, 0.28 um, the PNP region's ring) where that is taller (an
    # array of two rows); the ring's top at the core's top
    set H [expr {max($ha, 12.23 + $hb + 0.4)}]
    set y1 [expr {$H - 0.4}]
    set y0 [expr {$y1 - $hb}]
    ring nwell [expr {$x0-0.4}] [expr {$y0-0.4}] [expr {$x0+$wb+0.4}] [expr {$y1+0.4}] $rg
    tapring nsubdiff nsubdiffcont [expr {$x0+0.2}] [expr {$y0+0.2}] [expr {$x0+$wb-0.2}] [expr {$y1-0.2}] 0.5
    # SUBCUT over all that the ring encloses (to the ring's middle): the
    # local substrate is the trigger node; the VSS guard ring stays outside
    R isosub [expr {$x0+0.5}] [expr {$y0+0.5}] [expr {$x0+$wb-0.5}] [expr {$y1-0.5}]
    set px [expr {$x0 + $cpo}]
    set py [expr {$y0 + $cpo}]
    place_fixed $pnp q_pnp $px $py 1 $m_pnp
    set cx [expr {$px + $ps/2.0}]
    set cy0 [expr {$py + $ps/2.0}]
    set cyn [expr {$cy0 + ($m_pnp-1)*$pp}]
    set xb [expr {$cx - 2.225}]     ;# base strap, left side
    set xc [expr {$cx + 2.97}]      ;# collector strap, right side
    set yb [expr {$cyn + 1.45}]     ;# nwnet line of the bases
    for {set i 0} {$i < $m_pnp} {incr i} {
        set cy [expr {$cy0 + $i*$pp}]
        # base n+ ring (li 0.945-1.305 um in from the cell edge): metal1
        # strap on its centre line; collector p+ ring (li 0.13-0.625):
        # strap 0.38 in
        gen_ring_strap $cx $cy 2.225 1.9
        gen_ring_strap $cx $cy 2.97 2.7
        # emitter: via1 field over the cell's emitter metal1 (3.05 um),
        # via2 up to the metal3 strap that joins the emitters
        via1_area [expr {$cx-1.465}] [expr {$cy-1.465}] [expr {$cx+1.465}] [expr {$cy+1.465}]
        vfield via2 $cx $cy 1.0
        # base: via1 column on the strap's left side; collector: on its
        # right side (metal2 strips join the cells)
        foreach d {-1.0 0.0 1.0} { via1 $xb [expr {$cy+$d}] }
        foreach d {-1.5 0.0 1.5} { via1 $xc [expr {$cy+$d}] }
    }
    vwire metal3 $cx $cy0 $cyn $::lw
    vwire metal2 $xb [expr {$cy0-1.2}] [expr {$yb+0.5}] 0.4
    vwire metal2 $xc [expr {$cy0-1.7}] [expr {$cyn+1.7}] 0.4
    vfield via2 $xb $yb 0.5
    vfield via2 $xc $cy0 0.5
    # ---------------- left column: shunt resistors (bottom) -----------
    # resistor cells are centred on their origin: 7.39 x 11.55 um; heads
    # at +-3.88 um.  r_nw: top head pnet, bottom nwnet; r_pw: top pwnet,
    # bottom cnet.
    set rh 5.775
    set rx1 [expr {0.205 + 7.39/2.0}]
    set rx2 [expr {$rx1 + 7.39 + 0.4}]     ;# guard rings 0.4 apart (p+ tap spacing 0.27)
    set rlist [list r_pw $rx2]
    if {$rnw} { set rlist [list r_nw $rx1 r_pw $rx2] }
    foreach {name rx} $rlist {
        box values [um $rx] [um $rh] [um $rx] [um $rh]
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_5p73 $name l $l_res guard 1
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set ox [expr {($bx1+$bx2)/2.0/200.0}]; set oy [expr {($by1+$by2)/2.0/200.0}]
        move to [um [expr {$rx-($ox-$bx1/200.0)}]] [um [expr {$rh-($oy-$by1/200.0)}]]
        select clear
    }
    set ht [expr {$rh + 3.88}]
    set hl [expr {$rh - 3.88}]
    if {$rnw} {
        # r_nw top head (pnet): metal2 up to the lowest PNP emitter's field
        vfield via1 $cx $ht 0.8
        vwire metal2 $cx $ht [expr {$cy0-1.0}] 0.8
        # r_nw bottom head (nwnet): metal2 down to its metal3 line at y = 0.5
        vfield via1 $rx1 $hl 0.8
        vwire metal2 $rx1 $hl 0.5 0.8
        vfield via2 $rx1 0.5 0.8
    }
    # r_pw heads: via stacks to their metal3 lines
    stack13 $rx2 $ht 0.8
    stack13 $rx2 $hl 0.8
    # ---------------- NPN array ---------------------------------------
    # left edge: the deep n-well (0.4 inside the cell) 4.5 um from the PNP
    # ring's n-well, and 0.6 um from r_pw's guard ring
    set xa [expr {max($x0 + $wb + 0.4 + 4.5 - 0.4, $rx2 + 7.39/2.0 + 0.6)}]
    place_fixed $npn q_npn $xa 0 $ncol $nrow
    set xpw [expr {$xa + 1.7}]                     ;# pwnet spine (metal2)
    set xcs [expr {$xa + ($ncol-1)*$np + 6.4}]     ;# cnet spine (metal2)
    set xcr [expr {$xa + 0.795}]                   ;# first column's collector ring, left side
    set xcl [expr {$xa + ($ncol-1)*$np + 7.825}]   ;# last column's, right side
    set xe_last [expr {$xa + ($ncol-1)*$np + 4.31}]
    # collector: the cells' n+ rings overlap into one 0.29 um metal1 mesh;
    # metal1 plates widen it between the p-bases (0.66 um from their rings)
    for {set c 1} {$c < $ncol} {incr c} {
        set xm [expr {$xa + ($c-1)*$np + 7.825}]
        R metal1 [expr {$xm-1.2}] 0.65 [expr {$xm+1.2}] [expr {$ha-0.65}]
    }
    for {set r 1} {$r < $nrow} {incr r} {
        set ym [expr {($r-1)*$npy + $npy + 0.795}]
        R metal1 [expr {$xa+0.65}] [expr {$ym-1.2}] [expr {$xa+$wa-0.65}] [expr {$ym+1.2}]
    }
    R metal1 [expr {$xa+0.65}] 0.65 [expr {$xa+2.0}] [expr {$ha-0.65}]
    R metal1 [expr {$xa+$wa-2.0}] 0.65 [expr {$xa+$wa-0.65}] [expr {$ha-0.65}]
    R metal1 [expr {$xa+0.65}] 0.65 [expr {$xa+$wa-0.65}] 2.0
    R metal1 [expr {$xa+0.65}] [expr {$ha-2.0}] [expr {$xa+$wa-0.65}] [expr {$ha-0.65}]
    for {set r 0} {$r < $nrow} {incr r} {
        set ye [expr {$r*$npy + $ye0}]
        set yq [expr {$r*$npy + 2.805}]
        for {set c 0} {$c < $ncol} {incr c} {
            set ex [expr {$xa + $c*$np + 4.31}]
            # emitter (metal1 1.01 um wide in the cell, 1.01 or 2.01 um
            # tall): a 2 x 2 or 2 x 4 via1 field
            via1_area [expr {$ex-0.445}] [expr {$ye-$eh}] [expr {$ex+0.445}] [expr {$ye+$eh}]
            # base: via1 on the bottom side of the base ring's metal1
            foreach d {-1.0 0.0 1.0} { via1 [expr {$ex+$d}] $yq }
        }
        set x_e0 [expr {$xa + 4.31 - 0.445}]
        hwire metal2 $ye $x_e0 [expr {$xcs+0.4}] 0.8
        hwire metal2 $yq [expr {$xpw-0.25}] [expr {$xe_last+1.2}] 0.5
    }
    # (up to the PNP collectors' line where the left column is taller)
    vwire metal2 $xpw 2.805 [expr {max(($nrow-1)*$npy + 2.805, $cy0 + 0.25)}] 0.5
    # ---------------- metal3 lines from the left column ---------------
    # {y x_from x_to net}: x_to is where the line lands (via2 on a spine,
    # or a via stack on the collector ring)
    set lines [list \
        [list $yb $xb $xcr $nwnet] \
        [list $cy0 $xc $xpw $pwnet] \
        [list $ht $rx2 $xpw $pwnet] \
        [list $hl $rx2 $xcs $cnet]]
    if {$rnw} { lappend lines [list 0.5 $rx1 $xcr $nwnet] }
    foreach l $lines {
        lassign $l y xf xt net
        hwire metal3 $y $xf $xt $::lw
        if {$net ne $nwnet} { vfield via2 $xt $y 0.5; continue }
        if {$y < $ha - 1.0} { stack13 $xt $y 0.5; continue }
        # above a two-row array: down to the first column's collector ring
        # in metal2 (0.4 um left of the pwnet spine's edge)
        vfield via2 $xt $y 0.5
        vwire metal2 $xt [expr {$ha - 1.2}] $y 0.5
        vfield via1 $xt [expr {$ha - 1.2}] 0.5
    }
    # the PNP region's n-well ring tap joins nwnet where the bases' line
    # crosses its right side
    stack13 [expr {$x0+$wb-0.45}] $yb 0.4
    # the cnet spine spans the emitter buses and the r_pw line
    vwire metal2 $xcs [expr {min($hl, $ye0)-0.4}] [expr {($nrow-1)*$npy + $ye0 + 0.4}] 0.8
    # ---------------- pins --------------------------------------------
    # pnet: the emitters' strap carried on over the array to the right
    # edge at the top emitter's height
    set xr [expr {$xa + $wa - 0.5}]
    hwire metal3 $cyn $cx $xr $::lw
    vfield via2 $xr $cyn 0.6
    pin $pnet metal2 [expr {$xr-0.3}] [expr {$cyn-0.3}] [expr {$xr+0.3}] [expr {$cyn+0.3}]
    # cnet: on its spine, between the first two emitter buses
    set yc [expr {$npy + 0.6}]
    pin $cnet metal2 [expr {$xcs-0.4}] [expr {$yc-0.5}] [expr {$xcs+0.4}] [expr {$yc+0.5}]
    # pwnet: the r_pw line carried on over the array to the right edge
    hwire metal3 $ht $xpw $xr $::lw
    vfield via2 $xr $ht 0.6
    pin $pwnet metal2 [expr {$xr-0.3}] [expr {$ht-0.3}] [expr {$xr+0.3}] [expr {$ht+0.3}]
    # nwnet: a via1 on the last column's collector ring, right side
    set yn [expr {2*$npy + 0.15}]
    vfield via1 $xcl $yn 0.5
    pin $nwnet metal2 [expr {$xcl-0.25}] [expr {$yn-0.25}] [expr {$xcl+0.25}] [expr {$yn+0.25}]
    # pnet reaches scr_n's n+ ring in metal2 from the r_nw-to-emitter
    # strap, leftwards, at a height free of metal2 (::scr_an_bridge: x y)
    set ::scr_an_bridge [expr {$rnw ? [list $cx [expr {($ht + $cy0 - 1.465)/2.0}]] : {}}]
    # bounding box of the protected contents
    return [list 0 0 [expr {$xa+$wa}] $H]
}

# Closed p+ guard ring (psubdiff tap ring, li + metal1 over it) at 'gap'
# outside box bb, tied to net vss.  Returns the ring's outer box.
proc guard_ring {bb gap w net} {
    lassign $bb x1 y1 x2 y2
    set x1 [expr {$x1-$gap-$w}]; set y1 [expr {$y1-$gap-$w}]
    set x2 [expr {$x2+$gap+$w}]; set y2 [expr {$y2+$gap+$w}]
    tapring psubdiff psubdiffcont $x1 $y1 $x2 $y2 $w
    pin $net metal1 $x1 $y1 [expr {$x1+$w}] [expr {$y1+$w}]
    return [list $x1 $y1 $x2 $y2]
}
