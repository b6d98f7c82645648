#!/usr/bin/env tclsh
# harness/plots.tcl -- PNG plots a designer reads, drawn by gnuplot from the
# waveforms the benches wrote, one folder per block and bench:
#   build/plots/<block>/<bench>/<mode>[_<substrate>]_<corner>_<temp>[_post].png
# (the gnuplot script of each beside it, .gp, and the hold traces' data,
# .dat), and build/plots/index.md, every plot beside the figures and
# verdicts of its row in build/results.tsv (before layout) or
# build/results_post.tsv (after layout).
#   pulse    V(zap) of one clamp path under the 20 mA pulse: the pad_v_pulse
#            limit, the settling band and the settle limit, the peak and the
#            settling time from the results
#   hold     the current-ramp holding trace (benches/hold.sp) as I-V: the
#            latched branch, the part after turn-off in another style, the
#            hold_v125 limit and the holding point from the results
#   hold_ll  the load-line trace (benches/hold_ll.sp), the same way, with
#            its own figure xchk_hold_ll
#   pwrup    the current the clamp draws from the 1 ms supply ramp (nA),
#            VDD on the right axis, the pwrup_i limit and the peak
#   tlp      the TLP-style I-V (build/tlp_*.tsv before layout,
#            build/bench_post/tlp_*.tsv after it) with the pad_v_pulse and
#            hold_v125 limits
# Every limit is read from spec/spec.tcl (spec_load), never typed here; each
# axis is set so that the limit it carries lies inside it.  A check that
# cannot run stops with one line (die, exit 2): gnuplot missing or failing,
# a results file missing, a wave file unreadable or garbled.  A wave file
# that is empty or was never written is no plot, and the index says so.
# usage: tclsh harness/plots.tcl ?-view pre|post|both?   (default both; the
# post-layout view is left out, and the index says why, while
# build/bench_post does not exist)
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] specload.tcl]
# the turn-off point of a holding trace is the harness's own (hold_point)
source [file join [file dirname [info script]] holdtrace.tcl]
set spec [spec_load]

set views both
if {[llength $argv] == 2 && [lindex $argv 0] eq "-view"} {
    set views [lindex $argv 1]
} elseif {[llength $argv]} { set views "" }
if {$views ni {pre post both}} { die "usage: plots.tcl ?-view pre|post|both?" }
if {$views eq "both"} { set views {pre post} }
need_tool gnuplot

set pdir [file join $::build plots]
# the flat outputs of the former layout of this script (build/plot_*.png)
# would sit beside the folders and read as current: they go
file delete {*}[glob -nocomplain -directory $::build plot_*.png plot.gp]

# ---- limits and definitions from spec/ ----------------------------------------
proc lim {id} {
    if {![dict exists $::spec $id]} { die "spec/spec.tcl: no row $id (the plots draw its limit)" }
    return [dict get $::spec $id]
}
# a limit in its row's display unit (the axis unit of the plot that draws it)
proc lim_shown {id} {
    set r [lim $id]
    lassign [dict get $r unit] - scale
    return [expr {[dict get $r limit]/double($scale)}]
}
# what a row measures, in the client's words without the figure
proc client_what {id} { regsub {:[^:]*$} [dict get [lim $id] client] {} }
proc unit_name {id} { lindex [dict get [lim $id] unit] 0 }
proc lim_text {id} {
    set r [lim $id]
    return "$id [dict get $r op] [fnum [lim_shown $id]] [unit_name $id]"
}
# the settling band and the time its centre is taken at, as the settle row
# defines them ("+-10 % of its final (end-of-flat-top, t = 200 ns) value")
set settle_cond [dict get [lim settle] cond]
if {![regexp {\+-\s*([0-9.]+)\s*%} $settle_cond -> band_pct]} { die "spec row settle: no '+-N %' band in its condition" }
if {![regexp {t = ([0-9.]+) ns} $settle_cond -> t_final_ns]} { die "spec row settle: no 't = N ns' final value in its condition" }
set band [expr {$band_pct/100.0}]
# The ramp-down of benches/hold.sp (current) and benches/hold_ll.sp (load
# line) starts at t0 (harness/holdtrace.tcl, hold_t0: 5 us, 30 us on the
# current ramp of NDF): before it the step latches the path and the drive
# column of hold.sp's wave is the ramp's formula, not yet its current;
# holdtrace.tcl reads the branch from there on too.  (The hold_v125 limit
# holds at 125 C; the traces at other temperatures, row hold_v, are drawn
# against the same line, for reference.)  A holding wave has six columns:
# t V(zap), t the clamp's current, t the drive.

