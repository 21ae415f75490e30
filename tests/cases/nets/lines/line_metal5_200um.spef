*SPEF "IEEE 1481-1998"
*DESIGN "line_metal5_200um"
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

*D_NET line_metal5_200um 17.7652

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 0.5551625
2 line_metal5_200um:1 1.110325
3 line_metal5_200um:2 1.110325
4 line_metal5_200um:3 1.110325
5 line_metal5_200um:4 1.110325
6 line_metal5_200um:5 1.110325
7 line_metal5_200um:6 1.110325
8 line_metal5_200um:7 1.110325
9 line_metal5_200um:8 1.110325
10 line_metal5_200um:9 1.110325
11 line_metal5_200um:10 1.110325
12 line_metal5_200um:11 1.110325
13 line_metal5_200um:12 1.110325
14 line_metal5_200um:13 1.110325
15 line_metal5_200um:14 1.110325
16 line_metal5_200um:15 1.110325
17 s1:A 0.5551625

*RES
1 drv:Y line_metal5_200um:1 6.4375
2 line_metal5_200um:1 line_metal5_200um:2 6.4375
3 line_metal5_200um:2 line_metal5_200um:3 6.4375
4 line_metal5_200um:3 line_metal5_200um:4 6.4375
5 line_metal5_200um:4 line_metal5_200um:5 6.4375
6 line_metal5_200um:5 line_metal5_200um:6 6.4375
7 line_metal5_200um:6 line_metal5_200um:7 6.4375
8 line_metal5_200um:7 line_metal5_200um:8 6.4375
9 line_metal5_200um:8 line_metal5_200um:9 6.4375
10 line_metal5_200um:9 line_metal5_200um:10 6.4375
11 line_metal5_200um:10 line_metal5_200um:11 6.4375
12 line_metal5_200um:11 line_metal5_200um:12 6.4375
13 line_metal5_200um:12 line_metal5_200um:13 6.4375
14 line_metal5_200um:13 line_metal5_200um:14 6.4375
15 line_metal5_200um:14 line_metal5_200um:15 6.4375
16 line_metal5_200um:15 s1:A 6.4375
*END
