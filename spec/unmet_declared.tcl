# spec/unmet_declared.tcl -- figures that fail and are known to fail.
#
# Every measured figure that fails (a FAIL row of the benches before or
# after layout, of the committed 9-point record, or a failing sign-off
# check) must be declared here with its reason and the attempts made, each
# with the figure it gave.  harness/unmet.tcl -check (run by make test)
# fails on a failing figure that is not declared (a regression is never
# moved to the list silently) and on a declaration that no longer matches a
# failing figure (the list never goes stale: remove it once the figure
# passes).  A declared figure stays on the unmet list; no release is cut
# while the list holds a row.  Only a row that analysis and three recorded
# attempts show out of reach may stand at a release.
#
#   declare VIEW BLOCKS FIGURES WHERE REASON ATTEMPTS
# VIEW     pre | post (bench results) | signoff (build/signoff.tsv)
# BLOCKS   the block(s) (results) or cell(s) (sign-off), a list
# FIGURES  the figure(s) (results) or check(s) (sign-off), a list; every
#          pair of BLOCKS x FIGURES must fail, or the declaration is stale
# WHERE    glob over "corner temp mode supply substrate" of the failing row
#          ("*" for every point; the substrate corner of spec/substrate.tcl,
#          '-' for a bench without an SCR; sign-off rows have "- - - - -")
# REASON   why it fails (physics, rule), one paragraph
# ATTEMPTS list of {what-was-tried figure-it-gave}, oldest first

# The 125 C power-up row of clamp_pad with the substrate network at the
# corners where R_sub ties the trigger nodes to VSS (min; after layout also
# typ).
set pwrup_sub_reason "With R_sub (spec/substrate.tcl) scr_n's pw, and through r_pw its cathode cat_n, sit at VSS: det_rc_lo's bypass (cat_n -> pad) and trigger nfet (ntrig -> cat_n) then hold 1.8 V at Vgs = 0, and scr_n's junctions to pw see the full supply; at 125 C that leakage adds to the two detectors' C dV/dt (2 x 1.8 nA). Where the trigger node floats (corner open, the necks pinched) the row passes: 6.2-7.0 nA before layout, 8.3-9.0 nA after. The low-level corners min and typ assume necks that the off clamp's 1.8 V reverse bias pinches (the hand analysis: 1.07 um of depletion at zero bias, 2.42 um at 1.8 V, against necks of 1.27 um), so a bias-aware network (the neck as a p-channel JFET gated by the n-wells) would likely put this bench at 'open'; it is not built. A design that meets the row at min needs less off current at cat_n: a longer bypass at the same W (10-30 um wider, over the clamp_pad area row) or a bypass off a node R_sub does not tie down."
set pwrup_sub_attempts {
    {"det_rc_lo as before (bypass W 200 L 0.5 in 20 fingers, trigger nfet W 10 L 0.5), substrate corner min" "pre-layout 125 C power-up peak 15.3 nA at ss and 44.6 nA at ff, substrate corner min (make test: planted fault det_rc_lo_fix_reverted, build/faults.tsv)"}
    {"det_rc_lo's bypass W 120 L 1 in 12 fingers and trigger nfet W 20 L 1 (built; same cell width), substrate corner min" "pre-layout 9.02 / 9.40 / 10.38 nA at ss / tt / ff 125 C; post-layout 10.96 / 11.38 / 12.44 nA (corner typ: 10.93 / 11.31 / 12.28 nA)"}
}
declare pre clamp_pad pwrup_i {ff 125 PADVDD * min} $pwrup_sub_reason $pwrup_sub_attempts
declare post clamp_pad pwrup_i {* 125 PADVDD * min} $pwrup_sub_reason $pwrup_sub_attempts
declare post clamp_pad pwrup_i {* 125 PADVDD * typ} $pwrup_sub_reason $pwrup_sub_attempts

# clamp_pad_k0's R+C extraction (harness/signoff.tcl rc_stripped): Magic
# 8.3's extresist ends in a segmentation fault on it, so the variant k = 0
# of clamp_pad has no post-layout view (its post rows stay on the unmet
# list as not measured).  Attempts run on its GDS read-back, each a whole
# extraction as harness/magic/extract_gds.tcl does it.
declare signoff clamp_pad_k0 rc {- - - - -} "Magic 8.3's 'extresist all' ends in a segmentation fault on clamp_pad_k0's flattened read-back. With k = 0 each holding string is a metal1 short, so cat_n is one net with the pad and cat_p one with VSS; the crash follows the pad net: with that net left out of the resistance extraction the run completes. clamp_pwr_k0 (its short joins cat to VSS, which the extraction leaves out anyway) extracts from the copy without the res_generic_m1 marker. Leaving the pad net out is not used: the pad net carries the whole ESD current, and a post-layout view without its resistance would understate every pad voltage of the variant." {
    {"extraction of the GDS as drawn (res_generic_m1 under its MET1RES marker 68/13)" "segmentation fault in extresist (rc 139)"}
    {"the same on a copy without the 68/13 marker (the short as plain metal1; built, harness/klayout/strip_layer.py)" "segmentation fault in extresist (rc 139); serves clamp_pwr_k0"}
    {"the copy, with 'extresist ignore cat_n' and 'extresist ignore cat_p' beside 'ignore vss'" "segmentation fault (rc 139)"}
    {"the copy, extresist tolerance 100 instead of 10" "segmentation fault (rc 139)"}
    {"the copy, with 'extresist ignore pad'" "completes; not used: the pad net, the ESD current's path, would have no resistance"}
}
