# BELAY: Bias and Element LAYout

A Python library of SKY130 layout primitives drawn with `klayout.db`, and the gm-C cells of a
programmable 2-to-7-scroll chaotic oscillator built from them (brief: `../shared/reference/statement-of-work.txt`,
copied into `tests/fixtures/` by `make fixtures`). This release holds the central cell, the lossy gm-C
integrator, taken from Hdl21 netlist through layout, both DRC decks, LVS, extraction and extracted
re-simulation, with its spec check and datasheet, in a flow that takes every declared block the same way;
Milestone 1: the oscillator's model, the chosen coefficient set, the hand sizing and the one
revision of the spec table; and the PWL series `belay_pwl` at transistor level (input OTA, class-B
replication, six saturated current-mode cells, tuning mirrors, the 3-to-8 decoder), schematic only,
with its corner and Monte Carlo benches, planted faults and datasheet (`docs/belay_pwl.md`).

## The two commands

```
make all     # the model (make model: docs/model.md, docs/sizing.md), then every block, full corners + 500 MC
             # seeds (200 for the PWL series): writes docs/<block>.md and tests/cases/<block>_results.json
make test    # CI: the model's short gate, the short flow (CI corners, 40 MC seeds (20 for the PWL), DRC x2,
             # LVS, extracted re-sim, spec check) + pytest
```

