module rodac_regs (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  // status
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        lol_event,
  input  logic        cal_fail,
  input  logic [3:0]  band,
  input  logic [9:0]  fine,
  input  logic [7:0]  count_whole,
  input  logic [11:0] kp_scaled,

  // control
  output logic        enable,
  output logic        auto_relock,
  output logic        hold,
  output logic        dither_off,
  output logic        relock,
  output logic [2:0]  m_sel,
  output logic [1:0]  l_request,
  output logic [3:0]  preset_band,
  output logic [9:0]  preset_fine,
  output logic        open_loop,
  output logic        preset_mode,
  output logic        preset_lock,
  output logic [7:0]  preset_gain
);

  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] DIV = 4'd1;
  localparam logic [3:0] STATUS = 4'd2;
  localparam logic [3:0] BAND = 4'd3;
  localparam logic [3:0] FINE_L = 4'd4;
  localparam logic [3:0] FINE_H = 4'd5;
  localparam logic [3:0] COUNT = 4'd6;
  localparam logic [3:0] GAIN = 4'd7;
  localparam logic [3:0] TEST = 4'd8;

  logic       write_ctrl;
  logic       write_div;
  logic       m_valid;
  logic [2:0] m_sel_written;
  logic       lol;
  logic       div_err;
  logic [3:0] m;
  logic [7:0] gain;
  logic [7:0] read_value;
  logic [7:0] fine_low;
  logic [7:0] fine_high;

  assign write_ctrl = reg_we && reg_addr == CTRL;
  assign write_div = reg_we && reg_addr == DIV;
  assign m_valid = reg_wdata[3:0] >= 4'd4 && reg_wdata[3:0] <= 4'd8;
  assign m_sel_written = reg_wdata[2:0] - 3'd4;

  // restart bit, or a new M; acts on the same edge as the write
  assign relock = (write_ctrl && reg_wdata[2])
               || (write_div && m_valid && m_sel_written != m_sel);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b0;
      auto_relock <= 1'b0;
      hold <= 1'b0;
      dither_off <= 1'b0;
      m_sel <= 3'd2;
      l_request <= 2'd0;
      preset_band <= 4'd8;
      preset_fine <= 10'd512;
      open_loop <= 1'b0;
      preset_mode <= 1'b0;
      preset_lock <= 1'b0;
      preset_gain <= 8'd0;
      lol <= 1'b0;
      div_err <= 1'b0;
    end else begin
      if (write_ctrl) begin
        enable <= reg_wdata[0];
        auto_relock <= reg_wdata[1];
        hold <= reg_wdata[3];
        dither_off <= reg_wdata[4];
      end

      if (write_div) begin
        if (m_valid) begin
          m_sel <= m_sel_written;
          l_request <= reg_wdata[5:4];
          div_err <= 1'b0;
        end else
          div_err <= 1'b1;
      end

      if (lol_event)
        lol <= 1'b1;
      else if (reg_we && reg_addr == STATUS && reg_wdata[4])
        lol <= 1'b0;

      if (reg_we && reg_addr == BAND)
        preset_band <= reg_wdata[3:0];
      if (reg_we && reg_addr == FINE_L)
        preset_fine[7:0] <= reg_wdata;
      if (reg_we && reg_addr == FINE_H)
        preset_fine[9:8] <= reg_wdata[1:0];

      if (reg_we && reg_addr == GAIN)
        preset_gain <= reg_wdata;

      if (reg_we && reg_addr == TEST) begin
        open_loop <= reg_wdata[0];
        preset_mode <= reg_wdata[1];
        preset_lock <= reg_wdata[2];
      end
    end

  // read back
  assign m = {1'b0, m_sel} + 4'd4;
  // gain is kp_q >> 4 saturated, count is c_q in whole t2d delays
  assign gain = kp_scaled[11:8] != 4'd0 ? 8'hff : kp_scaled[7:0];
  assign fine_low = fine[7:0];
  assign fine_high = {6'd0, fine[9:8]};

  always_comb
    case (reg_addr)
      CTRL:    read_value = {3'd0, dither_off, hold, 1'b0, auto_relock, enable};
      DIV:     read_value = {2'd0, l_request, m};
      STATUS:  read_value = {1'b0, div_err, cal_fail, lol, locked, state};
      BAND:    read_value = {4'd0, band};
      FINE_L:  read_value = fine_low;
      FINE_H:  read_value = fine_high;
      COUNT:   read_value = count_whole;
      GAIN:    read_value = gain;
      TEST:    read_value = {5'd0, preset_lock, preset_mode, open_loop};
      default: read_value = 8'd0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;

endmodule
