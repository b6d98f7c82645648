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
bash .ci/run`, NJOBS=2).

| commit | wall time | result |
|---|---|---|
| session 2, last commit | 37.9 min (2275 s) | 36 passed, 0 failed |
| session 3, last code commit | 37.7 min (2262 s) | 36 passed, 0 failed |
| session 4, c3fa80c (string bypass, reduced extraction, hot-plug row) | 41.7 min (2503 s) | 38 passed, 0 failed |
| session 4, dbccfd2 (striped PD diode, last code commit) | 44.1 min (2646 s) | 39 passed, 0 failed |

The session-4 runs were measured on a machine whose CPU ran about 3x slower
than in session 3 (ngspice took 13.5 s only to load the models, 5 s in
session 3), so the figures are pessimistic. Where the last run's time went:

| part | time |
|---|---|
| hand analysis (before the runner) | ~4 min |
| pre-layout short set (91 runs + 9 hot-plug runs) | 12.5 min |
| bench planted faults and bad-input checks | 4.5 min |
| sign-off of all cells, and the layout faults | 4.5 min |
| post-layout short set on the reduced R+C extraction | 17.6 min |

The post-layout set was 26 min in session 3 and three of its runs sat out
the 480 s timeout once the bypass was in; session 4 reduced the extraction
(see Status) and every post-layout run now takes 10-70 s.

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

Session 4 (2026-12-16) changed the design in two places, and no limit moved.
- **String bypass.** Each detector now also drives an nfet across its SCR's
  holding string, on only while the detector fires (see
  `cells/det_rc/det_rc.spice`). The reason was the 20 mA pulse row, which
  failed after layout at 4.2-4.5 V with the string in series.
- **Striped PD pad diode.** The PD pad diode is now two 2.0 x 6.125 µm
  stripes (24.5 µm²), not one 7 x 7 µm square (see `analysis/design.tcl`).
  Its n-well put 0.79 V in series, and post-layout PD and PS settling
  missed 20 ns at two corners.
- **New own row, `hotplug_latch`.** Added because the bypass lowers the
  holding voltage while it is on.

Results:
- Hand analysis (`make hand`, milestone 1, table confirmed):
  - k = 2: Vh = 2.25 V by hand at 125 °C; k = 1 gives 1.61 V.
  - Detector tau = 0.5 µs: res_xhigh_po_0p35, l = 272.7 µm (2.0 MΩ), and
    an 11 x 11 µm MIM (249 fF).
  - Trigger inverter: pfet 40 µm, nfet 10 µm.
  - Bypass nfet 200 µm (nf 20): Ron 27 Ω worst by hand. The hand pulse
    figure is 2.33 V with the bypass and 3.99 V without it.
  - Bypass on-time about 0.3 µs at 125 °C; fully off before 2 µs.
- Pre-layout (`make sim`, all 9 points, 311 figures): every row passes.
  Worst values:
  - Vh(125 °C) 2.291 V (ss, PS and VV);
  - 20 mA pulse 2.364 V (VV, ss 125);
  - settling 12.3 ns (PS, ss 125);
  - power-up 7.29 nA (clamp_pad, ss 125);
  - no latch from the 0.5 V glitch, nor after a 10 ns hot plug at 1.98 V;
  - leakage 36 pA at 27 °C and 3.9 nA at 125 °C;
  - MC threshold margin 0.96 V.
- Layout and sign-off (`make signoff`). Every cell has Magic DRC 0, KLayout
  DRC 0 (`sky130A_mr.drc`, feol/beol/offgrid), a unique LVS match on the
  GDS read-back with no property errors, and closed guard rings.
  - Areas: clamp_pad k = 0..3 is 16024 / 16356 / 17086 / 17816 µm²;
    clamp_pwr is 6158 / 6315 / 6662 / 7008 µm². All are under the
    0.02 mm² row.
  - Cells: scr_p 1443, scr_n 2005, det_rc_hi 2514, det_rc_lo 2930 µm².
- Post-layout (`make post`, all 9 points, 297 figures: the benches on the
  R+C extraction of the GDS read-back). **Every row passes.**
  - The extraction is reduced before simulation. Every node that no device
    or pin touches is eliminated exactly at DC (`rc_eliminate` in
    `harness/lib.tcl`, the TICER method; all such nodes have tau < 1 ps).
    clamp_pad goes from 23824 R to about 2600 R.
  - On the CI set the reduction moved no pulse, holding or power-up figure
    by more than 0.03 %. Leakage at the pA floor fell by about 1 pA: that
    was gmin on the 14 000 mesh nodes.
  - Worst values:
    - Vh(125 °C) 2.312 V;
    - pulse 2.903 V (ND, ss 125) and 2.728 V (VV); 4.2-4.5 V before the
      bypass;
    - settling 17.3 ns (PD, ff -40);
    - power-up 9.10 nA (clamp_pad, ss 125): only 0.9 nA of margin, the
      tightest row;
    - leakage 51 pA at 27 °C and 3.9 nA at 125 °C;
    - no latch, glitch or hot plug.
- `make probe`, tt 27, 20 mA, post minus pre layout:
  - VV +0.40 V and PS +0.39 V (cathode net 0.19 V, anode 0.13 V, PNP base
    well 0.08 V);
  - ND +0.58 V;
  - PD +0.51 V (the pad diode's n-well: 0.45 V; 0.79 V as a square).
- PNG plots (gnuplot): holding traces, 20 mA transients per corner (pre and
  post layout), and the TLP curves, all in `build/`.
  - TLP quasi-static Vh is now the bypassed SCR's (1.13-1.23 V at tt 27),
    not the DC holding voltage. The measurement plan says how to tell the
    two apart in the lab.

The BJT models are valid for 0.01–10 µA/µm² only. At ESD currents the
two-transistor SCR is a qualitative model, and every report says so.
