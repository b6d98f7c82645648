# tests/58_trigbuy.test -- the trigger study's machinery (harness/trigbuy.tcl),
# cheap checks only (no study run): the fraction-0 scratch netlist drops
# the trigger device of its own subckt and nothing else; a scaled width
# reaches the cells the rendered pulse deck includes (bench.tcl -dry), on
# the trigger line only, and the run-time check of those cells bites on a
# change elsewhere; a bad option is refused with one line; the summary's
# smallest passing fraction on a hand-made table in both orders of rows.
# After layout: the trigger fingers of a hand-made extraction found,
# scaled, removed and checked, an extraction unlike the design refused,
# and the edited fingers of this build's extraction in the rendered deck.
source [file join $::etrix_root harness trigbuy.tcl]
set ::tb_dir [file join $::build scratch trigbuy]
file delete -force $::tb_dir
file mkdir $::tb_dir

test trigbuy_fraction0_drops_the_trigger_device_of_its_subckt_only {
    set P [load_params]
    set orig [split [slurp [file join $::etrix_root cells det_rc det_rc.spice]] \n]
    set res {}
    foreach {path cell other dev} {VV det_rc_hi det_rc_lo Xmp ND det_rc_lo det_rc_hi Xmn} {
        set d [file join $::tb_dir f0_$path]
        tb_scratch $d $path 0 $P
        set txt [slurp [file join $d cells det_rc det_rc.spice]]
        if {[tb_dev_line $txt $cell $dev] ne ""} { error "$path fraction 0: $cell still holds $dev" }
        # the same device name in the other detector stays, as written
        set keep [tb_dev_line $txt $other $dev]
        if {$keep eq "" || [lsearch -exact $orig $keep] < 0} { error "$path fraction 0: $other lost or changed its $dev" }
        # exactly one line gone, every other line as in cells/
        set now [split $txt \n]
        if {[llength $now] != [llength $orig] - 1} { error "$path fraction 0: [llength $now] lines, cells/ has [llength $orig]" }
        # (det_rc_lo's Xmp line reads exactly as det_rc_hi's: the line is
        # found by its place after '.subckt <cell>', not by its text)
        set gone [tb_dev_line [join $orig \n] $cell $dev]
        set i0 [lsearch -regexp $orig "^\\.subckt\\s+$cell\\s"]
        set ig [lsearch -exact -start $i0 $orig $gone]
        if {$i0 < 0 || $ig < 0} { error "$path: no $cell $dev in cells/det_rc/det_rc.spice" }
        if {[lreplace $orig $ig $ig] ne $now} { error "$path fraction 0: a line besides $cell $dev changed" }
        if {[dict get [slurp [file join $d build params.tcl]] trigbuy_w] != 0} { error "$path fraction 0: trigbuy_w is not 0" }
        lappend res "$path: $cell $dev removed, $other $dev kept"
    }
    return [join $res "; "]
}

# the design's cells at substrate corner min, as bench.tcl renders them
proc tb_dry {d path} {
    lassign [run [info nameofexecutable] [file join $d harness bench.tcl] -only pulse -modes $path -corner ss -temp -40 -substrate min -dry [file join $d build dry]] rc out
    if {$rc} { error "bench.tcl -dry in [file tail $d]: [lindex [split [string trim $out] \n] end]" }
    set decks [glob -nocomplain [file join $d build dry * deck.sp]]
    if {[llength $decks] != 1} { error "[llength $decks] decks rendered in [file tail $d], want 1" }
    set deck [slurp [lindex $decks 0]]
    if {![regexp -line {^\.include\s+(\S+)} $deck -> inc]} { error "the deck includes no cells" }
    if {![string match [file join $d build *] $inc]} { error "the deck of [file tail $d] includes $inc, outside its tree" }
    return [slurp $inc]
}
test trigbuy_scaled_width_reaches_the_rendered_deck_on_the_trigger_line_only {
    set P [load_params]
    set dd [file join $::tb_dir design]
    tb_copy_tree $dd
    set ref [tb_dry $dd VV]
    set res {}
    foreach {path frac cell other dev w} {VV 0.25 det_rc_hi det_rc_lo Xmp w_pinv ND 0.25 det_rc_lo det_rc_hi Xmn w_ninv_lo} {
        set d [file join $::tb_dir w_$path]
        set wf [tb_scratch $d $path $frac $P]
        set cells [tb_dry $d $path]
        set want [expr {$frac * [dict get $P $w]}]
        set got [tb_line_w [tb_dev_line $cells $cell $dev]]
        if {$got eq "" || abs($got - $want) > 1e-9} { error "$path: $cell $dev W=$got in the rendered cells, want $want" }
        # det_rc_lo's Xmp shares w_pinv: it keeps the design's W
        set o [tb_line_w [tb_dev_line $cells $other $dev]]
        if {$o ne [tb_line_w [tb_dev_line $ref $other $dev]]} { error "$path: $other $dev W=$o, the design's [tb_line_w [tb_dev_line $ref $other $dev]]" }
        set bad [tb_cells_check $ref $cells $cell $dev $frac $wf]
        if {$bad ne ""} { error "$path: the run-time check refuses the scratch's own cells: $bad" }
        # the check bites: another line changed, the trigger line at the
        # wrong W, a fraction-0 claim with the device present
        set tampered [string map {"W=4 L=0.5 nf=1" "W=5 L=0.5 nf=1"} $cells]
        if {$tampered eq $cells} { error "no W=4 line to tamper with" }
        if {[tb_cells_check $ref $tampered $cell $dev $frac $wf] eq ""} { error "$path: a change beside the trigger line passed the check" }
        if {[tb_cells_check $ref $cells $cell $dev $frac [expr {$wf * 2}]] eq ""} { error "$path: a wrong width passed the check" }
        if {[tb_cells_check $ref $cells $cell $dev 0 0] eq ""} { error "$path: a fraction-0 claim with the device present passed the check" }
        lappend res "$path: $cell $dev W=$got ($frac x [dict get $P $w]), $other $dev W=$o"
    }
    return [join $res "; "]
}

