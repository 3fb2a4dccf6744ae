# BELAY specification table: the conditions every block is run at, every row of the brief
# (binding and stretch) and each cell's rows. The flow, the corner lists and the spec check
# all read this file; tests/test_spec_brief.py holds it against the brief.
#
# conditions: the typical corner, the CI short list, the full list (`make corners`, `make all`)
#             and the Monte Carlo corner with its seed counts; corners are [process, temp C, vdd V].
# modes:      which corner list and seed count each flow mode must run (the spec check holds every
#             block's results against them: a corner not run or a seed missing fails).
# rows:
#   brief:  the brief's own words and figure, printed beside the limit CI checks.
#   figure: the measured quantity (a key of the results); null = not measurable yet.
#   scope:  where it is checked: corners (all = every corner run, typical = TT 27 C 1.8 V),
#           views (pre = schematic, post = extracted layout with parasitic caps), mc (every
#           Monte Carlo sample too), count (one value per block and run: sign-off counts,
#           layout figures, figures over a whole Monte Carlo set).
#   min/max: the limit, in SI units (A, A/V, s, V, F), or a count or ratio.
#   bench:  the scroll benches' transient length (s), rows B1a and B1b.
#   revised: {field: <min|max|bench, default the limit that differs>, from: <the brief's figure>,
#           reason: ...}: the one revision a row may have (by a factor of 2 at most), with its
#           engineering reason; the brief's figure stays in `brief` and is printed beside it.
conditions:
  typical: [tt, 27, 1.8]
  ci: [[tt, 27, 1.8], [ss, 100, 1.62], [ff, -20, 1.8], [hh, 100, 1.62], [ll, -20, 1.8]]
  full:
    fet: [tt, ss, ff, sf]       # the brief's process corners (FETs move, R and C typical)
    rc: [ll, hh]                # the kit's R/C corners (FETs typical, res_xhigh_po and MiM move)
    temp: [-20, 100]
    vdd: [1.62, 1.8]
  # the brief's counts are the oscillator's (row B1b); a block measured alone may run its own
  mc: {corner: [tt_mm, 27, 1.62], ci: 40, full: 500,
       blocks: {belay_pwl: {ci: 20, full: 200}}}   # the PWL series alone (issue 7): 20 in CI, 200 by make mc
modes:
  short: {corners: ci, mc: ci}
  corners: {corners: full, mc: ci}
  mc: {corners: ci, mc: full}
  full: {corners: full, mc: full}
# The one revision of the table (Milestone 1, docs/model.md): the scroll benches' length.
bench_reason: &bench_reason >-
  Milestone 1 (docs/model.md): the scrolls are visited by a chaotic walk from one to the next, so
  the time to see all seven is long and spread out. With the chosen set (a = 0.8, b = 0.7, c = 0.7,
  d1 = 0.8, s = 11) at the design's error magnitudes, P(all seven within T) is 0.72 at T = 1000 tau
  (100 us at the brief's tau of 0.1 us), 0.975 at 2000 tau and 0.9975 at 4000 tau (the brief's set:
  0.47, 0.81, 0.965). At 100 us, 4000 tau needs tau = 25 ns: a scroll frequency
  near 6 MHz, where the OTAs' own poles (the lossy integrator's mirror pole already lowers its gm
  by 4 % at 1 MHz) and the node parasitics (about 20 % of a 1 pF integrating C) would set the
  coefficients instead of the unit ratios. At tau = 50 ns (scrolls near 3 MHz) the bench needs 200 us.
