# BELAY: Bias and Element LAYout

A Python library of SKY130 layout primitives drawn with `klayout.db`, and the cells of a
programmable 2-to-7-scroll chaotic oscillator built from them. The specification is the statement
of work (copied into `tests/fixtures/statement-of-work.txt` by `make fixtures`); its rows, run
conditions and Monte Carlo counts stand in `spec/spec.yaml` exactly as it gives them.

What exists today: the central cell, the lossy gm-C integrator, taken from Hdl21 netlist through
layout, both DRC decks, LVS, extraction and extracted re-simulation, with its spec check and
datasheet; Milestone 1 (the oscillator's model, the chosen coefficient set and the hand sizing);
and the PWL series `belay_pwl` at transistor level (input OTA, class-B replication, six saturated
current-mode cells, tuning mirrors, the 3-to-8 decoder), schematic only, with its corner and Monte
Carlo benches and datasheet. What does not exist yet is listed, each item with its reason, in
`spec/unmet.yaml` (below).

## The two commands

```
make all     # the model (make model: docs/model.md, docs/sizing.md), then every block: full corners and
             # 500 Monte Carlo seeds; writes docs/<block>.md and tests/cases/<block>_results.json
             # (and docs/primitives.md: every primitive at every size signed off)
make test    # CI: the model's short gate, the short flow (CI corners, 40 Monte Carlo seeds, DRC x2, LVS,
             # extracted re-simulation, spec check, the unmet list) + pytest
```

Both create the project's own venv (`.venv`, Python 3.11, `requirements.txt`: hdl21, sky130-hdl21,
klayout, numpy, scipy, matplotlib, pyyaml, pytest) on first use. They need, on PATH: ngspice, magic,
netgen, klayout, git and a `python3` of version 3.11 or 3.12 (numpy 2.4 needs at least 3.11, hdl21 7.0.0
installs below 3.13): `.ci/check_tools`, run first by `.ci/run`, `make test` and the venv's creation,
stops with one line naming a missing tool or the wrong python3 (tests/test_check_tools.py takes each
away in turn); and the kit in
`$PDK_ROOT/sky130A` (default `PDK_ROOT=/opt/pdk`). A missing or unknown kit stops every tool with an
error that starts `nokit`. Other targets: `make corners` (the full corner list, 40 seeds), `make mc`
(CI corners, 500 seeds), `make fixtures` (copy the statement of work and the paper's extracts again).
`JOBS=N` sets the number of parallel ngspice and sign-off jobs (default: `nproc`).

CI time: 2384 s (39.7 min) for `bash .ci/run` (that is `make test`) on a clean clone of commit
5dfaee6 under `taskset -c 0,1` with an empty HOME, 2026-12-18, green, nothing else running: the
model's short gate 22 s, the short flow 1135 s (Monte Carlo seeds 1..40), pytest 1191 s (1081
tests; the slowest, the PWL's derived figures computed again from the stored full run, about 6 min).

Every package the statement of work names is served here: the netlists come from Hdl21 with
sky130-hdl21 (7.0.0, in the project venv); the plain-Python fallback writer was not needed. The
`klayout` Python module comes from PyPI into the same venv.

## What is not met: spec/unmet.yaml
One list, printed by CI (`make test`, at the end of the flow's spec check): every row of
`spec/spec.yaml` that does not pass, and every cell, fault, view and milestone of the statement of
work not built yet (`belay/spec/deliverables.py` says what "built" means for each). An entry that is
built or passes fails CI until it is taken off; a row or deliverable neither passing nor listed fails
CI too. No release is cut while the list holds an entry. Today it holds 31 entries: 17 rows (B1a, B1b, B2, B3, B4, B5a, B5b, B6, PM1 to PM6, PS1, PS2, PX7), 2 cells (the oscillator and the bias block laid out), 3 of the 5 named faults (the cut MiM spacing and the removed PNP guard ring are built), 4 views (symbol, LEF, Verilog-A model, the oscillator's datasheet) and 5 milestones (matching after extraction, Milestones 2, 3 and 4, Phase 2).

## The specification
`spec/spec.yaml` holds the statement of work's rows B1a..B6 and S1, S2 with its own figures and its
words quoted exactly (`sow:`), and each cell's own rows with their basis. Nothing in it is revised:
the scroll benches are 100 us, Monte Carlo runs 40 fixed seeds in CI and 500 by `make mc` for every
block. Row B1b is judged as a share: at least 38 of every 40 extracted samples at 1.62 V show seven
scrolls (38 of 40 and 475 of 500 pass; 37 of 40, 474 of 500 and 38 of 500 fail). A row whose figure
is missing at any corner, view or sample in its scope fails, naming the row, the corner and the
figure. Corners: typical TT 27 C 1.8 V; CI: TT, SS 100 C 1.62 V, FF -20 C 1.8 V and the kit's R/C
corners HH 100 C 1.62 V and LL -20 C 1.8 V; full: the statement of work's TT, SS, FF, SF and the
kit's LL, HH (res_xhigh_po and MiM move) at -20 and 100 C and 1.62 and 1.8 V, plus typical (25
corners); Monte Carlo at tt_mm 27 C 1.62 V. A spec file with an unknown key or a limit that is not a
number, and an unmet entry naming nothing that exists, stop the check with exit 2 and no report.

## The model, the chosen design and the hand sizing
`make model` (part of `make all`) runs `python -m belay.sim.mismatch` (the kit's threshold mismatch
of nfet/pfet pairs and 1:1 mirrors at tt_mm, eight sizes, Pelgrom fits), `python -m
belay.sim.ota_unit_bench` (the oscillator's OTA unit: input offset in Monte Carlo, Gm's phase at
the scroll frequency, DC gain; tests/cases/ota_unit_results.json), `python -m belay.model lle`,
`codes`, `study` and `doc` (docs/model.md with its PNGs), and `python -m belay.sizing`
(docs/sizing.md). `python -m belay.model bench` prints the model's speed.
- `belay/model/system.py`: x1' = x2, x2' = x3, x3' = -a x1 - b x2 - c x3 + d1 f(x1) - k x4 with
  f(x) = sum_j sat(s (x - c_j)), c_j = 2j - (n-2), in integrator time constants; the offset servo
  x4' = (x1 + of + v)/T held within |k x4| <= x4_limit; a first-order lag tp of the PWL output and
  a pole te on each integrator's input; per-draw errors (each cell's breakpoint, height and slope, a
  gain on each coefficient, an offset on each x1 path and on the servo, a leak of the first two
  integrators); fixed-step RK4 over a whole batch of draws at once. With the servo off and no lags
  it gives the earlier model's figures bit for bit (tests/test_model.py).
- `belay/model/lyapunov.py`: the variational equation with Gram-Schmidt renormalisation.
- `belay/model/scrolls.py`: the scroll counter for a sampled x1(t) of unknown offset and gain (it
  will read the circuit's transients) and the exact criterion on known equilibria, which the servo
  moves; the study counts with the exact one and reports the waveform counter's reading beside.
- `belay/model/study.py`: P(all n scrolls visited within T) for a case (code, set, errors, servo,
  lags).
- `spec/design.yaml`: the design choice (tau, the 100 us bench, a set a, b, c, d1, s per code, the
  servo, the one-sigma error budget, the lags allowed, the x1 scale, the kit's A_vt) with the
  study's figures behind it; `belay/design.py` reads and checks it.
- `belay/sizing.py`: unit counts, MiM, x1 swing, PWL currents per code, Pelgrom areas, the servo,
  the errors as built against the budget and what the budget costs, current and area, each
  recomputed a second way in `tests/test_sizing.py`.

Results (docs/model.md, from `python -m belay.model codes --jobs 2` at commit 4811511ae2, `lle` at
18aece9057 and `study --jobs 2` at 781661bfe6, on 2026-12-17, 400 draws a case, seeds as the doc
lists; docs/sizing.md from `python -m belay.sizing`): tau = 50 ns, so the specification's 100 us
is 2000 tau. Without help the seven-scroll walk is biased by every error that moves the equilibria:
at the design's budget P(all 7 within 100 us) is 0.1725. The offset servo (T = 400 tau, k = 0.7,
|k x4| <= 0.5), reading x1 through the PWL series' input, lifts it to 1.0, and every code 2..7 to
1.0; the whole budget holds P(7) >= 0.99 up to 1.5 times itself. Codes 3..7 keep a = 0.8, b = c =
0.7, d1 = 0.8; code 2 takes the statement of work's 0.7 (the other lets 25 of 400 draws escape at
twice the budget); s = 11 (the Ioffin/Isat ratio of PVT-Robust CMOS Programmable Chaotic
Oscillator (Electronics 2018), Section 4). The budget (one sigma): breakpoints 0.5 % of the spacing,
heights 0.4 %, slopes 1.5 %, d1/a 0.3 %, b and c 0.5 %, the loop's offset 0.1 x1 units, the
servo's 0.05, integrator leak 0.15 %/tau; lags: PWL 0.05 tau (2.5 ns), integrator pole 0.05 tau.
As built at the study's commit (the PWL series before its rebuild; `docs/belay_pwl.md` has today's), the PWL series' Monte Carlo errors are 3 to 11 times the budget and the OTA unit's pole
is 0.556 tau (its 64/2 um pMOS load): with the servo, P(7) with the built matching is 0.4625
(0.005 without), and with the built pole every draw diverges. The largest Lyapunov exponents at
a = b = c = d1 = 0.7 with s = 11 are 0.099, 0.129, 0.143, 0.149, 0.153, 0.153 for 2..7 scrolls
against the published 0.105, 0.138, 0.142, 0.135, 0.148, 0.148 (Section 2; printed, not gated);
docs/model.md gives each code's exponent and x1 peak with and without the servo. The sizing: 534 uA
at 1.8 V and about 0.14 mm2 with the servo's 20 pF. Until the oscillator shows its scrolls, rows
B1a and B1b stand on the unmet list with these figures.

