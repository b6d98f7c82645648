#!/usr/bin/env tclsh
# analysis/substrate.tcl -- the substrate under each SCR by hand, beside its
# extraction (harness/substrate.tcl): the doping and its resistivity against
# temperature, the depletion at each corner of spec/substrate.tcl, whether
# the necks of the trigger region pinch, and a closed form for the trigger
# tap to VSS resistance where none does.  Every figure is printed with its
# reason and written to build/substrate_hand.tsv (name value unit reason).
#
#   tclsh analysis/substrate.tcl
#
# Run by 'make substrate' before the extraction, which takes each corner's
# depletion width from it (wdep_<corner>); tests/44_substrate.test holds the
# extraction against it.  Sourced, it only defines its procs (the tests
# call them).
source [file join [file dirname [info script]] .. harness lib.tcl]
# the narrowest neck of a dict name -> width, and whether a depletion w
# (from each side) shuts it: {name width pinched}
proc narrowest_neck {necks} {
    set best ""
    dict for {n w} $necks { if {$best eq "" || $w < [lindex $best 1]} { set best [list $n $w] } }
    if {$best eq ""} { error "no neck" }
    return $best
}
proc pinched {necks w} {
    lassign [narrowest_neck $necks] n wn
    expr {2.0*$w > $wn ? 1 : 0}
}
if {[file normalize [info script]] ne [file normalize $::argv0]} return
source [file join $::etrix_root spec substrate.tcl]
set rows {}
interp alias {} say {} hand_say
set q 1.602e-19
set eps [expr {11.7*8.854e-14}]    ;# F/cm
set kT 0.025852
set ni 1.0e10
puts "substrate by hand:"

