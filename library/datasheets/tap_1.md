# poly_sentry__tap_1

well tap, one site: a p+ tap to VGND below the nwell, an n+ tap to VPWR in it

![poly_sentry__tap_1 layout](tap_1.svg)

| | |
|---|---|
| Function | none (no logic) |
| Size | 0.460 um x 2.720 um = 1.251 um2 (1 unithd site) |
| Inputs | - |
| Outputs | - |
| Supplies | VGND (met1), VPWR (met1) |

## Figures at tt_025C_1v80

Input transition 50 ps and output load 5 fF (spec [sdc]), interpolated in each cell's own Liberty; sky130_fd_sc_hd__tapvpwrvgnd_1 is the kit's equivalent. Its Liberty was characterised elsewhere; the last column is the kit cell put through our own flow (Magic extraction with R and C, our characterizer), the like-for-like figure.

| Figure | poly_sentry__tap_1 | sky130_fd_sc_hd__tapvpwrvgnd_1, kit Liberty | sky130_fd_sc_hd__tapvpwrvgnd_1, our flow |
|---|---:|---:|---:|
| Area (um2) | 1.251 | 1.251 | 1.251 |
