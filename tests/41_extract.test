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

# ext_nodes reads the flat .ext's node records: C in attofarads times the
# scale line's cscale, the trailing '#' of a global name stripped; a file
# without a scale line or node records, or with an unparsed node record,
# is refused.
test ext_nodes_reads_c_with_its_scale_and_refuses_garble {
    set x "tech sky130A\nscale 1000 1 0.005\nnode \"pad\" 120 2000 10 20 m1 0 0\nnode \"vss#\" 0 500 0 0 m1 0 0\n"
    set n [ext_nodes $x]
    if {abs([dict get $n pad] - 2e-15) > 1e-21 || abs([dict get $n vss] - 0.5e-15) > 1e-21} { error "read $n" }
    # the same records at cscale 2: twice the C (a scale ignored reads x1)
    set n2 [ext_nodes [string map {"scale 1000 1 0.005" "scale 1000 2 0.005"} $x]]
    if {abs([dict get $n2 pad] - 4e-15) > 1e-21} { error "cscale 2 read [dict get $n2 pad]" }
    foreach {why bad pat} [list \
        "no scale line" [string map {"scale 1000 1 0.005\n" ""} $x] "*no 'scale' line*" \
        "no node record" "scale 1000 1 0.005\n" "*no node records*" \
        "garbled node" [string map {"2000 10" "x2k 10"} $x] "*unparsed node record*"] {
        if {![catch {ext_nodes $bad} e]} { error "$why: accepted" }
        if {![string match $pat $e]} { error "$why: refused as '$e'" }
    }
    return "2 fF / 0.5 fF read, x2 at cscale 2; three garbled files refused"
}

# rc_substrate: per net, the grounded cards are scaled to sum to the .ext
# figure (coupling cards untouched, spread kept), a net with no grounded
# card gets one card of its figure, a node of no .ext net is refused.
# Nets whose names share a prefix (ntrig, ntrig2) keep their own cards.
test rc_substrate_scales_each_net_to_its_ext_figure {
    set t ".subckt c pad ntrig ntrig2 vss\nR0 pad.n0 pad.t1 2.0\nC0 pad.n0 vss 3f\nC1 vss pad.t1 1f\nC2 pad.n0 ntrig 0.5f\nC3 ntrig vss 4f\nC4 ntrig2.n0 vss 1f\nC5 ntrig2.t1 vss 1f\nR1 ntrig2.n0 ntrig2.t1 1.0\nX0 pad.t1 ntrig vdd vss dev w=1\n.ends c"
    set nodes [dict create pad 2e-15 ntrig 1e-15 ntrig2 8e-15 vdd 0.7e-15 vss 9e-15]
    lassign [rc_substrate $t $nodes] out st
    set c [dict create]
    foreach l [split $out \n] { if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> n a b v]} { dict set c $n [list $a $b [spice_value $v]] } }
    set want {C0 1.5e-15 C1 0.5e-15 C2 0.5e-15 C3 1e-15 C4 4e-15 C5 4e-15}
    dict for {n v} $want { if {abs([lindex [dict get $c $n] 2] - $v) > 1e-21} { error "$n = [dict get $c $n], want $v" } }
    # vdd has no card: one of its figure on the net's node, before .ends
    if {![regexp -line {^Csub_vdd vdd vss 7e-16$} $out]} { error "no substrate card for vdd:\n$out" }
    if {[string first "Csub_vdd" $out] > [string first ".ends" $out]} { error "card after .ends" }
    # stats: before / after per net, in both orders of the nets in the dict
    foreach {n b a} {pad 4e-15 2e-15 ntrig 4e-15 1e-15 ntrig2 2e-15 8e-15 vdd 0.0 7e-16} {
        lassign [dict get $st $n] sb sa
        if {abs($sb - $b) > 1e-21 || abs($sa - $a) > 1e-21} { error "stats $n: $sb -> $sa, want $b -> $a" }
    }
    lassign [rc_substrate $t [dict create vss 9e-15 ntrig2 8e-15 ntrig 1e-15 pad 2e-15 vdd 0.7e-15]] out2
    if {$out2 ne $out} { error "another order of the .ext nodes gave another netlist" }
    # refusals: a grounded card on a node of no .ext net; no .ends
    if {![catch {rc_substrate "$t\nC8 stray vss 1f" $nodes} e] || ![string match "*grounded card C8 on node 'stray'*" $e]} { error "stray node: '$e'" }
    if {![catch {rc_substrate [string map {".ends c" ""} $t] $nodes} e] || ![string match "*no .ends*" $e]} { error "no .ends: '$e'" }
    # a net of the .ext with C but no node in the netlist: its C would be
    # lost; with no C it is nothing to place
    if {![catch {rc_substrate $t [dict merge $nodes {gone 1e-15}]} e] || ![string match "*net 'gone' has 1e-15 F*no node in the netlist*" $e]} { error "a lost net: '$e'" }
    lassign [rc_substrate $t [dict merge $nodes {gone 0.0}]] out3
    if {$out3 ne $out} { error "a net of no C and no node changed the netlist" }
    return "pad 4 -> 2 fF (3:1 kept), ntrig 4 -> 1 fF, ntrig2 2 -> 8 fF, coupling kept, vdd added; stray node, missing .ends and a net with C but no node refused"
}

