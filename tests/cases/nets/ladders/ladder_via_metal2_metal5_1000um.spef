*SPEF "IEEE 1481-1998"
*DESIGN "ladder_via_metal2_metal5_1000um"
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

*D_NET ladder_via_metal2_metal5_1000um 90.923

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 9.68982 *D sg13g2_buf_8

*CAP
1 drv:Y 2.3255
2 ladder_via_metal2_metal5_1000um:1 4.651
3 ladder_via_metal2_metal5_1000um:2 2.3255
4 ladder_via_metal2_metal5_1000um:3 2.22065
5 ladder_via_metal2_metal5_1000um:4 4.4413
6 ladder_via_metal2_metal5_1000um:5 2.22065
7 ladder_via_metal2_metal5_1000um:6 2.3255
8 ladder_via_metal2_metal5_1000um:7 4.651
9 ladder_via_metal2_metal5_1000um:8 2.3255
10 ladder_via_metal2_metal5_1000um:9 2.22065
11 ladder_via_metal2_metal5_1000um:10 4.4413
12 ladder_via_metal2_metal5_1000um:11 2.22065
13 ladder_via_metal2_metal5_1000um:12 2.3255
14 ladder_via_metal2_metal5_1000um:13 4.651
15 ladder_via_metal2_metal5_1000um:14 2.3255
16 ladder_via_metal2_metal5_1000um:15 2.22065
17 ladder_via_metal2_metal5_1000um:16 4.4413
18 ladder_via_metal2_metal5_1000um:17 2.22065
19 ladder_via_metal2_metal5_1000um:18 2.3255
20 ladder_via_metal2_metal5_1000um:19 4.651
21 ladder_via_metal2_metal5_1000um:20 2.3255
22 ladder_via_metal2_metal5_1000um:21 2.22065
23 ladder_via_metal2_metal5_1000um:22 4.4413
24 ladder_via_metal2_metal5_1000um:23 2.22065
25 ladder_via_metal2_metal5_1000um:24 2.3255
26 ladder_via_metal2_metal5_1000um:25 4.651
27 ladder_via_metal2_metal5_1000um:26 2.3255
28 ladder_via_metal2_metal5_1000um:27 2.22065
29 ladder_via_metal2_metal5_1000um:28 4.4413
30 s1:A 2.22065

*RES
1 drv:Y ladder_via_metal2_metal5_1000um:1 25.75
2 ladder_via_metal2_metal5_1000um:1 ladder_via_metal2_metal5_1000um:2 25.75
3 ladder_via_metal2_metal5_1000um:2 ladder_via_metal2_metal5_1000um:3 60
4 ladder_via_metal2_metal5_1000um:3 ladder_via_metal2_metal5_1000um:4 25.75
5 ladder_via_metal2_metal5_1000um:4 ladder_via_metal2_metal5_1000um:5 25.75
6 ladder_via_metal2_metal5_1000um:5 ladder_via_metal2_metal5_1000um:6 60
7 ladder_via_metal2_metal5_1000um:6 ladder_via_metal2_metal5_1000um:7 25.75
8 ladder_via_metal2_metal5_1000um:7 ladder_via_metal2_metal5_1000um:8 25.75
9 ladder_via_metal2_metal5_1000um:8 ladder_via_metal2_metal5_1000um:9 60
10 ladder_via_metal2_metal5_1000um:9 ladder_via_metal2_metal5_1000um:10 25.75
11 ladder_via_metal2_metal5_1000um:10 ladder_via_metal2_metal5_1000um:11 25.75
12 ladder_via_metal2_metal5_1000um:11 ladder_via_metal2_metal5_1000um:12 60
13 ladder_via_metal2_metal5_1000um:12 ladder_via_metal2_metal5_1000um:13 25.75
14 ladder_via_metal2_metal5_1000um:13 ladder_via_metal2_metal5_1000um:14 25.75
15 ladder_via_metal2_metal5_1000um:14 ladder_via_metal2_metal5_1000um:15 60
16 ladder_via_metal2_metal5_1000um:15 ladder_via_metal2_metal5_1000um:16 25.75
17 ladder_via_metal2_metal5_1000um:16 ladder_via_metal2_metal5_1000um:17 25.75
18 ladder_via_metal2_metal5_1000um:17 ladder_via_metal2_metal5_1000um:18 60
19 ladder_via_metal2_metal5_1000um:18 ladder_via_metal2_metal5_1000um:19 25.75
20 ladder_via_metal2_metal5_1000um:19 ladder_via_metal2_metal5_1000um:20 25.75
21 ladder_via_metal2_metal5_1000um:20 ladder_via_metal2_metal5_1000um:21 60
22 ladder_via_metal2_metal5_1000um:21 ladder_via_metal2_metal5_1000um:22 25.75
23 ladder_via_metal2_metal5_1000um:22 ladder_via_metal2_metal5_1000um:23 25.75
24 ladder_via_metal2_metal5_1000um:23 ladder_via_metal2_metal5_1000um:24 60
25 ladder_via_metal2_metal5_1000um:24 ladder_via_metal2_metal5_1000um:25 25.75
26 ladder_via_metal2_metal5_1000um:25 ladder_via_metal2_metal5_1000um:26 25.75
27 ladder_via_metal2_metal5_1000um:26 ladder_via_metal2_metal5_1000um:27 60
28 ladder_via_metal2_metal5_1000um:27 ladder_via_metal2_metal5_1000um:28 25.75
29 ladder_via_metal2_metal5_1000um:28 s1:A 25.75
*END
