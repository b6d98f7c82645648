# spec/spec.tcl -- the Etrix specification table: the single source of limits.
#
# Fixed at milestone 1 (the brief's first milestone) after the hand analysis in analysis/hand.tcl.
# Every row of the client's table (BRIEF.md) is here with the client's own
# figure beside ours.  'limit' is what the harness enforces; 'target' is our
# tighter design aim, used only to print the design margin.  A limit may not
# move after this milestone; see 'revision' for why each row stands.
#
# Fields: client   the client's words and figure
#         op       > or < (the measured value must be op limit);
#                  'none' rows are pass/fail counts with limit 0
#         limit    our limit, SI units (V, s, A, mm^2)
#         target   our design target (tighter), same unit
#         unit     display unit and its scale from SI
#         blocks   which blocks the row is measured on
#         cond     the exact measurement condition
#         revision confirmed | revised, with the engineering reason
#
# Supply: VDD = 1.8 V nominal; 1.98 V (+10 %) is the worst supply a latched
# SCR could be held from.
# Corners: tt ss ff x -40 27 125 C (the full set); CI runs tt 27, ss -40, ss 125,
# ff -40, ff 27, ff 125: typical, the extremes, and every row's worst point.

set supply_v 1.8
set supply_max_v 1.98
# The rows that rest on the holding voltage staying above 1.98 V.  On a
# clamp variant with fewer diodes than the design k they are study results
# (status STUDY, with the figure): the tile carries k = 0..3 so that the lab
# sees by how much a shorter string fails them.  Every other row applies to
# every variant.
set study_rows {hold_v125 glitch_latch hotplug_latch}

set spec [dict create]

