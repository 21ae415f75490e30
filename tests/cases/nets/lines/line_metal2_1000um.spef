*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_1000um"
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

*D_NET line_metal2_1000um 93.02

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 2.906875
2 line_metal2_1000um:1 5.81375
3 line_metal2_1000um:2 5.81375
4 line_metal2_1000um:3 5.81375
5 line_metal2_1000um:4 5.81375
6 line_metal2_1000um:5 5.81375
7 line_metal2_1000um:6 5.81375
8 line_metal2_1000um:7 5.81375
9 line_metal2_1000um:8 5.81375
10 line_metal2_1000um:9 5.81375
11 line_metal2_1000um:10 5.81375
12 line_metal2_1000um:11 5.81375
13 line_metal2_1000um:12 5.81375
14 line_metal2_1000um:13 5.81375
15 line_metal2_1000um:14 5.81375
16 line_metal2_1000um:15 5.81375
17 s1:A 2.906875

*RES
1 drv:Y line_metal2_1000um:1 32.1875
2 line_metal2_1000um:1 line_metal2_1000um:2 32.1875
3 line_metal2_1000um:2 line_metal2_1000um:3 32.1875
4 line_metal2_1000um:3 line_metal2_1000um:4 32.1875
5 line_metal2_1000um:4 line_metal2_1000um:5 32.1875
6 line_metal2_1000um:5 line_metal2_1000um:6 32.1875
7 line_metal2_1000um:6 line_metal2_1000um:7 32.1875
8 line_metal2_1000um:7 line_metal2_1000um:8 32.1875
9 line_metal2_1000um:8 line_metal2_1000um:9 32.1875
10 line_metal2_1000um:9 line_metal2_1000um:10 32.1875
11 line_metal2_1000um:10 line_metal2_1000um:11 32.1875
12 line_metal2_1000um:11 line_metal2_1000um:12 32.1875
13 line_metal2_1000um:12 line_metal2_1000um:13 32.1875
14 line_metal2_1000um:13 line_metal2_1000um:14 32.1875
15 line_metal2_1000um:14 line_metal2_1000um:15 32.1875
16 line_metal2_1000um:15 s1:A 32.1875
*END
