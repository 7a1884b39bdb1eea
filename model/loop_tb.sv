// Loop model testbench
`timescale 1ps / 1fs

module loop_tb;
  logic clk = 0;
  logic [1:0] d = 2'b00;
  logic [1:0] q;
  real out_v, y1_v, y2_v;
  real period;
  string codes_path, record_path;
  integer codes_file, record_file, clocks, code, status;

  demure_loop loop (.clk(clk), .d(d), .q(q), .out_v(out_v), .y1_v(y1_v), .y2_v(y2_v));

  initial begin
    if (!$value$plusargs("period_s=%f", period) || !$value$plusargs("codes=%s", codes_path)
        || !$value$plusargs("record=%s", record_path))
      $fatal(1, "loop_tb: +period_s, +codes and +record are needed");
    codes_file = $fopen(codes_path, "r");
    if (codes_file == 0)
      $fatal(1, "loop_tb: cannot read %s", codes_path);
    record_file = $fopen(record_path, "w");
    if (record_file == 0)
      $fatal(1, "loop_tb: cannot write %s", record_path);
    $fdisplay(record_file, "# clock code q y1_v y2_v out_v");

    // one code a clock, applied 3 ns after the rising edge as the SoC does
    clocks = 0;
    while (!$feof(codes_file)) begin
      status = $fscanf(codes_file, "%d\n", code);
      if (status != 1)
        $fatal(1, "loop_tb: line %0d of %s is not a code", clocks + 1, codes_path);
      if (code < -1 || code > 1)
        $fatal(1, "loop_tb: code %0d on line %0d is outside -1 to 1", code, clocks + 1);
      #(period * 1e12 / 2) clk = 1;
      #1 $fdisplay(record_file, "%0d %0d %0d %.9e %.9e %.9e", clocks,
                   code, (q == 2'b01) ? 1 : ((q == 2'b11) ? -1 : 0), y1_v, y2_v, out_v);
      #(3000 - 1) d = (code == 1) ? 2'b01 : ((code == -1) ? 2'b11 : 2'b00);
      #(period * 1e12 / 2 - 3000) clk = 0;
      clocks = clocks + 1;
    end
    $fclose(record_file);
    $display("loop_tb: %0d clocks", clocks);
    $finish;
  end
endmodule
