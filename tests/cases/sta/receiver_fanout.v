// one inverter into a flop's D, an inverter and a NAND2 B pin, with no wire
module receiver_fanout (clk, a, b, y, z, q);
  input clk, a, b;
  output y, z, q;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clk), .D(n1), .QN(q));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(y));
  NAND2xp5_ASAP7_75t_R u3 (.A(b), .B(n1), .Y(z));
endmodule
