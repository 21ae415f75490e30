*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_6"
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

*D_NET tree_unbalanced_6 132.63366

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:B I *L 3.65659 *D sg13g2_nand3_1
*I s2:A1 I *L 3.63444 *D sg13g2_a21oi_1
*I s3:A0 I *L 3.5239 *D sg13g2_mux2_1
*I s4:B I *L 3.65659 *D sg13g2_nand3_1
*I s5:B1 I *L 3.74902 *D sg13g2_a21oi_1
*I s6:A I *L 3.7491 *D sg13g2_nand3_1

*CAP
1 drv:Y 0.590065714286
2 tree_unbalanced_6:1 1.18013142857
3 tree_unbalanced_6:2 1.18013142857
4 tree_unbalanced_6:3 1.18013142857
5 tree_unbalanced_6:4 1.18013142857
6 tree_unbalanced_6:5 1.18013142857
7 tree_unbalanced_6:6 1.18013142857
8 tree_unbalanced_6:7 1.193244
9 tree_unbalanced_6:8 0.45894
10 tree_unbalanced_6:9 0.45894
11 tree_unbalanced_6:10 0.45894
12 tree_unbalanced_6:11 0.45894
13 tree_unbalanced_6:12 0.45894
14 tree_unbalanced_6:13 0.45894
15 tree_unbalanced_6:14 0.930992571429
16 tree_unbalanced_6:15 0.747416571429
17 tree_unbalanced_6:16 0.747416571429
18 tree_unbalanced_6:17 0.747416571429
19 tree_unbalanced_6:18 0.747416571429
20 tree_unbalanced_6:19 0.747416571429
21 tree_unbalanced_6:20 0.747416571429
22 s5:B1 0.373708285714
23 tree_unbalanced_6:21 0.354039428571
24 tree_unbalanced_6:22 0.354039428571
25 tree_unbalanced_6:23 0.354039428571
26 tree_unbalanced_6:24 0.354039428571
27 tree_unbalanced_6:25 0.354039428571
28 tree_unbalanced_6:26 0.354039428571
29 tree_unbalanced_6:27 3.04211657143
30 tree_unbalanced_6:28 1.04900571429
31 tree_unbalanced_6:29 1.04900571429
32 tree_unbalanced_6:30 1.04900571429
33 tree_unbalanced_6:31 1.04900571429
34 tree_unbalanced_6:32 1.04900571429
35 tree_unbalanced_6:33 1.04900571429
36 s2:A1 0.524502857143
37 tree_unbalanced_6:34 0.563840571429
38 tree_unbalanced_6:35 0.563840571429
39 tree_unbalanced_6:36 0.563840571429
40 tree_unbalanced_6:37 0.563840571429
41 tree_unbalanced_6:38 0.563840571429
42 tree_unbalanced_6:39 0.563840571429
43 tree_unbalanced_6:40 2.615958
44 tree_unbalanced_6:41 5.16635314286
45 tree_unbalanced_6:42 5.16635314286
46 tree_unbalanced_6:43 5.16635314286
47 tree_unbalanced_6:44 5.16635314286
48 tree_unbalanced_6:45 5.16635314286
49 tree_unbalanced_6:46 5.16635314286
50 s4:B 2.58317657143
51 tree_unbalanced_6:47 2.09801142857
52 tree_unbalanced_6:48 2.09801142857
53 tree_unbalanced_6:49 2.09801142857
54 tree_unbalanced_6:50 2.09801142857
55 tree_unbalanced_6:51 2.09801142857
56 tree_unbalanced_6:52 2.09801142857
57 tree_unbalanced_6:53 3.42893742857
58 tree_unbalanced_6:54 2.570064
59 tree_unbalanced_6:55 2.570064
60 tree_unbalanced_6:56 2.570064
61 tree_unbalanced_6:57 2.570064
62 tree_unbalanced_6:58 2.570064
63 tree_unbalanced_6:59 2.570064
64 s3:A0 1.285032
65 tree_unbalanced_6:60 0.590065714286
66 tree_unbalanced_6:61 0.590065714286
67 tree_unbalanced_6:62 0.590065714286
68 tree_unbalanced_6:63 0.590065714286
69 tree_unbalanced_6:64 0.590065714286
70 tree_unbalanced_6:65 0.590065714286
71 s1:B 0.295032857143
72 tree_unbalanced_6:66 4.16979771429
73 tree_unbalanced_6:67 4.16979771429
74 tree_unbalanced_6:68 4.16979771429
75 tree_unbalanced_6:69 4.16979771429
76 tree_unbalanced_6:70 4.16979771429
77 tree_unbalanced_6:71 4.16979771429
78 s6:A 2.08489885714

