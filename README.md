# BELAY: Bias and Element LAYout

A Python library of SKY130 layout primitives drawn with `klayout.db`, and the gm-C cells of a
programmable 2-to-7-scroll chaotic oscillator built from them (brief: `../shared/reference/statement-of-work.txt`).
This release holds the central cell, the lossy gm-C integrator, taken from Hdl21 netlist through
layout, both DRC decks, LVS, extraction and extracted re-simulation, with its spec check and datasheet.

## The two commands

```
make all     # build, sign off and characterise every corner + 200 MC seeds; writes docs/lossy_integrator.md
make test    # CI: short flow (TT/SS/FF, 20 MC seeds, DRC x2, LVS, extracted re-sim, spec check) + pytest
```

Both create the project's own venv (`.venv`, Python 3.11, `requirements.txt`: hdl21, sky130-hdl21,
klayout, numpy, pyyaml, pytest) on first use. They need, on PATH: ngspice, magic, netgen, klayout;
and the kit in `$PDK_ROOT/sky130A` (default `PDK_ROOT=/opt/pdk`). A missing or unknown kit stops
every tool with an error that starts `nokit`. `.ci/run` runs `make test` and prints the wall time
(measured on a clean clone: 304 s on 2 cores under `taskset -c 0,1`, venv set-up included).
Other targets: `make corners` (TT, SS, FF, SF at -20/100 C and 1.62/1.8 V), `make mc` (200 seeds).
`JOBS=N` sets the number of parallel ngspice/sign-off jobs (default: `nproc`).

Every package the brief names is served here: the netlists come from Hdl21 with sky130-hdl21
(7.0.0, in the project venv); the plain-Python fallback writer was not needed. The `klayout`
Python module comes from PyPI into the same venv.

## Layout of the repository
- `belay/layout/`: one module per primitive: `via_stack`, `mosfet` (multi-finger, contacts),
  `guard_ring`, `diff_pair` (interdigitated, optional separate sources), `current_mirror`
  (two-row common centroid with dummies), `mim_cap` (cap_mim_m3_1, arrays), `poly_resistor`
  (res_xhigh_po_0p35 strips with end dummies). `tech.py` holds layers and rules.
- `belay/cells/`: `ota.py` (the source-degenerated OTA unit, Hdl21), `lossy_integrator.py`
  (schematic), `lossy_integrator_layout.py` (layout, with the planted-fault options).
- `belay/signoff/`: Magic drc(full) and extraction, KLayout `sky130A_mr.drc` (feol, beol, offgrid),
  Netgen LVS with a strict pass rule (unique match, no property errors, equal device/net counts and pins).
- `belay/sim/`: corners, the ngspice runner (one thread a run, runs side by side), the integrator bench.
- `belay/flow.py`: the staged flow behind `make all` / `make test`; `belay/datasheet.py`.
- `spec/spec.yaml`: the one specification table (every brief row plus each cell's rows);
  `spec/unmet.yaml`: the one list of figures not yet met, with reasons, printed by CI.
- `docs/`: generated datasheets (markdown + layout PNG).
- `tests/`: pytest. Inputs the project writes itself go in `tests/cases/`, files taken from elsewhere in
  `tests/fixtures/`; none is needed yet (every test builds its layouts and netlists in a temporary folder).

## The lossy integrator
C dx/dt = gm_in (VINP - VINN) - gm_fb x, x = OUT - VREF. OTA unit: nMOS pair W=8 L=1 with a
res_xhigh_po_0p35 L=50 degeneration resistor between its sources, two nMOS tail sinks W=32 L=2
(2 uA each), pMOS mirror load W=64 L=2. OTA_in = 10 units, OTA_fb = 7 units (a = 0.70), four
23x23 um cap_mim_m3_1 in parallel (4.3 pF): C/gm_in ~ 0.1 us. IBIAS = 2 uA, VREF = 0.975 V.
The datasheet `docs/lossy_integrator.md` (written by `make all`: 17 corners pre and post layout,
200 Monte Carlo seeds) holds every figure; worst cases over all of them:

| row | limit | worst, where | margin |
|---|---|---|---|
| gm_fb/gm_in | 0.63..0.77 | 0.740, post-layout MC seed 149 (corners 0.725..0.730) | +3.9 % |
| C/gm_in at TT | 50..200 ns | 105.5 ns pre, 115.4 ns post | +42 % |
| supply current at TT 1.8 V | <= 100 uA | 67.7 uA | +32 % |
| OTA_in linear range | >= +/-0.2 V | +/-0.285 V, sf -20 C 1.62 V (+/-0.735 V at TT) | +42 % |
| OTA_fb linear range | >= +/-0.2 V | +/-0.23 V, ss -20 C 1.62 V | +15 % |

The ratio sits 3.6-4.3 % above 0.70 at every corner: gm_fb is measured as the whole loss on OUT,
which adds the output conductance of both OTAs (about 1.1 uA/V) to OTA_fb's 7 units. Sign-off:
0 Magic and 0 KLayout DRC errors, strict LVS match (22/22 devices, 13/13 nets), 14,831 um2.
