# harness/lib.tcl -- shared procs for the Etrix harness (tclsh 8.6).
# Everything that touches the kit, the corners or ngspice goes through here,
# so a bad input fails in one place with one clear line.

set ::etrix_root [file normalize [file join [file dirname [info script]] ..]]
set ::build [file join $::etrix_root build]
source [file join $::etrix_root harness kstring.tcl]

# One clear line and a non-zero exit: the harness never carries on from a
# bad input with a default.
proc die {msg} {
    puts stderr "ERROR: $msg"
    exit 2
}

# PDK_ROOT is defaulted once, in the Makefile; here it must be present.
proc pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        die "PDK_ROOT is not set: export PDK_ROOT to the folder holding sky130A (the Makefile sets it)"
    }
    set p $::env(PDK_ROOT)
    if {![file readable [file join $p sky130A libs.tech combined sky130.lib.spice]]} {
        die "PDK_ROOT=$p has no sky130A/libs.tech/combined/sky130.lib.spice: install sky130A there or point PDK_ROOT at it"
    }
    return $p
}
proc model_lib {} { file join [pdk_root] sky130A libs.tech combined sky130.lib.spice }

proc need_tool {name} {
    if {[auto_execok $name] eq ""} { die "tool '$name' not found on PATH: install it (see README, Prerequisites)" }
}

# Corners are data.  Only these sections of the combined library are used.
set ::corners_known {tt ss ff tt_mm ss_mm ff_mm}
proc check_corner {c} {
    if {$c ni $::corners_known} { die "unknown corner '$c' (known: $::corners_known)" }
    return $c
}
proc check_temp {t} {
    if {![string is double -strict $t] || $t < -55 || $t > 150} {
        die "bad temperature '$t' (a number of degrees C in -55..150)"
    }
    return $t
}

# Design parameters written by analysis/hand.tcl.
# A figure of a hand analysis (analysis/substrate.tcl, analysis/handover.tcl):
# kept in ::rows (name value unit reason) and printed with its reason;
# hand_write puts ::rows into build/<f> for the tests and the report.
proc hand_say {name v unit why} {
    lappend ::rows [list $name $v $unit $why]
    # printed at a scale that fits (1.414e+04 ohm as 14.14 kOhm, 0.0006091 A
    # as 609.1 uA); the tsv keeps the value in its base unit
    set u [expr {$unit eq "ohm" ? "Ohm" : $unit}]
    set num [expr {[string is double -strict $v] && ![string match -nocase *inf* $v] && ![string match -nocase *nan* $v]}]
    if {$num && $u in {A V s F W C Ohm}} {
        set shown [show $v [list $u 1]]
    } elseif {$num} {
        set shown [string trim "[format %.4g $v] $unit"]
    } else {
        set shown [string trim "$v $unit"]
    }
    puts [format "  %-22s %-16s %s" $name $shown [show_note $why]]
}
proc hand_write {f} {
    set fh [open [file join $::build $f] w]
    puts $fh "name\tvalue\tunit\treason"
    foreach r $::rows { puts $fh [join $r \t] }
    close $fh
}
proc load_params {} {
    set f [file join $::build params.tcl]
    if {![file readable $f]} { die "build/params.tcl missing: run 'make hand' first" }
    set fh [open $f]; set d [read $fh]; close $fh
    return $d
}

# Substitute {name} tokens from dict 'vals' into text.  A bare identifier in
# braces that is not in the dict is an error (a typo must not silently
# become an ngspice expression of an undefined parameter); braces that hold
# an expression, and braces that name one of the text's own '.param's
# (a value ngspice sets, per run, see ngspice_many), are left for ngspice.
proc render {text vals {what "netlist"}} {
    set own {}
    foreach {- p} [regexp -all -inline -line -nocase {^\.param\s+(.*)$} $text] {
        foreach {- n} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $p] { lappend own $n }
    }
    set out ""
    set pos 0
    foreach {m0 m1} [regexp -all -inline -indices {\{([A-Za-z_][A-Za-z0-9_]*)\}} $text] {
        set name [string range $text {*}$m1]
        if {$name in $own} continue
        append out [string range $text $pos [expr {[lindex $m0 0]-1}]]
        if {![dict exists $vals $name]} { die "$what: parameter '$name' has no value" }
        append out [dict get $vals $name]
        set pos [expr {[lindex $m0 1]+1}]
    }
    append out [string range $text $pos end]
    return $out
}
proc slurp {f} {
    if {![file readable $f]} { die "cannot read $f" }
    set fh [open $f]; set d [read $fh]; close $fh; return $d
}
proc spit {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
}

# All cell netlists, rendered with the design parameters: the one netlist
# the benches include and LVS compares against.
set ::cell_files {scr_p scr_pv scr_n dstring det_rc clamp_pad clamp_pwr}
proc cells_netlist {params {cells {}}} {
    if {$cells eq {}} { set cells $::cell_files }
    set txt "* cells rendered by harness/lib.tcl from cells/*/*.spice\n"
    foreach c $cells {
        append txt [render [slurp [file join $::etrix_root cells $c $c.spice]] $params "cells/$c/$c.spice"] "\n"
    }
    return $txt
}

