*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_4"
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

*D_NET tree_unbalanced_4 102.160044

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A2 I *L 3.54177 *D sg13g2_a21oi_1
*I s2:A1 I *L 3.63444 *D sg13g2_a21oi_1
*I s3:C I *L 3.64301 *D sg13g2_nand3_1
*I s4:A I *L 9.68982 *D sg13g2_buf_8

*CAP
1 drv:Y 2.6733255
2 tree_unbalanced_4:1 5.346651
3 tree_unbalanced_4:2 5.346651
4 tree_unbalanced_4:3 5.346651
5 tree_unbalanced_4:4 5.346651
6 tree_unbalanced_4:5 5.346651
7 tree_unbalanced_4:6 5.346651
8 tree_unbalanced_4:7 5.346651
9 tree_unbalanced_4:8 3.9354105
10 tree_unbalanced_4:9 1.445661
11 tree_unbalanced_4:10 1.445661
12 tree_unbalanced_4:11 1.445661
13 tree_unbalanced_4:12 1.445661
14 tree_unbalanced_4:13 1.445661
15 tree_unbalanced_4:14 1.445661
16 tree_unbalanced_4:15 1.445661
17 tree_unbalanced_4:16 1.96770525
18 tree_unbalanced_4:17 1.078509
19 tree_unbalanced_4:18 1.078509
20 tree_unbalanced_4:19 1.078509
21 tree_unbalanced_4:20 1.078509
22 tree_unbalanced_4:21 1.078509
23 tree_unbalanced_4:22 1.078509
24 tree_unbalanced_4:23 1.078509
25 tree_unbalanced_4:24 1.743972
26 tree_unbalanced_4:25 1.7095515
27 tree_unbalanced_4:26 1.7095515
28 tree_unbalanced_4:27 1.7095515
29 tree_unbalanced_4:28 1.7095515
30 tree_unbalanced_4:29 1.7095515
31 tree_unbalanced_4:30 1.7095515
32 tree_unbalanced_4:31 1.7095515
33 s2:A1 0.85477575
34 tree_unbalanced_4:32 0.780198
35 tree_unbalanced_4:33 0.780198
36 tree_unbalanced_4:34 0.780198
37 tree_unbalanced_4:35 0.780198
38 tree_unbalanced_4:36 0.780198
39 tree_unbalanced_4:37 0.780198
40 tree_unbalanced_4:38 0.780198
41 s3:C 0.390099
42 tree_unbalanced_4:39 1.330926
43 tree_unbalanced_4:40 1.330926
44 tree_unbalanced_4:41 1.330926
45 tree_unbalanced_4:42 1.330926
46 tree_unbalanced_4:43 1.330926
47 tree_unbalanced_4:44 1.330926
48 tree_unbalanced_4:45 1.330926
49 s1:A2 0.665463
50 tree_unbalanced_4:46 1.078509
51 tree_unbalanced_4:47 1.078509
52 tree_unbalanced_4:48 1.078509
53 tree_unbalanced_4:49 1.078509
54 tree_unbalanced_4:50 1.078509
55 tree_unbalanced_4:51 1.078509
56 tree_unbalanced_4:52 1.078509
57 s4:A 0.5392545