# ---- small helpers -------------------------------------------------------------
proc fnum {x} { format %.4g $x }
# a path of the build as the messages name it (build/...)
proc rel {s} { string map [list $::build/ build/] $s }
# a number as gnuplot reads it, exact enough that the test reads back the
# value it was given
proc gnum {x} { format %.10g $x }
# a gnuplot double-quoted string
proc gs {s} { return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $s]\"" }
proc minmax {xs} { list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] }
# [lo hi] widened by a share of its span on each side; a span of zero gets
# a width of its own
proc widen {lo hi {f 0.08}} {
    set d [expr {$hi - $lo}]
    if {$d <= 0} { set d [expr {abs($hi) > 0 ? abs($hi) : 1.0}] }
    list [expr {$lo - $f*$d}] [expr {$hi + $f*$d}]
}
# a value with an SI prefix, for the index and the labels (rows without a
# spec unit)
proc si {v unit} {
    if {![string is double -strict $v]} { return $v }
    if {$unit in {V s A Ohm}} {
        foreach {p s} {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12} {
            if {abs($v) >= $s || $s == 1e-12} { return "[fnum [expr {$v/$s}]] $p$unit" }
        }
    }
    return "[fnum $v] $unit"
}

# ---- waves ---------------------------------------------------------------------
# A wave file of ngspice's wrdata: ncol numbers a line.  Returns the rows,
# {} when the file is empty; an unreadable file or a line that is not ncol
# numbers stops the plots (a plot of a garbled file would show a wrong
# trace as if it were the bench's).
proc read_wave {f ncol {skip 0}} {
    if {![file isfile $f] || ![file readable $f]} { die "wave [rel $f]: unreadable (not a readable file)" }
    if {[catch {set fh [open $f]; set d [read $fh]; close $fh} err]} { die "wave [rel $f]: unreadable ($err)" }
    set rows {}
    set n 0
    foreach line [split $d \n] {
        incr n
        if {$n <= $skip || [string trim $line] eq ""} continue
        set ok [expr {[string is list $line] && [llength $line] == $ncol}]
        if {$ok} { foreach x $line { if {![string is double -strict $x]} { set ok 0; break } } }
        if {!$ok} { die "wave [rel $f]: line $n is not $ncol numbers: '[string range $line 0 80]'" }
        lappend rows $line
    }
    return $rows
}
# linear interpolation of column c at time t (column 0); "" outside the wave
proc at_time {w t {c 1}} {
    set prev ""
    foreach s $w {
        set ts [lindex $s 0]
        if {$ts >= $t} {
            if {$prev eq ""} { return [expr {$ts == $t ? [lindex $s $c] : ""}] }
            lassign $prev t0 ; set v0 [lindex $prev $c]; set v1 [lindex $s $c]
            if {$ts == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($ts - $t0)}]
        }
        set prev $s
    }
    return ""
}

# ---- results -------------------------------------------------------------------
# rows of a results file (bench.tcl's columns: block figure corner temp_C
# supply_V value unit limit status mode note substrate)
proc load_results {f} {
    if {![file readable $f]} { die "[file tail $f] missing in build/: run the benches first (make sim / make post)" }
    set rows {}
    foreach line [lrange [split [string trim [slurp $f]] \n] 1 end] { lappend rows [split $line \t] }
    return $rows
}
# the results row of a figure at one run: block, mode, corner, temperature,
# substrate ('-' for none); "" when there is none
proc find_row {rows block fig mode corner temp sub} {
    foreach r $rows {
        lassign $r b f c t - - - - - m - s
        if {$b eq $block && $f eq $fig && $m eq $mode && $c eq $corner && $t eq $temp && $s eq $sub} { return $r }
    }
    return ""
}
proc results_name {view} { expr {$view eq "pre" ? "results.tsv" : "results_post.tsv"} }

# ---- gnuplot -------------------------------------------------------------------
# The head of every script: each starts from a reset (a folder's scripts
# run in one gnuplot process), its legend outside the plot area.
proc gp_head {png title} {
    return "reset\nset terminal pngcairo size 1200,800 font 'Sans,10' noenhanced\nset output [gs $png]\nset grid\nset key outside below left Left reverse box maxcols 1 spacing 1.2 width 2\nset title [gs $title]\n"
}
# a limit line across the plot: horizontal at y (axis y) or vertical at x
# (axis x), and its legend entry; arrows are numbered by the caller
proc gp_hline {n y color dt} { return "set arrow $n from graph 0, first [gnum $y] to graph 1, first [gnum $y] nohead lc rgb '$color' dt $dt lw 2 front\n" }
proc gp_vline {n x color dt} { return "set arrow $n from first [gnum $x], graph 0 to first [gnum $x], graph 1 nohead lc rgb '$color' dt $dt lw 2 front\n" }
proc gp_key {title color dt} { return "NaN with lines lc rgb '$color' dt $dt lw 2 title [gs $title]" }
# the scripts of one folder in one gnuplot process; a failure names the
# script and line (gnuplot's own message) and stops the plots
proc gp_run {scripts} {
    if {![llength $scripts]} return
    if {[catch {exec gnuplot {*}$scripts 2>@1} err]} {
        regsub {\n?child process exited abnormally$} [string trim $err] {} err
        die "gnuplot failed on the [llength $scripts] script(s) of [rel [file dirname [lindex $scripts 0]]]: [string map [list \n " | "] [rel [string trim $err]]]"
    }
    # gnuplot may exit 0 yet write nothing (a terminal it lacks)
    foreach s $scripts {
        set png [file rootname $s].png
        if {![file exists $png] || [file size $png] == 0} { die "gnuplot wrote no PNG for [rel $s]" }
    }
}