CI runs `python -m belay.model short` first: of 100 fixed-seed draws (seed 500) of code 7 at the
design's budget, with the servo and the lags at their budget, at least 95 must show seven scrolls
within the specification's 100 us (100 of 100 do; `python -m belay.model short` at commit
7e21142 on 2026-12-17, one core, 31 s). `python -m belay.model bench` at the same commit: 0.77
million trajectory-steps a second on one core with the servo and the lags, 49 s for a 400-draw case
over 2000 tau; the study's 163 cases took 2526 s on two processes (its first 25 minutes beside a CI
run on the same two cores). scipy (the second, adaptive solver the RK4 is tested
against) and matplotlib (the plots) join the venv.

## The flow
`python -m belay.flow short|corners|mc|full|check|rederive [--block NAME]` takes every block declared in
`belay/blocks.py` (one entry each: schematic writer, layout writer, bench, reference views, layout
and derived figures, datasheet columns) through the same stages: netlist, layout, Magic drc(full)
and KLayout DRC side by side, extraction (LVS and parasitic), strict LVS, layout figures, benches
of the schematic and extracted views at the mode's corners and Monte Carlo seeds on all cores (a
progress line per finished job), derived figures, then the spec check of all blocks and the
datasheets. Each block writes `build/<block>/results.json` with the record of its run (command,
commit, date, seeds), which its datasheet prints; the spec check writes `build/spec_report.json`
(every row's id, block, status, limit, worst value, where, margin, and the unmet list). `check`
judges stored results again without simulating; `rederive` computes the derived figures of the
stored full runs (tests/cases/<block>_results.json) again with today's code, keeps the run's record
and adds the record of this step (`derive_run`, printed by the datasheet). With `--block`, the other blocks' rows print as
"not run"; `short` (CI) fails when a declared block was not run. Any FAIL exits 1, bad input 2.
The block `primitives` (`belay/primitive_signoff.py`, `--block primitives`) signs off every size of
every layout primitive in `tests/cases/primitive_sizes.yaml` side by side: both DRC decks, strict
LVS against the primitive's Hdl21 schematic, the pnp guard-ring check, the area; a failing size
fails the run. `full` writes `docs/primitives.md` and `tests/cases/primitives_results.json`. The
sign-off of a laid-out block also runs the layout checks of its kind (the pnp guard ring), and a
failed check fails the run.

## How the gates are held
- `tests/test_spec_sow.py` reads the statement of work's limits, sample count, bench length, words,
  corners and Monte Carlo counts from `tests/fixtures/statement-of-work.txt` and holds
  `spec/spec.yaml` against them; any difference fails, and each kind is planted on a copy of the
  table (a limit moved by 0.1 % either way, a min stored as a max, a row missing, a bench length,
  corner or count changed, a revision, changed words). `tests/test_spec_limits.py` holds the cells'
  limits against `tests/cases/spec_limits.yaml` and gives every limit of every row a value just
  inside (passes) and just past (fails) on each side and for each kind of value it judges (corner,
  Monte Carlo sample, count, share).
- The spec check holds each block's results against its mode (row COV): every corner run in every
  view, the mode's seed count at the mismatch corner, distinct seeds, no two samples identical, and
  every figure a row of the block scopes present. `tests/test_spec_check.py` plants a figure removed
  at one corner and in one Monte Carlo sample while the rest pass, the share boundaries of B1b, a
  deliverable built but still listed and one neither built nor listed, and garbled spec, unmet and
  results files.
- Each figure of the integrator has a second route, held by the LX rows in every run (LX1 is
  Kirchhoff's law on one operating point, LX2 a hand sum, LX3..LX10 other analyses of the same
  netlist); the PWL's by the PX rows (a slow transient triangle against the DC sweep, the enables
  seen through the transfer's step count, the supply current against the hand sum of its branches,
  the x1 scale from the breakpoints' positions against the ramps' widths of the same sweep, the small
  step's effective lag against an AC analysis's group delay at the same point: row PX7), and
  `tests/test_pwl_bench.py` feeds the PWL figures transfers built by hand with planted errors (a
  factor of 2, a swapped sign, a min for a max each show).
