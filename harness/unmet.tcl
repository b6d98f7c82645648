#!/usr/bin/env tclsh
# harness/unmet.tcl -- the unmet list (make unmet; make test prints it too).
#
#   tclsh harness/unmet.tcl ?-check|-verdict?
#
# One list of everything of the brief that is not built or not met, derived
# from what exists and what was measured, never typed:
#  - every item of spec/brief.tcl whose derivation does not hold (NOT BUILT);
#  - every row of spec/spec.tcl, per block it applies to and per view
#    (before layout, after layout; area per clamp variant from the layout),
#    that has no measurement (NOT MEASURED) or a failing one (NOT MET: row,
#    block, corner and temperature, value, limit, client figure);
#  - every other failing figure (a FAIL row of the benches, a failing
#    sign-off check) (NOT MET).
# Evidence: build/results.tsv, build/results_post.tsv, build/signoff.tsv,
# build/faults.tsv, build/hand.tsv, and the committed 9-point record
# reports/results_full*.tsv when it was measured on these very sources (its
# fingerprint) and agrees with this build's own runs wherever both measured.
# Failing figures must be declared in spec/unmet_declared.tcl.  With -check
# the exit is 1 when a failing figure is not declared or a declaration
# matches no failing figure (stale); it is 2 on malformed data.  The list is
# also written to build/unmet.md and build/unmet.tsv.
# The closing verdict follows the list: figures met, failing declared,
# failing undeclared, items not built, steps failed (build/steps.tsv,
# harness/step.tcl), the client's failing rows first, then one line per
# category of the list with its count.  With -verdict (the end of make) it
# is printed without the list (build/unmet.md holds it), and the exit is 1
# when a failing figure is not declared, a declaration is stale or a step
# failed.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] specload.tcl]
set check [expr {$argv eq "-check"}]
set verdict_only [expr {$argv eq "-verdict"}]
if {$argv ni {{} -check -verdict}} { die "usage: tclsh harness/unmet.tcl ?-check|-verdict?" }
set spec [spec_load]
set P [expr {[file readable [file join $::build params.tcl]] ? [load_params] : {}}]
set kdes [expr {[dict exists $P k] ? [dict get $P k] : ""}]

# ---- the register and the declarations --------------------------------------
set ::items {}
set kinds {file grep hand reasons points rows mc signoff fault variant}
proc item {id words how} {
    if {[lsearch -exact -index 0 $::items $id] >= 0} { die "spec/brief.tcl: item '$id' twice" }
    if {[string trim $words] eq ""} { die "spec/brief.tcl: item '$id' has no words of the brief" }
    if {![llength $how]} { die "spec/brief.tcl: item '$id' says nothing of how its state is derived" }
    foreach d $how { if {[lindex $d 0] ni $::kinds} { die "spec/brief.tcl: item '$id': unknown derivation '[lindex $d 0]' (known: $::kinds)" } }
    lappend ::items [list $id $words $how]
}
if {[catch {source [file join $::etrix_root spec brief.tcl]} err]} { die "spec/brief.tcl: $err" }
set ::decls [load_declarations]

