# tests/57_budget.test -- the power-up current budget by device
# (harness/budget.tcl): the flattener on a case of our own with its
# expected flat text, the ammeters and their groups, Kirchhoff on a
# kit-free run of ngspice (passing as built; failing on a missing and on a
# reversed ammeter), the refusals on missing inputs (one line each), the
# ranking and the worst point on unequal inputs in both orders, and the
# budget of clamp_pad against the bench's own power-up figure.
source [file join $::etrix_root harness budget.tcl]
set ::bud_dir [file join $::build scratch budget]
file delete -force $::bud_dir
file mkdir $::bud_dir

# the case's DUT line: pad and vdd on the supply node vdd, vss on dvss
set ::bud_case [file join $::etrix_root tests cases budget_flat.spice]
set ::bud_dut "Xdut vdd vdd dvss tp outer"
test budget_flattener_gives_the_expected_flat_text {
    set subs [budget_subckts [slurp $::bud_case]]
    set got [budget_flat_text [budget_flatten $subs $::bud_dut]]
    set want [join [lsearch -all -inline -not -regexp [split [string trim [slurp [file join $::etrix_root tests cases budget_flat.expect]]] \n] {^\*}] \n]
    if {$got ne $want} {
        set gl [split $got \n]; set wl [split $want \n]
        for {set i 0} {$i < max([llength $gl], [llength $wl])} {incr i} {
            if {[lindex $gl $i] ne [lindex $wl $i]} { error "line [expr {$i+1}]: got '[lindex $gl $i]', want '[lindex $wl $i]' ([llength $gl] lines, want [llength $wl])" }
        }
    }
    return "[llength [split $got \n]] flat cards as expected (tests/cases/budget_flat.expect)"
}
test budget_ammeters_cut_both_nets_and_group_c_per_net_pair {
    set leaves [budget_flatten [budget_subckts [slurp $::bud_case]] $::bud_dut]
    lassign [budget_meter $leaves vdd dvss] text meters inside
    # every node of the supply net touched by a leaf crossing the cut gets a
    # supply-side ammeter, every vss node a return-side one; the wiring R
    # xi<n>.rw (both ends on the supply net) and cp (pad to vdd) cross no cut
    set want {
        xi1.xq {supply return} xi1.r1 supply C(xi1.mid->vss) return C(pad->vss) {supply return}
        xi2.xq {supply return} xi2.r1 supply C(xi2.mid->vss) return C(vdd->vss) {supply return}
        rsub1 return d1 {supply return}
    }
    set got [dict create]
    foreach m $meters { lassign $m src side grp; dict lappend got $grp $side }
    dict for {g sides} $want {
        if {![dict exists $got $g]} { error "no ammeter for $g (groups: [dict keys $got])" }
        if {[lsort [dict get $got $g]] ne [lsort $sides]} { error "$g: ammeters on [dict get $got $g], want $sides" }
    }
    foreach g [dict keys $got] { if {![dict exists $want $g]} { error "an ammeter for $g, which crosses no cut" } }
    if {$inside != 3} { error "$inside leaves inside one net, want 3 (xi1.rw, xi2.rw, cp)" }
    # the wiring R sits between the pin and its terminal node, the ammeter
    # between that node and the C card
    foreach l {{r.xi1.rw vdd xi1.a.t1 0.5} {Vbs5 xi1.a.t1 bs5 0} {c.xi1.c2 bs5 br6 2f}} {
        if {[lsearch -exact [split $text \n] $l] < 0} { error "no card '$l' in the metered text" }
    }
    return "[llength $meters] ammeters in [dict size $got] groups; $inside leaves inside one net carry none"
}
test budget_flattener_refuses_what_it_cannot_flatten {
    set res {}
    foreach {text inst pat} {
        ".subckt a p q w=1\nR1 p q 1\n.ends a" "X1 n1 n2 a" "*has parameters*"
        ".subckt a p q\nR1 p q 1\n" "X1 n1 n2 a" "*has no .ends*"
        ".subckt a p q\nE1 p q p q 2\n.ends a" "X1 n1 n2 a" "*type 'e' is not handled*"
        ".subckt a p q\nR1 p q 1\n.ends a\n.subckt b p q\nX1 p q a m=2\n.ends b" "X1 n1 n2 b" "*passes parameters to the project's subckt a*"
        ".subckt a p q\nR1 p q 1\n.ends a" "X1 n1 n2 n3 a" "*3 nodes*2 pins*"
    } {
        if {![catch {budget_flatten [budget_subckts $text] $inst} e]} { error "accepted: $text" }
        if {![string match $pat $e]} { error "refused for another reason (want $pat): $e" }
        lappend res $e
    }
    return [join $res "; "]
}

