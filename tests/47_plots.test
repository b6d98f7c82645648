# tests/47_plots.test -- the plots (harness/plots.tcl) on hand-made waves
# and results (tests/cases/plots/, a few lines each, laid out as build/ is)
# in a scratch copy of the tree: each plot's gnuplot script sets axes that
# hold its limit and draws it, the holding point is the results row's
# figure, the index pairs each plot with its row, and a check that cannot
# run (gnuplot missing or failing, a garbled wave) stops with one line.
set tcl [info nameofexecutable]
source [file join $::etrix_root harness specload.tcl]
source [file join $::etrix_root harness holdtrace.tcl]
set pl_spec [spec_load]
# a scratch tree with the fixtures as its build/
proc plots_tree {name} {
    set d [scratch_tree plots_$name]
    foreach f [glob -directory [file join $::etrix_root tests cases plots] *] { file copy $f [file join $d build] }
    return $d
}
# {rc output}, without the line Tcl adds for a child's non-zero exit
proc plots_run {d args} {
    lassign [run $::tcl [file join $d harness plots.tcl] {*}$args] rc out
    regsub {\nchild process exited abnormally$} [string trim $out] {} out
    list $rc $out
}
# a spec row's limit in its display unit, as the plots' axes carry it
proc shown_limit {id} {
    lassign [dict get $::pl_spec $id unit] - scale
    expr {[dict get $::pl_spec $id limit]/double($scale)}
}
proc near {a b} { expr {abs($a - $b) <= 1e-9*max(1.0, abs($b))} }
# every 'set <axis>range [a:b]' of a script (a multiplot sets one a panel)
proc ranges {g axis} {
    lmap {- a b} [regexp -all -inline -line "^set ${axis}range \\\[(\[^:\]+):(\[^\]\]+)\\\]" $g] {list $a $b}
}
# does the script draw a line across the plot at value v of axis x or y?
proc draws {g axis v} {
    set pat [expr {$axis eq "y" ? {^set arrow \d+ from graph 0, first (\S+) to graph 1, first (\S+) nohead} : {^set arrow \d+ from first (\S+), graph 0 to first (\S+), graph 1 nohead}}]
    foreach {- a b} [regexp -all -inline -line $pat $g] { if {[near $a $v] && [near $b $v]} { return 1 } }
    return 0
}
# the limit lies inside every range of its axis, and is drawn
proc holds_limit {g axis v what} {
    set rs [ranges $g $axis]
    if {![llength $rs]} { error "$what: no explicit ${axis}range" }
    foreach r $rs { lassign $r a b; if {!($a < $v && $v < $b)} { error "$what: ${axis}range \[$a:$b\] leaves out the limit $v" } }
    if {![draws $g $axis $v]} { error "$what: no line drawn at $v on the $axis axis" }
}
# the fixtures drawn once; the first three tests read what they gave
set pl_d [plots_tree base]