# ---- evidence -----------------------------------------------------------------
proc tsv {f} {
    if {![file readable $f]} { return {} }
    set rows {}
    foreach line [lrange [lsearch -all -inline -not -glob [split [string trim [slurp $f]] \n] #*] 1 end] { lappend rows [split $line \t] }
    return $rows
}
# every line (a file without a header: build/steps.tsv)
proc tsv_all {f} {
    if {![file readable $f]} { return {} }
    lmap line [split [slurp $f] \n] { expr {$line eq "" ? [continue] : [split $line \t]} }
}
set res(pre) [tsv [file join $::build results.tsv]]
set res(post) [tsv [file join $::build results_post.tsv]]
set so [tsv [file join $::build signoff.tsv]]
set flt [tsv [file join $::build faults.tsv]]
set hand [tsv [file join $::build hand.tsv]]
set ::entries {}
set ::notes {}
# entry: kind (NOT-BUILT NOT-MEASURED NOT-MET) id text
# (full: the whole text for build/unmet.md and .tsv when the printed line
# is shortened)
proc entry {kind id text {full ""}} { lappend ::entries [list $kind $id $text [expr {$full eq "" ? $text : $full}]] }

# The 9-point record: rows measured by 'make' on the full set, committed
# with the fingerprint of the sources that produced them.  It counts only
# on the same sources, and only where it agrees with this build's own rows
# at the points both hold (a record that was typed or came from other
# sources is caught there).
# Agreement, on every figure with a verdict (PASS or FAIL): the same
# verdict, and the value within 3 % or a floor per unit
# (solver noise; a post-layout extraction renumbers its nodes per run): a
# factor of 2, a sign or a swapped min/max is far outside it.
set tol_floor {V 2e-3 s 0.3e-9 A 2e-12 latched 0 Ohm 0.05}
proc agree {a b unit} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return [expr {$a eq $b}] }
    set fl [expr {[dict exists $::tol_floor $unit] ? [dict get $::tol_floor $unit] : 0}]
    expr {abs($a - $b) <= max(0.03*abs($b), $fl)}
}
set fp [sources_fingerprint]
foreach view {pre post} {
    set rf [file join $::etrix_root reports [expr {$view eq "pre" ? "results_full.tsv" : "results_post_full.tsv"}]]
    if {![file readable $rf]} { lappend ::notes "no 9-point record $rf (make record after a full make)"; continue }
    set head [lindex [split [slurp $rf] \n] 0]
    if {![regexp {^# sources ([0-9a-f]{40})} $head -> rfp]} { entry NOT-BUILT record.$view "9-point record [file tail $rf]: no '# sources <sha1>' first line"; continue }
    if {$rfp ne $fp} { lappend ::notes "9-point record [file tail $rf] was measured on other sources ($rfp, these are $fp): not used"; continue }
    set rec [tsv $rf]
    set own [dict create]
    # a measurement is block figure corner temp supply mode substrate
    proc mkey {r} { list {*}[lrange $r 0 4] [lindex $r 9] [lindex $r 11] }
    foreach r $res($view) { dict set own [mkey $r] [list [lindex $r 5] [lindex $r 6] [lindex $r 8]] }
    set bad {}
    foreach r $rec {
        set k [mkey $r]
        if {![dict exists $own $k]} continue
        # figures with a verdict; an INFO row can be a diagnostic of an
        # ill-posed problem (the DC operating point of the leakage bench
        # below 125 C has spurious solutions that differ from run to run)
        if {[lindex $r 8] eq "INFO" && [lindex [dict get $own $k] 2] eq "INFO"} continue
        lassign [dict get $own $k] v u st
        if {$st ne [lindex $r 8] || ![agree [lindex $r 5] $v $u]} { lappend bad "[join $k { }]: record [lindex $r 5] [lindex $r 8], this run $v $st" }
    }
    if {[llength $bad]} {
        entry NOT-BUILT record.$view "9-point record [file tail $rf] disagrees with this build's own runs at [llength $bad] point(s), e.g. [lindex $bad 0]: not used"
        continue
    }
    # this build's rows stand; the record adds the points this build did not run
    foreach r $rec { if {![dict exists $own [mkey $r]]} { lappend res($view) $r } }
    lappend ::notes "9-point record [file tail $rf] used ([llength $rec] rows, sources $fp)"
}

# ---- derivations --------------------------------------------------------------
set allpts {}
foreach c {tt ss ff} { foreach t {-40 27 125} { lappend allpts "$c $t" } }
# returns "" when the derivation holds, else why not
proc derive {d} {
    global res so flt hand allpts kdes spec
    set args [lassign $d kind]
    switch $kind {
        file {
            set miss [lmap p $args {expr {[file exists [file join $::etrix_root $p]] ? [continue] : $p}}]
            if {[llength $miss]} { return "no [join $miss {, no }]" }
        }
        grep {
            set rest [lassign $args p]
            set f [file join $::etrix_root $p]
            if {![file readable $f]} { return "no $p" }
            set t [slurp $f]
            foreach re $rest { if {![regexp -- $re $t]} { return "$p does not match '$re'" } }
        }
        hand {
            if {![llength $hand]} { return "no build/hand.tsv (make hand)" }
            foreach n $args {
                set r [lsearch -inline -index 0 $hand $n]
                if {$r eq ""} { return "build/hand.tsv has no '$n'" }
                if {[string trim [lindex $r 3]] eq ""} { return "build/hand.tsv: '$n' has no reason" }
            }
        }
        reasons {
            if {![llength $hand]} { return "no build/hand.tsv (make hand)" }
            set nr [lmap r $hand {expr {[string trim [lindex $r 3]] eq "" ? [lindex $r 0] : [continue]}}]
            if {[llength $nr]} { return "no reason for [join $nr {, }]" }
        }
        points {
            lassign $args fre
            set got {}
            foreach r $res(pre) { if {[regexp $fre [lindex $r 1]]} { lappend got "[lindex $r 2] [lindex $r 3]" } }
            set miss [lmap p $allpts {expr {$p in $got ? [continue] : $p}}]
            if {[llength $miss]} { return "measured at [expr {9 - [llength $miss]}] of 9 points (missing [join $miss {, }]; make sim, then make record)" }
        }
        rows {
            set figs [lassign $args view block]
            if {![llength $res($view)]} { return "no [expr {$view eq "pre" ? "build/results.tsv" : "build/results_post.tsv"}]" }
            foreach f $figs {
                if {[lsearch -exact [lmap r $res($view) {expr {[lindex $r 0] eq $block ? [lindex $r 1] : [continue]}}] $f] < 0} { return "no $view-layout $f row of $block" }
            }
        }
        mc {
            lassign $args n
            set r [lsearch -inline -index 1 $res(pre) inv_margin]
            if {$r eq ""} { return "no Monte Carlo row (inv_margin)" }
            if {[lindex $r 8] eq "FAIL" && [string match "only *" [lindex $r 10]]} { return [lindex $r 10] }
            if {[llength [lsearch -all -index 1 $res(pre) vm_mean]] == 0} { return "no Monte Carlo statistics" }
        }
        signoff {
            set checks [lassign $args cell]
            # the design variant of a clamp is signed off under the clamp's
            # own name (clamp_pad is clamp_pad_k<design k>)
            if {[regexp {^(clamp_pad|clamp_pwr)_k(\d)$} $cell -> base kk] && $kk eq $kdes && [lsearch -index 0 $so $cell] < 0} { set cell $base }
            # built = the check ran; a failing check is a figure not met,
            # listed (and declared) as such below
            foreach c $checks {
                set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 $so $cell] $c]
                if {$r eq ""} { return "no $c of $cell in build/signoff.tsv" }
            }
        }
        fault {
            lassign $args n
            set r [lsearch -inline -index 0 $flt $n]
            if {$r eq ""} { return "fault '$n' not planted in this build (make test plants it)" }
            if {[lindex $r 2] ne "CAUGHT"} { return "fault '$n' [lindex $r 2]" }
        }
        variant {
            lassign $args c k
            if {$kdes eq ""} { return "no design k (make hand)" }
            if {$k == $kdes} { return "" }
            set figs {}
            dict for {id row} $spec {
                if {$c ni [dict get $row blocks] || $id eq "area"} continue
                # below the design k the study rows (spec/spec.tcl) are
                # measured too, as study results (status STUDY)
                lappend figs $id
            }
            set miss {}
            foreach view {pre post} {
                foreach f $figs {
                    if {[lsearch -exact [lmap r $res($view) {expr {[lindex $r 0] eq "${c}_k$k" ? [lindex $r 1] : [continue]}}] $f] < 0} { lappend miss $view:$f }
                }
            }
            if {[llength $miss]} {
                set why ""
                if {[lsearch -glob $miss post:*] >= 0 && ![file readable [file join $::build pex ${c}_k$k.spice]]} {
                    set rr [lsearch -inline -index 1 [lsearch -all -inline -index 0 $::so ${c}_k$k] rc]
                    set why [expr {$rr ne "" && [lindex $rr 3] ne "pass" ? " (no R+C extraction: [lindex $rr 4])" : " (no build/pex/${c}_k$k.spice: make signoff)"}]
                }
                return "rows not measured on ${c}_k$k: [join $miss { }]$why"
            }
        }
    }
    return ""
}
foreach it $::items {
    lassign $it id words how
    foreach d $how {
        set why [derive $d]
        if {$why ne ""} { entry NOT-BUILT $id "\"$words\" -- $why"; break }
    }
}

# ---- spec rows: every row, block and view -------------------------------------
proc limtxt {row} {
    set op [dict get $row op]
    return "[expr {$op eq "none" ? "=" : $op}] [show [dict get $row limit] [dict get $row unit]]"
}
# failing figures: {view block fig where value limit client note}
set fails {}
dict for {id row} $spec {
    foreach b [dict get $row blocks] {
        if {$id eq "area"} {
            for {set k 0} {$k <= 3} {incr k} {
                set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 $so $b] area_k$k]
                if {$r eq ""} { entry NOT-MEASURED spec.$id.$b.k$k "$id $b k=$k (layout): no area_k$k in build/signoff.tsv -- [dict get $row client]"; continue }
            }
            continue
        }
        set views [expr {$b in {clamp_pad clamp_pwr} ? {pre post} : {pre}}]
        foreach view $views {
            set sel [lmap r $res($view) {expr {[lindex $r 0] eq $b && [lindex $r 1] eq $id ? $r : [continue]}}]
            if {![llength $sel]} { entry NOT-MEASURED spec.$id.$b.$view "$id $b ($view-layout): no measurement -- [dict get $row client]" }
        }
    }
}
foreach view {pre post} {
    foreach r $res($view) {
        if {[lindex $r 8] ne "FAIL"} continue
        lassign $r block fig corner temp vsup value unit lim st mode note sub
        if {$sub eq ""} { set sub - }
        set client "-"; set lt [show $lim [list $unit 1]]
        if {[dict exists $spec $fig]} { set client [dict get $spec $fig client]; set lt [limtxt [dict get $spec $fig]]; set value [show $value [dict get $spec $fig unit]] } else { set value [show $value [list $unit 1]] }
        lappend fails [list $view $block $fig "$corner $temp $mode $vsup $sub" $value $lt $client $note]
    }
}
foreach r $so {
    lassign $r cell chk value st detail
    if {$st eq "pass"} continue
    set lt [expr {[string match area_k* $chk] ? [limtxt [dict get $spec area]] : "0 items (clean)"}]
    lappend fails [list signoff $cell $chk "- - - - -" $value $lt [expr {[string match area* $chk] ? [dict get $spec area client] : "-"}] $detail]
}
# the hand analysis beside the benches (make xcheck, build/xcheck.tsv): a
# pair that disagrees is a failing figure like any other (view xcheck,
# block 'hand', figure the hand figure's name)
set xc [tsv [file join $::build xcheck.tsv]]
foreach r $xc {
    lassign $r what hn hval bv where kind tol st why
    if {$st eq "PASS"} continue
    lappend fails [list xcheck hand $hn "- - - - -" "hand [format %.4g $hval], bench [expr {$bv eq "" ? "-" : [format %.4g $bv]}] at $where" "$kind within $tol" "-" "$what: $st"]
}
# ---- declarations: every failing figure declared, none stale ------------------
set undeclared {}; set used {}
foreach f $fails {
    lassign $f view block fig where value lt client note
    set hit -1; set i 0
    foreach d $::decls {
        lassign $d dv db df dw
        if {$dv eq $view && $db eq $block && $df eq $fig && [string match $dw $where]} { set hit $i; break }
        incr i
    }
    set txt "$view $block $fig at $where: $value, limit $lt (client: $client)[expr {$note ne "" ? " -- $note" : ""}]"
    if {$hit < 0} {
        lappend undeclared $txt
        entry NOT-MET $view.$block.$fig "$txt -- NOT DECLARED in spec/unmet_declared.tcl"
    } else {
        lappend used $hit
        lassign [lindex $::decls $hit] - - - - reason attempts
        # printed: the figure, its limit and the reason's first sentence;
        # build/unmet.md holds the client's words, the bench's note, the
        # reason and every attempt
        set first [expr {[regexp {^(.*?\.)\s} $reason -> fs] ? $fs : $reason}]
        entry NOT-MET $view.$block.$fig "$view $block $fig at $where: $value, limit $lt -- declared, [llength $attempts] attempt(s): $first" \
            "$txt -- declared: $reason; [llength $attempts] attempt(s): [join [lmap a $attempts {join $a { -> }}] {; }]"
    }
}
# stale: the declared figure was measured and none of its measurements fails
# (a figure this build did not measure is on the list as not measured or not
# built, and its declaration is not judged)
proc measured {view block fig where} {
    global res so
    if {$view eq "signoff"} { return [expr {[lsearch -index 1 [lsearch -all -inline -index 0 $so $block] $fig] >= 0}] }
    if {$view eq "xcheck"} { return [expr {[lsearch -index 1 $::xc $fig] >= 0}] }
    foreach r $res($view) {
        if {[lindex $r 0] eq $block && [lindex $r 1] eq $fig && [string match $where "[lindex $r 2] [lindex $r 3] [lindex $r 9] [lindex $r 4] [lindex $r 11]"]} { return 1 }
    }
    return 0
}
set stale {}
set i 0
foreach d $::decls {
    if {$i ni $used && [measured {*}[lrange $d 0 3]]} { lappend stale "[lrange $d 0 3]: declared as failing, but it was measured and passes (remove the declaration)" }
    incr i
}

