# tests/55_unmet.test -- the unmet list is derived from what exists and was
# measured: an unbuilt view shows, a removed view appears, a failing figure
# must be declared, a stale declaration fails, and the 9-point record counts
# only on the same sources and where it agrees with this build.
set tcl [info nameofexecutable]
set unmet [file join $::etrix_root harness unmet.tcl]
# a scratch tree with the docs, the record and this build's evidence
proc unmet_scratch {name} {
    set d [scratch_tree unmet_$name]
    foreach f {docs reports} { if {[file exists [file join $::etrix_root $f]] && ![file exists [file join $d $f]]} { file copy [file join $::etrix_root $f] $d } }
    foreach f {params.tcl hand.tsv results.tsv results_post.tsv signoff.tsv faults.tsv} {
        if {[file exists [file join $::build $f]]} { file copy [file join $::build $f] [file join $d build $f] }
    }
    # the CI set's points only, whether this build ran the short or the full
    # set, so that every case below starts from the same evidence
    foreach f {results.tsv results_post.tsv} {
        set p [file join $d build $f]
        if {![file exists $p]} continue
        set keep {}
        foreach line [split [string trim [slurp $p]] \n] {
            set r [split $line \t]
            if {[lindex $r 0] eq "block" || "[lindex $r 2] [lindex $r 3]" in {{tt 27} {ss -40} {ss 125} {ff -40} {ff 27} {ff 125} {tt_mm 27}}} { lappend keep $line }
        }
        spit $p "[join $keep \n]\n"
    }
    return $d
}
proc unmet_items {out} { lmap l [split $out \n] {expr {[regexp {^  NOT (?:BUILT|MET|MEASURED)\s+(\S+)} $l -> id] ? $id : [continue]}} }

