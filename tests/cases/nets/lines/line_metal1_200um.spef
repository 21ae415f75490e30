*SPEF "IEEE 1481-1998"
*DESIGN "line_metal1_200um"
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

*D_NET line_metal1_200um 13.7568

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 0.4299
2 line_metal1_200um:1 0.8598
3 line_metal1_200um:2 0.8598
4 line_metal1_200um:3 0.8598
5 line_metal1_200um:4 0.8598
6 line_metal1_200um:5 0.8598
7 line_metal1_200um:6 0.8598
8 line_metal1_200um:7 0.8598
9 line_metal1_200um:8 0.8598
10 line_metal1_200um:9 0.8598
11 line_metal1_200um:10 0.8598
12 line_metal1_200um:11 0.8598
13 line_metal1_200um:12 0.8598
14 line_metal1_200um:13 0.8598
15 line_metal1_200um:14 0.8598
16 line_metal1_200um:15 0.8598
17 s1:A 0.4299

*RES
1 drv:Y line_metal1_200um:1 10.546875
2 line_metal1_200um:1 line_metal1_200um:2 10.546875
3 line_metal1_200um:2 line_metal1_200um:3 10.546875
4 line_metal1_200um:3 line_metal1_200um:4 10.546875
5 line_metal1_200um:4 line_metal1_200um:5 10.546875
6 line_metal1_200um:5 line_metal1_200um:6 10.546875
7 line_metal1_200um:6 line_metal1_200um:7 10.546875
8 line_metal1_200um:7 line_metal1_200um:8 10.546875
9 line_metal1_200um:8 line_metal1_200um:9 10.546875
10 line_metal1_200um:9 line_metal1_200um:10 10.546875
11 line_metal1_200um:10 line_metal1_200um:11 10.546875
12 line_metal1_200um:11 line_metal1_200um:12 10.546875
13 line_metal1_200um:12 line_metal1_200um:13 10.546875
14 line_metal1_200um:13 line_metal1_200um:14 10.546875
15 line_metal1_200um:14 line_metal1_200um:15 10.546875
16 line_metal1_200um:15 s1:A 10.546875
*END
