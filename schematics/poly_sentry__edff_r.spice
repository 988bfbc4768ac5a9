* poly_sentry__edff_r: shadow-latch error-detecting flop, positive edge, active-low asynchronous reset.
* Written by hand from the cell's intent, not extracted from its layout.
*
* The main flop is poly_sentry__dffr_1's devices under the same names, sizes and nets (a test
* holds them equal). Beside it:
*   shadow latch: D -> [inv] sdb -> [TG, open while CLK is high] x -> [inv] xb; keeper, on while
*     CLK is low: x = !(xb & RESET_B). It takes D's value over the high phase and holds it over
*     the low one; RESET_B low forces x = 1, xb = 0, as the main flop's Q. It has its own input
*     and clock inverters (sckb = !CLK): it shares only the pins with the main flop, whose nodes
*     so carry no extra load, and the layout can keep the two apart.
*   comparator: ne = Q xor xb, two transmission gates selected by the main flop's Q and qb (= !Q,
*     an inverter on the pin) that pass the shadow's xbb (= !xb, one more inverter) or xb:
*     ne = Q ? xbb : xb. The main flop sees only gates, so its Q moves as dffr_1's whatever the
*     shadow does, and it shares only its pins with the rest (the layout draws it as dffr_1 is).
*     It is asymmetric on purpose: the main flop on the gates and the shadow on the diffusion, so
*     an exchange of the two is a different circuit, which LVS reports.
*   gate: ERR = !CLK & ne & RESET_B, a nand2 then a nor2 on CLK itself: ERR is 0 while CLK is high
*     (when Q and the shadow move) and during reset, and valid from CLK's fall to its next rise.
.subckt poly_sentry__edff_r CLK D RESET_B VGND VNB VPB VPWR Q ERR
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
* shadow latch, transparent while CLK is high, with its own input and clock inverters
XSIN sdb D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIP sdb D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSCN sckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSCP sckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XS1N sdb CLK x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1P sdb sckb x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSGN xb x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSGP xb x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* shadow keeper, on while CLK is low: x = !(xb & RESET_B)
XSKPC x CLK skp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSKPD skp xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSKPR skp RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSKNC x sckb skn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKND skn xb skr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKNR skr RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the shadow's second output: xbb = !xb
XSQN xbb xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSQP xbb xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* the main flop's Q inverted for the comparator: from its pin, as the main flop is a part drawn as is
XQBN qb Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQBP qb Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* comparator: ne = Q ? xbb : xb
XCAN xbb Q ne VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCAP xbb qb ne VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCBN xb qb ne VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCBP xb Q ne VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* gate: eb = !(ne & RESET_B), ERR = !(eb | CLK)
XENN eb ne en VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XENR en RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEPN eb ne VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEPR eb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XONE ERR eb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XONC ERR CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPE ERR eb op VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XOPC op CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
