* poly_sentry__canary_r: canary flop, positive edge, active-low asynchronous reset.
* Written by hand from the cell's intent, not extracted from its layout.
*
* The main flop is poly_sentry__dffr_1's devices under the same names, sizes and nets (a test
* holds them equal). Beside it:
*   delay: D -> three inverters, the first two long-channel -> cdb (= !D, late by the canary's delay)
*   canary flop: dffr_1's master and slave on cdb, clocked by CLK and its own cckb = !CLK (it
*     shares only the pins with the main flop, whose nodes so carry no extra load); its state is
*     cs (csb = !cs). Data that arrives within the delay of the main flop's setup edge
*     is caught by the main flop and missed by the canary.
*   comparator and gate as poly_sentry__edff_r's (a test holds them equal), the canary in the
*     shadow's place: its csb (= !cs) and cq (= cs, one more inverter) passed, ne = Q ? csb : cq;
*     WARN = !CLK & ne & RESET_B, valid from CLK's fall to its next rise.
.subckt poly_sentry__canary_r CLK D RESET_B VGND VNB VPB VPWR Q WARN
* clock phases
XI1N ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XI4N ckbb ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4P ckbb ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input inverter and master transmission gate
XI2N db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT1N db ckb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P db ckbb m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master forward inverter
XG1N mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XG1P mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* master keeper, on while CLK is high: m = !(mb & RESET_B)
XK1PC m ckb k1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XK1PD k1p mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XK1PR k1p RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XK1NC m ckbb k1n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK1ND k1n mb k1r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK1NR k1r RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave transmission gate
XT2N mb CLK s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2P mb ckb s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave forward nand: sb = !(s & RESET_B)
XG2PS sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2PR sb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2NS sb s rst VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XRN rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* slave keeper, on while CLK is low: s = !sb
XK2PC s CLK k2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XK2PD k2p sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XK2NC s ckb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2ND k2n sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XQN Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQP Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* delay
XD1N dl1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD1P dl1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XD2N dl2 dl1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD2P dl2 dl1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XD3N cdb dl2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD3P cdb dl2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* the canary's clock inverter
XCCN cckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCCP cckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* canary master, transparent while CLK is low, and its keeper: cm = !(cmb & RESET_B)
XCT1N cdb cckb cm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCT1P cdb CLK cm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCG1N cmb cm VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCG1P cmb cm VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCK1PC cm cckb ck1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCK1PD ck1p cmb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCK1PR ck1p RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCK1NC cm CLK ck1n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCK1ND ck1n cmb ck1r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCK1NR ck1r RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* canary slave, transparent while CLK is high: csb = !(cs & RESET_B), keeper cs = !csb
XCT2N cmb CLK cs VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCT2P cmb cckb cs VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCG2PS csb cs VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCG2PR csb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCG2NS csb cs crst VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCG2NR crst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCK2PC cs CLK ck2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCK2PD ck2p csb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCK2NC cs cckb ck2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCK2ND ck2n csb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the canary's second output: cq = !csb
XCQN cq csb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCQP cq csb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* the main flop's Q inverted for the comparator: from its pin, as the main flop is a part drawn as is
XQBN qb Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQBP qb Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* comparator: ne = Q ? csb : cq
XCAN csb Q ne VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCAP csb qb ne VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCBN cq qb ne VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCBP cq Q ne VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* gate: eb = !(ne & RESET_B), WARN = !(eb | CLK)
XENN eb ne en VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XENR en RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEPN eb ne VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEPR eb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XONE WARN eb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XONC WARN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPE WARN eb op VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XOPC op CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
