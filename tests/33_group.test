# tests/33_group.test -- runs of one circuit share one ngspice process
# (harness/lib.tcl, ngspice_many): the results are those of separate
# processes to the last printed digit, the process decks carry every run's
# own conditions, and the comparison fails when a run's temperature or
# parameter is not applied.

# The short set's decks as they would run (per-run deck.sp, and proc.sp in
# the first run's folder of each shared process).
set gdry [file join $::build dry group]
lassign [run [info nameofexecutable] [file join $::etrix_root harness bench.tcl] -set short -dry $gdry] grc gout
# the load-line traces (stopped by a condition, and sharing a process) of
# two temperatures of one corner are in the full set only
set gdry_ll [file join $::build dry group_ll]
if {!$grc} { lassign [run [info nameofexecutable] [file join $::etrix_root harness bench.tcl] -set full -only hold -dry $gdry_ll] grc gout }

# Read back a process deck into its runs, independently of the code that
# wrote it: for each run, the netlist with its temperature and parameters
# put back, and its control block.  Returns a dict key -> {netlist control}.
proc proc_runs {text} {
    set a [string first "\n.control\n" $text]
    set net [string range $text 0 $a]
    set ctl [string range $text [expr {$a+10}] [string first "\n.endc" $text]]
    set out [dict create]
    foreach {- - key seg} [regexp -all -inline {\* run (\d+): ([^\n]+)\necho etrix-run-begin \1\n(.*?)\necho etrix-run-end \1\n} $ctl] {
        set lines [split $seg \n]
        set n $net
        while {[regexp {^alterparam (\w+)=(\S+)$} [lindex $lines 0] -> p v]} {
            if {![regsub -line -nocase "^(\\.param.*\\m$p)=\\S+" $n "\\1=$v" n]} { error "$key: alterparam of '$p', which the netlist does not declare" }
            set lines [lrange $lines 1 end]
        }
        if {[lindex $lines 0] ne "reset" || ![regexp {^option temp=(\S+)$} [lindex $lines 1] -> t]} { error "$key: its part does not begin with reset and option temp: [lrange $lines 0 1]" }
        if {![regsub -line {^\* \.temp: set for each run below.*$} $n ".temp $t" n]} { error "$key: no .temp placeholder in the process netlist" }
        dict set out $key [list $n [join [lrange $lines 2 end] \n]]
    }
    return $out
}
test process_decks_carry_every_runs_own_conditions {
    if {$grc} { error $gout }
    set nrun 0; set nproc 0; set seen {}
    foreach p [glob -nocomplain [file join $gdry * proc.sp]] {
        incr nproc
        set pr [proc_runs [slurp $p]]
        if {[dict size $pr] < 2} { error "[file tail [file dirname $p]]/proc.sp: [dict size $pr] run(s) read back from a shared process deck" }
        if {[string map {, _ " " _} [lindex [dict keys $pr] 0]] ne [file tail [file dirname $p]]} { error "[file tail [file dirname $p]]/proc.sp: its first run is [lindex [dict keys $pr] 0]" }
        dict for {key v} $pr {
            lassign $v net ctl
            set d [file join $gdry [string map {, _ " " _} $key]]
            lassign [deck_parts [slurp [file join $d deck.sp]]] wnet wctl
            if {$net ne $wnet} { error "$key: the process deck [file tail [file dirname $p]]/proc.sp runs another netlist than its own deck (first difference near: [string range $net [string first [string index $net 0] $net] 80])" }
            if {$ctl ne $wctl} { error "$key: the process deck runs another control block than its own deck" }
            lappend seen $key; incr nrun
        }
    }
    # every run is in exactly one process deck, or runs its own deck alone
    set shared [lmap k $seen {string map {, _ " " _} $k}]
    set alone [llength [lmap d [glob -directory $gdry -type d *] {expr {[file tail $d] in $shared ? [continue] : $d}}]]
    set nall [llength [glob -directory $gdry -type d *]]
    if {[llength [lsort -unique $seen]] != $nrun} { error "a run appears in two process decks" }
    if {$nrun + $alone < $nall} { error "$nrun runs in process decks + $alone alone < $nall runs" }
    if {!$nproc} { error "no shared process in the short set" }
    return "$nall runs: $nrun in $nproc shared processes (temperature, supply, level and netlist as each run's own deck), $alone alone"
}
test process_deck_reader_sees_a_wrong_temperature {
    # the reader above must see a run whose temperature is not its own
    set p [lindex [lsort [glob [file join $gdry pulse_clamp_pwr_VV.open_ff_-40 proc.sp]]] 0]
    set t [slurp $p]
    if {![regsub {option temp=27\n} $t "option temp=-40\n" t]} { error "could not plant" }
    dict for {key v} [proc_runs $t] {
        set d [file join $gdry [string map {, _ " " _} $key]]
        lassign [deck_parts [slurp [file join $d deck.sp]]] wnet
        if {[lindex $v 0] ne $wnet} { return "caught: $key would run at -40 C" }
    }
    error "a run at the wrong temperature passed the reader"
}