# ---- periphery rules no deck or own check codes --------------------------------
# build/rule_coverage.tsv (harness/rule_coverage.tcl, after the sign-off):
# every rule that applies to the layers the tile draws and that nothing codes
# is an item not built, with its text
set rcf [file join $::build rule_coverage.tsv]
if {![file readable $rcf]} {
    entry NOT-BUILT drc.coverage "no rule coverage table (make signoff runs harness/rule_coverage.tcl): which deck or own check codes each periphery rule is not known"
} else {
    set rrows [tsv [file join $::etrix_root docs rules periphery_rules.tsv]]
    set rtext [dict create]
    foreach r $rrows { dict set rtext [lindex $r 0] "[lindex $r 5] ([string trim "[lindex $r 3] [lindex $r 4]"][expr {[lindex $r 2] ne "" ? ", flags [lindex $r 2]" : ""}])" }
    foreach r [tsv $rcf] {
        lassign $r rule - - ap by
        if {$ap eq "yes" && $by eq "-"} {
            entry NOT-BUILT drc.rule.[string map {" " ""} $rule] "periphery rule $rule coded by no deck or own check: [expr {[dict exists $rtext $rule] ? [dict get $rtext $rule] : {}}]"
        }
    }
}

# ---- the power-up budget by device (make budget / budget-post) ------------------
# a report, not a row of the specification: a point whose budget fails its
# own check (Kirchhoff, a missing wave) has no budget, and is listed here
# with its reason; it needs no declaration.  A build without the budget
# (make test) lists nothing for it.
foreach {bf view} {pwrup_budget.tsv pre pwrup_budget_post.tsv post} {
    set p [file join $::build $bf]
    if {![file readable $p]} continue
    foreach r [tsv $p] {
        lassign $r block corner temp sub dev side - - - note
        if {$side ne "FAIL"} continue
        entry NOT-MET budget.$view.$block "power-up budget by device ($view-layout) of $block at $corner $temp C, substrate $sub: no budget -- $note (build/$bf)"
    }
}