test plots_axes_hold_and_draw_every_limit {
    # a flat PNG of the former layout, left over, goes
    spit [file join $::pl_d build plot_pulse_tt_27.png] ""
    lassign [plots_run $::pl_d] rc out
    if {$rc} { error "plots.tcl failed on the fixtures: [string trim $out]" }
    set pd [file join $::pl_d build plots]
    # which limit each bench's axes carry: {axis spec-row ...}
    set want {pulse {y pad_v_pulse x settle} hold {x hold_v125} hold_ll {x hold_v125} pwrup {y pwrup_i} tlp {x pad_v_pulse x hold_v125}}
    set seen {}
    foreach gp [lsort [glob -directory $pd */*/*.gp]] {
        set bench [file tail [file dirname $gp]]
        set what [string range $gp [string length $pd/] end]
        if {![dict exists $want $bench]} { error "$what: a bench the test does not know" }
        set g [slurp $gp]
        foreach {axis id} [dict get $want $bench] { holds_limit $g $axis [shown_limit $id] "$what ($id)" }
        set png [file rootname $gp].png
        if {![file exists $png] || [file size $png] == 0} { error "$what: no PNG" }
        if {![regexp -line {^set key outside below} $g]} { error "$what: the legend is not outside the plot area" }
        dict incr seen $bench
    }
    # the settling band: +-10 % of V(200 ns) of the fixture (1.772 V there),
    # as two lines inside the voltage axis
    set g [slurp [file join $pd clamp_pad pulse PS_open_ss_125.gp]]
    foreach v {1.5948 1.9492} { holds_limit $g y $v "pulse settling band" }
    # one plot per non-empty wave: 4 pulse waves less the empty one, the
    # two holding traces, the load line, the power-up, the TLP curve
    foreach {b n} {pulse 2 hold 2 hold_ll 1 pwrup 1 tlp 1} {
        if {![dict exists $seen $b] || [dict get $seen $b] != $n} { error "$b: [expr {[dict exists $seen $b] ? [dict get $seen $b] : 0}] plots, want $n" }
    }
    if {[llength [glob -nocomplain -directory [file join $::pl_d build] plot_*.png]]} { error "a flat build/plot_*.png left beside build/plots" }
    return "[join [lmap {b n} $seen {string cat "$b $n"}] {, }]: each axis holds its limit and draws it"
}
test plots_holding_point_is_the_results_figure {
    set pd [file join $::pl_d build plots]
    set res {}
    # the results rows of the fixtures put Vh 0.3 mV off the trace's own
    # lowest point (2.312 V), so a marker taken from the trace is caught
    foreach {rel fig v} {clamp_pad/hold/PS_open_ss_125 hold_v125 2.3117 clamp_pad/hold_ll/PS_open_ss_125 xchk_hold_ll 2.315} {
        set g [slurp [file join $pd $rel.gp]]
        if {![regexp -line {^set label \d+ "(Vh = [^"]*)" at first (\S+), first (\S+) point} $g -> text x y]} { error "$rel: no holding-point label with a point" }
        if {![near $x $v]} { error "$rel: the holding point is at $x V, the results row $fig says $v V" }
        if {![string match "*$fig from results.tsv*" $text]} { error "$rel: the label does not say the figure is $fig from the results: '$text'" }
        # the part after turn-off: its own data block, drawn in another
        # style and named; the branch ends before the rise
        if {![regexp -line {index 1 using .* dt 2 title "after turn-off[^"]*"} $g]} { error "$rel: the part after turn-off is not drawn apart with its name" }
        set blocks [regexp -all -inline {(?:[^\n]+\n)+} [slurp [file join $pd $rel.dat]]]
        if {[llength $blocks] != 2} { error "$rel: [llength $blocks] data blocks, want the branch and the part after turn-off" }
        set bv [lmap l [split [string trim [lindex $blocks 0]] \n] {lindex $l 0}]
        if {[lindex $bv end] > [tcl::mathfunc::min {*}$bv] + $::turnoff_dv} { error "$rel: the branch runs on past turn-off" }
        lappend res "$fig $x V"
    }
    # a holding row without a value: no marker, the reason written
    set g [slurp [file join $pd clamp_pwr hold VV_open_tt_27.gp]]
    if {[regexp {Vh = } $g] || ![regexp {no holding point: hold_v: no value in results.tsv \(no turn-off seen} $g]} { error "a holding row without a value: marker drawn or no reason" }
    return "markers at the results' [join $res {, }]; a row without a value: its reason"
}
test plots_index_pairs_each_plot_with_its_row {
    set pd [file join $::pl_d build plots]
    set md [slurp [file join $pd index.md]]
    set rows [regexp -all -inline -line {^\| \[[^\n]*$|^\| no waveform[^\n]*$} $md]
    # every PNG once, by a link that resolves from the index
    set pngs [lsort [lmap f [glob -directory $pd */*/*.png] {string range $f [string length $pd/] end}]]
    set links [lsort [lmap r $rows {expr {[regexp {\]\(([^)]+)\)} $r -> l] ? $l : [continue]}}]]
    if {$links ne $pngs} { error "index links {$links}, PNGs {$pngs}" }
    foreach {link want} {
        clamp_pad/hold/PS_open_ss_125.png {| pre | PS | open | ss | 125 | 2.312 V; > 1.98 V: **PASS** | 980 uA; no limit: **INFO** |}
        clamp_pad/hold_ll/PS_open_ss_125.png {| pre | PS | open | ss | 125 | 2.315 V; no limit: **INFO** |}
        clamp_pad/pulse/PS_open_ss_125.png {| pre | PS | open | ss | 125 | 2.61 V; < 4 V: **PASS** | 11.6 ns; < 20 ns: **PASS** |}
        clamp_pad/pulse/PS_open_ss_125_post.png {| post | PS | open | ss | 125 | 2.83 V; < 4 V: **PASS** | 12.1 ns; < 20 ns: **PASS** |}
        clamp_pwr/pwrup/VV_open_ss_125.png {| pre | VV | open | ss | 125 | 7.29 nA; < 10 nA: **PASS** |}
        clamp_pad/tlp/PS_open_tt_27.png {| pre | PS | open | tt | 27 | 3.62 V; no limit: **INFO** | 2.35 V; no limit: **INFO** | 20.97 Ohm; no limit: **INFO** |}
    } {
        set r [lsearch -inline -glob $rows "*]($link)*"]
        if {![string match "*$want" $r]} { error "$link: index row '$r', want its row's figures '$want'" }
    }
    # the empty wave is named, beside its row; the absent post-layout TLP too
    if {![llength [lsearch -all -glob $rows {| no waveform (wave.txt empty) | pre | VV | open | ss | 125 | no value*FAIL*}]]} { error "the empty wave is not written as 'no waveform' beside its row" }
    if {![string match "*after-layout TLP files absent*" $md]} { error "the absent post-layout TLP files are not said" }
    # grouped per block and bench
    if {![regexp {## clamp_pad\n(?:.*\n)*### pulse:(?:.*\n)*### hold:(?:.*\n)*## clamp_pwr\n} $md]} { error "not grouped per block and bench" }
    return "[llength $links] plots, each beside its row; the empty wave and the absent TLP files said"
}
# after layout the TLP curves are read from build/bench_post/ once the
# benches write them there: drawn as _post, and no longer said absent
test plots_post_layout_tlp_drawn_when_present {
    set d [plots_tree posttlp]
    file copy [file join $d build tlp_clamp_pad_PS_open.tsv] [file join $d build bench_post]
    lassign [plots_run $d] rc out
    if {$rc} { error "plots.tcl failed: $out" }
    set g [file join $d build plots clamp_pad tlp PS_open_tt_27_post.gp]
    if {![file readable $g] || ![string match "*bench_post/tlp_clamp_pad_PS_open.tsv*" [slurp $g]]} { error "no post-layout TLP plot from build/bench_post/" }
    holds_limit [slurp $g] x [shown_limit pad_v_pulse] "post-layout TLP"
    set md [slurp [file join $d build plots index.md]]
    if {[string match "*after-layout TLP files absent*" $md]} { error "the index says the post-layout TLP files are absent" }
    if {![string match {*(clamp_pad/tlp/PS_open_tt_27_post.png) | post | PS | open | tt | 27 | no row in results_post.tsv |*} $md]} { error "the post-layout TLP plot is not in the index beside its (missing) rows" }
    return "build/bench_post/tlp_clamp_pad_PS_open.tsv drawn as clamp_pad/tlp/PS_open_tt_27_post.png"
}
test plots_that_cannot_run_fail {
    set res {}
    # no gnuplot on PATH
    set d [plots_tree nognuplot]
    set bin [file join $d nobin]
    file mkdir $bin
    file link -symbolic [file join $bin tclsh] $::tcl
    set save $::env(PATH)
    set ::env(PATH) $bin
    set r [catch {plots_run $d} out]
    set ::env(PATH) $save
    if {$r} { error $out }
    lassign $out rc o
    if {$rc != 2 || ![string match "*tool 'gnuplot' not found*" $o]} { error "gnuplot missing: rc $rc, '[string trim $o]'" }
    lappend res "no gnuplot: [string trim $o]"
    # a gnuplot that fails
    set d [plots_tree badgnuplot]
    set bin [file join $d badbin]
    file mkdir $bin
    spit [file join $bin gnuplot] "#!/bin/sh\necho 'line 1: unknown or ambiguous terminal type' >&2\nexit 1\n"
    file attributes [file join $bin gnuplot] -permissions 0755
    set ::env(PATH) "$bin:$save"
    set r [catch {plots_run $d} out]
    set ::env(PATH) $save
    if {$r} { error $out }
    lassign $out rc o
    if {$rc != 2 || ![string match "*gnuplot failed*unknown or ambiguous terminal*" $o]} { error "gnuplot failing: rc $rc, '[string trim $o]'" }
    lappend res "gnuplot failing: [lindex [split [string trim $o] \n] end]"
    # a garbled wave, and a wave that cannot be read (a folder)
    foreach {case plant pat} {
        garbled {set f [file join $d build bench pulse_clamp_pad_PS.open_ss_125 wave.txt]; spit $f [string map {"1.84000000e+00" "1.84ooo"} [slurp $f]]} "*wave *pulse_clamp_pad_PS.open_ss_125/wave.txt: line 5 is not 2 numbers*"
        unreadable {set f [file join $d build bench pwrup_clamp_pwr_VV.open_ss_125 wave.txt]; file delete $f; file mkdir $f} "*wave *pwrup_clamp_pwr_VV.open_ss_125/wave.txt:*"
    } {
        set d [plots_tree $case]
        eval $plant
        lassign [plots_run $d] rc o
        if {$rc != 2 || ![string match $pat $o] || [llength [split [string trim $o] \n]] != 1} { error "$case wave: rc $rc, '[string trim $o]'" }
        lappend res "$case wave: [string trim $o]"
    }
    return [join $res "; "]
}
