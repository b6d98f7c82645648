# tests/10_spec.test -- the specification table is complete and well-formed.
source [file join $::etrix_root spec spec.tcl]
test spec_has_all_client_rows {
    set want {hold_v125 pad_v_pulse settle pwrup_i glitch_latch leak_27 leak_125 area}
    foreach r $want { if {![dict exists $spec $r]} { error "row $r missing" } }
    return "[llength $want] client rows"
}
test spec_rows_complete {
    dict for {id row} $spec {
        foreach f {client op limit target unit blocks cond revision} {
            if {![dict exists $row $f] || [string trim [dict get $row $f]] eq ""} { error "row $id has no $f" }
        }
        if {[dict get $row op] ni {< > none}} { error "row $id: bad op" }
        if {![string is double -strict [dict get $row limit]]} { error "row $id: limit not a number" }
    }
}
test spec_limits_not_looser_than_client {
    # our limit must be at least as strict as the client's figure
    foreach {id client} {hold_v125 1.98 pad_v_pulse 4.0 settle 20e-9 pwrup_i 10e-9 leak_27 1e-9 leak_125 100e-9 area 0.02} {
        set l [dict get $spec $id limit]
        switch [dict get $spec $id op] {
            > { if {$l < $client} { error "$id looser than client" } }
            < { if {$l > $client} { error "$id looser than client" } }
        }
    }
}
test spec_checker_rejects_row_without_limit {
    set d [scratch_tree nolimit]
    set f [file join $d spec spec.tcl]
    set t [slurp $f]
    regsub {op > limit 1.98 target} $t {op > target} t
    spit $f $t
    expect_fail "*hold_v125*no limit*" tclsh [file join $d harness specload.tcl]
}
