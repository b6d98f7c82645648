#!/usr/bin/env tclsh
# harness/probe.tcl -- where the post-layout pulse voltage goes.
# For each clamp path the 20 mA pulse deck of the pre- and the post-layout
# bench (build/bench/..., build/bench_post/..., tt 27 C) is re-run to 150 ns
# (inside the flat top) and every node voltage is written (ngspice
# wrnodev).  From the post-layout run each resistor of the R+C extraction
# gets its I*R; per net the probe reports the spread of node voltages (pin
# to the farthest device terminal) and the dissipated power over the pulse
# current (the net's share of the extra voltage).  Writes build/probe.tsv
# and build/probe.md (the report includes it).  It shows the series
# resistance that the kit models lack (well, diffusion, contacts, metal) as
# numbers from the layout, not as a story.
#
# usage: tclsh harness/probe.tcl      (after make post-short or make post)
source [file join [file dirname [info script]] lib.tcl]

set cases {{clamp_pwr VV} {clamp_pad PS} {clamp_pad ND} {clamp_pad PD}}
set ipulse 20e-3
set out [file join $::build probe]
file delete -force $out [file join $::build probe.tsv] [file join $::build probe.md]
file mkdir $out
# the runs of substrate corner 'open' (every set runs the pulse there: the
# CI set's corner of the pulse bench, spec/substrate.tcl), before and after
# layout alike; its netlist holds the same R+C extraction and R_sub
set psub open
# (tt 27 C runs on tt's interconnect corner, spec/rc.tcl)
set cells_post [file join $::build bench_post cells_post_${psub}_[rc_of tt].spice]
if {![file exists $cells_post]} { die "probe: $cells_post missing: run 'make post-short' first" }
set cp [slurp $cells_post]

# the deck's own text up to .control, with a control block of our own
proc probe_deck {deck nodes} {
    set t [slurp $deck]
    # the pulse bench's own timepoint count bounds this shorter run of its deck
    if {![regexp -line {^stop after (\d+)$} $t -> npts]} { error "$deck: no timepoint count" }
    set i [string first "\n.control" $t]
    if {$i < 0} { error "$deck: no .control block" }
    set t [string range $t 0 $i]
    # the pulse stays on: the node voltages are read inside the flat top
    regsub -line {^(Iz .* pwl\(0 0 10n 20m 210n 20m).*\)$} $t {\1)} t
    # (a relative name: ngspice lower-cases the argument of wrnodev)
    append t ".control\nstop after $npts\ntran 0.05n 150n 0 0.2n\nlet t_end = time\[length(time)-1\]\nprint t_end\nwrnodev $nodes\nquit\n.endc\n.end\n"
    return $t
}
set runs {}
foreach c $cases {
    lassign $c clamp mode
    foreach view {pre post} {
        set src [file join $::build [expr {$view eq "pre" ? "bench" : "bench_post"}] pulse_${clamp}_${mode}.${psub}_tt_27 deck.sp]
        if {![file exists $src]} { die "probe: $src missing: run 'make sim-short' and 'make post-short' first" }
        set dir [file join $out ${clamp}_${mode}_$view]
        lappend runs [list "$c $view" $dir [probe_deck $src nodes.txt]]
    }
}
set res [ngspice_many $runs]

