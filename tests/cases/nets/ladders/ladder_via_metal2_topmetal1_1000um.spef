*SPEF "IEEE 1481-1998"
*DESIGN "ladder_via_metal2_topmetal1_1000um"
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

*D_NET ladder_via_metal2_topmetal1_1000um 101.9348

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:B1 I *L 3.74902 *D sg13g2_a21oi_1

*CAP
1 drv:Y 4.651
2 ladder_via_metal2_topmetal1_1000um:1 4.651
3 ladder_via_metal2_topmetal1_1000um:2 5.54248
4 ladder_via_metal2_topmetal1_1000um:3 5.54248
5 ladder_via_metal2_topmetal1_1000um:4 4.651
6 ladder_via_metal2_topmetal1_1000um:5 4.651
7 ladder_via_metal2_topmetal1_1000um:6 5.54248
8 ladder_via_metal2_topmetal1_1000um:7 5.54248
9 ladder_via_metal2_topmetal1_1000um:8 4.651
10 ladder_via_metal2_topmetal1_1000um:9 4.651
11 ladder_via_metal2_topmetal1_1000um:10 5.54248
12 ladder_via_metal2_topmetal1_1000um:11 5.54248
13 ladder_via_metal2_topmetal1_1000um:12 4.651
14 ladder_via_metal2_topmetal1_1000um:13 4.651
15 ladder_via_metal2_topmetal1_1000um:14 5.54248
16 ladder_via_metal2_topmetal1_1000um:15 5.54248
17 ladder_via_metal2_topmetal1_1000um:16 4.651
18 ladder_via_metal2_topmetal1_1000um:17 4.651
19 ladder_via_metal2_topmetal1_1000um:18 5.54248
20 s1:B1 5.54248

*RES
1 drv:Y ladder_via_metal2_topmetal1_1000um:1 51.5
2 ladder_via_metal2_topmetal1_1000um:1 ladder_via_metal2_topmetal1_1000um:2 64
3 ladder_via_metal2_topmetal1_1000um:2 ladder_via_metal2_topmetal1_1000um:3 1.28048780488
4 ladder_via_metal2_topmetal1_1000um:3 ladder_via_metal2_topmetal1_1000um:4 64
5 ladder_via_metal2_topmetal1_1000um:4 ladder_via_metal2_topmetal1_1000um:5 51.5
6 ladder_via_metal2_topmetal1_1000um:5 ladder_via_metal2_topmetal1_1000um:6 64
7 ladder_via_metal2_topmetal1_1000um:6 ladder_via_metal2_topmetal1_1000um:7 1.28048780488
8 ladder_via_metal2_topmetal1_1000um:7 ladder_via_metal2_topmetal1_1000um:8 64
9 ladder_via_metal2_topmetal1_1000um:8 ladder_via_metal2_topmetal1_1000um:9 51.5
10 ladder_via_metal2_topmetal1_1000um:9 ladder_via_metal2_topmetal1_1000um:10 64
11 ladder_via_metal2_topmetal1_1000um:10 ladder_via_metal2_topmetal1_1000um:11 1.28048780488
12 ladder_via_metal2_topmetal1_1000um:11 ladder_via_metal2_topmetal1_1000um:12 64
13 ladder_via_metal2_topmetal1_1000um:12 ladder_via_metal2_topmetal1_1000um:13 51.5
14 ladder_via_metal2_topmetal1_1000um:13 ladder_via_metal2_topmetal1_1000um:14 64
15 ladder_via_metal2_topmetal1_1000um:14 ladder_via_metal2_topmetal1_1000um:15 1.28048780488
16 ladder_via_metal2_topmetal1_1000um:15 ladder_via_metal2_topmetal1_1000um:16 64
17 ladder_via_metal2_topmetal1_1000um:16 ladder_via_metal2_topmetal1_1000um:17 51.5
18 ladder_via_metal2_topmetal1_1000um:17 ladder_via_metal2_topmetal1_1000um:18 64
19 ladder_via_metal2_topmetal1_1000um:18 s1:B1 1.28048780488
*END
