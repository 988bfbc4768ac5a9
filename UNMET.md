# Figures not yet met

The one list of figures this library has not met yet. CI prints it on every run; no release is cut
while it holds a row. Nothing else in the project is skipped or marked expected-to-fail.

| figure | target | measured | where it is checked |
|---|---|---|---|
| dffr_1: area (sites) | at most 18 | 21 | tests/test_targets.py |
