module rodac_filter
  import rodac_tables_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  update,
  input  logic                  freeze,
  input  logic                  load,
  input  logic [9:0]            load_fine,
  input  logic                  error_sign,
  input  logic [LUT_WIDTH-1:0]  error_magnitude,
  input  logic [GAIN_WIDTH-1:0] kp,
  input  logic [GAIN_WIDTH-1:0] ki,
  output logic [9:0]            fine,
  output logic [9:0]            fine_next
);

  localparam int PRODUCT_WIDTH = GAIN_WIDTH + LUT_WIDTH;
  localparam int SUM_WIDTH = PRODUCT_WIDTH + 2;

  logic [25:0]                  integ;
  logic [25:0]                  integ_next;
  logic [25:0]                  integ_clamped;
  logic [25:0]                  integ_updated;
  logic [PRODUCT_WIDTH-1:0]     integral_product;
  logic [PRODUCT_WIDTH-1:0]     proportional_product;
  logic signed [SUM_WIDTH-1:0]  integral_term;
  logic signed [SUM_WIDTH-1:0]  proportional_term;
  logic signed [SUM_WIDTH-1:0]  integ_sum;
  logic signed [SUM_WIDTH-1:0]  fine_sum;
  logic [9:0]                   fine_clamped;
  logic                         integ_negative;
  logic                         integ_high;
  logic                         fine_negative;
  logic                         fine_high;

  // products of magnitudes, sign applied after
  assign integral_product = ki * error_magnitude;
  assign proportional_product = kp * error_magnitude;
  assign integral_term = error_sign ? $signed({2'b00, integral_product})
                                    : -$signed({2'b00, integral_product});
  assign proportional_term = error_sign ? $signed({2'b00, proportional_product})
                                        : -$signed({2'b00, proportional_product});

  // integral path
  assign integ_sum = $signed({{(SUM_WIDTH-26){1'b0}}, integ}) + integral_term;

  assign integ_negative = integ_sum[SUM_WIDTH-1];
  assign integ_high = integ_sum[SUM_WIDTH-2:0] > {{(SUM_WIDTH-27){1'b0}}, INTEG_MAX};
  assign integ_clamped = integ_negative ? '0 : integ_high ? INTEG_MAX : integ_sum[25:0];
  assign integ_updated = freeze ? integ : integ_clamped;

  // proportional path and rounding to the fine code
  assign fine_sum = $signed({{(SUM_WIDTH-21){1'b0}}, integ_updated[25:5]}) + proportional_term
                    + $signed({{(SUM_WIDTH-11){1'b0}}, 11'd1024});

  assign fine_negative = fine_sum[SUM_WIDTH-1];
  assign fine_high = fine_sum[SUM_WIDTH-2:11] > {{(SUM_WIDTH-22){1'b0}}, FINE_MAX};
  assign fine_clamped = fine_negative ? '0 : fine_high ? FINE_MAX : fine_sum[20:11];

  // next state
  always_comb begin
    if (load) begin
      integ_next = {load_fine, 16'd0};
      fine_next = load_fine;
    end else if (update) begin
      integ_next = integ_updated;
      fine_next = fine_clamped;
    end else begin
      integ_next = integ;
      fine_next = fine;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= '0;
      fine <= '0;
    end else begin
      integ <= integ_next;
      fine <= fine_next;
    end

endmodule
