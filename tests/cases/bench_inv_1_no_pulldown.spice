* poly_sentry__inv_1 with its pull-down missing: Y never falls. The functional check must say so.
.subckt poly_sentry__inv_1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
