# tests/52_make.test -- what make shows a designer: a step that cannot run
# stops make naming it (harness/step.tcl), a step that ran with failing
# figures lets it go on, the closing verdict counts what the unmet list
# holds (harness/unmet.tcl -verdict), every figure is printed in a unit
# that reads (harness/lib.tcl show), and the record reads the same from
# any clone (harness/record.tcl).
set tcl [info nameofexecutable]

# ---- harness/step.tcl -----------------------------------------------------------
# a scratch tree with a script per exit: 0 passes, 3 ran with failing
# figures, 1 a crash, 2 a bad input (die), a command that cannot start, a
# step killed by a signal
proc step_scratch {} {
    set d [scratch_tree step]
    foreach c {0 1 2 3} { spit [file join $d s$c.tcl] "puts \"line of s$c\"\nputs stderr \"last of s$c\"\nexit $c\n" }
    spit [file join $d kill.tcl] "puts partial\nflush stdout\nexec kill -9 \[pid\]\n"
    spit [file join $d quiet.tcl] "exit 0\n"
    return $d
}
test step_goes_on_after_figures_and_stops_on_a_failure {
    set d [step_scratch]
    set st [file join $d harness step.tcl]
    set got {}
    foreach {name cmd want} [list s0 [list $::tcl [file join $d s0.tcl]] 0 s3 [list $::tcl [file join $d s3.tcl]] 0 \
                                  s1 [list $::tcl [file join $d s1.tcl]] 1 s2 [list $::tcl [file join $d s2.tcl]] 1 \
                                  nocmd [list [file join $d no_such_program]] 1 kill [list $::tcl [file join $d kill.tcl]] 1 \
                                  quiet [list $::tcl [file join $d quiet.tcl]] 0] {
        lassign [run $::tcl $st $name {*}$cmd] rc out
        if {$rc != $want} { error "step $name exited $rc, wanted $want: [string range $out 0 200]" }
        # a failing step is named, with its own last line
        if {$want && ![regexp -line "^make: step '$name' FAILED \\(exit \\d+\\): .+" $out]} { error "step $name failed without naming itself: $out" }
        if {$name eq "s1" && ![string match "*FAILED (exit 1): last of s1*" $out]} { error "s1's last line not quoted: $out" }
        if {$name eq "s3" && ![string match "*step 's3' ran to its end with failing figures*" $out]} { error "s3 not said to go on: $out" }
        # the step's own output passes through
        if {$name in {s0 s1 s2 s3} && ![string match "*line of $name*" $out]} { error "the output of $name did not pass through: $out" }
        lappend got "$name $rc"
    }
    set rows [lmap l [split [string trim [slurp [file join $d build steps.tsv]]] \n] {split $l \t}]
    set want {{s0 ok 0} {s3 {figures fail} 3} {s1 failed 1} {s2 failed 2} {nocmd failed 127} {kill failed 128} {quiet ok 0}}
    if {[llength $rows] != 7} { error "build/steps.tsv holds [llength $rows] lines, not 7" }
    foreach r $rows w $want { if {[lrange $r 0 2] ne $w || [llength $r] != 4} { error "build/steps.tsv line '[join $r |]', wanted '[join $w |]|<last line>'" } }
    return "exits: $got; build/steps.tsv: [join [lmap r $rows {lindex $r 1}] {, }]"
}
test step_refuses_a_garbled_call {
    set d [step_scratch]
    set st [file join $d harness step.tcl]
    set a [expect_fail "*usage: tclsh harness/step.tcl NAME COMMAND*" $::tcl $st]
    set b [expect_fail "*usage*" $::tcl $st onlyname]
    set c [expect_fail "*step name 'Bad name'*" $::tcl $st "Bad name" $::tcl [file join $d s0.tcl]]
    if {[file exists [file join $d build steps.tsv]]} { error "a refused call wrote build/steps.tsv" }
    return "$a; $c"
}

