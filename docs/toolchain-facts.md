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
- sky130-hdl21's `Sky130MosParams` takes numbers for `ad`, `As`, `pd`, `ps` and writes them as
  `ad='2.32' As='1.16' pd='16.58' ps='8.29'`; given none, it writes its own expressions, which
  `clean_spice` drops (the kit's default is then 0: no junction capacitance at all).
- The subckt instance multiplier `m` multiplies ad/as/pd/ps with everything else: an nfet W=8 L=1
  `ad=2.32 pd=16.58 m=10` and one W=80 nf=10 `ad=23.2 pd=165.8` gave the same drain capacitance
  (56.0 fF at 0.9 V, 1 MHz, tt; 30.9 fF without ad/pd). Write per-instance values (total / m).
- Junctions on OUT at tt (1.8 V, IBIAS 2 uA, VINP=VINN=VREF=0.975 V, OUT held at 0.975 V with AC
  1 V, C = Im(Y)/(2 pi f) at 1 MHz): schematic without ad/as/pd/ps 4.50 pF, with the drawn
  junctions 4.67 pF (+0.17 pF), Magic-extracted netlist 4.95 pF (4.90 pF with Magic's dummy
  double count below undone; OUT's own extracted wiring cap is 0.20 pF). MiM alone ~4.29 pF.
- `alter rhold = 1e15` / `alter rhold = 1e-3` between analyses frees or holds a node in one circuit
  (an op after each), and `alter vd ac = 0` / `alter vd dc = $v` in a `foreach` move a source's AC
  and DC values: the integrator bench measures every figure of a Monte Carlo seed on one instance so.
  After `mc_source`, set options (numdgt) again.
- Im(Y)/(2 pi f) of the integrator's OUT (held, schematic, tt) is 4.41 pF at 10 kHz, 4.50 pF at
  1 MHz and 4.73 pF at 25-100 MHz: OTA_fb's pMOS mirror pole (about 26 ns) gives gm_fb a lag that
  reads as -0.3 pF at low frequency. The bench reads C at 30 MHz, where that term has rolled off;
  tau from the 3 dB point then sits about 4 % below C/gm_in (row LX6).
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
- Magic's extracted MOS ad/as/pd/ps: every contacted S/D strip (0.29 um wide, w high) counts
  area 0.29*w and its full perimeter 2*(0.29 + w), gate edges included, split equally between
  the fingers beside it (a shared strip of a w=16 row: 2.32 um2 / 16.29 um to each finger; an
  unshared or row-end strip wholly to its finger). `belay.layout.mosfet.junctions` counts the
  same from the finger plan; tests/test_junctions.py checks every net to 4e-7.
- Magic double-counts nets that carry a device with drain = source (our dummies): its .ext gives
  such a device one S/D terminal holding only one of its two strips and a second terminal with
  no area; ext2spice writes for that one the node's whole diffusion total (per class, ndiff or
  pdiff) as `as`/`ps` on the first such device it meets and 0 on the others, on top of every
  device's own share. Per-net sums of the extracted netlist then are about twice the drawn area
  on VDD (pfet 714.6 vs 371.2 um2), VSS and the pair sources that end in dummies (in-OTA s1 126.4
  vs 65.0 um2); the node total it writes is exactly the drawn total. Setting that device's
  as/ps to the node total minus the other shares on the net makes the sums right (worth 0.044 pF
  of the small-signal C on OUT at tt, through the fb-OTA's s1/s2): `belay.signoff.magic.undo_node_totals`
  does it on every extraction.
- Netgen's sky130A setup deletes ad/as/pd/ps on MOS: strict LVS is the same with or without them.
- Netgen merges series res_xhigh_po strips (L adds) but then does not merge the series pairs in parallel:
  draw each unit resistor as one strip.
- Netgen keeps dummy transistors even with every terminal on one rail: the schematic must list them.
- A device-less cell (guard ring, via stack): Netgen compares pin lists only ("has no elements... Not
  checked") and writes no circuit comparison to the JSON; `belay.signoff.lvs` handles that case.
- Latch-up (LU.2/LU.3) in Magic's drc(full): two rows of 16 um fingers under one guard ring leave
  diffusion more than 15 um from a tap; each mirror row pair gets its own ring.

# Facts confirmed while building the PWL series (issue 7)

- SPICE net names are case-insensitive: an Hdl21 port `NB` and a signal `nb` in one module are one
  net in ngspice (it silently shorted a cell's node B to its bias line). Name signals so that no
  two differ only in case (belay_pwl uses node_a, node_b, node_c).
- Nodes inside subcircuit instances read as `v(x1.en3)` and, one level down, `v(x1.xxcell0.node_b)`:
  Hdl21 prefixes every instance name with `x` (instance `xcell0` is written `xxcell0`).
- `alter @vx[pwl] = [ 0 lo t1 hi t2 lo ]` inside `.control` replaces a source's PWL between transient
  runs; `alter vx dc = v` sets the value `dc` sweeps and `op` use (the deck loops codes so).
- `dc vx a b step` continues each point from the last: sweeping down as well as up found no hysteresis
  in the PWL (identical to 4 digits), while a slow transient did lag on the falling edge (see the
  PWL datasheet's Dynamics section): a DC sweep does not show slow nodes.
- sky130 nfet_01v8 at L = 2 um in weak inversion: the drain current rose 3.6 % for 0.25 V more
  drain voltage (0.57 uA, W = 9). Ratios of sub-uA mirrors whose drains sit at different voltages need
  low-voltage cascodes; with them the plateau step of the PWL came to within 0.4 % of its ratio.
- Minimum-length (0.15 um) switches leak 30-40 nA each at ff 100 C with Vgs = 0: six disabled PWL
  cells put 230 nA on IOUT (17 % of a plateau step). With L = 1 um switches the six put 0.23 nA there.
- A low-voltage cascode whose gate bias is made from a current that itself passes a cascode on the
  same gate line can sit at zero (every cascode off): feed the cascode-gate diodes from uncascoded
  devices on the forced input (IBIAS), as belay_pwl does.
