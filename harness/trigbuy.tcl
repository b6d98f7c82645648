#!/usr/bin/env tclsh
# harness/trigbuy.tcl -- what the trigger device buys in the 20 mA zap
# itself: per clamp path, the pulse bench's rows with the path's trigger
# device at fractions of its width, down to removed.
#
# usage: tclsh harness/trigbuy.tcl ?-corners {{ss -40} {ff -40} {ss 125}}?
#                                  ?-fractions {0 0.125 0.25 0.5 1}?
#                                  ?-paths {VV PS ND}? ?-view pre|post?
#
# Why: the trig_margin row (spec/spec.tcl) judges the detector against a
# bare SCR that gets a 100 ns trigger pulse on a 1 us anode ramp
# (benches/trigneed.sp).  That says nothing about the zap of the
# pad_v_pulse and settle rows, where the 10 ns edge itself may fire the
# SCR.  This study asks what the trigger device does in that zap: the pad
# peak with the device removed, and the smallest fraction of its width at
# which the path still meets the two pulse rows.
#
# The paths and their trigger devices (cells/det_rc/det_rc.spice):
#   VV  clamp_pwr          det_rc_hi's pfet Xmp  (W = w_pinv, nf = nf_pinv)
#   PS  clamp_pad's det_p  det_rc_hi's pfet Xmp  (the same device)
#   ND  clamp_pad's det_n  det_rc_lo's nfet Xmn  (W = w_ninv_lo, nf = nf_ninv_lo)
# w_pinv and nf_pinv are also the sizes of det_rc_lo's Xmp (the pull-up
# that holds scr_n's n-trigger at VDD at rest, part of the PS path's
# clamp_pad), so the width is not scaled through w_pinv: in a scratch
# copy of det_rc.spice the trigger device's own line reads its width from
# a parameter of its own, trigbuy_w (every {w} of that line: W and the
# junction areas and perimeters), set in the scratch's build/params.tcl to
# the fraction of the design width; nf, L and every other line are the
# design's.  The finger width W/nf must stay at or above 0.42 um (the
# kit's least W for the g5v0d10v5 devices).  Fraction 0 is the line
# removed from that subckt only (det_rc_lo's Xmp stays when det_rc_hi's
# Xmp goes).
#
# How: one scratch tree per path, fraction and point (build/trigbuy/...:
# harness spec cells benches analysis, build/params.tcl and
# build/substrate_hand.tsv copied, as tests/30_bench.test's scratch trees),
# det_rc.spice edited there, then the project's own bench in it:
#   tclsh harness/bench.tcl -only pulse -modes <path> -corner C -temp T
#                           -substrate <corner> -out <scratch>/build/pulse.tsv
# so the deck (benches/pulse.sp), the DUT line (zapdut), the cells with the
# substrate network (cells_for), the timepoint count and the judging of the
# pad_v_pulse and settle rows (their sense, second-method and waveform
# checks) are bench.tcl's.  NJOBS scratch benches at a time, each with
# NJOBS=1: one ngspice process per run, one thread each.  The substrate
# corner is spec/substrate.tcl's substrate_trig_worst (min: the lowest
# R_sub, which shunts the trigger most; the trig_margin row's corner).
# Before a figure is taken, the cells the run included are read back and
# held against the design's cells as bench.tcl -dry renders them in an
# unedited scratch copy (build/trigbuy/design): the trigger line there
# with W = the fraction's width (the design's line at fraction 1), absent
# at fraction 0, and every other line the design's.
# Verdict of a run:
#   PASS       pad_v_pulse and settle PASS as bench.tcl judges them, and
#              the path latched: V(zap) at 209 ns, 20 mA into it, below
#              8 V (the holding bench's threshold: an unlatched path has
#              no avalanche in these models and runs above it);
#   FAIL       both figures measured, one of them fails (or no latch);
#   NO FIGURE  the run failed, was stopped by its count, lacks a
#              measurement, or bench.tcl judged its checks failed (its
#              reason in the note) -- never counted as a pass.
# The 'latched' reading is the terminal voltage: the deck does not
# separate the SCR's current from the trigger device's.
# Per path and point the summary gives the smallest fraction that PASSes,
# a note where a smaller fraction has no figure (the smallest is then an
# upper bound) or a larger one does not pass (not monotonic), and the peak
# with the device removed (fraction 0).
# Output: build/trigbuy.tsv, build/trigbuy.md.  Exit 1 if any run has no
# figure, 0 otherwise (a FAIL is a finding of the study, not an error).
#
# -view post: the same study on the R+C extraction of the clamps with the
# substrate network (build/pex/, build/pex_sub/, written by make signoff
# and make substrate), through bench.tcl -view post.  There the trigger
# device is the fingers Magic extracted, one line each, in the flat
# subckt <block>_flat of the path's clamp: the lines of the device's type
# (pfet or nfet) with its drain or source on the trigger net (ptrig for VV
# and PS, ntrig for ND; a node's net is its name before Magic's '.tx'
# location) and the design's L.  They must be nf lines whose widths add up
# to the design's W, else the run is refused.  At a fraction each finger's
# w and junction areas (ad, as) scale with it and each junction perimeter
# (pd, ps) is m (w + 0.29 um) as Magic extracts it (m = 1 shared, 2 at an
# end; the 0.29 um along L is kept); at fraction 0 the lines are removed,
# and the wiring's R and C stay as extracted.  The scratch copy's
# build/pex/<block>.spice and build/pex_sub/<block>_<substrate>.spice are
# edited; each run's included cells are held against the design's as
# bench.tcl -view post -dry renders them (the trigger lines as above,
# every other line the design's).  Output: build/trigbuy_post.tsv,
# build/trigbuy_post.md.
if {![info exists ::etrix_root]} { source [file join [file dirname [info script]] lib.tcl] }