# ---- 1. doping: the kit's own junction card, beside the process figure -------
# The pnp_05v5 card's n-well to substrate capacitance per area (cjc area
# term) and its built-in voltage vjc: for an abrupt one-sided junction
# C0 = sqrt(q eps N / (2 Vbi)), so N = 2 C0^2 Vbi / (q eps).  (The card's
# grading mjc = 0.24 says the junction is not abrupt: a cross-check of the
# order, not a second value.)
set card [file join [pdk_root] sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__pnp_05v5_W3p40L3p40.model.spice]
if {![file readable $card]} { die "kit model card $card missing" }
set t [slurp $card]
if {![regexp {cjc = '([0-9.eE+-]+)\*5\.17\*5\.17} $t -> cja] || ![regexp {vjc = ([0-9.eE+-]+)} $t -> vjc]} { die "no cjc area term or vjc in $card" }
set c0 [expr {$cja*1e8}]           ;# F/um^2 -> F/cm^2
set n_card [expr {2.0*$c0*$c0*$vjc/($q*$eps)}]
say n_card $n_card cm^-3 "background doping the pnp_05v5 card implies (cjc [format %.4g $cja] F/um^2, vjc $vjc V, abrupt one-sided junction); SkyWater's process assumptions give 8e14 (spec/substrate.tcl)"
say island_um 5.17 um "the PNP's n-well island side: the card's cjc area term is 5.17 x 5.17 um (the fixed cell's nbase)"

# ---- 2. resistivity and its temperature ---------------------------------------
# hole mobility, Caughey-Thomas at 300 K; the lattice term of the lightly
# doped substrate falls as T^-2.2
proc mu_p {n} { expr {54.3 + (470.5-54.3)/(1.0 + pow($n/2.35e17, 0.88))} }
foreach c [dict keys $substrate_corners] {
    set na [dict get $substrate_corners $c na]
    set rho [expr {1.0/($q*$na*[mu_p $na])}]
    say rho_$c $rho ohm.cm "corner $c: background $na cm^-3, mobility [format %.0f [mu_p $na]] cm^2/Vs at 27 C (the documented 'about 17 ohm cm' at 8e14)"
}
foreach t $substrate_temps {
    say rho_scale_$t [expr {pow(($t+273.15)/300.0, $substrate_mu_exp)}] x "resistance at $t C over 27 C: (T / 300 K)^$substrate_mu_exp"
}

# ---- 3. depletion and the necks -----------------------------------------------
# The trigger region's p-substrate below the p-well (0.75 um) is bounded by
# n-wells on both sides of each neck: between the two stacked PNP islands
# (the kit's array pitch 6.44 less the island 5.17) and between an island
# and the n-well ring (the island sits 0.765 um inside its cell, the cell
# 1.97 um inside the frame, the ring's inner edge 1.0 um inside the frame:
# harness/magic/scr_core.tcl).  A neck narrower than twice the depletion
# width is shut below the p-well.
set necks [dict create islands [expr {6.44-5.17}] ring [expr {0.765+1.97-1.0}]]
dict for {n w} $necks { say neck_$n $w um "p-substrate between [expr {$n eq "islands" ? "the two PNP islands" : "an island and the n-well ring"}]" }
lassign [narrowest_neck $necks] nmin wmin
foreach c [dict keys $substrate_corners] {
    set na [dict get $substrate_corners $c na]
    set vr [dict get $substrate_corners $c vr]
    if {$vr eq "none"} {
        set w 0.0
        set why "no depletion (junctions forward-biased or flooded)"
    } else {
        set vbi [expr {$kT*log($na*$substrate_nd/($ni*$ni))}]
        set w [expr {sqrt(2.0*$eps*($vbi+$vr)/($q*$na))*1e4}]
        set why "sqrt(2 eps (Vbi [format %.2f $vbi] + $vr V) / (q $na)): one-sided, into the background"
    }
    say wdep_$c $w um $why
    set pc [pinched $necks $w]
    say pinched_$c $pc - "the narrowest neck ($nmin, [format %.2f $wmin] um) [expr {$pc ? "is" : "is not"}] narrower than twice the depletion: the trigger tap [expr {$pc ? "is cut from the bulk" : "reaches the bulk"}]"
}

# ---- 4. closed form, trigger tap to VSS, where nothing pinches ('min') ---------
# Three parts in series, at 27 C and the 'min' doping:
#  (a) down through the necks: from the p-well (0.75 um) to the n-well
#      junction depth (1.1 um) over the necks' area (the ring's interior less
#      the islands);
#  (b) spreading from that interior, taken as a disc of equal area at the
#      junction depth, out to the VSS taps: hemispherical shells from the
#      disc's equivalent radius 2a/pi to that plus the distance to the taps
#      (the ring's 1.4 um, then 1.5 um to the guard ring);
#  (c) crowding into the VSS taps: 0.5 um strips on three sides of the region
#      (the guard ring left and above, the resistors' rings below; the NPN
#      tubs' deep n-wells block the fourth), a strip of width w at distance
#      d from the current's source: rho / (pi l) ln(4 d / w).
set na [dict get $substrate_corners min na]
set rho [expr {1.0/($q*$na*[mu_p $na])*1e4}]    ;# ohm um
set wi [expr {2*1.97 + 6.7 + 2*0.4 - 2*1.4}]      ;# ring interior, across
set hi [expr {2*1.97 + 6.44 + 6.7 + 2*0.4 - 2*1.4}] ;# and along (two cells stacked)
set a_in [expr {$wi*$hi}]
set a_isl [expr {2*5.17*5.17}]
set r_a [expr {$rho*(1.1-0.75)/($a_in-$a_isl)}]
set a [expr {sqrt($a_in/3.14159265)}]
set ah [expr {2*$a/3.14159265}]
set s [expr {1.4 + 1.5}]
set r_b [expr {$rho/(2*3.14159265)*(1.0/$ah - 1.0/($ah+$s))}]
set l [expr {2*$hi + $wi + 2*2.8}]
set r_c [expr {$rho/(3.14159265*$l)*log(4*($s+1.1)/0.5)}]
say r_tv_down $r_a ohm "(a) rho x 0.35 um / [format %.1f [expr {$a_in-$a_isl}]] um^2 of necks ([format %.2f $wi] x [format %.2f $hi] um interior less two 5.17 um islands)"
say r_tv_spread $r_b ohm "(b) hemispherical shells from [format %.2f $ah] um (a disc of the interior's area) to [format %.2f [expr {$ah+$s}]] um"
say r_tv_taps $r_c ohm "(c) strips of 0.5 um, [format %.1f $l] um of them, [format %.1f [expr {$s+1.1}]] um from the source"
say r_trig_vss_min [expr {$r_a+$r_b+$r_c}] ohm "trigger tap to VSS at 27 C, corner min, by hand (scr_p and scr_n alike: the same core)"
set r_min [expr {$r_a+$r_b+$r_c}]

# ---- 5. the network of the pre-layout netlists --------------------------------
# R_sub from the trigger tap to VSS at each corner and bench temperature
# (harness/lib.tcl sub_network reads these): where the narrowest neck does
# not pinch, the closed form above scaled with temperature; where it
# pinches, open.  The collector region's parallel path through the bulk is
# not estimated by hand (the extraction's network reduced onto the tap,
# sub_reduce, puts it about 20 % below the tap's own path at 'min').
foreach c [dict keys $substrate_corners] {
    set pc [expr {[lindex [lsearch -inline -index 0 $rows pinched_$c] 1]}]
    foreach t $substrate_temps {
        set sc [expr {pow(($t+273.15)/300.0, $substrate_mu_exp)}]
        if {$pc} {
            say rsub_${c}_$t inf ohm "pre-layout R_sub, corner $c, $t C: the narrowest neck pinches, no path"
        } else {
            say rsub_${c}_$t [expr {$r_min*$sc}] ohm "pre-layout R_sub, corner $c, $t C: the closed form x [format %.3f $sc] (rho_scale_$t)"
        }
    }
}
# ---- 6. the trigger current the SCR needs against what the detector delivers ---
# The detector must lift the NPN base (the tap) to Vbe against the drawn
# shunt r_pw and now R_sub in parallel: I_need = Vbe(T) (1/r_shunt +
# 1/R_sub).  Vbe(T) from the hand analysis's -40 C figure (0.85 V) falling
# 2 mV/K; r_shunt and the delivered current (the inverter's pfet with the
# gate coupling, lowest over the corners) from build/hand.tsv.  At 'open'
# this is the hand analysis's i_trig_need at -40 C.
set hf [file join $::build hand.tsv]
if {![file readable $hf]} { die "no $hf: run analysis/hand.tcl first (make hand)" }
set hh [dict create]
foreach l [lrange [split [string trim [slurp $hf]] \n] 1 end] { dict set hh {*}[lrange [split $l \t] 0 1] }
foreach n {r_shunt i_trig} { if {![dict exists $hh $n]} { die "$hf has no $n" } }
set rsh [dict get $hh r_shunt]
set idel [dict get $hh i_trig]
foreach c [dict keys $substrate_corners] {
    foreach t $substrate_temps {
        set vbe [expr {0.85 - 2e-3*($t + 40)}]
        set rs [lindex [lsearch -inline -index 0 $rows rsub_${c}_$t] 1]
        set need [expr {$vbe/$rsh + ($rs eq "inf" ? 0.0 : $vbe/$rs)}]
        say i_trig_need_${c}_$t $need A "Vbe [format %.2f $vbe] V over r_shunt [format %.0f $rsh] ohm || R_sub [expr {$rs eq "inf" ? "open" : [format %.0f $rs]}] ohm; the detector delivers [format %.3g $idel] A by hand (x[format %.2f [expr {$idel/$need}]])"
    }
}
hand_write substrate_hand.tsv
puts "substrate by hand: [llength $rows] figures -> build/substrate_hand.tsv"
