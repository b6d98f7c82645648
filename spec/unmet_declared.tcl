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
# WHERE    glob over "corner temp mode supply" of the failing row ("*" for
#          every point; sign-off rows have "- - - -")
# REASON   why it fails (physics, rule), one paragraph
# ATTEMPTS list of {what-was-tried figure-it-gave}, oldest first

# Settling of a PS zap with the core decoupling of a chip behind the pads
# (100 pF on the unpowered VDD, bench mode PSC100), now a case of the
# settling row like the others.
declare pre clamp_pad settle {* * PSC100 *} \
    "PS zap with 100 pF on the unpowered VDD: the pulse first charges that capacitor through the PD pad diode (pad -> VDD; 20 mA into 100 pF is 0.2 V/ns), and the pad follows VDD up until the PS SCR has taken the current; it stays outside +-10 % of its final value for 26-52 ns at 27 and 125 C (14-15 ns at -40 C, where the SCR turns on faster). With the tile's own 10 pF rail the same zap settles in 12-17 ns. Meeting 20 ns needs the PS path to take the current before VDD charges (a PS trigger independent of the unpowered VDD, or a smaller PD diode): a design change not yet tried." \
    {
        {"the design as drawn (PD diode two 2.0 x 6.125 um stripes, string bypass), 100 pF on VDD" "pre-layout settling 51.9 ns at ss 125, 42.6 ns at ff 125, 27.0 ns at tt 27; 14.2 ns at ss -40"}
    }
declare post clamp_pad settle {* * PSC100 *} \
    "as before layout: the pad follows the unpowered VDD's 100 pF up through the PD pad diode until the PS SCR takes the current; the R+C extraction adds the wiring's drop on top." \
    {
        {"the design as drawn, on the R+C extraction, 100 pF on VDD" "post-layout settling 38-74 ns at every point: 74.0 ns at ss 125, 51.4 ns at tt 27, 38.0 ns at ff -40"}
    }

