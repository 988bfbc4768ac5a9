# poly_sentry__inv_1

static CMOS inverter on the hd row

![poly_sentry__inv_1 layout](inv_1.svg)

| | |
|---|---|
| Function | Y = !A |
| Size | 1.380 um x 2.720 um = 3.754 um2 (3 unithd sites) |
| Inputs | A (li1/met1) |
| Outputs | Y (li1/met1) |
| Supplies | VGND (met1), VNB (pwell), VPB (nwell), VPWR (met1) |

## Figures at tt_025C_1v80

Input transition 50 ps and output load 5 fF (spec [sdc]), interpolated in each cell's own Liberty; sky130_fd_sc_hd__inv_1 is the kit's equivalent. Its Liberty was characterised elsewhere; the last column is the kit cell put through our own flow (Magic extraction with R and C, our characterizer), the like-for-like figure.

| Figure | poly_sentry__inv_1 | sky130_fd_sc_hd__inv_1, kit Liberty | sky130_fd_sc_hd__inv_1, our flow |
|---|---:|---:|---:|
| A to Y rise delay (ps) | 90.9 | 63.4 | 83.2 |
| A to Y fall delay (ps) | 47.6 | 44.8 | 46.7 |
| A to Y rise transition (ps) | 86.6 | 51.8 | 75.6 |
| A to Y fall transition (ps) | 34.4 | 30.6 | 33.5 |
| A to Y internal energy, output rise (fJ) | 15.81 | 14.92 | 15.85 |
| A to Y internal energy, output fall (fJ) | -8.81 | -9.35 | -8.73 |
| A input capacitance (fF) | 2.30 | 2.30 | 2.27 |
| Leakage, mean over input states (nW) | 0.00146 | 0.00533 | 0.00146 |
| Area (um2) | 3.754 | 3.754 | 3.754 |
