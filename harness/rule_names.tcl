# harness/rule_names.tcl -- one spelling of SkyWater's periphery rule names
# for the checks that code them (sourced by harness/rule_coverage.tcl, which
# credits a rule to a deck by a name of the deck, and harness/
# rule_credit.tcl, which keeps that credit only where the deck flags the
# rule's case under that name).

# one spelling per rule: lower case, no blanks, one prefix per layer
proc rnorm {name} {
    set n [string tolower [string map {" " ""} [string trim $name "() "]]]
    regsub {\.-$} $n {} n
    if {![regexp {^(.*?)\.(.*)$} $n -> pre suf]} { return $n }
    set pre [string map {diff/tap difftap n/psdm npsd n/psd npsd nsdm npsd psdm npsd hvdifftap difftap hvnwell nwell hvnwel nwell hvpoly poly urpm rpm} $pre]
    return $pre.$suf
}
# the rules a deck or own-check name covers
proc expand {name} {
    set n [rnorm $name]
    if {![regexp {^(.*?)\.(.*)$} $n -> pre suf]} { return [list $n] }
    regsub {_.*$} $suf {} suf
    set out [list $pre.$suf]
    set parts [split [string map {/ .} $suf] .]
    set num ""
    foreach p $parts {
        if {[regexp {^(\d+)([a-z]*)$} $p -> d l]} { set num $d } elseif {$num ne "" && [regexp {^[a-z]+$} $p]} { set l $p; set d $num } else continue
        lappend out $pre.$d$l
        if {[string length $l] > 1} { foreach c [split $l ""] { lappend out $pre.$d$c } }
    }
    return [lsort -unique $out]
}
# the own checks' names (harness/klayout/own_rules.py), and what each codes
proc codes_of_own {r} {
    switch -- $r {
        licon.1 { return [expand licon.1/1b/1c] }
        licon.2bcd { return [expand licon.2b/c/d] }
        urpm.1bf { return [expand rpm.1b/c/d/e/f] }
        urpm.1gk { return [expand rpm.1g/h/i/j/k] }
    }
    return [expand $r]
}
# the rules a KLayout deck's category codes: its name, and the rule its
# message names ("rule : text"; the off-grid and angle checks are x.1b and
# x.3a; sky130A_mr.drc numbers a few categories, "791_m1.4", whose rule
# is the name after the number)
proc klayout_cat_rules {cat msg} {
    regsub {^\d+_} $cat {} cat
    regsub {^\s*\d+_} $msg {} msg
    set out [expand $cat]
    if {[regexp {^\s*([a-z][a-z0-9./ ]*\.[0-9][0-9a-z./]*)\s*:} $msg -> r]} { lappend out {*}[expand $r] }
    return [lsort -unique $out]
}
# the rules a message of Magic's DRC names, "... (diff/tap.1)"
proc magic_msg_rules {msg} {
    set out {}
    foreach {- r} [regexp -all -inline {\(([a-z][a-z0-9/ ]*\.[0-9][0-9a-z./_]*)\)} $msg] { lappend out {*}[expand $r] }
    return [lsort -unique $out]
}
