# Test inputs the project writes itself

Every file and folder in tests/cases/, how it is written and what reads it. Files taken from
elsewhere are in tests/fixtures/ instead.

| file or folder | written by | read by |
|---|---|---|
| `README.md` | by hand: this table | - |
| `spec_limits.yaml` | by hand: the limits of the cells' own spec rows, held apart from `spec/spec.yaml` so that a limit moved in one file alone fails | tests/test_spec_limits.py |
| `lossy_integrator_results.json` | `make all` (its step `python -m belay.flow full --jobs $(JOBS)` writes `tests/cases/<block>_results.json` for each block, and `docs/<block>.md` from it) | tests/test_datasheet.py (the committed `docs/lossy_integrator.md` is what the code writes from it; the run is a full one that passes); `belay.sizing` (`python -m belay.sizing`, in `make model`) takes the measured OTA unit from it, and tests/test_sizing.py holds docs/sizing.md against that |
| `belay_pwl_results.json` | `make all` (`python -m belay.flow full --jobs $(JOBS)`), as above; its derived figures (Monte Carlo summaries, the model's forecasts) computed again from the stored samples by `python -m belay.flow rederive --block belay_pwl`, which adds `derive_run` | tests/test_datasheet.py (the committed `docs/belay_pwl.md` is what the code writes from it; the run is a full one that passes); `belay.sizing.as_built` (the as-built per-cell errors and common offset) |
| `ota_unit_results.json` | `make model` (its steps `python -m belay.sim.ota_unit_bench --out build/model/ota_unit.json --seeds 100` and the copy into tests/cases/) | `belay.sizing.as_built` (the loop's and the servo's offsets, the OTA gains, the leak, the integrators' pole), tests/test_sizing.py, tests/test_ota_unit_bench.py (its slow case re-runs seeds 1..5 against it) |
| `model_results.json` | `make model` (its step `python -m belay.model doc`, `belay.model.doc.write`: the exponents and peaks, the per-code comparison and the study without its curves, from the JSON files that `python -m belay.model lle`, `codes` and `study` leave in `build/model/`) | tests/test_model_cli.py (`docs/model.md` is what `belay.model.doc.render` writes from it; `spec/design.yaml`'s study figures and codes are its numbers) |
| `primitive_sizes.yaml` | by hand: five sizes of each layout primitive (the keyword arguments of its draw and schematic functions), each with its reason | `belay.layout.primitives.load_sizes`, tests/test_primitives.py (sign-off, area and second routes at every size) |
| `lvs/` | `tests/cases/lvs/make_cases.py` (command and contents in `lvs/README.md`): real passing Netgen reports of two cells drawn by belay.layout and extracted by Magic | tests/test_lvs_rules.py |

The folder `lvs/` holds `README.md` and `make_cases.py` (both by hand) and, written by
`make_cases.py` for each of the cells `cm_min` and `gr_p_min`: `<cell>.spice` (Magic's extracted
netlist), `<cell>_sch.spice` (the schematic), `lvs_<cell>.txt` (Netgen's report) and
`lvs_<cell>.json` (Netgen's `-json` output).
