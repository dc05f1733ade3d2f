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

*D_NET y 1.0
*CONN
*I u2:Y O *D INVx1_ASAP7_75t_R
*P y O
*CAP
1 u2:Y 1.0
*RES
1 u2:Y y 10
*END
