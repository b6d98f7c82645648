#!/usr/bin/env tclsh
# harness/budget.tcl -- the power-up current budget by device: where the
# supply current of the pwrup_i row (benches/pwrup.sp, 1.8 V in 1 ms) goes.
#
# usage: tclsh harness/budget.tcl ?-view pre|post? ?-blocks {clamp_pad clamp_pwr}?
#                                 ?-points {{tt 125} {ss 125} {ff 125}}?
#                                 ?-substrate {min typ open}? ?-out FILE?
#
# For each block, point and substrate corner the power-up deck is rendered
# exactly as the bench runs it (harness/bench.tcl -dry: the same DUT line,
# cells, substrate network and count), then the DUT line is replaced by the
# DUT flattened here (budget_flatten: the project's own subckts expanded,
# kit devices -- any subckt the rendered text does not define -- and R, C,
# D, ... cards kept as leaves, nodes named by their path, e.g. xdet_n.rc)
# with 0 V ammeters (budget_meter):
#  - supply side: between each leaf and the supply net (the nodes of the
#    DUT's vdd and pad pins, one net in this bench) -> what the leaf draws
#    from the supply;
#  - return side: between each leaf and the vss net (the DUT's vss pin) ->
#    what the leaf passes to VSS.
# Each side is a cut through which all of the supply current flows, so each
# must sum to the supply current (Kirchhoff); budget_kcl holds both sums to
# 1e-3 relative or 1 pA at every reported time (the peak, and 1.19 ms with
# VDD at 1.8 V).  A run that fails, is stopped by its count, writes an
# unreadable waveform or breaks the sum is a FAIL row with its reason,
# never a number.
# Post-layout (-view post): the R+C extraction with the substrate network
# (build/pex_sub/<block>_<corner>.spice, as bench.tcl -view post includes
# it).  A net's nodes there are its port and its terminal nodes 'net.tN' /
# 'net.tx<x>y<y>' behind wiring resistors: the cut holds every node of the
# supply (or vss) net, so a wiring R or C with both ends in one net crosses
# no cut and is no entry; R and C cards between nets are leaves, C cards
# grouped per net pair, 'C(pad->vss)'.
# Output: build/pwrup_budget.tsv and build/pwrup_budget.md (post:
# pwrup_budget_post.*).  Exit 1 if any point FAILs.
if {![info exists ::etrix_root]} { source [file join [file dirname [info script]] lib.tcl] }

