# det_rc layout notes

* det_rc_hi and det_rc_lo from one script (ETRIX_TOP); same placement, the
  R/C terminals swap nets.  R = l_rdet split into the fewest on-grid segments
  no longer than w_cdet + 2 um (6 x 23.035 um now), series-strapped in metal1;
  netgen merges them (series, l add).  MOS from the generator with w = W/nf
  per finger (netgen adds the parallel fingers: W total as in the netlist).
* MiM top plate leaves on a metal4 tongue to a via3/metal3 island 1.34 um
  from the capm (capm.11); bottom plate on a metal3 tab that never overlaps
  the capm.
* Lesson: box coordinates are passed to Magic in internal units, rounded
  (harness/magic/draw.tcl, proc um).  "-17.05um" was truncated to 3409 units,
  leaving a 0.255 um via1 that wrote no cut into the GDS: the .mag extracted
  fine, the GDS read-back had open nets, and only LVS on the read-back saw it.

## Cap beside the resistors, not over them

From a33e3cf the MIM cap (metal3 / capm / metal4) sat over the middle of the
res_xhigh_po array: the two share no layer, and the stack made the cell
21 um narrower.  It broke the documented rule capm.10 ("capm must not
straddle nwell, diff, tap, poly, li1 and met1"): 14 poly stripes ran under
the capm's edges per detector.  No deck run then checked it; the kit's
older sky130A.lydrc with FEOL on and the own check (harness/klayout/
own_rules.py) do.  It cannot be mended in place: a resistor chain under the
capm has to leave it on poly, li1 or met1 (a straddle) or through a via1,
which capm may not overlap either (capm.8).  So the cap now sits right of
the array over bare substrate: det_rc_hi 2514 -> 3023 um^2, det_rc_lo
2930 -> 3487 um^2.  The trunks are 1.0 um on a 1.6 um pitch, so the clamp
level's 1.0 um stubs from the pins never meet.

## String bypass (91f90fe)

* The bypass nfet (Xmbyp, W = w_byp in nf_byp fingers) carries the 20 mA
  of an ESD event from the SCR cathode ('bot') to the string's bottom
  ('foot'), so it sits at the left end beside the pins, with 1.0 um metal2
  bars, via1 fields and drops that land on the trunks right at the pins.
  Its driver (Xmpg, and Xmng or the pull-down array Xr_pd) sits beside it.
* The bleeder Xr_bl (det_rc_hi) and the gate pull-down Xr_pd (det_rc_lo)
  are a second, smaller generator array of res_xhigh_po_0p35, drawn like
  Xr_det.
* In det_rc_lo the gate pull-down goes to vss, not to the pad ('foot'): tied
  to the pad, the pre-layout NS pulse (pad 0.85 V below VSS) stopped with
  a time step too small; to vss the gate sits at or below the pad whenever
  the chip is powered (pad >= VSS), so the bypass is off at rest.  With
  VSS floating it is not (below, 'The ND path with VSS floating').
* After extraction the bypass path (nfet, bars, trunks) is in the R+C
  netlist like every other net; the post-layout 20 mA pulse is 2.55-2.85 V
  at the CI corners against 4.2-4.5 V without the bypass (a33e3cf).

## det_rc_lo's bypass and trigger nfet at L = 1 um (the substrate network; superseded, below)

* With the substrate network in the netlists (spec/substrate.tcl), scr_n's
  pw, and through r_pw the bypass source cat_n, are tied to VSS by R_sub.
  At rest with the pad or VDD at 1.8 V, det_rc_lo's bypass Xmbyp (cat_n ->
  pad) and its trigger nfet Xmn (ntrig -> cat_n) then sit at Vgs = 0 with
  1.8 V across them; at L = 0.5 um the thick-oxide nfet's off current at
  125 C put the clamp_pad power-up row over 10 nA (15.3 nA at ss and
  44.6 nA at ff 125 C, substrate min, W 200 L 0.5).
* det_rc_lo has its own sizes now: Xmbyp W 120 L 1 in 12 fingers (w_byp_lo,
  l_byp_lo, nf_byp_lo), Xmn W 20 L 1 (same W/L as W 10 L 0.5, so the same
  trigger current).  The finger pitch is L + 0.29 um, so 12 fingers of
  1.29 um take the width 20 of 0.79 um took: det_rc_lo stays inside the
  clamp_pad area row (19892 um^2 at k = 3, 108 um^2 left).  det_rc_hi keeps
  W 200 L 0.5: its bleeder Xr_bl holds its bypass at Vds = 0.
