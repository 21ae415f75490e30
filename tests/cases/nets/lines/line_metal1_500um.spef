*SPEF "IEEE 1481-1998"
*DESIGN "line_metal1_500um"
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

*D_NET line_metal1_500um 34.392

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 1.07475
2 line_metal1_500um:1 2.1495
3 line_metal1_500um:2 2.1495
4 line_metal1_500um:3 2.1495
5 line_metal1_500um:4 2.1495
6 line_metal1_500um:5 2.1495
7 line_metal1_500um:6 2.1495
8 line_metal1_500um:7 2.1495
9 line_metal1_500um:8 2.1495
10 line_metal1_500um:9 2.1495
11 line_metal1_500um:10 2.1495
12 line_metal1_500um:11 2.1495
13 line_metal1_500um:12 2.1495
14 line_metal1_500um:13 2.1495
15 line_metal1_500um:14 2.1495
16 line_metal1_500um:15 2.1495
17 s1:A 1.07475

*RES
1 drv:Y line_metal1_500um:1 26.3671875
2 line_metal1_500um:1 line_metal1_500um:2 26.3671875
3 line_metal1_500um:2 line_metal1_500um:3 26.3671875
4 line_metal1_500um:3 line_metal1_500um:4 26.3671875
5 line_metal1_500um:4 line_metal1_500um:5 26.3671875
6 line_metal1_500um:5 line_metal1_500um:6 26.3671875
7 line_metal1_500um:6 line_metal1_500um:7 26.3671875
8 line_metal1_500um:7 line_metal1_500um:8 26.3671875
9 line_metal1_500um:8 line_metal1_500um:9 26.3671875
10 line_metal1_500um:9 line_metal1_500um:10 26.3671875
11 line_metal1_500um:10 line_metal1_500um:11 26.3671875
12 line_metal1_500um:11 line_metal1_500um:12 26.3671875
13 line_metal1_500um:12 line_metal1_500um:13 26.3671875
14 line_metal1_500um:13 line_metal1_500um:14 26.3671875
15 line_metal1_500um:14 line_metal1_500um:15 26.3671875
16 line_metal1_500um:15 s1:A 26.3671875
*END