# ---- reading a netlist -----------------------------------------------------------
# The logical cards of a SPICE text: '+' continuations joined, comment and
# blank lines dropped, each trimmed.
# a current to six digits (a Kirchhoff sum beside the supply's), scaled to
# read: 37.0781 nA, not 3.70781e-08 A
proc show6 {v} {
    if {![string is double -strict $v] || $v == 0} { return "$v A" }
    set e [expr {max(-15, min(0, int(floor(log10(abs($v)) / 3.0)) * 3))}]
    return [format "%.6g %sA" [expr {$v / pow(10, $e)}] [lindex {f p n u m {}} [expr {($e + 15) / 3}]]]
}
proc budget_cards {text} {
    set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            if {![llength $out]} { return -code error "netlist: a '+' continuation with no card before it" }
            lset out end "[lindex $out end] [string trim [string range $l 1 end]]"
            continue
        }
        lappend out $l
    }
    return $out
}
# The tokens of a card; a quoted or braced expression (as='0.145*40*(4+1)/4',
# w={a + b}) stays one token with what is glued to it.
proc budget_tokens {card} {
    regexp -all -inline {(?:[^\s'\{]+|'[^']*'|\{[^\}]*\})+} $card
}
# Every .subckt of a text: dict name (lower case) -> {ports cards}.  A
# subckt with parameters, one inside another or without its .ends is
# refused: the flattener passes no parameters, and a half-read definition
# must not become a kit device.
proc budget_subckts {text} {
    set subs [dict create]
    set cur ""
    foreach c [budget_cards $text] {
        set t [budget_tokens $c]
        set kw [string tolower [lindex $t 0]]
        if {$kw eq ".subckt"} {
            if {$cur ne ""} { return -code error "netlist: .subckt [lindex $t 1] inside .subckt $cur" }
            set cur [string tolower [lindex $t 1]]
            set ports [string tolower [lrange $t 2 end]]
            foreach p $ports { if {[string match *=* $p] || [string equal -nocase $p params:]} { return -code error "netlist: .subckt $cur has parameters ($p): the flattener passes none" } }
            if {[dict exists $subs $cur]} { return -code error "netlist: .subckt $cur defined twice" }
            set body {}
            continue
        }
        if {$kw eq ".ends"} {
            if {$cur eq ""} { return -code error "netlist: .ends with no .subckt" }
            dict set subs $cur [list $ports $body]
            set cur ""
            continue
        }
        if {$cur ne ""} { lappend body $c }
    }
    if {$cur ne ""} { return -code error "netlist: .subckt $cur has no .ends" }
    return $subs
}
# The node count of a leaf card by its letter (X: every token before the
# first name=value, less the subckt name).  A card type with an ambiguous
# or name-valued node list is refused, not guessed.
proc budget_nnodes {letter toks} {
    switch -- $letter {
        r - c - l - d - v - i { return 2 }
        m { return 4 }
        x {
            set n 0
            foreach t [lrange $toks 1 end] { if {[string match *=* $t]} break; incr n }
            return [expr {$n - 1}]
        }
        default { return -code error "card '[lindex $toks 0]': type '$letter' is not handled by the flattener (R C L D V I M X)" }
    }
}
# A node name of an extraction, net.tN or net.tx<x>y<y>: its net.
proc budget_net_base {n} {
    if {[regexp {^(.+)\.t(?:[0-9]+|xm?[0-9]+ym?[0-9]+)$} $n -> b]} { return $b }
    return $n
}

# ---- flattening ------------------------------------------------------------------
# Flatten instance card 'inst' (an X line of the deck) over the subckts
# 'subs' (budget_subckts).  Returns the leaves, each
#   {path letter nodes tail labels roots}
# path   the instance path inside the DUT, lower case (xscr_n.xq_npn)
# nodes  its flat nodes: a node inside the DUT is named by its path
#        (xdet_n.rc); a DUT pin by the deck's node on it; 0 stays 0
# tail   the tokens after its nodes (model or value, parameters)
# labels each node's net named inside the DUT (a pin by the pin's name:
#        pad, vdd, vss; an extraction's terminal node by its net)
# roots  each node's net in the deck: the deck node of the pin it belongs
#        to, or its own flat name inside the DUT
proc budget_flatten {subs inst} {
    set t [budget_tokens $inst]
    set cell [string tolower [lindex $t [budget_nnodes x $t]+1]]
    if {![dict exists $subs $cell]} { return -code error "instance [lindex $t 0]: subckt '$cell' is not in the rendered text" }
    lassign [dict get $subs $cell] ports
    set nodes [string tolower [lrange $t 1 [llength $ports]]]
    if {[llength $t] != [llength $ports] + 2} { return -code error "instance [lindex $t 0] of $cell: [expr {[llength $t]-2}] nodes (or parameters) for [llength $ports] pins" }
    set scope [dict create]
    foreach p $ports n $nodes { dict set scope $p [list $n $p $n] }
    set ::bf_leaves {}
    budget_expand $subs $cell $scope "" 0
    return $::bf_leaves
}
# expand subckt 'cell' whose local nodes map through 'scope' (local ->
# {flat label root}) under the path prefix 'pre' (""/"xa.xb.")
proc budget_expand {subs cell scope pre depth} {
    if {$depth > 50} { return -code error "subckt $cell: more than 50 levels deep (a subckt instancing itself?)" }
    lassign [dict get $subs $cell] ports body
    foreach c $body {
        set t [budget_tokens $c]
        set name [string tolower [lindex $t 0]]
        set letter [string index $name 0]
        if {$letter eq "."} { return -code error "subckt $cell: card '[lindex $t 0]' inside a subckt is not flattened" }
        set nn [budget_nnodes $letter $t]
        if {[llength $t] < $nn + 1} { return -code error "subckt $cell: card '$c' has fewer than $nn nodes" }
        set loc [string tolower [lrange $t 1 $nn]]
        set map {}
        foreach n $loc { lappend map [budget_node $scope $pre $n] }
        if {$letter eq "x"} {
            set sub [string tolower [lindex $t $nn+1]]
            if {[dict exists $subs $sub]} {
                set sp [lindex [dict get $subs $sub] 0]
                if {[llength $sp] != $nn} { return -code error "subckt $cell: instance $name of $sub has $nn nodes for [llength $sp] pins" }
                if {[llength $t] > $nn + 2} { return -code error "subckt $cell: instance $name passes parameters to the project's subckt $sub ([lrange $t $nn+2 end]): not flattened" }
                set inner [dict create]
                foreach p $sp m $map { dict set inner $p $m }
                budget_expand $subs $sub $inner "$pre$name." [expr {$depth+1}]
                continue
            }
        }
        lappend ::bf_leaves [list "$pre$name" $letter [lmap m $map {lindex $m 0}] [lrange $t $nn+1 end] [lmap m $map {lindex $m 1}] [lmap m $map {lindex $m 2}]]
    }
}
# local node n of a scope -> {flat label root}
proc budget_node {scope pre n} {
    if {$n eq "0"} { return {0 0 0} }
    if {[dict exists $scope $n]} { return [dict get $scope $n] }
    set b [budget_net_base $n]
    # a terminal node of a pin's net: its own node, on the pin's net
    if {$b ne $n && [dict exists $scope $b]} {
        lassign [dict get $scope $b] - lab root
        return [list "$pre$n" $lab $root]
    }
    return [list "$pre$n" "$pre$b" "$pre$b"]
}
# The leaves as flat cards, in ngspice's naming of a flat device:
# '<letter>.<path>' (r.xscr_p.rsub1, x.xscr_p.xq_pnp).
proc budget_flat_text {leaves} {
    join [lmap l $leaves {
        lassign $l path letter nodes tail
        join [list $letter.$path {*}$nodes {*}$tail] " "
    }] \n
}

# ---- ammeters --------------------------------------------------------------------
# Insert the ammeters into the leaves.  'supply' and 'ret' are the deck
# nodes of the two cuts (a leaf node is in a cut when its root is).  A leaf
# with every node in one cut carries no net current across it (a wiring R
# of the supply net, a MOS with all its pins on VDD) and gets none; every
# other leaf gets one 0 V source per node of a cut it touches:
#   Vbs<k> <supply node> bs<k> 0   i(vbs<k>): from the supply into the leaf
#   Vbr<k> br<k> <vss node> 0      i(vbr<k>): from the leaf to VSS
# Returns {text meters inside}: the flat cards with the ammeters, the
# meters as {source side group what}, and the number of leaves inside one
# cut.  'what' says what the group is where its path does not (an
# extraction names its devices X0, X1, ...): the model or value and the
# nets of its nodes, 'sky130_fd_pr__pfet_g5v0d10v5 on trig,rc,vdd,vdd'.
# A leaf's group is its path; a C card's is its net pair, 'C(pad->vss)'
# (the supply side's net first, the vss side's last): an extraction has
# hundreds of them.
proc budget_meter {leaves supply ret} {
    set cards {}; set meters {}; set inside 0; set k 0
    foreach l $leaves {
        lassign $l path letter nodes tail labels roots
        set sides [lmap r $roots {expr {$r in $supply ? "supply" : ($r in $ret || $r eq "0" ? "return" : "")}}]
        if {[llength [lsort -unique $sides]] == 1 && [lindex $sides 0] ne ""} {
            incr inside
            lappend cards [join [list $letter.$path {*}$nodes {*}$tail] " "]
            continue
        }
        if {$letter eq "c"} {
            set rank {supply 0 "" 1 return 2}
            set ord [lsort -integer -index 0 [lmap s $sides b $labels {list [dict get $rank $s] $b}]]
            set group "C([lindex $ord 0 1]->[lindex $ord 1 1])"
            set what "C cards"
        } else {
            set group $path
            set what "[lindex $tail 0] on [join $labels ,]"
        }
        # one ammeter per distinct cut node of the leaf
        set new [dict create]
        set out {}
        foreach n $nodes s $sides {
            if {$s eq ""} { lappend out $n; continue }
            if {![dict exists $new $n]} {
                incr k
                if {$s eq "supply"} {
                    dict set new $n bs$k
                    lappend cards "Vbs$k $n bs$k 0"
                    lappend meters [list vbs$k supply $group $what]
                } else {
                    dict set new $n br$k
                    lappend cards "Vbr$k br$k $n 0"
                    lappend meters [list vbr$k return $group $what]
                }
            }
            lappend out [dict get $new $n]
        }
        lappend cards [join [list $letter.$path {*}$out {*}$tail] " "]
    }
    return [list [join $cards \n] $meters $inside]
}

# ---- the deck --------------------------------------------------------------------
# The budget deck from a rendered power-up deck (its text and the text of
# the files it includes, the cells): its one top-level X line (the DUT)
# replaced by the flat DUT with ammeters, its wrdata replaced by the supply
# current and every ammeter into wave files of at most 40 vectors each
# (<dir>/budget_<j>.txt; one line per vector list keeps ngspice's command
# lines short).  Returns {deck meters info}.
proc budget_deck {deck cells dir} {
    set p [deck_parts $deck]
    if {$p eq ""} { return -code error "the deck has no single .control block" }
    lassign $p net ctl
    set subs [budget_subckts "$cells\n$net"]
    set duts [lsearch -all -inline -regexp [budget_cards $net] {^[Xx]}]
    if {[llength $duts] != 1} { return -code error "the deck has [llength $duts] top-level X lines, not the one DUT" }
    set dut [lindex $duts 0]
    set t [budget_tokens $dut]
    set cell [string tolower [lindex $t [budget_nnodes x $t]+1]]
    if {![dict exists $subs $cell]} { return -code error "DUT [lindex $t 0]: subckt '$cell' is not in the rendered text" }
    set ports [lindex [dict get $subs $cell] 0]
    set supply {}; set ret {}
    foreach pn $ports n [string tolower [lrange $t 1 [llength $ports]]] {
        if {$pn in {vdd pad}} { lappend supply $n }
        if {$pn eq "vss"} { lappend ret $n }
    }
    if {![llength $supply] || ![llength $ret]} { return -code error "DUT $cell: no vdd/pad pin or no vss pin ($ports)" }
    if {[llength [lsort -unique [concat $supply $ret]]] != [llength [lsort -unique $supply]] + [llength [lsort -unique $ret]]} { return -code error "DUT $cell: the supply and vss pins share a node" }
    set leaves [budget_flatten $subs $dut]
    # no node, instance or ammeter name of the flat DUT may be one of the
    # deck's own (the DUT's inner nodes are named inside it)
    set top [dict create]
    foreach c [budget_cards $net] {
        set tt [budget_tokens $c]
        if {[string index $c 0] eq "." || $c eq $dut} continue
        dict set top [string tolower [lindex $tt 0]] 1
        set l [string tolower [string index $c 0]]
        if {![catch {budget_nnodes $l $tt} nn]} { foreach n [string tolower [lrange $tt 1 $nn]] { dict set top $n 1 } }
    }
    set pins [string tolower [lrange $t 1 [llength $ports]]]
    foreach l $leaves {
        foreach n [lindex $l 2] { if {[dict exists $top $n] && $n ni $pins && $n ne "0"} { return -code error "flat node '$n' of the DUT is also a node of the deck" } }
    }
    lassign [budget_meter $leaves $supply $ret] flat meters inside
    foreach m $meters { if {[dict exists $top [lindex $m 0]]} { return -code error "ammeter name [lindex $m 0] is taken in the deck" } }
    set txt "* harness/budget.tcl: [lindex $t 0] ($cell) flattened, [llength $leaves] leaves, [llength $meters] ammeters (supply: [join [lsort -unique $supply] ,], vss: [join [lsort -unique $ret] ,]); $inside leaves with every node in one net carry none\n$flat"
    # the DUT line, as the deck has it (a continued line is refused: the
    # bench writes it on one line)
    set lines [split $deck \n]
    set i [lsearch -exact $lines $dut]
    if {$i < 0} { return -code error "the DUT line is continued over several lines" }
    set lines [lreplace $lines $i $i $txt]
    # the control block: the bench's wrdata out, the budget's in
    set w [lsearch -all -regexp $lines {^\s*wrdata\s}]
    if {[llength $w] != 1} { return -code error "the deck has [llength $w] wrdata lines, not one" }
    set vecs [concat {isup v(vdd)} [lmap m $meters {expr {"i([lindex $m 0])"}}]]
    set wr [list "set wr_singlescale" "set wr_vecnames"]
    for {set j 0} {$j*40 < [llength $vecs]} {incr j} {
        lappend wr "wrdata [file join $dir budget_$j.txt] [join [lrange $vecs [expr {$j*40}] [expr {$j*40+39}]]]"
    }
    set lines [lreplace $lines [lindex $w 0] [lindex $w 0] {*}$wr]
    # the kit well cards' altermod lines (deck_well_fcs in harness/lib.tcl)
    # under their flat names: the bench's name the hierarchy
    set lines [lsearch -all -inline -not -regexp $lines {^altermod \S+:diodeint fcs=}]
    set wells [lmap l $leaves {expr {[string tolower [lindex $l 3 0]] eq [string tolower $::well_card] ? "[lindex $l 1].[lindex $l 0]" : [continue]}}]
    if {[llength $wells]} {
        set c [lsearch -exact $lines .control]
        if {$c < 0} { return -code error "the deck has no '.control' line for the well cards' altermod lines" }
        set lines [linsert $lines [expr {$c+1}] {*}[well_altermods [lsort $wells]]]
    }
    return [list [join $lines \n] $meters [dict create leaves [llength $leaves] inside $inside nfiles $j supply $supply ret $ret]]
}

# ---- reading the waves -----------------------------------------------------------
# The wave files of a run (wr_singlescale, wr_vecnames) as a dict
# vector -> list of values, 'time' included; every file must have the same
# time column, each row all its columns, every value a number, every
# vector asked for: else -code error naming what is wrong.
proc budget_waves {dir nfiles want} {
    set cols [dict create]
    for {set j 0} {$j < $nfiles} {incr j} {
        set f [file join $dir budget_$j.txt]
        if {![file readable $f]} { return -code error "no wave file [file tail $f]" }
        set lines [split [string trim [slurp $f]] \n]
        set head [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
        if {[lindex $head 0] ne "time"} { return -code error "[file tail $f]: no header 'time ...'" }
        set data [lrange $lines 1 end]
        if {![llength $data]} { return -code error "[file tail $f]: no data" }
        set c [lmap h $head {list}]
        set r 0
        foreach l $data {
            incr r
            set v [regexp -all -inline {\S+} $l]
            if {[llength $v] != [llength $head]} { return -code error "[file tail $f] row $r: [llength $v] values for [llength $head] columns" }
            set k 0
            foreach x $v {
                if {![budget_num $x]} { return -code error "[file tail $f] row $r: '$x' is not a number ([lindex $head $k])" }
                lset c $k end+1 $x
                incr k
            }
        }
        foreach h $head x $c {
            if {$h eq "time" && [dict exists $cols time]} {
                if {[dict get $cols time] ne $x} { return -code error "[file tail $f]: its time column differs from budget_0.txt" }
                continue
            }
            dict set cols $h $x
        }
    }
    foreach v $want {
        set v [string tolower $v]
        if {![dict exists $cols $v]} { return -code error "no column '$v' in the wave files" }
    }
    return $cols
}
# a finite number (Tcl reads 'nan' and 'inf' as doubles; ngspice writes
# them for a diverged solution)
proc budget_num {x} { expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]} }
# value of column 'ys' at time t by linear interpolation over 'ts'
proc budget_at {ts ys t} {
    set n [llength $ts]
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} { return -code error "time $t s outside the run ([lindex $ts 0] .. [lindex $ts end] s)" }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 >= $t} {
            set t0 [lindex $ts $i-1]
            if {$t1 == $t0} { return [lindex $ys $i] }
            set a [expr {($t - $t0)/($t1 - $t0)}]
            return [expr {[lindex $ys $i-1] + $a*([lindex $ys $i] - [lindex $ys $i-1])}]
        }
    }
    return [lindex $ys end]
}
# Kirchhoff at one time: each side's ammeters (dict source -> current;
# meters {source side group}) sum to the supply current isup within 1e-3
# relative or 1 pA; -code error naming the side, the sums and the time.  A
# meter without a value is an error of its own (never counted as 0).
set ::kcl_tol {1e-3 1e-12}
proc budget_kcl {isup meters vals what} {
    lassign $::kcl_tol rel abs
    foreach side {supply return} {
        set s 0.0; set n 0
        foreach m $meters {
            lassign $m src sd
            if {$sd ne $side} continue
            if {![dict exists $vals $src] || ![budget_num [dict get $vals $src]]} { return -code error "Kirchhoff $what: ammeter $src ($side side) has no value" }
            set s [expr {$s + [dict get $vals $src]}]
            incr n
        }
        if {!$n} { return -code error "Kirchhoff $what: no ammeter on the $side side" }
        if {abs($s - $isup) > max($rel*abs($isup), $abs)} {
            return -code error [format "Kirchhoff %s: the %d %s-side ammeters sum to %s, the supply delivers %s (beyond %g relative or %s)" $what $n $side [show6 $s] [show6 $isup] $rel [show $abs {A 1}]]
        }
    }
    return ""
}
# The budget of one side: dict group -> {peak static}, the meters of that
# side summed per group.
proc budget_groups {meters vpk vst side} {
    set g [dict create]
    foreach m $meters {
        lassign $m src sd grp
        if {$sd ne $side} continue
        set a [dict get $vpk $src]; set b [dict get $vst $src]
        if {[dict exists $g $grp]} { lassign [dict get $g $grp] a0 b0; set a [expr {$a0 + $a}]; set b [expr {$b0 + $b}] }
        dict set g $grp [list $a $b]
    }
    return $g
}
# Rank entries {name peak static} by magnitude: |peak|, then |static|, then
# name (so that equal inputs in any order give one order).  With 'top' the
# first 'top' entries and a 'rest' entry summing the others (none if no
# other).
proc budget_rank {entries {top ""}} {
    set s [lsort -command budget_cmp $entries]
    if {$top eq "" || [llength $s] <= $top} { return $s }
    set pk 0.0; set st 0.0
    foreach e [lrange $s $top end] { set pk [expr {$pk + [lindex $e 1]}]; set st [expr {$st + [lindex $e 2]}] }
    return [concat [lrange $s 0 $top-1] [list [list "rest ([expr {[llength $s]-$top}])" $pk $st]]]
}
proc budget_cmp {a b} {
    foreach i {1 2} {
        set x [expr {abs([lindex $a $i])}]; set y [expr {abs([lindex $b $i])}]
        if {$x > $y} { return -1 }
        if {$x < $y} { return 1 }
    }
    string compare [lindex $a 0] [lindex $b 0]
}
# The worst point of a block: of {label peak ...} the one with the largest
# peak supply current; a point without a number is the worst of all (a
# FAIL is never outranked by a figure).
proc budget_worst {points} {
    set w ""
    foreach p $points {
        set v [lindex $p 1]
        if {![string is double -strict $v]} { return $p }
        if {$w eq "" || abs($v) > abs([lindex $w 1])} { set w $p }
    }
    return $w
}

