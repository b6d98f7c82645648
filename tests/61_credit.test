# tests/61_credit.test -- a rule is credited to a deck only when that deck
# flags a minimal case of it: the decks on the rules' minimal break cases
# (harness/rule_credit.tcl on tests/cases/rules/credit_cases.tsv ->
# build/rule_credit.tsv), and the rule coverage keeping a deck's credit
# only where the deck flagged every case of the rule (harness/
# rule_coverage.tcl).  The known wrong credits of SkyWater's periphery
# rules, section licon (licon.4) and section n/psd (n/psd.5b), are lost by
# their cases; a flagged case keeps its credit; a marker in another case's
# box credits nothing; a missing or garbled cases table or credit table
# fails with one line.
set ::cr_dir [file join $::build scratch credit]
file delete -force $::cr_dir
file mkdir $::cr_dir
set ::cr_tool [file join $::etrix_root harness rule_credit.tcl]
set ::cr_table [file join $::build rule_credit.tsv]
# the credit table of this run: tests/40_layout.test ran the runner (make
# test); run alone, this file runs it
if {![file readable $::cr_table]} {
    lassign [run tclsh $::cr_tool] rc out
    if {$rc} { error "rule_credit.tcl failed: $out" }
}
# credit table -> dict "rule deck" -> list of {case flagged markers}
proc credit_rows {f} {
    set d [dict create]
    foreach line [lrange [split [string trim [slurp $f]] \n] 1 end] {
        lassign [split $line \t] r dk c fl k
        dict lappend d "$r $dk" [list $c $fl $k]
    }
    return $d
}
proc flag_of {rows rule deck case} {
    if {![dict exists $rows "$rule $deck"]} { error "no line for $rule on $deck in the credit table" }
    foreach x [dict get $rows "$rule $deck"] { if {[lindex $x 0] eq $case} { return [lindex $x 1] } }
    error "no case $case of $rule on $deck in the credit table"
}

# every case has one line per deck; the two known wrong credits are shown
# wrong by their cases, and the enclosure case of n/psd.5b that the deck
# does code is flagged (the deck runs and reads the case)
test credit_known_wrong_credits_lost_by_their_cases {
    set rows [credit_rows $::cr_table]
    set idx [file join $::build credit index.tsv]
    set ncase [llength [lrange [split [string trim [slurp $idx]] \n] 1 end]]
    set nl [llength [lrange [split [string trim [slurp $::cr_table]] \n] 1 end]]
    if {$nl != 4 * $ncase} { error "$nl lines for $ncase cases, want 4 a case (magic, mr, lydrc, own)" }
    foreach {rule deck case want} {
        licon.4 lydrc licon_4_field no   licon.4 mr licon_4_field no   licon.4 mr licon_4_noli no
        npsd.5b lydrc npsd_5b_none no    npsd.5b lydrc npsd_5b yes
    } {
        set got [flag_of $rows $rule $deck $case]
        if {$got ne $want} { error "$rule on $deck, case $case: flagged $got, want $want" }
    }
    return "$ncase cases x 4 decks; licon.4 not flagged by sky130A.lydrc (licon on field under li1) nor sky130A_mr.drc; n/psd.5b's tap under no implant not flagged by sky130A.lydrc, its 0.12 enclosure flagged"
}

