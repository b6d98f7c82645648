#!/usr/bin/env tclsh
# harness/substrate.tcl -- the substrate network of each SCR at every
# substrate corner of spec/substrate.tcl and every temperature (make
# substrate, after the sign-off):
#
#   tclsh harness/substrate.tcl ?-cells {scr_p scr_pv scr_n}? ?-corners {min typ open}? ?-h 0.25? ?-out build/substrate.tsv? ?-solve 0|1?
#
# -solve 0 solves nothing: it writes the netlists from the network already
# in -out.
#
# For each SCR cell: the finite-volume solve of harness/klayout/substrate.py
# on the flattened GDS read-back (build/layout/<cell>/readback/<cell>_flat.mag,
# written by the sign-off) gives, at 300 K, the resistances between the
# trigger tap (trig), the PNP collector region (c) and the VSS taps (vss).
# Each corner sets the background doping and the bias of the n-well
# junctions, whose depletion width the hand analysis gives
# (build/substrate_hand.tsv, wdep_<corner>: analysis/substrate.tcl runs
# first, so the width is computed in one place); the temperatures scale
# the result by (T / 300 K)^mu_exp (the lightly doped substrate's hole
# mobility).  Writes build/substrate.tsv (cell corner temp_C r_trig_vss
# r_c_trig r_c_vss, ohm; 'inf' where a path is pinched shut; -out another
# file) and build/substrate.md (beside it, .md for .tsv), then the
# clamps' R+C netlists with the network (build/pex_sub/<clamp>_<corner>.spice,
# beside -out: see the end of this script).  The solves run
# NJOBS at a time (run_many), each bounded by its CG iteration count (maxit
# in substrate.py), not by a clock; one that fails writes 'error' and the
# script exits 1.  Exit 2 on a bad input (no read-back, no hand analysis,
# an unknown corner).  Sourced, it only defines sub_value (the tests call it).
source [file join [file dirname [info script]] lib.tcl]
# a resistance at 300 K scaled by f for the table; above 1 Tohm there is
# no path (a pinched neck conducts no hole current): 'inf'
proc sub_value {v f} {
    if {[string match -nocase *inf* $v] || $v > 1e12} { return inf }
    format %.4g [expr {$v*$f}]
}
if {[file normalize [info script]] ne [file normalize $::argv0]} return

set opt [dict create -cells {scr_p scr_pv scr_n} -corners {} -h 0.25 -out [file join $::build substrate.tsv] -solve 1]
if {[llength $argv] % 2} { die "usage: tclsh harness/substrate.tcl ?-cells {cells}? ?-corners {corners}? ?-h um? ?-out file.tsv? ?-solve 0|1?" }
foreach {o v} $argv {
    if {![dict exists $opt $o]} { die "unknown option '$o' (known: [dict keys $opt])" }
    dict set opt $o $v
}
source [file join $::etrix_root spec substrate.tcl]
set corners [dict get $opt -corners]
if {$corners eq {}} { set corners [dict keys $substrate_corners] }
foreach c $corners { if {![dict exists $substrate_corners $c]} { die "unknown substrate corner '$c' (spec/substrate.tcl: [dict keys $substrate_corners])" } }
if {![string is double -strict [dict get $opt -h]] || [dict get $opt -h] <= 0} { die "-h takes a cell size in um, not '[dict get $opt -h]'" }
if {[dict get $opt -solve] ni {0 1}} { die "-solve takes 0 or 1, not '[dict get $opt -solve]'" }
set out [dict get $opt -out]
if {[file extension $out] ne ".tsv"} { die "-out names a .tsv file, not '$out'" }
set bad 0
if {[dict get $opt -solve]} {
need_tool klayout
set hf [file join $::build substrate_hand.tsv]
if {![file readable $hf]} { die "no $hf: run analysis/substrate.tcl first (make substrate does)" }
set hand [dict create]
foreach l [lrange [split [string trim [slurp $hf]] \n] 1 end] { dict set hand {*}[lrange [split $l \t] 0 1] }

set dir [file join $::build substrate]
file mkdir $dir
set jobs {}
foreach cell [dict get $opt -cells] {
    set mag [file join $::build layout $cell readback ${cell}_flat.mag]
    if {![file readable $mag]} { die "no flattened read-back of $cell ($mag): make signoff first" }
    foreach c $corners {
        set na [dict get $substrate_corners $c na]
        if {![dict exists $hand wdep_$c] || ![string is double -strict [dict get $hand wdep_$c]]} { die "$hf has no depletion width wdep_$c" }
        set w [dict get $hand wdep_$c]
        set rep [file join $dir ${cell}_${c}_[dict get $opt -h].tsv]
        file delete $rep
        lappend jobs [list $cell $c $w $rep [list klayout -b -r [file join $::etrix_root harness klayout substrate.py] \
            -rd mag=$mag -rd report=$rep -rd params=[format "na %g wdep %.4f h %g" $na $w [dict get $opt -h]]]]
    }
}
run_many [lmap j $jobs {lindex $j 4}]

set rows {}
set bad 0
foreach j $jobs {
    lassign $j cell c w rep
    set r [dict create]
    if {![file readable $rep]} {
        set why "the solve wrote no report"
    } else {
        set lines [split [string trim [slurp $rep]] \n]
        set why [expr {[lindex $lines 0] eq "ok" ? "" : [lindex [split [lindex $lines 0] \t] end]}]
        foreach l [lrange $lines 1 end] { dict set r {*}[split $l \t] }
    }
    foreach k {r_trig_vss r_c_trig r_c_vss} {
        if {$why eq "" && (![dict exists $r $k] || ![string is double -strict [dict get $r $k]])} { set why "no figure $k in $rep" }
    }
    if {$why ne ""} {
        incr bad
        puts "substrate: $cell $c: $why"
        foreach t $substrate_temps { lappend rows [list $cell $c $t error error error "$why"] }
        continue
    }
    foreach t $substrate_temps {
        set f [expr {pow(($t + 273.15)/300.0, $substrate_mu_exp)}]
        set vals [lmap k {r_trig_vss r_c_trig r_c_vss} {sub_value [dict get $r $k] $f}]
        lappend rows [list $cell $c $t {*}$vals [format "depletion %.2f um; grid %s, %s CG iterations" $w [dict get $r grid] [dict get $r iterations]]]
    }
}
set tsv "cell\tcorner\ttemp_C\tr_trig_vss\tr_c_trig\tr_c_vss\tnote\n"
foreach r $rows { append tsv [join $r \t] \n }
spit $out $tsv
set md "# Substrate network of each SCR\n\nGenerated by harness/substrate.tcl (make substrate) from the flattened GDS read-back, at the substrate corners of spec/substrate.tcl. Resistances in ohm between the trigger tap (trig), the PNP collector region under the n-well islands (c) and the VSS taps (vss); 'inf' where the path is pinched shut. A low-level (ohmic, no injection) view: at milliamps the collector region is conductivity-modulated.\n\n| cell | corner | T (C) | trig-vss | c-trig | c-vss | note |\n|---|---|---|---|---|---|---|\n"
foreach r $rows { append md "| [join $r { | }] |\n" }
spit "[file rootname $out].md" $md
puts "substrate: [llength $jobs] solve(s), [expr {[llength $jobs]-$bad}] ok -> $out, [file rootname $out].md"
if {$bad} { exit 1 }
} elseif {![file readable $out]} {
    die "-solve 0 puts the network of $out into the netlists, and there is no $out"
}

