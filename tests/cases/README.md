# Test inputs the project writes itself

| file | written by | read by |
|---|---|---|
| `spec_limits.yaml` | by hand: the cells' spec limits, held apart from `spec/spec.yaml` | tests/test_spec_limits.py |
| `lossy_integrator_results.json` | `make all` (`python -m belay.flow full`): the results the committed datasheet is written from | tests/test_datasheet.py |
| `lvs/` | `tests/cases/lvs/make_cases.py` (see its README): real passing Netgen reports | tests/test_lvs_rules.py |
