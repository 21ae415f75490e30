*SPEF "IEEE 1481-1998"
*DESIGN "ladder_taper_metal2_1000um"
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

*D_NET ladder_taper_metal2_1000um 100.26

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:C I *L 3.64301 *D sg13g2_nand3_1

*CAP
1 drv:Y 2.15
2 ladder_taper_metal2_1000um:1 4.3
3 ladder_taper_metal2_1000um:2 4.3
4 ladder_taper_metal2_1000um:3 4.3
5 ladder_taper_metal2_1000um:4 4.3
6 ladder_taper_metal2_1000um:5 4.2276
7 ladder_taper_metal2_1000um:6 4.1552
8 ladder_taper_metal2_1000um:7 4.1552
9 ladder_taper_metal2_1000um:8 4.1552
10 ladder_taper_metal2_1000um:9 4.1552
11 ladder_taper_metal2_1000um:10 4.0828
12 ladder_taper_metal2_1000um:11 4.0104
13 ladder_taper_metal2_1000um:12 4.0104
14 ladder_taper_metal2_1000um:13 4.0104
15 ladder_taper_metal2_1000um:14 4.0104
16 ladder_taper_metal2_1000um:15 3.938
17 ladder_taper_metal2_1000um:16 3.8656
18 ladder_taper_metal2_1000um:17 3.8656
19 ladder_taper_metal2_1000um:18 3.8656
20 ladder_taper_metal2_1000um:19 3.8656
21 ladder_taper_metal2_1000um:20 3.7932
22 ladder_taper_metal2_1000um:21 3.7208
23 ladder_taper_metal2_1000um:22 3.7208
24 ladder_taper_metal2_1000um:23 3.7208
25 ladder_taper_metal2_1000um:24 3.7208
26 s1:C 1.8604

*RES
1 drv:Y ladder_taper_metal2_1000um:1 4.12
2 ladder_taper_metal2_1000um:1 ladder_taper_metal2_1000um:2 4.12
3 ladder_taper_metal2_1000um:2 ladder_taper_metal2_1000um:3 4.12
4 ladder_taper_metal2_1000um:3 ladder_taper_metal2_1000um:4 4.12
5 ladder_taper_metal2_1000um:4 ladder_taper_metal2_1000um:5 4.12
6 ladder_taper_metal2_1000um:5 ladder_taper_metal2_1000um:6 5.15
7 ladder_taper_metal2_1000um:6 ladder_taper_metal2_1000um:7 5.15
8 ladder_taper_metal2_1000um:7 ladder_taper_metal2_1000um:8 5.15
9 ladder_taper_metal2_1000um:8 ladder_taper_metal2_1000um:9 5.15
10 ladder_taper_metal2_1000um:9 ladder_taper_metal2_1000um:10 5.15
11 ladder_taper_metal2_1000um:10 ladder_taper_metal2_1000um:11 6.86666666667
12 ladder_taper_metal2_1000um:11 ladder_taper_metal2_1000um:12 6.86666666667
13 ladder_taper_metal2_1000um:12 ladder_taper_metal2_1000um:13 6.86666666667
14 ladder_taper_metal2_1000um:13 ladder_taper_metal2_1000um:14 6.86666666667
15 ladder_taper_metal2_1000um:14 ladder_taper_metal2_1000um:15 6.86666666667
16 ladder_taper_metal2_1000um:15 ladder_taper_metal2_1000um:16 10.3
17 ladder_taper_metal2_1000um:16 ladder_taper_metal2_1000um:17 10.3
18 ladder_taper_metal2_1000um:17 ladder_taper_metal2_1000um:18 10.3
19 ladder_taper_metal2_1000um:18 ladder_taper_metal2_1000um:19 10.3
20 ladder_taper_metal2_1000um:19 ladder_taper_metal2_1000um:20 10.3
21 ladder_taper_metal2_1000um:20 ladder_taper_metal2_1000um:21 20.6
22 ladder_taper_metal2_1000um:21 ladder_taper_metal2_1000um:22 20.6
23 ladder_taper_metal2_1000um:22 ladder_taper_metal2_1000um:23 20.6
24 ladder_taper_metal2_1000um:23 ladder_taper_metal2_1000um:24 20.6
25 ladder_taper_metal2_1000um:24 s1:C 20.6
*END
