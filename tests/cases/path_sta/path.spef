*SPEF "IEEE 1481-1998"
*DESIGN "path"
*DATE ""
*VENDOR "chalk-table"
*PROGRAM "chalk-table"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
path_in I
path_out O

*D_NET n1 6
*CONN
*I u1:Y O
*I u2:B1 I
*CAP
1 u1:Y 3
2 u2:B1 3
*RES
1 u1:Y u2:B1 200
*END

*D_NET n2 5
*CONN
*I u2:X O
*I u3:S I
*CAP
1 u2:X 2.5
2 u3:S 2.5
*RES
1 u2:X u3:S 300
*END

*D_NET n3 4
*CONN
*I u3:Y O
*I u4:B I
*CAP
1 u3:Y 2
2 u4:B 2
*RES
1 u3:Y u4:B 250
*END

*D_NET n4 5
*CONN
*I u4:Y O
*I u5:A1 I
*CAP
1 u4:Y 2.5
2 u5:A1 2.5
*RES
1 u4:Y u5:A1 300
*END

*D_NET n5 6
*CONN
*I u5:X O
*I u6:A I
*CAP
1 u5:X 3
2 u6:A 3
*RES
1 u5:X u6:A 400
*END