# ---- one plot per bench --------------------------------------------------------
# Each returns {script-text note}, or {"" note} when there is nothing to
# draw.  'run' is a dict: block bench mode sub corner temp view wave png
# rows (the view's results).
proc where {run} {
    dict with run {}
    set s "$block $mode, $corner $temp C"
    if {$sub ne "-"} { append s ", substrate $sub" }
    append s ", [expr {$view eq "pre" ? "pre-layout" : "post-layout (R+C extraction)"}]"
    return $s
}
proc plot_pulse {run} {
    dict with run {}
    set w [read_wave $wave 2]
    if {![llength $w]} { return [list "" "no waveform (wave.txt empty)"] }
    set tscale [lindex [dict get [lim settle] unit] 1]
    set tu [unit_name settle]
    set vlim [lim_shown pad_v_pulse]
    set tlim [lim_shown settle]
    set ts [lmap s $w {expr {[lindex $s 0]/$tscale}}]
    set vs [lmap s $w {lindex $s 1}]
    lassign [minmax $ts] t0 t1
    lassign [minmax $vs] v0 v1
    # the value the band is centred on, at the time spec row settle names
    set vfin [at_time $w [expr {$::t_final_ns*1e-9}]]
    set yl [list [expr {min(0.0, $v0)}] [expr {max($vlim, $v1)}]]
    if {$vfin ne ""} { lappend yl [expr {$vfin*(1+$::band)}] [expr {$vfin*(1-$::band)}] }
    lassign [widen {*}[minmax $yl]] y0 y1
    set x0 [expr {min(0.0, $t0)}]; set x1 [expr {max($t1, $tlim)}]
    # the figures of the results row: peak |V| at its sample, settling time
    set rp [find_row $rows $block pad_v_pulse $mode $corner $temp $sub]
    set rs [find_row $rows $block settle $mode $corner $temp $sub]
    set tset ""
    if {$rs ne "" && [string is double -strict [lindex $rs 5]]} { set tset [expr {[lindex $rs 5]/$tscale}] }
    # two panels: the first edge and the settling (up to twice the settle
    # limit, or past the settling time from the results), and the whole pulse
    set z1 [expr {2.0*$tlim}]
    if {$tset ne "" && 1.5*$tset > $z1} { set z1 [expr {1.5*$tset}] }
    set z1 [expr {min($z1, $x1)}]
    set title "Pulse: [where $run]\n[dict get [lim pad_v_pulse] client]; [dict get [lim settle] client]"
    set g [gp_head $png $title]
    append g "set xlabel [gs "time ($tu)"]\nset ylabel [gs "V(zap), the zapped terminal (V)"]\n"
    append g "set yrange \[[gnum $y0]:[gnum $y1]\]\n"
    append g "# limit pad_v_pulse\n" [gp_hline 1 $vlim red 2]
    append g "# limit settle\n" [gp_vline 2 $tlim red 4]
    set keys [list [gp_key "limit [lim_text pad_v_pulse]" red 2] [gp_key "limit [lim_text settle]" red 4]]
    if {$vfin ne ""} {
        set b0 [expr {min($vfin*(1-$::band), $vfin*(1+$::band))}]; set b1 [expr {max($vfin*(1-$::band), $vfin*(1+$::band))}]
        append g "# settling band: +-$::band_pct % of V($::t_final_ns ns)\n"
        append g "set object 1 rect from graph 0, first [gnum $b0] to graph 1, first [gnum $b1] fc rgb '#2ca02c' fs transparent solid 0.15 noborder behind\n"
        append g [gp_hline 3 $b0 #2ca02c 1] [gp_hline 4 $b1 #2ca02c 1]
        lappend keys [gp_key "settling band: V($::t_final_ns ns) = [fnum $vfin] V +-$::band_pct % ([fnum $b0] to [fnum $b1] V)" #2ca02c 1]
    } else {
        append g "set label 9 [gs "no settling band: the wave ends at [fnum $t1] $tu, before $::t_final_ns ns"] at graph 0.02, graph 0.05 front\n"
    }
    if {$rp ne "" && [string is double -strict [lindex $rp 5]]} {
        # marked at the sample whose |V| is nearest the figure (the bench
        # takes the peak over the pulse, not over its trailing edge)
        set vpk [lindex $rp 5]
        set ipk 0; set i 0
        foreach v $vs { if {abs(abs($v) - $vpk) < abs(abs([lindex $vs $ipk]) - $vpk)} { set ipk $i }; incr i }
        set tp [lindex $ts $ipk]
        # the label on the side of the point with room: left of a point in
        # the right part of the panel it shows in
        set span [expr {$tp <= $z1 ? $z1 : $x1}]
        set side [expr {$tp > $x0 + 0.6*($span - $x0) ? "right offset -1,0.8" : "left offset 1,0.8"}]
        append g "set label 1 [gs "peak |V| = [fnum $vpk] V"] at first [gnum $tp], first [gnum [lindex $vs $ipk]] $side point pt 7 ps 1.5 lc rgb 'black' front\n"
        lappend keys "NaN with points pt 7 ps 1.5 lc rgb 'black' title [gs "peak |V| = [fnum [lindex $rp 5]] V (pad_v_pulse from [results_name $view]: [lindex $rp 8])"]"
    } else {
        append g "set label 1 [gs "no peak in [results_name $view]: [expr {$rp eq "" ? "no row pad_v_pulse" : [lindex $rp 10]}]"] at graph 0.02, graph 0.95 front\n"
    }
    if {$tset ne ""} {
        append g "# settle from the results\n" [gp_vline 5 $tset #555555 3]
        lappend keys [gp_key "settled at [fnum $tset] $tu (settle from [results_name $view]: [lindex $rs 8])" #555555 3]
    }
    set trace "[gs $wave] using (\$1/[gnum $tscale]):2 with lines lw 2 lc rgb '#1f77b4' dt 1"
    append g "set multiplot layout 1,2 title [gs $title] margins 0.07,0.98,0.30,0.86 spacing 0.06,0\n"
    append g "set key at screen 0.07, screen 0.21 left top Left reverse box maxcols 1 spacing 1.2 width 2\n"
    append g "set title [gs "the edge and the settling"]\nset xrange \[[gnum $x0]:[gnum $z1]\]\n"
    append g "plot $trace title 'V(zap)', \\\n     [join $keys ", \\\n     "]\n"
    append g "unset key\nunset label 9\nset title [gs "the whole pulse"]\nset xrange \[[gnum $x0]:[gnum $x1]\]\n"
    append g "plot $trace notitle\nunset multiplot\n"
    return [list $g ""]
}
# the index of the first sample at which the harness's tracer
# (holdtrace.tcl hold_point) stops reading the latched branch: the turn-off,
# or a non-physical point that ends the trace.  hold_point on the first n
# samples stops with 'no turn-off seen' exactly while those samples do not
# reach that point, so a bisection on n finds it.  Returns {index reason};
# index "" when the whole trace never turns off.
proc turnoff_at {w ll t0} {
    set n [llength $w]
    if {![tracer_stops $w $n $ll $t0]} { return [list "" ""] }
    set lo 0; set hi $n
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi)/2}]
        if {[tracer_stops $w $mid $ll $t0]} { set hi $mid } else { set lo $mid }
    }
    if {[catch {hold_point [lrange $w 0 [expr {$hi-1}]] $ll $t0} e]} { return [list [expr {$hi-1}] $e] }
    return [list [expr {$hi-1}] ""]
}
# does the tracer stop within the first n samples?
proc tracer_stops {w n ll t0} {
    expr {[catch {hold_point [lrange $w 0 [expr {$n-1}]] $ll $t0} e] == 0 || ![string match "no turn-off seen*" $e]}
}
proc plot_hold {run} {
    dict with run {}
    set ll [expr {$bench eq "hold_ll"}]
    set w [read_wave $wave 6]
    if {![llength $w]} { return [list "" "no waveform (wave.txt empty)"] }
    set vlim [lim_shown hold_v125]
    # the ramp-down only: before it the step latches the path and the
    # bench's drive vector is not the ramp's yet
    set t0 [hold_t0 $bench $mode]
    set first [lsearch -exact -integer [lmap s $w {expr {[lindex $s 0] >= $t0}}] 1]
    if {$first < 0} { return [list "" "no waveform of the ramp-down (the wave ends at [fnum [lindex $w end 0]] s)"] }
    lassign [turnoff_at $w $ll $t0] k why
    if {$k eq "" || $k <= $first} {
        set branch [lrange $w $first end]; set after {}
    } else {
        # the turn-off sample closes the branch and opens the part after it
        set branch [lrange $w $first [expr {$k-1}]]; set after [lrange $w [expr {$k-1}] end]
    }
    set dat [file rootname $png].dat
    set txt ""
    foreach s $branch { append txt [lindex $s 1] " " [lindex $s 3] \n }
    if {[llength $after]} {
        append txt \n\n
        foreach s $after { append txt [lindex $s 1] " " [lindex $s 3] \n }
    }
    spit $dat $txt
    # axes: the latched branch and the limit; the part after turn-off runs
    # up to where the bench stops it and may leave the plot at the top of
    # the voltage axis
    set bv [lmap s $branch {lindex $s 1}]
    set bi [lmap s $branch {expr {[lindex $s 3]*1e3}}]
    lassign [widen {*}[minmax [concat $bv $vlim]]] x0 x1
    if {[llength $after]} {
        set av [lmap s $after {lindex $s 1}]
        set x1 [expr {max($x1, min([tcl::mathfunc::max {*}$av], $x1 + 0.25*($x1 - $x0)))}]
    }
    # (room below zero for the turn-off label)
    lassign [widen 0.0 [tcl::mathfunc::max {*}$bi]] y0 y1
    set fig [expr {$ll ? "xchk_hold_ll" : ($temp == 125 ? "hold_v125" : "hold_v")}]
    if {$ll} {
        set what "Load-line holding trace (benches/hold_ll.sp: a source behind a resistor, ramped down): [where $run]"
        set bt "latched branch on the load line"
        set at "after turn-off: the SCR lets go, its current collapses and V(zap) jumps to the source (the bench stops)"
    } else {
        set what "Holding trace (benches/hold.sp: current ramp-down): [where $run]"
        set bt "latched branch (current ramp-down)"
        set at "after turn-off: the SCR lets go and the current source drives V(zap) up (the bench stops)"
    }
    if {$why ne ""} { set at "after the tracer's stop: $why" }
    if {[llength $after] && [tcl::mathfunc::max {*}$av] > $x1} { append at "; runs off the plot to [fnum [tcl::mathfunc::max {*}$av]] V" }
    set g [gp_head $png "$what\n[dict get [lim hold_v125] client][expr {$temp == 125 ? "" : " (the limit holds at 125 C; drawn for reference)"}]"]
    append g "set xlabel [gs "V(zap), the clamp voltage (V)"]\nset ylabel [gs "clamp current (mA)"]\n"
    append g "set xrange \[[gnum $x0]:[gnum $x1]\]\nset yrange \[[gnum $y0]:[gnum $y1]\]\n"
    append g "# limit hold_v125\n" [gp_vline 1 $vlim red 2]
    set keys [list [gp_key "limit [lim_text hold_v125]" red 2]]
    # the holding point: the figure of the results row, at the branch's
    # current where it reaches that voltage
    set r [find_row $rows $block $fig $mode $corner $temp $sub]
    if {$r ne "" && [string is double -strict [lindex $r 5]]} {
        set vh [lindex $r 5]
        set best 0; set i 0
        foreach v $bv { if {abs($v - $vh) < abs([lindex $bv $best] - $vh)} { set best $i }; incr i }
        set ih [lindex $bi $best]
        set ri [find_row $rows $block hold_i $mode $corner $temp $sub]
        if {!$ll && $ri ne "" && [string is double -strict [lindex $ri 5]]} { set ih [expr {[lindex $ri 5]*1e3}] }
        append g "# holding point: $fig from [results_name $view]\n"
        append g "set label 1 [gs "Vh = [fnum $vh] V at [fnum $ih] mA ($fig from [results_name $view]: [lindex $r 8])"] at first [gnum $vh], first [gnum $ih] point pt 7 ps 2 lc rgb 'black' offset 1.5,1 front\n"
        lappend keys "NaN with points pt 7 ps 2 lc rgb 'black' title [gs "holding point: $fig from [results_name $view]"]"
    } else {
        set note [expr {$r eq "" ? "no row $fig in [results_name $view]" : "$fig: no value in [results_name $view] ([lindex $r 10])"}]
        append g "set label 1 [gs "no holding point: $note"] at graph 0.02, graph 0.95 front\n"
    }
    set pl "[gs $dat] index 0 using 1:(\$2*1e3) with lines lw 2 lc rgb '#1f77b4' dt 1 title [gs $bt]"
    if {[llength $after]} {
        append pl ", \\\n     [gs $dat] index 1 using 1:(\$2*1e3) with linespoints lw 2 pt 1 ps 0.8 lc rgb '#ff7f0e' dt 2 title [gs $at]"
        lassign [lindex $after [expr {[llength $after] > 1}]] - tv - ti
        append g "set label 3 [gs "turn-off seen by the tracer ([fnum [expr {$ti*1e3}]] mA)"] at first [gnum $tv], first [gnum [expr {$ti*1e3}]] point pt 6 ps 1.5 lc rgb '#ff7f0e' offset 1,-1 front\n"
    }
    if {$k eq ""} { append g "set label 2 [gs "no turn-off seen in the trace"] at graph 0.02, graph 0.90 front\n" }
    append g "plot $pl, \\\n     [join $keys ", \\\n     "]\n"
    return [list $g ""]
}
proc plot_pwrup {run} {
    dict with run {}
    set w [read_wave $wave 4]
    if {![llength $w]} { return [list "" "no waveform (wave.txt empty)"] }
    lassign [dict get [lim pwrup_i] unit] iu iscale
    set ilim [lim_shown pwrup_i]
    set is [lmap s $w {expr {[lindex $s 1]/$iscale}}]
    set ts [lmap s $w {expr {[lindex $s 0]*1e3}}]
    set vs [lmap s $w {lindex $s 3}]
    lassign [minmax $ts] t0 t1
    lassign [widen {*}[minmax [concat $is 0.0 $ilim]]] y0 y1
    # (VDD on the lower part of its axis, clear of the limit line, its 0 V
    # level with the current's 0)
    set v1 [expr {1.6*max([tcl::mathfunc::max {*}$vs], 0.1)}]
    set g [gp_head $png "Power-up: [where $run]\n[dict get [lim pwrup_i] client]"]
    append g "set xlabel [gs "time (ms)"]\nset ylabel [gs "current drawn from the supply ($iu)"]\nset y2label [gs "VDD (V)"]\nset ytics nomirror\nset y2tics\n"
    append g "set xrange \[[gnum [expr {min(0.0, $t0)}]]:[gnum $t1]\]\nset yrange \[[gnum $y0]:[gnum $y1]\]\nset y2range \[[gnum [expr {$y1 > 0 ? $v1*$y0/$y1 : 0.0}]]:[gnum $v1]\]\n"
    append g "# limit pwrup_i\n" [gp_hline 1 $ilim red 2]
    set keys [list [gp_key "limit [lim_text pwrup_i]" red 2]]
    set r [find_row $rows $block pwrup_i $mode $corner $temp $sub]
    if {$r ne "" && [string is double -strict [lindex $r 5]]} {
        set ipk 0; set i 0
        foreach x $is { if {abs($x) > abs([lindex $is $ipk])} { set ipk $i }; incr i }
        append g "set label 1 [gs "peak [fnum [expr {[lindex $r 5]/$iscale}]] $iu"] at first [gnum [lindex $ts $ipk]], first [gnum [lindex $is $ipk]] point pt 7 ps 1.5 lc rgb 'black' offset 1,0.8 front\n"
        lappend keys "NaN with points pt 7 ps 1.5 lc rgb 'black' title [gs "peak [fnum [expr {[lindex $r 5]/$iscale}]] $iu (pwrup_i from [results_name $view]: [lindex $r 8])"]"
    } else {
        append g "set label 1 [gs "no peak in [results_name $view]: [expr {$r eq "" ? "no row pwrup_i" : [lindex $r 10]}]"] at graph 0.02, graph 0.95 front\n"
    }
    append g "plot [gs $wave] using (\$1*1e3):(\$2/[gnum $iscale]) with lines lw 2 lc rgb '#1f77b4' dt 1 title 'current from the supply', \\\n"
    append g "     [gs $wave] using (\$3*1e3):4 axes x1y2 with lines lw 1.5 lc rgb '#999999' dt 2 title 'VDD (right axis)', \\\n     [join $keys ", \\\n     "]\n"
    return [list $g ""]
}
proc plot_tlp {run} {
    dict with run {}
    set w [read_wave $wave 3 1]
    if {![llength $w]} { return [list "" "no TLP points (the file holds its header only)"] }
    set vp [lim_shown pad_v_pulse]; set vh [lim_shown hold_v125]
    set vv [concat [lmap s $w {lindex $s 1}] [lmap s $w {lindex $s 2}] $vp $vh 0.0]
    lassign [widen {*}[minmax $vv]] x0 x1
    lassign [widen 0.0 [tcl::mathfunc::max {*}[lmap s $w {expr {[lindex $s 0]*1e3}}]]] - y1
    set g [gp_head $png "TLP-style I-V (benches/tlp.sp: one rectangular pulse a level, each from rest): [where $run]\nquasi-static V: the average over the late part of each pulse; peak V: the highest V of each pulse"]
    append g "set xlabel [gs "V(zap) (V)"]\nset ylabel [gs "pulse current (mA)"]\n"
    append g "set xrange \[[gnum $x0]:[gnum $x1]\]\nset yrange \[0:[gnum $y1]\]\n"
    append g "# limit pad_v_pulse\n" [gp_vline 1 $vp red 2] "# limit hold_v125\n" [gp_vline 2 $vh #d62728 4]
    # both limits belong to other benches (a slower edge; 125 C): drawn
    # for reference
    set keys [list [gp_key "limit [lim_text pad_v_pulse], for reference ([client_what pad_v_pulse]; the TLP pulses rise faster)" red 2] [gp_key "limit [lim_text hold_v125], for reference ([client_what hold_v125]; the TLP runs at tt 27 C)" #d62728 4]]
    append g "plot [gs $wave] skip 1 using 2:(\$1*1e3) with linespoints lw 2 pt 7 lc rgb '#1f77b4' dt 1 title 'quasi-static V', \\\n"
    append g "     [gs $wave] skip 1 using 3:(\$1*1e3) with linespoints lw 1.5 pt 6 lc rgb '#ff7f0e' dt 2 title 'peak V', \\\n     [join $keys ", \\\n     "]\n"
    return [list $g ""]
}

# ---- the runs of a view --------------------------------------------------------
# A bench folder's name is its run key with ',' and ' ' made '_'
# (bench.tcl add_run1): <bench>_<block>_<mode>[.<substrate>]_<corner>_<temp>
# [_<supply>].  The benches drawn here and the figure each plot stands for.
set drawn {pulse {pad_v_pulse settle} hold {hold_v125 hold_i} hold_ll {xchk_hold_ll} pwrup {pwrup_i} tlp {tlp_vt1 tlp_vh tlp_ron}}
set bench_text {
    pulse   "V(zap) under the zap of spec rows pad_v_pulse and settle"
    hold    "holding trace, current ramp-down (spec row hold_v125; hold_v below 125 C, no limit)"
    hold_ll "holding trace on a load line, the second method of hold_v125 (figure xchk_hold_ll)"
    pwrup   "current from the supply during power-up (spec row pwrup_i)"
    tlp     "TLP-style I-V at tt 27 C (figures tlp_vt1, tlp_vh, tlp_ron; no spec limit)"
}
proc runs_of {view} {
    set bdir [file join $::build [expr {$view eq "pre" ? "bench" : "bench_post"}]]
    set runs {}
    foreach d [lsort [glob -nocomplain -type d -directory $bdir *]] {
        set n [file tail $d]
        if {![regexp {^(hold_ll|hold|pulse|pwrup)_(.+)_([A-Z][A-Z0-9]*)(?:\.([a-z]+))?_((?:tt|ss|ff)(?:_mm)?)_(-?[0-9.]+)$} $n -> bench block mode sub corner temp]} continue
        if {$sub eq ""} { set sub - }
        set tag [join [concat $mode [expr {$sub eq "-" ? {} : $sub}] $corner $temp] _]
        lappend runs [dict create bench $bench block $block mode $mode sub $sub corner $corner temp $temp view $view \
            wave [file join $d wave.txt] png [file join $::pdir $block $bench $tag[expr {$view eq "post" ? "_post" : ""}].png]]
    }
    # TLP curves: one file a block, mode and substrate corner, at tt 27 C
    set tdir [expr {$view eq "pre" ? $::build : $bdir}]
    foreach f [lsort [glob -nocomplain -directory $tdir tlp_*.tsv]] {
        if {![regexp {^tlp_(.+)_([A-Z][A-Z0-9]*)(?:_([a-z]+))?$} [file rootname [file tail $f]] -> block mode sub]} continue
        if {$sub eq ""} { set sub - }
        set tag [join [concat $mode [expr {$sub eq "-" ? {} : $sub}] tt 27] _]
        lappend runs [dict create bench tlp block $block mode $mode sub $sub corner tt temp 27 view $view \
            wave $f png [file join $::pdir $block tlp $tag[expr {$view eq "post" ? "_post" : ""}].png]]
    }
    return $runs
}

# ---- draw ----------------------------------------------------------------------
# Inputs first, for every view asked: a view that cannot be drawn stops the
# plots before any file is written.
set todo {}
set skipped {}
foreach view $views {
    set bdir [file join $::build [expr {$view eq "pre" ? "bench" : "bench_post"}]]
    if {![file isdirectory $bdir]} {
        # asked for alone, a missing view is an error; as part of both, the
        # post-layout view is absent until 'make post' ran
        if {[llength $views] == 1 || $view eq "pre"} { die "no bench results in build/[file tail $bdir]: run the benches first" }
        lappend skipped $view "no post-layout benches run (build/bench_post absent): run 'make post'"
        continue
    }
    lappend todo $view [load_results [file join $::build [results_name $view]]]
}
set made 0
# the runs without a plot, said once everything is drawn
set said {}
dict for {view rows} $todo {
    # this view's plots are redrawn from scratch; the other view's stay
    foreach f [glob -nocomplain -directory $pdir -type f */*/*] {
        set post [string match *_post.* [file tail $f]]
        if {($view eq "post") == $post} { file delete $f }
    }
    set entries {}
    set byfolder [dict create]
    foreach run [runs_of $view] {
        dict set run rows $rows
        set bench [dict get $run bench]
        set png [dict get $run png]
        set wave [dict get $run wave]
        if {![file exists $wave]} {
            set g ""; set note "no waveform (no [file tail $wave] written: the run did not get that far)"
        } else {
            lassign [plot_[expr {$bench eq "hold_ll" ? "hold" : $bench}] $run] g note
        }
        if {$g ne ""} {
            set gp [file rootname $png].gp
            spit $gp $g
            dict lappend byfolder [file dirname $png] $gp
            set rel [string range $png [string length $pdir/] end]
        } else {
            set rel -
            lappend said "plots: [dict get $run block] $bench [dict get $run mode] [dict get $run sub] [dict get $run corner] [dict get $run temp] $view: $note"
        }
        lappend entries [list [dict get $run block] $bench [dict get $run mode] [dict get $run sub] [dict get $run corner] [dict get $run temp] $rel $note]
    }
    dict for {folder scripts} $byfolder { gp_run $scripts; incr made [llength $scripts] }
    # what was drawn, for the index (which reads the results afresh)
    set tsv "block\tbench\tmode\tsubstrate\tcorner\ttemp_C\tpng\tnote\n"
    foreach e $entries { append tsv [join $e \t] \n }
    if {![llength [lsearch -all -index 1 $entries tlp]]} {
        append tsv "# [expr {$view eq "pre" ? "before-layout TLP files absent (build/tlp_*.tsv)" : "after-layout TLP files absent (build/bench_post/tlp_*.tsv)"}]: no $view-layout TLP plot\n"
    }
    spit [file join $pdir plotted_$view.tsv] $tsv
    file delete [file join $pdir skipped_$view.txt]
}
foreach {view why} $skipped {
    file delete [file join $pdir plotted_$view.tsv]
    spit [file join $pdir skipped_$view.txt] "$why\n"
    foreach f [glob -nocomplain -directory $pdir -type f */*/*_post.*] { file delete $f }
}

# ---- the index -----------------------------------------------------------------
# One table per block and bench: each plot (a relative link) beside the
# figures of its results row: value, limit, verdict.
proc cell {rows view block fig mode corner temp sub} {
    set r [find_row $rows $block $fig $mode $corner $temp $sub]
    if {$r eq ""} { return "no row in [results_name $view]" }
    lassign $r - - - - - v unit limit status - note
    if {[dict exists $::spec $fig]} {
        set sr [dict get $::spec $fig]
        set vt [show $v [dict get $sr unit]]
        set lt "[dict get $sr op] [show [dict get $sr limit] [dict get $sr unit]]"
    } else {
        set vt [si $v $unit]; set lt "no limit"
    }
    if {![string is double -strict $v]} { set vt "no value ([string map {| /} $note])" }
    return "$vt; $lt: **$status**"
}
set md "# Plots\n\nGenerated by harness/plots.tcl (make plots) from the waves of build/bench/ (before layout) and build/bench_post/ (after layout, file names ending _post), the TLP curves build/tlp_*.tsv and build/bench_post/tlp_*.tsv, and the figures of build/results.tsv and build/results_post.tsv. Limits from spec/spec.tcl; each plot draws its limit inside its axes. Each row: the plot and its results row's figures (value; limit: verdict).\n\n"
set ent {}
foreach view {pre post} {
    set f [file join $pdir plotted_$view.tsv]
    set s [file join $pdir skipped_$view.txt]
    if {[file readable $s]} { append md "- $view-layout: [string trim [slurp $s]].\n"; continue }
    if {![file readable $f]} { append md "- $view-layout: not drawn (run 'harness/plots.tcl -view $view').\n"; continue }
    set rows [load_results [file join $::build [results_name $view]]]
    foreach l [lrange [split [string trim [slurp $f]] \n] 1 end] {
        if {[string match "#*" $l]} { append md "- $view-layout: [string trim [string range $l 1 end]].\n"; continue }
        lappend ent [list $view $rows {*}[split $l \t]]
    }
}
if {![llength $ent]} { append md "\nNo waves to draw.\n" }
set byblock [dict create]
foreach e $ent { dict lappend byblock [lindex $e 2] $e }
foreach block [lsort [dict keys $byblock]] {
    append md "\n## $block\n"
    foreach bench [dict keys $drawn] {
        set es [lmap e [dict get $byblock $block] {expr {[lindex $e 3] eq $bench ? $e : [continue]}}]
        if {![llength $es]} continue
        # pre before post, then path, substrate, corner, temperature
        set es [lsort -command {apply {{a b} {
            set c [expr {([lindex $a 0] eq "post") - ([lindex $b 0] eq "post")}]
            if {$c} { return $c }
            foreach i {4 5 6} { set c [string compare [lindex $a $i] [lindex $b $i]]; if {$c} { return $c } }
            expr {[lindex $a 7] < [lindex $b 7] ? -1 : [lindex $a 7] > [lindex $b 7]}
        }}} $es]
        set figs [dict get $drawn $bench]
        append md "\n### $bench: [dict get $bench_text $bench]\n\n"
        append md "| plot | view | path | substrate | corner | T (C) | [join [lmap f $figs {expr {$f eq "hold_v125" ? "hold_v125 (hold_v below 125 C)" : $f}}] { | }] |\n"
        append md "|[string repeat ---| [expr {6 + [llength $figs]}]]\n"
        foreach e $es {
            lassign $e view rows block bench mode sub corner temp png note
            set link [expr {$png eq "-" ? $note : "\[$mode [expr {$sub eq "-" ? "" : "$sub "}]$corner $temp C[expr {$view eq "post" ? " post" : ""}]\]($png)"}]
            set cells {}
            foreach fig $figs {
                if {$fig eq "hold_v125" && $temp != 125} { set fig hold_v }
                lappend cells [cell $rows $view $block $fig $mode $corner $temp $sub]
            }
            append md "| $link | $view | $mode | $sub | $corner | $temp | [join $cells { | }] |\n"
        }
    }
}
spit [file join $pdir index.md] $md
if {[llength $said]} { puts [join $said \n] }
puts "plots: $made PNG in build/plots ([join [dict keys $todo] { and }]-layout), index build/plots/index.md"
