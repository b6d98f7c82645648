# tests/47_substrate.test -- the substrate extraction (harness/klayout/
# substrate.py, harness/substrate.tcl): cases with an analytic answer, its
# refusals, and the network of both SCRs at every corner and temperature of
# spec/substrate.tcl (read from there).
set ::sub_dir [file join $::build scratch substrate]
file delete -force $::sub_dir
file mkdir $::sub_dir
# a case as Magic .mag text: layers -> list of {x1 y1 x2 y2} in um
proc sub_mag {name layers} {
    set t "magic\ntech sky130A\n"
    dict for {l rs} $layers {
        append t "<< $l >>\n"
        foreach r $rs { append t "rect [join [lmap v $r {expr {round($v*200)}}]]\n" }
    }
    append t "<< end >>\n"
    set f [file join $::sub_dir $name.mag]
    spit $f $t
    return $f
}
# solve; returns the report as a dict, or raises with the solver's reason
proc sub_solve {name mag params} {
    set rep [file join $::sub_dir $name.tsv]
    file delete $rep
    lassign [run klayout -b -r [file join $::etrix_root harness klayout substrate.py] -rd mag=$mag -rd report=$rep -rd params=$params] rc out
    if {![file readable $rep]} { error "no report for $name (rc $rc): [string range $out end-200 end]" }
    set lines [split [string trim [slurp $rep]] \n]
    if {[lindex $lines 0] ne "ok"} { error "SOLVER: [lindex $lines 0]" }
    set d [dict create]
    foreach l [lrange $lines 1 end] { dict set d {*}[split $l \t] }
    return $d
}
# the hand analysis first (analysis/substrate.tcl): its resistivity and
# depletion widths are what the extraction is held against, and the
# extraction takes its depletion widths from it
lassign [run tclsh [file join $::etrix_root analysis substrate.tcl]] rc out
set ::hand [dict create]
if {!$rc} {
    foreach l [lrange [split [string trim [slurp [file join $::build substrate_hand.tsv]]] \n] 1 end] { dict set ::hand {*}[lrange [split $l \t] 0 1] }
}
proc hand {name} {
    if {![dict exists $::hand $name]} { error "the hand analysis (analysis/substrate.tcl) gives no $name" }
    dict get $::hand $name
}
# background resistivity of the 'min' corner (8e14), ohm um, by hand
proc rho_um {} { expr {[hand rho_min]*1e4} }
# the two judgements of the extraction against the hand analysis:
# agreement of a resistance within 35 % (x2 and /2 fall outside), and a
# trigger tap 'cut from the bulk' (open, or at least 20 x its 'min' value)
proc sub_agree {r h} { expr {abs($r/double($h)-1) <= 0.35} }
proc sub_cut {r rmin} { expr {$r eq "inf" || $r >= 20.0*$rmin} }
set ::uniform "pw_pk 0 wdep 0 need_c 0 window all"

