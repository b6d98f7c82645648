# tests/43_wells.test -- the n-well junctions of a layout
# (harness/klayout/wells.py) on hand-made layouts (tests/cases/well_cases.py):
# every class with its area, perimeter and probe kind, the ids in the order
# of the regions' lower-left corners, every refusal (one 'wells: error:'
# line, non-zero exit, no TSV) beside a passing twin one rule edge away,
# a missing or unreadable GDS and a wrong top cell, the probe points inside
# the shapes drawn, and the same answers under klayout -b and under a
# plain Python with the klayout module.  The layouts are drawn once, by the
# first test.  A klayout -b start costs about 4 s of CPU, a Python one
# 0.3 s: the many small runs go through $PYTHON_EXE (else python3) when it
# imports the klayout module, and the last test checks that klayout -b, the
# way the sign-off runs wells.py, gives the same answers.
set ::wl_dir [file join $::build scratch wells]
set ::wl_gen [file join $::etrix_root tests cases well_cases.py]
set ::wl_py [file join $::etrix_root harness klayout wells.py]
set ::wl_err "the layouts were not drawn"
file delete -force $::wl_dir
file mkdir [file join $::wl_dir out]

# the Python that runs wells.py for the many small runs: $PYTHON_EXE, else
# python3, if it imports the klayout module; else none (klayout -b then)
set ::wl_python ""
foreach p [list [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}] python3] {
    if {$p ne "" && [auto_execok $p] ne "" && [lindex [run $p -c "import klayout.db"] 0] == 0} { set ::wl_python $p; break }
}
# the drawn layouts, or an error saying why there are none
proc wl_need {} {
    if {$::wl_err ne ""} { error "no test layouts: $::wl_err" }
}
# wells.py on a GDS with a top cell, under ::wl_python (via "python") or
# klayout -b (via "klayout", or no such Python); the out file
# (out/TAG.tsv, out_klayout/TAG.tsv under klayout -b) is deleted first;
# returns {rc output tsv}
proc wl_run {gds top {tag ""} {via python}} {
    if {$via eq "python" && $::wl_python eq ""} { set via klayout }
    set tsv [file join $::wl_dir [expr {$via eq "klayout" ? "out_klayout" : "out"}] [expr {$tag eq "" ? $top : $tag}].tsv]
    file mkdir [file dirname $tsv]
    file delete $tsv
    if {$via eq "klayout"} {
        lassign [run klayout -b -r $::wl_py -rd input=$gds -rd top=$top -rd out=$tsv] rc out
    } else {
        lassign [run $::wl_python $::wl_py $gds $top $tsv] rc out
    }
    list $rc $out $tsv
}
# wells.py on case c (its GDS, top cell c), cached: a twin serves two cases
proc wl_case {c} {
    wl_need
    if {![info exists ::wl_cache($c)]} { set ::wl_cache($c) [wl_run [file join $::wl_dir $c.gds] $c] }
    return $::wl_cache($c)
}
# the rows of a wells.py TSV as dicts keyed by its header; the header must
# be the documented one
proc wl_rows {tsv} {
    if {![file readable $tsv]} { error "no TSV $tsv" }
    set lines [split [string trim [slurp $tsv]] \n]
    set hdr [split [lindex $lines 0] \t]
    set want {id class area_um2 perim_um x_um y_um probe area_all_um2 bbox_um}
    if {$hdr ne $want} { error "TSV header '$hdr', not '$want'" }
    lmap l [lrange $lines 1 end] {
        set d [dict create]
        foreach k $hdr v [split $l \t] { dict set d $k $v }
        set d
    }
}
# a passing run of case c: its rows (the run must exit 0 and write the TSV)
proc wl_pass {c} {
    lassign [wl_case $c] rc out tsv
    if {$rc} { error "$c: wells.py failed (rc $rc): [lindex [split [string trim $out] \n] 0]" }
    wl_rows $tsv
}
# a failing run: rc non-zero, exactly one 'wells: error:' line, no success
# line, no TSV; returns the error line
proc wl_refused {what rc out tsv} {
    if {$rc == 0} { error "$what: exit 0, expected a refusal: [string trim $out]" }
    set errs [regexp -all -inline -line {^wells: error: .*$} $out]
    if {[llength $errs] != 1} { error "$what: [llength $errs] 'wells: error:' lines, not one: [string trim $out]" }
    if {[regexp -line {^wells: [0-9]+ region} $out]} { error "$what: refused and reported regions too" }
    if {[file exists $tsv]} { error "$what: refused but wrote $tsv" }
    return [lindex $errs 0]
}
# a file's bytes
proc wl_bytes {f} {
    set ch [open $f rb]; set b [read $ch]; close $ch; return $b
}
# the rectangles of case c as drawn: list of {layer x1 y1 x2 y2}
proc wl_rects {c} {
    set f [file join $::wl_dir $c.rects]
    if {![file readable $f]} { error "no $f" }
    set r {}
    foreach l [split [slurp $f] \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lappend r $l
    }
    return $r
}
# is (x y) in one of the rectangles (closed; 1e-6 um slack)?
proc wl_in {rects x y} {
    foreach b $rects {
        lassign $b x1 y1 x2 y2
        if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} { return 1 }
    }
    return 0
}
# is (x y) strictly inside one of the rectangles?
proc wl_inside {rects x y} {
    foreach b $rects {
        lassign $b x1 y1 x2 y2
        if {$x > $x1 + 1e-6 && $x < $x2 - 1e-6 && $y > $y1 + 1e-6 && $y < $y2 - 1e-6} { return 1 }
    }
    return 0
}

