module rodac_reset (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic [1:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stage <= 2'b00;
    else
      stage <= {stage[0], 1'b1};

  assign rst_sync_n = stage[1];

endmodule
