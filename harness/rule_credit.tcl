#!/usr/bin/env tclsh
# harness/rule_credit.tcl -- which deck flags which rule's minimal break
# case: the evidence harness/rule_coverage.tcl needs to credit a rule to a
# deck (make signoff runs it before the coverage; tests/40_layout.test
# before its coverage run).
#
#   tclsh harness/rule_credit.tcl [-cases TABLE.tsv] [-out FILE.tsv]
#
# The cases: tests/cases/rules/credit_cases.tsv, drawn by credit_cases.py
# beside it as ONE GDS (build/credit/credit_cases.gds, or in FILE.d/ with
# -out, one flat top cell,
# each case at its own grid position) with an index of each case's box.
# Each deck runs once on that GDS, exactly as sign-off runs it on a cell
# (harness/signoff.tcl):
#   magic   Magic's full DRC of the GDS read back (harness/magic/drc_gds.tcl,
#           with ETRIX_DRC_BOXES: every error box written out in um);
#   mr      sky130A_mr.drc with feol, beol and offgrid on;
#   lydrc   the run-time copy of sky130A.lydrc with FEOL on (lydrc_deck,
#           harness/lib.tcl);
#   own     harness/klayout/own_rules.py, on each case copied alone into a
#           GDS of its own (harness/klayout/own_cases.py: its report has
#           counts, not places).
# Every marker is mapped to the case whose box holds it whole; a marker in
# no case's box counts for none.  A marker flags the case's rule when its
# category (KLayout: the category's name or the rule its message names;
# Magic: a rule named in the message; own: the rules the own check codes)
# names that rule.
# Writes build/rule_credit.tsv: rule, deck, case, flagged (yes/no), marker
# count (markers in the case's box that name its rule), category (those
# markers' categories; '-' for none) -- one line per case and deck.
# Fails (one line, exit 2) when the cases cannot be drawn, a deck cannot
# run, or a report holds a line or item it cannot place: never a table
# with a deck's column silently empty.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::etrix_root harness rule_names.tcl]

set table [file join $::etrix_root tests cases rules credit_cases.tsv]
set outf [file join $::build rule_credit.tsv]
foreach {k v} $argv {
    switch -- $k {
        -cases { set table [file normalize $v] }
        -out { set outf [file normalize $v] }
        default { die "rule_credit: unknown option '$k' (use -cases TABLE.tsv, -out FILE.tsv)" }
    }
}
if {![file readable $table]} { die "rule_credit: no cases table $table" }
set pdk [pdk_root]
# the work folder: build/credit, or beside the table named by -out
set d [expr {$outf eq [file join $::build rule_credit.tsv] ? [file join $::build credit] : "[file rootname $outf].d"}]
file delete -force $d
file mkdir $d
set top credit_cases
set gds [file join $d $top.gds]
set idx [file join $d index.tsv]

# run a command in dir under the hang guard: {rc output}; rc 124 = a hang
proc run_in {dir args} {
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout $::hang_s {*}$args < /dev/null 2>@1} out opts]
    cd $here
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $rc $out]
}
# the last line a failed process said (Tcl's own 'child process exited
# abnormally' left out)
proc lastline {out} {
    regsub {\n?child process exited abnormally$} [string trim $out] {} out
    lindex [split [string trim $out] \n] end
}
proc must {what rc out {file ""}} {
    if {$rc == 124} { die "rule_credit: $what gave no answer within the hang guard of $::hang_s s" }
    if {$rc} { die "rule_credit: $what failed (rc=$rc): [lastline $out]" }
    if {$file ne "" && ![file readable $file]} { die "rule_credit: $what wrote no [file tail $file]: [lastline $out]" }
}

# ---- the cases ---------------------------------------------------------------
lassign [run_in $d klayout -b -r [file join $::etrix_root tests cases rules credit_cases.py] \
    -rd table=$table -rd out=$gds -rd index=$idx] rc out
must "drawing the cases ([file tail $table])" $rc $out $gds
if {![file readable $idx]} { die "rule_credit: drawing the cases wrote no index" }
set cases {}
foreach line [lrange [split [string trim [slurp $idx]] \n] 1 end] {
    set f [split $line \t]
    if {[llength $f] != 6 || ![string is double -strict [lindex $f 2]] || ![string is double -strict [lindex $f 5]]} {
        die "rule_credit: the case index has a line that is not case, rule, box: '$line'"
    }
    lassign $f c r x1 y1 x2 y2
    dict set cases $c [list [rnorm $r] $x1 $y1 $x2 $y2]
}
if {![dict size $cases]} { die "rule_credit: the case index holds no case" }
# the case whose box holds the box x1 y1 x2 y2 whole ("" for none)
proc case_of {x1 y1 x2 y2} {
    dict for {c v} $::cases {
        lassign $v - a b e f
        if {$x1 >= $a && $y1 >= $b && $x2 <= $e && $y2 <= $f} { return $c }
    }
    return ""
}
# markers: dict deck -> list of {case {rules} category}
set marks [dict create magic {} mr {} lydrc {} own {}]
set stray [dict create magic 0 mr 0 lydrc 0 own 0]
proc mark {deck case rules cat} {
    if {$case eq ""} { dict incr ::stray $deck; return }
    dict lappend ::marks $deck [list $case $rules $cat]
}

