#!/usr/bin/env tclsh
# harness/bench.tcl -- run the benches, measure, compare with spec/, write
# build/results.tsv.  One parameterised deck per bench (benches/*.sp); the
# corner/temperature/mode/supply of each run is data in the tables below.
#
# usage: tclsh harness/bench.tcl -set short|full ?-only {bench ...}?
#                                ?-modes {mode ...}? ?-corner C -temp T?
#                                ?-out FILE? ?-view pre|post? ?-dry DIR?
#                                ?-substrate {corner ...}? ?-variants {k ...}?
# -variants: the clamp variants to run beside the design k (default: every
# other k in the full set, none in the short set or at one -corner point).
# -modes keeps only the runs of those clamp paths (VV, PS, ND, ...; a
# planted fault runs the path its check reads).
# -dry DIR renders every deck of the set into DIR/<run>/deck.sp and stops:
# the decks exactly as they would run (tests compare their conditions with
# the spec and the brief).
# -view post runs the five benches on the R+C extraction of the clamp
# layouts (build/pex/*.spice from 'make signoff') instead of the hand-written
# netlists, into build/results_post.tsv.
# Each bench that holds an SCR runs at the substrate corners of
# spec/substrate.tcl (substrate_bench: every corner in the full set, the
# short set's own per bench -- one, or min and open for the leakage bench;
# -substrate overrides): the cells it includes
# carry R_sub from each SCR's trigger tap to VSS (pre: the hand analysis;
# post: the extraction, build/pex_sub/).  A run's key and folder carry the
# corner after its mode (PS.min), its rows in the column 'substrate'.
# Every run is bounded by its timepoint count (npts below); a run that
# aborts, is stopped by its count or lacks a measurement gives a FAIL row
# with its reason, never a value.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] specload.tcl]
set spec [spec_load]
source [file join $::etrix_root spec spec.tcl]   ;# supply_v, supply_max_v
source [file join $::etrix_root spec substrate.tcl]  ;# substrate_bench, substrate_taps_*
# the holding point from a trace, what makes a point non-physical, and the
# flat top of each holding trace
source [file join [file dirname [info script]] holdtrace.tcl]

set opt [dict create -set short -only {} -modes {} -corner "" -temp "" -out "" -view pre -dry "" -substrate "" -variants default]
if {[llength $argv] % 2} { die "usage: bench.tcl -set short|full ?-only {benches}? ?-modes {modes}? ?-corner C -temp T? ?-out FILE?" }
foreach {o v} $argv {
    if {![dict exists $opt $o]} { die "unknown option '$o' (known: [dict keys $opt])" }
    dict set opt $o $v
}
set view [dict get $opt -view]
set dry [dict get $opt -dry]
if {$view ni {pre post}} { die "unknown view '$view' (pre or post)" }
if {[dict get $opt -only] eq ""} {
    # after layout the TLP curve in the full set only (make post): it shows
    # what the layout's metal and wells add to the 100 ns curve; the CI set
    # has the 20 mA pulse rows for that
    dict set opt -only [expr {$view eq "pre" ? {hold pulse pwrup glitch hotplug leak mc tlp trig trigneed} : [dict get $opt -set] eq "full" ? {hold pulse pwrup glitch hotplug leak tlp} : {hold pulse pwrup glitch hotplug leak}}]
}
if {[dict get $opt -out] eq ""} {
    dict set opt -out [file join $::build [expr {$view eq "pre" ? "results.tsv" : "results_post.tsv"}]]
}
# The clamp variants other than the design k (spec/brief.tcl: the tile
# carries k = 0..3): in the full set each runs every bench of its clamp at
# the CI set's points and substrate corners (the short set's tables below),
# its rows under the block <clamp>_k<k>; the design k runs all nine points
# and every substrate corner as the blocks clamp_pad and clamp_pwr.  ::vk
# is the variant of the runs being added ("" = the design k).
set ::vk ""
set ::vmiss {}
set ::ll_ih [dict create]
# the substrate corners of the job being added, when it names its own (the
# job list below; "" = the set's)
set ::sub_job ""
set short_points {{tt 27} {ss -40} {ss 125} {ff -40} {ff 27} {ff 125}}
# the full set's coverage applies to the design k only
proc full {} { expr {[dict get $::opt -set] eq "full" && $::vk eq ""} }
switch -- [dict get $opt -set] {
    short {
        # the CI set: typical, both extremes, and every point where the
        # 9-point record puts a row's worst value before or after layout
        # (ss 125: holding, pulse, settling, power-up; ff 125: leakage at
        # 125 C, post-layout holding; ff 27: clamp_pwr leakage at 27 C;
        # ff -40: post-layout PD settling; before layout, for one bench
        # each, tt 125 holding and ss -40 pulse at substrate min: see the
        # job list below);
        # two corners at 125 C.  tests/30_bench.test holds this set
        # against the record.
        set points $short_points ; set nmc 20
    }
    full  { set points {} ; foreach c {tt ss ff} { foreach t {-40 27 125} { lappend points [list $c $t] } } ; set nmc 20 }
    default { die "unknown set '[dict get $opt -set]' (short or full)" }
}
if {[dict get $opt -corner] ne "" || [dict get $opt -temp] ne ""} {
    set points [list [list [check_corner [dict get $opt -corner]] [check_temp [dict get $opt -temp]]]]
}
foreach b [dict get $opt -only] {
    if {$b ni {hold pulse pwrup glitch hotplug leak mc tlp trig trigneed}} { die "unknown bench '$b' (hold pulse pwrup glitch hotplug leak mc tlp trig trigneed)" }
}
set known_modes {VV PS PSC100 ND NDF NS PD PADVDD Gp Gn CTL HV HP HN DC TRIG TRIGN MC}
foreach m [dict get $opt -modes] {
    if {$m ni $known_modes} { die "unknown mode '$m' ($known_modes)" }
}
foreach s [dict get $opt -substrate] {
    if {$s ni [dict get $substrate_bench full]} { die "unknown substrate corner '$s' (spec/substrate.tcl: [dict get $substrate_bench full])" }
}
# the substrate corners of a bench in this set ('-' for the detector-only
# benches, which hold no SCR)
proc sub_corners {bench} {
    global substrate_bench opt
    if {$bench in {trig mc_inv}} { return - }
    # the trigger need: at the worst substrate corner only (spec row
    # trig_margin)
    if {$bench eq "trigneed"} { return $::substrate_trig_worst }
    # after layout one TLP curve per path, at the CI set's TLP corner: 27
    # runs on the extraction, not 27 per substrate corner
    if {$bench eq "tlp" && $::view eq "post" && [dict get $opt -substrate] eq ""} { return [dict get $substrate_bench short tlp] }
    if {[dict get $opt -substrate] ne ""} { return [dict get $opt -substrate] }
    # a job of the CI set that names its own substrate corners (below)
    if {$::sub_job ne ""} { return $::sub_job }
    if {[full]} { return [dict get $substrate_bench full] }
    if {![dict exists $substrate_bench short $bench]} { die "spec/substrate.tcl: no short-set substrate corner for bench '$bench'" }
    return [dict get $substrate_bench short $bench]
}

set P [load_params]
# the trigger-node glitch of the glitch_latch row (spec: 0.5 V, 10 ns)
set glitch_v 0.5
# the pulse of the pad_v_pulse row (spec: 20 mA), as benches/pulse.sp drives it
set ipulse 20e-3
# supply of the latch benches' positive controls: above every holding
# voltage of the design (2.3-2.6 V), so a latched clamp holds from it, and
# a 3 V glitch.  Measured margins: at tt 27 C a 1.5 V glitch at 3.0 V did
# not latch against the detector's nfet on the trigger node, 2 V did; at
# ff -40 C 2 V at 3.5 V did not, 3 V at 3.5 V and 2 V at 4.0 V did.
set vctl 4.0
set gctl 3.0
set k [dict get $P k]
set vdd $supply_v
set vmax $supply_max_v

