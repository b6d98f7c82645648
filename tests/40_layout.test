# tests/40_layout.test -- layout sign-off of every finished cell, and
# proof that each check bites (planted faults on scratch copies only).
set so [file join $::etrix_root harness signoff.tcl]

# A scratch tree with the design parameters copied in (signoff reads
# build/params.tcl; scratch_tree gives an empty build/).
proc layout_scratch {name} {
    set d [scratch_tree layout_$name]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    return $d
}
proc tsv_rows {file} {
    set rows {}
    foreach line [lrange [split [string trimright [slurp $file] \n] \n] 1 end] { lappend rows [split $line \t] }
    return $rows
}

# The kit's Magic cells as they were before the sign-off of this run
# started (kit_mag_snapshot, harness/runtests.tcl, taken before the
# sign-off of every cell starts in the background): no step may write them
# back (harness/magic/draw.tcl, savetop).
if {![info exists ::kit_before]} { error "no snapshot of the kit's cells from before the sign-off (harness/runtests.tcl)" }

# (a) the real sign-off: every cell that has a layout script and every
# clamp variant, all checks.  A failing check must be one declared in
# spec/unmet_declared.tcl (the unmet list carries it); any other fails here.
test layout_signoff_all_cells_clean_but_the_declared {
    lassign [run tclsh $so all] rc out
    set rows [tsv_rows [file join $::build signoff.tsv]]
    set decl [lmap d [declared_fails] {expr {[lindex $d 0] eq "signoff" ? [lrange $d 1 2] : [continue]}}]
    set bad {}; set held {}
    foreach r $rows {
        if {[lindex $r 3] eq "pass"} continue
        if {[list [lindex $r 0] [lindex $r 1]] in $decl} { lappend held "[lindex $r 0] [lindex $r 1]" } else { lappend bad "[lindex $r 0] [lindex $r 1]=[lindex $r 2]: [lindex $r 4]" }
    }
    if {[llength $bad]} { error "[llength $bad] undeclared failing check(s): [join [lrange $bad 0 2] { | }]" }
    set cells [lsort -unique [lmap r $rows {lindex $r 0}]]
    foreach c $cells {
        set cr [lsearch -all -inline -index 0 $rows $c]
        foreach chk {magic_drc readback klayout_drc klayout_lydrc own_dnwell.4 own_capm.10 own_licon.1 own_licon.2bcd own_licon.4 own_licon.7 own_licon.9 own_licon.12 own_npsd.9 own_urpm.1bf own_urpm.1gk own_urpm.3 own_urpm.4 own_urpm.5 own_urpm.6 own_urpm.7 own_urpm.8 own_urpm.9 own_m1.3ab own_m2.3ab own_m3.3cd own_m4.5ab own_x.25 own_kit.cells lvs} {
            if {[lsearch -index 1 $cr $chk] < 0} { error "$c: no $chk" }
        }
    }
    foreach c {clamp_pad clamp_pwr} {
        for {set k 0} {$k <= 3} {incr k} {
            set v [expr {$k == [dict get [load_params] k] ? $c : "${c}_k$k"}]
            if {$v ni $cells} { error "variant k=$k ($v) not signed off" }
        }
        for {set k 0} {$k <= 3} {incr k} { if {[lsearch -index 1 [lsearch -all -inline -index 0 $rows $c] area_k$k] < 0} { error "$c: no area_k$k" } }
    }
    foreach c {scr_p scr_pv scr_n clamp_pad clamp_pwr} {
        set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows $c] guardring]
        if {[lindex $r 3] ne "pass"} { error "$c: guard ring check not passed" }
    }
    return "[llength $cells] cells and variants; [llength $held] failing checks, all declared (unmet list): [join [lsort -unique [lmap h $held {lindex $h 1}]] {, }]"
}

# (a'') which deck or own check codes each periphery rule of the layers the
# tile draws (harness/rule_coverage.tcl on this sign-off, read from the
# checks themselves): a few known codings are found, every applying rule that
# a check codes passes in every cell, and every applying rule that nothing
# codes is on the unmet list by name.  Planted: licon.9's own check taken out
# of a scratch copy; licon.9 is then coded by none and the unmet list names it.
fault own_check_removed "rule coverage and the unmet list"
test layout_rule_coverage_names_every_uncoded_rule {
    lassign [run tclsh [file join $::etrix_root harness rule_coverage.tcl]] rc out
    if {$rc} { error "rule_coverage.tcl failed: $out" }
    set f [file join $::build rule_coverage.tsv]
    set hdr [split [lindex [split [slurp $f] \n] 0] \t]
    set rows [tsv_rows $f]
    set by [dict create]
    foreach r $rows { dict set by [lindex $r 0] [lindex $r 4] }
    foreach {rule src} {licon.9 own licon.1b own licon.12 own rpm.3 own m1.1 mr difftap.3 magic x.25 own} {
        if {![dict exists $by $rule]} { error "rule $rule not in the table" }
        if {$src ni [split [dict get $by $rule] ,]} { error "$rule: coded by [dict get $by $rule], want $src among them" }
    }
    # a coded rule may fail in a cell only where a check that codes it fails
    # and is declared (spec/unmet_declared.tcl; the unmet list carries it)
    set decl [lmap d [declared_fails] {expr {[lindex $d 0] eq "signoff" ? [lrange $d 1 2] : [continue]}}]
    set fails {}; set uncoded {}; set held 0
    foreach r $rows {
        if {[lindex $r 3] ne "yes"} continue
        if {[lindex $r 4] eq "-"} { lappend uncoded [lindex $r 0]; continue }
        foreach c [lrange $hdr 5 end] v [lrange $r 5 end] {
            if {$v ne "fail"} continue
            set ok 0
            foreach chk [list own_[lindex $r 0] klayout_drc klayout_lydrc magic_drc] { if {[list $c $chk] in $decl} { set ok 1 } }
            if {$ok} { incr held } else { lappend fails "[lindex $r 0] in $c" }
        }
    }
    if {[llength $fails]} { error "[llength $fails] coded rule(s) fail with no declared failing check: [join [lrange $fails 0 4] {, }]" }
    lassign [run tclsh [file join $::etrix_root harness unmet.tcl]] - uout
    set miss [lmap u $uncoded {expr {[string first "drc.rule.[string map {" " ""} $u] " $uout] >= 0 ? [continue] : $u}}]
    if {[llength $miss]} { error "rule(s) coded by none but not on the unmet list: [join [lrange $miss 0 4] {, }]" }
    # planted: the own check of licon.9 taken out
    set d [layout_scratch rulecov]
    if {![file exists [file join $d docs]]} { file copy [file join $::etrix_root docs] $d }
    file copy -force [file join $::build signoff.tsv] [file join $d build signoff.tsv]
    file link -symbolic [file join $d build layout] [file join $::build layout]
    apply_patch $d own_licon9_removed
    lassign [run tclsh [file join $d harness rule_coverage.tcl]] rc out
    if {$rc} { error "rule_coverage.tcl failed on the scratch copy: $out" }
    lassign [run tclsh [file join $d harness unmet.tcl]] - uout2
    set l [lindex [regexp -inline -line {^\s*NOT BUILT\s+drc\.rule\.licon\.9\s.*$} $uout2] 0]
    if {$l eq ""} { error "licon.9's own check taken out, but the unmet list does not name licon.9" }
    caught own_check_removed [string trim [regsub -all {\s+} $l " "]]
    return "[llength $rows] rules, [llength [lmap r $rows {expr {[lindex $r 3] eq "yes" ? 1 : [continue]}}]] apply, [llength $uncoded] coded by none (all on the unmet list), $held declared failures; licon.9 without its own check: on the unmet list"
}

