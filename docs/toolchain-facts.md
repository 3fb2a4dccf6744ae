# Tool facts confirmed while building the lossy integrator

Adds to `../shared/notes/toolchain.md`. Every figure below names the run that made it: one of the
runs R1..R12 at the end of this file (a deck or command quoted there), each made on 2026-12-17
(`date -u +%F`) with ngspice-45, Magic 8.3.629, Netgen 1.5.321, hdl21 and sky130-hdl21 7.0.0 (the
project venv) and the kit in `/opt/pdk/sky130A`, on one core (`taskset -c 7`), in a scratch folder
outside the repository. Numbers that come from the project's own code (sizes, bench settings) name
the file they are set in.

## ngspice / sky130 models
- No nfet_01v8/pfet_01v8 model bin above L = 20 um in `combined/sky130.lib.spice`: L = 21 and
  L = 30 fail with "could not find a valid modelname", L = 20 runs (R1). At ss, W = 0.42 um with
  L = 20 um stops ngspice in BSIM4's parameter check ("Fatal: Pclm = -0.00432268 is not positive",
  nfet; the pfet likewise), while W = 0.5 um at L = 20 um and W = 0.42 um at L = 0.15 to 15 um run;
  W = 0.41 um (L = 0.15 um, ss) has no bin at all (R1).
- The instance multiplier `m` scales the kit's MOS subcircuits (R4: m=10 and nf=10 give the same
  drain capacitance), but NOT the res_xhigh_po subcircuit (its body is a behavioural `r={...}`
  expression): one res_xhigh_po_0p35 L=10 with m=10 carried 13.6 uA at 1 V, as one with m=1 did;
  ten m=1 instances carried 136 uA (R5). Write one resistor instance per unit.
