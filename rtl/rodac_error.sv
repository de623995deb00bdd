module rodac_error
  import rodac_tables_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [30:0]                   therm,
  input  logic                          sign,
  input  logic                          restart,
  input  logic                          cal,
  input  logic [2:0]                    dit_used,

  // sample k after edge k+1
  output logic [31:0]                   sample_booth,
  output logic                          sample_sign,
  output logic [2:0]                    sample_dit,
  output logic                          sample_live,
  output logic [LUT_WIDTH-1:0]          sample_magnitude,

  // sample k after edge k+2
  output logic [LUT_WIDTH-1:0]          error_magnitude,
  output logic [SCALED_WIDTH-1:0]       error_scaled,
  output logic                          error_sign,
  output logic [2:0]                    error_dit,
  output logic                          error_live,
  output logic                          error_tag
);

  logic [30:0]          therm_q;
  logic                 restart_last;
  logic                 cal_last;
  logic                 tag_q;
  logic [4:0]           sample_code;
  logic [30:0]          top;
  logic [31:0]          booth_positive;

  // a sample is live when the phase detector was out of reset at its edge and
  // the one before; it is tagged when cal was high at its edge, the one before
  // or the one after, since a cal edge can land inside its measurement
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      therm_q <= '0;
      sample_sign <= 1'b0;
      sample_dit <= '0;
      sample_live <= 1'b0;
      tag_q <= 1'b0;
      restart_last <= 1'b1;
      cal_last <= 1'b0;
    end else begin
      therm_q <= therm;
      sample_sign <= sign;
      sample_dit <= dit_used;
      sample_live <= !restart && !restart_last;
      tag_q <= cal || cal_last;
      restart_last <= restart;
      cal_last <= cal;
    end

  rodac_encoder encoder (
    .therm (therm_q),
    .top   (top),
    .code  (sample_code)
  );

  // sign set is REF first and the error is FB minus REF; the dither delays
  // the reference edge by dit 5 d0/8, which lowers the measured error, so the
  // filter and the lock window add DITHER_STEP_Q dit back to the table value

  // booth digits of the signed table value straight from the one-hot stage,
  // which is faster than through the code; a clear sign swaps each digit's
  // positive and negative selects
  always_comb begin
    booth_positive = top == '0 ? booth(5'd0) : '0;
    for (int i = 0; i < 31; i++)
      booth_positive = booth_positive | (top[i] ? booth(5'(i + 1)) : '0);
    for (int j = 0; j < 4; j++)
      sample_booth[8 * j +: 8] = sample_sign ? booth_positive[8 * j +: 8]
                                             : {booth_positive[8 * j +: 4], booth_positive[8 * j + 4 +: 4]};
  end

  rodac_lut table_lookup (
    .code      (sample_code),
    .magnitude (sample_magnitude)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_magnitude <= '0;
      error_scaled <= '0;
      error_sign <= 1'b0;
      error_dit <= '0;
      error_live <= 1'b0;
      error_tag <= 1'b0;
    end else begin
      error_magnitude <= sample_magnitude;
      error_scaled <= lut_scaled(sample_code);
      error_sign <= sample_sign;
      error_dit <= sample_dit;
      error_live <= sample_live;
      error_tag <= tag_q || cal;
    end

endmodule