# well_cards: one kit junction card per 'none' region on the node Magic
# named under its probe point; the classes a device card models get none;
# every garbled input is refused with its reason.
test well_cards_one_card_per_unmodelled_well_and_refusals {
    set d [file join $::build wellcards_case]
    file delete -force $d; file mkdir $d
    set wf [file join $d w.tsv]; set nf [file join $d n.txt]
    set hdr "id\tclass\tarea_um2\tperim_um\tx_um\ty_um\tprobe\tarea_all_um2\tbbox_um"
    set rows [list "nw0\tnone\t40.0000\t28.0000\t1.000\t1.000\ttap\t40.0000\t0,0,10,4" \
                   "nw1\tnpn_ring\t12.5000\t30.0000\t20.000\t1.000\ttap\t30.0000\t15,0,25,10" \
                   "nw2\tnone\t2.0000\t6.0000\t40.000\t1.000\twell\t2.0000\t39,0,41,1"]
    spit $wf "$hdr\n[join $rows \n]\n"
    spit $nf "nw0 ntrig#\nnw1 vdd\nnw2 pad.n3\n"
    set text ".subckt c pad ntrig vdd vss\nR0 pad.n3 pad 1\nC0 ntrig vss 1f\n.ends c"
    lassign [well_cards $wf $nf $text] cards note
    set want [list "Xwell_nw0 vss ntrig sky130_fd_pr__model__parasitic__diode_pd2nw area=40.0000 perim=28.0000" \
                   "Xwell_nw2 vss pad.n3 sky130_fd_pr__model__parasitic__diode_pd2nw area=2.0000 perim=6.0000"]
    if {$cards ne $want} { error "cards:\n[join $cards \n]" }
    if {![string match "2 n-well junction(s)*42.0 um^2, 34.0 um*" $note]} { error "note '$note'" }
    set cases [list \
        "unknown class" [list $wf [string map {npn_ring npn_rung} [slurp $wf]] $nf [slurp $nf]] "*unknown class 'npn_rung'*" \
        "negative area" [list $wf [string map {"40.0000\t28" "-1\t28"} [slurp $wf]] $nf [slurp $nf]] "*region nw0 area*" \
        "no node named" [list $wf [slurp $wf] $nf "nw0 -\nnw1 vdd\nnw2 pad.n3\n"] "*region nw0: Magic named no single node*" \
        "node missing"  [list $wf [slurp $wf] $nf "nw1 vdd\nnw2 pad.n3\n"] "*region nw0: Magic named no single node*" \
        "node not in the netlist" [list $wf [slurp $wf] $nf "nw0 ntrig\nnw1 vdd\nnw2 pad.n4\n"] "*node 'pad.n4' is not in the R+C netlist*" \
        "unparsed node line" [list $wf [slurp $wf] $nf "nw0 ntrig extra\n"] "*unparsed line*"]
    foreach {why files pat} $cases {
        set g [file join $d g]; file delete -force $g; file mkdir $g
        spit [file join $g w.tsv] [lindex $files 1]; spit [file join $g n.txt] [lindex $files 3]
        if {![catch {well_cards [file join $g w.tsv] [file join $g n.txt] $text} e]} { error "$why: accepted" }
        if {![string match $pat $e]} { error "$why: refused as '$e'" }
    }
    if {![catch {well_cards [file join $d none.tsv] $nf $text} e] || ![string match "*missing*" $e]} { error "missing file: '$e'" }
    return "2 cards (40 + 2 um^2), npn_ring none; 7 garbled inputs refused"
}