# The substrate extraction of tests/44_substrate.test needs only the
# read-back written just now: when that file runs too, it starts here and
# runs beside the tests below (the post-layout benches of 45_post.test
# then start in 44_substrate.test, once the network is in the netlists).
if {[lsearch -glob $::files *44_substrate.test] >= 0 && [file readable [file join $::build pex clamp_pad.spice]] && [file readable [file join $::build pex clamp_pwr.spice]]} {
    bg_start {*}[ci_substrate_cmd]
}

# (a') the SCR topology survives the GDS read-back: the extracted netlist
# (from the GDS, not the .mag) has the PNP collector on the trigger node
# (scr_p: ptrig; scr_n: pw, the local substrate under SUBCUT) and the NPN
# base on the same node, with both loop nodes their own nets.  The BJTs are
# the kit's fixed cells: each read-back instance of one is a subcircuit
# that holds the device, whose terminals are mapped through its ports.
# read-back netlist -> {model net ...} of every device of cell 'top', one
# level of subcircuits resolved
proc readback_devices {t top} {
    set sub [dict create]
    set cur ""
    foreach l [split $t \n] {
        set w [lmap x $l {expr {[string match *=* $x] ? [continue] : $x}}]
        if {[regexp {^\.subckt\s} $l]} {
            set cur [lindex $w 1]
            dict set sub $cur [list [lrange $w 2 end] {}]
        } elseif {[regexp {^\.ends} $l]} {
            set cur ""
        } elseif {$cur ne "" && [string match X* $l]} {
            lassign [dict get $sub $cur] ports lines
            dict set sub $cur [list $ports [linsert $lines end $w]]
        }
    }
    if {![dict exists $sub $top]} { error "no .subckt $top in the read-back" }
    set devs {}
    foreach l [lindex [dict get $sub $top] 1] {
        set model [lindex $l end]
        set nets [lrange $l 1 end-1]
        if {![dict exists $sub $model]} { lappend devs [list $model {*}$nets]; continue }
        lassign [dict get $sub $model] ports inner
        if {[llength $ports] != [llength $nets]} { error "[lindex $l 0]: [llength $nets] nets for $model with ports $ports" }
        set map [dict create]
        foreach p $ports n $nets { dict set map $p $n }
        foreach d $inner {
            lappend devs [list [lindex $d end] {*}[lmap x [lrange $d 1 end-1] {expr {[dict exists $map $x] ? [dict get $map $x] : "$model/$x"}}]]
        }
    }
    return $devs
}
foreach {cell tn wn} {scr_p ptrig nw scr_pv ptrig nw scr_n pw ntrig} {
    test layout_${cell}_topology_from_gds [string map [list @C $cell @T $tn @W $wn] {
        set f [file join $::build layout @C readback @C.spice]
        if {![file readable $f]} { error "no read-back netlist for @C" }
        set devs [readback_devices [slurp $f] @C]
        set np [llength [lsearch -all -exact $devs {sky130_fd_pr__pnp_05v5_W3p40L3p40 @T @W an}]]
        set p [load_params]
        # the design's NPN (npn_dev: the kit's W1p00L2p00)
        set npn [dict get $p npn_dev]
        set nn [llength [lsearch -all -exact $devs [list $npn @W @T cat vss]]]
        if {$np != [dict get $p m_pnp]} { error "$np pnp (c=@T b=@W e=an) from the GDS, want [dict get $p m_pnp]" }
        if {$nn != [dict get $p m_npn]} { error "$nn $npn (c=@W b=@T e=cat s=vss) from the GDS, want [dict get $p m_npn]" }
        # and inside the kit's own fixed cells, as the generator placed them
        set t [slurp $f]
        foreach fc [list sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 [string map {__npn __rf_npn} $npn]] {
            if {![regexp "(?n)^X\\S+ \[^\\n\]* $fc\$" $t]} { error "no instance of the kit's fixed cell $fc in the read-back" }
        }
        return "$np pnp c=@T, $nn npn b=@T from the read-back, each in the kit's fixed cell"
    }]
}

