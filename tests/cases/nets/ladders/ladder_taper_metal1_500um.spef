*SPEF "IEEE 1481-1998"
*DESIGN "ladder_taper_metal1_500um"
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

*D_NET ladder_taper_metal1_500um 38.58

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:C I *L 3.64301 *D sg13g2_nand3_1

*CAP
1 drv:Y 0.891
2 ladder_taper_metal1_500um:1 1.782
3 ladder_taper_metal1_500um:2 1.782
4 ladder_taper_metal1_500um:3 1.782
5 ladder_taper_metal1_500um:4 1.782
6 ladder_taper_metal1_500um:5 1.782
7 ladder_taper_metal1_500um:6 1.72383333333
8 ladder_taper_metal1_500um:7 1.66566666667
9 ladder_taper_metal1_500um:8 1.66566666667
10 ladder_taper_metal1_500um:9 1.66566666667
11 ladder_taper_metal1_500um:10 1.66566666667
12 ladder_taper_metal1_500um:11 1.66566666667
13 ladder_taper_metal1_500um:12 1.6075
14 ladder_taper_metal1_500um:13 1.54933333333
15 ladder_taper_metal1_500um:14 1.54933333333
16 ladder_taper_metal1_500um:15 1.54933333333
17 ladder_taper_metal1_500um:16 1.54933333333
18 ladder_taper_metal1_500um:17 1.54933333333
19 ladder_taper_metal1_500um:18 1.49116666667
20 ladder_taper_metal1_500um:19 1.433
21 ladder_taper_metal1_500um:20 1.433
22 ladder_taper_metal1_500um:21 1.433
23 ladder_taper_metal1_500um:22 1.433
24 ladder_taper_metal1_500um:23 1.433
25 s1:C 0.7165

*RES
1 drv:Y ladder_taper_metal1_500um:1 4.39453125
2 ladder_taper_metal1_500um:1 ladder_taper_metal1_500um:2 4.39453125
3 ladder_taper_metal1_500um:2 ladder_taper_metal1_500um:3 4.39453125
4 ladder_taper_metal1_500um:3 ladder_taper_metal1_500um:4 4.39453125
5 ladder_taper_metal1_500um:4 ladder_taper_metal1_500um:5 4.39453125
6 ladder_taper_metal1_500um:5 ladder_taper_metal1_500um:6 4.39453125
7 ladder_taper_metal1_500um:6 ladder_taper_metal1_500um:7 5.859375
8 ladder_taper_metal1_500um:7 ladder_taper_metal1_500um:8 5.859375
9 ladder_taper_metal1_500um:8 ladder_taper_metal1_500um:9 5.859375
10 ladder_taper_metal1_500um:9 ladder_taper_metal1_500um:10 5.859375
11 ladder_taper_metal1_500um:10 ladder_taper_metal1_500um:11 5.859375
12 ladder_taper_metal1_500um:11 ladder_taper_metal1_500um:12 5.859375
13 ladder_taper_metal1_500um:12 ladder_taper_metal1_500um:13 8.7890625
14 ladder_taper_metal1_500um:13 ladder_taper_metal1_500um:14 8.7890625
15 ladder_taper_metal1_500um:14 ladder_taper_metal1_500um:15 8.7890625
16 ladder_taper_metal1_500um:15 ladder_taper_metal1_500um:16 8.7890625
17 ladder_taper_metal1_500um:16 ladder_taper_metal1_500um:17 8.7890625
18 ladder_taper_metal1_500um:17 ladder_taper_metal1_500um:18 8.7890625
19 ladder_taper_metal1_500um:18 ladder_taper_metal1_500um:19 17.578125
20 ladder_taper_metal1_500um:19 ladder_taper_metal1_500um:20 17.578125
21 ladder_taper_metal1_500um:20 ladder_taper_metal1_500um:21 17.578125
22 ladder_taper_metal1_500um:21 ladder_taper_metal1_500um:22 17.578125
23 ladder_taper_metal1_500um:22 ladder_taper_metal1_500um:23 17.578125
24 ladder_taper_metal1_500um:23 s1:C 17.578125
*END