# ---- the network into the clamps' R+C netlists ---------------------------------
# build/pex/<clamp>.spice (the sign-off's R+C extraction) with R_sub of each
# of its SCRs at each corner solved here (sub_reduce, sub_tc, sub_netlist in
# harness/lib.tcl; the tap nets from spec/substrate.tcl) ->
# <dir of -out>/pex_sub/<clamp>_<corner>.spice, which the post-layout
# benches include.  A clamp whose SCRs were not all solved is not written.
set pdir [file join [file dirname $out] pex_sub]
file mkdir $pdir
set nn 0
# The clamp variants other than the design k carry the same SCR cells: the
# network goes into each variant's R+C netlist that the sign-off extracted
# (build/pex/<clamp>_k<k>.spice, flat subckt <clamp>_k<k>_flat).
set vjobs {}
dict for {flat taps} $substrate_taps_post {
    set clamp [string map {_flat ""} $flat]
    lappend vjobs [list $clamp $flat $taps]
    foreach v [lsort [glob -nocomplain -tails -directory [file join $::build pex] ${clamp}_k\[0-3\].spice]] {
        set v [file rootname $v]
        lappend vjobs [list $v ${v}_flat $taps]
    }
}
foreach vj $vjobs {
    lassign $vj clamp flat taps
    set need [lsort -unique [dict values $taps]]
    if {[llength [lmap c $need {expr {$c in [dict get $opt -cells] ? [continue] : $c}}]]} continue
    set src [file join $::build pex $clamp.spice]
    if {![file readable $src]} { die "no R+C netlist $src to put the substrate network in: make signoff first" }
    foreach c $corners {
        set dst [file join $pdir ${clamp}_$c.spice]
        file delete $dst
        if {[catch {
            set rv [sub_network post $c $need $out]
            set txt [sub_netlist [slurp $src] [dict create $flat $taps] $rv]
        } err]} { puts "substrate: $clamp $c: $err"; incr bad; continue }
        set hdr "* $clamp with the substrate network at corner $c (spec/substrate.tcl; harness/substrate.tcl from [file tail $out]):"
        dict for {cell r} $rv { append hdr [expr {$r eq "inf" ? " $cell R_sub open;" : [format " %s R_sub %.6g ohm at 27 C, tc1 %.6g, tc2 %.6g;" $cell {*}$r]}] }
        spit $dst "$hdr\n$txt"
        incr nn
    }
}
puts "substrate: $nn netlist(s) with the network -> $pdir"
exit [expr {$bad ? 1 : 0}]