# The figures of one run (its ng_parse result, its meters, its folder):
# dict tpk ipk ist sup ret kcl (sup/ret: dict group -> {peak static}), or
# -code error with the reason.
set ::t_static 1.19e-3
proc budget_measure {res meters dir nfiles} {
    if {![dict get $res ok]} { return -code error "[dict get $res why] (see [dict get $res log])" }
    set cols [budget_waves $dir $nfiles [concat time isup [lmap m $meters {expr {"i([lindex $m 0])"}}]]]
    set ts [dict get $cols time]
    set is [dict get $cols isup]
    if {[lindex $ts end] < $::t_static} { return -code error "the run ends at [lindex $ts end] s, before the static point $::t_static s" }
    # the peak over the whole ramp from t = 0, as the bench reads it
    set k 0; set i 0
    foreach x $is { if {$x > [lindex $is $k]} { set k $i }; incr i }
    set tpk [lindex $ts $k]; set ipk [lindex $is $k]
    # sense, as the bench: the ramping supply delivers the peak
    if {$ipk <= 0} { return -code error "sense: the largest supply current is [show $ipk {A 1}], the supply delivers nothing" }
    # the ramping supply charges the clamp; a current of the order of the
    # limit flowing back into it is non-physical (the bench's own check)
    set imn [tcl::mathfunc::min {*}$is]
    if {$imn < -1e-9} { return -code error "sense: the supply receives [show $imn {A 1}] during power-up (non-physical for a passive clamp)" }
    # the waveform's peak is ngspice's own (meas ipk over the same points)
    if {[dict exists $res vals ipk]} {
        set m [dict get $res vals ipk]
        if {abs($m - $ipk) > max(1e-5*abs($m), 1e-15)} { return -code error "the written waveform's peak [show6 $ipk] is not ngspice's meas ipk [show6 $m]" }
    }
    set ist [budget_at $ts $is $::t_static]
    set vpk [dict create]; set vst [dict create]
    foreach m $meters {
        set src [lindex $m 0]
        set y [dict get $cols "i($src)"]
        dict set vpk $src [lindex $y $k]
        dict set vst $src [budget_at $ts $y $::t_static]
    }
    budget_kcl $ipk $meters $vpk "at the peak ([show $tpk {s 1}])"
    budget_kcl $ist $meters $vst "at [show $::t_static {s 1}]"
    # the largest residual of either side over the two reported times
    set kmax 0.0
    foreach {v i0} [list $vpk $ipk $vst $ist] {
        foreach side {supply return} {
            set s 0.0
            foreach m $meters { if {[lindex $m 1] eq $side} { set s [expr {$s + [dict get $v [lindex $m 0]]}] } }
            set kmax [expr {max($kmax, abs($s - $i0))}]
        }
    }
    return [dict create tpk $tpk ipk $ipk ist $ist kcl $kmax \
        sup [budget_groups $meters $vpk $vst supply] ret [budget_groups $meters $vpk $vst return]]
}

