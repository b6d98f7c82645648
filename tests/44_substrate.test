# tests/44_substrate.test -- the substrate extraction (harness/klayout/
# substrate.py, harness/substrate.tcl): cases with an analytic answer, its
# refusals, the network of both SCRs at every corner and temperature of
# spec/substrate.tcl (read from there), and the network in the clamps'
# post-layout netlists (build/pex_sub/, which tests/45_post.test runs).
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
# grid refinement: the coarse grid within 25 % of the fine one
proc sub_grid {rc rf} { expr {abs($rc/double($rf)-1) <= 0.25} }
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
# The networks the CI set's benches carry: corners min and open (the
# short set's, spec/substrate.tcl) at make's h 0.25 um, into build/ (the
# post-layout benches of tests/45_post.test include build/pex_sub/); and
# every corner and temperature of spec/substrate.tcl at h 0.5 um into a
# scratch folder (the 'typ' network serves make's full set only): every
# row present, finite where no neck pinches (the 'min' corner has no
# depletion), rising with temperature, and trig-vss ordered over the
# corners (more depletion and less doping never lower it)
set ::sub_h050 [file join $::sub_dir substrate_h050.tsv]
proc sub_rows {f} { lmap l [lrange [split [string trim [slurp $f]] \n] 1 end] {split $l \t} }
test substrate_network_of_both_scrs_at_every_corner_from_spec {
    source [file join $::etrix_root spec substrate.tcl]
    set ci [lsort -unique [concat {*}[dict values [dict get $substrate_bench short]]]]
    lassign [run {*}[ci_substrate_cmd]] rc out
    if {$rc} { error "harness/substrate.tcl -corners {$ci} failed: [string range $out end-300 end]" }
    # the network is in the netlists: the post-layout benches of
    # tests/45_post.test start now and run beside the tests below
    if {[lsearch -glob $::files *45_post.test] >= 0} { bg_start {*}[post_short_cmd] }
    lassign [run tclsh [file join $::etrix_root harness substrate.tcl] -h 0.5 -out $::sub_h050] rc out
    if {$rc} { error "harness/substrate.tcl -h 0.5 failed: [string range $out end-300 end]" }
    set got {}
    foreach {f corners} [list [file join $::build substrate.tsv] $ci $::sub_h050 [dict keys $substrate_corners]] {
        set byk [dict create]
        foreach r [sub_rows $f] { dict set byk [lrange $r 0 2] [lrange $r 3 5] }
        foreach cell {scr_p scr_pv scr_n} {
            foreach c $corners {
                set prev {}
                foreach t [lsort -real $substrate_temps] {
                    if {![dict exists $byk [list $cell $c $t]]} { error "[file tail $f]: no row $cell $c $t" }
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
        lappend got "[file tail $f]: [join [lmap c $corners {expr {"$c [lindex [dict get $byk [list scr_p $c 27]] 0]"}}] {, }] ohm (scr_p trig-vss, 27 C)"
    }
    return [join $got "; "]
}

# the extraction against the hand analysis (analysis/substrate.tcl), two
# methods: where the hand analysis finds a neck narrower than twice the
# depletion, the extraction's trigger tap is cut from the bulk (trig-vss
# open, or at least 20 x its 'min' value; every corner at h 0.5 um); where
# none is, trig-vss at 27 C within 35 % of the closed form (x2 or /2 falls
# outside), at make's h 0.25 um; and the figure against grid refinement:
# the 'min' corner at h 0.5 um within 25 % of h 0.25 um (17 % measured,
# cells/scr_p/NOTES.md: the corners' spread is 60x)
test substrate_extraction_beside_the_hand_analysis {
    source [file join $::etrix_root spec substrate.tcl]
    set hand $::hand
    if {![dict size $hand]} { error "no hand analysis (analysis/substrate.tcl failed)" }
    set fine [dict create]; set coarse [dict create]
    foreach r [sub_rows [file join $::build substrate.tsv]] { dict set fine [lrange $r 0 2] [lindex $r 3] }
    foreach r [sub_rows $::sub_h050] { dict set coarse [lrange $r 0 2] [lindex $r 3] }
    set got {}
    foreach cell {scr_p scr_pv scr_n} {
        if {![dict exists $fine [list $cell min 27]] || ![dict exists $coarse [list $cell min 27]]} { error "no $cell min 27 C in the extractions (the test above writes them)" }
        set rmin [dict get $coarse [list $cell min 27]]
        foreach c [dict keys $substrate_corners] {
            set r [dict get $coarse [list $cell $c 27]]
            if {[dict get $hand pinched_$c]} {
                if {![sub_cut $r $rmin]} { error "$cell $c: the hand analysis finds a neck pinched, the extraction gives trig-vss $r ohm (min $rmin)" }
            } else {
                if {$r eq "inf"} { error "$cell $c: no neck pinched by hand, the extraction cuts the trigger tap" }
                if {$c eq "min"} {
                    set h [dict get $hand r_trig_vss_min]
                    set rf [dict get $fine [list $cell min 27]]
                    if {![sub_agree $rf $h]} { error "$cell: trig-vss $rf ohm extracted (h 0.25 um), [format %.4g $h] by hand" }
                    if {![sub_grid $r $rf]} { error "$cell: trig-vss $r ohm at h 0.5 um against $rf at h 0.25 um: the grid moves it more than 25 %" }
                    lappend got [format "%s min %.4g ohm at h 0.25 um, hand %.4g (%+.0f %%), h 0.5 um %.4g (%+.0f %%)" $cell $rf $h [expr {($rf/$h-1)*100}] $r [expr {($r/$rf-1)*100}]]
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
    # grid refinement within 25 %, on each side
    foreach {r ok} {1.24 1 1.26 0 0.76 1 0.74 0} { if {[sub_grid [expr {$r*1000}] 1000] != $ok} { error "sub_grid at x$r gave [sub_grid [expr {$r*1000}] 1000]" } }
    # above 1 Tohm no path
    if {[sub_value 1e12 1.0] eq "inf" || [sub_value 1.001e12 1.0] ne "inf" || [sub_value inf 1.0] ne "inf"} { error "the 1 Tohm edge: [sub_value 1e12 1.0] / [sub_value 1.001e12 1.0]" }
    # the narrowest neck, its name and width, whichever order the necks come in
    foreach order {{a 1.27 b 1.74} {b 1.74 a 1.27}} {
        if {[narrowest_neck $order] ne {a 1.27}} { error "narrowest of {$order}: [narrowest_neck $order]" }
    }
    # pinched one step past twice the depletion, open one step inside
    foreach {w ok} {0.640 1 0.630 0} { if {[pinched {a 1.27 b 1.74} $w] != $ok} { error "pinched at w $w gave [pinched {a 1.27 b 1.74} $w]" } }
    return "35 % both sides (1.34/1.36, 0.66/0.64), grid 25 % (1.24/1.26, 0.76/0.74), 20 x min (20100/19900, inf), 1 Tohm (1e12 finite, 1.001e12 open), narrowest in both orders, pinch at 2w = 1.28 / 1.26 um against 1.27"
}

# ---- the network in the post-layout netlists ---------------------------------
# Every clamp netlist with the network (<dir>/<clamp>_<corner>.spice) holds,
# for each SCR on a tap net of spec/substrate.tcl, one Rsub card from each
# of its PNPs' collector nodes (as many as the plain R+C netlist has PNPs on
# that net) to vss, whose parallel value at 27 C is the extraction's R_sub
# at that corner (tsv, reduced onto the tap: sub_reduce) within 0.1 %; where
# R_sub is open, no card and the 'open' comment.  Returns a line per clamp.
# the netlist's R_sub (its cards in parallel) against the extraction's:
# within 0.1 % (the cards are written to 6 digits)
proc sub_par_agrees {got want} { expr {abs($got/$want - 1) <= 1e-3} }
# ngspice's R_sub at a temperature against the extraction's: within 0.2 %
# (build/substrate.tsv's four digits)
proc sub_temp_agrees {got want} { expr {abs($got/$want - 1) <= 2e-3} }
proc check_sub_netlists {dir tsv} {
    source [file join $::etrix_root spec substrate.tcl]
    set rows [lmap l [lrange [split [string trim [slurp $tsv]] \n] 1 end] {split $l \t}]
    set got {}
    # the design k and every variant the sign-off extracted (<clamp>_k<k>)
    set vj {}
    dict for {flat taps} $substrate_taps_post {
        set clamp [string map {_flat ""} $flat]
        lappend vj $clamp $taps
        foreach v [lsort [glob -nocomplain -tails -directory [file join [file dirname $dir] pex] ${clamp}_k\[0-3\].spice]] { lappend vj [file rootname $v] $taps }
    }
    foreach {clamp taps} $vj {
        set plain [slurp [file join [file dirname $dir] pex $clamp.spice]]
        foreach c [lsort -unique [lmap r $rows {lindex $r 1}]] {
            set f [file join $dir ${clamp}_$c.spice]
            if {![file readable $f]} { error "no netlist with the substrate network $f" }
            set t [slurp $f]
            dict for {net cell} $taps {
                set npnp 0
                foreach {- col} [regexp -all -inline -line {^X\S+ (\S+) \S+ \S+ sky130_fd_pr__pnp_05v5_\S+} $plain] {
                    regexp {^(.+)\.tx(m?[0-9]+)y(m?[0-9]+)$} $col -> col
                    if {$col eq $net} { incr npnp }
                }
                if {!$npnp} { error "$clamp: no PNP on tap net $net in the plain R+C netlist" }
                set r [lsearch -inline -all -index 1 [lsearch -inline -all -index 0 $rows $cell] $c]
                set r [lsearch -inline -index 2 $r 27]
                if {$r eq ""} { error "$tsv: no $cell $c 27 C" }
                set want [sub_reduce {*}[lrange $r 3 5]]
                set g 0.0; set n 0
                foreach {- a b v} [regexp -all -inline -line {^Rsub\d+ (\S+) (\S+) (\S+)} $t] {
                    if {$b ne "vss"} { error "$f: an Rsub card not to vss: $a $b $v" }
                    set an $a; regexp {^(.+)\.tx(m?[0-9]+)y(m?[0-9]+)$} $a -> an
                    if {$an ne $net} continue
                    set g [expr {$g + 1.0/$v}]; incr n
                }
                if {$want eq "inf"} {
                    if {$n} { error "$f: $n Rsub card(s) on $net, where R_sub of $cell is open" }
                    if {![regexp -line "^\\* Rsub: $cell tap \\S+ to vss open" $t]} { error "$f: no 'open' line for $cell" }
                    lappend got "$clamp $c $cell open"
                    continue
                }
                if {$n != $npnp} { error "$f: $n Rsub card(s) on $net ($cell), the extraction has $npnp PNP(s) there" }
                set rv [expr {1.0/$g}]
                if {![sub_par_agrees $rv $want]} { error "$f: Rsub on $net ($cell) is [format %.6g $rv] ohm in parallel, the extraction's R_sub [format %.6g $want]" }
                lappend got [format "%s %s %s %.4g ohm (%d cards)" $clamp $c $cell $rv $n]
            }
        }
    }
    return $got
}
test substrate_network_is_in_every_post_layout_netlist {
    set got [check_sub_netlists [file join $::build pex_sub] [file join $::build substrate.tsv]]
    return "[llength $got] SCR x corner entries: [join [lrange $got 0 3] {; }] ..."
}
fault substrate_network_dropped "the substrate network in every post-layout netlist (tests/44_substrate.test)"
test fault_substrate_network_left_out_fails_the_netlist_check {
    set d [scratch_tree sub_dropped]
    apply_patch $d substrate_network_dropped
    file mkdir [file join $d build pex]
    foreach c {clamp_pad clamp_pwr} { file copy [file join $::build pex $c.spice] [file join $d build pex] }
    file copy [file join $::build substrate.tsv] [file join $d build]
    set cs [lsort -unique [lmap r [sub_rows [file join $d build substrate.tsv]] {lindex $r 1}]]
    lassign [run tclsh [file join $d harness substrate.tcl] -solve 0 -corners $cs] rc out
    if {$rc} { error "the netlists were not written: $out" }
    if {![catch {check_sub_netlists [file join $d build pex_sub] [file join $d build substrate.tsv]} e]} { error "netlists without the network passed the check" }
    caught substrate_network_dropped $e
}
# the netlist's R_sub at every bench temperature, by ngspice (the cards'
# own temperature law) against the extraction's value at that temperature
# (build/substrate.tsv reduced onto the tap): within 0.2 % (the table's four
# digits); each SCR's cards tied to one node through 0 V sources
test substrate_network_temperature_law_by_ngspice {
    source [file join $::etrix_root spec substrate.tcl]
    set rows [lmap l [lrange [split [string trim [slurp [file join $::build substrate.tsv]]] \n] 1 end] {split $l \t}]
    set t [slurp [file join $::build pex_sub clamp_pad_min.spice]]
    set deck "* R_sub of clamp_pad at corner min, alone\n"
    set i 0
    dict for {net cell} [dict get $substrate_taps_post clamp_pad_flat] {
        foreach {line a v} [regexp -all -inline -line {^Rsub\d+ (\S+) vss (\S+ tc1=\S+ tc2=\S+)$} $t] {
            set an $a; regexp {^(.+)\.tx(m?[0-9]+)y(m?[0-9]+)$} $a -> an
            if {$an ne $net} continue
            append deck "R[incr i] n$i 0 $v\nVt$i $cell n$i 0\n"
        }
        append deck "Vs_$cell $cell 0 1\n"
    }
    if {!$i} { error "no Rsub card in build/pex_sub/clamp_pad_min.spice" }
    append deck ".control\n"
    # the SCR cells whose networks clamp_pad holds (spec/substrate.tcl)
    set cells [dict values [dict get $substrate_taps_post clamp_pad_flat]]
    foreach tc $substrate_temps { append deck "option temp=$tc\nop\nprint [join [lmap c $cells {string cat "1/(-i(vs_$c))"}]]\n" }
    append deck ".endc\n.end\n"
    set f [file join $::sub_dir rsub_temp.sp]
    spit $f $deck
    lassign [run ngspice -b $f] rc out
    set vals [regexp -all -inline -line {^1/\(-i\(vs_(scr_[a-z]+)\)\) = (\S+)} $out]
    if {[llength $vals] != 3*[llength $cells]*[llength $substrate_temps]} { error "ngspice gave [expr {[llength $vals]/3}] values: [string range $out end-300 end]" }
    set got {}
    set k 0
    foreach tc $substrate_temps {
        foreach c $cells {
            if {[lindex $vals [expr {$k*3+1}]] ne $c} { error "ngspice's value [expr {$k+1}] is for [lindex $vals [expr {$k*3+1}]], want $c" }
            set r [lindex $vals [expr {$k*3+2}]]; incr k
            set row [lsearch -inline -index 2 [lsearch -inline -all -index 1 [lsearch -inline -all -index 0 $rows $c] min] $tc]
            set want [sub_reduce {*}[lrange $row 3 5]]
            if {![sub_temp_agrees $r $want]} { error "$c at $tc C: ngspice reads [format %.5g $r] ohm, the extraction's R_sub is [format %.5g $want]" }
            lappend got [format "%s %s C %.4g" $c $tc $r]
        }
    }
    return [join $got "; "]
}
# the netlist writer refuses what it cannot place, and the reduction and
# temperature law at their edges
test substrate_netlist_writer_refuses_and_reduces {
    set txt ".subckt scr_p an cat ptrig nw vss\nXq ptrig nw an sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2\n.ends\n"
    set rv [dict create scr_p {1000 0 0}]
    set ok [sub_netlist $txt {scr_p {ptrig scr_p}} $rv]
    if {![regexp -line {^Rsub1 ptrig vss 1000 tc1=0 tc2=0$} $ok]} { error "one PNP m=2: [string trim $ok]" }
    # two PNPs of m 1 on one tap: 2 R each, 1000 ohm in parallel
    set two ".subckt f a vss\nX1 t.tx1y1 b a sky130_fd_pr__pnp_05v5_W3p40L3p40\nX2 t.tx1y2 b a sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n"
    set o2 [sub_netlist $two {f {t scr_p}} $rv]
    if {[llength [regexp -all -inline -line {^Rsub\d \S+ vss 2000 } $o2]] != 2} { error "two PNPs: [string trim $o2]" }
    set got {}
    foreach {what t taps} [list \
        "a PNP collector on an unknown net" ".subckt scr_p an cat ptrig nw vss\nXq x nw an sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n" {scr_p {ptrig scr_p}} \
        "a tap net without a PNP" ".subckt scr_p an cat ptrig nw vss\nXq vss nw an sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n" {scr_p {ptrig scr_p}} \
        "a subckt of the taps missing" ".subckt other a vss\n.ends\n" {scr_p {ptrig scr_p}}] {
        if {![catch {sub_netlist $t $taps $rv} e]} { error "$what: accepted" }
        lappend got "$what: $e"
    }
    # reduction: open paths
    foreach {a b c want} {1000 inf inf 1000 inf 1000 1000 2000 inf inf 5 inf inf 1000 inf inf 1000 1000 1000 666.667} {
        set r [sub_reduce $a $b $c]
        if {($want eq "inf") != ($r eq "inf") || ($want ne "inf" && abs($r - $want) > 1e-3)} { error "sub_reduce $a $b $c = $r, want $want" }
    }
    # temperature law: exact at the three temperatures, whichever order they come in
    foreach vals {{-40 500 27 1000 125 2000} {125 2000 -40 500 27 1000}} {
        lassign [sub_tc $vals] r0 tc1 tc2
        foreach {tc want} {-40 500 27 1000 125 2000} {
            set d [expr {$tc - 27.0}]
            if {abs($r0*(1 + $tc1*$d + $tc2*$d*$d) - $want) > 1e-6} { error "sub_tc {$vals} misses $want at $tc C" }
        }
    }
    if {[sub_tc {-40 inf 27 inf 125 inf}] ne "inf"} { error "an open network at every temperature is not open" }
    if {![catch {sub_tc {-40 1 27 inf 125 1}}]} { error "open at one temperature only accepted" }
    if {![catch {sub_tc {-40 1 125 1}}]} { error "two temperatures accepted" }
    return [join $got "; "]
}

# The netlist check at its edge, on one item: in a scratch copy of the
# post-layout netlists, scr_pv's cards in clamp_pad at corner min scaled so
# that their parallel value is 0.09 % and 0.11 % off, up and down; every
# other SCR and corner as written.  Inside passes, past fails, and the
# failure names that one netlist.
test substrate_netlist_check_bites_at_its_edge_on_one_item {
    set d [file join $::sub_dir edge]
    file delete -force $d
    file mkdir [file join $d pex]
    foreach f [glob -directory [file join $::build pex] *.spice] { file copy $f [file join $d pex] }
    set f0 [file join $::build pex_sub clamp_pad_min.spice]
    set t0 [slurp $f0]
    set got {}
    foreach {e pass} {0.0009 1 -0.0009 1 0.0011 0 -0.0011 0} {
        file delete -force [file join $d pex_sub]
        file mkdir [file join $d pex_sub]
        foreach f [glob -directory [file join $::build pex_sub] *.spice] { file copy $f [file join $d pex_sub] }
        set n 0
        set lines [lmap l [split $t0 \n] {
            if {[regexp {^(Rsub\d+) (\S+) vss (\S+) (.*)$} $l -> nm a v rest]} {
                set an $a; regexp {^(.+)\.tx(m?[0-9]+)y(m?[0-9]+)$} $a -> an
                if {$an eq "ptrig"} { incr n; set l [format "%s %s vss %.9g %s" $nm $a [expr {$v*(1+$e)}] $rest] }
            }
            set l
        }]
        if {!$n} { error "no Rsub card on ptrig in $f0" }
        spit [file join $d pex_sub clamp_pad_min.spice] [join $lines \n]
        set r [catch {check_sub_netlists [file join $d pex_sub] [file join $::build substrate.tsv]} msg]
        if {$pass && $r} { error "scr_pv's R_sub [expr {$e*100}] % off failed the check: $msg" }
        if {!$pass && !$r} { error "scr_pv's R_sub [expr {$e*100}] % off passed the check" }
        if {!$pass && ![string match "*clamp_pad_min.spice*ptrig*scr_pv*" $msg]} { error "failed, but not on the planted netlist: $msg" }
        lappend got "[expr {$e*100}] %: [expr {$pass ? "pass" : "fail"}]"
    }
    return [join $got {; }]
}
# the temperature-law comparison at its 0.2 % edge, both sides
test substrate_temperature_law_tolerance_edges {
    set got {}
    foreach {x ok} {1.0019 1 0.9981 1 1.0021 0 0.9979 0} {
        if {[sub_temp_agrees [expr {1000.0*$x}] 1000.0] != $ok} { error "ngspice's R_sub x$x judged [expr {$ok ? "off" : "agreeing"}]" }
        lappend got "x$x [expr {$ok ? "agrees" : "off"}]"
    }
    return [join $got {; }]
}