# a case flagged by a deck that names its rule keeps the credit; the rule
# coverage drops the known wrong credits (needs the sign-off of
# tests/40_layout.test: build/signoff.tsv, build/layout)
test credit_coverage_keeps_flagged_drops_unflagged {
    set rows [credit_rows $::cr_table]
    foreach {rule deck case} {m1.1 mr m1_1  difftap.3 magic difftap_3  licon.9 own licon_9  m1.1 lydrc m1_1} {
        if {[flag_of $rows $rule $deck $case] ne "yes"} { error "$rule on $deck, case $case: not flagged" }
    }
    set f [file join $::build rule_coverage.tsv]
    if {![file readable $f]} { error "no build/rule_coverage.tsv (tests/40_layout.test runs the rule coverage after the sign-off)" }
    set by [dict create]
    foreach line [lrange [split [string trim [slurp $f]] \n] 1 end] { set r [split $line \t]; dict set by [lindex $r 0] [split [lindex $r 4] ,] }
    foreach {rule deck} {licon.4 lydrc licon.4 mr {n/ psd.5b} lydrc} {
        if {$deck in [dict get $by $rule]} { error "$rule still credited to $deck" }
    }
    foreach {rule deck} {m1.1 mr m1.1 lydrc difftap.3 magic licon.9 own} {
        if {$deck ni [dict get $by $rule]} { error "$rule lost its credit on $deck, whose case it flags" }
    }
    set lost [slurp [file join $::build rule_credit_lost.tsv]]
    foreach l {"licon.4\tyes\tlydrc\tdeck lydrc does not flag case" "n/ psd.5b\tyes\tlydrc\tdeck lydrc does not flag case npsd_5b_none"} {
        if {[string first $l $lost] < 0} { error "build/rule_credit_lost.tsv does not say '[string map {\t " | "} $l]'" }
    }
    if {![string match "*## Credits lost*licon.4 | lydrc | deck lydrc does not flag case*" [slurp [file join $::build rule_coverage.md]]]} { error "build/rule_coverage.md has no note of the credits lost" }
    return "licon.4 off sky130A.lydrc and sky130A_mr.drc, n/psd.5b off sky130A.lydrc; m1.1, difftap.3, licon.9 keep theirs"
}

# the runner's gate on a table of its own: met1 one step narrower than
# m1.1 is flagged, met1 at m1.1 is not (just inside), and a case of m1.2
# holding a too-narrow met1 is not flagged for m1.2 by that m1.1 marker,
# nor does that marker flag the m1.1 case beside it
test credit_runner_gate_and_marker_in_another_box {
    set t [file join $::cr_dir gate.tsv]
    spit $t [join {
        "case\trule\tlayer\tcoordinates"
        "m1_1_bad\tm1.1\tmet1\t0 0 0.135 2"
        "m1_1_ok\tm1.1\tmet1\t0 0 0.14 2"
        "m1_2_near\tm1.2\tmet1\t0 0 0.135 2"
        "m1_2_near\tm1.2\tmet1\t0.275 0 0.415 2"
    } \n]\n
    set o [file join $::cr_dir gate_credit.tsv]
    lassign [run tclsh $::cr_tool -cases $t -out $o] rc out
    if {$rc} { error "rule_credit.tcl failed on the gate table: $out" }
    set rows [credit_rows $o]
    foreach {rule deck case want} {
        m1.1 mr m1_1_bad yes  m1.1 lydrc m1_1_bad yes  m1.1 mr m1_1_ok no  m1.1 lydrc m1_1_ok no
        m1.2 mr m1_2_near no  m1.2 lydrc m1_2_near no
    } {
        set got [flag_of $rows $rule $deck $case]
        if {$got ne $want} { error "$rule on $deck, case $case: flagged $got, want $want" }
    }
    # the m1.1 marker of m1_2_near is there, in its own box
    set mr [slurp [file join $::cr_dir gate_credit.d mr.lyrdb]]
    set n [regexp -all {<category>'?m1\.1'?</category>} $mr]
    if {$n < 2} { error "sky130A_mr.drc flags m1.1 $n time(s) on the gate table, want one in m1_1_bad and one in m1_2_near" }
    return "m1.1 at 0.135 flagged by mr and lydrc, at 0.14 not; the m1.1 marker in m1_2_near's box credits neither m1.2 nor m1_1_ok"
}

# the runner fails with one line on a cases table it cannot use, and on a
# kit it cannot find
test credit_runner_bad_input_fails {
    set res {}
    lappend res [expect_fail "*no cases table*" tclsh $::cr_tool -cases [file join $::cr_dir none.tsv] -out [file join $::cr_dir x.tsv]]
    foreach {name text pattern} {
        layer "a\tm1.1\tmetal9\t0 0 1 1" "*unknown layer 'metal9'*"
        number "a\tm1.1\tmet1\t0 0 one 1" "*not a number*"
        shape "a\tm1.1\tmet1\t0 0 1" "*neither a box*"
        tworules "a\tm1.1\tmet1\t0 0 1 1\na\tm1.2\tmet1\t2 0 3 1" "*names two rules*"
        fields "a\tm1.1\tmet1" "*3 fields, not 4*"
        empty "# nothing" "*holds no case*"
    } {
        set t [file join $::cr_dir bad_$name.tsv]
        spit $t $text\n
        lappend res [expect_fail $pattern tclsh $::cr_tool -cases $t -out [file join $::cr_dir x.tsv]]
    }
    set keep $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::cr_dir nokit]
    set r [catch {expect_fail "*PDK_ROOT*" tclsh $::cr_tool -out [file join $::cr_dir x.tsv]} e]
    set ::env(PDK_ROOT) $keep
    if {$r} { error $e }
    if {[file exists [file join $::cr_dir x.tsv]]} { error "a failed run wrote a credit table" }
    return "[llength $res] bad inputs rejected"
}

