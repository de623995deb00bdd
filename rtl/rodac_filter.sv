module rodac_filter
  import rodac_tables_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          update,
  input  logic                          freeze,
  input  logic                          load,
  input  logic [9:0]                    load_fine,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic [GAIN_WIDTH-1:0]         kp,
  input  logic [GAIN_WIDTH-1:0]         ki,
  output logic [9:0]                    fine,
  output logic [9:0]                    fine_next
);

  localparam int PRODUCT_WIDTH = GAIN_WIDTH + ERROR_WIDTH + 1;
  localparam int SUM_WIDTH = PRODUCT_WIDTH + 1;

  logic [25:0]                       integ;
  logic [25:0]                       integ_next;
  logic [25:0]                       integ_clamped;
  logic [25:0]                       integ_updated;
  logic signed [PRODUCT_WIDTH-1:0]   integral_product;
  logic signed [PRODUCT_WIDTH-1:0]   proportional_product;
  logic signed [SUM_WIDTH-1:0]       integ_sum;
  logic signed [SUM_WIDTH-1:0]       fine_sum;
  logic [9:0]                        fine_clamped;
  logic                              integ_high;
  logic                              fine_high;

  assign integral_product = $signed({1'b0, ki}) * error;
  assign proportional_product = $signed({1'b0, kp}) * error;

  // integral path
  assign integ_sum = $signed({{(SUM_WIDTH-26){1'b0}}, integ}) + SUM_WIDTH'(integral_product);
  assign integ_high = integ_sum[SUM_WIDTH-2:0] > {{(SUM_WIDTH-27){1'b0}}, INTEG_MAX};
  assign integ_clamped = integ_sum[SUM_WIDTH-1] ? '0 : integ_high ? INTEG_MAX : integ_sum[25:0];
  assign integ_updated = freeze ? integ : integ_clamped;

  // proportional path and rounding to the fine code
  assign fine_sum = $signed({{(SUM_WIDTH-21){1'b0}}, integ_updated[25:5]})
                  + SUM_WIDTH'(proportional_product)
                  + $signed(SUM_WIDTH'(1024));
  assign fine_high = fine_sum[SUM_WIDTH-2:11] > {{(SUM_WIDTH-22){1'b0}}, FINE_MAX};
  assign fine_clamped = fine_sum[SUM_WIDTH-1] ? '0 : fine_high ? FINE_MAX : fine_sum[20:11];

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
