// inv_chain: the check block. Four chains of poly_sentry__inv_1 (6, 7, 8 and 9 stages, so
// both output polarities) from input ports to output ports; routed, checked and timed by
// polysentry.signoff. Power comes from the block's global connections, not from this netlist.
module inv_chain (a0, a1, a2, a3, y0, y1, y2, y3);
  input a0, a1, a2, a3;
  output y0, y1, y2, y3;

  wire n0_1, n0_2, n0_3, n0_4, n0_5;
  poly_sentry__inv_1 u0_0 (.A(a0), .Y(n0_1));
  poly_sentry__inv_1 u0_1 (.A(n0_1), .Y(n0_2));
  poly_sentry__inv_1 u0_2 (.A(n0_2), .Y(n0_3));
  poly_sentry__inv_1 u0_3 (.A(n0_3), .Y(n0_4));
  poly_sentry__inv_1 u0_4 (.A(n0_4), .Y(n0_5));
  poly_sentry__inv_1 u0_5 (.A(n0_5), .Y(y0));

  wire n1_1, n1_2, n1_3, n1_4, n1_5, n1_6;
  poly_sentry__inv_1 u1_0 (.A(a1), .Y(n1_1));
  poly_sentry__inv_1 u1_1 (.A(n1_1), .Y(n1_2));
  poly_sentry__inv_1 u1_2 (.A(n1_2), .Y(n1_3));
  poly_sentry__inv_1 u1_3 (.A(n1_3), .Y(n1_4));
  poly_sentry__inv_1 u1_4 (.A(n1_4), .Y(n1_5));
  poly_sentry__inv_1 u1_5 (.A(n1_5), .Y(n1_6));
  poly_sentry__inv_1 u1_6 (.A(n1_6), .Y(y1));

  wire n2_1, n2_2, n2_3, n2_4, n2_5, n2_6, n2_7;
  poly_sentry__inv_1 u2_0 (.A(a2), .Y(n2_1));
  poly_sentry__inv_1 u2_1 (.A(n2_1), .Y(n2_2));
  poly_sentry__inv_1 u2_2 (.A(n2_2), .Y(n2_3));
  poly_sentry__inv_1 u2_3 (.A(n2_3), .Y(n2_4));
  poly_sentry__inv_1 u2_4 (.A(n2_4), .Y(n2_5));
  poly_sentry__inv_1 u2_5 (.A(n2_5), .Y(n2_6));
  poly_sentry__inv_1 u2_6 (.A(n2_6), .Y(n2_7));
  poly_sentry__inv_1 u2_7 (.A(n2_7), .Y(y2));

  wire n3_1, n3_2, n3_3, n3_4, n3_5, n3_6, n3_7, n3_8;
  poly_sentry__inv_1 u3_0 (.A(a3), .Y(n3_1));
  poly_sentry__inv_1 u3_1 (.A(n3_1), .Y(n3_2));
  poly_sentry__inv_1 u3_2 (.A(n3_2), .Y(n3_3));
  poly_sentry__inv_1 u3_3 (.A(n3_3), .Y(n3_4));
  poly_sentry__inv_1 u3_4 (.A(n3_4), .Y(n3_5));
  poly_sentry__inv_1 u3_5 (.A(n3_5), .Y(n3_6));
  poly_sentry__inv_1 u3_6 (.A(n3_6), .Y(n3_7));
  poly_sentry__inv_1 u3_7 (.A(n3_7), .Y(n3_8));
  poly_sentry__inv_1 u3_8 (.A(n3_8), .Y(y3));
endmodule