# The interconnect corners' R and C factors over nominal, from the kit's
# OpenRCX decks (spec/rc.tcl says which values and why): dict corner ->
# {r <factor> c <factor>}, 'nom' {r 1 c 1}.  An unreadable deck, a layer
# table missing from one of them or a non-positive value is an error.
proc rc_deck_values {f} {
    if {![file readable $f]} { return -code error "OpenRCX deck $f unreadable" }
    set r [dict create]; set c [dict create]
    set mode ""; set last ""
    foreach l [split [slurp $f] \n] {
        if {[regexp {^Metal (\d+) RESOVER 0$} $l -> m]} { set mode r$m; continue }
        if {[regexp {^Metal (\d+) OVER 0$} $l -> m]} { set mode c$m; set last ""; continue }
        if {[regexp {^END DIST} $l]} {
            if {[string match c* $mode] && $last ne ""} { dict set c [string range $mode 1 end] [lindex $last 2] }
            set mode ""; continue
        }
        if {$mode eq "" || ![regexp {^[0-9.eE+-]+ } $l]} continue
        if {[string match r* $mode]} { dict set r [string range $mode 1 end] [lindex $l 3]; set mode ""; continue }
        set last $l
    }
    if {![dict size $r] || ![dict size $c]} { return -code error "OpenRCX deck $f: no 'Metal N RESOVER 0' or 'Metal N OVER 0' table" }
    return [list $r $c]
}
proc rc_factors {} {
    set f [file join $::etrix_root spec rc.tcl]
    if {[catch {apply {{f} { source $f; list $rc_pair $rc_rules }} $f} pr]} { die "spec/rc.tcl: $pr" }
    lassign $pr pair rules
    set dir [file join [pdk_root] sky130A libs.tech openlane]
    foreach k {min nom max} {
        if {![dict exists $rules $k]} { return -code error "spec/rc.tcl: no OpenRCX deck for corner $k" }
        lassign [rc_deck_values [file join $dir [dict get $rules $k]]] r($k) c($k)
    }
    set out [dict create nom {r 1.0 c 1.0}]
    foreach k {min max} {
        set fr {}; set fc {}
        foreach what {r c} {
            upvar 0 $what tab
            dict for {m v} $tab(nom) {
                if {![dict exists $tab($k) $m]} { return -code error "OpenRCX deck $k: no layer $m ($what)" }
                set x [dict get $tab($k) $m]
                if {![string is double -strict $v] || ![string is double -strict $x] || $v <= 0 || $x <= 0} { return -code error "OpenRCX deck $k, layer $m ($what): '$x' over '$v' is not a ratio of positive values" }
                lappend f$what [expr {double($x)/$v}]
            }
        }
        set pick [expr {$k eq "max" ? "max" : "min"}]
        dict set out $k [list r [tcl::mathfunc::$pick {*}$fr] c [tcl::mathfunc::$pick {*}$fc]]
    }
    return $out
}
# The RC corner of a device corner (spec/rc.tcl rc_pair).
proc rc_of {corner} {
    set pair [apply {{f} { source $f; return $rc_pair }} [file join $::etrix_root spec rc.tcl]]
    if {![dict exists $pair $corner]} { die "spec/rc.tcl: no interconnect corner paired with device corner '$corner'" }
    dict get $pair $corner
}
# An extraction's text with every R and C card scaled (fr, fc); the R_sub
# cards (Rsub*) are left as they are.
proc rc_scale {text fr fc} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^(R\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(\s.*)?$} $l -> n a b v rest] && ![string match -nocase Rsub* $n] && [string is double -strict $v]} {
            set l [format "%s %s %s %.6g%s" $n $a $b [expr {$v*$fr}] $rest]
        } elseif {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(\s.*)?$} $l -> n a b v rest] && [string is double -strict $v]} {
            set l [format "%s %s %s %.6g%s" $n $a $b [expr {$v*$fc}] $rest]
        }
        lappend out $l
    }
    join $out \n
}
# A clamp variant's netlist: cells/<c>/<c>.spice rendered with k diodes
# per string and its subckt renamed <c>_k<k> (the same pins; the benches
# instance it as the clamp's port order of spec/ports.tcl).
proc variant_netlist {params c k} {
    set params [dict merge $params [kstring $params $k]]
    set t [render [slurp [file join $::etrix_root cells $c $c.spice]] $params "cells/$c/$c.spice"]
    set t [regsub -all -line -nocase "^(\\.subckt\\s+)${c}(\\s)" $t "\\1${c}_k$k\\2"]
    set t [regsub -all -line -nocase "^(\\.ends\\s+)$c\\s*\$" $t "\\1${c}_k$k"]
    if {![regexp -line -nocase "^\\.subckt\\s+${c}_k$k\\s" $t]} { die "cells/$c/$c.spice: no .subckt $c line to make variant k=$k of" }
    return "* $c with k = $k (variant ${c}_k$k)\n$t\n"
}
# Port order of the cells instanced by position: dict cell -> ordered pins,
# from spec/ports.tcl, the one place that defines it.  netgen matches a top
# cell's pins by name, so only this order, held against every view by
# ports_check, keeps a positional instance (a bench's DUT line, the tile,
# a hand-over view) on the pins it names.
proc port_order {} {
    set f [file join $::etrix_root spec ports.tcl]
    if {[catch {apply {{f} { source $f; return $ports }} $f} p]} { die "spec/ports.tcl: $p" }
    return $p
}
# One instance line 'name node ... cell' from a dict pin -> node, the nodes
# in the cell's port order: every pin named exactly once, none unknown.
proc inst_line {name cell conns} {
    set order [port_order]
    if {![dict exists $order $cell]} { die "instance $name: cell '$cell' has no port order in spec/ports.tcl" }
    set pins [dict get $order $cell]
    set named [dict keys $conns]
    if {[llength $conns] % 2 || [llength $named] != [llength $conns]/2} { die "instance $name of $cell: pins not named once each ($conns)" }
    foreach p $named { if {$p ni $pins} { die "instance $name: '$p' is not a pin of $cell ($pins)" } }
    set nodes {}
    foreach p $pins {
        if {![dict exists $conns $p]} { die "instance $name: pin '$p' of $cell left unconnected" }
        lappend nodes [dict get $conns $p]
    }
    return "$name [join $nodes] $cell"
}
# One line naming how a view's port list 'got' differs from spec/ports.tcl
# ('want'), with 1-based positions; "" when they agree.
proc ports_diff {cell where got want} {
    if {$got eq $want} { return "" }
    if {$got eq "-"} { return "ports: $cell: $where has no .subckt $cell line" }
    if {[lsort $got] ne [lsort $want]} {
        set miss [lmap p $want {expr {$p in $got ? [continue] : $p}}]
        set extra [lmap p $got {expr {$p in $want ? [continue] : $p}}]
        return "ports: $cell: $where has ports {$got}, spec/ports.tcl {$want} (missing: {$miss}, extra: {$extra})"
    }
    set pos {}
    for {set i 0} {$i < [llength $want]} {incr i} { if {[lindex $got $i] ne [lindex $want $i]} { lappend pos [expr {$i+1}] } }
    if {[llength $pos] == 2} {
        lassign $pos i j
        return "ports: $cell: $where exchanges positions $i and $j ('[lindex $want [expr {$i-1}]]' <-> '[lindex $want [expr {$j-1}]]'): {$got}, spec/ports.tcl {$want}"
    }
    return "ports: $cell: $where orders the ports {$got}, spec/ports.tcl {$want}: positions [join $pos {, }] differ"
}
# Hold spec/ports.tcl against each view that defines a port order, where it
# exists: 'netlist' the .subckt lines of cells/*/*.spice (every subckt there
# must have an order in spec/ports.tcl); 'pex' the R+C wrappers
# build/pex/<cell>.spice of the post-layout benches; 'layout' the .subckt
# line of each GDS read-back, build/layout/<cell>/readback/<cell>.spice
# (the clamp variants <clamp>_k<k> included: their top cell is the clamp).
# Returns one line per disagreement; 'checkedVar' gets the views compared.
proc ports_check {{views {netlist pex layout}} {checkedVar ""}} {
    if {$checkedVar ne ""} { upvar 1 $checkedVar checked }
    set checked {}
    set order [port_order]
    set bad {}
    set n [string length $::etrix_root/]
    # first '.subckt <cell> ...' line of file f: its ports, or "-" if none
    set subckt {{f cell} {
        foreach l [split [slurp $f] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> c p] && $c eq $cell} { return [lmap w $p {expr {[string match *=* $w] ? [continue] : $w}}] }
        }
        return -
    }}
    if {"netlist" in $views} {
        set found {}
        foreach f [lsort [glob -nocomplain -directory $::etrix_root cells/*/*.spice]] {
            foreach l [split [slurp $f] \n] {
                if {![regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> c p]} continue
                set p [lmap w $p {expr {[string match *=* $w] ? [continue] : $w}}]
                set where "[string range $f $n end] (.subckt $c)"
                lappend found $c
                lappend checked "$c netlist"
                if {![dict exists $order $c]} { lappend bad "ports: $c: $where has no port order in spec/ports.tcl"; continue }
                set d [ports_diff $c $where $p [dict get $order $c]]
                if {$d ne ""} { lappend bad $d }
            }
        }
        foreach c [dict keys $order] { if {$c ni $found} { lappend bad "ports: $c: spec/ports.tcl orders it, but no cells/*/*.spice defines .subckt $c" } }
    }
    dict for {c want} $order {
        if {"pex" in $views} {
            set f [file join $::build pex $c.spice]
            if {[file readable $f]} {
                set p [apply $subckt $f $c]
                lappend checked "$c pex"
                set d [ports_diff $c "[string range $f $n end] (R+C wrapper)" $p $want]
                if {$d ne ""} { lappend bad $d }
            }
        }
        if {"layout" in $views} {
            set dirs [list $c]
            if {$c in {clamp_pad clamp_pwr}} { foreach k {0 1 2 3} { lappend dirs ${c}_k$k } }
            foreach d $dirs {
                set f [file join $::build layout $d readback $c.spice]
                if {![file readable $f]} continue
                set p [apply $subckt $f $c]
                lappend checked "$d layout"
                set x [ports_diff $c "the GDS read-back [string range $f $n end]" $p $want]
                if {$x ne ""} { lappend bad $x }
            }
        }
    }
    return $bad
}

# Bench view of a netlist: every diode_pd2nw_05v5 instance becomes the
# vertical pnp_05v5 it physically is (p+ emitter / n-well base / p-substrate
# collector), m = round(area / 3.40^2), collector on the substrate pin of the
# enclosing subckt ('vss' in our cells, given as 'sub' for extracted ones).
# Two reasons, both measured (see cells/clamp_pad/NOTES.md):
#  - the kit diode has no substrate collector, so a string fed from a pad
#    would hide its Darlington leakage;
#  - the kit diode's series resistance is ~1e-11 ohm: ngspice accepts a node
#    voltage within 1 uV, so the current through that internal node is
#    garbage at the uA level (a diode at 0 V bias gave 7-100 uA of phantom
#    supply current; a diode at +0.1 V gave a negative current).  The pnp
#    model's junctions carry no such node.
# Only benches use this view; the cells, LVS and layout keep the kit diode.
proc phys_netlist {txt {sub vss}} {
    set out {}
    set pins {}
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> p]} { set pins [lsearch -all -inline -not -glob $p *=*] }
        if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__diode_pd2nw_05v5\s+(.*)$} $line -> name a c rest]} {
            if {$sub ni $pins} { die "phys_netlist: diode '$name' sits in a subckt without a '$sub' pin ($pins)" }
            if {![regexp -nocase {(?:^|\s)area=([0-9.eE+-]+)} $rest -> area]} { die "phys_netlist: diode '$name' has no numeric area ($rest)" }
            set m [expr {max(1, round($area / (3.4*3.4)))}]
            lappend out "* $line  (bench view: vertical substrate pnp)"
            set line "$name $sub $c $a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=$m"
        }
        lappend out $line
    }
    return [join $out \n]
}

# Runs are bounded by counts, never by the wall clock of a shared machine.
#  - A transient stops itself after a number of accepted timepoints: every
#    deck says 'stop after N' before its 'tran' (N is data of the bench, see
#    harness/bench.tcl 'npts'); a deck with a 'tran' and no such line is
#    refused here.  Each accepted timepoint costs at most itl4 (10) Newton
#    iterations per try, and ngspice abandons a timepoint ('timestep too
#    small') once its step falls below delmin, so N bounds the run's work.
#    A run stopped by its count is a FAIL that names the count and the
#    simulated time it reached (the deck prints t_end).
#  - A DC operating point is bounded by itl1 (100) Newton iterations plus
#    ngspice's fixed gmin and source stepping; a DC sweep by its point count
#    and itl2 (50) per point.
#  - The only wall-clock guard is against a hung process (none has been
#    seen): hang_s.  The slowest normal process measured is three
#    post-layout holding traces of one circuit (clamp_pad, three
#    temperatures of one corner): 92 s on a machine that loaded the models
#    in 12 s (the ND trace with VSS floating alone took 20-30 min before its
#    100 uV vntol, benches/hold.sp); 6000 s stays over sixty times above
#    it.  A run it stops is reported as a hang, never a figure.  The guard
#    is per process (ngspice_many).
set ::hang_s 6000
# Check a deck before it runs: every 'tran' in its control block follows a
# 'stop after N' (the count that bounds it).
proc deck_count {deck} {
    set ctl [string range $deck [string first "\n.control" $deck] end]
    if {![regexp -line -nocase {^\s*tran\s} $ctl]} { return "" }
    if {![regexp -line -nocase {^\s*stop\s+after\s+(\d+)\s*$} $ctl -> n]} {
        return -code error "its transient has no timepoint count ('stop after N' before 'tran'): every run is bounded by a count"
    }
    return $n
}

