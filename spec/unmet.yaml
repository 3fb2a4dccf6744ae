# The one list of what is not met: every row of spec/spec.yaml that does not pass, and every cell,
# fault, view and milestone of the statement of work not built yet (belay/spec/deliverables.py),
# each with a plain reason. CI prints it; no release is cut while it holds an entry, and it is
# empty only when everything is built and passes. An entry that is built or passes fails CI until
# it is taken off; a row or deliverable that is neither passing nor listed fails CI too.
unmet:
  # --- rows -------------------------------------------------------------------------------------
  - {id: B1a, reason: "the oscillator (three integrators, PWL series, decoder) is not built yet. In the model, the present design (a = 0.8, b = 0.7, c = 0.7, d1 = 0.8, s = 11, tau = 50 ns) was chosen for a 200 us horizon that the specification does not allow; within the specification's 100 us (2000 tau) the seven-scroll code at nominal shows all its scrolls in 0.9525 of 400 starts and codes 2..6 in 0.995 to 1 (docs/model.md, run `python -m belay.model study --jobs 8` at commit 64f11c0229 on 2026-12-17). The coefficient set, time constant and error budget are being re-derived for 100 us."}
  - {id: B1b, reason: "the oscillator is not built yet. In the model, P(all seven scrolls within the specification's 100 us) with the present design is 0.975 at the design's error budget (400 draws, seed 201, docs/model.md, run `python -m belay.model study --jobs 8` at commit 64f11c0229 on 2026-12-17; 0.96 with other draws, seed 700) and 0.075 with the PWL series' measured per-cell errors (0.0275 with its measured common offset untrimmed too; 400 draws, seed 700, docs/belay_pwl.md, run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500): far below the 95 % the row asks once the PWL series' mismatch is in. The coefficient set, time constant and error budget are being re-derived for 100 us."}
  - {id: B2, reason: "measured on the schematic of belay_pwl only (worst 5.1 % of a breakpoint spacing at hh -20 C 1.62 V, plateaus within 0.21 %, over the 25 corners of the full list; docs/belay_pwl.md, run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500); the row holds only when it also holds after extraction of the oscillator's layout, which does not exist yet"}
  - {id: B3, reason: "only the integrator's a = 0.70 exists (row LI1); b, c, d1 need the oscillator"}
  - {id: B4, reason: "the oscillator and bias block are not built yet (the integrator alone: row LI3; the PWL series alone: row PW4)"}
  - {id: B5a, reason: "the beta-multiplier bias block is not built yet"}
  - {id: B5b, reason: "the bias mirror tree is not built yet"}
  - {id: B6, reason: "the bias start-up leg is not built yet"}
  - {id: PM1, reason: "per-cell breakpoint sigma 3.17 % of the spacing (500 seeds, docs/belay_pwl.md, run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500), 8.5x the study's 0.375 %; the M1:M2 gain mirror dominates. The budget needs about 70x the gate area or a per-cell trim; with the measured per-cell errors the model's P(7 scrolls within the specification's 100 us) is 0.075 (400 draws), and 0.0275 with the measured common offset (0.21 x1 units) untrimmed; the PWL series is being rebuilt to a new budget"}
  - {id: PM2, reason: "cell height sigma 3.05 % (500 seeds, docs/belay_pwl.md, run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500), 20x the study's 0.15 %: sub-uA sources in weak inversion copy with about 1.5 % per 100 um2 of gate; needs a per-cell trim or a larger Isat (the current and the x1 scale with it); P(7) as in PM1"}
  - {id: PM3, reason: "cell slope sigma 4.12 % (500 seeds, docs/belay_pwl.md, run `python -m belay.flow full --block belay_pwl --jobs 8` at commit 64f11c0229 on 2026-12-17, seeds 1..500), 16x the study's 0.25 %: the copy and M1:M2 gains of each cell; P(7) as in PM1"}
  # --- cells ------------------------------------------------------------------------------------
  - {id: pnp_array, reason: "the pnp_05v5 3x3 array has no generator yet (belay/layout/pnp_array.py)"}
  - {id: oscillator_layout, reason: "the oscillator is not assembled: only its lossy integrator (laid out) and its PWL series (schematic) exist"}
  - {id: bias_layout, reason: "the bias block exists neither as a schematic nor as a layout"}
  # --- faults -----------------------------------------------------------------------------------
  - {id: fault_m2_mult, reason: "M2 at multiplicity 4 exists only as a generator option of the PWL schematic, where it fails rows PW1 and B2's limit; neither the scroll row (no oscillator) nor LVS (no PWL layout) can catch it yet, and it is not a patch in tests/faults/"}
  - {id: fault_en_short, reason: "EN3 shorted to VDD exists only as a generator option of the PWL schematic (rows PW5 and B2 catch it there); the short is not in a layout, the scroll row and LVS of the oscillator do not exist, and it is not a patch in tests/faults/"}
  - {id: fault_rref_half, reason: "the bias block and its reference resistor do not exist yet"}
  - {id: fault_mim_spacing, reason: "a cut MiM spacing exists only as an option of belay/layout/mim_cap.py, not as a patch in tests/faults/ applied to a copy"}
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
