#!/usr/bin/env tclsh
# analysis/handover.tcl -- the PS zap with a chip's decoupling on the
# unpowered VDD (bench mode PSC100) by hand: why the pad pair as first drawn
# settled in 26-52 ns, and why scr_pv (scr_p with its n-well on VDD) settles
# it within the ramp.  Every figure is printed with its reason and written
# to build/handover_hand.tsv (name value unit reason); tests/20_hand.test
# holds the relations, tests/35_xcheck.test the figures beside the benches.
#
#   tclsh analysis/handover.tcl      (make hand, after analysis/hand.tcl)
#
# Inputs, read, not typed: the kit's pnp_05v5 and npn_05v5 cards (bf, ikf,
# xtb), build/hand.tsv (the SCR path at 20 mA, the trigger currents, the
# bypass time), build/params.tcl (the PD diode's area, m_pnp, m_npn), the
# pulse of benches/pulse.sp and the PSC100 rail of harness/bench.tcl.
source [file join [file dirname [info script]] .. harness lib.tcl]
set rows {}
interp alias {} say {} hand_say
proc card {dev} {
    set f [file join [pdk_root] sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__${dev}.model.spice]
    if {![file readable $f]} { die "kit model card $f missing" }
    set t [slurp $f]
    set v [dict create]
    foreach k {bf ikf xtb} {
        if {![regexp "(?:^|\\s)$k = '?(\[0-9.eE+-\]+)" $t -> x]} { die "no $k in $f" }
        dict set v $k $x
    }
    return $v
}
# Gummel-Poon forward beta at collector current ic per device and
# temperature t (C): bf (T/Tnom)^xtb over the high-injection factor qb
proc beta {c ic t} {
    set qb [expr {0.5*(1.0 + sqrt(1.0 + 4.0*$ic/[dict get $c ikf]))}]
    expr {[dict get $c bf]*pow(($t+273.15)/300.15, [dict get $c xtb])/$qb}
}
set hf [file join $::build hand.tsv]
if {![file readable $hf]} { die "no $hf: run analysis/hand.tcl first (make hand)" }
set hh [dict create]
foreach l [lrange [split [string trim [slurp $hf]] \n] 1 end] { dict set hh {*}[lrange [split $l \t] 0 1] }
foreach n {v_pulse_byp vh_scr i_trig i_trig_need t_bypass} { if {![dict exists $hh $n]} { die "$hf has no $n" } }
set p [load_params]
foreach n {area_pd m_pnp m_npn npn_dev} { if {![dict exists $p $n]} { die "build/params.tcl has no $n" } }
if {![regexp {(?n)^Iz 0 zap pwl\(0 0 ([0-9.]+)n ([0-9.]+)m } [slurp [file join $::etrix_root benches pulse.sp]] -> trise_ns ipk_ma]} { die "benches/pulse.sp: no 'Iz 0 zap pwl(0 0 <t>n <i>m ...' line" }
if {![regexp {(?n)^dict set zapdut clamp_pad,PSC100 .*\{Cfl rfl 0 ([0-9.]+)p\}} [slurp [file join $::etrix_root harness bench.tcl]] -> cdd_pf]} { die "harness/bench.tcl: no PSC100 rail capacitor" }
set ipk [expr {$ipk_ma*1e-3}]; set trise [expr {$trise_ns*1e-9}]; set cdd [expr {$cdd_pf*1e-12}]
set pnp [card pnp_05v5_W3p40L3p40]
set npn [card [string map {sky130_fd_pr__ {}} [dict get $p npn_dev]]]
# the PD diode in the bench view: its vertical substrate pnp, one 3.4 um
# emitter per 11.56 um^2 (harness/lib.tcl phys_netlist)
set m_pd [expr {max(1, round([dict get $p area_pd]/(3.4*3.4)))}]
set vf [dict get $hh v_pulse_byp]
puts "PS zap with [format %g $cdd_pf] pF on the unpowered VDD (PSC100) by hand:"
say i_zap $ipk A "the pulse of benches/pulse.sp: [format %g $ipk_ma] mA after a [format %g $trise_ns] ns ramp"
say c_vdd $cdd F "the PSC100 rail of harness/bench.tcl (a chip's core decoupling)"
say v_final $vf V "the pad at the end of the flat top: the PS SCR and its string bypass at the pulse current (build/hand.tsv v_pulse_byp)"
# ---- 1. as first drawn: scr_p's n-well its own, the PD diode alone on VDD -------
# The PD diode (p+ / n-well on VDD) is a vertical pnp whose collector is
# the substrate: of the current it carries only 1/(beta+1), its base
# current, charges VDD; the rest goes to VSS.  The pad sits at VDD + Veb,
# so it creeps up with VDD until scr_p has taken the whole pulse.  With
# scr_p's path slope r_on (from vh_scr at no current to v_pulse_byp at the
# pulse), I_pd = I - (VDD + Veb - vh)/r_on and dVDD/dt = I_pd/((beta+1) C):
# one time constant tau = (beta+1) C r_on.  The pad is inside +-10 % once
# I_pd r_on < 0.1 v_final, from I_pd = I at the end of the ramp (the
# bench's PD path still carries 19.8 mA at 10 ns, ss 125 C).  r_on here is
# the chord from vh_scr to v_final, steeper than the path's slope near
# 20 mA, and beta is taken at the full pulse, its lowest: so tau and the
# settling are upper bounds, the order and the trend, not the figure.
set ron [expr {($vf - [dict get $hh vh_scr])/$ipk}]
say r_on $ron ohm "scr_p's path, the chord from vh_scr [format %.3f [dict get $hh vh_scr]] V at no current to v_final at [format %g $ipk_ma] mA (SCR and bypass; the bench's slope is 44-55 ohm between 10 and 19 mA)"
foreach t {-40 27 125} {
    set b [beta $pnp [expr {$ipk/$m_pd}] $t]
    say beta_pd_$t $b x "the PD diode's pnp at $t C, the whole pulse on its $m_pd emitters: bf [dict get $pnp bf] (T/300 K)^[dict get $pnp xtb] over the high-injection factor (ikf [format %.3g [dict get $pnp ikf]] A)"
    say f_vdd_$t [expr {1.0/($b+1.0)}] x "the share of the PD current that charges VDD at $t C, 1/(beta+1); the rest is collector current into the substrate"
    set tau [expr {($b+1.0)*$cdd*$ron}]
    say tau_creep_$t $tau s "(beta+1) C r_on at $t C: how slowly VDD, and the pad on it, climb while the PD path hands the pulse to scr_p"
    say settle_drawn_$t [expr {$trise + $tau*log($ipk*$ron/(0.1*$vf))}] s "as first drawn, an upper bound: t_rise + tau ln(I r_on / 0.1 v_final); the bench gave 14-15 ns at -40 C, 26-52 ns at 27 and 125 C (cells/scr_pv/NOTES.md)"
}
# ---- 2. scr_pv: the n-well on VDD, no n-well shunt ---------------------------------
# The PNP of scr_pv is a second PD diode (emitter on the pad, base VDD)
# whose collector is the trigger node: its share of the ramp current, times
# beta/(beta+1), lifts ptrig until the NPN needs no more (i_trig_need).  The
# NPN's collector is then VDD itself: it sinks what charges VDD, so the
# rail stops at the few millivolts it reached and the pad no longer rides
# on it.  The share: the emitters' count against the PD diode's.
set share [expr {double([dict get $p m_pnp])/([dict get $p m_pnp] + $m_pd)}]
say pnp_share $share x "scr_pv's [dict get $p m_pnp] emitters against the PD diode's $m_pd: the share of the early pad current scr_pv's PNP takes"
set slope [expr {$ipk/$trise}]
foreach t {-40 27 125} {
    set b [beta $pnp [expr {[dict get $hh i_trig_need]/$share}] $t]
    set tt [expr {[dict get $hh i_trig_need]*($b+1.0)/$b/($share*$slope)}]
    # before the NPN fires: the ramp's charge so far, its base share on VDD
    set q [expr {$slope*$tt*$tt/2.0/($b+1.0)}]
    say t_trig_$t $tt s "scr_pv at $t C: the time on the ramp at which its PNP's collector current reaches i_trig_need [format %.3g [dict get $hh i_trig_need]] A (collector share beta/(beta+1), beta [format %.2f $b] at that current)"
    say dv_vdd_trig_$t [expr {$q/$cdd}] V "VDD when the NPN fires at $t C: the base share of the ramp's charge to t_trig on C; against 0.1 v_final = [format %.3f [expr {0.1*$vf}]] V the rail no longer moves the pad, so PSC100 settles as PS does on the tile's 10 pF rail"
}
# ---- 3. the cost: a fast legal pad edge with VDD powered ---------------------------
# The detector fires on any pad edge faster than its RC (so did scr_p's):
# it injects i_trig into ptrig for about t_bypass.  In scr_p the NPN then
# drew its collector current from the pad through the PNP and r_nw (the
# pad driver sagged); in scr_pv it draws from VDD, while the PNP stays off
# (pad <= VDD + 0.18 V): the supply delivers beta_npn i_trig, not latched.
set bn [beta $npn [expr {[dict get $hh i_trig]*20.0/[dict get $p m_npn]}] 27]
set ivdd [expr {$bn*[dict get $hh i_trig]}]
say beta_npn $bn x "scr_pv's NPN at 27 C with the detector's i_trig on its [dict get $p m_npn] emitters (bf [dict get $npn bf], ikf [format %.3g [dict get $npn ikf]] A per emitter, at about 20 i_trig in all)"
say i_vdd_legal $ivdd A "what VDD delivers while the detector fires on a fast legal pad edge: beta_npn i_trig (upper bound: the bypass and r_pw take part of i_trig)"
say q_vdd_legal [expr {$ivdd*[dict get $hh t_bypass]}] C "that current for t_bypass [format %.3g [dict get $hh t_bypass]] s: the charge the supply gives per such edge (upper bound; the inverter's drive falls as rc recovers)"
hand_write handover_hand.tsv
puts "handover by hand: [llength $rows] figures -> build/handover_hand.tsv"
