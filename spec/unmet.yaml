# The one list of figures not yet met. CI prints it; no release is cut while it holds a row.
# A row listed here that passes fails CI until it is taken off.
unmet:
  - {id: B1a, reason: "the oscillator (three integrators, PWL series, decoder) is not built yet; in the model every code 2..7 visits all its scrolls within the 200 us bench for >= 99 % of starts (docs/model.md)"}
  - {id: B1b, reason: "the oscillator is not built yet; in the model P(7 scrolls within 200 us) is 0.99 at the design's error magnitudes (docs/model.md), which needs what docs/sizing.md lists (mirror errors near 0.1 %, integrators with >= 66 dB DC gain, a per-chip offset trim into the x3 node)"}
  - {id: B2, reason: "the PWL series is not built yet"}
  - {id: B3, reason: "only the integrator's a = 0.70 exists (row LI1); b, c, d1 need the oscillator"}
  - {id: B4, reason: "the oscillator and bias block are not built yet (the integrator alone: row LI3)"}
  - {id: B5a, reason: "the beta-multiplier bias block is not built yet"}
  - {id: B5b, reason: "the bias mirror tree is not built yet"}
  - {id: B6, reason: "the bias start-up leg is not built yet"}
