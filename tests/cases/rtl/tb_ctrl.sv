`timescale 1ns/1ps

module tb_ctrl;

  localparam int CAL_CODE = 20;
  localparam int CYCLE_LIMIT = 6000;
  localparam int BAND_STEP = 787;

  localparam int SOURCE_FIXED = 0;
  localparam int SOURCE_SMALL = 1;
  localparam int SOURCE_ALTERNATE = 2;
  localparam int SOURCE_DELAY = 3;

  localparam logic [2:0] SEARCH = 3'd2;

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
  logic [2:0]  dit;
  logic [7:0]  reg_rdata;

  integer      cycle = 0;
  integer      seed = 7;
  integer      source = SOURCE_FIXED;
  integer      phase_code = 0;
  logic        phase_sign = 1'b0;
  integer      delay_eighths = 0;
  integer      interval;
  integer      small_code;
  logic        small_sign;
  integer      calibration_index = 0;
  integer      measured_code;
  logic        measured_sign;
  logic [2:0]  measured_dit;
  logic        clock_on = 1'b0;
  logic        alternate = 1'b0;

  // dco stand-in for the band search: position in fine lsb, slow below the
  // target; every sign of trial number lie is inverted
  integer      target = 9 * BAND_STEP + 600;
  integer      gap_band = 16;
  integer      gap = 0;
  integer      position;
  integer      trial_sample = 0;
  logic        restart_before = 1'b1;
  logic        flip = 1'b0;
  integer      trial = 0;
  integer      lie = 0;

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
    .dit       (dit),
    .reg_rdata (reg_rdata)
  );

  always #5 if (clock_on) clk = ~clk;

  function automatic logic [30:0] thermometer(input integer count);
    thermometer = '0;
    for (int i = 0; i < 31; i++)
      thermometer[i] = i < count;
  endfunction

  function automatic integer ones(input logic [30:0] bits);
    ones = 0;
    for (int i = 0; i < 31; i++)
      ones += bits[i] === 1'b1;
  endfunction

  // thermometer count of an interval of eighths of d0, stages of one d0 up to 8
  function automatic integer stages(input integer eighths);
    stages = eighths / 8;
    if (stages > 8)
      stages = 8;
  endfunction

  // code whose table value lies nearest an interval of eighths of d0
  function automatic integer nearest_code(input integer eighths);
    integer size;
    size = eighths < 0 ? -eighths : eighths;
    nearest_code = 0;
    for (int n = 1; n < 32; n++)
      if ((size > integer'(rodac_tables_pkg::lut(5'(n))) ? size - integer'(rodac_tables_pkg::lut(5'(n)))
                                                          : integer'(rodac_tables_pkg::lut(5'(n))) - size)
          < (size > integer'(rodac_tables_pkg::lut(5'(nearest_code))) ? size - integer'(rodac_tables_pkg::lut(5'(nearest_code)))
                                                                      : integer'(rodac_tables_pkg::lut(5'(nearest_code))) - size))
        nearest_code = n;
  endfunction

  // icarus 13 gives $isunknown of a concatenation as 1, so reduce instead
  function automatic logic outputs_unknown();
    outputs_unknown = (^{band_th, fine_th, fine_bin, m_sel, restart, cal,
                         l_sel, adc_en, lock, dit, reg_rdata}) === 1'bx;
  endfunction

  task automatic show(input string tag);
    $display("%s %0d %0d %0d %0d %0d %0d %0d %0d %h %h %0d %0d %0d %0d %0d %0d", tag, cycle,
             dut.seq.state, restart, cal, adc_en, lock, l_sel, m_sel, band_th, fine_th,
             fine_bin, reg_rdata, measured_code, measured_sign, measured_dit, outputs_unknown());
  endtask

  // t2d stand-in, sampled with the values in force at the reference edge: cal
  // gives one dco period (the second cal sample gives CAL_CODE, the others
  // differ), restart a stuck up pulse, a search trial the sign of the dco
  // against the target, otherwise the scenario's source; flip inverts the
  // trial signs that the vote must ignore and four of its last nine
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle > CYCLE_LIMIT)
      $fatal(1, "cycle limit");
    measured_dit = dit;
    trial_sample = restart ? 0 : restart_before ? 1 : trial_sample + 1;
    if (trial_sample == 1 && dut.seq.state == SEARCH)
      trial = trial + 1;
    restart_before = restart;
    position = ones({16'd0, band_th}) * BAND_STEP + ones(fine_th) * 32 + fine_bin
             + (ones({16'd0, band_th}) > gap_band ? gap : 0);
    alternate = !alternate;
    if (cal) begin
      measured_code = calibration_index == 1 ? CAL_CODE : CAL_CODE + 1 + calibration_index;
      measured_sign = 1'b1;
      calibration_index = calibration_index + 1;
    end else if (restart) begin
      measured_code = 31;
      measured_sign = 1'b1;
    end else if (dut.seq.state == SEARCH) begin
      measured_code = 31;
      measured_sign = position < target;
      if (trial == lie)
        measured_sign = !measured_sign;
      if (flip && (trial_sample < 24 || (trial_sample > 24 && trial_sample < 32 && trial_sample % 2 == 1)))
        measured_sign = !measured_sign;
    end else if (source == SOURCE_ALTERNATE) begin
      measured_code = phase_code;
      measured_sign = alternate;
    end else if (source == SOURCE_DELAY) begin
      // the reference input is delayed by dit times 5 d0/8
      interval = delay_eighths - 5 * integer'(dit);
      measured_sign = interval >= 0;
      measured_code = stages(measured_sign ? interval : -interval);
    end else begin
      // an error of the table value of that code and sign, read through the
      // reference delay of dit times 5 d0/8
      small_code = {$random(seed)} % 2;
      small_sign = $random(seed);
      interval = source == SOURCE_SMALL ? (small_sign ? 1 : -1) * integer'(rodac_tables_pkg::lut(5'(small_code)))
                                        : (phase_sign ? 1 : -1) * integer'(rodac_tables_pkg::lut(5'(phase_code)));
      interval = interval - 5 * integer'(dit);
      measured_sign = interval >= 0;
      measured_code = nearest_code(interval);
    end
    if (!cal)
      calibration_index = 0;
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

  task automatic wait_for_state(input logic [2:0] state, input integer limit);
    integer waited;
    waited = 0;
    while (dut.seq.state != state && waited < limit) begin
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
    write_register(4'd0, 8'h1e);
    read_register(4'd0);
    wait_cycles(4);
  endtask

  // preset band and fine, normalization with the divider held, then closed
  // loop; at M = 8 the loss-of-lock error is the count itself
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
    wait_for_state(3'd5, 400);
    wait_cycles(40);
    source = SOURCE_SMALL;
    wait_for_lock(300);
    wait_cycles(20);

    // a code under the count, then over it
    source = SOURCE_FIXED;
    phase_code = CAL_CODE - 1;
    phase_sign = 1'b0;
    wait_cycles(12);
    phase_code = CAL_CODE + 1;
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

  // settle, search with trial signs flipped outside the vote and in a
  // minority of it, acquisition, normalization, lock, then an L change, a
  // hold, dither off and on, and an M change
  task automatic run_acquire();
    flip = 1'b1;
    start_clock();
    write_register(4'd1, 8'h06);
    source = SOURCE_SMALL;
    write_register(4'd0, 8'h01);
    wait_for_lock(1900);
    wait_cycles(10);
    read_register(4'd7);
    read_register(4'd3);
    write_register(4'd1, 8'h26);
    wait_cycles(40);
    write_register(4'd0, 8'h09);
    wait_cycles(20);
    write_register(4'd0, 8'h11);
    wait_cycles(12);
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
    wait_for_state(3'd5, 400);
    source = SOURCE_SMALL;
    wait_for_lock(300);
    wait_cycles(10);
    source = SOURCE_FIXED;
    phase_code = 31;
    phase_sign = 1'b0;
    wait_for_unlock(100);
    source = SOURCE_SMALL;
    wait_cycles(2);
    wait_for_state(3'd5, 400);
    wait_for_lock(300);
    wait_cycles(10);
    write_register(4'd8, 8'h00);
    write_register(4'd0, 8'h07);
    wait_cycles(2);
    wait_for_lock(1900);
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

  // search alone, to its end: cal_fail or acquisition
  task automatic run_search();
    if (!$value$plusargs("target=%d", target))
      $fatal(1, "no +target");
    void'($value$plusargs("gap_band=%d", gap_band));
    void'($value$plusargs("gap=%d", gap));
    void'($value$plusargs("lie=%d", lie));
    start_clock();
    phase_code = 3;
    source = SOURCE_ALTERNATE;
    write_register(4'd0, 8'h01);
    for (int waited = 0; waited < 1600 && dut.seq.state != 3'd3 && dut.seq.state != 3'd6; waited++)
      @(negedge clk);
    wait_cycles(4);
    read_register(4'd2);
  endtask

  // acquisition that never settles: time-out, neighbour band, time-out, fail
  task automatic run_timeout();
    if (!$value$plusargs("target=%d", target))
      $fatal(1, "no +target");
    start_clock();
    phase_code = 3;
    source = SOURCE_ALTERNATE;
    write_register(4'd0, 8'h01);
    wait_for_state(3'd6, 3700);
    wait_cycles(4);
    read_register(4'd2);
  endtask

  // acquisition driven into the upper rail, then the band above
  task automatic run_rail();
    if (!$value$plusargs("target=%d", target))
      $fatal(1, "no +target");
    start_clock();
    phase_code = 31;
    phase_sign = 1'b1;
    source = SOURCE_FIXED;
    write_register(4'd0, 8'h01);
    wait_for_state(3'd3, 1200);
    wait_for_state(3'd2, 300);
    wait_for_state(3'd3, 300);
    wait_cycles(10);
  endtask

  // a reference delayed against FB by a fixed amount, measured through the
  // dither
  task automatic run_delay();
    start_clock();
    write_register(4'd3, 8'h05);
    write_register(4'd4, 8'hbc);
    write_register(4'd5, 8'h02);
    write_register(4'd8, 8'h02);
    source = SOURCE_DELAY;
    if (!$value$plusargs("delay=%d", delay_eighths))
      $fatal(1, "no +delay");
    write_register(4'd0, 8'h01);
    wait_for_state(3'd5, 400);
    wait_cycles(60);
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
    else if ($test$plusargs("search"))
      run_search();
    else if ($test$plusargs("timeout"))
      run_timeout();
    else if ($test$plusargs("rail"))
      run_rail();
    else if ($test$plusargs("delay"))
      run_delay();
    else
      $fatal(1, "no scenario");
    $display("END %0d", cycle);
    $finish;
  end

endmodule
