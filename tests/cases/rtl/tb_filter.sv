`timescale 1ns/1ps

module tb_filter;

  import rodac_tables_pkg::*;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  update = 1'b0;
  logic                  freeze = 1'b0;
  logic                  load = 1'b0;
  logic [9:0]            load_fine = '0;
  logic [GAIN_WIDTH-1:0] kp = '0;
  logic [GAIN_WIDTH-1:0] ki = '0;
  integer                error_value;
  logic signed [ERROR_WIDTH-1:0] error = '0;
  logic [9:0]            fine;
  logic [9:0]            fine_next;
  logic [9:0]            fine_expected;
  integer                file;
  integer                status;
  string                 path;

  rodac_filter filter (
    .clk             (clk),
    .rst_n           (rst_n),
    .update          (update),
    .freeze          (freeze),
    .load            (load),
    .load_fine       (load_fine),
    .error           (error),
    .kp              (kp),
    .ki              (ki),
    .fine            (fine),
    .fine_next       (fine_next)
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
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d %d %d %d %d\n", update, freeze, load, load_fine, kp, ki, error_value);
      error = ERROR_WIDTH'(error_value);
      if (status != 7)
        $fatal(1, "bad vector line");
      #1;
      fine_expected = fine_next;
      @(posedge clk);
      #1;
      $display("F %0d %0d", fine, fine_expected);
      @(negedge clk);
    end
    $fclose(file);
    $finish;
  end

endmodule