# The rendered runs in folders 'dirs', re-homed under 'base'.  Alone,
# each deck gets a comment line of its own, so that no two are the same
# circuit and each runs in a process of its own, its deck as it is.
proc runs_of {dirs base alone} {
    lmap d $dirs {
        set n [file tail $d]
        set deck [string map [list [file dirname $d] $base] [slurp [file join $d deck.sp]]]
        if {$alone} { set deck [string map [list "\n.control\n" "\n* alone: $n\n.control\n"] $deck] }
        list $n [file join $base $n] $deck
    }
}
# ngspice_many on the runs: dict name -> {ok why vals wave}
proc outcome {runs} {
    set res [ngspice_many $runs]
    set out [dict create]
    foreach r $runs {
        lassign $r n d
        set x [dict get $res $n]
        set w [file join $d wave.txt]
        dict set out $n [list [dict get $x ok] [dict get $x why] [dict get $x vals] [expr {[file exists $w] ? [slurp $w] : ""}]]
    }
    return $out
}
# every printed 'name = value' and every waveform the same, or -code error
# naming the first difference
proc same_outcome {A S} {
    set nv 0; set nw 0
    dict for {n a} $A {
        lassign $a aok awhy va wa
        lassign [dict get $S $n] sok swhy vs ws
        if {!$aok} { error "$n alone: $awhy" }
        if {!$sok} { error "$n shared: $swhy" }
        if {[lsort [dict keys $va]] ne [lsort [dict keys $vs]]} { error "$n: alone prints {[lsort [dict keys $va]]}, shared {[lsort [dict keys $vs]]}" }
        dict for {q x} $va {
            if {[dict get $vs $q] ne $x} { error "$n: $q = $x alone, [dict get $vs $q] shared" }
            incr nv
        }
        if {$wa ne $ws} { error "$n: the waveform differs between alone and shared" }
        if {$wa ne ""} { incr nw }
    }
    return "[dict size $A] runs: $nv printed values and $nw waveforms the same alone and shared"
}
# One group of each kind of sharing: temperature (pulse, ff -40/125 C),
# the deck's parameter (TLP levels, at 27 C), runs stopped by a condition
# before the next (load-line holding traces, ss -40 and 125 C) and DC
# analyses after a ramp at two supplies (leakage, tt).
set ::gdirs [concat [lmap n {
    pulse_clamp_pwr_VV.open_ff_-40 pulse_clamp_pwr_VV.open_ff_125
    tlp_clamp_pwr_VV.min_tt_27_1m tlp_clamp_pwr_VV.min_tt_27_50m
    leak_clamp_pwr_DC.min_tt_27_1.8 leak_clamp_pwr_DC.min_tt_27_1.98
} {file join $gdry $n}] [lmap n {hold_ll_clamp_pwr_VV.min_ss_-40 hold_ll_clamp_pwr_VV.min_ss_125} {file join $gdry_ll $n}]]
set ::galone {}
test shared_process_gives_the_digits_of_separate_processes {
    if {$grc} { error $gout }
    set base [file join $::build group]
    file delete -force $base
    set ::galone [outcome [runs_of $::gdirs [file join $base alone] 1]]
    set rs [runs_of $::gdirs [file join $base shared] 0]
    set ng [llength [ng_groups $rs]]
    if {$ng != 4} { error "the [llength $rs] runs made $ng processes, not 4 (pulse, TLP, leakage, load line)" }
    # the ledger of the CI time report gets one line per process: its runs
    # and its model-load seconds
    set l0 [llength [ledger_lines]]
    set S [outcome $rs]
    set new [lrange [ledger_lines] $l0 end]
    set nr [tcl::mathop::+ 0 {*}[lmap l $new {lindex $l 1}]]
    if {[llength $new] != 4 || $nr != [llength $rs]} { error "the ledger took [llength $new] process line(s) for $nr run(s), not 4 for [llength $rs]" }
    foreach l $new { if {![string is double -strict [lindex $l 3]] || [lindex $l 3] <= 0 || [lindex $l 3] > [lindex $l 2]} { error "ledger line without a load time within its process time: $l" } }
    return "[same_outcome $::galone $S] (4 processes instead of [llength $rs]; ledger: [join [lmap l $new {format "%d run(s) %.1f s, load %.1f s" {*}[lrange $l 1 3]}] {; }])"
}
# Planted: the process deck's temperature line (option temp) or parameter
# line (alterparam) taken out on a scratch copy of the harness; the runs
# that share a process then run at the first run's temperature or level,
# and the comparison with the separate runs above must fail.
fault group_temperature_not_set "alone-vs-shared comparison (tests/33_group.test)"
fault group_parameter_not_set "alone-vs-shared comparison (tests/33_group.test)"
foreach {fname patch names} {
    group_temperature_not_set group_no_temp {pulse_clamp_pwr_VV.open_ff_-40 pulse_clamp_pwr_VV.open_ff_125}
    group_parameter_not_set group_no_alterparam {tlp_clamp_pwr_VV.min_tt_27_1m tlp_clamp_pwr_VV.min_tt_27_50m}
} {
    test fault_${fname}_is_caught [list apply {{fname patch names gdry} {
        set dirs [lmap n $names {file join $gdry $n}]
        if {![dict size $::galone]} { error "no separate runs to compare with" }
        set d [scratch_tree $patch]
        apply_patch $d $patch
        # the patched harness, in an interpreter of its own, runs the shared
        # processes
        set i [interp create]
        $i eval [list set argv0 x]
        $i eval [list source [file join $d harness lib.tcl]]
        foreach p {runs_of outcome} { $i eval [list proc $p [info args $p] [info body $p]] }
        set S [$i eval [list outcome [$i eval [list runs_of $dirs [file join $d build group shared] 0]]]]
        interp delete $i
        set A [dict filter $::galone script {k v} {expr {$k in $names}}]
        if {![catch {same_outcome $A $S} e]} { error "not caught: $e" }
        if {![string match "*alone*shared*" $e]} { error "failed, but not on the comparison: $e" }
        caught $fname $e
    }} $fname $patch $names $gdry]
}
