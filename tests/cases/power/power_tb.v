`timescale 1ps/1fs
module power_tb;
  reg clk = 1'b0, rst_n = 1'b0, reg_we = 1'b0;
  reg [3:0] reg_addr = 4'd0;
  reg [7:0] reg_wdata = 8'd0;
  wire [30:0] therm;
  wire sign;
  wire [14:0] band_th;
  wire [30:0] fine_th;
  wire [4:0] fine_bin;
  wire [2:0] m_sel;
  wire [1:0] l_sel;
  wire restart, cal, adc_en, lock;
  wire [2:0] dit;
  wire [7:0] reg_rdata;

  rodac_ctrl dut (
    .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .therm(therm), .sign(sign), .band_th(band_th), .fine_th(fine_th), .fine_bin(fine_bin),
    .m_sel(m_sel), .restart(restart), .cal(cal), .l_sel(l_sel), .adc_en(adc_en), .lock(lock),
    .dit(dit), .reg_rdata(reg_rdata)
  );

  // output buffers
  wire [14:0] band_th_late;
  wire [30:0] fine_th_late;
  wire [4:0] fine_bin_late;
  wire restart_late, cal_late;
  assign #400 band_th_late = band_th;
  assign #400 fine_th_late = fine_th;
  assign #400 fine_bin_late = fine_bin;
  assign #400 restart_late = restart;
  assign #400 cal_late = cal;

  // reference buffer
  // dit is taken at the falling edge, as the buffer retimes it once the falling edge has left its
  // line, so each rising edge carries the code that the rising edge before it set
  reg [2:0] dit_held = 3'd0;
  reg ckref = 1'b0;
  always @(negedge clk)
    dit_held <= dit;
  always @(clk)
    ckref <= #(dit_held * `DITHER_STEP) clk;

  // dco, divider, pfd and t2d
  wire [1:0] oscillator_out;
  wire ckv = oscillator_out[0];
  wire fb = oscillator_out[1];
  wire [31:0] t2d_out;
  rodac_behav oscillator (
    .din({1'b0, restart_late, m_sel, fine_bin_late, fine_th_late, band_th_late}),
    .dout(oscillator_out)
  );
  rodac_behav_t2d t2d (.din({restart_late, cal_late, ckv, fb, ckref}), .dout(t2d_out));
  assign #200 {sign, therm} = t2d_out;

  always begin
    #2000 clk = 1'b1;
    #5000 clk = 1'b0;
    #3000;
  end

  task write(input [3:0] address, input [7:0] data);
    begin
      @(negedge clk);
      reg_addr = address;
      reg_wdata = data;
      reg_we = 1'b1;
      @(negedge clk);
      reg_we = 1'b0;
    end
  endtask

  // lock, dco rate and dither codes over the window
  integer ckv_edges = 0;
  integer unlocked_edges = 0;
  reg [7:0] dither_codes = 8'd0;
  always @(posedge ckv)
    if ($realtime >= `WINDOW_START && $realtime < `WINDOW_STOP)
      ckv_edges = ckv_edges + 1;
  always @(posedge clk)
    if ($realtime >= `WINDOW_START) begin
      if (lock !== 1'b1)
        unlocked_edges = unlocked_edges + 1;
      if (^dit_held !== 1'bx)
        dither_codes[dit_held] = 1'b1;
    end

  initial begin
    #25000 rst_n = 1'b1;
    write(4'd1, 8'd6);
    write(4'd3, `BAND);
    write(4'd4, `FINE & 255);
    write(4'd5, `FINE >> 8);
    write(4'd8, 8'd2);
    write(4'd0, 8'h01);

    #(`WINDOW_START - $realtime);
    $dumpfile(`VCD);
    $dumpvars(2, dut);
    #(`WINDOW_STOP - `WINDOW_START);
    $dumpflush;

    $display("ckv_mhz = %0.3f", ckv_edges * 1.0e6 / (`WINDOW_STOP - `WINDOW_START));
    $display("unlocked_edges = %0d", unlocked_edges);
    $display("dither_codes = %b", dither_codes);
    $finish;
  end
endmodule
