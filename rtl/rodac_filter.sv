module rodac_filter
  import rodac_tables_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          update,
  input  logic                          freeze_next,
  input  logic                          load,
  input  logic [9:0]                    load_fine,
  input  logic signed [ERROR_WIDTH-1:0] error,
  input  logic [GAIN_WIDTH-1:0]         kp,
  input  logic [GAIN_WIDTH-1:0]         ki,
  output logic [9:0]                    fine,
  output logic [9:0]                    fine_next
);

  localparam int COMBINED_WIDTH = GAIN_WIDTH + 6;
  localparam int SUM_WIDTH = COMBINED_WIDTH + ERROR_WIDTH + 1;

  logic [25:0]                      integ;
  logic [25:0]                      integ_next;
  logic [25:0]                      integ_clamped;
  logic [COMBINED_WIDTH-1:0]        proportional;
  logic [COMBINED_WIDTH-1:0]        gain;
  logic [GAIN_WIDTH-1:0]            integral_gain;
  logic signed [SUM_WIDTH-1:0]      integ_sum;
  logic signed [SUM_WIDTH-1:0]      fine_sum;
  logic [9:0]                       fine_clamped;

  // both paths in one product: (integ + ki e) / 2^5 + kp e rounded to the fine
  // code is (integ + (ki + 32 kp) e + 2^15) / 2^16; the gains are static, so
  // they are registered with the freeze of the next update already applied
  assign proportional = {1'b0, kp, 5'd0};
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain <= '0;
      integral_gain <= '0;
    end else begin
      gain <= freeze_next ? proportional : proportional + {6'd0, ki};
      integral_gain <= freeze_next ? '0 : ki;
    end

  // the fine code is taken from the unclamped sum, so that only one product
  // lies between the error register and the dac lines; the accumulator
  // itself saturates
  assign fine_sum = $signed({{(SUM_WIDTH-26){1'b0}}, integ}) + $signed({1'b0, gain}) * error
                  + $signed(SUM_WIDTH'(1 << 15));
  assign fine_clamped = fine_sum[SUM_WIDTH-1] ? '0
                      : fine_sum[SUM_WIDTH-2:26] != '0 ? FINE_MAX : fine_sum[25:16];

  assign integ_sum = $signed({{(SUM_WIDTH-26){1'b0}}, integ}) + $signed({1'b0, integral_gain}) * error;
  assign integ_clamped = integ_sum[SUM_WIDTH-1] ? '0
                       : integ_sum[SUM_WIDTH-2:26] != '0 ? INTEG_MAX : integ_sum[25:0];

  always_comb begin
    if (load) begin
      integ_next = {load_fine, 16'd0};
      fine_next = load_fine;
    end else if (update) begin
      integ_next = integ_clamped;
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
