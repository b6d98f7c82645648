#!/usr/bin/env tclsh
# harness/signoff.tcl -- layout sign-off (tclsh 8.6).
#
#   tclsh harness/signoff.tcl layout|drc|ring|lvs|pex|all ?-cells {c ...}?
#
# layout  run cells/<cell>/layout.tcl in Magic -> build/layout/<top>/<top>.gds,
#         then a FRESH Magic reads that GDS back and extracts it (sign-off
#         is on the read-back, never on the .mag the script drew).
# drc     Magic drc(full) on the read-back (own process; it writes the
#         read-back out again, and every shape of the GDS on the layers Magic
#         reads exactly must be in it: harness/klayout/readback.py), the KLayout kit
#         deck sky130A_mr.drc (feol, beol, offgrid), the kit's older deck
#         sky130A.lydrc with FEOL switched on (a copy made at run time in
#         build/kit/), the own rule checks (harness/klayout/own_rules.py)
#         and the own guard-ring checks on SCR cells (closed p+ tap ring
#         around every deep n-well, PNP island and local substrate;
#         harness/klayout/ring_check.py).
# ring    the guard-ring checks of the drc step alone (a planted ring fault
#         needs only the check that must catch it)
# lvs     netgen (kit setup) of the read-back extraction against the cell
#         netlist rendered by cells_netlist; pass only when netgen's JSON
#         and text report show a unique match at every level of the
#         hierarchy: no property error in any cell, every pin matched, no
#         device or net left unmatched.
# pex     the read-back extraction with parasitic capacitances
#         (ext2spice cthresh 0), count of C and the total, per cell; the
#         clamps' R+C netlist for the post-layout benches.
# all     all of the above.
# The guard-ring check (guardring, and nring for scr_n) runs in the drc step
# on Magic's own layers: Magic flattens the GDS read-back and saves it as
# .mag text; ring_check.py asks, exactly to the 5 nm grid, whether every
# part of the SCR's wells (deep n-well, PNP island, local substrate) the
# ring does not cover lies in a hole of it.
# The clamp variants other than the design k (clamp_pad_k0 ...) are drawn
# by the clamp's own script with ETRIX_K and signed off like the design
# variant (layout, drc, lvs, pex, and the R+C extraction for the
# post-layout benches; k = 0 from a marker-free copy, see rc_stripped).
# One verdict line per cell and step on stdout (every check as check=value);
# machine-readable rows (cell check value status detail), the latest per
# cell and check, in build/signoff.tsv.  Clamp cells also get area_k0..3:
# the bounding box of each variant's GDS read-back against the spec area
# limit, once a run has laid out all four.
# Several cells run as parallel worker processes, NJOBS (default 2) at a time.
# Magic, netgen and KLayout offer no iteration count that bounds a call, so
# each call has only the hang guard of harness/lib.tcl (hang_s, at least ten
# times the slowest normal call): a call it stops is a FAIL 'hang', never a
# figure.
# Exit 1 if any check fails, 2 on a bad input (unknown cell, missing params,
# unreadable netlist).
source [file join [file dirname [info script]] lib.tcl]

# layout script -> top cells it draws (ETRIX_TOP selects one)
set ::units {
    scr_p   {scr_p}
    scr_pv  {scr_pv}
    dstring {dstring_k0 dstring_k1 dstring_k2 dstring_k3}
    det_rc  {det_rc_hi det_rc_lo}
    scr_n   {scr_n}
    clamp_pwr {clamp_pwr}
    clamp_pad {clamp_pad}
}
# Variant cells: a clamp at every holding-string count other than the
# design k, '<clamp>_k<k>', drawn by the clamp's script with ETRIX_K; its
# GDS top cell keeps the clamp's name.
proc variant_of {cell} {
    if {[regexp {^(clamp_pad|clamp_pwr)_k([0-3])$} $cell -> base k]} { return [list $base $k] }
    return [list $cell ""]
}
proc gds_top {cell} { lindex [variant_of $cell] 0 }
# cells extracted with R and C for the post-layout benches
set ::rc_cells {clamp_pwr clamp_pad}
# A clamp and every variant of it get the R+C extraction.  On a read-back
# that holds the metal short dstring_k0 (a res_generic_m1, metal1 under
# the MET1RES marker 68/13: the string of k = 0, and in clamp_pad also the
# k - 1 = 0 diodes after the blocking diode at k = 1) Magic 8.3's
# 'extresist all' ends in a segmentation fault (clamp_pad_k0,
# clamp_pwr_k0 and clamp_pad_k1 alike; also with the short's net ignored).
# So such a variant is R+C-extracted from a copy of its GDS without that
# marker (harness/klayout/strip_layer.py), where the short is the plain
# metal1 it is drawn as: its resistance (0.25 square of metal1, about 0.03
# ohm) is then in the extraction's metal instead of a device.  The LVS
# netlist and every other check keep the GDS as drawn.  (On clamp_pad_k0's
# copy the short puts the ports pad and cat_n on one net: the extraction
# script ignores the alias port, see harness/magic/extract_gds.tcl.)
proc rc_wanted {cell} { expr {[gds_top $cell] in $::rc_cells} }
proc rc_stripped {cell} {
    if {![rc_wanted $cell]} { return 0 }
    lassign [variant_of $cell] top kv
    set k [expr {$kv eq "" ? [dict get $::params k] : $kv}]
    # the clamp's own instance lines, rendered at this k
    set t [variant_netlist $::params $top $k]
    expr {[regexp -line -nocase {^X\S+\s.*\sdstring_k0\s*$} $t]}
}
# cells whose guard ring is checked (SCR inside)
set ::ring_cells {scr_p scr_pv scr_n clamp_pwr clamp_pad}
# cells that also need a closed n+ ring (scr_n: n+ ring to the anode)
set ::nring_cells {scr_n}

proc usage {} { die "usage: tclsh harness/signoff.tcl layout|drc|ring|lvs|pex|all ?-cells {cells}?" }
set argv [lassign $argv step]
if {$step ni {layout drc ring lvs pex all}} usage
set want {}
set ::worker_tsv ""
while {[llength $argv]} {
    set argv [lassign $argv o v]
    switch -- $o {
        -cells { set want $v }
        -tsv   { set ::worker_tsv $v }
        default usage
    }
}
set pdk [pdk_root]
foreach t {magic netgen klayout timeout} { need_tool $t }
set ::params [load_params]
set ::rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set ::lay [file join $::build layout]
file mkdir $::lay
set ::tsv [file join $::build signoff.tsv]
if {$::worker_tsv ne ""} { set ::tsv $::worker_tsv; file delete $::tsv }
set ::nbad 0
set ::badlist {}