test well_cases_drawn {
    set ::wl_err "the generator failed"
    lassign [run klayout -b -r $::wl_gen -rd outdir=$::wl_dir] rc out
    if {$rc} { error "well_cases.py failed (rc $rc): [lindex [split [string trim $out] \n] 0]" }
    set missing {}
    foreach c {ok order dnw_nonpn dnw_nonpn_twin dnw_touch dnw_touch_twin dnw_npn_elsewhere dnw_two dnw_two_twin pnp_part pnp_part_twin
               diode_nop diode_nop_twin diode_nsdm diode_pfet diode_pfet_twin npn_nodnw npn_nodnw_twin
               diode_pfet_step npn_pfet_step thin_well thin_well_twin
               npn_pfet npn_pfet_twin two_classes two_classes_twin two_classes_npn two_classes_npn_twin npn_pnp npn_pnp_twin} {
        foreach e {gds rects} { if {![file readable [file join $::wl_dir $c.$e]]} { lappend missing $c.$e } }
    }
    if {[llength $missing]} { error "well_cases.py did not write [join $missing {, }]" }
    set ::wl_err ""
    return [string trim $out]
}

# (a) one region of every class: class, area and perimeter outside deep
# n-well (to 1e-3 um^2 / um), the whole region's area, bbox, probe kind, in
# the order of the lower-left corners (the case draws them right to left).
# The areas by hand (tests/cases/well_cases.py draw_ok): the plain well
# 10 x 4 = 40, 2*(10+4) = 28; the ring 10^2 - 6^2 = 64, 40 + 24 (both
# sides); the NPN ring 14^2 - 10^2 = 96 outside the deep n-well, its outer
# edges 56 only (hole edges over the deep n-well, the cut along its edge
# not counted), 14^2 - 8^2 = 132 in all; the well wholly over a deep n-well
# 0 and 0, 16 in all; two 4 x 4 wells, 16 and 16, the first with an n+
# tap too thin (0.095 um) to hold a point 0.05 um inside it (probe well),
# the second with one 0.105 wide (probe tap).
test wells_every_class_area_perimeter_probe {
    set want {
        {nw0 none     40 28 tap  40  0.000,0.000,10.000,4.000}
        {nw1 none     15 16 well 15  14.000,0.000,17.000,5.000}
        {nw2 none     64 64 tap  64  20.000,0.000,30.000,10.000}
        {nw3 npn_ring 96 56 tap  132 34.000,0.000,48.000,14.000}
        {nw4 npn_ring 0  0  dnw  16  53.000,1.000,57.000,5.000}
        {nw5 pnp_base 16 16 tap  16  62.000,0.000,66.000,4.000}
        {nw6 pd2nw    36 24 tap  36  70.000,0.000,76.000,6.000}
        {nw7 none     16 16 well 16  80.000,0.000,84.000,4.000}
        {nw8 none     16 16 tap  16  88.000,0.000,92.000,4.000}
    }
    set rows [wl_pass ok]
    if {[llength $rows] != [llength $want]} { error "[llength $rows] regions, not [llength $want]" }
    foreach r $rows w $want {
        lassign $w id cls a p pr aa bb
        set got [list [dict get $r id] [dict get $r class] [dict get $r probe] [dict get $r bbox_um]]
        if {$got ne [list $id $cls $pr $bb]} { error "$id: got '$got', want '[list $id $cls $pr $bb]'" }
        foreach {k v} [list area_um2 $a perim_um $p area_all_um2 $aa] {
            if {abs([dict get $r $k] - $v) > 1e-3} { error "$id ($cls): $k [dict get $r $k], want $v" }
        }
    }
    return "9 regions: none x5, npn_ring x2 (one wholly over deep n-well), pnp_base, pd2nw; ring perimeter 64 both sides, NPN ring 96 um^2 / 56 um outside deep n-well; a 0.095 um tap too thin for the probe, a 0.105 um one not"
}

