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
set ::own_cases {
    dnwell.4 dnwell_pnp  capm.10 capm_poly  licon.1 licon_sq  licon.1 licon_urpm  licon.7 tap_licon
    licon.12 sd_contacted  m1.3ab huge_arm  m2.3ab huge_arm  m3.3cd huge_arm  m4.5ab huge_arm
}
# The KLayout calls are independent: the cases are drawn, then checked,
# NJOBS at a time (prefetch, harness/runtests.tcl); the procs above then
# read each call's result as if they had made it.
set cv {}
foreach {- c} $::own_cases { foreach v {ok bad} { if {"$c $v" ni $cv} { lappend cv "$c $v" } } }
dict for {cat v} $::lydrc_wrong { if {"[dict get $v case] ok" ni $cv} { lappend cv "[dict get $v case] ok" } }
prefetch [lmap x $cv {
    lassign $x c v
    list klayout -b -r [file join $::etrix_root tests cases rule_cases.py] -rd case=$c -rd variant=$v -rd out=[file join $::rc_dir ${c}_$v.gds]
}]
set pf {}
foreach x $cv {
    lassign $x c v
    set g [file join $::rc_dir ${c}_$v.gds]
    lappend pf [list klayout -b -r [file join $::etrix_root harness klayout own_rules.py] -rd input=$g -rd top_cell=$c -rd report=[file join $::rc_dir ${c}_$v.own.tsv]]
}
dict for {cat v} $::lydrc_wrong {
    set c [dict get $v case]
    set x [list klayout -b -r [lydrc_deck] -rd input=[file join $::rc_dir ${c}_ok.gds] -rd report=[file join $::rc_dir ${c}_ok.lyrdb]]
    if {$x ni $pf} { lappend pf $x }
}
# (a draw that failed leaves its GDS missing: rcase then draws it again in
# its test and fails naming it)
prefetch $pf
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
