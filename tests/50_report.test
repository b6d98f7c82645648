# tests/50_report.test -- the report is generated from the results and the
# sign-off (after tests 30 and 40 have produced them), with the client's
# figure beside ours, and every spec row present.
set tcl [info nameofexecutable]
# The reference papers: found through ../shared/reference/INDEX.md by their
# 'cite as' name and cited by that name and their own table or figure
# labels; a file name of a paper appears nowhere in the report.  The check
# returns the reason it fails ("" when the report cites both papers).
proc ref_check {md} {
    if {[regexp -line {^REFERENCE MISSING: .*$} $md m]} { return $m }
    if {![string match "*The DDSCR paper, Tab. 1*| DUT3 |*" $md]} { return "the DDSCR paper's Tab. 1 is not printed beside the TLP results" }
    if {![string match "*The STSCR paper (0.25 um CMOS), holding voltages*> *V*" $md]} { return "the STSCR paper's holding voltages are not quoted" }
    set idx [file join $::etrix_root .. shared reference INDEX.md]
    set files [lmap l [split [slurp $idx] \n] {expr {[regexp {^\|[^|]*\|\s*(\S+\.txt)\s*\|} $l -> f] ? $f : [continue]}}]
    foreach f $files { if {[string first $f $md] >= 0} { return "the report names a paper by its file name $f" } }
    if {[regexp {[0-9]{3}_[0-9a-f]{16}} $md m]} { return "the report names a paper by a numbered file name: $m" }
    return ""
}
test report_generated_from_results {
    lassign [run $tcl [file join $::etrix_root harness report.tcl]] rc out
    set md [slurp [file join $::build report.md]]
    foreach id {hold_v125 pad_v_pulse settle pwrup_i glitch_latch leak_27 leak_125 area} {
        if {![string match "*| $id |*" $md]} { error "report lacks row $id" }
    }
    if {![string match "*> 1.98 V*" $md]} { error "client figure not printed" }
    if {![string match "*| area | clamp_pad |*PASS*" $md]} { error "area row of clamp_pad not PASS from the layout" }
    if {![string match "*## Post-layout (R+C extraction*| pad_v_pulse | clamp_pad |*" $md]} { error "no post-layout table beside pre-layout" }
    set r [ref_check $md]
    if {$r ne ""} { error $r }
    return [string trim $out]
}
# A missing index row or paper is one clear line in the report and fails
# the check above: the tree is copied so that its own ../shared/reference
# is a damaged copy of the real one (one row removed; then one paper removed).
test report_missing_reference_is_one_clear_line_and_fails {
    set ref [file normalize [file join $::etrix_root .. shared reference]]
    set res {}
    foreach {case cite} {row "the DDSCR paper" paper "the STSCR paper"} {
        set top [file join $::build scratch refcase_$case]
        file delete -force $top
        file mkdir [file join $top shared]
        file copy $ref [file join $top shared reference]
        set d [file join $top main]
        file mkdir $d
        foreach f {analysis cells spec harness benches Makefile} { file copy [file join $::etrix_root $f] $d }
        file mkdir [file join $d build]
        foreach f {params.tcl results.tsv signoff.tsv} { if {[file exists [file join $::build $f]]} { file copy [file join $::build $f] [file join $d build $f] } }
        set idx [file join $top shared reference INDEX.md]
        if {$case eq "row"} {
            set t [slurp $idx]
            if {![regsub -line "^\\| $cite \\|.*\n" $t "" t]} { error "could not plant: no row '$cite' in INDEX.md" }
            spit $idx $t
            set want "REFERENCE MISSING: $cite: no row '$cite' in the index *"
        } else {
            set hit [lsearch -inline -regexp [split [slurp $idx] \n] "^\\| $cite \\|"]
            set fn [string trim [lindex [split $hit |] 2]]
            file delete [file join $top shared reference $fn]
            set want "REFERENCE MISSING: $cite: the index names a paper that is not in *"
        }
        lassign [run [info nameofexecutable] [file join $d harness report.tcl]] rc out
        set md [slurp [file join $d build report.md]]
        set lines [regexp -all -inline -line {^REFERENCE MISSING: .*$} $md]
        if {[llength $lines] != 1 || ![string match $want [lindex $lines 0]]} { error "$case removed: wanted one line '$want', report has: $lines" }
        if {[ref_check $md] eq ""} { error "$case removed: the report check passes" }
        lappend res "$case of $cite removed: [lindex $lines 0]"
    }
    return [join $res "; "]
}
# The README's tables are generated (harness/readme.tcl) from spec/spec.tcl
# and the committed record: the README in the tree is exactly what they
# give, and one figure edited by hand in it is caught.
test readme_tables_are_generated_not_typed {
    lassign [run $tcl [file join $::etrix_root harness readme.tcl] -check] rc out
    if {$rc} { error [string trim $out] }
    set d [scratch_tree readme]
    foreach f {README.md reports} { if {[file exists [file join $::etrix_root $f]]} { file copy [file join $::etrix_root $f] $d } }
    set f [file join $d README.md]
    set t [slurp $f]
    if {![regsub {\| > 1\.98 V \|} $t {| > 1.90 V |} t]} { error "could not plant: no '> 1.98 V' cell in the tables" }
    spit $f $t
    lassign [run $tcl [file join $d harness readme.tcl] -check] rc2 out2
    if {$rc2 != 1 || ![string match "*differ*" $out2]} { error "a hand-edited limit in the README passed the check" }
    return "[string trim $out]; a limit edited to 1.90 V: caught"
}