- Planted faults are patches, `tests/faults/<name>.patch`, each opening with the words that it is a
  deliberate test bug, what it damages and what must catch it; `tests/faults/apply.py` copies
  belay/ and spec/ into a temporary folder, applies one patch with `git apply` there and runs the
  generator of the copy (a patch that is not a diff, names a file the copy lacks or does not apply
  stops it, naming the patch and the file). The product has no fault option (tests/test_faults.py
  greps belay/ for one). The fixed list, run on every design:

  | patch | damages | caught by (test) |
  |---|---|---|
  | fb_units | OTA_fb drawn with 5 units instead of 7 | LVS; row LI1 after extraction (test_lossy_integrator_layout, test_planted_fault_ratio) |
  | met1_spacing | an IBIAS met1 pad 0.1 um from a VSS finger | both DRC decks, met1 spacing only (test_lossy_integrator_layout) |
  | out_short | a met2 bridge from OUT to d1 | LVS (test_lossy_integrator_layout) |
  | out_open | a 1 um gap in the OUT bus | LVS with the extra net named; both DRC decks clean (test_lossy_integrator_layout) |
  | m2_mult | every PWL cell's M2 at multiplicity 4 instead of 12 | rows PW1, B2's limit and PF1, the code-7 forecast (test_pwl_faults) |
  | en_short | EN3 shorted to VDD in the PWL schematic | row PW5 (5 wrong enables) and B2 (test_pwl_faults) |
  | mim_spacing | MiM units 0.83 um apart (capm.2a asks 0.84), in the row placement draw_mim_cap and draw_mim_array share | both DRC decks, capm.2a only, with its counts: 1 and 1 on a 2 x 1 cap, 12 and 12 on a 1:2 array (test_mim_cap) |
  | pnp_guard_ring | the p-tap guard ring of the pnp_05v5 array not drawn | the guard-ring layout check (`belay/signoff/ring_check.py`, part of the sign-off of any cell with a pnp); both DRC decks pass the damaged copy (test_pnp_array) |

  The statement of work's M2 and enable faults in the layout (caught by the scroll row and LVS),
  and the reference resistor halved stand on the unmet list.
