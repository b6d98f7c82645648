# Etrix SCR tile — substrate-triggered SCR pad protection on SKY130

A SKY130 test tile for a sensor start-up whose microwatt amplifiers sit behind
analog pads: an RC-delay detector and inverter inject trigger current into an
SCR built from the kit's `pnp_05v5` and `npn_05v5` (the foundry's own fixed
device layouts, placed by Magic's device generators); a string of k
`diode_pd2nw_05v5` lifts the holding voltage above the 1.8 V supply so the SCR
cannot latch up. An I/O-pad pair (p-type SCR pad→VSS, n-type SCR VDD→pad) and a
VDD→VSS power clamp. Client brief: `../shared/BRIEF.md`.

Why: the client's present pad protection leaks too much and was never
simulated. The tile lets the lab measure the scheme (holding voltage against
the diode count k, trigger, leakage) on silicon the client can bond and zap.

How: a Tcl hand analysis sets k and the detector RC; hand-written SPICE cells
and ngspice benches check every row of the specification over tt/ss/ff and
-40/27/125 °C; Magic Tcl draws every cell, signed off on the GDS read-back
(see Sign-off) and re-simulated on its R+C extraction.

## Sign-off

Every cell and every clamp variant k = 0..3 (`make signoff`; the variants
other than the design k are `clamp_pad_k<k>` / `clamp_pwr_k<k>`) is checked
on its GDS read-back:
- **DRC, three decks.** Magic `drc(full)`, the kit's `sky130A_mr.drc`
  (feol, beol, offgrid), and the kit's older `sky130A.lydrc` with its FEOL
  section switched on (a copy made at run time in `build/kit/`), which codes
  documented rules the first two lack (dnwell.4, capm.10, licon sizes).
