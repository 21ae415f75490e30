*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_50um"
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

*D_NET line_metal2_50um 4.651

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 0.14534375
2 line_metal2_50um:1 0.2906875
3 line_metal2_50um:2 0.2906875
4 line_metal2_50um:3 0.2906875
5 line_metal2_50um:4 0.2906875
6 line_metal2_50um:5 0.2906875
7 line_metal2_50um:6 0.2906875
8 line_metal2_50um:7 0.2906875
9 line_metal2_50um:8 0.2906875
10 line_metal2_50um:9 0.2906875
11 line_metal2_50um:10 0.2906875
12 line_metal2_50um:11 0.2906875
13 line_metal2_50um:12 0.2906875
14 line_metal2_50um:13 0.2906875
15 line_metal2_50um:14 0.2906875
16 line_metal2_50um:15 0.2906875
17 s1:A 0.14534375

*RES
1 drv:Y line_metal2_50um:1 1.609375
2 line_metal2_50um:1 line_metal2_50um:2 1.609375
3 line_metal2_50um:2 line_metal2_50um:3 1.609375
4 line_metal2_50um:3 line_metal2_50um:4 1.609375
5 line_metal2_50um:4 line_metal2_50um:5 1.609375
6 line_metal2_50um:5 line_metal2_50um:6 1.609375
7 line_metal2_50um:6 line_metal2_50um:7 1.609375
8 line_metal2_50um:7 line_metal2_50um:8 1.609375
9 line_metal2_50um:8 line_metal2_50um:9 1.609375
10 line_metal2_50um:9 line_metal2_50um:10 1.609375
11 line_metal2_50um:10 line_metal2_50um:11 1.609375
12 line_metal2_50um:11 line_metal2_50um:12 1.609375
13 line_metal2_50um:12 line_metal2_50um:13 1.609375
14 line_metal2_50um:13 line_metal2_50um:14 1.609375
15 line_metal2_50um:14 line_metal2_50um:15 1.609375
16 line_metal2_50um:15 s1:A 1.609375
*END
