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

*D_NET n1 0.61511
*CONN
*I u1:Y O *D INVx1_ASAP7_75t_R
*I u2:A I *D INVx1_ASAP7_75t_R
*CAP
1 u2:A 0.61511
*RES
1 u1:Y u2:A 100
*END
