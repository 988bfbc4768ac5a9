# Figures not yet met

The one list of figures this library has not met yet. CI prints it on every run; no release is cut
while it holds a row. Nothing else in the project is skipped or marked expected-to-fail.

| figure | target | measured | where it is checked |
|---|---|---|---|
| dffr_1: area (sites) | at most 18 | 21 | tests/test_targets.py |
| dffr_1: D setup, D rising (ps) | at most 1x sky130_fd_sc_hd__dfrtp_1 through our flow (190.2) | 247.3 (1.30x) | tests/test_targets.py |
| dffr_1: D hold, D rising (ps) | at most 1x sky130_fd_sc_hd__dfrtp_1 through our flow (-44.3) | -28.9 (+15.4 over it) | tests/test_targets.py |
| rule table: entries Magic's drc(full) flags one grid step past their limit | all 100 | 81; not hvtp.2, hvtp.1, lvtn.2, lvtn.1a, nsd.10a, nsd.2, nsd.1, npc.2, npc.1, psd.10a, psd.2, psd.1, x.1b, ct.4, lvtn.4b, via4.4, licon.15, licon.4, difftap.11; the KLayout deck flags these too, but for nsd.10a, psd.10a, lvtn.4b, licon.15, difftap.11 | tests/test_rule_cases.py |
