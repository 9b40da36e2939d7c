// -----------------------------------------------------------------------------
// sprat_ha_1.v: functional model of the half adder
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module sprat_ha_1 (A, B, S, CO);
  input  A, B;
  output S, CO;

  assign S  = A ^ B;
  assign CO = A & B;
endmodule
`endcelldefine
