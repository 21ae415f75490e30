*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_3"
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

*D_NET tree_unbalanced_3 69.953328

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A0 I *L 3.5239 *D sg13g2_mux2_1
*I s2:A1 I *L 3.63444 *D sg13g2_a21oi_1
*I s3:A1 I *L 3.63444 *D sg13g2_a21oi_1

*CAP
1 drv:Y 1.272504
2 tree_unbalanced_3:1 2.545008
3 tree_unbalanced_3:2 2.545008
4 tree_unbalanced_3:3 2.545008
5 tree_unbalanced_3:4 2.545008
6 tree_unbalanced_3:5 4.883664
7 tree_unbalanced_3:6 4.0307424
8 tree_unbalanced_3:7 4.0307424
9 tree_unbalanced_3:8 4.0307424
10 tree_unbalanced_3:9 4.0307424
11 tree_unbalanced_3:10 4.12704
12 tree_unbalanced_3:11 3.1915776
13 tree_unbalanced_3:12 3.1915776
14 tree_unbalanced_3:13 3.1915776
15 tree_unbalanced_3:14 3.1915776
16 s2:A1 1.5957888
17 tree_unbalanced_3:15 1.6095456
18 tree_unbalanced_3:16 1.6095456
19 tree_unbalanced_3:17 1.6095456
20 tree_unbalanced_3:18 1.6095456
21 s1:A0 0.8047728
22 tree_unbalanced_3:19 2.613792
23 tree_unbalanced_3:20 2.613792
24 tree_unbalanced_3:21 2.613792
25 tree_unbalanced_3:22 2.613792
26 s3:A1 1.306896

*RES
1 drv:Y tree_unbalanced_3:1 31.21875
2 tree_unbalanced_3:1 tree_unbalanced_3:2 31.21875
3 tree_unbalanced_3:2 tree_unbalanced_3:3 31.21875
4 tree_unbalanced_3:3 tree_unbalanced_3:4 31.21875
5 tree_unbalanced_3:4 tree_unbalanced_3:5 31.21875
6 tree_unbalanced_3:5 tree_unbalanced_3:6 49.44375
7 tree_unbalanced_3:6 tree_unbalanced_3:7 49.44375
8 tree_unbalanced_3:7 tree_unbalanced_3:8 49.44375
9 tree_unbalanced_3:8 tree_unbalanced_3:9 49.44375
10 tree_unbalanced_3:9 tree_unbalanced_3:10 49.44375
11 tree_unbalanced_3:5 tree_unbalanced_3:11 39.15
12 tree_unbalanced_3:11 tree_unbalanced_3:12 39.15
13 tree_unbalanced_3:12 tree_unbalanced_3:13 39.15
14 tree_unbalanced_3:13 tree_unbalanced_3:14 39.15
15 tree_unbalanced_3:14 s2:A1 39.15
16 tree_unbalanced_3:10 tree_unbalanced_3:15 19.74375
17 tree_unbalanced_3:15 tree_unbalanced_3:16 19.74375
18 tree_unbalanced_3:16 tree_unbalanced_3:17 19.74375
19 tree_unbalanced_3:17 tree_unbalanced_3:18 19.74375
20 tree_unbalanced_3:18 s1:A0 19.74375
21 tree_unbalanced_3:10 tree_unbalanced_3:19 32.0625
22 tree_unbalanced_3:19 tree_unbalanced_3:20 32.0625
23 tree_unbalanced_3:20 tree_unbalanced_3:21 32.0625
24 tree_unbalanced_3:21 tree_unbalanced_3:22 32.0625
25 tree_unbalanced_3:22 s3:A1 32.0625
*END
