# tests/32_holdtrace.test -- the holding point from a trace
# (harness/holdtrace.tcl) on made-up traces at the edges of every
# threshold: turn-off (0.1 V above the lowest point, shown by the current:
# the drive standing within 50 uA over the rise's second half, or the
# clamp's current parting from the drive by 1 %; on the load line the
# source standing within 1 %, or its current below 50 uA), the flat top
# (a lowest point or a turn-off within 1 % of the drive's top is no
# holding point), the fast fall, the non-physical checks (V < 0 with more
# than 50 uA flowing; a fall of more than 0.5 V in one step with current
# flowing), the lowest point in both orders, and the two methods judged
# together (hold_judge: the lower of the two, in both orders).
source [file join $::etrix_root harness holdtrace.tcl]

# A current-ramp trace: a flat top of 20 mA at t0 = 5 us (at vtop; "" puts
# it 20 mV above the first sample), then samples 1 us apart with voltages vs
# and currents is (the drive; the clamp carries all of it), then, if off is
# given, a turn-off: 1 ns after the last sample the voltage stands 'off' V
# higher at the same drive.  Samples {t v t i t d}.
proc mk_ramp {vtop vs is {off ""}} {
    if {$vtop eq ""} { set vtop [expr {[lindex $vs 0] + 0.02}] }
    set w [list [list 5e-6 $vtop 5e-6 20e-3 5e-6 20e-3]]
    set t 6e-6
    foreach v $vs i $is { lappend w [list $t $v $t $i $t $i]; set t [expr {$t + 1e-6}] }
    if {$off ne ""} {
        lassign [lindex $w end] tl vl - il
        set t [expr {$tl + 1e-9}]
        lappend w [list $t [expr {$vl + $off}] $t $il $t $il]
    }
    return $w
}
# A load-line trace: the same samples with the line's current i and the
# source's voltage d = v + 1 kohm x i; a turn-off 'off' V up 1 ns later at
# the same source (the current falls by off / 1 kohm).
proc mk_line {vtop vs is {off ""}} {
    if {$vtop eq ""} { set vtop [expr {[lindex $vs 0] + 0.02}] }
    set w [list [list 5e-6 $vtop 5e-6 18e-3 5e-6 [expr {$vtop + 18.0}]]]
    set t 6e-6
    foreach v $vs i $is { lappend w [list $t $v $t $i $t [expr {$v + 1e3*$i}]]; set t [expr {$t + 1e-6}] }
    if {$off ne ""} {
        lassign [lindex $w end] tl vl - il - dl
        set t [expr {$tl + 1e-9}]
        lappend w [list $t [expr {$vl + $off}] $t [expr {$il - $off/1e3}] $t $dl]
    }
    return $w
}
proc trace_err {args} { if {[catch {{*}$args} e]} { return $e }; return "" }

