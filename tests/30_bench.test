# tests/30_bench.test -- the benches at the CI corner set hold every measured
# figure against spec/, and the checks bite on planted faults (scratch trees).
proc results {f} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $f]] \n] 1 end] { lappend rows [split $line \t] }
    return $rows
}
proc rows_of {rows fig {block ""}} {
    lmap r $rows {expr {[lindex $r 1] eq $fig && ($block eq "" || [lindex $r 0] eq $block) ? $r : [continue]}}
}
set tcl [info nameofexecutable]

# The short set's full spec check: every spec row of both clamps is measured
# at the CI points (bench.tcl -set short, plus the MC) and every measured figure PASSes.
test bench_short_set_meets_every_spec_row {
    lassign [run $tcl [file join $::etrix_root harness bench.tcl] -set short] rc out
    set rows [results [file join $::build results.tsv]]
    foreach fig {pad_v_pulse settle pwrup_i glitch_latch hotplug_latch leak_27 leak_125 leak_198 hold_v125} {
        foreach b {clamp_pad clamp_pwr} { if {![llength [rows_of $rows $fig $b]]} { error "no $fig row for $b" } }
    }
    if {![llength [rows_of $rows inv_margin]]} { error "no inv_margin row" }
    set held 0
    foreach r $rows {
        if {[lindex $r 8] ni {PASS FAIL INFO}} { error "bad status: $r" }
        if {[lindex $r 8] eq "FAIL"} {
            if {[is_declared pre $r]} { incr held; continue }
            error "[lindex $r 0] [lindex $r 1] [lindex $r 9] [lindex $r 2] [lindex $r 3] C: [lindex $r 5] FAIL (not declared) [lindex $r 10]"
        }
    }
    if {$rc && !$held} { error "bench.tcl exited $rc with no FAIL row" }
    set np [llength [lsearch -all -index 8 $rows PASS]]
    return "$np spec figures PASS at the CI points; $held failing, all declared on the unmet list (see build/report.md)"
}
test bench_rejects_unknown_corner {
    expect_fail "*unknown corner 'xx'*" $tcl [file join $::etrix_root harness bench.tcl] -corner xx -temp 27
}
test bench_rejects_bad_temperature {
    expect_fail "*bad temperature*" $tcl [file join $::etrix_root harness bench.tcl] -corner tt -temp hot
}
test bench_rejects_unknown_bench {
    expect_fail "*unknown bench*" $tcl [file join $::etrix_root harness bench.tcl] -only foo
}
test bench_rejects_unknown_mode {
    expect_fail "*unknown mode 'VX'*" $tcl [file join $::etrix_root harness bench.tcl] -only pulse -modes {VV VX}
}