* The layout takes each device's L from its netlist line (layout.tcl,
  place_fet): the generator's gate length and the finger pitch follow it.
* Cost: the bypass's Ron is about 3.3x; the ND pulse (the bypass carries
  the 20 mA around the string) is the row that pays (the record, mode ND).

## det_rc_lo returns to the blocking diode's tap (clamp_pad)

* clamp_pad splits scr_n's string after its first diode (tap_n,
  harness/kstring.tcl); det_rc_lo's foot and its trigger nfet's source
  (bot) go to tap_n.  At rest the first diode blocks the pad's 1.8 V from
  cat_n (held at VSS by r_pw and R_sub), so the bypass and the trigger nfet
  sit at Vds ~ 0: their 125 C off current left the power-up row.
* So det_rc_lo's bypass is back at W 200 L 0.5 in 20 fingers (0.79 um
  pitch): the ND pulse now has the blocking diode in series (about 1.1 V at
  20 mA and 125 C, more cold), and the lower Ron takes about 0.24 V off it.
  The cell is as wide as with W 120 L 1 (12 x 1.29 um pitch).
* The blocking diode is drawn by the clamp's PD-diode helper in two
  stripes (area_blk 24.5 um^2): every point of its p+ within ~1.4 um of an
  n+ tap column, as the PD pad diode.  Four stripes took 0.14 V more off
  the ND pulse but lost the holding row on the ND path with VSS floating
  (analysis/design.tcl says why).
* The planted fault `blocking_diode_bypassed` (tests/cases/faults/) puts
  det_rc_lo's foot back on cat_n: the 125 C power-up row must then fail.

## The ND path with VSS floating: the bypass conducts (not met; attempts)

* The ND path with VSS floating (NDF: an unpowered chip, VDD zapped or
  held against the pad) is a path of the holding row.  There the blocking
  diode's substrate pnp charges the floating substrate to about 0.54 V
  above the pad, and with Xr_pd on vss the bypass gate sits there too: at
  125 C the W 200 um bypass conducts and shorts the k - 1 string diodes.
  clamp_pad NDF at ff 125 C, substrate open, before layout: 1.9655 V by
  the 40 us current ramp, 1.9567 V by a 400 us ramp and by a 320 us load
  line behind 10 ohm, against the 1.98 V row (the record gives every
  point; spec/unmet_declared.tcl carries it).
* Attempts (scratch copies, the project's benches, before layout):
  1. k = 3 (clamp_pad_k3): 1.955 V at ff 125 C (400 us ramp), the same
     as k = 2: the conducting bypass shorts the string whatever its length.
  2. Xr_pd to foot (the pad, the bypass's source in an ND zap): NDF 2.51 /
     2.53 / 2.56 V at ss / tt / ff 125 C (substrate min), every row of the
     design k met; but at rest the string blocks and the tap floats below
     the pad (0.4 V below it with k = 3 as the supply comes up), the gate
     then stands 0.4 V above the bypass's real source, its 125 C
     subthreshold current holds the tap up, and the first string diode's
     substrate pnp leaks: clamp_pad_k3's power-up 11.5 nA at ss 125 C
     (6.2 nA as built) against the 10 nA row, its 125 C leakage 6.9 nA
     (2.0 nA).
  3. Xr_pd to bot (the tap, the bypass's drain): at rest the gate sits on
     the source; on NDF the bypass is a diode-connected nfet across the
     string: NDF 2.34-2.37 V for k = 2 and k = 3, clamp_pad_k3's power-up
     6.7 nA.  But the ND paths' traces go unstable: at ff -40 C (NDF,
     substrate min) the holding trace oscillates by 0.1-0.3 V at about
     10 MHz from 47 us on (the gate follows the tap through 0.5 Mohm, a
     delayed feedback), and at the benches' 20 ns step the ND trace with
     VSS tied jumped at turn-off to a non-physical point (ss 125 C,
     substrate min before layout, open after).
* What would meet every row: a gate reference at the lower of VSS and the
  pad (Xr_pd to vss as built, and a small diode from the gate to the pad,
  or an nfet from the gate to the pad gated by VSS, that clamps the gate
  to the pad when VSS floats above it).  Not built: a device beside the
  detector widens clamp_pad's wider row, and clamp_pad_k3 has 242 um^2 of
  the area row left (2.7 um of width at its 89 um height).
