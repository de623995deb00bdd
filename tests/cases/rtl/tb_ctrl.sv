`timescale 1ns/1ps

module tb_ctrl;

  localparam int CAL_CODE = 20;
  localparam int CYCLE_LIMIT = 4000;

  localparam int SOURCE_FIXED = 0;
  localparam int SOURCE_SMALL = 1;

  logic        clk = 1'b0;
  logic        rst_n;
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
  logic [7:0]  reg_rdata;

  integer      cycle = 0;
  integer      seed = 7;
  integer      source = SOURCE_FIXED;
  integer      phase_code = 0;
  logic        phase_sign = 1'b0;
  integer      calibration_index = 0;
  integer      measured_code;
  logic        measured_sign;
  logic        clock_on = 1'b0;

  rodac_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .therm     (therm),
    .sign      (sign),
    .band_th   (band_th),
    .fine_th   (fine_th),
    .fine_bin  (fine_bin),
    .m_sel     (m_sel),
    .restart   (restart),
    .cal       (cal),
    .l_sel     (l_sel),
    .adc_en    (adc_en),
    .lock      (lock),
    .reg_rdata (reg_rdata)
  );

  always #5 if (clock_on) clk = ~clk;

  function automatic logic [30:0] thermometer(input integer count);
    thermometer = '0;
    for (int i = 0; i < 31; i++)
      thermometer[i] = i < count;
  endfunction

  // icarus 13 gives $isunknown of a concatenation as 1, so reduce instead
  function automatic logic outputs_unknown();
    outputs_unknown = (^{band_th, fine_th, fine_bin, m_sel, restart, cal,
                         l_sel, adc_en, lock, reg_rdata}) === 1'bx;
  endfunction

  task automatic show(input string tag);
    $display("%s %0d %0d %0d %0d %0d %0d %0d %0d %h %h %0d %0d %0d %0d %0d", tag, cycle,
             dut.seq.state, restart, cal, adc_en, lock, l_sel, m_sel, band_th, fine_th,
             fine_bin, reg_rdata, measured_code, measured_sign, outputs_unknown());
  endtask

  // t2d stand-in: cal seen at an edge gives one dco period (a different code
  // each time, the fourth is CAL_CODE), restart gives a stuck up pulse,
  // otherwise the scenario's phase code
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle > CYCLE_LIMIT)
      $fatal(1, "cycle limit");
    if (cal) begin
      measured_code = CAL_CODE - 3 + calibration_index % 4;
      measured_sign = 1'b1;
      calibration_index = calibration_index + 1;
    end else if (restart) begin
      measured_code = 31;
      measured_sign = 1'b1;
    end else if (source == SOURCE_SMALL) begin
      measured_code = {$random(seed)} % 3;
      measured_sign = $random(seed);
    end else begin
      measured_code = phase_code;
      measured_sign = phase_sign;
    end
    #1;
    show("C");
    #1;
    therm <= thermometer(measured_code);
    sign <= measured_sign;
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk);
    #1;
    $display("W %0d %0d %0d", cycle, address, data);
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address);
    @(negedge clk);
    reg_addr = address;
    @(posedge clk);
    #1;
    $display("R %0d %0d %0d", cycle, address, reg_rdata);
  endtask

  task automatic wait_cycles(input integer count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_for_lock(input integer limit);
    integer waited;
    waited = 0;
    while (!lock && waited < limit) begin
      @(negedge clk);
      waited = waited + 1;
    end
  endtask

  task automatic wait_for_release(input integer limit);
    integer waited;
    waited = 0;
    while (restart && waited < limit) begin
      @(negedge clk);
      waited = waited + 1;
    end
  endtask

  task automatic wait_for_unlock(input integer limit);
    integer waited;
    waited = 0;
    while (lock && waited < limit) begin
      @(negedge clk);
      waited = waited + 1;
    end
  endtask

  task automatic start_clock();
    clock_on = 1'b1;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(3);
  endtask

  // reset asserted with no clock, then clocked, released, and asserted
  // again in mid cycle
  task automatic run_reset();
    #20;
    show("A");
    clock_on = 1'b1;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(40);
    write_register(4'd0, 8'h01);
    wait_cycles(20);
    #2;
    rst_n = 1'b0;
    #1;
    show("A");
    wait_cycles(2);
    rst_n = 1'b1;
    wait_cycles(10);
  endtask

  task automatic run_registers();
    start_clock();
    for (int address = 0; address < 10; address++)
      read_register(4'(address));
    write_register(4'd1, 8'h03);
    read_register(4'd2);
    read_register(4'd1);
    write_register(4'd1, 8'h17);
    read_register(4'd2);
    read_register(4'd1);
    write_register(4'd1, 8'h09);
    read_register(4'd2);
    read_register(4'd1);
    write_register(4'd1, 8'h08);
    read_register(4'd1);
    write_register(4'd3, 8'h05);
    write_register(4'd4, 8'hbc);
    write_register(4'd5, 8'h02);
    read_register(4'd3);
    read_register(4'd4);
    read_register(4'd5);
    write_register(4'd8, 8'h03);
    read_register(4'd8);
    read_register(4'd3);
    read_register(4'd4);
    read_register(4'd5);
    write_register(4'd8, 8'h00);
    write_register(4'd0, 8'h0e);
    read_register(4'd0);
    wait_cycles(4);
  endtask

  // preset band and fine, normalization with the divider held, then closed loop
  task automatic run_preset();
    start_clock();
    write_register(4'd3, 8'h05);
    write_register(4'd4, 8'hbc);
    write_register(4'd5, 8'h02);
    write_register(4'd1, 8'h08);
    write_register(4'd8, 8'h02);
    phase_code = 3;
    phase_sign = 1'b1;
    write_register(4'd0, 8'h01);
    wait_for_release(400);
    wait_cycles(40);
    source = SOURCE_SMALL;
    wait_for_lock(300);
    wait_cycles(20);

    // at M = 8 the loss-of-lock error is the count itself: a code just
    // under it, then exactly on it
    source = SOURCE_FIXED;
    phase_code = CAL_CODE - 1;
    phase_sign = 1'b0;
    wait_cycles(12);
    phase_code = CAL_CODE;
    wait_cycles(12);
    source = SOURCE_SMALL;
    read_register(4'd2);
    write_register(4'd2, 8'h10);
    read_register(4'd2);
    read_register(4'd6);
    read_register(4'd7);

    // lock again, then walk the fine code into the lower rail
    wait_for_lock(300);
    wait_cycles(4);
    source = SOURCE_FIXED;
    phase_code = CAL_CODE - 1;
    wait_for_unlock(800);
    source = SOURCE_SMALL;
    wait_cycles(8);
  endtask

  // settle, search at the BAND register, acquisition, normalization, lock,
  // then an L change and an M change
  task automatic run_acquire();
    start_clock();
    write_register(4'd3, 8'h09);
    write_register(4'd1, 8'h06);
    phase_code = 5;
    phase_sign = 1'b1;
    write_register(4'd0, 8'h01);
    wait_for_release(400);
    wait_cycles(30);
    source = SOURCE_SMALL;
    wait_for_lock(600);
    wait_cycles(10);
    read_register(4'd7);
    write_register(4'd1, 8'h26);
    wait_cycles(40);
    write_register(4'd0, 8'h09);
    wait_cycles(20);
    write_register(4'd0, 8'h01);
    wait_cycles(10);
    write_register(4'd1, 8'h27);
    wait_cycles(10);
  endtask

  // auto relock on the preset path, a restart by register, then auto relock
  // through the search
  task automatic run_relock();
    start_clock();
    write_register(4'd3, 8'h05);
    write_register(4'd4, 8'hbc);
    write_register(4'd5, 8'h02);
    write_register(4'd8, 8'h02);
    write_register(4'd0, 8'h03);
    wait_for_release(400);
    source = SOURCE_SMALL;
    wait_for_lock(300);
    wait_cycles(10);
    source = SOURCE_FIXED;
    phase_code = 31;
    phase_sign = 1'b0;
    wait_for_unlock(100);
    source = SOURCE_SMALL;
    wait_cycles(2);
    wait_for_release(400);
    wait_for_lock(300);
    wait_cycles(10);
    write_register(4'd8, 8'h00);
    write_register(4'd0, 8'h07);
    wait_for_release(400);
    wait_for_lock(600);
    wait_cycles(10);
    source = SOURCE_FIXED;
    wait_for_unlock(100);
    source = SOURCE_SMALL;
    wait_cycles(20);
  endtask

  // the smallest table entry is 4, so a zero count is forced at the table
  task automatic run_calibration_failure();
    force dut.gain.count_in = '0;
    start_clock();
    write_register(4'd8, 8'h02);
    write_register(4'd0, 8'h01);
    wait_cycles(60);
    read_register(4'd2);
    read_register(4'd6);
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    if ($test$plusargs("reset"))
      run_reset();
    else if ($test$plusargs("registers"))
      run_registers();
    else if ($test$plusargs("preset"))
      run_preset();
    else if ($test$plusargs("acquire"))
      run_acquire();
    else if ($test$plusargs("relock"))
      run_relock();
    else if ($test$plusargs("calfail"))
      run_calibration_failure();
    else
      $fatal(1, "no scenario");
    $display("END %0d", cycle);
    $finish;
  end

endmodule
