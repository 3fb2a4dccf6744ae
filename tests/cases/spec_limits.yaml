# The limits of the cells' own spec rows, held here apart from spec/spec.yaml so that a limit
# moved there (or here) without the other fails tests/test_spec_limits.py. The statement of
# work's rows are held against the statement of work itself (tests/fixtures/statement-of-work.txt,
# tests/test_spec_sow.py).
# kinds: the kinds of value each row judges (corner, mc = Monte Carlo sample, count = one value
# per block and run); every limit gets a value just inside and just past it for each kind.
LI1: {min: 0.63, max: 0.77, kinds: [corner, mc]}
LI2: {min: 0.05e-6, max: 0.2e-6, kinds: [corner]}
LI3: {max: 100.0e-6, kinds: [corner]}
LI4a: {min: 0.2, kinds: [corner]}
LI4b: {min: 0.2, kinds: [corner]}
LI5a: {max: 0, kinds: [count]}
LI5b: {max: 0, kinds: [count]}
LI6: {min: 1, kinds: [count]}
LI7: {min: 0.98, max: 1.02, kinds: [count]}
LI8: {max: 0.10, kinds: [count]}
LX1: {min: 0.99, max: 1.01, kinds: [corner, mc]}
LX2: {min: 0.90, max: 1.10, kinds: [corner, mc]}
LX3: {min: 0.98, max: 1.02, kinds: [corner, mc]}
LX4: {min: 0.98, max: 1.02, kinds: [corner, mc]}
LX5: {min: 0.98, max: 1.02, kinds: [corner, mc]}
LX6: {min: 0.90, max: 1.10, kinds: [corner, mc]}
LX7: {min: 0.95, max: 1.05, kinds: [corner, mc]}
LX8: {min: -0.5e-3, max: 0.5e-3, kinds: [corner, mc]}
LX9: {min: -0.02, max: 0.02, kinds: [corner]}
LX10: {min: -0.02, max: 0.02, kinds: [corner]}
LX11: {min: 0.8, max: 1.4, kinds: [count]}
# PWL series
PW1: {max: 0.075, kinds: [corner]}
PW2: {max: 0.02, kinds: [corner]}
PW3: {min: 0.2, kinds: [corner]}
PW4: {max: 0.5e-3, kinds: [corner]}
PW5: {max: 0, kinds: [corner, mc]}
PW6: {max: 5.7e-9, kinds: [corner]}
PW7: {min: 0.0264, max: 0.0396, kinds: [corner]}
PX1: {max: 0.02, kinds: [corner]}
PX2: {max: 0.02, kinds: [corner]}
PX3: {max: 0, kinds: [corner]}
PX4: {min: 0.95, max: 1.05, kinds: [corner]}
PX5: {min: 0.95, max: 1.05, kinds: [corner]}
PX6: {min: 0.9, max: 1.1, kinds: [corner]}
PM1: {max: 0.005, kinds: [count]}    # the design's budget (spec/design.yaml errors), not the specification's
PM2: {max: 0.004, kinds: [count]}
PM3: {max: 0.015, kinds: [count]}
PM4: {min: 0.99, kinds: [count]}
PM5: {max: 0.1, kinds: [count]}      # the design's budget errors.offset_a (x1 units)
PM6: {max: 0.003, kinds: [count]}    # the design's budget errors.gain_d1
PF1: {max: 0, kinds: [corner]}       # codes the model's forecast misses at a corner
PS1: {max: 5.756e-9, kinds: [corner]}  # ln(10) x the design's speed.pwl_lag_tau x tau_s
PS2: {max: 0.10, kinds: [corner]}
PX7: {min: 0.8, max: 1.25, kinds: [corner]}