# Run ngspice decks in parallel (NJOBS processes at a time, default 2: the
# CI machine has two cores), each run in its own folder.  'runs' is a list
# of {key dir deck}.  Returns a dict key -> result, where a result holds
#   ok 1|0, why <reason>, vals {name value ...} (every 'name = value' line)
# A run stopped by its count, a hang, an aborted analysis or an ngspice
# error goes into 'why'; the caller turns it into a FAIL row, never into a
# value.
#
# One model load per circuit, not per point.  Loading the kit's combined
# library costs each ngspice process 4-6 s (its 'Netlist loading time'),
# most of a short run.  Runs whose decks differ only in their '.temp' line
# and in the values of the deck's own '.param' lines are the same circuit:
# they share one process (ng_groups), which loads the deck once and then,
# for each run, sets its parameters ('alterparam'), rebuilds the circuit
# ('reset'), sets its temperature ('option temp', after the reset: a reset
# restores the deck's options) and runs the run's own control block.
# Measured on the pulse bench (clamp_pad PS, ff, -40/27/125 C): the same
# waveforms byte for byte as three separate processes, in 8.2 s instead of
# 20.4 s; tests/33_group.test holds every bench kind to that.
# Each run keeps its folder: its own deck (deck.sp, as it would run alone),
# its slice of the process log (ngspice.log: the load, then its part) and
# its waveform.  The process runs in the first run's folder (proc.sp,
# proc.log; a run alone logs into its ngspice.log).  A count stays per analysis ('stop after N' counts the
# timepoints of one 'tran'), and each run's breakpoints are deleted after
# it.  If the process dies inside a run, that run fails with the reason,
# the runs it had finished keep their results and the runs it had not begun
# go to a new process: nothing is lost.
proc njobs {} {
    if {[info exists ::env(NJOBS)] && [string is integer -strict $::env(NJOBS)] && $::env(NJOBS) > 0} { return $::env(NJOBS) }
    return 2
}
# Run independent command lines NJOBS at a time; returns their {rc output}
# in the order given (rc as exec gives it: the child's exit status, and
# "child process exited abnormally" appended to a non-zero one's output).
# Used by the test runner's prefetch and by harness/substrate.tcl.
proc run_many {cmds} {
    set ::rm_live 0
    set ::rm_res [dict create]
    set todo {}
    set i 0
    foreach c $cmds { lappend todo [list [incr i] $c] }
    while {[llength $todo] || $::rm_live} {
        while {[llength $todo] && $::rm_live < [njobs]} {
            set todo [lassign $todo ic]
            lassign $ic k c
            set ch [open "|[list {*}$c] < /dev/null 2>@1" r]
            fconfigure $ch -blocking 0
            set ::rm_out($ch) ""
            fileevent $ch readable [list rm_read $ch $k]
            incr ::rm_live
        }
        vwait ::rm_live
    }
    set out {}
    for {set k 1} {$k <= $i} {incr k} { lappend out [dict get $::rm_res $k] }
    return $out
}
proc rm_read {ch k} {
    append ::rm_out($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err opts]
    set out [string trimright $::rm_out($ch) \n]
    unset ::rm_out($ch)
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        append out "\nchild process exited abnormally"
    }
    dict set ::rm_res $k [list $rc $out]
    incr ::rm_live -1
}
# A deck as {netlist control}: the text before '.control' and the commands
# between '.control' and '.endc' (the last 'quit' taken off); "" when the
# deck has no control block.
proc deck_parts {deck} {
    set a [string first "\n.control\n" $deck]
    set b [string first "\n.endc" $deck]
    if {$a < 0 || $b < $a || [string first "\n.control\n" $deck [expr {$a+1}]] >= 0} { return "" }
    set net [string range $deck 0 $a]
    set ctl [string range $deck [expr {$a+10}] $b]
    set ctl [join [lsearch -all -inline -not -regexp [split $ctl \n] {^\s*quit\s*$}] \n]
    return [list $net $ctl]
}
# The '.param name=value' pairs of a netlist (top level, one name=value
# token each, no spaces in a value) as a dict, or -code error.
proc deck_params {net} {
    set d [dict create]
    foreach line [split $net \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> rest]} continue
        foreach tok [regexp -all -inline {\S+} $rest] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $tok -> n v]} { return -code error "'.param' token '$tok' is not name=value" }
            dict set d $n $v
        }
    }
    return $d
}
# What makes two runs the same circuit: the netlist with its '.temp' value
# and its '.param' values blanked.  "" when the deck cannot share a process
# (no control block, not exactly one '.temp' line, a '.param' that is not
# name=value, a Monte Carlo deck that reseeds itself).
proc deck_circuit {deck} {
    set p [deck_parts $deck]
    if {$p eq ""} { return "" }
    lassign $p net ctl
    if {[llength [regexp -all -inline -line -nocase {^\.temp\s+\S+\s*$} $net]] != 1 || [regexp -nocase {mc_source|setseed} $ctl]} { return "" }
    if {[catch {deck_params $net}]} { return "" }
    regsub -all -line -nocase {^\.temp\s+\S+\s*$} $net {.temp *} key
    regsub -all -line {=\S+} [join [lmap l [split $key \n] {expr {[string match -nocase .param* $l] ? $l : [continue]}}] \n] {=*} pk
    regsub -all -line -nocase {^\.param\s.*$} $key {} key
    return "$key\n$pk"
}
# Partition runs into processes: runs of the same circuit (deck_circuit)
# share one, in the order they were given; every other run has its own.
# (After layout a holding trace once ran for 20-30 min and had a process of
# its own; since the traces' 100 uV vntol every run takes seconds to a
# minute, before and after layout, and no limit on a process's runs is
# needed.)
proc ng_groups {runs} {
    set groups [dict create]
    set n 0
    foreach r $runs {
        set c [deck_circuit [lindex $r 2]]
        if {$c eq ""} { set c "alone [incr n]" }
        dict lappend groups $c $r
    }
    return [dict values $groups]
}
# The deck of one process for a group of runs (ng_groups).  A run alone
# runs its own deck as it is, with one line that prints the load time.
proc group_deck {group} {
    set first [lindex $group 0 2]
    if {[llength $group] == 1} {
        set a [string first "\n.control\n" $first]
        if {$a < 0} { return $first }
        return "[string range $first 0 [expr {$a+9}]]rusage netloadtime\n[string range $first [expr {$a+10}] end]"
    }
    lassign [deck_parts $first] net
    regsub -line -nocase {^\.temp\s+\S+\s*$} $net {* .temp: set for each run below ('option temp' after its 'reset')} net
    set out "$net.control\n* harness/lib.tcl: [llength $group] run(s) of one circuit in one process (ngspice_many)\nrusage netloadtime\n"
    set i 0
    foreach r $group {
        lassign $r key dir deck
        lassign [deck_parts $deck] rnet ctl
        regexp -line -nocase {^\.temp\s+(\S+)\s*$} $rnet -> temp
        # the markers number the runs (ngspice's echo turns commas to blanks)
        incr i
        append out "* run $i: $key\necho etrix-run-begin $i\n"
        dict for {n v} [deck_params $rnet] { append out "alterparam $n=$v\n" }
        append out "reset\noption temp=$temp\n$ctl\necho etrix-run-end $i\ndelete all\ndestroy all\n"
    }
    append out "quit\n.endc\n.end\n"
    return $out
}
proc ngspice_many {runs} {
    need_tool ngspice
    set spinit [file join [pdk_root] sky130A libs.tech combined spinit]
    foreach r $runs {
        if {[catch {deck_count [lindex $r 2]} err]} { die "deck of run '[lindex $r 0]': $err" }
    }
    # longest first, so that a long process does not start last and run
    # on alone: a process's weight is the sum of its runs' timepoint counts
    # (the bound of each run's work); lsort keeps the order among equals
    set ::ng_todo [lmap x [lsort -integer -decreasing -index 0 [lmap g [ng_groups $runs] {
        set w 0
        foreach r $g { if {![catch {deck_count [lindex $r 2]} n] && $n ne ""} { incr w $n } }
        list $w $g
    }]] {lindex $x 1}]
    set ::ng_live 0
    set ::ng_res [dict create]
    set ::ng_spinit $spinit
    while {[llength $::ng_todo] || $::ng_live} {
        while {[llength $::ng_todo] && $::ng_live < [njobs]} {
            set ::ng_todo [lassign $::ng_todo g]
            ng_start $g
        }
        vwait ::ng_live
    }
    return $::ng_res
}
proc ng_start {group} {
    set pdir [lindex $group 0 1]
    foreach r $group {
        lassign $r key dir deck
        file mkdir $dir
        file delete [file join $dir ngspice.log] [file join $dir proc.sp] [file join $dir proc.log]
        spit [file join $dir deck.sp] $deck
    }
    file copy -force $::ng_spinit [file join $pdir .spiceinit]
    # ngspice is built with OpenMP and sets its own thread count (ignoring
    # OMP_NUM_THREADS): each process ran a second, spinning thread.  With
    # NJOBS processes on the 2-core CI machine that halved every run.  One
    # thread per process; the harness parallelises by process.  Measured:
    # 9.9 s real / 15.8 s CPU -> 8.0 s / 7.9 s.
    set fh [open [file join $pdir .spiceinit] a]
    puts $fh "* harness/lib.tcl: one thread per ngspice process\nset num_threads=1"
    close $fh
    # a run alone logs into its own ngspice.log; a shared process into
    # proc.log, split into the runs' logs when it ends
    spit [file join $pdir proc.sp] [group_deck $group]
    set plog [expr {[llength $group] == 1 ? "ngspice.log" : "proc.log"}]
    set here [pwd]
    cd $pdir
    set ch [open [list | timeout $::hang_s ngspice proc.sp < /dev/null 2>@1] r]
    set ::ng_out($ch) [open $plog w]
    cd $here
    set ::ng_t0($ch) [clock milliseconds]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list ng_done $ch $group [file join $pdir $plog]]
    incr ::ng_live
}
proc ng_done {ch group plog} {
    puts -nonewline $::ng_out($ch) [read $ch]
    if {![eof $ch]} return
    close $::ng_out($ch); unset ::ng_out($ch)
    set wall [expr {([clock milliseconds] - $::ng_t0($ch))/1000.0}]; unset ::ng_t0($ch)
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err opts]
    set code [expr {$rc ? [dict get $opts -errorcode] : ""}]
    set text [slurp $plog]
    if {[file tail $plog] eq "ngspice.log"} {
        # a run alone: its log is the run's log
        dict set ::ng_res [lindex $group 0 0] [ng_parse [lindex $group 0 1] $text $rc $err $code]
        ng_ledger $group $wall $text
        incr ::ng_live -1
        return
    }
    # split the process log into the runs' logs: the load (everything before
    # the first run), then each run's part between its markers
    set b0 [string first "\netrix-run-begin " $text]
    set pre [string range $text 0 [expr {$b0 < 0 ? "end" : $b0}]]
    if {$b0 < 0} {
        # no run began (the netlist did not load): each run carries the load's
        # failure
        foreach r $group {
            lassign $r key dir
            spit [file join $dir ngspice.log] $pre
            dict set ::ng_res $key [ng_parse $dir $pre [expr {$rc ? $rc : 1}] [expr {$rc ? $err : "ngspice ended before any run began"}] $code]
        }
        ng_ledger $group $wall $text
        incr ::ng_live -1
        return
    }
    set again {}
    set i 0
    foreach r $group {
        lassign $r key dir
        incr i
        set b [string first "\netrix-run-begin $i\n" $text]
        set e [string first "\netrix-run-end $i\n" $text]
        if {$b < 0} {
            # not begun: the process ended before it
            if {$rc} { lappend again $r; continue }
            set part "ngspice ended before this run began"
            spit [file join $dir ngspice.log] "$pre\n$part\n"
            dict set ::ng_res $key [dict create ok 0 why $part vals {} log [file join $dir ngspice.log]]
            continue
        }
        set part [string range $text $b [expr {$e < 0 ? "end" : $e}]]
        spit [file join $dir ngspice.log] "$pre$part"
        # a run the process finished is judged by its own part; the run the
        # process died in carries the process's exit
        dict set ::ng_res $key [ng_parse $dir "$pre$part" [expr {$e < 0 ? ($rc ? $rc : 1) : 0}] [expr {$e < 0 && !$rc ? "ngspice ended inside this run without finishing it" : $err}] [expr {$e < 0 ? $code : ""}]]
    }
    ng_ledger $group $wall $text
    if {[llength $again]} {
        # the runs the dead process never began, in a process of their own
        lappend ::ng_todo $again
    }
    incr ::ng_live -1
}
# One line per ngspice process into the ledger named by ETRIX_LEDGER (set by
# the test runner, harness/runtests.tcl, for its time report): caller,
# runs, wall seconds, seconds spent loading the netlist and models.
proc ng_ledger {group wall text} {
    if {![info exists ::env(ETRIX_LEDGER)] || $::env(ETRIX_LEDGER) eq ""} return
    set load ""
    regexp {Netlist loading time\s*=\s*([0-9.eE+-]+)} $text -> load
    set fh [open $::env(ETRIX_LEDGER) a]
    puts $fh [join [list [file tail $::argv0] [llength $group] [format %.2f $wall] $load] \t]
    close $fh
}
proc ng_parse {dir text rc err code} {
    set log [file join $dir ngspice.log]
    set vals [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> n v]} {
            dict set vals [string tolower $n] $v
        }
    }
    set why ""
    if {$rc} {
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            set why "hang: ngspice gave no answer within the hang guard of ${::hang_s} s and was stopped (no figure)"
        } else { set why "ngspice failed: [lindex [split $err \n] 0]" }
    } elseif {[regexp {condition met: stop\s+after\s+(\d+)} $text -> n]} {
        set deck [slurp [file join $dir deck.sp]]
        set tstop "?"
        regexp -line -nocase {^\s*tran\s+\S+\s+(\S+)} $deck -> tstop
        set tend [expr {[dict exists $vals t_end] ? [format %.4g [dict get $vals t_end]] : "?"}]
        set why "stopped by its count of $n timepoints at t = $tend s of $tstop"
    } elseif {[regexp -line {^.*(simulation\(s\) aborted|Timestep too small|singular matrix|Error on line|could not find|Unknown subckt|unknown subckt|no such device or model name).*$} $text m]} {
        set why [string trim $m]
    }
    return [dict create ok [expr {$why eq ""}] why $why vals $vals log $log]
}
proc ngspice_run {dir deck} {
    dict get [ngspice_many [list [list one $dir $deck]]] one
}
# A measured value or a clear failure reason.
proc need_val {res name} {
    if {![dict get $res ok]} { return -code error "[dict get $res why] (see [dict get $res log])" }
    set v [dict get $res vals]
    if {![dict exists $v $name]} { return -code error "measurement '$name' missing (see [dict get $res log])" }
    return [dict get $v $name]
}

