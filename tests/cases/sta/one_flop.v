// one flop between two ports
module one_flop (clk, d, q);
  input clk;
  input d;
  output q;
  wire n1;

  DFFHQNx1_ASAP7_75t_R only (.CLK(clk), .D(d), .QN(n1));
  INVx1_ASAP7_75t_R u1 (.A(n1), .Y(q));
endmodule
