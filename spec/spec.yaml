# BELAY specification table: the conditions every block is run at, every row of the statement of
# work (binding and stretch) with its own figure, and each cell's rows. The flow, the corner lists
# and the spec check all read this file; tests/test_spec_sow.py holds it against the statement of
# work (tests/fixtures/statement-of-work.txt): any difference fails.
#
# conditions: the typical corner, the CI short list, the full list (`make corners`, `make all`)
#             and the Monte Carlo corner with its seed counts (the statement of work's 40 in CI and
#             500 by `make mc`, for every block); corners are [process, temp C, vdd V].
# modes:      which corner list and seed count each flow mode must run (the spec check holds every
#             block's results against them: a corner not run, a seed missing or a figure missing fails).
# rows:
#   sow:    the statement of work's own words (rows B and S), quoted exactly.
#   basis:  for a cell's row, what it serves (a row of the statement of work, a milestone, the
#           design file) or "second route" for a cross-check of a figure against another bench.
#   figure: the measured quantity (a key of the results); null = not measurable yet.
#   scope:  where it is checked: corners (all = every corner the mode runs, typical = TT 27 C 1.8 V),
#           views (pre = schematic, post = extracted layout with parasitic caps), mc (every
#           Monte Carlo sample too), count (one value per block and run: sign-off counts,
#           layout figures, figures over a whole Monte Carlo set), share (the Monte Carlo samples
#           only, judged as a share: at least `min` of every `of` samples run).
#           Every value in the scope must be present: a missing one fails the row.
#   min/max: the limit, in SI units (A, A/V, s, V, F), or a count or ratio.
#   of:     with share: the samples `min` is counted against (38 of 40: 95 % of those run).
#   bench:  the scroll benches' transient length (s), rows B1a and B1b.
conditions:
  typical: [tt, 27, 1.8]
  ci: [[tt, 27, 1.8], [ss, 100, 1.62], [ff, -20, 1.8], [hh, 100, 1.62], [ll, -20, 1.8]]
  full:
    fet: [tt, ss, ff, sf]       # the statement of work's process corners (FETs move, R and C typical)
    rc: [ll, hh]                # the kit's R/C corners (FETs typical, res_xhigh_po and MiM move)
    temp: [-20, 100]
    vdd: [1.62, 1.8]
  mc: {corner: [tt_mm, 27, 1.62], ci: 40, full: 500}
modes:
  short: {corners: ci, mc: ci}
  corners: {corners: full, mc: ci}
  mc: {corners: ci, mc: full}
  full: {corners: full, mc: full}