rows:
  # --- the brief: binding rows -------------------------------------------------------------
  - {id: B1a, kind: binding, block: oscillator, figure: scroll_errors, max: 0, unit: codes, bench: 2.0e-4,
     revised: {field: bench, from: 1.0e-4, reason: *bench_reason},
     scope: {corners: all, views: [post]},
     text: "codes 2..7 whose 200 us transient does not show the selected number of scrolls",
     brief: "2- to 7-scroll codes each show the selected number of scrolls in a 100 us transient at all corners"}
  - {id: B1b, kind: binding, block: oscillator, figure: seven_scroll_samples, min: 38, of: 40, unit: samples,
     bench: 2.0e-4, revised: {field: bench, from: 1.0e-4, reason: *bench_reason},
     scope: {count: true, views: [post]},
     text: "Monte Carlo samples at 1.62 V showing seven scrolls in the 200 us transient",
     brief: "38 of 40 Monte Carlo samples (in the 100 us transient of row 1)"}
  - {id: B2, kind: binding, block: belay_pwl, figure: pwl_error, max: 0.10, unit: "",
     scope: {corners: all, views: [pre, post]},
     text: "PWL breakpoint and plateau error, relative to breakpoint spacing and plateau step",
     brief: "within 10% of ideal at the corners"}
  - {id: B3, kind: binding, block: oscillator, figure: ratio_error, max: 0.10, unit: "",
     scope: {corners: all, views: [pre, post]},
     text: "coefficient gm ratios (a, b, c, d1): |ratio/target - 1|", brief: "within 10% of target at the corners"}
  - {id: B4, kind: binding, block: oscillator, figure: isup_total, max: 1.0e-3, unit: A,
     scope: {corners: all, views: [pre, post]},
     text: "total supply current of oscillator and bias", brief: "at most 1 mA"}
  - {id: B5a, kind: binding, block: bias, figure: iref_deviation, min: -0.25, max: 0.25, unit: "",
     scope: {corners: all, views: [pre, post]},
     text: "reference current over corners and temperature, relative to nominal", brief: "within +/-25%"}
  - {id: B5b, kind: binding, block: bias, figure: mirror_error_3sigma, max: 0.03, unit: "",
     scope: {count: true, views: [pre, post]},
     text: "3-sigma error of the mirror copies (Monte Carlo)", brief: "at most 3%"}
  - {id: B6, kind: binding, block: bias, figure: startup_failures, max: 0, unit: failures,
     scope: {count: true, views: [pre, post]},
     text: "reference start-up failures for supply ramps 1 us to 100 us, corners and Monte Carlo",
     brief: "zero failures in Monte Carlo"}
  # --- the brief: stretch rows (printed, gate nothing) ---------------------------------------
  - {id: S1, kind: stretch, block: oscillator, figure: area_mm2, max: 0.25, unit: mm2,
     scope: {count: true}, text: "area of oscillator and bias", brief: "area at most 0.25 mm2"}
  - {id: S2, kind: stretch, block: oscillator, figure: lyapunov, unit: "",
     scope: {count: true}, text: "largest Lyapunov exponent from the extracted waveforms", brief: "estimated"}
  # --- lossy integrator (issue 2) -------------------------------------------------------------
  - {id: LI1, kind: binding, block: lossy_integrator, figure: ratio, min: 0.63, max: 0.77, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_fb/gm_in (a = 0.70) within 10 %", brief: "B3: gm ratios within 10% of target"}
  - {id: LI2, kind: binding, block: lossy_integrator, figure: tau, min: 0.05e-6, max: 0.2e-6, unit: s,
     scope: {corners: typical, views: [pre, post]},
     text: "integrator time constant C/gm_in", brief: "near 0.1 us (milestone 1)"}
  - {id: LI3, kind: binding, block: lossy_integrator, figure: isup, max: 100.0e-6, unit: A,
     scope: {corners: typical, views: [pre, post]},
     text: "supply current incl. IBIAS at 1.8 V TT", brief: "a tenth of the 1 mA budget (B4)"}
  - {id: LI4a, kind: binding, block: lossy_integrator, figure: lin_in, min: 0.2, unit: V,
     scope: {corners: all, views: [pre, post]},
     text: "OTA_in linear range (gm within 10 %), differential half-width", brief: ">= +/-0.2 V"}
  - {id: LI4b, kind: binding, block: lossy_integrator, figure: lin_fb, min: 0.2, unit: V,
     scope: {corners: all, views: [pre, post]},
     text: "OTA_fb linear range as used (OUT moving, VREF fixed)", brief: ">= +/-0.2 V"}
  - {id: LI5a, kind: binding, block: lossy_integrator, figure: drc_magic, max: 0, unit: errors,
     scope: {count: true}, text: "Magic drc(full) errors", brief: "zero on the kit's full deck"}
  - {id: LI5b, kind: binding, block: lossy_integrator, figure: drc_klayout, max: 0, unit: errors,
     scope: {count: true}, text: "KLayout sky130A_mr.drc (feol, beol, offgrid) errors", brief: "zero on the kit's full deck"}
  - {id: LI6, kind: binding, block: lossy_integrator, figure: lvs_ok, min: 1, unit: "",
     scope: {count: true}, text: "Netgen LVS: unique match, no property errors, equal counts and pins",
     brief: "matches its schematic with pins and device sizes"}
  - {id: LI7, kind: binding, block: lossy_integrator, figure: c_mim_rel, min: 0.98, max: 1.02, unit: "",
     scope: {count: true},
     text: "MiM capacitance on OUT simulated from the extracted netlist / hand number (4 plates x (2.0 fF/um2 x A + 0.19 fF/um x P) = 4.30 pF)",
     brief: "extracted caps checked against hand numbers (issue 2)"}
  - {id: LI8, kind: binding, block: lossy_integrator, figure: c_par_frac, max: 0.10, unit: "",
     scope: {count: true},
     text: "capacitance the layout adds on OUT (junctions and wiring: extracted minus junction-less schematic, simulated at TT) / MiM",
     brief: "extracted caps checked against hand numbers (issue 2)"}
  # --- lossy integrator: each figure against a second, independent route (issue 5) -----------
  - {id: LX1, kind: binding, block: lossy_integrator, figure: xc_isup_vss, min: 0.99, max: 1.01, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "supply current from VDD / current returned through VSS (sum of every branch into ground)",
     brief: "each figure against an independent route"}
  - {id: LX2, kind: binding, block: lossy_integrator, figure: xc_isup_hand, min: 0.90, max: 1.10, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "supply current / hand figure (2 tails per OTA unit + the bias diode) x IBIAS = 70 uA",
     brief: "each figure against an independent route"}
  - {id: LX3, kind: binding, block: lossy_integrator, figure: xc_gm_in, min: 0.98, max: 1.02, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_in from the DC sweep / from a 1 kHz AC analysis", brief: "each figure against an independent route"}
  - {id: LX4, kind: binding, block: lossy_integrator, figure: xc_gm_fb, min: 0.98, max: 1.02, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_fb from the DC sweep / Re(Y) of OUT at 1 kHz", brief: "each figure against an independent route"}
  - {id: LX5, kind: binding, block: lossy_integrator, figure: xc_ratio_a0, min: 0.98, max: 1.02, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_fb/gm_in x closed-loop DC gain of the free cell (1/gain = gm_fb/gm_in)",
     brief: "each figure against an independent route"}
  - {id: LX6, kind: binding, block: lossy_integrator, figure: xc_tau_c, min: 0.90, max: 1.10, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "tau from the AC response / (C on OUT at 30 MHz / gm_in); about 0.96: OTA_fb's mirror pole lowers the C the 3 dB point sees",
     brief: "each figure against an independent route"}
  - {id: LX7, kind: binding, block: lossy_integrator, figure: xc_tau_step, min: 0.95, max: 1.05, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "tau from the AC response / tau from a 10 mV step response (10-90 % rise / ln 9 / step gain)",
     brief: "each figure against an independent route"}
  - {id: LX8, kind: binding, block: lossy_integrator, figure: xc_offset, min: -0.5e-3, max: 0.5e-3, unit: V,
     scope: {corners: all, views: [pre, post], mc: true},
     text: "OUT offset of the free cell minus (offset current with OUT held / gm_fb)",
     brief: "each figure against an independent route"}
  - {id: LX9, kind: binding, block: lossy_integrator, figure: xc_lin_in, min: -0.02, max: 0.02, unit: V,
     scope: {corners: all, views: [pre, post]},
     text: "OTA_in linear range from the DC sweep minus from AC analyses at 25 mV bias steps",
     brief: "each figure against an independent route"}
  - {id: LX10, kind: binding, block: lossy_integrator, figure: xc_lin_fb, min: -0.02, max: 0.02, unit: V,
     scope: {corners: all, views: [pre, post]},
     text: "OTA_fb linear range from the DC sweep minus from AC analyses at 25 mV bias steps",
     brief: "each figure against an independent route"}
  - {id: LX11, kind: binding, block: lossy_integrator, figure: c_wire_rel, min: 0.8, max: 1.4, unit: "",
     scope: {count: true},
     text: "C on OUT, extracted minus schematic with junctions (simulated at TT) / Magic's lumped wiring cap on OUT; about 1.2: the fb pair's source node follows OUT and its wiring cap charges through OUT",
     brief: "each figure against an independent route"}
  # --- PWL series belay_pwl (issue 7): the schematic; the oscillator's layout adds the post view ----
  # Errors: breakpoints as a fraction of the spacing (2 x1 units, x1 in the block's own scale),
  # plateaus as a fraction of the step (2 Isat, Isat = 0.5714 uA); worst over codes 2..7.
  - {id: PW1, kind: binding, block: belay_pwl, figure: bp_error, max: 0.075, unit: "",
     scope: {corners: all, views: [pre]},
     text: "worst breakpoint error of any code on the schematic: B2's 10 % less 2.5 % kept for the layout's DC effects (IR drops on rails, IOUT and R)",
     brief: "B2: within 10% of ideal at the corners"}
  - {id: PW2, kind: binding, block: belay_pwl, figure: pl_error, max: 0.02, unit: "",
     scope: {corners: all, views: [pre]},
     text: "worst plateau error of any code: the design target, a fifth of B2 (plateaus are ratios of one mirror)",
     brief: "B2: within 10% of ideal at the corners"}
  - {id: PW3, kind: binding, block: belay_pwl, figure: iout_range, min: 0.2, unit: V,
     scope: {corners: all, views: [pre]},
     text: "IOUT compliance: the outer plateaus of 7 scrolls move by < 1 % of a step while V(IOUT) moves over VREF +/- this (0.4 V is the sweep's edge: at least that)",
     brief: "the x3 node swings within the integrators' +/-0.2 V linear range (rows LI4)"}
  - {id: PW4, kind: binding, block: belay_pwl, figure: isup_max, max: 0.5e-3, unit: A,
     scope: {corners: all, views: [pre]},
     text: "largest supply current over the 7-scroll sweep, IBIAS included",
     brief: "B4: 1 mA in all; the sizing gives the PWL half of it (docs/sizing.md)"}
  - {id: PW5, kind: binding, block: belay_pwl, figure: dec_errors, max: 0, unit: errors,
     scope: {corners: all, views: [pre], mc: true},
     text: "decoder enables EN0..EN5 of all 8 code words against Table 7 (111 off), each within 10 % of its rail",
     brief: "the 3-to-8 decoder selects 2..7 scrolls (seed 000 Table 7)"}
  - {id: PW6, kind: binding, block: belay_pwl, figure: iout_off, max: 5.7e-9, unit: A,
     scope: {corners: all, views: [pre]},
     text: "largest |IOUT| with code 000 or 111 (the series off): 1 % of Isat",
     brief: "codes 000 and 111 switch the PWL series off"}
  - {id: PW7, kind: binding, block: belay_pwl, figure: x1_scale, min: 0.0264, max: 0.0396, unit: V,
     scope: {corners: all, views: [pre]},
     text: "x1 scale the block realises (V per unit): the design's 33 mV within 20 %; 7.28 units of swing stay in the OTA's 0.29 V range",
     brief: "x1 scale of spec/design.yaml (milestone 1)"}
  - {id: PX1, kind: binding, block: belay_pwl, figure: xc_bp_tran, max: 0.02, unit: "",
     scope: {corners: all, views: [pre]},
     text: "breakpoint figures of the DC sweep against the rising edge of a 0.5 mV/us transient triangle (largest difference)",
     brief: "each figure against an independent route"}
  - {id: PX2, kind: binding, block: belay_pwl, figure: xc_pl_tran, max: 0.02, unit: "",
     scope: {corners: all, views: [pre]},
     text: "plateau figures of the DC sweep against the rising edge of the transient triangle (largest difference)",
     brief: "each figure against an independent route"}
  - {id: PX3, kind: binding, block: belay_pwl, figure: xc_cells, max: 0, unit: errors,
     scope: {corners: all, views: [pre]},
     text: "codes whose IOUT(x1) rises by other than n - 1 steps (0 for 000 and 111): the enables seen through the transfer",
     brief: "each figure against an independent route"}
  - {id: PX4, kind: binding, block: belay_pwl, figure: xc_isup, min: 0.95, max: 1.05, unit: "",
     scope: {corners: all, views: [pre]},
     text: "supply current at x1 = 0, 7 scrolls / the hand sum of its branches (belay.sim.pwl_bench.isup_hand)",
     brief: "each figure against an independent route"}
  - {id: PX5, kind: binding, block: belay_pwl, figure: xc_isup_max, min: 0.95, max: 1.05, unit: "",
     scope: {corners: all, views: [pre]},
     text: "largest supply current over the 7-scroll sweep / the hand sum of its branches at the sweep's most negative x1",
     brief: "each figure against an independent route"}
  - {id: PX6, kind: binding, block: belay_pwl, figure: xc_scale, min: 0.9, max: 1.1, unit: "",
     scope: {corners: all, views: [pre]},
     text: "x1 scale from the breakpoints' positions / from the 7-scroll ramps' widths (s x step / (2 x slope), median)",
     brief: "each figure against an independent route"}
  - {id: PM1, kind: binding, block: belay_pwl, figure: mc_bp_sigma, max: 0.00375, unit: "",
     scope: {count: true, views: [pre]},
     text: "Monte Carlo: one-sigma breakpoint error per cell (7 scrolls, common offset removed) / spacing",
     brief: "the error budget of the Milestone-1 study (spec/design.yaml errors.breakpoint)"}
  - {id: PM2, kind: binding, block: belay_pwl, figure: mc_height_sigma, max: 0.0015, unit: "",
     scope: {count: true, views: [pre]},
     text: "Monte Carlo: one-sigma relative error of each cell's height (7 scrolls)",
     brief: "the error budget of the Milestone-1 study (spec/design.yaml errors.height)"}
  - {id: PM3, kind: binding, block: belay_pwl, figure: mc_slope_sigma, max: 0.0025, unit: "",
     scope: {count: true, views: [pre]},
     text: "Monte Carlo: one-sigma relative error of each cell's slope (7 scrolls)",
     brief: "the error budget of the Milestone-1 study (spec/design.yaml errors.slope)"}