# the rule coverage fails with one line without a credit table or with a
# garbled one (it reads the table before the sign-off's GDS: a scratch tree
# with no build/ suffices)
test credit_coverage_needs_a_sound_credit_table {
    set d [scratch_tree credit_cov]
    set cov [file join $d harness rule_coverage.tcl]
    set res [list [expect_fail "*no credit table*" tclsh $cov]]
    set hdr "rule\tdeck\tcase\tflagged\tmarkers\tcategory"
    foreach {name text pattern} [list \
        header "rule\tdeck\tcase\n" "*not a credit table*" \
        flagged "$hdr\nm1.1\tmr\tm1_1\tmaybe\t1\tm1.1\n" "*not rule, deck, flagged*" \
        count "$hdr\nm1.1\tmr\tm1_1\tyes\t0\tm1.1\n" "*not rule, deck, flagged*" \
        deck "$hdr\nm1.1\tcalibre\tm1_1\tyes\t1\tm1.1\n" "*not rule, deck, flagged*" \
        short "$hdr\nm1.1\tmr\tm1_1\tyes\n" "*not rule, deck, flagged*" \
        nocase "$hdr\n" "*holds no case*"] {
        spit [file join $d build rule_credit.tsv] $text
        lappend res [expect_fail $pattern tclsh $cov]
    }
    return "[llength $res] tables rejected"
}

# the rule coverage's gate on credit tables of its own (needs the sign-off
# of tests/40_layout.test): a deck that flags the rule's only case keeps
# its credit; one that misses one of two cases loses it, and so does a
# rule with no case, each with its reason in build/rule_credit_lost.tsv
test credit_coverage_gate_every_case_flagged {
    foreach f {signoff.tsv layout} { if {![file exists [file join $::build $f]]} { error "no build/$f (the sign-off of tests/40_layout.test)" } }
    set d [scratch_tree credit_gate]
    file copy -force [file join $::build signoff.tsv] [file join $d build signoff.tsv]
    file link -symbolic [file join $d build layout] [file join $::build layout]
    # the real table, with m1.2 on mr given a second case that mr misses
    # and m1.1's lines on lydrc taken out
    set t ""
    foreach line [split [string trim [slurp $::cr_table]] \n] {
        if {[string match "m1.1\tlydrc\t*" $line]} continue
        append t $line\n
        if {[string match "m1.2\tmr\t*" $line]} { append t "m1.2\tmr\tm1_2_second\tno\t0\t-\n" }
    }
    spit [file join $d build rule_credit.tsv] $t
    lassign [run tclsh [file join $d harness rule_coverage.tcl]] rc out
    if {$rc} { error "rule_coverage.tcl failed on the scratch copy: $out" }
    set by [dict create]
    foreach line [lrange [split [string trim [slurp [file join $d build rule_coverage.tsv]]] \n] 1 end] { set r [split $line \t]; dict set by [lindex $r 0] [split [lindex $r 4] ,] }
    if {"mr" in [dict get $by m1.2]} { error "m1.2 kept its mr credit with one of its two cases not flagged" }
    if {"lydrc" in [dict get $by m1.1]} { error "m1.1 kept its lydrc credit with no case on lydrc" }
    if {"mr" ni [dict get $by m1.1]} { error "m1.1 lost its mr credit, whose case mr flags" }
    set lost [slurp [file join $d build rule_credit_lost.tsv]]
    foreach l {"m1.2\tyes\tmr\tdeck mr does not flag case m1_2_second" "m1.1\tyes\tlydrc\tno case of the rule"} {
        if {[string first $l $lost] < 0} { error "rule_credit_lost.tsv does not say '[string map {\t " | "} $l]'" }
    }
    return "m1.2 off mr (one case of two missed), m1.1 off lydrc (no case), m1.1 kept on mr"
}
