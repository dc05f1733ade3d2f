*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "not recorded"
*VENDOR "gull-trace"
*PROGRAM "hand-written"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP INPUT"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 4.615097
*CONN
*I u1:Y O *D INVx1_ASAP7_75t_R
*I u2:A I *D INVx1_ASAP7_75t_R
*CAP
1 u1:Y 2.0
2 n1:1 1.0
3 u2:A 1.615097
*RES
1 u1:Y n1:1 100
2 n1:1 u2:A 200
*END
