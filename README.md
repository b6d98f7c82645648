# Etrix SCR tile — substrate-triggered SCR pad protection on SKY130

A SKY130 test tile for a sensor start-up whose microwatt amplifiers sit behind
analog pads: an RC-delay detector and inverter inject trigger current into a
lateral SCR built from the kit's `pnp_05v5` and `npn_05v5`; a string of k
`diode_pd2nw_05v5` lifts the holding voltage above the 1.8 V supply so the SCR
cannot latch up. An I/O-pad pair (p-type SCR pad→VSS, n-type SCR VDD→pad) and a
VDD→VSS power clamp. Client brief: `../shared/BRIEF.md`.

## Two commands

On a fresh machine of the `chip` kind, with `../shared` beside the clone:

```
make        # main job: hand analysis, benches, layout, sign-off, reports
make test   # the CI check; last line 'N passed, N failed'
```

`make` prints:
- the hand analysis: k, R, C, the inverter, leakage per pad and area, each
  with its reason;
- one line per bench run;
- one verdict line per cell and sign-off step.
- one `probe` line per clamp path: the 20 mA pad voltage before and after
  layout and the difference.

It writes into `build/`:
- `hand.txt`;
- `results.tsv` (pre-layout benches) and `results_post.tsv` (the same benches
  on the R+C extraction);
- `signoff.tsv`;
- `probe.md` / `probe.tsv`: where the post-layout 20 mA voltage goes, per net
  of the R+C extraction (`make probe`);
- `report.md`: every spec row with the client's figure, min/typ/max, the
  worst corner and the margin, pre beside post layout, the TLP figures beside
  the reference papers, and the planted faults after `make test`;
- PNG plots.
`make test` prints:
- one `PASS`/`FAIL` line per check, with the value or the reason;
- one `FAULT <name> -> <check>: CAUGHT -- <the check's line>` line per
  planted fault;
- finally `N passed, N failed`. `make help` lists every target;
`make clean` removes every generated view.

If a prerequisite is missing, `make` stops with one line naming it, e.g.
`ERROR: tool 'ngspice' not found on PATH: install ngspice 45 ...` or
`ERROR: PDK_ROOT is not set ...`.

## Runtime

`make test` was run on a clean clone pinned to two CPUs (`taskset -c 0,1
bash .ci/run`, NJOBS=2), on 2026-12-16.

| commit | wall time | result |
|---|---|---|
| session 2, before one run per TLP level | 29.6 min (1777 s) | 36 passed, 0 failed |
| session 2, last commit | 37.9 min (2275 s) | 36 passed, 0 failed |
| session 3, redrawn 20 mA path, 480 s post-layout timeout | 40.0 min (2397 s) | 36 passed, 0 failed |
| session 3, last code commit (via1 fields fitted to whole cuts) | 37.7 min (2262 s) | 36 passed, 0 failed |