*RES
1 drv:Y tree_unbalanced_4:1 29.99875
2 tree_unbalanced_4:1 tree_unbalanced_4:2 29.99875
3 tree_unbalanced_4:2 tree_unbalanced_4:3 29.99875
4 tree_unbalanced_4:3 tree_unbalanced_4:4 29.99875
5 tree_unbalanced_4:4 tree_unbalanced_4:5 29.99875
6 tree_unbalanced_4:5 tree_unbalanced_4:6 29.99875
7 tree_unbalanced_4:6 tree_unbalanced_4:7 29.99875
8 tree_unbalanced_4:7 tree_unbalanced_4:8 29.99875
9 tree_unbalanced_4:8 tree_unbalanced_4:9 8.11125
10 tree_unbalanced_4:9 tree_unbalanced_4:10 8.11125
11 tree_unbalanced_4:10 tree_unbalanced_4:11 8.11125
12 tree_unbalanced_4:11 tree_unbalanced_4:12 8.11125
13 tree_unbalanced_4:12 tree_unbalanced_4:13 8.11125
14 tree_unbalanced_4:13 tree_unbalanced_4:14 8.11125
15 tree_unbalanced_4:14 tree_unbalanced_4:15 8.11125
16 tree_unbalanced_4:15 tree_unbalanced_4:16 8.11125
17 tree_unbalanced_4:8 tree_unbalanced_4:17 6.05125
18 tree_unbalanced_4:17 tree_unbalanced_4:18 6.05125
19 tree_unbalanced_4:18 tree_unbalanced_4:19 6.05125
20 tree_unbalanced_4:19 tree_unbalanced_4:20 6.05125
21 tree_unbalanced_4:20 tree_unbalanced_4:21 6.05125
22 tree_unbalanced_4:21 tree_unbalanced_4:22 6.05125
23 tree_unbalanced_4:22 tree_unbalanced_4:23 6.05125
24 tree_unbalanced_4:23 tree_unbalanced_4:24 6.05125
25 tree_unbalanced_4:16 tree_unbalanced_4:25 9.591875
26 tree_unbalanced_4:25 tree_unbalanced_4:26 9.591875
27 tree_unbalanced_4:26 tree_unbalanced_4:27 9.591875
28 tree_unbalanced_4:27 tree_unbalanced_4:28 9.591875
29 tree_unbalanced_4:28 tree_unbalanced_4:29 9.591875
30 tree_unbalanced_4:29 tree_unbalanced_4:30 9.591875
31 tree_unbalanced_4:30 tree_unbalanced_4:31 9.591875
32 tree_unbalanced_4:31 s2:A1 9.591875
33 tree_unbalanced_4:16 tree_unbalanced_4:32 4.3775
34 tree_unbalanced_4:32 tree_unbalanced_4:33 4.3775
35 tree_unbalanced_4:33 tree_unbalanced_4:34 4.3775
36 tree_unbalanced_4:34 tree_unbalanced_4:35 4.3775
37 tree_unbalanced_4:35 tree_unbalanced_4:36 4.3775
38 tree_unbalanced_4:36 tree_unbalanced_4:37 4.3775
39 tree_unbalanced_4:37 tree_unbalanced_4:38 4.3775
40 tree_unbalanced_4:38 s3:C 4.3775
41 tree_unbalanced_4:24 tree_unbalanced_4:39 7.4675
42 tree_unbalanced_4:39 tree_unbalanced_4:40 7.4675
43 tree_unbalanced_4:40 tree_unbalanced_4:41 7.4675
44 tree_unbalanced_4:41 tree_unbalanced_4:42 7.4675
45 tree_unbalanced_4:42 tree_unbalanced_4:43 7.4675
46 tree_unbalanced_4:43 tree_unbalanced_4:44 7.4675
47 tree_unbalanced_4:44 tree_unbalanced_4:45 7.4675
48 tree_unbalanced_4:45 s1:A2 7.4675
49 tree_unbalanced_4:24 tree_unbalanced_4:46 6.05125
50 tree_unbalanced_4:46 tree_unbalanced_4:47 6.05125
51 tree_unbalanced_4:47 tree_unbalanced_4:48 6.05125
52 tree_unbalanced_4:48 tree_unbalanced_4:49 6.05125
53 tree_unbalanced_4:49 tree_unbalanced_4:50 6.05125
54 tree_unbalanced_4:50 tree_unbalanced_4:51 6.05125
55 tree_unbalanced_4:51 tree_unbalanced_4:52 6.05125
56 tree_unbalanced_4:52 s4:A 6.05125
*END