# every top cell that has a layout script, and the clamps' other variants
set tops {}
dict for {u cs} $::units {
    if {![file exists [file join $::etrix_root cells $u layout.tcl]]} continue
    foreach c $cs { lappend tops [list $u $c] }
    if {$u in {clamp_pad clamp_pwr}} {
        for {set k 0} {$k <= 3} {incr k} { if {$k != [dict get $::params k]} { lappend tops [list $u ${u}_k$k] } }
    }
}
if {$want ne {}} {
    set sel {}
    foreach w $want {
        set hit [lsearch -all -inline -index 1 $tops $w]
        if {$hit eq {}} { set hit [lsearch -all -inline -index 0 $tops $w] }
        if {$hit eq {}} { die "no layout script draws cell '$w'" }
        lappend sel {*}$hit
    }
    set tops $sel
}
if {$tops eq {}} { die "no cells/*/layout.tcl found" }

# build/signoff.tsv keeps the latest row per (cell, check)
proc row {cell check value status detail} {
    set rows [dict create]
    if {[file readable $::tsv]} {
        foreach line [lrange [split [string trimright [slurp $::tsv] \n] \n] 1 end] {
            set f [split $line \t]
            dict set rows [lrange $f 0 1] $line
        }
    }
    regsub -all {[\t\n]+} $detail { } detail
    dict set rows [list $cell $check] [join [list $cell $check $value $status $detail] \t]
    spit $::tsv "cell\tcheck\tvalue\tstatus\tdetail\n[join [dict values $rows] \n]\n"
    if {$status ne "pass"} { incr ::nbad; lappend ::badlist "$cell $check" }
    lappend ::pending [list $check $value $status $detail]
}
# A cell laid out again makes every earlier row of it stale (its checks ran
# on the layout before): they are dropped, so a failure of an earlier
# layout can never outlive it (a 'layout error' row of a failed draw stood
# beside the rows of the next, clean one), nor a pass of it hide a check
# that no longer runs.
proc drop_cell_rows {cell} {
    if {![file readable $::tsv]} return
    set keep {}
    foreach line [lrange [split [string trimright [slurp $::tsv] \n] \n] 1 end] {
        if {[lindex [split $line \t] 0] ne $cell} { lappend keep $line }
    }
    spit $::tsv "cell\tcheck\tvalue\tstatus\tdetail\n[join $keep \n][expr {[llength $keep] ? "\n" : ""}]"
}
# One verdict line per cell and step: every check as check=value, then the
# details (all of them when something failed, else the first one).
set ::pending {}
proc verdict {cell step} {
    if {![llength $::pending]} return
    set bad [lsearch -all -inline -not -index 2 $::pending pass]
    set vals [join [lmap r $::pending {expr {"[lindex $r 0]=[lindex $r 1]"}}] " "]
    set show [expr {[llength $bad] ? $bad : [lrange $::pending 0 0]}]
    set det [join [lmap r $show {expr {[lindex $r 3] eq "" ? [continue] : "[lindex $r 0]: [lindex $r 3]"}}] "; "]
    puts [format "%-5s %-11s %-7s %s%s" [expr {[llength $bad] ? "FAIL" : "PASS"}] $cell $step $vals [expr {$det ne "" ? "  ($det)" : ""}]]
    flush stdout
    set ::pending {}
}

# run a command in dir under the hang guard; returns {rc output}; rc 124 =
# stopped by the guard (a hang)
proc run_in {dir tmo args} {
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout $tmo {*}$args < /dev/null 2>@1} out opts]
    cd $here
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $rc $out]
}
proc magic_run {dir script env} {
    foreach {k v} $env { set ::env($k) $v }
    set r [run_in $dir $::hang_s magic -dnull -noconsole -rcfile $::rc $script]
    foreach {k v} $env { unset ::env($k) }
    return $r
}
proc clean_dir {d} { file delete -force $d; file mkdir $d; return $d }
# The read-back extraction, run so that the same GDS gives the same files
# on every run and in every clone.  Magic's extraction walks hash tables
# keyed by memory addresses: with address-space randomisation the R+C
# netlist of one GDS came out with other terminal-node numbers on every run
# (pad.t11 vs pad.t38), and with randomisation off (setarch -R) it still
# changed with the length of the working folder's path and of the
# environment, which shift every later heap address (measured on
# clamp_pwr: two folders of one path length gave identical files, a longer
# path other ones).  So Magic runs without randomisation, in a scratch
# folder whose path has a fixed length, with a fixed environment (its own
# PATH entry, HOME in that folder (Magic crashed without one), PDK_ROOT
# and the ETRIX_* inputs only), on a copy of the GDS
# and the script; the outputs are copied back.  Then each netlist is put
# in canonical form (netlist_canon in harness/lib.tcl): terminal nodes
# named by their position, R and C cards sorted, so that even another
# walk order gives the same text.
# Magic reads the kit's tech through a run-time copy without its well
# capacitance (nowell_tech), written into the scratch folder with a
# magicrc that sources the kit's and then loads the copy.  With
# ETRIX_WELLPTS the points file (harness/klayout/wells.py) goes along and
# the R+C run names the node of the well under each point (getnode.tcl).
proc magic_extract {rb env} {
    need_tool setarch
    set arch [exec uname -m]
    set tmp [format "/tmp/etrix-ext-%08x-%06d" [pid] [incr ::mg_n]]
    file delete -force $tmp
    file mkdir $tmp
    file copy [file join $::etrix_root harness magic extract_gds.tcl] [file join $tmp extract.tcl]
    file copy [file join $::etrix_root harness magic getnode.tcl] [file join $tmp getnode.tcl]
    file copy [file join $rb [dict get $env ETRIX_GDS]] $tmp
    if {[dict exists $env ETRIX_WELLPTS]} { file copy [file join $rb [dict get $env ETRIX_WELLPTS]] $tmp }
    file copy [nowell_tech] [file join $tmp nowell.tech]
    spit [file join $tmp extract.magicrc] "source [list $::rc]\ntech load [list [file join $tmp nowell.tech]]\nif {\[tech name\] ne \"sky130A\"} { quit -noprompt }\nputs \"NOWELL_TECH_LOADED \[tech filename\]\"\n"
    set cmd [list env -i PATH=[file dirname [auto_execok magic]]:/usr/bin:/bin HOME=$tmp PDK_ROOT=[pdk_root]]
    foreach {k v} $env { lappend cmd $k=$v }
    lappend cmd setarch $arch -R magic -dnull -noconsole -rcfile extract.magicrc extract.tcl
    set r [run_in $tmp $::hang_s {*}$cmd]
    foreach f [glob -nocomplain -directory $tmp *] { file copy -force $f $rb }
    file delete -force $tmp
    return $r
}