dict set spec hold_v125 {
    client  "Holding voltage, 125 C: > 1.98 V"
    op > limit 1.98 target 2.10 unit {V 1}
    blocks {clamp_pad clamp_pwr}
    cond "DC holding voltage of each SCR + string path (PS: pad-VSS with VDD unpowered, ND: VDD-pad with VSS tied to the pad as on a powered chip and once more with VSS floating (NDF), the row taking the worse, VDD-VSS) at 125 C, all corners. The path is latched by a 20 mA current step (10 ns edge, the detector fires), held 5 us (30 us on NDF, where the floating VSS settles for up to 20 us), and the current is ramped to 0 over 40 us (quasi-static: the detector has released after ~1 us and capacitive currents are ~0.1 uA << Ih); the run stops when the voltage runs away at turn-off. Vh is the lowest voltage on the latched branch after the ramp-down has left its flat top, with a turn-off seen after it (harness/holdtrace.tcl), Ih the clamp's current there. Second method, the load line (benches/hold_ll.sp: 1 kohm from 22 V over 40 us; on NDF 10 ohm from 3.7 V over 320 us, slow against the floating rail): where it runs the row takes the lower of the two, a holding voltage being a DC figure."
    revision "confirmed: 1.98 V is VDD + 10 %, the highest supply that could hold a latched clamp; hand analysis finds the smallest k that clears it. Condition text made exact (the limit untouched): the flat top's length, the holding point on the ramp-down with a turn-off after it, and the row taking the lower of the two methods, after a tracer rule took a rise of the floating rail at the ramp's start for a turn-off and returned the flat top's voltage (3.374 V at 20 mA) for an NDF path that held at 1.977 V."
}
dict set spec pad_v_pulse {
    client  "Pad voltage, 20 mA pulse with 10 ns rise: < 4.0 V"
    op < limit 4.0 target 3.5 unit {V 1}
    blocks {clamp_pad clamp_pwr}
    cond "Current source into the zapped terminal, 0 -> 20 mA in 10 ns, flat 200 ns, rails unpowered except the reference (PS, NS, PD, ND for clamp_pad; VDD-VSS for clamp_pwr); an unpowered VDD carries the tile's own rail, 10 pF || 1 Mohm, an unpowered VSS (the substrate) 100 pF || 1 Mohm (bench elements), and PS once more with 100 pF on VDD (PSC100: the core decoupling of a chip behind the pads). Figure: peak |V| of the zapped terminal over the whole pulse (includes the trigger overshoot)."
    revision "confirmed: 4.0 V stays below the 5 V rating of the g5v0d10v5 gate oxide the pad sees behind it."
}
dict set spec settle {
    client  "Settling under clamp: within 20 ns"
    op < limit 20e-9 target 15e-9 unit {ns 1e-9}
    blocks {clamp_pad clamp_pwr}
    cond "Same pulse as pad_v_pulse. Settling time = time from the start of the pulse after which the zapped terminal stays within +-10 % of its final (end-of-flat-top, t = 200 ns) value."
    revision "confirmed: the clamped level is reached once the SCR regenerates (a few ns in these models); 20 ns holds with the 10 ns rise included."
}
dict set spec pwrup_i {
    client  "Peak clamp current, 1 ms power-up: < 10 nA"
    op < limit 10e-9 target 5e-9 unit {nA 1e-9}
    blocks {clamp_pad clamp_pwr}
    cond "VDD ramped 0 -> 1.8 V in 1 ms (linear), VSS = 0. clamp_pwr: peak current drawn from VDD by the clamp, detector included. clamp_pad: pad tied to the ramping VDD (a pad driven to the rail while the supply comes up), peak current into the pad pin plus the VDD pin of the cell. Peak taken over the whole ramp from t = 0 (until d5e8c58 the first 1 us was left out; it holds no artefact and the peak is the same). The supply must deliver, not receive, current: below -1 nA is a FAIL (non-physical)."
    revision "confirmed: C_det * dV/dt = 1 pF * 1800 V/s = 1.8 nA is the only large term; the hand analysis shows the rest is junction leakage."
}
dict set spec glitch_latch {
    client  "Latching from a 0.5 V, 10 ns trigger glitch: none"
    op none limit 0 target 0 unit {latched 1}
    blocks {clamp_pad clamp_pwr}
    cond "Supply at 1.8 V and at 1.98 V, clamp at rest (reached by a 1 ms supply ramp). A 0.5 V, 10 ns (1 ns edges) pulse is put on each trigger node relative to its SCR's emitter side (p-trigger up from the cathode, n-trigger down from the anode) from a stiff source through 10 ohm, connected only while the pulse lasts. Latched = the glitched clamp path still conducts more than 1 uA 500 ns after the glitch ends. Figure: number of latched cases (must be 0)."
    revision "confirmed."
}
dict set spec leak_27 {
    client  "Pad leakage, 27 C: < 1 nA"
    op < limit 1e-9 target 0.5e-9 unit {nA 1e-9}
    blocks {clamp_pad clamp_pwr}
    cond "VDD = 1.8 V, VSS = 0, gmin 1e-15, bias reached by a 1 ms ramp and held to 5 ms (|I| at 5 ms, an upper bound; a DC solve found spurious nA solutions of the floating SCR-cathode node). The DC operating point at the same bias, every pin, is the second method, compared at 125 C, where it is unique. clamp_pad: largest |I(pad)| with the pad at 0 V and at 1.8 V. clamp_pwr: |I(VDD)| (the rail-to-rail leakage). Every p+/n-well diode (strings and the PD pad diode) is seen as its vertical substrate pnp (bench view, harness/lib.tcl phys_netlist). tt ss ff at 27 C."
    revision "confirmed."
}
dict set spec leak_125 {
    client  "Pad leakage, 125 C: < 100 nA"
    op < limit 100e-9 target 50e-9 unit {nA 1e-9}
    blocks {clamp_pad clamp_pwr}
    cond "As leak_27, at 125 C; all corners."
    revision "confirmed."
}
dict set spec area {
    client  "Area per clamp variant: < 0.02 mm^2"
    op < limit 0.02 target 0.015 unit {mm^2 1}
    blocks {clamp_pad clamp_pwr}
    cond "Bounding box of each clamp variant (k = 0..3) from its layout, guard rings included; before layout, the hand estimate from analysis/hand.tcl."
    revision "confirmed."
}
# Our own rows (no client figure): they support the client's rows.
dict set spec leak_198 {
    client  "(none: extra row) leakage at 1.98 V supply, 125 C"
    op < limit 100e-9 target 50e-9 unit {nA 1e-9}
    blocks {clamp_pad clamp_pwr}
    cond "As leak_125 with VDD = 1.98 V and the pad at 0 and 1.98 V."
    revision "own row: the +10 % supply must not break the leakage budget."
}
dict set spec hotplug_latch {
    client  "(none: extra row, added with the string bypass, c3fa80c) latching after a 10 ns hot plug of the supply at 1.98 V"
    op none limit 0 target 0 unit {latched 1}
    blocks {clamp_pad clamp_pwr}
    cond "The supply is switched on 0 -> 1.98 V in 10 ns through 10 ohm (supply, cable, bond wire) onto an unpowered clamp (uic): clamp_pwr; clamp_pad with the pad driven with the rail (PS path) and with the pad held at VSS (ND path). The detector fires, the string bypass shorts the holding string while it does, and the SCR conducts. Latched = the supply still delivers more than 1 uA at 20 us. Figure: number of latched cases (must be 0)."
    revision "own row, added with the detector-driven string bypass (c3fa80c), no other row touched: while the detector fires the bypass lowers the holding voltage to the bare SCR's (~1.1 V), below the supply, so the clamp's latch-up immunity now also rests on the detector releasing the bypass. This row proves that it does, from a live supply."
}
dict set spec trig_margin {
    client  "(none: extra row, from the hand analysis's overdrive criterion) trigger margin: the current the detector delivers over the current the SCR needs to latch"
    op > limit 2 target 3 unit {x 1}
    blocks {det_rc}
    cond "Per clamp path and point (tt/ss/ff x -40/27/125 C), at the worst substrate corner (spec/substrate.tcl substrate_trig_worst: the lowest R_sub, which shunts the trigger most): delivered / needed. Delivered: the trig bench, the detector's peak trigger current into a trigger node held at the far rail while its supply steps 0 -> 2 V in 10 ns (det_rc_hi for the VV and PS paths, det_rc_lo for ND). Needed: the trigneed bench, the bare SCR (scr_p for VV, scr_pv with its n-well on a floating 10 pF for PS, scr_n for ND) with its anode ramped 0 -> 3 V in 1 us through 100 ohm, a 100 ns trigger current pulse at 1.5 us; the least current after which the SCR still conducts more than 1 mA at 2.5 us, by 12-step bisection between 0 and 4 mA. An SCR that latches on the ramp with no trigger current at all needs none (margin infinite). No post-layout figure: the detectors and the bare SCRs have no R+C view of their own; the clamps' post-layout pulse rows carry the layout."
    revision "own row, added with the substrate network under the SCRs; its limit fixed then from the hand analysis's overdrive criterion (analysis/hand.tcl, trig_ratio: more than 2 for a sure trigger on a 10 ns edge, against the static need) and never moved."
}
# The trigger-need bench of row trig_margin (benches/trigneed.sp renders
# these): anode supply va ramped from 0 in tramp through ra; a trigger
# current pulse of width twidth at ton; latched when the supply still
# delivers more than ilatch at tjudge; nbis bisection steps between 0 and
# ihi.
set trig_need_bench {va 3 ra 100 tramp 1e-6 ton 1.5e-6 twidth 100e-9 tjudge 2.5e-6 ilatch 1e-3 nbis 12 ihi 4e-3}
dict set spec inv_margin {
    client  "(none: extra row) detector inverter threshold margin, Monte Carlo"
    op > limit 0.3 target 0.5 unit {V 1}
    blocks {det_rc}
    cond "20-run fixed-seed Monte Carlo (tt_mm, seed 1) of the det_rc_hi inverter switching threshold VM at VDD = 1.8 V, 27 C. Margin = min over runs of (1.8 V - VM) minus the RC lag on a 1 ms ramp (1800 V/s * tau): how far the rc node would have to fall behind the supply before the clamp fires on power-up."
    revision "own row: shows the power-up row does not rest on one lucky threshold."
}
