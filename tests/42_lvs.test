# tests/42_lvs.test -- LVS at the edge of its property tolerances, and the
# port order of every cell that is instanced by position (spec/ports.tcl).
#
# LVS damages: on a scratch copy of the tree the layout is drawn first
# from the undamaged netlists (the layouts draw every device from the
# netlists' own values), then only the schematic side is damaged (the cell
# netlist in the scratch copy) and LVS is run again on the same read-back
# (signoff.tcl reuses a drawn layout, have_layout).  Each damage sits at
# 1.5 x and at 0.5 x the tolerance netgen applies, read from the tightened
# setup the harness writes (netgen_setup, build/kit/sky130A_setup_tight.tcl):
# just past it LVS alone must fail, just inside it must pass.
#
# Port order: netgen matches a top cell's pins by name, so a .subckt line
# with two ports exchanged passes LVS while every positional instance (the
# benches' DUT lines, a tile, a hand-over view) is wired to the wrong pins.
# spec/ports.tcl holds the order; ports_check (harness/lib.tcl) holds it
# against the netlists, the R+C wrappers and the layouts' read-back.
package require sha1

# ---- a drawn scratch copy, and damaged copies of it ------------------------
# The cells the damages need, drawn once in build/scratch/lvs_base: det_rc_hi
# (MOS W and L), dstring_k1 (diode area), scr_p and clamp_pwr (a child's
# ports exchanged; clamp_pwr holds scr_p and det_rc_hi), clamp_pad (its own
# ports exchanged).  The undamaged LVS of each is the control: it must pass,
# and it writes the scratch copy's netgen setup, which the tolerances are
# read from.
set ::lvs_cells {det_rc_hi dstring_k1 scr_p clamp_pwr clamp_pad}
proc lvs_base {} {
    if {[info exists ::lvs_base]} { return $::lvs_base }
    # drawn once: a failure is remembered, not drawn again by every test
    if {[info exists ::lvs_base_err]} { error $::lvs_base_err }
    set d [scratch_tree lvs_base]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set so [file join $d harness signoff.tcl]
    lassign [run tclsh $so layout -cells $::lvs_cells] rc out
    if {$rc} { set ::lvs_base_err "the scratch copy's layout failed: [lindex [regexp -inline -line {^FAIL.*$} $out] 0]"; error $::lvs_base_err }
    lassign [run tclsh $so lvs -cells $::lvs_cells] rc out
    if {$rc} { set ::lvs_base_err "the undamaged cells fail LVS: [lindex [regexp -inline -line {^FAIL.*$} $out] 0]"; error $::lvs_base_err }
    set ::lvs_base $d
    return $d
}
# a copy of the drawn scratch tree for one damage
proc lvs_copy {name} {
    set b [lvs_base]
    set d [file join $::build scratch lvs_$name]
    file delete -force $d
    file copy $b $d
    return $d
}
# The line of instance 'inst' inside '.subckt sub' of netlist f: 'from'
# replaced by 'to', exactly once (a cell file can hold several subckts
# with the same instance names: det_rc_hi and det_rc_lo).
proc damage_inst {f sub inst from to} {
    set out {}; set in 0; set n 0
    foreach l [split [slurp $f] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $l -> s]} { set in [expr {$s eq $sub}] }
        if {$in && [lindex $l 0] eq $inst} {
            set i [string first $from $l]
            if {$i >= 0 && [string first $from $l [expr {$i+1}]] < 0} {
                set l [string replace $l $i [expr {$i+[string length $from]-1}] $to]
                incr n
            }
        }
        lappend out $l
    }
    if {$n != 1} { error "could not plant: '$from' not once in $inst of $sub ($f)" }
    spit $f [join $out \n]
}
# the .subckt line of 'cell' in netlist f with the ports a and b exchanged
proc swap_ports {f cell a b} {
    set t [slurp $f]
    if {![regexp -line -indices "^\\.subckt $cell (.*)\$" $t -> r]} { error "could not plant: no .subckt $cell in $f" }
    set p [string range $t {*}$r]
    set ia [lsearch -exact $p $a]; set ib [lsearch -exact $p $b]
    if {$ia < 0 || $ib < 0} { error "could not plant: $a or $b not a port of $cell ($p)" }
    lset p $ia $b; lset p $ib $a
    spit $f [string replace $t {*}$r [join $p]]
    return "[expr {$ia+1}] and [expr {$ib+1}]"
}
# LVS of 'cells' in scratch copy d on the layout drawn before the damage.
# Returns dict cell -> its verdict line.  The GDS must be the undamaged
# one: its checksum equals the base copy's, so the damage cannot have
# moved a DRC figure (DRC reads only the GDS) and is not run.
proc lvs_on {d cells} {
    set b [lvs_base]
    foreach c $cells {
        # have_layout (signoff.tcl): without these LVS would redraw from
        # the damaged netlist and compare it with itself
        foreach f [list readback/$c.spice readback/$c.gds $c.gds] {
            if {![file exists [file join $d build layout $c $f]]} { error "$c: no drawn layout in the scratch copy ($f)" }
        }
    }
    lassign [run tclsh [file join $d harness signoff.tcl] lvs -cells $cells] rc out
    set res [dict create]
    foreach c $cells {
        if {[regexp -line "^\\S+\\s+$c\\s+layout\\s.*\$" $out m]} { error "LVS redrew the layout of $c: $m" }
        set l [lindex [regexp -inline -line "^(PASS|FAIL)\\s+$c\\s+lvs\\s.*\$" $out] 0]
        if {$l eq ""} { error "no LVS verdict for $c: [string range $out 0 300]" }
        dict set res $c [regsub -all {\s+} $l " "]
        set g1 [sha1::sha1 -hex -file [file join $b build layout $c $c.gds]]
        set g2 [sha1::sha1 -hex -file [file join $d build layout $c $c.gds]]
        if {$g1 ne $g2} { error "$c: the GDS of the damaged copy differs from the undamaged one ($g2 vs $g1)" }
    }
    return $res
}
# the tolerance netgen applies to property 'prop' of device 'dev', parsed
# from the setup file the harness wrote (the same in -circuit1 and -circuit2)
proc setup_tolerance {setup dev prop} {
    set found {}
    foreach blk [lrange [split [string map [list "set devices \{\}" \x01] [slurp $setup]] \x01] 1 end] {
        set devs {}
        foreach {- names} [regexp -all -inline -line {^\s*lappend devices\s+(.*)$} $blk] { lappend devs {*}$names }
        if {$dev ni $devs} continue
        foreach {- spec} [regexp -all -inline -line {^\s*property "-circuit[12] \$dev" tolerance (.*)$} $blk] {
            foreach pv $spec { if {[lindex $pv 0] eq $prop} { lappend found [lindex $pv 1] } }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1 || ![string is double -strict $found]} { error "$setup: tolerance of $prop for $dev not found once ({$found})" }
    return $found
}
# netgen's own line for a property error: 'w circuit1: 40 circuit2: 40.06
# (delta=0.15%, cutoff=0.1%)'
proc netgen_prop_line {d cell prop} {
    set f [file join $d build layout $cell lvs lvs.out]
    if {![file readable $f]} { return "" }
    string trim [lindex [regexp -inline -line "^\\s*$prop circuit1: .*\$" [slurp $f]] 0]
}
# One property damage at 1.5 x and 0.5 x the tolerance: the instance's
# '<key>={param}' becomes the rendered value times (1 + m x tol).
proc tol_edge {name cell file inst key param dev prop} {
    set b [lvs_base]
    set tol [setup_tolerance [file join $b build kit sky130A_setup_tight.tcl] $dev $prop]
    set v0 [dict get [load_params] $param]
    set res {}
    foreach m {1.5 0.5} want {FAIL PASS} {
        set d [lvs_copy ${name}_$m]
        set v [format %.10g [expr {$v0 * (1 + $m*$tol)}]]
        damage_inst [file join $d cells $file $file.spice] $cell $inst "$key=\{$param\}" "$key=$v"
        set l [dict get [lvs_on $d $cell] $cell]
        set got [lindex [split $l " "] 0]
        if {$got ne $want} { error "$inst $key=$v ($m x the tolerance $tol) in $cell: LVS $got, want $want: $l" }
        if {$want eq "FAIL" && ![string match "*property errors in $cell*" $l]} { error "$inst $key=$v failed LVS, but not for a property error: $l" }
        set np [netgen_prop_line $d $cell $prop]
        lappend res "$key=$v ([format %+.3g [expr {$m*$tol*100}]] %) $got[expr {$np ne "" ? " ($np)" : ""}]"
        if {$want eq "FAIL"} { set caught_line $l }
    }
    return [list "$cell $inst $prop, rendered $key=$v0, tolerance [expr {$tol*100}] % (build/kit/sky130A_setup_tight.tcl): [join $res {; }]; the GDS unchanged (same sha1), so DRC unaffected" $caught_line]
}

fault mos_w_past_tolerance "LVS property check (netgen, det_rc_hi)"
test lvs_mos_w_fails_past_its_tolerance_and_passes_inside {
    lassign [tol_edge mos_w det_rc_hi det_rc Xmp W w_pinv sky130_fd_pr__pfet_g5v0d10v5 w] msg line
    caught mos_w_past_tolerance $line
    return $msg
}
fault mos_l_past_tolerance "LVS property check (netgen, det_rc_hi)"
test lvs_mos_l_fails_past_its_tolerance_and_passes_inside {
    lassign [tol_edge mos_l det_rc_hi det_rc Xmp L l_inv sky130_fd_pr__pfet_g5v0d10v5 l] msg line
    caught mos_l_past_tolerance $line
    return $msg
}
fault diode_area_past_tolerance "LVS property check (netgen, dstring_k1)"
test lvs_diode_area_fails_past_its_tolerance_and_passes_inside {
    lassign [tol_edge dio_area dstring_k1 dstring Xd1 area area_d sky130_fd_pr__diode_pd2nw_05v5 area] msg line
    caught diode_area_past_tolerance $line
    return $msg
}

# A child's ports exchanged in its .subckt line (after the layout is
# drawn): the child alone still passes LVS (netgen matches its pins by
# name), the parent that instances it by position must fail.
proc child_swap {name child file a b parent} {
    set d [lvs_copy $name]
    set pos [swap_ports [file join $d cells $file $file.spice] $child $a $b]
    set r [lvs_on $d [list $child $parent]]
    set lc [dict get $r $child]; set lp [dict get $r $parent]
    # (a verdict line is text, not a Tcl list: its first word by split)
    if {[lindex [split $lc " "] 0] ne "PASS"} { error "$child with ports $a/$b exchanged failed its own LVS (its pins match by name): $lc" }
    if {[lindex [split $lp " "] 0] ne "FAIL"} { error "$child with ports $a/$b exchanged passed the LVS of $parent: $lp" }
    if {![regexp {unmatched nets|pin} $lp]} { error "$parent failed, but not for a net or pin mismatch: $lp" }
    return [list "$child ports $pos ('$a' <-> '$b') exchanged: $child alone PASS (pins by name); $parent FAIL -- [regsub {^FAIL \S+ lvs } $lp {}]" $lp]
}
fault child_ports_swapped_scr_p "LVS of the parent (netgen, clamp_pwr)"
test lvs_parent_fails_on_exchanged_ports_of_scr_p {
    lassign [child_swap swap_scr_p scr_p scr_p ptrig nw clamp_pwr] msg line
    caught child_ports_swapped_scr_p $line
    return $msg
}
fault child_ports_swapped_det_rc_hi "LVS of the parent (netgen, clamp_pwr)"
test lvs_parent_fails_on_exchanged_ports_of_det_rc_hi {
    # bot (clamp_pwr's cat) and trig (ptrig): two pins on different nets
    # of the parent (foot and vss both sit on vss there, so exchanging
    # those two would be no change at all)
    lassign [child_swap swap_det det_rc_hi det_rc bot trig clamp_pwr] msg line
    caught child_ports_swapped_det_rc_hi $line
    return $msg
}

# ---- port order at the top level -----------------------------------------
# ports_check run inside a scratch copy (its own tree and build/)
proc ports_check_in {d views} {
    spit [file join $d ports_check.tcl] {source [file join [file dirname [info script]] harness lib.tcl]
foreach l [ports_check [lindex $argv 0] n] { puts $l }
puts "checked [llength $n]"
}
    lassign [run tclsh [file join $d ports_check.tcl] $views] rc out
    if {$rc || ![regexp -line {^checked (\d+)$} $out -> n]} { error "ports_check in $d: $out" }
    return [list [lsearch -all -inline -regexp [split $out \n] {^ports: }] $n]
}
fault top_ports_swapped "port-order check (spec/ports.tcl; bench.tcl refuses)"
test top_level_ports_swapped_pass_lvs_and_fail_the_port_check {
    # vdd and vss exchanged in '.subckt clamp_pad' after the layout is
    # drawn: LVS passes (top-level pins by name), and only the port-order
    # check sees it; bench.tcl stops on it before writing a deck
    set d [lvs_copy swap_top]
    set pos [swap_ports [file join $d cells clamp_pad clamp_pad.spice] clamp_pad vdd vss]
    set l [dict get [lvs_on $d clamp_pad] clamp_pad]
    if {[lindex [split $l " "] 0] ne "PASS"} { error "clamp_pad with vdd/vss exchanged failed LVS (netgen is expected to match top pins by name): $l" }
    lassign [ports_check_in $d netlist] bad n
    set mine [lsearch -all -inline $bad "ports: clamp_pad: *"]
    if {[llength $mine] != 1 || ![string match "*positions $pos *" [lindex $mine 0]]} { error "the port check did not name clamp_pad and positions $pos in one line: $bad" }
    lassign [run tclsh [file join $d harness bench.tcl] -set short -dry [file join $d build dry]] rc out
    if {$rc != 2 || ![string match "*ERROR: ports: clamp_pad:*positions $pos *" $out]} { error "bench.tcl did not refuse the exchanged ports (rc $rc): [string range $out 0 300]" }
    if {[file exists [file join $d build dry]]} { error "bench.tcl wrote decks before refusing" }
    caught top_ports_swapped [lindex $mine 0]
    return "clamp_pad vdd/vss (positions $pos) exchanged: LVS $l; [lindex $mine 0]; bench.tcl: [lindex [regexp -inline -line {^ERROR: .*$} $out] 0]"
}
test ports_netlists_and_rc_wrappers_follow_spec_ports {
    set bad [ports_check {netlist pex} n]
    if {[llength $bad]} { error "[llength $bad] disagreement(s): [join $bad { | }]" }
    set cells [dict keys [port_order]]
    return "[llength $cells] cells in spec/ports.tcl; [llength $n] views agree: [join [lsort -unique [lmap x $n {lindex $x 1}]] {, }]"
}
test ports_layouts_follow_spec_ports {
    # the layouts of this tree (build/layout, where drawn) and the ones the
    # LVS damages drew from the present scripts (build/scratch/lvs_base)
    set bad [ports_check layout n]
    lassign [ports_check_in [lvs_base] layout] bad2 n2
    set all [lsort -unique [concat $bad [lmap x $bad2 {string map {"build/layout" "build/scratch/lvs_base/build/layout"} $x}]]]
    if {[llength $all]} { error "[llength $all] layout(s) order their ports otherwise: [join $all { | }]" }
    return "[expr {[llength $n] + $n2}] GDS read-backs ([llength $n] in build/layout, $n2 drawn here) order their ports as spec/ports.tcl"
}

# ---- the benches connect every DUT pin by name -------------------------------
# No bench or bench.tcl line instances a cell by positional text: every
# instance of a cell of spec/ports.tcl is written by inst_line.
test bench_dut_lines_are_built_from_pin_names {
    set cells [dict keys [port_order]]
    set hits {}
    foreach f [concat [glob -directory [file join $::etrix_root benches] *.sp] [list [file join $::etrix_root harness bench.tcl]]] {
        set n 0
        foreach l [split [slurp $f] \n] {
            incr n
            # a literal 'X<name> <node> ... <cell>' (in a deck, or quoted in bench.tcl)
            foreach {- inst} [regexp -all -inline {(?:^|["\{]|\\n)\s*(X\S+(?:\s+[^\s"\}\[\]$\\]+)+)(?=\s*(?:["\}]|\\n|$))} $l] {
                if {[lindex $inst end] ni $cells} continue
                lappend hits "[file tail $f]:$n: $inst"
            }
        }
    }
    if {[llength $hits]} { error "positional instance text: [join $hits { | }]" }
    return "no positional instance of [llength $cells] cells in benches/*.sp or harness/bench.tcl"
}
# What each rendered deck connects, stated from the bench conditions
# (spec/spec.tcl cond; the modes of cells/clamp_pad/clamp_pad.spice):
# the zap modes by the pin the current goes into and the reference pin;
# the third rail of clamp_pad floats on rfl, but is tied to the reference
# in the ND holding traces (VSS on the pad, as on a powered chip).  The
# sense taps go to their own nodes.  The glitch goes on the trigger node
# of its SCR, against its emitter side (cathode for a p-trigger, anode for
# an n-trigger).
proc deck_dut_maps {deck} {
    set order [port_order]
    set maps [dict create]
    foreach l [split $deck \n] {
        if {![regexp {^X} $l] || ![dict exists $order [lindex $l end]]} continue
        set cell [lindex $l end]
        set nodes [lrange $l 1 end-1]
        set pins [dict get $order $cell]
        if {[llength $nodes] != [llength $pins]} { error "[lindex $l 0]: [llength $nodes] nodes for $cell ($pins)" }
        set m [dict create]
        foreach p $pins n $nodes { dict set m $p $n }
        dict set maps [lindex $l 0] [list $cell $m]
    }
    return $maps
}
proc expect_pins {what m want} {
    dict for {p n} $want {
        if {[dict get $m $p] ne $n} { error "$what: pin $p on '[dict get $m $p]', the bench condition puts it on '$n' ([dict get $m])" }
    }
}
proc check_dut_decks {dir} {
    set zap {VV {vdd vss} PS {pad vss} PSC100 {pad vss} NS {vss pad} ND {vdd pad} NDF {vdd pad} PD {pad vdd}}
    set taps {clamp_pwr {ptrig trp cat cat} clamp_pad {ptrig trp ntrig trn cat_p catp cat_n catn}}
    set n 0; set ninst 0
    foreach dd [lsort [glob -directory $dir -type d *]] {
        set name [file tail $dd]
        if {![regexp {^(hold_ll|hold|pulse|pwrup|glitch|hotplug|leak|tlp|trigneed|trig|mc)_(clamp_pad|clamp_pwr|det_rc)_([A-Za-z0-9]+)(?:\.[a-z]+)?_} $name -> bench cell mode]} { error "deck $name: name not understood" }
        set deck [slurp [file join $dd deck.sp]]
        set maps [deck_dut_maps $deck]
        if {$bench eq "mc"} continue
        if {![dict size $maps]} { error "deck $name instances no cell" }
        incr ninst [dict size $maps]
        switch $bench {
            hold - hold_ll - pulse - tlp {
                lassign [dict get $zap $mode] pz pr
                lassign [dict get $maps Xdut] c m
                set want [dict create $pz zap $pr zref {*}[dict get $taps $c]]
                if {$c eq "clamp_pad"} {
                    set third [lindex [lmap p {pad vdd vss} {expr {$p in [list $pz $pr] ? [continue] : $p}}] 0]
                    dict set want $third [expr {$mode eq "ND" && $bench in {hold hold_ll} ? "zref" : "rfl"}]
                }
                expect_pins "$name Xdut" $m $want
            }
            pwrup {
                lassign [dict get $maps Xdut] c m
                expect_pins "$name Xdut" $m [dict create vdd vdd vss dvss {*}[expr {$c eq "clamp_pad" ? {pad vdd} : {}}] {*}[dict get $taps $c]]
                if {![regexp -line {^Vam_vss dvss 0 0$} $deck]} { error "$name: no ammeter on the vss pin" }
            }
            glitch {
                lassign [dict get $maps Xdut] c m
                expect_pins "$name Xdut" $m [dict create vdd vdd vss 0 {*}[expr {$c eq "clamp_pad" ? {pad pad} : {}}] {*}[dict get $taps $c]]
                if {![regexp -line {^Sg gmid (\S+) } $deck -> gnode] || ![regexp -line {^Bg gsrc 0 V = v\((\S+)\)} $deck -> gref]} { error "$name: glitch source not found" }
                set wn [dict get $m [expr {$mode eq "Gn" ? "ntrig" : "ptrig"}]]
                set wr [dict get $m [expr {$mode eq "Gn" ? "vdd" : ($c eq "clamp_pad" ? "cat_p" : "cat")}]]
                if {$gnode ne $wn || $gref ne $wr} { error "$name: glitch on $gnode against $gref, the DUT's trigger is $wn against $wr" }
            }
            hotplug {
                lassign [dict get $maps Xdut] c m
                # clamp_pad plugged with the pad driven with the rail (HP)
                # and held at ground (HN)
                set pad [expr {$c eq "clamp_pad" ? [dict get {HP {pad vdd} HN {pad 0}} $mode] : {}}]
                expect_pins "$name Xdut" $m [dict create vdd vdd vss 0 {*}$pad {*}[dict get $taps $c]]
            }
            leak {
                foreach {i s} {Xdl l Xdh h} {
                    lassign [dict get $maps $i] c m
                    expect_pins "$name $i" $m [dict create vdd vdd$s vss 0 {*}[expr {$c eq "clamp_pad" ? [list pad pad$s] : {}}]]
                }
            }
            trig {
                lassign [dict get $maps Xdet] c m
                # det_rc_hi for the p-trigger (TRIG), det_rc_lo for the
                # n-trigger (TRIGN)
                if {$c ne [dict get {TRIG det_rc_hi TRIGN det_rc_lo} $mode]} { error "$name: detector $c for mode $mode" }
                expect_pins "$name Xdet" $m {top top bot 0 foot 0 trig trig vss 0}
            }
            trigneed {
                # the bare SCR of the path: anode on the ramped supply's
                # node, cathode at 0, the trigger on the current source's
                # node, scr_pv's n-well on an unpowered VDD (rfl-like nwf)
                lassign [dict get $maps Xs] c m
                set want [dict get {VV {scr_p {an an cat 0 ptrig trg nw nwx vss 0}} PS {scr_pv {an an cat 0 ptrig trg nw nwf vss 0}} ND {scr_n {an an cat 0 ntrig trg pw pwx vss 0}}} $mode]
                if {$c ne [lindex $want 0]} { error "$name: SCR $c for path $mode, want [lindex $want 0]" }
                expect_pins "$name Xs" $m [lindex $want 1]
                if {$mode eq "PS" && (![regexp -line {^Rfl nwf 0 1Meg$} $deck] || ![regexp -line {^Cfl nwf 0 10p$} $deck])} { error "$name: scr_pv's n-well not on an unpowered VDD (10 pF, 1 Mohm)" }
            }
        }
        incr n
    }
    return [list $n $ninst]
}
test decks_connect_each_dut_pin_as_the_bench_conditions_say {
    set dir [file join $::build dry ports]
    lassign [run tclsh [file join $::etrix_root harness bench.tcl] -set short -dry $dir] rc out
    if {$rc} { error $out }
    lassign [check_dut_decks $dir] n ninst
    return "$n decks of the short set, $ninst cell instances: every DUT pin on the node its bench condition names"
}
test deck_check_catches_a_dut_pin_on_the_wrong_node {
    # the PS zap planted on the vdd pin (pad floating) in a scratch copy's
    # bench.tcl: the decks still render, the check must name the pin
    set d [scratch_tree ports_dut]
    file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
    set f [file join $d harness bench.tcl]
    set t [slurp $f]
    set from "dict set zapdut clamp_pad,PS     \[dut clamp_pad \[list pad zap vdd rfl "
    if {[string first $from $t] < 0} { error "could not plant" }
    spit $f [string map [list $from "dict set zapdut clamp_pad,PS     \[dut clamp_pad \[list pad rfl vdd zap "] $t]
    lassign [run tclsh $f -set short -only pulse -dry [file join $d build dry]] rc out
    if {$rc} { error "the planted decks did not render: $out" }
    if {![catch {check_dut_decks [file join $d build dry]} e]} { error "a PS zap on the vdd pin passed the deck check" }
    if {![string match "*pulse_clamp_pad_PS.*pin pad on 'rfl'*'zap'*" $e]} { error "the deck check failed, but not on the pad pin: $e" }
    return $e
}
