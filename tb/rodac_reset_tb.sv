`timescale 1ns/1ps
// reset test: every output must be known once reset is asserted, and stay known after release
module rodac_reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic [30:0] therm = 31'd0;
  logic sign = 1'b0;

  logic [14:0] band_th;
  logic [30:0] fine_th;
  logic [4:0] fine_bin;
  logic [2:0] m_sel;
  logic restart, cal, adc_en, lock;
  logic [1:0] l_sel;
  logic [7:0] reg_rdata;

  rodac_ctrl dut (.*);

  wire [66:0] outputs = {band_th, fine_th, fine_bin, m_sel, restart, cal, l_sel, adc_en, lock};

  always #5 clk = ~clk;

  integer unknowns = 0;
  integer cycle, address;

  task automatic check(input string when);
    integer bit_index;
    for (bit_index = 0; bit_index < 67; bit_index++)
      if ($isunknown(outputs[bit_index])) unknowns++;
    for (bit_index = 0; bit_index < 8; bit_index++)
      if ($isunknown(reg_rdata[bit_index])) unknowns++;
  endtask

  initial begin
    // asserted before the first clock edge: outputs known without a clock
    #2 rst_n = 1'b0;
    #1 check("reset, no clock");
    repeat (3) @(negedge clk) check("reset");
    rst_n = 1'b1;
    for (cycle = 0; cycle < 40; cycle++) begin
      @(negedge clk);
      reg_addr = cycle[3:0];
      check("after release");
    end
    // every register read back
    for (address = 0; address < 16; address++) begin
      @(negedge clk) reg_addr = address[3:0];
      #1 check("read");
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
