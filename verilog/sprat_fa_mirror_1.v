// -----------------------------------------------------------------------------
// sprat_fa_mirror_1.v: functional model of the mirror full adder
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module sprat_fa_mirror_1 (A, B, CI, S, CO);
  input  A, B, CI;
  output S, CO;

  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
`endcelldefine
