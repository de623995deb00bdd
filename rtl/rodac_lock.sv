module rodac_lock
  import rodac_tables_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          clear,
  input  logic                          sample,
  input  logic                          armed,
  input  logic                          normalized,
  input  logic [LUT_WIDTH-1:0]          magnitude,
  input  logic [SCALED_WIDTH-1:0]       scaled,
  input  logic                          sign,
  input  logic [2:0]                    dit,
  input  logic [9:0]                    fine,
  input  logic [2:0]                    m_sel,
  input  logic [LUT_WIDTH-1:0]          count,
  output logic                          lock_hit,
  output logic                          lol_hit,
  output logic                          rail_hit
);

  logic [6:0]           good_run;
  logic [3:0]           large_run;
  logic [4:0]           rail_run;
  logic [LUT_WIDTH+3:0] extra;
  logic [LUT_WIDTH+3:0] span;
  logic [LUT_WIDTH-1:0]    error_size;
  logic [SCALED_WIDTH-1:0] error_scaled;
  logic [LUT_WIDTH-1:0]    step;
  logic [SCALED_WIDTH-1:0] step_scaled;
  logic                 small_error;
  logic                 large_error;
  logic                 at_rail;

  // m * count is the reference period in q.3, formed as 4 count + (m - 4) count
  // over two registers, since both are static
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      extra <= '0;
      span <= '0;
    end else begin
      case (m_sel)
        3'd1:    extra <= {4'd0, count};
        3'd2:    extra <= {3'd0, count, 1'b0};
        3'd3:    extra <= {3'd0, count, 1'b0} + {4'd0, count};
        3'd4:    extra <= {2'd0, count, 2'b0};
        default: extra <= '0;
      endcase
      span <= {2'd0, count, 2'b0} + extra;
    end

  // |e| and 80 |e| from the table magnitude, its sign and the dither step,
  // with no sum of the signed error on the way
  assign step = LUT_WIDTH'(DITHER_STEP_Q * dit);
  assign step_scaled = SCALED_WIDTH'(80 * DITHER_STEP_Q * dit);
  assign error_size = sign ? magnitude + step : magnitude >= step ? magnitude - step : step - magnitude;
  assign error_scaled = sign ? scaled + step_scaled
                      : scaled >= step_scaled ? scaled - step_scaled : step_scaled - scaled;

  // |e| <= span / 80 taken as 80 |e| <= span; before normalization a fixed window
  assign small_error = normalized ? error_scaled <= SCALED_WIDTH'(span) : error_size <= ACQUIRE_LIMIT;
  assign large_error = {4'd0, error_size} >= {3'd0, span[LUT_WIDTH+3:3]};
  assign at_rail = fine == 10'd0 || fine == FINE_MAX;

  assign lock_hit = good_run == 7'(LOCK_CYCLES);
  assign rail_hit = rail_run == 5'(RAIL_CYCLES);
  assign lol_hit = armed && (large_run == 4'(LOL_CYCLES) || rail_hit);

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

  // loss of lock, large error in samples while locked
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      large_run <= '0;
    else if (clear || !armed)
      large_run <= '0;
    else if (sample) begin
      if (!large_error)
        large_run <= '0;
      else if (large_run != 4'(LOL_CYCLES))
        large_run <= large_run + 4'd1;
    end

  // fine code at a rail, in cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rail_run <= '0;
    else if (clear || !at_rail)
      rail_run <= '0;
    else if (!rail_hit)
      rail_run <= rail_run + 5'd1;

endmodule
