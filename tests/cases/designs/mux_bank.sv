// Registered select steering one of two registered sixteen-bit buses into a register.
module mux_bank (
  input  logic        clk,
  input  logic        select,
  input  logic [15:0] first,
  input  logic [15:0] second,
  output logic [15:0] chosen
);

  logic        select_held;
  logic [15:0] first_held, second_held;

  always_ff @(posedge clk) begin
    select_held <= select;
    first_held <= first;
    second_held <= second;
    chosen <= select_held ? second_held : first_held;
  end

endmodule
