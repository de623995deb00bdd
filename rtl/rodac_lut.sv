module rodac_lut
  import rodac_tables_pkg::*;
(
  input  logic [4:0]           code,
  output logic [LUT_WIDTH-1:0] magnitude
);

  assign magnitude = lut(code);

endmodule
