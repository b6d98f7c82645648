# spec/substrate.tcl -- the substrate corners: the assumptions under which
# the substrate network of each SCR (trigger tap, PNP collector region, VSS
# taps; harness/substrate.tcl, harness/klayout/substrate.py) is extracted.
# Every row of the clamps is to hold over the range these span.
#
# What moves the resistance, each with its source:
#   na     background doping of the p-substrate, cm^-3.  SkyWater's process
#          assumptions give 8e14 (the project's FIELD_NOTES, "Substrate, as
#          documented"); the kit's pnp_05v5 card (n-well to substrate
#          capacitance cjc 9.155e-17 F/um^2, vjc 0.54 V,
#          sky130_fd_pr__pnp_05v5_W3p40L3p40.model.spice) implies 5.5e14 to
#          7.6e14 below the n-well (one-sided abrupt junction; analysis/
#          substrate.tcl works it out).  Lower doping, higher resistance.
#   vr     reverse bias of the n-well junctions that bound the trigger
#          region, V: 'none' for no depletion (junctions forward-biased or
#          flooded, as in a latched SCR), 0 for the zero-bias depletion, 1.8
#          for the supply across them (an SCR off, the pad at VDD).  The
#          depletion width is sqrt(2 eps (Vbi + vr) / (q na)); where the
#          p-substrate between two n-wells is narrower than twice it, the
#          path pinches shut.
#   temp   the bench's temperature: hole mobility of the lightly doped
#          substrate falls as (T / 300 K)^-2.2, so resistance scales by
#          (T / 300 K)^mu_exp (x0.57 at -40 C, x1.86 at 125 C).
# The corners:
#   min    8e14, no depletion: the lowest resistance any bias gives (the
#          most trigger current the SCR needs, the most collector current
#          lost to VSS).
#   typ    8e14, zero-bias depletion.
#   open   5.5e14, 1.8 V: the widest depletion; the trigger region is cut
#          from the bulk wherever its necks pinch (an SCR that never sees
#          its substrate, as the netlists had it before).
set substrate_corners {
    min  {na 8e14   vr none}
    typ  {na 8e14   vr 0}
    open {na 5.5e14 vr 1.8}
}
# n-type side of those junctions (n-well surface doping, cm^-3) for the
# built-in voltage, and the temperature exponent of the resistance
set substrate_nd 1e17
set substrate_mu_exp 2.2
# the temperatures the network is given at (the benches' own)
set substrate_temps {-40 27 125}

# ---- how the network enters the netlists ---------------------------------------
# The netlists have no node for the PNP collector region: the kit's
# pnp_05v5 card puts the collector on the fixed cell's own p+ ring (the
# trigger tap; rc = 100 ohm, fitted on that very cell).  So the
# three-terminal network is reduced onto the tap: R_sub = R_tv || (R_ct +
# R_cv) (harness/lib.tcl sub_reduce), and R_sub is drawn from each PNP's
# collector terminal to vss (sub_netlist), with a temperature law exact at
# the three temperatures above.  Before layout R_sub is the hand analysis's
# (analysis/substrate.tcl: the closed form where nothing pinches, open where
# a neck does); after layout the extraction's (harness/substrate.tcl, which
# writes build/pex_sub/<clamp>_<corner>.spice).
# What the reduction leaves out, stated in the report: in the low-level
# network the collector region reaches the tap through R_ct (5.6 kohm at
# 27 C, 'min') and VSS through R_cv.  A kilohm path cannot carry the NPN's
# ~1 mA of base current; at that current the region under an island is in
# high injection (cells/scr_p/NOTES.md works it out), which an ohmic
# network does not describe and the card's fitted rc does.
# The tap net of each SCR, per subckt that holds the PNPs: the SCR cells
# (pre-layout) and the clamps' flattened extractions (post-layout).
set substrate_taps_pre {
    scr_p {ptrig scr_p}
    scr_pv {ptrig scr_pv}
    scr_n {pw    scr_n}
}
set substrate_taps_post {
    clamp_pad_flat {ptrig scr_pv Xscr_n.pw scr_n}
    clamp_pwr_flat {ptrig scr_p}
}
# ---- the corners the benches run at -------------------------------------------
# 'full' (make sim, make post): every bench that holds an SCR at every
# corner.  'short' (make test): each bench at the corners where the
# committed 9-point record, before and after layout, puts the worst value
# of each of its rows, or a value within 1 % of it (held against the record
# by tests/30_bench.test, ci_set_covers_every_rows_worst_point): the
# holding traces and the pulse at 'open' (an unshunted trigger node latches
# lowest and turns on latest: PSC100 settling), power-up at 'min' (R_sub
# ties scr_n's cathode to VSS under 1.8 V), leakage at both (the 125 C rows
# at 'min', clamp_pad's 27 C row at 'open'), the latch benches at 'open'
# (the easiest trigger node to latch).  The detector-only benches (trig, mc)
# hold no SCR: '-'.
# The substrate corner at which the trigger margin (spec row trig_margin)
# is judged: the lowest R_sub, which shunts the trigger current most (the
# hand analysis's i_trig_need is highest there; tests/30_bench.test holds
# it against build/substrate_hand.tsv).
set substrate_trig_worst min
set substrate_bench {
    full  {min typ open}
    short {hold open hold_ll open pulse open pwrup min leak {min open} tlp min glitch open hotplug open}
}
