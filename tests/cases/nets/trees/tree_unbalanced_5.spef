*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_5"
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

*D_NET tree_unbalanced_5 122.50734

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 9.68982 *D sg13g2_buf_8
*I s2:A2 I *L 3.54177 *D sg13g2_a21oi_1
*I s3:B I *L 3.65659 *D sg13g2_nand3_1
*I s4:A I *L 6.53292 *D sg13g2_nor2_2
*I s5:B1 I *L 3.74902 *D sg13g2_a21oi_1

*CAP
1 drv:Y 1.144146
2 tree_unbalanced_5:1 2.288292
3 tree_unbalanced_5:2 2.288292
4 tree_unbalanced_5:3 2.288292
5 tree_unbalanced_5:4 2.288292
6 tree_unbalanced_5:5 2.539446
7 tree_unbalanced_5:6 1.655756
8 tree_unbalanced_5:7 1.655756
9 tree_unbalanced_5:8 1.655756
10 tree_unbalanced_5:9 1.655756
11 tree_unbalanced_5:10 4.69751
12 tree_unbalanced_5:11 1.134844
13 tree_unbalanced_5:12 1.134844
14 tree_unbalanced_5:13 1.134844
15 tree_unbalanced_5:14 1.134844
16 tree_unbalanced_5:15 2.37201
17 tree_unbalanced_5:16 1.8604
18 tree_unbalanced_5:17 1.8604
19 tree_unbalanced_5:18 1.8604
20 tree_unbalanced_5:19 1.8604
21 tree_unbalanced_5:20 4.967268
22 tree_unbalanced_5:21 5.878864
23 tree_unbalanced_5:22 5.878864
24 tree_unbalanced_5:23 5.878864
25 tree_unbalanced_5:24 5.878864
26 s2:A2 2.939432
27 tree_unbalanced_5:25 0.502308
28 tree_unbalanced_5:26 0.502308
29 tree_unbalanced_5:27 0.502308
30 tree_unbalanced_5:28 0.502308
31 s3:B 0.251154
32 tree_unbalanced_5:29 3.106868
33 tree_unbalanced_5:30 3.106868
34 tree_unbalanced_5:31 3.106868
35 tree_unbalanced_5:32 3.106868
36 s5:B1 1.553434
37 tree_unbalanced_5:33 4.688208
38 tree_unbalanced_5:34 4.688208
39 tree_unbalanced_5:35 4.688208
40 tree_unbalanced_5:36 4.688208
41 s1:A 2.344104
42 tree_unbalanced_5:37 3.385928
43 tree_unbalanced_5:38 3.385928
44 tree_unbalanced_5:39 3.385928
45 tree_unbalanced_5:40 3.385928
46 s4:A 1.692964

*RES
1 drv:Y tree_unbalanced_5:1 12.669
2 tree_unbalanced_5:1 tree_unbalanced_5:2 12.669
3 tree_unbalanced_5:2 tree_unbalanced_5:3 12.669
4 tree_unbalanced_5:3 tree_unbalanced_5:4 12.669
5 tree_unbalanced_5:4 tree_unbalanced_5:5 12.669
6 tree_unbalanced_5:5 tree_unbalanced_5:6 9.167
7 tree_unbalanced_5:6 tree_unbalanced_5:7 9.167
8 tree_unbalanced_5:7 tree_unbalanced_5:8 9.167
9 tree_unbalanced_5:8 tree_unbalanced_5:9 9.167
10 tree_unbalanced_5:9 tree_unbalanced_5:10 9.167
11 tree_unbalanced_5:5 tree_unbalanced_5:11 6.283
12 tree_unbalanced_5:11 tree_unbalanced_5:12 6.283
13 tree_unbalanced_5:12 tree_unbalanced_5:13 6.283
14 tree_unbalanced_5:13 tree_unbalanced_5:14 6.283
15 tree_unbalanced_5:14 tree_unbalanced_5:15 6.283
16 tree_unbalanced_5:10 tree_unbalanced_5:16 10.3
17 tree_unbalanced_5:16 tree_unbalanced_5:17 10.3
18 tree_unbalanced_5:17 tree_unbalanced_5:18 10.3
19 tree_unbalanced_5:18 tree_unbalanced_5:19 10.3
20 tree_unbalanced_5:19 tree_unbalanced_5:20 10.3
21 tree_unbalanced_5:10 tree_unbalanced_5:21 32.548
22 tree_unbalanced_5:21 tree_unbalanced_5:22 32.548
23 tree_unbalanced_5:22 tree_unbalanced_5:23 32.548
24 tree_unbalanced_5:23 tree_unbalanced_5:24 32.548
25 tree_unbalanced_5:24 s2:A2 32.548
26 tree_unbalanced_5:15 tree_unbalanced_5:25 2.781
27 tree_unbalanced_5:25 tree_unbalanced_5:26 2.781
28 tree_unbalanced_5:26 tree_unbalanced_5:27 2.781
29 tree_unbalanced_5:27 tree_unbalanced_5:28 2.781
30 tree_unbalanced_5:28 s3:B 2.781
31 tree_unbalanced_5:15 tree_unbalanced_5:29 17.201
32 tree_unbalanced_5:29 tree_unbalanced_5:30 17.201
33 tree_unbalanced_5:30 tree_unbalanced_5:31 17.201
34 tree_unbalanced_5:31 tree_unbalanced_5:32 17.201
35 tree_unbalanced_5:32 s5:B1 17.201
36 tree_unbalanced_5:20 tree_unbalanced_5:33 25.956
37 tree_unbalanced_5:33 tree_unbalanced_5:34 25.956
38 tree_unbalanced_5:34 tree_unbalanced_5:35 25.956
39 tree_unbalanced_5:35 tree_unbalanced_5:36 25.956
40 tree_unbalanced_5:36 s1:A 25.956
41 tree_unbalanced_5:20 tree_unbalanced_5:37 18.746
42 tree_unbalanced_5:37 tree_unbalanced_5:38 18.746
43 tree_unbalanced_5:38 tree_unbalanced_5:39 18.746
44 tree_unbalanced_5:39 tree_unbalanced_5:40 18.746
45 tree_unbalanced_5:40 s4:A 18.746
*END
