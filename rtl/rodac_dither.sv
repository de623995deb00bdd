module rodac_dither
  import rodac_tables_pkg::dither;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  output logic [2:0] dit,
  output logic [2:0] dit_used
);

  logic [2:0] position;
  logic [2:0] planned;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      position <= '0;
      planned <= '0;
      dit_used <= '0;
    end else begin
      position <= active ? position + 3'd1 : 3'd0;
      planned <= active ? dither(position) : 3'd0;
      dit_used <= planned;
    end

  // the reference buffer takes dit once the falling reference edge has left
  // its line, so planned delays the next rising edge, whose sample sees it one
  // edge later as dit_used
  assign dit = planned;

endmodule