# ---- the DUT of each clamp path, as data --------------------------------------
# Unpowered ESD modes: current into 'zap', the reference terminal is ground,
# the other rail is unpowered and carries what it physically has (bench
# elements):
#  - an unpowered VDD: this tile's own rail, wiring and well junctions,
#    estimated at a few pF (10 pF taken), and 1 Mohm of leakage;
#  - an unpowered VSS: the p-substrate itself, whose capacitance to the
#    n-wells and the package of a whole die is large (100 pF taken), and
#    1 Mohm.  With only 10 pF the floating substrate of the ND holding trace
#    stalled the solver (timestep collapse at 4 mA) at every option tried.
# The mode PSC100 repeats PS with 100 pF on VDD, as a chip whose core
# decoupling sits on the same rail would have: the PS current then first
# charges that capacitor through d_pd (pad -> VDD) and the pad rises for
# tens of ns before it settles.  A chip behind these pads has such a rail,
# so PSC100 is a case of the pulse and settling rows like the others, not a
# sensitivity study.
# The reference terminal ('zref') returns to ground through a 1 mohm sense
# resistor (20 uV at 20 mA, nothing beside the volts measured): the current
# out of it is the pulse bench's second look at its own stimulus (it must
# be the injected 20 mA, not its negative).  A 0 V source there stopped the
# NS zap at 0.7 ns (time step too small on its branch); the resistor runs.
# Every DUT line is built from pin names: 'dut' takes the cell and a dict
# pin -> node and writes the nodes in the cell's port order of
# spec/ports.tcl (inst_line, harness/lib.tcl), then the bench elements that
# go with it.  netgen matches a top cell's pins by name, so a positional
# line could sit on the wrong pins with every LVS passing; the order these
# lines assume is held against the netlists before any deck is written
# (ports_check below).  The clamp_pad tap pins go to sense nodes in every
# mode (padtaps).
proc dut {cell conns args} { join [list [inst_line Xdut $cell $conns] {*}$args] \n }
set padtaps {ptrig trp ntrig trn cat_p catp cat_n catn}
set zapdut [dict create]
dict set zapdut clamp_pwr,VV     [dut clamp_pwr {vdd zap vss zref ptrig trp cat cat} {Rsense zref 0 1m}]
dict set zapdut clamp_pad,PS     [dut clamp_pad [list pad zap vdd rfl vss zref {*}$padtaps] {Rsense zref 0 1m} {Rfl rfl 0 1Meg} {Cfl rfl 0 10p}]
dict set zapdut clamp_pad,PSC100 [dut clamp_pad [list pad zap vdd rfl vss zref {*}$padtaps] {Rsense zref 0 1m} {Rfl rfl 0 1Meg} {Cfl rfl 0 100p}]
dict set zapdut clamp_pad,ND     [dut clamp_pad [list pad zref vdd zap vss rfl {*}$padtaps] {Rsense zref 0 1m} {Rfl rfl 0 1Meg} {Cfl rfl 0 100p}]
dict set zapdut clamp_pad,NS     [dut clamp_pad [list pad zref vdd rfl vss zap {*}$padtaps] {Rsense zref 0 1m} {Rfl rfl 0 1Meg} {Cfl rfl 0 10p}]
dict set zapdut clamp_pad,PD     [dut clamp_pad [list pad zap vdd zref vss rfl {*}$padtaps] {Rsense zref 0 1m} {Rfl rfl 0 1Meg} {Cfl rfl 0 100p}]
set modes_hold {clamp_pwr,VV clamp_pad,PS clamp_pad,ND}
# The holding voltage is a latch-up figure: a latched path can only be held
# from a powered supply, and on a powered chip VSS is the ground.  So the ND
# path (VDD -> pad) is traced with VSS tied to the pad (the pad driven low to
# the ground, its worst case), not left floating as in the zap modes.  With
# the substrate floating, the string's substrate pnps charged it ~0.7 V above
# the pad, forward-biasing the string-bypass nfet's source: the pre-layout
# trace needed 200 000 Newton iterations (3 400 with VSS tied) and the R+C
# extraction timed out at 480 s at every corner.  Pre-layout, tt 27: floating
# VSS 2.856 V, tied 3.020 V; the row's worst case is the VDD-VSS and PS paths
# (2.29 V at ss 125 over the 9 points; ND tied: 2.55-2.59 V), so this does not
# move the row's verdict.
# ND is also traced with VSS floating (NDF, the zap modes' rails), and the
# row reports the worse of the two: everywhere in the full set; in the CI
# set at each 125 C point before layout and at ss 125 after layout.
set holddut [dict merge $zapdut [dict create \
    clamp_pad,ND [dut clamp_pad [list pad zref vdd zap vss zref {*}$padtaps] {Rsense zref 0 1m}]]]
dict set holddut clamp_pad,NDF [dict get $zapdut clamp_pad,ND]
# The load line of each holding path (benches/hold_ll.sp): a source behind
# ll_r ohm steps to ll_v0 V, holds to 5 us and ramps to ll_v1 V at ll_tend;
# maximum step ll_step.
#  - fast: 1 kohm from 22 V down to 0.3 V over 40 us, the current ramp's
#    time scale with a soft source: on the paths whose rails are tied or
#    light (VV, PS with 10 pF on VDD, ND) it meets the ramp within mV.
#  - stiff, for NDF: with VSS floating on 100 pF || 1 Mohm the holding
#    point depends on where the floating substrate sits, and a drive that
#    outruns its charge reads high (the holding voltage is a DC figure).
#    10 ohm from 3.7 V down to 0.3 V over 320 us: near the holding point
#    the clamp's voltage moves about 10 mV/us (the ramp moves it about
#    30 mV/us) and its current about 0.15 mA/us (the ramp: 0.5 mA/us).
#    3.7 V latches every NDF branch of the design and its variants at
#    125 C (their voltage at 20 mA: 2.6-3.6 V) with tens of mA, and 0.3 V
#    lies below every holding voltage (k = 0: about 1.0 V).  The 200 ns
#    step moves the source by 2 mV.  vntol 100 uV, as the current ramp's (benches/
#    hold.sp says why): at the SPICE default of 1 uV this line reached
#    10000 timepoints at 166 us of 325 us (ss 125 C, before layout), with
#    100 uV it ends at turn-off in 1393.  The fast line keeps 1 uV (at
#    100 uV clamp_pwr's trace at ss 125 C left its branch, benches/hold.sp).
#    Tried before layout, clamp_pad NDF at ff 125 C, substrate open: the
#    stiff line 1.9567 V, the current ramp 10x slower (400 us) 1.9567 V,
#    the 40 us ramp (5 us flat top) 1.9655 V.
set hold_lines {
    fast  {ll_r 1000 ll_v0 22 ll_v1 0.3 ll_tend 45u ll_step 20n ll_vntol 1e-6}
    stiff {ll_r 10 ll_v0 3.7 ll_v1 0.3 ll_tend 325u ll_step 200n ll_vntol 1e-4}
}
# The current ramp's flat top (benches/hold.sp): 20 mA until t_flat, then
# 40 us down to 0; t_flat per path from harness/holdtrace.tcl (hold_t0,
# which says why NDF's is longer).
proc hold_flat {m} {
    set tf [expr {round([hold_t0 hold [lindex [split $m ,] 1]]*1e6)}]
    dict create t_flat ${tf}u t_end [expr {$tf + 40}]u t_latch [expr {$tf - 1}]u t0 [expr {$tf*1e-6}]
}
proc hold_line {m} { dict get $::hold_lines [expr {$m eq "clamp_pad,NDF" ? "stiff" : "fast"}] }
set modes_pulse {clamp_pwr,VV clamp_pad,PS clamp_pad,NS clamp_pad,PD clamp_pad,ND clamp_pad,PSC100}
set modes_tlp {clamp_pwr,VV clamp_pad,PS clamp_pad,ND}