# The kit tech copy without well capacitance: every 'defaultareacap nwell'
# and 'dnwell' line of the kit's tech (three extraction styles) set to 0,
# nothing else changed; a tech without such a line, or with one it cannot
# parse, is refused (the extraction then cannot run on a tech that still
# writes well capacitance).
test nowell_tech_zeroes_every_well_area_cap_and_nothing_else {
    set src [file join [pdk_root] sky130A libs.tech magic sky130A.tech]
    if {![file readable $src]} { error "$src missing" }
    set t [slurp $src]
    lassign [nowell_text $t] o n
    if {[dict get $n nwell] < 1 || [dict get $n dnwell] < 1} { error "counts $n" }
    set a [split $t \n]; set b [split $o \n]
    if {[llength $a] != [llength $b]} { error "line count changed" }
    set changed 0
    foreach x $a y $b {
        if {$x eq $y} continue
        incr changed
        if {![regexp {^\s*defaultareacap\s+d?nwell\s.*\s0$} $y]} { error "another line changed: '$x' -> '$y'" }
    }
    if {$changed != [dict get $n nwell] + [dict get $n dnwell]} { error "$changed lines changed, counts $n" }
    if {[regexp -line {^\s*defaultareacap\s+d?nwell\s.*\s[1-9][0-9.]*\s*$} $o]} { error "a well area cap left non-zero" }
    foreach {why bad pat} [list \
        "no dnwell line" [regsub -all -line {^\s*defaultareacap\s+dnwell\s.*$} $t ""] "*no 'defaultareacap dnwell' line*" \
        "no nwell line" [regsub -all -line {^\s*defaultareacap\s+nwell\s.*$} $t ""] "*no 'defaultareacap nwell' line*" \
        "garbled value" [regsub -line {^(\s*defaultareacap\s+nwell\s.*\s)[0-9.]+\s*$} $t {\1x120}] "*unparsed well capacitance line*"] {
        if {![catch {nowell_text $bad} e]} { error "$why: accepted" }
        if {![string match $pat $e]} { error "$why: refused as '$e'" }
    }
    return "[dict get $n nwell] nwell + [dict get $n dnwell] dnwell lines zeroed, nothing else; three garbled techs refused"
}

# kstring: the rule that splits scr_n's string (first diode blocking, k - 1
# in the string cell); k outside 0..3 or without the blocking diode's size
# is refused.
test kstring_splits_the_string_and_refuses_bad_k {
    set p [dict create area_blk 24.5 perim_blk 32.5]
    foreach k {0 1 2 3} want {0 0 1 2} {
        set s [kstring $p $k]
        if {[dict get $s k_rest] != $want} { error "k $k: k_rest [dict get $s k_rest]" }
        if {$k == 0 && [dict get $s blk_n] ne "vss dstring_k0"} { error "k 0: [dict get $s blk_n]" }
        if {$k > 0 && [dict get $s blk_n] ne "sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=32.5"} { error "k $k: [dict get $s blk_n]" }
    }
    foreach k {-1 4 x 2.0 ""} { if {![catch {kstring $p $k} e] || ![string match "*k must be 0..3*" $e]} { error "k '$k': '$e'" } }
    if {![catch {kstring [dict remove $p perim_blk] 2} e] || ![string match "*no 'perim_blk'*" $e]} { error "no perim_blk: '$e'" }
    return "k 0..3 -> 0 0 1 2; five bad k and a missing size refused"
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
        # the R+C netlist, written from the copy
        set p [file join $::build pex $v.spice]
        if {![file readable $p]} { error "$v: no R+C netlist ($p)" }
        set t [slurp $p]
        if {![regexp -line "^\\.subckt ${v}_flat " $t]} { error "$p holds no ${v}_flat" }
        lappend got "$v: R+C netlist written"
    }
    # clamp_pad_k0's copy: the short joins the ports cat_n and pad.  The
    # extraction names the net cat_n and ignores the alias port pad in
    # extresist (harness/magic/extract_gds.tcl); the pad port must still be
    # tied into the net's resistor network, and the network itself resolved
    # (resistors between cat_n's own nodes), not left lumped
    set log [slurp [file join $::build layout clamp_pad_k0 extract_rc.log]]
    if {![regexp -line {^RC_ALIAS_PORT pad cat_n\s*$} $log]} { error "clamp_pad_k0: the extraction did not take pad for an alias of cat_n" }
    set t [slurp [file join $::build pex clamp_pad_k0.spice]]
    set rpad [regexp -all -line -nocase {^R\S*\s+(cat_n\S*\s+pad|pad\s+cat_n\S*)\s} $t]
    set rnet [regexp -all -line -nocase {^R\S*\s+cat_n\S*\s+cat_n\S*\s} $t]
    if {$rpad < 1} { error "clamp_pad_k0: no resistor ties port pad into cat_n's network" }
    if {$rnet < 100} { error "clamp_pad_k0: cat_n's network holds $rnet resistors (the ESD path left unresolved)" }
    lappend got "clamp_pad_k0: pad alias of cat_n, tied by $rpad resistor(s) into a network of $rnet"
    return [join $got {; }]
}