# (a'') the sign-off leaves the kit as it found it: every .mag of the kit's
# primitives keeps its time and size through the full sign-off above
# the entries of two snapshots that differ (a file added or gone too)
proc kit_moved {before after} {
    set moved {}
    foreach a $before b $after { if {$a ne $b} { lappend moved "$a -> $b" } }
    return $moved
}
test layout_kit_snapshot_sees_one_file_moved_in_time_or_size {
    set s {{a.mag 100 10} {b.mag 200 20} {c.mag 300 30}}
    foreach {what t} {time {{a.mag 100 10} {b.mag 201 20} {c.mag 300 30}} size {{a.mag 100 10} {b.mag 200 21} {c.mag 300 30}} gone {{a.mag 100 10} {c.mag 300 30}}} {
        if {![llength [kit_moved $s $t]] || ![llength [kit_moved $t $s]]} { error "one file's $what changed, not seen" }
    }
    if {[llength [kit_moved $s $s]]} { error "an unchanged snapshot reported as moved" }
    return "one file's time, size or presence changed: seen both ways; unchanged: nothing"
}
test layout_signoff_writes_nothing_into_the_kit {
    set after [kit_mag_snapshot]
    set moved [kit_moved $::kit_before $after]
    if {[llength $moved]} { error "[llength $moved] kit cell(s) rewritten by the sign-off: [join [lrange $moved 0 2] { | }]" }
    return "[llength $after] .mag files of the kit's primitives unchanged (time and size) through the sign-off"
}
# A cell laid out again drops its earlier rows of build/signoff.tsv (a
# failed draw's 'layout error' row once stood beside the next clean run's
# rows), in one process and through the parallel workers' merge; the rows
# of cells not laid out again stay.
test layout_again_drops_the_cells_stale_rows {
    set got {}
    foreach {mode cells nj} {one dstring_k0 1 workers {dstring_k0 dstring_k1} 2} {
        set d [layout_scratch stale_rows_$mode]
        set t [file join $d build signoff.tsv]
        spit $t "cell\tcheck\tvalue\tstatus\tdetail\ndstring_k0\tlayout\terror\tfail\tstale\ndstring_k0\town_bogus\t3\tfail\tstale\nscr_p\tlvs\tmatch\tpass\tkept\n"
        lassign [run env NJOBS=$nj tclsh [file join $d harness signoff.tcl] layout -cells $cells] rc out
        if {$rc} { error "$mode: the layout of $cells failed: [lindex [regexp -inline -line {^FAIL.*$} $out] 0]" }
        set rows [tsv_rows $t]
        set k0 [lmap r $rows {expr {[lindex $r 0] eq "dstring_k0" ? [lindex $r 1] : [continue]}}]
        if {"layout" in $k0 || "own_bogus" in $k0} { error "$mode: stale rows of dstring_k0 survived its new layout: $k0" }
        if {"area_um2" ni $k0} { error "$mode: no new area_um2 row of dstring_k0: $k0" }
        if {[lsearch -exact $rows [list scr_p lvs match pass kept]] < 0} { error "$mode: the row of scr_p (not laid out) was lost" }
        lappend got "$mode: dstring_k0 now [join $k0 ,]; scr_p's row kept"
    }
    return [join $got "; "]
}
# The guard itself (savetop): a cell script that places the kit's fixed PNP,
# read from a scratch copy put first on Magic's search path
# (tests/cases/kit_write.tcl), must leave that copy unwritten; with the
# guard taken out (planted fault savetop_writes_kit) the copy is rewritten.
# Only the scratch copy is ever at stake.  Returns {rc output mtime gds}.
proc kit_write {root tag} {
    set base [file join $::build scratch kit_write_$tag]
    file delete -force $base
    set kit [file join $base kit]
    set out [file join $base out]
    file mkdir $kit $out
    set src [file join [pdk_root] sky130A libs.ref sky130_fd_pr mag sky130_fd_pr__rf_pnp_05v5_W3p40L3p40.mag]
    set cp [file join $kit [file tail $src]]
    file copy $src $cp
    file mtime $cp 946684800   ;# 2000-01-01: a write moves it
    set magicrc [file join [pdk_root] sky130A libs.tech magic sky130A.magicrc]
    # Magic has no count that bounds a call: the project's hang guard
    # (harness/lib.tcl, hang_s, far above a normal call) stops a hung one,
    # and that is a failure, never a pass
    lassign [run env ETRIX_ROOT=$root ETRIX_OUT=$out ETRIX_KIT=$kit timeout $::hang_s magic -dnull -noconsole -rcfile $magicrc [file join $::etrix_root tests cases kit_write.tcl]] rc o
    if {$rc == 124} { error "hang: magic gave no answer within the hang guard of $::hang_s s" }
    if {![string match "*read from path $kit*" $o]} { error "the kit's PNP cell was not read from the scratch copy $kit: [string range $o end-300 end]" }
    list $rc $o [file mtime $cp] [file exists [file join $out kit_write.gds]]
}
test layout_draw_never_writes_a_kit_cell_back {
    lassign [kit_write $::etrix_root product] rc o mt gds
    if {$mt != 946684800} { error "the scratch copy of the kit's PNP cell was rewritten by savetop" }
    if {!$gds} { error "the cell script wrote no GDS (rc $rc): [string range $o end-300 end]" }
    if {![string match "*read_only and cannot be written*" $o]} { error "Magic did not refuse to write the kit cell back: [string range $o end-300 end]" }
    return "the kit's fixed PNP cell read from a scratch copy, left unwritten (read-only in savetop), the GDS written"
}
fault savetop_writes_kit "layout_draw_never_writes_a_kit_cell_back (savetop's guard)"
test layout_fault_savetop_without_its_guard_writes_the_kit_cell_back {
    set d [layout_scratch savetop_writes_kit]
    apply_patch $d savetop_writes_kit
    lassign [kit_write $d fault] rc o mt gds
    if {$mt == 946684800} { error "not caught: with the guard taken out the scratch copy was not rewritten" }
    caught savetop_writes_kit "the scratch copy of sky130_fd_pr__rf_pnp_05v5_W3p40L3p40.mag rewritten at [clock format $mt -format {%Y-%m-%d %H:%M:%S} -gmt 1]"
}

