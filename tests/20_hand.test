# tests/20_hand.test -- the hand analysis ran and its k is minimal.
proc hand_val {name} {
    set f [file join $::build hand.tsv]
    if {![file readable $f]} { error "build/hand.tsv missing: make hand did not run" }
    foreach line [lrange [split [slurp $f] \n] 1 end] {
        set r [split $line \t]
        if {[lindex $r 0] eq $name} { return [lindex $r 1] }
    }
    error "hand.tsv has no $name"
}
source [file join $::etrix_root spec spec.tcl]
test hand_k_meets_holding_inequality {
    set lim [dict get $spec hold_v125 limit]
    set k [hand_val k]; set vh [hand_val vh_scr]; set vd [hand_val vd_ih]
    if {!($vh + $k*$vd > $lim)} { error "k=$k gives [expr {$vh+$k*$vd}] V, not above $lim" }
    return "k=$k: [format %.3f [expr {$vh+$k*$vd}]] V > $lim V"
}
test hand_k_is_smallest {
    set lim [dict get $spec hold_v125 limit]
    set k [hand_val k]; set vh [hand_val vh_scr]; set vd [hand_val vd_ih]
    if {$k == 0} { error "k = 0: nothing to drop" }
    set v [expr {$vh + ($k-1)*$vd}]
    if {$v > $lim} { error "k-1 = [expr {$k-1}] already gives [format %.3f $v] V > $lim: k is not minimal" }
    return "k-1 gives [format %.3f $v] V < $lim V"
}
# the ND path with VSS floating: the k - 1 diodes after the blocking diode
# at its substrate pnp's base current (analysis/hand.tcl, vh_ndf); k meets
# that sum too, recomputed here from the hand's own terms
test hand_k_meets_the_ndf_sum {
    set lim [dict get $spec hold_v125 limit]
    set k [hand_val k]; set vh [hand_val vh_scr]; set vd [hand_val vd_ih]; set vb [hand_val vd_base]
    if {!($vb > 0 && $vb < $vd)} { error "vd_base $vb V is not between 0 and VD = $vd V" }
    set v [expr {$k == 0 ? $vh : $vh + $vd + ($k-1)*$vb}]
    if {abs($v - [hand_val vh_ndf_k]) > 1e-6} { error "vh_ndf_k [hand_val vh_ndf_k] V, the sum gives $v V" }
    if {!($v > $lim)} { error "k=$k gives [format %.3f $v] V on NDF, not above $lim" }
    return "k=$k on NDF: [format %.3f $v] V > $lim V"
}
test hand_params_written {
    set p [load_params]
    foreach n {k l_rdet w_cdet w_pinv w_ninv area_d m_pnp m_npn} {
        if {![dict exists $p $n]} { error "params.tcl lacks $n" }
    }
    return "k=[dict get $p k] l_rdet=[dict get $p l_rdet] um"
}
test hand_rejects_bad_option {
    expect_fail "*-k wants 0..3*" tclsh [file join $::etrix_root analysis hand.tcl] -k 7
}
test missing_pdk_root_is_rejected {
    set save $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set r [catch {expect_fail "*PDK_ROOT is not set*" tclsh [file join $::etrix_root harness prereq.tcl]} msg]
    set ::env(PDK_ROOT) $save
    if {$r} { error $msg }
    return $msg
}
test wrong_pdk_root_is_rejected {
    set save $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/pdk
    set r [catch {expect_fail "*has no sky130A*" tclsh [file join $::etrix_root harness prereq.tcl]} msg]
    set ::env(PDK_ROOT) $save
    if {$r} { error $msg }
    return $msg
}
# The PS zap's hand-over with 100 pF on the unpowered VDD (analysis/
# handover.tcl): the as-drawn creep is slowest hot (beta rises with
# temperature, so does tau = (beta+1) C r_on), as the benches found; with
# scr_pv the NPN fires within the ramp while VDD has moved by far less than
# the +-10 % band, which is why PSC100 settles as PS does.
proc handover_val {name} {
    set f [file join $::build handover_hand.tsv]
    if {![file readable $f]} { error "build/handover_hand.tsv missing: make hand did not run analysis/handover.tcl" }
    foreach line [lrange [split [slurp $f] \n] 1 end] {
        set r [split $line \t]
        if {[lindex $r 0] eq $name} {
            if {![string is double -strict [lindex $r 1]]} { error "handover_hand.tsv: $name is '[lindex $r 1]'" }
            return [lindex $r 1]
        }
    }
    error "handover_hand.tsv has no $name"
}
test handover_hand_analysis_relations {
    set vf [handover_val v_final]
    regexp {(?n)^Iz 0 zap pwl\(0 0 ([0-9.]+)n } [slurp [file join $::etrix_root benches pulse.sp]] -> trn
    set tr [expr {$trn*1e-9}]
    set got {}
    set prev 0
    foreach t {-40 27 125} {
        set f [handover_val f_vdd_$t]
        if {!($f > 0 && $f < 1)} { error "f_vdd_$t = $f outside (0, 1)" }
        set tau [handover_val tau_creep_$t]
        if {$tau <= $prev} { error "tau_creep not rising with temperature: $prev then $tau at $t C" }
        set prev $tau
        set tt [handover_val t_trig_$t]; set dv [handover_val dv_vdd_trig_$t]
        if {!($tt > 0 && $tt < $tr)} { error "t_trig_$t = $tt s, not within the ${trn} ns ramp" }
        if {!($dv > 0 && $dv < 0.1*0.1*$vf)} { error "dv_vdd_trig_$t = $dv V, not below a tenth of the +-10 % band ([expr {0.1*$vf}] V)" }
        lappend got [format "%d C: tau %.1f ns, NPN at %.2f ns, VDD %.2f mV" $t [expr {$tau*1e9}] [expr {$tt*1e9}] [expr {$dv*1e3}]]
    }
    return [join $got "; "]
}
test handover_rejects_a_missing_kit_card {
    set save $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/pdk
    set r [catch {expect_fail "*has no sky130A*" tclsh [file join $::etrix_root analysis handover.tcl]} msg]
    set ::env(PDK_ROOT) $save
    if {$r} { error $msg }
    return $msg
}

# ---- every device size in the cell netlists is the hand analysis's --------
# A device's size in cells/*/*.spice (W, L, w, l, nf, m, area, perim) must
# be a parameter that the hand analysis writes (build/params.tcl), or an
# expression of them: a literal there would let a netlist drift from the
# analysis with every LVS passing (the layout follows the netlist).  The
# only literals are sizes the analysis does not set, each with its reason:
set fixed_sizes {
    {det_rc Xmng nf 1}     "det_rc_hi's gate driver nfet: one finger (it only pulls the bypass gate down)"
    {det_rc Xmpa nf 1}     "det_rc_lo's buffer pfet: one finger"
    {det_rc Xmna nf 1}     "det_rc_lo's buffer nfet: one finger"
    {dstring Rshort w 2}   "the k = 0 string: a metal1 short (res_generic_m1), no device to size"
    {dstring Rshort l 0.5} "the k = 0 string: a metal1 short (res_generic_m1), no device to size"
}
# {cell device field value} of every literal size, from the netlist text
proc netlist_literal_sizes {root} {
    set p [load_params]
    set bad {}
    foreach f [lsort [glob -directory $root cells/*/*.spice]] {
        set cell [file tail [file dirname $f]]
        foreach line [split [slurp $f] \n] {
            if {![regexp {^([XRCMD]\S*)\s} $line -> dev]} continue
            foreach {- fld val} [regexp -all -inline {\s(W|L|w|l|nf|m|area|perim)=(\S+)} $line] {
                if {[regexp {^\{(\w+)\}$} $val -> n]} {
                    if {![dict exists $p $n]} { lappend bad [list $cell $dev $fld $val "the hand analysis writes no $n"] }
                    continue
                }
                if {[string is double -strict $val]} { lappend bad [list $cell $dev $fld $val literal] }
            }
        }
    }
    return $bad
}
test netlist_sizes_are_the_hand_analysis_parameters {
    set bad {}
    set seen {}
    foreach b [netlist_literal_sizes $::etrix_root] {
        lassign $b cell dev fld val why
        if {$why eq "literal" && [dict exists $::fixed_sizes [list $cell $dev $fld $val]]} { lappend seen [list $cell $dev $fld $val]; continue }
        lappend bad "$cell $dev $fld=$val ($why)"
    }
    # a fixed size no netlist holds any more is a stale exception
    foreach k [dict keys $::fixed_sizes] { if {$k ni $seen} { lappend bad "fixed size {$k} is in no netlist (stale exception)" } }
    if {[llength $bad]} { error "device sizes not from the hand analysis: [join $bad {; }]" }
    return "every W/L/nf/m/area/perim in cells/*/*.spice is a parameter of build/params.tcl, but [expr {[llength $::fixed_sizes]/2}] fixed sizes with their reasons"
}
# the check bites: det_rc_lo's inverter pfet with a literal W of 20 and the
# bypass with 400 (the analysis sets w_pinv and w_byp_lo), in a scratch
# copy, each alone
test netlist_size_check_catches_a_literal {
    set got {}
    foreach {dev from to} {Xmp {W={w_pinv}} W=20 Xmbyp {W={w_byp_lo}} W=400} {
        set d [file join $::build scratch literal_$dev]
        file delete -force $d
        file mkdir [file join $d cells det_rc]
        set t [slurp [file join $::etrix_root cells det_rc det_rc.spice]]
        # det_rc_lo's line of the device (the second subckt's)
        set lines [split $t \n]
        set idx [lsearch -all -regexp $lines "^$dev .*[string map {\{ \\\{ \} \\\}} $from]"]
        if {![llength $idx]} { error "no $dev line with $from in cells/det_rc/det_rc.spice" }
        set i [lindex $idx end]
        lset lines $i [string map [list $from $to] [lindex $lines $i]]
        spit [file join $d cells det_rc det_rc.spice] [join $lines \n]
        set hit [lsearch -inline -all -index 1 [netlist_literal_sizes $d] $dev]
        if {![llength $hit]} { error "$dev $to passed the size check" }
        lappend got "$dev $to: [lindex $hit 0]"
    }
    return [join $got {; }]
}
