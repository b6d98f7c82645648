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
# The trace: samples {t v t i t d} from wrdata: v the clamp's voltage
# V(zap), i its current, d the drive the bench sets.  Current ramp
# (benches/hold.sp): i = the current the clamp returns through its
# reference pin (the 1 mohm sense resistor), d = the source's current.
# Load line (benches/hold_ll.sp): i = (V(src) - V(zap)) / R, d = V(src).
#
# The ramp-down starts at t0 (the bench's flat top, 5 us on the load line
# and on the current ramp of every path but NDF, 30 us there: hold_t0
# below); before it the step latches the clamp, the
# detector releases and floating rails settle, and nothing there is
# judged.  From it
# on, the drive's largest value is its flat top; a sample whose drive is
# within turnoff_top (1 %) of it is on the flat top.  The holding point
# lies on the ramp-down: a trace whose lowest point, or whose turn-off, is
# on the flat top has shown no holding point and is a FAIL that says so
# (the drive never brought the clamp down to its holding current: a
# holding current above the flat top, or a trace that left its branch).
set ::turnoff_top 0.01
# t0 of a trace: the current ramp's flat top is 5 us where the rails are
# tied or light (the detector has released and the clamp settled after
# about 1 us) and 30 us on NDF: with VSS floating on 100 pF the latched
# clamp settles for up to 20 us (before layout, ff -40 C, substrate min, at
# 20 mA: 3.05 V at 1.6 us, 3.41 V at 15.6 us, 3.889 V from 20 us on); with
# a 5 us flat top the ramp-down began on a clamp still rising, whose
# lowest point then lay on the flat top, and with 15 us the bench's stop
# (0.3 V above the lowest point) cut that rise.  The load line's is 5 us
# on every path (benches/hold_ll.sp; NDF's line is slow and stiff).
# harness/bench.tcl renders the deck from this, harness/plots.tcl reads
# the trace with it.
proc hold_t0 {bench mode} { expr {$bench eq "hold" && $mode eq "NDF" ? 30e-6 : 5e-6} }
# Turn-off: the voltage stands turnoff_dv (0.1 V) above the branch's
# lowest point, and the current shows the clamp letting go:
#  - on the current ramp, the clamp's current parts from the drive by more
#    than turnoff_di (1 %) of it: charge moves into or out of a node
#    instead of through a quasi-static branch.  Letting go fast with VSS
#    floating, the floating substrate discharges into the pad and the
#    clamp returns more than the drive (clamp_pad NDF, ff 125 C, before
#    layout, substrate min: 1.1 % more at 0.13 V above the lowest point,
#    3.6 % at the run's stop 0.3 V up); letting go
#    slowly, the floating VDD takes the drive's current (clamp_pad PS, ss
#    125 C: the clamp's current 2.6 % short at 0.1 V up, 3.6 % at 0.3 V,
#    0.2 % on the branch just before);
#  - a runaway: the second half of that rise (from the last point within
#    turnoff_dv/2 of the lowest) came while the drive stood.  On the
#    current ramp: the drive moved by less than turnoff_ri (50 uA)
#    meanwhile, so the clamp's voltage rose by more than 1 kohm's worth of
#    the current change, ten times the latched branch's own 40-100 ohm:
#    the clamp left its branch for another at the same current (clamp_pwr
#    VV, ss 125 C, before layout: 2.31 -> 3.7 V in 20 ns at 0.7 mA, the
#    clamp carrying all of the drive; its second half with 4 uA of drive
#    change).  On the load line: the line's source moved by less than
#    turnoff_di of its value (behind 1 kohm V(zap) runs up to the source
#    in ns).
# A rise made while the drive moves on and the clamp carries all of it is
# quasi-static and stays on the branch: with VSS floating the trace rose
# at the start of a 5 us flat top's ramp while the floating rail settled
# (clamp_pad NDF before layout, ff 125 C, substrate min: 0.1 V over 1.3 us,
# the drive moving 0.4 mA over the second half of that rise and the
# clamp's current within 0.01 % of it).  A rule on the voltage step alone
# took it for a turn-off and returned the flat top's lowest point, 3.374 V
# at 20 mA, for a clamp that held at 1.977 V.  (NDF's flat top is now
# 30 us: the rail settles on it.)  0.1 V, not
# 3.374 V at 20 mA, for a clamp that held at 1.977 V.  0.1 V, not
# more: with VSS floating the fast rise at turn-off fires the detector, its
# bypass shorts the string and the SCR latches again for a while at the
# bare SCR's voltage (a dip to 2.2 V at ss -40 C after the layout, 0.3 V
# above the branch's 3.16 V lowest point at turn-off onset): a threshold
# of 0.5 V took that dip as the holding voltage.
set ::turnoff_dv 0.1
set ::turnoff_ri 50e-6
# A fast fall ends the branch too: a fall of more than turnoff_fall within
# turnoff_win of the trace is not quasi-static (the drive ramps 20 mA in
# 40 us, 50 uA per 100 ns: at the branch's 40-100 ohm that moves the
# node by mV; the fall is 0.2 V/us, 4000 ohm's worth).  Seen with scr_pv
# (its n-well, the NPN tubs, on VDD): in clamp_pad ND at tt 27 C after the
# layout the turn-off rise of VDD couples through the tubs' junction
# capacitance into scr_pv's trigger node and its NPN dips VDD by 0.17 V in
# 1 ns, 0.053 V after the branch's lowest point of 3.132 V; the 0.1 V rule
# alone took 3.017 V (the load line: 3.132).  The drive must have stood
# still meanwhile (changed by less than turnoff_di of its value since the
# high point): a branch that falls with its drive is quasi-static however
# steep it is (a forward diode near 50 uA falls 26 mV per 100 ns of this
# ramp, and the ramp takes 50 uA per 100 ns), while the dip above fell
# 0.17 V with the current moving by 0.01 %.
set ::turnoff_fall 0.02
set ::turnoff_win 100e-9
set ::turnoff_di 0.01
# Holding point from a trace: Vh = the lowest voltage before turn-off, Ih
# = the current there.  On the load line (ll = 1) turn-off is also the
# first sample where its current has collapsed below 50 uA (the SCR is
# off; what is left is the pad's diodes charging the unpowered rail): the
# voltage does not always rise there, the source is still ramping down (PS
# at ss 125 C), and behind a stiff source it cannot run away.  No turn-off
# before the trace ends is a FAIL: the trace then never showed the
# holding point.
proc hold_point {w ll t0} {
    # the drive's flat top: its largest magnitude from the ramp-down on
    set dtop 0.0
    foreach s $w {
        lassign $s t - - - - d
        if {$d eq ""} { error "a trace sample without the drive column: '$s' (want t v t i t d)" }
        if {$t >= $t0 && abs($d) > $dtop} { set dtop [expr {abs($d)}] }
    }
    if {$dtop == 0} { error "no drive in the trace after [format %.3g $t0] s" }
    set ontop [expr {(1.0 - $::turnoff_top)*$dtop}]
    set vmin 1e9; set imin ""; set dmin ""; set tmin ""; set vp ""; set win {}; set dhalf ""
    foreach s $w {
        lassign $s t v - i - d
        if {$t < $t0} continue
        nonphys_check $t $v $i $vp
        # the highest point of the last turnoff_win (this one included) and
        # the drive there
        lappend win [list $t $v $d]
        while {[lindex $win 0 0] < $t - $::turnoff_win} { set win [lrange $win 1 end] }
        lassign [lindex [lsort -real -decreasing -index 1 $win] 0] - vtop dtopw
        set fast [expr {$v < $vtop - $::turnoff_fall && abs($dtopw - $d) < $::turnoff_di*abs($dtopw)}]
        # the runaway: the drive at the last point within turnoff_dv/2 of
        # the lowest point, against the drive now
        set run 0
        if {$imin ne "" && $v <= $vmin + $::turnoff_dv/2.0} {
            set dhalf $d
        } elseif {$imin ne "" && $v > $vmin + $::turnoff_dv} {
            if {$ll ? abs($d - $dhalf) < $::turnoff_di*abs($dhalf) : abs($d - $dhalf) < $::turnoff_ri} { set run 1 }
            if {!$ll && abs($i - $d) > $::turnoff_di*abs($d)} { set run 2 }
        }
        set gone [expr {$ll && $i < 50e-6}]
        if {$run || $gone || $fast} {
            if {$imin eq ""} { error "the [expr {$ll ? "load line" : "current ramp"}] never held the clamp latched" }
            set how [expr {$run == 1 ? "ran away [format %.3g [expr {$v - $vmin}]] V above the lowest point" : $run == 2 ? "rose [format %.3g [expr {$v - $vmin}]] V above the lowest point with the clamp's current [format %+.3g [expr {($i/$d - 1.0)*100}]] % off the drive" : $gone ? "its current fell to [format %.3g $i] A" : "fell [format %.3g [expr {$vtop - $v}]] V within [format %.3g $::turnoff_win] s"}]
            if {abs($d) >= $ontop} {
                error [format "turn-off on the drive's flat top: at t = %.5g s the trace %s with the drive at %.4g, within %.3g %% of its top %.4g: the clamp left its branch before the ramp-down brought it to its holding point" $t $how $d [expr {$::turnoff_top*100}] $dtop]
            }
            if {abs($dmin) >= $ontop} {
                error [format "the lowest point (%.4g V at t = %.5g s) is on the drive's flat top (drive %.4g, top %.4g): the voltage rose along the ramp-down until turn-off at t = %.5g s, so the branch's lowest point lies at or above the flat top's current; no holding point" $vmin $tmin $dmin $dtop $t]
            }
            nonphys_rest $w $t
            return [list $vmin $imin]
        }
        set vp $v
        if {$v < $vmin} { set vmin $v; set imin $i; set dmin $d; set tmin $t; set dhalf $d }
    }
    error "no turn-off seen [expr {$ll ? "on the load line" : "down to 0 A"}] (lowest V [format %.3g $vmin] V[expr {$imin ne "" ? [format " at %.3g A" $imin] : ""}]): the trace ends before the clamp let go"
}
# the current ramp (benches/hold.sp) and the load line (benches/hold_ll.sp)
proc hold_trace {w {t0 5e-6}} { hold_point $w 0 $t0 }
proc hold_trace_ll {w {t0 5e-6}} { hold_point $w 1 $t0 }
# The holding row by two methods (harness/bench.tcl): the current ramp's
# Vh vr at Ih ir beside the load line's vll at ill on the same path and
# point.  The holding voltage is a DC figure and a drive can only read it
# high (a floating rail whose charge lags leaves the clamp above its DC
# branch), so the row takes the lower of the two, and its note states
# both and their agreement.  Within hold_ll (3 %, harness/lib.tcl) the two
# met the same branch.  Past it the ramp reading high is explained on a
# path with a floating rail (PS: VDD on 10 pF; NDF: VSS on 100 pF), where
# the ramp (0.5 mA/us) outruns the rail's charge; any other disagreement
# (the load line above the ramp, or a path with no floating rail) is an
# error: the two methods did not see the same clamp.  Returns {V I note}.
set ::hold_floating {PS NDF}
proc hold_judge {mode vr ir vll ill} {
    set d [expr {$vr - $vll}]
    set tol [lindex [dict get $::xtol hold_ll] 0]
    if {[agree_to hold_ll $vr $vll]} {
        set low [expr {$vll < $vr}]
        return [list [expr {$low ? $vll : $vr}] [expr {$low ? $ill : $ir}] [format "current ramp %.4f V, load line %.4f V: %+.1f mV, within %g %%; the row takes the lower (%s)" $vr $vll [expr {$d*1e3}] [expr {$tol*100}] [expr {$low ? "load line" : "current ramp"}]]]
    }
    if {$d > 0 && $mode in $::hold_floating} {
        return [list $vll $ill [format "current ramp %.4f V, load line %.4f V: the ramp reads %.1f mV high, past %g %%: with %s floating the ramp outruns the floating rail's charge; the holding voltage is a DC figure, the row takes the load line" $vr $vll [expr {$d*1e3}] [expr {$tol*100}] [expr {$mode eq "PS" ? "VDD" : "VSS"}]]]
    }
    error [format "the two methods disagree: %.4g V by the current ramp, %.4g V by the load line, past %g %% (%s)" $vr $vll [expr {$tol*100}] [expr {$d < 0 ? "the load line above the ramp: no lagging rail reads low" : "the ramp above the load line on $mode, a path with no floating rail"}]]
}
