// -----------------------------------------------------------------------------
// kit_adders.v: adders that Yosys maps onto the kit's cells
// -----------------------------------------------------------------------------
module kit_fa (input A, B, CI, output S, CO);
  assign {CO, S} = A + B + CI;
endmodule

module kit_ha (input A, B, output S, CO);
  assign {CO, S} = A + B;
endmodule
