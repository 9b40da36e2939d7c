// -----------------------------------------------------------------------------
// sprat_fa_hyb_1.v: functional model of the hybrid full adder
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module sprat_fa_hyb_1 (A, B, CI, S, CO);
  input  A, B, CI;
  output S, CO;

  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
`endcelldefine