# Kirchhoff on a run: a kit-free DUT (R, C, D: no model load) in the
# power-up bench's frame, run through budget_deck and ngspice_many.
set ::bud_cells {
.model dmod d is=1e-14 cjo=1p
.subckt inner2 a b vss
R1 a b 1Meg
C1 b vss 10p
R2 a mid 2Meg
C2 mid vss 10p
.ends inner2
.subckt outer2 pad vdd vss tap
Xi1 pad n1 vss inner2
Xi2 vdd n1 vss inner2
Rn1 n1 vss 1Meg
D1 vss pad dmod
Rtap tap n1 10k
.ends outer2
}
proc bud_deck {} {
    return "* tests/57_budget.test: a kit-free DUT in benches/pwrup.sp's frame
.include [file join $::bud_dir cells.sp]
.temp 27
Vdd vdd 0 pwl(0 0 1m 1.8 1.2m 1.8)
Xdut vdd vdd dvss tp outer2
Vam_vss dvss 0 0
.control
stop after 3000
tran 0.5u 1.2m 0 2u uic
let isup = -i(vdd)
meas tran ipk max isup from=0 to=1.2m
wrdata [file join $::bud_dir wave.txt] isup v(vdd)
quit
.endc
.end
"
}
# the budget deck of the case, its waves into folder <name>
proc bud_build {name} { budget_deck [bud_deck] $::bud_cells [file join $::bud_dir $name] }
# run budget deck 'deck' (its meters 'meters') in folder <name> (the one
# it was built for); {1 figures} or {0 the error of budget_measure}
proc bud_run {name deck meters nfiles} {
    set dir [file join $::bud_dir $name]
    set r [dict get [ngspice_many [list [list $name $dir $deck]]] $name]
    if {[catch {budget_measure $r $meters $dir $nfiles} fig]} { return [list 0 $fig] }
    return [list 1 $fig]
}
spit [file join $::bud_dir cells.sp] $::bud_cells
test budget_kirchhoff_holds_on_a_run_and_the_static_current_is_ohms_law {
    lassign [bud_build ok] deck meters info
    lassign [bud_run ok $deck $meters [dict get $info nfiles]] ok fig
    if {!$ok} { error "the built deck failed: $fig" }
    # at 1.19 ms, 1.8 V through the two R1 in parallel (0.5 Mohm) and Rn1
    # (1 Mohm): 1.2 uA, each R1 0.6 uA from the supply, Rn1 1.2 uA to VSS
    set ist [dict get $fig ist]
    if {abs($ist/1.2e-6 - 1) > 1e-3} { error [format "static supply current %.6g A, Ohm's law 1.2 uA" $ist] }
    foreach {side g want} {sup xi1.r1 0.6e-6 sup xi2.r1 0.6e-6 ret rn1 1.2e-6} {
        set v [lindex [dict get $fig $side $g] 1]
        if {abs($v/$want - 1) > 1e-3} { error [format "%s (%s side) static %.6g A, want %.6g A" $g $side $v $want] }
    }
    return "peak [show [dict get $fig ipk] {A 1}] at [show [dict get $fig tpk] {s 1}], static [show $ist {A 1}]; Kirchhoff residual [show [dict get $fig kcl] {A 1}]"
}
test budget_kirchhoff_fails_on_a_missing_or_reversed_ammeter {
    set res {}
    # (1) a supply-side ammeter reversed in the deck: its leaf's current
    # counts with the wrong sign
    lassign [bud_build reversed] deck meters info
    set nf [dict get $info nfiles]
    set src [lindex [lsearch -inline -index 2 $meters xi1.r1] 0]
    set rev [regsub -line -nocase "^$src vdd (\\S+) 0\$" $deck "$src \\1 vdd 0"]
    if {$rev eq $deck} { error "no ammeter line '$src vdd ... 0' to reverse" }
    lassign [bud_run reversed $rev $meters $nf] ok fig
    if {$ok || ![string match "Kirchhoff *supply-side ammeters sum to*" $fig]} { error "a reversed ammeter passed or failed for another reason: $fig" }
    lappend res "reversed $src: $fig"
    # (2) an ammeter left out of the sum (the deck as built): the return side
    # falls short
    lassign [bud_build missing] deck meters info
    set src [lindex [lsearch -inline -index 2 $meters rn1] 0]
    set short [lsearch -all -inline -not -index 0 $meters $src]
    lassign [bud_run missing $deck $short $nf] ok fig
    if {$ok || ![string match "Kirchhoff *return-side ammeters sum to*" $fig]} { error "a sum without $src passed or failed for another reason: $fig" }
    lappend res "without $src: $fig"
    # (3) an ammeter gone from the deck (its leaf wired to the net): no
    # column, no figure
    lassign [bud_build gone] deck meters info
    set src [lindex [lsearch -inline -index 2 $meters xi2.r1] 0]
    set node [string range $src 1 end]
    set gone [regsub -line -nocase "^$src vdd $node 0\n" $deck ""]
    set gone [regsub -line "^(r\\.xi2\\.r1) $node " $gone "\\1 vdd "]
    lassign [bud_run gone $gone $meters $nf] ok fig
    if {$ok} { error "a deck without ammeter $src gave figures" }
    lappend res "$src gone: $fig"
    # and the check itself on numbers: a meter without a value is an error,
    # never a 0
    if {![catch {budget_kcl 1e-9 {{v1 supply a} {v2 supply b} {v3 return a}} {v1 0.5e-9 v3 1e-9} test} e] || ![string match "*v2 (supply side) has no value*" $e]} { error "a meter without a value: '$e'" }
    return [join $res "; "]
}
test budget_kirchhoff_tolerance_edge {
    # 1e-3 relative above 1 nA, 1 pA below: just inside passes, just
    # outside fails, on each side
    set m {{a supply x} {b return x}}
    foreach {isup d ok} {1e-6 0.99e-9 1 1e-6 1.01e-9 0 1e-10 0.99e-12 1 1e-10 1.01e-12 0} {
        foreach side {a b} {
            set v [dict create a $isup b $isup]
            dict set v $side [expr {$isup + $d}]
            set r [catch {budget_kcl $isup $m $v edge} e]
            if {$r == $ok} { error [format "isup %g A, %s off by %g A: %s" $isup $side $d [expr {$ok ? "failed: $e" : "passed"}]] }
        }
    }
}

