# scr_pv: the PS SCR of clamp_pad, its n-well on VDD

scr_pv is scr_p (cells/scr_p) with two differences: its n-well `nw` (the PNP
base and the NPN collectors) is a pin that clamp_pad ties to VDD, and scr_p's
n-well shunt `r_nw` is left out (in clamp_pad it would be 2 kohm from the pad to
VDD). The drawing is scr_p's (harness/magic/scr_core.tcl with `rnw 0`): the same
kit PNP and NPN layouts, SUBCUT trigger region, n-well ring and guard ring, less
r_nw and its two wires. Its substrate network is extracted from its own
read-back (harness/substrate.tcl): without r_nw's guard ring beside the PNP
region the VSS taps are not where scr_p has them.

## Why: the PSC100 case

The settling row (pad within +-10 % of its final value within 20 ns) failed
only in one case: a 20 mA, 10 ns-rise PS zap with 100 pF on the unpowered VDD
(bench mode PSC100, a chip's core decoupling behind the pads). The hand
analysis (analysis/handover.tcl, `make hand`, build/handover_hand.tsv) gives
the mechanism:

* The PD pad diode (p+ / n-well on VDD) takes the zap first, before scr_p has
  fired, and the pad sits at VDD + Veb. The diode is a vertical pnp whose
  collector is the substrate: only 1/(beta+1) of its current (f_vdd: 0.34 at
  -40 C, 0.17 at 125 C, at the full pulse) charges VDD; the rest goes to VSS.
* So VDD, and the pad on it, climb slowly while scr_p takes the pulse over
  along its path's slope r_on: one time constant tau = (beta+1) C r_on (20 ns
  at -40 C, 39 ns at 125 C with C = 100 pF; the hand's r_on is the chord of
  the path, an upper bound). tau rises with temperature as beta does: the
  first design settled in 14-15 ns at -40 C and 26-52 ns at 27 and 125 C.
* With the tile's own 10 pF rail the same zap settles in the ramp (tau / 10).

What follows from it: the pad rides on VDD as long as the PD path conducts.
Either VDD must be held down from the first nanosecond (then the pad stays at
VDD + Veb, stable), or the PD current must not end in an unloaded VDD.

## The change: scr_p's n-well on VDD

