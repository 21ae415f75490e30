*SPEF "IEEE 1481-1998"
*DESIGN "tree_balanced_2"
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

*D_NET tree_balanced_2 106.5912

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:A I *L 6.71964 *D sg13g2_inv_2
*I s2:A I *L 6.71964 *D sg13g2_inv_2

*CAP
1 drv:Y 2.96086666667
2 tree_balanced_2:1 5.92173333333
3 tree_balanced_2:2 5.92173333333
4 tree_balanced_2:3 5.92173333333
5 tree_balanced_2:4 5.92173333333
6 tree_balanced_2:5 5.92173333333
7 tree_balanced_2:6 8.8826
8 tree_balanced_2:7 5.92173333333
9 tree_balanced_2:8 5.92173333333
10 tree_balanced_2:9 5.92173333333
11 tree_balanced_2:10 5.92173333333
12 tree_balanced_2:11 5.92173333333
13 s1:A 2.96086666667
14 tree_balanced_2:12 5.92173333333
15 tree_balanced_2:13 5.92173333333
16 tree_balanced_2:14 5.92173333333
17 tree_balanced_2:15 5.92173333333
18 tree_balanced_2:16 5.92173333333
19 s2:A 2.96086666667

*RES
1 drv:Y tree_balanced_2:1 34.3333333333
2 tree_balanced_2:1 tree_balanced_2:2 34.3333333333
3 tree_balanced_2:2 tree_balanced_2:3 34.3333333333
4 tree_balanced_2:3 tree_balanced_2:4 34.3333333333
5 tree_balanced_2:4 tree_balanced_2:5 34.3333333333
6 tree_balanced_2:5 tree_balanced_2:6 34.3333333333
7 tree_balanced_2:6 tree_balanced_2:7 34.3333333333
8 tree_balanced_2:7 tree_balanced_2:8 34.3333333333
9 tree_balanced_2:8 tree_balanced_2:9 34.3333333333
10 tree_balanced_2:9 tree_balanced_2:10 34.3333333333
11 tree_balanced_2:10 tree_balanced_2:11 34.3333333333
12 tree_balanced_2:11 s1:A 34.3333333333
13 tree_balanced_2:6 tree_balanced_2:12 34.3333333333
14 tree_balanced_2:12 tree_balanced_2:13 34.3333333333
15 tree_balanced_2:13 tree_balanced_2:14 34.3333333333
16 tree_balanced_2:14 tree_balanced_2:15 34.3333333333
17 tree_balanced_2:15 tree_balanced_2:16 34.3333333333
18 tree_balanced_2:16 s2:A 34.3333333333
*END