# ---- refusals: one clear line each ------------------------------------------------
proc bud_one_line {pat args} {
    lassign [run {*}$args] rc out
    if {$rc == 0} { error "expected failure, command succeeded: $args" }
    regsub {\nchild process exited abnormally$} [string trim $out] {} out
    if {![string match $pat $out]} { error "failed, but not for the expected reason (wanted '$pat'): $out" }
    if {[llength [split $out \n]] != 1} { error "not one line: $out" }
    return "rejected: $out"
}
test budget_without_its_inputs_fails_with_one_line {
    set d [scratch_tree budget_noinput]
    set r1 [bud_one_line "*build/params.tcl missing*make hand*" [info nameofexecutable] [file join $d harness budget.tcl]]
    file copy [file join $::build params.tcl] [file join $d build]
    # the scratch tree has the hand analysis but no extraction
    set r2 [bud_one_line "*budget -view post: no post-layout netlist build/pex/clamp_pad.spice*make signoff substrate*" [info nameofexecutable] [file join $d harness budget.tcl] -view post]
    if {[glob -nocomplain [file join $d build pwrup_budget*]] ne ""} { error "a refused budget wrote a file" }
    set r3 [bud_one_line "*unknown block 'clamp_x'*" [info nameofexecutable] [file join $d harness budget.tcl] -blocks clamp_x]
    return "$r1; $r2; $r3"
}
test budget_unreadable_waves_are_a_fail_not_a_number {
    set dir [file join $::bud_dir waves]
    file mkdir $dir
    set res {}
    foreach {name text pat} {
        cols "time isup i(vbs1)\n0 1e-9 1e-9\n1e-3 2e-9\n" "*row 2: 2 values for 3 columns*"
        nan "time isup i(vbs1)\n0 1e-9 nan\n" "*'nan' is not a number*"
        inf "time isup i(vbs1)\n0 -inf 1e-9\n" "*'-inf' is not a number*"
        nocol "time isup\n0 1e-9\n" "*no column 'i(vbs1)'*"
    } {
        spit [file join $dir budget_0.txt] $text
        if {![catch {budget_waves $dir 1 {time isup i(vbs1)}} e]} { error "$name: read as figures" }
        if {![string match $pat $e]} { error "$name: failed for another reason (want $pat): $e" }
        lappend res $e
    }
    file delete [file join $dir budget_0.txt]
    if {![catch {budget_waves $dir 1 {time}} e] || ![string match "no wave file*" $e]} { error "no wave file: '$e'" }
    return [join $res "; "]
}

