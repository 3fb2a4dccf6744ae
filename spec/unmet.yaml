# The one list of what is not met: every row of spec/spec.yaml that does not pass, and every cell,
# fault, view and milestone of the statement of work not built yet (belay/spec/deliverables.py),
# each with a plain reason. CI prints it; no release is cut while it holds an entry, and it is
# empty only when everything is built and passes. An entry that is built or passes fails CI until
# it is taken off; a row or deliverable that is neither passing nor listed fails CI too.
unmet:
  # --- rows -------------------------------------------------------------------------------------
  - {id: B1a, reason: "the oscillator (three integrators, the PWL series with its decoder, the offset servo) is not built yet. In the model (docs/model.md: run `python -m belay.model study --jobs 2` at commit 781661bfe6 on 2026-12-17, 400 draws a case, seeds as the doc lists) every code 2..7 shows all its scrolls within 100 us in 1.0 of the draws at the design's budget with the servo (without it 0.9975, 0.52, 0.4175, 0.3575, 0.24, 0.1725), and 1.0, 0.9875, 0.9175, 0.7625, 0.6175, 0.4625 with the errors as built (the PWL series' and the oscillator OTA unit's Monte Carlo, the lags at their budget); with the OTA unit's measured integrator pole (te = 0.556 tau) every seven-scroll draw diverges. The scroll counter that will read the circuit's transients (belay.model.scrolls.count) undercounts waveforms with the servo and the lags: for code 7 at the budget it reads 0.5825 where the count on the known equilibria gives 1.0; it must read them before this row is judged. The servo also widens the seven-scroll attractor (x1 peak 7.79 units against 7.28 without it): 257 mV at 33 mV/unit, 89 % of the OTA unit's worst-corner linear range, past the design's 85 % margin; the oscillator's unit needs a linear range of at least 303 mV (docs/sizing.md)"}
  - {id: B1b, reason: "the oscillator is not built yet. In the model (docs/model.md: run `python -m belay.model study --jobs 2` at commit 781661bfe6 on 2026-12-17, 400 draws a case, seeds as the doc lists), P(all seven scrolls within 100 us) is 1.0 at the design's budget with the servo (0.1725 without), 0.4625 with every error as built, 0.5425 with the PWL series' measured errors and the OTA unit's offsets (row PM4, 400 draws, seed 700), and 0 with the OTA unit's measured integrator pole: far below the 38 of 40 samples the row asks until the PWL series and the OTA unit meet the budget (docs/sizing.md)"}
  - {id: B2, reason: "measured on the schematic of belay_pwl only (worst 5.1 % of a breakpoint spacing at hh -20 C 1.62 V, plateaus within 0.21 %, over the 25 corners of the full list; docs/belay_pwl.md, run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500); the row holds only when it also holds after extraction of the oscillator's layout, which does not exist yet"}
  - {id: B3, reason: "only the integrator's a = 0.70 exists (row LI1); b, c, d1 need the oscillator"}
  - {id: B4, reason: "the oscillator and bias block are not built yet (the integrator alone: row LI3; the PWL series alone: row PW4)"}
  - {id: B5a, reason: "the beta-multiplier bias block is not built yet"}
  - {id: B5b, reason: "the bias mirror tree is not built yet"}
  - {id: B6, reason: "the bias start-up leg is not built yet"}
  - {id: PM1, reason: "per-cell breakpoint sigma 3.17 % of the spacing (500 seeds; docs/belay_pwl.md: run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500), 6.3x the design's budget of 0.5 %; the M1:M2 gain mirror dominates. The budget needs about 620 um2 of pfet gate a copy and Ioffin device (docs/sizing.md) or a per-cell trim; the PWL series is to be rebuilt to it"}
  - {id: PM2, reason: "cell height sigma 3.05 % (500 seeds; docs/belay_pwl.md: run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500), 7.6x the design's budget of 0.4 %: sub-uA sources in weak inversion; needs a larger Isat or device area (docs/sizing.md) or a per-cell trim"}
  - {id: PM3, reason: "cell slope sigma 4.12 % (500 seeds; docs/belay_pwl.md: run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500), 2.7x the design's budget of 1.5 %: the copy and M1:M2 gains of each cell"}
  - {id: PM4, reason: "0.5425 against 0.99: the model's P(all seven scrolls within 100 us) with this block's measured errors (per cell: breakpoint 3.17 %, height 3.05 %, slope 4.12 %; common height 2.76 %, common offset 0.21 x1 units) and the oscillator OTA unit's measured offsets and gains, the design's servo and lags, 400 draws, seed 700 (docs/belay_pwl.md: run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500; derived figures computed again by `python -m belay.flow rederive --block belay_pwl` at commit b5450a9660 on 2026-12-17). With the servo the offsets cost little; the per-cell breakpoints and heights and the common height do (docs/model.md, each error alone)"}
  # --- cells ------------------------------------------------------------------------------------
  - {id: pnp_array, reason: "the pnp_05v5 3x3 array has no generator yet (belay/layout/pnp_array.py)"}
  - {id: oscillator_layout, reason: "the oscillator is not assembled: only its lossy integrator (laid out) and its PWL series (schematic) exist"}
  - {id: bias_layout, reason: "the bias block exists neither as a schematic nor as a layout"}
  # --- faults -----------------------------------------------------------------------------------
  - {id: fault_m2_mult, reason: "M2 at multiplicity 4 is a patch (tests/faults/m2_mult.patch) applied to a copy of the PWL schematic's source, where rows PW1 and B2's limit catch it; the scroll row (no oscillator) and LVS (no PWL layout) the statement of work names cannot catch it yet"}
  - {id: fault_en_short, reason: "EN3 shorted to VDD is a patch (tests/faults/en_short.patch) applied to a copy of the PWL schematic's source, where row PW5 (and B2 for codes 2..4) catches it; the statement of work asks for the short in the layout, caught by the scroll row and LVS, and neither the oscillator nor its layout exists yet"}
  - {id: fault_rref_half, reason: "the bias block and its reference resistor do not exist yet"}
  - {id: fault_pnp_guard_ring, reason: "the pnp_05v5 3x3 array and its guard ring do not exist yet"}
  # --- views (Milestone 4) ----------------------------------------------------------------------
  - {id: view_symbol, reason: "the oscillator is not built: no xschem symbol"}
  - {id: view_lef, reason: "the oscillator is not laid out: no LEF"}
  - {id: view_verilog_a, reason: "no Verilog-A model of the oscillator yet"}
  - {id: view_datasheet, reason: "the oscillator is not built: no datasheet (the integrator's and the PWL series' exist)"}
  # --- milestones -------------------------------------------------------------------------------
  - {id: matching_after_extraction, reason: "no bench yet checks the extracted mirror and pair layouts for Monte Carlo matching"}
  - {id: milestone_2, reason: "five primitives pass DRC and LVS at three sizes; the pnp_05v5 array and the matching after extraction are missing (listed above)"}
  - {id: milestone_3, reason: "the oscillator and the bias block are not laid out (listed above)"}
  - {id: milestone_4, reason: "none of the hand-over views exists (listed above)"}
  - {id: phase_2, reason: "master-slave synchronisation of two cores is not started"}
