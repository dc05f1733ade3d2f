// escaped names, a bus, an alias and a tied input, as Yosys writes them
module escaped_names (clk, a, y, z);
  input clk;
  input a;
  output [1:0] y;
  output z;
  wire \sub.q ;
  wire \n[5] ;
  wire [1:0] b;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(\sub.q ));
  NAND2xp5_ASAP7_75t_R \u2[0] (.A(\sub.q ), .B(1'b1), .Y(b[0]));
  INVx1_ASAP7_75t_R u3 (.A(b[0]), .Y(\n[5] ));
  DFFHQNx1_ASAP7_75t_R \q_reg[3] (.CLK(clk), .D(\n[5] ), .QN(y[1]));
  INVx1_ASAP7_75t_R u4 (.A(y[1]), .Y(y[0]));
  assign z = y[1];
endmodule
