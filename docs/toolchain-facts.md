# Tool facts confirmed while building the lossy integrator (issue 2)

Adds to `../shared/notes/toolchain.md`; each was measured here.

## ngspice / sky130 models
- No nfet_01v8/pfet_01v8 model bin above L = 20 um in `combined/sky130.lib.spice`: L=30 fails with
  "could not find a valid modelname". At the ss corner W = 0.42 um exactly also found no bin (W = 0.5 works).
- The instance multiplier `m` scales the kit's MOS subcircuits, but NOT the res_xhigh_po subcircuit
  (its body is a behavioural `r={...}` expression): write one resistor instance per unit.
- pfet_01v8 |Vth| is about 1.0 V (long L) and 1.13 V at sf/-20 C: a pMOS diode load eats most of a
  1.62 V supply; this set VREF = 0.975 V and the wide, long load (W=64 L=2) of the OTA.
- Hdl21 / sky130-hdl21 7.0.0 writes default `ad/As/pd/ps/nrd/nrs/sa/sb/sd` expressions on every
  MOS and `mf` on the MiM (ignored by the model); `belay.cells.lossy_integrator.clean_spice` drops them.
  `PM_PREC_0p35` is res_xhigh_po_0p35 (`PP_PREC_*` is res_high_po).
- A floating node in an extracted netlist (a dummy poly strip with only its ground cap) makes the
  operating point go through gmin/source stepping and land on wrong currents (supply current off by
  6 uA of 68 uA) with only a "singular matrix" warning: `belay.sim.ngspice.run` now fails on it.
- `setseed N` + `mc_source` per seed in one process is reproducible and independent of how the seeds
  are split between processes (checked: seed 4 alone and after seed 3 give identical figures).
- `mc_source` loads a new copy of the circuit for every seed and keeps the old ones: on the flat
  extracted integrator (about 750 MB resident after the load) each seed added about 145 MB, and six
  34-seed runs on a 24 GiB machine were OOM-killed (ngspice exit -9). `destroy all` then `remcirc`
  after each seed keeps the process flat, with figures identical to the same seed run alone.

## Magic / Netgen / KLayout
- The kit has no maximum MiM size rule in either deck; the kit's own generator stops at 30 um.
- Netgen merges series res_xhigh_po strips (L adds) but then does not merge the series pairs in parallel:
  draw each unit resistor as one strip.
- Netgen keeps dummy transistors even with every terminal on one rail: the schematic must list them.
- A device-less cell (guard ring, via stack): Netgen compares pin lists only ("has no elements... Not
  checked") and writes no circuit comparison to the JSON; `belay.signoff.lvs` handles that case.
- Latch-up (LU.2/LU.3) in Magic's drc(full): two rows of 16 um fingers under one guard ring leave
  diffusion more than 15 um from a tap; each mirror row pair gets its own ring.