# Every bench sees each p+/n-well diode (string diodes and the PD pad
# diode) as what it physically is, with its vertical substrate pnp: see
# phys_netlist in harness/lib.tcl for the two measured reasons (hidden
# Darlington leakage; phantom uA currents through the kit diode's ~0 ohm
# internal node).  Cells, LVS and layout keep the kit diode.
# Post-layout view: the same benches on the R+C extraction of the clamps.
# cells_std: the netlists without a substrate network (the detector-only
# benches); cells_sub(<corner>): with each SCR's R_sub at that corner.
# the variants this set runs (the full set: every k but the design's)
set kvars [dict get $opt -variants]
if {$kvars eq "default"} {
    set kvars [expr {[dict get $opt -set] eq "full" && [dict get $opt -corner] eq "" ? [lmap kv {0 1 2 3} {expr {$kv == $k ? [continue] : $kv}}] : {}}]
}
foreach kv $kvars { if {$kv ni {0 1 2 3} || $kv == $k} { die "unknown variant '$kv' (the clamps' variants other than the design k = $k: [lmap x {0 1 2 3} {expr {$x == $k ? [continue] : $x}}])" } }
set subs_used [lsort -unique [concat {*}[lmap b {hold hold_ll pulse pwrup glitch hotplug leak tlp trigneed} {sub_corners $b}]]]
set subs_used [lsearch -all -inline -not -exact $subs_used -]
if {$view eq "pre"} {
    set cells_std [file join $::build bench cells_sub.spice]
    set txt [cells_netlist $P]
    foreach kv $kvars { foreach c {clamp_pad clamp_pwr} { append txt [variant_netlist $P $c $kv] } }
    spit $cells_std [phys_netlist $txt]
    foreach s $subs_used {
        if {[catch { sub_netlist $txt $substrate_taps_pre [sub_network pre $s] } net]} { die "substrate corner $s: $net" }
        set cells_sub($s) [file join $::build bench cells_sub_$s.spice]
        spit $cells_sub($s) "* the cells with each SCR's R_sub at substrate corner $s (spec/substrate.tcl; the hand analysis, build/substrate_hand.tsv)\n[phys_netlist $net]"
    }
} else {
    set cells_std [file join $::build bench_post cells_post.spice]
    set base [cells_netlist $P [lmap c $::cell_files {expr {$c in {clamp_pad clamp_pwr} ? [continue] : $c}}]]
    # the clamps and the variants this set runs (<clamp>_k<k>); a variant
    # the sign-off could not R+C-extract (its rc check failed, on the unmet
    # list) runs no post-layout bench, and says so here
    set rcs {clamp_pad clamp_pwr}
    foreach v [concat {*}[lmap kv $kvars {list clamp_pad_k$kv clamp_pwr_k$kv}]] {
        if {[file readable [file join $::build pex $v.spice]]} { lappend rcs $v; continue }
        lappend ::vmiss $v
        puts "bench: no R+C netlist build/pex/$v.spice (the sign-off's rc check of $v failed): its post-layout runs are not run"
    }
    set txt $base
    foreach c $rcs {
        set f [file join $::build pex $c.spice]
        if {![file readable $f]} { die "no R+C netlist $f: run 'make signoff' first" }
        append txt [slurp $f] \n
    }
    spit $cells_std [phys_netlist $txt]
    # each device corner on its own interconnect corner (spec/rc.tcl): the
    # extraction's R and C cards scaled by that corner's factors from the
    # kit's OpenRCX decks; the R_sub cards as they are
    if {[catch {rc_factors} rcf]} { die $rcf }
    set rcs_used [lsort -unique [lmap pt $points {rc_of [lindex $pt 0]}]]
    foreach s $subs_used {
        set sub {}
        foreach c $rcs {
            set f [file join $::build pex_sub ${c}_$s.spice]
            if {![file readable $f]} { die "no R+C netlist with the substrate network $f: run 'make substrate' first" }
            append sub [slurp $f] \n
        }
        foreach rc $rcs_used {
            lassign [list [dict get $rcf $rc r] [dict get $rcf $rc c]] fr fc
            set cells_sub($s,$rc) [file join $::build bench_post cells_post_${s}_$rc.spice]
            spit $cells_sub($s,$rc) "* the clamps' R+C extraction at interconnect corner $rc (spec/rc.tcl: R x [format %.6g $fr], C x [format %.6g $fc]), substrate corner $s\n[phys_netlist "$base\n[rc_scale $sub $fr $fc]"]"
        }
    }
}
# the cells a run includes: its substrate corner's, after layout also its
# device corner's interconnect corner
proc cells_for {s corner} {
    if {$::view eq "pre"} { return $::cells_sub($s) }
    return $::cells_sub($s,[rc_of $corner])
}
set cells_leak $cells_std
# The DUT lines above follow spec/ports.tcl; the netlists the decks include
# must define that very order (and the post view's R+C wrappers, which
# build/pex may hold from an older netlist), else each bench drives the
# wrong pins.  The layouts' own port order is held by tests/42_lvs.test:
# the benches reach a layout only through the wrappers, which map by name.
set bad [ports_check [expr {$view eq "pre" ? {netlist} : {netlist pex}}]]
if {[llength $bad]} { die "[lindex $bad 0][expr {[llength $bad] > 1 ? " (and [expr {[llength $bad]-1}] more)" : ""}]" }

# Timepoint count of each bench's transient: the bound of every run (see
# harness/lib.tcl).  Each is about four times the most timepoints a normal
# run of that bench took (n_tp in its ngspice.log; measured before and after
# layout: hold at most 2573 at the 20 ns maximum step (NDF, with its 30 us
# flat top: about 4000 before layout), the post-layout ND
# trace with VSS floating 2264 since its 100 uV vntol (16 000 before, see
# benches/hold.sp); hold_ll 2349; pulse 1158, pwrup 613, glitch 716,
# hotplug 3086, leak 264 (2511 before its 20 us maximum step), tlp 423
# before layout and 1892 after (clamp_pad ND at 10 mA, tt 27 C, substrate
# min: the level where the SCR is deciding to latch; in one process with
# the path's other levels the same run reached its old count of 2000 at
# 92 of 115 ns), mc_inv 1001 per run; trigneed 288 per transient of its
# bisection);
# numbers, not seconds, so a slower machine gives the
# same verdict.
set npts_max {
    hold    16000
    hold_ll 10000
    pulse    5000
    pwrup    3000
    glitch   3000
    hotplug 12000
    leak     2000
    tlp      8000
    mc_inv   4000
    trig     4000
    trigneed 4000
}

