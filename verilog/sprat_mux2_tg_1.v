// -----------------------------------------------------------------------------
// sprat_mux2_tg_1.v: functional model of the transmission-gate mux
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module sprat_mux2_tg_1 (D0, D1, S, Y);
  input  D0, D1, S;
  output Y;

  assign Y = S ? D1 : D0;
endmodule
`endcelldefine