- pfet_01v8 |Vth| (BSIM4 `vth` of W=16 L=2, one finger of the OTA's load, Vsd = Vsg = 0.9 V) is
  1.05 V at tt 27 C and 1.16 V at sf -20 C (R2): a pMOS diode load eats most of a 1.62 V supply;
  this set VREF = 0.975 V (`belay/cells/lossy_integrator.py`) and the wide, long load
  (W=64 L=2, `OtaUnit` in `belay/cells/ota.py`) of the OTA.
- Hdl21 / sky130-hdl21 7.0.0 writes default `ad/As/pd/ps/nrd/nrs/sa/sb/sd` expressions on every
  MOS and `mf` on the MiM (ignored by the model); `belay.cells.lossy_integrator.clean_spice` drops them.
  `PM_PREC_0p35` is res_xhigh_po_0p35 (`PP_PREC_*` is res_high_po) (R3).
- sky130-hdl21's `Sky130MosParams` takes numbers for `ad`, `As`, `pd`, `ps` and writes them as
  `ad='2.32' As='1.16' pd='16.58' ps='8.29'`; given none, it writes its own expressions (R3), which
  `clean_spice` drops (the kit's default is then 0: `ad = 0 as = 0 pd = 0 ps = 0` on the
  `.subckt sky130_fd_pr__nfet_01v8` line of `combined/continuous/models_fet.spice`: no junction
  capacitance at all).
- The subckt instance multiplier `m` multiplies ad/as/pd/ps with everything else: an nfet W=8 L=1
  `ad=2.32 pd=16.58 m=10` and one W=80 nf=10 `ad=23.2 pd=165.8` gave the same drain capacitance
  (56.0 fF at 0.9 V, 1 MHz, tt; 30.9 fF without ad/pd) (R4). Write per-instance values (total / m).
- Junctions on OUT at tt (1.8 V, IBIAS 2 uA, VINP=VINN=VREF=0.975 V, OUT held at 0.975 V with AC
  1 V, C = Im(Y)/(2 pi f) at 1 MHz): schematic without ad/as/pd/ps 4.50 pF, with the drawn
  junctions 4.67 pF (+0.17 pF), Magic-extracted netlist 4.95 pF (4.90 pF with Magic's dummy
  double count below undone; OUT's own extracted wiring cap is 0.20 pF). MiM alone 4.29 pF (R6).
- `alter rhold = 1e15` / `alter rhold = 1e-3` (`R_FREE`, `R_HOLD` in
  `belay/sim/integrator_bench.py`) between analyses frees or holds a node in one circuit (an op
  after each), and `alter vd ac = 0` / `alter vd dc = $v` in a `foreach` move a source's AC and DC
  values: the integrator bench measures every figure of a Monte Carlo seed on one instance so.
  After `mc_source`, set options (numdgt) again.
- Im(Y)/(2 pi f) of the integrator's OUT (held, schematic without junctions, tt) is 4.41 pF at
  10 kHz, 4.50 pF at 1 MHz, 4.68 pF at 10 MHz and 4.72-4.73 pF at 25-100 MHz (R6): a lag of gm_fb
  (OTA_fb's pMOS mirror pole) reads as -0.3 pF at low frequency. The bench reads C at 30 MHz
  (`F_C` in `belay/sim/integrator_bench.py`), where that term has rolled off; tau from the 3 dB
  point then sits about 4 % below C/gm_in (row LX6: 0.957 on the schematic with junctions, 0.956
  on the extraction, tt, R6).
- A floating node in an extracted netlist (a dummy poly strip with only its ground cap) makes the
  operating point go through gmin/source stepping and land on a wrong supply current with only a
  "singular matrix" warning: `belay.sim.ngspice.run` now fails on it.
- `setseed N` + `mc_source` per seed in one process is reproducible and independent of how the seeds
  are split between processes: seed 4 after seed 3 and seed 4 alone gave the same figures to the
  six digits printed (R7).
- `mc_source` loads a new copy of the circuit for every seed and keeps the old ones: on the
  extracted integrator (op only, tt_mm) ngspice held 291 MB resident after the first load, 360 MB
  after the first seed and about 75 MB more for each further seed (659 MB after five); with
  `destroy all` then `remcirc` after each seed it stayed at 360 MB, with the same supply currents
  as without, and seed 5 alone gave the same (R8). A run of many seeds on a large netlist can so
  run out of memory: ngspice is then killed (exit -9), which `belay.sim.ngspice.run` names.

## Magic / Netgen / KLayout
- The kit has no maximum MiM size rule in either deck (capm rules: minimum width, spacing and
  enclosures only); the kit's own generator stops at 30 um (`lmax 30.0 wmax 30.0` in
  `sky130::sky130_fd_pr__cap_mim_m3_1_defaults`) (R12).
- Magic's extracted MOS ad/as/pd/ps: every contacted S/D strip (0.29 um wide, w high) counts
  area 0.29*w and its full perimeter 2*(0.29 + w), gate edges included, split equally between
  the fingers beside it (a shared strip of a w=16 row: `ad=2.32 pd=16.29` to each finger; an
  unshared or row-end strip wholly to its finger: `ad=2.32 pd=16.58` on a w=8 finger) (R6).
  `belay.layout.mosfet.junctions` counts the same from the finger plan; tests/test_junctions.py
  checks every net to 0.1 % (its `TOL`).
- Magic double-counts nets that carry a device with drain = source (the dummies of belay.layout):
  its .ext gives such a device one S/D terminal holding only one of its two strips and a second
  terminal with no area; ext2spice writes for that one the node's whole diffusion total (per class,
  ndiff or pdiff) as `as`/`ps` on the first such device it meets and 0 on the others, on top of
  every device's own share. Per-net sums of the extracted netlist then are about twice the drawn
  area on VDD (pfet 714.6 vs 371.2 um2), VSS (nfet 375.8 vs 194.9 um2) and the pair sources that end
  in dummies (in-OTA s1 126.4 vs 65.0 um2) (R6); the node total it writes is the drawn total
  (`as=371.2` on one VDD dummy, `as=194.88` on one VSS dummy, R6). Setting that device's as/ps to
  the node total minus the other shares on the net makes the sums right (worth 0.044 pF of the
  small-signal C on OUT at tt, 1 MHz, R6): `belay.signoff.magic.undo_node_totals` does it on every
  extraction, and tests/test_junctions.py holds the mended sums against the schematic's drawn
  junctions.
- Netgen's sky130A setup deletes ad/as/pd/ps on MOS (`property ... delete as ad ps pd ...` in
  `sky130A_setup.tcl`, R12): strict LVS is the same with or without them.
- Netgen merges series res_xhigh_po strips (L adds) but then does not merge the series pairs in parallel:
  draw each unit resistor as one strip.