test holdtrace_lowest_point_in_both_orders {
    # the branch's lowest point is taken, whichever end of the branch it is
    # at; min taken for max would give 2.44 V in both
    set i {10e-3 8e-3 6e-3 4e-3 2e-3 1e-3}
    set res {}
    foreach {vs want iw} {{2.44 2.42 2.40 2.41 2.43 2.43} 2.40 6e-3 {2.40 2.42 2.44 2.43 2.42 2.42} 2.40 10e-3} {
        foreach {p mk} {hold_trace mk_ramp hold_trace_ll mk_line} {
            lassign [$p [$mk "" $vs $i 1.0]] vh ih
            if {$vh != $want || $ih != $iw} { error "$p on {$vs}: Vh $vh at $ih A, want $want at $iw A" }
        }
        lappend res "{$vs} -> $want V at $iw A"
    }
    return [join $res "; "]
}
test holdtrace_turn_off_edge {
    # a runaway turnoff_dv above the lowest point is a turn-off, one 10 mV
    # short of it is not (the trace then ends with no turn-off)
    set dv $::turnoff_dv
    set i {10e-3 8e-3 6e-3}
    foreach {p mk} {hold_trace mk_ramp hold_trace_ll mk_line} {
        set e [trace_err $p [$mk "" {2.40 2.35 2.35} $i [expr {$dv + 0.01}]]]
        if {$e ne ""} { error "$p: [expr {$dv + 0.01}] V up at a standing drive not a turn-off: '$e'" }
        set e [trace_err $p [$mk "" {2.40 2.35 2.35} $i [expr {$dv - 0.01}]]]
        if {![string match "no turn-off seen*" $e]} { error "$p: [expr {$dv - 0.01}] V up taken as turn-off: '$e'" }
    }
    # and with no turn-off at all, no figure: a trace cut before turn-off
    foreach {p mk} {hold_trace mk_ramp hold_trace_ll mk_line} {
        set e [trace_err $p [$mk "" {2.40 2.35 2.30} {3e-3 2e-3 1e-3}]]
        if {![string match "no turn-off seen*" $e]} { error "$p: a trace cut before turn-off gave a figure or another error: '$e'" }
    }
    return "[format %.2f [expr {$dv + 0.01}]] V above the lowest point at a standing drive: turn-off, [format %.2f [expr {$dv - 0.01}]] V: not; a trace cut before turn-off: no figure"
}
test holdtrace_runaway_needs_a_standing_drive {
    # current ramp: the rise's second half (from the last point within
    # turnoff_dv/2 of the lowest) with the drive moving turnoff_ri - 1 uA
    # is a runaway; turnoff_ri + 1 uA is a quasi-static rise (the clamp
    # carries all of the drive): the trace runs on to its lower point
    set ri $::turnoff_ri
    set res {}
    foreach {di want} [list [expr {$ri - 1e-6}] 2.35 [expr {$ri + 1e-6}] 2.20] {
        # lowest 2.35 at 6 mA, 2.37 (inside dv/2) at 5 mA, then 2.46 (past
        # dv) with the drive di lower, then down to 2.20 and a runaway
        set w [mk_ramp "" {2.40 2.35 2.37} {8e-3 6e-3 5e-3}]
        set t [expr {[lindex $w end 0] + 1e-7}]
        lappend w [list $t 2.46 $t [expr {5e-3 - $di}] $t [expr {5e-3 - $di}]]
        foreach v {2.30 2.20} { set t [expr {$t + 1e-6}]; lappend w [list $t $v $t 3e-3 $t 3e-3] }
        set t [expr {$t + 1e-9}]; lappend w [list $t 3.0 $t 3e-3 $t 3e-3]
        lassign [hold_trace $w] vh
        if {abs($vh - $want) > 1e-9} { error "drive moving [format %.0f [expr {$di*1e6}]] uA over the rise: Vh $vh, want $want" }
        lappend res "[format %.0f [expr {$di*1e6}]] uA: Vh $vh V"
    }
    # the load line: the source moving by turnoff_di - 0.1 % over the
    # second half is a runaway, + 0.1 % is not
    set di $::turnoff_di
    foreach {f want} [list [expr {$di - 0.001}] 2.35 [expr {$di + 0.001}] 2.20] {
        set w [mk_line "" {2.40 2.35 2.37} {8e-3 6e-3 5e-3}]
        set d0 [lindex $w end 5]
        set t [expr {[lindex $w end 0] + 1e-7}]
        lappend w [list $t 2.46 $t 4e-3 $t [expr {$d0*(1.0 - $f)}]]
        foreach v {2.30 2.20} { set t [expr {$t + 1e-6}]; lappend w [list $t $v $t 3e-3 $t [expr {$v + 3.0}]] }
        set t [expr {$t + 1e-9}]; lappend w [list $t 3.0 $t 30e-6 $t 5.2]
        lassign [hold_trace_ll $w] vh
        if {abs($vh - $want) > 1e-9} { error "load line, source moving [format %.1f [expr {$f*100}]] %: Vh $vh, want $want" }
        lappend res "load line [format %.1f [expr {$f*100}]] %: Vh $vh V"
    }
    return [join $res "; "]
}
test holdtrace_current_parting_from_the_drive {
    # current ramp: 0.1 V above the lowest point with the clamp's current
    # turnoff_di + 0.1 % off the drive (short or over) is a turn-off even
    # while the drive moves on (a slow let-go); turnoff_di - 0.1 % is not
    set di $::turnoff_di
    set res {}
    foreach sign {-1 1} {
        foreach {f want} [list [expr {$di + 0.001}] 2.35 [expr {$di - 0.001}] 2.20] {
            set w [mk_ramp "" {2.40 2.35} {8e-3 6e-3}]
            # 0.5 us later 0.12 V up, the drive 0.25 mA lower (not standing)
            set t [expr {[lindex $w end 0] + 5e-7}]
            set dr 5.75e-3
            lappend w [list $t 2.47 $t [expr {$dr*(1.0 + $sign*$f)}] $t $dr]
            foreach v {2.30 2.20} { set t [expr {$t + 1e-6}]; lappend w [list $t $v $t 4e-3 $t 4e-3] }
            set t [expr {$t + 1e-9}]; lappend w [list $t 3.0 $t 4e-3 $t 4e-3]
            lassign [hold_trace $w] vh
            if {abs($vh - $want) > 1e-9} { error "the clamp's current [format %+.1f [expr {$sign*$f*100}]] % off the drive: Vh $vh, want $want" }
        }
        lappend res "[expr {$sign < 0 ? "short" : "over"}] by [format %.1f [expr {($di + 0.001)*100}]] %: turn-off, [format %.1f [expr {($di - 0.001)*100}]] %: not"
    }
    return [join $res "; "]
}
test holdtrace_floating_rail_rise_is_not_a_turn_off {
    # the rise seen with VSS floating at the start of the ramp (clamp_pad
    # NDF, ff 125 C, before layout, bypass gate on vss): 3.374 V at the
    # ramp's start, up 0.115 V over about 2 us while the drive moves 1 mA,
    # the clamp carrying all of it, then the branch falls to 1.977 V and
    # turns off.  The figure is 1.977 V, not the flat top's 3.374 V.
    set w {}
    foreach {t v i} {5.0 3.374 20.0 5.5 3.421 19.75 6.0 3.452 19.5 6.3 3.475 19.35 7.0 3.489 19.0 10 3.44 17.5 20 3.17 12.5 30 2.87 7.5 36 2.55 4.5 40 2.08 2.5 41.77 1.977 1.615 41.921 2.027 1.5395 41.922 2.077 1.5390 41.924 2.110 1.5380} {
        set ia [expr {$i*1e-3}]
        lappend w [list [expr {$t*1e-6}] $v [expr {$t*1e-6}] [expr {$t > 41.923 ? $ia*1.011 : $ia}] [expr {$t*1e-6}] $ia]
    }
    lassign [hold_trace $w] vh ih
    if {$vh != 1.977 || abs($ih - 1.615e-3) > 1e-12} { error "Vh $vh at $ih A, want 1.977 V at 1.615 mA" }
    # the same rise made in 1 ns at a standing drive is a runaway: the
    # lowest point is then on the flat top, and no figure
    set w2 [list [list 5e-6 3.374 5e-6 20e-3 5e-6 20e-3] [list 5.0005e-6 3.40 5.0005e-6 19.9998e-3 5.0005e-6 19.9998e-3] [list 5.001e-6 3.489 5.001e-6 19.9995e-3 5.001e-6 19.9995e-3]]
    set e [trace_err hold_trace $w2]
    if {![string match "turn-off on the drive's flat top*" $e]} { error "a runaway on the flat top: '$e'" }
    return "the floating rail's rise stays on the branch: $vh V at [format %.4g [expr {$ih*1e3}]] mA; the same rise at a standing drive: $e"
}
test holdtrace_flat_top_is_no_holding_point {
    set top $::turnoff_top
    set res {}
    # a flat top that falls: the branch goes on down the ramp, its lowest
    # point there is the figure
    set w [list {5e-6 3.0 5e-6 20e-3 5e-6 20e-3} {5.15e-6 2.98 5.15e-6 20e-3 5.15e-6 20e-3} {5.3e-6 2.96 5.3e-6 20e-3 5.3e-6 20e-3}]
    foreach {t v i} {6 2.80 15e-3 7 2.60 10e-3 8 2.40 5e-3} { lappend w [list [expr {$t*1e-6}] $v [expr {$t*1e-6}] $i [expr {$t*1e-6}] $i] }
    lappend w [list 8.001e-6 3.0 8.001e-6 5e-3 8.001e-6 5e-3]
    lassign [hold_trace $w] vh
    if {$vh != 2.40} { error "a flat top that falls: Vh $vh, want 2.40" }
    lappend res "a flat top that falls: $vh V on the ramp"
    # a flat top that rises and a ramp-down that stays above its start: the
    # lowest point is on the flat top, no figure
    set w [list {5e-6 2.50 5e-6 20e-3 5e-6 20e-3} {5.1e-6 2.55 5.1e-6 20e-3 5.1e-6 20e-3}]
    foreach {t v i} {6 2.60 15e-3 7 2.58 10e-3 8 2.55 5e-3} { lappend w [list [expr {$t*1e-6}] $v [expr {$t*1e-6}] $i [expr {$t*1e-6}] $i] }
    lappend w [list 8.001e-6 3.0 8.001e-6 5e-3 8.001e-6 5e-3]
    set e [trace_err hold_trace $w]
    if {![string match "the lowest point (2.5 V at t = 5e-06 s) is on the drive's flat top*" $e]} { error "a flat top that rises: '$e'" }
    lappend res "a flat top that rises above the ramp-down: no figure"
    # the edge: the lowest point at a drive (top + 0.1 %) of its top off
    # the top is on the ramp (a figure); (top - 0.1 %) is on the flat top
    foreach {f ok} [list [expr {$top + 0.001}] 1 [expr {$top - 0.001}] 0] {
        set il [expr {20e-3*(1.0 - $f)}]
        set w [list {5e-6 2.60 5e-6 20e-3 5e-6 20e-3} [list 5.2e-6 2.40 5.2e-6 $il 5.2e-6 $il]]
        foreach {t v i} {6 2.42 15e-3 7 2.43 10e-3} { lappend w [list [expr {$t*1e-6}] $v [expr {$t*1e-6}] $i [expr {$t*1e-6}] $i] }
        lappend w [list 7.001e-6 3.0 7.001e-6 10e-3 7.001e-6 10e-3]
        set e [trace_err hold_trace $w]
        if {$ok && $e ne ""} { error "lowest point [format %.1f [expr {$f*100}]] % below the top: '$e'" }
        if {!$ok && ![string match "the lowest point*flat top*" $e]} { error "lowest point [format %.1f [expr {$f*100}]] % below the top taken: '$e'" }
    }
    lappend res "lowest point [format %.1f [expr {($top + 0.001)*100}]] % below the top: a figure, [format %.1f [expr {($top - 0.001)*100}]] %: none"
    # a turn-off while the drive is still on its flat top: no figure, on
    # both methods
    foreach {p mk} {hold_trace mk_ramp hold_trace_ll mk_line} {
        set w [lrange [$mk 2.50 {} {}] 0 0]
        lassign [lindex $w 0] t v - i - d
        lappend w [list [expr {$t + 1e-9}] 2.70 [expr {$t + 1e-9}] [expr {$p eq "hold_trace" ? $i : $i - 0.2e-3}] [expr {$t + 1e-9}] $d]
        set e [trace_err $p $w]
        if {![string match "turn-off on the drive's flat top*" $e]} { error "$p: a turn-off on the flat top: '$e'" }
    }
    lappend res "a turn-off on the flat top: no figure (both methods)"
    return [join $res "; "]
}
test holdtrace_load_line_collapse_edge {
    # the load line: its current below 50 uA is a turn-off, 51 uA is not
    lassign [hold_trace_ll [mk_line "" {2.40 2.35 2.38} {1e-3 0.5e-3 49e-6}]] vh
    if {$vh != 2.35} { error "load line, 49 uA: Vh $vh" }
    set e [trace_err hold_trace_ll [mk_line "" {2.40 2.35 2.38} {1e-3 0.5e-3 51e-6}]]
    if {![string match "no turn-off seen*" $e]} { error "load line, 51 uA taken as turn-off: '$e'" }
    # the current ramp has no such rule: 49 uA at a moving drive is not a
    # turn-off there
    set e [trace_err hold_trace [mk_ramp "" {2.40 2.35 2.38} {1e-3 0.5e-3 49e-6}]]
    if {![string match "no turn-off seen*" $e]} { error "current ramp, 49 uA taken as turn-off: '$e'" }
    return "49 uA on the load line: turn-off, 51 uA: not"
}
test holdtrace_fast_fall_edge {
    # a fall of more than turnoff_fall within turnoff_win, the drive moving
    # by less than turnoff_di meanwhile, ends the branch: 1 mV past the
    # fall, within the window, with the drive 0.1 % inside its term, is a
    # turn-off (the figure the lowest point before it); 1 mV short of the
    # fall, 10 ns past the window, or the drive 0.1 % past its term is not
    # (the trace runs on to the lower point, which is the figure)
    set f $::turnoff_fall; set tw $::turnoff_win; set di $::turnoff_di
    set res {}
    foreach p {hold_trace hold_trace_ll} {
        foreach {drop dt dfr want} [list [expr {$f + 0.001}] [expr {$tw - 10e-9}] [expr {$di - 0.001}] 2.35 \
                                         [expr {$f - 0.001}] [expr {$tw - 10e-9}] [expr {$di - 0.001}] 2.20 \
                                         [expr {$f + 0.001}] [expr {$tw + 10e-9}] [expr {$di - 0.001}] 2.20 \
                                         [expr {$f + 0.001}] [expr {$tw - 10e-9}] [expr {$di + 0.001}] 2.20] {
            # a flat top at 2.42 V, 2.40, 2.35 (lowest), up to 2.38 at 6 mA,
            # then the drop dt later with the drive down by dfr of its value, on
            # down to 2.20 and a runaway: samples {t v t i t d} (the drive
            # d: the current on the ramp, 1 kohm x i on the line)
            set v3 [expr {2.38 - $drop}]
            set i3 [expr {6e-3*(1.0 - $dfr)}]
            set w {}
            foreach {t v i} [list 5 2.42 20e-3 6 2.40 10e-3 7 2.35 8e-3 8 2.38 6e-3 [expr {8 + $dt*1e6}] $v3 $i3 9 2.20 4e-3 9.001 3.0 4e-3] {
                set dd [expr {$p eq "hold_trace" ? $i : 1e3*$i}]
                lappend w [list [expr {$t*1e-6}] $v [expr {$t*1e-6}] $i [expr {$t*1e-6}] $dd]
            }
            # on the load line the runaway's source stands: its last two
            # samples share the drive
            if {$p eq "hold_trace_ll"} { lset w end 5 [lindex $w end-1 5]; lset w end 3 [expr {4e-3 - 0.8e-3}] }
            lassign [$p $w] vh
            if {abs($vh - $want) > 1e-9} { error "$p: a fall of [format %.3f $drop] V in [format %.0f [expr {$dt*1e9}]] ns, drive [format %.1f [expr {$dfr*100}]] % lower: Vh $vh, want $want" }
        }
        lappend res "$p: [format %.0f [expr {($f + 0.001)*1e3}]] mV in [format %.0f [expr {($tw - 10e-9)*1e9}]] ns at [format %.1f [expr {($di - 0.001)*100}]] % drive: turn-off; [format %.0f [expr {($f - 0.001)*1e3}]] mV, over [format %.0f [expr {($tw + 10e-9)*1e9}]] ns, or at [format %.1f [expr {($di + 0.001)*100}]] %: not"
    }
    # the case seen on the extraction (clamp_pad ND, tt 27 C, substrate
    # corner min, with scr_pv): the branch's 3.1321 V, not the dip's 3.0168 V
    # 1 ns after the turn-off rise began (samples of the trace, us, behind
    # a flat top of 20 mA at 5 us)
    set w [list {5e-6 3.6 5e-6 20e-3 5e-6 20e-3}]
    foreach {t v i} {35.51 3.1321 4.745 35.75 3.1449 4.625 35.80633 3.1852 4.5968 35.80654 3.1626 4.5967 35.80714 3.0168 4.5964 35.80794 3.4112 4.596} {
        lappend w [list [expr {$t*1e-6}] $v [expr {$t*1e-6}] [expr {$i*1e-3}] [expr {$t*1e-6}] [expr {$i*1e-3}]]
    }
    lassign [hold_trace $w] vh
    if {$vh != 3.1321} { error "the ND dip after the turn-off rise: Vh $vh, want 3.1321" }
    return "[join $res {; }]; the ND dip: 3.1321 V"
}
test holdtrace_nonphysical_point_is_a_fail {
    set res {}
    foreach {p mk} {hold_trace mk_ramp hold_trace_ll mk_line} {
        # below the reference with current flowing: 51 uA fails, 49 uA not
        set e [trace_err $p [$mk "" {2.6 2.5 -0.01 3.5} {5e-3 4e-3 51e-6 40e-6}]]
        if {![string match "non-physical solution at t = *V(zap) = -0.01 V with 5.1e-05 A*" $e]} { error "$p: -0.01 V with 51 uA: '$e'" }
        set e [trace_err $p [$mk "" {2.6 2.5 -0.01 3.5} {5e-3 4e-3 49e-6 40e-6}]]
        if {[string match "non-physical*" $e]} { error "$p: -0.01 V with 49 uA called non-physical: '$e'" }
        # a fall of 0.51 V in one step with 1 mA flowing fails; 0.49 V not
        set e [trace_err $p [$mk "" {2.60 2.58 2.07 2.06} {5e-3 4e-3 3e-3 2e-3} 1.0]]
        if {![string match "non-physical solution at t = *fell from 2.58 V to 2.07 V*" $e]} { error "$p: a 0.51 V fall: '$e'" }
        set e [trace_err $p [$mk "" {2.60 2.58 2.09 2.08} {5e-3 4e-3 3e-3 2e-3} 1.0]]
        if {[string match "non-physical*" $e]} { error "$p: a 0.49 V fall called non-physical: '$e'" }
        lappend res "$p: caught -0.01 V at 51 uA and a 0.51 V fall"
    }
    # the case seen on the extraction: the load line left the 2.58 V branch
    # for -0.39 V with 5.4 mA flowing
    set e [trace_err hold_trace_ll [mk_line "" {2.60 2.58 -0.39 -0.63} {6e-3 5.5e-3 5.4e-3 5.3e-3}]]
    if {![string match "non-physical*" $e]} { error "the extraction's -0.39 V at 5.4 mA: '$e'" }
    return "[join $res {; }]; $e"
}
test holdtrace_garbled_trace_fails {
    # a trace without the drive column, or with no drive after t0, gives no
    # figure
    set e [trace_err hold_trace {{5e-6 2.5 5e-6 1e-3} {6e-6 2.4 6e-6 0.5e-3}}]
    if {![string match "a trace sample without the drive column*" $e]} { error "four columns: '$e'" }
    set e [trace_err hold_trace {{1e-6 2.5 1e-6 1e-3 1e-6 1e-3}}]
    if {![string match "no drive in the trace*" $e]} { error "nothing after t0: '$e'" }
    set e [trace_err hold_trace {}]
    if {![string match "no drive in the trace*" $e]} { error "an empty trace: '$e'" }
    return "four columns, a trace ending before t0 and an empty one: no figure"
}
test hold_judge_takes_the_lower_in_both_orders {
    set tol [lindex [dict get $::xtol hold_ll] 0]
    set res {}
    # within the tolerance: the lower of the two, whichever method it is
    foreach {vr vll want by} {2.40 2.41 2.40 {current ramp} 2.41 2.40 2.40 {load line}} {
        lassign [hold_judge ND $vr 1e-3 $vll 2e-3] v i note
        set iw [expr {$by eq "load line" ? 2e-3 : 1e-3}]
        if {$v != $want || $i != $iw || ![string match "*the row takes the lower ($by)*" $note]} { error "ramp $vr, line $vll: $v V at $i A, '$note'" }
        lappend res "ramp $vr / line $vll -> $v ($by)"
    }
    # the edge: ramp above the line by (tol - 0.1 %) of the line on a tied
    # path agrees; by (tol + 0.1 %) it is an error there, and on a path
    # with a floating rail the row takes the load line with the reason
    foreach {f ok} [list [expr {$tol - 0.001}] 1 [expr {$tol + 0.001}] 0] {
        set vr [expr {2.0*(1.0 + $f)}]
        set e [trace_err hold_judge ND $vr 1e-3 2.0 2e-3]
        if {$ok && $e ne ""} { error "ramp [format %.1f [expr {$f*100}]] % high on ND: '$e'" }
        if {!$ok && ![string match "the two methods disagree*no floating rail*" $e]} { error "ramp [format %.1f [expr {$f*100}]] % high on ND: '$e'" }
        foreach m $::hold_floating {
            lassign [hold_judge $m $vr 1e-3 2.0 2e-3] v i note
            if {$v != 2.0 || $i != 2e-3} { error "ramp [format %.1f [expr {$f*100}]] % high on $m: $v V at $i A" }
            if {!$ok && ![string match "*outruns the floating rail's charge*takes the load line*" $note]} { error "ramp high on $m: '$note'" }
        }
    }
    lappend res "ramp high by [format %.1f [expr {($tol + 0.001)*100}]] %: an error on ND, the load line on $::hold_floating"
    # the load line above the ramp past the tolerance: an error on every path
    foreach m [concat ND $::hold_floating] {
        set e [trace_err hold_judge $m 2.0 1e-3 [expr {2.0*(1.0 + $tol + 0.002)}] 2e-3]
        if {![string match "the two methods disagree*the load line above the ramp*" $e]} { error "line high on $m: '$e'" }
    }
    lappend res "the load line high past [format %.0f [expr {$tol*100}]] %: an error on every path"
    return [join $res "; "]
}
# No holding figure of the committed 9-point record comes from a point at
# the flat top's current: every hold_i row lies below the ramp's 20 mA by
# more than turnoff_top.
test record_holds_no_figure_at_the_flat_top {
    set n 0; set bad {}
    foreach f {results_full.tsv results_post_full.tsv} {
        set p [file join $::etrix_root reports $f]
        if {![file readable $p]} { error "no reports/$f" }
        foreach line [lrange [split [string trim [slurp $p]] \n] 2 end] {
            set r [split $line \t]
            if {[lindex $r 1] ne "hold_i"} continue
            incr n
            set i [lindex $r 5]
            if {![string is double -strict $i]} continue
            if {$i >= (1.0 - $::turnoff_top)*20e-3} { lappend bad "$f: [join [lrange $r 0 4] { }] [lindex $r 9] [lindex $r 11]: $i A" }
        }
    }
    if {!$n} { error "no hold_i row in the record" }
    if {[llength $bad]} { error "[llength $bad] holding figure(s) at the flat top's current, first: [lindex $bad 0]" }
    return "$n hold_i rows of the record, none within [format %g [expr {$::turnoff_top*100}]] % of 20 mA"
}
