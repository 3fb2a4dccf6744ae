# Passing Netgen LVS reports (inputs for tests/test_lvs_rules.py)

Written by the project itself, from the repository root, with
magic and netgen on PATH:

```
PDK_ROOT=/opt/pdk PDK=sky130A PYTHONPATH=. .venv/bin/python tests/cases/lvs/make_cases.py
```

It draws `cm_min` (nMOS mirror 1:2, W=0.42 L=0.15, two dummies a side: 5 devices after
Netgen's parallel merge, 4 nets) and `gr_p_min` (a p guard ring, no devices), extracts each
with Magic (`belay.signoff.magic.magic_extract`), runs Netgen with the kit's setup
(`belay.signoff.lvs.lvs`, which must say ok) and keeps, per cell:
`<cell>.spice` (extracted), `<cell>_sch.spice` (schematic), `lvs_<cell>.txt` (report),
`lvs_<cell>.json` (netgen -json). The tests alter one thing in a copy, in memory.
Tools: Magic 8.3.629, Netgen 1.5.321, kit sky130A under /opt/pdk.
