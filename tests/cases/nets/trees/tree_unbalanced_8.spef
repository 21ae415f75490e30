*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_8"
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

*D_NET tree_unbalanced_8 132.617218

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A1 I *L 3.63444 *D sg13g2_a21oi_1
*I s2:A1 I *L 3.63444 *D sg13g2_a21oi_1
*I s3:A I *L 6.71964 *D sg13g2_inv_2
*I s4:S I *L 6.13291 *D sg13g2_mux2_1
*I s5:A2 I *L 3.54177 *D sg13g2_a21oi_1
*I s6:B1 I *L 3.74902 *D sg13g2_a21oi_1
*I s7:B I *L 6.71946 *D sg13g2_nor2_2
*I s8:A1 I *L 3.52388 *D sg13g2_mux2_1

*CAP
1 drv:Y 0.36640725
2 tree_unbalanced_8:1 0.7328145
3 tree_unbalanced_8:2 0.7328145
4 tree_unbalanced_8:3 0.7328145
5 tree_unbalanced_8:4 3.25325225
6 tree_unbalanced_8:5 2.176237
7 tree_unbalanced_8:6 2.176237
8 tree_unbalanced_8:7 2.176237
9 tree_unbalanced_8:8 3.153323
10 tree_unbalanced_8:9 3.597453
11 tree_unbalanced_8:10 3.597453
12 tree_unbalanced_8:11 3.597453
13 s4:S 1.7987265
14 tree_unbalanced_8:12 3.55304
15 tree_unbalanced_8:13 3.55304
16 tree_unbalanced_8:14 3.55304
17 tree_unbalanced_8:15 2.842432
18 tree_unbalanced_8:16 0.577369
19 tree_unbalanced_8:17 0.577369
20 tree_unbalanced_8:18 0.577369
21 tree_unbalanced_8:19 3.2199425
22 tree_unbalanced_8:20 1.3990095
23 tree_unbalanced_8:21 1.3990095
24 tree_unbalanced_8:22 1.3990095
25 tree_unbalanced_8:23 1.7543135
26 tree_unbalanced_8:24 0.7328145
27 tree_unbalanced_8:25 0.7328145
28 tree_unbalanced_8:26 0.7328145
29 s3:A 0.36640725
30 tree_unbalanced_8:27 0.7328145
31 tree_unbalanced_8:28 0.7328145
32 tree_unbalanced_8:29 0.7328145
33 tree_unbalanced_8:30 3.96386025
34 tree_unbalanced_8:31 5.1297015
35 tree_unbalanced_8:32 5.1297015
36 tree_unbalanced_8:33 5.1297015
37 s8:A1 2.56485075
38 tree_unbalanced_8:34 1.3101835
39 tree_unbalanced_8:35 1.3101835
40 tree_unbalanced_8:36 1.3101835
41 tree_unbalanced_8:37 3.2643555
42 tree_unbalanced_8:38 0.799434
43 tree_unbalanced_8:39 0.799434
44 tree_unbalanced_8:40 0.799434
45 s6:B1 0.399717
46 tree_unbalanced_8:41 3.0422905
47 tree_unbalanced_8:42 3.0422905
48 tree_unbalanced_8:43 3.0422905
49 s2:A1 1.52114525
50 tree_unbalanced_8:44 4.1526155
51 tree_unbalanced_8:45 4.1526155
52 tree_unbalanced_8:46 4.1526155
53 s7:B 2.07630775
54 tree_unbalanced_8:47 0.799434
55 tree_unbalanced_8:48 0.799434
56 tree_unbalanced_8:49 0.799434
57 s1:A1 0.399717
58 tree_unbalanced_8:50 4.4190935
59 tree_unbalanced_8:51 4.4190935
60 tree_unbalanced_8:52 4.4190935
61 s5:A2 2.20954675

