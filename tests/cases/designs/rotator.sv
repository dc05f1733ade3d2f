// Sixteen-bit left rotator whose word and shift amount come from registers.
module rotator (
  input  logic        clk,
  input  logic [15:0] word,
  input  logic [3:0]  amount,
  output logic [15:0] rotated
);

  logic [15:0] word_held;
  logic [3:0]  amount_held;

  always_ff @(posedge clk) begin
    word_held <= word;
    amount_held <= amount;
    rotated <= (word_held << amount_held) | (word_held >> (5'd16 - amount_held));
  end

endmodule
