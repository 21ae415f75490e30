*SPEF "IEEE 1481-1998"
*DESIGN "line_metal1_1000um"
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

*D_NET line_metal1_1000um 68.784

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 2.1495
2 line_metal1_1000um:1 4.299
3 line_metal1_1000um:2 4.299
4 line_metal1_1000um:3 4.299
5 line_metal1_1000um:4 4.299
6 line_metal1_1000um:5 4.299
7 line_metal1_1000um:6 4.299
8 line_metal1_1000um:7 4.299
9 line_metal1_1000um:8 4.299
10 line_metal1_1000um:9 4.299
11 line_metal1_1000um:10 4.299
12 line_metal1_1000um:11 4.299
13 line_metal1_1000um:12 4.299
14 line_metal1_1000um:13 4.299
15 line_metal1_1000um:14 4.299
16 line_metal1_1000um:15 4.299
17 s1:A 2.1495

*RES
1 drv:Y line_metal1_1000um:1 52.734375
2 line_metal1_1000um:1 line_metal1_1000um:2 52.734375
3 line_metal1_1000um:2 line_metal1_1000um:3 52.734375
4 line_metal1_1000um:3 line_metal1_1000um:4 52.734375
5 line_metal1_1000um:4 line_metal1_1000um:5 52.734375
6 line_metal1_1000um:5 line_metal1_1000um:6 52.734375
7 line_metal1_1000um:6 line_metal1_1000um:7 52.734375
8 line_metal1_1000um:7 line_metal1_1000um:8 52.734375
9 line_metal1_1000um:8 line_metal1_1000um:9 52.734375
10 line_metal1_1000um:9 line_metal1_1000um:10 52.734375
11 line_metal1_1000um:10 line_metal1_1000um:11 52.734375
12 line_metal1_1000um:11 line_metal1_1000um:12 52.734375
13 line_metal1_1000um:12 line_metal1_1000um:13 52.734375
14 line_metal1_1000um:13 line_metal1_1000um:14 52.734375
15 line_metal1_1000um:14 line_metal1_1000um:15 52.734375
16 line_metal1_1000um:15 s1:A 52.734375
*END
