#!/usr/bin/env tclsh
# harness/runtests.tcl -- the project's test runner (make test).
# Sources every tests/*.test in name order.  A test file calls
#   test <name> <body>
# where body raises an error (with the reason) to fail.  Helpers for tests
# that must see a command fail are below.  Last line: 'N passed, N failed'.
source [file join [file dirname [info script]] lib.tcl]
set ::npass 0
set ::nfail 0
proc test {name body} {
    set t0 [clock milliseconds]
    if {[catch {uplevel 1 $body} err] == 1} {
        incr ::nfail
        puts "FAIL $name: [lindex [split $err \n] 0]"
    } else {
        incr ::npass
        set dt [expr {([clock milliseconds]-$t0)/1000.0}]
        puts "PASS $name[expr {$err ne "" ? " -- $err" : ""}] ([format %.1f $dt] s)"
    }
    flush stdout
}
# Run a command line; return {rc output}.  A command that 'prefetch' ran
# ahead hands back its result instead (once).
proc run {args} {
    if {[info exists ::prefetched($args)]} {
        set r $::prefetched($args)
        unset ::prefetched($args)
        return $r
    }
    if {[info exists ::bg($args)]} { return [bg_wait $args] }
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $rc $out]
}
# Run independent command lines NJOBS at a time, ahead of the tests that
# judge them (each in a scratch tree of its own): 'run' of the same command
# line then returns its {rc output}, as if it ran there.  Two cores do two
# sign-offs at once where the tests would run them one after another.
proc prefetch {cmds} {
    foreach c $cmds r [run_many $cmds] { set ::prefetched($c) $r }
}
# Start a long command now, in the background, for a later test file:
# 'run' of the same command line waits for it and returns its {rc output}.
# The sign-off of every cell starts before the first test file (below) and
# runs beside the benches; the substrate extraction starts in
# tests/40_layout.test after the sign-off, and the post-layout benches
# once it has put the network into the extraction (40_layout.test after
# the sign-offs of its scratch copies; 44_substrate.test when that did not).  The
# output goes to a file of build/bg/, read at the wait, so a long output
# never stalls the command on a full pipe.
proc bg_start {args} {
    if {[info exists ::bg($args)]} return
    file mkdir [file join $::build bg]
    set f [file join $::build bg [incr ::bg_n].out]
    file delete $f
    # (sh sends the command's output to the file; the pipe stays open
    # until it exits, and its close gives the exit status)
    set ::bg($args) [list [open "|[list sh -c {f=$1; shift; exec "$@" > "$f" 2>&1} sh $f {*}$args] < /dev/null" r] $f]
}
set ::bg_n 0
proc bg_wait {c} {
    lassign $::bg($c) ch f
    unset ::bg($c)
    set rc [catch {close $ch} err opts]
    if {[file readable $f]} { set out [slurp $f] } else { set out "no output file $f" ; set rc [expr {$rc ? $rc : 1}] }
    set out [string trimright $out \n]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        append out "\nchild process exited abnormally"
    }
    return [list $rc $out]
}
# Expect a command to fail with a message matching a glob.
proc expect_fail {pattern args} {
    lassign [run {*}$args] rc out
    if {$rc == 0} { error "expected failure, command succeeded: $args" }
    if {![string match -nocase $pattern $out]} { error "failed, but not for the expected reason (wanted '$pattern'): [string range $out 0 300]" }
    regsub {\nchild process exited abnormally$} [string trim $out] {} out
    return "rejected: [lindex [split $out \n] end]"
}
# The two long runs after the sign-off that later files wait for, each one
# command line (run hands a background run's result to the first caller
# with the same line): the substrate extraction at the corners of the CI
# set (spec/substrate.tcl; tests/40_layout.test starts it in the
# background, tests/44_substrate.test takes its result), and the
# post-layout benches on the R+C netlists with that network
# (tests/44_substrate.test starts them, tests/45_post.test takes them).
proc ci_substrate_cmd {} {
    set sb [apply {{f} { source $f; return $substrate_bench }} [file join $::etrix_root spec substrate.tcl]]
    list tclsh [file join $::etrix_root harness substrate.tcl] -corners [lsort -unique [concat {*}[dict values [dict get $sb short]]]]
}
proc post_short_cmd {} { list [info nameofexecutable] [file join $::etrix_root harness bench.tcl] -view post -set short }
# A scratch copy of the tree (sources only, with docs/, whose reference
# figures the report reads) for planted faults.
proc scratch_tree {name} {
    set d [file join $::build scratch $name]
    file delete -force $d
    file mkdir $d
    foreach f {analysis cells spec harness benches docs Makefile} {
        if {[file exists [file join $::etrix_root $f]]} { file copy [file join $::etrix_root $f] $d }
    }
    file mkdir [file join $d build]
    # the hand analysis's substrate network, which every bench run reads
    # (a fault that needs it changed writes its own)
    set sh [file join $::build substrate_hand.tsv]
    if {[file readable $sh]} { file copy $sh [file join $d build] }
    return $d
}
# Plant a fault in scratch tree d: apply tests/cases/faults/<name>.patch (a
# unified diff, paths from the repository root).  No fuzz: a patch whose
# context no longer matches the sources fails to apply, and that is an
# error naming it, so a test can never pass on a tree the fault is not in.
proc apply_patch {d name} {
    set p [file join $::etrix_root tests cases faults $name.patch]
    if {![file readable $p]} { error "fault patch tests/cases/faults/$name.patch missing" }
    if {[auto_execok patch] eq ""} { error "no 'patch' command to plant tests/cases/faults/$name.patch (Debian package patch)" }
    lassign [run patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- -d $d -i $p] rc out
    if {$rc} { error "fault patch tests/cases/faults/$name.patch does not apply: [join [split [string trim $out] \n] { | }]" }
    return $out
}
# The failing figures declared in spec/unmet_declared.tcl, as
# {view block figure where} (the unmet list carries them); a test that
# demands a clean run accepts exactly these.
proc declared_fails {} { lmap d [load_declarations] {lrange $d 0 3} }
# is results row r (bench.tcl's columns) of view declared as failing?
proc is_declared {view r} {
    foreach d [declared_fails] {
        lassign $d dv db df dw
        if {$dv eq $view && $db eq [lindex $r 0] && $df eq [lindex $r 1] && [string match $dw "[lindex $r 2] [lindex $r 3] [lindex $r 9] [lindex $r 4] [lindex $r 11]"]} { return 1 }
    }
    return 0
}
# Register of planted faults: a fault test calls 'caught' only after the check
# that must catch it failed for the expected reason.  At the end every
# registered fault is listed (build/faults.md, build/faults.tsv) with the
# check and the line that says why, or NOT CAUGHT.
set ::faults [dict create]
proc fault {name check} { dict set ::faults $name [list $check "" NOT-RUN] }
proc caught {name line} {
    if {![dict exists $::faults $name]} { error "fault '$name' not registered" }
    dict set ::faults $name [list [lindex [dict get $::faults $name] 0] $line CAUGHT]
    return "caught by [lindex [dict get $::faults $name] 0]: $line"
}
proc faults_report {} {
    if {![dict size $::faults]} return
    set md "# Planted faults\n\nGenerated by harness/runtests.tcl (make test). Each fault is planted in a scratch copy of the tree; only the check that must catch it is run.\n\n| fault | check | verdict | why (the check's own line) |\n|---|---|---|---|\n"
    set tsv "fault\tcheck\tverdict\tline\n"
    dict for {n v} $::faults {
        lassign $v chk line st
        if {$st ne "CAUGHT"} { set st "NOT CAUGHT" }
        puts "FAULT $n -> $chk: $st[expr {$line ne "" ? " -- $line" : ""}]"
        append md "| $n | $chk | $st | [string map {| /} $line] |\n"
        append tsv "$n\t$chk\t$st\t$line\n"
    }
    spit [file join $::build faults.md] $md
    spit [file join $::build faults.tsv] $tsv
}
# The CI time report (build/ci_time.md, build/ci_time.tsv; the README's
# table comes from its record, reports/ci_time.tsv): per step its minutes,
# the ngspice processes and runs it started, their process-seconds and the
# part of those spent loading the netlist and the kit's models, against the
# 60 minutes CI is given.  Reported, not judged: wall time depends on the
# machine, and no verdict may.
proc ci_time_report {} {
    set led [ledger_lines]
    set md "# CI time\n\nGenerated by harness/runtests.tcl (make test) on [exec nproc] CPU(s) seen, NJOBS=[njobs]; sources [sources_fingerprint]. CI is given 60 minutes. The sign-off of every cell starts in the background before the first test file and is waited for in 40_layout.test; the post-layout benches of 45_post.test start in the background once the substrate network is in the extraction (in 40_layout.test after the sign-offs of its scratch copies); each ngspice process counts in the step during which it ended.\n\n| step | minutes | ngspice processes | runs | process-min | model-load min | model-load share |\n|---|---|---|---|---|---|---|\n"
    set tsv "step\tminutes\tprocesses\truns\tprocess_min\tload_min\n"
    set tot 0.0; set tp 0; set tr 0; set tw 0.0; set tl 0.0
    foreach s $::rt(steps) {
        lassign $s name sec a b
        set np 0; set nr 0; set w 0.0; set ld 0.0
        foreach l [lrange $led $a [expr {$b-1}]] {
            lassign $l - runs wall load
            incr np; incr nr $runs; set w [expr {$w + $wall}]
            if {[string is double -strict $load]} { set ld [expr {$ld + $load}] }
        }
        set tot [expr {$tot + $sec}]; incr tp $np; incr tr $nr; set tw [expr {$tw + $w}]; set tl [expr {$tl + $ld}]
        set sh [expr {$w > 0 ? [format "%.0f %%" [expr {100.0*$ld/$w}]] : "-"}]
        append md [format "| %s | %.1f | %d | %d | %.1f | %.1f | %s |\n" $name [expr {$sec/60.0}] $np $nr [expr {$w/60.0}] [expr {$ld/60.0}] $sh]
        append tsv [format "%s\t%.2f\t%d\t%d\t%.2f\t%.2f\n" $name [expr {$sec/60.0}] $np $nr [expr {$w/60.0}] [expr {$ld/60.0}]]
    }
    set sh [expr {$tw > 0 ? [format "%.0f %%" [expr {100.0*$tl/$tw}]] : "-"}]
    append md [format "| **total** | **%.1f** of 60 | %d | %d | %.1f | %.1f | %s |\n" [expr {$tot/60.0}] $tp $tr [expr {$tw/60.0}] [expr {$tl/60.0}] $sh]
    append tsv [format "total\t%.2f\t%d\t%d\t%.2f\t%.2f\n" [expr {$tot/60.0}] $tp $tr [expr {$tw/60.0}] [expr {$tl/60.0}]]
    spit [file join $::build ci_time.md] $md
    spit [file join $::build ci_time.tsv] "# sources [sources_fingerprint]\n# cpus [exec nproc] njobs [njobs]\n$tsv"
    puts "CI TIME: [format %.1f [expr {$tot/60.0}]] of 60 min; $tp ngspice processes for $tr runs, model loads $sh of their time (build/ci_time.md)"
    foreach s $::rt(steps) { lassign $s name sec; puts [format "  %5.1f min  %s" [expr {$sec/60.0}] $name] }
}
set files [lsort [glob -nocomplain [file join $::etrix_root tests *.test]]]
if {[info exists ::env(TESTS)]} {
    set files [lmap f $files {expr {[string match *$::env(TESTS)* [file tail $f]] ? $f : [continue]}}]
}
# Where the time goes: every ngspice process appends one line to the ledger
# named by ETRIX_LEDGER (ngspice_many, harness/lib.tcl; 'make test' sets it
# and starts it empty before the hand analysis, build/ci_start); each test
# file's wall time and its share of the ledger go into the CI time report.
if {![info exists ::env(ETRIX_LEDGER)] || $::env(ETRIX_LEDGER) eq ""} {
    set ::env(ETRIX_LEDGER) [file join $::build ci_ledger.tsv]
    file mkdir $::build
    file delete $::env(ETRIX_LEDGER) [file join $::build ci_start]
}
proc ledger_lines {} {
    if {![file readable $::env(ETRIX_LEDGER)]} { return {} }
    lmap l [split [string trim [slurp $::env(ETRIX_LEDGER)]] \n] {expr {$l eq "" ? [continue] : [split $l \t]}}
}
# The kit's Magic cells as they are before any sign-off of this run: the
# device generators place the kit's fixed BJT layouts, read from
# $PDK_ROOT, and no step may write them back (tests/40_layout.test compares
# them after its sign-offs).  {file mtime size} of every .mag of the kit's
# primitives.
proc kit_mag_snapshot {} {
    set d [file join [pdk_root] sky130A libs.ref sky130_fd_pr mag]
    set fs [lsort [glob -nocomplain -directory $d *.mag]]
    if {![llength $fs]} { error "no .mag files in $d" }
    set s {}
    foreach f $fs { lappend s [list [file tail $f] [file mtime $f] [file size $f]] }
    return $s
}
# The sign-off of every cell and variant (the first test of
# tests/40_layout.test) reads only the sources and the hand analysis's
# build/params.tcl, and nothing before test 40 reads what it writes: it
# starts now, beside the benches of tests 30-35, on the core their serial
# fault runs leave idle; test 40 waits for it.  The kit snapshot is taken
# before it starts.
if {[lsearch -glob $files *40_layout.test] >= 0} {
    set ::kit_before [kit_mag_snapshot]
    bg_start tclsh [file join $::etrix_root harness signoff.tcl] all
    # the decks on the rules' minimal break cases (build/rule_credit.tsv,
    # which the rule coverage of tests/40_layout.test reads) need only the
    # kit and tests/cases/rules/: one KLayout or Magic process at a time,
    # half a minute, beside the sign-off
    bg_start tclsh [file join $::etrix_root harness rule_credit.tcl]
}
set ::tstart [clock milliseconds]
set ::rt(steps) {}
set n0 [llength [ledger_lines]]
if {[file readable [file join $::build ci_start]]} {
    set t0 [string trim [slurp [file join $::build ci_start]]]
    if {[string is double -strict $t0]} { lappend ::rt(steps) [list "set-up and hand analysis (make prereq hand)" [expr {$::tstart/1000.0 - $t0}] 0 $n0] }
}
# (the test files run at this level and may set any variable: the runner's
# own live in ::rt)
foreach f $files {
    puts "== [file tail $f]"
    set ::rt(t0) [clock milliseconds]; set ::rt(a) [llength [ledger_lines]]; set ::rt(f) $f
    if {[catch {source $f} err]} { incr ::nfail; puts "FAIL [file tail $::rt(f)]: error in the test file: $err" }
    lappend ::rt(steps) [list [file tail $::rt(f)] [expr {([clock milliseconds]-$::rt(t0))/1000.0}] $::rt(a) [llength [ledger_lines]]]
}
faults_report
set ::rt(t1) [clock milliseconds]
# the report picks up the fault table (build/faults.tsv) written just now
if {[file readable [file join $::build results.tsv]]} { catch {exec [info nameofexecutable] [file join $::etrix_root harness report.tcl]} }
# The unmet list, from everything this run built and measured: every
# failing figure must be declared (spec/unmet_declared.tcl) and no
# declaration may be stale; the list itself is printed before the last line.
lassign [run [info nameofexecutable] [file join $::etrix_root harness unmet.tcl] -check] unmet_rc unmet_out
set unmet_list [lsearch -all -inline -not -regexp [split $unmet_out \n] {^(unmet: |  undeclared: |  stale: )}]
test unmet_list_every_failing_figure_declared_none_stale {
    if {$unmet_rc} { error [join [lsearch -all -inline -regexp [split $unmet_out \n] {^(unmet:|ERROR)}] " "] }
    return [lindex $unmet_list 0]
}
lappend ::rt(steps) [list "report and unmet list" [expr {([clock milliseconds]-$::rt(t1))/1000.0}] [llength [ledger_lines]] [llength [ledger_lines]]]
ci_time_report
puts [join $unmet_list \n]
puts "$::npass passed, $::nfail failed"
exit [expr {$::nfail ? 1 : 0}]
