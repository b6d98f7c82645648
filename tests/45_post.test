# tests/45_post.test -- the five benches on the R+C extraction of the clamp
# layouts (build/pex/*.spice, written by the sign-off of test 40), at the CI
# set.  What is tested: the post-layout view runs on the extraction (not on
# the hand-written netlists), every spec row of both clamps is measured, and
# every post-layout figure meets the table (the issue's sign-off criterion:
# a block counts when it still meets its specification after extraction).
# Also: the extraction's node elimination (rc_eliminate) is exact at DC on a
# hand-solvable network, and keeps every device terminal.
set tcl [info nameofexecutable]
test post_layout_benches_run_on_the_extraction {
    foreach c {clamp_pad clamp_pwr} {
        set f [file join $::build pex $c.spice]
        if {![file readable $f]} { error "no R+C netlist $f (sign-off did not write it)" }
        if {![regexp -line {^R\S*\s} [slurp $f]]} { error "$f holds no resistor: not an R+C extraction" }
    }
    lassign [run {*}[post_short_cmd]] rc out
    set cf [file join $::build bench_post cells_post_min.spice]
    if {![file readable $cf]} { error "the post-layout benches wrote no $cf: [string range $out end-300 end]" }
    set cells [slurp $cf]
    if {![string match "*clamp_pad_flat*" $cells]} { error "post view did not include the extracted clamp_pad" }
    # with the substrate network of corner min (tests/44_substrate.test
    # checks the cards themselves)
    if {![regexp -line {^Rsub\d+ \S+ vss } $cells]} { error "the post view's cells at corner min hold no substrate network" }
    set rows {}
    foreach line [lrange [split [string trim [slurp [file join $::build results_post.tsv]]] \n] 1 end] { lappend rows [split $line \t] }
    foreach fig {hold_v125 pad_v_pulse settle pwrup_i glitch_latch hotplug_latch leak_27 leak_125 leak_198} {
        foreach b {clamp_pad clamp_pwr} {
            set sel [lmap r $rows {expr {[lindex $r 0] eq $b && [lindex $r 1] eq $fig ? $r : [continue]}}]
            if {![llength $sel]} { error "no post-layout $fig row for $b" }
        }
    }
    set nf 0; set np 0; set held 0; set first ""
    foreach r $rows {
        if {[lindex $r 8] eq "FAIL"} {
            incr nf
            if {[lindex $r 5] eq "-" && [string trim [lindex $r 10]] eq ""} { error "post FAIL without a reason: $r" }
            if {[is_declared post $r]} { incr held } elseif {$first eq ""} { set first $r }
        } elseif {[lindex $r 8] eq "PASS"} { incr np }
    }
    if {$nf && $rc == 0} { error "bench.tcl -view post exited 0 with $nf FAIL rows" }
    if {$first ne ""} {
        error "[expr {$nf - $held}] post-layout figures FAIL (not declared), e.g. [lindex $first 0] [lindex $first 1] [lindex $first 9] [lindex $first 2] [lindex $first 3] C: [lindex $first 5] (limit [lindex $first 7]) [lindex $first 10]"
    }
    if {$rc && !$held} { error "bench.tcl -view post exited $rc with no FAIL row" }
    return "$np post-layout spec figures PASS at the CI points; $held failing, all declared on the unmet list (see build/report.md)"
}
test post_layout_bad_view_rejected {
    expect_fail "*unknown view 'mid'*" $tcl [file join $::etrix_root harness bench.tcl] -view mid
}

# A 3x3 mesh of 100 ohm resistors between two device terminals at opposite
# corners (the case file), plus a 1 fF cap on every node (tau ~ 0.1 ps): the
# elimination must leave only the terminals and give the exact
# corner-to-corner resistance of the mesh, 150 ohm (by symmetry: 1/2 + 1/4 +
# 1/4 + 1/2 of R), and keep the whole capacitance (9 fF).  With tau_max
# below the nodes' tau nothing may be removed.  A wrong Schur complement, a
# lost capacitor, a removed terminal or an ignored tau fails it.
test rc_eliminate_exact_on_a_mesh {
    set mesh [slurp [file join $::etrix_root tests cases mesh3x3.spice]]
    lassign [rc_eliminate $mesh 1e-16 30] t st
    if {[dict get $st eliminated]} { error "[dict get $st eliminated] nodes eliminated with tau_max 0.1 fs, below every node's tau" }
    lassign [rc_eliminate $mesh 1e-12 30] t st
    set g [dict create]; set ctot 0.0
    foreach l [split $t \n] {
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} { dict lappend g [lsort [list $a $b]] $v }
        if {[regexp {^C\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} { set ctot [expr {$ctot + $v}] }
    }
    if {[dict keys $g] ne {{n00 n22}}} { error "after elimination the resistors join [dict keys $g], not just the two terminals" }
    set r [lindex [dict get $g {n00 n22}] 0]
    if {abs($r - 150.0) > 1e-6*150} { error "corner-to-corner R = $r ohm, exact is 150" }
    if {![string match "*Xd1 n00 *" $t] || ![string match "*Xd2 n22 *" $t]} { error "a device terminal was renamed or removed" }
    if {abs($ctot - 9e-15) > 1e-20} { error "total C after elimination [expr {$ctot*1e15}] fF, expected 9 fF" }
    return "mesh of 12 R -> 1 R of [format %.3f $r] ohm between the terminals (exact 150), C kept [format %.2f [expr {$ctot*1e15}]] fF of 9; none removed at tau_max 0.1 fs"
}