Both create the project's own venv (`.venv`, Python 3.11, `requirements.txt`: hdl21, sky130-hdl21,
klayout, numpy, scipy, matplotlib, pyyaml, pytest) on first use. They need, on PATH: ngspice, magic, netgen, klayout;
and the kit in `$PDK_ROOT/sky130A` (default `PDK_ROOT=/opt/pdk`). A missing or unknown kit stops
every tool with an error that starts `nokit`. `.ci/run` runs `make test` and prints the wall time
(measured on a clean clone under `taskset -c 0,1`: see the last line of this section).
Other targets: `make corners` (the full corner list, 40 seeds), `make mc` (CI corners, 500 seeds),
`make fixtures` (copy the brief again). `JOBS=N` sets the number of parallel ngspice/sign-off jobs
(default: `nproc`). CI on a clean clone with an empty HOME, 2 cores (`taskset -c 0,1 bash .ci/run`): 1120 and
1108 s over two runs with the PWL series, venv set-up included (model short 18-19 s, flow short 656-670 s
of which the PWL's 5 corners, 20 seeds and the model's P(7) at its measured errors take about 430 s,
pytest 397-400 s with 440 tests, of which the PWL's about 70 s); that leaves about 41 minutes of the
hour for the oscillator. Before the
PWL series: 598 and 863 s (flow short 256-441 s, pytest 283-346 s with 367 tests; the spread is the
host's load). `make all` takes 16 min on 6 cores for the integrator's flow, 14 min on 8 cores for the
PWL series' (25 corners, 200 seeds) and about 32 min on 8 cores for `make model` (search 20, study 8,
mismatch 2, exponents 1).

Every package the brief names is served here: the netlists come from Hdl21 with sky130-hdl21
(7.0.0, in the project venv); the plain-Python fallback writer was not needed. The `klayout`
Python module comes from PyPI into the same venv.

## Milestone 1: the model, the chosen set and the hand sizing
`make model` (part of `make all`) runs, in this order: `python -m belay.sim.mismatch` (the kit's
threshold mismatch of nfet/pfet pairs and 1:1 mirrors at tt_mm, eight sizes, Pelgrom fits),
`python -m belay.model lle`, `search`, `study` and `doc` (docs/model.md with its PNGs), and
`python -m belay.sizing` (docs/sizing.md). `python -m belay.model bench` prints the model's speed.
- `belay/model/system.py`: x1' = x2, x2' = x3, x3' = -a x1 - b x2 - c x3 + d1 f(x1) with
  f(x) = sum_j sat(s (x - c_j)), c_j = 2j - (n-2), in integrator time constants; per-draw errors
  (each cell's breakpoint, height and slope, a gain on each coefficient, an offset on each x1 path,
  a leak of the first two integrators); fixed-step RK4 over a whole batch of draws at once.
- `belay/model/lyapunov.py`: the variational equation with Gram-Schmidt renormalisation.
- `belay/model/scrolls.py`: the scroll counter for a sampled x1(t) of unknown offset and gain (it
  will read the circuit's transients) and the exact criterion it is tested against.
- `belay/model/study.py`: P(all n scrolls visited within T), against T and each error.
- `spec/design.yaml`: the design choice (a, b, c, d1, s, tau, bench length, x1 scale, the error
  budget, the kit's A_vt) with the study's figures that justify it; `belay/design.py` reads it.
- `belay/sizing.py`: unit counts, MiM, x1 swing, PWL currents per code, Pelgrom areas, current
  budget and area, each recomputed a second way in `tests/test_sizing.py`.

Results (docs/model.md, docs/sizing.md): the model's largest Lyapunov exponents at a = b = c = d1 =
0.7 with s = 11 (seed 000's own Ioffin/Isat ratio) are 0.099, 0.129, 0.143, 0.149, 0.153, 0.153 for
2..7 scrolls against the published 0.105, 0.138, 0.142, 0.135, 0.148, 0.148 (printed, not gated).
The seven-scroll code visits its scrolls by a chaotic walk, and errors that move the equilibria off
the plateau centres bias or cut it: with the brief's set, P(all seven within 4000 tau) is 0.965 at
the design's error budget and 0.84 at twice it. The search picked a = 0.8, b = 0.7, c = 0.7,
d1 = 0.8, s = 11 (0.9975 and 0.985; every code 2..7 >= 0.9975 at nominal), with tau = 50 ns and a
200 us bench (4000 tau): the brief's 100 us is the one revision of the table (rows B1a, B1b, reason
in spec/spec.yaml). The error budget (one sigma): breakpoints 0.375 % of the spacing, plateaus
0.15 %, d1/a 0.15 %, b and c 0.2 %, offsets 0.0025 x1 units, integrator leak 0.05 %/tau. The sizing
turns it into Pelgrom areas (mirrors of 330-1100 um2 a device), 531 uA at 1.8 V and about 0.2 mm2,
and shows the hardest number: the OTAs' offsets around the loop move the equilibria by about 0.15
x1 units, sixty times the budget, so the oscillator needs a per-chip offset trim (9 bits into the
x3 node) and cascoded integrators (>= 66 dB). The kit's R/C corners ll and hh are in the full
corner list and in CI (tau and the bias current move with them).

CI runs `python -m belay.model short` first: of 100 fixed-seed draws of the chosen set at the
design's error magnitudes, at least 95 must show seven scrolls within the bench length (100 of
100 do; 29 s on one core). Speed (`python -m belay.model bench`, one core): 2.2 million
trajectory-steps per second at a batch of 400 draws; a 400-draw case to T = 3000 tau takes 35 s;
the whole study (60 cases of 400 draws) 8 min on 8 cores, the search 20 min.
scipy (the independent adaptive solver the RK4 is tested against) and matplotlib (the plots) join
the venv.

## The flow
`python -m belay.flow short|corners|mc|full|check [--block NAME]` takes every block declared in
`belay/blocks.py` (one entry each: schematic writer, layout writer, bench, reference views, layout
and derived figures, datasheet columns) through the same stages: netlist, layout, Magic drc(full)
and KLayout DRC side by side, extraction (LVS and parasitic), strict LVS, layout figures, benches
of the schematic and extracted views at the mode's corners and Monte Carlo seeds on all cores (a
progress line per finished job), derived figures, then the spec check of all blocks and the
datasheets. Each block writes `build/<block>/results.json`; the spec check writes
`build/spec_report.json` (every row's id, block, status, limit, worst value, where, margin, and the
unmet list). `check` judges stored results again without simulating. Any FAIL exits 1, bad input 2.

The corner lists and seed counts are in `spec/spec.yaml` (`conditions`, `modes`), nowhere else:
typical TT 27 C 1.8 V; CI: TT, SS 100 C 1.62 V, FF -20 C 1.8 V and the kit's R/C corners HH 100 C
1.62 V and LL -20 C 1.8 V; full: TT, SS, FF, SF (the brief's) and LL, HH (res_xhigh_po and MiM
move) at -20 and 100 C and 1.62 and 1.8 V, plus typical (25 corners); Monte Carlo at tt_mm 27 C
1.62 V, 40 seeds in CI and 500 in `make mc`/`make all` (the brief's counts, for the oscillator), every
figure of a seed from one circuit; a block measured alone may have its own counts
(`conditions.mc.blocks`: the PWL series runs 20 in CI and 200 by `make mc`, as its issue asks).
A row scoped to several views (pre and post) holds only when every view gave values: the PWL's
schematic-only B2 is therefore listed, not passed.

## How the gates are held
- `tests/test_spec_brief.py` reads the brief's binding limits, corners and Monte Carlo counts from
  `tests/fixtures/statement-of-work.txt` and holds `spec/spec.yaml` against them (a limit moved past 2x
  or without a written revision, a min stored as a max, a row missing, a corner or count changed
  each fail it); `tests/test_spec_limits.py` holds the cells' limits against `tests/cases/spec_limits.yaml`
  and gives every limit of every row a value just inside (passes) and just past (fails) on each side
  and for each kind of value it judges (corner, Monte Carlo sample, count).
- The spec check also holds each block's results against its mode: every corner run in every view,
  the full seed count at the mismatch corner, distinct seeds, no two samples identical (row COV).
- Each figure of the integrator has a second, independent route, held by the LX rows in every run;
  the PWL's by the PX rows (a slow transient triangle against the DC sweep, the enables seen
  through the transfer's step count, the supply current at x1 = 0 and at the sweep's end against the
  hand sum of its branches, the x1 scale from the breakpoints' positions against the ramps' widths), and
  `tests/test_pwl_bench.py` feeds the PWL figures transfers built by hand with planted errors (a
  factor of 2, a swapped sign, a min for a max each show).
- `tests/test_pwl_faults.py`: the brief's PWL faults as generator options (M2 at multiplicity 4
  instead of 12; EN3 shorted to VDD) must fail PW1 and B2's limit, and the decoder row PW5.