# ---- worst points of the record that the CI set does not run -----------------------
# tests/30_bench.test (ci_set_covers_every_rows_worst_point) writes each
# row whose worst point in the committed record lies at a point (corner,
# temperature, substrate corner) the CI set runs no point within 1 % of:
# CI then never measures that row's worst case.  Each is listed here, so
# the miss stands on the list CI prints; the test fails only if one is
# missing from it.
set cu [file join $::build ci_uncovered.tsv]
if {[file readable $cu]} {
    foreach r [tsv $cu] {
        if {[llength $r] != 5 || [lindex $r 0] ni {pre post}} { die "build/ci_uncovered.tsv: a line that is not 'view block figure at value': [join $r { | }]" }
        lassign $r view block fig at value
        entry NOT-MET ci.worst.$view.$block.$fig "$fig of $block ($view-layout): the record's worst point, $at ($value), is not in the CI set (no point within 1 % of it); CI never measures it (tests/30_bench.test)"
    }
}

# ---- holding paths without a second method ---------------------------------------
# Each holding figure has a second method: the load line (xchk_hold_ll,
# benches/hold_ll.sp) on the same path (on NDF a stiff, slow line), and
# the hand sums of harness/xcheck.tcl.  A path whose hold_v125 rows this
# build measured with no load-line row of the same block and path is
# listed.
foreach {rf view} {results.tsv pre results_post.tsv post} {
    set p [file join $::build $rf]
    if {![file readable $p]} continue
    set held [dict create]; set ll [dict create]
    foreach r [tsv $p] {
        lassign $r block fig corner temp - value - - - mode
        if {$fig eq "hold_v125" && [string is double -strict $value]} { dict lappend held "$block $mode" "$corner $temp" }
        if {$fig eq "xchk_hold_ll"} { dict set ll "$block $mode" 1 }
    }
    dict for {bm pts} $held {
        if {[dict exists $ll $bm]} continue
        lassign $bm block mode
        entry NOT-BUILT second.hold.$view.$block.$mode "hold_v125 of $block on path $mode ($view-layout, [llength [lsort -unique $pts]] point(s) measured): no second method -- no load-line row (benches/hold_ll.sp) of that block and path in build/$rf"
    }
}

