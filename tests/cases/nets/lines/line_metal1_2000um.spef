*SPEF "IEEE 1481-1998"
*DESIGN "line_metal1_2000um"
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

*D_NET line_metal1_2000um 137.568

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 4.299
2 line_metal1_2000um:1 8.598
3 line_metal1_2000um:2 8.598
4 line_metal1_2000um:3 8.598
5 line_metal1_2000um:4 8.598
6 line_metal1_2000um:5 8.598
7 line_metal1_2000um:6 8.598
8 line_metal1_2000um:7 8.598
9 line_metal1_2000um:8 8.598
10 line_metal1_2000um:9 8.598
11 line_metal1_2000um:10 8.598
12 line_metal1_2000um:11 8.598
13 line_metal1_2000um:12 8.598
14 line_metal1_2000um:13 8.598
15 line_metal1_2000um:14 8.598
16 line_metal1_2000um:15 8.598
17 s1:A 4.299

*RES
1 drv:Y line_metal1_2000um:1 105.46875
2 line_metal1_2000um:1 line_metal1_2000um:2 105.46875
3 line_metal1_2000um:2 line_metal1_2000um:3 105.46875
4 line_metal1_2000um:3 line_metal1_2000um:4 105.46875
5 line_metal1_2000um:4 line_metal1_2000um:5 105.46875
6 line_metal1_2000um:5 line_metal1_2000um:6 105.46875
7 line_metal1_2000um:6 line_metal1_2000um:7 105.46875
8 line_metal1_2000um:7 line_metal1_2000um:8 105.46875
9 line_metal1_2000um:8 line_metal1_2000um:9 105.46875
10 line_metal1_2000um:9 line_metal1_2000um:10 105.46875
11 line_metal1_2000um:10 line_metal1_2000um:11 105.46875
12 line_metal1_2000um:11 line_metal1_2000um:12 105.46875
13 line_metal1_2000um:12 line_metal1_2000um:13 105.46875
14 line_metal1_2000um:13 line_metal1_2000um:14 105.46875
15 line_metal1_2000um:14 line_metal1_2000um:15 105.46875
16 line_metal1_2000um:15 s1:A 105.46875
*END