# a bar 20 x 2 x 1 um between two plane contacts 1 um wide at its ends:
# R = rho L / A, L between the contact cells' centres (18.25 um at h 0.25)
test substrate_bar_between_plane_contacts_is_rho_L_over_A {
    set m [sub_mag bar {isosubstrate {{0 0 2 2}} psubdiff {{0 0 1 2} {19 0 20 2}}}]
    set r [dict get [sub_solve bar $m "$::uniform plane 1 depth 1.0 zfine 1.0 dz0 0.1 h 0.25"] r_trig_vss]
    set want [expr {[rho_um]*18.25/(2.0*1.0)}]
    if {abs($r/$want-1) > 0.005} { error "R $r ohm, rho L / A $want ohm" }
    # the resistivity itself against the documented figure (FIELD_NOTES:
    # about 17 ohm cm at 8e14 cm^-3, 27 C)
    set rho_cm [expr {$r*2.0/18.25*1e-4}]
    if {abs($rho_cm/17.0-1) > 0.05} { error "rho $rho_cm ohm cm from the bar, documented about 17" }
    return [format "R %.4g ohm, rho L/A %.4g ohm (%.2f %%); rho %.2f ohm cm (documented about 17)" $r $want [expr {($r/$want-1)*100}] $rho_cm]
}
# a disk contact of radius 1.5 um on a half-space, the return a full-depth
# wall 12 um away: R = rho/(4a) - rho/(2 pi d), within 3 %, at two grids
test substrate_disk_on_a_half_space_is_rho_over_4a_at_two_grids {
    set a 1.5; set W 24.0; set c [expr {$W/2}]
    set disk {}
    for {set i 0} {$i < 60} {incr i} {
        set y0 [expr {-$a + $i*0.05}]; set ym [expr {$y0 + 0.025}]
        set hw [expr {sqrt(max($a*$a-$ym*$ym, 0.0))}]
        lappend disk [list [expr {$c-$hw}] [expr {$c+$y0}] [expr {$c+$hw}] [expr {$c+$y0+0.05}]]
    }
    set ring [list [list 0 0 $W 0.25] [list 0 [expr {$W-0.25}] $W $W] [list 0 0 0.25 $W] [list [expr {$W-0.25}] 0 $W $W]]
    set m [sub_mag disk [dict create isosubstrate [list [list [expr {$c-$a-0.5}] [expr {$c-$a-0.5}] [expr {$c+$a+0.5}] [expr {$c+$a+0.5}]]] psubdiff [concat $disk $ring]]]
    set rho [rho_um]
    set want [expr {$rho/(4*$a) - $rho/(2*3.14159265*$c)}]
    set got {}
    foreach h {0.4 0.2} {
        set r [dict get [sub_solve disk_$h $m "$::uniform plane_vss 1 depth 12 h $h"] r_trig_vss]
        if {abs($r/$want-1) > 0.03} { error "h $h um: R $r ohm, analytic $want ohm" }
        lappend got [format "h %s: %.4g ohm (%+.1f %%)" $h $r [expr {($r/$want-1)*100}]]
    }
    return "rho/(4a) - rho/(2 pi d) = [format %.4g $want] ohm; [join $got {, }]"
}
# refusals: a layout without a SUBCUT region, without a trigger tap, without
# VSS taps or without a PNP island gives no number; nor does a garbled or
# missing file
test substrate_refuses_a_layout_it_cannot_extract {
    set ok {isosubstrate {{0 0 4 4}} psubdiff {{1 1 2 2} {8 0 9 4}} nbase {{2.5 0 3.5 4}}}
    set cases [dict create \
        no_subcut    [list [dict remove $ok isosubstrate] "no SUBCUT region"] \
        no_trig_tap  [list [dict replace $ok psubdiff {{8 0 9 4}}] "no p+ tap inside the SUBCUT region"] \
        no_vss_tap   [list [dict replace $ok psubdiff {{1 1 2 2}}] "no VSS tap"] \
        no_island    [list [dict remove $ok nbase] "no PNP n-well island"]]
    set got {}
    dict for {n v} $cases {
        lassign $v layers why
        if {![catch {sub_solve $n [sub_mag $n $layers] "h 0.25 depth 6 margin 4"} e]} { error "$n: a figure came out: $e" }
        if {![string match "*$why*" $e]} { error "$n: refused for another reason: $e" }
        lappend got $n
    }
    set g [file join $::sub_dir garbled.mag]
    spit $g "magic\n<< psubdiff >>\nrect 0 0 x 5\n<< end >>\n"
    foreach {n f} [list garbled $g missing [file join $::sub_dir none.mag]] {
        if {![catch {sub_solve $n $f "h 0.25"} e]} { error "$n: a figure came out" }
        if {![string match "SOLVER: error*" $e]} { error "$n: not the solver's error line: $e" }
        lappend got $n
    }
    return "refused: [join $got {, }]"
}
# the network of both SCRs at every corner and temperature of spec/substrate.tcl
# (h 0.5 um here; make substrate runs 0.25): every row present, finite
# where no neck pinches (the 'min' corner has no depletion), ordered in
# temperature (resistance rises with T), and trig-vss ordered over the
# corners (more depletion and less doping never lower it)
test substrate_network_of_both_scrs_at_every_corner_from_spec {
    source [file join $::etrix_root spec substrate.tcl]
    lassign [run tclsh [file join $::etrix_root harness substrate.tcl] -h 0.5] rc out
    if {$rc} { error "harness/substrate.tcl failed: [string range $out end-300 end]" }
    set rows [lmap l [lrange [split [string trim [slurp [file join $::build substrate.tsv]]] \n] 1 end] {split $l \t}]
    set byk [dict create]
    foreach r $rows { dict set byk [lrange $r 0 2] [lrange $r 3 5] }
    set corners [dict keys $substrate_corners]
    foreach cell {scr_p scr_n} {
        foreach c $corners {
            set prev {}
            foreach t [lsort -real $substrate_temps] {
                if {![dict exists $byk [list $cell $c $t]]} { error "no row $cell $c $t" }
                set v [dict get $byk [list $cell $c $t]]
                foreach x $v { if {$x ne "inf" && (![string is double -strict $x] || $x <= 0)} { error "$cell $c $t: $v" } }
                if {$c eq "min" && "inf" in $v} { error "$cell min $t: a pinched path with no depletion: $v" }
                if {$prev ne {}} {
                    foreach a $prev b $v { if {$a ne "inf" && $b ne "inf" && $b <= $a} { error "$cell $c: not rising with temperature: $prev then $v" } }
                }
                set prev $v
            }
            foreach t $substrate_temps {
                set rtv [lindex [dict get $byk [list $cell $c $t]] 0]
                set k [lsearch $corners $c]
                if {$k > 0} {
                    set lo [lindex [dict get $byk [list $cell [lindex $corners [expr {$k-1}]] $t]] 0]
                    if {$lo ne "inf" && $rtv ne "inf" && $rtv < $lo} { error "$cell $t: trig-vss $rtv at $c below $lo at [lindex $corners [expr {$k-1}]]" }
                    if {$lo eq "inf" && $rtv ne "inf"} { error "$cell $t: trig-vss open at [lindex $corners [expr {$k-1}]], $rtv at $c" }
                }
            }
        }
    }
    set ex [lmap c $corners {expr {"$c [lindex [dict get $byk [list scr_p $c 27]] 0]"}}]
    return "[llength $rows] rows ([llength $corners] corners x [llength $substrate_temps] temperatures x 2 SCRs); scr_p trig-vss at 27 C: [join $ex {, }] ohm"
}

