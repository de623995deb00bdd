`timescale 1ns/1ps

module tb_gain;

  import rodac_tables_pkg::*;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  use_default = 1'b0;
  logic                  count_load = 1'b0;
  logic [LUT_WIDTH-1:0]  count_in = '0;
  logic                  start = 1'b0;
  logic [3:0]            band = '0;
  logic [9:0]            fine = '0;
  logic [2:0]            m_sel = '0;
  logic [LUT_WIDTH-1:0]  count;
  logic [GAIN_WIDTH-1:0] kp;
  logic [GAIN_WIDTH-1:0] ki;
  logic                  done;
  logic                  fail;
  integer                file;
  integer                status;
  integer                m;
  integer                cycles;
  string                 path;

  rodac_gain gain (
    .clk         (clk),
    .rst_n       (rst_n),
    .use_default (use_default),
    .count_load  (count_load),
    .count_in    (count_in),
    .start       (start),
    .band        (band),
    .fine        (fine),
    .m_sel       (m_sel),
    .count       (count),
    .kp          (kp),
    .ki          (ki),
    .done        (done),
    .fail        (fail)
  );

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    @(negedge clk);
    rst_n = 1'b1;
    $display("D %0d %0d", kp, ki);
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d %d\n", band, fine, m, count_in);
      if (status != 4)
        $fatal(1, "bad vector line");
      m_sel = 3'(m - 4);

      // restore the defaults, load the count, then divide
      use_default = 1'b1;
      @(negedge clk);
      use_default = 1'b0;
      count_load = 1'b1;
      @(negedge clk);
      count_load = 1'b0;

      // the operands reach the divider through their own registers
      repeat (3) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      cycles = 1;
      while (!done && cycles < 80) begin
        @(negedge clk);
        cycles = cycles + 1;
      end
      $display("G %0d %0d %0d %0d %0d %0d %0d %0d %0d", band, fine, m, count, done, fail, kp, ki, cycles);
      @(negedge clk);
    end
    $fclose(file);
    $finish;
  end

endmodule
