# harness/magic/sizes.tcl -- the one place a layout script gets a device's
# size from: the cell's netlist (cells/<unit>/<unit>.spice), each device
# line's parameters evaluated once over the hand analysis's parameters
# (build/params.tcl).  Sourced by harness/magic/draw.tcl (inside Magic) and
# by the tests (plain tclsh).
#
#   netlist_devices FILE TOP PARAMS -> dict inst -> {model nets sizes}
#       every device and instance line of .subckt TOP; model and nets with
#       {name} filled from PARAMS; sizes: dict of each key=value on the line
#       (key in lower case) evaluated to a number
#   dev_size DEVS INST KEY   the number (an error if the line has no KEY)
#   dev_model DEVS INST      dev_nets DEVS INST
#
# A value is a number, {name} of a parameter, or an expression of those in
# quotes ('2*{w_byp}'), with + - * / and parentheses.  Sizes in the kit's
# netlists are plain numbers of um (the kit's .option scale=1.0u), counts
# (nf, m, mult) whole numbers.  Anything else -- a name PARAMS does not
# hold, a unit suffix (240u is 240e-12 m to ngspice under that scale), a
# stray character, a size not above zero, a fractional count -- is an
# error of one line naming the cell, the device and the text: the layout
# refuses rather than draw a size it did not read.

