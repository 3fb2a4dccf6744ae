# The one list of figures not yet met. CI prints it; no release is cut while it holds a row.
# A row listed here that passes fails CI until it is taken off.
unmet:
  - {id: B1a, reason: "the oscillator (three integrators, PWL series, decoder) is not built yet; in the model every code 2..7 visits all its scrolls within the 200 us bench for >= 99 % of starts (docs/model.md)"}
  - {id: B1b, reason: "the oscillator is not built yet; in the model P(7 scrolls within 200 us) is 0.99 at the design's error magnitudes (docs/model.md), which needs what docs/sizing.md lists (mirror errors near 0.1 %, integrators with >= 66 dB DC gain, a per-chip offset trim into the x3 node)"}
  - {id: B2, reason: "measured on the schematic of belay_pwl at every corner of the full list (worst 5.1 % of a spacing, 0.2 % of a step: docs/belay_pwl.md); it stays listed until it also holds after extraction of the oscillator's layout, which does not exist yet"}
  - {id: B3, reason: "only the integrator's a = 0.70 exists (row LI1); b, c, d1 need the oscillator"}
  - {id: B4, reason: "the oscillator and bias block are not built yet (the integrator alone: row LI3)"}
  - {id: B5a, reason: "the beta-multiplier bias block is not built yet"}
  - {id: B5b, reason: "the bias mirror tree is not built yet"}
  - {id: B6, reason: "the bias start-up leg is not built yet"}
  - {id: PM1, reason: "per-cell breakpoint sigma 3.1 % of the spacing in make mc (200 seeds, docs/belay_pwl.md), 8x the study's 0.375 %; the M1:M2 gain mirror dominates (resizing its units from 4 to 16 um2 took 20 seeds from 4.5 % to 2.8 %). The budget needs about 70x the gate area or a per-cell trim; with the measured per-cell errors the model's P(7 scrolls within 200 us) falls from 0.9975 to 0.12 (400 draws), and to 0.025 with the measured common offset (0.2 x1 units) untrimmed"}
  - {id: PM2, reason: "cell height sigma 3.0 % in make mc (200 seeds, docs/belay_pwl.md), 20x the study's 0.15 %: sub-uA sources in weak inversion (gm/Id near 20) copy with about 1.5 % per 100 um2 of gate; needs a per-cell trim or a larger Isat (the current and the x1 scale with it); P(7) as in PM1"}
  - {id: PM3, reason: "cell slope sigma 4.0 % in make mc (200 seeds, docs/belay_pwl.md), 16x the study's 0.25 %: the copy and M1:M2 gains of each cell; P(7) as in PM1"}
