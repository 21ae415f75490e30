*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_7"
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

*D_NET tree_unbalanced_7 138.97188

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:B1 I *L 3.74902 *D sg13g2_a21oi_1
*I s2:A I *L 9.68982 *D sg13g2_buf_8
*I s3:B I *L 3.65659 *D sg13g2_nand3_1
*I s4:A0 I *L 3.5239 *D sg13g2_mux2_1
*I s5:S I *L 6.13291 *D sg13g2_mux2_1
*I s6:C I *L 3.64301 *D sg13g2_nand3_1
*I s7:B1 I *L 3.74902 *D sg13g2_a21oi_1

*CAP
1 drv:Y 3.31771333333
2 tree_unbalanced_7:1 6.63542666667
3 tree_unbalanced_7:2 6.63542666667
4 tree_unbalanced_7:3 6.63542666667
5 tree_unbalanced_7:4 6.63542666667
6 tree_unbalanced_7:5 6.63542666667
7 tree_unbalanced_7:6 5.046335
8 tree_unbalanced_7:7 1.22476333333
9 tree_unbalanced_7:8 1.22476333333
10 tree_unbalanced_7:9 1.22476333333
11 tree_unbalanced_7:10 1.22476333333
12 tree_unbalanced_7:11 1.22476333333
13 tree_unbalanced_7:12 1.37979666667
14 tree_unbalanced_7:13 2.23248
15 tree_unbalanced_7:14 2.23248
16 tree_unbalanced_7:15 2.23248
17 tree_unbalanced_7:16 2.23248
18 tree_unbalanced_7:17 2.23248
19 s1:B1 1.11624
20 tree_unbalanced_7:18 0.403086666667
21 tree_unbalanced_7:19 0.403086666667
22 tree_unbalanced_7:20 0.403086666667
23 tree_unbalanced_7:21 0.403086666667
24 tree_unbalanced_7:22 0.403086666667
25 tree_unbalanced_7:23 1.22476333333
26 tree_unbalanced_7:24 1.13174333333
27 tree_unbalanced_7:25 1.13174333333
28 tree_unbalanced_7:26 1.13174333333
29 tree_unbalanced_7:27 1.13174333333
30 tree_unbalanced_7:28 1.13174333333
31 s3:B 0.565871666667
32 tree_unbalanced_7:29 1.61234666667
33 tree_unbalanced_7:30 1.61234666667
34 tree_unbalanced_7:31 1.61234666667
35 tree_unbalanced_7:32 1.61234666667
36 tree_unbalanced_7:33 1.61234666667
37 tree_unbalanced_7:34 2.999895
38 tree_unbalanced_7:35 0.434093333333
39 tree_unbalanced_7:36 0.434093333333
40 tree_unbalanced_7:37 0.434093333333
41 tree_unbalanced_7:38 0.434093333333
42 tree_unbalanced_7:39 0.434093333333
43 tree_unbalanced_7:40 1.89915833333
44 tree_unbalanced_7:41 3.33321666667
45 tree_unbalanced_7:42 3.33321666667
46 tree_unbalanced_7:43 3.33321666667
47 tree_unbalanced_7:44 3.33321666667
48 tree_unbalanced_7:45 3.33321666667
49 s4:A0 1.66660833333
50 tree_unbalanced_7:46 1.05422666667
51 tree_unbalanced_7:47 1.05422666667
52 tree_unbalanced_7:48 1.05422666667
53 tree_unbalanced_7:49 1.05422666667
54 tree_unbalanced_7:50 1.05422666667
55 s5:S 0.527113333333
56 tree_unbalanced_7:51 0.41859
57 tree_unbalanced_7:52 0.41859
58 tree_unbalanced_7:53 0.41859
59 tree_unbalanced_7:54 0.41859
60 tree_unbalanced_7:55 0.41859
61 tree_unbalanced_7:56 1.07748166667
62 tree_unbalanced_7:57 2.94563333333
63 tree_unbalanced_7:58 2.94563333333
64 tree_unbalanced_7:59 2.94563333333
65 tree_unbalanced_7:60 2.94563333333
66 tree_unbalanced_7:61 2.94563333333
67 s6:C 1.47281666667
68 tree_unbalanced_7:62 0.170536666667
69 tree_unbalanced_7:63 0.170536666667
70 tree_unbalanced_7:64 0.170536666667
71 tree_unbalanced_7:65 0.170536666667
72 tree_unbalanced_7:66 0.170536666667
73 s2:A 0.0852683333333
74 tree_unbalanced_7:67 1.56583666667
75 tree_unbalanced_7:68 1.56583666667
76 tree_unbalanced_7:69 1.56583666667
77 tree_unbalanced_7:70 1.56583666667
78 tree_unbalanced_7:71 1.56583666667
79 s7:B1 0.782918333333