# (b) planted faults.  Each fault is a patch, tests/cases/faults/<name>.patch,
# applied to its own scratch copy of the tree: the product carries no trace
# of it.  The same check on an unpatched scratch copy must pass, so that the
# FAIL is the fault's and not the scratch copy's.
proc fault_scratch {name} {
    # once per run of this file: the prefetch below plants and runs it
    if {[dict exists $::made $name]} { return [dict get $::made $name] }
    set d [layout_scratch $name]
    apply_patch $d $name
    dict set ::made $name $d
    return $d
}
set ::made [dict create]
# The same command on an unpatched scratch copy, run once per cell and step
# and shared by every fault test that uses it: {rc output rows}.
set ::clean_runs [dict create]
proc clean_run {cell step} {
    set k [list $cell $step]
    if {![dict exists $::clean_runs $k]} {
        set d [clean_tree $cell $step]
        lassign [run tclsh [file join $d harness signoff.tcl] $step -cells $cell] rc out
        set f [file join $d build signoff.tsv]
        dict set ::clean_runs $k [list $rc $out [expr {[file readable $f] ? [tsv_rows $f] : {}}]]
    }
    dict get $::clean_runs $k
}
proc clean_tree {cell step} {
    set n clean_${cell}_$step
    if {![dict exists $::made $n]} { dict set ::made $n [layout_scratch $n] }
    dict get $::made $n
}
# The sign-offs of the planted faults and of their unpatched copies are
# independent: they run here, NJOBS at a time (prefetch, harness/
# runtests.tcl), and each test below judges its command's result.
set pf {}
foreach {cell step} {scr_p lvs scr_p drc scr_p ring scr_n ring scr_n drc det_rc_hi drc clamp_pad ring clamp_pad lvs clamp_pwr lvs det_rc_lo layout} {
    lappend pf [list tclsh [file join [clean_tree $cell $step] harness signoff.tcl] $step -cells $cell]
}
foreach {patch step cell} {
    open_trig lvs scr_p  short lvs scr_p  missize lvs scr_p  subcut_removed lvs scr_p  tap_space drc scr_p
    ring_side ring scr_p  nring_side ring scr_n  ring_gap ring scr_p
    tap_space_0p27 drc scr_p  tap_space_0p265 drc scr_p
    clamp_pad_ring_scr_pv ring clamp_pad  clamp_pad_ring_scr_n ring clamp_pad
    w_1pct lvs clamp_pad  clamp_pwr_pin lvs clamp_pwr  nowell_tech_not_loaded lvs scr_p
    byp_w_unknown_param layout det_rc_lo  kit_npn_tap_removed drc scr_n
    byp_ring_psdm_removed drc det_rc_hi  npn_base_tap_window drc scr_n
} {
    # a patch that does not apply is left to its test, which fails naming it
    if {[catch {fault_scratch $patch} d]} continue
    lappend pf [list tclsh [file join $d harness signoff.tcl] $step -cells $cell]
}
# the size cases (tests/cases/sizes/<case>.patch, on det_rc_lo's netlist):
# an expression drawn and held by LVS, a unit suffix and a garbled W refused
proc size_case {name} {
    if {[dict exists $::made size_$name]} { return [dict get $::made size_$name] }
    set d [layout_scratch size_$name]
    set p [file join $::etrix_root tests cases sizes $name.patch]
    if {![file readable $p]} { error "size case tests/cases/sizes/$name.patch missing" }
    lassign [run patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- -d $d -i $p] rc out
    if {$rc} { error "size case tests/cases/sizes/$name.patch does not apply: [join [split [string trim $out] \n] { | }]" }
    dict set ::made size_$name $d
    return $d
}
set ::size_cases {byp_w_expression lvs byp_w_unit_suffix layout byp_w_garbled layout}
foreach {c step} $::size_cases {
    if {[catch {size_case $c} d]} continue
    lappend pf [list tclsh [file join $d harness signoff.tcl] $step -cells det_rc_lo]
}
# the longest first (the clamps build every child again)
prefetch [lsort -command {apply {{a b} { expr {[string match *clamp* $b] - [string match *clamp* $a]} }}} $pf]
# The substrate extraction started above has run beside these: its result
# is kept for tests/44_substrate.test (run hands it to the first caller of
# the same line), and when it succeeded the post-layout benches of
# tests/45_post.test start now, beside the serial tests of 40-44, rather
# than in 44_substrate.test (which starts them itself when this did not).
if {[info exists ::bg([ci_substrate_cmd])]} {
    set ::prefetched([ci_substrate_cmd]) [bg_wait [ci_substrate_cmd]]
    if {[lindex $::prefetched([ci_substrate_cmd]) 0] == 0 && [lsearch -glob $::files *45_post.test] >= 0} { bg_start {*}[post_short_cmd] }
}
# every named check of cell passes on the unpatched copy
proc clean_passes {cell step checks} {
    lassign [clean_run $cell $step] rc out rows
    set cr [lsearch -all -inline -index 0 $rows $cell]
    set got {}
    foreach chk $checks {
        set r [lsearch -inline -index 1 $cr $chk]
        if {$r eq ""} { error "the unpatched scratch copy has no $cell $chk row ($step): [lindex [split [string trim $out] \n] end]" }
        if {[lindex $r 3] ne "pass"} { error "the unpatched scratch copy fails the same check, $cell $chk=[lindex $r 2]: [lindex $r 4]" }
        lappend got "$chk=[lindex $r 2]"
    }
    return "unpatched: $cell [join $got { }] pass"
}
# the detail of one check of cell on the unpatched copy
proc clean_detail {cell step chk} {
    lassign [clean_run $cell $step] rc out rows
    lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows $cell] $chk] 4
}
fault trigger_net_opened "LVS (netgen, scr_p)"
fault net_shorted "LVS (netgen, scr_p)"
fault device_missized "LVS property check (netgen, scr_p)"
fault trigger_node_subcut_removed "LVS (netgen, scr_p)"
fault p_tap_spacing_cut "DRC (Magic drc(full) and KLayout sky130A_mr)"
fault guard_ring_side_removed "own guard-ring check (scr_p)"
fault n_ring_side_removed "own n+ ring check (scr_n)"
# the fault counts as caught only if the command fails, its output matches
# the expected reason, and the check's own FAIL line is quoted
proc caught_fail {name pattern args} {
    lassign [run {*}$args] rc out
    if {$rc == 0} { error "not caught: the check passed with the fault planted" }
    if {![string match -nocase $pattern $out]} { error "failed, but not for the expected reason (wanted '$pattern'): [string range $out 0 300]" }
    set l [lindex [regexp -inline -line {^FAIL\s.*$} $out] 0]
    caught $name [string trim [regsub -all {\s+} $l " "]]
}
test layout_fault_open_trigger_fails_lvs {
    set ok [clean_passes scr_p lvs lvs]
    set d [fault_scratch open_trig]
    return "[caught_fail trigger_net_opened "*FAIL*scr_p*lvs*mismatch*" tclsh [file join $d harness signoff.tcl] lvs -cells scr_p]; $ok"
}
test layout_fault_short_fails_lvs {
    set ok [clean_passes scr_p lvs lvs]
    set d [fault_scratch short]
    return "[caught_fail net_shorted "*FAIL*scr_p*lvs*mismatch*" tclsh [file join $d harness signoff.tcl] lvs -cells scr_p]; $ok"
}
test layout_fault_missized_device_fails_lvs_property {
    set ok [clean_passes scr_p lvs lvs]
    set d [fault_scratch missize]
    return "[caught_fail device_missized "*FAIL*scr_p*lvs*property errors*" tclsh [file join $d harness signoff.tcl] lvs -cells scr_p]; $ok"
}
# The SUBCUT marker over the PNP region is what keeps the local substrate
# (the PNP collector, the trigger node) a net of its own: without it the p+
# grid is a substrate tap and LVS must find ptrig merged into vss.
test layout_fault_subcut_removed_fails_lvs {
    set ok [clean_passes scr_p lvs lvs]
    set d [fault_scratch subcut_removed]
    return "[caught_fail trigger_node_subcut_removed "*FAIL*scr_p*lvs*mismatch*pin mismatch*" tclsh [file join $d harness signoff.tcl] lvs -cells scr_p]; $ok"
}
test layout_fault_tap_spacing_fails_both_drc {
    set ok [clean_passes scr_p drc {magic_drc klayout_drc}]
    set d [fault_scratch tap_space]
    lassign [run tclsh [file join $d harness signoff.tcl] drc -cells scr_p] rc out
    if {$rc == 0} { error "drc passed with a tap 0.10 um from the ring" }
    if {![regexp {FAIL\s+scr_p\s+drc\s+magic_drc=[1-9][^\n]*diff/tap\.3} $out]} { error "magic drc did not report diff/tap.3: $out" }
    if {![regexp {FAIL\s+scr_p\s+drc\s+[^\n]*klayout_drc=[1-9][^\n]*difftap\.3} $out]} { error "klayout did not report difftap.3: $out" }
    return "[caught p_tap_spacing_cut [string trim [lindex [regexp -inline -line {^FAIL\s+scr_p\s+drc.*$} $out] 0]]]; $ok"
}
# A kit cell under the kit's name with other content: the GDS that savetop
# writes loses one tap piece of the kit's fixed NPN cell, which keeps its
# name (tests/cases/faults/kit_npn_tap_removed.patch).  scr_n's own_kit.cells
# must fail naming that cell and the tap layer, and say the PNP equal; the
# unpatched copy passes it, having compared both kit cells.
fault kit_npn_tap_piece_removed "own kit-cell check (own_kit.cells, scr_n)"
test layout_fault_kit_npn_tap_piece_removed_fails_kit_cells {
    set ok [clean_passes scr_n drc own_kit.cells]
    set det [clean_detail scr_n drc own_kit.cells]
    if {![string match "*: sky130_fd_pr__rf_npn_05v5_W1p00L2p00 x*, sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 x* equal to the kit's on every layer" $det]} { error "the unpatched scr_n's kit-cell check does not say it compared both kit cells: $det" }
    set d [fault_scratch kit_npn_tap_removed]
    set c [caught_fail kit_npn_tap_piece_removed "*FAIL*scr_n*drc*own_kit.cells=1*sky130_fd_pr__rf_npn_05v5_W1p00L2p00 x* differs from the kit's on 65/44 at *" tclsh [file join $d harness signoff.tcl] drc -cells scr_n]
    set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 [tsv_rows [file join $d build signoff.tsv]] scr_n] own_kit.cells]
    if {[lindex $r 3] ne "fail" || ![string match "*sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 x* equal to the kit's on every layer" [lindex $r 4]]} { error "scr_n's own_kit.cells row does not fail the NPN alone: $r" }
    return "$c; $ok ([lindex [split $det :] end])"
}
# Geometry that Magic's GDS read-back drops: sign-off's Magic DRC, LVS and
# ring check never see it, so the read-back comparison (harness/klayout/
# readback.py) and the own checks on the GDS itself must fail it.  (a) the
# psdm piece over the top side of det_rc_hi's bypass nfet guard ring taken
# out (tests/cases/faults/byp_ring_psdm_removed.patch): that tap lies under
# no implant (n/psd.9) and Magic drops it with its licons; (b) a 0.5 x 1.8
# um window of tap taken out of one NPN's base ring in scr_n, its five
# licons left on field oxide (npn_base_tap_window.patch): licon.4, and
# Magic drops the five cuts.  The unpatched copies pass both checks.
fault tap_without_implant "own n/psd.9 check and the read-back comparison (det_rc_hi)"
fault licons_on_field_oxide "own licon.4 check and the read-back comparison (scr_n)"
# the row of check chk of cell in a scratch copy's build/signoff.tsv
proc scratch_row {d cell chk} {
    lsearch -inline -index 1 [lsearch -all -inline -index 0 [tsv_rows [file join $d build signoff.tsv]] $cell] $chk
}
test layout_fault_tap_without_implant_fails_npsd9_and_readback {
    set ok [clean_passes det_rc_hi drc {readback own_npsd.9}]
    set d [fault_scratch byp_ring_psdm_removed]
    set c [caught_fail tap_without_implant "*FAIL*det_rc_hi*drc*readback=*own_npsd.9=1*tap 65/44: * um2 missing from the read-back*" tclsh [file join $d harness signoff.tcl] drc -cells det_rc_hi]
    set r [scratch_row $d det_rc_hi readback]
    if {[lindex $r 3] ne "fail" || ![regexp {tap 65/44: ([0-9.]+) um2 missing} [lindex $r 4] -> mt] || $mt < 4.0} { error "det_rc_hi's readback row does not name the bypass ring's tap missing (> 4 um2): $r" }
    set n [scratch_row $d det_rc_hi own_npsd.9]
    if {[lindex $n 3] ne "fail"} { error "det_rc_hi's own_npsd.9 row does not fail: $n" }
    return "$c; tap missing from Magic's read-back $mt um2, magic_drc=[lindex [scratch_row $d det_rc_hi magic_drc] 2]; $ok"
}
test layout_fault_licons_on_field_oxide_fail_licon4_and_readback {
    set ok [clean_passes scr_n drc {readback own_licon.4}]
    set d [fault_scratch npn_base_tap_window]
    set c [caught_fail licons_on_field_oxide "*FAIL*scr_n*drc*readback=1*own_licon.4=5*licon 66/44: 0.1445 um2 missing from the read-back*" tclsh [file join $d harness signoff.tcl] drc -cells scr_n]
    return "$c; five 0.17 um licons = 0.1445 um2, magic_drc=[lindex [scratch_row $d scr_n magic_drc] 2]; $ok"
}
test layout_fault_ring_side_fails_guardring {
    set ok [clean_passes scr_p ring guardring]
    set d [fault_scratch ring_side]
    return "[caught_fail guard_ring_side_removed "*FAIL*scr_p*guardring*open*not closed*" tclsh [file join $d harness signoff.tcl] ring -cells scr_p]; $ok"
}
test layout_fault_nring_side_fails_nring {
    set ok [clean_passes scr_n ring {guardring nring}]
    set d [fault_scratch nring_side]
    return "[caught_fail n_ring_side_removed "*FAIL*scr_n*nring=open*n+ ring not closed*" tclsh [file join $d harness signoff.tcl] ring -cells scr_n]; $ok"
}
# The read-back extraction must read the tech copy without well
# capacitance (nowell_tech in harness/lib.tcl): with the kit's own tech
# Magic writes the n-wells' and deep n-wells' area capacitance again, on
# junctions the device cards already model.  With the copy's load taken
# out of the extraction's magicrc the sign-off must refuse the extraction.
fault tech_copy_not_loaded "the extraction's tech check (harness/signoff.tcl magic_extract, scr_p)"
test layout_fault_extraction_with_the_kits_own_tech_is_refused {
    set ok [clean_passes scr_p lvs lvs]
    set d [fault_scratch nowell_tech_not_loaded]
    return "[caught_fail tech_copy_not_loaded "*FAIL*scr_p*did not load the tech copy without well capacitance*" tclsh [file join $d harness signoff.tcl] lvs -cells scr_p]; $ok"
}
fault guard_ring_gap_one_grid_step "own guard-ring check (scr_p)"
test layout_fault_ring_gap_of_one_grid_step_fails_guardring {
    # a slit of 5 nm through the ring's tap: the exact ring check sees it
    set ok [clean_passes scr_p ring guardring]
    set d [fault_scratch ring_gap]
    return "[caught_fail guard_ring_gap_one_grid_step "*FAIL*scr_p*guardring=open*not closed*" tclsh [file join $d harness signoff.tcl] ring -cells scr_p]; $ok"
}
# each deck that checks the diff/tap spacing (0.27 um) passes it at the rule
# and fails it one 5 nm step below; the unpatched copy has no such item
test layout_drc_spacing_bites_one_grid_step_below_the_rule {
    # which deck names the diff/tap spacing rule in a drc verdict line
    set decks {{l} {list [regexp {magic_drc: [^;]*diff/tap\.3} $l] [regexp {klayout_drc: [^;]*difftap\.3} $l] [regexp {klayout_lydrc: rules: [^;]*difftap\.3} $l]}}
    set l [lindex [regexp -inline -line {^\S+\s+scr_p\s+drc\s.*$} [lindex [clean_run scr_p drc] 1]] 0]
    if {$l eq "" || [apply $decks $l] ne {0 0 0}} { error "the unpatched scratch copy has no drc line or a diff/tap spacing item (magic, mr, lydrc: [expr {$l eq "" ? "-" : [apply $decks $l]}]): $l" }
    set res {}
    foreach {sp patch} {0.27 tap_space_0p27 0.265 tap_space_0p265} {
        set d [fault_scratch $patch]
        lassign [run tclsh [file join $d harness signoff.tcl] drc -cells scr_p] rc out
        set l [lindex [regexp -inline -line {^\S+\s+scr_p\s+drc\s.*$} $out] 0]
        if {$l eq ""} { error "no scr_p drc verdict with a tap $sp um from the ring: [string range $out 0 300]" }
        set hits [apply $decks $l]
        if {$sp == 0.27 && $hits ne {0 0 0}} { error "a tap 0.27 um from the ring is flagged (magic, mr, lydrc: $hits): $l" }
        if {$sp == 0.265 && $hits ne {1 1 1}} { error "a tap 0.265 um from the ring is not flagged by every deck (magic, mr, lydrc: $hits): $l" }
        lappend res "$sp um: $hits"
    }
    return "spacing flagged by Magic, sky130A_mr, sky130A.lydrc at [join $res {; }]; unpatched: 0 0 0"
}
# one of clamp_pad's two guard rings open, the other closed: the check names
# the SCR whose ring is open (and the unpatched clamp says closed for both)
# (clamp_pad's PS SCR is the cell scr_pv, its instance Xscr_p)
fault clamp_pad_scr_pv_ring_opened "own guard-ring check (clamp_pad), naming scr_pv"
fault clamp_pad_scr_n_ring_opened "own guard-ring check (clamp_pad), naming scr_n"
foreach {scr inst other oinst} {scr_pv Xscr_p scr_n Xscr_n scr_n Xscr_n scr_pv Xscr_p} {
    test layout_fault_clamp_pad_${scr}_ring_open_names_$scr [string map [list @S $scr @I $inst @O $other @J $oinst] {
        set ok [clean_passes clamp_pad ring guardring]
        set det [clean_detail clamp_pad ring guardring]
        if {![string match "*closed around scr_n (instance Xscr_n), scr_pv (instance Xscr_p)*" $det]} { error "the unpatched clamp_pad's ring check does not say closed for both SCRs: $det" }
        set d [fault_scratch clamp_pad_ring_@S]
        return "[caught_fail clamp_pad_@S_ring_opened "*FAIL*clamp_pad*guardring=open*outside the p+ ring of @S (instance @I) at*p+ ring not closed around @S (instance @I), closed around @O (instance @J)*" tclsh [file join $d harness signoff.tcl] ring -cells clamp_pad]; $ok"
    }]
}
# LVS reads every level: a 1 % W change inside a child cell, a renamed pin
# and an extra device each fail it, for the reason they are
fault child_device_w_1pct "LVS property check at every level (netgen, clamp_pad)"
test layout_lvs_fails_a_1pct_w_change_in_a_child_cell {
    set ok [clean_passes clamp_pad lvs lvs]
    set d [fault_scratch w_1pct]
    return "[caught_fail child_device_w_1pct "*FAIL*clamp_pad*lvs*property errors in det_rc_hi*" tclsh [file join $d harness signoff.tcl] lvs -cells clamp_pad]; $ok"
}
# one pin of the layout on the wrong net: clamp_pwr's ptrig label on the cat
# bus fails LVS naming ptrig, and every other pin still matches (netgen's
# JSON report of the top cell)
fault clamp_pwr_pin_on_wrong_net "LVS pin matching (netgen, clamp_pwr), naming the pin"
test layout_lvs_fails_a_pin_on_the_wrong_net_naming_it {
    set ok [clean_passes clamp_pwr lvs lvs]
    set d [fault_scratch clamp_pwr_pin]
    lassign [run tclsh [file join $d harness signoff.tcl] lvs -cells clamp_pwr] rc out
    set l [string trim [lindex [regexp -inline -line {^FAIL\s+clamp_pwr\s+lvs.*$} $out] 0]]
    if {$rc == 0 || $l eq ""} { error "not caught: clamp_pwr LVS passed with ptrig's label on the cat bus: [string range $out 0 300]" }
    if {![string match "*pin*ptrig*" $l]} { error "failed, but the reason does not name the pin ptrig: $l" }
    package require json
    set pins {}
    foreach c [json::json2dict [slurp [file join $d build layout clamp_pwr lvs lvs.json]]] {
        if {[dict exists $c name] && [lindex [dict get $c name] 0] eq "clamp_pwr" && [dict exists $c pins]} { set pins [dict get $c pins] }
    }
    if {$pins eq ""} { error "netgen's JSON report has no pins of clamp_pwr" }
    lassign $pins lay sch
    set lost [lmap p $sch {expr {$p in $lay ? [continue] : $p}}]
    if {$lost ne "ptrig"} { error "schematic pins without a layout match: {$lost}, want only ptrig (layout {$lay}, schematic {$sch})" }
    return "[caught clamp_pwr_pin_on_wrong_net [regsub -all {\s+} $l " "]]; every other pin matched ([join [lmap p $sch {expr {$p eq "ptrig" ? [continue] : $p}}] {, }]); $ok"
}
test layout_lvs_fails_a_renamed_pin {
    set ok [clean_passes scr_p lvs lvs]
    set d [layout_scratch pin_renamed]
    set f [file join $d cells scr_p scr_p.spice]
    set t [slurp $f]
    if {![regsub -all {\mptrig\M} $t ptrg t]} { error "could not plant" }
    spit $f $t
    lassign [run tclsh [file join $d harness signoff.tcl] lvs -cells scr_p] rc out
    set l [lindex [regexp -inline -line {^FAIL\s+scr_p\s+lvs.*$} $out] 0]
    if {$rc == 0 || ![string match "*pin*" $l]} { error "a pin renamed ptrig -> ptrg in the netlist passed LVS or failed for another reason: $out" }
    return "$l; $ok"
}
test layout_lvs_fails_an_extra_device {
    set ok [clean_passes scr_p lvs lvs]
    set d [layout_scratch extra_dev]
    set f [file join $d cells scr_p scr_p.spice]
    set t [slurp $f]
    if {![regsub {(?n)^\.ends scr_p} $t "Xr_extra an cat vss sky130_fd_pr__res_xhigh_po_5p73 l=\{l_rshunt\}\n.ends scr_p" t]} { error "could not plant" }
    spit $f $t
    lassign [run tclsh [file join $d harness signoff.tcl] lvs -cells scr_p] rc out
    set l [lindex [regexp -inline -line {^FAIL\s+scr_p\s+lvs.*$} $out] 0]
    if {$rc == 0 || ![regexp {device counts differ|unmatched devices|do not match} $l]} { error "an extra resistor in the netlist passed LVS or failed for another reason: $out" }
    return "$l; $ok"
}
# the area row bites 1e-6 mm^2 past the limit (the verdict the sign-off
# gives every variant)
test layout_area_verdict_bites_at_the_limit {
    source [file join $::etrix_root spec spec.tcl]
    set row [dict get $spec area]
    set lim [dict get $row limit]
    if {[spec_verdict $row [expr {$lim + 1e-6}]] ne "FAIL"} { error "a variant 1e-6 mm^2 over the limit passes" }
    if {[spec_verdict $row [expr {$lim - 1e-6}]] ne "PASS"} { error "a variant 1e-6 mm^2 under the limit fails" }
    return "[expr {$lim + 1e-6}] mm^2 FAIL, [expr {$lim - 1e-6}] mm^2 PASS"
}
# harness failures give one clear line and a non-zero exit
test layout_unreadable_netlist_is_rejected {
    set d [layout_scratch nonet]
    file delete [file join $d cells scr_p scr_p.spice]
    expect_fail "*cannot read*scr_p.spice*" tclsh [file join $d harness signoff.tcl] lvs -cells scr_p
}
test layout_hang_guard_is_reported_as_a_hang {
    # Magic has no iteration count: only the hang guard can stop it, and what
    # it stops is a hang with no figure (tests/cases/faults/hang.patch sets
    # the guard far below a normal call in the scratch copy, to see it act)
    set ok [clean_passes scr_p layout {area_um2 xchk_area}]
    set d [fault_scratch hang]
    return "[expect_fail "*layout*hang: magic gave no answer within the hang guard of 0.05 s*" tclsh [file join $d harness signoff.tcl] layout -cells scr_p]; $ok"
}