- `tests/test_lvs_damage.py`: on every laid-out block, a copy of its schematic with one device's W
  or L (a MOSFET's W and L, a resistor's L, a MiM's W, each with its parallel group) moved by 1.5
  times the tolerance the kit's Netgen setup gives it (read from sky130A_setup.tcl: 1 %) fails LVS,
  by 0.5 times passes; two ports exchanged in the top subckt line fail. LVS compares the two subckt
  lines' pins in order, and the extraction lists the layout's ports in the block's declared order.
- `tests/test_lvs_rules.py` gives each strict-LVS rule a fault only it catches; `tests/test_drc_rules.py`
  plants faults only Magic's full deck, KLayout's FEOL part, its BEOL part, its offgrid check and its
  floating_met check catch (the KLayout deck runs with feol, beol, offgrid and floating_met on).
- A check that cannot run fails. `tests/test_garbled_*.py` feed every reader a broken input and
  expect an error naming it: the ngspice runner (a non-zero exit, no completion marker, a singular
  matrix, an `Error` line inside `.control`, a time step too small, ngspice not on PATH), the bench
  readers (a missing or garbled RESULT line, a missing, empty or unparsable wrdata file), Magic DRC
  and extraction, the KLayout report, Netgen's report and JSON, the spec CLIs (exit 2), the PWL CLI
  (a missing breakpoint exits 2), a compliance range clipped by its sweep, and Monte Carlo
  statistics of fewer than 2 samples.
- Worst values in both orders: `tests/test_worst_both_orders.py` gives every worst, least and
  greatest value two unequal inputs in both orders (each was checked to fail with min and max
  exchanged in the code); `tests/test_spec_one_place_fails.py` plants one value just past every
  binding row's limit at one place (pre or post, the typical or a second corner, one Monte Carlo
  sample, a count's view) while the rest pass, and the limit itself and just inside pass.
- Code changes a mutation audit found passing CI are caught: `tests/test_pwl_analyse.py` builds a
  PWL run folder by hand with planted errors (the second routes PX1, PX2, PX3, PX6 and the
  compliance tolerance), `tests/test_mismatch.py` reads a hand-made sweep file column by column, and
  `tests/test_model_cli.py` holds the model's short gate to the design's case, the specification's
  bench and row B1b's share, and makes it fail on the as-built errors.
- `tests/test_datasheet.py` rewrites the committed datasheet from `tests/cases/<block>_results.json`
  and compares; it checks that the datasheet names its run at the top and under every picture, and
  the datasheet's columns against each other and hand numbers.

## Layout of the repository
- `belay/layout/`: one module per primitive: `via_stack`, `mosfet` (multi-finger, contacts, the
  junction areas of a finger plan, a contacted tap strip between stacked rows), `guard_ring` (p tap
  and n-well rings, any size), `diff_pair` (interdigitated with dummies, optional separate sources),
  `current_mirror` (two-row common centroid with dummies, 1:1, 1:N, several outputs), `mim_cap`
  (cap_mim_m3_1 arrays: common-centroid ratioed groups in one mirrored row, a ring of dummy units),
  `poly_resistor` (res_xhigh_po_0p35 strips in series and parallel with end dummies), `pnp_array`
  (the pnp_05v5 W3p40L3p40 drawn from the rules, 3x3 with one in the centre, in a p tap guard ring).
  Each primitive's schematic comes from Hdl21 (`schematic.py`); `primitives.py` is the registry of
  the six and reads `tests/cases/primitive_sizes.yaml`. `tech.py` holds layers and rules;
  `common.write_gds` writes a primitive's cell whole or not at all.
- `belay/cells/`: `ota.py` (the source-degenerated OTA unit, Hdl21), `lossy_integrator.py`
  (schematic, with ad/as/pd/ps as the layout draws them), `lossy_integrator_layout.py` (layout),
  `pwl.py` (the PWL series) and `decoder.py` (static CMOS, after PVT-Robust CMOS Programmable
  Chaotic Oscillator (Electronics 2018), Section 4, Table 7).
- `belay/signoff/`: Magic drc(full) and extraction (with Magic's junction double count on
  drain=source dummies mended), the pnp guard-ring layout check (`ring_check.py`: every pnp array
  inside a closed p tap ring tied to a pin), KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met), Netgen LVS with a
  strict pass rule (`judge`: unique match, no property errors, equal device/net counts and the two subckt lines' pins in the same order).
- `belay/sim/`: corners (from the spec), the ngspice runner (one thread a run, runs side by side), the integrator
  bench, the PWL bench (`python -m belay.sim.pwl_bench --code N --out DIR`: one code's transfer as CSV),
  its speed bench (`pwl_speed.py`: steps of X1 and an AC analysis) and the recorded sizing attempts
  (`python -m belay.sim.pwl_attempts`: `docs/pwl_attempts.md`).
- `belay/blocks.py`, `belay/flow.py`: the blocks and the one flow; `belay/datasheet.py`;
  `belay/runinfo.py` (the record of a run); `belay/spec/check.py` and `belay/spec/deliverables.py`.
- `spec/spec.yaml`: the one specification table and its run conditions; `spec/unmet.yaml`: the one
  list of what is not met; `spec/design.yaml`: the design choice of Milestone 1.
- `docs/`: generated datasheets (markdown + PNGs, each naming its run) and `toolchain-facts.md`.
- `tests/`: pytest. Inputs the project writes itself in `tests/cases/` (cell limits, the stored
  results of `make all`, real Netgen reports), files taken from elsewhere in `tests/fixtures/` (the
  statement of work, and the published exponents and the decoder's Table 7 from PVT-Robust CMOS
  Programmable Chaotic Oscillator (Electronics 2018)), each with the command that copied it; the
  planted faults as patches in `tests/faults/` with their runner `apply.py`.

## Layout primitives
Six primitives, five sizes each (`tests/cases/primitive_sizes.yaml`: the smallest legal, the sizes
the integrator, the PWL series and the bias use, the largest in reason, odd counts and ratios).
The run `python -m belay.flow full --block primitives --jobs 1` at commit a5ae892745 on 2026-12-18 03:08 UTC
signed off all 30 sizes: Magic drc(full) 0, KLayout (feol, beol, offgrid, floating_met) 0, strict
LVS ok, the pnp guard-ring check ok at its five sizes (`docs/primitives.md`: the table and a
picture of each primitive). CI runs the same in its short flow, and pytest signs off every size
again with its second routes: `tests/test_primitives.py` (mirror, pair, resistor, ring: the
extracted W, L and fingers against the size, the gate area from the GDS against the extraction, each
resistor's ohms from the drawn shapes and the kit model's sheet and head resistance against ngspice
on the schematic and on the extraction, within 2 %), `tests/test_mim_array.py` (each group's
extracted capacitance, simulated at 1 MHz, against area and perimeter of the drawn plates, within
1 %; both use the kit's capacitance law, so they hold the drawn sizes and the grouping, not the
model) and `tests/test_pnp_array.py` (nine devices extracted as the kit's W3p40L3p40, the emitter
area, the 1:8 split). Each primitive's two LVS damages (W or L 1.5 times the Netgen setup's
tolerance fails, 0.5 times passes; two ports swapped fails) are in the same files; the pnp's W and
L are in its model name, so there the damage is the other pnp size, and the ring has no device.

## The lossy integrator
C dx/dt = gm_in (VINP - VINN) - gm_fb x, x = OUT - VREF. OTA unit: nMOS pair W=8 L=1 with a
res_xhigh_po_0p35 L=50 degeneration resistor between its sources, two nMOS tail sinks W=32 L=2
(2 uA each), pMOS mirror load W=64 L=2. OTA_in = 10 units, OTA_fb = 7 units (a = 0.70), four
23x23 um cap_mim_m3_1 in parallel (4.30 pF by hand): C/gm_in ~ 0.11 us. IBIAS = 2 uA, VREF = 0.975 V.

The datasheet `docs/lossy_integrator.md` holds every figure. The figures below come from the run
`python -m belay.flow full --block lossy_integrator --jobs 1` at commit ff7022df81 on 2026-12-18
00:50 UTC (25 corners pre and post layout, Monte Carlo seeds 1..500 at tt_mm 27 C 1.62 V); worst
cases over all of them:

| row | limit | worst, where | margin |
|---|---|---|---|
| LI1 gm_fb/gm_in | 0.63..0.77 | 0.740, post-layout Monte Carlo seed 70 | +3.9 % |
| LI2 C/gm_in at TT | 50..200 ns | 114.6 ns post layout | +42.7 % |
| LI3 supply current at TT 1.8 V | <= 100 uA | 67.7 uA | +32 % |
| LI4a OTA_in linear range | >= +/-0.2 V | +/-0.285 V, post sf -20 C 1.62 V | +42 % |
| LI4b OTA_fb linear range | >= +/-0.2 V | +/-0.23 V, pre ss -20 C 1.62 V | +15 % |
| LI7 MiM on OUT, simulated from the extraction / hand | 0.98..1.02 | 0.9966 | +1.7 % |
| LI8 C the layout adds on OUT (junctions + wiring) / MiM | <= 0.10 | 0.0966 | +3.4 % |

The ratio sits about 4 % above 0.70: gm_fb is measured as the whole loss on OUT, which adds the
output conductance of both OTAs to OTA_fb's 7 units. Second routes, same run (rows LX1..LX11, every
corner and sample): supply current against the VSS return (1.000) and the hand figure 70 uA (worst
0.941); gm_in and gm_fb against 1 kHz AC (within 2 %); ratio x closed-loop gain (worst 0.998); tau
against C/gm_in (worst 0.941: OTA_fb's mirror pole) and against a step response (worst 1.013);
offset free against held (7 uV apart at most); linear ranges against AC at bias points (4 mV apart
at most); post-minus-pre C on OUT against Magic's wiring cap on OUT (1.207). Sign-off: 0 Magic and
0 KLayout DRC errors, strict LVS match (22/22 devices, 13/13 nets), 14,831 um2.

## The PWL series `belay_pwl` (schematic)
IOUT = d1 f(x1) as a current sourced out of IOUT (held near VREF); A B C select n = 4A + 2B + C + 1
scrolls after PVT-Robust CMOS Programmable Chaotic Oscillator (Electronics 2018), Section 4, Table 7,
and 000 and 111 switch it off (IOUT = 0). Pins: VDD VSS IBIAS X1 VREF IOUT A B C. The topology is the
project's own, after the paper's Figures 5-7 and 10-11; each choice with its reason in
`belay/cells/pwl.py`:
- input OTA of 8 half-scale units (G_a = a gm_u) into a pMOS diode MR; a code shift of (n - 1) Isat
  at R (sinks switched by A, B, C) so the six cells keep fixed thresholds (2k + 1) s Isat + Isat;
  class-B replication (a copy of 11/3 I_R per cell);
- cell k after the paper's Figure 5 (Section 3): M1:M2 = 4:12 (the statement of work's "M2 at 12"),
  M1/M2 16/4 um, M3/M4 4/8 um, the threshold compared after M2, M6 into IOUT against Ioffout = Isat;
