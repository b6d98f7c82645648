# tests/41_extract.test -- the same GDS gives the same extracted netlists on
# every run and in every clone (harness/signoff.tcl magic_extract and
# netlist_canon in harness/lib.tcl): a post-layout figure must not depend on
# the order in which Magic happened to number the nodes of its R+C network.

# netlist_canon on a small hand-made case: the same network written with
# other terminal numbers and card order gives one text; two terminal nodes
# of one net at one point are refused (the position would not name them).
test netlist_canon_same_network_same_text {
    set rx1 "rnode \"pad.t1\" 0 1.0 100 200 0\nrnode \"pad.t2\" 0 1.0 -50 200 0\nrnode \"pad.n0\" 0 1.0 0 0 0\n"
    set rx2 "rnode \"pad.t7\" 0 1.0 100 200 0\nrnode \"pad.t3\" 0 1.0 -50 200 0\nrnode \"pad.n0\" 0 1.0 0 0 0\n"
    set n1 ".subckt c pad vss\nX0 pad.t1 vss vss dev\nR0 pad.t1 pad.n0 2.5\nR1 pad.n0 pad.t2 4.0\nC0 pad.t2 vss 1.5f\nC1 vss pad.n0 0.5f\n.ends c"
    set n2 ".subckt c pad vss\nX0 pad.t7 vss vss dev\nR5 pad.t3 pad.n0 4.0\nR9 pad.n0 pad.t7 2.5\nC3 pad.n0 vss 0.5f\nC2 vss pad.t3 1.5f\n.ends c"
    set a [netlist_canon $n1 $rx1]
    set b [netlist_canon $n2 $rx2]
    if {$a ne $b} { error "one network, two texts:\n$a\n---\n$b" }
    if {![string match "*X0 pad.tx100y200 vss vss dev*" $a] || ![string match "*pad.txm50y200*" $a]} { error "terminal nodes not named by position: $a" }
    # a different network (one R changed) must not come out the same
    set c [netlist_canon [string map {"R1 pad.n0 pad.t2 4.0" "R1 pad.n0 pad.t2 4.5"} $n1] $rx1]
    if {$c eq $a} { error "a changed resistor gave the same canonical text" }
    set bad "rnode \"pad.t1\" 0 1.0 100 200 0\nrnode \"pad.t2\" 0 1.0 100 200 0\n"
    if {![catch {netlist_canon $n1 $bad} err]} { error "two terminal nodes at one point were accepted" }
    if {![string match "*two terminal nodes of net pad at one point*" $err]} { error "refused for another reason: $err" }
    return "same text for renumbered and reordered cards; a changed R differs; '$err'"
}

# Two extractions of clamp_pad, in two scratch trees whose paths differ in
# length (the path length alone changed Magic's output before), give
# byte-identical netlists: LVS, parasitic C, R+C, and the reduced R+C
# netlist the post-layout benches include.
test extraction_of_clamp_pad_is_byte_identical_in_two_clones {
    package require sha1
    set sums {}
    # the two clones lay out and extract at once (the pex step draws the
    # layout first when there is none)
    set pf {}
    foreach n {ext_a ext_determinism_in_a_longer_path} {
        set d [scratch_tree $n]
        file copy -force [file join $::build params.tcl] [file join $d build params.tcl]
        lappend pf [list tclsh [file join $d harness signoff.tcl] pex -cells clamp_pad]
    }
    prefetch $pf
    foreach n {ext_a ext_determinism_in_a_longer_path} {
        set d [file join $::build scratch $n]
        lassign [run tclsh [file join $d harness signoff.tcl] pex -cells clamp_pad] rc out
        if {$rc} { error "$n: signoff pex failed: [lindex [split [string trim $out] \n] end]" }
        set s {}
        foreach f [list build/layout/clamp_pad/readback/clamp_pad.spice build/layout/clamp_pad/readback/clamp_pad_pex.spice \
                        build/layout/clamp_pad/readback/clamp_pad_rc.spice build/pex/clamp_pad.spice] {
            lappend s $f [sha1::sha1 -hex [slurp [file join $d $f]]]
        }
        lappend sums $s
    }
    lassign $sums a b
    set differ {}
    foreach {f h} $a { if {[dict get $b $f] ne $h} { lappend differ $f } }
    if {[llength $differ]} { error "two extractions of one GDS differ: [join $differ {, }]" }
    set nrc [llength [split [slurp [file join $::build scratch ext_a build layout clamp_pad readback clamp_pad_rc.spice]] \n]]
    return "4 netlists identical (R+C netlist $nrc lines, sha1 [string range [dict get $a build/layout/clamp_pad/readback/clamp_pad_rc.spice] 0 11])"
}
# The k = 0 variants' R+C extraction runs on a copy of their GDS without the
# res_generic_m1 marker (68/13; harness/signoff.tcl rc_stripped): the copy
# holds none of it, the GDS as drawn (which LVS reads) still holds it, and
# the R+C netlist the post-layout benches include was written from the copy
test k0_rc_extraction_from_the_marker_free_copy {
    set got {}
    foreach v {clamp_pad_k0 clamp_pwr_k0} {
        set top [regsub {_k0$} $v {}]
        set rb [file join $::build layout $v readback]
        foreach {g want} [list [file join $rb $top.gds] drawn [file join $rb rcx $top.gds] copy] {
            if {![file readable $g]} { error "no $g" }
            lassign [run klayout -b -r [file join $::etrix_root harness klayout strip_layer.py] -rd input=$g -rd output=[file join $::build scratch strip_check.gds] -rd layer=68 -rd datatype=13] rc out
            if {$rc || ![regexp {STRIPPED (\d+)} $out -> n]} { error "strip_layer.py on $g: $out" }
            if {$want eq "drawn" && $n < 1} { error "$v: the GDS as drawn has no res_generic_m1 marker (LVS would not see the short)" }
            if {$want eq "copy" && $n != 0} { error "$v: the R+C copy still holds $n marker shape(s)" }
            lappend got "$v $want: $n"
        }
        if {![file readable [file join $::build layout $v extract_rc.log]]} { error "$v: no extract_rc.log (not extracted from the copy)" }
        # the R+C netlist, or a failing rc check of the sign-off (on the
        # unmet list, declared) where Magic could not extract even the copy
        set p [file join $::build pex $v.spice]
        if {[file readable $p]} {
            if {![regexp -line "^\\.subckt ${v}_flat " [slurp $p]]} { error "$p holds no ${v}_flat" }
            lappend got "$v: R+C netlist written"
        } else {
            set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 [tsv_rows [file join $::build signoff.tsv]] $v] rc]
            if {$r eq "" || [lindex $r 3] ne "fail"} { error "$v: no R+C netlist and no failing rc check ($r)" }
            lappend got "$v: no R+C netlist, rc check fails ([lindex $r 4])"
        }
    }
    return [join $got {; }]
}
