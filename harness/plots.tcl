#!/usr/bin/env tclsh
# harness/plots.tcl -- PNG pictures a designer would rather look at, drawn by
# gnuplot from the waveforms the benches wrote (nothing here is typed):
#   build/plot_hold_<block>_<mode>_<corner>_<temp>.png  snapback I-V of the
#       holding trace (current ramp-down), the SCR's latched branch
#   build/plot_pulse_<corner>_<temp>.png  the 20 mA, 10 ns-rise transients
#       of every clamp path at one corner
#   build/plot_tlp.png  TLP-style quasi-static I-V (70-90 % average)
# usage: tclsh harness/plots.tcl ?-view pre|post?
source [file join [file dirname [info script]] lib.tcl]
need_tool gnuplot
set view pre
if {[llength $argv] == 2 && [lindex $argv 0] eq "-view"} { set view [lindex $argv 1] }
if {$view ni {pre post}} { die "usage: plots.tcl ?-view pre|post?" }
set bdir [file join $::build [expr {$view eq "pre" ? "bench" : "bench_post"}]]
set sfx [expr {$view eq "pre" ? "" : "_post"}]
if {![file isdirectory $bdir]} { die "no bench results in $bdir: run the benches first" }
set made {}
proc gp {script} {
    set f [file join $::build plot.gp]
    spit $f $script
    if {[catch {exec gnuplot $f 2>@1} err]} { die "gnuplot failed: $err" }
}
set head "set terminal pngcairo size 900,600 font 'Sans,10' noenhanced\nset grid\nset key right center\n"
# snapback I-V from each holding trace (wave: t v t i)
foreach d [lsort [glob -nocomplain -type d [file join $bdir hold_*]]] {
    set w [file join $d wave.txt]
    if {![file readable $w] || [file size $w] == 0} continue
    set tag [string range [file tail $d] 5 end]
    set png [file join $::build plot_hold_$tag$sfx.png]
    gp "$head set output '$png'\nset title 'Holding trace $tag ($view-layout): 20 mA step, ramp to 0 over 40 us'\nset xlabel 'clamp voltage (V)'\nset ylabel 'clamp current (mA)'\nplot '$w' using (\$1 > 5e-6 ? \$2 : 1/0):(\$4*1e3) with lines lw 2 title 'ramp-down (t > 5 us)'\n"
    lappend made $png
}
# pulse transients, one picture per corner
set byc [dict create]
foreach d [lsort [glob -nocomplain -type d [file join $bdir pulse_*]]] {
    set w [file join $d wave.txt]
    if {![file readable $w] || [file size $w] == 0} continue
    set parts [split [string range [file tail $d] 6 end] _]
    set ct [join [lrange $parts end-1 end] _]
    dict lappend byc $ct [list [join [lrange $parts 0 end-2] " "] $w]
}
dict for {ct ls} $byc {
    set png [file join $::build plot_pulse_$ct$sfx.png]
    set pl {}
    foreach l $ls { lassign $l name w; lappend pl "'$w' using (\$1*1e9):2 with lines lw 2 title '$name'" }
    gp "$head set output '$png'\nset title '20 mA pulse, 10 ns rise, $ct ($view-layout); limit 4.0 V'\nset xlabel 'time (ns)'\nset ylabel 'zapped terminal (V)'\nset arrow from graph 0, first 4.0 to graph 1, first 4.0 nohead dt 2 lc rgb 'red'\nplot [join $pl ", "]\n"
    lappend made $png
}
# TLP curves
set tl [lsort [glob -nocomplain [file join $::build tlp_*.tsv]]]
if {$view eq "pre" && [llength $tl]} {
    set png [file join $::build plot_tlp.png]
    set pl {}
    foreach f $tl { lappend pl "'$f' using 2:(\$1*1e3) every ::1 with linespoints lw 2 title '[string range [file rootname [file tail $f]] 4 end]'" }
    gp "$head set output '$png'\nset title 'TLP-style I-V (100 ns pulses, V averaged over 70-90 %), tt 27 C'\nset xlabel 'quasi-static voltage (V)'\nset ylabel 'pulse current (mA)'\nset key left top\nplot [join $pl ", "]\n"
    lappend made $png
}
file delete [file join $::build plot.gp]
puts "plots: [llength $made] PNG in build/ ($view-layout)"
