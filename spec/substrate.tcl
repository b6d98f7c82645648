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
