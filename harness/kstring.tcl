# harness/kstring.tcl -- how clamp_pad splits scr_n's holding string of k
# diodes (sourced by harness/lib.tcl and, inside Magic, by
# harness/magic/draw.tcl: the netlists, benches, LVS and layout read one
# rule).  The first diode blocks: at rest it holds off the 1.8 V between
# the pad and scr_n's cathode, which R_sub keeps at VSS, so det_rc_lo's
# bypass and trigger nfets, which return to the tap after it, never sit
# under that voltage at Vgs = 0.  It carries the whole ND pulse (the bypass
# shorts only the other k - 1), so it is drawn in stripes as the PD pad
# diode is, every point of its p+ within ~1.4 um of an n+ tap column, two
# of them (area_blk / perim_blk; analysis/design.tcl says why not four).  The other
# k_rest = k - 1 diodes are the string cell dstring_k<k_rest> from the tap
# to the pad.  k = 0 has no diode: both parts are the metal short
# dstring_k0.
# kstring p k -> dict {k k_rest blk_n}: blk_n is the tail of the blocking
# element's instance line (after its two nets).
proc kstring {p k} {
    if {![string is integer -strict $k] || $k < 0 || $k > 3} { error "kstring: k must be 0..3, got '$k'" }
    if {$k == 0} { return [dict create k 0 k_rest 0 blk_n "vss dstring_k0"] }
    foreach n {area_blk perim_blk} { if {![dict exists $p $n]} { error "kstring: no '$n' in the parameters" } }
    dict create k $k k_rest [expr {$k - 1}] blk_n "sky130_fd_pr__diode_pd2nw_05v5 area=[dict get $p area_blk] perim=[dict get $p perim_blk]"
}
