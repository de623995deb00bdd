module rodac_lock
  import rodac_tables_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 clear,
  input  logic                 sample,
  input  logic                 armed,
  input  logic [4:0]           code,
  input  logic [LUT_WIDTH-1:0] error_magnitude,
  input  logic [9:0]           fine,
  input  logic [2:0]           m_sel,
  input  logic [LUT_WIDTH-1:0] count,
  output logic                 lock_hit,
  output logic                 lol_hit
);

  logic [6:0]           good_run;
  logic [3:0]           large_run;
  logic [4:0]           rail_run;
  logic [3:0]           m;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [LUT_WIDTH+3:0] threshold_product;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [LUT_WIDTH:0]   threshold;
  logic                 small_error;
  logic                 large_error;
  logic                 at_rail;

  // an eighth of the reference period in q.3
  assign m = {1'b0, m_sel} + 4'd4;
  assign threshold_product = m * count;
  assign threshold = threshold_product[LUT_WIDTH+3:3];

  assign small_error = code <= LOCK_CODE;
  assign large_error = {1'b0, error_magnitude} >= threshold;
  assign at_rail = fine == 10'd0 || fine == FINE_MAX;

  assign lock_hit = good_run == 7'(LOCK_CYCLES);
  assign lol_hit = armed && (large_run == 4'(LOL_CYCLES) || rail_run == 5'(RAIL_CYCLES));

  // lock, counted in samples
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      good_run <= '0;
    else if (clear)
      good_run <= '0;
    else if (sample) begin
      if (!small_error)
        good_run <= '0;
      else if (!lock_hit)
        good_run <= good_run + 7'd1;
    end

  // loss of lock, large error in samples and rail in cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      large_run <= '0;
      rail_run <= '0;
    end else if (clear || !armed) begin
      large_run <= '0;
      rail_run <= '0;
    end else begin
      if (sample) begin
        if (!large_error)
          large_run <= '0;
        else if (large_run != 4'(LOL_CYCLES))
          large_run <= large_run + 4'd1;
      end
      if (!at_rail)
        rail_run <= '0;
      else if (rail_run != 5'(RAIL_CYCLES))
        rail_run <= rail_run + 5'd1;
    end

endmodule