# the trigger-need bench (benches/trigneed.sp) as spec/spec.tcl sets it:
# 12 bisection steps between 0 and 4 mA, a resolution of 1 uA against
# needs of hundreds of uA
set trig_bisect $trig_need_bench
set runs {}
set meta [dict create]
proc add_run {key bench vals} {
    global runs meta P npts_max
    if {[llength [dict get $::opt -modes]] && [lindex [split $key ,] 2] ni [dict get $::opt -modes]} return
    if {$::vk ne ""} {
        # a variant: the clamp's runs only (no detector-only run, no
        # positive control: the design k's controls show the bench sees a
        # latch at the same point), its DUT lines on <clamp>_k<k>
        set parts [split $key ,]
        set c [lindex $parts 1]
        if {$c ni {clamp_pad clamp_pwr} || [lindex $parts 2] eq "CTL"} return
        if {"${c}_k$::vk" in $::vmiss} return
        set key [join [lreplace $parts 1 1 ${c}_k$::vk] ,]
        dict set vals dut [regsub -all -line "^(X\\S+ .*) $c\$" [dict get $vals dut] "\\1 ${c}_k$::vk"]
    }
    # one run per substrate corner of the bench: the mode in the key gets
    # the corner ('PS.min'), the cells the network of that corner
    set subs [sub_corners $bench]
    if {$subs ne "-"} {
        set parts [split $key ,]
        foreach s $subs {
            set v $vals
            if {[dict exists $v cells]} { dict set v cells [cells_for $s [dict get $v corner]] }
            add_run1 [join [lreplace $parts 2 2 "[lindex $parts 2].$s"] ,] $bench $v
        }
        return
    }
    add_run1 $key $bench $vals
}
proc add_run1 {key bench vals} {
    global runs meta P npts_max
    set base [expr {$::dry ne "" ? $::dry : [file join $::build [expr {$::view eq "pre" ? "bench" : "bench_post"}]]}]
    set dir [file join $base [string map {, _ " " _} $key]]
    set v [dict merge $P $vals]
    dict set v modellib [model_lib]
    dict set v wave [file join $dir wave.txt]
    dict set v npts [dict get $npts_max $bench]
    set deck [render [slurp [file join $::etrix_root benches $bench.sp]] $v "benches/$bench.sp"]
    # the extracted clamps are 8000-20000 R: KLU solves them 3x faster than
    # ngspice's default sparse solver (same figures to 4 digits, measured)
    if {$::view eq "post"} { regsub -line {^\.option } $deck {.option klu } deck }
    # pulse on the extraction at reltol 1e-3 (the SPICE default): at 1e-4 the
    # PD and NS runs (substrate floating at 100 pF, wells forward-biased)
    # took 18 Newton iterations per step once settled, 5 min for 212 ns, and
    # took over 240 s on a loaded 2-core machine; at 1e-3, 6x fewer
    # iterations.  On the pre-layout short set 1e-3 moves the peak by <= 15
    # mV (ND ss -40, lower) and settling by <= 0.15 ns: the pre-layout view
    # keeps 1e-4, the post-layout figures carry that small difference.
    # (The deck's vntol of 100 uV matters most here: on the extraction the
    # NS run took 31 Newton iterations per step chasing 1 uV and sat out
    # 480 s at tt 27; with 100 uV it took 3, and the peak moved by 0.26 mV.)
    if {$::view eq "post" && $bench eq "pulse"} { regsub -line {reltol=1e-4} $deck {reltol=1e-3} deck }
    # the kit well cards of the extraction with their sidewall knee moved
    # past ngspice's charge step (deck_well_fcs in harness/lib.tcl)
    if {[catch {deck_well_fcs $deck} d]} { die "$key: $d" }
    set deck $d
    lappend runs [list $key $dir $deck]
    dict set meta $key [dict create bench $bench dir $dir vals $vals]
}
set only_all [dict get $opt -only]
# a job: corner, temperature, variant ("" = the design k), the benches it
# is limited to ("" = every bench asked for) and its substrate corners
# ("" = the set's, spec/substrate.tcl)
set jobs [lmap pt $points {list {*}$pt "" "" ""}]
# Two points of the design k that the CI set runs for one bench only,
# before layout, because the 9-point record puts a row's worst value there
# and the CI set must run each row's worst point (tests/30_bench.test):
# - the holding trace at tt 125 C: the lowest pre-layout hold_v125 (ND with
#   VSS floating, 2.016 V at substrate open; 2.27 V at ss 125);
# - the pulse at ss -40 C with the substrate network at min as well as
#   open: the highest pre-layout clamp_pwr pulse (2.347 V at min, 2.212 V
#   at open; the shunt of R_sub min takes the most trigger current where
#   the NPN's Vbe is highest).
# Not after layout: there each row's worst is at a point the set already
# runs (hold_v125: ff 125, NDF, 2.035 V, traced at ss 125 only, since one
# post-layout NDF trace at 125 C takes 5 to 35 min).
# Each: corner, temperature, bench, substrate corners ("" = the set's);
# tests/30_bench.test reads this line.
set ci_extra {{tt 125 hold ""} {ss -40 pulse min}}
if {[dict get $opt -set] eq "short" && $view eq "pre" && [dict get $opt -corner] eq "" && [dict get $opt -temp] eq ""} {
    foreach x $ci_extra { lassign $x c t b s ; lappend jobs [list $c $t "" $b $s] }
}
# (at the CI set's points, or the one point of -corner/-temp)
foreach kv $kvars { foreach pt [expr {[dict get $opt -corner] eq "" ? $short_points : $points}] { lappend jobs [list {*}$pt $kv "" ""] } }
foreach job $jobs {
    lassign $job corner temp ::vk jonly ::sub_job
    set only [expr {$jonly eq "" ? $only_all : [lmap b $only_all {expr {$b in $jonly ? $b : [continue]}}]}]
    set base [dict create corner $corner temp $temp cells $cells_std vstop 8]
    if {"hold" in $only} {
        set hm $modes_hold
        # ND with VSS floating: every point of the full set; in the CI set
        # at every 125 C point before layout (a trace of seconds there), at
        # ss 125 only after layout (minutes per trace)
        if {[full] || "$corner $temp" eq "ss 125" || ($view eq "pre" && $temp == 125)} { lappend hm clamp_pad,NDF }
        foreach m $hm { add_run hold,$m,$corner,$temp hold [dict merge $base [hold_flat $m] [dict create dut [dict get $holddut $m]]] }
        # second method, the load line: everywhere in the full set, at the
        # holding row's worst point (ss 125) in the CI set, and on NDF
        # wherever its current ramp runs
        foreach m $hm {
            if {[full] || "$corner $temp" eq "ss 125" || $m eq "clamp_pad,NDF"} {
                add_run hold_ll,$m,$corner,$temp hold_ll [dict merge $base [hold_line $m] [dict create dut [dict get $holddut $m]]]
            }
        }
    }
    if {"pulse" in $only} {
        foreach m $modes_pulse { add_run pulse,$m,$corner,$temp pulse [dict merge $base [dict create dut [dict get $zapdut $m]]] }
    }
    if {"pwrup" in $only} {
        add_run pwrup,clamp_pwr,VV,$corner,$temp pwrup [dict merge $base [dict create dut [dut clamp_pwr {vdd vdd vss dvss ptrig trp cat cat} {Vam_vss dvss 0 0}]]]
        add_run pwrup,clamp_pad,PADVDD,$corner,$temp pwrup [dict merge $base [dict create dut [dut clamp_pad [list pad vdd vdd vdd vss dvss {*}$::padtaps] {Vam_vss dvss 0 0}]]]
    }
    if {"glitch" in $only} {
        foreach vs [list $vdd $vmax] {
            add_run glitch,clamp_pwr,Gp,$corner,$temp,$vs glitch [dict merge $base [dict create vsup $vs gnode trp gref cat gstep $::glitch_v imeas "-i(vdd)" \
                dut [dut clamp_pwr {vdd vdd vss 0 ptrig trp cat cat} {Vpad padx 0 0}]]]
            add_run glitch,clamp_pad,Gp,$corner,$temp,$vs glitch [dict merge $base [dict create vsup $vs gnode trp gref catp gstep $::glitch_v imeas "-i(vpad)" \
                dut "Vpad pad 0 pwl(0 0 1m {vsup_v})\n[dut clamp_pad [list pad pad vdd vdd vss 0 {*}$::padtaps]]"]]
            add_run glitch,clamp_pad,Gn,$corner,$temp,$vs glitch [dict merge $base [dict create vsup $vs gnode trn gref vdd gstep [expr {-$::glitch_v}] imeas "i(vpad)" \
                dut "Vpad pad 0 0\n[dut clamp_pad [list pad pad vdd vdd vss 0 {*}$::padtaps]]"]]
        }
        # positive control beside the no-latch verdicts: the same bench with
        # the supply above the holding voltage and a larger glitch must latch
        # (a bench that cannot see a latch fails its rows)
        add_run glitch,clamp_pwr,CTL,$corner,$temp,$::vctl glitch [dict merge $base [dict create vsup $::vctl gnode trp gref cat gstep $::gctl imeas "-i(vdd)" \
            dut [dut clamp_pwr {vdd vdd vss 0 ptrig trp cat cat} {Vpad padx 0 0}]]]
    }
    if {"trig" in $only} {
        # det_rc_hi sources into a p-trigger held at 0 V (TRIG); det_rc_lo
        # sinks from an n-trigger held at its top (TRIGN)
        add_run trig,det_rc,TRIG,$corner,$temp trig [dict merge $base [dict create vtrig 0 isign 1 dut [inst_line Xdet det_rc_hi {top top bot 0 foot 0 trig trig vss 0}]]]
        add_run trig,det_rc,TRIGN,$corner,$temp trig [dict merge $base [dict create vtrig 2 isign -1 dut [inst_line Xdet det_rc_lo {top top bot 0 foot 0 trig trig vss 0}]]]
    }
    if {"trigneed" in $only} {
        # the bare SCR of each path, its trigger current by bisection
        # (benches/trigneed.sp): scr_p (VV), scr_pv with its n-well on an
        # unpowered VDD (PS: 10 pF and 1 Mohm, as the PS zap), scr_n (ND)
        set tn [dict merge $base $::trig_bisect]
        add_run trigneed,det_rc,VV,$corner,$temp trigneed [dict merge $tn [dict create isign 1 dut [inst_line Xs scr_p {an an cat 0 ptrig trg nw nwx vss 0}]]]
        add_run trigneed,det_rc,PS,$corner,$temp trigneed [dict merge $tn [dict create isign 1 dut [join [list [inst_line Xs scr_pv {an an cat 0 ptrig trg nw nwf vss 0}] {Rfl nwf 0 1Meg} {Cfl nwf 0 10p}] \n]]]
        add_run trigneed,det_rc,ND,$corner,$temp trigneed [dict merge $tn [dict create isign -1 dut [inst_line Xs scr_n {an an cat 0 ntrig trg pw pwx vss 0}]]]
    }
    if {"hotplug" in $only} {
        # supply switched on in 10 ns at 1.98 V: clamp_pwr; clamp_pad with the
        # pad driven with the rail (PS path) and held at ground (ND path)
        set hb [dict merge $base [dict create vsup $vmax rsrc 10]]
        add_run hotplug,clamp_pwr,HV,$corner,$temp,$vmax hotplug [dict merge $hb [dict create dut [dut clamp_pwr {vdd vdd vss 0 ptrig trp cat cat}]]]
        add_run hotplug,clamp_pad,HP,$corner,$temp,$vmax hotplug [dict merge $hb [dict create dut [dut clamp_pad [list pad vdd vdd vdd vss 0 {*}$::padtaps]]]]
        add_run hotplug,clamp_pad,HN,$corner,$temp,$vmax hotplug [dict merge $hb [dict create dut [dut clamp_pad [list pad 0 vdd vdd vss 0 {*}$::padtaps]]]]
        # positive control: plugged at a supply above the holding voltage,
        # the clamp must stay latched once the bypass lets go
        add_run hotplug,clamp_pwr,CTL,$corner,$temp,$::vctl hotplug [dict merge $hb [dict create vsup $::vctl dut [dut clamp_pwr {vdd vdd vss 0 ptrig trp cat cat}]]]
    }
    if {"leak" in $only} {
        foreach vs [list $vdd $vmax] {
            set lb [dict merge $base [dict create cells $cells_leak vsup $vs]]
            # .nodeset: the leakage bench's second method is the DC operating
            # point, where the SCR's trigger node and cathode (ptrig, cat_p)
            # have no DC path but reverse-biased junctions and resistor
            # bodies.  After the SCR redraw the post-layout op at ff 125 C
            # converged from the default guess to a spurious point (cat at
            # +12.4 V, ptrig at -16.6 V, 7.9 uA from the supply; the
            # res_xhigh_po body model turns negative that far out) while
            # the 5 ms ramp and hold gave 0.67 nA.  Newton started from 0 V
            # on those nodes (the unpowered chip; the guess is released
            # after the first iterations) finds the physical point: 0.6704 nA
            # against the ramp's 0.6708 nA.  The transient starts from its
            # own t = 0 point, where every source is 0 V.
            add_run leak,clamp_pwr,DC,$corner,$temp,$vs leak [dict merge $lb [dict create dut [join [list [inst_line Xdl clamp_pwr {vdd vddl vss 0 ptrig trl cat catl}] [inst_line Xdh clamp_pwr {vdd vddh vss 0 ptrig trh cat cath}] {.nodeset v(trl)=0 v(catl)=0 v(trh)=0 v(cath)=0}] \n]]]
            add_run leak,clamp_pad,DC,$corner,$temp,$vs leak [dict merge $lb [dict create dut [join [list [inst_line Xdl clamp_pad {pad padl vdd vddl vss 0 ptrig tpl ntrig tnl cat_p cpl cat_n cnl}] [inst_line Xdh clamp_pad {pad padh vdd vddh vss 0 ptrig tph ntrig tnh cat_p cph cat_n cnh}] {.nodeset v(tpl)=0 v(cpl)=0 v(tph)=0 v(cph)=0}] \n]]]
        }
    }
}
set ::vk ""
set ::sub_job ""
set only $only_all
if {"mc" in $only} {
    add_run mc,det_rc,MC,tt_mm,27 mc_inv [dict create corner tt_mm temp 27 nmc $nmc seed 1]
}
if {"tlp" in $only} {
    set tlp_levels {1m 2m 5m 10m 15m 20m 30m 40m 50m}
    foreach m $modes_tlp {
        foreach l $tlp_levels {
            add_run tlp,$m,tt,27,$l tlp [dict create corner tt temp 27 cells $cells_std dut [dict get $zapdut $m] level $l]
        }
    }
}
if {$dry ne ""} {
    file delete -force $dry
    foreach r $runs { lassign $r key dir deck; spit [file join $dir deck.sp] $deck }
    # and the deck of each shared ngspice process, in its first run's
    # folder, as ngspice_many would start it (proc.sp; a run alone runs its
    # deck.sp)
    set groups [ng_groups $runs]
    foreach g $groups { if {[llength $g] > 1} { spit [file join [lindex $g 0 1] proc.sp] [group_deck $g] } }
    puts "bench: [llength $runs] decks rendered into $dry (not run), [llength $groups] ngspice processes"
    exit 0
}
# Inputs are valid from here on: the old results (and the report built on
# them) no longer describe this tree; remove them so that a run that dies
# leaves no stale PASS behind.
file delete [dict get $opt -out] [file join $::build report.md]
# the sources these figures are measured on (harness/record.tcl records
# only figures of the sources in the tree)
spit [dict get $opt -out].sources "[sources_fingerprint]\n"
puts "bench: [llength $runs] ngspice runs ([dict get $opt -set] set, [njobs] at a time)"
set res [ngspice_many $runs]

