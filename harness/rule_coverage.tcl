#!/usr/bin/env tclsh
# harness/rule_coverage.tcl -- which deck or own check codes each of
# SkyWater's periphery rules, for the layers the tile draws, and its verdict
# in every signed-off cell (make signoff, then this; make test runs it after
# the sign-off of tests/40_layout.test).
#
#   tclsh harness/rule_coverage.tcl
#
# Rules: docs/rules/periphery_rules.tsv (the periphery rule tables of the
# kit's documentation: rule, section, flags, value, unit, text).
# Who codes a rule, read from the checks themselves:
#   magic   a rule name in a message of the DRC section of the kit's Magic
#           tech file (sky130A.tech, style drc(full));
#   mr      an output() category of sky130A_mr.drc;
#   lydrc   an output() category of sky130A.lydrc (FEOL on); a category of
#           harness/klayout/lydrc_wrong.tcl counts as coded only through its
#           own check, the deck's items of the false-positive shape being
#           set aside;
#   own     a rule of harness/klayout/own_rules.py (urpm.N codes rpm.N on
#           the tile's urpm resistors).
# A name credits a rule to a deck only when the deck flags the rule's
# minimal break cases (tests/cases/rules/credit_cases.tsv): harness/
# rule_credit.tcl runs each deck on them and writes build/rule_credit.tsv;
# a credit whose deck does not flag every case of the rule, inside the
# case's box and under the rule's own name, is lost, and so is the credit
# of a rule with no case (see 'credits' below).
# A deck name covers the rules it spells out: m1.3ab is m1.3a and m1.3b,
# licon.1b/c is licon.1b and licon.1c, ct.1_a is ct.1; diff/tap and difftap,
# n/psd and nsdm/psdm, urpm and rpm are one prefix.
# A rule applies when the tile draws a layer of its prefix (GDS layers of
# every signed-off cell; the general x.* rules always).
# Verdict per cell: fail when a check that codes the rule reports an item of
# it in that cell (KLayout reports per category; the own checks per rule;
# Magic only as a total, so a Magic-coded rule fails with any Magic item),
# pass when none does, '-' when nothing codes it.
# Writes build/rule_coverage.tsv, build/rule_coverage.md (with the credits
# lost and why) and build/rule_credit_lost.tsv; harness/unmet.tcl
# puts every applying rule that nothing codes on the unmet list.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::etrix_root harness klayout lydrc_wrong.tcl]