*RES
1 drv:Y tree_unbalanced_6:1 6.62142857143
2 tree_unbalanced_6:1 tree_unbalanced_6:2 6.62142857143
3 tree_unbalanced_6:2 tree_unbalanced_6:3 6.62142857143
4 tree_unbalanced_6:3 tree_unbalanced_6:4 6.62142857143
5 tree_unbalanced_6:4 tree_unbalanced_6:5 6.62142857143
6 tree_unbalanced_6:5 tree_unbalanced_6:6 6.62142857143
7 tree_unbalanced_6:6 tree_unbalanced_6:7 6.62142857143
8 tree_unbalanced_6:7 tree_unbalanced_6:8 2.575
9 tree_unbalanced_6:8 tree_unbalanced_6:9 2.575
10 tree_unbalanced_6:9 tree_unbalanced_6:10 2.575
11 tree_unbalanced_6:10 tree_unbalanced_6:11 2.575
12 tree_unbalanced_6:11 tree_unbalanced_6:12 2.575
13 tree_unbalanced_6:12 tree_unbalanced_6:13 2.575
14 tree_unbalanced_6:13 tree_unbalanced_6:14 2.575
15 tree_unbalanced_6:7 tree_unbalanced_6:15 4.19357142857
16 tree_unbalanced_6:15 tree_unbalanced_6:16 4.19357142857
17 tree_unbalanced_6:16 tree_unbalanced_6:17 4.19357142857
18 tree_unbalanced_6:17 tree_unbalanced_6:18 4.19357142857
19 tree_unbalanced_6:18 tree_unbalanced_6:19 4.19357142857
20 tree_unbalanced_6:19 tree_unbalanced_6:20 4.19357142857
21 tree_unbalanced_6:20 s5:B1 4.19357142857
22 tree_unbalanced_6:14 tree_unbalanced_6:21 1.98642857143
23 tree_unbalanced_6:21 tree_unbalanced_6:22 1.98642857143
24 tree_unbalanced_6:22 tree_unbalanced_6:23 1.98642857143
25 tree_unbalanced_6:23 tree_unbalanced_6:24 1.98642857143
26 tree_unbalanced_6:24 tree_unbalanced_6:25 1.98642857143
27 tree_unbalanced_6:25 tree_unbalanced_6:26 1.98642857143
28 tree_unbalanced_6:26 tree_unbalanced_6:27 1.98642857143
29 tree_unbalanced_6:14 tree_unbalanced_6:28 5.88571428571
30 tree_unbalanced_6:28 tree_unbalanced_6:29 5.88571428571
31 tree_unbalanced_6:29 tree_unbalanced_6:30 5.88571428571
32 tree_unbalanced_6:30 tree_unbalanced_6:31 5.88571428571
33 tree_unbalanced_6:31 tree_unbalanced_6:32 5.88571428571
34 tree_unbalanced_6:32 tree_unbalanced_6:33 5.88571428571
35 tree_unbalanced_6:33 s2:A1 5.88571428571
36 tree_unbalanced_6:27 tree_unbalanced_6:34 3.16357142857
37 tree_unbalanced_6:34 tree_unbalanced_6:35 3.16357142857
38 tree_unbalanced_6:35 tree_unbalanced_6:36 3.16357142857
39 tree_unbalanced_6:36 tree_unbalanced_6:37 3.16357142857
40 tree_unbalanced_6:37 tree_unbalanced_6:38 3.16357142857
41 tree_unbalanced_6:38 tree_unbalanced_6:39 3.16357142857
42 tree_unbalanced_6:39 tree_unbalanced_6:40 3.16357142857
43 tree_unbalanced_6:27 tree_unbalanced_6:41 28.9871428571
44 tree_unbalanced_6:41 tree_unbalanced_6:42 28.9871428571
45 tree_unbalanced_6:42 tree_unbalanced_6:43 28.9871428571
46 tree_unbalanced_6:43 tree_unbalanced_6:44 28.9871428571
47 tree_unbalanced_6:44 tree_unbalanced_6:45 28.9871428571
48 tree_unbalanced_6:45 tree_unbalanced_6:46 28.9871428571
49 tree_unbalanced_6:46 s4:B 28.9871428571
50 tree_unbalanced_6:40 tree_unbalanced_6:47 11.7714285714
51 tree_unbalanced_6:47 tree_unbalanced_6:48 11.7714285714
52 tree_unbalanced_6:48 tree_unbalanced_6:49 11.7714285714
53 tree_unbalanced_6:49 tree_unbalanced_6:50 11.7714285714
54 tree_unbalanced_6:50 tree_unbalanced_6:51 11.7714285714
55 tree_unbalanced_6:51 tree_unbalanced_6:52 11.7714285714
56 tree_unbalanced_6:52 tree_unbalanced_6:53 11.7714285714
57 tree_unbalanced_6:40 tree_unbalanced_6:54 14.42
58 tree_unbalanced_6:54 tree_unbalanced_6:55 14.42
59 tree_unbalanced_6:55 tree_unbalanced_6:56 14.42
60 tree_unbalanced_6:56 tree_unbalanced_6:57 14.42
61 tree_unbalanced_6:57 tree_unbalanced_6:58 14.42
62 tree_unbalanced_6:58 tree_unbalanced_6:59 14.42
63 tree_unbalanced_6:59 s3:A0 14.42
64 tree_unbalanced_6:53 tree_unbalanced_6:60 3.31071428571
65 tree_unbalanced_6:60 tree_unbalanced_6:61 3.31071428571
66 tree_unbalanced_6:61 tree_unbalanced_6:62 3.31071428571
67 tree_unbalanced_6:62 tree_unbalanced_6:63 3.31071428571
68 tree_unbalanced_6:63 tree_unbalanced_6:64 3.31071428571
69 tree_unbalanced_6:64 tree_unbalanced_6:65 3.31071428571
70 tree_unbalanced_6:65 s1:B 3.31071428571
71 tree_unbalanced_6:53 tree_unbalanced_6:66 23.3957142857
72 tree_unbalanced_6:66 tree_unbalanced_6:67 23.3957142857
73 tree_unbalanced_6:67 tree_unbalanced_6:68 23.3957142857
74 tree_unbalanced_6:68 tree_unbalanced_6:69 23.3957142857
75 tree_unbalanced_6:69 tree_unbalanced_6:70 23.3957142857
76 tree_unbalanced_6:70 tree_unbalanced_6:71 23.3957142857
77 tree_unbalanced_6:71 s6:A 23.3957142857
*END
