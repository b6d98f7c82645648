#!/usr/bin/env tclsh
# harness/step.tcl -- one step of 'make': run it, say how it ended, and stop
# make when the step itself failed.
#
#   tclsh harness/step.tcl NAME COMMAND ?ARG ...?
#
# The flow's scripts end in one of three ways (harness/lib.tcl, die):
#   exit 0  the step ran and everything it judged passes;
#   exit 3  the step ran to its end and figures fail: its outputs are
#           written, and the unmet list (make unmet) judges each failing
#           figure against spec/unmet_declared.tcl -- make goes on;
#   other   the step could not run (2: a bad or missing input, a missing
#           tool; 1: a crash, an uncaught error) -- make stops here, naming
#           the step and its last line, with a non-zero exit.
# Every step's end is appended to build/steps.tsv (name, state, exit code,
# last line) for the closing verdict of harness/unmet.tcl; make all starts
# that file afresh.  The step's output passes through line by line.
set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 2} {
    puts stderr "ERROR: usage: tclsh harness/step.tcl NAME COMMAND ?ARG ...?"
    exit 2
}
set argv [lassign $argv name]
if {![regexp {^[a-z][a-z0-9-]*$} $name]} {
    puts stderr "ERROR: step name '$name' (lower-case letters, digits, '-')"
    exit 2
}
set last ""
set code ""
if {[catch {open |[concat $argv [list 2>@1]] r} ch]} {
    set code 127
    set last "cannot start: $ch"
} else {
    fconfigure $ch -buffering line -translation auto
    while {[gets $ch line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} { set last [string trim $line] }
    }
    fconfigure $ch -blocking 1
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } elseif {[lindex $ec 0] eq "CHILDKILLED"} {
            set code 128
            set last "killed by [lindex $ec 2]"
        } else {
            # output on stderr alone makes close report an error with code 0:
            # 2>@1 folds stderr into the pipe, so this is a real failure
            set code 1
            set last $err
        }
    } else {
        set code 0
    }
}
set state [expr {$code == 0 ? "ok" : $code == 3 ? "figures fail" : "failed"}]
file mkdir [file join $root build]
set fh [open [file join $root build steps.tsv] a]
puts $fh [join [list $name $state $code [expr {$last eq "" ? "-" : [string map {\t " "} $last]}]] \t]
close $fh
switch -- $state {
    ok { exit 0 }
    "figures fail" {
        puts "make: step '$name' ran to its end with failing figures (exit 3): the unmet list judges them (make unmet)"
        exit 0
    }
    default {
        puts stderr "make: step '$name' FAILED (exit $code): $last"
        exit 1
    }
}
