# tests/50_report.test -- the report is generated from the results and the
# sign-off (after tests 30 and 40 have produced them), with the client's
# figure beside ours, and every spec row present.
set tcl [info nameofexecutable]
# The reference papers: their figures are docs/tlp_reference.tsv, each
# paper found through ../shared/reference/INDEX.md by its 'cite as' name
# and cited by that name, its title and its own section, figure or table
# labels; a file name of a paper appears nowhere in the report, and no line
# of the papers' scanned text either (the scan garbles digits: "the
# temperature of 256" for 25 C).  The check returns the reason it fails
# ("" when the report cites both papers cleanly).
proc ref_check {md} {
    if {[regexp -line {^REFERENCE (MISSING|MISMATCH): .*$} $md m]} { return $m }
    set i [string first "\n## TLP-style" $md]
    if {$i < 0} { return "no TLP section" }
    set j [string first "\n## " $md [expr {$i + 1}]]
    set tlp [string range $md $i [expr {$j > $i ? $j : "end"}]]
    foreach {what pat} {
        "the DDSCR paper by its title" {*The DDSCR paper, "Design of ESD Protection Device for High Speed and Very Small Snapback DDSCR"*}
        "the DDSCR paper's Tab. 1 with DUT3" "*\nTab. 1:*| DUT3 | TLP | 5.56 V | 4.23 V | 4.67 A |*"
        "the STSCR paper by its title" {*The STSCR paper, "Latchup-free ESD protection design with complementary substrate-triggered SCR devices"*}
        "the STSCR paper's Fig. 6 holding voltages" "*section II.B, Fig. 6:*| 25 C | 3.2 V |*"
        "the STSCR paper's Fig. 20 clamped voltages" "*section IV.B, Fig. 20:*| 4.3 V |*"
        "why the TLP holding voltage lies below the DC one" "*Why the TLP holding voltage*bypass*bare SCR*after the detector has released*"
    } { if {![string match $pat $tlp]} { return "the TLP section lacks $what" } }
    foreach g {"temperature of 256" "28C" "Theld" "OCR"} { if {[string first $g $tlp] >= 0} { return "the TLP section holds scanned text: '$g'" } }
    if {[regexp -line {^> } $tlp]} { return "the TLP section quotes lines of a scanned paper" }
    set idx [file join $::etrix_root .. shared reference INDEX.md]
    set files [lmap l [split [slurp $idx] \n] {expr {[regexp {^\|[^|]*\|\s*(\S+\.txt)\s*\|} $l -> f] ? $f : [continue]}}]
    foreach f $files { if {[string first $f $md] >= 0} { return "the report names a paper by its file name $f" } }
    if {[regexp {[0-9]{3}_[0-9a-f]{16}} $md m]} { return "the report names a paper by a numbered file name: $m" }
    return ""
}
test report_generated_from_results {
    lassign [run $tcl [file join $::etrix_root harness report.tcl]] rc out
    set md [slurp [file join $::build report.md]]
    foreach id {hold_v125 pad_v_pulse settle pwrup_i glitch_latch leak_27 leak_125 area} {
        if {![string match "*| $id |*" $md]} { error "report lacks row $id" }
    }
    if {![string match "*> 1.98 V*" $md]} { error "client figure not printed" }
    if {![string match "*| area | clamp_pad |*PASS*" $md]} { error "area row of clamp_pad not PASS from the layout" }
    if {![string match "*## Post-layout (R+C extraction*| pad_v_pulse | clamp_pad |*" $md]} { error "no post-layout table beside pre-layout" }
    set r [ref_check $md]
    if {$r ne ""} { error $r }
    return [string trim $out]
}
# A missing index row or paper is one clear line in the report and fails
# the check above: the tree is copied so that its own ../shared/reference
# is a damaged copy of the real one (one row removed; then one paper removed).
test report_missing_reference_is_one_clear_line_and_fails {
    set ref [file normalize [file join $::etrix_root .. shared reference]]
    set res {}
    foreach {case cite} {row "the DDSCR paper" paper "the STSCR paper"} {
        set top [file join $::build scratch refcase_$case]
        file delete -force $top
        file mkdir [file join $top shared]
        file copy $ref [file join $top shared reference]
        set d [file join $top main]
        file mkdir $d
        foreach f {analysis cells spec harness benches docs Makefile} { file copy [file join $::etrix_root $f] $d }
        file mkdir [file join $d build]
        foreach f {params.tcl results.tsv signoff.tsv} { if {[file exists [file join $::build $f]]} { file copy [file join $::build $f] [file join $d build $f] } }
        set idx [file join $top shared reference INDEX.md]
        if {$case eq "row"} {
            set t [slurp $idx]
            if {![regsub -line "^\\| $cite \\|.*\n" $t "" t]} { error "could not plant: no row '$cite' in INDEX.md" }
            spit $idx $t
            set want "REFERENCE MISSING: $cite: no row '$cite' in the index *"
        } else {
            set hit [lsearch -inline -regexp [split [slurp $idx] \n] "^\\| $cite \\|"]
            set fn [string trim [lindex [split $hit |] 2]]
            file delete [file join $top shared reference $fn]
            set want "REFERENCE MISSING: $cite: the index names a paper that is not in *"
        }
        lassign [run [info nameofexecutable] [file join $d harness report.tcl]] rc out
        set md [slurp [file join $d build report.md]]
        set lines [regexp -all -inline -line {^REFERENCE MISSING: .*$} $md]
        if {[llength $lines] != 1 || ![string match $want [lindex $lines 0]]} { error "$case removed: wanted one line '$want', report has: $lines" }
        if {[ref_check $md] eq ""} { error "$case removed: the report check passes" }
        lappend res "$case of $cite removed: [lindex $lines 0]"
    }
    return [join $res "; "]
}
# The README's tables are generated (harness/readme.tcl) from spec/spec.tcl
# and the committed record: the README in the tree is exactly what they
# give, and one figure edited by hand in it is caught.
test readme_tables_are_generated_not_typed {
    lassign [run $tcl [file join $::etrix_root harness readme.tcl] -check] rc out
    if {$rc} { error [string trim $out] }
    set d [scratch_tree readme]
    foreach f {README.md reports} { if {[file exists [file join $::etrix_root $f]]} { file copy [file join $::etrix_root $f] $d } }
    set f [file join $d README.md]
    set t [slurp $f]
    if {![regsub {\| > 1\.98 V \|} $t {| > 1.90 V |} t]} { error "could not plant: no '> 1.98 V' cell in the tables" }
    spit $f $t
    lassign [run $tcl [file join $d harness readme.tcl] -check] rc2 out2
    if {$rc2 != 1 || ![string match "*differ*" $out2]} { error "a hand-edited limit in the README passed the check" }
    return "[string trim $out]; a limit edited to 1.90 V: caught"
}

