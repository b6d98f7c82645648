# tests/35_xcheck.test -- the hand analysis beside the benches of this run
# (harness/xcheck.tcl), with Vh(k-1) from the k-1 fault run of
# tests/30_bench.test; and a DUT with swapped pins, which every sense check
# of the pulse bench lets through, is caught here.
set tcl [info nameofexecutable]
test hand_figures_agree_with_the_benches {
    set km1 [file join $::build scratch drop_diode build results.tsv]
    if {![file readable $km1]} { error "no k-1 run (tests/30_bench.test plants it)" }
    lassign [run $tcl [file join $::etrix_root harness xcheck.tcl] -kminus1 $km1] rc out
    set n [llength [regexp -all -inline -line {^xcheck PASS} $out]]
    # a pair that disagrees passes here only where spec/unmet_declared.tcl
    # declares it (view xcheck, block hand, its hand figure): the unmet
    # list then carries it
    set held {}; set und {}
    foreach l [lrange [split [string trim [slurp [file join $::build xcheck.tsv]]] \n] 1 end] {
        lassign [split $l \t] what hn - bv where - - st
        if {$st eq "PASS"} continue
        if {[is_declared xcheck [list hand $hn - - - "" "" "" "" - "" -]]} { lappend held $hn } else { lappend und "$what: $st, bench $bv at $where" }
    }
    if {[llength $und] || $n < 7 || ($rc && !([llength $held] && $rc == 3))} { error "[expr {[llength $und] ? [lindex $und 0] : [lindex [regexp -inline -line {^xcheck FAIL.*$} $out] 0]}] ($n pairs pass, [llength $und] failing undeclared, rc $rc)" }
    return "$n hand/bench pairs agree (build/xcheck.md)[expr {[llength $held] ? "; failing and declared on the unmet list: [join $held {, }]" : ""}]"
}
fault dut_pins_swapped "spec row hold_v125 (bench hold: no snapback)"
test fault_swapped_dut_pins_fail_the_holding_row {
    # clamp_pwr zapped into its vss pin (pins swapped on the DUT line): the
    # current is positive and returns through the reference, and the 20 mA
    # peak (2.5 V at ss 125 C) is even within 8 % of the hand figure; but
    # the path does not snap back, and the holding trace finds no turn-off
    set d [scratch_tree swapped]
    foreach f {params.tcl hand.tsv} { file copy -force [file join $::build $f] [file join $d build $f] }
    set f [file join $d harness bench.tcl]
    set t [slurp $f]
    # (planted in the pin map of the DUT line: vdd on the return, vss zapped)
    set from "dut clamp_pwr \{vdd zap vss zref "
    if {[string first $from $t] < 0} { error "could not plant" }
    spit $f [string map [list $from "dut clamp_pwr \{vdd zref vss zap "] $t]
    lassign [run $tcl $f -only {hold} -modes VV -corner ss -temp 125] rc out
    set rows [lmap l [lrange [split [string trim [slurp [file join $d build results.tsv]]] \n] 1 end] {split $l \t}]
    set r [lsearch -inline -index 0 [lsearch -all -inline -index 1 $rows hold_v125] clamp_pwr]
    if {[lindex $r 8] ne "FAIL" || ![string match "*no turn-off*" [lindex $r 10]]} { error "swapped pins passed the holding row: $r" }
    caught dut_pins_swapped "clamp_pwr hold_v125 VV ss 125: [lindex $r 10]"
}
# each hand/bench tolerance bites at its edge: bench figures planted 1e-6
# inside every tolerance pass; one pair at a time 1e-6 past it fails
test hand_check_tolerances_bite_at_their_edges {
    set hand [dict create]
    foreach f {hand.tsv substrate_hand.tsv} {
        foreach l [lrange [split [string trim [slurp [file join $::build $f]]] \n] 1 end] { dict set hand {*}[lrange [split $l \t] 0 1] }
    }
    source [file join $::etrix_root spec substrate.tcl]
    set w $substrate_trig_worst
    # figure -> block bench-figure hand-name kind tolerance mode temperature
    # (as xcheck.tcl)
    set pairs [list \
        hold    {clamp_pwr hold_v125 vh_k rel 0.10 X 125} \
        holdndf {clamp_pad hold_v125 vh_ndf_k floor 0 NDF 125} \
        pulse   {clamp_pwr pad_v_pulse v_pulse_byp rel 0.15 X 125} \
        trig    {det_rc trig_i i_trig rel 0.40 TRIG 125} \
        need-40 [list det_rc trig_need i_trig_need_${w}_-40 rel 0.35 VV -40] \
        need27  [list det_rc trig_need i_trig_need_${w}_27 rel 0.35 VV 27] \
        need125 [list det_rc trig_need i_trig_need_${w}_125 rel 0.35 VV 125] \
        pwrup   {clamp_pwr pwrup_i i_pwrup_c floor 0.05 X 125} \
        leak27  {clamp_pad xchk_leak_27_dc leak_pad_27 rel 0.6 X 125} \
        leak125 {clamp_pad leak_125 leak_pad_125 rel 0.6 X 125}]
    set res {}
    # and the two variant pairs (clamp_pwr_k0's holding voltage against
    # vh_scr, 10 %; the step per diode to clamp_pwr_k3 against vd_ih, 15 %),
    # planted as the variant rows of the results
    foreach past [concat {{}} [dict keys $pairs] vhscr vd] {
        set d [scratch_tree xedge]
        set rows "block\tfigure\tcorner\ttemp_C\tsupply_V\tvalue\tunit\tlimit\tstatus\tmode\tnote\n"
        dict for {p v} $pairs {
            lassign $v b f h kind tol mode t
            set hv [dict get $hand $h]
            set k [expr {$p eq $past ? 1.000001 : 0.999999}]
            # (a floor without tolerance: 1e-6 of the figure below it, or
            # above it)
            set bv [expr {$kind eq "floor" ? ($tol == 0 ? $hv*(1 - ($k > 1 ? 1e-6 : -1e-6)) : $hv*(1 - $tol*$k)) : $hv*(1 + $tol*$k)}]
            append rows "$b\t$f\ttt\t$t\t-\t$bv\t-\t-\tPASS\t$mode\t\n"
        }
        set v0 [expr {[dict get $hand vh_scr]*(1 + 0.10*($past eq "vhscr" ? 1.000001 : 0.999999))}]
        set v3 [expr {$v0 + 3*[dict get $hand vd_ih]*(1 + 0.15*($past eq "vd" ? 1.000001 : 0.999999))}]
        append rows "clamp_pwr_k0\thold_v125\tss\t125\t-\t$v0\tV\t1.98\tSTUDY\tVV\t\topen\n"
        append rows "clamp_pwr_k3\thold_v125\tss\t125\t-\t$v3\tV\t1.98\tPASS\tVV\t\topen\n"
        spit [file join $d build results.tsv] $rows
        foreach f {hand.tsv substrate_hand.tsv} { file copy -force [file join $::build $f] [file join $d build $f] }
        lassign [run $::tcl [file join $d harness xcheck.tcl]] rc out
        set nf [llength [regexp -all -inline -line {^xcheck FAIL} $out]]
        if {$past eq "" && $rc} { error "every pair 1e-6 inside its tolerance, yet: [lindex [regexp -inline -line {^xcheck FAIL.*$} $out] 0]" }
        if {$past ne "" && ($rc == 0 || $nf != 1)} { error "$past 1e-6 past its tolerance: $nf pairs fail (rc $rc)" }
        lappend res "[expr {$past eq "" ? "inside" : $past}]: $nf FAIL"
    }
    return [join $res {; }]
}
# The holding pair reads the paths whose current returns through the SCR's
# cathode as the hand sum has it (VV, PS, ND with VSS tied), not NDF (VSS
# floating): an NDF row 15 % under the sum leaves the pair to the lowest
# tied path, in both orders of the rows; a tied ND row 15 % under fails it.
test hand_hold_pair_reads_the_tied_paths_only {
    set hand [dict create]
    foreach l [lrange [split [string trim [slurp [file join $::build hand.tsv]]] \n] 1 end] { dict set hand {*}[lrange [split $l \t] 0 1] }
    set h [dict get $hand vh_k]
    set res {}
    foreach {name ndf nd order} [list ndf_low 0.85 0.95 fwd ndf_low_rev 0.85 0.95 rev nd_low 0.95 0.85 fwd] {
        set d [scratch_tree xhold_$name]
        set rows [list \
            "clamp_pad\thold_v125\ttt\t125\t-\t[expr {$h*$ndf}]\tV\t1.98\tPASS\tNDF\t\topen" \
            "clamp_pad\thold_v125\ttt\t125\t-\t[expr {$h*$nd}]\tV\t1.98\tPASS\tND\t\topen" \
            "clamp_pad\thold_v125\tss\t125\t-\t[expr {$h*1.02}]\tV\t1.98\tPASS\tPS\t\topen" \
            "clamp_pwr\thold_v125\tss\t125\t-\t[expr {$h*1.03}]\tV\t1.98\tPASS\tVV\t\topen"]
        if {$order eq "rev"} { set rows [lreverse $rows] }
        spit [file join $d build results.tsv] "block\tfigure\tcorner\ttemp_C\tsupply_V\tvalue\tunit\tlimit\tstatus\tmode\tnote\tsubstrate\n[join $rows \n]\n"
        foreach f {hand.tsv substrate_hand.tsv} { file copy -force [file join $::build $f] [file join $d build $f] }
        lassign [run $::tcl [file join $d harness xcheck.tcl]] rc out
        set l [lindex [regexp -inline -line {^xcheck (PASS|FAIL) holding voltage, k diodes.*$} $out] 0]
        if {$l eq ""} { error "$name: no holding pair in the output: [string range $out 0 300]" }
        set want [expr {$name eq "nd_low" ? "FAIL" : "PASS"}]
        if {![string match "xcheck $want *" $l]} { error "$name: $l (want $want)" }
        if {![string match "* ND" $l]} { error "$name: the pair does not read the tied ND row: $l" }
        lappend res "$name: [string trim [regsub {\s+} [lindex [split $l] 1] { }]] at [lrange $l end-2 end]"
    }
    return [join $res {; }]
}
# The NDF pair (a floor: the bench's lowest NDF row must not fall below
# the hand's sum vh_ndf_k) takes the lowest NDF row, in both orders of the
# rows: one row 1 % under the sum fails it beside one 20 % over; 1 % over
# beside 20 % over passes.
test hand_ndf_pair_takes_the_lowest_in_both_orders {
    set hand [dict create]
    foreach l [lrange [split [string trim [slurp [file join $::build hand.tsv]]] \n] 1 end] { dict set hand {*}[lrange [split $l \t] 0 1] }
    set h [dict get $hand vh_ndf_k]
    set res {}
    foreach {name lo order want} {under 0.99 fwd FAIL under_rev 0.99 rev FAIL over 1.01 fwd PASS over_rev 1.01 rev PASS} {
        set d [scratch_tree xndf_$name]
        set rows [list \
            "clamp_pad\thold_v125\tss\t125\t-\t[expr {$h*$lo}]\tV\t1.98\tPASS\tNDF\t\topen" \
            "clamp_pad\thold_v125\tff\t125\t-\t[expr {$h*1.2}]\tV\t1.98\tPASS\tNDF\t\topen"]
        if {$order eq "rev"} { set rows [lreverse $rows] }
        spit [file join $d build results.tsv] "block\tfigure\tcorner\ttemp_C\tsupply_V\tvalue\tunit\tlimit\tstatus\tmode\tnote\tsubstrate\n[join $rows \n]\n"
        foreach f {hand.tsv substrate_hand.tsv} { file copy -force [file join $::build $f] [file join $d build $f] }
        lassign [run $::tcl [file join $d harness xcheck.tcl]] rc out
        set l [lindex [regexp -inline -line {^xcheck (PASS|FAIL) holding voltage on NDF.*$} $out] 0]
        if {$l eq ""} { error "$name: no NDF pair in the output: [string range $out 0 300]" }
        if {![string match "xcheck $want *" $l]} { error "$name: $l (want $want)" }
        if {![string match "*ss 125C NDF*" $l]} { error "$name: the pair does not read the lowest row (ss): $l" }
        lappend res "$name: $want"
    }
    return [join $res {; }]
}