# ---- main ------------------------------------------------------------------------
proc budget_main {argv} {
    set opt [dict create -view pre -blocks {clamp_pad clamp_pwr} -points {{tt 125} {ss 125} {ff 125}} -substrate {min typ open} -out ""]
    if {[llength $argv] % 2} { die "usage: budget.tcl ?-view pre|post? ?-blocks {clamp_pad clamp_pwr}? ?-points {{tt 125} ...}? ?-substrate {min typ open}? ?-out FILE?" }
    foreach {o v} $argv {
        if {![dict exists $opt $o]} { die "unknown option '$o' (known: [dict keys $opt])" }
        dict set opt $o $v
    }
    set view [dict get $opt -view]
    if {$view ni {pre post}} { die "unknown view '$view' (pre or post)" }
    foreach b [dict get $opt -blocks] { if {$b ni {clamp_pad clamp_pwr}} { die "unknown block '$b' (clamp_pad clamp_pwr: the blocks of the pwrup_i row)" } }
    foreach pt [dict get $opt -points] {
        if {[llength $pt] != 2} { die "a point is {corner temp}, got '$pt'" }
        check_corner [lindex $pt 0]; check_temp [lindex $pt 1]
    }
    source [file join $::etrix_root spec substrate.tcl]
    foreach s [dict get $opt -substrate] { if {$s ni [dict get $substrate_bench full]} { die "unknown substrate corner '$s' (spec/substrate.tcl: [dict get $substrate_bench full])" } }
    set out [dict get $opt -out]
    if {$out eq ""} { set out [file join $::build [expr {$view eq "pre" ? "pwrup_budget.tsv" : "pwrup_budget_post.tsv"}]] }
    load_params
    # the post-layout netlists, before anything is rendered or run: without
    # them there is no budget, only this line (bench.tcl -view post
    # includes both clamps' extractions, whichever block is asked for)
    set inputs [list params.tcl substrate_hand.tsv]
    if {$view eq "post"} {
        set miss {}
        foreach b {clamp_pad clamp_pwr} {
            lappend inputs pex/$b.spice
            foreach s [dict get $opt -substrate] { lappend inputs pex_sub/${b}_$s.spice }
        }
        foreach x $inputs { if {![file readable [file join $::build $x]]} { lappend miss build/$x } }
        if {[llength $miss]} { die "budget -view post: no post-layout netlist [lindex $miss 0][expr {[llength $miss] > 1 ? " (and [expr {[llength $miss]-1}] more)" : ""}]: run 'make signoff substrate' first; no budget is made without it" }
    }
    foreach x $inputs { if {![file readable [file join $::build $x]]} { die "budget: no build/$x: run 'make hand' first" } }
    set bdir [file join $::build budget $view]
    file delete -force $bdir
    # The decks exactly as the bench renders them (bench.tcl -dry), one call
    # per point, in a copy of the sources under build/budget/<view>/tree:
    # bench.tcl writes the cells it includes into <tree>/build/bench*, and a
    # call at one point leaves the variants out of them, so run in the tree
    # itself it would rewrite the cells that the bench's own decks in
    # build/bench* include.
    set tree [file join $bdir tree]
    foreach d {analysis cells spec harness benches} { file mkdir $tree; file copy [file join $::etrix_root $d] $tree }
    foreach x $inputs { file mkdir [file dirname [file join $tree build $x]]; file copy [file join $::build $x] [file join $tree build $x] }
    set runs {}; set meta [dict create]
    foreach pt [dict get $opt -points] {
        lassign $pt corner temp
        set dry [file join $bdir dry_${corner}_$temp]
        lassign [run_cmd [info nameofexecutable] [file join $tree harness bench.tcl] -view $view -set full -only pwrup -corner $corner -temp $temp -substrate [dict get $opt -substrate] -variants {} -dry $dry] rc msg
        if {$rc} { die "bench.tcl could not render the power-up decks at $corner $temp C: [lindex [split [string trim $msg] \n] end]" }
        foreach b [dict get $opt -blocks] {
            foreach s [dict get $opt -substrate] {
                set key "$b $corner $temp $s"
                set d [glob -nocomplain -directory $dry pwrup_${b}_*.${s}_${corner}_$temp]
                if {[llength $d] != 1} { die "bench.tcl -dry rendered [llength $d] power-up decks of $b at $corner $temp C, substrate $s (want one)" }
                set deck [slurp [file join [lindex $d 0] deck.sp]]
                set cells ""
                foreach {- f} [regexp -all -inline -line -nocase {^\.include\s+(\S+)\s*$} $deck] { append cells [slurp $f] \n }
                set rdir [file join $bdir ${b}_${corner}_${temp}_$s]
                if {[catch {budget_deck $deck $cells $rdir} r]} { dict set meta $key [dict create why "deck: $r"]; continue }
                lassign $r bdeck meters info
                lappend runs [list $key $rdir $bdeck]
                dict set meta $key [dict create dir $rdir meters $meters info $info]
            }
        }
    }
    puts "budget: [llength $runs] ngspice runs ($view, [njobs] at a time)"
    set res [ngspice_many $runs]
    set tsv "block\tcorner\ttemp\tsubstrate\tdevice\tside\tpeak_A\tstatic_A\tt_peak_s\tnote\n"
    set target [expr {$view eq "post" ? "budget-post" : "budget"}]
    set md "# Power-up current budget by device ($view-layout)\n\nGenerated by harness/budget.tcl (make $target, sources [string range [sources_fingerprint] 0 7], harness/budget.tcl [file_sha8 harness/budget.tcl]). benches/pwrup.sp (VDD 0 -> 1.8 V in 1 ms, clamp_pad's pad on VDD) with the DUT flattened and a 0 V ammeter between each leaf device and the supply net (supply side: what it draws) and between each leaf and VSS (return side: what it passes to VSS); each side sums to the supply current (checked to 1e-3 or 1 pA at both times). Peak: the largest supply current over the whole ramp; static: at [format %.3g [expr {$::t_static*1e3}]] ms, VDD at 1.8 V. Largest contributors first (by the peak), the rest summed.\n"
    set nfail 0
    set worst [dict create]
    dict for {key m} $meta {
        lassign $key b corner temp s
        set fig ""
        if {[dict exists $m why]} { set why [dict get $m why] } elseif {[catch {budget_measure [dict get $res $key] [dict get $m meters] [dict get $m dir] [dict get $m info nfiles]} fig]} { set why $fig } else { set why "" }
        if {$why ne ""} {
            incr nfail
            append tsv [join [list $b $corner $temp $s - FAIL "" "" "" $why] \t] \n
            append md "\n## $b $corner $temp C, substrate $s: FAIL\n\n$why\n"
            puts "  FAIL $b $corner ${temp}C substrate $s: $why"
            dict lappend worst $b [list "$corner $temp C substrate $s" FAIL]
            continue
        }
        set tpk [dict get $fig tpk]; set ipk [dict get $fig ipk]; set ist [dict get $fig ist]
        dict lappend worst $b [list "$corner $temp C substrate $s" $ipk]
        append tsv [join [list $b $corner $temp $s (supply) total [format %.6g $ipk] [format %.6g $ist] [format %.6g $tpk] [format "Kirchhoff residual <= %.3g A" [dict get $fig kcl]]] \t] \n
        append md [format "\n## %s %s %s C, substrate %s\n\npeak %.4g nA at %.4g ms; static %.4g nA at %.3g ms; %d leaves, %d ammeters, Kirchhoff residual <= %.2g pA\n\n| side | device | what | at the peak (nA) | share | static (nA) |\n|---|---|---|---|---|---|\n" \
            $b $corner $temp $s [expr {$ipk*1e9}] [expr {$tpk*1e3}] [expr {$ist*1e9}] [expr {$::t_static*1e3}] [dict get $m info leaves] [llength [dict get $m meters]] [expr {[dict get $fig kcl]*1e12}]]
        set what [dict create]
        foreach mm [dict get $m meters] { if {![dict exists $what [lindex $mm 2]]} { dict set what [lindex $mm 2] [lindex $mm 3] } }
        foreach side {sup ret} sname {supply return} {
            set ent [lmap {g v} [dict get $fig $side] {list $g {*}$v}]
            foreach e [budget_rank $ent] {
                lassign $e g a c
                append tsv [join [list $b $corner $temp $s $g $sname [format %.6g $a] [format %.6g $c] [format %.6g $tpk] [dict get $what $g]] \t] \n
            }
            foreach e [budget_rank $ent 6] {
                lassign $e g a c
                append md [format "| %s | %s | %s | %.4g | %.1f %% | %.4g |\n" $sname $g [expr {[dict exists $what $g] ? [dict get $what $g] : ""}] [expr {$a*1e9}] [expr {100.0*$a/$ipk}] [expr {$c*1e9}]]
            }
        }
        puts [format "  %s %s %sC substrate %s: peak %s at %s, static %s; largest from the supply: %s" $b $corner $temp $s [show $ipk {nA 1e-9}] [show $tpk {ms 1e-3}] [show $ist {nA 1e-9}] [lindex [budget_rank [lmap {g v} [dict get $fig sup] {list $g {*}$v}]] 0 0]]
    }
    append md "\n## Worst point per block\n\n"
    dict for {b pts} $worst {
        lassign [budget_worst $pts] wl wv
        append md "- $b: [expr {[string is double -strict $wv] ? [format "%.4g nA" [expr {$wv*1e9}]] : $wv}] at $wl\n"
    }
    spit $out $tsv
    spit [file rootname $out].md $md
    puts "budget: [dict size $meta] points, $nfail FAIL -> $out, [file rootname $out].md"
    return $nfail
}
# a command line's {rc output}
proc run_cmd {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    return [list $rc $out]
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # exit 3: a point whose budget fails its own check is on the unmet
    # list (budget.<view>.<block>); the step ran to its end
    exit [expr {[budget_main $::argv] ? 3 : 0}]
}
