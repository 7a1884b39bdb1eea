// Quantizer code sum for production test
module qsum #(
  parameter int WINDOW = 4096,
  parameter int WIDTH = 14
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       shift,
  input  logic [1:0] q,
  output logic       sdo,
  output logic       busy,
  output logic       ready
);

  localparam int COUNT_BITS = $clog2(WINDOW);

  logic [1:0] q_held;
  logic [COUNT_BITS-1:0] clocks;
  logic signed [WIDTH-1:0] sum;
  logic signed [WIDTH-1:0] sum_next;
  logic [WIDTH-1:0] shifter;

  // Register Q half a period after the decision, on the falling edge, so that a code whose two
  // bits settle apart (00 to 11 passes 01 or 10) is never taken mid-change
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      q_held <= 2'b00;
    else
      q_held <= q;

  // signed code, encoded as D: 01 is +1, 11 is -1, 00 and 10 are 0
  always_comb begin
    sum_next = sum;
    if (q_held == 2'b01)
      sum_next = sum + 1;
    else if (q_held == 2'b11)
      sum_next = sum - 1;
  end

  // window, count and readout
  // start takes the decision of its own edge as the first of the window; a new start
  // restarts the window and drops the count being read
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      ready <= 1'b0;
      clocks <= '0;
      sum <= '0;
      shifter <= '0;
    end else if (start) begin
      busy <= 1'b1;
      ready <= 1'b0;
      clocks <= '0;
      sum <= '0;
      shifter <= '0;
    end else if (busy) begin
      sum <= sum_next;
      clocks <= clocks + 1'b1;
      if (clocks == COUNT_BITS'(WINDOW - 1)) begin
        busy <= 1'b0;
        ready <= 1'b1;
        shifter <= sum_next;
      end
    end else if (ready && shift)
      shifter <= {shifter[WIDTH-2:0], 1'b0};

  assign sdo = shifter[WIDTH-1];

endmodule