rows:
  # --- the statement of work: binding rows -----------------------------------------------------
  - {id: B1a, kind: binding, block: oscillator, figure: scroll_errors, max: 0, unit: codes, bench: 1.0e-4,
     scope: {corners: all, views: [post]},
     text: "codes 2..7 whose 100 us transient does not show the selected number of scrolls",
     sow: "The 2- to 7-scroll codes each show the selected number of scrolls in a 100 us transient at all corners."}
  - {id: B1b, kind: binding, block: oscillator, figure: seven_scrolls, min: 38, of: 40, unit: samples,
     bench: 1.0e-4, scope: {share: true, views: [post]},
     text: "Monte Carlo samples at 1.62 V whose 100 us transient shows seven scrolls (1 a sample, else 0): at least 38 of every 40 run (95 %)",
     sow: "At 1.62 V, 38 of 40 Monte Carlo samples show seven scrolls."}
  - {id: B2, kind: binding, block: belay_pwl, figure: pwl_error, max: 0.10, unit: "",
     scope: {corners: all, views: [pre, post]},
     text: "PWL breakpoint and plateau error, relative to breakpoint spacing and plateau step",
     sow: "PWL breakpoints and plateaus are within 10% of ideal at the corners."}
  - {id: B3, kind: binding, block: oscillator, figure: ratio_error, max: 0.10, unit: "",
     scope: {corners: all, views: [pre, post]},
     text: "coefficient gm ratios (a, b, c, d1): |ratio/target - 1|",
     sow: "The coefficient gm ratios are within 10% of target at the corners."}
  - {id: B4, kind: binding, block: oscillator, figure: isup_total, max: 1.0e-3, unit: A,
     scope: {corners: all, views: [pre, post]},
     text: "total supply current of oscillator and bias", sow: "Total supply current is at most 1 mA."}
  - {id: B5a, kind: binding, block: bias, figure: iref_deviation, min: -0.25, max: 0.25, unit: "",
     scope: {corners: all, views: [pre, post]},
     text: "reference current over corners and temperature, relative to nominal",
     sow: "The reference current stays within +/-25% over corners and temperature."}
  - {id: B5b, kind: binding, block: bias, figure: mirror_error_3sigma, max: 0.03, unit: "",
     scope: {count: true, views: [pre, post]},
     text: "3-sigma error of the mirror copies (Monte Carlo)",
     sow: "The 3-sigma error of the mirror copies is at most 3%."}
  - {id: B6, kind: binding, block: bias, figure: startup_failures, max: 0, unit: failures,
     scope: {count: true, views: [pre, post]},
     text: "reference start-up failures for supply ramps 1 us to 100 us, corners and Monte Carlo",
     sow: "The reference starts for supply ramps from 1 us to 100 us, with zero failures in Monte Carlo."}
  # --- the statement of work: stretch rows (printed, gate nothing) -------------------------------
  - {id: S1, kind: stretch, block: oscillator, figure: area_mm2, max: 0.25, unit: mm2,
     scope: {count: true}, text: "area of oscillator and bias", sow: "area at most 0.25 mm2"}
  - {id: S2, kind: stretch, block: oscillator, figure: lyapunov, unit: "",
     scope: {count: true}, text: "largest Lyapunov exponent from the extracted waveforms",
     sow: "Lyapunov exponent estimated from the extracted waveforms"}
  # --- lossy integrator ------------------------------------------------------------------------
  - {id: LI1, kind: binding, block: lossy_integrator, figure: ratio, min: 0.63, max: 0.77, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_fb/gm_in (a = 0.70) within 10 %", basis: "row B3 (gm ratios within 10% of target), for the a coefficient"}
  - {id: LI2, kind: binding, block: lossy_integrator, figure: tau, min: 0.05e-6, max: 0.2e-6, unit: s,
     scope: {corners: typical, views: [pre, post]},
     text: "integrator time constant C/gm_in", basis: "Milestone 1: an integrator time constant near 0.1 us"}
  - {id: LI3, kind: binding, block: lossy_integrator, figure: isup, max: 100.0e-6, unit: A,
     scope: {corners: typical, views: [pre, post]},
     text: "supply current incl. IBIAS at 1.8 V TT", basis: "row B4: a tenth of its 1 mA"}
  - {id: LI4a, kind: binding, block: lossy_integrator, figure: lin_in, min: 0.2, unit: V,
     scope: {corners: all, views: [pre, post]},
     text: "OTA_in linear range (gm within 10 %), differential half-width", basis: "the x1 swing the design had when the row was set (7.28 units of 33 mV); with the offset servo it swings 7.79 units (257 mV) and the oscillator's unit needs a wider range (docs/sizing.md)"}
  - {id: LI4b, kind: binding, block: lossy_integrator, figure: lin_fb, min: 0.2, unit: V,
     scope: {corners: all, views: [pre, post]},
     text: "OTA_fb linear range as used (OUT moving, VREF fixed)", basis: "the x1 swing the design had when the row was set (7.28 units of 33 mV); with the offset servo it swings 7.79 units (257 mV) and the oscillator's unit needs a wider range (docs/sizing.md)"}
  - {id: LI5a, kind: binding, block: lossy_integrator, figure: drc_magic, max: 0, unit: errors,
     scope: {count: true}, text: "Magic drc(full) errors", basis: "the statement of work: zero errors on the kit's full DRC deck"}
  - {id: LI5b, kind: binding, block: lossy_integrator, figure: drc_klayout, max: 0, unit: errors,
     scope: {count: true}, text: "KLayout sky130A_mr.drc (feol, beol, offgrid, floating_met) errors", basis: "the statement of work: zero errors on the kit's full DRC deck"}
  - {id: LI6, kind: binding, block: lossy_integrator, figure: lvs_ok, min: 1, unit: "",
     scope: {count: true}, text: "Netgen LVS: unique match, no property errors, equal counts and pins",
     basis: "the statement of work: matches its schematic in LVS with pins and device sizes"}
  - {id: LI7, kind: binding, block: lossy_integrator, figure: c_mim_rel, min: 0.98, max: 1.02, unit: "",
     scope: {count: true},
     text: "MiM capacitance on OUT simulated from the extracted netlist / hand number (4 plates x (2.0 fF/um2 x A + 0.19 fF/um x P) = 4.30 pF)",
     basis: "extracted capacitance checked against hand numbers"}
  - {id: LI8, kind: binding, block: lossy_integrator, figure: c_par_frac, max: 0.10, unit: "",
     scope: {count: true},
     text: "capacitance the layout adds on OUT (junctions and wiring: extracted minus junction-less schematic, simulated at TT) / MiM",
     basis: "extracted capacitance checked against hand numbers"}
  # --- lossy integrator: each figure against a second route ----------------------------------
  - {id: LX1, kind: binding, block: lossy_integrator, figure: xc_isup_vss, min: 0.99, max: 1.01, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "supply current from VDD / current returned through VSS (sum of every branch into ground)",
     basis: "second route"}
  - {id: LX2, kind: binding, block: lossy_integrator, figure: xc_isup_hand, min: 0.90, max: 1.10, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "supply current / hand figure (2 tails per OTA unit + the bias diode) x IBIAS = 70 uA",
     basis: "second route"}
  - {id: LX3, kind: binding, block: lossy_integrator, figure: xc_gm_in, min: 0.98, max: 1.02, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_in from the DC sweep / from a 1 kHz AC analysis", basis: "second route"}
  - {id: LX4, kind: binding, block: lossy_integrator, figure: xc_gm_fb, min: 0.98, max: 1.02, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_fb from the DC sweep / Re(Y) of OUT at 1 kHz", basis: "second route"}
  - {id: LX5, kind: binding, block: lossy_integrator, figure: xc_ratio_a0, min: 0.98, max: 1.02, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_fb/gm_in x closed-loop DC gain of the free cell (1/gain = gm_fb/gm_in)",
     basis: "second route"}
  - {id: LX6, kind: binding, block: lossy_integrator, figure: xc_tau_c, min: 0.90, max: 1.10, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "tau from the AC response / (C on OUT at 30 MHz / gm_in); about 0.96: OTA_fb's mirror pole lowers the C the 3 dB point sees",
     basis: "second route"}
  - {id: LX7, kind: binding, block: lossy_integrator, figure: xc_tau_step, min: 0.95, max: 1.05, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "tau from the AC response / tau from a 10 mV step response (10-90 % rise / ln 9 / step gain)",
     basis: "second route"}
  - {id: LX8, kind: binding, block: lossy_integrator, figure: xc_offset, min: -0.5e-3, max: 0.5e-3, unit: V,
     scope: {corners: all, views: [pre, post], mc: true},
     text: "OUT offset of the free cell minus (offset current with OUT held / gm_fb)",
     basis: "second route"}
  - {id: LX9, kind: binding, block: lossy_integrator, figure: xc_lin_in, min: -0.02, max: 0.02, unit: V,
     scope: {corners: all, views: [pre, post]},
     text: "OTA_in linear range from the DC sweep minus from AC analyses at 25 mV bias steps",
     basis: "second route"}
  - {id: LX10, kind: binding, block: lossy_integrator, figure: xc_lin_fb, min: -0.02, max: 0.02, unit: V,
     scope: {corners: all, views: [pre, post]},
     text: "OTA_fb linear range from the DC sweep minus from AC analyses at 25 mV bias steps",
     basis: "second route"}
  - {id: LX11, kind: binding, block: lossy_integrator, figure: c_wire_rel, min: 0.8, max: 1.4, unit: "",
     scope: {count: true},
     text: "C on OUT, extracted minus schematic with junctions (simulated at TT) / Magic's lumped wiring cap on OUT; about 1.2: the fb pair's source node follows OUT and its wiring cap charges through OUT",
     basis: "second route"}
  # --- PWL series belay_pwl: the schematic; the oscillator's layout adds the post view ---------
  # Errors: breakpoints as a fraction of the spacing (2 x1 units, x1 in the block's own scale),
  # plateaus as a fraction of the step (2 Isat, Isat = 0.5714 uA); worst over codes 2..7.
  - {id: PW1, kind: binding, block: belay_pwl, figure: bp_error, max: 0.075, unit: "",
     scope: {corners: all, views: [pre]},
     text: "worst breakpoint error of any code on the schematic: B2's 10 % less 2.5 % kept for the layout's DC effects (IR drops on rails, IOUT and R)",
     basis: "row B2 (within 10% of ideal at the corners)"}
  - {id: PW2, kind: binding, block: belay_pwl, figure: pl_error, max: 0.02, unit: "",
     scope: {corners: all, views: [pre]},
     text: "worst plateau error of any code: the design target, a fifth of B2 (plateaus are ratios of one mirror)",
     basis: "row B2 (within 10% of ideal at the corners)"}
  - {id: PW3, kind: binding, block: belay_pwl, figure: iout_range, min: 0.2, unit: V,
     scope: {corners: all, views: [pre]},
     text: "IOUT compliance: the outer plateaus of 7 scrolls move by < 1 % of a step while V(IOUT) moves over VREF +/- this",
     basis: "the x3 node swings within the integrators' +/-0.2 V linear range (rows LI4)"}
  - {id: PW4, kind: binding, block: belay_pwl, figure: isup_max, max: 0.5e-3, unit: A,
     scope: {corners: all, views: [pre]},
     text: "largest supply current over the 7-scroll sweep, IBIAS included",
     basis: "row B4: 1 mA in all; the sizing gives the PWL half of it (docs/sizing.md)"}
  - {id: PW5, kind: binding, block: belay_pwl, figure: dec_errors, max: 0, unit: errors,
     scope: {corners: all, views: [pre], mc: true},
     text: "decoder enables EN0..EN5 of all 8 code words against Table 7 (111 off), each within 10 % of its rail",
     basis: "the 3-to-8 decoder selects 2..7 scrolls (PVT-Robust CMOS Programmable Chaotic Oscillator (Electronics 2018), Section 4, Table 7)"}
  - {id: PW6, kind: binding, block: belay_pwl, figure: iout_off, max: 5.7e-9, unit: A,
     scope: {corners: all, views: [pre]},
     text: "largest |IOUT| with code 000 or 111 (the series off): 1 % of Isat",
     basis: "codes 000 and 111 switch the PWL series off"}
  - {id: PW7, kind: binding, block: belay_pwl, figure: x1_scale, min: 0.0264, max: 0.0396, unit: V,
     scope: {corners: all, views: [pre]},
     text: "x1 scale the block realises (V per unit): the design's 33 mV within 20 % (the swing it gives against the OTA's range: docs/sizing.md)",
     basis: "Milestone 1: the x1 scale of spec/design.yaml"}
  - {id: PX1, kind: binding, block: belay_pwl, figure: xc_bp_tran, max: 0.02, unit: "",
     scope: {corners: all, views: [pre]},
     text: "breakpoint figures of the DC sweep against the rising edge of a 0.5 mV/us transient triangle (largest difference)",
     basis: "second route"}
  - {id: PX2, kind: binding, block: belay_pwl, figure: xc_pl_tran, max: 0.02, unit: "",
     scope: {corners: all, views: [pre]},
     text: "plateau figures of the DC sweep against the rising edge of the transient triangle (largest difference)",
     basis: "second route"}
  - {id: PX3, kind: binding, block: belay_pwl, figure: xc_cells, max: 0, unit: errors,
     scope: {corners: all, views: [pre]},
     text: "codes whose IOUT(x1) rises by other than n - 1 steps (0 for 000 and 111): the enables seen through the transfer",
     basis: "second route"}
  - {id: PX4, kind: binding, block: belay_pwl, figure: xc_isup, min: 0.95, max: 1.05, unit: "",
     scope: {corners: all, views: [pre]},
     text: "supply current at x1 = 0, 7 scrolls / the hand sum of its branches (belay.sim.pwl_bench.isup_hand)",
     basis: "second route"}
  - {id: PX5, kind: binding, block: belay_pwl, figure: xc_isup_max, min: 0.95, max: 1.05, unit: "",
     scope: {corners: all, views: [pre]},
     text: "largest supply current over the 7-scroll sweep / the hand sum of its branches at the sweep's most negative x1",
     basis: "second route"}
  - {id: PX6, kind: binding, block: belay_pwl, figure: xc_scale, min: 0.9, max: 1.1, unit: "",
     scope: {corners: all, views: [pre]},
     text: "x1 scale from the breakpoints' positions / from the 7-scroll ramps' widths (s x step / (2 x slope), median)",
     basis: "second route"}
  - {id: PM1, kind: binding, block: belay_pwl, figure: mc_bp_sigma, max: 0.005, unit: "",
     scope: {count: true, views: [pre]},
     text: "Monte Carlo: one-sigma breakpoint error of the worst cell (7 scrolls, each cell's own sigma, common offset removed) / spacing",
     basis: "the design's error budget (spec/design.yaml errors.breakpoint), not a limit of the specification: what the model needs for all seven scrolls within the specification's 100 us with the offset servo (docs/model.md)"}
  - {id: PM2, kind: binding, block: belay_pwl, figure: mc_height_sigma, max: 0.004, unit: "",
     scope: {count: true, views: [pre]},
     text: "Monte Carlo: one-sigma relative height error of the worst cell (7 scrolls, each cell's own sigma, common height removed: row PM6)",
     basis: "the design's error budget (spec/design.yaml errors.height), not a limit of the specification (docs/model.md)"}
  - {id: PM3, kind: binding, block: belay_pwl, figure: mc_slope_sigma, max: 0.015, unit: "",
     scope: {count: true, views: [pre]},
     text: "Monte Carlo: one-sigma relative slope error of the worst cell (7 scrolls, each cell's own sigma)",
     basis: "the design's error budget (spec/design.yaml errors.slope), not a limit of the specification (docs/model.md)"}
  - {id: PM4, kind: binding, block: belay_pwl, figure: p7_measured_errors, min: 0.99, unit: "",
     scope: {count: true, views: [pre]},
     text: "the model's P(all seven scrolls within the specification's 100 us) with the block's measured Monte Carlo errors (per-cell breakpoint, height and slope, the common height and the common offset) and the oscillator unit's measured offsets, the design's servo and lags",
     basis: "the design's forecast of rows B1a and B1b from this block's mismatch (docs/model.md); the draws: 100 in CI, 400 in make mc and the full run"}
  - {id: PM5, kind: binding, block: belay_pwl, figure: mc_offset_sigma, max: 0.1, unit: x1 units,
     scope: {count: true, views: [pre]},
     text: "Monte Carlo: one-sigma common offset of the seven breakpoints (their mean, 7 scrolls), in x1 units",
     basis: "the design's error budget for the loop's offset against the PWL input (spec/design.yaml errors.offset_a), not a limit of the specification: the PWL input's own share held to it"}
  - {id: PM6, kind: binding, block: belay_pwl, figure: mc_common_height_sigma, max: 0.003, unit: "",
     scope: {count: true, views: [pre]},
     text: "Monte Carlo: one-sigma common height error (the mean of the six cells' height errors: d1's spread, 7 scrolls)",
     basis: "the design's error budget (spec/design.yaml errors.gain_d1), not a limit of the specification (docs/model.md)"}
  - {id: PF1, kind: binding, block: belay_pwl, figure: fc_codes_missed, max: 0, unit: codes,
     scope: {corners: all, views: [pre]},
     text: "codes 2..7 whose model forecast at this corner (the corner's own breakpoint, height and slope errors in every cell, the design's set, servo and lags, 40 starts) shows all n scrolls within 100 us in fewer than 95 % of the starts",
     basis: "the schematic's forecast of row B1a (the 2- to 7-scroll codes each show their scrolls in a 100 us transient at all corners)"}
  - {id: PS1, kind: binding, block: belay_pwl, figure: t10_worst, max: 5.756e-9, unit: s,
     scope: {corners: all, views: [pre]},
     text: "IOUT's settling to within 10 % of a step of X1 (across a breakpoint both ways, on a ramp, out of and into the cut-off beyond the outer breakpoints; 7 scrolls): the slowest step, against ln(10) x the allowed lag (0.05 tau = 2.5 ns)",
     basis: "the design's speed budget (spec/design.yaml speed.pwl_lag_tau), not a limit of the specification: the lag the model allows the PWL series"}
  - {id: PS2, kind: binding, block: belay_pwl, figure: wrong_worst, max: 0.10, unit: "",
     scope: {corners: all, views: [pre]},
     text: "the largest excursion of IOUT against a step's direction, as a share of the step (the settling band of row PS1)",
     basis: "the model's lag is first order: IOUT never moves the wrong way (spec/design.yaml speed.pwl_lag_tau)"}
  - {id: PX7, kind: binding, block: belay_pwl, figure: xc_lag, min: 0.8, max: 1.25, unit: "",
     scope: {corners: all, views: [pre]},
     text: "the small step's effective lag (the integral of its shortfall) / the group delay of an AC analysis at the same point",
     basis: "second route"}
