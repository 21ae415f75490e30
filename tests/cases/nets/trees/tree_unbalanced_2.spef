*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_2"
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

*D_NET tree_unbalanced_2 64.618752

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:C I *L 3.64301 *D sg13g2_nand3_1
*I s2:A I *L 3.7491 *D sg13g2_nand3_1

*CAP
1 drv:Y 0.9064065
2 tree_unbalanced_2:1 1.812813
3 tree_unbalanced_2:2 1.812813
4 tree_unbalanced_2:3 1.812813
5 tree_unbalanced_2:4 1.812813
6 tree_unbalanced_2:5 1.812813
7 tree_unbalanced_2:6 1.812813
8 tree_unbalanced_2:7 1.812813
9 tree_unbalanced_2:8 4.038672
10 tree_unbalanced_2:9 2.1914385
11 tree_unbalanced_2:10 2.1914385
12 tree_unbalanced_2:11 2.1914385
13 tree_unbalanced_2:12 2.1914385
14 tree_unbalanced_2:13 2.1914385
15 tree_unbalanced_2:14 2.1914385
16 tree_unbalanced_2:15 2.1914385
17 s1:C 1.09571925
18 tree_unbalanced_2:16 4.0730925
19 tree_unbalanced_2:17 4.0730925
20 tree_unbalanced_2:18 4.0730925
21 tree_unbalanced_2:19 4.0730925
22 tree_unbalanced_2:20 4.0730925
23 tree_unbalanced_2:21 4.0730925
24 tree_unbalanced_2:22 4.0730925
25 s2:A 2.03654625

*RES
1 drv:Y tree_unbalanced_2:1 10.17125
2 tree_unbalanced_2:1 tree_unbalanced_2:2 10.17125
3 tree_unbalanced_2:2 tree_unbalanced_2:3 10.17125
4 tree_unbalanced_2:3 tree_unbalanced_2:4 10.17125
5 tree_unbalanced_2:4 tree_unbalanced_2:5 10.17125
6 tree_unbalanced_2:5 tree_unbalanced_2:6 10.17125
7 tree_unbalanced_2:6 tree_unbalanced_2:7 10.17125
8 tree_unbalanced_2:7 tree_unbalanced_2:8 10.17125
9 tree_unbalanced_2:8 tree_unbalanced_2:9 12.295625
10 tree_unbalanced_2:9 tree_unbalanced_2:10 12.295625
11 tree_unbalanced_2:10 tree_unbalanced_2:11 12.295625
12 tree_unbalanced_2:11 tree_unbalanced_2:12 12.295625
13 tree_unbalanced_2:12 tree_unbalanced_2:13 12.295625
14 tree_unbalanced_2:13 tree_unbalanced_2:14 12.295625
15 tree_unbalanced_2:14 tree_unbalanced_2:15 12.295625
16 tree_unbalanced_2:15 s1:C 12.295625
17 tree_unbalanced_2:8 tree_unbalanced_2:16 22.853125
18 tree_unbalanced_2:16 tree_unbalanced_2:17 22.853125
19 tree_unbalanced_2:17 tree_unbalanced_2:18 22.853125
20 tree_unbalanced_2:18 tree_unbalanced_2:19 22.853125
21 tree_unbalanced_2:19 tree_unbalanced_2:20 22.853125
22 tree_unbalanced_2:20 tree_unbalanced_2:21 22.853125
23 tree_unbalanced_2:21 tree_unbalanced_2:22 22.853125
24 tree_unbalanced_2:22 s2:A 22.853125
*END
