// one inverter into the scan input of a scan flop, whose fall_capacitance is the larger
module scan_input (clk, a, d, se, q);
  input clk, a, d, se;
  output q;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  SDFHx1_ASAP7_75t_R r1 (.CLK(clk), .D(d), .SE(se), .SI(n1), .QN(q));
endmodule
