# harness/tables.tcl -- what the report (harness/report.tcl) and the
# README's tables (harness/readme.tcl) compute alike: the typ column, and
# each figure paired with its second method.  Rows are harness/bench.tcl's
# columns: block figure corner temp_C supply_V value unit limit status mode
# note substrate.
source [file join [file dirname [info script]] lib.tcl]

# ---- typ ------------------------------------------------------------------
# The README's definition (its key-figure table), in full: the definition
# used to read "tt 27 C at substrate corner typ (tt 125 C for the 125 C
# rows)", which leaves open which path counts where a block has several
# (clamp_pad: PS, ND, NDF, ...) and what a row measured at one substrate
# corner only (trig_margin, at the corner that shunts the trigger most)
# takes.  A row's own figure is already the worse of its paths (spec/spec.tcl,
# hold_v125: "the row taking the worse"), so typ is too.
set ::typ_definition "typ is the row's figure at the typical point: corner tt, at 27 C, at substrate corner typ; a row measured at one temperature only is taken at its own (tt 125 C for hold_v125, leak_125 and leak_198), a row measured at one substrate corner only at its own (trig_margin: min); where several paths or supplies are measured at that point, the worst of them, as the row itself takes the worse path; a row with no tt point has none (area: the layout's; inv_margin: its Monte Carlo runs at tt_mm)"

# typ of the rows sel of one block and figure (one view), by the
# definition above, for a spec row of sense op (>, <, none): {value where};
# value "" when there is none, where then says why.
proc typ_of {sel op} {
    if {![llength $sel]} { return [list "" "no row"] }
    set temps [lsort -unique [lmap r $sel {lindex $r 3}]]
    if {"27" in $temps} { set t 27 } elseif {[llength $temps] == 1} { set t [lindex $temps 0] } else {
        return [list "" "no 27 C point and more than one temperature ([join $temps {, }])"]
    }
    set subs [lsort -unique [lmap r $sel {sub_of $r}]]
    if {"typ" in $subs} { set s typ } elseif {[llength $subs] == 1} { set s [lindex $subs 0] } else {
        return [list "" "no substrate corner typ and more than one ([join $subs {, }])"]
    }
    set at [lmap r $sel {expr {[lindex $r 2] eq "tt" && [lindex $r 3] eq $t && [sub_of $r] eq $s ? $r : [continue]}}]
    if {![llength $at]} { return [list "" "no tt row at $t C, substrate $s"] }
    return [worst_of $at $op]
}
# a row's substrate corner; '-' where the bench has none (older records
# have no column)
proc sub_of {r} { expr {[lindex $r 11] in {"" -} ? "-" : [lindex $r 11]} }

# ---- each figure beside its second method -----------------------------------
# harness/bench.tcl writes a second method's figure (xchk_*) beside the
# first method's row at the same point, and compares them there with a
# tolerance of harness/lib.tcl ::xtol: agree_to name a b, |a - b| <=
# max(rel x |b|, abs).  Per second method: the first method's figures, the
# tolerance, which of the two is the reference b (the second argument in
# bench.tcl), an offset added to the reference there, and what each method
# is.  A tolerance "" marks a pair the bench shows but does not compare
# (why: the reason).
set ::second_methods {
    xchk_pulse_peak {first pad_v_pulse tol pulse_peak ref second offset 0
        m1 "peak abs(V), ngspice's meas" m2 "peak abs(V) of the written waveform"}
    xchk_settle {first settle tol settle ref first offset 0.15e-9
        m1 "last written sample outside +-10 % of the final value" m2 "ngspice's interpolated last crossing into the band"}
    xchk_hold_ll {first {hold_v125 hold_v} tol hold_ll ref second offset 0
        m1 "Vh, the lower of the current ramp and the load line (the row's note gives the ramp's own and the two's difference)" m2 "Vh, load line (1 kohm; on NDF 10 ohm over 320 us)"}
    xchk_pwrup_ivss {first pwrup_i tol pwrup_ivss ref first offset 0
        m1 "peak current from the supply" m2 "peak current out of the cell's vss pin (ammeter)"}
    xchk_leak_27_dc {first leak_27 tol "" ref first offset 0
        m1 "abs(I) after the ramp and 5 ms hold" m2 "abs(I) at the DC operating point"
        why "not compared below 125 C (the hold is an upper bound there and the DC problem has spurious solutions: harness/bench.tcl, leak)"}
}
# The condition columns a pair must share: view, block, corner,
# temperature, supply, mode, substrate.  Two rows that differ in any of
# them are two points, never one pair.
proc cond_key {view r} { list $view [lindex $r 0] [lindex $r 2] [lindex $r 3] [lindex $r 4] [lindex $r 9] [sub_of $r] }