test unmet_list_holds_every_unbuilt_part_of_the_brief {
    lassign [run $tcl $unmet] rc out
    if {$rc} { error "unmet.tcl exited $rc: $out" }
    set ids [unmet_items $out]
    set want {tile.top tile.mux tile.trims tile.bondpad tile.density handover.lef handover.va handover.datasheet
              p2.amp p2.feedback p2.bias p2.supply p2.chop p2.offset_noise p2.budget}
    set miss [lmap w $want {expr {$w in $ids ? [continue] : $w}}]
    if {[llength $miss]} { error "not on the unmet list: $miss" }
    foreach done {net.scr net.dstring net.det_rc plan.dciv hand.k} { if {$done in $ids} { error "$done is built, yet on the list" } }
    return "[llength $ids] items on the list, among them [join $want { }]"
}
test unmet_list_shows_a_removed_view {
    set d [unmet_scratch removed]
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    foreach id {plan.dciv net.det_rc} { if {$id in [unmet_items $out]} { error "$id listed before anything was removed" } }
    file delete [file join $d docs measurement_plan.txt] [file join $d cells det_rc det_rc.spice]
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    set ids [unmet_items $out]
    foreach id {plan.dciv plan.pulse plan.leak net.det_rc} { if {$id ni $ids} { error "$id not listed after its view was removed" } }
    return [string trim [lsearch -inline -regexp [split $out \n] {net\.det_rc}]]
}
test unmet_list_shows_an_unmeasured_spec_row {
    set d [unmet_scratch unmeasured]
    # without the 9-point record, which would supply the rows
    file delete -force [file join $d reports]
    set f [file join $d build results.tsv]
    spit $f [join [lsearch -all -inline -not -regexp [split [slurp $f] \n] {\tpwrup_i\t}] \n]
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    foreach id {spec.pwrup_i.clamp_pad.pre spec.pwrup_i.clamp_pwr.pre} { if {$id ni [unmet_items $out]} { error "$id not listed NOT MEASURED with its rows removed" } }
    return [string trim [lsearch -inline -regexp [split $out \n] {spec\.pwrup_i\.clamp_pad\.pre}]]
}
# a failing figure: one clamp_pwr pwrup_i row set just past its limit
proc plant_fail {d} {
    set f [file join $d build results.tsv]
    set out {}; set done 0
    foreach line [split [slurp $f] \n] {
        set r [split $line \t]
        if {!$done && [lindex $r 0] eq "clamp_pwr" && [lindex $r 1] eq "pwrup_i" && [lindex $r 2] eq "tt" && [lindex $r 3] eq "27"} {
            set r [lreplace $r 5 5 10.01e-9]; set r [lreplace $r 8 8 FAIL]; set done 1
        }
        lappend out [join $r \t]
    }
    if {!$done} { error "could not plant: no clamp_pwr pwrup_i tt row" }
    spit $f [join $out \n]
}
test unmet_check_fails_on_an_undeclared_failing_figure {
    set d [unmet_scratch undeclared]
    lassign [run $tcl [file join $d harness unmet.tcl] -check] rc out
    if {$rc} { error "check fails before the fault: $out" }
    plant_fail $d
    lassign [run $tcl [file join $d harness unmet.tcl] -check] rc out
    if {$rc != 1 || ![regexp -line {^  undeclared: pre clamp_pwr pwrup_i at tt 27 VV .*10\.01 nA} $out]} { error "an undeclared 10.01 nA power-up figure passed the check (rc $rc)" }
    return [lindex [regexp -inline -line {^  undeclared: .*$} $out] 0]
}
test unmet_check_passes_a_declared_failing_figure_and_lists_it {
    set d [unmet_scratch declared]
    plant_fail $d
    set f [file join $d spec unmet_declared.tcl]
    spit $f "[slurp $f]\ndeclare pre clamp_pwr pwrup_i {tt 27 *} {planted: detector C too large} {{{C x1.1} 10.01e-9}}\n"
    lassign [run $tcl [file join $d harness unmet.tcl] -check] rc out
    if {$rc} { error "a declared failing figure failed the check: $out" }
    set l [lsearch -inline -regexp [split $out \n] {NOT MET.*pwrup_i at tt 27 .*declared, 1 attempt\(s\): planted}]
    if {$l eq ""} { error "the declared figure is not on the list" }
    return [string trim $l]
}
test unmet_check_fails_on_a_stale_declaration {
    set d [unmet_scratch stale]
    set f [file join $d spec unmet_declared.tcl]
    spit $f "[slurp $f]\ndeclare pre clamp_pwr pwrup_i * {once failed} {{{C x1.1} 10.01e-9}}\n"
    lassign [run $tcl [file join $d harness unmet.tcl] -check] rc out
    if {$rc != 1 || ![regexp -line {^  stale: .*pwrup_i} $out]} { error "a declaration of a passing figure was not called stale (rc $rc)" }
    return [lindex [regexp -inline -line {^  stale: .*$} $out] 0]
}
test unmet_rejects_a_declaration_without_attempts {
    set d [unmet_scratch noattempt]
    set f [file join $d spec unmet_declared.tcl]
    spit $f "[slurp $f]\ndeclare pre clamp_pwr pwrup_i * {a reason} {}\n"
    expect_fail "*declared without a recorded attempt*" $tcl [file join $d harness unmet.tcl] -check
}
# The record: rows of this build's own short set written as a 'record' with
# the sources' fingerprint and one point this build did not run (tt 125,
# taken from the tt 27 rows): it is used when it agrees, rejected when one
# shared value is doubled, and ignored under another fingerprint.
proc plant_record {d fp scale} {
    set rows [lrange [split [string trim [slurp [file join $d build results.tsv]]] \n] 1 end]
    set out {}
    foreach line $rows {
        set r [split $line \t]
        if {[lindex $r 1] eq "pwrup_i" && [lindex $r 0] eq "clamp_pwr" && [lindex $r 2] eq "tt"} {
            lappend out [join [lreplace $r 5 5 [expr {[lindex $r 5]*$scale}]] \t]
            lappend out [join [lreplace $r 3 3 125] \t]
        } else { lappend out $line }
    }
    file mkdir [file join $d reports]
    spit [file join $d reports results_full.tsv] "# sources $fp\nblock\tfigure\tcorner\ttemp_C\tsupply_V\tvalue\tunit\tlimit\tstatus\tmode\tnote\n[join $out \n]\n"
}
test unmet_record_counts_only_on_its_sources_and_where_it_agrees {
    set d [unmet_scratch record]
    set fp [lindex [run $tcl << "source [file join $d harness lib.tcl]; puts \[sources_fingerprint\]"] 1]
    if {![regexp {^[0-9a-f]{40}$} $fp]} { error "no fingerprint: $fp" }
    plant_record $d $fp 1.0
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    if {![regexp {record results_full.tsv used} $out]} { error "an agreeing record of these sources was not used: [lsearch -inline -regexp [split $out \n] record]" }
    plant_record $d $fp 2.0
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    if {![regexp {record.pre .*disagrees with this build's own runs at 1 point} $out]} { error "a record with one value doubled was not rejected" }
    # the 3 % agreement at its edge (a power-up figure, ~2 nA: above the
    # 2 pA floor)
    plant_record $d $fp 1.0299
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    if {![regexp {record results_full.tsv used} $out]} { error "a record 2.99 % off was not used" }
    plant_record $d $fp 1.0301
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    if {![regexp {record.pre .*disagrees} $out]} { error "a record 3.01 % off was used" }
    plant_record $d [string repeat 0 40] 1.0
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    if {![regexp {measured on other sources} $out]} { error "a record of other sources was not set aside" }
    return "agreeing: used; one value x2: rejected; 2.99 % off: used; 3.01 % off: rejected; other sources: not used"
}
# make record takes the CI time report only from a whole make test of the
# tree's own sources: one step per test file; a run of some files only
# (TESTS=...) or of other sources is refused
test record_takes_the_ci_time_of_a_whole_make_test_only {
    set d [unmet_scratch recci]
    set fp [string trim [lindex [run $tcl << "source [file join $d harness lib.tcl]; puts \[sources_fingerprint\]"] 1]]
    # the scratch tree holds the sources only: its test files are this tree's
    file mkdir [file join $d tests]
    foreach t [glob -directory [file join $::etrix_root tests] *.test] { file copy -force $t [file join $d tests] }
    set tests [lsort [glob -tails -directory [file join $d tests] *.test]]
    proc ci_tsv {fp steps} { return "# sources $fp\n# cpus 2 njobs 2\nstep\tminutes\tprocesses\truns\tprocess_min\tload_min\n[join [lmap t $steps {format "%s\t1.00\t1\t1\t0.10\t0.05" $t}] \n]\ntotal\t[llength $steps].00\t1\t1\t0.10\t0.05\n" }
    set rep [file join $d reports ci_time.tsv]
    set got {}
    foreach {what f stp} [list \
        whole $fp $tests \
        "one file short" $fp [lrange $tests 1 end] \
        "other sources" [string repeat 0 40] $tests] {
        file delete -force $rep
        spit [file join $d build ci_time.tsv] [ci_tsv $f $stp]
        lassign [run $tcl [file join $d harness record.tcl]] rc out
        lappend got [list $what [file exists $rep] $out]
    }
    lassign [lindex $got 0] - ok out
    if {!$ok} { error "the CI time of a whole make test was not recorded: $out" }
    lassign [lindex $got 1] - ok out
    if {$ok || ![regexp "partial make test \\(no step for [lindex $tests 0]\\)" $out]} { error "a CI time without [lindex $tests 0] was recorded, or not for that reason: $out" }
    lassign [lindex $got 2] - ok out
    if {$ok || ![regexp {ci_time.tsv was measured on other sources} $out]} { error "a CI time of other sources was recorded: $out" }
    return "whole ([llength $tests] test files): recorded; without [lindex $tests 0]: refused, named; other sources: refused"
}
# make record writes only a 9-point run of the tree's own sources
test record_refuses_a_short_set_and_other_sources {
    set d [unmet_scratch recwrite]
    file delete -force [file join $d reports]
    foreach f {results.tsv.sources results_post.tsv.sources signoff.sources} { file copy -force [file join $::build $f] [file join $d build $f] }
    lassign [run $tcl [file join $d harness record.tcl]] rc out
    if {![regexp {build/results.tsv holds 6 of 9 points} $out] || [file exists [file join $d reports results_full.tsv]]} { error "a 6-point run was recorded: $out" }
    if {![regexp {reports/signoff.tsv from build/signoff.tsv} $out]} { error "the sign-off of these sources was not recorded: $out" }
    spit [file join $d build signoff.sources] "[string repeat 0 40]\n"
    file delete [file join $d reports signoff.tsv]
    lassign [run $tcl [file join $d harness record.tcl]] rc out
    if {![regexp {signed off on other sources} $out] || [file exists [file join $d reports signoff.tsv]]} { error "a sign-off of other sources was recorded: $out" }
    return "6 of 9 points: refused; sign-off of other sources: refused"
}

# The committed sign-off record reads the same from any clone: a path into
# the tree (a log the check names) is written relative to it; a path
# outside the tree is left as it is.
test record_writes_the_trees_paths_relative {
    set d [unmet_scratch recrel]
    file delete -force [file join $d reports]
    file mkdir [file join $d reports]
    foreach f {results.tsv.sources results_post.tsv.sources signoff.sources} { file copy -force [file join $::build $f] [file join $d build $f] }
    spit [file join $d build signoff.tsv] "cell\tcheck\tvalue\tverdict\tdetail\nscr_p\trc\terror\tfail\tsee [file join $d build layout scr_p extract_rc.log] and /usr/share/x.log\n"
    lassign [run $tcl [file join $d harness record.tcl]] rc out
    set f [file join $d reports signoff.tsv]
    if {![file readable $f]} { error "no sign-off record written: $out" }
    set t [slurp $f]
    if {[string first $d $t] >= 0} { error "an absolute path into the tree in the record: $t" }
    if {[string first "see build/layout/scr_p/extract_rc.log and /usr/share/x.log" $t] < 0} { error "the paths not as expected: $t" }
    return "build/layout/scr_p/extract_rc.log relative, /usr/share/x.log kept"
}

# A point of the power-up budget by device that fails its own check is on
# the unmet list with its reason (a report, no declaration needed); the
# points that pass are not, and -check does not fail on it.
test unmet_lists_a_failing_budget_point {
    set d [unmet_scratch budget]
    spit [file join $d build pwrup_budget_post.tsv] "block\tcorner\ttemp\tsubstrate\tdevice\tside\tpeak_A\tstatic_A\tt_peak_s\tnote\nclamp_pad\tff\t125\tmin\txrc.x92\tsupply\t1.4e-09\t7.8e-11\t7.8e-05\t\nclamp_pad\ttt\t125\ttyp\t-\tFAIL\t\t\t\tKirchhoff at 0.00119 s: planted\n"
    lassign [run $tcl [file join $d harness unmet.tcl]] rc out
    set hits [regexp -all -inline -line {^.*budget\.post\.clamp_pad.*$} $out]
    if {[llength $hits] != 1 || ![string match "*tt 125 C, substrate typ: no budget -- Kirchhoff at 0.00119 s: planted*" [lindex $hits 0]]} { error "listed: {$hits}" }
    lassign [run $tcl [file join $d harness unmet.tcl] -check] rc2 out2
    set rc0 [lindex [run $tcl [file join [unmet_scratch budget0] harness unmet.tcl] -check] 0]
    if {$rc2 != $rc0} { error "-check exit $rc2 with a failing budget point, $rc0 without" }
    return [string trim [lindex $hits 0]]
}

# A holding path whose hold_v125 rows this build measured with no
# load-line row of the same block and path is on the list (planted: NDF without its line);
# planting its load-line row takes it off; taking the ND row's load line
# away lists ND alone.
test unmet_lists_a_holding_path_without_a_second_method {
    set hdr "block\tfigure\tcorner\ttemp_C\tsupply_V\tvalue\tunit\tlimit\tstatus\tmode\tnote\tsubstrate"
    proc hrow {fig mode v} { return "clamp_pad\t$fig\tss\t125\t-\t$v\tV\t1.98\tPASS\t$mode\t\topen" }
    set res {}
    foreach {name rows want} [list \
        ndf_alone [list [hrow hold_v125 PS 2.14] [hrow hold_v125 ND 2.54] [hrow hold_v125 NDF 2.32] [hrow xchk_hold_ll PS 2.14] [hrow xchk_hold_ll ND 2.54]] {second.hold.pre.clamp_pad.NDF} \
        ndf_ll [list [hrow hold_v125 PS 2.14] [hrow hold_v125 ND 2.54] [hrow hold_v125 NDF 2.32] [hrow xchk_hold_ll PS 2.14] [hrow xchk_hold_ll ND 2.54] [hrow xchk_hold_ll NDF 2.32]] {} \
        nd_no_ll [list [hrow hold_v125 PS 2.14] [hrow hold_v125 ND 2.54] [hrow xchk_hold_ll PS 2.14]] {second.hold.pre.clamp_pad.ND}] {
        set d [unmet_scratch hold2_$name]
        spit [file join $d build results.tsv] "$hdr\n[join $rows \n]\n"
        file delete [file join $d build results_post.tsv]
        lassign [run $::tcl [file join $d harness unmet.tcl]] rc out
        set got [lmap i [unmet_items $out] {expr {[string match second.hold.* $i] ? $i : [continue]}}]
        if {$got ne $want} { error "$name: listed {$got}, want {$want}" }
        lappend res "$name: {$got}"
    }
    return [join $res "; "]
}
# A record row whose worst point the CI set does not run (written by
# tests/30_bench.test to build/ci_uncovered.tsv) stands on the list; with no
# such row nothing is listed; a garbled line stops the list with one line.
test unmet_lists_a_worst_point_ci_does_not_run {
    set d [unmet_scratch ci_worst]
    set f [file join $d build ci_uncovered.tsv]
    set hdr "view\tblock\tfigure\tat\tvalue"
    spit $f "$hdr\n"
    lassign [run $::tcl [file join $d harness unmet.tcl]] rc out
    if {[llength [lsearch -all -glob [unmet_items $out] ci.worst.*]]} { error "a ci.worst item listed from an empty file" }
    spit $f "$hdr\npost\tclamp_pad\thold_v125\tff 125C NDF substrate min\t2.0074\n"
    lassign [run $::tcl [file join $d harness unmet.tcl]] rc out
    if {"ci.worst.post.clamp_pad.hold_v125" ni [unmet_items $out]} { error "the planted uncovered worst point is not listed" }
    set line [string trim [lsearch -inline -regexp [split $out \n] {ci\.worst\.post}]]
    spit $f "$hdr\npost\tclamp_pad\thold_v125\tff 125C NDF substrate min\n"
    lassign [run $::tcl [file join $d harness unmet.tcl]] rc out
    if {$rc == 0 || ![string match "*build/ci_uncovered.tsv: a line that is not*" $out]} { error "a garbled line passed (rc $rc)" }
    return "$line; a four-field line refused"
}