# (a) ids by lower-left corner, left first, then bottom: the case gives
# the wells in the order nw2, nw1, nw0 (nw1 from a child cell), which a
# bottom-first order would also get wrong.
test wells_ids_in_order_of_lower_left_corners {
    wl_need
    # the GDS really holds them in the other order (else this proves nothing)
    set drawn [lmap l [wl_rects order] {expr {[lindex $l 0] eq "64/20" ? [join [lrange $l 1 2] ,] : [continue]}}]
    if {$drawn ne {10.000,-5.000 0.000,10.000 0.000,0.000}} { error "order.rects draws the wells as $drawn, not nw2, nw1, nw0" }
    set got [lmap r [wl_pass order] {list [dict get $r id] [dict get $r bbox_um] [dict get $r area_um2]}]
    set want {{nw0 0.000,0.000,2.000,3.000 6.0000} {nw1 0.000,10.000,4.000,14.000 16.0000} {nw2 10.000,-5.000,13.000,-1.000 12.0000}}
    if {$got ne $want} { error "ids: $got, want $want" }
    return "nw0 (0,0), nw1 (0,10) from the child cell, nw2 (10,-5)"
}

# (b) every refusal alone in its GDS: non-zero exit, one 'wells: error:'
# line naming the reason, no TSV; its twin, one rule edge away, passes with
# the class named.
foreach {wl_c wl_why wl_twin wl_tcls} {
    dnw_nonpn         {nw0 touches a deep n-well that holds no NPN (82/20)}                      dnw_nonpn_twin       npn_ring
    dnw_touch         {nw0 touches a deep n-well that holds no NPN (82/20)}                      dnw_touch_twin       none
    dnw_npn_elsewhere {nw0 touches a deep n-well that holds no NPN (82/20)}                      dnw_nonpn_twin       npn_ring
    dnw_two           {nw0 touches a deep n-well that holds no NPN (82/20)}                      dnw_two_twin         npn_ring
    pnp_part          {nw0 lies only partly under the PNP id (82/44)}                            pnp_part_twin        pnp_base
    diode_nop         {nw0 holds a diode id (81/23) without p+ diffusion under it}               diode_nop_twin       pd2nw
    diode_nsdm        {nw0 holds a diode id (81/23) without p+ diffusion under it}               diode_nop_twin       pd2nw
    diode_pfet        {nw0 (pd2nw) holds p+ diffusion outside its device id near (4.000 4.000)}  diode_pfet_twin      pd2nw
    diode_pfet_step   {nw0 (pd2nw) holds p+ diffusion outside its device id near (5.995 4.000)}  diode_pfet_twin      pd2nw
    npn_nodnw         {nw0 overlaps the NPN id (82/20) without a deep n-well}                    npn_nodnw_twin       none
    npn_pfet          {nw0 (npn_ring) holds p+ diffusion outside its device id near (0.500 5.000)} npn_pfet_twin      npn_ring
    npn_pfet_step     {nw0 (npn_ring) holds p+ diffusion outside its device id near (1.995 5.000)} npn_pfet_twin      npn_ring
    thin_well         {nw0: no interior point 0.05 um from its edges}                            thin_well_twin       none
    two_classes       {nw0 fits more than one class: pnp_base,pd2nw}                             two_classes_twin     pnp_base
    two_classes_npn   {nw0 fits more than one class: npn_ring,pd2nw}                             two_classes_npn_twin npn_ring
    npn_pnp           {nw0 fits more than one class: npn_ring,pnp_base}                          npn_pnp_twin         npn_ring
} {
    test wells_refuses_${wl_c}_twin_passes {
        lassign [wl_case $wl_c] rc out tsv
        set line [wl_refused $wl_c $rc $out $tsv]
        if {$line ne "wells: error: $wl_why"} { error "$wl_c: '$line', want 'wells: error: $wl_why'" }
        set rows [wl_pass $wl_twin]
        set got [lmap r $rows {list [dict get $r id] [dict get $r class]}]
        if {$got ne [list [list nw0 $wl_tcls]]} { error "twin $wl_twin: $got, want nw0 $wl_tcls" }
        return "'[string range $line 14 end]'; $wl_twin: nw0 $wl_tcls"
    }
}