# union-find root of node x in ::rc_par (used by rc_reduce)
proc rc_find {unused x} {
    while {[info exists ::rc_par($x)] && $::rc_par($x) ne $x} { set x $::rc_par($x) }
    return $x
}
# Reduce an R+C extraction for simulation (used by signoff's do_rc).
#  1. C below cmin (F) dropped; their total is reported.
#  2. nodes joined by R below rmin (ohm) merged (error <= rmin * I each).
#  3. exact: R in parallel combined; a node touched by exactly two R and
#     nothing else (not a port) removed, the two R put in series.
# Ports (the .subckt line) are never removed.  Returns {text stats}.
proc rc_reduce {text {rmin 0.1} {cmin 1e-17}} {
    set lines [split $text \n]
    set ports {}
    foreach l $lines { if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $l -> p]} { set ports $p } }
    # union-find over nodes (global array ::rc_par, cleared here)
    global rc_par
    array unset rc_par
    array set rc_par {}
    upvar 0 rc_par par
    set rs {}; set cs {}; set other {}; set cdrop 0.0; set ncdrop 0; set nrm 0
    set scale {f 1e-15 p 1e-12 a 1e-18 n 1e-9 u 1e-6 m 1e-3 "" 1}
    foreach l $lines {
        if {[regexp {^(R\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$} $l -> n a b v]} {
            lappend rs [list $n $a $b $v]
        } elseif {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpanum]?)\s*$} $l -> n a b v u]} {
            set c [expr {$v*[dict get $scale $u]}]
            if {$c < $cmin} { set cdrop [expr {$cdrop+$c}]; incr ncdrop; continue }
            lappend cs [list $n $a $b $c]
        } else { lappend other $l }
    }
    # 2. merge tiny R (keep a port as the representative)
    set keep {}
    foreach r $rs {
        lassign $r n a b v
        if {$v < $rmin} {
            set ra [rc_find par $a]; set rb [rc_find par $b]
            if {$ra ne $rb} {
                if {$rb in $ports} { set par($ra) $rb } else { set par($rb) $ra }
            }
            incr nrm
        } else { lappend keep $r }
    }
    set rs {}
    foreach r $keep { lassign $r n a b v; set a [rc_find par $a]; set b [rc_find par $b]; if {$a ne $b} { lappend rs [list $n $a $b $v] } }
    set cs2 {}
    foreach c $cs { lassign $c n a b v; set a [rc_find par $a]; set b [rc_find par $b]; if {$a ne $b} { lappend cs2 [list $n $a $b $v] } }
    # nodes used by anything other than R
    set pinned [dict create]
    foreach p $ports { dict set pinned $p 1 }
    foreach c $cs2 { dict set pinned [lindex $c 1] 1; dict set pinned [lindex $c 2] 1 }
    set other2 {}
    foreach l $other {
        if {[regexp {^[XxDdMmQq]} $l]} {
            set toks [split $l " "]
            set out {}
            foreach t $toks {
                if {[info exists par($t)]} { set t [rc_find par $t] }
                if {![string match *=* $t]} { dict set pinned $t 1 }
                lappend out $t
            }
            set l [join $out " "]
        }
        lappend other2 $l
    }
    # 3. exact series / parallel reduction
    set nser 0; set npar 0
    set changed 1
    while {$changed} {
        set changed 0
        # parallel
        set pr [dict create]
        foreach r $rs { lassign $r n a b v
            set k [lsort [list $a $b]]
            if {[dict exists $pr $k]} { lassign [dict get $pr $k] n0 v0; dict set pr $k [list $n0 [expr {$v0*$v/($v0+$v)}]]; incr npar; set changed 1 } else { dict set pr $k [list $n $v] } }
        set rs {}
        dict for {k nv} $pr { lappend rs [list [lindex $nv 0] [lindex $k 0] [lindex $k 1] [lindex $nv 1]] }
        # series
        set deg [dict create]
        foreach r $rs { foreach x [lrange $r 1 2] { dict incr deg $x } }
        set adj [dict create]
        set i 0
        foreach r $rs { foreach x [lrange $r 1 2] { dict lappend adj $x $i }; incr i }
        set dead [dict create]
        set new {}
        dict for {x d} $deg {
            if {$d != 2 || [dict exists $pinned $x]} continue
            lassign [dict get $adj $x] i1 i2
            if {[dict exists $dead $i1] || [dict exists $dead $i2]} continue
            lassign [lindex $rs $i1] n1 a1 b1 v1; lassign [lindex $rs $i2] n2 a2 b2 v2
            set o1 [expr {$a1 eq $x ? $b1 : $a1}]; set o2 [expr {$a2 eq $x ? $b2 : $a2}]
            if {$o1 eq $o2} continue
            dict set dead $i1 1; dict set dead $i2 1
            lappend new [list $n1 $o1 $o2 [expr {$v1+$v2}]]
            incr nser; set changed 1
        }
        set i 0; set rs2 {}
        foreach r $rs { if {![dict exists $dead $i]} { lappend rs2 $r }; incr i }
        set rs [concat $rs2 $new]
    }
    set body {}
    set done 0
    foreach l $other2 {
        if {!$done && [regexp -nocase {^\.ends} $l]} {
            set done 1
            foreach r $rs { lappend body [format "%s %s %s %.6g" {*}$r] }
            foreach c $cs2 { lappend body [format "%s %s %s %.6g" {*}$c] }
        }
        lappend body $l
    }
    set stats [dict create r [llength $rs] c [llength $cs2] rmerged $nrm cdropped $ncdrop cdrop_F $cdrop series $nser parallel $npar]
    return [list [join $body \n] $stats]
}

