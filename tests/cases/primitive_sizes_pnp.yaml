# Sizes of belay/layout/pnp_array.py's generator held by tests/test_pnp_array.py: each entry is the
# keyword arguments of draw_pnp_array / pnp_array_spice. The device is fixed (W3p40L3p40); the
# variants move the array's own dimensions (um).
pnp_array:
  - {grid: 3, space: 1.27, ring_gap: 0.5}                   # the 3x3 array at nwell.2a spacing
  - {grid: 1, ring_gap: 0.5}                                # one device in its ring
  - {grid: 3, space: 2.5, ring_gap: 0.5}                    # devices spread further apart
  - {grid: 3, space: 1.27, ring_gap: 0.13}                  # the p-tap ring at diff/tap.10 from the nwells
  - {grid: 3, space: 1.27, ring_gap: 1.0, nwell_ring: true} # an n-well ring outside the p-tap ring