# ---- the Makefile: every step through harness/step.tcl, none ignored ---------------
test makefile_ignores_no_step_and_wraps_every_script {
    set mk [slurp [file join $::etrix_root Makefile]]
    set bad {}; set n 0
    foreach line [split $mk \n] {
        if {![string match "\t*" $line]} continue
        set cmd [string trimleft [string range $line 1 end] @]
        if {[string match -* $cmd]} { lappend bad "ignored: [string trim $line]" }
        # a flow script runs through the step wrapper; the set-up, the
        # list, the verdict and the test runner are not steps
        if {[regexp {\$\(TCLSH\) ((?:harness|analysis)/\S+\.tcl)} $cmd -> scr] && ![string match {$(STEP) *} $cmd]} {
            if {$scr ni {harness/prereq.tcl harness/unmet.tcl harness/runtests.tcl}} { lappend bad "not a step: [string trim $line]" }
        }
        if {[string match {$(STEP) *} $cmd]} { incr n }
    }
    if {[llength $bad]} { error [join $bad "; "] }
    if {$n < 20} { error "only $n recipe lines run through \$(STEP)" }
    # make all starts the steps' record afresh and ends with the verdict
    if {![regexp -line {^all: steps-start .* verdict ##} $mk]} { error "make all does not start with steps-start and end with the verdict" }
    return "$n recipe lines run through harness/step.tcl; none ignored"
}
test make_help_says_what_pex_does {
    lassign [run make -s -C $::etrix_root help] rc out
    if {$rc} { error "make help: $out" }
    set l [lsearch -inline -regexp [split $out \n] {^  make pex }]
    if {$l eq "" || [string match -nocase "*re-simulat*" [regsub {\(make post re-simulates on it\)} $l {}]]} { error "make help on pex: '$l'" }
    return [string trim $l]
}

# ---- a planted step failure stops make -------------------------------------------
fault xcheck_input_renamed "make: a step that cannot run stops make, named (harness/step.tcl)"
proc make_scratch {name} {
    set d [scratch_tree $name]
    foreach f {hand.tsv params.tcl results.tsv results_post.tsv substrate_hand.tsv} {
        if {[file exists [file join $::build $f]]} { file copy -force [file join $::build $f] [file join $d build $f] }
    }
    return $d
}
test make_stops_at_a_step_whose_input_is_renamed {
    if {![file readable [file join $::build results.tsv]]} { error "no build/results.tsv (the benches of 30_bench run first)" }
    # control: the same two steps on the tree as it is run to the end
    set d0 [make_scratch make_ok]
    lassign [run make -C $d0 xcheck] rc0 out0
    if {$rc0} { error "make xcheck on the tree as it is exited $rc0: [lindex [split [string trim $out0] \n] end]" }
    set s0 [lindex [split [string trim [slurp [file join $d0 build steps.tsv]]] \n] end]
    if {![regexp "^xcheck\t(ok|figures fail)\t" $s0]} { error "control: build/steps.tsv says '$s0'" }
    # the fault: make must stop at xcheck, name it, exit non-zero, and not
    # run the report after it
    set d [make_scratch make_renamed]
    apply_patch $d xcheck_input_renamed
    lassign [run make -C $d xcheck report] rc out
    if {$rc == 0} { error "make exited 0 with xcheck's input renamed" }
    set l [lsearch -inline -regexp [split $out \n] {^make: step 'xcheck' FAILED}]
    if {$l eq "" || ![string match "*hand_figures.tsv missing*" $l]} { error "make did not name the step and its reason: [string range $out end-400 end]" }
    if {[file exists [file join $d build report.md]]} { error "make went on to the report after a failed step" }
    set s [split [string trim [slurp [file join $d build steps.tsv]]] \n]
    if {[llength $s] != 1 || ![string match "xcheck\tfailed\t2\t*" [lindex $s 0]]} { error "build/steps.tsv: [join $s { / }]" }
    return [caught xcheck_input_renamed "make exit $rc; $l"]
}

# ---- the closing verdict ------------------------------------------------------------
# unmet_scratch (tests/55_unmet.test's evidence) is defined there; this
# file runs first, so a small one here: this build's evidence at the CI
# set's points
proc verdict_scratch {name} {
    set d [scratch_tree verdict_$name]
    foreach f {docs reports} { if {[file exists [file join $::etrix_root $f]] && ![file exists [file join $d $f]]} { file copy [file join $::etrix_root $f] $d } }
    foreach f {params.tcl hand.tsv results.tsv results_post.tsv signoff.tsv faults.tsv} {
        if {[file exists [file join $::build $f]]} { file copy [file join $::build $f] [file join $d build $f] }
    }
    return $d
}
proc verdict_counts {out} {
    set c [dict create]
    foreach l [split $out \n] {
        if {[regexp {^  (figures met|figures failing, declared|figures failing, NOT declared|items not built|rows not measured)\s+(\d+)$} $l -> k v]} { dict set c $k $v }
        if {[regexp {^  steps failed\s+(\d+) of (\d+)$} $l -> v of]} { dict set c steps $v; dict set c of $of }
        if {[regexp {^    (NOT (?:BUILT|MET|MEASURED) \S+)\s+(\d+)$} $l -> k v]} { dict set c "cat $k" $v }
    }
    return $c
}
test verdict_counts_what_the_list_holds {
    set d [verdict_scratch counts]
    spit [file join $d build steps.tsv] "sim\tfigures fail\t3\tFAIL x\nsignoff\tok\t0\tall passed\n"
    lassign [run $::tcl [file join $d harness unmet.tcl]] rc out
    if {$rc} { error "unmet.tcl exited $rc: [string range $out 0 300]" }
    set c [verdict_counts $out]
    foreach k {{figures met} {figures failing, declared} {figures failing, NOT declared} {items not built} {rows not measured} steps} {
        if {![dict exists $c $k]} { error "the verdict has no '$k' line" }
    }
    # the categories add up to the list, and the states to their lines
    set items [lmap l [split $out \n] {expr {[regexp {^  NOT (BUILT|MET|MEASURED) } $l] ? $l : [continue]}}]
    set sum 0
    dict for {k v} $c { if {[string match "cat *" $k]} { incr sum $v } }
    if {$sum != [llength $items]} { error "the categories count $sum, the list holds [llength $items]" }
    set nb [llength [lsearch -all -regexp $items {^  NOT BUILT }]]
    if {$nb != [dict get $c {items not built}]} { error "items not built: verdict [dict get $c {items not built}], list $nb" }
    set nm [llength [lsearch -all -regexp $items {^  NOT MET }]]
    # every NOT MET line of a bench or sign-off figure is one failing
    # figure (the budget and second-method lines are not figures)
    set nfig [llength [lsearch -all -regexp $items {^  NOT MET\s+(pre|post|signoff|xcheck)\.}]]
    if {$nfig != [dict get $c {figures failing, declared}] + [dict get $c {figures failing, NOT declared}]} { error "failing figures: verdict [dict get $c {figures failing, declared}] + [dict get $c {figures failing, NOT declared}], list $nfig" }
    if {[dict get $c steps] != 0 || [dict get $c of] != 2} { error "steps: [dict get $c steps] of [dict get $c of], wanted 0 of 2" }
    if {![string match "*steps that ran with failing figures: sim*" $out]} { error "the step with failing figures is not named" }
    # -verdict prints the block alone and exits 0 (no step failed, every
    # failing figure declared, as this build's own check demands)
    lassign [run $::tcl [file join $d harness unmet.tcl] -verdict] rc2 out2
    if {$rc2 || [string match "*UNMET LIST:*" $out2] || ![string match "VERDICT*VERDICT END*" [string trim $out2]]} { error "-verdict (rc $rc2): [string range $out2 0 300]" }
    if {![string match "*VERDICT END*" [slurp [file join $d build unmet.md]]]} { error "build/unmet.md does not end with the verdict" }
    return "met [dict get $c {figures met}], failing declared [dict get $c {figures failing, declared}], not built $nb, [expr {[llength [dict keys $c cat*]]}] categories adding up to [llength $items] lines"
}
test verdict_fails_on_a_failed_step_and_on_an_undeclared_figure {
    set d [verdict_scratch fail]
    # one step of three failed: the verdict names it and exits 1
    spit [file join $d build steps.tsv] "sim\tok\t0\tbench: done\nprobe\tfailed\t2\tERROR: probe: no netlist\nreport\tok\t0\treport: done\n"
    lassign [run $::tcl [file join $d harness unmet.tcl] -verdict] rc out
    set c [verdict_counts $out]
    if {$rc != 1 || [dict get $c steps] != 1 || [dict get $c of] != 3 || ![string match "*step probe FAILED (exit 2): ERROR: probe: no netlist*" $out]} { error "a failed step (rc $rc): $out" }
    # the steps ended well; one failing figure not declared: exit 1, counted
    spit [file join $d build steps.tsv] "sim\tfigures fail\t3\tFAIL\n"
    set f [file join $d build results.tsv]
    set rows [split [string trim [slurp $f]] \n]
    set i [lsearch -regexp $rows "^clamp_pwr\tpwrup_i\t"]
    if {$i < 0} { error "no clamp_pwr pwrup_i row in this build" }
    set r [split [lindex $rows $i] \t]
    lset r 5 1.2e-8; lset r 8 FAIL
    lset rows $i [join $r \t]
    spit $f "[join $rows \n]\n"
    lassign [run $::tcl [file join $d harness unmet.tcl] -verdict] rc2 out2
    set c2 [verdict_counts $out2]
    if {$rc2 != 1 || [dict get $c2 {figures failing, NOT declared}] != 1 || [dict get $c2 steps] != 0} { error "an undeclared failing figure (rc $rc2): $out2" }
    # a client's row: named first, in its unit, with its limit
    if {![regexp -line {^    pre-layout clamp_pwr pwrup_i, Peak clamp current, 1 ms power-up: < 10 nA: 1 point\(s\), e\.g\. .*: 12 nA$} $out2]} { error "the client's failing row is not listed with its unit: $out2" }
    return "a failed step: exit $rc, named; an undeclared 12 nA power-up: exit $rc2, named among the client's rows"
}
test verdict_refuses_a_garbled_steps_record {
    set d [verdict_scratch garbled]
    spit [file join $d build steps.tsv] "sim\tok\t0\tdone\nprobe\tsomething\n"
    set a [expect_fail "*build/steps.tsv line 2 garbled*" $::tcl [file join $d harness unmet.tcl] -verdict]
    spit [file join $d build steps.tsv] "sim\tdone\tzero\tx\n"
    set b [expect_fail "*build/steps.tsv line 1 garbled*" $::tcl [file join $d harness unmet.tcl]]
    return $a
}

# ---- units -------------------------------------------------------------------------------
test show_puts_every_figure_in_a_unit_that_reads {
    set cases {
        {1.866e-4 {nA 1e-9} {186.6 uA}} {9.16e-9 {nA 1e-9} {9.16 nA}} {1.7e-11 {nA 1e-9} {17 pA}}
        {1e-10 {nA 1e-9} {0.1 nA}} {9.99e-11 {nA 1e-9} {99.9 pA}} {9.999e-7 {nA 1e-9} {999.9 nA}} {1e-6 {nA 1e-9} {1 uA}}
        {-2e-6 {nA 1e-9} {-2 uA}} {0 {nA 1e-9} {0 nA}} {4.041437 {V 1} {4.041 V}} {0.025 {V 1} {25 mV}}
        {1.035102e-8 {ns 1e-9} {10.35 ns}} {3e-11 {ns 1e-9} {30 ps}} {3 {latched 1} {3 latched}} {0.0123 {mm^2 1} {0.0123 mm^2}}
        {0.9537390163032591 {x 1} {0.9537 x}} {2500 {Ohm 1} {2.5 kOhm}} {9.99996e-10 {V 1} {1 nV}} {1e-16 {nA 1e-9} {0.1 fA}} {- {V 1} -} {inf {A 1} inf}
    }
    set bad {}
    foreach c $cases { lassign $c v u want; set got [show $v $u]; if {$got ne $want} { lappend bad "$v $u: '$got', wanted '$want'" } }
    if {[llength $bad]} { error [join $bad "; "] }
    return "[llength $cases] cases, e.g. 1.866e-4 A in nA -> [show 1.866e-4 {nA 1e-9}]"
}

# a note's numbers with a bare SI unit at a scale that fits; prefixed units,
# temperatures, counts and unitless numbers as written; the hand tables'
# values through show
test show_note_scales_the_numbers_of_a_note {
    set cases {
        {"ipad_lo: 9.081e-10 A after the ramp and hold, 0.001654 A at the DC operating point" "ipad_lo: 908.1 pA after the ramp and hold, 1.654 mA at the DC operating point"}
        {"delivered 0.0009699 A (TRIG) / needed 0.0005078 A" "delivered 969.9 uA (TRIG) / needed 507.8 uA"}
        {"needed 0.0005078 A / delivered 0.0009699 A" "needed 507.8 uA / delivered 969.9 uA"}
        {"at 2.5e-07 s; 1.8 V at 27 C, 20 us, 5 runs, 1 kohm" "at 250 ns; 1.8 V at 27 C, 20 us, 5 runs, 1 kohm"}
        {"-3.2e-9 A." "-3.2 nA."} {"0 A" "0 A"} {"x0.80 (1.035102e-8)" "x0.80 (1.035102e-8)"}
    }
    set bad {}
    foreach c $cases { lassign $c in want; set got [show_note $in]; if {$got ne $want} { lappend bad "'$in': '$got', wanted '$want'" } }
    if {[llength $bad]} { error [join $bad "; "] }
    set ::rows {}
    set out ""
    foreach {n v u} {r 1.414e+04 ohm i 0.0006091 A q 3.327e-09 C nd 5.454e+14 cm^-3 ro inf ohm b 1.928 x} {
        set ch [open |[list [info nameofexecutable] << "set ::etrix_root [list $::etrix_root]; source [list [file join $::etrix_root harness lib.tcl]]; hand_say $n $v $u why"] r]
        append out [read $ch]; close $ch
    }
    foreach want {{r +14.14 kOhm +why} {i +609.1 uA +why} {q +3.327 nC +why} {nd +5.454e\+14 cm\^-3 +why} {ro +inf ohm +why} {b +1.928 x +why}} {
        if {![regexp -line "^ +$want\$" $out]} { lappend bad "hand_say: no line '$want' in: $out" }
    }
    if {[llength $bad]} { error [join $bad "; "] }
    return "[llength $cases] notes (e.g. [show_note {0.001654 A}]), 6 hand lines"
}

# ---- the record reads the same from any clone ---------------------------------
# record.tcl in two trees of different path length, each build's notes
# naming its logs by the tree's absolute path (as a run does): the records
# must be the same, byte for byte, and hold no absolute path
test record_is_the_same_from_two_clones_of_different_path_length {
    set outs {}
    foreach name {rec_a rec_a_clone_with_a_much_longer_path_name} {
        set d [scratch_tree $name]
        file mkdir [file join $d reports]
        set fp [string trim [exec $::tcl << "source [file join $d harness lib.tcl]; puts \[sources_fingerprint\]"]]
        foreach {src rec} {results.tsv results_full.tsv results_post.tsv results_post_full.tsv} {
            set rows [lrange [split [string trim [slurp [file join $::etrix_root reports $rec]]] \n] 1 end]
            # one note of each view names a log under the tree
            set r [split [lindex $rows 1] \t]
            lset r 10 "[lindex $r 10] (log [file join $d build bench x run.log])"
            lset rows 1 [join $r \t]
            spit [file join $d build $src] "[join $rows \n]\n"
            spit [file join $d build $src.sources] "$fp\n"
        }
        set so [lrange [split [string trim [slurp [file join $::etrix_root reports signoff.tsv]]] \n] 1 end]
        lappend so "clamp_x\trc\t-\tpass\t[file join $d build pex clamp_x.log]"
        spit [file join $d build signoff.tsv] "[join $so \n]\n"
        spit [file join $d build signoff.sources] "$fp\n"
        lassign [run $::tcl [file join $d harness record.tcl]] rc out
        if {$rc} { error "record.tcl in $name exited $rc: $out" }
        set t {}
        foreach f {results_full.tsv results_post_full.tsv signoff.tsv} {
            set x [slurp [file join $d reports $f]]
            if {[string first $d $x] >= 0 || [string first $::etrix_root $x] >= 0} { error "reports/$f made in $name holds an absolute path" }
            lappend t $x
        }
        lappend outs $t
    }
    lassign $outs a b
    foreach f {results_full.tsv results_post_full.tsv signoff.tsv} x $a y $b { if {$x ne $y} { error "reports/$f differs between the two trees" } }
    return "reports/results_full.tsv, results_post_full.tsv, signoff.tsv identical from trees of path length [string length [file join $::build scratch rec_a]] and [string length [file join $::build scratch rec_a_clone_with_a_much_longer_path_name]]"
}

# ---- the record's sources ------------------------------------------------------------
# The fingerprint that names a record's sources (sources_fingerprint,
# harness/lib.tcl) changes with every kind of file that can change a
# recorded result: one file of each kind, given one more comment line in a
# scratch copy, gives another fingerprint; a file that writes or decides no
# recorded value (the report, the plots, the README, the unmet list, the
# rule coverage, a test, docs/, the declared failing figures) leaves it as
# it was.  A kind with no file
# in the tree fails the test (nothing to change is no proof).
test fingerprint_names_every_source_of_the_record {
    set d [scratch_tree fingerprint]
    foreach f {tests} { file copy [file join $::etrix_root $f] $d }
    set fp {{d} {string trim [exec [info nameofexecutable] << "source [file join $d harness lib.tcl]; puts \[sources_fingerprint\]"]}}
    set base [apply $fp $d]
    if {![regexp {^[0-9a-f]{40}$} $base]} { error "no fingerprint: $base" }
    set bad {}; set n 0
    foreach {kind g covered} {
        "hand analysis" analysis/*.tcl 1   "hand deck" analysis/*.sp 1   "bench deck" benches/*.sp 1
        "cell netlist" cells/*/*.spice 1   "layout script" cells/*/layout.tcl 1
        "Magic script" harness/magic/*.tcl 1   "own rule check" harness/klayout/own_rules.py 1
        "ring check" harness/klayout/ring_check.py 1   "deck filter" harness/klayout/lydrc_filter.py 1
        "older deck's wrong codings" harness/klayout/lydrc_wrong.tcl 1   "substrate solver" harness/klayout/substrate.py 1
        "bench harness" harness/bench.tcl 1   "sign-off" harness/signoff.tcl 1   "record writer" harness/record.tcl 1
        "library" harness/lib.tcl 1   "limits" spec/spec.tcl 1   "declared failures" spec/unmet_declared.tcl 0
        "ports" spec/ports.tcl 1   "substrate corners" spec/substrate.tcl 1
        "report" harness/report.tcl 0   "plots" harness/plots.tcl 0   "README tables" harness/readme.tcl 0
        "unmet list" harness/unmet.tcl 0   "rule coverage" harness/rule_coverage.tcl 0   "a test" tests/52_make.test 0
        "docs" docs/rules/periphery_rules.tsv 0
    } {
        set fs [lsort [glob -nocomplain -directory $d $g]]
        if {![llength $fs]} { lappend bad "$kind: no file $g in the tree"; continue }
        set f [lindex $fs 0]
        set keep [slurp $f]
        spit $f "$keep\n# one more line\n"
        set now [apply $fp $d]
        spit $f $keep
        incr n
        if {$covered && $now eq $base} { lappend bad "$kind ([string range $f [string length $d/] end]) changed, the fingerprint did not" }
        if {!$covered && $now ne $base} { lappend bad "$kind ([string range $f [string length $d/] end]) changed the fingerprint, yet writes no recorded value" }
    }
    if {[apply $fp $d] ne $base} { lappend bad "the fingerprint did not come back with the files restored" }
    if {[llength $bad]} { error [join $bad "; "] }
    return "$n kinds of file: each source of the record changes the fingerprint, the others leave it"
}

# The same clone names one fingerprint under any locale: under
# LANG=C.UTF-8 Tcl reads a file as UTF-8, under no locale as ISO 8859-1,
# and spec/brief.tcl holds UTF-8 text (the brief's minus and degree signs);
# the fingerprint hashes each file's bytes.  Two runs, one under
# each, must agree.
test fingerprint_is_the_same_under_any_locale {
    # a source whose bytes are not all ASCII (spec/brief.tcl quotes the
    # brief: "−40 °C"), else the test cannot tell the locales apart
    set wide {}
    foreach f [fingerprint_files] {
        set fh [open $f rb]; set b [read $fh]; close $fh
        if {[regexp {[\x80-\xff]} $b]} { lappend wide [string range $f [string length $::etrix_root/] end] }
    }
    if {![llength $wide]} { error "no source of the fingerprint holds a byte outside ASCII: nothing to tell the locales apart" }
    set fp {}
    foreach lang {C.UTF-8 {}} {
        set envs [list PATH=$::env(PATH)]
        if {$lang ne ""} { lappend envs LANG=$lang }
        set r [string trim [exec env -i {*}$envs [info nameofexecutable] << "source [file join $::etrix_root harness lib.tcl]; puts \[encoding system\]; puts \[sources_fingerprint\]"]]
        lassign [split $r \n] enc f
        if {![regexp {^[0-9a-f]{40}$} $f]} { error "no fingerprint under LANG='$lang': $r" }
        lappend fp [list $lang $enc $f]
    }
    lassign $fp a b
    if {[lindex $a 1] eq [lindex $b 1]} { error "both runs read in [lindex $a 1]: the test does not tell the locales apart" }
    if {[lindex $a 2] ne [lindex $b 2]} { error "LANG=C.UTF-8 ([lindex $a 1]) gives [lindex $a 2], no locale ([lindex $b 1]) gives [lindex $b 2]" }
    return "[string range [lindex $a 2] 0 7] under LANG=C.UTF-8 ([lindex $a 1]) and under no locale ([lindex $b 1]); non-ASCII bytes in [join $wide {, }]"
}
