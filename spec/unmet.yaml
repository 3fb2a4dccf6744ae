# The one list of what is not met: every row of spec/spec.yaml that does not pass, and every cell,
# fault, view and milestone of the statement of work not built yet (belay/spec/deliverables.py),
# each with a plain reason. CI prints it; no release is cut while it holds an entry, and it is
# empty only when everything is built and passes. An entry that is built or passes fails CI until
# it is taken off; a row or deliverable that is neither passing nor listed fails CI too.
unmet:
  # --- rows -------------------------------------------------------------------------------------
  - {id: B1a, reason: "the oscillator (three integrators, the PWL series with its decoder, the offset servo) is not built yet. In the model (docs/model.md: run `python -m belay.model study --jobs 2` at commit 781661bfe6 on 2026-12-17, 400 draws a case, seeds as the doc lists) every code 2..7 shows all its scrolls within 100 us in 1.0 of the draws at the design's budget with the servo (without it 0.9975, 0.52, 0.4175, 0.3575, 0.24, 0.1725), and 1.0, 0.9875, 0.9175, 0.7625, 0.6175, 0.4625 with the errors as built (the PWL series' and the oscillator OTA unit's Monte Carlo, the lags at their budget); with the OTA unit's measured integrator pole (te = 0.556 tau) every seven-scroll draw diverges. The scroll counter that will read the circuit's transients (belay.model.scrolls.count) undercounts waveforms with the servo and the lags: for code 7 at the budget it reads 0.5825 where the count on the known equilibria gives 1.0; it must read them before this row is judged. The servo also widens the seven-scroll attractor (x1 peak 7.79 units against 7.28 without it): 257 mV at 33 mV/unit, 89 % of the OTA unit's worst-corner linear range, past the design's 85 % margin; the oscillator's unit needs a linear range of at least 303 mV (docs/sizing.md); the rebuilt PWL series (its datasheet: run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners) lags by 537 ns on a small step where the design allows 2.5 ns (row PS1), and with its measured lag the model loses every seven-scroll draw (docs/pwl_attempts.md)"}
  - {id: B1b, reason: "the oscillator is not built yet. In the model (docs/model.md: run `python -m belay.model study --jobs 2` at commit 781661bfe6 on 2026-12-17, 400 draws a case, seeds as the doc lists), P(all seven scrolls within 100 us) is 1.0 at the design's budget with the servo (0.1725 without), 0.4625 with every error as built, 0.5425 with the PWL series' measured errors and the OTA unit's offsets (row PM4, 400 draws, seed 700), and 0 with the OTA unit's measured integrator pole: far below the 38 of 40 samples the row asks until the PWL series and the OTA unit meet the budget (docs/sizing.md); the rebuilt PWL series (its datasheet: run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners) lags by 537 ns on a small step where the design allows 2.5 ns (row PS1), and with its measured lag the model loses every seven-scroll draw (docs/pwl_attempts.md)"}
  - {id: B2, reason: "measured on the schematic of belay_pwl only: worst 4.88 % at sf_m20C_1.62V over the 25 corners of the full list (run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners), every code 2..7, plateaus within 0.17 %; the row holds only when it also holds after extraction of the oscillator's layout, which does not exist yet"}
  - {id: B3, reason: "only the integrator's a = 0.70 exists (row LI1); b, c, d1 need the oscillator"}
  - {id: B4, reason: "the oscillator and bias block are not built yet (the integrator alone: row LI3; the PWL series alone: row PW4)"}
  - {id: B5a, reason: "the beta-multiplier bias block is not built yet"}
  - {id: B5b, reason: "the bias mirror tree is not built yet"}
  - {id: B6, reason: "the bias start-up leg is not built yet"}
  - {id: PM1, reason: "worst cell 2.65 % of the spacing against the design's 0.5 % (cells at -5..+5: 2.24 %, 2.65 %, 2.61 %, 1.89 %, 1.12 %, 1.05 %; pooled 2.18 %; 500 seeds; docs/belay_pwl.md, run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners). The outer cells at -5 and -3 carry the most: their breakpoint moves by (2k + 1)/2 times the copy's and M1:M2's relative error. Attempts (docs/pwl_attempts.md (four sizings, run `python -m belay.sim.pwl_attempts --seeds 20 --jobs 2` at commit c85557dd74 on 2026-12-18)): copies four times larger bring the worst cell to 2.26 % and the small-step lag to more than 3 us; small signal devices give 9.31 % at a 74 ns lag. The budget needs about 4300 um2 of pMOS gate on the replication node (docs/sizing.md), 24 pF that the lag row PS1 cannot carry"}
  - {id: PM2, reason: "worst cell 0.95 % against 0.4 % (cells 0.93 %, 0.91 %, 0.91 %, 0.95 %, 0.90 %, 0.94 %; 500 seeds; run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners); the Isat sources at 60 um2 (pMOS 6/10) took it from the previous design's 3.05 %; the budget needs about four times that area again, or a per-cell trim (docs/pwl_attempts.md (four sizings, run `python -m belay.sim.pwl_attempts --seeds 20 --jobs 2` at commit c85557dd74 on 2026-12-18))"}
  - {id: PM3, reason: "worst cell 1.71 % against 1.5 % (cells 1.56 %, 1.52 %, 1.57 %, 1.71 %, 1.64 %, 1.66 %; 500 seeds; run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners); M1:M2 at 16/4 and M3:M4 larger took it from 4.12 %; copies four times larger give 1.80 % in the attempts' 20 seeds (the design there 1.88 %) at more than 3 us of lag (docs/pwl_attempts.md (four sizings, run `python -m belay.sim.pwl_attempts --seeds 20 --jobs 2` at commit c85557dd74 on 2026-12-18))"}
  - {id: PM4, reason: "0.8575 against 0.99: the model's P(all seven scrolls within 100 us) with this block's per-cell errors cell by cell, its common height (0.89 %) and common offset (0.141 x1 units), the oscillator OTA unit's offsets and gains, the design's servo and lags (400 draws, seed 700; run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners); the previous design gave 0.5425. With the block's measured lag in place of the design's (PS1) the attempts give 0.00 to 0.16 (docs/pwl_attempts.md (four sizings, run `python -m belay.sim.pwl_attempts --seeds 20 --jobs 2` at commit c85557dd74 on 2026-12-18))"}
  - {id: PM5, reason: "0.141 x1 units against 0.1 (500 seeds; run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners): the input OTA's own offset (8 half-scale units, about 3.7 mV one sigma from the OTA unit's Monte Carlo, 0.11 x1 units) is most of it; the offset servo reads x1 through the same input and absorbs it within its limit (docs/model.md), so the row holds the PWL input to the loop's budget, which the OTA unit's area sets, not this block's sizing"}
  - {id: PM6, reason: "0.89 % against 0.3 % (500 seeds; run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners): the Isat feed (8 nMOS sinks of 6/20) against the IBIAS diode (28 of them) in weak inversion; from 2.76 % in the previous design. The budget needs about five times the feed's area again"}
  - {id: PS1, reason: "the slowest step does not settle within its 3 us hold at 22 of 25 corners (at tt 27 C 1.8 V: small-step lag 537 ns, AC -3 dB 0.6 MHz) against 5.76 ns (run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners). Out of reach by sizing: docs/sizing.md computes that the budget's matching on the replication node alone needs 24 pF of gate, whose pole at 1.6 ns asks 7.7 mA against the block's 0.5 mA; the attempts (docs/pwl_attempts.md (four sizings, run `python -m belay.sim.pwl_attempts --seeds 20 --jobs 2` at commit c85557dd74 on 2026-12-18)) trade one for the other (74 ns at a 9.31 % breakpoint sigma, more than 3 us at 2.26 %). The step out of the cut-off beyond the outer breakpoint (the replication node at zero current) does not settle in 3 us at 22 of 25 corners. The budget's tau = 50 ns needs a different signal path (a class-AB replication with a quiescent current, or a voltage-mode comparator per cell)"}
  - {id: PS2, reason: "worst 54.61 % of a step at ll_m20C_1.8V against 10 % (run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners): IOUT first moves the wrong way by up to about half a step while a cell switches (its cause not analysed yet); the small-signal-path attempt still shows about a third of a step (docs/pwl_attempts.md (four sizings, run `python -m belay.sim.pwl_attempts --seeds 20 --jobs 2` at commit c85557dd74 on 2026-12-18))"}
  - {id: PX7, reason: "1.53 at ll_m20C_1.62V against 0.8..1.25 (run `python -m belay.flow full --block belay_pwl --jobs 2` at commit 8ae117a9db on 2026-12-18, seeds 1..500, 25 corners): at -20 C the small step's response is not linear (it waits about 300 ns, dips a few per cent the wrong way, then rises), so its effective lag exceeds the AC group delay at the ramp's centre; at 27 and 100 C it lies within 1..1.26. The step is plus or minus half the ramp's half-width"}
  # --- cells ------------------------------------------------------------------------------------
  - {id: oscillator_layout, reason: "the oscillator is not assembled: only its lossy integrator (laid out) and its PWL series (schematic) exist"}
  - {id: bias_layout, reason: "the bias block exists neither as a schematic nor as a layout"}
  # --- faults -----------------------------------------------------------------------------------
  - {id: fault_m2_mult, reason: "M2 at multiplicity 4 is a patch (tests/faults/m2_mult.patch) applied to a copy of the PWL schematic's source, where rows PW1, B2's limit and the code-7 forecast of row PF1 catch it; the scroll row (no oscillator) and LVS (no PWL layout) the statement of work names cannot catch it yet"}
  - {id: fault_en_short, reason: "EN3 shorted to VDD is a patch (tests/faults/en_short.patch) applied to a copy of the PWL schematic's source, where row PW5 (and B2 for codes 2..4) catches it; the statement of work asks for the short in the layout, caught by the scroll row and LVS, and neither the oscillator nor its layout exists yet"}
  - {id: fault_rref_half, reason: "the bias block and its reference resistor do not exist yet"}
  # --- views (Milestone 4) ----------------------------------------------------------------------
  - {id: view_symbol, reason: "the oscillator is not built: no xschem symbol"}
  - {id: view_lef, reason: "the oscillator is not laid out: no LEF"}
  - {id: view_verilog_a, reason: "no Verilog-A model of the oscillator yet"}
  - {id: view_datasheet, reason: "the oscillator is not built: no datasheet (the integrator's and the PWL series' exist)"}
  # --- milestones -------------------------------------------------------------------------------
  - {id: matching_after_extraction, reason: "no bench yet checks the extracted mirror and pair layouts for Monte Carlo matching"}
  - {id: milestone_2, reason: "the six primitives pass both DRC decks and strict LVS at five sizes each (docs/primitives.md: run `python -m belay.flow full --block primitives --jobs 1` at commit a5ae892745 on 2026-12-18); the Monte Carlo matching of the mirror and pair layouts after extraction is missing (listed above)"}
  - {id: milestone_3, reason: "the oscillator and the bias block are not laid out (listed above)"}
  - {id: milestone_4, reason: "none of the hand-over views exists (listed above)"}
  - {id: phase_2, reason: "master-slave synchronisation of two cores is not started"}
