# Figures not yet met

The one list of figures this library has not met yet. CI prints it on every run; no release is cut
while it holds a row. Nothing else in the project is skipped or marked expected-to-fail.

| figure | target | measured | where it is checked |
|---|---|---|---|
| block DRC wherever the placer puts the cells | KLayout 0 where two inv_1 in flipped rows meet corner to corner across tap_1 | hvtp.1, hvtp.2, psdm.1, psdm.2 at that corner (inv_chain at utilization 0.42: u2_7 and u1_1 at (8.74, 10.88)); tap_1 has no hvtp band and no psdm/nsdm edge strips, the kit's tap has both; inv_chain runs at 0.425, which places no such corner | block gate (KLayout deck); no check layout has this corner yet |