# ---- layout: draw, write GDS, read back, extract -------------------------
proc do_layout {unit cell} {
    lassign [variant_of $cell] top kv
    drop_cell_rows $cell
    set d [file join $::lay $cell]
    set draw [clean_dir [file join $d draw]]
    set rb [clean_dir [file join $d readback]]
    file delete -force [file join $d $cell.gds]
    set script [file join $::etrix_root cells $unit layout.tcl]
    lassign [magic_run $draw $script [list ETRIX_ROOT $::etrix_root ETRIX_OUT $draw ETRIX_TOP $top ETRIX_K $kv]] rc out
    spit [file join $d draw.log] $out
    set gds [file join $draw $top.gds]
    if {$rc == 124} { row $cell layout hang fail "hang: magic gave no answer within the hang guard of $::hang_s s (see $d/draw.log)"; return 0 }
    # the script's own error line (Magic: 'Error parsing "<script>": <the
    # error>'), named by the script's path in the tree, else the exit code
    set err [regexp -line {^Error.*$} $out m]
    if {$rc || ![file exists $gds] || $err} {
        if {!$err} { set m "rc=$rc, no GDS written" }
        regexp {^Error parsing "[^"]*": (.*)$} $m -> m
        row $cell layout error fail "layout script failed: cells/$unit/layout.tcl: $m (see $d/draw.log)"; return 0
    }
    file copy -force $gds [file join $d $cell.gds]
    file copy -force $gds [file join $rb $top.gds]
    # the n-well junctions to the substrate of an R+C cell, each with a
    # probe point for Magic's getnode (harness/klayout/wells.py)
    set wenv {}
    if {[rc_wanted $cell]} {
        lassign [run_in $d $::hang_s klayout -b -r [file join $::etrix_root harness klayout wells.py] -rd input=[file join $rb $top.gds] -rd top=$top -rd out=[file join $rb ${top}_wells.tsv]] wrc wout
        if {$wrc} { row $cell layout error fail "n-well junctions: [lindex [split [string trim $wout] \n] end]"; return 0 }
        set pts {}
        foreach l [lrange [split [string trim [slurp [file join $rb ${top}_wells.tsv]]] \n] 1 end] {
            lassign [split $l \t] id cls - - x y
            if {$cls eq "none"} { lappend pts "$id $x $y" }
        }
        spit [file join $rb ${top}_wellpts.txt] "[join $pts \n]\n"
        set wenv [list ETRIX_WELLPTS ${top}_wellpts.txt]
    }
    lassign [magic_extract $rb [list ETRIX_GDS $top.gds ETRIX_CELL $top ETRIX_PEX 1 ETRIX_RC [expr {[rc_wanted $cell] && ![rc_stripped $cell]}] {*}$wenv]] rc out
    spit [file join $d extract.log] $out
    # the tech Magic extracted with must be the copy (its file name, as
    # Magic reports it after the load), not the kit's own
    if {$rc != 124 && !([regexp -line {^NOWELL_TECH_LOADED (\S+)\s*$} $out -> tf] && [file tail $tf] eq "nowell.tech")} { row $cell layout error fail "the read-back extraction did not load the tech copy without well capacitance (see $d/extract.log)"; return 0 }
    if {$rc == 0 && [rc_stripped $cell]} {
        # the R+C extraction of a k = 0 variant, on its GDS without the
        # res_generic_m1 marker (see rc_stripped)
        set rx [clean_dir [file join $rb rcx]]
        lassign [run_in $d $::hang_s klayout -b -r [file join $::etrix_root harness klayout strip_layer.py] -rd input=[file join $rb $top.gds] -rd output=[file join $rx $top.gds] -rd layer=68 -rd datatype=13] krc kout
        if {$krc || ![regexp {STRIPPED (\d+)} $kout -> nst] || $nst < 1} { row $cell layout error fail "no marker-free copy of the GDS for the R+C extraction (rc=$krc): [lindex [split [string trim $kout] \n] end]"; return 0 }
        if {[llength $wenv]} { file copy -force [file join $rb ${top}_wellpts.txt] $rx }
        lassign [magic_extract $rx [list ETRIX_GDS $top.gds ETRIX_CELL $top ETRIX_PEX 0 ETRIX_RC 1 {*}$wenv]] rc2 out2
        spit [file join $d extract_rc.log] $out2
        # a failed R+C extraction leaves no R+C netlist: the pex step's rc
        # check then fails (the layout and its LVS netlist stand)
        if {$rc2 == 0 && [file readable [file join $rx ${top}_rc.spice]]} {
            foreach f [list ${top}_rc.spice ${top}_flat.res.ext] { file copy -force [file join $rx $f] [file join $rb $f] }
        }
    }
    # canonical form of every extracted netlist (see magic_extract)
    foreach f [list $top.spice ${top}_pex.spice ${top}_rc.spice] {
        set p [file join $rb $f]
        if {![file readable $p]} continue
        set rx [file join $rb ${top}_flat.res.ext]
        if {[catch {netlist_canon [slurp $p] [expr {$f eq "${top}_rc.spice" && [file readable $rx] ? [slurp $rx] : ""}]} t]} {
            row $cell layout error fail "extracted netlist $f: $t"; return 0
        }
        spit $p $t
    }
    if {$rc == 124} { row $cell layout hang fail "hang: the read-back extraction gave no answer within the hang guard of $::hang_s s (see $d/extract.log)"; return 0 }
    set sp [file join $rb $top.spice]
    if {$rc || ![file exists $sp] || ![regexp {BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $out -> x1 y1 x2 y2]} {
        row $cell layout error fail "GDS read-back extraction failed rc=$rc (see $d/extract.log)"; return 0
    }
    set w [expr {($x2-$x1)*0.005}]; set h [expr {($y2-$y1)*0.005}]
    set kk [expr {$unit in {clamp_pwr clamp_pad} ? " (k=[expr {$kv ne "" ? $kv : [dict get $::params k]}])" : ""}]
    row $cell area_um2 [format %.1f [expr {$w*$h}]] pass [format "bbox %.2f x %.2f um%s" $w $h $kk]
    # second method: KLayout's bounding box of the same GDS.  Magic's box
    # of the read-back stands 5 nm out on each side (its read-back grid):
    # width and height agree to 0.02 um (a swapped axis or a lost layer
    # does not)
    lassign [run_in $d $::hang_s klayout -b -r [file join $::etrix_root harness klayout bbox.py] -rd input=[file join $d $cell.gds] -rd top_cell=$top] rc kout
    if {$rc || ![regexp {KBBOX (\S+) (\S+) (\S+) (\S+)} $kout -> k1 k2 k3 k4]} {
        row $cell xchk_area error fail "KLayout read no bounding box (rc=$rc): [lindex [split [string trim $kout] \n] end]"
    } else {
        set kw [expr {$k3-$k1}]; set kh [expr {$k4-$k2}]
        row $cell xchk_area [format %.1f [expr {$kw*$kh}]] [expr {[agree_to area_side $kw $w] && [agree_to area_side $kh $h] ? "pass" : "fail"}] [format "KLayout bbox %.3f x %.3f um = %.1f um2 beside Magic's %.3f x %.3f um = %.1f um2" $kw $kh [expr {$kw*$kh}] $w $h [expr {$w*$h}]]
    }
    return 1
}
proc have_layout {cell} {
    set rb [file join $::lay $cell readback]
    set top [gds_top $cell]
    expr {[file exists [file join $rb $top.spice]] && [file exists [file join $rb $top.gds]]}
}

# ---- Magic DRC on the read-back -----------------------------------------
proc do_magic_drc {cell} {
    set d [clean_dir [file join $::lay $cell mdrc]]
    file copy [file join $::lay $cell $cell.gds] $d
    # the same process writes its read-back out again for do_readback
    lassign [magic_run $d [file join $::etrix_root harness magic drc_gds.tcl] [list ETRIX_GDS $cell.gds ETRIX_CELL [gds_top $cell] ETRIX_RBGDS readback.gds]] rc out
    spit [file join $::lay $cell magic_drc.log] $out
    if {$rc == 124} { row $cell magic_drc hang fail "hang: magic DRC gave no answer within the hang guard of $::hang_s s"; return }
    if {![regexp {DRC_COUNT (\d+)} $out -> n]} { row $cell magic_drc error fail "no DRC count in magic output (rc=$rc)"; return }
    set rules [join [lmap l [regexp -all -inline -line {^DRC_RULE \d+ [^:]*} $out] {string range $l 9 end}] "; "]
    row $cell magic_drc $n [expr {$n == 0 ? "pass" : "fail"}] $rules
}
# ---- every shape of the GDS in Magic's read-back ----------------------------
# Magic's DRC, the extraction, LVS and the ring check see the GDS only
# through Magic's read-back, and Magic's GDS read drops what no recipe of
# its tech file takes, silently: tap without implant (beyond 0.5 um of
# implanted tap) with its licons, a licon on field oxide.  The DRC process
# writes its read-back out again (mdrc/readback.gds) and harness/klayout/
# readback.py compares it with the GDS, flattened, layer by layer, on the
# layers whose read-back is exact (diff, tap, poly, licon, li1, mcon,
# met1-5, via-via4; not the implants, wells and markers Magic derives).
# No tolerance: both are on the 5 nm grid and Magic writes those layers
# back unsized, so every cell reads back exactly; any area missing (a
# dropped shape) or added (a shape Magic sees that the mask has not) fails,
# naming the layer, the area and the first piece.
proc do_readback {cell} {
    set d [file join $::lay $cell mdrc]
    set rb [file join $d readback.gds]
    if {![file readable $rb]} { row $cell readback error fail "Magic wrote no read-back GDS (see build/layout/$cell/magic_drc.log)"; return }
    set rep [file join $d readback.tsv]
    file delete $rep
    lassign [run_in $d $::hang_s klayout -b -r [file join $::etrix_root harness klayout readback.py] \
        -rd drawn=[file join $::lay $cell $cell.gds] -rd readback=$rb -rd top_cell=[gds_top $cell] -rd report=$rep] rc out
    if {$rc == 124} { row $cell readback hang fail "hang: klayout gave no answer within the hang guard of $::hang_s s"; return }
    if {$rc || ![file readable $rep]} { row $cell readback error fail "read-back comparison failed (rc=$rc): [lindex [split [string trim $out] \n] end]"; return }
    set lines [lrange [split [string trimright [slurp $rep] \n] \n] 1 end]
    set bad {}; set names {}
    foreach l $lines {
        set f [split $l \t]
        if {[llength $f] != 7 || ![string is double -strict [lindex $f 4]] || ![string is double -strict [lindex $f 5]]} { row $cell readback error fail "read-back comparison: unparsed report line '$l'"; return }
        lassign $f name gl a b miss add first
        lappend names $name
        if {$miss > 0 || $add > 0} {
            lappend bad [format "%s %s: %.4f um2 missing from the read-back, %.4f um2 added, first at %s" $name $gl $miss $add $first]
        }
    }
    if {[llength $names] < 15} { row $cell readback error fail "read-back comparison: [llength $names] layers in the report, want 15"; return }
    if {[llength $bad]} {
        row $cell readback [llength $bad] fail "Magic's read-back differs from the GDS on [llength $bad] layer(s): [join $bad {; }]"
    } else {
        row $cell readback 0 pass "every shape of [join $names {, }] in Magic's read-back, exactly (area missing 0, added 0)"
    }
}
# ---- KLayout kit decks and own rule checks --------------------------------
# lyrdb report -> dict category -> item count
proc lyrdb_counts {rep} {
    set x [slurp $rep]
    set n [dict create]
    foreach {- c} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $x] { dict incr n $c }
    return $n
}
proc do_klayout {cell} {
    set d [clean_dir [file join $::lay $cell kdrc]]
    set deck [file join [pdk_root] sky130A libs.tech klayout drc sky130A_mr.drc]
    if {![file readable $deck]} { row $cell klayout_drc error fail "kit deck $deck missing"; return }
    set rep [file join $d $cell.lyrdb]
    lassign [run_in $d $::hang_s klayout -b -r $deck -rd input=[file join $::lay $cell $cell.gds] \
        -rd top_cell=[gds_top $cell] -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1] rc out
    spit [file join $::lay $cell klayout_drc.log] $out
    if {$rc == 124} { row $cell klayout_drc hang fail "hang: klayout gave no answer within the hang guard of $::hang_s s"; return }
    if {![file readable $rep]} { row $cell klayout_drc error fail "no report written (rc=$rc)"; return }
    set n [lyrdb_counts $rep]
    set items [tcl::mathop::+ 0 {*}[dict values $n]]
    set detail [expr {$items ? "rules: [join [lmap {c k} $n {set _ $c=$k}] {, }]" : ""}]
    row $cell klayout_drc $items [expr {$items == 0 && $rc == 0 ? "pass" : "fail"}] $detail
}
# Categories of sky130A.lydrc that code a documented rule wrongly (each
# shown by a minimal case in tests/cases/ and the rule's text, see
# harness/klayout/lydrc_wrong.tcl): an item of them is set aside only where
# its shape is that rule's stated false positive (harness/klayout/
# lydrc_filter.py judges each item on the geometry of the cell it was
# reported in); every other item counts and fails the cell.  The real rule
# is checked by the own check named in lydrc_wrong.tcl.
source [file join $::etrix_root harness klayout lydrc_wrong.tcl]
proc do_lydrc {cell} {
    set d [clean_dir [file join $::lay $cell ldrc]]
    if {[catch {lydrc_deck} deck]} { row $cell klayout_lydrc error fail $deck; return }
    set rep [file join $d $cell.lyrdb]
    lassign [run_in $d $::hang_s klayout -b -r $deck -rd input=[file join $::lay $cell $cell.gds] -rd report=$rep] rc out
    spit [file join $::lay $cell klayout_lydrc.log] $out
    if {$rc == 124} { row $cell klayout_lydrc hang fail "hang: klayout gave no answer within the hang guard of $::hang_s s"; return }
    if {![file readable $rep]} { row $cell klayout_lydrc error fail "no report written (rc=$rc)"; return }
    set counts [lyrdb_counts $rep]
    set ft ""
    if {[llength [lmap c [dict keys $counts] {expr {[dict exists $::lydrc_wrong $c] ? $c : [continue]}}]]} {
        set ft [file join $d filter.tsv]
        lassign [run_in $d $::hang_s klayout -b -r [file join $::etrix_root harness klayout lydrc_filter.py] \
            -rd input=[file join $::lay $cell $cell.gds] -rd report=$rep -rd out=$ft] frc fout
        if {$frc == 124} { row $cell klayout_lydrc hang fail "hang: the set-aside filter gave no answer within the hang guard of $::hang_s s"; return }
        if {$frc || ![file readable $ft]} { row $cell klayout_lydrc error fail "the set-aside filter failed (rc=$frc): [lindex [split [string trim $fout] \n] end]"; return }
    }
    lassign [lydrc_split $counts $ft] nreal real aside
    set detail [join [concat [expr {[llength $real] ? [list "rules: [join $real {, }]"] : {}}] \
        [expr {[llength $aside] ? [list "set aside, each item the false-positive shape of a rule the deck codes wrongly (harness/klayout/lydrc_wrong.tcl, lydrc_filter.py): [join $aside {, }]"] : {}}]] "; "]
    row $cell klayout_lydrc $nreal [expr {$nreal == 0 && $rc == 0 ? "pass" : "fail"}] $detail
}
# own rule checks (harness/klayout/own_rules.py): one row per rule
proc do_own {cell} {
    set d [clean_dir [file join $::lay $cell own]]
    set rep [file join $d own.tsv]
    lassign [run_in $d $::hang_s klayout -b -r [file join $::etrix_root harness klayout own_rules.py] \
        -rd input=[file join $::lay $cell $cell.gds] -rd top_cell=[gds_top $cell] -rd report=$rep] rc out
    spit [file join $::lay $cell own_rules.log] $out
    if {$rc == 124} { row $cell own_rules hang fail "hang: klayout gave no answer within the hang guard of $::hang_s s"; return }
    if {$rc || ![file readable $rep]} { row $cell own_rules error fail "own rule checks failed (rc=$rc): [lindex [split [string trim $out] \n] end]"; return }
    foreach line [lrange [split [string trim [slurp $rep]] \n] 1 end] {
        lassign [split $line \t] rule n first text
        # a rule that could not be checked has no count; its reason stands
        # in the box column (x.25 without the kit GDS)
        if {![string is integer -strict $n]} {
            row $cell own_$rule error fail "not checked: $first; $text"
            continue
        }
        row $cell own_$rule $n [expr {$n == 0 ? "pass" : "fail"}] [expr {$n ? "first at $first; " : ""}]$text
    }
}
# ---- guard ring: closed tap ring around every SCR well --------------------
# On Magic's layers of the flattened read-back (harness/klayout/ring_check.py,
# exact to the 5 nm grid): every part of a deep n-well (the NPN tub), of a
# PNP's n-well island (nbase) and of the local substrate under the SUBCUT
# marker (isosubstrate, the PNP collector and trigger node) that the ring
# does not cover must lie in a hole of the ring; a gap of one grid step
# opens it.  The PNP islands inject holes into the substrate: they are what
# a latch-up guard ring is for.  Each such polygon is given to the child
# instance of the hierarchical GDS read-back whose box holds it (an SCR in a
# clamp), so a clamp with one ring open names the SCR whose ring it is, and
# the others it found closed.
proc do_guard {cell {check guardring} {types {psubdiff psubdiffcont}} {what "p+"}} {
    set top [gds_top $cell]
    set f [file join $::lay $cell readback ${top}_flat.mag]
    set gds [file join $::lay $cell readback $top.gds]
    if {![file readable $f] || ![file readable $gds]} { row $cell $check error fail "no flattened read-back"; return }
    set rep [file join $::lay $cell $check.tsv]
    file delete $rep
    lassign [run_in [file join $::lay $cell] $::hang_s klayout -b -r [file join $::etrix_root harness klayout ring_check.py] \
        -rd mag=$f -rd ring=[join $types ,] -rd inside=dnwell,nbase,isosubstrate -rd report=$rep -rd gds=$gds -rd top_cell=$top] rc out
    if {$rc == 124} { row $cell $check hang fail "hang: klayout gave no answer within the hang guard of $::hang_s s"; return }
    if {$rc || ![file readable $rep]} { row $cell $check error fail "ring check failed (rc=$rc): [lindex [split [string trim $out] \n] end]"; return }
    set lines [split [string trim [slurp $rep]] \n]
    lassign [split [lindex $lines 0] \t] v n at
    set open {}; set closed {}; set first {}
    foreach l [lrange $lines 1 end] {
        lassign [split $l \t] - oc oi ov on oat
        set who [expr {$oi eq "-" ? $oc : "$oc (instance $oi)"}]
        if {$ov eq "closed"} { lappend closed $who } else { lappend open $who; lappend first "$who at $oat um" }
    }
    if {$v eq "closed" && ![llength $open]} {
        row $cell $check closed pass "$what taps enclose $n SCR well polygon(s) (deep n-well, PNP island, local substrate; exact, 5 nm): closed around [join $closed {, }]"
    } elseif {[llength $open]} {
        row $cell $check open fail "SCR well outside the $what ring of [join $first {, }]: $what ring not closed around [join $open {, }][expr {[llength $closed] ? ", closed around [join $closed {, }]" : ""}]"
    } else {
        row $cell $check open fail "SCR well outside the $what ring at $at um (no owner found): $what ring not closed"
    }
}
# ---- LVS ----------------------------------------------------------------
# Unit fix for diodes.  The kit's Magic extract rules for the diodes say
# "a=area*1E12 p=perim*1E6", which is right only in the "ngspice(si)" style
# (area in m^2 there).  In the default style, whose lengths are in um as
# the models (scale=1u) and the cell netlists expect, Magic already
# reports um^2 / um, so the factor comes out twice: area=1e+14 for a
# 100 um^2 diode.  (The si style fixes the diodes but writes l=5.73u for
# the resistors, wrong the other way.)  So the default style is used and
# diode area/perim values are divided by 1e12 / 1e6 here, only when they
# carry that factor (area > 1e6), and every rewrite is counted in the
# detail of the lvs row.  Nothing else in the extracted netlist is touched.
proc fix_diode_units {text nvar} {
    upvar 1 $nvar n
    set n 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp {sky130_fd_pr__diode_\S+} $line] &&
            [regexp {area=([0-9.eE+-]+)} $line -> a] && $a > 1e6 &&
            [regexp {perim=([0-9.eE+-]+)} $line -> p]} {
            regsub {area=[0-9.eE+-]+} $line "area=[format %.6g [expr {$a*1e-12}]]" line
            regsub {perim=[0-9.eE+-]+} $line "perim=[format %.6g [expr {$p*1e-6}]]" line
            incr n
        }
        lappend out $line
    }
    return [join $out \n]
}
# netgen setup: the kit's, with the property tolerances of MOS and
# resistor W and L (1 %) and of diode area and perimeter (2 %) made ten
# times tighter.  The layouts draw every device from the netlists' own
# values, so every real device matches on the 5 nm grid (all cells match
# at 0.1 %); at the kit's 1 % a 1 % W error inside a child cell passed.
proc netgen_setup {} {
    set src [file join [pdk_root] sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file readable $src]} { return -code error "kit netgen setup $src missing" }
    set t [slurp $src]
    set n 0
    foreach {a b} {{\{l 0\.01\}} {{l 0.001}} {\{w 0\.01\}} {{w 0.001}} {\{area 0\.02\}} {{area 0.002}} {\{perim 0\.02\}} {{perim 0.002}}} {
        incr n [regsub -all $a $t $b t]
    }
    if {$n < 20} { return -code error "kit netgen setup $src: only $n tolerances found to tighten" }
    set dst [file join $::build kit sky130A_setup_tight.tcl]
    spit_atomic $dst $t
    return $dst
}
proc do_lvs {cell} {
    package require json
    lassign [variant_of $cell] top kv
    set d [clean_dir [file join $::lay $cell lvs]]
    set ref [file join $d ref.spice]
    set P $::params
    if {$kv ne ""} { set P [dict merge $P [kstring $P $kv]] }
    spit $ref [cells_netlist $P]
    set raw [file join $::lay $cell readback $top.spice]
    set ext [file join $d $cell.ext.spice]
    if {![file readable $raw]} { row $cell lvs error fail "extracted netlist $raw unreadable"; return }
    spit $ext [fix_diode_units [slurp $raw] ndio]
    if {[catch {netgen_setup} setup]} { row $cell lvs error fail $setup; return }
    set rep [file join $d lvs.out]
    set jf [file join $d lvs.json]
    lassign [run_in $d $::hang_s netgen -batch lvs [list $ext $top] [list $ref $top] $setup $rep -json] rc out
    spit [file join $::lay $cell netgen.log] $out
    if {$rc == 124} { row $cell lvs hang fail "hang: netgen gave no answer within the hang guard of $::hang_s s"; return }
    if {![file readable $rep] || ![file readable $jf]} { row $cell lvs error fail "netgen wrote no report (rc=$rc): [lindex [split [string trim $out] \n] end]" ; return }
    set r [slurp $rep]
    set why {}
    if {[regexp -nocase {(cannot read|No such file|error reading|Could not find)[^\n]*} $out m]} { lappend why "unreadable netlist: $m" }
    # the text report: the final verdict, and any property error at any level
    if {![regexp {Final result: Circuits match uniquely\.} $r]} {
        if {[regexp {Final result: ([^\n]*)} $r -> fr]} { lappend why $fr } else { lappend why "no final result" }
    }
    if {[regexp -nocase {property errors} $r]} { lappend why "property errors (text report)" }
    if {[regexp {Netlists do not match} $r]} { lappend why "netlists do not match" }
    if {[regexp -line {^.*(Top level cell failed pin matching|Cell pin lists for \S+ and \S+ altered|pins? (failed|fail) to match).*$} $r m]} { lappend why "pin mismatch" }
    # the JSON report: every compared circuit, at every level
    if {[catch {json::json2dict [slurp $jf]} j]} { lappend why "unreadable JSON report: $j"; set j {} }
    set ncirc 0
    foreach c $j {
        set nm [expr {[dict exists $c name] ? [lindex [dict get $c name] 0] : "(device pins)"}]
        if {[dict exists $c name]} { incr ncirc }
        if {[dict exists $c properties] && [llength [dict get $c properties]]} {
            lappend why "property errors in $nm: [string range [lindex [dict get $c properties] 0] 0 160]"
        }
        foreach {k what} {badnets "unmatched nets" badelements "unmatched devices"} {
            if {[dict exists $c $k] && [llength [dict get $c $k]]} { lappend why "$what in $nm: [llength [dict get $c $k]]" }
        }
        if {[dict exists $c nets] && [lindex [dict get $c nets] 0] != [lindex [dict get $c nets] 1]} { lappend why "net counts differ in $nm: [dict get $c nets]" }
        if {[dict exists $c devices] && [lsort [lindex [dict get $c devices] 0]] ne [lsort [lindex [dict get $c devices] 1]]} { lappend why "device counts differ in $nm" }
        if {[dict exists $c pins]} {
            lassign [dict get $c pins] pa pb
            if {[lsort $pa] ne [lsort $pb]} { lappend why "pins differ in $nm: {$pa} vs {$pb}" }
        }
    }
    if {!$ncirc} { lappend why "the JSON report compares no circuit" }
    if {$why eq {}} {
        row $cell lvs match pass "unique match at every level ($ncirc circuits: no property error, every pin, net and device matched)[expr {$ndio ? "; $ndio diode area/perim unit-fixed" : ""}]"
    } else {
        set why [lsort -unique $why]
        row $cell lvs mismatch fail "[join $why {; }] (see build/layout/$cell/lvs/lvs.out)"
    }
}
# ---- PEX ----------------------------------------------------------------
proc do_pex {cell} {
    set top [gds_top $cell]
    set f [file join $::lay $cell readback ${top}_pex.spice]
    if {![file readable $f]} { row $cell pex error fail "no parasitic netlist"; return }
    set n 0; set tot 0.0
    foreach line [split [slurp $f] \n] {
        if {[regexp {^C\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([fpa]?)} $line -> v u]} {
            incr n
            set s [dict get {f 1.0 p 1e3 a 1e-3 "" 1e15} $u]
            set tot [expr {$tot + $v*$s}]
        }
    }
    row $cell pex $n pass [format "%d parasitic C, total %.1f fF -> build/layout/%s/readback/%s_pex.spice" $n $tot $cell $top]
    if {[rc_wanted $cell]} { do_rc $cell }
}
# The R+C netlist of a clamp as the post-layout benches include it:
# build/pex/<cell>.spice = the flattened extraction (diode units fixed as
# for LVS) plus a wrapper subckt with the cell's own name and pin order
# (ports matched by name, so the benches' DUT lines serve both views).
# A variant <clamp>_k<k> (GDS top cell <clamp>) gets its own names: the
# flat subckt <clamp>_k<k>_flat and the wrapper <clamp>_k<k>, the clamp's
# pins, so that the benches include it beside the design k.
proc do_rc {cell} {
    set top [gds_top $cell]
    set f [file join $::lay $cell readback ${top}_rc.spice]
    if {![file readable $f]} {
        set lg [file join $::lay $cell extract_rc.log]
        row $cell rc error fail "no R+C netlist ($f)[expr {[file readable $lg] ? "; the extraction of the marker-free copy ended: [lindex [split [string trim [slurp $lg]] \n] end] (see $lg)" : ""}]"
        return
    }
    set t [fix_diode_units [slurp $f] ndio]
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $t -> flat ports]} { row $cell rc error fail "no .subckt in $f"; return }
    # the capacitance to the substrate: Magic's own figure per net, without
    # the coupling that extresist copied to ground (rc_substrate in
    # harness/lib.tcl says why); the .ext of the same extraction (the
    # marker-free copy's for k = 0)
    set rd [file join $::lay $cell readback [expr {[rc_stripped $cell] ? "rcx" : "."}]]
    set xf [file join $rd ${top}_flat.ext]
    if {[catch {rc_substrate $t [ext_nodes [slurp $xf]]} r]} { row $cell rc error fail "substrate C from $xf: $r"; return }
    lassign $r t csub
    set cb 0.0; set ca 0.0
    dict for {n s} $csub { set cb [expr {$cb + [lindex $s 0]}]; set ca [expr {$ca + [lindex $s 1]}] }
    # every n-well junction to the substrate that no device card models
    # (pfet bodies, n-well guard rings: class 'none' of wells.py) as the
    # kit's own junction card, area and perimeter, on the node Magic gives
    # its well: bias-dependent, with the kit's corner spread and
    # temperature law and its reverse current (the tech copy wrote no well
    # capacitance at all, nowell_tech)
    if {[catch {well_cards [file join $::lay $cell readback ${top}_wells.tsv] [file join $rd ${top}_wellnodes.txt] $t} w]} { row $cell rc error fail "n-well junctions: $w"; return }
    lassign $w wcards wnote
    set e [string last "\n.ends" $t]
    if {$e < 0} { row $cell rc error fail "no .ends in $f"; return }
    set t "[string range $t 0 $e][join $wcards \n]\n[string range $t [expr {$e+1}] end]"
    set csub_note [format "C to the substrate %.1f fF as written, %.1f fF per the .ext (no coupling copies, no well C); %s" [expr {$cb*1e15}] [expr {$ca*1e15}] $wnote]
    if {$cell ne $top} {
        if {[llength [regexp -all -line -inline {^\.subckt\s} $t]] != 1} { row $cell rc error fail "more than one .subckt in $f: the variant's flat netlist cannot be renamed"; return }
        set nf [string map [list $top $cell] $flat]
        set t [regsub -line "^(\\.subckt\\s+)${flat}(\\s)" $t "\\1$nf\\2"]
        set t [regsub -line "^(\\.ends)\\s+${flat}\\s*\$" $t "\\1 $nf"]
        set flat $nf
    }
    if {![regexp -line "^\\.subckt\\s+$top\\s+(.*)\$" [cells_netlist $::params] -> pins]} { row $cell rc error fail "cell $top not in the netlists"; return }
    set map {}
    foreach p $ports {
        if {[lsearch -exact $pins $p] < 0} { row $cell rc error fail "extracted port '$p' is not a pin of $cell ($pins)"; return }
        lappend map $p
    }
    foreach p $pins { if {$p ni $ports} { row $cell rc error fail "pin '$p' of $cell missing from the extraction"; return } }
    set nr 0; set rsum 0.0; set nc 0
    foreach line [split $t \n] {
        if {[regexp {^R\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)} $line -> v]} { incr nr; set rsum [expr {$rsum+$v}] }
        if {[regexp {^C\S*\s} $line]} { incr nc }
    }
    # R below 0.1 ohm merged (<= 2 mV each at 20 mA) and C below 0.01 fF
    # dropped: the raw netlist's 0.0005 ohm links stalled the solver.
    lassign [rc_reduce $t 0.1 1e-17] t st
    # then every node that no device touches, all of them with tau < 1 ps
    # (metal, contact and well-mesh nodes), by exact DC elimination: the
    # well meshes of the SCR tubs were 5000 R each and the NS pulse and ND
    # holding runs spent 1-30 ms per Newton iteration on 14 000 equations
    # (NS tt 27 > 10 min).  rc_eliminate keeps every IR drop between device
    # terminals; probe.tcl reads the same reduced network.
    lassign [rc_eliminate $t 1e-12 30] t se
    append t "\n* wrapper: the cell's pin order -> the extraction's port order\n.subckt $cell $pins\nXrc [join $map] $flat\n.ends $cell\n"
    spit [file join $::build pex $cell.spice] "* $cell: R+C extraction of the GDS read-back (harness/signoff.tcl do_rc, reduced by rc_reduce and rc_eliminate)\n$t"
    row $cell rc [dict get $se r] pass [format "%d R, %d C extracted; %s; %d R < 0.1 ohm merged, %d C < 0.01 fF = %.2g fF dropped; %d of %d network nodes eliminated (all that no device or pin touches; tau < 1 ps; exact at DC); for simulation %d R, %d C -> build/pex/%s.spice" \
        $nr $nc $csub_note [dict get $st rmerged] [dict get $st cdropped] [expr {([dict get $st cdrop_F]+[dict get $se cdrop_F])*1e15}] [dict get $se eliminated] [dict get $se nodes_before] [dict get $se r] [dict get $se c] $cell]
}

