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
# VIEW     pre | post (bench results) | signoff (build/signoff.tsv) | xcheck
#          (build/xcheck.tsv: the hand analysis beside the benches; block
#          "hand", the figure its hand name)
# BLOCKS   the block(s) (results) or cell(s) (sign-off), a list
# FIGURES  the figure(s) (results) or check(s) (sign-off), a list; every
#          pair of BLOCKS x FIGURES must fail, or the declaration is stale
# WHERE    glob over "corner temp mode supply substrate" of the failing row
#          ("*" for every point; the substrate corner of spec/substrate.tcl,
#          '-' for a bench without an SCR; sign-off rows have "- - - - -")
# REASON   why it fails (physics, rule), one paragraph
# ATTEMPTS list of {what-was-tried figure-it-gave}, oldest first

# ---- the trigger margin (spec row trig_margin) -------------------------------
set trig_reason "The detector's trigger current falls short of twice the bare SCR's static latch need at the lowest R_sub (substrate corner min), where R_sub shunts the trigger node most: 0.95 on the VV path at ss -40 C (delivered 0.638 mA, needed 0.674 mA), PS 1.16, ND 1.52. The hand analysis said so before the row existed: with the gate coupling the inverter delivers 1.17 x the -40 C need (analysis/hand.tcl, trig_ratio_coupled), and 0.80 x at corner min (analysis/substrate.tcl). The trigger pfet's gate is the RC node itself: on the 10 ns edge its gate-source capacitance lifts that node with the pad, so a wider pfet delivers little more (2x and 3x its width: +43 % and +52 % at ss -40 C, not 2x and 3x); a larger detector capacitor holds the node down, and with it the margin is met (the last attempt), but its C dV/dt and the wider devices add 1.2 nA to clamp_pad's 125 C power-up before layout, where after layout the design leaves 0.84 nA (9.16 nA at ss 125 C, substrate typ, against 10 nA), and its 16 um MIM square does not fit the clamp_pad area row's 242 um^2 at k = 3. The clamps meet their 20 mA pulse and settling rows at every point in every attempt: the detector-biased NPN carries the pulse in its active region and scr_pv also triggers from its own PNP; what falls short is the SCR regenerating on the detector's current alone, with the margin the hand analysis asks for on a 10 ns edge. What would meet both rows is a trigger stage whose gate a driver holds (not the RC node), costing a driver's power-up current; not built."
set trig_attempts {
    {"as built: det_rc_hi's trigger pfet W 40 in 4 fingers, det_rc_lo's trigger nfet W 20 L 1, C_det 11 x 11 um (249 fF), tau 0.5 us; need by bisection on the bare SCR at substrate corner min" "ss -40 C: VV 0.947, PS 1.162, ND 1.523; tt 27 C: VV 1.628, PS 2.165, ND 1.666 (trig and trigneed benches, -set short at those points); clamp_pad 125 C power-up 6.12 / 5.87 nA at ss / ff, substrate min"}
    {"trigger pfet W 80 (8 fingers), det_rc_lo's trigger nfet W 40 L 1 (4 fingers): 2x (scratch copy of analysis/design.tcl, the project's benches)" "ss -40 C: VV 1.357, PS 1.666, ND 2.296; tt 27 C: VV 2.459, PS 3.270, ND 2.573; delivered 0.914 mA (VV) at ss -40 C; power-up 6.32 / 6.14 nA (ss / ff 125 C, min); pulse VV 2.42 V, PS 2.14 V, ND 3.03 V at ss -40 C"}
    {"trigger pfet W 120 (12 fingers), trigger nfet W 60 L 1 (6 fingers): 3x (scratch, as above)" "ss -40 C: VV 1.440, PS 1.768, ND 2.740; tt 27 C: VV 2.886, PS 3.838, ND 3.151; delivered 0.970 mA (VV): the gate coupling saturates it; power-up 6.52 / 6.42 nA; pulse VV 2.62 V, PS 2.31 V, ND 3.00 V"}
    {"the W 80 / W 40 widths above and C_det 16 x 16 um (522 fF) at the same tau (R 2.01 -> 0.96 Mohm) (scratch, as above)" "ss -40 C: VV 2.491, PS 3.058, ND 3.415; tt 27 C: VV 4.079, PS 5.424, ND 3.700 (met before layout); but clamp_pad's power-up 7.30 / 7.12 nA (ss / ff 125 C, min), +1.19 nA over the design's, which after layout has 0.84 nA left; two 16 um MIM squares (+2 x 135 um^2 of capacitor alone, wider detectors) against the 242 um^2 the area row leaves at k = 3; not built"}
}
declare pre det_rc trig_margin {* -40 VV * min} $trig_reason $trig_attempts
declare pre det_rc trig_margin {* 27 VV * min} $trig_reason $trig_attempts
declare pre det_rc trig_margin {* -40 PS * min} $trig_reason $trig_attempts
declare pre det_rc trig_margin {* * ND * min} $trig_reason $trig_attempts

