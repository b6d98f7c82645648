#!/usr/bin/env tclsh
# harness/xcheck.tcl -- the hand analysis beside the benches (make xcheck;
# tests/35_xcheck.test).
#
# Each figure the hand analysis predicts (build/hand.tsv) is held against
# the bench figure it predicts, with the tolerance the hand model deserves
# (given and argued per line below).  The tolerances are below a factor of 2
# wherever the hand model is a real prediction, so a bench that is off by 2,
# has its sense swapped or takes a min for a max is caught.  Writes
# build/xcheck.md and build/xcheck.tsv; exit 3 if any pair disagrees (a
# failing figure: the unmet list carries it, view xcheck), 2 on a bad input.
#
#   tclsh harness/xcheck.tcl ?-kminus1 RESULTS?
# -kminus1 names the results of the holding bench run with k-1 diodes (the
# planted fault of tests/30_bench.test), for the hand's Vh(k-1).
source [file join [file dirname [info script]] lib.tcl]
set km1 ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "-kminus1"} { set km1 [lindex $argv 1] } elseif {[llength $argv]} { die "usage: tclsh harness/xcheck.tcl ?-kminus1 RESULTS?" }
proc tsvrows {f} {
    if {![file readable $f]} { return {} }
    lmap l [lrange [lsearch -all -inline -not -glob [split [string trim [slurp $f]] \n] #*] 1 end] {split $l \t}
}
set hand [dict create]
set hunit [dict create]
foreach r [tsvrows [file join $::build hand.tsv]] { dict set hand [lindex $r 0] [lindex $r 1]; dict set hunit [lindex $r 0] [lindex $r 2] }
# a figure in the hand analysis's unit, scaled to read (harness/lib.tcl show)
proc hshow {n v} { string trim [show $v [list [expr {[dict exists $::hunit $n] ? [dict get $::hunit $n] : ""}] 1]] }
if {![dict size $hand]} { die "build/hand.tsv missing: run 'make hand' first" }
set res [tsvrows [file join $::build results.tsv]]
if {![llength $res]} { die "build/results.tsv missing: run 'make sim' or 'make sim-short' first" }
proc pick {rows block fig {cond {}}} {
    lmap r $rows {expr {[lindex $r 0] eq $block && [lindex $r 1] eq $fig && [string is double -strict [lindex $r 5]] && ($cond eq "" || [string match $cond "[lindex $r 2] [lindex $r 3] [lindex $r 9]"]) ? $r : [continue]}}
}
proc hv {n} { if {![dict exists $::hand $n]} { die "build/hand.tsv has no $n" }; dict get $::hand $n }
set out {}
# kind: rel (|bench/hand - 1| <= tol), floor (bench >= hand*(1-tol))
proc pair {what hand_name hval sel pickfn kind tol why} {
    if {![llength $sel]} { lappend ::out [list $what $hand_name $hval "" "" $kind $tol FAIL "no bench figure measured"]; return }
    set vals [lmap r $sel {lindex $r 5}]
    set bv [tcl::mathfunc::$pickfn {*}$vals]
    set r [lindex $sel [lsearch -real $vals $bv]]
    set where "[lindex $r 2] [lindex $r 3]C [lindex $r 9]"
    switch $kind {
        rel   { set ok [expr {abs($bv - $hval) <= $tol*abs($hval)}] }
        floor { set ok [expr {$bv >= $hval*(1 - $tol)}] }
    }
    lappend ::out [list $what $hand_name $hval $bv $where $kind $tol [expr {$ok ? "PASS" : "FAIL"}] $why]
}
# 1. Vh with the design k at 125 C: hand = lowest bare-SCR Vh + k x the
#    lowest diode drop at Ih, both from 200 us characterisation ramps; the
#    bench traces the whole clamp (SCR, string, detector, bypass).  Same
#    devices, same temperature: 10 %.  The paths whose current returns
#    through the SCR's cathode as the sum has it: VV, PS, and ND with VSS
#    tied to the pad.  Not NDF (ND with VSS floating): there the current
#    also leaves through the string's substrate pnps into the floating
#    substrate; its own sum is 1b.
set vh_tied [lmap r [concat [pick $res clamp_pwr hold_v125] [pick $res clamp_pad hold_v125]] {expr {[lindex $r 9] eq "NDF" ? [continue] : $r}}]
pair "holding voltage, k diodes, 125 C (lowest; VV, PS, ND with VSS tied)" vh_k [hv vh_k] $vh_tied min rel 0.10 \
    "same devices and temperature; the bench adds the detector and bypass leakage and the string's substrate pnps; NDF has its own sum (next line)"
# 1b. Vh on NDF: the hand sum with the k - 1 diodes after the blocking
#    diode at its substrate pnp's base current (analysis/hand.tcl,
#    vh_ndf_k) is a lower bound (the bench reads about 15 % above it: the
#    sum takes the largest beta of the three corners and an ideal junction,
#    both of which put more current past the string): floor, no tolerance.
#    A bench figure below it is a string shorted past the blocking diode:
#    det_rc_lo's bypass, its gate on VSS, conducts when VSS floats 0.5 V
#    above the pad (1.957 V at ff 125 C against the sum's 2.13 V; the
#    unmet list carries it, cells/det_rc/NOTES.md).
pair "holding voltage on NDF, k diodes, 125 C (lowest)" vh_ndf_k [hv vh_ndf_k] [pick $res clamp_pad hold_v125 {* * NDF}] min floor 0 \
    "a lower bound: the string carries the blocking diode's base current; below it the string is shorted (a conducting bypass)"
# 2. Vh with k-1 diodes: the same sum with one diode less, against the
#    bench run with k-1 (10 %).
if {$km1 ne ""} {
    pair "holding voltage, k-1 diodes, 125 C" vh_km1 [hv vh_km1] [pick [tsvrows $km1] clamp_pwr hold_v125] min rel 0.10 "as above, one diode less"
}
# 2b. The clamp variants (make's full set; make test runs none and takes
#    them from the committed 9-point record of these very sources,
#    reports/results_full.tsv): the bare SCR's holding voltage, hand vh_scr,
#    against clamp_pwr_k0's (no string; the bench adds the detector, the
#    bypass and R_sub), 10 % as the pair above; and the string diode's drop
#    at the holding current, hand vd_ih, against the step per diode from k
#    = 0 to k = 3 at the same point, (Vh(k3) - Vh(k0)) / 3, the lowest over
#    the points at 125 C: 15 % (each variant holds at its own current).
set vres [lmap r $res {expr {[regexp {^clamp_(pad|pwr)_k[0-3]$} [lindex $r 0]] ? $r : [continue]}}]
set vsrc "build/results.tsv"
if {![llength $vres]} {
    set rf [file join $::etrix_root reports results_full.tsv]
    if {[file readable $rf] && [regexp {^# sources ([0-9a-f]+)} [slurp $rf] -> rfp] && $rfp eq [sources_fingerprint]} {
        set vres [lmap r [tsvrows $rf] {expr {[regexp {^clamp_(pad|pwr)_k[0-3]$} [lindex $r 0]] ? $r : [continue]}}]
        set vsrc "reports/results_full.tsv"
    }
}
set v0 [pick $vres clamp_pwr_k0 hold_v125]
pair "bare SCR holding voltage (clamp_pwr_k0), 125 C (lowest; $vsrc)" vh_scr [hv vh_scr] $v0 min rel 0.10 \
    "same SCR; the bench adds the detector, the bypass and R_sub"
set steps {}
foreach r3 [pick $vres clamp_pwr_k3 hold_v125] {
    foreach r0 $v0 {
        if {[lrange $r0 2 3] eq [lrange $r3 2 3] && [lindex $r0 9] eq [lindex $r3 9] && [lindex $r0 11] eq [lindex $r3 11]} {
            lappend steps [lreplace $r3 0 5 vd_step vd_step {*}[lrange $r3 2 4] [expr {([lindex $r3 5] - [lindex $r0 5])/3.0}]]
        }
    }
}
pair "diode drop at the holding current, (Vh(k3) - Vh(k0)) / 3, 125 C (lowest; $vsrc)" vd_ih [hv vd_ih] $steps min rel 0.15 \
    "one diode_pd2nw_05v5 at the holding current; each variant holds at its own current"
# 3. The 20 mA pulse with the bypass on: hand = SCR at 20 mA (worst
#    corner) + 20 mA x the bypass nfet's Ron; the bench adds the trigger
#    overshoot and the string's share.  15 %.
pair "pad voltage, 20 mA pulse, bypass on (highest)" v_pulse_byp [hv v_pulse_byp] [pick $res clamp_pwr pad_v_pulse] max rel 0.15 \
    "hand: SCR at 20 mA + 20 mA x Ron(bypass); the bench adds the trigger overshoot"
# 3b. The trigger current: hand = the inverter pfet at |Vds| = 2 V with
#    its gate lifted by the edge through its own gate capacitance (AC
#    coupling ratio against C_det, characterised); the bench drives det_rc_hi
#    with a 10 ns edge into a trigger node held at 0 V.  The square law
#    makes the current steep in the gate drive: the bench's RC node reaches
#    0.44 V at the end of the edge where the AC ratio gives 0.49 V, and
#    with |Vgs| - |Vt| ~ 0.6 V that alone is 17 %; measured 32 % (ss -40 C,
#    hand the lower, on the safe side): 40 %, still far inside a factor 2.
pair "trigger current into the NPN base (lowest)" i_trig [hv i_trig] [pick $res det_rc trig_i "* * TRIG"] min rel 0.40 \
    "hand: pfet current at the coupled gate drive; steep in Vg (square law)"
# 3c. The trigger current the SCR needs (the trig_margin row's
#    denominator): hand = Vbe(T) over the drawn shunt in parallel with
#    R_sub at the trigger's substrate corner (analysis/substrate.tcl,
#    build/substrate_hand.tsv); the bench finds the least trigger current
#    after which the bare SCR stays latched, by bisection
#    (benches/trigneed.sp), the highest over the device corners and the
#    three SCRs at that temperature.  The hand's Vbe is a fixed 0.85 V at
#    -40 C falling 2 mV/K and takes no base current for the regeneration:
#    the bench read 10-25 % above it (ss -40 C: 0.669 against 0.609 mA;
#    ss 125 C: 0.359 against 0.290 mA); 35 %, inside a factor 2.
set shand [dict create]
foreach r [tsvrows [file join $::build substrate_hand.tsv]] { dict set shand [lindex $r 0] [lindex $r 1]; dict set hunit [lindex $r 0] [lindex $r 2] }
source [file join $::etrix_root spec substrate.tcl]
foreach t {-40 27 125} {
    set hn i_trig_need_${substrate_trig_worst}_$t
    if {![dict exists $shand $hn]} { die "build/substrate_hand.tsv has no $hn (make hand)" }
    pair "trigger current the SCR needs, substrate $substrate_trig_worst, $t C (highest)" $hn [dict get $shand $hn] [pick $res det_rc trig_need "* $t *"] max rel 0.35 \
        "hand: Vbe over the shunt || R_sub; bench: the bare SCR's latch by bisection, the regeneration's base current on top"
}
# 4. Power-up: the detector capacitor's C x dV/dt is a floor of the
#    clamp's power-up current (the gate and junction capacitances of the
#    inverters, the bypass nfet and the SCR, about 1 pF more, and junction
#    leakage come on top): the bench may not read less.
pair "power-up current, detector C x dV/dt (floor), clamp_pwr (lowest)" i_pwrup_c [hv i_pwrup_c] [pick $res clamp_pwr pwrup_i] min floor 0.05 \
    "a floor: the other capacitances (~1 pF) and leakage add to it"
# 5. Pad leakage: hand = the sum of the reverse junction currents at the
#    pad (characterised per device, worst corner); the bench solves the
#    whole clamp with the string's substrate pnps.  Junction currents over
#    the corners spread by about 2x: a factor of 2 (rel 0.5 on the low side
#    is 2x, on the high side 1.5x; taken as |ratio - 1| <= 0.6).
# At 27 C the bench's row is the current held 5 ms after the ramp, an upper
# bound where a node floats (spec/spec.tcl, leak_27): with the trigger
# node unshunted (substrate corners typ and open) clamp_pad's held figure
# was 2.1x its own DC operating point at ff 27 C (34.1 pA held, 15.9 pA at
# DC), while the hand analysis is a DC sum: so it is compared with the
# bench's DC operating point (xchk_leak_27_dc), the same bias settled.
pair "pad leakage, 27 C, DC operating point (highest)" leak_pad_27 [hv leak_pad_27] [pick $res clamp_pad xchk_leak_27_dc] max rel 0.6 \
    "sum of characterised junction currents vs the solved clamp's DC operating point"
pair "pad leakage, 125 C (highest)" leak_pad_125 [hv leak_pad_125] [pick $res clamp_pad leak_125] max rel 0.6 \
    "sum of characterised junction currents vs the solved clamp"

set md "# Hand analysis beside the benches\n\nGenerated by harness/xcheck.tcl from build/hand.tsv and the bench results. rel: |bench / hand - 1| within the tolerance; floor: bench at least hand x (1 - tolerance).\n\n| figure | hand | hand value | bench value | bench at | check | tolerance | verdict | why this tolerance |\n|---|---|---|---|---|---|---|---|---|\n"
set tsv "figure\thand\thand_value\tbench_value\tbench_at\tkind\ttol\tverdict\twhy\n"
set nf 0
foreach o $out {
    lassign $o what hn hval bv where kind tol st why
    if {$st ne "PASS"} { incr nf }
    append md "| $what | $hn | [hshow $hn $hval] | [expr {$bv eq "" ? "-" : [hshow $hn $bv]}] | $where | $kind | $tol | $st | $why |\n"
    append tsv [join $o \t] \n
    puts [format "xcheck %-4s %-58s hand %-10s bench %-10s %s" $st $what [hshow $hn $hval] [expr {$bv eq "" ? "-" : [hshow $hn $bv]}] $where]
}
spit [file join $::build xcheck.md] $md
spit [file join $::build xcheck.tsv] $tsv
exit [expr {$nf ? 3 : 0}]
