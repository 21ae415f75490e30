*SPEF "IEEE 1481-1998"
*DESIGN "ladder_via_metal1_metal5_2000um"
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

*D_NET ladder_via_metal1_metal5_2000um 157.61

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 9.68982 *D sg13g2_buf_8

*CAP
1 drv:Y 3.4392
2 ladder_via_metal1_metal5_2000um:1 3.4392
3 ladder_via_metal1_metal5_2000um:2 4.4413
4 ladder_via_metal1_metal5_2000um:3 4.4413
5 ladder_via_metal1_metal5_2000um:4 3.4392
6 ladder_via_metal1_metal5_2000um:5 3.4392
7 ladder_via_metal1_metal5_2000um:6 4.4413
8 ladder_via_metal1_metal5_2000um:7 4.4413
9 ladder_via_metal1_metal5_2000um:8 3.4392
10 ladder_via_metal1_metal5_2000um:9 3.4392
11 ladder_via_metal1_metal5_2000um:10 4.4413
12 ladder_via_metal1_metal5_2000um:11 4.4413
13 ladder_via_metal1_metal5_2000um:12 3.4392
14 ladder_via_metal1_metal5_2000um:13 3.4392
15 ladder_via_metal1_metal5_2000um:14 4.4413
16 ladder_via_metal1_metal5_2000um:15 4.4413
17 ladder_via_metal1_metal5_2000um:16 3.4392
18 ladder_via_metal1_metal5_2000um:17 3.4392
19 ladder_via_metal1_metal5_2000um:18 4.4413
20 ladder_via_metal1_metal5_2000um:19 4.4413
21 ladder_via_metal1_metal5_2000um:20 3.4392
22 ladder_via_metal1_metal5_2000um:21 3.4392
23 ladder_via_metal1_metal5_2000um:22 4.4413
24 ladder_via_metal1_metal5_2000um:23 4.4413
25 ladder_via_metal1_metal5_2000um:24 3.4392
26 ladder_via_metal1_metal5_2000um:25 3.4392
27 ladder_via_metal1_metal5_2000um:26 4.4413
28 ladder_via_metal1_metal5_2000um:27 4.4413
29 ladder_via_metal1_metal5_2000um:28 3.4392
30 ladder_via_metal1_metal5_2000um:29 3.4392
31 ladder_via_metal1_metal5_2000um:30 4.4413
32 ladder_via_metal1_metal5_2000um:31 4.4413
33 ladder_via_metal1_metal5_2000um:32 3.4392
34 ladder_via_metal1_metal5_2000um:33 3.4392
35 ladder_via_metal1_metal5_2000um:34 4.4413
36 ladder_via_metal1_metal5_2000um:35 4.4413
37 ladder_via_metal1_metal5_2000um:36 3.4392
38 ladder_via_metal1_metal5_2000um:37 3.4392
39 ladder_via_metal1_metal5_2000um:38 4.4413
40 s1:A 4.4413

*RES
1 drv:Y ladder_via_metal1_metal5_2000um:1 84.375
2 ladder_via_metal1_metal5_2000um:1 ladder_via_metal1_metal5_2000um:2 80
3 ladder_via_metal1_metal5_2000um:2 ladder_via_metal1_metal5_2000um:3 51.5
4 ladder_via_metal1_metal5_2000um:3 ladder_via_metal1_metal5_2000um:4 80
5 ladder_via_metal1_metal5_2000um:4 ladder_via_metal1_metal5_2000um:5 84.375
6 ladder_via_metal1_metal5_2000um:5 ladder_via_metal1_metal5_2000um:6 80
7 ladder_via_metal1_metal5_2000um:6 ladder_via_metal1_metal5_2000um:7 51.5
8 ladder_via_metal1_metal5_2000um:7 ladder_via_metal1_metal5_2000um:8 80
9 ladder_via_metal1_metal5_2000um:8 ladder_via_metal1_metal5_2000um:9 84.375
10 ladder_via_metal1_metal5_2000um:9 ladder_via_metal1_metal5_2000um:10 80
11 ladder_via_metal1_metal5_2000um:10 ladder_via_metal1_metal5_2000um:11 51.5
12 ladder_via_metal1_metal5_2000um:11 ladder_via_metal1_metal5_2000um:12 80
13 ladder_via_metal1_metal5_2000um:12 ladder_via_metal1_metal5_2000um:13 84.375
14 ladder_via_metal1_metal5_2000um:13 ladder_via_metal1_metal5_2000um:14 80
15 ladder_via_metal1_metal5_2000um:14 ladder_via_metal1_metal5_2000um:15 51.5
16 ladder_via_metal1_metal5_2000um:15 ladder_via_metal1_metal5_2000um:16 80
17 ladder_via_metal1_metal5_2000um:16 ladder_via_metal1_metal5_2000um:17 84.375
18 ladder_via_metal1_metal5_2000um:17 ladder_via_metal1_metal5_2000um:18 80
19 ladder_via_metal1_metal5_2000um:18 ladder_via_metal1_metal5_2000um:19 51.5
20 ladder_via_metal1_metal5_2000um:19 ladder_via_metal1_metal5_2000um:20 80
21 ladder_via_metal1_metal5_2000um:20 ladder_via_metal1_metal5_2000um:21 84.375
22 ladder_via_metal1_metal5_2000um:21 ladder_via_metal1_metal5_2000um:22 80
23 ladder_via_metal1_metal5_2000um:22 ladder_via_metal1_metal5_2000um:23 51.5
24 ladder_via_metal1_metal5_2000um:23 ladder_via_metal1_metal5_2000um:24 80
25 ladder_via_metal1_metal5_2000um:24 ladder_via_metal1_metal5_2000um:25 84.375
26 ladder_via_metal1_metal5_2000um:25 ladder_via_metal1_metal5_2000um:26 80
27 ladder_via_metal1_metal5_2000um:26 ladder_via_metal1_metal5_2000um:27 51.5
28 ladder_via_metal1_metal5_2000um:27 ladder_via_metal1_metal5_2000um:28 80
29 ladder_via_metal1_metal5_2000um:28 ladder_via_metal1_metal5_2000um:29 84.375
30 ladder_via_metal1_metal5_2000um:29 ladder_via_metal1_metal5_2000um:30 80
31 ladder_via_metal1_metal5_2000um:30 ladder_via_metal1_metal5_2000um:31 51.5
32 ladder_via_metal1_metal5_2000um:31 ladder_via_metal1_metal5_2000um:32 80
33 ladder_via_metal1_metal5_2000um:32 ladder_via_metal1_metal5_2000um:33 84.375
34 ladder_via_metal1_metal5_2000um:33 ladder_via_metal1_metal5_2000um:34 80
35 ladder_via_metal1_metal5_2000um:34 ladder_via_metal1_metal5_2000um:35 51.5
36 ladder_via_metal1_metal5_2000um:35 ladder_via_metal1_metal5_2000um:36 80
37 ladder_via_metal1_metal5_2000um:36 ladder_via_metal1_metal5_2000um:37 84.375
38 ladder_via_metal1_metal5_2000um:37 ladder_via_metal1_metal5_2000um:38 80
39 ladder_via_metal1_metal5_2000um:38 s1:A 51.5
*END
