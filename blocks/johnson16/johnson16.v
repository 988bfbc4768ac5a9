// johnson16: the sequential check block. A 16-bit Johnson (twisted-ring) counter of
// poly_sentry__dffr_1 with an active-low asynchronous reset, inverted feedback through a
// poly_sentry__inv_1. The library has no buffer, so the clock and the reset each reach their
// 16 flops through a two-level tree of inverters (one, then two driving eight flops each):
// no net fans out to more than eight pins, and both leaves keep the port's polarity.
// Power comes from the block's global connections, not from this netlist.
module johnson16 (CLK, RESET_B, q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15);
  input CLK, RESET_B;
  output q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15;

  wire ck_n, ck0, ck1, rst, rb0, rb1, d0;
  poly_sentry__inv_1 u_ck (.A(CLK), .Y(ck_n));
  poly_sentry__inv_1 u_ck0 (.A(ck_n), .Y(ck0));
  poly_sentry__inv_1 u_ck1 (.A(ck_n), .Y(ck1));
  poly_sentry__inv_1 u_rs (.A(RESET_B), .Y(rst));
  poly_sentry__inv_1 u_rs0 (.A(rst), .Y(rb0));
  poly_sentry__inv_1 u_rs1 (.A(rst), .Y(rb1));
  poly_sentry__inv_1 u_fb (.A(q15), .Y(d0));

  poly_sentry__dffr_1 f0 (.CLK(ck0), .D(d0), .RESET_B(rb0), .Q(q0));
  poly_sentry__dffr_1 f1 (.CLK(ck0), .D(q0), .RESET_B(rb0), .Q(q1));
  poly_sentry__dffr_1 f2 (.CLK(ck0), .D(q1), .RESET_B(rb0), .Q(q2));
  poly_sentry__dffr_1 f3 (.CLK(ck0), .D(q2), .RESET_B(rb0), .Q(q3));
  poly_sentry__dffr_1 f4 (.CLK(ck0), .D(q3), .RESET_B(rb0), .Q(q4));
  poly_sentry__dffr_1 f5 (.CLK(ck0), .D(q4), .RESET_B(rb0), .Q(q5));
  poly_sentry__dffr_1 f6 (.CLK(ck0), .D(q5), .RESET_B(rb0), .Q(q6));
  poly_sentry__dffr_1 f7 (.CLK(ck0), .D(q6), .RESET_B(rb0), .Q(q7));
  poly_sentry__dffr_1 f8 (.CLK(ck1), .D(q7), .RESET_B(rb1), .Q(q8));
  poly_sentry__dffr_1 f9 (.CLK(ck1), .D(q8), .RESET_B(rb1), .Q(q9));
  poly_sentry__dffr_1 f10 (.CLK(ck1), .D(q9), .RESET_B(rb1), .Q(q10));
  poly_sentry__dffr_1 f11 (.CLK(ck1), .D(q10), .RESET_B(rb1), .Q(q11));
  poly_sentry__dffr_1 f12 (.CLK(ck1), .D(q11), .RESET_B(rb1), .Q(q12));
  poly_sentry__dffr_1 f13 (.CLK(ck1), .D(q12), .RESET_B(rb1), .Q(q13));
  poly_sentry__dffr_1 f14 (.CLK(ck1), .D(q13), .RESET_B(rb1), .Q(q14));
  poly_sentry__dffr_1 f15 (.CLK(ck1), .D(q14), .RESET_B(rb1), .Q(q15));
endmodule
