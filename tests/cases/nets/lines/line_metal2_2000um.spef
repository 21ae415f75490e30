*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_2000um"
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

*D_NET line_metal2_2000um 186.04

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 5.81375
2 line_metal2_2000um:1 11.6275
3 line_metal2_2000um:2 11.6275
4 line_metal2_2000um:3 11.6275
5 line_metal2_2000um:4 11.6275
6 line_metal2_2000um:5 11.6275
7 line_metal2_2000um:6 11.6275
8 line_metal2_2000um:7 11.6275
9 line_metal2_2000um:8 11.6275
10 line_metal2_2000um:9 11.6275
11 line_metal2_2000um:10 11.6275
12 line_metal2_2000um:11 11.6275
13 line_metal2_2000um:12 11.6275
14 line_metal2_2000um:13 11.6275
15 line_metal2_2000um:14 11.6275
16 line_metal2_2000um:15 11.6275
17 s1:A 5.81375

*RES
1 drv:Y line_metal2_2000um:1 64.375
2 line_metal2_2000um:1 line_metal2_2000um:2 64.375
3 line_metal2_2000um:2 line_metal2_2000um:3 64.375
4 line_metal2_2000um:3 line_metal2_2000um:4 64.375
5 line_metal2_2000um:4 line_metal2_2000um:5 64.375
6 line_metal2_2000um:5 line_metal2_2000um:6 64.375
7 line_metal2_2000um:6 line_metal2_2000um:7 64.375
8 line_metal2_2000um:7 line_metal2_2000um:8 64.375
9 line_metal2_2000um:8 line_metal2_2000um:9 64.375
10 line_metal2_2000um:9 line_metal2_2000um:10 64.375
11 line_metal2_2000um:10 line_metal2_2000um:11 64.375
12 line_metal2_2000um:11 line_metal2_2000um:12 64.375
13 line_metal2_2000um:12 line_metal2_2000um:13 64.375
14 line_metal2_2000um:13 line_metal2_2000um:14 64.375
15 line_metal2_2000um:14 line_metal2_2000um:15 64.375
16 line_metal2_2000um:15 s1:A 64.375
*END
