# scr_p / scr_n layout notes

## Topology that survives GDS read-back

Sign-off extracts the GDS the flow wrote, read back by a fresh Magic
(`harness/magic/extract_gds.tcl`), never the `.mag`.  On read-back Magic has
no p-well layer: it rebuilds p-well from taps/diffusion (grown 0.13 um) and
turns every deep-n-well area outside n-well that lies under NPNID into `pbase`
(the npn layer).  NPNID is written as the npn layer bloated over its whole deep
n-well.  So an SCR drawn in one deep n-well loses its isolated p-well: the PNP
collector touches `pbase` instead of `pwell` and extracts as the substrate.

The layout (shared code `harness/magic/scr_core.tcl`) therefore uses two tubs:

* Tub A: deep n-well with the npn marker: m_npn p-base squares, each with a
  1.00 x 1.00 n+ emitter and a p+ base ring; the n-well ring/strips are the
  collector.  npn_05v5: c = n-well/deep n-well, b = p-base, e = n+, s = substrate.
* Tub B: a second deep n-well without the npn marker, 6.9 um below tub A
  (dnwell spacing 6.3), under the trunks and right of the resistors: its n-well ring encloses an isolated p-well with a p+ tap grid;
  m_pnp n-well islands (pnp layer, PNPID) each hold a 3.40 x 3.40 p+ emitter
  and an n+ base ring.  pnp_05v5: c = isolated p-well, b = n-well island (on
  the deep n-well), e = p+.
* Metal joins tub A's collector to tub B's n-well (`nw`) and the p-bases to tub
  B's p-well (`ptrig`).

Why it is honest: each half is a real junction structure of its own type
(lateral p+/n-well/p-well PNP, vertical n+/p-base/n-well NPN), and the
regenerative loop is closed in metal instead of inside one well; the extracted
netlist (two cross-coupled BJTs on ptrig and nw) describes exactly what is
drawn.  The only difference from a monolithic SCR is metal resistance in the
loop.  The p+ collector grid sits 0.13 um from the islands, so the p-well that
the read-back grows from it (0.13 um) abuts the islands without cutting into
them (at 0 um it cut the n-well and broke nwell.2a / diff/tap.10).

Read-back result (build/layout/scr_p/readback/scr_p.spice):
`X.. ptrig nw an sky130_fd_pr__pnp_05v5_W3p40L3p40` x2 and
`X.. nw ptrig cat vss sky130_fd_pr__npn_05v5_W1p00L1p00` x m_npn (16).
tests/40_layout.test checks this on every run.

## Rings

* scr_p, scr_n: closed psubdiff ring 0.5 um (licon/li/mcon/metal1), 1.5 um
  outside the tubs, resistors and trunks, tied to vss.
* scr_n also: an n-well ring 1.3 um wide with a 0.5 um n+ tap, 2.2 um outside
  the p+ ring (its n-well 4.6 um from the deep n-wells, rule 4.5), tied to
  the anode `an` by a metal2 bridge.
* Own check in `harness/signoff.tcl` (guardring / nring,
  `harness/klayout/ring_check.py`): on Magic's layers of the flattened
  read-back, exact to the 5 nm grid, every part of a deep n-well the ring
  does not cover must lie in a hole of the ring; each deep n-well is
  judged on its own and named by the SCR instance that holds it.  The
  planted faults `ring_side` (right side missing) and `ring_gap` (a 5 nm
  slit) fail it.

## Planted faults (patches of scratch copies, `tests/cases/faults/`)

