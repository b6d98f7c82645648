# tests/60_rules.test -- the own rule checks bite one grid step past each
# rule and pass at it, and every rule the kit's older deck codes wrongly is
# shown to be so: a minimal case that obeys the documented rule, which the
# deck flags and the own check passes (tests/cases/rule_cases.py,
# harness/klayout/lydrc_wrong.tcl).
source [file join $::etrix_root harness klayout lydrc_wrong.tcl]
set ::rc_dir [file join $::build scratch rules]
file delete -force $::rc_dir
file mkdir $::rc_dir
# draw a case; return its GDS
proc rcase {case variant} {
    set g [file join $::rc_dir ${case}_$variant.gds]
    if {![file exists $g]} {
        lassign [run klayout -b -r [file join $::etrix_root tests cases rule_cases.py] -rd case=$case -rd variant=$variant -rd out=$g] rc out
        if {$rc || ![file exists $g]} { error "case $case $variant not drawn: $out" }
    }
    return $g
}
# own checks on a case -> dict rule count
proc own_counts {case variant} {
    if {[info exists ::own_cache($case,$variant)]} { return $::own_cache($case,$variant) }
    set rep [file join $::rc_dir ${case}_$variant.own.tsv]
    lassign [run klayout -b -r [file join $::etrix_root harness klayout own_rules.py] -rd input=[rcase $case $variant] -rd top_cell=$case -rd report=$rep] rc out
    if {$rc || ![file readable $rep]} { error "own checks failed on $case $variant: $out" }
    set d [dict create]
    foreach line [lrange [split [string trim [slurp $rep]] \n] 1 end] { dict set d {*}[lrange [split $line \t] 0 1] }
    return [set ::own_cache($case,$variant) $d]
}
# the older kit deck (FEOL on) on a case -> dict category count
proc lydrc_counts {case variant} {
    if {[info exists ::ly_cache($case,$variant)]} { return $::ly_cache($case,$variant) }
    set rep [file join $::rc_dir ${case}_$variant.lyrdb]
    lassign [run klayout -b -r [lydrc_deck] -rd input=[rcase $case $variant] -rd report=$rep] rc out
    if {![file readable $rep]} { error "sky130A.lydrc wrote no report on $case $variant: $out" }
    set x [slurp $rep]
    set n [dict create]
    foreach {- c} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $x] { dict incr n $c }
    return [set ::ly_cache($case,$variant) $n]
}
# rule -> case: each own check one step past its rule on each side it has
# (licon.1: 0.17 both ways; licon.1b/c: the slot's width and length both
# ways; rpm.1b on urpm: the body width both ways), and each term of a rule
# with several (licon.2b/c/d; licon.4 li1 and each of poly, diff, tap;
# licon.12 contacted and uncontacted; n/psd.9 tap in psdm, diff in nsdm,
# the two butting; metal on the drawing and the pin datatype)
set ::own_cases {
    dnwell.4 dnwell_pnp  capm.10 capm_poly
    licon.1 licon_sq  licon.1 licon_sq_small  licon.1 licon_urpm  licon.1 licon_urpm_short
    licon.1 licon_urpm_wide  licon.1 licon_urpm_thin  licon.1 licon_pair  licon.1 licon_abut
    licon.2bcd slots_end  licon.2bcd slots_side  licon.2bcd slot_square
    licon.4 licon4_tap  licon.4 licon4_diff  licon.4 licon4_poly  licon.4 licon4_li
    licon.7 tap_licon  licon.9 licon9  licon.12 sd_far  licon.12 sd_uncontacted
    npsd.9 npsd9_tap  npsd.9 npsd9_diff  npsd.9 npsd9_butt
    urpm.1bf xhr_1bf  urpm.1bf xhr_1bf_n  urpm.1gk xhr_1gk  urpm.3 xhr_3  urpm.4 xhr_4  urpm.5 xhr_5
    urpm.6 xhr_6  urpm.7 xhr_7  urpm.8 xhr_8  urpm.9 xhr_9
    m1.3ab huge_arm  m2.3ab huge_arm  m3.3cd huge_arm  m4.5ab huge_arm  m1.3ab huge_pin
    x.25 pnp_kit_cell  kit.cells npn_kit_cell
}
# x.25's other cases (rule_cases.py), each with a test of its own below: the
# kit's W0p68L0p68 cell with one shape removed, the kit's shapes under
# another name, a marker painted in an own cell beside the kit's cell
set ::x25_cases {pnp_kit_small pnp_renamed pnp_painted}
# kit.cells' other cases (rule_cases.py), each with a test of its own below:
# the kit's NPN cell with one tap piece removed, the kit's NPN shapes under
# another name, the kit's NPN and PNP placed side by side with the PNP
# damaged
set ::kit_cases {npn_tap_removed npn_renamed kit_two_cells}
# x.25 on the generator's layout: Magic draws it as sign-off draws the cells
# (tests/cases/pnp_gen.tcl, in a folder of its own that must start empty),
# and the check runs with the kit GDS and with stand-ins for a kit GDS that
# cannot be used (missing, garbled: not a stream or cut short, a valid GDS
# without the PNP cells)
set ::x25_dir [file join $::rc_dir pnp_gen]
file mkdir $::x25_dir
set ::x25_gds [file join $::x25_dir pnp_gen.gds]
set ::x25_kits [dict create \
    kit "" \
    missing /nonexistent/sky130_fd_pr.gds \
    not_a_stream [file join $::rc_dir kit_not_a_stream.gds] \
    cut_short [file join $::rc_dir kit_cut_short.gds] \
    no_pnp_cells [file join $::rc_dir dnwell_pnp_ok.gds]]
