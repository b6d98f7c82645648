# tests/45_post.test -- the five benches on the R+C extraction of the clamp
# layouts (build/pex/*.spice, written by the sign-off of test 40), at the CI
# set.  What is tested: the post-layout view runs on the extraction (not on
# the hand-written netlists), every spec row of both clamps is measured or
# is a FAIL with its reason, and the report puts pre and post side by side.
# Whether the post-layout figures meet the table is the report's verdict
# (build/report.md); it is not claimed here while rows fail.
set tcl [info nameofexecutable]
test post_layout_benches_run_on_the_extraction {
    foreach c {clamp_pad clamp_pwr} {
        set f [file join $::build pex $c.spice]
        if {![file readable $f]} { error "no R+C netlist $f (sign-off did not write it)" }
        if {![regexp -line {^R\S*\s} [slurp $f]]} { error "$f holds no resistor: not an R+C extraction" }
    }
    lassign [run $tcl [file join $::etrix_root harness bench.tcl] -view post -set short] rc out
    set cells [slurp [file join $::build bench_post cells_post.spice]]
    if {![string match "*clamp_pad_flat*" $cells]} { error "post view did not include the extracted clamp_pad" }
    set rows {}
    foreach line [lrange [split [string trim [slurp [file join $::build results_post.tsv]]] \n] 1 end] { lappend rows [split $line \t] }
    foreach fig {hold_v125 pad_v_pulse settle pwrup_i glitch_latch leak_27 leak_125 leak_198} {
        foreach b {clamp_pad clamp_pwr} {
            set sel [lmap r $rows {expr {[lindex $r 0] eq $b && [lindex $r 1] eq $fig ? $r : [continue]}}]
            if {![llength $sel]} { error "no post-layout $fig row for $b" }
        }
    }
    set nf 0; set np 0
    foreach r $rows {
        if {[lindex $r 8] eq "FAIL"} {
            incr nf
            if {[lindex $r 5] eq "-" && [string trim [lindex $r 10]] eq ""} { error "post FAIL without a reason: $r" }
        } elseif {[lindex $r 8] eq "PASS"} { incr np }
    }
    if {$nf && $rc == 0} { error "bench.tcl -view post exited 0 with $nf FAIL rows" }
    return "$np PASS, $nf FAIL post-layout figures (verdict in build/report.md)"
}
test post_layout_bad_view_rejected {
    expect_fail "*unknown view 'mid'*" $tcl [file join $::etrix_root harness bench.tcl] -view mid
}
