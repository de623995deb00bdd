`timescale 1ns/1ps

// preset locked state: registers written as the ten-cycle check writes them, then a T2D code
// held on the lines; one record a cycle
module tb_preset_lock;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [30:0] therm = '0;
  logic        sign = 1'b0;
  logic [14:0] band_th;
  logic [30:0] fine_th;
  logic [4:0]  fine_bin;
  logic [2:0]  m_sel;
  logic        restart;
  logic        cal;
  logic [1:0]  l_sel;
  logic        adc_en;
  logic        lock;
  logic [1:0]  dit;
  logic [7:0]  reg_rdata;

  integer      cycle = 0;
  integer      code = 0;
  integer      test = 6;
  integer      gain = 27;

  rodac_ctrl dut (.*);

  always #5 clk = ~clk;

  // the t2d's code after each edge: the count while cal is high, else the phase code
  always @(posedge clk) begin
    #1;
    therm <= cal ? 31'h7fffffff >> 9 : (31'h7fffffff >> (31 - code));
    sign <= 1'b1;
  end

  always @(posedge clk) begin
    #2;
    $display("C %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, dut.state, restart, cal, lock,
             $countones(band_th), $countones(fine_th) * 32 + fine_bin, dut.kp, dut.ki, reg_rdata);
    cycle <= cycle + 1;
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("test=%d", test));
    void'($value$plusargs("gain=%d", gain));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    write_register(4'd1, 8'd6);
    write_register(4'd3, 8'd5);
    write_register(4'd4, 8'd114);
    write_register(4'd5, 8'd0);
    write_register(4'd7, gain[7:0]);
    write_register(4'd8, test[7:0]);
    // enable with the dither off, so a steady code gives a steady step
    write_register(4'd0, 8'h11);
    reg_addr = 4'd7;
    wait (restart == 1'b0);
    repeat (6) @(negedge clk);
    code = 4;
    repeat (20) @(negedge clk);
    reg_addr = 4'd8;
    repeat (2) @(negedge clk);
    $finish;
  end

endmodule
