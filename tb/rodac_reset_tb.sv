`timescale 1ns/1ps
// reset test: every output known in reset and after it, with reset asserted in
// each state of the sequencer
module rodac_reset_tb;

  localparam int CYCLE_LIMIT = 20000;
  localparam int BAND_STEP = 787;
  localparam int CAL_CODE = 20;

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] NORMALIZE = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [3:0] reg_addr = 4'd2;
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
  logic [2:0] dit;
  logic [7:0] reg_rdata;

  rodac_ctrl dut (.*);

  always #5 clk = ~clk;

  integer unknowns = 0;
  integer cycle = 0;
  integer target = 9 * BAND_STEP + 600;
  integer position;
  integer interval;
  logic checking = 1'b0;
  logic toggle = 1'b0;

  // icarus 13 gives $isunknown of a concatenation as 1, so reduce instead
  function automatic logic outputs_unknown();
    outputs_unknown = (^{band_th, fine_th, fine_bin, m_sel, restart, cal, l_sel,
                         adc_en, lock, dit, reg_rdata}) === 1'bx;
  endfunction

  function automatic integer ones(input logic [30:0] bits);
    ones = 0;
    for (int i = 0; i < 31; i++)
      ones += bits[i] === 1'b1;
  endfunction

  function automatic logic [30:0] thermometer(input integer count);
    thermometer = '0;
    for (int i = 0; i < 31; i++)
      thermometer[i] = i < count;
  endfunction

  // dco and t2d stand-in: slow below the target code in search, a small
  // error of either sign otherwise, one dco period under cal. the reference
  // edge carries dit 5 d0/8 of delay, taken in eighths of d0
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle > CYCLE_LIMIT)
      $fatal(1, "cycle limit");
    position = ones({16'd0, band_th}) * BAND_STEP + ones(fine_th) * 32 + fine_bin;
    toggle = !toggle;
    interval = (toggle ? 4 : -4) - 5 * integer'(dit);
    #1;
    if (cal) begin
      therm <= thermometer(CAL_CODE);
      sign <= 1'b1;
    end else if (restart || reg_rdata[2:0] == SEARCH) begin
      therm <= thermometer(31);
      sign <= position < target;
    end else begin
      therm <= thermometer((interval < 0 ? -interval : interval) / 8);
      sign <= interval >= 0;
    end
  end

  always @(negedge clk)
    if (checking && outputs_unknown())
      unknowns++;

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = 4'd2;
  endtask

  task automatic wait_state(input logic [2:0] state);
    while (reg_rdata[2:0] !== state)
      @(negedge clk);
  endtask

  // asserted away from the clock edge, checked with no edge, then over three cycles
  task automatic pulse_reset();
    #2.5;
    rst_n = 1'b0;
    #1;
    if (outputs_unknown())
      unknowns++;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  task automatic reset_in(input logic [2:0] state, input integer extra_cycles);
    write_register(4'd0, 8'h01);
    wait_state(state);
    repeat (extra_cycles) @(negedge clk);
    if (state == LOCKED && lock !== 1'b1)
      $fatal(1, "no lock before the reset in LOCKED");
    pulse_reset();
  endtask

  initial begin
    // from unknown to low before the first clock edge: known without a clock
    #2 rst_n = 1'b0;
    #1;
    checking = 1'b1;
    if (outputs_unknown())
      unknowns++;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);

    pulse_reset();
    reset_in(SETTLE, 10);
    reset_in(SEARCH, 50);
    reset_in(ACQUIRE, 10);
    reset_in(NORMALIZE, 3);
    reset_in(LOCKED, 80);

    target = 16 * BAND_STEP + 2000;
    reset_in(FAIL, 5);

    // every register read back
    for (int address = 0; address < 16; address++) begin
      @(negedge clk) reg_addr = address[3:0];
      @(negedge clk);
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