# ---- planted faults: each on a scratch copy, each must be caught ------------
# Each runs the clamp paths its check reads (bench.tcl -modes): a fault in
# clamp_pwr's power-up row needs no run of clamp_pad.
proc scratch_with_params {name edits} {
    set d [scratch_tree $name]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set p [slurp [file join $d build params.tcl]]
    foreach {k v} $edits { regsub -line "^$k .*$" $p "$k $v" p }
    spit [file join $d build params.tcl] $p
    return $d
}
fault one_diode_dropped "spec row hold_v125 (bench hold)"
fault detector_cap_x1000 "spec row pwrup_i (bench pwrup)"
fault trigger_pfet_shrunk_10x "the hand/bench pair of the trigger current (harness/xcheck.tcl; bench trig, ss -40 C)"
test fault_one_diode_dropped_fails_holding_row {
    set k [dict get [load_params] k]
    set d [scratch_with_params drop_diode [list k [expr {$k-1}]]]
    lassign [run $::tcl [file join $d harness bench.tcl] -only hold -modes VV -corner tt -temp 125] rc out
    set r [rows_of [results [file join $d build results.tsv]] hold_v125 clamp_pwr]
    if {![llength $r] || [lindex $r 0 8] ne "FAIL"} { error "k-1 not caught: $r" }
    caught one_diode_dropped "k=[expr {$k-1}]: clamp_pwr hold_v125 = [format %.3f [lindex $r 0 5]] V FAIL (limit > 1.98 V)"
}
# The blocking diode (cells/clamp_pad/clamp_pad.spice, harness/kstring.tcl)
# bypassed on a scratch copy: det_rc_lo's bypass and trigger nfet back on
# cat_n, which R_sub holds at VSS while the pad sits at 1.8 V.  With the
# substrate network in (corner min, the CI set's power-up corner), the
# 125 C power-up row of clamp_pad fails at ss 125 C, where the design as
# built passes it (the short set's own row, above); and at ff 125 C, the
# corner where the off current of the thick-oxide nfets is largest.
fault blocking_diode_bypassed "spec row pwrup_i at 125 C with the substrate network (bench pwrup, ss 125 C, corner min)"
test fault_blocking_diode_bypassed_fails_the_125C_powerup_row {
    set own [lmap r [rows_of [results [file join $::build results.tsv]] pwrup_i clamp_pad] {expr {[lindex $r 2] eq "ss" && [lindex $r 3] eq "125" && [lindex $r 11] eq "min" ? $r : [continue]}}]
    if {[llength $own] != 1 || [lindex $own 0 8] ne "PASS"} { error "the design as built: clamp_pad pwrup_i at ss 125 C, corner min: $own (the control must pass)" }
    set d [scratch_tree blocking_bypassed]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    apply_patch $d blocking_diode_bypassed
    lassign [run $::tcl [file join $d harness bench.tcl] -only pwrup -modes PADVDD -corner ss -temp 125 -substrate min] rc out
    set r [rows_of [results [file join $d build results.tsv]] pwrup_i clamp_pad]
    if {![llength $r] || [lindex $r 0 8] ne "FAIL"} { error "the blocking diode bypassed, not caught: $r" }
    set ownf [lmap x [rows_of [results [file join $::build results.tsv]] pwrup_i clamp_pad] {expr {[lindex $x 2] eq "ff" && [lindex $x 3] eq "125" && [lindex $x 11] eq "min" ? $x : [continue]}}]
    lassign [run $::tcl [file join $d harness bench.tcl] -only pwrup -modes PADVDD -corner ff -temp 125 -substrate min -out [file join $d build results_ff.tsv]] rc out
    set rf [rows_of [results [file join $d build results_ff.tsv]] pwrup_i clamp_pad]
    if {![llength $rf] || [lindex $rf 0 8] ne "FAIL"} { error "the blocking diode bypassed, not caught at ff 125 C: $rf" }
    caught blocking_diode_bypassed [format "blocking diode bypassed: clamp_pad pwrup_i = %.3g A FAIL at ss 125 C, substrate min (the design as built: %.3g A PASS; limit < 10 nA); at ff 125 C %.3g A bypassed, %.3g A as built" [lindex $r 0 5] [lindex $own 0 5] [lindex $rf 0 5] [lindex $ownf 0 5]]
}
# The PSC100 change (clamp_pad's PS SCR is scr_pv, its n-well on VDD:
# analysis/handover.tcl) undone on a scratch copy: scr_p with its own
# n-well back in its place; the settling row of PSC100 (100 pF on the
# unpowered VDD) must fail at ss 125 C, the point the first design did
# worst, where the design as built passes it (the short set's own row)
fault scr_pv_reverted "spec row settle, mode PSC100 (bench pulse, ss 125 C, the short set's substrate corner)"
test fault_scr_pv_reverted_fails_the_PSC100_settling_row {
    source [file join $::etrix_root spec substrate.tcl]
    set sc [dict get $substrate_bench short pulse]
    if {[llength $sc] != 1} { error "spec/substrate.tcl: the short set's pulse corner is '$sc', want one" }
    set own [lmap r [rows_of [results [file join $::build results.tsv]] settle clamp_pad] {expr {[lindex $r 2] eq "ss" && [lindex $r 3] eq "125" && [lindex $r 9] eq "PSC100" && [lindex $r 11] eq $sc ? $r : [continue]}}]
    if {[llength $own] != 1 || [lindex $own 0 8] ne "PASS"} { error "the design as built: clamp_pad settle PSC100 at ss 125 C, corner $sc: $own (the control must pass)" }
    set d [scratch_tree scr_pv_revert]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    apply_patch $d scr_pv_reverted
    lassign [run $::tcl [file join $d harness bench.tcl] -only pulse -modes PSC100 -corner ss -temp 125 -substrate $sc] rc out
    set r [rows_of [results [file join $d build results.tsv]] settle clamp_pad]
    if {[llength $r] != 1 || [lindex $r 0 8] ne "FAIL"} { error "the change undone not caught: $r" }
    caught scr_pv_reverted [format "change undone: clamp_pad PSC100 settling %.1f ns FAIL at ss 125 C, substrate %s (the design as built: %.1f ns PASS; limit < 20 ns)" [expr {[lindex $r 0 5]*1e9}] $sc [expr {[lindex $own 0 5]*1e9}]]
}
# det_rc_hi's trigger pfet at half its width (a patch on a scratch copy):
# the trigger-margin row of the VV path (scr_p) fails at ss 125 C, where the
# design as built passes it (the short set's own row)
fault trigger_pfet_halved "spec row trig_margin, path VV (benches trig and trigneed, ss 125 C, the trigger's substrate corner)"
test fault_trigger_pfet_halved_fails_the_trigger_margin_row {
    set own [lmap r [rows_of [results [file join $::build results.tsv]] trig_margin det_rc] {expr {[lindex $r 2] eq "ss" && [lindex $r 3] eq "125" && [lindex $r 9] eq "VV" ? $r : [continue]}}]
    if {[llength $own] != 1 || [lindex $own 0 8] ne "PASS"} { error "the design as built: trig_margin VV at ss 125 C: $own (the control must pass)" }
    set d [scratch_tree pfet_halved]
    foreach f {params.tcl substrate_hand.tsv} { file copy -force [file join $::build $f] [file join $d build $f] }
    apply_patch $d trigger_pfet_halved
    lassign [run $::tcl [file join $d harness bench.tcl] -only {trig trigneed} -modes {TRIG VV} -corner ss -temp 125] rc out
    set r [rows_of [results [file join $d build results.tsv]] trig_margin det_rc]
    if {[llength $r] != 1 || [lindex $r 0 8] ne "FAIL" || ![string is double -strict [lindex $r 0 5]]} { error "the halved pfet not caught: $r" }
    caught trigger_pfet_halved [format "pfet halved: trig_margin VV %.2f FAIL at ss 125 C (the design as built: %.2f PASS; limit > 2)" [lindex $r 0 5] [lindex $own 0 5]]
}
test fault_detector_cap_x1000_fails_powerup_row {
    set d [scratch_tree cap_x1000]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d cells det_rc det_rc.spice]
    set t [slurp $f]
    set n [regsub -all {(sky130_fd_pr__cap_mim_m3_1 w=\{w_cdet\} l=\{w_cdet\})} $t {\1 m=1000} t]
    if {$n != 2} { error "could not plant: $n caps" }
    spit $f $t
    lassign [run $::tcl [file join $d harness bench.tcl] -only pwrup -modes VV -corner tt -temp 27] rc out
    set r [rows_of [results [file join $d build results.tsv]] pwrup_i clamp_pwr]
    if {![llength $r] || [lindex $r 0 8] ne "FAIL"} { error "C x1000 not caught: $r" }
    caught detector_cap_x1000 "C x1000: clamp_pwr pwrup_i = [format %.3g [lindex $r 0 5]] A FAIL (limit < 10 nA)"
}
# The detector's trigger pfet at a tenth of its width.  Since clamp_pad's PS
# SCR is scr_pv (its PNP triggers it from the pad current) and clamp_pwr's
# SCR fires on the VDD edge, no 20 mA pulse row fails any more (at ss
# -40 C every pulse and settling row passed with it); the trigger current
# the hand analysis designs for is what it takes away: the xcheck pair of
# the trigger current (hand i_trig against the bench's lowest trig_i, 40 %)
# must fail, with every other pair as the build has it.
test fault_trigger_pfet_shrunk_10x_fails_a_check {
    set P [load_params]
    set d [scratch_with_params pfet_small [list w_pinv [expr {[dict get $P w_pinv]/10.0}] nf_pinv 1]]
    lassign [run $::tcl [file join $d harness bench.tcl] -only trig -modes TRIG -corner ss -temp -40] rc out
    set tr [lmap r [results [file join $d build results.tsv]] {expr {[lindex $r 0] eq "det_rc" && [lindex $r 1] eq "trig_i" && [lindex $r 9] eq "TRIG" ? $r : [continue]}}]
    if {[llength $tr] != 1 || ![string is double -strict [lindex $tr 0 5]]} { error "no trigger current from the scratch run: $tr" }
    # the build's results with their trigger rows replaced by the scratch's
    set own [split [string trim [slurp [file join $::build results.tsv]]] \n]
    set keep [lmap l $own {expr {[string match "det_rc\ttrig_i\t*\tTRIG\t*" $l] ? [continue] : $l}}]
    if {[llength $keep] == [llength $own]} { error "build/results.tsv has no det_rc trig_i row" }
    spit [file join $d build results.tsv] "[join $keep \n]\n[join [lmap r $tr {join $r \t}] \n]\n"
    file copy -force [file join $::build hand.tsv] [file join $d build hand.tsv]
    # the variants' pairs read the committed record of these sources
    # (make test runs no variant)
    file copy -force [file join $::etrix_root reports] $d
    lassign [run $::tcl [file join $d harness xcheck.tcl]] rc out
    set fails [regexp -all -inline -line {^xcheck FAIL.*$} $out]
    if {!$rc || [llength $fails] != 1 || ![string match "*trigger current into the NPN base*" [lindex $fails 0]]} { error "pfet/10 not caught by the trigger-current pair alone (rc $rc): [join $fails {; }]" }
    caught trigger_pfet_shrunk_10x "pfet W/10: det_rc trig_i [format %.3g [lindex $tr 0 5]] A at ss -40 C; [lindex $fails 0]"
}
fault string_shorted_glitch_latches "spec row glitch_latch (bench glitch)"
test fault_string_shorted_latches_on_a_glitch {
    # k = 0 (the holding string is a metal short) and a 1.5 V glitch: the
    # bare SCR (Vh ~1.1 V) must latch from 1.8 V and the latch row must see it
    set d [scratch_with_params k0_glitch [list k 0]]
    set f [file join $d harness bench.tcl]
    set t [slurp $f]
    if {![regsub -line {^set glitch_v .*$} $t {set glitch_v 1.5} t]} { error "could not plant the glitch amplitude" }
    spit $f $t
    lassign [run $::tcl $f -only glitch -modes {Gp CTL} -corner tt -temp 27] rc out
    set r [lmap x [rows_of [results [file join $d build results.tsv]] glitch_latch clamp_pwr] {expr {[lindex $x 8] eq "FAIL" ? $x : [continue]}}]
    if {![llength $r]} { error "k=0 with a 1.5 V glitch did not latch: the latch check cannot see a latch" }
    caught string_shorted_glitch_latches "k=0, 1.5 V glitch: clamp_pwr glitch_latch FAIL, [lindex $r 0 10]"
}
fault bypass_stuck_on "spec row hotplug_latch (bench hotplug)"
test fault_bypass_stuck_on_latches_on_hot_plug {
    # the string-bypass nfet's gate tied to the anode (a driver that never
    # releases): after a hot plug the bypassed SCR (Vh ~1.1 V) must hold on
    # from 1.98 V, and the hot-plug row must see it
    set d [scratch_tree bypass_on]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d cells det_rc det_rc.spice]
    set t [slurp $f]
    if {[regsub -all {(?n)^Xmbyp bot gbyp } $t {Xmbyp bot top } t] != 2} { error "could not plant: bypass cards not found" }
    spit $f $t
    lassign [run $::tcl [file join $d harness bench.tcl] -only hotplug -modes {HV CTL} -corner tt -temp 27] rc out
    set r [lmap x [rows_of [results [file join $d build results.tsv]] hotplug_latch clamp_pwr] {expr {[lindex $x 8] eq "FAIL" ? $x : [continue]}}]
    if {![llength $r]} { error "a bypass stuck on did not latch on hot plug: the row cannot see it" }
    caught bypass_stuck_on "bypass gate on the anode: clamp_pwr hotplug_latch FAIL, [lindex $r 0 10]"
}
test design_k_holds_off_a_large_glitch {
    # the same 1.5 V glitch on the real design (k from the hand analysis) at
    # the worst corner for holding (ff 125 C) and 1.98 V: no latch
    set d [scratch_with_params big_glitch {}]
    set f [file join $d harness bench.tcl]
    set t [slurp $f]
    regsub -line {^set glitch_v .*$} $t {set glitch_v 1.5} t
    spit $f $t
    lassign [run $::tcl $f -only glitch -corner ff -temp 125] rc out
    set rows [rows_of [results [file join $d build results.tsv]] glitch_latch]
    if {[llength $rows] != 6} { error "expected 6 glitch rows, got [llength $rows]" }
    foreach r $rows { if {[lindex $r 8] ne "PASS"} { error "latched: $r" } }
    return "k=[dict get [load_params] k]: no latch from a 1.5 V glitch at ff 125 C, 1.8 and 1.98 V"
}
test failed_measurement_is_a_fail_with_reason {
    set d [scratch_tree broken_meas]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d benches pwrup.sp]
    set t [slurp $f]
    regsub {meas tran ipk max isup} $t {meas tran ipk max isup_typo} t
    spit $f $t
    lassign [run $::tcl [file join $d harness bench.tcl] -only pwrup -modes VV -corner tt -temp 27] rc out
    if {$rc == 0} { error "bench exited 0 with a broken measurement" }
    set r [rows_of [results [file join $d build results.tsv]] pwrup_i clamp_pwr]
    if {[lindex $r 0 8] ne "FAIL" || ![string match "*ipk*missing*" [lindex $r 0 10]]} { error "not reported: $r" }
    return "FAIL: [lindex $r 0 10]"
}
test run_stopped_by_its_timepoint_count_is_a_fail_naming_the_count {
    # the power-up deck made to need more timepoints than its count (maximum
    # step 1 ns over 1.2 ms: 1.2 million points): ngspice stops at the count
    # and the row is a FAIL that names the count and the time reached; no
    # clock is involved
    set d [scratch_tree count]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d benches pwrup.sp]
    set t [slurp $f]
    if {![regsub -line {^tran 0.5u 1.2m 0 2u uic$} $t {tran 0.5u 1.2m 0 1n uic} t]} { error "could not plant: tran line not found" }
    spit $f $t
    lassign [run $::tcl [file join $d harness bench.tcl] -only pwrup -modes VV -corner tt -temp 27] rc out
    set r [rows_of [results [file join $d build results.tsv]] pwrup_i clamp_pwr]
    if {![regexp {count of (\d+) timepoints at t = (\S+) s of 1.2m} [lindex $r 0 10] -> n tend]} { error "not reported as stopped by its count: $r" }
    if {$rc == 0 || [lindex $r 0 8] ne "FAIL" || [lindex $r 0 5] ne "-"} { error "not a FAIL without a value: $r" }
    if {!($tend < 1.2e-3)} { error "reported t = $tend, not short of 1.2 ms" }
    return "FAIL: [lindex $r 0 10]"
}
test deck_without_a_count_is_refused {
    set d [scratch_tree nocount]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d benches pwrup.sp]
    set t [slurp $f]
    if {![regsub -line {^stop after \{npts\}$} $t {} t]} { error "could not plant: no count line" }
    spit $f $t
    expect_fail "*no timepoint count*stop after N*" $::tcl [file join $d harness bench.tcl] -only pwrup -corner tt -temp 27
}
test nonconverging_deck_is_a_fail_with_reason {
    # two stiff sources fighting on one node: ngspice cannot solve the deck
    set d [scratch_tree nonconv]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d benches pwrup.sp]
    set t [slurp $f]
    regsub {\{dut\}} $t "{dut}\nVfight1 fight 0 1\nVfight2 fight 0 2" t
    spit $f $t
    lassign [run $::tcl [file join $d harness bench.tcl] -only pwrup -modes VV -corner tt -temp 27] rc out
    set r [rows_of [results [file join $d build results.tsv]] pwrup_i clamp_pwr]
    if {$rc == 0 || [lindex $r 0 8] ne "FAIL" || [string trim [lindex $r 0 10]] eq ""} { error "not reported: $r" }
    return "FAIL: [lindex $r 0 10]"
}
test nonphysical_hotplug_current_is_a_fail_with_reason {
    # a current source that drives 0.3 A back into the supply after 1 us (what
    # a solver artefact on the extraction once did): not a latch count, a
    # FAIL that says the solution is non-physical
    set d [scratch_tree nonphys]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d benches hotplug.sp]
    set t [slurp $f]
    if {![regsub {\{dut\}} $t "{dut}\nIback 0 vs pwl(0 0 1u 0 1.1u 0.3)" t]} { error "could not plant" }
    spit $f $t
    lassign [run $::tcl [file join $d harness bench.tcl] -only hotplug -modes {HV CTL} -corner tt -temp 27] rc out
    set r [rows_of [results [file join $d build results.tsv]] hotplug_latch clamp_pwr]
    if {$rc == 0 || [lindex $r 0 8] ne "FAIL" || ![string match "*non-physical*" [lindex $r 0 10]]} { error "not reported: $r" }
    return "FAIL: [lindex $r 0 10]"
}
test missing_tool_is_named {
    # a PATH with tclsh but no ngspice: the prerequisite check names it
    set d [file join $::build scratch nopath]
    file delete -force $d; file mkdir $d
    file link -symbolic [file join $d tclsh] [info nameofexecutable]
    set save $::env(PATH)
    set ::env(PATH) $d
    set r [catch {expect_fail "*tool 'ngspice' not found*install*" [file join $d tclsh] [file join $::etrix_root harness prereq.tcl]} msg]
    set ::env(PATH) $save
    if {$r} { error $msg }
    return $msg
}

