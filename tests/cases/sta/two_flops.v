// two flops in a row
module two_flops (clk, d, q);
  input clk;
  input d;
  output q;
  wire n1;

  DFFHQNx1_ASAP7_75t_R first (.CLK(clk), .D(d), .QN(n1));
  DFFHQNx1_ASAP7_75t_R second (.CLK(clk), .D(n1), .QN(q));
endmodule