# worst_of (harness/lib.tcl), which every worst value of the report, the
# README's tables (the clamp variants' among them) and the record's CI
# coverage reads: on unequal rows in both orders, for each sense of a row
test worst_of_picks_the_worst_in_both_orders {
    set a {clamp_pad_k1 hold_v125 ss 125 - 2.10 V 1.98 STUDY PS "" open}
    set b {clamp_pad_k1 hold_v125 ff -40 - 2.30 V 1.98 STUDY PS "" min}
    set got {}
    foreach {op want} {> 2.10 < 2.30 none 2.30} {
        foreach order [list [list $a $b] [list $b $a]] {
            lassign [worst_of $order $op] wv wc
            if {$wv != $want} { error "op $op, rows in order [lmap r $order {lindex $r 5}]: worst $wv, want $want" }
        }
        lappend got "$op: $want"
    }
    # a row without a value is the worst of all, named
    lassign [worst_of [list $a [lreplace $b 5 5 -]] >] wv wc
    if {$wv ne "" || ![string match "*no value*" $wc]} { error "a row without a value: '$wv' '$wc'" }
    return "[join $got {; }]; a row without a value named"
}
# the variants' table (harness/specload.tcl variant_rows): per variant and
# row the worst value of each view and its status; a FAIL among study rows
# is a FAIL, study rows alone are STUDY, a view without rows NOT MEASURED
test variant_rows_status_and_worst {
    source [file join $::etrix_root harness specload.tcl]
    set spec [spec_load]
    set s1 {clamp_pwr_k0 hold_v125 ss 125 - 0.99 V 1.98 STUDY VV "" open}
    set s2 {clamp_pwr_k0 hold_v125 tt 125 - 1.05 V 1.98 STUDY VV "" open}
    set f1 {clamp_pwr_k0 hold_v125 ff 125 - - V 1.98 FAIL VV "no turn-off" open}
    set p1 {clamp_pwr_k3 leak_125 ss 125 1.8 1e-9 A 1e-7 PASS DC "" min}
    # {pre rows} {post rows} -> pre worst, pre status, post worst, post status
    foreach {pre post want} [list \
        [list $s1 $s2] {} {{0.99 V} STUDY - {NOT MEASURED}} \
        [list $s2 $s1] {} {{0.99 V} STUDY - {NOT MEASURED}} \
        [list $s1 $f1] [list $s2] {{} FAIL {1.05 V} STUDY}] {
        set v [lsearch -inline -index 1 [lsearch -all -inline -index 0 [variant_rows $spec $pre $post] clamp_pwr_k0] hold_v125]
        if {$v eq ""} { error "no row for clamp_pwr_k0 hold_v125" }
        lassign $v - - - pw ps qw qs
        lassign $want w1 st1 w2 st2
        if {![string match "$st1*" $ps]} { error "pre status '$ps', want $st1" }
        if {![string match "$w1*" $pw]} { error "pre worst '$pw', want $w1" }
        if {![string match "$st2*" $qs]} { error "post status '$qs', want $st2" }
        if {![string match "$w2*" $qw]} { error "post worst '$qw', want $w2" }
    }
    # every spec row of the clamp but area, for a variant seen in one view
    set n [llength [lsearch -all -index 0 [variant_rows $spec [list $p1] {}] clamp_pwr_k3]]
    set want [llength [lmap id [dict keys $spec] {expr {"clamp_pwr" in [dict get $spec $id blocks] && $id ne "area" ? $id : [continue]}}]]
    if {$n != $want} { error "clamp_pwr_k3: $n rows, the spec has $want for clamp_pwr" }
    return "study rows STUDY in both orders, a FAIL among them FAIL, a missing view NOT MEASURED; $n rows for a variant"
}
# a clamp variant without a read-back (area 'missing' in build/signoff.tsv)
# is an area FAIL in the report, named, never a crash of the report
test report_area_without_a_read_back_is_a_fail {
    set d [scratch_tree report_noarea]
    foreach f {results.tsv params.tcl substrate_hand.tsv} { if {[file readable [file join $::build $f]]} { file copy -force [file join $::build $f] [file join $d build $f] } }
    set so [split [string trim [slurp [file join $::build signoff.tsv]]] \n]
    set so [lmap l $so {expr {[string match "clamp_pad\tarea_k0\t*" $l] ? "clamp_pad\tarea_k0\tmissing\tfail\tvariant k=0 (clamp_pad_k0) has no read-back" : $l}}]
    spit [file join $d build signoff.tsv] "[join $so \n]\n"
    lassign [run $::tcl [file join $d harness report.tcl]] rc out
    set f [file join $d build report.md]
    if {![file readable $f]} { error "no report written: [string range $out end-300 end]" }
    if {![regexp -line {^\| area \| clamp_pad \|.*no area: variant k=0 \(clamp_pad_k0\) has no read-back.*FAIL} [slurp $f]]} { error "the missing area is not an area FAIL of clamp_pad" }
    return "clamp_pad area: FAIL, 'no area' named (report rc $rc)"
}
# A committed record reads the same from any clone: no absolute path into a
# build folder in reports/ or the README (harness/record.tcl writes the
# tree's own paths relative to it).  The scan's own cases first: an
# absolute path flagged, the same path relative not.
proc abs_build_paths {text} { regexp -all -inline -line {(?:^|[\s("'=])/(?:[^\s/]+/)+build/\S*} $text }
test committed_record_holds_no_absolute_path {
    if {![llength [abs_build_paths "note (see /srv/x/clone/build/bench_post/a/ngspice.log)"]]} { error "the scan missed an absolute build path" }
    if {[llength [abs_build_paths "note (see build/bench_post/a/ngspice.log)"]]} { error "the scan flagged a relative build path" }
    set files [concat [glob -directory [file join $::etrix_root reports] *] [list [file join $::etrix_root README.md]]]
    set bad {}
    foreach f $files {
        foreach m [abs_build_paths [slurp $f]] { lappend bad "[file tail $f]: [string trim $m]" }
    }
    if {[llength $bad]} { error "[llength $bad] absolute path(s) in the committed record: [join [lrange $bad 0 2] { | }]" }
    return "[llength $files] record files, no absolute build path"
}

# ---- each figure beside its second method (harness/tables.tcl) -------------
# A pair is one condition: view, block, corner, temperature, supply, mode
# and substrate corner all equal.  Planted rows that differ in one of them
# only (the substrate corner: first method at min, second at typ, as the
# table once paired them; the supply; the mode; the view) must stay
# unpaired in both orders of the rows, and a pair at one condition must be
# judged by the bench's own tolerance: past it DISAGREE, just inside agree.
source [file join $::etrix_root harness tables.tcl]
proc prow {fig v args} {
    # a results row, every condition column given by name or defaulted
    set c [dict merge {block clamp_pwr corner tt temp -40 supply - unit V mode VV sub min} $args]
    list [dict get $c block] $fig [dict get $c corner] [dict get $c temp] [dict get $c supply] $v [dict get $c unit] - INFO [dict get $c mode] "" [dict get $c sub]
}
proc verdicts {views} { lsort [lmap p [second_method_pairs $views] {list [dict get $p view] [dict get $p first] [dict get $p mode] [dict get $p supply] [dict get $p substrate] [dict get $p v1] [dict get $p v2] [dict get $p verdict]}] }
test second_method_pairs_only_at_one_condition {
    set got {}
    foreach {what views want} [list \
        "substrate min beside typ" [list pre [list [prow pad_v_pulse 2.1421 sub min] [prow xchk_pulse_peak 2.1794 sub typ]]] \
            {{pre pad_v_pulse VV - min 2.1421 {} {no second method}} {pre pad_v_pulse VV - typ {} 2.1794 {no first method}}} \
        "supply 1.8 V beside 1.98 V" [list pre [list [prow pwrup_i 1.2e-9 supply 1.8 unit A] [prow xchk_pwrup_ivss 1.2e-9 supply 1.98 unit A]]] \
            {{pre pwrup_i VV 1.8 min 1.2e-9 {} {no second method}} {pre pwrup_i VV 1.98 min {} 1.2e-9 {no first method}}} \
        "mode PS beside ND" [list pre [list [prow hold_v125 2.20 block clamp_pad temp 125 mode PS] [prow xchk_hold_ll 2.20 block clamp_pad temp 125 mode ND]]] \
            {{pre hold_v125/hold_v ND - min {} 2.20 {no first method}} {pre hold_v125 PS - min 2.20 {} {no second method}}} \
        "view pre beside post" [list pre [list [prow settle 7.2e-9 unit s]] post [list [prow xchk_settle 7.3e-9 unit s]]] \
            {{post settle VV - min {} 7.3e-9 {no first method}} {pre settle VV - min 7.2e-9 {} {no second method}}} \
        "one condition, both methods" [list pre [list [prow pad_v_pulse 2.1421 sub typ] [prow xchk_pulse_peak 2.1421 sub typ] [prow pad_v_pulse 2.1794 sub min] [prow xchk_pulse_peak 2.1794 sub min]]] \
            {{pre pad_v_pulse VV - min 2.1794 2.1794 agree} {pre pad_v_pulse VV - typ 2.1421 2.1421 agree}} \
        ] {
        # both orders of the rows, in every view
        foreach rev {0 1} {
            set vv [expr {$rev ? [concat {*}[lmap {v rr} $views {list $v [lreverse $rr]}]] : $views}]
            set v [verdicts $vv]
            if {$v ne [lsort $want]} { error "$what ([expr {$rev ? "rows reversed" : "rows in order"}]): got $v, want [lsort $want]" }
        }
        lappend got $what
    }
    # the tolerance as bench.tcl applies it (harness/lib.tcl ::xtol): peak
    # |V| 1 mV at 2 V; Vh 3 % of the load line's; settling 0 to 0.3 ns later
    foreach {f x a b want} {
        pad_v_pulse xchk_pulse_peak 2.0 2.0011 DISAGREE  pad_v_pulse xchk_pulse_peak 2.0 2.0009 agree
        hold_v125 xchk_hold_ll 2.0 2.0625 DISAGREE       hold_v125 xchk_hold_ll 2.0 2.0615 agree
        settle xchk_settle 7.0e-9 7.31e-9 DISAGREE       settle xchk_settle 7.0e-9 7.29e-9 agree
        settle xchk_settle 7.0e-9 6.99e-9 DISAGREE       settle xchk_settle 7.0e-9 7.0e-9 agree
    } {
        foreach rr [list [list [prow $f $a] [prow $x $b]] [list [prow $x $b] [prow $f $a]]] {
            set v [lindex [verdicts [list pre $rr]] 0 end]
            if {$v ne $want} { error "$f $a beside $x $b: $v, want $want" }
        }
    }
    return "unpaired across: [join $got {, }]; paired at one condition; DISAGREE past the tolerance, agree just inside"
}
# The same through the report: a planted disagreement is a DISAGREE line
# with its condition, a second method at another substrate corner than its
# first stands alone ('no first method'), and the two values of the old
# mispairing (2.1421 V at substrate min, 2.1794 V at typ) share no line.
test report_second_method_table_pairs_by_condition {
    set d [scratch_tree report_pairs]
    set hdr "block\tfigure\tcorner\ttemp_C\tsupply_V\tvalue\tunit\tlimit\tstatus\tmode\tnote\tsubstrate"
    set rr [list [prow pad_v_pulse 2.1421 sub min] [prow xchk_pulse_peak 2.1794 sub typ] \
        [prow pad_v_pulse 2.0 block clamp_pad mode PS corner ss] [prow xchk_pulse_peak 2.0011 block clamp_pad mode PS corner ss] \
        [prow pad_v_pulse 2.0 block clamp_pad mode PS corner ff] [prow xchk_pulse_peak 2.0009 block clamp_pad mode PS corner ff]]
    spit [file join $d build results.tsv] "$hdr\n[join [lmap r $rr {join $r \t}] \n]\n"
    lassign [run $::tcl [file join $d harness report.tcl]] rc out
    if {![file readable [file join $d build report.md]]} { error "no report written: [string range $out end-300 end]" }
    set md [slurp [file join $d build report.md]]
    set i [string first "\n## Each figure beside its second method" $md]
    set sec [string range $md $i [string first "\n## " $md [expr {$i + 1}]]]
    foreach l [split $sec \n] {
        if {[string match "*2.1421 V*2.1794 V*" $l] || [string match "*2.1794 V*2.1421 V*" $l]} { error "the first method at substrate min stands beside the second at typ: $l" }
    }
    if {![regexp -line {^\| pre \| clamp_pad \| pad_v_pulse \| ss \| -40 \| - \| PS \| min \| 2 V \| 2\.0011 V \| \+1\.1 mV \| .* \| DISAGREE \|$} $sec]} { error "the planted disagreement (ss, 1.1 mV at 2 V) is not a DISAGREE line with its condition" }
    if {![regexp -line {^\| pre \| clamp_pad \| pad_v_pulse / xchk_pulse_peak \| PS \| 2 \| .*\| DISAGREE \(1/2\); agree \(1/2\) \|$} $sec]} { error "the line of clamp_pad's pulse pairs does not count one DISAGREE of two" }
    if {![regexp -line {^\| pre \| clamp_pwr \| pad_v_pulse \| tt \| -40 \| - \| VV \| typ \| - \| 2\.1794 V \| - \| .* \| no first method \|$} $sec]} { error "the second method at substrate typ is not listed without its first" }
    return "planted DISAGREE listed with its condition, 1 mV inside agrees, min and typ never paired"
}

# ---- typ (harness/tables.tcl typ_of, the report's and the README's) -------
# By the README's definition: tt, substrate typ, at 27 C, or at the row's
# own temperature where it is measured at one only (hold_v125 at 125 C),
# or at its own substrate corner where it has one only; the worst of the
# paths there.
test typ_is_tt_at_the_rows_own_condition {
    set h [list [prow hold_v125 2.33 temp 125 sub min] [prow hold_v125 2.31 temp 125 sub typ] [prow hold_v125 2.29 temp 125 corner ss sub typ] [prow hold_v125 2.35 temp 125 corner ff sub typ]]
    set p [list [prow pad_v_pulse 2.3 temp -40 sub typ] [prow pad_v_pulse 2.1 temp 27 sub typ] [prow pad_v_pulse 2.2 temp 125 sub typ] [prow pad_v_pulse 2.05 temp 27 sub min]]
    set m [list [prow pad_v_pulse 1.7 temp 27 sub typ block clamp_pad mode PS] [prow pad_v_pulse 3.0 temp 27 sub typ block clamp_pad mode ND] [prow pad_v_pulse 0.9 temp 27 sub typ block clamp_pad mode NS]]
    set t [list [prow trig_margin 1.6 temp 27 unit x] [prow trig_margin 0.9 temp -40 unit x corner ss]]
    foreach {what sel op want} [list "hold_v125, 125 C only" $h > 2.31 "pad_v_pulse at -40/27/125 C" $p < 2.1 \
        "three paths at tt 27 C" $m < 3.0 "substrate min only" $t > 1.6 "hold_v125 reversed" [lreverse $h] > 2.31] {
        lassign [typ_of $sel $op] v
        if {$v ne $want} { error "$what: typ '$v', want $want" }
    }
    # the report's hold_v125 row (125 C only) shows the tt 125 C value
    set d [scratch_tree report_typ]
    set hdr "block\tfigure\tcorner\ttemp_C\tsupply_V\tvalue\tunit\tlimit\tstatus\tmode\tnote\tsubstrate"
    spit [file join $d build results.tsv] "$hdr\n[join [lmap r $h {join $r \t}] \n]\n"
    lassign [run $::tcl [file join $d harness report.tcl]] rc out
    if {![file readable [file join $d build report.md]]} { error "no report written: [string range $out end-300 end]" }
    if {![regexp -line {^\| hold_v125 \| clamp_pwr \| [^|]+\| [^|]+\| 2.29 V \| 2.31 V \(tt 125C VV substrate typ\) \| 2.35 V \|} [slurp [file join $d build report.md]] ]} { error "the report's hold_v125 row does not show typ 2.31 V (tt 125 C)" }
    # the README's key figures take the same typ from the committed record
    set rec [lmap l [lrange [lsearch -all -inline -not -glob [split [string trim [slurp [file join $::etrix_root reports results_full.tsv]]] \n] #*] 1 end] {split $l \t}]
    lassign [typ_of [lmap r $rec {expr {[lindex $r 0] eq "clamp_pwr" && [lindex $r 1] eq "hold_v125" ? $r : [continue]}}] >] tv
    if {![regexp -line {^\| hold_v125 \| clamp_pwr \| [^|]+\| [^/]+/ ([^/]+) /} [slurp [file join $::etrix_root README.md]] -> readme_typ]} { error "no hold_v125 row of clamp_pwr in the README" }
    if {[string trim $readme_typ] ne [show $tv {V 1}]} { error "README typ of hold_v125 clamp_pwr '[string trim $readme_typ]', typ_of gives [show $tv {V 1}]" }
    return "tt at 125 C for a 125 C row, 27 C where measured, the worst path, the own substrate corner; report and README alike ([show $tv {V 1}])"
}

# ---- the TLP section ------------------------------------------------------
# The papers' figures are a committed data file, each value checked against
# the paper's stored text: a value planted wrong there is one clear
# REFERENCE MISMATCH line, and the section carries no scanned text.
test tlp_section_cites_papers_by_title_and_figure {
    set md [slurp [file join $::build report.md]]
    set r [ref_check $md]
    if {$r ne ""} { error $r }
    # a copy of the tree with the real reference papers beside it (its own
    # ../shared/reference), the figures' file planted wrong in one value
    set top [file join $::build scratch report_tlpref]
    file delete -force $top
    file mkdir [file join $top shared]
    file copy [file join $::etrix_root .. shared reference] [file join $top shared reference]
    set d [file join $top main]
    file mkdir [file join $d build]
    foreach f {analysis cells spec harness benches docs Makefile} { file copy [file join $::etrix_root $f] $d }
    foreach f {results.tsv params.tcl} { if {[file readable [file join $::build $f]]} { file copy -force [file join $::build $f] [file join $d build $f] } }
    set rf [file join $d docs tlp_reference.tsv]
    set t [slurp $rf]
    if {![regsub {\tVh\t3\.85\tV} $t "\tVh\t3.58\tV" t]} { error "could not plant: no Fig. 8(a) 3.85 V row in docs/tlp_reference.tsv" }
    spit $rf $t
    lassign [run $::tcl [file join $d harness report.tcl]] rc out
    if {![file readable [file join $d build report.md]]} { error "no report written: [string range $out end-300 end]" }
    set md2 [slurp [file join $d build report.md]]
    set lines [regexp -all -inline -line {^REFERENCE MISMATCH: .*$} $md2]
    if {[llength $lines] != 1 || ![string match "*Fig. 8(a)*3.58 V*" [lindex $lines 0]]} { error "a value planted wrong: wanted one REFERENCE MISMATCH line, got: $lines" }
    if {[ref_check $md2] eq ""} { error "a value planted wrong: the report check passes" }
    return "both papers by title and figure/table, no scanned line; a planted 3.58 V: [lindex $lines 0]"
}
