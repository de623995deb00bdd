`timescale 1ns/1ps

module tb_encoder;

  import rodac_tables_pkg::*;

  logic [30:0]          therm;
  logic                 sign;
  logic [4:0]           code;
  logic [LUT_WIDTH-1:0] magnitude;
  integer               file;
  integer               status;
  string                path;

  rodac_encoder encoder (
    .therm (therm),
    .code  (code)
  );

  rodac_lut table_lookup (
    .code      (code),
    .magnitude (magnitude)
  );

  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%h %d\n", therm, sign);
      if (status != 2)
        $fatal(1, "bad vector line");
      #1;
      $display("E %h %0d %0d %0d", therm, sign, code, magnitude);
    end
    $fclose(file);
    $finish;
  end

endmodule
