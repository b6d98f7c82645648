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
# Run a command line; return {rc output}.
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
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
# A scratch copy of the tree (sources only) for planted faults.
proc scratch_tree {name} {
    set d [file join $::build scratch $name]
    file delete -force $d
    file mkdir $d
    foreach f {analysis cells spec harness benches Makefile} {
        if {[file exists [file join $::etrix_root $f]]} { file copy [file join $::etrix_root $f] $d }
    }
    file mkdir [file join $d build]
    return $d
}
set files [lsort [glob -nocomplain [file join $::etrix_root tests *.test]]]
if {[info exists ::env(TESTS)]} {
    set files [lmap f $files {expr {[string match *$::env(TESTS)* [file tail $f]] ? $f : [continue]}}]
}
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {source $f} err]} { incr ::nfail; puts "FAIL [file tail $f]: error in the test file: $err" }
}
puts "$::npass passed, $::nfail failed"
exit [expr {$::nfail ? 1 : 0}]
