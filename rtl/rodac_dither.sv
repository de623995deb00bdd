module rodac_dither
  import rodac_tables_pkg::dither;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  output logic [1:0] dit,
  output logic [1:0] dit_used
);

  logic [1:0] position;
  logic [1:0] planned;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      position <= '0;
      planned <= '0;
      dit_used <= '0;
    end else begin
      position <= active ? position + 2'd1 : 2'd0;
      planned <= active ? dither(position) : 2'd0;
      dit_used <= planned;
    end

  // dit moves on the falling edge, so it has settled in the reference buffer
  // half a cycle before the edge it delays; that edge is the next rising one,
  // whose sample sees planned one edge later as dit_used
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      dit <= '0;
    else
      dit <= planned;

endmodule