# (c) no readable GDS, or no such top cell: one line, non-zero, no TSV
test wells_refuses_missing_or_unreadable_gds_and_wrong_top {
    wl_need
    set junk [file join $::wl_dir junk.gds]
    spit $junk "this is not a GDS file\n"
    set got {}
    foreach {what gds top pat} [list \
        missing [file join $::wl_dir no_such.gds] ok "wells: error: cannot read GDS *no_such.gds*" \
        unreadable $junk ok "wells: error: cannot read GDS *junk.gds*" \
        wrong_top [file join $::wl_dir ok.gds] no_such_top "wells: error: no cell 'no_such_top' in *ok.gds"] {
        lassign [wl_run $gds $top $what] rc out tsv
        set line [wl_refused $what $rc $out $tsv]
        if {![string match $pat $line]} { error "$what: '$line', want '$pat'" }
        lappend got "$what: '[regsub -all {[^ ']*/} [string range $line 14 end] {}]'"
    }
    return [join $got {; }]
}

# (d) every probe point on the 5 nm grid, inside its region as drawn
# (well_cases.py's .rects) with 0.05 um to spare (the point and 8 points
# around it at 0.05 um), outside deep n-well unless probe=dnw, on the n+
# tap (TAP and NSDM) for probe=tap, over deep n-well for probe=dnw.
test wells_probe_points_inside_their_regions {
    wl_need
    set n 0
    foreach c {ok order} {
        set L [dict create]
        foreach l [wl_rects $c] { dict lappend L [lindex $l 0] [lrange $l 1 end] }
        foreach k {64/20 64/18 65/44 93/44} { if {![dict exists $L $k]} { dict set L $k {} } }
        foreach r [wl_pass $c] {
            set id "$c [dict get $r id]"
            set x [dict get $r x_um]; set y [dict get $r y_um]; set pr [dict get $r probe]
            foreach v [list $x $y] {
                if {abs($v*1000 - 5*round($v*200)) > 1e-6} { error "$id: probe ($x $y) off the 5 nm grid" }
            }
            # the region's rectangles: those inside its bbox
            lassign [split [dict get $r bbox_um] ,] bx1 by1 bx2 by2
            set well [lmap b [dict get $L 64/20] {
                lassign $b x1 y1 x2 y2
                expr {$x1 >= $bx1 - 1e-6 && $y1 >= $by1 - 1e-6 && $x2 <= $bx2 + 1e-6 && $y2 <= $by2 + 1e-6 ? $b : [continue]}
            }]
            if {![llength $well]} { error "$id: no drawn n-well in its bbox [dict get $r bbox_um]" }
            set d 0.035
            foreach {dx dy} [list 0 0 0.05 0 -0.05 0 0 0.05 0 -0.05 $d $d $d -$d -$d $d -$d -$d] {
                set px [expr {$x + $dx}]; set py [expr {$y + $dy}]
                if {![wl_in $well $px $py]} { error "$id: ($px $py) near probe ($x $y) is not in the region's n-well" }
                if {$pr eq "dnw"} {
                    if {![wl_in [dict get $L 64/18] $px $py]} { error "$id: probe=dnw but ($px $py) is not over deep n-well" }
                } elseif {[wl_inside [dict get $L 64/18] $px $py]} { error "$id: probe=$pr but ($px $py) is over deep n-well" }
                if {$pr eq "tap" && !([wl_in [dict get $L 65/44] $px $py] && [wl_in [dict get $L 93/44] $px $py])} {
                    error "$id: probe=tap but ($px $py) is not on an n+ tap"
                }
            }
            incr n
        }
    }
    return "$n probe points inside their regions, 0.05 um from the edges, on the 5 nm grid"
}

