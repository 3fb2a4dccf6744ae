# The sizes at which every layout primitive of belay/layout/primitives.py is signed off
# (Magic drc(full), the KLayout deck, strict LVS against its Hdl21 schematic, the area and the
# second routes: tests/test_primitives.py; the MiM array in tests/test_mim_array.py with its
# capacitance, the pnp array in tests/test_pnp_array.py with its guard-ring check). Each primitive maps to a list of sizes; a size is
# the keyword arguments of the primitive's draw and schematic functions (um, counts). Per
# primitive: the smallest legal size, the sizes the integrator, the PWL series and the bias use,
# the largest in reason, and odd counts and ratios. Read by belay.layout.primitives.load_sizes.

current_mirror:
  # smallest legal: 1:1 of 0.42/0.15 (diff.1 width, the shortest gate)
  - {kind: n, w: 0.42, l: 0.15, counts: {d0: 1, d1: 1}, diode: d0}
  # the lossy integrator's tail mirror: MB (2 fingers of 32/2 over nf 2) and the tail sinks of
  # OTA_in (10 units) and OTA_fb (7 units): 2:20:20:14:14, four outputs
  - {kind: n, w: 16, l: 2, counts: {IBIAS: 2, s1i: 20, s2i: 20, s1f: 14, s2f: 14}, diode: IBIAS}
  # a PWL cell's M1:M2 (16/4 units, 4:12, the ratio 1:3)
  - {kind: n, w: 16, l: 4, counts: {m1: 4, m2: 12}, diode: m1}
  # the bias block's pMOS mirror tree: the beta multiplier's 1:1 and a 1:7 copy, the long 6/10 unit
  # of the PWL's static sources
  - {kind: p, w: 6, l: 10, counts: {ref: 1, beta: 1, out: 7}, diode: ref}
  # largest in reason: L = 20 um (the longest the models bin), 24 fingers of 20/20, three outputs 1:1:3:7
  - {kind: p, w: 20, l: 20, counts: {ref: 2, o1: 2, o2: 6, o3: 14}, diode: ref}

diff_pair:
  # smallest legal: one 0.42/0.15 finger a side
  - {kind: n, w: 0.42, l: 0.15, units: 1}
  # the lossy integrator's OTA_in pair: 10 units of 8/1, sources apart (degeneration between them)
  - {kind: n, w: 8, l: 1, units: 10, separate_sources: true}
  # OTA_fb's pair: 7 units, an odd count
  - {kind: n, w: 8, l: 1, units: 7, separate_sources: true}
  # the PWL series' input OTA: 8 half-scale units of 4/2
  - {kind: n, w: 4, l: 2, units: 8, separate_sources: true}
  # largest in reason: pMOS 20/20, 6 units a side in the pattern AB, one source net
  - {kind: p, w: 20, l: 20, units: 6, pattern: AB}

poly_resistor:
  # smallest legal: one 0.51 um strip (Magic's body, 0.16 um shorter, at the 0.35 um minimum of P+ poly.1a),
  # strips at the 0.21 um minimum space
  - {l: 0.51, space: 0.21}
  # the lossy integrator's degeneration row: 17 resistors (10 of OTA_in, 7 of OTA_fb) of L = 50 um
  - {l: 50, n_units: 17}
  # the PWL series' half-scale OTA units: 8 resistors of L = 100 um, each one long strip
  - {l: 100, n_units: 8}
  # the beta multiplier's resistor: about 100 kOhm, three 4.5 um strips in series
  - {l: 13.5, n_series: 3}
  # largest in reason: two resistors of five 200 um strips in series (about 7 MOhm each)
  - {l: 1000, n_series: 5, n_units: 2}

guard_ring:
  # smallest legal: a p ring around a 0.63 um hole (the implant hole's minimum)
  - {inner_box: [0, 0, 0.63, 0.63], kind: p}
  # the lossy integrator's n ring around one pMOS load row
  - {inner_box: [0, 0, 97.295, 17.54], kind: n}
  # the p ring of the PWL cell's M1:M2 mirror above
  - {inner_box: [-0.555, -18.11, 44.515, 16.99], kind: p}
  # the n ring of the bias pMOS mirror above
  - {inner_box: [-0.555, -8.11, 73.805, 6.99], kind: n}
  # largest in reason: a 500 x 400 um p ring, off the origin, a side on the 5 nm grid
  - {inner_box: [-150, -100, 350.005, 300], kind: p}

# the MiM capacitor array (belay.layout.mim_cap.draw_mim_array: w, l one unit plate in um; groups:
# name -> unit count, placed common-centroid in one row; a ring of dummy units unless dummies: false)
mim_cap:
  # the smallest legal unit (capm.1: 1 x 1 um), ratio 1:1
  - {w: 1.0, l: 1.0, groups: {a: 2, b: 2}}
  # the lossy integrator's capacitor: four 23 x 23 um units in parallel (IntegratorSizing)
  - {w: 23.0, l: 23.0, groups: {a: 4}}
  # the largest unit the plate limit allows (30 x 30 um), ratio 1:1
  - {w: 30.0, l: 30.0, groups: {a: 2, b: 2}}
  # an odd count on the centre, ratio 1:2, a unit longer than wide
  - {w: 2.0, l: 3.0, groups: {a: 3, b: 6}}
  # three groups 2:3:1 (the third on met5), 1 um wide units
  - {w: 1.0, l: 1.5, groups: {a: 4, b: 6, c: 2}}

# the pnp_05v5 3x3 array (belay.layout.pnp_array.draw_pnp_array): the device is fixed (W3p40L3p40); the
# sizes move the array's own dimensions (um)
pnp_array:
  - {grid: 3, space: 1.27, ring_gap: 0.5}                   # the 3x3 array at nwell.2a spacing
  - {grid: 1, ring_gap: 0.5}                                # one device in its ring
  - {grid: 3, space: 2.5, ring_gap: 0.5}                    # devices spread further apart
  - {grid: 3, space: 1.27, ring_gap: 0.13}                  # the p-tap ring at diff/tap.10 from the nwells
  - {grid: 3, space: 1.27, ring_gap: 1.0, nwell_ring: true} # an n-well ring outside the p-tap ring
