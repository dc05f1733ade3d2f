// Eight by eight multiply-accumulate into a sixteen-bit register, with its operands registered.
module multiply_accumulate (
  input  logic        clk,
  input  logic [7:0]  a,
  input  logic [7:0]  b,
  output logic [15:0] sum
);

  logic [7:0] a_held, b_held;

  always_ff @(posedge clk) begin
    a_held <= a;
    b_held <= b;
    sum <= sum + a_held * b_held;
  end

endmodule