*RES
1 drv:Y tree_unbalanced_8:1 4.24875
2 tree_unbalanced_8:1 tree_unbalanced_8:2 4.24875
3 tree_unbalanced_8:2 tree_unbalanced_8:3 4.24875
4 tree_unbalanced_8:3 tree_unbalanced_8:4 4.24875
5 tree_unbalanced_8:4 tree_unbalanced_8:5 12.6175
6 tree_unbalanced_8:5 tree_unbalanced_8:6 12.6175
7 tree_unbalanced_8:6 tree_unbalanced_8:7 12.6175
8 tree_unbalanced_8:7 tree_unbalanced_8:8 12.6175
9 tree_unbalanced_8:4 tree_unbalanced_8:9 20.8575
10 tree_unbalanced_8:9 tree_unbalanced_8:10 20.8575
11 tree_unbalanced_8:10 tree_unbalanced_8:11 20.8575
12 tree_unbalanced_8:11 s4:S 20.8575
13 tree_unbalanced_8:8 tree_unbalanced_8:12 20.6
14 tree_unbalanced_8:12 tree_unbalanced_8:13 20.6
15 tree_unbalanced_8:13 tree_unbalanced_8:14 20.6
16 tree_unbalanced_8:14 tree_unbalanced_8:15 20.6
17 tree_unbalanced_8:8 tree_unbalanced_8:16 3.3475
18 tree_unbalanced_8:16 tree_unbalanced_8:17 3.3475
19 tree_unbalanced_8:17 tree_unbalanced_8:18 3.3475
20 tree_unbalanced_8:18 tree_unbalanced_8:19 3.3475
21 tree_unbalanced_8:15 tree_unbalanced_8:20 8.11125
22 tree_unbalanced_8:20 tree_unbalanced_8:21 8.11125
23 tree_unbalanced_8:21 tree_unbalanced_8:22 8.11125
24 tree_unbalanced_8:22 tree_unbalanced_8:23 8.11125
25 tree_unbalanced_8:15 tree_unbalanced_8:24 4.24875
26 tree_unbalanced_8:24 tree_unbalanced_8:25 4.24875
27 tree_unbalanced_8:25 tree_unbalanced_8:26 4.24875
28 tree_unbalanced_8:26 s3:A 4.24875
29 tree_unbalanced_8:19 tree_unbalanced_8:27 4.24875
30 tree_unbalanced_8:27 tree_unbalanced_8:28 4.24875
31 tree_unbalanced_8:28 tree_unbalanced_8:29 4.24875
32 tree_unbalanced_8:29 tree_unbalanced_8:30 4.24875
33 tree_unbalanced_8:19 tree_unbalanced_8:31 29.74125
34 tree_unbalanced_8:31 tree_unbalanced_8:32 29.74125
35 tree_unbalanced_8:32 tree_unbalanced_8:33 29.74125
36 tree_unbalanced_8:33 s8:A1 29.74125
37 tree_unbalanced_8:23 tree_unbalanced_8:34 7.59625
38 tree_unbalanced_8:34 tree_unbalanced_8:35 7.59625
39 tree_unbalanced_8:35 tree_unbalanced_8:36 7.59625
40 tree_unbalanced_8:36 tree_unbalanced_8:37 7.59625
41 tree_unbalanced_8:23 tree_unbalanced_8:38 4.635
42 tree_unbalanced_8:38 tree_unbalanced_8:39 4.635
43 tree_unbalanced_8:39 tree_unbalanced_8:40 4.635
44 tree_unbalanced_8:40 s6:B1 4.635
45 tree_unbalanced_8:30 tree_unbalanced_8:41 17.63875
46 tree_unbalanced_8:41 tree_unbalanced_8:42 17.63875
47 tree_unbalanced_8:42 tree_unbalanced_8:43 17.63875
48 tree_unbalanced_8:43 s2:A1 17.63875
49 tree_unbalanced_8:30 tree_unbalanced_8:44 24.07625
50 tree_unbalanced_8:44 tree_unbalanced_8:45 24.07625
51 tree_unbalanced_8:45 tree_unbalanced_8:46 24.07625
52 tree_unbalanced_8:46 s7:B 24.07625
53 tree_unbalanced_8:37 tree_unbalanced_8:47 4.635
54 tree_unbalanced_8:47 tree_unbalanced_8:48 4.635
55 tree_unbalanced_8:48 tree_unbalanced_8:49 4.635
56 tree_unbalanced_8:49 s1:A1 4.635
57 tree_unbalanced_8:37 tree_unbalanced_8:50 25.62125
58 tree_unbalanced_8:50 tree_unbalanced_8:51 25.62125
59 tree_unbalanced_8:51 tree_unbalanced_8:52 25.62125
60 tree_unbalanced_8:52 s5:A2 25.62125
*END
