module rodac_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] preset_band,
  output logic [3:0] band,
  output logic [9:0] fine,
  output logic       done
);

  // no search yet: the BAND register's band at mid code, after the dco settles
  localparam logic [9:0] TRIAL_FINE = 10'd512;
  localparam logic [2:0] SETTLE_CYCLES = 3'd4;

  logic       busy;
  logic [2:0] wait_count;

  assign fine = TRIAL_FINE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band <= '0;
      busy <= 1'b0;
      wait_count <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        band <= preset_band;
        busy <= 1'b1;
        wait_count <= '0;
      end else if (busy) begin
        wait_count <= wait_count + 3'd1;
        if (wait_count == SETTLE_CYCLES - 3'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