- Netgen keeps dummy transistors even with every terminal on one rail: the schematic must list them.
- A device-less cell (guard ring, via stack): Netgen compares pin lists only ("has no elements... Not
  checked") and writes no circuit comparison to the JSON; `belay.signoff.lvs` handles that case.
- Latch-up (LU.2/LU.3) in Magic's drc(full): diffusion must lie within 15 um of a tap ("N-diff
  distance to P-tap must be < 15.0um (LU.2)" in `sky130A.tech`, R12). Two rows of 16 um fingers
  (the OTA's load and tail fingers, `OtaUnit` in `belay/cells/ota.py`) under one guard ring put
  diffusion further than that from the ring; each mirror row pair gets its own ring.

# Facts confirmed while building the PWL series

- SPICE net names are case-insensitive: an Hdl21 port `NB` and a signal `nb` in one module are one
  net in ngspice (it silently shorted a cell's node B to its bias line). Name signals so that no
  two differ only in case (belay_pwl uses node_a, node_b, node_c).
- Nodes inside subcircuit instances read as `v(x1.en3)` and, one level down, `v(x1.xxcell0.node_b)`:
  Hdl21 prefixes every instance name with `x` (instance `xcell0` is written `xxcell0`).
- `alter @vx[pwl] = [ 0 lo t1 hi t2 lo ]` inside `.control` replaces a source's PWL between transient
  runs; `alter vx dc = v` sets the value `dc` sweeps and `op` use (the deck loops codes so).
- `dc vx a b step` continues each point from the last: sweeping down as well as up found no hysteresis
  in the PWL (7 scrolls, tt: the two sweeps differ by at most 0.14 nA, 1.2e-4 of a plateau step,
  R9), while a slow transient did lag on the falling edge (see the PWL datasheet's Dynamics
  section): a DC sweep does not show slow nodes.
- sky130 nfet_01v8 at L = 2 um and low current: a W = 9 device at 0.57 uA (Vgs = 0.53 V) carried
  3.8 % more current with its drain 0.25 V higher (R10). Ratios of sub-uA mirrors whose drains sit
  at different voltages need low-voltage cascodes; with them every cell's plateau step of the PWL
  is within 0.05 % of its ratio at tt (the bench's `ht` figures, R9).
- Minimum-length (0.15 um) pMOS switches of the PWL's size (W = 2 um) leak 19 nA at |Vds| = 0.9 V
  and 117 nA at 1.8 V, at ff 100 C with Vgs = 0; at L = 1 um under 2 pA (R11). With such switches
  the six disabled PWL cells (code 000, ff 100 C) put 242 nA on IOUT (21 % of a plateau step
  2 Isat = 1.14 uA); with the L = 1 um switches (`sw` in `PwlSizing`) they put 0.22 nA there (R9).
- A low-voltage cascode whose gate bias is made from a current that itself passes a cascode on the
  same gate line can sit at zero (every cascode off): feed the cascode-gate diodes from uncascoded
  devices on the forced input (IBIAS), as belay_pwl does.

# Runs

All on 2026-12-17 (`date -u +%F`), one core. `LIB` stands for
`/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`; decks run with
`taskset -c 7 ngspice -b <deck>.sp` and print their figures on `RESULT` lines; every `.control`
block also began with `set num_threads=1`. Python runs are
from the repository root with `PYTHONPATH=. PDK_ROOT=/opt/pdk taskset -c 7 .venv/bin/python`.

R1, model bins: one deck per corner C, device D (nfet, pfet), W and L:
```
.lib LIB C
XM1 d g 0 0 sky130_fd_pr__D_01v8 W=W L=L
Vd d 0 0.9
Vg g 0 0.9
.control
op
echo "RESULT id=$&i(Vd)"
.endc
.end
```
at tt W=1: L=20 and 30 (nfet and pfet), L=21 (nfet); at ss W=0.42: L=0.15, 0.5, 1, 2, 4, 8, 10,
15 and 20 (nfet), L=0.15, 0.5, 1, 2, 4, 8 and 20 (pfet); at ss W=0.5 L=20 (nfet and pfet) and
W=0.41 L=0.15 (nfet); at tt and ff W=0.42 L=8 and 20 (nfet: all four run).

R2, pfet threshold, at (C, T) = (tt, 27) and (sf, -20):
```
.lib LIB C
.temp T
XM1 d g s s sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1
Vs s 0 1.8
Vg g 0 0.9
Vd d 0 0.9
.control
op
echo "RESULT vth=$&@m.xm1.msky130_fd_pr__pfet_01v8[vth]"
.endc
.end
```

R3, what sky130-hdl21 writes: `h.netlist(T, sys.stdout, fmt="spice")` of a module `T` holding
`NMOS_1p8V_STD(Sky130MosParams(w=8, l=1, nf=1, ad=2.32, As=1.16, pd=16.58, ps=8.29))`,
`NMOS_1p8V_STD(Sky130MosParams(w=8, l=1, nf=1))`, `PM_PREC_0p35(Sky130PrecResParams(l=10, mult=1,
m=1))`, `PP_PREC_0p35(...)` (same) and `MIM_M3(Sky130MimParams(w=10, l=10))`
(`sky130_hdl21.primitives`); it wrote `ad='int((nf+1)/2) * w/nf * 0.29'` (and the like) for the
second, `sky130_fd_pr__res_xhigh_po_0p35` and `sky130_fd_pr__res_high_po_0p35` for the resistors
and `mf='1'` on `sky130_fd_pr__cap_mim_m3_1`.

R4, drain capacitance:
```
.lib LIB tt
XA da 0 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 pd=16.58 mult=10 m=10
XB db 0 0 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=10 ad=23.2 pd=165.8 mult=1 m=1
XC dc 0 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 mult=10 m=10
Va da 0 dc 0.9 ac 1
Vb db 0 dc 0.9 ac 1
Vc dc 0 dc 0.9 ac 1
.control
ac lin 1 1e6 1e6
let ca = -imag(i(Va))/(2*pi*1e6)
let cb = -imag(i(Vb))/(2*pi*1e6)
let cc = -imag(i(Vc))/(2*pi*1e6)
echo "RESULT $&ca $&cb $&cc"
.endc
.end
```
printed 5.60239e-14, 5.60239e-14 and 3.09148e-14 F.

R5, `m` on res_xhigh_po: at tt, `XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1` and
`XR10 b 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=10 m=10`, ten more `m=1` instances in
parallel on node c, `Va a 0 1`, `Vb b 0 1`, `Vc c 0 1`; `op` printed i(Va) = i(Vb) = -13.6009 uA,
i(Vc) = -136.009 uA.

R6, C on the integrator's OUT, Magic's junctions and the bench's tau, in Python:
```
import belay.signoff.magic as mg
from belay.cells import lossy_integrator as li, lossy_integrator_layout as lil
sz = li.IntegratorSizing()
li.write_netlist("bare.spice", sz, junctions=False); li.write_netlist("pre.spice", sz)
gds = lil.write_gds("cell.gds", sz)
post = mg.magic_extract(gds, li.CELL, "ext", parasitics=True)      # mended
mg.undo_node_totals = lambda text: text
raw = mg.magic_extract(gds, li.CELL, "ext_raw", parasitics=True)   # as ext2spice writes it
```
then, for each of the four netlists, the deck (X1's pins in the netlist's own order)
```
.lib LIB tt
.temp 27
.include <netlist>
Vdd vdd 0 1.8
Vss vss 0 0
Vref vref 0 0.975
Ib vdd ib 2e-06
Vhold hold 0 0.975 ac 1
Rhold hold out 1e-3
X1 <VDD=vdd VSS=vss IBIAS=ib VINP=vref VINN=vref VREF=vref OUT=out> belay_lossy_integrator
.control
ac lin 1 F F
let c = -imag(i(vhold)) / (2 * pi * F)
echo "RESULT c_F=$&c"
.endc
.end
```
with the `ac`/`let`/`echo` lines once for each F of 1e4, 1e6, 1e7, 2.5e7, 3e7 and 1e8. C in pF
(10 kHz, 1 MHz, 10 MHz, 25 MHz, 30 MHz, 100 MHz): bare 4.413, 4.499, 4.675, 4.722, 4.726, 4.728;
pre 4.580, 4.668, 4.849, 4.896, 4.899, 4.892; raw 4.858, 4.948, 5.139, 5.185, 5.186, 5.145; post
4.814, 4.903, 5.092, 5.139, 5.141, 5.120. The MiM alone:
`belay.sim.integrator_bench.mim_capacitance(post, li.CELL, "mim")` = 4.28738 pF; Magic's lumped
cap on OUT: the sum of `belay.spice.ground_caps(post)` over the pairs holding OUT = 200.7 fF.
Diffusion per net: the sum over the net's pfet (nfet) lines of `ad` (drain on the net) and `as`
(source on the net), times `m`: raw against post, VDD pfet 714.56 / 371.2 um2, VSS nfet 375.84 /
194.88 um2, the net `a_594_8677#` (the pair sources of the OTA whose gates are VINP, and its tail
drains) 126.44 / 64.96 um2. The extraction lines quoted in the Magic facts are from `raw`. The
bench: `belay.sim.integrator_bench.measure(nl, li.CELL, TYPICAL, "bench", sz)["xc_tau_c"]` =
0.9568 on `pre.spice`, 0.9560 on `post` (`TYPICAL` from `belay.sim.corners`: tt 27 C 1.8 V).

R7, seeds in one process: at tt_mm, `XM1 g g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5`, `Ib 0 g 1u`,
`XR1 d 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10`, `Vd d 0 1`; one deck runs
`setseed 3` `mc_source` `op` then `setseed 4` `mc_source` `op`, another only the seed-4 part, each
echoing `$&i(vd)` and `$&v(g)`: seed 4 gave -1.37607E-05 A and 0.662283 V in both.

R8, memory per seed: at tt_mm 27 C, R6's `post` netlist `.include`d, `Vdd vdd 0 1.8`, `Vss vss 0 0`,
`Vref vref 0 0.975`, `Ib vdd ib 2u`, `X1 vref vref vref vref ib vss vdd belay_lossy_integrator`
(its pins VINP VINN VREF OUT IBIAS VSS VDD), then in `.control` for seeds 1 to 5:
`setseed N`, `mc_source`, `op`, `echo "RESULT isup=$&i(vdd)"` and `shell rss.sh` (a script that
prints `VmRSS` from `/proc/<pid>/status` of its ngspice ancestor); a second deck adds
`destroy all` and `remcirc` after each seed, a third runs seed 5 alone. VmRSS (MB = 1000 kB):
291 MB before the first seed; keeping the circuits 360, 435, 510, 584, 659 MB after seeds 1-5;
freeing them 360 MB after each. Supply current, the same in all three: seed 5 -6.6624E-05 A.

R9, belay_pwl (schematic from `belay.cells.pwl.write_netlist(path, sz)`), in Python: the deck
header of `belay.sim.pwl_bench.deck` (`Vx x1 0 dc 0.975`, `Viout iout 0 0.975`, `Ib vdd ib 2e-06`,
`Va`/`Vb`/`Vc` for A B C, X1 = belay_pwl) with
- `sz = PwlSizing()` and `replace(sz, sw=Dev(2.0, 0.15))`, at ff 100 C 1.8 V, A B C = 000, `op`,
  `echo "RESULT iout_off=$&i(viout)"`: 2.194e-10 A and 2.416e-07 A;
- `sz = PwlSizing()` at tt 27 C 1.8 V, A B C = 110, `dc vx lo hi 0.0005` then `dc vx hi lo -0.0005`
  on the same points (lo = 0.706875 V, hi on the 0.5 mV grid within the range of
  `belay.sim.pwl_bench.sweep(sz, 7)`), `wrdata` of `i(viout)` each: largest |difference| 1.41e-10 A;
- `belay.sim.pwl_bench.measure(nl, "belay_pwl", TYPICAL, "bench", sz, extras=False)`: the largest
  |ht| over the 21 cells of codes 2..7 is 0.049 % (`ht7_5`).

R10, drain-voltage dependence:
```
.lib LIB tt
.temp 27
Ib 0 g 0.57u
XM1 g g 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 nf=1 mult=1 m=1
XM2 m2 g 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 nf=1 mult=1 m=1
XM3 m3 g 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 nf=1 mult=1 m=1
E2 d2 0 g 0 1
V2 d2 m2 0
E3 d3 up g 0 1
Vup up 0 0.25
V3 d3 m3 0
.control
op
let r = i(V3) / i(V2)
echo "RESULT vgs=$&v(g) i_same_vds=$&i(V2) i_plus_0p25V=$&i(V3) ratio=$&r"
.endc
.end
```
printed vgs=0.529205 i_same_vds=5.7E-07 i_plus_0p25V=5.91804E-07 ratio=1.03825.

R11, switch leakage: at ff, `.temp 100`, `Vdd vdd 0 1.8`; for L = 0.15 and 1 and |Vds| = 0.9 and
1.8 V, `X.. m 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=L` (drain at |Vds|) and
`X.. m vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=L` (drain at 1.8 V - |Vds|), each drain current
through a 0 V source; `op`. pfet: L=0.15 19.4 nA (0.9 V), 116.7 nA (1.8 V); L=1 0.91 pA, 1.91 pA.
nfet: L=0.15 0.083 nA, 0.183 nA; L=1 8.4 pA, 10.3 pA.

R12, the kit's files (under `/opt/pdk/sky130A/libs.tech`):
`grep -n "cap_mim_m3_1_defaults" -A4 magic/sky130A.tcl` (`lmax 30.0 wmax 30.0`);
`grep -n -i capm klayout/drc/sky130A_mr.drc` and `grep -n mimcap magic/sky130A.tech` (width,
spacing and enclosure minimums, no maximum);
`grep -n "LU.2\|LU.3" magic/sky130A.tech` (`< 15.0um`);
`grep -n "delete as ad ps pd" netgen/sky130A_setup.tcl`.
