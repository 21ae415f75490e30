*SPEF "IEEE 1481-1998"
*DESIGN "line_metal2_500um"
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

*D_NET line_metal2_500um 46.51

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 1.4534375
2 line_metal2_500um:1 2.906875
3 line_metal2_500um:2 2.906875
4 line_metal2_500um:3 2.906875
5 line_metal2_500um:4 2.906875
6 line_metal2_500um:5 2.906875
7 line_metal2_500um:6 2.906875
8 line_metal2_500um:7 2.906875
9 line_metal2_500um:8 2.906875
10 line_metal2_500um:9 2.906875
11 line_metal2_500um:10 2.906875
12 line_metal2_500um:11 2.906875
13 line_metal2_500um:12 2.906875
14 line_metal2_500um:13 2.906875
15 line_metal2_500um:14 2.906875
16 line_metal2_500um:15 2.906875
17 s1:A 1.4534375

*RES
1 drv:Y line_metal2_500um:1 16.09375
2 line_metal2_500um:1 line_metal2_500um:2 16.09375
3 line_metal2_500um:2 line_metal2_500um:3 16.09375
4 line_metal2_500um:3 line_metal2_500um:4 16.09375
5 line_metal2_500um:4 line_metal2_500um:5 16.09375
6 line_metal2_500um:5 line_metal2_500um:6 16.09375
7 line_metal2_500um:6 line_metal2_500um:7 16.09375
8 line_metal2_500um:7 line_metal2_500um:8 16.09375
9 line_metal2_500um:8 line_metal2_500um:9 16.09375
10 line_metal2_500um:9 line_metal2_500um:10 16.09375
11 line_metal2_500um:10 line_metal2_500um:11 16.09375
12 line_metal2_500um:11 line_metal2_500um:12 16.09375
13 line_metal2_500um:12 line_metal2_500um:13 16.09375
14 line_metal2_500um:13 line_metal2_500um:14 16.09375
15 line_metal2_500um:14 line_metal2_500um:15 16.09375
16 line_metal2_500um:15 s1:A 16.09375
*END
