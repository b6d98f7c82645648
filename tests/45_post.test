# tests/45_post.test -- the five benches on the R+C extraction of the clamp
# layouts (build/pex/*.spice, written by the sign-off of test 40), at the CI
# set.  What is tested: the post-layout view runs on the extraction (not on
# the hand-written netlists), every spec row of both clamps is measured, and
# every post-layout figure meets the table (the issue's sign-off criterion:
# a block counts when it still meets its specification after extraction).
# Also: the extraction's node elimination (rc_eliminate) is exact at DC on a
# hand-solvable network, and keeps every device terminal.
set tcl [info nameofexecutable]
test post_layout_benches_run_on_the_extraction {
    foreach c {clamp_pad clamp_pwr} {
        set f [file join $::build pex $c.spice]
        if {![file readable $f]} { error "no R+C netlist $f (sign-off did not write it)" }
        if {![regexp -line {^R\S*\s} [slurp $f]]} { error "$f holds no resistor: not an R+C extraction" }
    }
    lassign [run {*}[post_short_cmd]] rc out
    set cf [file join $::build bench_post cells_post_min_nom.spice]
    if {![file readable $cf]} { error "the post-layout benches wrote no $cf: [string range $out end-300 end]" }
    set cells [slurp $cf]
    if {![string match "*clamp_pad_flat*" $cells]} { error "post view did not include the extracted clamp_pad" }
    # with the substrate network of corner min (tests/44_substrate.test
    # checks the cards themselves)
    if {![regexp -line {^Rsub\d+ \S+ vss } $cells]} { error "the post view's cells at corner min hold no substrate network" }
    set rows {}
    foreach line [lrange [split [string trim [slurp [file join $::build results_post.tsv]]] \n] 1 end] { lappend rows [split $line \t] }
    foreach fig {hold_v125 pad_v_pulse settle pwrup_i glitch_latch hotplug_latch leak_27 leak_125 leak_198} {
        foreach b {clamp_pad clamp_pwr} {
            set sel [lmap r $rows {expr {[lindex $r 0] eq $b && [lindex $r 1] eq $fig ? $r : [continue]}}]
            if {![llength $sel]} { error "no post-layout $fig row for $b" }
        }
    }
    set nf 0; set np 0; set held 0; set first ""
    foreach r $rows {
        if {[lindex $r 8] eq "FAIL"} {
            incr nf
            if {[lindex $r 5] eq "-" && [string trim [lindex $r 10]] eq ""} { error "post FAIL without a reason: $r" }
            if {[is_declared post $r]} { incr held } elseif {$first eq ""} { set first $r }
        } elseif {[lindex $r 8] eq "PASS"} { incr np }
    }
    if {$nf && $rc == 0} { error "bench.tcl -view post exited 0 with $nf FAIL rows" }
    if {$first ne ""} {
        error "[expr {$nf - $held}] post-layout figures FAIL (not declared), e.g. [lindex $first 0] [lindex $first 1] [lindex $first 9] [lindex $first 2] [lindex $first 3] C: [lindex $first 5] (limit [lindex $first 7]) [lindex $first 10]"
    }
    if {$rc && !$held} { error "bench.tcl -view post exited $rc with no FAIL row" }
    if {$rc ni {0 3} || ($nf && $rc != 3)} { error "bench.tcl -view post exited $rc with $nf FAIL row(s) (0 with none, 3 with some)" }
    return "$np post-layout spec figures PASS at the CI points; $held failing, all declared on the unmet list (see build/report.md)"
}
test post_layout_bad_view_rejected {
    expect_fail "*unknown view 'mid'*" $tcl [file join $::etrix_root harness bench.tcl] -view mid
}

