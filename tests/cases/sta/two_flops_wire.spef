*SPEF "IEEE 1481-1998"
*DESIGN "two_flops"
*DATE "not recorded"
*VENDOR "gull-trace"
*PROGRAM "hand-written"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 3.75
*CONN
*I first:QN O *D DFFHQNx1_ASAP7_75t_R
*I second:D I *D DFFHQNx1_ASAP7_75t_R
*CAP
1 first:QN 2.0
2 n1:1 1.0
3 second:D 0.5
4 n1:1 second:QN 0.25
*RES
1 first:QN n1:1 100
2 n1:1 second:D 150
*END

*D_NET q 0.35
*CONN
*I second:QN O *D DFFHQNx1_ASAP7_75t_R
*P q O
*CAP
1 second:QN 0.1
2 second:QN n1:1 0.25
*RES
1 second:QN q 10
*END