# After layout (-view post): the trigger fingers in a hand-made extraction
# built from the design's sizes (Magic's card format: one line per finger,
# nodes '<net>.tx<x>y<y>', pd/ps m (w + 0.29)), with decoys beside them: a
# pfet on ptrig of another L, an nfet on ptrig, the pull-up pfet on ntrig,
# and the same fingers in the other clamp's subckt.
proc tb_post_case {P} {
    set wp [expr {[dict get $P w_pinv] / double([dict get $P nf_pinv])}]
    set wn [expr {[dict get $P w_ninv_lo] / double([dict get $P nf_ninv_lo])}]
    set li [dict get $P l_inv]; set ln [dict get $P l_ninv_lo]
    set card {{n d g s b m w l} {
        set ad [format %.6g [expr {0.145 * $w}]]; set pd [format %.6g [expr {$w + 0.29}]]
        return "$n $d $g $s $b sky130_fd_pr__${m}_g5v0d10v5 ad=$ad pd=$pd as=[format %.6g [expr {2 * $ad}]] ps=[format %.6g [expr {2 * $pd}]] w=[format %.6g $w] l=$l"
    }}
    set t "* hand-made extraction (tests/58_trigbuy.test)\n"
    foreach {blk sup} {clamp_pwr vdd clamp_pad pad} {
        append t ".subckt ${blk}_flat pad vdd vss ptrig ntrig\n"
        for {set i 0} {$i < [dict get $P nf_pinv]} {incr i} {
            append t [apply $card X${blk}p$i ptrig.tx${i}y1 a_1_2.tx${i}y1 $sup.tx${i}y2 $sup.tx${i}y1 pfet $wp $li] \n
        }
        append t [apply $card X${blk}lx ptrig.tx9y1 a_1_2.tx9y1 $sup.tx9y2 $sup pfet $wp [expr {$li * 2}]] \n
        append t [apply $card X${blk}nx ptrig.tx8y1 a_1_2.tx8y1 vss vss nfet $wp $li] \n
        append t [apply $card X${blk}pu ntrig.tx7y1 a_3_4.tx7y1 vdd.tx7y2 vdd pfet $wp $li] \n
        for {set i 0} {$i < [dict get $P nf_ninv_lo]} {incr i} {
            append t [apply $card X${blk}n$i ntrig.tx${i}y5 a_3_4.tx${i}y5 Xstr_n.a.tx${i}y5 vss nfet $wn $ln] \n
        }
        append t "R1 ptrig.tx0y1 ptrig 2.5\nC1 ptrig vss 1f\n.ends\n"
    }
    return $t
}
# a card's w, ad, as, pd, ps as k=v words
proc tb_post_card_vals {line} { set pr [lindex [tb_card $line] 6]; lmap k {w ad as pd ps} {expr {"$k=[dict get $pr $k]"}} }
test trigbuy_post_fingers_found_scaled_removed_and_checked {
    set P [load_params]
    set t [tb_post_case $P]
    set res {}
    foreach {path blk n} [list VV clamp_pwr [dict get $P nf_pinv] PS clamp_pad [dict get $P nf_pinv] ND clamp_pad [dict get $P nf_ninv_lo]] {
        set f [tb_post_fingers $t $blk $path $P]
        set names [lmap x $f {lindex [tb_card [lindex $x 1]] 0}]
        if {[llength $f] != $n || [llength [lsearch -all -inline -glob $names X${blk}*]] != $n} { error "$path: found {$names}, want the $n fingers of ${blk}_flat" }
        foreach frac {0 0.25 1} {
            set e [tb_post_netlist $t $blk $path $P $frac]
            set bad [tb_post_check $t $e $blk $path $P $frac]
            if {$bad ne ""} { error "$path fraction $frac: the check refuses the edit's own text: $bad" }
            set nl [llength [split $e \n]]
            if {$frac == 0 && $nl != [llength [split $t \n]] - $n} { error "$path fraction 0: $nl lines, want [expr {[llength [split $t \n]] - $n}]" }
            if {$frac == 1 && $e ne $t} { error "$path fraction 1: the text changed" }
            # the check bites: a wrong fraction, a change beside the fingers
            foreach other {0 0.5 1} {
                if {$other != $frac && [tb_post_check $t $e $blk $path $P $other] eq ""} { error "$path: fraction $frac passed as $other" }
            }
            set tam [string map {"C1 ptrig vss 1f" "C1 ptrig vss 2f"} $e]
            if {[tb_post_check $t $tam $blk $path $P $frac] eq ""} { error "$path fraction $frac: a change beside the fingers passed" }
        }
        set l0 [lindex $f 0 1]
        set s [tb_post_card_vals [tb_post_scale $l0 0.25]]
        lappend res "$path: [llength $f] fingers of ${blk}_flat; at 1/4 [join $s { }]"
    }
    # a finger scaled: w, ad, as by the fraction; pd, ps m (w + 0.29)
    set w [expr {[dict get $P w_pinv] / double([dict get $P nf_pinv])}]
    set v [tb_post_card_vals [tb_post_scale [lindex [tb_post_fingers $t clamp_pwr VV $P] 0 1] 0.25]]
    set want [list w=[format %.6g [expr {$w / 4}]] ad=[format %.6g [expr {0.145 * $w / 4}]] as=[format %.6g [expr {0.29 * $w / 4}]] pd=[format %.6g [expr {$w / 4 + 0.29}]] ps=[format %.6g [expr {2 * ($w / 4 + 0.29)}]]]
    if {[lsort $v] ne [lsort $want]} { error "a finger at 1/4 reads {$v}, want {$want}" }
    return [join $res "; "]
}
# and on this build's own extraction (build/pex, build/pex_sub: tests 40
# and 44): the scratch copy's edited fingers reach the cells that
# bench.tcl -view post renders for the pulse deck, and nothing else moves
proc tb_dry_post {d path} {
    lassign [run [info nameofexecutable] [file join $d harness bench.tcl] -view post -only pulse -modes $path -corner ss -temp -40 -substrate min -dry [file join $d build dry]] rc out
    if {$rc} { error "bench.tcl -view post -dry in [file tail $d]: [lindex [split [string trim $out] \n] end]" }
    set decks [glob -nocomplain [file join $d build dry * deck.sp]]
    if {[llength $decks] != 1} { error "[llength $decks] decks rendered in [file tail $d], want 1" }
    if {![regexp -line {^\.include\s+(\S+)} [slurp [lindex $decks 0]] -> inc]} { error "the deck includes no cells" }
    if {![string match [file join $d build *] $inc]} { error "the deck of [file tail $d] includes $inc, outside its tree" }
    return [slurp $inc]
}
test trigbuy_post_scaled_fingers_reach_the_rendered_deck {
    set P [load_params]
    set dd [file join $::tb_dir post_design]
    tb_copy_tree $dd
    tb_copy_pex $dd min
    set res {}
    foreach {path blk} {VV clamp_pwr ND clamp_pad} {
        set ref [tb_dry_post $dd $path]
        set d [file join $::tb_dir post_$path]
        tb_scratch_post $d $path 0.25 $P min
        set cells [tb_dry_post $d $path]
        set bad [tb_post_check $ref $cells $blk $path $P 0.25]
        if {$bad ne ""} { error "$path: $bad" }
        if {[tb_post_check $ref $cells $blk $path $P 1] eq ""} { error "$path: the rendered cells pass as the design's" }
        set n [llength [tb_post_fingers $cells $blk $path $P 0.25]]
        lappend res "$path: $n fingers of ${blk}_flat at 1/4 in the rendered cells, the rest the design's"
    }
    return [join $res "; "]
}
test trigbuy_post_refuses_an_extraction_unlike_the_design {
    set P [load_params]
    set t [tb_post_case $P]
    set res {}
    set l0 [lindex [tb_post_fingers $t clamp_pwr VV $P] 0 1]
    set w0 [dict get [lindex [tb_card $l0] 6] w]
    foreach {what text pat} [list \
        "a finger missing" [string map [list $l0\n ""] $t] "*3 pfet finger(s)*has 4*" \
        "a finger 1 um narrower" [string map [list $l0 [string map [list " w=$w0 " " w=[expr {$w0 - 1}] "] $l0]] $t] "*add up to W*" \
        "no subckt" [string map {clamp_pwr_flat clamp_pwr_x} $t] "*no .subckt clamp_pwr_flat*"] {
        if {![catch {tb_post_fingers $text clamp_pwr VV $P} e]} { error "$what: accepted" }
        if {![string match $pat $e]} { error "$what: refused for another reason: $e" }
        lappend res "$what: $e"
    }
    if {![catch {tb_post_scale [string map {pd=10.29 pd=11} $l0] 0.5} e] || ![string match "*not m (w + 0.29)*" $e]} { error "a perimeter that is not m (w + 0.29) was scaled: $e" }
    lappend res $e
    return [join $res "; "]
}

