*SPEF "IEEE 1481-1998"
*DESIGN "tree_balanced_8"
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

*D_NET tree_balanced_8 103.176

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A1 I *L 3.52388 *D sg13g2_mux2_1
*I s2:A1 I *L 3.52388 *D sg13g2_mux2_1
*I s3:A1 I *L 3.52388 *D sg13g2_mux2_1
*I s4:A1 I *L 3.52388 *D sg13g2_mux2_1
*I s5:A1 I *L 3.52388 *D sg13g2_mux2_1
*I s6:A1 I *L 3.52388 *D sg13g2_mux2_1
*I s7:A1 I *L 3.52388 *D sg13g2_mux2_1
*I s8:A1 I *L 3.52388 *D sg13g2_mux2_1

*CAP
1 drv:Y 1.7196
2 tree_balanced_8:1 3.4392
3 tree_balanced_8:2 3.4392
4 tree_balanced_8:3 3.4392
5 tree_balanced_8:4 4.299
6 tree_balanced_8:5 2.5794
7 tree_balanced_8:6 2.5794
8 tree_balanced_8:7 2.5794
9 tree_balanced_8:8 3.0093
10 tree_balanced_8:9 2.5794
11 tree_balanced_8:10 2.5794
12 tree_balanced_8:11 2.5794
13 tree_balanced_8:12 3.0093
14 tree_balanced_8:13 1.7196
15 tree_balanced_8:14 1.7196
16 tree_balanced_8:15 1.7196
17 tree_balanced_8:16 2.1495
18 tree_balanced_8:17 1.7196
19 tree_balanced_8:18 1.7196
20 tree_balanced_8:19 1.7196
21 tree_balanced_8:20 2.1495
22 tree_balanced_8:21 1.7196
23 tree_balanced_8:22 1.7196
24 tree_balanced_8:23 1.7196
25 tree_balanced_8:24 2.1495
26 tree_balanced_8:25 1.7196
27 tree_balanced_8:26 1.7196
28 tree_balanced_8:27 1.7196
29 tree_balanced_8:28 2.1495
30 tree_balanced_8:29 1.2897
31 tree_balanced_8:30 1.2897
32 tree_balanced_8:31 1.2897
33 s1:A1 0.64485
34 tree_balanced_8:32 1.2897
35 tree_balanced_8:33 1.2897
36 tree_balanced_8:34 1.2897
37 s2:A1 0.64485
38 tree_balanced_8:35 1.2897
39 tree_balanced_8:36 1.2897
40 tree_balanced_8:37 1.2897
41 s3:A1 0.64485
42 tree_balanced_8:38 1.2897
43 tree_balanced_8:39 1.2897
44 tree_balanced_8:40 1.2897
45 s4:A1 0.64485
46 tree_balanced_8:41 1.2897
47 tree_balanced_8:42 1.2897
48 tree_balanced_8:43 1.2897
49 s5:A1 0.64485
50 tree_balanced_8:44 1.2897
51 tree_balanced_8:45 1.2897
52 tree_balanced_8:46 1.2897
53 s6:A1 0.64485
54 tree_balanced_8:47 1.2897
55 tree_balanced_8:48 1.2897
56 tree_balanced_8:49 1.2897
57 s7:A1 0.64485
58 tree_balanced_8:50 1.2897
59 tree_balanced_8:51 1.2897
60 tree_balanced_8:52 1.2897
61 s8:A1 0.64485