# Pair every first-method row with its second method at the same
# condition.  views: {view rows view rows ...}.  One dict per condition
# and second method: view block corner temp supply mode substrate, first
# (the first method's figure), second, v1 v2 (values, "" when absent),
# unit, diff (v2 - v1), ratio (|a - b| over the tolerance there: 1 at its
# edge), need (the agreement required) and verdict: agree, DISAGREE,
# "not compared", "no second method", "no first method", "no value" or
# "ambiguous" (more than one row of a method at one condition: never
# paired by guess).
proc second_method_pairs {views} {
    set out {}
    dict for {x s} $::second_methods {
        set firsts [dict get $s first]
        set A [dict create]; set B [dict create]; set keys {}
        foreach {view rows} $views {
            foreach r $rows {
                set f [lindex $r 1]
                if {$f eq $x} { set k [cond_key $view $r]; dict lappend B $k $r; lappend keys $k
                } elseif {$f in $firsts} { set k [cond_key $view $r]; dict lappend A $k $r; lappend keys $k }
            }
        }
        foreach k [lsort -unique $keys] {
            set a [expr {[dict exists $A $k] ? [dict get $A $k] : {}}]
            set b [expr {[dict exists $B $k] ? [dict get $B $k] : {}}]
            set p [dict create second $x first [expr {[llength $a] ? [lindex $a 0 1] : [join $firsts /]}] v1 "" v2 "" diff "" ratio "" \
                unit [lindex [concat $a $b] 0 6] need [agreement_text $x [lindex [concat $a $b] 0 6]]]
            foreach n {view block corner temp supply mode substrate} v $k { dict set p $n $v }
            if {[llength $a] > 1 || [llength $b] > 1} {
                dict set p verdict "ambiguous ([llength $a] first-method and [llength $b] second-method rows at one condition)"
            } elseif {![llength $a]} {
                dict set p v2 [lindex $b 0 5]; dict set p verdict "no first method"
            } elseif {![llength $b]} {
                dict set p v1 [lindex $a 0 5]; dict set p verdict "no second method"
            } else {
                set v1 [lindex $a 0 5]; set v2 [lindex $b 0 5]
                dict set p v1 $v1; dict set p v2 $v2
                if {![string is double -strict $v1] || ![string is double -strict $v2]} {
                    dict set p verdict "no value"
                } else {
                    dict set p diff [expr {$v2 - $v1}]
                    set tol [dict get $s tol]
                    if {$tol eq ""} {
                        dict set p verdict "not compared"
                    } else {
                        # as harness/bench.tcl calls it: the reference b
                        # (plus its offset) second
                        if {[dict get $s ref] eq "second"} { set ra $v1; set rb $v2 } else { set ra $v2; set rb $v1 }
                        set rb [expr {$rb + [dict get $s offset]}]
                        lassign [dict get $::xtol $tol] rel abs
                        set lim [expr {max($rel*abs($rb), $abs)}]
                        dict set p ratio [expr {$lim > 0 ? abs($ra - $rb)/$lim : (abs($ra - $rb) > 0 ? "inf" : 0)}]
                        dict set p verdict [expr {[agree_to $tol $ra $rb] ? "agree" : "DISAGREE"}]
                    }
                }
            }
            lappend out $p
        }
    }
    return $out
}
# The agreement a second method must meet, in words, from ::xtol.
proc agreement_text {x unit} {
    set s [dict get $::second_methods $x]
    set tol [dict get $s tol]
    if {$tol eq ""} { return "none: [dict get $s why]" }
    lassign [dict get $::xtol $tol] rel abs
    set ref [expr {[dict get $s ref] eq "first" ? "the first method's" : "the second method's"}]
    set parts {}
    if {$rel > 0} { lappend parts "[format %g [expr {$rel*100}]] % of $ref value" }
    if {$abs > 0} { lappend parts [si $abs $unit] }
    set off [dict get $s offset]
    if {$off != 0} {
        return "second later than first by [si $off $unit] +- [join $parts { or }] ([si_range [expr {$off - $abs}] [expr {$off + $abs}] $unit])"
    }
    return "within [join $parts { or }][expr {[llength $parts] > 1 ? ", the larger" : ""}]"
}
# A value with an SI prefix (nd significant digits); a non-number as is.
proc si {v unit {nd 4}} {
    if {![string is double -strict $v]} { return $v }
    if {$unit ni {V A s Ohm ohm F}} { return "[format %.${nd}g $v] $unit" }
    set a [expr {abs($v)}]
    foreach {p m} {T 1e12 G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$a >= $m*0.9999995} break
    }
    if {$a == 0} { set p ""; set m 1 }
    return "[format %.${nd}g [expr {$v/$m}]] $p$unit"
}
# A pair's condition in words: corner, temperature, supply, substrate.
proc pair_where {p} {
    set w [dict get $p corner]
    if {[dict get $p temp] ne "-"} { append w " [dict get $p temp] C" }
    if {[dict get $p supply] ni {- ""}} { append w ", [dict get $p supply] V" }
    if {[dict get $p substrate] ne "-"} { append w ", substrate [dict get $p substrate]" }
    return $w
}
# A pair's first value, second value, difference (second - first) and
# the agreement required, as table cells.
proc pair_cells {p} {
    set u [dict get $p unit]; set d [dict get $p diff]
    set dd [expr {$d eq "" ? "-" : "[expr {$d > 0 ? "+" : ""}][si $d $u 3]"}]
    # five digits: a pulse peak's 1 mV in 2 V shows
    set v1 [expr {[dict get $p v1] eq "" ? "-" : [si [dict get $p v1] $u 5]}]
    set v2 [expr {[dict get $p v2] eq "" ? "-" : [si [dict get $p v2] $u 5]}]
    return "$v1 | $v2 | $dd | [dict get $p need]"
}
# "0 to 300 ps": a range in the prefix of its upper end.
proc si_range {a b unit} {
    lassign [si $b $unit] nb pu
    set m [expr {$nb != 0 ? $b/$nb : 1}]
    return "[format %.4g [expr {$a/$m}]] to $nb $pu"
}