# klayout -b, the sign-off's way (harness/signoff.tcl), and the plain
# Python the tests above ran wells.py under: the same TSV for ok, the same
# refusal for diode_pfet and for a wrong top cell; and the generator under
# that Python writes the same GDS bytes as under klayout -b
test wells_same_under_klayout_b_and_plain_python {
    wl_need
    set got {}
    foreach {c top} {ok ok diode_pfet diode_pfet wrong_top no_such_top} {
        set gds [file join $::wl_dir [expr {$c eq "wrong_top" ? "ok" : $c}].gds]
        set k [wl_run $gds $top $c klayout]
        set p [expr {$c eq "wrong_top" ? [wl_run $gds $top $c] : [wl_case $c]}]
        lassign $k krc kout ktsv
        lassign $p prc pout ptsv
        if {$c eq "ok"} {
            if {$krc} { error "klayout -b wells.py on ok failed: [string trim $kout]" }
            if {[wl_bytes $ktsv] ne [wl_bytes $ptsv]} { error "ok: the TSV under klayout -b differs from the one under [expr {$::wl_python eq "" ? "klayout -b" : $::wl_python}]" }
            lappend got "ok TSV"
        } else {
            set kl [wl_refused "$c under klayout -b" $krc $kout $ktsv]
            set pl [wl_refused $c $prc $pout $ptsv]
            if {$kl ne $pl} { error "$c: '$kl' under klayout -b, '$pl' under $::wl_python" }
            lappend got "$c refusal"
        }
    }
    if {$::wl_python eq ""} { return "only klayout -b here (no PYTHON_EXE or python3 with the klayout module): [join $got {, }]" }
    set d2 [file join $::wl_dir py]
    lassign [run $::wl_python $::wl_gen $d2] rc out
    if {$rc} { error "$::wl_python well_cases.py failed: [lindex [split [string trim $out] \n] 0]" }
    foreach c {ok order diode_pfet} {
        if {[wl_bytes [file join $d2 $c.gds]] ne [wl_bytes [file join $::wl_dir $c.gds]]} { error "$c.gds differs between $::wl_python and klayout -b" }
    }
    return "[join $got {, }] the same; well_cases.py under [file tail $::wl_python] writes the same GDS"
}
