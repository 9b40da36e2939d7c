// -----------------------------------------------------------------------------
// good.v: small block with every row cell, passes the block check
// -----------------------------------------------------------------------------
module good (clk, rst_n, a, b, ci, sel, co, x, y);
  input        clk, rst_n;
  input  [1:0] a, b;
  input        ci, sel;
  output       co, x, y;

  wire s0, c1, s1, c2, c2_n, hs, hc, xn, my;

  // two-bit ripple
  sprat_fa_mirror_1 u_mirror (.A(a[0]), .B(b[0]), .CI(ci), .S(s0), .CO(c1));
  sprat_fa_hyb_1    u_hyb    (.A(a[1]), .B(b[1]), .CI(c1), .S(s1), .CO(c2));
  sg13g2_inv_1      u_inv    (.A(c2), .Y(c2_n));

  // half adder, XNOR and mux
  sprat_ha_1        u_half   (.A(s0), .B(s1), .S(hs), .CO(hc));
  sprat_xnor2_hyb_1 u_xnor   (.A(hs), .B(c2_n), .Y(xn));
  sprat_mux2_tg_1   u_mux    (.D0(hc), .D1(c2_n), .S(sel), .Y(my));

  // output registers
  sg13g2_dfrbpq_1   r_x      (.CLK(clk), .D(xn), .RESET_B(rst_n), .Q(x));
  sg13g2_dfrbpq_1   r_y      (.CLK(clk), .D(my), .RESET_B(rst_n), .Q(y));
  assign co = c2_n;

  // as the router leaves them
  sg13g2_fill_1     FILLER_0_0 ();
  sg13g2_decap_4    FILLER_0_1 ();
endmodule