- **Own rule checks** (`harness/klayout/own_rules.py`), coded from the text of
  SkyWater's periphery rules: dnwell.4, capm.10, licon.1/1b/1c (on the
  merged licon layer), licon.2b/c/d, licon.4 (every licon overlaps li1 and
  poly, diff or tap: the older deck flags only a licon missing both, and
  `sky130A_mr.drc`'s category of that name is another rule), licon.7,
  licon.9, n/psd.9 (every part of diff and tap under nsdm or psdm: no deck
  codes it; the older deck's psd.5b ignores tap wholly outside the
  implant), licon.12 (each
  source/drain region from its own licons), the rpm rules on the urpm
  resistors (rpm.1b-k, 3-9), x.25 (the pnp marker only in a cell of the
  kit's PNP cell names whose shapes equal the kit's, by an XOR against the
  kit's GDS read at run time; a missing kit GDS fails it) and the huge-metal spacings of metal 1-4 (on
  every datatype that carries metal). Where `sky130A.lydrc` codes a rule
  wrongly, a minimal case in `tests/cases/rule_cases.py` shows it (the case
  obeys the rule, the deck flags it); only the deck's items of that rule
  whose shape is the stated false positive are set aside, item by item
  (`harness/klayout/lydrc_filter.py`; a true violation beside them fails
  the cell), and the own check decides; the list with its evidence is
  `harness/klayout/lydrc_wrong.tcl` and the report. Every own check fails
  one 5 nm grid step past its rule, on each side it has, and passes at it
  (`tests/60_rules.test`).
- **Every shape of the GDS in Magic's read-back.** Magic's DRC, the
  extraction, LVS and the ring check see the GDS only as Magic reads it
  back, and Magic's GDS read drops what no recipe of its tech file takes,
  without a word: tap with no implant over it (beyond 0.5 um of implanted
  tap) with its licons, a licon on field oxide. The DRC process writes its
  read-back out again and `harness/klayout/readback.py` compares it with
  the GDS, flattened, layer by layer, on the layers Magic reads back
  exactly (diff, tap, poly, licon, li1, mcon, met1-5, via-via4; not the
  implants, wells and markers it derives). No tolerance: both are on the
  5 nm grid and Magic writes those layers back unsized, so every cell reads
  back exactly; any area missing or added fails the cell (row `readback`),
  naming the layer, the area and the first piece. The planted faults
  `byp_ring_psdm_removed` (the psdm over one side of det_rc_hi's bypass
  guard ring taken out: 17.68 x 0.54 um) and `npn_base_tap_window` (a
  0.5 x 1.8 um window of one NPN's base-ring tap in scr_n taken out, its
  five licons left on field oxide) pass Magic DRC and both KLayout decks;
  the first fails `own_npsd.9` and the read-back (4.6 um2 of tap and its
  licons missing), the second `own_licon.4` (5) and the read-back
  (0.1445 um2 of licon missing).
- **Rule coverage** (`harness/rule_coverage.tcl`, after the sign-off): for
  each of SkyWater's periphery rules (`docs/rules/periphery_rules.tsv`),
  which of Magic, `sky130A_mr.drc`, `sky130A.lydrc` and the own checks
  codes it, whether it applies to the tile, and its verdict in every cell
  (`build/rule_coverage.md`). Every applying rule that nothing codes is on
  the unmet list by name.
  - *A deck is credited with a rule only when it flags the rule's minimal
    break case.* `tests/cases/rules/credit_cases.tsv` breaks each credited
    rule by one 5 nm step past its value (two ways where the rule has two
    terms: licon.4 without li1 and on field oxide, n/psd.5b short and with
    no implant at all); `harness/rule_credit.tcl` runs every deck once on
    all cases, as the sign-off runs it, and a marker counts only inside its
    case's box and under that rule's name. A deck that names a rule but
    misses its case loses the credit (`build/rule_credit_lost.tsv`, with
    the reason); a rule with no deck left is coded by none.
  - *Applicability from the rule's flags*, as the flag legend at the head
    of SkyWater's Periphery Rules defines them: CU (Cu back-end flows only;
    the kit's back end is Al: `sky130A_mr.drc` sets `backend_flow = AL`),
    IR (the Al-to-slotted-Cu IR-drop check), F (frame only), A (a function
    of the foundry's CL algorithms, not a rule of the drawn data) and
    EXEMPT (an exemption of another rule) take a rule off, with that
    reason in the coverage report; P, NE, DE, TC, DNF, LVS, NC, RC and RR
    leave it applying (a guideline or a recommended rule is met or
    declared). A rule written for cells of given names applies only where
    the tile has such a cell, one for standard-cell areas only where
    areaid.sc is drawn; so do the rules of structures the tile has not
    (seal ring, UHVI, etest modules, RF FETs, fuses).
- **Guard rings**: on Magic's layers of the flattened read-back, exact to
  the 5 nm grid (`harness/klayout/ring_check.py`): every part of a deep
  n-well, of a PNP's n-well island and of the local substrate under the
  SUBCUT marker that the ring does not cover must lie in a hole of the
  ring.
- **LVS** (netgen) passes only on a unique match at every level of the
  hierarchy, read from the JSON and the text report: no property error in
  any cell, every pin, device and net matched. The kit's property
  tolerances (1 % in W and L, 2 % in diode area) are made ten times tighter:
  the layouts draw every device from the netlists' own values, and at 1 % a
  1 % W error inside a child cell passed.
- **Kit cells equal to the kit's** (`own_kit.cells`,
  `harness/klayout/own_rules.py`): every cell of a cell's GDS whose name is
  a cell of the kit's `sky130_fd_pr.gds` is compared with the kit's cell,
  read at run time under `PDK_ROOT` (nothing of the kit is kept in the
  repo): flattened with its children, XORed on every layer, its labels
  equal. The BJT markers npn.dg (82/20, as the kit's NPN cells carry it) and
  pnp.dg (82/44) must lie only in such cells, so the kit's NPN under another
  name fails. Each cell's row names the kit cells compared and how often
  each is placed (scr_n: `sky130_fd_pr__rf_npn_05v5_W1p00L2p00 x8,
  sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 x2 equal to the kit's on every
  layer`), or says "no kit cell". A kit GDS that is missing, not a stream,
  cut short or without the kit's BJT cells fails the row as not checked.
  `tests/60_rules.test` fails the kit NPN with one contact moved 5 nm, with
  one tap piece removed and under another name, names only the damaged one
  of two kit cells, and passes the kit's NPN as Magic writes it; the
  planted fault `kit_npn_tap_removed` (one tap piece gone from the NPN cell
  in scr_n's GDS, under the kit's name) passes Magic DRC and both KLayout
  decks and fails `own_kit.cells`.
- **Every size drawn is the netlist's, or the layout refuses.** Each layout
  script takes every W, L, nf, m, area, perim, l and w, and the BJT models,
  from its cell's netlist evaluated once over `build/params.tcl`
  (`netlist_devices` / `cell_devices` in `harness/magic/sizes.tcl`: a
  number, `{param}`, or a quoted expression of those). A name the
  parameters do not hold, a unit suffix (sizes are plain um under the kit's
  `.option scale=1.0u`), a stray character, a size not above zero or a
  fractional count stops the layout with one line naming the device and its
  text. `tests/40_layout.test` draws the bypass W written as
  `'2*{w_byp_lo}'` (400 um drawn, LVS matches), refuses `200u`, `2..00` and
  the planted `'2*{w_byp_lox}'`, and scans the layout scripts for any size
  read another way.
- **One extraction per GDS.** Magic's R+C extraction walks hash tables keyed
  by memory addresses: the same GDS gave other node numbers on every run
  (`pad.t11` vs `pad.t38`), and without address randomisation still others
  whenever the working folder's path had another length; ngspice then solved
  a differently ordered matrix and a marginal post-layout transient could
  land elsewhere. The read-back extraction now runs without address
  randomisation (`setarch -R`) in a scratch folder of fixed path length with
  a fixed environment, and every extracted netlist is put in canonical form
  (`netlist_canon` in `harness/lib.tcl`: terminal nodes named by their
  position, R and C cards sorted). Two clones whose paths differ in length
  give byte-identical LVS, parasitic-C and R+C netlists of clamp_pad
  (`tests/41_extract.test`).
- **One port order** per cell, in `spec/ports.tcl`. netgen matches a top
  cell's pins by name, so two ports exchanged in `.subckt clamp_pad` pass
  LVS while every positional instance would then be wired to other pins.
  Every bench and hand-analysis deck builds its DUT line from pin names in
  that order (`inst_line`), and `ports_check` holds the order against each
  cell netlist, the post-layout wrappers and each layout's read-back; the
  benches refuse to run on a disagreement (`tests/42_lvs.test`).
- A failing check is a figure not met: it stands on the unmet list and must
  be declared there (`spec/unmet_declared.tcl`).

## What is not built or not met: the unmet list

`make unmet` prints one list, derived from what exists and what was measured
(`harness/unmet.tcl`): every item of the brief that is not built (the tile,
the mux, the trims, the bond pads, the LEF, the Verilog-A model, the
datasheet, phase 2, ...), every spec row with no measurement, and every
figure that fails (row, block, corner and temperature, value, limit, client
figure). The brief is held as a register in `spec/brief.tcl`: each item with
the brief's words and how its state is derived; nothing there says "done".
A failing figure must be declared in `spec/unmet_declared.tcl` with its reason
and recorded attempts: `make test` fails on a failing figure that is not
declared and on a declaration whose figure now passes. `make test` prints the
same list just before its last line. The list is empty only when all of the
brief is built and met.

**No release is cut while the unmet list holds a row.** Only a row that
analysis and three recorded attempts show out of reach may stand at a
release, declared with its best figure and the attempts.

## Two commands

On a fresh machine of the `chip` kind, with `../shared` beside the clone:

```
make        # main job: hand analysis, benches at 9 points, layout, sign-off, post-layout benches, reports; ends with the verdict
make test   # the CI check; prints the unmet list and the verdict, then 'N passed, N failed'
```

`make` first runs its set-up step (`harness/prereq.tcl`): it installs the
Debian packages the flow needs that a fresh machine may lack (gnuplot-nox,
tcllib, patch; `apt-get update` first), and stops with one line naming any other
missing tool or `PDK_ROOT` and how to get it, e.g.
`ERROR: tool 'ngspice' not found on PATH: install ngspice 45 ...` or
`ERROR: PDK_ROOT is not set ...`. An empty `PDK_ROOT` counts as unset.

`make` prints the hand analysis (each figure with its reason), one line per
bench run, one verdict line per cell and sign-off step, one `probe` line per
clamp path, and ends with the closing verdict (`make verdict`): figures met,
failing figures declared and not declared, items not built, rows not
measured, steps failed, the client's failing rows first, then one line per
category of the unmet list with its count (the list itself is
`build/unmet.md`; `make unmet` prints it). Every figure is printed in its
spec row's unit, scaled to read (0.187 mA, not 1.866e+05 nA; harness/lib.tcl
`show`).

Each step runs through `harness/step.tcl`. A step that ran to its end with
failing figures exits 3: make goes on, and the verdict judges each failing
figure against `spec/unmet_declared.tcl`. A step that could not run (a
missing file, a crash, a tool error: any other exit) stops `make` with
`make: step '<name>' FAILED (exit N): <its last line>` and a non-zero exit;
no recipe line is ignored. `make` exits non-zero at the verdict when a
failing figure is not declared, a declaration is stale or a step failed
(`build/steps.tsv` holds how each step ended). It writes into `build/`: `hand.txt`,
`results.tsv` (benches before layout), `results_post.tsv` (the same benches
on the R+C extraction), `signoff.tsv`, `probe.md`, `report.md` (every spec row
with the client's figure, min/typ/max, worst corner and margin, pre beside
post layout, the TLP figures beside the reference papers, the planted faults
after `make test`), `unmet.md`, and the PNG plots of `plots/<block>/<bench>/`
(`make plots`; each with its limit drawn, `plots/index.md` lists each beside
its row's figure and verdict). It also writes the commit-sized
9-point record `reports/results_full.tsv`, `reports/results_post_full.tsv`
and `reports/signoff.tsv` (`make record`, each with the fingerprint of the
sources that produced it) and the README's tables below (`make readme`).
The fingerprint (`sources_fingerprint`, `harness/lib.tcl`) is the SHA-1 of
the bytes of every file that can change a recorded result: the hand
analysis, benches, cell netlists and layout scripts, the Magic and KLayout
scripts of drawing, extraction and every sign-off check, the bench,
sign-off and record harness, and `spec/` but for the declared failures;
not the report, plot, README, unmet-list, rule-coverage and test scripts.
It is the same from any clone and under any locale.

`make test` runs the CI set before and after layout: tt 27 C (typical),
ss -40 and ff 125 (the extremes), and every point where the 9-point record
puts a row's worst value (ss 125: holding, pulse, settling, power-up; ff 125
and ff 27: leakage, post-layout holding; ff -40: post-layout PD settling;
before layout, for one bench each, tt 125 for the holding trace and ss -40
at substrate min for the pulse), so at least two corners at 125 C; a test
holds this set against the record. Then the 20-run Monte
Carlo, the sign-off of every cell and variant, and the planted faults. It
prints one `PASS`/`FAIL` line per check, one `FAULT <name> -> <check>:
CAUGHT -- <the check's line>` line per planted fault, the unmet list, and
finally `N passed, N failed`. A planted fault is a patch that a test
applies to a scratch copy of the tree (the layout faults are unified diffs
in `tests/cases/faults/`, applied with `patch`; the bench faults edit the
copy's deck or netlist), and the same check on an unpatched copy must pass;
the product carries no switch for any of them. The unmet list takes the points CI does not
run (tt -40, ss 27, and tt 125 but for the holding trace before layout)
from the committed record, but only when the
record was measured on these very sources and agrees with CI's own runs
wherever both measured.
`make help` lists every target; `make clean` removes every generated view.

## Every figure measured twice

Each figure kind has a second, independent look, run in `make test` at the
CI points (for the load line at ss 125, and on NDF wherever its current
ramp runs) and by `make` at all nine; a
disagreement beyond the stated tolerance is a FAIL of the figure, and the
report shows both numbers side by side, paired only at one condition (view,
block, corner, temperature, supply, mode and substrate corner all equal)
with the difference and its verdict:

| figure | first method | second method | agreement |
|---|---|---|---|
| holding voltage | current ramp (benches/hold.sp): the lowest point on the ramp-down, with a turn-off shown by the current after it (harness/holdtrace.tcl) | load line (benches/hold_ll.sp): 22 V behind 1 kohm over 40 us on VV, PS and ND with VSS tied; on ND with VSS floating (NDF) 3.7 V behind 10 ohm over 320 us, slow against the floating substrate. The row takes the lower of the two (a holding voltage is a DC figure) | 3 %; past it the ramp may read high only on a path with a floating rail (PS, NDF), and the row then takes the load line |
| pulse peak | ngspice `meas` of abs(V) | peak abs(V) of the written waveform; and the current out of the reference pin must be the injected 20 mA | 1 mV; 5 % (an ND zap charges the floating VSS through R_sub: harness/lib.tcl) |
| power-up | peak supply current over the whole ramp | peak current out of the cell's vss pin (ammeter) | 1 % or 10 pA |
| power-up by device (report only) | an ammeter on each device's supply and return side of the flattened deck (`harness/budget.tcl`), which must sum to the supply current | the hand analysis's budget per junction, C at 0.1 V x dV/dt plus its reverse current (`pwrup_*` in build/hand.tsv) | Kirchhoff to 1e-3 or 1 pA; the hand budget beside it, no gate |
| leakage | ramp to the bias and hold 4 ms | DC operating point at the same bias, every pin | 5 % or 2 pA, at 125 C (below, the hold is an upper bound and the DC problem has spurious solutions) |
| latch verdicts | no latch at 1.8 / 1.98 V | positive control beside each: 3 V glitch / hot plug at 4.0 V must latch | the control latches |
| MC threshold | DC sweep per draw | 100 us input ramp, same draw | 1 mV |
| area | Magic's box of the read-back | KLayout's box of the GDS | 0.02 um in width and in height |
| hand analysis | `make hand` (build/hand.tsv) | the benches (`make xcheck`, build/xcheck.md) | Vh 10 %, pulse 15 %, trigger current 40 %, leakage x1.6, C dV/dt as a floor; the trigger current the SCR needs 35 %; the bare SCR's Vh (clamp_pwr_k0) 10 %, the diode step (Vh(k3) - Vh(k0)) / 3 15 % |
| trigger margin | the detector's current (benches/trig.sp) over the bare SCR's need found by bisection (benches/trigneed.sp) | the hand analysis's need, Vbe over the drawn shunt and R_sub (build/substrate_hand.tsv) | 35 % |
| interconnect corners | the R and C factors read from the kit's OpenRCX decks (`rc_factors`) | the same decks read a second way (tests/45_post.test) | 1e-9 |

The trigger-current pair found a gap in the hand model: its pfet
on-current (1.64 mA at |Vgs| = |Vds| = 2 V) stood about 2x above what the
trigger bench (benches/trig.sp) measures, 0.64-1.05 mA over the CI points,
because the pfet gates couple the 10 ns edge into the RC node (0.44 V at
10 ns, tt 27 C). The hand analysis now characterises that coupling
(`k_gate_couple`) and gives `i_trig` at the lifted gate drive; the pair
compares that figure. The trigger's overdrive over what the SCR
needs is now a spec row of its own, `trig_margin` (below, Design).

Sense is part of each gate: a positive pulse that leaves the zapped terminal
below its reference, a reference current that is not the injected one, or a
supply that receives current during power-up is a FAIL with that reason;
`<` rows are magnitudes. Planted faults (reversed pulse source, peak window
before the pulse, min for max, reversed supply current, swapped DUT pins, a
latch bench that cannot latch) each fail for their reason.

A holding trace is read only from physical points
(`harness/holdtrace.tcl`, tested on made-up traces at every threshold in
`tests/32_holdtrace.test`): Vh is the lowest point of the quasi-static
branch on the ramp-down, before turn-off: a rise of 0.1 V above it that
the current shows to be one (the drive standing while the voltage runs
up, or the clamp's current parting from the drive by 1 %). A rise made
while the clamp carries all of a moving drive stays on the branch: with
VSS floating the trace rose 0.1 V at the start of the ramp while the rail
settled, and a rule on the voltage step alone took that for a turn-off
and returned the flat top's 3.374 V at 20 mA. A lowest point or a
turn-off on the drive's flat top is a FAIL (no holding point), as is a
trace that never turns off. With VSS floating the fast rise at turn-off
fires the detector and the SCR latches again for a while at the bare
SCR's voltage: that dip is not the holding voltage. A
point below 0 V with more than 50 uA flowing anywhere in the trace, or a
fall of more than 0.5 V in one step on the branch, is a FAIL
`non-physical solution` with its time and values. The holding decks run
backward Euler with steps of at most 20 ns (the drive moves by at most
10 uA a step): at gear order 2 and 50 ns steps the extraction's traces
jumped at turn-off to such points, depending on the node numbering. They stop 0.3 V
above the branch's lowest point (a bench-only follower of the lowest
voltage; `stop when v(zap) > v(wstop)`), so no trace runs on after
turn-off; the NDF line, behind 10 ohm, cannot run away and stops once its
current stands below 50 uA. The report gives, per point, the two methods
side by side (the row's note: the ramp's figure, the load line's, their
difference).

No condition is chosen in the design's favour: power-up is measured over the
whole ramp from t = 0; the PS zap with 100 pF on the unpowered VDD (a chip's
core decoupling) is a case of the pulse and settling rows; the ND holding
path is traced with VSS floating as well as tied, and the row takes the
worse.

## How runs are bounded: counts, not seconds

No verdict depends on the wall clock.
- Every ngspice transient says `stop after N` before its `tran`: N
  timepoints, about four times what the bench's longest normal run takes
  (`npts_max` in `harness/bench.tcl`; the characterisation decks' count in
  `analysis/hand.tcl`). Each timepoint costs at most `itl4` Newton iterations
  per try and ngspice abandons a timepoint whose step falls below its
  minimum, so the count bounds the run's work. A run stopped by its count is
  a FAIL naming the count and the simulated time it reached; a deck without a
  count is refused before it runs.
- DC analyses are bounded by `itl1`/`itl2` and the sweep's point count.
- Magic, netgen and KLayout offer no count. Every call of those tools and of
  ngspice has only a hang guard (`hang_s` in `harness/lib.tcl`, 6000 s:
  the slowest normal call, 134 s here, is about 500 s on the slowest machine
  seen, and the guard twelve times that), and what it stops is reported as
  a hang, never as a figure.
- One run folder per worker, one thread per ngspice process
  (`set num_threads=1`), fixed Monte Carlo seed.

## Runtime

CI is given 60 minutes on two cores. On the CI runner (two cores),
`.ci/run` of the tree whose sources' fingerprint is 6e7a3239 passed every
test in 45.1 min (2703 s); that of 987cae2d in 37.4 min (2243 s). The
*CI time* table under [Tables](#tables) is the 987cae2d sources' `make
test` on the development machine with two pinned CPUs: 68.6 min. There a model load takes about 11 s against the
4-5 s of `../shared/FIELD_NOTES.md`, and model loads are most of the
benches' process time, so read the table for where the time goes, not
for the runner's total. Three things keep CI inside its budget:

- **One model load per circuit, not per point.** Loading the kit's model
  library costs an ngspice process 4-7 s, most of a short pre-layout run.
  Runs whose decks differ only in temperature and in the deck's own
  `.param` values (supply, glitch step, TLP level) are one circuit: they
  share a process, which loads it once and then, run by run, sets the
  parameters (`alterparam`), rebuilds the circuit (`reset`), sets the
  temperature (`option temp`) and runs the run's own control block
  (`ngspice_many` in `harness/lib.tcl`). `tests/33_group.test` holds the
  shared runs to the printed digits and waveforms of separate processes,
  and fails when a run's temperature or parameter is not applied. The load
  itself cannot be made cheaper: the models load only through the kit's
  `sky130.lib.spice`, and ngspice reads every section of that library
  (all corners) to use one.
- **Both cores busy.** Processes start longest first (by their timepoint
  counts); the layout faults' sign-offs, the rule cases and the two
  extraction clones run two at a time; the post-layout benches start in the
  background as soon as the sign-off has written the extraction; a planted
  fault runs only the clamp paths its check reads (`bench.tcl -modes`).
- **No step finer than the figure needs.** The leakage bench holds DC for
  4 ms: at a 20 us maximum step it takes 264 timepoints instead of 2511, the
  pin currents within 0.03 %. The current-ramp holding trace solves to
  100 uV (`vntol`): with VSS floating, the substrate node dithers by a few
  uV once the current falls, and at the default 1 uV the solver chased
  that dither in sub-ns steps (see `benches/hold.sp`).

`make` itself (every bench at 9 points and 3 substrate corners before and
after layout, the sign-off of 17 cells and variants, the TLP curves before
and after layout, the budgets and plots) took 89.7 min on a clean clone of
the sources 473807bf with an empty HOME on this machine kind, 8 CPUs,
NJOBS=6. The longest single runs are after layout: the ND holding trace of
clamp_pad_k0 with VSS floating at ss 125 C, substrate open (its count of
16000 timepoints at 45 us of its 70 us, about 37 min of one process), and
NDF's stiff load lines, about 10 min each where they reach their count of
10000 timepoints (spec/unmet_declared.tcl says where).

`make test` ends with a CI time report (`build/ci_time.md`): minutes per
step and test file, the ngspice processes and runs each started, and the
share of their time spent loading models. The last one recorded is the
*CI time* table under [Tables](#tables) (`reports/ci_time.tsv`, written by
`make record` from a `make test` of the same sources). The longest single
run is the post-layout holding trace of clamp_pad's ND path with VSS
floating at ss 125 C (16 000 timepoints): run to 38 us, it took 27 Newton
iterations per accepted timepoint and rejected one step in four, 4100 of
its 6250 timepoints after 36 us (4.5 mA), where the steps fall from 20 ns
to under 0.1 ns. That one run is most of the post-layout set's wall time.

## Prerequisites (as on this machine kind)

ngspice 45, Magic 8.3.629, netgen 1.5, KLayout 0.30 with the kit's
`sky130A_mr.drc`, tclsh 8.6 with tcllib, GNU make, coreutils `timeout`,
util-linux `setarch` (the deterministic extraction), GNU `patch` (the
planted faults), gnuplot (Debian `gnuplot-nox`, for the PNG plots), and sky130A under
`PDK_ROOT` (default `/opt/pdk`, set once in the `Makefile`; override with
`make PDK_ROOT=...`). The set-up step installs gnuplot-nox, tcllib and
patch when missing. Models load only from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. Parallel runs:
`NJOBS` (default 2, the CI machine's cores). Every package the brief names is
served on this machine kind; none was substituted.

## Layout of the repository

| folder | what |
|---|---|
| `spec/` | `spec.tcl` the specification table, the single source of limits; `brief.tcl` the brief as a register; `unmet_declared.tcl` the failing figures with reason and attempts |
| `analysis/` | hand analysis (`make hand`): `design.tcl` free choices, `hand.tcl`, small characterisation decks |
| `cells/<cell>/` | hand-written SPICE per cell (`scr_p`, `scr_pv`, `scr_n`, `dstring`, `det_rc`, `clamp_pad`, `clamp_pwr`), Magic Tcl layout, notes |
| `benches/` | ngspice decks, one per bench, parameterised by corner, temperature and block |
| `harness/` | tclsh: run, measure, compare with `spec/`, report, record, unmet list, test runner; `klayout/` the own rule and guard-ring checks (KLayout Python) |
| `reports/` | the committed 9-point record (`make record`) the README's tables come from |
| `tests/` | `*.test` files of the runner; `cases/` inputs we wrote, `fixtures/` inputs from elsewhere |
| `docs/` | measurement plan |

## Design

- **Holding string.** k diodes (the hand analysis sets k, the smallest count
  that holds above 1.98 V at 125 °C) in series with each SCR set the DC
  holding voltage Vh = Vh_SCR + k·VD. On clamp_pad's ND path with VSS
  floating (NDF) the blocking diode's substrate pnp takes most of the
  current into the substrate, which returns it to the pad: the k - 1
  diodes after it carry only its base current, Vh_NDF = Vh_SCR + VD +
  (k-1)(VD - Vt ln(beta+1)), and k meets both sums while the bypass stays
  off (it does not: next item).
- **Not met: the ND path with VSS floating at 125 C.** det_rc_lo's bypass
  gate rests on VSS; with VSS floating the substrate rises about 0.54 V
  above the pad and at 125 C the W 200 um bypass conducts and shorts the
  string: NDF holds at 1.957 V at ff 125 C before layout (the row: > 1.98
  V) whatever k. Three attempts and what would meet the row are in
  `cells/det_rc/NOTES.md`; the unmet list carries the rows.
- **Detector.** An RC (res_xhigh_po, cap_mim_m3_1) and a g5v0d10v5 inverter
  inject trigger current on a fast edge and stay quiet on a 1 ms power-up.
- **String bypass** (91f90fe). Each detector also drives an nfet across its
  SCR's holding string, on only while it fires (see
  `cells/det_rc/det_rc.spice`): in a 20 mA pulse the string was in series
  with the SCR and the layout's resistance took the pad past the pulse row.
  The DC holding voltage still has the string in. Own row `hotplug_latch`
  (c3fa80c) proves the clamp lets go after a hot plug at 1.98 V, since the
  bypass lowers the holding voltage while it is on.
- **Striped PD pad diode** (30eb90e): two stripes instead of one square, whose
  n-well put a large resistance in series (see `analysis/design.tcl`).
- **Reduced extraction.** Post-layout benches run on the R+C extraction with
  every node no device or pin touches eliminated exactly at DC
  (`rc_eliminate` in `harness/lib.tcl`, the TICER method).
- **Capacitance to the substrate counted once.** Two double counts of the
  R+C extraction are removed, each by a stated rule with a test:
  (1) Magic's `extresist` adds every coupling capacitor of a net to its
  nodes' capacitance to ground and `ext2spice` writes that beside the
  coupling cards (Magic's `ResReadCapacitor`): per net the grounded cards
  are scaled to the net's substrate capacitance in the flat `.ext` of the
  same extraction (`rc_substrate`); (2) Magic writes n-well and deep n-well
  capacitance by area, also where the NPN, PNP and diode cards already
  model the junction: the extraction reads a run-time copy of the kit's
  tech without it (`nowell_tech`), and each n-well that no card models
  (pfet bodies, guard rings; `harness/klayout/wells.py`) enters as the
  kit's n-well junction card on the node Magic gives it
  (`harness/magic/getnode.tcl`, `well_cards`). Junctions then spread with
  the device corner, not the metal factor (`spec/rc.tcl`).
- **Power-up budget by device.** `make budget` / `budget-post` run the
  power-up bench with an ammeter on every device's supply and return side
  (`harness/budget.tcl`, a Kirchhoff check on the sum): each device's share
  of the 125 C peak and static current, before and after layout, in the
  report beside the hand analysis's own budget.
- **What the trigger buys in the zap.** `make trigbuy` / `trigbuy-post`
  run the 20 mA pulse bench with each path's trigger device at 0, 1/8,
  1/4, 1/2 and all of its width (`harness/trigbuy.tcl`; after layout the
  extracted fingers of the R+C netlist scaled or removed), at ss -40,
  ff -40 and ss 125 C, substrate min: the smallest fraction that still
  meets the pulse rows and the peak with the device removed, in the report
  beside the trig_margin row's bare-SCR figure.
- The BJT models are valid for 0.01–10 µA/µm² only. At ESD currents the
  two-transistor SCR is a qualitative model, and every report says so.
- **The SCR redrawn legal** (dnwell.4). The PNPs are the kit's vertical
  pnp_05v5 in the p-substrate (no deep n-well under their marker); their
  collector, the local substrate, lies under a SUBCUT marker and inside an
  n-well ring that cuts the surface p-well to VSS, so it stays the trigger
  node in LVS, and metal ties it to the npn_05v5 bases in their deep-n-well
  tubs. The candidates and why this one: `cells/scr_p/NOTES.md`.
- **The substrate in the netlists.** The trigger node's substrate resistance
  to VSS (R_sub), which no extractor sees, is worked out by hand
  (`analysis/substrate.tcl`) and extracted from each SCR's read-back by a
  finite-volume solve (`harness/substrate.tcl`, build/substrate.md) at the
  corners of `spec/substrate.tcl` (min: no depletion; typ: zero-bias
  depletion; open: the trigger region's necks pinched). Every bench that
  holds an SCR runs at those corners (results column `substrate`): before
  layout with the hand analysis's R_sub, after layout with the extraction's
  in the R+C netlists (build/pex_sub/). The three-terminal network is
  reduced onto the trigger tap (why: `spec/substrate.tcl`).
- **The PS SCR's n-well on VDD** (`cells/scr_pv`). In a PS zap with a
  chip's decoupling on the unpowered VDD (bench mode PSC100) the PD pad
  diode charged VDD with only its base current and the pad rode up on VDD
  for tens of ns (`analysis/handover.tcl`: tau = (beta+1) C r_on). clamp_pad's
  PS SCR is now scr_pv, scr_p with its n-well on VDD and no n-well shunt: its
  PNP is a second PD diode whose collector current triggers it, and its NPN
  then holds VDD down. With VDD powered the pair cannot latch. The attempts
  and the cost on every row: `cells/scr_pv/NOTES.md`.
- **The blocking diode (clamp_pad).** With R_sub the n-type SCR's cathode
  sits at VSS. scr_n's string is split after its first diode
  (`harness/kstring.tcl`), and det_rc_lo's bypass and trigger nfet return
  to that tap: at rest the first diode blocks the pad's 1.8 V, so neither
  nfet sits under 1.8 V at Vgs = 0 at 125 C, and the bypass is back at
  W 200 L 0.5. The blocking diode stays in the ND pulse's path (two
  stripes, as the PD pad diode). With the NPNs as 8 x `npn_05v5_W1p00L2p00`
  (half the deep-n-well tubs, the same emitter area) and the NS diode at
  16 um^2 this brought the 125 C power-up under its row before and after
  layout (`analysis/design.tcl`; the power-up budget by device in the
  report).
- **The SCR's BJTs are the foundry's own fixed layouts** (x.25). Magic's
  device generators place `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` (the
  rule's s8rf_pnp5x; the pnp marker is legal only there) and a 2 x 4 array
  of `sky130_fd_pr__rf_npn_05v5_W1p00L2p00`, each the device its model card
  describes; nothing of the kit is copied into the repo. The SCR has no
  trunks (they cost 7 um of width, paid twice in clamp_pad): metal2 spines
  in the NPN array, metal3 lines from the PNP and resistor column, all pins
  at its right edge (`harness/magic/scr_core.tcl`).
- **Every clamp variant on every row.** The tile carries k = 0..3. `make`
  runs each variant other than the design k (blocks `clamp_pad_k<k>`,
  `clamp_pwr_k<k>`) through every bench of its clamp at the CI set's points
  and substrate corners, before and after layout; the design k runs all
  nine points. Below the design k the rows that rest on the holding voltage
  staying above 1.98 V (`study_rows` in `spec/spec.tcl`: holding, glitch
  and hot-plug latching) are study results (status STUDY, the figure is
  what the tile shows); every other row applies to every variant. Magic's
  `extresist` ends in a segmentation fault on the read-backs with a string
  of no diode (a res_generic_m1 short under the MET1RES marker: k = 0, and
  clamp_pad's k = 1, whose string after the blocking diode is empty): they
  are R+C-extracted from a copy of the GDS without the marker, where the
  short is the metal1 it is drawn as (`rc_stripped` in `harness/signoff.tcl`).
  On clamp_pad_k0's copy the short puts the ports pad and cat_n on one
  net; `extresist` takes the second port for a net of its own with no
  location and crashed on it, so the extraction script ignores such an
  alias port and extracts the net once under the name the `.ext` gives it
  (`harness/magic/extract_gds.tcl`).
- **Interconnect corners paired with device corners** (`spec/rc.tcl`). After
  layout, ss runs on the extraction with the maximum R and C, ff with the
  minimum, tt nominal: every R and C card scaled by factors read from the
  kit's OpenRCX decks (`rc_factors` in `harness/lib.tcl`; the method, and
  why the 'min' deck's capacitances above nominal are left to 'max', in
  `spec/rc.tcl`); the substrate network's R_sub keeps its own corners.
- **Trigger margin** (row `trig_margin`, limit > 2 from the hand analysis's
  overdrive criterion). Per clamp path (VV: det_rc_hi into scr_p; PS:
  det_rc_hi into scr_pv; ND: det_rc_lo out of scr_n) and point, the
  detector's trigger current over the least current after which the bare
  SCR stays latched (a bisection, `benches/trigneed.sp`), at the substrate
  corner with the lowest R_sub. scr_pv, its n-well on an unpowered VDD,
  latches on its own anode ramp at 125 C: it needs no trigger there.
- **Detector cap beside its resistor, not over it.** The MIM sat over the
  res_xhigh_po array, which broke capm.10 (capm may not straddle poly, li1 or
  metal1); a resistor under the cap cannot leave it legally, so the cap now
  sits beside the array (`cells/det_rc/NOTES.md`).

The limits equal the client's: the hand analysis found margin on every row at
milestone 1, so no row was revised. Reasons per row are in `spec/spec.tcl`.

## Tables

<!-- BEGIN tables generated by harness/readme.tcl from spec/spec.tcl and reports/ (make readme); do not edit -->

### Specification (spec/spec.tcl)

| figure | client | ours | design target | blocks |
|---|---|---|---|---|
| hold_v125 | Holding voltage, 125 C: > 1.98 V | > 1.98 V | > 2.1 V | clamp_pad, clamp_pwr |
| pad_v_pulse | Pad voltage, 20 mA pulse with 10 ns rise: < 4.0 V | < 4 V | < 3.5 V | clamp_pad, clamp_pwr |
| settle | Settling under clamp: within 20 ns | < 20 ns | < 15 ns | clamp_pad, clamp_pwr |
| pwrup_i | Peak clamp current, 1 ms power-up: < 10 nA | < 10 nA | < 5 nA | clamp_pad, clamp_pwr |
| glitch_latch | Latching from a 0.5 V, 10 ns trigger glitch: none | = 0 latched | = 0 latched | clamp_pad, clamp_pwr |
| leak_27 | Pad leakage, 27 C: < 1 nA | < 1 nA | < 0.5 nA | clamp_pad, clamp_pwr |
| leak_125 | Pad leakage, 125 C: < 100 nA | < 100 nA | < 50 nA | clamp_pad, clamp_pwr |
| area | Area per clamp variant: < 0.02 mm^2 | < 0.02 mm^2 | < 0.015 mm^2 | clamp_pad, clamp_pwr |
| leak_198 | (none: extra row) leakage at 1.98 V supply, 125 C | < 100 nA | < 50 nA | clamp_pad, clamp_pwr |
| hotplug_latch | (none: extra row, added with the string bypass, c3fa80c) latching after a 10 ns hot plug of the supply at 1.98 V | = 0 latched | = 0 latched | clamp_pad, clamp_pwr |
| trig_margin | (none: extra row, from the hand analysis's overdrive criterion) trigger margin: the current the detector delivers over the current the SCR needs to latch | > 2 x | > 3 x | det_rc |
| inv_margin | (none: extra row) detector inverter threshold margin, Monte Carlo | > 0.3 V | > 0.5 V | det_rc |

### Key figures over tt/ss/ff x -40/27/125 C

From reports/results_full.tsv (sources 473807bf895d485e9f0032cb06693507a837c348) and reports/results_post_full.tsv (sources 473807bf895d485e9f0032cb06693507a837c348); typ is the row's figure at the typical point: corner tt, at 27 C, at substrate corner typ; a row measured at one temperature only is taken at its own (tt 125 C for hold_v125, leak_125 and leak_198), a row measured at one substrate corner only at its own (trig_margin: min); where several paths or supplies are measured at that point, the worst of them, as the row itself takes the worse path; a row with no tt point has none (area: the layout's; inv_margin: its Monte Carlo runs at tt_mm); min and max run over every corner, temperature and substrate corner; the margin is the post-layout worst case's, the pre-layout one where a row has no post-layout figure.

| figure | block | limit | pre min / typ / max | pre worst | post min / typ / max | post worst | margin | verdict |
|---|---|---|---|---|---|---|---|---|
| hold_v125 | clamp_pad | > 1.98 V | 1.957 V / 1.995 V / 2.607 V | 1.957 V (ff 125C NDF substrate typ) | 2.007 V / 2.188 V / 2.635 V |  (tt 125C NDF substrate open: no value second method failed: load line: stopped by its count of 10000 timepoints at t = 0.000107 s of 325u (see build/bench_post/hold_ll_clamp_pad_NDF.open_tt_125/ngspice.log)) | -22.93 mV | FAIL |
| hold_v125 | clamp_pwr | > 1.98 V | 2.298 V / 2.31 V / 2.349 V | 2.298 V (ss 125C VV substrate typ) | 2.33 V / 2.338 V / 2.381 V | 2.33 V (ss 125C VV substrate open) | 0.3503 V | PASS |
| pad_v_pulse | clamp_pad | < 4 V | 0.7583 V / 3.046 V / 3.067 V | 3.067 V (ss -40C ND substrate typ) | 0.6751 V / 3.734 V / 3.958 V | 3.958 V (ss -40C ND substrate open) | 41.8 mV | PASS |
| pad_v_pulse | clamp_pwr | < 4 V | 2.053 V / 2.126 V / 2.347 V | 2.347 V (ss -40C VV substrate min) | 2.285 V / 2.501 V / 2.738 V | 2.738 V (ss 125C VV substrate open) | 1.262 V | PASS |
| settle | clamp_pad | < 20 ns | 1.145 ns / 9.558 ns / 12.46 ns | 12.46 ns (tt 125C PSC100 substrate typ) | 1.07 ns / 10.3 ns / 13.3 ns | 13.3 ns (ss 125C PSC100 substrate min) | 6.7 ns | PASS |
| settle | clamp_pwr | < 20 ns | 7.026 ns / 7.199 ns / 7.665 ns | 7.665 ns (ff 125C VV substrate min) | 7.666 ns / 7.883 ns / 8.111 ns | 8.111 ns (ss 125C VV substrate min) | 11.89 ns | PASS |
| pwrup_i | clamp_pad | < 10 nA | 2.305 nA / 2.711 nA / 6.115 nA | 6.115 nA (ss 125C PADVDD 1.8V substrate min) | 3.57 nA / 4.494 nA / 9.16 nA | 9.16 nA (ss 125C PADVDD 1.8V substrate typ) | 0.84 nA | PASS |
| pwrup_i | clamp_pwr | < 10 nA | 1.072 nA / 1.291 nA / 1.81 nA | 1.81 nA (ss 125C VV 1.8V substrate min) | 1.472 nA / 1.76 nA / 2.734 nA | 2.734 nA (ss 125C VV 1.8V substrate typ) | 7.266 nA | PASS |
| glitch_latch | clamp_pad | = 0 latched | 0 latched / 0 latched / 0 latched | 0 latched (tt -40C Gp 1.8V substrate min) | 0 latched / 0 latched / 0 latched | 0 latched (tt -40C Gp 1.8V substrate min) | - | PASS |
| glitch_latch | clamp_pwr | = 0 latched | 0 latched / 0 latched / 0 latched | 0 latched (tt -40C Gp 1.8V substrate min) | 0 latched / 0 latched / 0 latched | 0 latched (tt -40C Gp 1.8V substrate min) | - | PASS |
| leak_27 | clamp_pad | < 1 nA | 2.908 pA / 7.499 pA / 16.68 pA | 16.68 pA (ff 27C DC 1.8V substrate typ) | 5.014 pA / 6.683 pA / 17.04 pA | 17.04 pA (ff 27C DC 1.8V substrate open) | 0.983 nA | PASS |
| leak_27 | clamp_pwr | < 1 nA | 92.84 fA / 105.8 fA / 370.9 fA | 370.9 fA (ff 27C DC 1.8V substrate min) | 160.5 fA / 484.9 fA / 617.5 fA | 617.5 fA (ss 27C DC 1.8V substrate min) | 0.9994 nA | PASS |
| leak_125 | clamp_pad | < 100 nA | 1.858 nA / 1.959 nA / 2.299 nA | 2.299 nA (ff 125C DC 1.8V substrate typ) | 2.001 nA / 2.138 nA / 2.372 nA | 2.372 nA (ff 125C DC 1.8V substrate min) | 97.63 nA | PASS |
| leak_125 | clamp_pwr | < 100 nA | 0.3632 nA / 0.4484 nA / 0.6677 nA | 0.6677 nA (ff 125C DC 1.8V substrate min) | 0.5869 nA / 0.673 nA / 0.8977 nA | 0.8977 nA (ff 125C DC 1.8V substrate min) | 99.1 nA | PASS |
| leak_198 | clamp_pad | < 100 nA | 1.864 nA / 1.97 nA / 2.435 nA | 2.435 nA (ff 125C DC 1.98V substrate typ) | 2.007 nA / 2.149 nA / 2.44 nA | 2.44 nA (ff 125C DC 1.98V substrate open) | 97.56 nA | PASS |
| leak_198 | clamp_pwr | < 100 nA | 0.3668 nA / 0.4581 nA / 0.6942 nA | 0.6942 nA (ff 125C DC 1.98V substrate min) | 0.5906 nA / 0.6827 nA / 0.9246 nA | 0.9246 nA (ff 125C DC 1.98V substrate min) | 99.08 nA | PASS |
| hotplug_latch | clamp_pad | = 0 latched | 0 latched / 0 latched / 0 latched | 0 latched (tt -40C HP 1.98V substrate min) | 0 latched / 0 latched / 0 latched | 0 latched (tt -40C HP 1.98V substrate min) | - | PASS |
| hotplug_latch | clamp_pwr | = 0 latched | 0 latched / 0 latched / 0 latched | 0 latched (tt -40C HV 1.98V substrate min) | 0 latched / 0 latched / 0 latched | 0 latched (tt -40C HV 1.98V substrate min) | - | PASS |
| trig_margin | det_rc | > 2 x | 0.9468 x / 1.628 x / 1073 x | 0.9468 x (ss -40C VV substrate min) | - | - | -1.053 x | FAIL |
| inv_margin | det_rc | > 0.3 V | 0.9573 V / - / 0.9573 V | 0.9573 V (tt_mm 27C MC 1.8V) | - | - | 0.6573 V | PASS |

### Clamp variants (k other than the design's)

From the same record, at the CI set's points and substrate corners. STUDY: a row resting on the holding voltage staying above 1.98 V on a variant below the design k; its figure is what the tile shows (spec/spec.tcl study_rows). A variant with no post-layout figure has no R+C extraction (the unmet list says why).

| block | figure | limit | pre worst | pre status | post worst | post status |
|---|---|---|---|---|---|---|
| clamp_pad_k0 | hold_v125 | > 1.98 V | 0.9552 V (ss 125C PS substrate open) | STUDY (6) |  (ss 125C NDF substrate open: no value second method failed: load line: stopped by its count of 10000 timepoints at t = 1.89e-5 s of 325u (see build/bench_post/hold_ll_clamp_pad_k0_NDF.open_ss_125/ngspice.log)) | FAIL (1/5) |
| clamp_pad_k0 | pad_v_pulse | < 4 V | 2.636 V (ff 27C ND substrate open) | PASS (30) | 2.802 V (ff -40C ND substrate open) | PASS (30) |
| clamp_pad_k0 | settle | < 20 ns | 8.143 ns (ss 125C PSC100 substrate open) | PASS (30) | 8.933 ns (ss 125C PSC100 substrate open) | PASS (30) |
| clamp_pad_k0 | pwrup_i | < 10 nA | 281 uA (ss -40C PADVDD 1.8V substrate min) | FAIL (6/6) | 321.5 uA (ff -40C PADVDD 1.8V substrate min) | FAIL (6/6) |
| clamp_pad_k0 | glitch_latch | = 0 latched | 0 latched (tt 27C Gp 1.8V substrate open) | STUDY (24) | 0 latched (tt 27C Gp 1.8V substrate open) | STUDY (24) |
| clamp_pad_k0 | leak_27 | < 1 nA | 186.6 uA (tt 27C DC 1.8V substrate min) | FAIL (2/4) | 219.6 uA (ff 27C DC 1.8V substrate min) | FAIL (2/4) |
| clamp_pad_k0 | leak_125 | < 100 nA |  (ss 125C DC substrate min: no value ipad_lo: 9.081e-10 A after the ramp and hold, 0.001654 A at the DC operating point) | FAIL (4/4) |  (ss 125C DC substrate min: no value ipad_lo: 8.966e-10 A after the ramp and hold, 2.395e-06 A at the DC operating point) | FAIL (4/4) |
| clamp_pad_k0 | leak_198 | < 100 nA |  (ss 125C DC substrate min: no value ipad_lo: 9.374e-10 A after the ramp and hold, 0.001891 A at the DC operating point) | FAIL (4/4) |  (ss 125C DC substrate min: no value ipad_lo: 9.259e-10 A after the ramp and hold, -2.756e-06 A at the DC operating point) | FAIL (4/4) |
| clamp_pad_k0 | hotplug_latch | = 0 latched | 1 latched (tt 27C HN 1.98V substrate open) | STUDY (12) | 1 latched (ff 125C HN 1.98V substrate open) | STUDY (12) |
| clamp_pad_k1 | hold_v125 | > 1.98 V | 1.594 V (ss 125C PS substrate open) | STUDY (6) | 1.621 V (ss 125C PS substrate open) | FAIL (1/5) |
| clamp_pad_k1 | pad_v_pulse | < 4 V | 2.962 V (ss -40C ND substrate open) | PASS (30) | 3.691 V (ss -40C ND substrate open) | PASS (30) |
| clamp_pad_k1 | settle | < 20 ns | 12.43 ns (ss 125C PSC100 substrate open) | PASS (30) | 13.17 ns (ss 125C PSC100 substrate open) | PASS (30) |
| clamp_pad_k1 | pwrup_i | < 10 nA | 6.108 nA (ss 125C PADVDD 1.8V substrate min) | PASS (6) | 8.78 nA (ss 125C PADVDD 1.8V substrate min) | PASS (6) |
| clamp_pad_k1 | glitch_latch | = 0 latched | 0 latched (tt 27C Gp 1.8V substrate open) | STUDY (24) | 0 latched (tt 27C Gp 1.8V substrate open) | STUDY (24) |
| clamp_pad_k1 | leak_27 | < 1 nA | 16.97 pA (ff 27C DC 1.8V substrate open) | PASS (4) | 17.28 pA (ff 27C DC 1.8V substrate open) | PASS (4) |
| clamp_pad_k1 | leak_125 | < 100 nA | 2.387 nA (ff 125C DC 1.8V substrate open) | PASS (4) | 2.391 nA (ff 125C DC 1.8V substrate open) | PASS (4) |
| clamp_pad_k1 | leak_198 | < 100 nA |  (ss 125C DC substrate min: no value ipad_lo: 6.769e-10 A after the ramp and hold, 0.0001673 A at the DC operating point) | FAIL (4/4) |  (ss 125C DC substrate min: no value ipad_lo: 6.751e-10 A after the ramp and hold, 0.0003104 A at the DC operating point) | FAIL (4/4) |
| clamp_pad_k1 | hotplug_latch | = 0 latched | 1 latched (ss 125C HN 1.98V substrate open) | STUDY (12) | 1 latched (ss 125C HN 1.98V substrate open) | STUDY (12) |
| clamp_pad_k3 | hold_v125 | > 1.98 V | 1.955 V (ff 125C NDF substrate open) | FAIL (1/6) | 2.596 V (ss 125C PS substrate open) | PASS (5) |
| clamp_pad_k3 | pad_v_pulse | < 4 V | 3.067 V (ss -40C ND substrate open) | PASS (30) | 3.958 V (ss -40C ND substrate open) | PASS (30) |
| clamp_pad_k3 | settle | < 20 ns | 12.44 ns (ff 125C PSC100 substrate open) | PASS (30) | 13.3 ns (ss 125C PSC100 substrate open) | PASS (30) |
| clamp_pad_k3 | pwrup_i | < 10 nA | 6.164 nA (ss 125C PADVDD 1.8V substrate min) | PASS (6) | 9.214 nA (ss 125C PADVDD 1.8V substrate min) | PASS (6) |
| clamp_pad_k3 | glitch_latch | = 0 latched | 0 latched (tt 27C Gp 1.8V substrate open) | PASS (24) | 0 latched (tt 27C Gp 1.8V substrate open) | PASS (24) |
| clamp_pad_k3 | leak_27 | < 1 nA | 16.68 pA (ff 27C DC 1.8V substrate open) | PASS (4) | 17.04 pA (ff 27C DC 1.8V substrate open) | PASS (4) |
| clamp_pad_k3 | leak_125 | < 100 nA | 2.519 nA (ff 125C DC 1.8V substrate min) | PASS (4) | 2.673 nA (ff 125C DC 1.8V substrate min) | PASS (4) |
| clamp_pad_k3 | leak_198 | < 100 nA | 2.57 nA (ff 125C DC 1.98V substrate min) | PASS (4) | 2.725 nA (ff 125C DC 1.98V substrate min) | PASS (4) |
| clamp_pad_k3 | hotplug_latch | = 0 latched | 0 latched (tt 27C HP 1.98V substrate open) | PASS (12) | 0 latched (tt 27C HP 1.98V substrate open) | PASS (12) |
| clamp_pwr_k0 | hold_v125 | > 1.98 V | 0.9968 V (ss 125C VV substrate open) | STUDY (2) | 1.032 V (ff 125C VV substrate open) | STUDY (2) |
| clamp_pwr_k0 | pad_v_pulse | < 4 V | 2.205 V (ss -40C VV substrate open) | PASS (6) | 2.325 V (ss -40C VV substrate open) | PASS (6) |
| clamp_pwr_k0 | settle | < 20 ns | 6.707 ns (ff 125C VV substrate open) | PASS (6) | 7.963 ns (ss -40C VV substrate open) | PASS (6) |
| clamp_pwr_k0 | pwrup_i | < 10 nA | 1.81 nA (ss 125C VV 1.8V substrate min) | PASS (6) | 3.316 nA (ss 125C VV 1.8V substrate min) | PASS (6) |
| clamp_pwr_k0 | glitch_latch | = 0 latched | 0 latched (tt 27C Gp 1.8V substrate open) | STUDY (12) | 0 latched (tt 27C Gp 1.8V substrate open) | STUDY (12) |
| clamp_pwr_k0 | leak_27 | < 1 nA | 322.7 fA (ff 27C DC 1.8V substrate open) | PASS (4) | 491.8 fA (ff 27C DC 1.8V substrate open) | PASS (4) |
| clamp_pwr_k0 | leak_125 | < 100 nA | 0.6677 nA (ff 125C DC 1.8V substrate open) | PASS (4) | 0.8976 nA (ff 125C DC 1.8V substrate open) | PASS (4) |
| clamp_pwr_k0 | leak_198 | < 100 nA | 0.6941 nA (ff 125C DC 1.98V substrate min) | PASS (4) | 0.9245 nA (ff 125C DC 1.98V substrate open) | PASS (4) |
| clamp_pwr_k0 | hotplug_latch | = 0 latched | 1 latched (tt 27C HV 1.98V substrate open) | STUDY (6) | 1 latched (tt 27C HV 1.98V substrate open) | STUDY (6) |
| clamp_pwr_k1 | hold_v125 | > 1.98 V | 1.708 V (ss 125C VV substrate open) | STUDY (2) | 1.741 V (ss 125C VV substrate open) | STUDY (2) |
| clamp_pwr_k1 | pad_v_pulse | < 4 V | 2.286 V (ss 125C VV substrate open) | PASS (6) | 2.738 V (ss 125C VV substrate open) | PASS (6) |
| clamp_pwr_k1 | settle | < 20 ns | 7.568 ns (ss 125C VV substrate open) | PASS (6) | 8.1 ns (ss 125C VV substrate open) | PASS (6) |
| clamp_pwr_k1 | pwrup_i | < 10 nA | 1.81 nA (ss 125C VV 1.8V substrate min) | PASS (6) | 2.73 nA (ss 125C VV 1.8V substrate min) | PASS (6) |
| clamp_pwr_k1 | glitch_latch | = 0 latched | 0 latched (tt 27C Gp 1.8V substrate open) | STUDY (12) | 0 latched (tt 27C Gp 1.8V substrate open) | STUDY (12) |
| clamp_pwr_k1 | leak_27 | < 1 nA | 370.7 fA (ff 27C DC 1.8V substrate min) | PASS (4) | 503.5 fA (ff 27C DC 1.8V substrate min) | PASS (4) |
| clamp_pwr_k1 | leak_125 | < 100 nA | 0.6677 nA (ff 125C DC 1.8V substrate min) | PASS (4) | 0.8977 nA (ff 125C DC 1.8V substrate min) | PASS (4) |
| clamp_pwr_k1 | leak_198 | < 100 nA | 0.6942 nA (ff 125C DC 1.98V substrate min) | PASS (4) | 0.9246 nA (ff 125C DC 1.98V substrate min) | PASS (4) |
| clamp_pwr_k1 | hotplug_latch | = 0 latched | 1 latched (tt 27C HV 1.98V substrate open) | STUDY (6) | 1 latched (ss 125C HV 1.98V substrate open) | STUDY (6) |
| clamp_pwr_k3 | hold_v125 | > 1.98 V | 2.766 V (ss 125C VV substrate open) | PASS (2) | 2.797 V (ss 125C VV substrate open) | PASS (2) |
| clamp_pwr_k3 | pad_v_pulse | < 4 V | 2.289 V (ss 125C VV substrate open) | PASS (6) | 2.738 V (ss 125C VV substrate open) | PASS (6) |
| clamp_pwr_k3 | settle | < 20 ns | 7.595 ns (ss 125C VV substrate open) | PASS (6) | 8.096 ns (ss -40C VV substrate open) | PASS (6) |
| clamp_pwr_k3 | pwrup_i | < 10 nA | 1.81 nA (ss 125C VV 1.8V substrate min) | PASS (6) | 2.738 nA (ss 125C VV 1.8V substrate min) | PASS (6) |
| clamp_pwr_k3 | glitch_latch | = 0 latched | 0 latched (tt 27C Gp 1.8V substrate open) | PASS (12) | 0 latched (tt 27C Gp 1.8V substrate open) | PASS (12) |
| clamp_pwr_k3 | leak_27 | < 1 nA | 370.9 fA (ff 27C DC 1.8V substrate min) | PASS (4) | 504.5 fA (ff 27C DC 1.8V substrate min) | PASS (4) |
| clamp_pwr_k3 | leak_125 | < 100 nA | 0.6677 nA (ff 125C DC 1.8V substrate min) | PASS (4) | 0.8977 nA (ff 125C DC 1.8V substrate min) | PASS (4) |
| clamp_pwr_k3 | leak_198 | < 100 nA | 0.6942 nA (ff 125C DC 1.98V substrate min) | PASS (4) | 0.9246 nA (ff 125C DC 1.98V substrate min) | PASS (4) |
| clamp_pwr_k3 | hotplug_latch | = 0 latched | 0 latched (tt 27C HV 1.98V substrate open) | PASS (6) | 0 latched (tt 27C HV 1.98V substrate open) | PASS (6) |

Area of clamp_pad per variant (layout bounding box, limit < 0.02 mm^2): k0 0.01795 mm^2, k1 0.01829 mm^2, k2 0.01902 mm^2, k3 0.01976 mm^2; margin 0.0002421 mm^2; PASS.

Area of clamp_pwr per variant (layout bounding box, limit < 0.02 mm^2): k0 0.006968 mm^2, k1 0.007124 mm^2, k2 0.007464 mm^2, k3 0.007805 mm^2; margin 0.0122 mm^2; PASS.

### Stage status per block

From reports/signoff.tsv (sources 473807bf895d485e9f0032cb06693507a837c348) and the results above.

| block | spec pre | spec post | Magic DRC | sky130A_mr | sky130A.lydrc | own rule checks | LVS | guard ring | extraction | area um^2 |
|---|---|---|---|---|---|---|---|---|---|---|
| clamp_pad | FAIL 3/513 | FAIL 44/552 | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 564 pass | 19021.5 |
| clamp_pad_k0 | FAIL 16/78 | FAIL 18/80 | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 561 pass | 17949.9 |
| clamp_pad_k1 | FAIL 4/78 | FAIL 6/80 | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 562 pass | 18285.1 |
| clamp_pad_k3 | FAIL 1/120 | PASS 119 | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 576 pass | 19757.9 |
| clamp_pwr | PASS 198 | PASS 198 | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 379 pass | 7464.2 |
| clamp_pwr_k0 | PASS 30 | PASS 30 | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 374 pass | 6968.5 |
| clamp_pwr_k1 | PASS 30 | PASS 30 | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 374 pass | 7123.6 |
| clamp_pwr_k3 | PASS 50 | PASS 50 | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 383 pass | 7804.9 |
| det_rc_hi | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | - | 322 pass | 3022.6 |
| det_rc_lo | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | - | 337 pass | 3523.7 |
| dstring_k0 | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | - | 3 pass | 64.2 |
| dstring_k1 | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | - | 6 pass | 168.5 |
| dstring_k2 | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | - | 8 pass | 267.8 |
| dstring_k3 | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | - | 10 pass | 367.1 |
| scr_n | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 16 pass | 2238.8 |
| scr_p | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 15 pass | 1697.0 |
| scr_pv | - | - | 0 pass | 0 pass | 0 pass | 0 pass (24 rules) | match pass | closed pass | 15 pass | 1697.0 |

### CI time

From reports/ci_time.tsv (make test on sources 987cae2d5a25b3200e189c28800b1cb2e18d5cf2, 2 CPU(s), NJOBS=2). CI is given 60 minutes.

| step | minutes | ngspice processes | runs | process-min | model-load min |
|---|---|---|---|---|---|
| set-up and hand analysis (make prereq hand) | 1.22 | 14 | 24 | 2.31 | 2.07 |
| 10_spec.test | 0.00 | 0 | 0 | 0.00 | 0.00 |
| 20_hand.test | 0.00 | 0 | 0 | 0.00 | 0.00 |
| 30_bench.test | 23.99 | 121 | 293 | 40.44 | 35.65 |
| 32_holdtrace.test | 0.00 | 0 | 0 | 0.00 | 0.00 |
| 33_group.test | 1.54 | 14 | 20 | 2.41 | 2.29 |
| 35_xcheck.test | 0.20 | 2 | 2 | 0.27 | 0.25 |
| 40_layout.test | 14.11 | 0 | 0 | 0.00 | 0.00 |
| 41_extract.test | 2.66 | 3 | 13 | 5.69 | 0.99 |
| 42_lvs.test | 2.39 | 4 | 12 | 6.09 | 1.20 |
| 43_wells.test | 0.84 | 2 | 11 | 1.34 | 0.50 |
| 44_substrate.test | 4.46 | 6 | 16 | 8.86 | 2.47 |
| 45_post.test | 10.43 | 52 | 132 | 21.45 | 8.79 |
| 50_report.test | 0.02 | 0 | 0 | 0.00 | 0.00 |
| 55_unmet.test | 0.68 | 0 | 0 | 0.00 | 0.00 |
| 57_budget.test | 0.17 | 5 | 5 | 0.13 | 0.12 |
| 58_trigbuy.test | 0.03 | 0 | 0 | 0.00 | 0.00 |
| 60_rules.test | 5.84 | 0 | 0 | 0.00 | 0.00 |
| report and unmet list | 0.03 | 0 | 0 | 0.00 | 0.00 |
| **total** | **68.62** of 60 | 223 | 528 | 88.98 | 54.34 |

<!-- END tables generated by harness/readme.tcl -->
