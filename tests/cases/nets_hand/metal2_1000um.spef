*SPEF "IEEE 1481-1998"
*DESIGN "metal2_1000um"
*DATE ""
*VENDOR "Zirc"
*PROGRAM "zirc nets"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET metal2_1000um 93.02

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *D sg13g2_inv_2

*CAP
1 drv:Y 4.651
2 metal2_1000um:1 9.302
3 metal2_1000um:2 9.302
4 metal2_1000um:3 9.302
5 metal2_1000um:4 9.302
6 metal2_1000um:5 9.302
7 metal2_1000um:6 9.302
8 metal2_1000um:7 9.302
9 metal2_1000um:8 9.302
10 metal2_1000um:9 9.302
11 s1:A 4.651

*RES
1 drv:Y metal2_1000um:1 51.5
2 metal2_1000um:1 metal2_1000um:2 51.5
3 metal2_1000um:2 metal2_1000um:3 51.5
4 metal2_1000um:3 metal2_1000um:4 51.5
5 metal2_1000um:4 metal2_1000um:5 51.5
6 metal2_1000um:5 metal2_1000um:6 51.5
7 metal2_1000um:6 metal2_1000um:7 51.5
8 metal2_1000um:7 metal2_1000um:8 51.5
9 metal2_1000um:8 metal2_1000um:9 51.5
10 metal2_1000um:9 s1:A 51.5
*END
