// -----------------------------------------------------------------------------
// sprat_block.v: registered adders beside kit cells, every row cell once
// -----------------------------------------------------------------------------
// Pass-through cells (sprat_mux2_tg_1, sprat_xnor2_hyb_1, sprat_fa_hyb_1) are
// placed by hand here, and each of their pass-through inputs is driven by a
// restoring output: a flip-flop, a kit gate, sprat_fa_mirror_1 or sprat_ha_1.
module sprat_block (clk, rst_n, a, b, ci, sel, sum, co, x, y);
  input        clk, rst_n;
  input  [2:0] a, b;
  input        ci, sel;
  output [2:0] sum;
  output       co, x, y;

  wire ra0, ra1, ra2, rb0, rb1, rb2, rci, rsel;
  wire s0, c1, s1, c2, s2, c3, hs, hc, xn, my, c2_n, c2_b;
  wire clk_b, rst_b;

  // clock and reset buffers
  sg13g2_buf_1 u_clk (.A(clk), .X(clk_b));
  sg13g2_buf_1 u_rst (.A(rst_n), .X(rst_b));

  // input registers
  sg13g2_dfrbpq_1 r_a0  (.CLK(clk_b), .D(a[0]), .RESET_B(rst_b), .Q(ra0));
  sg13g2_dfrbpq_1 r_a1  (.CLK(clk_b), .D(a[1]), .RESET_B(rst_b), .Q(ra1));
  sg13g2_dfrbpq_1 r_a2  (.CLK(clk_b), .D(a[2]), .RESET_B(rst_b), .Q(ra2));
  sg13g2_dfrbpq_1 r_b0  (.CLK(clk_b), .D(b[0]), .RESET_B(rst_b), .Q(rb0));
  sg13g2_dfrbpq_1 r_b1  (.CLK(clk_b), .D(b[1]), .RESET_B(rst_b), .Q(rb1));
  sg13g2_dfrbpq_1 r_b2  (.CLK(clk_b), .D(b[2]), .RESET_B(rst_b), .Q(rb2));
  sg13g2_dfrbpq_1 r_ci  (.CLK(clk_b), .D(ci),   .RESET_B(rst_b), .Q(rci));
  sg13g2_dfrbpq_1 r_sel (.CLK(clk_b), .D(sel),  .RESET_B(rst_b), .Q(rsel));

  // three-bit ripple: mirror, hybrid, mirror; the hybrid's CO is restored by
  // an inverter pair before it leaves
  sprat_fa_mirror_1 u_bit0 (.A(ra0), .B(rb0), .CI(rci), .S(s0), .CO(c1));
  sprat_fa_hyb_1    u_bit1 (.A(ra1), .B(rb1), .CI(c1),  .S(s1), .CO(c2));
  sg13g2_inv_1      u_c2_n (.A(c2),   .Y(c2_n));
  sg13g2_inv_1      u_c2_b (.A(c2_n), .Y(c2_b));
  sprat_fa_mirror_1 u_bit2 (.A(ra2), .B(rb2), .CI(c2_b), .S(s2), .CO(c3));

  // half adder, XNOR and mux beside the adder
  sprat_ha_1        u_half (.A(ra2), .B(rb0), .S(hs), .CO(hc));
  sprat_xnor2_hyb_1 u_xnor (.A(ra1), .B(hc), .Y(xn));
  sprat_mux2_tg_1   u_mux  (.D0(s0), .D1(hs), .S(rsel), .Y(my));

  // output registers
  sg13g2_dfrbpq_1 r_s0 (.CLK(clk_b), .D(s0),  .RESET_B(rst_b), .Q(sum[0]));
  sg13g2_dfrbpq_1 r_s1 (.CLK(clk_b), .D(s1),  .RESET_B(rst_b), .Q(sum[1]));
  sg13g2_dfrbpq_1 r_s2 (.CLK(clk_b), .D(s2),  .RESET_B(rst_b), .Q(sum[2]));
  sg13g2_dfrbpq_1 r_co (.CLK(clk_b), .D(c3),  .RESET_B(rst_b), .Q(co));
  sg13g2_dfrbpq_1 r_x  (.CLK(clk_b), .D(xn),  .RESET_B(rst_b), .Q(x));
  sg13g2_dfrbpq_1 r_y  (.CLK(clk_b), .D(my),  .RESET_B(rst_b), .Q(y));
endmodule