# add v to the symmetric-matrix entry d(a)(b) of the caller's dict variable
# (used by rc_eliminate)
proc rc_add {dv a b v} {
    upvar 1 $dv d
    if {[dict exists $d $a $b]} { dict set d $a $b [expr {[dict get $d $a $b] + $v}] } else { dict set d $a $b $v }
}
# Quick-node elimination of an R+C netlist (after rc_reduce), the TICER
# method (Sheehan, ICCAD 1999): a node that no device touches and that is
# not a port, whose time constant tau = C(node) / G(node) is below tau_max,
# is removed by Gaussian elimination.  Its neighbours i, k get the
# conductance g_i*g_k/G (the Schur complement: exact at DC, so every IR drop
# between device terminals is kept), and each of its capacitors c to a node
# j is split over the neighbours as c*g_i/G (charge kept).  The error is of
# the order tau_max over the signal's own time scale.  Nodes of lowest
# degree go first and none above dmax is removed, which bounds the fill-in.
# Capacitors below cmin after the split are dropped and their total reported.
# Returns {text stats}.
proc rc_eliminate {text {tau_max 1e-12} {dmax 8} {cmin 1e-18}} {
    set lines [split $text \n]
    set ports {}
    foreach l $lines { if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $l -> p]} { set ports $p } }
    set G [dict create]; set C [dict create]; set other {}
    set scale {f 1e-15 p 1e-12 a 1e-18 n 1e-9 u 1e-6 m 1e-3 "" 1}
    set pinned [dict create]
    foreach p $ports { dict set pinned $p 1 }
    foreach l $lines {
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$} $l -> a b v]} {
            if {$a eq $b} continue
            rc_add G $a $b [expr {1.0/$v}]
            rc_add G $b $a [expr {1.0/$v}]
        } elseif {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpanum]?)\s*$} $l -> a b v u]} {
            if {$a eq $b} continue
            set c [expr {$v*[dict get $scale $u]}]
            rc_add C $a $b [expr {$c}]
            rc_add C $b $a [expr {$c}]
        } else {
            # a device, or an R/C card this parser does not read (a value
            # with a unit suffix): its nodes stay, untouched
            if {[regexp {^[XxDdMmQqRrCc]} $l]} {
                foreach t [lrange [split $l " "] 1 end] { if {![string match *=* $t]} { dict set pinned $t 1 } }
            }
            lappend other $l
        }
    }
    set n0 [dict size $G]
    set nel 0
    for {set d 1} {$d <= $dmax} {incr d} {
        set found 1
        while {$found} {
            set found 0
            foreach n [dict keys $G] {
                if {![dict exists $G $n] || [dict exists $pinned $n]} continue
                set nb [dict get $G $n]
                if {[dict size $nb] > $d} continue
                set gt 0.0
                foreach g [dict values $nb] { set gt [expr {$gt + $g}] }
                set ct 0.0
                if {[dict exists $C $n]} { foreach c [dict values [dict get $C $n]] { set ct [expr {$ct + $c}] } }
                if {$ct > $tau_max*$gt} continue
                # conductances among the neighbours
                set nbl [dict keys $nb]
                foreach i $nbl { dict unset G $i $n }
                set m [llength $nbl]
                for {set x 0} {$x < $m} {incr x} {
                    set i [lindex $nbl $x]; set gi [dict get $nb $i]
                    for {set y [expr {$x+1}]} {$y < $m} {incr y} {
                        set k [lindex $nbl $y]
                        set g [expr {$gi*[dict get $nb $k]/$gt}]
                        rc_add G $i $k [expr {$g}]
                        rc_add G $k $i [expr {$g}]
                    }
                }
                # capacitors split over the neighbours by conductance
                if {[dict exists $C $n]} {
                    dict for {j c} [dict get $C $n] {
                        dict unset C $j $n
                        foreach i $nbl {
                            if {$i eq $j} continue
                            set ci [expr {$c*[dict get $nb $i]/$gt}]
                            rc_add C $i $j [expr {$ci}]
                            rc_add C $j $i [expr {$ci}]
                        }
                    }
                    dict unset C $n
                }
                dict unset G $n
                incr nel; set found 1
            }
        }
    }
    # write out: each pair once
    set rl {}; set cl {}; set ri 0; set ci 0; set cdrop 0.0; set ncdrop 0
    dict for {a nb} $G { dict for {b g} $nb { if {$a < $b} { lappend rl [format "Rq%d %s %s %.6g" [incr ri] $a $b [expr {1.0/$g}]] } } }
    dict for {a nb} $C { dict for {b c} $nb { if {$a < $b} {
        if {$c < $cmin} { set cdrop [expr {$cdrop+$c}]; incr ncdrop; continue }
        lappend cl [format "Cq%d %s %s %.6g" [incr ci] $a $b $c] } } }
    set body {}; set done 0
    foreach l $other {
        if {!$done && [regexp -nocase {^\.ends} $l]} { set done 1; lappend body {*}$rl {*}$cl }
        lappend body $l
    }
    list [join $body \n] [dict create nodes_before $n0 eliminated $nel r [llength $rl] c [llength $cl] cdropped $ncdrop cdrop_F $cdrop]
}

