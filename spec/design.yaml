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
  The binding rows ask for every scroll within the specification's 100 us (2000 tau at tau = 50 ns;
  at 100 ns and 200 ns the same budget gives P(7) = 0.9225 and 0.465, so tau takes row LI2's shortest
  value). Seven scrolls are visited by a chaotic walk, and every error that moves the equilibria off
  the plateau centres biases the walk: without help, the budget below gives P(7) = 0.1725. The offset
  servo (a fourth integrator on x1, read through the PWL's input, feeding -k x4 into the x3 node)
  drives the average of x1 to the centre of the breakpoints and lifts P(7) at the budget to 1.0 and
  every code 2..7 to 1.0 (400 draws each). Below its limit only k/T matters; k/T = 0.7/400 tau is the
  best of the sweep at twice the budget (0.945; 0.905 at twice that rate and 0.0375 at eight times:
  a fast servo fights the walk), and a limit of 0.5 keeps 0.945 where 0.25 gives 0.66. The per-code
  comparison (three sets at twice the budget) keeps a = 0.8, b = c = 0.7, d1 = 0.8 for codes 3..7
  and takes the statement of work's a = b = c = d1 = 0.7 for code 2, where the first lets 25 of 400
  draws escape (0.938 against 1.0); the set with a = d1 = 1.0 escapes for codes 2 and 3. The budget
  is set so that P(7) >= 0.99 holds with the servo and the lags at theirs, and with margin: the whole
  budget holds it up to 1.5 times itself (0.99; 0.9325 at twice). Each error alone at four times its
  budget: slope, b, c and the servo's offset 1.0, breakpoints 0.985, leak 0.9725, heights 0.9625,
  d1/a 0.9125, the loop offset 0.8275. The lags are the hardest: te = 0.1 tau gives 0.9775, 0.2 gives
  0.6725, and the oscillator unit's measured 0.556 lets every draw diverge; tp = 0.1 gives 0.965.
study:   # the study's figures behind the choice (build/model/study.json; docs/model.md), P within 100 us
  p7_budget_servo: 1.0
  p7_budget_no_servo: 0.1725
  p7_as_built_servo: 0.4625
  p7_as_built_no_servo: 0.005
  p7_nominal_servo: 1.0
  p_all_nominal_worst_code: 1.0
  p_all_budget_worst_code: 1.0
  x1_peak_servo: 7.8278313935573545
  draws: 400
