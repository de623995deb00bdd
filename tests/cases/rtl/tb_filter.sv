`timescale 1ns/1ps

module tb_filter;

  import rodac_tables_pkg::*;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  update = 1'b0;
  logic                  freeze_next = 1'b0;
  logic                  load = 1'b0;
  logic [9:0]            load_fine = '0;
  logic [GAIN_WIDTH-1:0] kp = '0;
  logic [GAIN_WIDTH-1:0] ki = '0;
  logic signed [ERROR_WIDTH-1:0] error = '0;
  logic [9:0]            fine;
  logic [9:0]            fine_next;
  logic [9:0]            fine_expected;
  integer                file;
  integer                status;
  integer                count = 0;
  integer                line_update [0:1023];
  integer                line_freeze [0:1024];
  integer                line_load [0:1023];
  integer                line_fine [0:1023];
  integer                line_kp [0:1023];
  integer                line_ki [0:1023];
  integer                line_error [0:1023];
  string                 path;

  rodac_filter filter (
    .clk             (clk),
    .rst_n           (rst_n),
    .update          (update),
    .freeze_next     (freeze_next),
    .load            (load),
    .load_fine       (load_fine),
    .error           (error),
    .kp              (kp),
    .ki              (ki),
    .fine            (fine),
    .fine_next       (fine_next)
  );

  always #5 clk = ~clk;

  // the freeze of a line is presented one cycle ahead, as the sequencer does
  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d %d %d %d %d\n", line_update[count], line_freeze[count],
                       line_load[count], line_fine[count], line_kp[count], line_ki[count],
                       line_error[count]);
      if (status != 7)
        $fatal(1, "bad vector line");
      count = count + 1;
    end
    $fclose(file);
    line_freeze[count] = 0;

    @(negedge clk);
    rst_n = 1'b1;
    freeze_next = line_freeze[0][0];
    @(negedge clk);
    for (int i = 0; i < count; i++) begin
      update = line_update[i][0];
      load = line_load[i][0];
      load_fine = 10'(line_fine[i]);
      kp = GAIN_WIDTH'(line_kp[i]);
      ki = GAIN_WIDTH'(line_ki[i]);
      error = ERROR_WIDTH'(line_error[i]);
      freeze_next = line_freeze[i + 1][0];
      #1;
      fine_expected = fine_next;
      @(posedge clk);
      #1;
      $display("F %0d %0d", fine, fine_expected);
      @(negedge clk);
    end
    $finish;
  end

endmodule