# ---- KLayout decks: a lyrdb report -> markers ---------------------------------
proc lyrdb_marks {deck rep} {
    set x [slurp $rep]
    if {![string match *<report-database>* $x]} { die "rule_credit: $deck's report [file tail $rep] is not a report database" }
    set msg [dict create]
    foreach {- n m} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $x] { dict set msg $n $m }
    set nitem [regexp -all {<item>} $x]
    set seen 0
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $x] {
        incr seen
        if {![regexp {<category>'?([^<']*)'?</category>} $body -> cat]} { die "rule_credit: $deck's report has an item with no category" }
        if {[regexp {<cell>([^<]*)</cell>} $body -> cell] && $cell ne $::top} { die "rule_credit: $deck's report has an item in cell '$cell', not in the flat top cell $::top" }
        set xs {}; set ys {}
        foreach {- v} [regexp -all -inline {<value>([^<]*)</value>} $body] {
            foreach {- px py} [regexp -all -inline {(-?[0-9.]+(?:e[-+]?[0-9]+)?),(-?[0-9.]+(?:e[-+]?[0-9]+)?)} $v] { lappend xs $px; lappend ys $py }
        }
        if {![llength $xs]} { die "rule_credit: $deck's report has an item of $cat with no coordinates it can read" }
        set m [expr {[dict exists $msg $cat] ? [dict get $msg $cat] : ""}]
        mark $deck [case_of [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] [klayout_cat_rules $cat $m] $cat
    }
    if {$seen != $nitem} { die "rule_credit: $deck's report has $nitem items, $seen read" }
    return $seen
}

# ---- the decks ---------------------------------------------------------------------
set mr [file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc]
if {![file readable $mr]} { die "rule_credit: kit deck $mr missing" }
set rep [file join $d mr.lyrdb]
lassign [run_in $d klayout -b -r $mr -rd input=$gds -rd top_cell=$top -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1] rc out
spit [file join $d mr.log] $out
must "sky130A_mr.drc" $rc $out $rep
set n(mr) [lyrdb_marks mr $rep]

if {[catch {lydrc_deck} ly]} { die "rule_credit: $ly" }
set rep [file join $d lydrc.lyrdb]
lassign [run_in $d klayout -b -r $ly -rd input=$gds -rd report=$rep] rc out
spit [file join $d lydrc.log] $out
must "sky130A.lydrc (FEOL on)" $rc $out $rep
set n(lydrc) [lyrdb_marks lydrc $rep]

set rcf [file join $pdk sky130A libs.tech magic sky130A.magicrc]
if {![file readable $rcf]} { die "rule_credit: kit file $rcf missing" }
set ::env(ETRIX_GDS) $gds
set ::env(ETRIX_CELL) $top
set ::env(ETRIX_DRC_BOXES) 1
unset -nocomplain ::env(ETRIX_RBGDS)
lassign [run_in $d magic -dnull -noconsole -rcfile $rcf [file join $::etrix_root harness magic drc_gds.tcl]] rc out
unset ::env(ETRIX_DRC_BOXES)
spit [file join $d magic.log] $out
must "Magic's DRC" $rc $out
if {![regexp -line {^DRC_COUNT (\d+)$} $out -> mcount]} { die "rule_credit: no DRC count in Magic's output: [lastline $out]" }
set n(magic) 0
foreach line [split $out \n] {
    if {![string match DRC_BOX* $line]} continue
    if {![regexp {^DRC_BOX (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+) :: (.*)$} $line -> x1 y1 x2 y2 msg]} { die "rule_credit: a line of Magic's output it cannot read: '$line'" }
    incr n(magic)
    set r [magic_msg_rules $msg]
    mark magic [case_of $x1 $y1 $x2 $y2] $r [expr {[llength $r] ? [join $r /] : $msg}]
}
if {$n(magic) != $mcount} { die "rule_credit: Magic counted $mcount errors and listed $n(magic) boxes" }

set orep [file join $d own.tsv]
lassign [run_in $d klayout -b -r [file join $::etrix_root harness klayout own_cases.py] -rd input=$gds -rd index=$idx -rd dir=[file join $d own] -rd out=$orep] rc out
spit [file join $d own.log] $out
must "the own checks (own_cases.py)" $rc $out $orep
set n(own) 0
foreach line [lrange [split [string trim [slurp $orep]] \n] 1 end] {
    lassign [split $line \t] c r k why
    if {![dict exists $cases $c]} { die "rule_credit: the own checks report a case '$c' that is not in the index" }
    if {$k eq "error"} { die "rule_credit: own check $r could not run on case $c: $why" }
    if {![string is integer -strict $k]} { die "rule_credit: the own checks' report has a line it cannot read: '$line'" }
    for {set i 0} {$i < $k} {incr i} { mark own $c [codes_of_own $r] $r; incr n(own) }
}

# ---- the table --------------------------------------------------------------------
set tsv "rule\tdeck\tcase\tflagged\tmarkers\tcategory\n"
set nyes [dict create magic 0 mr 0 lydrc 0 own 0]
dict for {c v} $cases {
    set rule [lindex $v 0]
    foreach deck {magic mr lydrc own} {
        set k 0; set cats {}
        foreach m [dict get $marks $deck] {
            lassign $m mc rules cat
            if {$mc eq $c && $rule in $rules} { incr k; lappend cats $cat }
        }
        if {$k} { dict incr nyes $deck }
        append tsv [join [list $rule $deck $c [expr {$k ? "yes" : "no"}] $k [expr {$k ? [join [lsort -unique $cats] ,] : "-"}]] \t]\n
    }
}
spit $outf $tsv
puts "rule_credit: [dict size $cases] cases; flagged by magic [dict get $nyes magic], mr [dict get $nyes mr], lydrc [dict get $nyes lydrc], own [dict get $nyes own]; markers in no case's box: [join [lmap k {magic mr lydrc own} {set _ "$k [dict get $stray $k]"}] {, }] ([file tail $outf])"