In scr_pv the PNP's emitter junction (pad -> n-well = VDD) is a second PD
diode, and its collector is the trigger node. The early pad current it carries
(half of it: its 2 emitters against the PD diode's 2 in the bench view) lifts
ptrig to the NPN's Vbe within 0.45-0.49 ns of the ramp by hand (t_trig), when
VDD has moved by 0.1-0.4 mV (dv_vdd_trig). The NPN's collector is VDD itself,
so from then on the NPN sinks what would charge VDD: the 100 pF never charges,
and the pad settles as in PS on the tile's 10 pF rail. No detector is needed
for that part; det_p still fires, injects into ptrig and bypasses the string.

Where VDD is powered the n-well is held at the supply: the pair cannot latch
while the pad stays below VDD + 0.6 V (a legal pad signal reaches VDD +
0.18 V at most). That is a gain in latch-up immunity over scr_p, whose n-well
followed the pad.

## The cost, row by row

Every row of clamp_pad at the nine points and the three substrate corners,
before and after layout, worst value over them (where), from two 9-point
records of `make`: with scr_p, sources 342064d6 (reports/ at 773e20d); with
scr_pv, sources dfb312ad (reports/ at this change; the first make on
sources af386281 gave every figure the same). Limits: spec/spec.tcl.

| row, mode | pre, scr_p | pre, scr_pv | post, scr_p | post, scr_pv |
|---|---|---|---|---|
| glitch_latch Gn | 0 (tt -40 min) | 0 (tt -40 min) | 0 (tt -40 min) | 0 (tt -40 min) |
| glitch_latch Gp | 0 (tt -40 min) | 0 (tt -40 min) | 0 (tt -40 min) | 0 (tt -40 min) |
| hold_v125 NDF | 2.483 V (ss 125 typ) | 2.483 V (ss 125 typ) | 2.536 V (ss 125 open) | 2.536 V (ss 125 open) |
| hold_v125 ND | 2.546 V (ss 125 typ) | 2.546 V (ss 125 typ) | 2.567 V (ss 125 open) | 2.567 V (ss 125 open) |
| hold_v125 PS | 2.290 V (ss 125 typ) | 2.134 V (ss 125 typ) | 2.312 V (ss 125 open) | 2.152 V (ss 125 open) |
| hotplug_latch HN | 0 (tt -40 min) | 0 (tt -40 min) | 0 (tt -40 min) | 0 (tt -40 min) |
| hotplug_latch HP | 0 (tt -40 min) | 0 (tt -40 min) | 0 (tt -40 min) | 0 (tt -40 min) |
| leak_125 DC | 6.01 nA (ff 125 min) | 5.71 nA (ff 125 min) | 6.09 nA (ff 125 min) | 5.8 nA (ff 125 min) |
| leak_198 DC | 6.07 nA (ff 125 min) | 5.77 nA (ff 125 min) | 6.15 nA (ff 125 min) | 5.86 nA (ff 125 min) |
| leak_27 DC | 0.0341 nA (ff 27 typ) | 0.0341 nA (ff 27 typ) | 0.0351 nA (ff 27 open) | 0.0351 nA (ff 27 open) |
| pad_v_pulse ND | 3.302 V (ss 125 typ) | 3.301 V (ss 125 typ) | 3.751 V (ss 125 open) | 3.747 V (ss 125 open) |
| pad_v_pulse NS | 0.914 V (ss -40 typ) | 0.914 V (ss -40 typ) | 0.921 V (ss -40 typ) | 0.921 V (ss -40 typ) |
| pad_v_pulse PD | 1.377 V (ss -40 typ) | 1.183 V (ss -40 typ) | 1.891 V (ss -40 typ) | 1.402 V (ss -40 typ) |
| pad_v_pulse PSC100 | 2.306 V (ss 125 typ) | 1.833 V (tt 125 typ) | 2.621 V (ss 125 open) | 1.979 V (ff -40 open) |
| pad_v_pulse PS | 2.481 V (ss -40 min) | 1.953 V (ss -40 typ) | 2.717 V (ss 125 open) | 1.979 V (ff -40 open) |
| pwrup_i PADVDD | 10.4 nA (ff 125 min) | 10.4 nA (ff 125 min) | 12.4 nA (ff 125 min) | 12.4 nA (ff 125 min) |
| settle ND | 7.9 ns (tt 27 typ) | 7.9 ns (tt 27 typ) | 8.1 ns (ss -40 open) | 8.2 ns (tt -40 open) |
| settle NS | 3.7 ns (ff 125 min) | 3.7 ns (ss 125 min) | 4.1 ns (ss 125 min) | 4.0 ns (ff 125 min) |
| settle PD | 9.6 ns (ff -40 typ) | 7.5 ns (tt 125 min) | 17.5 ns (ff -40 typ) | 10.3 ns (tt 27 typ) |
| settle PSC100 | 51.9 ns (ss 125 typ) | 13.5 ns (ss 125 typ) | 74.2 ns (ss 125 open) | 14.3 ns (ss 125 min) |
| settle PS | 12.3 ns (ss 125 typ) | 7.5 ns (ff 125 typ) | 17.1 ns (ss 125 typ) | 7.8 ns (ff 125 typ) |

What moved: PSC100 settling from 51.9 / 74.2 ns to 13.5 / 14.3 ns (limit
< 20 ns); PS and PSC100 pulse peaks 0.5-0.7 V lower and PD's 0.2-0.5 V lower
(two PD paths); PS settling and PD settling faster. What it cost: the PS
holding voltage at 125 C, 2.290 -> 2.134 V before layout and 2.312 ->
2.152 V after (limit > 1.98 V, target 2.10 V): with no n-well shunt the PNP
needs less current to stay on. Leakage, power-up (the declared 125 C row,
unchanged to 0.1 nA), glitch and hot-plug latching, ND / NS rows and the
area (19154 um^2 at k = 2, the cell's outline unchanged) stay as they were.
After layout the ND current ramp at tt 27 C, corner min, showed a dip of
0.17 V in 1 ns at turn-off (scr_pv's NPN tubs on VDD couple the turn-off
rise into its trigger node; seen in a run with the network of scr_p's
geometry, not in the record's); the holding trace now ends the branch at a
fall of more than 20 mV within 100 ns while the drive's current stands
(within 1 %: harness/holdtrace.tcl, edges in tests/32_holdtrace.test), so
the figure is the branch's 3.132 V, which the load line gives too.

The detector's trigger pfet at a tenth of its width no longer fails a 20 mA
pulse row (scr_pv triggers itself from the pad current; clamp_pwr fires on
its VDD edge): the planted fault trigger_pfet_shrunk_10x is now caught by
the hand/bench pair of the trigger current (tests/30_bench.test).

## What a fast legal pad edge does to a powered VDD

The detector fires on any pad edge faster than its RC, as it did with scr_p.
With scr_p its NPN then drew its collector current from the pad (through the
PNP and r_nw) and the pad driver sagged; with scr_pv it draws from VDD while
the PNP stays off. By hand (analysis/handover.tcl) the supply delivers at most
beta_npn i_trig = 12.8 mA, 3.8 nC per edge over the bypass time (upper
bounds). A scratch run outside `make` (the pre-layout cells at substrate corner
min, VDD 1.8 V through 1 ohm with 100 pF on the chip, the pad driven 0 -> 1.8 V
in 1 ns through 50 ohm) gave, at ss 125 / ff 125 / ss -40 / ff -40 C:

* with scr_pv: the supply delivers at most 1.35 / 4.66 / 0.11 / 0.08 mA, VDD
  dips by 1.4 / 4.7 / 0.1 / 0.1 mV; the pad driver gives 1.34 / 1.52 / 1.00 /
  1.25 mA and the pad stays at or above 1.77 V;
* with scr_p: the supply gave at most 0.012 / 0.014 / 0.004 / 0.005 mA, but
  the pad driver gave 5.5 / 5.9 / 1.5 / 1.4 mA and the pad sagged to 1.52 /
  1.50 / 1.79 / 1.78 V (the SCR conducting from the pad while the detector
  fires).

So the change moves the detector's current from the signal to the supply,
where a chip's decoupling takes it (a few mV); neither latches (the glitch
and hot-plug rows pass). The tt 27 C run of the scr_p case did not finish
within the scratch run's step count and is not quoted.

## Attempts (PSC100 settling before layout, ns, at tt 27 / ss 125 / ff 125 / ss -40 C)

Scratch runs outside `make`: the bench's own rendered PSC100 deck
(build/bench/pulse_clamp_pad_PSC100.*) with one change to clamp_pad, substrate
corner min; not repeated by `make`. The one chosen is in the record.

1. The design as first drawn (scr_p): 23.3 / 51.0 / 42.4 / 14.2.
2. A VDD-to-VSS nfet (g5v0d10v5, L 0.5 um) gated by det_p's bypass gate,
   so the pad-powered detector holds VDD down:
   W 20: 12.4 / 18.3 / 20.3 / 24.9; W 60: 34.1 / 30.0 / 11.6 / 15.4;
   W 200: 13.8 / 9.3 / 8.7 / 16.4. The gate only rises once the detector
   fires (late at -40 C, where the pad, held low by the PD path, leaves the
   detector little headroom), and the nfet's off-current from VDD at 125 C
   (DC, Vgs = 0, Vds = 1.8 V: 0.95 / 1.84 / 3.63 nA per 20 um at ss / tt /
   ff, L 0.5) adds to the power-up row, which counts the VDD pin. W 200 on
   every row before layout (scratch run of `bench.tcl -set full`, the three
   substrate corners): PSC100 settling 7.3-16.9 ns at all nine points, PS
   pulse 1.57-2.02 V, PD 1.18-1.33 V, leakage 27 / 125 C 0.036 / 6.0 nA,
   glitch and hot plug 0 latched; but power-up at 125 C 43-48 nA at every
   corner (limit < 10 nA), and the PS holding rows fail at every point
   (the load line did not latch at 10-12 V: the nfet holds VDD, and the PD
   path with it takes the load line's current). Rejected.
3. A VDD-to-VSS npn_05v5 (collector VDD, base ptrig, emitter VSS), m = 1 /
   2 / 4 / 8: 12.4 / 17.0 / 18.9 / 23.7; 18.9 / 14.3 / 12.8 / 27.5; 22.8 /
   24.1 / 10.9 / 27.8; 23.2 / 25.8 / 16.8 / 26.7. Rejected: it conducts only
   once det_p lifts ptrig, after the pad has ridden VDD up (2.3 V at ss -40 C);
   it then pulls VDD, and the pad with it, down through 100 pF, and the pad
   settles from above. m = 2 on every row before layout (scratch run, full
   set): PSC100 settling over 20 ns at tt -40, ss -40 and ss 27 C (up to
   27.4 ns), and the PS holding rows fail at every point (the load line did
   not latch); leakage, glitch and hot plug pass, power-up 10.5 nA at ff
   125 C, min. Rejected.
4. scr_pv (built): 10.1 / 13.8 / 13.7 / 9.2 in the scratch run; without the
   PD diode (scr_pv's PNP as the only PD path): 10.6 / 12.9 / 12.6 / 8.9,
   the PS pulse peak 2.1-2.4 V; the PD diode is kept (the PD rows and the
   layout as they were).