# ---- ranking and the worst point -------------------------------------------------
test budget_rank_and_worst_in_both_orders {
    # unequal inputs: by |peak| (a negative share ranks by its size), then
    # |static|, then name; the rest summed
    set e {{xa 1e-9 3e-9} {xb -3e-9 0} {xc 2e-9 5e-9} {xd 2e-9 1e-9}}
    set want {xb xc xd xa}
    foreach in [list $e [lreverse $e]] {
        set got [lmap x [budget_rank $in] {lindex $x 0}]
        if {$got ne $want} { error "rank of {$in}: $got, want $want" }
        set top [budget_rank $in 2]
        if {[llength $top] != 3 || [lindex $top 2 0] ne "rest (2)" || abs([lindex $top 2 1] - 3e-9) > 1e-24 || abs([lindex $top 2 2] - 4e-9) > 1e-24} { error "top 2 of {$in} with the rest: $top" }
    }
    if {[llength [budget_rank $e 4]] != 4} { error "no rest line expected when nothing is left" }
    set pts {{"ss 125 C substrate min" 8.9e-9} {"ff 125 C substrate min" 10.3e-9} {"tt 125 C substrate min" 9.4e-9}}
    foreach in [list $pts [lreverse $pts]] {
        if {[lindex [budget_worst $in] 0] ne "ff 125 C substrate min"} { error "worst of {$in}: [budget_worst $in]" }
        # a point without a figure is worse than any figure, wherever it is
        set f [linsert $in 1 {"ss 125 C substrate open" FAIL}]
        if {[lindex [budget_worst $f] 1] ne "FAIL"} { error "worst of {$f}: [budget_worst $f]" }
    }
    return "rank $want in both orders; worst ff 125 C; a FAIL outranks every figure"
}

# ---- the budget of the clamp against the bench ----------------------------------
# clamp_pad at ss 125 C, substrate min (the pwrup_i row's worst point of
# the CI set): the budget's peak is the bench's pwrup_i figure (same deck,
# ammeters added: within 1 % or 10 pA, the bench's own second-method
# tolerance), and both sides sum to it.
test budget_of_clamp_pad_matches_the_bench {
    set out [file join $::bud_dir clamp_pad.tsv]
    lassign [run [info nameofexecutable] [file join $::etrix_root harness budget.tcl] -blocks clamp_pad -points {{ss 125}} -substrate min -out $out] rc msg
    if {$rc} { error "budget.tcl failed: [lindex [split [string trim $msg] \n] end]" }
    set rows [lmap l [lrange [split [string trim [slurp $out]] \n] 1 end] {split $l \t}]
    set tot [lsearch -inline -index 4 $rows (supply)]
    set ipk [lindex $tot 6]
    foreach side {supply return} {
        set s 0.0
        foreach r $rows { if {[lindex $r 5] eq $side} { set s [expr {$s + [lindex $r 6]}] } }
        if {abs($s - $ipk) > max(1e-3*$ipk, 1e-12)} { error "$side side sums to $s A, the peak is $ipk A" }
    }
    set res [file join $::build results.tsv]
    set b ""
    if {[file readable $res]} {
        foreach l [split [slurp $res] \n] {
            set r [split $l \t]
            if {[lrange $r 0 3] eq {clamp_pad pwrup_i ss 125} && [lindex $r 11] eq "min"} { set b [lindex $r 5] }
        }
    }
    if {$b eq ""} { error [format "peak %.4g A, but no bench figure (clamp_pad pwrup_i, ss 125 C, substrate min) in build/results.tsv to hold it against" $ipk] }
    if {![string is double -strict $b]} { error "the bench's pwrup_i is no number: $b" }
    if {![agree_to pwrup_ivss $ipk $b]} { error [format "budget peak %.4g A, bench pwrup_i %.4g A" $ipk $b] }
    set top [lindex [lsearch -all -inline -index 5 $rows supply] 0]
    return "peak [show $ipk {nA 1e-9}], bench [show $b {nA 1e-9}]; largest from the supply [lindex $top 4] [show [lindex $top 6] {nA 1e-9}]"
}

# The kit well cards' altermod lines (deck_well_fcs, harness/lib.tcl) under
# the flat names the budget gives the DUT's devices: the bench's lines for
# the hierarchy go, one line per flat card comes in after '.control'.
test budget_moves_the_well_cards_altermod_to_their_flat_names {
    set cells ".subckt inner3 a vss\nXwell_nw3 vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=74 perim=106\nR1 a vss 1Meg\n.ends inner3\n.subckt outer3 pad vdd vss tap\nXwell_nw2 vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=242 perim=372\nXi pad vss inner3\nRtap tap vdd 1k\n.ends outer3\n"
    set deck [string map {outer2 outer3 ".control\n" ".control\naltermod xdut.xwell_nw2:diodeint fcs=0.95\naltermod xdut.xi.xwell_nw3:diodeint fcs=0.95\n"} [bud_deck]]
    lassign [budget_deck $deck $cells [file join $::bud_dir wellfcs]] out
    set am [regexp -all -inline -line {^altermod.*$} $out]
    set want [list "altermod x.xi.xwell_nw3:diodeint fcs=0.95" "altermod x.xwell_nw2:diodeint fcs=0.95"]
    if {$am ne $want} { error "altermod lines {$am}, want {$want}" }
    if {![regexp -line {^x\.xi\.xwell_nw3 } $out]} { error "no flat card x.xi.xwell_nw3 in the deck" }
    return [join $am "; "]
}