proc size_fail {where key text why} {
    error "size: $where: $key=$text $why"
}
# the value TEXT of KEY on device WHERE, evaluated over PARAMS
proc size_eval {where key text params} {
    set t [string trim $text]
    if {$t eq ""} { size_fail $where $key '' "is empty" }
    # one pair of quotes around an expression
    if {[regexp {^'(.*)'$} $t -> in] || [regexp {^"(.*)"$} $t -> in]} { set t [string trim $in] }
    if {$t eq ""} { size_fail $where $key $text "is empty" }
    # {name}: a parameter of the hand analysis, itself a number
    set e ""
    set pos 0
    foreach {m0 m1} [regexp -all -inline -indices {\{([^{}]*)\}} $t] {
        set name [string range $t {*}$m1]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { size_fail $where $key $text "holds '{$name}', not a parameter name" }
        if {![dict exists $params $name]} { size_fail $where $key $text "names the unknown parameter '$name' (not in build/params.tcl)" }
        set v [dict get $params $name]
        if {![string is double -strict $v]} { size_fail $where $key $text "names '$name' = '$v', not a number" }
        append e [string range $t $pos [expr {[lindex $m0 0]-1}]] "($v)"
        set pos [expr {[lindex $m0 1]+1}]
    }
    append e [string range $t $pos end]
    # numbers (to doubles, so that 7/2 is 3.5), then nothing but operators
    set out ""
    set pos 0
    foreach {m} [regexp -all -inline -indices {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?[A-Za-z_]*} $e] {
        set tok [string range $e {*}$m]
        regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([A-Za-z_]*)$} $tok -> num suf
        if {$suf ne ""} {
            if {[regexp -nocase {^(t|g|meg|k|m|u|n|p|f|a|mil)} $suf]} {
                size_fail $where $key $text "carries the unit suffix '$suf': sizes here are plain um (the kit's .option scale=1.0u)"
            }
            size_fail $where $key $text "carries '$suf', not a number"
        }
        if {![string is double -strict $num]} { size_fail $where $key $text "holds '$num', not a number" }
        append out [string range $e $pos [expr {[lindex $m 0]-1}]] "double($num)"
        set pos [expr {[lindex $m 1]+1}]
    }
    append out [string range $e $pos end]
    # what is left between the numbers: operators, parentheses, blanks
    set rest [regsub -all {double\([^()]*\)} $out ""]
    if {[regexp {[^-+*/() \t]} $rest bad]} {
        if {[regexp {[A-Za-z_][A-Za-z0-9_]*} $rest nm]} { size_fail $where $key $text "names '$nm', which is no parameter in braces and no number" }
        size_fail $where $key $text "holds '$bad', which is no number or operator"
    }
    if {[catch {expr $out} v]} { size_fail $where $key $text "does not evaluate ([lindex [split $v \n] 0])" }
    if {![string is double -strict $v] || $v != $v || abs($v) == Inf} { size_fail $where $key $text "evaluates to '$v'" }
    if {$v <= 0} { size_fail $where $key $text "evaluates to $v, not above zero" }
    if {$key in {nf m mult}} {
        if {abs($v - round($v)) > 1e-9} { size_fail $where $key $text "evaluates to $v, not a whole count" }
        set v [expr {int(round($v))}]
    }
    return $v
}
# the lines of .subckt TOP in FILE: continuation lines joined, comments
# dropped
proc size_subckt_lines {file top} {
    if {[catch {open $file} fh]} { error "size: cannot read the netlist $file" }
    set t [read $fh]; close $fh
    set lines {}
    foreach l [split $t \n] {
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else { lappend lines $l }
    }
    set in 0; set body {}; set found 0
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n]} { set in [expr {$n eq $top}]; if {$in} { set found 1 }; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {$in} { lappend body $l }
    }
    if {!$found} { error "size: $file holds no .subckt $top" }
    return $body
}
# {name} in a model or net name (dstring_k{k}, {npn_dev}), filled from PARAMS
proc size_fill_name {where text params} {
    set out ""
    set pos 0
    foreach {m0 m1} [regexp -all -inline -indices {\{([^{}]*)\}} $text] {
        set name [string range $text {*}$m1]
        if {![dict exists $params $name]} { error "size: $where: '$text' names the unknown parameter '$name' (not in build/params.tcl)" }
        append out [string range $text $pos [expr {[lindex $m0 0]-1}]] [dict get $params $name]
        set pos [expr {[lindex $m0 1]+1}]
    }
    append out [string range $text $pos end]
}
# {key value ...} of the key=value pairs of a line (a quoted value may
# hold blanks) and what is left of the line
proc size_split_kv {l} {
    set kv {}
    set rest $l
    while {[regexp -indices {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|"[^"]*"|\S+)} $rest all k v]} {
        lappend kv [string tolower [string range $rest {*}$k]] [string range $rest {*}$v]
        set rest "[string range $rest 0 [expr {[lindex $all 0]-1}]] [string range $rest [expr {[lindex $all 1]+1}] end]"
    }
    list $kv $rest
}
proc netlist_devices {file top params} {
    set devs [dict create]
    foreach l [size_subckt_lines $file $top] {
        if {![regexp {^[XxRrCcDdMmQq]} $l]} continue
        # key=value pairs (a quoted value may hold blanks), then the words
        lassign [size_split_kv $l] kv rest
        set w [regexp -all -inline {\S+} $rest]
        set inst [lindex $w 0]
        set where "$top $inst"
        # {name} in a word: a model (dstring_k{k}, {npn_dev}) or a
        # parameter that holds a model with its own key=value ({blk_n})
        set rest [join [lmap n $w {size_fill_name $where $n $params}]]
        lassign [size_split_kv $rest] kv2 rest
        lappend kv {*}$kv2
        set w [regexp -all -inline {\S+} $rest]
        if {[llength $w] < 3} { error "size: $where: no nets and model in '$l'" }
        set model [lindex $w end]
        set nets [lrange $w 1 end-1]
        set sizes [dict create]
        foreach {k v} $kv {
            if {[dict exists $sizes $k]} { error "size: $where: $k given twice" }
            dict set sizes $k [size_eval $where $k $v $params]
        }
        if {[dict exists $devs $inst]} { error "size: $top: device $inst twice" }
        dict set devs $inst [list $model $nets $sizes]
    }
    return $devs
}
proc dev_size {devs inst key} {
    if {![dict exists $devs $inst]} { error "size: no device $inst in the netlist" }
    set s [lindex [dict get $devs $inst] 2]
    if {![dict exists $s $key]} { error "size: $inst has no $key on its netlist line" }
    dict get $s $key
}
proc dev_model {devs inst} {
    if {![dict exists $devs $inst]} { error "size: no device $inst in the netlist" }
    lindex [dict get $devs $inst] 0
}
proc dev_nets {devs inst} {
    if {![dict exists $devs $inst]} { error "size: no device $inst in the netlist" }
    lindex [dict get $devs $inst] 1
}