# ---- the closing verdict ------------------------------------------------------------
# figures met: every PASS row of the benches before and after layout (with
# the record's points) and every passing sign-off check
set nmet 0; set nstudy 0
foreach view {pre post} { foreach r $res($view) { switch -- [lindex $r 8] { PASS { incr nmet } STUDY { incr nstudy } } } }
foreach r $so { if {[lindex $r 3] eq "pass"} { incr nmet } }
set ndecl [expr {[llength $fails] - [llength $undeclared]}]
set nnb [llength [lsearch -all -index 0 $::entries NOT-BUILT]]
set nnm [llength [lsearch -all -index 0 $::entries NOT-MEASURED]]
set steps [tsv_all [file join $::build steps.tsv]]
# a line that does not read as a step's end is never a pass
set i 0
foreach s $steps {
    incr i
    if {[llength $s] != 4 || [lindex $s 1] ni {ok {figures fail} failed} || ![string is integer -strict [lindex $s 2]]} { die "build/steps.tsv line $i garbled (name, ok|figures fail|failed, exit code, last line): [join $s { | }]" }
}
set sfail [lmap s $steps {expr {[lindex $s 1] eq "failed" ? $s : [continue]}}]
set sfig [lmap s $steps {expr {[lindex $s 1] eq "figures fail" ? [lindex $s 0] : [continue]}}]
# the category of an entry: its state and the first part of its item (two
# parts for the rule and second-method items)
proc category {e} {
    lassign $e kind id
    set p [split $id .]
    set c [lindex $p 0]
    if {$c in {drc second}} { set c [join [lrange $p 0 1] .] }
    return "[string map {- " "} $kind] $c"
}
proc verdict_lines {} {
    global nmet nstudy ndecl undeclared nnb nnm steps sfail sfig fails spec stale
    set v {}
    lappend v "VERDICT (harness/unmet.tcl; the full list: build/unmet.md)"
    lappend v [format "  %-34s %d" "figures met" $nmet]
    if {$nstudy} { lappend v [format "  %-34s %d" "study results (variants below k)" $nstudy] }
    lappend v [format "  %-34s %d" "figures failing, declared" $ndecl]
    lappend v [format "  %-34s %d" "figures failing, NOT declared" [llength $undeclared]]
    if {[llength $stale]} { lappend v [format "  %-34s %d" "declarations stale" [llength $stale]] }
    lappend v [format "  %-34s %d" "items not built" $nnb]
    lappend v [format "  %-34s %d" "rows not measured" $nnm]
    lappend v [format "  %-34s %d of %d" "steps failed" [llength $sfail] [llength $steps]]
    foreach s $sfail { lappend v "    step [lindex $s 0] FAILED (exit [lindex $s 2]): [lindex $s 3]" }
    if {[llength $sfig]} { lappend v "    steps that ran with failing figures: [join $sfig {, }]" }
    # the client's rows: a spec row with the client's own figure, on a
    # block of the design (the variants below k are the tile's study)
    set cl [dict create]
    foreach f $fails {
        lassign $f view block fig where value lt client
        if {![dict exists $spec $fig] || [string match "(none*" $client]} continue
        dict lappend cl "$view $block $fig" "$where: $value"
    }
    # (a clamp variant below the design k is named as such: the tile
    # carries it for the lab, the design k is the product)
    lappend v "  the client's rows failing: [expr {[dict size $cl] ? [dict size $cl] : "none"}]"
    foreach k [lsort [dict keys $cl]] {
        lassign $k view block fig
        set pts [dict get $cl $k]
        set var [expr {[regexp {_k(\d)$} $block -> kk] ? " (variant k = $kk)" : ""}]
        lappend v "    $view-layout $block$var $fig, [dict get $spec $fig client]: [llength $pts] point(s), e.g. [lindex $pts 0]"
    }
    set cats [dict create]
    foreach e $::entries { dict incr cats [category $e] }
    lappend v "  the list by category:"
    foreach c [lsort [dict keys $cats]] { lappend v [format "    %-34s %d" $c [dict get $cats $c]] }
    lappend v "VERDICT END"
    return $v
}

