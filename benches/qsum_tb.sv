// qsum testbench on the loop model
`timescale 1ps / 1fs

module qsum_tb;
  localparam int WINDOW = 4096;
  localparam int WIDTH = 14;
  localparam int CLOCKS_MAX = 80000;

  // Q pin delays: the fastest and the slowest bit of the q_delay bench over the corners
  localparam longint Q_FAST_PS = 680;
  localparam longint Q_SLOW_PS = 2100;

  // One decision resolves late, as a comparator near metastability would: about twenty times
  // the slowest measured delay and still well before the falling edge.
  localparam longint LATE_PS = 40000;

  // the SoC changes D 3 ns after the rising edge; the tester acts 10 ns after it
  localparam longint D_AFTER_PS = 3000;
  localparam longint TESTER_PS = 10000;

  logic clk = 0;
  logic rst_n = 0;
  logic start = 0;
  logic shift = 0;
  logic [1:0] d = 2'b00;
  logic [1:0] q_model;
  logic [1:0] q_pins = 2'b00;
  logic sdo, busy, ready;
  real out_v, y1_v, y2_v;
  real period_s;
  longint half_ps;

  demure_loop loop (.clk(clk), .d(d), .q(q_model), .out_v(out_v), .y1_v(y1_v), .y2_v(y2_v));
  qsum dut (.clk(clk), .rst_n(rst_n), .start(start), .shift(shift), .q(q_pins), .sdo(sdo), .busy(busy),
            .ready(ready));

  // every decision of the loop by its rising edge, as the bench itself sees it
  int decided [CLOCKS_MAX];
  int edges = 0;
  int failures = 0;
  int checks = 0;

  // input stream: DC level or tone, first-order shaped into three-level codes
  real level = 0.0;
  real tone_amplitude = 0.0;
  real tone_cycles = 0.0;
  real shaper_error = 0.0;

  // Q pins: skew between the bits, codes forced in place of the loop's, one late decision
  logic skew_swap = 0;
  logic force_on = 0;
  int force_code = 0;
  logic late_wanted = 0;
  int late_edge = -1;

  function automatic int code_of(input logic [1:0] pins);
    return pins[0] ? (pins[1] ? -1 : 1) : 0;
  endfunction

  function automatic logic [1:0] pins_of(input int code);
    return (code == 1) ? 2'b01 : ((code == -1) ? 2'b11 : 2'b00);
  endfunction

  // clock
  initial begin
    if (!$value$plusargs("period_s=%f", period_s))
      $fatal(1, "qsum_tb: +period_s is needed");
    half_ps = longint'(period_s * 1e12 / 2);
    forever begin
      #(half_ps) clk = 1;
      #(half_ps) clk = 0;
    end
  end

  // record each decision and drive the Q pins with the measured delays
  always @(posedge clk) begin
    int index, code;
    longint delay_1, delay_0;
    logic [1:0] pins;
    index = edges;
    edges = edges + 1;
    if (edges >= CLOCKS_MAX)
      $fatal(1, "qsum_tb: %0d clocks and the sequence has not ended", CLOCKS_MAX);
    #1;
    code = force_on ? force_code : code_of(q_model);
    decided[index] = code;
    pins = pins_of(code);
    delay_1 = skew_swap ? Q_FAST_PS : Q_SLOW_PS;
    delay_0 = skew_swap ? Q_SLOW_PS : Q_FAST_PS;
    if (late_wanted && index > 0 && code != decided[index - 1]) begin
      delay_1 = LATE_PS;
      delay_0 = LATE_PS;
      late_wanted = 0;
      late_edge = index;
    end
    q_pins[1] <= #(delay_1 - 1) pins[1];
    q_pins[0] <= #(delay_0 - 1) pins[0];
  end

  // D stream
  always @(posedge clk) begin
    real wanted, value;
    int code;
    #(D_AFTER_PS);
    wanted = level + tone_amplitude * $sin(2 * 3.141592653589793 * tone_cycles * edges / WINDOW);
    value = wanted + shaper_error;
    code = (value >= 0.5) ? 1 : ((value <= -0.5) ? -1 : 0);
    shaper_error = value - code;
    d = pins_of(code);
  end

  task automatic tick();
    @(posedge clk);
    #(TESTER_PS);
  endtask

  task automatic check(input logic passed, input string what);
    checks = checks + 1;
    if (!passed) begin
      failures = failures + 1;
      $display("qsum_tb: FAIL %s", what);
    end
  endtask

  function automatic int expected(input int first);
    int total;
    total = 0;
    for (int index = first; index < first + WINDOW; index++)
      total = total + decided[index];
    return total;
  endfunction

  // raise start for one edge; returns the edge that takes it
  task automatic start_window(output int first);
    first = edges;
    start = 1;
    tick();
    start = 0;
    check(busy === 1'b1 && ready === 1'b0 && sdo === 1'b0, $sformatf("window from edge %0d did not start", first));
  endtask

  // wait for the count, which must be held exactly WINDOW edges after start
  task automatic wait_ready(input int first);
    int waited;
    logic quiet;
    waited = 0;
    quiet = 1;
    while (ready !== 1'b1 && waited < WINDOW + 8) begin
      quiet = quiet && (sdo === 1'b0);
      tick();
      waited = waited + 1;
    end
    check(quiet, $sformatf("sdo moved during the window from edge %0d", first));
    check(edges - 1 == first + WINDOW && busy === 1'b0,
          $sformatf("window from edge %0d held its count at edge %0d", first, edges - 1));
  endtask

  // MSB first, one bit an edge while shift is high
  task automatic read_bits(input int count, output logic [WIDTH-1:0] bits);
    bits = '0;
    bits[WIDTH-1] = sdo;
    shift = 1;
    for (int bit_index = WIDTH - 2; bit_index >= WIDTH - count; bit_index--) begin
      tick();
      bits[bit_index] = sdo;
    end
  endtask

  task automatic compare(input string name, input int first, input logic [WIDTH-1:0] bits);
    int wanted, read;
    wanted = expected(first);
    read = $signed(bits);
    $display("qsum_tb: window %s from edge %0d: expected %0d, read %0d", name, first, wanted, read);
    check(read == wanted, $sformatf("window %s: count %0d where the codes sum to %0d", name, read, wanted));
  endtask

  task automatic whole_window(input string name);
    int first;
    logic [WIDTH-1:0] bits;
    start_window(first);
    wait_ready(first);
    read_bits(WIDTH, bits);
    shift = 0;
    compare(name, first, bits);
    skew_swap = !skew_swap;
  endtask

  task automatic settle(input int clocks);
    repeat (clocks) tick();
  endtask

  initial begin
    int first, second;
    logic [WIDTH-1:0] bits;

    // reset, then idle
    repeat (3) tick();
    check(busy === 1'b0 && ready === 1'b0 && sdo === 1'b0, "outputs not at rest in reset");
    rst_n = 1;
    settle(64);

    // DC windows, the first with a late decision
    level = 0.5;
    settle(64);
    late_wanted = 1;
    whole_window("plus_half");
    check(late_edge >= 0, "no late decision was placed");
    level = -0.5;
    settle(64);
    whole_window("minus_half");
    level = 0.0;
    settle(64);
    whole_window("zero");

    // full scale both ways
    level = 1.0;
    settle(64);
    whole_window("full_plus");
    level = -1.0;
    settle(64);
    whole_window("full_minus");

    // -6 dBFS tone, three periods a window
    level = 0.0;
    tone_amplitude = 0.5;
    tone_cycles = 3;
    settle(64);
    whole_window("tone");
    tone_amplitude = 0.0;

    // every code forced to one end, the count's range
    force_code = 1;
    force_on = 1;
    whole_window("stuck_plus");
    force_code = -1;
    whole_window("stuck_minus");
    force_on = 0;

    // a shift interrupted by a new start: the new window's count alone is read
    level = 0.5;
    settle(64);
    start_window(first);
    wait_ready(first);
    read_bits(5, bits);
    check(bits[WIDTH-1:WIDTH-5] == WIDTH'(expected(first)) >> (WIDTH - 5),
          $sformatf("first five bits %b of the window from edge %0d", bits[WIDTH-1:WIDTH-5], first));
    level = -0.5;
    start_window(second);
    repeat (8) begin
      tick();
      check(ready === 1'b0 && sdo === 1'b0, "shift acted or the old count showed after a new start");
    end
    shift = 0;
    wait_ready(second);
    read_bits(WIDTH, bits);
    shift = 0;
    compare("after_interrupted_shift", second, bits);

    // a start within a window restarts it
    level = 0.25;
    start_window(first);
    settle(1000);
    start_window(second);
    wait_ready(second);
    read_bits(WIDTH, bits);
    shift = 0;
    compare("restarted", second, bits);

    $display("qsum_tb: late decision at edge %0d, %0d edges in all", late_edge, edges);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
