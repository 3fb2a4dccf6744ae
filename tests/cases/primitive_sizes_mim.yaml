# The MiM capacitor array's sizes: each entry is the keyword arguments of
# belay.layout.mim_cap.draw_mim_array (w, l: one unit plate in um; groups: name -> unit count;
# dummies: a ring of dummy units, default true). tests/test_mim_array.py takes every entry
# through Magic drc(full), the KLayout deck, strict LVS and the capacitance check.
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