# ---- the clamp variants below the design k ------------------------------------
# clamp_pad_k0: no string, so scr_n's cathode cat_n is the pad itself
set k0_pad_reason "With k = 0 the n-type SCR's cathode cat_n is the pad (the string is a metal short): scr_n's base tie r_pw (pw to cat_n) and the substrate path R_sub (pw to VSS, spec/substrate.tcl) then form a resistive divider from the pad to VSS, about 2 kohm + R_sub. At substrate corner min (the lowest R_sub) the pad at 1.8 V draws 0.11-0.28 mA through it (0.11 mA at 125 C, where R_sub is highest): the power-up and 27 C leakage rows fail by three to four orders of magnitude. With one diode or more the string blocks that path. A study variant: the tile shows what a clamp without a string costs; the design k = 2 does not have the path."
set k0_pad_attempts {
    {"clamp_pad_k0 as drawn (the design's detectors and SCRs, strings of k = 0), substrate corner min" "pre-layout power-up 0.28 mA at -40 C, 0.19 mA at 27 C, 0.11 mA at 125 C; leak_27 0.19 mA (make)"}
}
declare pre clamp_pad_k0 pwrup_i {* * PADVDD * min} $k0_pad_reason $k0_pad_attempts
declare pre clamp_pad_k0 leak_27 {* 27 DC * min} $k0_pad_reason $k0_pad_attempts
# after layout the same path, through the extraction's metal
set k0_pad_post_attempts [concat $k0_pad_attempts [list {"clamp_pad_k0 after layout (R+C extraction of the marker-free copy, interconnect corners of spec/rc.tcl), substrate corner min" "power-up 0.32 mA at -40 C, 0.22 mA at 27 C, 0.13 mA at 125 C; leak_27 0.22 mA (make)"}]]
declare post clamp_pad_k0 pwrup_i {* * PADVDD * min} $k0_pad_reason $k0_pad_post_attempts
declare post clamp_pad_k0 leak_27 {* 27 DC * min} $k0_pad_reason $k0_pad_post_attempts
# below the design k the bare SCR plus the string holds below the supply:
# the clamp is bistable there, and the leakage bench's DC operating point
# (its second method) lands on the latched branch
set bistable_reason "Below the design k the clamp's holding voltage at 125 C lies below the bench supply (k = 0: about 1.0 V; k = 1: about 1.6 V, under 1.98 V): the clamp is bistable there. The leakage bench's ramp-and-hold finds the off state (0.7-2.8 nA), its DC operating point the latched one (0.16-2.2 mA), and the row fails on the disagreement of its two methods, as it must: on silicon a latch-up event leaves the variant latched. This is what the study rows (holding, glitch and hot-plug latching) measure directly."
set bistable_attempts {
    {"the variants as drawn; leak bench as for the design (ramp and hold 4 ms; DC operating point with the floating nodes started at 0 V)" "clamp_pad_k0 at 1.8 and 1.98 V, clamp_pad_k1 at 1.98 V, ss and ff 125 C: off 0.7-2.8 nA, DC point 0.16-2.2 mA (make)"}
}
declare pre clamp_pad_k0 {leak_125 leak_198} {* 125 DC * *} $bistable_reason $bistable_attempts
declare post clamp_pad_k0 {leak_125 leak_198} {* 125 DC * *} $bistable_reason [concat $bistable_attempts [list {"clamp_pad_k0 after layout (R+C extraction of the marker-free copy, interconnect corners of spec/rc.tcl)" "off 0.90-2.8 nA after the ramp and hold; the DC operating point 1.1-2.8 uA of either sign at ss and ff 125 C, 1.8 and 1.98 V: off the latched branch, and still three orders above the off state (make)"}]]
# clamp_pad_k0's post-layout holding trace with VSS floating at ss 125 C
set k0_ndf_reason "The holding trace of clamp_pad_k0's ND path with VSS floating (NDF) at ss 125 C, substrate corner open, on the R+C extraction reached its count of 10000 timepoints at 33.2 us of its 45 us, before the current ramp ends: no holding figure. The k = 0 extraction is the largest of the tile (53 000 resistors: with the short, the pad net and, through cat_p = vss, the substrate taps' metal are resistor networks, harness/magic/extract_gds.tcl), and the NDF trace is the tile's stiffest run (the design's own takes 27 Newton iterations per accepted step near its end, README 'Runtime'). A study row: below the design k the holding rows are study results (spec/spec.tcl study_rows); the pre-layout NDF trace of the variant at the same point holds, and the ND trace with VSS tied after layout gives the variant's holding figure."
declare post clamp_pad_k0 hold_v125 {ss 125 NDF * open} $k0_ndf_reason {
    {"the trace as benches/hold.sp runs it (20 mA ramped down to 0 from 5 to 45 us, 20 ns maximum step, 100 uV vntol), count 10000 timepoints" "stopped at t = 33.2 us of 45 us; 38 min of one process (make)"}
}
declare pre clamp_pad_k1 leak_198 {* 125 DC 1.98 *} $bistable_reason $bistable_attempts
declare post clamp_pad_k1 leak_198 {* 125 DC 1.98 *} $bistable_reason [concat $bistable_attempts [list {"clamp_pad_k1 after layout (R+C extraction, interconnect corners of spec/rc.tcl)" "off 0.68-2.5 nA, DC point 0.31-0.58 mA at ss and ff 125 C, 1.98 V (make)"}]]