# A 3x3 mesh of 100 ohm resistors between two device terminals at opposite
# corners (the case file), plus a 1 fF cap on every node (tau ~ 0.1 ps): the
# elimination must leave only the terminals and give the exact
# corner-to-corner resistance of the mesh, 150 ohm (by symmetry: 1/2 + 1/4 +
# 1/4 + 1/2 of R), and keep the whole capacitance (9 fF).  With tau_max
# below the nodes' tau nothing may be removed.  A wrong Schur complement, a
# lost capacitor, a removed terminal or an ignored tau fails it.
test rc_eliminate_exact_on_a_mesh {
    set mesh [slurp [file join $::etrix_root tests cases mesh3x3.spice]]
    lassign [rc_eliminate $mesh 1e-16 30] t st
    if {[dict get $st eliminated]} { error "[dict get $st eliminated] nodes eliminated with tau_max 0.1 fs, below every node's tau" }
    lassign [rc_eliminate $mesh 1e-12 30] t st
    set g [dict create]; set ctot 0.0
    foreach l [split $t \n] {
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} { dict lappend g [lsort [list $a $b]] $v }
        if {[regexp {^C\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} { set ctot [expr {$ctot + $v}] }
    }
    if {[dict keys $g] ne {{n00 n22}}} { error "after elimination the resistors join [dict keys $g], not just the two terminals" }
    set r [lindex [dict get $g {n00 n22}] 0]
    if {abs($r - 150.0) > 1e-6*150} { error "corner-to-corner R = $r ohm, exact is 150" }
    if {![string match "*Xd1 n00 *" $t] || ![string match "*Xd2 n22 *" $t]} { error "a device terminal was renamed or removed" }
    if {abs($ctot - 9e-15) > 1e-20} { error "total C after elimination [expr {$ctot*1e15}] fF, expected 9 fF" }
    return "mesh of 12 R -> 1 R of [format %.3f $r] ohm between the terminals (exact 150), C kept [format %.2f [expr {$ctot*1e15}]] fF of 9; none removed at tau_max 0.1 fs"
}

# ---- the interconnect corner of each device corner (spec/rc.tcl) ----------
# The OpenRCX decks read a second way: each table found by its header in the
# whole text (string first), the resistance as the fourth number of its
# first row, the isolated line's capacitance as the third number of the row
# before END DIST; ratios to nominal, extremes over the layers.
proc rc_factors_again {} {
    source [file join $::etrix_root spec rc.tcl]
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
    foreach k {min nom max} {
        set t [slurp [file join $dir [dict get $rc_rules $k]]]
        for {set m 1} {$m <= 6} {incr m} {
            set i [string first "Metal $m RESOVER 0\n" $t]
            if {$i < 0} { error "$k: no Metal $m RESOVER 0" }
            set rows [lrange [split [string range $t $i [expr {[string first "END DIST" $t $i]-1}]] \n] 2 end]
            set R($k,$m) [lindex [lindex $rows 0] 3]
            set i [string first "Metal $m OVER 0\n" $t]
            if {$i < 0} { error "$k: no Metal $m OVER 0" }
            set rows [lsearch -all -inline -regexp [split [string range $t $i [expr {[string first "END DIST" $t $i]-1}]] \n] {^[0-9]}]
            set C($k,$m) [lindex [lindex $rows end] 2]
        }
    }
    foreach k {min max} {
        set fr [lmap m {1 2 3 4 5 6} {expr {$R($k,$m)/$R(nom,$m)}}]
        set fc [lmap m {1 2 3 4 5 6} {expr {$C($k,$m)/$C(nom,$m)}}]
        set f [expr {$k eq "max" ? "max" : "min"}]
        dict set out $k [list r [tcl::mathfunc::$f {*}$fr] c [tcl::mathfunc::$f {*}$fc]]
    }
    return $out
}
# each rendered post-layout deck: its cells are those of its substrate
# corner at its device corner's interconnect corner
proc check_post_rc {dir} {
    source [file join $::etrix_root spec rc.tcl]
    set seen {}
    foreach d [glob -directory $dir -type d *] {
        set deck [slurp [file join $d deck.sp]]
        if {![regexp -line {^\.lib \S+ (\S+)$} $deck -> corner]} { error "[file tail $d]: no .lib corner" }
        if {![regexp -line {^\.include (\S+)$} $deck -> inc]} { error "[file tail $d]: no .include" }
        if {![regexp {^cells_post_([a-z]+)_([a-z]+)\.spice$} [file tail $inc] -> sc rc]} { error "[file tail $d]: includes [file tail $inc], no interconnect corner" }
        if {![dict exists $rc_pair $corner] || $rc ne [dict get $rc_pair $corner]} { error "[file tail $d]: device corner $corner on interconnect corner $rc, spec/rc.tcl pairs it with [expr {[dict exists $rc_pair $corner] ? [dict get $rc_pair $corner] : "none"}]" }
        dict set seen $corner $rc
    }
    return $seen
}
test post_layout_rc_corners_are_the_spec_pairs {
    set dir [file join $::build dry post_short]
    lassign [run $::tcl [file join $::etrix_root harness bench.tcl] -view post -set short -dry $dir] rc out
    if {$rc} { error $out }
    set seen [check_post_rc $dir]
    source [file join $::etrix_root spec rc.tcl]
    foreach c {tt ss ff} { if {![dict exists $seen $c]} { error "no post-layout deck at device corner $c" } }
    # the factors: the harness's against the second reading of the decks
    set a [rc_factors]; set b [rc_factors_again]
    foreach k {min max} { foreach w {r c} {
        if {abs([dict get $a $k $w]/[dict get $b $k $w] - 1) > 1e-9} { error "$k $w: harness [dict get $a $k $w], second reading [dict get $b $k $w]" }
    } }
    # and the cards of the netlists the benches included: R and C of the
    # extraction scaled, R_sub as extracted
    set src [slurp [file join $::build pex_sub clamp_pad_min.spice]]
    set nr 0
    foreach rc {nom max min} {
        set f [file join $::build bench_post cells_post_min_$rc.spice]
        if {![file readable $f]} { error "no $f" }
        set t [slurp $f]
        foreach {pat w} {{^Rq1 } r {^Cq1 } c {^Rsub1 } sub} {
            set l0 [lsearch -inline -regexp [split $src \n] $pat]
            set l1 [lsearch -inline -regexp [split $t \n] $pat]
            if {$l0 eq "" || $l1 eq ""} { error "$f: no card matching '$pat'" }
            set want [expr {[lindex $l0 3] * ($w eq "sub" ? 1.0 : [dict get $a $rc $w])}]
            if {abs([lindex $l1 3]/$want - 1) > 1e-5} { error "$f: [lindex $l1 0] [lindex $l1 3], want [format %.6g $want] ($w at $rc)" }
            incr nr
        }
    }
    return "device corners on [join [lmap {c r} $seen {string cat $c = $r}] {, }]; R x [format %.4g [dict get $a max r]] / [format %.4g [dict get $a min r]], C x [format %.4g [dict get $a max c]] / [format %.4g [dict get $a min c]] (max / min) by both readings; $nr cards checked"
}
# the check bites: one deck moved to the wrong interconnect corner, for each
# side (ss on nominal, ff on max), the rest as rendered
test post_rc_check_catches_a_wrong_pair {
    set dir [file join $::build dry post_short]
    set got {}
    foreach {c bad} {ss nom ff max} {
        set d [lindex [glob -directory $dir -type d pulse_clamp_pwr_VV.*_${c}_27 pulse_clamp_pwr_VV.*_${c}_125] 0]
        set f [file join $d deck.sp]
        set t0 [slurp $f]
        if {![regsub -line {^(\.include \S+_)[a-z]+(\.spice)$} $t0 "\\1$bad\\2" t]} { error "could not plant in $f" }
        spit $f $t
        set r [catch {check_post_rc $dir} e]
        spit $f $t0
        if {!$r} { error "$c on $bad passed the check" }
        if {![string match "*[file tail $d]*device corner $c on interconnect corner $bad*" $e]} { error "failed, but not on the planted deck: $e" }
        lappend got "$c on $bad: caught"
    }
    return [join $got {; }]
}
# a deck without a layer's table, and a missing deck, are errors, never a
# factor of 1
test rc_factors_refuse_a_garbled_deck {
    source [file join $::etrix_root spec rc.tcl]
    set src [file join $::env(PDK_ROOT) sky130A libs.tech openlane [dict get $rc_rules max]]
    set d [file join $::build scratch rc]
    file delete -force $d; file mkdir $d
    set g [file join $d garbled.magic]
    spit $g [regsub -all -line {^Metal (\d+) (RESOVER|OVER) 0$} [slurp $src] {Metal \1 \2 9}]
    set got {}
    foreach f [list $g [file join $d none.magic]] {
        if {![catch {rc_deck_values $f} e]} { error "[file tail $f] read as a deck" }
        lappend got "[file tail $f]: $e"
    }
    return [join $got {; }]
}

# The kit well cards' sidewall knee (deck_well_fcs, harness/lib.tcl): every
# card reached from the deck's top-level X lines, through nested subckts,
# gets one altermod line at the head of the control block, named as
# ngspice names it; a card in a subckt no X line reaches gets none; a deck
# without cards is left as it is; a missing include and a deck with cards
# but no control block are refused; ngspice's refusal of an altermod name
# fails the run (ng_result).
test well_cards_get_their_knee_moved_by_name {
    set d [file join $::build wellfcs_case]
    file delete -force $d; file mkdir $d
    spit [file join $d cells.spice] ".subckt inner a b vss\nXwell_nw3 vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=74 perim=106\nR1 a b 1\n.ends inner\n.subckt clamp_flat pad vss\nXwell_nw2 vss pad sky130_fd_pr__model__parasitic__diode_pd2nw area=242 perim=372\nXi pad n1 vss inner\n.ends clamp_flat\n.subckt clamp pad vss\nXrc pad vss clamp_flat\n.ends clamp\n.subckt unused a vss\nXwell_nw9 vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=1 perim=4\n.ends unused\n"
    set deck ".lib x tt\n.include [file join $d cells.spice]\n.temp 27\nXdut zap 0 clamp\nV1 zap 0 1\n.control\ntran 1n 10n\nquit\n.endc\n.end\n"
    set out [deck_well_fcs $deck]
    set am [regexp -all -inline -line {^altermod.*$} $out]
    set want [list "altermod xdut.xrc.xi.xwell_nw3:diodeint fcs=0.95" "altermod xdut.xrc.xwell_nw2:diodeint fcs=0.95"]
    if {$am ne $want} { error "altermod lines {$am}, want {$want}" }
    if {[string first ".control\n[lindex $want 0]" $out] < 0} { error "not at the head of the control block:\n$out" }
    set plain ".temp 27\nR1 a 0 1\n.control\ntran 1n 10n\n.endc\n"
    if {[deck_well_fcs $plain] ne $plain} { error "a deck without well cards changed" }
    if {![catch {deck_well_fcs [string map [list [file join $d cells.spice] [file join $d none.spice]] $deck]} e] || ![string match "*include*missing*" $e]} { error "missing include: '$e'" }
    if {![catch {deck_well_fcs [string map {".control\ntran 1n 10n\nquit\n.endc\n" ""} $deck]} e] || ![string match "*no control block*" $e]} { error "no control block: '$e'" }
    # a name ngspice does not know fails the run, never passes silently
    set p [ng_parse $d "Error: no such device or model name xdut.xrc.xwell_nwx:diodeint\nt_end = 1e-08\n" 0 "" {}]
    if {[dict get $p ok]} { error "ngspice's refusal of an altermod name was not a failure" }
    set r [dict get $p why]
    return "2 cards reached (one nested), 1 unreached left; plain deck unchanged; missing include and no control block refused; '$r'"
}