# Canonical form of a netlist Magic extracted (used by signoff's read-back
# extraction), so that one GDS always gives one text:
#  - the terminal nodes of extresist's networks ('net.tN', numbered in
#    Magic's walk order) are named by their position from the .res.ext
#    file ('net.tx<x>y<y>', internal units, m for a minus sign); within a
#    net no two terminal nodes share a position (checked: an error if they
#    do);
#  - within each .subckt the R and C cards (node pair in sorted order) are
#    sorted and renumbered; device cards keep their order.
# Values are not touched.  Returns the text.
proc netlist_canon {text {resext ""}} {
    set tmap [dict create]
    set seen [dict create]
    foreach line [split $resext \n] {
        if {![regexp {^rnode "([^"]+)\.t([0-9]+)" \S+ \S+ (-?[0-9]+) (-?[0-9]+)} $line -> net n x y]} continue
        if {[dict exists $tmap $net.t$n]} continue
        set key [string map {- m} "$net.tx${x}y$y"]
        if {[dict exists $seen $key]} { return -code error "two terminal nodes of net $net at one point ($net.t$n, [dict get $seen $key])" }
        dict set seen $key $net.t$n
        dict set tmap $net.t$n $key
    }
    set out {}; set body {}
    foreach line [split $text \n] {
        if {[dict size $tmap] && [string first .t $line] >= 0} {
            set line [join [lmap t [split $line " "] {expr {[dict exists $tmap $t] ? [dict get $tmap $t] : $t}}] " "]
        }
        if {[regexp {^[RC]\S*\s+\S+\s+\S+\s+\S+\s*$} $line]} { lappend body $line; continue }
        if {[llength $body]} { lappend out {*}[canon_rc $body]; set body {} }
        lappend out $line
    }
    if {[llength $body]} { lappend out {*}[canon_rc $body] }
    return [join $out \n]
}
proc canon_rc {cards} {
    set rl {}; set cl {}
    foreach l $cards {
        lassign [regexp -inline -all {\S+} $l] n a b v
        lappend [expr {[string index $n 0] eq "R" ? "rl" : "cl"}] [list {*}[lsort [list $a $b]] $v]
    }
    set out {}
    set i 0; foreach r [lsort $rl] { lappend out "R$i [join $r]"; incr i }
    set i 0; foreach c [lsort $cl] { lappend out "C$i [join $c]"; incr i }
    return $out
}

# Fingerprint (sha1) of every source that can change a recorded result
# (reports/: the bench figures before and after layout, the sign-off rows,
# the CI time): the hand analysis, the cell netlists and layout scripts, the
# benches, the Magic and KLayout scripts of drawing, read-back, extraction
# and every check of the sign-off (harness/magic/, harness/klayout/: the
# own rule checks, the ring check, the deck filter and its list of the older
# deck's wrong codings, the n-well junction finder, the substrate solver),
# the harness that runs and measures them and writes the record, and spec/
# (the limits, the ports, the substrate corners, the RC trims, the brief's
# items).  A committed record counts only for these very sources.  Not
# covered, since none of them writes or decides a recorded value: the
# report, README, plot, unmet-list, rule-coverage and test scripts, docs/,
# and spec/unmet_declared.tcl (the declared failing figures: read only by
# the unmet list and the tests, which judge the record, never by what
# writes it).
proc fingerprint_files {} {
    set files {}
    foreach g {analysis/* benches/* cells/*/*.spice cells/*/layout.tcl
               harness/magic/* harness/klayout/*
               harness/bench.tcl harness/holdtrace.tcl harness/lib.tcl harness/signoff.tcl
               harness/kstring.tcl harness/substrate.tcl harness/specload.tcl harness/record.tcl
               spec/*} {
        foreach f [glob -nocomplain -directory $::etrix_root $g] { if {[file isfile $f]} { lappend files $f } }
    }
    set files [lsearch -all -inline -not -exact $files [file join $::etrix_root spec unmet_declared.tcl]]
    return [lsort -unique $files]
}
proc sources_fingerprint {} {
    package require sha1
    set files [fingerprint_files]
    set n [string length $::etrix_root/]
    set tok [sha1::SHA1Init]
    # each file's bytes as they are on disk: read in the system encoding,
    # a UTF-8 file (spec/ writes -40 C with a minus sign and a degree sign)
    # hashed differently under LANG=C.UTF-8 than under no locale, and the
    # same clone named two fingerprints
    foreach f [lsort -unique $files] {
        sha1::SHA1Update $tok "[string range $f $n end]\n"
        set fh [open $f rb]; set b [read $fh]; close $fh
        sha1::SHA1Update $tok $b
    }
    return [sha1::Hex [sha1::SHA1Final $tok]]
}

# A value in a spec row's display unit ({name scale}); a non-number as is.
# The display unit stands while the number reads in it (0.1 to 1000 of it,
# or zero); beyond, an SI unit (A V s Ohm F W C with a prefix) takes the
# prefix that puts the number between 1 and 1000 (0.187 mA, not
# 1.866e+05 nA; 17 pA, not 0.017 nA).  A unit without an SI base (latched,
# x, mm^2) keeps its scale.
proc show {v unit} {
    lassign $unit name scale
    if {$scale eq ""} { set scale 1 }
    # (Tcl reads 'inf' and 'nan' as doubles: no number to scale)
    if {![string is double -strict $v] || [string match -nocase *inf* $v] || [string match -nocase *nan* $v]} { return $v }
    # (judged on the four digits printed: 1e-10 A in nA is 0.1 nA, not
    # 0.09999999)
    set x [format %.4g [expr {$v/$scale}]]
    if {$x == 0 || (abs($x) >= 0.1 && abs($x) < 1000)} { return "$x $name" }
    set pf {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 M 1e6 G 1e9}
    if {![regexp {^([fpnumkMG]?)(A|V|s|Ohm|F|W|C)$} $name -> p base] || abs([dict get $pf $p] - $scale) > 1e-6 * $scale} {
        return [format "%.4g %s" $x $name]
    }
    set e [expr {int(floor(log10(abs($v)) / 3.0)) * 3}]
    # 999.96 pA prints as 1000: one prefix up
    if {abs([format %.4g [expr {$v / pow(10, $e)}]]) >= 1000} { incr e 3 }
    set e [expr {max(-15, min(9, $e))}]
    set p [lindex {f p n u m {} k M G} [expr {($e + 15) / 3}]]
    return [format "%.4g %s%s" [expr {$v / pow(10, $e)}] $p $base]
}
# A note's figures at a scale that fits: every number written with a bare SI
# unit (A V s F W; '9.081e-10 A', '0.001654 A') in the prefix that puts it
# between 1 and 1000 ('908.1 pA', '1.654 mA'); a number already in a
# prefixed unit (20 us, 1.8 V) or without a unit stays as written.
proc show_note {s} {
    set out ""
    set re {(^|[\s(=:/,])(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?) (A|V|s|F|W)(?=$|[\s),.;:/])}
    while {[regexp -indices $re $s -> pre num unit]} {
        lassign $num a b
        lassign $unit - ue
        append out [string range $s 0 [expr {$a - 1}]] [show [string range $s $a $b] [list [string range $s [lindex $unit 0] $ue] 1]]
        set s [string range $s [expr {$ue + 1}] end]
    }
    return $out$s
}
# Worst case of a row's measurements: the value closest to (or beyond) the
# limit, with where it was measured; a missing value is the worst of all.
proc worst_of {sel op} {
    set wv ""; set wc ""
    foreach r $sel {
        set v [lindex $r 5]
        if {![string is double -strict $v]} { return [list "" "[lindex $r 2] [lindex $r 3]C [lindex $r 9][expr {[lindex $r 11] ni {- ""} ? " substrate [lindex $r 11]" : ""}]: no value [lindex $r 10]"] }
        if {$wv eq "" || ($op eq ">" && $v < $wv) || ($op ne ">" && $v > $wv)} {
            set wv $v
            set wc "[lindex $r 2][expr {[lindex $r 3] ne "-" ? " [lindex $r 3]C" : ""}] [lindex $r 9][expr {[lindex $r 4] ne "-" ? " [lindex $r 4]V" : ""}][expr {[lindex $r 11] ni {- ""} ? " substrate [lindex $r 11]" : ""}]"
        }
    }
    return [list $wv $wc]
}

# The kit's older deck sky130A.lydrc codes documented rules that
# sky130A_mr.drc lacks (dnwell.4, capm.10, licon sizes, ...), but ships with
# its FEOL section switched off: a copy with FEOL on is made at run time.
proc lydrc_deck {} {
    set src [file join [pdk_root] sky130A libs.tech klayout drc sky130A.lydrc]
    if {![file readable $src]} { return -code error "kit deck $src missing" }
    set t [slurp $src]
    if {![regsub -line {^FEOL\s*=\s*false\M} $t {FEOL    = true} t]} { return -code error "cannot switch FEOL on in $src (no 'FEOL = false' line)" }
    foreach sw {BEOL OFFGRID} { if {![regexp -line "^$sw\\s*=\\s*true\\M" $t]} { return -code error "$src: $sw is not on" } }
    set dst [file join $::build kit sky130A_feol.lydrc]
    spit_atomic $dst $t
    return $dst
}
# Write a file that parallel workers read and rewrite with the same text
# (the kit copies in build/kit): into a file of this process, then renamed
# over the old one, so a reader sees a whole file, never one being written.
# (With a plain write a worker can read a file another worker has just
# truncated.  Seen once with four workers: netgen merged no series resistors
# and clamp_pwr_k3 failed LVS on its 20 detector segments; run alone it
# matched.  A setup read cut short is the likely cause.)
proc spit_atomic {f text} {
    file mkdir [file dirname $f]
    set tmp $f.[pid].tmp
    spit $tmp $text
    file rename -force $tmp $f
}

# Verdict of a measured value against one row of spec/spec.tcl: PASS or
# FAIL.  '<' and '>' are strict; every '<' row is a magnitude (peak |V|, a
# time, |I|, an area), so a negative value there is a FAIL, never a pass; a
# count row (op 'none') passes only at its limit; a missing or non-numeric
# value is a FAIL, never a default.  Every comparison of a figure with its
# limit goes through here.
proc spec_verdict {row value} {
    if {![string is double -strict $value]} { return FAIL }
    set lim [dict get $row limit]
    switch [dict get $row op] {
        >       { return [expr {$value > $lim ? "PASS" : "FAIL"}] }
        <       { return [expr {$value >= 0 && $value < $lim ? "PASS" : "FAIL"}] }
        none    { return [expr {$value == $lim ? "PASS" : "FAIL"}] }
        default { return FAIL }
    }
}

# Agreement of a figure with its second method: |a - b| <= max(rel x |b|,
# abs).  Every second-method comparison names its tolerance here, with the
# reason where it acts; tests/10_spec.test holds each at its edge (a
# disagreement just past it fails, one just inside passes).
# pulse_iref 5 %: with the substrate network an ND zap (VSS floating on
# 100 pF) charges that capacitor through scr_n's R_sub for the whole
# pulse (tau = R_sub x 100 pF, 0.3-1.4 us): 1.05 % of the 20 mA still
# left by VSS at 209 ns (pre-layout, substrate corner min, tt 27 C); a
# reversed source (-100 %) or a lost path (~ -100 %) stays far outside.
set ::xtol {
    pulse_peak  {1e-4 1e-3}
    pulse_iref  {0.05 0}
    settle      {0 0.15e-9}
    pwrup_ivss  {0.01 10e-12}
    leak_op     {0.05 2e-12}
    mc_vm       {0 1e-3}
    hold_ll     {0.03 0}
    area_side   {0 0.02}
}
proc agree_to {name a b} {
    if {![dict exists $::xtol $name]} { return -code error "no tolerance '$name'" }
    lassign [dict get $::xtol $name] rel abs
    expr {abs($a - $b) <= max($rel*abs($b), $abs)}
}

# The failing figures declared in spec/unmet_declared.tcl, one entry per
# {view block figure where reason attempts} (BLOCKS and FIGURES of a
# declaration may be lists: it stands for every pair, and each pair must
# match a failing figure, else it is stale).  A declaration without a
# reason or a recorded attempt is refused.  Read by harness/unmet.tcl and
# the test runner.
proc load_declarations {} {
    set ::decls {}
    proc ::declare {view blocks figs where reason attempts} {
        if {$view ni {pre post signoff xcheck}} { die "spec/unmet_declared.tcl: view '$view' (pre, post, signoff or xcheck)" }
        if {[string trim $reason] eq ""} { die "spec/unmet_declared.tcl: $view $blocks $figs declared without a reason" }
        if {![llength $attempts]} { die "spec/unmet_declared.tcl: $view $blocks $figs declared without a recorded attempt" }
        foreach a $attempts { if {[llength $a] != 2} { die "spec/unmet_declared.tcl: $view $blocks $figs: an attempt is {what figure}, got '$a'" } }
        foreach block $blocks { foreach fig $figs { lappend ::decls [list $view $block $fig $where $reason $attempts] } }
    }
    if {[catch {uplevel #0 [list source [file join $::etrix_root spec unmet_declared.tcl]]} err]} { die "spec/unmet_declared.tcl: $err" }
    rename ::declare {}
    return $::decls
}

# ---- the substrate network in the netlists (spec/substrate.tcl) ---------------
# R_sub of one SCR at one corner, from the three-terminal network of its
# extraction (trigger tap, PNP collector region c, VSS taps): the netlists
# have no node for c (the kit's pnp_05v5 card puts the collector on the
# cell's p+ ring, the tap), so c is eliminated: R_sub = R_tv || (R_ct +
# R_cv).  'inf' stands for no path.
proc sub_reduce {rtv rct rcv} {
    set g 0.0
    if {$rtv ne "inf"} { set g [expr {1.0/$rtv}] }
    if {$rct ne "inf" && $rcv ne "inf"} { set g [expr {$g + 1.0/($rct + $rcv)}] }
    if {$g > 0} { return [expr {1.0/$g}] }
    return inf
}
# The temperature law of one R_sub from its values at the bench
# temperatures (dict temp -> ohm, 'inf' everywhere or nowhere): {r27 tc1
# tc2} for ngspice's R(T) = r27 (1 + tc1 dT + tc2 dT^2), dT = T - 27 C
# (the circuit's tnom: the kit sets none, ngspice's is 27 C), exact at the
# three temperatures; 'inf' when the path is open at every temperature.
proc sub_tc {vals} {
    set temps [lsort -real [dict keys $vals]]
    if {[llength $temps] != 3 || 27 ni $temps} { return -code error "the substrate network needs its values at three temperatures, 27 C one of them (got [join $temps {, }])" }
    set inf [llength [lsearch -all [dict values $vals] inf]]
    if {$inf == 3} { return inf }
    if {$inf} { return -code error "R_sub open at some temperatures only ($vals)" }
    dict for {t v} $vals { if {![string is double -strict $v] || $v <= 0} { return -code error "R_sub '$v' at $t C is not a resistance" } }
    set r0 [expr {double([dict get $vals 27])}]
    lassign [lsearch -all -inline -not -exact $temps 27] ta tb
    set xa [expr {$ta - 27.0}]; set ya [expr {[dict get $vals $ta]/$r0 - 1.0}]
    set xb [expr {$tb - 27.0}]; set yb [expr {[dict get $vals $tb]/$r0 - 1.0}]
    # tc1 x + tc2 x^2 = y at both temperatures
    set det [expr {$xa*$xb*$xb - $xb*$xa*$xa}]
    set tc1 [expr {($ya*$xb*$xb - $yb*$xa*$xa)/$det}]
    set tc2 [expr {($xa*$yb - $xb*$ya)/$det}]
    list $r0 $tc1 $tc2
}
# The network in a netlist: for every PNP (sky130_fd_pr__pnp_05v5_*) whose
# collector lies on a tap net of its subckt (taps: dict subckt -> dict
# net -> SCR cell; a node 'net.tx..y..' of an extraction is on 'net'), a
# resistor from that collector node to 'vss' of R_sub x (the SCR's PNP
# count) / (the device's m), so that the SCR's resistors in parallel are
# R_sub (rvals: dict cell -> {r27 tc1 tc2} | inf).  Cards 'Rsub<i>' with
# the node pair sorted, numbered in the order of the devices, just before
# the subckt's .ends; an open R_sub leaves a comment line instead.  Every
# tap net must hold a PNP, every PNP collector off vss must be a tap net,
# every subckt of 'taps' must be in the text: else -code error (a network
# that cannot be placed is never silently left out).
proc sub_netlist {text taps rvals} {
    set out {}; set sub ""; set found [dict create]; set devs {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> sub]} { set devs {}; dict set found $sub {} }
        if {[regexp -nocase {^\.ends} $line] && $sub ne "" && [dict exists $taps $sub]} {
            set mtot [dict create]
            foreach d $devs { lassign $d net node m cell; dict incr mtot $net $m }
            dict for {net cell} [dict get $taps $sub] {
                if {![dict exists $mtot $net]} { return -code error "substrate network: no PNP collector on tap net '$net' ($cell) in subckt $sub" }
            }
            set i 0
            foreach d $devs {
                lassign $d net node m cell
                if {![dict exists $rvals $cell]} { return -code error "substrate network: no R_sub for $cell" }
                set rv [dict get $rvals $cell]
                if {$rv eq "inf"} {
                    lappend out "* Rsub: $cell tap $node to vss open (its necks pinched: no substrate path)"
                    continue
                }
                lassign $rv r0 tc1 tc2
                set r [expr {$r0*[dict get $mtot $net]/double($m)}]
                lappend out [format "Rsub%d %s %.6g tc1=%.6g tc2=%.6g" [incr i] [join [lsort [list $node vss]]] $r $tc1 $tc2]
            }
            set devs {}
        }
        if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pnp_05v5_\S+(.*)$} $line -> name c b e rest]} {
            set net $c
            regexp {^(.+)\.tx(m?[0-9]+)y(m?[0-9]+)$} $c -> net
            if {$net ne "vss"} {
                if {$sub eq "" || ![dict exists $taps $sub] || ![dict exists [dict get $taps $sub] $net]} {
                    return -code error "substrate network: PNP $name in subckt '$sub' has its collector on '$net', which is neither vss nor a tap net of spec/substrate.tcl"
                }
                set m 1; regexp -nocase {(?:^|\s)m=([0-9]+)(?:\s|$)} $rest -> m
                lappend devs [list $net $c $m [dict get $taps $sub $net]]
            }
        }
        lappend out $line
    }
    foreach s [dict keys $taps] {
        if {![dict exists $found $s]} { return -code error "substrate network: subckt $s (spec/substrate.tcl) is not in the netlist" }
    }
    return [join $out \n]
}
# The network of every SCR at one corner as rvals for sub_netlist: view
# pre from the hand analysis (build/substrate_hand.tsv, rsub_<corner>_<T>),
# view post from the extraction (build/substrate.tsv, reduced by
# sub_reduce); -code error when a value is missing or an error.
proc sub_network {view corner {cells {scr_p scr_pv scr_n}} {f ""}} {
    source [file join $::etrix_root spec substrate.tcl]
    set rv [dict create]
    if {$view eq "pre"} {
        if {$f eq ""} { set f [file join $::build substrate_hand.tsv] }
        if {![file readable $f]} { return -code error "no $f: run the hand analysis (make hand)" }
        set h [dict create]
        foreach l [lrange [split [string trim [slurp $f]] \n] 1 end] { dict set h {*}[lrange [split $l \t] 0 1] }
        set vals [dict create]
        foreach t $substrate_temps {
            if {![dict exists $h rsub_${corner}_$t]} { return -code error "$f has no rsub_${corner}_$t" }
            dict set vals $t [dict get $h rsub_${corner}_$t]
        }
        foreach c $cells { dict set rv $c [sub_tc $vals] }
        return $rv
    }
    if {$f eq ""} { set f [file join $::build substrate.tsv] }
    if {![file readable $f]} { return -code error "no $f: run the substrate extraction (make substrate)" }
    set rows [lmap l [lrange [split [string trim [slurp $f]] \n] 1 end] {split $l \t}]
    foreach c $cells {
        set vals [dict create]
        foreach r $rows {
            lassign $r cell cor t rtv rct rcv
            if {$cell ne $c || $cor ne $corner} continue
            foreach x [list $rtv $rct $rcv] { if {$x ne "inf" && ![string is double -strict $x]} { return -code error "$f: $c $corner $t C holds '$x'" } }
            dict set vals $t [sub_reduce $rtv $rct $rcv]
        }
        foreach t $substrate_temps { if {![dict exists $vals $t]} { return -code error "$f has no $c at corner $corner, $t C" } }
        dict set rv $c [sub_tc $vals]
    }
    return $rv
}

# ---- the R+C extraction's capacitance to the substrate ---------------------
# Coupling copied to ground.  extresist adds every coupling capacitor of a
# net to the capacitance of both its nodes (Magic's resis/ResReadExt.c,
# ResReadCapacitor: "Coupling capacitors are added twice, moving the
# capacitance to the substrate"; Magic's issue tracker, "extresist converts
# coupling capacitance to substrate capacitance and can double-count
# preserved coupling caps"), and ext2spice then writes that grounded total
# beside the coupling cards themselves.  Measured on clamp_pad (read-back of
# ee89e1c): vdd's cards to vss summed to 418.38 fF = its .ext substrate C
# 264.13 fF + its coupling 154.26 fF, the couplings also written as cards;
# nets that extresist replaced by a network ('killnode') lost their
# substrate C and kept only the coupling copy.  Rule (rc_substrate): per
# net, the cards to the substrate are scaled so that they sum to the net's
# substrate capacitance in the flat .ext of the same extraction (Magic's
# own figure, coupling excluded), spread over the net's nodes as extresist
# spread them; coupling cards stay as written.  (The well capacitance is
# not in that figure: the extraction reads a tech copy without it,
# nowell_tech below.)
# ext_nodes: the flat .ext's nodes, dict name ('#' stripped) -> C in F.
proc ext_nodes {text} {
    if {![regexp -line {^scale\s+(\S+)\s+(\S+)\s+(\S+)} $text -> rs cs ls]} { return -code error "no 'scale' line" }
    set out [dict create]
    foreach line [split $text \n] {
        if {![string match "node *" $line]} continue
        if {![regexp {^node\s+"([^"]+)"\s+(\S+)\s+(\S+)\s} $line -> n r c] || ![string is double -strict $c]} { return -code error "unparsed node record: $line" }
        dict set out [string trimright $n #] [expr {$c*$cs*1e-18}]
    }
    if {![dict size $out]} { return -code error "no node records" }
    return $out
}
# A SPICE capacitance value as Magic writes it (16.6929f, 0.26534p, 1e-15).
proc spice_value {v} {
    if {[string is double -strict $v]} { return $v }
    if {[regexp {^([0-9.eE+-]+)([fpnum])$} $v -> x s] && [string is double -strict $x]} {
        return [expr {$x*[dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $s]}]
    }
    return -code error "not a value: '$v'"
}
# rc_substrate text nodes ?sub? -> {text stats}: the rule above on an R+C
# netlist.  stats: dict net -> {before_F after_F}.  A grounded card on a
# node that belongs to no .ext node is an error, and so is a net with
# substrate C in the .ext but no node in the netlist (its C would be lost).
proc rc_substrate {text nodes {sub vss}} {
    set lines [split $text \n]
    # longest .ext node name that a netlist node is, or is a subnode of
    set names [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $nodes]]
    set netof {{x names} {
        foreach n $names { if {$x eq $n || [string match "$n.*" $x]} { return $n } }
        return ""
    }}
    set grp [dict create]
    set seen [dict create]
    set i 0
    foreach l $lines {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> cn a b v rest]} {
            foreach x [list $a $b] { dict set seen $x 1 }
            if {($a eq $sub) != ($b eq $sub)} {
                set x [expr {$a eq $sub ? $b : $a}]
                set net [apply $netof $x $names]
                if {$net eq ""} { return -code error "grounded card $cn on node '$x', which is no node of the .ext" }
                dict lappend grp $net [list $i [spice_value $v]]
            }
        } elseif {[regexp {^[RXD]\S*\s+(.*)$} $l -> r]} {
            foreach x $r { if {[string match *=* $x]} break; dict set seen $x 1 }
        }
        incr i
    }
    set stats [dict create]
    set add {}
    dict for {net target} $nodes {
        if {$net eq $sub} continue
        set cards [expr {[dict exists $grp $net] ? [dict get $grp $net] : {}}]
        set sum 0.0
        foreach c $cards { set sum [expr {$sum + [lindex $c 1]}] }
        if {$sum > 0} {
            set f [expr {$target/$sum}]
            foreach c $cards {
                lassign $c idx v
                regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} [lindex $lines $idx] -> cn a b - rest
                lset lines $idx [format "%s %s %s %.6g%s" $cn $a $b [expr {$v*$f}] $rest]
            }
        } elseif {$target > 0} {
            # no card left to scale: the net's own node if the netlist has
            # it, else its first subnode
            set node ""
            if {[dict exists $seen $net]} { set node $net } else {
                foreach x [lsort [dict keys $seen]] { if {[string match "$net.*" $x]} { set node $x; break } }
            }
            if {$node eq ""} { return -code error "net '$net' has [format %.4g $target] F to the substrate in the .ext but no node in the netlist" }
            lappend add [format "Csub_%s %s %s %.6g" [regsub -all {[^A-Za-z0-9_]} $net _] $node $sub $target]
        } else { set target 0.0 }
        dict set stats $net [list $sum $target]
    }
    set out [join $lines \n]
    if {[llength $add]} {
        # before the .ends of the netlist's (one) subckt
        set e [string last "\n.ends" $out]
        if {$e < 0} { return -code error "no .ends to add the substrate cards before" }
        set out "[string range $out 0 $e][join $add \n]\n[string range $out [expr {$e+1}] end]"
    }
    return [list $out $stats]
}
# The kit's Magic tech without well capacitance, written once per run to
# build/kit/sky130A_nowell.tech (outside the repo, like the lydrc copy):
# every 'defaultareacap nwell ...' and 'defaultareacap dnwell ...' line of
# every extraction style set to 0.  Why: Magic writes n-well and deep
# n-well capacitance to the substrate by area alone, also where a device
# card already models that junction (the npn_05v5 tub: cjs; a diode or
# PNP well: the pnp card of the benches).  The flow models each n-well
# junction that no card models with the kit's own junction card instead,
# area and perimeter (harness/klayout/wells.py, well_cards below).
# nowell_text: the rule on a tech file's text -> {text {nwell N dnwell N}};
# a tech without such a line for nwell and for dnwell is an error.
proc nowell_text {text {src "the tech file"}} {
    set out {}
    set n [dict create nwell 0 dnwell 0]
    foreach l [split $text \n] {
        if {[regexp {^(\s*defaultareacap\s+)(nwell|dnwell)(\s.*\s)([0-9.eE+-]+)\s*$} $l -> a w mid v]} {
            set l "$a$w${mid}0"
            dict incr n $w
        } elseif {[regexp {^\s*defaultareacap\s+(nwell|dnwell)\s} $l]} {
            return -code error "$src: unparsed well capacitance line '[string trim $l]'"
        }
        lappend out $l
    }
    dict for {w c} $n { if {!$c} { return -code error "$src: no 'defaultareacap $w' line to switch off" } }
    return [list [join $out \n] $n]
}
proc nowell_tech {} {
    if {[info exists ::nowell_tech]} { return $::nowell_tech }
    set src [file join [pdk_root] sky130A libs.tech magic sky130A.tech]
    if {![file readable $src]} { die "$src: the kit's Magic tech file is missing" }
    if {[catch {nowell_text [slurp $src] $src} r]} { die $r }
    set f [file join $::build kit sky130A_nowell.tech]
    spit_atomic $f [lindex $r 0]
    set ::nowell_tech $f
    return $f
}
# The kit junction cards of the n-well regions no device card models:
# wells.tsv (harness/klayout/wells.py: id class area perim ...) and the
# node Magic gave each such region's probe point (wellnodes.txt, 'id node';
# '-' for none).  A 'none' region without one node, or whose node is not
# in the netlist text, is an error.  Returns {cards note}.
proc well_cards {wf nf text} {
    foreach f [list $wf $nf] { if {![file readable $f]} { return -code error "$f missing" } }
    set node [dict create]
    foreach l [split [string trim [slurp $nf]] \n] {
        if {[llength $l] != 2} { return -code error "$nf: unparsed line '$l'" }
        dict set node [lindex $l 0] [string trimright [lindex $l 1] #]
    }
    # every node of the netlist's R, C, X and D cards
    set have [dict create]
    foreach l [split $text \n] {
        if {![regexp {^[RCXD]\S*\s+(.*)$} $l -> r]} continue
        foreach x $r { if {[string match *=* $x]} break; dict set have $x 1 }
    }
    set lines [lrange [split [string trim [slurp $wf]] \n] 1 end]
    set cards {}; set asum 0.0; set psum 0.0
    foreach l $lines {
        lassign [split $l \t] id cls a pe
        if {$cls ni {none npn_ring pnp_base pd2nw}} { return -code error "$wf: region $id of unknown class '$cls'" }
        if {$cls ne "none"} continue
        if {![string is double -strict $a] || ![string is double -strict $pe] || $a < 0 || $pe < 0} { return -code error "$wf: region $id area '$a' perimeter '$pe'" }
        if {![dict exists $node $id] || [dict get $node $id] eq "-"} { return -code error "region $id: Magic named no single node under its probe point ($nf)" }
        set n [dict get $node $id]
        if {![dict exists $have $n]} { return -code error "region $id: node '$n' is not in the R+C netlist" }
        lappend cards [format "Xwell_%s vss %s sky130_fd_pr__model__parasitic__diode_pd2nw area=%.4f perim=%.4f" $id $n $a $pe]
        set asum [expr {$asum + $a}]; set psum [expr {$psum + $pe}]
    }
    return [list $cards [format "%d n-well junction(s) no card models as kit junction cards (%.1f um^2, %.1f um of sidewall)" [llength $cards] $asum $psum]]
}

# The kit's n-well junction card (sky130_fd_pr__model__parasitic__diode_pd2nw,
# a level-3 diode with area and sidewall parts) in a transient: ngspice's
# diode load (dioload.c) writes the sidewall depletion charge above the
# forward-bias knee Fcs*PHP with the area junction's F1 (DIOtF1, from PB and
# MJ) in place of the sidewall's own, so the sidewall charge steps there
# whenever PB, MJ differ from PHP, MJSW (0.535 / 0.451 against 0.535 /
# 0.243 at 30 C, and the two potentials drift apart with temperature).  A
# step of charge is an impulse of current: measured on the post-layout PD
# pulse at ff -40 C, substrate open (VSS floating at 100 pF, an n-well ring
# on ntrig 0.32 V forward), every integration method and solver option
# tried stopped with 'timestep too small' at 10.11 ns, the moment the
# junction crossed Fcs*PHP = 0.5 x 0.642 V; with the card removed, or with
# Fcs moved, it ran.  So every bench moves the knee of these cards to the
# largest Fcs ngspice takes, 0.95 (altermod, before the analysis): below
# the knee the charge is the exact depletion formula, the kit's own, and
# the knee (0.95 PHP) lies beyond the forward bias a well junction reaches
# in the benches but the hottest (PHP 0.38 V at 125 C).  Reverse bias,
# where the leakage and power-up rows sit, is untouched.
set ::well_card sky130_fd_pr__model__parasitic__diode_pd2nw
set ::well_fcs 0.95
# The paths (ngspice's instance names, lower case) of the kit well cards
# reached from the X lines 'tops' through the subckts defined in 'text'.
proc well_card_paths {text tops} {
    set subs [dict create]
    set cur ""
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n]} { set cur [string tolower $n]; dict set subs $cur {}; continue }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur ne "" && [regexp -nocase {^x} $l]} { dict lappend subs $cur $l }
    }
    set out {}
    set todo [lmap t $tops {list "" $t 0}]
    while {[llength $todo]} {
        set todo [lassign $todo item]
        lassign $item pre line depth
        if {$depth > 50} { return -code error "well_card_paths: more than 50 levels under '$line'" }
        set toks [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
        set name [string tolower [lindex $toks 0]]
        set cell [string tolower [lindex $toks end]]
        if {$cell eq [string tolower $::well_card]} { lappend out "$pre$name"; continue }
        if {[dict exists $subs $cell]} {
            foreach l [dict get $subs $cell] { lappend todo [list "$pre$name." $l [expr {$depth+1}]] }
        }
    }
    return [lsort $out]
}
proc well_altermods {paths} { lmap p $paths { format "altermod %s:diodeint fcs=%s" $p $::well_fcs } }
# A deck with the altermod lines of its kit well cards at the head of its
# control block; its includes are read from disk.
proc deck_well_fcs {deck} {
    set text $deck
    foreach f [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $deck] {
        if {[string match .include* $f]} continue
        if {![file readable $f]} { return -code error "deck include '$f' missing" }
        if {![info exists ::wf_inc($f)]} { set ::wf_inc($f) [slurp $f] }
        append text \n $::wf_inc($f)
    }
    set tops {}
    set in 0
    foreach l [split $deck \n] {
        if {[regexp -nocase {^\.subckt} $l]} { set in 1 } elseif {[regexp -nocase {^\.ends} $l]} { set in 0 } elseif {!$in && [regexp -nocase {^x} $l]} { lappend tops $l }
    }
    set am [well_altermods [well_card_paths $text $tops]]
    if {![llength $am]} { return $deck }
    set a [string first "\n.control\n" $deck]
    if {$a < 0} { return -code error "a deck with kit well cards has no control block for their altermod lines" }
    return "[string range $deck 0 [expr {$a+9}]][join $am \n]\n[string range $deck [expr {$a+10}] end]"
}
# The sha1 (first 8 hex digits) of one file of the tree: a report written
# by a script outside the fingerprint (harness/budget.tcl, trigbuy.tcl)
# names its script by this beside the sources' fingerprint.
proc file_sha8 {rel} {
    package require sha1
    string range [sha1::sha1 -hex [slurp [file join $::etrix_root $rel]]] 0 7
}
