// -----------------------------------------------------------------------------
// sprat_xnor2_hyb_1.v: functional model of the hybrid XNOR
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module sprat_xnor2_hyb_1 (A, B, Y);
  input  A, B;
  output Y;

  assign Y = ~(A ^ B);
endmodule
`endcelldefine
