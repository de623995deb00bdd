module rodac_error
  import rodac_tables_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [30:0]                   therm,
  input  logic                          sign,
  input  logic                          restart,
  input  logic                          cal,
  input  logic [1:0]                    dit_used,

  // sample k after edge k+1
  output logic                          sample_sign,
  output logic                          sample_live,
  output logic [LUT_WIDTH-1:0]          sample_magnitude,

  // sample k after edge k+2
  output logic signed [ERROR_WIDTH-1:0] error,
  output logic                          error_live,
  output logic                          error_tag
);

  logic [30:0]                   therm_q;
  logic [1:0]                    dit_q;
  logic                          restart_last;
  logic                          cal_last;
  logic                          tag_q;
  logic [4:0]                    code;
  logic signed [ERROR_WIDTH-1:0] signed_magnitude;
  logic signed [ERROR_WIDTH-1:0] corrected;

  // a sample is live when the phase detector was out of reset at its edge and
  // the one before; it is tagged when cal was high at its edge, the one before
  // or the one after, since a cal edge can land inside its measurement
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      therm_q <= '0;
      sample_sign <= 1'b0;
      dit_q <= '0;
      sample_live <= 1'b0;
      tag_q <= 1'b0;
      restart_last <= 1'b1;
      cal_last <= 1'b0;
    end else begin
      therm_q <= therm;
      sample_sign <= sign;
      dit_q <= dit_used;
      sample_live <= !restart && !restart_last;
      tag_q <= cal || cal_last;
      restart_last <= restart;
      cal_last <= cal;
    end

  rodac_encoder encoder (
    .therm (therm_q),
    .code  (code)
  );

  rodac_lut table_lookup (
    .code      (code),
    .magnitude (sample_magnitude)
  );

  // sign set is REF first, and the error is FB minus REF; the dither delays
  // the reference edge, which lowers the measured error, so it is added back
  assign signed_magnitude = $signed({1'b0, sample_magnitude});
  assign corrected = (sample_sign ? signed_magnitude : -signed_magnitude)
                   + $signed(ERROR_WIDTH'(DITHER_STEP_Q * dit_q));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error <= '0;
      error_live <= 1'b0;
      error_tag <= 1'b0;
    end else begin
      error <= corrected;
      error_live <= sample_live;
      error_tag <= tag_q || cal;
    end

endmodule
