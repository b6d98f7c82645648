# scr_p / scr_n layout notes

## The SCR structure: analysis and choice

### What the kit's two BJTs are
* **pnp_05v5** (`W3p40L3p40`, `W0p68L0p68`): a *vertical* PNP. p+ emitter in
  an n-well, the n-well is the base, the **p-substrate is the collector**.
  Magic extracts it from the `pnp` layer (GDS pnp:dg, 82/44, over the n-well)
  with the collector on whatever p-well / substrate region surrounds the
  island. Rule dnwell.4 ("Dnwell can not overlap pnp:dg") forbids it inside
  deep n-well: there the substrate below is cut off and the device is no
  longer the one the model describes.
* **npn_05v5** (`W1p00L1p00`, `W1p00L2p00`): a *vertical* NPN in deep n-well.
  n+ emitter, an isolated p-well (Magic `pbase`, GDS npn marker) as base,
  the n-well / deep n-well as collector, substrate pin to the p-substrate.
  Its base is a node of its own by construction.
* Neither model has a lateral device, avalanche breakdown or a substrate
  resistance, and both are valid only up to 10 uA/um^2.
* **Both are qualified as fixed layouts.** The periphery rules allow the pnp
  marker only in the foundry's own PNP cells (x.25: s8rf_pnp, s8rf_pnp5x,
  ...), and caption the NPN "Allowed NPN layout: npnpar1x1". In the open kit
  these cells are `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` (s8rf_pnp5x: the
  3.40 um emitter, the model card's `dk*pp5x` parameters) and
  `sky130_fd_pr__rf_npn_05v5_W1p00L1p00`; Magic's device generators for
  pnp_05v5 and npn_05v5 place exactly these cells (`magic::gencell
  sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 ... ny 2`), and Magic's GDS
  writer copies their shapes from the kit's GDS. What each model card
  describes is that cell: its collector ring, its tub, its contacts.

A thyristor needs the PNP's collector to be the NPN's base and the NPN's
collector to be the PNP's base. With these two devices, the PNP's collector
is always the p-substrate.

### Cross-sections of the candidates
```
(1) the STSCR paper's P_STSCR as drawn in bulk (section II-A, Fig. 2(a))
        an          ptrig      cat        vss
        p+   n+     p+         n+         p+ (guard ring)
      [ n-well ]  ~~~~~~~~~ p-substrate ~~~~~~~~~~~~~~~~~~~
    PNP: p+ / n-well / p-sub (vertical + lateral)  -> collector = p-sub
    NPN: n-well / p-sub / n+ (LATERAL)              -> base = p-sub
    trigger: p+ in the p-sub next to the n+ cathode; R_sub to the ring

(2) one deep-n-well tub, lateral SCR inside
        an      nw      ptrig     cat
        p+      n+      p+        n+
      [ n-well ][== isolated p-well ==]
      [============ deep n-well ================]   p-substrate
    PNP: p+ / n-well / isolated p-well (LATERAL)
    NPN: n+ / isolated p-well / deep n-well (vertical npn_05v5)

(3) the earlier cell: two tubs joined by metal, pnp marker in deep n-well
    tub B: p+ / n-well island / isolated p-well (lateral) under pnp:dg
    tub A: npn_05v5 as in (2); metal closes the loop

(4) chosen: vertical pnp_05v5 in the substrate + npn_05v5 tubs, metal loop,
    both as the kit's fixed cells
  PNP cell (rf_pnp_05v5_W3p40L3p40, 6.70 um, x2 stacked at 6.44 um)   NPN cell (rf_npn_05v5_W1p00L1p00, 8.62 um, 4 x 4 at 7.03 um)
        an        nw      ptrig            |  cat      ptrig      nw
        p+ emit.  n+ ring p+ ring (cell)   |  n+ emit. p+ ring    n+ ring
  [nw ring] [ n-well ] .. SUBCUT .. [nw ring] | [== p-base ==][ n-well ring ]
                                           |  [======= deep n-well =======]
      ~~~~~ p-substrate (local) ~~~ R_sub (under the ring) ~~~ p+ ring (vss)
    PNP: p+ / n-well / p-sub = the kit's pnp_05v5 as modelled, in its own
    cell; its collector current is taken by the cell's p+ ring (under SUBCUT:
    the net ptrig) -> metal -> the npn_05v5 p-bases; npn collectors (their
    n-well rings, one metal1 mesh) -> metal -> the PNP n-well (nw)
```

### What each tool can see

| | (1) P_STSCR in bulk | (2) one-tub lateral | (3) earlier two tubs | (4) chosen |
|---|---|---|---|---|
| legal on every documented rule | yes | yes only without pnp:dg | **no**: dnwell.4 | yes (dnwell.4 = 0 on all three decks and the own check; x.25 = 0 since the BJTs are the kit's fixed cells) |
| PNP a kit device whose model describes it | yes (pnp_05v5) | no: lateral PNP, no model; with pnp:dg illegal | no: lateral device, marked as the vertical one | yes (pnp_05v5, substrate collector) |
| NPN a kit device whose model describes it | no: lateral n-well/p-sub/n+, no model, Magic extracts no device (its npn rule needs deep n-well) | yes (npn_05v5) | yes | yes (npn_05v5) |
| trigger node its own net in LVS | no: the p+ trigger is a substrate tap, extracted as vss | yes (isolated p-well) | yes | yes: the local substrate under a SUBCUT marker (GDS 81/53, Magic `isosub`) is a net of its own |
| real SCR path in silicon | yes (the paper's) | yes | yes (lateral PNP + metal) | yes: PNP collector current enters the local substrate, the grid takes it to the NPN bases |
| what the netlist cannot describe | the lateral NPN, R_sub | the lateral PNP | the lateral PNP (modelled as vertical) | R_sub (local substrate to vss, under the n-well ring) |

Candidates (1) and (2) fail on the models: each has one half of the
thyristor that no kit device describes, so an LVS-clean netlist of kit
devices would have no SCR in it. (3) is illegal. (4) is legal, both halves
are the kit's devices as their models describe them, and both trigger nodes
are nets of their own. A search of public SKY130 code for an SCR built from
the kit's BJTs found none to compare with.

### Attempts (what was drawn, what DRC, LVS and the benches said)
1. **(4), PNP islands in the p-substrate, p+ grid and islands under
   SUBCUT, VSS guard ring 1.5 um outside:** Magic, sky130A_mr.drc and
   sky130A.lydrc (FEOL on) 0 items, own dnwell.4 0; LVS unique match with
   ptrig its own net. But the R+C extraction joined ptrig to vss through
   the p-well sheet (Magic's 4.4 kohm/sq, across the SUBCUT edge to the
   guard ring and the resistors' rings): 18 ohm from ptrig to vss in
   clamp_pad, 26 ohm from scr_n's pw. After layout no clamp latched at
   20 mA (tt 27 C and ss 125 C: the 20 mA pulse at 7.8-9.6 V, every holding
   trace 'did not latch'), and clamp_pad's reduced R+C netlist grew from
   2622 to 15024 resistors (the local substrate mesh). In silicon that
   surface path is there too: this is the R_sub of the STSCR paper, made
   far too small by a guard ring 2 um away.
2. **(4) with an n-well ring around the PNP region** (1.4 um, n+ tap, tied
   to the PNP base net, inside the VSS guard ring; SUBCUT over all it
   encloses): it cuts the surface p-well between the trigger node and every
   VSS tap, as the STSCR paper's n-well under the cathode raises R_sub
   (section II-A). DRC 0 on all decks and own checks, LVS unique match,
   guard rings closed; the R+C extraction no longer joins ptrig and vss
   (2622 resistors as before). Built with painted BJTs (attempts 5-8 replace
   them by the kit's fixed cells).
3. **(4) without the SUBCUT marker** (planted fault `subcut_removed`): the
   p+ grid is then a substrate tap; LVS fails, the PNP collector and the
   NPN bases fall onto vss and the ptrig pin is lost (tests/40_layout.test).
   This is (1)'s trigger problem: without the marker no extraction keeps a
   substrate trigger node apart from vss.
4. **(3)**, the earlier cell: dnwell.4 on sky130A.lydrc and the own check
   (1 item per SCR), and the extraction's pnp_05v5 with its collector on
   the isolated p-well described a device that is not the one drawn.

5. **(4) with the PNP as the kit's fixed cell, the NPN still painted** (a
   scratch copy, before this drawing): every deck and own check 0 but x.25
   (the old own check matched the rule's cell names only); LVS unique; the
   PNP's collector, the cell's p+ ring under SUBCUT, extracted on ptrig.
   The NPN stayed a painted p-base array, which the model card does not
   describe (its collector resistance and tub capacitance are the fixed
   cell's).
6. **(4) with both BJTs as the kit's fixed cells, the earlier floor plan**
   (four 1.2 um metal1 trunks between the PNP/resistor column and a 4 x 4
   NPN array, pins at the left): DRC 0 on all decks and own checks, LVS
   unique in every cell, but scr_p grew from 43.06 to 59.57 um wide and
   clamp_pad to 20104.6 / 20842.7 um^2 at k = 2 / 3, over the 0.02 mm^2
   limit (the NPN cell is 7.03 um on its pitch, against 4.4 um for the
   painted p-base squares). Moving the PD pad diode to the other row gave
   20057 / 20795 um^2.
7. **No trunks** (the NPN array's metal2 emitter and base buses joined by
   metal2 spines over its first and last columns; metal3 lines from the
   PNP and resistor column to them; the PNP cells stacked vertically so
   the column is as wide as the two resistors): scr_p 50.55 um wide,
   clamp_pad k3 20037 um^2, still over.
8. **All pins at the SCR's right edge** (the clamp needs its columns on one
   side only), the resistors' guard rings 0.4 um apart, scr_n's n+ ring
   0.5 um from its p+ ring on the left (17 um from the NPN tubs there):
   scr_p 49.95 x 33.97 um, scr_n 55.00 x 40.71 um, clamp_pad 18019.7 /
   18355.6 / 19093.6 / 19831.7 um^2 at k = 0..3 (limit 20000), clamp_pwr
   7171.3 / 7330.9 / 7681.4 / 8032.0 um^2. **Built.** DRC 0 on the three
   decks and every own check in all 18 cells, LVS unique with properties
   at every level.

### x.25: the pnp marker only in the kit's PNP cell (met)
The periphery rules allow the pnp marker (pnp.dg) only inside the kit's own
PNP cells (x.25: s8rf_pnp, s8rf_pnp5x, s8tesd_iref_pnp, stk14ecx_*). The
marker now sits only in `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40`, placed by
Magic's generator; the own check x.25 (harness/klayout/own_rules.py) takes
a marker as legal only in a cell of the open kit's name for a listed cell
whose shapes on every layer equal the kit cell's (an XOR against the kit's
GDS read at run time from `$PDK_ROOT`), and finds 0 items in every cell.
When it painted its own PNP islands, every SCR cell failed it (1 item per
SCR, declared until this drawing).

### R_sub: the substrate under the trigger region, in every netlist
The silicon under SUBCUT is not cut. Under the n-well ring the lightly
doped p-substrate still joins the trigger node (ptrig; in scr_n, pw) to
the VSS guard ring: a resistance R_sub in parallel with the drawn shunt
r_pw. Magic's extraction knows only the surface p-well sheet, which the
ring cuts, so no extractor sees it; it is worked out by hand
(analysis/substrate.tcl) and by a finite-volume solve of the read-back
(harness/substrate.tcl), at the corners of spec/substrate.tcl, and it now
sits in every netlist the benches run: R_sub from each PNP's collector
terminal (the tap) to vss, before layout the hand analysis's, after layout
the extraction's (build/pex_sub/<clamp>_<corner>.spice, written in the
canonical form of the R+C netlists).

**Why the network is reduced onto the tap.** The solve has three
terminals: the tap, the PNP collector region under the n-well islands (c)
and the VSS taps. The netlists have no node for c: the kit's pnp_05v5 card
puts the collector on the fixed cell's own p+ ring (rc = 100 ohm, fitted on
this very cell). So c is eliminated: R_sub = R_tv || (R_ct + R_cv). What
that leaves out: in the low-level network the collector current would
have to reach the tap through R_ct (5.6 kohm at 'min', 27 C), and a
kilohm path cannot carry the NPN's ~1 mA of base current. At 1 mA through
the ~25 um^2 under an island the hole density needed even at saturation
velocity is J / (q v_sat) = 4000 A/cm^2 / (1.6e-19 C x 1e7 cm/s) = 2.5e15
cm^-3, three times the 8e14 doping: the region is in high injection, which
an ohmic network does not describe and the card's fitted rc does. A
bias-aware model of the necks (a p-channel JFET whose gate is the n-well)
would describe both ends; it is not built.

**First extraction of the fixed-cell drawing** (`make substrate`:
harness/substrate.tcl, a finite-volume solve of the silicon under the
read-back at h = 0.25 um, build/substrate.md; not yet in any netlist).
Three terminals: the trigger tap (the fixed cells' p+ rings under SUBCUT),
the PNP collector region (the bottom of the depletion under the two n-well
islands) and the VSS taps; ohm at 27 C (x0.57 at -40 C, x1.86 at 125 C):

| corner (spec/substrate.tcl) | scr_p trig-vss | c-trig | c-vss | scr_n trig-vss | c-trig | c-vss |
|---|---|---|---|---|---|---|
| min: 8e14, no depletion | 8818 | 5632 | 12970 | 9035 | 5592 | 13390 |
| typ: 8e14, zero-bias depletion (1.07 um) | 535400 | 392600 | 8712 | 615200 | 359000 | 10070 |
| open: 5.5e14, 1.8 V (2.42 um) | open | open | 14670 | open | open | 34910 |

- **Without depletion** the network is of the size the painted cell's
  scratch mesh gave (7.7 / 4.3 / 10.9 kohm there).
- **With the zero-bias depletion the trigger tap is cut from the bulk.** The
  p-substrate between the two stacked n-well islands is 1.27 um wide (the
  kit's 6.44 um array pitch) and between the islands and the n-well ring
  1.74 um: both narrower than twice the 1.07 um depletion, so below the
  p-well (0.75 um) the necks close and the trigger tap reaches the bulk,
  and the PNP's collector region, only through 0.4-0.6 Mohm. At 1.8 V they
  are shut. In that low-level view the vertical PNP's collector current
  goes to VSS (8.7 kohm), not to the NPN bases: the loop would not close
  until the collector region is flooded (at milliamps it is
  conductivity-modulated, which an ohmic network cannot show).
- What it would take to keep the tap on the bulk at every bias: necks wider
  than twice the depletion at the worst bias (about 5 um at 1.8 V and
  5.5e14), i.e. the PNP cells placed apart (the generator's deltay) and the
  n-well ring moved out; the clamp rows' area budget (clamp_pad k = 3 at
  19892 of 20000 um^2) has about 1 um of width left. Not drawn: the rows
  are held over the whole range instead (the benches run at every corner).
- Discretisation: the 'min' trig-vss of scr_p is 10310 ohm at h 0.5 um and
  8818 ohm at h 0.25 um (make substrate; tests/44_substrate.test solves
  both): 17 % between the two grids, far inside the corners' spread. The
  solver itself meets rho L / A to 0.0 % and rho/4a on a disk to -2.1 /
  -0.5 % at h 0.4 / 0.2 um (tests/44). The hand analysis
  (analysis/substrate.tcl) gives 7588 ohm by a closed form and the same
  pinch verdicts.
- **In the netlists** (make substrate, build/pex_sub/): R_sub, the network
  reduced onto the tap, at 27 C is 5982 ohm for scr_p and 6121 ohm for
  scr_n at 'min' (3432 / 3512 at -40 C, 11140 / 11400 at 125 C), 229 /
  231 kohm at 'typ', open at 'open'; before layout the hand analysis's
  7596 ohm at 'min' (4358 at -40 C, 14144 at 125 C) and open at 'typ' and
  'open' (its necks pinch).

### Metal and vias: what the SCR can carry
- **PNP cells:** each emitter is a via1 field over its whole 3.05 um metal1
  (9 x 9 cuts) with a via2 field to the metal3 strap that joins the two
  emitters; the fixed cell contacts its base and collector rings in li only
  (0.36 and 0.50 um wide), so a metal1 strap with mcon rows (0.29 um) goes
  over each (`gen_ring_strap`), and three via1 take each to its metal2
  strip.
- **NPN array:** per row a 0.8 um metal2 emitter bus (2 x 2 via1 on each
  1.01 um emitter) and a 0.5 um base bus (three via1 on each base ring's
  metal1); the emitter buses meet a 0.8 um metal2 spine over the last
  column, the base buses a 0.5 um spine over the first; the collector rings
  of the 16 cells overlap into one metal1 mesh of 0.29 um lines, which
  metal1 plates widen between the p-bases (2.4 um, 0.66 um from the base
  rings). With the bare mesh, clamp_pad's reduced R+C netlist held 5130
  resistors (2600 of them on the two SCRs' collector meshes, whose nodes
  the elimination's degree bound keeps) and the short post-layout set took
  30.6 process-minutes; with the plates, 2562 resistors (the painted SCR:
  2622).
- **Lines:** 1.0 um metal3 from the PNP and resistor column to the spines
  and the first column's collector ring, each with its own height.
- At the kit's DC electromigration limits (FIELD_NOTES: met1/met2 2.8
  mA/um, via1 0.29 mA per cut, Tj 90 C) a 0.8 um bus carries 2.2 mA and a
  2 x 2 via field 1.2 mA: the cell is drawn for the 20 mA pulse rows, not
  for ESD. The kit gives no 100 ns (ESD) current limits. The SCR grows by
  count (m_pnp, m_npn), so a 2 kV HBM path is sized by the bond-pad issue.

## Rings

* scr_p, scr_n: closed psubdiff ring 0.5 um (licon/li/mcon/metal1), 1.5 um
  outside the NPN array, the PNP region and the resistors, tied to vss.
* scr_n also: an n-well ring 1.3 um wide with a 0.5 um n+ tap, 2.2 um outside
  the p+ ring where the NPN tubs are near (right, top, bottom: its n-well
  4.6 um from their deep n-wells, rule 4.5) and 0.5 um on the left, tied to
  the anode `an` by a metal2 bridge.
* Own check in `harness/signoff.tcl` (guardring / nring,
  `harness/klayout/ring_check.py`): on Magic's layers of the flattened
  read-back, exact to the 5 nm grid, every part of a deep n-well, of a PNP
  n-well island and of the local substrate under SUBCUT that the ring does
  not cover must lie in a hole of the ring; each is judged on its own and
  named by the SCR instance that holds it.  The
  planted faults `ring_side` (right side missing) and `ring_gap` (a 5 nm
  slit) fail it.

## Planted faults (patches of scratch copies, `tests/cases/faults/`)

Each fault is a unified diff that `tests/40_layout.test` applies to its own
scratch copy of the tree (`patch -p1`, no fuzz: a patch that no longer
applies fails its test); its first lines say it is a deliberate test bug, and
the layout scripts carry no fault switch.  The same check on an unpatched
scratch copy must pass.  For scr_p: `ring_side.patch` (ring without its
right side: guard-ring check), `ring_gap.patch` (5 nm slit through the
ring's tap), `tap_space.patch` (p+ tap 0.10 um from the ring: diff/tap.3 in
Magic and difftap.3 in sky130A_mr), `tap_space_0p27` and `tap_space_0p265`
(the spacing rule's edge: no deck flags 0.27 um, every deck flags
0.265 um), `open_trig.patch` (the ptrig spine cut between the second and
third base buses: LVS, an open net), `short.patch` (a metal2 bridge from
the cat pin to the ptrig pin: LVS), `subcut_removed.patch` (no SUBCUT: LVS,
ptrig merged into vss, its pin lost), `missize.patch` (r_pw 0.5 um longer
than l_rshunt: netgen property error), and `clamp_pad_ring_scr_p.patch`
(its ring cut at the top: clamp_pad's ring check names scr_p / Xscr_p and
finds scr_n's closed).  For scr_n: `nring_side.patch` and
`clamp_pad_ring_scr_n.patch`.  The faults of the trunks drawing were
re-based on this drawing (open_trig, short, missize, subcut_removed,
nring_side, clamp_pad_ring_scr_n) and each is caught for its reason.

## Before the fixed cells (history)

The painted SCR (until this drawing) packed its 16 NPNs as 3.4 um p-base
squares on 1.0 um n-well strips (pitch 4.4 um, one p-base per emitter:
Magic extracts one npn per connected p-base), with n+ collector tap strips
between the squares, four 1.2 um metal1 trunks and 0.8 um metal2 drops:
scr_p 43.06 x 33.52 um, clamp_pad 17389-19183 um^2 (k = 0..3).  The fixed
NPN cell carries its own n+ collector ring around each tub, so the tap
strips are the cell's own now.

## 8 x npn_05v5_W1p00L2p00 instead of 16 x W1p00L1p00

The NPN of every SCR is now `npn_dev` x `m_npn` = 8 x
`sky130_fd_pr__npn_05v5_W1p00L2p00` (the kit's other fixed NPN, a 1 x 2 um
emitter; the fixed cell `rf_npn_05v5_W1p00L2p00`, 1.0 um taller than the
W1p00L1p00 cell), as a 2 x 4 array. The emitter area is that of 16 x 1 x 1
um; the deep-n-well tubs are half as many. Each tub's junctions (deep
n-well to the substrate and to the p-base) were the largest single term of
clamp_pad's 125 C power-up peak, which sits at VDD ~ 0.1 V where they are
near zero bias: 1.75 nA per SCR at ss 125 C. The floor plan and the
figures above (the 4 x 4 array, 29.71 um) are of the earlier cell; the
core's height is now the larger of the array's and the left column's
(29.71 um), so the clamp rows keep their height (`harness/magic/scr_core.tcl`).