# ---- every size the layout draws is the netlist's, or it refuses ---------
# harness/magic/sizes.tcl evaluates each device line of a cell's netlist
# once; the layout scripts take W, L, nf, m, area, perim, l and w from it.
# Its verdicts, edge by edge, in plain tclsh over the build's parameters
# (params.tcl of make hand): a size must be above zero (0 refused, the grid
# step 0.005 drawn), a count whole (2.5 refused, 2 taken), no unit suffix
# (200u refused, 200 taken), no name outside braces or braces around an
# unknown name, nothing but numbers and + - * / ( ).
test size_eval_edges_each_side {
    namespace eval ::sz { source [file join $::etrix_root harness magic sizes.tcl] }
    set p [slurp [file join $::build params.tcl]]
    set got {}
    foreach {key text want} {
        w 0.005 0.005   w 0 "not above zero"   w '1-1' "not above zero"   w -2 "not above zero"
        nf 2 2   nf 2.5 "not a whole count"   nf '5/2' "not a whole count"   m '8/2' 4
        w 200 200.0   w 200u "unit suffix 'u'"   w 200meg "unit suffix 'meg'"   w 200x "carries 'x', not a number"
        w '2*{w_byp_lo}' @2*w_byp_lo   w '{w_byp_lo}/2' @w_byp_lo/2   w '7/2' 3.5
        w '2*{w_byp_lox}' "unknown parameter 'w_byp_lox'"   w '2*w_byp_lo' "names 'w_byp_lo', which is no parameter in braces"
        w 2..00 "does not evaluate"   w '(2' "does not evaluate"   w '2#0' "holds '#'"   w '' "is empty"
    } {
        if {[string match @* $want]} {
            set want [expr [string map [list w_byp_lo [dict get $p w_byp_lo]] [string range $want 1 end]]]
        }
        set bad [catch {::sz::size_eval "det_rc_lo Xmbyp" $key $text $p} v]
        if {[string is double -strict $want]} {
            if {$bad || abs($v - $want) > 1e-9} { error "$key=$text: wanted $want, got [expr {$bad ? "the error '$v'" : $v}]" }
        } else {
            if {!$bad} { error "$key=$text: taken as $v, wanted the error '$want'" }
            if {![string match "size: det_rc_lo Xmbyp: $key=* *$want*" $v] || [string first \n $v] >= 0} { error "$key=$text: the error '$v' is not one line naming the device and '$want'" }
        }
        lappend got "$key=$text"
    }
    return "[llength $got] values judged as written"
}
# Its inputs removed or garbled: no netlist file, no such .subckt, a device
# named twice, a key given twice, a line without nets each stop it
test size_netlist_input_removed_or_garbled_fails {
    namespace eval ::sz { source [file join $::etrix_root harness magic sizes.tcl] }
    set p [slurp [file join $::build params.tcl]]
    set d [file join $::build scratch sizes_input]
    file delete -force $d; file mkdir $d
    set f [file join $d n.spice]
    set got {}
    foreach {text top want} {
        - a "cannot read the netlist"
        ".subckt b x y\nX1 x y sky130_fd_pr__res_generic_m1 w=1 l=1\n.ends" a "holds no .subckt a"
        ".subckt a x y\nX1 x y sky130_fd_pr__res_generic_m1 w=1 l=1\nX1 x y sky130_fd_pr__res_generic_m1 w=1 l=1\n.ends" a "device X1 twice"
        ".subckt a x y\nX1 x y sky130_fd_pr__res_generic_m1 w=1 w=2 l=1\n.ends" a "w given twice"
        ".subckt a x y\nX1 m w=1\n.ends" a "no nets and model"
    } {
        file delete $f
        if {$text ne "-"} { spit $f [subst -nocommands -novariables $text] }
        if {![catch {::sz::netlist_devices $f $top $p} v]} { error "taken: [string range $text 0 60] gave $v" }
        if {![string match "*$want*" $v]} { error "the error '$v' does not say '$want'" }
        lappend got $want
    }
    # and the cell netlists as they stand evaluate whole
    foreach {u t} {det_rc det_rc_hi det_rc det_rc_lo dstring dstring_k0 dstring dstring_k3 scr_p scr_p scr_pv scr_pv scr_n scr_n clamp_pad clamp_pad clamp_pwr clamp_pwr} {
        ::sz::netlist_devices [file join $::etrix_root cells $u $u.spice] $t $p
    }
    return "[join $got {; }]; every cell's netlist evaluates"
}
# No layout script reads a size itself: no pattern on a W=, L=, nf=, m=,
# area=, perim=, l= or w= text outside harness/magic/sizes.tcl, and of
# build/params.tcl only what is no device size of a netlist line: rseg_max
# (det_rc's longest resistor segment), the pad diodes' stripe shapes
# (w_/l_/nstr_ of pd and blk, each checked against the netlist's area and
# perim) and area_pd / area_blk (which of the two a diode of that area is).
proc size_scan_line {rel l} {
    # (assemble.tcl reads the pad diodes' as w_$kind, l_$kind, nstr_$kind
    # and area_$kd, kind / kd being pd or blk)
    set allowed {rseg_max w_$kind l_$kind nstr_$kind area_$kd}
    set bad {}
    if {[regexp {^\s*#} $l]} { return {} }
    if {[regexp -nocase {regexp.*\m(w|l|nf|m|area|perim|mult)=} $l]} { lappend bad "$rel: reads a size with a pattern: [string trim $l]" }
    foreach {- v k} [regexp -all -inline {dict get \$(p|P|::p|params)\s+([A-Za-z_0-9]+(?:\$[A-Za-z_]+)?)} $l] {
        if {$k ni $allowed} { lappend bad "$rel: reads $k from build/params.tcl: [string trim $l]" }
    }
    foreach {- k} [regexp -all -inline {\[dict get \[etrix_params\]\s+([A-Za-z_0-9]+(?:\$[A-Za-z_]+)?)} $l] {
        if {$k ni $allowed} { lappend bad "$rel: reads $k from build/params.tcl: [string trim $l]" }
    }
    return $bad
}
test layout_scripts_take_every_size_from_the_evaluated_netlist {
    # the scan's own cases first: the old det_rc pattern, a size read from
    # the parameters (both ways), each flagged; a layout choice and a
    # comment not
    foreach {l want} {
        {    regexp {W=([0-9.]+)} $l -> W} 1
        {    set nf 1; regexp {nf=([0-9]+)} $l -> nf} 1
        {set wc [dict get $p w_cdet]} 1
        {    set npn [dict get [etrix_params] npn_dev]} 1
        {set seg_max [dict get $p rseg_max]} 0
        {# regexp {W=([0-9.]+)} in a comment} 0
    } {
        if {([llength [size_scan_line case $l]] > 0) != $want} { error "the scan [expr {$want ? "missed" : "flagged"}]: $l" }
    }
    set files [concat [glob [file join $::etrix_root cells * layout.tcl]] [glob [file join $::etrix_root harness magic *.tcl]]]
    set bad {}
    set n 0
    foreach f $files {
        if {[file tail $f] eq "sizes.tcl"} continue
        incr n
        set rel [string range $f [string length $::etrix_root]+1 end]
        foreach l [split [slurp $f] \n] { lappend bad {*}[size_scan_line $rel $l] }
    }
    if {[llength $bad]} { error "[llength $bad] size(s) read outside the evaluated netlist: [join [lrange $bad 0 3] { | }]" }
    return "$n layout scripts and helpers: every size from cell_devices / netlist_devices (the scan's 6 cases judged)"
}
fault netlist_size_unknown_param "the layout's size evaluation (harness/magic/sizes.tcl), det_rc_lo"
test layout_fault_size_with_an_unknown_parameter_refused {
    set ok [clean_passes det_rc_lo layout {area_um2 xchk_area}]
    set d [fault_scratch byp_w_unknown_param]
    return "[caught_fail netlist_size_unknown_param "*FAIL*det_rc_lo*layout*size: det_rc_lo Xmbyp: w='2\\*{w_byp_lox}' names the unknown parameter 'w_byp_lox'*" tclsh [file join $d harness signoff.tcl] layout -cells det_rc_lo]; $ok"
}
test layout_size_written_as_an_expression_drawn_and_lvs_passes {
    set d [size_case byp_w_expression]
    lassign [run tclsh [file join $d harness signoff.tcl] lvs -cells det_rc_lo] rc out
    set rows [tsv_rows [file join $d build signoff.tsv]]
    set lvs [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows det_rc_lo] lvs]
    if {$rc || [lindex $lvs 3] ne "pass"} { error "the expression W='2*{w_byp_lo}' did not draw and pass LVS (rc=$rc): [lrange $lvs 2 4] [lindex [split [string trim $out] \n] end]" }
    # the drawn bypass in the read-back's extracted netlist: the generator
    # cell of nf_byp_lo nfet fingers, whose W add to twice w_byp_lo
    set p [slurp [file join $::build params.tcl]]
    set want [expr {2*[dict get $p w_byp_lo]}]
    set nf [dict get $p nf_byp_lo]
    set sp [slurp [file join $d build layout det_rc_lo readback det_rc_lo.spice]]
    set cells {}
    foreach blk [regexp -all -inline {\.subckt\s+\S+[^\n]*\n(?:[^.][^\n]*\n)*} $sp] {
        set ws [regexp -all -inline -line {^X\S*\s.*\ssky130_fd_pr__nfet_g5v0d10v5\s.*\mw=([0-9.eE+-]+)} $blk]
        if {[llength $ws]/2 == $nf} { lappend cells [tcl::mathop::+ 0.0 {*}[lmap {- w} $ws {set w}]] }
    }
    if {[llength $cells] != 1} { error "the read-back holds [llength $cells] nfet cell(s) of $nf fingers, not one bypass" }
    set tot [lindex $cells 0]
    if {abs($tot - $want) > 0.01} { error "the bypass drawn $tot um wide, wanted 2 x w_byp_lo = $want um" }
    return "bypass drawn [format %.1f $tot] um in $nf fingers (2 x w_byp_lo); lvs=[lindex $lvs 2] pass"
}
foreach {c want} {byp_w_unit_suffix "w=200u carries the unit suffix 'u'" byp_w_garbled "w=2..00 does not evaluate"} {
    test layout_size_case_${c}_refused [string map [list @C $c @W $want] {
        set d [size_case @C]
        return [expect_fail "*FAIL*det_rc_lo*layout*size: det_rc_lo Xmbyp: @W*" tclsh [file join $d harness signoff.tcl] layout -cells det_rc_lo]
    }]
}
