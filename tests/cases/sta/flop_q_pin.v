// two flops in a row, the first wired as if it had a Q pin
module flop_q_pin (clk, d, q);
  input clk;
  input d;
  output q;
  wire n1;
  wire n2;

  DFFHQNx1_ASAP7_75t_R first (.CLK(clk), .D(d), .QN(n1), .Q(n2));
  DFFHQNx1_ASAP7_75t_R second (.CLK(clk), .D(n1), .QN(q));
endmodule
