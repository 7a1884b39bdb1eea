// qsum reset test
`timescale 1ns / 10ps

module qsum_reset_tb;
  localparam real HALF_NS = 78.125;

  logic clk = 0;
  logic rst_n;
  logic start = 0;
  logic shift = 0;
  logic [1:0] q = 2'b00;
  wire sdo, busy, ready;

  qsum dut (.clk(clk), .rst_n(rst_n), .start(start), .shift(shift), .q(q), .sdo(sdo), .busy(busy), .ready(ready));

  // outputs ever unknown after reset took hold, each counted once
  logic [2:0] unknown = '0;
  int samples = 0;

  task automatic sample(input string when_text);
    logic [2:0] now;
    now = {$isunknown(sdo), $isunknown(busy), $isunknown(ready)};
    samples = samples + 1;
    if (now != 0)
      $display("qsum_reset_tb: unknown output at %0.1f ns (%s): sdo %b busy %b ready %b", $realtime, when_text, sdo,
               busy, ready);
    unknown = unknown | now;
  endtask

  task automatic clock_cycles(input int count, input string when_text);
    repeat (count) begin
      #(HALF_NS) clk = 1;
      #10 sample(when_text);
      #(HALF_NS - 10) clk = 0;
      #10 sample(when_text);
    end
  endtask

  initial begin
    // Reset is asynchronous: it must act with the clock stopped and every register unknown.
    #1 rst_n = 0;
    #4 sample("reset, no clock");

    // reset held against active inputs and a running clock
    start = 1;
    shift = 1;
    q = 2'b11;
    clock_cycles(4, "reset held, inputs active");
    start = 0;
    shift = 0;
    q = 2'b00;
    clock_cycles(2, "reset held, inputs idle");

    // released after a rising edge, then idle, then a window started
    #(HALF_NS) clk = 1;
    #10 rst_n = 1;
    #(HALF_NS - 10) clk = 0;
    clock_cycles(8, "released, idle");
    start = 1;
    clock_cycles(1, "start");
    start = 0;
    q = 2'b01;
    clock_cycles(16, "window running");

    $display("qsum_reset_tb: %0d samples, sdo %0s, busy %0s, ready %0s", samples,
             unknown[2] ? "unknown" : "known", unknown[1] ? "unknown" : "known", unknown[0] ? "unknown" : "known");
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