set rf [file join $::etrix_root docs rules periphery_rules.tsv]
if {![file readable $rf]} { die "no rule table $rf" }
set rules {}
foreach line [split [string trim [slurp $rf]] \n] {
    if {[string match #* $line] || [string match rule\t* $line]} continue
    set f [split $line \t]
    # rule, section, flags, value, unit, text: a row of another shape is a
    # transcription error, never a rule without flags
    if {[llength $f] != 6} { die "$rf: the row of [lindex $f 0] has [llength $f] fields, not 6 (rule section flags value unit text)" }
    lappend rules $f
}
if {![llength $rules]} { die "$rf holds no rule" }

# ---- names ----------------------------------------------------------------------
# rnorm, expand, codes_of_own: harness/rule_names.tcl (shared with
# harness/rule_credit.tcl)
source [file join $::etrix_root harness rule_names.tcl]

# ---- who codes what ------------------------------------------------------------
set pdk [pdk_root]
set tech [file join $pdk sky130A libs.tech magic sky130A.tech]
set mr [file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc]
set ly [file join $pdk sky130A libs.tech klayout drc sky130A.lydrc]
foreach f [list $tech $mr $ly] { if {![file readable $f]} { die "kit file $f missing" } }
set t [slurp $tech]
set a [string first "\ndrc\n" $t]
set t [string range $t $a [string first "\nend\n" $t [expr {$a+1}]]]
set coders [dict create]
proc codes {src names} {
    foreach nm $names { foreach k [expand $nm] { dict lappend ::coders $k $src } }
}
codes magic [lmap {- r} [regexp -all -inline {\(([a-z][a-z0-9/ ]*\.[0-9][0-9a-z./_]*)\)} $t] {set r}]
# a KLayout deck's output("category", "rule : text"): both the category and
# the rule its message names (the off-grid and angle checks are x.1b and x.3a)
proc deck_names {f {skip {}}} {
    set out {}
    foreach {- c m} [regexp -all -inline {output\("([^"]+)",\s*"([^"]*)"} [slurp $f]] {
        if {$c in $skip} continue
        lappend out $c
        if {[regexp {^\s*([a-z][a-z0-9./ ]*\.[0-9][0-9a-z./]*)\s*:} $m -> r]} { lappend out $r }
    }
    return $out
}
codes mr [deck_names $mr]
codes lydrc [deck_names $ly [dict keys $::lydrc_wrong]]
set own [lmap {- r} [regexp -all -inline {\("([a-z0-9.]+)", "} [slurp [file join $::etrix_root harness klayout own_rules.py]]] {set r}]
foreach r $own { foreach k [codes_of_own $r] { dict lappend coders $k own } }

# ---- credits: the decks flag the rules' cases ----------------------------------------
# build/rule_credit.tsv (harness/rule_credit.tcl): rule, deck, case,
# flagged, markers, category.  A deck or own check keeps its credit for a
# rule only when it flagged every case of that rule (a rule broken in two
# ways has two cases); a rule with no case loses every credit.  Lost
# credits -> lost: dict rule -> list of "deck: why".
set cf [file join $::build rule_credit.tsv]
if {![file readable $cf]} { die "no credit table $cf (make signoff runs harness/rule_credit.tcl first): no deck can be credited with a rule" }
set flagged [dict create]
set cl [split [string trim [slurp $cf]] \n]
if {[lindex $cl 0] ne "rule\tdeck\tcase\tflagged\tmarkers\tcategory"} { die "$cf: not a credit table (header '[lindex $cl 0]')" }
foreach line [lrange $cl 1 end] {
    set f [split $line \t]
    lassign $f r dk cs fl k
    if {[llength $f] != 6 || $dk ni {magic mr lydrc own} || $fl ni {yes no} || ![string is integer -strict $k] || ($fl eq "yes") != ($k > 0)} {
        die "$cf: a line that is not rule, deck, flagged yes/no with its marker count: '$line'"
    }
    dict lappend flagged "$r $dk" [list $cs $fl]
}
if {![dict size $flagged]} { die "$cf holds no case" }
set lost [dict create]
set named $coders
dict for {key srcs} $coders {
    set keep {}
    foreach src [lsort -unique $srcs] {
        if {![dict exists $flagged "$key $src"]} {
            dict lappend lost $key "$src: no case of the rule in tests/cases/rules/credit_cases.tsv"
            continue
        }
        set miss [lmap x [dict get $flagged "$key $src"] {expr {[lindex $x 1] eq "yes" ? [continue] : [lindex $x 0]}}]
        if {[llength $miss]} { dict lappend lost $key "$src: deck $src does not flag case [join $miss {, }]"; continue }
        lappend keep $src
    }
    if {[llength $keep]} { dict set coders $key $keep } else { dict unset coders $key }
}

# ---- what the tile draws -------------------------------------------------------
set cells {}
set gds {}
foreach line [lrange [split [string trim [slurp [file join $::build signoff.tsv]]] \n] 1 end] {
    set c [lindex [split $line \t] 0]
    set g [file join $::build layout $c $c.gds]
    if {$c ni $cells && [file readable $g]} { lappend cells $c; lappend gds $g }
}
if {![llength $cells]} { die "no signed-off cell with a GDS in build/layout (make signoff first)" }
set lu [file join $::build rule_layers.txt]
set lc [file join $::build rule_cells.txt]
file delete $lu $lc
set rc [catch {exec timeout $::hang_s klayout -b -r [file join $::etrix_root harness klayout layers_used.py] -rd input=[join $gds ,] -rd out=$lu -rd cells_out=$lc < /dev/null 2>@1} out]
if {$rc || ![file readable $lu] || ![file readable $lc]} { die "layers_used.py failed (rc=$rc): [lindex [split [string trim $out] \n] end]" }
# every cell name of the signed-off GDS (the kit's device cells among them)
set ::tile_cells [split [string trim [slurp $lc]] \n]
if {![llength $::tile_cells]} { die "layers_used.py found no cell in [llength $gds] GDS" }
set used [split [string trim [slurp $lu]] \n]
# rule prefix -> the GDS layers that make it apply
set prefix_layers {
    dnwell {64/18} nwell {64/20} difftap {65/20 65/44} poly {66/20} rpm {86/20 79/20}
    npc {95/20} npsd {93/44 94/20} licon {66/44} li {67/20} ct {67/44} m1 {68/20} via {68/44}
    m2 {69/20} via2 {69/44} m3 {70/20} via3 {70/44} m4 {71/20} via4 {71/44} m5 {72/20}
    capm {89/44} cap2m {97/44} hvi {75/20} hvntm {125/20} lvtn {125/44} hvtp {78/44} hvtr {18/20}
    ncm {92/44} tunm {80/20} pad {76/20} nsm {61/20} hv {75/20}
}
proc applies {key} {
    if {![regexp {^([a-z0-9]+)\.} $key -> pre]} { return 0 }
    if {$pre eq "x"} { return 1 }
    if {![dict exists $::prefix_layers $pre]} { return 0 }
    foreach l [dict get $::prefix_layers $pre] { if {$l in $::used} { return 1 } }
    return 0
}
# Applicability by the rule's flags, read as the flag legend at the head of
# SkyWater's Periphery Rules (its table "Use / Explanation" of the rule
# flags) defines them, for this tile: an IP block on the periphery (no
# areaid.ce), no drain-extended device, no esd_nwell_tap, on the kit's
# aluminium back end (the kit's own deck sky130A_mr.drc fixes
# 'backend_flow = AL' with 'do not change').  A flag that takes a rule off
# this tile, with its reason:
#   CU      "Rules applicable only to Cu BE flows": not the Al back end
#           (a row flagged AL as well stays);
#   IR      "IR drop check comparing Al database and slotted Cu database":
#           there is no slotted Cu database of an Al back end;
#   F       "Rule intended for Frame only, not checked inside Die";
#   A       "Rule documents a functionality implemented in CL algorithms and
#           may not be checked by DRC": the foundry's algorithm, not a rule
#           on the drawn data (the m*.pd.2a/2b rows say how m*.pd.1 is
#           evaluated; m*.pd.1 itself stays);
#   EXEMPT  "Rule is an exception": an exemption of another rule, not a
#           rule (x.15b exempts cpmm in named pad cells from x.15a).
# Every other flag leaves the rule applying: P (periphery only: the tile is
# periphery), NE, DE, TC (exemptions for structures or cells the tile has
# not), DNF (drawn not equal final: the drawn rule still binds), LVS
# (handled by LVS: still a rule of the drawn data), NC (a guideline, not
# checked by DRC), RC (recommended at chip level, required at IP level: the
# tile is IP) and RR (recommended at any IP level): a guideline or a
# recommended rule is met or declared like any other.
set ::flag_off {
    CU     "Cu back-end flows only (flag CU); the kit's back end is Al"
    IR     "Al-to-slotted-Cu IR-drop comparison (flag IR); no Cu database here"
    F      "frame only (flag F)"
    A      "documents the foundry's CL algorithm, not a rule on the drawn data (flag A)"
    EXEMPT "an exemption of another rule, not a rule (flag EXEMPT)"
}
# every flag of the legend; a flag outside it is a transcription error
set ::flag_legend {P NE NC TC A AD DE LVS F DNF RC RR AL CU IR EXEMPT}
foreach r $rules {
    foreach f [lindex $r 2] { if {$f ni $::flag_legend} { die "$rf: rule [lindex $r 0] has flag '$f', which the flag legend of SkyWater's Periphery Rules does not define" } }
}
proc flag_off {flags} {
    # a rule of both back ends (CU and AL) applies to the Al one
    foreach {f why} $::flag_off {
        if {$f ni $flags} continue
        if {$f in {CU IR} && "AL" in $flags} continue
        return $why
    }
    return ""
}
# A rule of a drawn layer that is written for a structure the tile has not
# and cannot have here (after the flags): the seal ring, etest modules,
# UHVI, the RF FETs of the kit's table H5, photodiodes, metal fuses.  Only
# these, and only where the rule is about them: a rule that names one of
# them as an exemption or exception, or applies outside it, still applies.
set ::not_here {
    {seal ?ring|sealring|advSeal|areaid[.:]sl} "the seal ring"
    {areaid[.:]mt} "etest modules (areaid.mt)"
    {UHVI} "inside UHVI"
    {Table H5|RF FETs?|RF NMOS} "the RF FETs of table H5"
    {photoDiode} "photodiodes"
    {[Ff]uses? } "metal fuses"
}
# A rule written for cells of given names ("for cell names ...", "inside
# cells with name ...") applies where the tile has a cell of such a name
# (the names of the rule's text, '*' a wildcard, against every cell of the
# signed-off GDS), unless it confines something to those cells; one
# written for standard-cell areas ("inside
# areaid.sc") where the tile draws areaid.sc (81/4).
proc named_cells_absent {text} {
    if {![regexp -nocase {cell ?names?|cells? with names?|cells? of names?} $text]} { return "" }
    # a rule that confines a layer to such cells (x.25: pnp.dg only within
    # them) binds every cell
    if {[regexp -nocase {only (within|inside|in)\M} $text]} { return "" }
    set names [lmap {- n} [regexp -all -inline {([A-Za-z][A-Za-z0-9]*_[A-Za-z0-9_*]+)} $text] {set n}]
    # no name read from the text: the rule stays
    if {![llength $names]} { return "" }
    foreach n $names { foreach c $::tile_cells { if {[string match $n $c]} { return "" } } }
    return "cells of the names it gives ([join [lrange $names 0 1] {, }][expr {[llength $names] > 2 ? ", ..." : ""}]); the tile has none"
}
proc not_here {flags text} {
    # a rule that names such a structure only to exempt it still applies
    if {[regexp -nocase {exempt|except|exclud|outside|all other layers} $text]} { return "" }
    set w [named_cells_absent $text]
    if {$w ne ""} { return $w }
    if {[regexp {inside areaid[.:]sc\M} $text] && "81/4" ni $::used} { return "standard-cell areas (areaid.sc, 81/4); the tile draws none" }
    foreach {re why} $::not_here {
        if {[regexp $re $text]} { return $why }
    }
    return ""
}

# ---- items per cell ------------------------------------------------------------
# dict cell -> dict rule-key -> items
set items [dict create]
set magic_total [dict create]
foreach line [lrange [split [string trim [slurp [file join $::build signoff.tsv]]] \n] 1 end] {
    lassign [split $line \t] c chk v
    if {$chk eq "magic_drc"} { dict set magic_total $c $v }
}
proc lyrdb_cat {f} {
    set n [dict create]
    if {![file readable $f]} { return $n }
    foreach {- c} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} [slurp $f]] { dict incr n $c }
    return $n
}
foreach c $cells {
    set d [dict create]
    dict for {cat k} [lyrdb_cat [file join $::build layout $c kdrc $c.lyrdb]] { foreach r [expand $cat] { dict incr d $r $k } }
    set ft [file join $::build layout $c ldrc filter.tsv]
    lassign [lydrc_split [lyrdb_cat [file join $::build layout $c ldrc $c.lyrdb]] [expr {[file readable $ft] ? $ft : ""}]] - real
    foreach x $real { if {[regexp {^(\S+)=(\d+)} $x -> cat k]} { foreach r [expand $cat] { dict incr d $r $k } } }
    set of [file join $::build layout $c own own.tsv]
    if {[file readable $of]} {
        foreach line [lrange [split [string trim [slurp $of]] \n] 1 end] {
            lassign [split $line \t] r k
            # a rule that could not be checked (count 'error') fails
            if {![string is integer -strict $k]} { set k 1 }
            if {$k > 0} { foreach x [codes_of_own $r] { dict incr d $x $k } }
        }
    }
    dict set items $c $d
}

# ---- table -------------------------------------------------------------------------
set tsv "rule\tsection\tflags\tapplies\tcoded_by\t[join $cells \t]\n"
set nrule 0; set napply 0; set ncoded 0; set uncoded {}; set failing {}; set offwhy [dict create]
set lostrows {}
foreach r $rules {
    lassign $r rule section flags value unit text
    set key [rnorm $rule]
    incr nrule
    set ap [applies $key]
    set why [expr {$ap ? [flag_off $flags] : ""}]
    if {$ap && $why eq ""} { set why [not_here $flags $text] }
    if {$why ne ""} { set ap 0 }
    set by [expr {[dict exists $coders $key] ? [lsort -unique [dict get $coders $key]] : {}}]
    set row [list $rule $section $flags [expr {$ap ? "yes" : ($why ne "" ? "no: $why" : "no")}] [expr {[llength $by] ? [join $by ,] : "-"}]]
    foreach c $cells {
        if {![llength $by]} { lappend row - ; continue }
        set n [expr {[dict exists $items $c $key] ? [dict get $items $c $key] : 0}]
        if {"magic" in $by && [dict exists $magic_total $c] && [dict get $magic_total $c] > 0} { incr n }
        lappend row [expr {$n ? "fail" : "pass"}]
        if {$n && $ap} { lappend failing "$rule ($c)" }
    }
    if {$why ne ""} { dict lappend offwhy $why $rule }
    if {$ap} {
        incr napply
        if {[llength $by]} { incr ncoded } else { lappend uncoded [list $rule $flags $value $unit $text] }
    }
    append tsv [join $row \t]\n
    # the credits this rule lost to its cases (see 'credits' above)
    if {[dict exists $lost $key]} { foreach l [dict get $lost $key] { lappend lostrows [list $rule [lindex $row 3] {*}[split [string map {": " \x01} $l] \x01]] } }
}
spit [file join $::build rule_coverage.tsv] $tsv
set md "# Rule coverage\n\nGenerated by harness/rule_coverage.tcl from docs/rules/periphery_rules.tsv, the kit's Magic tech file, sky130A_mr.drc, sky130A.lydrc, harness/klayout/own_rules.py and the sign-off of [llength $cells] cells (build/rule_coverage.tsv: every rule, who codes it, its verdict per cell).\n\n"
append md "$nrule periphery rules; $napply apply to the layers the tile draws; $ncoded of those are coded by a deck or an own check; [llength $uncoded] by none; [llength $failing] fail in a cell.\n\n"
if {[llength $failing]} { append md "Failing: [join $failing {, }]\n\n" }
append md "Rules of a drawn layer that do not apply to this tile, by their flags (the flag legend of SkyWater's Periphery Rules) or the structure they are written for:\n\n| reason | rules | which |\n|---|---|---|\n"
dict for {why rs} $offwhy { append md "| $why | [llength $rs] | [join [lsort -unique $rs] {, }] |\n" }
append md "\n| rule coded by none | flags | value | rule text |\n|---|---|---|---|\n"
foreach u $uncoded { lassign $u rule flags value unit text; append md "| $rule | $flags | $value $unit | $text |\n" }
# the credits lost: a deck named the rule but did not flag its minimal
# break case (build/rule_credit.tsv), or the rule has no case
# (one line per rule and deck: a rule of several table rows, x.2, once)
set lostrows [lsort -unique $lostrows]
set lt "rule\tapplies\tdeck\twhy\n"
foreach l $lostrows { append lt [join $l \t]\n }
spit [file join $::build rule_credit_lost.tsv] $lt
set ncredit 0
foreach key [lsort -unique [lmap r $rules {rnorm [lindex $r 0]}]] {
    if {[dict exists $named $key]} { incr ncredit [llength [lsort -unique [dict get $named $key]]] }
}
set lap [lmap l $lostrows {expr {[lindex $l 1] eq "yes" ? $l : [continue]}}]
set nlap [llength $lap]
append md "\n## Credits lost\n\nA rule is credited to a deck only when the deck flags every minimal break case of the rule (tests/cases/rules/credit_cases.tsv, run by harness/rule_credit.tcl: build/rule_credit.tsv).  $ncredit credits of the table's rules by name; [llength $lostrows] lost, $nlap of them of rules that apply, listed here (all in build/rule_credit_lost.tsv).\n\n"
append md "| rule | deck | why the credit is lost |\n|---|---|---|\n"
foreach l $lap { lassign $l rule ap dk why; append md "| $rule | $dk | $why |\n" }
spit [file join $::build rule_coverage.md] $md
puts "rule_coverage: $nrule rules, $napply apply to the tile, $ncoded coded, [llength $uncoded] coded by none, [llength $failing] failing; [llength $lostrows] credits lost to their cases, $nlap of applying rules (build/rule_coverage.md)"
