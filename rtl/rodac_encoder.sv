module rodac_encoder (
  input  logic [30:0] therm,
  output logic [30:0] top,
  output logic [4:0]  code
);

  logic [32:0] padded;
  logic [30:0] filtered;

  // a three-stage majority removes single bubbles, then the highest stage
  // still set gives the code; a popcount would not close in one cycle
  assign padded = {1'b0, therm, 1'b1};

  always_comb
    for (int i = 0; i < 31; i++)
      filtered[i] = (padded[i] & padded[i + 1]) | (padded[i + 1] & padded[i + 2])
                  | (padded[i] & padded[i + 2]);

  always_comb
    for (int i = 0; i < 31; i++)
      top[i] = filtered[i] & ~|(filtered >> (i + 1));

  always_comb begin
    code = 5'd0;
    for (int i = 0; i < 31; i++)
      code = code | (top[i] ? 5'(i + 1) : 5'd0);
  end

endmodule
