# harness/specload.tcl -- load spec/spec.tcl and validate every row; used by
# the benches and the report, and runnable alone as a check.
source [file join [file dirname [info script]] lib.tcl]
proc spec_load {} {
    set f [file join $::etrix_root spec spec.tcl]
    if {[catch {source $f} err]} { die "spec/spec.tcl: $err" }
    foreach id [dict keys $spec] {
        foreach fld {client op limit unit cond revision} {
            if {![dict exists $spec $id $fld]} { die "spec row $id has no $fld" }
        }
        if {![string is double -strict [dict get $spec $id limit]]} { die "spec row $id: limit '[dict get $spec $id limit]' is not a number" }
    }
    return $spec
}
if {[info script] eq $::argv0} { spec_load; puts "spec: ok" }