# flat subckt of a clamp: its ports and resistors
proc flat_rs {cp clamp} {
    set in 0; set ports {}; set rs {}
    foreach l [split $cp \n] {
        if {[regexp "^\\.subckt ${clamp}_flat (.*)$" $l -> p]} { set in 1; set ports $p; continue }
        if {$in && [regexp {^\.ends} $l]} break
        if {$in && [regexp {^R\S* (\S+) (\S+) (\S+)} $l -> a b r]} { lappend rs [list $a $b $r] }
    }
    list $ports $rs
}
proc read_nodes {f} {
    set v [dict create 0 0.0]
    foreach l [split [slurp $f] \n] {
        if {[regexp {^\.ic v\((\S+)\) = (\S+)} $l -> n x]} { dict set v [string tolower $n] $x }
    }
    return $v
}
set tsv "clamp\tmode\tquantity\tvalue\tunit\tnote\n"
set md "## Where the post-layout pulse voltage goes (harness/probe.tcl)\n\n"
append md "20 mA pulse, tt 27 C, node voltages 150 ns into the flat top, pre-layout netlist vs the R+C extraction. "
append md "Per net of the extraction: the spread of its node voltages (pin to farthest device terminal) and its I^2R power over 20 mA (its share of the extra voltage). "
append md "Well and diffusion sheet resistance (extresist models both) is physics the kit's diode and BJT models do not carry.\n\n"
append md "| clamp | mode | V(pad) pre | V(pad) post | extra | largest drops in the extraction (net: spread V / P/I V) |\n|---|---|---|---|---|---|\n"
set nfail 0
foreach c $cases {
    lassign $c clamp mode
    set vz {}
    set ok 1
    foreach view {pre post} {
        set r [dict get $res "$c $view"]
        set f [file join $out ${clamp}_${mode}_$view nodes.txt]
        if {![dict get $r ok] || ![file exists $f]} {
            set why [expr {[dict get $r ok] ? "no node file" : [dict get $r why]}]
            append tsv "$clamp\t$mode\tv_pad_$view\t-\tV\tFAIL: $why\n"
            puts "FAIL  probe $clamp $mode $view: $why"
            incr nfail; set ok 0; continue
        }
        set V($view) [read_nodes $f]
        if {![dict exists $V($view) zap]} { puts "FAIL  probe $clamp $mode $view: no v(zap)"; incr nfail; set ok 0; continue }
        lappend vz [dict get $V($view) zap]
        append tsv "$clamp\t$mode\tv_pad_$view\t[format %.4f [dict get $V($view) zap]]\tV\t150 ns into the pulse\n"
    }
    if {!$ok} continue
    # port map: wrapper ports -> the deck's Xdut nets
    set deck [slurp [file join $::build bench_post pulse_${clamp}_${mode}.${psub}_tt_27 deck.sp]]
    regexp -line {^Xdut (.*) \S+$} $deck -> outer
    lassign [flat_rs $::cp $clamp] ports rs
    # the extraction's ports are the cell's pin names (do_rc in
    # harness/signoff.tcl checks it); the Xdut line lists its nodes in the
    # port order of spec/ports.tcl (inst_line): map each port by its name
    set order [dict get [port_order] $clamp]
    set map [dict create]
    foreach p $ports {
        set i [lsearch -exact $order $p]
        if {$i < 0} { puts "FAIL  probe $clamp $mode: extracted port '$p' is not a pin of $clamp ($order)"; incr nfail; continue }
        dict set map $p [string tolower [lindex $outer $i]]
    }
    set pw [dict create]; set lo [dict create]; set hi [dict create]
    set post $V(post)
    foreach r $rs {
        lassign $r a b rv
        set rv [expr {double([string map {m e-3 k e3} $rv])}]
        set vv {}
        foreach n [list $a $b] {
            set k [expr {[dict exists $map $n] ? [dict get $map $n] : [string tolower "xdut.xrc.$n"]}]
            lappend vv [expr {[dict exists $post $k] ? [dict get $post $k] : ""}]
        }
        if {"" in $vv} continue
        lassign $vv va vb
        set g [regsub {\.(t|n)[0-9]+$} $a ""]
        dict set pw $g [expr {([dict exists $pw $g] ? [dict get $pw $g] : 0.0) + ($va-$vb)**2/$rv}]
        foreach x [list $va $vb] {
            if {![dict exists $lo $g] || $x < [dict get $lo $g]} { dict set lo $g $x }
            if {![dict exists $hi $g] || $x > [dict get $hi $g]} { dict set hi $g $x }
        }
    }
    set lst {}
    dict for {g p} $pw { lappend lst [list $g $p] }
    set lst [lsort -real -decreasing -index 1 $lst]
    set txt {}
    foreach e [lrange $lst 0 4] {
        lassign $e g p
        if {$p < 1e-6} break
        set sp [expr {[dict get $hi $g]-[dict get $lo $g]}]
        lappend txt [format "%s: %.2f / %.2f" $g $sp [expr {$p/$ipulse}]]
        append tsv "$clamp\t$mode\tnet_spread:$g\t[format %.4f $sp]\tV\tP/I [format %.4f [expr {$p/$ipulse}]] V\n"
    }
    lassign $vz vpre vpost
    append md [format "| %s | %s | %.3f V | %.3f V | %+.3f V | %s |\n" $clamp $mode $vpre $vpost [expr {$vpost-$vpre}] [join $txt "; "]]
    puts [format "probe %-9s %-2s  V(pad) pre %.3f  post %.3f  extra %+.3f V" $clamp $mode $vpre $vpost [expr {$vpost-$vpre}]]
}
spit [file join $::build probe.tsv] $tsv
spit [file join $::build probe.md] $md
puts "probe: wrote build/probe.tsv and build/probe.md"
exit [expr {$nfail ? 1 : 0}]
