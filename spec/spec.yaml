# BELAY specification table: every row of the brief (binding and stretch) and each cell's rows.
# brief:  the brief's own figure, printed beside the limit CI checks.
# figure: the measured quantity (a key of the results); null = not measurable yet.
# scope:  where it is checked: corners (all = every corner run, typical = TT 27 C 1.8 V),
#         views (pre = schematic, post = extracted layout), mc (every Monte Carlo sample too).
# min/max: the limit, in SI units (A, A/V, s, V) or counts.
rows:
  # --- the brief: binding rows -------------------------------------------------------------
  - {id: B1a, kind: binding, block: oscillator, figure: null,
     text: "2- to 7-scroll codes each show the selected number of scrolls in a 100 us transient",
     brief: "selected scroll count at all corners"}
  - {id: B1b, kind: binding, block: oscillator, figure: null,
     text: "seven scrolls at 1.62 V in Monte Carlo", brief: ">= 38 of 40 samples"}
  - {id: B2, kind: binding, block: pwl, figure: null,
     text: "PWL breakpoints and plateaus", brief: "within 10 % of ideal at the corners"}
  - {id: B3, kind: binding, block: oscillator, figure: null,
     text: "coefficient gm ratios (a, b, c, d1) of the oscillator", brief: "within 10 % of target at the corners"}
  - {id: B4, kind: binding, block: oscillator, figure: null,
     text: "total supply current of oscillator and bias", brief: "<= 1 mA"}
  - {id: B5a, kind: binding, block: bias, figure: null,
     text: "reference current over corners and temperature", brief: "within +/-25 %"}
  - {id: B5b, kind: binding, block: bias, figure: null,
     text: "3-sigma error of the mirror copies", brief: "<= 3 %"}
  - {id: B6, kind: binding, block: bias, figure: null,
     text: "reference start-up for supply ramps 1 us to 100 us", brief: "zero failures in Monte Carlo"}
  # --- the brief: stretch rows (printed, gate nothing) ---------------------------------------
  - {id: S1, kind: stretch, block: oscillator, figure: null,
     text: "area of oscillator and bias", brief: "<= 0.25 mm2"}
  - {id: S2, kind: stretch, block: oscillator, figure: null,
     text: "largest Lyapunov exponent from the extracted waveforms", brief: "estimated"}
  # --- lossy integrator (issue 2) -------------------------------------------------------------
  - {id: LI1, kind: binding, block: lossy_integrator, figure: ratio, min: 0.63, max: 0.77, unit: "",
     scope: {corners: all, views: [pre, post], mc: true},
     text: "gm_fb/gm_in (a = 0.70) within 10 %", brief: "B3: gm ratios within 10 % of target"}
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
     scope: {signoff: true}, text: "Magic drc(full) errors", brief: "zero on the kit's full deck"}
  - {id: LI5b, kind: binding, block: lossy_integrator, figure: drc_klayout, max: 0, unit: errors,
     scope: {signoff: true}, text: "KLayout sky130A_mr.drc (feol, beol, offgrid) errors", brief: "zero on the kit's full deck"}
  - {id: LI6, kind: binding, block: lossy_integrator, figure: lvs_ok, min: 1, unit: "",
     scope: {signoff: true}, text: "Netgen LVS: unique match, no property errors, equal counts and pins",
     brief: "matches its schematic with pins and device sizes"}
  - {id: LI7, kind: binding, block: lossy_integrator, figure: c_int_rel, min: 0.98, max: 1.02, unit: "",
     scope: {signoff: true}, text: "extracted MiM capacitance on OUT / hand number (4 x 2 fF/um2 x 23.15^2 um2 = 4.29 pF)",
     brief: "extracted caps checked against hand numbers (issue)"}
  - {id: LI8, kind: binding, block: lossy_integrator, figure: c_par_frac, max: 0.10, unit: "",
     scope: {signoff: true}, text: "OUT parasitic ground capacitance / integrating C",
     brief: "extracted caps checked against hand numbers (issue)"}
