// Verilog models of poly_sentry__tt_025C_1v80: delays (rise, fall) in ns from its Liberty
// at input transition 0.05 ns and output load 0.005 pF.
`timescale 1ns / 1fs
`default_nettype none

`celldefine
module poly_sentry__inv_1 (
    Y, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    wire powered = VGND === 1'b0 && VNB === 1'b0 && VPB === 1'b1 && VPWR === 1'b1;
    assign Y = powered ? ~A : 1'bx;
    specify
        (A -=> Y) = (0.090926, 0.047617);
    endspecify
endmodule
`endcelldefine

`celldefine
module poly_sentry__tap_1 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    input VGND;
    input VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module poly_sentry__dffr_1 (
    Q, CLK, D, RESET_B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Q;
    input CLK;
    input D;
    input RESET_B;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    wire powered = VGND === 1'b0 && VNB === 1'b0 && VPB === 1'b1 && VPWR === 1'b1;
    reg IQ;
    always @(posedge CLK or negedge RESET_B)
        if (~RESET_B) IQ <= 1'b0;
        else IQ <= D;
    assign Q = powered ? IQ : 1'bx;
    specify
        (posedge CLK => (Q +: D)) = (0.288734, 0.252636);
        (negedge RESET_B => (Q +: RESET_B)) = (0.223196);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