# ---- what the decks really simulate equals the spec and the brief --------
# Every deck of the full set, rendered as it would run (bench.tcl -dry),
# read back: supplies 1.8 and 1.98 V, the 20 mA / 10 ns pulse, the 1 ms
# ramp to 1.8 V, the 0.5 V / 10 ns glitch, tt/ss/ff x -40/27/125 C for every
# bench, the 20-run Monte Carlo with seed 1; and every limit in the results
# is the spec's.
proc pwl_of {deck src} {
    if {![regexp -line "^$src \\S+ \\S+ (?:dc \\S+ )?pwl\\((\[^)\]*)\\)" $deck -> p]} { error "no pwl source $src" }
    # a value the deck sets as its own '.param' (the runs of one circuit
    # share a process, harness/lib.tcl): read it from that line
    foreach {- n v} [regexp -all -inline -line {(?:^\.param\s+|\s)([A-Za-z_]\w*)=(\S+)} [join [regexp -all -inline -line {^\.param\s.*$} $deck] \n]] {
        set p [string map [list "{$n}" $v] $p]
    }
    return $p
}
proc si {v} {
    set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $v -> x u]} { return [expr {$x * ($u eq "" ? 1 : [dict get $m $u])}] }
    error "not a number: $v"
}
# an R_sub card's value or temperature coefficient against the hand
# analysis's: within 1e-5 relative (the card's 6 digits) and 1e-12 absolute
# (a zero coefficient)
proc rsub_card_agrees {x y} { expr {abs($x - $y) <= 1e-5*abs($y) + 1e-12} }
proc check_decks {dir {set full}} {
    source [file join $::etrix_root spec spec.tcl]
    source [file join $::etrix_root spec substrate.tcl]
    set pts [dict create]
    set sup [dict create]
    set subs [dict create]
    set nets [dict create]
    set vpts [dict create]; set vsubs [dict create]; set vnets [dict create]
    foreach d [glob -directory $dir -type d *] {
        set deck [slurp [file join $d deck.sp]]
        set b [lindex [split [file tail $d] _] 0]
        # the substrate corner: in the folder name after the mode, and the
        # cells the deck includes must carry that corner's network
        set sc -
        regexp {^[a-z_]+?_(?:clamp_pad|clamp_pwr|det_rc)(?:_k[0-3])?_[A-Za-z0-9]+\.([a-z]+)_} [file tail $d] -> sc
        # a clamp variant (<clamp>_k<k>, spec/brief.tcl): its points and
        # substrate corners are the CI set's, its cells that clamp with k
        # diodes per string
        set vk ""
        if {[regexp {^[a-z]+_(clamp_pad|clamp_pwr)_k([0-3])_} [file tail $d] -> vc vk]} {
            if {![regexp -line "^X\\S+ .* ${vc}_k$vk\$" $deck]} { error "[file tail $d]: no instance of ${vc}_k$vk" }
        }
        set inc ""
        regexp -line {^\.include (\S+)$} $deck -> inc
        if {$sc eq "-"} {
            # the detector-only benches: the cells without a network, or
            # none (the Monte Carlo deck holds its own inverter)
            if {$inc ne "" && [file tail $inc] ne "cells_sub.spice"} { error "[file tail $d]: a run without a substrate corner includes [file tail $inc]" }
        } else {
            if {$inc eq ""} { error "[file tail $d]: no .include" }
            if {[file tail $inc] ne "cells_sub_$sc.spice"} { error "[file tail $d]: substrate corner $sc, but the deck includes [file tail $inc]" }
            if {$vk eq ""} { dict set subs $b $sc 1 } else { dict set vsubs $b $sc 1 }
            dict set nets [list $sc $inc] 1
            if {$vk ne ""} { dict set vnets $inc "$vc $vk" }
        }
        regexp -line {^\.lib \S+ (\S+)$} $deck -> corner
        regexp -line {^\.temp (\S+)$} $deck -> temp
        if {$vk eq ""} { dict set pts $b "$corner $temp" 1 } else { dict set vpts "$vc $vk" $b "$corner $temp" 1 }
        switch $b {
            pulse {
                lassign [pwl_of $deck Iz] t0 i0 t1 i1
                if {[si $t1] - [si $t0] != 10e-9 || [si $i1] != 20e-3} { error "[file tail $d]: pulse [pwl_of $deck Iz] is not 20 mA in 10 ns" }
            }
            pwrup {
                lassign [pwl_of $deck Vdd] t0 v0 t1 v1
                if {[si $t1] != 1e-3 || $v1 != $supply_v} { error "[file tail $d]: ramp [pwl_of $deck Vdd] is not 0 -> $supply_v V in 1 ms" }
            }
            glitch {
                lassign [pwl_of $deck Vp] - - ta - tb va tc vb td -
                set w [expr {[si $tc] - [si $tb]}]
                # the positive control (mode CTL) is meant to latch: a larger
                # glitch from a supply above the holding voltage
                set ctl [regexp {_CTL[._]} [file tail $d]]
                if {(!$ctl && abs(abs($va) - 0.5) > 1e-12) || $va != $vb || abs($w - 10e-9) > 1e-15} { error "[file tail $d]: glitch [pwl_of $deck Vp] is not 0.5 V for 10 ns" }
                if {!$ctl} { dict set sup glitch [lindex [pwl_of $deck Vdd] 3] 1 }
            }
            leak { dict set sup leak [lindex [pwl_of $deck Vddl] 3] 1 }
            trigneed {
                # the bisection bench as spec/spec.tcl sets it
                set got [dict create]
                lassign [pwl_of $deck Va] - - tr va
                dict set got tramp [si $tr]; dict set got va [si $va]
                if {[regexp -line {^Ra sup an (\S+)$} $deck -> x]} { dict set got ra [si $x] }
                if {[regexp -line {^Itr \S+ trg pulse\(0 0 (\S+) 1n 1n (\S+) 1\)$} $deck -> a b]} { dict set got ton [si $a]; dict set got twidth [si $b] }
                if {[regexp -line {^tran 1n (\S+) 0 10n uic$} $deck -> x]} { dict set got tjudge [si $x] }
                if {[regexp -line {^  if iend > (\S+)$} $deck -> x]} { dict set got ilatch [si $x] }
                if {[regexp -line {^repeat (\d+)$} $deck -> x]} { dict set got nbis $x }
                if {[regexp -line {^set hi = (\S+)$} $deck -> x]} { dict set got ihi [si $x] }
                dict for {n v} $trig_need_bench {
                    if {![dict exists $got $n]} { error "[file tail $d]: no $n in the deck" }
                    if {abs([dict get $got $n] - $v) > 1e-9*abs($v)} { error "[file tail $d]: $n [dict get $got $n], spec/spec.tcl trig_need_bench says $v" }
                }
                if {$sc ne $substrate_trig_worst} { error "[file tail $d]: the trigger need at substrate corner $sc, spec/substrate.tcl says $substrate_trig_worst" }
            }
            mc {
                if {![regexp -line {^while run < 20$} $deck] || ![regexp -line {^  let sd = 1 \+ run$} $deck]} { error "Monte Carlo is not 20 runs from seed 1" }
            }
        }
    }
    set all {}
    foreach c {tt ss ff} { foreach t {-40 27 125} { lappend all "$c $t" } }
    foreach b {hold pulse pwrup glitch hotplug leak} {
        if {![dict exists $pts $b]} { error "no $b decks" }
        set got [lsort [dict keys [dict get $pts $b]]]
        if {$set eq "full" && $got ne [lsort $all]} { error "$b runs at {$got}, not tt/ss/ff x -40/27/125" }
    }
    foreach b {glitch leak} {
        if {[lsort -real [dict keys [dict get $sup $b]]] ne [lsort -real [list $supply_v $supply_max_v]]} { error "$b supplies [dict keys [dict get $sup $b]], not $supply_v and $supply_max_v" }
    }
    # every bench that holds an SCR at the substrate corners of the set
    # (spec/substrate.tcl), the detector-only ones at none
    foreach b {hold pulse pwrup glitch hotplug leak tlp} {
        set want [expr {$set eq "full" ? [dict get $substrate_bench full] : [dict get $substrate_bench short $b]}]
        if {![dict exists $subs $b] || [lsort [dict keys [dict get $subs $b]]] ne [lsort $want]} { error "$b runs at substrate corners {[expr {[dict exists $subs $b] ? [dict keys [dict get $subs $b]] : ""}]}, spec/substrate.tcl says {$want}" }
    }
    foreach b {trig mc} { if {[dict exists $subs $b]} { error "the detector-only bench $b runs at a substrate corner" } }
    # the variants: in the full set every clamp at every k but the design's,
    # each bench of it at the CI set's points (bench.tcl's short set, the
    # one tests/30 holds against the record) and substrate corners; none in
    # the short set
    set kd [dict get [load_params] k]
    set vwant [expr {$set eq "full" ? [concat {*}[lmap c {clamp_pad clamp_pwr} {concat {*}[lmap kv {0 1 2 3} {expr {$kv == $kd ? [continue] : [list "$c $kv"]}}]}]] : {}}]
    if {[lsort [dict keys $vpts]] ne [lsort $vwant]} { error "variants run: {[lsort [dict keys $vpts]]}, the full set's are {[lsort $vwant]}" }
    set spts {{tt 27} {ss -40} {ss 125} {ff -40} {ff 27} {ff 125}}
    dict for {v bp} $vpts {
        foreach b {hold pulse pwrup glitch hotplug leak} {
            if {![dict exists $bp $b]} { error "variant $v: no $b decks" }
            if {[lsort [dict keys [dict get $bp $b]]] ne [lsort $spts]} { error "variant $v: $b runs at {[lsort [dict keys [dict get $bp $b]]]}, not the CI set's points" }
        }
    }
    if {$set eq "full"} {
        foreach b {hold pulse pwrup glitch hotplug leak} {
            set want [dict get $substrate_bench short $b]
            if {![dict exists $vsubs $b] || [lsort [dict keys [dict get $vsubs $b]]] ne [lsort $want]} { error "the variants' $b runs at substrate corners {[expr {[dict exists $vsubs $b] ? [dict keys [dict get $vsubs $b]] : ""}]}, the CI set's are {$want}" }
        }
    }
    dict for {inc v} $vnets {
        lassign $v vc vk
        set body ""; set in 0
        foreach l [split [slurp $inc] \n] {
            if {[string match ".subckt ${vc}_k$vk *" $l]} { set in 1; continue }
            if {$in && [string match .ends* $l]} break
            if {$in} { append body $l \n }
        }
        if {!$in} { error "[file tail $inc]: no subckt ${vc}_k$vk" }
        # clamp_pwr: one string of k; clamp_pad: scr_p's of k and scr_n's
        # split by harness/kstring.tcl (the blocking diode, then k - 1)
        set strs [regexp -all -inline -line {dstring_k\d+$} $body]
        set want [list dstring_k$vk]
        if {$vc eq "clamp_pad"} {
            set ks [kstring [load_params] $vk]
            lappend want dstring_k[dict get $ks k_rest]
            # the blocking element as the benches include it (phys_netlist:
            # a diode_pd2nw_05v5 as the vertical pnp it is)
            set bw [lindex [regexp -all -inline -line {^Xblk_n\s.*$} [phys_netlist ".subckt t cat_n tap_n vss\nXblk_n cat_n tap_n [dict get $ks blk_n]\n.ends t"]] 0]
            set blk [regexp -all -inline -line {^Xblk_n\s.*$} $body]
            if {[llength $blk] != 1 || [string trim [lindex $blk 0]] ne $bw} { error "[file tail $inc]: ${vc}_k$vk's blocking element is {$blk}, not '$bw'" }
        }
        if {![llength $strs] || [lsort -unique $strs] ne [lsort -unique $want]} { error "[file tail $inc]: ${vc}_k$vk holds strings {$strs}, not {[lsort -unique $want]}" }
    }
    # and each corner's cells carry R_sub of the hand analysis at that
    # corner: one card per SCR subckt (tap net of spec/substrate.tcl) with
    # the value and temperature law of sub_network, or the 'open' line
    foreach key [dict keys $nets] {
        lassign $key sc inc
        set rv [sub_network pre $sc]
        set txt [slurp $inc]
        dict for {sub taps} $substrate_taps_pre {
            dict for {net cell} $taps {
                if {![regexp "\\.subckt $sub \[^\n\]*\n(.*?)\n\\.ends" $txt -> body]} { error "[file tail $inc]: no subckt $sub" }
                set r [dict get $rv $cell]
                if {$r eq "inf"} {
                    if {[regexp -line {^Rsub} $body] || ![regexp -line "^\\* Rsub: $cell tap $net to vss open" $body]} { error "[file tail $inc]: $sub is not open at corner $sc" }
                } else {
                    if {![regexp -line "^Rsub\\d+ $net vss (\\S+) tc1=(\\S+) tc2=(\\S+)$" $body -> v a b]} { error "[file tail $inc]: no Rsub card on $net in $sub at corner $sc" }
                    foreach x [list $v $a $b] y $r { if {![rsub_card_agrees $x $y]} { error "[file tail $inc]: $sub R_sub {$v $a $b}, the hand analysis gives {$r} at corner $sc" } }
                }
            }
        }
    }
    return "[llength [glob -directory $dir -type d *]] decks, substrate corners [lsort -unique [lmap k [dict keys $nets] {lindex $k 0}]] with the hand analysis's R_sub"
}
test decks_simulate_the_spec_conditions {
    # the short set's decks at the short set's substrate corners, first:
    # every rendering writes the cells it includes (build/bench/
    # cells_sub_<corner>.spice), and the full set's, with the variants,
    # must stand for the deck checks below
    set sdir [file join $::build dry short_sub]
    lassign [run $::tcl [file join $::etrix_root harness bench.tcl] -set short -dry $sdir] rc out
    if {$rc} { error $out }
    check_decks $sdir short
    set dir [file join $::build dry pre]
    lassign [run $tcl [file join $::etrix_root harness bench.tcl] -set full -dry $dir] rc out
    if {$rc} { error $out }
    set m [check_decks $dir]
    # the limit column of this build's results is the spec's, row by row
    source [file join $::etrix_root spec spec.tcl]
    set n 0
    foreach r [results [file join $::build results.tsv]] {
        lassign $r block fig - - - - - lim
        if {![dict exists $spec $fig]} continue
        if {$lim != [dict get $spec $fig limit]} { error "$block $fig compared with $lim, the spec says [dict get $spec $fig limit]" }
        incr n
    }
    if {!$n} { error "no spec figure in build/results.tsv" }
    return "$m: 20 mA / 10 ns, 1 ms to 1.8 V, 0.5 V / 10 ns, 1.8 and 1.98 V, 3 corners x 3 temperatures, MC 20 from seed 1; $n limits as in spec/spec.tcl"
}
test deck_check_catches_a_changed_condition {
    # the pulse rise planted at 12 ns in one rendered deck
    set dir [file join $::build dry pre]
    set g [file join $dir pulse_clamp_pwr_VV.min_tt_27 deck.sp]
    if {![file readable $g]} { error "no rendered deck $g (decks_simulate_the_spec_conditions renders them)" }
    set t0 [slurp $g]
    if {![regsub {pwl\(0 0 10n 20m} $t0 {pwl(0 0 12n 20m} t]} { error "could not plant" }
    spit $g $t
    if {![catch {check_decks $dir} e]} { spit $g $t0; error "a 12 ns rise passed the deck check" }
    if {![string match "*VV.min_tt_27*not 20 mA in 10 ns*" $e]} { spit $g $t0; error "the deck check failed, but not on the planted rise: $e" }
    set got [list $e]
    # a deck of substrate corner min that includes the open corner's cells
    if {![regsub -line {cells_sub_min\.spice$} $t0 {cells_sub_open.spice} t]} { spit $g $t0; error "could not plant the include" }
    spit $g $t
    if {![catch {check_decks $dir} e]} { spit $g $t0; error "a min-corner deck with the open corner's cells passed" }
    if {![string match "*substrate corner min, but the deck includes cells_sub_open.spice*" $e]} { spit $g $t0; error "the deck check failed, but not on the planted include: $e" }
    lappend got $e
    # a min-corner cells file whose R_sub is 2 % off the hand analysis's
    regexp -line {^\.include (\S+)$} $t0 -> inc
    set pl [file join $::build scratch sub_planted cells_sub_min.spice]
    set c [slurp $inc]
    if {![regexp -line {^Rsub1 ptrig vss (\S+) } $c -> v]} { spit $g $t0; error "no Rsub card in $inc" }
    spit $pl [regsub -line {^(Rsub1 ptrig vss )\S+ } $c "\\1[expr {$v*1.02}] "]
    spit $g [string map [list $inc $pl] $t0]
    if {![catch {check_decks $dir} e]} { spit $g $t0; error "an R_sub 2 % off the hand analysis passed" }
    if {![string match "*scr_p R_sub *the hand analysis gives*corner min*" $e]} { spit $g $t0; error "the deck check failed, but not on the planted R_sub: $e" }
    lappend got $e
    spit $g $t0
    return [join $got " | "]
}

# ---- CI runs each row's worst point ------------------------------------------
# Every spec row's worst point in the committed 9-point record, before and
# after layout, is a point of the CI set (bench.tcl -set short), or CI runs
# a point within 1 % of that worst value (a flat row); the set also holds
# two corners at 125 C.
# does CI (dict of "corner temp") run a point of rows sel whose value lies
# within 1 % of the worst value wv, or within the floor of its unit?
# (a point is 'corner temp substrate'; a row without a substrate corner,
# as before the substrate network, counts as '-')
proc ci_near {sel wv ci floor} {
    set fl [expr {[dict exists $floor [lindex $sel 0 6]] ? [dict get $floor [lindex $sel 0 6]] : 0}]
    foreach r $sel {
        set s [expr {[lindex $r 11] eq "" ? "-" : [lindex $r 11]}]
        if {[string is double -strict [lindex $r 5]] && abs([lindex $r 5] - $wv) <= max(0.01*abs($wv), $fl) && [dict exists $ci "[lindex $r 2] [lindex $r 3] $s"]} { return 1 }
    }
    return 0
}
# the deck check bites on the trigger-need bench too: the series resistor
# of one rendered deck planted at 110 ohm, then its bisection at 11 steps
test deck_check_catches_a_changed_trigger_need_bench {
    set dir [file join $::build dry pre]
    set g [lindex [glob -nocomplain -directory $dir trigneed_det_rc_VV.min_ss_125/deck.sp] 0]
    if {$g eq ""} { error "no rendered trigger-need deck (decks_simulate_the_spec_conditions renders them)" }
    set t0 [slurp $g]
    set got {}
    foreach {from to what} {{Ra sup an 100} {Ra sup an 110} ra {repeat 12} {repeat 11} nbis} {
        if {[string first $from $t0] < 0} { error "no '$from' in $g" }
        spit $g [string map [list $from $to] $t0]
        set r [catch {check_decks $dir} e]
        spit $g $t0
        if {!$r} { error "'$to' passed the deck check" }
        if {![string match "*trigneed_det_rc_VV.min_ss_125*$what*" $e]} { error "the deck check failed, but not on the planted $what: $e" }
        lappend got "$what: [lindex [split $e :] end]"
    }
    return [join $got {; }]
}
test ci_near_bites_at_the_noise_floor {
    # worst 5 pA at ss 27 (not a CI point); CI runs ff 27.  1e-16 A inside
    # the 2 pA floor: covered; 1e-16 A past it: not; a volt row uses its
    # own floor (2 mV), in both orders of the rows
    set floor {V 2e-3 A 2e-12}
    set ci [dict create {ff 27 -} 1]
    set res {}
    foreach {v want} {3.0001e-12 1 2.9999e-12 0} {
        foreach sel [list [list [list b f ss 27 - 5e-12 A] [list b f ff 27 - $v A]] [list [list b f ff 27 - $v A] [list b f ss 27 - 5e-12 A]]] {
            if {[ci_near $sel 5e-12 $ci $floor] != $want} { error "CI point at $v A, worst 5e-12 A: covered [ci_near $sel 5e-12 $ci $floor], want $want" }
        }
        lappend res "$v A: [expr {$want ? "covered" : "not covered"}]"
    }
    if {[ci_near [list [list b f ss 27 - 0.1 V] [list b f ff 27 - 0.0975 V]] 0.1 $ci $floor]} { error "2.5 mV below a 0.1 V worst counted as covered (floor 2 mV, 1 % 1 mV)" }
    if {![ci_near [list [list b f ss 27 - 0.1 V] [list b f ff 27 - 0.0985 V]] 0.1 $ci $floor]} { error "1.5 mV below a 0.1 V worst not covered (floor 2 mV)" }
    # the substrate corner is part of the point: the worst at ff 27 typ is
    # not covered by a CI run at ff 27 min, in both orders of the rows
    set ci2 [dict create {ff 27 min} 1]
    foreach sel [list [list [list b f ff 27 - 2.0 V - - m - min] [list b f ff 27 - 2.5 V - - m - typ]] [list [list b f ff 27 - 2.5 V - - m - typ] [list b f ff 27 - 2.0 V - - m - min]]] {
        if {[ci_near $sel 2.5 $ci2 $floor]} { error "worst at substrate typ counted as covered by a run at min" }
    }
    if {![ci_near [list [list b f ff 27 - 2.5 V - - m - min]] 2.5 $ci2 $floor]} { error "worst at ff 27 min not covered by the run there" }
    lappend res "substrate corner part of the point"
    return [join $res "; "]
}
test ci_set_covers_every_rows_worst_point {
    set dir [file join $::build dry short]
    lassign [run $tcl [file join $::etrix_root harness bench.tcl] -set short -dry $dir] rc out
    if {$rc} { error $out }
    # the points CI runs, per bench: corner, temperature and substrate corner
    set ci [dict create]
    set ct [dict create]
    foreach d [glob -directory $dir -type d *] {
        set deck [slurp [file join $d deck.sp]]
        set b [lindex [split [file tail $d] _] 0]
        set s -
        regexp {^[a-z_]+?_(?:clamp_pad|clamp_pwr|det_rc)_[A-Za-z0-9]+\.([a-z]+)_} [file tail $d] -> s
        if {[regexp -line {^\.lib \S+ (tt|ss|ff)$} $deck -> c] && [regexp -line {^\.temp (\S+)$} $deck -> t]} { dict set ci $b "$c $t $s" 1; dict set ct "$c $t" 1 }
    }
    if {[llength [lsearch -all -glob [dict keys $ct] "* 125"]] < 2} { error "CI runs [llength [lsearch -all -glob [dict keys $ct] {* 125}]] corner(s) at 125 C" }
    source [file join $::etrix_root spec spec.tcl]
    # the bench that measures each row
    set bench_of {hold_v125 hold pad_v_pulse pulse settle pulse pwrup_i pwrup leak_27 leak leak_125 leak leak_198 leak trig_margin trigneed}
    # the floor per unit, read from its one place (harness/unmet.tcl)
    if {![regexp {(?n)^set tol_floor \{([^\}]*)\}} [slurp [file join $::etrix_root harness unmet.tcl]] -> floor]} { error "no tol_floor in harness/unmet.tcl" }
    set n 0
    foreach f {results_full.tsv results_post_full.tsv} {
        set p [file join $::etrix_root reports $f]
        if {![file readable $p]} { error "no record $p" }
        set rows [lmap l [lrange [lsearch -all -inline -not -glob [split [string trim [slurp $p]] \n] #*] 1 end] {split $l \t}]
        dict for {id row} $spec {
            if {[dict get $row op] eq "none"} continue
            foreach b [dict get $row blocks] {
                set sel [lmap r $rows {expr {[lindex $r 0] eq $b && [lindex $r 1] eq $id && [lindex $r 2] in {tt ss ff} ? $r : [continue]}}]
                if {![llength $sel]} continue
                if {![dict exists $bench_of $id]} { error "no bench known for row $id" }
                set bci [expr {[dict exists $ci [dict get $bench_of $id]] ? [dict get $ci [dict get $bench_of $id]] : {}}]
                lassign [worst_of $sel [dict get $row op]] wv wc
                # a row that is flat over the points (within 1 % of its worst
                # value, or within the solver-noise floor of its unit that
                # the unmet list's record agreement uses: 2 pA for a
                # current) has its worst at any of them: CI must run one
                if {![ci_near $sel $wv $bci $floor]} {
                    error "$f: the worst $id of $b is at $wc, and CI runs no point (corner, temperature, substrate corner) within 1 % (or the noise floor) of it"
                }
                incr n
            }
        }
    }
    return "CI runs [lsort [dict keys $ct]], each bench at its substrate corner: the worst point of all $n row/block/view figures"
}

# ---- sense faults: each must fail, for its reason ----------------------------
# A bench that measures the wrong thing must not pass: the pulse source
# reversed, the peak window moved before the pulse, min taken for max, and
# a power-up supply that receives current.
proc pulse_fault {name from to {bench pulse} {only pulse}} {
    set d [scratch_tree $name]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d benches $bench.sp]
    set t [slurp $f]
    if {[string first $from $t] < 0} { error "could not plant $name: '$from' not in benches/$bench.sp" }
    spit $f [string map [list $from $to] $t]
    lassign [run $::tcl [file join $d harness bench.tcl] -only $only -modes VV -corner tt -temp 27] rc out
    set f [lmap r [results [file join $d build results.tsv]] {expr {[lindex $r 8] eq "FAIL" ? $r : [continue]}}]
    if {$rc == 0 || ![llength $f]} { error "$name: every row passed" }
    return $f
}
fault pulse_source_reversed "sense check of the pulse bench"
test fault_reversed_pulse_source_fails_the_pulse_rows {
    set f [pulse_fault reversed "Iz 0 zap pwl" "Iz zap 0 pwl"]
    if {![string match "*sense:*reversed*" [lindex $f 0 10]]} { error "failed, but not for the sense: [lindex $f 0 10]" }
    caught pulse_source_reversed "[lindex $f 0 0] [lindex $f 0 1] [lindex $f 0 9]: [lindex $f 0 10]"
}
fault pulse_window_before_the_pulse "second method of the pulse peak (waveform)"
test fault_peak_window_before_the_pulse_fails {
    set f [pulse_fault window "meas tran vpk max av from=0 to=210n" "meas tran vpk max av from=0 to=5n"]
    if {![string match "*does not see the pulse*" [lindex $f 0 10]]} { error "failed, but not for the window: [lindex $f 0 10]" }
    caught pulse_window_before_the_pulse "[lindex $f 0 0] [lindex $f 0 9]: [lindex $f 0 10]"
}
fault pulse_min_for_max "second method of the pulse peak (waveform)"
test fault_min_taken_for_max_fails {
    set f [pulse_fault minmax "meas tran vpk max av" "meas tran vpk min av"]
    if {![string match "*does not see the pulse*" [lindex $f 0 10]]} { error "failed, but not for min/max: [lindex $f 0 10]" }
    caught pulse_min_for_max "[lindex $f 0 0] [lindex $f 0 9]: [lindex $f 0 10]"
}
fault pwrup_supply_reversed "sense check of the power-up bench"
test fault_reversed_supply_current_fails_the_powerup_row {
    set f [pulse_fault pw_sign "let isup = -i(vdd)" "let isup = i(vdd)" pwrup pwrup]
    if {![string match "*sense:*receives*" [lindex $f 0 10]]} { error "failed, but not for the sense: [lindex $f 0 10]" }
    caught pwrup_supply_reversed "[lindex $f 0 0] [lindex $f 0 1]: [lindex $f 0 10]"
}
# the power-up bench's start check (the unpowered clamp draws at most
# 1 uA at t = 0, harness/bench.tcl) at its edge: a current source planted
# in the deck that draws 1.01 uA from VDD into the cell's vss ammeter at
# t = 0 (and nothing 1 ns later)
# fails the row for a non-physical start; 0.99 uA fails it only by its
# limit (the peak), not as a non-physical start
test pwrup_start_check_bites_at_its_edge {
    set got {}
    foreach {x past} {1.01u 1 0.99u 0} {
        set f [pulse_fault pw_start_$past "Vdd vdd 0 pwl(0 0 1m 1.8 1.2m 1.8)" "Vdd vdd 0 pwl(0 0 1m 1.8 1.2m 1.8)\nIstart vdd dvss pwl(0 $x 1n 0)" pwrup pwrup]
        set r [lsearch -inline -index 1 $f pwrup_i]
        if {$r eq ""} { error "$x at t = 0: no failing pwrup_i row ([lindex $f 0])" }
        set ns [string match "*non-physical start*" [lindex $r 10]]
        if {$past && !$ns} { error "$x at t = 0: failed, but not as a non-physical start: [lindex $r 10]" }
        if {!$past && $ns} { error "$x at t = 0 judged a non-physical start" }
        lappend got "$x: [expr {$ns ? "non-physical start" : "the limit only ([lindex $r 5] A)"}]"
    }
    return [join $got {; }]
}
fault latch_control_dead "positive control of the latch benches"
test fault_a_bench_that_cannot_latch_fails_its_rows {
    # the positive control's supply planted at 1.8 V, below the holding
    # voltage: the control cannot latch, and every no-latch verdict beside
    # it must become a FAIL that says so
    set d [scratch_tree deadctl]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d harness bench.tcl]
    set t [slurp $f]
    if {![regsub -line {^set vctl .*$} $t {set vctl 1.8} t]} { error "could not plant" }
    spit $f $t
    lassign [run $::tcl $f -only glitch -corner tt -temp 27] rc out
    set r [lmap x [rows_of [results [file join $d build results.tsv]] glitch_latch] {expr {[lindex $x 8] eq "FAIL" ? $x : [continue]}}]
    if {[llength $r] != 6 || ![string match "*did not latch*cannot see a latch*" [lindex $r 0 10]]} { error "a dead control left the glitch rows standing: [llength $r] FAIL" }
    caught latch_control_dead "[llength $r] glitch rows FAIL: [lindex $r 0 10]"
}

# the deck check's R_sub comparison at its edge, both sides, and at a zero
# coefficient
test deck_rsub_tolerance_edges {
    set got {}
    foreach {x y ok} {1000.009 1000 1 999.991 1000 1 1000.011 1000 0 999.989 1000 0 5e-13 0 1 2e-12 0 0 -2e-12 0 0} {
        if {[rsub_card_agrees $x $y] != $ok} { error "card $x against $y judged [expr {$ok ? "off" : "agreeing"}]" }
        lappend got "$x vs $y [expr {$ok ? "agrees" : "off"}]"
    }
    return [join $got {; }]
}

# the substrate corner the trigger margin is judged at is the one with the
# lowest R_sub (the hand analysis, build/substrate_hand.tsv), at every
# temperature; a corner that is open counts as the highest
test trig_margin_substrate_corner_is_the_lowest_r_sub {
    source [file join $::etrix_root spec substrate.tcl]
    set f [file join $::build substrate_hand.tsv]
    if {![file readable $f]} { error "no $f (make hand)" }
    set rs [dict create]
    foreach l [lrange [split [string trim [slurp $f]] \n] 1 end] {
        set r [split $l \t]
        if {[regexp {^rsub_([a-z]+)_(-?\d+)$} [lindex $r 0] -> c t]} { dict set rs $t $c [lindex $r 1] }
    }
    if {![dict size $rs]} { error "$f has no rsub_<corner>_<T> rows" }
    set got {}
    dict for {t cs} $rs {
        set low ""; set lv ""
        dict for {c v} $cs {
            if {$v eq "inf"} continue
            if {$lv eq "" || $v < $lv} { set low $c; set lv $v }
        }
        if {$low ne $substrate_trig_worst} { error "at $t C the lowest R_sub is corner $low ($lv ohm), spec/substrate.tcl judges the trigger at $substrate_trig_worst" }
        lappend got "$t C: $low [format %.0f $lv] ohm"
    }
    return [join $got {; }]
}
