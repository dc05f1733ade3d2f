// Eight-bit counter with a scan chain and a latched count enable.
module scan_counter (
  input  logic       clk,
  input  logic       enable,
  input  logic       scan_enable,
  input  logic       scan_in,
  output logic [7:0] count,
  output logic       scan_out
);

  logic enable_held;  // transparent while clk is high

  always_latch
    if (clk) enable_held = enable;

  always_ff @(posedge clk)
    if (scan_enable) count <= {count[6:0], scan_in};
    else if (enable_held) count <= count + 8'd1;

  assign scan_out = count[7];

endmodule
