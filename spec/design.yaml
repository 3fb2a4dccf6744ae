# The design choice (docs/model.md gives the study behind it; docs/sizing.md the sizes). Model
# normalisation (belay.model.system): x1' = x2, x2' = x3, x3' = -a x1 - b x2 - c x3 + d1 f(x1) - k x4,
# x4' = x1 / T (the offset servo), f = sum_j sat(s (x - c_j)), c_j = 2j - (n-2); t = tau t'.
tau_s: 5.0e-8          # integrator time constant C/gm_u (row LI2: 50..200 ns)
t_bench_s: 1.0e-4      # the specification's scroll bench (rows B1a, B1b): 2000 tau at tau_s
codes:                 # one coefficient set a code n (the decoder switches the unit counts)
  2: {a: 0.7, b: 0.7, c: 0.7, d1: 0.7, s: 11.0}
  3: {a: 0.8, b: 0.7, c: 0.7, d1: 0.8, s: 11.0}
  4: {a: 0.8, b: 0.7, c: 0.7, d1: 0.8, s: 11.0}
  5: {a: 0.8, b: 0.7, c: 0.7, d1: 0.8, s: 11.0}
  6: {a: 0.8, b: 0.7, c: 0.7, d1: 0.8, s: 11.0}
  7: {a: 0.8, b: 0.7, c: 0.7, d1: 0.8, s: 11.0}
servo: {T_tau: 400.0, k: 0.7, x4_limit: 0.5}   # x4' = (x1 + v)/T, x3' gets -k x4, |k x4| <= x4_limit
# One-sigma error budget (model units, belay.model.system.Errors): breakpoint as a fraction of the
# spacing, height/slope/gains relative, offsets in x1 units (offset_a: the loop against the PWL input;
# offset_servo: the servo's input against the PWL input), leak per tau of the x1 and x2 integrators.
errors: {breakpoint: 0.005, height: 0.004, slope: 0.015, gain_d1: 0.003, gain_b: 0.005, gain_c: 0.005,
         offset_a: 0.1, offset_servo: 0.05, leak: 0.0015}
speed: {pwl_lag_tau: 0.05, integrator_pole_tau: 0.05}   # first-order lags the design allows (tau)
x1_scale_v: 0.033      # V per normalised unit of x1 (the seven-scroll swing in the OTA's linear range)
ota_scale: 0.5         # the oscillator's OTA unit at half the lossy integrator's unit current
c_par_f: 0.2e-12       # parasitic capacitance allowed on each integrating node (F)
# The kit's threshold mismatch of a pair, A_vt (V um), tt_mm 27 C, from the run named in kit_run
# (8 sizes a device); tests/test_mismatch.py holds a fresh 40-pair run against these.
kit: {a_vt_nfet: 5.48e-3, a_vt_pfet: 7.04e-3}
kit_run: "run `python -m belay.sim.mismatch --out build/model/mismatch.json` at commit 0f4e6de295 on 2026-12-17 10:15 UTC, seed 1, 100 pairs a size"
reason: >-
  provisional: being chosen by the study
study: {}