Where the time goes (session 3 run, from the runner's per-test times):

| part | time |
|---|---|
| hand analysis | ~2 min |
| pre-layout short set, with 27 single-pulse TLP runs | 5.7 min |
| bench planted faults | ~3.5 min |
| sign-off of all cells, and the layout faults | ~2 min |
| post-layout short set on the R+C extraction | 25.7–26.6 min |

The post-layout part is the largest. Its extracted clamps have 9 000 to
24 000 resistors, and the ND holding runs and the PD/NS pulse runs on them
take 1–4 min each. They ran to the end in this run: the holding bench at
reltol 1e-3, the post-layout pulse at 1e-3, and a 480 s post-layout timeout.
In session 2, two or three ND holding runs sat out a 240 s timeout per run.

## Prerequisites (as on this machine kind)

ngspice 45, Magic 8.3.629, netgen 1.5, KLayout 0.30 with the kit's
`sky130A_mr.drc`, tclsh 8.6, GNU make, coreutils `timeout`, gnuplot (Debian
`gnuplot-nox`, for the PNG plots; `.ci/run` installs it if missing), and sky130A under
`PDK_ROOT` (default `/opt/pdk`, set once in the `Makefile`; override with
`make PDK_ROOT=...`). Models load only from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. Parallel runs:
`NJOBS` (default 2, the CI machine's cores). Every package the brief names is
served on this machine kind; none was substituted.

## Layout of the repository

| folder | what |
|---|---|
| `spec/spec.tcl` | the specification table, the single source of limits |
| `analysis/` | hand analysis (`make hand`): `design.tcl` free choices, `hand.tcl`, small characterisation decks |
| `cells/<cell>/` | hand-written SPICE per cell (`scr_p`, `scr_n`, `dstring`, `det_rc`, `clamp_pad`, `clamp_pwr`), Magic Tcl layout, notes |
| `benches/` | ngspice decks, one per bench, parameterised by corner, temperature and block |
| `harness/` | tclsh: run, measure, compare with `spec/`, report, test runner |
| `tests/` | `*.test` files of the runner; `cases/` inputs we wrote, `fixtures/` inputs from elsewhere |
| `docs/` | datasheet, measurement plan |

## Specification (fixed at milestone 1)

Our limits equal the client's: the hand analysis (`make hand`) found margin on
every row, so no row was revised. Reasons per row are in `spec/spec.tcl`.

| figure | client | ours | design target |
|---|---|---|---|
| Holding voltage, 125 °C | > 1.98 V | > 1.98 V | > 2.10 V |
| Pad voltage, 20 mA pulse, 10 ns rise | < 4.0 V | < 4.0 V | < 3.5 V |
| Settling under clamp | within 20 ns | < 20 ns | < 15 ns |
| Peak clamp current, 1 ms power-up | < 10 nA | < 10 nA | < 5 nA |
| Latching from 0.5 V, 10 ns trigger glitch | none | 0 latched cases | 0 |
| Pad leakage, 27 °C | < 1 nA | < 1 nA | < 0.5 nA |
| Pad leakage, 125 °C | < 100 nA | < 100 nA | < 50 nA |
| Area per clamp variant | < 0.02 mm² | < 0.02 mm² | < 0.015 mm² |
| (own) leakage at 1.98 V, 125 °C | — | < 100 nA | < 50 nA |
| (own) detector threshold margin, 20-run MC | — | > 0.3 V | > 0.5 V |

The BJT models are valid for 0.01–10 µA/µm² only; at ESD currents the
two-transistor SCR is a qualitative model, and every report says so.

## Status (what `make` shows today)

- Hand analysis (`make hand`, milestone 1): k = 2 (Vh = 2.18 V by hand at
  125 °C; k = 1 gives 1.58 V). Detector tau = 1 µs from res_xhigh_po_0p35
  (l = 273 µm, 2 MΩ) and a 15.6 × 15.6 µm MIM (0.5 pF). Trigger inverter:
  pfet 80 µm, nfet 20 µm. The table is confirmed and no limit has moved.
- Pre-layout benches. `make sim` runs all 9 points and gives 284 figures,
  0 FAIL. `make sim-short` runs the CI set (tt 27, ss -40, ff 125), where
  every row also passes. Worst values over the 9 points:
  - Vh(125 °C) 2.155 V (ss, clamp_pwr; re-run this session with the holding bench at reltol 1e-3);
  - 20 mA pulse 3.818 V (ND, ss -40);
  - settling 12.7 ns (PS, ss 125);
  - power-up 9.13 nA (clamp_pad with the pad tied to VDD, ss 125): only
    0.87 nA of margin;
  - no latch from the 0.5 V glitch;
  - leakage 11 pA at 27 °C and 2.7 nA at 125 °C;
  - MC threshold margin 0.96 V.

  All of these, with their corners and margins, are in `build/report.md`.
  `make test` also checks that a 1.5 V glitch does not latch k = 2 at
  ff 125 °C.
- Layout and sign-off (`make signoff`): every cell has Magic DRC 0, KLayout
  DRC 0 (`sky130A_mr.drc`, feol/beol/offgrid), a unique LVS match on the GDS
  read-back with no property errors, and closed guard rings. Areas: clamp_pad
  k = 0..3 is 16539–19609 µm² and clamp_pwr is 6509–7964 µm², all under the
  0.02 mm² row (clamp_pad k = 3 by 2 %). Session 3 re-drew the 20 mA path
  (notes in `cells/dstring/NOTES.md`, `cells/scr_p/NOTES.md`,
  `cells/det_rc/NOTES.md`): metal1 straps with mcon rows over the generator
  diodes' li-only tap rings, via fields instead of single vias, 1.2 µm SCR
  trunks, 1.0 µm clamp-level wiring and 1.6 µm buses; det_rc's MIM cap now
  sits over its resistor array, which paid for the wiring's area.
- Post-layout (`make post-short`, the CI set; `make post` for 9 points: the
  five benches on the R+C extraction of the GDS read-back). **The 20 mA pulse
  row still fails after layout, and so does clamp_pad's power-up at ff 125.**
  - Pulse, peak pad voltage (limit 4.0 V): VV 4.15 / 4.33 / 3.88 V and PS
    4.15 / 4.32 / 3.86 V at tt 27 / ss -40 / ff 125; ND 4.41 / 4.54 /
    4.18 V; NS and PD pass (<= 0.93 V and <= 2.04 V). Before session 3 the
    pulse reached 4.9–6.0 V.
  - Settling passes in every mode now (longest: PD, 19.6 ns at ss -40, against
    20 ns); before session 3, PS and PD took 23–31 ns.
  - Power-up, clamp_pad at ff 125 °C: 10.6 nA against 10 nA. The
    pre-layout run gives 8.9 nA. After the ramp stops, the two agree to
    0.13 nA, so the difference is displacement current. The extraction puts
    about 1 pF more on the nets that follow the ramp: the wells of the two
    deep-n-well SCR tubs, the diodes and the wiring. At 1800 V/s that is
    1.7 nA.
    A scout with both pad diodes at 25 µm² gave 9.95 nA after layout, but
    then PD settling failed after layout (21–22 ns). The diodes stay at
    49 µm².
  - Holding: Vh(125 °C) is 2.22 V (VV, PS) and 2.31 V (ND). The glitch rows
    and leakage (2.7 nA at 125 °C) pass.

  `make probe` (part of `make`) shows where the extra pulse voltage goes.
  It re-runs the tt 27 pulse decks before and after layout, stops 150 ns
  into the pulse, and takes the I·R of every extracted resistor
  (`build/probe.md`, in the report). Measured:
  - VV: 3.59 V before layout, 4.14 V after, so +0.56 V. The cathode net
    takes 0.14 V and VDD/anode 0.12 V. The PNP base n-well takes 0.07 V, the
    trigger net 0.05 V, and the string's middle node 0.03 V.
  - ND: +0.75 V.
  - PD: +0.85 V, almost all of it n-well spreading resistance under the
    7 x 7 µm pad diode. extresist models the well sheet, which is the
    series resistance that the kit diode model lacks.

  Before layout, the worst case (ss -40) is already 3.78–3.82 V. Almost
  all of that is the k = 2 string at -40 °C plus the SCR in high injection.
  Doubling the PNPs and NPNs (m_pnp 4, m_npn 32) moved PS at ss -40 by
  +0.02 V and VV by -0.29 V; it did not fit the area either. So the
  4.0 V row needs another architecture step, not more wiring. The layout
  issue stays open on it.
- PNG plots (gnuplot): holding traces, 20 mA transients per corner (pre and
  post layout), and the TLP curves, all in `build/`.

The BJT models are valid for 0.01–10 µA/µm² only. At ESD currents the
two-transistor SCR is a qualitative model, and every report says so.
