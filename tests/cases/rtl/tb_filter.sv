`timescale 1ns/1ps

module tb_filter;

  import rodac_tables_pkg::*;

  localparam int LINES = 1024;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic [31:0]           sample_booth = '0;
  logic [2:0]            sample_dit = '0;
  logic                  sample_frozen = 1'b0;
  logic [GAIN_WIDTH-1:0] kp = '0;
  logic [GAIN_WIDTH-1:0] ki = '0;
  logic                  update = 1'b0;
  logic                  load = 1'b0;
  logic [9:0]            load_fine = '0;
  logic [9:0]            fine;
  logic [9:0]            fine_next;
  logic [9:0]            fine_expected;
  integer                file;
  integer                status;
  integer                count = 0;
  integer                line_update [0:LINES-1];
  integer                line_frozen [0:LINES-1];
  integer                line_load [0:LINES-1];
  integer                line_fine [0:LINES-1];
  integer                line_kp [0:LINES-1];
  integer                line_ki [0:LINES-1];
  integer                line_code [0:LINES-1];
  integer                line_sign [0:LINES-1];
  integer                line_dit [0:LINES-1];
  string                 path;

  rodac_filter filter (
    .clk           (clk),
    .rst_n         (rst_n),
    .sample_booth  (sample_booth),
    .sample_dit    (sample_dit),
    .sample_frozen (sample_frozen),
    .kp            (kp),
    .ki            (ki),
    .update        (update),
    .load          (load),
    .load_fine     (load_fine),
    .fine          (fine),
    .fine_next     (fine_next)
  );

  always #5 clk = ~clk;

  // the table's booth digits, negated for a clear sign, as the error stage gives them
  function automatic logic [31:0] signed_booth(input integer code, input integer sign);
    logic [31:0] word;
    word = booth(5'(code));
    for (int j = 0; j < 4; j++)
      signed_booth[8 * j +: 8] = sign != 0 ? word[8 * j +: 8] : {word[8 * j +: 4], word[8 * j + 4 +: 4]};
  endfunction

  // a line's sample enters the first stage one cycle before its update or
  // load, with its gains, which change only on load lines
  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      if (count == LINES)
        $fatal(1, "too many vector lines");
      status = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", line_update[count], line_frozen[count],
                       line_load[count], line_fine[count], line_kp[count], line_ki[count],
                       line_code[count], line_sign[count], line_dit[count]);
      if (status != 9)
        $fatal(1, "bad vector line");
      count = count + 1;
    end
    $fclose(file);

    @(negedge clk);
    rst_n = 1'b1;
    for (int i = 0; i <= count; i++) begin
      if (i < count) begin
        sample_booth = signed_booth(line_code[i], line_sign[i]);
        sample_dit = 3'(line_dit[i]);
        sample_frozen = line_frozen[i][0];
        kp = GAIN_WIDTH'(line_kp[i]);
        ki = GAIN_WIDTH'(line_ki[i]);
      end
      if (i > 0) begin
        update = line_update[i - 1][0];
        load = line_load[i - 1][0];
        load_fine = 10'(line_fine[i - 1]);
      end
      #1;
      fine_expected = fine_next;
      @(posedge clk);
      #1;
      if (i > 0)
        $display("F %0d %0d", fine, fine_expected);
      @(negedge clk);
    end
    $finish;
  end

endmodule
