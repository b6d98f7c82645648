#!/usr/bin/env tclsh
# harness/record.tcl -- commit-sized record of the 9-point runs (make record).
#
# Copies build/results.tsv (make sim) and build/results_post.tsv (make
# post) to reports/results_full.tsv and reports/results_post_full.tsv, and
# build/signoff.tsv to reports/signoff.tsv, first line '# sources <sha1>'
# (sources_fingerprint in harness/lib.tcl), and build/ci_time.tsv (make
# test's CI time report) to reports/ci_time.tsv.  The README's tables
# (harness/readme.tcl) are generated from these files.
# CI runs only the short set; harness/unmet.tcl takes the other points from
# this record, but only for the same sources and only where the record
# agrees with CI's own runs.  Refuses a view that was not run at all nine
# points.
source [file join [file dirname [info script]] lib.tcl]
set fp [sources_fingerprint]
set n 0
# A text with every absolute path into this tree written relative to it
# (a committed record must read the same from any clone: a figure's note
# may name its run's log under build/).
proc rel_paths {text} { string map [list "$::etrix_root/" ""] $text }
foreach {src dst} {results.tsv results_full.tsv results_post.tsv results_post_full.tsv} {
    set f [file join $::build $src]
    if {![file readable $f]} { puts "record: no build/$src, not recorded"; continue }
    if {![file readable $f.sources] || [string trim [slurp $f.sources]] ne $fp} { puts "record: build/$src was measured on other sources than the tree's (make again), not recorded"; continue }
    set t [string trim [slurp $f]]
    set pts {}
    foreach line [lrange [split $t \n] 1 end] {
        set r [split $line \t]
        if {[lindex $r 2] in {tt ss ff} && [lindex $r 1] in {pad_v_pulse pwrup_i}} { dict set pts "[lindex $r 2] [lindex $r 3]" 1 }
    }
    if {[dict size $pts] != 9} { puts "record: build/$src holds [dict size $pts] of 9 points (make sim / make post run all nine), not recorded"; continue }
    spit [file join $::etrix_root reports $dst] "# sources $fp\n[rel_paths $t]\n"
    puts "record: reports/$dst from build/$src ([llength [split $t \n]] lines, sources $fp)"
    incr n
}
# the sign-off rows of every cell (the README's stage table)
set f [file join $::build signoff.tsv]
set fs [file join $::build signoff.sources]
if {[file readable $f] && (![file readable $fs] || [string trim [slurp $fs]] ne $fp)} {
    puts "record: build/signoff.tsv was signed off on other sources than the tree's (make again), not recorded"
} elseif {[file readable $f]} {
    # the tree's own paths written relative to it, so that the record
    # reads the same from any clone
    spit [file join $::etrix_root reports signoff.tsv] "# sources $fp\n[rel_paths [string trim [slurp $f]]]\n"
    puts "record: reports/signoff.tsv from build/signoff.tsv"
    incr n
} else { puts "record: no build/signoff.tsv, not recorded" }
# the CI time report of the last make test (the README's CI time table)
set f [file join $::build ci_time.tsv]
if {![file readable $f]} { puts "record: no build/ci_time.tsv (make test writes it), not recorded"
} elseif {![regexp {^# sources ([0-9a-f]+)} [slurp $f] -> cfp] || $cfp ne $fp} {
    puts "record: build/ci_time.tsv was measured on other sources than the tree's (make test again), not recorded"
} elseif {[llength [set miss [lmap t [lsort [glob -nocomplain -tails -directory [file join $::etrix_root tests] *.test]] {
        expr {[regexp -line "^[string map {. \\.} $t]\t" [slurp $f]] ? [continue] : $t}
    }]]]} {
    # a run of some test files only (TESTS=...) is not CI's time
    puts "record: build/ci_time.tsv is of a partial make test (no step for [join $miss {, }]), not recorded"
} else {
    spit [file join $::etrix_root reports ci_time.tsv] [slurp $f]
    puts "record: reports/ci_time.tsv from build/ci_time.tsv"
    incr n
}
exit [expr {$n ? 0 : 1}]
