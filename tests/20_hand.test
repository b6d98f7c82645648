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