- the static sources long for matching: the Isat family in pMOS 6/10 um, the nMOS sinks 6/20 um
  (IBIAS diode 28 of them, one Isat 8); every source and precision mirror a low-voltage cascode;
- per-code programming (spec/design.yaml): the 2-scroll code's set a = d1 = 0.7 against 0.8 for
  codes 3..7 by one of the 8 OTA units and one of the 8 sinks of each Isat (the feed, the C shift)
  switched by the decoder's 2-scroll select, so G_a and Isat fall together and the x1 scale stays;
- Isat = IBIAS x 2/7 = 0.5714 uA, x1_scale = Isat / G_a (33 mV by design).

The figures below come from the run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18 00:41 UTC, seeds 1..500 (500), corners 25 (Monte Carlo at tt_mm 27 C 1.62 V, seven scrolls);
`docs/belay_pwl.md` holds every figure.

| row | limit | worst, where | margin | status |
|---|---|---|---|---|
| B2 breakpoints and plateaus (10 %; listed until the layout exists) | <= 0.1  | 0.0488 , sf_m20C_1.62V | +51.2 % | unmet |
| PW1 breakpoint error, any code | <= 0.075  | 0.0488 , sf_m20C_1.62V | +34.9 % | pass |
| PW2 plateau error, any code | <= 0.02  | 0.00166 , ff_m20C_1.8V | +91.7 % | pass |
| PW3 IOUT compliance | >= 0.2 V | 0.288 V, ss_100C_1.62V | +44.0 % | pass |
| PW4 largest supply current | <= 500 uA | 459 uA, ll_100C_1.8V | +8.2 % | pass |
| PW5 decoder errors (every corner and seed) | <= 0  | 0 , tt_27C_1.8V | +0.0 % | pass |
| PW6 IOUT with 000 or 111 | <= 5.7 nA | 0.276 nA, sf_100C_1.62V | +95.2 % | pass |
| PW7 x1 scale | >= 26.4 <= 39.6 mV | 37.7 mV, hh_100C_1.62V | +4.7 % | pass |
| PX1 DC against a 0.5 mV/us triangle, breakpoints | <= 0.02  | 0.01 , ll_100C_1.8V | +49.9 % | pass |
| PX2 the same, plateaus | <= 0.02  | 0.00209 , tt_m20C_1.62V | +89.6 % | pass |
| PX4 supply / hand sum at x1 = 0 | >= 0.95 <= 1.05  | 1.02 , ff_100C_1.8V | +3.3 % | pass |
| PX5 largest supply / hand sum | >= 0.95 <= 1.05  | 0.99 , sf_m20C_1.62V | +4.2 % | pass |
| PX6 x1 scale from positions / from widths | >= 0.9 <= 1.1  | 0.982 , sf_100C_1.62V | +9.1 % | pass |
| PX7 small step's lag / AC group delay | >= 0.8 <= 1.25  | 1.53 , ll_m20C_1.62V | -22.7 % | unmet |
| PF1 codes the model's forecast misses at a corner | <= 0  | 0 , tt_27C_1.8V | +0.0 % | pass |
| PS1 settling to 10 % of a step, slowest step | <= 5.756 ns | 3e+03 ns, tt_27C_1.8V | -52010.8 % | unmet |
| PS2 wrong-way excursion / step | <= 0.1  | 0.546 , ll_m20C_1.8V | -446.1 % | unmet |
| PM1 breakpoint sigma, worst cell | <= 0.005  | 0.0265 , pre | -430.3 % | unmet |
| PM2 height sigma, worst cell | <= 0.004  | 0.00949 , pre | -137.4 % | unmet |
| PM3 slope sigma, worst cell | <= 0.015  | 0.0171 , pre | -14.0 % | unmet |
| PM4 P(7 within 100 us) with the measured errors | >= 0.99  | 0.858 , pre | -13.4 % | unmet |
| PM5 common offset sigma | <= 0.1 x1 units | 0.141 x1 units, pre | -41.0 % | unmet |
| PM6 common height sigma | <= 0.003  | 0.0089 , pre | -196.7 % | unmet |