*RES
1 drv:Y tree_unbalanced_7:1 36.7366666667
2 tree_unbalanced_7:1 tree_unbalanced_7:2 36.7366666667
3 tree_unbalanced_7:2 tree_unbalanced_7:3 36.7366666667
4 tree_unbalanced_7:3 tree_unbalanced_7:4 36.7366666667
5 tree_unbalanced_7:4 tree_unbalanced_7:5 36.7366666667
6 tree_unbalanced_7:5 tree_unbalanced_7:6 36.7366666667
7 tree_unbalanced_7:6 tree_unbalanced_7:7 6.78083333333
8 tree_unbalanced_7:7 tree_unbalanced_7:8 6.78083333333
9 tree_unbalanced_7:8 tree_unbalanced_7:9 6.78083333333
10 tree_unbalanced_7:9 tree_unbalanced_7:10 6.78083333333
11 tree_unbalanced_7:10 tree_unbalanced_7:11 6.78083333333
12 tree_unbalanced_7:11 tree_unbalanced_7:12 6.78083333333
13 tree_unbalanced_7:6 tree_unbalanced_7:13 12.36
14 tree_unbalanced_7:13 tree_unbalanced_7:14 12.36
15 tree_unbalanced_7:14 tree_unbalanced_7:15 12.36
16 tree_unbalanced_7:15 tree_unbalanced_7:16 12.36
17 tree_unbalanced_7:16 tree_unbalanced_7:17 12.36
18 tree_unbalanced_7:17 s1:B1 12.36
19 tree_unbalanced_7:12 tree_unbalanced_7:18 2.23166666667
20 tree_unbalanced_7:18 tree_unbalanced_7:19 2.23166666667
21 tree_unbalanced_7:19 tree_unbalanced_7:20 2.23166666667
22 tree_unbalanced_7:20 tree_unbalanced_7:21 2.23166666667
23 tree_unbalanced_7:21 tree_unbalanced_7:22 2.23166666667
24 tree_unbalanced_7:22 tree_unbalanced_7:23 2.23166666667
25 tree_unbalanced_7:12 tree_unbalanced_7:24 6.26583333333
26 tree_unbalanced_7:24 tree_unbalanced_7:25 6.26583333333
27 tree_unbalanced_7:25 tree_unbalanced_7:26 6.26583333333
28 tree_unbalanced_7:26 tree_unbalanced_7:27 6.26583333333
29 tree_unbalanced_7:27 tree_unbalanced_7:28 6.26583333333
30 tree_unbalanced_7:28 s3:B 6.26583333333
31 tree_unbalanced_7:23 tree_unbalanced_7:29 8.92666666667
32 tree_unbalanced_7:29 tree_unbalanced_7:30 8.92666666667
33 tree_unbalanced_7:30 tree_unbalanced_7:31 8.92666666667
34 tree_unbalanced_7:31 tree_unbalanced_7:32 8.92666666667
35 tree_unbalanced_7:32 tree_unbalanced_7:33 8.92666666667
36 tree_unbalanced_7:33 tree_unbalanced_7:34 8.92666666667
37 tree_unbalanced_7:23 tree_unbalanced_7:35 2.40333333333
38 tree_unbalanced_7:35 tree_unbalanced_7:36 2.40333333333
39 tree_unbalanced_7:36 tree_unbalanced_7:37 2.40333333333
40 tree_unbalanced_7:37 tree_unbalanced_7:38 2.40333333333
41 tree_unbalanced_7:38 tree_unbalanced_7:39 2.40333333333
42 tree_unbalanced_7:39 tree_unbalanced_7:40 2.40333333333
43 tree_unbalanced_7:34 tree_unbalanced_7:41 18.4541666667
44 tree_unbalanced_7:41 tree_unbalanced_7:42 18.4541666667
45 tree_unbalanced_7:42 tree_unbalanced_7:43 18.4541666667
46 tree_unbalanced_7:43 tree_unbalanced_7:44 18.4541666667
47 tree_unbalanced_7:44 tree_unbalanced_7:45 18.4541666667
48 tree_unbalanced_7:45 s4:A0 18.4541666667
49 tree_unbalanced_7:34 tree_unbalanced_7:46 5.83666666667
50 tree_unbalanced_7:46 tree_unbalanced_7:47 5.83666666667
51 tree_unbalanced_7:47 tree_unbalanced_7:48 5.83666666667
52 tree_unbalanced_7:48 tree_unbalanced_7:49 5.83666666667
53 tree_unbalanced_7:49 tree_unbalanced_7:50 5.83666666667
54 tree_unbalanced_7:50 s5:S 5.83666666667
55 tree_unbalanced_7:40 tree_unbalanced_7:51 2.3175
56 tree_unbalanced_7:51 tree_unbalanced_7:52 2.3175
57 tree_unbalanced_7:52 tree_unbalanced_7:53 2.3175
58 tree_unbalanced_7:53 tree_unbalanced_7:54 2.3175
59 tree_unbalanced_7:54 tree_unbalanced_7:55 2.3175
60 tree_unbalanced_7:55 tree_unbalanced_7:56 2.3175
61 tree_unbalanced_7:40 tree_unbalanced_7:57 16.3083333333
62 tree_unbalanced_7:57 tree_unbalanced_7:58 16.3083333333
63 tree_unbalanced_7:58 tree_unbalanced_7:59 16.3083333333
64 tree_unbalanced_7:59 tree_unbalanced_7:60 16.3083333333
65 tree_unbalanced_7:60 tree_unbalanced_7:61 16.3083333333
66 tree_unbalanced_7:61 s6:C 16.3083333333
67 tree_unbalanced_7:56 tree_unbalanced_7:62 0.944166666667
68 tree_unbalanced_7:62 tree_unbalanced_7:63 0.944166666667
69 tree_unbalanced_7:63 tree_unbalanced_7:64 0.944166666667
70 tree_unbalanced_7:64 tree_unbalanced_7:65 0.944166666667
71 tree_unbalanced_7:65 tree_unbalanced_7:66 0.944166666667
72 tree_unbalanced_7:66 s2:A 0.944166666667
73 tree_unbalanced_7:56 tree_unbalanced_7:67 8.66916666667
74 tree_unbalanced_7:67 tree_unbalanced_7:68 8.66916666667
75 tree_unbalanced_7:68 tree_unbalanced_7:69 8.66916666667
76 tree_unbalanced_7:69 tree_unbalanced_7:70 8.66916666667
77 tree_unbalanced_7:70 tree_unbalanced_7:71 8.66916666667
78 tree_unbalanced_7:71 s7:B1 8.66916666667
*END
