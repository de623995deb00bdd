module rodac_gain
  import rodac_tables_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  use_default,
  input  logic                  count_load,
  input  logic [LUT_WIDTH-1:0]  count_in,
  input  logic                  start,
  input  logic                  preset_load,
  input  logic [7:0]            preset_gain,
  input  logic [3:0]            band,
  input  logic [9:0]            fine,
  input  logic [2:0]            m_sel,
  output logic [LUT_WIDTH-1:0]  count,
  output logic [GAIN_WIDTH-1:0] kp,
  output logic [GAIN_WIDTH-1:0] ki,
  output logic                  done,
  output logic                  fail
);

  localparam int X_WIDTH = XB_WIDTH + 1;
  localparam int HALF = ALPHA_M_WIDTH / 2;
  localparam int DIVISOR_WIDTH = ALPHA_M_WIDTH + LUT_WIDTH;
  localparam int KI_WIDTH = GAIN_WIDTH + 10;
  localparam logic [KI_WIDTH-1:0] SATURATED_KI_PRODUCT = {GAIN_WIDTH{1'b1}} * KI_RATIO_Q10;

  logic                       busy;
  logic                       first;
  logic                       last;
  logic [3:0]                 step;
  logic [X_WIDTH-1:0]         x;
  logic [X_WIDTH+7:0]         numerator_high;
  logic [X_WIDTH+7:0]         numerator_low;
  logic [2*GAIN_WIDTH-1:0]    numerator;
  logic [3:0]                 m;
  logic [ALPHA_M_WIDTH-1:0]   alpha_scaled;
  logic [LUT_WIDTH+HALF-1:0]  product_high;
  logic [LUT_WIDTH+HALF-1:0]  product_low;
  logic [DIVISOR_WIDTH-1:0]   product;

  // the numerator sits in {remainder, shift} and is divided in place
  logic [DIVISOR_WIDTH-1:0]   remainder;
  logic [GAIN_WIDTH-1:0]      shift;
  logic [DIVISOR_WIDTH-1:0]   divisor;
  logic [DIVISOR_WIDTH:0]     trial;
  logic                       quotient_bit;
  logic                       quotient_last;
  logic                       saturate;
  logic                       saturate_now;
  logic [GAIN_WIDTH-1:0]      quotient;
  logic [KI_WIDTH-1:0]        ki_product_next;
  logic [GAIN_WIDTH-1:0]      kp_preset;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [KI_WIDTH-1:0]        ki_preset;
  /* verilator lint_on UNUSEDSIGNAL */
  /* verilator lint_off UNUSEDSIGNAL */
  logic [KI_WIDTH-1:0]        ki_product;
  logic [KI_WIDTH-1:0]        ki_result;
  /* verilator lint_on UNUSEDSIGNAL */

  // operands, registered in steps because band, fine, m and the count hold
  // still through normalization; KN x and alpha_b M C are ready three cycles
  // after band and fine, and two after the count
  assign m = {1'b0, m_sel} + 4'd4;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      alpha_scaled <= '0;
      x <= '0;
      numerator_high <= '0;
      numerator_low <= '0;
      numerator <= '0;
      product_high <= '0;
      product_low <= '0;
      product <= '0;
    end else begin
      alpha_scaled <= {{(ALPHA_M_WIDTH-ALPHA_WIDTH){1'b0}}, alpha(band)} * {{(ALPHA_M_WIDTH-4){1'b0}}, m};
      x <= {1'b0, xb(band)} + {{(X_WIDTH-10){1'b0}}, fine};
      numerator_high <= x * KN[15:8];
      numerator_low <= x * KN[7:0];
      numerator <= {numerator_high, 8'd0} + {8'd0, numerator_low};
      product_high <= count * alpha_scaled[ALPHA_M_WIDTH-1:HALF];
      product_low <= count * alpha_scaled[HALF-1:0];
      product <= {product_high, HALF'(0)} + {HALF'(0), product_low};
    end

  // restoring division, one quotient bit a cycle; a quotient of 2^16 or more
  // shows in the upper half of the numerator and is caught on the first step
  assign trial = {remainder, shift[GAIN_WIDTH-1]} - {1'b0, divisor};
  assign quotient_bit = !trial[DIVISOR_WIDTH];
  assign saturate_now = saturate || (first && remainder >= divisor);
  assign quotient = {shift[GAIN_WIDTH-2:0], quotient_bit};

  // ki = (kp * KI_RATIO_Q10) >> 10 built from the quotient bits, one cycle
  // behind them
  assign ki_product_next = {ki_product[KI_WIDTH-2:0], 1'b0}
                         + (quotient_last ? {{GAIN_WIDTH{1'b0}}, KI_RATIO_Q10} : '0);
  assign ki_result = saturate ? SATURATED_KI_PRODUCT : ki_product_next;

  // a preset gain reads back unchanged from GAIN, which shows kp >> 4
  assign kp_preset = {{(GAIN_WIDTH-12){1'b0}}, preset_gain, 4'd0};
  assign ki_preset = {10'd0, kp_preset} * {{(KI_WIDTH-10){1'b0}}, KI_RATIO_Q10};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      kp <= KP_DEF;
      ki <= KI_DEF;
      busy <= 1'b0;
      first <= 1'b0;
      last <= 1'b0;
      step <= '0;
      remainder <= '0;
      shift <= '0;
      divisor <= '0;
      ki_product <= '0;
      quotient_last <= 1'b0;
      saturate <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (count_load)
        count <= count_in;

      if (use_default) begin
        kp <= KP_DEF;
        ki <= KI_DEF;
        busy <= 1'b0;
        last <= 1'b0;
      end else if (preset_load) begin
        kp <= kp_preset;
        ki <= ki_preset[KI_WIDTH-1:10];
        busy <= 1'b0;
        last <= 1'b0;
      end else if (start) begin
        if (count == '0) begin
          done <= 1'b1;
          fail <= 1'b1;
          busy <= 1'b0;
        end else begin
          remainder <= {{(DIVISOR_WIDTH-GAIN_WIDTH){1'b0}}, numerator[2*GAIN_WIDTH-1:GAIN_WIDTH]};
          shift <= numerator[GAIN_WIDTH-1:0];
          divisor <= product;
          ki_product <= '0;
          quotient_last <= 1'b0;
          saturate <= 1'b0;
          first <= 1'b1;
          step <= '0;
          busy <= 1'b1;
        end
      end else if (busy) begin
        first <= 1'b0;
        saturate <= saturate_now;
        remainder <= quotient_bit ? trial[DIVISOR_WIDTH-1:0]
                                  : {remainder[DIVISOR_WIDTH-2:0], shift[GAIN_WIDTH-1]};
        shift <= quotient;
        quotient_last <= quotient_bit;
        ki_product <= ki_product_next;
        step <= step + 4'd1;
        if (step == 4'd15) begin
          kp <= saturate_now ? {GAIN_WIDTH{1'b1}} : quotient;
          busy <= 1'b0;
          last <= 1'b1;
        end
      end else if (last) begin
        ki <= ki_result[KI_WIDTH-1:10];
        last <= 1'b0;
        done <= 1'b1;
      end
    end

endmodule
