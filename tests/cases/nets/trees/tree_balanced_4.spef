*SPEF "IEEE 1481-1998"
*DESIGN "tree_balanced_4"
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

*D_NET tree_balanced_4 120.926

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A0 I *L 3.5239 *D sg13g2_mux2_1
*I s2:A0 I *L 3.5239 *D sg13g2_mux2_1
*I s3:A0 I *L 3.5239 *D sg13g2_mux2_1
*I s4:A0 I *L 3.5239 *D sg13g2_mux2_1

*CAP
1 drv:Y 2.7906
2 tree_balanced_4:1 5.5812
3 tree_balanced_4:2 5.5812
4 tree_balanced_4:3 5.5812
5 tree_balanced_4:4 5.5812
6 tree_balanced_4:5 6.5114
7 tree_balanced_4:6 3.7208
8 tree_balanced_4:7 3.7208
9 tree_balanced_4:8 3.7208
10 tree_balanced_4:9 3.7208
11 tree_balanced_4:10 4.651
12 tree_balanced_4:11 3.7208
13 tree_balanced_4:12 3.7208
14 tree_balanced_4:13 3.7208
15 tree_balanced_4:14 3.7208
16 tree_balanced_4:15 4.651
17 tree_balanced_4:16 2.7906
18 tree_balanced_4:17 2.7906
19 tree_balanced_4:18 2.7906
20 tree_balanced_4:19 2.7906
21 s1:A0 1.3953
22 tree_balanced_4:20 2.7906
23 tree_balanced_4:21 2.7906
24 tree_balanced_4:22 2.7906
25 tree_balanced_4:23 2.7906
26 s2:A0 1.3953
27 tree_balanced_4:24 2.7906
28 tree_balanced_4:25 2.7906
29 tree_balanced_4:26 2.7906
30 tree_balanced_4:27 2.7906
31 s3:A0 1.3953
32 tree_balanced_4:28 2.7906
33 tree_balanced_4:29 2.7906
34 tree_balanced_4:30 2.7906
35 tree_balanced_4:31 2.7906
36 s4:A0 1.3953

*RES
1 drv:Y tree_balanced_4:1 30.9
2 tree_balanced_4:1 tree_balanced_4:2 30.9
3 tree_balanced_4:2 tree_balanced_4:3 30.9
4 tree_balanced_4:3 tree_balanced_4:4 30.9
5 tree_balanced_4:4 tree_balanced_4:5 30.9
6 tree_balanced_4:5 tree_balanced_4:6 20.6
7 tree_balanced_4:6 tree_balanced_4:7 20.6
8 tree_balanced_4:7 tree_balanced_4:8 20.6
9 tree_balanced_4:8 tree_balanced_4:9 20.6
10 tree_balanced_4:9 tree_balanced_4:10 20.6
11 tree_balanced_4:5 tree_balanced_4:11 20.6
12 tree_balanced_4:11 tree_balanced_4:12 20.6
13 tree_balanced_4:12 tree_balanced_4:13 20.6
14 tree_balanced_4:13 tree_balanced_4:14 20.6
15 tree_balanced_4:14 tree_balanced_4:15 20.6
16 tree_balanced_4:10 tree_balanced_4:16 15.45
17 tree_balanced_4:16 tree_balanced_4:17 15.45
18 tree_balanced_4:17 tree_balanced_4:18 15.45
19 tree_balanced_4:18 tree_balanced_4:19 15.45
20 tree_balanced_4:19 s1:A0 15.45
21 tree_balanced_4:10 tree_balanced_4:20 15.45
22 tree_balanced_4:20 tree_balanced_4:21 15.45
23 tree_balanced_4:21 tree_balanced_4:22 15.45
24 tree_balanced_4:22 tree_balanced_4:23 15.45
25 tree_balanced_4:23 s2:A0 15.45
26 tree_balanced_4:15 tree_balanced_4:24 15.45
27 tree_balanced_4:24 tree_balanced_4:25 15.45
28 tree_balanced_4:25 tree_balanced_4:26 15.45
29 tree_balanced_4:26 tree_balanced_4:27 15.45
30 tree_balanced_4:27 s3:A0 15.45
31 tree_balanced_4:15 tree_balanced_4:28 15.45
32 tree_balanced_4:28 tree_balanced_4:29 15.45
33 tree_balanced_4:29 tree_balanced_4:30 15.45
34 tree_balanced_4:30 tree_balanced_4:31 15.45
35 tree_balanced_4:31 s4:A0 15.45
*END