# ---- measure and compare -------------------------------------------------------
set rows {}
# status of a figure from spec/ when it is a spec row, INFO otherwise
proc row_status {block fig value} {
    global spec
    if {![dict exists $spec $fig]} { return INFO }
    set st [spec_verdict [dict get $spec $fig] $value]
    # a study row of a variant below the design k: its figure, no verdict
    # (spec/spec.tcl study_rows); a figure that was not measured stays a
    # FAIL
    if {[regexp {_k([0-3])$} $block -> kb] && $kb < $::k && $fig in $::study_rows && [string is double -strict $value]} { set st STUDY }
    return $st
}
proc row {block fig corner temp vsup value unit mode {why ""}} {
    # the substrate corner of the run being read is ::cur_sub
    global spec rows
    set lim "-"; set st INFO
    if {[dict exists $spec $fig]} {
        set lim [dict get $spec $fig limit]
        set st [row_status $block $fig $value]
        if {![string is double -strict $value]} { set value "-"
        } elseif {$value < 0 && [dict get $spec $fig op] eq "<"} { set why "sense: negative value for a magnitude (the row is an absolute value)[expr {$why ne "" ? "; $why" : ""}]" }
    } elseif {$value eq ""} { set st FAIL; set value "-" }
    lappend rows [list $block $fig $corner $temp $vsup $value $unit $lim $st $mode $why $::cur_sub]
}
proc wave {f} {
    if {![file readable $f]} { return -code error "no waveform written" }
    set d {}
    foreach line [split [slurp $f] \n] {
        if {[llength $line] >= 2} { lappend d $line }
    }
    return $d
}
set tlp_pts [dict create]
dict for {key m} $meta {
    set r [dict get $res $key]
    set parts [split $key ,]
    set bench [lindex $parts 0]; set block [lindex $parts 1]
    lassign [split [lindex $parts 2] .] mode ::cur_sub
    if {$::cur_sub eq ""} { set ::cur_sub - }
    set corner [lindex $parts 3]; set temp [lindex $parts 4]
    set vsup [expr {[llength $parts] > 5 ? [lindex $parts 5] : $vdd}]
    set fail [expr {[dict get $r ok] ? "" : [dict get $r why]}]
    switch $bench {
        hold {
            set fig [expr {$temp == 125 ? "hold_v125" : "hold_v"}]
            if {[catch {
                set vl [need_val $r vlatch]
                if {$vl > 8.0} { error "did not latch (V = [format %.3g $vl] V at 20 mA, [dict get $m vals t_latch]s; an unlatched path has no avalanche in these models and runs above 8 V)" }
                hold_trace [wave [file join [dict get $m dir] wave.txt]] [dict get $m vals t0]
            } v]} { row $block $fig $corner $temp - "" V $mode $v; continue }
            row $block $fig $corner $temp - [lindex $v 0] V $mode
            row $block hold_i $corner $temp - [lindex $v 1] A $mode
        }
        trig {
            if {[catch { need_val $r itrig_pk } v]} { row det_rc trig_i $corner $temp - "" A $mode $v; continue }
            # sense: det_rc_hi sources current into its trigger node,
            # det_rc_lo sinks it (the deck's isign makes both positive)
            if {$v <= 0} { row det_rc trig_i $corner $temp - "" A $mode [format "sense: %.3g A: the detector drives its trigger node the wrong way on a rising edge" $v]; continue }
            row det_rc trig_i $corner $temp - $v A $mode [expr {$mode eq "TRIGN" ? "peak current det_rc_lo sinks from the trigger node (held at top) on a 2 V, 10 ns edge of top" : "peak current into the trigger node (held at 0 V) on a 2 V, 10 ns edge of top"}]
        }
        trigneed {
            if {[catch {
                set vals [dict get $r vals]
                if {![dict get $r ok]} { error "[dict get $r why] (see [dict get $r log])" }
                set nb [dict get $m vals nbis]
                # every transient of the bisection ran to its end
                foreach n [concat bist_0start [lmap i [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19} 0 [expr {$nb-1}]] {string cat bist_ $i}]] {
                    if {![dict exists $vals $n]} { error "no $n: the bisection did not run all its steps (see [dict get $r log])" }
                    if {[dict get $vals $n] < [dict get $::trig_bisect tjudge]*(1-1e-9)} { error "$n: a transient ended at [dict get $vals $n] s of [dict get $::trig_bisect tjudge] s" }
                }
                set i0 [need_val $r ilatch0]
                set in [need_val $r ineed]
                set ihi [dict get $m vals ihi]
                if {$i0 > [dict get $::trig_bisect ilatch]} {
                    list 0.0 [format "latches on the anode ramp with no trigger current (%.3g A at %.3g s)" $i0 [dict get $::trig_bisect tjudge]]
                } elseif {$in >= $ihi} {
                    error [format "no latch with any trigger current up to %.3g A" $ihi]
                } else {
                    list $in [format "least trigger current that latched (bisection, %d steps: between %.4g and %.4g A)" $nb [need_val $r ilow] $in]
                }
            } v]} { row det_rc trig_need $corner $temp - "" A $mode $v; continue }
            row det_rc trig_need $corner $temp - [lindex $v 0] A $mode [lindex $v 1]
        }
        hold_ll {
            if {[catch {
                set vl [need_val $r vlatch]
                if {$vl > 8.0} { error "did not latch (V = [format %.3g $vl] V at 4 us)" }
                hold_trace_ll [wave [file join [dict get $m dir] wave.txt]]
            } v]} { row $block xchk_hold_ll $corner $temp - "" V $mode "load line: $v"; continue }
            set lr [dict get $m vals ll_r]
            dict set ::ll_ih [list $block $corner $temp $mode $::cur_sub] [lindex $v 1]
            row $block xchk_hold_ll $corner $temp - [lindex $v 0] V $mode [format "Vh by the load line (%g ohm from %g V over %s); Ih there %.4g A" $lr [dict get $m vals ll_v0] [dict get $m vals ll_tend] [lindex $v 1]]
        }
        pulse {
            if {[catch {
                set vfin [need_val $r vfin]; set vpk [need_val $r vpk]; set iref [need_val $r iref]
                set w [wave [file join [dict get $m dir] wave.txt]]
                # sense: a positive current into the zapped terminal drives
                # it above its reference; the same current leaves the
                # reference pin (the unpowered rail's 1 Mohm and its
                # capacitor take microamps, and a floating VSS charging
                # through R_sub about 1 %: agree_to pulse_iref)
                if {$vfin <= 0} { error [format "sense: V(zap) = %.3g V at the end of a positive 20 mA pulse (reversed source or pins)" $vfin] }
                if {![agree_to pulse_iref $iref $::ipulse]} { error [format "sense: %.4g A leaves the reference pin, the pulse injects %.4g A (reversed source, or current lost elsewhere)" $iref $::ipulse] }
                # second method: peak |V| over the whole pulse from the
                # written waveform, beside ngspice's meas (the same points:
                # they agree to rounding; a window that misses the peak or
                # min taken for max does not)
                set wpk 0; set ts 0
                foreach s $w { lassign $s t v
                    if {$t > 210e-9} break
                    if {abs($v) > $wpk} { set wpk [expr {abs($v)}] }
                    if {$t <= 209e-9 && abs($v - $vfin) > 0.1*abs($vfin)} { set ts $t } }
                if {![agree_to pulse_peak $vpk $wpk]} { error [format "peak |V|: meas gives %.4g V, the waveform %.4g V: the measurement does not see the pulse" $vpk $wpk] }
                # settling by ngspice's interpolated last crossing of the
                # band: at most one time step (0.2 ns) after the last
                # written sample outside it (0 to 0.3 ns later: within
                # 0.15 ns of 0.15 ns later)
                set tset [need_val $r tset]
                if {![agree_to settle $tset [expr {$ts + 0.15e-9}]]} { error [format "settling: the waveform's last sample outside +-10 %% is at %.4g s, ngspice's last crossing at %.4g s" $ts $tset] }
                list $vpk $ts $wpk $iref $tset
            } v]} { set v [list "" "" $v] }
            set sfx ""
            row $block pad_v_pulse$sfx $corner $temp - [lindex $v 0] V $mode [expr {[llength $v] == 3 ? [lindex $v 2] : ""}]
            row $block settle$sfx $corner $temp - [lindex $v 1] s $mode [expr {[llength $v] == 3 ? [lindex $v 2] : ""}]
            if {[llength $v] == 5} {
                row $block xchk_pulse_peak $corner $temp - [lindex $v 2] V $mode [format "peak |V| from the waveform; meas %.6g V" [lindex $v 0]]
                row $block xchk_pulse_iref $corner $temp - [lindex $v 3] A $mode "current out of the reference pin at 209 ns (injected 20 mA)"
                row $block xchk_settle $corner $temp - [lindex $v 4] s $mode "ngspice's last crossing into the +-10 % band"
            }
        }
        pwrup {
            if {[catch {
                set ipk [need_val $r ipk]; set imn [need_val $r imn]; set ivss [need_val $r ipk_vss]
                # the unpowered clamp (VDD = 0 V at t = 0) draws only the
                # charging current of its capacitance on the 1.8 V/ms ramp
                # (1-3 nA measured; 100 pF would be 0.18 uA): more than
                # 1 uA there is a non-physical starting point
                set i0 [need_val $r i0]
                if {abs($i0) > 1e-6} { error [format "non-physical start: the unpowered clamp draws %.3g A at t = 0 (VDD = 0 V)" $i0] }
                # sense: the ramping supply charges the clamp; it may take
                # back the charge of a few junctions once the ramp stops
                # (-17 pA seen), never a current of the order of the limit
                if {$imn < -1e-9} { error [format "sense: the supply receives %.3g A during power-up (non-physical for a passive clamp: swapped pins or source)" $imn] }
                # second method: the peak out of the cell's vss pin equals
                # the peak the supply delivers (within 1 % or 10 pA)
                if {![agree_to pwrup_ivss $ivss $ipk]} { error [format "peak from the supply %.4g A, out of the vss pin %.4g A: the measurement is not the cell's current" $ipk $ivss] }
                list [expr {max(abs($ipk), abs($imn))}] $ivss
            } v]} { row $block pwrup_i $corner $temp $vdd "" A $mode $v; continue }
            row $block pwrup_i $corner $temp $vdd [lindex $v 0] A $mode
            row $block xchk_pwrup_ivss $corner $temp $vdd [lindex $v 1] A $mode "peak current out of the cell's vss pin (ammeter) over the whole ramp"
        }
        glitch {
            set fig [expr {$mode eq "CTL" ? "xchk_glitch_control" : "glitch_latch"}]
            if {[catch { need_val $r iend } v]} { row $block $fig $corner $temp $vsup "" latched $mode $v; continue }
            set latched [expr {abs($v) > 1e-6 ? 1 : 0}]
            row $block $fig $corner $temp $vsup $latched latched $mode "I(500 ns after the glitch) = [format %.3g $v] A"
        }
        hotplug {
            if {[catch { list [need_val $r iend] [need_val $r ipk] [need_val $r vmin] } v]} { row $block hotplug_latch $corner $temp $vsup "" latched $mode $v; continue }
            lassign $v iend ipk vmin
            # a passive clamp cannot drive current back into the supply:
            # a negative current beyond leakage is a solver artefact, and a
            # FAIL with that reason, never a latch count
            set fig [expr {$mode eq "CTL" ? "xchk_hotplug_control" : "hotplug_latch"}]
            if {$iend < -1e-6} { row $block $fig $corner $temp $vsup "" latched $mode [format "non-physical solution: %.3g A flows back into the supply at 20 us (see %s)" $iend [dict get $r log]]; continue }
            row $block $fig $corner $temp $vsup [expr {abs($iend) > 1e-6 ? 1 : 0}] latched $mode [format "I(20 us) = %.3g A; peak %.3g A, VDD down to %.3f V while the clamp conducted" $iend $ipk $vmin]
        }
        leak {
            if {[catch {
                # second method: the DC operating point at the same bias,
                # every pin, beside the ramp-and-hold (within 5 % or 2 pA).
                # Compared at 125 C only: there the junction currents settle
                # the floating SCR cathodes within the hold and the DC
                # solution is unique.  At 27 C and below the hold is still
                # an upper bound (tt 27: 35.8 pA held, 10.3 pA at DC) and the
                # DC problem has spurious solutions (ss -40: 50 nA); those
                # are reported beside, not compared.
                set dmax 0; set dnote ""
                foreach n {ipad_lo ipad_hi isup_lo isup_hi} {
                    set a [need_val $r $n]; set b [need_val $r op_$n]
                    if {$temp >= 125 && ![agree_to leak_op $b $a]} { error [format "%s: %.4g A after the ramp and hold, %.4g A at the DC operating point" $n $a $b] }
                    if {abs($a - $b) > $dmax} { set dmax [expr {abs($a - $b)}]; set dnote [format "%s %.4g A held, %.4g A at DC" $n $a $b] }
                }
                if {[string match clamp_pad* $block]} { expr {max(abs([need_val $r ipad_lo]), abs([need_val $r ipad_hi]))} } else { expr {abs([need_val $r isup_hi])} }
            } v]} { set why $v; set v "" } else { set why "" }
            if {$vsup == $vmax} { set fig [expr {$temp == 125 ? "leak_198" : "leak_198_info"}] } else {
                set fig [expr {$temp == 125 ? "leak_125" : ($temp == 27 ? "leak_27" : "leak")}] }
            row $block $fig $corner $temp $vsup $v A $mode $why
            if {$why eq ""} { row $block xchk_leak_op $corner $temp $vsup $dmax A $mode "largest |I(ramp and hold) - I(DC op)| over the four pins ($dnote)[expr {$temp >= 125 ? "" : "; not compared below 125 C"}]" }
            # the row's own figure at the DC operating point (the hand
            # analysis's 27 C pair, harness/xcheck.tcl)
            if {$why eq "" && $fig eq "leak_27"} {
                set dc [expr {[string match clamp_pad* $block] ? max(abs([need_val $r op_ipad_lo]), abs([need_val $r op_ipad_hi])) : abs([need_val $r op_isup_hi])}]
                row $block xchk_leak_27_dc $corner $temp $vsup $dc A $mode "the leak_27 figure at the DC operating point (held 5 ms: [format %.4g $v] A)"
            }
        }
        mc {
            set vms {}
            set vals [dict get $r vals]
            foreach {n val} $vals { if {[string match vm_* $n]} { lappend vms $val } }
            if {![dict get $r ok] || [llength $vms] < $nmc} {
                row det_rc inv_margin $corner $temp $vdd "" V MC "only [llength $vms] of $nmc MC runs measured [dict get $r why]"; continue }
            # second method: the same draw's VM from the transient ramp, to
            # 1 mV (the ramp's lag is ~uV; solver tolerance)
            set dmax 0; set bad ""
            for {set i 0} {$i < $nmc} {incr i} {
                if {![dict exists $vals vm_$i] || ![dict exists $vals vmt_$i]} { set bad "run $i: no transient VM"; break }
                set dv [expr {abs([dict get $vals vm_$i] - [dict get $vals vmt_$i])}]
                if {$dv > $dmax} { set dmax $dv }
                if {![agree_to mc_vm [dict get $vals vmt_$i] [dict get $vals vm_$i]]} { set bad [format "run %d: VM %.4f V by the DC sweep, %.4f V by the transient ramp" $i [dict get $vals vm_$i] [dict get $vals vmt_$i]]; break }
            }
            if {$bad ne ""} { row det_rc inv_margin $corner $temp $vdd "" V MC "the two methods disagree: $bad"; continue }
            row det_rc xchk_mc_vm $corner $temp $vdd $dmax V MC "largest |VM(DC sweep) - VM(transient ramp)| over the $nmc runs, same draws"
            set mean [expr {[tcl::mathop::+ {*}$vms]/double([llength $vms])}]
            set sd 0; foreach x $vms { set sd [expr {$sd + ($x-$mean)**2}] }
            set sd [expr {sqrt($sd/([llength $vms]-1))}]
            set mn [tcl::mathfunc::min {*}$vms]; set mx [tcl::mathfunc::max {*}$vms]
            # the rc node lags a 1.8 V / 1 ms ramp by (dV/dt)*tau (tau at -40 C,
            # res_xhigh_po tc applied by hand as in analysis/hand.tcl)
            set lag [expr {1800.0 * [dict get $P tau_det] * (1 + 2.47e-3*65)}]
            foreach {f val} [list vm_mean $mean vm_sigma $sd vm_min $mn vm_max $mx] { row det_rc $f tt_mm 27 $vdd $val V MC }
            row det_rc inv_margin tt_mm 27 $vdd [expr {$vdd - $mx - $lag}] V MC "VDD - max VM - RC lag ([format %.2g $lag] V)"
        }
        tlp {
            # one row per pulse level; the curve and its figures are formed
            # after the loop, from every level of the block and mode
            set lvl [lindex $parts 5]
            if {[catch { list [need_val $r vqs] [need_val $r vpk] } v]} {
                row $block tlp_point $corner $temp - "" V $mode "$lvl: $v"; continue
            }
            dict lappend tlp_pts "$block $mode $::cur_sub" [list [expr {[string map {m e-3} $lvl]}] {*}$v]
        }
    }
    if {$fail ne "" && $bench ni {hold hold_ll pulse pwrup glitch leak mc tlp trig trigneed}} { row $block run $corner $temp - "" - $mode $fail }
}
# The trigger margin (spec row trig_margin): per path and point, what the
# detector delivers (trig_i: det_rc_hi for VV and PS, det_rc_lo for ND)
# over what the bare SCR needs (trig_need, at the worst substrate corner).
# An SCR that latches with no trigger current needs none: its margin is
# shown against the bisection's resolution (the smallest current it could
# have found), a lower bound.
foreach n [lsearch -all -inline -index 1 $rows trig_need] {
    lassign $n - - c t - need - - - mode - sub
    set ::cur_sub $sub
    set dm [expr {$mode eq "ND" ? "TRIGN" : "TRIG"}]
    set d [lsearch -inline -all -index 1 $rows trig_i]
    set d [lmap x $d {expr {[lindex $x 2] eq $c && [lindex $x 3] eq $t && [lindex $x 9] eq $dm ? $x : [continue]}}]
    if {[llength $d] != 1 || ![string is double -strict [lindex $d 0 5]]} { row det_rc trig_margin $c $t - "" x $mode "no delivered trigger current ($dm) at $c $t C"; continue }
    if {![string is double -strict $need]} { row det_rc trig_margin $c $t - "" x $mode "no trigger need: [lindex $n 10]"; continue }
    set dv [lindex $d 0 5]
    if {$need == 0} {
        set res [expr {[dict get $trig_bisect ihi]/2.0**[dict get $trig_bisect nbis]}]
        row det_rc trig_margin $c $t - [expr {$dv/$res}] x $mode [format "delivered %.4g A ($dm); the SCR latches on the anode ramp without trigger current: margin against the bisection's resolution %.3g A (a lower bound)" $dv $res]
    } else {
        row det_rc trig_margin $c $t - [expr {$dv/$need}] x $mode [format "delivered %.4g A ($dm) / needed %.4g A" $dv $need]
    }
}
# Holding voltage by two methods (harness/holdtrace.tcl, hold_judge): where
# the load line ran beside the current ramp, the row is judged on the lower
# of the two, its note stating both and their agreement; a disagreement
# past hold_ll (3 %) that physics does not explain is a FAIL that says so.
# The row's hold_i is the current of the figure taken.
foreach x [lsearch -all -inline -index 1 $rows xchk_hold_ll] {
    lassign $x b - c t - vll - - - mode - sub
    set i 0
    foreach r $rows {
        if {[lindex $r 0] eq $b && [lindex $r 1] in {hold_v125 hold_v} && [lindex $r 2] eq $c && [lindex $r 3] eq $t && [lindex $r 9] eq $mode && [lindex $r 11] eq $sub} {
            set vr [lindex $r 5]
            if {![string is double -strict $vll]} {
                lset rows $i 8 FAIL; lset rows $i 10 "second method failed: [lindex $x 10]"
            } elseif {[string is double -strict $vr]} {
                set j [lsearch -exact [lmap y $rows {list [lindex $y 0] [lindex $y 1] [lindex $y 2] [lindex $y 3] [lindex $y 9] [lindex $y 11]}] [list $b hold_i $c $t $mode $sub]]
                if {$j < 0} { lset rows $i 8 FAIL; lset rows $i 10 "no hold_i row beside the holding figure"; incr i; continue }
                if {[catch {hold_judge $mode $vr [lindex $rows $j 5] $vll [dict get $::ll_ih [list $b $c $t $mode $sub]]} jv]} {
                    lset rows $i 8 FAIL; lset rows $i 10 $jv
                } else {
                    lassign $jv v ih note
                    lset rows $i 5 $v; lset rows $i 8 [row_status $b [lindex $r 1] $v]; lset rows $i 10 $note
                    lset rows $j 5 $ih
                }
            }
        }
        incr i
    }
}
# Positive controls: where the control did not latch, every no-latch verdict
# of that bench at that point is a FAIL (the bench cannot see a latch).
foreach {bench fig ctl} {glitch glitch_latch xchk_glitch_control hotplug hotplug_latch xchk_hotplug_control} {
    foreach c [lsearch -all -inline -index 1 $rows $ctl] {
        if {[lindex $c 5] eq "1"} continue
        set why "positive control ($ctl at [lindex $c 4] V, [lindex $c 2] [lindex $c 3] C, substrate [lindex $c 11]) did not latch ([lindex $c 10]): the bench cannot see a latch"
        set rows [lmap r $rows {expr {[lindex $r 1] eq $fig && [lindex $r 2] eq [lindex $c 2] && [lindex $r 3] eq [lindex $c 3] && [lindex $r 11] eq [lindex $c 11] ? [lreplace [lreplace $r 10 10 $why] 8 8 FAIL] : $r}}]
    }
}
# TLP curves: quasi-static voltage per level, Vt1 = peak of the first
# (1 mA) pulse, Vh = lowest quasi-static voltage, Ron = slope of the top two
dict for {bm pts} $tlp_pts {
    lassign $bm block mode ::cur_sub
    set pts [lsort -real -index 0 $pts]
    # before layout build/tlp_*.tsv, after layout build/bench_post/tlp_*.tsv
    set f [open [file join $::build {*}[expr {$view eq "pre" ? {} : "bench_post"}] tlp_${block}_${mode}[expr {$::cur_sub eq "-" ? "" : "_$::cur_sub"}].tsv] w]
    puts $f "I_A\tV_qs_V\tV_peak_V"
    foreach p $pts { puts $f [join $p \t] }
    close $f
    if {[llength $pts] < 2} { row $block tlp_vh tt 27 - "" V $mode "only [llength $pts] TLP levels measured"; continue }
    lassign [lindex $pts 0] - - vt1
    set vh [tcl::mathfunc::min {*}[lmap p $pts {lindex $p 1}]]
    lassign [lindex $pts end-1] i1 v1; lassign [lindex $pts end] i2 v2
    row $block tlp_vt1 tt 27 - $vt1 V $mode "peak of the first ([lindex $pts 0 0] A) pulse"
    row $block tlp_vh tt 27 - $vh V $mode "lowest quasi-static V"
    row $block tlp_ron tt 27 - [expr {($v2-$v1)/($i2-$i1)}] Ohm $mode "slope of the top two points"
}
set out [dict get $opt -out]
file mkdir [file dirname $out]
set fh [open $out w]
puts $fh "block\tfigure\tcorner\ttemp_C\tsupply_V\tvalue\tunit\tlimit\tstatus\tmode\tnote\tsubstrate"
foreach r [lsort -index 1 $rows] { puts $fh [join $r \t] }
close $fh
set nf [llength [lsearch -all -index 8 $rows FAIL]]
puts "bench: [llength $rows] figures, $nf FAIL -> $out"
# each failing figure in its spec row's display unit (harness/lib.tcl show),
# a figure of no spec row in its own SI unit
foreach r $rows {
    if {[lindex $r 8] ne "FAIL"} continue
    set fig [lindex $r 1]
    set u [expr {[dict exists $spec $fig] ? [dict get $spec $fig unit] : [list [lindex $r 6] 1]}]
    set lim [expr {[dict exists $spec $fig] ? " (limit [expr {[dict get $spec $fig op] eq "none" ? "=" : [dict get $spec $fig op]}] [show [dict get $spec $fig limit] $u])" : ""}]
    puts "  FAIL [lindex $r 0] [lindex $r 1] [lindex $r 9] [lindex $r 2] [lindex $r 3]C [lindex $r 4]V substrate [lindex $r 11]: [show [lindex $r 5] $u]$lim [show_note [lindex $r 10]]"
}
# exit 3: the benches ran and figures fail (make goes on: the unmet list
# judges them); a bench that cannot run dies with 2, a crash gives 1
exit [expr {$nf ? 3 : 0}]
