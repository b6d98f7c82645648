# harness/holdtrace.tcl -- the holding point of a latched clamp from the
# written trace of benches/hold.sp (current ramp) and benches/hold_ll.sp
# (load line); sourced by harness/bench.tcl and by the tests, which feed
# these procs made-up traces at the edges of each threshold.

# A holding trace is taken only from physical points.  A passive clamp
# driven by a current into 'zap' cannot sit below its reference with that
# current flowing (it would deliver power: V x I < 0, more than the pF of
# its rails could give for more than a few ns): anywhere in the written
# trace, a point below 0 V with more than 50 uA flowing is a FAIL
# 'non-physical solution' with its time and values.  And on the latched
# branch the voltage falls smoothly with the current (mV per point): a fall
# of more than 0.5 V in one step with the current still flowing is the
# solver leaving the branch, a FAIL too.  Both were seen on the R+C
# extraction with the decks at gear order 2, where the solution depended on
# the node numbering: the load line of clamp_pad ND at ss 125 C jumped at
# 36.37 us from 2.58 V to -0.39 V with 5.4 mA flowing, and the current
# ramp of ND at ff -40 C from 3.60 V to -0.05 V with 5.8 mA at 33.48 us.
# The decks now run backward Euler (benches/hold.sp), which damps that
# jump; these checks stay, so a deck that finds such a point again fails.
proc nonphys_check {t v i vp} {
    if {$i > 50e-6 && $v < 0} {
        error [format "non-physical solution at t = %.5g s: V(zap) = %.3g V with %.3g A into the clamp (V x I < 0 for a passive clamp)" $t $v $i]
    }
    if {$vp ne "" && $i > 50e-6 && $vp - $v > 0.5} {
        error [format "non-physical solution at t = %.5g s: V(zap) fell from %.3g V to %.3g V in one step with %.3g A still flowing (the latched branch falls by mV per point)" $t $vp $v $i]
    }
}
proc nonphys_rest {w from} {
    foreach s $w {
        lassign $s t v - i
        if {$t > $from} { nonphys_check $t $v $i "" }
    }
}
# Turn-off: the first point that stands 0.1 V above the branch's lowest
# point.  On the latched branch the voltage falls with the current by mV
# per point; when the current falls below Ih the SCR lets go and the drive
# (a current source, or the load line's source) takes the node up.  0.1 V,
# not more: with VSS floating (clamp_pad NDF) the fast rise at turn-off
# fires the detector, its bypass shorts the string and the SCR latches
# again for a while at the bare SCR's voltage (a dip to 2.2 V at ss -40 C
# after the layout, 0.3 V above the branch's 3.16 V lowest point at turn-off
# onset): a threshold of 0.5 V took that dip as the holding voltage.  The
# holding voltage is the lowest point of the quasi-static branch, before
# that rise (the branch's own wiggles are mV).
set ::turnoff_dv 0.1
# A fast fall ends the branch too: a fall of more than turnoff_fall within
# turnoff_win of the trace is not quasi-static (the drive ramps 20 mA in
# 40 us, 50 uA per 100 ns: at the branch's 40-100 ohm that moves the
# node by mV; the fall is 0.2 V/us, 4000 ohm's worth).  Seen with scr_pv
# (its n-well, the NPN tubs, on VDD): in clamp_pad ND at tt 27 C after the
# layout the turn-off rise of VDD couples through the tubs' junction
# capacitance into scr_pv's trigger node and its NPN dips VDD by 0.17 V in
# 1 ns, 0.053 V after the branch's lowest point of 3.132 V; the 0.1 V rule
# alone took 3.017 V (the load line: 3.132).  A rise and a slow fall stay
# on the branch: with VSS floating (NDF) the trace first rises 0.1 V over
# the first microsecond of the ramp while the floating rail settles, then
# falls over microseconds.  And the drive's current must have stood
# still meanwhile (changed by less than turnoff_di of its value since the
# high point): a branch that falls with its current is quasi-static however
# steep it is (a forward diode near 50 uA falls 26 mV per 100 ns of this
# ramp, and the ramp takes 50 uA per 100 ns), while the dip above fell
# 0.17 V with the current moving by 0.01 %.
set ::turnoff_fall 0.02
set ::turnoff_win 100e-9
set ::turnoff_di 0.01
# Holding point from a trace (columns t v t i): Vh = the lowest voltage
# before turn-off, Ih = the drive's current there.  On the load line
# (ll = 1) turn-off is also the first sample where its current has
# collapsed below 50 uA (the SCR is off; what is left is the pad's diodes
# charging the unpowered rail): the voltage does not always rise there,
# the source is still ramping down (PS at ss 125 C).  No turn-off before
# the ramp ends is a FAIL: the trace then never showed the holding point.
proc hold_point {w ll} {
    set vmin 1e9; set imin ""; set vp ""; set win {}
    foreach s $w {
        lassign $s t v - i
        if {$t < 5e-6} continue
        nonphys_check $t $v $i $vp
        # the highest point of the last turnoff_win (this one included) and
        # the drive's current there
        lappend win [list $t $v $i]
        while {[lindex $win 0 0] < $t - $::turnoff_win} { set win [lrange $win 1 end] }
        lassign [lindex [lsort -real -decreasing -index 1 $win] 0] - vtop itop
        set fast [expr {$v < $vtop - $::turnoff_fall && abs($itop - $i) < $::turnoff_di*abs($itop)}]
        if {$v > $vmin + $::turnoff_dv || ($ll && $i < 50e-6) || $fast} {
            if {$imin eq ""} { error "the load line never held the clamp latched" }
            nonphys_rest $w $t
            return [list $vmin $imin]
        }
        set vp $v
        if {$v < $vmin} { set vmin $v; set imin $i }
    }
    error "no turn-off seen [expr {$ll ? "on the load line" : "down to 0 A"}] (lowest V [format %.3g $vmin] V)"
}
# the current ramp (benches/hold.sp) and the load line (benches/hold_ll.sp)
proc hold_trace {w} { hold_point $w 0 }
proc hold_trace_ll {w} { hold_point $w 1 }