# path -> block, subckt, device, width and finger parameters
set ::tb_paths {
    VV {block clamp_pwr cell det_rc_hi dev Xmp w w_pinv nf nf_pinv}
    PS {block clamp_pad cell det_rc_hi dev Xmp w w_pinv nf nf_pinv}
    ND {block clamp_pad cell det_rc_lo dev Xmn w w_ninv_lo nf nf_ninv_lo}
}
# after layout: the device type, the trigger net and the L parameter of
# each path's trigger fingers in the extraction
set ::tb_post {
    VV {type pfet net ptrig l l_inv}
    PS {type pfet net ptrig l l_inv}
    ND {type nfet net ntrig l l_ninv_lo}
}
set ::tb_wmin 0.42
set ::tb_vlatch 8.0
set ::tb_cols {path block corner temp_C substrate fraction device W_um nf peak_V settle_s vend_V pad_status settle_status verdict note}

# The line of device 'dev' inside '.subckt cell' of a netlist text (cards
# start at column 0 as in cells/ and the rendered cells), "" if absent;
# an error if the subckt is missing or holds the device twice.
proc tb_dev_line {text cell dev} {
    set in 0; set found {}; set seen 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; set seen 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {$in && [regexp -nocase "^$dev\\s" $l]} { lappend found $l }
    }
    if {!$seen} { return -code error "no .subckt $cell" }
    if {[llength $found] > 1} { return -code error "$dev appears [llength $found] times in $cell" }
    return [lindex $found 0]
}
# 'text' with line 'line' of '.subckt cell' replaced by 'new' ("" = the
# line removed); an error unless it is there exactly once.
proc tb_edit {text cell line new} {
    set out {}; set in 0; set done 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1 }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0 }
        if {$in && $l eq $line} {
            incr done
            if {$new eq ""} continue
            set l $new
        }
        lappend out $l
    }
    if {$done != 1} { return -code error "$cell: the line matched $done times" }
    return [join $out \n]
}
# det_rc.spice text with the trigger device of 'cell' removed (frac 0) or
# its width parameter {w} replaced by {trigbuy_w} on its own line only.
proc tb_netlist {text cell dev w frac} {
    set line [tb_dev_line $text $cell $dev]
    if {$line eq ""} { return -code error "no $dev line in .subckt $cell" }
    if {[string first "{$w}" $line] < 0} { return -code error "$cell $dev: no {$w} on its line" }
    tb_edit $text $cell $line [expr {$frac == 0 ? "" : [string map [list "{$w}" "{trigbuy_w}"] $line]}]
}
# The W token of a rendered device line, "" if none.
proc tb_line_w {line} {
    if {[regexp -nocase {\sW=(\S+)} $line -> w]} { return $w }
    return ""
}
# ---- after layout: the trigger fingers of an extraction ------------------
# The net of an extracted node: its name before Magic's location suffix.
proc tb_net {node} { regsub {\.tx\S*$} $node {} }
# A device line's {name d g s b model params} (params a dict), "" if the
# line is not a device card.
proc tb_card {line} {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] < 6 || ![string match -nocase X* [lindex $w 0]]} { return "" }
    set pr [dict create]
    foreach t [lrange $w 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $t -> k v]} { return "" }
        dict set pr [string tolower $k] $v
    }
    list {*}[lrange $w 0 5] $pr
}
# The lines of '.subckt <block>_flat' in an extraction's text that are the
# path's trigger fingers: {index line} each (index into the text's lines).
# An error unless they are nf lines of the design's L whose w add up to
# the design's W (wf: that width times the fraction, when the text is an
# edited copy; "" = the design's).
proc tb_post_fingers {text block path P {frac 1}} {
    set pd [dict get $::tb_paths $path]
    set pp [dict get $::tb_post $path]
    set nf [dict get $P [dict get $pd nf]]
    set W [expr {$frac * [dict get $P [dict get $pd w]]}]
    set L [dict get $P [dict get $pp l]]
    set model "sky130_fd_pr__[dict get $pp type]_g5v0d10v5"
    set in 0; set seen 0; set out {}; set i -1
    foreach l [split $text \n] {
        incr i
        if {[regexp -nocase "^\\.subckt\\s+${block}_flat\\s" $l]} { set in 1; set seen 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {!$in} continue
        set c [tb_card $l]
        if {$c eq "" || ![string equal -nocase [lindex $c 5] $model]} continue
        if {[tb_net [lindex $c 1]] ne [dict get $pp net] && [tb_net [lindex $c 3]] ne [dict get $pp net]} continue
        set pr [lindex $c 6]
        if {![dict exists $pr l] || ![dict exists $pr w]} { return -code error "$block: a trigger finger without w or l: $l" }
        if {abs([dict get $pr l] - $L) > 1e-6} continue
        lappend out [list $i $l]
    }
    if {!$seen} { return -code error "no .subckt ${block}_flat" }
    set n [expr {$frac == 0 ? 0 : $nf}]
    if {[llength $out] != $n} { return -code error "$block: [llength $out] [dict get $pp type] finger(s) of L $L on [dict get $pp net], the design's trigger device has $n" }
    set sw 0.0
    foreach x $out { set sw [expr {$sw + [dict get [lindex [tb_card [lindex $x 1]] 6] w]}] }
    if {abs($sw - $W) > 1e-6 * max(1.0, $W)} { return -code error "$block: the trigger fingers add up to W [format %.6g $sw], want [format %.6g $W]" }
    return $out
}
# A finger's line at a fraction of its width: w, ad and as times frac; pd
# and ps as m (w + 0.29) with m read from the design's line (1 or 2).
proc tb_post_scale {line frac} {
    set c [tb_card $line]
    set pr [lindex $c 6]
    set w [dict get $pr w]
    set new $line
    foreach {k v} $pr {
        switch -- $k {
            w - ad - as { set nv [format %.6g [expr {$v * $frac}]] }
            pd - ps {
                set m [expr {round($v / ($w + 0.29))}]
                if {$m < 1 || abs($v - $m * ($w + 0.29)) > 1e-3} { return -code error "$k=$v is not m (w + 0.29) for w=$w: $line" }
                set nv [format %.6g [expr {$m * ($w * $frac + 0.29)}]]
            }
            default continue
        }
        if {![regsub -nocase "(\\s)$k=\\S+" $new "\\1$k=$nv" new]} { return -code error "no $k= on $line" }
    }
    return $new
}
# An extraction's text with the path's trigger fingers of <block>_flat at
# a fraction of their width (0: removed).
proc tb_post_netlist {text block path P frac} {
    set ls [split $text \n]
    foreach x [lreverse [tb_post_fingers $text $block $path $P]] {
        lassign $x i l
        set ls [expr {$frac == 0 ? [lreplace $ls $i $i] : [lreplace $ls $i $i [tb_post_scale $l $frac]]}]
    }
    join $ls \n
}
# The cells a post-layout run included ('got') against the design's
# rendering ('ref', same substrate and interconnect corner): the trigger
# fingers of <block>_flat as tb_post_fingers finds them at the fraction,
# and every other line the design's.  Returns "" or the first difference.
proc tb_post_check {ref got block path P frac} {
    if {[catch {tb_post_fingers $ref $block $path $P} rf]} { return "the design's cells: $rf" }
    if {[catch {tb_post_fingers $got $block $path $P $frac} gf]} { return "the included cells: $gf" }
    set a [split $ref \n]; set b [split $got \n]
    foreach x [lreverse $rf] { set a [lreplace $a [lindex $x 0] [lindex $x 0]] }
    foreach x [lreverse $gf] { set b [lreplace $b [lindex $x 0] [lindex $x 0]] }
    if {[llength $a] != [llength $b]} { return "the included cells have [llength $b] lines besides the trigger fingers, the design's [llength $a]" }
    foreach x $a y $b { if {$x ne $y} { return "the included cells differ from the design's beyond the trigger fingers: '[string range $y 0 80]' for '[string range $x 0 80]'" } }
    if {$frac > 0} {
        foreach x $rf y $gf {
            set want [tb_post_scale [lindex $x 1] $frac]
            if {[lindex $y 1] ne $want} { return "a trigger finger reads '[lindex $y 1]', want '$want'" }
        }
    }
    return ""
}

# A scratch copy of the tree: the sources a bench reads, the hand
# analysis's parameters and substrate network.
proc tb_copy_tree {dir} {
    file delete -force $dir
    file mkdir [file join $dir build]
    foreach f {harness spec cells benches analysis} { file copy [file join $::etrix_root $f] $dir }
    foreach f {params.tcl substrate_hand.tsv} {
        set src [file join $::build $f]
        if {![file readable $src]} { die "build/$f missing: run 'make hand' first" }
        file copy $src [file join $dir build]
    }
}
# After layout also the clamps' extractions a post-layout pulse run reads
# (build/pex/<clamp>.spice, build/pex_sub/<clamp>_<substrate>.spice).
proc tb_copy_pex {dir sub} {
    foreach c {clamp_pad clamp_pwr} {
        foreach {d f} [list pex $c.spice pex_sub ${c}_$sub.spice] {
            set src [file join $::build $d $f]
            if {![file readable $src]} { die "build/$d/$f missing: run 'make signoff substrate' first" }
            file mkdir [file join $dir build $d]
            file copy $src [file join $dir build $d]
        }
    }
}
# A scratch tree for one post-layout run: the path's trigger fingers at
# the fraction in its block's two extractions; their width (um) returned.
proc tb_scratch_post {dir path frac P sub} {
    set pd [dict get $::tb_paths $path]
    set b [dict get $pd block]
    tb_copy_tree $dir
    tb_copy_pex $dir $sub
    foreach f [list [file join $dir build pex $b.spice] [file join $dir build pex_sub ${b}_$sub.spice]] {
        if {[catch {tb_post_netlist [slurp $f] $b $path $P $frac} net]} { die "[file tail $f]: $net" }
        spit $f $net
    }
    format %.6g [expr {$frac * [dict get $P [dict get $pd w]]}]
}
# A scratch tree for one run: path, fraction, design parameters P; its
# trigger device's width (um) is returned.
proc tb_scratch {dir path frac P} {
    set pd [dict get $::tb_paths $path]
    tb_copy_tree $dir
    set ptxt [slurp [file join $::build params.tcl]]
    set w0 [dict get $P [dict get $pd w]]
    set wf [format %.6g [expr {$frac * $w0}]]
    # (params.tcl is read as a dict: one name and one value per pair; a
    # comment line of an odd word count would shift every pair after it)
    if {[dict exists $P trigbuy_w]} { die "build/params.tcl already has trigbuy_w" }
    spit [file join $dir build params.tcl] "[string trimright $ptxt \n]\ntrigbuy_w $wf\n"
    set f [file join $dir cells det_rc det_rc.spice]
    if {[catch {tb_netlist [slurp $f] [dict get $pd cell] [dict get $pd dev] [dict get $pd w] $frac} net]} { die "cells/det_rc/det_rc.spice: $net" }
    spit $f $net
    return $wf
}
# The cells a run included ('got') against the design's rendering ('ref',
# same substrate corner): the trigger line of 'cell' absent at fraction 0,
# with W = wf otherwise (the design's line itself at fraction 1), and every
# other line the design's.  Returns "" or the first difference.
proc tb_cells_check {ref got cell dev frac wf} {
    set rl [tb_dev_line $ref $cell $dev]
    set gl [tb_dev_line $got $cell $dev]
    if {$rl eq ""} { return "the design's cells have no $dev in $cell" }
    if {$frac == 0 && $gl ne ""} { return "fraction 0, but the included cells hold $dev in $cell" }
    if {$frac > 0 && ([tb_line_w $gl] eq "" || [tb_line_w $gl] != $wf)} { return "the included cells give $cell $dev W=[tb_line_w $gl], want $wf" }
    if {$frac == 1 && $gl ne $rl} { return "fraction 1: $cell $dev differs from the design's line" }
    set a [split [tb_edit $ref $cell $rl ""] \n]
    set b [split [expr {$gl eq "" ? $got : [tb_edit $got $cell $gl ""]}] \n]
    if {[llength $a] != [llength $b]} { return "the included cells have [llength $b] lines besides the trigger line, the design's [llength $a]" }
    foreach x $a y $b { if {$x ne $y} { return "the included cells differ from the design's beyond the trigger line: '[string range $y 0 80]' for '[string range $x 0 80]'" } }
    return ""
}
proc tb_fmt {v fmt} { expr {[string is double -strict $v] ? [format $fmt $v] : $v} }

# ---- reading and summing up a study table ----------------------------------------
# A study tsv as a list of dicts (keys: the header's columns).
proc tb_read_tsv {f} {
    set lines [lmap l [split [string trim [slurp $f] \n] \n] {expr {$l eq "" || [string index $l 0] eq "#" ? [continue] : $l}}]
    set hdr [split [lindex $lines 0] \t]
    foreach c {path corner temp_C fraction peak_V verdict} { if {$c ni $hdr} { return -code error "$f: no column '$c'" } }
    set rows {}
    foreach l [lrange $lines 1 end] {
        set v [split $l \t]
        if {[llength $v] != [llength $hdr]} { return -code error "$f: [llength $v] fields for [llength $hdr] columns: $l" }
        set d [dict create]
        foreach c $hdr x $v { dict set d $c $x }
        lappend rows $d
    }
    return $rows
}
# Per path and point (in the order VV PS ND, corner, temperature): a list
# of {path corner temp smallest peak0 note}.  smallest: the least fraction
# whose verdict is PASS ("none" if none).  note: a smaller fraction with
# no figure (the smallest is then an upper bound), a larger fraction that
# does not pass (not monotonic).  peak0: the peak at fraction 0 with its
# verdict, or what is missing.  The order of the rows does not matter.
proc tb_summary {rows} {
    set groups [dict create]
    foreach r $rows {
        set k [list [dict get $r path] [dict get $r corner] [dict get $r temp_C]]
        set f [dict get $r fraction]
        if {![string is double -strict $f]} { return -code error "fraction '$f' is not a number" }
        if {[dict exists $groups $k]} {
            foreach x [dict get $groups $k] { if {[dict get $x fraction] == $f} { return -code error "two rows for $k fraction $f" } }
        }
        dict lappend groups $k $r
    }
    set order [lsort -command tb_key_cmp [dict keys $groups]]
    set out {}
    foreach k $order {
        set rs [lsort -command {apply {{a b} {expr {[dict get $a fraction] < [dict get $b fraction] ? -1 : [dict get $a fraction] > [dict get $b fraction]}}}} [dict get $groups $k]]
        set smallest none; set notes {}
        foreach r $rs { if {[dict get $r verdict] eq "PASS"} { set smallest [dict get $r fraction]; break } }
        foreach r $rs {
            set f [dict get $r fraction]; set v [dict get $r verdict]
            if {$smallest ne "none" && $f < $smallest && $v eq "NO FIGURE"} { lappend notes "fraction $f has no figure: the smallest passing fraction is an upper bound" }
            if {$smallest ne "none" && $f > $smallest && $v ne "PASS"} { lappend notes "not monotonic: fraction $f $v" }
        }
        if {$smallest eq "none" && [llength [lsearch -all -exact [lmap r $rs {dict get $r verdict}] "NO FIGURE"]]} { lappend notes "no fraction passes; [llength [lsearch -all -exact [lmap r $rs {dict get $r verdict}] "NO FIGURE"]] without a figure" }
        set z [lmap r $rs {expr {[dict get $r fraction] == 0 ? $r : [continue]}}]
        if {![llength $z]} { set peak0 "not run" } else {
            set r0 [lindex $z 0]
            set peak0 [expr {[string is double -strict [dict get $r0 peak_V]] ? "[format %.3f [dict get $r0 peak_V]] V ([dict get $r0 verdict])" : "no figure ([dict get $r0 note])"}]
        }
        lappend out [list {*}$k $smallest $peak0 [join $notes "; "]]
    }
    return $out
}
proc tb_key_cmp {a b} {
    set po {VV PS ND}
    foreach i {0 1} {
        set x [lindex $a $i]; set y [lindex $b $i]
        if {$i == 0} { set x [lsearch $po $x]; set y [lsearch $po $y] }
        if {$x ne $y} { return [expr {$i == 0 ? ($x < $y ? -1 : 1) : [string compare $x $y]}] }
    }
    set x [lindex $a 2]; set y [lindex $b 2]
    expr {$x < $y ? -1 : $x > $y}
}

# a command line's {rc output}
proc run_cmd {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    return [list $rc $out]
}
# ---- the study ------------------------------------------------------------------------
proc tb_main {argv} {
    set opt [dict create -corners {{ss -40} {ff -40} {ss 125}} -fractions {0 0.125 0.25 0.5 1} -paths {VV PS ND} -view pre]
    if {[llength $argv] % 2} { die "usage: trigbuy.tcl ?-corners {{ss -40} ...}? ?-fractions {0 0.125 ...}? ?-paths {VV PS ND}? ?-view pre|post?" }
    foreach {o v} $argv {
        if {![dict exists $opt $o]} { die "unknown option '$o' (known: [dict keys $opt])" }
        dict set opt $o $v
    }
    set view [dict get $opt -view]
    if {$view ni {pre post}} { die "unknown view '$view' (pre or post)" }
    set post [expr {$view eq "post"}]
    # the outputs and the scratch root of the view
    set tag [expr {$post ? "trigbuy_post" : "trigbuy"}]
    set bdir [expr {$post ? "bench_post" : "bench"}]
    set P [load_params]
    set sub [apply {{f} { source $f; return $substrate_trig_worst }} [file join $::etrix_root spec substrate.tcl]]
    set points {}
    foreach pt [dict get $opt -corners] {
        if {[llength $pt] != 2} { die "bad point '$pt' (a corner and a temperature, e.g. {ss -40})" }
        lappend points [list [check_corner [lindex $pt 0]] [check_temp [lindex $pt 1]]]
    }
    foreach p [dict get $opt -paths] { if {![dict exists $::tb_paths $p]} { die "unknown path '$p' (known: [dict keys $::tb_paths])" } }
    foreach f [dict get $opt -fractions] {
        if {![string is double -strict $f] || $f < 0 || $f > 1} { die "bad fraction '$f' (a number in 0..1)" }
        foreach p [dict get $opt -paths] {
            set pd [dict get $::tb_paths $p]
            set wfin [expr {$f * [dict get $P [dict get $pd w]] / [dict get $P [dict get $pd nf]]}]
            if {$f > 0 && $wfin < $::tb_wmin} { die [format "fraction %g: %s's finger width %.3g um is below the kit's %.2g um" $f $p $wfin $::tb_wmin] }
        }
    }
    set cmds {}; set jobs {}
    set root [file join $::build $tag]
    file delete -force $root [file join $::build $tag.tsv] [file join $::build $tag.md]
    # the design's cells at this substrate corner, rendered by bench.tcl
    # itself (-dry) in an unedited scratch copy, at each point (after
    # layout each device corner has its interconnect corner): each run's
    # cells must differ from them by the trigger device only
    set dd [file join $root design]
    tb_copy_tree $dd
    if {$post} { tb_copy_pex $dd $sub }
    foreach pt $points {
        lassign [run_cmd [info nameofexecutable] [file join $dd harness bench.tcl] -view $view -only pulse -modes [lindex [dict get $opt -paths] 0] -corner [lindex $pt 0] -temp [lindex $pt 1] -substrate $sub -dry [file join $dd build dry]] rc txt
        if {$rc} { die "the design's cells were not rendered (bench.tcl -view $view -dry, rc $rc): [lindex [split [string trim $txt] \n] end]" }
    }
    foreach p [dict get $opt -paths] {
        set pd [dict get $::tb_paths $p]
        foreach pt $points {
            lassign $pt c t
            foreach f [dict get $opt -fractions] {
                set dir [file join $root ${p}_${c}_${t}_$f]
                set wf [expr {$post ? [tb_scratch_post $dir $p $f $P $sub] : [tb_scratch $dir $p $f $P]}]
                set out [file join $dir build pulse.tsv]
                lappend cmds [list env NJOBS=1 [info nameofexecutable] [file join $dir harness bench.tcl] -view $view -only pulse -modes $p -corner $c -temp $t -substrate $sub -out $out]
                lappend jobs [list $p $c $t $f $wf $dir $out]
            }
        }
    }
    puts "trigbuy: [llength $cmds] pulse runs ($view-layout; paths [dict get $opt -paths], points [join $points {, }], fractions [dict get $opt -fractions], substrate $sub), [njobs] at a time"
    set res [run_many $cmds]
    set rows {}
    foreach j $jobs r $res {
        lassign $j p c t f wf dir out
        lassign $r rc txt
        set pd [dict get $::tb_paths $p]
        set b [dict get $pd block]
        set row [dict create path $p block $b corner $c temp_C $t substrate $sub fraction $f device "[dict get $pd cell].[dict get $pd dev]" W_um [expr {$f == 0 ? 0 : $wf}] nf [dict get $P [dict get $pd nf]] peak_V - settle_s - vend_V - pad_status - settle_status - verdict "NO FIGURE" note ""]
        if {[catch {
            # the trigger device as the run included it
            set key "pulse,$b,$p.$sub,$c,$t"
            set rdir [file join $dir build $bdir [string map {, _ " " _} $key]]
            set deck [slurp [file join $rdir deck.sp]]
            if {![regexp -line {^\.include\s+(\S+)} $deck -> inc]} { error "the deck includes no cells" }
            set rf [file join $dd build $bdir [file tail $inc]]
            if {![file readable $rf]} { error "the design's rendering has no [file tail $inc]" }
            if {$post} {
                set bad [tb_post_check [slurp $rf] [slurp $inc] $b $p $P $f]
            } else {
                set bad [tb_cells_check [slurp $rf] [slurp $inc] [dict get $pd cell] [dict get $pd dev] $f $wf]
            }
            if {$bad ne ""} { error $bad }
            if {![file readable $out]} { error "bench.tcl wrote no results (rc $rc): [lindex [split [string trim $txt] \n] end]" }
            set fig [dict create]
            foreach l [lrange [split [string trim [slurp $out]] \n] 1 end] {
                set x [split $l \t]
                if {[lindex $x 0] eq $b && [lindex $x 9] eq $p && [lindex $x 11] eq $sub && [lindex $x 1] in {pad_v_pulse settle}} {
                    if {[dict exists $fig [lindex $x 1]]} { error "two [lindex $x 1] rows" }
                    dict set fig [lindex $x 1] $x
                }
            }
            foreach n {pad_v_pulse settle} { if {![dict exists $fig $n]} { error "no $n row in [file tail $out]" } }
            set pr [dict get $fig pad_v_pulse]; set sr [dict get $fig settle]
            dict set row pad_status [lindex $pr 8]; dict set row settle_status [lindex $sr 8]
            if {![string is double -strict [lindex $pr 5]] || ![string is double -strict [lindex $sr 5]]} { error "bench.tcl: [lindex $pr 10]" }
            dict set row peak_V [lindex $pr 5]; dict set row settle_s [lindex $sr 5]
            set log [slurp [file join $rdir ngspice.log]]
            if {![regexp -line {^\s*vfin\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $log -> vend]} { error "no vfin in the run's ngspice.log" }
            dict set row vend_V $vend
            set lat [expr {abs($vend) < $::tb_vlatch}]
            set ok [expr {[lindex $pr 8] eq "PASS" && [lindex $sr 8] eq "PASS" && $lat}]
            dict set row verdict [expr {$ok ? "PASS" : "FAIL"}]
            set why {}
            if {[lindex $pr 8] ne "PASS"} { lappend why [format "peak %.3f V, limit < 4.0 V" [lindex $pr 5]] }
            if {[lindex $sr 8] ne "PASS"} { lappend why [format "settling %.3g ns, limit < 20 ns" [expr {[lindex $sr 5]*1e9}]] }
            if {!$lat} { lappend why [format "not latched: V(zap) %.3g V at 209 ns" $vend] }
            dict set row note [join $why "; "]
        } err]} {
            dict set row verdict "NO FIGURE"
            dict set row note [string map {\t " " \n " "} $err]
        }
        lappend rows $row
    }
    # the table
    set tsv "[join $::tb_cols \t]\n"
    foreach r $rows { append tsv [join [lmap c $::tb_cols {dict get $r $c}] \t] \n }
    spit [file join $::build $tag.tsv] $tsv
    set md "# What the trigger buys in the 20 mA zap[expr {$post ? ", after layout" : ""}]\n\nGenerated by harness/trigbuy.tcl (make [string map {_ -} $tag], sources [string range [sources_fingerprint] 0 7], harness/trigbuy.tcl [file_sha8 harness/trigbuy.tcl]; [expr {$post ? "post-layout: the R+C extraction with the substrate network, each device corner on its interconnect corner" : "pre-layout"}], substrate corner $sub; the pulse bench of harness/bench.tcl, benches/pulse.sp). Each path's trigger device at a fraction of its design width ([expr {$post ? "each extracted finger's w, junction areas and perimeters scaled, L and the wiring kept; 0 = the fingers removed" : "nf and L kept; 0 = the device line removed"}]). PASS: pad_v_pulse < 4.0 V and settle < 20 ns as bench.tcl judges them, and V(zap) at 209 ns below $::tb_vlatch V (latched). NO FIGURE: the run failed or lacks a measurement (never a pass).\n\n"
    append md "| path | corner | temp C | fraction | device W um | pad peak V | settle ns | V(zap) 209 ns | verdict | note |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        append md "| [dict get $r path] | [dict get $r corner] | [dict get $r temp_C] | [dict get $r fraction] | [dict get $r device] [dict get $r W_um] | [tb_fmt [dict get $r peak_V] %.3f] | [expr {[string is double -strict [dict get $r settle_s]] ? [format %.2f [expr {[dict get $r settle_s]*1e9}]] : "-"}] | [tb_fmt [dict get $r vend_V] %.3f] | [dict get $r verdict] | [string map {| /} [dict get $r note]] |\n"
    }
    append md "\n## Per path and point\n\n| path | corner | temp C | smallest passing fraction | pad peak, device removed | note |\n|---|---|---|---|---|---|\n"
    foreach s [tb_summary [tb_read_tsv [file join $::build $tag.tsv]]] {
        lassign $s p c t sm pk note
        append md "| $p | $c | $t | $sm | $pk | [string map {| /} $note] |\n"
    }
    spit [file join $::build $tag.md] $md
    set nf [llength [lmap r $rows {expr {[dict get $r verdict] eq "NO FIGURE" ? 1 : [continue]}}]]
    puts "trigbuy: [llength $rows] runs, [llength [lmap r $rows {expr {[dict get $r verdict] eq "PASS" ? 1 : [continue]}}]] PASS, [llength [lmap r $rows {expr {[dict get $r verdict] eq "FAIL" ? 1 : [continue]}}]] FAIL, $nf NO FIGURE -> build/$tag.md, build/$tag.tsv"
    foreach r $rows { if {[dict get $r verdict] eq "NO FIGURE"} { puts "  NO FIGURE [dict get $r path] [dict get $r corner] [dict get $r temp_C] C fraction [dict get $r fraction]: [dict get $r note]" } }
    return $nf
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {[tb_main $::argv] ? 1 : 0}]
}