# ---- print and write -------------------------------------------------------------
set n [llength $::entries]
set lines {}
if {$verdict_only} {
} elseif {$n} {
    lappend lines "UNMET LIST: $n item(s) not built or not met (harness/unmet.tcl from spec/brief.tcl, spec/spec.tcl, spec/unmet_declared.tcl and build/)"
    foreach kind {NOT-MET NOT-MEASURED NOT-BUILT} {
        foreach e $::entries {
            if {[lindex $e 0] ne $kind} continue
            lappend lines [format "  %-12s %-28s %s" [string map {- " "} $kind] [lindex $e 1] [lindex $e 2]]
        }
    }
} else {
    lappend lines "UNMET LIST: empty -- every item of the brief is built and every figure met"
}
if {!$verdict_only} {
    foreach s $stale { lappend lines "  STALE        $s" }
    foreach s $::notes { lappend lines "  (note) $s" }
    lappend lines "UNMET LIST END"
}
lappend lines {*}[verdict_lines]
puts [join $lines \n]
set md "# Unmet list\n\nGenerated by harness/unmet.tcl. No release is cut while this list holds a row.\n\n| state | item | what |\n|---|---|---|\n"
set tsvt "state\titem\twhat\n"
foreach e $::entries {
    append md "| [lindex $e 0] | [lindex $e 1] | [string map {| /} [lindex $e 3]] |\n"
    append tsvt [join [lrange [lreplace $e 2 2 [lindex $e 3]] 0 2] \t] \n
}
append md "\n```\n[join [verdict_lines] \n]\n```\n"
spit [file join $::build unmet.md] $md
spit [file join $::build unmet.tsv] $tsvt
if {$check} {
    if {[llength $undeclared] || [llength $stale]} {
        puts "unmet: [llength $undeclared] failing figure(s) not declared, [llength $stale] stale declaration(s)"
        foreach u $undeclared { puts "  undeclared: $u" }
        foreach s $stale { puts "  stale: $s" }
        exit 1
    }
}
if {$verdict_only && ([llength $undeclared] || [llength $stale] || [llength $sfail])} { exit 1 }
exit 0
