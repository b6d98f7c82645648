# tests/32_holdtrace.test -- the holding point from a trace
# (harness/holdtrace.tcl) on made-up traces at the edges of every
# threshold: turn-off (0.1 V up, or a fall of 20 mV within 100 ns at a
# standing current; 50 uA on the load line), the non-physical
# checks (V < 0 with more than 50 uA flowing; a fall of more than 0.5 V in
# one step with current flowing), and the lowest point in both orders.
source [file join $::etrix_root harness holdtrace.tcl]

# a trace: {t v t i} samples from 5 us on, 1 us apart, current i each
proc mk_trace {vs is} {
    set w {}; set t 5e-6
    foreach v $vs i $is { lappend w [list $t $v $t $i]; set t [expr {$t + 1e-6}] }
    return $w
}
proc trace_err {proc w} { if {[catch {$proc $w} e]} { return $e }; return "" }

test holdtrace_lowest_point_in_both_orders {
    # the branch's lowest point is taken, whichever end of the branch it is
    # at; min taken for max would give 2.6 V in both
    set i {10e-3 8e-3 6e-3 4e-3 2e-3 1e-3}
    set res {}
    foreach {vs want iw} {{2.44 2.42 2.40 2.41 2.43 3.2} 2.40 6e-3 {2.40 2.42 2.44 2.43 2.42 3.2} 2.40 10e-3} {
        foreach p {hold_trace hold_trace_ll} {
            lassign [$p [mk_trace $vs $i]] vh ih
            if {$vh != $want || $ih != $iw} { error "$p on {$vs}: Vh $vh at $ih A, want $want at $iw A" }
        }
        lappend res "{$vs} -> $want V at $iw A"
    }
    return [join $res "; "]
}
test holdtrace_turn_off_edge {
    # turn-off is a rise of turnoff_dv (harness/holdtrace.tcl) above the
    # branch's lowest point: 10 mV past it is a turn-off, 10 mV short of it
    # is not (the trace runs on, and a lower point after it is the figure)
    set dv $::turnoff_dv
    set i {10e-3 8e-3 6e-3 4e-3 2e-3}
    foreach p {hold_trace hold_trace_ll} {
        lassign [$p [mk_trace [list 2.40 2.35 [expr {2.35 + $dv + 0.01}] 2.20 5.0] $i]] vh
        if {$vh != 2.35} { error "$p: [expr {$dv + 0.01}] V up: Vh $vh, want 2.35 (turn-off)" }
        set e [trace_err $p [mk_trace [list 2.40 2.35 [expr {2.35 + $dv - 0.01}]] [lrange $i 0 2]]]
        if {![string match "no turn-off seen*" $e]} { error "$p: [expr {$dv - 0.01}] V up taken as turn-off: '$e'" }
    }
    # the dip after turn-off seen with VSS floating (the detector fires on
    # the fast rise and the SCR latches again at the bare SCR's voltage):
    # the branch's 3.16 V, not the dip's 2.2 V
    lassign [hold_trace [mk_trace {3.20 3.16 3.30 3.58 2.20 2.30 7.0} {4e-3 3.4e-3 3.3e-3 3.3e-3 3.3e-3 3.2e-3 1e-3}]] vh
    if {$vh != 3.16} { error "turn-off followed by a dip: Vh $vh, want 3.16" }
    # and with no turn-off at all, no figure
    set e [trace_err hold_trace [mk_trace {2.40 2.35 2.30} {3e-3 2e-3 1e-3}]]
    if {![string match "no turn-off seen*" $e]} { error "a trace without turn-off gave a figure or another error: '$e'" }
    # the load line: current below 50 uA is a turn-off, 51 uA is not
    lassign [hold_trace_ll [mk_trace {2.40 2.35 2.38} {1e-3 0.5e-3 49e-6}]] vh
    if {$vh != 2.35} { error "load line, 49 uA: Vh $vh" }
    set e [trace_err hold_trace_ll [mk_trace {2.40 2.35 2.38} {1e-3 0.5e-3 51e-6}]]
    if {![string match "no turn-off seen*" $e]} { error "load line, 51 uA taken as turn-off: '$e'" }
    return "[format %.2f [expr {$dv + 0.01}]] V above the lowest point: turn-off, [format %.2f [expr {$dv - 0.01}]] V: not; a dip after turn-off is not the figure; load line 49 uA: turn-off, 51 uA: not"
}
test holdtrace_fast_fall_edge {
    # a fall of more than turnoff_fall within turnoff_win, the drive's
    # current moving by less than turnoff_di meanwhile, ends the branch
    # (harness/holdtrace.tcl): 1 mV past the fall, within the window, with
    # the current 0.1 % inside its term, is a turn-off (the figure the
    # lowest point before it); 1 mV short of the fall, 10 ns past the
    # window, or the current 0.1 % past its term is not (the trace runs on
    # to the lower point, which is the figure)
    set f $::turnoff_fall; set tw $::turnoff_win; set di $::turnoff_di
    set res {}
    foreach p {hold_trace hold_trace_ll} {
        foreach {drop dt dfr want} [list [expr {$f + 0.001}] [expr {$tw - 10e-9}] [expr {$di - 0.001}] 2.35 \
                                         [expr {$f - 0.001}] [expr {$tw - 10e-9}] [expr {$di - 0.001}] 2.20 \
                                         [expr {$f + 0.001}] [expr {$tw + 10e-9}] [expr {$di - 0.001}] 2.20 \
                                         [expr {$f + 0.001}] [expr {$tw - 10e-9}] [expr {$di + 0.001}] 2.20] {
            # 2.40, 2.35 (lowest), up to 2.38 at 6 mA, then the drop dt
            # later with the current down by dfr of 6 mA, on down to 2.20
            # and off: samples {t v t i}
            set v3 [expr {2.38 - $drop}]
            set i3 [expr {6e-3*(1.0 - $dfr)}]
            set w [list [list 5e-6 2.40 5e-6 10e-3] [list 6e-6 2.35 6e-6 8e-3] [list 7e-6 2.38 7e-6 6e-3] \
                        [list [expr {7e-6 + $dt}] $v3 [expr {7e-6 + $dt}] $i3] [list 8e-6 2.20 8e-6 4e-3] [list 9e-6 5.0 9e-6 1e-3]]
            lassign [$p $w] vh
            if {abs($vh - $want) > 1e-9} { error "$p: a fall of [format %.3f $drop] V in [format %.0f [expr {$dt*1e9}]] ns, current [format %.1f [expr {$dfr*100}]] % lower: Vh $vh, want $want" }
        }
        lappend res "$p: [format %.0f [expr {($f + 0.001)*1e3}]] mV in [format %.0f [expr {($tw - 10e-9)*1e9}]] ns at [format %.1f [expr {($di - 0.001)*100}]] % current: turn-off; [format %.0f [expr {($f - 0.001)*1e3}]] mV, over [format %.0f [expr {($tw + 10e-9)*1e9}]] ns, or at [format %.1f [expr {($di + 0.001)*100}]] %: not"
    }
    # the case seen on the extraction (clamp_pad ND, tt 27 C, substrate
    # corner min, with scr_pv): the branch's 3.1321 V, not the dip's 3.0168 V
    # 1 ns after the turn-off rise began (samples of the trace, us)
    set w {}
    foreach {t v i} {35.51 3.1321 4.745 35.75 3.1449 4.625 35.80633 3.1852 4.5968 35.80654 3.1626 4.5967 35.80714 3.0168 4.5964 35.80794 3.4112 4.596} {
        lappend w [list [expr {$t*1e-6}] $v [expr {$t*1e-6}] [expr {$i*1e-3}]]
    }
    lassign [hold_trace $w] vh
    if {$vh != 3.1321} { error "the ND dip after the turn-off rise: Vh $vh, want 3.1321" }
    return "[join $res {; }]; the ND dip: 3.1321 V"
}
test holdtrace_nonphysical_point_is_a_fail {
    set res {}
    foreach p {hold_trace hold_trace_ll} {
        # below the reference with current flowing: 51 uA fails, 49 uA not
        set e [trace_err $p [mk_trace {2.6 2.5 -0.01 3.5} {5e-3 4e-3 51e-6 40e-6}]]
        if {![string match "non-physical solution at t = *V(zap) = -0.01 V with 5.1e-05 A*" $e]} { error "$p: -0.01 V with 51 uA: '$e'" }
        set e [trace_err $p [mk_trace {2.6 2.5 -0.01 3.5} {5e-3 4e-3 49e-6 40e-6}]]
        if {[string match "non-physical*" $e]} { error "$p: -0.01 V with 49 uA called non-physical: '$e'" }
        # a fall of 0.51 V in one step with 1 mA flowing fails; 0.49 V not
        set e [trace_err $p [mk_trace {2.60 2.58 2.07 2.06 3.0} {5e-3 4e-3 3e-3 2e-3 1e-3}]]
        if {![string match "non-physical solution at t = *fell from 2.58 V to 2.07 V*" $e]} { error "$p: a 0.51 V fall: '$e'" }
        set e [trace_err $p [mk_trace {2.60 2.58 2.09 2.08 3.0} {5e-3 4e-3 3e-3 2e-3 1e-3}]]
        if {[string match "non-physical*" $e]} { error "$p: a 0.49 V fall called non-physical: '$e'" }
        lappend res "$p: caught -0.01 V at 51 uA and a 0.51 V fall"
    }
    # the case seen on the extraction: the load line left the 2.58 V branch
    # for -0.39 V with 5.4 mA flowing
    set e [trace_err hold_trace_ll [mk_trace {2.60 2.58 -0.39 -0.63} {6e-3 5.5e-3 5.4e-3 5.3e-3}]]
    if {![string match "non-physical*" $e]} { error "the extraction's -0.39 V at 5.4 mA: '$e'" }
    return "[join $res {; }]; $e"
}
