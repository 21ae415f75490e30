*SPEF "IEEE 1481-1998"
*DESIGN "line_metal1_50um"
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

*D_NET line_metal1_50um 3.4392

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 0.107475
2 line_metal1_50um:1 0.21495
3 line_metal1_50um:2 0.21495
4 line_metal1_50um:3 0.21495
5 line_metal1_50um:4 0.21495
6 line_metal1_50um:5 0.21495
7 line_metal1_50um:6 0.21495
8 line_metal1_50um:7 0.21495
9 line_metal1_50um:8 0.21495
10 line_metal1_50um:9 0.21495
11 line_metal1_50um:10 0.21495
12 line_metal1_50um:11 0.21495
13 line_metal1_50um:12 0.21495
14 line_metal1_50um:13 0.21495
15 line_metal1_50um:14 0.21495
16 line_metal1_50um:15 0.21495
17 s1:A 0.107475

*RES
1 drv:Y line_metal1_50um:1 2.63671875
2 line_metal1_50um:1 line_metal1_50um:2 2.63671875
3 line_metal1_50um:2 line_metal1_50um:3 2.63671875
4 line_metal1_50um:3 line_metal1_50um:4 2.63671875
5 line_metal1_50um:4 line_metal1_50um:5 2.63671875
6 line_metal1_50um:5 line_metal1_50um:6 2.63671875
7 line_metal1_50um:6 line_metal1_50um:7 2.63671875
8 line_metal1_50um:7 line_metal1_50um:8 2.63671875
9 line_metal1_50um:8 line_metal1_50um:9 2.63671875
10 line_metal1_50um:9 line_metal1_50um:10 2.63671875
11 line_metal1_50um:10 line_metal1_50um:11 2.63671875
12 line_metal1_50um:11 line_metal1_50um:12 2.63671875
13 line_metal1_50um:12 line_metal1_50um:13 2.63671875
14 line_metal1_50um:13 line_metal1_50um:14 2.63671875
15 line_metal1_50um:14 line_metal1_50um:15 2.63671875
16 line_metal1_50um:15 s1:A 2.63671875
*END
