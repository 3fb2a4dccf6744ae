# The design choice of Milestone 1 (docs/model.md gives the study behind it; docs/sizing.md the
# sizes). Model normalisation (belay.model.system): x1' = x2, x2' = x3,
# x3' = -a x1 - b x2 - c x3 + d1 f(x1), f = sum_j sat(s (x - c_j)), c_j = 2j - (n-2); t = tau t'.
a: 0.8
b: 0.7
c: 0.7
d1: 0.8
s: 11.0
tau_s: 5.0e-8          # integrator time constant C/gm_u
t_study_s: 2.0e-4      # the horizon the Milestone-1 study chose the set at: 4000 tau, twice the
                       # specification's 100 us scroll bench (rows B1a, B1b); being re-derived for 100 us
x1_scale_v: 0.033      # V per normalised unit of x1 (the seven-scroll swing in the OTA's linear range)
ota_scale: 0.5         # the oscillator's OTA unit at half the lossy integrator's unit current
c_par_f: 0.2e-12       # parasitic capacitance allowed on each integrating node (F)
# One-sigma circuit errors the oscillator is designed to (model units, belay.model.system.Errors):
# breakpoint as a fraction of the spacing, height/slope/gains relative, offset in x1 units
# (a path against the breakpoints), leak per tau of the x1 and x2 integrators.
errors: {breakpoint: 0.00375, height: 0.0015, slope: 0.0025, gain_d1: 0.0015, gain_b: 0.002, gain_c: 0.002,
         offset_a: 0.0025, leak: 0.0005}
# The kit's threshold mismatch of a pair, A_vt (V um), tt_mm 27 C, from the run named in kit_run
# (8 sizes a device); tests/test_mismatch.py holds a fresh 40-pair run against these.
kit: {a_vt_nfet: 5.48e-3, a_vt_pfet: 7.04e-3}
kit_run: "run `python -m belay.sim.mismatch --out build/model/mismatch.json` at commit 0f4e6de295 on 2026-12-17 10:15 UTC, seed 1, 100 pairs a size"
reason: >-
  The seven-scroll code is the hard one: its scrolls are visited by a chaotic walk from one to the
  next, and small errors that move the equilibria off the plateau centres (d1/a, plateau heights,
  breakpoints, offsets, integrator leak) bias the walk or cut the outer scrolls off altogether. The
  statement of work's set a = b = c = d1 = 0.7 serves every code at nominal, but with the design's errors it
  shows all seven scrolls within 4000 tau in 0.965 of the draws and with twice them in 0.84. The
  fixed-seed search shortlists a = 0.8, b = 0.6 or 0.7, c = 0.7, d1 = 0.8 (0.990 and 0.983 at twice
  the errors, a difference inside the sampling noise) and its rule takes b = 0.7, the stronger chaos
  (smallest LLE 0.128 against 0.111); the full study confirms it (0.9975 with the design's errors,
  0.985 with twice them, every code 2..7 >= 0.9975 at nominal), where b = 0.6 gave 0.9875 for both
  the errors and its weakest code. d1 = a keeps the equilibria on the plateau centres (a 1 % spread
  of d1/a already costs a tenth of the draws); s = 11 is the current ratio of the programming currents
  in PVT-Robust CMOS Programmable Chaotic Oscillator (Electronics 2018), Section 4. tau = 50 ns and
  the study's 200 us horizon give 4000 tau; the error budget is what the study needs for P(7) >= 0.99
  within that horizon, and docs/sizing.md what it costs. The specification's bench is 100 us (2000
  tau), where the same set and errors give P(7) = 0.975 (docs/model.md): the set, tau and budget are
  being re-derived for it.
study:   # the study's figures behind the choice (build/model/study.json; docs/model.md)
  p7_design_errors: 0.9975
  p7_design_errors_sow_bench: 0.975   # within the specification's 100 us (2000 tau)
  p7_twice_errors: 0.985
  p7_sow_set_design_errors: 0.965
  p_all_nominal_worst_code: 0.9975
  t99_n7_nominal_tau: 3042.0
  x1_peak: 7.283
  x1_mean_abs: 3.004
  draws: 400
