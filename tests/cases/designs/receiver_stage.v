// One inverter into the B pins of four NAND2xp5 with their A pins high, and no wire.
module receiver_stage (clk, a, y1, y2, y3, y4);
  input clk, a;
  output y1, y2, y3, y4;
  wire n1;

  INVx1_ASAP7_75t_R driver (.A(a), .Y(n1));
  NAND2xp5_ASAP7_75t_R r1 (.A(1'b1), .B(n1), .Y(y1));
  NAND2xp5_ASAP7_75t_R r2 (.A(1'b1), .B(n1), .Y(y2));
  NAND2xp5_ASAP7_75t_R r3 (.A(1'b1), .B(n1), .Y(y3));
  NAND2xp5_ASAP7_75t_R r4 (.A(1'b1), .B(n1), .Y(y4));
endmodule