# ---- area per clamp variant ------------------------------------------------
# The spec row 'area' per variant k = 0..3: the bounding box of each
# variant's GDS read-back (the design k is the clamp's own cell), judged
# against the spec limit.  Written once a run has laid out all four.
proc area_rows {tops} {
    source [file join $::etrix_root spec spec.tcl]
    set lim [dict get $spec area limit]
    if {[lindex [dict get $spec area unit] 0] ne "mm^2"} { die "spec area row: unit [dict get $spec area unit], expected mm^2" }
    set lim_um2 [expr {$lim*1e6}]
    set tgt_um2 [expr {[dict get $spec area target]*1e6}]
    set have {}
    foreach line [lrange [split [string trimright [slurp $::tsv] \n] \n] 1 end] { lappend have [split $line \t] }
    foreach c {clamp_pad clamp_pwr} {
        set cells {}
        for {set k 0} {$k <= 3} {incr k} { lappend cells [expr {$k == [dict get $::params k] ? $c : "${c}_k$k"}] }
        if {[llength [lmap t $tops {expr {[lindex $t 1] in $cells ? 1 : [continue]}}]] != 4} continue
        set k 0
        foreach cell $cells {
            set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 $have $cell] area_um2]
            if {$r eq ""} { row $c area_k$k missing fail "variant k=$k ($cell) has no read-back"; incr k; continue }
            set a [lindex $r 2]
            row $c area_k$k $a [expr {[spec_verdict [dict get $spec area] [expr {$a*1e-6}]] eq "PASS" ? "pass" : "fail"}] [format "k=%d: bbox of the GDS read-back of %s, limit %.0f um2, target %.0f um2%s (spec area)" $k $cell $lim_um2 $tgt_um2 [expr {$a < $tgt_um2 ? "" : "; ABOVE TARGET"}]]
            incr k
        }
        verdict $c area
    }
}