# ---- the ND path with VSS floating at 125 C (spec row hold_v125, NDF) ----------
set ndf_reason "clamp_pad's ND path with VSS floating (NDF) holds below 1.98 V at ff 125 C. The blocking diode's substrate pnp charges the floating substrate to about 0.54 V above the pad; det_rc_lo's bypass gate rests on VSS (Xr_pd to vss), so it stands 0.54 V above the bypass's source, and at 125 C (ff: the lowest threshold) the W 200 um bypass conducts and shorts the k - 1 string diodes: the path holds at the bare SCR plus the blocking diode plus what the bypass drops, whatever k (clamp_pad_k3 holds where k = 2 does). Both methods agree (the 40 us current ramp within 9 mV above the stiff 320 us load line). What would meet the row: a gate reference at the lower of VSS and the pad (a small diode or a VSS-gated nfet from the gate to the pad beside Xr_pd), not built: it widens clamp_pad's wider row, and clamp_pad_k3 has 242 um^2 (2.7 um of width) of the area row left (cells/det_rc/NOTES.md)."
set ndf_attempts {
    {"as built: det_rc_lo's Xr_pd to vss; NDF by the current ramp (30 us flat top) and the load line (10 ohm, 3.7 V down over 320 us), before layout" "ff 125 C: 1.970 V (substrate min), 1.957 V (typ, open) by the load line, 1.977 / 1.966 V by the ramp; clamp_pad_k3 1.955 V (open); tt 125 C and ss 125 C pass"}
    {"k = 3 (the variant clamp_pad_k3), before layout, ff 125 C, substrate open, a 400 us current ramp" "1.955 V (k = 2: 1.957 V): the conducting bypass shorts the string whatever its length"}
    {"Xr_pd to foot, the pad (scratch copy, the project's benches, before layout)" "NDF 2.51 / 2.53 / 2.56 V at ss / tt / ff 125 C (substrate min), every row of the design k met; but clamp_pad_k3's power-up 11.5 nA at ss 125 C (limit 10 nA; 6.2 nA as built) and its 125 C leakage 6.9 nA (2.0 nA): at rest the tap lags the pad by 0.4 V, the bypass then conducts below threshold and the first string diode's substrate pnp leaks"}
    {"Xr_pd to bot, the tap (scratch copy, as above)" "NDF 2.34-2.37 V for k = 2 and k = 3 and clamp_pad_k3's power-up 6.7 nA; but the ND traces go unstable: NDF at ff -40 C oscillates by 0.1-0.3 V at about 10 MHz from 47 us, and the ND trace with VSS tied jumps at turn-off to a non-physical point at the benches' 20 ns step (ss 125 C, substrate min before layout, open after)"}
}
declare pre clamp_pad hold_v125 {ff 125 NDF * *} $ndf_reason $ndf_attempts
declare pre clamp_pad_k3 hold_v125 {ff 125 NDF * open} $ndf_reason $ndf_attempts
# the hand's NDF sum (analysis/hand.tcl vh_ndf_k) is a lower bound while the
# bypass is off; the bench's NDF falls below it for the same reason
declare xcheck hand vh_ndf_k {- - - - -} $ndf_reason $ndf_attempts
# after layout: NDF's second method, the stiff load line, on the R+C
# extraction
set ndf_ll_post_reason "After layout NDF's load line (10 ohm from 3.7 V down to 0.3 V over 320 us, benches/hold_ll.sp) reaches its count of 10000 timepoints at 107-175 us of its 325 us, before the clamp lets go, at every point but ss 125 C (2148-6246 timepoints) and ff 125 C and ss 27 C at substrate min (6557, 2561): on the R+C extraction with VSS floating its steps fall to ns through the holding region. The count was set from the runs before layout (at most 3026 timepoints). Where the line has no figure the holding row has no second method and fails for that; the current ramp's figure stands in the row: tt 125 C 2.374 / 2.409 V (substrate min / typ), ff 125 C 2.035 / 2.036 V (typ / open), and at tt 125 C substrate open the ramp ran to its end (70 us, 6573 timepoints) with no turn-off seen. Not re-run with a larger count: each of these lines already took about 10 min of one process."
set ndf_ll_post_attempts {
    {"the stiff load line as built, count 10000, after layout (make)" "stopped by the count at t = 107-175 us of 325 us at tt -40/27/125, ss -40/27, ff -40/27/125 C (not at ss 125 C, nor at ff 125 C and ss 27 C with substrate min); clamp_pad_k1 and clamp_pad_k0 at ss 125 C open likewise (k0 at 18.9 us)"}
}
declare post clamp_pad hold_v125 {tt 125 NDF * *} $ndf_ll_post_reason $ndf_ll_post_attempts
declare post clamp_pad hold_v125 {ff 125 NDF * typ} $ndf_ll_post_reason $ndf_ll_post_attempts
declare post clamp_pad hold_v125 {ff 125 NDF * open} $ndf_ll_post_reason $ndf_ll_post_attempts
declare post clamp_pad hold_v {* -40 NDF * *} $ndf_ll_post_reason $ndf_ll_post_attempts
declare post clamp_pad hold_v {* 27 NDF * *} $ndf_ll_post_reason $ndf_ll_post_attempts
declare post clamp_pad xchk_hold_ll {* * NDF * *} $ndf_ll_post_reason $ndf_ll_post_attempts
declare post clamp_pad_k1 {hold_v125 xchk_hold_ll} {ss 125 NDF * open} $ndf_ll_post_reason $ndf_ll_post_attempts
declare post clamp_pad_k0 xchk_hold_ll {ss 125 NDF * open} $ndf_ll_post_reason $ndf_ll_post_attempts
