// A hand-written Verilog model of poly_sentry__dffr_1, written from the cell's intent as the kit
// models sky130_fd_sc_hd__dfrtp_1: Q takes D on the rising edge of CLK; RESET_B low forces Q to 0
// at once and holds it there. The sequential check's tests run against it until polysentry.views
// writes the library's own model. Power pins are ports with USE_POWER_PINS, as in the library.
`timescale 1ns / 1ps
`celldefine
module poly_sentry__dffr_1 (
    Q, CLK, D, RESET_B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Q;
    input CLK, D, RESET_B;
`ifdef USE_POWER_PINS
    input VGND, VNB, VPB, VPWR;
`else
    supply0 VGND, VNB;
    supply1 VPB, VPWR;
`endif
    reg IQ;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) IQ <= 1'b0;
        else IQ <= D;
    wire powered = VPWR === 1'b1 && VPB === 1'b1 && VGND === 1'b0 && VNB === 1'b0;
    assign Q = powered ? IQ : 1'bx;
endmodule
`endcelldefine