# the extraction against the hand analysis (analysis/substrate.tcl), two
# methods: where the hand analysis finds a neck narrower than twice the
# depletion, the extraction's trigger tap is cut from the bulk (trig-vss
# open, or at least 20 x its 'min' value); where none is, trig-vss at 27 C
# within 35 % of the closed form (x2 or /2 falls outside), the 'min' corner
# solved again at make's h 0.25 um (at 0.5 um it reads 17 % higher,
# cells/scr_p/NOTES.md)
test substrate_extraction_beside_the_hand_analysis {
    source [file join $::etrix_root spec substrate.tcl]
    set hand $::hand
    if {![dict size $hand]} { error "no hand analysis (analysis/substrate.tcl failed)" }
    set f [file join $::build substrate.tsv]
    if {![file readable $f]} { error "no build/substrate.tsv (the extraction test above writes it)" }
    set ext [dict create]
    foreach l [lrange [split [string trim [slurp $f]] \n] 1 end] { set r [split $l \t]; dict set ext [lrange $r 0 2] [lindex $r 3] }
    set f25 [file join $::sub_dir substrate_min_h025.tsv]
    lassign [run tclsh [file join $::etrix_root harness substrate.tcl] -corners min -h 0.25 -out $f25] rc out
    if {$rc} { error "the 'min' corner at h 0.25 failed: [string range $out end-300 end]" }
    set fine [dict create]
    foreach l [lrange [split [string trim [slurp $f25]] \n] 1 end] { set r [split $l \t]; dict set fine [lrange $r 0 2] [lindex $r 3] }
    set got {}
    foreach cell {scr_p scr_n} {
        set rmin [dict get $ext [list $cell min 27]]
        foreach c [dict keys $substrate_corners] {
            set r [dict get $ext [list $cell $c 27]]
            if {[dict get $hand pinched_$c]} {
                if {![sub_cut $r $rmin]} { error "$cell $c: the hand analysis finds a neck pinched, the extraction gives trig-vss $r ohm (min $rmin)" }
            } else {
                if {$r eq "inf"} { error "$cell $c: no neck pinched by hand, the extraction cuts the trigger tap" }
                if {$c eq "min"} {
                    set h [dict get $hand r_trig_vss_min]
                    set r [dict get $fine [list $cell min 27]]
                    if {![sub_agree $r $h]} { error "$cell: trig-vss $r ohm extracted (h 0.25 um), [format %.4g $h] by hand" }
                    lappend got [format "%s min %.4g ohm at h 0.25 um, hand %.4g (%+.0f %%)" $cell $r $h [expr {($r/$h-1)*100}]]
                }
            }
        }
    }
    set p [lmap c [dict keys $substrate_corners] {expr {[dict get $hand pinched_$c] ? $c : [continue]}}]
    return "[join $got {; }]; pinched by hand and cut in the extraction: [join $p {, }]"
}

# the judgements themselves at their edges, and the picks on unequal inputs
# in both orders
test substrate_judgements_bite_just_past_their_edges {
    source [file join $::etrix_root analysis substrate.tcl]
    source [file join $::etrix_root harness substrate.tcl]
    set got {}
    # agreement within 35 %, on each side
    foreach {r ok} {1.34 1 1.36 0 0.66 1 0.64 0} { if {[sub_agree [expr {$r*1000}] 1000] != $ok} { error "sub_agree at x$r gave [sub_agree [expr {$r*1000}] 1000]" } }
    # cut from the bulk: open, or 20 x 'min'
    foreach {r ok} {20100 1 19900 0 inf 1} { if {[sub_cut $r 1000] != $ok} { error "sub_cut of $r against 1000 gave [sub_cut $r 1000]" } }
    # above 1 Tohm no path
    if {[sub_value 1e12 1.0] eq "inf" || [sub_value 1.001e12 1.0] ne "inf" || [sub_value inf 1.0] ne "inf"} { error "the 1 Tohm edge: [sub_value 1e12 1.0] / [sub_value 1.001e12 1.0]" }
    # the narrowest neck, its name and width, whichever order the necks come in
    foreach order {{a 1.27 b 1.74} {b 1.74 a 1.27}} {
        if {[narrowest_neck $order] ne {a 1.27}} { error "narrowest of {$order}: [narrowest_neck $order]" }
    }
    # pinched one step past twice the depletion, open one step inside
    foreach {w ok} {0.640 1 0.630 0} { if {[pinched {a 1.27 b 1.74} $w] != $ok} { error "pinched at w $w gave [pinched {a 1.27 b 1.74} $w]" } }
    return "35 % both sides (1.34/1.36, 0.66/0.64), 20 x min (20100/19900, inf), 1 Tohm (1e12 finite, 1.001e12 open), narrowest in both orders, pinch at 2w = 1.28 / 1.26 um against 1.27"
}