proc x25_draw_cmd {} { magic_case_cmd pnp_gen }
# Magic draws tests/cases/<name>.tcl in the folder rc_dir/<name>
proc magic_case_cmd {name} {
    list env ETRIX_ROOT=$::etrix_root ETRIX_OUT=[file join $::rc_dir $name] magic -dnull -noconsole \
        -rcfile [file join [pdk_root] sky130A libs.tech magic sky130A.magicrc] [file join $::etrix_root tests cases $name.tcl]
}
# the generator's layout (drawn once); returns its GDS
proc x25_gen {} {
    if {![info exists ::x25_out]} {
        lassign [run {*}[x25_draw_cmd]] rc out
        set ::x25_out $out
        if {$rc || ![file exists $::x25_gds] || [regexp -line {^Error.*$} $out m]} {
            error "tests/cases/pnp_gen.tcl drew no layout (rc=$rc): [expr {[info exists m] ? $m : [lindex [split [string trim $out] \n] end]}]"
        }
    }
    if {![file exists $::x25_gds]} { error "tests/cases/pnp_gen.tcl drew no layout: [lindex [split [string trim $::x25_out] \n] end]" }
    return $::x25_gds
}
# own_rules.py on a GDS with kit stand-in 'kit' (a key of ::x25_kits)
proc x25_cmd {gds top kit} {
    set c [list klayout -b -r [file join $::etrix_root harness klayout own_rules.py] -rd input=$gds -rd top_cell=$top -rd report=[file join $::rc_dir x25_${top}_$kit.tsv]]
    if {[dict get $::x25_kits $kit] ne ""} { lappend c -rd kit_gds=[dict get $::x25_kits $kit] }
    return $c
}
# -> {count first}: the x.25 line of that report
proc own_x25 {gds top kit} { lrange [own_kit_line $gds $top $kit x.25] 0 1 }
# -> {count first text}: the line of rule 'rule' of that report
proc own_kit_line {gds top kit rule} {
    if {![info exists ::x25_cache($top,$kit)]} {
        lassign [run {*}[x25_cmd $gds $top $kit]] rc out
        set rep [file join $::rc_dir x25_${top}_$kit.tsv]
        if {$rc || ![file readable $rep]} { error "own checks failed on $top with kit '$kit': $out" }
        set ::x25_cache($top,$kit) [slurp $rep]
    }
    foreach line [split $::x25_cache($top,$kit) \n] {
        if {[string match "$rule\t*" $line]} { return [lrange [split $line \t] 1 3] }
    }
    error "no $rule line in the report on $top with kit '$kit'"
}
# kit.cells on the kit's NPN as Magic writes it (tests/cases/npn_gen.tcl,
# in a folder of its own that must start empty), with the kit GDS and with
# x.25's stand-ins for one that cannot be used (no_pnp_cells is a valid GDS
# without any of the kit's BJT cells)
set ::npn_gds [file join $::rc_dir npn_gen npn_gen.gds]
file mkdir [file dirname $::npn_gds]
# the NPN layout (drawn once); returns its GDS
proc npn_gen {} {
    if {![info exists ::npn_out]} {
        lassign [run {*}[magic_case_cmd npn_gen]] rc out
        set ::npn_out $out
        if {$rc || ![file exists $::npn_gds] || [regexp -line {^Error.*$} $out m]} {
            error "tests/cases/npn_gen.tcl drew no layout (rc=$rc): [expr {[info exists m] ? $m : [lindex [split [string trim $out] \n] end]}]"
        }
    }
    if {![file exists $::npn_gds]} { error "tests/cases/npn_gen.tcl drew no layout: [lindex [split [string trim $::npn_out] \n] end]" }
    return $::npn_gds
}
# the text column of rule 'rule' in the own checks' report on a case
proc own_text {case variant rule} {
    own_counts $case $variant
    foreach line [split [slurp [file join $::rc_dir ${case}_$variant.own.tsv]] \n] {
        if {[string match "$rule\t*" $line]} { return [lindex [split $line \t] 3] }
    }
    error "no $rule line in the report on $case $variant"
}
# the garbled kit stand-ins: a text file, and the kit GDS cut after 64 KiB
# (in the scratch folder; a kit GDS that cannot be read leaves the second
# missing and its test fails naming it)
spit [dict get $::x25_kits not_a_stream] "not a GDS stream\n"
catch {
    set fh [open [file join [pdk_root] sky130A libs.ref sky130_fd_pr gds sky130_fd_pr.gds] rb]
    set b [read $fh 65536]; close $fh
    set fh [open [dict get $::x25_kits cut_short] wb]; puts -nonewline $fh $b; close $fh
}
# The KLayout calls are independent: the cases are drawn, then checked,
# NJOBS at a time (prefetch, harness/runtests.tcl); the procs above then
# read each call's result as if they had made it.
set cv {}
foreach {- c} $::own_cases { foreach v {ok bad} { if {"$c $v" ni $cv} { lappend cv "$c $v" } } }
foreach c [concat $::x25_cases $::kit_cases] { foreach v {ok bad} { lappend cv "$c $v" } }
dict for {cat v} $::lydrc_wrong {
    foreach c [list [dict get $v case] [dict get $v mix]] { if {"$c ok" ni $cv} { lappend cv "$c ok" } }
}
dict for {r v} $::own_exempt {
    foreach c [list [dict get $v case] [dict get $v bites]] { if {"$c ok" ni $cv} { lappend cv "$c ok" } }
}
prefetch [concat [lmap x $cv {
    lassign $x c v
    list klayout -b -r [file join $::etrix_root tests cases rule_cases.py] -rd case=$c -rd variant=$v -rd out=[file join $::rc_dir ${c}_$v.gds]
}] [list [x25_draw_cmd] [magic_case_cmd npn_gen]]]
set pf {}
foreach x $cv {
    lassign $x c v
    set g [file join $::rc_dir ${c}_$v.gds]
    lappend pf [list klayout -b -r [file join $::etrix_root harness klayout own_rules.py] -rd input=$g -rd top_cell=$c -rd report=[file join $::rc_dir ${c}_$v.own.tsv]]
}
foreach kit [dict keys $::x25_kits] { lappend pf [x25_cmd $::x25_gds pnp_gen $kit] [x25_cmd $::npn_gds npn_gen $kit] }
lappend pf [x25_cmd [file join $::rc_dir licon_sq_ok.gds] licon_sq missing]
set ff {}
dict for {cat v} $::lydrc_wrong {
    foreach c [list [dict get $v case] [dict get $v mix]] {
        set x [list klayout -b -r [lydrc_deck] -rd input=[file join $::rc_dir ${c}_ok.gds] -rd report=[file join $::rc_dir ${c}_ok.lyrdb]]
        if {$x ni $pf} { lappend pf $x }
        set x [list klayout -b -r [file join $::etrix_root harness klayout lydrc_filter.py] -rd input=[file join $::rc_dir ${c}_ok.gds] -rd report=[file join $::rc_dir ${c}_ok.lyrdb] -rd out=[file join $::rc_dir ${c}_ok.filter.tsv]]
        if {$x ni $ff} { lappend ff $x }
    }
}
# (a draw that failed leaves its GDS missing: rcase then draws it again in
# its test and fails naming it)
prefetch $pf
# the set-aside filter reads the deck's reports
prefetch $ff
# the older deck's verdict on a case as sign-off takes it (lydrc_split):
# {real items, their text, the set-aside text}
proc lydrc_verdict {case} {
    set rep [file join $::rc_dir ${case}_ok.lyrdb]
    set counts [lydrc_counts $case ok]
    set ft [file join $::rc_dir ${case}_ok.filter.tsv]
    if {![file readable $ft]} {
        lassign [run klayout -b -r [file join $::etrix_root harness klayout lydrc_filter.py] -rd input=[rcase $case ok] -rd report=$rep -rd out=$ft] rc out
        if {$rc || ![file readable $ft]} { error "the set-aside filter failed on $case: $out" }
    }
    lydrc_split $counts $ft
}
# each own rule: 0 at the rule, > 0 one step past it
foreach {rule case} $::own_cases {
    test own_check_${rule}_bites_one_grid_step_past_the_rule_on_$case [list apply {{rule case} {
        set ok [dict get [own_counts $case ok] $rule]
        set bad [dict get [own_counts $case bad] $rule]
        if {$ok != 0} { error "$rule: $ok item(s) on '$case' drawn at the rule" }
        if {$bad < 1} { error "$rule: no item on '$case' drawn one 5 nm step past the rule" }
        return "$case: at the rule 0, one step past $bad"
    }} $rule $case]
}
# n/psd.9 and licon.4 on a garbled input: the case's GDS as a text file
# and cut short after half its bytes.  own_rules.py must not report a
# count: it stops with one line naming the unreadable input and a non-zero
# exit, and sign-off's do_own makes that a failing row (the test after
# this one).
foreach {rule case} {npsd.9 npsd9_butt licon.4 licon4_tap} {
    test own_check_${rule}_fails_not_passes_on_a_garbled_gds [list apply {{rule case} {
        set g [rcase $case ok]
        set fh [open $g rb]; set b [read $fh]; close $fh
        set got {}
        foreach {kind bytes} [list not_a_stream "not a GDS stream\n" cut_short [string range $b 0 [expr {[string length $b]/2}]]] {
            set f [file join $::rc_dir ${case}_$kind.gds]
            set fh [open $f wb]; puts -nonewline $fh $bytes; close $fh
            set rep [file join $::rc_dir ${case}_$kind.own.tsv]
            file delete $rep
            lassign [run klayout -b -r [file join $::etrix_root harness klayout own_rules.py] -rd input=$f -rd top_cell=$case -rd report=$rep] rc out
            if {$rc == 0} { error "$rule: own_rules.py exited 0 on the $kind copy of '$case'" }
            set l [lsearch -inline [split $out \n] "own_rules: the input GDS * is unreadable*"]
            if {$l eq ""} { error "$rule: no line naming the unreadable input on the $kind copy: [string range $out 0 200]" }
            if {[file exists $rep] && [regexp -line "^[string map {. \\.} $rule]\t\\d" [slurp $rep]]} { error "$rule: a count reported on the $kind copy" }
            lappend got "$kind: rc $rc, '[string range $l 0 60]...'"
        }
        return [join $got "; "]
    }} $rule $case]
}
test signoff_own_rules_on_an_unreadable_gds_is_a_fail {
    if {![regexp {\nproc do_own \{cell\} \{\n.*?\n\}\n} [slurp [file join $::etrix_root harness signoff.tcl]] def]} { error "no proc do_own in harness/signoff.tcl" }
    set i [interp create]
    $i eval [list set ::etrix_root $::etrix_root]
    $i eval {
        set ::lay /nonexistent; set ::hang_s 60; set ::rows {}
        proc clean_dir {x} { return /nonexistent }
        proc run_in {args} { return {1 "ERROR: own_rules: the input GDS x.gds is unreadable: Unexpected end-of-file"} }
        proc spit {f t} {}
        proc gds_top {c} { return $c }
        proc row {cell check value status detail} { lappend ::rows [list $check $value $status $detail] }
    }
    $i eval $def
    $i eval {do_own x}
    set rows [$i eval {set ::rows}]
    interp delete $i
    if {[llength $rows] != 1} { error "do_own gave [llength $rows] rows on a failed run: $rows" }
    lassign [lindex $rows 0] chk value status detail
    if {$chk ne "own_rules" || $status ne "fail" || ![string match "*unreadable*" $detail]} { error "do_own's row on a failed run: [lindex $rows 0]" }
    return "$chk $value $status: $detail"
}
# the read-back comparison (harness/klayout/readback.py) on a contacted
# tap: the GDS against itself 0 on every layer; against a read-back
# without its licon, that licon's area missing on licon 66/44 and nothing
# else; the other way round, added; a read-back that is not a stream stops
# it with one line
proc readback_cmp {drawn rb tag} {
    set rep [file join $::rc_dir rb_$tag.tsv]
    file delete $rep
    lassign [run klayout -b -r [file join $::etrix_root harness klayout readback.py] -rd drawn=$drawn -rd readback=$rb -rd top_cell=rb_drop -rd report=$rep] rc out
    if {$rc || ![file readable $rep]} { return [list $rc $out {}] }
    set d [dict create]
    foreach l [lrange [split [string trimright [slurp $rep] \n] \n] 1 end] {
        set f [split $l \t]
        if {[lindex $f 4] > 0 || [lindex $f 5] > 0} { dict set d [lindex $f 0] [lrange $f 1 6] }
    }
    return [list $rc $out $d]
}
test readback_comparison_names_the_layer_and_area_missing {
    set ok [rcase rb_drop ok]
    set bad [rcase rb_drop bad]
    lassign [readback_cmp $ok $ok same] rc out d
    if {$rc || [dict size $d]} { error "the GDS against itself: rc $rc, differences {$d} $out" }
    lassign [readback_cmp $ok $bad drop] rc out d
    if {$rc || [dict keys $d] ne "licon"} { error "licon dropped: rc $rc, differences {$d} $out" }
    lassign [dict get $d licon] gl - - miss add first
    if {$gl ne "66/44" || abs($miss - 0.0289) > 1e-9 || $add != 0 || $first ne "(0.415,0.165;0.585,0.335)"} { error "licon dropped: [dict get $d licon]" }
    lassign [readback_cmp $bad $ok add] rc out d
    if {$rc || [dict keys $d] ne "licon" || abs([lindex [dict get $d licon] 4] - 0.0289) > 1e-9} { error "licon added: rc $rc, {$d}" }
    set nf [file join $::rc_dir rb_not_a_stream.gds]
    spit $nf "not a GDS stream\n"
    lassign [readback_cmp $ok $nf garbled] rc out d
    if {$rc == 0 || ![string match "*readback: the read-back GDS * is unreadable*" $out]} { error "a read-back that is not a stream: rc $rc, $out" }
    return "itself: no difference; licon dropped: licon 66/44 $miss um2 missing at $first; added the other way; not a stream: rc $rc, one line"
}
# x.25: the marker legal only in a cell of a kit PNP cell's name with the
# kit cell's shapes (harness/klayout/own_rules.py, its header)
test own_check_x.25_passes_the_generator_pnp_cells_as_magic_writes_them {
    set g [x25_gen]
    foreach c {sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 sky130_fd_pr__rf_pnp_05v5_W0p68L0p68} {
        if {![regexp "Copying output for cell $c from" $::x25_out]} { error "Magic did not copy the kit's $c into the GDS: the case is not the generator's cell" }
    }
    lassign [own_x25 $g pnp_gen kit] n first
    if {$n ne "0"} { error "x.25: $n on Magic's generator layout (first $first)" }
    # the marker is there: without the kit GDS the same layout cannot pass
    lassign [own_x25 $g pnp_gen missing] n2
    if {$n2 ne "error"} { error "x.25 on the generator layout without the kit GDS gave '$n2': the layout holds no pnp.dg, or the check ran without the kit" }
    return "pnp_gen (magic::gencell W3p40L3p40 nx 2, W0p68L0p68, a metal1 strap; Magic copied both kit cells): 0 items"
}
foreach {kit why} {missing "*missing*" not_a_stream "*unreadable*" cut_short "*unreadable*" no_pnp_cells "*has no cell sky130_fd_pr__rf_pnp_05v5_*"} {
    test own_check_x.25_fails_not_passes_on_pnp_dg_with_kit_gds_$kit [list apply {{kit why} {
        if {![file exists [dict get $::x25_kits $kit]] && $kit ne "missing"} { error "the stand-in [dict get $::x25_kits $kit] was not written" }
        lassign [own_x25 [x25_gen] pnp_gen $kit] n first
        if {$n ne "error"} { error "x.25 gave '$n' on the generator layout with kit_gds=[dict get $::x25_kits $kit]: a check that cannot run must fail" }
        if {![string match $why $first]} { error "x.25 failed without the reason (want '$why'): $first" }
        return "pnp_gen with kit_gds=[dict get $::x25_kits $kit]: count 'error', $first"
    }} $kit $why]
}
test own_check_x.25_needs_no_kit_gds_without_pnp_dg {
    lassign [own_x25 [rcase licon_sq ok] licon_sq missing] n first
    if {$n ne "0"} { error "x.25 gave '$n' on a layout without pnp.dg with no kit GDS: $first" }
    return "licon_sq (no pnp.dg), kit_gds=/nonexistent: 0 items"
}
test own_check_x.25_fails_a_kit_named_cell_with_one_shape_removed {
    set ok [dict get [own_counts pnp_kit_small ok] x.25]
    set bad [dict get [own_counts pnp_kit_small bad] x.25]
    if {$ok != 0} { error "x.25: $ok item(s) on the kit's W0p68L0p68 cell as it is" }
    if {$bad != 1} { error "x.25: $bad item(s) on the kit's W0p68L0p68 cell with one licon removed, want 1 (the cell)" }
    return "W0p68L0p68 as the kit draws it 0, one licon removed $bad"
}
test own_check_x.25_fails_the_kit_shapes_under_another_name {
    set ok [dict get [own_counts pnp_renamed ok] x.25]
    set bad [dict get [own_counts pnp_renamed bad] x.25]
    if {$ok != 0} { error "x.25: $ok item(s) on the kit's W3p40L3p40 cell under its own name" }
    if {$bad != 1} { error "x.25: $bad item(s) on the kit's shapes in a cell named pnp_own, want 1 (its marker)" }
    return "W3p40L3p40 under the kit's name 0, the same shapes as pnp_own $bad"
}
test own_check_x.25_fails_a_marker_painted_in_an_own_cell_beside_the_kit_cell {
    set ok [dict get [own_counts pnp_painted ok] x.25]
    set bad [dict get [own_counts pnp_painted bad] x.25]
    if {$ok != 0} { error "x.25: $ok item(s) on the kit's cell alone" }
    if {$bad != 1} { error "x.25: $bad item(s) with a marker painted in pnp_own beside the kit's cell, want 1 (that marker; the kit's cell passes)" }
    return "kit cell alone 0, with a marker painted in an own cell beside it $bad"
}
# kit.cells: every cell of a kit cell's name equal to the kit's, read at run
# time from the kit GDS, and the BJT markers only in such cells
# (harness/klayout/own_rules.py, its header)
test own_check_kit.cells_passes_the_kits_npn_as_magic_writes_it {
    set g [npn_gen]
    if {![regexp "Copying output for cell sky130_fd_pr__rf_npn_05v5_W1p00L2p00 from" $::npn_out]} { error "Magic did not copy the kit's NPN cell into the GDS: the case is not the kit's cell" }
    lassign [own_kit_line $g npn_gen kit kit.cells] n first text
    if {$n ne "0"} { error "kit.cells: $n on the kit's NPN as Magic writes it (first $first): $text" }
    if {![string match "*: sky130_fd_pr__rf_npn_05v5_W1p00L2p00 x4 equal to the kit's on every layer" $text]} { error "kit.cells does not say it compared the NPN's 4 placements: $text" }
    return "npn_gen (place_fixed W1p00L2p00 2 x 2, a metal1 strap; Magic copied the kit cell): 0 items, '[lindex [split $text :] end]'"
}
foreach {kit why} {missing "*the kit GDS * is missing*" not_a_stream "*the kit GDS * is unreadable*" cut_short "*the kit GDS * is unreadable*" no_pnp_cells "*the kit GDS * has no cell sky130_fd_pr__rf_npn_05v5_W1p00L1p00*"} {
    test own_check_kit.cells_fails_not_passes_with_kit_gds_$kit [list apply {{kit why} {
        if {![file exists [dict get $::x25_kits $kit]] && $kit ne "missing"} { error "the stand-in [dict get $::x25_kits $kit] was not written" }
        lassign [own_kit_line [npn_gen] npn_gen $kit kit.cells] n first
        if {$n ne "error"} { error "kit.cells gave '$n' on the kit's NPN with kit_gds=[dict get $::x25_kits $kit]: a check that cannot run must fail" }
        if {![string match $why $first]} { error "kit.cells failed without the reason (want '$why'): $first" }
        return "npn_gen with kit_gds=[dict get $::x25_kits $kit]: count 'error', $first"
    }} $kit $why]
}
test own_check_kit.cells_needs_the_kit_gds_on_a_layout_without_markers {
    lassign [own_kit_line [rcase licon_sq ok] licon_sq missing kit.cells] n first
    if {$n ne "error" || ![string match "*is missing*" $first]} { error "kit.cells gave '$n' on a layout with no kit GDS to tell its cells' names by: $first" }
    set t [own_text licon_sq ok kit.cells]
    if {[dict get [own_counts licon_sq ok] kit.cells] != 0 || ![string match "*: no kit cell" $t]} { error "kit.cells with the kit on licon_sq: [dict get [own_counts licon_sq ok] kit.cells], $t" }
    return "licon_sq (no kit cell): kit_gds=/nonexistent 'error' ($first); with the kit 0, 'no kit cell'"
}
test own_check_kit.cells_fails_the_kit_npn_with_one_tap_piece_removed {
    set ok [dict get [own_counts npn_tap_removed ok] kit.cells]
    set bad [dict get [own_counts npn_tap_removed bad] kit.cells]
    set t [own_text npn_tap_removed bad kit.cells]
    if {$ok != 0} { error "kit.cells: $ok item(s) on the kit's NPN as it is" }
    if {$bad != 1} { error "kit.cells: $bad item(s) on the kit's NPN with one tap piece removed, want 1 (the cell)" }
    if {![string match "*sky130_fd_pr__rf_npn_05v5_W1p00L2p00 x4 differs from the kit's on 65/44 at *" $t]} { error "kit.cells does not name the NPN and the tap layer: $t" }
    return "W1p00L2p00 as the kit draws it 0, one tap piece removed $bad: [lindex [split $t :] end]"
}
test own_check_kit.cells_fails_the_kit_npn_under_another_name {
    set ok [dict get [own_counts npn_renamed ok] kit.cells]
    set bad [dict get [own_counts npn_renamed bad] kit.cells]
    set t [own_text npn_renamed bad kit.cells]
    if {$ok != 0} { error "kit.cells: $ok item(s) on the kit's NPN under its own name" }
    if {$bad != 1} { error "kit.cells: $bad item(s) on the kit's NPN shapes in a cell named npn_own, want 1 (its npn.dg marker)" }
    if {![string match "*cell npn_own holds 1 npn.dg shape(s), not a kit cell nor inside one*" $t]} { error "kit.cells does not name npn_own's marker: $t" }
    return "W1p00L2p00 under the kit's name 0, the same shapes as npn_own $bad: [lindex [split $t :] end]"
}
test own_check_kit.cells_names_only_the_damaged_one_of_two_kit_cells {
    set ok [dict get [own_counts kit_two_cells ok] kit.cells]
    set bad [dict get [own_counts kit_two_cells bad] kit.cells]
    set tok [own_text kit_two_cells ok kit.cells]
    set t [own_text kit_two_cells bad kit.cells]
    if {$ok != 0 || ![string match "*: sky130_fd_pr__rf_npn_05v5_W1p00L2p00 x4, sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 x2 equal to the kit's on every layer" $tok]} { error "kit.cells on the kit's NPN and PNP as they are: $ok, $tok" }
    if {$bad != 1} { error "kit.cells: $bad item(s) with one licon of the PNP moved 5 nm, want 1 (the PNP)" }
    if {![string match "*: sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 x2 differs from the kit's on 66/44 at *; sky130_fd_pr__rf_npn_05v5_W1p00L2p00 x4 equal to the kit's on every layer" $t]} { error "kit.cells does not name the PNP alone: $t" }
    return "both as the kit draws them 0; the PNP's licon moved 5 nm $bad: [lindex [split $t :] end]"
}
# sign-off (harness/signoff.tcl, do_own) on the report of a check that could
# not run: its do_own, taken from the script, with the report of x.25
# without the kit GDS in place of KLayout's run
test signoff_own_row_of_a_rule_not_checked_is_a_fail {
    lassign [own_x25 [x25_gen] pnp_gen missing] n first
    if {$n ne "error"} { error "no 'error' report to give do_own (x.25 gave '$n')" }
    if {![regexp {\nproc do_own \{cell\} \{\n.*?\n\}\n} [slurp [file join $::etrix_root harness signoff.tcl]] def]} { error "no proc do_own in harness/signoff.tcl" }
    set d [file join $::rc_dir do_own]
    file mkdir $d
    file copy -force [file join $::rc_dir x25_pnp_gen_missing.tsv] [file join $d own.tsv]
    set i [interp create]
    $i eval [list set ::d $d]
    $i eval [list set ::etrix_root $::etrix_root]
    $i eval {
        set ::lay /nonexistent; set ::hang_s 60; set ::rows {}
        proc clean_dir {x} { return $::d }
        proc run_in {args} { return {0 ""} }
        proc spit {f t} {}
        proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
        proc gds_top {c} { return $c }
        proc row {cell check value status detail} { lappend ::rows [list $check $value $status $detail] }
    }
    $i eval $def
    $i eval {do_own pnp_gen}
    set rows [$i eval {set ::rows}]
    interp delete $i
    set got {}
    foreach rule {x.25 kit.cells} {
        set r [lsearch -inline -index 0 $rows own_$rule]
        lassign $r chk value status detail
        if {$status ne "fail" || $value ne "error" || ![string match "not checked: *kit GDS*is missing*" $detail]} { error "do_own's row for $rule not checked: {$r}" }
        lappend got "own_$rule $value $status: [string range $detail 0 80]..."
    }
    return [join $got "; "]
}
# each rule set aside in sign-off: the deck flags a layout that obeys it
dict for {cat v} $::lydrc_wrong {
    test lydrc_codes_${cat}_wrongly [list apply {{cat v} {
        set case [dict get $v case]
        set n [lydrc_counts $case ok]
        set own [dict get [own_counts $case ok] [dict get $v own]]
        if {![dict exists $n $cat]} { error "sky130A.lydrc does not flag $cat on '$case': the claim that it codes the rule wrongly is not shown" }
        if {$own != 0} { error "the own check $cat finds $own item(s) on '$case': the case does not obey the rule" }
        return "'$case' obeys the rule (own check 0), the deck flags [dict get $n $cat] $cat item(s)"
    }} $cat $v]
}
# the copy of the older deck really runs its FEOL section
test lydrc_copy_checks_feol {
    set n [lydrc_counts dnwell_pnp bad]
    if {![dict exists $n dnwell.4]} { error "the FEOL rule dnwell.4 was not checked: [dict keys $n]" }
    set n [lydrc_counts dnwell_pnp ok]
    if {[dict exists $n dnwell.4]} { error "dnwell.4 flagged on abutting layers" }
    return "dnwell.4: overlap by one step flagged, abutment not"
}
# each rule set aside by shape only: on its minimal case every item of the
# category is the false-positive shape and none counts; with a true
# violation of the same rule beside those false positives (the 'mix' case)
# the true one counts and the cell fails
dict for {cat v} $::lydrc_wrong {
    test lydrc_sets_aside_only_the_false_positive_shape_of_$cat [list apply {{cat v} {
        lassign [lydrc_verdict [dict get $v case]] n real aside
        if {[lsearch -glob $real "$cat=*"] >= 0} { error "on '[dict get $v case]' (false positives only) $cat counts: $real" }
        if {[lsearch -glob $aside "$cat=*"] < 0} { error "on '[dict get $v case]' nothing of $cat was set aside: $aside" }
        lassign [lydrc_verdict [dict get $v mix]] n2 real2 aside2
        set r [lsearch -inline -glob $real2 "$cat=*"]
        set a [lsearch -inline -glob $aside2 "$cat=*"]
        if {$r eq "" || $n2 < 1} { error "the true $cat violation on '[dict get $v mix]' was set aside with the false positives: real {$real2}, aside {$aside2}" }
        if {$a eq ""} { error "the false positives of $cat on '[dict get $v mix]' were not set aside: $aside2" }
        return "'[dict get $v case]': [lsearch -inline -glob $aside "$cat=*"] set aside, none counts; '[dict get $v mix]': $r counts (the cell fails), $a set aside"
    }} $cat $v]
}
# each exemption of an own check: the exempt layout passes, the same
# layout without what exempts it fails
dict for {rule v} $::own_exempt {
    test own_check_${rule}_exempts_only_what_its_rule_text_exempts [list apply {{rule v} {
        set a [dict get [own_counts [dict get $v case] ok] $rule]
        set b [dict get [own_counts [dict get $v bites] ok] $rule]
        if {$a != 0} { error "$rule: $a item(s) on '[dict get $v case]', which the exemption covers" }
        if {$b < 1} { error "$rule: nothing on '[dict get $v bites]' (the exempt layout without its exemption)" }
        return "'[dict get $v case]' exempt (0); '[dict get $v bites]' $b item(s)"
    }} $rule $v]
}
# the own guard-ring check (harness/klayout/ring_check.py) over each of the
# SCR's well layers alone: a ring around a deep n-well, a PNP island and
# the local substrate is closed; with any one of them alone reaching one
# grid step past the ring's outer edge it is open (Magic units, 5 nm)
test ring_check_opens_on_each_well_layer_alone {
    set ring {rect 0 0 1000 100
rect 0 900 1000 1000
rect 0 0 100 1000
rect 900 0 1000 1000}
    set wells {dnwell {200 200 400 400} nbase {500 200 700 400} isosubstrate {450 150 750 450}}
    set got {}
    foreach past {none dnwell nbase isosubstrate} {
        set t "magic\ntech sky130A\n<< psubdiff >>\n$ring\n"
        dict for {l r} $wells {
            if {$l eq $past} { lset r 2 1001 }
            append t "<< $l >>\nrect [join $r]\n"
        }
        append t "<< end >>\n"
        set m [file join $::rc_dir ring_$past.mag]
        spit $m $t
        set rep [file join $::rc_dir ring_$past.tsv]
        lassign [run klayout -b -r [file join $::etrix_root harness klayout ring_check.py] -rd mag=$m -rd ring=psubdiff -rd inside=dnwell,nbase,isosubstrate -rd report=$rep] rc out
        if {$rc || ![file readable $rep]} { error "ring_check failed on $past: $out" }
        lappend got $past [lindex [split [lindex [split [slurp $rep] \n] 0] \t] 0]
    }
    if {$got ne {none closed dnwell open nbase open isosubstrate open}} { error "verdicts $got, want none closed and each layer alone open" }
    return "all inside: closed; one step past the ring: dnwell open, nbase open, isosubstrate open"
}
# sign-off's gate on the comparison (do_readback, harness/signoff.tcl), on
# reports written here: 15 layers all 0 passes; one layer alone one 5 nm
# grid step off (0.000025 um2 missing, or added) fails naming that layer,
# the other 14 at 0; 14 layers, an unparsed line, no read-back GDS and a
# failed run each fail as errors, never a pass
test signoff_readback_gate_edges {
    if {![regexp {\nproc do_readback \{cell\} \{\n.*?\n\}\n} [slurp [file join $::etrix_root harness signoff.tcl]] def]} { error "no proc do_readback in harness/signoff.tcl" }
    set layers {diff 65/20 tap 65/44 poly 66/20 licon 66/44 li1 67/20 mcon 67/44 met1 68/20 via 68/44 met2 69/20 via2 69/44 met3 70/20 via3 70/44 met4 71/20 via4 71/44 met5 72/20}
    set d [file join $::rc_dir rbgate]
    file mkdir [file join $d x mdrc]
    # report text for: dict layer -> {missing added}; n = how many layers
    set mk {{layers odd n} {
        set t "layer\tgds\tdrawn_um2\treadback_um2\tmissing_um2\tadded_um2\tfirst\n"
        set i 0
        foreach {nm gl} $layers {
            if {[incr i] > $n} break
            lassign [expr {[dict exists $odd $nm] ? [dict get $odd $nm] : {0 0}}] m a
            append t "$nm\t$gl\t1.000000\t1.000000\t[format %.6f $m]\t[format %.6f $a]\t[expr {$m > 0 || $a > 0 ? "(0.000,0.000;0.005,0.005)" : "-"}]\n"
        }
        return $t
    }}
    set got {}
    foreach {what rep rbgds runrc want} [list \
        "15 layers at 0" [apply $mk $layers {} 15] 1 0 {pass 0 {*every shape*}} \
        "met2 alone 5 nm short" [apply $mk $layers {met2 {0.000025 0}} 15] 1 0 {fail 1 {*met2 69/20: 0.0000 um2 missing*}} \
        "tap alone 5 nm added" [apply $mk $layers {tap {0 0.000025}} 15] 1 0 {fail 1 {*tap 65/44: 0.0000 um2 missing from the read-back, 0.0000 um2 added*}} \
        "14 layers" [apply $mk $layers {} 14] 1 0 {fail error {*14 layers*}} \
        "an unparsed line" "[apply $mk $layers {} 15]met5 garbled\n" 1 0 {fail error {*unparsed*}} \
        "no read-back GDS" [apply $mk $layers {} 15] 0 0 {fail error {*no read-back GDS*}} \
        "a failed run" [apply $mk $layers {} 15] 1 1 {fail error {*comparison failed*}} \
    ] {
        set i [interp create]
        $i eval [list set ::lay $d]
        $i eval [list set ::etrix_root $::etrix_root]
        $i eval [list set ::rep $rep]
        $i eval [list set ::runrc $runrc]
        $i eval {
            set ::hang_s 60; set ::rows {}
            proc gds_top {c} { return $c }
            proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
            proc run_in {dir tmo args} {
                # the report the comparison would write: the -rd report= argument
                foreach a $args { if {[string match report=* $a]} { set f [string range $a 7 end] } }
                if {$::runrc} { return [list 1 "ERROR: readback: something went wrong"] }
                set h [open $f w]; puts -nonewline $h $::rep; close $h
                return {0 ""}
            }
            proc row {cell check value status detail} { lappend ::rows [list $check $value $status $detail] }
        }
        set g [file join $d x mdrc readback.gds]
        file delete $g
        if {$rbgds} { spit $g "stand-in\n" }
        $i eval $def
        $i eval {do_readback x}
        set rows [$i eval {set ::rows}]
        interp delete $i
        lassign $want st v pat
        if {[llength $rows] != 1} { error "$what: [llength $rows] rows: $rows" }
        lassign [lindex $rows 0] chk value status detail
        if {$chk ne "readback" || $status ne $st || $value ne $v || ![string match $pat $detail]} { error "$what: row {[lindex $rows 0]}, wanted $st $v $pat" }
        lappend got "$what: $status $value"
    }
    return [join $got "; "]
}