test trigbuy_bad_input_is_refused_with_one_line {
    set tsv [file join $::build trigbuy.tsv]
    set before [expr {[file exists $tsv] ? [file mtime $tsv] : "none"}]
    set res {}
    foreach {pat args} {
        "*unknown option '-fraction'*" {-fraction {0 1}}
        "*bad fraction '1.5'*" {-fractions {0 1.5}}
        "*unknown corner 'xx'*" {-corners {{xx -40}}}
        "*unknown path 'NS'*" {-paths {VV NS}}
        "*usage:*" {-corners}
        "*unknown view 'mid'*" {-view mid}
    } {
        lassign [run [info nameofexecutable] [file join $::etrix_root harness trigbuy.tcl] {*}$args] rc out
        regsub {\nchild process exited abnormally$} [string trim $out] {} out
        if {$rc == 0} { error "accepted: $args" }
        if {![string match $pat $out]} { error "refused for another reason (want $pat): $out" }
        if {[llength [split $out \n]] != 1} { error "not one line: $out" }
        lappend res $out
    }
    if {[expr {[file exists $tsv] ? [file mtime $tsv] : "none"}] ne $before} { error "a refused study touched build/trigbuy.tsv" }
    return [join $res "; "]
}

test trigbuy_smallest_passing_fraction_in_both_orders {
    # path corner temp fraction verdict peak
    set cases {
        VV ss -40 0 FAIL 7.451
        VV ss -40 0.125 FAIL 4.295
        VV ss -40 0.25 PASS 3.612
        VV ss -40 0.5 PASS 2.9
        VV ss -40 1 PASS 2.347
        PS ss -40 0 {NO FIGURE} -
        PS ss -40 0.125 PASS 1.794
        PS ss -40 1 PASS 1.949
        ND ss -40 0 FAIL 10.7
        ND ss -40 0.125 PASS 3.9
        ND ss -40 0.25 FAIL 4.1
        ND ss -40 1 PASS 3.058
        ND ss 125 0 FAIL 9.0
        ND ss 125 1 FAIL 4.2
        ND ss 27 0 PASS 3.5
        ND ss 27 1 PASS 3.0
    }
    set lines {}
    foreach {p c t f v pk} $cases {
        set r [dict create path $p block x corner $c temp_C $t substrate min fraction $f device d W_um 1 nf 1 peak_V $pk settle_s 7e-9 vend_V 2 pad_status - settle_status - verdict $v note ""]
        lappend lines [join [lmap col $::tb_cols {dict get $r $col}] \t]
    }
    set want {
        {VV ss -40 0.25 {7.451 V (FAIL)} {}}
        {PS ss -40 0.125 {no figure ()} {fraction 0 has no figure: the smallest passing fraction is an upper bound}}
        {ND ss -40 0.125 {10.700 V (FAIL)} {not monotonic: fraction 0.25 FAIL}}
        {ND ss 27 0 {3.500 V (PASS)} {}}
        {ND ss 125 none {9.000 V (FAIL)} {}}
    }
    foreach {name ls} [list forward $lines reversed [lreverse $lines]] {
        set f [file join $::tb_dir summary_$name.tsv]
        spit $f "[join $::tb_cols \t]\n[join $ls \n]\n"
        set got [tb_summary [tb_read_tsv $f]]
        if {$got ne [lrange $want 0 end]} { error "$name order: got {$got}, want {$want}" }
    }
    # two rows for one fraction are an error, not a pick
    set f [file join $::tb_dir summary_dup.tsv]
    spit $f "[join $::tb_cols \t]\n[lindex $lines 0]\n[lindex $lines 0]\n"
    if {![catch {tb_summary [tb_read_tsv $f]} e] || ![string match "two rows for*" $e]} { error "a doubled row: '$e'" }
    return "VV 0.25, PS 0.125 (an upper bound), ND -40 C 0.125 (not monotonic), ND 27 C 0, ND 125 C none; both orders alike"
}
