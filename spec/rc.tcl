# spec/rc.tcl -- the interconnect (RC) corner paired with each device corner
# in the post-layout benches.
#
# Magic extracts the clamps' R and C with the tech file's nominal values.
# A slow device corner with nominal interconnect understates the worst case
# (the 20 mA IR drops, the settling), a fast one with nominal overstates
# the margin; so each device corner runs on the extraction scaled to its
# own interconnect corner: ss with the maximum R and C, ff with the minimum,
# tt nominal.
set rc_pair {tt nom ss max ff min}
#
# The spread comes from the kit's own OpenRCX rule decks for Magic-drawn
# layouts ($PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.
# <corner>.magic), for each of its six layers (li1, met1..met5):
#  - R: the wire resistance per um (first row of 'Metal N RESOVER 0')
#    at the corner over nominal;
#  - C: an isolated line's capacitance to the substrate (the fringe column
#    at the widest spacing of 'Metal N OVER 0', where the coupling column
#    is zero) at the corner over nominal.
# One factor for R and one for C per corner, the extreme over the layers:
# for 'max' the largest ratio, for 'min' the smallest (harness/lib.tcl
# rc_factors reads them from the decks; tests/45_post.test recomputes
# them).  Every R and C card of the reduced extraction is scaled by its
# corner's factor: the metal and contact resistances the spread is for,
# and also the well and diffusion resistances the extraction holds, whose
# own process spread the kit gives no interconnect figure for (the device
# models' wells are in the device corners; the metal spread stands in).
# The R_sub cards of the substrate network are not scaled: their range is
# the substrate corners of spec/substrate.tcl.
# Junctions are not interconnect: the extraction writes no n-well or deep
# n-well capacitance (a tech copy without it, nowell_tech in
# harness/lib.tcl), because the device cards already model the NPN tubs,
# the PNP bases and the diodes' wells, and Magic's area-only figure counted
# them twice (measured on clamp_pad: vdd-vss 0.35 pF, ntrig-vss 0.23 pF,
# pad-vss 0.15 pF, all scaled x 1.86 at ss).  The n-wells no card models
# (pfet bodies, n-well guard rings) enter as the kit's junction card
# sky130_fd_pr__model__parasitic__diode_pd2nw (area and perimeter,
# harness/klayout/wells.py): an X card, not scaled here; its spread is the
# kit's own, with the device corner, its bias and its temperature law.
# Note from the decks: the 'min' deck's line capacitances are above the
# nominal deck's on five of six layers (li1 x1.53, met1 x1.69 ...; met5's
# 0.89 is the only one below), so 'min' takes C x 0.89: the one layer whose
# capacitance the deck lowers; the others' higher 'min' capacitance is not
# a fast corner and is left to 'max'.
set rc_rules {
    min rules.openrcx.sky130A.min.magic
    nom rules.openrcx.sky130A.nom.magic
    max rules.openrcx.sky130A.max.magic
}
