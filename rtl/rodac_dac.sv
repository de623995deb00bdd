module rodac_dac (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  band_next,
  input  logic [9:0]  fine_next,
  output logic [14:0] band_th,
  output logic [30:0] fine_th,
  output logic [4:0]  fine_bin
);

  // decoded from the next code, so the lines change on the same edge as the code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_th <= '0;
      fine_th <= '0;
      fine_bin <= '0;
    end else begin
      for (int i = 0; i < 15; i++)
        band_th[i] <= {1'b0, band_next} > i[4:0];
      for (int i = 0; i < 31; i++)
        fine_th[i] <= fine_next[9:5] > i[4:0];
      fine_bin <= fine_next[4:0];
    end

endmodule