- `tests/test_lvs_rules.py` gives each strict-LVS rule a fault only it catches; `tests/test_drc_rules.py`
  plants faults only Magic's full deck, KLayout's FEOL part, its BEOL part and its offgrid check catch.
- `tests/test_datasheet.py` rewrites the committed datasheet from `tests/cases/<block>_results.json`
  and compares; it also checks the datasheet's columns against each other and hand numbers.

## Layout of the repository
- `belay/layout/`: one module per primitive: `via_stack`, `mosfet` (multi-finger, contacts, and the
  junction areas of a finger plan), `guard_ring`, `diff_pair` (interdigitated, optional separate
  sources), `current_mirror` (two-row common centroid with dummies), `mim_cap` (cap_mim_m3_1,
  arrays), `poly_resistor` (res_xhigh_po_0p35 strips with end dummies). `tech.py` holds layers and
  rules; `common.write_gds` writes a primitive's cell whole or not at all.
- `belay/cells/`: `ota.py` (the source-degenerated OTA unit, Hdl21), `lossy_integrator.py`
  (schematic, with ad/as/pd/ps as the layout draws them), `lossy_integrator_layout.py` (layout,
  with the planted faults fb_units, met1_spacing, out_short, out_open), `pwl.py` (the PWL series,
  faults m2_mult and en_short) and `decoder.py` (static CMOS, seed 000's Table 7).
- `belay/signoff/`: Magic drc(full) and extraction (with Magic's junction double count on
  drain=source dummies mended), KLayout `sky130A_mr.drc` (feol, beol, offgrid), Netgen LVS with a
  strict pass rule (`judge`: unique match, no property errors, equal device/net counts and pins).
- `belay/sim/`: corners (from the spec), the ngspice runner (one thread a run, runs side by side), the integrator
  bench, the PWL bench (`python -m belay.sim.pwl_bench --code N --out DIR`: one code's transfer as CSV).
- `belay/blocks.py`, `belay/flow.py`: the blocks and the one flow; `belay/datasheet.py`; `belay/spec/check.py`.
- `spec/spec.yaml`: the one specification table and its run conditions;
  `spec/unmet.yaml`: the one list of figures not yet met, with reasons, printed by CI.
- `docs/`: generated datasheets (markdown + layout PNG) and `toolchain-facts.md`.
- `tests/`: pytest. Inputs the project writes itself in `tests/cases/` (cell limits, the stored
  results of `make all`, real Netgen reports), files taken from elsewhere in `tests/fixtures/` (the brief,
  seed 000's published exponents and its Table 7).

## The lossy integrator
C dx/dt = gm_in (VINP - VINN) - gm_fb x, x = OUT - VREF. OTA unit: nMOS pair W=8 L=1 with a
res_xhigh_po_0p35 L=50 degeneration resistor between its sources, two nMOS tail sinks W=32 L=2
(2 uA each), pMOS mirror load W=64 L=2. OTA_in = 10 units, OTA_fb = 7 units (a = 0.70), four
23x23 um cap_mim_m3_1 in parallel (4.30 pF by hand): C/gm_in ~ 0.11 us. IBIAS = 2 uA, VREF = 0.975 V.
The datasheet `docs/lossy_integrator.md` (written by `make all`: 25 corners pre and post layout,
500 Monte Carlo seeds) holds every figure; worst cases over all of them:

| row | limit | worst, where | margin |
|---|---|---|---|
| LI1 gm_fb/gm_in | 0.63..0.77 | 0.740, post-layout MC seed 70 (corners 0.725..0.730) | +3.9 % |
| LI2 C/gm_in at TT | 50..200 ns | 109.3 ns pre (with junctions), 114.6 ns post | +42.7 % |
| LI3 supply current at TT 1.8 V | <= 100 uA | 67.7 uA | +32 % |
| LI4a OTA_in linear range | >= +/-0.2 V | +/-0.285 V, post sf -20 C 1.62 V | +42 % |
| LI4b OTA_fb linear range | >= +/-0.2 V | +/-0.23 V, ss -20 C 1.62 V | +15 % |
| LI7 MiM on OUT, simulated from the extraction / hand | 0.98..1.02 | 4.287 / 4.302 pF = 0.997 | +1.7 % |
| LI8 C the layout adds on OUT (junctions + wiring) / MiM | <= 0.10 | 0.0966 (0.415 pF) | +3.4 % |

The ratio sits 3.6-4.3 % above 0.70 at every corner: gm_fb is measured as the whole loss on OUT,
which adds the output conductance of both OTAs (about 1.1 uA/V) to OTA_fb's 7 units. Cross-checks
(rows LX1-LX11, every corner and sample): supply current against the VSS return (1.000) and the hand
figure 70 uA (0.941..0.97); gm_in and gm_fb against 1 kHz AC (1.000); ratio x closed-loop gain
(0.998..1.000); tau against C/gm_in (0.941..0.96: OTA_fb's mirror pole) and against a step response
(0.99..1.013); offset free against held (< 8 uV apart); linear ranges against AC at bias points
(< 4 mV apart); post-minus-pre C on OUT against Magic's 0.201 pF wiring cap (1.207).
Sign-off: 0 Magic and 0 KLayout DRC errors, strict LVS match (22/22 devices, 13/13 nets), 14,831 um2.

## The PWL series (issue 7): `belay_pwl`, schematic
IOUT = d1 f(x1) as a current sourced out of IOUT (held near VREF); A B C select n = 4A + 2B + C + 1
scrolls after seed 000's Table 7, and 000 and 111 switch it off (IOUT = 0). Pins: VDD VSS IBIAS X1
VREF IOUT A B C. My own topology, each choice with its reason in `belay/cells/pwl.py`:
- input OTA of 8 half-scale units (G_a = a gm_u, the a coefficient itself) into a pMOS diode MR at
  the OTA load's density (R sits at the OTA's internal diode level: small systematic offset);
- the per-code programming is one shift of (n - 1) Isat at R (three sinks switched by A, B, C), so
  the six cells keep fixed thresholds (2k + 1) s Isat + Isat; class-B replication (a copy of
  11/3 I_R per cell: no quiescent current to cancel);
- cell k after seed 000 Figure 5: M1:M2 = 4:12 (the brief's "M2 at 12"), the threshold compared after
  M2, two rectifying nMOS diodes for the two clips, M6 into IOUT against Ioffout = Isat;
- every current source and precision mirror a low-voltage cascode (without them the L = 2 um sinks
  at different drain voltages put 12 % of a step on the plateaus); enable switches of L = 1 um
  (minimum-length ones leaked 230 nA into IOUT at ff 100 C);
- Isat = IBIAS x 2/7 = 0.5714 uA, so x1_scale = Isat / G_a = 33.3 mV by hand (`docs/sizing.md`,
  section "The PWL series as built", derives every ratio from `spec/design.yaml`).

Results (`docs/belay_pwl.md`: 25 corners, 200 Monte Carlo seeds at tt_mm 27 C 1.62 V; `make all` or
`python -m belay.flow full --block belay_pwl`, 14 min on 8 cores):

| row | limit | worst, where | margin |
|---|---|---|---|
| B2 breakpoints and plateaus (schematic; listed until the layout exists) | <= 10 % | 5.1 %, hh -20 C 1.62 V, 7 scrolls | +49 % |
| PW1 breakpoint error, any code | <= 7.5 % | 5.1 % (per code 2..7 at TT: 2.9 2.7 2.4 2.2 1.9 2.5 %) | +32 % |
| PW2 plateau error, any code | <= 2 % | 0.21 %, ff 100 C 1.8 V | +90 % |
| PW3 IOUT compliance | >= 0.2 V | >= 0.4 V (the sweep's edge) at every corner | +100 % |
| PW4 supply current, largest over the 7-scroll sweep | <= 0.5 mA | 470 uA, ll -20 C 1.8 V (342 uA at x1 = 0, hand 338.6 uA) | +6 % |
| PW5 decoder, 8 codes x 6 enables, levels within 10 % of the rails | 0 errors | 0 at every corner and seed | - |
| PW6 IOUT with 000 or 111 | <= 5.7 nA | 0.28 nA, sf 100 C 1.62 V | +95 % |
| PW7 x1 scale | 26.4..39.6 mV | 28.0 (ll -20 C) .. 38.2 mV (hh 100 C) | +3.5 % |
| PX1, PX2 DC against a 0.5 mV/us transient (rising edge) | <= 2 % | 0.73 %, 0.13 % | +63 %, +93 % |
| PX5 largest supply current / hand sum at the sweep's end | 0.95..1.05 | 1.032, ss -20 C 1.62 V | +1.7 % |
| PX6 x1 scale from positions / from the ramps' widths | 0.9..1.1 | 0.962, sf 100 C 1.62 V | +6.9 % |
| PM1 Monte Carlo breakpoint sigma per cell | <= 0.375 % | 3.1 % (unmet) | 8x over |
| PM2 cell height sigma | <= 0.15 % | 3.0 % (unmet) | 20x over |
| PM3 cell slope sigma | <= 0.25 % | 4.0 % (unmet) | 16x over |

The breakpoints carry a systematic offset that falls as the code rises (2.9 % of a spacing for 2
scrolls, 1.9-2.5 % for 7 at TT); its source (about 1 % between the shift current and the thresholds
as the copies see them, or the OTA's own offset) is not traced yet. Every plateau is within 0.4 %. Under
mismatch the picture changes: per-cell errors are 8-20x what the Milestone-1 study budgeted and the
common offset of the breakpoints is 0.2 x1 units (6.7 mV) one sigma, so the study's P(all 7
scrolls within 200 us) falls from 0.9975 to 0.12 with the measured per-cell errors (offsets trimmed
to the budget) and 0.025 untrimmed; a sample's worst B2 figure averages 13.7 % (35 % at most), so
B2's 10 % holds under mismatch only once the offsets and cells are trimmed. Resizing M1:M2 and M5:M6 fourfold bought a third of the breakpoint
error; the budget itself needs a per-cell trim (or a several-fold larger Isat), which is for the
oscillator's issues to decide. Also measured and left for them: the PWL is slow. The replication
node R carries about 18 pF of gate (69 copy units of 32 um2) at Isat..8 uA and takes microseconds
to recover once x1 passes n - 1 units and R cuts off; a 0.5 mV/us ramp already shows a falling-edge
lag of up to 5.8 % of a step (tt -20 C 1.62 V). Its pole at I_R = Isat is about 1 us by hand
(18 pF x n kT/q / Isat): at tau = 50 ns this block needs to be a few hundred times faster.
