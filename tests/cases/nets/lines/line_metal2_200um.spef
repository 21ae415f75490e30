*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_200um"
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

*D_NET line_metal2_200um 18.604

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 0.581375
2 line_metal2_200um:1 1.16275
3 line_metal2_200um:2 1.16275
4 line_metal2_200um:3 1.16275
5 line_metal2_200um:4 1.16275
6 line_metal2_200um:5 1.16275
7 line_metal2_200um:6 1.16275
8 line_metal2_200um:7 1.16275
9 line_metal2_200um:8 1.16275
10 line_metal2_200um:9 1.16275
11 line_metal2_200um:10 1.16275
12 line_metal2_200um:11 1.16275
13 line_metal2_200um:12 1.16275
14 line_metal2_200um:13 1.16275
15 line_metal2_200um:14 1.16275
16 line_metal2_200um:15 1.16275
17 s1:A 0.581375

*RES
1 drv:Y line_metal2_200um:1 6.4375
2 line_metal2_200um:1 line_metal2_200um:2 6.4375
3 line_metal2_200um:2 line_metal2_200um:3 6.4375
4 line_metal2_200um:3 line_metal2_200um:4 6.4375
5 line_metal2_200um:4 line_metal2_200um:5 6.4375
6 line_metal2_200um:5 line_metal2_200um:6 6.4375
7 line_metal2_200um:6 line_metal2_200um:7 6.4375
8 line_metal2_200um:7 line_metal2_200um:8 6.4375
9 line_metal2_200um:8 line_metal2_200um:9 6.4375
10 line_metal2_200um:9 line_metal2_200um:10 6.4375
11 line_metal2_200um:10 line_metal2_200um:11 6.4375
12 line_metal2_200um:11 line_metal2_200um:12 6.4375
13 line_metal2_200um:12 line_metal2_200um:13 6.4375
14 line_metal2_200um:13 line_metal2_200um:14 6.4375
15 line_metal2_200um:14 line_metal2_200um:15 6.4375
16 line_metal2_200um:15 s1:A 6.4375
*END