# worst_of (harness/lib.tcl), which every worst value of the report, the
# README's tables (the clamp variants' among them) and the record's CI
# coverage reads: on unequal rows in both orders, for each sense of a row
test worst_of_picks_the_worst_in_both_orders {
    set a {clamp_pad_k1 hold_v125 ss 125 - 2.10 V 1.98 STUDY PS "" open}
    set b {clamp_pad_k1 hold_v125 ff -40 - 2.30 V 1.98 STUDY PS "" min}
    set got {}
    foreach {op want} {> 2.10 < 2.30 none 2.30} {
        foreach order [list [list $a $b] [list $b $a]] {
            lassign [worst_of $order $op] wv wc
            if {$wv != $want} { error "op $op, rows in order [lmap r $order {lindex $r 5}]: worst $wv, want $want" }
        }
        lappend got "$op: $want"
    }
    # a row without a value is the worst of all, named
    lassign [worst_of [list $a [lreplace $b 5 5 -]] >] wv wc
    if {$wv ne "" || ![string match "*no value*" $wc]} { error "a row without a value: '$wv' '$wc'" }
    return "[join $got {; }]; a row without a value named"
}
# the variants' table (harness/specload.tcl variant_rows): per variant and
# row the worst value of each view and its status; a FAIL among study rows
# is a FAIL, study rows alone are STUDY, a view without rows NOT MEASURED
test variant_rows_status_and_worst {
    source [file join $::etrix_root harness specload.tcl]
    set spec [spec_load]
    set s1 {clamp_pwr_k0 hold_v125 ss 125 - 0.99 V 1.98 STUDY VV "" open}
    set s2 {clamp_pwr_k0 hold_v125 tt 125 - 1.05 V 1.98 STUDY VV "" open}
    set f1 {clamp_pwr_k0 hold_v125 ff 125 - - V 1.98 FAIL VV "no turn-off" open}
    set p1 {clamp_pwr_k3 leak_125 ss 125 1.8 1e-9 A 1e-7 PASS DC "" min}
    # {pre rows} {post rows} -> pre worst, pre status, post worst, post status
    foreach {pre post want} [list \
        [list $s1 $s2] {} {{0.99 V} STUDY - {NOT MEASURED}} \
        [list $s2 $s1] {} {{0.99 V} STUDY - {NOT MEASURED}} \
        [list $s1 $f1] [list $s2] {{} FAIL {1.05 V} STUDY}] {
        set v [lsearch -inline -index 1 [lsearch -all -inline -index 0 [variant_rows $spec $pre $post] clamp_pwr_k0] hold_v125]
        if {$v eq ""} { error "no row for clamp_pwr_k0 hold_v125" }
        lassign $v - - - pw ps qw qs
        lassign $want w1 st1 w2 st2
        if {![string match "$st1*" $ps]} { error "pre status '$ps', want $st1" }
        if {![string match "$w1*" $pw]} { error "pre worst '$pw', want $w1" }
        if {![string match "$st2*" $qs]} { error "post status '$qs', want $st2" }
        if {![string match "$w2*" $qw]} { error "post worst '$qw', want $w2" }
    }
    # every spec row of the clamp but area, for a variant seen in one view
    set n [llength [lsearch -all -index 0 [variant_rows $spec [list $p1] {}] clamp_pwr_k3]]
    set want [llength [lmap id [dict keys $spec] {expr {"clamp_pwr" in [dict get $spec $id blocks] && $id ne "area" ? $id : [continue]}}]]
    if {$n != $want} { error "clamp_pwr_k3: $n rows, the spec has $want for clamp_pwr" }
    return "study rows STUDY in both orders, a FAIL among them FAIL, a missing view NOT MEASURED; $n rows for a variant"
}
# a clamp variant without a read-back (area 'missing' in build/signoff.tsv)
# is an area FAIL in the report, named, never a crash of the report
test report_area_without_a_read_back_is_a_fail {
    set d [scratch_tree report_noarea]
    foreach f {results.tsv params.tcl substrate_hand.tsv} { if {[file readable [file join $::build $f]]} { file copy -force [file join $::build $f] [file join $d build $f] } }
    set so [split [string trim [slurp [file join $::build signoff.tsv]]] \n]
    set so [lmap l $so {expr {[string match "clamp_pad\tarea_k0\t*" $l] ? "clamp_pad\tarea_k0\tmissing\tfail\tvariant k=0 (clamp_pad_k0) has no read-back" : $l}}]
    spit [file join $d build signoff.tsv] "[join $so \n]\n"
    lassign [run $::tcl [file join $d harness report.tcl]] rc out
    set f [file join $d build report.md]
    if {![file readable $f]} { error "no report written: [string range $out end-300 end]" }
    if {![regexp -line {^\| area \| clamp_pad \|.*no area: variant k=0 \(clamp_pad_k0\) has no read-back.*FAIL} [slurp $f]]} { error "the missing area is not an area FAIL of clamp_pad" }
    return "clamp_pad area: FAIL, 'no area' named (report rc $rc)"
}
# A committed record reads the same from any clone: no absolute path into a
# build folder in reports/ or the README (harness/record.tcl writes the
# tree's own paths relative to it).  The scan's own cases first: an
# absolute path flagged, the same path relative not.
proc abs_build_paths {text} { regexp -all -inline -line {(?:^|[\s("'=])/(?:[^\s/]+/)+build/\S*} $text }
test committed_record_holds_no_absolute_path {
    if {![llength [abs_build_paths "note (see /srv/x/clone/build/bench_post/a/ngspice.log)"]]} { error "the scan missed an absolute build path" }
    if {[llength [abs_build_paths "note (see build/bench_post/a/ngspice.log)"]]} { error "the scan flagged a relative build path" }
    set files [concat [glob -directory [file join $::etrix_root reports] *] [list [file join $::etrix_root README.md]]]
    set bad {}
    foreach f $files {
        foreach m [abs_build_paths [slurp $f]] { lappend bad "[file tail $f]: [string trim $m]" }
    }
    if {[llength $bad]} { error "[llength $bad] absolute path(s) in the committed record: [join [lrange $bad 0 2] { | }]" }
    return "[llength $files] record files, no absolute build path"
}