PM1-PM6 and PS1-PS2 hold the design's budget (spec/design.yaml), not limits of the specification.
Per cell (500 seeds), breakpoint sigma at -5..+5: 2.24 %, 2.65 %, 2.61 %, 1.89 %, 1.12 %, 1.05 %; height 0.93 %, 0.91 %, 0.91 %, 0.95 %, 0.90 %, 0.94 %; slope 1.56 %, 1.52 %, 1.57 %, 1.71 %, 1.64 %, 1.66 % (the previous design: 3.17 %, 3.05 %, 4.12 % pooled). The model's P(all seven scrolls within
100 us) with these errors is 0.8575 (400 draws; 0.5425 before). Every corner's own systematic errors in the model
(row PF1, 40 starts a code and corner) miss no code at any corner: every code and corner has at least 0.975 of its starts show all its scrolls.
Speed at tt 27 C 1.8 V: small-step lag 537 ns (AC group delay 460 ns, -3 dB at 0.6 MHz);
the slowest step, out of the cut-off beyond the outer breakpoint, does not settle within its 3 us hold at
22 of 25 corners (those tie at the hold). The design allows 2.5 ns of lag. `docs/sizing.md`
computes why sizing cannot close the gap (the budget's matching on the replication node is 24 pF of gate,
whose pole at 1.6 ns asks 7.7 mA), and `docs/pwl_attempts.md` records four sizings that trade one for the
other (`python -m belay.sim.pwl_attempts --seeds 20 --jobs 2` at commit c85557dd74 on 2026-12-18).
Supply current: 340 uA at x1 = 0 and 459 uA at most (row PW4).
