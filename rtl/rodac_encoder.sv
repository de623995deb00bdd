module rodac_encoder (
  input  logic [30:0] therm,
  output logic [4:0]  code
);

  // popcount, so a bubble costs one lsb at most
  always_comb begin
    code = 5'd0;
    for (int i = 0; i < 31; i++)
      code = code + {4'd0, therm[i]};
  end

endmodule
