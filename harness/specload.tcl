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
# The clamp variants' table (the report and the README): for each variant
# block <clamp>_k<k> in the rows of either view and each spec row of its
# clamp but area, {block row limit pre-worst pre-status post-worst
# post-status}; a status is PASS (n), FAIL (failed/n), STUDY (n) (a study row
# below the design k, spec/spec.tcl study_rows) or NOT MEASURED.
proc variant_rows {spec pre post} {
    set out {}
    set vb [lsort -unique [lmap r [concat $pre $post] {expr {[regexp {^clamp_(pad|pwr)_k[0-3]$} [lindex $r 0]] ? [lindex $r 0] : [continue]}}]]
    foreach b $vb {
        set base [regsub {_k[0-3]$} $b {}]
        dict for {id row} $spec {
            if {$base ni [dict get $row blocks] || $id eq "area"} continue
            set unit [dict get $row unit]; set op [dict get $row op]
            set line [list $b $id "[expr {$op eq "none" ? "=" : $op}] [show [dict get $row limit] $unit]"]
            foreach rr [list $pre $post] {
                set sel [lmap r $rr {expr {[lindex $r 0] eq $b && [lindex $r 1] eq $id ? $r : [continue]}}]
                if {![llength $sel]} { lappend line "-" "NOT MEASURED"; continue }
                lassign [worst_of $sel $op] wv wc
                set nf [llength [lsearch -all -index 8 $sel FAIL]]
                set ns [llength [lsearch -all -index 8 $sel STUDY]]
                lappend line "[show $wv $unit] ($wc)" [expr {$nf ? "FAIL ($nf/[llength $sel])" : $ns ? "STUDY ([llength $sel])" : "PASS ([llength $sel])"}]
            }
            lappend out $line
        }
    }
    return $out
}
if {[info script] eq $::argv0} { spec_load; puts "spec: ok" }