*RES
1 drv:Y tree_balanced_8:1 42.1875
2 tree_balanced_8:1 tree_balanced_8:2 42.1875
3 tree_balanced_8:2 tree_balanced_8:3 42.1875
4 tree_balanced_8:3 tree_balanced_8:4 42.1875
5 tree_balanced_8:4 tree_balanced_8:5 31.640625
6 tree_balanced_8:5 tree_balanced_8:6 31.640625
7 tree_balanced_8:6 tree_balanced_8:7 31.640625
8 tree_balanced_8:7 tree_balanced_8:8 31.640625
9 tree_balanced_8:4 tree_balanced_8:9 31.640625
10 tree_balanced_8:9 tree_balanced_8:10 31.640625
11 tree_balanced_8:10 tree_balanced_8:11 31.640625
12 tree_balanced_8:11 tree_balanced_8:12 31.640625
13 tree_balanced_8:8 tree_balanced_8:13 21.09375
14 tree_balanced_8:13 tree_balanced_8:14 21.09375
15 tree_balanced_8:14 tree_balanced_8:15 21.09375
16 tree_balanced_8:15 tree_balanced_8:16 21.09375
17 tree_balanced_8:8 tree_balanced_8:17 21.09375
18 tree_balanced_8:17 tree_balanced_8:18 21.09375
19 tree_balanced_8:18 tree_balanced_8:19 21.09375
20 tree_balanced_8:19 tree_balanced_8:20 21.09375
21 tree_balanced_8:12 tree_balanced_8:21 21.09375
22 tree_balanced_8:21 tree_balanced_8:22 21.09375
23 tree_balanced_8:22 tree_balanced_8:23 21.09375
24 tree_balanced_8:23 tree_balanced_8:24 21.09375
25 tree_balanced_8:12 tree_balanced_8:25 21.09375
26 tree_balanced_8:25 tree_balanced_8:26 21.09375
27 tree_balanced_8:26 tree_balanced_8:27 21.09375
28 tree_balanced_8:27 tree_balanced_8:28 21.09375
29 tree_balanced_8:16 tree_balanced_8:29 15.8203125
30 tree_balanced_8:29 tree_balanced_8:30 15.8203125
31 tree_balanced_8:30 tree_balanced_8:31 15.8203125
32 tree_balanced_8:31 s1:A1 15.8203125
33 tree_balanced_8:16 tree_balanced_8:32 15.8203125
34 tree_balanced_8:32 tree_balanced_8:33 15.8203125
35 tree_balanced_8:33 tree_balanced_8:34 15.8203125
36 tree_balanced_8:34 s2:A1 15.8203125
37 tree_balanced_8:20 tree_balanced_8:35 15.8203125
38 tree_balanced_8:35 tree_balanced_8:36 15.8203125
39 tree_balanced_8:36 tree_balanced_8:37 15.8203125
40 tree_balanced_8:37 s3:A1 15.8203125
41 tree_balanced_8:20 tree_balanced_8:38 15.8203125
42 tree_balanced_8:38 tree_balanced_8:39 15.8203125
43 tree_balanced_8:39 tree_balanced_8:40 15.8203125
44 tree_balanced_8:40 s4:A1 15.8203125
45 tree_balanced_8:24 tree_balanced_8:41 15.8203125
46 tree_balanced_8:41 tree_balanced_8:42 15.8203125
47 tree_balanced_8:42 tree_balanced_8:43 15.8203125
48 tree_balanced_8:43 s5:A1 15.8203125
49 tree_balanced_8:24 tree_balanced_8:44 15.8203125
50 tree_balanced_8:44 tree_balanced_8:45 15.8203125
51 tree_balanced_8:45 tree_balanced_8:46 15.8203125
52 tree_balanced_8:46 s6:A1 15.8203125
53 tree_balanced_8:28 tree_balanced_8:47 15.8203125
54 tree_balanced_8:47 tree_balanced_8:48 15.8203125
55 tree_balanced_8:48 tree_balanced_8:49 15.8203125
56 tree_balanced_8:49 s7:A1 15.8203125
57 tree_balanced_8:28 tree_balanced_8:50 15.8203125
58 tree_balanced_8:50 tree_balanced_8:51 15.8203125
59 tree_balanced_8:51 tree_balanced_8:52 15.8203125
60 tree_balanced_8:52 s8:A1 15.8203125
*END