Each fault is a unified diff that `tests/40_layout.test` applies to its own
scratch copy of the tree (`patch -p1`, no fuzz: a patch that no longer
applies fails its test); the layout scripts carry no fault switch.  The same
check on an unpatched scratch copy must pass.  For scr_p: `ring_side.patch`
(ring without its right side: guard-ring check), `ring_gap.patch` (5 nm
slit through the ring's tap), `tap_space.patch` (p+ tap 0.10 um from the
ring: diff/tap.3 in Magic and difftap.3 in sky130A_mr), `tap_space_0p27`
and `tap_space_0p265` (the spacing rule's edge: no deck flags 0.27 um,
every deck flags 0.265 um), `open_trig.patch` (ptrig trunk cut: LVS),
`short.patch` (ptrig trunk bridged to cat: LVS), `missize.patch` (r_pw
0.5 um longer than l_rshunt: netgen property error), and
`clamp_pad_ring_scr_p.patch` (its ring cut at the top: clamp_pad's ring
check names scr_p / Xscr_p and finds scr_n's closed).  Each patch that
draws geometry adds a few Magic lines to the layout script of the scratch
copy (erase a ring side, cut a trunk, paint a bridge); each faulted GDS is
the same geometry as the fault switches in the layout scripts drew before
(KLayout XOR of the two, every layer empty).

## Compaction for m_npn = 16

With m_npn = 16 the old array (5.0 um p-base squares on 2.0 um n-well strips,
4 x 4, tub B beside tub A, resistors under tub A) made clamp_pad 21400 to
25600 um^2 (k = 0..3), over the 20000 um^2 limit.

* One shared p-base with 16 emitters was tried first: Magic extracts one npn
  per connected `npn`/`pbase` region, so it read back as ONE npn (LVS
  property/count mismatch).  Every emitter keeps its own p-base.
* The squares are packed instead: 3.4 um p-base (p+ ring 0.5 um, 0.3 um
  inside the edge; 1.00 x 1.00 emitter 0.4 um inside the ring), 1.0 um
  n-well strips, pitch 4.4 um.  Rows: as many as fit in tub B's height (2
  for the current tub B), filled bottom-up in columns (16 -> 2 x 8).  Base
  rings joined by metal1 bridges across the strips; emitters by one metal2
  bus per row, dropped to the cat trunk at the first and last column; base
  drops on the outer left/right rings.
* Floor plan: tub A on top, trunks, then the two resistors with tub B to
  their right; tub B's drops climb to the trunks.  The resistor via columns
  avoid only drops whose y span they meet.  Planted fault open_trig now cuts
  the p-well trunk around tub B's single p-well drop.
* Result: scr_p 42.06 x 33.52 um (was 57.89 x 51.51), scr_n 48.80 x 40.26 um
  (was 64.63 x 58.25); clamp_pad k0..k3 = 14350 / 15120 / 16262 / 17404 um^2,
  clamp_pwr k0..k3 = 5749 / 6130 / 6695 / 7261 um^2.

## Collector taps in the NPN array

Each n-well strip between p-bases, across columns and across rows, now
carries an n+ tap strip (licon + li) merged with the tub's n+ ring. Every NPN
therefore has a collector contact 0.3 um from its p-base on each side.
Before, the only collector contact was the ring, and the collector current
of the inner NPNs had to cross the deep n-well sideways (2.2 kohm/sq). The
strips are li, not metal1, because the base bridges cross them in metal1.

Magic's R+C extraction did not change with the strips. The flow's
extraction lumps every NPN collector on the `nw` port node either way. So
this is a physical fix that the extraction cannot show.

Post-layout, the clamp's 20 mA voltage sits about 1 V above the schematic.
Where it goes is in README, Status, and in the issue note.

## Trunks and drops for the 20 mA pulse (a33e3cf)

The four trunks are now 1.2 um metal1 (they were 0.5 um, ~10 ohm end to
end) on a 1.6 um pitch, filling the band between tub A's n+ ring and tub
B's; drops are 0.8 um metal2 with via1 fields (2 x 2 cuts) at both ends
instead of single 0.26 um vias (~4.5 ohm each); each PNP emitter has a
via1 field over its whole metal1; the NPN emitter row buses are 0.8 um.
The PNP base drop moved to the island's top-right ring corner (the 0.8 um
drop on the left ring met the p-well drop); the pins sit 1 um left of tub A
(x = -1.4) so the clamp level's via field on a pin clears tub A's nw drop;
scr_n's n-ring bridge joins the an trunk at its right end for the same
reason.