# ---- parallel runs: one worker process per cell, NJOBS at a time ---------
# Each worker is this script on one cell with its own row file; the rows are
# merged into build/signoff.tsv and each worker's lines printed as a block.
proc merge_rows {files} {
    # the cells a worker laid out again: their earlier rows are stale
    # (drop_cell_rows); a worker's layout step always writes area_um2 or,
    # failing, a layout row
    set anew {}
    foreach f $files {
        if {![file readable $f]} continue
        foreach line [lrange [split [string trimright [slurp $f] \n] \n] 1 end] {
            lassign [split $line \t] c k
            if {$k in {area_um2 layout}} { lappend anew $c }
        }
    }
    set rows [dict create]
    if {[file readable $::tsv]} {
        foreach line [lrange [split [string trimright [slurp $::tsv] \n] \n] 1 end] {
            if {[lindex [split $line \t] 0] in $anew} continue
            dict set rows [lrange [split $line \t] 0 1] $line
        }
    }
    foreach f $files {
        if {![file readable $f]} continue
        foreach line [lrange [split [string trimright [slurp $f] \n] \n] 1 end] {
            if {$line eq ""} continue
            dict set rows [lrange [split $line \t] 0 1] $line
        }
    }
    # cells in name order (the workers finish in any order), each cell's
    # checks in the order its worker ran them (lsort is stable): the same
    # sign-off gives the same file
    set lines [lsort -command {apply {{a b} { string compare [lindex [split $a \t] 0] [lindex [split $b \t] 0] }}} [dict values $rows]]
    spit $::tsv "cell\tcheck\tvalue\tstatus\tdetail\n[join $lines \n]\n"
}
proc w_start {step cell} {
    set f [file join $::lay $cell rows.tsv]
    file mkdir [file dirname $f]
    set cmd [list | [info nameofexecutable] [info script] $step -cells $cell -tsv $f]
    set ch [open "$cmd 2>@1" r]
    fconfigure $ch -blocking 0
    set ::w_out($ch) ""
    fileevent $ch readable [list w_read $ch $cell $f]
    incr ::w_live
}
proc w_read {ch cell f} {
    append ::w_out($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    set out [string trimright $::w_out($ch) \n]
    unset ::w_out($ch)
    # drop the worker's own summary line; the parent prints one
    set lines [lsearch -all -inline -not -regexp [split $out \n] {^signoff \S+: }]
    if {[llength $lines]} { puts [join $lines \n] }
    flush stdout
    if {$rc} { lappend ::w_bad $cell }
    lappend ::w_files $f
    incr ::w_live -1
}
# a full sign-off of every cell says which sources it signed off
# (harness/record.tcl records only rows of the sources in the tree)
if {$::worker_tsv eq "" && $want eq {}} { spit [file join $::build signoff.sources] "[sources_fingerprint]\n" }
if {$::worker_tsv eq "" && [llength $tops] > 1 && [njobs] > 1} {
    set ::w_live 0; set ::w_bad {}; set ::w_files {}
    # longest first: the clamps build every child again
    set todo [lsort -command {apply {{a b} {
        set ka [expr {[string match clamp* [lindex $a 0]] ? 0 : 1}]
        set kb [expr {[string match clamp* [lindex $b 0]] ? 0 : 1}]
        expr {$ka - $kb}}}} $tops]
    while {[llength $todo] || $::w_live} {
        while {[llength $todo] && $::w_live < [njobs]} {
            set todo [lassign $todo t]
            w_start $step [lindex $t 1]
        }
        vwait ::w_live
    }
    merge_rows $::w_files
    if {$step in {layout all}} { area_rows $tops }
    if {$::nbad} { lappend ::w_bad area }
    # exit 3: the checks ran and some fail (a figure for the unmet list);
    # a check that cannot run dies with 2
    if {[llength $::w_bad]} { puts "signoff $step: check(s) failed in [join [lsort $::w_bad] {, }]"; exit 3 }
    puts "signoff $step: all checks passed"
    exit 0
}

# ---- steps --------------------------------------------------------------
set steps [expr {$step eq "all" ? {layout drc lvs pex} : [list $step]}]
foreach t $tops {
    lassign $t unit cell
    set ok 1
    if {"layout" in $steps || ![have_layout $cell]} { set ok [do_layout $unit $cell]; verdict $cell layout }
    if {!$ok} continue
    if {"drc" in $steps} {
        do_magic_drc $cell
        do_readback $cell
        do_klayout $cell
        do_lydrc $cell
        do_own $cell
        if {$unit in $::ring_cells} { do_guard $cell }
        if {$unit in $::nring_cells} { do_guard $cell nring {nsubdiff nsubdiffcont} n+ }
        verdict $cell drc
    }
    if {"ring" in $steps && ($unit in $::ring_cells || $unit in $::nring_cells)} {
        if {$unit in $::ring_cells} { do_guard $cell }
        if {$unit in $::nring_cells} { do_guard $cell nring {nsubdiff nsubdiffcont} n+ }
        verdict $cell ring
    }
    if {"lvs" in $steps} { do_lvs $cell; verdict $cell lvs }
    # every variant is extracted: the post-layout benches run the design k
    # at nine points and the other variants at the CI set's points
    if {"pex" in $steps} { do_pex $cell; verdict $cell pex }
}
if {$::worker_tsv eq "" && $step in {layout all}} { area_rows $tops }
if {$::nbad} { puts "signoff $step: $::nbad check(s) failed: [join $::badlist {, }]"; exit 3 }
puts "signoff $step: all checks passed"
exit 0
