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

`make` prints the hand analysis (k, R, C, inverter, leakage per pad, area, each
with its reason), one line per bench run and per sign-off step, and writes
`build/hand.txt`, `build/results.tsv`, `build/report.md` and plots in `build/`.
`make test` prints one `PASS`/`FAIL` line per check (with the value or the
reason) and ends with `N passed, N failed`. `make help` lists every target;
`make clean` removes every generated view.

If a prerequisite is missing, `make` stops with one line naming it, e.g.
`ERROR: tool 'ngspice' not found on PATH: install ngspice 45 ...` or
`ERROR: PDK_ROOT is not set ...`.

## Runtime

`make test` on a clean clone, pinned to two CPUs (`taskset -c 0,1 bash
.ci/run`, NJOBS=2): 31 min wall, 30 passed, 0 failed (2026-12-16, at the
commit before the leakage-bench ramp; that change adds about 1 min). The
largest parts are the short bench set (~20 min, dominated by the clamp_pad
PS pulse runs that hit their 240 s timeout) and the hand analysis (~3 min).

## Prerequisites (as on this machine kind)

ngspice 45, Magic 8.3.629, netgen 1.5, KLayout 0.30 with the kit's
`sky130A_mr.drc`, tclsh 8.6, GNU make, coreutils `timeout`, and sky130A under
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

- Hand analysis (`make hand`, milestone 1): k = 2 (Vh ≈ 2.18 V by hand at
  125 °C; k = 1 gives 1.58 V), detector R ≈ 1.02 MΩ (res_xhigh_po_0p35,
  l ≈ 138 µm) with C ≈ 0.98 pF (MIM 22×22 µm), τ = 1 µs; trigger pfet
  W = 40 µm sources ≈ 4× the current the 2 kΩ SCR shunt needs; hand pad
  leakage ≈ 19 pA at 27 °C and ≈ 4.7 nA at 125 °C. The table is confirmed.
- Layout and sign-off (`make signoff`): every cell has Magic DRC 0, KLayout
  DRC 0 (`sky130A_mr.drc`, feol/beol/offgrid), a unique LVS match on the GDS
  read-back with no property errors, closed guard rings. clamp_pad
  variants k = 0..3: 14350–17404 µm², clamp_pwr 5749–7261 µm² (< 0.02 mm²).
  PEX extracts parasitic C only; post-layout re-simulation is not done yet.
- Benches (`make sim-short`, `make sim`): clamp_pwr meets every row at the
  CI set (tt 27, ss -40, ff 125): Vh(125 °C) 2.18 V, 20 mA pulse ≤ 3.64 V,
  settling ≈ 4 ns, power-up peak < 10 nA, no latch at 1.8/1.98 V, leakage
  17 pA (27 °C) and 0.47 nA (125 °C). clamp_pad fails the power-up, glitch and
  leakage rows: with the pad at VDD it draws a static 20–90 µA to VSS that
  vanishes when the PD diode (d_pd) is removed, although that diode sits at
  0 V bias -- not yet understood; its PS pulse run does not converge within
  the timeout and its holding trace is not measured yet. `build/report.md`
  lists every FAIL with its reason. These rows are not claimed: `make test`
  checks that they are measured and reported, and that each check bites on
  a planted fault.
